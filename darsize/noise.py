# ------------------------------------------------------------------
# noise.py  noise figure and breakdown from ngspice noise
# ------------------------------------------------------------------

import math
import re

from darsize import rcview

TOTAL     = "onoise_spectrum"
TOLERANCE = 0.01
LINE      = re.compile(r"^(onoise[._]\S+)\s*=\s*(\S+)$")

# stage groups, first match wins
DS_PREAMP_GROUPS = {
    "source":               ["rsrc"],
    "main device":          ["xdut.xm1"],
    "aux device":           ["xdut.xm2"],
    "termination":          ["xdut.xr1"],
    "gate bias resistors":  ["xdut.xr2", "xdut.xr3"],
    "drain damping":        ["xdut.xr4"],
    "bench bias replicas":  ["xrep", "xarep"],
}


class NoiseError(ValueError):
    pass


# ------------------------------------------------------------------
# log
# ------------------------------------------------------------------

def _is_part(name, sep, names):
    """A generator of another entry, such as r1_thermal or m1.id."""
    base, found, suffix = name.rpartition(sep)
    return (bool(found) and (base, sep) in names and "." not in suffix
            and any(c.isalpha() for c in suffix))


def parse_noise(log_text, source="rsrc"):
    """Output noise of every device and the total, V/sqrt(Hz), from `print all`.

    Keys are onoise_spectrum and onoise_<device>. The generators of each
    device (_thermal, _1overf, .id and the like) are left out.
    """
    values = {}
    for number, line in enumerate(log_text.splitlines(), 1):
        text = line.strip()
        if not text.startswith("onoise"):
            continue
        match = LINE.match(text)
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise NoiseError(f"line {number}: garbled noise entry {text!r}")
        name = match.group(1)
        if name in values and values[name] != value:
            raise NoiseError(f"{name} appears twice with {values[name]:g} and {value:g}")
        values[name] = value

    # ngspice names most generators onoise_<dev>_<part>, but the BSIM
    # families onoise.<dev>.<part>. Integrated noise (onoise_total...)
    # comes from a noise2 print and is skipped.
    entries = {}
    for name, value in values.items():
        if name == TOTAL or name.startswith("onoise_total"):
            continue
        entries[(name[len("onoise_"):], name[len("onoise")])] = value
    keys = set(entries)

    contributions = {}
    for (device, sep), value in entries.items():
        if _is_part(device, sep, keys):
            continue
        if "onoise_" + device in contributions:
            raise NoiseError(f"device {device} appears in both name forms")
        contributions["onoise_" + device] = value

    if TOTAL not in values:
        raise NoiseError("no onoise_spectrum in the log (noise run or print missing?)")
    if "onoise_" + source not in contributions:
        raise NoiseError(f"no noise entry for the source {source}")
    contributions[TOTAL] = values[TOTAL]
    return contributions


# ------------------------------------------------------------------
# figures
# ------------------------------------------------------------------

def _devices(contributions):
    return {name[len("onoise_"):]: value for name, value in contributions.items()
            if name != TOTAL}


def check(contributions):
    """Total output noise, once the device table adds up to it within 1 %."""
    total = contributions.get(TOTAL)
    if total is None:
        raise NoiseError("no onoise_spectrum")
    if not math.isfinite(total) or total <= 0.0:
        raise NoiseError(f"onoise_spectrum {total!r} is not a positive number")
    devices = _devices(contributions)
    if not all(math.isfinite(v) for v in devices.values()):
        raise NoiseError("non-finite device contribution")
    power = sum(v * v for v in devices.values())
    if abs(power - total * total) > TOLERANCE * total * total:
        raise NoiseError(f"device contributions add up to {100 * power / total ** 2:.2f} % "
                         f"of the output noise power (garbled or partial table)")
    return total


