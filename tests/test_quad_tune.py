import math
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from vco24 import measure, quad_tune, tune

NS = 1e-9
ROOT = pathlib.Path(__file__).parent.parent
CASES = pathlib.Path(__file__).parent / "cases"


def stepped_pair(steps, lags, levels=2, b_steps=None, step=1e-12):
    """Tanks of a pair whose frequency and B's lag behind A change at each vtune step.

    B runs at b_steps where given, so that the pair is not locked.
    """
    plateaus = quad_tune.plateaus_ns(levels)
    time = np.arange(0, plateaus[-1][1] * NS + step, step)
    frequency = np.full_like(time, steps[0])
    b_frequency = np.full_like(time, (b_steps or steps)[0])
    lag = np.full_like(time, math.radians(lags[0]))
    for (start, _), value, b_value, degrees in zip(plateaus[1:], steps[1:], (b_steps or steps)[1:], lags[1:]):
        later = time >= start * NS
        frequency[later], b_frequency[later], lag[later] = value, b_value, math.radians(degrees)
    phase_a = 2 * math.pi * np.cumsum(frequency) * step
    phase_b = 2 * math.pi * np.cumsum(b_frequency) * step - lag
    return {"time": time, "tpa": 0.5 + 0.3 * np.sin(phase_a), "tna": 0.5 - 0.3 * np.sin(phase_a),
            "tpb": 0.5 + 0.3 * np.sin(phase_b), "tnb": 0.5 - 0.3 * np.sin(phase_b)}


def sweep(top=2.52e9, step=40e6, tuning=60e6, levels=2):
    """Frequencies of a monotonic sweep: code 0 highest, each code step down by step."""
    return {code: [top - code * step + index * tuning / (levels - 1) for index in range(levels)] for code in range(8)}


# plateaus and stimulus

def test_first_plateau_is_longer_for_the_lock_and_the_rest_follow_tune():
    assert quad_tune.plateaus_ns(2) == ((0, 50), (50, 150))
    assert quad_tune.plateaus_ns(3) == ((0, 50), (50, 138), (138, 226))
    plateaus = quad_tune.plateaus_ns(7)
    assert [a[1] for a in plateaus[:-1]] == [b[0] for b in plateaus[1:]]
    with pytest.raises(measure.MeasureError):
        quad_tune.plateaus_ns(1)


def test_vtune_points_hold_each_level_over_its_plateau():
    assert quad_tune.vtune_points(1.2) == "0 0.2 50n 0.2 50.1n 1"
    assert quad_tune.vtune_points(1.08, 3) == "0 0.2 50n 0.2 50.1n 0.54 138n 0.54 138.1n 0.88"


