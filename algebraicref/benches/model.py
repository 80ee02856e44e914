"""Model parameters from block runs at one corner, then the model against the whole circuit."""

import math
import sys
from pathlib import Path

import numpy as np

from algebraicref import core_netlist, measure, model, tester
from algebraicref.benches import deck, tc

TEMPS_C = (-20.0, 32.5, 85.0)
CURRENT_FACTORS = (0.9, 1.0, 1.1)
NODES = ("v(xdut.vn)", "v(xdut.vp)", "v(xdut.vc)", "v(vref)", "v(xdut.pb)")
NOISE_SWEEP = "dec 20 10 100k"


def dc_at(temp_c):
    return f"dc temp {temp_c} {temp_c} 1"


def temperature_sweep():
    low, middle, high = TEMPS_C
    return f"dc temp {low} {high} {middle - low}"


# diodes and legs in place

def place_deck(run_dir, env, core, code, other_vdd):
    text, probes = core_netlist.probed_core(core, core_netlist.CORE)
    cells = run_dir / "place_cells.spice"
    cells.write_text(core_netlist.replace_core(Path(env["SIGNOFF_NETLIST"]).read_text(), text))
    order = [(group, probe) for group, names in probes.items() for probe in names]
    vectors = " ".join(f"v.xdut.xcore.{probe}#branch" for _, probe in order) + " " + " ".join(NODES)
    lines = [f"model: diode and leg currents in place at code {code}"]
    lines += deck.top_lines(env["SIGNOFF_HEADER"], cells, code)
    lines += [".control", "set num_threads=1", temperature_sweep(), f"wrdata place_code.txt {vectors}"]
    lines += [f"alterparam {bit}=1" for bit in deck.code_bits(15)]
    lines += ["reset", temperature_sweep(), f"wrdata place_all.txt {vectors}"]
    lines += [f"alterparam {bit}=0" for bit in deck.code_bits(0)]
    lines += ["reset", temperature_sweep(), f"wrdata place_none.txt {vectors}"]
    lines += [f"alterparam {bit}={value}" for bit, value in deck.code_bits(code).items()]
    lines += [f"alterparam vdd={other_vdd}", "reset", dc_at(TEMPS_C[1]), f"wrdata place_supply.txt {vectors}"]
    lines += [f"alterparam {bit}={value}" for bit, value in deck.code_bits(tester.UNTRIMMED_CODE).items()]
    lines += [f"alterparam vdd={env['SIGNOFF_VDD']}", "reset", dc_at(float(env['SIGNOFF_TEMP'])),
              f"wrdata place_noise.txt {vectors}"]
    lines += [".endc", ".end"]
    path = run_dir / "place.sp"
    path.write_text("\n".join(lines) + "\n")
    return path, order


def read_place(path, order, points):
    temps, vectors = measure.read_wrdata(path)
    if len(vectors) != len(order) + len(NODES) or temps.size != points:
        raise RuntimeError(f"{path} holds {len(vectors)} vectors at {temps.size} points")
    currents = {}
    for (group, _), vector in zip(order, vectors):
        currents[group] = currents.get(group, 0.0) + vector
    vn, vp, vc, vref, pb = vectors[len(order):]
    return temps, currents, dict(vn=vn, vp=vp, vc=vc, vref=vref, pb=pb)


# diode blocks

