import math
import sys
from dataclasses import dataclass
from pathlib import Path

from citsam import netlist
from citsam.search_space import CONSTRAINTS, FILTERS, ROWS, SearchError, candidate, cell_of, sizing_text, violations
from citsam.search_trial import READ_CORNERS, command, last_lines


@dataclass(frozen=True)
class Record:
    number: int
    params: dict
    area_um2: float | None
    worst: dict
    violations: dict
    reason: str | None
    read: dict
    clock_low_ns: float
    filters: tuple = FILTERS

    def missed(self, names=None):
        """The constraints past their limits, of the study's filters and every row unless names are given."""
        names = self.filters + ROWS if names is None else names
        return {name: self.violations[name] for name in names if self.violations[name] > 0}

    @property
    def cell(self):
        return cell_of(self.params)

    @property
    def filtered(self):
        """Simulated, and within every hard filter of its study."""
        return self.reason is None and not self.missed(self.filters)

    @property
    def feasible(self):
        return self.reason is None and not self.missed()


def misses(record, names=None):
    return record.missed(names)


# The current-latch variant cannot meet kickback in its plain form, so where no trial meets every row
# but energy its choice holds rows 1 and 6 through the filters and the area row, and takes the least
# kickback among those.
LEAST_KICKBACK = {"clsa"}


def order(records, rows, cell="ltsa"):
    """Trials in the order that the choice takes them. First come those that pass every filter and meet
    every constrained row, least area first. Behind them come the other trials that pass the filters, by
    the fewest rows missed and then the least summed miss, each miss as a fraction of its limit. For a
    cell that takes the least kickback, the trials that miss energy alone come second, least area first,
    and then those that meet the area row, least kickback first."""
    eligible = [record for record in records if record.filtered]
    passing = [record for record in eligible if not record.missed(rows)]
    rest = [record for record in eligible if record.missed(rows)]
    passing.sort(key=lambda record: (record.area_um2, record.clock_low_ns, record.number))
    rest.sort(key=lambda record: (len(record.missed(rows)), sum(record.missed(rows).values()), record.area_um2,
                                  record.number))
    if cell not in LEAST_KICKBACK:
        return passing + rest
    energy = [record for record in rest if set(record.missed(rows)) == {"energy"}]
    energy.sort(key=lambda record: (record.area_um2, record.clock_low_ns, record.number))
    small = [record for record in rest if record not in energy and "area" not in record.missed(ROWS)]
    small.sort(key=lambda record: (record.violations["kickback"], record.area_um2, record.number))
    return passing + energy + small + [record for record in rest if record not in energy and record not in small]


def choose(records, rows, rejected=(), cell="ltsa"):
    """The first trial in the order of the choice that no confirming run has rejected."""
    for record in order(records, rows, cell):
        if record.number not in rejected:
            return record
    return None


def pareto(records, first="energy", second="decision_time"):
    """Trials that no other beats on both figures, energy and decision time unless named."""
    measured = [record for record in records if first in record.worst and second in record.worst]
    front = []
    for record in measured:
        one, two = record.worst[first], record.worst[second]
        beaten = any(other.worst[first] <= one and other.worst[second] <= two
                     and (other.worst[first] < one or other.worst[second] < two)
                     for other in measured)
        if not beaten:
            front.append(record)
    return sorted(front, key=lambda record: (record.worst[first], record.number))


def best_figures(records):
    """For each constraint, the least miss that any trial reached."""
    measured = [record for record in records if record.reason is None]
    best = {}
    for name in CONSTRAINTS:
        values = [(record.violations[name], record) for record in measured if name in record.worst]
        if values:
            best[name] = min(values, key=lambda pair: (pair[0], pair[1].number))
    return best


def least_energy(records, rows):
    """The least worst-corner energy of any trial that passes every filter and meets every other
    constrained row, which is the best figure of an energy row out of reach."""
    passing = [record for record in records if record.filtered and not record.missed(rows)
               and "energy" in record.worst]
    return min(passing, key=lambda record: (record.worst["energy"], record.number), default=None)


