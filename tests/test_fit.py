import math

import numpy as np
import pytest

from citsam import fit, model


def population(count, a, b, c, noise, seed):
    generator = np.random.default_rng(seed)
    dvtn = generator.normal(0, 7e-3, count)
    dvtp = generator.normal(0, 16e-3, count)
    offset = a * dvtn + b * dvtp + c + generator.normal(0, noise, count)
    return dvtn, dvtp, offset


def test_fit_recovers_known_coefficients():
    dvtn, dvtp, offset = population(400, 0.95, 0.42, -0.8e-3, 0, seed=3)
    result = fit.fit(dvtn, dvtp, offset, 0.7)
    assert result.a == pytest.approx(0.95, abs=1e-9)
    assert result.b == pytest.approx(0.42, abs=1e-9)
    assert result.c == pytest.approx(-0.8e-3, abs=1e-12)
    assert result.rms_error == pytest.approx(0, abs=1e-12)
    assert result.count == 400 and result.level == 0.7


def test_fit_recovers_a_negative_b():
    dvtn, dvtp, offset = population(400, 0.6, -0.3, 2e-3, 0.2e-3, seed=4)
    result = fit.fit(dvtn, dvtp, offset)
    assert result.a == pytest.approx(0.6, abs=0.01)
    assert result.b == pytest.approx(-0.3, abs=0.01)
    assert result.cc_p < 0 < result.cc_n


def test_in_sample_sigma_ratio_is_the_root_of_r_squared_less_one():
    dvtn, dvtp, offset = population(120, 0.9, 0.4, 0.5e-3, 2e-3, seed=5)
    result = fit.fit(dvtn, dvtp, offset)
    predicted = model.predict(result.coefficients, dvtn, dvtp)
    residual = offset - predicted
    r_squared = 1 - np.sum(residual ** 2) / np.sum((offset - offset.mean()) ** 2)
    ratio = model.sigma_ratio_err_pct(offset, predicted)
    assert ratio == pytest.approx((math.sqrt(r_squared) - 1) * 100, abs=1e-9)
    assert model.sigma_err_pct(offset, predicted) == pytest.approx(ratio, abs=1e-9)
    assert ratio < -1


def uncorrelated(dvtn, dvtp):
    centred = dvtn - dvtn.mean()
    dvtp = dvtp - dvtp.mean()
    return dvtp - centred * (centred @ dvtp) / (centred @ centred)


def test_a_flipped_b_fails_sigma_model_and_passes_sigma_ratio():
    # the training terms are made uncorrelated in the sample, as they are in the population, because
    # a sample correlation of 0.1 between them already moves sigma_ratio by several percent under a flip
    dvtn, dvtp, _ = population(100, 0, 0, 0, 0, seed=6)
    dvtp = uncorrelated(dvtn, dvtp)
    offset = 0.65 * dvtn + 0.43 * dvtp - 0.7e-3 + np.random.default_rng(12).normal(0, 1.5e-3, 100)
    fresh_n, fresh_p, fresh_offset = population(50, 0.65, 0.43, -0.7e-3, 1.5e-3, seed=7)
    right = fit.fit(dvtn, dvtp, offset).coefficients
    flipped = model.Coefficients(right.a, -right.b, right.c)

    assert abs(model.sigma_err_pct(fresh_offset, model.predict(right, fresh_n, fresh_p))) < 10
    assert model.sigma_err_pct(fresh_offset, model.predict(flipped, fresh_n, fresh_p)) < -50
    on_training = [model.sigma_ratio_err_pct(offset, model.predict(coefficients, dvtn, dvtp))
                   for coefficients in (right, flipped)]
    assert on_training[0] == pytest.approx(on_training[1], abs=1e-9)
    assert abs(on_training[0]) < 10


def test_explained_sigma_is_zero_when_the_residual_exceeds_the_spread():
    simulated = np.array([1.0, -1.0, 1.0, -1.0])
    assert model.explained_sigma(simulated, -3 * simulated) == 0.0
    assert model.sigma_err_pct(simulated, -3 * simulated) == -100.0


def test_sigma_errors_in_both_directions():
    simulated = np.array([1.0, -1.0, 2.0, -2.0])
    assert model.sigma_ratio_err_pct(simulated, 1.1 * simulated) == pytest.approx(10.0)
    assert model.sigma_ratio_err_pct(simulated, 0.9 * simulated) == pytest.approx(-10.0)
    assert model.sigma_ratio_err_pct(1.1 * simulated, simulated) == pytest.approx((1 / 1.1 - 1) * 100)


def test_predicted_sigma_adds_both_terms_in_quadrature():
    coefficients = model.Coefficients(1.0, 0.5, 0.0)
    assert model.predicted_sigma(coefficients, 3e-3, 8e-3) == pytest.approx(5e-3)


@pytest.mark.parametrize("column", ["dvtn", "dvtp", "offset"])
def test_a_nan_in_any_column_fails(column):
    data = dict(zip(("dvtn", "dvtp", "offset"), population(20, 1, 0.1, 0, 1e-3, seed=8)))
    data[column][5] = np.nan
    with pytest.raises(model.ModelError, match="not a finite number"):
        fit.fit(data["dvtn"], data["dvtp"], data["offset"])


def test_columns_of_unequal_length_fail():
    dvtn, dvtp, offset = population(20, 1, 0.1, 0, 1e-3, seed=9)
    with pytest.raises(model.ModelError, match="holds 19 samples where 20 belong"):
        fit.fit(dvtn, dvtp[:19], offset)


def test_too_few_samples_fail():
    dvtn, dvtp, offset = population(3, 1, 0.1, 0, 1e-3, seed=10)
    with pytest.raises(model.ModelError, match="at least four samples"):
        fit.fit(dvtn, dvtp, offset)


def test_a_term_without_spread_fails():
    dvtn, dvtp, offset = population(20, 1, 0.1, 0, 1e-3, seed=11)
    with pytest.raises(model.ModelError):
        fit.fit(dvtn, np.zeros(20), offset)


def test_an_offset_without_spread_fails_the_error():
    with pytest.raises(model.ModelError, match="no spread"):
        model.sigma_err_pct(np.ones(5), np.ones(5))


def test_the_offset_row_failure_probability_against_the_plan():
    # The review gives 0.29 for a true sigma of 9 mV and 0.09 for 7.6 mV with a 3 mV mean. The plan puts
    # 7.0 mV with a 2 mV mean below 0.01, and this draw gives 0.011.
    assert model.row_failure_probability(0.0, 0.009) == pytest.approx(0.29, abs=0.01)
    assert model.row_failure_probability(0.003, 0.0076) == pytest.approx(0.09, abs=0.01)
    assert model.row_failure_probability(0.002, 0.007) == pytest.approx(0.011, abs=0.002)
    assert model.row_failure_probability(-0.002, 0.007) == pytest.approx(model.row_failure_probability(0.002, 0.007), abs=0.002)


def test_the_offset_row_failure_probability_steps_with_the_limit():
    tight = model.row_failure_probability(0.0, 0.0075, limit=0.0225)
    loose = model.row_failure_probability(0.0, 0.0075, limit=0.0235)
    assert tight > 0.55 > 0.5 > loose


@pytest.mark.parametrize("arguments", [(0.0, 0.0), (0.0, -0.007), (0.0, 0.007, 1)])
def test_the_offset_row_failure_probability_refuses_bad_inputs(arguments):
    with pytest.raises(model.ModelError):
        model.row_failure_probability(*arguments)
