from pathlib import Path

import numpy as np

from citsam import spice
from citsam.montecarlo import (AVERAGE_S, CLOCK_DELAY_S, MAX_STEP_S, RESULT, WINDOW_S, MonteCarloError, circuit,
                               deck, parse, term, vth_vector)


def finite_differences(bench, folder, shift_v=0.005):
    """The coefficient of each pair's threshold difference by central differences, in the order of the
    pairs. Each pair's first device is raised by shift_v in one copy and lowered in the next."""
    shifts = {}
    for index, pair in enumerate(bench.pairs):
        shifts[1 + 2 * index] = (pair.first, shift_v)
        shifts[2 + 2 * index] = (pair.first, -shift_v)
    copies = 2 * len(bench.pairs)
    text = deck(bench, 1, copies, shifts)
    folder = Path(folder)
    (folder / RESULT).unlink(missing_ok=True)
    record = spice.run(text, folder)
    result = parse(folder / RESULT, bench, copies, 1)
    slopes = {}
    for level in bench.levels:
        moves, changes = [], []
        for index, pair in enumerate(bench.pairs):
            up, down = 2 * index, 2 * index + 1
            moves.append([getattr(result, term(other))[level][up] - getattr(result, term(other))[level][down]
                          for other in bench.pairs])
            changes.append(result.offset[level][up] - result.offset[level][down])
            if abs(moves[-1][index]) < shift_v:
                raise MonteCarloError(f"moving delvto by ±{shift_v * 1e3:g} mV did not move the thresholds "
                                      f"of the {pair.name} pair at Vpc = {level:g} VDD")
        slopes[level] = solve_slopes(bench.pairs, moves, changes, level)
    return slopes, record.core_seconds


def solve_slopes(pairs, moves, changes, level):
    """The coefficients that give each step's change of offset from the changes of every pair's difference
    that the step caused. A step on one pair moves the reported thresholds of the others too, through the
    bias of the sampling state, so the steps are solved together and not each on its own pair."""
    moves = np.asarray(moves, dtype=float)
    changes = np.asarray(changes, dtype=float)
    count = len(pairs)
    if moves.shape != (count, count) or changes.shape != (count,):
        raise MonteCarloError(f"{count} steps of {count} differences belong to the finite differences at "
                              f"Vpc = {level:g} VDD")
    if not np.all(np.isfinite(moves)) or not np.all(np.isfinite(changes)):
        raise MonteCarloError(f"a finite difference at Vpc = {level:g} VDD is not a number")
    if np.linalg.cond(moves) > 1e6:
        raise MonteCarloError(f"the steps of the finite differences at Vpc = {level:g} VDD do not move the "
                              "pairs' differences independently")
    return tuple(float(value) for value in np.linalg.solve(moves, changes))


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
