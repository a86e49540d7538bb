import math

import numpy

ELECTRON = 1.602176634e-19
NOMINAL_HIT_E = 5618.0


class MeasurementError(Exception):
    pass


# READING
def read_wrdata(path, count):
    """Time and `count` signals from an ngspice wrdata file (time, value pairs)."""
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError("cannot read %s: %s" % (path, error)) from error
    if table.shape[1] != 2 * count or table.shape[0] < 3:
        raise MeasurementError("%s holds %d columns and %d rows, expected %d columns"
                               % (path, table.shape[1], table.shape[0], 2 * count))
    if not numpy.all(numpy.isfinite(table)):
        raise MeasurementError("%s holds values that are not numbers" % path)
    time = table[:, 0]
    if numpy.any(numpy.diff(time) < 0):
        raise MeasurementError("%s: time runs backwards" % path)
    return time, [table[:, 2 * k + 1] for k in range(count)]


def _window(time, start, stop):
    inside = (time >= start) & (time <= stop)
    if numpy.count_nonzero(inside) < 2:
        raise MeasurementError("no samples between %g and %g s" % (start, stop))
    return inside


def _integral(time, signal, start, stop):
    grid = numpy.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return numpy.trapezoid(numpy.interp(grid, time, signal), grid)


# CHARGE
def hit_charge(time, current, start, width, short=2e-6, long=10e-6,
               tail_delay=100e-9, tail_limit=1e-3, window_limit=5e-3):
    """Charge of one hit through the probe, in electrons, less the probe's standing current.

    Raises when the probe still carries more than tail_limit of the pulse tail_delay after
    the pulse, or when the charge to `short` and to `long` differ by more than window_limit.
    """
    if time[0] > start - 100e-9 or time[-1] < start + long:
        raise MeasurementError("record does not cover the hit and its %g s window" % long)
    standing = numpy.mean(current[_window(time, max(time[0], start - 500e-9), start - 10e-9)])
    pulse = numpy.max(numpy.abs(current[_window(time, start, start + width)] - standing))
    if pulse <= 0:
        raise MeasurementError("the probe saw no pulse")
    tail = abs(numpy.interp(start + width + tail_delay, time, current) - standing)
    charge_short = _integral(time, current - standing, start, start + short) / ELECTRON
    charge_long = _integral(time, current - standing, start, start + long) / ELECTRON
    if tail > tail_limit * pulse:
        raise MeasurementError("injection tail %.3g of the pulse after %g s" % (tail / pulse, tail_delay))
    if abs(charge_short - charge_long) > window_limit * abs(charge_long):
        raise MeasurementError("charge to %g s is %.1f e, to %g s %.1f e" % (short, charge_short, long, charge_long))
    return charge_long


# PULSE SHAPE
def falling_pulse(time, voltage, start, stop, settle=500e-9):
    """Baseline, height and time of the lowest point of a falling pulse after `start`."""
    baseline = numpy.mean(voltage[_window(time, max(time[0], start - settle), start - 10e-9)])
    inside = _window(time, start, stop)
    index = numpy.argmin(voltage[inside])
    height = baseline - voltage[inside][index]
    if height <= 0:
        raise MeasurementError("no falling pulse after %g s" % start)
    return baseline, height, time[inside][index]


def return_time(time, voltage, baseline, height, peak_time, start, fraction=0.05):
    """Time from `start` until the pulse is back within `fraction` of its height and stays there."""
    after = time >= peak_time
    distance = numpy.abs(voltage[after] - baseline)
    outside = numpy.nonzero(distance > fraction * height)[0]
    if outside.size == 0:
        return peak_time - start
    last = outside[-1]
    if last + 1 >= distance.size:
        raise MeasurementError("the pulse has not returned by the end of the record")
    return time[after][last + 1] - start


def settling_time(time, voltage, final, tolerance):
    """Time after which the voltage stays within `tolerance` of `final`."""
    outside = numpy.nonzero(numpy.abs(voltage - final) > tolerance)[0]
    if outside.size == 0:
        return time[0]
    if outside[-1] + 1 >= time.size:
        raise MeasurementError("not settled within %g V by the end of the record" % tolerance)
    return time[outside[-1] + 1]


# LINEARITY
LINEAR_RANGE_E = (1000.0, 20000.0)


def bracketing_hits(charges, span=LINEAR_RANGE_E):
    """The nearest hit at or beyond each end of `span`, which must both be there."""
    charges = numpy.asarray(charges, dtype=float)
    if charges.min() > span[0]:
        raise MeasurementError("the smallest hit is %.0f e, above the %.0f e end of the range" % (charges.min(), span[0]))
    if charges.max() < span[1]:
        raise MeasurementError("the largest hit is %.0f e, below the %.0f e end of the range" % (charges.max(), span[1]))
    return charges[charges <= span[0]].max(), charges[charges >= span[1]].min()


