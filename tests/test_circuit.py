import pathlib

import pytest

from vco24 import circuit
from vco24.measure import MeasureError

ROOT = pathlib.Path(__file__).parent.parent
CORE = (ROOT / "ip" / "vco_core.spice").read_text()
VCO = (ROOT / "ip" / "vco.spice").read_text()


def caps_between_gates(text):
    return [line for line in circuit.logical_lines(text) if circuit.is_divider_cap(line)]


def test_the_core_has_two_cg_instances():
    assert len(caps_between_gates(CORE)) == 2


def test_the_plain_core_loses_exactly_the_cg_instances():
    full = circuit.logical_lines(circuit.schematic_core(CORE, "core_a", divider=True))
    plain = circuit.logical_lines(circuit.schematic_core(CORE, "core_b", divider=False))
    assert full[0] == ".subckt core_a ts tp tn vbp vss"
    assert plain[0] == ".subckt core_b ts tp tn vbp vss"
    assert len(full) - len(plain) == 2
    assert caps_between_gates("\n".join(plain)) == []
    assert all(" gp gn " not in line and " gn gp " not in line for line in plain)
    assert any(" dn gp cap_cmim" in line for line in plain), "Cb must stay as the DC block"


def test_cg_is_taken_out_by_name_wherever_it_is_connected():
    slipped = CORE.replace("xcg1 gp gn cap_cmim", "xcg1 gp vss cap_cmim").replace("xcg2 gn gp cap_cmim", "xcg2 gn vss cap_cmim")
    assert slipped != CORE
    plain = circuit.schematic_core(slipped, "core_b", divider=False)
    assert "xcg" not in plain and " gp vss cap_cmim" not in plain


def test_a_core_without_two_cg_instances_fails():
    with pytest.raises(MeasureError):
        circuit.schematic_core(CORE.replace("xcg2 ", "xcq2 "), "core_b", divider=False)


def test_a_core_with_other_ports_fails():
    with pytest.raises(MeasureError):
        circuit.schematic_core(CORE.replace(".subckt vco_core ts tp tn vbp vss", ".subckt vco_core tp tn ts vbp vss"), "x")


def test_a_missing_subcircuit_fails():
    with pytest.raises(MeasureError):
        circuit.subckt(CORE, "vco_tail")


def test_noisy_devices_are_the_mos_and_resistors():
    names = [name for name, _, _, _ in circuit.noisy_devices(circuit.schematic_core(CORE, "core"))]
    assert sorted(names) == ["xmn1", "xmn2", "xmp1", "xmp2", "xrb1", "xrb2", "xrdc1", "xrdc2"]


def test_noise_flows_drain_to_source_and_end_to_end():
    devices = {name: (nodes, cell) for name, nodes, cell, _ in circuit.noisy_devices(CORE)}
    assert circuit.noise_ends(*devices["xmn1"]) == ("dp", "vss")
    assert circuit.noise_ends(*devices["xmp2"]) == ("dn", "ts")
    assert circuit.noise_ends(*devices["xrdc1"]) == ("dp", "tp")
    assert circuit.noise_ends(*devices["xrb2"]) == ("gn", "vbp")


def test_top_level_moves_the_core_to_its_own_nets():
    lines = circuit.top_level(VCO, "core_sch", "dc 0.01").splitlines()
    core = [line for line in lines if line.startswith("xcore")]
    assert core == ["xcore ts_core tp tn vbp_core vss core_sch"]
    assert "vsense_ts ts ts_core 0" in lines
    assert "vstep_vbp vbp_core vbp dc 0.01" in lines
    assert not any(line.startswith(".subckt") or line.startswith(".ends") for line in lines)


def test_altermod_lines_name_every_svaricap():
    text = (ROOT / "ip" / "vco_varactor.spice").read_text()
    lines = circuit.varicap_altermods(text, "xdut.xvar").splitlines()
    assert lines == [f"altermod xdut.xvar.xv{k}:dsubw tlevc=1" for k in (1, 2, 3)]


def test_leaf_includes_skip_what_the_netlist_defines(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vco_tail a b\n.ends\n.SUBCKT vco_bank a b\n.ends\n")
    lines = circuit.leaf_includes(str(netlist), "/project").splitlines()
    assert lines == [f".include /project/ip/{leaf}.spice" for leaf in ("vco_core", "vco_varactor", "vco_buffer")]
