# ------------------------------------------------------------------
# runs.py  settled two-tone runs of the stage and of the whole block
# ------------------------------------------------------------------

import resource
import time
from pathlib import Path

import numpy as np

from darsize import spice, twotone


def corner_head(corner, netlist):
    """Models, temperature and supply of one corner, then the cells."""
    return spice.model_header(corner) + f".param vdd={corner['vdd']}\n" + netlist


def twotone_deck(data, levels_ua, accuracy, head, source):
    """Two-tone runs at each aux level, with models and cells in line."""
    deck = spice.render("twotone.sp.j2", source=source, levels=[f"{x:.4f}" for x in levels_ua],
                        accuracy=accuracy, **data)
    return deck.replace("\nxdut", "\n" + head + "\nxdut", 1)


def block_deck(data, cases, accuracy, head, source):
    """Two-tone runs of the whole block, one a case: None for aux off
    (auxen low), else a trim code with auxen high; models and cells in line."""
    for code in cases:
        if code is not None and (isinstance(code, bool) or not isinstance(code, int)
                                 or not 0 <= code <= 15):
            raise ValueError(f"trim code {code!r} is not a code from 0 to 15")
    if not cases:
        raise ValueError("no two-tone case to run")
    text = ", ".join("aux off" if code is None else f"code {code}" for code in cases)
    deck = spice.render("block_twotone.sp.j2", source=source, cases=list(cases),
                        codes_text=text, accuracy=accuracy, **data)
    return deck.replace("\nxdut", "\n" + head + "\nxdut", 1)


def analyse(data, folder, index, accuracy, gate=True):
    """Tone and IM3 figures of one run's wave file; the stage runs also
    give the main gate's tone amplitude."""
    tones = data["twotone"]
    wave = Path(folder) / f"twotone_{index}.txt"
    window = (accuracy["start_s"], accuracy["stop_s"], accuracy["step_s"])
    time, value = twotone.read_wave(wave, 1)
    load = twotone.window(time, value, *window, resample=True)
    figures = twotone.im3(load, accuracy["step_s"], tones["f1_hz"], tones["f2_hz"])
    figures["shortened_steps"] = twotone.shortened(time, *window)
    if gate:
        wave_gate = twotone.window(*twotone.read_wave(wave, 2), *window, resample=True)
        figures["gate_v"] = twotone.tone(wave_gate, accuracy["step_s"], tones["f1_hz"])[0]

    # IM3L as a phasor against the fundamentals, for the null search
    amplitude = 10.0 ** ((figures["im3l_dbm"] - 10.0) / 20.0)
    figures["im3l_phasor"] = amplitude * np.exp(1j * np.radians(figures["im3l_phase_deg"]))
    return figures


def run_twotone(data, corner, iaux_ua, netlist, folder, source="darsize"):
    """One settled run: tone and IM3 figures, gate amplitude and times."""
    folder = Path(folder)
    deck = twotone_deck(data, [iaux_ua], data["twotone"], corner_head(corner, netlist), source)
    path = spice.write(folder / "twotone.sp", deck)

    start = time.monotonic()
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run_ngspice(path, folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    times = {"wall_s": time.monotonic() - start,
             "cpu_s":  (after.ru_utime + after.ru_stime) - (used.ru_utime + used.ru_stime)}

    return analyse(data, folder, 0, data["twotone"]), times
