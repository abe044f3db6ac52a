import math
from dataclasses import dataclass

from citsam import search_choice, search_space, search_trial
from citsam.shared import command_line, report_start, rst_table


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
    for name, (value, record) in search_choice.best_figures(found).items():
        lines.append(f"size: best {search_space.describe(name, value, record.worst)}, trial {record.number}")
    return lines


def sizes_cell(record):
    chosen = search_space.candidate(record.params)
    parts = []
    for span in search_space.span_range(record.cell):
        fingers, finger, length = chosen[span.name]
        parts.append(f"{span.name} {fingers}x{finger:g}/{length:g}")
    return ", ".join(parts)


FRONT_COLUMNS = ("Trial", "Energy (fJ)", "tdec (ps)", "Kickback (mV)", "Sigma (mV)", "Sigma at 0.7 VDD (mV)",
                 "Area (um2)", "Misses", "Sizes, fingers x finger width / length (um)")


def front_rows(front):
    for record in front:
        worst = record.worst
        missed = ", ".join(sorted(search_choice.misses(record))) or "none"
        yield (str(record.number), f"{worst['energy']:.1f}", f"{worst['decision_time']:.1f}",
               f"{worst['kickback']:.1f}" if "kickback" in worst else "-",
               f"{worst['sigma']:.2f}" if "sigma" in worst else "-",
               f"{worst['stretch']:.2f}" if "stretch" in worst else "-",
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
        return command_line(self.argv)


def confirmation_rows(study, names):
    """Each candidate that the choice tried in a scratch copy, with the offset row's figure and the
    confirming run's at every corner."""
    for number, entry in sorted(study.user_attrs.get("confirmations", {}).items(), key=lambda item: int(item[0])):
        row = entry.get("offset_row_mv", {})
        stretch = entry.get("stretch_row_mv", {})
        confirmed = entry.get("confirm", {})
        for corner in [name for name in names if name in row or name in confirmed]:
            figures = confirmed.get(corner, {})
            yield (number, corner, f"{row[corner]:.2f}" if corner in row else "-",
                   f"{stretch[corner]:.2f}" if corner in stretch else "-",
                   f"{figures['bound_mv']:.2f}" if "bound_mv" in figures else "-",
                   f"{figures['probability']:.3f}" if "probability" in figures else "-")
        yield (number, "verdict", "", "", "", entry.get("verdict", "not recorded"))


def margin_lines(bars, specification):
    """How a study with margins set its decision-time and model-sigma bounds, with the second simulation of
    the second."""
    from citsam import model

    row = specification.row("offset")
    samples, limit = int(row.samples), float(row.max)
    share = model.row_failure_probability(bars.mean_mv * 1e-3, bars.sigma_mv * 1e-3, samples, limit * 1e-3,
                                          draws=2000)
    return [
        f"The study holds margins. decision_time is held to {search_space.DECISION_MARGIN:g} of its row, "
        f"{bars.decision_ps:g} ps, at each corner of the read bench. The model-sigma bound, {bars.sigma_mv:.3f} mV, "
        f"is the sigma at which a fresh draw of the offset row's {samples} samples from a normal law with the mean "
        f"bound of {bars.mean_mv:g} mV fails \\|mean\\| + 3 s against {limit:g} mV with a probability of "
        f"{search_space.CONFIRM_PROBABILITY:g}. The sample mean and sample sigma of a normal draw are independent, "
        f"so that probability is one minus the integral, over the chi-square law of {samples - 1} s²/sigma², of the "
        f"chance that the sample mean lies within {limit:g} mV − 3 s of zero. The bound is its root in sigma, and a "
        "smaller sigma or mean fails less often. As a second simulation, 2000 synthetic draws of "
        f"{samples} samples at the bound, seed 1, fail the row in a share of {share:.4f}. The confirming run of a "
        f"candidate judges its probability against {search_space.CONFIRM_PROBABILITY:g}.",
        "",
    ]


def write_search_report(study, found, failed, chosen, rows, path, argv, elapsed, specification):
    run = SearchRun(argv)
    cell = search_choice.study_cell(study)
    path, pictures, source, made_by = report_start(run, path)
    margins = search_space.study_margins(study.user_attrs.get("margins"))
    bars = search_space.limits(specification, margins)
    front = search_choice.pareto(found)
    held = search_choice.pareto([record for record in found if record.filtered and not record.missed(rows)])
    picture = pictures / "front.png"
    plot_front(found, front, chosen, bars, picture, made_by, held)
    total = len(study.trials)
    counts = outcome_counts(found, failed, rows)
    span = trial_span(study)
    reach = [row for row in search_space.ROWS if row not in rows]
    filters = search_space.study_filters(study.user_attrs.get("filters"))
    bounds = {"sigma": f"{bars.sigma_mv:.3g} mV of model sigma at Vpc = VDD",
              "mean": f"{bars.mean_mv:g} mV of \\|c\\| at Vpc = VDD",
              "row6": f"{bars.row6_pct:g} % of sigma error at each level",
              "stretch": f"{bars.stretch_mv:g} mV of model sigma at Vpc = {search_space.STRETCH_LEVEL:g} VDD",
              "reset": f"{bars.reset_mv:g} mV", "input": f"{bars.input_mv:g} mV"}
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
        f"simulated the read bench at {', '.join(search_trial.READ_CORNERS)} on that extracted netlist, and "
        f"fitted {fitted_terms(cell)} from {search_trial.MONTE_CARLO_SAMPLES} wide Monte Carlo samples at "
        f"{', '.join(study.user_attrs.get('montecarlo_corners', search_trial.EARLIER_MONTE_CARLO_CORNERS))} and "
        f"Vpc of {', '.join(f'{level:g}' for level in search_trial.MONTE_CARLO_LEVELS)} VDD.",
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
                    *[(name, "filter", bounds[name]) for name in filters],
                    *[(row, "row", f"{getattr(bars, FIELDS[row]):g} {search_space.UNITS[row]}") for row in rows],
                    *[(row, "out of reach, reported only", f"{getattr(bars, FIELDS[row]):g} {search_space.UNITS[row]}")
                      for row in reach]]),
        "",
        *(margin_lines(bars, specification) if margins else []),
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
                          *[(name, f"{record.worst[name]:.4g} {search_space.UNITS[name]}", f"{100 * value:+.1f} %",
                             str(record.number))
                            for name, (value, record) in search_choice.best_figures(found).items()]]),
              ""]
    for row in reach:
        if row != "energy":
            continue
        least = search_choice.least_energy(found, rows)
        if least is None:
            lines += ["No trial passes every filter and meets every constrained row, so the energy row has no best "
                      "figure from this study.", ""]
        else:
            lines += [f"The least energy of a trial that passes every filter and meets every constrained row is "
                      f"{least.worst['energy']:.1f} fJ, from trial {least.number}. This is the best figure of the "
                      "energy row, which the specification marks out of reach.", ""]

    lines += ["Chosen trial", "------------", ""]
    turned = search_choice.rejected(study)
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
        if chosen.number not in search_choice.confirmations(study):
            lines += ["", "The chosen trial has not been through the offset row in a scratch copy and the "
                          "confirming Monte Carlo."]
        missed = chosen.missed(rows)
        least_kickback = cell in search_choice.LEAST_KICKBACK
        if missed and least_kickback and set(missed) != {"energy"}:
            lines += ["", f"No trial passes every filter and meets {', '.join(rows)}, or every row but energy"
                          + (" without failing its confirmation" if turned else "")
                          + ". The choice then holds the offset and row 6 through the filters and the area row, "
                          "and among the trials that pass them takes the one with the least kickback, the row "
                          "that the plain variant misses furthest. The chosen trial misses "
                          f"{', '.join(sorted(missed))}."]
        elif missed and least_kickback:
            lines += ["", f"No trial passes every filter and meets {', '.join(rows)}"
                          + (" without failing its confirmation" if turned else "")
                          + ". The chosen trial is the least-area one of those that miss energy alone."]
        elif missed:
            lines += ["", f"No trial passes every filter and meets {', '.join(rows)}"
                          + (" without failing its confirmation" if turned else "")
                          + ". Among the trials that pass the filters, the chosen one misses the fewest rows "
                          f"({', '.join(sorted(missed))}), and misses them least."]
        others = sorted(set(chosen.missed(search_space.ROWS)) - set(missed))
        if others:
            lines += ["", f"It also misses {', '.join(others)}, which the specification marks out of reach."]
        lines += ["", *rst_table([CORNER_COLUMNS, *corner_rows(chosen)]), ""]

    confirmed = list(confirmation_rows(study, list(specification.corners)))
    lines += ["Candidates tried in a scratch copy", "----------------------------------", ""]
    if confirmed:
        lines += ["Each candidate was drawn and extracted in a scratch copy with ``make candidate``. There "
                  "``signoff sim`` ran the offset bench on the offset row's fixed samples at its precharge level, "
                  "and the confirming Monte Carlo ran on the same netlist. Where the study holds the stretch "
                  "filter, the offset bench also ran the stretch row's samples at 0.7 VDD. Each figure is "
                  "\\|mean\\| + 3 sigma in mV, the confirming one with the upper 95 % bound of sigma. The last "
                  "column gives the confirming run's probability of failing a fresh draw of the offset row's "
                  "samples.", "",
                  *rst_table([("Trial", "Corner", "Offset row (mV)", "Stretch row (mV)", "Confirming (mV)",
                               "Probability"),
                              *confirmed]), ""]
    else:
        lines += ["No candidate was tried in a scratch copy.", ""]

    if "stretch" in filters:
        others = [name for name in filters if name != "stretch"]
        stretched = search_choice.pareto([record for record in found if record.reason is None
                                          and not record.missed(others + ["area"])], "stretch", "decision_time")
        lines += ["Stretch against decision time", "-----------------------------", "",
                  "A trial is on this front when it passes every filter but the stretch filter, meets the area "
                  "row, and no other such trial has both a smaller model sigma at 0.7 VDD and a shorter decision "
                  "time.", "",
                  *(rst_table([FRONT_COLUMNS, *front_rows(stretched)]) if stretched else ["No trial is on it."]),
                  ""]

    lines += area_front_lines(found, rows, filters)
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


