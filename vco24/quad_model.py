"""Model bench of the quadrature pair: phase noise from the impulse sensitivity of core A and of
the coupling block, with core B's taken as A's a quarter period later.

Exchanging the cores (A to B and B to inverted A) maps the pair onto itself a quarter period
later, because B lags A by a quarter period. So a net of core B at A's phase phi behaves as the
like net of core A at phi - pi/2, and each net of the coupling block as its image at a multiple of
pi/2. The kicked and frozen cores are signoff's, the noisy devices those of the schematic core.
"""

import concurrent.futures
import json
import math
import os
import sys

import numpy as np

from vco24 import circuit, isf, measure, noise, phasenoise
from vco24.bench import STIMULUS, pwl, run, signoff_environment

NS = 1e-9
SIDES = ("a", "b")
LEAVES = ("vco_tail", "vco_core", "vco_varactor", "vco_bank", "vco_buffer", "vco_qcouple")
# 8 phases a node keep the two transients near 350 ns; 16 would double them
PHASES = int(os.environ.get("QUAD_PHASES", "8"))
# least recovery between kicks in ns, raised outside CI to check that the kicks have settled
RECOVERY_NS = float(os.environ.get("QUAD_RECOVERY_NS", "0"))

# kicked nodes of core A and of the coupling block, and their names at the top level
KICKED = ("dp", "gp", "tp", "ts", "gpa", "sa")
TOP_NET = {"dp": "xcorea.dp", "gp": "xcorea.gp", "tp": "tpa", "ts": "ts_core_a", "gpa": "xq.gpa", "sa": "xq.sa"}
# The check outside CI kicks the images of those nodes in core B (QUAD_KICK_SIDE=b) and takes
# A's sensitivity as B's a quarter period earlier.
IMAGE_NET = {"dp": "xcoreb.dp", "gp": "xcoreb.gp", "tp": "tpb", "ts": "ts_core_b", "gpa": "xq.gpb", "sa": "xq.sc"}

# each coupling net as the image of a kicked one, a multiple of a quarter period later
COUPLING = {"gpa": ("gpa", 0), "gpb": ("gpa", 1), "gna": ("gpa", 2), "gnb": ("gpa", 3),
            "sa": ("sa", 0), "sc": ("sa", 1), "sb": ("sa", 2), "sd": ("sa", 3)}
TANK = {"tpa": ("tp", 0), "tpb": ("tp", 1), "tna": ("tp", 2), "tnb": ("tp", 3)}
# AC ground: the supplies, and the core's vbp behind its step source, whose slow noise enters
# through k_vbp
QUIET = {"vss", "0", "vbp_core_a", "vbp_core_b"}

# The coupling gates' bias settles through 20 kOhm and the 0.5 pF MIM in about 11 ns, so a kick
# on the lag network goes on moving the pair's phase long after the next kick. The cycle mean of
# dphi/dq there is taken from a DC current step instead, as k_tail is for ts, and these nodes are
# kicked last, at fewer phases, so that their slow drift does not reach the core's kicks.
SLOW = ("gpa", "sa")
SLOW_PHASES = 4
SLOW_STEP = 2e-6
# vbn, which 0.6 pF holds to about 110 Ohm at the carrier against 20 kOhm to each gate, is not
# kicked: its dphi/dq is the step's alone, since at the offset it moves all four gates at once.
STEPPED = SLOW + ("vbn",)
STEP_NET = {**{node: TOP_NET[node] for node in SLOW}, "vbn": "vbn"}

# pilot schedule in ns: the pair locks from its start on core A by 60 ns at the corners. Each
# step is switched on and off again 50 ns apart, and read against the mean of the windows before
# and after, which takes out the pair's slow frequency creep.
PILOT = {"frequency": (60, 70), "tp": 70, "recovery_end": 95, "dp": 95, "gp": 97, "ts": 99, "gpa": 101,
         "sa": 103, "settled": (110, 120), "gpa_on": 120, "gpa_window": (160, 170), "gpa_off": 170,
         "sa_before": (210, 220), "sa_on": 220, "sa_window": (260, 270), "sa_off": 270,
         "vbn_before": (310, 320), "vbn_on": 320, "vbn_window": (360, 370), "vbn_off": 370, "base": (410, 420),
         "vbp_step": 420, "vbp": (450, 458), "tail_step": 458, "tail": (466, 475), "stop": 476}
