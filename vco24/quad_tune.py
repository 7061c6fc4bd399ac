"""Tuning sweep of the VCO24 quadrature pair: one ngspice run a bank code, vtune stepped within the run."""

import concurrent.futures
import math
import os
import sys

from vco24 import circuit, measure, tune
from vco24.bench import signoff_environment

NS = 1e-9
CODES = range(8)
CURVE_FILE = "quad_tune_curve.csv"
LEAVES = ("vco_tail", "vco_core", "vco_varactor", "vco_bank", "vco_buffer", "vco_qcouple")

# The pair locks from the kick on core A within about 40 ns (quad_edges measures from there), so
# the first plateau lasts 50 ns. vtune then steps up, and each later plateau settles before the
# frequency is read over its last WINDOW_NS. The 10 kOhm source and the varactors' wells settle
# with a time constant near 18 ns, so the full step of two levels gets 90 ns. The smaller steps of
# a finer sweep settle to the same residual in 18 ns * ln(levels - 1) less.
START_NS = 50
SETTLE_NS = 90
TAU_NS = 18
WINDOW_NS = 10


def plateaus_ns(levels=2):
    """(start, stop) of each vtune plateau in ns."""
    if levels < 2:
        raise measure.MeasureError(f"at least two vtune levels are needed, not {levels}")
    settle = math.ceil(SETTLE_NS - TAU_NS * math.log(levels - 1))
    plateaus = [(0, START_NS)]
    for _ in range(levels - 1):
        start = plateaus[-1][1]
        plateaus.append((start, start + settle + WINDOW_NS))
    return tuple(plateaus)


def worker_count():
    """ngspice runs at once, from QUAD_TUNE_WORKERS, two unless set."""
    return tune.environment_count("QUAD_TUNE_WORKERS", 2, 1)


def vtune_points(vdd, levels=2):
    """PWL points of vtune: each level held over its plateau, with a 0.1 ns step between them."""
    voltages = tune.vtune_levels(vdd, levels)
    points = [f"0 {voltages[0]:.6g}"]
    for (start, _), before, level in zip(plateaus_ns(levels)[1:], voltages, voltages[1:]):
        points += [f"{start}n {before:.6g}", f"{start + 0.1:g}n {level:.6g}"]
    return " ".join(points)


def deck(code, vdd, header, netlist, root, levels=2):
    leaves = circuit.leaf_includes(netlist, root, LEAVES)
    with open(netlist) as handle:
        text = handle.read()
    if ".subckt vco_varactor" not in text.lower():
        with open(os.path.join(root, "ip", "vco_varactor.spice")) as handle:
            text = handle.read()
    altermod = "".join(circuit.varicap_altermods(text, f"xdut.{name}") for name in ("xvara", "xvarb"))
    bits = [(code >> k) & 1 for k in range(3)]
    drives = "\n".join(f"vb{k} b{k}_drv 0 {vdd if bit else 0}\nrb{k} b{k}_drv b{k} 1k" for k, bit in enumerate(bits))
    return DECK.format(code=code, vdd=vdd, header=header, netlist=netlist, leaves=leaves, root=root, drives=drives,
                       points=vtune_points(vdd, levels), stop=plateaus_ns(levels)[-1][1], altermod=altermod)


DECK = """* VCO24 quadrature pair tune bench, code {code}
.include {header}
.include {netlist}
{leaves}.include {root}/ip/vco_quad.spice
.include {root}/ip/vco_coil.spice

vdd vdd 0 {vdd}
irefa irefa 0 100u
rrefa irefa 0 100k
crefa irefa 0 1p
irefb irefb 0 100u
rrefb irefb 0 100k
crefb irefb 0 1p
ven en_drv 0 {vdd}
ren en_drv en 1k
{drives}
vtn vtune_drv 0 pwl({points})
rtn vtune_drv vtune 10k

xdut vdd 0 irefa irefb en vtune b0 b1 b2 opa ona opb onb vco_quad
copa opa 0 50f
cona ona 0 50f
copb opb 0 50f
conb onb 0 50f

* kick on core A alone, so that the coupling sets B's phase as in quad_edges
.ic v(xdut.xcorea.dp)=0.5 v(xdut.xcorea.dn)=0.4
.option num_threads=1 method=gear reltol=1e-4
.control
save v(xdut.tpa) v(xdut.tna) v(xdut.tpb) v(xdut.tnb)
{altermod}
tran 2p {stop}n
wrdata quad_tune_code{code}.txt v(xdut.tpa) v(xdut.tna) v(xdut.tpb) v(xdut.tnb)
.endc
.end
"""


