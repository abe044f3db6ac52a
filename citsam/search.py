import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from citsam import corners, kit, netlist, sizing

STUDY = "ltsa-least-area"
SEED = 1
STORAGE = "build/search/study.db"
FOLDER = Path("build/search")

# matched pairs share one set of sizes, so a trial never draws a mismatched pair
@dataclass(frozen=True)
class Span:
    name: str
    devices: tuple
    fingers: tuple
    finger_um: tuple
    length_um: tuple


RANGE = (
    Span("N1N2", ("N1", "N2"), (4, 8), (0.42, 3.0), (0.15, 0.5)),
    Span("P1P2", ("P1", "P2"), (2, 4), (0.42, 2.5), (0.35, 0.7)),
    Span("P3P4", ("P3", "P4"), (1,), (0.42, 1.5), (0.35, 0.7)),
    Span("N3", ("N3",), (2, 4), (0.42, 5.0), (0.15, 0.3)),
    Span("N4", ("N4",), (2, 4, 6), (0.42, 5.0), (0.15, 0.3)),
)
STEP_UM = 0.01
CLOCK_LOW_NS = (3.0, 10.0)
CLOCK_STEP_NS = 0.5

READ_CORNERS = ("ss_cold", "ss_hot", "ff_cold", "ff_hot")
# ss_cold has the largest a at VDD of the starting block, ss_hot its worst row 6 at 0.7 VDD
MONTE_CARLO_CORNERS = ("ss_cold", "ss_hot")
MONTE_CARLO_LEVELS = (1.0, 0.7)
MONTE_CARLO_SAMPLES = 50
MONTE_CARLO_SEED = 1

# The offset row judges 30 fixed samples, so the model sigma is bounded where a fresh draw of 30
# still passes with good odds, not at the 30 mV limit divided by three.
SIGMA_BOUND_MV = 8.0
MEAN_BOUND_MV = 2.0
ROW6_MARGIN_PCT = 5.0
RESET_LIMIT_MV = 1.0
INPUT_LIMIT_MV = 0.5

# a figure that a trial could not measure counts as missed by this fraction of its limit
UNMEASURED = 1.0

# no row of the specification buys back a filter
FILTERS = ("sigma", "mean", "row6", "reset", "input")
ROWS = ("energy", "decision_time", "kickback", "area")
CONSTRAINTS = FILTERS + ROWS
UNITS = {"sigma": "mV", "mean": "mV", "row6": "%", "energy": "fJ", "decision_time": "ps", "kickback": "mV",
         "reset": "mV", "input": "mV", "area": "um2"}


class SearchError(RuntimeError):
    pass


class Infeasible(Exception):
    def __init__(self, stage, detail):
        super().__init__(f"{stage}: {detail}")
        self.stage = stage
        self.detail = detail


@dataclass(frozen=True)
class Limits:
    sigma_mv: float
    mean_mv: float
    row6_pct: float
    energy_fj: float
    decision_ps: float
    kick_mv: float
    reset_mv: float
    input_mv: float
    area_um2: float


def limits(specification):
    def bar(row):
        value = specification.row(row).max
        if value is None:
            raise SearchError(f"{specification.path}: row {row} has no upper limit")
        return float(value)

    row6 = min(abs(float(specification.row("sigma_ratio").min)), float(specification.row("sigma_ratio").max))
    if ROW6_MARGIN_PCT >= row6:
        raise SearchError(f"the row 6 margin of {ROW6_MARGIN_PCT:g} % leaves nothing of the ±{row6:g} % limit")
    return Limits(SIGMA_BOUND_MV, MEAN_BOUND_MV, ROW6_MARGIN_PCT, bar("energy"), bar("decision_time"),
                  bar("kickback"), RESET_LIMIT_MV, INPUT_LIMIT_MV, bar("area"))


def constrained_rows(specification):
    """The rows of the search that constrain the sampler and the choice. A row that the specification
    marks out of reach is measured and reported only."""
    return tuple(row for row in ROWS if not specification.row(row).out_of_reach)


def grid(value, step):
    return round(round(value / step) * step, 6)