STEP_WINDOWS = {"gpa": ("settled", "gpa_window", "sa_before"), "sa": ("sa_before", "sa_window", "vbn_before"),
                "vbn": ("vbn_before", "vbn_window", "base")}
PILOT_CHARGE = {"tp": 60e-15, "dp": 20e-15, "gp": 5e-15, "ts": 20e-15, "gpa": 5e-15, "sa": 5e-15}
SETTLE_NS = 80
# The kick plan needs the pilot only up to its settled window, so a copy of the pilot stopped
# there runs beside the whole one, and the kicked pair starts once the copy has ended.
KICK_PILOT_NS = PILOT["settled"][1] + 1
# figures of the kick plan that the copy and the whole pilot must give alike
KICK_KEYS = ("f0", "f_settled", "recovery", "lag_deg")

SINGLE_REFERENCE = "iref iref 0 100u\nrref iref 0 100k\ncref iref 0 1p\n"
SINGLE_LOADS = "cop op 0 50f\ncon on 0 50f\n"


def pair_stimulus(vdd):
    """The single VCO's stimulus with a reference sink for each core and the four loads."""
    text = STIMULUS.format(vdd=vdd)
    if SINGLE_REFERENCE not in text or SINGLE_LOADS not in text:
        raise measure.MeasureError("the single VCO's stimulus has changed: no single reference or loads")
    references = "".join(SINGLE_REFERENCE.replace("ref", f"ref{side}") for side in SIDES)
    loads = "".join(SINGLE_LOADS.replace("op", f"op{side}").replace("on", f"on{side}") for side in SIDES)
    return text.replace(SINGLE_REFERENCE, references).replace(SINGLE_LOADS, loads)


def sensitivity_source(net):
    """(kicked node, quarter periods later) of a top-level net, or None for AC ground."""
    if net in QUIET:
        return None
    if net in TANK:
        return TANK[net]
    if net == "vbn":
        return "vbn", 0
    if net.startswith("xq.") and net[3:] in COUPLING:
        return COUPLING[net[3:]]
    for quarters, side in ((0, "a"), (1, "b")):
        if net == f"ts_core_{side}":
            return "ts", quarters
        prefix = f"xcore{side}."
        if net.startswith(prefix):
            inner = net[len(prefix):]
            if inner in KICKED:
                return inner, quarters
            if isf.MIRROR.get(inner) in KICKED:
                return isf.MIRROR[inner], quarters + 2
    raise measure.MeasureError(f"no impulse sensitivity for net {net} of the pair")


def sensitivity_at(sensitivity, at, net):
    """dphi/dq of a top-level net at core A's phases at, from the kicked nodes' own."""
    source = sensitivity_source(net)
    if source is None:
        return np.zeros_like(at)
    node, quarters = source
    if node not in sensitivity:
        raise measure.MeasureError(f"node {node} was not kicked")
    phases, values = sensitivity[node]
    return noise.periodic_interp(phases, values, np.asarray(at) - quarters * math.pi / 2)


def pair_top(quad_text, vbp_source="dc 0"):
    """The body of vco_quad at the top level, each core's ts and vbp on nets of their own, so
    that the bench can sense each tail current and step core A's vbp."""
    _, body = circuit.subckt(quad_text, "vco_quad")
    lines, found = [], set()
    for line in body:
        if line.lower().startswith("x") and circuit.split_instance(line)[2] == "vco_core":
            name, nodes, _, _ = circuit.split_instance(line)
            side = name[-1]
            if name != f"xcore{side}" or side not in SIDES:
                raise measure.MeasureError(f"vco_quad core instance {name}, expected xcorea and xcoreb")
            mapped = dict(zip(circuit.CORE_PORTS, nodes))
            lines += [f"{name} ts_core_{side} {mapped['tp']} {mapped['tn']} vbp_core_{side} {mapped['vss']} vco_core",
                      f"vsense_ts{side} {mapped['ts']} ts_core_{side} 0",
                      f"vstep_vbp{side} vbp_core_{side} {mapped['vbp']} {vbp_source if side == 'a' else 'dc 0'}"]
            found.add(side)
        else:
            lines.append(line)
    if found != set(SIDES):
        raise measure.MeasureError("vco_quad needs core instances xcorea and xcoreb")
    return "\n".join(lines) + "\n"


