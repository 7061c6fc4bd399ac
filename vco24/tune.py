"""Tuning bench of VCO24: one ngspice run a bank code, vtune stepped within the run."""

import concurrent.futures
import math
import os
import subprocess
import sys

from vco24 import circuit, measure
from vco24.bench import signoff_environment

NS = 1e-9
CODES = range(8)
CYCLES = 20
CURVE_FILE = "tune_curve.csv"

# vtune plateaus: start-up at the low end, then steps up to the high end, with the frequency
# taken over the last 10 ns of each. The 10 kOhm source and the varactor's well capacitance
# settle with a time constant near 18 ns, so the full step of two levels gets 90 ns. The smaller
# steps of a finer sweep settle to the same residual in 18 ns * ln(levels - 1) less.
START_NS = 45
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


PLATEAUS_NS = plateaus_ns()


def vtune_levels(vdd, levels=2):
    """Evenly spaced plateaus from 0.2 V to vdd - 0.2 V."""
    low, high = 0.2, vdd - 0.2
    step = (high - low) / (levels - 1)
    return (low, *(round(low + index * step, 6) for index in range(1, levels - 1)), high)


def environment_count(name, default, least):
    """A whole number from the environment variable name, default unless set."""
    text = os.environ.get(name, str(default))
    try:
        count = int(text)
    except ValueError:
        raise measure.MeasureError(f"{name} must be a whole number, not {text!r}") from None
    if count < least:
        raise measure.MeasureError(f"{name} must be at least {least}, not {count}")
    return count


def level_count():
    """Number of vtune levels from TUNE_LEVELS, two unless set."""
    return environment_count("TUNE_LEVELS", 2, 2)


def deck(code, vdd, header, netlist, root, levels=2):
    leaves = circuit.leaf_includes(netlist, root)
    with open(netlist) as handle:
        text = handle.read()
    if ".subckt vco_varactor" not in text.lower():
        with open(os.path.join(root, "ip", "vco_varactor.spice")) as handle:
            text = handle.read()
    altermod = circuit.varicap_altermods(text, "xdut.xvar")
    plateaus = plateaus_ns(levels)
    voltages = vtune_levels(vdd, levels)
    points = [f"0 {voltages[0]}"]
    for (start, _), level in zip(plateaus[1:], voltages[1:]):
        points.append(f"{start}n {points[-1].split()[1]}")
        points.append(f"{start + 0.1:g}n {level}")
    bits = [(code >> k) & 1 for k in range(3)]
    drives = "\n".join(f"vb{k} b{k}_drv 0 {vdd if bit else 0}\nrb{k} b{k}_drv b{k} 1k" for k, bit in enumerate(bits))
    stop = plateaus[-1][1]
    return DECK.format(code=code, vdd=vdd, header=header, netlist=netlist, leaves=leaves, root=root, drives=drives,
                       points=" ".join(points), stop=stop, altermod=altermod)


DECK = """* VCO24 tune bench, code {code}
.include {header}
.include {netlist}
{leaves}.include {root}/ip/vco.spice
.include {root}/ip/vco_coil.spice

vdd vdd 0 {vdd}
iref iref 0 100u
rref iref 0 100k
cref iref 0 1p
ven en_drv 0 {vdd}
ren en_drv en 1k
{drives}
vtn vtune_drv 0 pwl({points})
rtn vtune_drv vtune 10k

xdut vdd 0 iref en vtune b0 b1 b2 op on vco
cop op 0 50f
con on 0 50f

.ic v(xdut.xcore.dp)=0.5 v(xdut.xcore.dn)=0.4
.option num_threads=1 method=gear reltol=1e-4
.control
save v(xdut.tp) v(xdut.tn)
{altermod}
tran 2p {stop}n
wrdata tune_code{code}.txt v(xdut.tp) v(xdut.tn)
.endc
.end
"""


def plateau_frequencies(table, levels=2):
    """Frequency in each vtune plateau, over CYCLES cycles after it has settled."""
    tank = table["tp"] - table["tn"]
    result = []
    for start, stop in plateaus_ns(levels):
        begin = (30 if start == 0 else stop - WINDOW_NS) * NS
        value, end = measure.frequency(table["time"], tank, begin, CYCLES)
        if end > stop * NS:
            raise measure.MeasureError(f"plateau {start} to {stop} ns is too short for {CYCLES} cycles")
        result.append(value)
    return result


def code_range(frequencies):
    """Range of one code from its plateau frequencies, which must rise with vtune."""
    if any(b <= a for a, b in zip(frequencies[:-1], frequencies[1:])):
        raise measure.MeasureError(f"frequency does not rise with vtune: {frequencies}")
    return frequencies[0], frequencies[-1]


def write_curve(path, vdd, plateaus):
    """CSV of code, vtune and frequency, a row for each plateau of each code."""
    with open(path, "w") as handle:
        handle.write("code,vtune_v,frequency_ghz\n")
        for code, values in plateaus.items():
            for level, value in zip(vtune_levels(vdd, len(values)), values):
                handle.write(f"{code},{level:.6g},{value / 1e9:.6f}\n")


def simulate(workdir, stem, text, code):
    """Write the deck of one code as stem.sp and run ngspice on it, its log in stem.log."""
    name = os.path.join(workdir, f"{stem}.sp")
    with open(name, "w") as handle:
        handle.write(text)
    with open(os.path.join(workdir, f"{stem}.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", name], cwd=workdir, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise measure.MeasureError(f"code {code}: ngspice exited {done.returncode}")


def run_code(code, vdd, header, netlist, root, workdir, levels=2):
    simulate(workdir, f"tune_code{code}", deck(code, vdd, header, netlist, root, levels), code)
    table = measure.read_table(os.path.join(workdir, f"tune_code{code}.txt"), ["tp", "tn"])
    return plateau_frequencies(table, levels)


def main():
    environment = signoff_environment("tune")
    if environment is None:
        return 2
    vdd, header, netlist, workdir = environment
    root = os.getcwd()
    workers = int(os.environ.get("TUNE_WORKERS", "2"))
    try:
        levels = level_count()
        with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
            futures = {code: pool.submit(run_code, code, vdd, header, netlist, root, workdir, levels)
                       for code in CODES}
            plateaus = {code: future.result() for code, future in futures.items()}
        write_curve(os.path.join(workdir, CURVE_FILE), vdd, plateaus)
        ranges = {code: code_range(values) for code, values in plateaus.items()}
        low, high, overlap = measure.tuning_span(ranges)
        steps = measure.range_in_steps(ranges)
    except (OSError, measure.MeasureError) as error:
        print(f"tune: measurement failed: {error}", file=sys.stderr)
        return 1
    for code, values in plateaus.items():
        print(f"code {code}: " + ", ".join(f"{v / 1e9:.4f}" for v in values) + " GHz")
    print(f"f_low_ghz = {low / 1e9:.6g}")
    print(f"f_high_ghz = {high / 1e9:.6g}")
    print(f"overlap_min_mhz = {overlap / 1e6:.6g}")
    print(f"varactor_range_steps = {steps:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
