import math

import numpy as np
import pytest

from vco24 import noise
from vco24.measure import MeasureError

KT = noise.BOLTZMANN * 300
PHASES = 2 * math.pi * np.arange(16) / 16


def tank_terms(capacitance=2.13e-12, peak=0.6, resistance=368.0, density_scale=1.0, charge_scale=1.0):
    """An ideal parallel tank driven by its own loss, with dphi/dq = sin(phi) / (C V) across it."""
    sensitivity = np.sin(PHASES) / (capacitance * peak) / charge_scale
    white = np.full(16, density_scale * 4 * KT / resistance)
    return noise.source_terms(PHASES, sensitivity, white, np.zeros(16))


def test_tank_gives_the_leeson_figure():
    white, flicker = tank_terms()
    assert flicker == 0
    assert noise.to_dbc(white, 1e6) == pytest.approx(-127.6, abs=0.1)
    assert noise.leeson_dbc(2e-9, 2.13e-12, 368.0, 0.6, 300, 1e6) == pytest.approx(-127.6, abs=0.05)


def test_twice_the_density_is_3_db_worse():
    base = noise.to_dbc(sum(tank_terms()), 1e6)
    assert noise.to_dbc(sum(tank_terms(density_scale=2)), 1e6) - base == pytest.approx(3.01, abs=0.01)


def test_twice_the_kick_charge_halves_dphi_dq_and_gains_6_db():
    base = noise.to_dbc(sum(tank_terms()), 1e6)
    assert noise.to_dbc(sum(tank_terms(charge_scale=2)), 1e6) - base == pytest.approx(-6.02, abs=0.01)


def test_flicker_takes_the_cycle_mean_of_the_sensitivity():
    sensitivity = 1e12 * (0.5 + np.sin(PHASES))
    flicker = np.full(16, 4e-22)
    white, part = noise.source_terms(PHASES, sensitivity, np.zeros(16), flicker)
    assert white == 0
    assert part == pytest.approx((0.5e12 * 2e-11) ** 2, rel=1e-9)


def test_flicker_of_an_odd_sensitivity_cancels():
    _, part = noise.source_terms(PHASES, np.sin(PHASES), np.zeros(16), np.full(16, 1e-20))
    assert part == pytest.approx(0, abs=1e-30)


def test_cycle_mean_is_the_same_in_either_order():
    values = 1 + np.cos(PHASES) + 0.3 * np.sin(2 * PHASES)
    assert noise.cycle_mean(PHASES, values) == pytest.approx(1.0, rel=1e-12)
    assert noise.cycle_mean(PHASES[::-1], values[::-1]) == pytest.approx(1.0, rel=1e-12)


def test_cycle_mean_of_uneven_phases():
    phases = np.sort(np.mod(PHASES + 0.05 * np.sin(3 * PHASES), 2 * math.pi))
    assert noise.cycle_mean(phases, np.cos(phases) ** 2) == pytest.approx(0.5, rel=2e-2)


def test_periodic_interpolation_wraps():
    values = np.cos(PHASES)
    assert noise.periodic_interp(PHASES, values, [2 * math.pi - 1e-9])[0] == pytest.approx(1.0, abs=1e-6)
    assert noise.periodic_interp(PHASES, values, [-math.pi])[0] == pytest.approx(-1.0, abs=1e-9)


def waveforms(steps, frequency=2.4e9, stop=40e-9):
    """A reference sine and a copy whose phase jumps by each step at its time."""
    time = np.arange(0, stop, 1e-12)
    phase = np.zeros_like(time)
    for at, step in steps:
        phase += np.where(time >= at, step, 0.0)
    return time, np.sin(2 * math.pi * frequency * time), np.sin(2 * math.pi * frequency * time + phase)


def test_kick_shifts_of_known_steps_with_their_signs():
    steps = [(10e-9, 0.02), (20e-9, -0.01), (30e-9, 0.005)]
    time, ref, kicked = waveforms(steps)
    shifts = noise.kick_shifts(time, ref, time, kicked, [t for t, _ in steps], 2e-9, 2.4e9)
    assert shifts == pytest.approx([0.02, -0.01, 0.005], abs=2e-4)


def test_a_leading_waveform_has_a_positive_offset():
    time, ref, kicked = waveforms([(0.0, 0.1)])
    assert noise.phase_offset(time, ref, time, kicked, 10e-9, 20e-9, 2.4e9) == pytest.approx(0.1, abs=1e-4)
    assert noise.phase_offset(time, kicked, time, ref, 10e-9, 20e-9, 2.4e9) == pytest.approx(-0.1, abs=1e-4)


def test_cycle_phases_from_the_rising_crossing():
    time, ref, _ = waveforms([])
    period = 1 / 2.4e9
    phases = noise.cycle_phases(time, ref, [10 * period + period / 4, 20 * period + 3 * period / 4])
    assert phases == pytest.approx([math.pi / 2, 3 * math.pi / 2], abs=1e-3)


def test_kicks_closer_than_the_window_fail():
    time, ref, kicked = waveforms([])
    with pytest.raises(MeasureError):
        noise.kick_shifts(time, ref, time, kicked, [10e-9, 11e-9], 2e-9, 2.4e9)


def test_a_flat_kicked_run_fails():
    time, ref, _ = waveforms([])
    with pytest.raises(MeasureError):
        noise.phase_offset(time, ref, time, np.zeros_like(time), 10e-9, 20e-9, 2.4e9)


@pytest.mark.parametrize("bad", [np.nan, -1e-24])
def test_bad_densities_fail(bad):
    white = np.full(16, 1e-24)
    white[3] = bad
    with pytest.raises(MeasureError):
        noise.source_terms(PHASES, np.ones(16), white, np.zeros(16))


@pytest.mark.parametrize("total", [0.0, -1.0, math.nan])
def test_a_sum_that_is_not_positive_fails(total):
    with pytest.raises(MeasureError):
        noise.to_dbc(total, 1e6)


def test_too_few_or_repeated_phases_fail():
    with pytest.raises(MeasureError):
        noise.cycle_mean([0.0, 1.0], [1.0, 2.0])
    with pytest.raises(MeasureError):
        noise.cycle_mean([0.0, 1.0, 1.0], [1.0, 2.0, 3.0])