class PairSetup:
    """Files and environment of one corner, for the pair's decks."""

    def __init__(self, root, workdir, header, netlist, vdd):
        self.root, self.workdir, self.header, self.netlist, self.vdd = root, workdir, header, netlist, vdd
        with open(os.path.join(root, "ip", "vco_quad.spice")) as handle:
            self.quad_text = handle.read()
        with open(os.path.join(root, "ip", "vco_core.spice")) as handle:
            self.core_text = handle.read()
        with open(os.path.join(root, "ip", "vco_qcouple.spice")) as handle:
            self.couple_text = handle.read()
        with open(netlist) as handle:
            netlist_text = handle.read()
        if "vco_varactor" not in netlist_text:
            netlist_text += open(os.path.join(root, "ip", "vco_varactor.spice")).read()
        self.altermod = "".join(circuit.varicap_altermods(netlist_text, f"xvar{side}") for side in SIDES)
        self.leaves = circuit.leaf_includes(netlist, root, LEAVES)

    def deck(self, title, extra, control, vbp_source="dc 0"):
        return "\n".join([
            f"* VCO24 quadrature pair, {title}",
            f".include {self.header}",
            f".include {self.netlist}",
            self.leaves.rstrip(),
            f".include {os.path.join(self.root, 'ip', 'vco_coil.spice')}",
            pair_top(self.quad_text, vbp_source),
            pair_stimulus(self.vdd),
            extra,
            ".ic v(xcorea.dp)=0.5 v(xcorea.dn)=0.4",
            ".option num_threads=1 method=gear reltol=1e-4",
            ".control",
            self.altermod.rstrip(),
            control,
            ".endc",
            ".end",
            "",
        ])


def lag_recovery(time, first, second, kick, stop, period):
    """Time after kick from which B's lag behind A stays within 10 % of its largest deviation
    from the lag it settles to (the mean of the last five periods before stop), or within 0.05
    degrees. The settled lag must lie within a fifth of that deviation from the lag before.

    The lag rings after a kick on one core, so the first return to the settled lag is not yet
    the end of the recovery.
    """
    mids, lags = measure.cycle_lags(time, first, second, kick - 11 * period, stop)
    before = lags[mids < kick - period / 2]
    after_mids, after = mids[mids > kick], lags[mids > kick]
    if len(before) < 5 or len(after) < 10:
        raise measure.MeasureError("too few periods around the kick for the lag's recovery")
    settled_lag = after[-5:].mean()
    locked = np.abs((after - before.mean() + 180) % 360 - 180)
    if abs((settled_lag - before.mean() + 180) % 360 - 180) > 0.2 * locked.max():
        raise measure.MeasureError(f"the lag has not come back {(stop - kick) / NS:.3g} ns after a kick")
    deviation = np.abs((after - settled_lag + 180) % 360 - 180)
    threshold = max(0.1 * deviation.max(), 0.05)
    outside = np.nonzero(deviation >= threshold)[0]
    last = outside[-1] + 1 if len(outside) else 0
    if last > len(after) - 5:
        raise measure.MeasureError(f"the lag has not settled {(stop - kick) / NS:.3g} ns after a kick")
    return after_mids[last] - kick


def step_sensitivity(time, tank, windows, step):
    """dphi/dq in rad/C of a DC current step: 2 pi times the frequency's rise while the step is on,
    against the mean of the windows before it and after it is off again, over the step."""
    before, during, after = (isf.window_frequency(time, tank, window, "quad") for window in windows)
    return 2 * math.pi * (during - 0.5 * (before + after)) / step


