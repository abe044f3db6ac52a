import math
from dataclasses import dataclass

import numpy as np

from citsam import model


@dataclass(frozen=True)
class Fit:
    level: float
    count: int
    coefficients: model.Coefficients
    cc_n: float
    cc_p: float
    rms_error: float
    sigma_predicted: float
    sigma_simulated: float

    @property
    def a(self):
        return self.coefficients.a

    @property
    def b(self):
        return self.coefficients.b

    @property
    def c(self):
        return self.coefficients.c


def correlation(x, y):
    if np.std(x) == 0 or np.std(y) == 0:
        raise model.ModelError("a term of the fit has no spread, so its correlation is not defined")
    return float(np.corrcoef(x, y)[0, 1])


def fit(dvtn, dvtp, offset, level=math.nan):
    offset = model.values("the offset", offset)
    dvtn = model.values("Diff(Vtn)", dvtn, offset.size)
    dvtp = model.values("Diff(Vtp)", dvtp, offset.size)
    if offset.size < 4:
        raise model.ModelError("a fit of three coefficients needs at least four samples")

    # least squares on Diff(Vtn), Diff(Vtp) and a constant
    columns = np.column_stack([dvtn, dvtp, np.ones(offset.size)])
    solution, _, rank, _ = np.linalg.lstsq(columns, offset, rcond=None)
    if rank < 3:
        raise model.ModelError("Diff(Vtn), Diff(Vtp) and the constant are not independent in these samples")
    coefficients = model.Coefficients(*(float(value) for value in solution))

    predicted = model.predict(coefficients, dvtn, dvtp)
    return Fit(
        level=level,
        count=offset.size,
        coefficients=coefficients,
        cc_n=correlation(offset, dvtn),
        cc_p=correlation(offset, dvtp),
        rms_error=float(np.sqrt(np.mean((offset - predicted) ** 2))),
        sigma_predicted=model.sigma(predicted),
        sigma_simulated=model.sigma(offset),
    )
