#!/usr/bin/env python3
"""Bench logic_flow: achrun_ctrl through ORFS to a routed layout, then its slack at the slow and fast corners."""

import json
import math
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "achrun_ctrl"
PLATFORM = "ihp-sg13g2"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
FLOW_TIMEOUT_S = 3600
SLACK_TIMEOUT_S = 600
FLOW_CORES = 2
CHECKS = ("setup", "hold", "recovery", "removal")


class Failed(Exception):
    pass


def run(command, log, timeout, env=None):
    """Run a command with its output in log; a non-zero exit or a time-out raises Failed."""
    with open(log, "w") as out:
        process = subprocess.Popen(command, stdout=out, stderr=subprocess.STDOUT, env=env,
                                   cwd=ROOT, start_new_session=True)
        try:
            code = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise Failed(f"{command[0]} ran past {timeout} s (log: {log})")
    if code != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(keepends=True)[-30:])
        raise Failed(f"{' '.join(map(str, command))} exited with {code} (log: {log})\n{tail}")


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise Failed(f"missing {what} {path}")
    return path.read_text(errors="replace")


def metrics(path, keys):
    try:
        data = json.loads(read_text(path, "metrics file"))
    except json.JSONDecodeError as error:
        raise Failed(f"{path} is not JSON: {error}")
    if not isinstance(data, dict):
        raise Failed(f"{path} holds no table of metrics")
    missing = [key for key in keys if not isinstance(data.get(key), (int, float))]
    if missing:
        raise Failed(f"{path} has no number for {', '.join(missing)}")
    return [data[key] for key in keys]


# Routing

def last_violation_count(text, source):
    """The router's count after its last iteration."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", text)
    if not counts:
        raise Failed(f"no violation count in {source}")
    return int(counts[-1])


def route_violations(metrics_path, log_path):
    # The metrics file and the router's own last count must agree.
    (from_json,) = metrics(metrics_path, ["detailedroute__route__drc_errors"])
    from_log = last_violation_count(read_text(log_path, "router log"), log_path)
    if from_log != from_json:
        raise Failed(f"{log_path} ends with {from_log} violations, {metrics_path} says {from_json}")
    return from_log


# Timing

def corner_slacks(text, corner, source):
    """Worst slack of each check at one corner, from the 'slack CORNER CHECK VALUE' lines of slack.tcl.

    Every check must be there once with a number. A check with no timed path reads 'none' and
    fails too, because the SDC gives rst_n recovery and removal checks as well as setup and hold.
    """
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) < 2 or words[0] != "slack" or words[1] != corner:
            continue
        if len(words) != 4 or words[2] not in CHECKS:
            raise Failed(f"unparsed line in {source}: {line.strip()!r}")
        check, value = words[2], words[3]
        if check in found:
            raise Failed(f"two {check} lines for the {corner} corner in {source}")
        if value == "none":
            raise Failed(f"no {check} path was timed at the {corner} corner ({source})")
        try:
            found[check] = float(value)
        except ValueError:
            raise Failed(f"unparsed slack in {source}: {line.strip()!r}")
        if not math.isfinite(found[check]):
            raise Failed(f"{check} slack {value} in {source}")
    for check in CHECKS:
        if check not in found:
            raise Failed(f"no {check} line for the {corner} corner in {source}")
    return found


def worst_slack(slacks):
    """The check with the least slack, and that slack."""
    if not slacks:
        raise Failed("no slack to take the worst of")
    check = min(slacks, key=slacks.get)
    return check, slacks[check]


def corner_slack(corner, results, platform_dir, work):
    env = dict(os.environ,
               SLACK_CORNER=corner,
               SLACK_LIBERTY=str(platform_dir / "lib" / LIBERTY[corner]),
               SLACK_ODB=str(results / "6_final.odb"),
               SLACK_SPEF=str(results / "6_final.spef"),
               SLACK_SDC=str(FLOW / f"{DESIGN}.sdc"))
    log = work / f"slack_{corner}.log"
    run(["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW / "slack.tcl")], log,
        SLACK_TIMEOUT_S, env)
    return corner_slacks(read_text(log, "timing log"), corner, log)


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise Failed("SIGNOFF_DIR is not set")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise Failed(f"{name} is not set")
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work.mkdir(parents=True, exist_ok=True)
    out = work / "orfs"
    platform_dir = Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM
    results = out / "results" / PLATFORM / DESIGN / "base"
    logs = out / "logs" / PLATFORM / DESIGN / "base"
    start = time.monotonic()

    # Flow
    # make trusts the files of an earlier run, so every run starts from an empty folder.
    if out.exists():
        shutil.rmtree(out)
    env = dict(os.environ, NUM_CORES=str(FLOW_CORES))
    run(["bash", str(FLOW / "orfs.sh"), str(out)], work / "flow.log", FLOW_TIMEOUT_S, env)
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise Failed(f"the flow left no {results / name}")

    # Timing, one corner at a time
    slacks = {corner: corner_slack(corner, results, platform_dir, work) for corner in LIBERTY}

    # Routing and area
    violations = route_violations(logs / "5_2_route.json", logs / "5_2_route.log")
    die, core, cells = metrics(logs / "6_report.json", [
        "finish__design__die__area",
        "finish__design__core__area",
        "finish__design__instance__area__stdcell",
    ])

    print(f"route_violations = {violations}")
    for corner, found in slacks.items():
        for check, value in found.items():
            print(f"{check}_slack_{corner}_ns = {value:.4f}")
        print(f"slack_{corner}_ns = {worst_slack(found)[1]:.4f}")
    print(f"area_um2 = {die:.1f}")
    print(f"die_area_um2 = {die:.1f}")
    print(f"core_area_um2 = {core:.1f}")
    print(f"cell_area_um2 = {cells:.1f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    wall = time.monotonic() - start
    summary = f"logic_flow: {cpu:.1f} s CPU, {wall:.1f} s wall\n"
    (work / "cpu_time.txt").write_text(summary)
    sys.stderr.write(summary)


if __name__ == "__main__":
    try:
        main()
    except Failed as error:
        sys.stderr.write(f"logic_flow: {error}\n")
        sys.exit(1)
