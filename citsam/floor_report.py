from dataclasses import dataclass
from pathlib import Path

from citsam import netlist
from citsam.floor import (BENCH_HIGH_NS, BOUND_SIGMA_MV, EXTRACTED_CASE, FLOOR_HIGH_NS, INVERTER_LENGTH_UM, INVERTER_UM,
                          LEAK_HIGH_NS, LEAST, LEAST_FINGER_UM, WIRED_NETS, FloorError)
from citsam.floor_runs import bench_energies, buffered_choice, by_case, worst, worst_bench_energy
from citsam.hand_calculation import THRESHOLD_N_V, THRESHOLD_P_V, agreement, hand_terms
from citsam.shared import rst_table


@dataclass
class Study:
    found: list
    results: list
    wires: dict
    signed: dict
    names: tuple
    specification: object
    chosen: object
    command: str
    commit: str
    elapsed: float
    cells: Path
    extracted: Path
    run: Path


def femto(text):
    return f"{netlist.spice_number(str(text)) * 1e15:g}"


def text_of(value, digits=1):
    return "−" if value is None else f"{value:.{digits}f}"


def figure_of(entries, corner, key):
    entry = entries.get(corner)
    return entry.figures.get(key) if entry else None


def pair_text(device):
    return f"{device.fingers} x {device.w / device.fingers:g}/{device.l:g}"


def floor_rows(study):
    table = by_case(study.results)
    rows = [("Sigma (mV)", "N1, N2 (um)", "Corner", "tdec (ps)", f"Energy, CLK high {FLOOR_HIGH_NS:g} ns (fJ)",
             "Leakage (fJ/ns)", f"Energy, CLK high {BENCH_HIGH_NS:g} ns (fJ)", "vdd (fJ)", "clk (fJ)",
             "Bitlines (fJ)")]
    for case in study.found:
        if case.sigma_mv is None:
            continue
        energies = bench_energies(study.results, case.name)
        for name in study.names:
            entry = table[case.name][name]
            rate, energy = energies[name]
            rows.append((f"{case.sigma_mv:g}", pair_text(case.devices["N1"]), name,
                         text_of(entry.figures.get("tdec_ps")), text_of(entry.figures["energy_fj"]),
                         f"{rate:.2f}", f"{energy:.1f}", text_of(entry.terms.get("energy_vdd_fj")),
                         text_of(entry.terms.get("energy_clk_fj")), text_of(entry.terms.get("energy_bl_fj"))))
    return rows


def floor_summary(study, limit_fj):
    lines = []
    table = by_case(study.results)
    for case in study.found:
        if case.sigma_mv is None:
            continue
        energy_corner, energy = worst_bench_energy(study.results, case.name)
        tdec_corner, tdec = worst(study.results, case.name, "tdec_ps")
        least = min(entry.figures["tdec_ps"] for entry in table[case.name].values())
        over = [name for name, (_, value) in bench_energies(study.results, case.name).items() if value > limit_fj]
        lines.append(f"At {case.sigma_mv:g} mV the worst energy with the bench's CLK-high time is {energy:.1f} fJ at "
                     f"{energy_corner}, and {len(over)} of {len(study.names)} corners exceed {limit_fj:g} fJ"
                     f"{' (' + ', '.join(over) + ')' if over else ''}. The decision takes {least:.0f} to "
                     f"{tdec:.0f} ps, the longest at {tdec_corner}.")
        lines.append("")
    return lines


def hand_rows(terms):
    rows = [("Term", "Supply", "Capacitance (fF)", "Swing (V)", "Energy (fJ)")]
    for term in terms:
        rows.append((term.name, term.source, f"{term.farads * 1e15:.2f}", f"{term.volts:.2f}",
                     f"{term.energy_fj:.2f}"))
    rows.append(("total", "", "", "", f"{sum(term.energy_fj for term in terms):.2f}"))
    return rows


def hand_comparison(study):
    """The hand figure at tt against the simulated floor at tt, for each sigma and each supply."""
    tt = study.specification.corner("tt")
    at = study.specification.row("decision_time").at
    table = by_case(study.results)
    found = []
    for case in study.found:
        if case.sigma_mv is None:
            continue
        terms = hand_terms(case.devices, tt.vdd, netlist.spice_number(str(at["cload"])),
                           netlist.spice_number(str(at["cbl"])), float(at["dvin"]))
        entry = table[case.name].get("tt")
        if entry is None or "energy_fj" not in entry.figures:
            raise FloorError(f"{case.name} measured no energy at tt, so the hand figure has nothing to meet")
        hand = sum(term.energy_fj for term in terms)
        ratio, agrees = agreement(hand, entry.figures["energy_fj"])
        supplies = {source: sum(term.energy_fj for term in terms if term.source == source)
                    for source in ("bitline", "vdd", "clk")}
        found.append((case, terms, hand, entry, ratio, agrees, supplies))
    return found


