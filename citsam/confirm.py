import csv
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from citsam import corners, netlist, shared

SAMPLES = 400
CONFIDENCE = 0.95
PROBABILITY_BOUND = 0.15
LEVEL = 1.0
COLUMNS = ("corner", "sample", "offset_mv")


class ConfirmError(ValueError):
    pass


def upper_factor(count, confidence=CONFIDENCE):
    """The factor on a sample sigma of count samples that gives the upper one-sided bound on the true
    sigma at this confidence, from the chi-square distribution of the sample variance."""
    from scipy import stats

    if count < 2 or not 0 < confidence < 1:
        raise ConfirmError("an upper bound of sigma needs at least two samples and a confidence between 0 and 1")
    return math.sqrt((count - 1) / stats.chi2.ppf(1 - confidence, count - 1))


def failure_probability(mean, sigma, samples, limit):
    """The probability that |mean| + 3 s of a fresh draw of samples from N(mean, sigma) exceeds the
    limit. The sample mean and sample sigma of a normal draw are independent, so the probability of
    passing is the integral over the chi-square law of (n - 1) s² / sigma² of the chance that the
    sample mean lies within limit - 3 s of zero."""
    from scipy import integrate, stats

    if not sigma > 0 or samples < 2 or not limit > 0:
        raise ConfirmError("the sigma, the limit and the count of samples must be positive")
    degrees = samples - 1
    spread = sigma / math.sqrt(samples)
    # beyond this chi-square value the sample sigma alone exceeds limit / 3
    top = degrees * (limit / (3 * sigma)) ** 2

    def passing(x):
        room = limit - 3 * sigma * math.sqrt(x / degrees)
        inside = stats.norm.cdf((room - mean) / spread) - stats.norm.cdf((-room - mean) / spread)
        return stats.chi2.pdf(x, degrees) * inside

    # the chi-square density is narrow for many samples, so its bulk is handed to quad as break points
    low, high = stats.chi2.ppf([1e-12, 1 - 1e-12], degrees)
    points = [value for value in np.linspace(low, high, 9) if 0 < value < top]
    value, _ = integrate.quad(passing, 0, top, points=points or None, limit=200, epsabs=1e-12)
    return min(1.0, max(0.0, 1 - value))


def margin_sigma(mean, samples, limit, probability):
    """The sigma at which a fresh draw of samples from N(mean, sigma) fails |mean| + 3 s against the limit
    with the given probability, so that any smaller sigma fails less often."""
    from scipy import optimize

    if not 0 < probability < 1 or abs(mean) >= limit:
        raise ConfirmError("the probability must lie between 0 and 1, and the mean inside the limit")
    low, high = limit * 1e-3, limit / 3
    return optimize.brentq(lambda sigma: failure_probability(mean, sigma, samples, limit) - probability, low, high,
                           xtol=limit * 1e-9)


@dataclass(frozen=True)
class Figures:
    corner: str
    count: int
    mean_mv: float
    sigma_mv: float
    sigma_upper_mv: float
    bound_mv: float
    probability: float


def figures(corner, offsets_mv, limit_mv, row_samples, confidence=CONFIDENCE):
    offsets = np.asarray(offsets_mv, dtype=float)
    if offsets.ndim != 1 or offsets.size < 2:
        raise ConfirmError(f"{corner}: at least two samples are needed, not {offsets.size}")
    if not np.all(np.isfinite(offsets)):
        raise ConfirmError(f"{corner}: a sample is not a finite number")
    mean = float(np.mean(offsets))
    sigma = float(np.std(offsets, ddof=1))
    if sigma <= 0:
        raise ConfirmError(f"{corner}: the samples have no spread")
    upper = sigma * upper_factor(offsets.size, confidence)
    return Figures(corner, int(offsets.size), mean, sigma, upper, abs(mean) + 3 * upper,
                   failure_probability(mean, sigma, row_samples, limit_mv))


def verdict(rows, results, limit_mv, probability_bound=PROBABILITY_BOUND):
    """Every reason, in words, why a block does not stand: an offset row over its limit at a corner, or a
    confirming figure or probability past its bound."""
    found = [f"{name}: offset row {value:.2f} mV, over {limit_mv:g} mV" for name, value in rows.items()
             if value > limit_mv]
    return found + failures(results, limit_mv, probability_bound)


def failures(results, limit_mv, probability_bound=PROBABILITY_BOUND):
    """Each corner whose bound figure or failure probability is past its limit, in words."""
    found = []
    for entry in results:
        if entry.bound_mv > limit_mv:
            found.append(f"{entry.corner}: |mean| + 3 x upper sigma = {entry.bound_mv:.2f} mV, over {limit_mv:g} mV")
        if entry.probability > probability_bound:
            found.append(f"{entry.corner}: probability {entry.probability:.3f} of failing a fresh draw, over "
                         f"{probability_bound:g}")
    return found


def worst(results, key):
    """The corner with the greatest value of key, and the first of them where two are equal."""
    if not results:
        raise ConfirmError("no corner to take the worst of")
    return max(results, key=lambda entry: getattr(entry, key))