def suggest(trial):
    """Sizes and CLK-low time for one trial, as the parameters of a sizing file."""
    chosen = {}
    for span in RANGE:
        if len(span.fingers) > 1:
            fingers = trial.suggest_categorical(f"{span.name}_fingers", list(span.fingers))
        else:
            fingers = span.fingers[0]
        finger = trial.suggest_float(f"{span.name}_finger_um", *span.finger_um, step=STEP_UM)
        length = trial.suggest_float(f"{span.name}_l_um", *span.length_um, step=STEP_UM)
        chosen[span.name] = (int(fingers), grid(finger, STEP_UM), grid(length, STEP_UM))
    chosen["clock_low_ns"] = grid(trial.suggest_float("clock_low_ns", *CLOCK_LOW_NS, step=CLOCK_STEP_NS),
                                  CLOCK_STEP_NS)
    return chosen


def parameters_of(chosen_sizing):
    """The trial parameters that give a sizing file, for enqueueing it."""
    values = {}
    for span in RANGE:
        device = chosen_sizing[span.devices[0]]
        if len(span.fingers) > 1:
            values[f"{span.name}_fingers"] = device.fingers
        values[f"{span.name}_finger_um"] = grid(device.finger_width, STEP_UM)
        values[f"{span.name}_l_um"] = device.l
    values["clock_low_ns"] = chosen_sizing.clock_low_ns
    return values


def candidate(values):
    """Fold trial parameters, as Optuna stores them, into the sizes of a sizing file."""
    chosen = {}
    for span in RANGE:
        fingers = values.get(f"{span.name}_fingers", span.fingers[0])
        chosen[span.name] = (int(fingers), grid(values[f"{span.name}_finger_um"], STEP_UM),
                             grid(values[f"{span.name}_l_um"], STEP_UM))
    chosen["clock_low_ns"] = grid(values["clock_low_ns"], CLOCK_STEP_NS)
    return chosen


def sizing_text(chosen, comment, search=None):
    lines = [f"# {line}" if line else "#" for line in comment.splitlines()]
    lines += ["# Widths are totals over all fingers, in um.", ""]
    spans = {device: span for span in RANGE for device in span.devices}
    for device in sizing.DEVICES:
        fingers, finger, length = chosen[spans[device].name]
        lines += [f"[{device}]", f'model = "{sizing.MODELS[device[0]]}"', f"w = {round(fingers * finger, 6):g}",
                  f"l = {length:g}", f"fingers = {fingers}", ""]
    lines += ["[clock]", f"low_ns = {chosen['clock_low_ns']:g}", ""]
    if search:
        lines += ["[search]", f'study = "{search["study"]}"', f"seed = {search['seed']}",
                  f"trial = {search['trial']}", f"area_um2 = {search['area_um2']!r}"]
        if search.get("misses"):
            lines.append("misses = [" + ", ".join(f'"{row}"' for row in search["misses"]) + "]")
        lines.append("")
        for corner, figures in search["read"].items():
            lines += [f"[search.read.{corner}]", f"tdec_ps = {figures['tdec_ps']!r}",
                      f"energy_fj = {figures['energy_fj']!r}", ""]
    return "\n".join(lines)


# trial folders

CONFIGURATION = """include = "signoff/ltsa.limits.toml"

[library]
cells = ["ltsa"]
layout = "build/ltsa/ltsa.gds"
schematic = "build/ltsa/ltsa.spice"

[[bench]]
name = "read"
deck = "benches/read.sp"
"""

LINKED = ("Makefile", "mag", "citsam", "benches")
SIGNOFF_CONFIGURATION = Path("signoff/ltsa.toml")
PARASITICS = ("c", "rc")


def parasitics(root):
    """The parasitics that the project's sign-off configuration extracts the cell with, "c" unless set."""
    path = Path(root) / SIGNOFF_CONFIGURATION
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise SearchError(f"{path}: cannot read the sign-off configuration ({error.strerror})") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SearchError(f"{path}: cannot read the sign-off configuration ({error})") from None
    library = table.get("library", {})
    entries = table.get("cell", [])
    if not isinstance(library, dict) or not isinstance(entries, list) \
            or not all(isinstance(entry, dict) for entry in entries):
        raise SearchError(f"{path}: [library] must be a table and [[cell]] a list of tables")

    # a [[cell]] entry of the cell overrides the library's setting
    values = [entry["parasitics"] for entry in entries if entry.get("name") == "ltsa" and "parasitics" in entry]
    if len(set(map(repr, values))) > 1:
        raise SearchError(f"{path}: two [[cell]] entries of ltsa set parasitics")
    value = values[0] if values else library.get("parasitics", "c")
    if value not in PARASITICS:
        raise SearchError(f'{path}: parasitics of ltsa is {value!r} where "c" or "rc" belongs')
    return value


