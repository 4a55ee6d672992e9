"""Gain and noise model of the freqgain core"""

import argparse
import csv
from dataclasses import dataclass, replace
import math
from pathlib import Path
import sys

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq, least_squares

from freqgain.tables import (CODE_COLUMNS, CODES, DENSITY_COLUMNS, LAW_COLUMNS, RANGE_CODES, RANGE_FIGURES, TableError,
                             read_codes, read_figures, read_laws)

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
SPOT_HZ = 1e6
THD_HZ = 2e6
OUTPUT_PPD = 0.5
SOURCE_OHM = 50.0
STEP_V = 0.05
LIMIT_DBC = -40.0



class ModelError(Exception):
    pass


# Gain ranges

@dataclass(frozen=True)
class Range:
    """Codes that share one set of M1's gate groups"""
    name: str
    first: int
    last: int
    units: int          # matched units of M1 on
    floor: bool         # current floor at the follower sources

    @property
    def codes(self):
        return range(self.first, self.last + 1)


RANGES = (Range("A", 0, 10, 1, True), Range("B", 11, 21, 3, True), Range("C", 22, 31, 9, False))


def range_of(code):
    for gain_range in RANGES:
        if gain_range.first <= code <= gain_range.last:
            return gain_range
    raise ModelError(f"code {code} lies in no gain range")


# Device law

@dataclass(frozen=True)
class Channel:
    """EKV law of a long channel, source at 0 and body on source

    I = Is (F(VP / Ut) - F((VP - n VDS) / Ut)) (1 + lambda VDS) / (1 + theta q), with
    F(x) = ln^2(1 + e^(x / 2)), VP = (VGS - VT + sigma VDS) / n, Is = 2 n beta Ut^2 and q the smoothed
    overdrive. In strong inversion and triode it is beta ((VGS - VT) VDS - n VDS^2 / 2), so beta is K1
    of "A 0.35um-CMOS low noise VGA", Section II, and the conductance is beta (VGS - VT - n VDS).
    sigma (drain-induced barrier lowering) keeps the conductance near the edge of saturation, where
    M1 sits at the lowest codes.
    """
    beta: float
    vt: float
    slope: float
    theta: float
    thermal_voltage: float
    lambda_: float = 0.0
    dibl: float = 0.0


def half_charge(x):
    return np.logaddexp(0, x / 2) ** 2


def channel_current(device, vgs, vds):
    ut, n = device.thermal_voltage, device.slope
    threshold = device.vt - device.dibl * vds
    pinch = (vgs - threshold) / n
    overdrive = 2 * n * ut * np.logaddexp(0, (vgs - threshold) / (2 * n * ut))
    current = 2 * n * device.beta * ut ** 2 * (half_charge(pinch / ut) - half_charge((pinch - vds) / ut))
    return current * (1 + device.lambda_ * vds) / (1 + device.theta * overdrive)


def parallel(device, units):
    """The law of several matched units side by side"""
    return replace(device, beta=device.beta * units)


def derivative(function, value, step=1e-5):
    return (function(value + step) - function(value - step)) / (2 * step)


def triode_conductance(device, vgs, vds):
    """gds1, the conductance that the follower's source sees"""
    return derivative(lambda v: channel_current(device, vgs, v), vds)


def channel_conductance(device, vgs):
    """Conductance at zero drain-source voltage, which sets the channel's thermal noise"""
    return derivative(lambda v: channel_current(device, vgs, v), 0.0)


def transconductance(device, vgs, vds):
    return derivative(lambda v: channel_current(device, v, vds), vgs)


# Branch

@dataclass(frozen=True)
class Branch:
    """One half of the core at one code: triode M1 under follower M2, on its load"""
    control: float      # VC - VS
    common: float       # VS
    source: float       # VSN
    current: float
    gds1: float
    gm1: float
    gch1: float
    gm2: float
    gds2: float


def floor_sink(floor, vsn, thermal_voltage):
    """The floor's current, saturated in weak inversion a few Ut above VSS

    At the input's largest swing the follower source can fall toward VSS, where the floor leaves
    saturation, so a constant current would leave the branch with no solution.
    """
    return floor * -np.expm1(-vsn / thermal_voltage)


def source_voltage(triode, follower, vc, vs, vout, floor=0.0):
    """VSN where M1's current and the floor's equal the follower's"""
    def balance(vsn):
        return (channel_current(triode, vc, vsn) + floor_sink(floor, vsn, follower.thermal_voltage)
                - channel_current(follower, vs - vsn, vout - vsn))
    if balance(0.0) * balance(vs) > 0:
        raise ModelError(f"no source voltage balances the branch at VC {vc:.3f} V, VS {vs:.3f} V")
    return brentq(balance, 0.0, vs, xtol=1e-9)


