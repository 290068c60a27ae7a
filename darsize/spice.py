# ------------------------------------------------------------------
# spice.py  template rendering and ngspice runs
# ------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"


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
    return log
