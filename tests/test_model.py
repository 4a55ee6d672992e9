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


def test_load_resistance_from_the_output_resistance():
    branch = model.Branch(control=0.5, common=0.7, source=0.1, current=3e-4, gds1=1e-3, gm1=5e-4,
                          gch1=1e-3, gm2=2e-3, gds2=3e-5)
    measured = model.output_resistance(5.8e3, 18e-6, branch)
    assert model.load_resistance_for(measured, 18e-6, branch) == pytest.approx(5.8e3)
    with pytest.raises(model.ModelError):
        model.load_resistance_for(1e5, 18e-6, branch)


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


def test_device_cards_read_one_unit_of_the_grouped_triode_device():
    cards = blocks.device_cards()
    assert cards["M1"].startswith("sky130_fd_pr__nfet_01v8_lvt")
    shape = blocks.geometry(cards)
    assert shape.w1 * shape.l1 == pytest.approx(3 * blocks.size(cards["M1"], "w") * blocks.size(cards["M1"], "l") * 1e-12)


def test_schematic_groups_match_the_ranges():
    assert blocks.group_units() == {1: 1, 2: 2, 3: 6}
    blocks.check_ranges()


def test_schematic_with_a_group_too_few_fails(tmp_path):
    text = blocks.CORE.read_text().replace("XM1P9A SNP VG3", "XM1P9A SNX VG3")
    schematic = tmp_path / "fg_core.spice"
    schematic.write_text(text)
    with pytest.raises(model.ModelError, match="range C"):
        blocks.check_ranges(schematic)


def test_unit_stack_of_another_length_fails(tmp_path):
    text = blocks.CORE.read_text().replace(
        "XM1P1C M1P1C VC VSS VSS", "XM1P1C M1P1C VC M1P1D VSS").replace(
        "XM1P2A SNP", "XM1P1D M1P1D VC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=3\nXM1P2A SNP", 1)
    schematic = tmp_path / "fg_core.spice"
    schematic.write_text(text)
    with pytest.raises(model.ModelError, match="XM1P1D"):
        blocks.device_cards(schematic)


def test_taps_follow_the_range_map():
    taps = blocks.read_taps()
    assert (taps[0], taps[11], taps[22], taps[31]) == (4, 0, 1, 31)
    assert sorted(taps) == list(range(model.CODES))


def test_range_map_with_a_tap_twice_fails(tmp_path):
    path = tmp_path / "fg_range_map.sv"
    path.write_text(tables.TAP_TABLE.read_text().replace("5'd1:  TAP = 5'd6;", "5'd1:  TAP = 5'd4;"))
    with pytest.raises(model.ModelError, match="onto the 32 taps"):
        blocks.read_taps(path)


def test_range_map_with_other_range_starts_fails(tmp_path):
    path = tmp_path / "fg_range_map.sv"
    path.write_text(tables.TAP_TABLE.read_text().replace("RANGE_B_FIRST = 5'd11", "RANGE_B_FIRST = 5'd12"))
    with pytest.raises(model.ModelError, match="range starts"):
        blocks.read_taps(path)


def test_ranges_cover_every_code_once():
    codes = [code for gain_range in model.RANGES for code in gain_range.codes]
    assert codes == list(range(model.CODES))
    assert [model.range_of(code).name for code in (0, 10, 11, 21, 22, 31)] == ["A", "A", "B", "B", "C", "C"]
    assert [gain_range.units for gain_range in model.RANGES] == [1, 3, 9]
    with pytest.raises(model.ModelError):
        model.range_of(32)


def test_parallel_units_multiply_the_current():
    unit = device()
    assert model.channel_current(model.parallel(unit, 9), 1.0, 0.1) == pytest.approx(
        9 * model.channel_current(unit, 1.0, 0.1))


def test_floor_adds_to_the_follower_current_alone():
    triode, follower = device(), device(beta=60e-3, lambda_=0.05)
    bare = model.branch_point(triode, follower, 0.3, 0.7, 0.9)
    floored = model.branch_point(triode, follower, 0.3, 0.7, 0.9, floor=5e-6)
    assert floored.current == pytest.approx(model.channel_current(triode, 1.0, floored.source) + 5e-6, rel=1e-3)
    assert model.channel_current(follower, 0.7 - floored.source, 0.9 - floored.source) == pytest.approx(
        floored.current, rel=1e-6)
    assert floored.source < bare.source and floored.gm2 > bare.gm2


def test_floor_leaves_saturation_near_vss():
    assert model.floor_sink(5e-6, 0.2, UT) == pytest.approx(5e-6, rel=1e-3)
    assert model.floor_sink(5e-6, 0.0, UT) == 0.0
    # A follower nearly off still balances against the floor.
    triode, follower = device(), device(beta=60e-3, lambda_=0.05)
    assert 0 < model.source_voltage(triode, follower, 0.9, 0.35, 0.9, floor=5e-6) < 0.35


