# ------------------------------------------------------------------
# cli.py  darsize commands
# ------------------------------------------------------------------

import argparse
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from darsize import (bias, design, layout, ranking, replicas, runs, sizing, sourceres, spice,
                     tonepair, twotone)

BENCHES = ("op", "sp", "dac", "startup")


def _context(data, source):
    return dict(data, source=source)


# ------------------------------------------------------------------
# views
# ------------------------------------------------------------------

def write_netlist(data, source, out):
    written = []
    for cell in layout.CELLS:
        text = spice.render(f"{cell}.spice.j2", **_context(data, source))
        written.append(spice.write(Path(out) / "cells" / f"{cell}.spice", text))
    return written


def write_benches(data, source, out):
    written = []
    for bench in BENCHES:
        text = spice.render(f"{bench}.sp.j2", **_context(data, source))
        written.append(spice.write(Path(out) / "benches" / f"{bench}.sp", text))
    return written


# ------------------------------------------------------------------
# settled two-tone run outside sign-off
# ------------------------------------------------------------------

def corner_of(name):
    corners = {c["name"]: c for c in design.corners()}
    if name not in corners:
        raise RuntimeError(f"no corner {name}")
    return corners[name]


# ------------------------------------------------------------------
# sizing
# ------------------------------------------------------------------

# A corner subset stands in for the corners, crossings and samples by a
# fixed spread of the null current of 20 % each way.
SUBSET_SPREAD = 0.2


def size(args):
    data = design.load(args.design)
    simulations = sizing.Runs(data, "build/size", args.jobs)
    only = args.corners.split(",") if args.corners else None

    start = time.monotonic()
    cand, found, tried = sizing.search(data, simulations, only, SUBSET_SPREAD if only else 0.0)
    searched = time.monotonic() - start
    print(f"darsize size: search picked main {cand['main']['fingers']}, aux {cand['aux']['fingers']} "
          f"fingers, gate area {found['gate_area_um2']:.2f} um2, {simulations.count} runs, {searched:.0f} s")

    if args.grid:
        if not only:
            raise sizing.SizingError("the grid runs on a corner subset (--corners)")
        start = time.monotonic()
        best, count = sizing.grid(data, sizing.Runs(data, "build/size_grid", args.jobs),
                                  only, SUBSET_SPREAD)
        gridded = time.monotonic() - start
        if best is None:
            raise sizing.SizingError("no grid candidate passes")
        print(f"darsize size: grid least gate area {best['gate_area_um2']:.2f} um2 at main "
              f"{best['main_fingers']}, aux {best['aux_fingers']} fingers, {count} candidates, "
              f"{gridded:.0f} s")
        print(f"darsize size: search area over grid area {found['gate_area_um2'] / best['gate_area_um2']:.3f}, "
              f"search time over grid time {searched / gridded:.3f}")
        return 0
    if only:
        return 0

    passed, final = sizing.confirm(data, simulations, cand, found)
    if not passed:
        raise sizing.SizingError(f"the pick fails with mismatch: {final['reason']}")
    misses = sizing.acceptance(final, data["search"])
    if misses:
        raise sizing.SizingError("the pick fails its acceptance: " + "; ".join(misses))

    text = sizing.record_text(data, cand, final, str(design.DESIGN))
    spice.write(args.out, text)
    print(f"darsize: wrote {args.out}")
    if args.stage_only:
        return 0

    # the generator, and the aux trim planned on its real DAC
    return generator(args.design, args.out, args.bias_folder, args.jobs, simulations)


def generator(design_path, sizing_path, folder, jobs, stage_runs=None):
    """Unit, pedestals and aux reference of the bias generator, into the sizing record."""
    start = time.monotonic()
    data = design.load_sized(design_path, sizing_path)
    record = design.read_toml(sizing_path, "no sizing record (run darsize size)")
    simulations = bias.Runs(folder, jobs)
    found = bias.size(data, record, simulations, data["generator"]["search"]["samples"],
                      stage_runs=stage_runs)
    bias.write_record(sizing_path, bias.record_text(found))

    # The plan asks the doubled aux width to fall below the im3 row by the
    # margin at one sign-off corner or more. It is printed, not imposed: the
    # design is never changed only so that a fault gets caught.
    doubled = {name: value for name, (value, _) in found["doubled"].items()}
    limit = design.limits_of()["im3"][0]
    margin = data["search"]["fault_margin_db"]
    caught = sizing.fault_caught(doubled, limit, margin)
    print("darsize size: predicted suppression with the stage's aux doubled: "
          + ", ".join(f"{name} {value:.1f} dB" for name, value in doubled.items())
          + (f"; {'' if caught else 'not '}below {limit:g} dB by {margin:g} dB at a corner"))
    print(f"darsize: wrote the generator's part of {sizing_path}, "
          f"{time.monotonic() - start:.0f} s")
    return 0


