# ------------------------------------------------------------------
# sizing.py  g3 null, aux trim plan and least-area search
# ------------------------------------------------------------------

import copy
import math
from pathlib import Path

import numpy as np

from darsize import char, design, post, ranking, spice
from darsize import runs as twotone_runs

KELVIN     = 273.15
PTAT_T0    = 300.15
CODES      = 16
CEILING_DB = 60.0


class SizingError(RuntimeError):
    pass


# ------------------------------------------------------------------
# candidates
# ------------------------------------------------------------------

def main_rows(fingers, most=12, largest=6):
    """Fewest generator devices with at most `most` fingers each, or None."""
    for rows in range(1, largest + 1):
        if fingers % rows == 0 and fingers // rows <= most:
            return rows
    return None


def aux_rows(fingers, most=16):
    for rows in (1, 2):
        if fingers % rows == 0 and fingers // rows <= most:
            return rows
    return None


def sized(data, main_fingers, aux_fingers, aux_ua=None):
    """A copy of the design with other finger counts and, if given, trim levels."""
    result = copy.deepcopy(data)
    result["main"]["fingers"] = main_fingers
    result["main"]["rows"]    = main_rows(main_fingers)
    result["aux"]["fingers"]  = aux_fingers
    result["aux"]["rows"]     = aux_rows(aux_fingers)
    if result["main"]["rows"] is None or result["aux"]["rows"] is None:
        raise SizingError(f"no row split for main {main_fingers} or aux {aux_fingers} fingers")
    if aux_ua is not None:
        result["drive"]["aux_ua"] = [round(float(x), 1) for x in aux_ua]
    return result


def gate_area(data):
    main, aux = data["main"], data["aux"]
    return main["fingers"] * main["w_um"] * main["l_um"] + aux["fingers"] * aux["w_um"] * aux["l_um"]


def candidates(data):
    low, high = data["search"]["main_fingers"]
    mains = [n for n in range(low, high + 1) if main_rows(n)]
    low, high = data["search"]["aux_fingers"]
    auxes = [n for n in range(low, high + 1) if aux_rows(n)]
    return mains, auxes


# ------------------------------------------------------------------
# figures of one characterised corner
# ------------------------------------------------------------------

def ptat_scale(temp):
    return (temp + KELVIN) / PTAT_T0


def analyse(run, aux_fingers, temp, replica_fingers):
    """Null, aux g3 peak against the main's, and the current map of the aux bias."""
    vba    = run["vba"][1:]
    g3     = run["g"][1:, 2]
    g3_off = float(run["g"][0, 2])
    aux_g3 = g3 - g3_off

    # total aux current of the code that sets each aux bias, referred to 27 C
    code_ua = run["irep"][1:] * aux_fingers / replica_fingers / ptat_scale(temp) * 1e6
    if np.any(np.diff(code_ua) <= 0):
        raise SizingError(f"{run['corner']}: replica current does not rise with the aux bias")

    null_v  = char.first_null(vba, g3)
    null_ua = None if null_v is None else char.interpolate(null_v, vba, code_ua)
    return {
        "corner":    run["corner"],
        "seed":      run["seed"],
        "temp":      temp,
        "vba":       vba,
        "g3":        g3,
        "g3_off":    g3_off,
        "aux_g3":    aux_g3,
        "code_ua":   code_ua,
        "i0":        run["i0"][1:],
        "null_v":    null_v,
        "null_ua":   null_ua,
        "g3_ratio":  float(np.max(aux_g3) / abs(g3_off)),
    }


def g3_at_codes(figures, levels_ua):
    """Loaded g3 at each code."""
    code_ua = figures["code_ua"]
    values = []
    for level in levels_ua:
        if not code_ua[0] <= level <= code_ua[-1]:
            raise SizingError(f"{figures['corner']}: code of {level:g} uA lies outside the "
                              f"characterised aux bias ({code_ua[0]:.3g} to {code_ua[-1]:.3g} uA)")
        vba = float(np.interp(level, code_ua, figures["vba"])) - figures.get("offset_v", 0.0)
        values.append(figures["g3_off"] + float(np.interp(vba, figures["vba"], figures["aux_g3"])))
    return np.array(values)


