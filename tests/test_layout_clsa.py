from pathlib import Path

import klayout.db as db
import pytest

from citsam.cli import main
from citsam.layout_rules import DIFF, LABELS, NSDM, POLY, PSDM, TAP, WIRING, CheckError, check_layout, check_symmetry

from layouts import GATE_LENGTH, GATE_WIDTH, INNER, END, RING_WIDTH, GRID, input_row

CASES = Path(__file__).resolve().parent / "cases"

# the input row N3 N3 N4 N4 N4 N4 N3 N3, by the nets between the fingers and on each gate
INPUT_NETS = ["xp", "tail", "xn", "tail", "xn", "tail", "xp"]
INPUT_GATES = ["blb", "blb", "bl", "bl", "bl", "bl", "blb", "blb"]
# the latch row N1 N1 N2 N2 N2 N2 N1 N1 above it, in the same ring
LATCH_NETS = ["outp", "xp", "outn", "xn", "outn", "xp", "outp"]
LATCH_GATES = ["outn", "outn", "outp", "outp", "outp", "outp", "outn", "outn"]
LATCH_Y = 2.0


class Block:
    """Both n-channel rows of the CLSA in microns, on the sky130 layers that the layout check reads."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.x = 0.0
        self.y = 0.0

    def box(self, spec, x0, y0, x1, y1):
        self.top.shapes(self.layout.layer(*spec)).insert(db.DBox(x0, y0, x1, y1))

    def label(self, layer, net, x, y):
        self.top.shapes(self.layout.layer(*LABELS[layer])).insert(db.DText(net, x, y))

    def region(self, length, net):
        x0, x1 = self.x, self.x + length
        centre = (x0 + x1) / 2
        self.box(DIFF, x0, self.y, x1, self.y + GATE_WIDTH)
        self.box(WIRING["licon"], centre - 0.085, self.y + 0.2, centre + 0.085, self.y + 0.37)
        self.box(WIRING["li1"], centre - 0.085, self.y + 0.12, centre + 0.085, self.y + 0.88)
        self.label("li1", net, centre, self.y + 0.5)
        self.x = x1

    def gate(self, length, net=None):
        x0, x1 = self.x, self.x + length
        self.box(DIFF, x0, self.y, x1, self.y + GATE_WIDTH)
        self.box(POLY, x0, self.y - 0.13, x1, self.y + GATE_WIDTH + 0.13)
        if net:
            # on the poly beyond the diffusion, where the label names the gate and not the channel
            self.label("poly", net, (x0 + x1) / 2, self.y + GATE_WIDTH + 0.065)
        self.x = x1

    def row(self, y, nets, gates, left, right, labelled):
        self.x, self.y = 0.0, y
        self.region(END, "tail")
        if left:
            length, gap = left
            self.gate(length)
            self.region(gap, "tail")
        for net, gate in zip(nets + [None], gates):
            self.gate(GATE_LENGTH, gate if labelled else None)
            if net:
                self.region(INNER, net)
        if right:
            length, gap = right
            self.region(gap, "tail")
            self.gate(length)
        self.region(END, "tail")
        self.box(NSDM, -0.125, y - 0.125, self.x + 0.125, y + GATE_WIDTH + 0.125)
        return self.x

    def ring(self, x1, y1, gap_at=None):
        left, right, bottom, top = -0.5, x1 + 0.5, -0.5, y1 + 0.5
        sides = [
            (left - RING_WIDTH, bottom - RING_WIDTH, right + RING_WIDTH, bottom),
            (left - RING_WIDTH, top, right + RING_WIDTH, top + RING_WIDTH),
            (left - RING_WIDTH, bottom, left, top),
            (right, bottom, right + RING_WIDTH, top),
        ]
        if gap_at is not None:
            sx0, sy0, sx1, sy1 = sides[0]
            sides[0:1] = [(sx0, sy0, gap_at, sy1), (gap_at + GRID, sy0, sx1, sy1)]
        for side in sides:
            self.box(TAP, *side)
            self.box(PSDM, side[0] - 0.125, side[1] - 0.125, side[2] + 0.125, side[3] + 0.125)


def clsa_block(path, *, name="clsa", left=(GATE_LENGTH, INNER), right=(GATE_LENGTH, INNER), ring="closed",
               gates=INPUT_GATES, labelled=True, rotate=False):
    """Write a GDS of the CLSA's input row under its latch row and return its path. left and right
    give the input row's dummy at each end as (length, gap to the outermost finger), or None."""
    block = Block(name)
    width = block.row(0.0, INPUT_NETS, list(gates), left, right, labelled)
    latch = block.row(LATCH_Y, LATCH_NETS, LATCH_GATES, (GATE_LENGTH, INNER), (GATE_LENGTH, INNER), True)
    width = max(width, latch)
    if ring == "closed":
        block.ring(width, LATCH_Y + GATE_WIDTH)
    elif ring == "gap":
        block.ring(width, LATCH_Y + GATE_WIDTH, gap_at=round(width / 2, 3))
    if rotate:
        block.top.transform(db.Trans(db.Trans.R90))
    block.layout.write(str(path))
    return path


