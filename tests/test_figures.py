import numpy
import pytest

from tahpixelcharge import figures, measure


def write_states(folder, powerup, operating, noise=2e-3):
    (folder / "noise_states.txt").write_text(
        "powerup_control_v = %g\noperating_control_v = %g\noutput_noise_v = %g\n" % (powerup, operating, noise))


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


def test_states_file_missing_a_name_fails(tmp_path):
    (tmp_path / "noise_states.txt").write_text("powerup_control_v = 0\noutput_noise_v = 1e-3\n")
    with pytest.raises(measure.MeasurementError, match="lacks"):
        figures.noise_figures(str(write_hit(tmp_path)))


def test_states_file_with_an_empty_value_fails(tmp_path):
    (tmp_path / "noise_states.txt").write_text("powerup_control_v = \noperating_control_v = 0\noutput_noise_v = 1e-3\n")
    with pytest.raises(measure.MeasurementError, match="unreadable"):
        figures.noise_figures(str(write_hit(tmp_path)))


# HIT
def test_hit_peak_scales_to_the_nominal_charge(tmp_path):
    path = write_hit(tmp_path, charge_e=4000.0, height=0.08)
    values = figures.hit_figures(str(path))
    assert values["charge_e"] == pytest.approx(4000.0, rel=2e-3)
    assert values["peak_raw_mv"] == pytest.approx(80.0, rel=1e-3)
    assert values["peak_mv"] == pytest.approx(80.0 * 5618.0 / 4000.0, rel=3e-3)
