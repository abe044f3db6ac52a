import math
from pathlib import Path

import numpy as np
import pytest
from scipy import optimize

from citsam import cli, confirm, corners, model

ROOT = Path(__file__).resolve().parents[1]
NAMES = list(corners.load(ROOT / corners.LIMITS).corners)


def shaped(mean, sigma, count=400, seed=3):
    """Samples whose sample mean and sample sigma are exactly these."""
    values = np.random.default_rng(seed).normal(size=count)
    values = (values - values.mean()) / values.std(ddof=1)
    return mean + sigma * values


def test_the_upper_factor_for_400_samples_matches_a_chi_square_quantile():
    factor = confirm.upper_factor(400)
    assert factor == pytest.approx(1.062, abs=5e-4)
    # Wilson and Hilferty's cube-root approximation of the 5 % quantile of chi-square with 399 degrees
    degrees = 399
    quantile = degrees * (1 - 2 / (9 * degrees) - 1.6449 * math.sqrt(2 / (9 * degrees))) ** 3
    assert factor == pytest.approx(math.sqrt(degrees / quantile), rel=1e-4)


def test_the_probability_of_a_fresh_draw_agrees_with_a_direct_draw():
    computed = confirm.failure_probability(2.0, 8.0, 30, 30.0)
    drawn = model.row_failure_probability(2.0e-3, 8.0e-3, samples=30, limit=0.030, draws=200_000, seed=5)
    assert computed == pytest.approx(drawn, abs=0.003)
    assert 0.10 < computed < 0.13


def test_a_figure_just_past_30_mv_fails_and_one_just_inside_passes():
    factor = confirm.upper_factor(400)
    for target, fails in ((30.01, True), (29.99, False)):
        sigma = (target - 1.0) / (3 * factor)
        entry = confirm.figures("tt", shaped(1.0, sigma), 30.0, 30)
        assert entry.bound_mv == pytest.approx(target, abs=1e-9)
        found = confirm.failures([entry], 30.0, probability_bound=1.0)
        assert bool(found) == fails
        if fails:
            assert "over 30 mV" in found[0]


def test_a_probability_just_past_the_bound_fails_and_one_just_inside_passes():
    edge = optimize.brentq(lambda sigma: confirm.failure_probability(0.5, sigma, 30, 30.0) - 0.15, 6.0, 12.0)
    for scale, fails in ((1.002, True), (0.998, False)):
        entry = confirm.figures("ss_hot", shaped(0.5, edge * scale), 30.0, 30)
        assert entry.bound_mv < 30.0
        found = confirm.failures([entry], 30.0)
        assert bool(found) == fails
        if fails:
            assert "probability" in found[0] and "over 0.15" in found[0]


def test_the_worst_corner_is_found_in_either_order():
    low = confirm.figures("tt", shaped(0.2, 6.0), 30.0, 30)
    high = confirm.figures("ff_hot", shaped(-1.5, 7.5), 30.0, 30)
    for results in ([low, high], [high, low]):
        assert confirm.worst(results, "bound_mv").corner == "ff_hot"
        assert confirm.worst(results, "probability").corner == "ff_hot"
    with pytest.raises(confirm.ConfirmError):
        confirm.worst([], "bound_mv")


def test_a_negative_mean_counts_by_its_magnitude():
    entry = confirm.figures("tt", shaped(-2.0, 7.0), 30.0, 30)
    assert entry.bound_mv == pytest.approx(2.0 + 3 * 7.0 * confirm.upper_factor(400))


@pytest.mark.parametrize("values", [[1.0], [2.0, 2.0, 2.0], [1.0, math.nan, 2.0]])
def test_samples_that_cannot_be_judged_fail(values):
    with pytest.raises(confirm.ConfirmError):
        confirm.figures("tt", values, 30.0, 30)


def write(path, text):
    path.write_text(text)
    return path


def test_samples_read_back_as_written(tmp_path):
    offsets = {"tt": [1.5, -2.25, 0.125], "ss_hot": [3.0, 4.0, -1.0]}
    confirm.write_samples(tmp_path / "samples.csv", offsets)
    assert confirm.read_samples(tmp_path / "samples.csv") == offsets


