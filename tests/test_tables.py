"""Table reader tests"""

import math

import pytest

from freqgain import tables
from freqgain.tables import TableError


def gain_of(code):
    return -7.0 + 0.875 * code


def write_model(folder, corner="tt"):
    """Write a model folder whose values follow simple formulas of the code and frequency."""
    place = folder / corner
    place.mkdir(parents=True)

    # Write the code table
    lines = [",".join(tables.CODE_COLUMNS)]
    for code in range(32):
        row = [code, code, 1 if code < 11 else 3 if code < 22 else 9, 700.0, 3.8 + 16.6 * code, 80 * code, 0.66, 50 * code, 7.2,
               gain_of(code), 23.0, 40.0 - code, 30.0 - code, 10.0, -60.0 + code / 4]
        lines.append(",".join(f"{value:g}" for value in row))
    (place / "codes.csv").write_text("\n".join(lines) + "\n")

    # Write the noise density
    lines = [",".join(tables.DENSITY_COLUMNS)]
    for exponent in range(3, 10):
        lines.append(f"{10.0**exponent:g},{7 + 100 / exponent:g},7,{100 / exponent:g}")
    (place / "noise_density.csv").write_text("\n".join(lines) + "\n")

    # Write the figures
    text = "# model figures\ngain_max_db = 20.125\n\ngain_error_db = 0.07\ntransistor_gain_max_db = 20.055\n"
    (place / "figures.txt").write_text(text)
    return place


def replace_line(path, index, text):
    lines = path.read_text().splitlines()
    lines[index] = text
    path.write_text("\n".join(lines) + "\n")


# Model files


def test_model_known_answer(tmp_path):
    write_model(tmp_path)
    model = tables.read_model(tmp_path, "tt")
    codes = model["codes"]
    print(f"code 17: {codes[17]}")
    assert [row["code"] for row in codes] == list(range(32))
    assert codes[17]["gain_db"] == pytest.approx(gain_of(17))
    assert codes[0]["vc_minus_vs_mv"] == pytest.approx(3.8)
    assert codes[31]["noise_nv"] == pytest.approx(9.0)
    assert codes[31]["hd3_dbc"] == pytest.approx(-52.25)
    density = model["density"]
    assert density["freq_hz"][0] == pytest.approx(1e3)
    assert density["flicker_nv"][-1] == pytest.approx(100 / 9)
    assert model["figures"] == pytest.approx({"gain_max_db": 20.125, "gain_error_db": 0.07, "transistor_gain_max_db": 20.055})


@pytest.mark.parametrize("name", ["codes.csv", "noise_density.csv", "figures.txt"])
def test_model_missing_file(tmp_path, name):
    place = write_model(tmp_path)
    (place / name).unlink()
    with pytest.raises(TableError, match=name):
        tables.read_model(tmp_path, "tt")


def test_model_missing_corner(tmp_path):
    write_model(tmp_path)
    with pytest.raises(TableError, match="ss"):
        tables.read_model(tmp_path, "ss")


@pytest.mark.parametrize(
    "index, text, message",
    [
        (5, "4,4,1,700,70.2,320,0.66,200,7.2,-3.5,23,36,26,10", "14 fields"),
        (5, "4,4,1,700,70.2,320,0.66,200,7.2,-3.5,23,36,26,10,-59,1", "16 fields"),
        (5, "4,4,1,700,70.2,320,0.66,200,7.2,low,23,36,26,10,-59", "gain_db is not a number"),
        (5, "4,4,1,700,70.2,320,0.66,200,7.2,nan,23,36,26,10,-59", "gain_db is not finite"),
        (5, "5,5,1,700,70.2,320,0.66,200,7.2,-3.5,23,36,26,10,-59", "codes are not 0 to 31"),
        (0, "code,vc_mv,gds1_us,af,gm_us,rout_kohm,gain_db,f3db_mhz,noise_nv,thermal_nv,flicker_nv,hd3_dbc", "header"),
        (32, "", "codes are not 0 to 31"),
    ],
)
def test_codes_garbled(tmp_path, index, text, message):
    place = write_model(tmp_path)
    replace_line(place / "codes.csv", index, text)
    with pytest.raises(TableError, match=message) as error:
        tables.read_codes(place / "codes.csv")
    print(error.value)
    assert "codes.csv" in str(error.value)


@pytest.mark.parametrize(
    "index, text, message",
    [
        (2, "1e4,17,7", "3 fields"),
        (2, "1e4,17,7,ten", "flicker_nv is not a number"),
        (2, "1e2,17,7,10", "rising"),
        (0, "freq_hz,total_nv,thermal_nv", "header"),
    ],
)
def test_density_garbled(tmp_path, index, text, message):
    place = write_model(tmp_path)
    replace_line(place / "noise_density.csv", index, text)
    with pytest.raises(TableError, match=message) as error:
        tables.read_density(place / "noise_density.csv")
    print(error.value)
    assert "noise_density.csv" in str(error.value)


