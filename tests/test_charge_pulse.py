"""Every charge source of the decks delivers the charge that it names."""

import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402

SHARED = ROOT / "bench" / "charge.spice"
TOLERANCE = 0.005
TIME_FUNCTION = re.compile(r"\b(pwl|pulse|exp|sin|sffm|am)\s*\(", re.I)

# Decks that hold charge sources of their own; the others take the one in bench/channel.spice.
DECKS = [
    "bench/channel.spice", "bench/enc.spice", "bench/enc_breakdown.spice", "bench/overrange.spice",
    "bench/overrange_recovery.spice", "bench/peaking.spice", "bench/recovery.spice", "bench/tail.spice",
    "bench/train.spice", "bench/transfer.spice", "model/decks/held.spice", "model/decks/noise.spice",
]

# The decks' time parameters are shortened so that every source's first pulse falls inside 30 us.
DECK = """charge delivered by one source line
.include {shared}
.param qin=8f tq=1u tperiod=4u spacing=4u
vsig sig 0 dc 0
vstated stated 0 dc {stated}
{line}
.control
set wr_singlescale
set wr_vecnames
tran 1n 30u 0 1n
wrdata charge.data vsig#branch v(stated)
.endc
.end
"""


def charge_sources(deck):
    """Current sources with a time function onto the strip's signal node, and shared charge pulses, at the
    deck's top level."""
    lines, nested, source = [], False, False
    for line in deck.read_text().splitlines():
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+") and source:
            raise AssertionError(f"{deck}: a source line continues, which this test does not read")
        source = False
        if words[0] in (".control", ".subckt"):
            nested = True
        elif words[0] in (".endc", ".ends"):
            nested = False
        elif nested:
            continue
        elif (words[0].startswith("i") and "sig" in words[1:3] and TIME_FUNCTION.search(line)) \
                or "charge_pulse" in words[1:]:
            lines.append(line.strip())
            source = True
    return lines


def stated_charge(line):
    """The charge that a source line names: its charge= parameter, or qin."""
    named = re.search(r"\bcharge=(\S+)", line)
    if named:
        return named.group(1)
    if re.search(r"\bqin\b", line):
        return "{qin}"
    raise AssertionError(f"{line!r} names no charge")


def first_pulse_ratio(path):
    """Charge of the first pulse drawn out of the signal node, over the charge that the line names."""
    wave = measure.read_wrdata(path, ["vsig#branch", "v(stated)"])
    time, current, stated = wave["time"], wave["vsig#branch"], wave["v(stated)"][0]
    flowing = np.flatnonzero(current != 0)
    if not flowing.size or stated == 0:
        raise AssertionError(f"{path}: no pulse, or no charge named")
    start = max(flowing[0] - 1, 0)
    idle = np.flatnonzero(current[flowing[0]:] == 0)
    if not idle.size:
        raise AssertionError(f"{path}: the first pulse does not end inside the run")
    end = flowing[0] + idle[0]
    charge = np.trapezoid(current[start:end + 1], time[start:end + 1])
    return -charge / stated


def delivered(line, tmp_path, stated=None):
    deck = tmp_path / "charge.spice"
    deck.write_text(DECK.format(shared=SHARED, stated=stated or stated_charge(line), line=line))
    run = subprocess.run(["ngspice", "-b", deck.name], capture_output=True, text=True, timeout=60, cwd=tmp_path)
    if run.returncode or re.search(r"\berror\b", run.stdout + run.stderr, re.I):
        raise AssertionError(f"ngspice failed on {line!r}:\n{run.stdout}\n{run.stderr}")
    return first_pulse_ratio(tmp_path / "charge.data")


def test_integral_of_known_pulses(tmp_path):
    exact = "iq sig 0 pwl(0 0 {tq} 0 {tq+1n} {qin/21n} {tq+21n} {qin/21n} {tq+22n} 0)"
    long = "iq sig 0 pwl(0 0 {tq} 0 {tq+1n} {qin/20n} {tq+21n} {qin/20n} {tq+22n} 0)"
    late = "iq sig 0 pulse(0 {4f/21n} {tq+2*spacing} 1n 1n 20n {spacing})"
    reversed_source = "iq 0 sig pwl(0 0 {tq} 0 {tq+1n} {qin/21n} {tq+21n} {qin/21n} {tq+22n} 0)"
    assert delivered(exact, tmp_path) == pytest.approx(1.0, abs=1e-4)
    assert delivered(long, tmp_path) == pytest.approx(1.05, abs=1e-4)
    assert delivered(late, tmp_path, stated="4f") == pytest.approx(1.0, abs=1e-4)
    assert delivered(reversed_source, tmp_path) == pytest.approx(-1.0, abs=1e-4)


def test_source_without_a_charge_fails():
    with pytest.raises(AssertionError, match="names no charge"):
        stated_charge("iq2 sig 0 pwl(0 0 {tq} 0 {tq+1n} {2f/20n} {tq+21n} {2f/20n} {tq+22n} 0)")


def test_unreadable_source_fails(tmp_path):
    with pytest.raises(AssertionError, match="ngspice failed"):
        delivered("iq sig 0 pwl(0 0 {tq} 0 {tq+1n} {qin/", tmp_path)


@pytest.mark.parametrize("name", DECKS)
def test_deck_delivers_its_charge(name, tmp_path):
    lines = charge_sources(ROOT / name)
    assert lines, f"{name} holds no charge source"
    ratios = [delivered(line, tmp_path) for line in lines]
    assert ratios == pytest.approx([1.0] * len(lines), abs=TOLERANCE)


def test_every_charge_source_is_listed():
    decks = sorted(path.relative_to(ROOT).as_posix()
                   for folder in ("bench", "model/decks") for path in (ROOT / folder).glob("*.spice")
                   if charge_sources(path))
    assert decks == sorted(DECKS)
