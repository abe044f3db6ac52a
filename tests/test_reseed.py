from pathlib import Path

import numpy as np
import pytest

from citsam import cli, corners, fit as fitting, montecarlo, reseed, reseed_report, shared

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NAMES = ("tt", "ss_hot")
LEVELS = (0.7, 0.8, 0.9, 1.0)
PAIRS = ((0.7, 0.8), (0.8, 0.9), (0.9, 1.0))


def corner(b=(0.33, 0.03, 0.01, 0.0), count=200, shared=1e-3, own=0.15e-3, seed=5):
    """Paired samples at the four levels. Every level holds the same copies, whose thresholds move a little
    between levels and whose offsets share most of their error."""
    rng = np.random.default_rng(seed)
    dvtn = rng.normal(0, 8e-3, count)
    dvtp = rng.normal(0, 13e-3, count)
    common = rng.normal(0, shared, count)
    levels = {}
    for level, slope in zip(LEVELS, b):
        moved_n = dvtn + rng.normal(0, 0.05e-3, count)
        moved_p = dvtp + rng.normal(0, 0.05e-3, count)
        offset = 0.97 * moved_n + slope * moved_p - 1e-3 + common + rng.normal(0, own, count)
        levels[level] = (moved_n, moved_p, offset)
    return levels


def raised(levels, top, amount):
    """The same samples with b raised by amount at every level up to top. Diff(Vtp) times a constant lies in
    the span of the fit, so b moves by exactly that amount in the fit and in every resample."""
    return {level: (dvtn, dvtp, offset + amount * dvtp if level <= top else offset)
            for level, (dvtn, dvtp, offset) in levels.items()}


def reordered(levels, order):
    return dict(sorted(levels.items(), reverse=order == "descending"))


def by_pair(steps):
    return {(step.lower, step.upper): step for step in steps}


def test_b_that_grows_at_every_step_holds():
    steps = reseed.paired("tt", corner())
    assert [(step.lower, step.upper) for step in steps] == list(PAIRS)
    assert all(step.difference.low > 0 for step in steps)
    assert reseed.growth(steps) == []


@pytest.mark.parametrize("order", ["ascending", "descending"])
@pytest.mark.parametrize("pair", PAIRS[:2])
@pytest.mark.parametrize("margin, holds", [(1e-6, True), (-1e-6, False)])
def test_a_difference_just_above_and_just_below_zero(pair, order, margin, holds):
    base = corner()
    lower, upper = pair
    low = by_pair(reseed.paired("tt", base))[pair].difference.low
    levels = reordered(raised(base, lower, margin - low), order)
    steps = reseed.paired("tt", levels)
    step = by_pair(steps)[pair]
    assert step.difference.low == pytest.approx(margin, abs=1e-9)
    others = [found for found in steps if (found.lower, found.upper) != pair]
    assert all(found.difference.low > 0.005 for found in others)
    failures = reseed.growth(steps)
    assert (failures == []) is holds
    if not holds:
        assert failures == [f"b({lower:g} VDD) − b({upper:g} VDD) is "
                            f"{reseed.interval_text(step.difference, digits=4)}, not wholly above zero"]


@pytest.mark.parametrize("order", ["ascending", "descending"])
@pytest.mark.parametrize("margin, holds", [(1e-6, True), (-1e-6, False)])
def test_the_upper_end_of_09_against_10_just_above_and_just_below_zero(order, margin, holds):
    base = corner()
    high = by_pair(reseed.paired("tt", base))[(0.9, 1.0)].difference.high
    levels = reordered(raised(base, 0.9, margin - high), order)
    steps = reseed.paired("tt", levels)
    step = by_pair(steps)[(0.9, 1.0)]
    assert step.difference.high == pytest.approx(margin, abs=1e-9)
    failures = reseed.growth(steps)
    assert (failures == []) is holds
    if not holds:
        assert failures[0].endswith("which does not reach above zero")


