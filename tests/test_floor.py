import math
from pathlib import Path

import pytest

from citsam import floor, floor_runs, hand_calculation, kit, netlist, pelgrom, search_trial, sizing

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
CONSTANTS = {pelgrom.NMOS: 5.456e-3, pelgrom.PMOS: 10.89e-3}
CHOSEN = sizing.load(ROOT / "sizing" / "ltsa.toml")


def limit_sigma_mv(finger_um):
    width = floor.PAIR_FINGERS * finger_um
    return 1000 * CONSTANTS[pelgrom.NMOS] * math.sqrt(2 / (width * floor.PAIR_LENGTH_UM))


def typed(sigma_mv):
    name = floor.floor_name(sigma_mv)
    text = floor.cell_text(name, floor.floor_devices(sigma_mv, CONSTANTS))
    return netlist.parse(text.replace(f".subckt {name} ", ".subckt ltsa "), "ltsa")


def test_a_deck_typed_for_a_sigma_has_the_pelgrom_width():
    cell = typed(8.0)
    pair = [device for device in cell.instances if device.name in ("xn1", "xn2")]
    assert [device.w for device in pair] == [6.22, 6.22]
    assert all(device.l == 0.15 for device in pair)
    # sigma of Diff(Vtn) from the typed sizes, the rounding up to the grid lowers it a little
    sigma = 1000 * CONSTANTS[pelgrom.NMOS] * math.sqrt(2 / (pair[0].w * pair[0].l))
    assert 7.95 < sigma <= 8.0


def test_a_larger_sigma_gives_a_narrower_pair_and_the_rest_stays_least():
    seven, nine = typed(7.0), typed(9.0)
    width = {cell: {device.name: device.w for device in cell.instances} for cell in (seven, nine)}
    assert width[seven]["xn1"] > width[nine]["xn1"]
    for name in ("xp1", "xp2", "xn3", "xn4"):
        assert width[seven][name] == width[nine][name] == 0.84
    for name in ("xp3", "xp4"):
        assert width[seven][name] == 0.42


@pytest.mark.parametrize("factor, passes", [(0.99, True), (1.01, False)])
def test_the_narrowest_finger_bounds_the_sigma(factor, passes):
    sigma = limit_sigma_mv(floor.PAIR_FINGER_RANGE_UM[0]) * factor
    if passes:
        assert floor.pair_device(sigma, CONSTANTS).w / floor.PAIR_FINGERS >= 0.42
    else:
        with pytest.raises(floor.FloorError, match="outside"):
            floor.pair_device(sigma, CONSTANTS)


@pytest.mark.parametrize("factor, passes", [(1.01, True), (0.99, False)])
def test_the_widest_finger_bounds_the_sigma(factor, passes):
    sigma = limit_sigma_mv(floor.PAIR_FINGER_RANGE_UM[1]) * factor
    if passes:
        assert floor.pair_device(sigma, CONSTANTS).w / floor.PAIR_FINGERS <= 3.0
    else:
        with pytest.raises(floor.FloorError, match="outside"):
            floor.pair_device(sigma, CONSTANTS)


@pytest.mark.parametrize("sigma", [0, -8.0, math.nan, math.inf, "8"])
def test_a_sigma_that_is_not_a_positive_number_fails(sigma):
    with pytest.raises(floor.FloorError, match="positive number"):
        floor.pair_device(sigma, CONSTANTS)


