from dataclasses import dataclass


class TopologyError(ValueError):
    pass


@dataclass(frozen=True)
class Wiring:
    """How a device is connected. The channel names the two nets of its drain and source in either
    order, and a net is a port of the cell or an internal net by its label."""
    kind: str
    gate: str
    channel: tuple

    def describe(self):
        return f"{self.kind}, gate {self.gate}, channel {' to '.join(self.channel)}"


@dataclass(frozen=True)
class Pair:
    """A matched pair whose threshold difference enters the offset model. The difference is taken as
    first minus second, and sign is the sense in which it moves the offset."""
    name: str
    first: str
    second: str
    term: str
    sign: int = 1

    @property
    def devices(self):
        return (self.first, self.second)


@dataclass(frozen=True)
class Mark:
    """What tells a finger of the input pair in the layout: a diffusion or the poly of its gate on a
    named net."""
    terminal: str
    net: str


@dataclass(frozen=True)
class Topology:
    cell: str
    devices: tuple
    pairs: tuple
    wiring: dict
    # the devices whose row the layout check looks around for dummies and a ring
    input_pair: tuple
    # how the layout check tells each finger of the input pair
    input_marks: dict
    # the device under each output, for the symmetry check
    outputs: dict

    def pair(self, name):
        for pair in self.pairs:
            if pair.name == name:
                return pair
        raise TopologyError(f"{self.cell} has no pair named {name!r}")


LOAD_WIRING = {
    "P1": Wiring("pfet", "outn", ("outp", "vdd")),
    "P2": Wiring("pfet", "outp", ("outn", "vdd")),
}

LTSA = Topology(
    cell="ltsa",
    devices=("N1", "N2", "P1", "P2", "P3", "P4", "N3", "N4"),
    pairs=(Pair("input", "N1", "N2", "Diff(Vtn)"), Pair("load", "P2", "P1", "Diff(Vtp)")),
    wiring={
        "N1": Wiring("nfet", "outn", ("outp", "tail")),
        "N2": Wiring("nfet", "outp", ("outn", "tail")),
        **LOAD_WIRING,
        "P3": Wiring("pfet", "clk", ("outp", "bl")),
        "P4": Wiring("pfet", "clk", ("outn", "blb")),
        "N3": Wiring("nfet", "clk", ("tail", "foot")),
        "N4": Wiring("nfet", "en", ("foot", "vss")),
    },
    input_pair=("N1", "N2"),
    input_marks={"N1": Mark("diffusion", "outp"), "N2": Mark("diffusion", "outn")},
    outputs={"outp": "N1", "outn": "N2"},
)

CLSA = Topology(
    cell="clsa",
    devices=("N1", "N2", "P1", "P2", "P3", "P4", "N3", "N4", "N5", "N6"),
    pairs=(Pair("latch", "N1", "N2", "Diff(Vtn)"), Pair("load", "P2", "P1", "Diff(Vtp)"),
           Pair("input", "N3", "N4", "Diff(Vti)")),
    wiring={
        "N1": Wiring("nfet", "outn", ("outp", "xp")),
        "N2": Wiring("nfet", "outp", ("outn", "xn")),
        **LOAD_WIRING,
        "N3": Wiring("nfet", "blb", ("xp", "tail")),
        "N4": Wiring("nfet", "bl", ("xn", "tail")),
        "P3": Wiring("pfet", "clk", ("outp", "vdd")),
        "P4": Wiring("pfet", "clk", ("outn", "vdd")),
        "N5": Wiring("nfet", "clk", ("tail", "foot")),
        "N6": Wiring("nfet", "en", ("foot", "vss")),
    },
    input_pair=("N3", "N4"),
    # xp, xn and tail carry no label in the GDS, so the input pair is told by its gates
    input_marks={"N3": Mark("gate", "blb"), "N4": Mark("gate", "bl")},
    outputs={"outp": "N1", "outn": "N2"},
)

CELLS = {topology.cell: topology for topology in (LTSA, CLSA)}


def of(cell):
    try:
        return CELLS[cell]
    except KeyError:
        raise TopologyError(f"no cell named {cell!r}; the cells are {', '.join(CELLS)}") from None


def by_devices(names):
    """The cell whose devices are exactly these names."""
    for topology in CELLS.values():
        if set(names) == set(topology.devices):
            return topology
    raise TopologyError(f"no cell has exactly the devices {', '.join(sorted(names))}")
