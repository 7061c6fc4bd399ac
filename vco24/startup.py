"""Startup bench of VCO24: start from tank noise at enable, the tail's fast start, and a second enable.

The deck is the top level of ip/vco.spice with the configured core and a 0 V source between the
tail's ts and the core's. The tail's final current comes from copies of the tail in a DC deck of
their own, each fed from a reference of its own. One has its filter bypass held closed, so that
its gate sits on its reference diode, and is swept over ts, to be read at the running ts. A
second pair, bypass closed and bypass open, at a fixed ts gives the share that the gate leakage
across the filter resistor adds to the settled current.
"""

import os
import sys

import numpy as np

from vco24 import circuit, measure, post
from vco24.bench import Setup, run, signoff_environment

NS = 1e-9
# en rises at ENABLE, falls at DISABLE and rises again at AGAIN. The first enable keeps 100 ns
# of steady oscillation for the swing and ripple rows after the fast-start path has opened
# (at most 120 ns after enable, ss corners). The run ends when the second start has passed t90
# at every corner with some margin.
ENABLE_NS = 5
DISABLE_NS = 175
AGAIN_NS = 225
STOP_NS = 290
VECTORS = (("tp", "v(tp)"), ("tn", "v(tn)"), ("itail", "i(vsense_ts)"), ("ts", "v(ts)"),
           ("filtered", "v(xtail.filtered)"))
COPIES = (("ifinal", "i(vsense_final)"), ("ifixed", "i(vsense_fixed)"), ("ifixed_pinned", "i(vsense_fixed_pinned)"))
# ts of the settled copy, from just below vss, where the disabled tail holds it, to above the highest vdd
SWEEP = (-0.1, 1.4, 0.002)
RUN_FILE = "startup_run.txt"
COPIES_FILE = "startup_copies.txt"
TANK_FILE = "startup.txt"


def enable_wave(vdd):
    edge = 0.1
    points = [(0, 0), (ENABLE_NS, 0), (ENABLE_NS + edge, vdd), (DISABLE_NS, vdd), (DISABLE_NS + edge, 0),
              (AGAIN_NS, 0), (AGAIN_NS + edge, vdd)]
    return "pwl(" + " ".join(f"{t:g}n {v:g}" for t, v in points) + ")"


def deck(setup):
    vdd = setup.vdd
    vectors = " ".join(vector for _, vector in VECTORS)
    return "\n".join([
        "* VCO24 startup bench",
        f".include {setup.header}",
        f".include {setup.netlist}",
        setup.leaves.rstrip(),
        f".include {os.path.join(setup.root, 'ip', 'vco_coil.spice')}",
        circuit.top_level(setup.vco_text, "vco_core"),
        f"""vvss vss 0 0
vdd vdd 0 {vdd}
iref iref 0 100u
rref iref 0 100k
cref iref 0 1p
ven en_drv 0 {enable_wave(vdd)}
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

* tank noise, one gaussian source a side, 10 ps samples from enable on
* trrandom gives its first sample at the operating point too, so the sources start with en.
.param noise_rms=1e-6
inoisep 0 tp dc 0 trrandom(2 10p {ENABLE_NS}n {{noise_rms}} 0)
inoisen 0 tn dc 0 trrandom(2 10p {ENABLE_NS}n {{noise_rms}} 0)
vprobe probe 0 dc 0 ac 1
rprobe probe tp 1g
.option num_threads=1 method=gear reltol=1e-4
.control""",
        setup.altermod.rstrip(),
        """* size the noise from the tank's own density at the band centre, tail off at t = 0
ac lin 1 2.44g 2.44g
let zin = mag(v(tp) - v(tn)) * 1g
noise v(tp, tn) vprobe lin 1 2.44g 2.44g
setplot noise1
let density = onoise_spectrum
* two independent sources, one a side, share the density; 10 ps samples
let rms = density / ac1.zin / 2 / sqrt(10p)
echo "tank noise density $&density V/rtHz, source rms $&rms A"
alterparam noise_rms = $&rms
reset""",
        f"save {vectors}",
        setup.altermod.rstrip(),
        f"tran 5p {STOP_NS}n",
        f"wrdata {RUN_FILE} {vectors}",
        ".endc",
        ".end",
        "",
    ])


