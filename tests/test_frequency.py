import math
import os

import numpy as np
import pytest

from vco24 import circuit, frequency
from vco24.bench import Values
from vco24.halfcircuit import DRAIN, GATE, TANK, HalfCircuit
from vco24.measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
F0 = 2.4e9
PICO = 1e-12


def sinusoid(phase0=0.3, frequency=F0, span=40e-9, step=1e-12):
    time = np.arange(0, span, step)
    return time, 0.6 * np.cos(2 * math.pi * frequency * time + phase0)


# phases from the peak

def test_phases_count_from_the_peak():
    time, tank = sinusoid()
    at = 20e-9 + np.arange(8) / F0 / 8
    expected = np.mod(2 * math.pi * F0 * at + 0.3, 2 * math.pi)
    got = frequency.peak_phases(time, tank, at)
    assert np.allclose(np.angle(np.exp(1j * (got - expected))), 0, atol=2e-3)


def test_an_inverted_signal_is_half_a_cycle_away():
    time, tank = sinusoid()
    at = [20e-9]
    difference = frequency.peak_phases(time, -tank, at) - frequency.peak_phases(time, tank, at)
    assert abs(np.angle(np.exp(1j * difference))) == pytest.approx(math.pi, abs=2e-3)


def test_a_time_outside_the_cycles_fails():
    time, tank = sinusoid()
    with pytest.raises(MeasureError):
        frequency.peak_phases(time, tank, [39.99e-9])


def test_the_transient_frequency_is_read_from_the_last_stretch():
    time, tank = sinusoid(span=150e-9)
    assert frequency.transient_frequency(time, tank) == pytest.approx(F0, rel=1e-6)
    slow = sinusoid(frequency=F0 / 2, span=150e-9)
    assert frequency.transient_frequency(*slow) == pytest.approx(F0 / 2, rel=1e-6)


def test_a_short_reference_fails():
    with pytest.raises(MeasureError):
        frequency.transient_frequency(*sinusoid(span=5e-9))


# half circuit from the block values

def known_circuit():
    circuit_ = HalfCircuit(1e-9, 1.2)
    circuit_.element(TANK, None, conductance=1e-3, capacitance=1.2 * PICO)
    circuit_.element(TANK, DRAIN, conductance=1 / 94, capacitance=3 * PICO)
    circuit_.element(DRAIN, None, capacitance=0.4 * PICO)
    circuit_.element(DRAIN, GATE, capacitance=1.35 * PICO, mirrored=True)
    circuit_.element(GATE, GATE, capacitance=38e-15, mirrored=True)
    circuit_.element(GATE, None, capacitance=0.15 * PICO)
    circuit_.transistor(TANK, 15e-3, mirrored=True)
    circuit_.transistor(GATE, 5e-3)
    return circuit_


def block_values(circuit_, points=32, tank=2.9 * PICO, coil_scale=1.0):
    """Values as the block deck echoes them, with the tank's blocks split off the tank node."""
    omega = 2 * math.pi * frequency.AC_FREQUENCY
    y = circuit_.admittance(omega)
    y[TANK, TANK] -= 1 / (circuit_.series_resistance + 1j * omega * circuit_.inductance)
    y[TANK, TANK] -= 1j * omega * tank
    values = Values("known")
    for j in range(points):
        for row in range(3):
            for column in range(3):
                values[f"y{j}_{row}_{column}_re"] = y[row, column].real
                values[f"y{j}_{row}_{column}_im"] = y[row, column].imag
        values[f"t{j}_re"], values[f"t{j}_im"] = 0.0, omega * tank
    coil = 1 / (coil_scale * (circuit_.series_resistance + 1j * omega * circuit_.inductance))
    values["coil_re"], values["coil_im"] = coil.real, coil.imag
    return values


THETA = np.arange(32) * 2 * math.pi / 32


def test_the_block_values_give_back_the_circuit():
    rebuilt = frequency.half_circuit(block_values(known_circuit()), THETA)
    assert rebuilt.solve() == pytest.approx(known_circuit().solve(), rel=1e-9)
    assert rebuilt.inductance == pytest.approx(1e-9, rel=1e-9)


def test_twice_the_coil_lowers_the_frequency_by_root_two_at_most():
    plain = frequency.half_circuit(block_values(known_circuit()), THETA).lossless_frequency()
    doubled = frequency.half_circuit(block_values(known_circuit(), coil_scale=2.0), THETA).lossless_frequency()
    assert doubled == pytest.approx(plain / math.sqrt(2), rel=1e-9)


def test_a_missing_block_value_fails():
    values = block_values(known_circuit())
    del values["y5_1_2_im"]
    with pytest.raises(MeasureError):
        frequency.half_circuit(values, THETA)


# netlist pieces

def vco_text():
    with open(os.path.join(ROOT, "ip", "vco.spice")) as handle:
        return handle.read()


def test_the_tank_blocks_get_nets_of_their_own():
    lines = frequency.tank_lines(vco_text(), 3)
    names = [line.split()[0] for line in lines]
    assert "xvar_3" in names and "xbank_3" in names and "xbuf_3" in names
    assert not any(name.startswith(("xcore", "xcoil", "xtail")) for name in names)
    assert all(" ts " not in f" {line} " for line in lines)
    assert any(line.startswith("xvar_3 k3_tp k3_tn k3_vtune 0 ") for line in lines)


def test_the_buffer_gates_are_found_behind_their_mims():
    with open(os.path.join(ROOT, "ip", "vco_buffer.spice")) as handle:
        assert circuit.coupled_nets(handle.read(), "vco_buffer") == ["gate_p", "gate_n"]


def test_a_cell_without_mims_has_no_coupled_nets():
    text = ".subckt plain a b\nr1 a b 1k\nxm1 a b 0 0 sg13_lv_nmos w=1u l=0.13u\n.ends\n"
    assert circuit.coupled_nets(text, "plain") == []
    with pytest.raises(MeasureError):
        circuit.coupled_nets(text, "missing")


# model frequency and its error

PHASES = np.arange(32) * 2 * math.pi / 32


def test_a_tenth_third_harmonic_lowers_the_first_harmonic_frequency_four_percent():
    tank = 1.6 * np.cos(PHASES) + 0.16 * np.cos(3 * PHASES)
    lowered, shift = frequency.model_frequency(2.5e9, PHASES, tank)
    assert shift == pytest.approx(-0.04, rel=1e-9)
    assert lowered == pytest.approx(2.4e9, rel=1e-9)


def test_error_is_a_magnitude_in_either_order():
    assert frequency.error_pct(2.412e9, 2.4e9) == pytest.approx(0.5, rel=1e-9)
    assert frequency.error_pct(2.388e9, 2.4e9) == pytest.approx(0.5, rel=1e-9)
    assert frequency.error_pct(4.8e9, 2.4e9) == pytest.approx(100, rel=1e-9)


def test_error_of_a_missing_frequency_fails():
    with pytest.raises(MeasureError):
        frequency.error_pct(2.4e9, 0.0)
    with pytest.raises(MeasureError):
        frequency.error_pct(float("nan"), 2.4e9)


def test_held_core_nets_are_the_coupled_nmos_gates():
    case = os.path.join(os.path.dirname(__file__), "cases", "core_coupled_gates.spice")
    with open(case) as handle:
        assert frequency.held_core_nets(handle.read()) == ["np", "nn"]
    with open(os.path.join(os.path.dirname(__file__), "..", "ip", "vco_core.spice")) as handle:
        text = handle.read()
    held = frequency.held_core_nets(text)
    assert "dp" not in held and "dn" not in held
