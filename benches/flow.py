import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from decimal import ROUND_FLOOR, Decimal
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# TOP AND SOURCES
# The prescaler instances kit cells and stays with the analog macro
TOP = "powtick_trim"
SOURCES = ["rtl/powtick_sync.sv", "rtl/powtick_counter.sv", "rtl/powtick_window.sv", "rtl/powtick_logic.sv",
           "rtl/powtick_search.sv", "rtl/powtick_trim.sv"]

CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
PLATFORM = "sky130hd"
VARIANT = "base"
MAX_CORES = 4
CORNERS = ("slow", "fast")
DERATES = {"early": 0.95, "late": 1.05}

RULE = re.compile(r"=+")
UNDERLINE = re.compile(r"-+")
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", re.M)
STARTPOINT = re.compile(r"^Startpoint:", re.M)
VIOLATION = re.compile(r"^\s*violation type:", re.M)
BOX = re.compile(r"^\s*bbox = ", re.M)
AGREEMENT_NS = 0.0051      # half the report's last digit, with rounding


class FlowError(Exception):
    pass


# REPORT PARSING

def sections(text):
    """{title: body} of an ORFS metrics report, whose sections open with a rule, a title and an underline."""
    lines = text.splitlines()
    found = {}
    for index in range(len(lines) - 2):
        if RULE.fullmatch(lines[index].strip()) and UNDERLINE.fullmatch(lines[index + 2].strip()):
            body = []
            for line in lines[index + 3:]:
                if RULE.fullmatch(line.strip()):
                    break
                body.append(line)
            found[lines[index + 1].strip()] = "\n".join(body)
    return found


def worst_slack(report, check):
    """Least slack in ns over the paths listed under report_checks -path_delay check (max or min)."""
    title = f"finish report_checks -path_delay {check}"
    body = sections(report).get(title)
    if body is None:
        raise FlowError(f"the report has no section '{title}'")

    slacks = []
    for match in SLACK.finditer(body):
        try:
            value = float(match.group(1))
        except ValueError:
            raise FlowError(f"unreadable slack '{match.group(1)}' under '{title}'") from None
        if (value < 0 and match.group(2) == "MET") or (value > 0 and match.group(2) == "VIOLATED"):
            raise FlowError(f"slack {value} marked {match.group(2)} under '{title}'")
        slacks.append(value)

    if not slacks:
        raise FlowError(f"no path with a slack under '{title}'")
    if len(slacks) != len(STARTPOINT.findall(body)):
        raise FlowError(f"{len(STARTPOINT.findall(body))} paths but {len(slacks)} slacks under '{title}'")
    return min(slacks)


def metric(metrics, key):
    """A number from an ORFS metrics JSON."""
    try:
        values = json.loads(metrics)
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable metrics: {error}") from None
    if not isinstance(values, dict) or key not in values:
        raise FlowError(f"the metrics hold no {key}")
    value = values[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{key} is not a finite number: {value!r}")
    return value


def checked_slack(report, metrics, check):
    """Worst slack at the metric's precision, once the path report agrees with it."""
    slack = worst_slack(report, check)
    key = "finish__timing__setup__ws" if check == "max" else "finish__timing__hold__ws"
    precise = metric(metrics, key)
    if abs(slack - precise) > AGREEMENT_NS:
        raise FlowError(f"path report gives {slack} ns but {key} is {precise} ns")
    return precise


def figure(value):
    """Slack in ns to 0.1 ps, rounded down so that a small miss never prints as zero."""
    return str(Decimal(repr(value)).quantize(Decimal("0.0001"), rounding=ROUND_FLOOR))


def route_violations(drc_report, metrics):
    """Violations in the detailed router's final DRC report, which must agree with its own metric."""
    count = len(VIOLATION.findall(drc_report))
    if count != len(BOX.findall(drc_report)):
        raise FlowError(f"{count} violations but {len(BOX.findall(drc_report))} boxes in the route DRC report")
    other = metric(metrics, "detailedroute__route__drc_errors")
    if count != other:
        raise FlowError(f"route DRC report lists {count} violations but the router counted {other}")
    return count


def check_final_settings(sdc, log):
    """The final constraints carry the derate, and the final timing read both corners' Liberty."""
    for side, factor in DERATES.items():
        found = re.findall(rf"^set_timing_derate -{side} (\S+)\s*$", sdc, re.M)
        try:
            values = [float(value) for value in found]
        except ValueError:
            raise FlowError(f"unreadable {side} derate in the final SDC: {found}") from None
        if values != [factor]:
            raise FlowError(f"final SDC sets the {side} derate to {found or 'nothing'}, not {factor}")
    for corner in CORNERS:
        if not re.search(rf"^read_liberty -corner {corner} \S+", log, re.M):
            raise FlowError(f"the final report read no Liberty for corner {corner}")


# FLOW

def folders():
    parts = (PLATFORM, TOP, VARIANT)
    return {kind: WORK.joinpath(kind, *parts) for kind in ("logs", "objects", "reports", "results")}


def run_flow(log_path):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME names no ORFS flow")
    missing = [path for path in SOURCES if not (ROOT / path).is_file()]
    if missing:
        raise FlowError("RTL not found: " + ", ".join(missing))

    for folder in folders().values():
        shutil.rmtree(folder, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)

    # Settings of an outer make would otherwise reach the flow's own make
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    cores = min(len(os.sched_getaffinity(0)), MAX_CORES)
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
               f"DESIGN_NAME={TOP}", "VERILOG_FILES=" + " ".join(str(ROOT / path) for path in SOURCES),
               f"NUM_CORES={cores}", "finish"]

    start = time.monotonic()
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT, env=env)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"stock flow on {TOP}: {(usage.ru_utime + usage.ru_stime) / 60:.1f} CPU-minutes, "
          f"{wall / 60:.1f} minutes wall, {cores} cores", file=sys.stderr)

    if result.returncode != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-25:]
        raise FlowError(f"make exited {result.returncode}, log {log_path}:\n" + "\n".join(tail))


def read_text(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def main():
    run_flow(WORK / f"{TOP}.log")
    where = folders()
    report = read_text(where["reports"] / "6_finish.rpt")
    final_metrics = read_text(where["logs"] / "6_report.json")
    check_final_settings(read_text(where["results"] / "6_1_fill.sdc"), read_text(where["logs"] / "6_report.log"))

    setup = checked_slack(report, final_metrics, "max")
    hold = checked_slack(report, final_metrics, "min")
    violations = route_violations(read_text(where["reports"] / "5_route_drc.rpt"),
                                  read_text(where["logs"] / "5_2_route.json"))

    print(f"setup_slack_ns = {figure(setup)}")
    print(f"hold_slack_ns = {figure(hold)}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