# ------------------------------------------------------------------
# two-tone offset of the null
# ------------------------------------------------------------------

# Corners without a two-tone run of their own take the offset of the
# sign-off corner of the same devices.
OFFSET_FROM = {"ss_cold": "ss", "ss_hot_lowrc": "ss", "ff_hot_low": "ff", "ff_hot": "ff",
               "ff_cold_highrc": "ff", "sf": "tt", "fs": "tt"}


def shifted(figures, offset_v):
    """Figures whose g3 curve sits offset_v higher in aux bias, as the two-tone run finds."""
    result = dict(figures, offset_v=offset_v)
    if figures["null_v"] is not None:
        null_v = figures["null_v"] + offset_v
        result["null_v"] = null_v
        result["null_ua"] = (char.interpolate(null_v, figures["vba"], figures["code_ua"])
                             if figures["vba"][0] <= null_v <= figures["vba"][-1] else None)
    return result


def suppression_db(figures, levels_ua):
    """Predicted IM3 suppression at the best code, and that code."""
    g3 = g3_at_codes(figures, levels_ua)
    best = int(np.argmin(np.abs(g3)))
    if g3[best] == 0.0:
        return CEILING_DB, best
    return min(CEILING_DB, 20.0 * math.log10(abs(figures["g3_off"]) / abs(g3[best]))), best


def idd_top_ma(figures, levels_ua, data):
    """Supply current at the top code: stage at VDD plus both replicas."""
    top = max(levels_ua)
    vba = float(np.interp(top, figures["code_ua"], figures["vba"]))
    stage = float(np.interp(vba, figures["vba"], figures["i0"])) * 1e3
    replicas = (data["drive"]["main_ma"] / data["main"]["fingers"]
                + top * ptat_scale(figures["temp"]) * data["aux_replica"]["fingers"]
                / data["aux"]["fingers"] * 1e-3)
    return stage + replicas


# ------------------------------------------------------------------
# doubled-width fault
# ------------------------------------------------------------------

def doubled_width(cand):
    """A copy of the candidate with the stage's aux device twice as wide.

    The aux replica is a separate entry and keeps its width, so each code
    sets the same aux gate voltage as before, as in the fault patch.
    """
    result = copy.deepcopy(cand)
    try:
        result["aux"]["w_um"] = 2.0 * float(cand["aux"]["w_um"])
    except (KeyError, TypeError, ValueError):
        raise SizingError("candidate without a numeric aux width") from None
    return result


def im3l_of(figures, count, label):
    """IM3L of each level of a two-tone run; fail when one is missing or NaN."""
    values = [f.get("im3l_dbm", math.nan) for f in figures]
    if len(values) != count or any(math.isnan(v) for v in values):
        raise SizingError(f"{label}: {len(values)} IM3L figures for {count} levels, "
                          "or one is not a number")
    return values


def stage_two_tone(data, folder, head, levels_ua, accuracy, name):
    """Settled two-tone runs of the stage with its stand-in bias, one a
    level, in one ngspice run; figures a level."""
    folder = Path(folder) / name
    deck = twotone_runs.twotone_deck(data, levels_ua, accuracy, head, "darsize size")
    spice.run_ngspice(spice.write(folder / "twotone.sp", deck), folder)
    return [twotone_runs.analyse(data, folder, k, accuracy) for k in range(len(levels_ua))]


def fault_caught(doubled_db, im3_min, margin):
    """True when one sign-off corner or more falls below the im3 limit by the margin."""
    if not doubled_db:
        raise SizingError("no doubled-width prediction")
    return min(doubled_db.values()) <= im3_min - margin


# ------------------------------------------------------------------
# trim plan
# ------------------------------------------------------------------

