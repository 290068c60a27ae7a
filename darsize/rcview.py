# ------------------------------------------------------------------
# rcview.py  the stand-in netlist of the RC extraction for the twotone
#            and noise benches, and its null check
# ------------------------------------------------------------------
"""The signoff's RC netlist of the whole block splits every net into
pieces, NET__PIECE, joined by the extracted resistors. Its matrix takes
about forty times as long to factor as the capacitance-only one, and most
of that lies in the supply's and the substrate's pieces (doc/rc_extraction.rst,
section 7). The stand-in is the same netlist with two changes:

- every piece of ``vdd`` is joined into the pin's node: the bias
  generator's supply wiring and its n-wells, which carry no signal current;
- every resistor above OPEN_OHM (10 kohm) is left out: most are the
  substrate's mesh between the pieces of vss, and every node keeps a path
  through the lower ones;
- every capacitor below FLOOR_F (10 aF) is left out: 707 of the 1,884,
  2.2 fF in all.

Devices and every other resistor and capacitor are kept as written. The
twotone and noise benches simulate the stand-in; the twotone bench places
the aux null at tt on both netlists and fails when they lie more than half
a trim code apart (HALF_CODE).
"""

import math

JOINED    = ("vdd",)
OPEN_OHM  = 1e4
FLOOR_F   = 1e-17
HALF_CODE = 0.5


class RcViewError(RuntimeError):
    pass


def net_of(node):
    """The net of a node of the RC netlist: a piece NET__PIECE is its net."""
    return node.split("__", 1)[0]


def positive(field, line):
    """The value of an element's field, a positive finite number."""
    try:
        value = float(field)
    except ValueError:
        raise RcViewError(f"unreadable value {field!r} in: {line}") from None
    if not math.isfinite(value) or value <= 0.0:
        raise RcViewError(f"value {field!r} is not a positive number in: {line}")
    return value


def subcircuit(text):
    """The lines of a netlist of one subcircuit, the subcircuit's ports and
    the indices of its .subckt and .ends lines."""
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [k for k, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise RcViewError("the netlist must hold one .subckt and its .ends")
    if any(line.startswith("+") for line in lines):
        raise RcViewError("continuation lines are not read")
    return lines, lines[starts[0]].split()[2:], starts[0], ends[0]


def terminals(fields, line):
    """Index of an X line's model name: the last field that is no
    parameter; the terminals lie between the instance name and it."""
    plain = [k for k, field in enumerate(fields) if "=" not in field]
    if len(plain) < 3:
        raise RcViewError(f"an instance with no terminal or no model: {line}")
    return plain[-1]


def stand_in(text, joined=JOINED, open_ohm=OPEN_OHM, floor_f=FLOOR_F):
    """The stand-in of an extracted netlist of one subcircuit, with counts:
    (text, {"joined": nodes renamed, "opened": resistors left out,
    "kept": resistors kept, "dropped": capacitors left out})."""
    lines, ports, start, end = subcircuit(text)
    for net in joined:
        if net not in ports:
            raise RcViewError(f"{net} is not a port of the subcircuit")

    def join(node):
        return net_of(node) if net_of(node) in joined else node

    renamed = set()
    wired, held = set(), set()
    counts = {"joined": 0, "opened": 0, "kept": 0, "dropped": 0}
    out = []
    for k, line in enumerate(lines):
        fields = line.split()
        if not start < k < end or not fields or line.startswith("*"):
            out.append(line)
            continue
        kind = fields[0][0].upper()
        if kind in "RC":
            if len(fields) < 4:
                raise RcViewError(f"a two-terminal element needs two nodes and a value: {line}")
            value = positive(fields[3], line)
            nodes = [join(n) for n in fields[1:3]]
            renamed |= {n for n in fields[1:3] if join(n) != n}
            if nodes[0] == nodes[1]:
                continue
            if kind == "R":
                wired |= set(nodes)
                if value > open_ohm:
                    counts["opened"] += 1
                    continue
                counts["kept"] += 1
                held |= set(nodes)
            elif value < floor_f:
                counts["dropped"] += 1
                continue
            out.append(" ".join([fields[0]] + nodes + fields[3:]))
        elif kind == "X":
            model = terminals(fields, line)
            renamed |= {n for n in fields[1:model] if join(n) != n}
            out.append(" ".join([fields[0]] + [join(n) for n in fields[1:model]]
                                + fields[model:]))
        else:
            raise RcViewError(f"an element that the stand-in does not read: {line}")
    # a node on opened resistors only would float in the stand-in
    floating = sorted(wired - held)
    if floating:
        more = f" and {len(floating) - 1} more" if len(floating) > 1 else ""
        raise RcViewError(f"no resistor up to {open_ohm:g} ohm is left at {floating[0]}{more}")
    counts["joined"] = len(renamed)
    return "\n".join(out) + "\n", counts


def null_shift(full, stand):
    """Trim codes between the aux nulls of the full RC netlist and of the
    stand-in, each given as (found, kept) from ranking.bracket: the null's
    fractional code, or None past an end, and the two codes next to it,
    the nearer first. A null past the same end on both gives 0 and that
    end; RcViewError when the two cannot be compared: a null past an end on
    one netlist only, past different ends, or not a number."""
    (full_code, full_kept), (stand_code, stand_kept) = full, stand
    for name, code in (("full RC netlist", full_code), ("stand-in", stand_code)):
        if code is not None and (isinstance(code, bool) or not isinstance(code, (int, float))
                                 or not math.isfinite(code)):
            raise RcViewError(f"the aux null {code!r} on the {name} is not a number")
    if full_code is None and stand_code is None:
        if full_kept[0] != stand_kept[0]:
            raise RcViewError(f"the aux null lies past code {full_kept[0]} on the full RC "
                              f"netlist and past code {stand_kept[0]} on the stand-in")
        return 0.0, full_kept[0]
    if full_code is None or stand_code is None:
        def where(code, kept):
            return f"past {kept[0]}" if code is None else f"{code:.2f}"
        placed = "stand-in" if full_code is None else "full RC netlist"
        raise RcViewError(f"the aux null lies within the trim range on the {placed} only "
                          f"(full RC netlist {where(full_code, full_kept)}, "
                          f"stand-in {where(stand_code, stand_kept)})")
    return abs(full_code - stand_code), None


def null_line(full, stand, limit=HALF_CODE):
    """The twotone bench's line of the null check; RcViewError past the limit."""
    shift, end = null_shift(full, stand)
    if end is not None:
        return f"* RC stand-in: aux null past code {end} on both netlists"
    line = (f"* RC stand-in: aux null at code {stand[0]:.2f}, full RC netlist {full[0]:.2f}, "
            f"{shift:.2f} codes apart (at most {limit})")
    if shift > limit:
        raise RcViewError(line[2:] + ": the stand-in does not hold the null")
    return line
