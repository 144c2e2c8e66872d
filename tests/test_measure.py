import math

import numpy as np
import pytest
from scipy.optimize import brentq

from alpine_beacon import measure

F0 = 24.125e9
PERIOD = 1 / F0


def uneven_time(periods, points_per_period=100, seed=1):
    generator = np.random.default_rng(seed)
    steps = PERIOD / points_per_period * generator.uniform(0.5, 1.5, periods * points_per_period)
    return np.concatenate(([0.0], np.cumsum(steps)))


# unit helpers

def test_unit_helpers():
    assert measure.dbm(1e-3) == pytest.approx(0.0, abs=1e-12)
    assert measure.dbm(10e-3) == pytest.approx(10.0)
    assert measure.watt(10.0) == pytest.approx(10e-3)
    assert measure.db20(0.5) == pytest.approx(-6.0206, abs=1e-4)
    assert measure.db10(0.5) == pytest.approx(-3.0103, abs=1e-4)


# fundamental power

def test_one_volt_sine_is_10_dbm_with_harmonics_and_uneven_steps():
    time = uneven_time(30)
    voltage = (
        0.2
        + np.sin(2 * np.pi * F0 * time + 0.3)
        + 0.3 * np.sin(2 * np.pi * 2 * F0 * time)
        + 0.1 * np.cos(2 * np.pi * 3 * F0 * time)
    )
    power = measure.fundamental_power_dbm(time, voltage, F0, 50.0, 10)
    assert power == pytest.approx(10.0, abs=0.01)


def test_fundamental_power_scales_with_amplitude_and_load():
    time = uneven_time(20)
    voltage = 0.5 * np.cos(2 * np.pi * F0 * time)
    assert measure.fundamental_power_dbm(time, voltage, F0, 50.0, 8) == pytest.approx(3.9794, abs=0.01)
    assert measure.fundamental_power_dbm(time, voltage, F0, 100.0, 8) == pytest.approx(0.9691, abs=0.01)


def test_fundamental_power_takes_the_last_periods():
    time = uneven_time(40)
    amplitude = np.where(time < time[-1] - 12 * PERIOD, 0.1, 1.0)
    voltage = amplitude * np.sin(2 * np.pi * F0 * time)
    assert measure.fundamental_power_dbm(time, voltage, F0, 50.0, 10) == pytest.approx(10.0, abs=0.01)
    assert measure.fundamental_power_dbm(time, voltage, F0, 50.0, 24) < 5.0


def test_fundamental_power_rejects_bad_records():
    time = uneven_time(5)
    voltage = np.sin(2 * np.pi * F0 * time)
    with pytest.raises(ValueError):
        measure.fundamental_power_dbm(time, voltage, F0, 50.0, 6)
    with pytest.raises(ValueError):
        measure.fundamental_power_dbm(time, np.where(time > 2 * PERIOD, np.nan, voltage), F0, 50.0, 2)
    with pytest.raises(ValueError):
        measure.fundamental_power_dbm(time[::-1], voltage, F0, 50.0, 2)
    repeated = time.copy()
    repeated[10] = repeated[9]
    with pytest.raises(ValueError):
        measure.fundamental_power_dbm(repeated, voltage, F0, 50.0, 2)
    with pytest.raises(ValueError):
        measure.fundamental_power_dbm(time, voltage[:-1], F0, 50.0, 2)
    with pytest.raises(ValueError):
        measure.fundamental_power_dbm(time, voltage, F0, 50.0, 0)
    with pytest.raises(ValueError):
        measure.fundamental_power_dbm(time, voltage, F0, 50.0, 1.5)
    with pytest.raises(ValueError):
        measure.fundamental_power_dbm([], [], F0, 50.0, 1)


# average current

def test_average_over_periods_ignores_ripple_and_earlier_record():
    time = uneven_time(20)
    current = np.where(time < time[-1] - 5 * PERIOD, 5e-3, 2e-3 + 1e-3 * np.sin(2 * np.pi * F0 * time + 1.0))
    assert measure.average_over_periods(time, current, F0, 4) == pytest.approx(2e-3, rel=1e-3)
    assert measure.average_over_periods(time, 3 * current, F0, 4) == pytest.approx(6e-3, rel=1e-3)


def test_average_over_periods_rejects_bad_records():
    time = uneven_time(3)
    current = np.ones_like(time)
    with pytest.raises(ValueError):
        measure.average_over_periods(time, current, F0, 4)
    current[-1] = np.nan
    with pytest.raises(ValueError):
        measure.average_over_periods(time, current, F0, 2)


# compression point

def tanh_sweep(gain_db, saturation_volt, input_dbm):
    gain = 10 ** (gain_db / 20)
    amplitude_in = np.sqrt(2 * 50.0 * measure.watt(input_dbm))
    amplitude_out = saturation_volt * np.tanh(gain * amplitude_in / saturation_volt)
    return measure.dbm(amplitude_out**2 / (2 * 50.0))


