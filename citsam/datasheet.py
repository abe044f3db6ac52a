import hashlib
import json
import math
import re
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

from citsam import agreement, netlist, search

PORTS = (
    ("bl", "input", "Bitline. P3 passes it to outp while CLK is low."),
    ("blb", "input", "Complementary bitline. P4 passes it to outn while CLK is low."),
    ("outp", "output", "High after a decision for V(bl) above V(blb), low for the reverse. High while CLK is low."),
    ("outn", "output", "The complement of outp after a decision. High while CLK is low."),
    ("clk", "input", "Low samples the bitlines onto the outputs. The rising edge starts the decision."),
    ("en", "input", "High enables the foot device N4. Low leaves the latch without its tail current."),
    ("vdd", "supply", "Supply."),
    ("vss", "supply", "Ground and substrate."),
)
ROLES = {
    "N1": "input pair, drain on outp", "N2": "input pair, drain on outn",
    "P1": "latch load on outp", "P2": "latch load on outn",
    "P3": "pass device, bl to outp", "P4": "pass device, blb to outn",
    "N3": "clocked foot", "N4": "enable foot",
}
VIEWS = (
    ("Schematic", "xschem/ltsa.sch", "typed by xschem/ltsa_sch.py from the sizing file"),
    ("Symbol", "xschem/ltsa.sym", "the xschem symbol, in the port order above"),
    ("Layout", "build/ltsa/ltsa.gds", "make layout with mag/ltsa.tcl, not committed"),
    ("Abstract", "lef/ltsa.lef", "written by Magic with the layout"),
    ("Extracted netlist", "build/extracted/ltsa.spice", "signoff extract, not committed"),
    ("Behavioural model", "verilog/ltsa.v", "SystemVerilog for Icarus Verilog with -g2012"),
    ("Datasheet", "doc/datasheet.rst", "this file, with its plot doc/datasheet.png"),
)
EXTRACTION = {"rc": "with its wire resistance and capacitance", "c": "with its wiring capacitance alone"}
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
    values, failures = search.read_log(runs[0] / "run.log")
    if failures or len(values.get("tdec_ps", ())) != 2:
        raise DatasheetError(f"{runs[0]}/run.log: the read bench printed no two decision times")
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
    for name in ("TDEC_PS", "OFFSET_MV", "RESOLUTION_MV"):
        match = re.search(rf"parameter real {name} = ([-+0-9.eE]+)", text)
        if not match:
            raise DatasheetError(f"{path}: the model has no real parameter {name}")
        found[name] = float(match.group(1))
    return found


# the datasheet

def limit_text(row, unit):
    if row.min is not None and row.max is not None:
        if float(row.min) == -float(row.max):
            return f"within ±{float(row.max):g} {unit}"
        return f"{float(row.min):g} to {float(row.max):g} {unit}"
    if row.max is not None:
        return f"at most {float(row.max):g} {unit}"
    return f"at least {float(row.min):g} {unit}"


def status_text(worst):
    if worst.met:
        return "met, stretch" if worst.row.stretch else "met"
    if worst.row.out_of_reach:
        return "open, out of reach"
    return "missed, stretch" if worst.row.stretch else "open"


def read_figures(values, names):
    """The worse cycle's decision time and energy at each corner."""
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


def plot(figures, limits, path, made_by):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    names = list(figures)
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.0))
    for axis, key, label, limit in ((axes[0], "tdec_ps", "decision time (ps)", limits[0]),
                                    (axes[1], "energy_fj", "energy (fJ)", limits[1])):
        axis.plot(names, [figures[name][key] for name in names], "o-", markersize=4)
        axis.axhline(limit, color="firebrick", linestyle="--", linewidth=1, label=f"limit {limit:g}")
        axis.set_ylabel(label)
        axis.set_ylim(0, max(limit, max(figures[name][key] for name in names)) * 1.15)
        axis.tick_params(axis="x", labelrotation=45, labelsize=7)
        axis.legend(fontsize=7, loc="lower right")
    figure.suptitle("ltsa: read bench at each corner, worse of the two measured cycles", fontsize=9)
    figure.text(0.01, 0.01, made_by, fontsize=5)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=110)
    plt.close(figure)


def rst(rows):
    from citsam.report import rst_table

    return rst_table([tuple(str(cell) for cell in row) for row in rows])


@dataclass
class Sources:
    run: Path
    commit: str
    command: str
    fit: tuple
    confirm: tuple


