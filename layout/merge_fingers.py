"""Extracted netlist of a drawn cell with the parallel fingers of each MOS merged into one instance.

Magic extracts every finger of an interdigitated pair as a device of its own, which made each
bench of the whole VCO about four times slower. Fingers on the same gate, bulk and pair of
diffusion nets become one instance with the widths, finger counts and junction areas added on
each net, which is what the kit's model does with ng. Every other line, the wiring capacitors
among them, is kept as Magic wrote it.

    python3 layout/merge_fingers.py build/extracted/vco_core.spice build/extracted/vco_core_merged.spice
"""

import re
import sys
from collections import OrderedDict

MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class MergeError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([munpf]?)", text)
    if not match:
        raise MergeError(f"cannot read the value {text}")
    return float(match[1]) * SCALE[match[2]]


def joined(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def merge(text):
    """The netlist text with parallel MOS fingers merged; returns (text, fingers, devices)."""
    groups, output, fingers = OrderedDict(), [], 0
    for line in joined(text):
        fields = line.split()
        plain = [field for field in fields[1:] if "=" not in field]
        if not fields or fields[0][0].upper() != "X" or len(plain) != 5 or not MOS.fullmatch(plain[4]):
            output.append(line)
            continue
        drain, gate, source, bulk, model = plain
        values = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
        for key in ("w", "l", "as", "ad", "ps", "pd"):
            if key not in values:
                raise MergeError(f"{fields[0]} has no {key}")
        ends = tuple(sorted((drain, source)))
        key = (model, gate, bulk, ends, values["l"])
        group = groups.get(key)
        if group is None:
            group = groups[key] = {"name": fields[0], "w": 0.0, "ng": 0, "area": {}, "perimeter": {}}
            output.append(key)
        group["w"] += number(values["w"])
        group["ng"] += int(values.get("ng", "1"))
        for net, area, perimeter in ((drain, values["ad"], values["pd"]), (source, values["as"], values["ps"])):
            group["area"][net] = group["area"].get(net, 0.0) + number(area)
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + number(perimeter)
        fingers += 1
    lines = []
    for item in output:
        if not isinstance(item, tuple):
            lines.append(item)
            continue
        model, gate, bulk, (first, second), length = item
        group = groups[item]
        # both ends on one net: a tied-off dummy, whose diffusion all goes on that net
        area_d = group["area"][first]
        area_s = 0.0 if first == second else group["area"][second]
        perimeter_d = group["perimeter"][first]
        perimeter_s = 0.0 if first == second else group["perimeter"][second]
        lines.append(f"{group['name']} {first} {gate} {second} {bulk} {model} w={group['w'] * 1e6:.6g}u l={length} "
                     f"ng={group['ng']} ad={area_d * 1e12:.6g}p as={area_s * 1e12:.6g}p "
                     f"pd={perimeter_d * 1e6:.6g}u ps={perimeter_s * 1e6:.6g}u")
    return "\n".join(lines) + "\n", fingers, len(groups)


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            text, fingers, devices = merge(handle.read())
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(f"* merged from {argv[1]} by layout/merge_fingers.py\n" + text)
    print(f"wrote {argv[2]}: {fingers} fingers in {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
