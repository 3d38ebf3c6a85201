# ----------------------------------------------------------------------------
# test_reset_tb.py  known answers for the reset test
# ----------------------------------------------------------------------------
import os
import re
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
BENCH = os.path.join(ROOT, "benches", "reset_tb.sv")


def run_reset_tb(tmp_path, design):
    binary = os.path.join(tmp_path, "reset_tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", binary, BENCH, design],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", binary], check=True, capture_output=True, text=True)
    found = re.findall(r"^unknowns = (\d+)$", result.stdout, re.MULTILINE)
    assert len(found) == 1, result.stdout
    return int(found[0]), result.stdout


def test_sar_cal_has_no_unknown_after_reset(tmp_path):
    unknowns, output = run_reset_tb(tmp_path, os.path.join(ROOT, "rtl", "sar_cal.sv"))
    assert unknowns == 0
    assert "unknown output bits before reset: 0" not in output


def test_unreset_flop_counts_at_every_sample(tmp_path):
    # sat stays unknown in each of the 20 samples: one at the reset edge,
    # ten while it is held and nine from its release
    unknowns, _ = run_reset_tb(tmp_path, os.path.join(HERE, "cases", "sar_cal_sat_unreset.sv"))
    assert unknowns == 20


def test_design_that_does_not_compile_fails(tmp_path):
    broken = os.path.join(tmp_path, "broken.sv")
    with open(broken, "w") as handle:
        handle.write("module sar_cal (input logic clk;\nendmodule\n")
    with pytest.raises(subprocess.CalledProcessError):
        run_reset_tb(tmp_path, broken)
