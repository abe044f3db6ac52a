import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from citsam.sizing import SizingError, load  # noqa: E402

SCRIPT = "xschem/clsa_sch.py"

# pin ends of the kit's symbols
PINS = {
    "nfet_01v8_lvt": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet_01v8_lvt": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
}

# drain, gate, source and body
NETS = {
    "N1": ("outp", "outn", "xp", "vss"),
    "N2": ("outn", "outp", "xn", "vss"),
    "P1": ("outp", "outn", "vdd", "vdd"),
    "P2": ("outn", "outp", "vdd", "vdd"),
    "N3": ("xp", "blb", "tail", "vss"),
    "N4": ("xn", "bl", "tail", "vss"),
    "P3": ("outp", "clk", "vdd", "vdd"),
    "P4": ("outn", "clk", "vdd", "vdd"),
    "N5": ("tail", "clk", "foot", "vss"),
    "N6": ("foot", "en", "vss", "vss"),
}

# the kit symbols' template, with their junction expressions
TEMPLATE = """name={name}
W={w:g}
L={l:g}
nf={nf}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model={model}
spiceprefix=X
"""

PORTS = (  # symbol, net: the ports in the symbol's order
    ("ipin", "bl"), ("ipin", "blb"), ("opin", "outp"), ("opin", "outn"),
    ("ipin", "clk"), ("ipin", "en"), ("iopin", "vdd"), ("iopin", "vss"),
)

# Left half (P3, P1, N1, N3) and the foot; the right half is its mirror about x = 200.
LEFT = {"P3": (-160, -180), "P1": (0, -240), "N1": (0, -60), "N3": (0, 60)}
FOOT = {"N5": (180, 180), "N6": (180, 300)}
MIRROR = {
    "N1": "N2", "P1": "P2", "P3": "P4", "N3": "N4",
    "outp": "outn", "outn": "outp", "xp": "xn", "blb": "bl",
}
# wires as (x1, y1, x2, y2); labels as (x, y, flip, net), flip 1 writes the name to the right
LEFT_WIRES = [
    (20, -210, 20, -150), (20, -150, 20, -90), (-140, -150, 20, -150), (20, -150, 100, -150),
    (20, -270, 20, -320), (20, -320, 200, -320), (20, -240, 80, -240),
    (-20, -240, -60, -240), (-20, -60, -60, -60), (20, -60, 80, -60),
    (20, -30, 20, 0), (20, 0, 20, 30), (20, 0, 80, 0),
    (-20, 60, -60, 60), (20, 60, 80, 60), (20, 90, 20, 120), (20, 120, 200, 120),
    (-140, -210, -140, -260), (-180, -180, -220, -180), (-140, -180, -80, -180),
]
LEFT_LABELS = [
    (100, -150, 1, "outp"), (80, -240, 1, "vdd"), (-60, -240, 0, "outn"), (-60, -60, 0, "outn"),
    (80, -60, 1, "vss"), (80, 0, 1, "xp"), (-60, 60, 0, "blb"), (80, 60, 1, "vss"),
    (-140, -260, 0, "vdd"), (-220, -180, 0, "clk"), (-80, -180, 1, "vdd"),
]
FOOT_WIRES = [
    (200, 120, 200, 150), (200, 210, 200, 240), (200, 240, 200, 270), (200, 330, 200, 370),
    (160, 180, 120, 180), (200, 180, 260, 180), (160, 300, 120, 300), (200, 300, 260, 300),
]
FOOT_LABELS = [
    (200, -320, 0, "vdd"), (200, 120, 0, "tail"), (200, 240, 1, "foot"), (200, 370, 0, "vss"),
    (120, 180, 0, "clk"), (260, 180, 1, "vss"), (120, 300, 0, "en"), (260, 300, 1, "vss"),
]


def mirror_x(x):
    return 400 - x


def placements():
    """(name, x, y, flip) of the ten devices."""
    left = [(name, x, y, 0) for name, (x, y) in LEFT.items()]
    right = [(MIRROR[name], mirror_x(x), y, 1) for name, x, y, _ in left]
    foot = [(name, x, y, 0) for name, (x, y) in FOOT.items()]
    return left + right + foot


