import math

import numpy as np
import pytest

from vco24.halfcircuit import DRAIN, GATE, TANK, HalfCircuit, first_harmonic, from_admittance, harmonic_shift
from vco24.measure import MeasureError

PICO = 1e-12


def series(a, b):
    return a * b / (a + b)


def resonance(inductance, capacitance):
    return 1 / (2 * math.pi * math.sqrt(inductance * capacitance))


def core(ccpl=4 * PICO, cb=1 * PICO, cg=1 * PICO, cdrain=0.0, cvar=4 * PICO, inductance=1e-9):
    circuit = HalfCircuit(inductance)
    circuit.element(TANK, None, capacitance=cvar)
    circuit.element(TANK, DRAIN, capacitance=ccpl)
    if cdrain:
        circuit.element(DRAIN, None, capacitance=cdrain)
    if cb:
        circuit.element(DRAIN, GATE, capacitance=cb, mirrored=True)
    if cg:
        circuit.element(GATE, GATE, capacitance=cg, mirrored=True)
    return circuit


# the architecture's cases

def test_the_worked_case_gives_2354_mhz():
    assert core().lossless_frequency() == pytest.approx(2.354e9, rel=5e-4)


def test_without_cg_the_gate_follows_and_cb_carries_nothing():
    circuit = core(cg=0.0, cdrain=0.5 * PICO)
    assert circuit.lossless_frequency() == pytest.approx(resonance(1e-9, 4 * PICO + series(4 * PICO, 0.5 * PICO)), rel=1e-9)


def test_a_very_large_ccpl_puts_the_drain_side_on_the_tank():
    circuit = core(ccpl=1e-3, cdrain=0.5 * PICO)
    drain_side = 0.5 * PICO + series(1 * PICO, 2 * PICO)
    assert circuit.lossless_frequency() == pytest.approx(resonance(1e-9, 4 * PICO + drain_side), rel=1e-6)


def test_without_cb_and_cg_the_gate_drops_out():
    circuit = core(cb=0.0, cg=0.0, cdrain=0.5 * PICO)
    assert circuit.live_nodes() == [TANK, DRAIN]
    assert circuit.lossless_frequency() == pytest.approx(resonance(1e-9, 4 * PICO + series(4 * PICO, 0.5 * PICO)), rel=1e-9)


def test_twice_the_ccpl_takes_more_of_the_drain_side():
    drain_side = series(1 * PICO, 2 * PICO)
    assert core(ccpl=8 * PICO).lossless_frequency() == pytest.approx(resonance(1e-9, 4 * PICO + series(8 * PICO, drain_side)), rel=1e-9)


# first-harmonic capacitance

THETA = np.arange(32) * 2 * math.pi / 32


def test_a_constant_capacitance_is_kept():
    assert first_harmonic(THETA, np.full(32, 3 * PICO)) == pytest.approx(3 * PICO, rel=1e-12)


def test_the_second_harmonic_counts_from_the_peak():
    # v = V cos(theta): C0 + C2 cos(2 theta) weighs C0 - C2/2, and C0 + C2/2 if theta were taken
    # from the zero crossing
    values = 2 * PICO + 0.5 * PICO * np.cos(2 * THETA)
    assert first_harmonic(THETA, values) == pytest.approx(1.75 * PICO, rel=1e-9)
    assert first_harmonic(THETA + math.pi / 2, values) == pytest.approx(2.25 * PICO, rel=1e-9)


def test_the_order_of_the_samples_does_not_matter():
    values = 2 * PICO + 0.5 * PICO * np.cos(2 * THETA) + 0.1 * PICO * np.sin(THETA)
    order = np.random.default_rng(7).permutation(32)
    assert first_harmonic(THETA[order], values[order]) == pytest.approx(first_harmonic(THETA, values), rel=1e-12)


def test_matrices_are_averaged_entry_by_entry():
    values = np.stack([np.eye(3) * (1 + np.cos(2 * t)) for t in THETA])
    assert first_harmonic(THETA, values) == pytest.approx(0.5 * np.eye(3))


@pytest.mark.parametrize("theta, values", [
    (THETA[:4], np.ones(4)),
    (THETA, np.ones(31)),
    (THETA, np.where(THETA > 1, 1.0, np.nan)),
    (np.concatenate([THETA[:16], THETA[:16]]), np.ones(32)),
    (THETA[THETA < 3], np.ones(np.count_nonzero(THETA < 3))),
])
def test_garbled_samples_fail(theta, values):
    with pytest.raises(MeasureError):
        first_harmonic(theta, values)


