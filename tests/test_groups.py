import math

import pytest

from vco24 import divider, measure, noise, phasenoise
from vco24.measure import MeasureError

GROUPS = {"xmn1": "core", "xmp1": "core", "coil": "tank", "tail": "bias", "bias": "bias"}


def test_two_sources_of_a_group_add_white_and_flicker_apart():
    sums = noise.group_sums({"xmn1": (1.0, 2.0), "xmp1": (3.0, 5.0), "coil": (7.0, 0.0), "tail": (0.5, 0.0),
                             "bias": (0.25, 4.0)}, GROUPS)
    assert sums == {"core": (4.0, 7.0), "tank": (7.0, 0.0), "bias": (0.75, 4.0)}


def test_a_source_in_no_group_fails():
    with pytest.raises(MeasureError):
        noise.group_sums({"xmn1": (1.0, 0.0), "xvar": (1.0, 0.0)}, GROUPS)


@pytest.mark.parametrize("term", [(-1.0, 0.0), (1.0, float("nan")), (float("inf"), 0.0)])
def test_a_garbled_term_fails(term):
    with pytest.raises(MeasureError):
        noise.group_sums({"xmn1": term}, GROUPS)


def test_group_distance_is_signed_and_takes_both_parts():
    groups = {"core": (1.0, 1.0), "tank": (1.0, 0.0), "bias": (0.5, 0.5)}
    assert noise.group_distance_db(groups) == pytest.approx(10 * math.log10(2), rel=1e-12)
    swapped = {"core": (0.5, 0.5), "tank": (1.0, 0.0), "bias": (1.0, 1.0)}
    assert noise.group_distance_db(swapped) == pytest.approx(-10 * math.log10(2), rel=1e-12)


def test_group_distance_of_an_empty_group_fails():
    with pytest.raises(MeasureError):
        noise.group_distance_db({"core": (1.0, 0.0), "tank": (1.0, 0.0), "bias": (0.0, 0.0)})


def test_core_gain_is_positive_when_the_divider_lowers_the_core_term():
    with_cg = {"core": (1.0, 1.0), "tank": (1.0, 0.0), "bias": (1.0, 0.0)}
    without_cg = {"core": (2.0, 2.0), "tank": (1.0, 0.0), "bias": (4.0, 0.0)}
    assert divider.group_gain_db(with_cg, without_cg) == pytest.approx(10 * math.log10(2), rel=1e-12)
    assert divider.group_gain_db(without_cg, with_cg) == pytest.approx(-10 * math.log10(2), rel=1e-12)
    assert divider.group_gain_db(with_cg, without_cg, "bias") == pytest.approx(10 * math.log10(4), rel=1e-12)


def test_corner_of_a_known_curve_inside_the_sweep():
    offsets = [1e4 * 10 ** (i / 4) for i in range(13)]
    white = [1.0 / f ** 2 for f in offsets]
    flicker = [5e5 / f ** 3 for f in offsets]
    corner, extrapolated = noise.corner_offset(offsets, white, flicker)
    assert corner == pytest.approx(5e5, rel=1e-9)
    assert not extrapolated
    # the same in reverse order
    corner, _ = noise.corner_offset(offsets[::-1], white[::-1], flicker[::-1])
    assert corner == pytest.approx(5e5, rel=1e-9)


def test_corner_from_one_offset_is_extrapolated():
    corner, extrapolated = noise.corner_offset([1e6], [2.0], [1.0])
    assert corner == pytest.approx(5e5, rel=1e-12)
    assert extrapolated
    corner, extrapolated = noise.corner_offset([1e6, 1e7], [1.0, 1.0], [4.0, 2.0])
    assert corner == pytest.approx(2e7, rel=1e-12)
    assert extrapolated


def test_corner_of_a_curve_with_no_white_part_fails():
    with pytest.raises(MeasureError):
        noise.corner_offset([1e5, 1e6], [1.0, 0.0], [1.0, 1.0])


def test_flicker_split_by_source_names():
    white, flicker = noise.flicker_split({"frequency": 1e6, "onoise_spectrum": 5.0,
                                          "onoise_n.xm1.nsg13_lv_pmos_flicker": 3.0,
                                          "onoise_n.xm1.nsg13_lv_pmos_idid": 4.0})
    assert (white, flicker) == pytest.approx((16.0, 9.0))
    white, flicker = noise.flicker_split({"onoise_spectrum": 10.0, "onoise_n.xr.nr1_body 1/f noise": 8.0,
                                          "onoise_n.xm1.nsg13_lv_pmos_idid": 6.0})
    assert (white, flicker) == pytest.approx((36.0, 64.0))


