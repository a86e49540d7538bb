import math

import numpy
import pytest

from tahpixelcharge import figures, measure


M1 = "onoise_total.m.xbench.xpixel.xcore.xgain.xm1.msky130_fd_pr__pfet_01v8"
M0 = "onoise_total.m.xbench.xpixel.xcore.xgain.xm0.msky130_fd_pr__nfet_01v8"
MR = "onoise_total.m.xbench.xpixel.xcore.xgain.xmr.msky130_fd_pr__nfet_01v8"
BUFFER = "onoise_total.m.xbench.xpixel.xbuffer.xm1.msky130_fd_pr__pfet_01v8"
DETECTOR = "onoise_total_d.xbench.xsensor.ddetector"


def write_devices(folder, noise, total=None):
    """A noise2 listing: each device with two of its sources, and the total."""
    lines = ["inoise_total = 1.0"]
    for name, value in noise.items():
        lines += ["%s = %.10e" % (name, value), "%s.id = %.10e" % (name, 0.8 * value),
                  "%s_1overf = %.10e" % (name, 0.6 * value)]
    if total is None:
        total = sum(value ** 2 for value in noise.values()) ** 0.5
    lines.append("onoise_total = %.10e" % total)
    (folder / "noise_devices.txt").write_text("\n".join(lines) + "\n")


def write_states(folder, powerup, operating, noise=2e-3):
    (folder / "noise_states.txt").write_text(
        "powerup_control_v = %g\noperating_control_v = %g\n" % (powerup, operating))
    # M1 has 0.36 of the power and the sink path 0.20
    write_devices(folder, {M1: 0.6 * noise, M0: 0.4 * noise, MR: 0.2 * noise, BUFFER: 0.6 * noise,
                           DETECTOR: 0.08 ** 0.5 * noise})


def write_hit(folder, charge_e=5000.0, height=0.1, control=0.0):
    step = 1e-9
    time = numpy.arange(12500) * step
    current = numpy.zeros_like(time)
    current[2001:2031] = charge_e * measure.ELECTRON / 30e-9
    out = numpy.full_like(time, 1.6)
    after = time >= 2e-6
    elapsed = time[after] - 2e-6
    out[after] -= height * numpy.minimum(elapsed / 50e-9, 1.0) * numpy.exp(-numpy.maximum(elapsed - 50e-9, 0) / 1e-6)
    columns = []
    for signal in (out, current, numpy.full_like(time, control), out):
        columns += [time, signal]
    numpy.savetxt(folder / "noise_hit.txt", numpy.column_stack(columns))
    return folder / "noise_hit.txt"


# NOISE
def test_enc_from_states_and_hit(tmp_path):
    write_states(tmp_path, 0.0, 0.0, noise=2e-3)
    values = figures.noise_figures(str(write_hit(tmp_path, charge_e=5000.0, height=0.1)))
    assert values["gain_uv_per_e"] == pytest.approx(20.0, rel=3e-3)
    assert values["enc_e"] == pytest.approx(100.0, rel=3e-3)


@pytest.mark.parametrize("powerup, operating", [(0.58, 0.0), (0.0, 0.58)])
def test_noise_refuses_a_state_that_differs_from_power_up(tmp_path, powerup, operating):
    write_states(tmp_path, powerup, operating)
    with pytest.raises(measure.MeasurementError, match="power-up"):
        figures.noise_figures(str(write_hit(tmp_path)))


def test_shares_of_input_device_and_sink_path(tmp_path):
    write_states(tmp_path, 0.0, 0.0, noise=2e-3)
    values = figures.noise_figures(str(write_hit(tmp_path)))
    assert values["output_noise_uv"] == pytest.approx(2000.0, rel=1e-6)
    assert values["input_share_pct"] == pytest.approx(36.0, rel=1e-6)
    assert values["sink_share_pct"] == pytest.approx(20.0, rel=1e-6)


def test_shares_follow_the_devices_not_their_order(tmp_path):
    write_states(tmp_path, 0.0, 0.0)
    write_devices(tmp_path, {M0: 0.6e-3, M1: 0.8e-3})
    values = figures.noise_figures(str(write_hit(tmp_path)))
    assert values["input_share_pct"] == pytest.approx(64.0, rel=1e-6)
    assert values["sink_share_pct"] == pytest.approx(36.0, rel=1e-6)


def test_devices_that_do_not_add_up_fail(tmp_path):
    write_states(tmp_path, 0.0, 0.0)
    write_devices(tmp_path, {M1: 1e-3, M0: 1e-3}, total=2e-3)
    with pytest.raises(measure.MeasurementError, match="add up"):
        figures.noise_figures(str(write_hit(tmp_path)))


def test_missing_device_listing_fails(tmp_path):
    write_states(tmp_path, 0.0, 0.0)
    (tmp_path / "noise_devices.txt").unlink()
    with pytest.raises(measure.MeasurementError, match="cannot read"):
        figures.noise_figures(str(write_hit(tmp_path)))



def test_renumbered_devices_print_no_share(tmp_path, capsys):
    write_states(tmp_path, 0.0, 0.0)
    write_devices(tmp_path, {"onoise_total.m.xbench.xpixel.xcore.m12.msky130_fd_pr__pfet_01v8": 1e-3})
    values = figures.noise_figures(str(write_hit(tmp_path)))
    assert "input_share_pct" not in values and "sink_share_pct" not in values
    assert "not printed" in capsys.readouterr().err


