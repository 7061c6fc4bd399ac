"""Frequency part of the VCO24 model: the half circuit from the blocks held along the cycle.

The reference transient is read at 32 points of a whole cycle near its end, and the core and the
tank's blocks are held there for .op and .ac. The first-harmonic average of their admittances
gives the half circuit, whose frequency is then lowered by the shift that the tank voltage's
harmonics at the same points give.
"""

import math
import os

import numpy as np

from vco24 import circuit, halfcircuit, measure

NS = 1e-9
CYCLE_POINTS = 32
# the blocks' admittances are taken at the band centre, never at the transient's frequency
AC_FREQUENCY = 2.44e9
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


def held_core_nets(core_text):
    """The core's AC-coupled inner nets that the half circuit does not drive, such as NMOS gates
    coupled through a MIM, which the block deck holds at their cycle value through 1 H."""
    driven = {name.split(".")[1] for pair in HALF[1:] for name in pair}
    return [net for net in circuit.coupled_nets(core_text, "vco_core") if net not in driven]


def block_deck(setup, cycle, coupled, core_held=()):
    """.op and .ac of the core and the tank's blocks held at each point of the cycle.

    The core gets three copies a point, each driving one half-circuit node differentially, so
    that the columns of its 3 x 3 admittance come out together. AC-coupled nets of the buffer and
    of the core (core_held) are held through 1 H, at their DC value only.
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
            for net in core_held:
                lines += [f"lc{j}_{column}_{net} {core}.{net} nc{j}_{column}_{net} 1",
                          f"vc{j}_{column}_{net} nc{j}_{column}_{net} 0 dc {point['xcore.' + net]:.6g}"]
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
