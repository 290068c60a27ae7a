# ------------------------------------------------------------------
# test_budget.py  CI budget from synthetic logs and run folders
# ------------------------------------------------------------------

import os

import pytest

from darsize import budget
from darsize.budget import BudgetError

START  = 1_000_000_000_000_000_000
SPEC   = "build/signoff/ds_preamp/spec"
FAULTS = "build/signoff/ds_preamp/faults"

LOG = """\
============================= slowest 3 durations ==============================
30.00s call     tests/test_x.py::test_y[ss]
0.40s setup    tests/test_x.py::test_y[ss]
10.00s teardown tests/test_x.py::test_z
time: pytest 100 s
time: darsize size 50 s
time: signoff spec        30.0 s  pass
time: signoff drc          5.0 s  pass
time: signoff run 40 s
ci: make check exit 0, 300 s elapsed on 4 cores
"""


def touch(path, at_ns):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.touch()
    os.utime(path, ns=(at_ns, at_ns))


def deck_run(root, folder, seconds, deck="twotone.sp", log="ngspice.log"):
    touch(root / folder / deck, START)
    touch(root / folder / log, START + round(seconds * 1e9))


def command_run(root, folder, seconds):
    touch(root / folder / "command.log.cmd", START)
    touch(root / folder / "command.log", START + round(seconds * 1e9))


def write_log(tmp_path, text=LOG):
    path = tmp_path / "ci.log"
    path.write_text(text)
    return path


def tiny_build(root, reverse=False):
    # 120 core-seconds of sizing, 80 of the sign-off's spec check
    steps = [lambda: deck_run(root, "build/size/char/m35_a18/tt", 50.0, "char.sp"),
             lambda: deck_run(root, "build/size/char/m35_a18/tt_s1", 30.0, "char.sp"),
             lambda: deck_run(root, "build/rebuilt_bias/u16x1/aux_7_14/ss", 40.0, "dac.sp"),
             lambda: deck_run(root, f"{SPEC}/op/tt_sample_1", 20.0, "run.sp", "run.log"),
             lambda: command_run(root, f"{SPEC}/twotone/tt", 60.0),
             lambda: deck_run(root, f"{SPEC}/twotone/tt/coarse", 25.0),
             lambda: deck_run(root, f"{SPEC}/twotone/tt/full", 30.0)]
    for step in reversed(steps) if reverse else steps:
        step()


# ------------------------------------------------------------------
# log and folders
# ------------------------------------------------------------------

def test_log_lines(tmp_path):
    log = budget.read_log(write_log(tmp_path))
    assert log["stages"] == {"pytest": 100.0, "darsize size": 50.0, "signoff run": 40.0}
    assert log["checks"] == {"spec": 30.0, "drc": 5.0}
    assert log["total"] == (0, 300.0, 4)
    assert [seconds for _, _, seconds in log["slowest"]] == [30.0, 10.0]


def test_duration_past_a_second_boundary(tmp_path):
    folder = tmp_path / "run"
    touch(folder / "twotone.sp", START + 900_000_000)
    touch(folder / "twotone_0.txt", START + 1_500_000_000)
    touch(folder / "ngspice.log", START + 2_050_000_000)
    (start, end), command = budget.run_span(folder, set(os.listdir(folder)))
    assert (end - start, command) == (1_150_000_000, False)


def test_counts_and_sums_by_kind(tmp_path):
    tiny_build(tmp_path)
    deck_run(tmp_path, "build/size/char/m36_a18/ss", 5.0, "char.sp")
    touch(tmp_path / FAULTS / "lsb_half_width/patch.log.cmd", START - 5_000_000_000)
    deck_run(tmp_path, f"{FAULTS}/lsb_half_width/run/spec/dac/tt", 10.0, "run.sp", "run.log")
    assert budget.by_kind(budget.read_runs(tmp_path)) == [
        ("sizing: char at the corners", 2, pytest.approx(55.0)),
        ("sizing: char over the samples", 1, pytest.approx(30.0)),
        ("sizing: generator dac at the corners", 1, pytest.approx(40.0)),
        ("op bench", 1, pytest.approx(20.0)),
        ("twotone at the corners: whole bench", 1, pytest.approx(60.0)),
        ("twotone at the corners: coarse", 1, pytest.approx(25.0)),
        ("twotone at the corners: full", 1, pytest.approx(30.0)),
        ("fault lsb_half_width", 1, pytest.approx(15.0))]


