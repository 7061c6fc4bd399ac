"""Model bench of VCO24: frequency from the half circuit and phase noise from the ISF, on the configured netlist.

Both halves share one pilot and one reference transient of the whole VCO with the core that
signoff configures (extracted once drawn), which is probed only on its labelled nets. The
reference is read at 32 points of a whole cycle near its end, and the core and the tank's blocks
are held there for .op and .ac. The half circuit's first-harmonic frequency is then lowered by
the shift that the tank voltage's harmonics at the same points give. The noisy devices frozen for .noise are those of the schematic core,
since an extracted netlist keeps no device internals that the bench could name.
"""

import json
import math
import os
import sys

import numpy as np

from vco24 import circuit, divider, halfcircuit, measure
from vco24.bench import Setup, run, signoff_environment

NS = 1e-9
CYCLE_POINTS = 32
# the blocks' admittances are taken at the band centre, never at the transient's frequency
AC_FREQUENCY = 2.44e9
CURVE = (1e4, 1e7, 4)
# half-circuit nodes and their mirrors, as named at the top level of the bench
HALF = (("tp", "tn"), ("xcore.dp", "xcore.dn"), ("xcore.gp", "xcore.gn"))
CORE_HELD = ("ts_core", "vbp_core")
# top-level nets that the tank's blocks see, and the code 4, vtune 0.6 V settings of the benches
STATIC = {"vdd": "vdd", "vss": "0", "en": "vdd", "b0": "0", "b1": "0", "b2": "vdd"}


def peak_phases(time, signal, at):
    """theta of each time in at, from the peak of signal in its cycle, with v = V cos(theta).

    The peak is taken halfway between a rising zero crossing and the falling one after it.
    """
    rises = measure.crossings(time, signal, 0.0, "rise")
    falls = measure.crossings(time, signal, 0.0, "fall")
    result = []
    for t in np.atleast_1d(at):
        index = np.searchsorted(rises, t) - 1
        if index < 0 or index + 1 >= len(rises):
            raise measure.MeasureError(f"no whole cycle around {t:g} s")
        rise, period = rises[index], rises[index + 1] - rises[index]
        after = falls[falls > rise]
        if len(after) == 0 or after[0] > rise + period:
            raise measure.MeasureError(f"no falling crossing after {rise:g} s")
        peak = 0.5 * (rise + after[0])
        result.append(np.mod(2 * math.pi * (t - peak) / period, 2 * math.pi))
    return np.array(result)


def tank_lines(vco_text, j):
    """The top level's tank blocks (all but the core, coil and tail) at point j, on nets of their own."""
    _, body = circuit.subckt(vco_text, "vco")
    lines = []
    for line in body:
        name, nodes, cell, parameters = circuit.split_instance(line)
        if cell in ("vco_core", "vco_coil", "vco_tail"):
            continue
        if any(net not in STATIC and net not in ("tp", "tn", "vtune", "op", "on") for net in nodes):
            continue
        mapped = [STATIC.get(net, f"k{j}_{net}") for net in nodes]
        lines.append(f"{name}_{j} {' '.join(mapped)} {cell} {parameters}".rstrip())
    return lines