def plan_trim(null_ua, codes=CODES):
    """Pedestal and LSB so the codes span the nulls plus one LSB at each end."""
    nulls = [x for x in null_ua if x is not None]
    if len(nulls) != len(null_ua) or not nulls:
        raise SizingError("a corner or sample has no g3 null")
    low, high = min(nulls), max(nulls)
    lsb = math.ceil((high - low) / (codes - 3) * 10.0 + 1e-9) / 10.0
    lsb = max(lsb, 0.1)

    # Rounding the pedestal down can leave the top code short of the
    # highest null by up to 0.1 uA: take the next LSB up then.
    for _ in range(10):
        pedestal = math.floor((low - lsb) * 10.0 - 1e-9) / 10.0
        if pedestal <= 0.0:
            raise SizingError(f"trim range would start at {pedestal:g} uA")
        levels = [round(pedestal + k * lsb, 1) for k in range(codes)]
        if levels[-1] >= high + lsb - 1e-9:
            break
        lsb = round(lsb + 0.1, 1)
    else:
        raise SizingError("trim plan does not reach the highest null")
    return {"pedestal_ua": round(pedestal, 1), "lsb_ua": lsb, "levels_ua": levels,
            "low_null_ua": low, "high_null_ua": high}


# ------------------------------------------------------------------
# simulations
# ------------------------------------------------------------------

