from dataclasses import dataclass

import numpy as np

from citsam import kit, netlist

# each internal net is reached from the device that drives it
DRIVERS = {"tail": ("nfet", "clk"), "foot": ("nfet", "en")}
NETS = ("tail", "foot", "outp", "outn", "clk", "vss", "vdd")


class ResistanceError(ValueError):
    pass


@dataclass(frozen=True)
class Spread:
    net: str
    root: str
    terminals: int
    least: float
    greatest: float
    farthest: str


def terminals(cell, net):
    """Every piece of net at a device terminal, with the device and the terminal's role. A shorted
    dummy carries no current and has no terminal here."""
    found = []
    for device in cell.instances:
        if device.shorted or not device.pieces:
            continue
        for role, node, piece in zip(("drain", "gate", "source", "body"), device.nodes, device.pieces):
            if node == net:
                found.append((piece, device, role))
    return found


def driver_pieces(cell, net):
    kind, gate = DRIVERS[net]
    pieces = {piece for piece, device, role in terminals(cell, net)
              if role in ("drain", "source") and device.gate == cell.net(gate)
              and kit.short_model(device.model).startswith(kind)}
    if not pieces:
        raise ResistanceError(f"{cell.name}: no {kind} gated by {gate} touches {net}")
    return pieces


def effective(cell, net, roots, targets):
    """The resistance from the pieces in roots, taken as one node, to each piece in targets, in ohms."""
    missing = [piece for piece in list(roots) + list(targets) if netlist.net_of(piece) != net]
    if missing:
        raise ResistanceError(f"{missing[0]} is not a piece of {net}")
    ground = set(roots)
    if not ground:
        raise ResistanceError(f"{net} has no root")
    wires = [part for part in cell.resistors
             if netlist.net_of(part.first) == net and part.first != part.second]

    # pieces that some path of resistors joins to the root
    neighbours = {}
    for part in wires:
        neighbours.setdefault(part.first, set()).add(part.second)
        neighbours.setdefault(part.second, set()).add(part.first)
    reached = set(ground)
    waiting = list(ground)
    while waiting:
        for piece in neighbours.get(waiting.pop(), ()):
            if piece not in reached:
                reached.add(piece)
                waiting.append(piece)
    cut = sorted(set(targets) - reached)
    if cut:
        raise ResistanceError(f"{net}: {cut[0]} is joined to the root by no resistor")

    free = sorted(reached - ground)
    if not free:
        return {piece: 0.0 for piece in targets}
    index = {piece: position for position, piece in enumerate(free)}
    matrix = np.zeros((len(free), len(free)))
    for part in wires:
        if part.first not in reached:
            continue
        conductance = 1.0 / part.ohms
        ends = [index.get(part.first), index.get(part.second)]
        for end in ends:
            if end is not None:
                matrix[end, end] += conductance
        if None not in ends:
            matrix[ends[0], ends[1]] -= conductance
            matrix[ends[1], ends[0]] -= conductance
    try:
        inverse = np.linalg.inv(matrix)
    except np.linalg.LinAlgError:
        raise ResistanceError(f"{net}: the resistor network cannot be solved") from None
    result = {}
    for piece in targets:
        result[piece] = 0.0 if piece in ground else float(inverse[index[piece], index[piece]])
        if not np.isfinite(result[piece]) or result[piece] < 0:
            raise ResistanceError(f"{net}: the resistance to {piece} comes out as {result[piece]!r}")
    return result


def spread(cell, net):
    """The least and greatest resistance from the net's root to a device terminal on it."""
    if net in DRIVERS:
        roots, root_name = driver_pieces(cell, net), f"{DRIVERS[net][1]}-gated {DRIVERS[net][0]}"
    elif net in cell.ports:
        roots, root_name = {net}, "pin"
    else:
        raise ResistanceError(f"{cell.name}: {net} is neither a port nor a driven internal net")
    targets = sorted({piece for piece, _, _ in terminals(cell, net)} - roots)
    if not targets:
        raise ResistanceError(f"{cell.name}: no device terminal on {net} apart from its root")
    values = effective(cell, net, roots, targets)
    farthest = max(values, key=values.get)
    return Spread(net, root_name, len(targets), min(values.values()), values[farthest], farthest)


def table(cell, nets=NETS):
    if not cell.resistors:
        raise ResistanceError(f"{cell.name}: the netlist holds no resistor, so it is not an RC extraction")
    return [spread(cell, net) for net in nets]


def resistance_command(arguments):
    try:
        cell = netlist.read(arguments.netlist, arguments.cell)
        spreads = table(cell)
    except (netlist.NetlistError, kit.KitError, ResistanceError) as error:
        print(f"resistance: FAIL: {error}")
        return 1
    for entry in spreads:
        pieces = "terminal piece" if entry.terminals == 1 else "terminal pieces"
        print(f"{entry.net}: from the {entry.root}, {entry.terminals} {pieces}, {entry.least:.1f} to "
              f"{entry.greatest:.1f} ohm, farthest {entry.farthest}")
    print("resistance: pass")
    return 0