def fitted_terms(cell):
    from citsam import fit_report_pairs, topology

    names = [fit_report_pairs.coefficient_name(pair) for pair in topology.of(cell).pairs]
    return " and ".join(names) if len(names) < 3 else f"{', '.join(names[:-1])} and {names[-1]}"


def area_front_lines(found, rows, filters):
    """For each constrained row that no trial passing the filters meets, the trials that no other beats on
    both area and the row's worst figure. Where no trial passes the filters, the fronts are taken over the
    trials that decided at every read corner and were fitted, with one for the model sigma too."""
    eligible = [record for record in found if record.reason is None and not record.missed(filters)]
    names = [row for row in rows if row != "area"]
    basis = "passes every filter"
    if not eligible:
        eligible = [record for record in found if record.reason is None
                    and all(name in record.worst for name in ("decision_time", "sigma"))]
        names = ["sigma", *names]
        basis = "decided at every read corner and was fitted"
        plural = "decided at every read corner and were fitted"
    missed = [name for name in names if not any(name not in record.missed((name,)) for record in eligible)]
    if not missed:
        return []
    lines = ["Area against each missed row", "----------------------------", ""]
    if basis == "passes every filter":
        lines += [f"No trial that passes every filter meets {', '.join(missed)}."]
    else:
        lines += [f"No trial passes every filter, so each front is taken over the {len(eligible)} trials that "
                  f"{plural}, none of which meets {', '.join(missed)}."]
    lines += [f"A trial is on a front when it {basis} and no other such trial has both less area and a smaller "
              "worst figure of the row.", ""]
    for name in missed:
        front = search_choice.pareto(eligible, "area", name)
        lines += [f"Front of area against {name}:", "",
                  *(rst_table([FRONT_COLUMNS, *front_rows(front)]) if front else ["No trial is on it."]), ""]
    return lines


FIELDS = {"energy": "energy_fj", "decision_time": "decision_ps", "kickback": "kick_mv", "area": "area_um2"}
