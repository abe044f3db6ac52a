import csv
from dataclasses import dataclass

from citsam.fit_report_pairs import (coefficient_name, pair_columns, pair_fit_rows, pair_slope_rows,
                                     plot_pair_correlation, plot_pair_scatter, pmos_text, share_lines,
                                     write_pair_samples)
from citsam.shared import command_line, report_start, rst_table


@dataclass
class FitRun:
    arguments: object
    cell: object
    copies: int
    results: dict
    elapsed: float
    argv: list
    checks: dict | None = None
    # the pairs of a cell fitted with a term for every pair; None for the LTSA's two-term fit
    pairs: tuple | None = None

    @property
    def command(self):
        return command_line(self.argv)

    @property
    def core_seconds(self):
        return sum(samples.seconds for samples, _ in self.results.values())


def write_samples(run, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    if run.pairs:
        write_pair_samples(run, path)
        return
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "level", "sample", "dvtn_mv", "dvtp_mv", "offset_mv"])
        for corner, (samples, _) in run.results.items():
            for level in samples.levels:
                rows = zip(samples.dvtn[level], samples.dvtp[level], samples.offset[level])
                for index, (dvtn, dvtp, offset) in enumerate(rows):
                    writer.writerow([corner, f"{level:g}", index, f"{dvtn * 1e3:.5f}", f"{dvtp * 1e3:.5f}",
                                     f"{offset * 1e3:.5f}"])


COLUMNS = ("Corner", "Vpc (VDD)", "a", "b", "c (mV)", "cc_n", "cc_p", "rms error (mV)",
           "sigma predicted (mV)", "sigma simulated (mV)")


def columns(run):
    return pair_columns(run.pairs) if run.pairs else COLUMNS


def fit_rows(run):
    if run.pairs:
        yield from pair_fit_rows(run)
        return
    for corner, (_, fits) in run.results.items():
        for level, result in fits.items():
            yield (corner, f"{level:g}", f"{result.a:.3f}", f"{result.b:.3f}", f"{result.c * 1e3:.2f}",
                   f"{result.cc_n:.3f}", f"{result.cc_p:.3f}", f"{result.rms_error * 1e3:.2f}",
                   f"{result.sigma_predicted * 1e3:.2f}", f"{result.sigma_simulated * 1e3:.2f}")


def fit_table(run):
    rows = [columns(run), *fit_rows(run)]
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return ["  ".join(cell.rjust(width) for cell, width in zip(row, widths)) for row in rows]


def plot_scatter(run, corner, path, made_by):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    samples, _ = run.results[corner]
    figure, axes = plt.subplots(1, 2, figsize=(7.0, 3.0), sharey=True)
    for level in samples.levels:
        axes[0].plot(samples.dvtn[level] * 1e3, samples.offset[level] * 1e3, ".", markersize=3,
                     label=f"{level:g} VDD")
        axes[1].plot(samples.dvtp[level] * 1e3, samples.offset[level] * 1e3, ".", markersize=3)
    axes[0].set_xlabel("Diff(Vtn) (mV)")
    axes[1].set_xlabel("Diff(Vtp) (mV)")
    axes[0].set_ylabel("offset (mV)")
    axes[0].legend(title="Vpc", fontsize=7, title_fontsize=7)
    figure.suptitle(f"{corner}: offset against each threshold difference", fontsize=9)
    figure.text(0.01, 0.01, made_by, fontsize=5)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=110)
    plt.close(figure)


def model_text(run):
    if not run.pairs:
        return "offset = a·Diff(Vtn) + b·Diff(Vtp) + c"
    return "offset = " + " + ".join(f"{coefficient_name(pair)}·{pair.term}" for pair in run.pairs) + " + c"


def difference_text(run):
    if not run.pairs:
        return "Diff(Vtn) and Diff(Vtp)"
    terms = [pair.term for pair in run.pairs]
    return ", ".join(terms[:-1]) + " and " + terms[-1]