def branch_point(triode, follower, control, common, vout, floor=0.0):
    vc = common + control
    vsn = source_voltage(triode, follower, vc, common, vout, floor)
    return Branch(
        control=control, common=common, source=vsn,
        current=float(channel_current(triode, vc, vsn) + floor_sink(floor, vsn, follower.thermal_voltage)),
        gds1=float(triode_conductance(triode, vc, vsn)),
        gm1=float(transconductance(triode, vc, vsn)),
        gch1=float(channel_conductance(triode, vc)),
        gm2=float(transconductance(follower, common - vsn, vout - vsn)),
        gds2=float(triode_conductance(follower, common - vsn, vout - vsn)),
    )


def follower_gain(gm2, gds1):
    """Af, the share of the input that reaches M1's drain"""
    return gm2 / (gm2 + gds1)


def branch_transconductance(branch):
    """Gm = gds1 Af, the output current per volt at the follower's gate"""
    return branch.gds1 * follower_gain(branch.gm2, branch.gds1)


def follower_conductance(branch):
    """The follower's output conductance, lowered by M1's degeneration"""
    return branch.gds2 * branch.gds1 / (branch.gm2 + branch.gds1)


def output_resistance(load_resistance, load_conductance, branch):
    """RL in parallel with the load's ro and the follower's ro raised by M1's degeneration"""
    return 1 / (1 / load_resistance + load_conductance + follower_conductance(branch))


def load_resistance_for(measured, load_conductance, branch):
    """RL that gives a measured output resistance beside the load's and the follower's conductance"""
    conductance = 1 / measured - load_conductance - follower_conductance(branch)
    if conductance <= 0:
        raise ModelError(f"an output resistance of {measured:.4g} ohm leaves no conductance for RL")
    return 1 / conductance


def output_pole(resistance, capacitance):
    return 1 / (2 * math.pi * resistance * capacitance)


def input_share(sense_resistance):
    """The 50 ohm source against the input common-mode sense resistor"""
    return sense_resistance / (sense_resistance + SOURCE_OHM)


def voltage_gain(transconductance, resistance, share, pole, frequency):
    return share * transconductance * resistance / math.hypot(1, frequency / pole)


# Noise

@dataclass(frozen=True)
class NoiseCoefficients:
    """Excess thermal factors, 1/f constants (V^2 m^2 Hz^(EF - 1)) and 1/f exponents of the branch's devices"""
    gamma1: float
    kf1: float
    gamma2: float
    kf2: float
    gamma_load: float
    kf_load: float
    ef1: float = 1.0
    ef2: float = 1.0
    ef_load: float = 1.0


@dataclass(frozen=True)
class Geometry:
    w1: float
    l1: float
    w2: float
    l2: float
    w_load: float
    l_load: float


def thermal_noise(branch, coefficients, load_resistance, load_gm, temperature):
    """Input-referred thermal noise of one branch, V^2/Hz at the follower's gate"""
    four_kt = 4 * BOLTZMANN * temperature
    transconductance = branch_transconductance(branch)
    triode = four_kt * coefficients.gamma1 * branch.gch1 / branch.gds1 ** 2
    follower = four_kt * coefficients.gamma2 / branch.gm2
    load = four_kt * (1 / load_resistance + coefficients.gamma_load * load_gm) / transconductance ** 2
    return triode + follower + load


def flicker_noise(branch, coefficients, geometry, load_gm, frequency, units=1):
    """Input-referred 1/f noise of one branch, V^2/Hz at the follower's gate

    geometry holds one unit of M1, and units of them are on.
    """
    transconductance = branch_transconductance(branch)
    area = units * geometry.w1 * geometry.l1
    triode = (branch.gm1 / branch.gds1) ** 2 * coefficients.kf1 / (area * frequency ** coefficients.ef1)
    follower = coefficients.kf2 / (geometry.w2 * geometry.l2 * frequency ** coefficients.ef2)
    load = (load_gm ** 2 * coefficients.kf_load / (geometry.w_load * geometry.l_load * frequency ** coefficients.ef_load)
            / transconductance ** 2)
    return triode + follower + load


def input_noise(branch_density, share, temperature):
    """Differential input-referred density, V^2/Hz: two branches and the two 50 ohm sources"""
    return 2 * branch_density / share ** 2 + 2 * 4 * BOLTZMANN * temperature * SOURCE_OHM


