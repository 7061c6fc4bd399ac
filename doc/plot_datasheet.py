"""Datasheet plots of VCO24 from the output folders of its runs, written as PNG into doc/."""

import argparse
import csv
import json
import math
import pathlib
import sys
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vco24 import measure, post  # noqa: E402

NS = 1e-9
CODES = range(8)
# enable edge of the startup bench (vco24/startup.py)
ENABLE_NS = 5
ISF_NODES = ("dp", "gp", "tp", "ts")
SOURCES = {"model": "model", "schematic": "schematic", "extracted": "extracted layout"}
LIMITS = ROOT / "signoff" / "vco.limits.toml"
OFFSET_HZ = (1e4, 1e7)
CORNER_COLOURS = {"tt": "black", "ss_hot": "tab:red", "ff_cold": "tab:blue"}
GROUPS = ("core", "tank", "bias")
GROUP_STYLES = {"core": "--", "tank": ":", "bias": "-."}


class PlotError(Exception):
    """Run output that is missing or cannot be read."""


# readers

def find_one(folder, name):
    """The single file called name under folder, searched at any depth."""
    folder = pathlib.Path(folder)
    if folder.is_file() and folder.name == name:
        return folder
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such run folder")
    found = sorted(folder.rglob(name))
    if not found:
        raise PlotError(f"{folder}: no {name} in this run folder")
    if len(found) > 1:
        raise PlotError(f"{folder}: {len(found)} files called {name}, give the one folder that is meant: "
                        + ", ".join(str(path.parent) for path in found))
    return found[0]


def finite_number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise PlotError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: not a finite number: {text!r}")
    return value


def read_curve(folder):
    """Tuning curve of one corner: (corner, {code: (vtune in V, frequency in GHz)}).

    The corner is the name of the folder that holds tune_curve.csv, as signoff lays out a run
    (spec/tune/CORNER).
    """
    path = find_one(folder, "tune_curve.csv")
    points = {}
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != ["code", "vtune_v", "frequency_ghz"]:
        raise PlotError(f"{path}: the header must be code,vtune_v,frequency_ghz")
    for number, row in enumerate(rows[1:], 2):
        where = f"{path}:{number}"
        if len(row) != 3:
            raise PlotError(f"{where}: {len(row)} fields, expected 3")
        try:
            code = int(row[0])
        except ValueError:
            raise PlotError(f"{where}: code {row[0]!r} is not a whole number") from None
        if code not in CODES:
            raise PlotError(f"{where}: code {code} is outside 0 to 7")
        vtune, frequency = finite_number(row[1], where), finite_number(row[2], where)
        if frequency <= 0:
            raise PlotError(f"{where}: frequency {frequency} GHz is not positive")
        points.setdefault(code, []).append((vtune, frequency))
    missing = [code for code in CODES if code not in points]
    if missing:
        raise PlotError(f"{path}: no rows for code {', '.join(map(str, missing))}")
    curves = {}
    for code, rows in sorted(points.items()):
        vtune, frequency = np.array(rows).T
        if len(vtune) < 2 or np.any(np.diff(vtune) <= 0):
            raise PlotError(f"{path}: code {code} needs two or more rows in rising vtune")
        curves[code] = (vtune, frequency)
    return path.parent.name, curves


def read_startup(folder):
    """Envelope of the tank from enable: (time from enable in ns, peak-to-peak in V, figures)."""
    path = find_one(folder, "startup.txt")
    try:
        table = measure.read_table(path, ["tp", "tn"])
        mids, amplitudes = measure.envelope(table["time"], table["tp"] - table["tn"])
        if len(mids) < 2:
            raise measure.MeasureError("the tank does not oscillate")
        figures = post.startup_figures(table, enable=ENABLE_NS * NS)
    except measure.MeasureError as error:
        raise PlotError(f"{path}: {error}") from None
    return (mids / NS - ENABLE_NS), amplitudes, figures


QUAD_NAMES = ["tpa", "tna", "tpb", "tnb", "opa", "ona", "opb", "onb", "isupply"]


