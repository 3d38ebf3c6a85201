#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py  sar_cal in d_cosim around the model, self-checking
# ----------------------------------------------------------------------------
"""Runs one ngspice process for each case in $SIGNOFF_DIR/CASE, checks the
code, the flags and the timing of the search, and prints failures.

    python3 benches/logic.py [CASE ...]
"""

import os
import re
import subprocess
import sys
from dataclasses import dataclass

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import numpy as np  # noqa: E402

import measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VVP = os.path.join(ROOT, "build", "rtl", "sar_cal_cosim.vvp")

# ---------------------------------------------------------------- bench values

PERIOD        = 100e-9     # bench clock, 10 MHz
BITS          = 6
RESET_CODE    = 0b100000
OFFSET_STEP   = -12.9e-3   # model output offset a code, V
PULSES        = 6          # COMP_CLK pulses a search
DONE_LIMIT    = 2e-6       # CAL_EN rise to CAL_DONE
SPACING       = PERIOD - 1e-9
SKEW          = 1e-9
RESET_SETTLE  = 5e-9
UNKNOWN_SPAN  = 2e-9
LEAST_MARGIN  = 0.25       # of a step, between the offset and a code edge

# A search cut short by a new CAL_EN rise can still pulse up to the second
# clock edge after it, and the new search pulses from the fifth edge on.
START_WINDOW  = 3 * PERIOD

CODE_BITS = measure.CODE_BITS
OUTPUTS   = CODE_BITS + ["comp_clk", "done", "sat"]
COLUMNS   = ["time", "vdd", "clk", "rst_n", "cal_en"] + OUTPUTS


class LogicError(Exception):
    pass


# ---------------------------------------------------------------- cases

@dataclass
class Case:
    name: str
    offset0: float
    reset: list             # PWL points of RST_N, (s, 0 or 1)
    enable: list            # PWL points of CAL_EN
    stop: float

    @property
    def code(self):
        return expected_code(self.offset0)

    @property
    def sat(self):
        return self.code in (0, 2**BITS - 1)


def mid_step(code, step=OFFSET_STEP):
    """offset0 that puts the zero of the residue half a step above `code`."""
    return -step * (code + 0.5)


def expected_code(offset0, step=OFFSET_STEP):
    """The keep rule of sar_cal: a trial bit stays while the residue
    offset0 + step * code is positive."""
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        if offset0 + step * trial > 0:
            code = trial
    return code


def residue_margin(offset0, step=OFFSET_STEP):
    """Least distance from zero of the residue over every code, in steps."""
    codes = np.arange(2**BITS)
    return float(np.min(np.abs(offset0 + step * codes)) / abs(step))


def _at(*points):
    return [(1e-9 * time, level) for time, level in points]


RELEASED = _at((0, 0), (200, 0), (201, 1))
ENABLED  = _at((0, 0), (400, 0), (401, 1))
RESET_IN_SEARCH = _at((0, 0), (200, 0), (201, 1), (1130, 1), (1131, 0), (1430, 0), (1431, 1))

CASES = [
    # codes across the window
    Case("code_2",  mid_step(2),  RELEASED, ENABLED, 3.0e-6),
    Case("code_19", mid_step(19), RELEASED, ENABLED, 3.0e-6),
    Case("code_31", mid_step(31), RELEASED, ENABLED, 3.0e-6),
    Case("code_32", mid_step(32), RELEASED, ENABLED, 3.0e-6),
    Case("code_45", mid_step(45), RELEASED, ENABLED, 3.0e-6),
    Case("code_61", mid_step(61), RELEASED, ENABLED, 3.0e-6),

    # saturating ends
    Case("below_window", mid_step(-5), RELEASED, ENABLED, 3.0e-6),
    Case("above_window", mid_step(67), RELEASED, ENABLED, 3.0e-6),

    # CAL_EN falls after the first comparison and rises again after the second
    Case("restart", mid_step(37), RELEASED,
         _at((0, 0), (400, 0), (401, 1), (880, 1), (881, 0), (1080, 0), (1081, 1)), 3.8e-6),

    # reset after two comparisons, with CAL_EN low, then raised again
    Case("reset_in_search", mid_step(23), RESET_IN_SEARCH,
         _at((0, 0), (400, 0), (401, 1), (1200, 1), (1201, 0), (1700, 0), (1701, 1)), 4.4e-6),

    # CAL_EN held high through reset: sar_cal sees a rise once the
    # synchroniser fills after release, and searches
    Case("reset_enable_held", mid_step(12), RESET_IN_SEARCH, ENABLED, 4.2e-6),
    Case("enable_at_power_up", mid_step(50), _at((0, 0), (300, 0), (301, 1)), _at((0, 1)), 3.0e-6),
]


