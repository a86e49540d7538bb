import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", "..", ".."))
sys.path.insert(0, ROOT)

from tahpixelcharge import measure, simulate, spread
from tahpixelcharge.simulate import SimulationError

# FEEDBACK CAPACITOR
def kit_parameter(text, name, corner_factor):
    """One sw_cap_mim_* value of the kit's capacitor section, without its Monte Carlo part."""
    found = re.search(r"^\.param\s+%s\s*=\s*\{([^}]*)\}" % name, text, re.M)
    if found is None:
        raise SimulationError("the capacitor section sets no %s" % name)
    expression = found.group(1).replace("corner_factor", repr(corner_factor))
    if not re.fullmatch(r"[0-9eE.+\-*/() ]+", expression):
        raise SimulationError("%s is not a plain number: %s" % (name, found.group(1)))
    return eval(expression, {"__builtins__": {}})


def feedback_capacitance(header, netlist):
    """Cf in farads from the continuous cap_mim_m3_1, ca (w + dw)(l + dw), at the header's corner."""
    drawn = re.search(r"^XCF\s+in\s+out\s+sky130_fd_pr__cap_mim_m3_1\s+w=(\S+)\s+l=(\S+)", open(netlist).read(),
                      re.M | re.I)
    if drawn is None:
        raise SimulationError("the netlist holds no cap_mim_m3_1 CF from in to out")
    width, length = float(drawn.group(1)), float(drawn.group(2))
    sections = re.findall(r"^\.include\s+(\S*parameters_cap_\w+\.spice)", header, re.M)
    factor = re.search(r"^\.param\s+corner_factor\s*=\s*(\S+)", header, re.M)
    if len(sections) != 1 or factor is None:
        raise SimulationError("the header does not hold exactly one capacitor section and its corner factor")
    text = open(sections[0]).read()
    density = kit_parameter(text, "sw_cap_mim_ca", float(factor.group(1)))
    edge_um = kit_parameter(text, "sw_cap_mim_dw", float(factor.group(1))) * 1e6
    return density * (width + edge_um) * (length + edge_um), density, edge_um


# HELD STATES
def held_netlist(netlist, state, supply):
    """A copy of the netlist whose control latch is held in one state by a source on its node x.

    At slow and 0 C the latch started active by the node set alone falls back to idle within
    the hit, so the state is held for the whole run instead.
    """
    level = simulate.FORCE[state]["xbench.xpixel.xcontrol.x"] * supply
    text, count = re.subn(r"^\.ends\s+csa_control\s*$", "vhold x vss %.4g\n.ends csa_control" % level,
                          open(netlist).read(), flags=re.M | re.I)
    if count != 1:
        raise SimulationError("the netlist does not hold csa_control exactly once")
    path = os.path.abspath(os.path.join(os.environ["SIGNOFF_DIR"], "cells_held_%s.spice" % state))
    with open(path, "w") as handle:
        handle.write(text)
    return path


def main():
    try:
        header, netlist, temperature, supply = simulate.corner()
        capacitance, density, edge_um = feedback_capacitance(header, netlist)
        hits = {}
        for state in ("idle", "active"):
            hits[state] = spread.forced_hit("held_" + state, header, held_netlist(netlist, state, supply),
                                            temperature, state, supply)
        values = {"cf_ff": capacitance * 1e15, "cf_density_ff_per_um2": density * 1e15, "cf_edge_um": edge_um}
        for state, hit in hits.items():
            values[state + "_charge_e"] = hit["charge_e"]
            values[state + "_gain_uv_per_e"] = hit["gain_uv_per_e"]
            values[state + "_peaking_ns"] = hit["peaking_ns"]
            values[state + "_efficiency"] = hit["gain_uv_per_e"] * 1e-6 * capacitance / measure.ELECTRON
        values["lift_pct"] = measure.spread_percent(hits["active"]["gain_uv_per_e"], hits["idle"]["gain_uv_per_e"])
    except (KeyError, OSError, SimulationError, measure.MeasurementError, subprocess.TimeoutExpired) as error:
        sys.exit("lift failed: %s" % error)
    simulate.print_figures(values)


if __name__ == "__main__":
    main()