# Linearity

def differential_current(triode, follower, branch, swing, vout, floor=0.0):
    """Output current difference of the two branches for a differential input swing"""
    vc = branch.common + branch.control

    def one_side(delta):
        vs = branch.common + delta
        return channel_current(triode, vc, source_voltage(triode, follower, vc, vs, vout, floor))
    return np.array([one_side(x / 2) - one_side(-x / 2) for x in np.atleast_1d(swing)])


def harmonic_ratio(transfer, amplitude, order=3, points=64):
    """Harmonic of the given order against the fundamental, in dBc, for a sine through a static transfer"""
    phase = 2 * math.pi * np.arange(points) / points
    spectrum = np.abs(np.fft.rfft(transfer(amplitude * np.sin(phase))))
    return 20 * math.log10(max(spectrum[order], 1e-30) / spectrum[1])


def third_harmonic(triode, follower, branch, amplitude, vout, floor=0.0):
    """HD3 of the branch pair for a differential input amplitude"""
    return harmonic_ratio(lambda swing: differential_current(triode, follower, branch, swing, vout, floor), amplitude)


def largest_input(triode, follower, branch, vout, limit_dbc=LIMIT_DBC, smallest=0.01, octaves=7, floor=0.0):
    """Largest differential input amplitude at the follower gates for which HD3 stays below limit_dbc

    HD3 rises as the square of the amplitude while the pair is weakly nonlinear. The amplitude is
    doubled from smallest until HD3 reaches the limit, and the crossing is solved inside that octave.
    """
    def excess(amplitude):
        return third_harmonic(triode, follower, branch, amplitude, vout, floor) - limit_dbc

    low = smallest
    if excess(low) >= 0:
        raise ModelError(f"HD3 reaches {limit_dbc:g} dBc already at {low:g} V")
    for _ in range(octaves):
        high = 2 * low
        if excess(high) >= 0:
            return brentq(excess, low, high, xtol=1e-4 * low)
        low = high
    raise ModelError(f"HD3 stays below {limit_dbc:g} dBc up to {low:g} V")


def input_range(corner, code, limit_dbc=LIMIT_DBC):
    """Largest differential input at the pins, in Vppd, for HD3 at limit_dbc"""
    triode, floor = code_devices(corner, code)
    branch = code_branch(corner, code)
    amplitude = largest_input(triode, corner.follower, branch, corner.vdd / 2, limit_dbc, floor=floor)
    return 2 * amplitude / input_share(corner.sense_resistance)


# Fits

def fit_channel(vgs, vds, current, temperature, lambda_=0.0, conductance=None):
    """beta, VT, n and theta of the channel law, by relative least squares on the currents

    Given the conductance dI/dVDS at the same points, the fit also takes sigma and holds both.
    """
    vgs, vds, current = (np.asarray(values, dtype=float) for values in (vgs, vds, current))
    if len(current) < 5 or np.any(current <= 0):
        raise ModelError("channel fit needs at least five positive currents")
    if conductance is not None:
        conductance = np.asarray(conductance, dtype=float)
        if conductance.shape != current.shape or np.any(conductance <= 0):
            raise ModelError("channel fit needs a positive conductance at every current")
    thermal_voltage = BOLTZMANN * temperature / CHARGE

    def law(parameters):
        beta, vt, slope, theta, dibl = parameters
        return Channel(beta, vt, slope, theta, thermal_voltage, lambda_, dibl)

    def residual(parameters):
        device = law(parameters)
        errors = [channel_current(device, vgs, vds) / current - 1]
        if conductance is not None:
            errors.append(triode_conductance(device, vgs, vds) / conductance - 1)
        return np.concatenate(errors)
    highest_dibl = 1.0 if conductance is not None else 0.0
    result = least_squares(residual, [5e-3, 0.4, 1.3, 0.1, 0.0], x_scale=[5e-3, 0.1, 0.1, 0.1, 0.01],
                           bounds=([1e-6, -0.5, 1.0, 0.0, 0.0], [10, 1.5, 3.0, 5.0, max(highest_dibl, 1e-12)]))
    if not result.success:
        raise ModelError(f"channel fit failed: {result.message}")
    return law(result.x)


