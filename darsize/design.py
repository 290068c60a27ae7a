# ------------------------------------------------------------------
# design.py  design file and limits reader
# ------------------------------------------------------------------

import math
import tomllib
from pathlib import Path

DESIGN = Path("design/ds_preamp.toml")
SIZING = Path("design/ds_preamp.sizing.toml")
LIMITS    = Path("signoff/ds_preamp.limits.toml")
CROSSINGS = Path("signoff/ds_preamp.crossings.toml")

# required tables and keys
DEVICE_KEYS   = ("model", "w_um", "l_um", "fingers", "rows")
PASSIVE_KEYS  = ("model", "w_um", "l_um")
TRAN_KEYS     = ("reltol", "step_s", "start_s", "stop_s", "fine_from_s")
REQUIRED      = {
    "main":             DEVICE_KEYS,
    "aux":              DEVICE_KEYS,
    "coupling.main":    PASSIVE_KEYS + ("units",),
    "coupling.aux":     PASSIVE_KEYS + ("units",),
    "termination":      PASSIVE_KEYS + ("units",),
    "damping.resistor": PASSIVE_KEYS,
    "damping.capacitor": PASSIVE_KEYS,
    "bias.main":        PASSIVE_KEYS,
    "bias.aux":         PASSIVE_KEYS,
    "bias.decap":       PASSIVE_KEYS,
    "bias.decap_stack": PASSIVE_KEYS,
    "drive":            ("main_ma", "aux_ua"),
    "sp":               ("fstart_hz", "fstop_hz", "points", "f0_hz"),
    "search":           ("null_offset_max_mv", "im3_error_max_db"),
    "twotone":          TRAN_KEYS,
    "twotone.coarse":   TRAN_KEYS + ("block_reltol",),
    "twotone.full":     TRAN_KEYS,
    "generator":               ("iref_ua", "iptat_ua", "bits", "nominal_code"),
    "generator.main":          ("reference", "replica", "pullup", "feed"),
    "generator.main.input":    PASSIVE_KEYS,
    "generator.aux":           ("replica",),
    "generator.aux.input":     PASSIVE_KEYS,
    "generator.loop.mirror":   PASSIVE_KEYS,
    "generator.loop.pulldown": PASSIVE_KEYS,
    "generator.loop.miller":   PASSIVE_KEYS,
    "generator.hold.device":   PASSIVE_KEYS,
    "generator.hold.resistor": PASSIVE_KEYS,
    "generator.switch.nfet":   PASSIVE_KEYS,
    "generator.switch.pfet":   PASSIVE_KEYS,
    "generator.switch.pull":   PASSIVE_KEYS,
}
COUNTS = ("fingers", "rows", "units", "points", "reference", "replica", "pullup", "feed")

# the generator's record of darsize bias, by table
BIAS_RECORD = {
    "generator.unit": ("model", "w_um", "l_um"),
    "generator.main": ("pedestal",),
    "generator.aux":  ("reference", "pedestal"),
}


class DesignError(ValueError):
    pass


def _number(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))


def table_of(data, dotted):
    node = data
    for part in dotted.split("."):
        if not isinstance(node, dict) or part not in node:
            raise DesignError(f"missing table [{dotted}]")
        node = node[part]
    if not isinstance(node, dict):
        raise DesignError(f"[{dotted}] is not a table")
    return node


def check(data):
    """Raise DesignError on a missing key or a value out of its kind."""
    if not isinstance(data.get("cell"), str) or not data["cell"]:
        raise DesignError("missing key cell")

    for dotted, keys in REQUIRED.items():
        table = table_of(data, dotted)
        for key in keys:
            if key not in table:
                raise DesignError(f"[{dotted}] has no key {key}")
            value = table[key]
            if key == "model":
                if not isinstance(value, str) or not value.startswith("sky130_fd_pr__"):
                    raise DesignError(f"[{dotted}] model {value!r} is not a kit device")
            elif key == "bits":
                if (not isinstance(value, list) or len(value) != 4
                        or any(isinstance(v, bool) or not isinstance(v, int) for v in value)):
                    raise DesignError(f"[{dotted}] bits must list four whole finger counts")
            elif key == "nominal_code":
                if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= 15:
                    raise DesignError(f"[{dotted}] nominal_code must be a code from 0 to 15")
            elif key in COUNTS:
                if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                    raise DesignError(f"[{dotted}] {key} must be a whole number of at least 1")
            elif key == "aux_ua":
                if (not isinstance(value, list) or not value
                        or not all(_number(v) and v > 0 for v in value)):
                    raise DesignError(f"[{dotted}] aux_ua must be a list of positive numbers")
                if sorted(value) != value or len(set(value)) != len(value):
                    raise DesignError(f"[{dotted}] aux_ua must rise at every step")
            else:
                if not _number(value):
                    raise DesignError(f"[{dotted}] {key} must be a finite number")
                if key.endswith(("_um", "_hz")) and value <= 0:
                    raise DesignError(f"[{dotted}] {key} must be positive")

    for name in ("main", "aux"):
        device = data[name]
        if device["fingers"] % device["rows"]:
            raise DesignError(f"[{name}] fingers {device['fingers']} do not split "
                              f"into {device['rows']} rows")
    if data["generator"]["bits"] != [2, 4, 8, 16]:
        raise DesignError("[generator] bits must be [2, 4, 8, 16]: two fingers in the LSB, "
                          "then 4, 8 and 16")
    for dotted in ("twotone", "twotone.coarse", "twotone.full"):
        run = table_of(data, dotted)
        if not (run["step_s"] > 0.0 and 0.0 <= run["fine_from_s"] < run["start_s"] < run["stop_s"]):
            raise DesignError(f"[{dotted}] needs 0 <= fine_from_s < start_s < stop_s and a "
                              "positive step_s")
    if data["sp"]["fstart_hz"] >= data["sp"]["fstop_hz"]:
        raise DesignError("[sp] fstart_hz must lie below fstop_hz")
    return data