def plateau_figures(table, levels=2):
    """A's frequency, B's frequency and B's lag behind A in degrees, over the last 10 ns of each plateau.

    All three are read over the same 20 cycles, from the first crossing of each tank in the window.
    B's frequency shows a lost lock that an average lag could hide.
    """
    time = table["time"]
    tank_a = table["tpa"] - table["tna"]
    tank_b = table["tpb"] - table["tnb"]
    result = []
    for start, stop in plateaus_ns(levels):
        begin = (stop - WINDOW_NS) * NS
        frequency, end = measure.frequency(time, tank_a, begin, tune.CYCLES)
        if end > stop * NS:
            raise measure.MeasureError(f"plateau {start} to {stop} ns is too short for {tune.CYCLES} cycles")
        b_frequency, _ = measure.frequency(time, tank_b, begin, tune.CYCLES)
        lag = measure.quadrature_lag(time, tank_a, tank_b, begin, tune.CYCLES)
        result.append((frequency, b_frequency, lag))
    return result


def wrong_steps(plateaus):
    """Steps of the sweep against the tuning sense, zero for a monotonic sweep.

    plateaus maps a code to its frequencies from the lowest vtune up. Every vtune step must raise
    the frequency, and every step to the next code must lower it at the same vtune.
    """
    counts = {len(values) for values in plateaus.values()}
    if len(plateaus) < 2 or len(counts) != 1 or counts.pop() < 2:
        raise measure.MeasureError(f"the sweep needs two codes or more with the same two levels or more, not {plateaus}")
    codes = sorted(plateaus)
    count = 0
    for code in codes:
        values = plateaus[code]
        count += sum(after <= before for before, after in zip(values[:-1], values[1:]))
    for lower, upper in zip(codes[:-1], codes[1:]):
        count += sum(after >= before for before, after in zip(plateaus[lower], plateaus[upper]))
    return count


def quadrature_error(lags):
    """Largest distance of B's lag from 90 degrees, over every plateau of every code."""
    errors = [abs(lag - 90.0) for values in lags.values() for lag in values]
    if not errors:
        raise measure.MeasureError("no lag to judge")
    return max(errors)


def band_edges(plateaus):
    """Lowest frequency of the top code and highest of code 0."""
    if CODES[0] not in plateaus or CODES[-1] not in plateaus:
        raise measure.MeasureError(f"the sweep lacks code {CODES[0]} or {CODES[-1]}")
    return min(plateaus[CODES[-1]]), max(plateaus[CODES[0]])


def write_curve(path, vdd, figures):
    """CSV of code, vtune, both cores' frequencies and B's lag, a row for each plateau of each code."""
    with open(path, "w") as handle:
        handle.write("code,vtune_v,frequency_ghz,b_frequency_ghz,b_lag_deg\n")
        for code, values in figures.items():
            for level, (frequency, b_frequency, lag) in zip(tune.vtune_levels(vdd, len(values)), values):
                handle.write(f"{code},{level:.6g},{frequency / 1e9:.6f},{b_frequency / 1e9:.6f},{lag:.4f}\n")


def code_figures(workdir, code, levels=2):
    table = measure.read_table(os.path.join(workdir, f"quad_tune_code{code}.txt"), ["tpa", "tna", "tpb", "tnb"])
    return plateau_figures(table, levels)


def run_code(code, vdd, header, netlist, root, workdir, levels=2):
    tune.simulate(workdir, f"quad_tune_code{code}", deck(code, vdd, header, netlist, root, levels), code)
    return code_figures(workdir, code, levels)


def summary(figures):
    """The sweep's figures by name, from each code's (frequency, B's frequency, lag) plateaus."""
    plateaus = {code: [value[0] for value in values] for code, values in figures.items()}
    lags = {code: [value[2] for value in values] for code, values in figures.items()}
    low, high = band_edges(plateaus)
    _, _, overlap = measure.tuning_span({code: (min(values), max(values)) for code, values in plateaus.items()})
    offset = max(abs(value[1] - value[0]) for values in figures.values() for value in values)
    return {
        "f_low_ghz": low / 1e9,
        "f_high_ghz": high / 1e9,
        "overlap_min_mhz": overlap / 1e6,
        "sense_wrong_steps": wrong_steps(plateaus),
        "quad_error_max_deg": quadrature_error(lags),
        "b_offset_max_mhz": offset / 1e6,
    }


def main():
    environment = signoff_environment("quad_tune")
    if environment is None:
        return 2
    vdd, header, netlist, workdir = environment
    root = os.getcwd()
    try:
        levels = tune.level_count()
        workers = worker_count()
        with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
            futures = {code: pool.submit(run_code, code, vdd, header, netlist, root, workdir, levels)
                       for code in CODES}
            figures = {code: future.result() for code, future in futures.items()}
        write_curve(os.path.join(workdir, CURVE_FILE), vdd, figures)
        results = summary(figures)
    except (OSError, measure.MeasureError) as error:
        print(f"quad_tune: measurement failed: {error}", file=sys.stderr)
        return 1
    for code, values in figures.items():
        print(f"code {code}: " + ", ".join(f"{value[0] / 1e9:.4f}" for value in values) + " GHz, B lags "
              + ", ".join(f"{value[2]:.2f}" for value in values) + " deg")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
