#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py  block benches at the range crossings
# ----------------------------------------------------------------------------
"""Runs the shortest bench of each block at every crossing of the
configuration signoff/crossings/crossings.toml and writes doc/crossings.rst.

    python3 benches/crossings.py [--cores 5-7] [--jobs 3] [--schematic] [--bench ac,loop] [--corner slow_hot]

Each run has its own folder under build/crossings and one core (signoff sim
-j 1); --jobs runs that many of them at once.
"""

import argparse
import concurrent.futures
import datetime
import fnmatch
import math
import os
import re
import subprocess
import sys
import textwrap
import time
import tomllib
from dataclasses import dataclass, field

CONFIG = "signoff/crossings/crossings.toml"
UNMENDED = "signoff/crossings/unmended.toml"
DOCUMENT = "doc/crossings.rst"
OUT = "build/crossings"
SIGNOFF = os.environ.get("SIGNOFF", "signoff")


# ---------------------------------------------------------------- benches

@dataclass
class Bench:
    name: str
    figures: list            # names that must be printed, or patterns of optional ones
    sampled: bool = False    # runs the mismatch samples of its rows
    about: str = ""


BENCHES = [
    Bench("ac", ["gain_db", "boost_db", "bw_mhz", "phase_deg", "code",
                 "headroom_mv", "headroom_*"],
          about="The ac bench searches the trim code on the operating point, then "
                "runs .ac on the calibrated core and on a copy with its second gate held."),
    Bench("loop", ["pm_deg", "t0_db", "ugf_mhz"],
          about="The loop bench breaks the common-mode loop between FBO and FBI "
                "and takes its return ratio by double injection."),
    Bench("startup", ["settle_us", "offset_mv", "code"],
          about="The startup bench ramps the supply from 0 V, brings the bench "
                "current late and raises CAL_EN after the least delay."),
    Bench("cal", ["offset_mv", "offset_before_mv", "cal_time_us", "code",
                  "settle_error_mv"],
          about="The cal bench runs the whole calibration with the SAR in d_cosim, "
                "at the nominal sample."),
    Bench("cal_supply", ["offset_supply_mv"],
          about="The cal_supply bench calibrates, then moves the macro supply to the "
                "ends of its range with the code held."),
    Bench("supply", ["psrr_db", "supply_db", "signal_db", "code"],
          about="The supply bench drives the macro supply with 1 V at 1 MHz, the input "
                "quiet, and gives the supply rejection referred to the input."),
    Bench("comparator", ["offset_mv"], sampled=True,
          about="The comparator bench finds the input-referred offset of the "
                "StrongARM behind the filter by bisection, for each mismatch sample."),
    Bench("dac", ["*"],
          about="The dac bench sweeps rdac6 over its 64 codes."),
]


# ---------------------------------------------------------------- configuration

def load_chain(path, seen=None):
    """The configuration and every file it includes, outermost first."""
    seen = seen if seen is not None else []
    if path in seen:
        raise SystemExit(f"{path}: included twice")
    seen.append(path)
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    chain = [(path, data)]
    include = data.get("include", [])
    for child in [include] if isinstance(include, str) else include:
        chain += load_chain(child, seen)
    return chain


@dataclass
class Limit:
    low: float = -math.inf
    high: float = math.inf
    rows: list = field(default_factory=list)
    stretch: bool = True
    statistic: str = ""

    def text(self):
        if self.low > -math.inf and self.high < math.inf:
            words = f"{self.low:g} to {self.high:g}"
        elif self.low > -math.inf:
            words = f"at least {self.low:g}"
        else:
            words = f"at most {self.high:g}"
        if self.statistic:
            words += f" ({self.statistic})"
        return words + " (stretch)" * self.stretch

    def holds(self, value):
        return self.low <= value <= self.high


def limits_of(chain):
    """Bounds of each figure over the rows that name it, the tightest kept.
    Stretch rows count only where no binding row names the figure. Corner
    lists are ignored, so every row holds at every crossing."""
    rows = {}
    for _, data in chain:
        for row in data.get("spec", []):
            if "min" in row or "max" in row:
                rows.setdefault(row["figure"], []).append(row)

    found = {}
    for figure, named in rows.items():
        binding = [row for row in named if not row.get("stretch", False)]
        limit = found[figure] = Limit(stretch=not binding)
        for row in binding or named:
            limit.low = max(limit.low, row.get("min", -math.inf))
            limit.high = min(limit.high, row.get("max", math.inf))
            limit.rows.append(row["name"])
            limit.statistic = limit.statistic or row.get("statistic", "")
    return found


