# ------------------------------------------------------------------
# tonepair.py  IM3 suppression of the whole block at any tone pair
# ------------------------------------------------------------------

import copy
import math
import subprocess
from fractions import Fraction
from pathlib import Path

import numpy as np

from darsize import ranking, runs, spice

CODES = 16


class TonePairError(ValueError):
    pass


# ------------------------------------------------------------------
# coherent window
# ------------------------------------------------------------------

def exact(value, name):
    """A frequency or a time as an exact fraction of its decimal text."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TonePairError(f"{name} {value!r} is not a finite number")
    if value <= 0:
        raise TonePairError(f"{name} {value!r} is not above zero")
    return Fraction(repr(float(value)))


def coherent_window(f1_hz, f2_hz, step_s, longest_s):
    """Shortest window that holds whole cycles of both tones and a whole
    number of steps, in seconds; fails when it is longer than longest_s.

    Both tones, their IM3 products and the beat are whole multiples of
    gcd(f1, f2), so 1 / gcd(f1, f2) holds whole cycles of all of them; the
    window is the least multiple of it that is also whole in steps.
    """
    f1, f2 = exact(f1_hz, "f1"), exact(f2_hz, "f2")
    step, longest = exact(step_s, "step"), exact(longest_s, "run length")
    if not f2 > f1:
        raise TonePairError(f"tones {float(f1):g} and {float(f2):g} Hz: f2 must lie above f1")
    if not 2 * f1 > f2:
        raise TonePairError(f"tones {float(f1):g} and {float(f2):g} Hz: the lower IM3 product "
                            "2 f1 - f2 is not above zero")
    common = Fraction(math.gcd(f1.numerator * f2.denominator, f2.numerator * f1.denominator),
                      f1.denominator * f2.denominator)
    base = 1 / common
    window = base * (base / step).denominator
    if window > longest:
        raise TonePairError(
            f"tones {float(f1):g} and {float(f2):g} Hz: no whole window within the run length "
            f"of {float(longest):g} s; the shortest holding whole cycles of both tones and whole "
            f"{float(step):g} s steps is {float(window):g} s")
    if 2 * f2 - f1 >= 1 / (2 * step):
        raise TonePairError(f"the upper IM3 product {float(2 * f2 - f1):g} Hz is not below "
                            f"half the sample rate of the {float(step):g} s step")
    return float(window)


def accuracy_at(accuracy, window_s):
    """Run accuracy over the window after the same settled pre-roll."""
    settled = dict(accuracy)
    settled["stop_s"] = float(Fraction(repr(float(accuracy["start_s"]))) + Fraction(repr(window_s)))
    return settled


# ------------------------------------------------------------------
# figures
# ------------------------------------------------------------------

def parts(off, phasor):
    """In-phase and quadrature parts of an IM3L phasor along the aux-off one."""
    if not (np.isfinite(off) and np.isfinite(phasor)) or abs(off) == 0.0:
        raise TonePairError("the aux-off or a code's IM3L phasor is not a finite number, or zero")
    turned = phasor * np.conj(off / abs(off))
    return float(turned.real), float(turned.imag)


def dbm_of(peak):
    """dBm of a phasor part's peak amplitude, as runs.analyse defines the phasor."""
    return 10.0 + 20.0 * math.log10(abs(peak)) if peak != 0.0 else -math.inf


def null_of(off, phasors):
    """The in-phase crossing between the two full codes, on a straight line,
    and the quadrature part there; None when the in-phase part keeps its
    sign over them."""
    low, high = sorted(phasors)
    p_low, q_low = parts(off, phasors[low])
    p_high, q_high = parts(off, phasors[high])
    if (p_low > 0.0) == (p_high > 0.0):
        return None
    share = p_low / (p_low - p_high)
    return {"code": low + share * (high - low), "quadrature": q_low + share * (q_high - q_low)}


