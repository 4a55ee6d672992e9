#!/usr/bin/env python3
"""freqgain datasheet"""

import argparse
import hashlib
import io
import json
import os
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

from freqgain import measure, tables

START = "<!-- results start -->"
END = "<!-- results end -->"
BLOCKS_START = "<!-- blocks start -->"
BLOCKS_END = "<!-- blocks end -->"
BLOCKS = ("fg_core", "fg_dac", "fg_vcbuf", "fg_cmfb", "fg_bias", "fg_testmux")
CONFIG = Path("signoff/freqgain.toml")
CORNERS = ("tt", "ss", "ff")
RESPONSE_CODES = (0, 16, 31)
WAKE_CODES = (31, 16, 0)
RANGE_PLOT_CODES = (0, 11, 21, 31)
RANGE_LIMIT_DBC = -40.0
THD_TONE_HZ = 2e6
WAKE_RELEASE_S = 14e-6
SIZE = (6, 3.6)
DPI = 100
LAYOUT_PIXELS_PER_UM = 6.0
LAYOUT_WIDTH_MAX = 1200
LAYOUT_MARGINS = (70, 20, 50, 45)
LAYOUT_COLOURS = 64
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# Rejection rows by figure, one a code; the greatest transfer is the worst
REJECTION = (
    ("Input common mode to differential output", "cm_rejection_code"),
    ("Supply to differential output", "supply_rejection_code"),
    ("Supply to output common mode", "supply_to_common_mode_code"),
)
REJECTION_CODES = (0, 31)

# Gain rows by code: over corners, at the supply and common-mode edges, and over mismatch
SPREAD_CORNER_ROWS = {0: "gain_min", 31: "gain_max"}
SPREAD_EDGE_ROWS = {0: "gain_min_edges", 31: "gain_max_edges"}
SPREAD_SIGMA_CODES = (0, 16, 31)

# Sources of the command benches
RANGES = (("A", 0, 10, "G1", 1, "on", "+50 mV"), ("B", 11, 21, "G1, G2", 3, "on", "+50 mV"),
          ("C", 22, 31, "G1, G2, G3", 9, "off", "none"))
RANGE_END_CODES = (0, 10, 11, 21, 22, 31)
RANGE_STEPS = ((9, 12), (20, 23), (23, 20))
GAIN_LINE = Path("benches/common/gain_line.spice")
COMMAND_SOURCES = {"model": "model", "logic": "RTL in Icarus", "gates": "gates in Icarus", "flow": "OpenROAD flow",
                   "decoder": "RTL in Icarus", "decoder_flow": "OpenROAD flow"}

# Rows whose status signoff cannot give, by the row's text
# The pd bench takes the decoder's settled table, and with its gates on transistors the row fails at ss, 85 C.
STATUS = {
    "Supply current in power-down at 85 C":
        "missed at ss with the decoder's gates on transistors (37 uA); the figures leave the decoder out",
}


class DataError(Exception):
    pass


def fail(problems):
    for problem in problems:
        print(f"datasheet: {problem}", file=sys.stderr)
    sys.exit(1)


class Run:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.spec = self.folder / "spec"
        if not self.spec.is_dir():
            raise DataError(f"{self.folder}: no sign-off run here (no spec folder); run make signoff first")
        self.commit = None
        self.inputs = {}
        report = self.folder / "report.json"
        if report.is_file():
            try:
                data = json.loads(report.read_text())
            except json.JSONDecodeError as error:
                raise DataError(f"{report}: not JSON ({error})") from None
            self.commit = data.get("commit")
            self.inputs = data.get("inputs", {})
        stamp = self.folder / "commit.txt"
        if self.commit is None and stamp.is_file():
            self.commit = stamp.read_text().strip() or None

    @property
    def label(self):
        return f"run {self.folder}" + (f", commit {self.commit}" if self.commit else "")

    def benches(self):
        return sorted(path.name for path in self.spec.iterdir() if path.is_dir())

    def file(self, bench, corner, name):
        path = self.spec / bench / corner / name
        if not path.is_file():
            raise DataError(f"{path}: no such file; the {bench} bench at {corner} must be rerun with the present deck")
        return path

    def changed_inputs(self):
        """Return the recorded inputs whose present content differs from the run's."""
        changed = []
        for name, digest in self.inputs.items():
            path = Path(name)
            if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
                changed.append(name)
        return changed

    def source(self, bench, netlist="schematic"):
        """Return whether a bench simulated the extracted core, schematics only, or no cell."""
        decks = sorted((self.spec / bench).glob("*/cells.spice"))
        if not decks:
            raise DataError(f"{self.spec / bench}: no run with a cells.spice")
        kinds = set()
        for deck in decks:
            text = deck.read_text()
            extracted = tuple(sorted(set(re.findall(r"^\* (\w+), extracted", text, re.MULTILINE))))
            kinds.add((extracted, bool(re.search(r"^\.subckt ", text, re.MULTILINE | re.IGNORECASE))))
        if len(kinds) != 1:
            raise DataError(f"{self.spec / bench}: its runs simulated different netlists")
        extracted, cells = kinds.pop()
        if bench in COMMAND_SOURCES:
            return COMMAND_SOURCES[bench]
        if netlist == "layout" and extracted:
            return "extracted layout"
        if extracted == tuple(sorted(BLOCKS)):
            return "extracted blocks"
        if extracted == ("fg_core",):
            return "extracted core"
        if extracted:
            return "extracted " + ", ".join(extracted)
        if cells:
            return "schematic"
        raise DataError(f"{self.spec / bench}: simulates no cell, and its source is not known")


# Run data


def load_config(path):
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        inner = load_config(Path(name))
        config["spec"] = config.get("spec", []) + inner.get("spec", [])
    return config


def read_table(path):
    """Return the rows of signoff's table.md as dicts keyed by its header."""
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2:
        raise DataError(f"{path}: no table")

    def cells(line):
        return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]

    header = cells(lines[0])
    for name in ("Row", "Limit", "Status"):
        if name not in header:
            raise DataError(f"{path}:1: no {name} column")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        fields = cells(line)
        if len(fields) != len(header):
            raise DataError(f"{path}:{number}: {len(fields)} cells, expected {len(header)}")
        rows.append(dict(zip(header, fields)))
    return rows


def where_parts(where):
    corner, _, extra = where.partition(" ")
    return corner.rstrip(","), extra.strip()


def conditions(wheres):
    corners = list(dict.fromkeys(where_parts(where)[0] for where in wheres))
    extras = [extra for extra in dict.fromkeys(where_parts(where)[1] for where in wheres) if extra]
    text = ", ".join(corners)
    if extras and all(re.fullmatch(r"sample \d+", extra) for extra in extras):
        return f"{text} ({len(extras)} mismatch samples)"
    if len(extras) == 1:
        return f"{text} ({extras[0].replace('=', ' ')})"
    if extras:
        settings = {}
        for extra in extras:
            for pair in extra.split():
                name, _, value = pair.partition("=")
                settings.setdefault(name, []).append(value)
        words = [f"{name} {' and '.join(dict.fromkeys(values))}" for name, values in settings.items()]
        return f"{text} ({', '.join(words)})"
    return text