def netlists_of(chain, schematic):
    """Cell to the netlist that a bench simulates. In a configuration of kind
    models a cell is extracted only where one of these keys asks for it."""
    library = {}
    for _, data in reversed(chain):
        library |= data.get("library", {})
    found = {}
    for _, data in chain:
        for cell in data.get("cell", []):
            keys = library | cell
            drawn = any(keys.get(key) for key in ("layout", "extracted", "parasitics", "netlist"))
            found[cell["name"]] = "extracted" if drawn and not schematic else "schematic"
    return found


def samples_of(chain, bench):
    counts = [row.get("samples", 0) for _, data in chain for row in data.get("spec", [])
              if row["figure"].split(".")[0] == bench]
    return max(counts, default=0)


# ---------------------------------------------------------------- parsing

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?inf|nan"
TOKEN = re.compile(rf"(\w+)=(?:(none)|({NUMBER})(?:\.\.({NUMBER}))?(?:\(sigma ({NUMBER})\))?)")
MORE = re.compile(r" and \d+ more$")
ROW = re.compile(r"^row (\S+), ([^:]+): (.*)$")
SPREAD = re.compile(rf"; (\d+) values from ({NUMBER}) to ({NUMBER})")


@dataclass
class Figure:
    low: float = math.nan
    high: float = math.nan
    sigma: float = math.nan
    measured: bool = True

    @property
    def single(self):
        return self.low == self.high


@dataclass
class Run:
    bench: str
    corner: str
    state: str = "run"       # run, failed, not run
    reason: str = ""
    figures: dict = field(default_factory=dict)
    rows: dict = field(default_factory=dict)
    truncated: bool = False
    cpu_s: float = 0.0
    wall_s: float = 0.0


def parse_summary(body, run):
    """Reads 'name=value, ...' as signoff prints it. Anything else is the
    reason of a failed run."""
    text = MORE.sub("", body)
    run.truncated = text != body
    figures = {}
    for word in text.split(", "):
        match = TOKEN.fullmatch(word)
        if not match:
            return None
        name, none, low, high, sigma = match.groups()
        if none:
            figures[name] = Figure(measured=False)
            continue
        low = float(low)
        high = float(high) if high is not None else low
        sigma = float(sigma) if sigma is not None else math.nan
        figures[name] = Figure(low, high, sigma, math.isfinite(low) and math.isfinite(high))
    return figures


def parse_output(text, run):
    label = re.compile(rf"^{re.escape(run.bench)} {re.escape(run.corner)}(?: mismatch)?: (.*)$")
    summaries = [match.group(1) for match in map(label.match, text.splitlines()) if match]
    error = next((line for line in text.splitlines() if line.startswith("SIGNOFF ERROR")), "")
    if error:
        run.state, run.reason = "failed", error.removeprefix("SIGNOFF ERROR: ")
        return
    if len(summaries) != 1:
        run.state = "failed"
        run.reason = f"{len(summaries)} summary lines for {run.bench} at {run.corner}"
        return
    figures = parse_summary(summaries[0], run)
    if figures is None:
        run.state, run.reason = "failed", summaries[0]
        return
    run.figures = figures

    for line in text.splitlines():
        if match := ROW.match(line):
            name, status, rest = match.groups()
            spread = SPREAD.search(rest)
            run.rows[name] = (status, [float(spread.group(2)), float(spread.group(3))] if spread else [])


# ---------------------------------------------------------------- running

def crossings_of(chain):
    """The corners that the crossings file adds to the included ones."""
    path, data = chain[0]
    if not data.get("corner"):
        raise SystemExit(f"{path}: no [[corner]] entries")
    return data["corner"]


def benches_of(chain):
    return {bench["name"] for _, data in chain for bench in data.get("bench", [])}


def run_one(bench, corner, samples, cores, schematic):
    run = Run(bench.name, corner)
    out = f"{OUT}/{bench.name}.{corner}"
    command = [SIGNOFF, "sim", CONFIG, bench.name, "--corner", corner, "--out", out,
               "--samples", str(samples), "-j", "1"]
    if schematic:
        command.append("--schematic")
    if cores:
        command = ["taskset", "-c", cores] + command
    # The CPU time is read from the child itself, because runs overlap.
    command = ["/usr/bin/time", "-f", "cpu_seconds=%U+%S"] + command
    start = time.monotonic()
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        run.state, run.reason = "failed", f"{command[0]}: {error.strerror}"
        return run
    run.wall_s = time.monotonic() - start
    used = re.findall(r"^cpu_seconds=([\d.]+)\+([\d.]+)$", done.stderr, re.MULTILINE)
    if not used:
        run.state, run.reason = "failed", "no CPU time from /usr/bin/time"
        return run
    run.cpu_s = float(used[-1][0]) + float(used[-1][1])

    os.makedirs(f"{OUT}/logs", exist_ok=True)
    with open(f"{OUT}/logs/{bench.name}.{corner}.txt", "w") as handle:
        handle.write(" ".join(command) + "\n" + done.stdout + done.stderr)
    parse_output(done.stdout + done.stderr, run)
    if run.state == "run" and done.returncode not in (0, 1):
        run.state, run.reason = "failed", f"signoff exited with {done.returncode}"
    return run


