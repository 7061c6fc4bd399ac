import math

import numpy as np
import pytest

from vco24 import isf, measure, quad_model

NS = 1e-9
PHASES = 2 * math.pi * np.arange(16) / 16
AT = np.array([0.3, 1.7, 4.0])


def table():
    return {node: (PHASES, np.sin(PHASES) + index) for index, node in enumerate(quad_model.KICKED)}


# a net of core B, or a coupling net, is its kicked image a quarter period later

@pytest.mark.parametrize("net, node, quarters", [
    ("tpa", "tp", 0), ("tpb", "tp", 1), ("tna", "tp", 2), ("tnb", "tp", 3),
    ("xcorea.dn", "dp", 2), ("xcoreb.dp", "dp", 1), ("xcoreb.gn", "gp", 3), ("ts_core_b", "ts", 1),
    ("xq.gpb", "gpa", 1), ("xq.gna", "gpa", 2), ("xq.gnb", "gpa", 3), ("xq.sc", "sa", 1), ("xq.sd", "sa", 3)])
def test_sensitivity_of_a_net_is_its_image_later(net, node, quarters):
    expected = np.sin(AT - quarters * math.pi / 2) + quad_model.KICKED.index(node)
    assert quad_model.sensitivity_at(table(), AT, net) == pytest.approx(expected, abs=0.02)


def test_core_b_lags_not_leads():
    # a quarter period later, not earlier: sin(phi - pi/2) is -cos(phi)
    assert quad_model.sensitivity_at(table(), np.array([0.0]), "tpb")[0] == pytest.approx(-1 + 2, abs=0.02)


def test_quiet_nets_and_unknown_nets():
    assert np.all(quad_model.sensitivity_at(table(), AT, "vbp_core_b") == 0)
    assert np.all(quad_model.sensitivity_at(table(), AT, "vss") == 0)
    for net in ("xq.se", "xcorea.np", "tpc", "ts_core_c"):
        with pytest.raises(measure.MeasureError):
            quad_model.sensitivity_at(table(), AT, net)


def test_a_node_that_was_not_kicked_fails():
    partial = {node: values for node, values in table().items() if node != "sa"}
    with pytest.raises(measure.MeasureError):
        quad_model.sensitivity_at(partial, AT, "xq.sb")


# recovery of B's lag after a kick on A

def kicked_pair(tau, frequency=2.5e9, stop=40 * NS, kick=10 * NS, ring=None):
    time = np.arange(0, stop, 1e-12)
    first = np.sin(2 * math.pi * frequency * time)
    after = np.clip(time - kick, 0, None)
    dip = np.where(time < kick, 0.0, math.radians(10) * np.exp(-after / tau))
    if ring:
        dip *= np.cos(2 * math.pi * after / ring)
    second = np.sin(2 * math.pi * frequency * time - math.pi / 2 + dip)
    return time, first, second


@pytest.mark.parametrize("tau", [2 * NS, 4 * NS])
def test_lag_recovery_of_a_decaying_step(tau):
    # 10 degrees decaying to a tenth takes tau ln 10, read at the middles of whole periods
    time, first, second = kicked_pair(tau)
    recovery = quad_model.lag_recovery(time, first, second, 10 * NS, 39 * NS, 0.4 * NS)
    assert recovery == pytest.approx(tau * math.log(10), abs=0.8 * NS)


def test_lag_recovery_waits_for_the_ringing_to_die():
    # the lag first returns to 90 degrees 1.25 ns after the kick, but its envelope needs tau ln 10
    time, first, second = kicked_pair(4 * NS, ring=5 * NS)
    recovery = quad_model.lag_recovery(time, first, second, 10 * NS, 39 * NS, 0.4 * NS)
    assert 7 * NS < recovery < 9.6 * NS


def test_lag_recovery_fails_without_recovery():
    time, first, second = kicked_pair(200 * NS)
    with pytest.raises(measure.MeasureError):
        quad_model.lag_recovery(time, first, second, 10 * NS, 39 * NS, 0.4 * NS)


