import math
from dataclasses import asdict, dataclass, fields

import numpy
from scipy import integrate, optimize, signal

from tahpixelcharge.figures import HIT_WIDTH
from tahpixelcharge.measure import ELECTRON, LINEAR_RANGE_E, NOMINAL_HIT_E, MeasurementError, return_time

HIT_EDGE = 1e-9
HIT_WINDOW = 2e-6
NOISE_BAND_HZ = (1e3, 1e9)
BENCH_DETECTOR = 100e-15


class ModelError(Exception):
    pass


# PARAMETERS
@dataclass(frozen=True)
class Parameters:
    open_loop_gain: float
    first_pole_hz: float
    second_pole_hz: float
    input_capacitance: float
    feedback_capacitance: float
    feedback_conductance: float
    feedback_saturation: float
    buffer_pole_hz: float
    buffer_input: tuple
    buffer_output: tuple
    noise_frequency: tuple
    series_noise: tuple
    parallel_noise: tuple

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if item.type is tuple:
                array = _numbers(item.name, value)
                object.__setattr__(self, item.name, tuple(array.tolist()))
            elif not _is_number(value) or not value > 0:
                raise ModelError("%s must be a positive number, not %r" % (item.name, value))
        if len(self.buffer_input) != len(self.buffer_output) or len(self.buffer_input) < 2:
            raise ModelError("the buffer curve needs two equal columns of at least two points")
        if numpy.any(numpy.diff(self.buffer_input) <= 0):
            raise ModelError("the buffer curve's input must rise")
        if not len(self.noise_frequency) == len(self.series_noise) == len(self.parallel_noise):
            raise ModelError("the noise densities and their frequencies differ in length")
        if numpy.any(numpy.diff(self.noise_frequency) <= 0) or self.noise_frequency[0] <= 0:
            raise ModelError("the noise frequencies must be positive and rise")
        if min(self.series_noise) < 0 or min(self.parallel_noise) < 0:
            raise ModelError("a noise density is negative")

    @classmethod
    def from_dict(cls, values):
        names = [item.name for item in fields(cls)]
        missing = [name for name in names if name not in values]
        unknown = [name for name in values if name not in names]
        if missing or unknown:
            raise ModelError("parameters missing: %s, unknown: %s" % (missing or "none", unknown or "none"))
        return cls(**values)

    def to_dict(self):
        return asdict(self)

    @property
    def buffer_gain(self):
        return float(numpy.interp(0.0, self.buffer_input, numpy.gradient(self.buffer_output, self.buffer_input)))

    def with_detector(self, detector):
        """The same pixel on a detector of another capacitance."""
        values = self.to_dict()
        values["input_capacitance"] = self.input_capacitance - BENCH_DETECTOR + detector
        return Parameters(**values)


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _numbers(name, value):
    try:
        array = numpy.asarray(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelError("%s holds something that is not a number" % name) from error
    if array.ndim != 1 or array.size == 0 or not numpy.all(numpy.isfinite(array)):
        raise ModelError("%s must be a list of finite numbers" % name)
    return array


# TRANSFER FUNCTIONS
# Polynomials in s, highest power first, as scipy.signal takes them.
def poles(p):
    """(1 + s/p1)(1 + s/p2)"""
    w1, w2 = 2 * math.pi * p.first_pole_hz, 2 * math.pi * p.second_pole_hz
    return numpy.polymul([1 / w1, 1], [1 / w2, 1])


def open_loop(p):
    """A(s) = A0 / ((1 + s/p1)(1 + s/p2))"""
    return signal.TransferFunction([p.open_loop_gain], poles(p))


def charge_gain(p):
    """Vout/Q = -A / (Cin + Cf (1 + A)), MF left out."""
    d = poles(p)
    a0 = p.open_loop_gain
    denominator = numpy.polyadd(p.input_capacitance * d, p.feedback_capacitance * numpy.polyadd(d, [a0]))
    return signal.TransferFunction([-a0], denominator)


def charge_loss(p):
    """Share of the charge that finite A0 leaves on Cin: 1 - |Vout/Q| Cf at low frequency."""
    gain = charge_gain(p)
    return 1.0 - abs(gain.num[-1] / gain.den[-1]) * p.feedback_capacitance


def _feedback(p):
    """Cf and MF in parallel: s Cf + gf"""
    return numpy.array([p.feedback_capacitance, p.feedback_conductance])


def _loop_denominator(p):
    """D s Cin + (D + A0)(s Cf + gf), so that A/(s Cin + (1 + A) yf) = A0 / this."""
    d = poles(p)
    return numpy.polyadd(numpy.polymul(d, [p.input_capacitance, 0.0]),
                         numpy.polymul(numpy.polyadd(d, [p.open_loop_gain]), _feedback(p)))


def transimpedance(p):
    """Vout/I = -A / (s Cin + (1 + A)(s Cf + gf)), current into the input."""
    return signal.TransferFunction([-p.open_loop_gain], _loop_denominator(p))


def series_noise_gain(p):
    """Vout/en = -A (s Cin + yf) / (s Cin + (1 + A) yf), en in series with the input device."""
    numerator = -p.open_loop_gain * numpy.polyadd([p.input_capacitance, 0.0], _feedback(p))
    return signal.TransferFunction(numerator, _loop_denominator(p))


def buffer(p):
    """G / (1 + s/pb), G the buffer curve's slope at rest."""
    return signal.TransferFunction([p.buffer_gain], [1 / (2 * math.pi * p.buffer_pole_hz), 1])


def _cascade(first, second):
    return signal.TransferFunction(numpy.polymul(first.num, second.num), numpy.polymul(first.den, second.den))


def output_transimpedance(p):
    return _cascade(transimpedance(p), buffer(p))


def _response(system, frequency):
    return signal.freqs(system.num, system.den, worN=2 * math.pi * numpy.asarray(frequency))[1]


# SMALL HIT
def impulse_hit(p, charge_e, time):
    """Output for a charge delivered at once, through the linear model."""
    _, volts_per_coulomb = signal.impulse(output_transimpedance(p), T=time)
    return charge_e * ELECTRON * volts_per_coulomb


# HIT
def feedback_current(p, across):
    """MF beyond its standing current: gf for small signals, the saturation current for large ones.

    The same curve holds in both directions.
    """
    scale = p.feedback_saturation / p.feedback_conductance
    return math.copysign(p.feedback_saturation * -math.expm1(-abs(across) / scale), across)


def pulse_current(charge_e, width=HIT_WIDTH, edge=HIT_EDGE):
    """The benches' pulse: linear edges and a flat top, holding charge_e."""
    height = charge_e * ELECTRON / width
    return lambda t: height * numpy.interp(t, [0.0, edge, width, width + edge], [0.0, 1.0, 1.0, 0.0],
                                           left=0.0, right=0.0)


def hit(p, charge_e, stop=HIT_WINDOW, points=4001):
    """Core and buffer output for a hit at t = 0, with MF and the buffer curve as they are.

    States: input node, first pole's output, core output, buffer output, all from rest.
        dx/dt     = w1 (-A0 vin - x)
        dvcore/dt = w2 (x - vcore)
        (Cin + Cf) dvin/dt = i(t) - iMF(vin - vcore) + Cf dvcore/dt
        dvout/dt  = wb (buffer(vcore) - vout)
    """
    w1, w2, wb = (2 * math.pi * f for f in (p.first_pole_hz, p.second_pole_hz, p.buffer_pole_hz))
    current = pulse_current(charge_e)
    curve_in, curve_out = numpy.array(p.buffer_input), numpy.array(p.buffer_output)
    if charge_e < 0:
        raise ModelError("a hit brings a positive charge")

    def derivative(t, state):
        vin, x, vcore, vout = state
        dx = w1 * (-p.open_loop_gain * vin - x)
        dcore = w2 * (x - vcore)
        din = (current(t) - feedback_current(p, vin - vcore) + p.feedback_capacitance * dcore) / (
            p.input_capacitance + p.feedback_capacitance)
        dout = wb * (numpy.interp(vcore, curve_in, curve_out) - vout)
        return [din, dx, dcore, dout]

    time = numpy.linspace(0.0, stop, points)
    solution = integrate.solve_ivp(derivative, (0.0, stop), [0.0, 0.0, 0.0, 0.0], method="LSODA", t_eval=time,
                                   max_step=HIT_EDGE, rtol=1e-7, atol=1e-12)
    if not solution.success:
        raise ModelError("the hit did not solve: %s" % solution.message)
    if solution.y[2].min() < curve_in[0]:
        raise ModelError("the core swings beyond the buffer curve")
    return solution.t, solution.y[2], solution.y[3]


def hit_figures(p, charge_e=NOMINAL_HIT_E):
    # A large hit returns at MF's saturation current, so the window grows with the charge.
    stop = max(HIT_WINDOW, 2.0 * charge_e * ELECTRON / p.feedback_saturation)
    time, core, out = hit(p, charge_e, stop=stop, points=int(stop / 0.5e-9) + 1)
    index = numpy.argmin(out)
    height = -out[index]
    if height <= 0:
        raise ModelError("the model gives no falling pulse")
    try:
        back = return_time(time, out, 0.0, height, time[index], 0.0)
    except MeasurementError as error:
        raise ModelError("the model's pulse: %s" % error) from error
    return {
        "peak_mv": 1e3 * height,
        "gain_uv_per_e": 1e6 * height / charge_e,
        "core_peak_mv": -1e3 * core.min(),
        "peaking_ns": 1e9 * time[index],
        "return_us": 1e6 * back,
    }


# NOISE
def noise_gains(p, frequency):
    """Squared gains to the output of series noise (Vout/en) and of parallel noise (Vout/I), buffer included."""
    through_buffer = numpy.abs(_response(buffer(p), frequency)) ** 2
    return (through_buffer * numpy.abs(_response(series_noise_gain(p), frequency)) ** 2,
            through_buffer * numpy.abs(_response(transimpedance(p), frequency)) ** 2)


def output_noise_density(p, frequency=None):
    """Output noise power density: series noise through Vout/en, parallel noise through Vout/I."""
    frequency = numpy.array(p.noise_frequency if frequency is None else frequency)
    series = numpy.interp(frequency, p.noise_frequency, p.series_noise)
    parallel = numpy.interp(frequency, p.noise_frequency, p.parallel_noise)
    series_gain, parallel_gain = noise_gains(p, frequency)
    return frequency, series_gain * series + parallel_gain * parallel


def output_noise_rms(p, band=NOISE_BAND_HZ):
    frequency = numpy.geomspace(band[0], band[1], 1201)
    frequency, density = output_noise_density(p, frequency)
    return math.sqrt(numpy.trapezoid(density, frequency))


def enc_electrons(p, detector=BENCH_DETECTOR):
    """Output noise over the gain of a nominal hit, both on the same detector."""
    on_detector = p.with_detector(detector)
    gain = hit_figures(on_detector)["gain_uv_per_e"] * 1e-6
    return output_noise_rms(on_detector) / gain


def noise_densities(p, frequency, spectrum, spectrum_extra, extra):
    """Series and parallel densities that give both output spectra, the second with `extra` at the input.

    At each frequency the two spectra are two equations in the two densities, solved for
    densities that are not negative.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    rows = [noise_gains(system, frequency) for system in (p, p.with_detector(BENCH_DETECTOR + extra))]
    series, parallel = [], []
    for k in range(frequency.size):
        matrix = numpy.array([[rows[0][0][k], rows[0][1][k]], [rows[1][0][k], rows[1][1][k]]])
        target = numpy.array([spectrum[k] ** 2, spectrum_extra[k] ** 2])
        scale = numpy.abs(matrix).max(axis=0)
        solution, _ = optimize.nnls(matrix / scale / target[:, None], numpy.ones(2))
        series.append(solution[0] / scale[0])
        parallel.append(solution[1] / scale[1])
    return numpy.array(series), numpy.array(parallel)


# LINEARITY
def linearity_record(p, span=LINEAR_RANGE_E, count=100):
    charges = numpy.linspace(span[0], span[1], count)
    peaks = numpy.array([hit_figures(p, charge)["peak_mv"] * 1e-3 for charge in charges])
    return charges, peaks
