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


def fit_loop(frequency, loop_gain):
    """t0, f_loop and f_loop2 of t0 / ((1 + j f / f_loop)(1 + j f / f_loop2))
    over the band below the crossover. The residual is the complex log, so
    every point counts by its relative error and the points near the
    crossover do not dominate."""
    crossover = falling_crossing(frequency, np.abs(loop_gain), 1.0)
    band = frequency <= crossover
    if band.sum() < 5:
        raise FitError("fewer than five loop points below the crossover")
    f = frequency[band]
    measured = np.log(loop_gain[band])

    def residual(parameters):
        t0, f_loop, f_loop2 = parameters
        error = np.log(t0 / ((1 + 1j * f / f_loop) * (1 + 1j * f / f_loop2))) - measured
        return np.concatenate([error.real, error.imag])

    start = [abs(loop_gain[0]), crossover / 2, 4 * crossover]
    result = least_squares(residual, start, x_scale=start, bounds=([1e-6, 1.0, 1.0], np.inf))
    if not result.success:
        raise FitError(f"loop fit failed: {result.message}")
    t0, first, second = result.x
    f_loop, f_loop2 = min(first, second), max(first, second)
    return t0, f_loop, f_loop2, crossover, float(np.max(np.abs(result.fun)))


def output_resistance(frequency, injected, load_admittance, top=1e6):
    """rl from the differential injection of +-0.5 A into the outputs. The
    load's admittance (one side, differential drive) is taken out first."""
    band = frequency <= top
    if band.sum() < 2:
        raise FitError(f"fewer than two points below {top:g} Hz")
    core = 1 / injected[band] - load_admittance[band]
    return 1 / float(np.mean(core.real))


def fit_held(frequency, held, load_admittance, rl, top=300e6):
    """gm_rl and cout of gm_rl / (1 + rl Y_load + j 2 pi f rl cout), the held
    pair's gain with the load of one side, Y_load, hung on each output.
    1/H is linear in 1/gm_rl and in 2 pi rl cout / gm_rl; each point is
    weighted by |H| so that the fit is one of relative error."""
    band = frequency <= top
    if band.sum() < 5:
        raise FitError(f"fewer than five held points below {top:g} Hz")
    f = frequency[band]
    inverse = 1 / held[band]
    weight = np.abs(held[band])
    columns = [1 + rl * load_admittance[band], 2j * math.pi * f]
    matrix = np.vstack([np.concatenate([column.real, column.imag]) for column in columns]).T
    target = np.concatenate([inverse.real, inverse.imag])
    both = np.concatenate([weight, weight])
    (inverse_gain, slope), *_ = np.linalg.lstsq(matrix * both[:, None], target * both, rcond=None)
    if inverse_gain <= 0:
        raise FitError("held fit gives a gain of no sign or the wrong sign")
    gm_rl = 1 / inverse_gain
    cout = slope * gm_rl / rl
    fitted = gm_rl / (1 + rl * load_admittance[band] + 2j * math.pi * f * rl * cout)
    worst = float(np.max(np.abs(fitted / held[band] - 1)))
    return gm_rl, cout, worst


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
