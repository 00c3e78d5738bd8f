"""Error and noise model of the achrun conversion, from block figures at one corner."""

from dataclasses import dataclass

import numpy as np

from measure import ELECTRON, MeasureError

CLOCK = 25e-9
SYNC_CLOCKS = 2
FULL_COUNT = 255


@dataclass
class Blocks:
    """Block figures at one corner, in volts, seconds and coulombs."""

    pedestal: float            # held value at 0 fC, just after the hold instant
    gain: float                # held value's slope against charge at 0 fC (V/C)
    curvature: float           # its second-order term (V/C^2)
    droop: float               # hold-node droop rate with the sink steered away (V/s)
    gap: float                 # from the held sample to the sink's start (s)
    start_step: float          # hold-node jump as the sink is switched in (V)
    rundown_slope: float       # fall rate of the hold node while the sink runs (V/s)
    threshold: float           # comparator threshold at vth (V)
    comparator_offset: float   # trip point on the hold node less the threshold (V)
    comparator_delay: float    # from the trip point to the comparator's fall (s)
    enc: float                 # equivalent noise charge (electrons)


def held(blocks, charge):
    """Held value against charge: pedestal, gain and curvature."""
    return blocks.pedestal + blocks.gain * charge + blocks.curvature * charge ** 2


def start_level(blocks, charge):
    """Hold node as the sink starts: the held value less the droop over the gap, with the start step."""
    return held(blocks, charge) - blocks.droop * blocks.gap + blocks.start_step


def fall_level(blocks):
    """Hold node as the comparator falls, its delay after the node passes the trip point."""
    trip = blocks.threshold + blocks.comparator_offset
    return trip - blocks.rundown_slope * blocks.comparator_delay


def count_before_rounding(blocks, charge):
    """Clock periods from the sink's start to the synchronised fall of the comparator.

    The sink runs the hold node down at the run-down slope from its start level to the level at
    which the comparator falls, and the synchroniser adds two clocks.
    """
    fall = (start_level(blocks, charge) - fall_level(blocks)) / blocks.rundown_slope
    return fall / CLOCK + SYNC_CLOCKS


def code(blocks, charge):
    """Output code: whole clock periods, saturating at full count."""
    return np.minimum(np.floor(count_before_rounding(blocks, charge)), FULL_COUNT).astype(int)


def overflow(blocks, charge):
    """Overflow flag: the count reaches full count with the comparator still high."""
    return (np.floor(count_before_rounding(blocks, charge)) > FULL_COUNT).astype(int)


def code_noise(blocks):
    """RMS code noise, the ENC carried through the front end's gain and the run-down step."""
    step = blocks.rundown_slope * CLOCK
    return blocks.enc * ELECTRON * blocks.gain / step


def endpoint_deviation(charges, counts):
    """Deviation, in LSB, of each count from the straight line through the end points."""
    charges = np.asarray(charges, dtype=float)
    counts = np.asarray(counts, dtype=float)
    if charges.size < 3 or np.any(np.diff(charges) <= 0):
        raise MeasureError("INL needs three or more rising charges")
    line = counts[0] + (counts[-1] - counts[0]) * (charges - charges[0]) / (charges[-1] - charges[0])
    return counts - line


def inl(charges, counts):
    """Worst deviation, in LSB, from the straight line through the end points.

    Returns the signed deviation of largest size and the charge where it lies.
    """
    deviation = endpoint_deviation(charges, counts)
    worst = int(np.argmax(np.abs(deviation)))
    return float(deviation[worst]), float(np.asarray(charges, dtype=float)[worst])


def fit_held(charges, values):
    """Pedestal, gain and curvature: a quadratic through the held values by least squares."""
    charges = np.asarray(charges, dtype=float)
    values = np.asarray(values, dtype=float)
    if charges.size < 3:
        raise MeasureError("a curvature needs three or more charges")
    curvature, gain, pedestal = np.polyfit(charges, values, 2)
    residual = float(np.max(np.abs(values - (pedestal + gain * charges + curvature * charges ** 2))))
    return pedestal, gain, curvature, residual
