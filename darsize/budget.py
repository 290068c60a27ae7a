# ------------------------------------------------------------------
# budget.py  CI time budget from a finished run
# ------------------------------------------------------------------

import argparse
import os
import re
import sys
from pathlib import Path
from typing import NamedTuple


class BudgetError(ValueError):
    pass


# log lines
STAGE_LINE = re.compile(r"time: (pytest|darsize size|signoff run) (\d+) s")
CHECK_LINE = re.compile(r"time: signoff (\S+) +(\d+(?:\.\d+)?) s +(\S+)")
TOTAL_LINE = re.compile(r"ci: make check exit (-?\d+), (\d+) s elapsed on (\d+) cores")
SLOW_HEAD  = re.compile(r"=+ slowest (\d+ )?durations =+")
SLOW_LINE  = re.compile(r"(\d+(?:\.\d+)?)s +(call|setup|teardown) +(\S.*)")
STAGES     = ("pytest", "darsize size", "signoff run")

# run folders
SIZING_TREES = ("size",)
BIAS_TREES   = ("rebuilt_bias", "bias")
DECK_LOGS    = ("ngspice.log", "run.log")
COMMAND      = "command.log.cmd"
COMMAND_LOG  = "command.log"

# layouts
CANDIDATE      = re.compile(r"m\d+_a\d+")
UNIT           = re.compile(r"u\d+(\.\d+)?x\d+(\.\d+)?")
DARSIZE_SAMPLE = re.compile(r".+_s\d+")
SIGNOFF_SAMPLE = re.compile(r".+_sample_\d+")
PART           = re.compile(r"part_\d+")

SIZING = ("char at the corners", "char over the samples", "divider", "offset", "sp")
KINDS  = (["sizing: " + name for name in SIZING]
          + ["sizing: generator gm/id", "sizing: generator dac at the corners",
             "sizing: generator dac over the samples"]
          + ["sizing: generator nulls, " + name for name in SIZING]
          + ["sizing: doubled prediction"])
BENCHES = ("op", "sp", "dac", "startup", "twotone", "noise")
INNER   = {"twotone": {"coarse": "coarse", "coarse_second": "coarse, second code",
                       "full": "full", "full_netlist": "coarse, full RC netlist"},
           "noise":   {"coarse": "ranking", "noise": "noise run"}}
WHERE   = ("at the corners", "over the samples")


class Kind(NamedTuple):
    rank:   tuple
    name:   str
    stage:  str
    whole:  bool
    listed: bool = True


class Run(NamedTuple):
    kind:   Kind
    span:   tuple
    folder: Path

    @property
    def seconds(self):
        return (self.span[1] - self.span[0]) / 1e9


# ------------------------------------------------------------------
# CI log
# ------------------------------------------------------------------

