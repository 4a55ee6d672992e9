"""Datasheet rejection table tests"""

import importlib.util
from pathlib import Path

import pytest

from freqgain.tables import TableError

ROOT = Path(__file__).parents[1]
BLOCKS = ("fg_bias", "fg_core", "fg_cmfb", "fg_dac", "fg_vcbuf", "fg_testmux")
MISMATCH_ROWS = ("cm_rejection_code0", "cm_rejection_code31", "supply_rejection_code0", "supply_rejection_code31")
CORNER_ROWS = ("supply_to_common_mode_code0", "supply_to_common_mode_code31")


def load_datasheet():
    spec = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


datasheet = load_datasheet()


def write_run(folder, extracted=BLOCKS):
    """Write a run folder whose rejection runs simulated the given extracted blocks."""
    for where in ["tt", "ss", "ff"] + [f"tt_sample_{index}" for index in range(1, 11)]:
        place = folder / "spec" / "rejection" / where
        place.mkdir(parents=True)
        lines = [f"* {name}, extracted by Magic" for name in extracted] + [".subckt fg_analog VDD VSS"]
        (place / "cells.spice").write_text("\n".join(lines) + "\n")
    return datasheet.Run(folder)


def sample_value(row, index):
    """Return a value that peaks at sample 7 for every mismatch row."""
    base = -20.0 if row.startswith("cm") else -45.0
    return base - abs(index - 7) * 1.5


def write_values():
    values = []
    for row in MISMATCH_ROWS:
        values += [{"row": row, "where": f"tt sample {index}", "value": sample_value(row, index), "unit": "dB",
                    "netlist": "schematic"} for index in range(1, 11)]
    for row in CORNER_ROWS:
        values += [{"row": row, "where": corner, "value": value, "unit": "dB", "netlist": "schematic"}
                   for corner, value in [("tt", -4.13), ("ss", -4.09), ("ff", -4.92)]]
    return values


@pytest.fixture
def config(monkeypatch):
    monkeypatch.chdir(ROOT)
    return datasheet.load_config(datasheet.CONFIG)


def test_rejection_known_answer(tmp_path, config):
    run = write_run(tmp_path)
    rows, source = datasheet.rejection(run, config, write_values())
    for row in rows:
        print(row)
    assert source == "extracted blocks"
    assert [row[:2] for row in rows] == [
        ["Input common mode to differential output", 0], ["Input common mode to differential output", 31],
        ["Supply to differential output", 0], ["Supply to differential output", 31],
        ["Supply to output common mode", 0], ["Supply to output common mode", 31],
    ]
    assert rows[1][2:] == ["-20", "tt sample 7", "tt, 10 mismatch samples"]
    assert rows[2][2:] == ["-45", "tt sample 7", "tt, 10 mismatch samples"]
    assert rows[5][2:] == ["-4.09", "ss", "tt, ss, ff"]


def test_rejection_section(tmp_path, config):
    run = write_run(tmp_path)
    rows, source = datasheet.rejection(run, config, write_values())
    text = datasheet.rejection_section(run, rows, source)
    print(text)
    assert "whole circuit with all six analog blocks extracted" in text
    assert "(tt, 10 mismatch samples)" in text
    assert f"run {tmp_path}" in text
    assert "| Supply to output common mode | 31 | -4.09 | ss | tt, ss, ff |" in text


def test_rejection_names_a_partial_extraction(tmp_path, config):
    run = write_run(tmp_path, extracted=("fg_core",))
    rows, source = datasheet.rejection(run, config, write_values())
    text = datasheet.rejection_section(run, rows, source)
    assert source == "extracted core"
    assert "whole circuit (extracted core)" in text
    assert "all six" not in text


def test_rejection_missing_sample(tmp_path, config):
    run = write_run(tmp_path)
    values = [value for value in write_values() if value["where"] != "tt sample 4"]
    with pytest.raises(TableError, match="9 values of cm_rejection_code0, expected 10"):
        datasheet.rejection(run, config, values)


def test_rejection_missing_corner(tmp_path, config):
    run = write_run(tmp_path)
    values = [value for value in write_values() if not (value["row"] in CORNER_ROWS and value["where"] == "ff")]
    with pytest.raises(TableError, match="2 values of supply_to_common_mode_code0, expected 3"):
        datasheet.rejection(run, config, values)


def test_rejection_missing_row(tmp_path, config):
    run = write_run(tmp_path)
    config["spec"] = [spec for spec in config["spec"] if spec["name"] != "supply_rejection_code31"]
    with pytest.raises(datasheet.DataError, match="no \\[\\[spec\\]\\] supply_rejection_code31"):
        datasheet.rejection(run, config, write_values())


def test_rejection_missing_bench_run(tmp_path, config):
    (tmp_path / "spec").mkdir()
    run = datasheet.Run(tmp_path)
    with pytest.raises(datasheet.DataError, match="no run with a cells.spice"):
        datasheet.rejection(run, config, write_values())