def figures_of(off, full):
    """Suppression, best code and the parts of IM3L at it, from the full
    aux-off run and the full runs by code."""
    if not full:
        raise TonePairError("no full run of a code")
    im3l = {code: f["im3l_dbm"] for code, f in full.items()}
    value, best = ranking.suppression(off["im3l_dbm"], im3l)
    in_phase, quadrature = parts(off["im3l_phasor"], full[best]["im3l_phasor"])
    result = {"suppression_db": value, "best_code": best,
              "off_im3l_dbm": off["im3l_dbm"], "best_im3l_dbm": im3l[best],
              "in_phase": in_phase, "quadrature": quadrature,
              "tone1_dbm": off["tone1_dbm"]}
    # the suppression that the quadrature part alone leaves: no aux
    # current moves IM3L off the line through it
    null = null_of(off["im3l_phasor"], {c: f["im3l_phasor"] for c, f in full.items()}) \
        if len(full) == 2 else None
    quad = null["quadrature"] if null else quadrature
    result["null_code"] = null["code"] if null else None
    result["quadrature_floor_db"] = (off["im3l_dbm"] - dbm_of(quad)) if quad != 0.0 else math.inf
    return result


# ------------------------------------------------------------------
# runs
# ------------------------------------------------------------------

def at_pair(data, f1_hz, f2_hz):
    """The design with the two tones at f1 and f2."""
    moved = copy.deepcopy(data)
    moved["twotone"]["f1_hz"] = float(f1_hz)
    moved["twotone"]["f2_hz"] = float(f2_hz)
    return moved


def one_run(data, head, case, accuracy, folder):
    """One settled run of one case (None: aux off) in its own folder."""
    deck = runs.block_deck(data, [case], accuracy, head, "darsize tonepair")
    spice.run_ngspice(spice.write(Path(folder) / "twotone.sp", deck), folder, timeout_s=3600)
    return runs.analyse(data, folder, 0, accuracy, gate=False)


def plan(data, f1_hz, f2_hz):
    """Coarse and full accuracy of one tone pair, each over its own
    coherent window after the settled pre-roll."""
    longest = (data.get("tonepair") or {}).get("longest_window_s")
    if longest is None:
        raise TonePairError("the design has no [tonepair] longest_window_s")
    coarse, full = data["twotone"]["coarse"], data["twotone"]["full"]
    windows = [coherent_window(f1_hz, f2_hz, acc["step_s"], longest)
               for acc in (coarse, full)]
    return accuracy_at(coarse, max(windows)), accuracy_at(full, max(windows))


def coarse_cases(data):
    return [None] + list(data["twotone"]["coarse"]["codes"])


def name(pair):
    """Run folder of a tone pair."""
    return f"{pair[0] / 1e6:g}_{pair[1] / 1e6:g}"


def label(case):
    return "off" if case is None else f"code{case}"


def run_pairs(data, head, pairs, folder, jobs=None, all_codes=False):
    """Figures of each (f1, f2): coarse runs of aux off and the fit's codes
    place the crossing of the in-phase part along the aux-off IM3L; full
    runs of aux off and the two codes next to it (or of every code) give
    the figures. All runs of a stage go side by side, one thread each."""
    folder = Path(folder)
    moved = {pair: at_pair(data, *pair) for pair in pairs}
    plans = {pair: plan(moved[pair], *pair) for pair in pairs}

    calls, keys = [], []
    if not all_codes:
        for pair in pairs:
            for case in coarse_cases(data):
                keys.append((pair, case))
                calls.append((one_run, (moved[pair], head, case, plans[pair][0],
                                        folder / name(pair) / f"coarse_{label(case)}")))
    coarse = dict(zip(keys, spice.side_by_side(calls, jobs)))

    kept = {}
    for pair in pairs:
        if all_codes:
            kept[pair] = list(range(CODES))
            continue
        off = coarse[(pair, None)]["im3l_phasor"]
        codes = list(data["twotone"]["coarse"]["codes"])
        found_codes, _ = ranking.bracket({c: coarse[(pair, c)]["im3l_phasor"] for c in codes},
                                         reference=off)
        kept[pair] = sorted(found_codes)

    calls, keys = [], []
    for pair in pairs:
        for case in [None] + kept[pair]:
            keys.append((pair, case))
            calls.append((one_run, (moved[pair], head, case, plans[pair][1],
                                    folder / name(pair) / f"full_{label(case)}")))
    full = dict(zip(keys, spice.side_by_side(calls, jobs)))
    return {pair: result_of(full[(pair, None)], {c: full[(pair, c)] for c in kept[pair]},
                            plans[pair][1])
            for pair in pairs}


