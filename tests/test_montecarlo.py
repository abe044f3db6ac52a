import os
import re
import threading

import numpy as np
import pytest

from citsam import corners, kit, montecarlo, montecarlo_checks, netlist, spice

CASES = os.path.join(os.path.dirname(__file__), "cases")
FIXTURES = os.path.join(os.path.dirname(__file__), "fixtures")
HEADER = ("* models would be here", ".temp 27")


def case(name):
    return os.path.join(CASES, name)


def fingers_bench(levels=(1.0, 0.7)):
    return montecarlo.Bench(netlist.read(case("ltsa_fingers.spice")), HEADER, 1.2, levels)


def test_fingers_are_found_by_connection_and_dummies_dropped():
    cell = netlist.read(case("ltsa_fingers.spice"))
    found = netlist.input_devices(cell)
    assert [device.name for device in found["N1"]] == ["x1", "x4"]
    assert [device.name for device in found["N2"]] == ["x2", "x3"]
    assert [device.name for device in found["P1"]] == ["x6"]
    assert [device.name for device in found["P2"]] == ["x7"]
    assert found["P2"][0].l == pytest.approx(0.35)
    assert cell.extracted


def test_schematic_devices_are_found_with_their_total_width():
    cell = netlist.read(case("ltsa_schematic.spice"))
    found = netlist.input_devices(cell)
    assert [(device.name, device.w) for device in found["N1"]] == [("xn1", 6.0)]
    assert [(device.name, device.w) for device in found["P2"]] == [("xp2", 2.5)]
    assert not cell.extracted


def test_a_netlist_without_n1_fails():
    cell = netlist.read(case("ltsa_no_n1.spice"))
    with pytest.raises(netlist.NetlistError, match="no device of N1 is connected"):
        netlist.input_devices(cell)


def test_a_missing_netlist_and_another_cell_fail(tmp_path):
    with pytest.raises(netlist.NetlistError, match="cannot read the netlist"):
        netlist.read(tmp_path / "absent.spice")
    with pytest.raises(netlist.NetlistError, match="no .subckt other"):
        netlist.read(case("ltsa_fingers.spice"), "other")


def test_a_garbled_size_fails(tmp_path):
    text = open(case("ltsa_schematic.spice")).read().replace("W=6 nf=4", "W=six nf=4", 1)
    path = tmp_path / "garbled.spice"
    path.write_text(text)
    with pytest.raises(netlist.NetlistError, match="xn1 has a size"):
        netlist.read(path)


def test_spice_numbers_take_their_suffix():
    assert netlist.spice_number("1.5") == 1.5
    assert netlist.spice_number("1.5u") == pytest.approx(1.5e-6)
    assert netlist.spice_number("2meg") == pytest.approx(2e6)
    assert netlist.spice_number("'6'") == 6.0


def test_a_result_is_combined_by_width_with_thresholds_keeping_their_sign():
    result = montecarlo.parse(case("wide_result_fingers.txt"), fingers_bench(), 2, 1000)
    assert result.dvtn[1.0] * 1e3 == pytest.approx([4.0, -5.0])
    # copy 2 has negative PMOS thresholds; magnitudes would give -8 mV
    assert result.dvtp[1.0] * 1e3 == pytest.approx([-5.0, 8.0])
    assert result.offset[1.0] * 1e3 == pytest.approx([3.0, -5.0])
    assert result.dvtn[0.7] * 1e3 == pytest.approx([4.0, -5.0])
    assert result.dvtp[0.7] * 1e3 == pytest.approx([-5.0, 8.0])
    assert result.offset[0.7] * 1e3 == pytest.approx([1.0, -7.0])
    assert result.bracket[1.0] * 1e3 == pytest.approx([150.0, 150.0])


def test_a_widened_copy_keeps_its_bracket_and_resolution():
    bench = fingers_bench()
    result = montecarlo.parse(case("wide_result_widened.txt"), bench, 2, 1000)
    assert result.offset[1.0] * 1e3 == pytest.approx([-200.0, 450.0])
    assert result.bracket[1.0] * 1e3 == pytest.approx([300.0, 600.0])
    assert result.offset[0.7] * 1e3 == pytest.approx([1.0, 250.0])
    assert result.bracket[0.7] * 1e3 == pytest.approx([150.0, 300.0])
    assert bench.resolution_v * 1e3 == pytest.approx(0.0732, abs=1e-4)
    assert bench.brackets_v == pytest.approx((0.15, 0.3, 0.6))


