"""The quadrature benches' figures from synthetic runs with known answers."""

import math

import numpy as np
import pytest

from vco24 import measure, post

NS = 1e-9


def pair_table(frequency=2.44e9, lag=90.0, swing_a=1.2, swing_b=1.2, stop=90 * NS, grow=None,
               current=7e-3, outputs=(1.2, 1.2, 1.2, 1.2), turn=None):
    """Two tank sines, B lagging A by lag degrees, with optional growth from 5 ns and a turn of the
    lag from -lag to lag at time turn."""
    time = np.arange(0, stop, 1e-12)
    phase = 2 * math.pi * frequency * time
    envelope = np.ones_like(time) if grow is None else np.clip((time - 5 * NS) / grow, 0, 1)
    shift = np.full_like(time, math.radians(lag))
    if turn is not None:
        shift = np.where(time < turn, -shift, shift)
    a = 0.5 * swing_a * envelope * np.sin(phase)
    b = 0.5 * swing_b * envelope * np.sin(phase - shift)
    table = {"time": time, "tpa": 0.5 + 0.5 * a, "tna": 0.5 - 0.5 * a, "tpb": 0.5 + 0.5 * b, "tnb": 0.5 - 0.5 * b,
             "isupply": np.full_like(time, current)}
    for name, swing in zip(("opa", "ona", "opb", "onb"), outputs):
        table[name] = 0.6 + 0.5 * swing * np.sign(np.sin(phase))
    return table


def test_quad_osc_figures_of_a_known_run():
    figures, failures = post.quad_osc_figures(pair_table(lag=88.0, swing_b=1.0), vdd=1.2)
    assert failures == []
    assert figures["fosc_ghz"] == pytest.approx(2.44, rel=1e-6)
    assert figures["swing_a_vpp"] == pytest.approx(1.2, rel=1e-4)
    assert figures["swing_b_vpp"] == pytest.approx(1.0, rel=1e-4)
    assert figures["power_mw"] == pytest.approx(8.4, rel=1e-9)
    assert figures["b_lag_deg"] == pytest.approx(88.0, abs=0.05)
    assert figures["quad_error_deg"] == pytest.approx(2.0, abs=0.05)


def test_quad_osc_of_the_wrong_sense_reads_a_lead():
    figures, _ = post.quad_osc_figures(pair_table(lag=-90.0), vdd=1.2)
    assert figures["b_lag_deg"] == pytest.approx(-90.0, abs=0.05)
    assert figures["quad_error_deg"] == pytest.approx(180.0, abs=0.05)


@pytest.mark.parametrize("outputs", [(1.2, 0.9, 1.2, 1.2), (1.2, 1.2, 1.2, 0.9), (0.9, 1.2, 1.2, 1.2)])
def test_quad_output_swing_is_the_worst_of_the_four(outputs):
    figures, _ = post.quad_osc_figures(pair_table(outputs=outputs), vdd=1.2)
    assert figures["out_swing_pct"] == pytest.approx(75.0, rel=1e-9)


def test_quad_osc_of_a_dead_core_b_names_its_failure():
    table = pair_table()
    for name in ("tpb", "tnb"):
        table[name] = np.full_like(table["time"], 0.5)
    figures, failures = post.quad_osc_figures(table, vdd=1.2)
    assert "b_lag_deg" not in figures and "quad_error_deg" not in figures
    assert any(failure.startswith("b_lag_deg") for failure in failures)
    assert figures["power_mw"] == pytest.approx(8.4, rel=1e-9)


def test_quad_edges_of_two_known_runs():
    figures, failures = post.quad_edge_figures(pair_table(frequency=2.38e9), pair_table(frequency=2.50e9, lag=85.0))
    assert failures == []
    assert figures["f_low_ghz"] == pytest.approx(2.38, rel=1e-6)
    assert figures["f_high_ghz"] == pytest.approx(2.50, rel=1e-6)
    assert figures["b_lag_low_deg"] == pytest.approx(90.0, abs=0.05)
    assert figures["b_lag_high_deg"] == pytest.approx(85.0, abs=0.05)