def plot_correlation(run, path, made_by):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.5, 3.2))
    for corner, (_, fits) in run.results.items():
        levels = list(fits)
        line, = axis.plot(levels, [fits[level].cc_n for level in levels], "o-", markersize=3,
                          label=f"{corner} cc_n")
        axis.plot(levels, [fits[level].cc_p for level in levels], "s--", markersize=3, color=line.get_color(),
                  label=f"{corner} cc_p")
    axis.set_xlabel("Vpc (VDD)")
    axis.set_ylabel("correlation with offset")
    axis.legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.02, 1.0), ncol=2)
    figure.text(0.01, 0.01, made_by, fontsize=5)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=110)
    plt.close(figure)


def write_fit_report(run, path):
    path, pictures, source, made_by = report_start(run, path)
    first = next(iter(run.results))
    scatter = pictures / f"scatter_{first}.png"
    correlation = pictures / "correlation.png"
    if run.pairs:
        plot_pair_scatter(run, first, scatter, made_by)
        plot_pair_correlation(run, correlation, made_by)
    else:
        plot_scatter(run, first, scatter, made_by)
        plot_correlation(run, correlation, made_by)

    arguments = run.arguments
    samples_per_level = arguments.samples
    lines = [
        "Sensitivity fit",
        "===============",
        "",
        f"This report was written by ``{run.command}`` at {source}. Do not edit it. Run the command again.",
        "",
        f"The wide Monte Carlo ran {samples_per_level} samples of cell ``{run.cell.name}`` from "
        f"``{arguments.netlist}``, in decks of up to {run.copies} copies with seeds from "
        f"{1000 * arguments.seed}, at each corner and precharge level below. Each sample's offset was found "
        "by bisection on V(bl) − V(blb), and its thresholds were read at the operating point of the sampling "
        f"state. The fit is {model_text(run)} on those samples.",
        "",
        "Fit",
        "---",
        "",
        *rst_table([columns(run), *fit_rows(run)]),
        "",
        "The sigma predicted is the sigma of the model's predictions on the samples it was fitted to. "
        "The rms error is that of the offset against the model.",
        "",
        *growth_lines(run),
        "",
        *row_risk_section(run),
        "Plots",
        "-----",
        "",
        f".. figure:: {pictures.name}/{scatter.name}",
        "",
        f"   Offset against {difference_text(run)} at {first}, {made_by}.",
        "",
        f".. figure:: {pictures.name}/{correlation.name}",
        "",
        f"   Correlation of the offset with each term against Vpc, {made_by}.",
        "",
        *check_section(run),
        "Run time",
        "--------",
        "",
        f"The fit took {run.elapsed:.0f} s of wall time and {run.core_seconds:.0f} core-seconds of ngspice "
        f"with {arguments.workers} workers, or {sample_rate(run):.2f} samples per core-second, counting each "
        "sample once for all its levels.",
        "",
    ]
    path.write_text("\n".join(lines))


ROW_COLUMNS = ("Corner", "Mean (mV)", "Sigma (mV)", "Probability of failing row offset")


def row_risk_section(run):
    """The chance that the offset row's fixed samples fail, from the sigma and mean that the wide
    Monte Carlo found at Vpc = VDD."""
    from citsam import model

    rows = []
    for corner, (samples, _) in run.results.items():
        top = max(samples.levels)
        if abs(top - 1.0) > 1e-9:
            return []
        mean = float(samples.offset[top].mean())
        sigma = model.sigma(samples.offset[top])
        chance = model.row_failure_probability(mean, sigma)
        rows.append((corner, f"{mean * 1e3:.2f}", f"{sigma * 1e3:.2f}", f"{chance:.4f}"))
    return ["Offset row",
            "----------",
            "",
            "The offset row judges \\|mean\\| + 3 sigma of 30 samples against 30 mV. Taking the mean and sigma of "
            "the wide Monte Carlo at Vpc = VDD as true, 100,000 draws of 30 normal samples, seed 1, give the "
            "probability that such a figure exceeds 30 mV.",
            "",
            *rst_table([ROW_COLUMNS, *rows]),
            ""]


def sample_rate(run):
    samples = sum(samples.count for samples, _ in run.results.values())
    return samples / run.core_seconds if run.core_seconds else 0.0


