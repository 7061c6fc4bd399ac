"""core_ac bench of VCO24: alpha, drain-pair admittance and NMOS regions of the schematic core.

The core is built from ip/vco_core.spice under a name of its own, with and without Cg, so its
figures are schematic whatever the configuration draws.
"""

import os
import sys

from vco24 import measure, post
from vco24.bench import Setup, run, signoff_environment, vco_deck

NS = 1e-9


def admittance(setup, divider):
    """Operating point, least drain-pair conductance from 1 MHz to 1 GHz, and alpha at 2.44 GHz."""
    tag = "with" if divider else "without"
    name, text = setup.core(divider)
    control = "\n".join([
        "op",
        "let itail = i(vsense_ts)",
        "let gmp = @n.xcore.xmp1.nsg13_lv_pmos[gm]",
        "let gmn = @n.xcore.xmn1.nsg13_lv_nmos[gm]",
        *[f"echo \"value {label} $&{vector}\"" for label, vector in
          (("itail", "itail"), ("gmp", "gmp"), ("gmn", "gmn"))],
        "let vts = v(ts_core)", "let vvbp = v(vbp_core)", "let vtank = v(tp)",
        *[f"echo \"value {label} $&{label}\"" for label in ("vts", "vvbp", "vtank")],
        "ac dec 40 1meg 1g",
        "let g = real(1 / (v(xcore.dp) - v(xcore.dn)))",
        "let gmin = vecmin(g)",
        "echo \"value gmin $&gmin\"",
        "ac lin 1 2.44g 2.44g",
        "let a = mag(v(xcore.gp) / v(xcore.dn))",
        "echo \"value alpha $&a\"",
    ])
    return run(setup, f"core_ac_{tag}", vco_deck(setup, name, text, f"core_ac bench, {tag} Cg", "idrive xcore.dn xcore.dp dc 0 ac 1", control))


def triode(setup):
    """Least Vdsat - Vds of either NMOS at the crossing that its drain is heading into."""
    name, text = setup.core(True)
    vdss = " ".join(f"@n.xcore.{device}.nsg13_lv_nmos[vdss]" for device in ("xmn1", "xmn2"))
    control = "\n".join([
        f"save v(tp) v(tn) v(xcore.dp) v(xcore.dn) {vdss}",
        "tran 2p 45n",
        f"wrdata core_triode.txt v(tp) v(tn) v(xcore.dp) v(xcore.dn) {vdss}",
    ])
    run(setup, "core_triode", vco_deck(setup, name, text, "core_ac bench, NMOS regions", "", control))
    table = measure.read_table(os.path.join(setup.workdir, "core_triode.txt"), ["tp", "tn", "dp", "dn", "vdsat_mn1", "vdsat_mn2"])
    return post.triode_depth(table, 30 * NS, table["time"][-1])


def main():
    environment = signoff_environment("core_ac")
    if environment is None:
        return 2
    vdd, header, netlist, workdir = environment
    try:
        setup = Setup(os.getcwd(), workdir, header, netlist, vdd)
        with_cg, without_cg = admittance(setup, True), admittance(setup, False)
        depth = triode(setup)
        figures = {
            "alpha": with_cg["alpha"],
            "alpha_nodiv": without_cg["alpha"],
            "g_lf_min_ms": with_cg["gmin"] * 1e3,
            "g_lf_min_nodiv_ms": without_cg["gmin"] * 1e3,
            "itail_ma": with_cg["itail"] * 1e3,
            "itail_nodiv_ma": without_cg["itail"] * 1e3,
            "gmp_ms": with_cg["gmp"] * 1e3,
            "gmn_ms": with_cg["gmn"] * 1e3,
            "rdc_limit_nodiv_ohm": 1 / (without_cg["alpha"] * without_cg["gmp"]),
            "ts_v": with_cg["vts"],
            "vbp_v": with_cg["vvbp"],
            "tank_cm_v": with_cg["vtank"],
            "nmos_triode_depth_mv": depth * 1e3,
        }
    except (OSError, measure.MeasureError) as error:
        print(f"core_ac: measurement failed: {error}", file=sys.stderr)
        return 1
    print("schematic core built from ip/vco_core.spice")
    post.emit(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
