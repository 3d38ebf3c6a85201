# ----------------------------------------------------------------------------
# model_fit.py  fits of the balun model to transistor runs
# ----------------------------------------------------------------------------
import math
import os
import re
import sys

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402


class FitError(Exception):
    pass


# ---------------------------------------------------------------- reading

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")


def read_figures(text, needed):
    """A name printed twice keeps its last value. nan and inf do not parse,
    so such a figure counts as missing."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in needed if name not in figures]
    if missing:
        raise FitError(f"no value printed for {', '.join(missing)}")
    return figures


def read_table(path, needed):
    """Columns of a wrdata table (wr_singlescale, wr_vecnames). wrdata writes a
    complex vector as two columns of the same name, real then imaginary."""
    try:
        words, data = measure.read_rows(path)
        names = [word.lower() for word in words]
        if "time" in names:
            data = measure.distinct_times(path, data, names.index("time"))
    except measure.MeasureError as error:
        raise FitError(str(error)) from None

    columns = {}
    index = 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    missing = [name for name in needed if name not in columns]
    if missing:
        raise FitError(f"{path}: missing columns {', '.join(missing)}")
    return columns


# ---------------------------------------------------------------- bounds

def check(name, value, low, high):
    if not math.isfinite(value) or not low <= value <= high:
        raise FitError(f"{name} = {value:.6g} lies outside {low:g} to {high:g}")
    return value


# ---------------------------------------------------------------- small signal

def tian_loop_gain(fbo, fbi, break_current):
    """Return ratio from Tian's double injection: a 1 V series source from FBO
    to FBI, then a 1 A shunt source into FBO."""
    voltage_ratio = -fbo / fbi
    current_ratio = (1 + break_current) / (-break_current)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def falling_crossing(frequency, magnitude, level):
    """First frequency at which magnitude falls through level, interpolated
    on log frequency."""
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0 or below[0] == 0:
        raise FitError(f"the response never falls through {level:g} inside the sweep")
    high = below[0]
    low = high - 1
    share = (magnitude[low] - level) / (magnitude[low] - magnitude[high])
    return math.exp(math.log(frequency[low])
                    + share * (math.log(frequency[high]) - math.log(frequency[low])))


def loop_response(frequency, t0, f_loop, q_loop, f_loop2):
    """t0 over a pole pair of natural frequency f_loop and quality q_loop, and
    a real pole at f_loop2."""
    x = 1j * np.asarray(frequency) / f_loop
    pair = 1 + x / q_loop + x * x
    return t0 / (pair * (1 + 1j * np.asarray(frequency) / f_loop2))


def pair_and_pole(b1, b2, b3):
    """Natural frequency and quality of a pole pair and the frequency of the
    real pole whose product is 1 + b1 s + b2 s^2 + b3 s^3, in the unit of s.
    A complex pair is the pair. Three real poles give the pair from the lower
    two. With b3 = 0 the real pole lies at infinity."""
    roots = np.roots([b3, b2, b1, 1]) if b3 > 0 else np.roots([b2, b1, 1])
    if roots.size < 2:
        raise FitError("the loop fit found fewer than two poles")
    if np.any(roots.real >= 0):
        raise FitError("the loop has a pole at or right of the imaginary axis")
    complex_roots = roots[np.abs(roots.imag) > 1e-9 * np.abs(roots)]
    if complex_roots.size:
        pair = complex_roots[:2]
        real = roots[np.abs(roots.imag) <= 1e-9 * np.abs(roots)]
    else:
        ordered = roots[np.argsort(np.abs(roots))]
        pair, real = ordered[:2], ordered[2:]
    natural = math.sqrt(abs(pair[0] * pair[1]))
    quality = natural / float(-(pair[0] + pair[1]).real)
    pole = float(-real[0].real) if real.size else math.inf
    return natural, quality, pole


def fit_loop(frequency, loop_gain, reach=100):
    """t0, f_loop, q_loop and f_loop2 of loop_response over the band below
    the crossover. The residual is the complex log, so every point counts by
    its relative error and the points near the crossover do not dominate.
    The denominator is first fitted as a cubic, whose coefficients are unique,
    and then refined as a pole pair and a real pole, so that coincident or
    slightly complex poles lie inside the fit rather than on a bound. f_loop2
    is held within reach times the crossover, beyond which it turns the phase
    there by less than a degree and cannot be seen."""
    if not np.all(np.isfinite(loop_gain)):
        raise FitError("the loop gain is not finite everywhere")
    crossover = falling_crossing(frequency, np.abs(loop_gain), 1.0)
    band = frequency <= crossover
    if band.sum() < 8:
        raise FitError("fewer than eight loop points below the crossover")
    f = frequency[band]
    measured = np.log(loop_gain[band])

    # cubic in s normalised to the crossover
    x = 1j * f / crossover

    def cubic_residual(parameters):
        t0, b1, b2, b3 = parameters
        error = np.log(t0 / (1 + b1 * x + b2 * x ** 2 + b3 * x ** 3)) - measured
        return np.concatenate([error.real, error.imag])

    cubic = least_squares(cubic_residual, [abs(loop_gain[0]), 1.0, 0.5, 0.05],
                          x_scale=[abs(loop_gain[0]), 1.0, 0.5, 0.05],
                          bounds=([1e-6, 0, 0, 0], np.inf))
    if not cubic.success:
        raise FitError(f"loop fit failed: {cubic.message}")
    natural, quality, pole = pair_and_pole(*cubic.x[1:])

    # pair and real pole
    def residual(parameters):
        error = np.log(loop_response(f, *parameters)) - measured
        return np.concatenate([error.real, error.imag])

    start = [cubic.x[0], natural * crossover, quality, min(pole, reach) * crossover]
    result = least_squares(residual, start, x_scale=start,
                           bounds=([1e-6, 1.0, 0.01, 1.0],
                                   [np.inf, np.inf, np.inf, reach * crossover]))
    if not result.success:
        raise FitError(f"loop fit failed: {result.message}")
    t0, f_loop, q_loop, f_loop2 = result.x
    return t0, f_loop, q_loop, f_loop2, crossover, float(np.max(np.abs(result.fun)))


def output_resistance(frequency, injected, load_admittance, top=1e6):
    """rl from the differential injection of +-0.5 A into the outputs. The
    load's admittance (one side, differential drive) is taken out first."""
    band = frequency <= top
    if band.sum() < 2:
        raise FitError(f"fewer than two points below {top:g} Hz")
    core = 1 / injected[band] - load_admittance[band]
    return 1 / float(np.mean(core.real))


