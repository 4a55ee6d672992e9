"""Measurement package tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from freqgain import measure, tables, post

CASES = Path(__file__).parent / "cases"
GENERATED = CASES / "generated"
TCLK = 50e-9


# a code-to-tap table that maps each code onto its own number
IDENTITY = list(range(32))

def write_wrdata(name, time, signals):
    GENERATED.mkdir(exist_ok=True)
    path = GENERATED / name
    names = ["time", *signals]
    data = np.column_stack([time, *signals.values()])
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f" {value: .9e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_post(monkeypatch, capsys, *argv):
    monkeypatch.setenv("SIGNOFF_DIR", str(GENERATED))
    status = post.main(list(argv))
    output = capsys.readouterr().out
    figures = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return status, figures


def uneven_time(stop, step, seed=1):
    """Time points with steps between half and one and a half of step, as ngspice takes."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.5, 1.5, int(stop / step * 1.2))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


# THD


def tone(time, f0, amplitude, harmonics=None):
    phase = 2 * np.pi * f0 * time
    signal = amplitude * np.sin(phase)
    for order, level in (harmonics or {}).items():
        signal += amplitude * level * np.sin(order * phase + 0.3 * order)
    return signal


@pytest.mark.parametrize(
    "harmonics, expected",
    [
        ({3: 0.01}, -40.0),
        ({3: 0.02}, -33.979),
        ({2: 0.01}, -40.0),
        ({2: 0.01, 3: 0.01}, -36.990),
        ({9: 0.01}, -40.0),
        ({3: 0.001}, -60.0),
    ],
)
def test_thd_known_harmonics(harmonics, expected):
    time = uneven_time(6e-6, 2e-9)
    vout = tone(time, 2e6, 0.25, harmonics)
    thd_dbc, vout_ppd = measure.thd(time, vout, 2e6, settle=1e-6)
    print(f"harmonics {harmonics}: {thd_dbc:.3f} dBc, {vout_ppd:.5f} Vppd")
    assert thd_dbc == pytest.approx(expected, abs=0.05)
    assert vout_ppd == pytest.approx(0.5, rel=1e-3)


def test_thd_ignores_tenth_harmonic_and_offset():
    time = uneven_time(6e-6, 1e-9)
    vout = tone(time, 2e6, 0.25, {10: 0.1}) + 0.3
    thd_dbc, vout_ppd = measure.thd(time, vout, 2e6, settle=1e-6)
    print(f"tenth harmonic only: {thd_dbc:.1f} dBc")
    assert thd_dbc < -80
    assert vout_ppd == pytest.approx(0.5, rel=1e-3)


def test_thd_skips_settling():
    time = uneven_time(6e-6, 2e-9)
    vout = tone(time, 2e6, 0.25, {3: 0.01}) + 0.2 * np.exp(-time / 50e-9)
    thd_dbc, _ = measure.thd(time, vout, 2e6, settle=2e-6)
    print(f"after settling: {thd_dbc:.3f} dBc")
    assert thd_dbc == pytest.approx(-40.0, abs=0.05)


def test_thd_needs_a_whole_cycle():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(measure.MeasurementError):
        measure.thd(time, tone(time, 2e6, 0.25), 2e6, settle=0.6e-6)


@pytest.mark.parametrize("order", ["low_first", "high_first"])
def test_post_thd_reports_worst_output(monkeypatch, capsys, order):
    time = uneven_time(6e-6, 2e-9)
    clean = tone(time, 2e6, 0.25, {3: 0.01})
    dirty = tone(time, 2e6, 0.1, {3: 0.03})
    pair = {"clean": clean, "dirty": dirty}
    if order == "high_first":
        pair = {"dirty": dirty, "clean": clean}
    write_wrdata("thd.txt", time, pair)

    status, figures = run_post(monkeypatch, capsys, "thd", "--f0", "2e6", "--settle", "1e-6")
    print(f"{order}: {figures}")
    assert status == 0
    assert figures["thd_dbc"] == pytest.approx(20 * math.log10(0.03), abs=0.05)
    assert figures["vout_ppd"] == pytest.approx(0.2, rel=1e-3)


