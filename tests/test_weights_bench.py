import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from algebraicref import model
from algebraicref.benches import model as model_bench
from algebraicref.benches import weights

CASES = Path(__file__).resolve().parent / "cases"
UNIT_A = np.array([0.30e-6, 0.34e-6, 0.38e-6])


def leg_currents(bits=(1.0, 2.0, 4.0, 8.0), base_units=10.0):
    currents = {"base": base_units * UNIT_A}
    currents.update({f"bit{bit}": units * UNIT_A for bit, units in enumerate(bits)})
    return currents


def error_pct(currents):
    return model.Legs(trim=model_bench.trim_weights(currents)).weight_error_pct()


# weights from leg currents

def test_design_legs_weigh_1_2_4_8():
    assert model_bench.trim_weights(leg_currents()) == pytest.approx((1.0, 2.0, 4.0, 8.0))
    assert error_pct(leg_currents()) == pytest.approx(0.0, abs=1e-9)


def test_swapped_bits_read_as_a_100_percent_error():
    assert model_bench.trim_weights(leg_currents(bits=(1.0, 2.0, 8.0, 4.0))) == pytest.approx((1.0, 2.0, 8.0, 4.0))
    assert error_pct(leg_currents(bits=(1.0, 2.0, 8.0, 4.0))) == pytest.approx(100.0)


def test_base_leg_of_twice_the_units_halves_every_weight():
    assert model_bench.trim_weights(leg_currents(base_units=20.0)) == pytest.approx((0.5, 1.0, 2.0, 4.0))
    assert error_pct(leg_currents(base_units=20.0)) == pytest.approx(50.0)


@pytest.mark.parametrize("bits, worst", [((1.0, 2.02, 4.0, 8.0), 1.0), ((1.0, 2.0, 4.0, 7.84), 2.0)])
def test_error_is_the_worst_bit_wherever_it_sits(bits, worst):
    assert error_pct(leg_currents(bits=bits)) == pytest.approx(worst)


@pytest.mark.parametrize("base", [np.zeros(3), np.array([3e-6, np.nan, 3e-6]), -10.0 * UNIT_A])
def test_base_without_current_fails(base):
    currents = leg_currents()
    currents["base"] = base
    with pytest.raises(RuntimeError, match="base legs"):
        model_bench.trim_weights(currents)


# deck and record

def environment(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    shutil.copy(CASES / "model_core.spice", netlist)
    for name, value in (("SIGNOFF_HEADER", str(tmp_path / "header.spice")), ("SIGNOFF_NETLIST", str(netlist)),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, value)
    return {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(netlist)}


def test_deck_reads_every_trim_and_base_leg_with_every_bit_on(tmp_path, monkeypatch):
    path, order = weights.weights_deck(tmp_path, environment(tmp_path, monkeypatch))
    text = path.read_text()
    assert order == [("base", "vprobe_x2"), ("bit0", "vprobe_x3"), ("bit1", "vprobe_x4"), ("bit2", "vprobe_x5"),
                     ("bit3", "vprobe_x6"), ("bit3", "vprobe_x7")]
    assert ".param b0=1 b1=1 b2=1 b3=1" in text
    assert model_bench.temperature_sweep() in text
    assert re.search(r"wrdata weights.txt v.xdut.xcore.vprobe_x2#branch .*vprobe_x7#branch v\(xdut.vn\)", text)
    assert "vprobe_x6 vprobe_x6_node vp 0" in (tmp_path / "weights_cells.spice").read_text()


def write_record(path, columns, temps=model_bench.TEMPS_C):
    rows = ["  ".join(f"{temp} {value[k]:.6e}" for value in columns) for k, temp in enumerate(temps)]
    path.write_text("\n".join(rows) + "\n")


def fake_run(columns):
    def run(deck_path, log_path):
        write_record(Path(deck_path).parent / "weights.txt", columns)
        Path(log_path).write_text("")
        return ""
    return run


def leg_columns(bits):
    # one column a leg in the deck's order, then vn, vp, vc, vref and pb
    legs = [10.0 * UNIT_A] + [units * UNIT_A for units in bits[:3]] + [bits[3] / 2 * UNIT_A] * 2
    return legs + [np.full(3, value) for value in (1.04, 1.28, 0.55, 0.55, 0.9)]


@pytest.mark.parametrize("bits, figure", [((1.0, 2.0, 4.0, 4.0), "50.000"), ((1.0, 2.0, 4.0, 6.0), "25.000")])
def test_main_prints_the_weights_of_its_record(tmp_path, monkeypatch, capsys, bits, figure):
    environment(tmp_path, monkeypatch)
    monkeypatch.setattr(weights.deck, "run_ngspice", fake_run(leg_columns(bits)))
    assert weights.main() == 0
    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.MULTILINE))
    assert printed["weight_error_pct"] == figure
    assert float(printed["weight_bit3"]) == pytest.approx(bits[3])


def test_record_with_a_missing_leg_fails(tmp_path, monkeypatch):
    environment(tmp_path, monkeypatch)
    monkeypatch.setattr(weights.deck, "run_ngspice", fake_run(leg_columns((1.0, 2.0, 4.0, 8.0))[1:]))
    with pytest.raises(RuntimeError, match="vectors"):
        weights.main()


def test_record_with_a_missing_temperature_fails(tmp_path, monkeypatch):
    environment(tmp_path, monkeypatch)
    columns = leg_columns((1.0, 2.0, 4.0, 8.0))

    def run(deck_path, log_path):
        write_record(Path(deck_path).parent / "weights.txt", columns, model_bench.TEMPS_C[:2])

    monkeypatch.setattr(weights.deck, "run_ngspice", run)
    with pytest.raises(RuntimeError, match="2 points"):
        weights.main()


def test_garbled_or_absent_record_fails(tmp_path, monkeypatch):
    environment(tmp_path, monkeypatch)

    def garbled(deck_path, log_path):
        (Path(deck_path).parent / "weights.txt").write_text("-19.0 garbled\n")

    monkeypatch.setattr(weights.deck, "run_ngspice", garbled)
    with pytest.raises(ValueError, match="does not parse"):
        weights.main()
    (tmp_path / "weights.txt").unlink()
    monkeypatch.setattr(weights.deck, "run_ngspice", lambda deck_path, log_path: "")
    with pytest.raises(ValueError, match="cannot read"):
        weights.main()