class Runs:
    """Characterisation and sp runs of candidates, each in its own folder."""

    def __init__(self, data, root, jobs=None):
        self.data = data
        self.root = Path(root)
        self.jobs = jobs or spice.cores()
        self.count = 0
        self.cache = {}

    def _folder(self, *parts):
        return self.root.joinpath(*[str(p) for p in parts])

    def divider(self, cand, corner):
        key = ("divider", cand["main"]["fingers"], cand["aux"]["fingers"], corner["name"])
        if key not in self.cache:
            folder = self._folder("divider", f"m{key[1]}_a{key[2]}", corner["name"])
            self.cache[key] = char.divider(cand, corner, 60.0, folder)
            self.count += 1
        return self.cache[key]

    def characterise(self, cand, corner, seed=None):
        key = ("char", cand["main"]["fingers"], cand["aux"]["fingers"], corner["name"], seed)
        if key not in self.cache:
            gains = self.divider(cand, corner)
            ratio = gains["aux_gain"] / gains["main_gain"]
            search = self.data["search"]
            levels = [0.0] + list(np.round(np.arange(search["vba_from_v"],
                                                     search["vba_to_v"] + 1e-9,
                                                     search["vba_step_v"]), 4))
            name = corner["name"] if seed is None else f"{corner['name']}_s{seed}"
            folder = self._folder("char", f"m{key[1]}_a{key[2]}", name)
            run = char.characterise(cand, corner, levels, ratio, cand["drive"]["main_ma"],
                                    folder, seed)
            self.cache[key] = analyse(run, cand["aux"]["fingers"], corner["temp"],
                                      cand["aux_replica"]["fingers"])
            self.cache[key]["divider"] = gains
            self.count += 2
        return self.cache[key]

    def wired_netlist(self, cand):
        """The candidate's netlist with the wiring allowance from out to both gates."""
        search = self.data["search"]
        netlist = spice.render(f"{cand['cell']}.spice.j2", source="darsize size", **cand)
        allowance = (f"cwire1 out gm {search['wiring_gm_out_ff']}f\n"
                     f"cwire2 out ga {search['wiring_ga_out_ff']}f\n")
        return netlist.replace(".ends", "* wiring allowance\n" + allowance + ".ends")

    def sp(self, cand, corner, top_ua):
        """Worst S21, S11, K and mu over aux off and the top code, with wiring allowance."""
        key = ("sp", cand["main"]["fingers"], cand["aux"]["fingers"], corner["name"], top_ua)
        if key not in self.cache:
            run = copy.deepcopy(cand)
            run["drive"]["aux_ua"] = [top_ua]
            head = twotone_runs.corner_head(corner, self.wired_netlist(cand))
            deck = spice.render("stage_sp.sp.j2", source="darsize size", **run)
            deck = deck.replace("\nxdut", "\n" + head + "\nxdut", 1)
            folder = self._folder("sp", f"m{key[1]}_a{key[2]}", f"{corner['name']}_{top_ua:g}")
            spice.run_ngspice(spice.write(folder / "sp.sp", deck), folder)
            tables = post.level_tables(folder, 2)
            figures = post.sp_figures(tables, cand["sp"]["f0_hz"])
            self.cache[key] = {name: value[0] for name, value in figures.items()}
            self.count += 1
        return self.cache[key]

    def offset(self, cand, corner, figures):
        """Aux bias of the two-tone IM3L minimum less the predicted null."""
        key = ("offset", cand["main"]["fingers"], cand["aux"]["fingers"], corner["name"])
        if key not in self.cache:
            if figures["null_v"] is None:
                raise SizingError(f"{corner['name']}: no null to check by two-tone runs")
            head = twotone_runs.corner_head(corner, self.wired_netlist(cand))
            vba = [figures["null_v"] + step for step in self.data["search"]["offset_sweep_v"]]
            levels = [float(np.interp(v, figures["vba"], figures["code_ua"])) for v in vba]
            folder = self._folder("offset", f"m{key[1]}_a{key[2]}", corner["name"])
            accuracy = cand["twotone"]["full"]

            # aux off first, for the IM3 prediction, then the sweep
            deck = twotone_runs.twotone_deck(cand, [0.0] + levels, accuracy, head, "darsize size")
            spice.run_ngspice(spice.write(folder / "twotone.sp", deck), folder)
            cases = [twotone_runs.analyse(cand, folder, k, accuracy) for k in range(len(levels) + 1)]
            off = cases[0]
            self.cache[("im3_error",) + key[1:]] = im3_error_db(figures["g3_off"], off["gate_v"],
                                                                off["im3l_dbm"])
            self.cache[key] = (transient_null(vba, [c["im3l_phasor"] for c in cases[1:]])
                               - figures["null_v"])
            self.count += 1
        return self.cache[key]

    def im3_error(self, cand, corner):
        """Aux-off IM3L of the offset run less 3/4 a3 A^3, in dB."""
        key = ("im3_error", cand["main"]["fingers"], cand["aux"]["fingers"], corner["name"])
        if key not in self.cache:
            raise SizingError(f"{corner['name']}: no two-tone offset run to read the aux-off IM3L from")
        return self.cache[key]

    def doubled(self, cand, corner, levels_ua):
        """IM3 suppression and best code with the stage's aux device doubled.

        The fault is run as the twotone bench runs it, on the schematic stage
        with the wiring allowance and the stand-in bias set to the given
        levels: coarse runs of aux off and the bench's fit codes place the
        crossing, full runs repeat the two codes next to it.
        """
        if len(levels_ua) != ranking.CODES:
            raise SizingError(f"{len(levels_ua)} aux levels, not one a code")
        key = ("doubled", cand["main"]["fingers"], cand["aux"]["fingers"], corner["name"],
               tuple(levels_ua))
        if key not in self.cache:
            fault = doubled_width(cand)
            tones = fault["twotone"]
            head = twotone_runs.corner_head(corner, self.wired_netlist(fault))
            folder = self._folder("doubled", f"m{key[1]}_a{key[2]}", corner["name"])
            codes = list(tones["coarse"]["codes"])

            coarse = stage_two_tone(fault, folder, head, [0.0] + [levels_ua[c] for c in codes],
                                    tones["coarse"], "coarse")
            im3l_of(coarse, len(codes) + 1, f"{corner['name']} doubled coarse")
            kept, _ = ranking.bracket({c: f["im3l_phasor"] for c, f in zip(codes, coarse[1:])},
                                      reference=coarse[0]["im3l_phasor"])
            full = stage_two_tone(fault, folder, head, [levels_ua[c] for c in kept],
                                  tones["full"], "full")
            full_dbm = im3l_of(full, len(kept), f"{corner['name']} doubled full")
            value, best = ranking.suppression(coarse[0]["im3l_dbm"], dict(zip(kept, full_dbm)))
            self.cache[key] = (min(CEILING_DB, value), best)
            self.count += 2
        return self.cache[key]

    def many(self, calls):
        return spice.side_by_side(calls, self.jobs)


# ------------------------------------------------------------------
# checks of one candidate
# ------------------------------------------------------------------

