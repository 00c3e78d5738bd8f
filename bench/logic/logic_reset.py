#!/usr/bin/env python3
"""Reset test of the achrun_ctrl gate netlist in Icarus, flip-flops starting unknown."""

import sys

# Nothing may be written into the repository, not even a bytecode cache.
sys.dont_write_bytecode = True

import simulate  # noqa: E402
from simulate import HERE, BenchError

TOP = "achrun_ctrl_reset_tb"


def main():
    work = simulate.work_dir()
    sources = [HERE / "achrun_ctrl_reset_tb.sv"] + simulate.gate_sources(work)
    output = simulate.simulate(work, "reset", TOP, sources)
    reports = [line for line in output.splitlines() if line.startswith("case")]
    for line in reports[:12]:
        print(line)
    if len(reports) > 12:
        print(f"more in {work / 'reset.log'}")

    before = simulate.figure(output, "unknown_before_reset", "reset")
    outputs = simulate.figure(output, "outputs_before_reset", "reset")
    unknown = simulate.figure(output, "unknown_outputs", "reset")
    checks = simulate.figure(output, "checks", "reset")

    # The checks can only see a missing reset if the netlist starts unknown.
    print(f"unknown_before_reset = {before}")
    if before != outputs:
        raise BenchError(f"only {before} of {outputs} output bits were unknown before reset, "
                         "so the cell models do not start unknown and the test cannot see X")
    if checks == 0:
        raise BenchError("no check was made")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"logic_reset: {error}")