@pytest.mark.parametrize(
    "index, text, message",
    [
        (1, "gain_max_db: 20.125", "not a 'name = value' line"),
        (1, "gain_max_db = 20.1 dB", "not a 'name = value' line"),
        (1, "gain_max_db = high", "not a number"),
        (1, "gain_max = 20.125", "no gain_max_db"),
        (4, "gain_error_db = 0.08", "given twice"),
    ],
)
def test_figures_garbled(tmp_path, index, text, message):
    place = write_model(tmp_path)
    replace_line(place / "figures.txt", index, text)
    with pytest.raises(TableError, match=message) as error:
        tables.read_figures(place / "figures.txt")
    print(error.value)
    assert "figures.txt" in str(error.value)


# Sign-off run files


VALUES = """row,where,value,unit,netlist
gain_max,tt,20.0547,dB,schematic
gain_max,ss,19.9346,dB,schematic
noise,ff,9.54688,nV/rtHz,schematic
"""


def test_values_known_answer(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    rows = tables.read_values(path)
    assert [(row["row"], row["where"]) for row in rows] == [("gain_max", "tt"), ("gain_max", "ss"), ("noise", "ff")]
    assert rows[1]["value"] == pytest.approx(19.9346)
    assert rows[2]["netlist"] == "schematic"


def test_values_columns_by_name(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("netlist,unit,value,where,row\nschematic,dB,-6.9,tt,gain_min\n")
    rows = tables.read_values(path)
    assert rows[0]["row"] == "gain_min" and rows[0]["value"] == pytest.approx(-6.9)


@pytest.mark.parametrize(
    "text, message",
    [
        (VALUES.replace("19.9346", "none"), "not a number"),
        (VALUES.replace("ss,19.9346,dB", "ss,19.9346"), "fields"),
        (VALUES.replace(",netlist", ""), "header"),
    ],
)
def test_values_garbled(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(TableError, match=message):
        tables.read_values(path)


def test_values_missing(tmp_path):
    with pytest.raises(TableError, match="values.csv"):
        tables.read_values(tmp_path / "values.csv")


SWEEP = """ frequency       response
 1.00000000e+05  2.0e+01
 1.00000000e+06  1.9e+01
 1.00000000e+07  1.7e+01
"""


def test_sweep_known_answer(tmp_path):
    path = tmp_path / "response_code31.txt"
    path.write_text(SWEEP)
    columns = tables.read_sweep(path)
    assert list(columns) == ["frequency", "response"]
    assert columns["frequency"][1] == pytest.approx(1e6)
    assert columns["response"][2] == pytest.approx(17.0)


@pytest.mark.parametrize(
    "text, message",
    [
        (SWEEP.replace("frequency", "time"), "header"),
        (SWEEP.replace(" 1.9e+01", ""), "1 fields"),
        (SWEEP.replace("1.9e+01", "1.9e+01x"), "not a number"),
        (SWEEP.replace("1.00000000e+07", "1.00000000e+05"), "rising"),
        ("", "empty"),
    ],
)
def test_sweep_garbled(tmp_path, text, message):
    path = tmp_path / "response_code31.txt"
    path.write_text(text)
    with pytest.raises(TableError, match=message):
        tables.read_sweep(path)


def ac_log(gains):
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for code, gain in gains.items():
        lines += [f"gain                =  {gain:e}", f"code {code} gain {gain:g} dB"]
    return "\n".join(lines + ["gain_max_db = 20"]) + "\n"


def test_code_gains_known_answer(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(ac_log({code: gain_of(code) for code in range(32)}))
    gains = tables.read_code_gains(path)
    assert gains[0] == pytest.approx(-7.0)
    assert gains[31] == pytest.approx(gain_of(31))
    assert gains == sorted(gains)


@pytest.mark.parametrize(
    "gains, message",
    [
        ({code: gain_of(code) for code in range(31)}, "31 of the 32"),
        ({code: gain_of(code) for code in range(32)} | {7: float("nan")}, "not finite"),
    ],
)
def test_code_gains_garbled(tmp_path, gains, message):
    path = tmp_path / "run.log"
    path.write_text(ac_log(gains))
    with pytest.raises(TableError, match=message):
        tables.read_code_gains(path)


def test_code_gains_missing(tmp_path):
    with pytest.raises(TableError, match="run.log"):
        tables.read_code_gains(tmp_path / "run.log")


def test_origin_of_model_figures(tmp_path):
    path = tmp_path / "figures.txt"
    path.write_text("# model bench at tt, run folder build/run\ngain_max_db = 20\n")
    assert tables.read_origin(path) == "model bench at tt, run folder build/run"
    path.write_text("gain_max_db = 20\n")
    assert tables.read_origin(path) is None
    assert tables.read_origin(tmp_path / "missing.txt") is None


# Worst of a reported row


SAMPLES = """row,where,value,unit,netlist
cm_rejection_code31,tt sample 1,-24.9325,dB,schematic
cm_rejection_code31,tt sample 2,-19.4861,dB,schematic
cm_rejection_code31,tt sample 3,-45.2335,dB,schematic
supply_to_common_mode_code31,tt,-4.12817,dB,schematic
"""


def test_greatest_known_answer(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(SAMPLES)
    values = tables.read_values(path)
    worst, where = tables.greatest(values, "cm_rejection_code31", 3)
    print(f"worst {worst} at {where}")
    assert worst == pytest.approx(-19.4861, abs=1e-4)
    assert where == "tt sample 2"
    assert tables.greatest(values, "supply_to_common_mode_code31", 1) == (pytest.approx(-4.12817), "tt")


@pytest.mark.parametrize("order", [(-30.0, -12.5), (-12.5, -30.0)])
def test_greatest_either_order(order):
    values = [{"row": "supply_rejection_code0", "where": f"tt sample {index}", "value": value}
              for index, value in enumerate(order, start=1)]
    worst, where = tables.greatest(values, "supply_rejection_code0", 2)
    assert worst == -12.5
    assert where == f"tt sample {order.index(-12.5) + 1}"


@pytest.mark.parametrize(
    "row, count, message",
    [
        ("cm_rejection_code31", 10, "3 values of cm_rejection_code31, expected 10"),
        ("cm_rejection_code0", 10, "0 values"),
        ("supply_to_common_mode_code31", 3, "1 values"),
    ],
)
def test_greatest_missing(tmp_path, row, count, message):
    path = tmp_path / "values.csv"
    path.write_text(SAMPLES)
    with pytest.raises(TableError, match=message):
        tables.greatest(tables.read_values(path), row, count)


def test_greatest_twice_at_one_place(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(SAMPLES.replace("tt sample 3", "tt sample 1"))
    with pytest.raises(TableError, match="twice"):
        tables.greatest(tables.read_values(path), "cm_rejection_code31", 3)


def test_greatest_garbled(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(SAMPLES.replace("-19.4861", "-19.4861 dB"))
    with pytest.raises(TableError, match="not a number"):
        tables.greatest(tables.read_values(path), "cm_rejection_code31", 3)


# Range levels


def write_range(path, codes=(0, 10, 11, 21, 31), reverse=False):
    """Write a range.csv whose THD rises 2 dB a dB of input from -50 dBc at 0.1 Vppd"""
    lines = [",".join(tables.RANGE_COLUMNS)]
    inputs = [0.05, 0.1, 0.2, 0.4]
    if reverse:
        inputs = inputs[::-1]
    for code in codes:
        for vin in inputs:
            lines.append(f"{code},{vin:g},{(code + 1) * vin:g},{-50 + 40 * math.log10(vin / 0.1):.4f}")
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("reverse", [False, True])
def test_range_known_answer(tmp_path, reverse):
    levels = tables.read_range(write_range(tmp_path / "range.csv", reverse=reverse))
    print({code: [row["vin_vppd"] for row in rows] for code, rows in levels.items()})
    assert sorted(levels) == [0, 10, 11, 21, 31]
    assert [row["vin_vppd"] for row in levels[11]] == [0.05, 0.1, 0.2, 0.4]
    assert levels[11][2]["vout_vppd"] == pytest.approx(2.4)
    assert levels[31][3]["thd_dbc"] == pytest.approx(-50 + 40 * math.log10(4), abs=1e-4)


@pytest.mark.parametrize(
    "codes, extra, message",
    [
        ((0, 10, 11, 21), "", "no levels at code 31"),
        ((0, 10, 11, 21, 31), "5,0.1,0.2,-50", "code 5"),
        ((0, 10, 11, 21, 31), "11,0.1,0.2,-50", "distinct"),
        ((0, 10, 11, 21, 31), "11,0.3,0.2,nan", "not finite"),
        ((0, 10, 11, 21, 31), "11,0.3,-50", "fields"),
    ],
)
def test_range_garbled(tmp_path, codes, extra, message):
    path = write_range(tmp_path / "range.csv", codes)
    if extra:
        path.write_text(path.read_text() + extra + "\n")
    with pytest.raises(TableError, match=message):
        tables.read_range(path)


def test_range_missing(tmp_path):
    with pytest.raises(TableError):
        tables.read_range(tmp_path / "range.csv")
