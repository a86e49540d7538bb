import math

import numpy
import pytest
from scipy import signal

from tahpixelcharge import measure, model, model_bench, records

ELECTRON = model.ELECTRON


def parameters(**changes):
    values = dict(open_loop_gain=1000.0, first_pole_hz=1e5, second_pole_hz=1e13, input_capacitance=100e-15,
                  feedback_capacitance=5e-15, feedback_conductance=1e-12, feedback_saturation=1e-6,
                  buffer_pole_hz=1e13, buffer_input=(-2.0, 1.0), buffer_output=(-2.0, 1.0),
                  noise_frequency=(1e2, 1e10), series_noise=(0.0, 0.0), parallel_noise=(0.0, 0.0))
    values.update(changes)
    return model.Parameters(**values)


# CLOSED LOOP
def test_charge_gain_tends_to_one_over_cf():
    for a0, error in ((1e2, 0.2), (1e6, 1e-4)):
        gain = model.charge_gain(parameters(open_loop_gain=a0))
        dc = gain.num[-1] / gain.den[-1]
        assert dc == pytest.approx(-1.0 / 5e-15, rel=error)
    finite = model.charge_gain(parameters(open_loop_gain=1e2))
    assert finite.num[-1] / finite.den[-1] == pytest.approx(-1e2 / (100e-15 + 5e-15 * 101), rel=1e-9)


def test_charge_loss_of_a_finite_gain():
    """(Cin + Cf)/(Cin + Cf (1 + A0)): 105/(100 + 5 * 101) for A0 = 100."""
    assert model.charge_loss(parameters(open_loop_gain=100.0)) == pytest.approx(105.0 / 605.0, rel=1e-9)
    assert model.charge_loss(parameters(open_loop_gain=1e6)) < 3e-5


def test_one_pole_loop_step():
    """A one-pole A: -Q A0 w1/((Cin + Cf) wc) (1 - exp(-wc t)), wc = w1 (1 + A0 Cf/(Cin + Cf))."""
    p = parameters()
    time = numpy.linspace(0, 200e-9, 2001)
    volts = model.impulse_hit(p, 1000.0, time)
    w1 = 2 * math.pi * 1e5
    wc = w1 * (1 + 1000.0 * 5e-15 / 105e-15)
    expected = -1000.0 * ELECTRON * 1000.0 * w1 / (105e-15 * wc) * (1 - numpy.exp(-wc * time))
    assert numpy.max(numpy.abs(volts - expected)) < 0.003 * numpy.max(numpy.abs(expected))
    assert volts[-1] < 0


def test_second_pole_slows_the_rise():
    time = numpy.linspace(0, 100e-9, 1001)
    fast = model.impulse_hit(parameters(), 1000.0, time)
    slow = model.impulse_hit(parameters(second_pole_hz=20e6), 1000.0, time)
    index = numpy.searchsorted(time, 10e-9)
    assert abs(slow[index]) < 0.7 * abs(fast[index])


def test_time_domain_hit_matches_the_transfer_function_for_a_small_hit():
    p = parameters(feedback_conductance=30e-9, feedback_saturation=1e-9, second_pole_hz=30e6, buffer_pole_hz=30e6,
                   buffer_output=(-1.6, 0.8))
    time, _core, out = model.hit(p, 50.0, stop=1e-6)
    drive = model.pulse_current(50.0)(time)
    _, linear, _ = signal.lsim(model.output_transimpedance(p), drive, time)
    assert numpy.max(numpy.abs(out - linear)) < 0.01 * numpy.max(numpy.abs(linear))
    assert p.buffer_gain == pytest.approx(0.8)


def test_a_large_hit_returns_as_a_ramp_at_the_saturation_current():
    p = parameters(feedback_conductance=30e-9, feedback_saturation=1e-9, second_pole_hz=30e6, buffer_pole_hz=30e6)
    time, core, _out = model.hit(p, 20000.0, stop=2e-6)
    inside = (time > 0.5e-6) & (time < 1.0e-6)
    slope = numpy.polyfit(time[inside], core[inside], 1)[0]
    assert slope == pytest.approx(1e-9 / 5e-15, rel=0.05)


