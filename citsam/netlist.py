import math
import re
from dataclasses import dataclass
from pathlib import Path

from citsam import kit, topology

PORTS = ("bl", "blb", "outp", "outn", "clk", "en", "vdd", "vss")
GROUND = "0"
ROLES = ("N1", "N2", "P1", "P2")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
TOKEN = re.compile(r"""(\S+?=(?:'[^']*'|"[^"]*"|\{[^}]*\}|\S+))|(\S+)""")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def net_of(node):
    """The net that a node belongs to. An RC extraction splits a net into pieces named NET__*."""
    return node.split("__", 1)[0]


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    model: str
    w: float
    l: float
    mult: float
    pieces: tuple = ()

    @property
    def drain(self):
        return self.nodes[0]

    @property
    def gate(self):
        return self.nodes[1]

    @property
    def source(self):
        return self.nodes[2]

    @property
    def shorted(self):
        return self.drain == self.source

    @property
    def weight(self):
        return self.w * self.mult


@dataclass(frozen=True)
class Resistor:
    name: str
    first: str
    second: str
    ohms: float


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    instances: tuple
    text: str
    capacitors: int
    resistors: tuple = ()

    @property
    def extracted(self):
        # a schematic holds one instance a device, where Magic writes each finger and dummy apart
        devices = topology.CELLS.get(self.name, topology.LTSA).devices
        return self.capacitors > 0 or bool(self.resistors) or len(self.instances) > len(devices)

    def net(self, port):
        return self.ports[PORTS.index(port)]


def spice_number(text):
    match = NUMBER.match(text.strip("'\"{} "))
    if not match:
        raise ValueError(text)
    scale = SUFFIX.get((match.group(2) or "").lower(), 1.0)
    return float(match.group(1)) * scale


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("the netlist begins with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def read(source, cell="ltsa"):
    if isinstance(source, Path) or (isinstance(source, str) and "\n" not in source):
        path = Path(source)
        try:
            text = path.read_text()
        except OSError as error:
            raise NetlistError(f"{path}: cannot read the netlist ({error.strerror})") from None
        except UnicodeDecodeError:
            raise NetlistError(f"{path}: the netlist is not text") from None
        where = str(path)
    else:
        text, where = source, "netlist"
    return parse(text, cell, where)


def parse(text, cell, where="netlist"):
    lines = logical_lines(text)
    start = None
    for index, line in enumerate(lines):
        fields = line.split()
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1].lower() == cell.lower():
            start = index
            break
    if start is None:
        raise NetlistError(f"{where}: no .subckt {cell}")
    ports = tuple(field.lower() for field in lines[start].split()[2:] if "=" not in field)
    if len(ports) != len(PORTS):
        raise NetlistError(f"{where}: .subckt {cell} has {len(ports)} ports where {len(PORTS)} "
                           f"({' '.join(PORTS)}) belong")
    instances = []
    resistors = []
    capacitors = 0
    nodes = set(ports)
    for line in lines[start + 1:]:
        fields = line.split()
        head = fields[0].lower()
        if head == ".ends":
            break
        if head.startswith("c"):
            capacitors += 1
            nodes.update(field.lower() for field in fields[1:3])
        elif head.startswith("r"):
            part = resistor(fields, where)
            if part:
                resistors.append(part)
        elif head.startswith("x"):
            instances.append(instance(line, where))
            nodes.update(instances[-1].pieces)
    else:
        raise NetlistError(f"{where}: .subckt {cell} has no .ends")
    for part in resistors:
        nodes.update((part.first, part.second))
    joined(nodes, resistors, where)
    return Cell(cell.lower(), ports, tuple(instances), text, capacitors, tuple(resistors))


def resistor(fields, where):
    if len(fields) < 4:
        raise NetlistError(f"{where}: cannot read the resistor {' '.join(fields)[:60]!r}")
    name, first, second = (field.lower() for field in fields[:3])
    try:
        ohms = spice_number(fields[3])
    except ValueError:
        raise NetlistError(f"{where}: {name} holds {fields[3]!r} where a resistance belongs") from None
    if not math.isfinite(ohms) or ohms <= 0:
        raise NetlistError(f"{where}: {name} has a resistance of {fields[3]} that is not a positive number")
    # signoff ties floating metal and an untied substrate to ground for ngspice's DC path, and
    # such a card stays in the deck but is no wire of the cell
    if GROUND in (first, second):
        return None
    if net_of(first) != net_of(second):
        raise NetlistError(f"{where}: {name} joins two nets, {net_of(first)} and {net_of(second)}, where an "
                           f"extracted wire joins pieces of one net")
    return Resistor(name, first, second, ohms)