def block_deck(setup, cycle, coupled):
    """.op and .ac of the core and the tank's blocks held at each point of the cycle.

    The core gets three copies a point, each driving one half-circuit node differentially, so
    that the columns of its 3 x 3 admittance come out together. AC-coupled nets of the buffer are
    held through 1 H, at their DC value only.
    """
    lines = [f"* VCO24 model bench, blocks along the cycle", f".include {setup.header}", f".include {setup.netlist}",
             setup.leaves.rstrip(), f".include {os.path.join(setup.root, 'ip', 'vco_coil.spice')}",
             f"vdd vdd 0 {setup.vdd}", "vtune_drv vtune_drv 0 0.6"]
    reads = []
    for j, point in enumerate(cycle):
        for column in range(3):
            core = f"xc{j}_{column}"
            lines.append(f"{core} n{j}_{column}_ts n{j}_{column}_tp n{j}_{column}_tn n{j}_{column}_vbp 0 vco_core")
            for net, port in ((CORE_HELD[0], "ts"), (CORE_HELD[1], "vbp")):
                lines.append(f"vh{j}_{column}_{port} n{j}_{column}_{port} 0 dc {point[net]:.6g}")
            for row, (net, mirror) in enumerate(HALF):
                for side, (name, sign) in enumerate(((net, ""), (mirror, " 180"))):
                    node = f"n{j}_{column}_{name}" if row == 0 else f"{core}.{name.split('.')[1]}"
                    drive = f" ac 1{sign}" if row == column else ""
                    lines.append(f"vd{j}_{column}_{row}_{side} {node} 0 dc {point[name]:.6g}{drive}")
                reads.append((f"y{j}_{row}_{column}", f"vd{j}_{column}_{row}_0"))
        lines += tank_lines(setup.vco_text, j)
        lines += [f"vk{j}_tp k{j}_tp 0 dc {point['tp']:.6g} ac 1", f"vk{j}_tn k{j}_tn 0 dc {point['tn']:.6g} ac 1 180",
                  f"rk{j}_vtune vtune_drv k{j}_vtune 10k", f"ck{j}_op k{j}_op 0 50f", f"ck{j}_on k{j}_on 0 50f"]
        for net in coupled:
            lines += [f"lh{j}_{net} xbuf_{j}.{net} nh{j}_{net} 1", f"vh{j}_{net} nh{j}_{net} 0 dc {point['xbuf.' + net]:.6g}"]
        reads.append((f"t{j}", f"vk{j}_tp"))
    lines += ["xcoil_m ncoil_p ncoil_n vco_coil", "vcoil_p ncoil_p 0 dc 0 ac 1", "vcoil_n ncoil_n 0 dc 0 ac 1 180"]
    reads.append(("coil", "vcoil_p"))
    lines += [".option num_threads=1", ".control"]
    lines += [line.replace("altermod xvar.", f"altermod xvar_{j}.") for j in range(len(cycle))
              for line in setup.altermod.splitlines() if line.strip()]
    lines.append(f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}")
    for label, source in reads:
        # current into the block from the source's positive node
        lines += [f"let {label} = -{source}#branch", f"let {label}_re = real({label})", f"let {label}_im = imag({label})",
                  f"echo \"value {label}_re $&{label}_re\"", f"echo \"value {label}_im $&{label}_im\""]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def half_circuit(values, theta):
    """First-harmonic half circuit from the block admittances at the points theta."""
    omega = 2 * math.pi * AC_FREQUENCY

    def entry(label):
        return values[f"{label}_re"] + 1j * values[f"{label}_im"]

    matrices = []
    for j in range(len(theta)):
        y = np.array([[entry(f"y{j}_{row}_{column}") for column in range(3)] for row in range(3)])
        y[0, 0] += entry(f"t{j}")
        matrices.append(y)
    matrices = np.array(matrices)
    conductance = halfcircuit.first_harmonic(theta, matrices.real)
    capacitance = halfcircuit.first_harmonic(theta, matrices.imag / omega)
    coil = 1 / entry("coil")
    return halfcircuit.from_admittance(conductance + 1j * omega * capacitance, omega, coil.imag / omega, coil.real)


def model_frequency(first, theta, tank_cycle):
    """The half circuit's first-harmonic frequency lowered by the tank voltage's harmonics."""
    shift = halfcircuit.harmonic_shift(theta, tank_cycle)
    return first * (1 + shift), shift


def error_pct(model, transient):
    """Magnitude of the model's frequency error against the transient, in percent."""
    if not transient > 0 or not model > 0:
        raise measure.MeasureError(f"frequencies {model!r} and {transient!r} must be positive")
    return 100 * abs(model - transient) / transient


