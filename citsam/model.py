import math
from dataclasses import dataclass

import numpy as np


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Coefficients:
    a: float
    b: float
    c: float


def values(name, data, count=None):
    array = np.asarray(data, dtype=float)
    if array.ndim != 1 or array.size < 3:
        raise ModelError(f"{name} needs at least three samples")
    if count is not None and array.size != count:
        raise ModelError(f"{name} holds {array.size} samples where {count} belong")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} holds a value that is not a finite number")
    return array


def predict(coefficients, dvtn, dvtp):
    dvtn = values("Diff(Vtn)", dvtn)
    dvtp = values("Diff(Vtp)", dvtp, dvtn.size)
    return coefficients.a * dvtn + coefficients.b * dvtp + coefficients.c


def sigma(data):
    return float(np.std(values("the sample", data), ddof=1))


def explained_sigma(simulated, predicted):
    simulated = values("the simulated offset", simulated)
    predicted = values("the predicted offset", predicted, simulated.size)
    residual = np.var(simulated - predicted, ddof=1)
    return math.sqrt(max(0.0, float(np.var(simulated, ddof=1) - residual)))


def error_pct(value, reference):
    if reference <= 0:
        raise ModelError("the simulated offset has no spread, so no error against it can be formed")
    return (value / reference - 1) * 100


def sigma_ratio_err_pct(simulated, predicted):
    values("the predicted offset", predicted, np.asarray(simulated).size)
    return error_pct(sigma(predicted), sigma(simulated))


def sigma_err_pct(simulated, predicted):
    return error_pct(explained_sigma(simulated, predicted), sigma(simulated))


def predicted_sigma(coefficients, sigma_dvtn, sigma_dvtp):
    return math.hypot(coefficients.a * sigma_dvtn, coefficients.b * sigma_dvtp)


def row_failure_probability(mean, sigma, samples=30, limit=0.030, draws=100_000, seed=1):
    """How often |mean| + 3 s of a fixed draw of samples from N(mean, sigma) exceeds the limit."""
    if sigma <= 0 or samples < 2 or draws < 1 or limit <= 0:
        raise ModelError("the sigma, the limit and the counts of samples and draws must be positive")
    generator = np.random.default_rng(seed)
    offsets = generator.normal(mean, sigma, size=(draws, samples))
    figure = np.abs(offsets.mean(axis=1)) + 3 * offsets.std(axis=1, ddof=1)
    return float(np.mean(figure > limit))
