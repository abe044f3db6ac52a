import argparse
import os
import shlex
import sys
import time
from pathlib import Path

from citsam import corners, kit, layout_rules, netlist, sizing, spice

SIGNOFF_VARIABLES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_SEED", "SIGNOFF_PC", "SIGNOFF_DIR",
                     "SIGNOFF_VDD")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="citsam")
    commands = parser.add_subparsers(dest="command", required=True)

    check = commands.add_parser("sizing", help="check a sizing file, and write it for the layout generator")
    check.add_argument("file", type=Path)
    check.add_argument("--tcl", type=Path, help="write the sizes as a Tcl array to this file")
    check.add_argument("--clock", type=Path, help="write the CLK-low time as a SPICE parameter to this file")

    layout = commands.add_parser("check-layout", help="check the dummies and the p+ guard ring of the input pair")
    layout.add_argument("gds", type=Path)
    layout.add_argument("--cell", help="the cell to check, by default the only top cell")

    symmetry = commands.add_parser("check-symmetry",
                                   help="compare the capacitance on outp and outn in an extracted netlist")
    symmetry.add_argument("netlist", type=Path)
    symmetry.add_argument("--cell", default="ltsa")

    wires = commands.add_parser("resistance", help="the resistance from each net's root to its device terminals "
                                                   "in an RC extracted netlist")
    wires.add_argument("netlist", type=Path)
    wires.add_argument("--cell", default="ltsa")

    fitting = commands.add_parser("fit", help="fit the offset to Diff(Vtn) and Diff(Vtp) by wide Monte Carlo")
    fitting.add_argument("--netlist", type=Path, default=Path("build/extracted/ltsa.spice"))
    fitting.add_argument("--cell", default="ltsa")
    fitting.add_argument("--limits", type=Path, default=corners.LIMITS)
    fitting.add_argument("--corners", default="tt", help="corner names separated by commas, or all")
    fitting.add_argument("--levels", help="precharge levels as fractions of VDD, by default those of row sigma_model")
    fitting.add_argument("--samples", type=int, default=100)
    fitting.add_argument("--copies", type=int, help="copies in each deck, by default 25 extracted or 50 schematic")
    fitting.add_argument("--seed", type=int, default=1)
    fitting.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    fitting.add_argument("--out", type=Path, default=Path("build/fit"))
    fitting.add_argument("--report", type=Path, help="write a report in reStructuredText with its plots beside it")
    fitting.add_argument("--checks", action="store_true",
                         help="at the first corner, compare a and b with finite differences, the sigma with 30 "
                              "single-copy samples, and the wide deck's speed with one run for every step")
    fitting.add_argument("--schematic", type=Path, default=Path("build/ltsa/ltsa.spice"),
                         help="the schematic netlist for the speed comparison")
    fitting.add_argument("--speed-samples", type=int, default=2,
                         help="samples found with one ngspice run for every bisection step")
    fitting.add_argument("--offset-runs", type=Path, default=Path("build/signoff/ltsa/spec/offset"),
                         help="the run folders of the offset row that signoff run left")

    compare = commands.add_parser("compare", help="set the Pelgrom area rule, the fitted model and Monte Carlo "
                                                  "side by side for two sizings")
    compare.add_argument("reference", nargs=2, metavar=("SIZING", "NETLIST"),
                         help="the reference sizing and its extracted netlist")
    compare.add_argument("other", nargs=2, metavar=("SIZING", "NETLIST"),
                         help="the sizing set against it and its extracted netlist")
    compare.add_argument("--names", default="reference,other", help="two labels separated by a comma")
    compare.add_argument("--cell", default="ltsa")
    compare.add_argument("--limits", type=Path, default=corners.LIMITS)
    compare.add_argument("--corners", default="tt", help="corner names separated by commas, or all")
    compare.add_argument("--levels", help="precharge levels as fractions of VDD, by default those of row sigma_model")
    compare.add_argument("--samples", type=int, default=200)
    compare.add_argument("--target-mv", type=float, default=8.0,
                         help="the sigma of offset that the area rule sizes for, in mV")
    compare.add_argument("--seed", type=int, default=1)
    compare.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    compare.add_argument("--offset-runs", type=Path, nargs=2, metavar=("REFERENCE", "OTHER"),
                         help="the offset row's run folders that signoff run left for each sizing")
    compare.add_argument("--out", type=Path, default=Path("build/compare"))
    compare.add_argument("--report", type=Path, help="write a report in reStructuredText with its plot beside it")

    size = commands.add_parser("size", help="search for the least-area sizing that meets every row, on extracted "
                                            "candidates")
    size.add_argument("--study", default=None, help="the study's name, by default ltsa-least-area")
    size.add_argument("--seed", type=int, default=None, help="the TPE sampler's seed, by default 1")
    size.add_argument("--trials", type=int, required=True,
                      help="run trials until the study holds this many; 0 reads the study as it is")
    size.add_argument("--storage", default=None,
                      help="a database URL, or a file for SQLite, by default build/search/study.db")
    size.add_argument("--workers", type=int, default=1, help="trials at once")
    size.add_argument("--cores", type=int, default=4, help="cores for each trial's simulations")
    size.add_argument("--out", type=Path, default=None, help="run folders, by default build/search")
    size.add_argument("--sizing", type=Path, default=Path("sizing/ltsa.toml"),
                      help="the sizing file that a new study starts from and the choice is written to")
    size.add_argument("--start", type=Path, action="append", default=None,
                      help="a sizing file that a new study tries first, given once for each file, by "
                           "default the file of --sizing")
    size.add_argument("--limits", type=Path, default=corners.LIMITS)
    size.add_argument("--report", type=Path, help="write a report in reStructuredText with its plot beside it")
    size.add_argument("--confirm", type=int, default=0, metavar="COUNT",
                      help="try at most this many trials, in the order of the choice, through the offset row in a "
                           "scratch copy and the confirming Monte Carlo, and choose the first that stands")
    size.add_argument("--confirm-seed", type=int, default=7, help="the confirming run's seed")
    size.add_argument("--confirm-workers", type=int, default=os.cpu_count() or 1)

    confirming = commands.add_parser("confirm", help="the confirming wide Monte Carlo of the offset at Vpc = VDD "
                                                     "at every corner")
    confirming.add_argument("--netlist", type=Path, default=Path("build/extracted/ltsa.spice"))
    confirming.add_argument("--cell", default="ltsa")
    confirming.add_argument("--limits", type=Path, default=corners.LIMITS)
    confirming.add_argument("--corners", default="all", help="corner names separated by commas, or all")
    confirming.add_argument("--samples", type=int, default=400)
    confirming.add_argument("--seed", type=int, default=7,
                            help="the decks take seeds from 1000 times this, apart from the fit's")
    confirming.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    confirming.add_argument("--out", type=Path, default=Path("build/confirm"))
    confirming.add_argument("--from", dest="stored", type=Path,
                            help="judge the samples of this file, which an earlier run wrote, instead of simulating, "
                                 "with the count of --samples at each corner")
    confirming.add_argument("--offset-run", type=Path,
                            help="a signoff run folder whose offset row is judged and printed beside")
    confirming.add_argument("--report", type=Path, help="write a report in reStructuredText")

    single = commands.add_parser("trial", help="draw, judge and simulate one sizing file as a trial of the search")
    single.add_argument("file", type=Path)
    single.add_argument("--out", type=Path, default=Path("build/search/single"))
    single.add_argument("--cores", type=int, default=4)
    single.add_argument("--limits", type=Path, default=corners.LIMITS)

    agree = commands.add_parser("check-search", help="compare the search's record in a sizing file with a "
                                                     "signoff run of the block")
    agree.add_argument("file", type=Path)
    agree.add_argument("run", type=Path, help="the run folder of signoff run, such as build/signoff/ltsa")

    floor_study = commands.add_parser("floor", help="the energy floor of the topology and the buffered attempt, "
                                                    "at schematic level on the read bench")
    floor_study.add_argument("--limits", type=Path, default=corners.LIMITS)
    floor_study.add_argument("--sizing", type=Path, default=Path("sizing/ltsa.toml"))
    floor_study.add_argument("--cells", type=Path, default=Path("doc/studies/energy_floor.spice"))
    floor_study.add_argument("--bench", type=Path, default=Path("benches/read.sp"))
    floor_study.add_argument("--extracted", type=Path, default=Path("build/extracted/ltsa.spice"))
    floor_study.add_argument("--run", type=Path, default=Path("build/signoff/ltsa"),
                             help="the signoff run of the block, whose read figures the study's deck must repeat")
    floor_study.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    floor_study.add_argument("--out", type=Path, default=Path("build/floor"))
    floor_study.add_argument("--report", type=Path, help="write the study's report in reStructuredText")

    sheet = commands.add_parser("datasheet", help="write the datasheet from a signoff run, the fit report and the "
                                                  "confirming report")
    sheet.add_argument("run", type=Path, help="the run folder of signoff run, such as build/signoff/ltsa")
    sheet.add_argument("--out", type=Path, required=True)
    sheet.add_argument("--fit", type=Path, default=Path("doc/fit.rst"))
    sheet.add_argument("--confirm", type=Path, default=Path("doc/confirm.rst"))
    sheet.add_argument("--limits", type=Path, default=corners.LIMITS)
    sheet.add_argument("--sizing", type=Path, default=Path("sizing/ltsa.toml"))
    sheet.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    sheet.add_argument("--bench", type=Path, default=Path("benches/read.sp"))
    sheet.add_argument("--model", type=Path, default=Path("verilog/ltsa.v"))

    crossing = commands.add_parser("crossings", help="run the read and offset benches at the crossings and judge "
                                                     "each case against the rows")
    crossing.add_argument("--limits", type=Path, default=corners.LIMITS)
    crossing.add_argument("--extracted", type=Path, default=Path("build/extracted/ltsa.spice"))
    crossing.add_argument("--out", type=Path, default=Path("build/crossings"))
    crossing.add_argument("--cores", type=int, default=os.cpu_count() or 1)
    crossing.add_argument("--from-runs", action="store_true",
                          help="judge the runs already in the output folder instead of simulating")
    crossing.add_argument("--report", type=Path, help="write the study's report in reStructuredText")

    again = commands.add_parser("reseed", help="run the fit again on fresh seeds and check that b grows as the "
                                               "precharge falls")
    again.add_argument("--netlist", type=Path, default=Path("build/extracted/ltsa.spice"))
    again.add_argument("--cell", default="ltsa")
    again.add_argument("--limits", type=Path, default=corners.LIMITS)
    again.add_argument("--samples", type=int, default=200, help="the samples at each corner above -40 C")
    again.add_argument("--cold-samples", type=int, default=800, help="the samples at each corner at -40 C")
    again.add_argument("--seeds", default="1,11", help="the seed of the fit report, then the fresh seed")
    again.add_argument("--fit-report", type=Path, default=Path("doc/fit.rst"),
                       help="the report whose seeds the first set repeats")
    again.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    again.add_argument("--out", type=Path, default=Path("build/reseed"))
    again.add_argument("--from", dest="stored", nargs=2, type=Path, metavar=("FIRST", "FRESH"),
                       help="judge two samples files that an earlier run wrote instead of simulating")
    again.add_argument("--report", type=Path, help="write the report in reStructuredText with its plot beside it")

    bench = commands.add_parser("bench-fit", help="the fit bench that signoff runs for row 6")
    bench.add_argument("--cell", default="ltsa")
    bench.add_argument("--limits", type=Path, default=corners.LIMITS)
    bench.add_argument("--training", type=int, default=100)
    bench.add_argument("--fresh", type=int, default=50)
    bench.add_argument("--copies", type=int)
    bench.add_argument("--workers", type=int, default=1)
    bench.add_argument("--cache", type=Path, default=Path("build/cache"))

    arguments = parser.parse_args(argv)
    return COMMANDS[arguments.command](arguments)


