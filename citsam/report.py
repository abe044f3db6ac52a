import csv
import math
import shlex
import subprocess
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

from citsam import search


@dataclass
class FitRun:
    arguments: object
    cell: object
    copies: int
    results: dict
    elapsed: float
    argv: list
    checks: dict | None = None

    @property
    def command(self):
        return "citsam " + " ".join(shlex.quote(part) for part in self.argv[1:])

    @property
    def core_seconds(self):
        return sum(samples.seconds for samples, _ in self.results.values())


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                                 text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit (git could not be read)"
    name = head.stdout.strip()
    return f"commit {name} with uncommitted changes" if changes.stdout.strip() else f"commit {name}"


def write_samples(run, path):
    path.parent.mkdir(parents=True, exist_ok=True)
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


def fit_rows(run):
    for corner, (_, fits) in run.results.items():
        for level, result in fits.items():
            yield (corner, f"{level:g}", f"{result.a:.3f}", f"{result.b:.3f}", f"{result.c * 1e3:.2f}",
                   f"{result.cc_n:.3f}", f"{result.cc_p:.3f}", f"{result.rms_error * 1e3:.2f}",
                   f"{result.sigma_predicted * 1e3:.2f}", f"{result.sigma_simulated * 1e3:.2f}")


def fit_table(run):
    rows = [COLUMNS, *fit_rows(run)]
    widths = [max(len(row[column]) for row in rows) for column in range(len(COLUMNS))]
    return ["  ".join(cell.rjust(width) for cell, width in zip(row, widths)) for row in rows]


