# ------------------------------------------------------------------
# guard_ring_cases.py  small GDS cases for the guard ring check
# ------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

DIFF   = (65, 20)
TAP    = (65, 44)
PSDM   = (94, 20)
POLY   = (66, 20)
LICON  = (66, 44)
LI1    = (67, 20)
MCON   = (67, 44)
MET1   = (68, 20)
MET1_T = (68, 5)
VIA1   = (68, 44)
MET2   = (69, 20)
MET2_T = (69, 5)

# ring outline and width, in um
RING_X0, RING_Y0, RING_X1, RING_Y1 = 0.0, 0.0, 6.0, 4.0
RING_W = 0.3

FETS_INSIDE  = [(2.0, 2.0), (4.0, 2.0)]
FETS_MISSING = [(2.0, 2.0), (8.0, 2.0)]

CASES = ["whole", "whole_met2", "gap", "no_ring", "misses", "floating", "no_fets"]


def box(cell, layout, layer, x0, y0, x1, y1):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))


def ring_sides(cell, layout, layer, grow=0.0, gap=False):
    """Four sides of the ring on one layer; the right side split by a gap."""
    x0, y0 = RING_X0 - grow, RING_Y0 - grow
    x1, y1 = RING_X1 + grow, RING_Y1 + grow
    w = RING_W + 2 * grow
    box(cell, layout, layer, x0, y0, x1, y0 + w)
    box(cell, layout, layer, x0, y1 - w, x1, y1)
    box(cell, layout, layer, x0, y0, x0 + w, y1)
    if gap:
        middle = (y0 + y1) / 2.0
        box(cell, layout, layer, x1 - w, y0, x1, middle - 0.2)
        box(cell, layout, layer, x1 - w, middle + 0.2, x1, y1)
    else:
        box(cell, layout, layer, x1 - w, y0, x1, y1)


def nfet_cell(layout):
    """One small nfet: poly across a diff strip."""
    cell = layout.create_cell("nfet")
    box(cell, layout, DIFF, -0.5, -0.3, 0.5, 0.3)
    box(cell, layout, POLY, -0.075, -0.5, 0.075, 0.5)
    return cell


def ring(stage, layout, gap=False):
    ring_sides(stage, layout, TAP, gap=gap)
    ring_sides(stage, layout, PSDM, grow=0.125, gap=gap)
    ring_sides(stage, layout, LI1)
    ring_sides(stage, layout, MET1)

    # contacts along the bottom side
    for i in range(5):
        x = 1.0 + i
        box(stage, layout, LICON, x, 0.065, x + 0.17, 0.235)
        box(stage, layout, MCON, x, 0.065, x + 0.17, 0.235)


def write_case(folder, name):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ds_preamp")
    stage = layout.create_cell("ds_stage")
    top.insert(db.DCellInstArray(stage.cell_index(), db.DTrans(db.DVector(10.0, 10.0))))
    nfet = nfet_cell(layout)

    # transistors
    if name != "no_fets":
        for x, y in (FETS_MISSING if name == "misses" else FETS_INSIDE):
            stage.insert(db.DCellInstArray(nfet.cell_index(), db.DTrans(db.DVector(x, y))))

    # ring
    if name != "no_ring":
        ring(stage, layout, gap=(name == "gap"))

    # vss label
    if name == "whole_met2":
        # label only on a met2 strap out to the left, reached through via1
        box(stage, layout, VIA1, 0.075, 0.075, 0.225, 0.225)
        box(stage, layout, MET2, -3.0, 0.0, 0.3, 0.3)
        stage.shapes(layout.layer(*MET2_T)).insert(db.DText("vss", db.DTrans(db.DVector(-2.5, 0.15))))
    elif name == "floating":
        # vss on a met1 strap above the ring, with no path to it
        box(stage, layout, MET1, 0.0, 5.0, 6.0, 5.3)
        stage.shapes(layout.layer(*MET1_T)).insert(db.DText("vss", db.DTrans(db.DVector(0.5, 5.15))))
    else:
        box(stage, layout, MET1, -1.0, 0.0, 0.0, 0.3)
        stage.shapes(layout.layer(*MET1_T)).insert(db.DText("vss", db.DTrans(db.DVector(-0.5, 0.15))))

    layout.write(str(Path(folder) / f"{name}.gds"))


def write_unreadable(folder):
    """Bytes that no GDS reader accepts, under a .gds name."""
    (Path(folder) / "unreadable.gds").write_bytes(b"\x00\x07garbage, not a stream file\xff" * 8)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: guard_ring_cases.py FOLDER")
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for case in CASES:
        write_case(folder, case)
    write_unreadable(folder)
