import sys
import textwrap
import time
from dataclasses import dataclass
from pathlib import Path

from citsam import corners, kit, netlist, shared, sizing, spice
from citsam.shared import command_line, report_start, rst_table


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
        return command_line(self.argv)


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


def compare_command(arguments):
    from citsam import fit, montecarlo, pelgrom

    started = time.monotonic()
    names = [name.strip() for name in arguments.names.split(",")]
    try:
        if len(names) != 2 or not all(names):
            raise pelgrom.PelgromError(f"--names needs two labels separated by a comma, not {arguments.names!r}")
        specification = corners.load(arguments.limits)
        chosen = shared.asked_corners(arguments, specification)
        levels = shared.asked_levels(arguments, specification)
        pelgrom.require_levels(dict.fromkeys(levels), specification.fit_levels(), "the levels asked for")
        constants = pelgrom.constants(specification.kit)
        for runs in arguments.offset_runs or ():
            if not runs.is_dir():
                raise spice.SpiceError(f"{runs}: the run folders of the offset row are missing. Run signoff first.")
        # both sizings and netlists are read before anything is simulated
        inputs = [(name, sizing.load(sizing_path), netlist.read(Path(netlist_path), arguments.cell),
                   sizing_path, netlist_path, runs)
                  for name, (sizing_path, netlist_path), runs in zip(names, (arguments.reference, arguments.other),
                                                                     arguments.offset_runs or (None, None))]
        sides = []
        for name, chosen_sizing, cell, sizing_path, netlist_path, runs in inputs:
            copies = montecarlo.COPIES["extracted" if cell.extracted else "schematic"]
            results = {}
            for corner in chosen:
                header = tuple(kit.corner_lines(corner.process, corner.temp, corner.vdd, specification.kit))
                bench = montecarlo.Bench(cell, header, corner.vdd, levels)
                chunks = montecarlo.plan(arguments.samples, copies, 1000 * arguments.seed)
                print(f"compare: {name} at {corner.name}, {arguments.samples} samples", file=sys.stderr)
                samples = montecarlo.run(bench, chunks, arguments.out / name / corner.name, arguments.workers,
                                         progress=True)
                fits = {level: fit.fit(samples.dvtn[level], samples.dvtp[level], samples.offset[level], level)
                        for level in levels}
                pelgrom.require_levels(fits, specification.fit_levels(), name)
                rows = {}
                if runs is not None:
                    for level in (1.0, 0.7):
                        rows[level] = fit.offset_row(runs, corner.name, level)
                results[corner.name] = (samples, fits, rows)
            sides.append(CompareSide(name, Path(sizing_path), Path(netlist_path), chosen_sizing, results,
                                     pelgrom.sigma_dvtn(chosen_sizing, constants),
                                     pelgrom.sigma_dvtp(chosen_sizing, constants),
                                     pelgrom.pair_area(chosen_sizing), runs))
        run = CompareRun(arguments, sides, levels, [corner.name for corner in chosen],
                         time.monotonic() - started, sys.argv)
    except shared.failures() as error:
        print(f"compare: FAIL: {error}", file=sys.stderr)
        return 1

    for line in compare_table(run):
        print(line)
    if arguments.report:
        write_compare_report(run, arguments.report)
        print(f"compare: wrote {arguments.report}")
    return 0
