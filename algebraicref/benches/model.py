"""Model parameters from block runs at one corner, then the model against the whole circuit."""

import math
import re
import sys
from pathlib import Path

import numpy as np

from algebraicref import core_netlist, measure, model, tester
from algebraicref.benches import deck, tc

# fit temperatures off the comparison's 2.5 C grid, so that no compared point is a fitted one
TEMPS_C = (-19.0, 32.75, 84.5)
NMOS_FACTORS = (0.9, 1.0, 1.1)
NODES = ("v(xdut.vn)", "v(xdut.vp)", "v(xdut.vc)", "v(vref)", "v(xdut.pb)")
NOISE_SWEEP = "dec 20 10 100k"
COMPARE_POINTS = 43
ELSEWHERE_SWEEP = "dc temp -20 85 5"
ELSEWHERE_POINTS = 22
BUFFER_STEP_V = 0.015


def dc_at(temp_c):
    return f"dc temp {temp_c} {temp_c} 1"


def temperature_sweep():
    low, middle, high = TEMPS_C
    return f"dc temp {low} {high} {middle - low}"


# diodes and legs in place, at the ends of the trim only

def probed_cells(run_dir, env, core, name, groups=None):
    """The cells with the core's legs and diodes probed, the probe order and the wrdata vectors."""
    text, probes = core_netlist.probed_core(core, core_netlist.CORE)
    cells = run_dir / f"{name}_cells.spice"
    cells.write_text(core_netlist.replace_core(Path(env["SIGNOFF_NETLIST"]).read_text(), text))
    order = [(group, probe) for group, names in probes.items() if groups is None or group in groups
             for probe in names]
    vectors = " ".join(f"v.xdut.xcore.{probe}#branch" for _, probe in order) + " " + " ".join(NODES)
    return cells, order, vectors


def trim_weights(currents):
    """Each bit's legs in units of the base leg, averaged over temperature, from currents at code 15."""
    unit = np.asarray(currents["base"], dtype=float) / model.BASE_UNITS
    if not np.all(np.isfinite(unit)) or np.any(unit <= 0.0):
        raise RuntimeError(f"base legs read {currents['base']} A, so no unit current to weigh against")
    weights = tuple(float(np.mean(np.asarray(currents[f"bit{bit}"]) / unit)) for bit in range(4))
    if not all(math.isfinite(weight) for weight in weights):
        raise RuntimeError(f"trim weights {weights} are not finite")
    return weights


def place_deck(run_dir, env, core, other_vdd):
    cells, order, vectors = probed_cells(run_dir, env, core, "place")
    lines = ["model: diode and leg currents in place at codes 0 and 15"]
    lines += deck.top_lines(env["SIGNOFF_HEADER"], cells, 0)
    lines += [".control", "set num_threads=1", temperature_sweep(), f"wrdata place_none.txt {vectors}"]
    lines += [f"alterparam {bit}=1" for bit in deck.code_bits(15)]
    lines += ["reset", temperature_sweep(), f"wrdata place_all.txt {vectors}"]
    lines += [f"alterparam vdd={other_vdd}", "reset", temperature_sweep(), f"wrdata place_supply.txt {vectors}"]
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


