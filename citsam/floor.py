import math
import re
from dataclasses import dataclass
from pathlib import Path

from citsam import kit, netlist, pelgrom, search_space, sizing as sizing_file

SIGMAS_MV = (7.0, 8.0, 9.0)
BOUND_SIGMA_MV = search_space.SIGMA_BOUND_MV
PAIR_FINGERS = 4
PAIR_LENGTH_UM = sizing_file.MIN_LENGTH_NM["N"] / 1000
LEAST_FINGER_UM = sizing_file.MIN_FINGER_WIDTH_NM / 1000
PAIR_FINGER_RANGE_UM = (LEAST_FINGER_UM, max(span.finger_um[1] for span in search_space.RANGE if span.name == "N1N2"))

# least drawn size of each role: the generator's least finger count at the kit's least finger width
# and the plan's least length for the model
LEAST = {
    "P1": (2, sizing_file.MIN_LENGTH_NM["P"] / 1000),
    "P2": (2, sizing_file.MIN_LENGTH_NM["P"] / 1000),
    "P3": (1, sizing_file.MIN_LENGTH_NM["P"] / 1000),
    "P4": (1, sizing_file.MIN_LENGTH_NM["P"] / 1000),
    "N3": (2, sizing_file.MIN_LENGTH_NM["N"] / 1000),
    "N4": (2, sizing_file.MIN_LENGTH_NM["N"] / 1000),
}

# The floor and the buffered latches decide too slowly for the bench's 1 ns of CLK high, so their
# decks hold CLK high for 3 ns. A decided latch draws only leakage, so a cycle's energy barely
# depends on it. The plain block keeps the bench's time, to be compared with its signoff run.
BENCH_HIGH_NS = 1.0
FLOOR_HIGH_NS = 3.0

# At ff and 125 C the decided latch leaks a few fJ for every ns of CLK high. The floor is run a
# second time with CLK high 1 ns longer, and the difference takes that leakage back out of the
# floor for the 2 ns by which its CLK high exceeds the bench's.
LEAK_HIGH_NS = 4.0
CLOCK_LOW_NS = search_space.CLOCK_LOW_NS[1]

# output inverters of the buffered attempt: NMOS and PMOS width for one unit, at the least length
INVERTER_UNITS = (1, 2, 4)
INVERTER_UM = {"n": 0.5, "p": 1.0}
INVERTER_LENGTH_UM = 0.15
WIRED_NETS = ("bl", "blb", "outp", "outn", "clk", "en", "tail", "foot")

CELLS = Path("doc/studies/energy_floor.spice")

DEVICE_LINE = ("X{name} {nodes} sky130_fd_pr__{model} L={l:g} W={w:g} nf={nf} "
               "ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'\n"
               "+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
               "nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1")
LATCH_NODES = {
    "P3": "{p} clk bl vdd", "P1": "{p} {n} vdd vdd", "N1": "{p} {n} tail vss",
    "P4": "{n} clk blb vdd", "P2": "{n} {p} vdd vdd", "N2": "{n} {p} tail vss",
    "N3": "tail clk foot vss", "N4": "foot en vss vss",
}


class FloorError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    model: str
    w: float
    l: float
    fingers: int


def pair_device(sigma_mv, constants):
    """N1 or N2 at the least length and finger count, wide enough for sigma(Diff(Vtn)) = sigma_mv."""
    if not isinstance(sigma_mv, (int, float)) or not math.isfinite(sigma_mv) or sigma_mv <= 0:
        raise FloorError(f"the sigma of the input pair must be a positive number of mV, not {sigma_mv!r}")
    constant = constants[pelgrom.NMOS]
    width = pelgrom.pair_width(constant, PAIR_LENGTH_UM, PAIR_FINGERS, sigma_mv * 1e-3)
    finger = width / PAIR_FINGERS
    low, high = PAIR_FINGER_RANGE_UM
    if not low - 1e-9 <= finger <= high + 1e-9:
        raise FloorError(f"a sigma of {sigma_mv:g} mV needs {PAIR_FINGERS} fingers of {finger:.3f} um at "
                         f"{PAIR_LENGTH_UM:g} um, outside the {low:g} to {high:g} um that the kit models and "
                         f"the generator draws")
    return Device(pelgrom.NMOS, width, PAIR_LENGTH_UM, PAIR_FINGERS)


