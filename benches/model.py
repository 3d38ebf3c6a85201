#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py  fits the balun model and compares it with transistors
# ----------------------------------------------------------------------------
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

import model_fit as fit
from model_fit import FitError

ROOT = Path(__file__).resolve().parent.parent
LIB = ROOT / "benches" / "lib"

TONE_HZ = 10e6
REFERENCE_HZ = 1e6
OUTPUT_PP = 0.2
SETTLE_PERIODS = 3
RECORD_PERIODS = 8
OFFSET_CODES = [0, 16, 32, 48, 63]
SWEEP_V = 0.15
SWEEP_STEP_V = 0.03
TANH_WINDOW_V = 0.1
CODE_BITS = 6

# ---------------------------------------------------------------- sane ranges

BOUNDS = {
    "gm_rl":          (0.5, 50),
    "rl_ohm":         (100, 100e3),
    "cout_ff":        (0, 2000),
    "c_feed_ff":      (0, 2000),
    "ratio":          (0.1, 10),
    "t0":             (0.05, 100),
    "f_loop_mhz":     (1, 10e3),
    "q_loop":         (0.05, 5),
    "f_loop2_mhz":    (1, 100e3),
    "vov_mv":         (10, 1000),
    "vocm_v":         (0.2, 2.0),
    "offset0_mv":     (-1500, 1500),
    "offset_step_mv": (-100, 100),
    "idd_ua":         (1, 10e3),
    "r_sense_kohm":   (0.1, 1000),
    "c_sense_ff":     (1, 10e3),
}

# ---------------------------------------------------------------- decks

PREAMBLE = """\
.include {header}
.include {netlist}
.include {lib}/conditions.inc
.include {lib}/static_drive.inc
.include {lib}/../../spice/rusty_splitter.spice
"""

CORE_DECK = """\
rusty-splitter model: closed loop, held pair and load of the calibrated core
{preamble}
* ---------------------------------------------------------------- input
Vsig    sig   0  dc {{vcm}} ac 1
Rsig    sig   in      50
* The held copy has a source of its own, so that the DC sweep below moves
* its input alone and leaves the closed loop at its operating point.
Vsigh   sigh  0  dc {{vcm}} ac 1
Rsigh   sigh  in_held 50

* ---------------------------------------------------------------- bias and trim
xbias   vdd 0 ibias vbn vbc vbp                                 bias_mirror
xdac    vdd 0 vrefh vrefl d5 d4 d3 d2 d1 d0 vdac               rdac6

* ---------------------------------------------------------------- closed loop
Vddcore vddcore 0 {{vdd}}
xcore   vddcore 0 in fb fb outp outn vdac vrefh vrefl vbn vbc vbp cal_done           balun_core
xwire   fb fb 0                                                 fb_wire
xfilter outp outn fp fn 0                                       cal_filter
xcmp    vdd 0 fp fn comp_clk decision                           strongarm
Coutp   outp 0 {{cload}}
Coutn   outn 0 {{cload}}

* ---------------------------------------------------------------- second gate held
* The held copy has its own bias mirror and DAC, so that its common mode
* does not reach the measured core through shared bias nets.
Vbench_held ibias_held_src 0 {{vdd}}
Ibias_held ibias_held_src ibias_held {{ibias}}
xbias_held vdd 0 ibias_held vbn_held vbc_held vbp_held          bias_mirror
xdac_held  vdd 0 vrefh vrefl d5 d4 d3 d2 d1 d0 vdac_held       rdac6
Vhold   fb_held 0 {{vcm}}
xheld   vdd 0 in_held fb_held fbo_held outp_held outn_held vdac_held vrefh vrefl vbn_held vbc_held vbp_held cal_done balun_core
xfilterh outp_held outn_held fp_held fn_held 0                  cal_filter
xcmph   vdd 0 fp_held fn_held comp_clk decision_held            strongarm
Coutph  outp_held 0 {{cload}}
Coutnh  outn_held 0 {{cload}}
Iinjp   0 outp_held dc 0 ac 0
Iinjn   0 outn_held dc 0 ac 0

* ---------------------------------------------------------------- load alone
Vloadp  loadp 0 dc {{vcm}} ac 0
Vloadn  loadn 0 dc {{vcm}} ac 0
xfilterl loadp loadn fp_load fn_load 0                          cal_filter
xcmpl   vdd 0 fp_load fn_load comp_clk decision_load            strongarm
Cloadp  loadp 0 {{cload}}
Cloadn  loadn 0 {{cload}}

* ---------------------------------------------------------------- trim search
.include {lib}/null_search.inc

* ---------------------------------------------------------------- analysis
.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* operating point at the trim code
let fb_level = v(fb)
let outp_level = v(outp)
let outn_level = v(outn)
let sig_level = v(sig)
set sig_level = "$&sig_level"
set fb_level = "$&fb_level"
alter vhold dc = fb_level
alter vloadp dc = outp_level
alter vloadn dc = outn_level
op
let vocm = (v(outp) + v(outn)) / 2
let idd = -i(vddcore)
let fb_hold_error = v(fb_held) - v(fb)
let cload = @cloadp[capacitance]
print vocm idd fb_hold_error cload

* gain of both copies
ac dec 40 1e5 2e9
wrdata model_gain.txt v(outp) v(outn) v(outp_held) v(outn_held)

* held outputs driven by +-0.5 A
alter vsig acmag = 0
alter vsigh acmag = 0
alter iinjp acmag = 0.5
alter iinjn acmag = 0.5
alter iinjn acphase = 180
ac dec 40 1e5 2e9
wrdata model_output.txt v(outp_held) v(outn_held)

* load alone driven by +-0.5 V
alter iinjp acmag = 0
alter iinjn acmag = 0
alter vloadp acmag = 0.5
alter vloadn acmag = 0.5
alter vloadn acphase = 180
ac dec 40 1e5 2e9
wrdata model_load.txt i(vloadp) i(vloadn)

* held pair swept about its balance point
let sweep_low = $fb_level - {sweep}
let sweep_high = $fb_level + {sweep}
dc vsigh $&sweep_low $&sweep_high {sweep_step}
wrdata model_transfer.txt v(in_held) v(fb_held) v(outp_held) v(outn_held)
alter vsigh dc = $sig_level

* offset against code
{offset_lines}
.endc

.end
"""