# Level THD and crossing


def stepped_tone(levels, duration, f0=2e6, third=None, step=2e-9):
    """A tone whose peak-to-peak amplitude steps through levels, each held for duration"""
    time = uneven_time(len(levels) * duration, step)
    time = np.append(time[time < len(levels) * duration], len(levels) * duration)
    index = np.minimum((time / duration).astype(int), len(levels) - 1)
    amplitude = np.asarray(levels)[index] / 2
    signal = amplitude * np.sin(2 * np.pi * f0 * time)
    if third is not None:
        signal += amplitude * np.asarray(third)[index] * np.sin(6 * np.pi * f0 * time + 0.4)
    return time, signal


def test_window_thd_of_each_level():
    time, vout = stepped_tone([0.2, 0.4], 0.75e-6, third=[0.01, 0.03])
    first = measure.window_thd(time, vout, 2e6, 0.25e-6, 0.75e-6)
    second = measure.window_thd(time, vout, 2e6, 1.0e-6, 1.5e-6)
    print(f"levels: {first[0]:.3f} dBc at {first[1]:.4f} Vppd, {second[0]:.3f} dBc at {second[1]:.4f} Vppd")
    assert first[0] == pytest.approx(-40.0, abs=0.05)
    assert first[1] == pytest.approx(0.2, rel=1e-3)
    assert second[0] == pytest.approx(20 * math.log10(0.03), abs=0.05)
    assert second[1] == pytest.approx(0.4, rel=1e-3)


@pytest.mark.parametrize("start, stop", [(1.0e-6, 1.6e-6), (0.5e-6, 0.5e-6), (-0.5e-6, 0.5e-6)])
def test_window_thd_outside_the_record_fails(start, stop):
    time, vout = stepped_tone([0.2, 0.4], 0.75e-6)
    with pytest.raises(measure.MeasurementError):
        measure.window_thd(time, vout, 2e6, start, stop)


def rising_thd(amplitudes, at_limit=0.123, slope=2.0):
    """THD that rises slope dB a dB of amplitude and is -40 dBc at at_limit"""
    return [-40 + 20 * slope * math.log10(amplitude / at_limit) for amplitude in amplitudes]


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_crossing_of_a_straight_line_in_db(order):
    amplitudes = [0.025, 0.05, 0.1, 0.2, 0.4]
    levels = rising_thd(amplitudes)
    if order == "falling":
        amplitudes, levels = amplitudes[::-1], levels[::-1]
    found = measure.crossing(amplitudes, levels, -40)
    print(f"{order}: {found:.6f}")
    assert found == pytest.approx(0.123, rel=1e-9)


@pytest.mark.parametrize("order", ["rising", "shuffled"])
def test_crossing_takes_the_smallest_amplitude(order):
    amplitudes = [0.1, 0.2, 0.3, 0.4]
    levels = [-50, -35, -45, -30]
    if order == "shuffled":
        amplitudes, levels = [0.3, 0.1, 0.4, 0.2], [-45, -50, -30, -35]
    found = measure.crossing(amplitudes, levels, -40)
    print(f"{order}: {found:.6f}")
    assert found == pytest.approx(0.1 * 2 ** (2 / 3), rel=1e-9)


@pytest.mark.parametrize(
    "amplitudes, levels",
    [
        ([0.1, 0.2], [-30, -50]),
        ([0.1, 0.2, 0.4], [-60, -50, -41]),
        ([0.1, 0.2], [-50, float("nan")]),
        ([0.1, 0.1], [-50, -30]),
        ([0.0, 0.1], [-50, -30]),
        ([0.1, 0.2], [-50]),
        ([0.1], [-50]),
    ],
)
def test_crossing_refuses(amplitudes, levels):
    with pytest.raises(measure.MeasurementError) as error:
        measure.crossing(amplitudes, levels, -40)
    print(f"{amplitudes} {levels}: {error.value}")


