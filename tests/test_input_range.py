"""Input range search tests"""

import math
from pathlib import Path
import subprocess

import numpy as np
import pytest

from freqgain import blocks, input_range, measure, model

CASES = Path(__file__).parent / "cases"


def straight_law(at_limit, slope=2.0, gain=2.0):
    """A simulation whose THD rises slope dB a dB of input and reaches -40 dBc at at_limit"""
    calls = []

    def simulate(code, levels):
        calls.append(list(levels))
        return [(level, gain * level, -40 + 20 * slope * math.log10(level / at_limit)) for level in levels]
    return simulate, calls


def test_envelope_holds_each_level():
    text = input_range.envelope([0.1, 0.2], duration=0.75e-6, edge=1e-9)
    print(text)
    assert text == "0 0.1 7.5e-07 0.1 7.51e-07 0.2 1.5e-06 0.2"


def test_windows_measure_the_last_cycle_of_each_level():
    assert input_range.windows(2, duration=0.75e-6, settle=0.25e-6) == [(0.25e-6, 0.75e-6), (1.0e-6, 1.5e-6)]


def test_refine_splits_the_bracket_in_db():
    levels = input_range.refine(0.1, 0.2, steps=4)
    print(levels)
    assert levels == pytest.approx([0.1 * 2 ** 0.25, 0.1 * 2 ** 0.5, 0.1 * 2 ** 0.75])


@pytest.mark.parametrize("amplitude, expected", [(0.15, (0.1414, 0.2)), (0.2, (0.1414, 0.2)), (0.06, (0.05, 0.0707))])
def test_bracket_of_an_amplitude(amplitude, expected):
    assert input_range.bracket(input_range.COARSE_VPPD, amplitude) == pytest.approx(expected, rel=1e-3)


def test_bracket_outside_the_levels_fails():
    with pytest.raises(measure.MeasurementError):
        input_range.bracket(input_range.COARSE_VPPD, 2.0)


@pytest.mark.parametrize("at_limit", [0.123, 0.456])
def test_search_finds_a_known_crossing(at_limit):
    simulate, calls = straight_law(at_limit)
    result = input_range.search(simulate, 0)
    print(f"at {at_limit}: {result.vin_vppd:.6f} Vppd in, {result.vout_vppd:.6f} Vppd out, runs {calls}")
    assert result.vin_vppd == pytest.approx(at_limit, rel=1e-6)
    assert result.vout_vppd == pytest.approx(2 * at_limit, rel=1e-6)

    # Refine once, inside the coarse bracket
    assert len(calls) == 2
    low, high = input_range.bracket(input_range.COARSE_VPPD, at_limit)
    assert all(low < level < high for level in calls[1])


def test_search_resolution_on_a_curved_law():
    # THD rises faster and faster, as when the follower's source nears VSS.
    def simulate(code, levels):
        return [(level, level, -40 + 40 * math.log10(level / 0.3) + 15 * math.log10(level / 0.3) ** 2)
                for level in levels]
    result = input_range.search(simulate, 0)
    print(f"curved law: {result.vin_vppd:.5f} Vppd against 0.3")
    assert result.vin_vppd == pytest.approx(0.3, rel=0.003)


@pytest.mark.parametrize("at_limit", [0.01, 5.0])
def test_search_outside_the_levels_fails(at_limit):
    simulate, _ = straight_law(at_limit)
    with pytest.raises(measure.MeasurementError):
        input_range.search(simulate, 0)


def test_search_with_thd_falling_fails():
    def simulate(code, levels):
        return [(level, level, -40 - 40 * math.log10(level / 0.2)) for level in levels]
    with pytest.raises(measure.MeasurementError):
        input_range.search(simulate, 0)


def stepped_record(levels, scale=1.0, third=0.01):
    time = np.linspace(0, len(levels) * input_range.LEVEL_S, 1501 * len(levels))
    index = np.minimum((time / input_range.LEVEL_S).astype(int), len(levels) - 1)
    amplitude = np.asarray(levels)[index] / 2
    phase = 2 * np.pi * input_range.TONE_HZ * time
    vin = scale * amplitude * np.sin(phase)
    vout = 3 * amplitude * (np.sin(phase) + third * np.sin(3 * phase))
    return time, vin, vout


def test_measure_levels_of_a_record():
    time, vin, vout = stepped_record([0.1, 0.2])
    points = input_range.measure_levels(time, vin, vout, [0.1, 0.2])
    print(points)
    assert [point[0] for point in points] == [0.1, 0.2]
    assert [point[1] for point in points] == pytest.approx([0.3, 0.6], rel=1e-3)
    assert [point[2] for point in points] == pytest.approx([-40.0, -40.0], abs=0.05)


@pytest.mark.parametrize("scale", [0.5, 2.0, -1.0])
def test_measure_levels_refuses_a_wrong_input(scale):
    time, vin, vout = stepped_record([0.1, 0.2], scale=scale)
    if scale < 0:
        vin = np.zeros_like(vin)
    with pytest.raises(measure.MeasurementError):
        input_range.measure_levels(time, vin, vout, [0.1, 0.2])


def environment(tmp_path, header=None):
    header = header or tmp_path / "missing.spice"
    return blocks.Environment(tmp_path / "run", "tt", 1.8, 27.0, header, header)


def test_failed_simulation_fails(tmp_path):
    run = environment(tmp_path)
    run.folder.mkdir()
    with pytest.raises(model.ModelError) as error:
        input_range.simulate(run, 0, [0.1, 0.2])
    print(error.value)


def test_garbled_record_fails(tmp_path, monkeypatch):
    run = environment(tmp_path)
    run.folder.mkdir()

    # Let the simulator write a garbled record and succeed
    def fake_run(command, cwd, stdout, stderr):
        (Path(cwd) / "range_code0_2levels.txt").write_bytes((CASES / "letter_in_number.txt").read_bytes())
        return subprocess.CompletedProcess(command, 0)
    monkeypatch.setattr(subprocess, "run", fake_run)
    with pytest.raises(measure.MeasurementError) as error:
        input_range.simulate(run, 0, [0.1, 0.2])
    print(error.value)


def test_bench_prints_no_figure_for_a_failed_code(tmp_path, monkeypatch, capsys):
    law, _ = straight_law(0.2)

    def simulate(run, code, levels):
        if code == 11:
            raise model.ModelError("deck failed")
        return law(code, levels)
    monkeypatch.setattr(input_range, "simulate", simulate)
    status = input_range.run_bench(environment(tmp_path))
    output = capsys.readouterr().out
    print(output)
    assert status == 1
    assert "vin_code11_vppd" not in output
    assert "vin_code0_vppd = 0.2\n" in output
    assert (tmp_path / "run" / input_range.RESULTS).read_text().startswith("code,vin_vppd,vout_vppd,thd_dbc")


def test_bench_needs_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr(input_range.sys, "argv", ["input_range", "bench"])
    assert input_range.main() == 1
