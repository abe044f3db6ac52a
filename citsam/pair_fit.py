import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from citsam import model


@dataclass(frozen=True)
class PairFit:
    """offset = sum of coefficient times threshold difference over the pairs, plus c."""
    level: float
    count: int
    coefficients: dict
    c: float
    correlations: dict
    rms_error: float
    sigma_predicted: float
    sigma_simulated: float

    def predict(self, columns):
        return sum(self.coefficients[name] * np.asarray(columns[name], dtype=float)
                   for name in self.coefficients) + self.c


def column(pair):
    """The samples file's column of a pair's threshold difference, dvtn_mv for Diff(Vtn)."""
    return f"d{pair.term.removeprefix('Diff(').removesuffix(')').lower()}_mv"


def fit(pairs, columns, offset, level=math.nan):
    """Least squares of the offset on every pair's threshold difference and a constant. Each pair needs
    its own column, and no column may be constant or follow from the others."""
    offset = model.values("the offset", offset)
    if not pairs:
        raise model.ModelError("a fit needs at least one pair")
    data = {}
    for pair in pairs:
        if pair.name not in columns:
            raise model.ModelError(f"no samples of {pair.term} for the {pair.name} pair")
        data[pair.name] = model.values(pair.term, columns[pair.name], offset.size)
        if np.ptp(data[pair.name]) == 0:
            raise model.ModelError(f"{pair.term} of the {pair.name} pair has no spread in these samples")
    if np.ptp(offset) == 0:
        raise model.ModelError("the offset has no spread in these samples")
    if offset.size < len(pairs) + 2:
        raise model.ModelError(f"a fit of {len(pairs) + 1} coefficients needs at least {len(pairs) + 2} samples")

    matrix = np.column_stack([data[pair.name] for pair in pairs] + [np.ones(offset.size)])
    solution, _, rank, _ = np.linalg.lstsq(matrix, offset, rcond=None)
    if rank < len(pairs) + 1:
        raise model.ModelError(f"{', '.join(pair.term for pair in pairs)} and the constant are not independent "
                               "in these samples")
    coefficients = {pair.name: float(value) for pair, value in zip(pairs, solution)}
    predicted = matrix @ solution
    return PairFit(
        level=level,
        count=offset.size,
        coefficients=coefficients,
        c=float(solution[-1]),
        correlations={name: float(np.corrcoef(offset, values)[0, 1]) for name, values in data.items()},
        rms_error=float(np.sqrt(np.mean((offset - predicted) ** 2))),
        sigma_predicted=model.sigma(predicted),
        sigma_simulated=model.sigma(offset),
    )


def read_samples(path, pairs):
    """Threshold differences and offsets in V by corner and level from a samples file in mV, with a column
    for every pair. A missing column, an unparsed value or a file without samples fails."""
    path = Path(path)
    needed = ["corner", "level", "offset_mv", *(column(pair) for pair in pairs)]
    try:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            missing = [name for name in needed if name not in (reader.fieldnames or ())]
            if missing:
                raise model.ModelError(f"{path}: no column {', '.join(missing)}")
            found = {}
            for line, row in enumerate(reader, 2):
                try:
                    key = (row["corner"], float(row["level"]))
                    values = {pair.name: float(row[column(pair)]) / 1e3 for pair in pairs}
                    offset = float(row["offset_mv"]) / 1e3
                except (TypeError, ValueError):
                    raise model.ModelError(f"{path}:{line}: a value is not a number") from None
                entry = found.setdefault(key, ({pair.name: [] for pair in pairs}, []))
                for name, value in values.items():
                    entry[0][name].append(value)
                entry[1].append(offset)
    except OSError as error:
        raise model.ModelError(f"{path}: cannot read the samples ({error.strerror})") from None
    if not found:
        raise model.ModelError(f"{path}: no samples")
    return found