def fit_legs(temps_k, vdd, other_vdd, none, every, supply):
    """Legs and bias law from the in-place runs at code 0, code 15 and code 15 at the other supply.

    Each run is (currents by group, node voltages), arrays over temps_k.
    """
    (at_none, nodes_none), (at_all, nodes_all), (at_supply, nodes_supply) = none, every, supply
    dt = np.asarray(temps_k) - model.T0_K

    # channel-length modulation from the base legs at both codes, whose gates see the same pb
    vsd_none, vsd_all = vdd - nodes_none["vp"], vdd - nodes_all["vp"]
    ratio = at_all["base"] / at_none["base"]
    lambdas = (ratio - 1.0) / (vsd_all - ratio * vsd_none)
    lambda_law = model.quadratic_through(dt, lambdas)

    # one unit at zero vsd, the trim legs against the base and the nmos branch against both
    unit = at_none["base"] / model.BASE_UNITS / (1.0 + lambdas * vsd_none)
    trim = trim_weights(at_all)
    nmos_units = [at["nmos"] / (unit * (1.0 + lambdas * (vdd - nodes["vn"])))
                  for at, nodes in ((at_none, nodes_none), (at_all, nodes_all))]
    nmos_law = model.quadratic_through(dt, np.mean(nmos_units, axis=0))

    # an off unit's leakage, read from the trim legs at code 0
    leak = sum(at_none[f"bit{bit}"] for bit in range(4)) / sum(model.TRIM_UNITS)
    legs = model.Legs(nmos_law, model.BASE_UNITS, trim, lambda_law, model.fit_leakage(temps_k, leak))

    # supply coefficient of the bias alone, the legs' own vsd taken out
    unit_other = at_supply["base"] / model.BASE_UNITS / (1.0 + lambdas * (other_vdd - nodes_supply["vp"]))
    supply_coefficients = np.log(unit_other / unit) / (other_vdd - vdd)
    return legs, model.fit_bias_law(temps_k, unit, vdd, supply_coefficients)


# pieces shared by the block decks

def diode_lines(nmos, pmos, suffix, nmos_current, pmos_current):
    """Both diodes, each fed by its own current source into nodes dn and dp."""
    return [core_netlist.Device(f"XDN{suffix}", [f"dn{suffix}", f"dn{suffix}", "0", "0"], nmos.model, nmos.params).line(),
            f"IDN{suffix} 0 dn{suffix} {nmos_current}",
            core_netlist.Device(f"XDP{suffix}", ["0", "0", f"dp{suffix}", f"dp{suffix}"], pmos.model, pmos.params).line(),
            f"IDP{suffix} 0 dp{suffix} {pmos_current}"]


def divider_subckt(core, extra=()):
    return [".subckt divider vn vp vc vss", *(device.line() for device in core_netlist.resistors(core)),
            *extra, ".ends divider"]


# diode blocks

def diode_deck(run_dir, env, nmos, pmos, currents):
    lines = ["model: diodes at three currents and three temperatures",
             f".include {env['SIGNOFF_HEADER']}", ".option reltol=1e-5"]
    points = len(currents["nmos"][0])
    for k in range(points):
        lines += diode_lines(nmos, pmos, k, f"{{in{k}}}", f"{{ip{k}}}")
    lines.append(".param " + " ".join(f"in{k}=1u ip{k}=1u" for k in range(points)))
    lines += [".control", "set num_threads=1"]
    for t, temp_c in enumerate(TEMPS_C):
        for k in range(points):
            lines.append(f"alterparam in{k}={currents['nmos'][t][k]:.6e}")
            lines.append(f"alterparam ip{k}={currents['pmos'][t][k]:.6e}")
        lines += ["reset", dc_at(temp_c)]
        for k in range(points):
            lines += [f"let vgs_n = v(dn{k})", f'echo "vgs_n_{t}_{k} = $&vgs_n"',
                      f"let vgs_p = v(dp{k})", f'echo "vgs_p_{t}_{k} = $&vgs_p"']
    lines += [".endc", ".end"]
    path = run_dir / "diodes.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def diode_currents(none, every):
    """Currents for the diode runs: the nmos about its own, the pmos across the whole trim."""
    (at_none, _), (at_all, _) = none, every
    nmos = 0.5 * (at_none["nmos_diode"] + at_all["nmos_diode"])
    pmos_low, pmos_high = at_none["pmos_diode"], at_all["pmos_diode"]
    return {
        "nmos": [[current * factor for factor in NMOS_FACTORS] for current in nmos],
        "pmos": [[low, math.sqrt(low * high), high] for low, high in zip(pmos_low, pmos_high)],
    }