def write_samples(path, offsets):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        for corner, values in offsets.items():
            for index, value in enumerate(values):
                writer.writerow([corner, index, f"{value:.6f}"])


def read_samples(path):
    """Offsets in mV for each corner, from a file that write_samples wrote."""
    path = Path(path)
    try:
        with open(path, newline="") as stream:
            rows = list(csv.reader(stream))
    except OSError as error:
        raise ConfirmError(f"{path}: cannot read the samples ({error.strerror})") from None
    except UnicodeDecodeError:
        raise ConfirmError(f"{path}: the sample file is not text") from None
    if not rows or tuple(rows[0]) != COLUMNS:
        raise ConfirmError(f"{path}: the first line must be {','.join(COLUMNS)}")
    offsets = {}
    for line, row in enumerate(rows[1:], 2):
        if len(row) != len(COLUMNS):
            raise ConfirmError(f"{path}:{line}: {len(row)} fields where {len(COLUMNS)} belong")
        corner, sample, value = row
        try:
            index = int(sample)
            number = float(value)
        except ValueError:
            raise ConfirmError(f"{path}:{line}: cannot read the sample {sample!r} or the offset {value!r}") from None
        if not corner or not math.isfinite(number):
            raise ConfirmError(f"{path}:{line}: the corner is empty or the offset is not finite")
        values = offsets.setdefault(corner, [])
        if index != len(values):
            raise ConfirmError(f"{path}:{line}: sample {index} of {corner} is out of order")
        values.append(number)
    if not offsets:
        raise ConfirmError(f"{path}: no samples")
    return offsets


def require_counts(offsets, names, count, where):
    """Every corner asked for must hold exactly count samples, so that a cut file is never judged."""
    for name in names:
        if name not in offsets:
            raise ConfirmError(f"{where}: no samples at {name}")
        if len(offsets[name]) != count:
            raise ConfirmError(f"{where}: {len(offsets[name])} samples at {name} where {count} belong")


def same_netlist(run, netlist_path, cell):
    """A signoff run folder's offset row belongs to a netlist only when the run simulated that very text."""
    simulated = Path(run) / "netlists" / f"{cell}.spice"
    try:
        text = simulated.read_text()
    except OSError:
        raise ConfirmError(f"{simulated}: the run folder holds no netlist of {cell}") from None
    try:
        own = Path(netlist_path).read_text()
    except OSError as error:
        raise ConfirmError(f"{netlist_path}: cannot read the netlist ({error.strerror})") from None
    if text != own:
        raise ConfirmError(f"{simulated} differs from {netlist_path}, so the offset row is of another netlist; "
                           "run signoff again")


def simulate(cell, specification, names, samples, seed, workers, folder, copies=None):
    """Offsets in mV at Vpc = VDD for each corner, from wide Monte Carlo decks of consecutive seeds."""
    from citsam import kit, montecarlo

    if copies is None:
        copies = montecarlo.COPIES["extracted" if cell.extracted else "schematic"]
    elif copies < 1:
        raise ConfirmError(f"a deck needs at least one copy, not {copies}")
    offsets = {}
    seconds = 0.0
    for name in names:
        corner = specification.corner(name)
        header = tuple(kit.corner_lines(corner.process, corner.temp, corner.vdd, specification.kit))
        bench = montecarlo.Bench(cell, header, corner.vdd, (LEVEL,))
        chunks = montecarlo.plan(samples, copies, 1000 * seed)
        result = montecarlo.run(bench, chunks, Path(folder) / name, workers)
        offsets[name] = [float(value) * 1e3 for value in result.offset[LEVEL]]
        seconds += result.seconds
    return offsets, seconds


def offset_row(run, names, name="offset"):
    """An offset row's figure at each corner, |mean| + 3 sigma in mV, from the spec/values.csv of a
    signoff run folder. signoff writes the two ends of the band, mean - 3 sigma and mean + 3 sigma, and
    the larger magnitude of the two is the figure."""
    from citsam import agreement

    try:
        path, table = agreement.values_table(run)
    except agreement.AgreementError as error:
        raise ConfirmError(str(error)) from None
    ends = {}
    for line, entry in enumerate(table, 2):
        if entry["row"] != name:
            continue
        where = entry["where"] or ""
        if "3sigma of" not in where:
            raise ConfirmError(f"{path}:{line}: the {name} row's value is not a 3 sigma band ({where!r})")
        try:
            value = float(entry["value"])
        except (TypeError, ValueError):
            raise ConfirmError(f"{path}:{line}: cannot read the value {entry['value']!r}") from None
        if not math.isfinite(value):
            raise ConfirmError(f"{path}:{line}: the value is not finite")
        ends.setdefault(where.split()[0], []).append(value)
    missing = [name for name in names if name not in ends]
    if missing:
        raise ConfirmError(f"{path}: the {name} row has no figure at {', '.join(missing)}")
    uneven = [name for name in names if len(ends[name]) != 2]
    if uneven:
        raise ConfirmError(f"{path}: the {name} row has {len(ends[uneven[0]])} band ends at {uneven[0]} where 2 belong")
    return {name: max(abs(value) for value in ends[name]) for name in names}


