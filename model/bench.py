"""achrun model bench: block simulations at one corner, the model, and the channel at 8 fC."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import achrun_model as model
import measure

ROOT = Path.cwd()
DECKS = Path(__file__).resolve().parent / "decks"
CHARGES_FC = [0, 4, 8, 12, 16]
CHARGE_TIME = 0.61e-6
HELD_READ = 1.62e-6
RUNDOWN_START = 1.65e-6
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def fail(message):
    print(f"Error: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    try:
        return {
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "stdcell": Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        }
    except KeyError as missing:
        fail(f"{missing} is not set")


# Deck runs

def run_deck(env, name, params=None):
    """Write a deck from model/decks into the run folder, run it, and return its printed figures."""
    template = (DECKS / f"{name}.spice").read_text()
    ctrl = env["dir"] / "ctrl_cosim.spice"
    text = template
    for token, value in {
        "@HEADER@": env["header"],
        "@NETLIST@": env["netlist"],
        "@STDCELL@": str(env["stdcell"]),
        "@BENCH@": str(ROOT / "bench"),
        "@CELLS@": str(ROOT / "cells"),
        "@CTRL@": str(ctrl),
    }.items():
        text = text.replace(token, value)
    for key, value in (params or {}).items():
        text, count = re.subn(rf"(\.param .*?\b{key}=)\S+", rf"\g<1>{value}", text)
        if count != 1:
            fail(f"{name}.spice has no parameter {key}")
    if "@CTRL@" in template:
        # ngspice lowercases the co-simulation's path, so the logic is linked into the run
        # folder under a lowercase name.
        built = ROOT / "build" / "ctrl" / "achrun_ctrl.vvp"
        if not built.is_file():
            fail(f"{built} is missing: run make ctrl")
        logic = env["dir"] / "achrun_ctrl.vvp"
        if not logic.exists():
            logic.symlink_to(built)
        cosim = (ROOT / "bench" / "ctrl_cosim.spice").read_text()
        linked = cosim.replace("$ROOT/build/ctrl/achrun_ctrl.vvp", "./achrun_ctrl.vvp")
        if linked == cosim:
            fail("bench/ctrl_cosim.spice no longer names $ROOT/build/ctrl/achrun_ctrl.vvp")
        ctrl.write_text(linked)
    deck = env["dir"] / f"{name}.spice"
    deck.write_text(text)

    result = subprocess.run(["ngspice", "-b", deck.name], cwd=env["dir"], capture_output=True, text=True,
                            timeout=3600)
    log = env["dir"] / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    errors = [line for line in result.stdout.splitlines() + result.stderr.splitlines()
              if re.search(r"\berror\b|aborted|too small|failed|unable to open|mismatched", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        fail(f"{name}.spice: exit {result.returncode}, {errors[:3]}; see {log}")

    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                fail(f"{name}.spice printed {line.strip()!r}")
    return figures


def need(figures, name, deck):
    if name not in figures:
        fail(f"{deck}.spice printed no {name}")
    return figures[name]


# Blocks

def front_end(env):
    figures = run_deck(env, "held")
    pulse = measure.read_wrdata(env["dir"] / "pulse.data", ["v(hold)"])
    tpeak, _ = measure.peaking_time(pulse["time"], pulse["v(hold)"], CHARGE_TIME)
    held = [need(figures, f"hold_start_{charge}fc_v", "held") for charge in CHARGES_FC]
    return tpeak, held


def comparator(env):
    run_deck(env, "comparator")
    trip = measure.read_wrdata(env["dir"] / "trip.data", ["v(cmp)", "v(vth)"])
    hold = trip["v-sweep"]
    point = measure.crossing_time(hold, trip["v(cmp)"], env["vdd"] / 2, falling=False)
    threshold = float(np.interp(point, hold, trip["v(vth)"]))
    return threshold, point - threshold


def rundown(env, start_level, trip_point):
    figures = run_deck(env, "rundown", {"vstart": f"{start_level:.4f}"})
    wave = measure.read_wrdata(env["dir"] / "rundown.data", ["v(hold)", "v(cmp)"])
    time, hold = wave["time"], wave["v(hold)"]
    before = float(np.interp(RUNDOWN_START - 1e-9, time, hold))
    reach = measure.crossing_time(time, hold, trip_point + 0.02, falling=True, start=RUNDOWN_START)
    fit_start = RUNDOWN_START + 0.1e-6
    slope, at_fit_start, residual = measure.line_fit(time, hold, fit_start, reach)
    at_start = at_fit_start - slope * (fit_start - RUNDOWN_START)
    crossing = measure.crossing_time(time, hold, trip_point, falling=True, start=RUNDOWN_START)
    fall = measure.crossing_time(time, wave["v(cmp)"], env["vdd"] / 2, falling=True, start=RUNDOWN_START)
    droop = need(figures, "droop_v_per_us", "rundown") * 1e6
    return {
        "slope": -slope,
        "start_step": at_start - before,
        "residual": residual,
        "delay": fall - crossing,
        "droop": droop,
    }


def noise(env):
    run_deck(env, "noise")
    spectrum = measure.read_wrdata(env["dir"] / "noise.data", ["onoise_spectrum"])
    rms = measure.integrated_noise(spectrum["frequency"], spectrum["onoise_spectrum"])
    pulse = measure.read_wrdata(env["dir"] / "gain.data", ["v(hold)"])
    _, height = measure.peaking_time(pulse["time"], pulse["v(hold)"], CHARGE_TIME)
    electrons = 4e-15 / measure.ELECTRON
    return measure.enc_electrons(rms, height / electrons)


def channel(env):
    """The channel converting 8 fC: its code, and its run-down as the model describes one."""
    run_deck(env, "channel")
    names = [f"v(code{bit})" for bit in range(8)] + ["v(ovf)", "v(done)", "v(xchan.hold)", "v(xchan.rd_en)",
                                                     "v(xchan.cmp)"]
    wave = measure.read_wrdata(env["dir"] / "channel.data", names)
    bits = [wave[f"v(code{bit})"] for bit in range(8)]
    code = measure.code_from_bits(wave["time"], bits, wave["v(done)"], env["vdd"])

    duration, start_level, fall_level, slope = measure.rundown_edges(
        wave["time"], wave["v(xchan.hold)"], wave["v(xchan.rd_en)"], wave["v(xchan.cmp)"], env["vdd"],
        after=CHARGE_TIME)
    return {
        "code": code,
        "count": duration / model.CLOCK + model.SYNC_CLOCKS,
        "start_level": start_level,
        "fall_level": fall_level,
        "slope": slope,
    }


# Model and figures

def main():
    env = environment()
    if not os.environ.get("SPICE_USERINIT_DIR"):
        fail("SPICE_USERINIT_DIR is not set, so ngspice would run without the kit's device models")

    tpeak, held_values = front_end(env)
    charges = np.array(CHARGES_FC) * 1e-15
    pedestal, gain, curvature, fit_residual = model.fit_held(charges, held_values)
    threshold, offset = comparator(env)
    run = rundown(env, held_values[-1] + 0.03, threshold + offset)
    enc = noise(env)

    blocks = model.Blocks(
        pedestal=pedestal, gain=gain, curvature=curvature,
        droop=run["droop"], gap=RUNDOWN_START - HELD_READ,
        start_step=run["start_step"], rundown_slope=run["slope"],
        threshold=threshold, comparator_offset=offset, comparator_delay=run["delay"],
        enc=enc)
    sweep = np.arange(0, 16.001, 0.25) * 1e-15
    counts = model.count_before_rounding(blocks, sweep)
    codes = model.code(blocks, sweep)
    inl, inl_charge = model.inl(sweep, counts)
    code_8fc = int(model.code(blocks, 8e-15))
    count_8fc = float(model.count_before_rounding(blocks, 8e-15))

    transistors = channel(env)

    np.savetxt(env["dir"] / "transfer.txt", np.column_stack([sweep * 1e15, counts, codes]),
               header="charge_fc count_before_rounding code", fmt="%.6g")
    lsb = blocks.rundown_slope * model.CLOCK
    figures = {
        "tpeak_us": tpeak * 1e6,
        "held_gain_mv_per_fc": gain * 1e-15 * 1e3,
        "held_curvature_lsb": curvature * (8e-15) ** 2 / lsb,
        "held_fit_residual_mv": fit_residual * 1e3,
        "comparator_offset_mv": offset * 1e3,
        "comparator_delay_ns": blocks.comparator_delay * 1e9,
        "rundown_lsb_mv": lsb * 1e3,
        "rundown_start_step_mv": blocks.start_step * 1e3,
        "rundown_residual_mv": run["residual"] * 1e3,
        "droop_lsb_per_us": blocks.droop * 1e-6 / lsb,
        "enc_e": enc,
        "code_noise_lsb": model.code_noise(blocks),
        "pedestal_codes": int(codes[0]),
        "code_8fc": code_8fc,
        "span_16fc_codes": int(codes[-1] - codes[0]),
        "overflow_16fc": int(model.overflow(blocks, 16e-15)),
        "inl_lsb": abs(inl),
        "inl_at_fc": inl_charge * 1e15,
        "transistor_code_8fc": transistors["code"],
        "agreement_8fc_lsb": abs(code_8fc - transistors["code"]),
        "count_8fc": count_8fc,
        "transistor_count_8fc": transistors["count"],
        "count_error_8fc_lsb": count_8fc - transistors["count"],
        "start_error_8fc_lsb": (float(model.start_level(blocks, 8e-15)) - transistors["start_level"]) / lsb,
        "fall_error_8fc_lsb": (model.fall_level(blocks) - transistors["fall_level"]) / lsb,
        "slope_error_pct": (blocks.rundown_slope / transistors["slope"] - 1) * 100,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        fail(str(error))
    except subprocess.TimeoutExpired as error:
        fail(f"{error.cmd} ran past {error.timeout} s")
