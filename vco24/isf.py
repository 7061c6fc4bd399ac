"""Impulse sensitivity of VCO24: dphi/dq of the core's nodes from kicked transients.

A pilot gives the frequency, each kicked node's capacitance, the amplitude's recovery after a
kick and the frequency's sensitivity to vbp and to tail current. A kicked run and a reference run
with the same breakpoints and a pinned step then give dphi/dq on dp, gp, tp and ts at 16 phases,
and the reference's node voltages at the dp kicks are the cycle's frozen bias points.
"""

import concurrent.futures
import math
import os

import numpy as np

from vco24 import circuit, measure, noise
from vco24.bench import pwl, run, vco_deck

NS = 1e-9
PHASES = int(os.environ.get("DIVIDER_PHASES", "16"))
STEP_PS = float(os.environ.get("DIVIDER_STEP_PS", "2"))
KICK_FRACTION = float(os.environ.get("DIVIDER_KICK_PCT", "1")) / 100
KICK_SIGN = float(os.environ.get("DIVIDER_KICK_SIGN", "1"))
KICK_HALF_WIDTH_PS = 5
KICKED = ("dp", "gp", "tp", "ts")
# nodes whose small kicks go first, away from the drift of the larger ones
SOLO = ("ts",)
# kicked and frozen nets of the core, as named at the top level of the bench
TOP_NET = {"ts": "ts_core", "tp": "tp", "tn": "tn", "vbp": "vbp_core", "vss": "0",
           "dp": "xcore.dp", "dn": "xcore.dn", "gp": "xcore.gp", "gn": "xcore.gn"}
# AC-coupled NMOS gates (np drives Mn1, nn Mn2), kicked and frozen only in a core that has them
GATE_NETS = ("np", "nn")
# the other side of each net, half a period away
MIRROR = {"dp": "dn", "dn": "dp", "gp": "gn", "gn": "gp", "tp": "tn", "tn": "tp", "ts": "ts", "np": "nn", "nn": "np"}
# nets taken as AC ground in the sensitivity of a source
QUIET = {"vss", "vbp"}

# pilot schedule in ns
PILOT = {"frequency": (50, 60), "tp": 60, "recovery_end": 75, "dp": 75, "gp": 77, "ts": 79, "np": 81,
         "base": (85, 95), "vbp_step": 95, "vbp": (125, 133), "tail_step": 133, "tail": (141, 150), "stop": 151}
PILOT_CHARGE = {"tp": 60e-15, "dp": 20e-15, "gp": 5e-15, "ts": 20e-15, "np": 20e-15}
VBP_STEP = 0.01
TAIL_STEP = 20e-6
SETTLE_NS = 60
WINDOW_CYCLES = 4

def core_nets(core_text):
    """Kicked nodes and the frozen nets (core name to top-level name) of a schematic core."""
    inner = circuit.core_nets(core_text)
    gates = [net for net in GATE_NETS if net in inner]
    if gates and len(gates) != len(GATE_NETS):
        raise measure.MeasureError(f"the core has {' '.join(gates)} but not both of {' '.join(GATE_NETS)}")
    kicked = KICKED + ((GATE_NETS[0],) if gates else ())
    return kicked, {**TOP_NET, **{net: f"xcore.{net}" for net in gates}}


def kick_source(name, net, times, charges):
    """Triangular current pulses into net, each of the given charge, peaked at its time."""
    half = KICK_HALF_WIDTH_PS * 1e-12
    points = [(0.0, 0.0)]
    for t, q in zip(times, charges):
        points += [(t - half, 0.0), (t, q / half), (t + half, 0.0)]
    return f"{name} 0 {net} {pwl(points)}"


def pilot(setup, core_name, core_text, tag):
    """Frequency, node capacitances, amplitude recovery and bias sensitivities of one core."""
    p = PILOT
    kicked, top = core_nets(setup.core_text)
    kicks = "\n".join(kick_source(f"ik_{node}", top[node], [p[node] * NS], [PILOT_CHARGE[node]]) for node in kicked)
    tail = f"ipert_ts 0 ts_core {pwl([(0, 0), (p['tail_step'] * NS, 0), (p['tail_step'] * NS + 1e-10, TAIL_STEP)])}"
    vbp = pwl([(0, 0), (p["vbp_step"] * NS, 0), (p["vbp_step"] * NS + 1e-10, VBP_STEP)])
    nets = ["tp", "tn"] + [top[node] for node in kicked if node != "tp"]
    control = "\n".join([
        "save " + " ".join(f"v({net})" for net in nets) + " i(vsense_ts)",
        f"tran 2p {p['stop']}n",
        f"wrdata pilot_{tag}.txt " + " ".join(f"v({net})" for net in nets),
    ])
    run(setup, f"pilot_{tag}", vco_deck(setup, core_name, core_text, f"divider bench, pilot, {tag}", kicks + "\n" + tail, control, vbp))
    table = measure.read_table(os.path.join(setup.workdir, f"pilot_{tag}.txt"), ["tp", "tn"] + [n for n in kicked if n != "tp"])
    return pilot_figures(table, tag, kicked)