def test_feedback_current_is_a_conductance_then_a_saturation():
    p = parameters(feedback_conductance=30e-9, feedback_saturation=1e-9)
    assert model.feedback_current(p, 1e-4) == pytest.approx(30e-9 * 1e-4, rel=0.01)
    assert model.feedback_current(p, 1.0) == pytest.approx(1e-9, rel=1e-6)
    assert model.feedback_current(p, -1.0) == pytest.approx(-1e-9, rel=1e-6)


def test_hit_figures_of_a_known_hit():
    # MF saturates 1 mV from rest, so the return is a ramp to the end.
    p = parameters(open_loop_gain=1e5, feedback_conductance=1e-6, feedback_saturation=1e-9, second_pole_hz=300e6,
                   buffer_pole_hz=300e6, buffer_output=(-1.8, 0.9))
    figures = model.hit_figures(p)
    charge = 5618 * ELECTRON
    # MF drains its saturation current all through the pulse.
    assert figures["core_peak_mv"] == pytest.approx(1e3 * (charge - 1e-9 * 30e-9) / 5e-15, rel=0.01)
    assert figures["peak_mv"] == pytest.approx(0.9 * figures["core_peak_mv"], rel=0.01)
    assert figures["peaking_ns"] == pytest.approx(31, abs=3)
    ramp = 0.95 * figures["core_peak_mv"] * 1e-3 * 5e-15 / 1e-9
    assert figures["return_us"] == pytest.approx(1e6 * ramp + 1e-3 * figures["peaking_ns"], rel=0.02)


# NOISE
def test_parallel_white_noise_integrates_to_its_known_answer():
    """With A large, |Vout/I|^2 = 1/(w^2 Cf^2 + gf^2), whose integral over f is 1/(4 gf Cf)."""
    gf, cf = 2 * math.pi * 1e6 * 5e-15, 5e-15
    p = parameters(open_loop_gain=1e7, first_pole_hz=1e3, second_pole_hz=1e14, feedback_conductance=gf,
                   buffer_pole_hz=1e14, parallel_noise=(1e-28, 1e-28))
    assert model.output_noise_rms(p) == pytest.approx(math.sqrt(1e-28 / (4 * gf * cf)), rel=0.01)


def test_series_noise_grows_with_the_input_capacitance():
    p = parameters(first_pole_hz=1e5, second_pole_hz=1e8, feedback_conductance=30e-9, buffer_pole_hz=1e9,
                   series_noise=(1e-16, 1e-16))
    small = model.output_noise_rms(p.with_detector(100e-15))
    large = model.output_noise_rms(p.with_detector(300e-15))
    assert 1.5 < large / small < 3.5


def test_noise_densities_recover_both_densities():
    frequency = numpy.geomspace(1e3, 1e9, 61)
    series = 1e-16 * (1 + 1e5 / frequency)
    parallel = 1e-28 * numpy.ones_like(frequency)
    p = parameters(second_pole_hz=1e8, feedback_conductance=30e-9, buffer_pole_hz=1e9, noise_frequency=frequency,
                   series_noise=series, parallel_noise=parallel)
    _, first = model.output_noise_density(p, frequency)
    _, second = model.output_noise_density(p.with_detector(300e-15), frequency)
    found_series, found_parallel = model.noise_densities(p, frequency, numpy.sqrt(first), numpy.sqrt(second),
                                                         200e-15)
    numpy.testing.assert_allclose(found_series, series, rtol=1e-4)
    numpy.testing.assert_allclose(found_parallel, parallel, rtol=1e-4)


# PARAMETERS
def test_a_missing_parameter_fails():
    values = parameters().to_dict()
    del values["feedback_capacitance"]
    with pytest.raises(model.ModelError, match="feedback_capacitance"):
        model.Parameters.from_dict(values)