def test_deck_sets_the_code_and_tunes_both_cores(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vco_bank tp tn b0 b1 b2 vdd vss\n.ends\n")
    deck = quad_tune.deck(6, 1.08, "header.spice", str(netlist), str(ROOT), 3)
    assert "vb0 b0_drv 0 0\n" in deck and "vb1 b1_drv 0 1.08\n" in deck and "vb2 b2_drv 0 1.08\n" in deck
    assert "pwl(0 0.2 50n 0.2 50.1n 0.54 138n 0.54 138.1n 0.88)" in deck
    assert "tran 2p 226n" in deck
    assert "xdut vdd 0 irefa irefb en vtune b0 b1 b2 opa ona opb onb vco_quad" in deck
    assert f".include {ROOT}/ip/vco_qcouple.spice" in deck and "ip/vco_bank.spice" not in deck
    assert "altermod xdut.xvara.xv3:dsubw tlevc=1" in deck and "altermod xdut.xvarb.xv1:dsubw tlevc=1" in deck
    assert "wrdata quad_tune_code6.txt v(xdut.tpa) v(xdut.tna) v(xdut.tpb) v(xdut.tnb)" in deck


def test_worker_count_from_the_environment(monkeypatch):
    monkeypatch.delenv("QUAD_TUNE_WORKERS", raising=False)
    assert quad_tune.worker_count() == 2
    monkeypatch.setenv("QUAD_TUNE_WORKERS", "1")
    assert quad_tune.worker_count() == 1
    for text in ("two", "0", "-1", "1.5", ""):
        monkeypatch.setenv("QUAD_TUNE_WORKERS", text)
        with pytest.raises(measure.MeasureError):
            quad_tune.worker_count()


# measurement on each plateau

def test_plateau_figures_of_a_stepped_pair():
    figures = quad_tune.plateau_figures(stepped_pair([2.38e9, 2.45e9], [88.0, 93.0]))
    assert [value[0] for value in figures] == pytest.approx([2.38e9, 2.45e9], rel=1e-4)
    assert [value[1] for value in figures] == pytest.approx([2.38e9, 2.45e9], rel=1e-4)
    assert [value[2] for value in figures] == pytest.approx([88.0, 93.0], abs=0.05)


def test_plateau_figures_read_b_leading_as_a_negative_lag():
    figures = quad_tune.plateau_figures(stepped_pair([2.40e9, 2.46e9], [-90.0, -85.0]))
    assert [value[2] for value in figures] == pytest.approx([-90.0, -85.0], abs=0.05)


def test_plateau_figures_of_three_levels():
    steps = [2.40e9, 2.43e9, 2.46e9]
    figures = quad_tune.plateau_figures(stepped_pair(steps, [90.0, 89.0, 91.0], 3), 3)
    assert [value[0] for value in figures] == pytest.approx(steps, rel=1e-4)
    assert [value[2] for value in figures] == pytest.approx([90.0, 89.0, 91.0], abs=0.05)


def test_plateau_figures_show_b_off_lock():
    figures = quad_tune.plateau_figures(stepped_pair([2.40e9, 2.46e9], [90.0, 90.0], b_steps=[2.40e9, 2.47e9]))
    assert figures[1][0] == pytest.approx(2.46e9, rel=1e-4)
    assert figures[1][1] == pytest.approx(2.47e9, rel=1e-4)


def test_plateau_figures_need_the_whole_sweep():
    with pytest.raises(measure.MeasureError):
        quad_tune.plateau_figures(stepped_pair([2.40e9, 2.46e9], [90.0, 90.0]), 3)


def test_plateau_figures_of_a_dead_core_b_fail():
    table = stepped_pair([2.40e9, 2.46e9], [90.0, 90.0])
    table["tpb"] = table["tnb"] = np.full_like(table["time"], 0.5)
    with pytest.raises(measure.MeasureError):
        quad_tune.plateau_figures(table)


# figures of the sweep

def test_wrong_steps_of_a_monotonic_sweep_is_zero():
    assert quad_tune.wrong_steps(sweep()) == 0
    assert quad_tune.wrong_steps(sweep(levels=3)) == 0


def test_wrong_steps_count_a_vtune_step_that_falls_or_holds():
    plateaus = sweep(levels=3)
    plateaus[3] = [plateaus[3][0], plateaus[3][0] - 1e6, plateaus[3][2]]
    assert quad_tune.wrong_steps(plateaus) == 1
    plateaus[5] = [plateaus[5][0], plateaus[5][0], plateaus[5][2]]
    assert quad_tune.wrong_steps(plateaus) == 2


@pytest.mark.parametrize("first, second", [(0, 1), (6, 7)])
def test_wrong_steps_count_codes_in_the_wrong_order_either_way(first, second):
    plateaus = sweep(step=100e6)
    plateaus[first], plateaus[second] = plateaus[second], plateaus[first]
    # only the step between the swapped pair rises, at both levels
    assert quad_tune.wrong_steps(plateaus) == 2


def test_a_sweep_that_rises_with_the_code_is_all_wrong():
    plateaus = {code: values for code, values in zip(range(8), reversed(list(sweep(step=100e6).values())))}
    assert quad_tune.wrong_steps(plateaus) == 14


@pytest.mark.parametrize("plateaus", [{0: [2.5e9, 2.52e9]}, {0: [2.5e9, 2.52e9], 1: [2.46e9]},
                                      {0: [2.5e9], 1: [2.46e9]}, {}])
def test_wrong_steps_need_a_full_grid(plateaus):
    with pytest.raises(measure.MeasureError):
        quad_tune.wrong_steps(plateaus)


@pytest.mark.parametrize("lags", [{0: [88.0, 93.0], 7: [90.0, 89.5]}, {0: [90.0, 89.5], 7: [93.0, 88.0]}])
def test_quadrature_error_is_the_worst_plateau_in_either_order(lags):
    assert quad_tune.quadrature_error(lags) == pytest.approx(3.0)


def test_quadrature_error_of_the_wrong_sense_is_large():
    assert quad_tune.quadrature_error({0: [90.0, -90.0]}) == pytest.approx(180.0)
    with pytest.raises(measure.MeasureError):
        quad_tune.quadrature_error({})


def test_band_edges_are_the_ends_of_codes_7_and_0():
    plateaus = sweep()
    assert quad_tune.band_edges(plateaus) == pytest.approx((2.24e9, 2.58e9))
    del plateaus[7]
    with pytest.raises(measure.MeasureError):
        quad_tune.band_edges(plateaus)


def test_summary_of_a_known_sweep():
    plateaus = sweep(top=2.52e9, step=40e6, tuning=60e6)
    figures = {code: [(value, value + 20e3, 90.0 + 0.1 * code) for value in values] for code, values in plateaus.items()}
    figures[4][1] = (figures[4][1][0], figures[4][1][0] - 3e6, 88.5)
    summary = quad_tune.summary(figures)
    assert summary["f_low_ghz"] == pytest.approx(2.24)
    assert summary["f_high_ghz"] == pytest.approx(2.58)
    assert summary["overlap_min_mhz"] == pytest.approx(20.0)
    assert summary["sense_wrong_steps"] == 0
    assert summary["quad_error_max_deg"] == pytest.approx(1.5)
    assert summary["b_offset_max_mhz"] == pytest.approx(3.0)


def test_summary_overlap_of_a_gap_is_negative():
    figures = {code: [(value, value, 90.0) for value in values] for code, values in sweep(step=80e6).items()}
    assert quad_tune.summary(figures)["overlap_min_mhz"] == pytest.approx(-20.0)


def test_curve_file_lists_every_plateau(tmp_path):
    path = tmp_path / quad_tune.CURVE_FILE
    quad_tune.write_curve(path, 1.08, {0: [(2.50e9, 2.50e9, 89.5), (2.56e9, 2.5601e9, 90.25)]})
    assert path.read_text().splitlines() == [
        "code,vtune_v,frequency_ghz,b_frequency_ghz,b_lag_deg",
        "0,0.2,2.500000,2.500000,89.5000",
        "0,0.88,2.560000,2.560100,90.2500",
    ]


# reading the runs

@pytest.mark.parametrize("case", ["empty.txt", "garbled_value.txt", "short_row.txt", "time_backwards.txt", None])
def test_code_figures_fail_on_a_missing_or_garbled_file(tmp_path, case):
    if case is not None:
        shutil.copy(CASES / case, tmp_path / "quad_tune_code3.txt")
    with pytest.raises((OSError, measure.MeasureError)):
        quad_tune.code_figures(str(tmp_path), 3)


def write_run(path, table, step=5):
    names = ["tpa", "tna", "tpb", "tnb"]
    columns = []
    for name in names:
        columns += [table["time"][::step], table[name][::step]]
    np.savetxt(path, np.column_stack(columns))


@pytest.fixture
def signoff_run(monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("TUNE_LEVELS", raising=False)
    monkeypatch.delenv("QUAD_TUNE_WORKERS", raising=False)
    return tmp_path


def fake_ngspice(monkeypatch, write, returncode=0):
    """Stand in for ngspice: write(code, folder) leaves that code's waveform file."""
    def run(command, cwd, **_):
        code = int(pathlib.Path(command[-1]).stem.removeprefix("quad_tune_code"))
        write(code, pathlib.Path(cwd))
        return subprocess.CompletedProcess(command, returncode)
    monkeypatch.setattr(tune.subprocess, "run", run)


def test_main_prints_the_figures_of_a_known_sweep(signoff_run, monkeypatch, capsys):
    plateaus = sweep()
    fake_ngspice(monkeypatch, lambda code, folder: write_run(
        folder / f"quad_tune_code{code}.txt", stepped_pair(plateaus[code], [90.0, 90.0 - 0.5 * (code == 2)])))
    assert quad_tune.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["f_low_ghz"]) == pytest.approx(2.24, rel=1e-4)
    assert float(printed["f_high_ghz"]) == pytest.approx(2.58, rel=1e-4)
    assert float(printed["overlap_min_mhz"]) == pytest.approx(20.0, abs=0.5)
    assert float(printed["sense_wrong_steps"]) == 0
    assert float(printed["quad_error_max_deg"]) == pytest.approx(0.5, abs=0.05)
    assert len((signoff_run / quad_tune.CURVE_FILE).read_text().splitlines()) == 17


@pytest.mark.parametrize("case", ["garbled_value.txt", None])
def test_main_fails_on_a_missing_or_garbled_run(signoff_run, monkeypatch, capsys, case):
    def write(code, folder):
        if case is not None:
            shutil.copy(CASES / case, folder / f"quad_tune_code{code}.txt")
    fake_ngspice(monkeypatch, write)
    assert quad_tune.main() == 1
    assert "measurement failed" in capsys.readouterr().err
    assert not (signoff_run / quad_tune.CURVE_FILE).exists()


def test_main_fails_when_ngspice_fails(signoff_run, monkeypatch, capsys):
    fake_ngspice(monkeypatch, lambda code, folder: None, returncode=1)
    assert quad_tune.main() == 1
    assert "ngspice exited 1" in capsys.readouterr().err


def test_main_fails_on_a_bad_worker_count(signoff_run, monkeypatch, capsys):
    monkeypatch.setenv("QUAD_TUNE_WORKERS", "many")
    fake_ngspice(monkeypatch, lambda code, folder: pytest.fail("no run may start"))
    assert quad_tune.main() == 1
    assert "QUAD_TUNE_WORKERS" in capsys.readouterr().err


def test_main_fails_without_its_environment(monkeypatch):
    for name in ("SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert quad_tune.main() != 0
