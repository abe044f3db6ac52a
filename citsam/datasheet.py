import hashlib
import json
import math
import re
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

from citsam import agreement, datasheet_writer, netlist, search_space, search_trial, shared

FIT_COLUMNS = ("Corner", "Vpc (VDD)", "a", "b", "c (mV)", "cc_n", "cc_p")
CONFIRM_COLUMNS = ("Corner", "Mean (mV)", "Sigma (mV)", "Upper sigma (mV)", "Figure (mV)", "Probability")


class DatasheetError(ValueError):
    pass


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float

    @property
    def corner(self):
        return self.where.split()[0] if self.where else ""


@dataclass(frozen=True)
class Worst:
    row: object
    value: Value
    met: bool


def margin(row, value):
    """How far a value sits inside its row's limits, negative outside."""
    sides = []
    if row.max is not None:
        sides.append(float(row.max) - value)
    if row.min is not None:
        sides.append(value - float(row.min))
    if not sides:
        raise DatasheetError(f"row {row.name} has no limit")
    return min(sides)


def worst_value(row, values):
    """The value of a row with the least margin to its limits, the greatest for a maximum and the least
    for a minimum."""
    if not values:
        raise DatasheetError(f"the spec table holds no value of row {row.name}")
    chosen = min(values, key=lambda entry: margin(row, entry.value))
    return Worst(row, chosen, margin(row, chosen.value) >= 0)


def read_values(run):
    path, table = agreement.values_table(run)
    found = {}
    for line, entry in enumerate(table, 2):
        try:
            value = float(entry["value"])
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}:{line}: cannot read the value {entry['value']!r}") from None
        if not math.isfinite(value) or not entry.get("row"):
            raise DatasheetError(f"{path}:{line}: the value or its row is missing")
        found.setdefault(entry["row"], []).append(Value(entry["row"], entry.get("where") or "", value))
    return found


def read_report(run):
    path = Path(run) / "report.json"
    try:
        report = json.loads(path.read_text())
    except OSError:
        raise DatasheetError(f"{path}: no report; run signoff first") from None
    except ValueError as error:
        raise DatasheetError(f"{path}: cannot parse the report ({error})") from None
    if not isinstance(report, dict) or not isinstance(report.get("figures"), dict):
        raise DatasheetError(f"{path}: the report holds no figures")
    if not isinstance(report.get("inputs"), dict) or not report["inputs"]:
        raise DatasheetError(f"{path}: the report names no inputs")
    return report


def stale_inputs(report, root):
    """The inputs of the run whose files have changed since, or are gone."""
    changed = []
    for name, digest in report["inputs"].items():
        path = Path(root) / name
        try:
            if hashlib.sha256(path.read_bytes()).hexdigest() != digest:
                changed.append(name)
        except OSError:
            changed.append(name)
    return changed


def worst_rows(specification, values, report):
    found = []
    for row in specification.rows.values():
        worst = worst_value(row, values.get(row.name, []))
        key = f"spec.{row.name}"
        if key not in report["figures"]:
            raise DatasheetError(f"report.json holds no figure {key}")
        figure = report["figures"][key]
        if isinstance(figure, bool) or not isinstance(figure, (int, float)):
            raise DatasheetError(f"report.json holds {figure!r} for {key} where a number belongs")
        if not math.isclose(figure, worst.value.value, rel_tol=1e-9, abs_tol=1e-12):
            raise DatasheetError(f"the worst {row.name} of the spec table, {worst.value.value:.6g}, is not the "
                                 f"figure {figure:.6g} of report.json")
        found.append(worst)
    return found


def logged_tdec(run, corner):
    """The decision times that the read bench printed at one corner of a run."""
    runs = sorted((Path(run) / "spec" / "read").glob(f"{corner}_cbl_*"))
    if len(runs) != 1:
        raise DatasheetError(f"{run}: {len(runs)} runs of the read bench at {corner}, not 1")
    values, failures = search_trial.read_log(runs[0] / "run.log")
    measured = len(search_trial.MEASURED_CYCLES)
    if failures or len(values.get("tdec_ps", ())) != measured:
        raise DatasheetError(f"{runs[0]}/run.log: the read bench printed no {measured} decision times")
    return values["tdec_ps"]


