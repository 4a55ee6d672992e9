"""Datasheet reader tests"""

import importlib.util
import json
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


def write_run(folder, extracted=BLOCKS, benches=("rejection",)):
    """Write a run folder whose bench runs simulated the given extracted blocks."""
    for bench in benches:
        for where in ["tt", "ss", "ff"] + [f"tt_sample_{index}" for index in range(1, 11)]:
            place = folder / "spec" / bench / where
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


# Gain spread over corners, edges and mismatch

SPREAD_BENCHES = ("ac", "ac_edges", "offset")
EDGES = [f"vdd={vdd} cm_offset={offset}" for vdd in (1.71, 1.89) for offset in (-0.025, 0.025)]


def spread_values():
    values = []
    for row, gains in [("gain_min", (-6.75, -10.0, -2.69)), ("gain_max", (19.98, 19.8, 19.87))]:
        values += [{"row": row, "where": corner, "value": gain, "unit": "dB", "netlist": "schematic"}
                   for corner, gain in zip(("tt", "ss", "ff"), gains)]
    for row, base in [("gain_min_edges", -8.0), ("gain_max_edges", 19.5)]:
        values += [{"row": row, "where": f"{corner} {edge}", "value": base + index * 0.5 - corner_index * 2,
                    "unit": "dB", "netlist": "schematic"}
                   for corner_index, corner in enumerate(("tt", "ss", "ff")) for index, edge in enumerate(EDGES)]
    for code, sigma in [(0, 0.73), (16, 0.48), (31, 0.23)]:
        values.append({"row": f"gain_spread_code{code}", "where": "tt, sigma of 10 samples", "value": sigma,
                       "unit": "dB", "netlist": "schematic"})
    return values


def model_corner():
    codes = [{"code": code, "units": 9, "vc_minus_vs_mv": 2.5 + 16.7 * code, "gds1_us": 80.0 + 100.0 * code}
             for code in range(32)]
    return {"codes": codes, "figures": {"k1_ma_v2": 5.0}}


def test_gain_spread_known_answer(tmp_path, config):
    run = write_run(tmp_path, benches=SPREAD_BENCHES)
    spread = datasheet.gain_spread(run, config, spread_values())
    print(spread)
    assert spread["corners"][0] == {"tt": -6.75, "ss": -10.0, "ff": -2.69}
    assert spread["corners"][31] == {"tt": 19.98, "ss": 19.8, "ff": 19.87}
    assert spread["edges"][0] == (-12.0, -6.5)
    assert spread["edges"][31] == (15.5, 21.0)
    assert spread["sigma"] == {0: 0.73, 16: 0.48, 31: 0.23}
    assert spread["samples"] == 10
    assert spread["source"] == "extracted blocks"


def test_gain_spread_missing_sigma(tmp_path, config):
    run = write_run(tmp_path, benches=SPREAD_BENCHES)
    values = [value for value in spread_values() if value["row"] != "gain_spread_code16"]
    with pytest.raises(datasheet.DataError, match="0 values of gain_spread_code16, expected one"):
        datasheet.gain_spread(run, config, values)


def test_gain_spread_missing_corner(tmp_path, config):
    run = write_run(tmp_path, benches=SPREAD_BENCHES)
    values = [value for value in spread_values() if not (value["row"] == "gain_min" and value["where"] == "ss")]
    with pytest.raises(datasheet.DataError, match="0 values of gain_min at ss"):
        datasheet.gain_spread(run, config, values)


def test_gain_spread_mixed_netlists(tmp_path, config):
    run = write_run(tmp_path, benches=("ac", "ac_edges"))
    write_run(tmp_path / "other", extracted=("fg_core",), benches=("offset",))
    (tmp_path / "other" / "spec" / "offset").rename(tmp_path / "spec" / "offset")
    with pytest.raises(datasheet.DataError, match="extracted blocks, extracted core netlists"):
        datasheet.gain_spread(run, config, spread_values())


def test_saturation_margins():
    margins = datasheet.saturation_margins(model_corner())
    assert margins[0] == pytest.approx((2.5, 16.0))
    assert margins[31] == pytest.approx((520.2, 636.0))


def test_saturation_margins_take_the_units_of_each_range():
    model = model_corner()
    for row in model["codes"][:11]:
        row["units"] = 1
    margins = datasheet.saturation_margins(model)
    assert margins[0] == pytest.approx((2.5, 144.0))
    assert margins[31] == pytest.approx((520.2, 636.0))


