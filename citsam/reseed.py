import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from citsam import fit as fitting, model

RESAMPLES = 2000
BOOTSTRAP_SEED = 1
CONFIDENCE = 0.95
COLUMNS = ("corner", "level", "sample", "dvtn_mv", "dvtp_mv", "offset_mv")


class ReseedError(ValueError):
    pass


def read_samples(path, names, levels, count):
    """Each corner's and level's samples in volts from a samples file of citsam fit, which must hold
    exactly count samples at every named corner and level."""
    path = Path(path)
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
                values = [float(field) * 1e-3 for field in row[3:]]
            except ValueError:
                raise ReseedError(f"{path}:{number}: cannot read {row!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise ReseedError(f"{path}:{number}: a value is not finite")
            found.setdefault(row[0], {}).setdefault(level, []).append(values)
    result = {}
    for name in names:
        for level in levels:
            rows = found.get(name, {}).get(level)
            if rows is None:
                raise ReseedError(f"{path}: no samples at {name}, {level:g} VDD")
            if len(rows) != count:
                raise ReseedError(f"{path}: {len(rows)} samples at {name}, {level:g} VDD where {count} belong")
            table = np.array(rows)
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

    def above(self, other):
        """This interval lies wholly above the other one."""
        return self.low > other.high

    def overlaps(self, other):
        return self.low <= other.high and other.low <= self.high


def bootstrap(dvtn, dvtp, offset, resamples=RESAMPLES, seed=BOOTSTRAP_SEED):
    """a, b and c of the least-squares fit, each with a percentile bootstrap interval."""
    result = fitting.fit(dvtn, dvtp, offset)
    columns = np.column_stack([dvtn, dvtp, np.ones(len(offset))])
    rng = np.random.default_rng(seed)
    picks = rng.integers(0, len(offset), size=(resamples, len(offset)))
    x = columns[picks]
    y = np.asarray(offset)[picks]
    normal = np.einsum("bni,bnj->bij", x, x)
    right = np.einsum("bni,bn->bi", x, y)
    try:
        solutions = np.linalg.solve(normal, right[..., None])[..., 0]
    except np.linalg.LinAlgError:
        raise model.ModelError("a resample of the bootstrap left the fit without independent terms") from None
    tail = (1 - CONFIDENCE) / 2 * 100
    low = np.percentile(solutions, tail, axis=0)
    high = np.percentile(solutions, 100 - tail, axis=0)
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


def growth(b):
    """The steps at which b does not grow as Vpc falls, for b given as an interval at each level.
    b at 0.7 must lie wholly above b at 0.8 and b at 0.8 wholly above b at 0.9, and b at 0.9 must
    overlap b at 1.0 or lie wholly above it."""
    levels = sorted(b)
    if levels != [0.7, 0.8, 0.9, 1.0]:
        raise ReseedError(f"the check needs b at 0.7, 0.8, 0.9 and 1.0 VDD, not at {levels}")
    failures = []
    for low, high in ((0.7, 0.8), (0.8, 0.9)):
        if not b[low].above(b[high]):
            failures.append(f"b at {low:g} VDD ({b[low].low:.3f} to {b[low].high:.3f}) is not wholly above b at "
                            f"{high:g} VDD ({b[high].low:.3f} to {b[high].high:.3f})")
    if not (b[0.9].overlaps(b[1.0]) or b[0.9].above(b[1.0])):
        failures.append(f"b at 1 VDD ({b[1.0].low:.3f} to {b[1.0].high:.3f}) lies wholly above b at 0.9 VDD "
                        f"({b[0.9].low:.3f} to {b[0.9].high:.3f})")
    return failures


def intervals(samples):
    """a, b and c with their intervals at every corner and level of one seed set."""
    return {name: {level: bootstrap(*columns) for level, columns in levels.items()}
            for name, levels in samples.items()}


# the study

def simulate(cell, specification, names, levels, samples, seed, workers, folder):
    """The wide Monte Carlo of citsam fit at each corner, with decks seeded from 1000 times seed."""
    from citsam import kit, montecarlo

    copies = montecarlo.COPIES["extracted" if cell.extracted else "schematic"]
    results, seconds = {}, 0.0
    for name in names:
        corner = specification.corner(name)
        header = tuple(kit.corner_lines(corner.process, corner.temp, corner.vdd, specification.kit))
        bench = montecarlo.Bench(cell, header, corner.vdd, levels)
        found = montecarlo.run(bench, montecarlo.plan(samples, copies, 1000 * seed), Path(folder) / name, workers)
        results[name] = {level: (found.dvtn[level], found.dvtp[level], found.offset[level]) for level in levels}
        seconds += found.seconds
    return results, seconds


def same_as_report(samples, rows, tolerance=(5e-4, 5e-4, 5e-3)):
    """The fits of one seed set against the rounded a, b and c of a fit report's table, which must agree
    within the report's rounding."""
    for row in rows:
        name, level = row["Corner"], row["Vpc (VDD)"]
        if name not in samples or level not in samples[name]:
            continue
        result = fitting.fit(*samples[name][level])
        for key, mine, limit in (("a", result.a, tolerance[0]), ("b", result.b, tolerance[1]),
                                 ("c (mV)", result.c * 1e3, tolerance[2])):
            if abs(mine - row[key]) > limit + 1e-12:
                raise ReseedError(f"{key} at {name}, {level:g} VDD is {mine:.4f} where the fit report gives "
                                  f"{row[key]:.4f}, so these are not the report's samples")


def plot(sets, names, path, made_by):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(names), figsize=(2.0 * len(names), 2.8), sharey=True)
    for axis, name in zip(np.atleast_1d(axes), names):
        for (label, found), marker, shift in zip(sets.items(), ("o", "s"), (-0.006, 0.006)):
            levels = sorted(found[name])
            b = [found[name][level][1] for level in levels]
            axis.errorbar([level + shift for level in levels], [entry.value for entry in b],
                          yerr=[[entry.value - entry.low for entry in b], [entry.high - entry.value for entry in b]],
                          fmt=marker + "-", markersize=3, capsize=2, linewidth=1, label=label)
        axis.set_title(name, fontsize=8)
        axis.set_xlabel("Vpc (VDD)", fontsize=7)
        axis.tick_params(labelsize=6)
    np.atleast_1d(axes)[0].set_ylabel("b", fontsize=8)
    np.atleast_1d(axes)[0].legend(fontsize=6)
    figure.text(0.01, 0.01, made_by, fontsize=5)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(path, dpi=110)
    plt.close(figure)


