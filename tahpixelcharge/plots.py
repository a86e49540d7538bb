import argparse
import csv
import math
import os
import sys
import time as clock

import numpy
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from tahpixelcharge import figures, measure, records

ROOT = records.ROOT
CORNERS = records.CORNERS
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
SIZE_IN = (6.0, 4.0)
DPI = 100
HIT_SPAN_NS = 2000.0
CHARGE_AXIS_E = (0.0, 21000.0)
NOISE_AXIS_HZ = (1e3, 1e9)


class PlotError(Exception):
    pass


def shown(path):
    relative = os.path.relpath(path)
    return path if relative.startswith("..") else relative


# READING RECORDS
def read_record(path, numbers, words=()):
    """Columns of a record CSV as float arrays (`numbers`) and string lists (`words`).

    Every cell of those columns must be there and, for `numbers`, be a finite number.
    """
    try:
        with open(path, newline="") as handle:
            lines = [line for line in handle if line.strip() and not line.lstrip().startswith("#")]
    except OSError as error:
        raise PlotError("cannot read %s: %s" % (shown(path), error.strerror)) from error

    # numpy.genfromtxt with names=True takes its names from the first comment line, so the
    # comments are dropped here and the rest is read as plain CSV.
    reader = csv.DictReader(lines)
    header = [name.strip() for name in reader.fieldnames or []]
    missing = [name for name in list(numbers) + list(words) if name not in header]
    if missing:
        raise PlotError("%s has no column %s" % (shown(path), ", ".join(missing)))
    reader.fieldnames = header

    columns = {name: [] for name in list(numbers) + list(words)}
    row_number = 0
    for row_number, row in enumerate(reader, start=1):
        if None in row or any(row[name] is None for name in columns):
            raise PlotError("%s: data row %d has %s cells than the header"
                            % (shown(path), row_number, "more" if None in row else "fewer"))
        for name in words:
            columns[name].append(row[name].strip())
        for name in numbers:
            try:
                value = float(row[name])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise PlotError("%s: %s in data row %d is %r, not a number"
                                % (shown(path), name, row_number, row[name].strip()))
            columns[name].append(value)
    if row_number == 0:
        raise PlotError("%s holds no data rows" % shown(path))
    return {name: numpy.array(values) if name in numbers else values for name, values in columns.items()}


def per_corner(path, record, value_names, count=None):
    """Rows of a record with a corner column, split by corner; every corner must be there."""
    corners = record["corner"]
    unknown = sorted(set(corners) - set(CORNERS))
    if unknown:
        raise PlotError("%s names unknown corners %s" % (shown(path), ", ".join(unknown)))
    split = {}
    for corner in CORNERS:
        chosen = numpy.array([name == corner for name in corners])
        if not chosen.any():
            raise PlotError("%s has no row for %s" % (shown(path), corner))
        if count is not None and numpy.count_nonzero(chosen) != count:
            raise PlotError("%s has %d rows for %s, expected %d"
                            % (shown(path), numpy.count_nonzero(chosen), corner, count))
        split[corner] = {name: record[name][chosen] for name in value_names}
    return split


def sorted_sweep(path, record, axis):
    if record[axis].size < 2:
        raise PlotError("%s needs at least two rows" % shown(path))
    order = numpy.argsort(record[axis])
    if numpy.any(numpy.diff(record[axis][order]) == 0):
        raise PlotError("%s repeats a value of %s" % (shown(path), axis))
    return {name: values[order] for name, values in record.items()}


# HIT RUNS
def run_hit(corner):
    """Out against time and the figures of one hit at `corner` on the extracted core."""
    started = clock.time()
    try:
        _, folder, missed = records.signoff_sim("hit", corner)
    except records.RecordError as error:
        raise PlotError(str(error)) from error
    for row in missed:
        print("note: the hit at %s misses row %s, and is plotted all the same" % (corner, row), file=sys.stderr)

    # Every hit run empties the same folder, so the record is read before the next corner
    # starts. A record older than this run would be a stale one left by an earlier run.
    path = os.path.join(folder, "hit.txt")
    if not os.path.isfile(path) or os.path.getmtime(path) < started - 1.0:
        raise PlotError("the hit at %s left no fresh %s" % (corner, shown(path)))
    try:
        time, (out, _probe, _control, _core) = measure.read_wrdata(path, 4)
        hit = figures.hit_figures(path)
    except measure.MeasurementError as error:
        raise PlotError("%s: %s" % (shown(path), error)) from error
    shown_part = (time >= figures.HIT_START) & (time <= figures.HIT_START + 1e-9 * HIT_SPAN_NS)
    return {"time_ns": 1e9 * (time[shown_part] - figures.HIT_START),
            "out_mv": 1e3 * (out[shown_part] - hit["baseline_v"]), "peak_mv": hit["peak_mv"]}


