"""Divider bench of VCO24: phase noise at 1 MHz of the schematic core with and without Cg.

Each core runs inside the whole VCO in three transients. A pilot gives the frequency, each
kicked node's capacitance, the amplitude's recovery after a kick and the frequency's
sensitivity to vbp and to tail current. A kicked run and a reference run with the same
breakpoints and a pinned step then give dphi/dq on dp, gp, tp and ts at 16 phases, and the
reference's node voltages at the dp kicks freeze every noisy device of the core for .noise.
"""

import concurrent.futures
import json
import math
import os
import sys

import numpy as np

from vco24 import circuit, measure, noise
from vco24.bench import Setup, pwl, run, signoff_environment, vco_deck

NS = 1e-9
OFFSET = 1e6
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
# the other side of each net, half a period away
MIRROR = {"dp": "dn", "dn": "dp", "gp": "gn", "gn": "gp", "tp": "tn", "tn": "tp", "ts": "ts"}
# nets taken as AC ground in the sensitivity of a source
QUIET = {"vss", "vbp"}

# pilot schedule in ns
PILOT = {"frequency": (50, 60), "tp": 60, "recovery_end": 75, "dp": 75, "gp": 77, "ts": 79,
         "base": (85, 95), "vbp_step": 95, "vbp": (125, 133), "tail_step": 133, "tail": (141, 150), "stop": 151}
PILOT_CHARGE = {"tp": 60e-15, "dp": 20e-15, "gp": 5e-15, "ts": 20e-15}
VBP_STEP = 0.01
TAIL_STEP = 20e-6
SETTLE_NS = 60
WINDOW_CYCLES = 4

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
    kicks = "\n".join(kick_source(f"ik_{node}", TOP_NET[node], [p[node] * NS], [PILOT_CHARGE[node]]) for node in KICKED)
    tail = f"ipert_ts 0 ts_core {pwl([(0, 0), (p['tail_step'] * NS, 0), (p['tail_step'] * NS + 1e-10, TAIL_STEP)])}"
    vbp = pwl([(0, 0), (p["vbp_step"] * NS, 0), (p["vbp_step"] * NS + 1e-10, VBP_STEP)])
    nets = ["tp", "tn"] + [TOP_NET[node] for node in KICKED if node != "tp"]
    control = "\n".join([
        "save " + " ".join(f"v({net})" for net in nets) + " i(vsense_ts)",
        f"tran 2p {p['stop']}n",
        f"wrdata pilot_{tag}.txt " + " ".join(f"v({net})" for net in nets),
    ])
    run(setup, f"pilot_{tag}", vco_deck(setup, core_name, core_text, f"divider bench, pilot, {tag}", kicks + "\n" + tail, control, vbp))
    table = measure.read_table(os.path.join(setup.workdir, f"pilot_{tag}.txt"), ["tp", "tn"] + [n for n in KICKED if n != "tp"])
    return pilot_figures(table, tag)


def pilot_figures(table, tag):
    """Figures of a pilot run from its waveforms."""
    p = PILOT
    time, tank = table["time"], table["tp"] - table["tn"]

    def frequency(window):
        start, stop = window
        edges = measure.crossings(time, tank, 0.0, "rise")
        edges = edges[(edges >= start * NS) & (edges <= stop * NS)]
        if len(edges) < 6:
            raise measure.MeasureError(f"pilot {tag}: fewer than six cycles between {start} and {stop} ns")
        return (len(edges) - 1) / (edges[-1] - edges[0])

    f0 = frequency(p["frequency"])
    period = 1 / f0
    capacitance, swing = {}, {}
    for node in KICKED:
        signal = table[node]
        t = p[node] * NS
        after = t + 2 * KICK_HALF_WIDTH_PS * 1e-12
        jump = (np.interp(after, time, signal) - np.interp(after - period, time, signal)) - \
            (np.interp(t - 20e-12, time, signal) - np.interp(t - 20e-12 - period, time, signal))
        if abs(jump) <= 0:
            raise measure.MeasureError(f"pilot {tag}: no voltage step from the kick on {node}")
        capacitance[node] = PILOT_CHARGE[node] / jump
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
    f_base = frequency(p["base"])
    sensitivity_vbp = 2 * math.pi * (frequency(p["vbp"]) - f_base) / VBP_STEP
    sensitivity_tail = 2 * math.pi * (frequency(p["tail"]) - frequency((p["vbp"][0], p["vbp"][1]))) / TAIL_STEP
    return {"f0": f0, "f_base": f_base, "capacitance": capacitance, "swing": swing, "recovery": recovery,
            "k_vbp": sensitivity_vbp, "k_tail": sensitivity_tail, "crossing": measure.crossings(time, tank, 0.0, "rise")}


