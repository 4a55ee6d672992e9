"""Gain and noise model tests"""

import math

import numpy as np
import pytest

from freqgain import blocks, model, tables

TEMPERATURE = 300.0
UT = model.BOLTZMANN * TEMPERATURE / model.CHARGE


def device(beta=5e-3, vt=0.45, slope=1.3, theta=0.1, lambda_=0.0, dibl=0.0):
    return model.Channel(beta, vt, slope, theta, UT, lambda_, dibl)


def test_strong_inversion_triode_follows_the_square_law():
    law = device(theta=0.0)
    vgs, vds = 1.4, 0.1
    expected = law.beta * ((vgs - law.vt) * vds - law.slope * vds ** 2 / 2)
    assert model.channel_current(law, vgs, vds) == pytest.approx(expected, rel=0.01)
    assert model.triode_conductance(law, vgs, vds) == pytest.approx(
        law.beta * (vgs - law.vt - law.slope * vds), rel=0.01)


def test_channel_fit_recovers_its_law():
    law = device()
    vgs, vds = np.meshgrid(np.linspace(0.6, 1.3, 15), np.linspace(0.05, 0.2, 6))
    current = model.channel_current(law, vgs.ravel(), vds.ravel())
    fitted = model.fit_channel(vgs.ravel(), vds.ravel(), current, TEMPERATURE)
    assert fitted.beta == pytest.approx(law.beta, rel=0.01)
    assert fitted.vt == pytest.approx(law.vt, abs=0.005)


def test_channel_fit_refuses_negative_currents():
    with pytest.raises(model.ModelError):
        model.fit_channel([0.6, 0.7, 0.8, 0.9, 1.0], [0.1] * 5, [1e-4, 2e-4, -3e-4, 4e-4, 5e-4], TEMPERATURE)


def test_follower_gain_and_branch_transconductance():
    assert model.follower_gain(2e-3, 1e-3) == pytest.approx(2 / 3)
    branch = model.Branch(control=0.5, common=0.7, source=0.1, current=3e-4, gds1=1e-3, gm1=5e-4,
                          gch1=1.2e-3, gm2=2e-3, gds2=0.0)
    assert model.branch_transconductance(branch) == pytest.approx(2e-3 / 3)


def test_voltage_gain_at_and_below_the_pole():
    assert model.voltage_gain(1e-3, 1e4, 1.0, 1e12, 1e6) == pytest.approx(10.0)
    assert model.voltage_gain(1e-3, 1e4, 0.5, 2e7, 2e7) == pytest.approx(5 / math.sqrt(2))
    assert model.output_pole(1e4, 1e-12) == pytest.approx(15.915e6, rel=1e-4)


def test_input_share_against_the_source():
    assert model.input_share(20e3) == pytest.approx(20e3 / 20050)


def test_output_resistance_of_a_bare_resistor():
    branch = model.Branch(control=0.5, common=0.7, source=0.1, current=3e-4, gds1=1e-3, gm1=5e-4,
                          gch1=1e-3, gm2=2e-3, gds2=3e-5)
    assert model.output_resistance(1e4, 0.0, branch) == pytest.approx(1 / (1e-4 + 1e-5))


def test_source_noise_alone():
    density = model.input_noise(0.0, 1.0, TEMPERATURE)
    assert math.sqrt(density) * 1e9 == pytest.approx(1.2871, rel=1e-3)


def test_thermal_noise_of_each_device():
    branch = model.Branch(control=0.5, common=0.7, source=0.1, current=3e-4, gds1=1e-3, gm1=5e-4,
                          gch1=2e-3, gm2=2e-3, gds2=0.0)
    coefficients = model.NoiseCoefficients(gamma1=1.0, kf1=0.0, gamma2=0.5, kf2=0.0, gamma_load=0.0, kf_load=0.0)
    four_kt = 4 * model.BOLTZMANN * TEMPERATURE
    expected = four_kt * 2e-3 / 1e-6 + four_kt * 0.5 / 2e-3 + four_kt / 1e4 / (2e-3 / 3) ** 2
    assert model.thermal_noise(branch, coefficients, 1e4, 1e-3, TEMPERATURE) == pytest.approx(expected)


