"""Netlist pieces that the command benches of VCO24 build from the project's own SPICE files."""

import os
import re

from vco24.measure import MeasureError

CORE_PORTS = ("ts", "tp", "tn", "vbp", "vss")


def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subckt(text, name):
    """Header fields and body lines of one .subckt in text."""
    header, body, inside = None, [], False
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == name:
            header, inside = fields, True
        elif inside and keyword == ".ends":
            return header, body
        elif inside:
            body.append(line)
    raise MeasureError(f"no subcircuit {name}")


def split_instance(line):
    """Instance name, nodes, cell and parameters of an X line."""
    fields = line.split()
    plain = [field for field in fields[1:] if "=" not in field]
    parameters = " ".join(field for field in fields[1:] if "=" in field)
    if len(plain) < 2:
        raise MeasureError(f"not an instance: {line}")
    return fields[0], plain[:-1], plain[-1], parameters


def is_divider_cap(line):
    """A Cg instance: a MIM named xcg, which bridges the PMOS gates in the core as drawn."""
    if not line.lower().startswith("xcg"):
        return False
    return split_instance(line)[2] == "cap_cmim"


def schematic_core(text, name, divider=True):
    """The core of ip/vco_core.spice under a name of its own, with or without the Cg instances.

    A bench that needs the core's inner devices or the core without Cg builds it here, so that a
    drawn core listed in the configuration does not replace it.
    """
    header, body = subckt(text, "vco_core")
    if tuple(header[2:2 + len(CORE_PORTS)]) != CORE_PORTS:
        raise MeasureError(f"vco_core ports are {header[2:]}, expected {' '.join(CORE_PORTS)}")
    kept = [line for line in body if divider or not is_divider_cap(line)]
    if not divider and len(body) - len(kept) != 2:
        raise MeasureError(f"vco_core has {len(body) - len(kept)} Cg instances (xcg MIMs), expected 2")
    return "\n".join([f".subckt {name} {' '.join(CORE_PORTS)}", *kept, f".ends {name}", ""])


def core_nets(text):
    """Every net of the vco_core subcircuit in text, ports included."""
    header, body = subckt(text, "vco_core")
    nets = set(header[2:])
    for line in body:
        if line.lower().startswith("x"):
            nets.update(split_instance(line)[1])
    return nets


def noisy_devices(core_text):
    """MOS and rppd instances of a core text: (name, nodes, cell, parameters)."""
    devices = []
    for line in logical_lines(core_text):
        if not line.lower().startswith("x"):
            continue
        name, nodes, cell, parameters = split_instance(line)
        # a dummy with every terminal on one net carries no noise current
        if re.fullmatch(r"sg13_(lv|hv)_(nmos|pmos)|rppd|rhigh|rsil", cell) and len(set(nodes)) > 1:
            devices.append((name, nodes, cell, parameters))
    return devices


def noise_ends(nodes, cell):
    """The two nets between which a noisy device's current noise flows: drain and source of a
    MOS (nodes d g s b), the two ends of a resistor (nodes a b substrate)."""
    if re.fullmatch(r"sg13_(lv|hv)_(nmos|pmos)", cell):
        return nodes[0], nodes[2]
    return nodes[0], nodes[1]


def coupled_nets(text, cell):
    """Inner nets of a cell that reach a port only through a MIM, such as an AC-coupled gate."""
    header, body = subckt(text, cell)
    ports = set(header[2:])
    nets = []
    for line in body:
        if not line.lower().startswith("x"):
            continue
        _, nodes, kind, _ = split_instance(line)
        if kind == "cap_cmim" and len(nodes) == 2 and (nodes[0] in ports) != (nodes[1] in ports):
            inner = nodes[1] if nodes[0] in ports else nodes[0]
            if inner not in nets:
                nets.append(inner)
    return nets


def top_level(vco_text, core_name, vbp_source="dc 0", ts_net="ts_core", vbp_net="vbp_core"):
    """The body of the vco subcircuit as top-level lines, with the core replaced by core_name.

    The core's ts and vbp ports move to their own nets, so that the bench can sense the tail
    current and step vbp between the tail and the core.
    """
    header, body = subckt(vco_text, "vco")
    lines = []
    found = False
    for line in body:
        if line.lower().startswith("x") and split_instance(line)[2] == "vco_core":
            name, nodes, _, _ = split_instance(line)
            mapped = dict(zip(CORE_PORTS, nodes))
            mapped["ts"], mapped["vbp"] = ts_net, vbp_net
            lines.append(f"{name} {' '.join(mapped[port] for port in CORE_PORTS)} {core_name}")
            lines.append(f"vsense_ts {nodes[0]} {ts_net} 0")
            lines.append(f"vstep_vbp {vbp_net} {nodes[3]} {vbp_source}")
            found = True
        else:
            lines.append(line)
    if not found:
        raise MeasureError("the vco subcircuit has no vco_core instance")
    return "\n".join(lines) + "\n"


def leaf_includes(netlist_path, root, leaves=("vco_tail", "vco_core", "vco_varactor", "vco_bank", "vco_buffer")):
    """.include lines for the leaves that signoff's netlist does not define.

    An analog configuration lists one leaf, so the others come from ip/ as schematics.
    """
    with open(netlist_path) as handle:
        defined = set(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", handle.read()))
    return "".join(f".include {os.path.join(root, 'ip', leaf + '.spice')}\n" for leaf in leaves if leaf not in defined)


def varicap_altermods(netlist_text, path):
    """altermod lines for every svaricap of the varactor at instance path.

    The kit's svaricap well diode (vj 0.1 V) gives NaN capacitance above about 55 C, so each is
    switched to the linear temperature law whose cta the model card already holds.
    """
    _, body = subckt(netlist_text, "vco_varactor")
    names = [split_instance(line)[0] for line in body
             if line.lower().startswith("x") and split_instance(line)[2] == "sg13_hv_svaricap"]
    if not names:
        raise MeasureError("vco_varactor holds no sg13_hv_svaricap")
    return "\n".join(f"altermod {path}.{name}:dsubw tlevc=1" for name in names) + "\n"