def hand_summary_rows(comparison):
    rows = [("Sigma (mV)", "Hand (fJ)", "Simulated (fJ)", "Simulated / hand", "Bitlines, hand / simulated (fJ)",
             "vdd, hand / simulated (fJ)", "clk, hand / simulated (fJ)")]
    for case, _, hand, entry, ratio, _, supplies in comparison:
        rows.append((f"{case.sigma_mv:g}", f"{hand:.1f}", f"{entry.figures['energy_fj']:.1f}", f"{ratio:.3f}",
                     f"{supplies['bitline']:.1f} / {entry.terms['energy_bl_fj']:.1f}",
                     f"{supplies['vdd']:.1f} / {entry.terms['energy_vdd_fj']:.1f}",
                     f"{supplies['clk']:.1f} / {entry.terms['energy_clk_fj']:.1f}"))
    return rows


def wiring_rows(wires):
    return [("Net", "Capacitance (fF)")] + [(net, f"{wires[net] * 1e15:.2f}") for net in WIRED_NETS]


def sweep_rows(study):
    rows = [("Cell", "Latch", "Inverters (N/P um)", "Worst tdec (ps)", "Worst energy (fJ)", "Unmeasured")]
    table = by_case(study.results)
    for case in study.found:
        if not case.wired:
            continue
        tdec_corner, tdec = worst(study.results, case.name, "tdec_ps")
        energy_corner, energy = worst(study.results, case.name, "energy_fj")
        missing = [name for name in study.names
                   if {"tdec_ps", "energy_fj"} - set(table[case.name][name].figures)]
        inverter = (f"{case.inverter * INVERTER_UM['n']:g} / {case.inverter * INVERTER_UM['p']:g}"
                    if case.inverter else "none")
        rows.append((case.cell, case.latch, inverter,
                     f"{tdec:.1f} at {tdec_corner}" if tdec is not None else "−",
                     f"{energy:.1f} at {energy_corner}" if energy is not None else "−",
                     ", ".join(missing) or "none"))
    return rows


def corner_rows(study, buffered):
    table = by_case(study.results)
    rows = [("Corner", "Signoff run", "Study deck, extracted", "Plain, estimate", f"Buffered, {buffered}")]
    for name in study.names:
        signed = (f"{study.signed[('decision_time', name)]:.1f} / {study.signed[('energy', name)]:.1f}"
                  if ("decision_time", name) in study.signed else "−")
        cells = [name, signed]
        for case in (EXTRACTED_CASE, "ltsa_wired_block", buffered):
            entries = table.get(case, {})
            cells.append(f"{text_of(figure_of(entries, name, 'tdec_ps'))} / "
                         f"{text_of(figure_of(entries, name, 'energy_fj'))}")
        rows.append(tuple(cells))
    return rows


def failure_lines(study):
    lines = []
    for result in study.results:
        if result.failure:
            lines.append(f"- {result.case} at {result.corner}: {result.failure}.")
    return lines