def failed_copy(copy, what):
    return re.escape(f"copy {copy} of 2 (xc{copy}) in the deck of seed 1000 {what}")


@pytest.mark.parametrize("name, message", [
    ("wide_result_truncated.txt", "ends early"),
    ("wide_result_nan.txt", "nan where a number belongs"),
    ("wide_result_garbled.txt", "cut short"),
    ("wide_result_no_bracket.txt", "expected 2 values of bracket, found lo"),
    ("wide_result_bracket_copy1.txt",
     failed_copy(1, "decides the same way at both ends of the ±600 mV bracket at Vpc = 1 VDD")),
    ("wide_result_bracket_copy2.txt",
     failed_copy(2, "decides the same way at both ends of the ±600 mV bracket at Vpc = 1 VDD")),
    ("wide_result_bracket_200mv_copy1.txt", failed_copy(1, "holds a bracket of ±200 mV, not one of ±150, 300, 600")),
    ("wide_result_bracket_1200mv_copy2.txt", failed_copy(2, "holds a bracket of ±1200 mV")),
    ("wide_result_coarse_copy1.txt", failed_copy(1, "ends between -3.03665 and -2.96335 mV")),
    ("wide_result_coarse_copy2.txt", failed_copy(2, "ends between -200.073 and -199.927 mV, not within its ±300 mV "
                                                    "bracket to the 0.07324 mV resolution")),
    ("absent.txt", "wrote no result file"),
])
def test_a_bad_result_fails(name, message):
    with pytest.raises((montecarlo.MonteCarloError, spice.SpiceError), match=message):
        montecarlo.parse(case(name), fingers_bench(), 2, 1000)


def test_a_result_of_other_levels_fails():
    with pytest.raises(montecarlo.MonteCarloError, match="expected the results of Vpc = 0.9 VDD"):
        montecarlo.parse(case("wide_result_fingers.txt"), fingers_bench((1.0, 0.9)), 2, 1000)


def test_a_result_for_fewer_copies_fails():
    with pytest.raises(montecarlo.MonteCarloError, match="expected 3 values of declo|expected @m.xc3"):
        montecarlo.parse(case("wide_result_fingers.txt"), fingers_bench(), 3, 1000)


def test_a_wide_deck_indexes_its_vectors_and_a_single_copy_deck_does_not():
    bench = fingers_bench()
    wide = montecarlo.deck(bench, 1001, 3)
    single = montecarlo.deck(bench, 1001, 1)
    assert "alter @vbl3[dc] = vbl[2]" in wide
    assert "let const.dec[2] = mean(v(op3) - v(on3))" in wide
    assert "alter @vbl1[dc] = vbl\n" in single
    assert "let const.dec = mean(v(op1) - v(on1))" in single
    assert "[0]" not in single
    assert ".option seed=1001" in single
    assert "xc3 bl3 blb3 op3 on3 clk en vdd vss ltsa" in wide
    assert f"repeat {montecarlo.STEPS}" in wide
    assert "let bracket = vector(3) * 0 + 0.15" in wide
    assert "let bracket = 0.15\n" in single
    assert "let const.widelo[2] = mean(v(op3) - v(on3))" in wide
    assert "let const.widelo = mean(v(op1) - v(on1))" in single
    for text in (wide, single):
        assert text.count("if vecmax(same) gt 0\n") == montecarlo.WIDENINGS
        assert "if vecmax(bracket) gt 0.225\n" in text and "if vecmax(bracket) gt 0.45\n" in text
        assert "print line declo dechi bracket lo hi >> result.txt" in text


def test_chunks_take_consecutive_seeds_and_the_remainder():
    chunks = montecarlo.plan(60, 25, 2000)
    assert [(chunk.seed, chunk.copies) for chunk in chunks] == [(2000, 25), (2001, 25), (2002, 10)]
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.plan(0, 25, 1)


