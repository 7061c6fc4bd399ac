"""Whole-VCO decks for the command benches of VCO24, with the schematic core under a name of its own."""

import os
import subprocess
import sys
import threading

from vco24 import circuit, measure

# ngspice processes that one command bench runs at once, since signoff counts it as one core
_slots = threading.BoundedSemaphore(int(os.environ.get("VCO24_PROCESSES", "2")))

STIMULUS = """vvss vss 0 0
vdd vdd 0 {vdd}
iref iref 0 100u
rref iref 0 100k
cref iref 0 1p
ven en_drv 0 {vdd}
ren en_drv en 1k
vb2 b2_drv 0 {vdd}
vb1 b1_drv 0 0
vb0 b0_drv 0 0
rb2 b2_drv b2 1k
rb1 b1_drv b1 1k
rb0 b0_drv b0 1k
vtn vtune_drv 0 0.6
rtn vtune_drv vtune 10k
cop op 0 50f
con on 0 50f
"""


class Setup:
    """Files and environment shared by every deck of one corner."""

    def __init__(self, root, workdir, header, netlist, vdd):
        self.root, self.workdir, self.header, self.netlist, self.vdd = root, workdir, header, netlist, vdd
        with open(os.path.join(root, "ip", "vco_core.spice")) as handle:
            self.core_text = handle.read()
        with open(os.path.join(root, "ip", "vco.spice")) as handle:
            self.vco_text = handle.read()
        with open(netlist) as handle:
            netlist_text = handle.read()
        if "vco_varactor" not in netlist_text:
            netlist_text += open(os.path.join(root, "ip", "vco_varactor.spice")).read()
        self.altermod = circuit.varicap_altermods(netlist_text, "xvar")
        self.leaves = circuit.leaf_includes(netlist, root, ("vco_tail", "vco_varactor", "vco_bank", "vco_buffer"))

    def core(self, divider):
        name = "vco_core_div" if divider else "vco_core_plain"
        return name, circuit.schematic_core(self.core_text, name, divider)


def pwl(points):
    return "pwl(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")"


def vco_deck(setup, core_name, core_text, title, extra, control, vbp_source="dc 0"):
    return "\n".join([
        f"* VCO24 {title}",
        f".include {setup.header}",
        f".include {setup.netlist}",
        setup.leaves.rstrip(),
        f".include {os.path.join(setup.root, 'ip', 'vco_coil.spice')}",
        core_text,
        circuit.top_level(setup.vco_text, core_name, vbp_source),
        STIMULUS.format(vdd=setup.vdd),
        extra,
        ".ic v(xcore.dp)=0.5 v(xcore.dn)=0.4",
        ".option num_threads=1 method=gear reltol=1e-4",
        ".control",
        setup.altermod.rstrip(),
        control,
        ".endc",
        ".end",
        "",
    ])


class Values(dict):
    """Figures echoed by a deck as 'value NAME NUMBER'; a missing one is a failed measurement."""

    def __init__(self, deck):
        super().__init__()
        self.deck = deck

    def __missing__(self, key):
        raise measure.MeasureError(f"{self.deck}: no value {key} in the log")


def run(setup, name, text):
    path = os.path.join(setup.workdir, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    # ngspice's notes on stderr would split its buffered stdout mid-line, so they go apart
    with _slots, open(os.path.join(setup.workdir, name + ".log"), "w") as log, \
            open(os.path.join(setup.workdir, name + ".err"), "w") as errors:
        done = subprocess.run(["ngspice", "-b", path], cwd=setup.workdir, stdout=log, stderr=errors)
    if done.returncode != 0:
        raise measure.MeasureError(f"{name}: ngspice exited {done.returncode}")
    with open(os.path.join(setup.workdir, name + ".log")) as handle:
        log_text = handle.read()
    values = Values(name)
    for line in log_text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "value":
            values[fields[1]] = float(fields[2])
    return values

def alpha(setup, core_name, core_text, tag):
    """alpha = v(gp)/v(dn) at 2.44 GHz at the operating point, from .ac with a drain drive."""
    control = "\n".join(["op", "ac lin 1 2.44g 2.44g", "let a = mag(v(xcore.gp) / v(xcore.dn))",
                         "echo \"value alpha $&a\""])
    values = run(setup, f"alpha_{tag}", vco_deck(setup, core_name, core_text, f"alpha, {tag}",
                                                 "idrive xcore.dn xcore.dp dc 0 ac 1", control))
    return values["alpha"]


def signoff_environment(bench):
    """Supply, header, netlist and run folder that signoff gives a command bench, or None."""
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except (KeyError, ValueError) as error:
        print(f"{bench}: missing or bad environment: {error}", file=sys.stderr)
        return None
    return vdd, header, netlist, os.environ.get("SIGNOFF_DIR", ".")
