# ------------------------------------------------------------------
# bench.py  sign-off command benches: twotone and noise
# ------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

from darsize import design, noise, runs, sizing, spice, twotone


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------
# ranking
# ------------------------------------------------------------------

def rank(coarse_dbm, keep):
    """Codes of the least coarse IM3L, best first; ties go to the lower code."""
    if not coarse_dbm:
        raise BenchError("no coarse run to rank")
    if keep < 1:
        raise BenchError("keep at least one code")
    return sorted(coarse_dbm, key=lambda code: (coarse_dbm[code], code))[:keep]


def suppression(off_dbm, full_dbm):
    """IM3L with aux off minus the least IM3L of the full runs, and its code.

    Only full runs are reported, and they are a subset of all codes, so the
    figure never exceeds the one a full run of every code would give.
    """
    if not full_dbm:
        raise BenchError("no full run of a code")
    best = min(full_dbm, key=lambda code: (full_dbm[code], code))
    return off_dbm - full_dbm[best], best


# ------------------------------------------------------------------
# sign-off environment
# ------------------------------------------------------------------

def environment():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        raise BenchError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    for path in (folder, header, netlist):
        if not Path(path).exists():
            raise BenchError(f"{path}: missing")
    head = f".include {header}\n.include {netlist}\n"
    return Path(folder), head


CODES = 16


def two_tone(data, folder, head, cases, accuracy, name):
    """Settled runs of the block, one a case (None: aux off, else a trim
    code), in one ngspice run; figures a case."""
    folder = Path(folder) / name
    deck = runs.block_deck(data, cases, accuracy, head, "darsize bench")
    spice.run_ngspice(spice.write(folder / "twotone.sp", deck), folder)
    return [runs.analyse(data, folder, index, accuracy, gate=False)
            for index in range(len(cases))]


def ranked_codes(data, folder, head):
    """Coarse IM3L of every trim code and the codes kept for full runs."""
    coarse = data["twotone"]["coarse"]
    figures = two_tone(data, folder, head, list(range(CODES)), coarse, "coarse")
    coarse_dbm = {code: f["im3l_dbm"] for code, f in enumerate(figures)}
    return coarse_dbm, rank(coarse_dbm, coarse["keep"])


# ------------------------------------------------------------------
# benches
# ------------------------------------------------------------------

def twotone_bench(data):
    folder, head = environment()
    coarse_dbm, kept = ranked_codes(data, folder, head)

    full = two_tone(data, folder, head, [None] + kept, data["twotone"]["full"], "full")
    off_dbm = full[0]["im3l_dbm"]
    full_dbm = {code: f["im3l_dbm"] for code, f in zip(kept, full[1:])}
    value, best = suppression(off_dbm, full_dbm)
    limit = sizing.limits_of()["im3"][0]

    lines = [f"im3_supp_db = {value:.4f}",
             f"im3_ok = {1 if value >= limit else 0}",
             f"best_code = {best}",
             f"* aux off IM3L {off_dbm:.2f} dBm, tone {full[0]['tone1_dbm']:.2f} dBm",
             "* coarse IM3L by code: " + ", ".join(f"{c} {v:.1f}" for c, v in coarse_dbm.items()),
             "* full IM3L of the kept codes: " + ", ".join(f"{c} {v:.2f}"
                                                           for c, v in full_dbm.items())]
    return lines


def noise_bench(data):
    folder, head = environment()
    coarse_dbm, kept = ranked_codes(data, folder, head)
    best = kept[0]

    deck = spice.render("noise.sp.j2", source="darsize bench", code=best, **data)
    deck = deck.replace("\nxdut", "\n" + head + "\nxdut", 1)
    run = folder / "noise"
    log = spice.run_ngspice(spice.write(run / "noise.sp", deck), run)
    contributions = noise.parse_noise(log)
    value = noise.nf_db(contributions)

    lines = [f"nf_db = {value:.4f}",
             f"* noise at trim code {best}, share of output noise power:"]
    groups = noise.netlist_groups(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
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
        data = design.load_sized(args.design, args.sizing)
        lines = twotone_bench(data) if args.bench == "twotone" else noise_bench(data)
    except (BenchError, design.DesignError, sizing.SizingError, twotone.TwoToneError,
            noise.NoiseError, RuntimeError, OSError, ValueError) as error:
        print(f"darsize bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
