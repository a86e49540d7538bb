import numpy
import pytest

from tahpixelcharge import measure, switching

SUPPLY = 1.8
HIT = switching.HIT_START


def time_grid():
    coarse = numpy.linspace(0.0, HIT - 1e-6, 29901)[:-1]
    fine = numpy.linspace(HIT - 1e-6, HIT + 3e-6, 4001)[:-1]
    tail = numpy.linspace(HIT + 3e-6, HIT + 10.2e-6, 721)
    return numpy.concatenate((coarse, fine, tail))


def ramp(time, start, duration, size):
    return size * numpy.clip((time - start) / duration, 0.0, 1.0)


def write_record(path, started_active=False, flipped=True, step=5e-3, step_start=40e-6,
                 step_duration=100e-9, drift=0.0, charge_e=5000.0, height=0.1, control_on=0.55):
    """A released transient: a falling step at the switch, a slow drift, then one hit."""
    time = time_grid()
    out = 1.5 - ramp(time, step_start, step_duration, step) - ramp(time, 30e-6, 20e-6, drift)
    after = time >= HIT
    elapsed = time[after] - HIT
    out[after] -= height * numpy.minimum(elapsed / 50e-9, 1.0) * numpy.exp(-numpy.maximum(elapsed - 50e-9, 0) / 1e-6)

    probe = numpy.zeros_like(time)
    probe[(time > HIT + 0.5e-9) & (time < HIT + 30.5e-9)] = charge_e * measure.ELECTRON / 30e-9

    ended_active = started_active != flipped
    latch = numpy.full_like(time, 0.0 if ended_active else SUPPLY)
    latch[time < 50e-9] = 0.0 if started_active else SUPPLY
    control_start = control_on if started_active else 0.0
    control_end = control_on if ended_active else 0.0
    control = control_start + ramp(time, 40e-6, 30e-6, control_end - control_start)

    columns = []
    for signal in (out, probe, latch, control, numpy.full_like(time, SUPPLY)):
        columns += [time, signal]
    numpy.savetxt(path, numpy.column_stack(columns))
    return str(path)


# BASELINE STEP
def test_baseline_step_keeps_its_sign(tmp_path):
    falling = write_record(tmp_path / "control_switch_idle.txt", step=5e-3, drift=20e-3)
    rising = write_record(tmp_path / "control_switch_active.txt", started_active=True, step=-4e-3)
    values = switching.pseudo_hit_figures([falling, rising])
    assert values["baseline_step_on_mv"] == pytest.approx(-25.0, rel=1e-3)
    assert values["baseline_step_off_mv"] == pytest.approx(4.0, rel=1e-3)


# WINDOW
def test_step_over_100_ns_with_a_drift():
    time = numpy.arange(0.0, 20e-6, 5e-9)
    voltage = -ramp(time, 5e-6, 100e-9, 5e-3) - ramp(time, 0.0, 20e-6, 20e-3)
    change = switching.largest_change(time, voltage, 0.0, time[-1])
    assert change == pytest.approx(5.2e-3, rel=0.01)


def test_slow_ramp_counts_only_its_window():
    time = numpy.arange(0.0, 40e-6, 20e-9)
    voltage = ramp(time, 10e-6, 20e-6, 20e-3)
    change = switching.largest_change(time, voltage, 0.0, time[-1])
    assert change == pytest.approx(0.2e-3, rel=0.02)


def test_dip_and_overshoot_inside_one_window():
    time = numpy.arange(0.0, 5e-6, 1e-9)
    voltage = -ramp(time, 1e-6, 50e-9, 6e-3) + ramp(time, 1.05e-6, 100e-9, 8e-3)
    assert switching.largest_change(time, voltage, 0.0, time[-1]) == pytest.approx(8e-3, rel=0.01)


def test_span_shorter_than_a_window_fails():
    time = numpy.arange(0.0, 1e-6, 1e-9)
    with pytest.raises(measure.MeasurementError, match="shorter"):
        switching.largest_change(time, time, 0.0, 100e-9)


# ONE TRANSIENT
def test_known_step_in_electrons(tmp_path):
    path = write_record(tmp_path / "control_switch_idle.txt", step=5e-3, drift=20e-3)
    values = switching.pseudo_hit_figures([path])
    assert values["pseudo_hit_mv"] == pytest.approx(5.2, rel=0.01)
    assert values["gain_uv_per_e"] == pytest.approx(20.0, rel=3e-3)
    assert values["pseudo_hit_e"] == pytest.approx(260.0, rel=0.01)
    assert values["turned_on"] == 1 and values["turned_off"] == 0


