import re
import shutil
import subprocess

import pytest

from algebraicref.benches import logic

ROOT = logic.ROOT
CASES = ROOT / "tests" / "cases"
NETLIST = ROOT / "ip" / "ctrl.spice"
RTL = logic.RTL
PATCH = ROOT / "tests" / "faults" / "logic_select.patch"


# parsing

def test_check_output_gives_its_failures():
    text = "mismatch en=1 trim=0000 tsel=01: outputs 0, expected 1\nwords = 128\nfailures = 3\n$finish called\n"
    assert logic.parse_check(text) == 3


def test_reset_output_gives_its_unknown_outputs():
    assert logic.parse_reset("words = 128\nunknown_outputs = 17\n") == 17


@pytest.mark.parametrize("text", [
    "words = 128\nfailures = many\n",
    "words = 128\nfailures = -1\n",
    "words = 128\nfailures = 2 of 128\n",
    "words = 128\nfailures =\n",
    "words = 12x8\nfailures = 0\n",
    "words = 128 of 128\nfailures = 0\n",
])
def test_garbled_line_raises(text):
    with pytest.raises(ValueError):
        logic.parse_check(text)


@pytest.mark.parametrize("text", [
    "words = 128\n",
    "failures = 0\n",
    "",
    "words = 128\nfailures = 0\nfailures = 0\n",
    "words = 128\nwords = 128\nfailures = 0\n",
])
def test_missing_or_repeated_line_raises(text):
    with pytest.raises(ValueError):
        logic.parse_check(text)


def test_reset_output_without_its_count_raises():
    with pytest.raises(ValueError):
        logic.parse_reset("words = 128\nfailures = 0\n")


# 64 is the count of a bench that leaves en out
@pytest.mark.parametrize("words", [0, 64, 127, 129, 256])
def test_word_count_other_than_128_raises(words):
    with pytest.raises(ValueError):
        logic.parse_check(f"words = {words}\nfailures = 0\n")
    with pytest.raises(ValueError):
        logic.parse_reset(f"words = {words}\nunknown_outputs = 0\n")


# netlist as verilog

def test_netlist_without_ctrl_raises(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other a b\nR1 a b 1k\n.ends\n")
    with pytest.raises(RuntimeError, match="no subcircuit ctrl"):
        logic.netlist_verilog(netlist)


def test_netlist_with_a_transistor_raises():
    with pytest.raises(RuntimeError, match="no kit cell"):
        logic.netlist_verilog(CASES / "logic_ctrl_transistor.spice")


@pytest.mark.parametrize("old, new", [
    ("tsel1 tsel0 trim_on3", "tsel0 tsel1 trim_on3"),
    ("vss en trim3", "vss trim3"),
    ("sel_bias_b pd pd_b", "sel_bias_b"),
    ("sel_bias_b pd pd_b", "sel_bias_b pd_b pd"),
])
def test_netlist_with_other_ports_raises(tmp_path, old, new):
    text = NETLIST.read_text()
    assert old in text.splitlines()[2]
    netlist = tmp_path / "ctrl.spice"
    netlist.write_text(text.replace(old, new, 1))
    with pytest.raises(RuntimeError, match="ports"):
        logic.netlist_verilog(netlist)


# benches on the design

def test_design_passes(tmp_path):
    views = logic.run(tmp_path, NETLIST)
    assert views == {"rtl": (0, 0), "netlist": (0, 0)}


# only the 32 words with en high and tsel 01 or 10 see the swap
def test_swapped_select_fails_32_words(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    patched = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr

    views = logic.run(tmp_path / "run", NETLIST, rtl=copy / "rtl" / "ctrl.sv")
    assert views["rtl"] == (32, 0)
    assert views["netlist"] == (0, 0)


def test_swapped_netlist_fails_32_words(tmp_path):
    views = logic.run(tmp_path, CASES / "logic_ctrl_swapped.spice")
    assert views["netlist"] == (32, 0)


def test_floating_output_is_unknown(tmp_path):
    failures, unknown_outputs = logic.bench_pair(tmp_path, [CASES / "logic_ctrl_floating.sv"])
    assert (failures, unknown_outputs) == (128, 128)


@pytest.mark.parametrize("port", ["pd", "pd_b"])
def test_floating_power_down_output_is_unknown(tmp_path, port):
    text = RTL.read_text()
    declaration = re.compile(rf"output logic(\s+{port}\b)")
    assignment = re.compile(rf"^\s*{port}\s*=.*;\n", re.MULTILINE)
    assert len(declaration.findall(text)) == 1 and len(assignment.findall(text)) == 1
    floating = tmp_path / "ctrl.sv"
    floating.write_text(assignment.sub("", declaration.sub(r"output wire \1", text)))

    failures, unknown_outputs = logic.bench_pair(tmp_path / "run", [floating])
    assert (failures, unknown_outputs) == (128, 128)


def test_unset_register_is_unknown(tmp_path):
    failures, unknown_outputs = logic.bench_pair(tmp_path, [CASES / "logic_ctrl_unset_mask.sv"])
    assert (failures, unknown_outputs) == (128, 4 * 128)


# 3 selects on in each of the 16 trim words with en low
def test_select_ignoring_en_fails_48_words(tmp_path):
    failures, unknown_outputs = logic.bench_pair(tmp_path, [CASES / "logic_ctrl_ungated.sv"])
    assert (failures, unknown_outputs) == (48, 0)


def test_unpowered_gate_is_unknown(tmp_path):
    views = logic.run(tmp_path, CASES / "logic_ctrl_unpowered.spice")
    assert views["netlist"] == (128, 128)


def test_compile_error_raises(tmp_path):
    with pytest.raises(RuntimeError, match="iverilog failed"):
        logic.bench_pair(tmp_path, [CASES / "logic_ctrl_broken.sv"])


# command

def test_command_prints_its_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(NETLIST))
    assert logic.main() == 0
    assert capsys.readouterr().out == "words = 128\nfailures = 0\nunknown_outputs = 0\n"


@pytest.mark.parametrize("short", logic.BENCHES)
def test_bench_that_skips_en_raises(tmp_path, short):
    tb = tmp_path / "tb"
    tb.mkdir()
    for bench in logic.BENCHES:
        text = (logic.TB / f"{bench}.sv").read_text()
        assert text.count("word < 128;") == 1
        if bench == short:
            text = text.replace("word < 128;", "word < 64;")
        (tb / f"{bench}.sv").write_text(text)
    with pytest.raises(ValueError, match="64 words, not 128"):
        logic.run(tmp_path / "run", NETLIST, tb=tb)


def test_missing_icarus_fails_without_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(NETLIST))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main() != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "iverilog not found" in captured.err


@pytest.mark.parametrize("unset", ["SIGNOFF_DIR", "SIGNOFF_NETLIST"])
def test_command_outside_signoff_fails(tmp_path, monkeypatch, capsys, unset):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(NETLIST))
    monkeypatch.delenv(unset)
    assert logic.main() != 0
    assert capsys.readouterr().out == ""