def _sizing(arguments):
    try:
        chosen = sizing.load(arguments.file)
    except sizing.SizingError as error:
        print(f"citsam: {error}", file=sys.stderr)
        return 1
    if arguments.tcl:
        arguments.tcl.parent.mkdir(parents=True, exist_ok=True)
        arguments.tcl.write_text(sizing.tcl_text(chosen))
    if arguments.clock:
        arguments.clock.parent.mkdir(parents=True, exist_ok=True)
        arguments.clock.write_text(sizing.clock_text(chosen))
    for device in chosen.devices.values():
        print(f"{device.name} {device.model} w={device.w:g} l={device.l:g} fingers={device.fingers}")
    print(f"clock low {chosen.clock_low_ns:g} ns")
    return 0


def _check_layout(arguments):
    try:
        result = layout_rules.check_layout(arguments.gds, arguments.cell)
    except layout_rules.CheckError as error:
        print(f"check-layout: FAIL: {error}")
        return 1
    except ImportError as error:
        print(f"check-layout: FAIL: KLayout's Python module cannot be loaded ({error})")
        return 1
    for line in result.findings:
        print(line)
    if result.passed:
        print("check-layout: pass")
        return 0
    more = len(result.failures) - 1
    print(f"check-layout: FAIL: {result.failures[0]}" + (f" ({more} more rules failed)" if more else ""))
    return 1


