"""Route violations and worst slack of the trim controller on the stock OpenROAD flow."""

import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STAGE_PATH = "ihp-sg13g2/trim_controller/base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DERATES = {"early": 0.95, "late": 1.05}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
POINT = rf"\(\s*{NUMBER},\s*{NUMBER}\s*\)"

# the corner report rounds to 0.1 ps, the metrics do not
AGREEMENT_NS = 1e-3


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def read_metrics(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None


def metric(metrics, name, source):
    value = metrics.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{source} has no number for {name}")
    return value


def route_violations(report, metrics):
    """Violations listed in the detailed router's DRC report, which must agree with its metric."""
    count = 0
    boxes = 0
    for number, line in enumerate(report.splitlines(), 1):
        if not line.strip():
            continue
        if re.fullmatch(r"violation type: \S.*", line):
            count += 1
        elif re.fullmatch(r"\s+srcs:.*", line):
            pass
        elif re.fullmatch(rf"\s+bbox = {POINT} - {POINT} on Layer \S+", line):
            boxes += 1
        else:
            raise FlowError(f"DRC report line {number} not understood: {line!r}")
    if boxes != count:
        raise FlowError(f"DRC report lists {count} violations but {boxes} boxes")

    counted = metric(metrics, "detailedroute__route__drc_errors", "route metrics")
    if counted != count:
        raise FlowError(f"DRC report lists {count} violations, the route metrics {counted}")
    return count


def corner_slacks(report):
    """{(corner, check): slack in ns} from the per-corner report written after the final report."""
    slacks = {}
    for number, line in enumerate(report.splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(rf"(\w+) (\w+) ({NUMBER})", line.strip())
        if not match:
            raise FlowError(f"corner report line {number} not understood: {line!r}")
        corner, check, value = match.groups()
        if check not in CHECKS:
            raise FlowError(f"corner report line {number} has an unknown check {check!r}")
        if (corner, check) in slacks:
            raise FlowError(f"corner report gives {corner} {check} twice")
        slacks[corner, check] = float(value)

    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"corner report lacks {', '.join(missing)}")
    return slacks


def worst_slack(slacks, check, metrics):
    """The lower slack of the slow and fast corners, checked against the final report's own metric."""
    worst = min(slacks[corner, check] for corner in CORNERS)
    overall = metric(metrics, f"finish__timing__{check}__ws", "final report metrics")
    if abs(overall - worst) > AGREEMENT_NS:
        raise FlowError(f"worst {check} slack {worst} ns over the corners, but {overall} ns in the final report")
    return worst


def check_derates(sdc):
    """The SDC that the final report read must carry the 5 % derate, early and late."""
    found = {}
    for line in sdc.splitlines():
        if line.lstrip().startswith("set_timing_derate"):
            match = re.fullmatch(rf"set_timing_derate -(early|late) ({NUMBER})", line.strip())
            if not match:
                raise FlowError(f"derate not understood: {line.strip()!r}")
            found[match.group(1)] = float(match.group(2))
    for side, factor in DERATES.items():
        if side not in found:
            raise FlowError(f"the final SDC has no {side} derate")
        if abs(found[side] - factor) > 1e-6:
            raise FlowError(f"the final SDC derates {side} by {found[side]}, not {factor}")


def final_sdc(log):
    """The SDC that the final report's session read, from its log."""
    if "[ERROR" in log:
        raise FlowError("the final report's log has an error")
    paths = re.findall(r"^read_sdc (\S+)$", log, re.MULTILINE)
    if len(paths) != 1:
        raise FlowError(f"the final report's log names {len(paths)} SDC files")
    return paths[0]


def figures(work):
    reports = work / "reports" / STAGE_PATH
    logs = work / "logs" / STAGE_PATH

    violations = route_violations(read_text(reports / "5_route_drc.rpt"), read_metrics(logs / "5_2_route.json"))

    log = read_text(logs / "6_report.log")
    check_derates(read_text(final_sdc(log)))

    metrics = read_metrics(logs / "6_report.json")
    slacks = corner_slacks(read_text(reports / "6_corner_slack.rpt"))
    return {
        "route_violations": violations,
        "setup_slack_ns": worst_slack(slacks, "setup", metrics),
        "hold_slack_ns": worst_slack(slacks, "hold", metrics),
    }


def run_flow(folder):
    """Runs flow/run.sh afresh in folder/orfs and returns the CPU seconds it took."""
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    folder.mkdir(parents=True, exist_ok=True)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "flow.log", "w") as log:
        result = subprocess.run(["bash", str(ROOT / "flow/run.sh"), str(work)], cwd=ROOT,
                                stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode:
        raise FlowError(f"flow/run.sh exited with {result.returncode}, see {folder / 'flow.log'}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    try:
        seconds = run_flow(folder)
        found = figures(folder / "orfs")
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {found['route_violations']}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"cpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
