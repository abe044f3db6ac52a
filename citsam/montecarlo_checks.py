from pathlib import Path

from citsam import spice
from citsam.montecarlo import (AVERAGE_S, CLOCK_DELAY_S, MAX_STEP_S, RESULT, WINDOW_S, MonteCarloError, circuit,
                               deck, parse, term, vth_vector)


def finite_differences(bench, folder, shift_v=0.005):
    """The slope of the offset on each pair's threshold difference, in the order of the pairs. The first
    copy is nominal, and each further copy has the delvto of the first device of one pair raised."""
    shifts = {index + 2: (pair.first, shift_v) for index, pair in enumerate(bench.pairs)}
    copies = len(bench.pairs) + 1
    text = deck(bench, 1, copies, shifts)
    folder = Path(folder)
    (folder / RESULT).unlink(missing_ok=True)
    record = spice.run(text, folder)
    result = parse(folder / RESULT, bench, copies, 1)
    slopes = {}
    for level in bench.levels:
        offset = result.offset[level]
        found = []
        for index, pair in enumerate(bench.pairs, 1):
            difference = getattr(result, term(pair))[level]
            moved = difference[index] - difference[0]
            if abs(moved) < shift_v / 2:
                raise MonteCarloError(f"moving delvto by {shift_v * 1e3:g} mV did not move the thresholds "
                                      f"of the {pair.name} pair at Vpc = {level:g} VDD")
            found.append((offset[index] - offset[0]) / moved)
        slopes[level] = tuple(found)
    return slopes, record.core_seconds


def stepwise(bench, seed, level, folder):
    folder = Path(folder)
    pc = level * bench.vdd
    devices = bench.devices
    names = [vth_vector(1, device) for role in bench.roles for device in devices[role]]
    title = f"one step of {bench.cell.name}, seed {seed}"
    core = 0.0
    runs = 0

    def simulate_one(lines, control, name):
        nonlocal core, runs
        (folder / RESULT).unlink(missing_ok=True)
        text = "\n".join(lines + [".control", "set numdgt=12", "set width=100000", *control, "quit",
                                   ".endc", ".end"]) + "\n"
        record = spice.run(text, folder, name)
        core += record.core_seconds
        runs += 1
        return dict(spice.read_values(folder / RESULT))

    sources = {1: (pc, pc)}
    values = simulate_one(circuit(bench, seed, 1, title, sources), ["op", f"print line {' '.join(names)} >> {RESULT}"],
                          "threshold")
    totals = {}
    for role in bench.roles:
        weights = [device.weight for device in devices[role]]
        totals[role] = sum(values[vth_vector(1, device).lower()][0] * device.weight
                           for device in devices[role]) / sum(weights)

    def decide(d):
        sources = {1: (pc + min(d, 0.0), pc - max(d, 0.0))}
        stop = CLOCK_DELAY_S + WINDOW_S
        control = [f"tran {MAX_STEP_S:g} {stop:g} {stop - AVERAGE_S:g} {MAX_STEP_S:g}",
                   "let dec = mean(v(op1) - v(on1))", f"print line dec >> {RESULT}"]
        return simulate_one(circuit(bench, seed, 1, title, sources), control, "step")["dec"][0]

    for doubling, bracket in enumerate(bench.brackets_v):
        low, high = -bracket, bracket
        ends = decide(low), decide(high)
        if ends[0] < 0 < ends[1]:
            break
    else:
        raise MonteCarloError(f"the single-copy deck of seed {seed} decides the same way at both ends of the "
                              f"±{bracket * 1e3:g} mV bracket at Vpc = {level:g} VDD (a failed measure)")

    for _ in range(bench.steps + doubling):
        middle = (low + high) / 2
        if decide(middle) > 0:
            high = middle
        else:
            low = middle
    return {
        "offset": -(low + high) / 2,
        **{term(pair): totals[pair.first] - totals[pair.second] for pair in bench.pairs},
        "bracket": bracket,
        "core_seconds": core,
        "runs": runs,
    }
