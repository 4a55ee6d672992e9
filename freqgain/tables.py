"""Model and sign-off tables"""

import csv
import math
from pathlib import Path
import re

CODES = 32
CODE_COLUMNS = [
    "code", "tap", "units", "vs_mv", "vc_minus_vs_mv", "gds1_us", "af", "gm_us", "rout_kohm",
    "gain_db", "f3db_mhz", "noise_nv", "thermal_nv", "flicker_nv", "hd3_dbc",
]
LAW_COLUMNS = ["range", "first_code", "last_code", "units", "floor_ua", "vs_mv", "v0_mv", "af", "law_error_db"]
DENSITY_COLUMNS = ["freq_hz", "total_nv", "thermal_nv", "flicker_nv"]
MODEL_FIGURES = ["gain_max_db", "gain_error_db", "transistor_gain_max_db"]
RANGE_CODES = (0, 10, 11, 21, 31)
RANGE_FIGURES = [f"vin_code{code}_vppd" for code in RANGE_CODES]
RANGE_COLUMNS = ["code", "vin_vppd", "vout_vppd", "thd_dbc"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
FIGURE_LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*")
GAIN_LINE = re.compile(r"code (\d+) gain (\S+) dB")


class TableError(Exception):
    pass


def _lines(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    return path, path.read_text().splitlines()


def _number(path, number, name, text):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{path}:{number}: {name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise TableError(f"{path}:{number}: {name} is not finite")
    return value


def read_csv(path, columns):
    """Return the rows of a numeric CSV file with exactly these columns, as dicts of floats."""
    path, lines = _lines(path)
    if not lines or [name.strip() for name in lines[0].split(",")] != columns:
        raise TableError(f"{path}:1: header is not {','.join(columns)}")

    # Read the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split(",")
        if len(fields) != len(columns):
            raise TableError(f"{path}:{number}: {len(fields)} fields, expected {len(columns)}")
        rows.append({name: _number(path, number, name, field.strip()) for name, field in zip(columns, fields)})
    if not rows:
        raise TableError(f"{path}: no rows")
    return rows


def read_codes(path):
    """Return the 32 rows of a model's codes.csv, in code order."""
    rows = read_csv(path, CODE_COLUMNS)
    codes = [row["code"] for row in rows]
    if codes != list(range(CODES)):
        raise TableError(f"{path}: codes are not 0 to {CODES - 1} in order")
    for row in rows:
        row["code"] = int(row["code"])
    return rows


def read_laws(path):
    """Return the rows of a model's ranges.csv, the range by its letter and the rest as floats."""
    path, lines = _lines(path)
    if not lines or [name.strip() for name in lines[0].split(",")] != LAW_COLUMNS:
        raise TableError(f"{path}:1: header is not {','.join(LAW_COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(LAW_COLUMNS):
            raise TableError(f"{path}:{number}: {len(fields)} fields, expected {len(LAW_COLUMNS)}")
        row = {"range": fields[0]}
        row.update({name: _number(path, number, name, field) for name, field in zip(LAW_COLUMNS[1:], fields[1:])})
        rows.append(row)
    if not rows:
        raise TableError(f"{path}: no rows")
    return rows


def read_density(path):
    """Return a model's noise_density.csv as a dict of lists, by rising frequency."""
    rows = read_csv(path, DENSITY_COLUMNS)
    frequencies = [row["freq_hz"] for row in rows]
    if len(rows) < 2:
        raise TableError(f"{path}: fewer than two frequencies")
    if frequencies[0] <= 0 or any(after <= before for before, after in zip(frequencies, frequencies[1:])):
        raise TableError(f"{path}: frequencies are not positive and rising")
    return {name: [row[name] for row in rows] for name in DENSITY_COLUMNS}


def read_figures(path, required=MODEL_FIGURES):
    """Return the 'name = value' lines of a figures file, which must hold every required name."""
    path, lines = _lines(path)
    figures = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = FIGURE_LINE.fullmatch(line)
        if not match:
            raise TableError(f"{path}:{number}: not a 'name = value' line: {line.strip()!r}")
        name = match[1]
        if name in figures:
            raise TableError(f"{path}:{number}: {name} given twice")
        figures[name] = _number(path, number, name, match[2])
    if missing := [name for name in required if name not in figures]:
        raise TableError(f"{path}: no {', '.join(missing)}")
    return figures


def read_origin(path):
    """Return what the first comment line of a figures file says of the run that wrote it, or None."""
    path = Path(path)
    if not path.is_file():
        return None
    first = path.read_text().splitlines()[:1]
    if first and first[0].startswith("# "):
        return first[0][2:].strip()
    return None


def read_model(folder, corner):
    """Return the codes, noise density and figures that the model wrote for one corner."""
    folder = Path(folder) / corner
    return {
        "codes": read_codes(folder / "codes.csv"),
        "density": read_density(folder / "noise_density.csv"),
        "figures": read_figures(folder / "figures.txt"),
    }


def read_range(path):
    """Return the levels of a range bench's range.csv by code, each list by rising input."""
    rows = read_csv(path, RANGE_COLUMNS)
    levels = {}
    for row in rows:
        code = row["code"]
        if code not in RANGE_CODES:
            raise TableError(f"{path}: code {code:g} is not one of {', '.join(map(str, RANGE_CODES))}")
        levels.setdefault(int(code), []).append(row)
    if missing := [code for code in RANGE_CODES if code not in levels]:
        raise TableError(f"{path}: no levels at code {', '.join(map(str, missing))}")
    for code, rows in levels.items():
        rows.sort(key=lambda row: row["vin_vppd"])
        inputs = [row["vin_vppd"] for row in rows]
        if len(rows) < 2 or inputs[0] <= 0 or any(after <= before for before, after in zip(inputs, inputs[1:])):
            raise TableError(f"{path}: the inputs at code {code} are not two or more distinct positive levels")
    return levels


def read_values(path):
    """Return the rows of a sign-off values.csv as dicts, with value a float."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or any(name not in reader.fieldnames for name in VALUE_COLUMNS):
            raise TableError(f"{path}:1: header lacks one of {','.join(VALUE_COLUMNS)}")
        rows = []
        for row in reader:
            number = reader.line_num
            if None in row or any(row[name] is None for name in VALUE_COLUMNS):
                raise TableError(f"{path}:{number}: {len(row)} fields, expected {len(reader.fieldnames)}")
            row["value"] = _number(path, number, "value", row["value"])
            rows.append(row)
    return rows


def read_sweep(path):
    """Return the columns of a wrdata file of an AC or noise sweep, frequency first."""
    path, lines = _lines(path)
    lines = [(number, line) for number, line in enumerate(lines, start=1) if line.strip()]
    if not lines:
        raise TableError(f"{path}: empty")
    names = lines[0][1].split()
    if names[0] != "frequency" or len(names) < 2 or len(set(names)) != len(names):
        raise TableError(f"{path}:{lines[0][0]}: header is not a wr_vecnames line starting with frequency")

    # Read the rows
    columns = {name: [] for name in names}
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise TableError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        for name, field in zip(names, fields):
            columns[name].append(_number(path, number, name, field))
    frequency = columns["frequency"]
    if len(frequency) < 2:
        raise TableError(f"{path}: fewer than two frequencies")
    if frequency[0] <= 0 or any(after <= before for before, after in zip(frequency, frequency[1:])):
        raise TableError(f"{path}: frequencies are not positive and rising")
    return columns


def read_code_gains(path):
    """Return the gain of each of the 32 codes from the 'code N gain X dB' lines of an ac run.log."""
    path, lines = _lines(path)
    gains = {}
    for number, line in enumerate(lines, start=1):
        match = GAIN_LINE.fullmatch(line.strip())
        if not match:
            continue
        code = int(match[1])
        if code in gains:
            raise TableError(f"{path}:{number}: code {code} given twice")
        gains[code] = _number(path, number, f"gain of code {code}", match[2])
    if sorted(gains) != list(range(CODES)):
        raise TableError(f"{path}: holds {len(gains)} of the {CODES} code gains")
    return [gains[code] for code in range(CODES)]


def greatest(values, row, count):
    """Return the greatest value of one row of a values.csv and where it was measured; the row must hold count values."""
    found = [value for value in values if value["row"] == row]
    if len(found) != count:
        raise TableError(f"values.csv holds {len(found)} values of {row}, expected {count}")
    if len({value["where"] for value in found}) != count:
        raise TableError(f"values.csv gives {row} twice at one place")
    top = max(found, key=lambda value: value["value"])
    return top["value"], top["where"]


TAP_TABLE = Path(__file__).resolve().parent.parent / "rtl" / "fg_range_map.sv"
TAP_ENTRY = re.compile(r"5'd(\d+):\s+TAP = 5'd(\d+);")
RANGE_FIRST = re.compile(r"localparam logic \[4:0\] RANGE_([BC])_FIRST = 5'd(\d+);")


def read_tap_table(path):
    """Return the code-to-tap table and the first codes of ranges B and C from the RTL of fg_range_map."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    text = path.read_text()
    table = {int(code): int(tap) for code, tap in TAP_ENTRY.findall(text)}
    if sorted(table) != list(range(32)) or sorted(table.values()) != list(range(32)):
        raise TableError(f"{path}: the case table does not map the 32 codes onto the 32 taps")
    bounds = {name: int(code) for name, code in RANGE_FIRST.findall(text)}
    if set(bounds) != {"B", "C"}:
        raise TableError(f"{path}: no RANGE_B_FIRST and RANGE_C_FIRST")
    return table, bounds