@pytest.mark.parametrize("text, words", [
    ("", "first line"),
    ("corner,offset_mv\ntt,1.0\n", "first line"),
    ("corner,sample,offset_mv\n", "no samples"),
    ("corner,sample,offset_mv\ntt,0,1.0\ntt,1\n", "2 fields"),
    ("corner,sample,offset_mv\ntt,0,one\n", "cannot read"),
    ("corner,sample,offset_mv\ntt,0,inf\n", "not finite"),
    ("corner,sample,offset_mv\ntt,1,1.0\n", "out of order"),
    ("corner,sample,offset_mv\n,0,1.0\n", "corner is empty"),
])
def test_a_garbled_sample_file_fails(tmp_path, text, words):
    with pytest.raises(confirm.ConfirmError, match=words):
        confirm.read_samples(write(tmp_path / "samples.csv", text))


def test_a_missing_sample_file_fails(tmp_path):
    with pytest.raises(confirm.ConfirmError, match="cannot read"):
        confirm.read_samples(tmp_path / "none.csv")


def run_confirm(tmp_path, offsets, *extra):
    confirm.write_samples(tmp_path / "samples.csv", offsets)
    return cli.main(["confirm", "--from", str(tmp_path / "samples.csv"), "--limits", str(ROOT / corners.LIMITS),
                     *extra])


def test_the_command_passes_a_block_within_both_bounds(tmp_path, capsys):
    offsets = {name: list(shaped(0.5, 6.5, seed=index)) for index, name in enumerate(NAMES)}
    assert run_confirm(tmp_path, offsets) == 0
    out = capsys.readouterr().out
    assert out.splitlines()[-1] == "confirm: pass"


def test_the_command_fails_on_one_corner_past_the_figure(tmp_path, capsys):
    offsets = {name: list(shaped(0.5, 6.5, seed=index)) for index, name in enumerate(NAMES)}
    offsets["tt_hot"] = list(shaped(2.0, 9.0))
    assert run_confirm(tmp_path, offsets) == 1
    last = capsys.readouterr().out.splitlines()[-1]
    assert last.startswith("confirm: FAIL: tt_hot: |mean| + 3 x upper sigma")


def test_the_command_fails_on_a_corner_without_samples(tmp_path, capsys):
    offsets = {name: list(shaped(0.5, 6.5, seed=index)) for index, name in enumerate(NAMES[:-1])}
    assert run_confirm(tmp_path, offsets) == 1
    assert f"no samples at {NAMES[-1]}" in capsys.readouterr().out


def test_the_command_fails_on_a_cut_sample_file(tmp_path, capsys):
    offsets = {name: list(shaped(0.5, 6.5, seed=index)) for index, name in enumerate(NAMES)}
    offsets["ss_cold"] = offsets["ss_cold"][:12]
    assert run_confirm(tmp_path, offsets) == 1
    assert "12 samples at ss_cold where 400 belong" in capsys.readouterr().out


def test_the_command_writes_its_report(tmp_path, capsys):
    offsets = {name: list(shaped(0.5, 6.5, seed=index)) for index, name in enumerate(NAMES)}
    report = tmp_path / "confirm.rst"
    assert run_confirm(tmp_path, offsets, "--report", str(report)) == 0
    text = report.read_text()
    assert "1.0621 times the sample sigma for 400 samples" in text
    assert "The block is confirmed at every corner." in text
    assert all(name in text for name in NAMES)


def test_a_report_of_a_block_that_fails_escapes_every_bar(tmp_path, capsys):
    offsets = {name: list(shaped(0.5, 6.5, seed=index)) for index, name in enumerate(NAMES)}
    offsets["tt_hot"] = list(shaped(2.0, 9.0))
    report = tmp_path / "confirm.rst"
    assert run_confirm(tmp_path, offsets, "--report", str(report)) == 1
    text = report.read_text()
    assert "- tt_hot: \\|mean\\| + 3 x upper sigma" in text
    assert all(line[index - 1] == "\\" for line in text.splitlines() for index, character in enumerate(line)
               if character == "|")


def test_the_command_fails_on_a_garbled_sample_file(tmp_path, capsys):
    write(tmp_path / "samples.csv", "corner,sample,offset_mv\ntt,0,nan\n")
    assert cli.main(["confirm", "--from", str(tmp_path / "samples.csv"), "--corners", "tt"]) == 1
    assert capsys.readouterr().out.startswith("confirm: FAIL:")


