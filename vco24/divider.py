"""Divider bench of VCO24: the noise part of the model on the schematic core with and without Cg.

Each core runs inside the whole VCO at the same tail and vbp, and its phase noise at 1 MHz comes
from its own pilot, kicked and reference transients and frozen noise (vco24.isf and
vco24.phasenoise). The core group's own benefit, its term without Cg less its term with Cg,
tells whether the divider pays through the core's devices or only through the bias.
"""

import concurrent.futures
import json
import math
import os
import sys

from vco24 import isf, measure, noise, phasenoise
from vco24.bench import Setup, alpha, signoff_environment

NS = 1e-9


def core_noise(setup, divider, pilot_figures):
    """Phase noise at 1 MHz of one core, with its figures, its groups and the parts that make it."""
    tag = "with" if divider else "without"
    core_name, core_text = setup.core(divider)
    result = phasenoise.phase_noise(setup, core_name, core_text, core_text, tag, pilot_figures, phasenoise.CURVE)
    figures = {"pn_dbc": result["pn_dbc"], "alpha": alpha(setup, core_name, core_text, tag),
               "f0_ghz": pilot_figures["f0"] / 1e9, "tail_ma": result["itail"] * 1e3,
               "ripple_pct": result["ripple_pct"], "swing_vpp": result["swing_vpp"],
               "recovery_ns": pilot_figures["recovery"] / NS, "spacing_ns": result["spacing"] / NS,
               "k_vbp_mhz_per_v": pilot_figures["k_vbp"] / 2 / math.pi / 1e6,
               "k_tail_mhz_per_ma": pilot_figures["k_tail"] / 2 / math.pi / 1e9,
               "corner_khz": result["corner_hz"] / 1e3}
    record = {"figures": figures, "shares_db": result["shares"], "parts_dbc": result["parts_dbc"],
              "groups": result["groups"], "corner_extrapolated": result["corner_extrapolated"],
              "isf": {node: [list(map(float, p)), list(map(float, v))] for node, (p, v) in result["isf"].items()},
              "capacitance_pf": {k: v * 1e12 for k, v in pilot_figures["capacitance"].items()}}
    with open(os.path.join(setup.workdir, f"divider_{tag}.json"), "w") as handle:
        json.dump(record, handle, indent=1)
    return figures, result["shares"], result["groups"]


def group_gain_db(with_groups, without_groups, group="core"):
    """A group's term without Cg less its term with Cg, in dB; positive when the divider helps."""
    return noise.group_distance_db({"without": without_groups[group], "with": with_groups[group]}, "without", "with")


def main():
    environment = signoff_environment("divider")
    if environment is None:
        return 2
    vdd, header, netlist, workdir = environment
    try:
        setup = Setup(os.getcwd(), workdir, header, netlist, vdd)
        cores = (("with", True), ("without", False))
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            pilots = {tag: pool.submit(isf.pilot, setup, *setup.core(divider), tag) for tag, divider in cores}
            pilots = {tag: future.result() for tag, future in pilots.items()}
            futures = {tag: pool.submit(core_noise, setup, divider, pilots[tag]) for tag, divider in cores}
            results = {tag: future.result() for tag, future in futures.items()}
        gains = {group: group_gain_db(results["with"][2], results["without"][2], group) for group in noise.GROUPS}
        lines = {tag: phasenoise.group_lines(results[tag][2], phasenoise.OFFSET) for tag, _ in cores}
    except (OSError, measure.MeasureError) as error:
        print(f"divider: measurement failed: {error}", file=sys.stderr)
        return 1
    for tag, (figures, shares, _) in results.items():
        print(f"core {tag} Cg: " + ", ".join(f"{k} {v:.4g}" for k, v in figures.items()))
        print(f"core {tag} Cg, share of each source in dB: " + ", ".join(f"{k} {v:.1f}" for k, v in shares.items()))
        for line in lines[tag]:
            name, value = line.split(" = ")
            print(f"{name}_{tag} = {value}")
    with_, without = results["with"][0], results["without"][0]
    print(f"pn_with_dbc = {with_['pn_dbc']:.6g}")
    print(f"pn_without_dbc = {without['pn_dbc']:.6g}")
    print(f"pn_gain_db = {without['pn_dbc'] - with_['pn_dbc']:.6g}")
    for group, gain in gains.items():
        print(f"{group}_gain_db = {gain:.6g}")
    print(f"corner_with_khz = {with_['corner_khz']:.6g}")
    print(f"corner_without_khz = {without['corner_khz']:.6g}")
    print(f"alpha_with = {with_['alpha']:.6g}")
    print(f"alpha_without = {without['alpha']:.6g}")
    print(f"tail_ma_with = {with_['tail_ma']:.6g}")
    print(f"tail_ma_without = {without['tail_ma']:.6g}")
    print(f"ripple_with_pct = {with_['ripple_pct']:.6g}")
    print(f"ripple_without_pct = {without['ripple_pct']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
