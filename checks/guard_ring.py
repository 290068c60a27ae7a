# ------------------------------------------------------------------
# guard_ring.py  vss p+ guard ring around a cell's transistors
# ------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

# SKY130 layers (sky130A.lyp)
DIFF  = (65, 20)
TAP   = (65, 44)
PSDM  = (94, 20)
POLY  = (66, 20)
LICON = (66, 44)
LI1   = (67, 20)
MCON  = (67, 44)
MET1  = (68, 20)
VIA1  = (68, 44)
MET2  = (69, 20)

# each conductor's label layers
LABELS = {LI1: [(67, 5), LI1], MET1: [(68, 5), MET1], MET2: [(69, 5), MET2]}

STACK = [LICON, LI1, MCON, MET1, VIA1, MET2]

DEFAULT_CELL = "ds_stage"
GROUND       = "vss"


class RingFault(Exception):
    pass


def shapes(layout, cell, layer):
    """Flat region of one layer under the cell, merged."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def texts(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Texts()
    return db.Texts(cell.begin_shapes_rec(index))


def load_cell(gds, name):
    path = Path(gds)
    if not path.is_file():
        raise RingFault(f"no GDS file {gds}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise RingFault(f"cannot read {gds}: {str(error).splitlines()[0]}")
    if not layout.has_cell(name):
        raise RingFault(f"no cell {name} in {gds}")
    return layout, layout.cell(name)


def holes(ring):
    """Region of each hole of one ring polygon."""
    return [db.Region(db.Polygon(list(ring.each_point_hole(h)))) for h in range(ring.holes())]


def on_ground(layout, cell, ring):
    """True when the ring reaches a vss label through the contact stack."""
    # The net is flooded from the ring over each layer pair until no layer
    # gains a shape. A single walk up the stack would miss paths that go up
    # to met2 and come back down.
    net = {TAP: ring}
    layers = {layer: shapes(layout, cell, layer) for layer in STACK}
    order = [TAP] + STACK
    for layer in STACK:
        net[layer] = db.Region()
    grown = True
    while grown:
        grown = False
        for lower, upper in zip(order, order[1:]):
            for source, target in ((lower, upper), (upper, lower)):
                if target == TAP:
                    continue
                reached = layers[target].interacting(net[source]) - net[target]
                if not reached.is_empty():
                    net[target] = (net[target] + reached).merged()
                    grown = True

    for conductor, label_layers in LABELS.items():
        for label_layer in label_layers:
            labels = texts(layout, cell, label_layer).with_text(GROUND, False)
            if not net[conductor].interacting(labels).is_empty():
                return True
    return False


def check(gds, name):
    layout, cell = load_cell(gds, name)
    um2 = layout.dbu ** 2

    # gates and p+ tap
    gates = shapes(layout, cell, POLY) & shapes(layout, cell, DIFF)
    total = gates.count()
    if total == 0:
        raise RingFault(f"no transistors in {name}")
    tap = shapes(layout, cell, TAP) & shapes(layout, cell, PSDM)
    if tap.is_empty():
        raise RingFault(f"no ring: no p+ tap in {name}")
    rings = [polygon for polygon in tap.each() if polygon.holes() > 0]
    if not rings:
        raise RingFault(f"no ring: the p+ tap in {name} is not closed (a gap or no loop)")

    # the ring and hole holding the most gates
    best = None
    for ring in rings:
        for hole in holes(ring):
            inside = gates.inside(hole).count()
            if best is None or inside > best[0]:
                best = (inside, ring, hole)
    inside, ring, hole = best
    if inside < total:
        missed = (gates - gates.inside(hole)).bbox().center()
        raise RingFault(f"ring misses {total - inside} of {total} gates "
                        f"(one near {missed.x * layout.dbu:.3f}, {missed.y * layout.dbu:.3f} um)")

    if not on_ground(layout, cell, db.Region(ring)):
        raise RingFault(f"ring not connected to a '{GROUND}' label")

    return (f"ring {ring.area() * um2:.2f} um2, hole {hole.area() * um2:.2f} um2, "
            f"gates inside {inside}/{total}")


def main(argv):
    if len(argv) not in (2, 3):
        raise RingFault("usage: guard_ring.py GDS [CELL]")
    name = argv[2] if len(argv) == 3 else DEFAULT_CELL
    return f"{name}: {check(argv[1], name)}"


# Any exception is a failure, so that nothing passes by default.
if __name__ == "__main__":
    try:
        figures = main(sys.argv)
    except Exception as error:
        reason = str(error) if isinstance(error, RingFault) else f"error: {type(error).__name__}: {error}"
        reason = " ".join(reason.split())
        print(f"guard ring: {reason}", file=sys.stderr)
        print(f"guard ring: FAIL {reason}")
        sys.exit(1)
    print(f"guard ring: pass {figures}")
    sys.exit(0)