# Wake


def band_time(tau, overshoot):
    """Time at which a step of 0.5 decaying with tau enters the 0.1 dB band."""
    edge = 10 ** (0.1 / 20) - 1 if overshoot else 1 - 10 ** (-0.1 / 20)
    return tau * math.log(0.5 / edge)


def wake_signal(time, release, f0, tau, overshoot=False):
    elapsed = np.maximum(time - release, 0)
    sign = 1 if overshoot else -1
    envelope = 0.2 * (1 + sign * 0.5 * np.exp(-elapsed / tau))
    envelope[time < release] = 0.2 * (1 + sign * 0.5)
    return envelope * np.sin(2 * np.pi * f0 * time) + 0.9


@pytest.mark.parametrize("overshoot", [False, True])
def test_wake_settling_time(overshoot):
    # Put the band edge exactly on a cycle end, so the answer is that cycle end.
    f0, release = 5e6, 1e-6
    tau = 1.2e-6 / band_time(1.0, overshoot)
    time = uneven_time(5e-6, 1e-9)
    vout = wake_signal(time, release, f0, tau, overshoot)
    ends, amplitudes = measure.cycle_amplitudes(time, vout, f0, release)
    settle = measure.settling_time(ends, amplitudes, release)
    print(f"overshoot {overshoot}: tau {tau * 1e9:.1f} ns, settled {settle * 1e6:.3f} us")
    assert settle == pytest.approx(1.2e-6, abs=1e-9)


def test_wake_twice_the_time_constant():
    f0, release = 5e6, 1e-6
    tau = 1.2e-6 / band_time(1.0, False)
    time = uneven_time(6e-6, 1e-9)
    vout = wake_signal(time, release, f0, 2 * tau)
    ends, amplitudes = measure.cycle_amplitudes(time, vout, f0, release)
    settle = measure.settling_time(ends, amplitudes, release)
    print(f"double tau: settled {settle * 1e6:.3f} us")
    assert settle == pytest.approx(2.4e-6, abs=1e-9)


def test_wake_cycle_amplitude():
    time = uneven_time(2e-6, 1e-9)
    vout = 0.125 * np.sin(2 * np.pi * 5e6 * time + 1.0) + 0.9
    ends, amplitudes = measure.cycle_amplitudes(time, vout, 5e6, 0.1e-6)
    print(f"{len(ends)} cycles, amplitude {amplitudes.mean():.6f}")
    assert len(ends) == 9
    assert ends[0] == pytest.approx(0.3e-6)
    assert np.allclose(amplitudes, 0.125, rtol=1e-4)
    assert measure.settling_time(ends, amplitudes, 0.1e-6) == 0.0


def test_wake_unsettled_record_fails():
    time = uneven_time(2e-6, 1e-9)
    vout = wake_signal(time, 0.5e-6, 5e6, 1e-6)
    ends, amplitudes = measure.cycle_amplitudes(time, vout, 5e6, 0.5e-6)
    with pytest.raises(measure.MeasurementError):
        measure.settling_time(ends, amplitudes, 0.5e-6)


@pytest.mark.parametrize("order", ["fast_first", "slow_first"])
def test_post_wake_reports_slowest_output(monkeypatch, capsys, order):
    f0, release = 5e6, 1e-6
    tau = 1.2e-6 / band_time(1.0, False)
    time = uneven_time(5e-6, 1e-9)
    fast = wake_signal(time, release, f0, tau / 2)
    slow = wake_signal(time, release, f0, tau)
    pair = {"code0": fast, "code31": slow}
    if order == "slow_first":
        pair = {"code31": slow, "code0": fast}
    write_wrdata("wake.txt", time, pair)

    status, figures = run_post(monkeypatch, capsys, "wake", "1e-6", "5e6")
    print(f"{order}: {figures}")
    assert status == 0
    assert figures["t_wake_us"] == pytest.approx(1.2, abs=1e-3)


