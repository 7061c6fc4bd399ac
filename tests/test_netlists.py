import pathlib
import re

import pytest

IP = pathlib.Path(__file__).parent.parent / "ip"
PROJECT_CELLS = {"vco", "vco_core", "vco_tail", "vco_varactor", "vco_bank", "vco_bank_unit", "vco_buffer", "vco_coil",
                 "vco_quad", "vco_qcouple"}


def instances(text):
    """Instance lines of a SPICE file, continuation lines joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line for line in lines if line[0].lower() == "x"]


def parameters(line):
    return {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line)}


def value(text):
    scale = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([0-9.eE+-]+)([unpf]?)", text)
    assert match, f"not a plain number: {text}"
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


FILES = sorted(IP.glob("*.spice"))


def test_the_blocks_are_there():
    names = {path.stem for path in FILES}
    assert {"vco", "vco_core", "vco_tail", "vco_varactor", "vco_bank", "vco_buffer", "vco_coil", "vco_quad",
            "vco_qcouple"} <= names


@pytest.mark.parametrize("path", FILES, ids=lambda path: path.name)
def test_every_mos_has_junction_areas(path):
    for line in instances(path.read_text()):
        if re.search(r"\bsg13_(lv|hv)_(nmos|pmos)\b", line):
            missing = {"as", "ad", "ps", "pd"} - set(parameters(line))
            assert not missing, f"{path.name}: {line.split()[0]} lacks {sorted(missing)}"


@pytest.mark.parametrize("path", FILES, ids=lambda path: path.name)
def test_no_multiplier_on_project_cells(path):
    for line in instances(path.read_text()):
        fields = line.split()
        cell = next((field for field in fields[1:] if "=" not in field and field in PROJECT_CELLS), None)
        if cell:
            assert "m" not in parameters(line), f"{path.name}: {fields[0]} puts m= on {cell}"


def test_svaricaps_are_within_the_pcell_limits():
    found = 0
    for line in instances((IP / "vco_varactor.spice").read_text()):
        if "sg13_hv_svaricap" not in line:
            continue
        found += 1
        given = parameters(line)
        assert 3.74e-6 <= value(given["w"]) <= 9.74e-6
        assert 0.3e-6 <= value(given["l"]) <= 0.8e-6
        assert 1 <= int(given.get("nx", "1")) <= 10
        assert int(given.get("ny", "1")) == 1
    assert found > 0
