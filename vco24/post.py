"""Figures of the VCO24 benches from the waveforms that their decks write, printed as name = value."""

import argparse
import os
import sys

import numpy as np

from vco24 import measure

NS = 1e-9


def differential(table, positive="tp", negative="tn"):
    return table[positive] - table[negative]


def attempter(figures, failures):
    """A function that measures one figure into figures, or names its failure in failures."""
    def attempt(name, function):
        try:
            figures[name] = function()
        except measure.MeasureError as error:
            failures.append(f"{name}: {error}")
    return attempt


def osc_figures(table, vdd, start=30 * NS, cycles=20):
    """Frequency of two successive 20-cycle windows, tank swing, power and buffer output swing.

    Each figure is measured on its own, so a dead oscillator still reports its power and its
    output swing. Figures that cannot be measured are left out and named in the second result.
    """
    time = table["time"]
    stop = time[-1]
    tank = differential(table)
    figures, failures = {}, []
    attempt = attempter(figures, failures)

    attempt("fosc_ghz", lambda: measure.frequency(time, tank, start, cycles)[0] / 1e9)
    attempt("fosc_late_ghz", lambda: measure.frequency(
        time, tank, measure.frequency(time, tank, start, cycles)[1], cycles)[0] / 1e9)
    attempt("swing_vpp", lambda: measure.peak_to_peak(time, tank, start, stop))
    attempt("power_mw", lambda: 1e3 * vdd * measure.mean(time, table["isupply"], start, stop))
    attempt("out_swing_pct", lambda: 100.0 * min(
        measure.peak_to_peak(time, table[name], start, stop) for name in ("op", "on")) / vdd)
    return figures, failures


def quad_osc_figures(table, vdd, start=60 * NS, cycles=20):
    """Frequency, power, each core's swing and B's lag behind A, with the quadrature error.

    The lag is read from the zero crossings of both differential tank voltages over 20 cycles
    from start, against the period of the same cycles. B lags A by 90 degrees in the chosen sense.
    """
    time = table["time"]
    stop = time[-1]
    tank_a = differential(table, "tpa", "tna")
    tank_b = differential(table, "tpb", "tnb")
    figures, failures = {}, []
    attempt = attempter(figures, failures)

    attempt("fosc_ghz", lambda: measure.frequency(time, tank_a, start, cycles)[0] / 1e9)
    attempt("swing_a_vpp", lambda: measure.peak_to_peak(time, tank_a, start, stop))
    attempt("swing_b_vpp", lambda: measure.peak_to_peak(time, tank_b, start, stop))
    attempt("power_mw", lambda: 1e3 * vdd * measure.mean(time, table["isupply"], start, stop))
    attempt("out_swing_pct", lambda: 100.0 * min(
        measure.peak_to_peak(time, table[name], start, stop) for name in ("opa", "ona", "opb", "onb")) / vdd)
    attempt("b_lag_deg", lambda: measure.quadrature_lag(time, tank_a, tank_b, start, cycles))
    if "b_lag_deg" in figures:
        figures["quad_error_deg"] = abs(figures["b_lag_deg"] - 90.0)
    return figures, failures


def quad_tanks(table):
    return differential(table, "tpa", "tna"), differential(table, "tpb", "tnb")


def quad_edge_figures(low_table, high_table, start=40 * NS, cycles=20):
    """The pair's frequency at the two ends of the band, with B's lag behind A at each."""
    figures, failures = {}, []
    attempt = attempter(figures, failures)
    for suffix, table in (("low", low_table), ("high", high_table)):
        time = table["time"]
        tank_a, tank_b = quad_tanks(table)
        attempt(f"f_{suffix}_ghz", lambda: measure.frequency(time, tank_a, start, cycles)[0] / 1e9)
        attempt(f"b_lag_{suffix}_deg", lambda: measure.quadrature_lag(time, tank_a, tank_b, start, cycles))
    return figures, failures


def quad_startup_figures(table, enable=5 * NS, span=20 * NS, cycles=20):
    """Start-up of the pair from tank noise at enable: t90, the least final swing and the sense.

    t90 is the later of the two cores' times to 90 % of their own final swing, and B's lag behind
    A is read over 20 cycles from 12 ns before the end of the run.
    """
    figures, failures = {}, []
    attempt = attempter(figures, failures)
    time = table["time"]
    tanks = quad_tanks(table)
    starts = [startup_figures({"time": time, "tp": tank, "tn": np.zeros_like(tank)}, enable, span) for tank in tanks]
    figures["swing_vpp"] = min(start["swing_vpp"] for start in starts)
    if all("t90_ns" in start for start in starts):
        figures["t90_ns"] = max(start["t90_ns"] for start in starts)
    else:
        failures.append("t90_ns: a core's final swing is below 0.8 Vpp")
    attempt("b_lag_deg", lambda: measure.quadrature_lag(time, *tanks, time[-1] - 12 * NS, cycles))
    return figures, failures


