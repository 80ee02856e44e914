import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ("algebraicref", "bias_gen", "ztc_core", "ota", "test_mux", "ctrl")
INSTANCE = re.compile(r"^\s*[xX]\S*\s+(.*?)\s+(" + "|".join(BLOCKS) + r")\s*$")
STRING = re.compile(r"""f?"([^"\n]*)"|f?'([^'\n]*)'""")


def port_counts():
    counts = {}
    for block in BLOCKS:
        text = (ROOT / "ip" / f"{block}.spice").read_text()
        lines = joined(text)
        header = [line for line in lines if line.lower().startswith(f".subckt {block} ")]
        assert len(header) == 1, f"ip/{block}.spice has {len(header)} .subckt {block} lines"
        counts[block] = len(header[0].split()) - 2
    return counts


def joined(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def instances(lines):
    """(nodes, block) of every line that instantiates a block of the project."""
    found = []
    for line in lines:
        match = INSTANCE.match(line)
        if match:
            found.append((match.group(1).split(), match.group(2)))
    return found


def deck_instances():
    for deck in sorted((ROOT / "benches").glob("*.sp")):
        for nodes, block in instances(joined(deck.read_text())):
            yield deck.name, nodes, block


def python_instances():
    for source in sorted((ROOT / "algebraicref").rglob("*.py")) + sorted((ROOT / "scripts").glob("*.py")):
        for match in STRING.finditer(source.read_text()):
            literal = match.group(1) if match.group(1) is not None else match.group(2)
            for nodes, block in instances([literal]):
                yield source.name, nodes, block


def mismatches(found, counts):
    return [f"{where}: {block} with {len(nodes)} nodes, not {counts[block]}"
            for where, nodes, block in found if len(nodes) != counts[block]]


def test_every_deck_instance_has_the_block_ports():
    counts = port_counts()
    found = list(deck_instances())
    assert len(found) >= 20
    assert mismatches(found, counts) == []


def test_every_python_deck_instance_has_the_block_ports():
    counts = port_counts()
    found = list(python_instances())
    assert {block for _, _, block in found} >= {"algebraicref", "bias_gen", "ota", "test_mux"}
    assert mismatches(found, counts) == []


@pytest.mark.parametrize("line, count", [
    ("xbias vdd 0 pb bias_gen", 3),
    ("XOTA{k} vdd 0 pb inp out{k} out{k} ota", 6),
    ("XDUT vdd 0 vref trim3 trim2 trim1 trim0 tsel1 tsel0 tpin algebraicref", 10),
])
def test_an_old_port_list_is_caught(line, count):
    counts = port_counts()
    found = [("case", nodes, block) for nodes, block in instances([line])]
    assert len(found[0][1]) == count
    assert len(mismatches(found, counts)) == 1


def test_continuation_lines_are_joined():
    lines = joined("xctrl vdd 0 en a b\n+ c d ctrl\n* comment ota\n")
    assert instances(lines) == [(["vdd", "0", "en", "a", "b", "c", "d"], "ctrl")]