@pytest.mark.parametrize("compression_db", [1.0, 3.0])
def test_compression_point_of_tanh_curve(compression_db):
    gain_db, saturation_volt = 20.0, 1.0
    x = brentq(lambda x: math.tanh(x) / x - 10 ** (-compression_db / 20), 1e-3, 10.0)
    amplitude_in = x * saturation_volt / 10 ** (gain_db / 20)
    expected_in = float(measure.dbm(amplitude_in**2 / 100.0))
    expected_out = float(measure.dbm((saturation_volt * math.tanh(x)) ** 2 / 100.0))

    input_dbm = np.arange(-40.0, 0.01, 0.25)
    p_in, p_out = measure.compression_point(input_dbm, tanh_sweep(gain_db, saturation_volt, input_dbm), compression_db)
    assert p_in == pytest.approx(expected_in, abs=0.02)
    assert p_out == pytest.approx(expected_out, abs=0.02)
    assert p_out - p_in == pytest.approx(gain_db - compression_db, abs=0.01)


@pytest.mark.parametrize(
    "gain, expected_in",
    [
        ([10.4, 9.6, 9.5, 8.5, 8.0, 9.5, 10, 7, 6, 5], 2.5),
        ([10, 10, 9.5, 9.0, 9.5, 10, 10, 7, 6, 5], 3.0),
    ],
)
def test_compression_point_takes_the_first_crossing(gain, expected_in):
    input_dbm = np.arange(0.0, 10.0)
    p_in, p_out = measure.compression_point(input_dbm, input_dbm + np.array(gain))
    assert p_in == pytest.approx(expected_in)
    assert p_out == pytest.approx(expected_in + 9.0)


def test_compression_point_rejects_bad_sweeps():
    input_dbm = np.arange(-20.0, 0.0, 1.0)
    linear = input_dbm + 15.0
    with pytest.raises(ValueError):
        measure.compression_point(input_dbm, linear)
    compressed = tanh_sweep(20.0, 1.0, input_dbm)
    with pytest.raises(ValueError):
        measure.compression_point(input_dbm[::-1], compressed[::-1])
    with pytest.raises(ValueError):
        measure.compression_point(input_dbm[:2], compressed[:2])
    with pytest.raises(ValueError):
        measure.compression_point(input_dbm, np.where(input_dbm > -5, np.nan, compressed))
    with pytest.raises(ValueError):
        measure.compression_point(input_dbm, compressed[:-1])


def test_compression_against_a_given_gain_on_a_tanh_curve():
    gain_db, saturation_volt = 20.0, 1.0
    x = brentq(lambda x: math.tanh(x) / x - 10 ** (-1 / 20), 1e-3, 10.0)
    expected_in = float(measure.dbm((x * saturation_volt / 10) ** 2 / 100.0))

    # five 1 dB steps about the point, and no linear step in the sweep
    input_dbm = np.round(expected_in) + np.arange(-2.0, 3.0)
    output_dbm = tanh_sweep(gain_db, saturation_volt, input_dbm)
    p_in, p_out = measure.compression_against(input_dbm, output_dbm, gain_db)
    assert p_in == pytest.approx(expected_in, abs=0.05)
    assert p_out - p_in == pytest.approx(gain_db - 1.0, abs=1e-9)

    # the reference moves the point: 0.2 dB more gain compresses about 1 dB earlier
    p_in_high, _ = measure.compression_against(input_dbm, output_dbm, gain_db + 0.2)
    assert p_in_high < p_in - 0.3


@pytest.mark.parametrize("gain, expected_in", [([9.6, 9.2, 8.6, 8.0], 1.5), ([9.4, 8.4, 9.4, 8.0], 0.5)])
def test_compression_against_takes_the_first_crossing(gain, expected_in):
    input_dbm = np.arange(0.0, 4.0)
    p_in, p_out = measure.compression_against(input_dbm, input_dbm + np.array(gain), 9.9)
    assert p_in == pytest.approx(expected_in)
    assert p_out == pytest.approx(expected_in + 8.9)


def test_compression_against_rejects_unbracketed_and_garbled_sweeps():
    input_dbm = np.arange(0.0, 4.0)
    with pytest.raises(ValueError, match="already"):
        measure.compression_against(input_dbm, input_dbm + np.array([8.5, 8.0, 7.5, 7.0]), 10.0)
    with pytest.raises(ValueError, match="short of"):
        measure.compression_against(input_dbm, input_dbm + np.array([9.9, 9.7, 9.5, 9.3]), 10.0)
    with pytest.raises(ValueError):
        measure.compression_against(input_dbm, input_dbm + np.array([9.6, np.nan, 8.6, 8.0]), 9.9)
    with pytest.raises(ValueError):
        measure.compression_against(input_dbm[::-1], input_dbm[::-1] + 9.0, 9.9)
    with pytest.raises(ValueError):
        measure.compression_against(input_dbm, input_dbm[:-1] + 9.0, 9.9)
    with pytest.raises(ValueError):
        measure.compression_against(input_dbm, input_dbm + 9.0, float("nan"))


# Rollett stability

def matched_attenuator(loss):
    zero = np.zeros_like(loss, dtype=complex)
    return zero, loss.astype(complex), loss.astype(complex), zero


def test_rollett_of_matched_attenuator():
    k, delta = measure.rollett(*matched_attenuator(np.array([0.5])))
    assert k[0] == pytest.approx(2.125)
    assert delta[0] == pytest.approx(0.25)


