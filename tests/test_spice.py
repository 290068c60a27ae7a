# ------------------------------------------------------------------
# test_spice.py  failure markers of an ngspice run
# ------------------------------------------------------------------

import subprocess

import pytest

from darsize import spice


def fake_run(log, code=0):
    def run(*args, **kwargs):
        return subprocess.CompletedProcess(args, code, stdout=log, stderr="")
    return run


@pytest.fixture
def deck(tmp_path):
    path = tmp_path / "run.sp"
    path.write_text("* deck\n.end\n")
    return path


@pytest.mark.parametrize("report", ["pause requested", "Too many iterations without convergence"])
def test_planned_pause_is_no_failure(deck, monkeypatch, report):
    # the pause is reported on the line after the stop, with the last
    # message ngspice kept
    log = f"1 : condition met: stop  when time > 3e-07\ndoAnalyses: {report}\n"
    monkeypatch.setattr(subprocess, "run", fake_run(log))
    assert spice.run_ngspice(deck, deck.parent / "a") == log


@pytest.mark.parametrize("log", ["doAnalyses: TRAN:  Timestep too small\n",
                                 "doAnalyses: pause requested\n",
                                 "1 : condition met: stop  when time > 3e-07\n\n"
                                 "doAnalyses: Too many iterations without convergence\n",
                                 "Error: no such vector v(x)\n"],
                         ids=["timestep", "pause_without_stop", "not_next_line", "vector"])
def test_other_failures_still_fail(deck, monkeypatch, log):
    monkeypatch.setattr(subprocess, "run", fake_run(log))
    with pytest.raises(RuntimeError, match="ngspice failed"):
        spice.run_ngspice(deck, deck.parent / "a")


def test_exit_code_fails(deck, monkeypatch):
    monkeypatch.setattr(subprocess, "run", fake_run("", code=1))
    with pytest.raises(RuntimeError, match="exit 1"):
        spice.run_ngspice(deck, deck.parent / "a")


# a real run through the settled runs' stop and resume
def test_stop_and_resume_holds_the_fixed_step(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text("* rc\nvs a 0 sin(0 1 200e6)\nr1 a b 1k\nc1 b 0 1p\n.options reltol=1e-3\n"
                    ".control\nset nostepsizelimit\nstop when time > 3e-07\n"
                    "tran 2e-11 4.0004e-07 3e-07\nunset nostepsizelimit\ndelete all\nresume\n"
                    "wrdata wave.txt v(b)\n.endc\n.end\n")
    spice.run_ngspice(deck, tmp_path / "run")
    rows = [line.split() for line in (tmp_path / "run" / "wave.txt").read_text().splitlines()]
    times = [float(row[0]) for row in rows if 3.5e-7 <= float(row[0]) <= 3.9e-7]
    steps = [b - a for a, b in zip(times, times[1:])]
    assert steps and max(abs(s - 2e-11) for s in steps) < 1e-3 * 2e-11