def number(value):
    return f"{value:.4g}"


def results(run, config):
    """Return the rows of the results table, from the run's table.md and values.csv."""
    table = read_table(run.spec / "table.md")
    values = tables.read_values(run.spec / "values.csv")
    specs = {(spec.get("about") or spec["name"]): spec for spec in config.get("spec", [])}
    rows = []
    for line in table:
        spec = specs.get(line["Row"])
        if spec is None:
            raise DataError(f"{run.spec / 'table.md'}: row {line['Row']!r} is in no [[spec]] of {CONFIG}")
        measured = [value for value in values if value["row"] == spec["name"]]
        row = {"about": line["Row"], "limit": line["Limit"], "unit": spec.get("unit", ""),
               "status": STATUS.get(line["Row"], line["Status"]), "least": "", "typical": "", "greatest": "", "over": "", "source": ""}
        if measured:
            numbers = [value["value"] for value in measured]
            typical = [value["value"] for value in measured if where_parts(value["where"])[0] == "tt"]
            row["least"], row["greatest"] = number(min(numbers)), number(max(numbers))
            if len(typical) == 1:
                row["typical"] = number(typical[0])
            elif typical:
                row["typical"] = f"{number(min(typical))} to {number(max(typical))}"
            row["over"] = conditions([value["where"] for value in measured])
            netlists = {value["netlist"] for value in measured}
            if len(netlists) != 1:
                raise DataError(f"{run.spec / 'values.csv'}: {spec['name']} has values on {', '.join(sorted(netlists))} netlists")
            row["source"] = run.source(spec["figure"].split(".")[0], netlists.pop())
        rows.append(row)
    return rows, values


def rejection(run, config, values):
    """Return the rejection table's rows, with the worst of each row over its samples or corners, and its netlist."""
    specs = {spec["name"]: spec for spec in config.get("spec", [])}
    rows, netlists = [], set()
    for figure, prefix in REJECTION:
        for code in REJECTION_CODES:
            name = f"{prefix}{code}"
            spec = specs.get(name)
            if spec is None:
                raise DataError(f"{CONFIG}: no [[spec]] {name}")
            samples = spec.get("samples")
            worst, where = tables.greatest(values, name, samples or len(CORNERS))
            over = f"tt, {samples} mismatch samples" if samples else ", ".join(CORNERS)
            rows.append([figure, code, number(worst), where, over])
            netlists |= {value["netlist"] for value in values if value["row"] == name}
    if len(netlists) != 1:
        raise DataError(f"values.csv: the rejection rows have values on {', '.join(sorted(netlists))} netlists")
    return rows, run.source("rejection", netlists.pop())


def gain_spread(run, config, values):
    """Return the gain at codes 0 and 31 over corners and edges, its sigma over mismatch, and their netlist."""
    specs = {spec["name"]: spec for spec in config.get("spec", [])}
    spread = {"corners": {}, "edges": {}, "sigma": {}}
    for code, name in SPREAD_CORNER_ROWS.items():
        spread["corners"][code] = {corner: figure_value(values, name, corner) for corner in CORNERS}
    for code, name in SPREAD_EDGE_ROWS.items():
        found = [value["value"] for value in values if value["row"] == name]
        if not found:
            raise DataError(f"values.csv holds no value of {name}")
        spread["edges"][code] = (min(found), max(found))

    # Take each sigma with its sample count
    samples = set()
    names = list(SPREAD_CORNER_ROWS.values()) + list(SPREAD_EDGE_ROWS.values())
    for code in SPREAD_SIGMA_CODES:
        name = f"gain_spread_code{code}"
        spec = specs.get(name)
        if spec is None or spec.get("statistic") != "sigma" or not spec.get("samples"):
            raise DataError(f"{CONFIG}: no [[spec]] {name} with statistic sigma and a sample count")
        found = [value["value"] for value in values if value["row"] == name]
        if len(found) != 1:
            raise DataError(f"values.csv holds {len(found)} values of {name}, expected one")
        spread["sigma"][code] = found[0]
        samples.add(spec["samples"])
        names.append(name)
    if len(samples) != 1:
        raise DataError(f"{CONFIG}: the gain_spread rows take {', '.join(map(str, sorted(samples)))} samples, expected one count")
    spread["samples"] = samples.pop()

    # Name the netlist, which must be one for every row used
    sources = set()
    for name in names:
        bench = specs[name]["figure"].split(".")[0]
        for netlist in {value["netlist"] for value in values if value["row"] == name}:
            sources.add(run.source(bench, netlist))
    if len(sources) != 1:
        raise DataError(f"the gain rows come from {', '.join(sorted(sources))} netlists, expected one")
    spread["source"] = sources.pop()
    return spread


def saturation_margins(model, codes=(0, 31)):
    """Return VC - VS and M1's margin from the edge of saturation (gds1/K1), in mV, from one corner's model.

    k1_ma_v2 holds every unit of M1, so each code's K1 is the share of the units that its range turns on.
    """
    k1 = model["figures"].get("k1_ma_v2")
    if k1 is None or k1 <= 0:
        raise DataError("the model's figures hold no positive k1_ma_v2; run make model")
    rows = model["codes"]
    full = max(row["units"] for row in rows)
    return {code: (rows[code]["vc_minus_vs_mv"], rows[code]["gds1_us"] / (k1 * rows[code]["units"] / full))
            for code in codes}


def gain_law_text(spread, margins, run, model_folder):
    corners, edges, sigma = spread["corners"], spread["edges"], spread["sigma"]
    netlist = "with all six analog blocks extracted" if spread["source"] == "extracted blocks" else f"({spread['source']})"
    (drive_low, margin_low), (drive_high, margin_high) = margins[0], margins[31]
    return (
        "The gain follows M1's margin from the edge of saturation (gds1/K1 in the model), which is VC - VS plus a "
        "residue set by the thresholds of M1 and M2, by the follower's current and by the follower source voltage "
        "that VCMI sets. The ranges keep that margin large at every code, "
        f"{margin_low:.0f} mV at code 0 (VC - VS {drive_low:.0f} mV) and {margin_high:.0f} mV at code 31 "
        f"(VC - VS {drive_high:.0f} mV) at tt, so the ratio of like devices and resistors sets most of the gain. "
        "The residue still moves with process, temperature and the driver's common mode, most at the bottom of each "
        f"range. Code 31 spans {min(corners[31].values()):.2f} to {max(corners[31].values()):.2f} dB over tt, ss and ff, "
        f"and {edges[31][0]:.2f} to {edges[31][1]:.2f} dB with the supply and common-mode edges. Code 0 gives "
        f"{corners[0]['ss']:.2f} dB at ss, {corners[0]['tt']:.2f} dB at tt and {corners[0]['ff']:.2f} dB at ff, and "
        f"{edges[0][0]:.2f} to {edges[0][1]:.2f} dB with the edges. Over {spread['samples']} mismatch samples at tt, "
        f"the standard deviation of the gain is {sigma[0]:.2f} dB at code 0, {sigma[16]:.2f} dB at code 16 and "
        f"{sigma[31]:.2f} dB at code 31 (30 samples at the ends of the ranges are in Gain ranges). The gains come from "
        f"the sign-off {run.label}, {netlist}, and the margins from the model's tables in `{model_folder}`."
    )