def test_rollett_of_lossless_reciprocal_network():
    z = 1j * np.array([0.3, 1.0, 4.0])
    s11 = z / (z + 2)
    s21 = 2 / (z + 2)
    k, delta = measure.rollett(s11, s21, s21, s11)
    assert k == pytest.approx(np.ones(3))
    assert delta == pytest.approx(np.ones(3))


def test_rollett_sign_of_delta():
    k, delta = measure.rollett([0.8], [0.05], [5.0], [0.6])
    assert delta[0] == pytest.approx(0.23)
    assert k[0] == pytest.approx(0.0529 / 0.5)
    k, delta = measure.rollett([0.8], [0.05], [-5.0], [0.6])
    assert delta[0] == pytest.approx(0.73)
    assert k[0] == pytest.approx(0.5329 / 0.5)


def test_rollett_of_unilateral_point_is_infinite():
    k, delta = measure.rollett([0.5], [0.0], [3.0], [0.5])
    assert np.isinf(k[0]) and k[0] > 0
    assert delta[0] == pytest.approx(0.25)


def test_rollett_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.rollett([0.1, 0.2], [0.1], [0.1], [0.1])
    with pytest.raises(ValueError):
        measure.rollett([np.nan], [0.1], [0.1], [0.1])


@pytest.mark.parametrize("rising", [True, False])
def test_worst_stability_in_both_orders(rising):
    freq = np.array([0.05, 0.1, 10, 30, 60, 70]) * 1e9
    loss = np.array([0.95, 0.2, 0.3, 0.4, 0.6, 0.95])
    if not rising:
        loss[1:5] = loss[1:5][::-1]
    k_min, delta_max = measure.worst_stability(freq, *matched_attenuator(loss))
    assert k_min == pytest.approx((1 + 0.6**4) / (2 * 0.6**2))
    assert delta_max == pytest.approx(0.36)


@pytest.mark.parametrize("edge_loss", [(0.3, 0.4), (0.4, 0.3)])
def test_worst_stability_band_edges(edge_loss):
    freq = np.array([1, 2, 2.5, 3, 4]) * 1e9
    loss = np.array([0.9, edge_loss[0], 0.1, edge_loss[1], 0.8])
    k_min, delta_max = measure.worst_stability(freq, *matched_attenuator(loss), f_low=2e9, f_high=3e9)
    assert k_min == pytest.approx((1 + 0.4**4) / (2 * 0.4**2))
    assert delta_max == pytest.approx(0.16)


def test_worst_stability_rejects_empty_band():
    freq = np.array([61, 62]) * 1e9
    with pytest.raises(ValueError):
        measure.worst_stability(freq, *matched_attenuator(np.array([0.5, 0.5])))
    with pytest.raises(ValueError):
        measure.worst_stability(freq[:1], *matched_attenuator(np.array([0.5, 0.5])))


# cascode base and its bypass

C_BYPASS = 0.6e-12
L_BYPASS = 100e-12
F_TURN = 1 / (2 * np.pi * np.sqrt(L_BYPASS * C_BYPASS))
BASE_FREQ = np.arange(10, 6001) * 1e7
BASE_OMEGA = 2 * np.pi * BASE_FREQ


def bypass(l_bypass=L_BYPASS):
    return 0.4 + 1 / (1j * BASE_OMEGA * C_BYPASS) + 1j * BASE_OMEGA * l_bypass


def base_branch(resistance, inductance=20e-12, capacitance=40e-15):
    """A series R-L-C, capacitive up to 60 GHz with these values."""
    return resistance + 1j * BASE_OMEGA * inductance + 1 / (1j * BASE_OMEGA * capacitance)


def node_matrix(r1, z_rest_first, z_behind, z_ground):
    """Impedance matrix of the two nodes of r1, for r1 between them, z_rest_first from the first node
    and z_behind from the second to a shared ground node, and z_ground from that node to reference."""
    y = np.zeros((BASE_FREQ.size, 3, 3), dtype=complex)
    for a, b, z in ((0, 1, r1 + 0 * BASE_OMEGA), (0, 2, z_rest_first), (1, 2, z_behind)):
        y[:, a, a] += 1 / z
        y[:, b, b] += 1 / z
        y[:, a, b] -= 1 / z
        y[:, b, a] -= 1 / z
    y[:, 2, 2] += 1 / z_ground
    z = np.linalg.inv(y)
    return z[:, 0, 0], z[:, 0, 1], z[:, 1, 0], z[:, 1, 1]


def test_lifted_branch_is_the_resistor_and_all_behind_it():
    # a base branch of negative resistance behind R1, the bypass on R1's other node and a common
    # ground inductance that couples both: lifted, R1 sees the base and the ground alone
    negative = np.maximum(-50 * (20e9 / BASE_FREQ) ** 2, -500)
    behind = base_branch(negative)
    ground = 1j * BASE_OMEGA * 10e-12
    lifted, resistance = measure.lifted_branch(BASE_FREQ, *node_matrix(24.0, bypass(), behind, ground))
    assert resistance == pytest.approx(24.0, rel=1e-6)
    assert np.allclose(lifted, 24.0 + behind + ground, rtol=1e-5)

    # from the other node, R1 sees the bypass instead
    z11, z12, z21, z22 = node_matrix(24.0, bypass(), behind, ground)
    lifted, resistance = measure.lifted_branch(BASE_FREQ, z22, z21, z12, z11)
    assert resistance == pytest.approx(24.0, rel=1e-6)
    assert np.allclose(lifted, 24.0 + bypass() + ground, rtol=1e-5)