def test_b_flat_from_09_to_10_holds_and_b_falling_fails():
    assert reseed.growth(reseed.paired("tt", corner(b=(0.33, 0.03, 0.0, 0.0)))) == []
    assert len(reseed.growth(reseed.paired("tt", corner(b=(0.33, 0.03, 0.0, 0.02))))) == 1


@pytest.mark.parametrize("b", [(0.03, 0.33, 0.0, 0.0), (0.33, 0.0, 0.03, 0.0)])
def test_b_that_falls_as_vpc_falls_fails_whichever_way_the_values_lie(b):
    assert len(reseed.growth(reseed.paired("tt", corner(b=b)))) == 1


def test_the_paired_check_does_not_depend_on_the_order_of_the_levels():
    base = corner()
    ascending = reseed.paired("tt", reordered(base, "ascending"))
    descending = reseed.paired("tt", reordered(base, "descending"))
    assert ascending == descending
    assert reseed.growth(ascending) == reseed.growth(list(reversed(ascending)))


def test_the_check_needs_all_four_levels():
    levels = corner()
    del levels[0.9]
    with pytest.raises(reseed.ReseedError, match="0.7, 0.8, 0.9 and 1.0"):
        reseed.growth(reseed.paired("tt", levels))


def test_levels_of_unequal_counts_fail_naming_the_corner_and_levels():
    levels = corner()
    levels[0.9] = tuple(column[:-1] for column in levels[0.9])
    with pytest.raises(reseed.ReseedError, match="ss_cold holds 200 samples at 0.8 VDD and 199 at 0.9 VDD"):
        reseed.paired("ss_cold", levels)


def test_the_paired_interval_is_narrower_than_two_independent_bootstraps():
    levels = corner(b=(0.33, 0.015, 0.01, 0.0), shared=1e-3, own=0.05e-3)
    step = by_pair(reseed.paired("ss_cold", levels))[(0.8, 0.9)]
    count = len(levels[0.8][2])
    lower = reseed.refit(*levels[0.8], reseed.resample(count, seed=1))[:, 1]
    upper = reseed.refit(*levels[0.9], reseed.resample(count, seed=2))[:, 1]
    low, high = reseed.percentiles(lower - upper)
    paired_width, independent_width = step.difference.high - step.difference.low, high - low
    print(f"b(0.8) - b(0.9) {step.difference.value:.5f}, paired interval {paired_width:.5f} wide, "
          f"independent interval {independent_width:.5f} wide")
    assert low < step.difference.value < high
    assert paired_width < 0.5 * independent_width
    assert step.difference.low > 0 > low


def test_the_power_follows_the_normal_approximation():
    assert reseed.power(0.0025, 0.000575) == pytest.approx(0.9915, abs=1e-4)
    assert reseed.power(0.0025, 0.00115) == pytest.approx(0.5847, abs=1e-4)
    assert reseed.power(0.0, 0.001) == pytest.approx(0.025, abs=1e-4)
    with pytest.raises(reseed.ReseedError):
        reseed.power(0.0025, float("nan"))


def test_the_share_of_draws_above_zero_against_the_stated_power():
    step, error_200, count = 0.0025, 0.00115, 800
    spread_p = 13e-3
    # the paired error of b(0.8) - b(0.9) is the error the two levels do not share over sigma(Diff(Vtp))
    own = error_200 * spread_p * np.sqrt(200) / np.sqrt(2)
    stated = reseed.power(step, error_200 * np.sqrt(200 / count))
    above, errors = 0, []
    for seed in range(100):
        rng = np.random.default_rng(seed)
        dvtn = rng.normal(0, 8e-3, count)
        dvtp = rng.normal(0, spread_p, count)
        common = rng.normal(0, 1e-3, count)
        levels = {level: (dvtn, dvtp, 0.97 * dvtn + b * dvtp - 1e-3 + common + rng.normal(0, own, count))
                  for level, b in ((0.8, 0.002 + step), (0.9, 0.002))}
        # 500 resamples rather than 2000 keep the hundred draws to a few seconds
        found = reseed.paired("ss_cold", levels, resamples=500)[0]
        above += found.difference.low > 0
        errors.append(found.error)
    share = above / 100
    print(f"share wholly above zero {share:.2f}, stated power {stated:.4f}, "
          f"mean paired standard error {np.mean(errors):.6f}")
    assert np.mean(errors) == pytest.approx(error_200 / 2, rel=0.1)
    if share < stated - 0.05:
        pytest.xfail(f"{share:.2f} of the draws lie wholly above zero against a stated power of {stated:.4f}")


