#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# measure.py  figures of the transient benches from ngspice tables
# ----------------------------------------------------------------------------
"""Reads a table written by ngspice's wrdata (wr_singlescale, wr_vecnames) in
$SIGNOFF_DIR and prints the bench's figures as "name = number".

    python3 benches/measure.py cal|system|startup [FOLDER]
"""

import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------- reading

def column_name(raw):
    name = raw.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read_rows(path):
    """Header words and rows of numbers of a wrdata table with vector names."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such table")
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")

    words = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(words):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(words)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return words, data


def read_table(path, needed):
    words, data = read_rows(path)
    names = [column_name(word) for word in words]
    missing = [name for name in needed if name not in names]
    if missing:
        raise MeasureError(f"{path}: missing columns {', '.join(missing)}")

    if "time" in names:
        data = distinct_times(path, data, names.index("time"))
    return {name: data[:, index] for index, name in enumerate(names)}


def distinct_times(path, data, column):
    """wrdata can print two points a femtosecond apart at an edge with the same
    time. Only the later of such points is kept, because the run went on from
    it. A time that runs backwards is refused."""
    steps = np.diff(data[:, column])
    backwards = np.nonzero(steps < 0)[0]
    if backwards.size:
        raise MeasureError(f"{path}:{backwards[0] + 3}: time runs backwards")
    data = data[np.append(steps > 0, True)]
    if len(data) < 2:
        raise MeasureError(f"{path}: fewer than two distinct times")
    return data


# ---------------------------------------------------------------- primitives

def crossing(time, value, level, edge="rise", after=None):
    """First time past `after` at which value crosses level on the given edge."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge '{edge}'")
    below = value < level
    if edge == "rise":
        hits = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        hits = np.nonzero(~below[:-1] & below[1:])[0]
    for index in hits:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = value[index], value[index + 1]
        when = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if after is None or when > after:
            return when
    raise MeasureError(f"no {edge} through {level:g}")


def all_crossings(time, value, level, edge="rise"):
    found = []
    after = None
    while True:
        try:
            after = crossing(time, value, level, edge, after)
        except MeasureError:
            return found
        found.append(after)


def window_mean(time, value, start, stop):
    """Time-weighted mean over [start, stop]."""
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:g}..{stop:g} s lies outside the run {time[0]:g}..{time[-1]:g} s")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return np.trapezoid(np.interp(grid, time, value), grid) / (stop - start)


def sine_phasor(time, value, frequency, start, stop):
    """Least-squares phasor of one tone over [start, stop] (cosine reference)."""
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:g}..{stop:g} s lies outside the run")
    grid = np.linspace(start, stop, 2001)
    sample = np.interp(grid, time, value)
    omega = 2 * np.pi * frequency
    basis = np.column_stack((np.ones_like(grid), np.cos(omega * grid), np.sin(omega * grid)))
    (_, a, b), *_ = np.linalg.lstsq(basis, sample, rcond=None)
    return complex(a, -b)


def settle_time(time, value, reference, tolerance, start, stop):
    """Time after `start` of the last excursion beyond reference +- tolerance
    before `stop`."""
    if not start < stop:
        raise MeasureError(f"settling window {start:g}..{stop:g} s is empty")
    inside = (time >= start) & (time <= stop)
    outside = np.abs(value[inside] - reference) > tolerance
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return time[inside][last] - start


def code_at(table, when, threshold):
    bits = ["d5", "d4", "d3", "d2", "d1", "d0"]
    code = 0
    for bit in bits:
        level = np.interp(when, table["time"], table[bit])
        code = 2 * code + int(level > threshold)
    return code


# ---------------------------------------------------------------- bench figures

CODE_BITS = ["d5", "d4", "d3", "d2", "d1", "d0"]
OFFSET_WINDOW = 100e-9
SETTLED_AFTER = 90e-9


