import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from citsam import topology
from citsam.netlist import net_of

# sky130 GDS layers as (layer, datatype)
DIFF = (65, 20)
TAP = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)
POLY = (66, 20)
WIRING = {
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
}
PINS = {"met1": (68, 16), "met2": (69, 16)}
LABELS = {"poly": (66, 5), "li1": (67, 5), "met1": (68, 5), "met2": (69, 5)}

# Two gates with a diffusion contact between them stand at least licon.1 (0.17 um) plus
# licon.11 (0.055 um) on each side apart, so a dummy must sit no further out than that.
DUMMY_GAP_UM = 0.28
SYMMETRY_LIMIT_FF = 0.2
MARKED = {"diffusion": "with a diffusion", "gate": "with its poly"}


class CheckError(Exception):
    """The check cannot run on this input."""


@dataclass
class Gate:
    box: object
    axis: str
    names: tuple
    net: str = ""

    def along(self, axis):
        b = self.box
        return (b.left, b.right) if axis == "x" else (b.bottom, b.top)

    def across(self, axis):
        b = self.box
        return (b.bottom, b.top) if axis == "x" else (b.left, b.right)

    def length(self):
        low, high = self.along(self.axis)
        return high - low


@dataclass
class LayoutResult:
    findings: list = field(default_factory=list)
    failures: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.failures


def _um(dbu_value, dbu):
    return dbu_value * dbu


def _open(path):
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise CheckError(f"{path}: the file is empty")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        first = str(error).splitlines()[0] if str(error) else "unknown error"
        raise CheckError(f"{path}: KLayout cannot read the file as a layout ({first})") from None
    return layout


def read_layout(path, cell=None):
    layout = _open(path)
    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(sorted(c.name for c in tops)) or "none"
            raise CheckError(f"{path}: the layout has {len(tops)} top cells ({names}); name one with --cell")
        top = tops[0]
    else:
        top = layout.cell(cell)
        if top is None:
            raise CheckError(f"{path}: the layout has no cell {cell!r}")
    return layout, top


def read_block(path, cell):
    """The layout cell of a block: the cell of its name, or else the only top cell unless that is
    another block."""
    layout = _open(path)
    top = layout.cell(cell)
    if top is not None:
        return layout, top
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(c.name for c in tops)) or "none"
        raise CheckError(f"{path}: the layout has no cell {cell!r} and {len(tops)} top cells ({names})")
    if tops[0].name in topology.CELLS:
        raise CheckError(f"{path}: the layout has no cell {cell!r}, and its top cell is the block {tops[0].name}")
    return layout, tops[0]


def _topology(cell):
    try:
        return topology.of(cell)
    except topology.TopologyError as error:
        raise CheckError(str(error)) from None


def _region(layout, top, spec):
    import klayout.db as db

    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def _interior_point(polygon):
    """A point inside the polygon, which its bounding box centre need not be."""
    import klayout.db as db

    pieces = sorted(polygon.decompose_trapezoids(), key=lambda piece: -piece.area())
    centre = pieces[0].bbox().center()
    return db.Point(centre.x, centre.y)


def _extract(layout, top):
    """Connect diffusion up to metal2 with its labels, and list every n-channel gate with its
    source and drain nets."""
    import klayout.db as db

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name, spec in {"poly": POLY, **WIRING}.items():
        layers[name] = l2n.make_polygon_layer(_layer_index(layout, spec), name)
    for name, spec in PINS.items():
        layers[f"{name}_pin"] = l2n.make_polygon_layer(_layer_index(layout, spec), f"{name}_pin")

    diff = _region(layout, top, DIFF)
    ndiff = diff & _region(layout, top, NSDM)
    poly = _region(layout, top, POLY)
    gates = (poly & ndiff).merged()
    source_drain = ndiff - poly
    l2n.register(source_drain, "source_drain")
    layers["source_drain"] = source_drain

    stack = ["source_drain", "licon", "li1", "mcon", "met1", "via", "met2"]
    for name in stack + ["poly"]:
        l2n.connect(layers[name])
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(layers[lower], layers[upper])
    l2n.connect(layers["poly"], layers["licon"])
    for name in PINS:
        l2n.connect(layers[name], layers[f"{name}_pin"])
    for name, spec in LABELS.items():
        text = l2n.make_text_layer(_layer_index(layout, spec), f"{name}_label")
        l2n.connect(layers[name], text)
    l2n.extract_netlist()

    found = []
    for polygon in gates.each():
        box = polygon.bbox()
        sides = {}
        for neighbour in source_drain.interacting(db.Region(polygon)).each():
            nb = neighbour.bbox()
            if nb.right <= box.left:
                side = "x-"
            elif nb.left >= box.right:
                side = "x+"
            elif nb.top <= box.bottom:
                side = "y-"
            elif nb.bottom >= box.top:
                side = "y+"
            else:
                continue
            net = l2n.probe_net(source_drain, _interior_point(neighbour))
            sides[side] = net
        # a gate over the end of its diffusion has a neighbour on one side only
        if "x-" in sides or "x+" in sides:
            axis, pair = "x", (sides.get("x-"), sides.get("x+"))
        elif "y-" in sides or "y+" in sides:
            axis, pair = "y", (sides.get("y-"), sides.get("y+"))
        else:
            continue
        names = tuple(net.name if net and net.name else "" for net in pair)
        poly = l2n.probe_net(layers["poly"], _interior_point(polygon))
        found.append(Gate(box, axis, names, poly.name if poly and poly.name else ""))
    return found, ndiff


