import re
import shutil
import subprocess
from pathlib import Path

import pytest

from citsam import search_trial, sizing, spice

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "verilog" / "ltsa.v"
RUN = ROOT / "build" / "signoff" / "ltsa"
VPC = 1.2
HIGH_PS = 1000
LOW_PS = round(sizing.load(ROOT / "sizing" / "ltsa.toml").clock_low_ns * 1000)


def tools():
    found = {name: shutil.which(name) for name in ("iverilog", "vvp")}
    missing = [name for name, path in found.items() if path is None]
    assert not missing, f"{', '.join(missing)} not on the path; the model's tests need Icarus Verilog"
    return found


def bitlines(difference_v):
    """The bitlines as the offset bench drives them: the higher one at Vpc, the other below it."""
    return (VPC + min(difference_v, 0.0), VPC - max(difference_v, 0.0))


def simulate(tmp_path, cycles, parameters=None, model=MODEL, defines=()):
    """Run the model through cycles of (difference in volts, en), or (difference, en, CLK-low time in ps),
    and return each cycle's outputs just before CLK rises, 300 ps after it and just before CLK falls."""
    overrides = ", ".join(f".{name}({value!r})" for name, value in (parameters or {}).items())
    lines = ["`timescale 1ps / 1fs", "module bench;", "    real bl = 1.2, blb = 1.2;",
             "    reg clk = 1'b0, en = 1'b1;", "    wire outp, outn;",
             f"    ltsa {'#(' + overrides + ') ' if overrides else ''}dut "
             "(.bl(bl), .blb(blb), .outp(outp), .outn(outn), .clk(clk), .en(en));", "    initial begin"]
    for number, (difference, enable, *clock) in enumerate(cycles, 1):
        high, low = bitlines(difference)
        lines += [f"        bl = {high!r}; blb = {low!r}; en = 1'b{enable};",
                  f"        #{(clock[0] if clock else LOW_PS) - 1} $display(\"low {number} %b %b\", outp, outn);",
                  "        #1 clk = 1'b1;",
                  "        #300 $display(\"early %0d %b %b\", " + str(number) + ", outp, outn);",
                  f"        #{HIGH_PS - 301} $display(\"cycle %0d %b %b\", {number}, outp, outn);",
                  "        #1 clk = 1'b0;"]
    lines += ["        $finish;", "    end", "endmodule"]
    bench = tmp_path / "bench.v"
    bench.write_text("\n".join(lines) + "\n")
    found = tools()
    binary = tmp_path / "bench.vvp"
    command = [found["iverilog"], "-g2012", *[f"-D{name}" for name in defines], "-o", str(binary), str(bench),
               str(model)]
    compiled = subprocess.run(command, capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    result = subprocess.run([found["vvp"], "-n", str(binary)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    outputs = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(low|early|cycle) (\d+) (\S) (\S)", line.strip())
        if match:
            outputs[(match.group(1), int(match.group(2)))] = match.group(3) + match.group(4)
    assert len(outputs) == 3 * len(cycles), result.stdout
    return outputs


def decisions(outputs, count):
    sign = {"10": "+", "01": "-"}
    return [sign.get(outputs[("cycle", number)], outputs[("cycle", number)]) for number in range(1, count + 1)]


def test_the_model_starts_with_its_ports_in_the_schematic_order():
    text = MODEL.read_text()
    assert text.startswith("`default_nettype none\n")
    ports = re.findall(r"^\s*(?:input|output|inout)\s+(?:real|reg|wire)\s+(\w+)", text, re.MULTILINE)
    assert ports == ["bl", "blb", "outp", "outn", "clk", "en", "vdd", "vss"]
    assert re.search(r"`ifdef USE_POWER_PINS\s*,\s*inout\s+wire\s+vdd", text)


@pytest.mark.parametrize("defines", [(), ("USE_POWER_PINS",)])
def test_the_model_compiles_with_and_without_power_pins(tmp_path, defines):
    found = tools()
    result = subprocess.run([found["iverilog"], "-g2012", *[f"-D{name}" for name in defines], "-o",
                             str(tmp_path / "model.vvp"), str(MODEL)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_the_outputs_stay_high_until_the_decision_time(tmp_path):
    outputs = simulate(tmp_path, [(0.05, 1), (-0.05, 1)])
    assert outputs[("low", 1)] == outputs[("low", 2)] == "11"
    assert outputs[("early", 1)] == outputs[("early", 2)] == "11"
    assert decisions(outputs, 2) == ["+", "-"]


def test_a_decision_time_shorter_than_the_probe_shows_early(tmp_path):
    outputs = simulate(tmp_path, [(0.05, 1)], {"TDEC_PS": 250.0})
    assert outputs[("early", 1)] == "10"


def test_en_low_gives_x(tmp_path):
    outputs = simulate(tmp_path, [(0.05, 0), (0.05, 1)])
    assert outputs[("cycle", 1)] == "xx"
    assert outputs[("low", 2)] == "11"
    assert decisions(outputs, 2)[1] == "+"


@pytest.mark.parametrize("difference_mv, expected", [(0.099, "xx"), (-0.099, "xx"), (0.0, "xx"), (0.101, "+"),
                                                     (-0.101, "-")])
def test_an_input_inside_the_resolution_band_gives_x(tmp_path, difference_mv, expected):
    outputs = simulate(tmp_path, [(difference_mv / 1000, 1)])
    assert decisions(outputs, 1) == [expected]


@pytest.mark.parametrize("offset_mv, difference_mv, expected", [(5.0, -4.0, "+"), (5.0, -6.0, "-"),
                                                                (-5.0, 4.0, "-"), (-5.0, 6.0, "+")])
def test_the_offset_moves_the_trip_point(tmp_path, offset_mv, difference_mv, expected):
    outputs = simulate(tmp_path, [(difference_mv / 1000, 1)], {"OFFSET_MV": offset_mv})
    assert decisions(outputs, 1) == [expected]


def least_clock_low():
    return float(re.search(r"parameter real TLOW_MIN_PS = ([0-9.]+)", MODEL.read_text()).group(1))


@pytest.mark.parametrize("shorter_ps, expected", [(50, "xx"), (-50, "-")])
def test_a_clk_low_time_50_ps_either_side_of_the_least_one(tmp_path, shorter_ps, expected):
    low_ps = round(least_clock_low()) - shorter_ps
    outputs = simulate(tmp_path, [(0.05, 1), (-0.05, 1, low_ps), (0.05, 1)])
    assert decisions(outputs, 3) == ["+", expected, "+"]
    if expected == "xx":
        assert outputs[("early", 2)] == "xx"


def test_the_default_least_clock_low_time_is_the_datasheets():
    sheet = (ROOT / "doc" / "datasheet.rst").read_text()
    match = re.search(r"Least CLK low, measured +(\d+) ps at", sheet)
    assert match, "doc/datasheet.rst gives no least CLK-low time"
    assert least_clock_low() == float(match.group(1))


def test_the_default_decision_time_is_the_datasheets():
    sheet = (ROOT / "doc" / "datasheet.rst").read_text()
    match = re.search(r"The worst decision time, ([0-9.]+) ps at", sheet)
    assert match, "doc/datasheet.rst gives no worst decision time"
    default = re.search(r"parameter real TDEC_PS = ([0-9.]+)", MODEL.read_text())
    assert float(default.group(1)) == float(match.group(1))


# against the transistor-level block, in the signoff run of make test

PATTERN = (0.05, 0.05, -0.05, -0.05, 0.05)


def read_folder():
    runs = sorted((RUN / "spec" / "read").glob("tt_cbl_*"))
    assert len(runs) == 1, f"{RUN}: no single run of the read bench at tt; run signoff first"
    return runs[0]


@pytest.mark.signoff_run
def test_the_read_pattern_decides_as_the_read_bench(tmp_path):
    values, failures = search_trial.read_log(read_folder() / "run.log")
    assert not failures, failures
    bench = []
    for number in range(1, 6):
        latch = values[f"cycle_decision_{number}"][0]
        assert abs(latch) > 0.5, f"cycle {number} ended with only {latch:.3f} V between the outputs"
        bench.append("+" if latch > 0 else "-")
    outputs = simulate(tmp_path, [(difference, 1) for difference in PATTERN])
    assert decisions(outputs, 5) == bench == ["+", "+", "-", "-", "+"]


def offset_samples():
    found = {}
    for folder in sorted((RUN / "spec" / "offset").glob("tt_pc_1.0_sample_*")):
        text = (folder / "run.log").read_text()
        match = re.search(r"^offset_mv = (\S+)", text, re.MULTILINE)
        assert match, f"{folder}/run.log prints no offset"
        found[folder] = float(match.group(1))
    assert len(found) == 30, f"{RUN}: {len(found)} samples of the offset row at tt, not 30"
    return found


def largest_sample():
    samples = offset_samples()
    folder = max(samples, key=lambda key: abs(samples[key]))
    assert abs(samples[folder]) > 2.0, f"the largest offset at tt is only {samples[folder]:.2f} mV"
    return folder, samples[folder]


CONTROL = """.control
setplot const
let above = 0
let below = 0
let d = {above}
let vbl = vpc + (d lt 0) * d
let vblb = vpc - (d gt 0) * d
alter @vbl[dc] = vbl
alter @vblb[dc] = vblb
tran 40p 1.02n 0.92n 40p
let const.above = mean(v(outp) - v(outn))
destroy all
let d = {below}
let vbl = vpc + (d lt 0) * d
let vblb = vpc - (d gt 0) * d
alter @vbl[dc] = vbl
alter @vblb[dc] = vblb
tran 40p 1.02n 0.92n 40p
let const.below = mean(v(outp) - v(outn))
destroy all
print above below
.endc"""


def transistor_decisions(folder, inputs, tmp_path):
    """The sample's own single-copy deck and seed, with the bisection replaced by two inputs."""
    deck = (folder / "run.sp").read_text()
    start, end = deck.index("\n.control\n"), deck.index("\n.endc\n")
    text = deck[:start + 1] + CONTROL.format(above=inputs[0], below=inputs[1]) + deck[end + 6:]
    tmp_path.mkdir(parents=True, exist_ok=True)
    shutil.copy(folder / "cells.spice", tmp_path / "cells.spice")
    log = spice.run(text, tmp_path, "sample").log.read_text()
    found = {}
    for name in ("above", "below"):
        match = re.search(rf"^{name} = (\S+)", log, re.MULTILINE)
        assert match, f"the sample's deck printed no {name}"
        found[name] = float(match.group(1))
    return ["+" if found["above"] > 0 else "-", "+" if found["below"] > 0 else "-"]


def agrees_with_transistors(model, tmp_path):
    folder, offset_mv = largest_sample()
    trip = -offset_mv / 1000
    inputs = (trip + 0.001, trip - 0.001)
    transistors = transistor_decisions(folder, inputs, tmp_path / "spice")
    assert transistors == ["+", "-"], f"{folder.name} at its trip point +/- 1 mV decided {transistors}"
    outputs = simulate(tmp_path, [(inputs[0], 1), (inputs[1], 1)], {"OFFSET_MV": offset_mv}, model=model)
    return decisions(outputs, 2) == transistors


@pytest.mark.signoff_run
def test_the_offset_of_the_largest_sample_decides_as_the_transistors(tmp_path):
    assert agrees_with_transistors(MODEL, tmp_path)


@pytest.mark.signoff_run
def test_a_model_with_the_offset_sign_flipped_fails(tmp_path):
    text = MODEL.read_text()
    assert text.count("(bl - blb) + OFFSET_MV") == 1
    flipped = tmp_path / "ltsa_flipped.v"
    flipped.write_text(text.replace("(bl - blb) + OFFSET_MV", "(bl - blb) - OFFSET_MV"))
    assert not agrees_with_transistors(flipped, tmp_path)