def inl_percent(charges, peaks, span=LINEAR_RANGE_E):
    """Worst residual from the least-squares line through (charge, peak), of the largest hit's peak.

    The line is fitted to the hits inside `span` and the nearest hit beyond each end, so a
    hit far beyond the range does not count.
    """
    charges = numpy.asarray(charges, dtype=float)
    peaks = numpy.asarray(peaks, dtype=float)
    if charges.size < 3 or charges.size != peaks.size:
        raise MeasurementError("linearity needs at least three (charge, peak) pairs")
    low, high = bracketing_hits(charges, span)
    used = (charges >= low) & (charges <= high)
    if numpy.count_nonzero(used) < 3:
        raise MeasurementError("fewer than three hits cover %.0f to %.0f e" % span)
    charges, peaks = charges[used], peaks[used]
    slope, offset = numpy.polyfit(charges, peaks, 1)
    residual = peaks - (slope * charges + offset)
    full_scale = peaks[numpy.argmax(charges)]
    return 100.0 * numpy.max(numpy.abs(residual)) / full_scale


# NOISE
def enc_electrons(noise_rms_volts, gain_volts_per_electron):
    if not (noise_rms_volts > 0 and gain_volts_per_electron > 0):
        raise MeasurementError("ENC needs a positive noise and gain")
    return noise_rms_volts / gain_volts_per_electron


# LOOP
def double_injection_loop(returned, forward, probe_current):
    """Loop gain at a break from Middlebrook's two injections.

    returned and forward are the voltages on either side of a series source of 1 V, and
    probe_current is the current through that source from the forward side into the return
    side when 1 A is injected into the forward side instead.
    """
    if not (len(returned) == len(forward) == len(probe_current)) or len(returned) < 2:
        raise MeasurementError("the two injections need runs of equal length")
    voltage_gain = -numpy.asarray(returned) / numpy.asarray(forward)
    current_gain = numpy.asarray(probe_current) / (1.0 - numpy.asarray(probe_current))
    return (voltage_gain * current_gain - 1.0) / (voltage_gain + current_gain + 2.0)


def phase_margin(frequency, loop):
    """Frequency of the first downward unity crossing of the loop gain, and its phase margin.

    The phase is read at the crossing alone and taken as a lag of 0 to 360 degrees, so a
    resonance further down cannot add turns to it.
    """
    magnitude = numpy.abs(loop)
    crossing = numpy.nonzero((magnitude[:-1] >= 1.0) & (magnitude[1:] < 1.0))[0]
    if magnitude[0] < 1.0 or crossing.size == 0:
        raise MeasurementError("the loop gain does not cross unity going down")
    k = crossing[0]
    share = numpy.log(magnitude[k]) / (numpy.log(magnitude[k]) - numpy.log(magnitude[k + 1]))
    phase = numpy.unwrap(numpy.angle(loop[k:k + 2]))
    at_crossing = numpy.degrees(phase[0] + share * (phase[1] - phase[0]))
    lag = (-at_crossing) % 360.0
    return frequency[k] * (frequency[k + 1] / frequency[k]) ** share, 180.0 - lag


def three_db_frequency(frequency, magnitude):
    """First frequency where the response is 3 dB below its lowest-frequency level, interpolated in log."""
    magnitude = numpy.asarray(magnitude, dtype=float)
    if magnitude.size < 3 or not numpy.all(magnitude > 0):
        raise MeasurementError("the response needs at least three positive points")
    level = math.log(magnitude[0] / math.sqrt(2.0))
    below = numpy.nonzero(magnitude < magnitude[0] / math.sqrt(2.0))[0]
    if below.size == 0:
        raise MeasurementError("the response does not fall 3 dB within the sweep")
    k = below[0]
    share = (math.log(magnitude[k - 1]) - level) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    return float(frequency[k - 1] * (frequency[k] / frequency[k - 1]) ** share)


def peaking(frequency, magnitude):
    """Peaking over the low-frequency level in dB, and the frequency where the response is 3 dB down."""
    bandwidth = three_db_frequency(frequency, magnitude)
    return 20.0 * math.log10(numpy.max(magnitude) / magnitude[0]), bandwidth


# SPREAD
def spread_percent(gain, reference):
    if not (gain > 0 and reference > 0):
        raise MeasurementError("gain spread needs positive gains")
    return 100.0 * (gain / reference - 1.0)


def worst_spread(spreads):
    """The spread farthest from zero, keeping its sign."""
    values = list(spreads)
    if not values or any(math.isnan(value) for value in values):
        raise MeasurementError("no spreads to compare")
    return max(values, key=abs)