LOOP_DECK = """\
rusty-splitter model: return ratio of the tail loop at the trim code
{preamble}
* ---------------------------------------------------------------- input
Vsig    sig   0  dc {{vcm}}
Rsig    sig   in 50

* ---------------------------------------------------------------- DUT
xbias   vdd 0 ibias vbn vbc vbp                                 bias_mirror
xdac    vdd 0 vrefh vrefl d5 d4 d3 d2 d1 d0 vdac               rdac6
xcore   vdd 0 in fbi fbo outp outn vdac vrefh vrefl vbn vbc vbp cal_done             balun_core
xwire   fbo fbi 0                                               fb_wire
xfilter outp outn fp fn 0                                       cal_filter
xcmp    vdd 0 fp fn comp_clk decision                           strongarm
Coutp   outp 0 {{cload}}
Coutn   outn 0 {{cload}}

* ---------------------------------------------------------------- probe
Vbreak  fbi fbo dc 0 ac 1
Iinject 0 fbo dc 0 ac 0

* ---------------------------------------------------------------- analysis
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
{code_lines}
let residue = v(outp) - v(outn)
print residue

* series voltage, then shunt current
ac dec 40 1e5 2e9
wrdata model_loop_voltage.txt v(fbo) v(fbi)
alter vbreak acmag = 0
alter iinject acmag = 1
ac dec 40 1e5 2e9
wrdata model_loop_current.txt i(vbreak)
.endc

.end
"""

MODEL_DECK = """\
rusty-splitter model: the fitted Verilog-A model with the kit's loads
{preamble}
* ---------------------------------------------------------------- options
.option reltol=1e-5

* ---------------------------------------------------------------- input
Vsig    sig   0  dc {{vcm}} ac 1 sin({{vcm}} 0 {tone})
Rsig    sig   in 50

* ---------------------------------------------------------------- model
nbalun  vdd 0 in outp outn d5 d4 d3 d2 d1 d0                     balun
.model balun rusty_splitter
+ gm_rl={gm_rl:.6g} rl={rl:.6g} cout={cout:.6g} c_feed={c_feed:.6g} ratio={ratio:.6g}
+ t0={t0:.6g} f_loop={f_loop:.6g} q_loop={q_loop:.6g} f_loop2={f_loop2:.6g} vov={vov:.6g}
+ vcm_in={{vcm}} vocm={vocm:.6g} offset0={offset0:.6g} offset_step={offset_step:.6g}
+ idd={idd:.6g} r_sense={r_sense:.6g} c_sense={c_sense:.6g}

* ---------------------------------------------------------------- comparator
ncmp    vdd 0 outp outn decision                                comparator
.model comparator cal_comparator tau={tau:.6g}

* ---------------------------------------------------------------- load
* The sampler alone, as a user loads the view.
Coutp   outp 0 {{cload}}
Coutn   outn 0 {{cload}}

* ---------------------------------------------------------------- analysis
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
{code_lines}
let residue = v(outp) - v(outn)
let sig_level = v(sig)
set sig_level = "$&sig_level"
print residue

ac dec 40 1e5 2e9
wrdata model_fitted_gain.txt v(outp) v(outn)

* tone for {pp} Vpp at the output
ac lin 1 {tone} {tone}
let amplitude = {peak} / mag(v(outp) - v(outn))
print amplitude
alter @vsig[sin] = [ $sig_level $&amplitude {tone} ]
save outp outn
tran {step} {stop} 0 {step}
wrdata model_tone.txt v(outp) v(outn)
.endc

.end
"""


