import math
import re
import resource
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from citsam import kit, netlist, pelgrom, search, sizing as sizing_file, spice

SIGMAS_MV = (7.0, 8.0, 9.0)
BOUND_SIGMA_MV = search.SIGMA_BOUND_MV
PAIR_FINGERS = 4
PAIR_LENGTH_UM = sizing_file.MIN_LENGTH_NM["N"] / 1000
LEAST_FINGER_UM = sizing_file.MIN_FINGER_WIDTH_NM / 1000
PAIR_FINGER_RANGE_UM = (LEAST_FINGER_UM, max(span.finger_um[1] for span in search.RANGE if span.name == "N1N2"))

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
CLOCK_LOW_NS = search.CLOCK_LOW_NS[1]

# output inverters of the buffered attempt: NMOS and PMOS width for one unit, at the least length
INVERTER_UNITS = (1, 2, 4)
INVERTER_UM = {"n": 0.5, "p": 1.0}
INVERTER_LENGTH_UM = 0.15
WIRED_NETS = ("bl", "blb", "outp", "outn", "clk", "en", "tail", "foot")

CELLS = Path("doc/studies/energy_floor.spice")
AGREEMENT_FACTOR = 2.0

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


@dataclass
class Result:
    case: str
    corner: str
    figures: dict = field(default_factory=dict)
    terms: dict = field(default_factory=dict)
    failure: str | None = None
    core_seconds: float = 0.0


NO_DECISION = re.compile(r"cycle_tdec_\d|\btdec_ps\b")


def undecided(folder):
    """True when every error of a failed run is the bench's decision time going unmeasured, which
    happens when the outputs never separate by 0.9 VDD while CLK is high."""
    log = Path(folder) / "read.log"
    if not log.exists():
        return False
    errors = [line for line in log.read_text(errors="replace").splitlines() if spice.ERROR_LINE.match(line)]
    return bool(errors) and all(NO_DECISION.search(line) for line in errors)


def children_seconds():
    # each worker runs one ngspice at a time, so the growth of its children's time is that run's
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(job):
    case_name, corner_name, text, folder, dvin = job
    result = Result(case_name, corner_name)
    before = children_seconds()
    try:
        try:
            log = spice.run(text, folder, "read").log
        except spice.SpiceError:
            if not undecided(folder):
                raise
            log = Path(folder) / "read.log"
        finally:
            result.core_seconds = children_seconds() - before
        values, failures = search.read_log(log)
        result.figures = search.read_figures(values, failures, f"{case_name} at {corner_name}", dvin)
        if failures:
            result.failure = failures[0].removeprefix("read: FAIL: ")
        elif "tdec_ps" not in result.figures:
            result.failure = "no decision reached 0.9 VDD while CLK was high"
        worse = max((0, 1), key=lambda cycle: sum(values.get(name, [0, 0])[cycle] for name in search.ENERGY_TERMS))
        result.terms = {name: values[name][worse] for name in search.ENERGY_TERMS if len(values.get(name, ())) == 2}
    except (spice.SpiceError, search.Infeasible) as error:
        result.failure = str(error)
    return result


def run(found, cells, specification, bench_text, wires, folder, workers):
    dvin = float(specification.row("decision_time").at["dvin"])
    jobs = []
    for case in found:
        if case.cell not in cells:
            raise FloorError(f"the study's cells hold no {case.cell}; type them again")
        for name in specification.row("decision_time").corners:
            corner = specification.corner(name)
            text = deck(case, cells[case.cell], corner, specification, bench_text, wires)
            jobs.append((case.name, name, text, str(Path(folder) / case.name / name), dvin))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(simulate, jobs))


def worst(results, case, key):
    """The corner with the greatest figure of one case, by the search's own pick of a worst corner."""
    entries = {result.corner: result.figures for result in results if result.case == case}
    return search.worst_corner(entries, key)


def leakage(floor_fj, longer_fj):
    """The decided latch's leakage in fJ for each ns of CLK high, and the floor's energy with the
    bench's CLK-high time."""
    rate = (longer_fj - floor_fj) / (LEAK_HIGH_NS - FLOOR_HIGH_NS)
    if rate < 0:
        raise FloorError(f"the floor drew {floor_fj - longer_fj:.2f} fJ less with CLK high "
                         f"{LEAK_HIGH_NS - FLOOR_HIGH_NS:g} ns longer, so its leakage cannot be taken out")
    return rate, floor_fj - (FLOOR_HIGH_NS - BENCH_HIGH_NS) * rate


