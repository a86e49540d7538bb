import glob
import os
import re
import sys

import numpy

from tahpixelcharge import figures, measure
from tahpixelcharge.figures import HIT_START, HIT_WIDTH


def _span(time, start, stop):
    inside = (time >= start) & (time <= stop)
    if numpy.count_nonzero(inside) < 2:
        raise measure.MeasurementError("no samples between %g and %g s" % (start, stop))
    return inside


def hit_gain(time, out, probe, start=HIT_START):
    """Charge of the nominal hit in electrons and out's fall per electron."""
    charge = measure.hit_charge(time, probe, start, HIT_WIDTH)
    height = measure.falling_pulse(time, out, start, start + 2e-6)[1]
    return charge, height / charge


# SUPPLY STEP
# Name, time and size of each step on the supply.
STEPS = (
    ("step_up_1mv", 15e-6, 1e-3),
    ("step_down_1mv", 30e-6, -1e-3),
    ("step_up_10mv", 45e-6, 10e-3),
    ("step_down_10mv", 60e-6, -10e-3),
)
STEP_WINDOW = 5e-6
LEVEL_SPAN = 500e-9
QUIET_SPAN = 2e-6
QUIET_LIMIT = 0.5e-3
SUPPLY_TOLERANCE = 0.2


def level_before(time, voltage, start, span=LEVEL_SPAN):
    return float(numpy.mean(voltage[_span(time, start - span, start - 10e-9)]))


def level_after(time, voltage, start, window=STEP_WINDOW, span=LEVEL_SPAN):
    return float(numpy.mean(voltage[_span(time, start + window - span, start + window)]))


def largest_excursion(time, voltage, start, window=STEP_WINDOW):
    """Largest distance of `voltage` from its level before `start`, within `window` after it.

    The result is positive where the voltage falls, as out does for a hit.
    """
    if time[0] > start - LEVEL_SPAN or time[-1] < start + window:
        raise measure.MeasurementError("the record does not cover %g to %g s" % (start - LEVEL_SPAN, start + window))
    level = level_before(time, voltage, start)
    fall = level - voltage[_span(time, start, start + window)]
    return float(fall[numpy.argmax(numpy.abs(fall))])


def check_step(time, out, supply, start, size):
    """Raise unless out was quiet before the step and the supply moved by `size`."""
    quiet = numpy.ptp(out[_span(time, start - QUIET_SPAN, start - 10e-9)])
    if quiet > QUIET_LIMIT:
        raise measure.MeasurementError("out moves %.2f mV in the %g s before the step at %g s"
                                       % (1e3 * quiet, QUIET_SPAN, start))
    moved = level_after(time, supply, start) - level_before(time, supply, start)
    if abs(moved - size) > SUPPLY_TOLERANCE * abs(size):
        raise measure.MeasurementError("the supply moved %.3g mV at %g s, expected %.3g mV"
                                       % (1e3 * moved, start, 1e3 * size))


def supply_step_figures(path, steps=STEPS):
    time, (out, probe, supply) = measure.read_wrdata(path, 3)
    charge, gain = hit_gain(time, out, probe)
    values = {}
    for name, start, size in steps:
        check_step(time, out, supply, start, size)
        values[name + "_e"] = largest_excursion(time, out, start) / gain
    for name, start, _size in steps:
        values[name + "_shift_mv"] = 1e3 * (level_after(time, out, start) - level_before(time, out, start))
    values["gain_uv_per_e"] = 1e6 * gain
    values["charge_e"] = charge
    return values


# LEAKAGE
RETURN_LIMIT = 5e-6
RETURN_FRACTION = 0.05
CORE_FLOOR = 0.25
BRACKET_LIMIT = 10e-12