def rst_table(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    lines += [" ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    return lines + [rule]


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


def report_start(run, path):
    path = Path(path)
    pictures = path.parent / path.stem
    pictures.mkdir(parents=True, exist_ok=True)
    # the plots change tracked files, so the commit is read before they are written
    source = commit()
    return path, pictures, source, f"made by {run.command} at {source}"


def write_fit_report(run, path):
    path, pictures, source, made_by = report_start(run, path)
    first = next(iter(run.results))
    scatter = pictures / f"scatter_{first}.png"
    correlation = pictures / "correlation.png"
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
        "state. The fit is offset = a·Diff(Vtn) + b·Diff(Vtp) + c on those samples.",
        "",
        "Fit",
        "---",
        "",
        *rst_table([COLUMNS, *fit_rows(run)]),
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
        f"   Offset against Diff(Vtn) and Diff(Vtp) at {first}, {made_by}.",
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


def slope_lines(checks):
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


def slope_rows(checks):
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
    lines += ["  " + "  ".join(row) for row in slope_rows(checks)]
    lines.append(f"sigma at {checks['top']:g} VDD: wide {checks['wide_sigma'] * 1e3:.2f} mV, "
                 f"30 single-copy samples {checks['single_sigma'] * 1e3:.2f} mV")
    lines += ["  " + "  ".join(row) for row in speed_rows(checks)]
    return lines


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
        f"These ran in the same command at {corner}. For the finite differences, one deck held three copies "
        "of the circuit without mismatch. The second copy had the delvto of every N1 finger raised by 5 mV "
        "and the third that of every P2 finger, each with ``alter``. The offset was found by 16 bisection "
        "steps, and each slope is the change of offset over the change of Diff(Vtn) or Diff(Vtp) that the "
        "operating point reported. A PMOS threshold as ngspice reports it falls when delvto rises, so the "
        "P2 step lowers Diff(Vtp).",
        "",
        *rst_table(slope_rows(checks)),
        "",
        *slope_lines(checks),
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


@dataclass
class CompareSide:
    name: str
    sizing_path: Path
    netlist_path: Path
    sizing: object
    results: dict
    sigma_dvtn: float
    sigma_dvtp: float
    pair_area: float
    offset_runs: Path | None


@dataclass
class CompareRun:
    arguments: object
    sides: list
    levels: tuple
    corners: list
    elapsed: float
    argv: list

    @property
    def command(self):
        return "citsam " + " ".join(shlex.quote(part) for part in self.argv[1:])


def model_sigma(side, corner, level):
    from citsam import model

    return model.predicted_sigma(side.results[corner][1][level].coefficients, side.sigma_dvtn, side.sigma_dvtp)


def departure_pct(side, corner, level):
    return (side.sigma_dvtn / side.results[corner][1][level].sigma_simulated - 1) * 100


def row_figure(values):
    import statistics

    if len(values) < 2:
        return None
    numbers = list(values.values())
    return abs(statistics.mean(numbers)) + 3 * statistics.stdev(numbers)


SIDE_COLUMNS = ("Sizing", "Corner", "Vpc (VDD)", "b", "Pelgrom (mV)", "Model (mV)", "Monte Carlo (mV)",
                "Pelgrom against Monte Carlo")


def side_rows(run):
    for side in run.sides:
        for corner in run.corners:
            for level in run.levels:
                fitted = side.results[corner][1][level]
                yield (side.name, corner, f"{level:g}", f"{fitted.b:+.3f}", f"{side.sigma_dvtn * 1e3:.2f}",
                       f"{model_sigma(side, corner, level) * 1e3:.2f}", f"{fitted.sigma_simulated * 1e3:.2f}",
                       f"{departure_pct(side, corner, level):+.1f} %")


PAIR_COLUMNS = ("Corner", "Vpc (VDD)", "Area ratio, equation (5)", "Model ratio", "Monte Carlo ratio")


def pair_rows(run):
    reference, other = run.sides
    ratio = (reference.pair_area / other.pair_area) ** 0.5
    for corner in run.corners:
        for level in run.levels:
            measured = (other.results[corner][1][level].sigma_simulated
                        / reference.results[corner][1][level].sigma_simulated)
            modelled = model_sigma(other, corner, level) / model_sigma(reference, corner, level)
            yield (corner, f"{level:g}", f"{ratio:.3f}", f"{modelled:.3f}", f"{measured:.3f}")


def compare_table(run):
    lines = []
    for columns, rows in ((SIDE_COLUMNS, list(side_rows(run))), (PAIR_COLUMNS, list(pair_rows(run)))):
        table = [columns, *rows]
        widths = [max(len(row[column]) for row in table) for column in range(len(columns))]
        lines += ["  ".join(cell.rjust(width) for cell, width in zip(row, widths)) for row in table]
    return lines


def departure_lines(run):
    lines = []
    for side in run.sides:
        found, held = [], []
        for corner in run.corners:
            far = [level for level in run.levels if abs(departure_pct(side, corner, level)) > 10]
            if far:
                found.append(f"{corner} at {', '.join(f'{level:g}' for level in far)} VDD")
            else:
                held.append(corner)
        text = f"For {side.name}, the Pelgrom prediction of {side.sigma_dvtn * 1e3:.2f} mV departs from Monte Carlo "
        text += f"by more than 10 % at {'; '.join(found)}" if found else "by no more than 10 % anywhere"
        if found and held:
            text += f", and by no more than 10 % at any level at {', '.join(held)}"
        lines.append(text + ".")
    return lines


def offset_row_lines(run):
    lines = []
    for side in run.sides:
        if side.offset_runs is None:
            lines.append(f"No offset-row runs were given for {side.name}.")
            continue
        parts = []
        for corner in run.corners:
            rows = side.results[corner][2]
            for level, values in sorted(rows.items(), reverse=True):
                figure = row_figure(values)
                if figure is None:
                    parts.append(f"none at {corner} and {level:g} VDD")
                else:
                    parts.append(f"{figure * 1e3:.2f} mV at {corner} and {level:g} VDD on {len(values)} samples")
        lines.append(f"The offset bench, read from ``{side.offset_runs}``, gives \\|mean\\| + 3 sigma of "
                     f"{'; '.join(parts)} for {side.name}.")
    return lines


def area_lines(run):
    reference, other = run.sides
    top, bottom = max(run.levels), min(run.levels)
    target = run.arguments.target_mv

    def reached(side, corner, level):
        return side.results[corner][1][level].sigma_simulated * 1e3

    def against(side, level):
        return ", ".join(f"{(reached(side, corner, level) / target - 1) * 100:+.0f} % at {corner}"
                         for corner in run.corners)

    first = run.corners[0]
    return [f"{other.name[:1].upper()}{other.name[1:]} spends {other.pair_area:.3f} um² of gate on N1 and N2 against "
            f"{reference.pair_area:.3f} um² for {reference.name}. At {first} it reaches a Monte Carlo sigma of "
            f"{reached(other, first, top):.2f} mV at {top:g} VDD and {reached(other, first, bottom):.2f} mV at "
            f"{bottom:g} VDD, against {reached(reference, first, top):.2f} mV and "
            f"{reached(reference, first, bottom):.2f} mV for {reference.name}. Against the target of {target:g} mV "
            f"that the area rule sized it for, its Monte Carlo sigma lies {against(other, top)} at {top:g} VDD, "
            f"and {against(other, bottom)} at {bottom:g} VDD."]


def reduction_rows(run):
    reference, other = run.sides
    change = (reference.pair_area / other.pair_area - 1) * 100
    for corner in run.corners:
        for level in (max(run.levels), min(run.levels)):
            mine = reference.results[corner][1][level].sigma_simulated
            theirs = other.results[corner][1][level].sigma_simulated
            yield (corner, f"{level:g}", f"{mine * 1e3:.2f}", f"{theirs * 1e3:.2f}",
                   f"{(1 - mine / theirs) * 100:+.1f} %", f"{change:+.1f} %")


def reduction_columns(run):
    reference, other = run.sides
    return ("Corner", "Vpc (VDD)", f"Sigma, {reference.name} (mV)", f"Sigma, {other.name} (mV)",
            "Sigma reduction", "Input-pair area change")


def scatter_lines(run):
    count = run.arguments.samples
    scatter = (2 * (count - 1)) ** -0.5 * 100
    return [f"With {count} samples, a sigma scatters by about {scatter:.1f} %, and the difference of two "
            f"independent ones by about {scatter * 2 ** 0.5:.1f} %. A departure or a ratio within that of its "
            "prediction does not tell the two apart."]


def plot_compare(run, path, made_by):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    count = len(run.corners)
    figure, axes = plt.subplots(1, count, figsize=(3.2 * count + 1.6, 3.2), sharey=True, squeeze=False)
    styles = {"Pelgrom": ":", "Model": "--", "Monte Carlo": "-"}
    for axis, corner in zip(axes[0], run.corners):
        for side, colour in zip(run.sides, ("tab:blue", "tab:orange")):
            levels = list(run.levels)
            curves = {
                "Pelgrom": [side.sigma_dvtn * 1e3] * len(levels),
                "Model": [model_sigma(side, corner, level) * 1e3 for level in levels],
                "Monte Carlo": [side.results[corner][1][level].sigma_simulated * 1e3 for level in levels],
            }
            for label, values in curves.items():
                axis.plot(levels, values, styles[label], marker="o", markersize=3, color=colour,
                          label=f"{side.name}, {label}")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("Vpc (VDD)")
    axes[0][0].set_ylabel("sigma of offset (mV)")
    axes[0][-1].legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.02, 1.0))
    figure.text(0.01, 0.01, textwrap.fill(made_by, 160), fontsize=5)
    figure.tight_layout(rect=(0, 0.09, 1, 1))
    figure.savefig(path, dpi=110)
    plt.close(figure)


