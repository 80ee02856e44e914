from pathlib import Path

import numpy as np
import pytest

from algebraicref import core_netlist, model
from algebraicref.benches import model as bench

CASES = Path(__file__).resolve().parent / "cases"


def core_text():
    return (CASES / "model_core.spice").read_text()


def test_legs_are_grouped_by_gate_and_drain():
    groups = core_netlist.legs(core_netlist.read_core(core_text()))
    assert {name: [d.name for d in devices] for name, devices in groups.items()} == {
        "nmos": ["X1"], "base": ["X2"], "bit0": ["X3"], "bit1": ["X4"], "bit2": ["X5"], "bit3": ["X6", "X7"]}


def test_diodes_are_found_once_each():
    nmos, pmos = core_netlist.diodes(core_netlist.read_core(core_text()))
    assert (nmos.name, pmos.name) == ("X9", "X10")


def test_probed_core_reads_each_leg_and_both_diode_terminals():
    text, probes = core_netlist.probed_core(core_netlist.read_core(core_text()), "ztc_core")
    assert probes["bit3"] == ["vprobe_x6", "vprobe_x7"]
    assert "vprobe_x2 vprobe_x2_node vp 0" in text
    assert "X2 vdd pb vprobe_x2_node vdd" in text
    assert "vprobe_x9 vn vprobe_x9_node 0" in text
    assert "X10 vss vss vprobe_x10_node vprobe_x10_node" in text
    assert "C1 vc vdd 1f" in text


def test_second_nmos_diode_fails():
    text = core_text().replace(".ends ztc_core", "X17 vn vn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8\n.ends ztc_core")
    with pytest.raises(core_netlist.NetlistError):
        core_netlist.diodes(core_netlist.read_core(text))


def test_leg_on_an_unknown_gate_fails():
    text = core_text().replace("X7 vp gate3", "X7 vp gate9")
    with pytest.raises(core_netlist.NetlistError):
        core_netlist.legs(core_netlist.read_core(text))


def test_missing_group_fails():
    text = core_text().replace("X3 vp gate0 vdd vdd", "X3 vp gate1 vdd vdd")
    with pytest.raises(core_netlist.NetlistError):
        core_netlist.legs(core_netlist.read_core(text))


def test_missing_core_fails():
    with pytest.raises(core_netlist.NetlistError):
        core_netlist.read_core(core_text().replace("ztc_core", "other_core"))


def test_replace_core_swaps_the_subcircuit_alone():
    netlist = ".subckt ota a b\nR1 a b 1\n.ends ota\n" + core_text()
    replaced = core_netlist.replace_core(netlist, ".subckt ztc_core vdd\n.ends ztc_core\n")
    assert replaced.startswith(".subckt ota a b\nR1 a b 1\n.ends ota\n")
    assert "X9" not in replaced


def test_place_record_with_a_missing_vector_fails(tmp_path):
    order = [("nmos", "vprobe_x1"), ("base", "vprobe_x2")]
    columns = len(order) + len(bench.NODES) - 1
    rows = ["  ".join(f"{t} {1e-6 * (k + 1)}" for k in range(columns)) for t in (-20, 32.5, 85)]
    path = tmp_path / "place.txt"
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(RuntimeError):
        bench.read_place(path, order, 3)


def test_place_record_sums_each_group(tmp_path):
    order = [("bit3", "a"), ("bit3", "b"), ("base", "c")]
    columns = [1e-6, 2e-6, 5e-6, 1.0, 1.3, 0.55, 0.55, 0.9]
    rows = ["  ".join(f"{t} {value}" for value in columns) for t in (-20, 32.5, 85)]
    path = tmp_path / "place.txt"
    path.write_text("\n".join(rows) + "\n")
    _, currents, nodes = bench.read_place(path, order, 3)
    assert currents["bit3"] == pytest.approx([3e-6] * 3)
    assert currents["base"] == pytest.approx([5e-6] * 3)
    assert nodes["vp"] == pytest.approx([1.3] * 3)
    assert nodes["pb"] == pytest.approx([0.9] * 3)


def test_garbled_place_record_fails(tmp_path):
    path = tmp_path / "place.txt"
    path.write_text("-20 1e-6 oops\n")
    with pytest.raises(ValueError):
        bench.read_place(path, [("nmos", "a")], 1)