@pytest.mark.parametrize("value", ["5f", None, float("nan"), float("inf"), True, -5e-15, 0.0])
def test_a_parameter_that_is_not_a_positive_number_fails(value):
    with pytest.raises(model.ModelError):
        parameters(feedback_capacitance=value)


def test_a_garbled_table_fails():
    with pytest.raises(model.ModelError):
        parameters(series_noise=("a", "b"))
    with pytest.raises(model.ModelError):
        parameters(noise_frequency=(1e9, 1e2))
    with pytest.raises(model.ModelError):
        parameters(buffer_input=(1.0, -2.0))


def test_parameters_survive_a_round_trip():
    p = parameters()
    assert model.Parameters.from_dict(p.to_dict()) == p


# FITS OF THE BLOCK RUNS
def two_pole_pixel(frequency, a0=1200.0, p1=50e3, p2=6e6, cin=140e-15, cf=5.8e-15, gf=16e-9):
    s = 2j * math.pi * frequency
    gain = a0 / ((1 + s / (2 * math.pi * p1)) * (1 + s / (2 * math.pi * p2)))
    return gain, s * cin + (1 + gain) * (s * cf + gf)


def test_loop_fit_recovers_two_poles_and_cin():
    frequency = numpy.geomspace(100, 1e10, 401)
    gain, admittance = two_pole_pixel(frequency)
    a0, p1, p2, cin = model_bench.fit_loop(frequency, gain, admittance, 110e-15, 5.8e-15, 16e-9)
    assert a0 == pytest.approx(1200, rel=1e-3)
    assert p1 == pytest.approx(50e3, rel=0.01)
    assert p2 == pytest.approx(6e6, rel=0.01)
    assert cin == pytest.approx(140e-15, rel=0.01)


def test_loop_fit_needs_a_loop_gain_and_a_wide_run():
    frequency = numpy.geomspace(100, 1e10, 401)
    gain, admittance = two_pole_pixel(frequency, a0=20.0)
    with pytest.raises(measure.MeasurementError):
        model_bench.fit_loop(frequency, gain, admittance, 140e-15, 5.8e-15, 16e-9)
    narrow = frequency <= 1e8
    gain, admittance = two_pole_pixel(frequency[narrow])
    with pytest.raises(measure.MeasurementError):
        model_bench.fit_loop(frequency[narrow], gain, admittance, 140e-15, 5.8e-15, 16e-9)


def test_pulse_response_of_one_pole():
    """R/(1 + s tau) on 1 C over 30 ns: R/w (1 - exp(-t/tau)), then R/w (1 - exp(-w/tau)) exp(-(t - w)/tau)."""
    resistance, tau, width = 1e12, 100e-9, 30e-9
    grid = model_bench.even_frequencies()
    voltage = model_bench.pulse_response(grid, resistance / (1 + 2j * math.pi * grid * tau), width)
    step = 1.0 / grid[0] / (2 * grid.size)
    time = numpy.arange(voltage.size) * step
    expected = numpy.where(time < width, 1 - numpy.exp(-time / tau),
                           (1 - math.exp(-width / tau)) * numpy.exp(-(time - width) / tau)) * resistance / width
    assert numpy.max(numpy.abs(voltage - expected)) < 0.01 * expected.max()
    assert time[numpy.argmax(voltage)] == pytest.approx(width, abs=2e-9)


def test_input_fit_recovers_cin_cf_and_gf():
    frequency = numpy.geomspace(100, 1e10, 161)
    s = 2j * math.pi * frequency
    gain = 700 / ((1 + s / (2 * math.pi * 3e5)) * (1 + s / (2 * math.pi * 25e6)))
    admittance = s * 125e-15 + (1 + gain) * (s * 6e-15 + 38e-9)
    (cin, cf, gf), error = model_bench.fit_input(frequency, gain, admittance)
    assert (cin, cf, gf) == pytest.approx((125e-15, 6e-15, 38e-9), rel=1e-6)
    assert error < 1e-9


