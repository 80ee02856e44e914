import ast
import re
import subprocess
from pathlib import Path

import pytest

from algebraicref.benches import deck

ROOT = Path(__file__).resolve().parents[1]
DECKS = sorted((ROOT / "benches").glob("*.sp"))
WRITERS = sorted((ROOT / "algebraicref").rglob("*.py"))
PROBE = re.compile(r"@[a-z]\.([a-z0-9_.]+)\[")

# The mismatch split needs each diode's own current with its own draw, which no port or replica
# carries, so the budget deck keeps these probes and is run on the schematic only (make budget).
EXCEPTIONS = {
    "budget.sp": {
        "xdut.xbias.xnb1.msky130_fd_pr__nfet_01v8",
        "xdut.xbias.xnb2.msky130_fd_pr__nfet_01v8",
        "xdut.xcore.xmn.msky130_fd_pr__nfet_01v8",
        "xdut.xcore.xmp.msky130_fd_pr__pfet_01v8",
    },
}

# replica in a deck and the device it stands for
REPLICAS = [
    ("op.sp", "xrepps", "xdut.xbias.xps"),
    ("op.sp", "xreppb", "xdut.xbias.xpb1"),
    ("op.sp", "xreppu", "xdut.xbias.xpu"),
    ("bias_op.sp", "xrepnb", "xbias.xnb1"),
    ("bias_op.sp", "xrepps", "xbias.xps"),
    ("bias_op.sp", "xrepnc2", "xbias.xnc2_1"),
    ("bias_op.sp", "xrepmng", "xbias.xmng"),
    ("bias_op.sp", "xreppv", "xbias.xpv"),
    ("bias_op.sp", "xreppc2", "xbias.xpc2_1"),
    ("ota_op.sp", "xrepmt", "xota.xmt1"),
]
SIZES = ("w", "l", "ad", "as", "pd", "ps")


class Element:
    def __init__(self, line):
        words = line.split()
        positional = [word for word in words if "=" not in word]
        self.name = words[0]
        self.nodes = positional[1:-1]
        self.cell = positional[-1]
        self.words = words
        self.params = dict(word.split("=", 1) for word in words if "=" in word)