def test_the_cache_key_follows_the_deck_text():
    bench = fingers_bench()
    chunk = montecarlo.Chunk(1000, 2)
    assert montecarlo.deck_key(bench, chunk) == montecarlo.deck_key(fingers_bench(), chunk)
    assert montecarlo.deck_key(bench, chunk) != montecarlo.deck_key(bench, montecarlo.Chunk(1001, 2))
    hotter = montecarlo.Bench(bench.cell, ("* models would be here", ".temp 125"), 1.2, bench.levels)
    assert montecarlo.deck_key(bench, chunk) != montecarlo.deck_key(hotter, chunk)


def test_the_cache_simulates_once_for_runs_started_together(tmp_path, monkeypatch):
    calls = []
    release = threading.Event()

    def simulate(bench, chunk, folder):
        calls.append(chunk.seed)
        release.wait(5)
        return montecarlo.parse(case("wide_result_widened.txt"), bench, 2, chunk.seed)

    monkeypatch.setattr(montecarlo, "simulate", simulate)
    bench = fingers_bench()
    chunks = montecarlo.plan(4, 2, 7)
    cache = montecarlo.Cache(tmp_path / "cache")
    results = []
    runs = [threading.Thread(target=lambda: results.append(montecarlo.run(bench, chunks, tmp_path / name,
                                                                           1, cache)))
            for name in ("first", "second")]
    for run in runs:
        run.start()
    release.set()
    for run in runs:
        run.join()
    assert sorted(calls) == [7, 8]
    assert sum(result.simulated for result in results) == 2
    assert sum(result.cached for result in results) == 2
    assert all(result.count == 4 for result in results)
    again = montecarlo.run(bench, chunks, tmp_path / "third", 1, cache)
    assert (again.simulated, again.cached) == (0, 2)
    assert again.offset[0.7] * 1e3 == pytest.approx([1.0, 250.0, 1.0, 250.0])
    assert again.bracket[1.0] * 1e3 == pytest.approx([300.0, 600.0, 300.0, 600.0])


def test_the_header_drops_the_level_and_seed_and_keeps_the_models():
    lines = spice.header_lines(os.path.join(FIXTURES, "signoff_header_ss_hot_pc07.spice"))
    assert not any(line.startswith("*") for line in lines)
    assert not any("seed" in line or line.startswith(".param pc") for line in lines)
    assert ".temp 125" in lines and ".param vdd=1.2" in lines
    assert any("parameters_fet_ss.spice" in line for line in lines)


def test_a_header_without_models_fails(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".temp 27\n.param vdd=1.2\n")
    with pytest.raises(spice.SpiceError, match="loads no models"):
        spice.header_lines(path)
    with pytest.raises(spice.SpiceError, match="cannot read"):
        spice.header_lines(tmp_path / "absent.spice")


def test_an_unknown_kit_fails():
    with pytest.raises(kit.KitError, match="'nokit' is not supported"):
        kit.root("nokit")


def test_a_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.root()


def test_the_kit_constants_are_read_from_the_kit():
    constants = kit.mismatch_constants()
    assert constants["nfet_01v8_lvt"] == pytest.approx(5.456e-3)
    assert constants["pfet_01v8_lvt"] == pytest.approx(10.89e-3)


def test_the_fit_levels_and_corners_come_from_the_limits():
    specification = corners.load()
    assert specification.fit_levels() == (0.7, 0.8, 0.9, 1.0)
    assert specification.corner("ss_hot").temp == 125
    with pytest.raises(corners.SpecificationError, match="no corner named 'sf_hot'"):
        specification.corner("sf_hot")


def test_a_garbled_limits_file_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("kind = \n")
    with pytest.raises(corners.SpecificationError, match="cannot parse"):
        corners.load(path)


def run_deck(tmp_path, name, copies, levels=(1.0,), steps=4):
    cell = netlist.read(case(name))
    header = tuple(kit.corner_lines("tt", 27, 1.2))
    bench = montecarlo.Bench(cell, header, 1.2, levels, steps=steps)
    return montecarlo.run(bench, montecarlo.plan(copies, copies, 5), tmp_path)


