from pathlib import Path

import numpy as np

from citsam.reseed import (BOOTSTRAP_SEED, CONFIDENCE, RESAMPLES, failures_text, interval_text, quantile,
                           step_text)
from citsam.shared import listed, rst_table


def plot(sets, names, path, made_by):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(names), figsize=(2.0 * len(names), 2.8), sharey=True)
    for axis, name in zip(np.atleast_1d(axes), names):
        for (label, found), marker, shift in zip(sets.items(), ("o", "s"), (-0.006, 0.006)):
            levels = sorted(found[name])
            b = [found[name][level][1] for level in levels]
            axis.errorbar([level + shift for level in levels], [entry.value for entry in b],
                          yerr=[[entry.value - entry.low for entry in b], [entry.high - entry.value for entry in b]],
                          fmt=marker + "-", markersize=3, capsize=2, linewidth=1, label=label)
        axis.set_title(name, fontsize=8)
        axis.set_xlabel("Vpc (VDD)", fontsize=7)
        axis.tick_params(labelsize=6)
    np.atleast_1d(axes)[0].set_ylabel("b", fontsize=8)
    np.atleast_1d(axes)[0].legend(fontsize=6)
    figure.text(0.01, 0.01, made_by, fontsize=5)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(path, dpi=110)
    plt.close(figure)


def counts_text(samples, names):
    groups = {}
    for name in names:
        groups.setdefault(samples[name], []).append(name)
    if len(groups) == 1:
        return f"{samples[names[0]]} samples at each corner and precharge level"
    (count, members), *others = sorted(groups.items(), reverse=True)
    rest = listed([f"{other} at {listed(corners)}" for other, corners in others])
    return f"{count} samples at each precharge level at {listed(members)}, and {rest}"


def step_table(name, steps, verdicts, seeds, labels):
    rows = [(f"Pair at {name}", *[heading for seed in seeds for heading in (f"seed {seed}", "Power")])]
    for index, step in enumerate(steps[labels[0]][name]):
        cells = [step_text(step)]
        for label in labels:
            found = steps[label][name][index]
            cells += [interval_text(found.difference, digits=4), f"{found.power:.3f}"]
        rows.append(tuple(cells))
    rows.append(("Verdict", *[cell for label in labels
                              for cell in ("holds" if not verdicts[label][name] else "fails", "")]))
    return rst_table(rows)


def write_report(path, sets, steps, seeds, names, verdicts, comparison, source, commit, samples, repeated, cost):
    path = Path(path)
    labels = list(sets)
    rows = [("Corner", "Vpc (VDD)", *[f"{key}, seed {seed}" for seed in seeds for key in ("a", "b", "c (mV)")])]
    for name in names:
        for level in sorted(sets[labels[0]][name]):
            cells = [name, f"{level:g}"]
            for label in labels:
                a, b, c = sets[label][name][level]
                cells += [interval_text(a), interval_text(b), interval_text(c, 1e3, 2)]
            rows.append(tuple(cells))
    fresh = labels[-1]
    failing = [name for name in names if verdicts[fresh][name]]
    normal, boot = comparison
    lines = [
        "Fit on fresh seeds",
        "==================",
        "",
        f"This report was written by ``{source}`` at {commit}. Do not edit it. Run the command again.",
        "",
        f"The wide Monte Carlo of ``citsam fit`` ran {counts_text(samples, names)}, twice on the same extracted "
        f"block, in decks seeded from {1000 * seeds[0]} and from {1000 * seeds[1]}. The first set repeats the "
        f"seeds of ``doc/fit.rst``, and the fits of its first {repeated.samples} samples at each corner agree with "
        f"that report's a, b and c within its rounding. The decks take consecutive seeds, so those are the "
        f"report's copies. No committed report used the decks seeded from {1000 * seeds[1]}. The fit reports used "
        "seeds from 1000, the confirming run seeds from 7000, the fit bench of row 6 seeds from 1000, 1500, 2000 "
        "and 2500, the speed check of the fit report seeds from 9000, and the offset rows seeds 1 to 30.",
        "",
        f"Each coefficient is given with its {CONFIDENCE:.0%} percentile bootstrap interval from {RESAMPLES} "
        f"resamples of all the samples of its set, drawn with the fixed seed {BOOTSTRAP_SEED}.",
        "",
        *rst_table(rows),
        "",
        ".. image:: fresh_seeds.png",
        "   :alt: b against Vpc at each corner for both seed sets",
        "",
        "b grows as Vpc falls",
        "--------------------",
        "",
        "Each copy of the wide deck keeps its mismatch at every precharge level, so the fits at two levels share "
        "their samples and their errors, and the intervals of b above cannot be set against each other. The "
        "check is made on the difference of b between adjacent levels instead, with a paired bootstrap. Each of "
        f"{RESAMPLES} resamples, drawn with the fixed seed {BOOTSTRAP_SEED}, takes the same copies at every level, "
        "and b is fitted at each level on those copies. The check holds at a corner when the "
        f"{CONFIDENCE:.0%} percentile intervals of b(0.7 VDD) − b(0.8 VDD) and of b(0.8 VDD) − b(0.9 VDD) lie "
        "wholly above zero, and when the interval of b(0.9 VDD) − b(1 VDD) reaches above zero. It is judged on "
        "the fresh seeds, and shown for both sets.",
        "",
        "The power beside each interval is the chance that the interval of that pair would lie wholly above zero "
        "if the true difference were the measured one. With d the measured difference, SE the standard deviation "
        f"of its resampled differences and Φ the standard normal distribution, it is Φ(d/SE − {quantile():.2f}), "
        f"the normal approximation of a one-sided test at the lower end of the {CONFIDENCE:.0%} interval. The "
        "check of b(0.9 VDD) − b(1 VDD) asks only that its interval reach above zero, so its power shows how "
        "clearly b grows there and not how likely that check is to hold.",
        "",
    ]
    for name in names:
        lines += [*step_table(name, steps, verdicts, seeds, labels), ""]
    if failing:
        lines += ["These corners fail on the fresh seeds, and each is listed in ``signoff/pending`` under "
                  "``citsam:fresh_seeds:CORNER``.", ""]
        for name in failing:
            lines.append(f"- {name}. {failures_text(verdicts[fresh][name])}")
    else:
        lines += ["Every corner holds on the fresh seeds."]
    lines += [
        "",
        "Bootstrap and normal theory",
        "---------------------------",
        "",
        "At tt and 0.7 VDD on the fresh seeds, the t interval of ordinary least squares and the bootstrap "
        "interval are these.",
        "",
        *rst_table([("Coefficient", "Normal theory", "Bootstrap")] +
                   [(key, interval_text(n, scale, digits), interval_text(bs, scale, digits))
                    for key, n, bs, scale, digits in zip(("a", "b", "c (mV)"), normal, boot, (1, 1, 1e3),
                                                         (3, 3, 2))]),
        "",
        "Cost",
        "----",
        "",
        f"The two sets took {cost[0]:.0f} s of wall time and {cost[1] / 60:.1f} core-minutes of ngspice.",
    ]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    plot({f"seed {seed}": sets[label] for seed, label in zip(seeds, labels)}, names, path.with_suffix(".png"),
         f"{source}, {commit}")