def real_least_squares(columns, target):
    """Real coefficients x of sum(x_k column_k) = target, where the columns
    and the target are complex: real and imaginary parts are fitted together."""
    matrix = np.vstack([np.concatenate([column.real, column.imag]) for column in columns]).T
    target = np.broadcast_to(target, columns[0].shape).astype(complex)
    solution, *_ = np.linalg.lstsq(matrix, np.concatenate([target.real, target.imag]), rcond=None)
    return solution


def sense_admittance(frequency, r_sense, c_sense):
    s = 2j * math.pi * np.asarray(frequency)
    return s * c_sense / (1 + s * r_sense * c_sense)


def fit_sense(frequency, admittance, top=50e6):
    """r_sense and c_sense of s c_sense / (1 + s r_sense c_sense), the one
    side of cal_filter and the comparator's input seen from an output.
    Multiplied out and divided by Y, the form is linear in c_sense and
    r_sense c_sense, and each point counts by its relative error. The band
    stops near three times the filter's corner, because above it the
    resistor's own capacitance at the output end, about 1 fF, takes over
    the small remaining susceptance."""
    band = frequency <= top
    if band.sum() < 5:
        raise FitError(f"fewer than five load points below {top:g} Hz")
    measured = admittance[band]
    if not np.all(np.isfinite(measured)) or np.any(measured == 0):
        raise FitError("the load admittance is zero or not finite")
    s = 2j * math.pi * frequency[band]
    c_sense, time_constant = real_least_squares([s / measured, -s], 1)
    if c_sense <= 0 or time_constant <= 0:
        raise FitError(f"the load fits no series RC (c {c_sense:.3g} F, tau {time_constant:.3g} s)")
    r_sense = time_constant / c_sense
    fitted = sense_admittance(frequency[band], r_sense, c_sense)
    worst = float(np.max(np.abs(fitted / measured - 1)))
    return r_sense, c_sense, worst


def held_response(frequency, gm_rl, rl, cout, c_feed, load_admittance):
    s = 2j * math.pi * np.asarray(frequency)
    return (gm_rl - s * rl * c_feed) / (1 + rl * load_admittance + s * rl * cout)


def fit_held(frequency, held, load_admittance, rl, top=200e6):
    """gm_rl, cout and c_feed of (gm_rl - j 2 pi f rl c_feed) / (1 + rl Y_load
    + j 2 pi f rl cout), the held pair's gain with the load of one side,
    Y_load, hung on each output. c_feed is the gate charge of the IN device
    that reaches OUTN, a zero in the right half plane. Multiplied out and
    divided by H, the form is linear in gm_rl, rl c_feed and cout, and each
    point counts by its relative error."""
    band = frequency <= top
    if band.sum() < 5:
        raise FitError(f"fewer than five held points below {top:g} Hz")
    if not np.all(np.isfinite(held[band])) or np.any(held[band] == 0):
        raise FitError("the held gain is zero or not finite")
    s = 2j * math.pi * frequency[band]
    measured = held[band]
    target = 1 + rl * load_admittance[band]
    gm_rl, feed, cout = real_least_squares([1 / measured, -s / measured, -s * rl], target)
    if gm_rl <= 0:
        raise FitError("held fit gives a gain of no sign or the wrong sign")
    c_feed = feed / rl
    fitted = held_response(frequency[band], gm_rl, rl, cout, c_feed, load_admittance[band])
    worst = float(np.max(np.abs(fitted / measured - 1)))
    return gm_rl, cout, c_feed, worst


