from pathlib import Path

import pytest

from citsam import netlist, topology

CASES = Path(__file__).resolve().parent / "cases"


def names(found):
    return {role: [device.name for device in devices] for role, devices in found.items()}


def test_every_pair_of_the_clsa_is_found_by_its_connections():
    cell = netlist.read(CASES / "clsa_fingers.spice", "clsa")
    found = netlist.pair_devices(cell, topology.CLSA)
    assert names(found) == {
        "N1": ["x10", "x11"], "N2": ["x12", "x13"],
        "P2": ["x15"], "P1": ["x14"],
        "N3": ["x1", "x2", "x7", "x8"], "N4": ["x3", "x4", "x5", "x6"],
    }
    assert found["P2"][0].l == pytest.approx(0.35)


@pytest.mark.parametrize("case", ["ltsa_fingers.spice", "ltsa_rc.spice", "ltsa_schematic.spice"])
def test_the_ltsa_pairs_are_the_devices_that_the_monte_carlo_finds(case):
    cell = netlist.read(CASES / case)
    found = netlist.pair_devices(cell, topology.LTSA)
    assert names(found) == names(netlist.input_devices(cell))
    assert list(found) == ["N1", "N2", "P2", "P1"]


def test_a_clsa_without_n3_fails_naming_the_input_pair():
    cell = netlist.read(CASES / "clsa_no_input.spice", "clsa")
    with pytest.raises(netlist.NetlistError, match=r"clsa: no device is connected as N3 of the input pair "
                                                   r"\(nfet, gate blb, channel xp to tail\)"):
        netlist.pair_devices(cell, topology.CLSA)


def clsa_with(tmp_path, *changes):
    text = (CASES / "clsa_fingers.spice").read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "clsa.spice"
    path.write_text(text)
    return netlist.read(path, "clsa")


@pytest.mark.parametrize("old, new, role, finger", [
    ("X10 outp outn xp", "X10 outp outn tail", "N1", "x10"),
    ("X13 xn outp outn", "X13 xn outn outn", "N2", "x13"),
    ("X7 xp blb tail", "X7 xp bl tail", "N3", "x7"),
    ("X4 tail bl xn", "X4 tail bl xp", "N4", "x4"),
])
def test_a_finger_off_its_wiring_is_left_out(tmp_path, old, new, role, finger):
    found = names(netlist.pair_devices(clsa_with(tmp_path, (old, new)), topology.CLSA))
    assert finger not in found[role]
    assert len(found[role]) == (1 if role in ("N1", "N2") else 3)


@pytest.mark.parametrize("changes, role, pair", [
    ([("X12 outn outp xn", "X12 outn outp tail"), ("X13 xn outp outn", "X13 tail outp outn")], "N2", "latch"),
    ([("X14 outp outn vdd", "X14 outp outn outn")], "P1", "load"),
    ([("X15 vdd outp outn", "X15 vdd clk outn")], "P2", "load"),
    ([(f"X{finger} xn bl tail", f"X{finger} xn blb tail") for finger in (3, 5)]
     + [(f"X{finger} tail bl xn", f"X{finger} tail blb xn") for finger in (4, 6)], "N4", "input"),
])
def test_a_pair_with_a_device_unconnected_fails_naming_the_pair(tmp_path, changes, role, pair):
    cell = clsa_with(tmp_path, *changes)
    with pytest.raises(netlist.NetlistError, match=f"clsa: no device is connected as {role} of the {pair} pair"):
        netlist.pair_devices(cell, topology.CLSA)


def test_fingers_of_two_models_fail(tmp_path):
    finger = "X2 tail blb xp vss sky130_fd_pr__nfet_01v8"
    cell = clsa_with(tmp_path, (finger + "_lvt", finger))
    with pytest.raises(netlist.NetlistError, match="the fingers of N3 use more than one model"):
        netlist.pair_devices(cell, topology.CLSA)


def test_the_ltsa_netlist_has_none_of_the_clsa_pairs():
    cell = netlist.read(CASES / "ltsa_schematic.spice")
    with pytest.raises(netlist.NetlistError, match="ltsa: no device is connected as N1 of the latch pair "
                                                   r"\(nfet, gate outn, channel outp to xp\)"):
        netlist.pair_devices(cell, topology.CLSA)


def test_the_variant_schematic_is_not_taken_for_an_extracted_netlist():
    schematic = netlist.read(CASES / "clsa_schematic.spice", "clsa")
    assert len(schematic.instances) == 10 and not schematic.extracted
    assert netlist.read(CASES / "clsa_fingers.spice", "clsa").extracted
