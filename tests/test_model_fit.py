# ----------------------------------------------------------------------------
# test_model_fit.py  known answers for the model fits
# ----------------------------------------------------------------------------
import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(HERE, "..", "benches")
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, BENCHES)

import model_fit as fit  # noqa: E402
from model_fit import FitError  # noqa: E402

FREQUENCY = 1e5 * 10 ** (np.arange(0, 4.3 * 40 + 1) / 40)


def close(value, expected, share):
    return abs(value / expected - 1) <= share


# ---------------------------------------------------------------- synthetic circuits

def load_admittance(frequency, resistance=13.7e3, capacitance=0.7e-12, shunt=255e-15):
    """One side of the filter and comparator load: a series RC and a capacitor."""
    omega = 2j * math.pi * frequency
    return 1 / (resistance + 1 / (omega * capacitance)) + omega * shunt


def held_response(frequency, gm_rl, rl, cout, c_feed=0.0):
    omega = 2j * math.pi * frequency
    return (gm_rl - omega * rl * c_feed) / (1 + rl * load_admittance(frequency) + omega * rl * cout)


def pole_pair_loop(frequency, t0, f_loop, q_loop, f_loop2):
    x = 1j * frequency / f_loop
    return t0 / ((1 + x / q_loop + x * x) * (1 + 1j * frequency / f_loop2))


# ---------------------------------------------------------------- small signal

def test_loop_response_at_the_natural_frequency():
    # the pair is j / q at f_loop, so |T| = t0 q / |1 + j f_loop / f_loop2|
    value = fit.loop_response(140e6, 2.2, 140e6, 0.52, 1.4e9)
    assert abs(value) == pytest.approx(2.2 * 0.52 / abs(1 + 0.1j), rel=1e-9)
    assert np.angle(value, deg=True) == pytest.approx(-90 - math.degrees(math.atan(0.1)), abs=1e-6)


@pytest.mark.parametrize("q_loop", [0.3, 0.52, 0.9])
def test_loop_fit_recovers_gain_and_pole_pair(q_loop):
    loop_gain = pole_pair_loop(FREQUENCY, 2.2, 140e6, q_loop, 1.4e9)
    t0, f_loop, q, f_loop2, crossover, worst = fit.fit_loop(FREQUENCY, loop_gain)
    assert close(t0, 2.2, 0.01)
    assert close(f_loop, 140e6, 0.01)
    assert close(q, q_loop, 0.01)
    assert close(f_loop2, 1.4e9, 0.05)
    assert abs(abs(pole_pair_loop(crossover, 2.2, 140e6, q_loop, 1.4e9)) - 1) < 0.02
    assert worst < 0.01


def test_loop_fit_tells_a_high_loop_from_a_low_one():
    high = fit.fit_loop(FREQUENCY, pole_pair_loop(FREQUENCY, 4.4, 60e6, 0.5, 800e6))
    low = fit.fit_loop(FREQUENCY, pole_pair_loop(FREQUENCY, 2.2, 140e6, 0.52, 1.4e9))
    assert close(high[0], 4.4, 0.01) and close(high[1], 60e6, 0.01) and close(high[3], 800e6, 0.05)
    assert close(low[0], 2.2, 0.01) and close(low[1], 140e6, 0.01) and close(low[3], 1.4e9, 0.05)


def test_loop_fit_with_the_real_pole_below_the_pair():
    loop_gain = pole_pair_loop(FREQUENCY, 8.0, 300e6, 0.7, 60e6)
    t0, f_loop, q_loop, f_loop2, _, _ = fit.fit_loop(FREQUENCY, loop_gain)
    assert close(t0, 8.0, 0.01) and close(f_loop, 300e6, 0.02)
    assert close(q_loop, 0.7, 0.02) and close(f_loop2, 60e6, 0.01)