def fit_diodes(values, currents):
    temps_k = [model.kelvin(t) for t in TEMPS_C]
    fitted = {}
    for name, key in (("nmos", "n"), ("pmos", "p")):
        sets = currents[name]
        volts = [[figure(values, f"vgs_{key}_{t}_{k}") for k in range(len(sets[t]))] for t in range(len(TEMPS_C))]
        fitted[name] = model.fit_diode(temps_k, sets, volts)
    return fitted["nmos"], fitted["pmos"]


# divider and buffer blocks

def divider_deck(run_dir, env, core, nodes):
    lines = ["model: divider with vn and vp forced", f".include {env['SIGNOFF_HEADER']}", ".option reltol=1e-5"]
    lines += divider_subckt(core)
    lines += ["XDIV vn vp vc 0 divider", "VN vn 0 {vnv}", "VP vp 0 {vpv}",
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
             "xbias vdd 0 pb 0 vdd bias_gen", "xota vdd 0 pb inp vref vref 0 ota", "VIN inp 0 {vcv}",
             "CLOAD vref 0 20p", "RLOAD vref 0 1meg", ".param vcv=0.55", ".control", "set num_threads=1"]
    for t, temp_c in enumerate(TEMPS_C):
        for level, shift in (("low", -BUFFER_STEP_V), ("high", BUFFER_STEP_V)):
            lines += [f"alterparam vcv={nodes['vc'][t] + shift:.6f}", "reset", dc_at(temp_c),
                      "let offset = v(vref) - v(inp)", f'echo "offset_{level}_{t} = $&offset"']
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
             f".include {env['SIGNOFF_NETLIST']}", "VDD vdd 0 dc {vdd} ac 0", "xbias vdd 0 pb 0 vdd bias_gen",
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
    lines = ["model: diode noise under noiseless currents", f".include {env['SIGNOFF_HEADER']}"]
    lines += diode_lines(nmos, pmos, "", f"dc {point['nmos_diode']:.6e} ac 0", f"dc {point['pmos_diode']:.6e} ac 0")
    lines += [".control", "set num_threads=1"]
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
    loads = [device.line() for device in caps]
    for line in core.others:
        # extracted wiring capacitance: keep what touches the divider, other ends to ground
        words = line.split()
        if words[0][0] in "cC" and len(words) >= 4 and ({words[1], words[2]} & nodes):
            ends = [node if node in nodes else "vss" for node in words[1:3]]
            if ends[0] != ends[1]:
                loads.append(" ".join([words[0], *ends, *words[3:]]))
    lines = ["model: divider noise and transfer to vc", f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}"]
    lines += divider_subckt(core, loads)
    lines += ["XDIV vn vp vc 0 divider", "VDD vdd 0 {vdd}",
              f"VN vn 0 dc {point['vn']:.6f} ac 0", f"VP vp 0 dc {point['vp']:.6f} ac 0",
              f"VPB pb 0 {point['pb']:.6f}", "xota vdd 0 pb vc vref vref 0 ota", "CLOAD vref 0 20p", "RLOAD vref 0 1meg",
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
             f"VIN inp 0 dc {point['vc']:.6f} ac 1", "xota vdd 0 pb inp vref vref 0 ota",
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

# copies of each block in one run draw their own devices; runs of 25 converge in seconds, while
# one run of a hundred bias generators takes minutes
MISMATCH_CHUNK = 25
MISMATCH_COPIES = 2 * MISMATCH_CHUNK
MISMATCH_SEED = 101


def seeded_header(header_path, seed, out_path):
    """Copy of the corner's header with its own seed, so that each run draws other devices."""
    text, count = re.subn(r"(?m)^\.option\s+seed\s*=\s*\S+", f".option seed={seed}", Path(header_path).read_text())
    if count != 1:
        raise RuntimeError(f"header {header_path} has {count} seed lines")
    Path(out_path).write_text(text)
    return out_path


def mismatch_deck(run_dir, env, core, point, chunk):
    nmos, pmos = core_netlist.diodes(core)
    unit = core_netlist.legs(core)["base"][0]
    header = seeded_header(env["SIGNOFF_HEADER"], MISMATCH_SEED + chunk, run_dir / f"header_seed{chunk}.spice")

    def unit_line(name, drain, gate):
        return core_netlist.Device(name, [drain, gate, "vdd", "vdd"], unit.model, unit.params).line()

    lines = ["model: mismatch of the blocks at the untrimmed code", f".include {header}",
             f".include {env['SIGNOFF_NETLIST']}", ".param MC_MM_SWITCH=1"]
    lines += divider_subckt(core)
    lines += ["VDD vdd 0 {vdd}", f"VHOLD hold 0 {point['vp']:.6f}", f"VPB pb 0 {point['pb']:.6f}",
              f"VN vn 0 {point['vn']:.6f}", f"VP vp 0 {point['vp']:.6f}", f"VIN inp 0 {point['vc']:.6f}"]
    copies = range(chunk * MISMATCH_CHUNK, (chunk + 1) * MISMATCH_CHUNK)
    for k in copies:
        lines += diode_lines(nmos, pmos, k, f"{point['nmos_diode']:.6e}", f"{point['pmos_diode']:.6e}")
        lines += [
            unit_line(f"XLEG{k}", f"leg{k}", "pb"), f"VLEG{k} leg{k} hold 0",
            f"XBIAS{k} vdd 0 pb{k} 0 vdd bias_gen", unit_line(f"XCOPY{k}", f"copy{k}", f"pb{k}"), f"VCOPY{k} copy{k} hold 0",
            f"XDIV{k} vn vp vc{k} 0 divider",
            f"XOTA{k} vdd 0 pb inp out{k} out{k} 0 ota", f"RLOAD{k} out{k} 0 1meg",
        ]
    lines += [".control", "set num_threads=1", "op"]
    for k in copies:
        lines += [f"let value = v(dn{k})", f'echo "mm_diode_n_{k} = $&value"',
                  f"let value = v(dp{k})", f'echo "mm_diode_p_{k} = $&value"',
                  f"let value = abs(i(vleg{k}))", f'echo "mm_leg_{k} = $&value"',
                  f"let value = abs(i(vcopy{k}))", f'echo "mm_copy_{k} = $&value"',
                  f"let value = v(vc{k})", f'echo "mm_divider_{k} = $&value"',
                  f"let value = v(out{k}) - v(inp)", f'echo "mm_buffer_{k} = $&value"']
    lines += [".endc", ".end"]
    path = run_dir / f"mismatch{chunk}.sp"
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


def mux_deck(run_dir, env, nodes):
    """The test mux switched off, with vn and vp forced: what it puts into each node."""
    lines = ["model: test mux leakage into vn and vp", f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}", ".option reltol=1e-5", "VDD vdd 0 {vdd}",
             "VN vn 0 {vnv}", "VP vp 0 {vpv}", "VPB pb 0 {pbv}", "CTESTER tpin 0 10p",
             "xmux vdd 0 pb vn vp tpin 0 vdd 0 vdd 0 vdd test_mux", ".param vnv=1 vpv=1 pbv=1",
             ".control", "set num_threads=1"]
    for t, temp_c in enumerate(TEMPS_C):
        lines += [f"alterparam vnv={nodes['vn'][t]:.6f}", f"alterparam vpv={nodes['vp'][t]:.6f}",
                  f"alterparam pbv={nodes['pb'][t]:.6f}", "reset", dc_at(temp_c),
                  "let into = i(vn)", f'echo "into_vn_{t} = $&into"', "let into = i(vp)", f'echo "into_vp_{t} = $&into"']
    lines += [".endc", ".end"]
    path = run_dir / "mux.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def figure(values, name):
    if name not in values or not math.isfinite(values[name]):
        raise RuntimeError(f"block run printed no {name}")
    return values[name]


