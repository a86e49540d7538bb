import numpy
import pytest

from tahpixelcharge import disturbance, measure

HIT = disturbance.HIT_START
SUPPLY = 1.8
BASELINE = 1.5
HIT_HEIGHT = 0.12
HIT_CHARGE_E = 5000.0


def time_grid(stop):
    coarse = numpy.arange(0.0, HIT - 0.6e-6, 10e-9)
    fine = numpy.arange(HIT - 0.6e-6, HIT + 0.5e-6, 1e-9)
    tail = numpy.arange(HIT + 0.5e-6, stop, 2e-9)
    return numpy.concatenate((coarse, fine, tail))


def pulse(time, start, height, rise=50e-9, decay=300e-9):
    """A bump of `height` that peaks `rise` after `start` and then decays."""
    elapsed = numpy.maximum(time - start, 0.0)
    shape = numpy.minimum(elapsed / rise, 1.0) * numpy.exp(-numpy.maximum(elapsed - rise, 0.0) / decay)
    return height * numpy.where(time >= start, shape, 0.0)


def probe_current(time, charge_e=HIT_CHARGE_E):
    current = numpy.zeros_like(time)
    current[(time > HIT + 0.5e-9) & (time < HIT + 30.5e-9)] = charge_e * measure.ELECTRON / 30e-9
    return current


def save(path, time, signals):
    columns = []
    for signal in signals:
        columns += [time, signal]
    numpy.savetxt(path, numpy.column_stack(columns))
    return str(path)


# SUPPLY STEP RECORDS
GAIN = HIT_HEIGHT / HIT_CHARGE_E
# Fall of out at each step in electrons, and out's settled shift in volts.
FALLS_E = {"step_up_1mv": -600.0, "step_down_1mv": 650.0, "step_up_10mv": -5000.0, "step_down_10mv": 5400.0}
SHIFTS = {"step_up_1mv": 1e-3, "step_down_1mv": -1e-3, "step_up_10mv": 10e-3, "step_down_10mv": -10e-3}


def write_supply_record(path, falls_e=FALLS_E, shifts=SHIFTS, steps=disturbance.STEPS, charge_e=HIT_CHARGE_E,
                        supply_sign=1.0, ringing=0.0):
    time = time_grid(66.1e-6)
    out = BASELINE - pulse(time, HIT, HIT_HEIGHT, decay=1e-6)
    supply = numpy.full_like(time, SUPPLY)
    for name, start, size in steps:
        out -= pulse(time, start, falls_e[name] * GAIN)
        out += shifts[name] * numpy.clip((time - start) / 2e-6, 0.0, 1.0)
        supply += supply_sign * size * numpy.clip((time - start) / 1e-9, 0.0, 1.0)
    out += ringing * numpy.sin(2 * numpy.pi * time / 1e-6)
    return save(path, time, (out, probe_current(time, charge_e), supply))


def test_supply_step_known_answer(tmp_path):
    values = disturbance.supply_step_figures(write_supply_record(tmp_path / "supply_step.txt"))
    assert values["gain_uv_per_e"] == pytest.approx(1e6 * GAIN, rel=0.01)
    assert values["charge_e"] == pytest.approx(HIT_CHARGE_E, rel=0.01)
    for name, fall in FALLS_E.items():
        assert values[name + "_e"] == pytest.approx(fall, rel=0.02)
        assert values[name + "_shift_mv"] == pytest.approx(1e3 * SHIFTS[name], rel=0.02)


def test_supply_step_scales_with_the_gain(tmp_path):
    # The same out with half the charge doubles the gain and halves the electrons.
    values = disturbance.supply_step_figures(write_supply_record(tmp_path / "supply_step.txt",
                                                                 charge_e=HIT_CHARGE_E / 2))
    assert values["gain_uv_per_e"] == pytest.approx(2e6 * GAIN, rel=0.01)
    assert values["step_down_10mv_e"] == pytest.approx(FALLS_E["step_down_10mv"] / 2, rel=0.02)