def diode_deck(run_dir, env, nmos, pmos, currents):
    lines = ["model: diodes at three currents and three temperatures",
             f".include {env['SIGNOFF_HEADER']}", ".option reltol=1e-5"]
    for k in range(len(CURRENT_FACTORS)):
        lines.append(core_netlist.Device(f"XDN{k}", [f"dn{k}", f"dn{k}", "0", "0"], nmos.model, nmos.params).line())
        lines.append(f"IDN{k} 0 dn{k} {{in{k}}}")
        lines.append(core_netlist.Device(f"XDP{k}", ["0", "0", f"dp{k}", f"dp{k}"], pmos.model, pmos.params).line())
        lines.append(f"IDP{k} 0 dp{k} {{ip{k}}}")
    lines.append(".param " + " ".join(f"in{k}=1u ip{k}=1u" for k in range(len(CURRENT_FACTORS))))
    lines += [".control", "set num_threads=1"]
    for t, temp_c in enumerate(TEMPS_C):
        for k, factor in enumerate(CURRENT_FACTORS):
            lines.append(f"alterparam in{k}={currents['nmos'][t] * factor:.6e}")
            lines.append(f"alterparam ip{k}={currents['pmos'][t] * factor:.6e}")
        lines += ["reset", dc_at(temp_c)]
        for k in range(len(CURRENT_FACTORS)):
            lines += [f"let vgs_n = v(dn{k})", f'echo "vgs_n_{t}_{k} = $&vgs_n"',
                      f"let vgs_p = v(dp{k})", f'echo "vgs_p_{t}_{k} = $&vgs_p"']
    lines += [".endc", ".end"]
    path = run_dir / "diodes.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def fit_diodes(values, currents):
    temps_k = [model.kelvin(t) for t in TEMPS_C]
    fitted = {}
    for name, key in (("nmos", "n"), ("pmos", "p")):
        sets = [[currents[name][t] * f for f in CURRENT_FACTORS] for t in range(len(TEMPS_C))]
        volts = [[figure(values, f"vgs_{key}_{t}_{k}") for k in range(len(CURRENT_FACTORS))]
                 for t in range(len(TEMPS_C))]
        fitted[name] = model.fit_diode(temps_k, sets, volts)
    return fitted["nmos"], fitted["pmos"]


# divider and buffer blocks

def divider_deck(run_dir, env, core, nodes):
    lines = ["model: divider with vn and vp forced", f".include {env['SIGNOFF_HEADER']}", ".option reltol=1e-5",
             ".subckt divider vn vp vc vss"]
    lines += [device.line() for device in core_netlist.resistors(core)]
    lines += [".ends divider", "XDIV vn vp vc 0 divider", "VN vn 0 {vnv}", "VP vp 0 {vpv}",
              ".param vnv=1 vpv=1", ".control", "set num_threads=1"]
    for t, temp_c in enumerate(TEMPS_C):
        lines += [f"alterparam vnv={nodes['vn'][t]:.6f}", f"alterparam vpv={nodes['vp'][t]:.6f}", "reset", dc_at(temp_c),
                  "let draw = -i(vn)", f'echo "draw_n_{t} = $&draw"', "let draw = -i(vp)", f'echo "draw_p_{t} = $&draw"',
                  "let out = v(vc)", f'echo "vc_{t} = $&out"']
    lines += [".endc", ".end"]
    path = run_dir / "divider.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def fit_divider(values, nodes):
    temps_k = [model.kelvin(t) for t in TEMPS_C]
    r1, r2, r3 = [], [], []
    for t in range(len(TEMPS_C)):
        draw_n, draw_p, vc = (figure(values, f"{name}_{t}") for name in ("draw_n", "draw_p", "vc"))
        r1.append((nodes["vn"][t] - vc) / draw_n)
        r2.append((nodes["vp"][t] - vc) / draw_p)
        r3.append(vc / (draw_n + draw_p))
    return model.Divider(*(model.fit_resistor(temps_k, ohms) for ohms in (r1, r2, r3)))


def buffer_deck(run_dir, env, nodes):
    lines = ["model: buffer offset with its input forced", f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}", ".option reltol=1e-5", "VDD vdd 0 {vdd}",
             "xbias vdd 0 pb bias_gen", "xota vdd 0 pb inp vref vref ota", "VIN inp 0 {vcv}",
             "CLOAD vref 0 20p", "RLOAD vref 0 1meg", ".param vcv=0.55", ".control", "set num_threads=1"]
    for t, temp_c in enumerate(TEMPS_C):
        lines += [f"alterparam vcv={nodes['vc'][t]:.6f}", "reset", dc_at(temp_c),
                  "let offset = v(vref) - v(inp)", f'echo "offset_{t} = $&offset"']
    lines += [".endc", ".end"]
    path = run_dir / "buffer.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


# noise blocks at the untrimmed code and the corner's temperature