def fit_flicker(frequency, density):
    """White level A, 1/f coefficient B and exponent EF of a density S = A + B / f^EF"""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if len(density) < 4 or np.any(density <= 0) or np.any(frequency <= 0):
        raise ModelError("noise density or frequency is not positive")
    reference = 1e6

    # Fit in logarithms, so that every decade weighs alike
    def residual(parameters):
        log_white, log_flicker, exponent = parameters
        model = np.exp(log_white) + np.exp(log_flicker) * (reference / frequency) ** exponent
        return np.log(model / density)
    guess = math.log(density.min())
    result = least_squares(residual, [guess, guess, 1.0], bounds=([-np.inf, -np.inf, 0.5], [np.inf, np.inf, 1.5]))
    if not result.success:
        raise ModelError(f"noise fit failed: {result.message}")
    log_white, log_flicker, exponent = result.x
    return math.exp(log_white), math.exp(log_flicker) * reference ** exponent, exponent


# Tables

@dataclass
class Corner:
    name: str
    vdd: float
    temperature: float
    taps: list             # string tap of each code
    control: list          # VC - VS at each code
    common: list           # VS at each code
    triode: Channel        # one unit of M1
    follower: Channel
    floor_current: float   # sunk at each follower source in the ranges that have the floor
    load_current: CubicSpline       # load current against its gate voltage
    load_conductance: CubicSpline   # load ro^-1 against its gate voltage
    load_resistance: float
    sense_resistance: float
    output_capacitance: float
    coefficients: NoiseCoefficients = None
    geometry: Geometry = None


def code_devices(corner, code):
    """M1 with the units of the code's range on, and the floor current at its follower source"""
    gain_range = range_of(code)
    return parallel(corner.triode, gain_range.units), corner.floor_current if gain_range.floor else 0.0


def code_branch(corner, code):
    triode, floor = code_devices(corner, code)
    return branch_point(triode, corner.follower, corner.control[code], corner.common[code], corner.vdd / 2, floor)


def load_point(corner, current):
    """Gate voltage, transconductance and output conductance of the load at a current"""
    gates = corner.load_current.x
    lowest, highest = gates[0], gates[-1]
    if not min(corner.load_current(lowest), corner.load_current(highest)) < current < max(
            corner.load_current(lowest), corner.load_current(highest)):
        raise ModelError(f"load sweep does not reach {current * 1e6:.1f} uA")
    gate = brentq(lambda v: corner.load_current(v) - current, lowest, highest)
    return gate, abs(float(corner.load_current(gate, 1))), float(corner.load_conductance(gate))


def output_node(corner, branch):
    """The load's transconductance, and the output resistance and pole of a branch"""
    _, load_gm, load_gds = load_point(corner, branch.current)
    resistance = output_resistance(corner.load_resistance, load_gds, branch)
    return load_gm, resistance, output_pole(resistance, corner.output_capacitance)


def code_row(corner, code):
    gain_range = range_of(code)
    triode, floor = code_devices(corner, code)
    branch = code_branch(corner, code)
    load_gm, resistance, pole = output_node(corner, branch)
    transconductance = branch_transconductance(branch)
    share = input_share(corner.sense_resistance)
    gain = voltage_gain(transconductance, resistance, share, pole, SPOT_HZ)
    thermal = input_noise(thermal_noise(branch, corner.coefficients, corner.load_resistance, load_gm,
                                        corner.temperature), share, corner.temperature)
    flicker = 2 * flicker_noise(branch, corner.coefficients, corner.geometry, load_gm, SPOT_HZ,
                                gain_range.units) / share ** 2
    core_gain = transconductance * resistance / math.hypot(1, THD_HZ / pole)
    amplitude = OUTPUT_PPD / 2 / core_gain
    return {
        "code": code,
        "tap": corner.taps[code],
        "units": gain_range.units,
        "vs_mv": 1e3 * branch.common,
        "vc_minus_vs_mv": 1e3 * branch.control,
        "gds1_us": 1e6 * branch.gds1,
        "af": follower_gain(branch.gm2, branch.gds1),
        "gm_us": 1e6 * transconductance,
        "rout_kohm": resistance / 1e3,
        "gain_db": 20 * math.log10(gain),
        "f3db_mhz": pole / 1e6,
        "noise_nv": 1e9 * math.sqrt(thermal + flicker),
        "thermal_nv": 1e9 * math.sqrt(thermal),
        "flicker_nv": 1e9 * math.sqrt(flicker),
        "hd3_dbc": third_harmonic(triode, corner.follower, branch, amplitude, corner.vdd / 2, floor),
    }


# Range law