def kick_plan(pilot_figures):
    """Kick times and charges, spaced by the recovery.

    ts takes about a thirtieth of the other nodes' charge, so the phase drift that a kick on tp
    leaves behind swamped the kick on ts that followed it (a run with ts kicks alone gave a mean
    dphi/dq 70 times smaller). The ts kicks therefore come first, in a stretch of their own,
    and the other nodes follow in turn, one phase a round.
    """
    period = 1 / pilot_figures["f0"]
    spacing = math.ceil(pilot_figures["recovery"] / period + WINDOW_CYCLES + 1) * period
    edges = pilot_figures["crossing"]
    anchor = edges[edges < PILOT["tp"] * NS][-1]
    others = [node for node in KICKED if node not in SOLO]
    order = [(node, j) for node in SOLO for j in range(PHASES)] + [(node, j) for j in range(PHASES) for node in others]
    plan = []
    for index, (node, j) in enumerate(order):
        phase = 2 * math.pi * j / PHASES
        cycles = math.ceil((SETTLE_NS * NS + index * spacing - anchor) / period)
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
    frozen_nets = sorted(set(TOP_NET.values()) - {"0"})
    cycle_times, cycle_nets = cycle if cycle else ([], [])
    results = {}
    for kind in ("reference", "kicked"):
        sources = []
        for node in KICKED:
            times = [t for n, t, _ in plan if n == node]
            charges = [q if kind == "kicked" else 0.0 for n, _, q in plan if n == node]
            sources.append(kick_source(f"ik_{node}", TOP_NET[node], times, charges))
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
        frozen.append({net: values["reference"][f"f{j}_{top.replace('.', '_')}"] if top != "0" else 0.0
                       for net, top in TOP_NET.items()})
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
    for node in KICKED:
        pick = [i for i, (n, _, _) in enumerate(plan) if n == node]
        charges = np.array([plan[i][2] for i in pick])
        result[node] = (phases[pick], shifts[pick] / charges)
    mids, amplitudes = measure.envelope(ref["time"], tank_ref)
    stop = ref["time"][-1]
    ripple = measure.ripple_pct(mids, amplitudes, stop, 100 * NS)
    swing = measure.final_swing(mids, amplitudes, stop, 100 * NS)
    return result, ripple, swing


def offsets_of(sweep):
    """Offsets in Hz of an ngspice sweep: one offset, or (start, stop, points a decade)."""
    if isinstance(sweep, (int, float)):
        return np.array([float(sweep)])
    start, stop, per_decade = sweep
    count = int(round(per_decade * math.log10(stop / start))) + 1
    return start * 10 ** (np.arange(count) / per_decade)


def noise_lines(node, label, sweep, white_at=None):
    """.noise of v(node) at the offsets of sweep, and at white_at for the white part, echoed as
    value LABEL_i for each offset and value LABEL_w."""
    if isinstance(sweep, (int, float)):
        commands = [(f"lin 2 {sweep:g} {white_at if white_at else 1.001 * sweep:.6g}", ["0", "w" if white_at else None])]
    else:
        start, stop, per_decade = sweep
        commands = [(f"dec {per_decade} {start:g} {stop:g}", [str(i) for i in range(len(offsets_of(sweep)))])]
        if white_at:
            # a sweep of one point gives a scalar that ngspice can't index, so take two
            commands.append((f"lin 2 {white_at:.6g} {1.001 * white_at:.6g}", ["w", None]))
    lines = []
    for command, names in commands:
        lines += [f"noise v({node}) vdum {command}", "let s = noise1.onoise_spectrum"]
        for index, name in enumerate(names):
            if name is not None:
                lines += [f"let s{index} = s[{index}]", f"echo \"value {label}_{name} $&s{index}\""]
        lines.append("destroy all")
    return lines


