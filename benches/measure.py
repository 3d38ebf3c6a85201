#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# measure.py  figures of the benches from ngspice tables and rawfiles
# ----------------------------------------------------------------------------
"""Reads what a bench wrote in $SIGNOFF_DIR (a wrdata table with wr_singlescale
and wr_vecnames, or the noise bench's rawfile and netlists) and prints the
bench's figures as "name = number".

    python3 benches/measure.py cal|system|startup|tone|noise [FOLDER]
    python3 benches/measure.py tone-levels FOLDER...
"""

import os
import re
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
# The filter switch on RP opens 137 to 258 ns after done. Read 500 to 600 ns
# after done, the offset was within 0.6 mV of its value 200 ns later at tt,
# ss_cold and ff_hot.
OFFSET_DELAY = 500e-9
SETTLED_AFTER = 90e-9


def logic_threshold(table):
    """Half the logic supply, or half the macro supply at the end of the run
    where the table has no logic supply."""
    return 0.5 * table["vddd" if "vddd" in table else "vdd"][-1]


def calibration_figures(table):
    """Offsets are magnitudes, taken in this run before any worst case is picked."""
    time = table["time"]
    threshold = logic_threshold(table)
    differential = table["outp"] - table["outn"]

    enable = crossing(time, table["cal_en"], threshold, "rise")
    done = crossing(time, table["done"], threshold, "rise", after=enable)
    if time[-1] < done + OFFSET_DELAY + OFFSET_WINDOW:
        raise MeasureError("the run stops before the offset window after done ends")

    before = window_mean(time, differential, max(time[0], enable - OFFSET_WINDOW), enable)
    after = window_mean(time, differential, done + OFFSET_DELAY, done + OFFSET_DELAY + OFFSET_WINDOW)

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


SUPPLY_ENDS = (1.71, 1.89)
SUPPLY_AT_END = 1e-3
SUPPLY_SETTLE = 100e-9
SUPPLY_READ = 50e-9


def supply_move_figures(table):
    """Offset with the code held at each end of the supply range that the
    calibration supply is not at. VDD must stay put until the offset window
    after done has ended, and must then hold each end for the settling time
    and the reading window. The reading is the mean over the last window of
    that hold."""
    time = table["time"]
    supply = table["vdd"]
    threshold = logic_threshold(table)
    enable = crossing(time, table["cal_en"], threshold, "rise")
    done = crossing(time, table["done"], threshold, "rise", after=enable)
    quiet_end = done + OFFSET_DELAY + OFFSET_WINDOW
    if time[-1] < quiet_end:
        raise MeasureError("the run stops before the offset window after done ends")
    quiet = (time >= enable) & (time <= quiet_end)
    if np.ptp(supply[quiet]) > SUPPLY_AT_END:
        raise MeasureError("VDD moves before the offset window after done ends")
    calibrated = np.interp(enable, time, supply)

    differential = table["outp"] - table["outn"]
    figures = {}
    for end in SUPPLY_ENDS:
        if abs(end - calibrated) < 5e-3:
            continue
        held = (np.abs(supply - end) < SUPPLY_AT_END) & (time > quiet_end)
        if not np.any(held):
            raise MeasureError(f"VDD never reaches {end:g} V after the offset window")
        first = np.nonzero(held)[0][0]
        gone = np.nonzero(~held[first:])[0]
        last = first + gone[0] - 1 if gone.size else len(time) - 1
        if time[last] - time[first] < SUPPLY_SETTLE + SUPPLY_READ:
            raise MeasureError(f"VDD holds {end:g} V for {1e9 * (time[last] - time[first]):.0f} ns, "
                               f"less than {1e9 * (SUPPLY_SETTLE + SUPPLY_READ):.0f} ns")
        offset = window_mean(time, differential, time[last] - SUPPLY_READ, time[last])
        figures[f"offset_{end:.2f}".replace(".", "v") + "_mv"] = 1e3 * offset
    if not figures:
        raise MeasureError(f"the calibration supply of {calibrated:g} V is at both ends of the range")
    figures["offset_supply_mv"] = max(abs(value) for value in figures.values())
    return figures


def system_figures(table, frequency=10e6, periods=2):
    """The tone must start after the offset window of the calibration."""
    time = table["time"]
    threshold = 0.5 * table["vdd"][-1]
    done = crossing(time, table["done"], threshold, "rise")
    quiet = (time >= done) & (time <= done + OFFSET_DELAY + OFFSET_WINDOW)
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