def test_two_real_poles_fit_as_a_pair():
    # (1 + s/w1)(1 + s/w2) is a pair at sqrt(w1 w2) with q = sqrt(w1 w2) / (w1 + w2);
    # the third pole is not seen and stays at its reach
    loop_gain = 2.2 / ((1 + 1j * FREQUENCY / 90e6) * (1 + 1j * FREQUENCY / 520e6))
    t0, f_loop, q_loop, f_loop2, crossover, worst = fit.fit_loop(FREQUENCY, loop_gain)
    assert close(t0, 2.2, 0.01)
    assert close(f_loop, math.sqrt(90e6 * 520e6), 0.03)
    assert close(q_loop, math.sqrt(90e6 * 520e6) / 610e6, 0.03)
    assert f_loop2 == pytest.approx(100 * crossover, rel=1e-6)
    assert worst < 0.005


def test_three_real_poles_give_the_pair_from_the_lower_two():
    loop_gain = 2.2 / ((1 + 1j * FREQUENCY / 520e6) * (1 + 1j * FREQUENCY / 3e9)
                       * (1 + 1j * FREQUENCY / 90e6))
    _, f_loop, q_loop, f_loop2, _, worst = fit.fit_loop(FREQUENCY, loop_gain)
    assert close(f_loop, math.sqrt(90e6 * 520e6), 0.01)
    assert close(q_loop, math.sqrt(90e6 * 520e6) / 610e6, 0.01)
    assert close(f_loop2, 3e9, 0.02) and worst < 0.001


def expanded(natural, quality, pole):
    """Coefficients b1, b2, b3 of (1 + s/(w q) + s^2/w^2)(1 + s/p)."""
    first, second = 1 / (natural * quality), 1 / natural ** 2
    return first + 1 / pole, second + first / pole, second / pole


def test_pair_and_pole_of_a_complex_pair():
    natural, quality, pole = fit.pair_and_pole(*expanded(1.0, 0.8, 10.0))
    assert natural == pytest.approx(1.0) and quality == pytest.approx(0.8)
    assert pole == pytest.approx(10.0)


def test_pair_and_pole_keeps_a_low_real_pole_apart_from_a_complex_pair():
    natural, quality, pole = fit.pair_and_pole(*expanded(10.0, 0.8, 1.0))
    assert natural == pytest.approx(10.0) and quality == pytest.approx(0.8)
    assert pole == pytest.approx(1.0)


def test_pair_and_pole_of_three_real_poles():
    # poles at 1, 3 and 20: the highest is the real pole whatever the order
    b1 = 1 + 1 / 3 + 1 / 20
    b2 = 1 / 3 + 1 / 20 + 1 / 60
    b3 = 1 / 60
    natural, quality, pole = fit.pair_and_pole(b1, b2, b3)
    assert natural == pytest.approx(math.sqrt(3)) and quality == pytest.approx(math.sqrt(3) / 4)
    assert pole == pytest.approx(20.0)


def test_pair_and_pole_without_a_cubic_term():
    natural, quality, pole = fit.pair_and_pole(1.25, 1.0, 0.0)
    assert natural == pytest.approx(1.0) and quality == pytest.approx(0.8)
    assert pole == math.inf


@pytest.mark.parametrize("coefficients", [(-1.0, 1.0, 0.1), (1.0, 1.0, 2.0), (1.0, 0.0, 0.0)])
def test_pair_and_pole_refuses_an_unstable_loop(coefficients):
    # the second has b1 b2 < b3, so Routh puts a pair right of the axis;
    # the third has a single pole
    with pytest.raises(FitError):
        fit.pair_and_pole(*coefficients)


def test_loop_without_crossover_fails():
    with pytest.raises(FitError):
        fit.fit_loop(FREQUENCY, np.full(FREQUENCY.size, 2.0 + 0j))


def test_loop_with_a_garbled_point_fails():
    loop_gain = pole_pair_loop(FREQUENCY, 2.2, 140e6, 0.52, 1.4e9)
    loop_gain[40] = np.nan
    with pytest.raises(FitError):
        fit.fit_loop(FREQUENCY, loop_gain)


def test_loop_with_too_few_points_fails():
    frequency = FREQUENCY[::25]
    with pytest.raises(FitError):
        fit.fit_loop(frequency, pole_pair_loop(frequency, 2.2, 140e6, 0.52, 1.4e9))


