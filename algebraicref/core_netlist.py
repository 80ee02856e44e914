"""The core's devices as the simulated netlist holds them, schematic or extracted."""

from dataclasses import dataclass
import re

CORE = "ztc_core"
LEG_MODEL = "sky130_fd_pr__pfet_01v8_lvt"
NMOS_DIODE_MODEL = "sky130_fd_pr__nfet_01v8"
PMOS_DIODE_MODEL = "sky130_fd_pr__pfet_01v8"
RESISTOR_MODEL = re.compile(r"sky130_fd_pr__res_high_po\w*$")
GATES = {"pb": "base", "gate0": "bit0", "gate1": "bit1", "gate2": "bit2", "gate3": "bit3"}
GROUPS = ("nmos", "base", "bit0", "bit1", "bit2", "bit3")


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: list

    def line(self):
        return " ".join([self.name, *self.nodes, self.model, *self.params])


@dataclass
class Core:
    ports: list
    devices: list
    others: list

    def mosfets(self, model):
        return [device for device in self.devices if device.model == model]


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    return lines


def read_core(text):
    return read_subckt(text, CORE)


def read_subckt(text, name):
    lines = logical_lines(text)
    starts = [i for i, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{name}\s", line)]
    if len(starts) != 1:
        raise NetlistError(f"netlist holds {len(starts)} subcircuits named {name}")
    start = starts[0]
    ends = [i for i in range(start + 1, len(lines)) if re.match(r"(?i)\.ends\b", lines[i])]
    if not ends:
        raise NetlistError(f"{name} has no .ends")
    ports = lines[start].split()[2:]
    devices, others = [], []
    for line in lines[start + 1:ends[0]]:
        if not line or line.startswith("*"):
            continue
        line = line.split("$")[0].strip()
        words = line.split()
        if words[0][0] in "xX":
            named = [i for i, word in enumerate(words) if "=" in word]
            first_param = named[0] if named else len(words)
            if first_param < 3:
                raise NetlistError(f"unparsed device line in {name}: {line}")
            devices.append(Device(words[0], words[1:first_param - 1], words[first_param - 1], words[first_param:]))
        else:
            others.append(line)
    if not devices:
        raise NetlistError(f"{name} holds no devices")
    return Core(ports, devices, others)


def drain_and_source(device, supply):
    drain, _, source, _ = device.nodes
    if drain == supply:
        drain, source = source, drain
    if source != supply:
        return None
    return drain, source


def legs(core):
    """Current legs into vn and vp by group; dummies and switches are left out."""
    groups = {group: [] for group in GROUPS}
    for device in core.mosfets(LEG_MODEL):
        if len(device.nodes) != 4:
            raise NetlistError(f"{device.name} has {len(device.nodes)} nodes")
        gate = device.nodes[1]
        ends = drain_and_source(device, "vdd")
        if ends is None or ends[0] not in ("vn", "vp"):
            continue
        drain = ends[0]
        if drain == "vn" and gate == "pb":
            groups["nmos"].append(device)
        elif drain == "vp" and gate in GATES:
            groups[GATES[gate]].append(device)
        else:
            raise NetlistError(f"leg {device.name} into {drain} has gate {gate}")
    for group, members in groups.items():
        if not members:
            raise NetlistError(f"no leg of group {group} found in {CORE}")
    return groups


def diodes(core):
    """The nmos diode on vn and the pmos diode on vp, each exactly once."""
    found = {}
    for device in core.mosfets(NMOS_DIODE_MODEL):
        d, g, s, _ = device.nodes
        if {d, s} == {"vn", "vss"} and g == "vn":
            found.setdefault("nmos", []).append(device)
    for device in core.mosfets(PMOS_DIODE_MODEL):
        d, g, s, b = device.nodes
        if {d, s} == {"vp", "vss"} and g == "vss":
            found.setdefault("pmos", []).append(device)
    for name in ("nmos", "pmos"):
        if len(found.get(name, [])) != 1:
            raise NetlistError(f"{len(found.get(name, []))} {name} diodes found in {CORE}, expected one")
    return found["nmos"][0], found["pmos"][0]


def resistors(core):
    return [device for device in core.devices if RESISTOR_MODEL.match(device.model)]


def probe_name(device):
    return "vprobe_" + re.sub(r"\W", "_", device.name.lower())


def probed_core(core, name):
    """A copy of the core with a 0 V source in series with each leg's drain and each diode."""
    groups = legs(core)
    nmos, pmos = diodes(core)
    probes = {group: [] for group in GROUPS}
    probes["nmos_diode"], probes["pmos_diode"] = [], []
    lines = [f".subckt {name} " + " ".join(core.ports)]
    members = {device.name: group for group, devices in groups.items() for device in devices}
    for device in core.devices:
        nodes = list(device.nodes)
        probe = probe_name(device)
        if device.name in members:
            # current flows from the leg's drain through the source into the node
            drain = next(i for i in (0, 2) if nodes[i] != "vdd")
            node = nodes[drain]
            nodes[drain] = probe + "_node"
            lines.append(f"{probe} {probe}_node {node} 0")
            probes[members[device.name]].append(probe)
        elif device is nmos or device is pmos:
            # current flows from the node through the source into the diode
            # the pmos diode's body sits on vp too, so its junction current is read as well
            node = "vn" if device is nmos else "vp"
            for end in (0, 2, 3):
                if nodes[end] == node:
                    nodes[end] = probe + "_node"
            lines.append(f"{probe} {node} {probe}_node 0")
            probes["nmos_diode" if device is nmos else "pmos_diode"].append(probe)
        lines.append(Device(device.name, nodes, device.model, device.params).line())
    lines += core.others
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n", probes


def replace_core(netlist_text, core_text):
    """The netlist with its core subcircuit swapped for another of the same name."""
    pattern = re.compile(rf"(?ims)^\.subckt\s+{CORE}\s.*?^\.ends\b[^\n]*\n?")
    if len(pattern.findall(netlist_text)) != 1:
        raise NetlistError(f"netlist holds no single {CORE} subcircuit to replace")
    return pattern.sub(lambda _: core_text, netlist_text)


def gated_by(circuit, gate, models=(LEG_MODEL,)):
    """Devices of the given models whose gate is the given net."""
    return [device for device in circuit.devices if device.model in models and device.nodes[1] == gate]