# ---------------------------------------------------------------- tone

TONE_FREQUENCY = 10e6
TONE_PERIODS = 20
TONE_POINTS = 256
TONE_MAX_STEP = 0.25e-9


def harmonics(time, value, frequency, periods, count=3, points=TONE_POINTS):
    """Amplitudes of the first `count` harmonics over the last `periods` whole
    periods. The record is resampled onto a uniform grid of whole periods, so
    every harmonic falls on its own bin and no window is needed."""
    span = periods / frequency
    if time[-1] - time[0] < span * (1 - 1e-9):
        held = (time[-1] - time[0]) * frequency
        raise MeasureError(f"the record holds {held:.4g} periods, fewer than {periods}")
    start = time[-1] - span
    inside = time >= start - TONE_MAX_STEP
    step = np.max(np.diff(time[inside]))
    if step > TONE_MAX_STEP:
        raise MeasureError(f"a time step of {1e9 * step:.3g} ns in the record, more than {1e9 * TONE_MAX_STEP:g} ns")
    grid = start + np.arange(periods * points) * (span / (periods * points))
    spectrum = np.fft.rfft(np.interp(grid, time, value)) / len(grid)
    return np.array([2 * abs(spectrum[periods * order]) for order in range(1, count + 1)])


def tone_figures(table, frequency=TONE_FREQUENCY, periods=TONE_PERIODS):
    time = table["time"]
    output = harmonics(time, table["outp"] - table["outn"], frequency, periods)
    source = harmonics(time, table["sig"], frequency, periods, count=1)[0]
    if output[0] < 1e-6:
        raise MeasureError("no tone at the output")
    if source < 1e-9:
        raise MeasureError("no tone at the source")
    if not np.all(output[1:] > 0):
        raise MeasureError("a harmonic of exactly zero: the output is not a simulated one")
    return {
        "fundamental_mvpp": 2e3 * output[0],
        "hd2_dbc": 20 * np.log10(output[1] / output[0]),
        "hd3_dbc": 20 * np.log10(output[2] / output[0]),
        "tone_gain_db": 20 * np.log10(output[0] / source),
        "input_mvpp": 2e3 * source,
    }


def compression_point(inputs, gains, compression=1.0):
    """Input and output amplitude at which the gain has fallen by
    `compression` dB from that of the smallest input, interpolated on a
    logarithmic input axis between the two runs that bracket it."""
    if len(inputs) != len(gains) or len(inputs) < 2:
        raise MeasureError("the compression point needs two levels or more")
    order = np.argsort(inputs)
    inputs = np.asarray(inputs, dtype=float)[order]
    gains = np.asarray(gains, dtype=float)[order]
    if not np.all(np.diff(inputs) > 0):
        raise MeasureError("two runs with the same input level")
    fallen = gains[0] - gains
    beyond = np.nonzero(fallen >= compression)[0]
    if not beyond.size:
        raise MeasureError(f"the gain falls only {np.max(fallen):.3g} dB up to the largest level")
    upper = beyond[0]
    lower = upper - 1
    where = (compression - fallen[lower]) / (fallen[upper] - fallen[lower])
    logs = np.log10(inputs[[lower, upper]])
    point = 10 ** (logs[0] + where * (logs[1] - logs[0]))
    return point, point * 10 ** ((gains[0] - compression) / 20)


TONE_COLUMNS = ["time", "outp", "outn", "sig"]


def tone_levels(folders):
    """Figures of tone runs at several levels, smallest input first, and the
    1 dB compression point against the smallest of them."""
    runs = []
    for folder in folders:
        figures = tone_figures(read_table(os.path.join(folder, "tone.txt"), TONE_COLUMNS))
        runs.append((figures["input_mvpp"], folder, figures))
    runs.sort(key=lambda run: run[0])
    reference = runs[0][2]["tone_gain_db"]
    lines = [f"{'source mVpp':>11} {'output mVpp':>12} {'gain dB':>8} {'fall dB':>8} "
             f"{'HD2 dBc':>8} {'HD3 dBc':>8}  run"]
    for source, folder, figures in runs:
        lines.append(f"{source:11.2f} {figures['fundamental_mvpp']:12.1f} {figures['tone_gain_db']:8.3f} "
                     f"{reference - figures['tone_gain_db']:8.3f} {figures['hd2_dbc']:8.2f} "
                     f"{figures['hd3_dbc']:8.2f}  {os.path.basename(os.path.normpath(folder))}")
    source, output = compression_point([run[0] for run in runs], [run[2]["tone_gain_db"] for run in runs])
    lines.append(f"1 dB compression: {output:.0f} mVpp at the output, {source:.1f} mVpp at the source")
    return lines


