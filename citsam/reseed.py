import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from citsam import fit as fitting, model

RESAMPLES = 2000
BOOTSTRAP_SEED = 1
CONFIDENCE = 0.95
COLD_C = -40.0
CHECKED_LEVELS = (0.7, 0.8, 0.9, 1.0)
COLUMNS = ("corner", "level", "sample", "dvtn_mv", "dvtp_mv", "offset_mv")


class ReseedError(ValueError):
    pass


def sample_counts(specification, names, samples, cold_samples):
    """The samples to draw at each corner, cold_samples at the corners at -40 C and samples at the others."""
    return {name: cold_samples if specification.corner(name).temp <= COLD_C else samples for name in names}


def same_copies(name, numbers):
    """Fails unless every level of a corner holds the same copies, given as the sample numbers at each level."""
    order = sorted(numbers)
    for lower, upper in zip(order, order[1:]):
        below, above = numbers[lower], numbers[upper]
        if len(below) != len(above):
            raise ReseedError(f"{name} holds {len(below)} samples at {lower:g} VDD and {len(above)} at {upper:g} "
                              f"VDD, so the two levels are not the same copies")
        apart = sorted(set(below) ^ set(above))
        if apart:
            where = upper if apart[0] in set(above) else lower
            raise ReseedError(f"the copies at {name} differ between {lower:g} and {upper:g} VDD, as sample "
                              f"{apart[0]} is only at {where:g} VDD ({len(apart)} samples in all)")


