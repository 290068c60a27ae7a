# ------------------------------------------------------------------
# bench.py  sign-off command benches: twotone and noise
# ------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

from darsize import design, noise, ranking, rcview, runs, sizing, spice, twotone


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------
# sign-off environment
# ------------------------------------------------------------------

def environment():
    """The run folder, and the deck heads of the stand-in (written in the
    folder) and of the signoff's own netlist, each after the corner's
    header."""
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        raise BenchError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    for path in (folder, header, netlist):
        if not Path(path).exists():
            raise BenchError(f"{path}: missing")
    text, _ = rcview.stand_in(Path(netlist).read_text())
    stand = spice.write(Path(folder) / STAND_IN, text)
    return (Path(folder), f".include {header}\n.include {stand}\n",
            f".include {header}\n.include {netlist}\n")


# the stand-in of the RC extraction that the benches simulate, in each run
# folder, and the corner where the twotone bench places the null on both
STAND_IN     = "stand_in.spice"
CHECK_CORNER = "tt"


# ngspice runs of one bench side by side, at most: the five coarse cases
# of a corner at once. The sign-off runs a planted fault's copy one bench
# at a time, so the aux width fault's three twotone corners follow one
# another while the other cores stand idle
SIDE_BY_SIDE = 5


def case_groups(count, jobs):
    """The indices of count cases dealt in turn over jobs runs, a list a run."""
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise BenchError(f"{jobs!r} runs side by side: a whole number from 1")
    jobs = min(jobs, count)
    return [list(range(k, count, jobs)) for k in range(jobs)]


def two_tone(data, folder, head, cases, accuracy, name, jobs=None):
    """Settled runs of the block, one a case (None: aux off, else a trim
    code); figures a case, in the order of the cases. The cases go to one
    ngspice run in folder/name, or dealt over up to jobs runs side by side
    (the cores this process may use, at most SIDE_BY_SIDE), each in
    folder/name/part_N. Each case starts from its own operating point, so
    the figures do not depend on the split."""
    folder = Path(folder) / name
    if not cases:
        raise BenchError(f"{name}: no two-tone case to run")
    groups = case_groups(len(cases), jobs or min(spice.cores(), SIDE_BY_SIDE))
    where = ([folder] if len(groups) == 1
             else [folder / f"part_{k + 1}" for k in range(len(groups))])

    def run(path, indices):
        group = [cases[i] for i in indices]
        deck = runs.block_deck(data, group, accuracy, head, "darsize bench")
        spice.run_ngspice(spice.write(path / "twotone.sp", deck), path)
        return [(i, runs.analyse(data, path, k, accuracy, gate=False))
                for k, i in enumerate(indices)]

    found = spice.side_by_side([(run, pair) for pair in zip(where, groups)], len(groups))
    by_index = dict(pair for part in found for pair in part)
    return [by_index[i] for i in range(len(cases))]


def block_coarse(data):
    """The coarse runs' settings on the extracted block: reltol from
    block_reltol, the rest as the stage's."""
    coarse = dict(data["twotone"]["coarse"])
    coarse["reltol"] = coarse["block_reltol"]
    return coarse


def ranked_codes(data, folder, head, sample=False, off=True, name="coarse"):
    """Coarse runs of aux off (unless off is false) and of the fit's codes,
    or on a mismatch sample of aux off and two codes, in folder/name: the
    aux-off figures or None, the coarse IM3L by code, the two codes next to
    the null, the nearer first, and the null's fractional code."""
    coarse = block_coarse(data)
    if sample:
        # The aux g3 does not grow in step with the DAC fingers, so a line
        # from aux off through one code put nulls near code 10 at code 7; a
        # second code on the null's side and a quadratic through aux off
        # place it instead.
        code = coarse["sample_code"]
        figures = two_tone(data, folder, head, [None, code], coarse, name)
        reference = figures[0]["im3l_phasor"]
        second = ranking.second_code(reference, figures[1]["im3l_phasor"],
                                     *coarse["sample_second"])
        more = two_tone(data, folder, head, [second], coarse, name + "_second")[0]
        kept, found = ranking.sample_bracket(reference, {code: figures[1]["im3l_phasor"],
                                                         second: more["im3l_phasor"]},
                                             data["generator"]["aux"]["pedestal"])
        return figures[0], {code: figures[1]["im3l_dbm"], second: more["im3l_dbm"]}, kept, found
    codes = list(coarse["codes"])
    cases = ([None] if off else []) + codes
    figures = two_tone(data, folder, head, cases, coarse, name)
    by_code = figures[1:] if off else figures
    coarse_dbm = {code: f["im3l_dbm"] for code, f in zip(codes, by_code)}
    kept, found = ranking.bracket({code: f["im3l_phasor"] for code, f in zip(codes, by_code)},
                                  reference=figures[0]["im3l_phasor"] if off else None)
    return (figures[0] if off else None), coarse_dbm, kept, found