def test_lag_recovery_needs_periods_before_the_kick():
    time, first, second = kicked_pair(2 * NS, kick=2 * NS)
    with pytest.raises(measure.MeasureError):
        quad_model.lag_recovery(time, first, second, 2 * NS, 39 * NS, 0.4 * NS)


# the pair's netlist

QUAD = """.subckt vco_quad vdd vss irefa irefb en vtune b0 b1 b2 opa ona opb onb
xtaila vdd irefa en tsa vbpa vss vco_tail
xcorea tsa tpa tna vbpa vss vco_core
xcoreb tsb tpb tnb vbpb vss vco_core
.ends vco_quad
"""


def test_pair_top_steps_only_core_a():
    lines = quad_model.pair_top(QUAD, "pwl(0 0 1n 0.01)").splitlines()
    assert "xcorea ts_core_a tpa tna vbp_core_a vss vco_core" in lines
    assert "vsense_tsa tsa ts_core_a 0" in lines
    assert "vstep_vbpa vbp_core_a vbpa pwl(0 0 1n 0.01)" in lines
    assert "vstep_vbpb vbp_core_b vbpb dc 0" in lines


def test_pair_top_needs_both_cores():
    with pytest.raises(measure.MeasureError):
        quad_model.pair_top(QUAD.replace("xcoreb tsb tpb tnb vbpb vss vco_core\n", ""))
    with pytest.raises(measure.MeasureError):
        quad_model.pair_top(QUAD.replace("xcoreb", "xcorec"))


def test_devices_of_an_instance_and_their_groups():
    text = """.subckt vco_qcouple tpa tna tpb tnb vbn vss
xmca tpa gpa vss vss sg13_lv_nmos w=48u l=0.13u
xrba gpa vbn vss rppd w=0.5u l=38u b=0
xcsa sa gpa cap_cmim w=18u l=18u
.ends vco_qcouple
"""
    ports = {net: net for net in ("tpa", "tna", "tpb", "tnb", "vbn", "vss")}
    devices = quad_model.instance_devices(text, "vco_qcouple", "xq", ports, "q")
    assert [(name, nodes) for name, nodes, _, _ in devices] == [
        ("xmca_q", ["tpa", "xq.gpa", "vss", "vss"]), ("xrba_q", ["xq.gpa", "vbn", "vss"])]
    groups = quad_model.membership(devices + [("xmn1_a", ["xcorea.dp"], "sg13_lv_nmos", "")])
    assert groups["xmca_q"] == "coupling" and groups["xmn1_a"] == "core"
    assert groups["coil_b"] == "tank" and groups["tail_a"] == "bias"
    with pytest.raises(measure.MeasureError):
        quad_model.instance_devices(text, "vco_qcouple", "xq", {**ports, "extra": "extra"}, "q")


def test_core_b_kicks_give_a_quarter_period_earlier():
    measured = {"dp": (np.array([0.0, math.pi / 2, 3.0]), np.array([1.0, 2.0, 3.0]))}
    phases, values = quad_model.as_core_a(measured, "b")["dp"]
    assert phases == pytest.approx([3 * math.pi / 2, 0.0, 3.0 - math.pi / 2])
    assert values.tolist() == [1.0, 2.0, 3.0]
    assert quad_model.as_core_a(measured, "a") is measured


def test_kick_side_from_the_environment(monkeypatch):
    monkeypatch.delenv("QUAD_KICK_SIDE", raising=False)
    assert quad_model.kick_side() == "a"
    monkeypatch.setenv("QUAD_KICK_SIDE", "b")
    assert quad_model.kick_side() == "b"
    monkeypatch.setenv("QUAD_KICK_SIDE", "c")
    with pytest.raises(measure.MeasureError):
        quad_model.kick_side()


# agreement of a kick on core A and on core B

def record(core, scale=1.0, shift=0.0, pn=-116.0):
    phases = 2 * math.pi * (np.arange(8) + 0.3) / 8
    return {"kicked_core": core, "pn_1m_dbc": pn,
            "isf": {node: [list(phases), list(scale * np.sin(phases - shift) + 2)] for node in quad_model.KICKED}}


