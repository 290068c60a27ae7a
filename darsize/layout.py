# ------------------------------------------------------------------
# layout.py  DAC finger order, layout scripts and GDS build
# ------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

from darsize import design, spice

MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"
CELLS   = ("ds_stage", "ds_bias", "ds_preamp")

# unit fingers of a DAC row, by their instance names in the netlist
BRANCHES = ("ref", "ped", "b0", "b1", "b2", "b3", "pull", "feed")
DUMMY    = "dummy"


class LayoutError(design.DesignError):
    pass


# ------------------------------------------------------------------
# DAC finger order
# ------------------------------------------------------------------

def finger_order(counts):
    """One row of unit fingers, dummies at both ends, in common-centroid order.

    counts maps branch names to their unit counts. Every branch fills slots
    in mirrored pairs about the row centre; the odd finger of an odd branch
    takes the centre slot or, after the largest, a mirrored pair next to it.
    """
    for name, count in counts.items():
        if name not in BRANCHES:
            raise LayoutError(f"unknown DAC branch {name!r}")
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise LayoutError(f"branch {name} count {count!r} is not a whole number of at least 1")
    if not counts:
        raise LayoutError("no DAC branches")

    total = sum(counts.values())
    slots = [None] * total
    half  = total // 2

    # odd fingers: the largest odd branch on the centre slot when there is one
    odd = sorted((name for name, count in counts.items() if count % 2),
                 key=lambda name: -counts[name])
    if total % 2:
        slots[half] = odd.pop(0)
    inner = half - 1
    for left, right in zip(odd[0::2], odd[1::2]):
        slots[inner] = left
        slots[total - 1 - inner] = right
        inner -= 1

    # mirrored pairs, each branch spread evenly over the rest of the half
    free = list(range(inner, -1, -1))
    wanted = []
    for rank, (name, count) in enumerate(counts.items()):
        pairs = count // 2
        wanted += [((k + 0.5) / pairs, rank, name) for k in range(pairs)]
    for slot, (_, _, name) in zip(free, sorted(wanted)):
        slots[slot] = name
        slots[total - 1 - slot] = name
    return [DUMMY] + slots + [DUMMY]


def dac_orders(data):
    """Finger orders of the main and aux DAC rows, from the branches that
    the netlist takes too."""
    return {dac: finger_order(branch_counts(branches))
            for dac, branches in data["generator"]["rows"].items()}


def branch_counts(branches):
    return {name: branch["fingers"] for name, branch in branches.items()}


# ------------------------------------------------------------------
# DAC row pairs
# ------------------------------------------------------------------

def row_pair(counts):
    """Upper and lower rows of one DAC, with a dummy at every row end.

    The pairs of every branch take the one-row order of finger_order: its
    first half is the upper row and its second half, the first reversed,
    the lower row, so every even branch is centred on the array in x and
    y. An odd branch keeps one finger more in one row, which no order can
    centre in y; that finger goes to the centre column, the two smallest
    branches first, and any further ones flank it in crossed pairs, a
    pitch off centre each. Dummies fill whatever would leave the rows
    unequal or the centre column off centre.
    """
    finger_order(counts)
    halves = {name: count // 2 for name, count in counts.items() if count >= 2}
    order  = finger_order({name: 2 * h for name, h in halves.items()})[1:-1] if halves else []
    pairs  = len(order) // 2
    upper, lower = order[:pairs], order[pairs:]

    # odd fingers, the smallest branches nearest the centre
    odd = sorted((name for name, count in counts.items() if count % 2), key=lambda name: counts[name])
    if odd:
        if pairs % 2:
            upper.append(DUMMY)
            lower.insert(0, DUMMY)
        top, bottom = [odd[0]], [odd[1] if len(odd) > 1 else DUMMY]
        rest = odd[2:] + [DUMMY] * (-len(odd[2:]) % 4)
        for a, b, c, d in zip(rest[0::4], rest[1::4], rest[2::4], rest[3::4]):
            top    = [a] + top + [c]
            bottom = [d] + bottom + [b]
        half  = len(upper) // 2
        upper = upper[:half] + top + upper[half:]
        lower = lower[:half] + bottom + lower[half:]
    return [DUMMY] + upper + [DUMMY], [DUMMY] + lower + [DUMMY]


def dac_row_pairs(data):
    """Upper and lower rows of the main and aux DACs."""
    return {dac: row_pair(branch_counts(branches))
            for dac, branches in data["generator"]["rows"].items()}


# ------------------------------------------------------------------
# scripts and GDS
# ------------------------------------------------------------------

# The stage's writer draws the two vbm decoupling plates layer by layer,
# as a capm MIM with a capm2 MIM stacked over it.
DECAP_MODELS = {"bias.decap": "sky130_fd_pr__cap_mim_m3_1",
                "bias.decap_stack": "sky130_fd_pr__cap_mim_m3_2"}


def write_layout(data, source, out):
    """Render layout/procs.tcl and one drawing script per cell under out."""
    for dotted, model in DECAP_MODELS.items():
        table = data["bias"][dotted.split(".")[1]]
        if table["model"] != model:
            raise RuntimeError(f"[{dotted}] model {table['model']}: the stage's layout writer "
                               f"draws only {model} there")
    folder = Path(out) / "layout"
    written = [spice.write(folder / "procs.tcl", spice.render("procs.tcl.j2", source=source))]
    orders = dac_row_pairs(data)
    for cell in CELLS:
        text = spice.render(f"{cell}.tcl.j2", source=source, orders=orders, **data)
        written.append(spice.write(folder / f"{cell}.tcl", text))
    return written


def build_gds(tcl, gds):
    """Run one drawing script in batch Magic; fail when no GDS comes out."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    rcfile = Path(pdk_root) / MAGICRC
    if not rcfile.is_file():
        raise RuntimeError(f"{rcfile}: no Magic start-up file")

    gds = Path(gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    if gds.exists():
        gds.unlink()
    log = gds.with_suffix(".magic.log")

    # The script takes its output path from gds_path when that is set.
    commands = f"set gds_path {{{gds.resolve()}}}\nsource {{{Path(tcl).resolve()}}}\n"
    with log.open("w") as handle:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile)],
                                input=commands, text=True, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=900)
    if result.returncode != 0 or not gds.is_file():
        raise RuntimeError(f"Magic did not write {gds} (exit {result.returncode}), see {log}")
    return gds
