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


def held_response(frequency, gm_rl, rl, cout):
    return gm_rl / (1 + rl * load_admittance(frequency) + 2j * math.pi * frequency * rl * cout)


def two_pole_loop(frequency, t0, f_loop, f_loop2):
    return t0 / ((1 + 1j * frequency / f_loop) * (1 + 1j * frequency / f_loop2))


# ---------------------------------------------------------------- small signal

def test_loop_fit_recovers_gain_and_poles():
    loop_gain = two_pole_loop(FREQUENCY, 2.2, 90e6, 520e6)
    t0, f_loop, f_loop2, crossover, worst = fit.fit_loop(FREQUENCY, loop_gain)
    assert close(t0, 2.2, 0.02)
    assert close(f_loop, 90e6, 0.03)
    assert close(f_loop2, 520e6, 0.05)
    assert abs(abs(two_pole_loop(crossover, 2.2, 90e6, 520e6)) - 1) < 0.02
    assert worst < 0.01


def test_loop_fit_tells_a_high_loop_from_a_low_one():
    high = fit.fit_loop(FREQUENCY, two_pole_loop(FREQUENCY, 4.4, 40e6, 800e6))
    low = fit.fit_loop(FREQUENCY, two_pole_loop(FREQUENCY, 2.2, 80e6, 400e6))
    assert close(high[0], 4.4, 0.02) and close(high[1], 40e6, 0.03)
    assert close(low[0], 2.2, 0.02) and close(low[1], 80e6, 0.03)
    assert close(low[2], 400e6, 0.05)


def test_loop_fit_orders_its_poles():
    loop_gain = two_pole_loop(FREQUENCY, 2.2, 520e6, 90e6)
    _, f_loop, f_loop2, _, _ = fit.fit_loop(FREQUENCY, loop_gain)
    assert close(f_loop, 90e6, 0.03) and close(f_loop2, 520e6, 0.05)


def test_loop_without_crossover_fails():
    with pytest.raises(FitError):
        fit.fit_loop(FREQUENCY, np.full(FREQUENCY.size, 2.0 + 0j))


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


def test_held_fit_recovers_gain_and_capacitance():
    held = held_response(FREQUENCY, 4.8, 2700, 37e-15)
    gm_rl, cout, worst = fit.fit_held(FREQUENCY, held, load_admittance(FREQUENCY), 2700)
    assert close(gm_rl, 4.8, 0.01)
    assert close(cout, 37e-15, 0.02)
    assert worst < 1e-6


def test_held_fit_refuses_an_inverted_gain():
    held = -held_response(FREQUENCY, 4.8, 2700, 37e-15)
    with pytest.raises(FitError):
        fit.fit_held(FREQUENCY, held, load_admittance(FREQUENCY), 2700)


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