@dataclass(frozen=True)
class RangeLaw:
    """Gm = Af N K1 (VC - VS + V0) through one range's codes, with N units of M1 on"""
    gain_range: Range
    v0: float
    af: float


def fit_range(corner, gain_range):
    """V0 and Af of one range, by a straight line through Gm / (N K1) against VC - VS"""
    codes = list(gain_range.codes)
    if len(codes) < 2:
        raise ModelError(f"range {gain_range.name} needs two codes for its law")
    conductance = gain_range.units * corner.triode.beta
    controls = np.array([corner.control[code] for code in codes])
    margins = np.array([branch_transconductance(code_branch(corner, code)) / conductance for code in codes])
    af, intercept = np.polyfit(controls, margins, 1, w=1 / margins)
    if af <= 0:
        raise ModelError(f"range {gain_range.name}: Gm does not rise with VC - VS")
    return RangeLaw(gain_range, v0=float(intercept / af), af=float(af))


def law_gain_db(corner, law, code):
    """Gain of one code from its range's V0 and Af"""
    _, resistance, pole = output_node(corner, code_branch(corner, code))
    transconductance = law.af * law.gain_range.units * corner.triode.beta * (corner.control[code] + law.v0)
    return 20 * math.log10(voltage_gain(transconductance, resistance, input_share(corner.sense_resistance), pole,
                                        SPOT_HZ))


def law_row(corner, law, rows):
    gain_range = law.gain_range
    error = max(abs(law_gain_db(corner, law, code) - rows[code]["gain_db"]) for code in gain_range.codes)
    return {
        "range": gain_range.name,
        "first_code": gain_range.first,
        "last_code": gain_range.last,
        "units": gain_range.units,
        "floor_ua": 1e6 * corner.floor_current if gain_range.floor else 0.0,
        "vs_mv": 1e3 * float(np.mean([corner.common[code] for code in gain_range.codes])),
        "v0_mv": 1e3 * law.v0,
        "af": law.af,
        "law_error_db": error,
    }


def density_rows(corner, code=CODES - 1):
    branch = code_branch(corner, code)
    units = range_of(code).units
    _, load_gm, _ = load_point(corner, branch.current)
    share = input_share(corner.sense_resistance)
    thermal = input_noise(thermal_noise(branch, corner.coefficients, corner.load_resistance, load_gm,
                                        corner.temperature), share, corner.temperature)
    rows = []
    for frequency in np.logspace(3, 8, 51):
        flicker = 2 * flicker_noise(branch, corner.coefficients, corner.geometry, load_gm, frequency, units) / share ** 2
        rows.append({"freq_hz": frequency, "total_nv": 1e9 * math.sqrt(thermal + flicker),
                     "thermal_nv": 1e9 * math.sqrt(thermal), "flicker_nv": 1e9 * math.sqrt(flicker)})
    return rows


def write_csv(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({name: (f"{value:.6g}" if isinstance(value, float) else value)
                             for name, value in row.items()})


def print_table(rows, stream=sys.stdout):
    print(" ".join(f"{name:>14}" for name in CODE_COLUMNS), file=stream)
    for row in rows:
        print(" ".join(f"{row[name]:>14.4g}" if name != "code" else f"{int(row[name]):>14d}"
                       for name in CODE_COLUMNS), file=stream)


def print_laws(rows, stream=sys.stdout):
    print(" ".join(f"{name:>14}" for name in LAW_COLUMNS), file=stream)
    for row in rows:
        print(" ".join(f"{row[name]:>14}" if isinstance(row[name], (str, int)) else f"{row[name]:>14.4g}"
                       for name in LAW_COLUMNS), file=stream)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    show = commands.add_parser("show", help="print the 32-code table of a corner")
    show.add_argument("folder", help="build/model/CORNER")
    arguments = parser.parse_args(argv)

    rows = read_codes(Path(arguments.folder) / "codes.csv")
    print(f"model of {arguments.folder}")
    print_table(rows)
    print("law of each range, Gm = Af N K1 (VC - VS + V0)")
    print_laws(read_laws(Path(arguments.folder) / "ranges.csv"))

    # Print the largest inputs for the HD3 limit
    figures = read_figures(Path(arguments.folder) / "figures.txt", RANGE_FIGURES)
    print(f"largest input for HD3 at {LIMIT_DBC:g} dBc, 2 MHz")
    for code in RANGE_CODES:
        print(f"code {code:>2}: {figures[f'vin_code{code}_vppd']:.4g} Vppd")
    return 0


def command_line():
    try:
        return main()
    except (ModelError, TableError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(command_line())