def pilot_deck(setup, stop_ns):
    """The pilot's deck, stopped at stop_ns, and its table's columns and nets."""
    p = PILOT
    kicks = "\n".join(isf.kick_source(f"ik_{node}", TOP_NET[node], [p[node] * NS], [PILOT_CHARGE[node]])
                      for node in KICKED)
    for node in STEPPED:
        on, off = p[f"{node}_on"] * NS, p[f"{node}_off"] * NS
        kicks += f"\nidc_{node} 0 {STEP_NET[node]} " + \
            pwl([(0, 0), (on, 0), (on + 1e-10, SLOW_STEP), (off, SLOW_STEP), (off + 1e-10, 0)])
    tail = f"ipert_ts 0 ts_core_a {pwl([(0, 0), (p['tail_step'] * NS, 0), (p['tail_step'] * NS + 1e-10, isf.TAIL_STEP)])}"
    vbp = pwl([(0, 0), (p["vbp_step"] * NS, 0), (p["vbp_step"] * NS + 1e-10, isf.VBP_STEP)])
    columns = ["tp", "tn"] + [node for node in KICKED if node != "tp"] + ["tpb", "tnb"]
    nets = ["tpa", "tna"] + [TOP_NET[node] for node in KICKED if node != "tp"] + ["tpb", "tnb"]
    name = "pilot_quad" if stop_ns == p["stop"] else "pilot_quad_kicks"
    control = "\n".join([f"save " + " ".join(f"v({net})" for net in nets), f"tran 2p {stop_ns}n",
                         f"wrdata {name}.txt " + " ".join(f"v({net})" for net in nets)])
    return name, setup.deck("pilot", kicks + "\n" + tail, control, vbp), columns


def run_pilot(setup, stop_ns):
    """The pilot's table up to stop_ns."""
    name, text, columns = pilot_deck(setup, stop_ns)
    run(setup, name, text)
    return measure.read_table(os.path.join(setup.workdir, f"{name}.txt"), columns)


def kick_figures(table):
    """What the kick plan needs from the pilot: frequency, node capacitances and swings, the
    amplitude's and the lag's recovery, the crossings and the settled frequency, all from its
    first KICK_PILOT_NS."""
    p = PILOT
    figures = isf.kick_figures(table, "quad", KICKED, PILOT, PILOT_CHARGE)
    period = 1 / figures["f0"]
    a, b = table["tp"] - table["tn"], table["tpb"] - table["tnb"]
    figures["lag_recovery"] = lag_recovery(table["time"], a, b, p["tp"] * NS, p["recovery_end"] * NS, period)
    figures["amplitude_recovery"] = figures["recovery"]
    figures["recovery"] = max(figures["recovery"], figures["lag_recovery"])
    figures["lag_deg"] = measure.quadrature_lag(table["time"], a, b, p["frequency"][0] * NS, 20)
    figures["f_settled"] = isf.window_frequency(table["time"], a, p["settled"], "quad")
    return figures


def step_figures(table):
    """The rest of the pilot's figures, from its steps: core A's bias sensitivities and the
    cycle means of the stepped nodes."""
    p = PILOT
    figures = isf.pilot_figures(table, "quad", KICKED, PILOT, PILOT_CHARGE)
    a = table["tp"] - table["tn"]
    return {"f_base": figures["f_base"], "k_vbp": figures["k_vbp"], "k_tail": figures["k_tail"],
            "slow_mean": {node: step_sensitivity(table["time"], a, [p[w] for w in STEP_WINDOWS[node]], SLOW_STEP)
                          for node in STEPPED}}


def whole_pilot_steps(kick, table):
    """The step figures of the whole pilot, once its kick figures are found to be the copy's."""
    whole = kick_figures(table)
    for key in KICK_KEYS:
        if not math.isclose(whole[key], kick[key], rel_tol=1e-6, abs_tol=1e-15):
            raise measure.MeasureError(f"the whole pilot's {key} is {whole[key]:.9g}, its copy's {kick[key]:.9g}")
    for node, value in kick["capacitance"].items():
        if not math.isclose(whole["capacitance"][node], value, rel_tol=1e-6):
            raise measure.MeasureError(f"the whole pilot's capacitance on {node} differs from its copy's")
    return step_figures(table)


