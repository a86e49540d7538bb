import os
import sys

import numpy

from tahpixelcharge import measure
from tahpixelcharge.figures import CONTROL_ACTIVE_V, HIT_WIDTH

HIT_START = 300e-6
WINDOW = 200e-9
QUIET_BEFORE_HIT = 20e-9
SETTLE_SPAN = 10e-6
SETTLE_LIMIT = 10e-3
STARTS = ("idle", "active")


def record_path(start):
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), "control_switch_%s.txt" % start)


# LARGEST CHANGE IN A WINDOW
def largest_change(time, voltage, start, stop, window=WINDOW, points=200):
    """Largest peak-to-peak of `voltage` within any `window` between `start` and `stop`.

    The record is resampled on a grid of `points` steps per window, so an edge shorter than
    one step can be underestimated by at most one step's worth of slope.
    """
    if stop - start < window:
        raise measure.MeasurementError("the span %g to %g s is shorter than one window" % (start, stop))
    if time[0] > start or time[-1] < stop:
        raise measure.MeasurementError("the record does not cover %g to %g s" % (start, stop))
    step = window / points
    grid = numpy.arange(start, stop + step / 2, step)
    samples = numpy.interp(grid, time, voltage)
    windows = numpy.lib.stride_tricks.sliding_window_view(samples, points + 1)
    spans = windows.max(axis=1) - windows.min(axis=1)
    return float(spans.max())


# ONE TRANSIENT
def switch_figures(path, hit_start=HIT_START):
    """Latch states, pseudo-hit in volts and the gain of the hit in one released transient."""
    time, (out, probe, latch, control, supply) = measure.read_wrdata(path, 5)
    if time[0] > 0 or time[-1] < hit_start:
        raise measure.MeasurementError("%s does not run from 0 to the hit" % path)
    before_hit = time < hit_start - QUIET_BEFORE_HIT
    if numpy.count_nonzero(before_hit) < 3:
        raise measure.MeasurementError("%s has no samples before the hit" % path)
    last = numpy.nonzero(before_hit)[0][-1]

    # latch node x is low while the control is active
    started_active = latch[0] < supply[0] / 2
    ended_active = latch[last] < supply[last] / 2
    if (control[last] > CONTROL_ACTIVE_V) != ended_active:
        raise measure.MeasurementError("%s: the latch is %s but ctl sits at %.3f V before the hit"
                                       % (path, "active" if ended_active else "idle", control[last]))
    settling = (time >= time[last] - SETTLE_SPAN) & before_hit
    drift = numpy.ptp(control[settling])
    if drift > SETTLE_LIMIT:
        raise measure.MeasurementError("%s: ctl still moves %.1f mV in the %g s before the hit"
                                       % (path, 1e3 * drift, SETTLE_SPAN))

    charge = measure.hit_charge(time, probe, hit_start, HIT_WIDTH)
    height = measure.falling_pulse(time, out, hit_start, hit_start + 2e-6)[1]
    gain = height / charge
    change = largest_change(time, out, 0.0, time[last])
    return {
        "started_active": started_active,
        "flipped": started_active != ended_active,
        "change_v": change,
        "baseline_step_v": out[last] - out[0],
        "gain_v_per_e": gain,
        "charge_e": charge,
    }


# BOTH TRANSIENTS
def pseudo_hit_figures(paths, hit_start=HIT_START):
    runs = [switch_figures(path, hit_start) for path in paths]
    flipped = [run for run in runs if run["flipped"]]
    if not flipped:
        raise measure.MeasurementError("the latch flipped in none of the transients")
    worst = max(flipped, key=lambda run: run["change_v"] / run["gain_v_per_e"])
    figures = {
        "pseudo_hit_e": worst["change_v"] / worst["gain_v_per_e"],
        "pseudo_hit_mv": 1e3 * worst["change_v"],
        "flipped": float(len(flipped)),
        "turned_on": float(any(not run["started_active"] for run in flipped)),
        "turned_off": float(any(run["started_active"] for run in flipped)),
        "gain_uv_per_e": 1e6 * worst["gain_v_per_e"],
    }
    for run in flipped:
        direction = "off" if run["started_active"] else "on"
        figures["pseudo_hit_%s_e" % direction] = run["change_v"] / run["gain_v_per_e"]
        figures["baseline_step_%s_mv" % direction] = 1e3 * run["baseline_step_v"]
    return figures


def main():
    try:
        values = pseudo_hit_figures([record_path(start) for start in STARTS])
    except measure.MeasurementError as error:
        sys.exit("measurement failed: %s" % error)
    for name, value in values.items():
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    main()
