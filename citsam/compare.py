import sys
import textwrap
import time
from dataclasses import dataclass
from types import SimpleNamespace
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
    # the sigma of every pair's threshold difference from the kit's constants and the device areas
    pair_sigmas: dict
    offset_runs: Path | None
    topology: object

    @property
    def input_pair(self):
        first, second = self.topology.input_pair
        return next(pair for pair in self.topology.pairs if pair.devices == (first, second))

    @property
    def pelgrom_sigma(self):
        return self.pair_sigmas[self.input_pair.name]

    @property
    def pair_area(self):
        from citsam import pelgrom

        return pelgrom.pair_area(self.sizing, *self.input_pair.devices)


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


def coefficients(fitted, pairs):
    """Each pair's coefficient, from a fit of any count of pairs or the LTSA's two-term fit."""
    if hasattr(fitted, "coefficients") and isinstance(fitted.coefficients, dict):
        return fitted.coefficients
    return {pairs[0].name: fitted.a, pairs[1].name: fitted.b}


def model_sigma(side, corner, level):
    values = coefficients(side.results[corner][1][level], side.topology.pairs)
    return sum((values[name] * sigma) ** 2 for name, sigma in side.pair_sigmas.items()) ** 0.5


def departure_pct(side, corner, level):
    return (side.pelgrom_sigma / side.results[corner][1][level].sigma_simulated - 1) * 100


def row_figure(values):
    import statistics

    if len(values) < 2:
        return None
    numbers = list(values.values())
    return abs(statistics.mean(numbers)) + 3 * statistics.stdev(numbers)


def side_columns(run):
    from citsam.fit_report_pairs import coefficient_name

    return ("Sizing", "Corner", "Vpc (VDD)", *(coefficient_name(pair) for pair in run.sides[0].topology.pairs),
            "Pelgrom (mV)", "Model (mV)", "Monte Carlo (mV)", "Pelgrom against Monte Carlo")


