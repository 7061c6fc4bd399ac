"""Oscillation frequency of VCO24 from the half circuit of its core and tank.

The half circuit has three nodes: V1 the tank node (tp), V2 the drain (dp) and V3 the PMOS gate
(gp). The other half runs in antiphase, so an element from a node to the mirror of another (Cb
from dn to gp) carries y (Va + Vb), and the NMOS gate sees -V1. Every element is a first-harmonic
admittance G + jwC, and the large-signal transconductances of the drain row are solved for
together with the frequency, as the value that just cancels the loss.
"""

import math

import numpy as np

from vco24.measure import MeasureError

TANK, DRAIN, GATE = 0, 1, 2
NODES = ("tank", "drain", "gate")


def cycle_weights(theta, count):
    """Sorting order and periodic trapezoid weight of each phase, with the phases checked."""
    theta = np.mod(np.asarray(theta, dtype=float), 2 * math.pi)
    if theta.ndim != 1 or len(theta) < 8:
        raise MeasureError(f"{theta.size} phases, need at least 8 for a cycle average")
    if count != len(theta):
        raise MeasureError(f"{count} values for {len(theta)} phases")
    order = np.argsort(theta)
    theta = theta[order]
    if np.any(np.diff(theta) <= 0):
        raise MeasureError("two samples at the same phase")
    gaps = np.diff(np.concatenate([theta, [theta[0] + 2 * math.pi]]))
    if gaps.max() > 4 * 2 * math.pi / len(theta):
        raise MeasureError(f"the phases leave a gap of {math.degrees(gaps.max()):.0f} degrees in the cycle")
    # half of the gap on either side
    return order, theta, 0.5 * (gaps + np.roll(gaps, 1))


def first_harmonic(theta, values):
    """C_eff = (1/pi) integral of C(theta) sin^2(theta) over one cycle, with v = V cos(theta).

    theta is taken from the voltage's peak. values may carry further axes after the phase axis
    (a matrix at each phase).
    """
    values = np.asarray(values, dtype=float)
    order, theta, weight = cycle_weights(theta, values.shape[0] if values.ndim else 0)
    if not np.all(np.isfinite(values)):
        raise MeasureError("non-finite sample in a first-harmonic average")
    return np.tensordot(weight * np.sin(theta) ** 2, values[order], axes=1) / math.pi


def harmonic_shift(theta, voltage, highest=7):
    """Relative frequency shift -1/2 sum over n >= 2 of (n^2 - 1) (V_n / V_1)^2 of the tank voltage.

    The harmonics' reactive power must balance the fundamental's, so a tank whose voltage carries
    harmonics runs below the first-harmonic resonance ("Interdependence of frequency variation
    and harmonic content", Groszkowski).
    """
    voltage = np.asarray(voltage, dtype=float)
    order, theta, weight = cycle_weights(theta, voltage.shape[0] if voltage.ndim == 1 else -1)
    if not np.all(np.isfinite(voltage)):
        raise MeasureError("non-finite sample of the tank voltage")
    if 2 * highest >= len(theta):
        raise MeasureError(f"{len(theta)} phases can't resolve harmonic {highest}")
    voltage = voltage[order]
    amplitude = [abs(np.sum(weight * voltage * np.exp(-1j * n * theta))) / math.pi for n in range(1, highest + 1)]
    if not amplitude[0] > 0:
        raise MeasureError("the tank voltage has no fundamental")
    return -0.5 * sum((n * n - 1) * (amplitude[n - 1] / amplitude[0]) ** 2 for n in range(2, highest + 1))


