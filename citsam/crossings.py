import resource
import shlex
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from citsam import corners, datasheet, datasheet_writer, shared
from citsam.shared import rst_table

CONFIGURATION = Path("signoff/crossings.toml")
SCALER = Path("signoff/scale_wiring.py")
FACTORS = (0.8, 1.2)
PASSIVE_CORNERS = ("ss_cold", "ss_hot", "ff_hot")
ROWS = ("offset", "decision_time", "energy", "kickback")
BESIDE_ROWS = ("energy", "kickback")
BENCHES = {"offset": "offset", "decision_time": "read", "energy": "read", "kickback": "read"}


class CrossingError(ValueError):
    pass


@dataclass(frozen=True)
class Case:
    name: str
    run: str
    corner: str
    rows: tuple
    plain: str
    what: str


def cases():
    """Each crossing, the run that holds it, and the plain corner set beside it."""
    found = []
    for corner, plain in (("sf_cold", "tt_cold"), ("sf_hot", "tt_hot"), ("fs_cold", "tt_cold"),
                          ("fs_hot", "tt_hot")):
        found.append(Case(corner, "plain", corner, ROWS, plain, "skewed process"))
    for corner, plain in (("ss_cold_1v14", "ss_cold"), ("ff_hot_1v14", "ff_hot")):
        found.append(Case(corner, "plain", corner, ROWS, plain, "supply 5 % low"))
    found.append(Case("ff_hot_1v26", "plain", "ff_hot_1v26", BESIDE_ROWS, "ff_hot", "supply 5 % high"))
    for factor in FACTORS:
        for corner in PASSIVE_CORNERS:
            found.append(Case(f"wire_{factor:g}_{corner}", f"wire_{factor:g}", corner, ROWS, corner,
                              f"wiring resistance and capacitance x {factor:g}"))
    return found


def plain_corners(found):
    names = []
    for case in found:
        for name in ((case.corner, case.plain) if case.run == "plain" else (case.plain,)):
            if name not in names:
                names.append(name)
    return names


def bench_failure(folder, bench, corner):
    """The first line in which a bench itself judged a run at this corner failed, if any."""
    for log in sorted((Path(folder) / "spec" / bench).glob(f"{corner}_*/run.log")):
        for line in log.read_text(errors="replace").splitlines():
            if f"{bench}: FAIL" in line:
                return line.strip()
    return None


@dataclass(frozen=True)
class Figure:
    worst: object
    stopped: str | None = None


def figures(folder, values, specification, corner, rows):
    """The worst value of each row at one corner of a run, or the bench's own failure where it printed one.
    A figure that is missing with no failure in the bench's log is a fault of the study."""
    found = {}
    for name in rows:
        row = specification.row(name)
        at = [value for value in values.get(name, []) if value.corner == corner]
        if at:
            found[name] = Figure(datasheet.worst_value(row, at))
            continue
        failure = bench_failure(folder, BENCHES[name], corner)
        if failure is None:
            raise CrossingError(f"{folder}: no {name} figure at {corner}, and the {BENCHES[name]} bench printed "
                                "no failure there")
        found[name] = Figure(None, failure)
    return found


@dataclass(frozen=True)
class Judged:
    case: Case
    figures: dict
    plain: dict
    failures: tuple


def judge(case, crossing, plain, specification):
    """A case fails where a row that is not out of reach is missed, or where the block stopped deciding."""
    failures = []
    for name, figure in crossing.items():
        row = specification.row(name)
        if figure.stopped:
            failures.append(f"{name}: {figure.stopped}")
        elif not figure.worst.met and not row.out_of_reach:
            limit = datasheet_writer.limit_text(row, "")
            failures.append(f"{name} {figure.worst.value.value:.4g} against {limit}".rstrip())
    if case.run != "plain":
        compared = [name for name in ("decision_time", "energy") if name in crossing]
        if compared and all(crossing[name].worst and plain[name].worst
                            and crossing[name].worst.value.value == plain[name].worst.value.value
                            for name in compared):
            raise CrossingError(f"{case.name} gives the figures of its plain corner {case.plain}, so its wiring "
                                "was not scaled")
    return Judged(case, crossing, plain, tuple(failures))


def worst_case(judged, name, specification):
    """The case whose figure of a row sits nearest its limit, and that figure."""
    row = specification.row(name)
    measured = [(entry.case.name, entry.figures[name].worst.value.value) for entry in judged
                if name in entry.figures and entry.figures[name].worst]
    if not measured:
        return None, None
    return min(measured, key=lambda item: datasheet.margin(row, item[1]))