def corner_sets(data, only=None):
    every = design.corners()
    if only:
        chosen = [c for c in every if c["name"] in only]
        if len(chosen) != len(only):
            raise SizingError(f"unknown corner among {only}")
        return {"char": chosen, "signoff": chosen, "sp": chosen, "ratio": chosen[0],
                "idd": chosen[0], "mismatch": chosen[0]}
    by_name = {c["name"]: c for c in every}
    signoff = [c for c in every if c["kind"] == "signoff"]
    return {"char":    every,
            "signoff": signoff,
            "sp":      signoff + [by_name["ss_hot_lowrc"]],
            "ratio":   by_name["ss"],
            "idd":     by_name["ff"],
            "mismatch": by_name["tt"]}


def s21_ok(runs, cand, sets, limits, top_ua):
    margin = runs.data["search"]["s21_margin_db"]
    figures = runs.many([(runs.sp, (cand, c, top_ua)) for c in sets["sp"]])
    least = min(f["s21_db"] for f in figures)
    return least >= limits["s21"][0] + margin, least


def check(runs, cand, sets, limits, spread_ua=0.0, samples=(), two_tone=True):
    """Every sizing constraint of a candidate; (passed, findings)."""
    search = runs.data["search"]
    found = {"main_fingers": cand["main"]["fingers"], "aux_fingers": cand["aux"]["fingers"],
             "gate_area_um2": round(gate_area(cand), 3)}

    corners = sets["char"]
    figures = runs.many([(runs.characterise, (cand, c)) for c in corners])
    figures += runs.many([(runs.characterise, (cand, sets["mismatch"], seed)) for seed in samples])

    # the two-tone null of each sign-off corner moves its own and its kin's curves
    found["offset_v"] = {}
    if two_tone:
        signoff = [f for f in figures if f["seed"] is None and f["corner"] in
                   {c["name"] for c in sets["signoff"]}]
        if any(f["null_v"] is None for f in signoff):
            return False, dict(found, nulls_ua={}, reason="no g3 null at a sign-off corner")
        offsets = runs.many([(runs.offset, (cand, next(c for c in sets["signoff"]
                                                       if c["name"] == f["corner"]), f))
                             for f in signoff])
        found["offset_v"] = {f["corner"]: o for f, o in zip(signoff, offsets)}
        found["im3_error_db"] = {c["name"]: runs.im3_error(cand, c) for c in sets["signoff"]}
        kin = lambda f: found["offset_v"][f["corner"] if f["seed"] is None and f["corner"] in
                                          found["offset_v"] else
                                          OFFSET_FROM.get(f["corner"], "tt")]
        figures = [shifted(f, kin(f)) for f in figures]
    by_name = {f["corner"]: f for f in figures if f["seed"] is None}
    found["nulls_ua"] = {(f["corner"] if f["seed"] is None else f"{f['corner']} sample {f['seed']}"):
                         f["null_ua"] for f in figures}

    # aux strength and nulls
    found["g3_ratio"] = by_name[sets["ratio"]["name"]]["g3_ratio"]
    if found["g3_ratio"] < search["aux_g3_ratio"]:
        return False, dict(found, reason=f"aux g3 peak {found['g3_ratio']:.2f} of the main's")
    missing = [name for name, value in found["nulls_ua"].items() if value is None]
    if missing:
        return False, dict(found, reason=f"no g3 null at {', '.join(missing)}")

    # trim plan, widened by a fixed spread where no samples were run
    nulls = list(found["nulls_ua"].values())
    if spread_ua:
        nulls += [min(nulls) * (1.0 - spread_ua), max(nulls) * (1.0 + spread_ua)]
    plan = plan_trim(nulls)
    found["trim"] = plan
    levels = plan["levels_ua"]

    # predicted suppression at the sign-off corners
    im3_min = limits["im3"][0]
    found["suppression_db"] = {}
    for corner in sets["signoff"]:
        f = by_name[corner["name"]]
        found["suppression_db"][corner["name"]] = suppression_db(f, levels)[0]
    worst = min(found["suppression_db"].values())
    if worst < im3_min + search["im3_margin_db"]:
        return False, dict(found, reason=f"predicted suppression {worst:.1f} dB")

    # supply current at the top code
    found["idd_top_ma"] = idd_top_ma(by_name[sets["idd"]["name"]], levels, cand)
    if found["idd_top_ma"] > limits["idd"][1] - search["idd_margin_ma"]:
        return False, dict(found, reason=f"idd {found['idd_top_ma']:.3f} mA at the top code")

    # S21, S11, K and mu with the wiring allowance
    top = levels[-1]
    sp = runs.many([(runs.sp, (cand, c, top)) for c in sets["sp"]])
    found["sp"] = {c["name"]: f for c, f in zip(sets["sp"], sp)}
    stability = min(limits["k"][0], limits["mu"][0]) + search["stability_margin"]
    for name, f in found["sp"].items():
        if f["s21_db"] < limits["s21"][0] + search["s21_margin_db"]:
            return False, dict(found, reason=f"S21 {f['s21_db']:.2f} dB at {name}")
        if f["s11_db"] > limits["s11"][1]:
            return False, dict(found, reason=f"S11 {f['s11_db']:.1f} dB at {name}")
        if min(f["k_min"], f["mu_min"]) < stability:
            return False, dict(found, reason=f"K {f['k_min']:.3f}, mu {f['mu_min']:.3f} at {name}")

    return True, found