def test_drift_of_the_baseline_alone(tmp_path):
    path = write_record(tmp_path / "control_switch_idle.txt", step=0.0, drift=20e-3)
    values = switching.pseudo_hit_figures([path])
    assert values["pseudo_hit_mv"] == pytest.approx(0.2, rel=0.02)
    assert values["pseudo_hit_e"] == pytest.approx(10.0, rel=0.02)


def test_gain_comes_from_the_same_record(tmp_path):
    path = write_record(tmp_path / "control_switch_idle.txt", step=5e-3, charge_e=2500.0)
    assert switching.pseudo_hit_figures([path])["pseudo_hit_e"] == pytest.approx(125.0, rel=0.01)


def test_turn_off_is_named(tmp_path):
    path = write_record(tmp_path / "control_switch_active.txt", started_active=True, step=3e-3)
    values = switching.pseudo_hit_figures([path])
    assert values["turned_off"] == 1 and values["turned_on"] == 0
    assert values["pseudo_hit_off_e"] == pytest.approx(150.0, rel=0.01)


def test_control_still_ramping_at_the_hit_fails(tmp_path):
    path = write_record(tmp_path / "control_switch_idle.txt")
    table = numpy.loadtxt(path)
    table[:, 7] = 0.55 * numpy.clip(table[:, 0] / HIT, 0.0, 1.0)
    numpy.savetxt(path, table)
    with pytest.raises(measure.MeasurementError, match="still moves"):
        switching.pseudo_hit_figures([path])


def test_latch_and_control_disagreeing_fails(tmp_path):
    path = write_record(tmp_path / "control_switch_idle.txt", control_on=0.1)
    with pytest.raises(measure.MeasurementError, match="ctl sits"):
        switching.pseudo_hit_figures([path])


# BOTH TRANSIENTS
@pytest.mark.parametrize("idle_step, active_step", [(5e-3, 2e-3), (2e-3, 5e-3)])
def test_worst_of_two_flips(tmp_path, idle_step, active_step):
    idle = write_record(tmp_path / "control_switch_idle.txt", step=idle_step)
    active = write_record(tmp_path / "control_switch_active.txt", started_active=True, step=active_step)
    values = switching.pseudo_hit_figures([idle, active])
    assert values["flipped"] == 2
    assert values["pseudo_hit_mv"] == pytest.approx(5.0, rel=0.01)
    assert values["pseudo_hit_e"] == pytest.approx(250.0, rel=0.01)


def test_a_record_that_stayed_is_not_counted(tmp_path):
    idle = write_record(tmp_path / "control_switch_idle.txt", flipped=False, step=9e-3)
    active = write_record(tmp_path / "control_switch_active.txt", started_active=True, step=2e-3)
    values = switching.pseudo_hit_figures([idle, active])
    assert values["flipped"] == 1
    assert values["pseudo_hit_mv"] == pytest.approx(2.0, rel=0.01)


# FAILURES
def test_nothing_flipped_fails(tmp_path):
    idle = write_record(tmp_path / "control_switch_idle.txt", flipped=False)
    active = write_record(tmp_path / "control_switch_active.txt", started_active=True, flipped=False)
    with pytest.raises(measure.MeasurementError, match="none"):
        switching.pseudo_hit_figures([idle, active])


def test_missing_record_fails(tmp_path):
    idle = write_record(tmp_path / "control_switch_idle.txt")
    with pytest.raises(measure.MeasurementError, match="cannot read"):
        switching.pseudo_hit_figures([idle, str(tmp_path / "control_switch_active.txt")])


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "control_switch_idle.txt"
    path.write_text("0 1.5 0 0\n1e-9 nan 1e-9 0\nnot numbers at all\n")
    with pytest.raises(measure.MeasurementError):
        switching.pseudo_hit_figures([str(path)])


def test_record_without_a_hit_fails(tmp_path):
    path = write_record(tmp_path / "control_switch_idle.txt", charge_e=0.0)
    with pytest.raises(measure.MeasurementError, match="no pulse"):
        switching.pseudo_hit_figures([path])


def test_main_exits_non_zero_on_failure(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "control_switch_idle.txt", flipped=False)
    write_record(tmp_path / "control_switch_active.txt", started_active=True, flipped=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        switching.main()
    assert stop.value.code != 0
    assert "pseudo_hit_e" not in capsys.readouterr().out


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "control_switch_idle.txt", step=4e-3)
    write_record(tmp_path / "control_switch_active.txt", started_active=True, flipped=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    switching.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["pseudo_hit_e"]) == pytest.approx(200.0, rel=0.01)
    assert float(printed["flipped"]) == 1
