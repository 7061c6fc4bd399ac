import importlib.util
import pathlib

import pytest

PATH = pathlib.Path(__file__).parent.parent / "layout" / "merge_fingers.py"
spec = importlib.util.spec_from_file_location("merge_fingers", PATH)
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

# two fingers of one NMOS, the second flipped, a dummy, a PMOS and a wiring capacitor
NETLIST = """* vco_core, extracted by Magic
.subckt cell d g s b
X0 d g s b sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=4u l=0.13u pre_layout=0
X1 s g d b sg13_lv_nmos ad=3p pd=8u as=4p ps=10u
+ w=4u l=0.13u pre_layout=0
X2 b b b b sg13_lv_nmos ad=5p pd=20u as=6p ps=30u w=4u l=0.13u pre_layout=0
X3 d g s b sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=5u l=0.13u pre_layout=0
Cw0 d g 2.5e-15
.ends
"""


def merged():
    text, fingers, devices = merge_fingers.merge(NETLIST)
    lines = {line.split()[0]: line for line in text.splitlines() if line[:1] in "XC"}
    return lines, fingers, devices


def test_fingers_on_the_same_nets_add_up_whatever_their_orientation():
    lines, fingers, devices = merged()
    assert (fingers, devices) == (4, 3)
    fields = dict(field.split("=") for field in lines["X0"].split() if "=" in field)
    assert lines["X0"].split()[1:6] == ["d", "g", "s", "b", "sg13_lv_nmos"]
    assert fields["w"] == "8u" and fields["ng"] == "2"
    # d collects ad of X0 and as of X1, s the other two
    assert fields["ad"] == "5p" and fields["as"] == "5p"
    assert fields["pd"] == "14u" and fields["ps"] == "14u"
    assert "X1" not in lines


def test_a_pmos_and_a_dummy_stay_apart_and_capacitors_are_kept():
    lines, _, _ = merged()
    assert "sg13_lv_pmos w=5u" in lines["X3"]
    dummy = dict(field.split("=") for field in lines["X2"].split() if "=" in field)
    assert dummy["ad"] == "11p" and dummy["as"] == "0p"
    assert lines["Cw0"] == "Cw0 d g 2.5e-15"


def test_a_finger_without_its_areas_or_with_a_garbled_value_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(NETLIST.replace(" as=2p", ""))
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(NETLIST.replace("w=4u l=0.13u pre_layout=0\nX2", "w=4x l=0.13u pre_layout=0\nX2"))


def test_a_missing_file_fails(tmp_path):
    assert merge_fingers.main(["merge_fingers.py", str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