def noise_lines(output, source, name, index=0):
    """The index-th noise analysis of a deck leaves its spectrum in plot noise(2 index + 1)."""
    return [f"noise v({output}) {source} {NOISE_SWEEP}", f"setplot noise{2 * index + 1}",
            f"wrdata {name}.txt onoise_spectrum", "setplot const"]


def bias_noise_deck(run_dir, env, netlist_text, point):
    """bias_gen under its real pb load, one unit leg read through a ccvs, and a leg on a quiet gate."""
    core = core_netlist.read_core(netlist_text)
    ota = core_netlist.read_subckt(netlist_text, "ota")
    groups = core_netlist.legs(core)
    loads = groups["nmos"] + groups["base"]
    loads += [leg for bit in range(4) if (tester.UNTRIMMED_CODE >> bit) & 1 for leg in groups[f"bit{bit}"]]
    loads += core_netlist.gated_by(ota, "pb")
    unit = groups["base"][0]
    lines = ["model: bias noise through one unit leg", f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}", "VDD vdd 0 dc {vdd} ac 0", "xbias vdd 0 pb bias_gen",
             f"VHOLD hold 0 {point['vp']:.6f}", f".nodeset v(pb)={point['pb']:.6f}"]
    lines += [core_netlist.Device(f"XLOAD{k}", ["hold", "pb", "vdd", "vdd"], device.model, device.params).line()
              for k, device in enumerate(loads)]
    lines += [core_netlist.Device("XPROBE", ["probe", "pb", "vdd", "vdd"], unit.model, unit.params).line(),
              "VPROBE probe hold 0", "HPROBE leg 0 VPROBE 1",
              f"VQUIET quiet 0 {point['pb']:.6f}",
              core_netlist.Device("XOWN", ["own", "quiet", "vdd", "vdd"], unit.model, unit.params).line(),
              "VOWN own hold 0", "HOWN alone 0 VOWN 1",
              ".control", "set num_threads=1", "op", "let unit = abs(i(vprobe))", 'echo "unit_a = $&unit"']
    lines += noise_lines("leg", "vdd", "noise_leg") + noise_lines("alone", "vdd", "noise_alone", 1)
    lines += [".endc", ".end"]
    path = run_dir / "noise_bias.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def diode_noise_deck(run_dir, env, nmos, pmos, point):
    lines = ["model: diode noise under noiseless currents", f".include {env['SIGNOFF_HEADER']}",
             core_netlist.Device("XDN", ["dn", "dn", "0", "0"], nmos.model, nmos.params).line(),
             f"IDN 0 dn dc {point['nmos_diode']:.6e} ac 0",
             core_netlist.Device("XDP", ["0", "0", "dp", "dp"], pmos.model, pmos.params).line(),
             f"IDP 0 dp dc {point['pmos_diode']:.6e} ac 0", ".control", "set num_threads=1"]
    lines += noise_lines("dn", "idn", "noise_nmos") + noise_lines("dp", "idp", "noise_pmos", 1)
    lines += [".endc", ".end"]
    path = run_dir / "noise_diodes.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def divider_noise_deck(run_dir, env, core, point):
    """The divider with its capacitance on vc and the buffer's input as its load."""
    resistors = core_netlist.resistors(core)
    nodes = {node for device in resistors for node in device.nodes} | {"vc"}
    caps = [device for device in core.devices if "cap_mim" in device.model and set(device.nodes) <= nodes | {"vss"}]
    lines = ["model: divider noise and transfer to vc", f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}", ".subckt divider vn vp vc vss"]
    lines += [device.line() for device in resistors + caps]
    for line in core.others:
        # extracted wiring capacitance: keep what touches the divider, other ends to ground
        words = line.split()
        if words[0][0] in "cC" and len(words) >= 4 and ({words[1], words[2]} & nodes):
            ends = [node if node in nodes else "vss" for node in words[1:3]]
            if ends[0] != ends[1]:
                lines.append(" ".join([words[0], *ends, *words[3:]]))
    lines += [".ends divider", "XDIV vn vp vc 0 divider", "VDD vdd 0 {vdd}",
              f"VN vn 0 dc {point['vn']:.6f} ac 0", f"VP vp 0 dc {point['vp']:.6f} ac 0",
              f"VPB pb 0 {point['pb']:.6f}", "xota vdd 0 pb vc vref vref ota", "CLOAD vref 0 20p", "RLOAD vref 0 1meg",
              ".control", "set num_threads=1"]
    lines += noise_lines("vc", "vn", "noise_divider")
    lines += ["alter @vn[acmag] = 1", f"ac {NOISE_SWEEP}", "wrdata vc_per_vn.txt v(vc)",
              "alter @vn[acmag] = 0", "alter @vp[acmag] = 1", f"ac {NOISE_SWEEP}", "wrdata vc_per_vp.txt v(vc)"]
    lines += [".endc", ".end"]
    path = run_dir / "noise_divider.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def buffer_noise_deck(run_dir, env, point):
    lines = ["model: buffer noise with its input held", f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}", "VDD vdd 0 {vdd}", f"VPB pb 0 {point['pb']:.6f}",
             f"VIN inp 0 dc {point['vc']:.6f} ac 1", "xota vdd 0 pb inp vref vref ota",
             "CLOAD vref 0 20p", "RLOAD vref 0 1meg", ".control", "set num_threads=1"]
    lines += noise_lines("vref", "vin", "noise_buffer")
    lines += [f"ac {NOISE_SWEEP}", "wrdata vref_per_vc.txt v(vref)", ".endc", ".end"]
    path = run_dir / "noise_buffer.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def circuit_noise_deck(run_dir, env):
    """The noise bench's analysis on the whole circuit at the untrimmed code."""
    lines = ["model: whole-circuit noise at the untrimmed code"]
    lines += deck.top_lines(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], tester.UNTRIMMED_CODE)
    lines = [line.replace("VDD vdd 0 {vdd}", "VDD vdd 0 dc {vdd} ac 0") for line in lines]
    lines += [".control", "set num_threads=1"] + noise_lines("vref", "vdd", "noise_circuit")
    lines += ["setplot noise2", "let total = onoise_total * 1e6", 'echo "circuit_uvrms = $&total"', ".endc", ".end"]
    path = run_dir / "noise_circuit.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def spectrum(path, freq=None, complex_values=False):
    scale, (values,) = measure.read_wrdata(path, complex_values=complex_values)
    if freq is not None and (scale.size != freq.size or np.max(np.abs(scale / freq - 1.0)) > 1e-9):
        raise RuntimeError(f"{path} is not on the noise sweep's frequencies")
    return scale, (values if complex_values else values ** 2)