def test_flicker_noise_falls_as_one_over_f():
    branch = model.Branch(control=0.5, common=0.7, source=0.1, current=3e-4, gds1=1e-3, gm1=5e-4,
                          gch1=2e-3, gm2=2e-3, gds2=0.0)
    coefficients = model.NoiseCoefficients(gamma1=1.0, kf1=1e-24, gamma2=1.0, kf2=2e-24, gamma_load=1.0, kf_load=0.0)
    shape = model.Geometry(w1=10e-6, l1=0.5e-6, w2=100e-6, l2=0.5e-6, w_load=100e-6, l_load=2e-6)
    low = model.flicker_noise(branch, coefficients, shape, 1e-3, 1e3)
    high = model.flicker_noise(branch, coefficients, shape, 1e-3, 1e4)
    assert low / high == pytest.approx(10.0)
    expected = 0.25 * 1e-24 / (5e-12 * 1e3) + 2e-24 / (50e-12 * 1e3)
    assert low == pytest.approx(expected)


def test_flicker_fit_recovers_white_corner_and_exponent():
    frequency = np.logspace(3, 8, 51)
    fitted = model.fit_flicker(frequency, 4e-24 + 2e-18 / frequency ** 0.85)
    assert fitted[0] == pytest.approx(4e-24, rel=1e-3)
    assert fitted[1] == pytest.approx(2e-18, rel=1e-3)
    assert fitted[2] == pytest.approx(0.85, abs=1e-3)


def test_flicker_fit_refuses_negative_density():
    with pytest.raises(model.ModelError):
        model.fit_flicker([1e3, 1e4, 1e5], [1e-20, -1e-21, 1e-22])


def test_third_harmonic_of_a_cubic():
    amplitude, cubic = 0.1, -0.4
    expected = 20 * math.log10(abs(cubic) * amplitude ** 3 / 4 / (amplitude + 3 * cubic * amplitude ** 3 / 4))
    assert model.harmonic_ratio(lambda x: x + cubic * x ** 3, amplitude) == pytest.approx(expected, abs=0.01)
    assert model.harmonic_ratio(lambda x: x + cubic * x ** 3, 2 * amplitude) == pytest.approx(expected + 12.0, abs=0.2)


def test_branch_balances_its_two_devices():
    triode, follower = device(), device(beta=60e-3, lambda_=0.05)
    branch = model.branch_point(triode, follower, 0.5, 0.7, 0.9)
    assert model.channel_current(triode, 1.2, branch.source) == pytest.approx(
        model.channel_current(follower, 0.7 - branch.source, 0.9 - branch.source), rel=1e-6)
    higher = model.branch_point(triode, follower, 0.6, 0.7, 0.9)
    assert higher.gds1 > branch.gds1 and higher.source < branch.source


def test_codes_table_round_trip(tmp_path):
    rows = [{name: float(code) for name in model.CODE_COLUMNS} for code in range(model.CODES)]
    model.write_csv(tmp_path / "codes.csv", model.CODE_COLUMNS, rows)
    assert tables.read_codes(tmp_path / "codes.csv")[31]["gain_db"] == 31.0


def test_printed_figure_missing_or_repeated():
    assert blocks.printed("transistor_gain = 10.06\n", "transistor_gain", "test") == pytest.approx(10.06)
    with pytest.raises(model.ModelError):
        blocks.printed("transistor_gain = \n", "transistor_gain", "test")
    with pytest.raises(model.ModelError):
        blocks.printed("transistor_gain = 1\ntransistor_gain = 2\n", "transistor_gain", "test")


def test_operating_points_must_cover_every_code():
    text = "".join(f"point {code} 0.1 0.68 0.15 0.15\n" for code in range(31))
    with pytest.raises(model.ModelError):
        blocks.read_points(text, "test")
    text += "point 31 0.52 0.68 0.108 0.108\n"
    assert blocks.read_points(text, "test")[31][0] == pytest.approx(0.52)


def test_sweep_file_missing_or_garbled(tmp_path):
    with pytest.raises(model.ModelError):
        blocks.read_columns(tmp_path / "triode.txt", ["v(g1)"])
    path = tmp_path / "triode.txt"
    path.write_text(" v-sweep v(g1)\n 0.1 0.1\n 0.2 nonsense\n")
    with pytest.raises(model.ModelError):
        blocks.read_columns(path, ["v(g1)"])