# Test sequence


def sequence(
    test_en_at=1.013e-6,
    wait=64,
    skip_strobe=None,
    extra_strobe=None,
    flat_step=None,
    f0=5e6,
    step=5e-9,
    stop=31e-6,
):
    """Build the pins of one ideal test sequence, with TCLK rising at 10 ns plus k periods."""
    time = np.arange(0, stop, step)
    edges = 10e-9 + TCLK * np.arange(int(stop / TCLK) + 1)
    entry = edges[edges > test_en_at][2]
    cycles = (time - entry) / TCLK

    # Step the code and strobe after the wait
    in_steps = cycles >= wait
    index = np.clip(np.floor((cycles - wait) / 16), 0, 31).astype(int)
    phase = (cycles - wait) - 16 * index
    last = cycles >= wait + 16 * 32
    code = np.where(in_steps, np.where(last, 31, index), 0)
    code = np.where(cycles < 0, 21, code)
    strobe = in_steps & ~last & (phase >= 12)
    if skip_strobe is not None:
        strobe &= index != skip_strobe
    if extra_strobe is not None:
        strobe |= in_steps & (index == extra_strobe) & (phase >= 4) & (phase < 6)

    # Make a tone that rises 0.8 dB a step
    gain_db = -5 + 0.8 * code
    if flat_step is not None:
        gain_db = np.where(code == flat_step, -5 + 0.8 * (flat_step - 1), gain_db)
    vout = 0.01 * 10 ** (gain_db / 20) * np.sin(2 * np.pi * f0 * time)

    vdd = 1.8
    columns = {
        "time": time,
        "v(test_en)": vdd * (time >= test_en_at),
        "v(strobe)": vdd * strobe,
        "vout": vout,
    }
    for bit in range(5):
        columns[f"v(xdut.code{bit})"] = vdd * ((code >> bit) & 1)
    return columns


@pytest.mark.parametrize("test_en_at", [1.013e-6, 1.031e-6, 1.058e-6])
def test_testmode_clean_sequence(test_en_at):
    result = measure.testmode(sequence(test_en_at=test_en_at))
    print(f"TEST_EN at {test_en_at * 1e6:.3f} us: {result['failures']} failures, wait {result['wait_cycles']}")
    assert result["failures"] == 0
    assert result["strobes"] == 32
    assert result["wait_cycles"] == 64


@pytest.mark.parametrize("wait", [63, 65])
def test_testmode_wrong_wait(wait):
    result = measure.testmode(sequence(wait=wait))
    print(f"wait {wait}: measured {result['wait_cycles']}, {result['failures']} failures")
    assert result["wait_cycles"] == wait
    assert result["failures"] == 1


def test_testmode_missing_strobe():
    # One missing strobe also breaks the code count-up at the next strobe.
    result = measure.testmode(sequence(skip_strobe=7))
    print(f"missing strobe: {result['strobes']} strobes, {result['failures']} failures")
    assert result["strobes"] == 31
    assert result["failures"] == 2


def test_testmode_extra_strobe():
    # An extra strobe repeats a code and sees no rise in output.
    result = measure.testmode(sequence(extra_strobe=9))
    print(f"extra strobe: {result['strobes']} strobes, {result['failures']} failures")
    assert result["strobes"] == 33
    assert result["failures"] == 3


@pytest.mark.parametrize("flat_step", [1, 17, 31])
def test_testmode_flat_step(flat_step):
    result = measure.testmode(sequence(flat_step=flat_step))
    print(f"flat step {flat_step}: {result['failures']} failures")
    assert result["failures"] == 1