def test_agreement_of_equal_and_of_doubled_records():
    nodes, difference = quad_model.agreement(record("a"), record("b", pn=-115.0))
    assert all(error == pytest.approx(0, abs=0.03) for error in nodes.values())
    assert difference == pytest.approx(1.0)
    # doubled: the rms of sin + 2 is 2.12 and that of the difference, sin, is 0.71
    nodes, _ = quad_model.agreement(record("a"), record("b", scale=2.0))
    assert nodes["tp"] == pytest.approx(math.sqrt(0.5) / math.sqrt(4.5), rel=0.05)


def test_agreement_sees_a_quarter_period_slip():
    nodes, _ = quad_model.agreement(record("a"), record("b", shift=math.pi / 2))
    assert nodes["dp"] > 0.3


def test_comparison_needs_a_then_b(tmp_path, capsys):
    import json
    paths = []
    for name, content in (("a.json", record("a")), ("b.json", record("b")), ("garbled.json", None)):
        path = tmp_path / name
        path.write_text(json.dumps(content) if content else "{not json")
        paths.append(str(path))
    assert quad_model.compare(paths[:2]) == 0
    assert "pn_difference_db = 0" in capsys.readouterr().out
    assert quad_model.compare([paths[1], paths[0]]) == 1
    assert quad_model.compare([paths[0], paths[2]]) == 1
    assert quad_model.compare([paths[0], str(tmp_path / "missing.json")]) == 1


# the slow nodes' cycle mean from a DC step

def chirp(frequencies, creep=0.0, stop=60 * NS):
    """A sine whose frequency is frequencies[k] in the k-th 20 ns, plus a linear creep in Hz/s."""
    time = np.arange(0, stop, 1e-12)
    frequency = np.array(frequencies)[np.minimum((time / (20 * NS)).astype(int), len(frequencies) - 1)]
    frequency = frequency + creep * time
    return time, np.sin(2 * math.pi * np.cumsum(frequency) * 1e-12)


def test_window_frequency_of_a_known_sine():
    time, tank = chirp([2.4e9, 2.5e9, 2.4e9])
    assert isf.window_frequency(time, tank, (22, 38), "quad") == pytest.approx(2.5e9, rel=1e-5)
    with pytest.raises(measure.MeasureError):
        isf.window_frequency(time, tank, (22, 23), "quad")


@pytest.mark.parametrize("rise", [1e6, -3e6])
def test_step_sensitivity_takes_out_a_linear_creep(rise):
    # 2 uA raising the frequency by 1 MHz is 2 pi 1e6 / 2e-6 rad/C, whatever the creep
    windows = ((2, 18), (22, 38), (42, 58))
    time, tank = chirp([2.4e9, 2.4e9 + rise, 2.4e9], creep=2e6 / (60 * NS))
    expected = 2 * math.pi * rise / 2e-6
    assert quad_model.step_sensitivity(time, tank, windows, 2e-6) == pytest.approx(expected, rel=0.01)


def test_slow_means_replace_only_the_mean():
    phases = 2 * math.pi * np.arange(4) / 4
    sensitivity = {"gpa": (phases, np.array([1.0, 2.0, 3.0, 2.0])), "dp": (phases, np.ones(4))}
    result = quad_model.with_slow_means(sensitivity, {"gpa": 10.0, "vbn": -3.0})
    assert result["gpa"][1].tolist() == [9.0, 10.0, 11.0, 10.0]
    assert result["dp"][1].tolist() == [1.0, 1.0, 1.0, 1.0]
    # vbn, stepped but not kicked, holds its step's value at dp's phases, on every net's image
    assert result["vbn"][1].tolist() == [-3.0] * 4
    assert quad_model.sensitivity_at(result, AT, "vbn") == pytest.approx([-3.0] * 3)


