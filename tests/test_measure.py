import math

import numpy
import pytest

from tahpixelcharge import measure

ELECTRON = measure.ELECTRON


def hit_record(charge_e=5000.0, standing=4e-12, start=2e-6, width=30e-9, stop=12.5e-6, step=1e-9):
    time = numpy.arange(round(stop / step)) * step
    current = numpy.full_like(time, standing)
    first = round(start / step)
    current[first + 1:first + round(width / step) + 1] += charge_e * ELECTRON / width
    return time, current


def falling_record(height=0.1, baseline=1.6, start=2e-6, rise=50e-9, decay=1e-6, stop=12e-6, step=1e-9):
    time = numpy.arange(0.0, stop, step)
    voltage = numpy.full_like(time, baseline)
    after = time >= start
    elapsed = time[after] - start
    voltage[after] -= height * numpy.minimum(elapsed / rise, 1.0) * numpy.exp(-numpy.maximum(elapsed - rise, 0) / decay)
    return time, voltage


# CHARGE
def test_charge_of_a_known_pulse_less_its_standing_current():
    time, current = hit_record(charge_e=5000.0, standing=4e-12)
    assert measure.hit_charge(time, current, 2e-6, 30e-9) == pytest.approx(5000.0, rel=2e-3)


def test_charge_keeps_its_sign():
    time, current = hit_record(charge_e=-3000.0)
    assert measure.hit_charge(time, current, 2e-6, 30e-9) == pytest.approx(-3000.0, rel=2e-3)


def test_charge_fails_on_a_slow_tail():
    time, current = hit_record(charge_e=5000.0)
    current[(time > 2.03e-6) & (time < 2.5e-6)] += 1e-10
    with pytest.raises(measure.MeasurementError, match="tail"):
        measure.hit_charge(time, current, 2e-6, 30e-9)


def test_charge_fails_when_windows_disagree():
    time, current = hit_record(charge_e=5000.0)
    current[(time > 5e-6) & (time < 6e-6)] += 5000.0 * ELECTRON * 0.01 / 1e-6
    with pytest.raises(measure.MeasurementError, match="charge to"):
        measure.hit_charge(time, current, 2e-6, 30e-9)


def test_charge_fails_on_a_short_record():
    time, current = hit_record(stop=8e-6)
    with pytest.raises(measure.MeasurementError, match="does not cover"):
        measure.hit_charge(time, current, 2e-6, 30e-9)


# PULSE SHAPE
def test_falling_pulse_height_and_time():
    time, voltage = falling_record(height=0.1, rise=50e-9)
    baseline, height, peak_time = measure.falling_pulse(time, voltage, 2e-6, 4e-6)
    assert baseline == pytest.approx(1.6)
    assert height == pytest.approx(0.1, rel=1e-3)
    assert peak_time == pytest.approx(2.05e-6, abs=2e-9)


def test_rising_pulse_is_refused():
    time, voltage = falling_record(height=-0.1)
    with pytest.raises(measure.MeasurementError, match="no falling pulse"):
        measure.falling_pulse(time, voltage, 2e-6, 4e-6)


def test_return_time_of_an_exponential():
    time, voltage = falling_record(height=0.1, rise=50e-9, decay=1e-6)
    baseline, height, peak_time = measure.falling_pulse(time, voltage, 2e-6, 4e-6)
    expected = 50e-9 + 1e-6 * math.log(20.0)
    assert measure.return_time(time, voltage, baseline, height, peak_time, 2e-6) == pytest.approx(expected, rel=1e-2)


def test_return_time_fails_when_the_pulse_never_returns():
    time, voltage = falling_record(height=0.1, decay=1e-3)
    baseline, height, peak_time = measure.falling_pulse(time, voltage, 2e-6, 4e-6)
    with pytest.raises(measure.MeasurementError, match="not returned"):
        measure.return_time(time, voltage, baseline, height, peak_time, 2e-6)


def test_settling_time_of_an_exponential():
    time = numpy.linspace(0, 100e-6, 100001)
    voltage = 1.2 - 0.5 * numpy.exp(-time / 10e-6)
    assert measure.settling_time(time, voltage, 1.2, 5e-3) == pytest.approx(10e-6 * math.log(100), rel=1e-3)


def test_settling_fails_on_a_record_that_ends_outside():
    time = numpy.linspace(0, 10e-6, 1001)
    voltage = 1.2 - 0.5 * numpy.exp(-time / 10e-6)
    with pytest.raises(measure.MeasurementError, match="not settled"):
        measure.settling_time(time, voltage, 1.2, 5e-3)


# LINEARITY
def test_inl_of_a_straight_line_is_zero():
    charges = [1000, 2000, 5000, 10000, 20000]
    peaks = [0.1 + 24e-6 * q for q in charges]
    assert measure.inl_percent(charges, peaks) == pytest.approx(0.0, abs=1e-9)


