# ----------------------------------------------------------------------------
# test_measure.py  known answers for the bench figures
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(HERE, "..", "benches")
CASES = os.path.join(HERE, "cases")
NETLISTS = os.path.join(HERE, "..", "build", "netlists")
sys.path.insert(0, BENCHES)

import measure  # noqa: E402

VDD = 1.8
STEP = 1e-9


def step(time, at, low=0.0, high=VDD):
    return np.where(time >= at, high, low)


def calibration_table(before=0.040, after=-0.0395, code=45, enable=50e-9, done=1.75e-6,
                      stop=2.6e-6, filter_errors=(0.0,) * 6):
    time = np.arange(0.0, stop + STEP / 2, STEP)
    differential = np.where(time < done, before, after)
    clock_edges = [enable + (0.3 + 0.2 * index) * 1e-6 for index in range(6)]
    comp_clk = np.zeros_like(time)
    filtered = differential.copy()
    for edge, error in zip(clock_edges, filter_errors):
        comp_clk[(time >= edge) & (time < edge + 100e-9)] = VDD
        filtered[(time >= edge - 20e-9) & (time < edge + 20e-9)] += error
    table = {
        "time": time,
        "vdd": np.full_like(time, VDD),
        "outp": 1.4 + differential / 2,
        "outn": 1.4 - differential / 2,
        "fp": 1.4 + filtered / 2,
        "fn": 1.4 - filtered / 2,
        "cal_en": step(time, enable),
        "done": step(time, done),
        "comp_clk": comp_clk,
    }
    for index, bit in enumerate(measure.CODE_BITS):
        table[bit] = np.full_like(time, VDD if code >> (5 - index) & 1 else 0.0)
    return table