def configuration(root):
    """The trial's configuration, which extracts with the parasitics of the sign-off configuration."""
    return CONFIGURATION + f'\n[[cell]]\nname = "ltsa"\nparasitics = "{parasitics(root)}"\n'


def prepare(folder, root, text):
    """A run folder that holds one candidate as a project of its own, so that signoff's
    build/extracted and build/signoff stay apart from every other trial's."""
    folder = Path(folder)
    trial_configuration = configuration(root)
    if folder.exists():
        shutil.rmtree(folder)
    for part in ("signoff", "sizing", "xschem"):
        (folder / part).mkdir(parents=True)
    for name in LINKED:
        (folder / name).symlink_to(root / name)
    for name in ("ltsa.sym", "ltsa_sch.py"):
        (folder / "xschem" / name).symlink_to(root / "xschem" / name)
    shutil.copyfile(root / "signoff" / "ltsa.limits.toml", folder / "signoff" / "ltsa.limits.toml")
    (folder / "signoff" / "ltsa.toml").write_text(trial_configuration)
    (folder / "sizing" / "ltsa.toml").write_text(text)
    return folder


def command(arguments, folder, stage, log):
    with open(Path(folder) / log, "w") as stream:
        try:
            result = subprocess.run(arguments, cwd=folder, stdin=subprocess.DEVNULL, stdout=stream,
                                    stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
        except FileNotFoundError:
            raise Infeasible(stage, f"{arguments[0]} is not on the path") from None
    text = (Path(folder) / log).read_text(errors="replace")
    return result.returncode, text


def last_lines(text, count=3):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return " | ".join(lines[-count:])


def layout_area(gds):
    from citsam import layout_rules

    try:
        layout, top = layout_rules.read_layout(gds)
    except layout_rules.CheckError as error:
        raise Infeasible("generator", str(error)) from None
    box = top.dbbox()
    return round(box.width() * box.height(), 6)


def draw(folder):
    code, text = command([sys.executable, "xschem/ltsa_sch.py", "sizing/ltsa.toml", "xschem/ltsa.sch"], folder,
                         "schematic", "schematic.out")
    if code:
        raise Infeasible("schematic", last_lines(text))
    code, text = command(["make", "--no-print-directory", "sizing", "netlist", "layout"], folder, "generator",
                         "generator.out")
    if code:
        raise Infeasible("generator", last_lines(text))
    return layout_area(folder / "build" / "ltsa" / "ltsa.gds")


def judge_layout(folder):
    code, text = command(["signoff", "run", "signoff/ltsa.toml", "--only", "drc,lvs"], folder, "drc",
                         "signoff_drc.out")
    report = folder / "build" / "signoff" / "ltsa" / "report.json"
    try:
        checks = json.loads(report.read_text())["checks"]
    except (OSError, ValueError, KeyError):
        raise Infeasible("drc", f"signoff wrote no readable report ({last_lines(text)})") from None
    for group in ("drc", "lvs"):
        check = checks.get(group)
        if check is None:
            raise Infeasible(group, "signoff did not run the check")
        if check.get("status") != "pass":
            failed = [item["text"] for item in check.get("items", []) if item.get("status") != "pass"]
            raise Infeasible(group, failed[0][:300] if failed else f"status {check.get('status')}")
    code, text = command(["make", "--no-print-directory", "extract"], folder, "lvs", "extract.out")
    if code:
        raise Infeasible("lvs", last_lines(text))
    return folder / "build" / "extracted" / "ltsa.spice"


ENERGY_TERMS = ("energy_vdd_fj", "energy_clk_fj", "energy_en_fj", "energy_bl_fj")
def own_checks(gds, extracted):
    """The project's own layout checks, which the block must also pass in make test."""
    from citsam import layout_rules

    try:
        result = layout_rules.check_layout(gds)
    except layout_rules.CheckError as error:
        raise Infeasible("check-layout", str(error)) from None
    if not result.passed:
        raise Infeasible("check-layout", result.failures[0])
    try:
        symmetry = layout_rules.check_symmetry(extracted)
    except layout_rules.CheckError as error:
        raise Infeasible("check-symmetry", str(error)) from None
    if not symmetry.passed:
        raise Infeasible("check-symmetry", f"outp - outn = {symmetry.difference_ff:+.3f} fF, more than "
                                           f"{layout_rules.SYMMETRY_LIMIT_FF:.3f} fF apart")


VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def read_log(path):
    values = {}
    failures = []
    for line in Path(path).read_text(errors="replace").splitlines():
        if line.startswith("read: FAIL"):
            failures.append(line.strip())
        match = VALUE.match(line.strip())
        if match:
            try:
                values.setdefault(match.group(1), []).append(float(match.group(2)))
            except ValueError:
                pass
    return values, failures


def read_figures(values, failures, where, dvin):
    """Worst figures of the measured cycles of one corner, and the reset and input errors."""
    def first(name):
        if name not in values:
            raise Infeasible("read", f"{where} printed no {name}")
        return values[name][0]

    latch = {k: first(f"cycle_latch_{k}") for k in range(1, 6)}
    inputs = {k: first(f"cycle_input_{k}") for k in range(1, 6)}
    figures = {
        "reset_gap_mv": 1000 * max(abs(latch[5] - latch[2]), abs(latch[3] - latch[4])),
        "input_error_mv": 1000 * max(abs(abs(value) - dvin) for value in inputs.values()),
    }
    wrong = [line for line in failures if "wrong way" in line]
    if wrong:
        raise Infeasible("read", wrong[0])
    if failures:
        return figures
    # A decision that never reaches 90 % of the swing while CLK is high has no tdec. The bench
    # then prints only the energy terms of each cycle, so the energy is their sum, and the
    # decision time and kickback are left unmeasured and so missed.
    count = len(values.get("tdec_ps", ()))
    if count == 2:
        names = ("tdec_ps", "energy_fj", "kick_mv")
    elif count == 0:
        names = ENERGY_TERMS
    else:
        raise Infeasible("read", f"{where} printed {count} values of tdec_ps, not 2")
    for name in names:
        if len(values.get(name, ())) != 2:
            raise Infeasible("read", f"{where} printed {len(values.get(name, ()))} values of {name}, not 2")
    if count == 2:
        for name in names:
            figures[name] = max(values[name])
    else:
        figures["energy_fj"] = max(sum(values[name][cycle] for name in ENERGY_TERMS) for cycle in (0, 1))
    return figures


def read_bench(folder, cores, dvin):
    out = folder / "build" / "read"
    code, text = command(["signoff", "sim", "signoff/ltsa.toml", "read", "--corner", ",".join(READ_CORNERS),
                          "-j", str(cores), "--out", "build/read"], folder, "read", "read.out")
    results = {}
    for corner in READ_CORNERS:
        runs = sorted((out / "spec" / "read").glob(f"{corner}_cbl_*"))
        if len(runs) != 1 or not (runs[0] / "run.log").exists():
            raise Infeasible("read", f"no run of the read bench at {corner} ({last_lines(text)})")
        values, failures = read_log(runs[0] / "run.log")
        results[corner] = read_figures(values, failures, f"the read bench at {corner}", dvin)
    return results


def monte_carlo(folder, extracted, chosen_sizing, specification, workers):
    from citsam import fit, model, montecarlo, pelgrom

    constants = pelgrom.constants(specification.kit)
    sigma_n = pelgrom.sigma_dvtn(chosen_sizing, constants)
    sigma_p = pelgrom.sigma_dvtp(chosen_sizing, constants)
    cell = netlist.read(extracted, "ltsa")
    results = {}
    for name in MONTE_CARLO_CORNERS:
        corner = specification.corner(name)
        header = tuple(kit.corner_lines(corner.process, corner.temp, corner.vdd, specification.kit))
        bench = montecarlo.Bench(cell, header, corner.vdd, MONTE_CARLO_LEVELS)
        chunks = montecarlo.plan(MONTE_CARLO_SAMPLES, montecarlo.COPIES["extracted"], 1000 * MONTE_CARLO_SEED)
        samples = montecarlo.run(bench, chunks, folder / "montecarlo" / name, workers)
        levels = {}
        for level in MONTE_CARLO_LEVELS:
            result = fit.fit(samples.dvtn[level], samples.dvtp[level], samples.offset[level], level)
            levels[level] = {
                "a": result.a, "b": result.b, "c_mv": result.c * 1e3,
                "sigma_mv": model.predicted_sigma(result.coefficients, sigma_n, sigma_p) * 1e3,
                "sigma_mc_mv": result.sigma_simulated * 1e3,
                "row6_pct": (result.sigma_predicted / result.sigma_simulated - 1) * 100,
            }
        results[name] = {"levels": levels, "core_seconds": samples.seconds}
    return results


@dataclass
class Outcome:
    area_um2: float | None = None
    read: dict = field(default_factory=dict)
    montecarlo: dict = field(default_factory=dict)
    reason: str | None = None
    seconds: float = 0.0


def evaluate(text, folder, root, specification, cores=4):
    """Draw, judge, extract and simulate one candidate in its own run folder."""
    started = time.monotonic()
    outcome = Outcome()
    try:
        try:
            folder = prepare(folder, Path(root).resolve(), text)
        except SearchError as error:
            raise Infeasible("configuration", str(error)) from None
        try:
            chosen_sizing = sizing.load(folder / "sizing" / "ltsa.toml")
        except sizing.SizingError as error:
            raise Infeasible("sizing", str(error)) from None
        outcome.area_um2 = draw(folder)
        extracted = judge_layout(folder)
        own_checks(folder / "build" / "ltsa" / "ltsa.gds", extracted)
        outcome.read = read_bench(folder, cores, float(specification.row("decision_time").at["dvin"]))
        if all("energy_fj" in figures and "tdec_ps" in figures for figures in outcome.read.values()):
            outcome.montecarlo = monte_carlo(folder, extracted, chosen_sizing, specification, cores)
    except Infeasible as error:
        outcome.reason = str(error)
    except Exception as error:  # noqa: BLE001 - a crash ends the trial, never the study
        outcome.reason = f"crash: {type(error).__name__}: {error}"
    outcome.seconds = time.monotonic() - started
    return outcome


def worst_corner(entries, key, magnitude=False):
    """The corner whose figure is greatest, and that figure, over the corners that measured it."""
    measured = [(corner, abs(figures[key]) if magnitude else figures[key])
                for corner, figures in entries.items() if key in figures]
    if not measured:
        return None, None
    return max(measured, key=lambda item: item[1])


def figures(outcome):
    """The worst of each constrained figure over the corners that measured it."""
    worst = {}
    for name, key, magnitude in (("energy", "energy_fj", False), ("decision_time", "tdec_ps", False),
                                 ("kickback", "kick_mv", True), ("reset", "reset_gap_mv", True),
                                 ("input", "input_error_mv", True)):
        count = sum(key in entry for entry in outcome.read.values())
        if count and count == len(READ_CORNERS):
            worst[name] = worst_corner(outcome.read, key, magnitude)[1]
    if outcome.montecarlo and len(outcome.montecarlo) == len(MONTE_CARLO_CORNERS):
        levels = [entry["levels"] for entry in outcome.montecarlo.values()]
        top = max(MONTE_CARLO_LEVELS)
        worst["sigma"] = max(level[top]["sigma_mv"] for level in levels)
        worst["mean"] = max(abs(level[top]["c_mv"]) for level in levels)
        worst["row6"] = max(abs(entry["row6_pct"]) for level in levels for entry in level.values())
    if outcome.area_um2 is not None:
        worst["area"] = outcome.area_um2
    return worst


def violations(worst, bars):
    """Each constraint as a fraction of its limit past it: zero or less is met."""
    limit = {"sigma": bars.sigma_mv, "mean": bars.mean_mv, "row6": bars.row6_pct, "energy": bars.energy_fj,
             "decision_time": bars.decision_ps, "kickback": bars.kick_mv, "reset": bars.reset_mv,
             "input": bars.input_mv, "area": bars.area_um2}
    return {name: (worst[name] / limit[name] - 1) if name in worst else UNMEASURED for name in CONSTRAINTS}


# choosing from a study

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

    def missed(self, names=CONSTRAINTS):
        return {name: self.violations[name] for name in names if self.violations[name] > 0}

    @property
    def filtered(self):
        """Simulated, and within every hard filter."""
        return self.reason is None and not self.missed(FILTERS)

    @property
    def feasible(self):
        return self.reason is None and not self.missed()


def misses(record, names=CONSTRAINTS):
    return record.missed(names)


def order(records, rows):
    """Trials in the order that the choice takes them. First come those that pass every filter and meet
    every constrained row, least area first. Behind them come the other trials that pass the filters, by
    the fewest rows missed and then the least summed miss, each miss as a fraction of its limit."""
    eligible = [record for record in records if record.filtered]
    passing = [record for record in eligible if not record.missed(rows)]
    rest = [record for record in eligible if record.missed(rows)]
    passing.sort(key=lambda record: (record.area_um2, record.clock_low_ns, record.number))
    rest.sort(key=lambda record: (len(record.missed(rows)), sum(record.missed(rows).values()), record.area_um2,
                                  record.number))
    return passing + rest


def choose(records, rows, rejected=()):
    """The first trial in the order of the choice that no confirming run has rejected."""
    for record in order(records, rows):
        if record.number not in rejected:
            return record
    return None


def pareto(records):
    """Trials that no other beats on both energy and decision time."""
    measured = [record for record in records if "energy" in record.worst and "decision_time" in record.worst]
    front = []
    for record in measured:
        energy, delay = record.worst["energy"], record.worst["decision_time"]
        beaten = any(other.worst["energy"] <= energy and other.worst["decision_time"] <= delay
                     and (other.worst["energy"] < energy or other.worst["decision_time"] < delay)
                     for other in measured)
        if not beaten:
            front.append(record)
    return sorted(front, key=lambda record: record.worst["energy"])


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


def record_of(trial, bars):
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
    try:
        chosen = candidate(trial.params)
    except KeyError as error:
        raise SearchError(f"trial {trial.number} of the study lacks the parameter {error}") from None
    # the violations are formed again from the figures, so a study is read against today's bounds
    return Record(trial.number, dict(trial.params), area, worst, violations(worst, bars), reason, read,
                  chosen["clock_low_ns"])


# the study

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
    """The violations that the sampler ranks trials by; a stopped trial misses every constraint."""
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

    @property
    def rows(self):
        return constrained_rows(self.specification)

    def objective(self, trial):
        chosen = suggest(trial)
        text = sizing_text(chosen, f"Trial {trial.number} of the study {self.name}, written by citsam size.")
        outcome = evaluate(text, self.out / self.name / f"trial_{trial.number:04d}", self.root,
                           self.specification, self.cores)
        return self.store(trial, outcome)

    def store(self, trial, outcome):
        worst = figures(outcome)
        values = violations(worst, limits(self.specification))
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
    parasitics(search.root)
    if "seed" not in study.user_attrs:
        study.set_user_attr("seed", search.seed)
        study.set_user_attr("cores", workers * search.cores)
        study.set_user_attr("rows", list(search.rows))
        study.set_user_attr("sigma_bound_mv", SIGMA_BOUND_MV)
        study.set_user_attr("command", " ".join(["citsam", *sys.argv[1:]]))
        study.set_user_attr("commit", source)
        if not study.trials:
            for start in starts:
                study.enqueue_trial(parameters_of(start))
            study.set_user_attr("starts", [str(start.path) for start in starts])
    elif study.user_attrs["seed"] != search.seed:
        raise SearchError(f"the study {search.name!r} was started with seed {study.user_attrs.get('seed')}, "
                          f"not {search.seed}")
    elif study.user_attrs.get("rows") != list(search.rows):
        raise SearchError(f"the study {search.name!r} was started constraining the rows "
                          f"{', '.join(study.user_attrs.get('rows') or ['(none recorded)'])}, not "
                          f"{', '.join(search.rows)}")
    # other processes may share the study, so each stops once the study holds the count
    states = tuple(state for state in optuna.trial.TrialState if state != waiting)
    stop = optuna.study.MaxTrialsCallback(trials, states=states)
    study.optimize(search.objective, n_trials=remaining, n_jobs=max(1, workers), catch=(), callbacks=[stop])
    return study


def records(study, bars):
    import optuna

    found = []
    failed = []
    for trial in study.trials:
        if trial.state == optuna.trial.TrialState.COMPLETE:
            found.append(record_of(trial, bars))
        elif trial.state.is_finished():
            failed.append((trial.number, trial.system_attrs.get("fail_reason", trial.state.name.lower())))
    return found, failed


def describe(name, value, worst):
    unit = UNITS[name]
    if name in worst:
        return f"{name} {worst[name]:.4g} {unit} ({100 * value:+.1f} % of its limit)"
    return f"{name} not measured"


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


def confirm_candidate(record, out, root, specification, workers, seed):
    """Draw and extract one trial in a scratch copy, run the offset row there with signoff, and then the
    confirming Monte Carlo on the same netlist. The entry says whether the trial stands. A scratch copy
    that cannot be built or simulated stops the choice, and no verdict is kept for the trial."""
    from citsam import confirm

    names = list(specification.corners)
    row = specification.row("offset")
    limit = float(row.max)
    folder = Path(out).resolve() / "confirm"
    folder.mkdir(parents=True, exist_ok=True)
    stem = f"trial_{record.number:04d}"
    path = folder / f"{stem}.toml"
    path.write_text(sizing_text(candidate(record.params), f"Trial {record.number}, for a run of the offset row "
                                                          "in a scratch copy."))
    code, text = command(["make", "--no-print-directory", "candidate", f"CANDIDATE={path}", "CHECKS=drc,lvs"],
                         root, "candidate", folder / f"{stem}.out")
    if code:
        raise SearchError(f"trial {record.number} could not be built in a scratch copy ({last_lines(text, 1)})")

    # signoff's --only takes whole groups, so the offset bench runs alone under signoff sim, with the
    # row's samples and precharge level
    scratch = Path(root) / "build" / "candidates" / stem
    code, text = command(["signoff", "sim", "signoff/ltsa.toml", "offset", "--samples", str(row.samples),
                          "--at", f"pc={row.at['pc']}", "-j", str(workers), "--out", "build/offset_row"],
                         scratch, "offset", folder / f"{stem}_offset.out")
    # signoff sim exits non-zero when a row misses, and the row's figures are judged below, so only a run
    # that wrote no figures stops the choice
    try:
        rows = confirm.offset_row(scratch / "build" / "offset_row", names)
        cell = netlist.read(scratch / "build" / "extracted" / "ltsa.spice", "ltsa")
        offsets, _ = confirm.simulate(cell, specification, names, confirm.SAMPLES, seed, workers, folder / stem)
        confirm.write_samples(folder / stem / "samples.csv", offsets)
        results = [confirm.figures(name, offsets[name], limit, int(row.samples)) for name in names]
    except Exception as error:  # noqa: BLE001 - the choice stops on any failure to judge the candidate
        raise SearchError(f"trial {record.number} could not be judged in a scratch copy: {error} "
                          f"({last_lines(text, 1)})") from None
    entry = {"offset_row_mv": rows, "passed": False,
             "confirm": {result.corner: {"mean_mv": result.mean_mv, "sigma_mv": result.sigma_mv,
                                         "bound_mv": result.bound_mv, "probability": result.probability}
                         for result in results}}
    found = confirm.verdict(rows, results, limit)
    entry["passed"] = not found
    entry["verdict"] = "pass" if not found else found[0]
    return entry


def confirmed_choice(study, found, rows, out, root, specification, workers, seed, count):
    """Take trials in the order of the choice and confirm each in turn, at most count of them, until one
    stands. Each candidate's entry is kept in the study."""
    for _ in range(count):
        chosen = choose(found, rows, rejected(study))
        if chosen is None or chosen.number in confirmations(study):
            return chosen
        entry = confirm_candidate(chosen, out, root, specification, workers, seed)
        kept = study.user_attrs.get("confirmations", {})
        kept[str(chosen.number)] = entry
        study.set_user_attr("confirmations", kept)
        print(f"size: trial {chosen.number} in a scratch copy: {entry['verdict']}", file=sys.stderr)
    chosen = choose(found, rows, rejected(study))
    return chosen if chosen is not None and chosen.number in confirmations(study) else None