def write_compare_report(run, path):
    path, pictures, source, made_by = report_start(run, path)
    picture = pictures / "sigma.png"
    plot_compare(run, picture, made_by)
    reference, other = run.sides
    arguments = run.arguments
    lines = [
        "Pelgrom comparison",
        "==================",
        "",
        f"This report was written by ``{run.command}`` at {source}. Do not edit it. Run the command again.",
        "",
        f"It sets two sizings side by side, {reference.name} from ``{reference.sizing_path}`` on "
        f"``{reference.netlist_path}`` and {other.name} from ``{other.sizing_path}`` on ``{other.netlist_path}``. "
        f"For each, the wide Monte Carlo ran {arguments.samples} samples at each corner and precharge level, with "
        f"seeds from {1000 * arguments.seed}, and fitted offset = a·Diff(Vtn) + b·Diff(Vtp) + c.",
        "",
        "The Pelgrom prediction is the sigma of Diff(Vtn) from the kit's constant and the areas of N1 and N2, "
        "which the area rule takes as the sigma of the offset at every level. The model's sigma is "
        "sqrt((a·sigma(Diff(Vtn)))² + (b·sigma(Diff(Vtp)))²), with a and b from the fit and both sigmas from the "
        "kit's constants and the device areas. The Monte Carlo sigma is that of the simulated offsets.",
        "",
        "Sigma against Vpc",
        "-----------------",
        "",
        *rst_table([SIDE_COLUMNS, *side_rows(run)]),
        "",
        *departure_lines(run),
        "",
        *scatter_lines(run),
        "",
        f".. figure:: {pictures.name}/{picture.name}",
        "",
        f"   Sigma of offset against Vpc for both sizings, {made_by}.",
        "",
        "Ratios",
        "------",
        "",
        f"Equation (5) of *Mismatch Analysis and Statistical Design at 65 nm and Below* predicts the ratio of "
        f"sigmas, {other.name} over {reference.name}, as the square root of the ratio of input-pair areas, "
        f"{reference.name} over {other.name}. The model and Monte Carlo ratios are the same ratio of their "
        "sigmas.",
        "",
        *rst_table([PAIR_COLUMNS, *pair_rows(run)]),
        "",
        "Area and sigma",
        "--------------",
        "",
        *area_lines(run),
        "",
        f"The sigma reduction is that of {reference.name}'s Monte Carlo sigma against {other.name}'s, and the area "
        f"change is that of {reference.name}'s input-pair area against {other.name}'s.",
        "",
        *rst_table([reduction_columns(run), *reduction_rows(run)]),
        "",
        *offset_row_lines(run),
        "",
        f"The comparison took {run.elapsed:.0f} s of wall time with {arguments.workers} workers.",
        "",
    ]
    path.write_text("\n".join(lines))