def window_frequency(time, tank, window, tag):
    """Frequency from the rising crossings of tank within window (start, stop) in ns."""
    start, stop = window
    edges = measure.crossings(time, tank, 0.0, "rise")
    edges = edges[(edges >= start * NS) & (edges <= stop * NS)]
    if len(edges) < 6:
        raise measure.MeasureError(f"pilot {tag}: fewer than six cycles between {start} and {stop} ns")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def pilot_figures(table, tag, kicked=KICKED, schedule=None, charges=None):
    """Figures of a pilot run from its waveforms, on the single VCO's schedule unless given."""
    p = schedule or PILOT
    figures = kick_figures(table, tag, kicked, p, charges)
    time, tank = table["time"], table["tp"] - table["tn"]
    f_base = window_frequency(time, tank, p["base"], tag)
    sensitivity_vbp = 2 * math.pi * (window_frequency(time, tank, p["vbp"], tag) - f_base) / VBP_STEP
    sensitivity_tail = 2 * math.pi * (window_frequency(time, tank, p["tail"], tag) -
                                      window_frequency(time, tank, p["vbp"], tag)) / TAIL_STEP
    return {**figures, "f_base": f_base, "k_vbp": sensitivity_vbp, "k_tail": sensitivity_tail}


def kick_figures(table, tag, kicked=KICKED, schedule=None, charges=None):
    """The part of the pilot's figures that the kick plan needs, which ends with the recovery
    after the kicks: frequency, node capacitances and swings, recovery and rising crossings."""
    p = schedule or PILOT
    charges = charges or PILOT_CHARGE
    time, tank = table["time"], table["tp"] - table["tn"]
    f0 = window_frequency(time, tank, p["frequency"], tag)
    period = 1 / f0
    capacitance, swing = {}, {}
    for node in kicked:
        signal = table[node]
        t = p[node] * NS
        after = t + 2 * KICK_HALF_WIDTH_PS * 1e-12
        jump = (np.interp(after, time, signal) - np.interp(after - period, time, signal)) - \
            (np.interp(t - 20e-12, time, signal) - np.interp(t - 20e-12 - period, time, signal))
        if abs(jump) <= 0:
            raise measure.MeasureError(f"pilot {tag}: no voltage step from the kick on {node}")
        capacitance[node] = charges[node] / jump
        swing[node] = measure.peak_to_peak(time, signal, t - 10 * period, t - period)
        if capacitance[node] <= 0:
            raise measure.MeasureError(f"pilot {tag}: kick on {node} moved it the wrong way")
    mids, amplitudes = measure.envelope(time, tank)
    # The envelope can still creep at the end of the settling, so the kick is judged against the
    # straight line through the envelope before it.
    before = (mids > p["frequency"][0] * NS) & (mids < p["tp"] * NS - period)
    trend = np.polyfit(mids[before], amplitudes[before], 1)
    after = (mids > p["tp"] * NS) & (mids < p["recovery_end"] * NS - period)
    deviation = np.abs(amplitudes[after] - np.polyval(trend, mids[after]))
    if len(deviation) < 3 or deviation.max() <= 0:
        raise measure.MeasureError(f"pilot {tag}: no envelope after the tp kick")
    # settled once back within 10 % of the largest deviation, or within 0.05 % of the amplitude
    threshold = max(0.1 * deviation.max(), 5e-4 * np.polyval(trend, p["tp"] * NS))
    peak = int(np.argmax(deviation))
    inside = np.nonzero(deviation[peak:] < threshold)[0]
    settled = peak + inside[0] if len(inside) else len(deviation)
    if settled >= len(deviation):
        raise measure.MeasureError(f"pilot {tag}: the amplitude has not recovered {p['recovery_end'] - p['tp']} ns after a kick")
    recovery = mids[after][settled] - p["tp"] * NS
    return {"f0": f0, "capacitance": capacitance, "swing": swing, "recovery": recovery,
            "crossing": measure.crossings(time, tank, 0.0, "rise")}


def kick_plan(pilot_figures, phases=None, settle_ns=SETTLE_NS, anchor_ns=None, solo=SOLO):
    """Kick times and charges, spaced by the recovery.

    ts takes about a thirtieth of the other nodes' charge, so the phase drift that a kick on tp
    leaves behind swamped the kick on ts that followed it (a run with ts kicks alone gave a mean
    dphi/dq 70 times smaller). The ts kicks therefore come first, in a stretch of their own,
    and the other nodes follow in turn, one phase a round.
    """
    phases = phases or PHASES
    anchor_ns = PILOT["tp"] if anchor_ns is None else anchor_ns
    period = 1 / pilot_figures["f0"]
    spacing = math.ceil(pilot_figures["recovery"] / period + WINDOW_CYCLES + 1) * period
    edges = pilot_figures["crossing"]
    anchor = edges[edges < anchor_ns * NS][-1]
    others = [node for node in pilot_figures["capacitance"] if node not in solo]
    order = [(node, j) for node in solo for j in range(phases)] + [(node, j) for j in range(phases) for node in others]
    plan = []
    for index, (node, j) in enumerate(order):
        phase = 2 * math.pi * j / phases
        cycles = math.ceil((settle_ns * NS + index * spacing - anchor) / period)
        charge = KICK_SIGN * KICK_FRACTION * pilot_figures["swing"][node] * pilot_figures["capacitance"][node]
        plan.append((node, anchor + cycles * period + phase / (2 * math.pi) * period, charge))
    stop = plan[-1][1] + spacing
    return plan, spacing, stop


