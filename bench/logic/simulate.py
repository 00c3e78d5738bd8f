"""Icarus compile and run steps shared by the logic benches."""

import os
import pathlib
import re
import shutil
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
RTL = pathlib.Path("rtl/achrun_ctrl.sv")
NETLIST = pathlib.Path("build/ctrl/achrun_ctrl.v")

# Generous, since a run takes seconds; the testbenches limit themselves by clock count.
COMPILE_TIMEOUT = 300
RUN_TIMEOUT = 1800


class BenchError(Exception):
    pass


def work_dir():
    name = os.environ.get("SIGNOFF_DIR")
    if not name:
        raise BenchError("SIGNOFF_DIR is not set")
    path = pathlib.Path(name).resolve()
    path.mkdir(parents=True, exist_ok=True)
    return path


def need_file(path):
    if not pathlib.Path(path).is_file():
        raise BenchError(f"{path} is missing")
    return pathlib.Path(path)


def need_tool(name):
    found = shutil.which(name)
    if not found:
        raise BenchError(f"{name} is not on PATH")
    return found


def gate_sources(work):
    """The netlist, and the kit's cell models with their specify blocks removed."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    models = pathlib.Path(pdk) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    cells = need_file(models / "sg13g2_stdcell.v")
    primitives = need_file(models / "sg13g2_udp.v")
    netlist = need_file(NETLIST)
    if netlist.stat().st_mtime < need_file(RTL).stat().st_mtime:
        raise BenchError(f"{NETLIST} is older than {RTL}: run make ctrl")

    # The copy is made here rather than taken from build/ctrl, so that it
    # always follows the kit in use.
    functional = work / "sg13g2_stdcell_functional.v"
    run([sys.executable, "flow/functional_cells.py", str(cells), "-o", str(functional)],
        work / "functional_cells.log", COMPILE_TIMEOUT)
    return [netlist.resolve(), functional, primitives]


def run(command, log, timeout):
    """Run a command with its output in log; return the output."""
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        output = error.stdout or ""
        if isinstance(output, bytes):
            output = output.decode(errors="replace")
        log.write_text(output)
        raise BenchError(f"{command[0]} timed out after {timeout} s (log {log})")
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode} (log {log})")
    return result.stdout


def simulate(work, name, top, sources):
    """Compile sources with Icarus and run top; return the run's output."""
    iverilog = need_tool("iverilog")
    vvp = need_tool("vvp")
    for source in sources:
        need_file(source)
    image = work / f"{name}.vvp"
    run([iverilog, "-g2012", "-s", top, "-o", str(image)] + [str(s) for s in sources],
        work / f"{name}.compile.log", COMPILE_TIMEOUT)
    output = run([vvp, "-n", str(image)], work / f"{name}.log", RUN_TIMEOUT)
    if "$finish called" not in output:
        raise BenchError(f"{name} did not reach its $finish (log {work / f'{name}.log'})")
    return output


def figure(output, name, log_name):
    """The value of the one line 'name = N' in a run's output."""
    values = re.findall(rf"^{name} = (-?\d+)\s*$", output, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{log_name}: expected one line '{name} = N', found {len(values)}")
    return int(values[0])