def trial_span(study):
    starts = [trial.datetime_start for trial in study.trials if trial.datetime_start]
    ends = [trial.datetime_complete for trial in study.trials if trial.datetime_complete]
    if not starts or not ends:
        return 0.0
    return (max(ends) - min(starts)).total_seconds()


def outcome_counts(found, failed, rows):
    """Trials by their outcome: through every filter and constrained row, short of a row or a filter, or
    stopped at a stage."""
    counts = {"passed everything but the rows out of reach": 0}
    for record in found:
        if record.reason:
            outcome = f"stopped at {record.reason.split(':')[0]}"
        elif not record.filtered:
            outcome = "missed a filter"
        elif record.missed(rows):
            outcome = "passed the filters, missed a row"
        else:
            outcome = "passed everything but the rows out of reach"
        counts[outcome] = counts.get(outcome, 0) + 1
    if failed:
        counts["failed in Optuna"] = len(failed)
    return counts


def search_lines(study, found, failed, rows):
    total = len(study.trials)
    lines = [f"size: study {study.study_name}, {total} trials, {trial_span(study):.0f} s from first start to last end"]
    for outcome, count in outcome_counts(found, failed, rows).items():
        lines.append(f"size: {count} {outcome}")
    for name, (value, record) in search.best_figures(found).items():
        lines.append(f"size: best {search.describe(name, value, record.worst)}, trial {record.number}")
    return lines


def sizes_cell(record):
    chosen = search.candidate(record.params)
    parts = []
    for span in search.RANGE:
        fingers, finger, length = chosen[span.name]
        parts.append(f"{span.name} {fingers}x{finger:g}/{length:g}")
    return ", ".join(parts)


FRONT_COLUMNS = ("Trial", "Energy (fJ)", "tdec (ps)", "Kickback (mV)", "Sigma (mV)", "Area (um2)",
                 "Misses", "Sizes, fingers x finger width / length (um)")


def front_rows(front):
    for record in front:
        worst = record.worst
        missed = ", ".join(sorted(search.misses(record))) or "none"
        yield (str(record.number), f"{worst['energy']:.1f}", f"{worst['decision_time']:.1f}",
               f"{worst['kickback']:.1f}" if "kickback" in worst else "-",
               f"{worst['sigma']:.2f}" if "sigma" in worst else "-",
               f"{record.area_um2:.2f}", missed, sizes_cell(record))


CORNER_COLUMNS = ("Corner", "tdec (ps)", "Energy (fJ)", "Kickback (mV)", "Reset (mV)")


def corner_rows(record):
    for corner, entry in record.read.items():
        yield (corner, f"{entry.get('tdec_ps', math.nan):.1f}", f"{entry.get('energy_fj', math.nan):.1f}",
               f"{entry.get('kick_mv', math.nan):.1f}", f"{entry.get('reset_gap_mv', math.nan):.2f}")


