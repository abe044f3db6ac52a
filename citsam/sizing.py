import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from citsam import topology

DEVICES = topology.LTSA.devices
MODELS = {"N": "nfet_01v8_lvt", "P": "pfet_01v8_lvt"}
DEVICE_KEYS = ("model", "w", "l", "fingers")
CLOCK_KEYS = ("low_ns",)
SEARCH_KEYS = ("study", "seed", "trial", "area_um2", "read")
READ_KEYS = ("tdec_ps", "energy_fj")

# bounds in nm: the plan's PMOS length, the kit's shortest lvt NMOS and narrowest modelled finger
MIN_LENGTH_NM = {"N": 150, "P": 350}
MIN_FINGER_WIDTH_NM = 420
GRID_NM = 5


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    w: float
    l: float
    fingers: int

    @property
    def finger_width(self):
        return self.w / self.fingers


@dataclass(frozen=True)
class Sizing:
    path: Path
    devices: dict
    clock_low_ns: float
    search: dict | None = None
    cell: str = "ltsa"

    def __getitem__(self, name):
        return self.devices[name]


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"{path}: cannot read the sizing file ({error.strerror})") from None
    except UnicodeDecodeError:
        raise SizingError(f"{path}: the sizing file is not text") from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: cannot parse the sizing file ({error})") from None
    return parse(table, path)


def parse(table, path):
    where = str(path)
    # the cell is the one whose devices the file sizes, and a file that matches none is read as an LTSA
    try:
        cell = topology.by_devices(set(table) - {"clock", "search"})
    except topology.TopologyError:
        cell = topology.LTSA
    expected = set(cell.devices) | {"clock", "search"}
    unknown = sorted(set(table) - expected)
    if unknown:
        raise SizingError(f"{where}: unknown section {unknown[0]!r} for the cell {cell.cell}")
    for name in (*cell.devices, "clock"):
        if name not in table:
            raise SizingError(f"{where}: section [{name}] is missing for the cell {cell.cell}")
        if not isinstance(table[name], dict):
            raise SizingError(f"{where}: {name} must be a table")

    devices = {name: _device(name, table[name], where) for name in cell.devices}

    clock = table["clock"]
    _check_keys("clock", clock, CLOCK_KEYS, where)
    low_ns = _number("clock", "low_ns", clock["low_ns"], where)
    if low_ns <= 0:
        raise SizingError(f"{where}: clock low_ns must be positive, not {low_ns}")

    search = _search(table["search"], where) if "search" in table else None
    sizing = Sizing(Path(path), devices, low_ns, search, cell.cell)
    LAYOUT_CHECKS[cell.cell](sizing, where)
    return sizing


def _search(entry, where):
    """The record of the sizing search that chose these sizes."""
    if not isinstance(entry, dict):
        raise SizingError(f"{where}: search must be a table")
    _check_keys("search", entry, SEARCH_KEYS, where, optional=("misses",))
    if not isinstance(entry["study"], str) or not entry["study"]:
        raise SizingError(f"{where}: search study must name the study, not {entry['study']!r}")
    for key in ("seed", "trial"):
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise SizingError(f"{where}: search {key} must be a whole number, not {value!r}")
    _number("search", "area_um2", entry["area_um2"], where)
    misses = entry.get("misses", [])
    if not isinstance(misses, list) or not all(isinstance(row, str) for row in misses):
        raise SizingError(f"{where}: search misses must be a list of row names")
    read = entry["read"]
    if not isinstance(read, dict) or not read:
        raise SizingError(f"{where}: search read must hold a table for each corner")
    for corner, figures in read.items():
        if not isinstance(figures, dict):
            raise SizingError(f"{where}: search read {corner} must be a table")
        _check_keys(f"search read {corner}", figures, READ_KEYS, where)
        for key in READ_KEYS:
            _number(f"search read {corner}", key, figures[key], where)
    return entry


def _device(name, entry, where):
    _check_keys(name, entry, DEVICE_KEYS, where)
    kind = name[0]
    model = entry["model"]
    if model != MODELS[kind]:
        raise SizingError(f"{where}: {name} model is {model!r}, and must be {MODELS[kind]!r}")

    w = _number(name, "w", entry["w"], where)
    l = _number(name, "l", entry["l"], where)
    fingers = entry["fingers"]
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise SizingError(f"{where}: {name} fingers must be a whole number of at least 1, not {fingers!r}")

    length_nm = _on_grid(name, "l", l, where)
    if length_nm < MIN_LENGTH_NM[kind]:
        raise SizingError(
            f"{where}: {name} l = {l} um is shorter than {MIN_LENGTH_NM[kind] / 1000} um, "
            f"the least length allowed for {model}")
    finger_nm = _on_grid(name, "w / fingers", w / fingers, where)
    if finger_nm < MIN_FINGER_WIDTH_NM:
        raise SizingError(
            f"{where}: {name} finger width {w / fingers:g} um is below {MIN_FINGER_WIDTH_NM / 1000} um, "
            f"where the kit has no {model} model")
    return Device(name, model, w, l, fingers)


