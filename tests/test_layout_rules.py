from pathlib import Path

import pytest

from citsam.cli import main
from citsam.layout_rules import CheckError, check_layout, check_symmetry, spice_value

from layouts import GATE_LENGTH, INNER, input_row

CASES = Path(__file__).resolve().parent / "cases"


def failures(path):
    return check_layout(path).failures


def test_clean_row_passes(tmp_path):
    result = check_layout(input_row(tmp_path / "row.gds"))
    assert result.passed, result.failures
    assert result.findings[0].startswith("input pair: 4 fingers of N1 on outp and 4 of N2 on outn")


def test_clean_row_turned_a_quarter_passes(tmp_path):
    result = check_layout(input_row(tmp_path / "row.gds", rotate=True))
    assert result.passed, result.failures
    assert "row along y" in result.findings[0]


@pytest.mark.parametrize("end", ["left", "right"])
def test_missing_dummy_fails(tmp_path, end):
    path = input_row(tmp_path / "row.gds", **{end: None})
    assert failures(path) == [f"no dummy gate within 0.280 um of the {end} end of the input pair row"]


def test_missing_bottom_dummy_of_a_turned_row_fails(tmp_path):
    path = input_row(tmp_path / "row.gds", left=None, rotate=True)
    assert failures(path) == ["no dummy gate within 0.280 um of the bottom end of the input pair row"]


@pytest.mark.parametrize("end", ["left", "right"])
def test_dummy_of_another_length_fails(tmp_path, end):
    path = input_row(tmp_path / "row.gds", **{end: (0.15, INNER)})
    assert failures(path) == [f"the {end} dummy is 0.150 um long and the outermost finger 0.200 um"]


@pytest.mark.parametrize("end", ["left", "right"])
def test_dummy_one_step_beyond_the_kit_spacing_fails(tmp_path, end):
    path = input_row(tmp_path / "row.gds", **{end: (GATE_LENGTH, 0.285)})
    assert failures(path) == [
        f"no dummy gate within 0.280 um of the {end} end of the input pair row (the nearest gate is 0.285 um away)"]


@pytest.mark.parametrize("end", ["left", "right"])
def test_dummy_exactly_at_the_kit_spacing_passes(tmp_path, end):
    path = input_row(tmp_path / "row.gds", **{end: (GATE_LENGTH, 0.28)})
    assert failures(path) == []


def test_dummies_on_the_ends_of_the_diffusion_pass(tmp_path):
    result = check_layout(input_row(tmp_path / "row.gds", end_regions=False))
    assert result.passed, result.failures
    assert result.findings[1] == "left dummy: 0.200 um long, x 0.000 to 0.200 um, 0.280 um from the outermost finger"


def test_nearest_gate_decides_when_it_is_the_dummy(tmp_path):
    path = input_row(tmp_path / "row.gds", left=(GATE_LENGTH, INNER), extra_left=(0.15, INNER))
    assert failures(path) == []


def test_nearest_gate_decides_when_it_has_another_length(tmp_path):
    path = input_row(tmp_path / "row.gds", left=(0.15, INNER), extra_left=(GATE_LENGTH, INNER))
    assert failures(path) == ["the left dummy is 0.150 um long and the outermost finger 0.200 um"]


def test_nearest_gate_decides_on_the_right_too(tmp_path):
    good = input_row(tmp_path / "good.gds", right=(GATE_LENGTH, INNER), extra_right=(0.15, INNER))
    bad = input_row(tmp_path / "bad.gds", right=(0.15, INNER), extra_right=(GATE_LENGTH, INNER))
    assert failures(good) == []
    assert failures(bad) == ["the right dummy is 0.150 um long and the outermost finger 0.200 um"]


def test_ring_with_a_one_step_gap_fails(tmp_path):
    path = input_row(tmp_path / "row.gds", ring="gap")
    assert failures(path) == ["no unbroken ring of p+ tap encloses the input pair row"]


def test_missing_ring_fails(tmp_path):
    path = input_row(tmp_path / "row.gds", ring=None)
    result = check_layout(path)
    assert result.failures == ["no unbroken ring of p+ tap encloses the input pair row"]
    assert "none of 0 p+ tap shapes" in result.findings[-1]


def test_row_without_output_labels_has_no_input_pair(tmp_path):
    path = input_row(tmp_path / "row.gds", labelled=False)
    assert failures(path) == [
        "no input pair found: N1 needs an n-channel gate with a diffusion on outp and N2 one on outn, "
        "and the layout has neither"]


def test_empty_gds_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    with pytest.raises(CheckError, match="the file is empty"):
        check_layout(path)


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    with pytest.raises(CheckError, match="KLayout cannot read the file as a layout"):
        check_layout(path)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(CheckError, match="no such file"):
        check_layout(tmp_path / "absent.gds")