def plan_kicks(pilot_figures):
    """Kick times and charges: ts alone, the core's nodes in rounds, then the slow nodes in
    rounds of their own at SLOW_PHASES phases, all at the spacing of the recovery."""
    # The pair's frequency still creeps by about 0.02 % from the pilot's first window, so the kicks
    # are timed on a later one, to keep each node's phases apart over the whole run.
    period = 1 / pilot_figures["f_settled"]
    fast = {node: value for node, value in pilot_figures["capacitance"].items() if node not in SLOW}
    timing = {**pilot_figures, "f0": pilot_figures["f_settled"], "capacitance": fast,
              "recovery": max(pilot_figures["recovery"], RECOVERY_NS * NS)}
    plan, spacing, stop = isf.kick_plan(timing, PHASES, SETTLE_NS, PILOT["tp"], isf.SOLO)
    edges = pilot_figures["crossing"]
    anchor = edges[edges < PILOT["tp"] * NS][-1]
    order = [(node, j) for j in range(SLOW_PHASES) for node in SLOW]
    for index, (node, j) in enumerate(order):
        cycles = math.ceil((stop + index * spacing - anchor) / period)
        charge = isf.KICK_SIGN * isf.KICK_FRACTION * pilot_figures["swing"][node] * pilot_figures["capacitance"][node]
        plan.append((node, anchor + (cycles + j / SLOW_PHASES) * period, charge))
    return plan, spacing, plan[-1][1] + spacing


def with_slow_means(sensitivity, slow_mean):
    """The kicked nodes' dphi/dq with each slow node's cycle mean replaced by its step's, and a
    stepped node that was not kicked at its step's value at every phase of dp."""
    result = dict(sensitivity)
    for node, mean in slow_mean.items():
        if node in sensitivity:
            phases, values = sensitivity[node]
            result[node] = (phases, values - noise.cycle_mean(phases, values) + mean)
        else:
            result[node] = (sensitivity["dp"][0], np.full(len(sensitivity["dp"][0]), mean))
    return result


def kick_side():
    """The core whose nodes are kicked, a unless QUAD_KICK_SIDE says b."""
    side = os.environ.get("QUAD_KICK_SIDE", "a")
    if side not in SIDES:
        raise measure.MeasureError(f"QUAD_KICK_SIDE must be a or b, not {side!r}")
    return side


def as_core_a(sensitivity, side):
    """Kicked nodes' dphi/dq as core A's: the images in core B give A's a quarter period earlier."""
    if side == "a":
        return sensitivity
    return {node: (np.mod(phases - math.pi / 2, 2 * math.pi), values) for node, (phases, values) in sensitivity.items()}