# ---------------------------------------------------------------- waveforms

def read_case_table(path):
    try:
        return measure.read_table(path, COLUMNS)
    except measure.MeasureError as error:
        raise LogicError(str(error)) from None


def rising_edges(table, name):
    return measure.all_crossings(table["time"], table[name], 0.5 * table["vdd"][-1], "rise")


def falling_edges(table, name):
    return measure.all_crossings(table["time"], table[name], 0.5 * table["vdd"][-1], "fall")


def level_at(table, name, when):
    return int(np.interp(when, table["time"], table[name]) > 0.5 * table["vdd"][-1])


def code_at(table, when):
    return measure.code_at(table, when, 0.5 * table["vdd"][-1])


def code_changes(table):
    changes = []
    for bit in CODE_BITS:
        changes += rising_edges(table, bit) + falling_edges(table, bit)
    return sorted(changes)


def search_start(table):
    """Last rise of CAL_EN while out of reset, or last release of reset while
    CAL_EN is high, whichever sar_cal saw last."""
    live = np.minimum(table["cal_en"], table["rst_n"])
    rises = measure.all_crossings(table["time"], live, 0.5 * table["vdd"][-1], "rise")
    if not rises:
        raise LogicError("CAL_EN is never high out of reset")
    return rises[-1]


def unknown_spans(table, names=OUTPUTS, longest=UNKNOWN_SPAN):
    """Outputs that rest between 10 % and 90 % of the supply for longer than
    an edge: dac_bridge shows an unknown as half the supply."""
    time = table["time"]
    vdd = table["vdd"][-1]
    found = []
    for name in names:
        middle = (table[name] > 0.1 * vdd) & (table[name] < 0.9 * vdd)
        edges = np.diff(np.concatenate(([0], middle.astype(int), [0])))
        for first, last in zip(np.nonzero(edges == 1)[0], np.nonzero(edges == -1)[0] - 1):
            span = time[last] - time[first]
            if span > longest:
                found.append((name, time[first], span))
    return found


def pulse_gaps(table):
    """Each COMP_CLK rise with its distance from the last code change before
    it, from the start of the run where the code never changed. A change up
    to SKEW after the rise counts as before it, with a negative distance,
    because COMP_CLK and the code leave the same clock edge through bridges
    of equal delay."""
    changes = code_changes(table)
    gaps = []
    for edge in rising_edges(table, "comp_clk"):
        earlier = [change for change in changes if change <= edge + SKEW]
        gaps.append((edge, edge - (earlier[-1] if earlier else table["time"][0])))
    return gaps


def reset_faults(table):
    """Outputs during every interval of RST_N low, from RESET_SETTLE after
    its fall to its rise."""
    time = table["time"]
    vdd = table["vdd"][-1]
    low = table["rst_n"] < 0.5 * vdd
    edges = np.diff(np.concatenate(([0], low.astype(int), [0])))
    faults = []
    for first, last in zip(np.nonzero(edges == 1)[0], np.nonzero(edges == -1)[0] - 1):
        start = time[first] + (RESET_SETTLE if first > 0 else 0.0)
        inside = (time >= start) & (time <= time[last])
        if not np.any(inside):
            continue
        for name in OUTPUTS:
            expected = (RESET_CODE >> (5 - CODE_BITS.index(name)) & 1) if name in CODE_BITS else 0
            level = table[name][inside]
            wrong = level < 0.9 * vdd if expected else level > 0.1 * vdd
            if np.any(wrong):
                when = time[inside][np.argmax(wrong)]
                faults.append(f"{name} not {expected} in reset at {1e9 * when:.1f} ns")
    return faults