def nf_db(contributions, source="rsrc"):
    """Noise figure: total output noise over the source's own, in dB."""
    own = contributions.get("onoise_" + source)
    if own is None:
        raise NoiseError(f"no noise entry for the source {source}")
    if not math.isfinite(own) or own <= 0.0:
        raise NoiseError(f"source {source} noise {own!r} is not a positive number")
    total = check(contributions)
    return 20.0 * math.log10(total / own)


def _matches(device, prefixes):
    # A flattened device carries its type letter in front (m.xdut.xm1_3...),
    # so the prefix is tried on the instance path as well.
    paths = [device]
    if len(device) > 2 and device[1] == ".":
        paths.append(device[2:])
    for prefix in prefixes:
        for path in paths:
            if path == prefix or (path.startswith(prefix) and path[len(prefix)] in "._"):
                return True
    return False


def breakdown(contributions, groups=DS_PREAMP_GROUPS):
    """(group, percent of output noise power), largest first.

    A group is a predicate on the device name or a list of instance
    prefixes, matched whole up to a '.' or '_' (xdut.xm1 takes xdut.xm1_7
    but not xdut.xm12). The first group that matches takes the device, and
    the rest go to "other".
    """
    check(contributions)
    devices = _devices(contributions)
    power = {group: 0.0 for group in groups}
    for device, value in devices.items():
        owner = "other"
        for group, rule in groups.items():
            if callable(rule):
                hit = rule(device)
            elif isinstance(rule, str):
                hit = _matches(device, [rule])
            else:
                hit = _matches(device, rule)
            if hit:
                owner = group
                break
        power[owner] = power.get(owner, 0.0) + value * value

    whole = sum(power.values())
    if whole <= 0.0:
        raise NoiseError("no device noise to break down")
    shares = [(group, 100.0 * p / whole) for group, p in power.items()]
    return sorted(shares, key=lambda item: -item[1])


# ------------------------------------------------------------------
# groups of an extracted netlist
# ------------------------------------------------------------------

def _net_is(net, name):
    """True when a net of the flat netlist is the stage's net of that name,
    at the top or under an instance path (xstage_gm, xstage.gm, xstage/gm).
    On the RC extraction a net's other pieces are NET__PIECE, each read as
    its net."""
    net = rcview.net_of(net).lower()
    return net == name or net.endswith(("_" + name, "." + name, "/" + name))


def netlist_groups(netlist_text, instance="xdut"):
    """Block groups by device kind and gate net, for a flat netlist whose
    devices carry no role in their names: the main and aux devices by their
    gate nets, the stage's resistors by model, the bias generator for every
    other device of the block, and the bench's source and reference sinks."""
    groups = {"source": ["rsrc"], "main device": [], "aux device": [],
              "termination and damping resistors": [], "gate bias resistors": [],
              "bias generator": [], "bench reference sinks": ["xrid", "xrio", "xpid", "xpio"]}
    for line in netlist_text.splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        name = f"{instance}.{fields[0].lower()}"
        model = next((f for f in fields[1:] if f.startswith("sky130_fd_pr__")), "")
        if not model:
            continue
        if model.startswith(("sky130_fd_pr__nfet", "sky130_fd_pr__pfet")) and len(fields) > 2:
            gate = fields[2]
            if model.startswith("sky130_fd_pr__nfet") and _net_is(gate, "gm"):
                groups["main device"].append(name)
            elif model.startswith("sky130_fd_pr__nfet") and _net_is(gate, "ga"):
                groups["aux device"].append(name)
            else:
                groups["bias generator"].append(name)
        elif model.startswith("sky130_fd_pr__res_high_po_5p73"):
            groups["termination and damping resistors"].append(name)
        elif model.startswith("sky130_fd_pr__res_high_po_0p35"):
            groups["gate bias resistors"].append(name)
        elif not model.startswith("sky130_fd_pr__cap_mim"):
            groups["bias generator"].append(name)
    if not groups["main device"]:
        raise NoiseError("no main device in the netlist")
    return groups