def test_a_wide_and_a_single_copy_deck_run_in_ngspice(tmp_path):
    wide = run_deck(tmp_path / "wide", "ltsa_schematic.spice", 2)
    single = run_deck(tmp_path / "single", "ltsa_schematic.spice", 1)
    assert wide.count == 2 and single.count == 1
    assert np.all(np.abs(wide.dvtn[1.0]) < 0.05) and np.all(np.abs(wide.offset[1.0]) < 0.15)
    # the first copy of a deck draws the same devices whatever the copy count
    assert single.dvtn[1.0][0] == pytest.approx(wide.dvtn[1.0][0], abs=1e-6)
    assert single.offset[1.0][0] == pytest.approx(wide.offset[1.0][0], abs=0.15 / 2 ** 4)


def test_an_ngspice_error_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        run_deck(tmp_path, "ltsa_bad_model.spice", 2, steps=1)


def test_one_run_a_step_finds_the_offset_of_the_single_copy_deck(tmp_path):
    cell = netlist.read(case("ltsa_schematic.spice"))
    bench = montecarlo.Bench(cell, tuple(kit.corner_lines("tt", 27, 1.2)), 1.2, (1.0,), steps=4)
    single = montecarlo.run(bench, [montecarlo.Chunk(5, 1)], tmp_path / "single")
    stepped = montecarlo_checks.stepwise(bench, 5, 1.0, tmp_path / "steps")
    assert stepped["runs"] == 1 + 2 + 4
    assert stepped["offset"] == pytest.approx(single.offset[1.0][0], abs=1e-9)
    assert stepped["dvtn"] == pytest.approx(single.dvtn[1.0][0], abs=1e-9)
    assert stepped["dvtp"] == pytest.approx(single.dvtp[1.0][0], abs=1e-9)


def test_finite_differences_move_both_thresholds_the_way_ngspice_reports_them(tmp_path):
    cell = netlist.read(case("ltsa_schematic.spice"))
    lines = tuple(kit.corner_lines("tt", 27, 1.2, mismatch=False))
    bench = montecarlo.Bench(cell, lines, 1.2, (1.0, 0.7), steps=10)
    slopes, _ = montecarlo_checks.finite_differences(bench, tmp_path)
    assert 0.8 < slopes[1.0][0] < 1.1
    assert abs(slopes[1.0][1]) < 0.05
    assert slopes[0.7][1] > 0.2
    text = (tmp_path / "deck.sp").read_text()
    assert "alter @m.xc1.xn1.msky130_fd_pr__nfet_01v8_lvt[delvto] = shift + 0.005" in text
    assert "alter @m.xc2.xn1.msky130_fd_pr__nfet_01v8_lvt[delvto] = shift + -0.005" in text
    assert "alter @m.xc3.xp2.msky130_fd_pr__pfet_01v8_lvt[delvto] = shift + 0.005" in text


def nominal_bench(steps=montecarlo.STEPS):
    cell = netlist.read(case("ltsa_schematic.spice"))
    return montecarlo.Bench(cell, tuple(kit.corner_lines("tt", 27, 1.2, mismatch=False)), 1.2, (1.0,), steps=steps)


def run_shifted(folder, bench, copies, shifts):
    spice.run(montecarlo.deck(bench, 5, copies, shifts), folder)
    return folder / montecarlo.RESULT


def test_a_deck_with_no_widened_copy_runs_and_measures_as_a_deck_without_widening(tmp_path, monkeypatch):
    cell = netlist.read(case("ltsa_schematic.spice"))
    bench = montecarlo.Bench(cell, tuple(kit.corner_lines("tt", 27, 1.2)), 1.2, (1.0,), steps=4)
    widening = montecarlo.run(bench, [montecarlo.Chunk(5, 3)], tmp_path / "widening")
    monkeypatch.setattr(montecarlo, "WIDENINGS", 0)
    plain = montecarlo.run(bench, [montecarlo.Chunk(5, 3)], tmp_path / "plain")
    assert np.all(widening.bracket[1.0] == 0.15)
    assert np.array_equal(widening.offset[1.0], plain.offset[1.0])
    assert np.array_equal(widening.dvtn[1.0], plain.dvtn[1.0])
    for name in ("widening", "plain"):
        log = (tmp_path / name / "chunk0_seed5" / "deck.log").read_text()
        assert log.count("Initial Transient Solution") == 2 + 4