def test_split_runs_count_each_part(tmp_path):
    # a bench's cases dealt over two runs side by side, in a fault's copy too
    command_run(tmp_path, f"{SPEC}/twotone/ss", 70.0)
    deck_run(tmp_path, f"{SPEC}/twotone/ss/coarse/part_1", 25.0)
    deck_run(tmp_path, f"{SPEC}/twotone/ss/coarse/part_2", 15.0)
    deck_run(tmp_path, f"{SPEC}/twotone/ss/full", 30.0)
    touch(tmp_path / FAULTS / "aux_width_doubled/patch.log.cmd", START - 5_000_000_000)
    deck_run(tmp_path, f"{FAULTS}/aux_width_doubled/run/spec/twotone/tt/full/part_2", 40.0)
    assert budget.by_kind(budget.read_runs(tmp_path)) == [
        ("twotone at the corners: whole bench", 1, pytest.approx(70.0)),
        ("twotone at the corners: coarse", 2, pytest.approx(40.0)),
        ("twotone at the corners: full", 1, pytest.approx(30.0)),
        ("fault aux_width_doubled", 1, pytest.approx(45.0))]


def test_null_check_on_the_full_netlist(tmp_path):
    # the twotone bench's coarse runs on the signoff's own netlist at tt
    command_run(tmp_path, f"{SPEC}/twotone/tt", 90.0)
    deck_run(tmp_path, f"{SPEC}/twotone/tt/coarse", 25.0)
    deck_run(tmp_path, f"{SPEC}/twotone/tt/full_netlist/part_1", 40.0)
    deck_run(tmp_path, f"{SPEC}/twotone/tt/full_netlist/part_2", 35.0)
    assert budget.by_kind(budget.read_runs(tmp_path)) == [
        ("twotone at the corners: whole bench", 1, pytest.approx(90.0)),
        ("twotone at the corners: coarse", 1, pytest.approx(25.0)),
        ("twotone at the corners: coarse, full RC netlist", 2, pytest.approx(75.0))]


def test_split_run_of_unknown_name(tmp_path):
    tiny_build(tmp_path)
    deck_run(tmp_path, f"{SPEC}/twotone/tt/full/piece_1", 5.0)
    with pytest.raises(BudgetError, match="full/piece_1: a run folder of unknown layout"):
        budget.read_runs(tmp_path)


def test_kinds_in_a_fixed_order(tmp_path):
    tiny_build(tmp_path / "forward")
    tiny_build(tmp_path / "reverse", reverse=True)
    forward = [name for name, _, _ in budget.by_kind(budget.read_runs(tmp_path / "forward"))]
    reverse = [name for name, _, _ in budget.by_kind(budget.read_runs(tmp_path / "reverse"))]
    assert forward == reverse
    assert forward[0] == "sizing: char at the corners"


def test_two_core_estimate_by_hand(tmp_path):
    tiny_build(tmp_path)
    rows, cut = budget.stage_rows(budget.read_log(write_log(tmp_path)),
                                  budget.read_runs(tmp_path), 2)
    estimate = {name: value for name, _, _, value in rows}

    # serial part whole, core-seconds over two: 100 - 40/4 + 40/2, 50 - 120/4 + 120/2,
    # 40 - 80/4 + 80/2
    assert estimate["pytest"] == pytest.approx(110.0)
    assert estimate["darsize size"] == pytest.approx(80.0)
    assert estimate["signoff run"] == pytest.approx(60.0)
    assert estimate["signoff spec"] == pytest.approx(50.0)
    assert estimate["signoff drc"] == pytest.approx(5.0)
    assert estimate["total (make check exit 0)"] == pytest.approx(360.0)
    assert not cut


# ------------------------------------------------------------------
# refusals
# ------------------------------------------------------------------

@pytest.mark.parametrize("text, message", [
    (LOG.replace("ci: make check exit 0, 300 s elapsed on 4 cores\n", ""), "no line 'ci: make"),
    (LOG.replace("time: darsize size 50 s", "time: darsize size 50s"), "ci.log, line 6: time line not understood"),
])
def test_garbled_log(tmp_path, text, message):
    with pytest.raises(BudgetError, match=message):
        budget.read_log(write_log(tmp_path, text))


def test_missing_log(tmp_path, capsys):
    tiny_build(tmp_path)
    assert budget.main(["--root", str(tmp_path), "--log", str(tmp_path / "none.log")]) == 1
    assert "none.log" in capsys.readouterr().err


def test_deck_without_log(tmp_path):
    tiny_build(tmp_path)
    touch(tmp_path / "build/size/sp/m35_a18/tt_120/sp.sp", START)
    with pytest.raises(BudgetError, match="tt_120/sp.sp: the deck has no"):
        budget.read_runs(tmp_path)


def test_unknown_layout(tmp_path):
    tiny_build(tmp_path)
    deck_run(tmp_path, "build/size/char/tt", 1.0, "char.sp")
    with pytest.raises(BudgetError, match="char/tt: a run folder of unknown layout"):
        budget.read_runs(tmp_path)


def test_report_runs(tmp_path, capsys):
    tiny_build(tmp_path)
    log = write_log(tmp_path)
    assert budget.main(["--root", str(tmp_path), "--log", str(log)]) == 0
    out = capsys.readouterr().out
    assert out.count(".. list-table::") == 2
    assert "measured on 4 cores and estimated on 2 cores" in out
