"""Noise part of the VCO24 model: each source's density at the cycle's frozen bias points, weighted
by the impulse sensitivity into the phase-noise terms of three groups.

The core's own devices are frozen at the reference's node voltages for .noise, whose density at
the carrier is taken as white and whose excess at the offset as flicker. The coil's noise comes
from .noise at the carrier. The tail block's current noise at twice the carrier enters through
the AC part of dphi/dq at ts, and its noise at the offset together with that of vbp through the
measured sensitivities, split into white and flicker by ngspice's noise contributions.
"""

import math
import os

import numpy as np

from vco24 import circuit, isf, measure, noise
from vco24.bench import run

OFFSET = 1e6
# The whole curve costs seconds against the minutes of the transients, and gives the 1/f^3 corner
CURVE = (1e4, 1e7, 4)
BIAS_RAW = "bias_noise_{tag}.raw"
GROUND = ("vss", "0")


def label(net):
    """A net's name as part of an element's name: inner nets of an instance lose their dots."""
    return net.replace(".", "_")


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



def bias_lines(tag, sweep):
    """.noise of the bias path at the offsets of sweep, with every source's contribution written
    to a raw file, so that its flicker can be told from its white noise."""
    if isinstance(sweep, (int, float)):
        command = f"lin 2 {sweep:g} {1.001 * sweep:.6g}"
    else:
        start, stop, per_decade = sweep
        command = f"dec {per_decade} {start:g} {stop:g}"
    return [f"noise v(oslow) vdum {command} 1", "setplot noise1", f"write {BIAS_RAW.format(tag=tag)} all",
            "setplot const", "destroy all"]


def bias_terms(path, offsets):
    """(white, flicker) of the bias path at each offset, from the raw file of bias_lines."""
    vectors = measure.read_noise_raw(path)
    frequency = vectors["frequency"]
    terms = []
    for offset in offsets:
        index = int(np.argmin(np.abs(frequency - offset)))
        if abs(frequency[index] / offset - 1) > 1e-2:
            raise measure.MeasureError(f"{path}: no point at {offset:g} Hz")
        terms.append(noise.flicker_split({name: values[index] for name, values in vectors.items()}))
    return terms


def held_lines(devices, frozen, sweep, f0):
    """Every noisy device held at each frozen point, with .noise of the current through its first
    terminal: (netlist lines, control lines). A frozen point maps a net to its voltage, and ground
    is vss or 0."""
    lines, analyses = [], []
    for j, point in enumerate(frozen):
        for net, value in point.items():
            if net not in GROUND:
                lines.append(f"vf{j}_{label(net)} nf{j}_{label(net)} 0 dc {value:.6g}")
        for name, nodes, cell, parameters in devices:
            held = ["0" if net in GROUND else f"nf{j}_{label(net)}" for net in nodes]
            sensed = f"ns{j}_{name}"
            lines += [f"{name}_{j} {sensed} {' '.join(held[1:])} {cell} {parameters}",
                      f"vs{j}_{name} {sensed} {held[0]} 0",
                      f"h{j}_{name} o{j}_{name} 0 vs{j}_{name} 1"]
            analyses += noise_lines(f"o{j}_{name}", f"o{j}_{name}", sweep, f0)
    return lines, analyses


def tank_and_bias_lines(setup, mean_ts, pilot_figures, f0, tag, sweep):
    """The coil at the carrier, the tail block's current at twice the carrier, and the slow bias
    path at the offsets: (netlist lines, control lines)."""
    lines = ["xcoil_f ncoil 0 vco_coil", "vscoil ncoil 0 0", "hcoil ocoil 0 vscoil 1",
             f"vvdd_f vdd_f 0 {setup.vdd}", "iref_f iref_f 0 100u", "rref_f iref_f 0 100k", "cref_f iref_f 0 1p",
             f"ven_f en_f 0 {setup.vdd}", "xtail_f vdd_f iref_f en_f ts_f vbp_f 0 vco_tail",
             f"vts_f nts_f 0 dc {mean_ts:.6g}", "vst_f ts_f nts_f 0", "htail otail 0 vst_f 1",
             f"bslow oslow 0 v = {pilot_figures['k_tail']:.6e} * i(vst_f) + {pilot_figures['k_vbp']:.6e} * v(vbp_f)"]
    analyses = noise_lines("ocoil", "ocoil", f0) + noise_lines("otail", "otail", 2 * f0) + bias_lines(tag, sweep)
    return lines, analyses


def frozen_deck(setup, core_text, frozen, mean_ts, pilot_figures, f0, tag, sweep=OFFSET):
    """.noise of every noisy core device at each frozen point, the coil, and the tail block."""
    devices = circuit.noisy_devices(core_text)
    held, held_analyses = held_lines(devices, frozen, sweep, f0)
    rest, rest_analyses = tank_and_bias_lines(setup, mean_ts, pilot_figures, f0, tag, sweep)
    lines = ["* VCO24 frozen noise", f".include {setup.header}", f".include {setup.netlist}",
             setup.leaves.rstrip(), f".include {os.path.join(setup.root, 'ip', 'vco_coil.spice')}",
             "vdum dum 0 dc 0 ac 1", "rdum dum 0 1", *held, *rest,
             ".option num_threads=1", ".control", "set filetype=ascii", *held_analyses, *rest_analyses,
             ".endc", ".end", ""]
    return "\n".join(lines), devices


