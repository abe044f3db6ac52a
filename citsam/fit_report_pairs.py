import csv

from citsam import pair_fit
from citsam.shared import rst_table


# the coefficient and the correlation of each threshold difference
NAMES = {"dvtn": ("a", "cc_n"), "dvtp": ("b", "cc_p"), "dvti": ("d", "cc_i")}


def term(pair):
    return pair_fit.column(pair).removesuffix("_mv")


def coefficient_name(pair):
    return NAMES[term(pair)][0]


def correlation_name(pair):
    return NAMES[term(pair)][1]


def write_pair_samples(run, path):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "level", "sample", *(pair_fit.column(pair) for pair in run.pairs), "offset_mv"])
        for corner, (samples, _) in run.results.items():
            for level in samples.levels:
                columns = [getattr(samples, term(pair))[level] for pair in run.pairs]
                for index, row in enumerate(zip(*columns, samples.offset[level])):
                    writer.writerow([corner, f"{level:g}", index, *(f"{value * 1e3:.5f}" for value in row)])


def pair_columns(pairs):
    return ("Corner", "Vpc (VDD)", *(coefficient_name(pair) for pair in pairs), "c (mV)",
            *(correlation_name(pair) for pair in pairs), "rms error (mV)", "sigma predicted (mV)",
            "sigma simulated (mV)")


def pair_fit_rows(run):
    for corner, (_, fits) in run.results.items():
        for level, result in fits.items():
            yield (corner, f"{level:g}", *(f"{result.coefficients[pair.name]:.3f}" for pair in run.pairs),
                   f"{result.c * 1e3:.2f}", *(f"{result.correlations[pair.name]:.3f}" for pair in run.pairs),
                   f"{result.rms_error * 1e3:.2f}", f"{result.sigma_predicted * 1e3:.2f}",
                   f"{result.sigma_simulated * 1e3:.2f}")


def plot_pair_scatter(run, corner, path, made_by):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    samples, _ = run.results[corner]
    count = len(run.pairs)
    figure, axes = plt.subplots(1, count, figsize=(3.5 * count, 3.0), sharey=True)
    for level in samples.levels:
        for axis, pair in zip(axes, run.pairs):
            axis.plot(getattr(samples, term(pair))[level] * 1e3, samples.offset[level] * 1e3, ".", markersize=3,
                      label=f"{level:g} VDD")
    for axis, pair in zip(axes, run.pairs):
        axis.set_xlabel(f"{pair.term} (mV), {pair.name} {pair.first}/{pair.second}")
    axes[0].set_ylabel("offset (mV)")
    axes[0].legend(title="Vpc", fontsize=7, title_fontsize=7)
    figure.suptitle(f"{corner}: offset against each threshold difference", fontsize=9)
    figure.text(0.01, 0.01, made_by, fontsize=5)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=110)
    plt.close(figure)