def test_command_prints_the_first_failed_rule(tmp_path, capsys):
    path = input_row(tmp_path / "row.gds", left=None, ring=None)
    assert main(["check-layout", str(path)]) == 1
    out = capsys.readouterr().out
    assert out.splitlines()[-1] == (
        "check-layout: FAIL: no dummy gate within 0.280 um of the left end of the input pair row "
        "(1 more rules failed)")
    assert "right dummy: 0.200 um long" in out


def test_command_fails_on_an_unreadable_gds(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert main(["check-layout", str(path)]) == 1
    assert "check-layout: FAIL:" in capsys.readouterr().out


def symmetry_case(name):
    return check_symmetry(CASES / name)


@pytest.mark.parametrize("name, larger", [
    ("symmetry_outp_larger_by_0.21.spice", "outp"),
    ("symmetry_outn_larger_by_0.21.spice", "outn"),
])
def test_outputs_apart_by_more_than_the_limit_fail(name, larger):
    result = symmetry_case(name)
    assert not result.passed
    assert round(abs(result.difference_ff), 6) == 0.21
    assert (result.difference_ff > 0) == (larger == "outp")


@pytest.mark.parametrize("name, larger", [
    ("symmetry_outp_larger_by_0.19.spice", "outp"),
    ("symmetry_outn_larger_by_0.19.spice", "outn"),
])
def test_outputs_apart_by_less_than_the_limit_pass(name, larger):
    result = symmetry_case(name)
    assert result.passed
    assert round(abs(result.difference_ff), 6) == 0.19
    assert (result.difference_ff > 0) == (larger == "outp")


def test_coupling_between_outputs_counts_on_both(tmp_path):
    path = tmp_path / "pair.spice"
    path.write_text(".subckt ltsa outp outn vss\nC1 outp outn 1f\nC2 outp vss 0.5f\nC3 outn vss 0.5e-15\n.ends\n")
    result = check_symmetry(path)
    assert result.totals["outp"] == pytest.approx(1.5e-15)
    assert result.totals["outn"] == pytest.approx(1.5e-15)


@pytest.mark.parametrize("name, larger, passed", [
    ("symmetry_rc_outp_larger_by_0.21.spice", "outp", False),
    ("symmetry_rc_outn_larger_by_0.21.spice", "outn", False),
    ("symmetry_rc_outp_larger_by_0.19.spice", "outp", True),
    ("symmetry_rc_outn_larger_by_0.19.spice", "outn", True),
])
def test_an_rc_netlist_counts_every_piece_of_each_output(name, larger, passed):
    result = symmetry_case(name)
    assert result.passed == passed
    assert round(abs(result.difference_ff), 6) == (0.19 if passed else 0.21)
    assert (result.difference_ff > 0) == (larger == "outp")
    assert result.counts == {"outp": 6, "outn": 5}


def test_a_capacitor_between_two_pieces_of_one_output_is_skipped():
    # counted, the 5 fF between two pieces of outp and the 3 fF between two of outn would part them by 2 fF
    result = symmetry_case("symmetry_rc_outp_larger_by_0.19.spice")
    assert result.totals["outp"] * 1e15 == pytest.approx(3.68)
    assert result.totals["outn"] * 1e15 == pytest.approx(3.49)


def test_an_output_with_capacitors_only_to_its_own_pieces_fails():
    with pytest.raises(CheckError, match="no capacitor in ltsa touches outp"):
        symmetry_case("symmetry_rc_outp_only_to_itself.spice")


@pytest.mark.parametrize("name, message", [
    ("symmetry_empty.spice", "the netlist is empty"),
    ("symmetry_no_outp.spice", "the netlist has no net outp in ltsa"),
    ("symmetry_garbled_value.spice", "cannot read the value '1.2x5f' of Cw3"),
    ("symmetry_short_capacitor.spice", "cannot read the capacitor 'Cw2 outn vss'"),
    ("symmetry_other_cell.spice", "the netlist has no .subckt ltsa"),
])
def test_unusable_netlist_fails(name, message):
    with pytest.raises(CheckError, match=message.replace(".", r"\.")):
        symmetry_case(name)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CheckError, match="cannot read the netlist"):
        check_symmetry(tmp_path / "absent.spice")


def test_symmetry_command_exit_codes(capsys):
    assert main(["check-symmetry", str(CASES / "symmetry_outp_larger_by_0.19.spice")]) == 0
    assert main(["check-symmetry", str(CASES / "symmetry_outn_larger_by_0.21.spice")]) == 1
    out = capsys.readouterr().out
    assert "check-symmetry: FAIL: outp and outn differ by 0.210 fF" in out


@pytest.mark.parametrize("text, value", [
    ("4.2e-16", 4.2e-16), ("0.42f", 4.2e-16), ("0.42fF", 4.2e-16), ("1meg", 1e6), ("2.5p", 2.5e-12),
])
def test_spice_values(text, value):
    assert spice_value(text) == pytest.approx(value)