def membership(devices):
    """The group of every source: the core's own devices, the tank, the bias."""
    groups = {name: "core" for name, _, _, _ in devices}
    groups.update({"coil": "tank", "tail": "bias", "bias": "bias"})
    return groups


def device_terms(devices, values, at, offsets, sensitivity_of):
    """(white, flicker) of every held device at each offset, weighted by dphi/dq of its two ends.

    sensitivity_of(net) gives dphi/dq of a net at the frozen points' phases at.
    """
    terms = {}
    for name, nodes, cell, _ in devices:
        white = np.array([values[f"o{j}_{name}_w"] ** 2 for j in range(len(at))])
        first, second = circuit.noise_ends(nodes, cell)
        weight = sensitivity_of(first) - sensitivity_of(second)
        terms[name] = []
        for i in range(len(offsets)):
            total = np.array([values[f"o{j}_{name}_{i}"] ** 2 for j in range(len(at))])
            terms[name].append(noise.source_terms(at, weight, white, np.clip(total - white, 0, None)))
    return terms


def summary(terms, groups, offsets, names=noise.GROUPS):
    """Phase-noise curve, group sums, shares and 1/f^3 corner from every source's terms."""
    by_offset = [noise.group_sums({name: parts[i] for name, parts in terms.items()}, groups, names)
                 for i in range(len(offsets))]
    totals = [sum(white + flicker for white, flicker in sums.values()) for sums in by_offset]
    pn = [noise.to_dbc(total, offset) for total, offset in zip(totals, offsets)]
    at_1m = int(np.argmin(np.abs(offsets - OFFSET)))
    corner, extrapolated = noise.corner_offset(offsets, [sum(w for w, _ in sums.values()) for sums in by_offset],
                                               [sum(f for _, f in sums.values()) for sums in by_offset])
    total = totals[at_1m]
    shares = {name: 10 * math.log10(sum(parts[at_1m]) / total) if sum(parts[at_1m]) > 0 else -math.inf
              for name, parts in terms.items()}
    return {"pn_dbc": pn[at_1m], "offsets": offsets, "pn_curve": pn, "shares": shares,
            "groups": by_offset[at_1m], "groups_curve": by_offset, "corner_hz": corner,
            "corner_extrapolated": extrapolated, "offset": offsets[at_1m],
            "parts_dbc": {name: [noise.to_dbc(w, OFFSET) if w > 0 else None, noise.to_dbc(f, OFFSET) if f > 0 else None]
                          for name, (w, f) in ((n, t[at_1m]) for n, t in terms.items())}}


def phase_noise(setup, core_name, core_text, device_text, tag, pilot_figures, sweep=OFFSET, cycle=None):
    """Phase noise of one core at the offsets of sweep, with the terms that make it.

    The kicks and the frozen node voltages come from the core core_name, defined by core_text
    or by signoff's netlist; the noisy devices, frozen at those voltages, from device_text.
    """
    plan, spacing, stop = isf.kick_plan(pilot_figures)
    frozen, itail, cycle_values = isf.kicked_pair(setup, core_name, core_text, tag, plan, stop, cycle)
    f0 = pilot_figures["f0"]
    sensitivity, ripple, swing = isf.sensitivities(setup, tag, plan, f0)
    mean_ts = float(np.mean([point["ts"] for point in frozen]))
    text, devices = frozen_deck(setup, device_text, frozen, mean_ts, pilot_figures, f0, tag, sweep)
    values = run(setup, f"frozen_{tag}", text)

    at = sensitivity["dp"][0]
    offsets = offsets_of(sweep)
    terms = device_terms(devices, values, at, offsets, lambda net: isf.sensitivity_at(sensitivity, at, net))
    tank = isf.sensitivity_at(sensitivity, at, "tp") - isf.sensitivity_at(sensitivity, at, "tn")
    coil = noise.source_terms(at, tank, np.full_like(at, values["ocoil_0"] ** 2), np.zeros_like(at))
    ts = isf.sensitivity_at(sensitivity, at, "ts")
    ts_ac = ts - noise.cycle_mean(at, ts)
    tail = noise.source_terms(at, ts_ac, np.full_like(at, values["otail_0"] ** 2), np.zeros_like(at))
    terms["coil"] = [coil] * len(offsets)
    terms["tail"] = [tail] * len(offsets)
    terms["bias"] = bias_terms(os.path.join(setup.workdir, BIAS_RAW.format(tag=tag)), offsets)

    result = summary(terms, membership(devices), offsets)
    result.update({"isf": sensitivity, "ripple_pct": ripple, "swing_vpp": swing, "itail": itail,
                   "spacing": spacing, "cycle": cycle_values})
    return result


def group_lines(groups, offset):
    """Printable lines of each group's term at offset, total, white and flicker, in dBc/Hz."""
    lines = []
    for group, (white, flicker) in groups.items():
        parts = [f"{group}_dbc = {noise.to_dbc(white + flicker, offset):.6g}"]
        for kind, value in (("white", white), ("flicker", flicker)):
            if value > 0:
                parts.append(f"{group}_{kind}_dbc = {noise.to_dbc(value, offset):.6g}")
        lines += parts
    return lines