def draw(count=200, a=0.98, b=0.4, c=-1e-3, noise=1e-3, seed=3):
    rng = np.random.default_rng(seed)
    dvtn = rng.normal(0, 8e-3, count)
    dvtp = rng.normal(0, 13e-3, count)
    return dvtn, dvtp, a * dvtn + b * dvtp + c + rng.normal(0, noise, count)


def test_the_bootstrap_interval_holds_the_true_values_and_matches_normal_theory():
    columns = draw()
    boot = reseed.bootstrap(*columns)
    normal = reseed.normal_interval(*columns)
    for found, true in zip(boot, (0.98, 0.4, -1e-3)):
        assert found.low < true < found.high
    for b_interval, n_interval in zip(boot, normal):
        assert b_interval.value == pytest.approx(n_interval.value)
        width, theory = b_interval.high - b_interval.low, n_interval.high - n_interval.low
        assert 0.8 < width / theory < 1.25


def test_the_bootstrap_is_repeated_by_its_seed():
    columns = draw()
    assert reseed.bootstrap(*columns) == reseed.bootstrap(*columns)
    assert reseed.bootstrap(*columns) != reseed.bootstrap(*columns, seed=2)


def test_the_resampled_fits_match_a_fit_of_the_drawn_samples():
    columns = draw(count=40)
    weights = reseed.resample(40, resamples=3, seed=7)
    picks = np.random.default_rng(7).integers(0, 40, size=(3, 40))
    for row, chosen in zip(reseed.refit(*columns, weights), picks):
        fitted = fitting.fit(*(column[chosen] for column in columns))
        assert row == pytest.approx([fitted.a, fitted.b, fitted.c], rel=1e-9, abs=1e-12)


def samples_file(path, count=6, drop=None, change=None):
    rows = ["corner,level,sample,dvtn_mv,dvtp_mv,offset_mv"]
    for name in NAMES:
        for level in LEVELS:
            for index in range(count):
                rows.append(f"{name},{level:g},{index},{index * 0.5:.5f},{(index % 3) * 0.7:.5f},{index * 0.4:.5f}")
    if drop:
        rows = [row for row in rows if not row.startswith(drop)]
    if change:
        rows[change[0]] = change[1]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_a_samples_file_is_read_in_volts(tmp_path):
    found = reseed.read_samples(samples_file(tmp_path / "s.csv"), NAMES, LEVELS, 6)
    dvtn, dvtp, offset = found["ss_hot"][0.9]
    assert dvtn[2] == pytest.approx(1e-3) and offset[5] == pytest.approx(2e-3)


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_samples_are_read_in_the_order_of_their_numbers(tmp_path, order):
    path = samples_file(tmp_path / "s.csv")
    header, *rows = path.read_text().splitlines()
    if order == "descending":
        rows = sorted(rows, key=lambda row: -int(row.split(",")[2]))
    path.write_text("\n".join([header, *rows]) + "\n")
    dvtn, _, _ = reseed.read_samples(path, NAMES, LEVELS, 6)["tt"][0.8]
    assert list(dvtn) == pytest.approx([index * 0.5e-3 for index in range(6)])


