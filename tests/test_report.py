from types import SimpleNamespace

import pytest

from citsam import compare, fit, fit_report, spice


def fits(*pairs):
    return {level: SimpleNamespace(a=a, b=b) for level, (a, b) in zip((1.0, 0.9, 0.8, 0.7), pairs)}


def run_of(corners):
    return SimpleNamespace(results={corner: (None, table) for corner, table in corners.items()})


def test_b_growing_at_every_step_is_reported_as_steady():
    lines = fit_report.growth_lines(run_of({"tt": fits((1, 0.0), (1, 0.01), (1, 0.1), (1, 0.4))}))
    assert lines == ["b grows at every step as Vpc falls at tt."]


def test_b_falling_at_one_step_is_named():
    lines = fit_report.growth_lines(run_of({
        "tt": fits((1, 0.0), (1, 0.01), (1, 0.1), (1, 0.4)),
        "ff_cold": fits((1, -0.004), (1, -0.005), (1, 0.04), (1, 0.34)),
    }))
    assert lines == ["b grows at every step as Vpc falls at tt. b does not grow at ff_cold from 1 to 0.9 VDD "
                     "(b -0.004 then -0.005)."]


def checks(differences):
    table = fits((0.98, 0.0), (0.97, 0.01), (0.9, 0.09), (0.65, 0.43))
    return {"fits": table, "slopes": dict(zip(table, differences))}


def test_the_worst_agreement_is_taken_in_either_order():
    first = fit_report.slope_lines(checks([(0.98, 0.0), (0.97, 0.0), (0.9, 0.09), (0.65 * 1.08, 0.43 * 0.95)]))[0]
    second = fit_report.slope_lines(checks([(0.98 * 1.08, 0.0), (0.97, 0.0), (0.9, 0.09 * 0.95), (0.65, 0.43)]))[0]
    assert "agree within 8.0 % at every level" in first and "agree within 8.0 % at every level" in second
    assert "(0.8, 0.7 VDD), b agrees within 5.0 % with the same sign" in first
    assert "b agrees within 5.0 % with the same sign" in second


def test_a_difference_of_the_other_sign_is_named():
    line = fit_report.slope_lines(checks([(0.98, 0.0), (0.97, 0.0), (0.9, -0.09), (0.65, 0.43)]))[0]
    assert "a sign that differs at some level" in line


def offset_run(folder, name, text):
    (folder / name).mkdir(parents=True)
    (folder / name / "run.log").write_text(text)


def test_the_offset_row_is_read_for_its_corner_and_level_only(tmp_path):
    offset_run(tmp_path, "tt_pc_1.0_sample_1", "offset_mv = 1.5\n")
    offset_run(tmp_path, "tt_pc_1.0_sample_2", "offset_mv = -2.25\n")
    offset_run(tmp_path, "tt_pc_0.7_sample_1", "offset_mv = 9\n")
    offset_run(tmp_path, "tt_hot_pc_1.0_sample_1", "offset_mv = 8\n")
    assert fit.offset_row(tmp_path, "tt", 1.0) == {1: pytest.approx(1.5e-3), 2: pytest.approx(-2.25e-3)}
    assert fit.offset_row(tmp_path / "absent", "tt", 1.0) == {}


def test_an_offset_run_without_its_figure_fails(tmp_path):
    offset_run(tmp_path, "tt_pc_1.0_sample_1", "offset: FAIL: both ends of the 150 mV bracket decide the same way\n")
    with pytest.raises(spice.SpiceError, match="printed no offset_mv"):
        fit.offset_row(tmp_path, "tt", 1.0)


def test_the_sampling_scatter_of_a_sigma():
    run = SimpleNamespace(arguments=SimpleNamespace(samples=401))
    line = compare.scatter_lines(run)[0]
    assert "a sigma scatters by about 3.5 %" in line and "by about 5.0 %" in line


def clsa_run(tmp_path):
    import numpy as np

    from citsam import montecarlo, pair_fit, topology

    generator = np.random.default_rng(3)
    samples = montecarlo.Samples((1.0,), terms=("dvtn", "dvtp", "dvti"))
    for name in samples.terms:
        getattr(samples, name)[1.0] = generator.normal(0, 0.01, 20)
    samples.offset[1.0] = 1.3 * samples.dvtn[1.0] + 0.1 * samples.dvtp[1.0] + 0.9 * samples.dvti[1.0]
    samples.bracket[1.0] = np.full(20, 0.15)
    pairs = topology.CLSA.pairs
    fits = {1.0: pair_fit.fit(pairs, samples.differences(pairs, 1.0), samples.offset[1.0], 1.0)}
    return fit_report.FitRun(SimpleNamespace(), SimpleNamespace(name="clsa"), 25, {"tt": (samples, fits)}, 1.0,
                             ["citsam"], None, pairs)