def _layer_index(layout, spec):
    index = layout.find_layer(*spec)
    if index is None:
        index = layout.layer(*spec)
    return index


def input_fingers(gates, shape):
    """Each gate of the input pair with its device. Both devices are told by the same terminal, and a
    finger told by its diffusions has exactly one of them on a marked net, which leaves out a gate
    between the two outputs."""
    roles = {mark.net: role for role, mark in shape.input_marks.items()}
    terminal = shape.input_marks[shape.input_pair[0]].terminal
    pair = []
    for gate in gates:
        nets = gate.names if terminal == "diffusion" else (gate.net,)
        hits = [name for name in nets if name in roles]
        if len(hits) == 1:
            pair.append((roles[hits[0]], gate))
    return pair


def check_layout(path, cell="ltsa"):
    import klayout.db as db

    shape = _topology(cell)
    layout, top = read_block(path, cell)
    dbu = layout.dbu
    result = LayoutResult()
    gates, ndiff = _extract(layout, top)

    one, two = shape.input_pair
    marks = shape.input_marks
    pair = input_fingers(gates, shape)
    if not any(role == one for role, _ in pair) or not any(role == two for role, _ in pair):
        found = sorted({role for role, _ in pair})
        result.failures.append(
            f"no input pair found: {one} needs an n-channel gate {MARKED[marks[one].terminal]} on {marks[one].net} "
            f"and {two} one on {marks[two].net}, and the layout has {' and '.join(found) if found else 'neither'}")
        return result

    axis = pair[0][1].axis
    fingers = [gate for _, gate in pair]
    low = max(gate.across(axis)[0] for gate in fingers)
    high = min(gate.across(axis)[1] for gate in fingers)
    if any(gate.axis != axis for gate in fingers) or low >= high:
        result.failures.append(f"the fingers of {one} and {two} do not lie in one row")
        return result

    first = min(fingers, key=lambda gate: gate.along(axis)[0])
    last = max(fingers, key=lambda gate: gate.along(axis)[1])
    counts = {role: sum(1 for r, _ in pair if r == role) for role in (one, two)}
    result.findings.append(
        f"input pair: {counts[one]} fingers of {one} on {marks[one].net} and {counts[two]} of {two} on "
        f"{marks[two].net}, row along {axis} from {_um(first.along(axis)[0], dbu):.3f} to "
        f"{_um(last.along(axis)[1], dbu):.3f} um")

    limit = round(DUMMY_GAP_UM / dbu)
    dummies = []
    for end, outer in (("left", first), ("right", last)):
        word = {"x": {"left": "left", "right": "right"}, "y": {"left": "bottom", "right": "top"}}[axis][end]
        candidates = []
        for gate in gates:
            if gate in fingers or gate.axis != axis:
                continue
            across = gate.across(axis)
            if min(across[1], outer.across(axis)[1]) <= max(across[0], outer.across(axis)[0]):
                continue
            if end == "left" and gate.along(axis)[1] <= outer.along(axis)[0]:
                candidates.append((outer.along(axis)[0] - gate.along(axis)[1], gate))
            elif end == "right" and gate.along(axis)[0] >= outer.along(axis)[1]:
                candidates.append((gate.along(axis)[0] - outer.along(axis)[1], gate))
        if not candidates:
            result.findings.append(f"{word} dummy: none, no gate lies beyond the outermost finger")
            result.failures.append(f"no dummy gate within {DUMMY_GAP_UM:.3f} um of the {word} end of the input pair row")
            continue
        gap, nearest = min(candidates, key=lambda item: item[0])
        span = nearest.along(axis)
        result.findings.append(
            f"{word} dummy: {_um(nearest.length(), dbu):.3f} um long, {axis} {_um(span[0], dbu):.3f} to "
            f"{_um(span[1], dbu):.3f} um, {_um(gap, dbu):.3f} um from the outermost finger")
        if gap > limit:
            result.failures.append(
                f"no dummy gate within {DUMMY_GAP_UM:.3f} um of the {word} end of the input pair row "
                f"(the nearest gate is {_um(gap, dbu):.3f} um away)")
        elif nearest.length() != outer.length():
            result.failures.append(
                f"the {word} dummy is {_um(nearest.length(), dbu):.3f} um long and the outermost finger "
                f"{_um(outer.length(), dbu):.3f} um")
        else:
            dummies.append(nearest)

    row = db.Region()
    for gate in fingers + dummies:
        row.insert(gate.box)
    row = ndiff.interacting(row).merged()
    taps = (_region(layout, top, TAP) & _region(layout, top, PSDM)).merged()
    ring = None
    for polygon in taps.each():
        for hole in range(polygon.holes()):
            inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if (row - inside).is_empty():
                ring = polygon.bbox()
                break
        if ring is not None:
            break
    if ring is None:
        result.findings.append(f"p+ tap ring: none of {taps.count()} p+ tap shapes encloses the row")
        result.failures.append("no unbroken ring of p+ tap encloses the input pair row")
    else:
        result.findings.append(
            f"p+ tap ring: {_um(ring.left, dbu):.3f} {_um(ring.bottom, dbu):.3f} "
            f"{_um(ring.right, dbu):.3f} {_um(ring.top, dbu):.3f} um")
    return result


