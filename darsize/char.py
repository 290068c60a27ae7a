# ------------------------------------------------------------------
# char.py  loaded-stage characterisation and g3 null
# ------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np

from darsize import derivatives, spice

LOAD_OHM = 50.0
SWEEP_V  = 0.06
STEP_V   = 0.002
LEVEL_RE = re.compile(r"^level (\d+) vba (\S+) i0 (\S+) irep (\S+) vgm (\S+)$")


class CharError(RuntimeError):
    pass


# ------------------------------------------------------------------
# one corner
# ------------------------------------------------------------------

def render(sizes, corner, levels, ratio, main_ma, seed=None):
    return spice.render("char.sp.j2",
                        header=spice.model_header(corner, seed),
                        corner=corner, main=sizes["main"], aux=sizes["aux"],
                        replica=sizes["aux_replica"],
                        main_ua=f"{main_ma / sizes['main']['fingers'] * 1e3:.6f}",
                        ratio=f"{ratio:.6f}", levels=[f"{v:.4f}" for v in levels],
                        load_ohm=LOAD_OHM, sweep_v=SWEEP_V, step_v=STEP_V)


def read_run(folder, log, levels):
    """Quiescent figures and the loaded sweep of each aux level."""
    rows = {}
    for line in log.splitlines():
        match = LEVEL_RE.match(line.strip())
        if match:
            index = int(match.group(1))
            rows[index] = tuple(float(x) for x in match.groups()[1:])
    if sorted(rows) != list(range(len(levels))):
        raise CharError(f"{folder}: quiescent lines for {len(rows)} of {len(levels)} levels")

    sweeps = []
    for index in range(len(levels)):
        path = Path(folder) / f"char_{index}.txt"
        try:
            data = np.loadtxt(path, skiprows=1, ndmin=2)
        except (OSError, ValueError) as error:
            raise CharError(f"{path}: {error}") from None
        if data.shape[1] < 2:
            raise CharError(f"{path}: fewer than two columns")
        sweeps.append((data[:, 0], data[:, 1]))

    return {
        "vba":   np.array([rows[i][0] for i in range(len(levels))]),
        "i0":    np.array([rows[i][1] for i in range(len(levels))]),
        "irep":  np.array([rows[i][2] for i in range(len(levels))]),
        "vgm":   rows[0][3],
        "sweeps": sweeps,
    }


def coefficients(run, label):
    """g1, g2, g3 of the loaded transfer at every aux level, by both routes."""
    g = []
    for vba, (v, i) in zip(run["vba"], run["sweeps"]):
        result = derivatives.coefficients(v, i, at=0.0, label=f"{label}, vba {vba:.3f} V")
        g.append([result["g1"], result["g2"], result["g3"]])
    return np.array(g)


def characterise(sizes, corner, levels, ratio, main_ma, folder, seed=None):
    folder = Path(folder)
    deck = spice.write(folder / "char.sp", render(sizes, corner, levels, ratio, main_ma, seed))
    log = spice.run_ngspice(deck, folder)
    run = read_run(folder, log, levels)
    label = corner["name"] if seed is None else f"{corner['name']} sample {seed}"
    run["g"] = coefficients(run, label)
    run["corner"] = corner["name"]
    run["seed"] = seed
    return run


# ------------------------------------------------------------------
# null
# ------------------------------------------------------------------

def first_null(vba, g3):
    """Aux bias where the loaded g3 first rises through zero, or None."""
    for k in range(len(vba) - 1):
        if g3[k] < 0.0 <= g3[k + 1]:
            return float(vba[k] + (vba[k + 1] - vba[k]) * (-g3[k]) / (g3[k + 1] - g3[k]))
    return None


def interpolate(x, xs, ys):
    if not xs[0] <= x <= xs[-1]:
        raise CharError(f"{x:g} lies outside {xs[0]:g} to {xs[-1]:g}")
    return float(np.interp(x, xs, ys))


# ------------------------------------------------------------------
# input-to-gate divider
# ------------------------------------------------------------------

DIVIDER_RE = re.compile(r"^(main_gain|aux_gain|main_deg|aux_deg)\s*=\s*(\S+)$")


def divider(data, corner, aux_ua, folder):
    """Gain from in to each gate at f0, from an AC run of the stage netlist."""
    netlist = spice.render(f"{data['cell']}.spice.j2", source="darsize char", **data)
    deck = spice.render("divider.sp.j2", header=spice.model_header(corner), netlist=netlist,
                        corner=corner, main=data["main"], aux=data["aux"],
                        aux_replica=data["aux_replica"],
                        main_ua=f"{data['drive']['main_ma'] / data['main']['fingers'] * 1e3:.6f}",
                        aux_replica_ua=f"{aux_ua * data['aux_replica']['fingers'] / data['aux']['fingers']:.6f}",
                        f0_hz=data["sp"]["f0_hz"])
    folder = Path(folder)
    log = spice.run_ngspice(spice.write(folder / "divider.sp", deck), folder)
    values = {}
    for line in log.splitlines():
        match = DIVIDER_RE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    if sorted(values) != sorted(("main_gain", "aux_gain", "main_deg", "aux_deg")):
        raise CharError(f"{folder}: divider run printed {sorted(values)}")
    return values