def leakage_run(path, start=HIT_START):
    """Total leakage into in and the fate of the hit in one record of the sweep.

    The extra leakage must hold still through the record. The detector's own leakage is
    read from its bias source before the hit.
    """
    time, (out, probe, core, extra, detector) = measure.read_wrdata(path, 5)
    if numpy.ptp(extra) > 1e-15 + 1e-6 * abs(extra[0]):
        raise measure.MeasurementError("%s: the extra leakage moves during the record" % path)
    if extra[0] < 0:
        raise measure.MeasurementError("%s: the extra leakage flows out of in" % path)
    own = -numpy.mean(detector[_span(time, start - LEVEL_SPAN, start - 10e-9)])
    if own <= 0:
        raise measure.MeasurementError("%s: the detector does not leak into in" % path)
    run = {"extra": float(extra[0]), "total": float(extra[0] + own), "detector": float(own),
           "return_time": float("nan"), "charge": float("nan")}

    if numpy.min(core) < CORE_FLOOR:
        run.update(stopped=True, late=True)
        return run
    charge, _gain = hit_gain(time, out, probe, start)
    baseline, height, peak_time = measure.falling_pulse(time, out, start, start + 2e-6)
    if abs(out[-1] - baseline) > RETURN_FRACTION * height:
        run.update(stopped=True, late=True, charge=charge)
        return run
    back = measure.return_time(time, out, baseline, height, peak_time, start, RETURN_FRACTION)
    run.update(stopped=False, late=back > RETURN_LIMIT, charge=charge, return_time=back)
    return run


def leakage_limit(runs, key, bracket_limit=BRACKET_LIMIT):
    """Middle of the bracket of total leakage where `key` turns from false to true.

    Every run below the bracket must be false and every run above it true.
    """
    ordered = sorted(runs, key=lambda run: run["total"])
    flags = [bool(run[key]) for run in ordered]
    if not any(flags):
        raise measure.MeasurementError("no run of the sweep is %s" % key)
    if all(flags):
        raise measure.MeasurementError("every run of the sweep is %s" % key)
    first = flags.index(True)
    if not all(flags[first:]):
        raise measure.MeasurementError("the runs are not %s from one leakage upward" % key)
    below, above = ordered[first - 1]["total"], ordered[first]["total"]
    if above - below > bracket_limit:
        raise measure.MeasurementError("%s is bracketed only to %.3g nA" % (key, 1e9 * (above - below)))
    return 0.5 * (below + above), above - below


def record_paths(directory):
    """Records of the sweep in the order they were run; the numbering must have no gap."""
    found = {}
    for path in glob.glob(os.path.join(directory, "leakage_*.txt")):
        match = re.fullmatch(r"leakage_(\d+)\.txt", os.path.basename(path))
        if match:
            found[int(match.group(1))] = path
    if not found:
        raise measure.MeasurementError("no leakage_*.txt record in %s" % directory)
    if sorted(found) != list(range(len(found))):
        raise measure.MeasurementError("the leakage records in %s are not numbered 0 to %d"
                                       % (directory, len(found) - 1))
    return [found[index] for index in range(len(found))]


def leakage_figures(directory):
    runs = [leakage_run(path) for path in record_paths(directory)]
    quiet = min(runs, key=lambda run: run["extra"])
    if quiet["extra"] != 0 or quiet["late"]:
        raise measure.MeasurementError("the sweep has no run without extra leakage that returns in time")
    return_limit, return_bracket = leakage_limit(runs, "late")
    stop_limit, stop_bracket = leakage_limit(runs, "stopped")
    return {
        "leak_return_limit_na": 1e9 * return_limit,
        "leak_stop_limit_na": 1e9 * stop_limit,
        "leak_bracket_na": 1e9 * max(return_bracket, stop_bracket),
        "detector_leak_na": 1e9 * quiet["detector"],
        "return_us": 1e6 * quiet["return_time"],
        "charge_e": quiet["charge"],
        "leak_runs": len(runs),
    }


BENCHES = {
    "supply_step": lambda: supply_step_figures(figures.run_file("supply_step.txt")),
    "leakage": lambda: leakage_figures(os.environ.get("SIGNOFF_DIR", ".")),
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.exit("usage: python3 -m tahpixelcharge.disturbance %s" % "|".join(BENCHES))
    figures.report(BENCHES[argv[1]])


if __name__ == "__main__":
    main(sys.argv)