# DRAWING
def new_figure(rows=1):
    figure = Figure(figsize=SIZE_IN, dpi=DPI)
    FigureCanvasAgg(figure)
    if rows == 1:
        return figure, figure.subplots()
    return figure, figure.subplots(rows, 1, sharex=True, gridspec_kw={"height_ratios": [2, 1]})


def save(figure, path, source):
    figure.tight_layout()
    try:
        figure.savefig(path, dpi=DPI)
    except OSError as error:
        raise PlotError("cannot write %s: %s" % (shown(path), error.strerror)) from error
    print("generated %s from %s" % (shown(path), source))


def plot_hits(hits, output):
    figure, axes = new_figure()
    for corner in CORNERS:
        hit = hits[corner]
        axes.plot(hit["time_ns"], hit["out_mv"], color=COLOURS[corner],
                  label="%s, peak %.1f mV at 5618 e" % (corner, hit["peak_mv"]))
    axes.set_xlim(0.0, HIT_SPAN_NS)
    axes.set_xlabel("time from hit start (ns)")
    axes.set_ylabel("out - baseline (mV)")
    axes.set_title("5618 e hit, extracted core", fontsize="medium")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower right", fontsize="small")
    path = os.path.join(output, "plot_hit_corners.png")
    save(figure, path, "signoff sim hit at %s (extracted core)" % ", ".join(CORNERS))


def load_linearity(records):
    model_path = os.path.join(records, "linearity_model.csv")
    points_path = os.path.join(records, "linearity_transistors.csv")
    model_names = ["%s_mv" % corner for corner in CORNERS]
    model = sorted_sweep(model_path, read_record(model_path, ["charge_e"] + model_names), "charge_e")
    if model["charge_e"].size < 3:
        raise PlotError("%s needs at least three charges for a line and its residual" % shown(model_path))
    points = read_record(points_path, ["charge_e", "peak_mv", "model_mv"], ["corner"])
    points = per_corner(points_path, points, ["charge_e", "peak_mv"])
    return {"paths": (model_path, points_path), "model": model, "points": points}


def plot_linearity(data, output):
    figure, (upper, lower) = new_figure(rows=2)
    charge = data["model"]["charge_e"]
    for corner in CORNERS:
        peak = data["model"]["%s_mv" % corner]
        points = data["points"][corner]
        upper.plot(charge, peak, color=COLOURS[corner], label="%s model" % corner)
        upper.plot(points["charge_e"], points["peak_mv"], "o", color=COLOURS[corner], markersize=4,
                   label="%s transistors" % corner)

        slope, offset = numpy.polyfit(charge, peak, 1)
        residual = 100.0 * (peak - (slope * charge + offset)) / peak[numpy.argmax(charge)]
        lower.plot(charge, residual, color=COLOURS[corner], label=corner)

    upper.set_ylabel("peak (mV)")
    upper.set_title("peak against charge", fontsize="medium")
    upper.legend(loc="upper left", fontsize="x-small", ncol=3)
    lower.axhline(0.0, color="grey", linewidth=0.8)
    # The linearity bench's top hit reaches about 24000 e at slow, so the axis is widened
    # past 21000 e where a point would otherwise fall off the plot.
    largest = max([charge.max()] + [data["points"][corner]["charge_e"].max() for corner in CORNERS])
    lower.set_xlim(CHARGE_AXIS_E[0], max(CHARGE_AXIS_E[1], 1.03 * largest))
    lower.set_xlabel("charge (e)")
    lower.set_ylabel("model INL (% FS)")
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
    path = os.path.join(output, "plot_linearity.png")
    save(figure, path, "%s and %s (model and extracted core)" % tuple(shown(name) for name in data["paths"]))


