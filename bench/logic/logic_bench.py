#!/usr/bin/env python3
"""Self-checking testbench of achrun_ctrl on the RTL and on the gate netlist."""

import sys

# Nothing may be written into the repository, not even a bytecode cache.
sys.dont_write_bytecode = True

import simulate  # noqa: E402
from simulate import HERE, BenchError

TOP = "achrun_ctrl_tb"
BENCH = [HERE / "achrun_ctrl_tb.sv", HERE / "achrun_ctrl_model.sv"]


def main():
    work = simulate.work_dir()
    designs = {
        "rtl": [simulate.need_file(simulate.RTL).resolve()],
        "gates": simulate.gate_sources(work),
    }

    total = 0
    for name, design in designs.items():
        # The testbench sets the timescale, so it goes ahead of the netlist.
        output = simulate.simulate(work, name, TOP, BENCH + design)
        reports = [line for line in output.splitlines() if line.startswith(("FAIL", "error"))]
        for line in reports[:10]:
            print(f"{name}: {line}")
        if len(reports) > 10:
            print(f"{name}: more in {work / (name + '.log')}")
        failures = simulate.figure(output, "failures", name)
        checks = simulate.figure(output, "checks", name)
        clocks = simulate.figure(output, "clocks", name)
        print(f"clocks_{name} = {clocks}")
        print(f"checks_{name} = {checks}")
        print(f"failures_{name} = {failures}")
        total += failures

    print(f"failures = {total}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"logic_bench: {error}")
