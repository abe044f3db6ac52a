import math
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from citsam import corners, kit, model, montecarlo, montecarlo_checks, netlist, pair_fit, spice
from citsam.shared import asked_corners, asked_levels, failures

SIGNOFF_VARIABLES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_SEED", "SIGNOFF_PC", "SIGNOFF_DIR",
                     "SIGNOFF_VDD")


@dataclass(frozen=True)
class Fit:
    level: float
    count: int
    coefficients: model.Coefficients
    cc_n: float
    cc_p: float
    rms_error: float
    sigma_predicted: float
    sigma_simulated: float

    @property
    def a(self):
        return self.coefficients.a

    @property
    def b(self):
        return self.coefficients.b

    @property
    def c(self):
        return self.coefficients.c


def correlation(x, y):
    if np.std(x) == 0 or np.std(y) == 0:
        raise model.ModelError("a term of the fit has no spread, so its correlation is not defined")
    return float(np.corrcoef(x, y)[0, 1])


def fit(dvtn, dvtp, offset, level=math.nan):
    offset = model.values("the offset", offset)
    dvtn = model.values("Diff(Vtn)", dvtn, offset.size)
    dvtp = model.values("Diff(Vtp)", dvtp, offset.size)
    if offset.size < 4:
        raise model.ModelError("a fit of three coefficients needs at least four samples")

    # least squares on Diff(Vtn), Diff(Vtp) and a constant
    columns = np.column_stack([dvtn, dvtp, np.ones(offset.size)])
    solution, _, rank, _ = np.linalg.lstsq(columns, offset, rcond=None)
    if rank < 3:
        raise model.ModelError("Diff(Vtn), Diff(Vtp) and the constant are not independent in these samples")
    coefficients = model.Coefficients(*(float(value) for value in solution))

    predicted = model.predict(coefficients, dvtn, dvtp)
    return Fit(
        level=level,
        count=offset.size,
        coefficients=coefficients,
        cc_n=correlation(offset, dvtn),
        cc_p=correlation(offset, dvtp),
        rms_error=float(np.sqrt(np.mean((offset - predicted) ** 2))),
        sigma_predicted=model.sigma(predicted),
        sigma_simulated=model.sigma(offset),
    )


def fit_levels(bench, samples):
    """The fit of every level, with the LTSA's two-term model for the LTSA and a term for every pair of
    any other cell."""
    if not bench.own_pairs:
        return {level: fit(samples.dvtn[level], samples.dvtp[level], samples.offset[level], level)
                for level in bench.levels}
    return {level: pair_fit.fit(bench.pairs, samples.differences(bench.pairs, level), samples.offset[level], level)
            for level in bench.levels}


def copy_count(arguments, cell):
    copies = arguments.copies
    if copies is None:
        copies = montecarlo.COPIES["extracted" if cell.extracted else "schematic"]
    if copies < 1:
        raise montecarlo.MonteCarloError("the copy count must be at least one")
    return copies


def fit_command(arguments):
    from citsam import fit_report

    started = time.monotonic()
    try:
        specification = corners.load(arguments.limits)
        chosen = asked_corners(arguments, specification)
        levels = asked_levels(arguments, specification)
        cell = netlist.read(arguments.netlist, arguments.cell)
        copies = copy_count(arguments, cell)
        if arguments.samples < 4:
            raise montecarlo.MonteCarloError("a fit needs at least four samples")
        results = {}
        pairs = None
        for corner in chosen:
            header = tuple(kit.corner_lines(corner.process, corner.temp, corner.vdd, specification.kit))
            bench = montecarlo.Bench(cell, header, corner.vdd, levels)
            chunks = montecarlo.plan(arguments.samples, copies, 1000 * arguments.seed)
            print(f"fit: {corner.name}, {arguments.samples} samples in {len(chunks)} decks of up to {copies} copies",
                  file=sys.stderr)
            samples = montecarlo.run(bench, chunks, arguments.out / corner.name, arguments.workers, progress=True)
            results[corner.name] = (samples, fit_levels(bench, samples))
            pairs = bench.pairs if bench.own_pairs else None
        elapsed = time.monotonic() - started
        checks = None
        if arguments.checks:
            checks = second_simulations(arguments, specification, chosen[0], cell, copies, results)
    except failures() as error:
        print(f"fit: FAIL: {error}", file=sys.stderr)
        return 1

    run = fit_report.FitRun(arguments, cell, copies, results, elapsed, sys.argv, checks, pairs)
    fit_report.write_samples(run, arguments.out / "samples.csv")
    for line in fit_report.fit_table(run):
        print(line)
    for line in fit_report.check_lines(run):
        print(line)
    if arguments.report:
        fit_report.write_fit_report(run, arguments.report)
        print(f"fit: wrote {arguments.report}")
    return 0


