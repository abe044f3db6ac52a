import numpy as np
import pytest

from citsam import model, pair_fit, topology

PAIRS = topology.CLSA.pairs


def draw(seed=1, count=200, third=0.8):
    generator = np.random.default_rng(seed)
    columns = {pair.name: generator.normal(0, 0.008, count) for pair in PAIRS}
    offset = 0.6 * columns["latch"] + 0.3 * columns["load"] + third * columns["input"] + 0.002
    return columns, offset


def test_a_known_linear_case_gives_its_coefficients():
    columns, offset = draw()
    result = pair_fit.fit(PAIRS, columns, offset, 1.0)
    assert result.coefficients["latch"] == pytest.approx(0.6, abs=1e-9)
    assert result.coefficients["load"] == pytest.approx(0.3, abs=1e-9)
    assert result.coefficients["input"] == pytest.approx(0.8, abs=1e-9)
    assert result.c == pytest.approx(0.002, abs=1e-12)
    assert result.rms_error == pytest.approx(0, abs=1e-12)
    assert result.sigma_predicted == pytest.approx(result.sigma_simulated)
    assert result.correlations["input"] > result.correlations["latch"] > result.correlations["load"]


def test_a_third_term_of_zero_is_fitted_as_zero():
    columns, offset = draw(third=0.0)
    result = pair_fit.fit(PAIRS, columns, offset)
    assert result.coefficients["input"] == pytest.approx(0, abs=1e-9)
    assert abs(result.correlations["input"]) < 0.2


def test_the_two_pairs_of_the_ltsa_give_the_fit_of_a_and_b():
    from citsam import fit

    columns, offset = draw(third=0.0)
    two = pair_fit.fit(topology.LTSA.pairs, {"input": columns["latch"], "load": columns["load"]}, offset)
    reference = fit.fit(columns["latch"], columns["load"], offset)
    assert two.coefficients["input"] == pytest.approx(reference.a)
    assert two.coefficients["load"] == pytest.approx(reference.b)
    assert two.c == pytest.approx(reference.c)


def test_a_pair_whose_column_is_constant_fails():
    columns, offset = draw()
    columns["load"] = np.full(offset.size, 0.001)
    with pytest.raises(model.ModelError, match="Diff\\(Vtp\\) of the load pair has no spread"):
        pair_fit.fit(PAIRS, columns, offset)


def test_a_missing_pair_and_dependent_columns_fail():
    columns, offset = draw()
    del columns["input"]
    with pytest.raises(model.ModelError, match="no samples of Diff\\(Vti\\) for the input pair"):
        pair_fit.fit(PAIRS, columns, offset)
    columns, offset = draw()
    columns["input"] = 2 * columns["latch"]
    with pytest.raises(model.ModelError, match="not independent"):
        pair_fit.fit(PAIRS, columns, offset)


def test_the_samples_file_gives_each_pair_its_column(tmp_path):
    path = tmp_path / "samples.csv"
    lines = ["corner,level,sample,dvtn_mv,dvtp_mv,dvti_mv,offset_mv"]
    lines += [f"tt,0.7,{k},{k},{-k},{2 * k},{k + 1}" for k in range(5)]
    path.write_text("\n".join(lines) + "\n")
    found = pair_fit.read_samples(path, PAIRS)
    columns, offset = found[("tt", 0.7)]
    assert columns["input"] == pytest.approx([0.0, 0.002, 0.004, 0.006, 0.008])
    assert offset == pytest.approx([0.001, 0.002, 0.003, 0.004, 0.005])


def test_a_samples_file_missing_a_pair_column_or_garbled_fails(tmp_path):
    path = tmp_path / "samples.csv"
    path.write_text("corner,level,sample,dvtn_mv,dvtp_mv,offset_mv\ntt,0.7,0,1,2,3\n")
    with pytest.raises(model.ModelError, match="no column dvti_mv"):
        pair_fit.read_samples(path, PAIRS)
    path.write_text("corner,level,sample,dvtn_mv,dvtp_mv,dvti_mv,offset_mv\ntt,0.7,0,1,two,3,4\n")
    with pytest.raises(model.ModelError, match="samples.csv:2: a value is not a number"):
        pair_fit.read_samples(path, PAIRS)
    path.write_text("corner,level,sample,dvtn_mv,dvtp_mv,dvti_mv,offset_mv\n")
    with pytest.raises(model.ModelError, match="no samples"):
        pair_fit.read_samples(path, PAIRS)
    with pytest.raises(model.ModelError, match="cannot read"):
        pair_fit.read_samples(tmp_path / "none.csv", PAIRS)
