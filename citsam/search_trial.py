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
from citsam.search_space import STRETCH_LEVEL, SearchError, describe, limits, violations

READ_CORNERS = ("ss_cold", "ss_hot", "ff_cold", "ff_hot")
# ss_cold has the largest a at VDD of the starting block, ss_hot its worst row 6 at 0.7 VDD, and ff_hot
# the largest model sigma at 0.7 VDD of the block of trial 2 of ltsa-rc
MONTE_CARLO_CORNERS = ("ss_cold", "ss_hot", "ff_hot")
# the corners of a study that recorded none
EARLIER_MONTE_CARLO_CORNERS = ("ss_cold", "ss_hot")
MONTE_CARLO_LEVELS = (1.0, 0.7)
MONTE_CARLO_SAMPLES = 50
MONTE_CARLO_SEED = 1
# decks of 10 copies for the variant, whose RC netlist costs twice the core time a copy in decks of 25
MONTE_CARLO_COPIES = {"ltsa": 25, "clsa": 10}


class Infeasible(Exception):
    def __init__(self, stage, detail):
        super().__init__(f"{stage}: {detail}")
        self.stage = stage
        self.detail = detail


# trial folders

CONFIGURATION = """include = "signoff/{cell}.limits.toml"

[library]
cells = ["{cell}"]
layout = "build/{cell}/{cell}.gds"
schematic = "build/{cell}/{cell}.spice"

[[bench]]
name = "read"
deck = "benches/{deck}"
"""

READ_DECKS = {"ltsa": "read.sp", "clsa": "clsa_read.sp"}
LINKED = ("Makefile", "mag", "citsam", "benches")
SIGNOFF_CONFIGURATION = Path("signoff/ltsa.toml")
PARASITICS = ("c", "rc")

# the make targets that draw a cell's schematic netlist, clock and layout, and that extract it
DRAWN = {"ltsa": ("sizing", "netlist", "layout"), "clsa": ("clsa",)}
EXTRACTED = {"ltsa": ("extract",), "clsa": ("build/extracted/clsa.spice",)}


def signoff_configuration(cell):
    return Path("signoff") / f"{cell}.toml"


def parasitics(root, cell="ltsa"):
    """The parasitics that the project's sign-off configuration extracts the cell with, "c" unless set."""
    path = Path(root) / signoff_configuration(cell)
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
    values = [entry["parasitics"] for entry in entries if entry.get("name") == cell and "parasitics" in entry]
    if len(set(map(repr, values))) > 1:
        raise SearchError(f"{path}: two [[cell]] entries of {cell} set parasitics")
    value = values[0] if values else library.get("parasitics", "c")
    if value not in PARASITICS:
        raise SearchError(f'{path}: parasitics of {cell} is {value!r} where "c" or "rc" belongs')
    return value


def configuration(root, cell="ltsa"):
    """The trial's configuration, which extracts with the parasitics of the sign-off configuration."""
    if cell not in READ_DECKS:
        raise SearchError(f"the search has no read deck for a cell named {cell!r}")
    return (CONFIGURATION.format(cell=cell, deck=READ_DECKS[cell])
            + f'\n[[cell]]\nname = "{cell}"\nparasitics = "{parasitics(root, cell)}"\n')


def prepare(folder, root, text, cell="ltsa"):
    """A run folder that holds one candidate as a project of its own, so that signoff's
    build/extracted and build/signoff stay apart from every other trial's."""
    folder = Path(folder)
    trial_configuration = configuration(root, cell)
    if folder.exists():
        shutil.rmtree(folder)
    for part in ("signoff", "sizing", "xschem"):
        (folder / part).mkdir(parents=True)
    for name in LINKED:
        (folder / name).symlink_to(root / name)
    for name in (f"{cell}.sym", f"{cell}_sch.py"):
        (folder / "xschem" / name).symlink_to(root / "xschem" / name)
    shutil.copyfile(root / "signoff" / f"{cell}.limits.toml", folder / "signoff" / f"{cell}.limits.toml")
    (folder / "signoff" / f"{cell}.toml").write_text(trial_configuration)
    (folder / "sizing" / f"{cell}.toml").write_text(text)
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


def draw(folder, cell="ltsa"):
    code, text = command([sys.executable, f"xschem/{cell}_sch.py", f"sizing/{cell}.toml", f"xschem/{cell}.sch"],
                         folder, "schematic", "schematic.out")
    if code:
        raise Infeasible("schematic", last_lines(text))
    code, text = command(["make", "--no-print-directory", *DRAWN[cell]], folder, "generator", "generator.out")
    if code:
        raise Infeasible("generator", last_lines(text))
    return layout_area(folder / "build" / cell / f"{cell}.gds")