def _check_keys(name, entry, keys, where, optional=()):
    for key in keys:
        if key not in entry:
            raise SizingError(f"{where}: {name} lacks the key {key!r}")
    unknown = sorted(set(entry) - set(keys) - set(optional))
    if unknown:
        raise SizingError(f"{where}: {name} has an unknown key {unknown[0]!r}")


def _number(name, key, value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingError(f"{where}: {name} {key} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise SizingError(f"{where}: {name} {key} must be a finite number, not {value!r}")
    if value <= 0:
        raise SizingError(f"{where}: {name} {key} must be positive, not {value!r}")
    return float(value)


def _on_grid(name, key, value, where):
    nm = value * 1000
    whole = round(nm)
    if abs(nm - whole) > 1e-6 or whole % GRID_NM:
        raise SizingError(f"{where}: {name} {key} = {value:g} um is not on the {GRID_NM} nm grid")
    return whole


def _equal_fingers(sizing, first, second, step, where, row):
    one, two = sizing[first], sizing[second]
    if one.fingers != two.fingers or one.fingers % step:
        raise SizingError(
            f"{where}: {first} and {second} need equal finger counts that are a multiple of {step} for the "
            f"{row}, not {one.fingers} and {two.fingers}")


def _check_clsa(sizing, where):
    """Refuse finger counts that the CLSA's generator cannot draw."""
    _equal_fingers(sizing, "N3", "N4", 4, where, "mirrored input row")
    _equal_fingers(sizing, "N1", "N2", 2, where, "mirrored latch row")
    _equal_fingers(sizing, "P1", "P2", 1, where, "load pair")
    _equal_fingers(sizing, "P3", "P4", 1, where, "reset pair")
    for name in ("N5", "N6"):
        if sizing[name].fingers % 2:
            raise SizingError(f"{where}: {name} needs an even finger count, not {sizing[name].fingers}")


def _check_layout(sizing, where):
    """Refuse finger counts that the layout generator cannot draw."""
    n1, n2 = sizing["N1"], sizing["N2"]
    if n1.fingers != n2.fingers or n1.fingers % 4:
        raise SizingError(
            f"{where}: N1 and N2 need equal finger counts that are a multiple of 4 for the "
            f"common-centroid row, not {n1.fingers} and {n2.fingers}")
    p1, p2 = sizing["P1"], sizing["P2"]
    if p1.fingers != p2.fingers or p1.fingers % 2:
        raise SizingError(
            f"{where}: P1 and P2 need equal, even finger counts, not {p1.fingers} and {p2.fingers}")
    for name in ("P3", "P4"):
        if sizing[name].fingers != 1:
            raise SizingError(f"{where}: {name} is drawn as one finger, not {sizing[name].fingers}")
    for name in ("N3", "N4"):
        if sizing[name].fingers % 2:
            raise SizingError(f"{where}: {name} needs an even finger count, not {sizing[name].fingers}")


LAYOUT_CHECKS = {"ltsa": _check_layout, "clsa": _check_clsa}


def clock_text(sizing):
    return f"* written by citsam from {sizing.path}\n.param tlow={sizing.clock_low_ns!r}n\n"


def tcl_text(sizing):
    """Tcl that sets the array sizing(DEVICE.KEY) for the Magic generator."""
    lines = [f"# written by citsam from {sizing.path}"]
    for name, device in sizing.devices.items():
        lines.append(f"set sizing({name}.model) {device.model}")
        lines.append(f"set sizing({name}.w) {device.w!r}")
        lines.append(f"set sizing({name}.l) {device.l!r}")
        lines.append(f"set sizing({name}.fingers) {device.fingers}")
    lines.append(f"set sizing(clock.low_ns) {sizing.clock_low_ns!r}")
    return "\n".join(lines) + "\n"


def sizing_command(arguments):
    try:
        chosen = load(arguments.file)
    except SizingError as error:
        print(f"citsam: {error}", file=sys.stderr)
        return 1
    if arguments.tcl:
        arguments.tcl.parent.mkdir(parents=True, exist_ok=True)
        arguments.tcl.write_text(tcl_text(chosen))
    if arguments.clock:
        arguments.clock.parent.mkdir(parents=True, exist_ok=True)
        arguments.clock.write_text(clock_text(chosen))
    for device in chosen.devices.values():
        print(f"{device.name} {device.model} w={device.w:g} l={device.l:g} fingers={device.fingers}")
    print(f"clock low {chosen.clock_low_ns:g} ns")
    return 0
