# ----------------------------------------------------------------------------
# test_logic_checks.py  known answers for the logic bench checks
# ----------------------------------------------------------------------------
import os
import re
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import logic  # noqa: E402

VDD = 1.8
GRID = 0.5e-9
PERIOD = logic.PERIOD


def edge(index):
    return 50.5e-9 + index * PERIOD


# ---------------------------------------------------------------- synthetic runs

def search(target, first, strobe_with_code=False, pulses=6):
    """Code changes, COMP_CLK rises and the done edge of a search whose first
    COMP_CLK pulse is at clock edge `first`, deciding as the model does."""
    changes = []
    rises = []
    code = trial = logic.RESET_CODE
    index = first
    for _ in range(pulses):
        rises.append(edge(index - 1 if strobe_with_code else index))
        decided = code if code <= target else code & ~trial
        trial >>= 1
        index += 1
        code = decided | trial
        changes.append((edge(index), code))
        index += 1
    return changes, rises, edge(index - 1)


def run_table(changes, rises, done, sat=0, reset=((0, 0), (200e-9, 1)),
              enable=((0, 0), (400e-9, 1)), stop=3e-6, rest=None):
    """A table as logic.txt holds it: every signal steps at the given times."""
    time = np.arange(0.0, stop + GRID / 2, GRID)

    def steps(points, initial=0.0):
        value = np.full_like(time, initial)
        for when, level in points:
            value[time >= when] = level
        return value

    table = {
        "time": time,
        "vdd": np.full_like(time, VDD),
        "clk": np.zeros_like(time),
        "rst_n": steps([(when, VDD * level) for when, level in reset]),
        "cal_en": steps([(when, VDD * level) for when, level in enable]),
        "comp_clk": steps([point for rise in rises for point in ((rise, VDD), (rise + PERIOD, 0.0))]),
        "done": steps([] if done is None else [(done, VDD)]),
        "sat": steps([] if done is None else [(done, VDD * sat)]),
    }
    for position, bit in enumerate(logic.CODE_BITS):
        shift = 5 - position
        points = [(when, VDD * (code >> shift & 1)) for when, code in changes]
        table[bit] = steps(points, VDD * (logic.RESET_CODE >> shift & 1))
    if rest is not None:
        name, start, stop_rest = rest
        table[name][(time >= start) & (time < stop_rest)] = 0.5 * VDD
    return table


def gap_at(table, when):
    gaps = logic.pulse_gaps(table)
    edge_time, gap = min(gaps, key=lambda item: abs(item[0] - when))
    assert abs(edge_time - when) < GRID
    return gap


def good_table(target=19):
    changes, rises, done = search(target, 8)
    return run_table(changes, rises, done, sat=int(target in (0, 63)))


# ---------------------------------------------------------------- expected code

@pytest.mark.parametrize("code", [0, 1, 2, 19, 31, 32, 45, 61, 62, 63])
def test_mid_step_offset_gives_its_code(code):
    assert logic.expected_code(logic.mid_step(code)) == code


def test_expected_code_from_a_plain_offset():
    # 251.55 mV over 12.9 mV falling steps: the residue is +6.45 mV at 19
    assert logic.expected_code(0.25155) == 19
    assert logic.expected_code(0.25155, step=-25.8e-3) == 9
    assert logic.expected_code(0.25155, step=12.9e-3) == 63


def test_offsets_outside_the_window_clip():
    assert logic.expected_code(-0.058) == 0
    assert logic.expected_code(0.871) == 63


def test_residue_margin_in_steps():
    assert logic.residue_margin(logic.mid_step(19)) == pytest.approx(0.5)
    assert logic.residue_margin(-logic.OFFSET_STEP * 19) == pytest.approx(0.0)
    assert logic.residue_margin(logic.mid_step(-5)) == pytest.approx(4.5)


def test_cases_are_mid_step_and_cover_both_ends():
    codes = [case.code for case in logic.CASES]
    assert 0 in codes and 63 in codes
    assert all(logic.residue_margin(case.offset0) >= logic.LEAST_MARGIN for case in logic.CASES)


# ---------------------------------------------------------------- a clean search

def test_good_search_has_no_fault():
    seen, faults = logic.check_case(good_table(19), 19, False)
    assert faults == []
    assert seen["code"] == 19
    assert seen["pulses"] == 6
    assert seen["done_after"] == pytest.approx(edge(19) - 400e-9, abs=GRID)