def test_tian_gives_the_return_ratio_of_a_loaded_amplifier():
    # gain -A from FBI to FBO, output resistance Ro, input resistance Ri
    gain, r_in, r_out = 3.0, 1e4, 2e3
    fbi = 1 / (1 + gain + r_out / r_in)
    fbo = fbi - 1
    node = 1 / ((1 + gain) / r_out + 1 / r_in)
    break_current = -node / r_in
    ratio = fit.tian_loop_gain(fbo, fbi, break_current)
    assert ratio == pytest.approx(gain * r_in / (r_in + r_out), rel=1e-9)


def test_output_resistance_takes_the_load_out():
    core = 1 / 2700 + 2j * math.pi * FREQUENCY * 30e-15
    injected = 1 / (core + load_admittance(FREQUENCY))
    assert close(fit.output_resistance(FREQUENCY, injected, load_admittance(FREQUENCY)), 2700, 1e-3)


def test_sense_fit_recovers_the_series_rc():
    admittance = load_admittance(FREQUENCY, 13.7e3, 0.7e-12, shunt=0)
    r_sense, c_sense, worst = fit.fit_sense(FREQUENCY, admittance)
    assert close(r_sense, 13.7e3, 1e-6)
    assert close(c_sense, 0.7e-12, 1e-6)
    assert worst < 1e-9


def test_sense_fit_tells_the_resistor_from_the_capacitor():
    # both loads have the same time constant, 9.6 ns
    high_r = fit.fit_sense(FREQUENCY, load_admittance(FREQUENCY, 27.4e3, 0.35e-12, shunt=0))
    high_c = fit.fit_sense(FREQUENCY, load_admittance(FREQUENCY, 13.7e3, 0.7e-12, shunt=0))
    assert close(high_r[0], 27.4e3, 1e-6) and close(high_r[1], 0.35e-12, 1e-6)
    assert close(high_c[0], 13.7e3, 1e-6) and close(high_c[1], 0.7e-12, 1e-6)


def test_sense_fit_ignores_a_small_shunt_above_its_band():
    admittance = load_admittance(FREQUENCY, 13.7e3, 0.7e-12, shunt=1.2e-15)
    r_sense, c_sense, worst = fit.fit_sense(FREQUENCY, admittance)
    assert close(r_sense, 13.7e3, 5e-3) and close(c_sense, 0.7e-12, 5e-3)
    assert worst < 0.01


def test_sense_admittance_matches_the_fit_form():
    value = fit.sense_admittance(np.array([10e6]), 13.7e3, 0.7e-12)
    assert value[0] == pytest.approx(load_admittance(10e6, 13.7e3, 0.7e-12, shunt=0), rel=1e-12)


def test_sense_fit_refuses_an_inverted_load():
    with pytest.raises(FitError):
        fit.fit_sense(FREQUENCY, -load_admittance(FREQUENCY, 13.7e3, 0.7e-12, shunt=0))


def test_sense_fit_refuses_a_garbled_point():
    admittance = load_admittance(FREQUENCY, 13.7e3, 0.7e-12, shunt=0)
    admittance[10] = np.nan
    with pytest.raises(FitError):
        fit.fit_sense(FREQUENCY, admittance)


def test_sense_fit_needs_points_below_its_top():
    with pytest.raises(FitError):
        fit.fit_sense(FREQUENCY, load_admittance(FREQUENCY, 13.7e3, 0.7e-12, shunt=0), top=5e4)


@pytest.mark.parametrize("c_feed", [0.0, 280e-15])
def test_held_fit_recovers_gain_capacitance_and_feed(c_feed):
    held = held_response(FREQUENCY, 4.45, 2700, 22e-15, c_feed)
    gm_rl, cout, feed, worst = fit.fit_held(FREQUENCY, held, load_admittance(FREQUENCY), 2700)
    assert close(gm_rl, 4.45, 1e-3)
    assert close(cout, 22e-15, 0.01)
    assert feed == pytest.approx(c_feed, abs=1e-17)
    assert worst < 1e-6


def test_held_fit_tells_the_feed_from_the_output_capacitance():
    # the feed lags like cout but raises the magnitude, so neither stands in for the other
    with_feed = fit.fit_held(FREQUENCY, held_response(FREQUENCY, 4.45, 2700, 22e-15, 280e-15),
                             load_admittance(FREQUENCY), 2700)
    more_cout = fit.fit_held(FREQUENCY, held_response(FREQUENCY, 4.45, 2700, 60e-15),
                             load_admittance(FREQUENCY), 2700)
    assert close(with_feed[1], 22e-15, 0.01) and close(with_feed[2], 280e-15, 0.01)
    assert close(more_cout[1], 60e-15, 0.01) and abs(more_cout[2]) < 1e-17