def gain_line(path=GAIN_LINE):
    """Return the code-0 gain and the step of the stated gain line, from the benches' include."""
    found = dict(re.findall(r"^\.csparam (\w+)=(\S+)\s*$", path.read_text(), re.MULTILINE))
    if set(found) != {"line_code0_db", "line_step_db"}:
        raise DataError(f"{path}: expected .csparam lines for line_code0_db and line_step_db")
    return float(found["line_code0_db"]), float(found["line_step_db"])


def values_of(values, name, count=None):
    found = [value for value in values if value["row"] == name]
    if not found or (count is not None and len(found) != count):
        raise DataError(f"values.csv holds {len(found)} values of {name}, expected {count or 'some'}")
    return found


def ranges_section(run, values, gains, config):
    """Return the datasheet's section on the gain ranges, from the run's values and the ac bench's gains."""
    specs = {spec["name"]: spec for spec in config.get("spec", [])}
    line_zero, line_step = gain_line()
    range_table = markdown_table(
        ["Range", "Codes", "Gate groups on", "Units of M1", "Current floor", "VCMI lift"],
        [[name, f"{first} to {last}", groups, units, floor, lift] for name, first, last, groups, units, floor, lift in RANGES])

    # Gain at the ends of the ranges and the steps across them
    end_rows = []
    for corner in CORNERS:
        row = [corner] + [f"{gains[corner][code]:.2f}" for code in RANGE_END_CODES]
        row += [f"{gains[corner][11] - gains[corner][10]:.2f}", f"{gains[corner][22] - gains[corner][21]:.2f}"]
        row.append(f"{max(abs(gains[corner][code] - line_zero - line_step * code) for code in range(32)):.2f}")
        end_rows.append(row)
    end_table = markdown_table(["Corner"] + [f"Code {code} (dB)" for code in RANGE_END_CODES]
                               + ["Step 10 to 11 (dB)", "Step 21 to 22 (dB)", "Largest distance from the line (dB)"], end_rows)
    edges = values_of(values, "gain_line_edges", 12)
    worst_edge = max(edges, key=lambda value: value["value"])

    # Matching over mismatch samples
    samples = specs["range_gain_sigma_code0"]["samples"]
    sigma_rows = [[code, f"{values_of(values, f'range_gain_sigma_code{code}', 1)[0]['value']:.2f}"]
                  for code in RANGE_END_CODES]
    rejection_rows = []
    for code in (0, 31):
        name = f"range_cm_rejection_code{code}"
        found = values_of(values, name, specs[name]["samples"])
        rejection_rows.append([code, f"{min(value['value'] for value in found):.1f}"])

    # Code steps across a boundary while amplifying
    step_rows = []
    for corner in CORNERS:
        for first, last in RANGE_STEPS:
            row = [corner, f"{first} to {last}"]
            for name, digits in (("range_step_settle", 2), ("range_step_peak_error", 1), ("range_step_common_mode", 0)):
                found = [value["value"] for value in values_of(values, name)
                         if value["where"].split()[0] == corner and f"first={first}" in re.sub(r"\.0\b", "", value["where"])]
                if len(found) != 1:
                    raise DataError(f"values.csv holds {len(found)} values of {name} at {corner}, first={first}, expected one")
                row.append(f"{found[0]:.{digits}f}")
            step_rows.append(row)

    return f"""## Gain ranges

M1 is built from nine matched units in three gate groups, and each third of the codes turns on more of them, so that the low codes keep M1 far from the edge of saturation. The ranges differ by the count of identical units (9.5 dB), and each code has its own tap on the string, set at its range's own branch and follower current.

{range_table}

The stated gain line is {line_zero:.1f} dB at code 0 rising {line_step:.3f} dB a code. The gains at the ends of the ranges come from the ac bench of the sign-off {run.label}, as do the steps across the two boundaries and the largest distance of any of the 32 codes from the line. With the supply and common-mode edges (codes 0, 10, 11, 21, 22 and 31 only), the largest distance from the line is {worst_edge['value']:.2f} dB ({worst_edge['where']}).

{end_table}

The gain spread over {samples} fixed-seed mismatch samples at tt, standard deviation, and the rejection of the input common mode (the gain of the code over the gain from input common mode to differential output, worst sample), from the gain_spread bench of the same run:

{markdown_table(["Code", "Gain sigma (dB)"], sigma_rows)}

{markdown_table(["Code", "Common-mode rejection, worst sample (dB)"], rejection_rows)}

A code step across a range boundary switches a gate group and moves VC by about 0.2 V. The range_step bench steps the code under a 1 MHz tone with 1 ns between its bits, through the decoder on transistors, and compares the output point by point with the settled tone. The table gives the time until the gain stays within 0.1 dB of its final value, the largest gain error and the largest excursion of the output common mode, from the same run.

{markdown_table(["Corner", "Step", "Within 0.1 dB after (us)", "Largest gain error (dB)", "Output common-mode excursion (mV)"], step_rows)}"""


def figure_value(values, name, corner="tt"):
    found = [value["value"] for value in values if value["row"] == name and value["where"] == corner]
    if len(found) != 1:
        raise DataError(f"values.csv holds {len(found)} values of {name} at {corner}, expected one")
    return found[0]


def printed_figure(path, name):
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", path.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise DataError(f"{path}: {len(found)} lines '{name} = ...', expected one")
    return float(found[0])


def bench_data(run):
    """Read every bench output that the plots need, and check it against the printed figures."""
    data = {"gains": {}, "responses": {}}
    for corner in CORNERS:
        data["gains"][corner] = tables.read_code_gains(run.file("ac", corner, "run.log"))
    for code in RESPONSE_CODES:
        data["responses"][code] = tables.read_sweep(run.file("ac", "tt", f"response_code{code}.txt"))

    # Check the noise density against the printed figure
    density = tables.read_sweep(run.file("noise", "tt", "noise_density.txt"))
    if "vn_density" not in density:
        raise DataError(f"{run.file('noise', 'tt', 'noise_density.txt')}: no vn_density column")
    vn_nv = printed_figure(run.file("noise", "tt", "run.log"), "vn_nv")
    at_1mhz = 1e9 * np.interp(6.0, np.log10(density["frequency"]), density["vn_density"])
    if abs(at_1mhz / vn_nv - 1) > 1e-3:
        raise DataError(f"noise density at 1 MHz is {at_1mhz:.4g} nV/rtHz, but the bench printed vn_nv = {vn_nv}")
    data["density"], data["vn_nv"] = density, vn_nv

    # Check the spectrum against the printed THD
    thd = measure.read_wrdata(run.file("thd", "tt", "thd.txt"))
    if "vout" not in thd:
        raise DataError(f"{run.file('thd', 'tt', 'thd.txt')}: no vout column")
    settle = (thd["time"][0] + thd["time"][-1]) / 2
    thd_dbc, _ = measure.thd(thd["time"], thd["vout"], THD_TONE_HZ, settle)
    printed = printed_figure(run.file("thd", "tt", "post.log"), "thd_dbc")
    if abs(thd_dbc - printed) > 0.01:
        raise DataError(f"THD from thd.txt is {thd_dbc:.3f} dBc, but the bench printed thd_dbc = {printed}")
    data["thd"], data["thd_settle"], data["thd_dbc"] = thd, settle, thd_dbc
    data["thd_cycles"] = measure.whole_cycles(thd["time"], THD_TONE_HZ, settle)[1]

    data["wake"] = measure.read_wrdata(run.file("wake", "tt", "wake.txt"))
    for code in WAKE_CODES:
        if f"vout{code}" not in data["wake"]:
            raise DataError(f"{run.file('wake', 'tt', 'wake.txt')}: no vout{code} column")
    data["sources"] = {bench: run.source(bench) for bench in ("ac", "noise", "thd", "wake")}
    return data