def write(path, sources, specification, chosen, worst, figures, fit, confirmed, pending, clock, model, parasitics):
    path = Path(path)
    names = list(specification.row("decision_time").corners)
    at = specification.row("decision_time").at
    corner_table = specification.corners
    by_name = {entry.row.name: entry for entry in worst}
    units = {name: unit for name, unit in (("offset", "mV"), ("decision_time", "ps"), ("energy", "fJ"),
                                           ("kickback", "mV"), ("area", "um2"), ("sigma_model", "%"),
                                           ("sigma_ratio", "%"), ("offset_pc07", "mV"), ("leakage", "nA"))}
    tdec = by_name["decision_time"]
    offset_corner = max(confirmed, key=lambda name: confirmed[name]["Figure (mV)"])
    high_s, edge_s = clock
    temps = sorted({corner.temp for corner in corner_table.values()})
    processes = sorted({corner.process for corner in corner_table.values()}, key="tt ss ff".split().index)
    supplies = sorted({corner.vdd for corner in corner_table.values()})

    lines = [
        "Latch-type sense amplifier ltsa",
        "===============================",
        "",
        f"This datasheet was generated by ``{sources.command}`` at {sources.commit}. Do not edit it. Run the "
        "command again.",
        "",
        f"Its figures come from the run of ``signoff run signoff/ltsa.toml`` in ``{sources.run}``, whose inputs are "
        f"the files of {sources.commit}, from the fit report written by ``{sources.fit[0]}`` at {sources.fit[1]}, and "
        f"from the confirming report written by ``{sources.confirm[0]}`` at {sources.confirm[1]}.",
        "",
        "The block",
        "---------",
        "",
        "ltsa is a latch-type sense amplifier for an SRAM column on sky130A. While CLK is low, the pass devices "
        "P3 and P4 copy the bitlines onto the latch outputs. When CLK rises, the pass devices turn off, the foot "
        "device N3 turns on, and the cross-coupled input pair N1 and N2 with the loads P1 and P2 regenerates the "
        "difference into a full-swing decision. EN gates the second foot device N4. The input pair is sized for "
        "the offset row by its measured mismatch sensitivity, and every row below holds on the netlist extracted "
        f"from the layout {EXTRACTION[parasitics]}. The sizes come from ``{chosen.path}``.",
        "",
    ]
    lines += rst([("Device", "Role", "Model", "W / L (um)", "Fingers")] +
                 [(name, ROLES[name], device.model, f"{device.w:g} / {device.l:g}", device.fingers)
                  for name, device in chosen.devices.items()])
    lines += ["", "Ports", "-----", "", "The ports are in the order of the schematic's symbol.", ""]
    lines += rst([("Port", "Direction", "Function")] + list(PORTS))
    lines += [
        "", "Operating conditions", "--------------------", "",
        "Every row of the specification holds at each of these corners on the netlist extracted "
        f"{EXTRACTION[parasitics]}.", "",
    ]
    lines += rst([
        ("Condition", "Value"),
        ("Supply VDD", ", ".join(f"{value:g} V" for value in supplies)),
        ("Process corners", ", ".join(processes)),
        ("Temperature", ", ".join(f"{value:g} C" for value in temps)),
        ("Bitline precharge Vpc", f"{float(at['pc']):g} VDD"),
        ("Load on each output", f"{netlist.spice_number(str(at['cload'])) * 1e15:g} fF"),
        ("Bitline capacitance", f"{netlist.spice_number(str(at['cbl'])) * 1e15:g} fF"),
        ("Input for the decision time", f"{float(at['dvin']) * 1000:g} mV"),
        ("CLK high", f"{high_s * 1e9:g} ns with {edge_s * 1e12:g} ps edges"),
        ("Minimum CLK low", f"{chosen.clock_low_ns:g} ns"),
    ])
    lines += [
        "", "The minimum CLK-low time is the time in which the pass devices return both outputs to their "
        "bitlines and erase the previous decision to within 1 mV, which the read bench checks at every corner.",
        "", "Specification", "-------------", "",
        "The worst figure of each row over its corners and conditions is the one nearest its limit.", "",
    ]
    rows = [("Row", "Limit", "Worst", "At", "Status")]
    for entry in worst:
        unit = units.get(entry.row.name, "")
        rows.append((entry.row.name, limit_text(entry.row, unit), f"{entry.value.value:.4g} {unit}",
                     entry.value.where or "-", status_text(entry)))
    lines += rst(rows)
    lines += [
        "", f"The worst decision time, {tdec.value.value:.1f} ps at {tdec.value.corner}, is the figure that the read "
        "bench printed in its log of the same run.",
        "", "Decision time and energy", "------------------------", "",
        "Each figure is the worse of the read bench's two measured cycles at the corner.", "",
    ]
    lines += rst([("Corner", "tdec (ps)", "Energy (fJ)")] +
                 [(name, f"{figures[name]['tdec_ps']:.1f}", f"{figures[name]['energy_fj']:.1f}") for name in names])
    lines += ["", ".. image:: datasheet.png", "   :alt: decision time and energy at each corner", ""]
    lines += [
        "Offset", "------", "",
        "The datasheet's offset is the confirming figure, \\|mean\\| + 3 times the upper 95 % bound of sigma of "
        "the confirming Monte Carlo at Vpc = VDD. The probability is the chance that the offset row's fixed "
        f"samples of a fresh draw exceed its limit. The worst figure is {confirmed[offset_corner]['Figure (mV)']:.2f} "
        f"mV at {offset_corner}.", "",
    ]
    lines += rst([("Corner", "Mean (mV)", "Sigma (mV)", "Upper sigma (mV)", "Offset (mV)", "Probability")] +
                 [(name, f"{confirmed[name]['Mean (mV)']:+.2f}", f"{confirmed[name]['Sigma (mV)']:.2f}",
                   f"{confirmed[name]['Upper sigma (mV)']:.2f}", f"{confirmed[name]['Figure (mV)']:.2f}",
                   f"{confirmed[name]['Probability']:.4f}") for name in names])
    lines += [
        "", "Mismatch sensitivity", "--------------------", "",
        "The offset is fitted as a·Diff(Vtn) + b·Diff(Vtp) + c on wide Monte Carlo samples. At tt:", "",
    ]
    lines += rst([("Vpc (VDD)", "a", "b", "c (mV)", "cc_n", "cc_p")] +
                 [(f"{row['Vpc (VDD)']:g}", f"{row['a']:.3f}", f"{row['b']:.3f}", f"{row['c (mV)']:.2f}",
                   f"{row['cc_n']:.3f}", f"{row['cc_p']:.3f}") for row in fit])
    lines += [
        "", "Behavioural model", "-----------------", "",
        "``verilog/ltsa.v`` models the block for logic simulation. The bitlines are real inputs in volts, and the "
        "power pins appear only with ``USE_POWER_PINS`` defined.", "",
    ]
    lines += rst([("Parameter", "Default", "Meaning"),
                  ("TDEC_PS", f"{model['TDEC_PS']:g}", "Delay from the CLK rise to the decision, the worst decision time"),
                  ("OFFSET_MV", f"{model['OFFSET_MV']:g}", "Input offset added to V(bl) − V(blb)"),
                  ("RESOLUTION_MV", f"{model['RESOLUTION_MV']:g}",
                   "An input within this of the trip point leaves both outputs X")])
    lines += ["", "Hand-over views", "---------------", ""]
    lines += rst([("View", "File", "Made by")] + list(VIEWS))
    lines += ["", "Open items", "----------", ""]
    if pending:
        lines += ["These items of ``signoff/pending`` are not met or not built, with their reasons.", ""]
        for key, reason in pending:
            lines += [f"- ``{key}``: {reason}"]
    else:
        lines += ["``signoff/pending`` holds no open item."]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    plot(figures, (float(specification.row("decision_time").max), float(specification.row("energy").max)),
         path.with_suffix(".png"), f"{sources.command}, {sources.commit}")


def generate(arguments):
    from citsam import corners, report, sizing

    try:
        parasitics = search.parasitics(Path.cwd())
    except search.SearchError as error:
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
    model = model_defaults(arguments.model)
    if round(model["TDEC_PS"], 1) != round(tdec.value.value, 1):
        raise DatasheetError(f"{arguments.model}: TDEC_PS is {model['TDEC_PS']:g} where the worst decision time "
                             f"is {tdec.value.value:.1f} ps")
    missing = [file for _, file, made in VIEWS if "not committed" not in made and not Path(file).exists()
               and Path(file) != Path("doc/datasheet.rst")]
    if missing:
        raise DatasheetError(f"the hand-over view {missing[0]} is missing")
    sources = Sources(arguments.run, report.commit(), shlex.join(["citsam", *sys.argv[1:]]), fit_source,
                      confirm_source)
    write(arguments.out, sources, specification, chosen, worst, figures, fit, confirmed,
          pending_rows(arguments.pending), bench_clock(arguments.bench), model, parasitics)
    return worst