def test_saturated_search_has_no_fault():
    seen, faults = logic.check_case(good_table(63), 63, True)
    assert faults == []
    assert seen["sat"] == 1


def test_synthetic_search_follows_the_keep_rule():
    changes, _, _ = search(19, 8)
    assert [code for _, code in changes] == [16, 24, 20, 18, 19, 19]


# ---------------------------------------------------------------- codes and flags

def test_wrong_code_is_a_fault():
    _, faults = logic.check_case(good_table(19), 20, False)
    assert faults == ["code 19, expected 20"]


def test_missing_sat_is_a_fault():
    _, faults = logic.check_case(good_table(63), 63, False)
    assert faults == ["CAL_SAT 1, expected 0"]
    _, faults = logic.check_case(good_table(19), 19, True)
    assert faults == ["CAL_SAT 0, expected 1"]


def test_search_with_no_done_fails_on_done():
    changes, rises, _ = search(19, 8)
    _, faults = logic.check_case(run_table(changes, rises, None), 19, False)
    assert "CAL_DONE low at the end" in faults
    assert "CAL_DONE rises 0 times, expected once" in faults


# ---------------------------------------------------------------- timing

def test_strobe_with_the_code_change_fails_spacing():
    changes, rises, done = search(19, 8, strobe_with_code=True)
    _, faults = logic.check_case(run_table(changes, rises, done), 19, False)
    spacing = [fault for fault in faults if "after a code change" in fault]
    assert len(spacing) == 5


@pytest.mark.parametrize("before, gap", [(10e-9, 10e-9), (150e-9, 100e-9)])
def test_spacing_takes_the_last_change_before_the_rise(before, gap):
    # the planted change lies after or before the search's own change at the
    # clock edge 100 ns ahead of the third pulse
    changes, rises, done = search(19, 8)
    table = run_table(sorted(changes + [(rises[2] - before, 25)]), rises, done)
    assert gap_at(table, rises[2]) == pytest.approx(gap, abs=GRID)


def test_change_just_after_the_rise_counts_as_before_it():
    changes, rises, done = search(19, 8)
    table = run_table(sorted(changes + [(rises[3] + 0.5e-9, 23)]), rises, done)
    assert gap_at(table, rises[3]) == pytest.approx(-0.5e-9, abs=GRID)


@pytest.mark.parametrize("pulses", [5, 7])
def test_pulse_count_other_than_six_is_a_fault(pulses):
    changes, rises, done = search(19, 8)
    if pulses == 5:
        rises = rises[1:]
    else:
        rises = rises + [done + 2 * PERIOD]
    _, faults = logic.check_case(run_table(changes, rises, done), 19, False)
    assert f"{pulses} COMP_CLK pulses in the search, expected 6" in faults


@pytest.mark.parametrize("first, late", [(12, False), (13, True)])
def test_done_limit_is_two_microseconds(first, late):
    # enable at 400 ns; a search with its first pulse at edge 12 is done
    # 1.95 us after it, at edge 13 2.05 us after it
    changes, rises, done = search(19, first)
    _, faults = logic.check_case(run_table(changes, rises, done, stop=4e-6), 19, False)
    assert any("us after CAL_EN" in fault for fault in faults) == late


def test_code_moving_after_done_is_a_fault():
    changes, rises, done = search(19, 8)
    table = run_table(changes + [(done + 3 * PERIOD, 18)], rises, done)
    _, faults = logic.check_case(table, 18, False)
    assert faults == ["code moves after CAL_DONE"]


def test_restart_counts_the_last_search_only():
    first, first_rises, _ = search(37, 8, pulses=3)
    changes, rises, done = search(37, 15)
    enable = ((0, 0), (400e-9, 1), (880e-9, 0), (1080e-9, 1))
    table = run_table(first + [(edge(14), 32)] + changes, first_rises + rises, done,
                      enable=enable, stop=3.8e-6)
    seen, faults = logic.check_case(table, 37, False)
    assert faults == []
    assert seen["pulses"] == 6
    assert seen["done_after"] == pytest.approx(edge(26) - 1080e-9, abs=GRID)


def test_enable_through_reset_starts_at_release():
    changes, rises, done = search(50, 7)
    table = run_table(changes, rises, done, reset=((0, 0), (300e-9, 1)), enable=((0, 1),))
    seen, faults = logic.check_case(table, 50, False)
    assert faults == []
    assert seen["done_after"] == pytest.approx(edge(18) - 300e-9, abs=GRID)