def input_figure(values, code, corner):
    """Return the input range of a code at a corner, from its own row or from its corners' row."""
    for name in (f"input_range_code{code}", f"input_range_code{code}_corners"):
        found = [value["value"] for value in values if value["row"] == name and value["where"] == corner]
        if len(found) == 1:
            return found[0]
    raise DataError(f"values.csv holds no single value of input_range_code{code} at {corner}")


def range_data(result_run, bench_run, values):
    """Read the range bench's figures from the result run and its levels at tt from the bench run."""
    data = {"inputs": {}, "outputs": {}}
    for corner in CORNERS:
        data["inputs"][corner] = {code: input_figure(values, code, corner) for code in tables.RANGE_CODES}
    log = result_run.file("range", "tt", "command.log")
    data["outputs"] = {code: printed_figure(log, f"vout_code{code}_vppd") for code in tables.RANGE_CODES}

    # Check the levels against the printed figures
    levels = tables.read_range(bench_run.file("range", "tt", "range.csv"))
    printed = bench_run.file("range", "tt", "command.log")
    for code, rows in levels.items():
        found = measure.crossing([row["vin_vppd"] for row in rows], [row["thd_dbc"] for row in rows], RANGE_LIMIT_DBC)
        figure = printed_figure(printed, f"vin_code{code}_vppd")
        if abs(found / figure - 1) > 1e-3:
            raise DataError(f"range.csv gives {found:.5g} Vppd at code {code}, but the bench printed vin_code{code}_vppd = {figure}")
    data["levels"] = levels
    data["source"] = result_run.source("range")
    data["plot_source"] = bench_run.source("range")
    return data


def read_models(folder):
    models, problems = {}, []
    for corner in CORNERS:
        try:
            models[corner] = tables.read_model(folder, corner)
        except tables.TableError as error:
            problems.append(f"{error}; run make model")
            continue
        if missing := [name for name in tables.RANGE_FIGURES if name not in models[corner]["figures"]]:
            problems.append(f"{folder / corner / 'figures.txt'}: no {', '.join(missing)}; run make model")
    return models, problems


# Plots


def start_plot():
    return plt.subplots(figsize=SIZE, dpi=DPI)


def finish_plot(figure, axes, title, run, target):
    axes.set_title(f"{title}\n{run.label}", fontsize=9)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)
    print(f"datasheet: wrote {target}")


def plot_gain(data, run, target):
    figure, axes = start_plot()
    for corner in CORNERS:
        axes.plot(range(32), data["gains"][corner], marker=".", label=corner)
    axes.axhline(18, color="grey", linestyle=":")
    axes.axhline(0, color="grey", linestyle=":")
    axes.set_xlabel("gain code")
    axes.set_ylabel("gain at 1 MHz (dB)")
    axes.legend()
    finish_plot(figure, axes, f"Gain against code, {data['sources']['ac']}", run, target)


def plot_response(data, run, target):
    figure, axes = start_plot()
    for code in reversed(RESPONSE_CODES):
        response = data["responses"][code]
        axes.semilogx(response["frequency"], response["response"], label=f"code {code}")
    axes.set_xlim(1e5, 1e9)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential gain (dB)")
    axes.legend(loc="lower left")
    finish_plot(figure, axes, f"Frequency response at tt, {data['sources']['ac']}", run, target)


def plot_noise(data, run, model, model_folder, target):
    figure, axes = start_plot()
    density = data["density"]
    axes.loglog(density["frequency"], 1e9 * np.array(density["vn_density"]), label=f"{data['sources']['noise']}, .noise")
    axes.plot([1e6], [data["vn_nv"]], "o", color="C0", label=f"{data['vn_nv']:.2f} nV/rtHz at 1 MHz")
    if model is not None:
        axes.loglog(model["freq_hz"], model["total_nv"], "--", color="C1", label=f"model ({model_folder}/tt)")
        axes.loglog(model["freq_hz"], model["thermal_nv"], ":", color="C1", linewidth=0.8, label="model thermal")
        axes.loglog(model["freq_hz"], model["flicker_nv"], "-.", color="C1", linewidth=0.8, label="model 1/f")
    axes.set_ylim(bottom=0.5e9 * min(density["vn_density"]))
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    axes.legend(fontsize=8)
    finish_plot(figure, axes, "Input-referred noise at tt, code 31", run, target)


def plot_thd(data, run, target, points_per_cycle=64):
    thd = data["thd"]

    # Resample whole cycles as the THD measurement does
    start, cycles = measure.whole_cycles(thd["time"], THD_TONE_HZ, data["thd_settle"])
    points = cycles * points_per_cycle
    samples = measure.resample(thd["time"], thd["vout"], start, start + cycles / THD_TONE_HZ, points)
    spectrum = np.abs(np.fft.rfft(samples)) / points
    frequency = np.arange(len(spectrum)) * THD_TONE_HZ / cycles
    level = 20 * np.log10(np.maximum(spectrum, 1e-30) / spectrum[cycles])

    figure, axes = start_plot()
    inside = frequency <= 10.5 * THD_TONE_HZ
    axes.vlines(frequency[inside] / 1e6, -200, level[inside], linewidth=1.5)
    axes.set_ylim(max(-160, level[inside][1:].min() - 10), 5)
    axes.set_xlim(-0.5, 10.5 * THD_TONE_HZ / 1e6)
    axes.set_xlabel(f"frequency (MHz), {cycles} whole cycles of the 2 MHz tone, rectangular window")
    axes.set_ylabel("level (dBc)")
    axes.text(0.98, 0.92, f"THD {data['thd_dbc']:.1f} dBc at 0.5 Vppd", transform=axes.transAxes, ha="right")
    finish_plot(figure, axes, f"Output spectrum at tt, code 31, {data['sources']['thd']}", run, target)


