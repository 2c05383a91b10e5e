"""scripts/datasheet.py: known figures, the worst in both orders, and inputs that must fail."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VALUES = os.path.join(CASES, "datasheet_values.csv")


def test_corners_give_min_typ_max():
    values = datasheet.read_values([VALUES])
    assert datasheet.summarise(values["drive_all"]) == {"": (36.0, 40.0, 44.0, 3, 0)}


def test_samples_give_median_at_tt_and_worst_anywhere():
    values = datasheet.read_values([VALUES])
    assert datasheet.summarise(values["cm_100k"])[""] == (30.0, 40.0, 60.0, 4, 0)


def test_worst_does_not_depend_on_order():
    values = datasheet.read_values([VALUES])
    forward = datasheet.summarise(values["slave_pm"])
    backward = datasheet.summarise(list(reversed(values["slave_pm"])))
    assert forward == backward
    assert forward["100 kOhm"][0] == 44.0 and forward["1 kOhm"] == (50.0, 50.0, 50.0, 1, 0)


def test_status_against_both_bounds():
    spec = {"min": 38, "max": 42}
    assert datasheet.status(spec, 39.0, 41.0) == "met"
    assert datasheet.status(spec, 37.9, 41.0) == "**unmet**"
    assert datasheet.status(spec, 39.0, 42.1) == "**unmet**"
    assert datasheet.status({"max": 0.4, "stretch": True}, 0.5, 0.5) == "stretch unmet"


def test_unmet_row_is_marked_in_the_table():
    root = os.path.join(os.path.dirname(__file__), "..", "signoff")
    specs = datasheet.read_limits([os.path.join(root, n) for n in ("destac.limits.toml", "destac.toml", "dda.toml", "ddta.toml")])
    text = datasheet.table(specs, datasheet.read_values([VALUES]), "test run")
    line = next(l for l in text.splitlines() if l.startswith("| Load common mode |"))
    assert "**unmet**" in line and "| 30.0 | 40.0 | 60.0 |" in line
    assert "Not measured, in whole or in part, in this run:" in text


def test_run_without_a_value_is_never_met():
    specs = {"drive_all": {"name": "drive_all", "min": 30, "max": 50, "unit": "uA"}}
    values = datasheet.read_values([os.path.join(CASES, "datasheet_blank.csv")])
    assert datasheet.summarise(values["drive_all"]) == {"": (36.0, 40.0, 40.0, 3, 1)}
    rows = [r for r in datasheet.ROWS if r[0] == "drive_all"]
    text = datasheet.table({**{r[0]: {"name": r[0]} for r in datasheet.ROWS}, **specs}, values, "test run")
    line = next(l for l in text.splitlines() if l.startswith(f"| {rows[0][1]} |"))
    assert "1 of 3 runs gave no value" in line and "| met |" not in line


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        datasheet.read_values([os.path.join(CASES, "datasheet_garbled.csv")])


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        datasheet.read_values([os.path.join(CASES, "no_such_values.csv")])


def test_markers_must_be_present():
    with pytest.raises(ValueError):
        datasheet.splice("no markers here", "block")


def test_pending_rows_become_a_table():
    text = datasheet.pending_table("a:spec:x   unmet: 5 against 3\nb  not built yet: part\n")
    assert "| a:spec:x | unmet: 5 against 3 |" in text and "| b | not built yet: part |" in text


def test_pending_line_without_reason_fails():
    with pytest.raises(ValueError):
        datasheet.pending_table("lonely_key\n")