def test_failed_simulation_fails(tmp_path, monkeypatch):
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "broken.sp").write_text("* broken deck\n.include HEADER\nR1 a 0 1k\n.control\nop\n.endc\n.end\n")
    monkeypatch.setattr(blocks, "DECKS", decks)
    environment = blocks.Environment(tmp_path / "run", "tt", 1.8, 27.0, tmp_path / "missing.spice",
                                     tmp_path / "missing.spice")
    with pytest.raises(model.ModelError):
        blocks.simulate(environment, "broken", {})


def test_bench_needs_signoff_environment():
    with pytest.raises(model.ModelError):
        blocks.Environment.from_signoff({"SIGNOFF_DIR": "/tmp"})


def test_device_cards_refuse_the_grouped_triode_device():
    # M1 is now nine units in three gate groups, which the model's single device does not describe
    with pytest.raises(model.ModelError, match="XM1P"):
        blocks.device_cards()


def test_channel_fit_with_conductance_recovers_barrier_lowering():
    law = device(dibl=0.03)
    gates, drains = np.meshgrid(np.linspace(0.6, 1.3, 15), np.linspace(0.05, 0.25, 9))
    gates, drains = gates.ravel(), drains.ravel()
    current = model.channel_current(law, gates, drains)
    conductance = model.triode_conductance(law, gates, drains)
    fitted = model.fit_channel(gates, drains, current, TEMPERATURE, conductance=conductance)
    assert fitted.dibl == pytest.approx(0.03, abs=0.002)
    assert fitted.beta == pytest.approx(law.beta, rel=0.01)


def cubic_branch():
    """A branch of the test devices near the lowest code, where the pair is most nonlinear"""
    return device(), device(beta=60e-3, lambda_=0.05)


def test_largest_input_meets_its_limit():
    triode, follower = cubic_branch()
    branch = model.branch_point(triode, follower, 0.05, 0.7, 0.9)
    amplitude = model.largest_input(triode, follower, branch, 0.9)
    print(f"largest input {amplitude * 1e3:.2f} mV peak")
    assert model.third_harmonic(triode, follower, branch, amplitude, 0.9) == pytest.approx(-40.0, abs=0.01)
    assert model.third_harmonic(triode, follower, branch, 0.9 * amplitude, 0.9) < -40.0

    # Raise the limit by 12 dB where HD3 still rises as the square of the input
    small = model.largest_input(triode, follower, branch, 0.9, limit_dbc=-70.0, smallest=0.001)
    larger = model.largest_input(triode, follower, branch, 0.9, limit_dbc=-58.0, smallest=0.001)
    print(f"-70 dBc at {small * 1e3:.2f} mV, -58 dBc at {larger * 1e3:.2f} mV")
    assert larger / small == pytest.approx(2.0, rel=0.01)


@pytest.mark.parametrize("control, expected", [(0.05, "lower"), (0.5, "higher")])
def test_largest_input_grows_with_control(control, expected):
    # M1 further from the edge of saturation takes a larger input.
    triode, follower = cubic_branch()
    middle = model.branch_point(triode, follower, 0.2, 0.7, 0.9)
    other = model.branch_point(triode, follower, control, 0.7, 0.9)
    reference = model.largest_input(triode, follower, middle, 0.9)
    found = model.largest_input(triode, follower, other, 0.9)
    print(f"VC - VS {control}: {found * 1e3:.2f} mV against {reference * 1e3:.2f} mV at 0.2 V")
    assert (found < reference) if expected == "lower" else (found > reference)


def test_largest_input_outside_the_search_fails():
    triode, follower = cubic_branch()
    branch = model.branch_point(triode, follower, 0.05, 0.7, 0.9)
    with pytest.raises(model.ModelError):
        model.largest_input(triode, follower, branch, 0.9, limit_dbc=-200.0)
    with pytest.raises(model.ModelError):
        model.largest_input(triode, follower, branch, 0.9, limit_dbc=-40.0, octaves=1)