def size_bias(args):
    return generator(args.design, args.sizing, args.folder, args.jobs)


def characterise(args):
    """Loaded coefficients of the sized stage, one .npz a corner."""
    data = design.load_sized(args.design, args.sizing)
    simulations = sizing.Runs(data, Path(args.out) / "runs", args.jobs)
    every = design.corners()
    found = simulations.many([(simulations.characterise, (data, c)) for c in every])
    for corner, figures in zip(every, found):
        path = Path(args.out) / f"{corner['name']}.npz"
        np.savez(path, vba=figures["vba"], g3=figures["g3"], g3_off=figures["g3_off"],
                 code_ua=figures["code_ua"], i0=figures["i0"],
                 main_gain=figures["divider"]["main_gain"], aux_gain=figures["divider"]["aux_gain"])
        null = ("no null" if figures["null_v"] is None else
                f"null {figures['null_v']:.4f} V, {figures['null_ua']:.1f} uA at 27 C")
        print(f"{corner['name']:<16} main a3 {figures['g3_off']:+.4f} A/V^3, aux g3 peak "
              f"{figures['g3_ratio']:.2f} of the main's, {null}; wrote {path}")
    return 0


# ------------------------------------------------------------------
# tone pairs on the extracted whole block
# ------------------------------------------------------------------