def test_lifted_branch_rejects_bad_input():
    z = node_matrix(24.0, bypass(), base_branch(10.0), 1j * BASE_OMEGA * 10e-12)
    with pytest.raises(ValueError):
        measure.lifted_branch([], [], [], [], [])
    with pytest.raises(ValueError):
        measure.lifted_branch(BASE_FREQ, z[0], z[1], z[2], z[3][:-1])
    with pytest.raises(ValueError):
        measure.lifted_branch(BASE_FREQ, z[0], np.where(BASE_FREQ > 3e10, np.nan, z[1]), z[2], z[3])
    with pytest.raises(ValueError):
        measure.lifted_branch(BASE_FREQ[::-1], *z)
    # nodes that only a capacitor couples hold no resistor
    coupled = node_matrix(1 / (1j * BASE_OMEGA * 1e-12), bypass(), base_branch(10.0), 1j * BASE_OMEGA * 10e-12)
    with pytest.raises(ValueError):
        measure.lifted_branch(BASE_FREQ, *coupled)


def test_base_window_opens_where_the_bypass_turns_inductive():
    resistance = 20 + 2e-9 * BASE_FREQ
    value, where = measure.base_resistance_window(BASE_FREQ, base_branch(resistance), bypass())
    assert where == pytest.approx(F_TURN, rel=1e-4)
    assert value == pytest.approx(20 + 2e-9 * F_TURN, abs=0.01)


def test_base_window_is_set_by_the_bypass_and_not_by_the_base():
    # the base stays capacitive with the lead added, so a window on its own reactance would stay
    # closed; the bypass, C1 and its lead, turns inductive at 1/sqrt(Lbyp C1)
    resistance = 30 - 50 * (20e9 / BASE_FREQ) ** 2
    branch = base_branch(resistance)
    assert np.all(branch.imag + BASE_OMEGA * L_BYPASS < 0)
    value, where = measure.base_resistance_window(BASE_FREQ, branch, bypass())
    assert where == pytest.approx(F_TURN, rel=1e-4)
    assert value == pytest.approx(30 - 50 * (20e9 / F_TURN) ** 2, abs=0.01)
    assert value < 0


def test_base_window_picks_the_deeper_dip_in_either_order():
    def dip(center, width):
        return np.exp(-(((BASE_FREQ - center) / width) ** 2))

    # a dip below the window's edge does not count
    for first, second in ((30, 20), (20, 30)):
        resistance = 50 - 80 * dip(10e9, 2e9) - first * dip(30e9, 2e9) - second * dip(45e9, 2e9)
        value, where = measure.base_resistance_window(BASE_FREQ, base_branch(resistance), bypass())
        assert value == pytest.approx(50 - max(first, second), abs=0.01)
        assert where == pytest.approx(30e9 if first > second else 45e9, rel=1e-3)


def test_base_window_capacitive_bypass_reads_the_top():
    resistance = 20 + 2e-9 * BASE_FREQ
    value, where = measure.base_resistance_window(BASE_FREQ, base_branch(resistance), bypass(0.0))
    assert (value, where) == (pytest.approx(140.0), 60e9)
    value, where = measure.base_resistance_window(BASE_FREQ, base_branch(resistance), bypass(0.0), f_high=40.005e9)
    assert (value, where) == (pytest.approx(100.01), 40.005e9)


def test_bypass_turn_is_held_against_its_capacitor_and_lead():
    # a bypass with a little series inductance of its own turns a few percent under 1/sqrt(Lbyp C1)
    own = 5e-12
    measured = measure.bypass_turn(BASE_FREQ, bypass(L_BYPASS + own), L_BYPASS)
    assert measured == pytest.approx(1 / (2 * np.pi * np.sqrt((L_BYPASS + own) * C_BYPASS)), rel=1e-4)
    assert measure.bypass_turn(BASE_FREQ, bypass(0.0), 0.0) is None

    # the lead read twice over, or a turn the lead cannot make, is refused
    with pytest.raises(ValueError):
        measure.bypass_turn(BASE_FREQ, bypass(2 * L_BYPASS), L_BYPASS)
    with pytest.raises(ValueError):
        measure.bypass_turn(BASE_FREQ, bypass(L_BYPASS), 0.0)
    # a window left shut where the lead should open it, as from a lost lead current
    with pytest.raises(ValueError):
        measure.bypass_turn(BASE_FREQ, bypass(0.0), L_BYPASS)
    # a sign slip reads the capacitor as an inductor
    with pytest.raises(ValueError):
        measure.bypass_turn(BASE_FREQ, np.conj(bypass(L_BYPASS)), L_BYPASS)


