# ------------------------------------------------------------------
# spice.py  template rendering and ngspice runs
# ------------------------------------------------------------------

import concurrent.futures
import os
import subprocess
from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"
COMBINED  = "sky130A/libs.tech/combined"
FATAL     = ("Timestep too small", "simulation(s) aborted", "Error: ", "ERROR: ",
             "doAnalyses:", "no such vector", "Fatal error")
RESCAP    = {"typical": "typical", "nom": "typical", "low": "low", "high": "high"}
STOPPED   = "condition met: stop"


def render(template, **context):
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                             undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True,
                             trim_blocks=False)
    return env.get_template(template).render(**context)


def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def cores():
    return len(os.sched_getaffinity(0)) or 1


def side_by_side(calls, jobs=None):
    """Run (function, args) pairs on up to jobs threads; results in order."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs or cores()) as pool:
        futures = [pool.submit(function, *args) for function, args in calls]
        return [future.result() for future in futures]


def run_ngspice(deck, folder, timeout_s=1800):
    """Run one deck in batch in its own folder, one thread; return the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = write(folder / Path(deck).name, Path(deck).read_text())

    # ngspice starts two threads unless told otherwise; OMP_NUM_THREADS alone
    # does not hold it to one.
    write(folder / ".spiceinit", "set num_threads=1\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck_path.name],
                            cwd=folder, env=env, capture_output=True, text=True,
                            timeout=timeout_s)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck_path} (exit {result.returncode}), "
                           f"see {folder / 'ngspice.log'}")

    # ngspice can abort an analysis and still exit 0. At the planned stop of
    # a settled run it reports the pause on the next line, as "pause
    # requested" or as the last message it kept, often one of a dynamic
    # gmin stepping that did converge; that line is no failure.
    lines = log.splitlines()
    scan = "\n".join(line for k, line in enumerate(lines)
                     if not (line.startswith("doAnalyses:") and k > 0
                             and STOPPED in lines[k - 1]))
    for marker in FATAL:
        if marker in scan:
            raise RuntimeError(f"ngspice failed on {deck_path} ({marker.strip()}), "
                               f"see {folder / 'ngspice.log'}")
    return log


# ------------------------------------------------------------------
# model header
# ------------------------------------------------------------------

def model_header(corner, seed=None):
    """The kit's model files of one corner, as the sign-off decks load them.

    A seed switches the kit's mismatch on, one sample a seed.
    """
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / COMBINED
    if not root.is_dir():
        raise RuntimeError(f"{root}: no combined sky130 models (is PDK_ROOT set?)")
    process = corner["process"]
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise RuntimeError(f"corner {corner.get('name')}: unknown process {process}")
    res = RESCAP.get(corner.get("res", "typical"))
    cap = RESCAP.get(corner.get("cap", "typical"))
    if res is None or cap is None or (res == "typical") != (cap == "typical"):
        raise RuntimeError(f"corner {corner.get('name')}: R and C must both be low, high or typical")
    parameters = {"typical": "nom", "low": "low", "high": "high"}

    lines = [f".param MC_MM_SWITCH={1 if seed is not None else 0}",
             ".param MC_PR_SWITCH=0",
             ".param corner_factor=1",
             ".param process_mc_factor=1",
             ".param mismatch_factor=1",
             f".include {root}/continuous/parameters_fet_{process}.spice",
             f".include {root}/continuous/parameters_res_{parameters[res]}.spice",
             f".include {root}/continuous/parameters_cap_{parameters[cap]}.spice"]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {root}/continuous/models_{part}.spice")
    lines += [f".include {root}/corners/{process}.spice",
              f".include {root}/corners/{process}/specialized_cells.spice",
              f".include {root}/rescap/res_{res}__cap_{cap}.spice",
              f".include {root}/rescap/res_{res}__cap_{cap}__lin.spice"]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    lines.append(f".temp {corner['temp']}")
    return "\n".join(lines) + "\n"
