import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from citsam import corners, datasheet, floor, hand_calculation, kit, netlist, search_trial, shared, sizing as sizing_file, spice
from citsam.shared import rst_table

STEP_PS = 50
SHORT_PS = 200
ERASE_LIMIT_MV = 1.0
# how long before CLK falls the developed bench starts to drive the next cycle's bitlines
LEAD_PS = 300
# the read bench's cycles, with the bitline that its sink pulls low in each
LOW_SIDE = ("blb", "blb", "bl", "bl", "blb")
SIGNS = "+ + - - +"
SWITCHES = ("vprechargebl", "vprechargeblb", "vwlblb", "vwlbl")
OUTCOMES = {
    "read: FAIL: the bitline differential at a CLK rise": "arrival",
    "read: FAIL: the latch at a CLK rise still holds the previous decision": "erase",
    "read: FAIL: a decision went the wrong way": "wrong",
}
CHECKS = {
    "arrival": "the bitline arrival check",
    "erase": "the erase check",
    "wrong": "a wrong decision",
}
MEASURED = re.compile(r"^(cycle_(?:latch|input|decision)_[1-5])\s*=\s*(\S+)")
FIGURE = re.compile(r"^(reset_err_mv|tdec_ps)\s*=\s*(\S+)$")


class ClockLowError(ValueError):
    pass


@dataclass(frozen=True)
class Outcome:
    kind: str
    latch: dict
    reset_mv: tuple = ()
    tdec_ps: tuple = ()

    @property
    def passed(self):
        return self.kind == "pass"

    def erase_gaps_mv(self):
        """The two comparisons of the erase check, the latch of cycle 5 against cycle 2 and of cycle 4
        against cycle 3, in mV."""
        return {"cycle 5 against cycle 2": 1000 * abs(self.latch[5] - self.latch[2]),
                "cycle 4 against cycle 3": 1000 * abs(self.latch[4] - self.latch[3])}


def classify(text, where):
    """What the read bench judged in one run. A failure line that is not one of the bench's own, a
    measure that is not a number, or a passing run without both reset figures fails."""
    kinds, latch, reset, tdec = [], {}, [], []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line.startswith("read: FAIL"):
            kind = next((name for prefix, name in OUTCOMES.items() if line.startswith(prefix)), None)
            if kind is None:
                raise ClockLowError(f"{where}:{number}: an unknown failure of the read bench, {line[:80]!r}")
            kinds.append(kind)
            continue
        for pattern in (MEASURED, FIGURE):
            match = pattern.match(line)
            if not match:
                continue
            try:
                value = spice.number(match.group(2))
            except ValueError:
                raise ClockLowError(f"{where}:{number}: {match.group(1)} holds {match.group(2)!r} where a "
                                    "number belongs") from None
            name = match.group(1)
            if name.startswith("cycle_latch_"):
                latch[int(name[-1])] = value
            elif name == "reset_err_mv":
                reset.append(value)
            elif name == "tdec_ps":
                tdec.append(value)
    if len(latch) != 5:
        raise ClockLowError(f"{where}: the latch at the CLK rise of {5 - len(latch)} of the five cycles is missing")
    if kinds:
        return Outcome(kinds[0], latch)
    measured = len(search_trial.MEASURED_CYCLES)
    if len(reset) != measured or len(tdec) != measured:
        raise ClockLowError(f"{where}: the read bench passed but printed {len(reset)} reset figures and "
                            f"{len(tdec)} decision times where {measured} of each belong")
    return Outcome("pass", latch, tuple(reset), tuple(tdec))


@dataclass
class Bisection:
    least_ps: int
    bound: Outcome
    bound_ps: int
    probes: list = field(default_factory=list)

    @property
    def bench_bound(self):
        return self.bound.kind == "arrival"