def test_saturation_current_at_a_known_rise():
    current = numpy.linspace(0, 2e-9, 201)
    across = 0.01 + 0.5 * current / 1e-9
    assert model_bench.saturation_current(current, across) == pytest.approx(0.6e-9, rel=1e-6)
    with pytest.raises(measure.MeasurementError):
        model_bench.saturation_current(current, across * 0.1)


def test_feedback_curve_takes_off_the_charging_currents():
    time = numpy.linspace(0, 100e-6, 1001)
    across = 0.01 + 2e3 * time
    input_voltage = 1.0 + 10.0 * time
    mf = 0.4e-9 * numpy.ones_like(time)
    current = mf + 125e-15 * 10.0 + 6e-15 * 2e3
    found, _ = model_bench.feedback_curve(time, current, across, input_voltage, 125e-15, 6e-15)
    numpy.testing.assert_allclose(found, mf, rtol=1e-9)


def test_buffer_pole_of_a_one_pole_response():
    frequency = numpy.geomspace(100, 1e10, 161)
    response = 0.85 / (1 + 1j * frequency / 26e6)
    assert model_bench.buffer_pole(frequency, response) == pytest.approx(26e6, rel=0.01)
    with pytest.raises(measure.MeasurementError):
        model_bench.buffer_pole(frequency[:20], response[:20])


def test_buffer_curve_is_taken_from_rest():
    source = numpy.linspace(0.3, 1.3, 201)
    output = 0.4 + 0.85 * source
    curve_in, curve_out = model_bench.buffer_curve(source, output, 1.2)
    assert curve_in[0] == pytest.approx(-0.8, abs=0.005)
    numpy.testing.assert_allclose(curve_out, 0.85 * curve_in, atol=1e-12)
    with pytest.raises(measure.MeasurementError):
        model_bench.buffer_curve(source, output, 1.0)


def test_nominal_peak_scales_the_measured_charge():
    linear = parameters(open_loop_gain=1e5, feedback_conductance=30e-9, feedback_saturation=1e-6, second_pole_hz=300e6,
                        buffer_pole_hz=300e6, buffer_output=(-1.8, 0.9))
    nominal = model.hit_figures(linear)["peak_mv"]
    assert model_bench.nominal_peak(linear, 2 * 5618.0)["peak_mv"] == pytest.approx(nominal, rel=0.01)
    assert model_bench.nominal_peak(linear, 0.5 * 5618.0)["peak_mv"] == pytest.approx(nominal, rel=0.01)
    # A saturated MF takes the same charge from every hit, so a larger hit loses a smaller share.
    saturated = parameters(open_loop_gain=1e5, feedback_conductance=1e-6, feedback_saturation=1e-9,
                           second_pole_hz=300e6, buffer_pole_hz=300e6, buffer_output=(-1.8, 0.9))
    small, large = (model_bench.nominal_peak(saturated, charge)["peak_mv"] for charge in (3000.0, 6000.0))
    assert small < large


def test_agreement_is_a_distance_from_the_transistors():
    assert model_bench.agreement(95.0, 100.0) == pytest.approx(5.0)
    assert model_bench.agreement(105.0, 100.0) == pytest.approx(5.0)
    assert model_bench.agreement(100.0, 50.0) == pytest.approx(100.0)
    with pytest.raises(measure.MeasurementError):
        model_bench.agreement(0.0, 100.0)


def test_missing_model_parameters_fail(tmp_path):
    with pytest.raises(records.RecordError):
        records.model_parameters(str(tmp_path))
    (tmp_path / "model_parameters.json").write_text('{"open_loop_gain": "x"}')
    with pytest.raises(model.ModelError):
        records.model_parameters(str(tmp_path))


def test_garbled_block_run_fails(tmp_path):
    (tmp_path / "blocks_ac.txt").write_text("1 2 3\nx y z\n")
    with pytest.raises(measure.MeasurementError):
        model_bench.read_ac(str(tmp_path / "blocks_ac.txt"))
    with pytest.raises(measure.MeasurementError):
        model_bench.read_ac(str(tmp_path / "missing.txt"))
