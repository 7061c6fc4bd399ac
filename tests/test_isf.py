import math
import pathlib
import re

import numpy as np
import pytest

from vco24 import isf, phasenoise
from vco24.measure import MeasureError

NS = 1e-9
F0 = 2.4e9
CAPACITANCE = {"tp": 6e-12, "dp": 1e-12, "gp": 0.5e-12, "ts": 4e-12}


def pilot_table(vbp_shift=5e6, tail_shift=2e6, tau=1 * NS, dp_sign=1.0):
    """A pilot run with known answers: frequency steps at the vbp and tail steps, a decaying
    amplitude after the tp kick, and a voltage step of q/C on each kicked node."""
    p = isf.PILOT
    time = np.arange(0, p["stop"] * NS, 1e-12)
    frequency = F0 + np.where(time >= p["vbp_step"] * NS, vbp_shift, 0.0) + np.where(time >= p["tail_step"] * NS, tail_shift, 0.0)
    phase = 2 * math.pi * np.concatenate([[0.0], np.cumsum(frequency[:-1] * np.diff(time))])
    kicked = time >= p["tp"] * NS
    amplitude = 0.7 * (1 + np.where(kicked, 0.02 * np.exp(-(time - p["tp"] * NS) / tau), 0.0))

    def step(node, sign=1.0):
        return np.where(time >= p[node] * NS, sign * isf.PILOT_CHARGE[node] / CAPACITANCE[node], 0.0)

    return {
        "time": time,
        "tp": 0.5 + 0.5 * amplitude * np.sin(phase) + step("tp"),
        "tn": 0.5 - 0.5 * amplitude * np.sin(phase),
        "dp": 0.4 + 0.3 * np.sin(phase - 0.2) + step("dp", dp_sign),
        "gp": 0.2 + 0.2 * np.sin(phase + 2.9) + step("gp"),
        "ts": 0.8 + 0.01 * np.sin(2 * phase) + step("ts"),
    }


def test_pilot_figures_of_a_known_run():
    figures = isf.pilot_figures(pilot_table(), "known")
    assert figures["f0"] == pytest.approx(F0, rel=1e-5)
    assert figures["k_vbp"] == pytest.approx(2 * math.pi * 5e6 / isf.VBP_STEP, rel=2e-2)
    assert figures["k_tail"] == pytest.approx(2 * math.pi * 2e6 / isf.TAIL_STEP, rel=2e-2)
    for node, value in CAPACITANCE.items():
        assert figures["capacitance"][node] == pytest.approx(value, rel=3e-2), node
    assert 1.8 * NS < figures["recovery"] < 3.2 * NS


def test_kick_figures_need_only_the_pilot_up_to_its_base_window():
    table = pilot_table()
    whole = isf.pilot_figures(table, "whole")
    keep = table["time"] <= isf.PILOT["base"][0] * NS
    cut = {name: values[keep] for name, values in table.items()}
    kick = isf.kick_figures(cut, "cut")
    assert kick["f0"] == whole["f0"] and kick["recovery"] == whole["recovery"]
    assert kick["capacitance"] == whole["capacitance"] and kick["swing"] == whole["swing"]
    assert "k_tail" not in kick and "k_vbp" not in kick
    # the steps lie beyond the cut, so the whole figures can't come from it
    with pytest.raises(MeasureError):
        isf.pilot_figures(cut, "cut")


def test_a_slower_recovery_is_measured_slower():
    fast = isf.pilot_figures(pilot_table(tau=1 * NS), "fast")["recovery"]
    slow = isf.pilot_figures(pilot_table(tau=2 * NS), "slow")["recovery"]
    assert slow == pytest.approx(2 * fast, rel=0.25)


def test_a_negative_sensitivity_keeps_its_sign():
    figures = isf.pilot_figures(pilot_table(vbp_shift=-5e6, tail_shift=-2e6), "negative")
    assert figures["k_vbp"] == pytest.approx(-2 * math.pi * 5e6 / isf.VBP_STEP, rel=2e-2)
    assert figures["k_tail"] == pytest.approx(-2 * math.pi * 2e6 / isf.TAIL_STEP, rel=2e-2)


def test_a_kick_that_moves_its_node_the_wrong_way_fails():
    with pytest.raises(MeasureError):
        isf.pilot_figures(pilot_table(dp_sign=-1.0), "wrong sign")


def test_an_amplitude_that_does_not_recover_fails():
    with pytest.raises(MeasureError):
        isf.pilot_figures(pilot_table(tau=40 * NS), "slow mode")


def test_a_dead_pilot_fails():
    table = pilot_table()
    table["tp"] = table["tn"] = np.full_like(table["time"], 0.5)
    with pytest.raises(MeasureError):
        isf.pilot_figures(table, "dead")


