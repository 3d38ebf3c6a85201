#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_flow.py  stock OpenROAD flow of sar_cal and its figures
# ----------------------------------------------------------------------------

import json
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
PLATFORM = "sky130hd"
DESIGN = "sar_cal"
VARIANT = "base"
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
NUM_CORES = "2"

DERATES = {"early": 0.95, "late": 1.05}

# The path reports print slack to 10 ps, the metrics to 1 fs.
REPORT_RESOLUTION_NS = 0.0051


class FlowError(Exception):
    pass


# ---------------------------------------------------------------- reading

def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from None


def read_metrics(text, name="metrics"):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{name}: not JSON ({error.msg})") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{name}: not a table of metrics")
    return metrics


def metric(metrics, key, name="metrics"):
    if key not in metrics:
        raise FlowError(f"{name}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{name}: {key} is not a number ({value!r})")
    return value


def count(metrics, key, name="metrics"):
    value = metric(metrics, key, name)
    if value < 0 or value != int(value):
        raise FlowError(f"{name}: {key} is not a count ({value!r})")
    return int(value)


# ---------------------------------------------------------------- violations

def route_violations(metrics, name="route metrics"):
    return (count(metrics, "detailedroute__route__drc_errors", name)
            + count(metrics, "detailedroute__antenna__violating__nets", name)
            + count(metrics, "detailedroute__antenna__violating__pins", name))


def drc_markers(text, name="DRC database"):
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"{name}: not a report database ({error})") from None
    items = database.find("items")
    if database.tag != "report-database" or items is None:
        raise FlowError(f"{name}: no items section")
    return len(items.findall("item"))


# ---------------------------------------------------------------- slack

def report_section(text, title, name="final report"):
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.strip() == title:
            body = []
            for line in lines[index + 1:]:
                if line.startswith("=========="):
                    break
                body.append(line)
            return "\n".join(body)
    raise FlowError(f"{name}: no section '{title}'")


def path_slacks(section, name="final report"):
    paths = []
    for block in re.split(r"\n(?=Startpoint: )", section):
        if not block.startswith("Startpoint: "):
            continue
        corner = re.search(r"^Corner: (\S+)\s*$", block, re.MULTILINE)
        slack = re.search(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)\s*$",
                          block, re.MULTILINE)
        if corner is None or slack is None:
            start = block.splitlines()[0]
            raise FlowError(f"{name}: path '{start}' has no corner or slack")
        paths.append((float(slack.group(1)), corner.group(1)))
    if not paths:
        raise FlowError(f"{name}: no path in the section")
    return paths


def report_corners(text, name="final report"):
    section = report_section(text, "finish report_power", name)
    return re.findall(r"^Corner: (\S+)\s*$", section, re.MULTILINE)


def worst_path(text, delay, corners, name="final report"):
    title = f"finish report_checks -path_delay {delay}"
    paths = path_slacks(report_section(text, title, name), name)
    for slack, corner in paths:
        if corner not in corners:
            raise FlowError(f"{name}: path at corner '{corner}', not one of {', '.join(corners)}")
    return min(paths)


def timing_derates(text, name="final SDC"):
    derates = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] != ["set_timing_derate"]:
            continue
        if len(words) != 3 or words[1] not in ("-early", "-late"):
            raise FlowError(f"{name}: derate '{line.strip()}' is not a plain early or late one")
        try:
            derates[words[1][1:]] = float(words[2])
        except ValueError:
            raise FlowError(f"{name}: derate '{line.strip()}' has no factor") from None
    return derates


def worst_slack(metrics, report, delay, corners, name="final"):
    key = {"max": "finish__timing__setup__ws", "min": "finish__timing__hold__ws"}[delay]
    slack = metric(metrics, key, f"{name} metrics")
    path_slack, corner = worst_path(report, delay, corners, f"{name} report")
    if abs(slack - path_slack) > REPORT_RESOLUTION_NS:
        raise FlowError(f"{name}: {key} = {slack} but the worst {delay} path has {path_slack}")
    return slack, corner


# ---------------------------------------------------------------- flow

def flow_environment(work):
    environment = dict(os.environ)
    for needed in ("FLOW_HOME", "PDK_ROOT"):
        if not environment.get(needed):
            raise FlowError(f"{needed} is not set")
    environment.update(WORK_HOME=work, NUM_CORES=NUM_CORES, TMPDIR="/tmp")
    return environment


def run_flow(work):
    environment = flow_environment(work)
    for folder in FLOW_FOLDERS:
        shutil.rmtree(os.path.join(work, folder), ignore_errors=True)
    os.makedirs(work, exist_ok=True)

    log_path = os.path.join(work, "flow.log")
    command = ["make", "-f", os.path.join(environment["FLOW_HOME"], "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", "finish", "drc"]
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=work, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = read_text(log_path).splitlines()[-20:]
        raise FlowError("flow failed (exit %d), end of %s:\n%s"
                        % (result.returncode, log_path, "\n".join(tail)))


def figures(work, corners=("slow", "fast")):
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, VARIANT)
    reports = os.path.join(work, "reports", PLATFORM, DESIGN, VARIANT)
    results = os.path.join(work, "results", PLATFORM, DESIGN, VARIANT)

    route = read_metrics(read_text(os.path.join(logs, "5_2_route.json")), "5_2_route.json")
    final = read_metrics(read_text(os.path.join(logs, "6_report.json")), "6_report.json")
    report = read_text(os.path.join(reports, "6_finish.rpt"))
    markers = drc_markers(read_text(os.path.join(reports, "6_drc.lyrdb")), "6_drc.lyrdb")

    derates = timing_derates(read_text(os.path.join(results, "6_final.sdc")), "6_final.sdc")
    if derates != DERATES:
        raise FlowError(f"6_final.sdc: derates {derates}, expected {DERATES}")

    loaded = report_corners(report, "6_finish.rpt")
    if sorted(loaded) != sorted(corners):
        raise FlowError(f"6_finish.rpt: corners {', '.join(loaded) or 'none'}, "
                        f"expected {', '.join(corners)}")

    return {
        "drc_violations": route_violations(route, "5_2_route.json") + markers,
        "setup": worst_slack(final, report, "max", corners, "6_finish"),
        "hold": worst_slack(final, report, "min", corners, "6_finish"),
    }


def main():
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow")
    work = os.path.abspath(work)
    try:
        run_flow(work)
        result = figures(work)
    except FlowError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        return 1

    setup_slack, setup_corner = result["setup"]
    hold_slack, hold_corner = result["hold"]
    print(f"drc_violations = {result['drc_violations']}")
    print(f"setup_slack_ns = {setup_slack:.4f}")
    print(f"hold_slack_ns = {hold_slack:.4f}")
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
