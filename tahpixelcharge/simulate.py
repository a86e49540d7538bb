import os
import re
import subprocess

from tahpixelcharge import figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '%s' )
""" % ROOT


class SimulationError(Exception):
    pass


# CORNER OF A COMMAND
def corner():
    """Header, netlist, temperature and supply that signoff hands a command bench."""
    header = open(os.environ["SIGNOFF_HEADER"]).read()
    netlist = os.environ["SIGNOFF_NETLIST"]
    open(netlist).close()
    return header, netlist, float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])


def print_figures(values):
    for name, value in values.items():
        print("%s = %.6g" % (name, value))


# RUNS
def run_deck(name, text):
    folder = os.path.join(os.environ["SIGNOFF_DIR"], name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICE_INIT)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, timeout=900)
    text_log = open(os.path.join(folder, "run.log")).read()
    if result.returncode != 0 or re.search(r"^Error", text_log, re.M):
        raise SimulationError("ngspice failed in %s, see %s/run.log" % (name, folder))
    return folder


def deck_body(path, netlist=None):
    """A bench without its title line, and without its include of any level the netlist holds.

    Where the core is drawn, the netlist holds its extraction, which must replace the deck's
    own hand-written csa_core.
    """
    lines = open(os.path.join(ROOT, path)).read().splitlines()[1:]
    if netlist is not None:
        cells = set(re.findall(r"^\.subckt\s+(\S+)", open(netlist).read(), re.M | re.I))
        lines = [line for line in lines
                 if not any(re.match(r"^\.include\s+spice/%s\.spice\s*$" % re.escape(cell), line)
                            for cell in cells)]
    return "\n".join(lines) + "\n"


def run_bench(name, path, header, netlist, extra=""):
    """One bench of benches/ at the corner of `header`, on the cells of `netlist`."""
    text = "%s\n%s.include %s\n%s%s" % (name, header, netlist, extra, deck_body(path, netlist))
    return run_deck(name, text)


def hit(name, header, netlist, extra="", deck="benches/hit.sp"):
    folder = run_bench(name, deck, header, netlist, extra)
    return figures.hit_figures(os.path.join(folder, "hit.txt"))


# CONTROL STATES
# Node sets that start the operating point in one state of the hysteretic control. The
# state is then asserted from ctl at the end of the hit.
# The levels are shares of the supply.
FORCE = {
    "active": {"xbench.xpixel.xcontrol.x": 0.0, "xbench.xpixel.xcontrol.y": 1.0,
               "xbench.xpixel.xcontrol.z": 0.0},
    "idle": {"xbench.xpixel.xcontrol.x": 1.0, "xbench.xpixel.xcontrol.y": 0.0,
             "xbench.xpixel.xcontrol.z": 1.0},
}


def nodeset(state, supply):
    return ".nodeset " + " ".join("v(%s)=%.4g" % (node, share * supply)
                                  for node, share in FORCE[state].items()) + "\n"


def is_active(control_volts):
    return control_volts > figures.CONTROL_ACTIVE_V