def noise_blocks(run_dir, env, core, point):
    text = Path(env["SIGNOFF_NETLIST"]).read_text()
    nmos, pmos = core_netlist.diodes(core)
    for path in (bias_noise_deck(run_dir, env, text, point), diode_noise_deck(run_dir, env, nmos, pmos, point),
                 divider_noise_deck(run_dir, env, core, point), buffer_noise_deck(run_dir, env, point)):
        deck.run_ngspice(path, run_dir / (path.stem + ".log"))
    freq, leg = spectrum(run_dir / "noise_leg.txt")
    _, alone = spectrum(run_dir / "noise_alone.txt", freq)
    return model.NoiseBlocks(
        freq=freq,
        unit_correlated=leg - alone,
        unit_own=alone,
        nmos_diode=spectrum(run_dir / "noise_nmos.txt", freq)[1],
        pmos_diode=spectrum(run_dir / "noise_pmos.txt", freq)[1],
        divider=spectrum(run_dir / "noise_divider.txt", freq)[1],
        vc_per_vn=spectrum(run_dir / "vc_per_vn.txt", freq, True)[1],
        vc_per_vp=spectrum(run_dir / "vc_per_vp.txt", freq, True)[1],
        vref_per_vc=spectrum(run_dir / "vref_per_vc.txt", freq, True)[1],
        buffer=spectrum(run_dir / "noise_buffer.txt", freq)[1],
    )


# mismatch of each block, many copies in one run, each drawing its own devices

MISMATCH_COPIES = 40