def calibration_figures(table):
    """Offsets are magnitudes, taken in this run before any worst case is picked."""
    time = table["time"]
    threshold = 0.5 * table["vdd"][-1]
    differential = table["outp"] - table["outn"]

    enable = crossing(time, table["cal_en"], threshold, "rise")
    done = crossing(time, table["done"], threshold, "rise", after=enable)
    if time[-1] < done + 2 * OFFSET_WINDOW:
        raise MeasureError("the run stops less than 200 ns after done")

    before = window_mean(time, differential, max(time[0], enable - OFFSET_WINDOW), enable)
    after = window_mean(time, differential, done + OFFSET_WINDOW, done + 2 * OFFSET_WINDOW)

    # The comparator input at each clock edge against the output that the
    # same trial code holds just before the next code change, one cycle on.
    filtered = table["fp"] - table["fn"]
    edges = [edge for edge in all_crossings(time, table["comp_clk"], threshold, "rise")
             if enable < edge < done]
    if len(edges) != 6:
        raise MeasureError(f"{len(edges)} comparator clocks during calibration, expected 6")
    settle_error = max(abs(np.interp(edge, time, filtered)
                           - np.interp(edge + SETTLED_AFTER, time, differential))
                       for edge in edges)

    return {
        "offset_mv": 1e3 * abs(after),
        "offset_before_mv": 1e3 * abs(before),
        "cal_time_us": 1e6 * (done - enable),
        "code": code_at(table, time[-1], threshold),
        "settle_error_mv": 1e3 * settle_error,
    }


def system_figures(table, frequency=10e6, periods=2):
    """The tone must start after the offset window of the calibration."""
    time = table["time"]
    threshold = 0.5 * table["vdd"][-1]
    done = crossing(time, table["done"], threshold, "rise")
    quiet = (time >= done) & (time <= done + 2 * OFFSET_WINDOW)
    if np.ptp(table["vsig"][quiet]) > 1e-6:
        raise MeasureError("the tone starts before the offset window ends")
    stop = time[-1]
    start = stop - periods / frequency
    differential = sine_phasor(time, table["outp"] - table["outn"], frequency, start, stop)
    source = sine_phasor(time, table["vsig"], frequency, start, stop)
    if abs(source) == 0:
        raise MeasureError("no input tone")
    power = window_mean(time, table["vdd"] * table["idd"], start, stop)
    return {
        "gain_db": 20 * np.log10(abs(differential) / abs(source)),
        "power_mw": 1e3 * power,
    }


SETTLE_NODES = ["vbn", "vbc", "vbp", "fbo"]
SETTLE_TOLERANCE = 2e-3
TWIN_DRIFT = 0.2e-3


def startup_figures(table):
    """Settling runs from the end of the supply ramp to the rise of CAL_EN.
    The reference of each node is its settled twin (column NODE_ref), which
    must hold still over that window."""
    time = table["time"]
    supply = table["vdd_ref"][-1]
    supply_valid = crossing(time, table["vdd"], 0.99 * supply, "rise")
    enable = crossing(time, table["cal_en"], 0.5 * supply, "rise")
    window = (time >= supply_valid) & (time <= enable)

    settle = 0.0
    for node in SETTLE_NODES:
        twin = table[node + "_ref"][window]
        if np.ptp(twin) > TWIN_DRIFT:
            raise MeasureError(f"the settled twin of {node} moves by {1e3 * np.ptp(twin):.2f} mV")
        settle = max(settle, settle_time(time, table[node], np.mean(twin), SETTLE_TOLERANCE,
                                         supply_valid, enable))

    figures = calibration_figures(table)
    return {
        "settle_us": 1e6 * settle,
        "offset_mv": figures["offset_mv"],
        "code": figures["code"],
    }


# ---------------------------------------------------------------- command

CAL_COLUMNS = ["time", "vdd", "outp", "outn", "fp", "fn", "cal_en", "done", "comp_clk"] + CODE_BITS


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in ("cal", "system", "startup"):
        raise MeasureError("usage: measure.py cal|system|startup [FOLDER]")
    bench = argv[1]
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no folder given and SIGNOFF_DIR is unset")

    if bench == "cal":
        figures = calibration_figures(read_table(os.path.join(folder, "cal.txt"), CAL_COLUMNS))
    elif bench == "system":
        table = read_table(os.path.join(folder, "system.txt"), CAL_COLUMNS + ["vsig", "idd"])
        figures = calibration_figures(table)
        figures.update(system_figures(table))
    else:
        twins = [node + "_ref" for node in SETTLE_NODES]
        table = read_table(os.path.join(folder, "startup.txt"),
                           CAL_COLUMNS + SETTLE_NODES + twins + ["vdd_ref"])
        figures = startup_figures(table)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        sys.exit(1)