def test_held_response_matches_the_fit_form():
    value = fit.held_response(np.array([100e6]), 4.45, 2700, 22e-15, 280e-15,
                              load_admittance(np.array([100e6])))
    assert value[0] == pytest.approx(held_response(np.array([100e6]), 4.45, 2700, 22e-15,
                                                   280e-15)[0], rel=1e-12)


def test_held_fit_refuses_an_inverted_gain():
    held = -held_response(FREQUENCY, 4.8, 2700, 37e-15)
    with pytest.raises(FitError):
        fit.fit_held(FREQUENCY, held, load_admittance(FREQUENCY), 2700)


def test_held_fit_refuses_a_garbled_point():
    held = held_response(FREQUENCY, 4.8, 2700, 37e-15)
    held[30] = np.nan
    with pytest.raises(FitError):
        fit.fit_held(FREQUENCY, held, load_admittance(FREQUENCY), 2700)


def test_held_fit_needs_points_below_its_top():
    held = held_response(FREQUENCY, 4.8, 2700, 37e-15)
    with pytest.raises(FitError):
        fit.fit_held(FREQUENCY, held, load_admittance(FREQUENCY), 2700, top=5e4)


# ---------------------------------------------------------------- loop against held pair

@pytest.mark.parametrize("ratio", [0.9, 1.0, 1.12])
def test_ratio_of_the_pair_from_the_boost(ratio):
    loop_gain = pole_pair_loop(FREQUENCY, 2.2, 140e6, 0.52, 1.4e9)
    held = held_response(FREQUENCY, 4.45, 2700, 22e-15)
    closed = held * (1 + ratio * loop_gain / (1 + loop_gain))
    assert fit.fit_ratio(FREQUENCY, closed, held, loop_gain) == pytest.approx(ratio, rel=1e-6)


def test_ratio_tells_a_wide_in_device_from_a_narrow_one():
    loop_gain = pole_pair_loop(FREQUENCY, 2.2, 140e6, 0.52, 1.4e9)
    held = held_response(FREQUENCY, 4.45, 2700, 22e-15)
    low = fit.fit_ratio(FREQUENCY, held * (1 + 0.8 * loop_gain / (1 + loop_gain)), held, loop_gain)
    high = fit.fit_ratio(FREQUENCY, held * (1 + 1.25 * loop_gain / (1 + loop_gain)), held, loop_gain)
    assert low == pytest.approx(0.8, rel=1e-6) and high == pytest.approx(1.25, rel=1e-6)


def test_ratio_refuses_a_loop_that_cuts_the_gain():
    loop_gain = pole_pair_loop(FREQUENCY, 2.2, 140e6, 0.52, 1.4e9)
    held = held_response(FREQUENCY, 4.45, 2700, 22e-15)
    with pytest.raises(FitError):
        fit.fit_ratio(FREQUENCY, 0.5 * held, held, loop_gain)


def test_ratio_needs_low_frequencies():
    loop_gain = pole_pair_loop(FREQUENCY, 2.2, 140e6, 0.52, 1.4e9)
    held = held_response(FREQUENCY, 4.45, 2700, 22e-15)
    with pytest.raises(FitError):
        fit.fit_ratio(FREQUENCY, 1.6 * held, held, loop_gain, top=5e4)


def test_ratio_refuses_a_garbled_loop():
    held = held_response(FREQUENCY, 4.45, 2700, 22e-15)
    with pytest.raises(FitError):
        fit.fit_ratio(FREQUENCY, 1.6 * held, held, np.full(FREQUENCY.size, np.nan + 0j))


def test_boost_of_a_symmetric_pair():
    assert fit.boost_db(1.0, 2.0) == pytest.approx(20 * math.log10(5 / 3))
    assert fit.boost_db(0.9, 2.0) == pytest.approx(20 * math.log10(1.6))
    assert fit.boost_db(1.0, 0.0) == 0.0