# ---------------------------------------------------------------- reset and unknowns

def test_outputs_off_the_reset_values_in_reset_are_faults():
    changes, rises, done = search(19, 8)
    table = run_table([(100e-9, 0)] + changes, rises, done)
    faults = logic.reset_faults(table)
    assert faults == ["d5 not 1 in reset at 100.0 ns"]


def test_done_in_reset_is_a_fault():
    table = good_table(19)
    table["done"][(table["time"] > 50e-9) & (table["time"] < 60e-9)] = VDD
    assert logic.reset_faults(table) == ["done not 0 in reset at 50.0 ns"]


def test_reset_in_a_search_is_judged_from_the_fall():
    table = good_table(19)
    table["rst_n"][(table["time"] >= 1.2e-6) & (table["time"] < 1.4e-6)] = 0.0
    assert logic.reset_faults(table) == [
        "d5 not 1 in reset at 1205.0 ns",
        "d4 not 0 in reset at 1205.0 ns",
        "d3 not 0 in reset at 1205.0 ns",
        "d2 not 0 in reset at 1350.5 ns",
        "comp_clk not 0 in reset at 1250.5 ns",
    ]


def test_an_output_resting_at_half_supply_is_unknown():
    changes, rises, done = search(19, 8)
    table = run_table(changes, rises, done, rest=("d2", 1.0e-6, 1.01e-6))
    spans = logic.unknown_spans(table)
    assert [(name, round(1e9 * start)) for name, start, _ in spans] == [("d2", 1000)]
    _, faults = logic.check_case(table, 19, False)
    assert any(fault.startswith("d2 unknown") for fault in faults)


def test_an_edge_through_half_supply_is_not_unknown():
    changes, rises, done = search(19, 8)
    table = run_table(changes, rises, done, rest=("d2", 1.0e-6, 1.0015e-6))
    assert logic.unknown_spans(table) == []


# ---------------------------------------------------------------- files

def test_missing_table_fails():
    with pytest.raises(logic.LogicError, match="no such table"):
        logic.read_case_table(os.path.join(CASES, "no_such_logic.txt"))


def test_garbled_table_fails():
    with pytest.raises(logic.LogicError, match="not a number"):
        logic.read_case_table(os.path.join(CASES, "logic_garbled.txt"))


def test_table_without_a_column_fails():
    with pytest.raises(logic.LogicError, match="missing columns sat"):
        logic.read_case_table(os.path.join(CASES, "logic_no_sat.txt"))


def test_run_that_stops_early_fails():
    with pytest.raises(logic.LogicError, match="stops"):
        logic.check_stop(good_table(19), 3.5e-6)


def test_ngspice_error_in_the_log_fails():
    with pytest.raises(logic.LogicError, match="Timestep too small"):
        logic.check_log(os.path.join(CASES, "logic_ngspice_error.log"))


def test_missing_log_fails():
    with pytest.raises(logic.LogicError, match="no log"):
        logic.check_log(os.path.join(CASES, "no_such_ngspice.log"))


# ---------------------------------------------------------------- deck

def test_every_digital_model_states_its_delays():
    text = logic.deck(logic.CASES[0], "header.spice")
    models = {}
    for match in re.finditer(r"^\.model\s+\S+\s+(\w+)\s*\((.*?)\)", text, re.MULTILINE | re.DOTALL):
        models[match.group(1)] = match.group(2)
    needed = {
        "adc_bridge": ["rise_delay", "fall_delay"],
        "d_dff": ["clk_delay", "rise_delay", "fall_delay"],
        "d_inverter": ["rise_delay", "fall_delay"],
        "d_cosim": ["delay"],
        "dac_bridge": ["t_rise", "t_fall"],
    }
    for model, keys in needed.items():
        assert model in models
        for key in keys:
            assert re.search(rf"\b{key}=100p", models[model]), (model, key)


def test_flip_flop_is_clocked_by_comp_clk():
    text = logic.deck(logic.CASES[0], "header.spice")
    flop = re.search(r"^aff\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s+(\S+)", text, re.MULTILINE)
    assert flop.groups() == ("q_cmp", "q_comp", "q_dec")
    assert re.search(r"^asar\s+\[\s*q_dec\b", text, re.MULTILINE)