def quad_kick_figures(table, early=10 * NS, early_cycles=8, cycles=20):
    """B's lag behind A just after a kick in the wrong sense, and at the end of the run.

    The early lag, over 8 cycles from 10 ns, must still show the wrong sense for the bench to test
    anything; the late one, over 20 cycles from 12 ns before the end, shows whether it turned.
    """
    figures, failures = {}, []
    attempt = attempter(figures, failures)
    time = table["time"]
    tanks = quad_tanks(table)
    attempt("kick_early_lag_deg", lambda: measure.quadrature_lag(time, *tanks, early, early_cycles))
    attempt("kick_lag_deg", lambda: measure.quadrature_lag(time, *tanks, time[-1] - 12 * NS, cycles))
    return figures, failures

def triode_depth(table, start, stop):
    """Least Vdsat - Vds of either NMOS at the tank crossing that its drain is heading into.

    The drain of Mn1 (dp) lags tp, so it is lowest when the tank rises through zero; dn is lowest
    at the falling crossing. A positive depth means the NMOS is in triode there.
    """
    time, tank = table["time"], differential(table)
    depths = []
    for drain, vdsat, edge in (("dp", "vdsat_mn1", "rise"), ("dn", "vdsat_mn2", "fall")):
        depths.extend(measure.at_crossings(time, tank, table[vdsat] - table[drain], start, stop, edge))
    return float(min(depths))


def startup_figures(table, enable, span=100 * NS, floor=0.8):
    """Envelope of the tank from enable; t90 only where the final swing reaches floor."""
    time = table["time"]
    mids, amplitudes = measure.envelope(time, differential(table))
    stop = time[-1]
    final = measure.final_swing(mids, amplitudes, stop, span)
    figures = {"swing_vpp": final}
    if final > 0:
        figures["envelope_ripple_pct"] = measure.ripple_pct(mids, amplitudes, stop, span)
    if final >= floor:
        figures["t90_ns"] = measure.t90(mids, amplitudes, enable, final) / NS
    return figures


def tail_errors_pct(table, start, stop):
    """Tail current less its final value, in percent, over each whole tank cycle.

    The final value is the current of the bench's copy of the tail whose ts follows the running
    one and whose gate sits on its reference diode (ifinal), scaled by the ratio of the filtered
    and the pinned copies at a fixed ts (ifixed, ifixed_pinned), which is the share that the gate
    leakage across the filter resistor adds.
    """
    time, tank = table["time"], differential(table)
    edges, running = measure.cycle_means(time, table["itail"], tank, start, stop)
    _, pinned = measure.cycle_means(time, table["ifinal"], tank, start, stop)
    fixed = measure.mean(time, table["ifixed"], start, stop)
    fixed_pinned = measure.mean(time, table["ifixed_pinned"], start, stop)
    if not fixed > 0 or not fixed_pinned > 0:
        raise measure.MeasureError("a settled copy of the tail at the fixed ts sources no current")
    # Right at enable the copy's ts capacitance can outweigh its current within a cycle, so a
    # cycle whose final value is not positive is left as NaN and fails only where it is judged.
    final = pinned * fixed / fixed_pinned
    safe = np.where(final > 0, final, np.nan)
    return edges, 100.0 * (running / safe - 1.0)


def tail_figures(table, vdd, enable, disable):
    """Opening of the fast-start path and the tail current's error then and after, to disable.

    The path opens where the tail's inner net 'filtered' rises through vdd/2. The error at that
    time is the one of the tank cycle that holds it, and the largest error after it is taken over
    the whole cycles that follow.
    """
    figures, failures = {}, []
    try:
        opening = measure.first_crossing(table["time"], table["filtered"], vdd / 2, enable, disable)
    except measure.MeasureError as error:
        return figures, [f"open_ns: the fast-start path never opens: {error}"]
    figures["open_ns"] = (opening - enable) / NS
    try:
        edges, errors = tail_errors_pct(table, enable, disable)
        holding = np.searchsorted(edges, opening, side="right") - 1
        if holding < 0 or holding >= len(errors):
            raise measure.MeasureError(f"no whole tank cycle holds the opening at {opening / NS:.4g} ns")
        after = errors[holding + 1:]
        if len(after) == 0:
            raise measure.MeasureError("no whole tank cycle after the opening")
        if not np.all(np.isfinite(errors[holding:])):
            raise measure.MeasureError("the settled copy of the tail sources no current after the opening")
        figures["tail_open_error_pct"] = float(abs(errors[holding]))
        figures["tail_after_error_pct"] = float(np.max(np.abs(after)))
    except measure.MeasureError as error:
        failures.append(f"tail error: {error}")
    return figures, failures


def restart_t90(table, enable, final):
    """t90 of a second enable, against the final swing of the first."""
    time = table["time"]
    keep = time >= enable
    if np.count_nonzero(keep) < 2:
        raise measure.MeasureError(f"the run ends before the second enable at {enable / NS:g} ns")
    mids, amplitudes = measure.envelope(time[keep], differential(table)[keep])
    if len(mids) == 0:
        raise measure.MeasureError("no tank cycle after the second enable")
    return measure.t90(mids, amplitudes, enable, final) / NS