def bisect(respond, short_ps, long_ps, step_ps=STEP_PS):
    """The least CLK-low time, to step_ps, at which the read bench passes. respond(ps) gives the Outcome
    of one run. The short end must fail and the long end pass."""
    if not 0 < short_ps < long_ps or step_ps <= 0:
        raise ClockLowError(f"the bracket {short_ps} to {long_ps} ps with steps of {step_ps} ps is not one "
                            "that a bisection can narrow")
    probes = []

    def probe(ps):
        result = respond(ps)
        probes.append((ps, result))
        return result

    low = probe(short_ps)
    if low.passed:
        raise ClockLowError(f"the read bench already passes at the short end of the bracket, {short_ps} ps, so "
                            f"the least time lies below the bracket {short_ps} to {long_ps} ps")
    high = probe(long_ps)
    if not high.passed:
        raise ClockLowError(f"the read bench still fails at the long end of the bracket, {long_ps} ps, on "
                            f"{CHECKS[high.kind]}, so the bracket {short_ps} to {long_ps} ps holds no least time")
    failing, failed = short_ps, low
    passing = long_ps
    while passing - failing > step_ps:
        # midpoints on a 10 ps grid, so that the run folders read plainly
        middle = 10 * round((failing + passing) / 20)
        if not failing < middle < passing:
            middle = (failing + passing) // 2
        result = probe(middle)
        if result.passed:
            passing = middle
        else:
            failing, failed = middle, result
    return Bisection(passing, failed, failing, probes)


def read_run(run, corner):
    """The read bench's deck of a signoff run at one corner, with its cells file named in full."""
    runs = sorted((Path(run) / "spec" / "read").glob(f"{corner}_cbl_*"))
    if len(runs) != 1:
        raise ClockLowError(f"{run}: {len(runs)} runs of the read bench at {corner}, not 1")
    try:
        text = (runs[0] / "run.sp").read_text()
    except OSError as error:
        raise ClockLowError(f"{runs[0]}/run.sp: cannot read the deck ({error.strerror})") from None
    cells = runs[0] / "cells.spice"
    if not cells.exists():
        raise ClockLowError(f"{cells}: the run's cells file is missing")
    lines = text.splitlines()
    includes = [index for index, line in enumerate(lines) if line.strip().lower() == ".include cells.spice"]
    if len(includes) != 1:
        raise ClockLowError(f"{runs[0]}/run.sp: {len(includes)} includes of cells.spice, not 1")
    lines[includes[0]] = f".include {cells.resolve()}"
    return "\n".join(lines) + "\n", runs[0]


def with_low_time(text, low_ps):
    """The deck with its CLK-low time set, in place of the one line that sets it."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if re.match(r"\.param\s+tlow\s*=", line.strip(), re.I)]
    if len(found) != 1:
        raise ClockLowError(f"the read deck has {len(found)} lines that set tlow, not 1")
    lines[found[0]] = f".param tlow={low_ps}p"
    return "\n".join(lines) + "\n"


def high_ps(text):
    match = re.search(r"^\.param\s+thigh=(\d+(?:\.\d+)?)n\b", text, re.M | re.I)
    if not match:
        raise ClockLowError("the read deck sets no CLK-high time in ns")
    return round(float(match.group(1)) * 1000)


def developed(text, low_ps):
    """The deck with every bitline driven to its cycle's value from LEAD_PS before CLK falls until
    CLK rises, so that the bitlines have arrived before CLK falls and only the latch's reset is timed."""
    if deck_signs(text) != SIGNS:
        raise ClockLowError(f"the read deck checks the input signs {deck_signs(text)}, where the developed bitlines "
                            f"follow {SIGNS}")
    period = low_ps + high_ps(text)
    drives = {"vprechargebl": [], "vprechargeblb": [], "vwlblb": [], "vwlbl": []}
    for cycle, low in enumerate(LOW_SIDE):
        high = "bl" if low == "blb" else "blb"
        drives[f"vprecharge{high}"].append(cycle)
        drives[f"vwl{low}"].append(cycle)
    lines, kept, skipping = text.splitlines(), [], False
    removed = set()
    for line in lines:
        head = line.split()[0].lower() if line.split() else ""
        if head in SWITCHES:
            skipping = True
            removed.add(head)
            continue
        if skipping and line.startswith("+"):
            continue
        skipping = False
        kept.append(line)
    if removed != set(SWITCHES):
        raise ClockLowError(f"the read deck lacks the switch sources {', '.join(sorted(set(SWITCHES) - removed))}")
    sources = []
    for name, cycles in drives.items():
        node = name[1:]
        points = []
        for cycle in cycles:
            start = max(0, cycle * period - LEAD_PS)
            stop = cycle * period + low_ps
            points += ([(0, 1)] if start == 0 else [(start, 0), (start + 10, 1)]) + [(stop - 10, 1), (stop, 0)]
        sources.append(f"{name} {node} 0 pwl(" + " ".join(f"{ps}p {level}" for ps, level in points) + ")")
    anchor = next(index for index, line in enumerate(kept) if line.lower().startswith(".model switch"))
    return "\n".join(kept[:anchor] + sources + kept[anchor:]) + "\n"