def plot_pair_correlation(run, path, made_by):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    markers = ("o-", "s--", "^:")
    corners = list(run.results)
    columns = min(4, len(corners))
    rows = -(-len(corners) // columns)
    figure, axes = plt.subplots(rows, columns, figsize=(2.2 * columns + 0.6, 2.0 * rows + 0.6), sharex=True,
                                sharey=True, squeeze=False)
    for axis, corner in zip(axes.flat, corners):
        fits = run.results[corner][1]
        levels = list(fits)
        for index, pair in enumerate(run.pairs):
            axis.plot(levels, [fits[level].correlations[pair.name] for level in levels],
                      markers[index % len(markers)], markersize=3,
                      label=f"{correlation_name(pair)}, {pair.name} {pair.first}/{pair.second}")
        axis.set_title(corner, fontsize=8)
        axis.grid(alpha=0.3)
    for axis in axes.flat[len(corners):]:
        axis.set_visible(False)
    for axis in axes[-1]:
        axis.set_xlabel("Vpc (VDD)", fontsize=8)
    for axis in axes[:, 0]:
        axis.set_ylabel("correlation with offset", fontsize=8)
    handles, labels = axes.flat[0].get_legend_handles_labels()
    figure.legend(handles, labels, fontsize=7, loc="upper center", ncol=len(run.pairs))
    figure.text(0.01, 0.01, made_by, fontsize=5)
    figure.tight_layout(rect=(0, 0.04, 1, 0.9))
    figure.savefig(path, dpi=110)
    plt.close(figure)


def variance_shares(samples, result, pairs, level):
    """Each pair's share of the model's variance: its coefficient squared times the variance of its
    difference, over the sum of those of all the pairs."""
    from citsam import model

    parts = {pair.name: (result.coefficients[pair.name] * model.sigma(getattr(samples, term(pair))[level])) ** 2
             for pair in pairs}
    total = sum(parts.values())
    if not total > 0:
        raise model.ModelError(f"the model has no variance at Vpc = {level:g} VDD, so no term has a share of it")
    return {name: part / total for name, part in parts.items()}


def share_table(run):
    """Shares by corner and level, each level's from the corner's samples and fit."""
    return {corner: {level: variance_shares(samples, result, run.pairs, level) for level, result in fits.items()}
            for corner, (samples, fits) in run.results.items()}


def percent(share):
    return f"{share * 100:.1f} %" if share >= 0.001 else f"{share * 100:.2g} %"


def share_rows(shares, pairs):
    rows = [("Corner", "Vpc (VDD)", *(f"{pair.name} ({coefficient_name(pair)})" for pair in pairs), "Largest")]
    for corner, levels in shares.items():
        for level, share in levels.items():
            largest = max(pairs, key=lambda pair: share[pair.name])
            rows.append((corner, f"{level:g}", *(percent(share[pair.name]) for pair in pairs), largest.name))
    return rows


def trend_lines(shares, pairs):
    """How each pair's share moves at every step as Vpc falls, corner by corner."""
    lines = []
    for pair in pairs:
        rising, falling, mixed = [], [], []
        for corner, levels in shares.items():
            order = sorted(levels, reverse=True)
            steps = [(high, low, levels[high][pair.name], levels[low][pair.name]) for high, low in zip(order, order[1:])]
            if all(after > before for _, _, before, after in steps):
                rising.append(corner)
            elif all(after < before for _, _, before, after in steps):
                falling.append(corner)
            else:
                moves = ", ".join(f"{'rises' if after > before else 'falls'} from {high:g} to {low:g} VDD "
                                  f"({percent(before)} then {percent(after)})" for high, low, before, after in steps)
                mixed.append(f"at {corner} it {moves}")
        parts = []
        if rising:
            parts.append(f"rises at every step at {', '.join(rising)}")
        if falling:
            parts.append(f"falls at every step at {', '.join(falling)}")
        text = (f"As Vpc falls, the share of the {pair.name} pair ({coefficient_name(pair)}, {pair.first}/"
                f"{pair.second}) {' and '.join(parts) if parts else 'moves both ways at every corner'}.")
        if mixed:
            text += f" It moves both ways elsewhere: {'; '.join(mixed)}."
        largest = max(share[pair.name] for levels in shares.values() for share in levels.values())
        if largest < 0.01:
            text += (f" The share stays below 1 % at every corner and level, {largest * 100:.2g} % at most, "
                     "so this trend carries no weight in the offset.")
        lines.append(text)
    return lines


def share_lines(run):
    """The largest term at every level, and how each term's share moves as Vpc falls."""
    shares = share_table(run)
    largest = []
    for corner, levels in shares.items():
        first = {}
        for level, share in levels.items():
            first.setdefault(max(run.pairs, key=lambda pair: share[pair.name]).name, []).append(f"{level:g}")
        parts = [f"the {name} pair's at {', '.join(found[:-1]) + ' and ' if len(found) > 1 else ''}{found[-1]} VDD"
                 for name, found in first.items()]
        largest.append(f"At {corner} the largest share is {', and '.join(parts)}.")
    return [
        "The share of a term in the model's variance is its coefficient squared times the variance of its "
        "threshold difference in the samples, over the sum of those of all the terms.",
        "",
        *rst_table(share_rows(shares, run.pairs)),
        "",
        " ".join(largest),
        "",
        *trend_lines(shares, run.pairs),
    ]


def pair_slope_rows(checks, pairs):
    rows = [("Vpc (VDD)", *(f"{coefficient_name(pair)} {kind}" for pair in pairs
                            for kind in ("fitted", "by difference")))]
    for level, slopes in checks["slopes"].items():
        fitted = checks["fits"][level]
        rows.append((f"{level:g}", *(f"{value:.3f}" for pair, slope in zip(pairs, slopes)
                                     for value in (fitted.coefficients[pair.name], slope))))
    return rows


def pmos_text(cell, pairs):
    from citsam import topology

    wiring = topology.of(cell).wiring
    lowered = [f"raising the delvto of {pair.first} lowers {pair.term}" for pair in pairs
               if wiring[pair.first].kind == "pfet"]
    if not lowered:
        return ""
    return f" A PMOS threshold as ngspice reports it falls when delvto rises, so {' and '.join(lowered)}."