def load_enc(records):
    sweep_path = os.path.join(records, "enc_sweep.csv")
    points_path = os.path.join(records, "enc_transistors.csv")
    sweep = read_record(sweep_path, ["detector_ff"] + ["%s_e" % corner for corner in CORNERS])
    points = read_record(points_path, ["detector_ff", "enc_e"], ["corner"])
    return {"paths": (sweep_path, points_path), "sweep": sorted_sweep(sweep_path, sweep, "detector_ff"),
            "points": per_corner(points_path, points, ["detector_ff", "enc_e"], count=1)}


def plot_enc(data, output):
    figure, axes = new_figure()
    detector = data["sweep"]["detector_ff"]
    for corner in CORNERS:
        points = data["points"][corner]
        axes.plot(detector, data["sweep"]["%s_e" % corner], color=COLOURS[corner], label="%s model" % corner)
        axes.plot(points["detector_ff"], points["enc_e"], "o", color=COLOURS[corner],
                  label="%s transistors" % corner)
    axes.set_xlabel("detector capacitance (fF)")
    axes.set_ylabel("ENC (e rms)")
    axes.set_title("ENC against detector capacitance", fontsize="medium")
    axes.set_ylim(bottom=0.0)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower right", fontsize="small", ncol=3)
    path = os.path.join(output, "plot_enc_sweep.png")
    save(figure, path, "%s and %s (model and extracted core)" % tuple(shown(name) for name in data["paths"]))


def load_noise(records):
    path = os.path.join(records, "noise_spectrum.csv")
    names = ["%s_%s" % (kind, corner) for kind in ("transistor", "model") for corner in CORNERS]
    spectrum = sorted_sweep(path, read_record(path, ["frequency_hz"] + names), "frequency_hz")
    for name, values in spectrum.items():
        if numpy.any(values <= 0):
            raise PlotError("%s: %s holds values at or below zero, which a log axis cannot show"
                            % (shown(path), name))
    return {"path": path, "spectrum": spectrum}


def plot_noise(data, output):
    figure, axes = new_figure()
    spectrum = data["spectrum"]
    for corner in CORNERS:
        axes.loglog(spectrum["frequency_hz"], 1e9 * spectrum["transistor_%s" % corner], color=COLOURS[corner],
                    linewidth=2.5, alpha=0.5, label="%s transistors" % corner)
        axes.loglog(spectrum["frequency_hz"], 1e9 * spectrum["model_%s" % corner], "--", color=COLOURS[corner],
                    linewidth=1.2, label="%s model" % corner)
    axes.set_xlim(*NOISE_AXIS_HZ)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/sqrt(Hz))")
    axes.set_title("output noise density, 100 fF detector", fontsize="medium")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left", fontsize="small", ncol=3)
    path = os.path.join(output, "plot_noise_spectrum.png")
    save(figure, path, "%s (model and extracted core)" % shown(data["path"]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tahpixelcharge.plots")
    parser.add_argument("--records", default=os.path.join(ROOT, "doc", "records"))
    parser.add_argument("--output", default=os.path.join(ROOT, "doc"))
    parser.add_argument("--no-hit", action="store_true", help="skip the hit plot and its three simulations")
    arguments = parser.parse_args(argv)

    # Every record is read before the hit runs, so a bad CSV stops the module in seconds
    # and not after three transients.
    try:
        linearity = load_linearity(arguments.records)
        enc = load_enc(arguments.records)
        noise = load_noise(arguments.records)
        hits = {} if arguments.no_hit else {corner: run_hit(corner) for corner in CORNERS}

        try:
            os.makedirs(arguments.output, exist_ok=True)
        except OSError as error:
            raise PlotError("cannot make %s: %s" % (shown(arguments.output), error.strerror)) from error
        if hits:
            plot_hits(hits, arguments.output)
        plot_linearity(linearity, arguments.output)
        plot_enc(enc, arguments.output)
        plot_noise(noise, arguments.output)
    except PlotError as error:
        sys.exit("plots failed: %s" % error)


if __name__ == "__main__":
    main()