def kicked_pair(setup, plan, stop, frozen_nets, top_net=TOP_NET):
    """The pair's reference and kicked transients on the same breakpoints and pinned step, the
    reference's values of frozen_nets at the dp kicks, and each tail's mean current."""
    step = f"{isf.STEP_PS:g}p"
    frozen_times = [t for node, t, _ in plan if node == "dp"]
    runs = {}
    for kind in ("reference", "kicked"):
        sources = []
        for node in dict.fromkeys(n for n, _, _ in plan):
            times = [t for n, t, _ in plan if n == node]
            charges = [q if kind == "kicked" else 0.0 for n, _, q in plan if n == node]
            sources.append(isf.kick_source(f"ik_{node}", top_net[node], times, charges))
        lines = ["save v(tpa) v(tna) v(tpb) v(tnb) i(vsense_tsa) i(vsense_tsb) " +
                 " ".join(f"v({net})" for net in frozen_nets),
                 f"tran {step} {stop / NS:.6g}n 0 {step}",
                 f"wrdata {kind}_quad.txt v(tpa) v(tna)"]
        if kind == "reference":
            lines.append("wrdata reference_quad_b.txt v(tpb) v(tnb)")
            for j, t in enumerate(frozen_times):
                for net in frozen_nets:
                    name = f"f{j}_{phasenoise.label(net)}"
                    lines += [f"meas tran {name} find v({net}) at={t:.6e}", f"echo \"value {name} $&{name}\""]
            for side in SIDES:
                lines += [f"meas tran itail_{side} avg i(vsense_ts{side}) from={(stop - 100 * NS):.6e} to={stop:.6e}",
                          f"echo \"value itail_{side} $&itail_{side}\""]
        runs[kind] = (f"{kind}_quad", setup.deck(kind, "\n".join(sources), "\n".join(lines)))
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = {kind: pool.submit(run, setup, name, text) for kind, (name, text) in runs.items()}
        values = {kind: future.result() for kind, future in futures.items()}
    reference = values["reference"]
    frozen = [{net: reference[f"f{j}_{phasenoise.label(net)}"] for net in frozen_nets}
              for j in range(len(frozen_times))]
    return frozen, (reference["itail_a"], reference["itail_b"])


def instance_devices(text, cell, instance, ports, suffix):
    """Noisy devices of one instance of cell, named apart by suffix, with their nets at the top
    level: ports through the instance's connections, inner nets under the instance's path."""
    header, body = circuit.subckt(text, cell)
    names = header[2:]
    if set(ports) != set(names):
        raise measure.MeasureError(f"{cell} ports are {' '.join(names)}, expected {' '.join(sorted(ports))}")
    devices = []
    for name, nodes, kind, parameters in circuit.noisy_devices("\n".join(body)):
        mapped = [ports[net] if net in ports else f"{instance}.{net}" for net in nodes]
        devices.append((f"{name}_{suffix}", mapped, kind, parameters))
    return devices


def pair_devices(setup):
    """Noisy devices of both schematic cores and of the coupling block, on the pair's nets."""
    devices = []
    for side in SIDES:
        ports = {"ts": f"ts_core_{side}", "tp": f"tp{side}", "tn": f"tn{side}", "vbp": f"vbp_core_{side}", "vss": "vss"}
        devices += instance_devices(setup.core_text, "vco_core", f"xcore{side}", ports, side)
    ports = {net: net for net in ("tpa", "tna", "tpb", "tnb", "vbn", "vss")}
    devices += instance_devices(setup.couple_text, "vco_qcouple", "xq", ports, "q")
    return devices


def membership(devices):
    """The group of every source: the cores' own devices, the coupling block, the tanks, the bias."""
    groups = {name: "coupling" if name.endswith("_q") else "core" for name, _, _, _ in devices}
    groups.update({f"{kind}_{side}": group for side in SIDES
                   for kind, group in (("coil", "tank"), ("tail", "bias"), ("bias", "bias"))})
    return groups


GROUPS = ("core", "coupling", "tank", "bias")