def test_bypass_turn_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.bypass_turn([], [], L_BYPASS)
    with pytest.raises(ValueError):
        measure.bypass_turn(BASE_FREQ[BASE_FREQ < 50e9], bypass()[BASE_FREQ < 50e9], L_BYPASS)
    with pytest.raises(ValueError):
        measure.bypass_turn(BASE_FREQ[BASE_FREQ > 2e9], bypass()[BASE_FREQ > 2e9], L_BYPASS)
    with pytest.raises(ValueError):
        measure.bypass_turn(BASE_FREQ, np.where(BASE_FREQ > 3e10, np.nan, bypass()), L_BYPASS)
    with pytest.raises(ValueError):
        measure.bypass_turn(BASE_FREQ, bypass(), -1e-12)


def test_base_window_rejects_bad_input():
    branch = base_branch(50.0 + 0 * BASE_FREQ)
    with pytest.raises(ValueError):
        measure.base_resistance_window([], [], [])
    with pytest.raises(ValueError):
        measure.base_resistance_window(BASE_FREQ, np.where(BASE_FREQ > 3e10, np.nan, branch), bypass())
    with pytest.raises(ValueError):
        measure.base_resistance_window(BASE_FREQ[BASE_FREQ < 50e9], branch[BASE_FREQ < 50e9], bypass()[BASE_FREQ < 50e9])
    with pytest.raises(ValueError):
        measure.base_resistance_window(BASE_FREQ[BASE_FREQ > 1e9], branch[BASE_FREQ > 1e9], bypass()[BASE_FREQ > 1e9])
    with pytest.raises(ValueError):
        measure.base_resistance_window(BASE_FREQ[::-1], branch, bypass())
    with pytest.raises(ValueError):
        measure.base_resistance_window(BASE_FREQ, branch[:-1], bypass())


# least resistance of a node

NODE_FREQ = np.geomspace(0.1e9, 60e9, 801)


def follower_base(dip_ohm, dip_hz):
    """A capacitive node whose real part dips to dip_ohm at dip_hz."""
    resistance = 40 - (40 - dip_ohm) * np.exp(-(np.log(NODE_FREQ / dip_hz) / 0.1) ** 2)
    return resistance + 1 / (2j * np.pi * NODE_FREQ * 0.5e-12)


@pytest.mark.parametrize("dip_hz", [2e9, 35e9])
def test_least_resistance_finds_a_negative_dip(dip_hz):
    value, where = measure.least_resistance(NODE_FREQ, follower_base(-12.0, dip_hz))
    assert value == pytest.approx(-12.0, abs=0.1)
    assert where == pytest.approx(dip_hz, rel=0.01)


def test_least_resistance_takes_the_deeper_of_two_in_both_orders():
    for first, second in ((-5.0, 3.0), (3.0, -5.0)):
        z = follower_base(first, 2e9) + follower_base(second, 30e9) - follower_base(40.0, 1e9)
        value, where = measure.least_resistance(NODE_FREQ, z)
        assert value == pytest.approx(min(first, second), abs=0.1)
        assert where == pytest.approx(2e9 if first < second else 30e9, rel=0.01)


def test_least_resistance_keeps_to_its_band():
    z = follower_base(-30.0, 50e9)
    assert measure.least_resistance(NODE_FREQ, z)[0] == pytest.approx(-30.0, abs=0.1)
    assert measure.least_resistance(NODE_FREQ, z, f_high=20e9)[0] > 39


def test_least_resistance_rejects_bad_input():
    z = follower_base(10.0, 5e9)
    with pytest.raises(ValueError):
        measure.least_resistance(NODE_FREQ[NODE_FREQ < 50e9], z[NODE_FREQ < 50e9])
    with pytest.raises(ValueError):
        measure.least_resistance(NODE_FREQ, np.where(NODE_FREQ > 1e10, np.nan, z))
    with pytest.raises(ValueError):
        measure.least_resistance(NODE_FREQ[::-1], z)
    with pytest.raises(ValueError):
        measure.least_resistance(NODE_FREQ, z[:-1])
    with pytest.raises(ValueError):
        measure.least_resistance([], [])


# wrdata files

def test_parse_wrdata_real(tmp_path):
    path = tmp_path / "real.dat"
    path.write_text(
        " 1.0e-09  2.5e-01  1.0e-09 -3.0e-03 \n"
        " 2.0e-09  5.0e-01  2.0e-09 -4.0e-03 \n"
    )
    scale, vectors = measure.parse_wrdata(path, ["out", "supply"])
    assert scale == pytest.approx([1e-9, 2e-9])
    assert vectors["out"] == pytest.approx([0.25, 0.5])
    assert vectors["supply"] == pytest.approx([-3e-3, -4e-3])


def test_parse_wrdata_complex(tmp_path):
    path = tmp_path / "complex.dat"
    path.write_text(
        " 1.00000000e+09  8.98301624e-02  2.85938288e-01  1.00000000e+09 -1.79660325e-03 -5.71876575e-03 \n"
        " 2.00000000e+09  2.83043200e-01  4.50477243e-01  2.00000000e+09 -5.66086399e-03 -9.00954487e-03 \n"
    )
    scale, vectors = measure.parse_wrdata(path, ["a", "current"], complex_values=True)
    assert scale == pytest.approx([1e9, 2e9])
    assert vectors["a"][1] == pytest.approx(0.2830432 + 0.45047724j)
    assert vectors["current"][0] == pytest.approx(-1.79660325e-03 - 5.71876575e-03j)