def fit_ratio(frequency, closed, held, loop_gain, top=1e6):
    """Weight of IN against FBI at SRC, from the boost the loop gives at low
    frequency: closed / held = 1 + ratio T / (1 + T). It is gm1 / gm2 of the
    main pair when the two devices have the same body-effect factor."""
    band = frequency <= top
    if band.sum() < 2:
        raise FitError(f"fewer than two points below {top:g} Hz")
    t = loop_gain[band]
    if not np.all(np.isfinite(t)) or np.any(t == 0) or np.any(held[band] == 0):
        raise FitError("the loop gain or the held gain is zero or not finite")
    ratios = (closed[band] / held[band] - 1) * (1 + t) / t
    ratio = float(np.mean(ratios.real))
    if not math.isfinite(ratio) or ratio <= 0:
        raise FitError(f"the loop gives a ratio of {ratio:.3g} between the pair's gates")
    return ratio


def boost_db(ratio, t0):
    """Gain of the closed loop over the held pair at low frequency."""
    boost = 1 + ratio * t0 / (1 + t0)
    if not math.isfinite(boost) or boost <= 0:
        raise FitError(f"no boost for ratio {ratio:.3g} and loop gain {t0:.3g}")
    return 20 * math.log10(boost)


def interpolate(frequency, response, at):
    """Complex response at one frequency: magnitude in dB and unwrapped phase,
    each interpolated on log frequency."""
    if not frequency[0] <= at <= frequency[-1]:
        raise FitError(f"{at:g} Hz lies outside the sweep")
    x = np.log(frequency)
    level = np.interp(math.log(at), x, 20 * np.log10(np.abs(response)))
    phase = np.interp(math.log(at), x, np.unwrap(np.angle(response)))
    return 10 ** (level / 20) * np.exp(1j * phase)


def bandwidth(frequency, response, reference=1e6):
    """-3 dB frequency against the gain at the reference frequency."""
    level = abs(interpolate(frequency, response, reference)) / math.sqrt(2)
    return falling_crossing(frequency, np.abs(response), level)


def gain_error_db(model, transistor):
    return abs(20 * math.log10(abs(model)) - 20 * math.log10(abs(transistor)))


# ---------------------------------------------------------------- large signal

def fit_tanh(vid, output, window):
    """gm_rl and vov of gm_rl vov tanh((vid - vid0) / vov) + out0, over the
    points within window of the sweep's steepest point."""
    order = np.argsort(vid)
    vid = np.asarray(vid)[order]
    output = np.asarray(output)[order]
    slope = np.gradient(output, vid)
    steepest = int(np.argmax(slope))
    if steepest in (0, vid.size - 1):
        raise FitError("the sweep's steepest point lies at its end")
    centre = vid[steepest]
    band = np.abs(vid - centre) <= window
    if band.sum() < 7:
        raise FitError("fewer than seven sweep points inside the fit window")
    x = vid[band]
    y = output[band]

    def residual(parameters):
        gain, vov, vid0, out0 = parameters
        return gain * vov * np.tanh((x - vid0) / vov) + out0 - y

    start = [slope[steepest], window, centre, float(np.interp(centre, x, y))]
    scale = [abs(slope[steepest]), window, window, np.abs(y).max()]
    result = least_squares(residual, start, x_scale=scale,
                           bounds=([0, 1e-4, -np.inf, -np.inf], [np.inf] * 4))
    if not result.success:
        raise FitError(f"tanh fit failed: {result.message}")
    gain, vov, vid0, out0 = result.x
    return gain, vov, vid0, out0, float(np.max(np.abs(result.fun)))


def fit_line(codes, values):
    """Least-squares line through offset against code; the worst residual is
    the largest in magnitude, kept with its sign."""
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    if codes.size < 3 or np.unique(codes).size < 3:
        raise FitError("fewer than three distinct codes")
    slope, intercept = np.polyfit(codes, values, 1)
    residual = values - (intercept + slope * codes)
    worst = residual[np.argmax(np.abs(residual))]
    return intercept, slope, float(worst)


# ---------------------------------------------------------------- distortion

def harmonic_dbc(time, value, frequency, start, periods, harmonic=3, points=64):
    """Harmonic against the fundamental over a record of whole periods from
    start, resampled to a uniform grid. Returns the ratio in dBc and the
    fundamental's peak amplitude."""
    if periods < 1 or points < 4 * harmonic:
        raise FitError("record too short for the harmonic")
    stop = start + periods / frequency
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise FitError("the transient does not cover the record")
    grid = start + np.arange(periods * points) / (points * frequency)
    samples = np.interp(grid, time, value)
    spectrum = np.fft.rfft(samples) * 2 / samples.size
    fundamental = abs(spectrum[periods])
    if fundamental == 0:
        raise FitError("no fundamental in the record")
    level = abs(spectrum[harmonic * periods])
    ratio = 20 * math.log10(max(level, 1e-15) / fundamental)
    return ratio, fundamental