def test_a_clsa_fit_has_a_coefficient_and_a_correlation_for_every_pair(tmp_path):
    run = clsa_run(tmp_path)
    table = fit_report.fit_table(run)
    assert table[0].split()[3:11] == ["a", "b", "d", "c", "(mV)", "cc_n", "cc_p", "cc_i"]
    assert table[1].split()[2:5] == ["1.300", "0.100", "0.900"]
    fit_report.write_samples(run, tmp_path / "samples.csv")
    lines = (tmp_path / "samples.csv").read_text().splitlines()
    assert lines[0] == "corner,level,sample,dvtn_mv,dvtp_mv,dvti_mv,offset_mv" and len(lines) == 21


def test_a_clsa_slope_check_judges_every_pair():
    from citsam import topology

    pairs = topology.CLSA.pairs
    fitted = SimpleNamespace(coefficients={"latch": 1.3, "load": 0.01, "input": 0.9})
    line = fit_report.slope_lines({"fits": {1.0: fitted}, "slopes": {1.0: (1.3 * 1.04, 0.5, 0.9 * 0.98)}}, pairs)[0]
    assert "a and the difference agree within 4.0 % with the same sign" in line
    assert "The fitted b is below 0.05 at every level" in line
    assert "d and the difference agree within 2.0 % with the same sign" in line


def share_run(coefficients):
    import numpy as np

    from citsam import montecarlo, topology

    pairs = topology.CLSA.pairs
    levels = tuple(coefficients)
    samples = montecarlo.Samples(levels, terms=("dvtn", "dvtp", "dvti"))
    spread = np.array([-1.0, 0.0, 1.0]) * 0.01
    for level in levels:
        for name in samples.terms:
            getattr(samples, name)[level] = spread
    fits = {level: SimpleNamespace(coefficients=dict(zip(("latch", "load", "input"), values)))
            for level, values in coefficients.items()}
    return SimpleNamespace(results={"tt": (samples, fits)}, pairs=pairs)


def test_shares_that_move_one_way_are_stated_as_steady():
    from citsam import fit_report_pairs

    run = share_run({1.0: (1.3, 0.0, 0.9), 0.9: (0.9, 0.0, 0.9), 0.8: (0.4, 0.0, 0.95), 0.7: (0.2, 0.001, 1.0)})
    shares = fit_report_pairs.share_table(run)
    assert shares["tt"][1.0]["latch"] == pytest.approx(1.3 ** 2 / (1.3 ** 2 + 0.9 ** 2))
    lines = fit_report_pairs.trend_lines(shares, run.pairs)
    assert lines[0].startswith("As Vpc falls, the share of the latch pair (a, N1/N2) falls at every step at tt.")
    assert lines[2].startswith("As Vpc falls, the share of the input pair (d, N3/N4) rises at every step at tt.")
    assert "stays below 1 % at every corner and level" in lines[1]


def test_a_share_that_turns_is_named_with_its_step():
    from citsam import fit_report_pairs

    run = share_run({1.0: (1.3, 0.0, 0.9), 0.9: (1.4, 0.0, 0.9), 0.8: (0.4, 0.0, 0.95), 0.7: (0.2, 0.0, 1.0)})
    line = fit_report_pairs.trend_lines(fit_report_pairs.share_table(run), run.pairs)[0]
    assert "moves both ways at every corner" in line
    assert "at tt it rises from 1 to 0.9 VDD" in line and "falls from 0.9 to 0.8 VDD" in line


@pytest.mark.parametrize("order", [("latch", "input"), ("input", "latch")])
def test_the_largest_share_is_taken_in_either_order(order):
    from citsam import fit_report_pairs

    values = {order[0]: 1.0, order[1]: 1.01, "load": 0.0}
    run = share_run({1.0: (values["latch"], values["load"], values["input"])})
    rows = fit_report_pairs.share_rows(fit_report_pairs.share_table(run), run.pairs)
    assert rows[1][-1] == order[1]


def test_a_model_without_variance_has_no_shares():
    from citsam import fit_report_pairs, model

    run = share_run({1.0: (0.0, 0.0, 0.0)})
    with pytest.raises(model.ModelError, match="no variance"):
        fit_report_pairs.share_table(run)


def test_the_largest_share_is_named_by_level():
    from citsam import fit_report_pairs

    run = share_run({1.0: (1.3, 0.0, 0.9), 0.9: (0.9, 0.0, 0.95), 0.8: (0.4, 0.0, 0.95), 0.7: (0.2, 0.0, 1.0)})
    lines = fit_report_pairs.share_lines(run)
    assert "At tt the largest share is the latch pair's at 1 VDD, and the input pair's at 0.9, 0.8 and 0.7 VDD." in lines