def test_plan_kicks_puts_the_slow_nodes_last():
    period = 1 / 2.5e9
    figures = {"f0": 2.5e9, "f_settled": 2.5e9, "recovery": 2e-9, "crossing": np.arange(400) * period,
               "capacitance": {node: 1e-12 for node in quad_model.KICKED},
               "swing": {node: 1.0 for node in quad_model.KICKED}}
    plan, spacing, stop = quad_model.plan_kicks(figures)
    nodes = [node for node, _, _ in plan]
    times = np.array([t for _, t, _ in plan])
    assert nodes[:quad_model.PHASES] == ["ts"] * quad_model.PHASES
    assert set(nodes[-2 * quad_model.SLOW_PHASES:]) == set(quad_model.SLOW)
    assert nodes.count("gpa") == quad_model.SLOW_PHASES and nodes.count("dp") == quad_model.PHASES
    assert np.all(np.diff(times) > spacing - period)
    assert stop == pytest.approx(times[-1] + spacing)
    # the slow nodes' kicks step through a quarter period each
    gpa = times[[i for i, node in enumerate(nodes) if node == "gpa"]]
    assert np.mod(gpa / period, 1) == pytest.approx([0, 0.25, 0.5, 0.75], abs=1e-6)


def test_least_recovery_widens_the_spacing(monkeypatch):
    period = 1 / 2.5e9
    figures = {"f0": 2.5e9, "f_settled": 2.5e9, "recovery": 2e-9, "crossing": np.arange(400) * period,
               "capacitance": {node: 1e-12 for node in quad_model.KICKED},
               "swing": {node: 1.0 for node in quad_model.KICKED}}
    _, spacing, _ = quad_model.plan_kicks(figures)
    monkeypatch.setattr(quad_model, "RECOVERY_NS", 10.0)
    _, wider, _ = quad_model.plan_kicks(figures)
    # whole periods of the recovery, plus the measuring window and one period
    assert spacing == pytest.approx(10 * period)
    assert wider == pytest.approx(30 * period)


class DeckSetup:
    """A stand-in for PairSetup that returns the parts of the deck it is given."""

    def deck(self, title, extra, control, vbp):
        return "\n".join([title, extra, control, vbp])


def test_the_pilot_copy_is_the_whole_pilot_stopped_after_its_kicks():
    whole_name, whole, _ = quad_model.pilot_deck(DeckSetup(), quad_model.PILOT["stop"])
    copy_name, copy, columns = quad_model.pilot_deck(DeckSetup(), quad_model.KICK_PILOT_NS)
    assert (whole_name, copy_name) == ("pilot_quad", "pilot_quad_kicks")
    assert "tran 2p 476n" in whole and "tran 2p 121n" in copy
    assert quad_model.KICK_PILOT_NS > quad_model.PILOT["settled"][1]
    assert copy.replace("tran 2p 121n", "tran 2p 476n").replace("pilot_quad_kicks", "pilot_quad") == whole
    assert columns[:2] == ["tp", "tn"] and columns[-2:] == ["tpb", "tnb"]


def kick_record(f0=2.4e9, capacitance=1e-13):
    return {"f0": f0, "f_settled": f0, "recovery": 5e-9, "lag_deg": 90.0, "capacitance": {"dp": capacitance}}


def test_whole_pilot_steps_need_the_copy_and_the_whole_pilot_alike(monkeypatch):
    monkeypatch.setattr(quad_model, "step_figures", lambda table: {"k_tail": 1.0})
    for copy, whole in ((kick_record(), kick_record()),):
        monkeypatch.setattr(quad_model, "kick_figures", lambda table: whole)
        assert quad_model.whole_pilot_steps(copy, None) == {"k_tail": 1.0}
    # a frequency or a capacitance that differs, either one the larger, fails
    for copy, whole in ((kick_record(2.4e9), kick_record(2.41e9)), (kick_record(2.41e9), kick_record(2.4e9)),
                        (kick_record(capacitance=1e-13), kick_record(capacitance=2e-13)),
                        (kick_record(capacitance=2e-13), kick_record(capacitance=1e-13))):
        monkeypatch.setattr(quad_model, "kick_figures", lambda table, whole=whole: whole)
        with pytest.raises(measure.MeasureError):
            quad_model.whole_pilot_steps(copy, None)