def check_decision_time(run, worst):
    logged = max(logged_tdec(run, worst.value.corner))
    if not math.isclose(logged, worst.value.value, rel_tol=1e-9):
        raise DatasheetError(f"the worst decision time {worst.value.value:.6g} ps at {worst.value.corner} is not "
                             f"the read bench's {logged:.6g} ps in its log")
    return logged


def rst_table_rows(text, columns, path):
    """The rows of the first simple table of a report whose header holds the named columns."""
    lines = text.splitlines()
    for index in range(len(lines) - 2):
        rule = lines[index]
        if not re.fullmatch(r"=+( +=+)*", rule or "x"):
            continue
        spans = [(match.start(), match.end()) for match in re.finditer(r"=+", rule)]
        header = [lines[index + 1][start:end if number < len(spans) - 1 else None].strip()
                  for number, (start, end) in enumerate(spans)]
        if not all(column in header for column in columns) or lines[index + 2] != rule:
            continue
        rows = []
        for line in lines[index + 3:]:
            if line == rule:
                return [dict(zip(header, row)) for row in rows]
            rows.append([line[start:spans[number + 1][0] if number < len(spans) - 1 else None].strip()
                         for number, (start, _) in enumerate(spans)])
        raise DatasheetError(f"{path}: the table of {', '.join(columns)} has no closing rule")
    raise DatasheetError(f"{path}: no table of {', '.join(columns)}")


def report_text(path, what):
    try:
        return Path(path).read_text()
    except OSError:
        raise DatasheetError(f"{path}: no {what}") from None


def written_by(text, path):
    match = re.search(r"This report was written by ``(.+?)`` at (.+?)\. Do not edit", text)
    if not match:
        raise DatasheetError(f"{path}: the report does not name the command and commit that wrote it")
    return match.group(1), match.group(2)


def numbers(row, columns, path):
    found = {}
    for column in columns:
        try:
            value = float(row[column].replace("−", "-"))
        except (KeyError, ValueError):
            raise DatasheetError(f"{path}: cannot read {column} {row.get(column)!r} of {row.get('Corner')}") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: {column} of {row.get('Corner')} is not a finite number")
        found[column] = value
    return found


def fit_rows(path):
    text = report_text(path, "fit report")
    rows = [row for row in rst_table_rows(text, FIT_COLUMNS, path) if row["Corner"] == "tt"]
    if not rows:
        raise DatasheetError(f"{path}: the fit table has no row at tt")
    return [numbers(row, FIT_COLUMNS[1:], path) for row in rows], written_by(text, path)


def confirm_rows(path, names):
    text = report_text(path, "confirming report")
    rows = {row["Corner"]: row for row in rst_table_rows(text, CONFIRM_COLUMNS, path)}
    missing = [name for name in names if name not in rows]
    if missing:
        raise DatasheetError(f"{path}: the confirming table has no row at {', '.join(missing)}")
    return {name: numbers(rows[name], CONFIRM_COLUMNS[1:], path) for name in names}, written_by(text, path)


def least_clock_low(path):
    """The least CLK-low time of the block and its corner, from the CLK-low report, with its source."""
    text = report_text(path, "CLK-low report")
    match = re.search(r"The least CLK-low time of the block is (\d+) ps, at (\w+)\.", text)
    if not match:
        raise DatasheetError(f"{path}: the report gives no least CLK-low time of the block")
    return (int(match.group(1)), match.group(2)), written_by(text, path)


def pending_rows(path):
    rows = []
    for line in report_text(path, "list of open items").splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}: the open item {parts[0]!r} gives no reason")
        rows.append((parts[0], parts[1].strip()))
    return rows


