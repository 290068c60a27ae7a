# ------------------------------------------------------------------
# bias.py  bias generator sizing: unit, pedestals and mismatch
# ------------------------------------------------------------------

import copy
import math
import os
import re
from pathlib import Path

import numpy as np

from darsize import dac, design, post, sizing, spice
from darsize.sizing import toml_table

CODES        = 16
BITS         = [2, 4, 8, 16]
MIRROR_L_UM  = 0.35
GLOBAL_FILE  = "sky130A/libs.tech/combined/continuous/models_global.spice"
RECORD_TITLE = "# bias generator, written by darsize bias"

# a predicted sigma this far over its bound skips the unit without samples
PREDICTION_SLACK = 1.1

# plans of the aux reference and pedestal on the real DAC, at most
TRIM_ATTEMPTS = 3

# least drawn width and length of the kit devices the generator uses
KIT_LEAST = {
    "sky130_fd_pr__pfet_01v8_lvt": (0.42, 0.35),
    "sky130_fd_pr__nfet_01v8_lvt": (0.42, 0.15),
    "sky130_fd_pr__nfet_01v8":     (0.42, 0.15),
    "sky130_fd_pr__nfet_03v3_nvt": (0.42, 0.5),
}
MIRRORS = ("generator.loop.mirror",)
PINS    = ("iref", "iptat")
SEARCH_KEYS = ("unit_model", "unit_l_um", "unit_least_w_um", "unit_area_um2", "aux_reference",
               "dnl_sigma_max",
               "main_sigma_max", "dnl_margin", "lsb_margin", "least_pin_v", "samples")


class BiasError(RuntimeError):
    pass


# ------------------------------------------------------------------
# checks of the design file
# ------------------------------------------------------------------

def _device(table, dotted, mirror=False):
    model = table["model"]
    if model in KIT_LEAST:
        least_w, least_l = KIT_LEAST[model]
        if table["w_um"] < least_w:
            raise BiasError(f"[{dotted}] w_um {table['w_um']:g} is below the kit's least "
                            f"{least_w:g} um for {model}")
        if table["l_um"] < least_l:
            raise BiasError(f"[{dotted}] l_um {table['l_um']:g} is below the kit's least "
                            f"{least_l:g} um for {model}")
    if mirror and table["l_um"] < MIRROR_L_UM:
        raise BiasError(f"[{dotted}] l_um {table['l_um']:g} is under {MIRROR_L_UM} um, "
                        "the least length of a mirror device")


def check(data):
    """Raise BiasError, naming the field, on a generator the sizing can't take."""
    gen = data.get("generator")
    if not isinstance(gen, dict):
        raise BiasError("missing table [generator]")
    bits = gen.get("bits")
    if not isinstance(bits, list) or 2 ** len(bits) != CODES:
        count = 2 ** len(bits) if isinstance(bits, list) else "no"
        raise BiasError(f"[generator] bits give {count} codes, the DACs have {CODES}")
    if bits != BITS:
        raise BiasError(f"[generator] bits must be {BITS}: two fingers in the LSB")
    for dotted in ("generator.main.input", "generator.aux.input", "generator.loop.mirror",
                   "generator.hold.device", "generator.switch.nfet", "generator.switch.pfet",
                   "generator.switch.pull"):
        _device(design.table_of(data, dotted), dotted, dotted in MIRRORS)
    if "unit" in gen:
        _device(gen["unit"], "generator.unit", mirror=True)

    search = gen.get("search")
    if not isinstance(search, dict):
        raise BiasError("missing table [generator.search]")
    for key in SEARCH_KEYS:
        if key not in search:
            raise BiasError(f"[generator.search] has no key {key}")
    if any(l < MIRROR_L_UM for l in search["unit_l_um"]):
        raise BiasError(f"[generator.search] unit_l_um holds a length under {MIRROR_L_UM} um")
    low, high = search["aux_reference"]
    if not 1 <= low <= high:
        raise BiasError("[generator.search] aux_reference must be a rising pair of counts")
    return data


# ------------------------------------------------------------------
# mismatch
# ------------------------------------------------------------------