def record_of(trial, bars, filters=FILTERS):
    attributes = trial.user_attrs
    try:
        worst = dict(attributes["worst"])
        reason = attributes["reason"]
        read = dict(attributes["read"])
        area = attributes["area_um2"]
    except (KeyError, TypeError, ValueError):
        raise SearchError(f"trial {trial.number} of the study lacks the records that citsam size writes") from None
    unknown = sorted(set(worst) - set(CONSTRAINTS))
    if unknown:
        raise SearchError(f"trial {trial.number} of the study holds a figure {unknown[0]!r} that citsam size "
                          "does not write")
    for name, value in worst.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SearchError(f"trial {trial.number} of the study holds {value!r} as its {name} figure")
    if reason is not None and not isinstance(reason, str):
        raise SearchError(f"trial {trial.number} of the study holds {reason!r} as its reason")
    if reason is None:
        lacking = [corner for corner in READ_CORNERS if corner not in read]
        if lacking:
            raise SearchError(f"trial {trial.number} of the study was simulated but holds no read figures at "
                              f"{', '.join(lacking)}")
    try:
        chosen = candidate(trial.params)
    except KeyError as error:
        raise SearchError(f"trial {trial.number} of the study lacks the parameter {error}") from None
    # the violations are formed again from the figures, so a study is read against today's bounds
    return Record(trial.number, dict(trial.params), area, worst, violations(worst, bars), reason, read,
                  chosen["clock_low_ns"], tuple(filters))


def search_record(study, record):
    read = {corner: {"tdec_ps": entry["tdec_ps"], "energy_fj": entry["energy_fj"]}
            for corner, entry in record.read.items()}
    table = {"study": study.study_name, "seed": study.user_attrs.get("seed"), "trial": record.number,
             "area_um2": record.area_um2, "read": read}
    missed = sorted(record.missed(ROWS))
    if missed:
        table["misses"] = missed
    return table


def write_choice(study, record, path, rows, confirmed):
    chosen = candidate(record.params)
    count = len(study.trials)
    comment = (f"Written by citsam size from trial {record.number} of the study {study.study_name}, "
               f"seed {study.user_attrs.get('seed')}.\n")
    constrained = record.missed(rows)
    turned = len(rejected(study))
    aside = (f"Leaving aside {turned} {'trial' if turned == 1 else 'trials'} that failed the offset row in a "
             "scratch copy or the confirming Monte Carlo, ") if turned else ""
    if constrained:
        comment += (f"{aside}{'n' if aside else 'N'}o trial of {count} passes every filter and meets "
                    f"{', '.join(rows)}.\nAmong those that pass the filters, this one misses the fewest rows, "
                    "and misses them least.")
    else:
        comment += (f"{aside}{'i' if aside else 'I'}t is the least-area trial of {count} that passes every filter "
                    f"and meets {', '.join(rows)}.")
    others = sorted(set(record.missed(ROWS)) - set(constrained))
    if others:
        comment += f"\nIt also misses {' and '.join(others)}, which the specification marks out of reach."
    if confirmed:
        comment += "\nIts offset row in a scratch copy and the confirming Monte Carlo passed."
    else:
        comment += "\nIt has not been through the offset row in a scratch copy and the confirming Monte Carlo."
    Path(path).write_text(sizing_text(chosen, comment, search_record(study, record)))


# confirming a choice

def confirmations(study):
    return {int(number): entry for number, entry in study.user_attrs.get("confirmations", {}).items()}


def rejected(study):
    return {number for number, entry in confirmations(study).items() if not entry.get("passed")}


STRETCH_ROW = "offset_pc07"


def offset_bench(scratch, row, workers, out, log, cell="ltsa"):
    """The offset bench under signoff sim in a scratch copy, with the row's samples and precharge level,
    and its figure at each corner. signoff's --only takes whole groups, so the bench runs alone."""
    from citsam import confirm

    code, text = command(["signoff", "sim", f"signoff/{cell}.toml", "offset", "--samples", str(row.samples),
                          "--at", f"pc={row.at['pc']}", "-j", str(workers), "--out", out], scratch, "offset", log)
    # signoff sim exits non-zero when a row misses, and the row's figures are judged by the caller, so only
    # a run that wrote no figures fails here
    try:
        return confirm.offset_row(scratch / out, list(row.corners), row.name), text
    except confirm.ConfirmError as error:
        raise SearchError(f"{error} ({last_lines(text, 1)})") from None