# frequency and transconductance together

def lossy(gm, mirrored=True, control=TANK):
    circuit = core(ccpl=1e-3, cb=1 * PICO, cg=1 * PICO)
    circuit.element(TANK, None, conductance=1 / 300)
    circuit.transistor(control, gm, mirrored=mirrored)
    return circuit


def test_the_nmos_just_cancels_the_tank_loss():
    frequency, scale = lossy(10e-3).solve()
    assert scale == pytest.approx((1 / 300) / 10e-3, rel=1e-3)
    assert frequency == pytest.approx(lossy(10e-3).lossless_frequency(), rel=1e-4)


def test_twice_the_transconductance_halves_the_scale():
    assert lossy(20e-3).solve()[1] == pytest.approx(0.5 * lossy(10e-3).solve()[1], rel=1e-6)


def test_the_pmos_works_through_the_divider():
    # V3 = -alpha V2 with alpha = Cb / (Cb + 2 Cg) = 1/3
    frequency, scale = lossy(10e-3, mirrored=False, control=GATE).solve()
    assert scale == pytest.approx((1 / 300) / (10e-3 / 3), rel=1e-3)


def test_a_transconductance_of_the_wrong_sign_fails():
    with pytest.raises(MeasureError):
        lossy(10e-3, mirrored=False).solve()


def test_no_transconductance_fails():
    circuit = core()
    circuit.element(TANK, None, conductance=1 / 300)
    with pytest.raises(MeasureError):
        circuit.solve()


def test_coil_resistance_lowers_the_frequency_and_needs_more_gain():
    plain = lossy(10e-3)
    resistive = lossy(10e-3)
    resistive.series_resistance = 1.0
    f_plain, k_plain = plain.solve()
    f_resistive, k_resistive = resistive.solve()
    assert f_resistive < f_plain
    assert k_resistive > 1.1 * k_plain


def test_a_measured_admittance_gives_back_its_circuit():
    circuit = lossy(10e-3)
    circuit.transistor(GATE, 4e-3)
    circuit.element(DRAIN, None, conductance=1e-3, capacitance=0.3 * PICO)
    omega = 2 * math.pi * 2.4e9
    rebuilt = from_admittance(circuit.admittance(omega) - np.diag([1 / (1j * omega * 1e-9), 0, 0]), omega, 1e-9, 0.0)
    assert rebuilt.solve() == pytest.approx(circuit.solve(), rel=1e-9)


def test_a_garbled_admittance_fails():
    with pytest.raises(MeasureError):
        from_admittance(np.full((3, 3), np.nan), 1.5e10, 1e-9, 0.0)
    with pytest.raises(MeasureError):
        from_admittance(np.ones((2, 2)), 1.5e10, 1e-9, 0.0)


# harmonic shift of the tank voltage

PHASES = np.arange(32) * 2 * math.pi / 32


def test_third_harmonic_of_a_tenth_shifts_four_percent_down():
    voltage = np.cos(PHASES) + 0.1 * np.cos(3 * PHASES)
    assert harmonic_shift(PHASES, voltage) == pytest.approx(-0.04, rel=1e-9)


def test_twice_the_harmonic_shifts_four_times_as_far():
    voltage = 0.8 * np.cos(PHASES) + 0.16 * np.sin(3 * PHASES)
    assert harmonic_shift(PHASES, voltage) == pytest.approx(-0.16, rel=1e-9)


def test_second_harmonic_and_phase_origin():
    voltage = np.cos(PHASES + 0.7) + 0.1 * np.cos(2 * PHASES + 0.3)
    assert harmonic_shift(PHASES + 1.1, voltage) == pytest.approx(-0.015, rel=1e-9)


def test_pure_sine_has_no_shift():
    assert harmonic_shift(PHASES, np.cos(PHASES)) == pytest.approx(0.0, abs=1e-12)


def test_harmonic_shift_fails_on_bad_input():
    with pytest.raises(MeasureError, match="can't resolve"):
        harmonic_shift(PHASES[::3], np.cos(PHASES[::3]))
    with pytest.raises(MeasureError, match="no fundamental"):
        harmonic_shift(PHASES, np.zeros(32))
    with pytest.raises(MeasureError, match="non-finite"):
        harmonic_shift(PHASES, np.where(PHASES > 3, np.nan, 1.0))
    with pytest.raises(MeasureError, match="values for"):
        harmonic_shift(PHASES, np.cos(PHASES[:31]))