def transient_frequency(time, tank, span=100 * NS):
    """Frequency of the reference over its last span, from its rising crossings."""
    edges = measure.crossings(time, tank, 0.0, "rise")
    edges = edges[edges >= time[-1] - span]
    if len(edges) < 20:
        raise measure.MeasureError(f"{len(edges)} cycles in the last {span / NS:g} ns of the reference")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def main():
    environment = signoff_environment("model")
    if environment is None:
        return 2
    vdd, header, netlist, workdir = environment
    sweep = CURVE if os.environ.get("MODEL_CURVE") else divider.OFFSET
    try:
        setup = Setup(os.getcwd(), workdir, header, netlist, vdd)
        setup.leaves = circuit.leaf_includes(netlist, setup.root)
        with open(netlist) as handle:
            netlist_text = handle.read()
        coupled = circuit.coupled_nets(netlist_text if "vco_buffer" in netlist_text else
                                       open(os.path.join(setup.root, "ip", "vco_buffer.spice")).read(), "vco_buffer")
        pilot = divider.pilot(setup, "vco_core", "", "model")
        period = 1 / pilot["f0"]
        _, _, stop = divider.kick_plan(pilot)
        times = stop - 2 * period + np.arange(CYCLE_POINTS) * period / CYCLE_POINTS
        nets = ["tp", "tn", *CORE_HELD, *(net for pair in HALF[1:] for net in pair)] + [f"xbuf.{net}" for net in coupled]
        result = divider.phase_noise(setup, "vco_core", "", setup.core_text, "model", pilot, sweep, (times, nets))

        reference = measure.read_table(os.path.join(workdir, "reference_model.txt"), ["tp", "tn"])
        tank = reference["tp"] - reference["tn"]
        theta = peak_phases(reference["time"], tank, times)
        values = run(setup, "blocks_model", block_deck(setup, result["cycle"], coupled))
        model = half_circuit(values, theta)
        first, scale = model.solve()
        tank_cycle = [point["tp"] - point["tn"] for point in result["cycle"]]
        frequency, shift = model_frequency(first, theta, tank_cycle)
        f_tran = transient_frequency(reference["time"], tank)
        error = error_pct(frequency, f_tran)
        alpha = divider.alpha(setup, "vco_core", "", "model")
    except (OSError, measure.MeasureError) as error:
        print(f"model: measurement failed: {error}", file=sys.stderr)
        return 1

    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "offset_hz": list(map(float, result["offsets"])),
              "pn_dbc": list(map(float, result["pn_curve"])), "shares_db": result["shares"],
              "parts_dbc": result["parts_dbc"],
              "isf": {node: [list(map(float, p)), list(map(float, v))] for node, (p, v) in result["isf"].items()},
              "theta": list(map(float, theta)), "freq_first_ghz": first / 1e9, "harmonic_shift": shift, "conductance_ms": (1e3 * model.conductance).tolist(),
              "capacitance_ff": (1e15 * model.capacitance).tolist(),
              "transconductance_ms": (1e3 * model.transconductance).tolist()}
    with open(os.path.join(workdir, "model.json"), "w") as handle:
        json.dump(record, handle, indent=1)
    print("share of each source in dB: " + ", ".join(f"{k} {v:.1f}" for k, v in result["shares"].items()))
    print(f"tank_capacitance_pf = {1e12 * model.tank_capacitance():.6g}")
    print(f"coil_nh = {2e9 * model.inductance:.6g}")
    print(f"gm_scale = {scale:.6g}")
    print(f"alpha = {alpha:.6g}")
    print(f"swing_vpp = {result['swing_vpp']:.6g}")
    print(f"tail_ma = {1e3 * result['itail']:.6g}")
    print(f"k_tail_mhz_per_ma = {pilot['k_tail'] / 2 / math.pi / 1e9:.6g}")
    print(f"k_vbp_mhz_per_v = {pilot['k_vbp'] / 2 / math.pi / 1e6:.6g}")
    print(f"ripple_pct = {result['ripple_pct']:.6g}")
    print(f"freq_tran_ghz = {f_tran / 1e9:.6g}")
    print(f"freq_first_ghz = {first / 1e9:.6g}")
    print(f"harmonic_shift_pct = {100 * shift:.6g}")
    print(f"freq_ghz = {frequency / 1e9:.6g}")
    print(f"freq_error_pct = {error:.6g}")
    print(f"pn_1m_dbc = {result['pn_dbc']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