def second_simulations(arguments, specification, corner, cell, copies, results):
    lines = kit.corner_lines(corner.process, corner.temp, corner.vdd, specification.kit, mismatch=False)
    levels = tuple(results[corner.name][1])
    nominal = montecarlo.Bench(cell, tuple(lines), corner.vdd, levels, steps=16)
    print(f"fit: finite differences at {corner.name}", file=sys.stderr)
    slopes, _ = montecarlo_checks.finite_differences(nominal, arguments.out / "checks" / "finite_differences")

    header = tuple(kit.corner_lines(corner.process, corner.temp, corner.vdd, specification.kit))
    top = max(levels)
    at_top = montecarlo.Bench(cell, header, corner.vdd, (top,))
    print(f"fit: 30 single-copy samples with seeds 1 to 30 at {corner.name}", file=sys.stderr)
    single = montecarlo.run(at_top, [montecarlo.Chunk(seed, 1) for seed in range(1, 31)],
                            arguments.out / "checks" / "single", arguments.workers, progress=True)

    row = offset_row(arguments.offset_runs, corner.name, top)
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
        steps = [montecarlo_checks.stepwise(bench, 9000 + index, top,
                                            arguments.out / "checks" / f"steps_{kind}_{index}")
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


def offset_row(folder, corner, level):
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


def bench_fit_command(arguments):
    missing = [name for name in SIGNOFF_VARIABLES if not os.environ.get(name)]
    if missing:
        print(f"bench-fit: FAIL: {', '.join(missing)} not set. signoff sets them when it runs the bench.",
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
        copies = copy_count(arguments, cell)
        bench = montecarlo.Bench(cell, header, vdd, levels)
        cache = montecarlo.Cache(arguments.cache)
        folder = Path(environment["SIGNOFF_DIR"])
        training = montecarlo.run(bench, montecarlo.plan(arguments.training, copies, 1000 * seed),
                                  folder / "training", arguments.workers, cache)
        fresh = montecarlo.run(bench, montecarlo.plan(arguments.fresh, copies, 1000 * seed + 500),
                               folder / "fresh", arguments.workers, cache)
        figures = bench_figures(bench, training, fresh, level)
    except failures() as error:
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


def bench_figures(bench, training, fresh, level):
    """Rows sigma_model and sigma_ratio and the fitted terms, with the LTSA's two-term fit for the LTSA and
    a term for every pair of any other cell."""
    if not bench.own_pairs:
        trained = fit(training.dvtn[level], training.dvtp[level], training.offset[level], level)
        on_training = model.predict(trained.coefficients, training.dvtn[level], training.dvtp[level])
        on_fresh = model.predict(trained.coefficients, fresh.dvtn[level], fresh.dvtp[level])
        terms = {"a": trained.a, "b": trained.b, "c_mv": trained.c * 1e3, "cc_n": trained.cc_n,
                 "cc_p": trained.cc_p}
    else:
        from citsam import fit_report_pairs

        trained = pair_fit.fit(bench.pairs, training.differences(bench.pairs, level), training.offset[level], level)
        on_training = trained.predict(training.differences(bench.pairs, level))
        on_fresh = trained.predict(fresh.differences(bench.pairs, level))
        terms = {fit_report_pairs.coefficient_name(pair): trained.coefficients[pair.name] for pair in bench.pairs}
        terms["c_mv"] = trained.c * 1e3
        terms.update({fit_report_pairs.correlation_name(pair): trained.correlations[pair.name]
                      for pair in bench.pairs})
    return {
        "sigma_err_pct": model.sigma_err_pct(fresh.offset[level], on_fresh),
        "sigma_ratio_err_pct": model.sigma_ratio_err_pct(training.offset[level], on_training),
        **terms,
        "rms_error_mv": trained.rms_error * 1e3,
        "sigma_mc_mv": model.sigma(fresh.offset[level]) * 1e3,
    }
