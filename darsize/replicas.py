# ------------------------------------------------------------------
# replicas.py  main replica closures compared at every corner
# ------------------------------------------------------------------

import concurrent.futures
import math
import re
import subprocess
import sys
import textwrap
from pathlib import Path

from darsize import bias, design, spice

VARIANTS = ("hold", "plain", "native")
FIGURES  = ("main_a", "vdd_v", "iref_v", "iptat_v", "dm_v", "vba_v", "vbm_v")
BRANCHES = ("main_ref", "main_out", "aux_ref", "aux_out")
AUX_CODE = bias.CODES // 2

# printed line of the bench: "replica NAME VALUE"
LINE = re.compile(r"^replica[ \t]+(\S+)[ \t]*(.*?)[ \t]*$", re.M)

# table columns: heading, width and format of each figure
COLUMNS = (
    ("iref_v",   "iref V",    7, "{:.3f}"),
    ("iptat_v",  "iptat V",   8, "{:.3f}"),
    ("main_ref", "Vsd mref",  9, "{:.3f}"),
    ("main_out", "Vsd mout",  9, "{:.3f}"),
    ("aux_ref",  "Vsd aref",  9, "{:.3f}"),
    ("aux_out",  "Vsd aout",  9, "{:.3f}"),
    ("least",    "least Vsd", 10, "{:.3f}"),
    ("main_ma",  "main mA",   8, "{:.3f}"),
    ("error_pc", "error %",   8, "{:+.1f}"),
    ("pins",     "pin rule",  9, "{}"),
)


class ReplicaError(RuntimeError):
    pass


# ------------------------------------------------------------------
# figures of one run
# ------------------------------------------------------------------

def read_figures(log):
    """Every figure the bench prints, by name, from the run's log."""
    found = {}
    for name, text in LINE.findall(log):
        found.setdefault(name, text)
    figures = {}
    for name in FIGURES:
        if name not in found:
            raise ReplicaError(f"no figure {name} printed")
        try:
            value = float(found[name])
        except ValueError:
            raise ReplicaError(f"figure {name} '{found[name]}' is not a number") from None
        if not math.isfinite(value):
            raise ReplicaError(f"figure {name} {found[name]} is not finite")
        figures[name] = value
    return figures


def branch_vsd(figures):
    """Vsd of the reference and output branches of both DACs, and the least."""
    vdd = figures["vdd_v"]
    vsd = {"main_ref": vdd - figures["iref_v"],
           "main_out": vdd - figures["dm_v"],
           "aux_ref":  vdd - figures["iptat_v"],
           "aux_out":  vdd - figures["vba_v"]}
    vsd["least"] = min(vsd[name] for name in BRANCHES)
    return vsd


def ideal_main_a(data):
    """Main current the nominal code asks for, from the finger counts and iref."""
    gen = data["generator"]
    fingers = gen["main"]["pedestal"] + bias.code_fingers(gen["nominal_code"], gen["bits"])
    unit_a = gen["iref_ua"] * 1e-6 / gen["main"]["reference"]
    return fingers * unit_a * data["main"]["fingers"] / gen["main"]["replica"]


def main_error(measured_a, ideal_a):
    """Main current over the current of the code, minus one."""
    if not ideal_a > 0.0:
        raise ReplicaError(f"the code asks for {ideal_a:g} A, not a positive current")
    return measured_a / ideal_a - 1.0


def pins_hold(iref_v, iptat_v, least_v):
    return min(iref_v, iptat_v) >= least_v


# ------------------------------------------------------------------
# runs
# ------------------------------------------------------------------

def deck(data, variant, corner, source):
    cells = (spice.render("ds_stage.spice.j2", source=source, **data)
             + spice.render("ds_bias.spice.j2", source=source, replica=variant, **data))
    return spice.render("replicas.sp.j2", source=source, replica=variant, corner=corner,
                        models=spice.model_header(corner), cells=cells, aux_code=AUX_CODE,
                        **data)