def bench_energies(results, case):
    """Each corner's floor energy with the bench's CLK-high time, and the leakage taken out."""
    table = by_case(results)
    found = {}
    for corner, entry in table.get(case, {}).items():
        longer = table.get(f"{case}_leak", {}).get(corner)
        if "energy_fj" not in entry.figures or longer is None or "energy_fj" not in longer.figures:
            raise FloorError(f"{case} at {corner} lacks the energy of one of its two CLK-high times")
        found[corner] = leakage(entry.figures["energy_fj"], longer.figures["energy_fj"])
    return found


def worst_bench_energy(results, case):
    energies = bench_energies(results, case)
    return search.worst_corner({corner: {"energy_fj": energy} for corner, (_, energy) in energies.items()},
                               "energy_fj")


# hand calculation at tt

@dataclass(frozen=True)
class Card:
    """Capacitance parameters of a device model, from the kit's model card at tt (every bin holds
    the same values). Areal values in F/m2, per-length values in F/m."""
    toxe: float
    cgso: float
    cj: float
    mj: float
    pb: float
    cjsw: float
    cjswg: float
    mjswg: float
    pbswg: float

    @property
    def cox(self):
        return 3.9 * 8.854e-12 / self.toxe


CARDS = {
    "nfet_01v8_lvt": Card(4.148e-9, 2.392894381e-10, 1.210e-3, 0.42197, 0.7477, 3.230311424e-11,
                          1.795291232e-10, 0.8, 0.79644),
    # the pfet junction values carry the tt factor 0.7408e-3 / 0.73802e-3 of the kit's global parameters
    "pfet_01v8_lvt": Card(4.23e-9, 2e-11, 7.682e-4 * 1.003767, 0.3362, 0.6587, 9.1602368e-11 * 1.003767,
                          2.39155046e-10 * 1.003767, 0.5, 0.8),
}
# thresholds for the hand figures: the lvt NMOS with the tail's body effect, and the lvt PMOS
THRESHOLD_N_V = 0.45
THRESHOLD_P_V = 0.40


def swing_factor(mj, pb, volts):
    """The mean of a junction's capacitance over a swing from zero to volts of reverse bias, as a
    fraction of its value at zero bias."""
    return pb / ((1 - mj) * volts) * ((1 + volts / pb) ** (1 - mj) - 1)


def gate_f(device):
    card = CARDS[device.model]
    return card.cox * device.w * device.l * 1e-12 + 2 * card.cgso * device.w * 1e-6


def junction_f(device, volts, regions):
    """The diffusions of one terminal over a swing: their area and outer sidewall, and the edge along
    the gate."""
    card = CARDS[device.model]
    finger = device.w / device.fingers
    area = regions * finger * 0.29 * 1e-12
    perimeter = 2 * regions * (finger + 0.29) * 1e-6
    edge = device.w * 1e-6
    return (card.cj * area * swing_factor(card.mj, card.pb, volts) + card.cjsw * (perimeter - edge)
            + card.cjswg * edge * swing_factor(card.mjswg, card.pbswg, volts))


