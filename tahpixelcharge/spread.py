import os
import re
import subprocess
import sys

import numpy

from tahpixelcharge import figures, measure, simulate
from tahpixelcharge.simulate import SimulationError

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")
SWEEP_LOW_C = 0.0
SWEEP_HIGH_C = 70.0
SIDE_STEP_C = 1.0
HIT_DECK = "benches/spread_hit.sp"


# HEADERS
def kit_header(process, temperature, supply):
    """The kit's own section for a process with nominal resistors and capacitors."""
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             ".include %s/continuous/parameters_fet_%s.spice" % (KIT, process),
             ".include %s/continuous/parameters_res_nom.spice" % KIT,
             ".include %s/continuous/parameters_cap_nom.spice" % KIT]
    for model in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(".include %s/continuous/models_%s.spice" % (KIT, model))
    lines += [".include %s/corners/%s.spice" % (KIT, process),
              ".include %s/corners/%s/specialized_cells.spice" % (KIT, process),
              ".include %s/rescap/res_typical__cap_typical.spice" % KIT,
              ".include %s/rescap/res_typical__cap_typical__lin.spice" % KIT,
              ".temp %g" % temperature, ".param vdd=%g" % supply]
    return "\n".join(lines) + "\n"


def at_temperature(header, temperature):
    if not re.search(r"^\.temp ", header, re.M):
        raise SimulationError("the corner header sets no temperature")
    return re.sub(r"^\.temp .*$", ".temp %g" % temperature, header, flags=re.M)