def _check_symmetry(arguments):
    try:
        result = layout_rules.check_symmetry(arguments.netlist, arguments.cell)
    except layout_rules.CheckError as error:
        print(f"check-symmetry: FAIL: {error}")
        return 1
    for net in ("outp", "outn"):
        print(f"{net}: {result.totals[net] * 1e15:.3f} fF in {result.counts[net]} capacitors")
    difference = result.difference_ff
    limit = layout_rules.SYMMETRY_LIMIT_FF
    if result.passed:
        print(f"check-symmetry: pass, outp - outn = {difference:+.3f} fF, within {limit:.3f} fF")
        return 0
    print(f"check-symmetry: FAIL: outp and outn differ by {abs(difference):.3f} fF "
          f"(outp - outn = {difference:+.3f} fF), more than {limit:.3f} fF")
    return 1


def _resistance(arguments):
    from citsam import resistance

    try:
        cell = netlist.read(arguments.netlist, arguments.cell)
        spreads = resistance.table(cell)
    except (netlist.NetlistError, kit.KitError, resistance.ResistanceError) as error:
        print(f"resistance: FAIL: {error}")
        return 1
    for entry in spreads:
        pieces = "terminal piece" if entry.terminals == 1 else "terminal pieces"
        print(f"{entry.net}: from the {entry.root}, {entry.terminals} {pieces}, {entry.least:.1f} to "
              f"{entry.greatest:.1f} ohm, farthest {entry.farthest}")
    print("resistance: pass")
    return 0


# the fit commands load NumPy, which the build steps do without
def _failures():
    from citsam import model, montecarlo, pelgrom

    return (corners.SpecificationError, kit.KitError, netlist.NetlistError, spice.SpiceError,
            montecarlo.MonteCarloError, model.ModelError, pelgrom.PelgromError, sizing.SizingError)


def _copies(arguments, cell):
    from citsam import montecarlo

    copies = arguments.copies
    if copies is None:
        copies = montecarlo.COPIES["extracted" if cell.extracted else "schematic"]
    if copies < 1:
        raise montecarlo.MonteCarloError("the copy count must be at least one")
    return copies


def _corners(arguments, specification):
    names = list(specification.corners) if arguments.corners == "all" else arguments.corners.split(",")
    return [specification.corner(name.strip()) for name in names]


def _levels(arguments, specification):
    if not arguments.levels:
        return specification.fit_levels()
    try:
        return tuple(float(level) for level in arguments.levels.split(","))
    except ValueError:
        raise corners.SpecificationError(f"cannot read the precharge levels {arguments.levels!r}") from None


