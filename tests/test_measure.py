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
                      stop=2.0e-6, filter_errors=(0.0,) * 6):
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
    with pytest.raises(measure.MeasureError, match="200 ns"):
        measure.calibration_figures(calibration_table(done=1.9e-6, stop=2.0e-6))


def test_missing_done_fails():
    table = calibration_table()
    table["done"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError, match="no rise"):
        measure.calibration_figures(table)


# ---------------------------------------------------------------- system

def system_table(gain=4.0, amplitude=0.01, phase=0.3, current=0.56e-3):
    table = calibration_table(done=1.75e-6, stop=2.6e-6)
    time = table["time"]
    tone = np.where(time >= 2.2e-6, amplitude * np.sin(2 * np.pi * 10e6 * time + phase), 0.0)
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
    table = calibration_table(enable=1.2e-6, done=2.9e-6, stop=3.2e-6)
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
    write_table(tmp_path / "cal.txt", calibration_table(after=-0.0395))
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
    table = calibration_table(enable=enable, done=done)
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
    table = calibration_table()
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
    ("xfeedback_tail", "fb_amp", "xm5"),
])
def test_headroom_copy_matches_its_device(copy, netlist, device):
    copies = instances(os.path.join(BENCHES, "ac.sp"))
    schematic = instances(os.path.join(NETLISTS, f"{netlist}.spice"))
    assert copies[copy] == schematic[device]


def test_dac_load_matches_the_replica():
    load = instances(os.path.join(BENCHES, "dac.sp"))["xload"]
    assert load == instances(os.path.join(NETLISTS, "fb_amp.spice"))["xm7"]