def bench_clock(path):
    text = report_text(path, "read bench")
    match = re.search(r"^\.param thigh=(\S+) tedge=(\S+) ", text, re.MULTILINE)
    if not match:
        raise DatasheetError(f"{path}: the read bench sets no CLK-high time and edge")
    return netlist.spice_number(match.group(1)), netlist.spice_number(match.group(2))


def model_defaults(path):
    text = report_text(path, "behavioural model")
    found = {}
    for name in ("TDEC_PS", "OFFSET_MV", "RESOLUTION_MV", "TLOW_MIN_PS"):
        match = re.search(rf"parameter real {name} = ([-+0-9.eE]+)", text)
        if not match:
            raise DatasheetError(f"{path}: the model has no real parameter {name}")
        found[name] = float(match.group(1))
    return found


def read_figures(values, names):
    """The worst cycle's decision time and energy at each corner."""
    found = {}
    for name in names:
        entry = {}
        for row, key in (("decision_time", "tdec_ps"), ("energy", "energy_fj")):
            at = [value.value for value in values.get(row, []) if value.corner == name]
            if not at:
                raise DatasheetError(f"the spec table holds no {row} at {name}")
            entry[key] = max(at)
        found[name] = entry
    return found


def generate(arguments):
    from citsam import corners, sizing

    try:
        parasitics = search_trial.parasitics(Path.cwd())
    except search_space.SearchError as error:
        raise DatasheetError(str(error)) from None
    specification = corners.load(arguments.limits)
    chosen = sizing.load(arguments.sizing)
    run_report = read_report(arguments.run)
    stale = stale_inputs(run_report, Path.cwd())
    if stale:
        raise DatasheetError(f"{arguments.run} is not a run of these files: {', '.join(stale[:3])} changed since")
    values = read_values(arguments.run)
    worst = worst_rows(specification, values, run_report)
    tdec = next(entry for entry in worst if entry.row.name == "decision_time")
    check_decision_time(arguments.run, tdec)
    names = list(specification.row("decision_time").corners)
    figures = read_figures(values, names)
    fit, fit_source = fit_rows(arguments.fit)
    confirmed, confirm_source = confirm_rows(arguments.confirm, names)
    least, least_source = least_clock_low(arguments.clock_low)
    model = model_defaults(arguments.model)
    if round(model["TDEC_PS"], 1) != round(tdec.value.value, 1):
        raise DatasheetError(f"{arguments.model}: TDEC_PS is {model['TDEC_PS']:g} where the worst decision time "
                             f"is {tdec.value.value:.1f} ps")
    if model["TLOW_MIN_PS"] != least[0]:
        raise DatasheetError(f"{arguments.model}: TLOW_MIN_PS is {model['TLOW_MIN_PS']:g} where the least CLK-low "
                             f"time is {least[0]} ps")
    missing = [file for _, file, made in datasheet_writer.VIEWS
               if "not committed" not in made and not Path(file).exists() and Path(file) != Path("doc/datasheet.rst")]
    if missing:
        raise DatasheetError(f"the hand-over view {missing[0]} is missing")
    sources = datasheet_writer.Sources(arguments.run, shared.commit(), shlex.join(["citsam", *sys.argv[1:]]),
                                       fit_source, confirm_source, least_source)
    datasheet_writer.write(arguments.out, sources, specification, chosen, worst, figures, fit, confirmed,
                           pending_rows(arguments.pending), bench_clock(arguments.bench), model, parasitics, least)
    return worst


def datasheet_command(arguments):
    try:
        worst = generate(arguments)
    except (DatasheetError, agreement.AgreementError, *shared.failures()) as error:
        print(f"datasheet: FAIL: {error}")
        return 1
    for entry in worst:
        print(f"datasheet: {entry.row.name}: {entry.value.value:.4g} at {entry.value.where or '-'}, "
              f"{datasheet_writer.status_text(entry)}")
    print(f"datasheet: wrote {arguments.out}")
    return 0
