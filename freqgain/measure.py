"""Bench measurements"""

from pathlib import Path
import re

import numpy as np
from scipy.interpolate import CubicSpline


class MeasurementError(Exception):
    pass


HARMONICS = range(2, 10)
TCLK_PERIOD = 50e-9
WAIT_CYCLES = 64
STEP_CYCLES = 16
STROBE_CYCLES = 4
STEPS = 32
STROBE_OFFSET = STEP_CYCLES - STROBE_CYCLES


def read_wrdata(path):
    """Return the columns of a wrdata file as a dict of arrays, time first."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two rows of data")

    # Read the header
    names = lines[0].split()
    if names[0] != "time" or len(names) < 2 or len(set(names)) != len(names):
        raise MeasurementError(f"{path}: header is not a wr_vecnames line starting with time")

    # Read the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: value that is not finite")

    # Drop repeated time points, which ngspice writes at breakpoints
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    keep = np.append(np.diff(time) > 0, True)
    data = data[keep]
    if len(data) < 2:
        raise MeasurementError(f"{path}: fewer than two time points")
    return {name: data[:, index] for index, name in enumerate(names)}


def signal_name(name):
    """Strip v(...) and the instance path from a vector name."""
    match = re.fullmatch(r"v\((.*)\)", name.strip(), re.IGNORECASE)
    if match:
        name = match.group(1)
    return name.split(".")[-1].lower()


def whole_cycles(time, f0, start, stop=None):
    """Return the start and the count of whole cycles of f0 from start to stop (default: the record end)."""
    start = max(start, time[0])
    stop = time[-1] if stop is None else min(stop, time[-1])
    count = int(np.floor((stop - start) * f0 * (1 + 1e-9)))
    if count < 1:
        raise MeasurementError(f"less than one cycle of {f0:g} Hz from {start:g} to {stop:g} s")
    return stop - count / f0, count


def resample(time, values, start, stop, points):
    """Resample a waveform uniformly on [start, stop), without the end point."""
    grid = start + (stop - start) * np.arange(points) / points
    return CubicSpline(time, values)(grid)


def tone_fit(time, values, f0, start, stop):
    """Least-squares fit of a sine at f0 and an offset on [start, stop], returning the peak amplitude."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 4:
        raise MeasurementError(f"fewer than four points between {start:g} and {stop:g} s")

    # Resample so that uneven time steps carry their own weight
    points = max(64, int(np.count_nonzero(inside)))
    grid = np.linspace(start, stop, points)
    first = max(np.flatnonzero(inside)[0] - 3, 0)
    last = np.flatnonzero(inside)[-1] + 4
    samples = CubicSpline(time[first:last], values[first:last])(grid)
    phase = 2 * np.pi * f0 * grid
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(grid)])
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)

    # Refit without outliers, so that a short glitch does not move the amplitude
    residual = np.abs(samples - basis @ coefficients)
    spread = np.median(residual)
    keep = residual <= max(6 * spread, 1e-12)
    if np.count_nonzero(keep) >= 0.75 * len(grid) and not keep.all():
        coefficients, *_ = np.linalg.lstsq(basis[keep], samples[keep], rcond=None)
    return float(np.hypot(coefficients[0], coefficients[1]))


def thd(time, vout, f0, settle, harmonics=HARMONICS, points_per_cycle=64, stop=None):
    """Return THD in dBc and the peak-to-peak amplitude of the fundamental.

    Whole cycles of f0 from settle to stop (default: the end of the record) are
    resampled uniformly, so every harmonic falls on its own FFT bin.
    """
    if max(harmonics) >= points_per_cycle / 2:
        raise MeasurementError("too few points per cycle for the highest harmonic")
    start, cycles = whole_cycles(time, f0, settle, stop)
    points = cycles * points_per_cycle
    samples = resample(time, vout, start, start + cycles / f0, points)
    spectrum = np.abs(np.fft.rfft(samples)) / points

    fundamental = spectrum[cycles]
    if fundamental == 0:
        raise MeasurementError("no fundamental at f0")
    distortion = sum(spectrum[harmonic * cycles] ** 2 for harmonic in harmonics)
    thd_dbc = 10 * np.log10(max(distortion, 1e-30) / fundamental**2)
    return float(thd_dbc), float(4 * fundamental)


