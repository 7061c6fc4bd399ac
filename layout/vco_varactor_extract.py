"""Extracted netlist of vco_varactor: svaricaps from the kit's KLayout LVS deck, wiring capacitance from Magic."""

import os
import pathlib
import re
import subprocess
import sys

CELL = "vco_varactor"
PORTS = ["tp", "tn", "vtune", "vss"]
GDS = pathlib.Path("build/gds") / f"{CELL}.gds"
WORK = pathlib.Path("build/extract") / CELL
TARGET = pathlib.Path("build/extracted") / f"{CELL}.spice"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech"
TIES = {"ptap1", "ntap1"}
SCALES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}

MAGIC_SCRIPT = """crashbackups stop
drc off
gds read {gds}
load {cell}
select top cell
flatten {cell}_flat
load {cell}_flat
select top cell
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o magic.spice
quit -noprompt
"""


class ExtractError(Exception):
    pass


def farads(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([afpnu]?)", text.lower())
    if not match:
        raise ExtractError(f"cannot read the capacitance {text}")
    return float(match[1]) * SCALES.get(match[2], 1.0)


def run(command, log, cwd=None):
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise ExtractError(f"{command[0]} exited {done.returncode}; see {log}")


def cards(path):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw.strip())
    return lines


def subcircuit(lines, name):
    inside, body = False, []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == name.lower()
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            body.append(words)
    if not body:
        raise ExtractError(f"no subcircuit {name} with elements")
    return body


def deck_devices():
    """The svaricaps as the kit's deck sees them, with the taps' nets joined."""
    netlist = WORK / "deck.cir"
    settings = {"input": GDS.resolve(), "topcell": CELL, "target_netlist": netlist.resolve(),
                "report": (WORK / "deck.lvsdb").resolve(), "log": (WORK / "deck_run.log").resolve(),
                "run_mode": "flat", "thr": 1, "net_only": "true", "no_simplify": "true", "top_lvl_pins": "true"}
    command = ["klayout", "-b", "-r", str(KIT / "klayout/tech/lvs/sg13g2.lvs")]
    for key, value in settings.items():
        command += ["-rd", f"{key}={value}"]
    run(command, WORK / "deck.log")

    joined = {}

    def net(name):
        while name in joined:
            name = joined[name]
        return name

    devices = []
    for words in subcircuit(cards(netlist), CELL):
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes.pop()
        if model in TIES:
            # A tap is a wire between its contact and the substrate or well under it.
            kept, dropped = sorted((net(nodes[0]), net(nodes[1])), key=lambda name: (name not in PORTS, name))
            if kept != dropped:
                joined[dropped] = kept
        elif model == "sg13_hv_svaricap":
            devices.append((nodes, [word for word in words if "=" in word]))
        else:
            raise ExtractError(f"the deck found a {model}, which the varactor does not hold")

    lines = []
    for index, (nodes, values) in enumerate(devices, 1):
        nodes = [net(node) for node in nodes]
        if strays := [node for node in nodes if node not in PORTS]:
            raise ExtractError(f"svaricap {index} is on unlabelled nets {strays}")
        lines.append(" ".join([f"xv{index}", *nodes, "sg13_hv_svaricap", *values]))
    return lines


def magic_capacitors():
    script = WORK / "magic.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=GDS.resolve(), cell=CELL))
    magicrc = KIT / "magic" / "ihp-sg13g2.magicrc"
    run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), script.name], WORK / "magic.log", cwd=WORK)
    lines = []
    for words in subcircuit(cards(WORK / "magic.spice"), f"{CELL}_flat"):
        if words[0][0].upper() != "C":
            continue
        first, second, value = words[1:4]
        if strays := {first, second} - set(PORTS):
            raise ExtractError(f"Magic wrote a capacitor on unlabelled nets {sorted(strays)}")
        if first != second:
            lines.append(f"cw{len(lines)} {first} {second} {value}")
    if not lines:
        raise ExtractError("Magic found no wiring capacitance")
    return lines


def main():
    if not GDS.exists():
        print(f"{GDS} is missing; run layout/{CELL}.py first", file=sys.stderr)
        return 1
    WORK.mkdir(parents=True, exist_ok=True)
    TARGET.parent.mkdir(parents=True, exist_ok=True)
    TARGET.unlink(missing_ok=True)
    try:
        devices, capacitors = deck_devices(), magic_capacitors()
    except ExtractError as error:
        print(f"{CELL}: {error}", file=sys.stderr)
        return 1
    total = sum(farads(line.split()[3]) for line in capacitors)
    TARGET.write_text("\n".join([f"* {CELL}, extracted from {GDS} by layout/{CELL}_extract.py",
                                 f".subckt {CELL} {' '.join(PORTS)}", *devices, *capacitors, f".ends {CELL}", ""]))
    print(f"wrote {TARGET}: {len(devices)} svaricaps, {total * 1e15:.2f} fF of wiring")
    return 0


if __name__ == "__main__":
    sys.exit(main())