def code_lines(code, first=True):
    """Control lines that set the code buffers' inputs, then solve. The first
    operating point gives the buffers' supply, the logic high."""
    lines = ["op", "let high = v(vddd)", 'set logic_high = "$&high"'] if first else []
    for bit in range(CODE_BITS - 1, -1, -1):
        level = "$logic_high" if code >> bit & 1 else "0"
        lines.append(f"alter vcode{bit} dc = {level}")
    lines.append("op")
    return "\n".join(lines)


def offset_lines(codes):
    blocks = []
    for code in codes:
        blocks.append(f"* code {code}\n{code_lines(code, first=False)}\n"
                      f"let offset_code_{code} = v(outp) - v(outn)\n"
                      f"print offset_code_{code}")
    return "\n\n".join(blocks)


# ---------------------------------------------------------------- running

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise FitError(f"unset: {', '.join(missing)}")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[name]):
            raise FitError(f"{name}: no such file {os.environ[name]}")

    # The header holds no ngspice settings: thread count and the model come
    # from the init file that signoff writes from [spice].
    init = Path(os.environ.get("SPICE_USERINIT_DIR", "")) / ".spiceinit"
    if not init.is_file():
        raise FitError(f"{init}: no ngspice init file")
    lines = [line.strip() for line in init.read_text().splitlines()]
    if "set num_threads=1" not in lines:
        raise FitError(f"{init}: no 'set num_threads=1'")
    if not any(line.startswith("osdi") and "rusty_splitter.osdi" in line for line in lines):
        raise FitError(f"{init}: the model rusty_splitter.osdi is not loaded")
    return Path(os.environ["SIGNOFF_DIR"])


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text()
    errors = [line for line in output.splitlines()
              if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        first = errors[0].strip() if errors else f"exit {result.returncode}"
        raise FitError(f"{deck.name} failed: {first}; see {log}")
    return output


def differential(table, positive, negative):
    return table[positive] - table[negative]


# ---------------------------------------------------------------- steps

def measure_core(folder, preamble):
    needed = ["code", "trim_residue_mv", "vocm", "idd", "fb_hold_error", "cload"]
    needed += [f"offset_code_{code}" for code in OFFSET_CODES]
    log = run_deck(folder, "model_core", CORE_DECK.format(
        preamble=preamble, lib=LIB, sweep=SWEEP_V, sweep_step=SWEEP_STEP_V,
        offset_lines=offset_lines(OFFSET_CODES)))
    figures = fit.read_figures(log, needed)
    if abs(figures["fb_hold_error"]) > 1e-3:
        raise FitError(f"held gate is {figures['fb_hold_error']:.3g} V off the loop's FB")

    gain = fit.read_table(folder / "model_gain.txt",
                          ["frequency", "v(outp)", "v(outn)", "v(outp_held)", "v(outn_held)"])
    output = fit.read_table(folder / "model_output.txt",
                            ["frequency", "v(outp_held)", "v(outn_held)"])
    load = fit.read_table(folder / "model_load.txt", ["frequency", "i(vloadp)", "i(vloadn)"])
    transfer = fit.read_table(folder / "model_transfer.txt",
                              ["v(in_held)", "v(fb_held)", "v(outp_held)", "v(outn_held)"])
    frequency = gain["frequency"].real
    for table in (output, load):
        if table["frequency"].size != frequency.size or \
                not np.allclose(table["frequency"].real, frequency):
            raise FitError("the three ac sweeps do not share their frequencies")

    closed = differential(gain, "v(outp)", "v(outn)")
    held = differential(gain, "v(outp_held)", "v(outn_held)")
    injected = differential(output, "v(outp_held)", "v(outn_held)")
    load_admittance = -load["i(vloadp)"] + load["i(vloadn)"]

    # the load alone holds the sampler beside cal_filter and the comparator
    if not 0 < figures["cload"] < 1e-9:
        raise FitError(f"sampler load of {figures['cload']:.3g} F")
    sense = load_admittance - 2j * math.pi * frequency * figures["cload"]
    r_sense, c_sense, sense_error = fit.fit_sense(frequency, sense)

    rl = fit.output_resistance(frequency, injected, load_admittance)
    gm_rl, cout, c_feed, held_error = fit.fit_held(frequency, held, load_admittance, rl)
    vid = transfer["v(in_held)"].real - transfer["v(fb_held)"].real
    tanh_gm_rl, vov, _, _, tanh_error = fit.fit_tanh(
        vid, differential(transfer, "v(outp_held)", "v(outn_held)").real, TANH_WINDOW_V)

    codes = OFFSET_CODES
    offsets = [figures[f"offset_code_{code}"] for code in codes]
    offset0, offset_step, offset_worst = fit.fit_line(codes, offsets)

    code = figures["code"]
    if code != int(code) or not 0 <= code < 1 << CODE_BITS:
        raise FitError(f"trim code {code} is not a 6-bit code")
    return {
        "code": int(code),
        "trim_residue_mv": figures["trim_residue_mv"],
        "frequency": frequency,
        "closed": closed,
        "held": held,
        "gm_rl": gm_rl,
        "rl": rl,
        "cout": cout,
        "c_feed": c_feed,
        "held_fit_error": held_error,
        "r_sense": r_sense,
        "c_sense": c_sense,
        "sense_fit_error": sense_error,
        "vov": vov,
        "tanh_gm_rl": tanh_gm_rl,
        "tanh_fit_error": tanh_error,
        "vocm": figures["vocm"],
        "idd": figures["idd"],
        "offset0": offset0,
        "offset_step": offset_step,
        "offset_worst": offset_worst,
    }


def measure_loop(folder, preamble, code, residue_mv, core_frequency):
    log = run_deck(folder, "model_loop", LOOP_DECK.format(
        preamble=preamble, code_lines=code_lines(code)))
    figures = fit.read_figures(log, ["residue"])
    if abs(1000 * figures["residue"] - residue_mv) > 0.1:
        raise FitError(f"the loop deck's residue {1000 * figures['residue']:.4g} mV differs "
                       f"from the trim search's {residue_mv:.4g} mV at code {code}")
    voltage = fit.read_table(folder / "model_loop_voltage.txt", ["frequency", "v(fbo)", "v(fbi)"])
    current = fit.read_table(folder / "model_loop_current.txt", ["frequency", "i(vbreak)"])
    frequency = voltage["frequency"].real
    for table in (voltage, current):
        if table["frequency"].size != core_frequency.size or \
                not np.allclose(table["frequency"].real, core_frequency):
            raise FitError("the loop sweeps do not share the core deck's frequencies")
    loop_gain = fit.tian_loop_gain(voltage["v(fbo)"], voltage["v(fbi)"], current["i(vbreak)"])
    t0, f_loop, q_loop, f_loop2, crossover, worst = fit.fit_loop(frequency, loop_gain)
    return {"t0": t0, "f_loop": f_loop, "q_loop": q_loop, "f_loop2": f_loop2,
            "crossover": crossover, "loop_fit_error": worst, "loop_gain": loop_gain}


def simulate_model(folder, preamble, code, parameters):
    period = 1 / TONE_HZ
    stop = (SETTLE_PERIODS + RECORD_PERIODS) * period
    step = period / 2000
    log = run_deck(folder, "model_fitted", MODEL_DECK.format(
        preamble=preamble, code_lines=code_lines(code), tone=f"{TONE_HZ:g}",
        pp=f"{OUTPUT_PP:g}", peak=f"{OUTPUT_PP / 2:g}", step=f"{step:.6g}", stop=f"{stop:.6g}",
        tau=parameters["r_sense"] * parameters["c_sense"], **parameters))
    fit.read_figures(log, ["residue", "amplitude"])

    gain = fit.read_table(folder / "model_fitted_gain.txt", ["frequency", "v(outp)", "v(outn)"])
    tone = fit.read_table(folder / "model_tone.txt", ["time", "v(outp)", "v(outn)"])
    hd3, fundamental = fit.harmonic_dbc(
        tone["time"], differential(tone, "v(outp)", "v(outn)"), TONE_HZ,
        SETTLE_PERIODS * period, RECORD_PERIODS)
    return {
        "frequency": gain["frequency"].real,
        "response": differential(gain, "v(outp)", "v(outn)"),
        "hd3_dbc": hd3,
        "output_mvpp": 2000 * fundamental,
    }


# ---------------------------------------------------------------- main

def main():
    folder = environment()
    preamble = PREAMBLE.format(header=os.environ["SIGNOFF_HEADER"],
                               netlist=os.environ["SIGNOFF_NETLIST"], lib=LIB)

    core = measure_core(folder, preamble)
    loop = measure_loop(folder, preamble, core["code"], core["trim_residue_mv"],
                        core["frequency"])
    ratio = fit.fit_ratio(core["frequency"], core["closed"], core["held"], loop["loop_gain"],
                          REFERENCE_HZ)

    figures = {
        "gm_rl":          core["gm_rl"],
        "rl_ohm":         core["rl"],
        "cout_ff":        1e15 * core["cout"],
        "c_feed_ff":      1e15 * core["c_feed"],
        "ratio":          ratio,
        "t0":             loop["t0"],
        "f_loop_mhz":     loop["f_loop"] / 1e6,
        "q_loop":         loop["q_loop"],
        "f_loop2_mhz":    loop["f_loop2"] / 1e6,
        "vov_mv":         1e3 * core["vov"],
        "vocm_v":         core["vocm"],
        "offset0_mv":     1e3 * core["offset0"],
        "offset_step_mv": 1e3 * core["offset_step"],
        "idd_ua":         1e6 * core["idd"],
        "r_sense_kohm":   1e-3 * core["r_sense"],
        "c_sense_ff":     1e15 * core["c_sense"],
    }
    for name, (low, high) in BOUNDS.items():
        fit.check(name, figures[name], low, high)

    parameters = {
        "gm_rl": core["gm_rl"], "rl": core["rl"], "cout": core["cout"],
        "c_feed": core["c_feed"], "ratio": ratio,
        "t0": loop["t0"], "f_loop": loop["f_loop"], "q_loop": loop["q_loop"],
        "f_loop2": loop["f_loop2"],
        "vov": core["vov"],
        "vocm": core["vocm"], "offset0": core["offset0"],
        "offset_step": core["offset_step"], "idd": core["idd"],
        "r_sense": core["r_sense"], "c_sense": core["c_sense"],
    }
    model = simulate_model(folder, preamble, core["code"], parameters)

    transistor_gain = fit.interpolate(core["frequency"], core["closed"], TONE_HZ)
    model_gain = fit.interpolate(model["frequency"], model["response"], TONE_HZ)
    held_gain = fit.interpolate(core["frequency"], core["held"], REFERENCE_HZ)
    closed_gain = fit.interpolate(core["frequency"], core["closed"], REFERENCE_HZ)

    figures.update({
        "code":                  core["code"],
        "trim_residue_mv":       core["trim_residue_mv"],
        "offset_fit_residual_mv": 1e3 * core["offset_worst"],
        "held_fit_error_pct":    100 * core["held_fit_error"],
        "sense_fit_error_pct":   100 * core["sense_fit_error"],
        "tanh_gm_rl":            core["tanh_gm_rl"],
        "tanh_fit_error_mv":     1e3 * core["tanh_fit_error"],
        "loop_fit_error_pct":    100 * loop["loop_fit_error"],
        "loop_crossover_mhz":    loop["crossover"] / 1e6,
        "boost_db":              fit.boost_db(ratio, loop["t0"]),
        "transistor_boost_db":   20 * math.log10(abs(closed_gain / held_gain)),
        "transistor_gain_db":    20 * math.log10(abs(transistor_gain)),
        "model_gain_db":         20 * math.log10(abs(model_gain)),
        "gain_error_db":         fit.gain_error_db(model_gain, transistor_gain),
        "held_bw_mhz":           fit.bandwidth(core["frequency"], core["held"]) / 1e6,
        "transistor_bw_mhz":     fit.bandwidth(core["frequency"], core["closed"]) / 1e6,
        "bw_mhz":                fit.bandwidth(model["frequency"], model["response"]) / 1e6,
        "output_mvpp":           model["output_mvpp"],
        "hd3_dbc":               model["hd3_dbc"],
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except FitError as error:
        print(f"model.py: {error}", file=sys.stderr)
        sys.exit(1)
