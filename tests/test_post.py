import math
import pathlib
import shutil

import numpy as np
import pytest

from vco24 import measure, post, tune

NS = 1e-9


def osc_table(frequency=2.44e9, tank=0.7, op=1.2, on=1.2, current=2e-3, depth1=0.05, depth2=0.05, stop=50 * NS):
    """A running VCO: tank sine, buffer square-ish outputs, steady supply current.

    The drains are given so that Vdsat - Vds at the crossing each NMOS is judged at is depth1 and depth2.
    """
    time = np.arange(0, stop, 1e-12)
    phase = 2 * math.pi * frequency * time
    table = {
        "time": time,
        "tp": 0.5 + 0.5 * tank * np.sin(phase),
        "tn": 0.5 - 0.5 * tank * np.sin(phase),
        "op": 0.6 + 0.5 * op * np.sign(np.sin(phase)),
        "on": 0.6 - 0.5 * on * np.sign(np.sin(phase)),
        "isupply": np.full_like(time, current),
        "vdsat_mn1": np.full_like(time, 0.2),
        "vdsat_mn2": np.full_like(time, 0.2),
    }
    # dp lags tp by a quarter period, so it is at its lowest when the tank rises through zero
    table["dp"] = 0.2 - depth1 + 0.3 * (1 + np.sin(phase - math.pi / 2))
    table["dn"] = 0.2 - depth2 + 0.3 * (1 + np.sin(phase + math.pi / 2))
    return table


def test_osc_figures_of_a_known_run():
    figures, failures = post.osc_figures(osc_table(), vdd=1.2)
    assert failures == []
    assert figures["fosc_ghz"] == pytest.approx(2.44, rel=1e-6)
    assert figures["fosc_late_ghz"] == pytest.approx(2.44, rel=1e-6)
    assert figures["swing_vpp"] == pytest.approx(1.4, rel=1e-4)
    assert figures["power_mw"] == pytest.approx(2.4, rel=1e-9)
    assert figures["out_swing_pct"] == pytest.approx(100.0, rel=1e-9)


def test_triode_depth_of_a_known_run():
    assert post.triode_depth(osc_table(), 30 * NS, 50 * NS) == pytest.approx(0.05, abs=1e-4)


@pytest.mark.parametrize("op, on", [(1.2, 1.0), (1.0, 1.2)])
def test_osc_output_swing_is_the_worse_side_in_either_order(op, on):
    figures, _ = post.osc_figures(osc_table(op=op, on=on), vdd=1.2)
    assert figures["out_swing_pct"] == pytest.approx(100.0 * 1.0 / 1.2, rel=1e-9)


@pytest.mark.parametrize("depth1, depth2", [(0.05, -0.03), (-0.03, 0.05)])
def test_triode_depth_is_the_worse_nmos_in_either_order(depth1, depth2):
    depth = post.triode_depth(osc_table(depth1=depth1, depth2=depth2), 30 * NS, 50 * NS)
    assert depth == pytest.approx(-0.03, abs=1e-4)


def test_triode_depth_is_taken_at_the_right_crossing():
    # dp swapped into phase with dn: at the rising crossing it is now at its highest
    table = osc_table(depth1=0.05, depth2=0.05)
    table["dp"], table["dn"] = table["dn"], table["dp"]
    assert post.triode_depth(table, 30 * NS, 50 * NS) == pytest.approx(0.05 - 0.6, abs=5e-4)


def test_dead_oscillator_still_reports_power_and_output_swing():
    table = osc_table()
    flat = np.full_like(table["time"], 0.6)
    for name in ("tp", "tn", "op", "on"):
        table[name] = flat
    figures, failures = post.osc_figures(table, vdd=1.2)
    assert "fosc_ghz" not in figures
    assert any(failure.startswith("fosc_ghz") for failure in failures)
    assert figures["out_swing_pct"] == pytest.approx(0.0)
    assert figures["power_mw"] == pytest.approx(2.4)