def read_toml(path, missing):
    """A TOML file as a dict; DesignError naming the file when it can't be read."""
    path = Path(path)
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise DesignError(f"{path}: {missing}") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: {error}") from None


def load(path=DESIGN):
    data = read_toml(path, "no such design file")
    try:
        check(data)
    except DesignError as error:
        raise DesignError(f"{path}: {error}") from None

    # the aux replica has the aux device's kind and the bias generator's count
    aux = data["aux"]
    data["aux_replica"] = {"model": aux["model"], "w_um": aux["w_um"], "l_um": aux["l_um"],
                           "fingers": data["generator"]["aux"]["replica"]}
    return data


def limits_of(path=LIMITS):
    """min and max of each binding row, by row name."""
    with Path(path).open("rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    return {row["name"]: (row.get("min"), row.get("max")) for row in rows}


# ------------------------------------------------------------------
# corners
# ------------------------------------------------------------------

def _corner_list(path):
    corners = read_toml(path, "no such file").get("corner", [])
    for corner in corners:
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                raise DesignError(f"{path}: a corner has no {key}")
    return corners


def corners(limits=LIMITS, crossings=CROSSINGS):
    """Sign-off corners, then the crossings, each marked with its kind."""
    signoff = [dict(c, kind="signoff") for c in _corner_list(limits)]
    extra   = [dict(c, kind="crossing") for c in _corner_list(crossings)]
    names = [c["name"] for c in signoff + extra]
    if len(set(names)) != len(names):
        raise DesignError("a corner name appears twice")
    if not signoff:
        raise DesignError(f"{limits}: no corners")
    return signoff + extra


# ------------------------------------------------------------------
# sizing record
# ------------------------------------------------------------------

def load_sized(path=DESIGN, sizing=SIZING):
    """The design with the sizing record's devices and trim codes over it."""
    data = load(path)
    record = read_toml(sizing, "no sizing record (run darsize size)")
    try:
        for name in ("main", "aux"):
            for key in ("model", "w_um", "l_um", "fingers", "rows"):
                data[name][key] = record[name][key]
        data["drive"]["aux_ua"] = record["trim"]["aux_ua"]
        data["aux_replica"] = record["aux_replica"]
    except (KeyError, TypeError) as error:
        raise DesignError(f"{sizing}: missing entry {error}") from None
    try:
        return check(data)
    except DesignError as error:
        raise DesignError(f"{sizing}: {error}") from None


def generator_rows(gen):
    """Unit fingers of each DAC branch with their drain and gate nets, by DAC.

    The netlist and the layout writers both take the branches from here.
    """
    main, aux = gen["main"], gen["aux"]
    rows = {
        "main": {"ref":  {"fingers": main["reference"], "drain": "iref", "gate": "mg"},
                 "ped":  {"fingers": main["pedestal"],  "drain": "dm",   "gate": "mg"},
                 "pull": {"fingers": main["pullup"],    "drain": "vbm",  "gate": "mg"},
                 "feed": {"fingers": main["feed"],      "drain": "mva",  "gate": "mg"}},
        "aux":  {"ref":  {"fingers": aux["reference"],  "drain": "iptat", "gate": "ag"},
                 "ped":  {"fingers": aux["pedestal"],   "drain": "vba",   "gate": "apg"}},
    }
    for k, weight in enumerate(gen["bits"]):
        rows["main"][f"b{k}"] = {"fingers": weight, "drain": "dm",  "gate": f"mb{k}g"}
        rows["aux"][f"b{k}"]  = {"fingers": weight, "drain": "vba", "gate": f"ab{k}g"}
    return rows


def load_biased(path=DESIGN, sizing=SIZING):
    """The sized design with the bias generator's record merged into [generator]."""
    data = load_sized(path, sizing)
    record = read_toml(sizing, "no sizing record (run darsize size)")
    for dotted, keys in BIAS_RECORD.items():
        try:
            table = table_of(record, dotted)
        except DesignError:
            raise DesignError(f"{sizing}: no [{dotted}] (run darsize bias)") from None
        target = (table_of(data, dotted) if dotted != "generator.unit"
                  else data["generator"].setdefault("unit", {}))
        for key in keys:
            if key not in table:
                raise DesignError(f"{sizing}: [{dotted}] has no key {key}")
            target[key] = table[key]
    data["generator"]["rows"] = generator_rows(data["generator"])
    return data