def _fit(arguments):
    from citsam import fit, montecarlo, report

    started = time.monotonic()
    try:
        specification = corners.load(arguments.limits)
        chosen = _corners(arguments, specification)
        levels = _levels(arguments, specification)
        cell = netlist.read(arguments.netlist, arguments.cell)
        copies = _copies(arguments, cell)
        if arguments.samples < 4:
            raise montecarlo.MonteCarloError("a fit needs at least four samples")
        results = {}
        for corner in chosen:
            header = tuple(kit.corner_lines(corner.process, corner.temp, corner.vdd, specification.kit))
            bench = montecarlo.Bench(cell, header, corner.vdd, levels)
            chunks = montecarlo.plan(arguments.samples, copies, 1000 * arguments.seed)
            print(f"fit: {corner.name}, {arguments.samples} samples in {len(chunks)} decks of up to {copies} copies",
                  file=sys.stderr)
            samples = montecarlo.run(bench, chunks, arguments.out / corner.name, arguments.workers, progress=True)
            fits = {level: fit.fit(samples.dvtn[level], samples.dvtp[level], samples.offset[level], level)
                    for level in levels}
            results[corner.name] = (samples, fits)
        elapsed = time.monotonic() - started
        checks = _checks(arguments, specification, chosen[0], cell, copies, results) if arguments.checks else None
    except _failures() as error:
        print(f"fit: FAIL: {error}", file=sys.stderr)
        return 1

    run = report.FitRun(arguments, cell, copies, results, elapsed, sys.argv, checks)
    report.write_samples(run, arguments.out / "samples.csv")
    for line in report.fit_table(run):
        print(line)
    for line in report.check_lines(run):
        print(line)
    if arguments.report:
        report.write_fit_report(run, arguments.report)
        print(f"fit: wrote {arguments.report}")
    return 0


def _checks(arguments, specification, corner, cell, copies, results):
    import numpy as np

    from citsam import montecarlo

    lines = kit.corner_lines(corner.process, corner.temp, corner.vdd, specification.kit, mismatch=False)
    levels = tuple(results[corner.name][1])
    nominal = montecarlo.Bench(cell, tuple(lines), corner.vdd, levels, steps=16)
    print(f"fit: finite differences at {corner.name}", file=sys.stderr)
    slopes, _ = montecarlo.finite_differences(nominal, arguments.out / "checks" / "finite_differences")

    header = tuple(kit.corner_lines(corner.process, corner.temp, corner.vdd, specification.kit))
    top = max(levels)
    at_top = montecarlo.Bench(cell, header, corner.vdd, (top,))
    print(f"fit: 30 single-copy samples with seeds 1 to 30 at {corner.name}", file=sys.stderr)
    single = montecarlo.run(at_top, [montecarlo.Chunk(seed, 1) for seed in range(1, 31)],
                            arguments.out / "checks" / "single", arguments.workers, progress=True)

    row = _offset_row(arguments.offset_runs, corner.name, top)
    own = {chunk_seed: float(value) for chunk_seed, value in zip(range(1, 31), single.offset[top])}
    shared = sorted(set(row) & set(own))
    row_check = None
    if row:
        row_check = {
            "count": len(row),
            "sigma": float(np.std(list(row.values()), ddof=1)),
            "mean": float(np.mean(list(row.values()))),
            "largest_difference": max(abs(row[seed] - own[seed]) for seed in shared) if shared else None,
            "compared": len(shared),
        }

    # the speed decks take seeds apart from the fit's
    speed = {}
    for path in (arguments.schematic, arguments.netlist):
        speed_cell = netlist.read(path, arguments.cell)
        kind = "extracted" if speed_cell.extracted else "schematic"
        count = montecarlo.COPIES[kind]
        bench = montecarlo.Bench(speed_cell, header, corner.vdd, (top,))
        print(f"fit: speed of the {kind} netlist, {count} copies in one deck and {arguments.speed_samples} "
              "samples with one run for every step", file=sys.stderr)
        wide = montecarlo.run(bench, [montecarlo.Chunk(9000, count)], arguments.out / "checks" / f"wide_{kind}")
        steps = [montecarlo.stepwise(bench, 9000 + index, top, arguments.out / "checks" / f"steps_{kind}_{index}")
                 for index in range(arguments.speed_samples)]
        speed[kind] = {
            "path": path,
            "copies": count,
            "wide_rate": count / wide.seconds,
            "step_rate": len(steps) / sum(step["core_seconds"] for step in steps),
            "runs": steps[0]["runs"],
            "first_offset": (float(wide.offset[top][0]), steps[0]["offset"]),
        }
    return {
        "corner": corner,
        "slopes": slopes,
        "fits": results[corner.name][1],
        "single_sigma": float(np.std(single.offset[top], ddof=1)),
        "single_mean": float(np.mean(single.offset[top])),
        "wide_sigma": float(np.std(results[corner.name][0].offset[top], ddof=1)),
        "wide_mean": float(np.mean(results[corner.name][0].offset[top])),
        "top": top,
        "speed": speed,
        "row": row_check,
        "offset_runs": arguments.offset_runs,
    }


def _offset_row(folder, corner, level):
    import re

    values = {}
    for run in sorted(Path(folder).glob(f"{corner}_pc_*_sample_*")):
        match = re.fullmatch(rf"{re.escape(corner)}_pc_([0-9.]+)_sample_(\d+)", run.name)
        if not match or abs(float(match.group(1)) - level) > 1e-9:
            continue
        log = run / "run.log"
        found = re.search(r"^offset_mv = (\S+)$", log.read_text(), re.MULTILINE) if log.exists() else None
        if not found:
            raise spice.SpiceError(f"{log}: the offset row's run printed no offset_mv")
        values[int(match.group(2))] = float(found.group(1)) * 1e-3
    return values


