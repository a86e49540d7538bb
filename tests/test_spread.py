import numpy
import pytest

from tahpixelcharge import measure, simulate, spread

SUPPLY = 1.9
TEMPERATURES = numpy.arange(0.0, 71.0, 1.0)


def latch(active):
    return numpy.where(active, 0.05, 1.85)


def test_switching_points_of_a_band():
    from_idle = latch(TEMPERATURES >= 53)
    from_active = latch(TEMPERATURES >= 40)
    turn_on, turn_off, always_idle = spread.switching_points(TEMPERATURES, from_idle, from_active, SUPPLY)
    assert turn_on == 53
    assert turn_off == 39
    assert not always_idle


def test_a_control_that_never_switches_is_idle():
    idle = latch(numpy.zeros_like(TEMPERATURES, dtype=bool))
    turn_on, turn_off, always_idle = spread.switching_points(TEMPERATURES, idle, idle, SUPPLY)
    assert turn_on is None and turn_off is None
    assert always_idle


def test_a_control_stuck_active_is_neither_idle_nor_switching():
    active = latch(numpy.ones_like(TEMPERATURES, dtype=bool))
    turn_on, turn_off, always_idle = spread.switching_points(TEMPERATURES, active, active, SUPPLY)
    assert turn_on is None and turn_off is None
    assert not always_idle


def test_a_control_active_when_cold_is_not_taken_for_the_hot_one():
    from_idle = latch(TEMPERATURES <= 10)
    from_active = latch(TEMPERATURES <= 20)
    turn_on, turn_off, always_idle = spread.switching_points(TEMPERATURES, from_idle, from_active, SUPPLY)
    assert turn_on is None and turn_off is None
    assert not always_idle


# EQUAL CHARGES
@pytest.mark.parametrize("charges", [[5618.0, 5612.4, 5620.8], [5620.8, 5618.0, 5612.4]])
def test_the_charge_farthest_from_the_reference_keeps_its_sign(charges):
    assert spread.equal_charges(charges, 5618.0) == pytest.approx(-0.1, abs=1e-3)


@pytest.mark.parametrize("charges", [[5618.0, 5061.0], [6624.0, 5618.0]])
def test_a_hit_of_another_charge_fails(charges):
    with pytest.raises(measure.MeasurementError, match="off the reference"):
        spread.equal_charges(charges, 5618.0)


@pytest.mark.parametrize("charges", [[], [5618.0, 0.0], [5618.0, float("nan")]])
def test_missing_or_garbled_charges_fail(charges):
    with pytest.raises(measure.MeasurementError):
        spread.equal_charges(charges, 5618.0)


def test_nominal_header_replaces_both_passive_sections():
    header = "\n".join([
        ".include /kit/continuous/parameters_fet_ss.spice",
        ".include /kit/continuous/parameters_res_high.spice",
        ".include /kit/continuous/parameters_cap_high.spice",
        ".include /kit/rescap/res_high__cap_high.spice",
        ".include /kit/rescap/res_high__cap_high__lin.spice",
        ".temp 0",
    ])
    nominal = spread.mos_header(header)
    assert "parameters_fet_ss" in nominal
    assert "parameters_res_nom" in nominal and "parameters_cap_nom" in nominal
    assert "res_typical__cap_typical.spice" in nominal and "res_typical__cap_typical__lin.spice" in nominal
    assert "high" not in nominal


def test_nominal_header_refuses_a_header_without_passives():
    with pytest.raises(simulate.SimulationError):
        spread.mos_header(".include /kit/continuous/parameters_fet_ss.spice\n.temp 0\n")


def test_reference_header_is_the_typical_section():
    header = spread.kit_header("tt", 27.0, 1.8)
    assert "parameters_fet_tt" in header and "corners/tt.spice" in header
    assert "res_typical__cap_typical" in header
    assert ".temp 27" in header and ".param vdd=1.8" in header


# DRAWN CORE
def test_a_drawn_core_replaces_the_hand_written_one(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt csa_core vdd vss in out fold vcasn vbp ctl\n.ends\n"
                       ".SUBCKT csa_buffer vdd vss in out vbp\n.ends\n")
    body = simulate.deck_body("benches/hit.sp", str(netlist))
    assert ".include spice/csa_core.spice" not in body
    assert ".include spice/csa_pixel.spice" in body
    assert ".include benches/fixture.sp" in body


def test_the_spread_hit_keeps_its_ideal_source(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt csa_core vdd vss in out fold vcasn vbp ctl\n.ends\n")
    body = simulate.deck_body(spread.HIT_DECK, str(netlist))
    assert ".include spice/csa_core.spice" not in body
    assert "xinjector vinj in drive 0 injector" in body
    assert "wrdata hit.txt v(out) i(vprobe) v(xbench.xpixel.ctl) v(xbench.xpixel.csa_out)" in body


def test_a_schematic_netlist_keeps_the_hand_written_core(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt csa_gain vdd vss in out fold vcasn vbp vsink\n.ends\n")
    body = simulate.deck_body("benches/hit.sp", str(netlist))
    assert ".include spice/csa_core.spice" in body
    assert not body.startswith("hit:")
