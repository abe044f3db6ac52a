import csv
import importlib.util
from pathlib import Path

import pytest

from citsam import corners, crossings, netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
RC_NETLIST = CASES / "ltsa_rc.spice"
SPEC = corners.load(ROOT / "signoff" / "ltsa.limits.toml")
SPEC_LOADER = importlib.util.spec_from_file_location("scale_wiring", ROOT / "signoff" / "scale_wiring.py")
scale_wiring = importlib.util.module_from_spec(SPEC_LOADER)
SPEC_LOADER.loader.exec_module(scale_wiring)

NETLIST = """* ltsa, extracted by Magic
.subckt ltsa bl blb outp outn clk en vdd vss
X0 tail outn outp vss sky130_fd_pr__nfet_01v8_lvt ad=0.2142 pd=1.81 as=0.2142 ps=1.81 w=1.53 l=0.15
X1 tail clk foot vss sky130_fd_pr__nfet_01v8_lvt ad=0.4102 pd=3.21 as=0.8497 ps=6.44 w=2.93 l=0.15
Cw0 bl blb 6.46e-18
Cw1 outp outn 9.1385e-16
cw2 clk vss 1.5f
.ends
"""


# the scaling script

def test_every_capacitor_is_scaled_and_nothing_else_changes():
    scaled, capacitors, resistors = scale_wiring.scale(NETLIST, 1.2)
    assert (capacitors, resistors) == (3, 0)
    before, after = NETLIST.splitlines(), scaled.splitlines()
    assert len(before) == len(after)
    for old, new in zip(before, after):
        if old[:1] in "cC":
            name, a, b, value = old.split()
            fields = new.split()
            assert fields[:3] == [name, a, b]
            assert float(fields[3]) == pytest.approx({"6.46e-18": 6.46e-18, "9.1385e-16": 9.1385e-16,
                                                      "1.5f": 1.5e-15}[value] * 1.2, rel=1e-12)
        else:
            assert new == old


@pytest.mark.parametrize("factor", [0.8, 1.2])
def test_every_resistor_of_an_rc_netlist_is_scaled_by_the_same_factor(factor):
    text = RC_NETLIST.read_text()
    scaled, capacitors, resistors = scale_wiring.scale(text, factor)
    assert (capacitors, resistors) == (6, 21)
    before, after = text.splitlines(), scaled.splitlines()
    assert len(before) == len(after)
    for old, new in zip(before, after):
        if old[:1] in "cCrR":
            name, a, b, value = old.split()
            fields = new.split()
            assert fields[:3] == [name, a, b]
            assert float(fields[3]) == pytest.approx(netlist.spice_number(value) * factor, rel=1e-12)
        else:
            assert new == old
    cell = netlist.parse(scaled, "ltsa")
    assert cell.resistors[1].ohms == pytest.approx(200 * factor)


def test_the_lower_factor_scales_down():
    scaled, _, _ = scale_wiring.scale(NETLIST, 0.8)
    assert "Cw1 outp outn 7.3108e-16" in scaled


@pytest.mark.parametrize("card, message", [("Cw3 outp vss", "cannot read the capacitor card"),
                                           ("Cw3 outp vss 1f m=2", "cannot read the capacitor card"),
                                           ("Cw3 outp vss one", "holds 'one' where a capacitance belongs"),
                                           ("Cw3 outp vss -1f", "is negative"),
                                           ("Cw3 outp vss 1e999", "not a finite value"),
                                           ("Rw3 outp outp__a", "cannot read the resistor card"),
                                           ("Rw3 outp outp__a 20 tc1=0", "cannot read the resistor card"),
                                           ("Rw3 outp outp__a 2x0", "holds '2x0' where a resistance belongs"),
                                           ("Rw3 outp outp__a -20", "is negative"),
                                           ("Rw3 outp outp__a 0", "is zero")])
def test_a_garbled_card_fails(card, message):
    with pytest.raises(scale_wiring.ScaleError, match=message):
        scale_wiring.scale(NETLIST.replace(".ends", card + "\n.ends"), 1.2)


def test_a_netlist_without_capacitors_fails():
    text = "".join(line + "\n" for line in NETLIST.splitlines() if line[:1] not in "cC")
    with pytest.raises(scale_wiring.ScaleError, match="no capacitor card"):
        scale_wiring.scale(text, 1.2)