def test_supply_step_upside_down_fails(tmp_path):
    path = write_supply_record(tmp_path / "supply_step.txt", supply_sign=-1.0)
    with pytest.raises(measure.MeasurementError, match="supply moved"):
        disturbance.supply_step_figures(path)


def test_supply_step_unsettled_out_fails(tmp_path):
    path = write_supply_record(tmp_path / "supply_step.txt", ringing=1e-3)
    with pytest.raises(measure.MeasurementError, match="before the step"):
        disturbance.supply_step_figures(path)


def test_largest_excursion_keeps_the_larger_side():
    time = numpy.arange(0.0, 10e-6, 1e-9)
    level = 1.0
    dip_first = level - pulse(time, 2e-6, 3e-3) + pulse(time, 4e-6, 5e-3)
    rise_first = level + pulse(time, 2e-6, 3e-3) - pulse(time, 4e-6, 5e-3)
    assert disturbance.largest_excursion(time, dip_first, 2e-6) == pytest.approx(-5e-3, rel=0.01)
    assert disturbance.largest_excursion(time, rise_first, 2e-6) == pytest.approx(5e-3, rel=0.01)


def test_largest_excursion_needs_its_window():
    time = numpy.arange(0.0, 4e-6, 1e-9)
    with pytest.raises(measure.MeasurementError, match="does not cover"):
        disturbance.largest_excursion(time, numpy.ones_like(time), 2e-6)


def test_supply_step_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        disturbance.supply_step_figures(str(tmp_path / "supply_step.txt"))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1.5 0 0\n1e-9 nan 1e-9 0\n")
    with pytest.raises(measure.MeasurementError):
        disturbance.supply_step_figures(str(garbled))


def test_main_fails_without_a_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="measurement failed"):
        disturbance.main(["disturbance", "supply_step"])
    with pytest.raises(SystemExit, match="measurement failed"):
        disturbance.main(["disturbance", "leakage"])


# LEAKAGE RECORDS
DETECTOR = 100e-12


def write_leakage_record(path, extra, decay=1e-6, core_level=1.0, drift=0.0):
    """One hit whose out returns with `decay`; the 5% return comes ln(20) decays after the peak."""
    time = time_grid(32.1e-6)
    out = BASELINE - pulse(time, HIT, HIT_HEIGHT, decay=decay) - drift * numpy.clip((time - HIT) / 1e-6, 0.0, 1.0)
    core = core_level - pulse(time, HIT, HIT_HEIGHT, decay=decay)
    return save(path, time, (out, probe_current(time), core, numpy.full_like(time, extra),
                             numpy.full_like(time, -DETECTOR)))


def return_after(decay):
    return 50e-9 + decay * numpy.log(20.0)


def test_leakage_run_known_return(tmp_path):
    quick = disturbance.leakage_run(write_leakage_record(tmp_path / "a.txt", 0.2e-9, decay=1e-6))
    slow = disturbance.leakage_run(write_leakage_record(tmp_path / "b.txt", 0.4e-9, decay=2e-6))
    assert quick["return_time"] == pytest.approx(return_after(1e-6), rel=0.01)
    assert slow["return_time"] == pytest.approx(return_after(2e-6), rel=0.01)
    assert not quick["late"] and slow["late"]
    assert not quick["stopped"] and not slow["stopped"]
    assert quick["total"] == pytest.approx(0.3e-9, rel=1e-6)
    assert quick["detector"] == pytest.approx(DETECTOR, rel=1e-6)
    assert quick["charge"] == pytest.approx(HIT_CHARGE_E, rel=0.01)


def test_leakage_run_stops_on_the_floor_or_without_return(tmp_path):
    floor = disturbance.leakage_run(write_leakage_record(tmp_path / "a.txt", 1e-9, core_level=0.3))
    stuck = disturbance.leakage_run(write_leakage_record(tmp_path / "b.txt", 1e-9, drift=0.02))
    assert floor["stopped"] and floor["late"]
    assert stuck["stopped"] and stuck["late"]


