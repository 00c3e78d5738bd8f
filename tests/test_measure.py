"""Known answers for the model's measurements and its conversion equations."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import achrun_model as model  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2


def cr_rc(time, charge_time, tau, height, baseline=0.35):
    """First-order CR-RC pulse, which peaks tau after the charge."""
    elapsed = np.clip(time - charge_time, 0, None)
    return baseline + height * (elapsed / tau) * np.exp(1 - elapsed / tau)


# Waveform files

def test_wrdata_columns_by_name():
    wave = measure.read_wrdata(CASES / "wrdata_rundown.data", ["v(hold)", "v(cmp)"])
    assert wave["time"][-1] == pytest.approx(6e-6)
    assert wave["v(hold)"][1] == pytest.approx(0.7)
    assert wave["v(cmp)"][5] == pytest.approx(0.6)


def test_wrdata_columns_out_of_order_fail():
    with pytest.raises(MeasureError, match="columns"):
        measure.read_wrdata(CASES / "wrdata_rundown.data", ["v(cmp)", "v(hold)"])


def test_wrdata_garbled_value_fails():
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "wrdata_garbled.data", ["v(hold)", "v(cmp)"])


def test_wrdata_missing_file_fails():
    with pytest.raises(MeasureError, match="no such"):
        measure.read_wrdata(CASES / "no_such_run.data", ["v(hold)"])


def test_wrdata_short_row_and_falling_scale_fail(tmp_path):
    short = tmp_path / "short.data"
    short.write_text(" time v(hold)\n 0 0.5\n 1e-9 0.6\n 2e-9\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(short, ["v(hold)"])
    falling = tmp_path / "falling.data"
    falling.write_text(" time v(hold)\n 0 0.5\n 2e-9 0.6\n 1e-9 0.7\n")
    with pytest.raises(MeasureError, match="does not rise"):
        measure.read_wrdata(falling, ["v(hold)"])


# Crossings and lines

def test_crossing_sense_and_place():
    wave = measure.read_wrdata(CASES / "wrdata_rundown.data", ["v(hold)", "v(cmp)"])
    assert measure.crossing_time(wave["time"], wave["v(hold)"], 0.45, falling=True) == pytest.approx(3.5e-6)
    assert measure.crossing_time(wave["time"], wave["v(cmp)"], 0.3, falling=True) == pytest.approx(5.5e-6)
    with pytest.raises(MeasureError, match="rising"):
        measure.crossing_time(wave["time"], wave["v(hold)"], 0.45, falling=False)


def test_crossing_after_start():
    time = np.linspace(0, 4, 401)
    triangle = np.abs(((time + 1) % 2) - 1)
    assert measure.crossing_time(time, triangle, 0.5, falling=False) == pytest.approx(0.5)
    assert measure.crossing_time(time, triangle, 0.5, falling=False, start=1) == pytest.approx(2.5)
    assert measure.crossing_time(time, triangle, 0.5, falling=True) == pytest.approx(1.5)


def test_line_fit_slope_and_start():
    time = np.linspace(0, 5e-6, 501)
    value = 0.8 - 0.1e6 * time
    slope, start, residual = measure.line_fit(time, value, 1e-6, 4e-6)
    assert slope == pytest.approx(-0.1e6)
    assert start == pytest.approx(0.7)
    assert residual < 1e-12


# Peaking time

def test_peaking_time_of_cr_rc():
    time = np.arange(0, 4e-6, 2e-9)
    tpeak, height = measure.peaking_time(time, cr_rc(time, 0.61e-6, 1e-6, 0.2), 0.61e-6)
    assert tpeak == pytest.approx(1e-6, rel=0.01)
    assert height == pytest.approx(0.2, rel=1e-3)


def test_peaking_time_tells_half_the_time_constant():
    time = np.arange(0, 4e-6, 2e-9)
    tpeak, _ = measure.peaking_time(time, cr_rc(time, 0.61e-6, 0.5e-6, 0.2), 0.61e-6)
    assert tpeak == pytest.approx(0.5e-6, rel=0.01)


def test_peaking_time_counts_from_the_charge():
    time = np.arange(0, 4e-6, 2e-9)
    tpeak, _ = measure.peaking_time(time, cr_rc(time, 1.0e-6, 1e-6, 0.2), 1.0e-6)
    assert tpeak == pytest.approx(1e-6, rel=0.01)


def test_peaking_time_refuses_a_negative_pulse():
    time = np.arange(0, 4e-6, 2e-9)
    with pytest.raises(MeasureError, match="does not rise"):
        measure.peaking_time(time, cr_rc(time, 0.61e-6, 1e-6, -0.2), 0.61e-6)


def test_peaking_time_refuses_a_pulse_with_no_top():
    time = np.arange(0, 4e-6, 2e-9)
    ramp = 0.35 + 0.1e6 * np.clip(time - 0.61e-6, 0, None)
    with pytest.raises(MeasureError, match="no top"):
        measure.peaking_time(time, ramp, 0.61e-6)
    with pytest.raises(MeasureError, match="before the charge"):
        measure.peaking_time(time, cr_rc(time, 0.61e-6, 1e-6, 0.2), 0.0)


@pytest.mark.parametrize("bad", [np.nan, np.inf, -np.inf])
def test_peaking_time_refuses_a_value_that_is_not_finite(bad):
    time = np.arange(0, 4e-6, 2e-9)
    pulse = cr_rc(time, 0.61e-6, 1e-6, 0.2)
    for index in (600, 1500, 1900):
        spoiled = pulse.copy()
        spoiled[index] = bad
        with pytest.raises(MeasureError, match="not a finite"):
            measure.peaking_time(time, spoiled, 0.61e-6)
    spoiled_time = time.copy()
    spoiled_time[800] = bad
    with pytest.raises(MeasureError, match="not a finite"):
        measure.peaking_time(spoiled_time, pulse, 0.61e-6)


# Code

def bit_waves(code, time, done_at=3e-6):
    bits = []
    for weight in range(8):
        level = VDD if (code >> weight) & 1 else 0.0
        bits.append(np.where(time >= done_at, level, 0.0))
    done = np.where(time >= done_at, VDD, 0.0)
    return bits, done


def test_code_reads_least_significant_bit_first():
    time = np.linspace(0, 5e-6, 501)
    bits, done = bit_waves(0b10010110, time)
    assert measure.code_from_bits(time, bits, done, VDD) == 150
    bits, done = bit_waves(0b00000001, time)
    assert measure.code_from_bits(time, bits, done, VDD) == 1


def test_code_fails_without_done():
    time = np.linspace(0, 5e-6, 501)
    bits, _ = bit_waves(150, time)
    with pytest.raises(MeasureError):
        measure.code_from_bits(time, bits, np.zeros_like(time), VDD)


def test_code_fails_on_a_bit_mid_rail_or_a_missing_bit():
    time = np.linspace(0, 5e-6, 501)
    bits, done = bit_waves(150, time)
    bits[3] = np.full_like(time, 0.5 * VDD)
    with pytest.raises(MeasureError, match="bit 3"):
        measure.code_from_bits(time, bits, done, VDD)
    with pytest.raises(MeasureError, match="7 code bits"):
        measure.code_from_bits(time, bits[:7], done, VDD)


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_code_refuses_a_sample_that_is_not_finite(bad):
    time = np.linspace(0, 5e-6, 501)
    bits, done = bit_waves(150, time)
    for weight in (0, 5):
        spoiled = [bit.copy() for bit in bits]
        spoiled[weight][-1] = bad
        with pytest.raises(MeasureError, match="not a finite"):
            measure.code_from_bits(time, spoiled, done, VDD)
    spoiled_done = done.copy()
    spoiled_done[200] = bad
    with pytest.raises(MeasureError, match="not a finite"):
        measure.code_from_bits(time, bits, spoiled_done, VDD)
    spoiled_time = time.copy()
    spoiled_time[-1] = bad
    with pytest.raises(MeasureError, match="not a finite"):
        measure.code_from_bits(spoiled_time, bits, done, VDD)


# Run-down

def conversion(start=1.65e-6, step=-1e-3, slope=0.1e6, trip=0.3, delay=50e-9, held=0.6):
    """Hold, enable and comparator of one run-down on a 1 ns grid, each edge 2 ns long."""
    time = np.arange(0, 6e-6, 1e-9)
    running = time >= start
    hold = np.where(running, held + step - slope * (time - start), held)
    crossing = start + (held + step - trip) / slope
    enable = VDD * np.clip((time - start) / 2e-9 + 0.5, 0, 1)
    comparator = VDD * np.clip((crossing + delay - time) / 2e-9 + 0.5, 0, 1)
    return time, hold, enable, comparator


def test_rundown_of_a_known_conversion():
    time, hold, enable, comparator = conversion()
    duration, start_level, fall_level, slope = measure.rundown_edges(time, hold, enable, comparator, VDD, 0.61e-6)
    assert duration == pytest.approx(2.99e-6 + 50e-9, abs=1.5e-9)
    assert start_level == pytest.approx(0.599, abs=1e-5)
    assert fall_level == pytest.approx(0.295, abs=2e-4)
    assert slope == pytest.approx(0.1e6, rel=1e-4)


def test_rundown_tells_slope_step_and_delay_apart():
    time, hold, enable, comparator = conversion(step=1e-3, slope=0.2e6, delay=100e-9)
    duration, start_level, fall_level, slope = measure.rundown_edges(time, hold, enable, comparator, VDD, 0.61e-6)
    assert duration == pytest.approx(0.301 / 0.2e6 + 100e-9, abs=1.5e-9)
    assert start_level == pytest.approx(0.601, abs=1e-5)
    assert fall_level == pytest.approx(0.28, abs=4e-4)
    assert slope == pytest.approx(0.2e6, rel=1e-4)


def test_rundown_needs_its_edges_in_their_senses():
    time, hold, enable, comparator = conversion()
    with pytest.raises(MeasureError, match="rising"):
        measure.rundown_edges(time, hold, VDD - enable, comparator, VDD, 0.61e-6)
    with pytest.raises(MeasureError, match="falling"):
        measure.rundown_edges(time, hold, enable, VDD - comparator, VDD, 0.61e-6)
    with pytest.raises(MeasureError, match="rising"):
        measure.rundown_edges(time, hold, enable, comparator, VDD, 2e-6)
    with pytest.raises(MeasureError):
        measure.rundown_edges(time, 1.2 - hold, enable, comparator, VDD, 0.61e-6)


def test_rundown_refuses_a_sample_that_is_not_finite():
    time, hold, enable, comparator = conversion()
    hold[3000] = np.nan
    with pytest.raises(MeasureError, match="not a finite"):
        measure.rundown_edges(time, hold, enable, comparator, VDD, 0.61e-6)


# Noise

def test_white_noise_over_a_band():
    frequency = np.linspace(0, 1e6, 1001)
    density = np.full_like(frequency, 10e-9)
    assert measure.integrated_noise(frequency, density) == pytest.approx(10e-6, rel=1e-6)


def test_first_order_noise_bandwidth():
    corner = 1e5
    frequency = np.logspace(0, 10, 4001)
    density = 10e-9 / np.sqrt(1 + (frequency / corner) ** 2)
    expected = 10e-9 * math.sqrt(math.pi / 2 * corner)
    assert measure.integrated_noise(frequency, density) == pytest.approx(expected, rel=0.01)


def test_noise_input_faults():
    with pytest.raises(MeasureError, match="do not rise"):
        measure.integrated_noise([1e3, 1e2], [1e-9, 1e-9])
    with pytest.raises(MeasureError, match="negative"):
        measure.integrated_noise([1e2, 1e3], [1e-9, -1e-9])


def test_enc_from_noise_and_gain():
    assert measure.enc_electrons(2.76e-3, 4.5e-6) == pytest.approx(613.3, rel=1e-3)
    with pytest.raises(MeasureError, match="not positive"):
        measure.enc_electrons(2.76e-3, -4.5e-6)


# Model

def blocks(**changes):
    figures = dict(
        pedestal=0.35, gain=25e-3 / 1e-15, curvature=0.0, droop=0.0, gap=30e-9,
        start_step=0.0, rundown_slope=0.1e6, threshold=0.3, comparator_offset=0.0,
        comparator_delay=0.0, enc=600.0)
    figures.update(changes)
    return model.Blocks(**figures)


def test_count_of_a_known_channel():
    # 8 fC holds 0.55 V, 0.25 V above the trip point: 2.5 us at 0.1 V/us, 100 clocks, plus two
    assert model.count_before_rounding(blocks(), 8e-15) == pytest.approx(102)
    assert model.code(blocks(), 8.01e-15) == 102


def test_count_terms_carry_their_signs():
    base = model.count_before_rounding(blocks(), 8e-15)
    assert model.count_before_rounding(blocks(comparator_offset=2.5e-3), 8e-15) == pytest.approx(base - 1)
    assert model.count_before_rounding(blocks(start_step=-2.5e-3), 8e-15) == pytest.approx(base - 1)
    assert model.count_before_rounding(blocks(comparator_delay=25e-9), 8e-15) == pytest.approx(base + 1)
    assert model.count_before_rounding(blocks(droop=2.5e-3 / 30e-9), 8e-15) == pytest.approx(base - 1)
    assert model.count_before_rounding(blocks(rundown_slope=0.2e6), 8e-15) == pytest.approx(52)


def test_start_and_fall_levels():
    # 8 fC holds 0.55 V; 1 mV of droop over the gap and a 2 mV start step
    assert model.start_level(blocks(droop=1e-3 / 30e-9, start_step=-2e-3), 8e-15) == pytest.approx(0.547)
    # trip at 0.2995 V, then 50 ns at 0.1 V/us
    assert model.fall_level(blocks(comparator_offset=-0.5e-3, comparator_delay=50e-9)) == pytest.approx(0.2945)
    assert model.fall_level(blocks(comparator_offset=0.5e-3)) == pytest.approx(0.3005)


def test_code_saturates_at_full_count():
    assert model.code(blocks(pedestal=0.351), 16e-15) == 182
    assert model.code(blocks(pedestal=0.351, rundown_slope=0.05e6), 16e-15) == 255
    assert model.overflow(blocks(pedestal=0.351), 16e-15) == 0
    assert model.overflow(blocks(pedestal=0.351, rundown_slope=0.05e6), 16e-15) == 1
    # counts of 255.5 and 256.5: a fall within the last count reads full count, without overflow
    assert model.overflow(blocks(pedestal=0.3 - 0.4 + 253.5 * 2.5e-3), 16e-15) == 0
    assert model.overflow(blocks(pedestal=0.3 - 0.4 + 254.5 * 2.5e-3), 16e-15) == 1


def test_code_noise_in_steps():
    # 600 e at 25 mV/fC is 2.40 mV, against steps of 2.5 mV
    assert model.code_noise(blocks()) == pytest.approx(0.9613, rel=1e-3)


def test_held_fit_recovers_its_terms():
    charges = np.array([0, 4, 8, 12, 16]) * 1e-15
    values = 0.35 + 28e-3 / 1e-15 * charges - 1e26 * charges ** 2
    pedestal, gain, curvature, residual = model.fit_held(charges, values)
    assert pedestal == pytest.approx(0.35)
    assert gain == pytest.approx(28e-3 / 1e-15)
    assert curvature == pytest.approx(-1e26)
    assert residual < 1e-9


def test_inl_picks_the_larger_deviation_in_either_order():
    charges = np.arange(5.0)
    line = 10 * charges
    first = line + np.array([0, 0.3, 0, -0.5, 0])
    second = line + np.array([0, -0.5, 0, 0.3, 0])
    assert model.inl(charges, first) == (pytest.approx(-0.5), 3.0)
    assert model.inl(charges, second) == (pytest.approx(-0.5), 1.0)
    third = line + np.array([0, 0.5, 0, -0.3, 0])
    assert model.inl(charges, third) == (pytest.approx(0.5), 1.0)


def test_inl_is_against_the_end_points():
    charges = np.arange(5.0)
    bowed = 10 * charges + np.array([1.0, 1.2, 1.4, 1.2, 1.0])
    assert model.inl(charges, bowed) == (pytest.approx(0.4), 2.0)
    with pytest.raises(MeasureError):
        model.inl([0.0, 1.0], [0.0, 10.0])