def read_samples(path, names, levels, counts):
    """Each corner's and level's samples in volts from a samples file of citsam fit, in the order of their
    sample numbers. Every level of a corner must hold the same copies, numbered from 0, and as many as counts
    gives for the corner, either one count for every corner or a mapping from corner to count."""
    path = Path(path)
    if isinstance(counts, int):
        counts = dict.fromkeys(names, counts)
    try:
        stream = open(path, newline="")
    except OSError as error:
        raise ReseedError(f"{path}: cannot read the samples ({error.strerror})") from None
    found = {}
    with stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header is None or tuple(header) != COLUMNS:
            raise ReseedError(f"{path}: not a samples file of citsam fit (its header is {header!r})")
        for number, row in enumerate(reader, 2):
            if len(row) != len(COLUMNS):
                raise ReseedError(f"{path}:{number}: {len(row)} fields where {len(COLUMNS)} belong")
            try:
                level = float(row[1])
                sample = int(row[2])
                values = [float(field) * 1e-3 for field in row[3:]]
            except ValueError:
                raise ReseedError(f"{path}:{number}: cannot read {row!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise ReseedError(f"{path}:{number}: a value is not finite")
            rows = found.setdefault(row[0], {}).setdefault(level, {})
            if sample in rows:
                raise ReseedError(f"{path}:{number}: sample {sample} at {row[0]}, {level:g} VDD appears twice")
            rows[sample] = values
    result = {}
    for name in names:
        tables = {}
        for level in levels:
            tables[level] = found.get(name, {}).get(level)
            if tables[level] is None:
                raise ReseedError(f"{path}: no samples at {name}, {level:g} VDD")
        try:
            same_copies(name, tables)
        except ReseedError as error:
            raise ReseedError(f"{path}: {error}") from None
        count = counts[name]
        for level, rows in tables.items():
            if len(rows) != count:
                raise ReseedError(f"{path}: {len(rows)} samples at {name}, {level:g} VDD where {count} belong")
            if sorted(rows) != list(range(count)):
                raise ReseedError(f"{path}: the samples at {name} are numbered {min(rows)} to {max(rows)}, not "
                                  f"0 to {count - 1}")
            table = np.array([rows[sample] for sample in range(count)])
            result.setdefault(name, {})[level] = (table[:, 0], table[:, 1], table[:, 2])
    return result


def write_samples(path, results):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        for name, levels in results.items():
            for level, (dvtn, dvtp, offset) in levels.items():
                for index, values in enumerate(zip(dvtn, dvtp, offset)):
                    writer.writerow([name, f"{level:g}", index, *[f"{value * 1e3:.5f}" for value in values]])


@dataclass(frozen=True)
class Interval:
    value: float
    low: float
    high: float


@dataclass(frozen=True)
class Step:
    """b at the lower precharge level less b at the upper one, with the standard error of its bootstrap."""
    lower: float
    upper: float
    difference: Interval
    error: float
    power: float


def resample(count, resamples=RESAMPLES, seed=BOOTSTRAP_SEED):
    """How many times each sample is drawn in each resample."""
    picks = np.random.default_rng(seed).integers(0, count, size=(resamples, count))
    rows = np.arange(resamples)[:, None] * count
    drawn = np.bincount((picks + rows).ravel(), minlength=resamples * count).reshape(resamples, count)
    return drawn.astype(float)


def refit(dvtn, dvtp, offset, weights):
    """a, b and c of the least-squares fit in each resample, for resamples given as the number of times each
    sample is drawn."""
    columns = np.column_stack([dvtn, dvtp, np.ones(len(offset))])
    products = (columns[:, :, None] * columns[:, None, :]).reshape(len(offset), 9)
    normal = (weights @ products).reshape(-1, 3, 3)
    right = weights @ (columns * np.asarray(offset)[:, None])
    try:
        return np.linalg.solve(normal, right[..., None])[..., 0]
    except np.linalg.LinAlgError:
        raise model.ModelError("a resample of the bootstrap left the fit without independent terms") from None


def percentiles(values):
    tail = (1 - CONFIDENCE) / 2 * 100
    return np.percentile(values, tail, axis=0), np.percentile(values, 100 - tail, axis=0)


def bootstrap(dvtn, dvtp, offset, resamples=RESAMPLES, seed=BOOTSTRAP_SEED):
    """a, b and c of the least-squares fit, each with a percentile bootstrap interval."""
    result = fitting.fit(dvtn, dvtp, offset)
    solutions = refit(dvtn, dvtp, offset, resample(len(offset), resamples, seed))
    low, high = percentiles(solutions)
    values = (result.a, result.b, result.c)
    return tuple(Interval(value, float(lo), float(hi)) for value, lo, hi in zip(values, low, high))


def normal_interval(dvtn, dvtp, offset):
    """a, b and c with the t intervals of ordinary least squares."""
    from scipy import stats

    columns = np.column_stack([dvtn, dvtp, np.ones(len(offset))])
    solution, residual, _, _ = np.linalg.lstsq(columns, offset, rcond=None)
    freedom = len(offset) - 3
    variance = float(residual[0]) / freedom
    errors = np.sqrt(np.diag(np.linalg.inv(columns.T @ columns)) * variance)
    quantile = stats.t.ppf(1 - (1 - CONFIDENCE) / 2, freedom)
    return tuple(Interval(float(value), float(value - quantile * error), float(value + quantile * error))
                 for value, error in zip(solution, errors))


def quantile():
    """The standard normal quantile of the lower end of the interval, 1.96 at 95 %."""
    from scipy import stats

    return float(stats.norm.ppf(1 - (1 - CONFIDENCE) / 2))


def power(difference, error):
    """The chance that a pair's interval lies wholly above zero if its true difference were this one,
    Phi(difference / error - 1.96), in the normal approximation of a one-sided test at the lower end of the
    interval."""
    from scipy import stats

    if not (math.isfinite(difference) and math.isfinite(error)) or error < 0:
        raise ReseedError(f"no power for a difference of {difference} with a standard error of {error}")
    if error == 0:
        return 1.0 if difference > 0 else 0.0
    return float(stats.norm.cdf(difference / error - quantile()))


def paired(name, levels, resamples=RESAMPLES, seed=BOOTSTRAP_SEED):
    """b(lower) - b(upper) for each pair of adjacent precharge levels at one corner, with its percentile
    interval from a paired bootstrap, the standard error of its resampled differences and its achieved power.
    Each resample draws the same copies at every level, so the errors the levels share cancel."""
    order = sorted(levels)
    if len(order) < 2:
        raise ReseedError(f"the paired check at {name} needs at least two precharge levels")
    same_copies(name, {level: range(len(levels[level][2])) for level in order})
    weights = resample(len(levels[order[0]][2]), resamples, seed)
    b = {level: fitting.fit(*levels[level]).b for level in order}
    drawn = {level: refit(*levels[level], weights)[:, 1] for level in order}
    steps = []
    for lower, upper in zip(order, order[1:]):
        differences = drawn[lower] - drawn[upper]
        low, high = percentiles(differences)
        value = b[lower] - b[upper]
        error = float(np.std(differences, ddof=1))
        steps.append(Step(lower, upper, Interval(value, float(low), float(high)), error, power(value, error)))
    return steps


def step_text(step):
    return f"b({step.lower:g} VDD) − b({step.upper:g} VDD)"


def growth(steps):
    """The pairs at which b does not grow as Vpc falls. The differences b(0.7) - b(0.8) and b(0.8) - b(0.9)
    must lie wholly above zero, and the interval of b(0.9) - b(1.0) must reach above zero."""
    found = {(step.lower, step.upper): step for step in steps}
    expected = list(zip(CHECKED_LEVELS, CHECKED_LEVELS[1:]))
    if sorted(found) != expected or len(steps) != len(expected):
        levels = sorted({level for pair in found for level in pair})
        raise ReseedError(f"the check needs b at 0.7, 0.8, 0.9 and 1.0 VDD in adjacent pairs, not at {levels}")
    failures = []
    for pair in expected[:-1]:
        step = found[pair]
        if not step.difference.low > 0:
            failures.append(f"{step_text(step)} is {interval_text(step.difference, digits=4)}, not wholly above "
                            f"zero")
    step = found[expected[-1]]
    if not step.difference.high > 0:
        failures.append(f"{step_text(step)} is {interval_text(step.difference, digits=4)}, which does not reach "
                        f"above zero")
    return failures


def intervals(samples):
    """a, b and c with their intervals at every corner and level of one seed set."""
    return {name: {level: bootstrap(*columns) for level, columns in levels.items()}
            for name, levels in samples.items()}


@dataclass(frozen=True)
class Run:
    """The sample count at each corner and level of a fit report, its deck size and the seed of its first deck."""
    samples: int
    copies: int
    first_seed: int


def report_run(text, path):
    match = re.search(r"The wide Monte Carlo ran (\d+) samples of cell .+? in decks of up to (\d+) copies with "
                      r"seeds from (\d+),", text, re.S)
    if not match:
        raise ReseedError(f"{path}: the fit report does not give its sample count, deck size and first seed")
    return Run(*(int(group) for group in match.groups()))


def same_decks(run, seed, copies=None):
    """Fails unless decks seeded from 1000 times seed, of up to copies copies when given, repeat those of the
    fit report."""
    if 1000 * seed != run.first_seed:
        raise ReseedError(f"the fit report's decks are seeded from {run.first_seed}, not from {1000 * seed}, "
                          f"so seed {seed} does not repeat them")
    if copies is not None and copies != run.copies:
        raise ReseedError(f"the fit report ran decks of up to {run.copies} copies where this run takes {copies}, "
                          f"so the same seeds give other copies")


def first_copies(samples, run, seed, copies=None):
    """The first samples of each corner and level, as many as the fit report ran, from a set whose decks
    are seeded from 1000 times seed. Decks take consecutive seeds, so the first samples of a longer run are
    the report's copies when the report ends on a whole deck."""
    same_decks(run, seed, copies)
    result = {}
    for name, levels in samples.items():
        for level, columns in levels.items():
            count = len(columns[2])
            if count < run.samples:
                raise ReseedError(f"the first set holds {count} samples at {name}, {level:g} VDD, fewer than the "
                                  f"{run.samples} of the fit report")
            if count > run.samples and run.samples % run.copies:
                raise ReseedError(f"the fit report's {run.samples} samples end inside a deck of {run.copies} "
                                  f"copies, so the first {run.samples} of the {count} at {name} are not its copies")
            result.setdefault(name, {})[level] = tuple(column[:run.samples] for column in columns)
    return result


# the study

def simulate(cell, specification, names, levels, counts, seed, workers, folder):
    """The wide Monte Carlo of citsam fit with counts[name] samples at each corner, with decks seeded from
    1000 times seed."""
    from citsam import kit, montecarlo

    copies = montecarlo.COPIES["extracted" if cell.extracted else "schematic"]
    results, seconds = {}, 0.0
    for name in names:
        corner = specification.corner(name)
        header = tuple(kit.corner_lines(corner.process, corner.temp, corner.vdd, specification.kit))
        bench = montecarlo.Bench(cell, header, corner.vdd, levels)
        found = montecarlo.run(bench, montecarlo.plan(counts[name], copies, 1000 * seed), Path(folder) / name,
                               workers)
        results[name] = {level: (found.dvtn[level], found.dvtp[level], found.offset[level]) for level in levels}
        seconds += found.seconds
    return results, seconds


def same_as_report(samples, rows, tolerance=(5e-4, 5e-4, 5e-3)):
    """The fits of one seed set against the rounded a, b and c of a fit report's table, which must agree
    within the report's rounding at every corner and level of the set."""
    unchecked = {(name, level) for name, levels in samples.items() for level in levels}
    for row in rows:
        name, level = row["Corner"], row["Vpc (VDD)"]
        if name not in samples or level not in samples[name]:
            continue
        unchecked.discard((name, level))
        result = fitting.fit(*samples[name][level])
        for key, mine, limit in (("a", result.a, tolerance[0]), ("b", result.b, tolerance[1]),
                                 ("c (mV)", result.c * 1e3, tolerance[2])):
            if abs(mine - row[key]) > limit + 1e-12:
                raise ReseedError(f"{key} at {name}, {level:g} VDD is {mine:.4f} where the fit report gives "
                                  f"{row[key]:.4f}, so these are not the report's samples")
    if unchecked:
        name, level = sorted(unchecked)[0]
        raise ReseedError(f"the fit report has no row at {name}, {level:g} VDD, so the first set cannot be checked "
                          f"against it there ({len(unchecked)} corners and levels in all)")


def interval_text(entry, scale=1.0, digits=3):
    return (f"{entry.value * scale:.{digits}f} ({entry.low * scale:.{digits}f} to "
            f"{entry.high * scale:.{digits}f})")


def failures_text(failures):
    return " ".join(f"{failure}." for failure in failures)