def run(run_dir, path):
    return deck.figures(deck.run_ngspice(path, run_dir / (path.stem + ".log")))


def build(run_dir, env):
    """Every model parameter from block runs at this corner, none of them at a compared point."""
    vdd = float(env["SIGNOFF_VDD"])
    other_vdd = other_supply(vdd)
    core = core_netlist.read_core(Path(env["SIGNOFF_NETLIST"]).read_text())
    nmos_device, pmos_device = core_netlist.diodes(core)
    temps_k = [model.kelvin(t) for t in TEMPS_C]

    place, order = place_deck(run_dir, env, core, other_vdd)
    deck.run_ngspice(place, run_dir / "place.log")
    runs = {}
    for name in ("none", "all", "supply"):
        _, currents, nodes = read_place(run_dir / f"place_{name}.txt", order, len(TEMPS_C))
        runs[name] = (currents, nodes)
    legs, bias = fit_legs(temps_k, vdd, other_vdd, runs["none"], runs["all"], runs["supply"])

    currents = diode_currents(runs["none"], runs["all"])
    nmos, pmos = fit_diodes(run(run_dir, diode_deck(run_dir, env, nmos_device, pmos_device, currents)), currents)
    middle = {name: 0.5 * (runs["none"][1][name] + runs["all"][1][name]) for name in ("vn", "vp", "vc", "pb")}
    divider = fit_divider(run(run_dir, divider_deck(run_dir, env, core, middle)), middle)
    offsets = run(run_dir, buffer_deck(run_dir, env, middle))
    count = range(len(TEMPS_C))
    buffer = model.fit_buffer(temps_k, [middle["vc"][t] - BUFFER_STEP_V for t in count],
                              [figure(offsets, f"offset_low_{t}") for t in count],
                              [middle["vc"][t] + BUFFER_STEP_V for t in count],
                              [figure(offsets, f"offset_high_{t}") for t in count])
    leaks = run(run_dir, mux_deck(run_dir, env, middle))
    into_vn, into_vp = (model.fit_leakage(temps_k, [figure(leaks, f"into_{node}_{t}") for t in range(len(TEMPS_C))])
                        for node in ("vn", "vp"))
    reference = model.Reference(nmos, pmos, bias, divider, buffer, legs, into_vn, into_vp)

    _, at_noise, nodes_noise = read_place(run_dir / "place_noise.txt", order, 1)
    point = {name: float(values[0]) for name, values in nodes_noise.items()}
    point.update(nmos_diode=float(at_noise["nmos_diode"][0]), pmos_diode=float(at_noise["pmos_diode"][0]))
    closure = max(closure_pct(reference, temps_k, *runs[name]) for name in ("none", "all"))
    return reference, closure, core, point