@pytest.mark.parametrize("ratio, t0", [(-3.0, 2.0), (float("nan"), 2.0)])
def test_boost_refuses_a_garbled_input(ratio, t0):
    with pytest.raises(FitError):
        fit.boost_db(ratio, t0)


def test_bandwidth_of_one_pole():
    response = 8 / (1 + 1j * FREQUENCY / 120e6)
    assert close(fit.bandwidth(FREQUENCY, response), 120e6, 0.01)


def test_interpolation_at_a_point_between_samples():
    response = 8 / (1 + 1j * FREQUENCY / 120e6)
    value = fit.interpolate(FREQUENCY, response, 10.3e6)
    assert abs(value) == pytest.approx(abs(8 / (1 + 1j * 10.3 / 120)), rel=1e-3)
    with pytest.raises(FitError):
        fit.interpolate(FREQUENCY, response, 5e9)


def test_gain_error_is_a_magnitude_in_either_order():
    low, high = 7.6, 8.0
    expected = 20 * math.log10(high / low)
    assert fit.gain_error_db(high, low) == pytest.approx(expected)
    assert fit.gain_error_db(low, high) == pytest.approx(expected)


# ---------------------------------------------------------------- large signal

def test_tanh_fit_recovers_overdrive():
    vid = np.arange(-0.15, 0.1501, 0.01)
    output = 4.8 * 0.18 * np.tanh((vid - 0.002) / 0.18) + 0.005
    gain, vov, vid0, out0, worst = fit.fit_tanh(vid, output, 0.1)
    assert close(gain, 4.8, 0.01)
    assert close(vov, 0.18, 0.01)
    assert vid0 == pytest.approx(0.002, abs=1e-4)
    assert out0 == pytest.approx(0.005, abs=1e-4)
    assert worst < 1e-6


def test_tanh_fit_tells_a_soft_pair_from_a_hard_one():
    vid = np.arange(-0.15, 0.1501, 0.01)
    soft = fit.fit_tanh(vid, 4.8 * 0.36 * np.tanh(vid / 0.36), 0.1)[1]
    hard = fit.fit_tanh(vid, 4.8 * 0.09 * np.tanh(vid / 0.09), 0.1)[1]
    assert close(soft, 0.36, 0.01)
    assert close(hard, 0.09, 0.01)


def test_tanh_fit_of_a_sweep_off_its_centre():
    # balance point 90 mV from the sweep's middle, as with a large offset
    vid = np.arange(-0.24, 0.0601, 0.01)
    output = 3.9 * 0.2 * np.tanh((vid + 0.09) / 0.2)
    gain, vov, vid0, _, _ = fit.fit_tanh(vid, output, 0.1)
    assert close(gain, 3.9, 0.01) and close(vov, 0.2, 0.01)
    assert vid0 == pytest.approx(-0.09, abs=1e-4)


def test_tanh_fit_needs_the_balance_point_inside_the_sweep():
    vid = np.arange(0.05, 0.3501, 0.01)
    with pytest.raises(FitError):
        fit.fit_tanh(vid, 4.8 * 0.18 * np.tanh(vid / 0.18), 0.1)


def test_tanh_fit_needs_points_in_the_window():
    vid = np.array([-0.1, -0.05, 0.0, 0.05, 0.1])
    with pytest.raises(FitError):
        fit.fit_tanh(vid, 4.8 * 0.18 * np.tanh(vid / 0.18), 0.05)


def test_line_fit_recovers_step_and_intercept():
    codes = [0, 9, 18, 27, 36, 45, 54, 63]
    values = [0.4 - 0.013 * code for code in codes]
    intercept, slope, worst = fit.fit_line(codes, values)
    assert intercept == pytest.approx(0.4, abs=1e-9)
    assert slope == pytest.approx(-0.013, rel=1e-6)
    assert abs(worst) < 1e-9