# ------------------------------------------------------------------
# search
# ------------------------------------------------------------------

def least_passing(items, passes):
    """Smallest item for which passes() holds, by bisection over a rising property."""
    low, high = 0, len(items) - 1
    if not passes(items[high]):
        return None
    while low < high:
        middle = (low + high) // 2
        if passes(items[middle]):
            high = middle
        else:
            low = middle + 1
    return items[low]


def search(data, runs, only=None, spread_ua=0.0, log=print):
    """Least gate area that meets every constraint at the chosen corners."""
    limits = design.limits_of()
    sets = corner_sets(data, only)
    mains, auxes = candidates(data)
    hand_aux = data["aux"]["fingers"] if data["aux"]["fingers"] in auxes else auxes[0]
    top_ua = max(data["drive"]["aux_ua"])

    # main width from S21 at aux off, aux at its hand-set width
    def s21_passes(main):
        passed, least = s21_ok(runs, sized(data, main, hand_aux), sets, limits, top_ua)
        log(f"  main {main:3d} fingers: least S21 {least:.2f} dB")
        return passed
    main = least_passing(mains, s21_passes)
    if main is None:
        raise SizingError(f"no main width up to {mains[-1]} fingers meets S21")

    # aux width from the g3 peak and the nulls
    # The ratio corner alone turns a width away when its g3 peak is short,
    # so the other corners run only for a width that could pass.
    def strong_enough(aux):
        cand = sized(data, main, aux)
        ratio = runs.characterise(cand, sets["ratio"])["g3_ratio"]
        if ratio < data["search"]["aux_g3_ratio"]:
            log(f"  aux {aux:3d} fingers: g3 peak {ratio:.2f} of the main's, under "
                f"{data['search']['aux_g3_ratio']:g}")
            return False
        figures = runs.many([(runs.characterise, (cand, c)) for c in sets["char"]])
        nulls = all(f["null_ua"] is not None for f in figures)
        log(f"  aux {aux:3d} fingers: g3 peak {ratio:.2f} of the main's, "
            f"{'nulls at every corner' if nulls else 'a corner without null'}")
        return nulls
    aux = least_passing(auxes, strong_enough)
    if aux is None:
        raise SizingError(f"no aux width up to {auxes[-1]} fingers meets the g3 peak ratio")

    # the rest of the checks, wider devices in order of gate area
    order = sorted(((m, a) for m in mains for a in auxes if m >= main and a >= aux),
                   key=lambda pair: (gate_area(sized(data, *pair)), pair))
    tried = []
    for pair in order:
        cand = sized(data, *pair)
        passed, found = check(runs, cand, sets, limits, spread_ua, two_tone=not only)
        tried.append(found)
        log(f"  main {pair[0]:3d}, aux {pair[1]:3d}: "
            f"{'passes' if passed else 'fails, ' + found['reason']}")
        if passed:
            return cand, found, tried
    raise SizingError("no candidate meets every constraint")