def plot_wake(data, run, target):
    wake = data["wake"]
    figure, axes = start_plot()
    for code in WAKE_CODES:
        axes.plot(wake["time"] * 1e6, wake[f"vout{code}"] * 1e3, linewidth=0.6, label=f"code {code}")
    axes.axvline(WAKE_RELEASE_S * 1e6, color="grey", linestyle=":")
    axes.set_xlim(12, 18)
    axes.set_xlabel("time (us), power-down released at 14 us")
    axes.set_ylabel("differential output (mV)")
    axes.legend(loc="lower left")
    finish_plot(figure, axes, f"Wake-up at tt, {data['sources']['wake']}", run, target)


def plot_range(input_range, run, target):
    figure, axes = start_plot()
    for code in RANGE_PLOT_CODES:
        rows = input_range["levels"][code]
        line, = axes.semilogx([row["vin_vppd"] for row in rows], [row["thd_dbc"] for row in rows], marker=".",
                              label=f"code {code}")
        axes.plot([input_range["inputs"]["tt"][code]], [RANGE_LIMIT_DBC], "o", color=line.get_color(), fillstyle="none")
    axes.axhline(RANGE_LIMIT_DBC, color="grey", linestyle=":")
    axes.set_xlabel("differential input at 2 MHz (Vppd)")
    axes.set_ylabel("THD (dBc)")
    axes.legend(loc="upper left")
    finish_plot(figure, axes, f"THD against input at tt, {input_range['plot_source']}", run, target)


def render_layout(gds, name):
    """Return a block's layout as an RGBA array, at most LAYOUT_WIDTH_MAX pixels wide, and its box in um"""
    try:
        from klayout import db, lay
    except ImportError:
        raise DataError("the klayout Python module is needed to draw the layouts") from None
    if not gds.is_file():
        raise DataError(f"{gds}: no such file; run make gds")
    if not LAYER_PROPERTIES.is_file():
        raise DataError(f"{LAYER_PROPERTIES}: no such file; the kit's layer properties are needed to draw the layouts")
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    if cell is None:
        raise DataError(f"{gds}: no cell {name}")
    box = cell.dbbox()
    scale = min(LAYOUT_PIXELS_PER_UM, LAYOUT_WIDTH_MAX / box.width())

    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_box(box)
    pixels = view.get_pixels_with_options(round(box.width() * scale), round(box.height() * scale))
    return plt.imread(io.BytesIO(pixels.to_png_data()), format="png"), box


def plot_layout(gds, name, area, area_run, target):
    image, box = render_layout(gds, name)
    height, width = image.shape[:2]
    left, right, bottom, top = LAYOUT_MARGINS
    size = (width + left + right, height + bottom + top)
    figure = plt.figure(figsize=(size[0] / DPI, size[1] / DPI), dpi=DPI)
    axes = figure.add_axes([left / size[0], bottom / size[1], width / size[0], height / size[1]])
    axes.imshow(image, extent=(0, box.width(), 0, box.height()), interpolation="none")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{name}, {area:.0f} um2\n{gds}, area from {area_run.label}", fontsize=9)

    # Save with a small palette, because a layout has few colours and a full-colour PNG is several times larger
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    Image.open(buffer).convert("RGB").quantize(colors=LAYOUT_COLOURS).save(target, optimize=True)
    print(f"datasheet: wrote {target}")


def block_report(folder, name):
    report = Path(folder) / name / "report.json"
    if not report.is_file():
        raise DataError(f"{report}: no such file; run make layout or make signoff")
    try:
        return report, json.loads(report.read_text())
    except json.JSONDecodeError as error:
        raise DataError(f"{report}: not JSON ({error})") from None


def block_figure(report, data, name):
    figures = data.get("figures", {})
    if name not in figures:
        raise DataError(f"{report}: no figure {name}")
    return figures[name]


def block_areas(folder):
    areas = {}
    for name in BLOCKS:
        report, data = block_report(folder, name)
        areas[name] = block_figure(report, data, f"{name}.area_um2")
    return areas


def block_status(folder):
    """Rows of the README's block table, from each block's own sign-off run"""
    rows = []
    for name in BLOCKS:
        report, data = block_report(folder, name)
        checks = data.get("checks", {})
        row = [name]
        for check in ("drc", "lvs", "pex"):
            items = [item for item in checks.get(check, {}).get("items", []) if item.get("name") == name]
            if len(items) != 1:
                raise DataError(f"{report}: no {check} item for {name}")
            row.append(items[0]["status"])
        for figure in (f"{name}.area_um2", f"{name}.wiring_fF"):
            row.append(f"{block_figure(report, data, figure):.0f}")
        verdict = data.get("verdict")
        if verdict is None:
            raise DataError(f"{report}: no verdict")
        row.append(f"SIGNOFF {verdict}")
        rows.append(row)
    return rows


# Datasheet text


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def block_diagram(readme):
    match = re.search(r"^```\n(.*?)^```$", readme, re.MULTILINE | re.DOTALL)
    if not match:
        raise DataError("README.md has no block diagram")
    return f"```\n{match[1]}```"


def run_rows(result_run, bench_run, model_folder):
    used = "results table"
    if bench_run.folder == result_run.folder:
        used += ", plots and transistor gain per code"
    rows = [[f"`{result_run.folder}`", result_run.commit or "not recorded", used]]
    if bench_run.folder != result_run.folder:
        rows.append([f"`{bench_run.folder}`", bench_run.commit or "not recorded",
                     f"plots of the {', '.join(bench_run.benches())} benches and transistor gain per code"])
    origin = tables.read_origin(Path(model_folder) / "tt" / "figures.txt")
    rows.append([f"`{model_folder}`", origin or "not recorded", "model tables and the model's noise curve"])
    return rows


def code_tables(models, gains):
    gain_rows, noise_rows = [], []
    for code in range(32):
        typical = models["tt"]["codes"][code]
        gain_rows.append([
            code, f"{typical['vc_minus_vs_mv']:.1f}", f"{typical['gain_db']:.2f}", f"{gains[code]:.2f}",
            f"{typical['gain_db'] - gains[code]:+.2f}",
            f"{models['ss']['codes'][code]['gain_db']:.2f}", f"{models['ff']['codes'][code]['gain_db']:.2f}",
        ])
        noise_rows.append([
            code, f"{typical['noise_nv']:.2f}", f"{typical['thermal_nv']:.2f}", f"{typical['flicker_nv']:.2f}",
            f"{models['ss']['codes'][code]['noise_nv']:.2f}", f"{models['ff']['codes'][code]['noise_nv']:.2f}",
            f"{typical['f3db_mhz']:.1f}", f"{typical['hd3_dbc']:.1f}",
        ])
    return gain_rows, noise_rows


def agreement_rows(models, values):
    rows = []
    for corner in CORNERS:
        figures = models[corner]["figures"]
        rows.append([
            corner, f"{figures['gain_max_db']:.2f}", f"{figures['transistor_gain_max_db']:.2f}",
            f"{figures['gain_error_db']:.3f}", f"{figure_value(values, 'gain_max', corner):.2f}",
        ])
    return rows