def floor_devices(sigma_mv, constants):
    pair = pair_device(sigma_mv, constants)
    devices = {"N1": pair, "N2": pair}
    for name, (fingers, length) in LEAST.items():
        model = pelgrom.NMOS if name.startswith("N") else pelgrom.PMOS
        devices[name] = Device(model, round(fingers * LEAST_FINGER_UM, 6), length, fingers)
    return devices


def block_devices(chosen):
    return {name: Device(device.model, device.w, device.l, device.fingers) for name, device in chosen.devices.items()}


def device_line(name, nodes, device):
    return DEVICE_LINE.format(name=name, nodes=nodes, model=device.model, l=device.l, w=device.w,
                              nf=device.fingers)


def cell_text(name, devices, wired=False, inverter=None):
    """One subcircuit with the block's ports. A wired cell carries a capacitor from each net to vss
    whose value is the parameter wire_NET, and an inverter unit count puts a pair of output inverters
    between the latch nodes and the ports."""
    latch = ("latchp", "latchn") if inverter else ("outp", "outn")
    lines = [f".subckt {name} {' '.join(netlist.PORTS)}"]
    for role, nodes in LATCH_NODES.items():
        lines.append(device_line(role, nodes.format(p=latch[0], n=latch[1]), devices[role]))
    if inverter:
        n = Device("nfet_01v8", round(inverter * INVERTER_UM["n"], 6), INVERTER_LENGTH_UM, 1)
        p = Device("pfet_01v8", round(inverter * INVERTER_UM["p"], 6), INVERTER_LENGTH_UM, 1)
        lines.append(device_line("IPP", "outp latchn vdd vdd", p))
        lines.append(device_line("INP", "outp latchn vss vss", n))
        lines.append(device_line("IPN", "outn latchp vdd vdd", p))
        lines.append(device_line("INN", "outn latchp vss vss", n))
    if wired:
        for net in WIRED_NETS:
            node = {"outp": latch[0], "outn": latch[1]}.get(net, net)
            lines.append(f"Cwire_{net} {node} vss {{wire_{net}}}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Case:
    name: str
    cell: str
    text: str
    wired: bool
    high_ns: float
    low_ns: float
    devices: dict
    sigma_mv: float | None = None
    latch: str | None = None
    inverter: int | None = None
    leak_of: str | None = None


def floor_name(sigma_mv):
    return f"ltsa_floor_{sigma_mv:g}mv"


def cases(constants, chosen):
    """Every cell of the study: the floor at each sigma, the plain latches with the wiring estimate,
    and the buffered attempt on both latches at each inverter size."""
    found = []
    for sigma in SIGMAS_MV:
        cell = floor_name(sigma)
        devices = floor_devices(sigma, constants)
        text = cell_text(cell, devices)
        found.append(Case(cell, cell, text, False, FLOOR_HIGH_NS, CLOCK_LOW_NS, devices, sigma_mv=sigma,
                          latch="floor"))
        found.append(Case(f"{cell}_leak", cell, text, False, LEAK_HIGH_NS, CLOCK_LOW_NS, devices, leak_of=cell))
    latches = {"block": (block_devices(chosen), chosen.clock_low_ns),
               "floor": (floor_devices(BOUND_SIGMA_MV, constants), CLOCK_LOW_NS)}
    for latch, (devices, low_ns) in latches.items():
        cell = f"ltsa_wired_{latch}"
        high_ns = BENCH_HIGH_NS if latch == "block" else FLOOR_HIGH_NS
        found.append(Case(cell, cell, cell_text(cell, devices, wired=True), True, high_ns, low_ns, devices,
                          latch=latch))
        for units in INVERTER_UNITS:
            cell = f"ltsa_buffered_{latch}_x{units}"
            found.append(Case(cell, cell, cell_text(cell, devices, wired=True, inverter=units), True, high_ns,
                              low_ns, devices, latch=latch, inverter=units))
    return found


def library_text(found, chosen, generator):
    lines = [f"* Typed by {generator} from the kit's mismatch constants and {chosen.path}.",
             "* Do not edit this file. Run the script again."]
    for case in found:
        if case.leak_of:
            continue
        lines.append("")
        lines.append(case.text.rstrip())
    return "\n".join(lines) + "\n"


def read_cells(path):
    """The subcircuits of a typed library, by name."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise FloorError(f"{path}: cannot read the study's cells ({error.strerror})") from None
    cells = {}
    for block in re.finditer(r"^\.subckt (\S+) .*?^\.ends$", text, re.MULTILINE | re.DOTALL):
        cells[block.group(1)] = block.group(0) + "\n"
    if not cells:
        raise FloorError(f"{path}: holds no subcircuit")
    return cells


def block_lines(path, name="ltsa"):
    """The logical lines of one subcircuit of a netlist file, from .subckt to .ends."""
    cell = netlist.read(path, name)
    lines = netlist.logical_lines(cell.text)
    start = next(index for index, line in enumerate(lines)
                 if line.split()[0].lower() == ".subckt" and line.split()[1].lower() == name)
    end = next(index for index in range(start, len(lines)) if lines[index].split()[0].lower() == ".ends")
    return lines[start:end + 1]


def extracted_cell(path, name):
    """The extracted block under another name, so that the study's own deck can run it."""
    lines = block_lines(path)
    fields = lines[0].split()
    lines[0] = " ".join([fields[0], name] + fields[2:])
    return "\n".join(lines) + "\n"


def wiring(path):
    """Each net's capacitance to every other net in an extracted netlist, in farads, with the pieces
    of an RC netlist's nets merged. Coupling to a net that also switches is counted as if to ground."""
    totals = {net: 0.0 for net in WIRED_NETS}
    count = 0
    for line in block_lines(path)[1:-1]:
        fields = line.split()
        if not fields[0].lower().startswith("c"):
            continue
        if len(fields) < 4:
            raise FloorError(f"{path}: cannot read the capacitor card {line[:60]!r}")
        try:
            value = netlist.spice_number(fields[3])
        except ValueError:
            raise FloorError(f"{path}: {fields[0]} holds {fields[3]!r} where a capacitance belongs") from None
        if value < 0:
            raise FloorError(f"{path}: {fields[0]} is negative")
        ends = {netlist.net_of(fields[1].lower()), netlist.net_of(fields[2].lower())}
        if len(ends) == 1:
            continue
        count += 1
        for net in ends:
            if net in totals:
                totals[net] += value
    if not count:
        raise FloorError(f"{path}: no wiring capacitor, so the netlist is not an extracted one")
    return totals


def deck(case, cell, corner, specification, bench_text, wires=None):
    at = specification.row("decision_time").at
    lines = [f"energy floor study, {case.name} at {corner.name}"]
    lines += kit.corner_lines(corner.process, corner.temp, corner.vdd, specification.kit, mismatch=False)
    for name in ("cbl", "cload", "dvin", "pc"):
        lines.append(f".param {name}={at[name]}")
    lines.append(f".param tlow={case.low_ns:g}n")
    if case.wired:
        if wires is None:
            raise FloorError(f"{case.name} needs the wiring estimate")
        for net in WIRED_NETS:
            lines.append(f".param wire_{net}={wires[net]:.6e}")
    lines.append(cell.rstrip())
    lines += bench_lines(bench_text, case)
    return "\n".join(lines) + "\n"


def bench_lines(text, case):
    """The read bench with its cell, its CLK-low include and its CLK-high time replaced."""
    lines = text.splitlines()[1:]
    out = []
    seen = {"instance": 0, "clock": 0, "high": 0}
    for line in lines:
        lowered = line.lower()
        if lowered.startswith("xdut ") and lowered.split()[-1] == "ltsa":
            out.append(" ".join(line.split()[:-1] + [case.cell]))
            seen["instance"] += 1
        elif lowered.startswith(".include") and "clock.spice" in lowered:
            seen["clock"] += 1
        elif lowered.startswith(".param thigh=1n "):
            out.append(line.replace("thigh=1n", f"thigh={case.high_ns:g}n", 1))
            seen["high"] += 1
        else:
            out.append(line)
    missing = [name for name, count in seen.items() if count != 1]
    if missing:
        raise FloorError(f"the read bench no longer has exactly one {', '.join(missing)} line to replace")
    return out


EXTRACTED_CASE = "ltsa_extracted"


def same_cells(found, cells, path):
    """The committed cells must be what the typing script gives for the kit and sizing of today."""
    for case in found:
        if cells.get(case.cell) != case.text:
            raise FloorError(f"{path}: {case.cell} is not what doc/studies/energy_floor.py types now. "
                             "Run the script again.")