# ---------------------------------------------------------------- checks

def check_case(table, code, sat):
    """Faults of one run against the expected final code and CAL_SAT, and what
    was seen."""
    time = table["time"]
    faults = []
    start = search_start(table)
    done_rises = rising_edges(table, "done")
    pulses = [edge for edge in rising_edges(table, "comp_clk") if edge > start + START_WINDOW]
    seen = {
        "code": code_at(table, time[-1]),
        "sat": level_at(table, "sat", time[-1]),
        "done": level_at(table, "done", time[-1]),
        "pulses": len(pulses),
        "done_after": None,
    }

    if seen["code"] != code:
        faults.append(f"code {seen['code']}, expected {code}")
    if seen["sat"] != int(sat):
        faults.append(f"CAL_SAT {seen['sat']}, expected {int(sat)}")
    if seen["done"] != 1:
        faults.append("CAL_DONE low at the end")
    if level_at(table, "comp_clk", time[-1]):
        faults.append("COMP_CLK high at the end")

    if len(done_rises) != 1:
        faults.append(f"CAL_DONE rises {len(done_rises)} times, expected once")
    if done_rises:
        done = done_rises[-1]
        seen["done_after"] = done - start
        if done < start:
            faults.append("CAL_DONE rises before the last search starts")
        elif done - start > DONE_LIMIT:
            faults.append(f"CAL_DONE {1e6 * (done - start):.3f} us after CAL_EN")
        if [change for change in code_changes(table) if change > done + SKEW]:
            faults.append("code moves after CAL_DONE")
        if [edge for edge in pulses if edge > done]:
            faults.append("COMP_CLK pulses after CAL_DONE")

    if len(pulses) != PULSES:
        faults.append(f"{len(pulses)} COMP_CLK pulses in the search, expected {PULSES}")
    for edge, gap in pulse_gaps(table):
        if gap < SPACING:
            faults.append(f"COMP_CLK rises {1e9 * gap:.1f} ns after a code change "
                          f"at {1e9 * edge:.1f} ns")

    faults += reset_faults(table)
    for name, when, span in unknown_spans(table):
        faults.append(f"{name} unknown for {1e9 * span:.1f} ns from {1e9 * when:.1f} ns")
    return seen, faults


# ---------------------------------------------------------------- deck

def pwl(points):
    return " ".join(f"{time:.4g} {'{vdd}' if level else 0}" for time, level in points)


def deck(case, header):
    return f"""logic bench: {case.name}
.include {header}

* ---------------------------------------------------------------- supplies
vdd     vdd    0  {{vdd}}
vin     src    0  1.2
rin     src    in 50

* ---------------------------------------------------------------- model
ndut    vdd 0 in outp outn d5 d4 d3 d2 d1 d0  balun
.model  balun      rusty_splitter (offset0={case.offset0:.6g} offset_step={OFFSET_STEP:.6g})
cp      outp   0  250f
cn      outn   0  250f
ncmp    vdd 0 outp outn dec  comparator
.model  comparator cal_comparator

* ---------------------------------------------------------------- stimulus
vclk    clk    0  pulse(0 {{vdd}} 50n 1n 1n 49n 100n)
vrst    rst_n  0  pwl({pwl(case.reset)})
ven     cal_en 0  pwl({pwl(case.enable)})

* ---------------------------------------------------------------- logic
* The flip-flop latches the comparator on the rising edge of COMP_CLK, so
* a search that strobes too early, too often or never ends on a wrong code.
ain     [ dec clk rst_n cal_en ] [ q_cmp q_clk q_rst q_en ]  bridge_in
aff     q_cmp q_comp null null q_dec q_dec_n  latch
asar    [ q_dec q_en q_rst q_clk ]
+       [ q_sat q_done q_comp q_c5_n q_c4 q_c3 q_c2 q_c1 q_c0 ]  sar_cosim
ainv    q_c5_n q_c5  inverter
aout    [ q_sat q_done q_comp q_c5 q_c4 q_c3 q_c2 q_c1 q_c0 ]
+       [ sat done comp_clk d5 d4 d3 d2 d1 d0 ]  bridge_out

.model  bridge_in  adc_bridge (in_low={{0.5*vdd}} in_high={{0.5*vdd}}
+                              rise_delay=100p fall_delay=100p)
.model  latch      d_dff      (clk_delay=100p set_delay=100p reset_delay=100p
+                              rise_delay=100p fall_delay=100p ic=0)
.model  sar_cosim  d_cosim    (simulation="ivlng" sim_args=["./sar_cal_cosim.vvp"]
+                              delay=100p)
.model  inverter   d_inverter (rise_delay=100p fall_delay=100p)
.model  bridge_out dac_bridge (out_low=0 out_high={{vdd}} out_undef={{0.5*vdd}}
+                              input_load=1f t_rise=100p t_fall=100p)

* ---------------------------------------------------------------- analysis
.control
save vdd clk rst_n cal_en comp_clk done sat d5 d4 d3 d2 d1 d0
tran 0.2n {case.stop:.4g} 0 1n
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata logic.txt vdd clk rst_n cal_en comp_clk done sat d5 d4 d3 d2 d1 d0
.endc

.end
"""