def test_saturation_margins_need_k1():
    model = model_corner()
    del model["figures"]["k1_ma_v2"]
    with pytest.raises(datasheet.DataError, match="no positive k1_ma_v2"):
        datasheet.saturation_margins(model)


def test_gain_law_text(tmp_path, config):
    run = write_run(tmp_path, benches=SPREAD_BENCHES)
    spread = datasheet.gain_spread(run, config, spread_values())
    text = datasheet.gain_law_text(spread, datasheet.saturation_margins(model_corner()), run, Path("build/model"))
    print(text)
    assert "and 636 mV at code 31 (VC - VS 520 mV) at tt" in text
    assert "19.80 to 19.98 dB over tt, ss and ff" in text
    assert "16 mV at code 0 (VC - VS 2 mV)" in text
    assert "-10.00 dB at ss, -6.75 dB at tt and -2.69 dB at ff" in text
    assert "-12.00 to -6.50 dB with the edges" in text
    assert "Over 10 mismatch samples at tt" in text
    assert "0.73 dB at code 0, 0.48 dB at code 16 and 0.23 dB at code 31" in text
    assert f"run {tmp_path}, with all six analog blocks extracted" in text


# Block areas from their own runs

def write_block_reports(folder, drop=None):
    for index, name in enumerate(BLOCKS):
        figures = {f"{name}.area_um2": 1000.0 * (index + 1), f"{name}.wiring_fF": 100.0}
        figures.pop(drop, None)
        (folder / name).mkdir(parents=True)
        (folder / name / "report.json").write_text(json.dumps({"verdict": "PASS", "figures": figures}))


def test_block_areas(tmp_path):
    write_block_reports(tmp_path)
    areas = datasheet.block_areas(tmp_path)
    assert areas == {name: 1000.0 * (index + 1) for index, name in enumerate(BLOCKS)}


def test_block_areas_missing_figure(tmp_path):
    write_block_reports(tmp_path, drop="fg_dac.area_um2")
    with pytest.raises(datasheet.DataError, match="no figure fg_dac.area_um2"):
        datasheet.block_areas(tmp_path)


def test_block_areas_missing_report(tmp_path):
    with pytest.raises(datasheet.DataError, match="report.json: no such file"):
        datasheet.block_areas(tmp_path)


def test_gain_line_reads_the_benches_include(tmp_path):
    path = tmp_path / "line.spice"
    path.write_text("* line\n.csparam line_code0_db=-6.6\n.csparam line_step_db=0.855\n")
    assert datasheet.gain_line(path) == (-6.6, 0.855)
    path.write_text("* line\n.csparam line_code0_db=-6.6\n")
    with pytest.raises(datasheet.DataError):
        datasheet.gain_line(path)


def range_values(steps=("9.0", "20.0", "23.0")):
    values = []
    for code in datasheet.RANGE_END_CODES:
        values.append({"row": f"range_gain_sigma_code{code}", "where": "tt, sigma of 30 samples", "value": 0.5, "netlist": "schematic"})
    for code in (0, 31):
        values += [{"row": f"range_cm_rejection_code{code}", "where": f"tt sample {index}", "value": 30.0 + index, "netlist": "schematic"}
                   for index in range(1, 31)]
    values += [{"row": "gain_line_edges", "where": f"tt edge {index}", "value": 1.0 + index / 10, "netlist": "schematic"}
               for index in range(12)]
    for corner in datasheet.CORNERS:
        for first in steps:
            for name in ("range_step_settle", "range_step_peak_error", "range_step_common_mode"):
                values.append({"row": name, "where": f"{corner} first={first}", "value": 0.3, "netlist": "schematic"})
    return values


def test_ranges_section_reads_every_figure():
    config = {"spec": [{"name": f"range_gain_sigma_code{code}", "samples": 30} for code in datasheet.RANGE_END_CODES]
              + [{"name": f"range_cm_rejection_code{code}", "samples": 30} for code in (0, 31)]}
    gains = {corner: [-6.6 + 0.855 * code for code in range(32)] for corner in datasheet.CORNERS}
    run = type("FakeRun", (), {"label": "run of test"})()
    text = datasheet.ranges_section(run, range_values(), gains, config)
    assert "| 0 | 31.0 |" in text and "2.10 dB (tt edge 11)" in text and "| ff | 23 to 20 | 0.30 |" in text
    with pytest.raises(datasheet.DataError):
        datasheet.ranges_section(run, range_values(steps=("9.0", "20.0")), gains, config)