def kicked_pair(setup, core_name, core_text, tag, plan, stop, cycle=None):
    """The reference and the kicked transient, on the same breakpoints and pinned step.

    cycle, if given, is (times, nets): the reference also reads those nets at those times.
    """
    step = f"{STEP_PS:g}p"
    frozen_times = [t for node, t, _ in plan if node == "dp"]
    _, top = core_nets(setup.core_text)
    frozen_nets = sorted(set(top.values()) - {"0"})
    cycle_times, cycle_nets = cycle if cycle else ([], [])
    results = {}
    for kind in ("reference", "kicked"):
        sources = []
        for node in dict.fromkeys(n for n, _, _ in plan):
            times = [t for n, t, _ in plan if n == node]
            charges = [q if kind == "kicked" else 0.0 for n, _, q in plan if n == node]
            sources.append(kick_source(f"ik_{node}", top[node], times, charges))
        saved = sorted(set(frozen_nets) | set(cycle_nets))
        lines = [f"save v(tp) v(tn) i(vsense_ts) " + " ".join(f"v({net})" for net in saved),
                 f"tran {step} {stop / NS:.6g}n 0 {step}",
                 f"wrdata {kind}_{tag}.txt v(tp) v(tn)"]
        if kind == "reference":
            for j, t in enumerate(frozen_times):
                for net in frozen_nets:
                    label = f"f{j}_{net.replace('.', '_')}"
                    lines += [f"meas tran {label} find v({net}) at={t:.6e}", f"echo \"value {label} $&{label}\""]
            for j, t in enumerate(cycle_times):
                for net in cycle_nets:
                    label = f"c{j}_{net.replace('.', '_')}"
                    lines += [f"meas tran {label} find v({net}) at={t:.6e}", f"echo \"value {label} $&{label}\""]
            lines += [f"meas tran itail avg i(vsense_ts) from={(stop - 100 * NS):.6e} to={stop:.6e}",
                      "echo \"value itail $&itail\""]
        text = vco_deck(setup, core_name, core_text, f"divider bench, {kind}, {tag}", "\n".join(sources), "\n".join(lines))
        results[kind] = (f"{kind}_{tag}", text)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = {kind: pool.submit(run, setup, name, text) for kind, (name, text) in results.items()}
        values = {kind: future.result() for kind, future in futures.items()}
    frozen = []
    for j in range(len(frozen_times)):
        frozen.append({net: values["reference"][f"f{j}_{name.replace('.', '_')}"] if name != "0" else 0.0
                       for net, name in top.items()})
    cycle_values = [{net: values["reference"][f"c{j}_{net.replace('.', '_')}"] for net in cycle_nets}
                    for j in range(len(cycle_times))]
    return frozen, values["reference"]["itail"], cycle_values


def sensitivities(setup, tag, plan, f0):
    """dphi/dq of each kicked node at its phases, and the phases of the frozen points."""
    ref = measure.read_table(os.path.join(setup.workdir, f"reference_{tag}.txt"), ["tp", "tn"])
    kick = measure.read_table(os.path.join(setup.workdir, f"kicked_{tag}.txt"), ["tp", "tn"])
    tank_ref, tank_kick = ref["tp"] - ref["tn"], kick["tp"] - kick["tn"]
    times = [t for _, t, _ in plan]
    window = WINDOW_CYCLES / f0
    shifts = noise.kick_shifts(ref["time"], tank_ref, kick["time"], tank_kick, times, window, f0)
    phases = noise.cycle_phases(ref["time"], tank_ref, times)
    result = {}
    for node in dict.fromkeys(n for n, _, _ in plan):
        pick = [i for i, (n, _, _) in enumerate(plan) if n == node]
        charges = np.array([plan[i][2] for i in pick])
        result[node] = (phases[pick], shifts[pick] / charges)
    mids, amplitudes = measure.envelope(ref["time"], tank_ref)
    stop = ref["time"][-1]
    ripple = measure.ripple_pct(mids, amplitudes, stop, 100 * NS)
    swing = measure.final_swing(mids, amplitudes, stop, 100 * NS)
    return result, ripple, swing


def sensitivity_at(isf, at, net):
    """dphi/dq of net at the phases at: a kicked node's own, its mirror's half a period away, or
    none for a net taken as AC ground."""
    if net in QUIET:
        return np.zeros_like(at)
    own = net if net in isf else MIRROR.get(net)
    if own not in isf:
        raise measure.MeasureError(f"no impulse sensitivity for net {net}: kick it or its mirror")
    shift = 0.0 if net in isf else math.pi
    return noise.periodic_interp(isf[own][0], isf[own][1], at - shift)