def startup_run_figures(table, vdd, enable, disable, again):
    """The figures of the startup bench: the first enable to disable, then the second at again."""
    time = table["time"]
    first = {name: values[time <= disable] for name, values in table.items()}
    figures = startup_figures(first, enable)
    failures = []
    if "t90_ns" not in figures:
        failures.append(f"t90_ns: final swing {figures['swing_vpp']:.3g} Vpp is below 0.8 Vpp")
    tail, tail_failures = tail_figures(table, vdd, enable, disable)
    figures.update(tail)
    failures.extend(tail_failures)
    if figures["swing_vpp"] > 0:
        try:
            figures["t90_again_ns"] = restart_t90(table, again, figures["swing_vpp"])
        except measure.MeasureError as error:
            failures.append(f"t90_again_ns: {error}")
    else:
        failures.append("t90_again_ns: no final swing of the first enable")
    return figures, failures


def push_figures(low_table, high_table, low, high, start=30 * NS, cycles=20):
    """Pushing from two runs of the same VCO, one on each supply."""
    f_low, _ = measure.frequency(low_table["time"], differential(low_table), start, cycles)
    f_high, _ = measure.frequency(high_table["time"], differential(high_table), start, cycles)
    return {
        "f_low_supply_ghz": f_low / 1e9,
        "f_high_supply_ghz": f_high / 1e9,
        "pushing_mhz_per_v": abs(f_high - f_low) / 1e6 / (high - low),
    }


def off_figures(table, vdd, disable=20 * NS, window=100 * NS):
    """Supply current and parked output level over the last window, tank swing before disable.

    Each figure is measured on its own and the failures are returned by name.
    """
    time = table["time"]
    stop = time[-1]
    start = stop - window
    figures, failures = {}, []
    attempt = attempter(figures, failures)

    if start <= disable:
        failures.append(f"window: the run ends at {stop / NS:g} ns, too early for a {window / NS:g} ns window after {disable / NS:g} ns")
        return figures, failures
    attempt("run_swing_vpp", lambda: measure.peak_to_peak(time, differential(table), disable - 5 * NS, disable))
    attempt("off_current_ua", lambda: 1e6 * measure.mean(time, table["isupply"], start, stop))
    attempt("off_out_mv", lambda: 1e3 * max(
        measure.farthest(time, table[name], start, stop) for name in ("op", "on")))
    if "off_out_mv" in figures:
        figures["off_out_pct"] = 0.1 * figures["off_out_mv"] / vdd
    return figures, failures


# waveform files and figures of the quadrature benches whose files hold only the four tank nodes
QUAD_FILES = {
    "quad_edges": (("quad_low", "quad_high"), quad_edge_figures),
    "quad_startup": (("quad_noise",), quad_startup_figures),
    "quad_kick": (("quad_kick",), quad_kick_figures),
}


def emit(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("osc", "startup", "push", "off", "quad_osc", "quad_edges", "quad_startup", "quad_kick"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args(argv)
    path = os.path.join(args.dir, f"{args.bench}.txt")
    try:
        if args.bench in ("osc", "off", "quad_osc") and not args.vdd > 0:
            raise measure.MeasureError("no supply voltage: set SIGNOFF_VDD or --vdd")
        if args.bench == "osc":
            table = measure.read_table(path, ["tp", "tn", "op", "on", "isupply", "dp", "dn"])
            figures, failures = osc_figures(table, args.vdd)
            for failure in failures:
                print(f"osc: measurement failed: {failure}")
        elif args.bench == "quad_osc":
            table = measure.read_table(path, ["tpa", "tna", "tpb", "tnb", "opa", "ona", "opb", "onb", "isupply"])
            figures, failures = quad_osc_figures(table, args.vdd)
            for failure in failures:
                print(f"quad_osc: measurement failed: {failure}")
        elif args.bench in QUAD_FILES:
            files, function = QUAD_FILES[args.bench]
            tables = [measure.read_table(os.path.join(args.dir, f"{name}.txt"), ["tpa", "tna", "tpb", "tnb"]) for name in files]
            figures, failures = function(*tables)
            for failure in failures:
                print(f"{args.bench}: measurement failed: {failure}")
        elif args.bench == "off":
            table = measure.read_table(path, ["tp", "tn", "op", "on", "isupply"])
            figures, failures = off_figures(table, args.vdd)
            for failure in failures:
                print(f"off: measurement failed: {failure}")
        elif args.bench == "startup":
            table = measure.read_table(path, ["tp", "tn"])
            figures = startup_figures(table, enable=5 * NS)
            if "t90_ns" not in figures:
                print(f"startup: final swing {figures['swing_vpp']:.3g} Vpp is below 0.8 Vpp, so t90 is not measured")
        else:
            tables = [measure.read_table(os.path.join(args.dir, f"push_{side}.txt"), ["tp", "tn"]) for side in ("low", "high")]
            figures = push_figures(*tables, 1.14, 1.26)
    except (OSError, measure.MeasureError) as error:
        print(f"{args.bench}: measurement failed: {error}", file=sys.stderr)
        return 1
    emit(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