# ---------------------------------------------------------------- noise by device

def read_raw(path):
    """Vectors of an ASCII rawfile of one real point, as ngspice's write
    leaves it with filetype=ascii."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such rawfile")
    with open(path) as handle:
        lines = handle.read().splitlines()
    header = {}
    for number, line in enumerate(lines):
        key, _, value = line.partition(":")
        if key in ("Variables", "Values"):
            break
        header[key.strip()] = value.strip()
    else:
        raise MeasureError(f"{path}: no list of variables")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no count of variables and points") from None
    if points != 1 or header.get("Flags") != "real":
        raise MeasureError(f"{path}: {points} points of {header.get('Flags')} data, expected one real point")

    names = [line.split()[1] for line in lines[number + 1:number + 1 + count] if len(line.split()) >= 2]
    rest = lines[number + 1 + count:]
    if len(names) != count or not rest or not rest[0].startswith("Values:"):
        raise MeasureError(f"{path}: {len(names)} variables listed, expected {count}")
    fields = " ".join(rest[1:]).split()
    if len(fields) != count + 1 or fields[0] != "0":
        raise MeasureError(f"{path}: {len(fields) - 1} values, expected {count}")
    try:
        values = np.array([float(field) for field in fields[1:]])
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: a value is not finite")
    return dict(zip(names, values))


PARAMETER = re.compile(r"\s\w+\s*=\s*('[^']*'|\{[^}]*\}|\S+)")


def logical_lines(path, deck=False):
    """Lines of a SPICE file in lower case, with continuations joined and
    comments and .control sections dropped. A deck's first line is its title."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such netlist")
    with open(path) as handle:
        raw = handle.read().lower().splitlines()
    if deck:
        raw = raw[1:]
    lines = []
    control = False
    for line in raw:
        line = line.split(";")[0].rstrip()
        stripped = line.strip()
        if stripped.startswith(".control"):
            control = True
        if control:
            control = not stripped.startswith(".endc")
            continue
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


ELEMENT_NODES = {"r": 2, "c": 2, "d": 2, "m": 4}


def read_netlist(paths, deck):
    """Subcircuits as {name: (ports, elements)} and the top level's elements,
    each element (name, nodes, model), from included files and the deck that
    holds the top level. Instance parameters are dropped."""
    subcircuits = {}
    top = []
    inside = None
    for path in list(paths) + [deck]:
        for line in logical_lines(path, deck=path == deck):
            words = PARAMETER.sub(" ", " " + line).split()
            if words[0] == ".subckt":
                inside = (words[1], words[2:], [])
            elif words[0] == ".ends":
                if inside is None:
                    raise MeasureError(f"{path}: .ends without .subckt")
                subcircuits[inside[0]] = (inside[1], inside[2])
                inside = None
            elif words[0][0] == "x" and len(words) >= 3:
                (inside[2] if inside else top).append((words[0], words[1:-1], words[-1]))
            elif words[0][0] in ELEMENT_NODES and len(words) > ELEMENT_NODES[words[0][0]]:
                nodes = words[1:1 + ELEMENT_NODES[words[0][0]]]
                (inside[2] if inside else top).append((words[0], nodes, words[0][0]))
    if inside is not None:
        raise MeasureError(f"subcircuit {inside[0]} has no .ends")
    return subcircuits, top


def flatten(subcircuits, top):
    """Leaf devices as {path: (model, global nets)}. An instance of a
    subcircuit that the netlists do not define is a leaf (a kit device)."""
    leaves = {}

    def walk(elements, prefix, mapping, depth):
        if depth > 20:
            raise MeasureError("subcircuits nest more than 20 deep")
        for name, nodes, model in elements:
            path = prefix + name
            nets = [mapping.get(node, node if node in ("0", "gnd") else prefix + node) for node in nodes]
            if model in subcircuits:
                ports, children = subcircuits[model]
                if len(ports) != len(nets):
                    raise MeasureError(f"{path}: {len(nets)} nodes on {model} of {len(ports)} ports")
                walk(children, path + ".", dict(zip(ports, nets)), depth + 1)
            else:
                leaves[path] = (model, nets)

    walk(top, "", {}, 0)
    return leaves


NOISE_VECTOR = re.compile(r"^onoise[._]([a-z])\.(.+)$")