def closure_pct(reference, temps_k, currents, nodes):
    """Every leg, on or off, with the mux and less the divider's draw, against the diodes read in place."""
    worst = 0.0
    pmos_groups = ["base"] + [f"bit{bit}" for bit in range(4)]
    for t, temp_k in enumerate(temps_k):
        draw_n, draw_p = reference.divider.draws(nodes["vn"][t], nodes["vp"][t], nodes["vc"][t], temp_k)
        nmos = currents["nmos"][t] - draw_n + reference.into_vn.current(temp_k)
        pmos = sum(currents[group][t] for group in pmos_groups) - draw_p + reference.into_vp.current(temp_k)
        worst = max(worst, abs(nmos / currents["nmos_diode"][t] - 1.0), abs(pmos / currents["pmos_diode"][t] - 1.0))
    return 100.0 * worst


def other_supply(vdd):
    return 1.98 if vdd < 1.9 else 1.6


def compared(reference, temps, vref, code, vdd, points=COMPARE_POINTS):
    """Largest level error (percent) and box tc error (ppm/C) of the model against one sweep."""
    if temps.size != points or temps[0] != -20.0 or temps[-1] != 85.0:
        raise RuntimeError(f"comparison sweep holds {temps.size} points from {temps[0]} to {temps[-1]} C")
    predicted = np.array([reference.vref(t, code, vdd) for t in temps])
    error = np.abs(predicted - vref) / vref * 100.0
    slope = abs(measure.box_tc_ppm(temps, predicted) - measure.box_tc_ppm(temps, vref))
    return error, slope