def run_folder(folder, ends, where="pc=1.0, 3sigma of 30 samples"):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit,netlist", 'offset_pc07,"tt pc=0.7, 3sigma of 20 samples",-45.0,mV,layout']
    for corner, pair in ends.items():
        lines += [f'offset,"{corner} {where}",{value},mV,layout' for value in pair]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return folder


def test_the_offset_row_figure_is_the_larger_end_of_its_band_in_either_order(tmp_path):
    ends = {"tt": (-23.9, 22.1), "ff_hot": (20.5, -26.5), "ss_hot": (-20.0, 25.0), "ss_cold": (25.0, -20.0)}
    figures = confirm.offset_row(run_folder(tmp_path, ends), list(ends))
    assert figures == {"tt": 23.9, "ff_hot": 26.5, "ss_hot": 25.0, "ss_cold": 25.0}


def test_an_offset_row_just_past_30_mv_fails_the_command(tmp_path, capsys):
    offsets = {name: list(shaped(0.5, 6.5, seed=index)) for index, name in enumerate(NAMES)}
    ends = {name: (-29.99, 28.0) for name in NAMES}
    ends["ss_hot"] = (-28.0, 30.01)
    run = run_folder(tmp_path / "run", ends)
    assert run_confirm(tmp_path, offsets, "--offset-run", str(run)) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "confirm: FAIL: ss_hot: offset row 30.01 mV, over 30 mV"


@pytest.mark.parametrize("ends, where, words", [
    ({"tt": (-20.0,)}, "pc=1.0, 3sigma of 30 samples", "1 band ends at tt"),
    ({"ss_hot": (-20.0, 20.0)}, "pc=1.0, 3sigma of 30 samples", "no figure at tt"),
    ({"tt": ("lots", 20.0)}, "pc=1.0, 3sigma of 30 samples", "cannot read"),
    ({"tt": (-20.0, 20.0)}, "pc=1.0", "not a 3 sigma band"),
])
def test_a_garbled_offset_row_fails(tmp_path, ends, where, words):
    with pytest.raises(confirm.ConfirmError, match=words):
        confirm.offset_row(run_folder(tmp_path, ends, where), ["tt"])


def test_a_missing_offset_row_fails(tmp_path):
    with pytest.raises(confirm.ConfirmError, match="run signoff first"):
        confirm.offset_row(tmp_path, ["tt"])


def test_the_verdict_takes_the_offset_row_just_past_30_mv_and_a_probability_just_past_the_bound():
    passing = confirm.figures("tt", shaped(0.5, 6.5), 30.0, 30)
    assert confirm.verdict({"tt": 29.99}, [passing], 30.0) == []
    assert confirm.verdict({"tt": 30.01}, [passing], 30.0) == ["tt: offset row 30.01 mV, over 30 mV"]
    edge = optimize.brentq(lambda sigma: confirm.failure_probability(0.5, sigma, 30, 30.0) - 0.15, 6.0, 12.0)
    past = confirm.figures("tt", shaped(0.5, edge * 1.002), 30.0, 30)
    assert confirm.verdict({"tt": 29.99}, [past], 30.0)[0].startswith("tt: probability")


def test_the_offset_row_must_be_of_the_netlist_simulated(tmp_path):
    (tmp_path / "run" / "netlists").mkdir(parents=True)
    (tmp_path / "run" / "netlists" / "ltsa.spice").write_text(".subckt ltsa a b\n.ends\n")
    (tmp_path / "same.spice").write_text(".subckt ltsa a b\n.ends\n")
    (tmp_path / "other.spice").write_text(".subckt ltsa a b c\n.ends\n")
    confirm.same_netlist(tmp_path / "run", tmp_path / "same.spice", "ltsa")
    with pytest.raises(confirm.ConfirmError, match="offset row is of another netlist"):
        confirm.same_netlist(tmp_path / "run", tmp_path / "other.spice", "ltsa")
    with pytest.raises(confirm.ConfirmError, match="holds no netlist"):
        confirm.same_netlist(tmp_path, tmp_path / "same.spice", "ltsa")


def test_a_deck_of_no_copies_fails(tmp_path):
    with pytest.raises(confirm.ConfirmError, match="at least one copy"):
        confirm.simulate(None, None, ["tt"], 10, 1, 1, tmp_path, copies=0)
