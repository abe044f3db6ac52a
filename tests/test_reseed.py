import numpy as np
import pytest

from citsam import reseed

NAMES = ("tt", "ss_hot")
LEVELS = (0.7, 0.8, 0.9, 1.0)


def interval(value, half=0.01):
    return reseed.Interval(value, value - half, value + half)


def steps(b07, b08, b09, b10, half=0.01):
    return {0.7: interval(b07, half), 0.8: interval(b08, half), 0.9: interval(b09, half), 1.0: interval(b10, half)}


def test_b_that_grows_at_every_step_holds():
    assert reseed.growth(steps(0.43, 0.09, 0.01, 0.0)) == []


@pytest.mark.parametrize("b08, holds", [(0.0699, True), (0.0701, False)])
def test_b_at_08_just_inside_and_past_the_interval_of_07(b08, holds):
    # b at 0.7 runs from 0.08 to 0.10; b at 0.8 ends 0.01 above its value
    assert (reseed.growth(steps(0.09, b08, 0.0, 0.0, half=0.01)) == []) is holds


@pytest.mark.parametrize("b09, holds", [(0.0699, True), (0.0701, False)])
def test_b_at_09_just_inside_and_past_the_interval_of_08(b09, holds):
    found = reseed.growth(steps(0.3, 0.09, b09, b09, half=0.01))
    assert (found == []) is holds
    if not holds:
        assert found == ["b at 0.8 VDD (0.080 to 0.100) is not wholly above b at 0.9 VDD (0.060 to 0.080)"]


def test_b_flat_at_09_and_10_holds():
    assert reseed.growth(steps(0.43, 0.09, 0.01, 0.01)) == []


@pytest.mark.parametrize("b10, holds", [(0.0299, True), (0.0301, False)])
def test_b_at_10_just_inside_and_past_above_09(b10, holds):
    found = reseed.growth(steps(0.43, 0.09, 0.01, b10))
    assert (found == []) is holds
    if not holds:
        assert found[0].startswith("b at 1 VDD (0.020 to 0.040) lies wholly above b at 0.9 VDD")


def test_b_falling_from_07_to_08_fails_whichever_way_the_values_lie():
    assert len(reseed.growth(steps(0.05, 0.3, 0.0, 0.0))) == 1
    assert len(reseed.growth(steps(0.3, 0.05, 0.2, 0.2))) == 1


def test_a_missing_level_fails():
    b = steps(0.43, 0.09, 0.01, 0.0)
    del b[0.9]
    with pytest.raises(reseed.ReseedError, match="0.7, 0.8, 0.9 and 1.0"):
        reseed.growth(b)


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


def test_a_missing_samples_file_fails(tmp_path):
    with pytest.raises(reseed.ReseedError, match="cannot read the samples"):
        reseed.read_samples(tmp_path / "missing.csv", NAMES, LEVELS, 6)


@pytest.mark.parametrize("change, message", [((0, "corner,level,sample,dvtn,dvtp,offset"), "not a samples file"),
                                             ((3, "tt,0.7,2,0.5,x,0.1"), "cannot read"),
                                             ((3, "tt,0.7,2,0.5"), "4 fields"),
                                             ((3, "tt,0.7,2,0.5,nan,0.1"), "not finite")])
def test_a_garbled_samples_file_fails(tmp_path, change, message):
    with pytest.raises(reseed.ReseedError, match=message):
        reseed.read_samples(samples_file(tmp_path / "s.csv", change=change), NAMES, LEVELS, 6)


def test_a_samples_file_short_of_a_level_or_a_sample_fails(tmp_path):
    with pytest.raises(reseed.ReseedError, match="no samples at ss_hot, 0.8 VDD"):
        reseed.read_samples(samples_file(tmp_path / "s.csv", drop="ss_hot,0.8,"), NAMES, LEVELS, 6)
    with pytest.raises(reseed.ReseedError, match="6 samples at tt, 0.7 VDD where 7 belong"):
        reseed.read_samples(samples_file(tmp_path / "s.csv"), NAMES, LEVELS, 7)


def test_the_first_set_must_repeat_the_fit_report():
    columns = draw()
    fitted = reseed.bootstrap(*columns)
    row = {"Corner": "tt", "Vpc (VDD)": 0.7, "a": round(fitted[0].value, 3), "b": round(fitted[1].value, 3),
           "c (mV)": round(fitted[2].value * 1e3, 2)}
    reseed.same_as_report({"tt": {0.7: columns}}, [row])
    with pytest.raises(reseed.ReseedError, match="b at tt, 0.7 VDD"):
        reseed.same_as_report({"tt": {0.7: columns}}, [{**row, "b": row["b"] + 0.002}])