def result_of(off, by_code, accuracy):
    """Figures of one pair from its full runs, with the window and the
    IM3L of each code."""
    result = figures_of(off, by_code)
    result["window_s"] = accuracy["stop_s"] - accuracy["start_s"]
    result["im3l_by_code"] = {c: f["im3l_dbm"] for c, f in by_code.items()}
    return result


def collect_pairs(data, pairs, folder):
    """Figures of each pair from the full runs already in its folders, as
    run_pairs left them; fails where a pair has no aux-off or no code run."""
    results = {}
    for pair in pairs:
        moved = at_pair(data, *pair)
        accuracy = plan(moved, *pair)[1]
        base = Path(folder) / name(pair)
        runs_of = {}
        for run in sorted(base.glob("full_*")):
            tag = run.name[len("full_"):]
            if tag != "off" and not (tag.startswith("code") and tag[len("code"):].isdigit()):
                raise TonePairError(f"{run}: not a run folder of aux off or of a code")
            case = None if tag == "off" else int(tag[len("code"):])
            runs_of[case] = runs.analyse(moved, run, 0, accuracy, gate=False)
        if None not in runs_of or len(runs_of) < 2:
            raise TonePairError(f"{base}: no full aux-off run or no full code run")
        off = runs_of.pop(None)
        results[pair] = result_of(off, dict(sorted(runs_of.items())), accuracy)
    return results


# ------------------------------------------------------------------
# report
# ------------------------------------------------------------------

def lines_of(pair, result):
    f1, f2 = pair
    off = result["off_im3l_dbm"]
    text = [f"pair {f1 / 1e6:g}/{f2 / 1e6:g} MHz, coherent window {result['window_s'] * 1e9:g} ns",
            f"im3_supp_db = {result['suppression_db']:.2f}",
            f"best_code = {result['best_code']}",
            f"in_phase_dbm = {dbm_of(result['in_phase']):.2f} "
            f"({'same sense as' if result['in_phase'] >= 0 else 'against'} aux off)",
            f"quadrature_dbm = {dbm_of(result['quadrature']):.2f}",
            f"quadrature_floor_db = {result['quadrature_floor_db']:.2f}",
            f"* aux off IM3L {off:.2f} dBm, tone {result['tone1_dbm']:.2f} dBm (full runs)",
            "* full IM3L by code: " + ", ".join(f"{c} {v:.2f}"
                                                for c, v in result["im3l_by_code"].items())]
    if result.get("null_code") is not None:
        text.append(f"* in-phase part crosses zero at code {result['null_code']:.2f}")
    return text


def commit():
    """Commit of the tree that ran, or 'no git tree'."""
    try:
        found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                               text=True, timeout=30)
    except OSError:
        return "no git tree"
    if found.returncode != 0:
        return "no git tree"
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                             capture_output=True, text=True, timeout=30)
    dirty = changed.returncode != 0 or changed.stdout.strip()
    return found.stdout.strip() + (" with uncommitted changes" if dirty else "")


def study_pairs(data):
    """Tone pairs of the study: the spacings about the table's centre,
    then the centres at the table's spacing; each once."""
    study = (data.get("tonepair") or {}).get("study")
    keys = ("centre_mhz", "spacing_mhz", "spacings_mhz", "centres_mhz")
    if not isinstance(study, dict) or any(key not in study for key in keys):
        raise TonePairError("the design's [tonepair.study] needs " + ", ".join(keys))
    pairs = []
    for spacing in study["spacings_mhz"]:
        pairs.append(centred(study["centre_mhz"], spacing))
    for centre in study["centres_mhz"]:
        pairs.append(centred(centre, study["spacing_mhz"]))
    return list(dict.fromkeys(pairs))


