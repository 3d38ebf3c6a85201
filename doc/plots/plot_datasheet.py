# ----------------------------------------------------------------------------
# plot_datasheet.py  datasheet curves from a sign-off run
# ----------------------------------------------------------------------------

import csv
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

import measure  # noqa: E402

RUN = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/rusty_splitter")
WORK = Path("build/plots")
OUT = Path("doc/plots")
CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


class PlotError(Exception):
    pass


# ---------------------------------------------------------------- reading

def read_wrdata(path, needed):
    """Columns of an ngspice wrdata file with vector names, by name."""
    try:
        return measure.read_table(str(path), needed)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None


def read_values(path):
    """Rows of the run's spec/values.csv as (row, where, value)."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    with path.open() as handle:
        return [(line["row"], line["where"], float(line["value"]))
                for line in csv.DictReader(handle) if line["value"]]


def samples(values, row, corner):
    pattern = re.compile(rf"^{corner} sample (\d+)$")
    found = sorted((int(pattern.match(where).group(1)), value)
                   for name, where, value in values if name == row and pattern.match(where))
    if not found:
        raise PlotError(f"no samples of {row} at {corner}")
    return np.array([value for _, value in found])


# ---------------------------------------------------------------- reruns

def rerun(bench, corner, vectors):
    """Reruns the run's own deck of a bench with the vectors written out."""
    source = RUN / "spec" / bench / corner
    folder = WORK / f"{bench}.{corner}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in ("run.sp", "cells.spice"):
        if not (source / name).is_file():
            raise PlotError(f"{source / name}: missing")
        shutil.copy(source / name, folder / name)

    deck = (folder / "run.sp").read_text()
    write = ("set wr_singlescale\nset wr_vecnames\noption numdgt=8\n"
             f"wrdata {bench}.txt {' '.join(vectors)}\n.endc")
    # the bench's analysis is its last control block
    last = deck.rfind(".endc")
    if last < 0:
        raise PlotError(f"{source}/run.sp: no control block")
    (folder / "run.sp").write_text(deck[:last] + write + deck[last + len(".endc"):])

    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                            capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise PlotError(f"{folder}: ngspice exited {result.returncode}")
    return read_wrdata(folder / f"{bench}.txt", ["frequency"] + vectors)


# ---------------------------------------------------------------- plots

def plot_gain():
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        data = rerun("ac", corner, ["gain"])
        axis.semilogx(data["frequency"], data["gain"], color=COLOURS[corner], label=corner)
    axis.axhline(12, color="grey", linestyle=":", linewidth=1)
    axis.set_xlim(1e5, 2e9)
    axis.set_ylim(-10, 25)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Conversion gain (dB)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend()
    save(figure, "gain_frequency.png")


def plot_loop():
    data = rerun("loop", "tt", ["loop_db", "loop_phase"])
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    upper.semilogx(data["frequency"], data["loop_db"], color="tab:blue")
    upper.axhline(0, color="grey", linestyle=":", linewidth=1)
    upper.set_ylabel("|T| (dB)")
    lower.semilogx(data["frequency"], data["loop_phase"], color="tab:blue")
    lower.axhline(-180, color="grey", linestyle=":", linewidth=1)
    lower.set_ylabel("Phase of T (deg)")
    lower.set_xlabel("Frequency (Hz)")
    for axis in (upper, lower):
        axis.grid(True, which="both", linewidth=0.3)
    save(figure, "loop_gain_phase.png")


def plot_calibration():
    data = read_wrdata(RUN / "spec" / "cal" / "tt" / "cal.txt", measure.CAL_COLUMNS)
    time_us = data["time"] * 1e6
    bits = ["d5", "d4", "d3", "d2", "d1", "d0"]
    high = data["vdd"] / 2
    code = sum((data[bit] > high).astype(int) << (5 - index) for index, bit in enumerate(bits))

    figure, (upper, middle, lower) = plt.subplots(3, 1, figsize=(6, 5.5), sharex=True)
    upper.plot(time_us, 1e3 * (data["outp"] - data["outn"]), color="tab:blue", label="OUTP - OUTN")
    upper.plot(time_us, 1e3 * (data["fp"] - data["fn"]), color="tab:orange", label="filtered")
    upper.set_ylabel("Offset (mV)")
    upper.legend(fontsize=8)
    middle.step(time_us, code, where="post", color="tab:green")
    middle.set_ylabel("Code")
    # logic traces stacked, each scaled to its supply
    traces = [("CAL_EN", "cal_en", "tab:purple"), ("COMP_CLK", "comp_clk", "tab:grey"),
              ("CAL_DONE", "done", "tab:red")]
    for level, (label, name, colour) in enumerate(reversed(traces)):
        lower.plot(time_us, 1.5 * level + data[name] / data["vdd"], color=colour)
        lower.text(time_us[0], 1.5 * level + 0.3, label, fontsize=8)
    lower.set_yticks([])
    lower.set_xlabel("Time (us)")
    for axis in (upper, middle, lower):
        axis.grid(True, linewidth=0.3)
    save(figure, "calibration_transient.png")


def plot_offsets():
    values = read_values(RUN / "spec" / "values.csv")
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        before = samples(values, "offset_before", corner)
        after = samples(values, "offset", corner)
        index = np.arange(1, len(before) + 1)
        axis.plot(index, before, "o", markerfacecolor="none", color=COLOURS[corner],
                  label=f"{corner} before")
        axis.plot(index, after, "s", color=COLOURS[corner], label=f"{corner} after")
    axis.axhline(25, color="grey", linestyle=":", linewidth=1)
    axis.set_yscale("log")
    axis.set_xticks(range(1, 21))
    axis.set_xlabel("Mismatch sample")
    axis.set_ylabel("|Output offset| (mV)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, ncol=3)
    save(figure, "offset_samples.png")


def save(figure, name):
    figure.tight_layout()
    figure.savefig(OUT / name, dpi=110)
    plt.close(figure)
    print(f"wrote {OUT / name}")


def main():
    if not (RUN / "report.json").is_file():
        print(f"plot_datasheet: {RUN} holds no sign-off run", file=sys.stderr)
        return 1
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        plot_gain()
        plot_loop()
        plot_calibration()
        plot_offsets()
    except PlotError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