def read_log(path):
    """Stage and check times, the total and its cores, the slowest tests."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: no such CI log")
    found = {"stages": {}, "checks": {}, "total": None, "slowest": []}
    in_slowest = False
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        line = raw.strip()
        where = f"{path}, line {number}"

        # pytest durations block
        if SLOW_HEAD.fullmatch(line):
            in_slowest = True
            continue
        if in_slowest:
            slow = SLOW_LINE.fullmatch(line)
            if slow:
                seconds, phase, test = float(slow[1]), slow[2], slow[3]
                if phase == "call" or seconds >= 1.0:
                    found["slowest"].append((test, phase, seconds))
                continue
            in_slowest = False

        if line.startswith("time:"):
            stage = STAGE_LINE.fullmatch(line)
            check = CHECK_LINE.fullmatch(line)
            if stage:
                put(found["stages"], stage[1], float(stage[2]), where)
            elif check:
                put(found["checks"], check[1], float(check[2]), where)
            else:
                raise BudgetError(f"{where}: time line not understood: {line!r}")
        elif line.startswith("ci: make check exit"):
            total = TOTAL_LINE.fullmatch(line)
            if not total:
                raise BudgetError(f"{where}: total line not understood: {line!r}")
            if found["total"]:
                raise BudgetError(f"{where}: a second total line")
            found["total"] = (int(total[1]), float(total[2]), int(total[3]))

    if not found["total"]:
        raise BudgetError(f"{path}: no line 'ci: make check exit ...', so the run has no total")
    if found["total"][2] < 1:
        raise BudgetError(f"{path}: the run had {found['total'][2]} cores")
    return found


def put(table, name, seconds, where):
    if name in table:
        raise BudgetError(f"{where}: a second time of {name}")
    table[name] = seconds


# ------------------------------------------------------------------
# run folders
# ------------------------------------------------------------------

def mtimes_ns(folder, skip, recursive):
    for entry in os.scandir(folder):
        if recursive and entry.is_dir(follow_symlinks=False):
            yield from mtimes_ns(entry.path, skip, recursive)
        elif entry.is_file(follow_symlinks=False) and entry.name != skip:
            yield entry.stat(follow_symlinks=False).st_mtime_ns


def run_span(folder, files):
    """Start and end of one run folder in ns, or None where it holds no deck."""
    decks   = sorted(name for name in files if name.endswith(".sp"))
    command = COMMAND in files
    if not decks and not command:
        return None, False
    if len(decks) > 1 or decks and command:
        raise BudgetError(f"{folder}: more than one deck ({', '.join(decks + [COMMAND] * command)})")

    if command and COMMAND_LOG not in files:
        raise BudgetError(f"{folder / COMMAND}: the command has no {COMMAND_LOG}")
    if decks and not any(log in files for log in DECK_LOGS):
        raise BudgetError(f"{folder / decks[0]}: the deck has no {' or '.join(DECK_LOGS)}")

    # The deck itself is left out of the newest file, so that a deck written
    # again over an older run's outputs shows up as a negative duration.
    deck = COMMAND if command else decks[0]
    start = (folder / deck).stat().st_mtime_ns
    end = max(mtimes_ns(folder, deck, command), default=start)
    if end < start:
        raise BudgetError(f"{folder}: newest file {(start - end) / 1e9:.1f} s older than {deck}")
    return (start, end), command


def read_runs(root):
    """Every run folder of the build, with its kind and seconds."""
    build = Path(root) / "build"
    trees = ([build / name for name in SIZING_TREES + BIAS_TREES]
             + sorted(build.glob("signoff/*/spec")) + sorted(build.glob("signoff/*/faults")))
    trees = [tree for tree in trees if tree.is_dir()]
    if not trees:
        raise BudgetError(f"{build}: no run folders (size, rebuilt_bias, signoff/*/spec or faults)")

    runs = [fault for tree in trees if tree.name == "faults" for fault in read_faults(tree)]
    for tree in trees:
        for folder, names, files in os.walk(tree):
            names.sort()
            folder = Path(folder)
            span, command = run_span(folder, set(files))
            if span is None:
                continue
            kind = kind_of(folder.relative_to(build).parts, command)
            if kind is None:
                raise BudgetError(f"{folder}: a run folder of unknown layout")
            runs.append(Run(kind, span, folder))
    return runs


def read_faults(tree):
    """Each planted fault whole, from its first logged command to its newest file."""
    for folder in sorted(path for path in tree.iterdir() if path.is_dir()):
        logged = sorted(folder.glob("*.log.cmd"), key=lambda path: path.stat().st_mtime_ns)
        if not logged:
            raise BudgetError(f"{folder}: a fault folder without a logged command")
        start = logged[0].stat().st_mtime_ns
        end = max(mtimes_ns(folder, logged[0].name, True), default=start)
        if end < start:
            raise BudgetError(f"{folder}: newest file older than {logged[0].name}")
        yield Run(Kind((2, folder.name), f"fault {folder.name}", "signoff faults", True),
                  (start, end), folder)


# ------------------------------------------------------------------
# kinds
# ------------------------------------------------------------------

def kind_of(parts, command):
    """Kind of a run folder from its path under build, or None."""
    tree, rest = parts[0], list(parts[1:])
    if tree in SIZING_TREES and not command:
        return sizing_kind(stage_run(rest, "sizing: "))
    if tree in BIAS_TREES and not command:
        return sizing_kind(generator_run(rest))
    if tree == "signoff" and len(rest) > 2 and rest[1] == "spec":
        return bench_kind(rest[2:], command)
    if tree == "signoff" and len(rest) > 2 and rest[1] == "faults":
        return fault_kind(rest[2:], command)
    return None


def sizing_kind(name):
    if name not in KINDS:
        return None
    return Kind((0, KINDS.index(name)), name, "darsize size", True)


def stage_run(parts, prefix):
    """Run of the stage sizing: KIND/CANDIDATE/CORNER, doubled with coarse or full."""
    if len(parts) == 3 and parts[0] in ("char", "divider", "offset", "sp") \
            and CANDIDATE.fullmatch(parts[1]):
        if parts[0] == "char":
            return prefix + "char " + WHERE[bool(DARSIZE_SAMPLE.fullmatch(parts[2]))]
        return prefix + parts[0]
    if len(parts) == 4 and parts[0] == "doubled" and CANDIDATE.fullmatch(parts[1]) \
            and parts[3] in ("coarse", "full"):
        return prefix + "doubled prediction"
    return None


def generator_run(parts):
    """Run of the generator sizing, or a stage run that it repeats."""
    if parts == ["gm_id", "main"]:
        return "sizing: generator gm/id"
    if parts[:1] == ["nulls"]:
        return stage_run(parts[1:], "sizing: generator nulls, ")
    if parts[:1] == ["doubled"]:
        return stage_run(parts[1:], "sizing: ")
    if len(parts) < 2 or not UNIT.fullmatch(parts[0]):
        return None
    if len(parts) == 2 and parts[1] in ("gm_id_main", "gm_id_aux"):
        return "sizing: generator gm/id"
    if len(parts) == 2 and re.fullmatch(r"pedestal_\d+", parts[1]):
        return "sizing: generator dac at the corners"
    if len(parts) == 3 and re.fullmatch(r"aux_\d+_\d+", parts[1]):
        return "sizing: generator dac " + WHERE[bool(DARSIZE_SAMPLE.fullmatch(parts[2]))]
    return None


def bench_kind(parts, command):
    """Sign-off bench run: BENCH/RUN, with a command's own runs one level below."""
    bench = parts[0]
    order = BENCHES.index(bench) if bench in BENCHES else len(BENCHES)
    if len(parts) < 2:
        return None
    where = int(bool(SIGNOFF_SAMPLE.fullmatch(parts[1])))
    if len(parts) == 2 and not command:
        return Kind((1, order, bench), f"{bench} bench", "signoff spec", True)
    if len(parts) == 2:
        return Kind((1, order, bench, where, 0), f"{bench} {WHERE[where]}: whole bench",
                    "signoff spec", True)
    # a bench's runs split side by side lie one level further down
    split = len(parts) == 4 and PART.fullmatch(parts[3])
    if (len(parts) == 3 or split) and not command and parts[2] in INNER.get(bench, {}):
        parts_of = list(INNER[bench])
        return Kind((1, order, bench, where, 1 + parts_of.index(parts[2])),
                    f"{bench} {WHERE[where]}: {INNER[bench][parts[2]]}", "signoff spec", False)
    return None


