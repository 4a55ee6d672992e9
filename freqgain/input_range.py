"""Input range of the whole channel"""

import csv
from dataclasses import dataclass
from pathlib import Path
import re
import sys

import numpy as np

from freqgain import measure
from freqgain.blocks import SPICEINIT, bench_main, run_deck
from freqgain.model import LIMIT_DBC, ModelError
from freqgain.tables import RANGE_CODES, RANGE_COLUMNS

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "range" / "levels.sp"
TONE_HZ = 2e6
RESULTS = "range.csv"

# Every level lasts a half cycle of settling and one whole cycle that is measured.
SETTLE_S = 0.25e-6
LEVEL_S = 0.75e-6
EDGE_S = 1e-9

# Coarse levels from 0.05 to 1.6 Vppd 3 dB apart, then three levels inside the bracket
COARSE_VPPD = tuple(0.05 * 2 ** (step / 2) for step in range(11))
REFINE_STEPS = 4
INPUT_TOLERANCE = 0.005


@dataclass
class Result:
    code: int
    vin_vppd: float
    vout_vppd: float
    points: list        # (vin_vppd, vout_vppd, thd_dbc) of every level, by rising input


def envelope(levels, duration=LEVEL_S, edge=EDGE_S):
    """PWL time-value pairs that hold each level for one duration, stepping within edge"""
    pairs = []
    for index, level in enumerate(levels):
        start = index * duration
        pairs.append((start + edge if index else 0.0, level))
        pairs.append((start + duration, level))
    return " ".join(f"{time:.9g} {level:.9g}" for time, level in pairs)


def windows(count, duration=LEVEL_S, settle=SETTLE_S):
    """Start and stop of the measured part of each level"""
    return [(index * duration + settle, (index + 1) * duration) for index in range(count)]


def refine(low, high, steps=REFINE_STEPS):
    """Levels that split low to high into equal steps in dB, ends left out"""
    return [low * (high / low) ** (step / steps) for step in range(1, steps)]


def bracket(levels, amplitude):
    """The neighbouring levels below and at or above an amplitude"""
    below = [level for level in levels if level < amplitude]
    above = [level for level in levels if level >= amplitude]
    if not below or not above:
        raise measure.MeasurementError(f"{amplitude:g} Vppd lies outside the levels")
    return max(below), min(above)


def measure_levels(time, vin, vout, levels, tone=TONE_HZ):
    """THD and output of each level of one record, after checking the input that it carried"""
    results = []
    for level, (start, stop) in zip(levels, windows(len(levels))):
        _, vin_ppd = measure.window_thd(time, vin, tone, start, stop)
        if abs(vin_ppd / level - 1) > INPUT_TOLERANCE:
            raise measure.MeasurementError(f"input of {vin_ppd:.5g} Vppd where {level:.5g} Vppd was set")
        thd_dbc, vout_ppd = measure.window_thd(time, vout, tone, start, stop)
        results.append((level, vout_ppd, thd_dbc))
    return results


def search(simulate, code, limit_dbc=LIMIT_DBC):
    """Largest input for limit_dbc at one code, from the coarse levels and one refining run

    simulate(code, levels) returns (vin_vppd, vout_vppd, thd_dbc) for each level. The crossing is
    bracketed within 3 dB / REFINE_STEPS (0.75 dB) and interpolated in dB.
    """
    points = simulate(code, list(COARSE_VPPD))
    first = measure.crossing([point[0] for point in points], [point[2] for point in points], limit_dbc)

    # Refine inside the bracket
    low, high = bracket(COARSE_VPPD, first)
    points = sorted(points + simulate(code, refine(low, high)))
    vin = np.array([point[0] for point in points])
    vout = np.array([point[1] for point in points])
    found = measure.crossing(vin, [point[2] for point in points], limit_dbc)
    output = float(np.exp(np.interp(np.log(found), np.log(vin), np.log(vout))))
    return Result(code, found, output, points)


def write_deck(environment, code, levels, name):
    text = TEMPLATE.read_text()
    replacements = {
        "HEADER": str(environment.header),
        "NETLIST": str(environment.netlist),
        "ROOT": str(ROOT),
        "CODE": str(code),
        "ENVELOPE": envelope(levels),
        "STOP": f"{len(levels) * LEVEL_S:.9g}",
        "OUTPUT": f"{name}.txt",
    }
    pattern = re.compile(rf"\b({'|'.join(replacements)})\b")
    if missing := set(replacements) - set(pattern.findall(text)):
        raise ModelError(f"{TEMPLATE.name}: no {', '.join(sorted(missing))} to replace")
    text = pattern.sub(lambda match: replacements[match[1]], text)
    path = environment.folder / f"{name}.sp"
    path.write_text(text)
    return path


def simulate(environment, code, levels):
    """Run one stepped tone at one code and measure each level"""
    name = f"range_code{code}_{len(levels)}levels"
    deck = write_deck(environment, code, levels, name)
    print(f"range: simulating {deck.name}, {', '.join(f'{level:.4g}' for level in levels)} Vppd", flush=True)
    run_deck(deck, environment.folder / f"{name}.log")

    columns = measure.read_wrdata(environment.folder / f"{name}.txt")
    if "vin" not in columns or "vout" not in columns:
        raise measure.MeasurementError(f"{name}.txt: no vin and vout columns")
    points = measure_levels(columns["time"], columns["vin"], columns["vout"], levels)
    for vin, vout, thd_dbc in points:
        print(f"range: code {code}, {vin:.4g} Vppd in, {vout:.4g} Vppd out, THD {thd_dbc:.2f} dBc", flush=True)
    return points


def write_results(path, results):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(RANGE_COLUMNS)
        for result in results:
            for vin, vout, thd_dbc in result.points:
                writer.writerow([result.code, f"{vin:.6g}", f"{vout:.6g}", f"{thd_dbc:.4f}"])


def run_bench(environment):
    environment.folder.mkdir(parents=True, exist_ok=True)
    (environment.folder / ".spiceinit").write_text(SPICEINIT)

    # Search every code, and keep going past a failed one
    results, failures = [], []
    for code in RANGE_CODES:
        try:
            result = search(lambda code, levels: simulate(environment, code, levels), code)
        except (ModelError, measure.MeasurementError) as error:
            print(f"range: code {code}: {error}", file=sys.stderr, flush=True)
            failures.append(code)
            continue
        print(f"range: code {code}, {result.vin_vppd:.4g} Vppd in for {LIMIT_DBC:g} dBc", flush=True)
        results.append(result)
    write_results(environment.folder / RESULTS, results)

    # Print the figures of the codes found
    for result in results:
        print(f"vin_code{result.code}_vppd = {result.vin_vppd:.5g}")
        print(f"vout_code{result.code}_vppd = {result.vout_vppd:.5g}")
    if failures:
        print(f"range: no figure at code {', '.join(str(code) for code in failures)}", file=sys.stderr)
        return 1
    return 0


def main():
    return bench_main("range", "freqgain.input_range", run_bench)


if __name__ == "__main__":
    sys.exit(main())
