import math
import pathlib

import numpy as np
import pytest

from vco24 import measure

CASES = pathlib.Path(__file__).parent / "cases"
NS = 1e-9


def sine(frequency, amplitude=1.0, stop=60 * NS, step=1e-12, phase=0.0, offset=0.0):
    time = np.arange(0, stop, step)
    return time, offset + amplitude * np.sin(2 * math.pi * frequency * time + phase)


# crossings and frequency

def test_rising_and_falling_crossings_of_a_sine():
    time, signal = sine(1e9, stop=5.5 * NS)
    rising = measure.crossings(time, signal, edge="rise")
    falling = measure.crossings(time, signal, edge="fall")
    # sin rises through zero at whole ns (the first sample is exactly zero, not a crossing)
    assert rising == pytest.approx([1e-9, 2e-9, 3e-9, 4e-9, 5e-9], abs=1e-15)
    assert falling == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9, 4.5e-9, 5.5e-9][:len(falling)], abs=1e-15)


def test_crossing_level_is_honoured():
    time, signal = sine(1e9, stop=2 * NS)
    # sin = 0.5 on the way up at 1/12 of a period, and down at 5/12
    assert measure.crossings(time, signal, 0.5, "rise")[0] == pytest.approx(1e-9 / 12, abs=2e-14)
    assert measure.crossings(time, signal, 0.5, "fall")[0] == pytest.approx(5e-9 / 12, abs=2e-14)


def test_unknown_edge_is_refused():
    time, signal = sine(1e9, stop=2 * NS)
    with pytest.raises(ValueError):
        measure.crossings(time, signal, edge="both")


def test_frequency_of_a_known_sine():
    time, signal = sine(2.44e9)
    value, end = measure.frequency(time, signal, 30 * NS, 20)
    assert value == pytest.approx(2.44e9, rel=1e-6)
    first = math.ceil(30 * NS * 2.44e9) / 2.44e9
    assert end == pytest.approx(first + 20 / 2.44e9, abs=1e-14)


def test_frequency_tells_a_factor_of_two():
    time, signal = sine(1.22e9)
    value, _ = measure.frequency(time, signal, 30 * NS, 20)
    assert value == pytest.approx(1.22e9, rel=1e-6)


def test_frequency_with_too_few_cycles_fails():
    time, signal = sine(2.44e9, stop=35 * NS)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, signal, 30 * NS, 20)


def test_frequency_of_a_flat_line_fails():
    time = np.arange(0, 60 * NS, 1e-12)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, np.full_like(time, 0.6), 30 * NS, 20)


# windows

def test_peak_to_peak_and_mean():
    time, signal = sine(2.44e9, amplitude=0.3, offset=0.6)
    assert measure.peak_to_peak(time, signal, 30 * NS, 50 * NS) == pytest.approx(0.6, rel=1e-4)
    assert measure.mean(time, signal, 30 * NS, 30 * NS + 40 / 2.44e9) == pytest.approx(0.6, abs=1e-6)


def test_mean_on_an_uneven_step():
    time = np.sort(np.concatenate([np.linspace(0, 1, 11), np.linspace(0.5, 0.6, 50)]))
    time = np.unique(time)
    assert measure.mean(time, 3 * time, 0, 1) == pytest.approx(1.5, rel=1e-12)


def test_window_outside_the_data_fails():
    time, signal = sine(1e9, stop=10 * NS)
    with pytest.raises(measure.MeasureError):
        measure.peak_to_peak(time, signal, 5 * NS, 20 * NS)
    with pytest.raises(measure.MeasureError):
        measure.mean(time, signal, 5 * NS, 5 * NS)


def test_farthest_from_a_level_on_either_side():
    time, signal = sine(1e9, amplitude=0.05, offset=0.02, stop=10 * NS)
    # up to 0.07 above zero, down to 0.03 below it
    assert measure.farthest(time, signal, 2 * NS, 8 * NS) == pytest.approx(0.07, rel=1e-6)
    assert measure.farthest(time, -signal, 2 * NS, 8 * NS) == pytest.approx(0.07, rel=1e-6)
    assert measure.farthest(time, signal, 2 * NS, 8 * NS, level=0.04) == pytest.approx(0.07, rel=1e-6)
    assert measure.farthest(time, signal, 2 * NS, 8 * NS, level=-0.01) == pytest.approx(0.08, rel=1e-6)


def test_farthest_sees_only_its_window():
    time = np.linspace(0, 10 * NS, 1001)
    signal = np.where(time < 5 * NS, 0.5, 0.01)
    assert measure.farthest(time, signal, 6 * NS, 10 * NS) == pytest.approx(0.01)
    with pytest.raises(measure.MeasureError):
        measure.farthest(time, signal, 6 * NS, 12 * NS)