@pytest.mark.parametrize("factor", [0.0, -1.2, float("nan"), float("inf")])
def test_a_factor_that_is_not_positive_fails(factor):
    with pytest.raises(scale_wiring.ScaleError, match="positive number"):
        scale_wiring.scale(RC_NETLIST.read_text(), factor)


def test_the_script_fails_on_a_missing_netlist(tmp_path, capsys):
    assert scale_wiring.main([str(tmp_path / "missing.spice"), "1.2", str(tmp_path / "out.spice")]) == 1
    assert "scale_wiring: FAIL:" in capsys.readouterr().out
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("factor", ["0", "-0.8"])
def test_the_script_fails_on_a_factor_that_is_not_positive(tmp_path, capsys, factor):
    assert scale_wiring.main([str(RC_NETLIST), factor, str(tmp_path / "out.spice")]) == 1
    assert "must be a positive number" in capsys.readouterr().out
    assert not (tmp_path / "out.spice").exists()


def test_the_script_fails_on_a_garbled_resistor(tmp_path, capsys):
    assert scale_wiring.main([str(CASES / "ltsa_rc_garbled_resistor.spice"), "1.2", str(tmp_path / "out.spice")]) == 1
    assert "Rw5 holds '2x0' where a resistance belongs" in capsys.readouterr().out
    assert not (tmp_path / "out.spice").exists()


def test_the_script_says_what_it_scaled(tmp_path, capsys):
    assert scale_wiring.main([str(RC_NETLIST), "1.2", str(tmp_path / "out.spice")]) == 0
    assert "6 capacitors and 21 resistors" in capsys.readouterr().out


# judging the cases

READ_WHERE = "{corner} cbl=50f cload=20f dvin=0.05 pc=1.0"
GOOD = {"offset": (-25.0, 17.0), "decision_time": (380.0, 376.0), "energy": (150.0, 149.0),
        "kickback": (25.0, 24.0)}


def write_run(folder, per_corner, failures=()):
    """A run folder with values.csv holding each corner's figures and a read log for each failure."""
    (folder / "spec").mkdir(parents=True)
    with open(folder / "spec" / "values.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(("row", "where", "value", "unit", "netlist"))
        for corner, figures in per_corner.items():
            for row, values in figures.items():
                where = f"{corner} pc=1.0, 3sigma of 30 samples" if row == "offset" else READ_WHERE.format(corner=corner)
                for value in values:
                    writer.writerow((row, where, repr(value), "", "layout"))
    for corner, line in failures:
        log = folder / "spec" / "read" / f"{corner}_cbl_50f_cload_20f_dvin_0.05_pc_1.0" / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"{line}\n")


def plain_run(folder, changes=None):
    per_corner = {name: dict(GOOD) for name in crossings.plain_corners(crossings.cases())}
    for (corner, row), values in (changes or {}).items():
        per_corner[corner][row] = values
    write_run(folder / "plain", per_corner)


def wire_runs(folder, scale=1.03):
    for factor in crossings.FACTORS:
        figures = {row: tuple(value * scale for value in values) for row, values in GOOD.items()}
        write_run(folder / f"wire_{factor:g}", {corner: dict(figures) for corner in crossings.PASSIVE_CORNERS})


def judged_by_name(folder):
    return {entry.case.name: entry for entry in crossings.evaluate(folder, crossings.cases(), SPEC)}


def test_every_case_holds_when_its_rows_do(tmp_path):
    plain_run(tmp_path)
    wire_runs(tmp_path)
    judged = judged_by_name(tmp_path)
    assert len(judged) == 13
    assert all(not entry.failures for entry in judged.values())
    assert set(judged["ff_hot_1v26"].figures) == {"energy", "kickback"}


@pytest.mark.parametrize("value, fails", [(400.001, True), (400.0, False)])
def test_a_decision_time_just_past_the_limit_fails_the_case(tmp_path, value, fails):
    plain_run(tmp_path, {("fs_hot", "decision_time"): (value, 300.0)})
    wire_runs(tmp_path)
    entry = judged_by_name(tmp_path)["fs_hot"]
    assert bool(entry.failures) is fails
    assert crossings.pending_lines([entry]) == ([f"{'citsam:crossings:fs_hot':<36} decision_time 400 against at "
                                                 "most 400, in doc/crossings.rst"] if fails else [])