def range_rows(input_range, gains):
    rows = []
    for code in tables.RANGE_CODES:
        inputs = input_range["inputs"]
        rows.append([code, f"{gains[code]:.1f}", *(f"{inputs[corner][code]:#.3g}" for corner in CORNERS),
                     f"{input_range['outputs'][code]:#.3g}"])
    return rows


def range_model_rows(input_range, models):
    rows = []
    for code in tables.RANGE_CODES:
        row = [code]
        for corner in CORNERS:
            row += [f"{input_range['inputs'][corner][code]:#.3g}", f"{models[corner]['figures'][f'vin_code{code}_vppd']:#.3g}"]
        rows.append(row)
    return rows


PINS = [
    ["VDD, VSS", "supply", "one supply for the analog blocks and the logic", "1.71 to 1.89 V"],
    ["INP, INN", "analog in", "differential input", "50 ohm source each, common mode within 25 mV of VCMI, following it with a lag of at most 20 ns"],
    ["OUTP, OUTN", "analog out", "differential output, common mode VDD/2", "1 pF load each"],
    ["VCMI", "analog out", "input common-mode reference for the driving stage, valid while PD is low", "at most 2 pF"],
    ["GAIN[4:0]", "digital in", "gain code, 0 lowest, used while TEST_EN is low", ""],
    ["PD", "digital in", "power-down, active high, used while TEST_EN is low", ""],
    ["TEST_EN", "digital in", "test mode, active high", ""],
    ["TCLK", "digital in", "test clock, needed only in test mode", "20 MHz"],
    ["RST_N", "digital in", "sequencer reset, active low", ""],
    ["TSEL[1:0]", "digital in", "test-bus select, latched when test mode starts", ""],
    ["STROBE", "digital out", "one pulse a test step", ""],
    ["ATB", "analog inout", "analog test bus", "up to 50 pF"],
]

SEQUENCE = [
    ["TEST_EN rises", "2 to 3", "GAIN pins", "PD pin", "low", "A two-flop synchroniser on TCLK delays entry. TSEL is latched at entry."],
    ["Wake wait", "64", "0", "low", "low", "The amplifier powers up at code 0, whatever PD is."],
    ["Step n, for n from 0 to 31", "16 each", "n", "low", "high in the last 4 cycles", "Sample the output while STROBE is high."],
    ["Hold", "until TEST_EN falls", "31", "low", "low", ""],
    ["TEST_EN falls", "none", "GAIN pins", "PD pin", "low", "Every flop clears at once, with no TCLK, and the test bus is released."],
]

MONITORS = [
    ["0", "VC, the control voltage on the gates of M1"],
    ["1", "VS, the sensed input common mode"],
    ["2", "VMID, the midpoint of the output loads"],
    ["3", "a copy of the bias current, from a mirrored diode"],
]


def rejection_section(run, rows, source):
    table = markdown_table(["Figure", "Code", "Worst (dB)", "Where", "Over"], rows)
    netlist = "with all six analog blocks extracted" if source == "extracted blocks" else f"({source})"
    mismatch = ", ".join(dict.fromkeys(row[4] for row in rows if "mismatch" in row[4]))
    return f"""### Rejection

The rejection testbench drives an AC signal at 1 MHz onto both inputs at the driver's output, which moves the input common mode, or in series with VDD. The differential output and the output common mode are read at codes 0 and 31, each code from its own operating point. The table gives the worst of each figure, which is the greatest (least negative) transfer. The transfers to the differential output come from mismatch ({mismatch}), because without mismatch the two branches nearly cancel. The supply reaches the output common mode at every corner, because the output common mode is held at VDD/2. These figures come from the whole circuit {netlist}, in the sign-off {run.label}.

{table}"""