@pytest.mark.parametrize("name, text, message", [
    ("noise_states.txt", "powerup_control_v = 0\n", "lacks"),
    ("noise_states.txt", "powerup_control_v = \noperating_control_v = 0\n", "unreadable"),
    ("noise_devices.txt", "onoise_total.m.x.msky130_fd_pr__pfet_01v8 = 1e-3\n", "lacks"),
])
def test_noise_input_missing_a_value_fails(tmp_path, name, text, message):
    write_states(tmp_path, 0.0, 0.0)
    (tmp_path / name).write_text(text)
    with pytest.raises(measure.MeasurementError, match=message):
        figures.noise_figures(str(write_hit(tmp_path)))


# HIT
def test_hit_peak_scales_to_the_nominal_charge(tmp_path):
    path = write_hit(tmp_path, charge_e=4000.0, height=0.08)
    values = figures.hit_figures(str(path))
    assert values["charge_e"] == pytest.approx(4000.0, rel=2e-3)
    assert values["peak_raw_mv"] == pytest.approx(80.0, rel=1e-3)
    assert values["peak_mv"] == pytest.approx(80.0 * 5618.0 / 4000.0, rel=3e-3)


# LINEARITY
def write_linearity(folder, charges, gain=24e-6):
    step = 2e-9
    time = numpy.arange(int((figures.LINEARITY_STARTS[-1] + 11e-6) / step)) * step
    current = numpy.zeros_like(time)
    out = numpy.full_like(time, 1.6)
    for start, charge in zip(figures.LINEARITY_STARTS, charges):
        pulse = (time > start + 0.5e-9) & (time < start + 30.5e-9)
        current[pulse] = charge * measure.ELECTRON / 30e-9
        after = time >= start
        elapsed = time[after] - start
        out[after] -= gain * charge * numpy.minimum(elapsed / 50e-9, 1.0) * numpy.exp(-numpy.maximum(elapsed - 50e-9, 0) / 0.5e-6)
    numpy.savetxt(folder / "linearity.txt", numpy.column_stack((time, out, time, current)))
    return folder / "linearity.txt"


@pytest.mark.parametrize("charges", [[200, 600, 1500, 3000, 5000, 6500, 8000, 12000, 16000, 21000, 24000],
                                     [24000, 1500, 21000, 5000, 600, 12000, 16000, 3000, 8000, 200, 6500]])
def test_linearity_reports_the_bracketing_hits(tmp_path, charges):
    values = figures.linearity_figures(str(write_linearity(tmp_path, charges)))
    assert values["charge_low_e"] == pytest.approx(600.0, rel=0.01)
    assert values["charge_high_e"] == pytest.approx(21000.0, rel=0.01)
    assert values["peak_high_mv"] == pytest.approx(24e-3 * 21000.0, rel=0.01)
    assert values["inl_pct"] < 0.5


def test_linearity_without_a_hit_beyond_20000_e_fails(tmp_path):
    path = write_linearity(tmp_path, [200, 600, 1500, 3000, 5000, 6500, 8000, 12000, 14000, 16000, 19000])
    with pytest.raises(measure.MeasurementError, match="largest hit is 19"):
        figures.linearity_figures(str(path))


# LOOP
def write_pairs(path, frequency, columns):
    table = [frequency if k % 2 == 0 else columns[k // 2] for k in range(2 * len(columns))]
    numpy.savetxt(path, numpy.column_stack(table))


def write_loop(folder, frequency, frequency_current=None):
    from test_measure import broken_loop
    returned, forward, probe, exact = broken_loop(frequency)
    voltage = folder / "loop_voltage.txt"
    current = folder / "loop_current.txt"
    write_pairs(voltage, frequency, [returned.real, returned.imag, forward.real, forward.imag])
    other = frequency if frequency_current is None else frequency_current
    write_pairs(current, other, [probe.real, probe.imag])
    return str(voltage), str(current), exact


def test_loop_figures_from_two_injections(tmp_path):
    frequency = numpy.logspace(3, 9, 601)
    voltage, current, exact = write_loop(tmp_path, frequency)
    values = figures.loop_figures(voltage, current)
    _, expected = measure.phase_margin(frequency, exact)
    assert values["phase_margin_deg"] == pytest.approx(expected, abs=0.1)
    assert values["loop_gain_db"] == pytest.approx(20 * math.log10(abs(exact[0])), abs=0.01)


def test_loop_figures_refuse_runs_on_other_frequencies(tmp_path):
    frequency = numpy.logspace(3, 9, 601)
    voltage, current, _ = write_loop(tmp_path, frequency, frequency * 1.01)
    with pytest.raises(measure.MeasurementError):
        figures.loop_figures(voltage, current)


def test_loop_figures_refuse_a_missing_current_run(tmp_path):
    voltage, current, _ = write_loop(tmp_path, numpy.logspace(3, 9, 61))
    (tmp_path / "loop_current.txt").unlink()
    with pytest.raises(measure.MeasurementError):
        figures.loop_figures(voltage, current)