def frozen_deck(setup, core_text, frozen, mean_ts, pilot_figures, f0, sweep=OFFSET):
    """.noise of every noisy core device at each frozen point, the coil, and the tail block."""
    devices = circuit.noisy_devices(core_text)
    lines = [f"* VCO24 divider bench, frozen noise", f".include {setup.header}", f".include {setup.netlist}",
             setup.leaves.rstrip(), f".include {os.path.join(setup.root, 'ip', 'vco_coil.spice')}",
             "vdum dum 0 dc 0 ac 1", "rdum dum 0 1"]
    analyses = []
    for j, point in enumerate(frozen):
        for net, value in point.items():
            if net != "vss":
                lines.append(f"vf{j}_{net} nf{j}_{net} 0 dc {value:.6g}")
        for name, nodes, cell, parameters in devices:
            held = ["0" if net == "vss" else f"nf{j}_{net}" for net in nodes]
            sensed = f"ns{j}_{name}"
            lines += [f"{name}_{j} {sensed} {' '.join(held[1:])} {cell} {parameters}",
                      f"vs{j}_{name} {sensed} {held[0]} 0",
                      f"h{j}_{name} o{j}_{name} 0 vs{j}_{name} 1"]
            analyses += noise_lines(f"o{j}_{name}", f"o{j}_{name}", sweep, f0)
    lines += ["xcoil_f ncoil 0 vco_coil", "vscoil ncoil 0 0", "hcoil ocoil 0 vscoil 1"]
    analyses += noise_lines("ocoil", "ocoil", f0)
    lines += [f"vvdd_f vdd_f 0 {setup.vdd}", "iref_f iref_f 0 100u", "rref_f iref_f 0 100k", "cref_f iref_f 0 1p",
              f"ven_f en_f 0 {setup.vdd}", "xtail_f vdd_f iref_f en_f ts_f vbp_f 0 vco_tail",
              f"vts_f nts_f 0 dc {mean_ts:.6g}", "vst_f ts_f nts_f 0", "htail otail 0 vst_f 1",
              f"bslow oslow 0 v = {pilot_figures['k_tail']:.6e} * i(vst_f) + {pilot_figures['k_vbp']:.6e} * v(vbp_f)"]
    analyses += noise_lines("otail", "otail", 2 * f0)
    analyses += noise_lines("oslow", "oslow", sweep)
    lines += [".option num_threads=1", ".control", *analyses, ".endc", ".end", ""]
    return "\n".join(lines), devices


def phase_noise(setup, core_name, core_text, device_text, tag, pilot_figures, sweep=OFFSET, cycle=None):
    """Phase noise of one core at the offsets of sweep, with the parts that make it.

    The kicks and the frozen node voltages come from the core core_name, defined by core_text
    or by signoff's netlist; the noisy devices, frozen at those voltages, from device_text.
    """
    plan, spacing, stop = kick_plan(pilot_figures)
    frozen, itail, cycle_values = kicked_pair(setup, core_name, core_text, tag, plan, stop, cycle)
    f0 = pilot_figures["f0"]
    isf, ripple, swing = sensitivities(setup, tag, plan, f0)
    mean_ts = float(np.mean([point["ts"] for point in frozen]))
    text, devices = frozen_deck(setup, device_text, frozen, mean_ts, pilot_figures, f0, sweep)
    values = run(setup, f"frozen_{tag}", text)

    at = isf["dp"][0]

    def sensitivity(net):
        if net in QUIET:
            return np.zeros_like(at)
        own = net if net in isf else MIRROR[net]
        shift = 0.0 if net in isf else math.pi
        return noise.periodic_interp(isf[own][0], isf[own][1], at - shift)

    offsets = offsets_of(sweep)
    # parts[name][i] = (white, flicker) at offset i
    parts = {}
    for name, nodes, cell, _ in devices:
        white = np.array([values[f"o{j}_{name}_w"] ** 2 for j in range(len(at))])
        first, second = circuit.noise_ends(nodes, cell)
        weight = sensitivity(first) - sensitivity(second)
        parts[name] = []
        for i in range(len(offsets)):
            total = np.array([values[f"o{j}_{name}_{i}"] ** 2 for j in range(len(at))])
            parts[name].append(noise.source_terms(at, weight, white, np.clip(total - white, 0, None)))
    coil = noise.source_terms(at, sensitivity("tp") - sensitivity("tn"), np.full_like(at, values["ocoil_0"] ** 2),
                              np.zeros_like(at))
    ts_ac = sensitivity("ts") - noise.cycle_mean(at, sensitivity("ts"))
    tail = noise.source_terms(at, ts_ac, np.full_like(at, values["otail_0"] ** 2), np.zeros_like(at))
    parts["coil"] = [coil] * len(offsets)
    parts["tail"] = [tail] * len(offsets)
    parts["bias"] = [(values[f"oslow_{i}"] ** 2, 0.0) for i in range(len(offsets))]
    totals = [sum(white + flicker for white, flicker in (terms[i] for terms in parts.values())) for i in range(len(offsets))]
    pn = [noise.to_dbc(total, offset) for total, offset in zip(totals, offsets)]
    at_1m = int(np.argmin(np.abs(offsets - OFFSET)))
    total = totals[at_1m]
    shares = {name: 10 * math.log10(sum(terms[at_1m]) / total) if sum(terms[at_1m]) > 0 else -math.inf
              for name, terms in parts.items()}
    return {"pn_dbc": pn[at_1m], "offsets": offsets, "pn_curve": pn, "isf": isf, "ripple_pct": ripple,
            "swing_vpp": swing, "itail": itail, "spacing": spacing, "cycle": cycle_values, "shares": shares,
            "parts_dbc": {name: [noise.to_dbc(w, OFFSET) if w > 0 else None, noise.to_dbc(f, OFFSET) if f > 0 else None]
                          for name, (w, f) in ((n, t[at_1m]) for n, t in parts.items())}}