def read_runs(folder, found):
    runs = {}
    for name in sorted({case.run for case in found}):
        runs[name] = datasheet.read_values(Path(folder) / name)
    return runs


def evaluate(folder, found, specification):
    runs = read_runs(folder, found)
    judged = []
    for case in found:
        crossing = figures(Path(folder) / case.run, runs[case.run], specification, case.corner, case.rows)
        plain = figures(Path(folder) / "plain", runs["plain"], specification, case.plain, case.rows)
        judged.append(judge(case, crossing, plain, specification))
    return judged


def corner_table(specification, path=CONFIGURATION):
    """The specification's corners and the crossing corners that the study's configuration adds."""
    import tomllib

    from citsam import corners

    try:
        table = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise CrossingError(f"{path}: cannot read the study's configuration ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise CrossingError(f"{path}: cannot parse the study's configuration ({error})") from None
    found = dict(specification.corners)
    for entry in table.get("corner", []):
        try:
            corner = corners.Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]),
                                    float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise CrossingError(f"{path}: a corner lacks a name, process, vdd or temp ({error})") from None
        found[corner.name] = corner
    return found


# running the study

def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def command(arguments, log, allowed=(0,)):
    """Run one step, keep its output, and fail on anything but a finished run."""
    with open(log, "w") as stream:
        result = subprocess.run(arguments, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = Path(log).read_text(errors="replace")
    if result.returncode not in allowed or "SIGNOFF ERROR" in text:
        last = text.strip().splitlines()[-1] if text.strip() else f"exit status {result.returncode}"
        raise CrossingError(f"{' '.join(str(part) for part in arguments[:3])} failed: {last}")
    return text


def simulate(extracted, folder, cores):
    """Scale the wiring twice, then run both benches on the plain and the scaled netlists."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    found = cases()
    started, before = time.monotonic(), children_seconds()
    for factor in FACTORS:
        scaled = folder / f"ltsa_wire_{factor:g}.spice"
        command([sys.executable, str(SCALER), str(extracted), f"{factor:g}", str(scaled)],
                folder / f"scale_{factor:g}.log")
    runs = {"plain": (plain_corners(found), None)}
    for factor in FACTORS:
        runs[f"wire_{factor:g}"] = (list(PASSIVE_CORNERS), folder / f"ltsa_wire_{factor:g}.spice")
    for name, (corners, netlist) in runs.items():
        arguments = ["signoff", "sim", str(CONFIGURATION), "read", "offset", "--corner", ",".join(corners),
                     "-j", str(cores), "--out", str(folder / name)]
        arguments += ["-D", f"extracted={netlist or extracted}"]
        # signoff sim exits 1 when a row is missed, which the energy row always is
        command(arguments, folder / f"{name}.log", allowed=(0, 1))
    return time.monotonic() - started, children_seconds() - before


# report

UNITS = {"offset": "mV", "decision_time": "ps", "energy": "fJ", "kickback": "mV"}
COLUMNS = (("offset", "Offset (mV)"), ("decision_time", "tdec (ps)"), ("energy", "Energy (fJ)"),
           ("kickback", "Kickback (mV)"))


def cell(figures, name):
    if name not in figures:
        return "not held"
    figure = figures[name]
    if figure.stopped:
        return "no decision"
    return f"{figure.worst.value.value:.1f}"


def conditions(specification, case, corners):
    corner = corners[case.corner]
    netlist = "extracted" if case.run == "plain" else f"wiring x {case.run.split('_')[1]}"
    return f"{corner.process}, {corner.vdd:g} V, {corner.temp:g} C, {netlist}"


def item(entry):
    return f"citsam:crossings:{entry.case.name}"


def pending_lines(judged):
    return [f"{item(entry):<36} {shared.listed(entry.failures)}, in doc/crossings.rst" for entry in judged
            if entry.failures]


def write_report(path, judged, specification, corners, command_text, commit, elapsed, core_seconds):
    rows = [("Case", "Conditions", *[title for _, title in COLUMNS], "Verdict")]
    for entry in judged:
        rows.append((entry.case.name, conditions(specification, entry.case, corners),
                     *[cell(entry.figures, name) for name, _ in COLUMNS],
                     "fails" if entry.failures else "holds"))
    beside = [("Case", "Plain corner", *[title for _, title in COLUMNS], "tdec change (%)")]
    for entry in judged:
        change = "-"
        if "decision_time" in entry.figures and entry.figures["decision_time"].worst \
                and entry.plain["decision_time"].worst:
            mine = entry.figures["decision_time"].worst.value.value
            plain = entry.plain["decision_time"].worst.value.value
            change = f"{100 * (mine / plain - 1):+.1f}"
        beside.append((entry.case.name, entry.case.plain, *[cell(entry.plain, name) for name, _ in COLUMNS], change))
    worst_rows = [("Row", "Limit", "Worst at the crossings", "Case")]
    for name, _ in COLUMNS:
        case, value = worst_case(judged, name, specification)
        row = specification.row(name)
        worst_rows.append((name, datasheet_writer.limit_text(row, UNITS[name]),
                           f"{value:.4g} {UNITS[name]}" if value is not None else "-", case or "-"))
    failing = [entry for entry in judged if entry.failures]
    lines = [
        "Crossing study",
        "==============",
        "",
        f"This report was written by ``{command_text}`` at {commit}. Do not edit it. Run the command again.",
        "",
        "The read and offset benches ran with ``signoff sim`` on the configuration ``signoff/crossings.toml``, "
        "which adds the crossing corners to those of the locked specification and is never the sign-off. The "
        "skewed corners sf and fs run at −40 C and 125 C, the supply runs 5 % low at ss −40 C and ff 125 C, and "
        "ff 125 C at 5 % high is held only against the energy and kickback rows. The passive crossing runs two "
        "copies of the extracted netlist with every wiring capacitor, and every wire resistor of an RC netlist, "
        "scaled by 0.8 and 1.2, written by "
        "``signoff/scale_wiring.py``, at ss −40 C, ss 125 C and ff 125 C. The offset row takes its 30 fixed "
        "samples at Vpc = VDD at each corner, and the read rows the worst of the three measured cycles.",
        "",
        "Each figure is the worst over its corner's values, the one nearest the limit. A case fails where a row "
        "is missed or the block stops deciding. The energy row is out of reach at every corner of the "
        "specification, so its figures are shown and compared but a miss of that row alone fails no case. It "
        "stays open in ``signoff/pending`` as ``ltsa:spec:energy``.",
        "",
        "Figures at the crossings",
        "------------------------",
        "",
        *rst_table(rows),
        "",
        "The plain corner beside each case",
        "---------------------------------",
        "",
        "The plain corner is the sign-off corner nearest the case: tt at the same temperature for a skewed "
        "corner, the same corner at 1.2 V for a supply case, and the same corner on the extracted netlist for a "
        "passive case. A passive case whose decision time and energy both equal its plain corner's would be a "
        "fault of the study.",
        "",
        *rst_table(beside),
        "",
        "Worst figure of each row",
        "------------------------",
        "",
        *rst_table(worst_rows),
        "",
        "Failing cases",
        "-------------",
        "",
    ]
    if failing:
        lines += ["Each failing case is listed in ``signoff/pending`` under its own item.", ""]
        lines += [f"- ``{item(entry)}``: {'; '.join(entry.failures)}." for entry in failing]
    else:
        lines += ["No case fails."]
    lines += ["", "Cost", "----", "",
              f"The study took {elapsed:.0f} s of wall time and {core_seconds / 60:.1f} core-minutes, counting "
              "signoff and every ngspice run that it waited for."]
    Path(path).write_text("\n".join(lines) + "\n")


def crossings_command(arguments):
    from citsam import agreement

    try:
        specification = corners.load(arguments.limits)
        found = cases()
        table = corner_table(specification)
        unknown = sorted({case.corner for case in found} - set(table))
        if unknown:
            raise CrossingError(f"{CONFIGURATION} defines no corner {', '.join(unknown)}")
        elapsed = core_seconds = None
        if not arguments.from_runs:
            if not arguments.extracted.exists():
                raise CrossingError(f"{arguments.extracted}: the extracted netlist is missing. Run make extract "
                                    "first.")
            elapsed, core_seconds = simulate(arguments.extracted, arguments.out, arguments.cores)
        judged = evaluate(arguments.out, found, specification)
    except (CrossingError, datasheet.DatasheetError, agreement.AgreementError, *shared.failures()) as error:
        print(f"crossings: FAIL: {error}")
        return 1

    for entry in judged:
        figures = ", ".join(f"{name} {cell(entry.figures, name)}" for name in entry.case.rows)
        verdict = f"fails with {shared.listed(entry.failures)}" if entry.failures else "holds"
        print(f"crossings: {entry.case.name}: {figures}. The case {verdict}.")
    if arguments.report:
        if elapsed is None:
            print("crossings: FAIL: a report needs the runs of this command, not --from-runs")
            return 1
        write_report(arguments.report, judged, specification, table, shlex.join(["citsam", *sys.argv[1:]]),
                     shared.commit(), elapsed, core_seconds)
        print(f"crossings: wrote {arguments.report}")
    for line in pending_lines(judged):
        print(f"crossings: open item {line}")
    return 0
