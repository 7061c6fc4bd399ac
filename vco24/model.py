"""Model bench of VCO24: phase noise from the impulse sensitivity and the frozen noise, and the
frequency from the half circuit, on the configured netlist.

The three parts share one pilot and one reference transient of the whole VCO with the core that
signoff configures (extracted once drawn), which is probed only on its labelled nets. The noisy
devices frozen for .noise are those of the schematic core, since an extracted netlist keeps no
device internals that the bench could name.
"""

import json
import math
import os
import sys

import numpy as np

from vco24 import circuit, frequency, isf, measure, noise, phasenoise
from vco24.bench import Setup, alpha, run, signoff_environment

NS = 1e-9


def main():
    environment = signoff_environment("model")
    if environment is None:
        return 2
    vdd, header, netlist, workdir = environment
    corner = os.environ.get("SIGNOFF_CORNER", "")
    try:
        setup = Setup(os.getcwd(), workdir, header, netlist, vdd)
        setup.leaves = circuit.leaf_includes(netlist, setup.root)
        with open(netlist) as handle:
            netlist_text = handle.read()
        coupled = circuit.coupled_nets(netlist_text if "vco_buffer" in netlist_text else
                                       open(os.path.join(setup.root, "ip", "vco_buffer.spice")).read(), "vco_buffer")

        # impulse sensitivity: pilot, then the kicked and reference transients
        pilot = isf.pilot(setup, "vco_core", "", "model")
        period = 1 / pilot["f0"]
        _, _, stop = isf.kick_plan(pilot)
        times = stop - 2 * period + np.arange(frequency.CYCLE_POINTS) * period / frequency.CYCLE_POINTS
        core_held = frequency.held_core_nets(setup.core_text)
        nets = ["tp", "tn", *frequency.CORE_HELD, *(net for pair in frequency.HALF[1:] for net in pair)] + \
            [f"xbuf.{net}" for net in coupled] + [f"xcore.{net}" for net in core_held]

        # noise: frozen densities weighted by dphi/dq
        result = phasenoise.phase_noise(setup, "vco_core", "", setup.core_text, "model", pilot, phasenoise.CURVE, (times, nets))
        margin = noise.group_distance_db(result["groups"])

        # frequency: half circuit along the reference's last cycle
        reference = measure.read_table(os.path.join(workdir, "reference_model.txt"), ["tp", "tn"])
        tank = reference["tp"] - reference["tn"]
        theta = frequency.peak_phases(reference["time"], tank, times)
        values = run(setup, "blocks_model", frequency.block_deck(setup, result["cycle"], coupled, core_held))
        model = frequency.half_circuit(values, theta)
        first, scale = model.solve()
        tank_cycle = [point["tp"] - point["tn"] for point in result["cycle"]]
        f_model, shift = frequency.model_frequency(first, theta, tank_cycle)
        f_tran = frequency.transient_frequency(reference["time"], tank)
        error = frequency.error_pct(f_model, f_tran)
        ratio = alpha(setup, "vco_core", "", "model")
        group_lines = phasenoise.group_lines(result["groups"], result["offset"])
    except (OSError, measure.MeasureError) as error:
        print(f"model: measurement failed: {error}", file=sys.stderr)
        return 1

    record = {"corner": corner, "offset_hz": list(map(float, result["offsets"])),
              "pn_dbc": list(map(float, result["pn_curve"])), "shares_db": result["shares"],
              "parts_dbc": result["parts_dbc"], "groups": result["groups"], "groups_curve": result["groups_curve"],
              "corner_hz": result["corner_hz"], "corner_extrapolated": result["corner_extrapolated"],
              "isf": {node: [list(map(float, p)), list(map(float, v))] for node, (p, v) in result["isf"].items()},
              "theta": list(map(float, theta)), "freq_first_ghz": first / 1e9, "harmonic_shift": shift,
              "conductance_ms": (1e3 * model.conductance).tolist(), "capacitance_ff": (1e15 * model.capacitance).tolist(),
              "transconductance_ms": (1e3 * model.transconductance).tolist()}
    with open(os.path.join(workdir, "model.json"), "w") as handle:
        json.dump(record, handle, indent=1)
    print("share of each source in dB: " + ", ".join(f"{k} {v:.1f}" for k, v in result["shares"].items()))
    how = "extrapolated from the nearest offset" if result["corner_extrapolated"] else "from the noise curve"
    print(f"1/f^3 corner {how}, offsets " + ", ".join(f"{offset:g}" for offset in result["offsets"]) + " Hz")
    for line in group_lines:
        print(line)
    print(f"bias_margin_db = {margin:.6g}")
    print(f"corner_khz = {result['corner_hz'] / 1e3:.6g}")
    print(f"tank_capacitance_pf = {1e12 * model.tank_capacitance():.6g}")
    print(f"coil_nh = {2e9 * model.inductance:.6g}")
    print(f"gm_scale = {scale:.6g}")
    print(f"alpha = {ratio:.6g}")
    print(f"swing_vpp = {result['swing_vpp']:.6g}")
    print(f"tail_ma = {1e3 * result['itail']:.6g}")
    print(f"k_tail_mhz_per_ma = {pilot['k_tail'] / 2 / math.pi / 1e9:.6g}")
    print(f"k_vbp_mhz_per_v = {pilot['k_vbp'] / 2 / math.pi / 1e6:.6g}")
    print(f"ripple_pct = {result['ripple_pct']:.6g}")
    print(f"freq_tran_ghz = {f_tran / 1e9:.6g}")
    print(f"freq_first_ghz = {first / 1e9:.6g}")
    print(f"harmonic_shift_pct = {100 * shift:.6g}")
    print(f"freq_ghz = {f_model / 1e9:.6g}")
    print(f"freq_error_pct = {error:.6g}")
    print(f"pn_1m_dbc = {result['pn_dbc']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