# ---------------------------------------------------------------- judging

@dataclass
class Entry:
    text: str
    miss: bool = False
    measured: bool = True


def number(value):
    return f"{value:.4g}"


def span(figure):
    return number(figure.low) if figure.single else f"{number(figure.low)} to {number(figure.high)}"


def judge(limit, values):
    return limit is not None and not all(limit.holds(value) for value in values)


def entries_of(run, bench, limits):
    """Table row name to its entry and the limit that judged it."""
    names = [name for name in bench.figures if "*" not in name]
    for pattern in [name for name in bench.figures if "*" in name]:
        names += sorted(name for name in run.figures
                        if fnmatch.fnmatch(name, pattern) and name not in names)
    absent = Entry("not run" if run.state == "not run" else "not measured", measured=False)

    table = {}
    for name in names:
        figure = run.figures.get(name)
        limit = limits.get(f"{bench.name}.{name}")
        if figure is not None and not figure.measured:
            figure = None
        if not bench.sampled:
            # A statistic needs samples, so one sample is shown and not judged.
            if limit is not None and limit.statistic:
                limit = None
            entry = Entry(span(figure), judge(limit, [figure.low, figure.high])) if figure else absent
            table[name] = (entry, limit)
            continue

        # Samples: the spread as printed, and the row's statistic where it has one.
        table[f"{name} range"] = (Entry(span(figure)) if figure else absent, None)
        sigma = figure is not None and math.isfinite(figure.sigma)
        table[f"{name} sigma"] = (Entry(number(figure.sigma)) if sigma else absent, None)
        if limit is not None and limit.statistic == "3sigma":
            bounds = next((values for row, (_, values) in run.rows.items()
                           if row in limit.rows and len(values) == 2), None)
            if figure is None or bounds is None:
                table[f"{name} 3 sigma"] = (absent, limit)
            else:
                # Both ends of mean +- 3 sigma are judged as a magnitude.
                worst = max(abs(value) for value in bounds)
                table[f"{name} 3 sigma"] = (Entry(number(worst), judge(limit, [worst])), limit)
        elif limit is not None and limit.statistic:
            table[f"{name} {limit.statistic}"] = (Entry("not read", measured=False), limit)
        elif limit is not None:
            entry = Entry(span(figure), judge(limit, [figure.low, figure.high])) if figure else absent
            table[f"{name} samples"] = (entry, limit)
    return table


# ---------------------------------------------------------------- document

def rst_table(lines, widths=None):
    out = [".. list-table::", "   :header-rows: 1"]
    if widths:
        out.append("   :widths: " + " ".join(map(str, widths)))
    out.append("")
    for line in lines:
        out.append("   * - " + line[0])
        out += [f"     - {cell}" for cell in line[1:]]
    return out + [""]


def paragraph(text):
    return textwrap.wrap(text, 76) + [""]


def section(number_text, title, mark="="):
    heading = f"{number_text} {title}"
    return [heading, mark * len(heading), ""]


def shown(entry):
    if entry.miss:
        return f"**{entry.text} (miss)**"
    return entry.text