def growth_lines(run):
    if getattr(run, "pairs", None):
        return share_lines(run)
    steady, exceptions = [], []
    for corner, (_, fits) in run.results.items():
        levels = sorted(fits, reverse=True)
        falls = [(high, low) for high, low in zip(levels, levels[1:]) if fits[low].b <= fits[high].b]
        if falls:
            exceptions += [f"at {corner} from {high:g} to {low:g} VDD (b {fits[high].b:.3f} then {fits[low].b:.3f})"
                           for high, low in falls]
        else:
            steady.append(corner)
    lines = []
    if steady:
        lines.append(f"b grows at every step as Vpc falls at {', '.join(steady)}.")
    if exceptions:
        lines.append(f"b does not grow {'; '.join(exceptions)}.")
    return [" ".join(lines)]


def agreement(fitted, difference):
    return abs(difference / fitted - 1) * 100 if fitted else float("inf")


def pair_slope_lines(checks, pairs):
    fits = checks["fits"]
    parts = []
    for index, pair in enumerate(pairs):
        name = coefficient_name(pair)
        judged = [(level, agreement(fits[level].coefficients[pair.name], slopes[index]),
                   fits[level].coefficients[pair.name] * slopes[index] > 0)
                  for level, slopes in checks["slopes"].items()
                  if abs(fits[level].coefficients[pair.name]) >= 0.05]
        if not judged:
            parts.append(f"The fitted {name} is below 0.05 at every level, too small for a relative comparison.")
            continue
        worst = max(error for _, error, _ in judged)
        signs = "the same sign" if all(same for _, _, same in judged) else "a sign that differs at some level"
        levels = ", ".join(f"{level:g}" for level, _, _ in judged)
        parts.append(f"Where the fitted {name} is 0.05 or more ({levels} VDD), {name} and the difference agree "
                     f"within {worst:.1f} % with {signs}.")
    return [" ".join(parts)]


def slope_lines(checks, pairs=None):
    if pairs:
        return pair_slope_lines(checks, pairs)
    worst_a = max(agreement(checks["fits"][level].a, a) for level, (a, _) in checks["slopes"].items())
    judged = [(level, agreement(checks["fits"][level].b, b), checks["fits"][level].b * b > 0)
              for level, (_, b) in checks["slopes"].items() if abs(checks["fits"][level].b) >= 0.05]
    line = f"The fitted a and the difference agree within {worst_a:.1f} % at every level."
    if judged:
        worst_b = max(error for _, error, _ in judged)
        signs = "the same sign" if all(same for _, _, same in judged) else "a sign that differs at some level"
        levels = ", ".join(f"{level:g}" for level, _, _ in judged)
        line += (f" Where the fitted b is 0.05 or more ({levels} VDD), b agrees within {worst_b:.1f} % with "
                 f"{signs}. Elsewhere b is too small for a relative comparison.")
    return [line]


def single_copy_lines(checks):
    top = checks["top"]
    ratio = checks["wide_sigma"] / checks["single_sigma"]
    text = (f"signoff gives the samples of a row the seeds 1, 2 and on, and the offset row draws 30. citsam's "
            f"single-copy decks with those 30 seeds at Vpc = {top:g} VDD gave a sigma of "
            f"{checks['single_sigma'] * 1e3:.2f} mV and a mean of {checks['single_mean'] * 1e3:+.2f} mV. The wide "
            f"Monte Carlo above gave {checks['wide_sigma'] * 1e3:.2f} mV and {checks['wide_mean'] * 1e3:+.2f} mV, "
            f"so the two sigmas differ by {abs(ratio - 1) * 100:.0f} %.")
    row = checks["row"]
    if not row:
        return [text + f" No run of the offset row was found in ``{checks['offset_runs']}``, so the offset "
                "bench itself was not compared."]
    text += (f" The offset row of ``signoff run``, read from ``{checks['offset_runs']}``, gave "
             f"{row['sigma'] * 1e3:.2f} mV and {row['mean'] * 1e3:+.2f} mV on its {row['count']} samples")
    if row["compared"]:
        text += (f", and its {row['compared']} samples of the same seeds differ from citsam's by "
                 f"{row['largest_difference'] * 1e3:.2g} mV at most.")
    else:
        text += ", with no seed in common with citsam's decks."
    return [text]