def startup_table(final, tau=5 * NS, stop=205 * NS):
    time = np.arange(0, stop, 1e-12)
    grow = np.where(time > 5 * NS, 1 - np.exp(-(time - 5 * NS) / tau), 0.0)
    tank = 0.5 * final * grow * np.sin(2 * math.pi * 2.44e9 * time)
    return {"time": time, "tp": 0.5 + 0.5 * tank, "tn": 0.5 - 0.5 * tank}


def test_startup_figures_of_a_known_run():
    figures = post.startup_figures(startup_table(1.2), enable=5 * NS)
    assert figures["swing_vpp"] == pytest.approx(1.2, rel=1e-3)
    assert figures["t90_ns"] == pytest.approx(5 * math.log(10), abs=0.41)
    assert figures["envelope_ripple_pct"] < 0.05


def test_startup_below_the_floor_prints_no_t90():
    figures = post.startup_figures(startup_table(0.5), enable=5 * NS)
    assert figures["swing_vpp"] == pytest.approx(0.5, rel=1e-3)
    assert "t90_ns" not in figures


def test_startup_of_a_dead_core_prints_no_t90():
    table = startup_table(0.0)
    figures = post.startup_figures(table, enable=5 * NS)
    assert figures == {"swing_vpp": 0.0}


def push_table(frequency, stop=50 * NS):
    time = np.arange(0, stop, 1e-12)
    return {"time": time, "tp": 0.5 + 0.3 * np.sin(2 * math.pi * frequency * time),
            "tn": 0.5 - 0.3 * np.sin(2 * math.pi * frequency * time)}


@pytest.mark.parametrize("f_low, f_high", [(2.44e9, 2.4424e9), (2.4424e9, 2.44e9)])
def test_pushing_of_a_known_shift_in_either_sense(f_low, f_high):
    figures = post.push_figures(push_table(f_low), push_table(f_high), 1.14, 1.26)
    assert figures["f_low_supply_ghz"] == pytest.approx(f_low / 1e9, rel=1e-6)
    assert figures["f_high_supply_ghz"] == pytest.approx(f_high / 1e9, rel=1e-6)
    # 2.4 MHz over 0.12 V
    assert figures["pushing_mhz_per_v"] == pytest.approx(20.0, rel=1e-3)