@pytest.mark.parametrize(
    "text",
    [
        "",
        " 1.0 2.0 1.0 3.0\n 2.0 2.5 2.0\n",
        " 1.0 2.0 1.0 3.0\n 2.0 2.5 2.0 x\n",
        " 1.0 2.0 1.0 3.0\n 2.0 nan 2.0 3.5\n",
        " 1.0 2.0 1.0 3.0\n 2.0 2.5 3.0 3.5\n",
    ],
)
def test_parse_wrdata_rejects_garbled_files(tmp_path, text):
    path = tmp_path / "garbled.dat"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.parse_wrdata(path, ["a", "b"])


def test_parse_wrdata_missing_file(tmp_path):
    with pytest.raises(OSError):
        measure.parse_wrdata(tmp_path / "absent.dat", ["a"])


def test_spice_number_scales():
    assert measure.spice_number("50p") == pytest.approx(50e-12)
    assert measure.spice_number("0.35n") == pytest.approx(0.35e-9)
    assert measure.spice_number("2meg") == pytest.approx(2e6)
    assert measure.spice_number("2m") == pytest.approx(2e-3)
    assert measure.spice_number("0") == 0.0
    assert measure.spice_number("1e-10") == pytest.approx(1e-10)


@pytest.mark.parametrize("text", ["", "p50", "fifty", "1..2n"])
def test_spice_number_refuses_garbage(text):
    with pytest.raises(ValueError):
        measure.spice_number(text)


def test_fundamental_amplitude_ignores_second_harmonic():
    frequency = 24.125e9
    time = np.sort(np.random.default_rng(3).uniform(0, 40 / frequency, 20000))
    voltage = 0.3 * np.sin(2 * np.pi * frequency * time) + 0.6 * np.sin(4 * np.pi * frequency * time) + 2.5
    assert measure.fundamental_amplitude(time, voltage, frequency, 24) == pytest.approx(0.3, rel=2e-3)


def test_crossings_rising_and_falling():
    time = np.linspace(0, 1e-6, 1001)
    square = (np.sin(2 * np.pi * 5e6 * time) > 0).astype(float) * 1.2
    rises = measure.crossings(time, square, 0.6)
    falls = measure.crossings(time, square, 0.6, rising=False)
    assert rises.size == 5
    assert falls.size == 5
    assert falls[0] == pytest.approx(100e-9, abs=1e-9)
    assert rises[1] == pytest.approx(200e-9, abs=1e-9)
    assert rises[0] < falls[0] < rises[1]


def test_cycles_to_done_counts_inclusive():
    rises = np.arange(0.05e-6, 4e-6, 0.1e-6)
    assert measure.cycles_to_done(rises, 2.2e-6, 2.85e-6 + 1e-9) == 7
    assert measure.cycles_to_done(rises, 2.2e-6, 2.75e-6 + 1e-9) == 6
    with pytest.raises(ValueError):
        measure.cycles_to_done(rises, 2.9e-6, 2.85e-6)
    with pytest.raises(ValueError):
        measure.cycles_to_done(rises, 2.21e-6, 2.22e-6)


def test_settle_time_of_exponential():
    time = np.linspace(0, 10e-6, 10001)
    value = 16e-3 * (1 - np.exp(-time / 1e-6))
    # within 5% after 3 time constants
    assert measure.settle_time(time, value, 16e-3, 0.05, 0, 10e-6) == pytest.approx(3e-6, rel=2e-3)
    # an overshoot that comes back late is caught
    bumped = value + 2e-3 * ((time > 6e-6) & (time < 7e-6))
    assert measure.settle_time(time, bumped, 16e-3, 0.05, 0, 10e-6) == pytest.approx(7e-6, rel=2e-3)
    assert measure.settle_time(time, value, 20e-3, 0.05, 0, 10e-6) == float("inf")
    with pytest.raises(ValueError):
        measure.settle_time(time, value, 0.0, 0.05, 0, 10e-6)


def test_matched_loss_of_attenuator_and_lossless_network():
    # matched 3 dB attenuator
    t = 10 ** (-3 / 20)
    assert measure.matched_loss_db(0, t, t, 0) == pytest.approx(3.0, abs=1e-6)
    # a lossless but mismatched network (series reactance j50 in a 50 Ohm system) loses nothing when matched
    z = 50j
    s11 = z / (z + 100)
    s21 = 100 / (z + 100)
    assert measure.matched_loss_db(s11, s21, s21, s11) == pytest.approx(0.0, abs=1e-6)
    # a 6 dB T pad for 50 Ohm, seen from a 100 Ohm system, still loses 6 dB when matched
    series, shunt = 16.61, 66.93
    a, b = 1 + series / shunt, 2 * series + series**2 / shunt
    c, d = 1 / shunt, 1 + series / shunt
    z0 = 100.0
    den = a + b / z0 + c * z0 + d
    s11 = (a + b / z0 - c * z0 - d) / den
    s21 = 2 / den
    assert abs(s11) > 0.1
    assert measure.matched_loss_db(s11, s21, s21, s11) == pytest.approx(6.0, abs=0.01)
    with pytest.raises(ValueError):
        measure.matched_loss_db(0, 0, t, 0)
    with pytest.raises(ValueError):
        measure.matched_loss_db(0.9, 0.1, 3.0, 0.9)