class HalfCircuit:
    """Nodal admittance Y(w) = G + jwC + coil, with the drain row's transconductance scaled by k."""

    def __init__(self, inductance, series_resistance=0.0):
        if not inductance > 0:
            raise MeasureError(f"half-circuit inductance {inductance!r} is not positive")
        self.inductance, self.series_resistance = inductance, series_resistance
        self.conductance = np.zeros((3, 3))
        self.capacitance = np.zeros((3, 3))
        self.transconductance = np.zeros(3)
        self.transcapacitance = np.zeros(3)

    def element(self, a, b, conductance=0.0, capacitance=0.0, mirrored=False):
        """An element from node a to node b, or to b's mirror, or to ground when b is None."""
        for matrix, value in ((self.conductance, conductance), (self.capacitance, capacitance)):
            if b is None:
                matrix[a, a] += value
            elif mirrored and a == b:
                matrix[a, a] += 2 * value
            else:
                sign = 1 if mirrored else -1
                matrix[a, a] += value
                matrix[b, b] += value
                matrix[a, b] += sign * value
                matrix[b, a] += sign * value
        return self

    def transistor(self, control, gm, mirrored=False):
        """Drain current gm times the control node's voltage, or its mirror's, leaving the drain."""
        self.transconductance[control] += -gm if mirrored else gm
        return self

    def admittance(self, omega, scale=1.0):
        y = self.conductance + 1j * omega * self.capacitance
        y[TANK, TANK] += 1 / (self.series_resistance + 1j * omega * self.inductance)
        y[DRAIN, :] += scale * (self.transconductance + 1j * omega * self.transcapacitance)
        live = self.live_nodes()
        return y[np.ix_(live, live)]

    def live_nodes(self):
        """Nodes that carry any element; a gate with no Cb or Cg drops out."""
        used = (np.abs(self.capacitance) + np.abs(self.conductance)).sum(axis=1) > 0
        used[TANK] = True
        used[DRAIN] |= np.any(self.transconductance != 0)
        return [node for node in range(3) if used[node]]

    def tank_capacitance(self):
        """Capacitance seen at the tank: C11 less what the other nodes take in series (Schur complement)."""
        live = self.live_nodes()
        c = self.capacitance[np.ix_(live, live)]
        if len(live) == 1:
            return float(c[0, 0])
        rest = c[1:, 1:]
        if abs(np.linalg.det(rest)) <= 0:
            raise MeasureError("a node of the half circuit has no capacitance")
        return float(c[0, 0] - c[0, 1:] @ np.linalg.solve(rest, c[1:, 0]))

    def lossless_frequency(self):
        """Resonance with no loss and no transconductance, in Hz."""
        capacitance = self.tank_capacitance()
        if not capacitance > 0:
            raise MeasureError(f"tank capacitance {capacitance!r} is not positive")
        return 1 / (2 * math.pi * math.sqrt(self.inductance * capacitance))

    def solve(self, span=0.25, points=400):
        """Frequency in Hz and transconductance scale k where det Y(w, k) = 0 with k real.

        The transconductances sit in the drain row only, so det Y = D0(w) + k D1(w) and k is
        real where Im(D0 conj D1) = 0. The root nearest the lossless resonance is taken.
        """
        omega0 = 2 * math.pi * self.lossless_frequency()

        def parts(omega):
            d0 = np.linalg.det(self.admittance(omega, 0.0))
            d1 = np.linalg.det(self.admittance(omega, 1.0)) - d0
            return d0, d1

        def balance(omega):
            d0, d1 = parts(omega)
            return (d0 * np.conj(d1)).imag

        if abs(parts(omega0)[1]) == 0:
            raise MeasureError("the half circuit has no transconductance to cancel its loss")
        grid = omega0 * np.linspace(1 - span, 1 + span, points)
        values = np.array([balance(omega) for omega in grid])
        signs = np.nonzero(np.sign(values[:-1]) != np.sign(values[1:]))[0]
        if len(signs) == 0:
            raise MeasureError(f"no oscillation within {100 * span:.0f} % of the lossless resonance")
        index = signs[np.argmin(np.abs(grid[signs] - omega0))]
        low, high = grid[index], grid[index + 1]
        for _ in range(80):
            middle = 0.5 * (low + high)
            if np.sign(balance(middle)) == np.sign(balance(low)):
                low = middle
            else:
                high = middle
        omega = 0.5 * (low + high)
        d0, d1 = parts(omega)
        scale = float(-(d0 * np.conj(d1)).real / abs(d1) ** 2)
        if not scale > 0:
            raise MeasureError(f"transconductance scale {scale:.3g}: the loop feeds back with the wrong sign")
        return omega / (2 * math.pi), scale


def from_admittance(matrix, omega, inductance, series_resistance):
    """Half circuit from a measured first-harmonic 3 x 3 admittance of the core and tank blocks.

    The part of the drain row that its column lacks, Y21 - Y12 and Y23 - Y32, is the
    transconductance of the NMOS and the PMOS. Everything else is taken as reciprocal.
    """
    matrix = np.asarray(matrix, dtype=complex)
    if matrix.shape != (3, 3) or not np.all(np.isfinite(matrix)):
        raise MeasureError(f"half-circuit admittance of shape {matrix.shape} or with non-finite entries")
    circuit = HalfCircuit(inductance, series_resistance)
    active = np.zeros(3, dtype=complex)
    for control in (TANK, GATE):
        active[control] = matrix[DRAIN, control] - matrix[control, DRAIN]
    passive = matrix.copy()
    passive[DRAIN, :] -= active
    passive = 0.5 * (passive + passive.T)
    circuit.conductance = passive.real
    circuit.capacitance = passive.imag / omega
    circuit.transconductance = active.real
    circuit.transcapacitance = active.imag / omega
    return circuit
