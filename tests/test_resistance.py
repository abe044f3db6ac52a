import re
from pathlib import Path

import pytest

from citsam import kit, netlist, resistance
from citsam import sizing as sizing_file
from citsam.cli import main

CASES = Path(__file__).resolve().parent / "cases"
NFET = "sky130_fd_pr__nfet_01v8_lvt"


def rc_cell():
    return netlist.read(CASES / "ltsa_rc.spice")


def cell_of(resistors, terminals):
    """A cell whose outp pieces are joined by resistors given as (first, second, ohms), with one
    device for each terminal piece, its drain on that piece."""
    devices = tuple(netlist.Instance(f"x{index}", ("outp", "outn", "tail", "vss"), NFET, 1.0, 0.15, 1.0,
                                     (piece, "outn", "tail", "vss"))
                    for index, piece in enumerate(terminals))
    parts = tuple(netlist.Resistor(f"rw{index}", first, second, ohms)
                  for index, (first, second, ohms) in enumerate(resistors))
    return netlist.Cell("ltsa", netlist.PORTS, devices, "", 1, parts)


def test_a_series_parallel_ladder_has_its_hand_worked_resistance():
    # 100 ohm to outp__n1, then two 200 ohm side by side to outp__d1: 100 + 200 * 200 / (200 + 200)
    to_drain = 100 + 200 * 200 / (200 + 200)
    assert to_drain == 200
    # 100 ohm to outp__n1, then 50 ohm to outp__g1
    to_gate = 100 + 50
    values = resistance.effective(rc_cell(), "outp", {"outp"}, ["outp__d1", "outp__g1"])
    assert values["outp__d1"] == pytest.approx(to_drain, rel=1e-12)
    assert values["outp__g1"] == pytest.approx(to_gate, rel=1e-12)


def test_an_unbalanced_bridge_has_its_hand_worked_resistance():
    # With 1 A into outp and outp__b at 0 V, the bridge's symmetry gives V(m1) + V(m2) = V(outp). The
    # node m1 then gives 7 V(m1) = 4 V(outp), and the node outp gives 10 V(outp) / 7 = 200 V.
    by_hand = 140.0
    found = cell_of([("outp", "outp__m1", 100), ("outp__m1", "outp__b", 200),
                     ("outp", "outp__m2", 200), ("outp__m2", "outp__b", 100),
                     ("outp__m1", "outp__m2", 100)], ["outp__b"])
    assert resistance.effective(found, "outp", {"outp"}, ["outp__b"])["outp__b"] == pytest.approx(by_hand, rel=1e-12)


def test_the_table_of_the_case():
    spreads = {entry.net: entry for entry in resistance.table(rc_cell())}
    assert list(spreads) == list(resistance.NETS)
    expected = {
        "tail": ("clk-gated nfet", 2, 40, 60, "tail__s2"),
        "foot": ("en-gated nfet", 1, 25, 25, "foot__d1"),
        "outp": ("pin", 4, 30, 200, "outp__d1"),
        "outn": ("pin", 4, 30, 200, "outn__g2"),
        "clk": ("pin", 2, 300, 700, "clk__g2"),
        "vss": ("pin", 2, 10, 260, "vss__b1"),
        "vdd": ("pin", 2, 15, 120, "vdd__b1"),
    }
    for net, (root, count, least, greatest, farthest) in expected.items():
        entry = spreads[net]
        assert (entry.root, entry.terminals, entry.farthest) == (root, count, farthest)
        assert entry.least == pytest.approx(least, rel=1e-12)
        assert entry.greatest == pytest.approx(greatest, rel=1e-12)


def test_the_shorted_dummy_on_its_own_tail_piece_is_no_terminal():
    # through the dummy's piece tail__s3 the greatest would be 60 + 500 ohm
    entry = resistance.spread(rc_cell(), "tail")
    assert entry.greatest == pytest.approx(60)
    assert entry.farthest != "tail__s3"


@pytest.mark.parametrize("first, second", [(100.0, 300.0), (300.0, 100.0)])
def test_the_greatest_and_least_are_picked_in_either_order(first, second):
    found = cell_of([("outp", "outp__a", first), ("outp", "outp__b", second)], ["outp__a", "outp__b"])
    entry = resistance.spread(found, "outp")
    assert entry.least == pytest.approx(100.0)
    assert entry.greatest == pytest.approx(300.0)
    assert entry.farthest == ("outp__b" if second > first else "outp__a")


def test_a_resistor_from_a_piece_to_itself_changes_nothing():
    plain = cell_of([("outp", "outp__a", 100.0)], ["outp__a"])
    looped = cell_of([("outp", "outp__a", 100.0), ("outp__a", "outp__a", 10.0)], ["outp__a"])
    assert resistance.spread(looped, "outp").greatest == pytest.approx(resistance.spread(plain, "outp").greatest)