def _bench_fit(arguments):
    from citsam import fit, model, montecarlo

    missing = [name for name in SIGNOFF_VARIABLES if not os.environ.get(name)]
    if missing:
        print(f"bench-fit: FAIL: {', '.join(missing)} not set; signoff sets them when it runs the bench",
              file=sys.stderr)
        return 1
    environment = os.environ
    try:
        specification = corners.load(arguments.limits)
        levels = specification.fit_levels()
        try:
            level = float(environment["SIGNOFF_PC"])
            seed = int(environment["SIGNOFF_SEED"])
            vdd = float(environment["SIGNOFF_VDD"])
        except ValueError as error:
            raise corners.SpecificationError(f"cannot read a SIGNOFF variable ({error})") from None
        matches = [known for known in levels if abs(known - level) < 1e-9]
        if not matches:
            raise corners.SpecificationError(f"Vpc = {level:g} VDD is not a level of the fit "
                                             f"({', '.join(f'{known:g}' for known in levels)})")
        level = matches[0]
        header = spice.header_lines(environment["SIGNOFF_HEADER"])
        cell = netlist.read(Path(environment["SIGNOFF_NETLIST"]), arguments.cell)
        copies = _copies(arguments, cell)
        bench = montecarlo.Bench(cell, header, vdd, levels)
        cache = montecarlo.Cache(arguments.cache)
        folder = Path(environment["SIGNOFF_DIR"])
        training = montecarlo.run(bench, montecarlo.plan(arguments.training, copies, 1000 * seed),
                                  folder / "training", arguments.workers, cache)
        fresh = montecarlo.run(bench, montecarlo.plan(arguments.fresh, copies, 1000 * seed + 500),
                               folder / "fresh", arguments.workers, cache)
        trained = fit.fit(training.dvtn[level], training.dvtp[level], training.offset[level], level)
        on_training = model.predict(trained.coefficients, training.dvtn[level], training.dvtp[level])
        on_fresh = model.predict(trained.coefficients, fresh.dvtn[level], fresh.dvtp[level])
        figures = {
            "sigma_err_pct": model.sigma_err_pct(fresh.offset[level], on_fresh),
            "sigma_ratio_err_pct": model.sigma_ratio_err_pct(training.offset[level], on_training),
            "a": trained.a,
            "b": trained.b,
            "c_mv": trained.c * 1e3,
            "cc_n": trained.cc_n,
            "cc_p": trained.cc_p,
            "rms_error_mv": trained.rms_error * 1e3,
            "sigma_mc_mv": model.sigma(fresh.offset[level]) * 1e3,
        }
    except _failures() as error:
        print(f"bench-fit: FAIL: {error}", file=sys.stderr)
        return 1
    simulated = training.simulated + fresh.simulated
    cached = training.cached + fresh.cached
    print(f"bench-fit: {training.count} training and {fresh.count} fresh samples at Vpc = {level:g} VDD, "
          f"{simulated} decks simulated in {training.seconds + fresh.seconds:.1f} core-seconds, "
          f"{cached} read from the cache")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def _compare(arguments):
    from citsam import fit, montecarlo, pelgrom, report

    started = time.monotonic()
    names = [name.strip() for name in arguments.names.split(",")]
    try:
        if len(names) != 2 or not all(names):
            raise pelgrom.PelgromError(f"--names needs two labels separated by a comma, not {arguments.names!r}")
        specification = corners.load(arguments.limits)
        chosen = _corners(arguments, specification)
        levels = _levels(arguments, specification)
        pelgrom.require_levels(dict.fromkeys(levels), specification.fit_levels(), "the levels asked for")
        constants = pelgrom.constants(specification.kit)
        for runs in arguments.offset_runs or ():
            if not runs.is_dir():
                raise spice.SpiceError(f"{runs}: no run folders of the offset row; run signoff first")
        # both sizings and netlists are read before anything is simulated
        inputs = [(name, sizing.load(sizing_path), netlist.read(Path(netlist_path), arguments.cell),
                   sizing_path, netlist_path, runs)
                  for name, (sizing_path, netlist_path), runs in zip(names, (arguments.reference, arguments.other),
                                                                     arguments.offset_runs or (None, None))]
        sides = []
        for name, chosen_sizing, cell, sizing_path, netlist_path, runs in inputs:
            copies = montecarlo.COPIES["extracted" if cell.extracted else "schematic"]
            results = {}
            for corner in chosen:
                header = tuple(kit.corner_lines(corner.process, corner.temp, corner.vdd, specification.kit))
                bench = montecarlo.Bench(cell, header, corner.vdd, levels)
                chunks = montecarlo.plan(arguments.samples, copies, 1000 * arguments.seed)
                print(f"compare: {name} at {corner.name}, {arguments.samples} samples", file=sys.stderr)
                samples = montecarlo.run(bench, chunks, arguments.out / name / corner.name, arguments.workers,
                                         progress=True)
                fits = {level: fit.fit(samples.dvtn[level], samples.dvtp[level], samples.offset[level], level)
                        for level in levels}
                pelgrom.require_levels(fits, specification.fit_levels(), name)
                rows = {}
                if runs is not None:
                    for level in (1.0, 0.7):
                        rows[level] = _offset_row(runs, corner.name, level)
                results[corner.name] = (samples, fits, rows)
            sides.append(report.CompareSide(name, Path(sizing_path), Path(netlist_path), chosen_sizing, results,
                                            pelgrom.sigma_dvtn(chosen_sizing, constants),
                                            pelgrom.sigma_dvtp(chosen_sizing, constants),
                                            pelgrom.pair_area(chosen_sizing), runs))
        run = report.CompareRun(arguments, sides, levels, [corner.name for corner in chosen],
                                time.monotonic() - started, sys.argv)
    except _failures() as error:
        print(f"compare: FAIL: {error}", file=sys.stderr)
        return 1

    for line in report.compare_table(run):
        print(line)
    if arguments.report:
        report.write_compare_report(run, arguments.report)
        print(f"compare: wrote {arguments.report}")
    return 0


