import klayout.db as db

from citsam.layout_rules import DIFF, LABELS, NSDM, POLY, PSDM, TAP, WIRING

GATE_LENGTH = 0.2
GATE_WIDTH = 1.0
INNER = 0.28
END = 0.29
RING_GAP = 0.3
RING_WIDTH = 0.29
GRID = 0.005

# the block's order N1 N1 N2 N2 N2 N2 N1 N1, by the nets between the fingers
PAIR_NETS = ["outp", "tail", "outn", "tail", "outn", "tail", "outp"]


class Row:
    """Shapes in microns on the sky130 layers that the layout check reads."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("row")
        self.x = 0.0

    def box(self, spec, x0, y0, x1, y1):
        self.top.shapes(self.layout.layer(*spec)).insert(db.DBox(x0, y0, x1, y1))

    def region(self, length, net, labelled):
        x0, x1 = self.x, self.x + length
        centre = (x0 + x1) / 2
        self.box(DIFF, x0, 0, x1, GATE_WIDTH)
        self.box(WIRING["licon"], centre - 0.085, 0.2, centre + 0.085, 0.37)
        self.box(WIRING["li1"], centre - 0.085, 0.12, centre + 0.085, 0.88)
        if labelled:
            self.top.shapes(self.layout.layer(*LABELS["li1"])).insert(db.DText(net, centre, 0.5))
        self.x = x1

    def gate(self, length):
        x0, x1 = self.x, self.x + length
        self.box(DIFF, x0, 0, x1, GATE_WIDTH)
        self.box(POLY, x0, -0.13, x1, GATE_WIDTH + 0.13)
        self.x = x1

    def ring(self, x0, x1, gap_at=None):
        left, right = x0 - RING_GAP, x1 + RING_GAP
        bottom, top = -RING_GAP - 0.2, GATE_WIDTH + RING_GAP + 0.2
        sides = [
            (left - RING_WIDTH, bottom - RING_WIDTH, right + RING_WIDTH, bottom),
            (left - RING_WIDTH, top, right + RING_WIDTH, top + RING_WIDTH),
            (left - RING_WIDTH, bottom, left, top),
            (right, bottom, right + RING_WIDTH, top),
        ]
        if gap_at is not None:
            # a slot one grid step wide through the top side
            sx0, sy0, sx1, sy1 = sides[1]
            sides[1:2] = [(sx0, sy0, gap_at, sy1), (gap_at + GRID, sy0, sx1, sy1)]
        for side in sides:
            self.box(TAP, *side)
            self.box(PSDM, side[0] - 0.125, side[1] - 0.125, side[2] + 0.125, side[3] + 0.125)


def input_row(path, *, left=(GATE_LENGTH, INNER), right=(GATE_LENGTH, INNER), ring="closed",
              labelled=True, extra_left=None, extra_right=None, rotate=False, end_regions=True):
    """Write a GDS of one input-pair row and return its path.

    left and right give the dummy at each end as (length, gap to the outermost finger), or None
    for no dummy. extra_left and extra_right put one more gate beyond that dummy, with its gap
    to the dummy. ring is "closed", "gap" or None. Without end_regions the outermost gates sit
    on the ends of the diffusion.
    """
    row = Row()
    if end_regions:
        row.region(END, "tail", labelled)
    for dummy in (extra_left, left):
        if dummy:
            length, gap = dummy
            row.gate(length)
            row.region(gap, "tail", labelled)
    first = row.x
    for net in PAIR_NETS:
        row.gate(GATE_LENGTH)
        row.region(INNER, net, labelled)
    row.gate(GATE_LENGTH)
    last = row.x
    for dummy in (right, extra_right):
        if dummy:
            length, gap = dummy
            row.region(gap, "tail", labelled)
            row.gate(length)
    if end_regions:
        row.region(END, "tail", labelled)

    row.box(NSDM, -0.125, -0.125, row.x + 0.125, GATE_WIDTH + 0.125)
    if ring == "closed":
        row.ring(0, row.x)
    elif ring == "gap":
        row.ring(0, row.x, gap_at=round((first + last) / 2, 3))
    if rotate:
        row.top.transform(db.Trans(db.Trans.R90))
    row.layout.write(str(path))
    return path