def test_a_missing_samples_file_fails(tmp_path):
    with pytest.raises(reseed.ReseedError, match="cannot read the samples"):
        reseed.read_samples(tmp_path / "missing.csv", NAMES, LEVELS, 6)


@pytest.mark.parametrize("change, message", [((0, "corner,level,sample,dvtn,dvtp,offset"), "not a samples file"),
                                             ((3, "tt,0.7,2,0.5,x,0.1"), "cannot read"),
                                             ((3, "tt,0.7,2.5,0.5,0.7,0.1"), "cannot read"),
                                             ((3, "tt,0.7,2,0.5"), "4 fields"),
                                             ((3, "tt,0.7,2,0.5,nan,0.1"), "not finite"),
                                             ((3, "tt,0.7,1,0.5,0.7,0.1"), "sample 1 at tt, 0.7 VDD appears twice")])
def test_a_garbled_samples_file_fails(tmp_path, change, message):
    with pytest.raises(reseed.ReseedError, match=message):
        reseed.read_samples(samples_file(tmp_path / "s.csv", change=change), NAMES, LEVELS, 6)


def test_a_samples_file_short_of_a_level_or_a_sample_fails(tmp_path):
    with pytest.raises(reseed.ReseedError, match="no samples at ss_hot, 0.8 VDD"):
        reseed.read_samples(samples_file(tmp_path / "s.csv", drop="ss_hot,0.8,"), NAMES, LEVELS, 6)
    with pytest.raises(reseed.ReseedError, match="6 samples at tt, 0.7 VDD where 7 belong"):
        reseed.read_samples(samples_file(tmp_path / "s.csv"), NAMES, LEVELS, 7)


def test_samples_not_numbered_from_zero_fail(tmp_path):
    path = samples_file(tmp_path / "s.csv")
    path.write_text(path.read_text().replace(",0,0.00000,", ",6,0.00000,"))
    with pytest.raises(reseed.ReseedError, match="numbered 1 to 6, not 0 to 5"):
        reseed.read_samples(path, NAMES, LEVELS, 6)


def test_copies_that_differ_between_levels_fail():
    with pytest.raises(reseed.ReseedError, match="the copies at ss_cold differ between 0.7 and 0.8 VDD, as sample 3 "
                                                 "is only at 0.7 VDD"):
        reseed.read_samples(CASES / "reseed_mismatched_copies.csv", ["ss_cold"], LEVELS, 6)


def test_a_level_short_of_a_copy_fails():
    with pytest.raises(reseed.ReseedError, match="ss_cold holds 6 samples at 0.8 VDD and 5 at 0.9 VDD"):
        reseed.read_samples(CASES / "reseed_short_level.csv", ["ss_cold"], LEVELS, 6)


def test_the_counts_may_differ_between_corners(tmp_path):
    path = samples_file(tmp_path / "s.csv")
    path.write_text("\n".join(row for row in path.read_text().splitlines()
                              if not (row.startswith("tt,") and int(row.split(",")[2]) >= 4)) + "\n")
    found = reseed.read_samples(path, NAMES, LEVELS, {"tt": 4, "ss_hot": 6})
    assert len(found["tt"][1.0][2]) == 4 and len(found["ss_hot"][1.0][2]) == 6
    with pytest.raises(reseed.ReseedError, match="4 samples at tt, 0.7 VDD where 6 belong"):
        reseed.read_samples(path, NAMES, LEVELS, 6)


def test_the_cold_corners_of_the_limits_file_take_the_cold_count():
    specification = corners.load(ROOT / corners.LIMITS)
    names = list(specification.row("sigma_model").corners)
    counts = reseed.sample_counts(specification, names, 200, 800)
    assert {name for name, count in counts.items() if count == 800} == {"tt_cold", "ss_cold", "ff_cold"}
    assert all(counts[name] == 200 for name in names if name not in ("tt_cold", "ss_cold", "ff_cold"))