def test_values_at_crossings():
    time, reference = sine(1e9, stop=10 * NS)
    _, lagging = sine(1e9, stop=10 * NS, phase=-math.pi / 2)
    # a quarter period after the reference, the lagging sine is at -1 when the reference rises
    assert measure.at_crossings(time, reference, lagging, 2 * NS, 8 * NS, "rise") == pytest.approx(-1, abs=1e-4)
    assert measure.at_crossings(time, reference, lagging, 2 * NS, 8 * NS, "fall") == pytest.approx(1, abs=1e-4)
    with pytest.raises(measure.MeasureError):
        measure.at_crossings(time, reference, lagging, 2.1 * NS, 2.2 * NS, "rise")


# envelope, start-up and ripple

def growing(tau, stop=205 * NS, enable=5 * NS, final=1.2, frequency=2.44e9, ripple=0.0):
    time = np.arange(0, stop, 1e-12)
    grow = np.where(time > enable, 1 - np.exp(-(time - enable) / tau), 0.0)
    envelope = 0.5 * final * grow * (1 + 0.5 * ripple * np.sin(2 * math.pi * 20e6 * time))
    return time, envelope * np.sin(2 * math.pi * frequency * time)


def test_envelope_of_a_steady_sine():
    time, signal = sine(2.44e9, amplitude=0.6)
    mids, amplitudes = measure.envelope(time, signal)
    assert len(mids) > 100
    assert amplitudes == pytest.approx(1.2, rel=1e-4)


def test_t90_of_a_known_exponential():
    tau = 6 * NS
    time, signal = growing(tau)
    mids, amplitudes = measure.envelope(time, signal)
    final = measure.final_swing(mids, amplitudes, time[-1], 100 * NS)
    assert final == pytest.approx(1.2, rel=1e-3)
    # 90 % of an exponential settling is tau ln 10 after the start, within one cycle of the envelope
    assert measure.t90(mids, amplitudes, 5 * NS, final) == pytest.approx(tau * math.log(10), abs=1 / 2.44e9)


def test_t90_tells_a_factor_of_two_in_the_time_constant():
    time, signal = growing(12 * NS)
    mids, amplitudes = measure.envelope(time, signal)
    final = measure.final_swing(mids, amplitudes, time[-1], 100 * NS)
    assert measure.t90(mids, amplitudes, 5 * NS, final) == pytest.approx(12 * NS * math.log(10), abs=1 / 2.44e9)


def test_t90_without_a_final_amplitude_fails():
    with pytest.raises(measure.MeasureError):
        measure.t90(np.array([1e-9, 2e-9]), np.array([0.0, 0.0]), 0, 0.0)


def test_t90_of_a_decaying_envelope_fails():
    mids = np.linspace(0, 100e-9, 50)
    amplitudes = np.linspace(1.0, 0.5, 50)
    with pytest.raises(measure.MeasureError):
        measure.t90(mids, amplitudes, 0, 0.8)


def test_final_swing_of_a_dead_run_is_zero():
    time = np.arange(0, 205 * NS, 1e-12)
    mids, amplitudes = measure.envelope(time, 1e-4 * np.ones_like(time))
    assert measure.final_swing(mids, amplitudes, time[-1], 100 * NS) == 0.0


def test_ripple_of_a_modulated_envelope():
    time, signal = growing(2 * NS, ripple=0.1)
    mids, amplitudes = measure.envelope(time, signal)
    # 10 % peak-to-peak modulation of the envelope, sampled once a cycle
    assert measure.ripple_pct(mids, amplitudes, time[-1], 100 * NS) == pytest.approx(10.0, abs=0.3)


def test_ripple_of_a_steady_envelope_is_small():
    time, signal = growing(2 * NS)
    mids, amplitudes = measure.envelope(time, signal)
    assert measure.ripple_pct(mids, amplitudes, time[-1], 100 * NS) < 0.05


# tuning

def test_tuning_span_with_overlap_in_either_order():
    ranges = {0: (2.50e9, 2.60e9), 1: (2.45e9, 2.52e9), 2: (2.40e9, 2.46e9)}
    expected = (2.40e9, 2.60e9, 0.01e9)
    assert measure.tuning_span(ranges) == pytest.approx(expected)
    assert measure.tuning_span(dict(reversed(list(ranges.items())))) == pytest.approx(expected)


def test_tuning_gap_is_negative():
    ranges = {0: (2.50e9, 2.60e9), 1: (2.40e9, 2.48e9)}
    assert measure.tuning_span(ranges)[2] == pytest.approx(-0.02e9)


def test_least_overlap_is_picked_in_either_order():
    wide = {0: (2.50e9, 2.60e9), 1: (2.44e9, 2.53e9), 2: (2.40e9, 2.46e9)}
    # overlaps: 0/1 is 30 MHz, 1/2 is 20 MHz; the order of the codes must not matter
    assert measure.tuning_span(wide)[2] == pytest.approx(0.02e9)
    narrow = {0: (2.50e9, 2.60e9), 1: (2.44e9, 2.51e9), 2: (2.40e9, 2.47e9)}
    assert measure.tuning_span(narrow)[2] == pytest.approx(0.01e9)


def test_tuning_range_that_falls_fails():
    with pytest.raises(measure.MeasureError):
        measure.tuning_span({0: (2.5e9, 2.4e9), 1: (2.3e9, 2.4e9)})
    with pytest.raises(measure.MeasureError):
        measure.tuning_span({0: (2.4e9, 2.5e9)})