def write_report(study, path):
    limit_ps = float(study.specification.row("decision_time").max)
    limit_fj = float(study.specification.row("energy").max)
    comparison = hand_comparison(study)
    buffered = buffered_choice(study.results, study.found, "block", limit_ps, study.names)
    core_minutes = sum(result.core_seconds for result in study.results) / 60
    runs = len(study.results)
    at = study.specification.row("decision_time").at
    low = {case.latch: case.low_ns for case in study.found if case.latch}
    lines = [
        "Energy floor study",
        "==================",
        "",
        f"This report was written by ``{study.command}`` at {study.commit}. Do not edit it. Run the command again.",
        "",
        f"Every deck is the read bench of ``benches/read.sp`` with {femto(at['cload'])} fF on each output, "
        f"{femto(at['cbl'])} fF bitlines, a {float(at['dvin']) * 1000:g} mV input and Vpc = {float(at['pc']):g} VDD, "
        f"run by ngspice with one thread "
        f"at the seven corners of the specification, without mismatch. The cells come from ``{study.cells}``, which "
        f"``doc/studies/energy_floor.py`` types. The floor and the buffered latches hold CLK high for "
        f"{FLOOR_HIGH_NS:g} ns instead of the bench's {BENCH_HIGH_NS:g} ns, so that their slow decisions complete. "
        f"The floor holds CLK low for {low['floor']:g} ns and the block for {low['block']:g} ns. Energy is the "
        f"worst of the three measured cycles, split by the supply that delivered it.",
        "",
        "Floor of the topology",
        "---------------------",
        "",
        f"Every device but the input pair is at its least drawn size for its role: P1 and P2 at 2 x "
        f"{LEAST_FINGER_UM:g}/{LEAST['P1'][1]:g}, P3 and P4 at 1 x {LEAST_FINGER_UM:g}/{LEAST['P3'][1]:g}, and N3 "
        f"and N4 at 2 x {LEAST_FINGER_UM:g}/{LEAST['N3'][1]:g}. N1 and N2 have the least length and finger count "
        f"with the width at which the kit's mismatch constant gives sigma(Diff(Vtn)) of the named sigma. The fit "
        f"report gives a near 1 and b near zero at Vpc = VDD, so this is the model sigma there within a few "
        f"percent. The cells carry no wiring capacitance.",
        "",
    ]
    lines += rst_table(floor_rows(study))
    lines += ["", f"The leakage is the energy that each cycle gains when CLK stays high {LEAK_HIGH_NS:g} ns instead "
                  f"of {FLOOR_HIGH_NS:g} ns, by a second run of each deck. The energy with the bench's CLK-high time "
                  f"takes {FLOOR_HIGH_NS - BENCH_HIGH_NS:g} ns of it back out, and it is the floor's figure below. The "
                  "terms by supply are those of the longer CLK-high time.", ""]
    lines += floor_summary(study, limit_fj)
    lines += [
        "Hand calculation at tt",
        "----------------------",
        "",
        "The hand figure counts the capacitance that each supply charges in one decision. The low output is "
        "recharged from its bitline through P3 or P4 across the whole swing, with the load, the gates of the "
        "opposite latch devices, and three drains. The tail is recharged through N1 and N2 to about one threshold "
        f"({THRESHOLD_N_V:g} V) below VDD. The winning output sags by about one PMOS threshold ({THRESHOLD_P_V:g} V) "
        "before P1 or P2 restores it from vdd, and CLK charges the gates of N3, P3 and P4. Gate and junction "
        "values come from the kit's tt model cards (oxide thickness, overlap and junction parameters), with each "
        "junction's capacitance averaged over its swing. The terms for the floor at "
        f"{BOUND_SIGMA_MV:g} mV are these.",
        "",
    ]
    bound = next(item for item in comparison if item[0].sigma_mv == BOUND_SIGMA_MV)
    lines += rst_table(hand_rows(bound[1]))
    lines += ["", "The hand figure and the simulated floor at tt, whole and by supply, are these. A ratio of 2 or "
                  "more either way would be a fault of the study.", ""]
    lines += rst_table(hand_summary_rows(comparison))
    lines += [
        "",
        "The hand figure leaves out the crossover current of P1 and P2 during regeneration, the Miller charge of "
        "the gate-drain overlaps, and the share of the low output's charge that the tail returns.",
        "",
        "Output buffers",
        "--------------",
        "",
        "The attempt puts a pair of inverters (nfet_01v8 and pfet_01v8 at "
        f"{INVERTER_LENGTH_UM:g} um) between the latch nodes and the loaded outputs, so that the load is charged "
        "from vdd and the latch nodes carry only the latch and the inverter gates. The buffered outputs are low "
        "while CLK is low, and outp still rises for a positive input. The wiring is estimated from the "
        f"rebuilt block's extraction in ``{study.extracted}``. Each net gets the sum of every capacitor that touches "
        "it in the extracted netlist, lumped to vss, and a latch node gets the figure of the output it replaces. "
        "The buffer outputs get no wiring, which favours the attempt. The estimate for each net is this.",
        "",
    ]
    lines += rst_table(wiring_rows(study.wires))
    lines += ["", "The sweep takes inverter sizes of 1, 2 and 4 units on two latches: the rebuilt block of "
                  f"``{study.chosen.path}`` and the floor at {BOUND_SIGMA_MV:g} mV. The plain latch of each, with the "
                  "same wiring estimate, is listed first.", ""]
    lines += rst_table(sweep_rows(study))
    lines += [""]
    if buffered:
        lines += [f"The sweep's choice on the rebuilt block is {buffered}, the least worst energy among the sizes "
                  f"that meet {limit_ps:g} ps at every corner, or the fastest when none does. Its figures at every "
                  "corner stand beside the plain block's below, as tdec (ps) / energy (fJ). The signoff run column "
                  f"comes from ``{study.run}``. The study deck on the extracted block must agree with it within "
                  "1 %, and it shows what the wiring estimate leaves out.", ""]
        lines += rst_table(corner_rows(study, buffered))
        lines.append("")
    else:
        lines += ["No buffered size on the rebuilt block measured both figures at every corner.", ""]
    lines += ["Unmeasured figures", "------------------", ""]
    lines += failure_lines(study) or ["Every run measured both figures."]
    lines += [
        "",
        "Cost",
        "----",
        "",
        f"The study ran {runs} decks in {study.elapsed:.0f} s of wall time and {core_minutes:.1f} core-minutes of "
        "ngspice.",
    ]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