def deck_signs(text):
    """The sign of each cycle's input, as the deck's own sign check reads it."""
    match = re.search(r"^let sign_ok = (.+)$", text, re.M)
    if not match:
        raise ClockLowError("the read deck has no sign check of its cycles' inputs")
    found = re.findall(r"\(cycle_input_(\d) (gt|lt) 0\)", match.group(1))
    if [int(cycle) for cycle, _ in found] != list(range(1, len(LOW_SIDE) + 1)):
        raise ClockLowError(f"cannot read the sign check {match.group(1)[:80]!r}")
    return " ".join("+" if relation == "gt" else "-" for _, relation in found)


def simulate(text, folder):
    """The bench's outcome of one run and its core-seconds. A run in which ngspice reports an error counts
    only where the bench failed one of its checks first, since a failed check leaves later measures unrun."""
    log = Path(folder) / "read.log"
    try:
        record = spice.run(text, folder, "read")
    except spice.SpiceError:
        if not log.exists():
            raise
        outcome = classify(log.read_text(errors="replace"), log)
        if outcome.passed:
            raise
        return outcome, 0.0
    return classify(log.read_text(errors="replace"), log), record.core_seconds


@dataclass
class Corner:
    name: str
    plain: Bisection
    developed: Bisection | None
    core_seconds: float

    @property
    def block(self):
        return self.developed or self.plain


def study_corner(run, name, short_ps, long_ps, folder):
    text, _ = read_run(run, name)
    spent = 0.0

    def respond(mode):
        def run_one(ps):
            nonlocal spent
            deck = with_low_time(text, ps)
            if mode == "developed":
                deck = developed(deck, ps)
            outcome, seconds = simulate(deck, Path(folder) / name / f"{mode}_{ps}ps")
            spent += seconds
            return outcome
        return run_one

    plain = bisect(respond("plain"), short_ps, long_ps)
    again = bisect(respond("developed"), short_ps, long_ps) if plain.bench_bound else None
    return Corner(name, plain, again, spent)


def repeats_signoff(result, run, tolerance_ps=0.5):
    """At the long end the study's deck is the signoff run's own, so its decision times must match."""
    logged = datasheet.logged_tdec(run, result.name)
    at_long = result.plain.probes[1][1]
    if len(at_long.tdec_ps) != len(logged) or max(abs(a - b) for a, b in zip(at_long.tdec_ps, logged)) > tolerance_ps:
        raise ClockLowError(f"at {result.name} the study's deck at the sign-off's CLK-low time gives decision "
                            f"times {at_long.tdec_ps} ps where the signoff run printed {tuple(logged)} ps")


def worst(results):
    """The corner whose block figure is the greatest least CLK-low time, the first of equal ones."""
    if not results:
        raise ClockLowError("no corner was studied")
    return max(results, key=lambda result: (result.block.least_ps, -results.index(result)))


def pass_resistance(device, corner, kit_name, folder, step_v=0.01):
    """The pass device's on-resistance in its linear region, from one operating point of the device
    alone: gate at 0, source and body at VDD, drain step_v below."""
    model = f"{kit.PREFIX}{device.model}"
    lines = [f"on-resistance of {device.name}"]
    lines += kit.corner_lines(corner.process, corner.temp, corner.vdd, kit_name, mismatch=False)
    lines += [
        f"vs s 0 {corner.vdd:g}",
        f"vd d 0 {corner.vdd - step_v:g}",
        f"x1 d 0 s s {model} w={device.w:g} l={device.l:g}",
        ".control", "op", "print line -i(vd) > result.txt", "quit", ".endc", ".end",
    ]
    spice.run("\n".join(lines) + "\n", folder, "resistance")
    values = dict(spice.read_values(Path(folder) / "result.txt"))
    current = -values.get("-i(vd)", [math.nan])[0]
    if not math.isfinite(current) or current <= 0:
        raise ClockLowError(f"{folder}: the pass device carried no current from the bitline to the output")
    return step_v / current