def test_a_capacitance_only_netlist_fails():
    with pytest.raises(resistance.ResistanceError, match="holds no resistor"):
        resistance.table(netlist.read(CASES / "ltsa_fingers.spice"))


def test_a_terminal_that_no_resistor_reaches_fails():
    found = cell_of([("outp", "outp__a", 100.0)], ["outp__a", "outp__b"])
    with pytest.raises(resistance.ResistanceError, match="outp__b is joined to the root by no resistor"):
        resistance.spread(found, "outp")


def test_a_terminal_on_an_island_apart_from_the_root_fails():
    found = cell_of([("outp", "outp__a", 100.0), ("outp__b", "outp__c", 50.0)], ["outp__a", "outp__c"])
    with pytest.raises(resistance.ResistanceError, match="outp__c is joined to the root by no resistor"):
        resistance.spread(found, "outp")


def test_a_net_with_no_driver_fails():
    found = cell_of([("outp", "outp__a", 100.0)], ["outp__a"])
    with pytest.raises(resistance.ResistanceError, match="no nfet gated by clk touches tail"):
        resistance.spread(found, "tail")


def test_the_command_prints_the_table(capsys):
    assert main(["resistance", str(CASES / "ltsa_rc.spice")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "tail: from the clk-gated nfet, 2 terminal pieces, 40.0 to 60.0 ohm, farthest tail__s2"
    assert lines[1] == "foot: from the en-gated nfet, 1 terminal piece, 25.0 to 25.0 ohm, farthest foot__d1"
    assert lines[2] == "outp: from the pin, 4 terminal pieces, 30.0 to 200.0 ohm, farthest outp__d1"
    assert len(lines) == len(resistance.NETS) + 1
    assert lines[-1] == "resistance: pass"


@pytest.mark.parametrize("name, message", [
    ("ltsa_fingers.spice", "the netlist holds no resistor"),
    ("ltsa_rc_garbled_resistor.spice", "rw5 holds '2x0'"),
    ("ltsa_rc_unjoined.spice", "the net vdd is split"),
    ("absent.spice", "cannot read the netlist"),
])
def test_the_command_fails_on_a_netlist_it_cannot_use(capsys, name, message):
    assert main(["resistance", str(CASES / name)]) == 1
    last = capsys.readouterr().out.splitlines()[-1]
    assert last.startswith("resistance: FAIL: ")
    assert message in last


def magic_extraction_values():
    """Per cut contact resistance and li sheet resistance, in ohms, from the kit's Magic extraction
    rules. The first value of each belongs to the default variant, which signoff extracts with."""
    text = (kit.root() / "libs.tech" / "magic" / "sky130A.tech").read_text()
    rules = text[text.index("\nextract"):]
    values = {}
    for name, pattern in (("pdc", r"^\s*contact\s+pdc,\S*\s+(\d+)"), ("mcon", r"^\s*contact\s+mcon\s+(\d+)"),
                          ("via", r"^\s*contact\s+m2c\s+(\d+)"), ("li", r"^\s*resist\s+\(allli\)/locali\s+(\d+)")):
        match = re.search(pattern, rules, re.MULTILINE)
        assert match, f"the kit's Magic extraction rules have no {name} resistance"
        values[name] = int(match.group(1)) / 1000
    return values


@pytest.mark.signoff_run
def test_the_bitline_resistance_agrees_with_a_hand_calculation():
    cell = netlist.read(Path("build/extracted/ltsa.spice"))
    assert cell.resistors, "build/extracted/ltsa.spice holds no resistor, so it is not an RC extraction"
    chosen = sizing_file.load(Path("sizing/ltsa.toml"))
    kit_ohms = magic_extraction_values()

    # The generator's bl pad sits one poly contact zone above the widest pmos finger, and a li
    # strip runs from it down over P3's source contact. The current spreads over the cuts, so the
    # li counts to the middle of the contact.
    p3 = chosen["P3"].finger_width
    widest = max(chosen[name].finger_width for name in ("P1", "P2", "P3", "P4"))
    contact = p3 - 2 * 0.06
    cuts = int((contact + 0.17) // 0.34)
    li_um = widest / 2 + 0.235 + 0.085
    hand = kit_ohms["via"] + kit_ohms["mcon"] + kit_ohms["li"] * li_um / 0.17 + kit_ohms["pdc"] / cuts

    sources = [piece for piece, device, role in resistance.terminals(cell, "bl") if role in ("source", "drain")]
    assert len(sources) == 1
    extracted = resistance.effective(cell, "bl", {"bl"}, sources)[sources[0]]
    print(f"bl to P3: {extracted:.1f} ohm extracted, {hand:.1f} ohm by hand ({cuts} cuts, {li_um:.2f} um of li)")
    assert 1 / 1.5 < hand / extracted < 1.5