CONFIRM_COLUMNS = ("Corner", "Samples", "Mean (mV)", "Sigma (mV)", "Upper sigma (mV)", "Figure (mV)",
                   "Probability", "Offset row (mV)")


def confirm_rows(results, rows):
    for entry in results:
        yield (entry.corner, str(entry.count), f"{entry.mean_mv:+.2f}", f"{entry.sigma_mv:.2f}",
               f"{entry.sigma_upper_mv:.2f}", f"{entry.bound_mv:.2f}", f"{entry.probability:.4f}",
               f"{rows[entry.corner]:.2f}" if entry.corner in rows else "-")


def confirm_table(results, rows):
    table = [CONFIRM_COLUMNS, *confirm_rows(results, rows)]
    widths = [max(len(row[column]) for row in table) for column in range(len(CONFIRM_COLUMNS))]
    return ["  ".join(cell.rjust(width) for cell, width in zip(row, widths)) for row in table]


def write_confirm_report(results, rows, arguments, found, seconds, elapsed, path):
    path = Path(path)
    source = shared.commit()
    count = results[0].count
    factor = upper_factor(count)
    if arguments.stored:
        origin = f"It judged the samples that an earlier run wrote to ``{arguments.stored}``."
    else:
        decks = f"decks of {arguments.copies} copies" if arguments.copies else "decks"
        origin = (f"It simulated {arguments.samples} samples at each corner on ``{arguments.netlist}``, in wide Monte "
                  f"Carlo {decks} with seeds from {1000 * arguments.seed}, at Vpc = VDD, which took "
                  f"{seconds:.0f} core-seconds.")
    lines = [
        "Confirming Monte Carlo",
        "======================",
        "",
        f"This report was written by ``{shared.command_line(sys.argv)}`` at {source}. Do not edit it. Run the "
        "command again.",
        "",
        origin,
        "",
        f"The figure is \\|mean\\| + 3 times the upper 95 % bound of sigma, which is {factor:.4f} times the "
        f"sample sigma for {count} samples. The probability is the chance that \\|mean\\| + 3 sigma of a fresh "
        "draw of the offset row's samples from a normal law with this mean and sample sigma exceeds the row's "
        "limit.",
    ]
    if rows:
        lines += ["", f"The offset row's own figure, \\|mean\\| + 3 sigma of its fixed samples, comes from the run "
                      f"folder ``{arguments.offset_run}``."]
    lines += ["", *shared.rst_table([CONFIRM_COLUMNS, *confirm_rows(results, rows)]), ""]
    worst_figure = worst(results, "bound_mv")
    worst_probability = worst(results, "probability")
    lines += [f"The worst figure is {worst_figure.bound_mv:.2f} mV at {worst_figure.corner}, and the greatest "
              f"probability is {worst_probability.probability:.4f} at {worst_probability.corner}."]
    if found:
        # a bare bar opens a substitution in reStructuredText
        lines += ["", "The block is not confirmed:", ""] + ["- " + line.replace("|", "\\|") for line in found]
    else:
        lines += ["", "The block is confirmed at every corner."]
    lines += ["", f"The command took {elapsed:.0f} s.", ""]
    path.write_text("\n".join(lines))


def confirm_command(arguments):
    started = time.monotonic()
    seconds = None
    try:
        specification = corners.load(arguments.limits)
        names = [corner.name for corner in shared.asked_corners(arguments, specification)]
        row = specification.row("offset")
        limit = float(row.max)
        if arguments.samples < 2:
            raise ConfirmError("the confirming run needs at least two samples")
        if arguments.stored:
            offsets = read_samples(arguments.stored)
            require_counts(offsets, names, arguments.samples, arguments.stored)
        else:
            if arguments.offset_run:
                same_netlist(arguments.offset_run, arguments.netlist, arguments.cell)
            cell = netlist.read(arguments.netlist, arguments.cell)
            offsets, seconds = simulate(cell, specification, names, arguments.samples, arguments.seed,
                                        arguments.workers, arguments.out, arguments.copies)
            write_samples(arguments.out / "samples.csv", offsets)
        results = [figures(name, offsets[name], limit, int(row.samples)) for name in names]
        rows = offset_row(arguments.offset_run, names) if arguments.offset_run else {}
    except (ConfirmError, *shared.failures()) as error:
        print(f"confirm: FAIL: {error}")
        return 1

    for line in confirm_table(results, rows):
        print(line)
    found = verdict(rows, results, limit)
    if arguments.report:
        write_confirm_report(results, rows, arguments, found, seconds, time.monotonic() - started,
                             arguments.report)
        print(f"confirm: wrote {arguments.report}")
    for key, words in (("bound_mv", "figure"), ("probability", "probability")):
        entry = worst(results, key)
        print(f"confirm: worst {words} at {entry.corner}: {getattr(entry, key):.4g}")
    if found:
        more = f" ({len(found) - 1} more)" if len(found) > 1 else ""
        print(f"confirm: FAIL: {found[0]}{more}")
        return 1
    print("confirm: pass")
    return 0