def side_rows(run):
    for side in run.sides:
        for corner in run.corners:
            for level in run.levels:
                fitted = side.results[corner][1][level]
                values = coefficients(fitted, side.topology.pairs)
                yield (side.name, corner, f"{level:g}", *(f"{values[pair.name]:+.3f}" for pair in side.topology.pairs),
                       f"{side.pelgrom_sigma * 1e3:.2f}", f"{model_sigma(side, corner, level) * 1e3:.2f}",
                       f"{fitted.sigma_simulated * 1e3:.2f}", f"{departure_pct(side, corner, level):+.1f} %")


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
    tables = [(side_columns(run), list(side_rows(run)))]
    if len(run.sides) == 2:
        tables.append((PAIR_COLUMNS, list(pair_rows(run))))
    for columns, rows in tables:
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
        text = f"For {side.name}, the Pelgrom prediction of {side.pelgrom_sigma * 1e3:.2f} mV departs from Monte Carlo "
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
    devices = " and ".join(other.input_pair.devices)
    return [f"{other.name[:1].upper()}{other.name[1:]} spends {other.pair_area:.3f} um² of gate on {devices} against "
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
                "Pelgrom": [side.pelgrom_sigma * 1e3] * len(levels),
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


def model_paragraph(run):
    side = run.sides[0]
    pairs = side.topology.pairs
    first, second = side.input_pair.devices
    from citsam.fit_report_pairs import coefficient_name

    terms = [f"({coefficient_name(pair)}·sigma({pair.term}))²" for pair in pairs]
    return [f"The Pelgrom prediction is the sigma of {side.input_pair.term} from the kit's constant and the areas of "
            f"{first} and {second}, the input pair, which the area rule takes as the sigma of the offset at every "
            f"level. The model's sigma is sqrt({' + '.join(terms)}), with each coefficient from the fit and each sigma "
            "from the kit's constants and the device areas. The Monte Carlo sigma is that of the simulated offsets."]


def sizing_text(run):
    parts = [f"{side.name} from ``{side.sizing_path}`` on ``{side.netlist_path}``" for side in run.sides]
    if len(parts) == 1:
        return f"It takes one sizing, {parts[0]}."
    return f"It sets two sizings side by side, {parts[0]} and {parts[1]}."


def two_sizing_sections(run):
    if len(run.sides) != 2:
        return []
    reference, other = run.sides
    return [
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
    ]


def write_compare_report(run, path):
    from citsam.fit_report import model_text

    path, pictures, source, made_by = report_start(run, path)
    picture = pictures / "sigma.png"
    plot_compare(run, picture, made_by)
    arguments = run.arguments
    pairs = run.sides[0].topology.pairs
    fitted = SimpleNamespace(pairs=pairs if run.sides[0].topology.cell != "ltsa" else None)
    lines = [
        "Pelgrom comparison",
        "==================",
        "",
        f"This report was written by ``{run.command}`` at {source}. Do not edit it. Run the command again.",
        "",
        f"{sizing_text(run)} For {'each' if len(run.sides) == 2 else 'it'}, the wide Monte Carlo ran "
        f"{arguments.samples} samples at each corner and precharge level, with seeds from {1000 * arguments.seed}, "
        f"and fitted {model_text(fitted)}.",
        "",
        *model_paragraph(run),
        "",
        "Sigma against Vpc",
        "-----------------",
        "",
        *rst_table([side_columns(run), *side_rows(run)]),
        "",
        *departure_lines(run),
        "",
        *scatter_lines(run),
        "",
        f".. figure:: {pictures.name}/{picture.name}",
        "",
        f"   Sigma of offset against Vpc for {'both sizings' if len(run.sides) == 2 else run.sides[0].name}, "
        f"{made_by}.",
        "",
        *two_sizing_sections(run),
        *offset_row_lines(run),
        "",
        f"The comparison took {run.elapsed:.0f} s of wall time with {arguments.workers} workers.",
        "",
    ]
    path.write_text("\n".join(lines))


def compare_command(arguments):
    from citsam import fit, montecarlo, pelgrom, topology

    started = time.monotonic()
    names = [name.strip() for name in arguments.names.split(",")]
    files = [arguments.reference, *([arguments.other] if arguments.other else [])]
    try:
        if arguments.other and len(arguments.other) != 2:
            raise pelgrom.PelgromError("the sizing set against the reference needs two files, its sizing file and "
                                       f"its extracted netlist, and was given {len(arguments.other)}")
        if len(names) != len(files) or not all(names):
            raise pelgrom.PelgromError(f"--names needs {len(files)} label{'s' if len(files) > 1 else ''} separated "
                                       f"by a comma, one for each sizing, not {arguments.names!r}")
        if arguments.offset_runs and len(arguments.offset_runs) != len(files):
            raise pelgrom.PelgromError(f"--offset-runs needs {len(files)} folder{'s' if len(files) > 1 else ''}, "
                                       "one for each sizing")
        cell_topology = topology.of(arguments.cell)
        specification = corners.load(arguments.limits)
        chosen = shared.asked_corners(arguments, specification)
        levels = shared.asked_levels(arguments, specification)
        pelgrom.require_levels(dict.fromkeys(levels), specification.fit_levels(), "the levels asked for")
        constants = pelgrom.constants(specification.kit)
        for runs in arguments.offset_runs or ():
            if not runs.is_dir():
                raise spice.SpiceError(f"{runs}: the run folders of the offset row are missing. Run signoff first.")
        # every sizing and netlist is read before anything is simulated
        inputs = []
        for name, (sizing_path, netlist_path), runs in zip(names, files, arguments.offset_runs or [None] * len(files)):
            chosen_sizing = sizing.load(sizing_path)
            pair_sigmas = {pair.name: pelgrom.sigma_pair(chosen_sizing, constants, pair)
                           for pair in cell_topology.pairs}
            inputs.append((name, chosen_sizing, netlist.read(Path(netlist_path), arguments.cell), sizing_path,
                           netlist_path, runs, pair_sigmas))
        sides = []
        for name, chosen_sizing, cell, sizing_path, netlist_path, runs, pair_sigmas in inputs:
            copies = montecarlo.COPIES["extracted" if cell.extracted else "schematic"]
            results = {}
            for corner in chosen:
                header = tuple(kit.corner_lines(corner.process, corner.temp, corner.vdd, specification.kit))
                bench = montecarlo.Bench(cell, header, corner.vdd, levels)
                chunks = montecarlo.plan(arguments.samples, copies, 1000 * arguments.seed)
                print(f"compare: {name} at {corner.name}, {arguments.samples} samples", file=sys.stderr)
                samples = montecarlo.run(bench, chunks, arguments.out / name / corner.name, arguments.workers,
                                         progress=True)
                fits = fit.fit_levels(bench, samples)
                pelgrom.require_levels(fits, specification.fit_levels(), name)
                rows = {}
                if runs is not None:
                    for level in (1.0, 0.7):
                        rows[level] = fit.offset_row(runs, corner.name, level)
                results[corner.name] = (samples, fits, rows)
            sides.append(CompareSide(name, Path(sizing_path), Path(netlist_path), chosen_sizing, results, pair_sigmas,
                                     runs, cell_topology))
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