def _size(arguments):
    from citsam import report, search

    started = time.monotonic()
    name = arguments.study or search.STUDY
    seed = search.SEED if arguments.seed is None else arguments.seed
    out = arguments.out or search.FOLDER
    storage = arguments.storage or search.STORAGE
    try:
        if arguments.trials < 0 or arguments.workers < 1 or arguments.cores < 1:
            raise search.SearchError("the trial count cannot be negative, and workers and cores must be at least 1")
        specification = corners.load(arguments.limits)
        bars = search.limits(specification)
        rows = search.constrained_rows(specification)
        starts = arguments.start if arguments.start is not None else (
            [arguments.sizing] if arguments.sizing.exists() else [])
        starts = [sizing.load(path) for path in starts]
        finder = search.Search(name, seed, Path.cwd(), out, specification, arguments.cores)
        if arguments.trials:
            study = search.run(finder, storage, arguments.trials, arguments.workers, starts, report.commit())
        else:
            study = search.open_study(name, storage, seed, create=False)
        found, failed = search.records(study, bars)
    except (search.SearchError, sizing.SizingError, corners.SpecificationError, kit.KitError) as error:
        print(f"size: FAIL: {error}", file=sys.stderr)
        return 1

    for line in report.search_lines(study, found, failed, rows):
        print(line)
    try:
        if arguments.confirm:
            chosen = search.confirmed_choice(study, found, rows, out, Path.cwd(), specification,
                                             arguments.confirm_workers, arguments.confirm_seed, arguments.confirm)
        else:
            chosen = search.choose(found, rows, search.rejected(study))
    except search.SearchError as error:
        print(f"size: FAIL: {error}", file=sys.stderr)
        return 1
    if arguments.report:
        report.write_search_report(study, found, failed, chosen, rows, arguments.report, sys.argv,
                                   time.monotonic() - started, specification)
        print(f"size: wrote {arguments.report}")
    if chosen is None:
        turned = len(search.rejected(study))
        print(f"size: no trial of {len(study.trials)} passes every filter"
              + (f" and stands its confirmation ({turned} failed it)" if turned else "")
              + (", or the count of candidates to confirm ran out" if arguments.confirm else "")
              + f", so {arguments.sizing} is left as it is")
        for row, (value, record) in search.best_figures(found).items():
            if value > 0:
                print(f"size: best {search.describe(row, value, record.worst)}, trial {record.number}")
        return 1
    confirmed = chosen.number in search.confirmations(study)
    search.write_choice(study, chosen, arguments.sizing, rows, confirmed)
    print(f"size: wrote trial {chosen.number} to {arguments.sizing}, {chosen.area_um2:.3f} um2")
    if not confirmed:
        print(f"size: trial {chosen.number} has not been through the offset row in a scratch copy and the "
              "confirming Monte Carlo; run with --confirm")
    missed = chosen.missed(rows)
    if missed:
        print(f"size: no trial passes every filter and meets {', '.join(rows)}; the chosen trial misses the "
              "fewest rows, and misses them least")
    for row, value in chosen.missed(search.ROWS).items():
        print(f"size: the chosen trial misses {search.describe(row, value, chosen.worst)}")
    return 0


def _confirm(arguments):
    from citsam import confirm, report

    started = time.monotonic()
    seconds = None
    try:
        specification = corners.load(arguments.limits)
        names = [corner.name for corner in _corners(arguments, specification)]
        row = specification.row("offset")
        limit = float(row.max)
        if arguments.samples < 2:
            raise confirm.ConfirmError("the confirming run needs at least two samples")
        if arguments.stored:
            offsets = confirm.read_samples(arguments.stored)
            confirm.require_counts(offsets, names, arguments.samples, arguments.stored)
        else:
            if arguments.offset_run:
                confirm.same_netlist(arguments.offset_run, arguments.netlist, arguments.cell)
            cell = netlist.read(arguments.netlist, arguments.cell)
            offsets, seconds = confirm.simulate(cell, specification, names, arguments.samples, arguments.seed,
                                                arguments.workers, arguments.out)
            confirm.write_samples(arguments.out / "samples.csv", offsets)
        results = [confirm.figures(name, offsets[name], limit, int(row.samples)) for name in names]
        rows = confirm.offset_row(arguments.offset_run, names) if arguments.offset_run else {}
    except (confirm.ConfirmError, *_failures()) as error:
        print(f"confirm: FAIL: {error}")
        return 1

    for line in report.confirm_table(results, rows):
        print(line)
    found = confirm.verdict(rows, results, limit)
    if arguments.report:
        report.write_confirm_report(results, rows, arguments, found, seconds, time.monotonic() - started,
                                    arguments.report)
        print(f"confirm: wrote {arguments.report}")
    for key, words in (("bound_mv", "figure"), ("probability", "probability")):
        entry = confirm.worst(results, key)
        print(f"confirm: worst {words} at {entry.corner}: {getattr(entry, key):.4g}")
    if found:
        more = f" ({len(found) - 1} more)" if len(found) > 1 else ""
        print(f"confirm: FAIL: {found[0]}{more}")
        return 1
    print("confirm: pass")
    return 0


