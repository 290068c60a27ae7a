# ------------------------------------------------------------------
# test_design.py  design file reader and its checks
# ------------------------------------------------------------------

import json
import tomllib
from pathlib import Path

import pytest

from darsize import design
from darsize.design import DesignError

ROOT   = Path(__file__).resolve().parents[1]
DESIGN = ROOT / design.DESIGN


# ------------------------------------------------------------------
# variants of the committed file
# ------------------------------------------------------------------

def committed():
    with DESIGN.open("rb") as handle:
        return tomllib.load(handle)


def literal(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, list):
        return "[" + ", ".join(literal(item) for item in value) + "]"
    if isinstance(value, str):
        return json.dumps(value)
    return repr(value)


def dump(data, prefix=""):
    # keys of a table come ahead of its sub-tables, as TOML requires
    lines  = [f"{key} = {literal(value)}" for key, value in data.items()
              if not isinstance(value, dict)]
    for key, value in data.items():
        if isinstance(value, dict):
            lines.append(f"[{prefix}{key}]")
            lines += dump(value, f"{prefix}{key}.")
    return lines


def write_variant(tmp_path, data):
    path = tmp_path / "variant.toml"
    path.write_text("\n".join(dump(data)) + "\n")
    return path


# ------------------------------------------------------------------
# good files
# ------------------------------------------------------------------

def test_committed_design_loads():
    data = design.load(DESIGN)
    assert data["cell"] == "ds_stage"
    assert data["main"]["fingers"] % data["main"]["rows"] == 0
    assert data["sp"]["fstart_hz"] < data["sp"]["f0_hz"] < data["sp"]["fstop_hz"]


def test_unedited_variant_loads(tmp_path):
    loaded  = design.load(write_variant(tmp_path, committed()))
    replica = loaded.pop("aux_replica")
    assert loaded == committed()

    # the aux replica is the generator's, of the aux device's kind
    aux = committed()["aux"]
    assert replica == {"model": aux["model"], "w_um": aux["w_um"], "l_um": aux["l_um"],
                       "fingers": committed()["generator"]["aux"]["replica"]}


# ------------------------------------------------------------------
# broken files
# ------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(DesignError, match="no such design file"):
        design.load(tmp_path / "absent.toml")


def test_toml_syntax_error_fails(tmp_path):
    path = tmp_path / "broken.toml"
    path.write_text(DESIGN.read_text().replace("[aux]", "[aux", 1))
    with pytest.raises(DesignError, match="broken.toml"):
        design.load(path)


def drop(dotted, key=None):
    def edit(data):
        *parents, last = dotted.split(".")
        for part in parents:
            data = data[part]
        if key is None:
            del data[last]
        else:
            del data[last][key]
    return edit


def put(dotted, key, value):
    def edit(data):
        for part in dotted.split("."):
            data = data[part]
        data[key] = value(data) if callable(value) else value
    return edit


def swapped(table):
    levels = list(table["aux_ua"])
    levels[3], levels[4] = levels[4], levels[3]
    return levels


def repeated(table):
    levels = list(table["aux_ua"])
    levels[5] = levels[4]
    return levels


@pytest.mark.parametrize("edit, message", [
    (drop("coupling.aux"),                                   r"missing table \[coupling.aux\]"),
    (drop("main", "rows"),                                   r"\[main\] has no key rows"),
    (put("main", "w_um", "10.0"),                            r"\[main\] w_um must be a finite number"),
    (put("aux", "fingers", 0),                               r"\[aux\] fingers must be a whole"),
    (put("termination", "units", True),                     r"\[termination\] units must be a whole"),
    (put("drive", "aux_ua", swapped),                    "must rise"),
    (put("drive", "aux_ua", repeated),                   "must rise"),
    (put("main", "w_um", float("nan")),                      r"\[main\] w_um must be a finite number"),
    (put("drive", "aux_ua", [0.0, 10.0]),                    "aux_ua must be a list of positive"),
    (put("main", "fingers", 31),                             r"\[main\] fingers 31 do not split"),
    (put("sp", "fstart_hz", lambda table: table["fstop_hz"]), "fstart_hz must lie below"),
    (put("sp", "fstart_hz", 3e9),                            "fstart_hz must lie below"),
], ids=["missing_table", "missing_key", "wrong_type", "zero_count", "bool_count",
        "levels_fall", "levels_repeat", "nan_width", "zero_level", "fingers_rows", "fstart_at_fstop",
        "fstart_above_fstop"])
def test_garbled_design_fails(tmp_path, edit, message):
    data = committed()
    edit(data)
    with pytest.raises(DesignError, match=message):
        design.load(write_variant(tmp_path, data))