def test_flicker_of_units_falls_with_their_area():
    branch = model.Branch(control=0.5, common=0.7, source=0.1, current=3e-4, gds1=1e-3, gm1=5e-4,
                          gch1=2e-3, gm2=2e-3, gds2=0.0)
    coefficients = model.NoiseCoefficients(gamma1=1.0, kf1=1e-24, gamma2=1.0, kf2=0.0, gamma_load=1.0, kf_load=0.0)
    shape = model.Geometry(w1=4e-6, l1=1.5e-6, w2=100e-6, l2=0.5e-6, w_load=100e-6, l_load=2e-6)
    one = model.flicker_noise(branch, coefficients, shape, 0.0, 1e3)
    assert model.flicker_noise(branch, coefficients, shape, 0.0, 1e3, units=9) == pytest.approx(one / 9)


def test_range_law_recovers_v0_and_af(monkeypatch):
    # A branch whose Gm is exactly Af N K1 (VC - VS + V0) gives back its V0 and Af.
    law_af, law_v0, beta = 0.8, 0.03, 1e-3
    corner = range_corner(beta)
    gain_range = model.RANGES[1]

    def branch(corner, code):
        conductance = gain_range.units * beta * (corner.control[code] + law_v0)
        return model.Branch(control=corner.control[code], common=0.7, source=0.15, current=1e-4, gds1=conductance,
                            gm1=1e-4, gch1=conductance, gm2=conductance * law_af / (1 - law_af), gds2=0.0)
    monkeypatch.setattr(model, "code_branch", branch)
    fitted = model.fit_range(corner, gain_range)
    assert fitted.v0 == pytest.approx(law_v0, rel=1e-6)
    assert fitted.af == pytest.approx(law_af, rel=1e-6)


def test_range_law_refuses_a_falling_gm(monkeypatch):
    corner = range_corner(1e-3)

    def branch(corner, code):
        conductance = 1e-3 * (1 - corner.control[code])
        return model.Branch(control=corner.control[code], common=0.7, source=0.15, current=1e-4, gds1=conductance,
                            gm1=1e-4, gch1=conductance, gm2=conductance, gds2=0.0)
    monkeypatch.setattr(model, "code_branch", branch)
    with pytest.raises(model.ModelError, match="does not rise"):
        model.fit_range(corner, model.RANGES[0])


def range_corner(beta):
    return model.Corner(name="tt", vdd=1.8, temperature=TEMPERATURE, taps=list(range(model.CODES)),
                        control=[0.15 + 0.02 * (code % 11) for code in range(model.CODES)],
                        common=[0.7] * model.CODES, triode=device(beta=beta), follower=device(beta=60e-3),
                        floor_current=5e-6, load_current=None, load_conductance=None, load_resistance=5.8e3,
                        sense_resistance=20e3, output_capacitance=1e-12)


def test_law_table_round_trip(tmp_path):
    rows = [{"range": gain_range.name, "first_code": gain_range.first, "last_code": gain_range.last,
             "units": gain_range.units, "floor_ua": 5.0 if gain_range.floor else 0.0, "vs_mv": 700.0,
             "v0_mv": 20.0, "af": 0.8, "law_error_db": 0.1} for gain_range in model.RANGES]
    model.write_csv(tmp_path / "ranges.csv", model.LAW_COLUMNS, rows)
    read = tables.read_laws(tmp_path / "ranges.csv")
    assert [row["range"] for row in read] == ["A", "B", "C"]
    assert read[2]["units"] == 9.0
    (tmp_path / "ranges.csv").write_text("range,units\nA,1\n")
    with pytest.raises(tables.TableError):
        tables.read_laws(tmp_path / "ranges.csv")


def test_source_band_follows_each_path():
    gates, drains = np.meshgrid(np.linspace(0.5, 1.5, 101), np.linspace(0.02, 0.32, 31), indexing="ij")
    keep = blocks.source_band(gates, drains, [1.0, 0.8], [0.1, 0.2])
    assert keep[np.isclose(gates, 0.9) & np.isclose(drains, 0.15)].all()
    assert not keep[np.isclose(gates, 0.9) & np.isclose(drains, 0.25)].any()
    assert not keep[np.isclose(gates, 0.7)].any() and not keep[np.isclose(gates, 1.15)].any()
    assert keep[np.isclose(gates, 1.08) & np.isclose(drains, 0.1)].all()


def test_model_against_circuit_gains():
    rows = [{"code": code, "tap": code, "gain_db": 0.8 * code} for code in range(model.CODES)]
    gains = [0.8 * code + (0.3 if code == 11 else 0.0) for code in range(model.CODES)]
    assert blocks.compare_gains(rows, gains) == pytest.approx(0.3)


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