def copies_deck(setup):
    """The settled copies of the tail, the bypass of two held closed from outside, in a DC sweep of ts."""
    vdd = setup.vdd
    vectors = " ".join(vector for _, vector in COPIES)
    return "\n".join([
        "* VCO24 startup bench, settled copies of the tail",
        f".include {setup.header}",
        f".include {setup.netlist}",
        setup.leaves.rstrip(),
        f"""vvss vss 0 0
vdd vdd 0 {vdd}
xtail_final vdd iref_final vdd ts_final vbp_final vss vco_tail
vhold_fast xtail_final.fast 0 {vdd}
vhold_filtered xtail_final.filtered 0 0
iref_final iref_final 0 100u
rref_final iref_final 0 100k
vsense_final ts_final ts_sweep 0
vts_sweep ts_sweep 0 dc {2 * vdd / 3:.6g} ac 1
xtail_fixed vdd iref_fixed vdd ts_fixed vbp_fixed vss vco_tail
iref_fixed iref_fixed 0 100u
rref_fixed iref_fixed 0 100k
vsense_fixed ts_fixed ts_hold 0
xtail_fixed_pinned vdd iref_fixed_pinned vdd ts_fixed_pinned vbp_fixed_pinned vss vco_tail
vhold_fast_pinned xtail_fixed_pinned.fast 0 {vdd}
vhold_filtered_pinned xtail_fixed_pinned.filtered 0 0
iref_fixed_pinned iref_fixed_pinned 0 100u
rref_fixed_pinned iref_fixed_pinned 0 100k
vsense_fixed_pinned ts_fixed_pinned ts_hold 0
vts_hold ts_hold 0 {2 * vdd / 3:.6g}
.option num_threads=1 method=gear reltol=1e-4
.control""",
        f"dc vts_sweep {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}",
        f"wrdata {COPIES_FILE} {vectors}",
        "ac lin 1 1meg 1meg",
        "let cts = -imag(i(vsense_final)) / (2 * pi * 1e6)",
        "echo \"value cts $&cts\"",
        ".endc",
        ".end",
        "",
    ])


def settled_columns(table, copies, capacitance):
    """The settled copies' currents at each time of the run, read from their sweep at the running ts.

    copies holds the sweep of ts as 'time' and the copies' currents, as read_table gives a DC sweep.
    The tail's own capacitance at ts (its MIM above all) takes capacitance times dts/dt of the
    running tail's current before the core sees it, so the settled copy that follows ts gives up
    the same.
    """
    sweep = copies["time"]
    low, high = float(table["ts"].min()), float(table["ts"].max())
    if low < sweep[0] or high > sweep[-1]:
        raise measure.MeasureError(f"ts runs from {low:.3g} to {high:.3g} V, outside the copies' sweep "
                                   f"{sweep[0]:.3g} to {sweep[-1]:.3g} V")
    if not capacitance > 0:
        raise measure.MeasureError(f"the tail's capacitance at ts reads {capacitance!r} F")
    slope = np.gradient(table["ts"], table["time"])
    columns = {"ifinal": np.interp(table["ts"], sweep, copies["ifinal"]) - capacitance * slope}
    for name in ("ifixed", "ifixed_pinned"):
        columns[name] = np.full_like(table["time"], copies[name][0])
    return columns


def write_tank(table, path, stop):
    """tp and tn of the first enable in wrdata's layout, for the datasheet's start-up plot."""
    keep = table["time"] <= stop
    with open(path, "w") as handle:
        for t, p, n in zip(table["time"][keep], table["tp"][keep], table["tn"][keep]):
            handle.write(f"{t:.9e} {p:.9e} {t:.9e} {n:.9e}\n")


def main():
    environment = signoff_environment("startup")
    if environment is None:
        return 2
    vdd, header, netlist, workdir = environment
    try:
        setup = Setup(os.getcwd(), workdir, header, netlist, vdd)
        setup.leaves = circuit.leaf_includes(netlist, setup.root)
        capacitance = run(setup, "startup_copies", copies_deck(setup))["cts"]
        copies = measure.read_table(os.path.join(workdir, COPIES_FILE), [name for name, _ in COPIES])
        run(setup, "startup", deck(setup))
        with open(os.path.join(workdir, "startup.log")) as handle:
            if "Transient op finished" in handle.read():
                print("startup: an operating point converged only by ngspice's transient fallback")
        table = measure.read_table(os.path.join(workdir, RUN_FILE), [name for name, _ in VECTORS])
        table.update(settled_columns(table, copies, capacitance))
        write_tank(table, os.path.join(workdir, TANK_FILE), DISABLE_NS * NS)
        figures, failures = post.startup_run_figures(table, vdd, ENABLE_NS * NS, DISABLE_NS * NS, AGAIN_NS * NS)
    except (OSError, measure.MeasureError) as error:
        print(f"startup: measurement failed: {error}", file=sys.stderr)
        return 1
    for failure in failures:
        print(f"startup: measurement failed: {failure}")
    post.emit(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