def failures(path):
    return check_layout(path, "clsa").failures


def test_clean_block_passes(tmp_path):
    result = check_layout(clsa_block(tmp_path / "clsa.gds"), "clsa")
    assert result.passed, result.failures
    assert result.findings[0].startswith("input pair: 4 fingers of N3 on blb and 4 of N4 on bl, row along x")
    assert result.findings[1].startswith("left dummy: 0.200 um long")


def test_clean_block_turned_a_quarter_passes(tmp_path):
    result = check_layout(clsa_block(tmp_path / "clsa.gds", rotate=True), "clsa")
    assert result.passed, result.failures
    assert "row along y" in result.findings[0]


@pytest.mark.parametrize("end", ["left", "right"])
def test_missing_dummy_of_the_input_row_fails(tmp_path, end):
    path = clsa_block(tmp_path / "clsa.gds", **{end: None})
    assert failures(path) == [f"no dummy gate within 0.280 um of the {end} end of the input pair row"]


@pytest.mark.parametrize("end", ["left", "right"])
def test_dummy_one_step_beyond_the_kit_spacing_fails(tmp_path, end):
    path = clsa_block(tmp_path / "clsa.gds", **{end: (GATE_LENGTH, 0.285)})
    assert failures(path) == [
        f"no dummy gate within 0.280 um of the {end} end of the input pair row (the nearest gate is 0.285 um away)"]


@pytest.mark.parametrize("end", ["left", "right"])
def test_dummy_exactly_at_the_kit_spacing_passes(tmp_path, end):
    assert failures(clsa_block(tmp_path / "clsa.gds", **{end: (GATE_LENGTH, 0.28)})) == []


@pytest.mark.parametrize("end", ["left", "right"])
def test_dummy_of_another_length_fails(tmp_path, end):
    path = clsa_block(tmp_path / "clsa.gds", **{end: (0.15, INNER)})
    assert failures(path) == [f"the {end} dummy is 0.150 um long and the outermost finger 0.200 um"]


@pytest.mark.parametrize("ring", ["gap", None])
def test_ring_broken_or_missing_fails(tmp_path, ring):
    path = clsa_block(tmp_path / "clsa.gds", ring=ring)
    assert failures(path) == ["no unbroken ring of p+ tap encloses the input pair row"]


@pytest.mark.parametrize("gates, found", [
    (["blb"] * 8, "N3"),
    (["bl"] * 8, "N4"),
])
def test_a_row_with_gates_on_one_bitline_has_no_input_pair(tmp_path, gates, found):
    path = clsa_block(tmp_path / "clsa.gds", gates=gates)
    assert failures(path) == [
        "no input pair found: N3 needs an n-channel gate with its poly on blb and N4 one on bl, "
        f"and the layout has {found}"]


def test_unlabelled_gates_leave_no_input_pair(tmp_path):
    path = clsa_block(tmp_path / "clsa.gds", labelled=False)
    assert failures(path) == [
        "no input pair found: N3 needs an n-channel gate with its poly on blb and N4 one on bl, "
        "and the layout has neither"]


def test_the_ltsa_row_is_no_clsa(tmp_path):
    path = input_row(tmp_path / "row.gds")
    assert failures(path)[0].startswith("no input pair found: N3 needs")