def _trial(arguments):
    from citsam import search

    try:
        specification = corners.load(arguments.limits)
        text = arguments.file.read_text()
    except (corners.SpecificationError, OSError) as error:
        print(f"trial: FAIL: {error}", file=sys.stderr)
        return 1
    outcome = search.evaluate(text, arguments.out, Path.cwd(), specification, arguments.cores)
    worst = search.figures(outcome)
    values = search.violations(worst, search.limits(specification))
    for corner, figures in outcome.read.items():
        print(f"{corner}: " + ", ".join(f"{key} = {value:.4g}" for key, value in figures.items()))
    for corner, entry in outcome.montecarlo.items():
        for level, figures in entry["levels"].items():
            print(f"{corner} Vpc = {level:g} VDD: " + ", ".join(f"{key} = {value:.4g}"
                                                              for key, value in figures.items()))
    for name, value in values.items():
        print(f"{'miss' if value > 0 else 'meet'} {search.describe(name, value, worst)}")
    print(f"trial took {outcome.seconds:.0f} s")
    if outcome.reason:
        print(f"trial: infeasible, {outcome.reason}")
        return 1
    return 0


def _check_search(arguments):
    from citsam import agreement

    try:
        lines = agreement.check(arguments.file, arguments.run)
    except (agreement.AgreementError, sizing.SizingError) as error:
        print(f"check-search: FAIL: {error}")
        return 1
    for line in lines:
        print(line)
    print("check-search: pass")
    return 0


def _floor(arguments):
    from citsam import agreement, floor, pelgrom, report

    started = time.monotonic()
    try:
        specification = corners.load(arguments.limits)
        chosen = sizing.load(arguments.sizing)
        found = floor.cases(pelgrom.constants(specification.kit), chosen)
        cells = floor.read_cells(arguments.cells)
        floor.same_cells(found, cells, arguments.cells)
        wires = floor.wiring(arguments.extracted)
        cells[floor.EXTRACTED_CASE] = floor.extracted_cell(arguments.extracted, floor.EXTRACTED_CASE)
        found.append(floor.Case(floor.EXTRACTED_CASE, floor.EXTRACTED_CASE, cells[floor.EXTRACTED_CASE], False,
                                floor.BENCH_HIGH_NS, chosen.clock_low_ns, floor.block_devices(chosen),
                                latch="block"))
        try:
            bench_text = arguments.bench.read_text()
        except OSError as error:
            raise floor.FloorError(f"{arguments.bench}: cannot read the read bench ({error.strerror})") from None
        signed, _ = agreement.signed_off(arguments.run)
        names = tuple(specification.row("decision_time").corners)
        results = floor.run(found, cells, specification, bench_text, wires, arguments.out, arguments.workers)
        for case in found:
            if (case.sigma_mv is not None or case.leak_of) and not floor.complete(results, case.name, names):
                missing = [result for result in results if result.case == case.name and result.failure]
                detail = f"{missing[0].corner}: {missing[0].failure}" if missing else "a figure is missing"
                raise floor.FloorError(f"{case.name} is not measured at every corner ({detail})")
        floor.reproduces(results, signed, names, agreement.TOLERANCE)
        study = floor.Study(found, results, wires, signed, names, specification, chosen,
                            shlex.join(["citsam", *sys.argv[1:]]),
                            report.commit(), 0.0, arguments.cells, arguments.extracted, arguments.run)
        comparison = floor.hand_comparison(study)
        floors = {case.name: floor.worst_bench_energy(results, case.name) for case in found
                  if case.sigma_mv is not None}
    except (floor.FloorError, agreement.AgreementError, *_failures()) as error:
        print(f"floor: FAIL: {error}")
        return 1

    for case, _, hand, entry, ratio, agrees, _ in comparison:
        print(f"floor: {case.sigma_mv:g} mV at tt: hand {hand:.1f} fJ, simulated {entry.figures['energy_fj']:.1f} fJ, "
              f"ratio {ratio:.3f}")
    for case in found:
        if case.leak_of:
            continue
        corner, energy = floors.get(case.name) or floor.worst(results, case.name, "energy_fj")
        tdec_corner, tdec = floor.worst(results, case.name, "tdec_ps")
        print(f"floor: {case.name}: worst energy {floor.text_of(energy)} fJ at {corner}, "
              f"worst tdec {floor.text_of(tdec)} ps at {tdec_corner}")
    if arguments.report:
        study.elapsed = time.monotonic() - started
        floor.write_report(study, arguments.report)
        print(f"floor: wrote {arguments.report}")
    failing = [item for item in comparison if not item[5]]
    if failing:
        case, _, hand, entry, ratio, _, _ = failing[0]
        print(f"floor: FAIL: at {case.sigma_mv:g} mV the simulated floor at tt is {ratio:.2f} times the hand figure, "
              f"a factor of {floor.AGREEMENT_FACTOR:g} or more apart")
        return 1
    return 0


def _datasheet(arguments):
    from citsam import agreement, datasheet

    try:
        worst = datasheet.generate(arguments)
    except (datasheet.DatasheetError, agreement.AgreementError, *_failures()) as error:
        print(f"datasheet: FAIL: {error}")
        return 1
    for entry in worst:
        print(f"datasheet: {entry.row.name}: {entry.value.value:.4g} at {entry.value.where or '-'}, "
              f"{datasheet.status_text(entry)}")
    print(f"datasheet: wrote {arguments.out}")
    return 0


