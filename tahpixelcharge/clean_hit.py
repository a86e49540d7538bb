import sys

import numpy

from tahpixelcharge import figures, measure

SMALL_START = 8e-6
NARROW_START = 14e-6
NARROW_WIDTH = 2e-9
# The nominal and the 1000 e pulse have their charges read over 5 us, because the pulses
# are 6 us apart and the usual 10 us window would take in the next one.
CHARGE_WINDOW = 5e-6
RAMP_FIT = (150e-9, 400e-9)


# OVERSHOOT
def reset_overshoot(time, voltage, start, stop=None, fit=RAMP_FIT):
    """Depth of a falling pulse beyond its reset ramp extrapolated back to the peak, in percent.

    The ramp is the least-squares line through the pulse from fit[0] to fit[1] after its
    lowest point. A rounded peak that stays short of the ramp gives a negative result.
    """
    if stop is None:
        stop = start + 2e-6
    baseline, height, peak_time = measure.falling_pulse(time, voltage, start, stop)
    inside = (time >= peak_time + fit[0]) & (time <= peak_time + fit[1])
    if numpy.count_nonzero(inside) < 3:
        raise measure.MeasurementError("fewer than three samples on the reset ramp")
    slope, offset = numpy.polyfit(time[inside] - peak_time, voltage[inside], 1)
    if slope <= 0:
        raise measure.MeasurementError("csa_out is not returning %g to %g s after its peak" % fit)
    ramp_depth = baseline - offset
    if ramp_depth <= 0:
        raise measure.MeasurementError("the reset ramp extrapolates above the baseline")
    return 100.0 * (height - ramp_depth) / ramp_depth


# FIGURES
def clean_hit_figures(path):
    time, (out, probe, core) = measure.read_wrdata(path, 3)
    charge, _baseline, height, peak_time, core_height = figures.hit_pulse(
        time, out, probe, core, charge_window=CHARGE_WINDOW)
    small_charge, _, small_height, _, _ = figures.hit_pulse(
        time, out, probe, core, SMALL_START, charge_window=CHARGE_WINDOW)
    narrow_charge = measure.hit_charge(time, probe, NARROW_START, NARROW_WIDTH)
    return {
        "clean_peak_mv": 1e3 * height * measure.NOMINAL_HIT_E / charge,
        "clean_charge_e": charge,
        "clean_small_charge_e": small_charge,
        "small_hit_gain_pct": measure.spread_percent(small_height / small_charge, height / charge),
        "clean_narrow_charge_e": narrow_charge,
        "clean_buffer_gain": height / core_height,
        "clean_peaking_ns": 1e9 * (peak_time - figures.HIT_START),
        "overshoot_pct": reset_overshoot(time, core, NARROW_START),
    }


def main(argv):
    if len(argv) != 1:
        sys.exit("usage: python3 -m tahpixelcharge.clean_hit")
    figures.report(lambda: clean_hit_figures(figures.run_file("hit_clean.txt")))


if __name__ == "__main__":
    main(sys.argv)