def grid(data, runs, only, spread_ua, log=print):
    """Every candidate at the chosen corners; the least passing gate area."""
    limits = design.limits_of()
    sets = corner_sets(data, only)
    mains, auxes = candidates(data)
    best = None
    count = 0
    for main in mains:
        for aux in auxes:
            cand = sized(data, main, aux)
            passed, found = check(runs, cand, sets, limits, spread_ua, two_tone=False)
            count += 1
            if passed and (best is None or found["gate_area_um2"] < best["gate_area_um2"]):
                best = found
    log(f"  grid: {count} candidates")
    return best, count


def confirm(data, runs, cand, found, log=print):
    """The pick again with the mismatch samples in its trim plan."""
    limits = design.limits_of()
    sets = corner_sets(data)
    samples = range(1, data["search"]["samples"] + 1)
    passed, final = check(runs, cand, sets, limits, samples=samples)
    log(f"  main {cand['main']['fingers']:3d}, aux {cand['aux']['fingers']:3d} with "
        f"{len(samples)} mismatch samples: {'passes' if passed else 'fails, ' + final['reason']}")
    return passed, final


# ------------------------------------------------------------------
# acceptance of the pick
# ------------------------------------------------------------------

def im3_error_db(a3, gate_v, im3l_dbm, ohms=50.0):
    """IM3L of an aux-off two-tone run less 3/4 a3 A^3 into the load, in dB,
    where a3 is the loaded coefficient and A the simulated gate amplitude."""
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in (a3, gate_v, im3l_dbm)):
        raise SizingError("aux-off IM3 prediction needs a finite a3, gate amplitude and IM3L")
    if a3 == 0.0 or gate_v <= 0.0:
        raise SizingError(f"aux-off IM3 prediction needs a nonzero a3 and a positive gate "
                          f"amplitude, not {a3:g} A/V^3 and {gate_v:g} V")
    current = 0.75 * abs(a3) * gate_v ** 3
    predicted_dbm = 10.0 * math.log10(current ** 2 * ohms / 2.0 / 1e-3)
    return im3l_dbm - predicted_dbm


def acceptance(found, search, corners=("tt", "ss", "ff")):
    """The two acceptance checks of the pick at the sign-off corners: the
    two-tone null within null_offset_max_mv of the predicted one, and the
    aux-off IM3L within im3_error_max_db of 3/4 a3 A^3. Returns the misses."""
    misses = []
    for name in corners:
        offsets, errors = found.get("offset_v", {}), found.get("im3_error_db", {})
        if name not in offsets or name not in errors:
            raise SizingError(f"{name}: no two-tone offset or aux-off IM3 figure for the acceptance")
        offset_mv = offsets[name] * 1e3
        if not math.isfinite(offset_mv) or abs(offset_mv) > search["null_offset_max_mv"]:
            misses.append(f"{name}: two-tone null {offset_mv:+.1f} mV from the predicted one")
        if not math.isfinite(errors[name]) or abs(errors[name]) > search["im3_error_max_db"]:
            misses.append(f"{name}: aux-off IM3L {errors[name]:+.2f} dB from 3/4 a3 A^3")
    return misses


# ------------------------------------------------------------------
# sizing record
# ------------------------------------------------------------------

def _value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return f"{value:.6g}" if math.isfinite(value) else '"none"'
    if isinstance(value, str):
        return '"' + value + '"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_value(v) for v in value) + "]"
    raise SizingError(f"cannot write {value!r}")


def toml_table(name, pairs):
    width = max(len(key) for key, _ in pairs)
    lines = [f"[{name}]"]
    lines += [f"{key:<{width}} = {_value(value)}" for key, value in pairs]
    return "\n".join(lines) + "\n"