def run_one(data, variant, corner, folder, source):
    """Figures of one closure at one corner."""
    folder = Path(folder)
    text = deck(data, variant, corner, source)
    log = spice.run_ngspice(spice.write(folder / "replicas.sp", text), folder)
    try:
        figures = read_figures(log)
    except ReplicaError as error:
        raise ReplicaError(f"{folder}: {error}") from None
    row = dict(figures, **branch_vsd(figures))
    row["main_ma"]  = figures["main_a"] * 1e3
    row["error_pc"] = main_error(figures["main_a"], ideal_main_a(data)) * 100
    row["pins"]     = ("holds" if pins_hold(figures["iref_v"], figures["iptat_v"],
                                            data["generator"]["search"]["least_pin_v"])
                       else "fails")
    return row


def run_all(data, root, source, jobs=None):
    """Rows of every closure at every corner; a failed run keeps its message."""
    jobs = jobs or spice.cores()
    cases = [(variant, corner) for variant in VARIANTS for corner in design.corners()]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_one, data, variant, corner,
                               Path(root) / f"{variant}_{corner['name']}", source)
                   for variant, corner in cases]
        rows = []
        for (variant, corner), future in zip(cases, futures):
            row = {"variant": variant, "corner": corner["name"]}
            try:
                row.update(future.result())
            except (RuntimeError, OSError, subprocess.TimeoutExpired) as error:
                row["failure"] = str(error)
            rows.append(row)
    return rows


# ------------------------------------------------------------------
# tables
# ------------------------------------------------------------------

def cells_of(row):
    if "failure" in row:
        return ["run failed"] + [""] * (len(COLUMNS) - 1)
    return [form.format(row[key]) for key, _, _, form in COLUMNS]


def table_text(rows, ideal_a):
    lines = [f"main current asked by the nominal code: {ideal_a * 1e3:.4f} mA"]
    lines.append(f"{'variant':<8}{'corner':<16}"
                 + "".join(f"{head:>{width}}" for _, head, width, _ in COLUMNS))
    for row in rows:
        lines.append(f"{row['variant']:<8}{row['corner']:<16}"
                     + "".join(f"{text:>{width}}"
                               for text, (_, _, width, _) in zip(cells_of(row), COLUMNS)))
    return "\n".join(lines) + "\n"


RST_HEADS = ("Corner", "iref (V)", "iptat (V)", "Main reference Vsd (V)", "Main output Vsd (V)",
             "Aux reference Vsd (V)", "Aux output Vsd (V)", "Least Vsd (V)",
             "Main current (mA)", "Error (%)", "Pin rule")


def rst_text(rows, ideal_a, command, sizing):
    intro = textwrap.fill(f"The tables below were generated by the following command from "
                          f"the sizing record {sizing}. The nominal main code asks for "
                          f"{ideal_a * 1e3:.4f} mA.", 78)
    parts = [f".. replicas_table.rst  generated by darsize replicas from {sizing}\n",
             f"{intro}\n\n::\n\n   {command}\n"]
    for variant in VARIANTS:
        parts.append(f"The {variant} closure gives the figures in the following table.\n")
        lines = [f".. list-table:: {variant} closure", "   :header-rows: 1", ""]
        for k, head in enumerate(RST_HEADS):
            lines.append(f"   {'*' if k == 0 else ' '} - {head}")
        for row in rows:
            if row["variant"] != variant:
                continue
            for k, text in enumerate([row["corner"]] + cells_of(row)):
                lines.append(f"   {'*' if k == 0 else ' '} - {text}".rstrip())
        parts.append("\n".join(lines) + "\n")
    return "\n".join(parts)


# ------------------------------------------------------------------
# command
# ------------------------------------------------------------------

def command(data, folder, jobs, doc, command_line, design_path, sizing):
    """Run every case, print the table and write the RST; 1 when a run fails."""
    rows = run_all(data, folder, f"{design_path} and {sizing}", jobs)
    ideal = ideal_main_a(data)
    print(table_text(rows, ideal), end="")
    failed = [row for row in rows if "failure" in row]
    for row in failed:
        print(f"darsize replicas: {row['variant']} at {row['corner']}: {row['failure']}",
              file=sys.stderr)
    if failed:
        print(f"darsize replicas: {len(failed)} of {len(rows)} runs failed"
              + (f", {doc} not written" if doc else ""), file=sys.stderr)
        return 1
    if doc:
        spice.write(doc, rst_text(rows, ideal, command_line, sizing))
        print(f"darsize: wrote {doc}")
    return 0
