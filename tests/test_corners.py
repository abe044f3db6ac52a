from pathlib import Path

import pytest

from citsam import corners

ROOT = Path(__file__).resolve().parent.parent


def test_the_ltsa_limits_stay_the_default():
    assert corners.limits_path("ltsa") == corners.LIMITS
    assert corners.limits_path("clsa") == Path("signoff/clsa.limits.toml")


def test_energy_is_out_of_reach_for_the_ltsa_and_constrained_for_the_clsa():
    ltsa = corners.load_cell("ltsa", ROOT)
    clsa = corners.load_cell("clsa", ROOT)
    assert ltsa.row("energy").out_of_reach
    assert clsa.row("energy").out_of_reach == ()
    assert ltsa.row("energy").max == clsa.row("energy").max == 80
    assert not any(row.out_of_reach for row in clsa.rows.values())
    assert clsa.row("area").figure == "clsa.area_um2"


def test_the_default_load_reads_the_ltsa_file():
    assert corners.load(ROOT / corners.LIMITS).row("energy").out_of_reach == \
        corners.load_cell("ltsa", ROOT).row("energy").out_of_reach


def limits_with_marks(tmp_path, name, marks):
    text = (ROOT / "signoff" / "clsa.limits.toml").read_text()
    anchor = 'at = {pc = 1.0, dvin = 0.05, cload = "20f", cbl = "50f"}\n\n# row 4'
    assert anchor in text
    if marks:
        listed = ", ".join(f'"{mark}"' for mark in marks)
        text = text.replace(anchor, anchor.replace("\n\n", f"\nout_of_reach = [{listed}]\n\n"))
    folder = tmp_path / name / "signoff"
    folder.mkdir(parents=True)
    (folder / "clsa.limits.toml").write_text(text)
    return tmp_path / name


@pytest.mark.parametrize("order", [("marked", "plain"), ("plain", "marked")])
def test_two_files_apart_only_in_their_marks_each_give_their_own(tmp_path, order):
    roots = {"marked": limits_with_marks(tmp_path, "marked", ["doc/attempts/clsa_energy.rst"]),
             "plain": limits_with_marks(tmp_path, "plain", [])}
    read = {name: corners.load_cell("clsa", roots[name]) for name in order}
    assert read["marked"].row("energy").out_of_reach == ("doc/attempts/clsa_energy.rst",)
    assert read["plain"].row("energy").out_of_reach == ()
    assert read["marked"].row("kickback") == read["plain"].row("kickback")


@pytest.mark.parametrize("order", [("one", "two"), ("two", "one")])
def test_two_files_with_unequal_marks_keep_them_apart(tmp_path, order):
    marks = {"one": ["doc/attempts/a.rst"], "two": ["doc/attempts/a.rst", "doc/attempts/b.rst"]}
    roots = {name: limits_with_marks(tmp_path, name, marks[name]) for name in order}
    read = {name: corners.load_cell("clsa", roots[name]) for name in order}
    assert {name: spec.row("energy").out_of_reach for name, spec in read.items()} == {
        name: tuple(marks[name]) for name in order}


def test_a_missing_limits_file_fails(tmp_path):
    with pytest.raises(corners.SpecificationError, match="cannot read the specification"):
        corners.load_cell("clsa", tmp_path)


def test_a_garbled_limits_file_fails(tmp_path):
    folder = tmp_path / "signoff"
    folder.mkdir()
    (folder / "clsa.limits.toml").write_text((ROOT / "signoff" / "clsa.limits.toml").read_text()[:900] + "\n[[spec\n")
    with pytest.raises(corners.SpecificationError, match="cannot parse the specification"):
        corners.load_cell("clsa", tmp_path)


def test_a_mark_that_is_no_file_name_fails(tmp_path):
    root = limits_with_marks(tmp_path, "bad", [])
    path = root / "signoff" / "clsa.limits.toml"
    path.write_text(path.read_text().replace('name = "energy"', 'name = "energy"\nout_of_reach = [""]'))
    with pytest.raises(corners.SpecificationError, match="row energy must list its out_of_reach records"):
        corners.load_cell("clsa", root)


def test_the_limits_of_another_block_fail(tmp_path):
    folder = tmp_path / "signoff"
    folder.mkdir()
    (folder / "clsa.limits.toml").write_text((ROOT / "signoff" / "ltsa.limits.toml").read_text())
    with pytest.raises(corners.SpecificationError, match="row area measures ltsa.area_um2, not the area of clsa"):
        corners.load_cell("clsa", tmp_path)


def test_an_unknown_cell_has_no_limits():
    with pytest.raises(corners.SpecificationError, match="no cell named 'nokit'"):
        corners.limits_path("nokit")