def interval_text(entry, scale=1.0, digits=3):
    return (f"{entry.value * scale:.{digits}f} ({entry.low * scale:.{digits}f} to "
            f"{entry.high * scale:.{digits}f})")


def write_report(path, sets, seeds, names, verdicts, comparison, source, commit, samples, cost):
    from citsam.report import rst_table

    path = Path(path)
    labels = list(sets)
    rows = [("Corner", "Vpc (VDD)", *[f"{key}, seed {seed}" for seed in seeds for key in ("a", "b", "c (mV)")])]
    for name in names:
        for level in sorted(sets[labels[0]][name]):
            cells = [name, f"{level:g}"]
            for label in labels:
                a, b, c = sets[label][name][level]
                cells += [interval_text(a), interval_text(b), interval_text(c, 1e3, 2)]
            rows.append(tuple(cells))
    verdict_rows = [("Corner", *[f"seed {seed}" for seed in seeds])]
    for name in names:
        verdict_rows.append((name, *["holds" if not verdicts[label][name] else "fails" for label in labels]))
    fresh = labels[-1]
    failing = [name for name in names if verdicts[fresh][name]]
    normal, boot = comparison
    lines = [
        "Fit on fresh seeds",
        "==================",
        "",
        f"This report was written by ``{source}`` at {commit}. Do not edit it. Run the command again.",
        "",
        f"The wide Monte Carlo of ``citsam fit`` ran {samples} samples at each corner and precharge level twice on "
        f"the same extracted block, in decks seeded from {1000 * seeds[0]} and from {1000 * seeds[1]}. The first "
        f"set repeats the seeds of ``doc/fit.rst``, and its a, b and c agree with that report within its rounding. "
        f"No committed report used the decks seeded from {1000 * seeds[1]}. The fit reports used seeds from 1000, "
        "the confirming run seeds from 7000, the fit bench of row 6 seeds from 1000, 1500, 2000 and 2500, the "
        "speed check of the fit report seeds from 9000, and the offset rows seeds 1 to 30.",
        "",
        f"Each coefficient is given with its {CONFIDENCE:.0%} percentile bootstrap interval from {RESAMPLES} "
        f"resamples of the samples, drawn with the fixed seed {BOOTSTRAP_SEED}.",
        "",
        *rst_table(rows),
        "",
        ".. image:: fresh_seeds.png",
        "   :alt: b against Vpc at each corner for both seed sets",
        "",
        "b grows as Vpc falls",
        "--------------------",
        "",
        "The check holds at a corner when b at 0.7 VDD lies wholly above b at 0.8 VDD and b at 0.8 VDD wholly "
        "above b at 0.9 VDD, interval against interval, and when b at 0.9 and 1.0 VDD overlap or b at 0.9 VDD lies "
        "wholly above. It is judged on the fresh seeds, and shown for both sets.",
        "",
        *rst_table(verdict_rows),
        "",
    ]
    if failing:
        lines += ["These corners fail on the fresh seeds, and each is listed in ``signoff/pending`` under "
                  "``citsam:fresh_seeds:CORNER``.", ""]
        for name in failing:
            lines.append(f"- {name}: {'; '.join(verdicts[fresh][name])}.")
    else:
        lines += ["Every corner holds on the fresh seeds."]
    lines += [
        "",
        "Bootstrap and normal theory",
        "---------------------------",
        "",
        "At tt and 0.7 VDD on the fresh seeds, the t interval of ordinary least squares and the bootstrap "
        "interval are these.",
        "",
        *rst_table([("Coefficient", "Normal theory", "Bootstrap")] +
                   [(key, interval_text(n, scale, digits), interval_text(bs, scale, digits))
                    for key, n, bs, scale, digits in zip(("a", "b", "c (mV)"), normal, boot, (1, 1, 1e3),
                                                         (3, 3, 2))]),
        "",
        "Cost",
        "----",
        "",
        f"The two sets took {cost[0]:.0f} s of wall time and {cost[1] / 60:.1f} core-minutes of ngspice.",
    ]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    plot({f"seed {seed}": sets[label] for seed, label in zip(seeds, labels)}, names, path.with_suffix(".png"),
         f"{source}, {commit}")