def block_head(corner_name, netlist):
    """Models of a corner and the extracted whole block."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise RuntimeError(f"{netlist}: no netlist (run signoff extract "
                           "signoff/ds_preamp.toml ds_preamp first)")
    return runs.corner_head(corner_of(corner_name), netlist.read_text())


def sample_head(header, netlist):
    """A model header that signoff wrote for one corner or mismatch sample
    (header.spice of a run folder), and the extracted whole block."""
    header, netlist = Path(header), Path(netlist)
    for path in (header, netlist):
        if not path.is_file():
            raise RuntimeError(f"{path}: no such file")
    text = header.read_text()
    if ".param vdd=" not in text or ".temp" not in text:
        raise RuntimeError(f"{header}: not a model header of one corner (no .temp or vdd)")
    return text + "\n" + netlist.read_text()


def tone_pair(data, args):
    head = (sample_head(args.header, args.netlist) if args.header
            else block_head(args.corner, args.netlist))
    pair = (args.f1, args.f2)
    folder = args.out or f"build/tonepair/{args.corner}"
    result = tonepair.run_pairs(data, head, [pair], folder, args.jobs, args.all_codes)[pair]
    print("\n".join(tonepair.lines_of(pair, result)))
    return 0


def tone_study(data, args, line):
    pairs = tonepair.study_pairs(data)
    if args.collect:
        results = tonepair.collect_pairs(data, pairs, args.out)
    else:
        head = block_head(args.corner, args.netlist)
        results = tonepair.run_pairs(data, head, pairs, args.out, args.jobs)
    for pair in pairs:
        print("\n".join(tonepair.lines_of(pair, results[pair])))
    run = args.run or tonepair.commit()
    written = [spice.write(args.doc, tonepair.table(data, results, line, run, args.collect)),
               tonepair.plot(data, results, args.png, run)]
    for path in written:
        print(f"darsize: wrote {path}")
    return 0


# ------------------------------------------------------------------
# command line
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="darsize", description="DS linearizer sizing on SKY130")
    parser.add_argument("--design", default=str(design.DESIGN), help="design file")
    parser.add_argument("--sizing", default=str(design.SIZING), help="sizing record")
    commands = parser.add_subparsers(dest="command", required=True)

    for name, text in (("netlist", "write cells/*.spice"),
                       ("layout", "write layout/*.tcl and build the GDS"),
                       ("benches", "write benches/*.sp")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--out", default=".", help="root of the written views")
        if name == "layout":
            command.add_argument("--gds-dir", default="build/gds", help="folder of the built GDS")
            command.add_argument("--no-build", action="store_true", help="write the Tcl only")

    command = commands.add_parser("char", help="characterise the sized stage at every corner")
    command.add_argument("--jobs", type=int, default=None, help="simulations side by side")
    command.add_argument("--out", default="build/char", help="folder of the .npz files")

    command = commands.add_parser("size", help="least-area sizing, written to the sizing record")
    command.add_argument("--jobs", type=int, default=None, help="simulations side by side")
    command.add_argument("--out", default=str(design.SIZING), help="sizing record")
    command.add_argument("--corners", default=None,
                         help="comma-separated corners only, for the grid comparison")
    command.add_argument("--grid", action="store_true",
                         help="also run the brute-force grid and time both")
    command.add_argument("--stage-only", action="store_true",
                         help="size the stage only, not the bias generator and its trim")
    command.add_argument("--bias-folder", default="build/bias", help="run folders of the generator")

    command = commands.add_parser("bias", help="size the bias generator and plan the aux trim on "
                                               "its DAC, into the sizing record")
    command.add_argument("--jobs", type=int, default=None, help="simulations side by side")
    command.add_argument("--folder", default="build/bias", help="run folders")

    command = commands.add_parser("replicas", help="compare the main replica closures at every corner")
    command.add_argument("--jobs", type=int, default=None, help="simulations side by side")
    command.add_argument("--folder", default="build/replicas", help="run folders")
    command.add_argument("--doc", default=None, help="RST file of the tables")

    command = commands.add_parser("twotone", help="one settled two-tone run, timed")
    command.add_argument("--corner", default="tt")
    command.add_argument("--iaux", type=float, required=True, help="aux current at 27 C, uA")
    command.add_argument("--netlist", default="build/extracted/ds_stage.spice")
    command.add_argument("--out", default=None, help="run folder")

    command = commands.add_parser("tonepair", help="IM3 suppression of the extracted whole block "
                                                   "at one tone pair, over the aux codes")
    command.add_argument("--f1", type=float, required=True, help="lower tone, Hz")
    command.add_argument("--f2", type=float, required=True, help="upper tone, Hz")
    command.add_argument("--corner", default="tt")
    command.add_argument("--netlist", default="build/extracted/ds_preamp.spice")
    command.add_argument("--all-codes", action="store_true",
                         help="full runs of all 16 codes, not only the two next to the crossing")
    command.add_argument("--header", default=None,
                         help="a sign-off run's model header (a mismatch sample) in place of "
                              "the corner's models")
    command.add_argument("--jobs", type=int, default=None, help="simulations side by side")
    command.add_argument("--out", default=None, help="run folders")

    command = commands.add_parser("tonestudy", help="suppression over tone spacing and centre "
                                                    "frequency, table and plot")
    command.add_argument("--corner", default="tt")
    command.add_argument("--netlist", default="build/extracted/ds_preamp.spice")
    command.add_argument("--jobs", type=int, default=None, help="simulations side by side")
    command.add_argument("--out", default="build/tonestudy", help="run folders")
    command.add_argument("--doc", default="doc/tone_study_table.rst", help="RST table")
    command.add_argument("--png", default="doc/tone_study.png", help="plot")
    command.add_argument("--collect", action="store_true",
                         help="take the figures from the full runs already in --out, run nothing")
    command.add_argument("--run", default=None,
                         help="the tree the runs were made on, for the table and the plot "
                              "(default: the commit of this tree)")

    command = commands.add_parser("sourceres", help="source resistance of the stage's main and "
                                                    "aux devices on the RC netlist")
    command.add_argument("--netlist", default="build/extracted/ds_preamp.spice",
                         help="RC netlist of the whole block (signoff extract -D extraction=rc)")

    args = parser.parse_args(argv)
    if args.command == "sourceres":
        return sourceres.main([args.netlist])
    try:
        if args.command == "size":
            return size(args)
        if args.command == "char":
            return characterise(args)
        if args.command == "bias":
            return size_bias(args)
        data = design.load_biased(args.design, args.sizing)
        source = f"{design.DESIGN} and {design.SIZING}"
        if args.command == "replicas":
            line = " ".join(["darsize"] + list(sys.argv[1:] if argv is None else argv))
            return replicas.command(data, args.folder, args.jobs, args.doc, line,
                                    args.design, args.sizing)
        if args.command == "tonepair":
            return tone_pair(data, args)
        if args.command == "tonestudy":
            line = " ".join(["darsize"] + list(sys.argv[1:] if argv is None else argv))
            return tone_study(data, args, line)
        if args.command == "netlist":
            written = write_netlist(data, source, args.out)
        elif args.command == "benches":
            written = write_benches(data, source, args.out)
        elif args.command == "twotone":
            folder = args.out or f"build/runs/twotone_{args.corner}_{args.iaux:g}"
            netlist = Path(args.netlist)
            if not netlist.is_file():
                raise RuntimeError(f"{netlist}: no netlist (run signoff extract first)")
            figures, times = runs.run_twotone(data, corner_of(args.corner), args.iaux,
                                              netlist.read_text(), folder, source)
            for name, value in figures.items():
                if name != "im3l_phasor":
                    print(f"{name} = {value:.6g}")
            for name, value in times.items():
                print(f"{name} = {value:.1f}")
            return 0
        else:
            written = layout.write_layout(data, source, args.out)
            if not args.no_build:
                for cell in layout.CELLS:
                    tcl = Path(args.out) / "layout" / f"{cell}.tcl"
                    written.append(layout.build_gds(tcl, Path(args.gds_dir) / f"{cell}.gds"))
    except (design.DesignError, twotone.TwoToneError, sizing.SizingError, bias.BiasError,
            tonepair.TonePairError, ranking.RankingError, RuntimeError, OSError,
            subprocess.TimeoutExpired) as error:
        print(f"darsize: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"darsize: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