def datasheet(result_run, bench_run, rows, values, data, input_range, models, model_folder, diagram, rejection_rows,
              rejection_source, spread, ranges):
    gain_min = figure_value(values, "gain_min")
    gain_max = figure_value(values, "gain_max")
    step = (gain_max - gain_min) / 31
    wake = max(value["value"] for value in values if value["row"] == "wake")
    bench_name = bench_run.label
    noise_typical = figure_value(values, "noise")
    gain_rows, noise_rows = code_tables(models, data["gains"]["tt"])
    model_top = models["tt"]["codes"][31]
    gain_law = gain_law_text(spread, saturation_margins(models["tt"]), result_run, model_folder)
    result_table = markdown_table(
        ["Parameter", "Min", "Typ (tt)", "Max", "Limit", "Unit", "Over", "Netlist", "Status"],
        [[row["about"], row["least"], row["typical"], row["greatest"], row["limit"], row["unit"], row["over"],
          row["source"], row["status"]] for row in rows],
    )
    plots = [
        ("gain_vs_code.png", "Gain against code", f"Gain at 1 MHz against code at tt, ss and ff, from the ac bench ({data['sources']['ac']}, {bench_name})."),
        ("response_tt.png", "Frequency response", f"Differential gain from 100 kHz to 1 GHz at codes 0, 16 and 31, tt ({data['sources']['ac']}, {bench_name})."),
        ("noise_tt.png", "Input-referred noise", f"Input-referred noise density at code 31, tt, from .noise ({data['sources']['noise']}, {bench_name}), with the model's curve ({model_folder}/tt)."),
        ("thd_spectrum_tt.png", "Output spectrum", f"Output spectrum of the THD transient at code 31 and 0.5 Vppd, tt ({data['sources']['thd']}, {bench_name})."),
        ("thd_vs_input_tt.png", "THD against input", f"THD at 2 MHz against the differential input at codes 0, 11, 21 and 31, tt, from the levels that the range bench leaves in its run folder (range.csv, {input_range['plot_source']}, {bench_name}). Circles mark the largest input for -40 dBc."),
        ("wake_tt.png", "Wake-up", f"Differential output around the power-down release at codes 0, 16 and 31, tt ({data['sources']['wake']}, {bench_name})."),
    ]
    figures = "\n\n".join(f"![{title}](plots/{name})\n\n{caption}" for name, title, caption in plots)
    layouts = "\n\n".join(f"![Layout of {name}](plots/layout_{name}.png)" for name in BLOCKS)

    return f"""# freqgain datasheet

freqgain is a fully differential low-noise variable-gain amplifier for one receive channel of a battery-powered handheld ultrasound chip, on SKY130 at 1.8 V. A 5-bit code sets its gain at 1 MHz from {gain_min:.1f} dB to {gain_max:.1f} dB in steps of about {step:.2f} dB, and its input-referred noise at 1 MHz and maximum gain is {noise_typical:.2f} nV/rtHz (tt). The amplifier powers down between transmit bursts and is back within 0.1 dB of its gain at most {wake:.2g} us after release. A production tester can step it through every code in a test mode.

## How it works

The amplifier is built on the triode transconductor of "A 0.35um-CMOS low noise VGA" (Chung and Han, translated title), Section II. Each half of the core (fg_core) is one branch of that circuit. A triode NMOS M1 has the control voltage VC on its gate and its source at VSS. Above it, a source follower M2 takes the input on its gate, drives the drain of M1 from its source and delivers the signal current at its drain, which is the output. M2 sits in its own isolated p-well with its body tied to its source, so it has no body effect.

The follower sets the drain voltage of M1, so the branch transconductance is the channel conductance of M1 (gds1, proportional to VC - VS) times the follower gain Af = gm2 / (gm2 + gds1). The gain is therefore close to K1 (VC - VS) RL times Af, the gain law of the reference with the follower gain added. The two halves are independent, and each output has a res_high_po load RL to the midpoint VMID, in parallel with a PMOS current source that carries the branch current. A replica of one branch sets that current at every code, and fg_cmfb trims the output common mode to VDD/2.

Each M1 is built from nine matched units in three gate groups. Codes 0 to 10 (range A) turn on one unit, codes 11 to 21 (range B) three and codes 22 to 31 (range C) all nine, so the ranges differ by 9.5 dB by the count of identical units, and the low codes keep M1 far from the edge of saturation. A range decoder (fg_decoder) turns the code into the group enables and a tap of the string. It holds its outputs while any code bit moves, so a code whose bits arrive up to 2 ns apart never passes through a third range.

VC comes from a resistor-string DAC (fg_dac) with one tap per code, each set for its range. The string carries a current from the constant-gm bias (fg_bias), and a two-stage Miller amplifier (fg_vcbuf) drives its top so that the selected tap sits at the input common mode VS. VC is a string node above every tap, so VC - VS is the string current times the resistance between VC and the selected tap, and no switch carries DC current. The string current follows the bias, so K1 (VC - VS) RL is a ratio of like devices and like resistors.

{gain_law}

The driving stage must set its output common mode to VCMI, which a replica of the follower provides, so the follower sources sit about 0.1 V above VSS at every corner. The gain depends on this common mode, most at the low codes, which is why the driver must stay within 25 mV of VCMI.

PD high switches off the bias, the common-mode loop, the VC buffer and the string. VC is disconnected from the string and held on a capacitor, and it is reconnected shortly after release, once the string carries its current again, so the gain returns without a slow ramp of VC.

{diagram}

## Pins

{markdown_table(["Pin", "Direction", "Function", "Limits"], PINS)}

The driving stage must hold its output common mode within 25 mV of VCMI and follow it with a time constant of at most 20 ns. Every whole-circuit testbench models the driver that way, with 2 pF on VCMI, 50 ohm in each input, 1 pF on each output and 50 pF on ATB.

## Operating conditions

{markdown_table(["Parameter", "Min", "Typ", "Max", "Unit"], [["Supply VDD", "1.71", "1.8", "1.89", "V"], ["Temperature", "0", "27", "85", "C"], ["TCLK, test mode only", "", "20", "", "MHz"]])}

The results are given at three corners: tt (1.8 V, 27 C), ss (1.71 V, 0 C, resistors and capacitors high) and ff (1.89 V, 85 C, resistors and capacitors low).

## Results

The figures below come from the sign-off {result_run.label}. The Netlist column says what each bench simulated. "extracted blocks" means that all six analog blocks were simulated from their extracted layouts, with only the level above them (its sky130_fd_sc_hd input buffers and its estimates of the wires between blocks) and the bench's own elements as schematics. "model" marks a figure of the Python model, and "RTL in Icarus", "gates in Icarus" and "OpenROAD flow" mark the sequencer's own benches. Min and Max are taken over every corner and condition in the Over column, and Typ over those at tt.

{result_table}

The transistor benches are short. THD is measured at code 31 on a {1e6 * data['thd']['time'][-1]:.0f} us transient, of which {data['thd_cycles']} cycles of the 2 MHz tone are analysed, and the gain of every code only at 1 MHz. THD against level is measured at five codes by the range bench (see Input range), and long spectra come from the model.

{rejection_section(result_run, rejection_rows, rejection_source)}

{ranges}

## Gain and noise against code

The model (`make model`, tables in `{model_folder}`) computes gain, output pole, thermal and 1/f noise and HD3 for each code from parameters that block simulations fit at each corner. Its maximum gain is compared with the transistor gain at code 31 from its own AC run at the same corner, and the last column gives the ac bench's figure for reference.

{markdown_table(["Corner", "Model max gain (dB)", "Transistor max gain, model's AC run (dB)", "Difference (dB)", "Max gain, ac bench (dB)"], agreement_rows(models, values))}

The gain of each code at 1 MHz, from the model and from the transistors at tt ({data['sources']['ac']}, {bench_name}):

{markdown_table(["Code", "VC - VS (mV)", "Model tt (dB)", "Transistors tt (dB)", "Model - transistors (dB)", "Model ss (dB)", "Model ff (dB)"], gain_rows)}

The input-referred noise at 1 MHz, the output pole and HD3 at 0.5 Vppd output and 2 MHz of each code, from the model:

{markdown_table(["Code", "Noise tt (nV/rtHz)", "Thermal tt (nV/rtHz)", "1/f tt (nV/rtHz)", "Noise ss (nV/rtHz)", "Noise ff (nV/rtHz)", "f-3dB tt (MHz)", "HD3 tt (dBc)"], noise_rows)}

At code 31 and tt the model gives {model_top['noise_nv']:.2f} nV/rtHz against {data['vn_nv']:.2f} nV/rtHz from .noise on the whole circuit, because it covers the branch, its loads and the 50 ohm sources but not the smaller sources in fg_cmfb, the bias and the string. Its HD3 comes from the static transfer of the branch pair and leaves out the output conductance of the loads and followers under the output swing. At code 31 and tt it gives {model_top['hd3_dbc']:.1f} dBc, while the thd bench gives a THD of {data['thd_dbc']:.1f} dBc on the transistors, so take the model's HD3 as an estimate of the branch alone.

## Input range

The range bench finds the largest differential input for which THD at 2 MHz stays below {RANGE_LIMIT_DBC:g} dBc, at five codes, on the whole circuit with every block extracted ({input_range['source']}, {result_run.label}). The input is the differential voltage of the driving stage ahead of its two 50 ohm resistors, as in the THD bench. The bench steps a 2 MHz tone through levels 3 dB apart from 0.05 to 1.6 Vppd, each held for half a cycle to settle and one cycle that is measured. It then runs three levels inside the first step that reaches the limit and interpolates THD in dB between the two levels either side, so the figures rest on levels 0.75 dB apart. The gain column is that of the ac bench.

{markdown_table(["Code", "Gain tt (dB)", "Input tt (Vppd)", "Input ss (Vppd)", "Input ff (Vppd)", "Output at that input, tt (Vppd)"], range_rows(input_range, data["gains"]["tt"]))}

At the low codes the limit is set at the input. M1 sits close to the edge of saturation there, and the follower moves its drain towards that edge with the input. At the high codes the output swing sets it instead, which is why the input range falls again above the middle codes.

The model (`make model`, tables in `{model_folder}`) finds its own largest input from the HD3 of the branch pair alone. It leaves out the loads and the output conductance under swing, so it can agree with the transistors only where the limit is set at the input. The table gives the transistor figure and the model's at each corner.

{markdown_table(["Code", "Transistors tt (Vppd)", "Model tt (Vppd)", "Transistors ss (Vppd)", "Model ss (Vppd)", "Transistors ff (Vppd)", "Model ff (Vppd)"], range_model_rows(input_range, models))}

## Test mode

While TEST_EN is low, GAIN and PD pass straight to the amplifier, with no clock. While TEST_EN is high, the sequencer (fg_sequencer) takes over the code and the power-down and runs the sequence below on TCLK.

{markdown_table(["Phase", "TCLK cycles", "CODE", "PD_INT", "STROBE", "Notes"], SEQUENCE)}

At 20 MHz the wake wait lasts 3.2 us and each step 0.8 us. RST_N low clears the sequencer as TEST_EN low does. TSEL, latched at entry, selects which node a buffer copies onto ATB through an isolation resistor. The monitor is enabled one TCLK cycle after the latch and only in test mode.

{markdown_table(["TSEL", "Copied onto ATB"], MONITORS)}

## Plots

{figures}

### Layout

Each analog block is shown at its own scale, as drawn by its script in layout/ (build/gds). The title gives the cell name and the area from the block's own sign-off run. Every whole-circuit bench simulates the extracted netlists of these blocks. What each block matches, and how, is described in "freqgain design", section Layout.

{layouts}

## Runs

{markdown_table(["Folder", "Commit", "Used for"], run_rows(result_run, bench_run, model_folder))}

This datasheet is written by `make datasheet`.
"""


