import shlex
import sys
import time

from citsam import agreement, corners, floor_report, floor_runs, hand_calculation, pelgrom, shared, sizing as sizing_file
from citsam.floor import (BENCH_HIGH_NS, EXTRACTED_CASE, Case, FloorError, block_devices, cases, extracted_cell,
                          read_cells, same_cells, wiring)


def floor_command(arguments):
    started = time.monotonic()
    try:
        specification = corners.load(arguments.limits)
        chosen = sizing_file.load(arguments.sizing)
        found = cases(pelgrom.constants(specification.kit), chosen)
        cells = read_cells(arguments.cells)
        same_cells(found, cells, arguments.cells)
        wires = wiring(arguments.extracted)
        cells[EXTRACTED_CASE] = extracted_cell(arguments.extracted, EXTRACTED_CASE)
        found.append(Case(EXTRACTED_CASE, EXTRACTED_CASE, cells[EXTRACTED_CASE], False, BENCH_HIGH_NS,
                          chosen.clock_low_ns, block_devices(chosen), latch="block"))
        try:
            bench_text = arguments.bench.read_text()
        except OSError as error:
            raise FloorError(f"{arguments.bench}: cannot read the read bench ({error.strerror})") from None
        signed, _ = agreement.signed_off(arguments.run)
        names = tuple(specification.row("decision_time").corners)
        results = floor_runs.run(found, cells, specification, bench_text, wires, arguments.out, arguments.workers)
        for case in found:
            if (case.sigma_mv is not None or case.leak_of) and not floor_runs.complete(results, case.name, names):
                missing = [result for result in results if result.case == case.name and result.failure]
                detail = f"{missing[0].corner}: {missing[0].failure}" if missing else "a figure is missing"
                raise FloorError(f"{case.name} is not measured at every corner ({detail})")
        floor_runs.reproduces(results, signed, names, agreement.TOLERANCE)
        study = floor_report.Study(found, results, wires, signed, names, specification, chosen,
                                   shlex.join(["citsam", *sys.argv[1:]]),
                                   shared.commit(), 0.0, arguments.cells, arguments.extracted, arguments.run)
        comparison = floor_report.hand_comparison(study)
        floors = {case.name: floor_runs.worst_bench_energy(results, case.name) for case in found
                  if case.sigma_mv is not None}
    except (FloorError, agreement.AgreementError, *shared.failures()) as error:
        print(f"floor: FAIL: {error}")
        return 1

    for case, _, hand, entry, ratio, agrees, _ in comparison:
        print(f"floor: {case.sigma_mv:g} mV at tt: hand {hand:.1f} fJ, simulated {entry.figures['energy_fj']:.1f} fJ, "
              f"ratio {ratio:.3f}")
    for case in found:
        if case.leak_of:
            continue
        corner, energy = floors.get(case.name) or floor_runs.worst(results, case.name, "energy_fj")
        tdec_corner, tdec = floor_runs.worst(results, case.name, "tdec_ps")
        print(f"floor: {case.name}: worst energy {floor_report.text_of(energy)} fJ at {corner}, "
              f"worst tdec {floor_report.text_of(tdec)} ps at {tdec_corner}")
    if arguments.report:
        study.elapsed = time.monotonic() - started
        floor_report.write_report(study, arguments.report)
        print(f"floor: wrote {arguments.report}")
    failing = [item for item in comparison if not item[5]]
    if failing:
        case, _, hand, entry, ratio, _, _ = failing[0]
        print(f"floor: FAIL: at {case.sigma_mv:g} mV the simulated floor at tt is {ratio:.2f} times the hand figure, "
              f"a factor of {hand_calculation.AGREEMENT_FACTOR:g} or more apart")
        return 1
    return 0