def test_a_block_is_not_checked_as_another(tmp_path):
    path = clsa_block(tmp_path / "clsa.gds")
    with pytest.raises(CheckError, match="the layout has no cell 'ltsa', and its top cell is the block clsa"):
        check_layout(path)


def test_the_block_cell_is_chosen_among_several_top_cells(tmp_path):
    path = clsa_block(tmp_path / "clsa.gds")
    layout = db.Layout()
    layout.read(str(path))
    layout.create_cell("spare")
    layout.write(str(path))
    assert check_layout(path, "clsa").passed
    with pytest.raises(CheckError, match=r"no cell 'ltsa' and 2 top cells \(clsa, spare\)"):
        check_layout(path, "ltsa")


def test_an_unknown_cell_fails(tmp_path):
    with pytest.raises(CheckError, match="no cell named 'nokit'"):
        check_layout(clsa_block(tmp_path / "clsa.gds"), "nokit")


@pytest.mark.parametrize("content, message", [
    (b"", "the file is empty"),
    (b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4, "KLayout cannot read the file as a layout"),
    (None, "no such file"),
])
def test_unreadable_gds_fails(tmp_path, content, message):
    path = tmp_path / "clsa.gds"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(CheckError, match=message):
        check_layout(path, "clsa")


def test_command_checks_the_clsa_and_prints_the_first_failed_rule(tmp_path, capsys):
    good = clsa_block(tmp_path / "good.gds")
    bad = clsa_block(tmp_path / "bad.gds", left=None, ring=None)
    assert main(["check-layout", str(good), "--cell", "clsa"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "check-layout: pass"
    assert main(["check-layout", str(bad), "--cell", "clsa"]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == (
        "check-layout: FAIL: no dummy gate within 0.280 um of the left end of the input pair row "
        "(1 more rules failed)")
    assert main(["check-layout", str(good), "--cell", "nokit"]) == 1
    assert capsys.readouterr().out.startswith("check-layout: FAIL: no cell named 'nokit'")


@pytest.mark.parametrize("name, passed, larger", [
    ("clsa_symmetry_outp_larger_by_0.21.spice", False, "outp"),
    ("clsa_symmetry_outn_larger_by_0.21.spice", False, "outn"),
    ("clsa_symmetry_outp_larger_by_0.19.spice", True, "outp"),
    ("clsa_symmetry_outn_larger_by_0.19.spice", True, "outn"),
])
def test_clsa_outputs_are_compared(name, passed, larger):
    result = check_symmetry(CASES / name, "clsa")
    assert result.passed == passed
    assert round(abs(result.difference_ff), 6) == (0.19 if passed else 0.21)
    assert (result.difference_ff > 0) == (larger == "outp")
    assert result.counts == {"outp": 5, "outn": 5}


def test_a_netlist_of_one_block_is_not_checked_as_the_other():
    with pytest.raises(CheckError, match=r"the netlist has no \.subckt ltsa"):
        check_symmetry(CASES / "clsa_symmetry_outp_larger_by_0.19.spice")
    with pytest.raises(CheckError, match=r"the netlist has no \.subckt clsa"):
        check_symmetry(CASES / "symmetry_outp_larger_by_0.19.spice", "clsa")


def test_symmetry_of_an_unknown_cell_fails():
    with pytest.raises(CheckError, match="no cell named 'nokit'"):
        check_symmetry(CASES / "symmetry_outp_larger_by_0.19.spice", "nokit")


def test_symmetry_command_takes_the_cell(capsys):
    assert main(["check-symmetry", str(CASES / "clsa_symmetry_outn_larger_by_0.19.spice"), "--cell", "clsa"]) == 0
    assert main(["check-symmetry", str(CASES / "clsa_symmetry_outn_larger_by_0.21.spice"), "--cell", "clsa"]) == 1
    out = capsys.readouterr().out.splitlines()
    assert out[-1] == ("check-symmetry: FAIL: outp and outn differ by 0.210 fF (outp - outn = -0.210 fF), "
                       "more than 0.200 fF")
    path = CASES / "clsa_symmetry_outn_larger_by_0.21.spice"
    assert main(["check-symmetry", str(path)]) == 1
    assert capsys.readouterr().out == f"check-symmetry: FAIL: {path}: the netlist has no .subckt ltsa\n"
