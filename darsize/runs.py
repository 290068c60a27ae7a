# ------------------------------------------------------------------
# runs.py  settled two-tone runs of the stage
# ------------------------------------------------------------------

import resource
import time
from pathlib import Path

import numpy as np

from darsize import spice, twotone


def twotone_deck(data, corner, iaux_ua, netlist, source):
    """The two-tone deck with one corner's models and a netlist in line."""
    deck = spice.render("twotone.sp.j2", source=source, **data)
    deck = deck.replace("{vdd}", f"{corner['vdd']}").replace("{iaux_ua}", f"{iaux_ua:.4f}")
    head = spice.model_header(corner) + netlist + "\n"
    return deck.replace("\nxdut", "\n" + head + "xdut", 1)


def run_twotone(data, corner, iaux_ua, netlist, folder, source="darsize"):
    """One settled run: tone and IM3 figures, gate amplitude and times."""
    folder = Path(folder)
    path = spice.write(folder / "twotone.sp", twotone_deck(data, corner, iaux_ua, netlist, source))

    start = time.monotonic()
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run_ngspice(path, folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    times = {"wall_s": time.monotonic() - start,
             "cpu_s":  (after.ru_utime + after.ru_stime) - (used.ru_utime + used.ru_stime)}

    tones = data["twotone"]
    wave = folder / "twotone_load.txt"
    window = (tones["start_s"], tones["stop_s"], tones["step_s"])
    load = twotone.window(*twotone.read_wave(wave, 1), *window)
    gate = twotone.window(*twotone.read_wave(wave, 2), *window)
    figures = twotone.im3(load, tones["step_s"], tones["f1_hz"], tones["f2_hz"])
    figures["gate_v"] = twotone.tone(gate, tones["step_s"], tones["f1_hz"])[0]

    # IM3L as a phasor against the fundamentals, for the null search
    amplitude = 10.0 ** ((figures["im3l_dbm"] - 10.0) / 20.0)
    figures["im3l_phasor"] = amplitude * np.exp(1j * np.radians(figures["im3l_phase_deg"]))
    return figures, times