def git(*words):
    done = subprocess.run(["git", *words], capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else ""


def tool_version(command, pattern):
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except OSError:
        return "not found"
    match = re.search(pattern, done.stdout + done.stderr)
    return match.group(0) if match else "unknown"


def provenance():
    commit = git("rev-parse", "--short=12", "HEAD") or "unknown"
    changed = [line for line in git("status", "--porcelain").splitlines()
               if line[3:].strip() != DOCUMENT]
    return {
        "signoff": tool_version([SIGNOFF, "--version"], r"signoff \S+"),
        "ngspice": tool_version(["ngspice", "--version"], r"ngspice-\S+"),
        "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "commit": commit + (" with uncommitted changes" if changed else ""),
    }


def write_document(crossings, runs, limits, run_facts, netlists, elapsed_s):
    names = [corner["name"] for corner in crossings]
    lines = [
        "=" * 40, "rusty-splitter crossings", "=" * 40, "",
        f".. Generated by benches/crossings.py from {CONFIG}. Do not edit.", "",
    ]

    lines += section("1", "Conditions")
    lines += [
        "The shortest bench of each block runs once at every crossing of the",
        "specification's supply, temperature and process ranges, with the resistor",
        "and capacitor corners set against the transistors. The input common mode",
        "stays at 1.2 V and every other bench condition is that of the sign-off",
        "corners. The crossings are listed below.", "",
    ]
    table = [["Crossing", "Process", "Supply (V)", "Temperature (C)", "Resistors and capacitors"]]
    for corner in crossings:
        passives = corner.get("res", "typical")
        if corner.get("cap", passives) != passives:
            passives = f"{passives} R, {corner['cap']} C"
        table.append([corner["name"], corner["process"], f"{corner['vdd']:g}",
                      f"{corner['temp']:g}", passives])
    lines += rst_table(table, [28, 12, 14, 18, 28])

    kinds = {kind: [cell for cell, netlist in netlists.items() if netlist == kind]
             for kind in ("extracted", "schematic")}
    lines += section("2", "Run")
    sampled = [bench.name for bench in BENCHES if bench.sampled]
    lines += paragraph(
        "Every figure below comes from one run of the script, whose tools and source "
        "are given in the following table. Each bench ran as "
        f"``signoff sim {CONFIG} BENCH --corner CROSSING``. The {' and '.join(sampled)} "
        f"bench{'es' * (len(sampled) > 1)} ran the mismatch samples of {'their' if len(sampled) > 1 else 'its'} "
        "rows, and every other bench the nominal sample.")
    cpu = sum(run.cpu_s for run in runs)
    facts = [["Item", "Value"],
             ["signoff", run_facts["signoff"]],
             ["ngspice", run_facts["ngspice"]],
             ["Date", run_facts["date"]],
             ["Commit", run_facts["commit"]],
             ["Extracted", ", ".join(kinds["extracted"]) or "none"],
             ["Schematic", ", ".join(kinds["schematic"]) or "none"],
             ["Runs", f"{sum(run.state == 'run' for run in runs)} of {len(runs)} completed"],
             ["Time", f"{cpu / 60:.1f} CPU minutes, {elapsed_s / 60:.1f} minutes elapsed"]]
    lines += rst_table(facts, [25, 75])

    lines += section("3", "Figures")
    lines += [
        "A figure outside its limit is printed in bold and marked as a miss. The",
        "limits are the rows of the sign-off configuration and of the crossings",
        "file, and a row that names a corner list is held at every crossing here.",
        "A figure that a run did not print is written as not measured, and a",
        "bench that could not start is written as not run.", "",
    ]
    misses, unmeasured = [], []
    unmended = load_unmended()
    for index, bench in enumerate(BENCHES, start=1):
        lines += section(f"3.{index}", bench.name, "-")
        bench_runs = {run.corner: run for run in runs if run.bench == bench.name}
        entries = {corner: entries_of(bench_runs[corner], bench, limits)
                   for corner in names if corner in bench_runs}
        rows = []
        for table_entries in entries.values():
            rows += [name for name in table_entries if name not in rows]
        lines += paragraph(bench.about)
        if bench.sampled:
            lines += [
                "Each crossing runs the mismatch samples of the bench's rows with",
                "fixed seeds. The 3 sigma figure is the larger magnitude of the mean",
                "plus and minus three standard deviations.", "",
            ]
        failed = [run for run in bench_runs.values() if run.state != "run"]
        for run in failed:
            lines += paragraph(f"At {run.corner} the bench was {run.state}: {run.reason}")
        for run in [run for run in bench_runs.values() if run.truncated]:
            lines += paragraph(f"At {run.corner} signoff printed only part of the figures, "
                               "and those left out are not measured.")
        lines += [f"The figures of the {bench.name} bench are given below.", ""]
        table = [["Figure", "Limit"] + names]
        if not rows:
            table.append(["all", ""] + [bench_runs[corner].state if corner in bench_runs else "not run"
                                        for corner in names])
        for row in rows:
            limit = next((limit for corner in entries.values()
                          for name, (_, limit) in corner.items() if name == row and limit), None)
            cells = []
            for corner in names:
                entry = entries.get(corner, {}).get(row, (Entry("not run", measured=False), None))[0]
                cells.append(shown(entry))
                if entry.miss:
                    misses.append((bench.name, row, corner, entry.text, limit))
                if not entry.measured and bench_runs.get(corner) and bench_runs[corner].state == "run":
                    unmeasured.append((bench.name, row, corner))
            table.append([row, limit.text() if limit else ""] + cells)
        lines += rst_table(table)

    lines += section("4", "Misses")
    failed = [run for run in runs if run.state != "run"]
    if not misses and not failed and not unmeasured:
        lines += ["Every figure met its limit at every crossing.", ""]
    if misses:
        lines += ["The figures below miss their limits.", ""]
        for bench, row, corner, text, limit in misses:
            rule = limit.text() if limit else ""
            stretch = ", a stretch row that gates nothing" if limit and limit.stretch else ""
            reason = unmended.get((bench, row, corner))
            kept = f". Not mended: {reason}" if reason else ""
            lines.append(f"- {bench} {row} at {corner}: {text} against {rule}{stretch}{kept}")
        lines.append("")
    if unmeasured:
        lines += ["The figures below were not printed by runs that completed.", ""]
        lines += [f"- {bench} {row} at {corner}" for bench, row, corner in unmeasured] + [""]
    if failed:
        lines += ["The runs below gave no figures.", ""]
        for run in failed:
            lines.append(f"- {run.bench} at {run.corner}, {run.state}: {run.reason}")
        lines.append("")

    with open(DOCUMENT, "w") as handle:
        handle.write("\n".join(lines).rstrip() + "\n")
    return misses, failed + unmeasured


def load_unmended():
    """Misses that are kept, by bench, figure and crossing, with the reason."""
    if not os.path.exists(UNMENDED):
        return {}
    with open(UNMENDED, "rb") as handle:
        entries = tomllib.load(handle).get("unmended", [])
    found = {}
    for entry in entries:
        missing = [key for key in ("bench", "figure", "corner", "reason") if not entry.get(key)]
        if missing:
            raise SystemExit(f"{UNMENDED}: an entry lacks {', '.join(missing)}")
        found[(entry["bench"], entry["figure"], entry["corner"])] = entry["reason"]
    return found


# ---------------------------------------------------------------- command

def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cores", help="CPU list for taskset, for instance 5-7")
    parser.add_argument("--jobs", type=int, default=1, help="runs at once, each on one core")
    parser.add_argument("--schematic", action="store_true", help="simulate schematics where a cell has a layout")
    parser.add_argument("--bench", help="only these benches, with commas between them")
    parser.add_argument("--corner", help="only these crossings, with commas between them")
    args = parser.parse_args(argv)

    chain = load_chain(CONFIG)
    limits = limits_of(chain)
    crossings = crossings_of(chain)
    configured = benches_of(chain)
    chosen = args.bench.split(",") if args.bench else [bench.name for bench in BENCHES]
    corners = args.corner.split(",") if args.corner else [corner["name"] for corner in crossings]
    unknown = [name for name in corners if name not in [corner["name"] for corner in crossings]]
    unknown += [name for name in chosen if name not in [bench.name for bench in BENCHES]]
    if unknown:
        raise SystemExit(f"unknown bench or crossing: {', '.join(unknown)}")
    run_facts = provenance()

    runs, pending = [], []
    for bench in BENCHES:
        for corner in corners:
            if bench.name not in chosen:
                runs.append(Run(bench.name, corner, "not run", "left out by --bench"))
                continue
            if bench.name not in configured:
                runs.append(Run(bench.name, corner, "not run",
                                f"the configuration has no bench {bench.name}"))
                continue
            samples = samples_of(chain, bench.name) if bench.sampled else 0
            runs.append(None)
            pending.append((len(runs) - 1, bench, corner, samples))

    start = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = {pool.submit(run_one, bench, corner, samples, args.cores, args.schematic): index
                   for index, bench, corner, samples in pending}
        for future in concurrent.futures.as_completed(futures):
            run = runs[futures[future]] = future.result()
            print(f"{run.bench:11} {run.corner:26} {run.state:8} {run.cpu_s:6.1f} s  {run.reason}",
                  flush=True)

    misses, failed = write_document([corner for corner in crossings if corner["name"] in corners],
                                    runs, limits, run_facts, netlists_of(chain, args.schematic),
                                    time.monotonic() - start)
    unmended = load_unmended()
    binding = [miss for miss in misses
               if not (miss[4] and miss[4].stretch) and miss[:3] not in unmended]
    print(f"{DOCUMENT}: {len(binding)} misses, {len(failed)} runs or figures without a value")
    return 1 if binding or failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