def temperature_sweep(header, netlist, supply, step=1.0):
    """Latch level at the end of a run started idle and of one started active, at each temperature."""
    body = simulate.deck_body("benches/spread_sweep.sp", netlist).replace(
        ".control\n", ".control\nset supply = %g\nset step = %g\n" % (supply, step), 1)
    folder = simulate.run_deck("sweep", "sweep\n%s.include %s\n%s" % (header, netlist, body))
    try:
        table = numpy.loadtxt(os.path.join(folder, "sweep.txt"), ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError("unreadable sweep: %s" % error) from error
    expected = numpy.arange(SWEEP_LOW_C, SWEEP_HIGH_C + step / 2, step)
    if table.shape != (expected.size, 3) or not numpy.allclose(table[:, 0], expected):
        raise SimulationError("the sweep did not cover %g to %g C" % (SWEEP_LOW_C, SWEEP_HIGH_C))
    return table[:, 0], table[:, 1], table[:, 2]


def switching_points(temperatures, from_idle, from_active, supply):
    """Turn-on (warming, idle to active) and turn-off (cooling, active to idle) temperatures.

    The latch node x is low while the control is active.
    """
    idle_kept = from_idle > supply / 2
    active_kept = from_active < supply / 2
    turn_on = turn_off = None
    if idle_kept[0] and not idle_kept.all():
        first = numpy.argmin(idle_kept)
        if not idle_kept[first:].any():
            turn_on = temperatures[first]
    if active_kept[-1] and not active_kept.all():
        last = len(active_kept) - 1 - numpy.argmin(active_kept[::-1])
        if not active_kept[:last + 1].any():
            turn_off = temperatures[last]
    always_idle = idle_kept.all() and not active_kept.any()
    return turn_on, turn_off, always_idle


def equal_charges(charges, reference, tolerance_pct=0.1):
    """Charge farthest from the reference hit's, in percent of it, keeping its sign.

    Every hit of the spread must carry the reference's charge, because the gain moves a
    little with the charge. A hit further off than tolerance_pct fails the measurement.
    """
    worst = measure.worst_spread(measure.spread_percent(charge, reference) for charge in charges)
    if abs(worst) > tolerance_pct:
        raise measure.MeasurementError("a hit's charge is %+.2f%% off the reference's %.0f e" % (worst, reference))
    return worst


def forced_hit(name, header, netlist, temperature, state, supply):
    result = simulate.hit(name, at_temperature(header, temperature), netlist, simulate.nodeset(state, supply),
                          HIT_DECK)
    if simulate.is_active(result["control_end_v"]) != (state == "active"):
        raise SimulationError("%s: forced %s, but the control ended at %.3f V" % (name, state, result["control_end_v"]))
    return result


def spread_figures(header, netlist, temperature, supply):
    reference = simulate.hit("reference", kit_header("tt", 27.0, 1.8), netlist, deck=HIT_DECK)
    if simulate.is_active(reference["control_end_v"]):
        raise SimulationError("the control is active in the typical reference hit")
    nominal = mos_header(header)

    temperatures, from_idle, from_active = temperature_sweep(header, netlist, supply)
    turn_on, turn_off, always_idle = switching_points(temperatures, from_idle, from_active, supply)
    switches = turn_on is not None and turn_off is not None
    warmed_up_active = numpy.interp(temperature, temperatures, from_idle) < supply / 2
    corner_state = "active" if warmed_up_active else "idle"
    values = {
        "control_switches": float(switches),
        "control_idle": float(always_idle),
        "control_active_at_corner": float(warmed_up_active),
    }
    hits = {}
    try:
        hits["corner"] = forced_hit("corner", header, netlist, temperature, corner_state, supply)
    except SimulationError:
        # Close to a switching point the sweep can miss a slow flip of the latch, so the
        # corner takes the other state if the first does not hold.
        corner_state = "idle" if corner_state == "active" else "active"
        values["control_active_at_corner"] = float(corner_state == "active")
        hits["corner"] = forced_hit("corner", header, netlist, temperature, corner_state, supply)
    hits["mos"] = forced_hit("corner_nominal", nominal, netlist, temperature, corner_state, supply)

    if switches:
        values.update(turn_on_c=turn_on, turn_off_c=turn_off, band_c=turn_on - turn_off)
        sides = {"idle": (turn_on - SIDE_STEP_C, "idle"), "active": (turn_on + SIDE_STEP_C, "active")}
    else:
        sides = {}
        for state, end in (("idle", SWEEP_LOW_C), ("active", SWEEP_HIGH_C)):
            found = numpy.interp(end, temperatures, from_idle) < supply / 2
            sides[state] = (end, "active" if found else "idle")
    for side, (side_temperature, state) in sides.items():
        hits[side] = forced_hit(side + "_side", header, netlist, side_temperature, state, supply)
        hits["mos_" + side] = forced_hit(side + "_side_nominal", nominal, netlist, side_temperature,
                                         state, supply)

    reference_charge = reference["charge_e"]
    charge_pct = equal_charges([hit["charge_e"] for hit in hits.values()], reference_charge)
    reference_gain = reference["gain_uv_per_e"]
    gains = {name: hit["gain_uv_per_e"] for name, hit in hits.items()}
    values.update(
        gain_pct=measure.spread_percent(gains["corner"], reference_gain),
        mos_gain_pct=measure.spread_percent(gains["mos"], reference_gain),
        idle_side_pct=measure.spread_percent(gains["idle"], reference_gain),
        active_side_pct=measure.spread_percent(gains["active"], reference_gain),
        mos_idle_side_pct=measure.spread_percent(gains["mos_idle"], reference_gain),
        mos_active_side_pct=measure.spread_percent(gains["mos_active"], reference_gain),
        reference_gain_uv_per_e=reference_gain,
        reference_charge_e=reference_charge,
        charge_spread_pct=charge_pct,
    )
    return values


def mos_header(header):
    """The corner's own header with nominal resistors and capacitors."""
    replaced = header
    for kind in ("res", "cap"):
        replaced = re.sub(r"parameters_%s_\w+\.spice" % kind, "parameters_%s_nom.spice" % kind, replaced)
    replaced = re.sub(r"rescap/res_\w+?__cap_\w+?(__lin)?\.spice",
                      lambda match: "rescap/res_typical__cap_typical%s.spice" % (match.group(1) or ""), replaced)
    if replaced.count("parameters_res_nom") != 1 or replaced.count("res_typical__cap_typical") != 2:
        raise SimulationError("the corner header does not hold the kit's resistor and capacitor sections")
    return replaced


def main():
    try:
        header, netlist, temperature, supply = simulate.corner()
        values = spread_figures(header, netlist, temperature, supply)
    except (KeyError, OSError, SimulationError, measure.MeasurementError, subprocess.TimeoutExpired) as error:
        sys.exit("spread failed: %s" % error)
    simulate.print_figures(values)


if __name__ == "__main__":
    main()
