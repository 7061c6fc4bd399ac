import math
import pathlib

import numpy as np
import pytest

from vco24 import measure, post, startup

NS = 1e-9
CASES = pathlib.Path(__file__).parent / "cases"
FREQUENCY = 2.44e9
FINAL = 2.5e-3


def run_table(errors_pct=((0, 0.0),), opening=None, leakage=1.0, vdd=1.2, again=None, tau=5 * NS, stop=180 * NS):
    """A started VCO with the tail's error in percent stepping at the given times (ns).

    The tank grows from enable at 5 ns, the running tail current carries twice-carrier ripple
    that whole cycles average out, and 'filtered' rises at opening (ns). The settled copy that
    follows ts reads FINAL / leakage, and the fixed pair reads the ratio leakage.
    """
    time = np.arange(0, stop, 1e-12)
    grow = np.where(time > 5 * NS, 1 - np.exp(-(time - 5 * NS) / tau), 0.0)
    if again is not None:
        grow = np.where(time > again, 1 - np.exp(-(time - again) / tau), grow)
        grow = np.where((time > 175 * NS) & (time <= again), 0.0, grow)
    phase = 2 * math.pi * FREQUENCY * time
    tank = 0.6 * grow * np.sin(phase)
    error = np.zeros_like(time)
    for start, value in errors_pct:
        error = np.where(time >= start * NS, value, error)
    ripple = 0.2 * FINAL * np.cos(2 * phase)
    table = {
        "time": time, "tp": 0.5 + 0.5 * tank, "tn": 0.5 - 0.5 * tank,
        "itail": FINAL * (1 + error / 100) + ripple,
        "ifinal": FINAL / leakage + ripple,
        "filtered": np.zeros_like(time) if opening is None else np.where(time >= opening * NS, vdd, 0.0),
        "ifixed": np.full_like(time, leakage * 2e-3),
        "ifixed_pinned": np.full_like(time, 2e-3),
    }
    return table


def test_cycle_means_remove_the_twice_carrier_ripple():
    table = run_table()
    edges, means = measure.cycle_means(table["time"], table["itail"], post.differential(table), 50 * NS, 60 * NS)
    assert len(means) == len(edges) - 1 == 23
    assert means == pytest.approx(FINAL, rel=1e-4)


def test_tail_figures_of_a_known_run():
    table = run_table(errors_pct=((0, -5.0), (80, 0.4), (120, -0.7), (140, 0.2)), opening=100)
    figures, failures = post.tail_figures(table, 1.2, 5 * NS, 175 * NS)
    assert failures == []
    assert figures["open_ns"] == pytest.approx(95.0, abs=1e-3)
    assert figures["tail_open_error_pct"] == pytest.approx(0.4, abs=1e-3)
    assert figures["tail_after_error_pct"] == pytest.approx(0.7, abs=1e-3)


@pytest.mark.parametrize("first, second", [(0.3, -0.9), (-0.9, 0.3)])
def test_largest_error_after_the_opening_in_either_order(first, second):
    table = run_table(errors_pct=((0, 0.1), (110, first), (140, second)), opening=100)
    figures, _ = post.tail_figures(table, 1.2, 5 * NS, 175 * NS)
    assert figures["tail_after_error_pct"] == pytest.approx(0.9, abs=1e-3)


def test_errors_before_the_opening_are_not_judged_after_it():
    table = run_table(errors_pct=((0, 30.0), (90, 0.2)), opening=100)
    figures, _ = post.tail_figures(table, 1.2, 5 * NS, 175 * NS)
    assert figures["tail_after_error_pct"] == pytest.approx(0.2, abs=1e-3)


def test_final_value_takes_the_leakage_share():
    # the filtered copy at the fixed ts reads 1 % less, so the final value is FINAL exactly
    table = run_table(errors_pct=((0, 0.0),), opening=100, leakage=0.99)
    figures, _ = post.tail_figures(table, 1.2, 5 * NS, 175 * NS)
    assert figures["tail_open_error_pct"] == pytest.approx(0.0, abs=1e-3)
    # a ratio read the wrong way round would leave 2 %
    table["ifixed"], table["ifixed_pinned"] = table["ifixed_pinned"], table["ifixed"]
    figures, _ = post.tail_figures(table, 1.2, 5 * NS, 175 * NS)
    assert figures["tail_open_error_pct"] == pytest.approx(2.0, abs=0.02)


def test_a_path_that_never_opens_has_no_opening_figure():
    figures, failures = post.tail_figures(run_table(), 1.2, 5 * NS, 175 * NS)
    assert figures == {}
    assert failures and failures[0].startswith("open_ns")


def test_an_opening_after_disable_is_not_taken():
    figures, failures = post.tail_figures(run_table(opening=180, stop=200 * NS), 1.2, 5 * NS, 175 * NS)
    assert "open_ns" not in figures and failures