_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?([a-z]*)$")


def spice_value(text):
    match = _NUMBER.match(text.lower())
    if not match:
        raise ValueError(text)
    value = float(match.group(1)) * _SCALE.get(match.group(2) or "", 1.0)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


@dataclass
class SymmetryResult:
    totals: dict
    counts: dict

    @property
    def outputs(self):
        return tuple(self.totals)

    @property
    def difference_ff(self):
        first, second = self.outputs
        return (self.totals[first] - self.totals[second]) * 1e15

    @property
    def passed(self):
        return abs(self.difference_ff) <= SYMMETRY_LIMIT_FF


def check_symmetry(path, cell="ltsa"):
    outputs = tuple(_topology(cell).outputs)
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CheckError(f"{path}: cannot read the netlist ({error.strerror})") from None
    except UnicodeDecodeError:
        raise CheckError(f"{path}: the netlist is not text") from None
    if not text.strip():
        raise CheckError(f"{path}: the netlist is empty")

    # join continuation lines, keeping the number of each card's first line
    cards = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not cards:
                raise CheckError(f"{path}:{number}: a continuation line with nothing before it")
            cards[-1][1] += " " + stripped[1:]
            continue
        cards.append([number, stripped])

    totals = {net: 0.0 for net in outputs}
    counts = {net: 0 for net in outputs}
    nets = set()
    inside = False
    found = False
    for number, card in cards:
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise CheckError(f"{path}:{number}: a .subckt line without a name")
            inside = words[1] == cell
            found = found or inside
            if inside:
                nets.update(words[2:])
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword.startswith("."):
            continue
        if keyword.startswith("c"):
            if len(words) < 4:
                raise CheckError(f"{path}:{number}: cannot read the capacitor {card!r}")
            first, second, value_text = words[1], words[2], words[3]
            try:
                value = spice_value(value_text)
            except ValueError:
                raise CheckError(f"{path}:{number}: cannot read the value {value_text!r} of {words[0]}") from None
            # a capacitor on a piece of an RC net counts for the net, and one between two pieces of a
            # net is no wiring to another net
            first, second = net_of(first), net_of(second)
            nets.update((first, second))
            if first == second:
                continue
            for net in (first, second):
                if net in totals:
                    totals[net] += value
                    counts[net] += 1
        else:
            nets.update(net_of(word) for word in words[1:])
    if not found:
        raise CheckError(f"{path}: the netlist has no .subckt {cell}")
    for net in outputs:
        if net not in nets:
            raise CheckError(f"{path}: the netlist has no net {net} in {cell}")
        if counts[net] == 0:
            raise CheckError(f"{path}: no capacitor in {cell} touches {net}")
    return SymmetryResult(totals, counts)


def check_layout_command(arguments):
    try:
        result = check_layout(arguments.gds, arguments.cell)
    except CheckError as error:
        print(f"check-layout: FAIL: {error}")
        return 1
    except ImportError as error:
        print(f"check-layout: FAIL: KLayout's Python module cannot be loaded ({error})")
        return 1
    for line in result.findings:
        print(line)
    if result.passed:
        print("check-layout: pass")
        return 0
    more = len(result.failures) - 1
    print(f"check-layout: FAIL: {result.failures[0]}" + (f" ({more} more rules failed)" if more else ""))
    return 1


def check_symmetry_command(arguments):
    try:
        result = check_symmetry(arguments.netlist, arguments.cell)
    except CheckError as error:
        print(f"check-symmetry: FAIL: {error}")
        return 1
    first, second = result.outputs
    for net in result.outputs:
        print(f"{net}: {result.totals[net] * 1e15:.3f} fF in {result.counts[net]} capacitors")
    difference = result.difference_ff
    limit = SYMMETRY_LIMIT_FF
    if result.passed:
        print(f"check-symmetry: pass, {first} - {second} = {difference:+.3f} fF, within {limit:.3f} fF")
        return 0
    print(f"check-symmetry: FAIL: {first} and {second} differ by {abs(difference):.3f} fF "
          f"({first} - {second} = {difference:+.3f} fF), more than {limit:.3f} fF")
    return 1