# ---------------------------------------------------------------- runs

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|aborted|timestep too small|"
                        r"singular matrix|no such vector", re.IGNORECASE)


def check_log(path):
    if not os.path.isfile(path):
        raise LogicError(f"{path}: no log")
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            if ERROR_LINE.search(line):
                raise LogicError(f"{path}:{number}: {line.strip()}")


def check_stop(table, stop):
    if table["time"][-1] < stop * (1 - 1e-6):
        raise LogicError(f"the run stops at {table['time'][-1]:.4g} s, not {stop:.4g} s")


def run_case(case, folder, header):
    os.makedirs(folder, exist_ok=True)
    link = os.path.join(folder, "sar_cal_cosim.vvp")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(VVP, link)
    with open(os.path.join(folder, "logic.sp"), "w") as handle:
        handle.write(deck(case, header))
    table_path = os.path.join(folder, "logic.txt")
    if os.path.exists(table_path):
        os.remove(table_path)

    log_path = os.path.join(folder, "ngspice.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", "logic.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise LogicError(f"ngspice exited {result.returncode}, see {log_path}")
    check_log(log_path)

    table = read_case_table(table_path)
    check_stop(table, case.stop)
    return table


def main(names):
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    if not folder or not header:
        raise LogicError("SIGNOFF_DIR and SIGNOFF_HEADER must be set (run through signoff)")
    if not os.path.isfile(VVP):
        raise LogicError(f"{VVP}: not built (make rtl)")

    cases = [case for case in CASES if not names or case.name in names]
    unknown = set(names) - {case.name for case in cases}
    if unknown:
        raise LogicError(f"no case {', '.join(sorted(unknown))}")

    failures = 0
    for case in cases:
        if residue_margin(case.offset0) < LEAST_MARGIN:
            raise LogicError(f"{case.name}: offset0 lies within a quarter step of a code edge")
        try:
            table = run_case(case, os.path.join(folder, case.name), header)
        except LogicError as error:
            raise LogicError(f"{case.name}: {error}") from None
        seen, faults = check_case(table, case.code, case.sat)
        failures += len(faults)
        done = "-" if seen["done_after"] is None else f"{1e6 * seen['done_after']:.3f} us"
        print(f"# {case.name:<19} offset0 {1e3 * case.offset0:8.2f} mV"
              f"  code {seen['code']:2d}/{case.code:2d}  sat {seen['sat']}/{int(case.sat)}"
              f"  pulses {seen['pulses']}  done {done}  {'ok' if not faults else 'FAIL'}")
        for fault in faults:
            print(f"#     {fault}")

    print(f"failures = {failures}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (LogicError, OSError) as error:
        print(f"logic.py: {error}", file=sys.stderr)
        sys.exit(1)
