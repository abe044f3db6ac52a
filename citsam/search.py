import sys
import time
from dataclasses import dataclass
from pathlib import Path

from citsam import corners, kit, search_report, shared, sizing
from citsam.search_choice import (best_figures, choose, confirmations, confirmed_choice, record_of, rejected,
                                  study_cell, write_choice)
from citsam.search_space import (CONFIRM_PROBABILITY, FILTERS, ROWS, STRETCH_BOUND_MV, UNMEASURED, SearchError,
                                 constrained_rows, describe, limits, parameters_of, sizing_text, study_filters,
                                 study_margins, suggest, violations)
from citsam.search_trial import MONTE_CARLO_CORNERS, evaluate, figures, parasitics

STUDY = "{cell}-least-area"
SEED = 1
STORAGE = "build/search/study.db"
FOLDER = Path("build/search")

# an undrawn candidate has no area, so it is scored far beyond the area row
AREA_UNDRAWN_UM2 = 1000.0
STARTUP_TRIALS = 16


def storage_url(storage):
    text = str(storage)
    if "://" in text:
        return text
    Path(text).parent.mkdir(parents=True, exist_ok=True)
    return f"sqlite:///{text}"


def constraints(values, reason, rows):
    """The violations that the sampler ranks trials by. A stopped trial misses every constraint."""
    kept = FILTERS + tuple(rows)
    if reason:
        return {name: max(values[name], UNMEASURED) for name in kept}
    return {name: values[name] for name in kept}


def open_study(name, storage, seed, create):
    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    sampler = optuna.samplers.TPESampler(seed=seed, multivariate=True, n_startup_trials=STARTUP_TRIALS)
    url = storage_url(storage)
    try:
        if create:
            return optuna.create_study(study_name=name, storage=url, sampler=sampler, direction="minimize",
                                       load_if_exists=True)
        return optuna.load_study(study_name=name, storage=url, sampler=sampler)
    except KeyError:
        raise SearchError(f"{url} holds no study named {name!r}") from None
    except Exception as error:  # noqa: BLE001 - SQLAlchemy and Optuna raise many kinds
        first = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise SearchError(f"cannot open the study {name!r} in {url} ({first})") from None


@dataclass
class Search:
    name: str
    seed: int
    root: Path
    out: Path
    specification: object
    cores: int
    margins: bool = False
    cell: str = "ltsa"

    @property
    def rows(self):
        return constrained_rows(self.specification)

    def objective(self, trial):
        chosen = suggest(trial, self.cell)
        text = sizing_text(chosen, f"Trial {trial.number} of the study {self.name}, written by citsam size.")
        outcome = evaluate(text, self.out / self.name / f"trial_{trial.number:04d}", self.root,
                           self.specification, self.cores, self.cell)
        return self.store(trial, outcome)

    def store(self, trial, outcome):
        worst = figures(outcome)
        values = violations(worst, limits(self.specification, self.margins))
        for name, value in constraints(values, outcome.reason, self.rows).items():
            trial.set_constraint(name, value)
        trial.set_user_attr("worst", worst)
        trial.set_user_attr("violations", values)
        trial.set_user_attr("reason", outcome.reason)
        trial.set_user_attr("read", outcome.read)
        trial.set_user_attr("montecarlo", {corner: entry["levels"] for corner, entry in outcome.montecarlo.items()}
                            if outcome.montecarlo else {})
        trial.set_user_attr("area_um2", outcome.area_um2)
        trial.set_user_attr("seconds", outcome.seconds)
        return outcome.area_um2 if outcome.area_um2 is not None else AREA_UNDRAWN_UM2


def run(search, storage, trials, workers, starts=(), source="an unrecorded commit"):
    import optuna

    study = open_study(search.name, storage, search.seed, create=True)
    waiting = optuna.trial.TrialState.WAITING
    remaining = trials - sum(trial.state != waiting for trial in study.trials)
    if remaining <= 0:
        return study
    # a sign-off configuration that no trial can copy stops the search before its first trial
    parasitics(search.root, search.cell)
    if "seed" not in study.user_attrs:
        study.set_user_attr("seed", search.seed)
        study.set_user_attr("cell", search.cell)
        study.set_user_attr("cores", workers * search.cores)
        study.set_user_attr("rows", list(search.rows))
        study.set_user_attr("sigma_bound_mv", limits(search.specification, search.margins).sigma_mv)
        study.set_user_attr("filters", list(FILTERS))
        study.set_user_attr("margins", search.margins)
        study.set_user_attr("stretch_bound_mv", STRETCH_BOUND_MV)
        study.set_user_attr("montecarlo_corners", list(MONTE_CARLO_CORNERS))
        study.set_user_attr("command", " ".join(["citsam", *sys.argv[1:]]))
        study.set_user_attr("commit", source)
        if not study.trials:
            for start in starts:
                study.enqueue_trial(parameters_of(start))
            study.set_user_attr("starts", [str(start.path) for start in starts])
    elif study.user_attrs.get("cell", "ltsa") != search.cell:
        raise SearchError(f"the study {search.name!r} sizes the cell {study.user_attrs.get('cell', 'ltsa')}, "
                          f"not {search.cell}")
    elif study.user_attrs["seed"] != search.seed:
        raise SearchError(f"the study {search.name!r} was started with seed {study.user_attrs.get('seed')}, "
                          f"not {search.seed}")
    elif study.user_attrs.get("rows") != list(search.rows):
        raise SearchError(f"the study {search.name!r} was started constraining the rows "
                          f"{', '.join(study.user_attrs.get('rows') or ['(none recorded)'])}, not "
                          f"{', '.join(search.rows)}")
    elif study_margins(study.user_attrs.get("margins")) != search.margins:
        started = "with" if study_margins(study.user_attrs.get("margins")) else "without"
        raise SearchError(f"the study {search.name!r} was started {started} margins, and this run asks for the other")
    elif study_filters(study.user_attrs.get("filters")) != FILTERS:
        raise SearchError(f"the study {search.name!r} was started under the filters "
                          f"{', '.join(study_filters(study.user_attrs.get('filters')))}, not {', '.join(FILTERS)}")
    # other processes may share the study, so each stops once the study holds the count
    states = tuple(state for state in optuna.trial.TrialState if state != waiting)
    stop = optuna.study.MaxTrialsCallback(trials, states=states)
    study.optimize(search.objective, n_trials=remaining, n_jobs=max(1, workers), catch=(), callbacks=[stop])
    return study


