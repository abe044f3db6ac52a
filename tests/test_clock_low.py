import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from citsam import clock_low

ROOT = Path(__file__).resolve().parents[1]
LATCH = "\n".join(f"cycle_latch_{k}       =  {value:e}" for k, value in
                  zip(range(1, 6), (0.05, 0.0504, -0.0504, -0.0504, 0.0504)))
PASSED = LATCH + """
read: cycle 1
tdec_ps = 3.1979840000e+02
reset_err_mv = -1.3000000000e-02
read: cycle 3
tdec_ps = 3.0512180000e+02
reset_err_mv = -4.048200000e-01
read: cycle 5
tdec_ps = 3.0688760000e+02
reset_err_mv = 4.0585000000e-01
"""


def outcome(kind):
    latch = {1: 0.05, 2: 0.0504, 3: -0.0504, 4: -0.0504, 5: 0.0504}
    return clock_low.Outcome(kind, latch, (0.0, 0.4, -0.4) if kind == "pass" else (),
                             (320.0, 305.0, 306.0) if kind == "pass" else ())


def response(least_ps, failing="erase"):
    return lambda ps: outcome("pass" if ps >= least_ps else failing)


def test_a_passing_log_gives_the_reset_figure_of_each_measured_cycle():
    found = clock_low.classify(PASSED, "read.log")
    assert found.passed and found.reset_mv == (-0.013, -0.40482, 0.40585)
    assert found.tdec_ps == (319.7984, 305.1218, 306.8876)


@pytest.mark.parametrize("line, kind", [
    ("read: FAIL: the latch at a CLK rise still holds the previous decision (more than 1 mV apart)", "erase"),
    ("read: FAIL: the bitline differential at a CLK rise is more than 0.5 mV from dvin", "arrival"),
    ("read: FAIL: a decision went the wrong way", "wrong"),
])
def test_each_check_of_the_bench_is_told_apart(line, kind):
    assert clock_low.classify(LATCH + "\n" + line + "\n", "read.log").kind == kind


def test_the_erase_comparisons_are_taken_in_either_order():
    latch = {1: 0.05, 2: 0.050, 3: -0.050, 4: -0.0530, 5: 0.0520}
    gaps = clock_low.Outcome("erase", latch).erase_gaps_mv()
    assert gaps == {"cycle 5 against cycle 2": pytest.approx(2.0), "cycle 4 against cycle 3": pytest.approx(3.0)}
    swapped = clock_low.Outcome("erase", {**latch, 4: -0.052, 5: 0.053}).erase_gaps_mv()
    assert max(swapped, key=swapped.get) == "cycle 5 against cycle 2"


@pytest.mark.parametrize("text, message", [
    (LATCH + "\nread: cycle 3\ntdec_ps = 305\n", "printed 0 reset figures"),
    (PASSED.replace("reset_err_mv = 4.0585000000e-01", "reset_err_mv = nan"), "holds 'nan' where a number"),
    (PASSED.replace("cycle_latch_4", "cycle_latchx"), "1 of the five cycles is missing"),
    (LATCH + "\nread: FAIL: the supply fell\n", "an unknown failure of the read bench"),
])
def test_a_log_without_its_figures_or_with_a_garbled_line_fails(text, message):
    with pytest.raises(clock_low.ClockLowError, match=message):
        clock_low.classify(text, "read.log")


@pytest.mark.parametrize("least", [1234, 1284, 1184])
def test_the_bisection_finds_a_known_least_time_to_50_ps(least):
    found = clock_low.bisect(response(least), 200, 9000)
    assert least <= found.least_ps < least + 50
    assert found.bound.kind == "erase" and found.least_ps - found.bound_ps <= 50


def test_times_50_ps_either_side_of_the_least_time_fall_either_side():
    found = clock_low.bisect(response(1234), 200, 9000)
    respond = response(1234)
    assert respond(found.least_ps + 50).passed
    assert not respond(found.least_ps - 50).passed


def test_a_bench_bound_is_named_when_the_arrival_check_fails_first():
    found = clock_low.bisect(response(700, failing="arrival"), 200, 9000)
    assert found.bench_bound