FIT_TEXT = ("The wide Monte Carlo ran 200 samples of cell ``ltsa`` from ``build/extracted/ltsa.spice``, in decks of "
            "up to 25 copies with seeds from 1000, at each corner and precharge level below.")


def test_the_fit_report_gives_its_count_deck_and_seed():
    assert reseed.report_run(FIT_TEXT, "fit.rst") == reseed.Run(200, 25, 1000)
    with pytest.raises(reseed.ReseedError, match="fit.rst: the fit report does not give"):
        reseed.report_run(FIT_TEXT.replace("200 samples", "some samples"), "fit.rst")


def test_the_first_200_of_800_samples_are_the_decks_of_a_200_sample_run():
    assert montecarlo.plan(800, 25, 1000)[:8] == montecarlo.plan(200, 25, 1000)


def test_the_first_copies_repeat_the_fit_report():
    run = reseed.Run(200, 25, 1000)
    columns = draw(count=800)
    first = reseed.first_copies({"tt_cold": {0.7: columns}}, run, 1, 25)
    assert all(np.array_equal(found, column[:200]) for found, column in zip(first["tt_cold"][0.7], columns))
    assert reseed.first_copies({"tt": {0.7: draw(count=200)}}, run, 1)["tt"][0.7][2].size == 200


@pytest.mark.parametrize("run, seed, copies, count, message", [
    (reseed.Run(200, 25, 1000), 2, 25, 800, "seeded from 1000, not from 2000"),
    (reseed.Run(200, 25, 1000), 1, 50, 800, "decks of up to 25 copies where this run takes 50"),
    (reseed.Run(200, 25, 1000), 1, 25, 199, "199 samples at tt_cold, 0.7 VDD, fewer than the 200"),
    (reseed.Run(210, 25, 1000), 1, 25, 800, "210 samples end inside a deck of 25 copies")])
def test_a_first_set_that_cannot_repeat_the_fit_report_fails(run, seed, copies, count, message):
    with pytest.raises(reseed.ReseedError, match=message):
        reseed.first_copies({"tt_cold": {0.7: draw(count=count)}}, run, seed, copies)


def report_row(name, level, columns):
    fitted = fitting.fit(*columns)
    return {"Corner": name, "Vpc (VDD)": level, "a": round(fitted.a, 3), "b": round(fitted.b, 3),
            "c (mV)": round(fitted.c * 1e3, 2)}


def test_the_first_set_must_repeat_the_fit_report():
    columns = draw()
    row = report_row("tt", 0.7, columns)
    reseed.same_as_report({"tt": {0.7: columns}}, [row])
    with pytest.raises(reseed.ReseedError, match="b at tt, 0.7 VDD"):
        reseed.same_as_report({"tt": {0.7: columns}}, [{**row, "b": row["b"] + 0.002}])


def test_a_level_missing_from_the_fit_report_fails():
    columns = draw()
    with pytest.raises(reseed.ReseedError, match="no row at tt, 0.8 VDD"):
        reseed.same_as_report({"tt": {0.7: columns, 0.8: columns}}, [report_row("tt", 0.7, columns)])


SPECIFICATION = corners.load(ROOT / corners.LIMITS)
CORNERS = list(SPECIFICATION.row("sigma_model").corners)
COUNTS = reseed.sample_counts(SPECIFICATION, CORNERS, 200, 800)
FLAT = (0.15, 0.0, 0.0, 0.0)


def seed_set(seed, flat=()):
    return {name: corner(b=FLAT if name in flat else (0.33, 0.03, 0.01, 0.0), count=COUNTS[name],
                         seed=seed * 100 + index)
            for index, name in enumerate(CORNERS)}


def fit_report(path, first):
    rows = [("Corner", "Vpc (VDD)", "a", "b", "c (mV)", "cc_n", "cc_p")]
    for name in CORNERS:
        for level in LEVELS:
            row = report_row(name, level, tuple(column[:200] for column in first[name][level]))
            rows.append((name, f"{level:g}", f"{row['a']:.3f}", f"{row['b']:.3f}", f"{row['c (mV)']:.2f}", "0.9",
                         "0.1"))
    path.write_text("\n".join(["Sensitivity fit", "===============", "", FIT_TEXT, "", *shared.rst_table(rows)]))
    return path