def test_kick_plan_spaces_the_kicks_by_the_recovery():
    figures = isf.pilot_figures(pilot_table(), "known")
    plan, spacing, stop = isf.kick_plan(figures)
    assert len(plan) == isf.PHASES * len(isf.KICKED)
    times = np.array([t for _, t, _ in plan])
    assert np.all(np.diff(times) > figures["recovery"] + isf.WINDOW_CYCLES / F0)
    assert times[0] >= isf.SETTLE_NS * NS and stop > times[-1]
    # one full turn of phase per node, 1 % of the node's charge swing each
    dp = [(t, q) for node, t, q in plan if node == "dp"]
    phases = [((t - figures["crossing"][0]) * F0) % 1 for t, _ in dp]
    assert np.allclose(np.diff(phases) % 1, 1 / isf.PHASES, atol=2e-3)
    expected = isf.KICK_FRACTION * figures["swing"]["dp"] * figures["capacitance"]["dp"]
    assert all(q == pytest.approx(expected) for _, q in dp)


def test_the_small_ts_kicks_come_first_in_a_stretch_of_their_own():
    plan, _, _ = isf.kick_plan(isf.pilot_figures(pilot_table(), "known"))
    nodes = [node for node, _, _ in plan]
    assert nodes[:isf.PHASES] == ["ts"] * isf.PHASES
    assert "ts" not in nodes[isf.PHASES:]
    assert nodes[isf.PHASES:isf.PHASES + 3] == ["dp", "gp", "tp"]


def test_noise_lines_of_a_sweep_echo_every_offset_and_the_white_point():
    lines = phasenoise.noise_lines("o", "o", (1e4, 1e7, 4), white_at=2.4e9)
    analyses = [line for line in lines if line.startswith("noise ")]
    assert analyses == ["noise v(o) vdum dec 4 10000 1e+07", "noise v(o) vdum lin 2 2.4e+09 2.4024e+09"]
    echoed = [line.split()[2] for line in lines if line.startswith("echo")]
    assert echoed == [f"o_{i}" for i in range(13)] + ["o_w"]


def test_noise_lines_of_one_offset_take_the_white_point_second():
    lines = phasenoise.noise_lines("o", "o", 1e6, white_at=2.4e9)
    assert lines[0] == "noise v(o) vdum lin 2 1e+06 2.4e+09"
    assert [line.split()[2] for line in lines if line.startswith("echo")] == ["o_0", "o_w"]


def test_offsets_of_a_sweep_and_of_one_offset():
    offsets = phasenoise.offsets_of((1e4, 1e7, 4))
    assert len(offsets) == 13
    assert offsets[0] == pytest.approx(1e4) and offsets[4] == pytest.approx(1e5) and offsets[-1] == pytest.approx(1e7)
    assert list(phasenoise.offsets_of(1e6)) == [1e6]


def test_a_core_with_coupled_nmos_gates_kicks_and_freezes_them():
    text = (pathlib.Path(__file__).parent / "cases" / "core_coupled_gates.spice").read_text()
    kicked, top = isf.core_nets(text)
    assert kicked == isf.KICKED + ("np",)
    assert top["np"] == "xcore.np" and top["nn"] == "xcore.nn"
    assert isf.MIRROR["np"] == "nn" and isf.MIRROR["nn"] == "np"


def test_a_core_with_direct_nmos_gates_keeps_the_plain_nets():
    text = (pathlib.Path(__file__).parent / "cases" / "core_coupled_gates.spice").read_text()
    lines = [line for line in text.splitlines() if not re.match(r"x(cn|md|rf)\d", line)]
    direct = re.sub(r"\bnn\b", "tp", re.sub(r"\bnp\b", "tn", "\n".join(lines)))
    kicked, top = isf.core_nets(direct)
    assert kicked == isf.KICKED and top == isf.TOP_NET


def test_a_core_with_one_coupled_gate_fails():
    text = (pathlib.Path(__file__).parent / "cases" / "core_coupled_gates.spice").read_text()
    with pytest.raises(MeasureError):
        isf.core_nets(re.sub(r"\bnn\b", "nx", text))


def test_a_net_with_no_kicked_node_or_mirror_has_no_sensitivity():
    at = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    sensitivity = {"dp": (at, np.sin(at))}
    assert isf.sensitivity_at(sensitivity, at, "dp") == pytest.approx(np.sin(at))
    assert isf.sensitivity_at(sensitivity, at, "dn") == pytest.approx(np.sin(at - math.pi), abs=0.05)
    assert not isf.sensitivity_at(sensitivity, at, "vbp").any()
    with pytest.raises(MeasureError):
        isf.sensitivity_at(sensitivity, at, "np")
