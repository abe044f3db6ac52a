import re
import subprocess
from pathlib import Path

import pytest

from citsam import montecarlo, netlist

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = Path(__file__).resolve().parent / "cases"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset numdgt=10\nset norefvalue\n"
READ = {"vdd": "1.2", "pc": "1.0", "dvin": "0.05", "cload": "20f", "cbl": "50f"}
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def run_bench(tmp_path, bench, cell, parameters, clock_low="3n"):
    # composed the way signoff composes a run: parameters, the cell, then the deck below its title,
    # with the CLK-low time that the build writes put in place of its include
    lines = [f"* {bench} on {cell}"]
    lines += [f".param {name}={value}" for name, value in parameters.items()]
    lines.append((CASES / cell).read_text())
    for line in (BENCHES / bench).read_text().splitlines()[1:]:
        if line.startswith(".include $ROOT/build/ltsa/clock.spice"):
            line = f".param tlow={clock_low}"
        lines.append(line)
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    (tmp_path / "run.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    figures = {}
    for name, value in FIGURE.findall(result.stdout):
        figures.setdefault(name, []).append(float(value))
    return figures, result.stdout


@pytest.mark.parametrize("cell, offset", [("standin_offset_plus_7mv.spice", 7.0),
                                          ("standin_offset_minus_7mv.spice", -7.0)])
def test_the_offset_bench_finds_a_known_offset_with_its_sign(tmp_path, cell, offset):
    figures, _ = run_bench(tmp_path, "offset.sp", cell, {"vdd": "1.2", "pc": "1.0"})
    assert figures["offset_mv"] == [pytest.approx(offset, abs=0.2)]


def test_an_offset_beyond_the_bracket_is_a_failed_measure(tmp_path):
    figures, output = run_bench(tmp_path, "offset.sp", "standin_offset_plus_200mv.spice", {"vdd": "1.2", "pc": "1.0"})
    assert "offset_mv" not in figures
    assert "offset: FAIL: both ends of the 150 mV bracket decide the same way" in output


def test_the_read_bench_times_a_known_delay_for_each_sign(tmp_path):
    figures, output = run_bench(tmp_path, "read.sp", "standin_offset_plus_7mv.spice", READ)
    # 200 ps of line, then 0.8957 of the 50 ps edge to reach 1.08 V from a 50 mV start, less the
    # 25 ps to CLK's midpoint, and 2 ps of lag in the 100 ohm output resistor with 20 fF
    hand = 200 + 0.8957 * 50 - 25 + 2
    assert figures["tdec_ps"] == [pytest.approx(hand, abs=5)] * 3
    assert "read: cycle 1" in output and "read: cycle 3" in output and "read: cycle 5" in output
    assert figures["kick_mv"] == [pytest.approx(0, abs=0.01)] * 3
    assert figures["reset_err_mv"] == [pytest.approx(0, abs=0.1)] * 3


def test_the_read_bench_energy_of_a_capacitor_network(tmp_path):
    figures, _ = run_bench(tmp_path, "read.sp", "standin_capacitors.spice", READ)
    vdd = 1.2
    # CLK charges 10 fF to vss and 3 fF to vdd on each rise; vdd charges the 3 fF on each fall
    clock = (10e-15 + 3e-15) * vdd ** 2 * 1e15
    supply = 3e-15 * vdd ** 2 * 1e15
    # each cycle restores one bitline, 50 fF of bench and 5 fF of cell, by dvin
    bitline = (50e-15 + 5e-15) * 0.05 * vdd * 1e15
    # the first cycle starts from the settled state, so no CLK fall and no bitline restore falls in it
    assert figures["energy_clk_fj"][0] == pytest.approx(clock, rel=0.05)
    assert figures["energy_vdd_fj"][0] == pytest.approx(0, abs=0.01)
    assert figures["energy_bl_fj"][0] == pytest.approx(0, abs=0.01)
    for index in (1, 2):
        assert figures["energy_clk_fj"][index] == pytest.approx(clock, rel=0.05)
        assert figures["energy_vdd_fj"][index] == pytest.approx(supply, rel=0.05)
        assert figures["energy_bl_fj"][index] == pytest.approx(bitline, rel=0.05)
        assert figures["energy_fj"][index] == pytest.approx(clock + supply + bitline, rel=0.05)


def test_the_reset_check_passes_a_slow_reset_given_time_and_fails_it_without(tmp_path):
    (tmp_path / "long").mkdir()
    (tmp_path / "short").mkdir()
    figures, _ = run_bench(tmp_path / "long", "read.sp", "standin_slow_reset.spice", READ, clock_low="3n")
    assert len(figures["tdec_ps"]) == 3
    figures, output = run_bench(tmp_path / "short", "read.sp", "standin_slow_reset.spice", READ, clock_low="1n")
    assert "tdec_ps" not in figures and "energy_fj" not in figures
    assert "read: FAIL: the latch at a CLK rise still holds the previous decision" in output


def test_a_bitline_differential_that_has_not_arrived_fails(tmp_path):
    figures, output = run_bench(tmp_path, "read.sp", "standin_bitline_load.spice", READ)
    assert "tdec_ps" not in figures
    assert "read: FAIL: the bitline differential at a CLK rise is more than 0.5 mV from dvin" in output


def test_a_decision_the_wrong_way_fails(tmp_path):
    figures, output = run_bench(tmp_path, "read.sp", "standin_wrong_way.spice", READ)
    assert "tdec_ps" not in figures
    assert "read: FAIL: a decision went the wrong way" in output


def test_the_standby_bench_sums_what_each_source_delivers(tmp_path):
    figures, _ = run_bench(tmp_path, "standby.sp", "standin_leakage.spice", {"vdd": "1.2"})
    # 1 nA to vss and 1 nA into en from vdd, 0.5 nA from each bitline; en's inflow earns nothing
    assert figures["leak_na"] == [pytest.approx(3.0, rel=0.01)]


def test_the_offset_bench_decides_as_the_wide_deck_does():
    text = (BENCHES / "offset.sp").read_text()
    transients = re.findall(r"^\s*tran (\S+) (\S+) (\S+) (\S+)$", text, re.MULTILINE)
    stop = montecarlo.CLOCK_DELAY_S + montecarlo.WINDOW_S
    wide = (montecarlo.MAX_STEP_S, stop, stop - montecarlo.AVERAGE_S, montecarlo.MAX_STEP_S)
    assert len(transients) == 3
    for transient in transients:
        assert [netlist.spice_number(field) for field in transient] == [pytest.approx(value) for value in wide]
    clock = re.search(r"^vclk clk 0 pwl\(0 0 (\S+) 0 (\S+) \{vdd\}\)$", text, re.MULTILINE)
    assert netlist.spice_number(clock.group(1)) == pytest.approx(montecarlo.CLOCK_DELAY_S)
    assert netlist.spice_number(clock.group(2)) == pytest.approx(montecarlo.CLOCK_DELAY_S + montecarlo.CLOCK_EDGE_S)
    loads = re.findall(r"^c[pn] out[pn] 0 (\S+)$", text, re.MULTILINE)
    assert [netlist.spice_number(load) for load in loads] == [pytest.approx(montecarlo.LOAD_F)] * 2
    assert f"repeat {montecarlo.STEPS}" in text
    assert f"let lo = -{montecarlo.BRACKET_V:g}" in text and f"let hi = {montecarlo.BRACKET_V:g}" in text


@pytest.mark.parametrize("cell, measured", [("standin_offset_plus_149mv.spice", True),
                                            ("standin_offset_plus_151mv.spice", False)])
def test_an_offset_just_inside_the_bracket_is_measured_and_just_outside_is_not(tmp_path, cell, measured):
    figures, _ = run_bench(tmp_path, "offset.sp", cell, {"vdd": "1.2", "pc": "1.0"})
    if measured:
        assert figures["offset_mv"] == [pytest.approx(149.0, abs=0.2)]
    else:
        assert "offset_mv" not in figures


@pytest.mark.parametrize("cell, passes", [("standin_bitline_leak_20.4k.spice", True),
                                          ("standin_bitline_leak_16.6k.spice", False)])
def test_a_bitline_differential_just_inside_and_just_outside_its_limit(tmp_path, cell, passes):
    figures, output = run_bench(tmp_path, "read.sp", cell, READ)
    inputs = [abs(float(value)) for value in re.findall(r"^cycle_input_\d\s*=\s*(\S+)", output, re.MULTILINE)]
    shortfall = (0.05 - min(inputs)) * 1e3
    assert shortfall == pytest.approx(0.45 if passes else 0.56, abs=0.02)
    assert ("tdec_ps" in figures) == passes


@pytest.mark.parametrize("cell, passes", [("standin_memory_0.45mv.spice", True),
                                          ("standin_memory_0.55mv.spice", False)])
def test_a_previous_decision_just_inside_and_just_outside_the_reset_limit(tmp_path, cell, passes):
    figures, output = run_bench(tmp_path, "read.sp", cell, READ)
    assert ("tdec_ps" in figures) == passes
    assert ("read: FAIL: the latch at a CLK rise still holds the previous decision" in output) != passes