@pytest.mark.parametrize("pattern, expected", [
    ([1, -3, 4, -3, 1], 4),
    ([-1, 3, -4, 3, -1], -4),
    ([2, -4, 3, -2, 1], -4),
    ([-2, 4, -3, 2, -1], 4),
])
def test_line_fit_keeps_the_largest_residual_with_its_sign(pattern, expected):
    # each pattern has zero sum and zero first moment over codes 0..4
    codes = np.arange(5)
    assert sum(pattern) == 0 and sum(c * r for c, r in zip(codes, pattern)) == 0
    values = 0.1 + 0.01 * codes + 1e-3 * np.array(pattern)
    _, _, worst = fit.fit_line(codes, values)
    assert worst == pytest.approx(1e-3 * expected, rel=1e-6)
    _, _, reversed_worst = fit.fit_line(codes[::-1], values[::-1])
    assert reversed_worst == pytest.approx(1e-3 * expected, rel=1e-6)


def test_line_fit_needs_three_codes():
    with pytest.raises(FitError):
        fit.fit_line([0, 63, 63], [0.4, -0.4, -0.4])


# ---------------------------------------------------------------- distortion

def tone_record(third_dbc, fundamental=0.1, frequency=10e6, stop=1.1e-6):
    # uneven time steps, as a transient writes them
    rng = np.random.default_rng(1)
    steps = rng.uniform(20e-12, 60e-12, int(stop / 20e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = np.append(time[time < stop], stop)
    omega = 2 * math.pi * frequency * time
    third = fundamental * 10 ** (third_dbc / 20)
    value = (0.008 + fundamental * np.sin(omega) + 0.3 * third * np.sin(2 * omega + 0.4)
             + third * np.sin(3 * omega + 1.0))
    return time, value


@pytest.mark.parametrize("third_dbc", [-58.0, -45.0])
def test_third_harmonic_of_a_known_record(third_dbc):
    time, value = tone_record(third_dbc)
    ratio, fundamental = fit.harmonic_dbc(time, value, 10e6, 0.3e-6, 8)
    assert ratio == pytest.approx(third_dbc, abs=0.1)
    assert fundamental == pytest.approx(0.1, rel=1e-3)


def test_harmonic_record_must_be_covered():
    time, value = tone_record(-58.0, stop=0.9e-6)
    with pytest.raises(FitError):
        fit.harmonic_dbc(time, value, 10e6, 0.3e-6, 8)


# ---------------------------------------------------------------- reading

def test_complex_columns_are_paired():
    table = fit.read_table(os.path.join(CASES, "model_table_complex.txt"),
                           ["frequency", "v(outp)", "v(outn)"])
    assert table["v(outp)"][1] == pytest.approx(1.5 + 1.0j)
    assert table["v(outn)"][2] == pytest.approx(-1.0 - 1.5j)
    assert table["frequency"][2] == pytest.approx(1e7)


@pytest.mark.parametrize("name", ["model_table_garbled.txt", "model_table_short_row.txt",
                                  "no_such_table.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(FitError):
        fit.read_table(os.path.join(CASES, name), ["frequency", "v(outp)"])


def test_missing_column_fails():
    with pytest.raises(FitError):
        fit.read_table(os.path.join(CASES, "model_table_complex.txt"), ["frequency", "v(fbo)"])


def test_a_figure_not_printed_fails():
    with open(os.path.join(CASES, "model_log_partial.txt")) as handle:
        text = handle.read()
    assert fit.read_figures(text, ["code", "idd"])["idd"] == pytest.approx(5.47025e-4)
    with pytest.raises(FitError):
        fit.read_figures(text, ["code", "offset_code_9"])


def test_bounds():
    assert fit.check("t0", 2.2, 0.05, 100) == 2.2
    for value in (0.01, 200, float("nan")):
        with pytest.raises(FitError):
            fit.check("t0", value, 0.05, 100)


# ---------------------------------------------------------------- running

def test_a_failing_deck_raises(tmp_path):
    import model
    with open(os.path.join(CASES, "model_broken.sp")) as handle:
        text = handle.read()
    with pytest.raises(FitError):
        model.run_deck(tmp_path, "broken", text)


def test_a_good_deck_prints_its_figure(tmp_path):
    import model
    with open(os.path.join(CASES, "model_divider.sp")) as handle:
        text = handle.read()
    log = model.run_deck(tmp_path, "divider", text)
    assert fit.read_figures(log, ["ratio"])["ratio"] == pytest.approx(0.5)


def test_bench_without_signoff_exits_non_zero(tmp_path):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF")}
    result = subprocess.run([sys.executable, os.path.join(BENCHES, "model.py")],
                            cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "unset" in result.stderr