def test_missing_or_nan_block_figure_fails():
    with pytest.raises(RuntimeError):
        bench.figure({"vc_0": 0.55}, "vc_1")
    with pytest.raises(RuntimeError):
        bench.figure({"vc_0": float("nan")}, "vc_0")


def test_divider_fit_recovers_known_resistors():
    r1, r2, r3 = 5.1e6, 4.7e6, 2.2e6
    nodes = {"vn": np.array([1.0, 1.04, 1.09]), "vp": np.array([1.30, 1.26, 1.21])}
    values = {}
    for t in range(3):
        scale = 1.0 + 5e-4 * (bench.TEMPS_C[t] - 27.0)
        g1, g2, g3 = 1 / (r1 * scale), 1 / (r2 * scale), 1 / (r3 * scale)
        vc = (nodes["vn"][t] * g1 + nodes["vp"][t] * g2) / (g1 + g2 + g3)
        values.update({f"vc_{t}": vc, f"draw_n_{t}": (nodes["vn"][t] - vc) * g1,
                       f"draw_p_{t}": (nodes["vp"][t] - vc) * g2})
    divider = bench.fit_divider(values, nodes)
    assert divider.r1.ohm(model.kelvin(27.0)) == pytest.approx(r1, rel=1e-9)
    assert divider.r3.ohm(model.kelvin(27.0)) == pytest.approx(r3, rel=1e-9)
    assert divider.r2.tc1 == pytest.approx(5e-4, rel=1e-6)


def test_mismatch_sigmas_of_known_columns():
    copies = bench.MISMATCH_COPIES
    spread = np.where(np.arange(copies) % 2 == 0, 1.0, -1.0)
    values = {}
    for k in range(copies):
        values[f"mm_diode_n_{k}"] = 1.0 + 2e-3 * spread[k]
        values[f"mm_diode_p_{k}"] = 1.3 + 1e-3 * spread[k]
        values[f"mm_leg_{k}"] = 1e-6 * np.exp(0.01 * spread[k])
        values[f"mm_copy_{k}"] = 1e-6 * np.exp(0.03 * spread[k])
        values[f"mm_divider_{k}"] = 0.55
        values[f"mm_buffer_{k}"] = 5e-4 * spread[k]
    sigmas = bench.mismatch_sigmas(values, model.Legs(), 8, model.kelvin(27.0))
    std = float(np.std(spread, ddof=1))
    assert sigmas["vth_n"] == pytest.approx(2e-3 * std)
    assert sigmas["vth_p"] == pytest.approx(1e-3 * std)
    assert sigmas["log_nmos_legs"] == pytest.approx(0.01 * std / 2.0)
    assert sigmas["log_pmos_legs"] == pytest.approx(0.01 * std / np.sqrt(18.0))
    assert sigmas["offset"] == pytest.approx(5e-4 * std)
    assert sigmas["divider"] == pytest.approx(0.0, abs=1e-12)
    assert sigmas["log_unit"] == pytest.approx(np.sqrt(0.03 ** 2 - 0.01 ** 2) * std)
    del values["mm_buffer_3"]
    with pytest.raises(RuntimeError):
        bench.mismatch_sigmas(values, model.Legs(), 8, model.kelvin(27.0))


def test_spectrum_on_another_scale_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("10 1e-6\n100 1e-7\n")
    freq, density = bench.spectrum(path)
    assert density == pytest.approx([1e-12, 1e-14])
    with pytest.raises(RuntimeError):
        bench.spectrum(path, np.array([10.0, 1000.0]))