class Netlist:
    """Top-level elements and subcircuits of SPICE text, lower case, comments dropped."""

    def __init__(self, text, title=False):
        lines = []
        for raw in text.lower().splitlines()[1 if title else 0:]:
            line = re.split(r"\s[$;]", raw)[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.lstrip().startswith("*"):
                lines.append(line.strip())
        self.lines = lines
        self.top = {}
        self.subckts = {}
        current = None
        control = False
        for line in lines:
            words = line.split()
            if words[0] in (".control", ".endc"):
                control = words[0] == ".control"
            elif words[0] == ".subckt" and len(words) > 1:
                current = {"ports": words[2:], "instances": {}}
                self.subckts[words[1]] = current
            elif words[0] == ".ends":
                current = None
            elif not control and words[0][0].isalpha() and sum("=" not in word for word in words) >= 2:
                (current["instances"] if current else self.top)[words[0]] = Element(line)


def blocks():
    found = {}
    for path in sorted((ROOT / "ip").glob("*.spice")):
        found.update(Netlist(path.read_text()).subckts)
    return found


def inner_probes(text, top, subckts, blocks):
    """Probed devices that lie inside an instance of a block, or whose instance path cannot be followed."""
    found = set()
    for path in PROBE.findall("\n".join(Netlist(text).lines)):
        table = top
        for name in path.split(".")[:-1]:
            element = table.get(name)
            if element is None or element.cell in blocks:
                found.add(path)
                break
            table = subckts.get(element.cell, {}).get("instances", {})
    return found


def deck_probes(path):
    netlist = Netlist(path.read_text(), title=True)
    library = blocks()
    return inner_probes(path.read_text(), netlist.top, {**library, **netlist.subckts}, library)


def writer_strings(path):
    """Every string constant of a Python file, f-string parts included."""
    return [node.value for node in ast.walk(ast.parse(path.read_text()))
            if isinstance(node, ast.Constant) and isinstance(node.value, str)]


def test_the_tree_has_decks_and_blocks():
    assert len(DECKS) >= 10
    assert {"bias_gen", "ota", "ztc_core", "test_mux", "algebraicref"} <= set(blocks())


@pytest.mark.parametrize("path", DECKS, ids=lambda path: path.name)
def test_no_deck_reads_a_device_inside_a_block(path):
    assert deck_probes(path) == EXCEPTIONS.get(path.name, set())


def writer_probes(paths):
    strings = [text for path in paths for text in writer_strings(path)]
    top = {}
    for text in strings:
        top.update(Netlist(text).top)
    library = blocks()
    return inner_probes("\n".join(strings), top, library, library)


def test_no_deck_writer_reads_a_device_inside_a_block():
    assert len(WRITERS) >= 5
    assert writer_probes(WRITERS) == set()


def test_a_deck_writer_probe_inside_a_block_is_caught(tmp_path):
    path = tmp_path / "writer.py"
    path.write_text('LINES = ["XDUT vdd 0 vref en trim3 trim2 trim1 trim0 tsel1 tsel0 tpin algebraicref",\n'
                    '         f"meas tran i avg @m.xdut.xota.xmt1.msky130_fd_pr__pfet_01v8_lvt[id] from={1}u"]\n')
    assert writer_probes([path]) == {"xdut.xota.xmt1.msky130_fd_pr__pfet_01v8_lvt"}


BAD = """bad deck
XDUT vdd 0 vref en trim3 trim2 trim1 trim0 tsel1 tsel0 tpin algebraicref
Xbias vdd 0 pb pd pd_b bias_gen
XREPPB pb_copy pb_copy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8
.subckt wrap a
xb a 0 pb pd pd_b bias_gen
.ends
XW n wrap
.control
* a comment may name @m.xdut.xbias.xps.msky130_fd_pr__pfet_01v8[id]
let a = @m.xreppb.msky130_fd_pr__pfet_01v8_lvt[id]
{line}
.endc
"""


@pytest.mark.parametrize("line, probe", [
    ("save @m.xdut.xbias.xps.msky130_fd_pr__pfet_01v8[id]", "xdut.xbias.xps.msky130_fd_pr__pfet_01v8"),
    ("let m = @M.Xbias.XNC2.msky130_fd_pr__nfet_01v8_lvt[vdsat]", "xbias.xnc2.msky130_fd_pr__nfet_01v8_lvt"),
    ("let i = @m.xw.xb.xnb.msky130_fd_pr__nfet_01v8[id]", "xw.xb.xnb.msky130_fd_pr__nfet_01v8"),
    ("let i = @r.xdut.xcore.xrn_1.rsky130[i]", "xdut.xcore.xrn_1.rsky130"),
    ("let i = @m.xnowhere.msky130_fd_pr__nfet_01v8[id]", "xnowhere.msky130_fd_pr__nfet_01v8"),
])
def test_a_probe_inside_a_block_is_caught(tmp_path, line, probe):
    path = tmp_path / "bad.sp"
    path.write_text(BAD.format(line=line))
    assert deck_probes(path) == {probe}


def test_a_replica_at_the_top_is_not_caught(tmp_path):
    path = tmp_path / "good.sp"
    path.write_text(BAD.format(line="echo done"))
    assert deck_probes(path) == set()


def test_every_exception_is_still_in_its_deck():
    for name, probes in EXCEPTIONS.items():
        text = (ROOT / "benches" / name).read_text().lower()
        for probe in probes:
            assert f"@m.{probe}[" in text, (name, probe)


def canonical(netlist, node):
    """A node as the net or dc value that drives it: unity E copies and grounded dc sources are followed."""
    for element in netlist.top.values():
        words = element.words
        if words[0].startswith("e") and words[1:3] == [node, "0"] and words[4:] == ["0", "1"]:
            return canonical(netlist, words[3])
        if words[0].startswith("v") and words[1:3] == [node, "0"] and len(words) > 3:
            value = words[3:]
            return "=" + " ".join(value[1:] if value[0] == "dc" else value)
    return node


def original(netlist, library, path):
    """The device at an instance path, with its terminals named as nets of the deck."""
    chain = []
    table = netlist.top
    for name in path.split("."):
        element = table[name]
        chain.append(element)
        table = library.get(element.cell, {}).get("instances", {})
    names = path.split(".")

    def outward(net, level):
        if level == 0:
            return net
        ports = library[chain[level - 1].cell]["ports"]
        if net in ports:
            return outward(chain[level - 1].nodes[ports.index(net)], level - 1)
        return ".".join(names[:level] + [net])

    device = chain[-1]
    return device, [outward(net, len(chain) - 1) for net in device.nodes]


def replica_terminals(text, name, path):
    netlist = Netlist(text, title=True)
    device, nets = original(netlist, blocks(), path)
    replica = netlist.top[name]
    return (
        (replica.cell, [replica.params.get(key) for key in SIZES], [canonical(netlist, node) for node in replica.nodes]),
        (device.cell, [device.params.get(key) for key in SIZES], [canonical(netlist, node) for node in nets]),
    )


@pytest.mark.parametrize("deck_name, name, path", REPLICAS, ids=lambda item: str(item))
def test_replica_is_the_same_device_at_the_same_terminals(deck_name, name, path):
    replica, device = replica_terminals((ROOT / "benches" / deck_name).read_text(), name, path)
    assert replica == device


def test_a_miswired_replica_is_caught():
    text = (ROOT / "benches" / "op.sp").read_text()
    swapped = re.sub(r"(?im)^(XREPPS\s+)(\S+)\s+(\S+)\s+(\S+)", r"\1\2 \4 \3", text)
    assert swapped != text
    replica, device = replica_terminals(swapped, "xrepps", "xdut.xbias.xps")
    assert replica[2] != device[2]


def test_a_resized_replica_is_caught():
    text = (ROOT / "benches" / "ota_op.sp").read_text()
    resized = re.sub(r"(?im)^(XREPMT\s.*?)\bl=8\b", r"\1l=4", text)
    assert resized != text
    replica, device = replica_terminals(resized, "xrepmt", "xota.xmt1")
    assert replica[1] != device[1]


# flatness of the op record, run on a known waveform with the deck's own lines

def flatness_deck(waveform, stop=None):
    lines = (ROOT / "benches" / "op.sp").read_text().splitlines()
    tran = [line for line in lines if line.startswith("tran ")]
    measured = [line for line in lines if re.search(r"\bvref_(high|low|drift_mv)\b", line)]
    assert len(tran) == 1 and len(measured) == 4, "op.sp has lost its transient or flatness lines"
    run = tran[0] if stop is None else re.sub(r"\S+$", stop, tran[0])
    return "\n".join(["flatness of a known record", f"VREF vref 0 pwl({waveform})", "RLOAD vref 0 1meg",
                      ".control", "set num_threads=1", run, *measured, ".endc", ".end", ""])


def run_flatness(tmp_path, waveform, stop=None):
    path = tmp_path / "flat.sp"
    path.write_text(flatness_deck(waveform, stop))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    return result.stdout + result.stderr


def drift_mv(tmp_path, waveform):
    output = run_flatness(tmp_path, waveform)
    assert "failed" not in output.lower()
    return deck.figures(output)["vref_drift_mv"]


@pytest.mark.parametrize("waveform", ["0 0.55 70u 0.55 80u 0.5502", "0 0.5502 70u 0.5502 80u 0.55"])
def test_ramp_in_the_window_reads_its_height_either_way(tmp_path, waveform):
    assert drift_mv(tmp_path, waveform) == pytest.approx(0.2, abs=0.002)


def test_twice_the_ramp_reads_twice_the_drift(tmp_path):
    assert drift_mv(tmp_path, "0 0.55 70u 0.55 80u 0.5504") == pytest.approx(0.4, abs=0.002)


def test_settling_before_the_window_is_not_drift(tmp_path):
    assert drift_mv(tmp_path, "0 0.5 60u 0.5 61u 0.55 80u 0.55") == pytest.approx(0, abs=1e-6)


def test_record_short_of_the_window_leaves_its_measures_at_zero(tmp_path):
    # ngspice gives max and min of a window outside the run as exactly 0 without an error, and signoff
    # voids a run on such a measure, so both must come out that way rather than as a figure of their own
    output = run_flatness(tmp_path, "0 0.55 80u 0.5502", stop="60u")
    values = {name: float(value) for name, value in re.findall(r"(?m)^(vref_high|vref_low)\s*=\s*(\S+)", output)}
    assert values == {"vref_high": 0.0, "vref_low": 0.0}