# a delvto shift of N1 moves the offset by nearly as much
LIMIT_SHIFTS = (0.15, 0.155, 0.3, 0.31, -0.15, -0.16, -0.3, -0.32)
LIMIT_BRACKETS = (0.15, 0.3, 0.3, 0.6, 0.15, 0.3, 0.3, 0.6)


@pytest.mark.parametrize("order", [1, -1])
def test_a_copy_just_past_each_bracket_widens_once_more_and_every_copy_keeps_the_resolution(tmp_path, order):
    bench = nominal_bench()
    shifts, brackets = LIMIT_SHIFTS[::order], LIMIT_BRACKETS[::order]
    path = run_shifted(tmp_path, bench, len(shifts), {copy: ("N1", volts) for copy, volts in enumerate(shifts, 1)})
    result = montecarlo.parse(path, bench, len(shifts), 5)
    assert result.bracket[1.0] == pytest.approx(brackets)
    offsets = result.offset[1.0]
    assert np.all(np.sign(offsets) == np.sign(shifts))
    assert np.all(np.abs(offsets) < result.bracket[1.0])
    widened = result.bracket[1.0] > 0.15
    assert np.all(np.abs(offsets[widened]) > result.bracket[1.0][widened] / 2)

    # two copies widened to 600 mV, so every copy took two extra steps
    values = dict(spice.read_values(path))
    widths = np.array(values["hi"]) - np.array(values["lo"])
    assert widths == pytest.approx(2 * np.array(brackets) / 2 ** (montecarlo.STEPS + 2), rel=1e-6)


@pytest.mark.parametrize("copy", [1, 2])
def test_a_copy_that_decides_the_same_way_at_600_mv_fails_with_its_seed(tmp_path, copy):
    bench = nominal_bench(steps=2)
    # a delvto of -1 V holds N1 on, so outp falls whatever the input
    path = run_shifted(tmp_path, bench, 2, {copy: ("N1", -1.0)})
    message = (f"copy {copy} of 2 (xc{copy}) in the deck of seed 5 decides the same way at both ends of the "
               "±600 mV bracket at Vpc = 1 VDD (a failed measure)")
    with pytest.raises(montecarlo.MonteCarloError, match=re.escape(message)):
        montecarlo.parse(path, bench, 2, 5)


def large_offset_bench(name="ltsa_large_offset.spice", steps=montecarlo.STEPS):
    cell = netlist.read(case(name))
    return montecarlo.Bench(cell, tuple(kit.corner_lines("tt", 27, 1.2)), 1.2, (1.0,), steps=steps)


def test_one_run_a_step_widens_as_the_single_copy_deck_does(tmp_path):
    bench = large_offset_bench(steps=4)
    # seed 23 draws a copy whose offset lies beyond -150 mV
    single = montecarlo.run(bench, [montecarlo.Chunk(23, 1)], tmp_path / "single")
    stepped = montecarlo_checks.stepwise(bench, 23, 1.0, tmp_path / "steps")
    assert single.bracket[1.0][0] == pytest.approx(0.3)
    assert stepped["bracket"] == pytest.approx(0.3)
    assert stepped["runs"] == 1 + 2 + 2 + 4 + 1
    assert stepped["offset"] == pytest.approx(single.offset[1.0][0], abs=1e-9)
    assert -0.3 < stepped["offset"] < -0.15


def test_a_cell_that_decides_one_way_fails_in_a_wide_deck_and_in_one_run_a_step(tmp_path):
    bench = large_offset_bench("ltsa_large_offset_outp_held_low.spice", steps=2)
    message = "the single-copy deck of seed 5 decides the same way at both ends of the ±600 mV bracket at Vpc = 1 VDD"
    with pytest.raises(montecarlo.MonteCarloError, match=re.escape(message)):
        montecarlo_checks.stepwise(bench, 5, 1.0, tmp_path / "steps")
    message = ("copy 1 of 2 (xc1) in the deck of seed 5 decides the same way at both ends of the ±600 mV bracket "
               "at Vpc = 1 VDD (a failed measure, 2 copies in all)")
    with pytest.raises(montecarlo.MonteCarloError, match=re.escape(message)):
        montecarlo.run(bench, montecarlo.plan(2, 2, 5), tmp_path / "wide")