def centred(centre_mhz, spacing_mhz):
    """Tones at centre -/+ half the spacing, in Hz, exact in decimal."""
    c, s = Fraction(repr(float(centre_mhz))), Fraction(repr(float(spacing_mhz)))
    return (float((c - s / 2) * 1_000_000), float((c + s / 2) * 1_000_000))


def table(data, results, line, run, collected=False):
    """RST table of the study, one row a point, with the run that made it."""
    study = data["tonepair"]["study"]
    reference = results[centred(study["centre_mhz"], study["spacing_mhz"])]["suppression_db"]
    made = (f"Figures read by ``{line}`` from the full runs that ``darsize tonestudy`` made "
            f"on the tree of commit {run}." if collected else
            f"Made by ``{line}`` on the tree of commit {run}.")
    out = [".. generated by darsize tonestudy (darsize/tonepair.py); do not edit",
           "",
           made,
           "",
           ".. list-table::",
           "   :header-rows: 1",
           "",
           "   * - f1 / f2 (MHz)",
           "     - spacing (MHz)",
           "     - window (ns)",
           "     - aux-off IM3L (dBm)",
           "     - suppression (dB)",
           "     - best code",
           "     - in-phase (dBm)",
           "     - quadrature (dBm)",
           "     - quadrature floor (dB)",
           "     - against 190/200 (dB)"]
    for (f1, f2), r in results.items():
        out += [f"   * - {f1 / 1e6:g} / {f2 / 1e6:g}",
                f"     - {(f2 - f1) / 1e6:g}",
                f"     - {r['window_s'] * 1e9:g}",
                f"     - {r['off_im3l_dbm']:.2f}",
                f"     - {r['suppression_db']:.2f}",
                f"     - {r['best_code']}",
                f"     - {dbm_of(r['in_phase']):.2f} {'(+)' if r['in_phase'] >= 0 else '(-)'}",
                f"     - {dbm_of(r['quadrature']):.2f}",
                f"     - {r['quadrature_floor_db']:.2f}",
                f"     - {r['suppression_db'] - reference:+.2f}"]
    return "\n".join(out) + "\n"


def plot(data, results, path, run):
    """Suppression and quadrature floor against spacing and against centre."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    study = data["tonepair"]["study"]
    reference = results[centred(study["centre_mhz"], study["spacing_mhz"])]["suppression_db"]
    spacing = [centred(study["centre_mhz"], s) for s in study["spacings_mhz"]]
    centre = [centred(c, study["spacing_mhz"]) for c in study["centres_mhz"]]

    figure, axes = pyplot.subplots(1, 2, figsize=(8.0, 3.2), sharey=True)
    for axis, pairs, xs, label in (
            (axes[0], spacing, study["spacings_mhz"], "tone spacing (MHz)"),
            (axes[1], centre, study["centres_mhz"], "centre frequency (MHz)")):
        axis.plot(xs, [results[p]["suppression_db"] for p in pairs], "o-", label="suppression")
        axis.plot(xs, [min(results[p]["quadrature_floor_db"], 80.0) for p in pairs], "s--",
                  label="quadrature floor")
        axis.axhline(reference - 3.0, color="grey", linestyle=":", label="190/200 figure - 3 dB")
        axis.set_xlabel(label)
        axis.grid(True, alpha=0.3)
    axes[0].set_xscale("log")
    axes[0].set_ylabel("dB")
    axes[1].legend(fontsize=7)
    figure.suptitle(f"ds_preamp IM3L suppression at tt, extracted (darsize tonestudy, {run})",
                    fontsize=9)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)
    pyplot.close(figure)
    return Path(path)
