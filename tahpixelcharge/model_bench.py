import json
import math
import os
import subprocess
import sys

import numpy
from scipy import optimize

from tahpixelcharge import figures, measure, model, simulate

SATURATION_ACROSS = 0.3
BUFFER_SPAN = (-0.8, 0.02)
EXTRA_DETECTOR = 100e-15
FIT_PERIOD = 20e-6
FIT_POINTS = 40000
FIT_WINDOW = 1.5e-6


# READING
def read_ac(path):
    frequency, columns = measure.read_wrdata(path, 6)
    gain, admittance, buffer = (columns[k] + 1j * columns[k + 1] for k in (0, 2, 4))
    return frequency, gain, admittance, buffer


# CLOSED LOOP
def closed_loop(frequency, gain, input_capacitance, feedback_capacitance, feedback_conductance):
    """Vout/I = -A / (s Cin + (1 + A)(s Cf + gf))"""
    s = 2j * math.pi * frequency
    return -gain / (s * input_capacitance + (1 + gain) * (s * feedback_capacitance + feedback_conductance))


def even_frequencies(period=FIT_PERIOD, points=FIT_POINTS):
    return numpy.arange(1, points) / period


def interpolate_response(frequency, response, grid):
    """A response known on a logarithmic grid, interpolated in log magnitude and phase over log frequency."""
    if frequency[0] > grid[0] or frequency[-1] < grid[-1]:
        raise measure.MeasurementError("the AC run does not cover %g to %g Hz" % (grid[0], grid[-1]))
    logs = numpy.log(grid)
    magnitude = numpy.interp(logs, numpy.log(frequency), numpy.log(numpy.abs(response)))
    phase = numpy.interp(logs, numpy.log(frequency), numpy.unwrap(numpy.angle(response)))
    return numpy.exp(magnitude + 1j * phase)


def pulse_response(grid, transimpedance, width=figures.HIT_WIDTH, window=FIT_WINDOW):
    """Output for 1 C spread evenly over `width`, from a transimpedance on the grid of even_frequencies.

    The response repeats every period, so the period must be long against the pulse's decay.
    """
    period = 1.0 / grid[0]
    spectrum = transimpedance * numpy.sinc(grid * width) * numpy.exp(-1j * math.pi * grid * width)
    samples = 2 * grid.size
    voltage = numpy.fft.irfft(numpy.concatenate([[spectrum[0].real], spectrum]), samples) * samples / period
    return voltage[:int(window * samples / period)]


def fit_loop(frequency, gain, admittance, cin, cf, gf, extras=(0.0, EXTRA_DETECTOR)):
    """A0 at the lowest frequency, then p1, p2 and Cin fitted to the transistors' pulse on every detector.

    A and Y give the transistors' closed loop, -A/(Y + s Cx), for any extra capacitance Cx at in.
    Two poles cannot follow A everywhere (it also bends below 100 kHz), and the Cin of the admittance
    fit only shows above 10 MHz. Fitted to A and Y alone, the model's peak did not move with the
    detector as the transistors' does, so p1, p2 and Cin are fitted to the closed loop's pulse on
    the bench's detector and on a larger one, and `cin` only starts the fit.
    """
    a0 = float(numpy.abs(gain[0]))
    share = cf / (cin + max(extras) + cf)
    if not a0 * share > 1.0:
        raise measure.MeasurementError("the loop gain does not exceed 1 on the largest detector")
    grid = even_frequencies()
    measured_gain = interpolate_response(frequency, gain, grid)
    measured_admittance = interpolate_response(frequency, admittance, grid)
    s = 2j * math.pi * grid
    targets = [pulse_response(grid, -measured_gain / (measured_admittance + s * extra)) for extra in extras]

    def error(logs):
        p1, p2, input_capacitance = numpy.exp(logs)
        fitted = a0 / ((1 + s / (2 * math.pi * p1)) * (1 + s / (2 * math.pi * p2)))
        return numpy.concatenate([
            (pulse_response(grid, closed_loop(grid, fitted, input_capacitance + extra, cf, gf)) - target)
            / numpy.abs(target).max() for extra, target in zip(extras, targets)])

    crossover = grid[numpy.argmin(numpy.abs(numpy.abs(measured_gain) * share - 1.0))]
    result = optimize.least_squares(error, numpy.log([crossover / (share * a0), 3 * crossover, cin]))
    if not result.success:
        raise measure.MeasurementError("the loop fit failed: %s" % result.message)
    first, second = sorted(numpy.exp(result.x[:2]))
    return a0, float(first), float(second), float(numpy.exp(result.x[2]))