def test_the_large_offset_cell_is_measured_with_its_widened_copies(tmp_path):
    bench = large_offset_bench()
    result = montecarlo.run(bench, montecarlo.plan(100, 50, 1000), tmp_path, workers=2)
    offsets, brackets = result.offset[1.0], result.bracket[1.0]
    assert result.count == 100
    assert [int(np.sum(np.isclose(brackets, value))) for value in (0.15, 0.3, 0.6)] == [95, 5, 0]
    assert np.all(offsets[brackets > 0.15] < -0.15)
    assert np.all(np.abs(offsets[brackets == 0.15]) < 0.15)
    assert np.mean(offsets) * 1e3 == pytest.approx(-106.8, abs=0.1)
    assert np.std(offsets, ddof=1) * 1e3 == pytest.approx(23.45, abs=0.05)


def clsa_bench(name, levels=(1.0,), steps=4):
    cell = netlist.read(case(name), "clsa")
    return montecarlo.Bench(cell, tuple(kit.corner_lines("tt", 27, 1.2)), 1.2, levels, steps=steps)


def test_a_clsa_deck_gives_a_difference_for_every_pair(tmp_path):
    bench = clsa_bench("clsa_fingers.spice", levels=(1.0, 0.7))
    samples = montecarlo.run(bench, montecarlo.plan(3, 3, 5), tmp_path)
    assert samples.count == 3 and samples.terms == ("dvtn", "dvtp", "dvti")
    for level in (1.0, 0.7):
        for name in samples.terms:
            values = getattr(samples, name)[level]
            assert values.shape == (3,) and np.all(np.abs(values) < 0.05) and np.ptp(values) > 0
    # the input pair's four fingers a side and the latch pair's two are read in every copy
    text = (tmp_path / "chunk0_seed5" / "deck.sp").read_text()
    assert text.count("@m.xc3.x1.msky130_fd_pr__nfet_01v8_lvt[vth]") == 1
    assert all(f"@m.xc1.x{index}." in text for index in (*range(1, 9), *range(10, 16)))
    assert "@m.xc1.x0." not in text and "@m.xc1.x9." not in text and "@m.xc1.x16." not in text


def test_a_clsa_without_its_input_pair_fails_naming_the_pair(tmp_path):
    bench = clsa_bench("clsa_no_input.spice")
    with pytest.raises(netlist.NetlistError, match="no device is connected as N3 of the input pair"):
        montecarlo.deck(bench, 5, 2)


def test_the_ltsa_keeps_its_two_differences():
    bench = fingers_bench()
    assert bench.terms == ("dvtn", "dvtp") and bench.roles == netlist.ROLES
    assert montecarlo.Samples(bench.levels).fields == montecarlo.FIELDS


def test_finite_differences_solve_the_cross_moves_of_every_pair():
    from citsam import topology

    pairs = topology.CLSA.pairs
    coefficients = np.array([1.38, -0.003, 0.91])
    moves = np.array([[9.0, 0.1, 0.24], [0.05, -10.0, 0.02], [0.46, 0.0, 9.8]]) * 1e-3
    slopes = montecarlo_checks.solve_slopes(pairs, moves, moves @ coefficients, 1.0)
    assert slopes == pytest.approx(tuple(coefficients), abs=1e-9)
    alone = (moves @ coefficients)[0] / moves[0, 0]
    assert abs(alone / coefficients[0] - 1) > 0.01


def test_finite_differences_without_independent_steps_fail():
    from citsam import topology

    pairs = topology.CLSA.pairs
    moves = np.array([[9.0, 0.0, 9.0], [0.0, -10.0, 0.0], [9.0, 0.0, 9.0]]) * 1e-3
    with pytest.raises(montecarlo.MonteCarloError, match="do not move the pairs' differences independently"):
        montecarlo_checks.solve_slopes(pairs, moves, np.ones(3), 0.7)
    with pytest.raises(montecarlo.MonteCarloError, match="3 steps of 3 differences"):
        montecarlo_checks.solve_slopes(pairs, moves[:2], np.ones(2), 0.7)
    with pytest.raises(montecarlo.MonteCarloError, match="not a number"):
        montecarlo_checks.solve_slopes(pairs, np.eye(3), np.array([1.0, np.nan, 0.0]), 0.7)
