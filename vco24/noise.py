"""Phase noise of VCO24 from measured impulse sensitivities and frozen noise densities.

The impulse sensitivity of a node is the phase shift per injected charge, dphi/dq, which is
Gamma/q_max of "A General Theory of Phase Noise in Electrical Oscillators" (Hajimiri and Lee,
sections III and IV). A source of one-sided current density S(phi) between nodes a and b sees
dphi/dq of a less that of b. Its white part gives mean((dphi/dq)^2 S_white) / (2 dw^2) and its
flicker part (mean(dphi/dq sqrt(S_flicker)))^2 / (2 dw^2), with dw the offset in rad/s.
"""

import math
import re

import numpy as np

from vco24.measure import MeasureError, crossings

BOLTZMANN = 1.380649e-23


def _phases(phases):
    phases = np.mod(np.asarray(phases, dtype=float), 2 * math.pi)
    if len(phases) < 3:
        raise MeasureError(f"{len(phases)} phases, need at least 3 for a cycle mean")
    return phases


def cycle_mean(phases, values):
    """Mean over one cycle of samples at arbitrary phases, by the periodic trapezoid rule."""
    phases = _phases(phases)
    values = np.asarray(values, dtype=float)
    if values.shape != phases.shape:
        raise MeasureError(f"{len(values)} values for {len(phases)} phases")
    if not np.all(np.isfinite(values)):
        raise MeasureError("non-finite sample in a cycle mean")
    order = np.argsort(phases)
    p, v = phases[order], values[order]
    if np.any(np.diff(p) <= 0):
        raise MeasureError("two samples at the same phase")
    p = np.concatenate([p, [p[0] + 2 * math.pi]])
    v = np.concatenate([v, [v[0]]])
    return float(np.trapezoid(v, p) / (2 * math.pi))


def periodic_interp(phases, values, at):
    """Linear interpolation of periodic samples at the phases `at`."""
    phases = _phases(phases)
    return np.interp(np.mod(at, 2 * math.pi), phases, np.asarray(values, dtype=float), period=2 * math.pi)


def phase_offset(time_ref, signal_ref, time_kick, signal_kick, start, stop, frequency):
    """Phase of the kicked waveform less that of the reference, from zero crossings in a window.

    Both edges are used. A kicked waveform that crosses earlier leads, so its offset is positive.
    """
    offsets = []
    for edge in ("rise", "fall"):
        ref = crossings(time_ref, signal_ref, 0.0, edge)
        kick = crossings(time_kick, signal_kick, 0.0, edge)
        ref = ref[(ref >= start) & (ref <= stop)]
        if len(ref) == 0 or len(kick) == 0:
            raise MeasureError(f"no {edge} crossing between {start:g} and {stop:g} s")
        nearest = kick[np.clip(np.searchsorted(kick, ref), 1, len(kick) - 1)]
        before = kick[np.clip(np.searchsorted(kick, ref) - 1, 0, len(kick) - 1)]
        matched = np.where(np.abs(nearest - ref) < np.abs(before - ref), nearest, before)
        if np.any(np.abs(matched - ref) > 0.25 / frequency):
            raise MeasureError(f"kicked and reference crossings more than a quarter period apart near {start:g} s")
        offsets.extend(ref - matched)
    return float(2 * math.pi * frequency * np.mean(offsets))


def kick_shifts(time_ref, signal_ref, time_kick, signal_kick, kick_times, window, frequency):
    """Phase shift of each kick: the offset in the window before the next kick less that before this one.

    window is the length, in seconds, of the stretch before each kick (and before the end of the run
    after the last kick) over which the offset is averaged. It stops half a period short of the
    kick, so that no crossing near the kick itself is used.
    """
    times = np.asarray(kick_times, dtype=float)
    if np.any(np.diff(times) <= window):
        raise MeasureError("kicks closer than the measuring window")
    ends = np.concatenate([times, [time_ref[-1]]]) - 0.5 / frequency
    offsets = [phase_offset(time_ref, signal_ref, time_kick, signal_kick, end - window, end, frequency)
               for end in ends]
    return np.diff(offsets)


def cycle_phases(time, signal, at):
    """Phase of each time in `at` from the last rising zero crossing of signal before it."""
    edges = crossings(time, signal, 0.0, "rise")
    result = []
    for t in np.atleast_1d(at):
        index = np.searchsorted(edges, t) - 1
        if index < 0 or index + 1 >= len(edges):
            raise MeasureError(f"no whole cycle of the reference around {t:g} s")
        result.append(2 * math.pi * (t - edges[index]) / (edges[index + 1] - edges[index]))
    return np.array(result)