def mismatch_deck(run_dir, env, core, point):
    text = Path(env["SIGNOFF_NETLIST"]).read_text()
    nmos, pmos = core_netlist.diodes(core)
    unit = core_netlist.legs(core)["base"][0]
    lines = ["model: mismatch of the blocks at the untrimmed code", f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}", ".param MC_MM_SWITCH=1", ".subckt divider vn vp vc vss"]
    lines += [device.line() for device in core_netlist.resistors(core)]
    lines += [".ends divider", "VDD vdd 0 {vdd}", f"VHOLD hold 0 {point['vp']:.6f}", f"VPB pb 0 {point['pb']:.6f}",
              f"VN vn 0 {point['vn']:.6f}", f"VP vp 0 {point['vp']:.6f}", f"VIN inp 0 {point['vc']:.6f}"]
    for k in range(MISMATCH_COPIES):
        lines += [
            core_netlist.Device(f"XDN{k}", [f"dn{k}", f"dn{k}", "0", "0"], nmos.model, nmos.params).line(),
            f"IDN{k} 0 dn{k} {point['nmos_diode']:.6e}",
            core_netlist.Device(f"XDP{k}", ["0", "0", f"dp{k}", f"dp{k}"], pmos.model, pmos.params).line(),
            f"IDP{k} 0 dp{k} {point['pmos_diode']:.6e}",
            core_netlist.Device(f"XLEG{k}", [f"leg{k}", "pb", "vdd", "vdd"], unit.model, unit.params).line(),
            f"VLEG{k} leg{k} hold 0",
            f"XBIAS{k} vdd 0 pb{k} bias_gen",
            core_netlist.Device(f"XCOPY{k}", [f"copy{k}", f"pb{k}", "vdd", "vdd"], unit.model, unit.params).line(),
            f"VCOPY{k} copy{k} hold 0",
            f"XDIV{k} vn vp vc{k} 0 divider",
            f"XOTA{k} vdd 0 pb inp out{k} out{k} ota",
            f"RLOAD{k} out{k} 0 1meg",
        ]
    lines += [".control", "set num_threads=1", "op"]
    for k in range(MISMATCH_COPIES):
        lines += [f"let value = v(dn{k})", f'echo "mm_diode_n_{k} = $&value"',
                  f"let value = v(dp{k})", f'echo "mm_diode_p_{k} = $&value"',
                  f"let value = abs(i(vleg{k}))", f'echo "mm_leg_{k} = $&value"',
                  f"let value = abs(i(vcopy{k}))", f'echo "mm_copy_{k} = $&value"',
                  f"let value = v(vc{k})", f'echo "mm_divider_{k} = $&value"',
                  f"let value = v(out{k}) - v(inp)", f'echo "mm_buffer_{k} = $&value"']
    lines += [".endc", ".end"]
    path = run_dir / "mismatch.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def mismatch_sigmas(values, legs, code, temp_k):
    """One-sigma spread of each contributor, in the units of the model's sensitivities."""
    def column(name):
        return np.array([figure(values, f"mm_{name}_{k}") for k in range(MISMATCH_COPIES)])

    unit = np.std(np.log(column("leg")), ddof=1)
    copy = np.std(np.log(column("copy")), ddof=1)
    return {
        "vth_n": float(np.std(column("diode_n"), ddof=1)),
        "vth_p": float(np.std(column("diode_p"), ddof=1)),
        "log_unit": float(math.sqrt(max(copy ** 2 - unit ** 2, 0.0))),
        "log_nmos_legs": float(unit / math.sqrt(legs.nmos(temp_k))),
        "log_pmos_legs": float(unit / math.sqrt(legs.pmos(code))),
        "divider": float(np.std(column("divider"), ddof=1)),
        "offset": float(np.std(column("buffer"), ddof=1)),
    }


def figure(values, name):
    if name not in values or not math.isfinite(values[name]):
        raise RuntimeError(f"block run printed no {name}")
    return values[name]


def run(run_dir, path):
    return deck.figures(deck.run_ngspice(path, run_dir / (path.stem + ".log")))


