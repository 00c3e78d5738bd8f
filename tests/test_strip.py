"""The strip model keeps its 0.2 nA leakage at every temperature of the corners."""

import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
STRIP_CURRENT = 0.2e-9

DECK = """strip leakage at {temp} C
.include {root}/bench/strip.spice
.model dfree d is=0.2n n=1 cjo=0
vpad pad 0 dc 0.8
xstrip pad sig 0 strip
* the same diode without the pinned temperature, to show that .temp took effect
vfree free 0 dc -0.8
dfree free 0 dfree
.temp {temp}
.control
op
let strip = -i(vpad)
let free = abs(i(vfree))
print strip free
.endc
.end
"""


def currents(temp, tmp_path):
    deck = tmp_path / f"strip_{temp}.spice"
    deck.write_text(DECK.format(root=ROOT, temp=temp))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60, cwd=tmp_path)
    found = dict(re.findall(r"^(strip|free) = (\S+)", run.stdout, re.M))
    if run.returncode or set(found) != {"strip", "free"}:
        raise AssertionError(f"ngspice gave no currents:\n{run.stdout}\n{run.stderr}")
    return float(found["strip"]), float(found["free"])


@pytest.mark.parametrize("temp", [0, 27, 70])
def test_strip_current_is_pinned(temp, tmp_path):
    strip, _ = currents(temp, tmp_path)
    assert strip == pytest.approx(STRIP_CURRENT, rel=0.05)


def test_temperature_reaches_a_free_diode(tmp_path):
    _, cold = currents(0, tmp_path)
    _, hot = currents(70, tmp_path)
    assert hot > 100 * cold