def source_terms(phases, sensitivity, white, flicker):
    """White and flicker sums of one source, in rad^2/s^2 per Hz before division by 2 dw^2.

    sensitivity is dphi/dq in rad/C at each phase, white and flicker the one-sided current
    densities in A^2/Hz there (the flicker density taken at the offset).
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if np.any(white < 0) or np.any(flicker < 0):
        raise MeasureError("negative noise density")
    white_part = cycle_mean(phases, sensitivity ** 2 * white)
    flicker_part = cycle_mean(phases, sensitivity * np.sqrt(flicker)) ** 2
    return white_part, flicker_part


def to_dbc(total, offset_hz):
    """Single-sideband phase noise in dBc/Hz from the sum of source terms."""
    if not (math.isfinite(total) and total > 0):
        raise MeasureError(f"phase-noise sum {total!r} is not positive")
    return 10 * math.log10(total / (2 * (2 * math.pi * offset_hz) ** 2))


def leeson_dbc(inductance, capacitance, resistance, peak, temperature, offset_hz):
    """Leeson's phase noise of a parallel tank with F = 1, for the known-answer case."""
    omega = 1 / math.sqrt(inductance * capacitance)
    quality = resistance * omega * capacitance
    power = peak ** 2 / (2 * resistance)
    ratio = omega / (2 * quality * 2 * math.pi * offset_hz)
    return 10 * math.log10(2 * BOLTZMANN * temperature / power * ratio ** 2)


GROUPS = ("core", "tank", "bias")
# ngspice names a flicker contribution after its model's source: PSP's "flicker", the
# resistor's "body 1/f noise", the built-in models' "1overf"
FLICKER_SOURCES = re.compile(r"flicker|1/f|1overf")


def group_sums(terms, groups, names=GROUPS):
    """White and flicker sums of the named groups (core, tank and bias unless given) from each
    source's (white, flicker).

    groups maps every source to its group; a source in no group, or a term that is negative or not
    finite, is an error.
    """
    sums = {group: [0.0, 0.0] for group in names}
    for name, (white, flicker) in terms.items():
        group = groups.get(name)
        if group not in sums:
            raise MeasureError(f"source {name} belongs to no group")
        if not all(math.isfinite(value) and value >= 0 for value in (white, flicker)):
            raise MeasureError(f"source {name} has the term ({white!r}, {flicker!r})")
        sums[group][0] += white
        sums[group][1] += flicker
    return {group: tuple(values) for group, values in sums.items()}


def group_distance_db(groups, upper="core", lower="bias"):
    """How far the lower group's term lies below the upper group's, in dB."""
    top, bottom = sum(groups[upper]), sum(groups[lower])
    if not (top > 0 and bottom > 0):
        raise MeasureError(f"group terms {top!r} and {bottom!r} must be positive")
    return 10 * math.log10(top / bottom)


def corner_offset(offsets, white, flicker):
    """Offset where the flicker part of the phase noise equals the white part (the 1/f^3 corner).

    With one offset, or where the two parts do not cross inside the offsets given, the corner is
    extrapolated from the nearest offset with the flicker part falling 10 dB a decade faster than
    the white one; the second result says so.
    """
    offsets = np.asarray(offsets, dtype=float)
    white, flicker = np.asarray(white, dtype=float), np.asarray(flicker, dtype=float)
    parts = np.concatenate([white, flicker])
    if len(offsets) == 0 or white.shape != offsets.shape or flicker.shape != offsets.shape or \
            not np.all(np.isfinite(parts)) or np.any(parts <= 0):
        raise MeasureError("the white and flicker parts must be positive at every offset")
    ratio = flicker / white
    order = np.argsort(offsets)
    offsets, ratio = offsets[order], ratio[order]
    logs = np.log10(ratio)
    for index in range(len(offsets) - 1):
        if logs[index] >= 0 >= logs[index + 1]:
            a, b = np.log10(offsets[index]), np.log10(offsets[index + 1])
            if logs[index] == logs[index + 1]:
                return float(offsets[index]), False
            return float(10 ** (a + (b - a) * logs[index] / (logs[index] - logs[index + 1]))), False
    nearest = 0 if logs[0] < 0 else len(offsets) - 1
    return float(offsets[nearest] * ratio[nearest]), True


def flicker_split(contributions):
    """(white, flicker) squared densities from ngspice's noise contributions at one offset.

    contributions maps the noise plot's vector names to densities at that offset; onoise_spectrum
    is the total, and every vector named after a flicker source adds to the flicker part.
    """
    if "onoise_spectrum" not in contributions:
        raise MeasureError("no onoise_spectrum among the noise contributions")
    total = float(contributions["onoise_spectrum"]) ** 2
    flicker = sum(float(value) ** 2 for name, value in contributions.items()
                  if name.startswith("onoise_") and FLICKER_SOURCES.search(name))
    if not (math.isfinite(total) and math.isfinite(flicker)) or flicker > total * (1 + 1e-6):
        raise MeasureError(f"flicker {flicker!r} against a total of {total!r}")
    return max(total - flicker, 0.0), flicker