def build(run_dir, env, code):
    """Every model parameter from block runs at this corner."""
    vdd = float(env["SIGNOFF_VDD"])
    other_vdd = other_supply(vdd)
    core = core_netlist.read_core(Path(env["SIGNOFF_NETLIST"]).read_text())
    nmos_device, pmos_device = core_netlist.diodes(core)

    place, order = place_deck(run_dir, env, core, code, other_vdd)
    deck.run_ngspice(place, run_dir / "place.log")
    _, at_code, nodes = read_place(run_dir / "place_code.txt", order, len(TEMPS_C))
    _, at_all, nodes_all = read_place(run_dir / "place_all.txt", order, len(TEMPS_C))
    _, at_none, nodes_none = read_place(run_dir / "place_none.txt", order, len(TEMPS_C))
    _, at_supply, nodes_supply = read_place(run_dir / "place_supply.txt", order, 1)
    temps_k = [model.kelvin(t) for t in TEMPS_C]

    # channel-length modulation from the base legs at codes 0 and 15, whose gates see the same pb
    vsd_none, vsd_all = vdd - nodes_none["vp"], vdd - nodes_all["vp"]
    ratio = at_all["base"] / at_none["base"]
    lambdas = (ratio - 1.0) / (vsd_all - ratio * vsd_none)
    lambda_law = model.quadratic_through(np.array(temps_k) - model.T0_K, lambdas)
    vsd_code = vdd - nodes["vp"]
    modulation = 1.0 + lambdas * vsd_code

    # legs by group, in units of one base-leg unit at zero vsd
    unit = at_code["base"] / model.BASE_UNITS / modulation
    trim = tuple(float(np.mean(at_all[f"bit{bit}"] / (at_all["base"] / model.BASE_UNITS))) for bit in range(4))
    nmos_units = at_code["nmos"] / (unit * (1.0 + lambdas * (vdd - nodes["vn"])))
    nmos_law = model.quadratic_through(np.array(temps_k) - model.T0_K, nmos_units)
    legs = model.Legs(nmos_law, model.BASE_UNITS, trim, lambda_law)

    # supply coefficient of the bias alone, the legs' own vsd taken out
    modulation_other = legs.channel_modulation(temps_k[1], other_vdd - nodes_supply["vp"][0])
    unit_other = at_supply["base"][0] / model.BASE_UNITS / modulation_other
    supply = math.log(unit_other / unit[1]) / (other_vdd - vdd)
    bias = model.fit_bias_law(temps_k, unit, vdd, supply)

    diode_currents = {"nmos": at_code["nmos_diode"], "pmos": at_code["pmos_diode"]}
    nmos, pmos = fit_diodes(run(run_dir, diode_deck(run_dir, env, nmos_device, pmos_device, diode_currents)),
                            diode_currents)
    divider = fit_divider(run(run_dir, divider_deck(run_dir, env, core, nodes)), nodes)
    offsets = run(run_dir, buffer_deck(run_dir, env, nodes))
    buffer = model.fit_buffer(temps_k, [figure(offsets, f"offset_{t}") for t in range(len(TEMPS_C))])

    reference = model.Reference(nmos, pmos, bias, divider, buffer, legs)
    _, at_noise, nodes_noise = read_place(run_dir / "place_noise.txt", order, 1)
    point = {name: float(values[0]) for name, values in nodes_noise.items()}
    point.update(nmos_diode=float(at_noise["nmos_diode"][0]), pmos_diode=float(at_noise["pmos_diode"][0]))

    # the legs less the divider's draw against the diode currents measured in place
    closure = []
    for t in range(len(TEMPS_C)):
        draw_n, draw_p = divider.draws(nodes["vn"][t], nodes["vp"][t], nodes["vc"][t], temps_k[t])
        closure.append(abs(at_code["nmos"][t] - draw_n - at_code["nmos_diode"][t]) / at_code["nmos_diode"][t])
        groups = ["base"] + [f"bit{bit}" for bit in range(4) if (code >> bit) & 1]
        pmos_legs = sum(at_code[group][t] for group in groups)
        closure.append(abs(pmos_legs - draw_p - at_code["pmos_diode"][t]) / at_code["pmos_diode"][t])
    return reference, 100.0 * max(closure), core, point


def other_supply(vdd):
    return 1.98 if vdd < 1.9 else 1.6


def errors_pct(reference, temps, vref, code, vdd):
    predicted = np.array([reference.vref(t, code, vdd) for t in temps])
    return np.abs(predicted - vref) / vref * 100.0