def judge_layout(folder, cell="ltsa"):
    code, text = command(["signoff", "run", str(signoff_configuration(cell)), "--only", "drc,lvs"], folder, "drc",
                         "signoff_drc.out")
    report = folder / "build" / "signoff" / cell / "report.json"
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
    code, text = command(["make", "--no-print-directory", *EXTRACTED[cell]], folder, "lvs", "extract.out")
    if code:
        raise Infeasible("lvs", last_lines(text))
    return folder / "build" / "extracted" / f"{cell}.spice"


ENERGY_TERMS = ("energy_vdd_fj", "energy_clk_fj", "energy_en_fj", "energy_bl_fj")
# the read bench's measured cycles: the first read from the settled sampling state, and two that
# follow a decision of the other sign
MEASURED_CYCLES = (1, 3, 5)


def own_checks(gds, extracted, cell="ltsa"):
    """The project's own layout checks, which the block must also pass in make test."""
    from citsam import layout_rules

    try:
        result = layout_rules.check_layout(gds, cell)
    except layout_rules.CheckError as error:
        raise Infeasible("check-layout", str(error)) from None
    if not result.passed:
        raise Infeasible("check-layout", result.failures[0])
    try:
        symmetry = layout_rules.check_symmetry(extracted, cell)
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
    measured = len(MEASURED_CYCLES)
    count = len(values.get("tdec_ps", ()))
    if count == measured:
        names = ("tdec_ps", "energy_fj", "kick_mv")
    elif count == 0:
        names = ENERGY_TERMS
    else:
        raise Infeasible("read", f"{where} printed {count} values of tdec_ps, not {measured}")
    for name in names:
        if len(values.get(name, ())) != measured:
            raise Infeasible("read", f"{where} printed {len(values.get(name, ()))} values of {name}, not {measured}")
    if count == measured:
        for name in names:
            figures[name] = max(values[name])
    else:
        figures["energy_fj"] = max(sum(values[name][cycle] for name in ENERGY_TERMS) for cycle in range(measured))
    return figures


def read_bench(folder, cores, dvin, cell="ltsa"):
    out = folder / "build" / "read"
    code, text = command(["signoff", "sim", str(signoff_configuration(cell)), "read", "--corner",
                          ",".join(READ_CORNERS), "-j", str(cores), "--out", "build/read"], folder, "read", "read.out")
    results = {}
    for corner in READ_CORNERS:
        runs = sorted((out / "spec" / "read").glob(f"{corner}_cbl_*"))
        if len(runs) != 1 or not (runs[0] / "run.log").exists():
            raise Infeasible("read", f"no run of the read bench at {corner} ({last_lines(text)})")
        values, failures = read_log(runs[0] / "run.log")
        results[corner] = read_figures(values, failures, f"the read bench at {corner}", dvin)
    return results


def monte_carlo(folder, extracted, chosen_sizing, specification, workers):
    from citsam import fit, montecarlo, pelgrom

    constants = pelgrom.constants(specification.kit)
    cell = netlist.read(extracted, chosen_sizing.cell)
    results = {}
    for name in MONTE_CARLO_CORNERS:
        corner = specification.corner(name)
        header = tuple(kit.corner_lines(corner.process, corner.temp, corner.vdd, specification.kit))
        bench = montecarlo.Bench(cell, header, corner.vdd, MONTE_CARLO_LEVELS)
        copies = MONTE_CARLO_COPIES[chosen_sizing.cell]
        chunks = montecarlo.plan(MONTE_CARLO_SAMPLES, copies, 1000 * MONTE_CARLO_SEED)
        samples = montecarlo.run(bench, chunks, folder / "montecarlo" / name, workers)
        fits = fit.fit_levels(bench, samples)
        levels = {level: level_figures(bench, fits[level], chosen_sizing, constants) for level in MONTE_CARLO_LEVELS}
        results[name] = {"levels": levels, "core_seconds": samples.seconds}
    return results


def level_figures(bench, result, chosen_sizing, constants):
    """The fitted terms of one level, the model sigma from the kit's constants and the sigma error of row 6.
    The LTSA keeps its two-term fit, and any other cell has a term for every pair."""
    from citsam import fit_report_pairs, model, pelgrom

    if not bench.own_pairs:
        sigma_n = pelgrom.sigma_dvtn(chosen_sizing, constants)
        sigma_p = pelgrom.sigma_dvtp(chosen_sizing, constants)
        figures = {"a": result.a, "b": result.b, "c_mv": result.c * 1e3,
                   "sigma_mv": model.predicted_sigma(result.coefficients, sigma_n, sigma_p) * 1e3}
    else:
        terms = {fit_report_pairs.coefficient_name(pair): result.coefficients[pair.name] for pair in bench.pairs}
        sigma = math.sqrt(sum((result.coefficients[pair.name] * pelgrom.sigma_pair(chosen_sizing, constants, pair))
                              ** 2 for pair in bench.pairs))
        figures = {**terms, "c_mv": result.c * 1e3, "sigma_mv": sigma * 1e3}
    figures["sigma_mc_mv"] = result.sigma_simulated * 1e3
    figures["row6_pct"] = (result.sigma_predicted / result.sigma_simulated - 1) * 100
    return figures