def phase_noise(setup, pilot_figures, steps=None):
    """Phase noise of the pair at 1 MHz, with the terms that make it.

    pilot_figures holds at least the kick figures. steps, if given, is called once the kicked
    pair has run and gives the step figures, which pilot_figures then lacks."""
    plan, spacing, stop = plan_kicks(pilot_figures)
    devices = pair_devices(setup)
    frozen_nets = sorted({net for _, nodes, _, _ in devices for net in nodes} - set(phasenoise.GROUND))
    side = kick_side()
    frozen, itail = kicked_pair(setup, plan, stop, frozen_nets, TOP_NET if side == "a" else IMAGE_NET)
    f0 = pilot_figures["f0"]
    measured, ripple, swing = isf.sensitivities(setup, "quad", plan, f0)
    kicked_means = {node: noise.cycle_mean(*measured[node]) for node in SLOW}
    if steps is not None:
        pilot_figures = {**pilot_figures, **steps()}
    sensitivity = with_slow_means(as_core_a(measured, side), pilot_figures["slow_mean"])

    # B must lag A in the reference, or the quarter-period map is wrong
    reference_b = measure.read_table(os.path.join(setup.workdir, "reference_quad_b.txt"), ["tp", "tn"])
    reference_a = measure.read_table(os.path.join(setup.workdir, "reference_quad.txt"), ["tp", "tn"])
    if len(reference_a["time"]) != len(reference_b["time"]):
        raise measure.MeasureError("the reference's two tables differ in length")
    tank_a = reference_a["tp"] - reference_a["tn"]
    lag = measure.quadrature_lag(reference_a["time"], tank_a, reference_b["tp"] - reference_b["tn"], stop - 12 * NS, 20)
    if not 45 <= lag <= 135:
        raise measure.MeasureError(f"core B lags A by {lag:.1f} degrees in the reference, not about 90")

    mean_ts = float(np.mean([point["ts_core_a"] for point in frozen]))
    held, held_analyses = phasenoise.held_lines(devices, frozen, phasenoise.OFFSET, f0)
    rest, rest_analyses = phasenoise.tank_and_bias_lines(setup, mean_ts, pilot_figures, f0, "quad", phasenoise.OFFSET)
    text = "\n".join(["* VCO24 quadrature pair, frozen noise", f".include {setup.header}", f".include {setup.netlist}",
                      setup.leaves.rstrip(), f".include {os.path.join(setup.root, 'ip', 'vco_coil.spice')}",
                      "vdum dum 0 dc 0 ac 1", "rdum dum 0 1", *held, *rest, ".option num_threads=1", ".control",
                      "set filetype=ascii", *held_analyses, *rest_analyses, ".endc", ".end", ""])
    values = run(setup, "frozen_quad", text)

    # the frozen points sit at A's phases of the dp kicks, whichever core was kicked
    at = noise.cycle_phases(reference_a["time"], tank_a, [t for node, t, _ in plan if node == "dp"])
    offsets = phasenoise.offsets_of(phasenoise.OFFSET)
    terms = phasenoise.device_terms(devices, values, at, offsets, lambda net: sensitivity_at(sensitivity, at, net))
    bias = phasenoise.bias_terms(os.path.join(setup.workdir, phasenoise.BIAS_RAW.format(tag="quad")), offsets)
    for core in SIDES:
        tank = sensitivity_at(sensitivity, at, f"tp{core}") - sensitivity_at(sensitivity, at, f"tn{core}")
        coil = noise.source_terms(at, tank, np.full_like(at, values["ocoil_0"] ** 2), np.zeros_like(at))
        ts = sensitivity_at(sensitivity, at, f"ts_core_{core}")
        tail = noise.source_terms(at, ts - noise.cycle_mean(at, ts), np.full_like(at, values["otail_0"] ** 2),
                                  np.zeros_like(at))
        terms[f"coil_{core}"] = [coil] * len(offsets)
        terms[f"tail_{core}"] = [tail] * len(offsets)
        # each tail's slow noise moves the pair as core A's step did, by symmetry
        terms[f"bias_{core}"] = bias

    result = phasenoise.summary(terms, membership(devices), offsets, GROUPS)
    result.update({"isf": sensitivity, "ripple_pct": ripple, "swing_vpp": swing, "itail": itail,
                   "spacing": spacing, "lag_deg": lag, "side": side, "kicked_means": kicked_means,
                   "kicks": len(plan), "stop_ns": stop / NS, "pilot": pilot_figures})
    return result


def agreement(first, second):
    """How far two records' impulse sensitivities (each in core A's frame) and phase noise lie
    apart: per node, the rms of the second's less the first's at the second's phases over the
    rms of the first's, and the second's phase noise less the first's in dB."""
    nodes = {}
    for node in KICKED:
        if node not in first["isf"] or node not in second["isf"]:
            raise measure.MeasureError(f"node {node} is missing from a record")
        (phases, values), (other_phases, other_values) = first["isf"][node], second["isf"][node]
        own = noise.periodic_interp(phases, values, np.asarray(other_phases))
        scale = math.sqrt(noise.cycle_mean(phases, np.asarray(values) ** 2))
        if not scale > 0:
            raise measure.MeasureError(f"node {node} has no sensitivity in the first record")
        nodes[node] = math.sqrt(np.mean((np.asarray(other_values) - own) ** 2)) / scale
    return nodes, second["pn_1m_dbc"] - first["pn_1m_dbc"]


