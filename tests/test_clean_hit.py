import numpy
import pytest

from tahpixelcharge import clean_hit, measure

STEP = 1e-9
BASELINE = 1.05


def ramp_pulse(time, start, depth, bump, rise=100e-9, slope=-0.1e6, bump_width=60e-9):
    """A linear fall to `depth` below the baseline, a linear reset ramp and a tent of `bump` at the peak."""
    voltage = numpy.full_like(time, BASELINE)
    peak = start + rise
    fall = numpy.where(time < peak, depth * (time - start) / rise, depth + slope * (time - peak))
    fall = numpy.clip(fall, 0.0, None) * (time >= start)
    fall += bump * numpy.clip(1.0 - numpy.abs(time - peak) / bump_width, 0.0, None)
    return voltage - fall


def pulse_current(time, start, width, charge_e):
    current = numpy.zeros_like(time)
    first = int(round(start / STEP))
    current[first + 1:first + int(round(width / STEP)) + 1] = charge_e * measure.ELECTRON / width
    return current


def write_record(path, charge_e=5618.0, narrow_e=5618.0, core_depth=0.2, buffer_gain=0.8, bump=0.01,
                 small_e=1000.0, small_depth=0.2 / 5.618):
    time = numpy.arange(round(24.1e-6 / STEP)) * STEP
    probe = (pulse_current(time, 2e-6, 30e-9, charge_e) + pulse_current(time, 8e-6, 30e-9, small_e)
             + pulse_current(time, 14e-6, 2e-9, narrow_e))
    core = (ramp_pulse(time, 2e-6, core_depth, 0.0) + ramp_pulse(time, 8e-6, small_depth, 0.0)
            + ramp_pulse(time, 14e-6, 0.1, bump) - 2 * BASELINE)
    out = 1.6 + buffer_gain * (core - BASELINE)
    columns = []
    for signal in (out, probe, core):
        columns += [time, signal]
    numpy.savetxt(path, numpy.column_stack(columns))
    return str(path)


# OVERSHOOT
@pytest.mark.parametrize("bump, expected", [(0.02, 20.0), (-0.005, -5.0), (0.0, 0.0)])
def test_overshoot_over_the_reset_ramp(bump, expected):
    time = numpy.arange(0.0, 4e-6, STEP)
    voltage = ramp_pulse(time, 1e-6, 0.1, bump)
    assert clean_hit.reset_overshoot(time, voltage, 1e-6) == pytest.approx(expected, abs=1e-6)


def test_overshoot_needs_a_returning_ramp():
    time = numpy.arange(0.0, 4e-6, STEP)
    voltage = ramp_pulse(time, 1e-6, 0.1, 0.0, slope=0.0)
    with pytest.raises(measure.MeasurementError, match="not returning"):
        clean_hit.reset_overshoot(time, voltage, 1e-6)


def test_overshoot_needs_a_falling_pulse():
    time = numpy.arange(0.0, 4e-6, STEP)
    voltage = 2 * BASELINE - ramp_pulse(time, 1e-6, 0.1, 0.0)
    with pytest.raises(measure.MeasurementError):
        clean_hit.reset_overshoot(time, voltage, 1e-6)


# FIGURES
def test_figures_of_a_known_record(tmp_path):
    values = clean_hit.clean_hit_figures(write_record(tmp_path / "hit_clean.txt", charge_e=2809.0))
    assert values["clean_charge_e"] == pytest.approx(2809.0, rel=1e-3)
    assert values["clean_narrow_charge_e"] == pytest.approx(5618.0, rel=1e-3)
    assert values["clean_peak_mv"] == pytest.approx(2 * 160.0, rel=1e-3)
    assert values["clean_buffer_gain"] == pytest.approx(0.8, rel=1e-6)
    assert values["clean_peaking_ns"] == pytest.approx(100.0, abs=1.0)
    assert values["overshoot_pct"] == pytest.approx(10.0, abs=1e-4)


def test_figures_keep_the_pulses_apart(tmp_path):
    values = clean_hit.clean_hit_figures(write_record(tmp_path / "hit_clean.txt", narrow_e=4000.0, bump=-0.005))
    assert values["clean_charge_e"] == pytest.approx(5618.0, rel=1e-3)
    assert values["clean_narrow_charge_e"] == pytest.approx(4000.0, rel=1e-3)
    assert values["overshoot_pct"] == pytest.approx(-5.0, abs=1e-4)


# SMALL HIT
def test_small_hit_gain_of_a_known_record(tmp_path):
    values = clean_hit.clean_hit_figures(write_record(tmp_path / "hit_clean.txt", small_depth=0.9 * 0.2 / 5.618))
    assert values["clean_small_charge_e"] == pytest.approx(1000.0, rel=1e-3)
    assert values["small_hit_gain_pct"] == pytest.approx(-10.0, abs=0.05)


@pytest.mark.parametrize("charge_e, small_e, small_depth, expected", [
    (5618.0, 500.0, 0.2 / 5.618, 100.0),
    (2809.0, 1000.0, 0.2 / 5.618, -50.0),
    (5618.0, 1000.0, 1.2 * 0.2 / 5.618, 20.0),
])
def test_small_hit_gain_is_each_height_over_its_own_charge(tmp_path, charge_e, small_e, small_depth, expected):
    path = write_record(tmp_path / "hit_clean.txt", charge_e=charge_e, small_e=small_e, small_depth=small_depth)
    values = clean_hit.clean_hit_figures(path)
    assert values["clean_charge_e"] == pytest.approx(charge_e, rel=1e-3)
    assert values["clean_small_charge_e"] == pytest.approx(small_e, rel=1e-3)
    assert values["small_hit_gain_pct"] == pytest.approx(expected, abs=0.1)


def test_record_without_the_small_pulse_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        clean_hit.clean_hit_figures(write_record(tmp_path / "hit_clean.txt", small_e=0.0, small_depth=0.0))


def test_missing_record_fails(tmp_path):
    with pytest.raises(measure.MeasurementError, match="cannot read"):
        clean_hit.clean_hit_figures(str(tmp_path / "hit_clean.txt"))


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "hit_clean.txt"
    path.write_text("0 1.6 0 0 0 1.05\nError: no such vector\n")
    with pytest.raises(measure.MeasurementError):
        clean_hit.clean_hit_figures(str(path))


def test_record_without_the_core_fails(tmp_path):
    path = tmp_path / "hit_clean.txt"
    table = numpy.loadtxt(write_record(path))
    numpy.savetxt(path, table[:, :4])
    with pytest.raises(measure.MeasurementError, match="columns"):
        clean_hit.clean_hit_figures(str(path))


def test_record_cut_before_the_narrow_pulse_fails(tmp_path):
    path = tmp_path / "hit_clean.txt"
    table = numpy.loadtxt(write_record(path))
    numpy.savetxt(path, table[table[:, 0] < 13e-6])
    with pytest.raises(measure.MeasurementError):
        clean_hit.clean_hit_figures(str(path))


def test_command_exits_with_an_error_on_a_missing_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit:
        clean_hit.main(["clean_hit"])
    assert "measurement failed" in str(exit.value.code)