def synthetic_runs(lam=0.04, unit=0.33e-6, supply_k=-0.02, leak=2e-11, weights=(1.0, 2.0, 4.0, 8.0)):
    """In-place records of legs that follow I = units I_u (1 + lambda VSD) exactly, at three temperatures."""
    temps_k = np.array([model.kelvin(t) for t in bench.TEMPS_C])
    vdd, other_vdd = 1.6, 1.98

    def run(code, supply):
        vn = np.array([0.98, 1.02, 1.06])
        vp = np.array([1.28, 1.26, 1.24]) + 0.004 * code
        bias = unit * np.exp(supply_k * (supply - vdd))
        currents = {"nmos": 4.0 * bias * (1 + lam * (supply - vn)), "base": 10.0 * bias * (1 + lam * (supply - vp))}
        for bit, weight in enumerate(weights):
            on = (code >> bit) & 1
            currents[f"bit{bit}"] = weight * (bias * (1 + lam * (supply - vp)) if on else leak * np.ones(3))
        nodes = {"vn": vn, "vp": vp, "vc": 0.55 * np.ones(3), "vref": 0.55 * np.ones(3), "pb": 0.9 * np.ones(3)}
        return currents, nodes

    return temps_k, vdd, other_vdd, run(0, vdd), run(15, vdd), run(15, other_vdd)


def test_fit_legs_recovers_known_legs():
    temps_k, vdd, other_vdd, none, every, supply = synthetic_runs()
    legs, bias = bench.fit_legs(temps_k, vdd, other_vdd, none, every, supply)
    assert legs.channel_modulation(model.kelvin(27.0), 1.0) == pytest.approx(1.04, rel=1e-9)
    assert legs.nmos(model.kelvin(60.0)) == pytest.approx(4.0, rel=1e-9)
    assert legs.trim == pytest.approx((1.0, 2.0, 4.0, 8.0))
    assert legs.leakage(model.kelvin(40.0)) == pytest.approx(2e-11, rel=1e-6)
    assert bias.unit_current(model.kelvin(27.0)) == pytest.approx(0.33e-6, rel=1e-9)
    assert bias.unit_current(model.kelvin(27.0), 1.98) == pytest.approx(0.33e-6 * np.exp(-0.02 * 0.38), rel=1e-9)


def test_fit_legs_sees_swapped_weights_and_a_doubled_lambda():
    temps_k, vdd, other_vdd, none, every, supply = synthetic_runs(lam=0.08, weights=(1.0, 2.0, 8.0, 4.0))
    legs, _ = bench.fit_legs(temps_k, vdd, other_vdd, none, every, supply)
    assert legs.weight_error_pct() == pytest.approx(100.0)
    assert legs.channel_modulation(model.kelvin(27.0), 1.0) == pytest.approx(1.08, rel=1e-9)


def test_fit_legs_on_swapped_runs_reads_the_weights_off():
    temps_k, vdd, other_vdd, none, every, supply = synthetic_runs()
    legs, _ = bench.fit_legs(temps_k, vdd, other_vdd, every, none, supply)
    assert legs.weight_error_pct() > 99.0


def test_leakage_fit_and_its_sign():
    temps_k = [model.kelvin(t) for t in bench.TEMPS_C]
    grow = [1e-12 * np.exp(0.08 * (k - model.T0_K)) for k in temps_k]
    fitted = model.fit_leakage(temps_k, grow)
    assert fitted.current(model.kelvin(60.0)) == pytest.approx(1e-12 * np.exp(0.08 * 33.0), rel=1e-9)
    assert model.fit_leakage(temps_k, [-x for x in grow]).current(model.kelvin(60.0)) < 0
    assert model.fit_leakage(temps_k, [-2e-12, 5e-12, 3e-9]).current(model.kelvin(84.5)) == pytest.approx(3e-9)
    with pytest.raises(ValueError):
        model.fit_leakage(temps_k, [-1e-9, 5e-12, 3e-9])
    assert model.fit_leakage(temps_k, [0.0, 0.0, 0.0]).current(model.kelvin(60.0)) == 0.0


def test_buffer_fit_splits_offset_and_tracking():
    temps_k = [model.kelvin(t) for t in bench.TEMPS_C]
    offset, tracking = -60e-6, -2e-3
    low, high = [0.54] * 3, [0.57] * 3
    buffer = model.fit_buffer(temps_k, low, [offset + tracking * 0.54] * 3, high, [offset + tracking * 0.57] * 3)
    assert buffer.offset(model.kelvin(27.0), 0.55) == pytest.approx(offset + tracking * 0.55)
    with pytest.raises(ValueError):
        model.fit_buffer(temps_k, high, [0.0] * 3, low, [0.0] * 3)