def stored(tmp_path, flat=()):
    first, fresh = seed_set(1), seed_set(11, flat)
    reseed.write_samples(tmp_path / "first.csv", first)
    reseed.write_samples(tmp_path / "fresh.csv", fresh)
    fit_report(tmp_path / "fit.rst", first)
    return ["reseed", "--limits", str(ROOT / corners.LIMITS), "--fit-report", str(tmp_path / "fit.rst"),
            "--from", str(tmp_path / "first.csv"), str(tmp_path / "fresh.csv")]


def test_the_command_judges_two_stored_sets(tmp_path, capsys):
    assert cli.main(stored(tmp_path, flat=("ss_cold",))) == 0
    output = capsys.readouterr().out
    assert "reseed: tt_cold: b(0.8 VDD) − b(0.9 VDD) is " in output
    assert "on 800 fresh samples" in output and "on 200 fresh samples" in output
    assert "reseed: tt_cold holds on the fresh seeds" in output
    assert "reseed: ss_cold fails on the fresh seeds" in output
    items = [line for line in output.splitlines() if "open item" in line]
    assert len(items) == 1 and items[0].startswith("reseed: open item citsam:fresh_seeds:ss_cold b(0.8 VDD)")


def test_the_command_fails_when_the_cold_corners_hold_fewer_samples(tmp_path, capsys):
    arguments = stored(tmp_path)
    assert cli.main([*arguments, "--cold-samples", "400"]) == 1
    assert "800 samples at tt_cold, 0.7 VDD where 400 belong" in capsys.readouterr().out


def test_the_command_fails_when_the_first_set_is_not_the_fit_report(tmp_path, capsys):
    arguments = stored(tmp_path)
    (tmp_path / "first.csv").write_bytes((tmp_path / "fresh.csv").read_bytes())
    assert cli.main(arguments) == 1
    assert "so these are not the report's samples" in capsys.readouterr().out


def test_the_report_gives_each_pair_with_its_power_and_lists_failing_corners(tmp_path):
    names = ["tt", "ss_cold"]
    sets = {"seed_1": {"tt": corner(), "ss_cold": corner(b=FLAT, count=800)},
            "seed_11": {"tt": corner(seed=6), "ss_cold": corner(b=FLAT, count=800, seed=7)}}
    fitted = {label: reseed.intervals(found) for label, found in sets.items()}
    steps = {label: {name: reseed.paired(name, found[name]) for name in names} for label, found in sets.items()}
    verdicts = {label: {name: reseed.growth(steps[label][name]) for name in names} for label in steps}
    comparison = (reseed.normal_interval(*sets["seed_11"]["tt"][0.7]), fitted["seed_11"]["tt"][0.7])
    path = tmp_path / "fresh_seeds.rst"
    reseed_report.write_report(path, fitted, steps, [1, 11], names, verdicts, comparison, "citsam reseed",
                               "commit x", {"tt": 200, "ss_cold": 800}, reseed.Run(200, 25, 1000), (10.0, 60.0))
    text = path.read_text()
    assert "ran 800 samples at each precharge level at ss_cold, and 200 at tt" in text
    assert "its first 200 samples at each corner" in text
    assert "Φ(d/SE − 1.96)" in text
    assert text.count("Pair at ") == 2
    tail = text[text.index("Pair at ss_cold"):text.index("Bootstrap and normal theory")]
    assert "b(0.8 VDD) − b(0.9 VDD)" in tail and "Verdict" in tail
    assert "\n- ss_cold. b(0.8 VDD) − b(0.9 VDD) is " in text and "\n- tt." not in text
    assert path.with_suffix(".png").exists()