def test_leakage_run_with_a_moving_or_reversed_source_fails(tmp_path):
    path = write_leakage_record(tmp_path / "a.txt", -0.1e-9)
    with pytest.raises(measure.MeasurementError, match="out of in"):
        disturbance.leakage_run(path)
    table = numpy.loadtxt(write_leakage_record(tmp_path / "b.txt", 0.1e-9))
    table[-1, 7] = 0.2e-9
    numpy.savetxt(tmp_path / "b.txt", table)
    with pytest.raises(measure.MeasurementError, match="moves"):
        disturbance.leakage_run(str(tmp_path / "b.txt"))


def run(total, late, stopped=False):
    return {"total": total, "late": late, "stopped": stopped}


def test_leakage_limit_in_either_order():
    runs = [run(0.1e-9, False), run(0.45e-9, False), run(0.455e-9, True), run(0.6e-9, True)]
    for ordered in (runs, runs[::-1]):
        limit, bracket = disturbance.leakage_limit(ordered, "late")
        assert limit == pytest.approx(0.4525e-9)
        assert bracket == pytest.approx(5e-12)


def test_leakage_limit_refuses_bad_sweeps():
    with pytest.raises(measure.MeasurementError, match="not late from one leakage"):
        disturbance.leakage_limit([run(0.1e-9, False), run(0.2e-9, True), run(0.21e-9, False)], "late")
    with pytest.raises(measure.MeasurementError, match="bracketed only"):
        disturbance.leakage_limit([run(0.1e-9, False), run(0.2e-9, True)], "late")
    with pytest.raises(measure.MeasurementError, match="no run"):
        disturbance.leakage_limit([run(0.1e-9, False), run(0.2e-9, False)], "late")
    with pytest.raises(measure.MeasurementError, match="every run"):
        disturbance.leakage_limit([run(0.1e-9, True), run(0.2e-9, True)], "late")


def write_sweep(directory, cases):
    for index, (extra, options) in enumerate(cases):
        write_leakage_record(directory / ("leakage_%d.txt" % index), extra, **options)


def test_leakage_figures_from_a_sweep(tmp_path):
    write_sweep(tmp_path, [
        (0.0, {"decay": 0.5e-6}),
        (0.4e-9, {"decay": 2e-6}),
        (0.6e-9, {"core_level": 0.1}),
        (0.3e-9, {"decay": 1.6e-6}),
        (0.305e-9, {"decay": 1.7e-6}),
        (0.5e-9, {"drift": 0.02}),
        (0.495e-9, {"decay": 6e-6}),
    ])
    values = disturbance.leakage_figures(str(tmp_path))
    assert values["leak_return_limit_na"] == pytest.approx(0.4025, rel=1e-6)
    assert values["leak_stop_limit_na"] == pytest.approx(0.5975, rel=1e-6)
    assert values["leak_bracket_na"] == pytest.approx(0.005, rel=1e-6)
    assert values["detector_leak_na"] == pytest.approx(0.1, rel=1e-6)
    assert values["leak_runs"] == 7


def test_leakage_records_with_a_gap_fail(tmp_path):
    write_leakage_record(tmp_path / "leakage_0.txt", 0.0)
    write_leakage_record(tmp_path / "leakage_2.txt", 0.1e-9)
    with pytest.raises(measure.MeasurementError, match="numbered"):
        disturbance.record_paths(str(tmp_path))


def test_leakage_garbled_record_fails(tmp_path):
    write_leakage_record(tmp_path / "leakage_0.txt", 0.0)
    (tmp_path / "leakage_1.txt").write_text("0 1.5 0 0 0 1.0\n")
    with pytest.raises(measure.MeasurementError):
        disturbance.leakage_figures(str(tmp_path))