def test_matched_loss_of_heavy_attenuator():
    # K - sqrt(K^2 - 1) cancels at a large K, so the gain is taken as 1 / (K + sqrt(K^2 - 1))
    for loss_db in (60.0, 80.0):
        t = 10 ** (-loss_db / 20)
        assert measure.matched_loss_db(0, t, t, 0) == pytest.approx(loss_db, abs=1e-6)


# gain peak

GRID = np.logspace(8, np.log10(60e9), 112)


def resonant_gain(freq, peak_db, centre, quality):
    return 10 ** (peak_db / 20) / (1 + 1j * quality * (freq / centre - centre / freq))


def test_gain_peak_of_resonance_off_the_grid():
    frequency, level = measure.gain_peak(GRID, resonant_gain(GRID, 32.0, 18.7e9, 3.0))
    assert frequency == pytest.approx(18.7e9, rel=5e-3)
    assert level == pytest.approx(32.0, abs=0.02)
    centre = float(measure.db20(resonant_gain(np.array([24.125e9]), 32.0, 18.7e9, 3.0))[0])
    assert level - centre == pytest.approx(32.0 - centre, abs=0.02)
    assert 32.0 - centre == pytest.approx(5.298, abs=0.01)


@pytest.mark.parametrize("higher", ["low", "high"])
def test_gain_peak_takes_the_higher_of_two(higher):
    low = resonant_gain(GRID, 30.0 if higher == "low" else 24.0, 5e9, 4.0)
    high = resonant_gain(GRID, 30.0 if higher == "high" else 24.0, 30e9, 4.0)
    frequency, level = measure.gain_peak(GRID, low + high)
    assert frequency == pytest.approx(5e9 if higher == "low" else 30e9, rel=0.02)
    assert level == pytest.approx(30.0, abs=0.2)


def test_gain_peak_at_band_edge_and_inside_band():
    falling = 10.0 / (1 + GRID / 1e9)
    frequency, level = measure.gain_peak(GRID, falling)
    assert frequency == pytest.approx(GRID[0])
    assert level == pytest.approx(float(measure.db20(falling[0])))
    frequency, _ = measure.gain_peak(GRID, falling, f_low=2e9)
    assert frequency >= 2e9 * (1 - 1e-9)


def test_gain_peak_rejects_bad_input():
    s21 = resonant_gain(GRID, 30.0, 20e9, 3.0)
    with pytest.raises(ValueError):
        measure.gain_peak(GRID, np.where(GRID > 20e9, np.nan, s21))
    with pytest.raises(ValueError):
        measure.gain_peak(GRID[::-1], s21)
    with pytest.raises(ValueError):
        measure.gain_peak(GRID, s21[:-1])
    with pytest.raises(ValueError):
        measure.gain_peak(GRID, s21, f_low=70e9, f_high=80e9)


# stability of an inner node

LOOP = np.linspace(0.1e9, 60e9, 6000)
OMEGA = 2 * np.pi * LOOP


def test_node_sides_of_two_known_branches():
    z_back = 20 + 1j * OMEGA * 0.3e-9
    z_core = -5 + 1 / (1j * OMEGA * 0.2e-12)
    v_node = 1 / (1 / z_back + 1 / z_core)
    left, right = measure.node_sides(v_node, v_node / z_back)
    assert left == pytest.approx(z_back)
    assert right == pytest.approx(z_core)
    with pytest.raises(ValueError):
        measure.node_sides(v_node, np.zeros_like(v_node))
    with pytest.raises(ValueError):
        measure.node_sides(v_node[:-1], v_node / z_back)


def test_passive_series_loop_passes():
    # 0.3 nH and 0.2 pF resonate at 20.55 GHz, with 15 + 10 Ohm in the loop
    left = 15 + 1j * OMEGA * 0.3e-9
    right = 10 + 1 / (1j * OMEGA * 0.2e-12)
    margin, frequency, form = measure.node_loop_margin(LOOP, left, right)
    assert form == "series"
    assert frequency == pytest.approx(1 / (2 * np.pi * np.sqrt(0.3e-9 * 0.2e-12)), rel=1e-3)
    assert margin == pytest.approx(25.0)


def test_negative_resistance_resonator_fails():
    left = 15 + 1j * OMEGA * 0.3e-9
    right = -22 + 1 / (1j * OMEGA * 0.2e-12)
    f0 = 1 / (2 * np.pi * np.sqrt(0.3e-9 * 0.2e-12))
    for first, second in ((left, right), (right, left)):
        found = measure.node_resonances(LOOP, first, second)
        series = [entry for entry in found if entry[2] == "series"]
        assert len(series) == 1
        assert series[0][0] == pytest.approx(-7.0)
        assert series[0][1] == pytest.approx(f0, rel=1e-3)
        margin, _, _ = measure.node_loop_margin(LOOP, first, second)
        assert margin == min(entry[0] for entry in found) <= -7.0


