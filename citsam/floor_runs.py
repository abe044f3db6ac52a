import re
import resource
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from citsam import spice
from citsam.floor import BENCH_HIGH_NS, EXTRACTED_CASE, FLOOR_HIGH_NS, LEAK_HIGH_NS, FloorError, deck
from citsam.search_trial import ENERGY_TERMS, MEASURED_CYCLES, Infeasible, read_figures, read_log, worst_corner


@dataclass
class Result:
    case: str
    corner: str
    figures: dict = field(default_factory=dict)
    terms: dict = field(default_factory=dict)
    failure: str | None = None
    core_seconds: float = 0.0


NO_DECISION = re.compile(r"cycle_tdec_\d|\btdec_ps\b")


def undecided(folder):
    """True when every error of a failed run is the bench's decision time going unmeasured, which
    happens when the outputs never separate by 0.9 VDD while CLK is high."""
    log = Path(folder) / "read.log"
    if not log.exists():
        return False
    errors = [line for line in log.read_text(errors="replace").splitlines() if spice.ERROR_LINE.match(line)]
    return bool(errors) and all(NO_DECISION.search(line) for line in errors)


def children_seconds():
    # each worker runs one ngspice at a time, so the growth of its children's time is that run's
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(job):
    case_name, corner_name, text, folder, dvin = job
    result = Result(case_name, corner_name)
    before = children_seconds()
    try:
        try:
            log = spice.run(text, folder, "read").log
        except spice.SpiceError:
            if not undecided(folder):
                raise
            log = Path(folder) / "read.log"
        finally:
            result.core_seconds = children_seconds() - before
        values, failures = read_log(log)
        result.figures = read_figures(values, failures, f"{case_name} at {corner_name}", dvin)
        if failures:
            result.failure = failures[0].removeprefix("read: FAIL: ")
        elif "tdec_ps" not in result.figures:
            result.failure = "no decision reached 0.9 VDD while CLK was high"
        measured = len(MEASURED_CYCLES)
        worst = max(range(measured),
                    key=lambda cycle: sum(values.get(name, [0] * measured)[cycle] for name in ENERGY_TERMS))
        result.terms = {name: values[name][worst] for name in ENERGY_TERMS if len(values.get(name, ())) == measured}
    except (spice.SpiceError, Infeasible) as error:
        result.failure = str(error)
    return result


def run(found, cells, specification, bench_text, wires, folder, workers):
    dvin = float(specification.row("decision_time").at["dvin"])
    jobs = []
    for case in found:
        if case.cell not in cells:
            raise FloorError(f"the study's cells hold no {case.cell}. Type them again.")
        for name in specification.row("decision_time").corners:
            corner = specification.corner(name)
            text = deck(case, cells[case.cell], corner, specification, bench_text, wires)
            jobs.append((case.name, name, text, str(Path(folder) / case.name / name), dvin))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(simulate, jobs))


def worst(results, case, key):
    """The corner with the greatest figure of one case, by the search's own pick of a worst corner."""
    entries = {result.corner: result.figures for result in results if result.case == case}
    return worst_corner(entries, key)


def leakage(floor_fj, longer_fj):
    """The decided latch's leakage in fJ for each ns of CLK high, and the floor's energy with the
    bench's CLK-high time."""
    rate = (longer_fj - floor_fj) / (LEAK_HIGH_NS - FLOOR_HIGH_NS)
    if rate < 0:
        raise FloorError(f"the floor drew {floor_fj - longer_fj:.2f} fJ less with CLK high "
                         f"{LEAK_HIGH_NS - FLOOR_HIGH_NS:g} ns longer, so its leakage cannot be taken out")
    return rate, floor_fj - (FLOOR_HIGH_NS - BENCH_HIGH_NS) * rate


def bench_energies(results, case):
    """Each corner's floor energy with the bench's CLK-high time, and the leakage taken out."""
    table = by_case(results)
    found = {}
    for corner, entry in table.get(case, {}).items():
        longer = table.get(f"{case}_leak", {}).get(corner)
        if "energy_fj" not in entry.figures or longer is None or "energy_fj" not in longer.figures:
            raise FloorError(f"{case} at {corner} lacks the energy of one of its two CLK-high times")
        found[corner] = leakage(entry.figures["energy_fj"], longer.figures["energy_fj"])
    return found


def worst_bench_energy(results, case):
    energies = bench_energies(results, case)
    return worst_corner({corner: {"energy_fj": energy} for corner, (_, energy) in energies.items()},
                        "energy_fj")


def by_case(results):
    table = {}
    for result in results:
        table.setdefault(result.case, {})[result.corner] = result
    return table


def complete(results, case, names):
    """The case measured both figures at every corner."""
    entries = by_case(results).get(case, {})
    return all(name in entries and {"tdec_ps", "energy_fj"} <= set(entries[name].figures) for name in names)


def buffered_choice(results, found, latch, limit_ps, names):
    """The inverter size with the least worst energy among those that meet decision_time at every
    corner, or the fastest when none does."""
    sizes = [case for case in found if case.latch == latch and case.inverter and complete(results, case.name, names)]
    if not sizes:
        return None
    worst_of = {case.name: (worst(results, case.name, "tdec_ps")[1], worst(results, case.name, "energy_fj")[1])
                for case in sizes}
    meeting = [name for name, (tdec, _) in worst_of.items() if tdec <= limit_ps]
    if meeting:
        return min(meeting, key=lambda name: worst_of[name][1])
    return min(worst_of, key=lambda name: worst_of[name][0])


def reproduces(results, signed, names, tolerance):
    """The study's deck on the extracted block gives the signoff run's figures at every corner."""
    entries = by_case(results).get(EXTRACTED_CASE, {})
    for name in names:
        for key, row in (("tdec_ps", "decision_time"), ("energy_fj", "energy")):
            if name not in entries or key not in entries[name].figures:
                raise FloorError(f"the study's deck on the extracted block measured no {key} at {name}")
            if (row, name) not in signed:
                raise FloorError(f"the signoff run holds no {row} figure at {name}")
            mine, theirs = entries[name].figures[key], signed[(row, name)]
            if abs(mine / theirs - 1) > tolerance:
                raise FloorError(f"the study's deck reads {key} = {mine:.4g} at {name} where the signoff run "
                                 f"reads {theirs:.4g}, more than {tolerance:.0%} apart")