def main():
    env = deck.environment()
    run_dir = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    readings = tc.take_readings(run_dir, env)
    code = model.pick_code(readings)
    reference, closure, core, point = build(run_dir, env)

    temps, vref, _, _, _ = tc.sweep(run_dir, env, code, name="compare")
    error, slope = compared(reference, temps, vref, code, vdd)
    worst = int(np.argmax(error))
    slopes = [slope]

    # the same parameters at the ends of the trim and at the other end of the supply
    elsewhere = []
    for other_code in (0, 15):
        sweep = tc.sweep(run_dir, env, other_code, f"compare_code{other_code}", ELSEWHERE_SWEEP)
        other_error, other_slope = compared(reference, sweep[0], sweep[1], other_code, vdd, ELSEWHERE_POINTS)
        elsewhere.append(other_error.max())
        slopes.append(other_slope)
    supply = other_supply(vdd)
    header = deck.header_at(env["SIGNOFF_HEADER"], supply, float(env["SIGNOFF_TEMP"]), run_dir / "header_supply.spice")
    sweep = tc.sweep(run_dir, dict(env, SIGNOFF_HEADER=str(header)), code, "compare_supply", ELSEWHERE_SWEEP)
    supply_error, supply_slope = compared(reference, sweep[0], sweep[1], code, supply, ELSEWHERE_POINTS)
    slopes.append(supply_slope)

    print(f"code = {code}")
    print(f"error_pct = {error[worst]:.4f}")
    print(f"error_at_c = {temps[worst]:.1f}")
    print(f"error_code0_pct = {elsewhere[0]:.4f}")
    print(f"error_code15_pct = {elsewhere[1]:.4f}")
    print(f"error_supply_pct = {supply_error.max():.4f}")
    print(f"error_elsewhere_pct = {max(*elsewhere, supply_error.max()):.4f}")
    print(f"tc_error_ppm = {max(slopes):.2f}")
    print(f"weight_error_pct = {reference.legs.weight_error_pct():.3f}")
    for bit, weight in enumerate(reference.legs.trim):
        print(f"weight_bit{bit} = {weight:.4f}")
    print(f"weight_nmos = {reference.legs.nmos():.4f}")
    print(f"closure_pct = {closure:.3f}")
    print(f"tc_model_ppm = {reference.box_tc_ppm(code, vdd):.2f}")
    print(f"tc_sim_ppm = {measure.box_tc_ppm(temps, vref):.2f}")
    for end in (0, 15):
        print(f"curvature_code{end}_ppm = {reference.curvature_ppm(end, tester.TESTER_VDD):.4f}")
    best = reference.trim_search(vdd)
    print(f"best_code_model = {best}")
    print(f"trim_excess_ppm = {reference.box_tc_ppm(code, vdd) - reference.box_tc_ppm(best, vdd):.2f}")
    print(f"vref_untrimmed = {reference.vref(27.0, tester.UNTRIMMED_CODE, vdd):.5f}")

    # untrimmed error terms at the corner's temperature
    temp_c = float(env["SIGNOFF_TEMP"])
    sensitivity = reference.sensitivities(temp_c, tester.UNTRIMMED_CODE, vdd)
    sensitivity["divider"] = 1.0
    draws = {}
    for chunk in range(MISMATCH_COPIES // MISMATCH_CHUNK):
        draws.update(run(run_dir, mismatch_deck(run_dir, env, core, point, chunk)))
    sigmas = mismatch_sigmas(draws, reference.legs, tester.UNTRIMMED_CODE, model.kelvin(temp_c))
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