def plot_front(found, front, chosen, bars, path, made_by, held=()):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    measured = [record for record in found if "energy" in record.worst and "decision_time" in record.worst]
    figure, axes = plt.subplots(figsize=(7, 5))
    axes.scatter([record.worst["decision_time"] for record in measured],
                 [record.worst["energy"] for record in measured], s=12, color="0.6", label="trials")
    axes.plot([record.worst["decision_time"] for record in front], [record.worst["energy"] for record in front],
              "o-", color="tab:blue", label="Pareto front")
    if held:
        axes.plot([record.worst["decision_time"] for record in held], [record.worst["energy"] for record in held],
                  "s-", color="tab:purple", label="front of trials that meet every other constraint")
    if chosen is not None:
        axes.plot([chosen.worst["decision_time"]], [chosen.worst["energy"]], "*", markersize=14, color="tab:red",
                  label=f"chosen, trial {chosen.number}")
    axes.axvline(bars.decision_ps, color="tab:orange", linestyle="--", label=f"{bars.decision_ps:g} ps limit")
    axes.axhline(bars.energy_fj, color="tab:green", linestyle="--", label=f"{bars.energy_fj:g} fJ limit")
    axes.set_xlabel("worst decision time over ss and ff at -40 C and 125 C (ps)")
    axes.set_ylabel("worst energy per decision (fJ)")
    axes.set_title("Energy against decision time", fontsize=10)
    axes.legend(fontsize=8)
    figure.text(0.01, 0.005, made_by, fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(path, dpi=110)
    plt.close(figure)


@dataclass
class SearchRun:
    argv: list

    @property
    def command(self):
        return "citsam " + " ".join(shlex.quote(part) for part in self.argv[1:])


def confirmation_rows(study, names):
    """Each candidate that the choice tried in a scratch copy, with the offset row's figure and the
    confirming run's at every corner."""
    for number, entry in sorted(study.user_attrs.get("confirmations", {}).items(), key=lambda item: int(item[0])):
        row = entry.get("offset_row_mv", {})
        confirmed = entry.get("confirm", {})
        for corner in [name for name in names if name in row or name in confirmed]:
            figures = confirmed.get(corner, {})
            yield (number, corner, f"{row[corner]:.2f}" if corner in row else "-",
                   f"{figures['bound_mv']:.2f}" if "bound_mv" in figures else "-",
                   f"{figures['probability']:.3f}" if "probability" in figures else "-")
        yield (number, "verdict", "", "", entry.get("verdict", "not recorded"))


def write_search_report(study, found, failed, chosen, rows, path, argv, elapsed, specification):
    run = SearchRun(argv)
    path, pictures, source, made_by = report_start(run, path)
    bars = search.limits(specification)
    front = search.pareto(found)
    held = search.pareto([record for record in found if record.filtered and not record.missed(rows)])
    picture = pictures / "front.png"
    plot_front(found, front, chosen, bars, picture, made_by, held)
    total = len(study.trials)
    counts = outcome_counts(found, failed, rows)
    span = trial_span(study)
    reach = [row for row in search.ROWS if row not in rows]
    lines = [
        "Sizing search",
        "=============",
        "",
        f"This report was written by ``{run.command}`` at {source}. Do not edit it. Run the command again.",
        "",
        f"The study was started by ``{study.user_attrs.get('command', 'an unrecorded command')}`` at "
        f"{study.user_attrs.get('commit', 'an unrecorded commit')}.",
        "",
        f"The study {study.study_name} holds {total} trials, sampled by Optuna's TPE sampler with seed "
        f"{study.user_attrs.get('seed')}. Its trials ran from the first start to the last end in {span:.0f} s "
        f"on {study.user_attrs.get('cores', 'an unrecorded number of')} cores. Each trial drew its candidate with "
        "the Magic generator, ran ``signoff run --only drc,lvs`` and ``signoff extract`` in its own run folder, "
        f"simulated the read bench at {', '.join(search.READ_CORNERS)} on that extracted netlist, and fitted a and b "
        f"from {search.MONTE_CARLO_SAMPLES} wide Monte Carlo samples at {', '.join(search.MONTE_CARLO_CORNERS)} and "
        f"Vpc of {', '.join(f'{level:g}' for level in search.MONTE_CARLO_LEVELS)} VDD.",
        "",
    ]
    starts = study.user_attrs.get("starts", [])
    if starts:
        lines += [f"The sampler first tried the sizing files {', '.join(f'``{start}``' for start in starts)}, in "
                  "that order, as they stood at the commit that started the study.", ""]

    lines += [
        "Filters and constraints",
        "-----------------------",
        "",
        "A trial that misses a filter is never chosen, whatever its rows. The constrained rows steer the sampler "
        "and decide the choice.",
        "",
        *rst_table([("Name", "Kind", "Bound"),
                    ("sigma", "filter", f"{bars.sigma_mv:g} mV of model sigma at Vpc = VDD"),
                    ("mean", "filter", f"{bars.mean_mv:g} mV of \\|c\\| at Vpc = VDD"),
                    ("row6", "filter", f"{bars.row6_pct:g} % of sigma error at each level"),
                    ("reset", "filter", f"{bars.reset_mv:g} mV"),
                    ("input", "filter", f"{bars.input_mv:g} mV"),
                    *[(row, "row", f"{getattr(bars, FIELDS[row]):g} {search.UNITS[row]}") for row in rows],
                    *[(row, "out of reach, reported only", f"{getattr(bars, FIELDS[row]):g} {search.UNITS[row]}")
                      for row in reach]]),
        "",
        "Outcomes",
        "--------",
        "",
        *rst_table([("Outcome", "Trials", "Share"),
                    *[(outcome, str(count), f"{100 * count / max(total, 1):.0f} %") for outcome, count in
                      counts.items()]]),
        "",
    ]
    stopped = {}
    for record in found:
        if record.reason:
            stopped.setdefault(record.reason.split(":")[0], record)
    for stage, record in stopped.items():
        lines += [f"The first trial stopped at {stage} was trial {record.number}: {record.reason}", ""]

    lines += ["Best figures", "------------", "",
              "Each row gives the trial that came closest to the constraint, among trials that were simulated.", "",
              *rst_table([("Constraint", "Best figure", "Against its limit", "Trial"),
                          *[(name, f"{record.worst[name]:.4g} {search.UNITS[name]}", f"{100 * value:+.1f} %",
                             str(record.number)) for name, (value, record) in search.best_figures(found).items()]]),
              ""]
    for row in reach:
        if row != "energy":
            continue
        least = search.least_energy(found, rows)
        if least is None:
            lines += ["No trial passes every filter and meets every constrained row, so the energy row has no best "
                      "figure from this study.", ""]
        else:
            lines += [f"The least energy of a trial that passes every filter and meets every constrained row is "
                      f"{least.worst['energy']:.1f} fJ, from trial {least.number}. This is the best figure of the "
                      "energy row, which the specification marks out of reach.", ""]

    lines += ["Chosen trial", "------------", ""]
    turned = search.rejected(study)
    if chosen is None:
        lines += ["No trial passes every filter" + (f" and stands its confirmation ({len(turned)} failed it)"
                                                     if turned else "") + ", so the command wrote no sizing file.",
                  ""]
    else:
        lines += [f"Trial {chosen.number} was written to the sizing file, with {chosen.area_um2:.3f} um² of area. "
                  f"Its sizes are {sizes_cell(chosen)}, with a CLK-low time of {chosen.clock_low_ns:g} ns."]
        if turned:
            lines += ["", f"The order of the choice left aside trials {', '.join(str(number) for number in sorted(turned))}, "
                          "which failed the offset row in a scratch copy or the confirming Monte Carlo."]
        if chosen.number not in search.confirmations(study):
            lines += ["", "The chosen trial has not been through the offset row in a scratch copy and the "
                          "confirming Monte Carlo."]
        missed = chosen.missed(rows)
        if missed:
            lines += ["", f"No trial passes every filter and meets {', '.join(rows)}"
                          + (" without failing its confirmation" if turned else "")
                          + ". Among the trials that pass the filters, the chosen one misses the fewest rows "
                          f"({', '.join(sorted(missed))}), and misses them least."]
        others = sorted(set(chosen.missed(search.ROWS)) - set(missed))
        if others:
            lines += ["", f"It also misses {', '.join(others)}, which the specification marks out of reach."]
        lines += ["", *rst_table([CORNER_COLUMNS, *corner_rows(chosen)]), ""]

    confirmed = list(confirmation_rows(study, list(specification.corners)))
    lines += ["Candidates tried in a scratch copy", "----------------------------------", ""]
    if confirmed:
        lines += ["Each candidate was drawn and extracted in a scratch copy with ``make candidate``. There "
                  "``signoff sim`` ran the offset bench on the offset row's fixed samples at its precharge level, "
                  "and the confirming Monte Carlo ran on the same netlist. Both figures are \\|mean\\| + 3 sigma "
                  "in mV, the second with the upper 95 % bound of sigma. The last column gives the confirming "
                  "run's probability of failing a fresh draw of the offset row's samples.", "",
                  *rst_table([("Trial", "Corner", "Offset row (mV)", "Confirming (mV)", "Probability"),
                              *confirmed]), ""]
    else:
        lines += ["No candidate was tried in a scratch copy.", ""]

    lines += ["Pareto front", "------------", "",
              "A trial is on the front when no other trial has both less energy and a shorter decision time. "
              "Both figures are the worst over the read bench's corners.", "",
              *rst_table([FRONT_COLUMNS, *front_rows(front)]), "",
              f"The second front holds only the trials that pass every filter and meet {', '.join(rows)}.", "",
              *(rst_table([FRONT_COLUMNS, *front_rows(held)]) if held else ["No trial passes them all."]),
              "",
              f".. figure:: {pictures.name}/{picture.name}", "",
              f"   Worst energy against worst decision time of every simulated trial, {made_by}.", "",
              f"The command took {elapsed:.0f} s.", ""]
    path.write_text("\n".join(lines))


FIELDS = {"energy": "energy_fj", "decision_time": "decision_ps", "kickback": "kick_mv", "area": "area_um2"}


CONFIRM_COLUMNS = ("Corner", "Samples", "Mean (mV)", "Sigma (mV)", "Upper sigma (mV)", "Figure (mV)",
                   "Probability", "Offset row (mV)")


def confirm_rows(results, rows):
    for entry in results:
        yield (entry.corner, str(entry.count), f"{entry.mean_mv:+.2f}", f"{entry.sigma_mv:.2f}",
               f"{entry.sigma_upper_mv:.2f}", f"{entry.bound_mv:.2f}", f"{entry.probability:.4f}",
               f"{rows[entry.corner]:.2f}" if entry.corner in rows else "-")


def confirm_table(results, rows):
    table = [CONFIRM_COLUMNS, *confirm_rows(results, rows)]
    widths = [max(len(row[column]) for row in table) for column in range(len(CONFIRM_COLUMNS))]
    return ["  ".join(cell.rjust(width) for cell, width in zip(row, widths)) for row in table]


def write_confirm_report(results, rows, arguments, found, seconds, elapsed, path):
    from citsam import confirm

    run = SearchRun(sys.argv)
    path = Path(path)
    source = commit()
    count = results[0].count
    factor = confirm.upper_factor(count)
    if arguments.stored:
        origin = f"It judged the samples that an earlier run wrote to ``{arguments.stored}``."
    else:
        origin = (f"It simulated {arguments.samples} samples at each corner on ``{arguments.netlist}``, in wide Monte "
                  f"Carlo decks with seeds from {1000 * arguments.seed}, at Vpc = VDD, which took "
                  f"{seconds:.0f} core-seconds.")
    lines = [
        "Confirming Monte Carlo",
        "======================",
        "",
        f"This report was written by ``{run.command}`` at {source}. Do not edit it. Run the command again.",
        "",
        origin,
        "",
        f"The figure is \\|mean\\| + 3 times the upper 95 % bound of sigma, which is {factor:.4f} times the "
        f"sample sigma for {count} samples. The probability is the chance that \\|mean\\| + 3 sigma of a fresh "
        "draw of the offset row's samples from a normal law with this mean and sample sigma exceeds the row's "
        "limit.",
    ]
    if rows:
        lines += ["", f"The offset row's own figure, \\|mean\\| + 3 sigma of its fixed samples, comes from the run "
                      f"folder ``{arguments.offset_run}``."]
    lines += ["", *rst_table([CONFIRM_COLUMNS, *confirm_rows(results, rows)]), ""]
    worst_figure = confirm.worst(results, "bound_mv")
    worst_probability = confirm.worst(results, "probability")
    lines += [f"The worst figure is {worst_figure.bound_mv:.2f} mV at {worst_figure.corner}, and the greatest "
              f"probability is {worst_probability.probability:.4f} at {worst_probability.corner}."]
    if found:
        lines += ["", "The block is not confirmed:", ""] + [f"- {line}" for line in found]
    else:
        lines += ["", "The block is confirmed at every corner."]
    lines += ["", f"The command took {elapsed:.0f} s.", ""]
    path.write_text("\n".join(lines))