def fault_kind(parts, command):
    """Run within a planted fault: its own command, or its copy's sign-off run."""
    # The fault's own row times it whole and its copy's runs are not listed.
    # signoff writes a deck and its .cmd before it takes a core, and a copy
    # has few cores, so most of its decks date from their queueing.
    name = parts[0]
    if not (len(parts) == 1 and command
            or len(parts) > 3 and parts[1:3] == ["run", "spec"] and bench_kind(parts[3:], command)):
        return None
    return Kind((2, name, 1), f"fault {name}: runs", "signoff faults", False, False)


# ------------------------------------------------------------------
# tables
# ------------------------------------------------------------------

def by_kind(runs):
    """(kind, count, core-seconds) in the fixed order of the kinds."""
    sums = {}
    for run in runs:
        if not run.kind.listed:
            continue
        count, seconds = sums.get(run.kind, (0, 0.0))
        sums[run.kind] = (count + 1, seconds + run.seconds)
    return [(kind.name, count, seconds) for kind, (count, seconds)
            in sorted(sums.items(), key=lambda item: item[0].rank)]


def core_seconds(runs, slowest=()):
    """Core-seconds of each stage, a whole command in place of its own runs."""
    sums = {"pytest": sum(seconds for _, _, seconds in slowest)} if slowest else {}
    for run in runs:
        if run.kind.whole:
            sums[run.kind.stage] = sums.get(run.kind.stage, 0.0) + run.seconds
    sums["signoff run"] = sums.get("signoff spec", 0.0) + sums.get("signoff faults", 0.0)
    return sums