def test_a_garbled_constants_file_fails(tmp_path, monkeypatch):
    folder = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    (folder / "models_global.spice").write_text(
        ".param\n+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = five\n+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 0.01\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="no threshold mismatch constant for nfet_01v8_lvt"):
        floor.cases(pelgrom.constants("sky130"), CHOSEN)


def test_a_kit_that_is_not_on_the_machine_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        pelgrom.constants("nokit")


def test_the_committed_cells_are_what_the_script_types():
    found = floor.cases(pelgrom.constants("sky130"), CHOSEN)
    floor.same_cells(found, floor.read_cells(ROOT / floor.CELLS), floor.CELLS)


def test_a_cell_that_differs_from_the_typing_fails(tmp_path):
    found = floor.cases(CONSTANTS, CHOSEN)
    cells = {case.cell: case.text for case in found}
    cells["ltsa_floor_8mv"] = cells["ltsa_floor_8mv"].replace("W=6.22", "W=6.2")
    with pytest.raises(floor.FloorError, match="ltsa_floor_8mv is not what"):
        floor.same_cells(found, cells, tmp_path / "cells.spice")


def test_a_library_without_a_subcircuit_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* nothing here\n")
    with pytest.raises(floor.FloorError, match="no subcircuit"):
        floor.read_cells(path)
    with pytest.raises(floor.FloorError, match="cannot read"):
        floor.read_cells(tmp_path / "missing.spice")


def test_the_buffered_cell_turns_each_latch_node_into_the_opposite_output():
    text = floor.cell_text("ltsa_buffered", floor.floor_devices(8.0, CONSTANTS), wired=True, inverter=2)
    lines = text.splitlines()
    assert any(line.startswith("XIPP outp latchn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ") for line in lines)
    assert any(line.startswith("XINN outn latchp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ") for line in lines)
    assert "Cwire_outp latchp vss {wire_outp}" in lines
    assert any(line.startswith("XP3 latchp clk bl vdd ") for line in lines)


# wiring estimate

EXTRACTED = """* extracted
.subckt ltsa bl blb outp outn clk en vdd vss
X0 tail outn outp vss sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.15
Cw0 outp outn 1.0e-15
Cw1 outp vdd 2f
Cw2 clk vss 0.5e-15
.ends
"""


def test_each_net_gets_every_capacitor_that_touches_it(tmp_path):
    path = tmp_path / "ltsa.spice"
    path.write_text(EXTRACTED)
    wires = floor.wiring(path)
    assert wires["outp"] == pytest.approx(3.0e-15)
    assert wires["outn"] == pytest.approx(1.0e-15)
    assert wires["clk"] == pytest.approx(0.5e-15)
    assert wires["tail"] == 0.0


def test_an_rc_netlist_is_summed_by_merged_net():
    wires = floor.wiring(CASES / "ltsa_rc.spice")
    assert wires["outp"] == pytest.approx(1.6e-15)
    assert wires["outn"] == pytest.approx(1.6e-15)
    assert wires["clk"] == pytest.approx(0.3e-15)
    # the 0.5 fF between two pieces of tail is no wiring to another net
    assert wires["tail"] == pytest.approx(0.25e-15)
    assert wires["foot"] == 0.0


def test_an_rc_netlist_with_capacitors_only_between_pieces_of_one_net_fails(tmp_path):
    path = tmp_path / "ltsa.spice"
    lines = (CASES / "ltsa_rc.spice").read_text().splitlines()
    path.write_text("".join(line + "\n" for line in lines if not line.startswith("Cw") or line.startswith("Cw4 ")))
    with pytest.raises(floor.FloorError, match="no wiring capacitor"):
        floor.wiring(path)


def test_a_garbled_capacitor_fails(tmp_path):
    path = tmp_path / "ltsa.spice"
    path.write_text(EXTRACTED.replace("2f", "two"))
    with pytest.raises(floor.FloorError, match="Cw1 holds 'two'"):
        floor.wiring(path)


def test_a_netlist_without_capacitors_fails(tmp_path):
    path = tmp_path / "ltsa.spice"
    path.write_text("".join(line + "\n" for line in EXTRACTED.splitlines() if not line.startswith("C")))
    with pytest.raises(floor.FloorError, match="no wiring capacitor"):
        floor.wiring(path)


def test_the_extracted_block_is_renamed_and_kept_whole(tmp_path):
    path = tmp_path / "ltsa.spice"
    path.write_text(EXTRACTED)
    text = floor.extracted_cell(path, "ltsa_extracted")
    assert text.startswith(".subckt ltsa_extracted bl blb outp outn clk en vdd vss\n")
    assert text.count("\n") == 6


# bench

BENCH = (ROOT / "benches" / "read.sp").read_text()


def case(high_ns=3.0):
    return floor.Case("ltsa_floor_8mv", "ltsa_floor_8mv", "", False, high_ns, 10.0, {})


def test_the_bench_gets_the_cell_and_its_clock():
    lines = floor.bench_lines(BENCH, case())
    assert "xdut bl blb outp outn clk en vdd vss ltsa_floor_8mv" in lines
    assert any(line.startswith(".param thigh=3n ") for line in lines)
    assert not any("clock.spice" in line for line in lines)
    assert not lines[0].startswith("read bench")


@pytest.mark.parametrize("change", [("thigh=1n", "thigh=2n"), ("xdut bl", "xother bl"),
                                    (".include $ROOT/build/ltsa/clock.spice", "")])
def test_a_bench_that_lacks_a_line_to_replace_fails(change):
    with pytest.raises(floor.FloorError, match="exactly one"):
        floor.bench_lines(BENCH.replace(*change), case())


def test_a_run_whose_only_errors_are_the_decision_time_is_undecided(tmp_path):
    (tmp_path / "read.log").write_text(
        "Error: measure  cycle_tdec_3  trig(TARG) : out of interval\n"
        'Error: RHS "cycle_tdec_3 * 1e12" invalid\nenergy_vdd_fj = 1.0\n')
    assert floor_runs.undecided(tmp_path)
    (tmp_path / "read.log").write_text("Error: measure  cycle_tdec_3  trig(TARG) : out of interval\n"
                                       "Error: singular matrix\n")
    assert not floor_runs.undecided(tmp_path)
    (tmp_path / "read.log").unlink()
    assert not floor_runs.undecided(tmp_path)


# worst corner, leakage, choice

def results(case_name, energies, tdecs=None):
    found = []
    for index, (corner, energy) in enumerate(energies.items()):
        figures = {"energy_fj": energy}
        if tdecs:
            figures["tdec_ps"] = tdecs[index]
        found.append(floor_runs.Result(case_name, corner, figures))
    return found


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_the_worst_energy_corner_in_either_order(order):
    energies = {order[0]: 74.8, order[1]: 85.2} if order[0] == "tt" else {order[0]: 85.2, order[1]: 74.8}
    assert floor_runs.worst(results("a", energies), "a", "energy_fj") == ("ff_hot", 85.2)


def test_the_search_takes_the_same_worst_corner():
    entries = {"ss_hot": {"energy_fj": 80.0, "tdec_ps": 500.0}, "ff_hot": {"energy_fj": 82.0, "tdec_ps": 400.0}}
    assert search_trial.worst_corner(entries, "energy_fj") == ("ff_hot", 82.0)
    assert search_trial.worst_corner(entries, "tdec_ps") == ("ss_hot", 500.0)
    assert search_trial.worst_corner({"tt": {"kick_mv": -30.0}, "ff": {"kick_mv": 20.0}}, "kick_mv",
                                     True) == ("tt", 30.0)
    assert search_trial.worst_corner({"tt": {}}, "energy_fj") == (None, None)


def test_the_leakage_comes_out_of_the_floor():
    rate, energy = floor_runs.leakage(85.2, 86.6)
    assert rate == pytest.approx(1.4)
    assert energy == pytest.approx(85.2 - 2 * 1.4)
    with pytest.raises(floor.FloorError, match="less"):
        floor_runs.leakage(85.2, 85.0)


@pytest.mark.parametrize("swap", [False, True])
def test_the_worst_floor_energy_after_leakage_in_either_order(swap):
    # ff_hot is higher before leakage comes out, tt_hot after
    floor_fj = {"tt_hot": 82.0, "ff_hot": 84.0}
    longer_fj = {"tt_hot": 82.2, "ff_hot": 86.0}
    corners = list(floor_fj)[::-1] if swap else list(floor_fj)
    found = results("f", {name: floor_fj[name] for name in corners})
    found += results("f_leak", {name: longer_fj[name] for name in corners})
    assert floor_runs.worst_bench_energy(found, "f") == ("tt_hot", pytest.approx(81.6))


def test_a_floor_without_its_longer_run_fails():
    with pytest.raises(floor.FloorError, match="lacks the energy"):
        floor_runs.bench_energies(results("f", {"tt": 70.0}), "f")


def sweep(tdecs, energies):
    found, cases = [], []
    for units, (tdec, energy) in zip(floor.INVERTER_UNITS, zip(tdecs, energies)):
        name = f"b{units}"
        cases.append(floor.Case(name, name, "", True, 1.0, 9.0, {}, latch="block", inverter=units))
        found += results(name, {"tt": energy, "ss_hot": energy - 1}, [tdec - 10, tdec])
    return found, cases


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_the_sweep_takes_the_least_energy_that_meets_the_decision_time(order):
    tdecs, energies = [390.0, 399.0, 420.0], [150.0, 140.0, 130.0]
    found, cases = sweep([tdecs[index] for index in order], [energies[index] for index in order])
    chosen = floor_runs.buffered_choice(found, cases, "block", 400.0, ("tt", "ss_hot"))
    assert chosen == cases[order.index(1)].name


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_the_sweep_takes_the_fastest_when_none_meets(order):
    tdecs, energies = [609.0, 926.0, 401.0], [178.0, 166.0, 190.0]
    found, cases = sweep([tdecs[index] for index in order], [energies[index] for index in order])
    chosen = floor_runs.buffered_choice(found, cases, "block", 400.0, ("tt", "ss_hot"))
    assert chosen == cases[order.index(2)].name


def test_a_size_that_missed_a_corner_is_not_chosen():
    found, cases = sweep([300.0, 350.0, 380.0], [150.0, 140.0, 130.0])
    found = [result for result in found if not (result.case == "b4" and result.corner == "ss_hot")]
    assert floor_runs.buffered_choice(found, cases, "block", 400.0, ("tt", "ss_hot")) == "b2"


# hand calculation

@pytest.mark.parametrize("simulated, agrees", [(161.0, True), (163.0, False), (40.75, True), (40.25, False),
                                               (162.0, False), (40.5, False)])
def test_a_factor_of_two_between_hand_and_simulation_fails(simulated, agrees):
    assert hand_calculation.agreement(81.0, simulated)[1] is agrees


@pytest.mark.parametrize("hand, simulated", [(81.0, None), (81.0, math.nan), (0.0, 74.8), (-81.0, 74.8),
                                             ("81", 74.8)])
def test_a_garbled_energy_fails(hand, simulated):
    with pytest.raises(floor.FloorError, match="positive number"):
        hand_calculation.agreement(hand, simulated)


def test_the_hand_load_and_gate_terms():
    devices = floor.floor_devices(8.0, CONSTANTS)
    terms = {term.name: term for term in hand_calculation.hand_terms(devices, 1.2, 20e-15, 50e-15, 0.05)}
    assert terms["load of the low output"].energy_fj == pytest.approx(28.8)
    assert terms["bitline held at Vpc - dvin"].energy_fj == pytest.approx(3.0)
    # N1 at 6.22/0.15: 8.32 fF/um2 over 0.933 um2 and 0.239 fF/um of overlap on each side; P1 at 0.84/0.35
    n1 = 3.9 * 8.854e-12 / 4.148e-9 * 6.22 * 0.15e-12 + 2 * 2.3929e-10 * 6.22e-6
    p1 = 3.9 * 8.854e-12 / 4.23e-9 * 0.84 * 0.35e-12 + 2 * 2e-11 * 0.84e-6
    assert terms["opposite latch gates, N1 and P1"].farads == pytest.approx(n1 + p1)
    assert 10.0 < (n1 + p1) * 1e15 < 15.0


def test_a_junction_over_a_swing_holds_less_than_at_zero_bias():
    assert hand_calculation.swing_factor(0.42197, 0.7477, 1.2) == pytest.approx(0.797, abs=0.002)
    assert hand_calculation.swing_factor(0.42197, 0.7477, 1e-6) == pytest.approx(1.0, abs=1e-5)


# study against the signoff run

def test_the_study_deck_must_repeat_the_signoff_run():
    found = [floor_runs.Result(floor.EXTRACTED_CASE, "tt", {"tdec_ps": 278.4, "energy_fj": 147.6})]
    floor_runs.reproduces(found, {("decision_time", "tt"): 278.4, ("energy", "tt"): 147.6}, ("tt",), 0.01)
    with pytest.raises(floor.FloorError, match="more than 1% apart"):
        floor_runs.reproduces(found, {("decision_time", "tt"): 278.4, ("energy", "tt"): 149.2}, ("tt",), 0.01)
    with pytest.raises(floor.FloorError, match="holds no energy"):
        floor_runs.reproduces(found, {("decision_time", "tt"): 278.4}, ("tt",), 0.01)
    with pytest.raises(floor.FloorError, match="measured no tdec_ps at ff_hot"):
        floor_runs.reproduces(found, {}, ("ff_hot",), 0.01)


@pytest.mark.parametrize("option, missing", [("--extracted", "missing.spice"), ("--run", "no_run"),
                                             ("--cells", "cells.spice"), ("--bench", "read.sp")])
def test_the_study_fails_on_a_missing_input(option, missing, tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    from citsam import cli

    assert cli.main(["floor", option, str(tmp_path / missing), "--out", str(tmp_path / "out")]) == 1
    assert "floor: FAIL:" in capsys.readouterr().out