def test_an_offset_band_end_just_past_the_limit_fails_the_case(tmp_path):
    plain_run(tmp_path, {("sf_cold", "offset"): (-30.01, 20.0)})
    wire_runs(tmp_path)
    assert judged_by_name(tmp_path)["sf_cold"].failures == ("offset -30.01 against within ±30",)


def test_a_missed_energy_alone_fails_no_case(tmp_path):
    plain_run(tmp_path, {("ff_hot_1v26", "energy"): (185.0, 184.0)})
    wire_runs(tmp_path)
    entry = judged_by_name(tmp_path)["ff_hot_1v26"]
    assert not entry.failures
    assert not entry.figures["energy"].worst.met


@pytest.mark.parametrize("order", [("sf_hot", "fs_hot"), ("fs_hot", "sf_hot")])
def test_the_worst_case_in_either_order(tmp_path, order):
    plain_run(tmp_path, {(order[0], "decision_time"): (390.0, 389.0), (order[1], "decision_time"): (395.0, 1.0)})
    wire_runs(tmp_path, scale=0.9)
    judged = crossings.evaluate(tmp_path, crossings.cases(), SPEC)
    assert crossings.worst_case(judged, "decision_time", SPEC) == (order[1], 395.0)
    assert crossings.worst_case(list(reversed(judged)), "decision_time", SPEC) == (order[1], 395.0)


def test_the_worst_offset_is_the_band_end_nearest_the_limit(tmp_path):
    plain_run(tmp_path, {("sf_cold", "offset"): (-28.0, 20.0), ("fs_cold", "offset"): (-20.0, 28.5)})
    wire_runs(tmp_path, scale=0.9)
    judged = crossings.evaluate(tmp_path, crossings.cases(), SPEC)
    assert crossings.worst_case(judged, "offset", SPEC) == ("fs_cold", 28.5)


def test_a_missing_figure_without_a_bench_failure_fails_the_study(tmp_path):
    plain_run(tmp_path)
    wire_runs(tmp_path)
    values = tmp_path / "wire_1.2" / "spec" / "values.csv"
    lines = [line for line in values.read_text().splitlines() if not line.startswith("kickback,ss_hot")]
    values.write_text("\n".join(lines) + "\n")
    with pytest.raises(crossings.CrossingError, match="no kickback figure at ss_hot"):
        crossings.evaluate(tmp_path, crossings.cases(), SPEC)


def test_a_block_that_stops_deciding_fails_its_case(tmp_path):
    per_corner = {name: dict(GOOD) for name in crossings.plain_corners(crossings.cases())}
    per_corner["ss_cold_1v14"] = {"offset": GOOD["offset"]}
    write_run(tmp_path / "plain", per_corner,
              [("ss_cold_1v14", "read: FAIL: a decision went the wrong way")])
    wire_runs(tmp_path)
    entry = judged_by_name(tmp_path)["ss_cold_1v14"]
    assert entry.figures["decision_time"].stopped == "read: FAIL: a decision went the wrong way"
    assert len(entry.failures) == 3


def test_a_scaled_run_that_repeats_its_plain_corner_is_a_fault(tmp_path):
    plain_run(tmp_path)
    wire_runs(tmp_path, scale=1.0)
    with pytest.raises(crossings.CrossingError, match="gives the figures of its plain corner"):
        crossings.evaluate(tmp_path, crossings.cases(), SPEC)


def test_a_missing_run_folder_fails(tmp_path):
    plain_run(tmp_path)
    from citsam import agreement

    with pytest.raises(agreement.AgreementError, match="no values of the rows"):
        crossings.evaluate(tmp_path, crossings.cases(), SPEC)


def test_the_configuration_holds_every_corner_of_the_cases():
    table = crossings.corner_table(SPEC, ROOT / crossings.CONFIGURATION)
    assert {case.corner for case in crossings.cases()} <= set(table)
    assert (table["ss_cold_1v14"].vdd, table["ff_hot_1v26"].vdd) == (1.14, 1.26)