def coefficient(model, root=None):
    """The kit's threshold mismatch coefficient of a model, V um."""
    root = Path(root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = root / GLOBAL_FILE
    try:
        text = path.read_text()
    except OSError as error:
        raise BiasError(f"{path}: {error}") from None
    match = re.search(rf"sw_mm_vth0_{re.escape(model)}\s*=\s*(\S+)", text)
    if not match:
        raise BiasError(f"{path}: no mismatch coefficient for {model}")
    return float(match.group(1))


def candidates(search):
    """Unit sizes of the search, least area first, then shortest."""
    units = []
    least_w = max(KIT_LEAST.get(search["unit_model"], (0.0, 0.0))[0], search["unit_least_w_um"])
    for area in search["unit_area_um2"]:
        for length in search["unit_l_um"]:
            width = round(area / length, 3)
            if width >= least_w:
                units.append({"model": search["unit_model"], "w_um": width, "l_um": float(length)})
    return sorted(units, key=lambda u: (u["w_um"] * u["l_um"], u["l_um"]))


def predicted_sigma(unit_gm_id, unit_area, coeff, reference, nominal_fingers,
                    replica_gm_id=0.0, replica_sigma_v=0.0):
    """Sigma of the largest DNL in LSB and of the main current over its mean.

    The largest DNL is the midscale step, 16 fingers against 14, whose
    nominal size is the two-finger LSB.
    """
    unit = unit_gm_id * coeff / math.sqrt(unit_area)
    dnl = math.sqrt(sum(BITS)) * unit / BITS[0]
    main = math.sqrt(unit ** 2 * (1.0 / reference + 1.0 / nominal_fingers)
                     + (replica_gm_id * replica_sigma_v) ** 2)
    return dnl, main


def code_fingers(code, bits=BITS):
    return sum(weight for k, weight in enumerate(bits) if (code >> k) & 1)


# ------------------------------------------------------------------
# aux DAC from the trim plan
# ------------------------------------------------------------------

def plan_aux(trim, iptat_ua, aux_fingers, replica_fingers, reference_range, bits=BITS):
    """Reference and pedestal fingers that realise the trim plan.

    The codes must span the nulls of the plan with one realised LSB to
    spare at each end. Whole fingers seldom give the plan's LSB exactly,
    so the finest LSB that spans wins, then the fewest fingers.
    """
    low, high = trim["low_null_ua"], trim["high_null_ua"]
    best = None
    for reference in range(reference_range[0], reference_range[1] + 1):
        finger_ua = iptat_ua / reference * aux_fingers / replica_fingers
        lsb = bits[0] * finger_ua
        pedestal = math.floor((low - lsb) / finger_ua + 1e-9)
        if pedestal < 1:
            continue
        top = (pedestal + sum(bits)) * finger_ua
        if top < high + lsb - 1e-9:
            continue
        total = reference + pedestal + sum(bits)
        if best is None or (lsb, total) < (best["lsb_ua"], best["fingers"]):
            best = {"reference": reference, "pedestal": pedestal, "finger_ua": finger_ua,
                    "lsb_ua": lsb, "low_ua": pedestal * finger_ua, "top_ua": top,
                    "fingers": total}
    if best is None:
        raise BiasError(f"no aux reference from {reference_range[0]} to {reference_range[1]} "
                        f"fingers spans {low:g} to {high:g} uA with an LSB to spare at each end")
    return best


def aux_plan_of(reference, pedestal, iptat_ua, aux_fingers, replica_fingers, bits=BITS):
    """The codes of given aux reference and pedestal fingers, in the trim
    plan's terms: total aux current at 27 C of an ideal mirror and replica."""
    finger_ua = iptat_ua / reference * aux_fingers / replica_fingers
    return {"reference": reference, "pedestal": pedestal, "finger_ua": finger_ua,
            "lsb_ua": bits[0] * finger_ua, "low_ua": pedestal * finger_ua,
            "top_ua": (pedestal + sum(bits)) * finger_ua,
            "fingers": reference + pedestal + sum(bits)}


# ------------------------------------------------------------------
# aux trim on the real DAC
# ------------------------------------------------------------------

def null_code(vba, null_v):
    """Fractional trim code whose aux gate bias is null_v, from the gate
    bias of the real DAC at every code; a straight line past either end."""
    vba = np.asarray(vba, dtype=float)
    if vba.shape != (CODES,) or not np.all(np.isfinite(vba)):
        raise BiasError(f"aux gate bias table of {vba.size} values, not {CODES} finite ones")
    if np.any(np.diff(vba) <= 0.0):
        raise BiasError("aux gate bias does not rise at every code")
    if null_v is None or not math.isfinite(null_v):
        raise BiasError("no null to place")
    if null_v < vba[0]:
        return float((null_v - vba[0]) / (vba[1] - vba[0]))
    if null_v > vba[-1]:
        return float(CODES - 1 + (null_v - vba[-1]) / (vba[-1] - vba[-2]))
    return float(np.interp(null_v, vba, np.arange(CODES)))


def shares(codes, reference, pedestal, bits=BITS):
    """Each null as aux DAC output over reference current: its fingers,
    pedestal plus the code's, over the reference fingers."""
    return {name: (pedestal + bits[0] * code) / reference for name, code in codes.items()}


def plan_reference(null_shares, reference_range, bits=BITS):
    """Aux reference and pedestal fingers that hold every null at least one
    LSB inside either end of the codes, with the finest LSB: the most
    reference fingers of the range that still span them."""
    if not null_shares:
        raise BiasError("no null to plan the trim on")
    values = list(null_shares.values())
    if not all(isinstance(v, float) and math.isfinite(v) and v > 0.0 for v in values):
        raise BiasError("a null share is not a positive number")
    low, high = min(values), max(values)
    best = None
    for reference in range(reference_range[0], reference_range[1] + 1):
        pedestal = math.floor(low * reference - bits[0] + 1e-9)
        if pedestal < 1:
            continue
        if high * reference > pedestal + sum(bits) - bits[0] + 1e-9:
            continue
        best = (reference, pedestal)
    if best is None:
        raise BiasError(f"no aux reference from {reference_range[0]} to {reference_range[1]} "
                        f"fingers holds the nulls, {low:.3f} to {high:.3f} of the reference "
                        f"current, one LSB inside both ends")
    return best


def outside(codes, margin=1.0):
    """Names whose null lies within margin codes of either end, or beyond."""
    return sorted(name for name, code in codes.items()
                  if not margin <= code <= CODES - 1 - margin)


def stage_nulls(data, record, corners, seeds, runs, folder, stage_runs=None):
    """Aux gate bias of the two-tone null at each corner and at each mismatch
    sample at tt: the loaded characterisation's g3 null moved by the
    two-tone offset of the sizing record (a crossing takes its kin's).

    stage_runs, the stage sizing's own runs when it ran in the same command,
    already holds the characterisation of the pick at every corner and
    sample, so its figures are taken rather than simulated again.
    """
    entries = record.get("corner", {})
    offsets = {name: entry["two_tone_offset_mv"] * 1e-3 for name, entry in entries.items()
               if "two_tone_offset_mv" in entry}
    for name in ("tt", "ss", "ff"):
        if name not in offsets:
            raise BiasError(f"the sizing record has no two-tone offset at {name}")
    typical = next(c for c in corners if c["name"] == "tt")
    simulations = stage_runs or sizing.Runs(data, Path(folder), runs.jobs)
    calls = ([(simulations.characterise, (data, corner)) for corner in corners]
             + [(simulations.characterise, (data, typical, seed)) for seed in seeds])
    figures = simulations.many(calls)
    nulls, maps = {}, {}
    for corner, found in zip(corners, figures[:len(corners)]):
        name = corner["name"]
        offset = offsets.get(name, offsets[sizing.OFFSET_FROM.get(name, "tt")])
        nulls[name] = _null_v(found, name) + offset
        maps[name] = found
    for seed, found in zip(seeds, figures[len(corners):]):
        nulls[f"tt_s{seed}"] = _null_v(found, f"tt sample {seed}") + offsets["tt"]
    return nulls, maps


def stand_in_levels(vba, found, where):
    """The stand-in bias levels (total aux current at 27 C through the
    bench replica) that set the real DAC's aux gate bias at every code,
    from the characterisation's map of gate bias to level."""
    low, high = float(found["vba"][0]), float(found["vba"][-1])
    if not all(low <= v <= high for v in vba):
        raise BiasError(f"{where}: the real DAC's aux gate bias, {min(vba):.4f} to "
                        f"{max(vba):.4f} V, leaves the characterised {low:.4f} to {high:.4f} V")
    return [float(np.interp(v, found["vba"], found["code_ua"])) for v in vba]


def doubled_fault(data, verdict, maps, runs, folder, corners=("tt", "ss", "ff")):
    """Suppression and best code with the stage's aux device doubled at each
    sign-off corner, the codes setting the real DAC's aux gate bias."""
    by_name = {c["name"]: c for c in design.corners()}
    simulations = sizing.Runs(data, Path(folder), runs.jobs)
    calls = [(simulations.doubled, (data, by_name[name],
                                    stand_in_levels(verdict["vba"][name], maps[name], name)))
             for name in corners]
    return dict(zip(corners, simulations.many(calls)))


def _null_v(found, where):
    if found["null_v"] is None:
        raise BiasError(f"{where}: the loaded g3 has no null")
    return float(found["null_v"])


# ------------------------------------------------------------------
# simulations
# ------------------------------------------------------------------

def cells(data):
    return "".join(spice.render(f"{cell}.spice.j2", source="darsize bias", **data)
                   for cell in ("ds_stage", "ds_bias", "ds_preamp"))


def dac_deck(data, corner, seed=None):
    # Plain ops, without the sign-off deck's start in gmin stepping: the
    # generator record was made with them, and that start moves the
    # schematic's currents by up to 2e-6.
    deck = spice.render("dac.sp.j2", source="darsize bias", gmin_stepping=False, **data)
    head = spice.model_header(corner, seed) + f".param vdd={corner['vdd']}\n" + cells(data)
    if "\nxdut" not in deck:
        raise BiasError("the dac bench has no block instance")
    return deck.replace("\nxdut", "\n" + head + "\nxdut", 1)


def run_dac(data, corner, folder, seed=None):
    """Output currents of both DACs at every code, by code."""
    folder = Path(folder)
    spice.run_ngspice(spice.write(folder / "dac.sp", dac_deck(data, corner, seed)), folder)
    try:
        currents = {name: dac.read_table(folder / f"dac_{name}.txt") for name in ("main", "aux")}
    except dac.DacError as error:
        raise BiasError(str(error)) from None
    currents["pins"] = read_pins(folder / "dac_pins.txt")
    currents["vba"] = read_gate_table(folder / "dac_vba.txt")
    return currents


def read_gate_table(path):
    """Aux gate bias at every trim code of a dac run, by code."""
    try:
        rows = post.number_rows(path, ("code", "vba_v"))
    except post.PostError as error:
        raise BiasError(str(error)) from None
    if rows.shape[0] != CODES or not np.array_equal(rows[:, 0], np.arange(CODES)):
        raise BiasError(f"{path}: codes are not 0 to {CODES - 1} in order")
    if not np.all(np.isfinite(rows[:, 1])):
        raise BiasError(f"{path}: a gate bias is not a finite number")
    return rows[:, 1]


def low_pins(pins, least_v):
    """Corners where either reference pin lies below least_v."""
    return [name for name, values in pins.items() if min(values.values()) < least_v]


def read_pins(path):
    """The iref and iptat pin voltages of a dac run."""
    try:
        rows = post.number_rows(path, PINS)
    except post.PostError as error:
        raise BiasError(str(error)) from None
    if rows.shape[0] != 1 or not np.all(np.isfinite(rows)):
        raise BiasError(f"{path}: not one finite row of pin voltages")
    return dict(zip(PINS, (float(v) for v in rows[0])))


GM_ID_DECK = """* gm over id of one device
{header}
vdd    vdd   0     {vdd}
i1     {n1}  {n2}  {current}
i2     {m1}  {m2}  {current_up}
x1     a     a     {s}   {s}   {model} w={w} l={l}
x2     b     b     {s}   {s}   {model} w={w} l={l}
.control
op
let gmid = ln(1.01) / abs(v(a) - v(b))
echo "gm_id $&gmid"
.endc
.end
"""


def gm_over_id(device, current_a, corner, folder, pfet):
    """gm/Id of a diode-connected device at one current, from two nearby points."""
    ends = ({"n1": "a", "n2": "0", "m1": "b", "m2": "0", "s": "vdd"} if pfet else
            {"n1": "0", "n2": "a", "m1": "0", "m2": "b", "s": "0"})
    deck = GM_ID_DECK.format(header=spice.model_header(corner), vdd=corner["vdd"],
                             current=f"{current_a:.6e}", current_up=f"{current_a * 1.01:.6e}",
                             model=device["model"], w=device["w_um"], l=device["l_um"], **ends)
    folder = Path(folder)
    log = spice.run_ngspice(spice.write(folder / "gm_id.sp", deck), folder)
    match = re.search(r"^gm_id (\S+)", log, re.M)
    if not match:
        raise BiasError(f"{folder}: no gm/Id printed")
    return float(match.group(1))


class Runs:
    """Generator simulations side by side, each in its own folder."""

    def __init__(self, root, jobs=None):
        self.root = Path(root)
        self.jobs = jobs or spice.cores()

    def many(self, calls):
        return spice.side_by_side(calls, self.jobs)


# ------------------------------------------------------------------
# one candidate
# ------------------------------------------------------------------

def with_unit(data, unit, aux_plan, main_pedestal):
    result = copy.deepcopy(data)
    gen = result["generator"]
    gen["unit"] = dict(unit)
    gen["main"]["pedestal"] = main_pedestal
    gen["aux"]["reference"] = aux_plan["reference"]
    gen["aux"]["pedestal"] = aux_plan["pedestal"]
    gen["rows"] = design.generator_rows(gen)
    return result


def nominal(currents, data):
    return float(currents["main"][data["generator"]["nominal_code"]])


def fit_pedestal(data, unit, aux_plan, corner, runs, folder, log):
    """Main pedestal whose nominal code sets the main current nearest its target."""
    gen = data["generator"]
    target = data["drive"]["main_ma"] * 1e-3
    code_on = code_fingers(gen["nominal_code"])
    unit_a = gen["iref_ua"] * 1e-6 / gen["main"]["reference"]
    ratio = data["main"]["fingers"] / gen["main"]["replica"]
    pedestal = max(1, round(target / (unit_a * ratio)) - code_on)
    seen = {}
    for step in range(4):
        if pedestal in seen:
            break
        cand = with_unit(data, unit, aux_plan, pedestal)
        seen[pedestal] = nominal(run_dac(cand, corner, Path(folder) / f"pedestal_{pedestal}"),
                                 cand)
        per_finger = seen[pedestal] / (pedestal + code_on)
        pedestal = max(1, round(target / per_finger) - code_on)
    best = min(seen, key=lambda p: (abs(seen[p] - target), p))
    log(f"  main pedestal {best} fingers: {seen[best] * 1e3:.3f} mA at code "
        f"{gen['nominal_code']}, target {target * 1e3:.3f} mA")
    return best, seen[best]


def step_dnl(currents):
    """DNL of each of the 15 steps, LSB: step over the mean step, minus one."""
    currents = np.asarray(currents, dtype=float)
    steps = np.diff(currents)
    mean = (currents[-1] - currents[0]) / (len(currents) - 1)
    if not mean > 0.0:
        raise BiasError("the mean step of a code table is not positive")
    return steps / mean - 1.0


def sample_figures(tables, data):
    """Figures of both DACs, their step DNLs and the main current of each sample."""
    rows = []
    for currents in tables:
        row = {"main_ma": nominal(currents, data) * 1e3}
        for name in ("main", "aux"):
            try:
                figures = dac.figures(currents[name])
            except dac.DacError as error:
                raise BiasError(f"{name} DAC: {error}") from None
            for key in ("monotonic", "dnl_lsb", "lsb_weight"):
                row[f"{name}_{key}"] = figures[key]
            row[f"{name}_steps"] = step_dnl(currents[name])
        rows.append(row)
    return rows


def judge_samples(rows, search):
    """Sampled sigmas and worst figures, and the first broken constraint, or None.

    The sigma of DNL is the largest over the steps of the DNL's spread
    across the samples, for either DAC.
    """
    if len(rows) < 2:
        raise BiasError("a sigma needs two samples or more")
    main = np.array([r["main_ma"] for r in rows])
    dnl_sigma = max(float(np.max(np.std(np.array([r[f"{name}_steps"] for r in rows]),
                                        axis=0, ddof=1)))
                    for name in ("main", "aux"))
    worst = {
        "dnl_sigma":   dnl_sigma,
        "dnl_lsb":     max(max(r["main_dnl_lsb"], r["aux_dnl_lsb"]) for r in rows),
        "lsb_least":   min(min(r["main_lsb_weight"], r["aux_lsb_weight"]) for r in rows),
        "lsb_most":    max(max(r["main_lsb_weight"], r["aux_lsb_weight"]) for r in rows),
        "monotonic":   min(min(r["main_monotonic"], r["aux_monotonic"]) for r in rows),
        "main_sigma":  float(np.std(main, ddof=1) / np.mean(main)),
        "main_ma":     (float(main.min()), float(main.max())),
    }
    if worst["monotonic"] < 1:
        return worst, "a sample is not monotonic"
    if worst["dnl_sigma"] > search["dnl_sigma_max"]:
        return worst, f"sampled sigma of DNL {worst['dnl_sigma']:.3f} LSB"
    if worst["main_sigma"] > search["main_sigma_max"]:
        return worst, f"sampled main current sigma {worst['main_sigma'] * 100:.2f} %"
    if worst["dnl_lsb"] > 0.5 - search["dnl_margin"]:
        return worst, f"sampled DNL {worst['dnl_lsb']:.3f} LSB"
    if (worst["lsb_least"] < 0.75 + search["lsb_margin"]
            or worst["lsb_most"] > 1.25 - search["lsb_margin"]):
        return worst, f"sampled LSB weight {worst['lsb_least']:.3f} to {worst['lsb_most']:.3f}"
    return worst, None


# ------------------------------------------------------------------
# search
# ------------------------------------------------------------------

def judge_unit(cand, typical, samples, runs, folder, sampled=True):
    """Code range, reference pins and aux gate bias at every corner and
    crossing, and, when sampled, the figures of the mismatch samples at tt,
    of one candidate; "broken" names the first constraint it misses, or is
    None."""
    search = cand["generator"]["search"]
    corners = design.corners()
    tables = runs.many([(run_dac, (cand, c, Path(folder) / c["name"])) for c in corners])
    target = cand["drive"]["main_ma"] * 1e-3
    seeds = list(range(1, samples + 1))
    verdict = {"ranges": {}, "pins": {}, "vba": {}, "seeds": seeds, "worst": None,
               "broken": None}
    for corner, currents in zip(corners, tables):
        verdict["ranges"][corner["name"]] = [float(currents["main"][0]), nominal(currents, cand),
                                             float(currents["main"][-1])]
        verdict["pins"][corner["name"]] = currents["pins"]
        verdict["vba"][corner["name"]] = currents["vba"]
    short = [n for n, (low, _, high) in verdict["ranges"].items() if not low <= target <= high]
    if short:
        verdict["broken"] = f"codes miss {target * 1e3:g} mA at " + ", ".join(short)
        return verdict
    low = low_pins(verdict["pins"], search["least_pin_v"])
    if low:
        verdict["broken"] = f"a reference pin under {search['least_pin_v']:g} V at " + ", ".join(low)
        return verdict
    if not sampled:
        return verdict

    sampled = runs.many([(run_dac, (cand, typical, Path(folder) / f"tt_s{seed}", seed))
                         for seed in seeds])
    for seed, currents in zip(seeds, sampled):
        verdict["vba"][f"tt_s{seed}"] = currents["vba"]
    verdict["worst"], broken = judge_samples(sample_figures(sampled, cand), search)
    if broken:
        verdict["broken"] = f"{broken} over {samples} samples"
    return verdict


def size(data, record, runs, samples, log=print, stage_runs=None):
    """Unit, pedestals and aux reference of the generator, confirmed by simulation."""
    check(data)
    gen = data["generator"]
    search = gen["search"]
    by_name = {c["name"]: c for c in design.corners()}
    typical = by_name["tt"]
    try:
        trim = record["trim"]
    except KeyError:
        raise BiasError("the sizing record has no [trim] (run darsize size)") from None
    aux_plan = plan_aux(trim, gen["iptat_ua"], data["aux"]["fingers"],
                        gen["aux"]["replica"], search["aux_reference"])
    log(f"  aux reference {aux_plan['reference']} and pedestal {aux_plan['pedestal']} fingers: "
        f"LSB {aux_plan['lsb_ua']:.2f} uA (plan {trim['lsb_ua']:g}), codes "
        f"{aux_plan['low_ua']:.1f} to {aux_plan['top_ua']:.1f} uA at 27 C")

    # main replica against the stage's main device
    main = data["main"]
    replica_gm_id = gm_over_id(main, data["drive"]["main_ma"] * 1e-3 / main["fingers"],
                               typical, runs.root / "gm_id" / "main", pfet=False)
    replica_area = main["w_um"] * main["l_um"]
    replica_sigma_v = coefficient(main["model"]) * math.sqrt(
        1.0 / (replica_area * gen["main"]["replica"]) + 1.0 / (replica_area * main["fingers"]))
    unit_coeff = coefficient(search["unit_model"])
    code_on = code_fingers(gen["nominal_code"])
    nulls = None

    for unit in candidates(search):
        _device(unit, "generator.unit", mirror=True)
        name = f"u{unit['w_um']:g}x{unit['l_um']:g}"
        area = unit["w_um"] * unit["l_um"]
        unit_a = gen["iref_ua"] * 1e-6 / gen["main"]["reference"]
        gm_id = max(gm_over_id(unit, unit_a, typical, runs.root / name / "gm_id_main", pfet=True),
                    gm_over_id(unit, gen["iptat_ua"] * 1e-6 / aux_plan["reference"], typical,
                               runs.root / name / "gm_id_aux", pfet=True))
        nominal_fingers = round(data["drive"]["main_ma"] * 1e-3 / (unit_a * main["fingers"]
                                                                 / gen["main"]["replica"]))
        dnl_sigma, main_sigma = predicted_sigma(gm_id, area, unit_coeff,
                                                gen["main"]["reference"], nominal_fingers,
                                                replica_gm_id, replica_sigma_v)
        # The prediction only skips hopeless units; the samples decide.
        if (dnl_sigma > PREDICTION_SLACK * search["dnl_sigma_max"]
                or main_sigma > PREDICTION_SLACK * search["main_sigma_max"]):
            log(f"  unit {unit['w_um']:g}/{unit['l_um']:g}: predicted sigma of DNL "
                f"{dnl_sigma:.3f} LSB, of the main current {main_sigma * 100:.2f} %, too wide")
            continue
        log(f"  unit {unit['w_um']:g}/{unit['l_um']:g}: predicted sigma of DNL {dnl_sigma:.3f} LSB, "
            f"of the main current {main_sigma * 100:.2f} %")

        pedestal, typical_a = fit_pedestal(data, unit, aux_plan, typical, runs, runs.root / name, log)
        label = f"unit {unit['w_um']:g}/{unit['l_um']:g}"

        # The stand-in plan gives the first aux fingers; the nulls placed on
        # the real DAC's codes then set them, until a plan gives itself again
        # or the attempts run out with every null an LSB inside the ends. The
        # first plan is judged at the corners only, and every later one with
        # the mismatch samples too, so a plan is taken only with its samples.
        plan, near, sampled = aux_plan, [], False
        for attempt in range(1, TRIM_ATTEMPTS + 1):
            cand = with_unit(data, unit, plan, pedestal)
            folder = runs.root / name / f"aux_{plan['reference']}_{plan['pedestal']}"
            verdict = judge_unit(cand, typical, samples, runs, folder, sampled)
            if verdict["broken"]:
                break
            if nulls is None:
                nulls, maps = stage_nulls(data, record, design.corners(), verdict["seeds"], runs,
                                          runs.root / "nulls", stage_runs)
            codes = {key: null_code(verdict["vba"][key], value) for key, value in nulls.items()
                     if key in verdict["vba"]}
            near = outside(codes)
            log(f"  {label}, aux reference {plan['reference']} and pedestal {plan['pedestal']}"
                f"{'' if sampled else ', corners only'}: null codes "
                f"{min(codes.values()):.2f} to {max(codes.values()):.2f}"
                + (f", within an LSB of an end at {', '.join(near)}" if near else ""))
            reference, ped = plan_reference(shares(codes, plan["reference"], plan["pedestal"]),
                                            search["aux_reference"])
            if sampled and ((reference, ped) == (plan["reference"], plan["pedestal"])
                            or attempt == TRIM_ATTEMPTS):
                break
            if attempt == TRIM_ATTEMPTS:
                # the last attempt judges its plan with the samples
                verdict = judge_unit(cand, typical, samples, runs, folder, True)
                if not verdict["broken"]:
                    codes = {key: null_code(verdict["vba"][key], value)
                             for key, value in nulls.items()}
                    near = outside(codes)
                break
            plan = aux_plan_of(reference, ped, gen["iptat_ua"], data["aux"]["fingers"],
                               gen["aux"]["replica"])
            sampled = True
        if verdict["broken"]:
            log(f"  {label}, aux reference {plan['reference']} and pedestal "
                f"{plan['pedestal']}: {verdict['broken']}")
            continue
        if near:
            raise BiasError(f"{label}: the nulls at {', '.join(near)} stay within an LSB of an "
                            f"end of the trim after {attempt} plans")

        # the doubled aux width, predicted on the codes of the real DAC
        doubled = doubled_fault(data, verdict, maps, runs, runs.root / "doubled")
        log("  stage's aux device doubled: " + ", ".join(
            f"{name} {value:.1f} dB at code {code}" for name, (value, code) in doubled.items()))

        worst = verdict["worst"]
        log(f"  {label} passes: sigma of DNL "
            f"{worst['dnl_sigma']:.3f} LSB, worst DNL {worst['dnl_lsb']:.3f} LSB, LSB weight "
            f"{worst['lsb_least']:.3f} to {worst['lsb_most']:.3f}, main current sigma "
            f"{worst['main_sigma'] * 100:.2f} % over {samples} samples")
        return {"unit": unit, "main_pedestal": pedestal, "aux": plan, "stand_in": aux_plan,
                "predicted": {"dnl_sigma_lsb": dnl_sigma, "main_sigma": main_sigma},
                "sampled": worst, "samples": samples, "ranges": verdict["ranges"],
                "pins": verdict["pins"], "typical_ma": typical_a * 1e3, "null_codes": codes,
                "attempts": attempt, "doubled": doubled}
    raise BiasError("no unit of the search meets the mismatch and code range constraints")


# ------------------------------------------------------------------
# sizing record
# ------------------------------------------------------------------

def record_text(found):
    unit, aux = found["unit"], found["aux"]
    sampled = found["sampled"]
    parts = ["# " + "-" * 66, RECORD_TITLE, "# " + "-" * 66, ""]
    parts.append("# pfet unit finger of every DAC branch")
    parts.append(toml_table("generator.unit", [("model", unit["model"]), ("w_um", float(unit["w_um"])),
                                           ("l_um", float(unit["l_um"]))]))
    parts.append("# main DAC pedestal, fingers")
    parts.append(toml_table("generator.main", [("pedestal", found["main_pedestal"])]))
    parts.append("# aux DAC reference and pedestal, fingers, planned on the real DAC from the\n"
                 "# nulls below, and the codes they give at 27 C with an ideal mirror and\n"
                 "# replica; first plan from the stand-in trim, and the plans made")
    stand_in = found["stand_in"]
    parts.append(toml_table("generator.aux", [("reference", aux["reference"]),
                                          ("pedestal", aux["pedestal"]),
                                          ("lsb_ua", round(aux["lsb_ua"], 3)),
                                          ("low_ua", round(aux["low_ua"], 2)),
                                          ("top_ua", round(aux["top_ua"], 2)),
                                          ("stand_in", [stand_in["reference"],
                                                        stand_in["pedestal"]]),
                                          ("plans", found["attempts"])]))
    codes = found["null_codes"]
    sample_codes = [value for key, value in codes.items() if re.fullmatch(r"tt_s\d+", key)]
    parts.append("# fractional trim code of the two-tone null on the real DAC at each corner\n"
                 "# and crossing, and the least and greatest over the mismatch samples at tt")
    rows = [(key, round(value, 2)) for key, value in codes.items()
            if not re.fullmatch(r"tt_s\d+", key)]
    rows.append(("samples", [round(min(sample_codes), 2), round(max(sample_codes), 2)]))
    parts.append(toml_table("generator.nulls", rows))
    parts.append("# suppression and best code with the stage's aux device doubled, from the\n"
                 "# twotone bench's runs of the doubled schematic stage at the real DAC's aux\n"
                 "# gate bias of every code, dB")
    rows = []
    for name, (value, code) in found["doubled"].items():
        rows += [(f"{name}_db", round(value, 1)), (f"{name}_code", code)]
    parts.append(toml_table("generator.doubled_aux", rows))
    parts.append("# predicted sigma and the worst of the mismatch samples at tt")
    parts.append(toml_table("generator.mismatch", [
        ("predicted_dnl_sigma_lsb", round(found["predicted"]["dnl_sigma_lsb"], 4)),
        ("predicted_main_sigma",    round(found["predicted"]["main_sigma"], 4)),
        ("samples",                 found["samples"]),
        ("dnl_sigma_lsb",           round(sampled["dnl_sigma"], 4)),
        ("worst_dnl_lsb",           round(sampled["dnl_lsb"], 4)),
        ("lsb_weight",              [round(sampled["lsb_least"], 4), round(sampled["lsb_most"], 4)]),
        ("main_sigma",              round(sampled["main_sigma"], 4)),
        ("main_ma",                 [round(v, 4) for v in sampled["main_ma"]]),
    ]))
    parts.append("# main current at codes 0, nominal and 15, mA, and the reference pins, V,\n"
                 "# at each corner")
    for name, values in found["ranges"].items():
        rows = [("main_ma", [round(v * 1e3, 4) for v in values])]
        rows += [(f"{pin}_v", round(v, 4)) for pin, v in found["pins"][name].items()]
        parts.append(toml_table(f"generator.range.{name}", rows))
    return "\n".join(parts)


def write_record(path, text):
    """Replace the generator's part of the sizing record, or add it."""
    path = Path(path)
    try:
        body = path.read_text()
    except OSError as error:
        raise BiasError(f"{path}: {error}") from None
    lines = body.splitlines(keepends=True)
    for k, line in enumerate(lines):
        if line.rstrip("\n") == RECORD_TITLE:
            cut = k - 1 if k > 0 and lines[k - 1].startswith("# ---") else k
            body = "".join(lines[:cut])
            break
    spice.write(path, body.rstrip("\n") + "\n\n" + text)
    return path