# INPUT AND FEEDBACK
def fit_input(frequency, gain, admittance):
    """Cin, Cf and gf from Y = s Cin + (1 + A)(s Cf + gf), Y the input's admittance and A its gain to the core.

    Every point weighs alike, whatever the size of Y.
    """
    s = 2j * math.pi * frequency
    columns = numpy.column_stack([s, (1 + gain) * s, 1 + gain]) / numpy.abs(admittance)[:, None]
    target = admittance / numpy.abs(admittance)
    matrix = numpy.vstack([columns.real, columns.imag])
    solution = numpy.linalg.lstsq(matrix, numpy.concatenate([target.real, target.imag]), rcond=None)[0]
    fitted = numpy.column_stack([s, (1 + gain) * s, 1 + gain]) @ solution
    return solution, float(numpy.max(numpy.abs(fitted - admittance) / numpy.abs(admittance)))


def feedback_curve(time, current, across, input_voltage, input_capacitance, feedback_capacitance):
    """MF's current against v(in) - v(csa_out) from a slow ramp of the test current.

    The ramp also charges Cin and Cf, whose currents are taken off.
    """
    charging = (input_capacitance * numpy.gradient(input_voltage, time)
                + feedback_capacitance * numpy.gradient(across, time))
    return current - charging, across


def saturation_current(current, across, rise=SATURATION_ACROSS):
    """MF's current where v(in) - v(csa_out) first has risen by `rise` from rest."""
    risen = across - across[0]
    beyond = numpy.nonzero(risen >= rise)[0]
    if beyond.size == 0 or beyond[0] == 0:
        raise measure.MeasurementError("MF's curve does not rise by %g V within the ramp" % rise)
    k = beyond[0]
    return float(numpy.interp(rise, risen[k - 1:k + 1], current[k - 1:k + 1]))


# BUFFER
def buffer_curve(source, output, rest, span=BUFFER_SPAN):
    """The buffer's output against its input, both from rest, over `span` around rest."""
    inside = (source >= rest + span[0]) & (source <= rest + span[1])
    if source[0] > rest + span[0] or source[-1] < rest + span[1] or numpy.count_nonzero(inside) < 10:
        raise measure.MeasurementError("the buffer sweep does not cover %g to %g V around rest" % span)
    return source[inside] - rest, output[inside] - numpy.interp(rest, source, output)


def buffer_pole(frequency, response):
    """The buffer's single pole, where its gain is 3 dB below the low-frequency gain."""
    return measure.three_db_frequency(frequency, numpy.abs(response))


# BLOCK RUNS
def run_blocks(header, netlist, state, supply):
    """The block runs at the corner of `header`, with the control forced to `state`."""
    forced = simulate.nodeset(state, supply)
    folders = {name: simulate.run_bench(name, "benches/model_%s.sp" % name, header, netlist, forced)
               for name in ("buffer", "blocks")}
    for name, folder in folders.items():
        control = figures.read_named(os.path.join(folder, "%s_state.txt" % name), ["control_v"])["control_v"]
        if simulate.is_active(control) != (state == "active"):
            raise simulate.SimulationError("%s run: the control is not %s at the operating point" % (name, state))
    return folders["blocks"], folders["buffer"]


def parameters_from_runs(blocks, buffer_folder):
    """Model parameters from the block runs' files."""
    frequency, gain, admittance, buffer_response = read_ac(os.path.join(blocks, "blocks_ac.txt"))
    (cin, cf, gf), _ = fit_input(frequency, gain, admittance)
    if not (cin > 0 and cf > 0 and gf > 0):
        raise measure.MeasurementError("the input fit gives Cin %.3g, Cf %.3g, gf %.3g" % (cin, cf, gf))
    a0, p1, p2, cin = fit_loop(frequency, gain, admittance, cin, cf, gf)

    time, (current, across, input_voltage) = measure.read_wrdata(os.path.join(blocks, "blocks_feedback.txt"), 3)
    saturation = saturation_current(*feedback_curve(time, current, across, input_voltage, cin, cf))

    rest = figures.read_named(os.path.join(buffer_folder, "buffer_state.txt"), ["control_v", "core_rest_v"])["core_rest_v"]
    _, (source, output) = measure.read_wrdata(os.path.join(buffer_folder, "buffer_curve.txt"), 2)
    curve_in, curve_out = buffer_curve(source[::-1], output[::-1], rest)

    states = figures.read_named(os.path.join(blocks, "blocks_state.txt"), ["control_v", "extra_f"])
    noise_frequency, (spectrum,) = measure.read_wrdata(os.path.join(blocks, "blocks_noise_detector.txt"), 1)
    extra_frequency, (spectrum_extra,) = measure.read_wrdata(os.path.join(blocks, "blocks_noise_extra.txt"), 1)
    if not numpy.array_equal(noise_frequency, extra_frequency):
        raise measure.MeasurementError("the two noise runs differ in frequency")
    values = dict(open_loop_gain=a0, first_pole_hz=p1, second_pole_hz=p2, input_capacitance=cin,
                  feedback_capacitance=cf, feedback_conductance=gf, feedback_saturation=saturation,
                  buffer_pole_hz=buffer_pole(frequency, buffer_response), buffer_input=curve_in,
                  buffer_output=curve_out, noise_frequency=noise_frequency,
                  series_noise=numpy.zeros_like(noise_frequency), parallel_noise=numpy.zeros_like(noise_frequency))
    without_noise = model.Parameters(**values)
    series, parallel = model.noise_densities(without_noise, noise_frequency, spectrum, spectrum_extra,
                                             states["extra_f"])
    values.update(series_noise=series, parallel_noise=parallel)
    return model.Parameters(**values)