def record_text(data, cand, found, source):
    sets = corner_sets(data)
    trim = found["trim"]
    parts = ["# " + "-" * 66,
             f"# ds_preamp.sizing.toml  generated by darsize size from {source}",
             "# " + "-" * 66,
             ""]

    # devices
    for name in ("main", "aux"):
        device = cand[name]
        parts.append(toml_table(name, [("model", device["model"]), ("w_um", float(device["w_um"])),
                                   ("l_um", float(device["l_um"])), ("fingers", device["fingers"]),
                                   ("rows", device["rows"])]))
    replica = data["aux_replica"]
    parts.append("# aux replica of the bias generator, kept apart from the stage's aux device")
    parts.append(toml_table("aux_replica", [("model", replica["model"]), ("w_um", float(replica["w_um"])),
                                        ("l_um", float(replica["l_um"])),
                                        ("fingers", replica["fingers"])]))

    # trim plan
    parts.append("# aux trim codes, total aux current at 27 C from the PTAT reference")
    parts.append(toml_table("trim", [("pedestal_ua", trim["pedestal_ua"]), ("lsb_ua", trim["lsb_ua"]),
                                 ("aux_ua", trim["levels_ua"]),
                                 ("low_null_ua", round(trim["low_null_ua"], 2)),
                                 ("high_null_ua", round(trim["high_null_ua"], 2))]))

    # predictions at each corner
    parts.append("# predicted at each corner from the loaded coefficients, moved in aux bias by\n"
                 "# the two-tone offset of the null (a crossing takes its kin's); suppression\n"
                 f"# at the best code, capped at {CEILING_DB:g} dB; at a sign-off corner the\n"
                 "# aux-off IM3L of the offset run less 3/4 a3 A^3")
    for corner in sets["char"]:
        name = corner["name"]
        rows = [("null_ua", round(found["nulls_ua"][name], 2))]
        if name in found["offset_v"]:
            rows.append(("two_tone_offset_mv", round(found["offset_v"][name] * 1e3, 1)))
        if name in found.get("im3_error_db", {}):
            rows.append(("aux_off_im3_error_db", round(found["im3_error_db"][name], 2)))
        if name in found["suppression_db"]:
            rows.append(("suppression_db", round(found["suppression_db"][name], 1)))
        parts.append(toml_table(f"corner.{name}", rows))

    # search figures
    sp = found["sp"]
    parts.append("# least-area pick and its margins")
    parts.append(toml_table("pick", [
        ("gate_area_um2",   round(found["gate_area_um2"], 3)),
        ("g3_ratio_ss",     round(found["g3_ratio"], 3)),
        ("idd_top_ff_ma",   round(found["idd_top_ma"], 3)),
        ("s21_least_db",    round(min(f["s21_db"] for f in sp.values()), 2)),
        ("k_least",         round(min(f["k_min"] for f in sp.values()), 3)),
        ("mu_least",        round(min(f["mu_min"] for f in sp.values()), 3)),
        ("samples",         data["search"]["samples"]),
        ("sample_nulls_ua", [round(min(v for k, v in found["nulls_ua"].items() if "sample" in k), 2),
                             round(max(v for k, v in found["nulls_ua"].items() if "sample" in k), 2)]),
    ]))
    return "\n".join(parts)


# ------------------------------------------------------------------
# transient null
# ------------------------------------------------------------------

def transient_null(vba, phasors, points=2001):
    """Aux bias of the least IM3L from a few settled runs around the null.

    The in-phase and quadrature parts of IM3L are each fitted by a
    quadratic in the aux bias, and the least magnitude of the fit is taken.
    """
    vba = np.asarray(vba, dtype=float)
    phasors = np.asarray(phasors, dtype=complex)
    if vba.size < 3 or vba.size != phasors.size:
        raise SizingError("a transient null needs three runs or more, one phasor each")
    if np.any(np.diff(vba) <= 0) or not np.all(np.isfinite(phasors)):
        raise SizingError("aux biases must rise and every phasor be finite")
    real = np.polyfit(vba, phasors.real, 2)
    imag = np.polyfit(vba, phasors.imag, 2)
    grid = np.linspace(vba[0], vba[-1], points)
    magnitude = np.abs(np.polyval(real, grid) + 1j * np.polyval(imag, grid))
    k = int(np.argmin(magnitude))
    if k in (0, points - 1):
        raise SizingError(f"the least IM3L lies at the edge of the sweep ({grid[k]:.3f} V)")
    return float(grid[k])
