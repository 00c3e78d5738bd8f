"""Measurements on ngspice waveforms for the achrun model: peaking time, code and ENC."""

import math
from pathlib import Path

import numpy as np

ELECTRON = 1.602176634e-19


class MeasureError(ValueError):
    pass


def finite(name, *arrays):
    """The arrays as floats; a value that is NaN or infinite is an error."""
    converted = [np.asarray(array, dtype=float) for array in arrays]
    for array in converted:
        if not np.all(np.isfinite(array)):
            raise MeasureError(f"{name}: a value that is not a finite number")
    return converted


# Waveform files

def read_wrdata(path, names):
    """Columns of a file from ngspice's wrdata with wr_singlescale and wr_vecnames set.

    The header must name exactly the scale and then `names`, in that order, and every value must
    be a finite number on a scale that rises.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two samples")
    header = lines[0]
    if [name.lower() for name in header[1:]] != [name.lower() for name in names]:
        raise MeasureError(f"{path}: columns {header[1:]}, expected {list(names)}")
    try:
        data = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value that is not a number")
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: the scale {header[0]} does not rise")
    columns = {header[0].lower(): scale}
    for index, name in enumerate(names, start=1):
        columns[name.lower()] = data[:, index]
    return columns


# Crossings and lines

def crossing_time(time, value, level, falling, start=None):
    """First time after `start` at which `value` passes `level` in the given sense, interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if falling:
        value = -value
    begin = 0 if start is None else int(np.searchsorted(time, start))
    rising = np.nonzero((value[begin:-1] < 0) & (value[begin + 1:] >= 0))[0]
    if rising.size == 0:
        sense = "falling" if falling else "rising"
        raise MeasureError(f"no {sense} crossing of {level:g}")
    index = begin + rising[0]
    share = -value[index] / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def line_fit(time, value, start, stop):
    """Straight line through the samples from start to stop: slope, value at start, worst residual."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"fewer than 10 samples from {start:g} to {stop:g}")
    slope, offset = np.polyfit(time[inside] - start, value[inside], 1)
    residual = value[inside] - (offset + slope * (time[inside] - start))
    return slope, offset, float(np.max(np.abs(residual)))


# Peaking time

def peaking_time(time, value, charge_time, window=3e-6):
    """Time from the charge's arrival to the top of a positive shaped pulse.

    The baseline is the last sample before the charge. The top is found within `window` and refined
    by a parabola through the highest sample and its neighbours.
    """
    time, value = finite("peaking time", time, value)
    if time.shape != value.shape:
        raise MeasureError("peaking time: time and value differ in length")
    before = np.nonzero(time < charge_time)[0]
    if before.size == 0:
        raise MeasureError("no sample before the charge")
    baseline = value[before[-1]]
    inside = np.nonzero((time >= charge_time) & (time <= charge_time + window))[0]
    if inside.size < 3:
        raise MeasureError("fewer than three samples after the charge")
    top = inside[np.argmax(value[inside])]
    height = value[top] - baseline
    dip = baseline - np.min(value[inside])
    if height <= 0 or dip > height:
        raise MeasureError("the pulse does not rise from its baseline")
    if top == inside[0] or top == inside[-1]:
        raise MeasureError("the pulse has no top inside the window")

    # vertex of the parabola through three samples
    t0, t1, t2 = time[top - 1:top + 2]
    v0, v1, v2 = value[top - 1:top + 2]
    denominator = (t0 - t1) * (t0 - t2) * (t1 - t2)
    a = (t2 * (v1 - v0) + t1 * (v0 - v2) + t0 * (v2 - v1)) / denominator
    b = (t2 * t2 * (v0 - v1) + t1 * t1 * (v2 - v0) + t0 * t0 * (v1 - v2)) / denominator
    peak_time = -b / (2 * a) if a < 0 else t1
    return peak_time - charge_time, height


# Code

def code_from_bits(time, bits, done, vdd):
    """Output code at the end of a run, read after done has risen.

    `bits` holds the eight output waveforms, least significant bit first. A bit between 20% and
    80% of the supply at the reading instant is an error, as is a conversion that never finished.
    """
    if len(bits) != 8:
        raise MeasureError(f"{len(bits)} code bits, expected 8")
    time, done, *bits = finite("code", time, done, *bits)
    crossing_time(time, done, vdd / 2, falling=False)
    last = -1
    if done[last] < 0.8 * vdd:
        raise MeasureError("done is not high at the end of the run")
    code = 0
    for weight, bit in enumerate(bits):
        level = bit[last] / vdd
        if 0.2 < level < 0.8:
            raise MeasureError(f"bit {weight} at {level:.0%} of the supply")
        code += (level >= 0.8) << weight
    return code


# Run-down

def rundown_edges(time, hold, enable, comparator, vdd, after):
    """One run-down as the model describes it, from the channel's own waveforms.

    The sink starts where `enable` rises through half the supply after `after`, and the run ends
    where `comparator` next falls through it. The line through the hold node, fitted from 0.1 us
    after the start to 20 mV above its level at the fall, is drawn back to the start. Returns the
    time from start to fall, the line's level at the start, the level at the fall and the fall rate.
    """
    time, hold, enable, comparator = finite("run-down", time, hold, enable, comparator)
    half = vdd / 2
    start = crossing_time(time, enable, half, falling=False, start=after)
    fall = crossing_time(time, comparator, half, falling=True, start=start)
    at_fall = float(np.interp(fall, time, hold))
    reach = crossing_time(time, hold, at_fall + 0.02, falling=True, start=start)
    fit_start = start + 0.1e-6
    slope, at_fit_start, _ = line_fit(time, hold, fit_start, reach)
    if not slope < 0:
        raise MeasureError("the hold node does not fall during the run-down")
    return fall - start, at_fit_start - slope * (fit_start - start), at_fall, -slope


# Noise

def integrated_noise(frequency, density):
    """RMS voltage from an output noise density in V/sqrt(Hz), trapezoids on its square."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequencies do not rise")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasureError("a noise density that is negative or not a number")
    power = density ** 2
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency))))


def enc_electrons(noise_rms, gain_per_electron):
    """Equivalent noise charge: output noise over the output step of one electron."""
    if not gain_per_electron > 0:
        raise MeasureError(f"charge gain {gain_per_electron:g} V per electron is not positive")
    if not noise_rms >= 0:
        raise MeasureError(f"noise {noise_rms:g} V is not a magnitude")
    return noise_rms / gain_per_electron