def device_noise(vectors, leaves):
    """Output noise power of each leaf, total and flicker, in V^2/Hz, from the
    vectors of one noise point. A vector belongs to the longest path of
    instances in its name that is a leaf, so the elements inside a kit
    device (a resistor's body and head) count for that device."""
    total = {}
    flicker = {}
    for name, value in vectors.items():
        match = NOISE_VECTOR.match(name)
        if not match:
            continue
        parts = match.group(2).split(".")
        depth = 0
        while depth < len(parts) - 1 and parts[depth].startswith("x"):
            depth += 1
        element, source = parts[depth], parts[depth + 1:]
        top_level = re.sub(r"_(thermal|1overf)$", "", element)
        leaf = next((".".join(parts[:end]) for end in range(depth, 0, -1)
                     if ".".join(parts[:end]) in leaves), top_level)
        if leaf not in leaves:
            raise MeasureError(f"noise vector {name} names no device of the netlist")
        power = value ** 2
        if source:
            if source == ["1overf"]:
                flicker[leaf] = flicker.get(leaf, 0.0) + power
        elif element.endswith("_1overf"):
            flicker[leaf] = flicker.get(leaf, 0.0) + power
        elif not element.endswith("_thermal"):
            total[leaf] = total.get(leaf, 0.0) + power
    return total, flicker


def kind_of(model):
    if "fet" in model:
        return "mos"
    if "res" in model or model == "r":
        return "resistor"
    if "cap" in model or model == "c":
        return "capacitor"
    return "other"


def group_devices(leaves):
    """Leaves that form one device: transistor fingers with the same gate,
    bulk and pair of drain and source nets, and resistor pieces in series
    through nets that touch nothing else. Returns {leaf: key} and
    {key: (kind, model, label nets, count)}."""
    counts = {}
    for model, nets in leaves.values():
        kind = kind_of(model)
        if kind == "capacitor":
            continue
        touched = nets[:2] if kind == "resistor" else nets
        for net in touched:
            counts[net] = counts.get(net, 0) + 1
    resistor_nets = {}
    for path, (model, nets) in leaves.items():
        if kind_of(model) == "resistor":
            for net in nets[:2]:
                resistor_nets.setdefault(net, []).append(path)

    # series pieces: union through nets held by exactly two resistor ends
    parent = {}

    def root(path):
        while parent.get(path, path) != path:
            path = parent[path]
        return path

    for net, paths in resistor_nets.items():
        if len(paths) == 2 and counts[net] == 2 and net != "0":
            parent[root(paths[0])] = root(paths[1])

    keys = {}
    groups = {}
    for path, (model, nets) in sorted(leaves.items()):
        kind = kind_of(model)
        if kind == "mos":
            key = ("mos", model, frozenset(nets[0:3:2]), nets[1], nets[3])
            label_nets = (nets[1],) + tuple(sorted(set(nets[0:3:2])))
        elif kind == "resistor":
            key = ("resistor", root(path))
            label_nets = ()
        else:
            key = ("other", path)
            label_nets = tuple(nets)
        keys[path] = key
        entry = groups.setdefault(key, [kind, model, label_nets, 0])
        entry[3] += 1

    # a chain's ends are the nets of its pieces that lie outside the chain
    for key, entry in groups.items():
        if entry[0] == "resistor":
            pieces = [path for path, own in keys.items() if own == key]
            ends = []
            for path in pieces:
                for net in leaves[path][1][:2]:
                    inner = len(resistor_nets[net]) == 2 and counts[net] == 2 and net != "0" \
                        and all(keys[other] == key for other in resistor_nets[net])
                    if not inner:
                        ends.append(net)
            entry[2] = tuple(sorted(ends))
    return keys, {key: tuple(entry) for key, entry in groups.items()}


def shown_net(net, block):
    """A net as the block's own name, with the levels below joined by '_' as
    the extraction writes them, so that schematic and layout read alike."""
    if net == "0":
        return "ground"
    return net[len(block) + 1:].replace(".", "_") if net.startswith(block + ".") else net.replace(".", "_")


def device_label(kind, model, nets, count, block, place):
    short = model.replace("sky130_fd_pr__", "")
    names = [shown_net(net, block) for net in nets]
    if kind == "mos":
        text = f"{place} {short}, gate {names[0]}, drain and source {' and '.join(names[1:])}"
        return text + (f", {count} fingers" if count > 1 else "")
    if kind == "resistor":
        text = f"{place} {short} from {' to '.join(names)}"
        return text + (f", {count} pieces" if count > 1 else "")
    return f"{place} {short} on {', '.join(names)}"


