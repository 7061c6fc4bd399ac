import importlib.util
import json
import math
import pathlib
import shutil

import numpy as np
import pytest

from vco24 import tune

PATH = pathlib.Path(__file__).parent.parent / "doc" / "plot_datasheet.py"
spec = importlib.util.spec_from_file_location("plot_datasheet", PATH)
plot_datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_datasheet)

CASES = pathlib.Path(__file__).parent / "cases"
PlotError = plot_datasheet.PlotError


# tuning curves

def test_curve_of_a_known_corner():
    corner, curves = plot_datasheet.read_curve(CASES / "curves" / "tt")
    assert corner == "tt"
    assert sorted(curves) == list(range(8))
    vtune, frequency = curves[3]
    assert vtune == pytest.approx([0.2, 0.6, 1.0])
    # code 3 starts 60 MHz below code 0 and rises 50 MHz/V
    assert frequency == pytest.approx([2.44, 2.46, 2.48])


def test_curve_reads_back_what_the_tune_bench_writes(tmp_path):
    folder = tmp_path / "spec" / "tune" / "ss_hot"
    folder.mkdir(parents=True)
    plateaus = {code: [2.45e9 - 0.02e9 * code + 0.01e9 * k for k in range(7)] for code in range(8)}
    tune.write_curve(folder / tune.CURVE_FILE, 1.08, plateaus)
    corner, curves = plot_datasheet.read_curve(tmp_path)
    assert corner == "ss_hot"
    vtune, frequency = curves[7]
    assert vtune[0] == pytest.approx(0.2) and vtune[-1] == pytest.approx(0.88)
    assert frequency == pytest.approx([2.31 + 0.01 * k for k in range(7)])


@pytest.mark.parametrize("case", ["curves_garbled", "curves_short"])
def test_bad_curve_fails(case):
    with pytest.raises(PlotError):
        plot_datasheet.read_curve(CASES / case / "tt")