@dataclass(frozen=True)
class Hand:
    corner: str
    device: str
    ohms: float
    terms: tuple
    swing_v: float

    @property
    def farads(self):
        return sum(value for _, value in self.terms)

    @property
    def seconds(self):
        return self.ohms * self.farads * math.log(self.swing_v / (ERASE_LIMIT_MV * 1e-3))


def hand_figure(chosen, extracted, corner, cload_f, kit_name, folder):
    """The least CLK-low time from a hand calculation at one corner: the low output recharged from its
    bitline through P3 alone, an RC settling from a full swing to the erase check's 1 mV."""
    devices = {name: chosen[name] for name in ("N1", "N2", "P1", "P2", "P3")}
    wires = floor.wiring(extracted)
    terms = (
        ("load on outp", cload_f),
        ("wiring of outp in the extracted netlist", wires["outp"]),
        ("gates of N2 and P2", hand_calculation.gate_f(devices["N2"]) + hand_calculation.gate_f(devices["P2"])),
        ("drains of N1, P1 and P3", sum(hand_calculation.drain_f(devices[name], corner.vdd)
                                        for name in ("N1", "P1", "P3"))),
    )
    ohms = pass_resistance(devices["P3"], corner, kit_name, Path(folder) / "resistance")
    return Hand(corner.name, "P3", ohms, terms, corner.vdd)


def corner_rows(results):
    rows = [("Corner", "Least CLK-low (ps)", "Bounded by", "Worst erase comparison below it", "Bench bound",
             "Runs")]
    for result in results:
        block = result.block
        gaps = block.bound.erase_gaps_mv()
        case = max(gaps, key=gaps.get)
        bench = (f"yes, {result.plain.least_ps} ps with the bench's own bitlines" if result.developed
                 else "no")
        rows.append((result.name, str(block.least_ps), f"{CHECKS[block.bound.kind]} at {block.bound_ps} ps",
                     f"{case}, {gaps[case]:.2f} mV", bench,
                     str(len(result.plain.probes) + (len(result.developed.probes) if result.developed else 0))))
    return rows


def arrival_lines(results):
    """Where the bitline arrival check failed first at some probe below the least time."""
    found = []
    for result in results:
        times = [ps for ps, outcome in result.plain.probes if outcome.kind == "arrival"]
        if times:
            found.append(f"{shared.listed([str(ps) for ps in times])} ps at {result.name}")
    if not found:
        return ["No probe failed the bitline arrival check."]
    return [f"The bitline arrival check failed first at {shared.listed(found)}. Each of those times lies below a "
            "probe that failed the erase check, so the arrival check bounds no figure."]


def write_report(path, results, hand, measured, arguments, sign_off_ps, source, elapsed, core_seconds):
    heaviest = worst(results)
    ratio = measured / (hand.seconds * 1e12)
    developed_note = ("No corner's bound was the bitline arrival check, so every figure is the block's, from the "
                      "read bench as it is." if not any(result.developed for result in results) else
                      "Where the bitline arrival check bounded a corner, the figure with the bench's own bitlines "
                      "is the bench's, and the corner was run again with every bitline driven to its cycle's "
                      f"value from {LEAD_PS} ps before CLK falls until CLK rises. The table gives that second "
                      "figure, which times the latch's reset alone.")
    lines = [
        "Least CLK-low time",
        "==================",
        "",
        f"This report was written by ``{shared.command_line(sys.argv)}`` at {source}. Do not edit it. Run the "
        "command again.",
        "",
        f"The read bench of the signoff run in ``{arguments.run}`` ran again at every corner of row decision_time "
        f"on its RC netlist, with its CLK-low time bisected to {STEP_PS} ps between {arguments.short_ps} ps and "
        f"the sign-off's {sign_off_ps} ps. At {sign_off_ps} ps each corner's deck repeats the signoff run's "
        "decision times. A time passes when every check of the bench holds and all five decisions are right. "
        "The erase check compares the latch at the CLK rise of cycle 5 with that of cycle 2, and of cycle 4 with "
        f"that of cycle 3, and fails above {ERASE_LIMIT_MV:g} mV.",
        "",
        developed_note,
        "",
        *rst_table(corner_rows(results)),
        "",
        *arrival_lines(results),
        "",
        f"The least CLK-low time of the block is {heaviest.block.least_ps} ps, at {heaviest.name}. The sign-off "
        f"runs the read bench with {sign_off_ps} ps.",
        "",
        "Hand calculation",
        "----------------",
        "",
        f"At {hand.corner}, the low output is recharged from its bitline through {hand.device} alone, while P1 "
        "and P2 hold the high output. Taken as one RC from a full swing of "
        f"{hand.swing_v:g} V to the erase check's {ERASE_LIMIT_MV:g} mV, the time is R·C·ln({hand.swing_v:g} V / "
        f"{ERASE_LIMIT_MV:g} mV). R is {hand.device}'s on-resistance in its linear region, from one operating "
        "point of the device alone with its gate at 0 V, its source and body at VDD and its drain 10 mV below, "
        f"{hand.ohms / 1e3:.2f} kΩ. C is the total on outp.",
        "",
        *rst_table([("Part of C", "fF"), *((name, f"{value * 1e15:.2f}") for name, value in hand.terms),
                    ("total", f"{hand.farads * 1e15:.2f}")]),
        "",
        f"The hand figure is {hand.seconds * 1e12:.0f} ps against {measured} ps measured at {hand.corner}, a "
        f"ratio of {ratio:.2f}. {agreement_text(ratio)}",
        "",
        f"The study took {elapsed:.0f} s of wall time and {core_seconds:.0f} core-seconds of ngspice with "
        f"{arguments.workers} workers.",
        "",
    ]
    Path(path).write_text("\n".join(lines))