def test_negative_conductance_tank_fails():
    # 5 mS across a 0.2 pF capacitor against -8 mS across 0.3 nH: a parallel resonance
    left = 1 / (5e-3 + 1j * OMEGA * 0.2e-12)
    right = 1 / (-8e-3 + 1 / (1j * OMEGA * 0.3e-9))
    f0 = 1 / (2 * np.pi * np.sqrt(0.3e-9 * 0.2e-12))
    shunt = [entry for entry in measure.node_resonances(LOOP, left, right) if entry[2] == "shunt"]
    assert len(shunt) == 1
    assert shunt[0][1] == pytest.approx(f0, rel=1e-3)
    w0 = 2 * np.pi * f0
    scale = abs(1 / (5e-3 + 1j * w0 * 0.2e-12)) * abs(1 / (-8e-3 + 1 / (1j * w0 * 0.3e-9)))
    assert shunt[0][0] == pytest.approx(-3e-3 * scale, rel=1e-2)
    assert measure.node_loop_margin(LOOP, left, right)[0] <= shunt[0][0] < -4


def two_resonance_loop(slope):
    # series C0 and a parallel tank make two series resonances with a pole between them
    tank = 1 / (1j * OMEGA * 0.1e-12 + 1 / (1j * OMEGA * 0.4e-9))
    left = 40 + slope * (LOOP - 30e9) / 1e9 + 1j * OMEGA * 0.1e-9
    right = 1 / (1j * OMEGA * 1e-12) + tank
    return left, right


def loop_zeros(left, right):
    reactance = (left + right).imag
    rising = np.flatnonzero((reactance[:-1] < 0) & (reactance[1:] >= 0))
    return [brentq(lambda f: float(np.interp(f, LOOP, reactance)), LOOP[i], LOOP[i + 1]) for i in rising]


@pytest.mark.parametrize("slope", [1.0, -1.0])
def test_loop_margin_takes_the_worse_resonance_in_both_orders(slope):
    left, right = two_resonance_loop(slope)
    zeros = loop_zeros(left, right)
    assert len(zeros) == 2
    expected = [40 + slope * (f - 30e9) / 1e9 for f in zeros]
    margin, frequency, form = measure.node_loop_margin(LOOP, left, right)
    assert form == "series"
    assert margin == pytest.approx(min(expected), abs=0.05)
    assert frequency == pytest.approx(zeros[int(np.argmin(expected))], rel=1e-3)


def test_loop_margin_ignores_the_pole():
    # the loop resistance is negative only at the tank pole, where the reactance falls through infinity
    left, right = two_resonance_loop(0.0)
    pole = 1 / (2 * np.pi * np.sqrt(0.1e-12 * 0.4e-9))
    dip = -80 * np.exp(-(((LOOP - pole) / 0.3e9) ** 2))
    margin, _, _ = measure.node_loop_margin(LOOP, left + dip, right)
    assert margin == pytest.approx(40.0, abs=0.5)


def test_loop_margin_without_resonance_is_the_least_resistance():
    left = 30 + 5e-9 * (LOOP - 10e9) / 1e9 + 0j
    right = 20 + 1 / (1j * OMEGA * 1e-12)
    margin, frequency, form = measure.node_loop_margin(LOOP, left, right)
    assert form == "band"
    assert margin == pytest.approx(50 - 5e-9 * 9.9, abs=1e-6)
    assert frequency == pytest.approx(0.1e9)


def test_loop_margin_rejects_bad_input(tmp_path):
    left = 15 + 1j * OMEGA * 0.3e-9
    right = 10 + 1 / (1j * OMEGA * 0.2e-12)
    with pytest.raises(ValueError):
        measure.node_loop_margin(LOOP, np.where(LOOP > 30e9, np.nan, left), right)
    with pytest.raises(ValueError):
        measure.node_loop_margin(LOOP, left[:-1], right)
    with pytest.raises(ValueError):
        measure.node_loop_margin(LOOP[::-1], left, right)
    with pytest.raises(ValueError):
        measure.node_loop_margin(LOOP, left, right, f_low=70e9, f_high=80e9)
    with pytest.raises(ValueError):
        measure.node_loop_margin(LOOP, left, np.zeros_like(right))
    garbled = tmp_path / "z_b2.txt"
    garbled.write_text(" 1e8 1.0 2.0 1e8 0.5\n")
    with pytest.raises(ValueError):
        measure.parse_wrdata(garbled, ["v", "i"], complex_values=True)


def test_sweep_must_reach_its_top_and_a_point_just_above_counts():
    # a decade sweep that ends 0.3 ppm under 60 GHz has not reached it; one that ends 0.7 ppm above
    # has, and that last point stands for 60 GHz
    for last, covered in ((60e9 * (1 + 7e-7), True), (60e9 * (1 - 3e-7), False), (59.4e9, False)):
        freq = np.geomspace(0.1e9, last, 200)
        z = (5.0 - 0.01 * freq / 1e9) + 1j * (-100 + freq / 1e9)
        if covered:
            value, where = measure.least_resistance(freq, z)
            assert where == last
            assert value == pytest.approx(4.4, abs=1e-3)
            # a bypass capacitive up to 60 GHz, so the real part there
            assert measure.base_resistance_window(freq, z, z)[0] == pytest.approx(4.4, rel=1e-4)
        else:
            with pytest.raises(ValueError):
                measure.least_resistance(freq, z)
            with pytest.raises(ValueError):
                measure.base_resistance_window(freq, z, z)