def read_quad(folder, start=60 * NS, cycles=3):
    """Three cycles of a quad_osc run from the first rising crossing of tank A after start.

    Returns the time in ns from that crossing, the two differential tanks and the four outputs,
    and the frequency and B's lag behind A over the bench's 20-cycle window.
    """
    path = find_one(folder, "quad_osc.txt")
    try:
        table = measure.read_table(path, QUAD_NAMES)
        time = table["time"]
        tank_a, tank_b = post.quad_tanks(table)
        frequency = measure.frequency(time, tank_a, start, 20)[0]
        lag = measure.quadrature_lag(time, tank_a, tank_b, start, 20)
    except measure.MeasureError as error:
        raise PlotError(f"{path}: {error}") from None
    first = measure.crossings(time, tank_a, 0.0, "rise")
    first = first[first >= start][0]
    keep = (time >= first) & (time <= first + cycles / frequency)
    traces = {"tank A": tank_a[keep], "tank B": tank_b[keep]}
    for name in ("opa", "ona", "opb", "onb"):
        traces[name] = table[name][keep]
    return (time[keep] - first) / NS, traces, {"fosc_ghz": frequency / 1e9, "b_lag_deg": lag}

def read_json(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise PlotError(f"{path}: not JSON: {error}") from None


def number_list(value, where, least=2):
    if not isinstance(value, list) or len(value) < least:
        raise PlotError(f"{where}: expected a list of {least} or more numbers")
    if any(isinstance(item, bool) or not isinstance(item, (int, float)) for item in value):
        raise PlotError(f"{where}: expected numbers only")
    array = np.array(value, dtype=float)
    if not np.all(np.isfinite(array)):
        raise PlotError(f"{where}: values that are not finite")
    return array


def read_isf(folder):
    """ISF of the core with and without the divider: {"with"|"without": {node: (phase, dphi/dq)}}."""
    result = {}
    for tag in ("with", "without"):
        path = find_one(folder, f"divider_{tag}.json")
        record = read_json(path)
        isf = record.get("isf") if isinstance(record, dict) else None
        if not isinstance(isf, dict):
            raise PlotError(f"{path}: no \"isf\" object")
        nodes = {}
        for node in ISF_NODES:
            pair = isf.get(node)
            if not isinstance(pair, list) or len(pair) != 2:
                raise PlotError(f"{path}: isf.{node} must be [phases, values]")
            phase = number_list(pair[0], f"{path}: isf.{node} phases")
            value = number_list(pair[1], f"{path}: isf.{node} values")
            if len(phase) != len(value):
                raise PlotError(f"{path}: isf.{node} has {len(phase)} phases and {len(value)} values")
            if np.any(phase < 0) or np.any(phase > 2 * math.pi):
                raise PlotError(f"{path}: isf.{node} phases outside 0 to 2 pi")
            order = np.argsort(phase)
            nodes[node] = (phase[order], value[order])
        result[tag] = nodes
    return result


def read_noise(path):
    """Phase noise of one corner from the model: (corner, offset in Hz, dBc/Hz)."""
    record = read_json(path)
    if not isinstance(record, dict):
        raise PlotError(f"{path}: expected an object with corner, offset_hz and pn_dbc")
    corner = record.get("corner")
    if not isinstance(corner, str) or not corner:
        raise PlotError(f"{path}: no corner name")
    offset = number_list(record.get("offset_hz"), f"{path}: offset_hz")
    level = number_list(record.get("pn_dbc"), f"{path}: pn_dbc")
    if len(offset) != len(level):
        raise PlotError(f"{path}: {len(offset)} offsets and {len(level)} phase-noise values")
    if np.any(offset <= 0) or np.any(np.diff(offset) <= 0):
        raise PlotError(f"{path}: offsets must be positive and rising")
    if np.count_nonzero((offset >= OFFSET_HZ[0]) & (offset <= OFFSET_HZ[1])) < 2:
        raise PlotError(f"{path}: fewer than two offsets from 10 kHz to 10 MHz")
    return corner, offset, level


def read_groups(path, offset):
    """Each group's phase noise in dBc/Hz at the offsets of one model JSON file (groups_curve)."""
    record = read_json(path)
    curve = record.get("groups_curve") if isinstance(record, dict) else None
    if not isinstance(curve, list) or len(curve) != len(offset):
        raise PlotError(f"{path}: groups_curve must hold one entry for each of the {len(offset)} offsets")
    result = {group: [] for group in GROUPS}
    for at, entry in zip(offset, curve):
        if not isinstance(entry, dict) or set(entry) != set(GROUPS):
            raise PlotError(f"{path}: groups_curve entries must name the groups {', '.join(GROUPS)}")
        for group in GROUPS:
            parts = number_list(entry[group], f"{path}: groups_curve {group}", least=2)
            if len(parts) != 2 or np.any(parts < 0) or parts.sum() <= 0:
                raise PlotError(f"{path}: groups_curve {group} must be a white and a flicker part, not both zero")
            result[group].append(10 * math.log10(parts.sum() / (2 * (2 * math.pi * at) ** 2)))
    return {group: np.array(levels) for group, levels in result.items()}


def limit(row, bound):
    """A bound of one [[spec]] row of the specification."""
    with open(LIMITS, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    for spec in rows:
        if spec.get("name") == row and bound in spec:
            return float(spec[bound])
    raise PlotError(f"{LIMITS}: no {bound} in the spec row {row}")


# plots

def figure(title, run, source, rows=1, columns=1, height=4):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    canvas, axes = pyplot.subplots(rows, columns, figsize=(6, height), dpi=100, squeeze=False)
    canvas.suptitle(f"VCO24 {title}\nrun {run}, {SOURCES[source]}", fontsize=10)
    for each in axes.flat:
        each.grid(True, which="both", color="0.9", linewidth=0.6)
    return canvas, axes[0, 0] if rows == columns == 1 else axes


def save(canvas, out):
    import io
    from PIL import Image
    canvas.tight_layout()
    buffer = io.BytesIO()
    canvas.savefig(buffer, format="png", dpi=100)
    # a 64-colour palette keeps the antialiased lines and takes a third of the bytes of RGBA
    image = Image.open(buffer).convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT)
    image.save(out, optimize=True)
    print(f"wrote {out}")


def plot_tuning(folders, run, source, out):
    corners = [read_curve(folder) for folder in folders]
    band = (limit("tuning_low", "max"), limit("tuning_high", "min"))
    canvas, axes = figure("tuning curves, codes 0 to 7", run, source)
    axes.axhspan(*band, color="0.92", zorder=0, label=f"band {band[0]:.2f} to {band[1]:.2f} GHz")
    for corner, curves in corners:
        colour = CORNER_COLOURS.get(corner)
        for code, (vtune, frequency) in curves.items():
            line, = axes.plot(vtune, frequency, marker=".", markersize=3, linewidth=1, color=colour,
                              label=corner if code == 0 else None)
            colour = line.get_color()
            axes.annotate(str(code), (vtune[-1], frequency[-1]), xytext=(3, 0), textcoords="offset points",
                          fontsize=6, color=colour, va="center")
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.legend(fontsize=7, loc="upper left", title="corner, code at right", title_fontsize=7)
    save(canvas, out)


def plot_startup(folder, run, source, out):
    time, amplitude, figures = read_startup(folder)
    canvas, axes = figure("start-up of the tank from enable", run, source)
    axes.plot(time, amplitude, linewidth=1, color="black", label="tank tp - tn, peak to peak")
    if "t90_ns" in figures:
        final = figures["swing_vpp"]
        axes.axhline(0.9 * final, color="tab:red", linewidth=0.8, linestyle="--",
                     label=f"90 % of final swing {final:.2f} Vpp")
        axes.axvline(figures["t90_ns"], color="tab:red", linewidth=0.8, linestyle=":",
                     label=f"t90 {figures['t90_ns']:.1f} ns")
    axes.set_xlim(0, time[-1])
    axes.set_ylim(bottom=0)
    axes.set_xlabel("time from enable (ns)")
    axes.set_ylabel("differential swing (Vpp)")
    axes.legend(fontsize=8, loc="lower right")
    save(canvas, out)


def plot_isf(folder, run, source, out):
    isf = read_isf(folder)
    canvas, grid = figure("ISF of the core, with and without the divider", run, source, 2, 2, 4.8)
    for node, axes in zip(ISF_NODES, grid.flat):
        for tag, colour in (("with", "black"), ("without", "tab:red")):
            phase, value = isf[tag][node]
            # close the cycle so the curve runs on to 2 pi
            phase = np.append(phase, phase[0] + 2 * math.pi)
            value = np.append(value, value[0]) * 1e-12
            axes.plot(phase, value, marker=".", markersize=3, linewidth=1, color=colour, label=f"{tag} Cg")
        axes.axhline(0, color="0.5", linewidth=0.6)
        axes.set_title(f"kick on {node}", fontsize=9)
        axes.set_xlim(0, 2 * math.pi)
        axes.set_xticks(np.arange(5) * math.pi / 2, ["0", "π/2", "π", "3π/2", "2π"])
        axes.tick_params(labelsize=7)
    for axes in grid[1]:
        axes.set_xlabel("phase after the rising tank crossing", fontsize=8)
    for axes in grid[:, 0]:
        axes.set_ylabel("dφ/dq (rad/pC)", fontsize=8)
    grid[0, 0].legend(fontsize=7)
    save(canvas, out)


def plot_noise(paths, run, source, out):
    corners = [read_noise(path) for path in paths]
    worst, typical = limit("phase_noise", "max"), limit("phase_noise_typical", "max")
    canvas, axes = figure("phase noise", run, source)
    for path, (corner, offset, level) in zip(paths, corners):
        line, = axes.semilogx(offset, level, linewidth=1.2, color=CORNER_COLOURS.get(corner), label=f"{corner}, total")
        for group, levels in read_groups(path, offset).items():
            axes.semilogx(offset, levels, linewidth=0.8, linestyle=GROUP_STYLES[group], color=line.get_color(),
                          label=f"{corner}, {group}")
    axes.plot([1e6], [worst], "v", color="tab:red", markersize=6, label=f"limit {worst:g} dBc/Hz at 1 MHz")
    axes.plot([1e6], [typical], "v", color="black", markerfacecolor="none", markersize=6,
              label=f"tt stretch {typical:g} dBc/Hz")
    axes.set_xlim(*OFFSET_HZ)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.legend(fontsize=7, ncol=2)
    save(canvas, out)


def plot_quadrature(folder, run, source, out):
    time, traces, figures = read_quad(folder)
    canvas, grid = figure("quadrature pair, tanks and outputs", run, source, 2, 1, 5)
    tanks, outputs = grid[0, 0], grid[1, 0]
    for name, colour in (("tank A", "black"), ("tank B", "tab:red")):
        tanks.plot(time, traces[name], linewidth=1, color=colour, label=name)
    tanks.set_ylabel("tp - tn (V)")
    tanks.set_title(f"{figures['fosc_ghz']:.4f} GHz, B lags A by {figures['b_lag_deg']:.2f} degrees", fontsize=9)
    tanks.legend(fontsize=7, loc="upper right")
    for name, colour, style in (("opa", "black", "-"), ("ona", "black", "--"), ("opb", "tab:red", "-"),
                                ("onb", "tab:red", "--")):
        outputs.plot(time, traces[name], linewidth=1, color=colour, linestyle=style, label=name)
    outputs.set_ylabel("output (V)")
    outputs.set_xlabel("time from a rising crossing of tank A (ns)")
    outputs.legend(fontsize=7, loc="upper right", ncol=4)
    for axes in (tanks, outputs):
        axes.set_xlim(0, time[-1])
    save(canvas, out)

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    plots = parser.add_subparsers(dest="plot", required=True)
    kinds = {
        "tuning": (plot_tuning, "tune run folders of the corners (tune_curve.csv, e.g. build/curves/tt)", "+"),
        "startup": (plot_startup, "startup run folder (startup.txt)", None),
        "isf": (plot_isf, "divider run folder (divider_with.json, divider_without.json)", None),
        "noise": (plot_noise, "model JSON files, one a corner (corner, offset_hz, pn_dbc, groups_curve)", "+"),
        "quadrature": (plot_quadrature, "quad_osc run folder of the pair (quad_osc.txt)", None),
    }
    for name, (_, about, count) in kinds.items():
        sub = plots.add_parser(name)
        sub.add_argument("inputs", nargs=count, help=about)
        sub.add_argument("--run", required=True, help="label of the run, e.g. R3")
        sub.add_argument("--source", required=True, choices=SOURCES, help="what the run simulated")
        sub.add_argument("--out", default=str(ROOT / "doc" / f"datasheet_{name}.png"))
    args = parser.parse_args(argv)
    function = kinds[args.plot][0]
    try:
        function(args.inputs, args.run, args.source, args.out)
    except PlotError as error:
        print(f"plot_datasheet {args.plot}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