def test_curve_with_falling_vtune_fails(tmp_path):
    lines = (CASES / "curves" / "tt" / "tune_curve.csv").read_text().splitlines()
    lines[1], lines[2] = lines[2], lines[1]
    (tmp_path / "tune_curve.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(PlotError, match="rising vtune"):
        plot_datasheet.read_curve(tmp_path)


def test_missing_or_doubled_curve_fails(tmp_path):
    with pytest.raises(PlotError, match="no tune_curve.csv"):
        plot_datasheet.read_curve(tmp_path)
    with pytest.raises(PlotError, match="no such run folder"):
        plot_datasheet.read_curve(tmp_path / "absent")
    for corner in ("tt", "ff_cold"):
        shutil.copytree(CASES / "curves" / "tt", tmp_path / corner)
    with pytest.raises(PlotError, match="2 files"):
        plot_datasheet.read_curve(tmp_path)


# start-up envelope

def test_startup_envelope_of_a_known_ramp(tmp_path):
    # 1 GHz, each side ramping to 0.25 V from enable at 5 ns over 20 ns, so 1 Vpp differential
    time = np.arange(0, 200e-9, 10e-12)
    side = 0.25 * np.clip((time - 5e-9) / 20e-9, 0, 1) * np.sin(2 * math.pi * 1e9 * time)
    np.savetxt(tmp_path / "startup.txt", np.column_stack([time, 0.6 + side, time, 0.6 - side]))
    since_enable, amplitude, figures = plot_datasheet.read_startup(tmp_path)
    assert amplitude[-1] == pytest.approx(1.0, rel=1e-3)
    assert figures["swing_vpp"] == pytest.approx(1.0, rel=1e-2)
    # 90 % is reached 18 ns after enable, within a cycle
    assert figures["t90_ns"] == pytest.approx(18, abs=1)
    # cycles rise through zero at whole ns, so the last one is centred 198.5 ns after zero
    assert 0 < since_enable[0] < 2
    assert since_enable[-1] == pytest.approx(193.5, abs=0.01)


def test_startup_without_oscillation_fails(tmp_path):
    time = np.arange(0, 50e-9, 10e-12)
    np.savetxt(tmp_path / "startup.txt", np.column_stack([time, 0.6 + 0 * time, time, 0.6 + 0 * time]))
    with pytest.raises(PlotError, match="does not oscillate"):
        plot_datasheet.read_startup(tmp_path)


def test_garbled_or_missing_startup_fails(tmp_path):
    with pytest.raises(PlotError, match="not a number"):
        plot_datasheet.read_startup(CASES / "startup_garbled")
    with pytest.raises(PlotError, match="no startup.txt"):
        plot_datasheet.read_startup(tmp_path)


# ISF

def test_isf_with_and_without_the_divider():
    isf = plot_datasheet.read_isf(CASES / "divider_isf")
    for node in ("dp", "gp", "tp", "ts"):
        for tag, scale in (("with", 1.0), ("without", 2.0)):
            phase, value = isf[tag][node]
            assert phase == pytest.approx([2 * math.pi * k / 8 for k in range(8)])
            # sorted by phase, positive at pi/2 and negative at 3 pi/2
            assert value[2] == pytest.approx(scale * 1e12) and value[6] == pytest.approx(-scale * 1e12)


def test_garbled_or_incomplete_isf_fails(tmp_path):
    with pytest.raises(PlotError, match="not JSON"):
        plot_datasheet.read_isf(CASES / "divider_garbled")
    shutil.copy(CASES / "divider_isf" / "divider_with.json", tmp_path)
    with pytest.raises(PlotError, match="no divider_without.json"):
        plot_datasheet.read_isf(tmp_path)
    text = (CASES / "divider_isf" / "divider_without.json").read_text()
    (tmp_path / "divider_without.json").write_text(text.replace('"ts"', '"tn"'))
    with pytest.raises(PlotError, match="isf.ts"):
        plot_datasheet.read_isf(tmp_path)


# phase noise

def test_noise_of_two_corners():
    for corner, at_1m in (("tt", -116.0), ("ss_hot", -112.0)):
        name, offset, level = plot_datasheet.read_noise(CASES / f"noise_{corner}.json")
        assert name == corner
        assert offset[0] == 1e4 and offset[-1] == 1e7
        assert level[offset == 1e6][0] == pytest.approx(at_1m)
        assert level[offset == 1e7][0] == pytest.approx(at_1m - 30)


def test_garbled_or_missing_noise_fails(tmp_path):
    with pytest.raises(PlotError, match="numbers only"):
        plot_datasheet.read_noise(CASES / "noise_garbled.json")
    with pytest.raises(PlotError, match="No such file"):
        plot_datasheet.read_noise(tmp_path / "noise_tt.json")
    (tmp_path / "far.json").write_text('{"corner": "tt", "offset_hz": [1e8, 1e9], "pn_dbc": [-140, -150]}')
    with pytest.raises(PlotError, match="10 kHz to 10 MHz"):
        plot_datasheet.read_noise(tmp_path / "far.json")


def test_main_reports_a_bad_input(capsys):
    assert plot_datasheet.main(["noise", "--run", "R0", "--source", "model", str(CASES / "noise_garbled.json")]) == 1
    assert "noise_garbled.json" in capsys.readouterr().err


def test_limits_come_from_the_specification():
    assert plot_datasheet.limit("tuning_low", "max") == 2.40
    assert plot_datasheet.limit("tuning_high", "min") == 2.48
    with pytest.raises(PlotError, match="no min"):
        plot_datasheet.limit("phase_noise", "min")


def groups_record(tmp_path, curve, offsets=(1e5, 1e6)):
    path = tmp_path / "groups.json"
    path.write_text(json.dumps({"corner": "tt", "offset_hz": list(offsets), "pn_dbc": [-100.0] * len(offsets),
                                "groups_curve": curve}))
    return path


def test_group_curves_in_dbc(tmp_path):
    # a term of 2 (2 pi f)^2 is 0 dBc/Hz at f
    unit = [2 * (2 * math.pi * f) ** 2 for f in (1e5, 1e6)]
    curve = [{"core": [unit[0], 0.0], "tank": [0.0, 0.1 * unit[0]], "bias": [0.5 * unit[0], 0.5 * unit[0]]},
             {"core": [0.01 * unit[1], 0.0], "tank": [0.0, 0.001 * unit[1]], "bias": [2 * unit[1], 0.0]}]
    groups = plot_datasheet.read_groups(groups_record(tmp_path, curve), np.array([1e5, 1e6]))
    assert groups["core"] == pytest.approx([0.0, -20.0])
    assert groups["tank"] == pytest.approx([-10.0, -30.0])
    assert groups["bias"] == pytest.approx([0.0, 10 * math.log10(2)])


def test_missing_or_garbled_group_curves_fail(tmp_path):
    offsets = np.array([1e5, 1e6])
    good = {"core": [1.0, 0.0], "tank": [1.0, 0.0], "bias": [1.0, 0.0]}
    for curve, message in (([good], "one entry"), ([good, {"core": [1.0, 0.0], "tank": [1.0, 0.0]}], "name the groups"),
                           ([good, dict(good, bias=[-1.0, 2.0])], "white and a flicker"),
                           ([good, dict(good, core=["x", 0.0])], "numbers only")):
        with pytest.raises(PlotError, match=message):
            plot_datasheet.read_groups(groups_record(tmp_path, curve), offsets)
    with pytest.raises(PlotError, match="groups_curve"):
        plot_datasheet.read_groups(CASES / "noise_tt.json", np.array([1e4] * 7))


# the quadrature pair's four outputs

def write_quad(path, lag_deg=90.0, stop=80e-9, frequency=2.4e9):
    time = np.arange(0, stop, 2e-12)
    phase = 2 * math.pi * frequency * time
    a, b = 0.6 * np.sin(phase), 0.6 * np.sin(phase - math.radians(lag_deg))
    columns = {"tpa": 0.5 + a / 2, "tna": 0.5 - a / 2, "tpb": 0.5 + b / 2, "tnb": 0.5 - b / 2,
               "opa": 0.6 + 0.6 * np.sign(a), "ona": 0.6 - 0.6 * np.sign(a),
               "opb": 0.6 + 0.6 * np.sign(b), "onb": 0.6 - 0.6 * np.sign(b), "isupply": np.full_like(time, 7e-3)}
    data = []
    for name in plot_datasheet.QUAD_NAMES:
        data += [time, columns[name]]
    np.savetxt(path, np.column_stack(data))


def test_quad_traces_of_a_known_pair(tmp_path):
    write_quad(tmp_path / "quad_osc.txt", lag_deg=88.0)
    time, traces, figures = plot_datasheet.read_quad(tmp_path)
    assert figures["fosc_ghz"] == pytest.approx(2.4, rel=1e-4)
    assert figures["b_lag_deg"] == pytest.approx(88.0, abs=0.1)
    # three cycles of 2.4 GHz from a rising crossing of tank A
    assert time[0] == pytest.approx(0.0, abs=0.003)
    assert time[-1] == pytest.approx(1.25, abs=0.003)
    assert traces["tank A"][0] == pytest.approx(0.0, abs=0.02)
    assert traces["tank A"][1] > traces["tank A"][0]
    assert set(traces) == {"tank A", "tank B", "opa", "ona", "opb", "onb"}


def test_garbled_or_missing_quad_run_fails(tmp_path):
    with pytest.raises(PlotError):
        plot_datasheet.read_quad(tmp_path)
    (tmp_path / "quad_osc.txt").write_text("0 1 2\n")
    with pytest.raises(PlotError):
        plot_datasheet.read_quad(tmp_path)