def replace_between(text, start, end, body, name):
    if start not in text or end not in text:
        raise DataError(f"{name} has no {start} and {end} markers")
    before, rest = text.split(start, 1)
    after = rest.split(end, 1)[1]
    return before + "\n".join([start, "", body.strip(), "", end]) + after


def restate(table):
    """Return signoff's table.md with the last cell of each row of STATUS replaced."""
    lines = table.splitlines()
    if not lines or not lines[0].rstrip().endswith("| Status |"):
        raise DataError("table.md: Status is not the last column")
    for about, status in STATUS.items():
        numbers = [number for number, line in enumerate(lines) if line.startswith(f"| {about} |")]
        if len(numbers) != 1:
            raise DataError(f"table.md: {len(numbers)} rows {about!r}, expected one")
        cells = lines[numbers[0]].rstrip().rstrip("|").rpartition("|")[0]
        lines[numbers[0]] = f"{cells}| {status} |"
    return "\n".join(lines) + "\n"


def update_readme(readme, run, blocks):
    text = readme.read_text()
    table = run.spec / "table.md"
    if not table.is_file():
        raise DataError(f"{table}: no such file")
    text = replace_between(text, START, END, restate(table.read_text()), readme)
    status = markdown_table(["Block", "DRC", "LVS", "Extraction", "Area (um2)", "Wiring (fF)", "Own configuration"], blocks)
    text = replace_between(text, BLOCKS_START, BLOCKS_END, status, readme)
    readme.write_text(text)
    print(f"datasheet: updated the results and block tables in {readme}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/freqgain", help="folder of a whole signoff run, for the results")
    parser.add_argument("--bench-run", help="folder of a signoff run of ac, noise, thd and wake, for the plots (default: --run)")
    parser.add_argument("--model", default="build/model", help="folder of the model's tables")
    parser.add_argument("--gds", default="build/gds", help="folder of the blocks' layouts")
    parser.add_argument("--blocks", default="build/signoff", help="folder of the blocks' own sign-off runs")
    parser.add_argument("--doc", default="doc", help="folder for datasheet.md and plots/")
    parser.add_argument("--readme", default="README.md", help="page whose results table is updated")
    args = parser.parse_args()
    doc, readme, model_folder = Path(args.doc), Path(args.readme), Path(args.model)

    # Read the runs
    try:
        result_run = Run(args.run)
        bench_run = Run(args.bench_run) if args.bench_run else result_run
    except DataError as error:
        fail([str(error)])
    for run in dict.fromkeys([result_run, bench_run]):
        print(f"datasheet: reading {run.label}")
        if changed := run.changed_inputs():
            print(f"datasheet: note, inputs changed since {run.folder}: {', '.join(changed)}")
    problems = []
    rows = values = data = diagram = None
    rejection_rows = rejection_source = spread = None
    try:
        config = load_config(CONFIG)
        rows, values = results(result_run, config)
        rejection_rows, rejection_source = rejection(result_run, config, values)
        spread = gain_spread(result_run, config, values)
    except (DataError, tables.TableError) as error:
        problems.append(str(error))
    try:
        data = bench_data(bench_run)
    except (DataError, tables.TableError, measure.MeasurementError) as error:
        problems.append(str(error))
    input_range = ranges = None
    if values is not None:
        try:
            input_range = range_data(result_run, bench_run, values)
        except (DataError, tables.TableError, measure.MeasurementError) as error:
            problems.append(str(error))
    if values is not None and data is not None:
        try:
            ranges = ranges_section(result_run, values, data["gains"], config)
        except (DataError, tables.TableError, OSError) as error:
            problems.append(str(error))
    try:
        diagram = block_diagram(readme.read_text())
    except (DataError, OSError) as error:
        problems.append(str(error))
    blocks = areas = None
    try:
        blocks = block_status(args.blocks)
        areas = block_areas(args.blocks)
    except DataError as error:
        problems.append(str(error))
    noise_model = None
    if (model_folder / "tt" / "noise_density.csv").is_file():
        try:
            noise_model = tables.read_density(model_folder / "tt" / "noise_density.csv")
        except tables.TableError as error:
            problems.append(str(error))
    if problems:
        fail(problems)

    # Draw the plots
    plots = doc / "plots"
    plots.mkdir(parents=True, exist_ok=True)
    plot_gain(data, bench_run, plots / "gain_vs_code.png")
    plot_response(data, bench_run, plots / "response_tt.png")
    plot_noise(data, bench_run, noise_model, model_folder, plots / "noise_tt.png")
    plot_thd(data, bench_run, plots / "thd_spectrum_tt.png")
    plot_wake(data, bench_run, plots / "wake_tt.png")
    plot_range(input_range, bench_run, plots / "thd_vs_input_tt.png")
    try:
        for name in BLOCKS:
            plot_layout(Path(args.gds) / f"{name}.gds", name, areas[name], Run(Path(args.blocks) / name),
                        plots / f"layout_{name}.png")
    except DataError as error:
        fail([str(error)])

    # Write the datasheet, which needs the model's tables
    models, problems = read_models(model_folder)
    if problems:
        fail(problems)
    try:
        text = datasheet(result_run, bench_run, rows, values, data, input_range, models, model_folder, diagram,
                         rejection_rows, rejection_source, spread, ranges)
        (doc / "datasheet.md").write_text(text)
        print(f"datasheet: wrote {doc / 'datasheet.md'}")
        update_readme(readme, result_run, blocks)
    except DataError as error:
        fail([str(error)])


if __name__ == "__main__":
    main()
