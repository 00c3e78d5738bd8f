#!/usr/bin/env python3
"""Bench logic_flow: achrun_ctrl through ORFS to a routed layout, then its slack at the slow and fast corners."""

import json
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


def metrics(path, keys):
    if not path.is_file():
        raise Failed(f"missing metrics file {path}")
    data = json.loads(path.read_text())
    missing = [key for key in keys if not isinstance(data.get(key), (int, float))]
    if missing:
        raise Failed(f"{path} has no number for {', '.join(missing)}")
    return [data[key] for key in keys]


def route_violations(logs):
    # The metrics file and the router's own last count must agree.
    (from_json,) = metrics(logs / "5_2_route.json", ["detailedroute__route__drc_errors"])
    log = logs / "5_2_route.log"
    if not log.is_file():
        raise Failed(f"missing router log {log}")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", log.read_text())
    if not counts:
        raise Failed(f"no violation count in {log}")
    if int(counts[-1]) != from_json:
        raise Failed(f"{log} ends with {counts[-1]} violations, its metrics file says {from_json}")
    return int(from_json)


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

    found = {}
    for line in log.read_text().splitlines():
        match = re.fullmatch(r"slack (\w+) (\w+) (\S+)", line.strip())
        if match and match.group(1) == corner:
            found[match.group(2)] = match.group(3)
    for check in ("setup", "hold", "recovery", "removal"):
        if check not in found:
            raise Failed(f"no {check} line in {log}")
    for check in ("setup", "hold"):
        if found[check] == "none":
            raise Failed(f"no {check} path was timed at the {corner} corner ({log})")
    try:
        slacks = {check: float(value) for check, value in found.items() if value != "none"}
    except ValueError as error:
        raise Failed(f"unparsed slack in {log}: {error}")
    return slacks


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
    violations = route_violations(logs)
    die, core, cells = metrics(logs / "6_report.json", [
        "finish__design__die__area",
        "finish__design__core__area",
        "finish__design__instance__area__stdcell",
    ])

    print(f"route_violations = {violations}")
    for corner, found in slacks.items():
        for check, value in found.items():
            print(f"{check}_slack_{corner}_ns = {value:.4f}")
        print(f"slack_{corner}_ns = {min(found.values()):.4f}")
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