def kept_count(full, seed):
    """Full runs a case: the sign-off corners take both codes next to the
    crossing, a mismatch sample (SIGNOFF_SEED set) the nearer one."""
    count = full["sample_keep"] if seed else full["keep"]
    if isinstance(count, bool) or not isinstance(count, int) or not 1 <= count <= 2:
        raise BenchError(f"full runs kept {count!r}: one or two codes next to the crossing")
    return count


# ------------------------------------------------------------------
# benches
# ------------------------------------------------------------------

def twotone_bench(data):
    folder, head, full_head = environment()
    seed = os.environ.get("SIGNOFF_SEED")
    off, coarse_dbm, kept, found = ranked_codes(data, folder, head, sample=bool(seed))

    def null_check(pair):
        # the same coarse runs on the signoff's own netlist place its null
        full_off, _, full_kept, full_found = ranked_codes(data, folder, full_head,
                                                          name="full_netlist")
        return [rcview.null_line((full_found, full_kept), (found, pair)),
                f"* RC stand-in: aux-off IM3L {off['im3l_dbm']:.2f} dBm, full RC netlist "
                f"{full_off['im3l_dbm']:.2f} dBm (coarse runs)"]

    # the check runs beside the full runs, which need only the stand-in's codes
    calls = [(two_tone, (data, folder, head, kept[:kept_count(data["twotone"]["full"], seed)],
                         data["twotone"]["full"], "full"))]
    if os.environ.get("SIGNOFF_CORNER") == CHECK_CORNER and not seed:
        calls.append((null_check, (kept,)))
    done = spice.side_by_side(calls, len(calls))
    full, check = done[0], (done[1] if len(done) > 1 else [])
    kept = kept[:len(full)]

    off_dbm = off["im3l_dbm"]
    full_dbm = {code: f["im3l_dbm"] for code, f in zip(kept, full)}
    value, best = ranking.suppression(off_dbm, full_dbm)
    limit = design.limits_of()["im3"][0]

    lines = [f"im3_supp_db = {value:.4f}",
             f"im3_ok = {1 if value >= limit else 0}",
             f"best_code = {best}",
             f"* aux off IM3L {off_dbm:.2f} dBm (coarse run), tone {off['tone1_dbm']:.2f} dBm",
             "* coarse IM3L by code: " + ", ".join(f"{c} {v:.1f}" for c, v in coarse_dbm.items()),
             "* in-phase part crosses zero at code "
             + (f"{found:.2f}" if found is not None else "none: the null lies past an end"),
             "* full IM3L of the kept codes: " + ", ".join(f"{c} {v:.2f}"
                                                           for c, v in full_dbm.items())]
    lines += check
    shortened = {code: f["shortened_steps"] for code, f in zip(kept, full) if f["shortened_steps"]}
    if shortened:
        lines.append("* full runs resampled onto the window grid where ngspice shortened steps: "
                     + ", ".join(f"code {c} {n} steps" for c, n in shortened.items()))
    return lines


def noise_bench(data):
    folder, head, _ = environment()
    _, coarse_dbm, kept, found = ranked_codes(data, folder, head)
    best = kept[0]

    deck = spice.render("noise.sp.j2", source="darsize bench", code=best, **data)
    deck = deck.replace("\nxdut", "\n" + head + "\nxdut", 1)
    run = folder / "noise"
    log = spice.run_ngspice(spice.write(run / "noise.sp", deck), run)
    contributions = noise.parse_noise(log)
    value = noise.nf_db(contributions)

    lines = [f"nf_db = {value:.4f}",
             f"* noise at trim code {best}, share of output noise power:"]
    groups = noise.netlist_groups((folder / STAND_IN).read_text())
    for group, share in noise.breakdown(contributions, groups):
        lines.append(f"*   {group} {share:.1f} %")
    return lines


# ------------------------------------------------------------------
# command
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m darsize.bench")
    parser.add_argument("bench", choices=["twotone", "noise"])
    parser.add_argument("--design", default=str(design.DESIGN))
    parser.add_argument("--sizing", default=str(design.SIZING))
    args = parser.parse_args(argv)
    try:
        data = design.load_biased(args.design, args.sizing)
        lines = twotone_bench(data) if args.bench == "twotone" else noise_bench(data)
    except (BenchError, ranking.RankingError, rcview.RcViewError, design.DesignError,
            sizing.SizingError,
            twotone.TwoToneError, noise.NoiseError, RuntimeError, OSError,
            ValueError) as error:
        print(f"darsize bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