def confirm_candidate(record, out, root, specification, workers, seed, probability_bound=None):
    """Draw and extract one trial in a scratch copy, run the offset row there with signoff, and then the
    confirming Monte Carlo on the same netlist. Where the trial's study holds the stretch filter, the offset
    bench also runs the stretch row at 0.7 VDD, which must pass too. The entry says whether the trial
    stands. A scratch copy that cannot be built or simulated stops the choice, and no verdict is kept for
    the trial."""
    from citsam import confirm

    names = list(specification.corners)
    row = specification.row("offset")
    limit = float(row.max)
    stretch = "stretch" in record.filters
    cell = record.cell
    folder = Path(out).resolve() / "confirm"
    folder.mkdir(parents=True, exist_ok=True)
    stem = f"trial_{record.number:04d}"
    path = folder / f"{stem}.toml"
    path.write_text(sizing_text(candidate(record.params), f"Trial {record.number}, for a run of the offset row "
                                                          "in a scratch copy."))
    code, text = command(["make", "--no-print-directory", "candidate", f"CANDIDATE={path}", f"CELL={cell}",
                          "CHECKS=drc,lvs"],
                         root, "candidate", folder / f"{stem}.out")
    if code:
        raise SearchError(f"trial {record.number} could not be built in a scratch copy ({last_lines(text, 1)})")

    scratch = Path(root) / "build" / "candidates" / stem
    try:
        rows, text = offset_bench(scratch, row, workers, "build/offset_row", folder / f"{stem}_offset.out", cell)
        if stretch:
            stretched, _ = offset_bench(scratch, specification.row(STRETCH_ROW), workers, "build/stretch_row",
                                        folder / f"{stem}_stretch.out", cell)
    except SearchError as error:
        raise SearchError(f"trial {record.number} could not be judged in a scratch copy: {error}") from None
    try:
        extracted = netlist.read(scratch / "build" / "extracted" / f"{cell}.spice", cell)
        offsets, _ = confirm.simulate(extracted, specification, names, confirm.SAMPLES, seed, workers, folder / stem)
        confirm.write_samples(folder / stem / "samples.csv", offsets)
        results = [confirm.figures(name, offsets[name], limit, int(row.samples)) for name in names]
    except Exception as error:  # noqa: BLE001 - the choice stops on any failure to judge the candidate
        raise SearchError(f"trial {record.number} could not be judged in a scratch copy: {error} "
                          f"({last_lines(text, 1)})") from None
    entry = {"offset_row_mv": rows, "passed": False,
             "confirm": {result.corner: {"mean_mv": result.mean_mv, "sigma_mv": result.sigma_mv,
                                         "bound_mv": result.bound_mv, "probability": result.probability}
                         for result in results}}
    bound = confirm.PROBABILITY_BOUND if probability_bound is None else probability_bound
    found = confirm.verdict(rows, results, limit, bound)
    if stretch:
        entry["stretch_row_mv"] = stretched
        stretch_limit = float(specification.row(STRETCH_ROW).max)
        found += [f"{name}: stretch row {value:.2f} mV, over {stretch_limit:g} mV"
                  for name, value in stretched.items() if value > stretch_limit]
    entry["passed"] = not found
    entry["verdict"] = "pass" if not found else found[0]
    return entry


def study_cell(study):
    return study.user_attrs.get("cell", "ltsa")


def confirmed_choice(study, found, rows, out, root, specification, workers, seed, count, probability_bound=None):
    """Take trials in the order of the choice and confirm each in turn, at most count of them, until one
    stands. Each candidate's entry is kept in the study."""
    cell = study_cell(study)
    for _ in range(count):
        chosen = choose(found, rows, rejected(study), cell)
        if chosen is None or chosen.number in confirmations(study):
            return chosen
        entry = confirm_candidate(chosen, out, root, specification, workers, seed, probability_bound)
        kept = study.user_attrs.get("confirmations", {})
        kept[str(chosen.number)] = entry
        study.set_user_attr("confirmations", kept)
        print(f"size: trial {chosen.number} in a scratch copy: {entry['verdict']}", file=sys.stderr)
    chosen = choose(found, rows, rejected(study), cell)
    return chosen if chosen is not None and chosen.number in confirmations(study) else None
