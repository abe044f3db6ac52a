import pytest

from citsam import topology

# the device tables of the two blocks, as drain, gate and source
LTSA_TABLE = {
    "N1": ("outp", "outn", "tail"), "N2": ("outn", "outp", "tail"),
    "P1": ("outp", "outn", "vdd"), "P2": ("outn", "outp", "vdd"),
    "P3": ("outp", "clk", "bl"), "P4": ("outn", "clk", "blb"),
    "N3": ("tail", "clk", "foot"), "N4": ("foot", "en", "vss"),
}
CLSA_TABLE = {
    "N1": ("outp", "outn", "xp"), "N2": ("outn", "outp", "xn"),
    "P1": ("outp", "outn", "vdd"), "P2": ("outn", "outp", "vdd"),
    "N3": ("xp", "blb", "tail"), "N4": ("xn", "bl", "tail"),
    "P3": ("outp", "clk", "vdd"), "P4": ("outn", "clk", "vdd"),
    "N5": ("tail", "clk", "foot"), "N6": ("foot", "en", "vss"),
}


@pytest.mark.parametrize("shape, table", [(topology.LTSA, LTSA_TABLE), (topology.CLSA, CLSA_TABLE)])
def test_the_wiring_is_the_device_table(shape, table):
    assert set(shape.wiring) == set(shape.devices) == set(table)
    for name, (drain, gate, source) in table.items():
        wiring = shape.wiring[name]
        assert wiring.kind == ("nfet" if name.startswith("N") else "pfet")
        assert (wiring.gate, set(wiring.channel)) == (gate, {drain, source})


@pytest.mark.parametrize("shape", [topology.LTSA, topology.CLSA])
def test_the_input_pair_is_a_pair_told_apart_by_one_terminal(shape):
    assert shape.input_pair in [pair.devices for pair in shape.pairs]
    assert set(shape.input_marks) == set(shape.input_pair)
    marks = [shape.input_marks[name] for name in shape.input_pair]
    assert marks[0].terminal == marks[1].terminal
    assert marks[0].net != marks[1].net
    for name in shape.input_pair:
        wiring = shape.wiring[name]
        mark = shape.input_marks[name]
        assert mark.net == wiring.gate if mark.terminal == "gate" else mark.net in wiring.channel


def test_the_clsa_input_pair_is_told_by_its_gates_on_the_bitlines():
    assert topology.CLSA.pair("input").devices == ("N3", "N4")
    assert {name: (mark.terminal, mark.net) for name, mark in topology.CLSA.input_marks.items()} == {
        "N3": ("gate", "blb"), "N4": ("gate", "bl")}


def test_cells_are_found_by_name_and_by_devices():
    assert topology.of("clsa") is topology.CLSA
    assert topology.by_devices(LTSA_TABLE) is topology.LTSA
    assert topology.by_devices(CLSA_TABLE) is topology.CLSA


def test_an_unknown_cell_and_an_unknown_pair_fail():
    with pytest.raises(topology.TopologyError, match="no cell named 'nokit'"):
        topology.of("nokit")
    with pytest.raises(topology.TopologyError, match="ltsa has no pair named 'latch'"):
        topology.LTSA.pair("latch")
    with pytest.raises(topology.TopologyError, match="no cell has exactly the devices N1, N2"):
        topology.by_devices(["N1", "N2"])