def wires_and_labels():
    wires = LEFT_WIRES + [(mirror_x(a), b, mirror_x(c), d) for a, b, c, d in LEFT_WIRES] + FOOT_WIRES
    labels = LEFT_LABELS + [(mirror_x(x), y, 1 - f, MIRROR.get(net, net)) for x, y, f, net in LEFT_LABELS]
    return wires, labels + FOOT_LABELS


def pin_points(devices):
    """(x, y, net) of every device pin."""
    for name, x, y, flip in devices:
        pins = PINS["pfet_01v8_lvt" if name[0] == "P" else "nfet_01v8_lvt"]
        for pin, net in zip("DGSB", NETS[name]):
            px, py = pins[pin]
            yield (x - px if flip else x + px), y + py, net


def net_names(devices, wires, labels):
    """The net of each wire, checking that the drawing connects every pin and shorts no nets."""
    parent = {}

    def find(p):
        while parent.setdefault(p, p) != p:
            p = parent[p]
        return p

    for x1, y1, x2, y2 in wires:
        parent[find((x1, y1))] = find((x2, y2))
    named = [(x, y, net) for x, y, _, net in labels] + list(pin_points(devices))
    nets = {}
    for x, y, net in named:
        if nets.setdefault(find((x, y)), net) != net:
            raise AssertionError(f"the drawing shorts {net} and {nets[find((x, y))]} at ({x}, {y})")
    ends = {p for x1, y1, x2, y2 in wires for p in ((x1, y1), (x2, y2))} | {(x, y) for x, y, _, _ in labels}
    for x, y, net in pin_points(devices):
        if (x, y) not in ends:
            raise AssertionError(f"the pin at ({x}, {y}) of net {net} is not connected")
    return [nets[find((x1, y1))] for x1, y1, _, _ in wires]


def schematic(sizing, source):
    devices = placements()
    wires, labels = wires_and_labels()
    # the order and form in which xschem 3.4.7 saves, so that a save from xschem changes nothing
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    out.append(f"T {{typed by {SCRIPT} from {source}; edit those, not this file}} -480 -440 0 0 0.4 0.4 {{}}")
    out.append("T {clocked current-latch sense amplifier clsa} -480 -400 0 0 0.3 0.3 {}")
    for (x1, y1, x2, y2), net in zip(wires, net_names(devices, wires, labels)):
        (x1, y1), (x2, y2) = sorted([(x1, y1), (x2, y2)])
        out.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")
    for name, x, y, flip in devices:
        d = sizing.devices[name]
        attrs = TEMPLATE.format(name=name, w=d.w, l=d.l, nf=d.fingers, model=d.model)
        out.append(f"C {{sky130_fd_pr/{d.model}.sym}} {x} {y} 0 {flip} {{{attrs}}}")
    for i, (x, y, flip, net) in enumerate(labels, 1):
        out.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{i} sig_type=std_logic lab={net}}}")
    for i, (symbol, net) in enumerate(PORTS, 1):
        x = -440 if symbol == "ipin" else -520
        out.append(f"C {{devices/{symbol}.sym}} {x} {-330 + 30 * i} 0 0 {{name=p{i} lab={net}}}")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        print(f"usage: python3 {SCRIPT} SIZING.toml OUT.sch|-", file=sys.stderr)
        return 2
    try:
        sizing = load(argv[1])
    except SizingError as error:
        print(f"{SCRIPT}: refused: {error}", file=sys.stderr)
        return 1
    if sizing.cell != "clsa":
        print(f"{SCRIPT}: refused: {argv[1]} sizes the {sizing.cell}, not the clsa", file=sys.stderr)
        return 1
    path = Path(argv[1]).resolve()
    source = path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else argv[1]
    text = schematic(sizing, source)
    if argv[2] == "-":
        sys.stdout.write(text)
    else:
        Path(argv[2]).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