def main():
    env = deck.environment()
    run_dir = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    readings = tc.take_readings(run_dir, env)
    code = model.pick_code(readings)
    reference, closure_pct, core, point = build(run_dir, env, code)

    temps, vref, _, _, _ = tc.sweep(run_dir, env, code, name="compare")
    error = errors_pct(reference, temps, vref, code, vdd)
    worst = int(np.argmax(error))

    # the same parameters at the ends of the trim and at the other end of the supply
    elsewhere = []
    for other_code in (0, 15):
        temps_other, vref_other, _, _, _ = tc.sweep(run_dir, env, other_code, name=f"compare_code{other_code}")
        elsewhere.append(errors_pct(reference, temps_other, vref_other, other_code, vdd).max())
    supply = other_supply(vdd)
    header = deck.header_at(env["SIGNOFF_HEADER"], supply, float(env["SIGNOFF_TEMP"]), run_dir / "header_supply.spice")
    temps_other, vref_other, _, _, _ = tc.sweep(run_dir, dict(env, SIGNOFF_HEADER=str(header)), code,
                                                name="compare_supply")
    supply_error = errors_pct(reference, temps_other, vref_other, code, supply).max()

    print(f"code = {code}")
    print(f"error_pct = {error[worst]:.4f}")
    print(f"error_at_c = {temps[worst]:.1f}")
    print(f"error_code0_pct = {elsewhere[0]:.4f}")
    print(f"error_code15_pct = {elsewhere[1]:.4f}")
    print(f"error_supply_pct = {supply_error:.4f}")
    print(f"error_elsewhere_pct = {max(*elsewhere, supply_error):.4f}")
    print(f"weight_error_pct = {reference.legs.weight_error_pct():.3f}")
    for bit, weight in enumerate(reference.legs.trim):
        print(f"weight_bit{bit} = {weight:.4f}")
    print(f"weight_nmos = {reference.legs.nmos():.4f}")
    print(f"closure_pct = {closure_pct:.3f}")
    print(f"tc_model_ppm = {reference.box_tc_ppm(code, vdd):.2f}")
    print(f"tc_sim_ppm = {measure.box_tc_ppm(temps, vref):.2f}")
    print(f"best_code_model = {reference.trim_search(vdd)}")
    print(f"vref_untrimmed = {reference.vref(27.0, tester.UNTRIMMED_CODE, vdd):.5f}")

    # untrimmed error terms at the corner's temperature
    temp_c = float(env["SIGNOFF_TEMP"])
    sensitivity = reference.sensitivities(temp_c, tester.UNTRIMMED_CODE, vdd)
    sensitivity["divider"] = 1.0
    sigmas = mismatch_sigmas(run(run_dir, mismatch_deck(run_dir, env, core, point)), reference.legs,
                             tester.UNTRIMMED_CODE, model.kelvin(temp_c))
    for name, value in model.error_terms_mv(sensitivity, sigmas).items():
        print(f"sigma_{name}_mv = {value:.3f}")
    print(f"bias_sigma_pct = {sigmas['log_unit'] * 100.0:.2f}")
    print(f"dvref_dvth_n = {sensitivity['vth_n']:.4f}")
    print(f"dvref_dvth_p = {sensitivity['vth_p']:.4f}")
    print(f"dvref_dlog_unit_mv = {sensitivity['log_unit'] * 1e3:.1f}")

    # noise at the untrimmed code and the corner's temperature, as the noise bench
    blocks = noise_blocks(run_dir, env, core, point)
    density, parts = model.output_noise(reference, blocks, float(env["SIGNOFF_TEMP"]), tester.UNTRIMMED_CODE, vdd)
    modelled = model.integrated_uvrms(blocks.freq, density)
    circuit = figure(run(run_dir, circuit_noise_deck(run_dir, env)), "circuit_uvrms")
    print(f"noise_model_uvrms = {modelled:.2f}")
    print(f"noise_circuit_uvrms = {circuit:.2f}")
    print(f"noise_error_pct = {abs(modelled / circuit - 1.0) * 100.0:.1f}")
    for name, part in parts.items():
        print(f"noise_{name}_uvrms = {model.integrated_uvrms(blocks.freq, part):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