def test_flicker_split_without_a_total_or_above_it_fails():
    with pytest.raises(MeasureError):
        noise.flicker_split({"onoise_n.xm1.nsg13_lv_pmos_flicker": 3.0})
    with pytest.raises(MeasureError):
        noise.flicker_split({"onoise_spectrum": 1.0, "onoise_n.xm1.nsg13_lv_pmos_flicker": 3.0})


# Noise raw files in ngspice's ASCII form, two points of known densities, written for each test

RAW_HEADER = """Title: * VCO24 frozen noise
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 6
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
"""
RAW_NAMES = """\t1\tinoise_spectrum\tvoltage-density
\t2\tonoise_n.xm1.nsg13_lv_pmos_flicker\tvoltage-density
\t3\tonoise_n.xm1.nsg13_lv_pmos_idid\tvoltage-density
\t4\tonoise_n.xr.nr1_body 1/f noise\tvoltage-density
\t5\tonoise_spectrum\tvoltage-density
Values:
"""
RAW_VALUES = """ 0\t1.000000000000000e+06
\t1.0e+00
\t3.0e+00
\t{third}
\t0.0e+00
\t5.0e+00

 1\t1.001000000000000e+06
\t1.0e+00
\t0.0e+00
\t6.0e+00
\t8.0e+00
\t1.0e+01
"""
RAW_CASES = {
    "bias.raw": RAW_HEADER + RAW_NAMES + RAW_VALUES.format(third="4.0e+00"),
    "cut.raw": RAW_HEADER,
    "garbled.raw": RAW_HEADER + RAW_NAMES + RAW_VALUES.format(third="four"),
}


@pytest.fixture
def raw(tmp_path):
    """Path of a named noise raw case in a fresh folder; an unknown name gives a missing file."""
    def write(name):
        path = tmp_path / name
        if name in RAW_CASES:
            path.write_text(RAW_CASES[name])
        return str(path)
    return write


def test_read_noise_raw_keeps_names_with_spaces(raw):
    vectors = measure.read_noise_raw(raw("bias.raw"))
    assert list(vectors["frequency"]) == [1e6, 1.001e6]
    assert list(vectors["onoise_n.xr.nr1_body 1/f noise"]) == [0.0, 8.0]
    assert list(vectors["onoise_spectrum"]) == [5.0, 10.0]


@pytest.mark.parametrize("name", ["cut.raw", "garbled.raw", "missing.raw"])
def test_a_cut_garbled_or_missing_raw_file_fails(raw, name):
    with pytest.raises(MeasureError):
        measure.read_noise_raw(raw(name))


def test_bias_terms_at_each_offset(raw):
    terms = phasenoise.bias_terms(raw("bias.raw"), [1e6, 1.001e6])
    assert terms[0] == pytest.approx((16.0, 9.0))
    assert terms[1] == pytest.approx((36.0, 64.0))
    with pytest.raises(MeasureError):
        phasenoise.bias_terms(raw("bias.raw"), [2e6])


def test_membership_puts_every_core_device_in_the_core_group():
    devices = [("xmn1", ["dp", "tn", "vss", "vss"], "sg13_lv_nmos", ""), ("xrb1", ["gp", "vbp", "vss"], "rppd", "")]
    groups = phasenoise.membership(devices)
    assert groups == {"xmn1": "core", "xrb1": "core", "coil": "tank", "tail": "bias", "bias": "bias"}


def test_group_lines_leave_out_an_empty_part():
    lines = phasenoise.group_lines({"core": (2.0, 0.0), "tank": (1.0, 1.0), "bias": (0.0, 1.0)}, 1e6)
    names = [line.split(" = ")[0] for line in lines]
    assert names == ["core_dbc", "core_white_dbc", "tank_dbc", "tank_white_dbc", "tank_flicker_dbc",
                     "bias_dbc", "bias_flicker_dbc"]
    values = dict(line.split(" = ") for line in lines)
    assert float(values["core_dbc"]) - float(values["bias_dbc"]) == pytest.approx(10 * math.log10(2), abs=2e-3)