# reading wrdata files

def test_read_table(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0 0.1 0 0.2\n1e-12 0.3 1e-12 0.4\n")
    table = measure.read_table(path, ["a", "b"])
    assert table["time"] == pytest.approx([0, 1e-12])
    assert table["a"] == pytest.approx([0.1, 0.3])
    assert table["b"] == pytest.approx([0.2, 0.4])


@pytest.mark.parametrize("name", ["garbled_value.txt", "short_row.txt", "empty.txt", "time_backwards.txt"])
def test_garbled_tables_fail(name):
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / name, ["a", "b"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        measure.read_table(tmp_path / "absent.txt", ["a"])


def test_range_in_steps_in_either_order():
    # centres 2.55, 2.50 and 2.45 GHz; ranges 0.08, 0.06 and 0.07 GHz; steps of 0.05 GHz
    ranges = {0: (2.51e9, 2.59e9), 1: (2.47e9, 2.53e9), 2: (2.415e9, 2.485e9)}
    # the lower code of each pair is judged: 0.06/0.05 and 0.07/0.05
    assert measure.range_in_steps(ranges) == pytest.approx(1.2)
    assert measure.range_in_steps(dict(reversed(list(ranges.items())))) == pytest.approx(1.2)


def test_range_in_steps_of_a_falling_range_fails():
    with pytest.raises(measure.MeasureError):
        measure.range_in_steps({0: (2.5e9, 2.4e9), 1: (2.3e9, 2.4e9)})


# quadrature lag of one oscillation behind another

@pytest.mark.parametrize("lag", [90.0, 30.0, -90.0, 179.0])
def test_quadrature_lag_of_two_sines(lag):
    time, first = sine(2.44e9, stop=20 * NS)
    _, second = sine(2.44e9, stop=20 * NS, phase=-math.radians(lag))
    assert measure.quadrature_lag(time, first, second, 1 * NS, 20) == pytest.approx(lag, abs=0.05)


def test_quadrature_lag_is_against_the_period_of_the_same_cycles():
    # the same 0.1 ns delay is 90 degrees at 2.5 GHz and 45 degrees at 1.25 GHz
    for frequency, expected in ((2.5e9, 90.0), (1.25e9, 45.0)):
        time, first = sine(frequency, stop=40 * NS)
        second = np.interp(time - 0.1 * NS, time, first)
        assert measure.quadrature_lag(time, first, second, 2 * NS, 20) == pytest.approx(expected, abs=0.05)


def test_quadrature_lag_averages_rising_and_falling_crossings():
    # an offset on the second signal moves its rising crossings later and its falling ones earlier
    time, first = sine(1e9, stop=30 * NS)
    _, second = sine(1e9, stop=30 * NS, phase=-math.pi / 2, offset=0.1)
    assert measure.quadrature_lag(time, first, second, 1 * NS, 20) == pytest.approx(90.0, abs=0.05)


def test_quadrature_lag_needs_enough_cycles():
    time, first = sine(1e9, stop=10 * NS)
    with pytest.raises(measure.MeasureError):
        measure.quadrature_lag(time, first, first, 1 * NS, 20)


def test_quadrature_lag_needs_the_second_signal():
    time, first = sine(1e9, stop=30 * NS)
    with pytest.raises(measure.MeasureError):
        measure.quadrature_lag(time, first, np.full_like(first, 0.3), 1 * NS, 20)


# lag in each period

@pytest.mark.parametrize("lag", [90.0, -60.0])
def test_cycle_lags_of_two_sines(lag):
    time, first = sine(2.5e9, stop=10 * NS)
    _, second = sine(2.5e9, stop=10 * NS, phase=-math.radians(lag))
    mids, lags = measure.cycle_lags(time, first, second, 1 * NS, 9 * NS)
    assert len(lags) >= 18
    assert np.all(np.diff(mids) == pytest.approx(0.4 * NS, rel=1e-3))
    assert lags == pytest.approx(np.full(len(lags), lag), abs=0.1)


def test_cycle_lags_follow_a_step_of_the_lag():
    # the second signal moves from 90 to 45 degrees behind at 5 ns
    time, first = sine(1e9, stop=10 * NS)
    shift = np.where(time < 5 * NS, math.pi / 2, math.pi / 4)
    second = np.sin(2 * math.pi * 1e9 * time - shift)
    mids, lags = measure.cycle_lags(time, first, second, 0.5 * NS, 9.5 * NS)
    assert lags[mids < 4 * NS] == pytest.approx(90.0, abs=0.1)
    assert lags[mids > 6 * NS] == pytest.approx(45.0, abs=0.1)


def test_cycle_lags_need_cycles_and_the_second_signal():
    time, first = sine(1e9, stop=10 * NS)
    with pytest.raises(measure.MeasureError):
        measure.cycle_lags(time, first, first, 8 * NS, 9 * NS)
    with pytest.raises(measure.MeasureError):
        measure.cycle_lags(time, first, np.full_like(first, 0.3), 1 * NS, 9 * NS)