def drain_f(device, volts):
    return junction_f(device, volts, (device.fingers + 1) // 2)


def source_f(device, volts):
    return junction_f(device, volts, (device.fingers + 2) // 2)


@dataclass(frozen=True)
class Term:
    name: str
    source: str
    farads: float
    volts: float
    vdd: float

    @property
    def energy_fj(self):
        return self.farads * self.volts * self.vdd * 1e15


def hand_terms(devices, vdd, cload, cbl, dvin):
    """The energy of one decision at tt, term by term, each as VDD times the charge that one supply
    delivers. The low output is recharged from its bitline through P3 or P4 across the whole swing,
    the winning output sags by about one PMOS threshold before P1 or P2 restores it from vdd, and
    CLK charges its three gates."""
    output_gates = gate_f(devices["N1"]) + gate_f(devices["P1"])
    output_drains = sum(drain_f(devices[name], vdd) for name in ("N2", "P2", "P4"))
    low_output = cload + output_gates + output_drains
    tail_volts = vdd - THRESHOLD_N_V
    tail = (source_f(devices["N1"], tail_volts) + source_f(devices["N2"], tail_volts)
            + drain_f(devices["N3"], tail_volts))
    clock = gate_f(devices["N3"]) + gate_f(devices["P3"]) + gate_f(devices["P4"])
    return (
        Term("load of the low output", "bitline", cload, vdd, vdd),
        Term("opposite latch gates, N1 and P1", "bitline", output_gates, vdd, vdd),
        Term("drains of N2, P2 and P4", "bitline", output_drains, vdd, vdd),
        Term("tail, N1 and N2 sources and N3 drain", "bitline", tail, tail_volts, vdd),
        Term("bitline held at Vpc - dvin", "bitline", cbl, dvin, vdd),
        Term("winning output's common-mode drop", "vdd", low_output, THRESHOLD_P_V, vdd),
        Term("CLK gates of N3, P3 and P4", "clk", clock, vdd, vdd),
    )


def agreement(hand_fj, simulated_fj, factor=AGREEMENT_FACTOR):
    """The ratio of the simulated to the hand figure, which must lie strictly within a factor of two."""
    for name, value in (("hand", hand_fj), ("simulated", simulated_fj)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise FloorError(f"the {name} energy must be a positive number, not {value!r}")
    ratio = simulated_fj / hand_fj
    return ratio, 1 / factor < ratio < factor


# the study as a whole

EXTRACTED_CASE = "ltsa_extracted"


def same_cells(found, cells, path):
    """The committed cells must be what the typing script gives for the kit and sizing of today."""
    for case in found:
        if cells.get(case.cell) != case.text:
            raise FloorError(f"{path}: {case.cell} is not what doc/studies/energy_floor.py types now; "
                             f"run the script again")


def by_case(results):
    table = {}
    for result in results:
        table.setdefault(result.case, {})[result.corner] = result
    return table


def complete(results, case, names):
    """The case measured both figures at every corner."""
    entries = by_case(results).get(case, {})
    return all(name in entries and {"tdec_ps", "energy_fj"} <= set(entries[name].figures) for name in names)


def buffered_choice(results, found, latch, limit_ps, names):
    """The inverter size with the least worst energy among those that meet decision_time at every
    corner, or the fastest when none does."""
    sizes = [case for case in found if case.latch == latch and case.inverter and complete(results, case.name, names)]
    if not sizes:
        return None
    worst_of = {case.name: (worst(results, case.name, "tdec_ps")[1], worst(results, case.name, "energy_fj")[1])
                for case in sizes}
    meeting = [name for name, (tdec, _) in worst_of.items() if tdec <= limit_ps]
    if meeting:
        return min(meeting, key=lambda name: worst_of[name][1])
    return min(worst_of, key=lambda name: worst_of[name][0])


def reproduces(results, signed, names, tolerance):
    """The study's deck on the extracted block gives the signoff run's figures at every corner."""
    entries = by_case(results).get(EXTRACTED_CASE, {})
    for name in names:
        for key, row in (("tdec_ps", "decision_time"), ("energy_fj", "energy")):
            if name not in entries or key not in entries[name].figures:
                raise FloorError(f"the study's deck on the extracted block measured no {key} at {name}")
            if (row, name) not in signed:
                raise FloorError(f"the signoff run holds no {row} figure at {name}")
            mine, theirs = entries[name].figures[key], signed[(row, name)]
            if abs(mine / theirs - 1) > tolerance:
                raise FloorError(f"the study's deck reads {key} = {mine:.4g} at {name} where the signoff run "
                                 f"reads {theirs:.4g}, more than {tolerance:.0%} apart")


# report

@dataclass
class Study:
    found: list
    results: list
    wires: dict
    signed: dict
    names: tuple
    specification: object
    chosen: object
    command: str
    commit: str
    elapsed: float
    cells: Path
    extracted: Path
    run: Path


def femto(text):
    return f"{netlist.spice_number(str(text)) * 1e15:g}"


def text_of(value, digits=1):
    return "−" if value is None else f"{value:.{digits}f}"


def figure_of(entries, corner, key):
    entry = entries.get(corner)
    return entry.figures.get(key) if entry else None


def pair_text(device):
    return f"{device.fingers} x {device.w / device.fingers:g}/{device.l:g}"


def floor_rows(study):
    table = by_case(study.results)
    rows = [("Sigma (mV)", "N1, N2 (um)", "Corner", "tdec (ps)", f"Energy, CLK high {FLOOR_HIGH_NS:g} ns (fJ)",
             "Leakage (fJ/ns)", f"Energy, CLK high {BENCH_HIGH_NS:g} ns (fJ)", "vdd (fJ)", "clk (fJ)",
             "Bitlines (fJ)")]
    for case in study.found:
        if case.sigma_mv is None:
            continue
        energies = bench_energies(study.results, case.name)
        for name in study.names:
            entry = table[case.name][name]
            rate, energy = energies[name]
            rows.append((f"{case.sigma_mv:g}", pair_text(case.devices["N1"]), name,
                         text_of(entry.figures.get("tdec_ps")), text_of(entry.figures["energy_fj"]),
                         f"{rate:.2f}", f"{energy:.1f}", text_of(entry.terms.get("energy_vdd_fj")),
                         text_of(entry.terms.get("energy_clk_fj")), text_of(entry.terms.get("energy_bl_fj"))))
    return rows


def floor_summary(study, limit_fj):
    lines = []
    table = by_case(study.results)
    for case in study.found:
        if case.sigma_mv is None:
            continue
        energy_corner, energy = worst_bench_energy(study.results, case.name)
        tdec_corner, tdec = worst(study.results, case.name, "tdec_ps")
        least = min(entry.figures["tdec_ps"] for entry in table[case.name].values())
        over = [name for name, (_, value) in bench_energies(study.results, case.name).items() if value > limit_fj]
        lines.append(f"At {case.sigma_mv:g} mV the worst energy with the bench's CLK-high time is {energy:.1f} fJ at "
                     f"{energy_corner}, and {len(over)} of {len(study.names)} corners exceed {limit_fj:g} fJ"
                     f"{' (' + ', '.join(over) + ')' if over else ''}. The decision takes {least:.0f} to "
                     f"{tdec:.0f} ps, the longest at {tdec_corner}.")
        lines.append("")
    return lines


def hand_rows(terms):
    rows = [("Term", "Supply", "Capacitance (fF)", "Swing (V)", "Energy (fJ)")]
    for term in terms:
        rows.append((term.name, term.source, f"{term.farads * 1e15:.2f}", f"{term.volts:.2f}",
                     f"{term.energy_fj:.2f}"))
    rows.append(("total", "", "", "", f"{sum(term.energy_fj for term in terms):.2f}"))
    return rows


def hand_comparison(study):
    """The hand figure at tt against the simulated floor at tt, for each sigma and each supply."""
    tt = study.specification.corner("tt")
    at = study.specification.row("decision_time").at
    table = by_case(study.results)
    found = []
    for case in study.found:
        if case.sigma_mv is None:
            continue
        terms = hand_terms(case.devices, tt.vdd, netlist.spice_number(str(at["cload"])),
                           netlist.spice_number(str(at["cbl"])), float(at["dvin"]))
        entry = table[case.name].get("tt")
        if entry is None or "energy_fj" not in entry.figures:
            raise FloorError(f"{case.name} measured no energy at tt, so the hand figure has nothing to meet")
        hand = sum(term.energy_fj for term in terms)
        ratio, agrees = agreement(hand, entry.figures["energy_fj"])
        supplies = {source: sum(term.energy_fj for term in terms if term.source == source)
                    for source in ("bitline", "vdd", "clk")}
        found.append((case, terms, hand, entry, ratio, agrees, supplies))
    return found


def hand_summary_rows(comparison):
    rows = [("Sigma (mV)", "Hand (fJ)", "Simulated (fJ)", "Simulated / hand", "Bitlines, hand / simulated (fJ)",
             "vdd, hand / simulated (fJ)", "clk, hand / simulated (fJ)")]
    for case, _, hand, entry, ratio, _, supplies in comparison:
        rows.append((f"{case.sigma_mv:g}", f"{hand:.1f}", f"{entry.figures['energy_fj']:.1f}", f"{ratio:.3f}",
                     f"{supplies['bitline']:.1f} / {entry.terms['energy_bl_fj']:.1f}",
                     f"{supplies['vdd']:.1f} / {entry.terms['energy_vdd_fj']:.1f}",
                     f"{supplies['clk']:.1f} / {entry.terms['energy_clk_fj']:.1f}"))
    return rows


def wiring_rows(wires):
    return [("Net", "Capacitance (fF)")] + [(net, f"{wires[net] * 1e15:.2f}") for net in WIRED_NETS]


def sweep_rows(study):
    rows = [("Cell", "Latch", "Inverters (N/P um)", "Worst tdec (ps)", "Worst energy (fJ)", "Unmeasured")]
    table = by_case(study.results)
    for case in study.found:
        if not case.wired:
            continue
        tdec_corner, tdec = worst(study.results, case.name, "tdec_ps")
        energy_corner, energy = worst(study.results, case.name, "energy_fj")
        missing = [name for name in study.names
                   if {"tdec_ps", "energy_fj"} - set(table[case.name][name].figures)]
        inverter = (f"{case.inverter * INVERTER_UM['n']:g} / {case.inverter * INVERTER_UM['p']:g}"
                    if case.inverter else "none")
        rows.append((case.cell, case.latch, inverter,
                     f"{tdec:.1f} at {tdec_corner}" if tdec is not None else "−",
                     f"{energy:.1f} at {energy_corner}" if energy is not None else "−",
                     ", ".join(missing) or "none"))
    return rows


def corner_rows(study, buffered):
    table = by_case(study.results)
    rows = [("Corner", "Signoff run", "Study deck, extracted", "Plain, estimate", f"Buffered, {buffered}")]
    for name in study.names:
        signed = (f"{study.signed[('decision_time', name)]:.1f} / {study.signed[('energy', name)]:.1f}"
                  if ("decision_time", name) in study.signed else "−")
        cells = [name, signed]
        for case in (EXTRACTED_CASE, "ltsa_wired_block", buffered):
            entries = table.get(case, {})
            cells.append(f"{text_of(figure_of(entries, name, 'tdec_ps'))} / "
                         f"{text_of(figure_of(entries, name, 'energy_fj'))}")
        rows.append(tuple(cells))
    return rows


def failure_lines(study):
    lines = []
    for result in study.results:
        if result.failure:
            lines.append(f"- {result.case} at {result.corner}: {result.failure}.")
    return lines


def write_report(study, path):
    from citsam.report import rst_table

    limit_ps = float(study.specification.row("decision_time").max)
    limit_fj = float(study.specification.row("energy").max)
    comparison = hand_comparison(study)
    buffered = buffered_choice(study.results, study.found, "block", limit_ps, study.names)
    core_minutes = sum(result.core_seconds for result in study.results) / 60
    runs = len(study.results)
    at = study.specification.row("decision_time").at
    low = {case.latch: case.low_ns for case in study.found if case.latch}
    lines = [
        "Energy floor study",
        "==================",
        "",
        f"This report was written by ``{study.command}`` at {study.commit}. Do not edit it. Run the command again.",
        "",
        f"Every deck is the read bench of ``benches/read.sp`` with {femto(at['cload'])} fF on each output, "
        f"{femto(at['cbl'])} fF bitlines, a {float(at['dvin']) * 1000:g} mV input and Vpc = {float(at['pc']):g} VDD, "
        f"run by ngspice with one thread "
        f"at the seven corners of the specification, without mismatch. The cells come from ``{study.cells}``, which "
        f"``doc/studies/energy_floor.py`` types. The floor and the buffered latches hold CLK high for "
        f"{FLOOR_HIGH_NS:g} ns instead of the bench's {BENCH_HIGH_NS:g} ns, so that their slow decisions complete. "
        f"The floor holds CLK low for {low['floor']:g} ns and the block for {low['block']:g} ns. Energy is the "
        f"worse of the two measured cycles, split by the supply that delivered it.",
        "",
        "Floor of the topology",
        "---------------------",
        "",
        f"Every device but the input pair is at its least drawn size for its role: P1 and P2 at 2 x "
        f"{LEAST_FINGER_UM:g}/{LEAST['P1'][1]:g}, P3 and P4 at 1 x {LEAST_FINGER_UM:g}/{LEAST['P3'][1]:g}, and N3 "
        f"and N4 at 2 x {LEAST_FINGER_UM:g}/{LEAST['N3'][1]:g}. N1 and N2 have the least length and finger count "
        f"with the width at which the kit's mismatch constant gives sigma(Diff(Vtn)) of the named sigma. The fit "
        f"report gives a near 1 and b near zero at Vpc = VDD, so this is the model sigma there within a few "
        f"percent. The cells carry no wiring capacitance.",
        "",
    ]
    lines += rst_table(floor_rows(study))
    lines += ["", f"The leakage is the energy that each cycle gains when CLK stays high {LEAK_HIGH_NS:g} ns instead "
                  f"of {FLOOR_HIGH_NS:g} ns, by a second run of each deck. The energy with the bench's CLK-high time "
                  f"takes {FLOOR_HIGH_NS - BENCH_HIGH_NS:g} ns of it back out, and it is the floor's figure below. The "
                  "terms by supply are those of the longer CLK-high time.", ""]
    lines += floor_summary(study, limit_fj)
    lines += [
        "Hand calculation at tt",
        "----------------------",
        "",
        "The hand figure counts the capacitance that each supply charges in one decision. The low output is "
        "recharged from its bitline through P3 or P4 across the whole swing, with the load, the gates of the "
        "opposite latch devices, and three drains. The tail is recharged through N1 and N2 to about one threshold "
        f"({THRESHOLD_N_V:g} V) below VDD. The winning output sags by about one PMOS threshold ({THRESHOLD_P_V:g} V) "
        "before P1 or P2 restores it from vdd, and CLK charges the gates of N3, P3 and P4. Gate and junction "
        "values come from the kit's tt model cards (oxide thickness, overlap and junction parameters), with each "
        "junction's capacitance averaged over its swing. The terms for the floor at "
        f"{BOUND_SIGMA_MV:g} mV are these.",
        "",
    ]
    bound = next(item for item in comparison if item[0].sigma_mv == BOUND_SIGMA_MV)
    lines += rst_table(hand_rows(bound[1]))
    lines += ["", "The hand figure and the simulated floor at tt, whole and by supply, are these. A ratio of 2 or "
                  "more either way would be a fault of the study.", ""]
    lines += rst_table(hand_summary_rows(comparison))
    lines += [
        "",
        "The hand figure leaves out the crossover current of P1 and P2 during regeneration, the Miller charge of "
        "the gate-drain overlaps, and the share of the low output's charge that the tail returns.",
        "",
        "Output buffers",
        "--------------",
        "",
        "The attempt puts a pair of inverters (nfet_01v8 and pfet_01v8 at "
        f"{INVERTER_LENGTH_UM:g} um) between the latch nodes and the loaded outputs, so that the load is charged "
        "from vdd and the latch nodes carry only the latch and the inverter gates. The buffered outputs are low "
        "while CLK is low, and outp still rises for a positive input. The wiring is estimated from the "
        f"rebuilt block's extraction in ``{study.extracted}``. Each net gets the sum of every capacitor that touches "
        "it in the extracted netlist, lumped to vss, and a latch node gets the figure of the output it replaces. "
        "The buffer outputs get no wiring, which favours the attempt. The estimate for each net is this.",
        "",
    ]
    lines += rst_table(wiring_rows(study.wires))
    lines += ["", "The sweep takes inverter sizes of 1, 2 and 4 units on two latches: the rebuilt block of "
                  f"``{study.chosen.path}`` and the floor at {BOUND_SIGMA_MV:g} mV. The plain latch of each, with the "
                  "same wiring estimate, is listed first.", ""]
    lines += rst_table(sweep_rows(study))
    lines += [""]
    if buffered:
        lines += [f"The sweep's choice on the rebuilt block is {buffered}, the least worst energy among the sizes "
                  f"that meet {limit_ps:g} ps at every corner, or the fastest when none does. Its figures at every "
                  "corner stand beside the plain block's below, as tdec (ps) / energy (fJ). The signoff run column "
                  f"comes from ``{study.run}``. The study deck on the extracted block must agree with it within "
                  "1 %, and it shows what the wiring estimate leaves out.", ""]
        lines += rst_table(corner_rows(study, buffered))
        lines.append("")
    else:
        lines += ["No buffered size on the rebuilt block measured both figures at every corner.", ""]
    lines += ["Unmeasured figures", "------------------", ""]
    lines += failure_lines(study) or ["Every run measured both figures."]
    lines += [
        "",
        "Cost",
        "----",
        "",
        f"The study ran {runs} decks in {study.elapsed:.0f} s of wall time and {core_minutes:.1f} core-minutes of "
        "ngspice.",
    ]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