def slope_rows(checks, pairs=None):
    if pairs:
        return pair_slope_rows(checks, pairs)
    rows = [("Vpc (VDD)", "a fitted", "a by difference", "b fitted", "b by difference")]
    for level, (a, b) in checks["slopes"].items():
        fitted = checks["fits"][level]
        rows.append((f"{level:g}", f"{fitted.a:.3f}", f"{a:.3f}", f"{fitted.b:.3f}", f"{b:.3f}"))
    return rows


def speed_rows(checks):
    rows = [("Netlist", "Copies", "Wide deck (samples/core-s)", "One run a step (samples/core-s)", "Ratio")]
    for kind, figures in checks["speed"].items():
        rows.append((kind, str(figures["copies"]), f"{figures['wide_rate']:.3f}", f"{figures['step_rate']:.3f}",
                     f"{figures['wide_rate'] / figures['step_rate']:.1f}"))
    return rows


def check_lines(run):
    checks = run.checks
    if not checks:
        return []
    lines = [f"finite differences at {checks['corner'].name}:"]
    lines += ["  " + "  ".join(row) for row in slope_rows(checks, run.pairs)]
    lines.append(f"sigma at {checks['top']:g} VDD: wide {checks['wide_sigma'] * 1e3:.2f} mV, "
                 f"30 single-copy samples {checks['single_sigma'] * 1e3:.2f} mV")
    lines += ["  " + "  ".join(row) for row in speed_rows(checks)]
    return lines


def difference_paragraph(run, corner):
    from citsam import topology

    pairs = run.pairs or topology.LTSA.pairs
    steps = ", ".join(f"copies {2 * index + 1} and {2 * index + 2} {pair.first}" for index, pair in enumerate(pairs))
    terms = [pair.term for pair in pairs]
    return [f"These ran in the same command at {corner}. For the finite differences, one deck held "
            f"{2 * len(pairs)} copies of the circuit without mismatch. For each pair, the delvto of every finger of "
            f"its first device was raised by 5 mV in one copy and lowered by 5 mV in the next with ``alter`` "
            f"({steps}). The offset was found by 16 bisection steps. A step on one device also moves the "
            "thresholds that the operating point reports for the other pairs, because it moves the bias of the "
            "sampling state, so the coefficients by difference solve the changes of offset against the changes "
            f"of {', '.join(terms[:-1])} and {terms[-1]} in all the steps together."
            f"{pmos_text(run.cell.name, pairs)}"]


def check_section(run):
    checks = run.checks
    if not checks:
        return []
    corner = checks["corner"].name
    top = checks["top"]
    ratio = checks["wide_sigma"] / checks["single_sigma"]
    speed = checks["speed"]
    first = [f"{kind} {figures['first_offset'][0] * 1e3:+.3f} mV against {figures['first_offset'][1] * 1e3:+.3f} mV"
             for kind, figures in speed.items()]
    return [
        "Second simulations",
        "------------------",
        "",
        *difference_paragraph(run, corner),
        "",
        *rst_table(slope_rows(checks, run.pairs)),
        "",
        *slope_lines(checks, run.pairs),
        "",
        *single_copy_lines(checks),
        "",
        f"For the speed figure, one wide deck at Vpc = {top:g} VDD was set against "
        f"{run.arguments.speed_samples} samples whose {next(iter(speed.values()))['runs']} steps (the operating "
        "point, both ends of the bracket and every bisection step) each ran in an ngspice process of its "
        "own, on the same netlist and one after the other. Core-seconds are the processor time of the "
        "ngspice processes.",
        "",
        *rst_table(speed_rows(checks)),
        "",
        "The wide deck's first copy and the first sample run a step at a time share a seed, and gave offsets "
        f"of {', and '.join(first)}.",
        "",
    ]
