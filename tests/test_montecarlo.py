import os
import threading

import numpy as np
import pytest

from citsam import corners, kit, montecarlo, netlist, spice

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
    result = montecarlo.parse(case("wide_result_fingers.txt"), fingers_bench(), 2)
    assert result.dvtn[1.0] * 1e3 == pytest.approx([4.0, -5.0])
    # copy 2 has negative PMOS thresholds; magnitudes would give -8 mV
    assert result.dvtp[1.0] * 1e3 == pytest.approx([-5.0, 8.0])
    assert result.offset[1.0] * 1e3 == pytest.approx([3.0, -5.0])
    assert result.dvtn[0.7] * 1e3 == pytest.approx([4.0, -5.0])
    assert result.dvtp[0.7] * 1e3 == pytest.approx([-5.0, 8.0])
    assert result.offset[0.7] * 1e3 == pytest.approx([1.0, -7.0])


@pytest.mark.parametrize("name, message", [
    ("wide_result_truncated.txt", "ends early"),
    ("wide_result_nan.txt", "nan where a number belongs"),
    ("wide_result_garbled.txt", "cut short"),
    ("wide_result_bracket_copy1.txt", "copy 1 at Vpc = 1 VDD decides the same way"),
    ("wide_result_bracket_copy2.txt", "copy 2 at Vpc = 1 VDD decides the same way"),
    ("absent.txt", "wrote no result file"),
])
def test_a_bad_result_fails(name, message):
    with pytest.raises((montecarlo.MonteCarloError, spice.SpiceError), match=message):
        montecarlo.parse(case(name), fingers_bench(), 2)


def test_a_result_of_other_levels_fails():
    with pytest.raises(montecarlo.MonteCarloError, match="expected the results of Vpc = 0.9 VDD"):
        montecarlo.parse(case("wide_result_fingers.txt"), fingers_bench((1.0, 0.9)), 2)


def test_a_result_for_fewer_copies_fails():
    with pytest.raises(montecarlo.MonteCarloError, match="expected 3 values of declo|expected @m.xc3"):
        montecarlo.parse(case("wide_result_fingers.txt"), fingers_bench(), 3)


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
        return montecarlo.parse(case("wide_result_fingers.txt"), bench, 2)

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
    assert again.offset[0.7] * 1e3 == pytest.approx([1.0, -7.0, 1.0, -7.0])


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
    stepped = montecarlo.stepwise(bench, 5, 1.0, tmp_path / "steps")
    assert stepped["runs"] == 1 + 2 + 4
    assert stepped["offset"] == pytest.approx(single.offset[1.0][0], abs=1e-9)
    assert stepped["dvtn"] == pytest.approx(single.dvtn[1.0][0], abs=1e-9)
    assert stepped["dvtp"] == pytest.approx(single.dvtp[1.0][0], abs=1e-9)


def test_finite_differences_move_both_thresholds_the_way_ngspice_reports_them(tmp_path):
    cell = netlist.read(case("ltsa_schematic.spice"))
    lines = tuple(kit.corner_lines("tt", 27, 1.2, mismatch=False))
    bench = montecarlo.Bench(cell, lines, 1.2, (1.0, 0.7), steps=10)
    slopes, _ = montecarlo.finite_differences(bench, tmp_path)
    assert 0.8 < slopes[1.0][0] < 1.1
    assert abs(slopes[1.0][1]) < 0.05
    assert slopes[0.7][1] > 0.2
    text = (tmp_path / "deck.sp").read_text()
    assert "alter @m.xc2.xn1.msky130_fd_pr__nfet_01v8_lvt[delvto] = shift + 0.005" in text
    assert "alter @m.xc3.xp2.msky130_fd_pr__pfet_01v8_lvt[delvto] = shift + 0.005" in text
