import csv

from citsam import pair_fit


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
    figure, axis = plt.subplots(figsize=(6.5, 3.2))
    for corner, (_, fits) in run.results.items():
        levels = list(fits)
        color = None
        for index, pair in enumerate(run.pairs):
            line, = axis.plot(levels, [fits[level].correlations[pair.name] for level in levels],
                              markers[index % len(markers)], markersize=3, color=color,
                              label=f"{corner} {correlation_name(pair)}")
            color = line.get_color()
    axis.set_xlabel("Vpc (VDD)")
    axis.set_ylabel("correlation with offset")
    axis.legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.02, 1.0), ncol=2)
    figure.text(0.01, 0.01, made_by, fontsize=5)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=110)
    plt.close(figure)


def share_lines(run):
    """The pair whose coefficient times the sigma of its difference is largest, at every corner and level."""
    from citsam import model

    lines = []
    for corner, (samples, fits) in run.results.items():
        largest = []
        for level, result in fits.items():
            shares = {pair: abs(result.coefficients[pair.name]) * model.sigma(getattr(samples, term(pair))[level])
                      for pair in run.pairs}
            pair = max(shares, key=shares.get)
            largest.append(f"the {pair.name} pair at {level:g} VDD")
        lines.append(f"At {corner} the largest term, a coefficient times the sigma of its threshold difference, "
                     f"is that of {', '.join(largest)}.")
    return [" ".join(lines)]


def pair_slope_rows(checks, pairs):
    rows = [("Vpc (VDD)", *(f"{coefficient_name(pair)} {kind}" for pair in pairs
                            for kind in ("fitted", "by difference")))]
    for level, slopes in checks["slopes"].items():
        fitted = checks["fits"][level]
        rows.append((f"{level:g}", *(f"{value:.3f}" for pair, slope in zip(pairs, slopes)
                                     for value in (fitted.coefficients[pair.name], slope))))
    return rows


def pmos_text(run):
    from citsam import topology

    wiring = topology.of(run.cell.name).wiring
    lowered = [f"the {pair.first} step lowers {pair.term}" for pair in run.pairs if wiring[pair.first].kind == "pfet"]
    if not lowered:
        return ""
    return f" A PMOS threshold as ngspice reports it falls when delvto rises, so {' and '.join(lowered)}."