def noise_contributors(vectors, leaves, tolerance=1e-3):
    """Devices by their share of the output noise power, largest first:
    (share, flicker share of that device, label)."""
    if "onoise_spectrum" not in vectors or "inoise_spectrum" not in vectors:
        raise MeasureError("the noise point has no onoise_spectrum or inoise_spectrum")
    output = vectors["onoise_spectrum"] ** 2
    total, flicker = device_noise(vectors, leaves)
    if not total:
        raise MeasureError("the noise point holds no device noise")
    summed = sum(total.values())
    if abs(summed - output) > tolerance * output:
        raise MeasureError(f"the devices' noise adds up to {summed:.4g} V^2/Hz, "
                           f"not the output's {output:.4g} V^2/Hz")

    keys, groups = group_devices(leaves)
    power = {}
    flicker_power = {}
    places = {}
    for leaf, value in total.items():
        key = keys[leaf]
        power[key] = power.get(key, 0.0) + value
        flicker_power[key] = flicker_power.get(key, 0.0) + flicker.get(leaf, 0.0)
        parts = leaf.split(".")
        places.setdefault(key, (parts[0], parts[1] if len(parts) > 2 else parts[0]))
    ranked = []
    for key, value in power.items():
        kind, model, nets, count = groups[key]
        block, place = places[key]
        ranked.append((value / output, flicker_power[key] / value if value > 0 else 0.0,
                       device_label(kind, model, nets, count, block, place)))
    ranked.sort(key=lambda entry: -entry[0])
    return ranked


NOISE_SHOWN = 5


def noise_figures(folder):
    vectors = read_raw(os.path.join(folder, "noise_devices.raw"))
    leaves = flatten(*read_netlist([os.path.join(folder, "cells.spice")], os.path.join(folder, "run.sp")))
    ranked = noise_contributors(vectors, leaves)
    input_noise = vectors["inoise_spectrum"]

    lines = [f"{'rank':>4} {'share %':>8} {'input nV/rtHz':>14} {'flicker %':>10}  device"]
    for rank, (share, flicker, label) in enumerate(ranked, start=1):
        lines.append(f"{rank:4d} {100 * share:8.2f} {1e9 * input_noise * np.sqrt(share):14.3f} "
                     f"{100 * flicker:10.1f}  {label}")
    with open(os.path.join(folder, "noise_devices.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")

    figures = {}
    for rank, (share, flicker, label) in enumerate(ranked[:NOISE_SHOWN], start=1):
        figures[f"device{rank}_pct"] = 100 * share
        figures[f"device{rank}_nv"] = 1e9 * input_noise * np.sqrt(share)
        figures[f"device{rank}_flicker_pct"] = 100 * flicker
    return figures, ["# " + line for line in lines[:NOISE_SHOWN + 1]]


# ---------------------------------------------------------------- command

CAL_COLUMNS = ["time", "vdd", "outp", "outn", "fp", "fn", "cal_en", "done", "comp_clk"] + CODE_BITS


USAGE = """usage: measure.py cal|cal_supply|system|startup|tone|noise [FOLDER]
       measure.py tone-levels FOLDER..."""


def main(argv):
    if len(argv) > 2 and argv[1] == "tone-levels":
        for line in tone_levels(argv[2:]):
            print(line)
        return

    if len(argv) not in (2, 3) or argv[1] not in ("cal", "cal_supply", "system", "startup", "tone", "noise"):
        raise MeasureError(USAGE)
    bench = argv[1]
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no folder given and SIGNOFF_DIR is unset")

    if bench == "cal":
        figures = calibration_figures(read_table(os.path.join(folder, "cal.txt"), CAL_COLUMNS + ["vddd"]))
    elif bench == "cal_supply":
        table = read_table(os.path.join(folder, "cal_supply.txt"), CAL_COLUMNS + ["vddd"])
        figures = calibration_figures(table)
        figures.update(supply_move_figures(table))
    elif bench == "system":
        table = read_table(os.path.join(folder, "system.txt"), CAL_COLUMNS + ["vsig", "idd"])
        figures = calibration_figures(table)
        figures.update(system_figures(table))
    elif bench == "tone":
        figures = tone_figures(read_table(os.path.join(folder, "tone.txt"), TONE_COLUMNS))
    elif bench == "noise":
        figures, comments = noise_figures(folder)
        for line in comments:
            print(line)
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
