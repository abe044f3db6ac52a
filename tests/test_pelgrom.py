import math
import subprocess
import sys
from pathlib import Path

import pytest

from citsam import pelgrom, sizing

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
START = sizing.load(CASES / "sizing_starting.toml")
PELGROM = sizing.load(CASES / "sizing_pelgrom_only.toml")


def test_the_pelgrom_sigma_of_diff_vtn_against_a_hand_calculation():
    # 5.456 mV um over the root of 6 um x 0.2 um for each of two devices
    hand = 5.456e-3 * math.sqrt(2 / 1.2)
    assert hand == pytest.approx(7.0437e-3, rel=1e-4)
    assert pelgrom.sigma_dvtn(START, pelgrom.constants()) == pytest.approx(hand, rel=0.01)


def test_the_area_ratio_of_equation_5_inverts_with_the_order():
    forward = pelgrom.area_ratio(PELGROM, START)
    backward = pelgrom.area_ratio(START, PELGROM)
    assert pelgrom.pair_area(PELGROM) == pytest.approx(2 * 4.66 * 0.2)
    assert forward == pytest.approx(math.sqrt(1.864 / 2.4))
    assert backward == pytest.approx(1 / forward)
    assert backward > 1 > forward


def test_the_pelgrom_case_holds_the_area_rule_and_nothing_else_changes():
    constant = pelgrom.constants()[pelgrom.NMOS]
    for name in ("N1", "N2"):
        device = PELGROM[name]
        assert device.w == pelgrom.pair_width(constant, device.l, device.fingers, 8.0e-3)
        assert (device.l, device.fingers) == (START[name].l, START[name].fingers)
    for name in sizing.DEVICES[2:]:
        assert PELGROM[name] == START[name]
    assert PELGROM.clock_low_ns == START.clock_low_ns


def test_the_rule_rounds_up_to_the_finger_grid():
    constant = pelgrom.constants()[pelgrom.NMOS]
    width = pelgrom.pair_width(constant, 0.2, 4, 8.0e-3)
    assert width == pytest.approx(4.66)
    assert constant * math.sqrt(2 / (width * 0.2)) <= 8.0e-3
    narrower = width - 4 * pelgrom.GRID_UM
    assert constant * math.sqrt(2 / (narrower * 0.2)) > 8.0e-3


def test_a_fit_without_one_level_fails():
    fits = {0.7: None, 0.8: None, 1.0: None}
    with pytest.raises(pelgrom.PelgromError, match="lacks Vpc = 0.9 VDD"):
        pelgrom.require_levels(fits, (0.7, 0.8, 0.9, 1.0), "the Pelgrom sizing")
    pelgrom.require_levels({**fits, 0.9: None}, (0.7, 0.8, 0.9, 1.0), "the Pelgrom sizing")


def compare(*arguments):
    return subprocess.run([sys.executable, "-m", "citsam", "compare", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def test_compare_with_a_missing_or_garbled_sizing_fails(tmp_path):
    netlist = str(CASES / "ltsa_fingers.spice")
    missing = compare(str(tmp_path / "absent.toml"), netlist, str(CASES / "sizing_pelgrom_only.toml"), netlist)
    assert missing.returncode == 1 and "compare: FAIL:" in missing.stderr and "cannot read" in missing.stderr
    garbled = compare("sizing/ltsa.toml", netlist, str(CASES / "sizing_garbled.toml"), netlist)
    assert garbled.returncode == 1 and "cannot parse the sizing file" in garbled.stderr


def test_compare_without_all_four_levels_fails():
    netlist = str(CASES / "ltsa_fingers.spice")
    result = compare("sizing/ltsa.toml", netlist, str(CASES / "sizing_pelgrom_only.toml"), netlist,
                     "--levels", "0.7,0.8,0.9")
    assert result.returncode == 1
    assert "compare: FAIL: the fit of the levels asked for lacks Vpc = 1 VDD" in result.stderr


def test_the_compare_help_prints():
    result = subprocess.run([sys.executable, "-m", "citsam", "compare", "--help"], cwd=ROOT, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stderr
    assert "FILE FILE" in result.stdout


def test_compare_of_one_sizing_with_two_labels_or_two_run_folders_fails(tmp_path):
    netlist = str(CASES / "clsa_schematic.spice")
    labels = compare("--cell", "clsa", "sizing/clsa.toml", netlist, "--names", "one,two")
    assert labels.returncode == 1 and "--names needs 1 label separated by a comma" in labels.stderr
    folders = compare("--cell", "clsa", "sizing/clsa.toml", netlist, "--offset-runs", str(tmp_path), str(tmp_path))
    assert folders.returncode == 1 and "--offset-runs needs 1 folder, one for each sizing" in folders.stderr
    odd = compare("--cell", "clsa", "sizing/clsa.toml", netlist, "sizing/clsa.toml")
    assert odd.returncode == 1 and "needs two files, its sizing file and its extracted netlist, and was given 1" in odd.stderr


def test_the_variant_pairs_take_the_constant_of_their_own_model():
    from citsam import sizing, topology

    variant = sizing.load(ROOT / "sizing" / "clsa.toml")
    constants = {"nfet_01v8_lvt": 5.456e-3, "pfet_01v8_lvt": 10.89e-3}
    sigmas = {pair.name: pelgrom.sigma_pair(variant, constants, pair) for pair in topology.CLSA.pairs}
    assert sigmas["input"] == pytest.approx(5.456e-3 * (2 / (6.2 * 0.15)) ** 0.5)
    assert sigmas["latch"] == pytest.approx(5.456e-3 * (2 / (4 * 0.15)) ** 0.5)
    assert sigmas["load"] == pytest.approx(10.89e-3 * (2 / (2 * 0.35)) ** 0.5)
    with pytest.raises(pelgrom.PelgromError, match="no mismatch constant for pfet_01v8_lvt"):
        pelgrom.sigma_pair(variant, {"nfet_01v8_lvt": 5.456e-3}, topology.CLSA.pair("load"))


def test_the_model_sigma_of_three_pairs_adds_each_term_in_quadrature():
    from types import SimpleNamespace

    from citsam import compare, topology

    fitted = SimpleNamespace(coefficients={"latch": 1.3, "load": -0.01, "input": 0.9}, sigma_simulated=0.016)
    side = compare.CompareSide("variant", Path("a.toml"), Path("a.spice"), None, {"tt": (None, {1.0: fitted}, {})},
                               {"latch": 0.00996, "load": 0.0184, "input": 0.008}, None, topology.CLSA)
    hand = math.sqrt((1.3 * 9.96) ** 2 + (0.01 * 18.4) ** 2 + (0.9 * 8.0) ** 2) * 1e-3
    assert compare.model_sigma(side, "tt", 1.0) == pytest.approx(hand)
    assert side.pelgrom_sigma == 0.008
    assert compare.departure_pct(side, "tt", 1.0) == pytest.approx(-50.0)