def window_thd(time, vout, f0, start, stop):
    """Return THD in dBc and the peak-to-peak fundamental of the whole cycles of f0 from start to stop."""
    if not start < stop:
        raise MeasurementError(f"window from {start:g} s to {stop:g} s is empty")
    tolerance = 1e-6 / f0
    if start < time[0] - tolerance or stop > time[-1] + tolerance:
        raise MeasurementError(f"window from {start:g} s to {stop:g} s is outside the record")

    # Keep one point either side, so that the spline sees no other level
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = int(np.searchsorted(time, stop, side="left")) + 1
    return thd(time[first:last], vout[first:last], f0, start, stop=stop)


def crossing(amplitudes, levels_db, limit_db):
    """Return the smallest amplitude at which a level in dB reaches limit_db, interpolated in dB.

    The amplitudes may come in any order. The level at the smallest amplitude must lie below
    the limit, and a later level must reach it.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    levels_db = np.asarray(levels_db, dtype=float)
    if amplitudes.shape != levels_db.shape or len(amplitudes) < 2:
        raise MeasurementError("a crossing needs at least two amplitudes, each with one level")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(levels_db))) or np.any(amplitudes <= 0):
        raise MeasurementError("amplitudes must be positive and levels finite")

    # Sort by amplitude
    order = np.argsort(amplitudes)
    amplitudes, levels_db = amplitudes[order], levels_db[order]
    if np.any(np.diff(amplitudes) == 0):
        raise MeasurementError("an amplitude is given twice")
    if levels_db[0] >= limit_db:
        raise MeasurementError(f"{levels_db[0]:.2f} dB at the smallest amplitude {amplitudes[0]:g}, "
                               f"already at or above {limit_db:g} dB")
    above = np.flatnonzero(levels_db >= limit_db)
    if len(above) == 0:
        raise MeasurementError(f"below {limit_db:g} dB up to the largest amplitude {amplitudes[-1]:g}")

    # Interpolate between the two levels either side of the limit
    index = above[0]
    low, high = 20 * np.log10(amplitudes[index - 1:index + 1])
    fraction = (limit_db - levels_db[index - 1]) / (levels_db[index] - levels_db[index - 1])
    return float(10 ** ((low + fraction * (high - low)) / 20))


def cycle_amplitudes(time, vout, f0, start):
    """Return the end time and peak amplitude of each whole cycle of f0 from start."""
    count = int(np.floor((time[-1] - start) * f0 * (1 + 1e-9)))
    if count < 2:
        raise MeasurementError(f"fewer than two cycles of {f0:g} Hz after {start:g} s")
    ends = start + np.arange(1, count + 1) / f0
    amplitudes = np.array([tone_fit(time, vout, f0, end - 1 / f0, end) for end in ends])
    return ends, amplitudes


def settling_time(ends, amplitudes, start, band_db=0.1, final_cycles=3):
    """Return the time from start until the amplitude stays within band_db of its final value.

    The final amplitude is the mean of the last final_cycles cycles. Settling ends
    with the last cycle outside the band.
    """
    if len(amplitudes) <= final_cycles:
        raise MeasurementError("too few cycles to tell a final amplitude")
    final = np.mean(amplitudes[-final_cycles:])
    if final <= 0:
        raise MeasurementError("no tone at the end of the record")
    error_db = 20 * np.log10(np.maximum(amplitudes, 1e-30) / final)
    outside = np.flatnonzero(np.abs(error_db) > band_db)
    if len(outside) == 0:
        return 0.0
    if outside[-1] >= len(amplitudes) - final_cycles:
        raise MeasurementError("amplitude has not settled by the end of the record")
    return float(ends[outside[-1]] - start)


def crossings(time, values, threshold, rising=True):
    """Return the interpolated times at which values cross threshold in one direction."""
    above = values > threshold
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_at(time, values, when):
    return np.interp(when, time, values)


def testmode(columns, f0=None, tclk_period=TCLK_PERIOD):
    """Check a whole-circuit test sequence and return its figures as a dict.

    columns holds time, test_en, strobe, either code0 to code4 or code, and
    vout. Without f0, the amplitude of each step is half its peak-to-peak
    output, otherwise that of a fitted sine at f0.
    """
    named = {signal_name(name): values for name, values in columns.items()}
    time = named.pop("time")
    for name in ("test_en", "strobe"):
        if name not in named:
            raise MeasurementError(f"no {name} column")
    test_en = named.pop("test_en")
    strobe = named.pop("strobe")
    threshold = np.max(test_en) / 2

    # Read the code from its bits or its value
    bits = [f"code{bit}" for bit in range(5)]
    if all(name in named for name in bits):
        code = sum((named.pop(name) > threshold) * 2**bit for bit, name in enumerate(bits))
    elif "code" in named:
        code = np.rint(named.pop("code"))
    else:
        code = None
    if "vout" in named:
        vout = named.pop("vout")
    elif len(named) == 1:
        vout = named.popitem()[1]
    else:
        raise MeasurementError("no single vout column")

    # Find test mode and its strobes
    starts = crossings(time, test_en, threshold)
    if len(starts) == 0:
        raise MeasurementError("TEST_EN never rises")
    start = starts[0]
    ends = crossings(time, test_en, threshold, rising=False)
    ends = ends[ends > start]
    end = ends[0] if len(ends) else time[-1]
    rises = crossings(time, strobe, threshold)
    falls = crossings(time, strobe, threshold, rising=False)
    rises = rises[(rises > start) & (rises < end)]
    falls = falls[(falls > start) & (falls < end)]
    failures = abs(len(rises) - STEPS)

    # Check the wake wait
    # The synchroniser enters test mode two to three TCLK cycles after TEST_EN rises, so
    # 2.5 cycles are taken off. A wait one cycle wrong is missed only if TEST_EN rises within
    # a few ns of a TCLK edge.
    wait_cycles = None
    if len(rises):
        delay = (rises[0] - start) / tclk_period
        wait_cycles = int(np.rint(delay - STROBE_OFFSET - 2.5))
        if wait_cycles != WAIT_CYCLES:
            failures += 1

    # Check that the code counts up by one from strobe to strobe
    pairs = [(rise, falls[falls > rise][0]) for rise in rises if np.any(falls > rise)]
    if code is not None:
        expected = 0
        for rise, fall in pairs:
            value = int(np.rint(sample_at(time, code, (rise + fall) / 2)))
            if value != expected:
                failures += 1
            expected = value + 1

    # Check that the output rises at every step
    # End the window half a cycle before the strobe falls, because the next code starts at that edge.
    amplitudes = []
    for rise, fall in pairs:
        window_stop = fall - tclk_period / 2
        window_start = window_stop - 2 * STROBE_CYCLES * tclk_period
        if f0 is None:
            inside = (time >= window_start) & (time <= window_stop)
            if np.count_nonzero(inside) < 2:
                raise MeasurementError(f"no output samples before the strobe at {fall:g} s")
            amplitudes.append((np.max(vout[inside]) - np.min(vout[inside])) / 2)
        else:
            amplitudes.append(tone_fit(time, vout, f0, window_start, window_stop))
    failures += sum(1 for before, after in zip(amplitudes, amplitudes[1:]) if after <= before)

    return {
        "failures": failures,
        "strobes": len(rises),
        "wait_cycles": wait_cycles,
        "amplitudes": amplitudes,
    }



RANGE_B_FIRST = 11
RANGE_C_FIRST = 22


def range_word(code):
    """Return G2EN as bit 0 and G3EN as bit 1 for a code."""
    return int(code >= RANGE_B_FIRST) | int(code >= RANGE_C_FIRST) << 1


def bit_edges(time, values, threshold):
    """Return the start level and the sorted times at which values cross threshold."""
    edges = np.sort(np.concatenate([crossings(time, values, threshold, rising)
                                    for rising in (True, False)]))
    return int(values[0] > threshold), [float(when) for when in edges]


def word_at(bits, when):
    """Return the word that bit_edges results spell at a time, bit 0 first."""
    word = 0
    for index, (start, edges) in enumerate(bits):
        level = start ^ (sum(1 for edge in edges if edge <= when) & 1)
        word |= level << index
    return word


def decoder_steps(columns, taps, quiet=20e-9):
    """Check each code step of the decoder bench and return its figures as a dict.

    columns holds time, code0 to code4, tap0 to tap4, g2en and g3en, and taps maps each code to
    its tap. A step is a burst of code edges with no gap longer than quiet, and it is judged up to
    the next burst.
    """
    named = {signal_name(name): values for name, values in columns.items()}
    time = named.pop("time")
    wanted = [f"code{bit}" for bit in range(5)] + [f"tap{bit}" for bit in range(5)] + ["g2en", "g3en"]
    missing = [name for name in wanted if name not in named]
    if missing:
        raise MeasurementError(f"no column {' '.join(missing)}")
    threshold = max(np.max(named[name]) for name in wanted) / 2
    code = [bit_edges(time, named[f"code{bit}"], threshold) for bit in range(5)]
    tap = [bit_edges(time, named[f"tap{bit}"], threshold) for bit in range(5)]
    enables = [bit_edges(time, named[name], threshold) for name in ("g2en", "g3en")]

    # Group the code edges into steps
    edges = sorted(edge for _, bit in code for edge in bit)
    if not edges:
        raise MeasurementError("the code never moves")
    bursts = [[edges[0]]]
    for edge in edges[1:]:
        if edge - bursts[-1][-1] > quiet:
            bursts.append([edge])
        else:
            bursts[-1].append(edge)

    figures = {"steps": len(bursts), "failures": 0, "far_range_ns": 0.0,
               "tap_intermediate_ns": 0.0, "settle_ns": 0.0}
    for number, burst in enumerate(bursts):
        first, last = burst[0], burst[-1]
        end = bursts[number + 1][0] if number + 1 < len(bursts) else float(time[-1])
        old = word_at(code, first - quiet / 2)
        new = word_at(code, last)
        good = {range_word(old), range_word(new)}
        tap_old, tap_new = taps[old], taps[new]
        if word_at(tap, first) != tap_old or word_at(enables, first) != range_word(old):
            figures["failures"] += 1

        # Walk the outputs through the step
        moves = sorted({edge for _, bit in tap + enables for edge in bit if first < edge <= end})
        previous = first
        far = 0.0
        intermediate = 0.0
        longest = 0.0
        for when in moves + [end]:
            span = when - previous
            if word_at(enables, previous) not in good:
                far += span
            if word_at(tap, previous) in (tap_old, tap_new):
                intermediate = 0.0
            else:
                intermediate += span
                longest = max(longest, intermediate)
            previous = when

        # Count each output's moves and the time an enable spends back at its old level
        for index, (_, bit) in enumerate(tap + enables):
            inside = [edge for edge in bit if first < edge <= end]
            if index < 5:
                needed = (tap_old ^ tap_new) >> index & 1
            else:
                needed = (range_word(old) ^ range_word(new)) >> (index - 5) & 1
            if len(inside) > needed:
                figures["failures"] += 1
                if index >= 5 and needed:
                    back = inside[1:] + [end]
                    far += sum(back[pair + 1] - back[pair] for pair in range(0, len(back) - 1, 2))

        # Check the final outputs and time the last move
        if word_at(tap, end) != tap_new or word_at(enables, end) != range_word(new):
            figures["failures"] += 1
        if moves:
            figures["settle_ns"] = max(figures["settle_ns"], (moves[-1] - last) * 1e9)
        figures["far_range_ns"] = max(figures["far_range_ns"], far * 1e9)
        figures["tap_intermediate_ns"] = max(figures["tap_intermediate_ns"], longest * 1e9)
    return figures


def range_step(time, vout, vin, vocm, f0, step, final_start, band_db=0.1, floor=0.5):
    """Gain error against the settled gain after a code step, point by point.

    The settled output is a fitted sine at f0 over [final_start, end]. Each point after the step
    where that sine is at least floor of its peak gives the gain error in dB, so the settling
    is resolved to the time step rather than to a cycle.
    """
    end = time[-1]
    if not step < final_start < end:
        raise MeasurementError(f"final window from {final_start:g} s does not follow the step at {step:g} s")
    inside = time >= final_start
    if np.count_nonzero(inside) < 16:
        raise MeasurementError("fewer than 16 points in the final window")

    # Fit the settled tone
    phase = 2 * np.pi * f0 * time
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(time)])
    output, *_ = np.linalg.lstsq(basis[inside], vout[inside], rcond=None)
    source, *_ = np.linalg.lstsq(basis[inside], vin[inside], rcond=None)
    settled = basis @ output
    peak = float(np.hypot(output[0], output[1]))
    if peak <= 0:
        raise MeasurementError("no tone at the end of the record")
    gain_db = 20 * np.log10(peak / float(np.hypot(source[0], source[1])))

    # Compare point by point away from the zero crossings
    usable = (time > step) & (np.abs(settled - output[2]) >= floor * peak)
    ratio = (vout[usable] - output[2]) / (settled[usable] - output[2])
    if np.any(ratio <= 0):
        error_db = np.full(len(ratio), np.inf)
        error_db[ratio > 0] = 20 * np.log10(ratio[ratio > 0])
    else:
        error_db = 20 * np.log10(ratio)
    outside = np.flatnonzero(np.abs(error_db) > band_db)
    times = time[usable]
    if len(outside) and times[outside[-1]] >= final_start:
        raise MeasurementError("gain has not settled by the final window")
    settle = float(times[outside[-1]] - step) if len(outside) else 0.0

    # Output common mode against its settled value
    cm_final = float(np.mean(vocm[inside]))
    after = time > step
    excursion = float(np.max(np.abs(vocm[after] - cm_final)))
    return {"gain_db": gain_db, "peak_error_db": float(np.max(np.abs(error_db))),
            "settle_us": settle * 1e6, "cm_excursion_mv": excursion * 1e3}