def write_table(path, table, digits=9):
    names = list(table)
    with open(path, "w") as handle:
        handle.write(" ".join(name if name == "time" else f"v({name})" for name in names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" ".join(f"{value:.{digits}e}" for value in row) + "\n")


# ---------------------------------------------------------------- calibration

def test_negative_offset_beyond_limit_is_a_magnitude():
    figures = measure.calibration_figures(calibration_table(before=-0.120, after=-0.0395))
    assert figures["offset_mv"] == pytest.approx(39.5, abs=0.01)
    assert figures["offset_before_mv"] == pytest.approx(120.0, abs=0.01)


def test_positive_offset_is_kept():
    figures = measure.calibration_figures(calibration_table(before=0.080, after=0.012))
    assert figures["offset_mv"] == pytest.approx(12.0, abs=0.01)
    assert figures["offset_before_mv"] == pytest.approx(80.0, abs=0.01)


def test_offset_is_taken_after_done_not_before():
    figures = measure.calibration_figures(calibration_table(before=0.200, after=0.004))
    assert figures["offset_mv"] == pytest.approx(4.0, abs=0.01)


def test_cal_time_runs_from_enable_rise_to_done_rise():
    figures = measure.calibration_figures(calibration_table(enable=100e-9, done=1.8e-6))
    assert figures["cal_time_us"] == pytest.approx(1.7, abs=0.002)


def test_code_reads_msb_first():
    assert measure.calibration_figures(calibration_table(code=45))["code"] == 45
    assert measure.calibration_figures(calibration_table(code=0b000001))["code"] == 1
    assert measure.calibration_figures(calibration_table(code=0b100000))["code"] == 32


def test_settle_error_compares_with_the_output_one_cycle_on():
    table = calibration_table()
    time = table["time"]
    edge = 50e-9 + 0.5e-6
    late = (time > edge + 50e-9) & (time < edge + 150e-9)
    table["outp"] = table["outp"] + np.where(late, 0.0015, 0.0)
    table["outn"] = table["outn"] - np.where(late, 0.0015, 0.0)
    figures = measure.calibration_figures(table)
    assert figures["settle_error_mv"] == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("errors, worst", [
    ((0.0002, 0.0, 0.0, 0.0, 0.0, -0.0007), 0.7),
    ((-0.0007, 0.0, 0.0, 0.0, 0.0, 0.0002), 0.7),
])
def test_settle_error_is_the_worst_edge_in_either_order(errors, worst):
    figures = measure.calibration_figures(calibration_table(filter_errors=errors))
    assert figures["settle_error_mv"] == pytest.approx(worst, abs=0.01)


def test_run_that_stops_too_soon_fails():
    with pytest.raises(measure.MeasureError, match="before the offset window"):
        measure.calibration_figures(calibration_table(done=1.9e-6, stop=2.4e-6))


def test_missing_done_fails():
    table = calibration_table()
    table["done"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError, match="no rise"):
        measure.calibration_figures(table)


# ---------------------------------------------------------------- system

def system_table(gain=4.0, amplitude=0.01, phase=0.3, current=0.56e-3):
    table = calibration_table(done=1.75e-6, stop=3.2e-6)
    time = table["time"]
    tone = np.where(time >= 2.8e-6, amplitude * np.sin(2 * np.pi * 10e6 * time + phase), 0.0)
    table["vsig"] = 1.2 + tone
    table["outp"] = table["outp"] + gain * tone / 2
    table["outn"] = table["outn"] - gain * tone / 2
    table["idd"] = np.full_like(time, current)
    return table


def test_system_gain_and_power():
    figures = measure.system_figures(system_table(gain=4.0))
    assert figures["gain_db"] == pytest.approx(20 * np.log10(4.0), abs=0.01)
    assert figures["power_mw"] == pytest.approx(1.008, abs=0.001)


def test_system_gain_ignores_inverted_output():
    figures = measure.system_figures(system_table(gain=-4.0))
    assert figures["gain_db"] == pytest.approx(12.04, abs=0.01)


def test_tone_inside_offset_window_fails():
    table = system_table()
    time = table["time"]
    table["vsig"] = 1.2 + 0.01 * np.sin(2 * np.pi * 10e6 * time)
    with pytest.raises(measure.MeasureError, match="tone"):
        measure.system_figures(table)


# ---------------------------------------------------------------- startup

FINALS = {"vbn": 0.62, "vbc": 0.80, "vbp": 0.75, "fbo": 1.2}


def startup_table(late_node, late_at, calibration_move=0.0):
    table = calibration_table(enable=1.2e-6, done=2.9e-6, stop=3.8e-6)
    time = table["time"]
    table["vdd"] = np.clip(time / 10e-9, 0.0, 1.0) * VDD
    table["vdd_ref"] = np.full_like(time, VDD)
    for node, final in FINALS.items():
        settle = late_at if node == late_node else 0.25e-6
        table[node] = np.where(time >= settle, final, 0.0)
        table[node] = table[node] + np.where(time > 1.3e-6, calibration_move, 0.0)
        table[node + "_ref"] = np.full_like(time, final)
    return table


@pytest.mark.parametrize("late_node", ["vbn", "fbo"])
def test_settle_is_the_latest_node(late_node):
    figures = measure.startup_figures(startup_table(late_node, 0.6e-6))
    supply_valid = 0.99 * 10e-9
    assert figures["settle_us"] == pytest.approx((0.6e-6 - STEP - supply_valid) * 1e6, abs=0.002)


def test_settle_ignores_moves_of_the_calibration():
    figures = measure.startup_figures(startup_table("vbn", 0.4e-6, calibration_move=0.05))
    assert figures["settle_us"] == pytest.approx(0.39, abs=0.002)


def test_node_unsettled_at_enable_counts():
    figures = measure.startup_figures(startup_table("fbo", 1.5e-6))
    assert figures["settle_us"] == pytest.approx(1.19, abs=0.002)


def test_moving_twin_fails():
    table = startup_table("vbn", 0.4e-6)
    table["vbp_ref"] = table["vbp_ref"] + np.where(table["time"] > 0.5e-6, 0.01, 0.0)
    with pytest.raises(measure.MeasureError, match="twin of vbp"):
        measure.startup_figures(table)


# ---------------------------------------------------------------- reading

def run_measure(bench, folder, check=False):
    """benches/measure.py as a bench's post step runs it."""
    return subprocess.run([sys.executable, os.path.join(BENCHES, "measure.py"), bench, str(folder)],
                          capture_output=True, text=True, check=check)


def test_table_round_trip_and_command(tmp_path):
    write_table(tmp_path / "cal.txt", supply_table(after=-0.0395))
    result = run_measure("cal", tmp_path, check=True)
    assert "offset_mv = 39.5" in result.stdout
    assert "code = 45" in result.stdout


def test_missing_table_fails_with_a_clear_error(tmp_path):
    result = run_measure("cal", tmp_path)
    assert result.returncode != 0
    assert "no such table" in result.stderr
    assert "offset_mv" not in result.stdout


def test_missing_column_fails(tmp_path):
    table = calibration_table()
    del table["done"]
    write_table(tmp_path / "cal.txt", table)
    with pytest.raises(measure.MeasureError, match="missing columns done"):
        measure.read_table(str(tmp_path / "cal.txt"), measure.CAL_COLUMNS)


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "cal.txt"
    write_table(path, calibration_table())
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_table(str(path), measure.CAL_COLUMNS)


def test_short_row_fails(tmp_path):
    path = tmp_path / "cal.txt"
    write_table(path, calibration_table())
    lines = path.read_text().splitlines()
    lines[7] = " ".join(lines[7].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="fields"):
        measure.read_table(str(path), measure.CAL_COLUMNS)


# ---------------------------------------------------------------- time stamps

EDGE = 1.6516725e-06


def test_repeated_stamp_keeps_the_later_point():
    table = measure.read_table(os.path.join(CASES, "repeated_stamp.txt"), ["time", "comp_clk", "d0"])
    assert len(table["time"]) == 6
    at_edge = table["time"] == EDGE
    assert list(table["comp_clk"][at_edge]) == [1.8]
    assert list(table["d0"][at_edge]) == [0.0]


@pytest.mark.parametrize("name, edge", [("comp_clk", "rise"), ("d0", "fall")])
def test_edge_through_a_repeated_stamp(name, edge):
    table = measure.read_table(os.path.join(CASES, "repeated_stamp.txt"), ["time", name])
    when = measure.crossing(table["time"], table[name], 0.9, edge)
    assert when == pytest.approx(1.651e-06 + 0.5 * (EDGE - 1.651e-06), abs=1e-13)


def test_time_that_runs_backwards_fails():
    with pytest.raises(measure.MeasureError, match=r"backwards_time.txt:6: time runs backwards"):
        measure.read_table(os.path.join(CASES, "backwards_time.txt"), ["time", "comp_clk"])


def calibration_with_repeated_stamp(enable=100e-9, done=1.8e-6):
    """The point just after done's edge lies 0.3 fs after the one before it,
    which seven digits print as the same time, as wrdata did."""
    table = supply_table(after=-0.0395, enable=enable, done=done, move=2.61e-6)
    index = int(np.argmin(np.abs(table["time"] - done)))
    table["time"][index] = done + 3e-16
    for name, column in table.items():
        before = done if name == "time" else column[index - 1]
        table[name] = np.insert(column, index, before)
    return table


def test_calibration_through_a_repeated_stamp(tmp_path):
    write_table(tmp_path / "cal.txt", calibration_with_repeated_stamp(), digits=7)
    lines = (tmp_path / "cal.txt").read_text().splitlines()
    assert len({line.split()[0] for line in lines[1:]}) == len(lines) - 2
    result = run_measure("cal", tmp_path, check=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["cal_time_us"]) == pytest.approx(1.7, abs=1e-4)
    assert float(figures["offset_mv"]) == pytest.approx(39.5, abs=0.01)


def test_calibration_with_time_running_backwards_fails(tmp_path):
    table = supply_table()
    table["time"][[900, 901]] = table["time"][[901, 900]]
    write_table(tmp_path / "cal.txt", table)
    result = run_measure("cal", tmp_path)
    assert result.returncode != 0
    assert "cal.txt:903: time runs backwards" in result.stderr
    assert "offset_mv" not in result.stdout


def test_table_of_one_time_fails(tmp_path):
    table = calibration_table(stop=20e-9)
    table["time"][:] = 5e-9
    write_table(tmp_path / "cal.txt", table)
    with pytest.raises(measure.MeasureError, match="fewer than two distinct times"):
        measure.read_table(str(tmp_path / "cal.txt"), measure.CAL_COLUMNS)


# ---------------------------------------------------------------- headroom copies

def instances(path):
    """Kit device instances of a netlist or deck, by lower-case name: model and parameters."""
    with open(path) as handle:
        text = handle.read().replace("\n+", " ")
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
        if model:
            parameters = dict((key.lower(), value) for key, value in re.findall(r"(\w+)=('[^']*'|\S+)", line))
            found[words[0].lower()] = (model, parameters)
    return found


@pytest.mark.parametrize("copy, netlist, device", [
    ("xtail_lower", "main_pair", "xm4"),
    ("xtail_cascode", "main_pair", "xm3"),
    ("xfollower_source", "fb_amp", "xm1"),
    ("xfeedback_pair_a", "fb_amp", "xm3"),
    ("xfeedback_pair_b", "fb_amp", "xm4"),
    ("xfeedback_tail", "fb_amp", "xm5a"),
])
def test_headroom_copy_matches_its_device(copy, netlist, device):
    copies = instances(os.path.join(BENCHES, "ac.sp"))
    schematic = instances(os.path.join(NETLISTS, f"{netlist}.spice"))
    assert copies[copy] == schematic[device]


def test_dac_load_matches_the_replica():
    load = instances(os.path.join(BENCHES, "dac.sp"))["xload"]
    assert load == instances(os.path.join(NETLISTS, "fb_replica.spice"))["xm7"]


# ---------------------------------------------------------------- tone

TONE = 10e6


def tone_record(hd2_dbc, hd3_dbc, periods=25, output=0.1, gain=7.6, step=0.2e-9, seed=7):
    """A 10 MHz record on uneven time steps with a settling step in its first
    four periods, which the last 20 periods must not see."""
    rng = np.random.default_rng(seed)
    stop = periods / TONE
    time = np.concatenate(([0.0], np.cumsum(step * rng.uniform(0.4, 1.0, int(2.5 * stop / step)))))
    time = np.append(time[time < stop], stop)
    phase = 2 * np.pi * TONE * time
    differential = output * (np.sin(phase)
                             + 10 ** (hd2_dbc / 20) * np.sin(2 * phase + 0.4)
                             + 10 ** (hd3_dbc / 20) * np.sin(3 * phase + 1.1))
    differential = differential + np.where(time < 0.4e-6, 0.3, 0.0)
    return {
        "time": time,
        "outp": 1.45 + differential / 2,
        "outn": 1.45 - differential / 2,
        "sig": 1.2 + output / gain * np.sin(phase),
    }


@pytest.mark.parametrize("hd2, hd3", [(-36.6, -64.0), (-64.0, -36.6)])
def test_tone_harmonics_in_either_order(hd2, hd3):
    figures = measure.tone_figures(tone_record(hd2, hd3))
    assert figures["hd2_dbc"] == pytest.approx(hd2, abs=0.01)
    assert figures["hd3_dbc"] == pytest.approx(hd3, abs=0.01)
    assert figures["fundamental_mvpp"] == pytest.approx(200.0, abs=0.02)
    assert figures["input_mvpp"] == pytest.approx(200.0 / 7.6, abs=0.01)
    assert figures["tone_gain_db"] == pytest.approx(20 * np.log10(7.6), abs=0.001)


def test_tone_record_too_short_fails():
    with pytest.raises(measure.MeasureError, match="fewer than 20"):
        measure.tone_figures(tone_record(-40.0, -60.0, periods=15))


def test_tone_record_with_coarse_steps_fails():
    with pytest.raises(measure.MeasureError, match="time step"):
        measure.tone_figures(tone_record(-40.0, -60.0, step=1e-9))


def test_tone_without_a_source_tone_fails():
    table = tone_record(-40.0, -60.0)
    table["sig"] = np.full_like(table["time"], 1.2)
    with pytest.raises(measure.MeasureError, match="no tone at the source"):
        measure.tone_figures(table)


def test_tone_command_and_garbled_record(tmp_path):
    write_table(tmp_path / "tone.txt", tone_record(-45.0, -70.0), digits=12)
    result = run_measure("tone", tmp_path, check=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["hd2_dbc"]) == pytest.approx(-45.0, abs=0.01)
    assert float(figures["hd3_dbc"]) == pytest.approx(-70.0, abs=0.02)

    lines = (tmp_path / "tone.txt").read_text().splitlines()
    lines[4000] = lines[4000].replace("e", "#", 2)
    (tmp_path / "tone.txt").write_text("\n".join(lines) + "\n")
    result = run_measure("tone", tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr
    assert "hd2_dbc" not in result.stdout


def test_tone_record_without_the_source_column_fails(tmp_path):
    table = tone_record(-45.0, -70.0)
    del table["sig"]
    write_table(tmp_path / "tone.txt", table)
    result = run_measure("tone", tmp_path)
    assert result.returncode != 0
    assert "missing columns sig" in result.stderr


# ---------------------------------------------------------------- compression

def gain_curve(inputs):
    """Gain in dB that falls by (x / 150)^2 dB with the input x in mVpp."""
    inputs = np.asarray(inputs, dtype=float)
    return 17.6 - (inputs / 150.0) ** 2


@pytest.mark.parametrize("inputs", [
    [2.6, 26.0, 52.0, 104.0, 130.0, 156.0, 182.0],
    [182.0, 52.0, 2.6, 156.0, 26.0, 130.0, 104.0],
])
def test_compression_point_in_either_order(inputs):
    source, output = measure.compression_point(inputs, gain_curve(inputs))
    # the gain at 2.6 mVpp is the reference, and the fall of 1 dB from it
    # lies between 130 and 156 mVpp
    reference = gain_curve([2.6])[0]
    fallen = reference - gain_curve([130.0, 156.0])
    where = (1.0 - fallen[0]) / (fallen[1] - fallen[0])
    expected = 10 ** (np.log10(130.0) + where * np.log10(156.0 / 130.0))
    assert source == pytest.approx(expected, rel=1e-9)
    assert 148.0 < source < 152.0
    assert output == pytest.approx(source * 10 ** ((reference - 1.0) / 20), rel=1e-9)


def test_compression_not_reached_fails():
    inputs = [2.6, 26.0, 52.0]
    with pytest.raises(measure.MeasureError, match="falls only"):
        measure.compression_point(inputs, gain_curve(inputs))


def test_compression_from_one_level_fails():
    with pytest.raises(measure.MeasureError, match="two levels"):
        measure.compression_point([26.0], [17.6])


# ---------------------------------------------------------------- supply moves

def supply_table(ends=(1.89, 1.71), calibrated=1.8, slope=-0.76, after=0.008, enable=50e-9,
                 done=1.65e-6, move=2.46e-6, ramp=50e-9, hold=160e-9, stop=None):
    """Calibration at `calibrated` volts, then VDD ramps to each of `ends` in
    turn. The offset moves by `slope` volts a volt of VDD and settles after
    each ramp with a 10 ns time constant."""
    corners = [(0.0, calibrated), (move, calibrated)]
    for end in ends:
        start = corners[-1][0]
        corners += [(start + ramp, end), (start + ramp + hold, end)]
    stop = corners[-1][0] if stop is None else stop
    table = calibration_table(after=after, enable=enable, done=done, stop=stop)
    time = table["time"]
    table["vdd"] = np.interp(time, *zip(*corners))
    table["vddd"] = np.full_like(time, VDD)

    target = after + slope * (table["vdd"] - calibrated)
    differential = np.where(time < done, 0.040, after)
    for index in range(1, len(time)):
        if time[index] > move:
            differential[index] = target[index] + (differential[index - 1] - target[index]) * np.exp(-STEP / 10e-9)
    table["outp"] = 1.4 + differential / 2
    table["outn"] = 1.4 - differential / 2
    return table


@pytest.mark.parametrize("ends", [(1.89, 1.71), (1.71, 1.89)])
@pytest.mark.parametrize("slope", [-0.76, 0.76])
def test_supply_moves_in_either_order(ends, slope):
    figures = measure.supply_move_figures(supply_table(ends=ends, slope=slope))
    assert figures["offset_1v89_mv"] == pytest.approx(8.0 + slope * 90.0, abs=0.01)
    assert figures["offset_1v71_mv"] == pytest.approx(8.0 - slope * 90.0, abs=0.01)
    assert figures["offset_supply_mv"] == pytest.approx(8.0 + 0.76 * 90.0, abs=0.01)


def test_supply_move_from_the_low_end_reads_one_end():
    figures = measure.supply_move_figures(supply_table(ends=(1.89,), calibrated=1.71, slope=-0.5))
    assert "offset_1v71_mv" not in figures
    assert figures["offset_1v89_mv"] == pytest.approx(8.0 - 0.5 * 180.0, abs=0.01)
    assert figures["offset_supply_mv"] == pytest.approx(82.0, abs=0.01)


def test_calibration_figures_stay_put_while_the_supply_moves():
    moved = measure.calibration_figures(supply_table())
    still = measure.calibration_figures(calibration_table(after=0.008, enable=50e-9, done=1.65e-6, stop=3.1e-6))
    assert moved == still


def test_run_that_stops_before_the_move_fails():
    table = supply_table(stop=2.46e-6)
    with pytest.raises(measure.MeasureError, match=r"never reaches 1\.(71|89) V"):
        measure.supply_move_figures(table)


def test_run_that_stops_during_the_second_hold_fails():
    table = supply_table(stop=2.77e-6)
    with pytest.raises(measure.MeasureError, match=r"holds 1\.71 V for 5\d ns"):
        measure.supply_move_figures(table)


def test_supply_that_moves_inside_the_offset_window_fails():
    with pytest.raises(measure.MeasureError, match="before the offset window"):
        measure.supply_move_figures(supply_table(move=2.2e-6))


def test_supply_moves_through_the_command_and_a_garbled_table(tmp_path):
    write_table(tmp_path / "cal_supply.txt", supply_table(), digits=10)
    result = run_measure("cal_supply", tmp_path, check=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["offset_supply_mv"]) == pytest.approx(76.4, abs=0.01)
    assert float(figures["offset_mv"]) == pytest.approx(8.0, abs=0.01)

    lines = (tmp_path / "cal_supply.txt").read_text().splitlines()
    lines[2200] = lines[2200].replace("e+00", "e+0O", 1)
    (tmp_path / "cal_supply.txt").write_text("\n".join(lines) + "\n")
    result = run_measure("cal_supply", tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr
    assert "offset_supply_mv" not in result.stdout


def test_calibration_alone_prints_no_supply_figure(tmp_path):
    write_table(tmp_path / "cal.txt", supply_table(), digits=10)
    result = run_measure("cal", tmp_path, check=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["offset_mv"]) == pytest.approx(8.0, abs=0.01)
    assert "offset_supply_mv" not in figures


def test_cal_table_without_the_logic_supply_fails(tmp_path):
    table = supply_table()
    del table["vddd"]
    write_table(tmp_path / "cal.txt", table)
    result = run_measure("cal", tmp_path)
    assert result.returncode != 0
    assert "missing columns vddd" in result.stderr


# ---------------------------------------------------------------- noise by device

EXTRACTED_CORE = """* core as an extraction writes it: one device a finger, series pieces
.subckt core VDD VSS IN OUT BIAS
X0 xpair_out1 IN xpair_tail VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=2 l=0.5
X1 xpair_tail IN xpair_out1 VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=2 l=0.5
X2 xpair_tail BIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=4 l=0.5
X3 VDD net_12_4_70_685 VSS sky130_fd_pr__res_high_po_1p41 l=3
X4 net_12_4_70_685 net_31_9_52_565 VSS sky130_fd_pr__res_high_po_1p41 l=3
X5 net_31_9_52_565 xpair_out1 VSS sky130_fd_pr__res_high_po_1p41 l=3
X6 xpair_out1 OUT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
C0 net_12_4_70_685 VSS 0.8f
C1 xpair_out1 VSS 2.1f
.ends core
"""

SCHEMATIC_CORE = """* core as the schematic writes it: one device with its fingers
.subckt core VDD VSS IN OUT BIAS
xpair VDD VSS IN OUT BIAS pair
.ends core

.subckt pair VDD VSS IN OUT BIAS
XM1 OUT1 IN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' m=1
XM2 TAIL BIAS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1
XR1 VDD net1 VSS sky130_fd_pr__res_high_po_1p41 L=3 mult=1 m=1
XR2 net1 net2 VSS sky130_fd_pr__res_high_po_1p41 L=3 mult=1 m=1
XR3 net2 OUT1 VSS sky130_fd_pr__res_high_po_1p41 L=3 mult=1 m=1
XM3 OUT1 OUT VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1
.ends pair
"""

NOISE_DECK = """rusty-splitter noise: a title that reads like an element
.include cells.spice
Vdd     vdd  0 1.8
Rsig    sig  in 50 noisy=0
Rload   out  0 {rload}
xdut    vdd 0 in out bias macro
.subckt macro VDD VSS IN OUT BIAS
xcore   VDD VSS IN OUT BIAS core
.ends macro
.control
xghost a b c d e
noise v(out) vsig lin 1 1e6 1e6 1
.endc
.end
"""

MOS = "msky130_fd_pr__nfet_01v8"


def mos_vectors(path, total, flicker):
    thermal = np.sqrt(total ** 2 - flicker ** 2)
    return {f"onoise.m.{path}.{MOS}": total, f"onoise.m.{path}.{MOS}.1overf": flicker,
            f"onoise.m.{path}.{MOS}.id": thermal, f"onoise.m.{path}.{MOS}.rd": 0.0}


def resistor_vectors(path, body, head):
    vectors = {}
    for element, value in (("rbody", body), ("rhead", head)):
        vectors[f"onoise_r.{path}.x0.{element}"] = value
        vectors[f"onoise_r.{path}.x0.{element}_thermal"] = value
        vectors[f"onoise_r.{path}.x0.{element}_1overf"] = 0.0
    return vectors


def noise_point(devices, gain=5.0):
    """Vectors of one noise point: device vectors and the two spectra."""
    vectors = {}
    for entry in devices:
        vectors.update(entry)
    output = np.sqrt(sum(value ** 2 for name, value in vectors.items()
                         if (name.startswith("onoise.m.") and name.endswith(MOS))
                         or name.endswith(".rbody") or name.endswith(".rhead") or name == "onoise_r.rload"))
    vectors["onoise_spectrum"] = output
    vectors["inoise_spectrum"] = output / gain
    return vectors


LOAD = {"onoise_r.rload": 0.2e-9, "onoise_r.rload_thermal": 0.2e-9, "onoise_r.rload_1overf": 0.0}


def extracted_point(pair=3e-9, tail=2e-9):
    return noise_point([
        LOAD,
        mos_vectors("xdut.xcore.x0", pair, 0.8 * pair),
        mos_vectors("xdut.xcore.x1", pair, 0.8 * pair),
        mos_vectors("xdut.xcore.x2", tail, 0.5 * tail),
        mos_vectors("xdut.xcore.x6", 0.1e-9, 0.0),
        resistor_vectors("xdut.xcore.x3", 1e-9, 0.5e-9),
        resistor_vectors("xdut.xcore.x4", 1e-9, 0.5e-9),
        resistor_vectors("xdut.xcore.x5", 1e-9, 0.5e-9),
    ])


def schematic_point(pair=3e-9, tail=2e-9):
    return noise_point([
        LOAD,
        mos_vectors("xdut.xcore.xpair.xm1", np.sqrt(2) * pair, 0.8 * np.sqrt(2) * pair),
        mos_vectors("xdut.xcore.xpair.xm2", tail, 0.5 * tail),
        mos_vectors("xdut.xcore.xpair.xm3", 0.1e-9, 0.0),
        resistor_vectors("xdut.xcore.xpair.xr1", 1e-9, 0.5e-9),
        resistor_vectors("xdut.xcore.xpair.xr2", 1e-9, 0.5e-9),
        resistor_vectors("xdut.xcore.xpair.xr3", 1e-9, 0.5e-9),
    ])


def noise_folder(folder, cells, vectors, digits=15):
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(NOISE_DECK)
    names = ["frequency"] + list(vectors)
    lines = ["Title: noise point", "Date: none", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    lines.append(f" 0\t{1e6:.{digits}e}")
    lines += [f"\t{vectors[name]:.{digits}e}" for name in names[1:]]
    (folder / "noise_devices.raw").write_text("\n".join(lines) + "\n")


def leaves_of(tmp_path, cells):
    (tmp_path / "cells.spice").write_text(cells)
    (tmp_path / "run.sp").write_text(NOISE_DECK)
    return measure.flatten(*measure.read_netlist([str(tmp_path / "cells.spice")], str(tmp_path / "run.sp")))


def test_flatten_names_nets_from_the_top(tmp_path):
    leaves = leaves_of(tmp_path, SCHEMATIC_CORE)
    assert leaves["xdut.xcore.xpair.xm1"] == ("sky130_fd_pr__nfet_01v8",
                                              ["xdut.xcore.xpair.out1", "in", "xdut.xcore.xpair.tail", "0"])
    assert leaves["xdut.xcore.xpair.xr3"][1] == ["xdut.xcore.xpair.net2", "xdut.xcore.xpair.out1", "0"]
    assert leaves["rsig"] == ("r", ["sig", "in"])
    assert not any(path.startswith("xghost") or path.startswith("rusty") for path in leaves)


def test_extracted_fingers_and_series_pieces_are_one_device(tmp_path):
    leaves = leaves_of(tmp_path, EXTRACTED_CORE)
    keys, groups = measure.group_devices(leaves)
    assert keys["xdut.xcore.x0"] == keys["xdut.xcore.x1"]
    assert keys["xdut.xcore.x0"] != keys["xdut.xcore.x2"]
    assert keys["xdut.xcore.x3"] == keys["xdut.xcore.x4"] == keys["xdut.xcore.x5"]
    kind, model, nets, count = groups[keys["xdut.xcore.x4"]]
    assert (kind, nets, count) == ("resistor", ("vdd", "xdut.xcore.xpair_out1"), 3)
    assert groups[keys["xdut.xcore.x0"]][3] == 2


def test_string_taps_that_reach_a_switch_stay_apart(tmp_path):
    cells = EXTRACTED_CORE.replace("X6 xpair_out1 OUT VSS VSS", "X6 net_31_9_52_565 OUT VSS VSS")
    keys, groups = measure.group_devices(leaves_of(tmp_path, cells))
    assert keys["xdut.xcore.x3"] == keys["xdut.xcore.x4"]
    assert keys["xdut.xcore.x4"] != keys["xdut.xcore.x5"]


@pytest.mark.parametrize("pair, tail", [(3e-9, 2e-9), (2e-9, 3.5e-9)])
def test_contributors_rank_in_either_order(tmp_path, pair, tail):
    leaves = leaves_of(tmp_path, EXTRACTED_CORE)
    vectors = extracted_point(pair, tail)
    ranked = measure.noise_contributors(vectors, leaves)
    output = vectors["onoise_spectrum"] ** 2
    shares = {"pair": 2 * pair ** 2 / output, "tail": tail ** 2 / output}
    first, second = sorted(shares, key=lambda name: -shares[name])
    labels = {"pair": "xcore nfet_01v8, gate in, drain and source xcore_xpair_out1 and xcore_xpair_tail, 2 fingers",
              "tail": "xcore nfet_01v8, gate bias, drain and source ground and xcore_xpair_tail"}
    assert ranked[0][2] == labels[first] and ranked[1][2] == labels[second]
    assert ranked[0][0] == pytest.approx(shares[first], rel=1e-9)
    assert ranked[1][0] == pytest.approx(shares[second], rel=1e-9)
    assert sum(entry[0] for entry in ranked) == pytest.approx(1.0, rel=1e-9)
    flicker = {"pair": 0.64, "tail": 0.25}
    assert ranked[0][1] == pytest.approx(flicker[first], rel=1e-9)


def test_schematic_and_extraction_read_alike(tmp_path):
    (tmp_path / "extracted").mkdir()
    (tmp_path / "schematic").mkdir()
    extracted = measure.noise_contributors(extracted_point(), leaves_of(tmp_path / "extracted", EXTRACTED_CORE))
    schematic = measure.noise_contributors(schematic_point(), leaves_of(tmp_path / "schematic", SCHEMATIC_CORE))
    assert [share for share, _, _ in extracted] == pytest.approx([share for share, _, _ in schematic], rel=1e-9)
    assert [re.sub(r", \d+ (fingers|pieces)$", "", label) for _, _, label in extracted] == \
           [re.sub(r", \d+ (fingers|pieces)$", "", label) for _, _, label in schematic]
    assert extracted[2][2] == "xcore res_high_po_1p41 from vdd to xcore_xpair_out1, 3 pieces"


def test_noise_that_does_not_add_up_fails(tmp_path):
    vectors = extracted_point()
    vectors["onoise_spectrum"] *= 1.01
    with pytest.raises(measure.MeasureError, match="adds up"):
        measure.noise_contributors(vectors, leaves_of(tmp_path, EXTRACTED_CORE))


def test_noise_of_a_device_outside_the_netlist_fails(tmp_path):
    vectors = extracted_point()
    vectors.update(mos_vectors("xdut.xcore.x9", 0.0, 0.0))
    with pytest.raises(measure.MeasureError, match="x9"):
        measure.noise_contributors(vectors, leaves_of(tmp_path, EXTRACTED_CORE))


def test_noise_command_prints_figures_and_labels(tmp_path):
    noise_folder(tmp_path, EXTRACTED_CORE, extracted_point())
    result = run_measure("noise", tmp_path, check=True)
    comments = [line for line in result.stdout.splitlines() if line.startswith("#")]
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if not line.startswith("#"))
    assert comments and all("=" not in line for line in comments)
    output = 2 * 9e-18 + 4e-18 + 1e-20 + 3 * 1.25e-18 + 4e-20
    assert float(figures["device1_pct"]) == pytest.approx(100 * 18e-18 / output, rel=1e-5)
    assert float(figures["device1_nv"]) == pytest.approx(np.sqrt(18e-18) / 5.0 * 1e9, rel=1e-5)
    assert float(figures["device1_flicker_pct"]) == pytest.approx(64.0, rel=1e-5)
    assert "device5_pct" in figures and "device6_pct" not in figures
    listing = (tmp_path / "noise_devices.txt").read_text()
    assert "3 pieces" in listing
    assert "rload r from ground to out" in listing


def test_garbled_rawfile_fails(tmp_path):
    noise_folder(tmp_path, EXTRACTED_CORE, extracted_point())
    path = tmp_path / "noise_devices.raw"
    lines = path.read_text().splitlines()
    lines[-3] = "\t3.1e-1O"
    path.write_text("\n".join(lines) + "\n")
    result = run_measure("noise", tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr
    assert "device1_pct" not in result.stdout


def test_rawfile_with_a_missing_value_fails(tmp_path):
    noise_folder(tmp_path, EXTRACTED_CORE, extracted_point())
    path = tmp_path / "noise_devices.raw"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(measure.MeasureError, match="values, expected"):
        measure.read_raw(str(path))


def test_missing_rawfile_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(EXTRACTED_CORE)
    (tmp_path / "run.sp").write_text(NOISE_DECK)
    result = run_measure("noise", tmp_path)
    assert result.returncode != 0
    assert "no such rawfile" in result.stderr


def test_tone_levels_table_from_run_folders(tmp_path):
    folders = []
    for name, output, gain in (("tt_level_800m", 0.40, 6.4), ("tt_level_20m", 0.01, 7.6),
                               ("tt_level_400m", 0.20, 7.4)):
        folder = tmp_path / name
        folder.mkdir()
        write_table(folder / "tone.txt", tone_record(-40.0, -60.0, output=output, gain=gain), digits=12)
        folders.append(str(folder))
    lines = measure.tone_levels(folders)
    runs = [line.split()[-1] for line in lines[1:-1]]
    assert runs == ["tt_level_20m", "tt_level_400m", "tt_level_800m"]
    fallen = 20 * np.log10(7.6 / 6.4)
    where = (1.0 - 20 * np.log10(7.6 / 7.4)) / (fallen - 20 * np.log10(7.6 / 7.4))
    source = 10 ** (np.log10(400 / 7.4) + where * np.log10((800 / 6.4) / (400 / 7.4)))
    assert lines[-1] == (f"1 dB compression: {source * 7.6 * 10 ** (-1 / 20):.0f} mVpp at the output, "
                         f"{source:.1f} mVpp at the source")