@pytest.mark.parametrize("f0", [None, 5e6])
def test_testmode_code_value_column(f0):
    columns = sequence(flat_step=12)
    code = sum((columns.pop(f"v(xdut.code{bit})") > 0.9) * 2**bit for bit in range(5))
    columns["code"] = code.astype(float)
    result = measure.testmode(columns, f0=f0)
    amplitudes = np.array(result["amplitudes"])
    ratios_db = 20 * np.log10(amplitudes[1:] / amplitudes[:-1])
    print(f"f0 {f0}: {result['failures']} failures, steps {ratios_db.min():.3f} to {ratios_db.max():.3f} dB")
    assert result["failures"] == 1
    assert amplitudes[0] == pytest.approx(0.01 * 10 ** (-5 / 20), rel=0.01)
    assert np.median(ratios_db) == pytest.approx(0.8, abs=0.05)


def test_testmode_without_entry_fails():
    columns = sequence()
    columns["v(test_en)"] = np.zeros_like(columns["time"])
    with pytest.raises(measure.MeasurementError):
        measure.testmode(columns)


def test_post_testmode(monkeypatch, capsys):
    columns = sequence(step=10e-9, skip_strobe=30)
    time = columns.pop("time")
    write_wrdata("testmode.txt", time, columns)

    status, figures = run_post(monkeypatch, capsys, "testmode")
    print(figures)
    assert status == 0
    assert figures == {"failures": 2.0, "strobes": 31.0}


# Bad input


@pytest.mark.parametrize(
    "name",
    [
        "missing.txt",
        "empty.txt",
        "header_only.txt",
        "no_header.txt",
        "ragged.txt",
        "letter_in_number.txt",
        "nan_value.txt",
        "time_backwards.txt",
    ],
)
def test_bad_file_is_refused(monkeypatch, capsys, name):
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(CASES / name)

    # Run every post command on the bad file
    folder = GENERATED / "bad"
    folder.mkdir(parents=True, exist_ok=True)
    commands = (("thd", ["thd"]), ("wake", ["wake", "1e-6", "5e6"]), ("testmode", ["testmode"]),
                ("decoder", ["decoder"]))
    for command, argv in commands:
        target = folder / f"{command}.txt"
        target.unlink(missing_ok=True)
        if (CASES / name).exists():
            target.write_bytes((CASES / name).read_bytes())
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        status = post.main(argv)
        message = capsys.readouterr().err.strip()
        print(f"{name} as {command}: exit {status}, {message}")
        assert status != 0


def test_repeated_time_points_are_merged():
    time = np.array([0, 1e-9, 1e-9, 2e-9])
    columns = measure.read_wrdata(write_wrdata("repeated.txt", time, {"vout": np.arange(4.0)}))
    assert list(columns) == ["time", "vout"]
    assert np.all(np.diff(columns["time"]) > 0)


# Tone fit

