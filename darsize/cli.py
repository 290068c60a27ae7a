# ------------------------------------------------------------------
# cli.py  darsize commands
# ------------------------------------------------------------------

import argparse
import os
import resource
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from darsize import design, spice, twotone

BENCHES = ("op", "sp")
MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"


def _context(data, source):
    return dict(data, source=source)


# ------------------------------------------------------------------
# views
# ------------------------------------------------------------------

def write_netlist(data, source, out):
    cell = data["cell"]
    text = spice.render(f"{cell}.spice.j2", **_context(data, source))
    return [spice.write(Path(out) / "cells" / f"{cell}.spice", text)]


def write_layout(data, source, out, gds):
    cell = data["cell"]
    text = spice.render(f"{cell}.tcl.j2", gds=str(gds), **_context(data, source))
    return [spice.write(Path(out) / "layout" / f"{cell}.tcl", text)]


def write_benches(data, source, out):
    written = []
    for bench in BENCHES:
        text = spice.render(f"{bench}.sp.j2", **_context(data, source))
        written.append(spice.write(Path(out) / "benches" / f"{bench}.sp", text))
    return written


def build_gds(tcl, gds):
    """Run the layout script in batch Magic; fail when no GDS comes out."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    rcfile = Path(pdk_root) / MAGICRC
    if not rcfile.is_file():
        raise RuntimeError(f"{rcfile}: no Magic start-up file")

    gds = Path(gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    if gds.exists():
        gds.unlink()
    log = gds.with_suffix(".magic.log")
    with log.open("w") as handle:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(tcl)],
                                stdout=handle, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, timeout=900)
    if result.returncode != 0 or not gds.is_file():
        raise RuntimeError(f"Magic did not write {gds} (exit {result.returncode}), see {log}")
    return gds


# ------------------------------------------------------------------
# settled two-tone run outside sign-off
# ------------------------------------------------------------------

def corner_of(name, limits=design.LIMITS):
    with Path(limits).open("rb") as handle:
        corners = {c["name"]: c for c in tomllib.load(handle).get("corner", [])}
    if name not in corners:
        raise RuntimeError(f"no corner {name} in {limits}")
    corner = corners[name]
    if corner.get("res") or corner.get("cap"):
        raise RuntimeError(f"corner {name} has its own R and C corner; run it through signoff sim")
    return corner


def run_twotone(data, source, corner_name, iaux_ua, netlist, folder):
    """One settled two-tone run of a netlist on one core; figures and times."""
    corner = corner_of(corner_name)
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise RuntimeError(f"{netlist}: no netlist (run signoff extract first)")
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

    deck = spice.render("twotone.sp.j2", **_context(data, source))
    deck = deck.replace("{vdd}", f"{corner['vdd']}").replace("{iaux_ua}", f"{iaux_ua:g}")
    head = (f".lib {library} {corner['process']}\n"
            f".include {netlist}\n"
            f".temp {corner['temp']}\n")
    deck = deck.replace("\nxdut", "\n" + head + "xdut", 1)
    folder = Path(folder)
    path = spice.write(folder / "twotone.sp", deck)

    start = time.monotonic()
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run_ngspice(path, folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = {"wall_s": time.monotonic() - start,
               "cpu_s":  (after.ru_utime + after.ru_stime) - (used.ru_utime + used.ru_stime)}

    tones = data["twotone"]
    times, values = twotone.read_wave(folder / "twotone_load.txt")
    samples = twotone.window(times, values, tones["start_s"], tones["stop_s"], tones["step_s"])
    figures = twotone.im3(samples, tones["step_s"], tones["f1_hz"], tones["f2_hz"])
    return figures, seconds


# ------------------------------------------------------------------
# command line
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="darsize", description="DS linearizer sizing on SKY130")
    parser.add_argument("--design", default=str(design.DESIGN), help="design file")
    commands = parser.add_subparsers(dest="command", required=True)

    for name, text in (("netlist", "write cells/*.spice"),
                       ("layout", "write layout/*.tcl and build the GDS"),
                       ("benches", "write benches/*.sp")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--out", default=".", help="root of the written views")
        if name == "layout":
            command.add_argument("--gds", default=None, help="GDS path (default build/gds/CELL.gds)")
            command.add_argument("--no-build", action="store_true", help="write the Tcl only")

    command = commands.add_parser("twotone", help="one settled two-tone run, timed")
    command.add_argument("--corner", default="tt")
    command.add_argument("--iaux", type=float, required=True, help="aux current at 27 C, uA")
    command.add_argument("--netlist", default="build/extracted/ds_preamp.spice")
    command.add_argument("--out", default=None, help="run folder")

    args = parser.parse_args(argv)
    try:
        data = design.load(args.design)
        source = args.design
        if args.command == "netlist":
            written = write_netlist(data, source, args.out)
        elif args.command == "benches":
            written = write_benches(data, source, args.out)
        elif args.command == "twotone":
            folder = args.out or f"build/runs/twotone_{args.corner}_{args.iaux:g}"
            figures, seconds = run_twotone(data, source, args.corner, args.iaux,
                                           args.netlist, folder)
            for name, value in figures.items():
                print(f"{name} = {value:.6g}")
            for name, value in seconds.items():
                print(f"{name} = {value:.1f}")
            return 0
        else:
            gds = Path(args.gds or f"build/gds/{data['cell']}.gds")
            written = write_layout(data, source, args.out, gds)
            if not args.no_build:
                written.append(build_gds(written[0], gds))
    except (design.DesignError, twotone.TwoToneError, RuntimeError, OSError,
            subprocess.TimeoutExpired) as error:
        print(f"darsize: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"darsize: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
