import shlex
import sys
import time

from citsam import corners, datasheet, montecarlo, netlist, reseed_report, shared
from citsam.reseed import (ReseedError, failures_text, first_copies, growth, intervals, interval_text,
                           normal_interval, paired, read_samples, report_run, same_as_report, same_decks,
                           sample_counts, simulate, step_text, write_samples)


def reseed_command(arguments):
    started = time.monotonic()
    try:
        specification = corners.load(arguments.limits)
        names = list(specification.row("sigma_model").corners)
        levels = specification.fit_levels()
        try:
            seeds = [int(seed) for seed in arguments.seeds.split(",")]
        except ValueError:
            raise ReseedError(f"cannot read the seeds {arguments.seeds!r}") from None
        if len(seeds) != 2 or seeds[0] == seeds[1]:
            raise ReseedError("name two different seeds, the fit report's and the fresh one")
        counts = sample_counts(specification, names, arguments.samples, arguments.cold_samples)
        text = datasheet.report_text(arguments.fit_report, "fit report")
        repeated = report_run(text, arguments.fit_report)
        sets, seconds, copies = {}, 0.0, None
        for seed, stored in zip(seeds, arguments.stored or (None, None)):
            label = f"seed_{seed}"
            if stored:
                sets[label] = read_samples(stored, names, levels, counts)
                continue
            cell = netlist.read(arguments.netlist, arguments.cell)
            copies = montecarlo.COPIES["extracted" if cell.extracted else "schematic"]
            if label == f"seed_{seeds[0]}":
                same_decks(repeated, seed, copies)
            found, spent = simulate(cell, specification, names, levels, counts, seed, arguments.workers,
                                    arguments.out / label)
            write_samples(arguments.out / label / "samples.csv", found)
            sets[label] = read_samples(arguments.out / label / "samples.csv", names, levels, counts)
            seconds += spent
        rows = datasheet.rst_table_rows(text, datasheet.FIT_COLUMNS, arguments.fit_report)
        same_as_report(first_copies(sets[f"seed_{seeds[0]}"], repeated, seeds[0], copies),
                       [{**datasheet.numbers(row, datasheet.FIT_COLUMNS[1:], arguments.fit_report),
                         "Corner": row["Corner"]} for row in rows])
        fitted = {label: intervals(found) for label, found in sets.items()}
        steps = {label: {name: paired(name, found[name]) for name in names}
                 for label, found in sets.items()}
        verdicts = {label: {name: growth(steps[label][name]) for name in names} for label in steps}
        fresh = f"seed_{seeds[1]}"
        comparison = (normal_interval(*sets[fresh]["tt"][0.7]), fitted[fresh]["tt"][0.7])
    except (ReseedError, datasheet.DatasheetError, *shared.failures()) as error:
        print(f"reseed: FAIL: {error}")
        return 1

    for name in names:
        for step in steps[fresh][name]:
            print(f"reseed: {name}: {step_text(step)} is "
                  f"{interval_text(step.difference, digits=4)} with a power of {step.power:.3f} on "
                  f"{counts[name]} fresh samples")
        print(f"reseed: {name} {'holds' if not verdicts[fresh][name] else 'fails'} on the fresh seeds")
    if arguments.report:
        if arguments.stored:
            print("reseed: FAIL: a report needs the runs of this command, not --from")
            return 1
        reseed_report.write_report(arguments.report, fitted, steps, seeds, names, verdicts, comparison,
                                   shlex.join(["citsam", *sys.argv[1:]]), shared.commit(), counts, repeated,
                                   (time.monotonic() - started, seconds))
        print(f"reseed: wrote {arguments.report}")
    for name in names:
        if verdicts[fresh][name]:
            print(f"reseed: open item citsam:fresh_seeds:{name} {failures_text(verdicts[fresh][name])}")
    return 0