@pytest.mark.parametrize("amplitude", [4e-3, 8e-3])
def test_tone_fit_known_amplitude(amplitude):
    time = np.linspace(0, 400e-9, 801)
    vout = 0.9 + amplitude * np.sin(2 * np.pi * 5e6 * time + 0.3)
    assert measure.tone_fit(time, vout, 5e6, 0, 400e-9) == pytest.approx(amplitude, rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_tone_fit_ignores_a_short_spike(sign):
    time = np.linspace(0, 400e-9, 801)
    vout = 4e-3 * np.sin(2 * np.pi * 5e6 * time)
    vout[300:306] += sign * 40e-3
    assert measure.tone_fit(time, vout, 5e6, 0, 400e-9) == pytest.approx(4e-3, rel=0.01)


def test_tone_fit_needs_points():
    time = np.linspace(0, 400e-9, 801)
    with pytest.raises(measure.MeasurementError):
        measure.tone_fit(time, np.sin(time), 5e6, 500e-9, 600e-9)


# Range decoder steps


def decoder_record(steps, outputs=None, glitch=None, taps=IDENTITY):
    """Code bits stepped with 1 ns between bits, and outputs that follow 10 ns later.

    steps lists (from, to) pairs 100 ns apart from 100 ns. glitch is (name, start, width) in s,
    a pulse that inverts one output column. taps maps each code to the tap shown.
    """
    time = np.arange(0, (len(steps) + 2) * 100e-9, 20e-12)
    vdd = 1.8
    code = np.full(len(time), steps[0][0])
    shown = np.full(len(time), steps[0][0])
    bits = np.zeros((5, len(time)), dtype=int)
    for bit in range(5):
        bits[bit] = (steps[0][0] >> bit) & 1
    for number, (old, new) in enumerate(steps):
        start = (number + 1) * 100e-9
        changed = [bit for bit in range(5) if (old ^ new) >> bit & 1]
        for order, bit in enumerate(changed):
            bits[bit][time >= start + order * 1e-9] = (new >> bit) & 1
        shown[time >= start + 10e-9] = new
    columns = {"time": time}
    for bit in range(5):
        columns[f"v(code{bit})"] = vdd * bits[bit]
        columns[f"v(tap{bit})"] = vdd * ((np.array(taps)[shown] >> bit) & 1)
    columns["v(g2en)"] = vdd * (shown >= 11)
    columns["v(g3en)"] = vdd * (shown >= 22)
    if glitch is not None:
        name, start, width = glitch
        inside = (time >= start) & (time < start + width)
        columns[name] = np.where(inside, vdd - columns[name], columns[name])
    return columns


def test_decoder_clean_steps():
    figures = measure.decoder_steps(decoder_record([(15, 16), (16, 21), (21, 22), (22, 21)]), IDENTITY)
    print(figures)
    assert figures["steps"] == 4
    assert figures["failures"] == 0
    assert figures["far_range_ns"] == 0
    assert figures["tap_intermediate_ns"] == 0
    assert figures["settle_ns"] == pytest.approx(9, abs=0.1)


@pytest.mark.parametrize(
    "steps, glitch, expected",
    [
        ([(15, 16), (16, 15)], ("v(g2en)", 105e-9, 2e-9), 2.0),
        ([(15, 16), (16, 15)], ("v(g3en)", 105e-9, 2e-9), 2.0),
        ([(10, 11)], ("v(g2en)", 112e-9, 3e-9), 3.0),
    ],
)
def test_decoder_wrong_range(steps, glitch, expected):
    figures = measure.decoder_steps(decoder_record(steps, glitch=glitch), IDENTITY)
    print(figures)
    assert figures["far_range_ns"] == pytest.approx(expected, abs=0.05)
    assert figures["failures"] == 1


def test_decoder_intermediate_tap():
    columns = decoder_record([(15, 16)], glitch=("v(tap0)", 109e-9, 1e-9))
    figures = measure.decoder_steps(columns, IDENTITY)
    print(figures)
    assert figures["tap_intermediate_ns"] == pytest.approx(1, abs=0.05)
    assert figures["far_range_ns"] == 0


def test_decoder_wrong_final_code():
    columns = decoder_record([(15, 16)], glitch=("v(tap3)", 150e-9, 100e-9))
    assert measure.decoder_steps(columns, IDENTITY)["failures"] >= 1


def test_post_decoder(monkeypatch, capsys):
    taps, _ = tables.read_tap_table(tables.TAP_TABLE)
    columns = decoder_record([(10, 11), (11, 10)], taps=[taps[code] for code in range(32)])
    time = columns.pop("time")
    write_wrdata("decoder.txt", time, columns)
    status, figures = run_post(monkeypatch, capsys, "decoder")
    print(figures)
    assert status == 0
    assert figures["failures"] == 0
    assert figures["steps"] == 2


def test_decoder_steps_judge_the_tap_of_each_code():
    # a record whose tap equals its code fails against the product's table
    taps, _ = tables.read_tap_table(tables.TAP_TABLE)
    figures = measure.decoder_steps(decoder_record([(10, 11), (11, 10)]), taps)
    assert figures["failures"] >= 1