def compare(paths):
    """Print the agreement of the records of a kick on core A and on core B."""
    try:
        records = []
        for path in paths:
            with open(path) as handle:
                records.append(json.load(handle))
        if [record.get("kicked_core") for record in records] != ["a", "b"]:
            raise measure.MeasureError("the first record must kick core A and the second core B")
        nodes, difference = agreement(*records)
    except (OSError, ValueError, KeyError, measure.MeasureError) as error:
        print(f"quad_model: comparison failed: {error}", file=sys.stderr)
        return 1
    for node, error in nodes.items():
        print(f"isf_{node}_rms_difference_pct = {100 * error:.3g}")
    print(f"pn_difference_db = {difference:.3g}")
    return 0


def main():
    if len(sys.argv) == 4 and sys.argv[1] == "--compare":
        return compare(sys.argv[2:])
    environment = signoff_environment("quad_model")
    if environment is None:
        return 2
    vdd, header, netlist, workdir = environment
    corner = os.environ.get("SIGNOFF_CORNER", "")
    try:
        setup = PairSetup(os.getcwd(), workdir, header, netlist, vdd)
        with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
            whole = pool.submit(run_pilot, setup, PILOT["stop"])
            kick = kick_figures(run_pilot(setup, KICK_PILOT_NS))
            result = phase_noise(setup, kick, lambda: whole_pilot_steps(kick, whole.result()))
        figures = result["pilot"]
        group_lines = phasenoise.group_lines(result["groups"], result["offset"])
    except (OSError, measure.MeasureError) as error:
        print(f"quad_model: measurement failed: {error}", file=sys.stderr)
        return 1

    record = {"corner": corner, "kicked_core": result["side"], "pn_1m_dbc": result["pn_dbc"], "shares_db": result["shares"],
              "parts_dbc": result["parts_dbc"], "groups": result["groups"],
              "isf": {node: [list(map(float, p)), list(map(float, v))] for node, (p, v) in result["isf"].items()},
              "f0_ghz": figures["f0"] / 1e9, "lag_deg": result["lag_deg"], "kicks": result["kicks"]}
    with open(os.path.join(workdir, "quad_model.json"), "w") as handle:
        json.dump(record, handle, indent=1)
    print("share of each source in dB: " + ", ".join(f"{k} {v:.1f}" for k, v in result["shares"].items()))
    for line in group_lines:
        print(line)
    print(f"f0_ghz = {figures['f0'] / 1e9:.6g}")
    print(f"pilot_lag_deg = {figures['lag_deg']:.6g}")
    print(f"reference_lag_deg = {result['lag_deg']:.6g}")
    print(f"recovery_ns = {figures['recovery'] / NS:.6g}")
    print(f"lag_recovery_ns = {figures['lag_recovery'] / NS:.6g}")
    print(f"k_tail_mhz_per_ma = {figures['k_tail'] / 2 / math.pi / 1e9:.6g}")
    print(f"k_vbp_mhz_per_v = {figures['k_vbp'] / 2 / math.pi / 1e6:.6g}")
    print(f"swing_vpp = {result['swing_vpp']:.6g}")
    print(f"ripple_pct = {result['ripple_pct']:.6g}")
    print(f"tail_a_ma = {1e3 * result['itail'][0]:.6g}")
    print(f"tail_b_ma = {1e3 * result['itail'][1]:.6g}")
    for node in STEPPED:
        print(f"{node}_step_mean_rad_per_fc = {1e-15 * figures['slow_mean'][node]:.6g}")
    for node in SLOW:
        print(f"{node}_kick_mean_rad_per_fc = {1e-15 * result['kicked_means'][node]:.6g}")
    print(f"kicks = {result['kicks']}")
    print(f"pn_1m_dbc = {result['pn_dbc']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