def test_second_enable_t90():
    table = run_table(opening=100, again=225 * NS, stop=290 * NS)
    figures, failures = post.startup_run_figures(table, 1.2, 5 * NS, 175 * NS, 225 * NS)
    assert failures == []
    assert figures["t90_ns"] == pytest.approx(5 * math.log(10), abs=0.41)
    assert figures["t90_again_ns"] == pytest.approx(5 * math.log(10), abs=0.41)
    assert figures["swing_vpp"] == pytest.approx(1.2, rel=1e-3)


def test_a_slower_second_start_reads_slower():
    table = run_table(opening=100, again=225 * NS, stop=290 * NS, tau=5 * NS)
    slow = run_table(opening=100, again=225 * NS, stop=290 * NS, tau=10 * NS)
    for name in ("tp", "tn"):
        table[name] = np.where(table["time"] > 200 * NS, slow[name], table[name])
    figures, _ = post.startup_run_figures(table, 1.2, 5 * NS, 175 * NS, 225 * NS)
    assert figures["t90_again_ns"] == pytest.approx(10 * math.log(10), abs=0.41)


def test_a_run_without_a_second_start_fails_its_figure():
    table = run_table(opening=100, stop=200 * NS)
    figures, failures = post.startup_run_figures(table, 1.2, 5 * NS, 175 * NS, 225 * NS)
    assert "t90_again_ns" not in figures
    assert any(failure.startswith("t90_again_ns") for failure in failures)


def test_garbled_run_file_fails():
    names = [name for name, _ in startup.VECTORS]
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.read_table(CASES / "startup_run_garbled" / "startup_run.txt", names)


def test_enable_wave_has_both_edges():
    wave = startup.enable_wave(1.2)
    assert wave.startswith("pwl(0n 0 5n 0 5.1n 1.2 175n 1.2 175.1n 0 225n 0 225.1n 1.2")


def test_a_dead_copy_early_is_ignored_but_not_after_the_opening():
    table = run_table(errors_pct=((0, 0.3),), opening=100)
    early = table["time"] < 20 * NS
    table["ifinal"] = np.where(early, -1e-3, table["ifinal"])
    figures, failures = post.tail_figures(table, 1.2, 5 * NS, 175 * NS)
    assert failures == [] and figures["tail_open_error_pct"] == pytest.approx(0.3, abs=1e-3)
    table["ifinal"] = np.where(table["time"] > 150 * NS, 0.0, table["ifinal"])
    figures, failures = post.tail_figures(table, 1.2, 5 * NS, 175 * NS)
    assert "tail_after_error_pct" not in figures and failures


def copies_sweep():
    ts = np.linspace(0.2, 1.3, 551)
    return {"time": ts, "ifinal": 2e-3 + 1e-3 * (ts - 0.2), "ifixed": np.full_like(ts, 1.98e-3),
            "ifixed_pinned": np.full_like(ts, 2e-3)}


def test_settled_columns_follow_the_running_ts():
    time = np.linspace(0, 10 * NS, 5)
    table = {"time": time, "ts": np.array([0.7, 0.8, 0.9, 0.8, 0.7])}
    columns = startup.settled_columns(table, copies_sweep(), 4e-12)
    # ts moves 0.1 V in 2.5 ns, which 4 pF turns into 0.16 mA, taken off while ts rises
    assert columns["ifinal"] == pytest.approx([2.5e-3 - 1.6e-4, 2.6e-3 - 1.6e-4, 2.7e-3, 2.6e-3 + 1.6e-4,
                                               2.5e-3 + 1.6e-4], rel=1e-9)
    assert columns["ifixed"] == pytest.approx(np.full(5, 1.98e-3))
    assert columns["ifixed_pinned"] == pytest.approx(np.full(5, 2e-3))


def test_a_ts_outside_the_copies_sweep_fails():
    table = {"time": np.array([0.0, 1e-9]), "ts": np.array([0.8, 1.35])}
    with pytest.raises(measure.MeasureError, match="outside"):
        startup.settled_columns(table, copies_sweep(), 4e-12)
    with pytest.raises(measure.MeasureError, match="capacitance"):
        startup.settled_columns({"time": np.array([0.0, 1e-9]), "ts": np.array([0.8, 0.9])}, copies_sweep(), -4e-12)


def test_copies_deck_sweeps_ts_and_holds_two_bypasses_closed():
    class Setup:
        vdd, header, netlist, leaves = 1.2, "header.spice", "cells.spice", ""
    text = startup.copies_deck(Setup())
    assert "dc vts_sweep -0.1 1.4 0.002" in text and "ac lin 1 1meg 1meg" in text
    assert text.count("vhold_fast") == 2 and text.count("vhold_filtered") == 2
    assert "vts_hold ts_hold 0 0.8" in text
