from pathlib import Path

import pytest

from citsam import montecarlo, netlist

CASES = Path(__file__).resolve().parent / "cases"
HEADER = ("* models would be here", ".temp 27")


def case(name):
    return CASES / name


def rc_text():
    return case("ltsa_rc.spice").read_text()


def test_a_piece_belongs_to_the_net_before_its_double_underscore():
    assert netlist.net_of("tail__a_173_177t6") == "tail"
    assert netlist.net_of("outp__label2xt3") == "outp"
    assert netlist.net_of("tail") == "tail"


def test_the_roles_are_found_on_the_merged_nets():
    cell = netlist.read(case("ltsa_rc.spice"))
    found = netlist.input_devices(cell)
    assert {role: [device.name for device in devices] for role, devices in found.items()} == {
        "N1": ["x0", "x1"], "N2": ["x2", "x3"], "P1": ["x4"], "P2": ["x5"]}
    first = found["N1"][0]
    assert first.nodes == ("outp", "outn", "tail", "vss")
    assert first.pieces == ("outp__d1", "outn__g1", "tail__s1", "vss__b1")
    assert cell.extracted


def test_a_dummy_on_pieces_of_tail_is_shorted():
    cell = netlist.read(case("ltsa_rc.spice"))
    dummy = next(device for device in cell.instances if device.name == "x10")
    assert dummy.shorted
    assert all(dummy not in devices for devices in netlist.input_devices(cell).values())


def test_every_resistor_is_read_with_its_value():
    cell = netlist.read(case("ltsa_rc.spice"))
    assert len(cell.resistors) == 21
    assert cell.resistors[0] == netlist.Resistor("rw0", "outp", "outp__n1", 100.0)
    assert cell.capacitors == 6


def test_the_wide_deck_keeps_every_resistor():
    cell = netlist.read(case("ltsa_rc.spice"))
    text = montecarlo.deck(montecarlo.Bench(cell, HEADER, 1.2, (1.0,)), 1, 3)
    cards = [line for line in rc_text().splitlines() if line.startswith("Rw")]
    assert len(cards) == 21
    lines = text.splitlines()
    for card in cards:
        assert card in lines
    assert "xc3 bl3 blb3 op3 on3 clk en vdd vss ltsa" in lines


def test_a_net_in_pieces_that_no_resistor_joins_fails_with_its_name():
    with pytest.raises(netlist.NetlistError, match="the net vdd is split into pieces that no resistor joins, "
                                                   "vdd__b1 among them"):
        netlist.read(case("ltsa_rc_unjoined.spice"))


def test_a_garbled_resistor_fails():
    with pytest.raises(netlist.NetlistError, match="rw5 holds '2x0' where a resistance belongs"):
        netlist.read(case("ltsa_rc_garbled_resistor.spice"))


@pytest.mark.parametrize("card, message", [
    ("Rw5 outp__d2 outp__g2", "cannot read the resistor"),
    ("Rw5 outp__d2 outp__g2 0", "not a positive number"),
    ("Rw5 outp__d2 outp__g2 -20", "not a positive number"),
    ("Rw5 outp__d2 outp__g2 1e999", "not a positive number"),
])
def test_a_resistor_without_a_positive_value_fails(card, message):
    text = rc_text().replace("Rw5 outp__d2 outp__g2 20", card)
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.parse(text, "ltsa")


def test_a_resistor_that_joins_two_nets_fails():
    with pytest.raises(netlist.NetlistError, match="rw21 joins two nets, outp and outn"):
        netlist.read(case("ltsa_rc_two_nets.spice"))


def test_a_tie_to_ground_is_kept_in_the_deck_but_is_no_wire():
    text = rc_text().replace(".ends", "Cw6 float vss 0.1f\nRfloat0 float 0 1e15\n.ends")
    cell = netlist.parse(text, "ltsa")
    assert len(cell.resistors) == 21
    assert "Rfloat0 float 0 1e15" in montecarlo.deck(montecarlo.Bench(cell, HEADER, 1.2, (1.0,)), 1, 2)


def test_a_capacitance_only_netlist_has_no_resistor_and_no_pieces():
    cell = netlist.read(case("ltsa_fingers.spice"))
    assert cell.resistors == ()
    assert all(device.pieces == device.nodes for device in cell.instances)