# FIGURES
def agreement(model_peak, transistor_peak):
    """Distance of the model's peak from the transistors', in percent of the transistors'."""
    if not (model_peak > 0 and transistor_peak > 0):
        raise measure.MeasurementError("agreement needs two positive peaks")
    return 100.0 * abs(model_peak - transistor_peak) / transistor_peak


def nominal_peak(parameters, charge_e):
    """The model's hit of the transistors' measured charge, scaled to 5618 e as the hit bench scales its own."""
    hit = model.hit_figures(parameters, charge_e)
    return dict(hit, peak_mv=hit["peak_mv"] * measure.NOMINAL_HIT_E / charge_e)


def model_figures(header, netlist, supply):
    transistors = simulate.hit("transistor_hit", header, netlist)
    larger = simulate.hit("transistor_hit_200f", header, netlist,
                          "cdetector_extra in 0 %g\n" % EXTRA_DETECTOR)
    state = "active" if simulate.is_active(transistors["control_end_v"]) else "idle"
    if simulate.is_active(larger["control_end_v"]) != (state == "active"):
        raise simulate.SimulationError("the two transistor hits end with the control in different states")
    blocks, buffer_folder = run_blocks(header, netlist, state, supply)
    parameters = parameters_from_runs(blocks, buffer_folder)
    with open(os.path.join(os.environ["SIGNOFF_DIR"], "model_parameters.json"), "w") as handle:
        json.dump(parameters.to_dict(), handle, indent=1)
    hit = nominal_peak(parameters, transistors["charge_e"])
    hit_200f = nominal_peak(parameters.with_detector(model.BENCH_DETECTOR + EXTRA_DETECTOR), larger["charge_e"])
    return {
        "peak_error_pct": agreement(hit["peak_mv"], transistors["peak_mv"]),
        "peak_error_200f_pct": agreement(hit_200f["peak_mv"], larger["peak_mv"]),
        "peak_difference_pct": 100.0 * (hit["peak_mv"] / transistors["peak_mv"] - 1.0),
        "peak_difference_200f_pct": 100.0 * (hit_200f["peak_mv"] / larger["peak_mv"] - 1.0),
        "model_peak_mv": hit["peak_mv"],
        "transistor_peak_mv": transistors["peak_mv"],
        "model_peak_200f_mv": hit_200f["peak_mv"],
        "transistor_peak_200f_mv": larger["peak_mv"],
        "transistor_charge_e": transistors["charge_e"],
        "model_peaking_ns": hit["peaking_ns"],
        "transistor_peaking_ns": transistors["peaking_ns"],
        "model_peaking_200f_ns": hit_200f["peaking_ns"],
        "transistor_peaking_200f_ns": larger["peaking_ns"],
        "model_return_us": hit["return_us"],
        "transistor_return_us": transistors["return_us"],
        "model_enc_e": model.enc_electrons(parameters),
        "charge_loss_pct": 100.0 * model.charge_loss(parameters),
        "open_loop_gain": parameters.open_loop_gain,
        "first_pole_khz": 1e-3 * parameters.first_pole_hz,
        "second_pole_mhz": 1e-6 * parameters.second_pole_hz,
        "input_capacitance_ff": 1e15 * parameters.input_capacitance,
        "cf_fitted_ff": 1e15 * parameters.feedback_capacitance,
        "feedback_conductance_ns": 1e9 * parameters.feedback_conductance,
        "feedback_saturation_na": 1e9 * parameters.feedback_saturation,
        "buffer_gain": parameters.buffer_gain,
        "buffer_pole_mhz": 1e-6 * parameters.buffer_pole_hz,
        "control_active": float(state == "active"),
    }


def main():
    try:
        header, netlist, _temperature, supply = simulate.corner()
        values = model_figures(header, netlist, supply)
    except (KeyError, OSError, ValueError, simulate.SimulationError, measure.MeasurementError, model.ModelError,
            subprocess.TimeoutExpired) as error:
        sys.exit("model failed: %s" % error)
    simulate.print_figures(values)


if __name__ == "__main__":
    main()