def test_inl_of_a_known_bow():
    charges = numpy.array([0.0, 10000.0, 20000.0])
    peaks = 24e-6 * charges
    peaks[1] += 0.012
    # The line through three points with a bump e in the middle leaves residuals 2e/3 and e/3.
    expected = 100 * (2 * 0.012 / 3) / peaks[2]
    assert measure.inl_percent(charges, peaks) == pytest.approx(expected, rel=1e-6)


def test_inl_uses_the_largest_hit_as_full_scale_in_any_order():
    charges = numpy.array([20000.0, 0.0, 10000.0])
    peaks = 24e-6 * charges
    peaks[2] += 0.012
    expected = 100 * (2 * 0.012 / 3) / (24e-6 * 20000.0)
    assert measure.inl_percent(charges, peaks) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("charges", [[1500.0, 8000.0, 20000.0], [20000.0, 8000.0, 1500.0]])
def test_inl_without_the_low_end_fails_in_any_order(charges):
    peaks = [24e-6 * q for q in charges]
    with pytest.raises(measure.MeasurementError, match="smallest hit is 1500"):
        measure.inl_percent(charges, peaks)


@pytest.mark.parametrize("charges", [[900.0, 8000.0, 19000.0], [19000.0, 8000.0, 900.0]])
def test_inl_without_the_high_end_fails_in_any_order(charges):
    peaks = [24e-6 * q for q in charges]
    with pytest.raises(measure.MeasurementError, match="largest hit is 19000"):
        measure.inl_percent(charges, peaks)


@pytest.mark.parametrize("charges", [[1000.0, 8000.0, 20000.0], [20000.0, 1000.0, 8000.0]])
def test_inl_at_exactly_both_ends_passes(charges):
    peaks = [24e-6 * q for q in charges]
    assert measure.inl_percent(charges, peaks) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("order", [[0, 1, 2, 3, 4, 5], [5, 3, 1, 4, 0, 2]])
def test_inl_ignores_hits_beyond_the_bracketing_ones(order):
    charges = numpy.array([200.0, 800.0, 10000.0, 21000.0, 24000.0, 26000.0])
    peaks = 24e-6 * charges
    peaks[2] += 0.012
    peaks[4] -= 0.2
    peaks[5] -= 0.3
    # Only 800, 10000 and 21000 e count, a bump of e in the middle of three points.
    slope, offset = numpy.polyfit(charges[1:4], peaks[1:4], 1)
    expected = 100 * numpy.max(numpy.abs(peaks[1:4] - slope * charges[1:4] - offset)) / peaks[3]
    assert measure.inl_percent(charges[order], peaks[order]) == pytest.approx(expected, rel=1e-6)


def test_inl_with_two_bracketing_hits_only_fails():
    with pytest.raises(measure.MeasurementError, match="fewer than three"):
        measure.inl_percent([100.0, 900.0, 21000.0, 25000.0], [0.0, 0.02, 0.5, 0.6])


def test_inl_needs_three_pairs():
    with pytest.raises(measure.MeasurementError):
        measure.inl_percent([1000, 2000], [0.1, 0.2])


# NOISE
def test_enc_is_noise_over_gain():
    assert measure.enc_electrons(2.0e-3, 20e-6) == pytest.approx(100.0)


@pytest.mark.parametrize("noise, gain", [(0.0, 20e-6), (2e-3, 0.0), (float("nan"), 20e-6)])
def test_enc_refuses_empty_inputs(noise, gain):
    with pytest.raises(measure.MeasurementError):
        measure.enc_electrons(noise, gain)


# LOOP
def one_pole_loop(gain, pole, second_pole, frequency):
    s = 1j * frequency
    return gain / ((1 + s / pole) * (1 + s / second_pole))


def test_phase_margin_of_two_poles():
    frequency = numpy.logspace(3, 10, 701)
    loop = one_pole_loop(1000.0, 1e4, 1e8, frequency)
    crossover, margin = measure.phase_margin(frequency, loop)
    # Unity gain near 10 MHz, where the second pole adds atan(0.1).
    exact_crossover = 9.95e6
    assert crossover == pytest.approx(exact_crossover, rel=2e-2)
    expected = 180 - math.degrees(math.atan(exact_crossover / 1e4) + math.atan(exact_crossover / 1e8))
    assert margin == pytest.approx(expected, abs=0.5)


def test_phase_margin_ignores_turns_below_the_crossing():
    frequency = numpy.logspace(3, 10, 71)
    loop = one_pole_loop(1000.0, 1e4, 1e8, frequency)
    # Flip the sign of two low samples, as a resonance sampled coarsely would.
    loop[3:5] *= -1
    _, margin = measure.phase_margin(frequency, loop)
    _, clean = measure.phase_margin(frequency, one_pole_loop(1000.0, 1e4, 1e8, frequency))
    assert margin == pytest.approx(clean, abs=1e-9)