def records(study, bars):
    import optuna

    filters = study_filters(study.user_attrs.get("filters"))
    found = []
    failed = []
    for trial in study.trials:
        if trial.state == optuna.trial.TrialState.COMPLETE:
            found.append(record_of(trial, bars, filters))
        elif trial.state.is_finished():
            failed.append((trial.number, trial.system_attrs.get("fail_reason", trial.state.name.lower())))
    return found, failed


def size_command(arguments):
    started = time.monotonic()
    name = arguments.study or STUDY.format(cell=arguments.cell)
    seed = SEED if arguments.seed is None else arguments.seed
    out = arguments.out or FOLDER
    storage = arguments.storage or STORAGE
    try:
        if arguments.trials < 0 or arguments.workers < 1 or arguments.cores < 1:
            raise SearchError("the trial count cannot be negative, and workers and cores must be at least 1")
        specification = corners.load(arguments.limits)
        rows = constrained_rows(specification)
        starts = arguments.start if arguments.start is not None else (
            [arguments.sizing] if arguments.sizing.exists() else [])
        starts = [sizing.load(path) for path in starts]
        strangers = [str(start.path) for start in starts if start.cell != arguments.cell]
        if strangers:
            raise SearchError(f"{strangers[0]} sizes another cell than {arguments.cell}")
        finder = Search(name, seed, Path.cwd(), out, specification, arguments.cores, arguments.margins,
                        arguments.cell)
        if arguments.trials:
            study = run(finder, storage, arguments.trials, arguments.workers, starts, shared.commit())
        else:
            study = open_study(name, storage, seed, create=False)
        margins = study_margins(study.user_attrs.get("margins"))
        bars = limits(specification, margins)
        found, failed = records(study, bars)
    except (SearchError, sizing.SizingError, corners.SpecificationError, kit.KitError) as error:
        print(f"size: FAIL: {error}", file=sys.stderr)
        return 1

    for line in search_report.search_lines(study, found, failed, rows):
        print(line)
    try:
        if arguments.confirm:
            chosen = confirmed_choice(study, found, rows, out, Path.cwd(), specification, arguments.confirm_workers,
                                      arguments.confirm_seed, arguments.confirm,
                                      CONFIRM_PROBABILITY if margins else None)
        else:
            chosen = choose(found, rows, rejected(study), study_cell(study))
    except SearchError as error:
        print(f"size: FAIL: {error}", file=sys.stderr)
        return 1
    if arguments.report:
        search_report.write_search_report(study, found, failed, chosen, rows, arguments.report, sys.argv,
                                          time.monotonic() - started, specification)
        print(f"size: wrote {arguments.report}")
    if chosen is None:
        turned = len(rejected(study))
        print(f"size: no trial of {len(study.trials)} passes every filter"
              + (f" and stands its confirmation ({turned} failed it)" if turned else "")
              + (", or the count of candidates to confirm ran out" if arguments.confirm else "")
              + f", so {arguments.sizing} is left as it is")
        for row, (value, record) in best_figures(found).items():
            if value > 0:
                print(f"size: best {describe(row, value, record.worst)}, trial {record.number}")
        return 1
    confirmed = chosen.number in confirmations(study)
    write_choice(study, chosen, arguments.sizing, rows, confirmed)
    print(f"size: wrote trial {chosen.number} to {arguments.sizing}, {chosen.area_um2:.3f} um2")
    if not confirmed:
        print(f"size: trial {chosen.number} has not been through the offset row in a scratch copy and the "
              "confirming Monte Carlo. Run with --confirm.")
    missed = chosen.missed(rows)
    if missed:
        print(f"size: no trial passes every filter and meets {', '.join(rows)}. The chosen trial misses the "
              "fewest rows, and misses them least.")
    for row, value in chosen.missed(ROWS).items():
        print(f"size: the chosen trial misses {describe(row, value, chosen.worst)}")
    return 0
