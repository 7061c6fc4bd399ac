"""Tuning bench of VCO24: one ngspice run for each bank code and vtune level."""

import concurrent.futures
import os
import subprocess
import sys

from vco24 import circuit, measure
from vco24.bench import signoff_environment

NS = 1e-9
CODES = range(8)
CYCLES = 20
CURVE_FILE = "tune_curve.csv"

# One run for each code and vtune level, started from the operating point at that level, so
# that vtune and the varactor's well need no settling. The kick of .ic brings the swing to its
# final value within about 5 ns, and the frequency is taken over CYCLES cycles from MEASURE_NS.
# The first crossing and CYCLES cycles fit in RUN_NS down to 1.9 GHz, well below the band.
RUN_NS = 41
MEASURE_NS = 30


def vtune_levels(vdd, levels=2):
    """Evenly spaced vtune levels from 0.2 V to vdd - 0.2 V."""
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


def deck(code, vtune, stem, vdd, header, netlist, root):
    """Deck of one code at one vtune level, writing its tank voltages to stem.txt."""
    leaves = circuit.leaf_includes(netlist, root)
    with open(netlist) as handle:
        text = handle.read()
    if ".subckt vco_varactor" not in text.lower():
        with open(os.path.join(root, "ip", "vco_varactor.spice")) as handle:
            text = handle.read()
    altermod = circuit.varicap_altermods(text, "xdut.xvar")
    bits = [(code >> k) & 1 for k in range(3)]
    drives = "\n".join(f"vb{k} b{k}_drv 0 {vdd if bit else 0}\nrb{k} b{k}_drv b{k} 1k" for k, bit in enumerate(bits))
    return DECK.format(code=code, vtune=f"{vtune:.6g}", stem=stem, vdd=vdd, header=header, netlist=netlist, leaves=leaves,
                       root=root, drives=drives, stop=RUN_NS, altermod=altermod)


DECK = """* VCO24 tune bench, code {code}, vtune {vtune} V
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
vtn vtune_drv 0 {vtune}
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
wrdata {stem}.txt v(xdut.tp) v(xdut.tn)
.endc
.end
"""


def run_frequency(table):
    """Frequency of one run, over CYCLES cycles from MEASURE_NS."""
    value, end = measure.frequency(table["time"], table["tp"] - table["tn"], MEASURE_NS * NS, CYCLES)
    if end > RUN_NS * NS:
        raise measure.MeasureError(f"a run of {RUN_NS} ns is too short for {CYCLES} cycles from {MEASURE_NS} ns")
    return value


def code_range(frequencies):
    """Range of one code from its frequencies at the vtune levels, which must rise with vtune."""
    if any(b <= a for a, b in zip(frequencies[:-1], frequencies[1:])):
        raise measure.MeasureError(f"frequency does not rise with vtune: {frequencies}")
    return frequencies[0], frequencies[-1]


def write_curve(path, vdd, plateaus):
    """CSV of code, vtune and frequency, a row for each vtune level of each code."""
    with open(path, "w") as handle:
        handle.write("code,vtune_v,frequency_ghz\n")
        for code, values in plateaus.items():
            for level, value in zip(vtune_levels(vdd, len(values)), values):
                handle.write(f"{code},{level:.6g},{value / 1e9:.6f}\n")


def simulate(workdir, stem, text, code):
    """Write the deck of one run as stem.sp and run ngspice on it, its log in stem.log."""
    name = os.path.join(workdir, f"{stem}.sp")
    with open(name, "w") as handle:
        handle.write(text)
    with open(os.path.join(workdir, f"{stem}.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", name], cwd=workdir, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise measure.MeasureError(f"code {code}: ngspice exited {done.returncode}")


def run_level(code, level, vtune, vdd, header, netlist, root, workdir):
    """Frequency of one code at one vtune level, from its own run."""
    stem = f"tune_code{code}_v{level}"
    simulate(workdir, stem, deck(code, vtune, stem, vdd, header, netlist, root), code)
    return run_frequency(measure.read_table(os.path.join(workdir, f"{stem}.txt"), ["tp", "tn"]))


def main():
    environment = signoff_environment("tune")
    if environment is None:
        return 2
    vdd, header, netlist, workdir = environment
    root = os.getcwd()
    workers = int(os.environ.get("TUNE_WORKERS", "2"))
    try:
        levels = level_count()
        voltages = vtune_levels(vdd, levels)
        with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
            futures = {(code, level): pool.submit(run_level, code, level, vtune, vdd, header, netlist, root, workdir)
                       for code in CODES for level, vtune in enumerate(voltages)}
            plateaus = {code: [futures[code, level].result() for level in range(levels)] for code in CODES}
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