def joined(nodes, resistors, where):
    """Fails unless the resistors join the pieces of every split net into one."""
    parent = {node: node for node in nodes}

    def find(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for part in resistors:
        parent[find(part.first)] = find(part.second)
    first = {}
    for node in sorted(nodes):
        net = net_of(node)
        first.setdefault(net, node)
        if find(node) != find(first[net]):
            raise NetlistError(f"{where}: the net {net} is split into pieces that no resistor joins, "
                               f"{node} among them")


def instance(line, where):
    tokens = [match.group(0) for match in TOKEN.finditer(line)]
    positional = [token for token in tokens if "=" not in token]
    parameters = {}
    for token in tokens:
        if "=" in token:
            key, value = token.split("=", 1)
            parameters[key.lower()] = value
    if len(positional) < 3:
        raise NetlistError(f"{where}: cannot read the instance {line[:60]!r}")
    name, model = positional[0].lower(), positional[-1]
    pieces = tuple(node.lower() for node in positional[1:-1])
    nodes = tuple(net_of(node) for node in pieces)
    if not kit.short_model(model).startswith(("nfet", "pfet")):
        return Instance(name, nodes, model.lower(), 0.0, 0.0, 1.0, pieces)
    if len(nodes) != 4:
        raise NetlistError(f"{where}: {name} is a transistor with {len(nodes)} nodes")
    try:
        w = spice_number(parameters["w"])
        l = spice_number(parameters["l"])
        mult = spice_number(parameters.get("mult", "1")) * spice_number(parameters.get("m", "1"))
    except KeyError as error:
        raise NetlistError(f"{where}: {name} has no {error.args[0]}") from None
    except ValueError as error:
        raise NetlistError(f"{where}: {name} has a size {error} that is not a number") from None
    return Instance(name, nodes, model.lower(), w, l, mult, pieces)


def input_devices(cell):
    outp, outn, vdd = cell.net("outp"), cell.net("outn"), cell.net("vdd")
    found = {role: [] for role in ROLES}
    for device in cell.instances:
        kind = kit.short_model(device.model)[:4]
        if kind not in ("nfet", "pfet") or device.shorted:
            continue
        channel = {device.drain, device.source}
        if kind == "nfet" and device.gate == outn and outp in channel and vdd not in channel:
            found["N1"].append(device)
        elif kind == "nfet" and device.gate == outp and outn in channel and vdd not in channel:
            found["N2"].append(device)
        elif kind == "pfet" and device.gate == outn and channel == {outp, vdd}:
            found["P1"].append(device)
        elif kind == "pfet" and device.gate == outp and channel == {outn, vdd}:
            found["P2"].append(device)
    missing = [role for role in ROLES if not found[role]]
    if missing:
        raise NetlistError(f"{cell.name}: no device of {', '.join(missing)} is connected as the input pair "
                           f"and latch load need")
    models = {role: {device.model for device in devices} for role, devices in found.items()}
    for role, names in models.items():
        if len(names) > 1:
            raise NetlistError(f"{cell.name}: the fingers of {role} use more than one model ({', '.join(sorted(names))})")
    return found


def pair_devices(cell, topology):
    """The fingers of every device of the topology's pairs, each found by its wiring."""
    ports = dict(zip(PORTS, cell.ports))
    found = {}
    for pair in topology.pairs:
        for role in pair.devices:
            wiring = topology.wiring[role]
            gate = ports.get(wiring.gate, wiring.gate)
            channel = {ports.get(net, net) for net in wiring.channel}
            found[role] = [device for device in cell.instances
                           if kit.short_model(device.model)[:4] == wiring.kind and not device.shorted
                           and device.gate == gate and {device.drain, device.source} == channel]
            if not found[role]:
                raise NetlistError(f"{cell.name}: no device is connected as {role} of the {pair.name} pair "
                                   f"({wiring.describe()})")
            models = {device.model for device in found[role]}
            if len(models) > 1:
                raise NetlistError(f"{cell.name}: the fingers of {role} use more than one model "
                                   f"({', '.join(sorted(models))})")
    return found