def most_at_once(runs, stage):
    """Largest number of a stage's runs open at one time."""
    events = sorted((time, step) for run in runs if run.kind.stage == stage and run.kind.whole
                    for time, step in ((run.span[0], 1), (run.span[1], -1)))
    most = open_runs = 0
    for _, step in events:
        open_runs += step
        most = max(most, open_runs)
    return most


def on_cores(wall, simulated, had, cores):
    """Wall time on the given cores: the serial part whole, the runs shared out."""
    if had == cores:
        return wall, False
    serial = wall - simulated / had
    return max(serial, 0.0) + simulated / cores, serial < 0.0


def stage_rows(log, runs, cores):
    """(stage, measured, core-seconds, on the cores) and whether a serial part was cut."""
    status, total, had = log["total"]
    simulated = core_seconds(runs, log["slowest"])
    rows, saved, cut = [], 0.0, False

    # make stages
    for stage in STAGES:
        if stage not in log["stages"]:
            continue
        wall = log["stages"][stage]
        estimate, clipped = on_cores(wall, simulated.get(stage, 0.0), had, cores)
        rows.append((stage, wall, simulated.get(stage), estimate))
        saved += wall - estimate
        cut = cut or clipped

    # signoff checks
    for check, wall in log["checks"].items():
        stage = "signoff " + check
        estimate, clipped = on_cores(wall, simulated.get(stage, 0.0), had, cores)
        rows.append((stage, wall, simulated.get(stage), estimate))
        cut = cut or clipped

    rows.append((f"total (make check exit {status})", total, None, total - saved))
    return rows, cut


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines += ["   * - " + row[0]] + [("     - " + cell).rstrip() for cell in row[1:]]
    return lines


def report(log_path, root, cores):
    log = read_log(log_path)
    runs = read_runs(root)
    had = log["total"][2]

    kinds = [(name, str(count), f"{seconds:,.1f}", f"{seconds / count:,.1f}")
             for name, count, seconds in by_kind(runs)]
    rows, cut = stage_rows(log, runs, cores)
    stages = [(name, f"{wall:,.0f}", "" if simulated is None else f"{simulated:,.0f}",
               f"{estimate:,.0f}") for name, wall, simulated, estimate in rows]

    lines = [f"Run folders under {Path(root) / 'build'} by kind, for the CI log {log_path}.", ""]
    lines += list_table(("Kind of run", "Count", "Core-seconds", "Mean (s)"), kinds)
    lines += ["", "A whole bench row holds the coarse, full, ranking and noise runs of its "
              "command. A fault's row times one planted fault from its first logged command "
              "to its newest file, with every run of its copy.", ""]

    if had == cores:
        lines += [f"Wall time of each stage, measured on {had} cores.", ""]
    else:
        lines += [f"Wall time of each stage, measured on {had} cores and estimated on "
                  f"{cores} cores.", ""]
    lines += list_table(("Stage", f"Measured on {had} cores (s)", "Core-seconds",
                         f"Wall time on {cores} cores (s)"), stages)
    lines.append("")
    if had == cores:
        lines.append(f"The run had {cores} cores, so the times on {cores} cores are the "
                     f"measured ones.")
    else:
        lines.append(f"On {cores} cores a stage counts whole its serial part (its measured "
                     f"wall time less its core-seconds over the {had} cores of the run) and "
                     f"adds its core-seconds over {cores}, where the core-seconds are those "
                     f"of its run folders, or for pytest those of the slowest tests it lists.")
    if cut:
        lines.append("Where a stage's runs exceed its wall time on the cores of the run, "
                     "its serial part is taken as zero.")
    for stage in ("darsize size", "signoff spec", "signoff faults"):
        most = most_at_once(runs, stage)
        if most > had:
            lines.append(f"In {stage} up to {most} runs were open at once on {had} cores, so "
                         f"some of their times include a wait for a core.")
    return "\n".join(lines)


# ------------------------------------------------------------------
# command line
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m darsize.budget")
    parser.add_argument("--root", default=".", help="clone that ran the CI")
    parser.add_argument("--log", required=True, help="stdout of bash .ci/run")
    parser.add_argument("--cores", type=int, default=2, help="cores of the machine estimated")
    args = parser.parse_args(argv)
    if args.cores < 1:
        parser.error("--cores takes 1 or more")
    try:
        print(report(args.log, args.root, args.cores))
    except (BudgetError, OSError) as error:
        print(f"darsize.budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