def core_noise(setup, divider, pilot_figures):
    """Phase noise at 1 MHz of one core, with its figures and the parts that make it."""
    tag = "with" if divider else "without"
    core_name, core_text = setup.core(divider)
    result = phase_noise(setup, core_name, core_text, core_text, tag, pilot_figures)
    figures = {"pn_dbc": result["pn_dbc"], "alpha": alpha(setup, core_name, core_text, tag),
               "f0_ghz": pilot_figures["f0"] / 1e9, "tail_ma": result["itail"] * 1e3,
               "ripple_pct": result["ripple_pct"], "swing_vpp": result["swing_vpp"],
               "recovery_ns": pilot_figures["recovery"] / NS, "spacing_ns": result["spacing"] / NS,
               "k_vbp_mhz_per_v": pilot_figures["k_vbp"] / 2 / math.pi / 1e6,
               "k_tail_mhz_per_ma": pilot_figures["k_tail"] / 2 / math.pi / 1e9}
    record = {"figures": figures, "shares_db": result["shares"], "parts_dbc": result["parts_dbc"],
              "isf": {node: [list(map(float, p)), list(map(float, v))] for node, (p, v) in result["isf"].items()},
              "capacitance_pf": {k: v * 1e12 for k, v in pilot_figures["capacitance"].items()}}
    with open(os.path.join(setup.workdir, f"divider_{tag}.json"), "w") as handle:
        json.dump(record, handle, indent=1)
    return figures, result["shares"]


def alpha(setup, core_name, core_text, tag):
    """alpha = v(gp)/v(dn) at 2.44 GHz at the operating point, from .ac with a drain drive."""
    control = "\n".join(["op", "ac lin 1 2.44g 2.44g", "let a = mag(v(xcore.gp) / v(xcore.dn))",
                         "echo \"value alpha $&a\""])
    values = run(setup, f"alpha_{tag}", vco_deck(setup, core_name, core_text, f"divider bench, alpha, {tag}",
                                                   "idrive xcore.dn xcore.dp dc 0 ac 1", control))
    return values["alpha"]


def main():
    environment = signoff_environment("divider")
    if environment is None:
        return 2
    vdd, header, netlist, workdir = environment
    try:
        setup = Setup(os.getcwd(), workdir, header, netlist, vdd)
        cores = (("with", True), ("without", False))
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            pilots = {tag: pool.submit(pilot, setup, *setup.core(divider), tag) for tag, divider in cores}
            pilots = {tag: future.result() for tag, future in pilots.items()}
            futures = {tag: pool.submit(core_noise, setup, divider, pilots[tag]) for tag, divider in cores}
            results = {tag: future.result() for tag, future in futures.items()}
    except (OSError, measure.MeasureError) as error:
        print(f"divider: measurement failed: {error}", file=sys.stderr)
        return 1
    for tag, (figures, shares) in results.items():
        print(f"core {tag} Cg: " + ", ".join(f"{k} {v:.4g}" for k, v in figures.items()))
        print(f"core {tag} Cg, share of each source in dB: " + ", ".join(f"{k} {v:.1f}" for k, v in shares.items()))
    with_, without = results["with"][0], results["without"][0]
    print(f"pn_with_dbc = {with_['pn_dbc']:.6g}")
    print(f"pn_without_dbc = {without['pn_dbc']:.6g}")
    print(f"pn_gain_db = {without['pn_dbc'] - with_['pn_dbc']:.6g}")
    print(f"alpha_with = {with_['alpha']:.6g}")
    print(f"alpha_without = {without['alpha']:.6g}")
    print(f"tail_ma_with = {with_['tail_ma']:.6g}")
    print(f"tail_ma_without = {without['tail_ma']:.6g}")
    print(f"ripple_with_pct = {with_['ripple_pct']:.6g}")
    print(f"ripple_without_pct = {without['ripple_pct']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