def test_quad_startup_of_known_runs():
    figures, failures = post.quad_startup_figures(pair_table(stop=100 * NS, grow=20 * NS, lag=85.0))
    assert failures == []
    # a linear envelope from 5 ns reaches 90 % after 18 ns
    assert figures["t90_ns"] == pytest.approx(18.0, abs=0.5)
    assert figures["b_lag_deg"] == pytest.approx(85.0, abs=0.05)


@pytest.mark.parametrize("turn, early, late", [(40 * NS, -90.0, 90.0), (None, 90.0, 90.0), (200 * NS, -90.0, -90.0)])
def test_quad_kick_reads_the_sense_before_and_after_the_turn(turn, early, late):
    figures, failures = post.quad_kick_figures(pair_table(stop=100 * NS, turn=turn))
    assert failures == []
    assert figures["kick_early_lag_deg"] == pytest.approx(early, abs=0.05)
    assert figures["kick_lag_deg"] == pytest.approx(late, abs=0.05)


@pytest.mark.parametrize("grow_a, grow_b", [(20 * NS, 30 * NS), (30 * NS, 20 * NS)])
def test_quad_startup_t90_is_the_later_core_in_either_order(grow_a, grow_b):
    noise = pair_table(stop=100 * NS, grow=20 * NS)
    time = noise["time"]
    for core, grow in (("a", grow_a), ("b", grow_b)):
        envelope = np.clip((time - 5 * NS) / grow, 0, 1)
        phase = 2 * math.pi * 2.44e9 * time - (0 if core == "a" else math.pi / 2)
        noise[f"tp{core}"] = 0.5 + 0.3 * envelope * np.sin(phase)
        noise[f"tn{core}"] = 0.5 - 0.3 * envelope * np.sin(phase)
    figures, _ = post.quad_startup_figures(noise)
    assert figures["t90_ns"] == pytest.approx(27.0, abs=0.5)


def test_quad_startup_of_a_pair_that_never_starts_has_no_t90():
    noise = pair_table(stop=100 * NS, swing_a=0.3, swing_b=0.3)
    figures, failures = post.quad_startup_figures(noise)
    assert "t90_ns" not in figures
    assert any(failure.startswith("t90_ns") for failure in failures)


@pytest.mark.parametrize("bench, files", [("quad_osc", ["quad_osc"]), ("quad_edges", ["quad_low", "quad_high"]),
                                          ("quad_startup", ["quad_noise"]), ("quad_kick", ["quad_kick"])])
def test_quad_main_fails_on_a_missing_or_garbled_file(tmp_path, capsys, bench, files):
    assert post.main([bench, "--dir", str(tmp_path), "--vdd", "1.2"]) == 1
    for name in files:
        (tmp_path / f"{name}.txt").write_text("0 0.5 0 0.5\n1e-12 nan 1e-12 0.5\n")
    assert post.main([bench, "--dir", str(tmp_path), "--vdd", "1.2"]) == 1
    assert "measurement failed" in capsys.readouterr().err


def test_quad_main_prints_the_figures_of_a_known_file(tmp_path, capsys):
    table = pair_table(lag=80.0)
    names = ["tpa", "tna", "tpb", "tnb", "opa", "ona", "opb", "onb", "isupply"]
    columns = []
    for name in names:
        columns += [table["time"], table[name]]
    np.savetxt(tmp_path / "quad_osc.txt", np.column_stack(columns)[::5])
    assert post.main(["quad_osc", "--dir", str(tmp_path), "--vdd", "1.2"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["b_lag_deg"]) == pytest.approx(80.0, abs=0.1)
    assert float(printed["quad_error_deg"]) == pytest.approx(10.0, abs=0.1)


@pytest.mark.parametrize("swing_a, swing_b", [(1.2, 1.0), (1.0, 1.2)])
def test_quad_startup_swing_is_the_smaller_core_in_either_order(swing_a, swing_b):
    figures, _ = post.quad_startup_figures(pair_table(stop=100 * NS, swing_a=swing_a, swing_b=swing_b))
    assert figures["swing_vpp"] == pytest.approx(1.0, rel=1e-3)