def test_phase_margin_of_a_loop_past_180_degrees_is_negative():
    frequency = numpy.logspace(3, 10, 701)
    loop = one_pole_loop(1000.0, 1e5, 1e5, frequency) / (1 + 1j * frequency / 1e6)
    _, margin = measure.phase_margin(frequency, loop)
    assert margin < 0


def test_phase_margin_fails_without_a_crossing():
    frequency = numpy.logspace(3, 6, 31)
    with pytest.raises(measure.MeasurementError):
        measure.phase_margin(frequency, one_pole_loop(0.5, 1e4, 1e8, frequency))


def broken_loop(frequency, gain=1000.0, pole=1e4, output_resistance=1e5, load_capacitance=1e-12):
    """The two injections at a break whose return side is a source of -G V with output resistance
    Z1 and whose forward side is a capacitive load Z2. The loop gain is G Z2 / (Z1 + Z2)."""
    s = 2j * math.pi * frequency
    g = gain / (1 + 1j * frequency / pole)
    z1 = output_resistance
    z2 = 1.0 / (s * load_capacitance)
    forward = 1.0 / (1.0 + g + z1 / z2)
    returned = forward - 1.0
    node = 1.0 / (1.0 / z2 + (1.0 + g) / z1)
    probe = node * (1.0 + g) / z1
    return returned, forward, probe, g * z2 / (z1 + z2)


def test_double_injection_gives_the_loaded_loop_gain():
    frequency = numpy.logspace(3, 9, 61)
    returned, forward, probe, exact = broken_loop(frequency)
    loop = measure.double_injection_loop(returned, forward, probe)
    assert numpy.allclose(loop, exact, rtol=1e-9)
    # The voltage injection alone reads the unloaded gain, off by the divider.
    voltage_only = -returned / forward
    assert abs(voltage_only[-1] / exact[-1]) > 2


def test_double_injection_margin_of_a_loaded_loop():
    frequency = numpy.logspace(3, 9, 601)
    returned, forward, probe, exact = broken_loop(frequency)
    _, margin = measure.phase_margin(frequency, measure.double_injection_loop(returned, forward, probe))
    _, expected = measure.phase_margin(frequency, exact)
    assert margin == pytest.approx(expected, abs=0.1)
    assert 20 < margin < 80


def test_double_injection_refuses_unequal_runs():
    frequency = numpy.logspace(3, 9, 61)
    returned, forward, probe, _ = broken_loop(frequency)
    with pytest.raises(measure.MeasurementError):
        measure.double_injection_loop(returned, forward, probe[:-1])


def second_order(frequency, corner, damping):
    s = 1j * frequency / corner
    return numpy.abs(1.0 / (1 + 2 * damping * s + s * s))


def test_peaking_of_a_damped_pair_is_zero():
    frequency = numpy.logspace(3, 9, 601)
    peak, bandwidth = measure.peaking(frequency, second_order(frequency, 1e6, 1.0))
    assert peak == pytest.approx(0.0, abs=1e-6)
    # Two real poles at 1 MHz are 3 dB down at 0.644 MHz.
    assert bandwidth == pytest.approx(0.644e6, rel=3e-2)


def test_peaking_of_a_light_pair():
    frequency = numpy.logspace(3, 9, 6001)
    damping = 0.3
    expected = -20 * math.log10(2 * damping * math.sqrt(1 - damping ** 2))
    peak, _ = measure.peaking(frequency, second_order(frequency, 1e6, damping))
    assert peak == pytest.approx(expected, abs=0.02)


def test_peaking_needs_the_response_to_fall():
    frequency = numpy.logspace(3, 5, 21)
    with pytest.raises(measure.MeasurementError):
        measure.peaking(frequency, second_order(frequency, 1e7, 1.0))


# SPREAD
def test_spread_sign():
    assert measure.spread_percent(22.0, 20.0) == pytest.approx(10.0)
    assert measure.spread_percent(18.0, 20.0) == pytest.approx(-10.0)


def test_worst_spread_in_both_orders():
    assert measure.worst_spread([-12.0, 5.0]) == -12.0
    assert measure.worst_spread([5.0, -12.0]) == -12.0
    assert measure.worst_spread([12.0, -5.0]) == 12.0


# READING
def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(str(tmp_path / "absent.txt"), 2)


def test_wrdata_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("0 1 0 2\n1e-9 nonsense 1e-9 2\n2e-9 1 2e-9 2\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(str(path), 2)


def test_wrdata_wrong_column_count_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("0 1\n1e-9 1\n2e-9 1\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(str(path), 2)