def stretch_sigma(montecarlo):
    """The greatest model sigma at the stretch row's level over the Monte Carlo corners, and its corner.
    A corner without a fit at that level fails."""
    if not montecarlo:
        raise SearchError("no Monte Carlo corner to take the stretch figure from")
    found = []
    for corner, levels in montecarlo.items():
        entry = levels.get(STRETCH_LEVEL)
        if entry is None or "sigma_mv" not in entry:
            raise SearchError(f"the fit at {corner} has no model sigma at Vpc = {STRETCH_LEVEL:g} VDD")
        found.append((corner, entry["sigma_mv"]))
    return max(found, key=lambda item: item[1])


@dataclass
class Outcome:
    area_um2: float | None = None
    read: dict = field(default_factory=dict)
    montecarlo: dict = field(default_factory=dict)
    reason: str | None = None
    seconds: float = 0.0


def evaluate(text, folder, root, specification, cores=4, cell="ltsa"):
    """Draw, judge, extract and simulate one candidate in its own run folder."""
    started = time.monotonic()
    outcome = Outcome()
    try:
        try:
            folder = prepare(folder, Path(root).resolve(), text, cell)
        except SearchError as error:
            raise Infeasible("configuration", str(error)) from None
        try:
            chosen_sizing = sizing.load(folder / "sizing" / f"{cell}.toml")
        except sizing.SizingError as error:
            raise Infeasible("sizing", str(error)) from None
        if chosen_sizing.cell != cell:
            raise Infeasible("sizing", f"the sizing file sizes the cell {chosen_sizing.cell}, not {cell}")
        outcome.area_um2 = draw(folder, cell)
        extracted = judge_layout(folder, cell)
        own_checks(folder / "build" / cell / f"{cell}.gds", extracted, cell)
        outcome.read = read_bench(folder, cores, float(specification.row("decision_time").at["dvin"]), cell)
        if all("energy_fj" in figures and "tdec_ps" in figures for figures in outcome.read.values()):
            outcome.montecarlo = monte_carlo(folder, extracted, chosen_sizing, specification, cores)
            try:
                stretch_sigma({corner: entry["levels"] for corner, entry in outcome.montecarlo.items()})
            except SearchError as error:
                raise Infeasible("montecarlo", str(error)) from None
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
    if outcome.montecarlo:
        levels = [entry["levels"] for entry in outcome.montecarlo.values()]
        top = max(MONTE_CARLO_LEVELS)
        worst["sigma"] = max(level[top]["sigma_mv"] for level in levels)
        worst["mean"] = max(abs(level[top]["c_mv"]) for level in levels)
        worst["row6"] = max(abs(entry["row6_pct"]) for level in levels for entry in level.values())
        # a corner with no fit at 0.7 VDD leaves the stretch filter unmeasured, and so missed
        try:
            worst["stretch"] = stretch_sigma({corner: entry["levels"]
                                              for corner, entry in outcome.montecarlo.items()})[1]
        except SearchError:
            pass
    if outcome.area_um2 is not None:
        worst["area"] = outcome.area_um2
    return worst


def trial_command(arguments):
    try:
        specification = corners.load(arguments.limits)
        text = arguments.file.read_text()
    except (corners.SpecificationError, OSError) as error:
        print(f"trial: FAIL: {error}", file=sys.stderr)
        return 1
    outcome = evaluate(text, arguments.out, Path.cwd(), specification, arguments.cores, arguments.cell)
    worst = figures(outcome)
    values = violations(worst, limits(specification, arguments.margins))
    for corner, measured in outcome.read.items():
        print(f"{corner}: " + ", ".join(f"{key} = {value:.4g}" for key, value in measured.items()))
    for corner, entry in outcome.montecarlo.items():
        for level, measured in entry["levels"].items():
            print(f"{corner} Vpc = {level:g} VDD: " + ", ".join(f"{key} = {value:.4g}"
                                                              for key, value in measured.items()))
    for name, value in values.items():
        print(f"{'miss' if value > 0 else 'meet'} {describe(name, value, worst)}")
    print(f"trial took {outcome.seconds:.0f} s")
    if outcome.reason:
        print(f"trial: infeasible, {outcome.reason}")
        return 1
    return 0
