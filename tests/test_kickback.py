import pytest

from citsam import kickback, netlist

VALUES = """tail_before_v       =  1.019799e+00
tail_after_v        =  4.116116e-03 at=  5.000000e-09
bl_before_v         =  1.200000e+00
bl_low_v            =  1.073384e+00 at=  5.000000e-09
bl_high_v           =  1.206004e+00 at=  4.026500e-09
"""
CAPACITANCES = """@m.xheld.x4.msky130_fd_pr__nfet_01v8_lvt[cgs] = -6.0e-16
@m.xheld.x4.msky130_fd_pr__nfet_01v8_lvt[cgd] = -5.0e-16
@m.xheld.x9.msky130_fd_pr__nfet_01v8_lvt[cgs] = -6.0e-16
@m.xheld.x9.msky130_fd_pr__nfet_01v8_lvt[cgd] = -5.0e-16
"""


def finger(width, length):
    return netlist.Instance("x1", ("xn", "bl", "tail", "vss"), "sky130_fd_pr__nfet_01v8_lvt", width, length, 1.0)


def test_the_hand_gate_capacitance_follows_the_oxide_and_overlap():
    oxide = 3.9 * 8.8541878128e-12 / 4.148e-9
    expected = 4 * (2 / 3 * oxide * 1.55e-6 * 0.15e-6 + 2.392894381e-10 * 1.55e-6)
    assert kickback.hand_gate_source([finger(1.55, 0.15)] * 4) == pytest.approx(expected)
    assert expected == pytest.approx(6.645e-15, rel=1e-3)


def test_the_hand_kick_shares_the_tail_swing_between_the_gate_and_the_bitline():
    assert kickback.hand_kick(6.645e-15, 1.0157, 50e-15) == pytest.approx(0.11915, rel=1e-3)
    # twice the gate gives nearly twice the kick, which a swapped ratio would not
    assert kickback.hand_kick(13.29e-15, 1.0157, 50e-15) / kickback.hand_kick(6.645e-15, 1.0157, 50e-15) \
        == pytest.approx(1.79, rel=0.01)


@pytest.mark.parametrize("gate", [0.0, -1e-15])
def test_a_gate_without_capacitance_fails(gate):
    with pytest.raises(kickback.KickbackError):
        kickback.hand_kick(gate, 1.0, 50e-15)


def test_the_probe_reads_its_values_and_sums_every_finger():
    probe = kickback.parse(VALUES + CAPACITANCES, 2, 50e-15, 6.645e-15)
    assert probe.tail_swing_v == pytest.approx(1.015683)
    assert probe.cgs_f == pytest.approx(1.2e-15)
    assert probe.cgd_f == pytest.approx(1.0e-15)
    assert probe.simulated_mv == pytest.approx(126.616)


@pytest.mark.parametrize(("low", "high", "expected"), [(1.07, 1.21, 130.0), (1.19, 1.33, 130.0)])
def test_the_released_kick_takes_the_larger_swing_in_either_sense(low, high, expected):
    text = VALUES.replace("1.073384e+00", f"{low}").replace("1.206004e+00", f"{high}")
    probe = kickback.parse(text + CAPACITANCES, 2, 50e-15, 6.645e-15)
    assert probe.simulated_mv == pytest.approx(expected)


def test_a_missing_value_fails():
    text = "\n".join(line for line in VALUES.splitlines() if not line.startswith("tail_after_v"))
    with pytest.raises(kickback.KickbackError, match="tail_after_v"):
        kickback.parse(text + CAPACITANCES, 2, 50e-15, 6.645e-15)


def test_a_garbled_value_fails():
    with pytest.raises(kickback.KickbackError, match="bl_low_v"):
        kickback.parse(VALUES.replace("1.073384e+00", "nan?") + CAPACITANCES, 2, 50e-15, 6.645e-15)


def test_a_finger_without_its_capacitance_fails():
    with pytest.raises(kickback.KickbackError, match="2 values of cgs for 3 fingers"):
        kickback.parse(VALUES + CAPACITANCES, 3, 50e-15, 6.645e-15)


def test_a_cell_without_an_input_pair_fails():
    text = (".subckt clsa bl blb outp outn clk en vdd vss\n"
            "X1 outp outn xp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\n.ends\n")
    cell = netlist.parse(text, "clsa")
    with pytest.raises(netlist.NetlistError, match="no device is connected as"):
        kickback.deck(cell, (), 1.2, 1.0, 50e-15, 125)