def agreement_text(ratio):
    if 0.5 < ratio < 2:
        return ("The two agree within a factor of 2. The hand figure leaves out the falling edge of CLK, the "
                "100 ps after CLK falls before the bench's switch holds the bitline, and the time that P3 spends in "
                "saturation at the start of the swing, and each of them lengthens the measured time.")
    return ("The two differ by a factor of 2 or more. The single RC leaves out the falling edge of CLK, the 100 ps "
            "after CLK falls before the bench's switch holds the bitline, and the time that P3 spends in saturation "
            "at the start of the swing, and this report does not size those effects, so the difference stays a "
            "finding to explain.")


def clock_low_command(arguments):
    started = time.monotonic()
    try:
        specification = corners.load(arguments.limits)
        chosen = sizing_file.load(arguments.sizing)
        report = datasheet.read_report(arguments.run)
        stale = datasheet.stale_inputs(report, Path("."))
        if stale:
            raise ClockLowError(f"{arguments.run} is not a run of these files: {', '.join(stale[:3])} changed since")
        sign_off_ps = round(chosen.clock_low_ns * 1000)
        names = list(specification.row("decision_time").corners)
        with ThreadPoolExecutor(max(1, arguments.workers)) as pool:
            jobs = [pool.submit(study_corner, arguments.run, name, arguments.short_ps, sign_off_ps, arguments.out)
                    for name in names]
            results = [job.result() for job in jobs]
        for result in results:
            repeats_signoff(result, arguments.run)
        at = specification.row("decision_time").at
        corner = specification.corner(arguments.hand_corner)
        hand = hand_figure(chosen, arguments.extracted, corner, load_farads(at["cload"]), specification.kit,
                           arguments.out / "hand")
        measured = next(result for result in results if result.name == corner.name).block.least_ps
    except (ClockLowError, datasheet.DatasheetError, floor.FloorError, *shared.failures()) as error:
        print(f"clock-low: FAIL: {error}")
        return 1

    for result in results:
        block = result.block
        note = f", {result.plain.least_ps} ps with the bench's own bitlines" if result.developed else ""
        print(f"clock-low: {result.name}: {block.least_ps} ps, bounded by {CHECKS[block.bound.kind]} at "
              f"{block.bound_ps} ps{note}")
    heaviest = worst(results)
    print(f"clock-low: least CLK-low time {heaviest.block.least_ps} ps at {heaviest.name}; hand figure at "
          f"{hand.corner} {hand.seconds * 1e12:.0f} ps against {measured} ps")
    if arguments.report:
        write_report(arguments.report, results, hand, measured, arguments, sign_off_ps, shared.commit(),
                     time.monotonic() - started, sum(result.core_seconds for result in results))
        print(f"clock-low: wrote {arguments.report}")
    return 0


def load_farads(text):
    try:
        return netlist.spice_number(str(text))
    except ValueError:
        raise ClockLowError(f"cannot read the load {text!r} of row decision_time") from None