def _crossings(arguments):
    from citsam import agreement, crossings, datasheet, report

    try:
        specification = corners.load(arguments.limits)
        found = crossings.cases()
        corner_table = crossings.corner_table(specification)
        unknown = sorted({case.corner for case in found} - set(corner_table))
        if unknown:
            raise crossings.CrossingError(f"{crossings.CONFIGURATION} defines no corner {', '.join(unknown)}")
        elapsed = core_seconds = None
        if not arguments.from_runs:
            if not arguments.extracted.exists():
                raise crossings.CrossingError(f"{arguments.extracted}: no extracted netlist; run make extract first")
            elapsed, core_seconds = crossings.simulate(arguments.extracted, arguments.out, arguments.cores)
        judged = crossings.evaluate(arguments.out, found, specification)
    except (crossings.CrossingError, datasheet.DatasheetError, agreement.AgreementError, *_failures()) as error:
        print(f"crossings: FAIL: {error}")
        return 1

    for entry in judged:
        figures = ", ".join(f"{name} {crossings.cell(entry.figures, name)}" for name in entry.case.rows)
        verdict = "fails: " + "; ".join(entry.failures) if entry.failures else "holds"
        print(f"crossings: {entry.case.name}: {figures}; {verdict}")
    if arguments.report:
        if elapsed is None:
            print("crossings: FAIL: a report needs the runs of this command, not --from-runs")
            return 1
        crossings.write_report(arguments.report, judged, specification, corner_table,
                               shlex.join(["citsam", *sys.argv[1:]]), report.commit(), elapsed, core_seconds)
        print(f"crossings: wrote {arguments.report}")
    for line in crossings.pending_lines(judged):
        print(f"crossings: open item {line}")
    return 0


def _reseed(arguments):
    from citsam import datasheet, montecarlo, report, reseed

    started = time.monotonic()
    try:
        specification = corners.load(arguments.limits)
        names = list(specification.row("sigma_model").corners)
        levels = specification.fit_levels()
        try:
            seeds = [int(seed) for seed in arguments.seeds.split(",")]
        except ValueError:
            raise reseed.ReseedError(f"cannot read the seeds {arguments.seeds!r}") from None
        if len(seeds) != 2 or seeds[0] == seeds[1]:
            raise reseed.ReseedError("name two different seeds, the fit report's and the fresh one")
        counts = reseed.sample_counts(specification, names, arguments.samples, arguments.cold_samples)
        text = datasheet.report_text(arguments.fit_report, "fit report")
        repeated = reseed.report_run(text, arguments.fit_report)
        sets, seconds, copies = {}, 0.0, None
        for seed, stored in zip(seeds, arguments.stored or (None, None)):
            label = f"seed_{seed}"
            if stored:
                sets[label] = reseed.read_samples(stored, names, levels, counts)
                continue
            cell = netlist.read(arguments.netlist, arguments.cell)
            copies = montecarlo.COPIES["extracted" if cell.extracted else "schematic"]
            if label == f"seed_{seeds[0]}":
                reseed.same_decks(repeated, seed, copies)
            found, spent = reseed.simulate(cell, specification, names, levels, counts, seed, arguments.workers,
                                           arguments.out / label)
            reseed.write_samples(arguments.out / label / "samples.csv", found)
            sets[label] = reseed.read_samples(arguments.out / label / "samples.csv", names, levels, counts)
            seconds += spent
        rows = datasheet.rst_table_rows(text, datasheet.FIT_COLUMNS, arguments.fit_report)
        reseed.same_as_report(reseed.first_copies(sets[f"seed_{seeds[0]}"], repeated, seeds[0], copies),
                              [{**datasheet.numbers(row, datasheet.FIT_COLUMNS[1:], arguments.fit_report),
                                "Corner": row["Corner"]} for row in rows])
        fitted = {label: reseed.intervals(found) for label, found in sets.items()}
        steps = {label: {name: reseed.paired(name, found[name]) for name in names}
                 for label, found in sets.items()}
        verdicts = {label: {name: reseed.growth(steps[label][name]) for name in names} for label in steps}
        fresh = f"seed_{seeds[1]}"
        comparison = (reseed.normal_interval(*sets[fresh]["tt"][0.7]), fitted[fresh]["tt"][0.7])
    except (reseed.ReseedError, datasheet.DatasheetError, *_failures()) as error:
        print(f"reseed: FAIL: {error}")
        return 1

    for name in names:
        for step in steps[fresh][name]:
            print(f"reseed: {name}: {reseed.step_text(step)} is "
                  f"{reseed.interval_text(step.difference, digits=4)} with a power of {step.power:.3f} on "
                  f"{counts[name]} fresh samples")
        print(f"reseed: {name} {'holds' if not verdicts[fresh][name] else 'fails'} on the fresh seeds")
    if arguments.report:
        if arguments.stored:
            print("reseed: FAIL: a report needs the runs of this command, not --from")
            return 1
        reseed.write_report(arguments.report, fitted, steps, seeds, names, verdicts, comparison,
                            shlex.join(["citsam", *sys.argv[1:]]), report.commit(), counts, repeated,
                            (time.monotonic() - started, seconds))
        print(f"reseed: wrote {arguments.report}")
    for name in names:
        if verdicts[fresh][name]:
            print(f"reseed: open item citsam:fresh_seeds:{name} {reseed.failures_text(verdicts[fresh][name])}")
    return 0


COMMANDS = {
    "sizing": _sizing,
    "check-layout": _check_layout,
    "check-symmetry": _check_symmetry,
    "resistance": _resistance,
    "fit": _fit,
    "compare": _compare,
    "size": _size,
    "confirm": _confirm,
    "trial": _trial,
    "check-search": _check_search,
    "bench-fit": _bench_fit,
    "floor": _floor,
    "datasheet": _datasheet,
    "crossings": _crossings,
    "reseed": _reseed,
}