def test_main_fails_on_a_missing_waveform(tmp_path, capsys):
    assert post.main(["osc", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1
    assert "measurement failed" in capsys.readouterr().err
    table = push_table(2.44e9)
    np.savetxt(tmp_path / "push_low.txt", np.column_stack([table["time"], table["tp"], table["time"], table["tn"]]))
    assert post.main(["push", "--dir", str(tmp_path)]) == 1


def test_main_fails_without_a_supply(tmp_path):
    assert post.main(["osc", "--dir", str(tmp_path), "--vdd", "nan"]) == 1


def test_main_prints_figures(tmp_path, capsys):
    for side, frequency in (("low", 2.44e9), ("high", 2.441e9)):
        table = push_table(frequency)
        np.savetxt(tmp_path / f"push_{side}.txt", np.column_stack([table["time"], table["tp"], table["time"], table["tn"]]))
    assert post.main(["push", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "pushing_mhz_per_v = 8.33" in out


# off bench

CASES = pathlib.Path(__file__).parent / "cases"


def off_table(op=0.03, on=0.012, current=0.05e-6, stop=1000 * NS):
    """A VCO at 2.44 GHz and 1.4 Vpp until en falls at 20 ns, then parked, on a coarser step."""
    time = np.concatenate([np.arange(0, 25 * NS, 1e-12), np.arange(25 * NS, stop + 0.5 * NS, 1 * NS)])
    running = time < 20 * NS
    phase = 2 * math.pi * 2.44e9 * time
    return {
        "time": time,
        "tp": np.where(running, 0.5 + 0.35 * np.sin(phase), 0.3),
        "tn": np.where(running, 0.5 - 0.35 * np.sin(phase), 0.3),
        "op": np.where(running, 0.6 + 0.6 * np.sign(np.sin(phase)), op),
        "on": np.where(running, 0.6 - 0.6 * np.sign(np.sin(phase)), on),
        "isupply": np.where(running, 2e-3, current),
    }


def test_off_figures_of_a_known_run():
    figures, failures = post.off_figures(off_table(), vdd=1.2)
    assert failures == []
    assert figures["run_swing_vpp"] == pytest.approx(0.7 * 2, rel=1e-3)
    assert figures["off_current_ua"] == pytest.approx(0.05, rel=1e-9)
    assert figures["off_out_mv"] == pytest.approx(30.0, rel=1e-9)
    assert figures["off_out_pct"] == pytest.approx(2.5, rel=1e-9)


@pytest.mark.parametrize("op, on", [(0.03, 0.012), (0.012, 0.03), (-0.03, 0.012), (0.012, -0.03)])
def test_off_outputs_are_the_farther_side_in_either_order_and_sign(op, on):
    figures, _ = post.off_figures(off_table(op=op, on=on), vdd=1.2)
    assert figures["off_out_mv"] == pytest.approx(30.0, rel=1e-9)


def test_off_current_is_the_mean_of_the_last_100_ns_only():
    table = off_table()
    # 1 uA falling to 0 over 800 to 900 ns lies outside the window; samples are 1 ns apart
    late = table["time"] > 899.5 * NS
    ramp = (table["time"] >= 800 * NS) & ~late
    table["isupply"][ramp] = 1e-6 * (900 * NS - table["time"][ramp]) / (100 * NS)
    # 0.06 uA falling to 0.04 uA across the window
    table["isupply"][late] = 0.06e-6 - 0.02e-6 * (table["time"][late] - 900 * NS) / (100 * NS)
    figures, _ = post.off_figures(table, vdd=1.2)
    assert figures["off_current_ua"] == pytest.approx(0.05, rel=1e-6)


def test_off_run_too_short_for_its_window_fails():
    figures, failures = post.off_figures(off_table(stop=110 * NS), vdd=1.2)
    assert figures == {}
    assert failures and failures[0].startswith("window")


def test_off_main_prints_the_figures_of_a_known_file(tmp_path, capsys):
    shutil.copy(CASES / "off_run.txt", tmp_path / "off.txt")
    assert post.main(["off", "--dir", str(tmp_path), "--vdd", "1.2"]) == 0
    out = capsys.readouterr().out
    # mean of 0.06, 0.05 and 0.04 uA over 100 to 200 ns by the trapezoid rule; op parked at 30 mV
    assert "off_current_ua = 0.05\n" in out
    assert "off_out_mv = 30\n" in out
    assert "off_out_pct = 2.5\n" in out
    assert "run_swing_vpp = 1.4\n" in out


@pytest.mark.parametrize("case", [None, "off_garbled.txt", "short_row.txt", "empty.txt"])
def test_off_main_fails_on_a_missing_or_garbled_file(tmp_path, capsys, case):
    if case:
        shutil.copy(CASES / case, tmp_path / "off.txt")
    assert post.main(["off", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1
    assert "measurement failed" in capsys.readouterr().err


def test_off_main_fails_without_a_supply(tmp_path):
    shutil.copy(CASES / "off_run.txt", tmp_path / "off.txt")
    assert post.main(["off", "--dir", str(tmp_path), "--vdd", "nan"]) == 1


# tuning bench

def test_code_range_must_rise_with_vtune():
    assert tune.code_range([2.40e9, 2.42e9, 2.45e9]) == (2.40e9, 2.45e9)
    with pytest.raises(measure.MeasureError):
        tune.code_range([2.40e9, 2.39e9, 2.45e9])


def sine_run(frequencies, stop=tune.RUN_NS * NS):
    """A tank sine whose frequency takes each (start in ns, Hz) of frequencies from its start on."""
    time = np.arange(0, stop, 1e-12)
    frequency = np.zeros_like(time)
    for start, value in frequencies:
        frequency[time >= start * NS] = value
    phase = 2 * math.pi * np.cumsum(frequency) * 1e-12
    return {"time": time, "tp": 0.5 + 0.4 * np.sin(phase), "tn": 0.5 - 0.4 * np.sin(phase)}


def test_run_frequency_of_a_known_sine():
    assert tune.run_frequency(sine_run([(0, 2.44e9)])) == pytest.approx(2.44e9, rel=1e-4)
    # the first crossing and 20 cycles at 2.0 GHz still fit in the run
    assert tune.run_frequency(sine_run([(0, 2.0e9)])) == pytest.approx(2.0e9, rel=1e-4)


def test_run_frequency_is_taken_from_the_measure_time_on():
    # 2.30 GHz until 29 ns and 2.46 GHz after: only the later frequency is read
    assert tune.run_frequency(sine_run([(0, 2.30e9), (29, 2.46e9)])) == pytest.approx(2.46e9, rel=1e-4)


def test_run_frequency_needs_its_cycles_within_the_run():
    # 20 cycles at 1.8 GHz from 30 ns end near 41.7 ns, after the 41 ns run
    with pytest.raises(measure.MeasureError):
        tune.run_frequency(sine_run([(0, 1.8e9)], stop=60 * NS))
    with pytest.raises(measure.MeasureError):
        tune.run_frequency(sine_run([(0, 2.44e9)], stop=35 * NS))


def test_run_frequency_of_a_swapped_tank_is_the_same():
    table = sine_run([(0, 2.44e9)])
    swapped = {"time": table["time"], "tp": table["tn"], "tn": table["tp"]}
    assert tune.run_frequency(swapped) == pytest.approx(2.44e9, rel=1e-4)


def test_two_levels_are_the_ends_of_the_range():
    assert tune.vtune_levels(1.2) == (0.2, 1.0)


def test_seven_levels_are_evenly_spaced():
    levels = tune.vtune_levels(1.2, 7)
    assert levels == pytest.approx([0.2, 1 / 3, 0.4 + 1 / 15, 0.6, 0.8 - 1 / 15, 2.6 / 3, 1.0], abs=1e-6)
    assert tune.vtune_levels(1.08, 7)[-1] == pytest.approx(0.88)


def test_level_count_from_the_environment(monkeypatch):
    monkeypatch.delenv("TUNE_LEVELS", raising=False)
    assert tune.level_count() == 2
    monkeypatch.setenv("TUNE_LEVELS", "7")
    assert tune.level_count() == 7
    for text in ("seven", "1", "2.5", ""):
        monkeypatch.setenv("TUNE_LEVELS", text)
        with pytest.raises(measure.MeasureError):
            tune.level_count()


def test_curve_file_lists_every_plateau(tmp_path):
    path = tmp_path / "tune_curve.csv"
    tune.write_curve(path, 1.2, {0: [2.50e9, 2.53e9, 2.56e9], 7: [2.38e9, 2.40e9, 2.42e9]})
    assert path.read_text().splitlines() == [
        "code,vtune_v,frequency_ghz",
        "0,0.2,2.500000", "0,0.6,2.530000", "0,1,2.560000",
        "7,0.2,2.380000", "7,0.6,2.400000", "7,1,2.420000",
    ]


ROOT = str(pathlib.Path(__file__).parent.parent)


def test_tune_deck_sets_the_code_bits_and_holds_one_vtune_level(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vco_bank tp tn b0 b1 b2 vdd vss\n.ends\n")
    deck = tune.deck(5, 0.6, "tune_code5_v1", 1.2, "header.spice", str(netlist), ROOT)
    assert "vb0 b0_drv 0 1.2" in deck and "vb1 b1_drv 0 0" in deck and "vb2 b2_drv 0 1.2" in deck
    assert "vtn vtune_drv 0 0.6\n" in deck and "pwl" not in deck
    assert "tran 2p 41n" in deck
    assert "wrdata tune_code5_v1.txt v(xdut.tp) v(xdut.tn)" in deck
    assert f".include {ROOT}/ip/vco_core.spice" in deck and "ip/vco_bank.spice" not in deck
    assert "altermod xdut.xvar.xv3:dsubw tlevc=1" in deck


def test_tune_fails_on_a_bad_level_count(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("TUNE_LEVELS", "x")
    assert tune.main() == 1
    assert "TUNE_LEVELS" in capsys.readouterr().err
    assert not (tmp_path / "tune_curve.csv").exists()


def test_tune_fails_without_its_environment(monkeypatch):
    for name in ("SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert tune.main() != 0