@pytest.mark.parametrize("respond, message", [
    (response(100), "already passes at the short end of the bracket, 200 ps"),
    (response(9500), "still fails at the long end of the bracket, 9000 ps, on the erase check"),
])
def test_a_bracket_that_holds_no_least_time_fails(respond, message):
    with pytest.raises(clock_low.ClockLowError, match=message) as error:
        clock_low.bisect(respond, 200, 9000)
    assert "200 to 9000 ps" in str(error.value)


def deck_text():
    bench = (ROOT / "benches" / "read.sp").read_text().splitlines()
    lines = [bench[0], "* run at tt", ".param vdd=1.2", ".include cells.spice"]
    for line in bench[1:]:
        lines.append(".param tlow=9.0n" if line.startswith(".include $ROOT") else line)
    return "\n".join(lines) + "\n"


def test_the_low_time_replaces_the_one_line_that_sets_it():
    text = clock_low.with_low_time(deck_text(), 1250)
    assert ".param tlow=1250p" in text and "tlow=9.0n" not in text
    with pytest.raises(clock_low.ClockLowError, match="2 lines that set tlow"):
        clock_low.with_low_time(deck_text() + ".param tlow=3n\n", 1250)


def switch_points(text, name):
    line = next(line for line in text.splitlines() if line.lower().startswith(name + " "))
    fields = line[line.index("pwl(") + 4:-1].split()
    return [(int(fields[index][:-1]), int(fields[index + 1])) for index in range(0, len(fields), 2)]


def test_the_developed_bench_drives_each_bitline_before_clk_falls_until_clk_rises():
    text = clock_low.developed(clock_low.with_low_time(deck_text(), 1000), 1000)
    period = 1000 + 1000
    assert switch_points(text, "vwlblb")[:4] == [(0, 1), (990, 1), (1000, 0), (period - 300, 0)]
    assert switch_points(text, "vwlbl")[:2] == [(2 * period - 300, 0), (2 * period - 290, 1)]
    assert switch_points(text, "vprechargeblb")[-1] == (3 * period + 1000, 0)
    assert "{tpre}" not in "\n".join(line for line in text.splitlines() if line.lower().startswith(("vwl", "vpre")))
    times = [ps for ps, _ in switch_points(text, "vprechargebl")]
    assert times == sorted(times)


def test_a_deck_whose_signs_differ_cannot_be_developed():
    text = deck_text().replace("(cycle_input_3 lt 0)", "(cycle_input_3 gt 0)")
    with pytest.raises(clock_low.ClockLowError, match="checks the input signs \\+ \\+ \\+ - \\+"):
        clock_low.developed(text, 1000)


def test_a_deck_without_the_switch_sources_cannot_be_developed():
    text = "\n".join(line for line in deck_text().splitlines() if not line.startswith("vwlbl "))
    with pytest.raises(clock_low.ClockLowError, match="lacks the switch sources vwlbl"):
        clock_low.developed(text, 1000)


def test_the_worst_corner_is_taken_in_either_order():
    def corner(name, least):
        return clock_low.Corner(name, SimpleNamespace(least_ps=least), None, 0.0)

    assert clock_low.worst([corner("tt", 900), corner("ss_hot", 950)]).name == "ss_hot"
    assert clock_low.worst([corner("ss_hot", 950), corner("tt", 900)]).name == "ss_hot"


def test_the_hand_time_is_rc_times_the_log_of_the_swing_over_1_mv():
    hand = clock_low.Hand("tt", "P3", 5000.0, (("load on outp", 20e-15), ("rest", 10e-15)), 1.2)
    assert hand.seconds == pytest.approx(5000 * 30e-15 * math.log(1200))


@pytest.mark.signoff_run
def test_the_developed_deck_of_the_signoff_run_passes_at_the_sign_off_time(tmp_path):
    from citsam import datasheet

    run = ROOT / "build" / "signoff" / "ltsa"
    text, _ = clock_low.read_run(run, "tt")
    deck = clock_low.developed(clock_low.with_low_time(text, 9000), 9000)
    outcome, _ = clock_low.simulate(deck, tmp_path)
    assert outcome.passed, outcome.kind
    logged = datasheet.logged_tdec(run, "tt")
    assert max(abs(mine - theirs) for mine, theirs in zip(outcome.tdec_ps, logged)) < 5.0
