import math
import shutil
import subprocess
import tomllib
from pathlib import Path

import optuna
import pytest

from citsam import cli, corners, search, search_choice, search_space, search_trial, sizing

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
START = sizing.load(CASES / "sizing_starting.toml")
PARAMETERS = search_space.parameters_of(START)
READ = {corner: {"tdec_ps": 350.0, "energy_fj": 75.0, "kick_mv": 10.0, "reset_gap_mv": 0.2, "input_error_mv": 0.01}
        for corner in search_trial.READ_CORNERS}


ROWS = ("decision_time", "kickback", "area")


def met(**changes):
    values = {name: -0.5 for name in search_space.CONSTRAINTS}
    values.update(changes)
    return values


def record(number, area, violations=None, reason=None, energy=75.0, delay=350.0):
    worst = {"energy": energy, "decision_time": delay, "kickback": 10.0, "sigma": 6.5, "area": area}
    return search_choice.Record(number, dict(PARAMETERS), area, worst, violations or met(), reason, READ, 7.5)


def test_the_least_area_wins_in_either_order():
    small, large = record(1, 60.0), record(2, 70.0)
    assert search_choice.choose([small, large], ROWS).number == 1
    assert search_choice.choose([large, small], ROWS).number == 1


def test_a_smaller_trial_that_misses_a_row_by_a_hair_is_passed_over():
    hair = record(1, 50.0, met(decision_time=1e-9))
    larger = record(2, 70.0)
    assert search_choice.choose([hair, larger], ROWS).number == 2
    assert search_choice.choose([larger, hair], ROWS).number == 2


@pytest.mark.parametrize("name", search_space.FILTERS)
def test_a_smaller_trial_that_fails_a_filter_by_a_hair_is_never_chosen(name):
    hair = record(1, 50.0, met(**{name: 1e-9}))
    larger = record(2, 70.0, met(decision_time=0.2))
    assert search_choice.choose([hair, larger], ROWS).number == 2
    assert search_choice.choose([larger, hair], ROWS).number == 2
    assert search_choice.choose([hair], ROWS) is None


def test_a_lower_energy_does_not_change_the_choice():
    small = record(1, 60.0, met(energy=0.9), energy=152.0)
    frugal = record(2, 61.0, met(energy=0.4), energy=112.0)
    assert search_choice.choose([small, frugal], ROWS).number == 1
    assert search_choice.choose([frugal, small], ROWS).number == 1


def test_energy_constrains_the_choice_only_where_it_is_not_out_of_reach():
    small = record(1, 60.0, met(energy=0.9))
    larger = record(2, 70.0)
    assert search_choice.choose([small, larger], ROWS + ("energy",)).number == 2
    assert search_choice.choose([small, larger], ROWS).number == 1


def test_an_infeasible_trial_is_never_chosen_even_with_met_figures():
    undrawn = record(1, 40.0, reason="lvs: nets differ")
    assert search_choice.choose([undrawn], ROWS) is None
    assert search_choice.choose([undrawn, record(2, 70.0)], ROWS).number == 2


def test_an_empty_study_gives_no_choice():
    assert search_choice.choose([], ROWS) is None


def test_the_fallback_takes_the_fewest_rows_missed_and_then_the_least_summed_miss():
    one_far = record(1, 70.0, met(decision_time=0.30))
    two_near = record(2, 50.0, met(decision_time=0.01, kickback=0.01))
    one_near = record(3, 75.0, met(decision_time=0.02))
    for trials in ([one_far, two_near, one_near], [one_near, two_near, one_far]):
        assert [entry.number for entry in search_choice.order(trials, ROWS)] == [3, 1, 2]
        assert search_choice.choose(trials, ROWS).number == 3


def test_the_fallback_is_taken_only_when_no_trial_passes():
    missing = record(1, 50.0, met(decision_time=0.01))
    passing = record(2, 79.0)
    assert [entry.number for entry in search_choice.order([missing, passing], ROWS)] == [2, 1]


def test_a_rejected_candidate_gives_way_to_the_next_in_the_same_order():
    small, middle, large = record(1, 60.0), record(2, 65.0), record(3, 70.0)
    assert search_choice.choose([large, small, middle], ROWS, rejected={1}).number == 2
    assert search_choice.choose([large, small, middle], ROWS, rejected={1, 2, 3}) is None


def test_the_least_energy_comes_only_from_trials_that_pass_everything_else():
    fast = record(1, 60.0, met(energy=0.9), energy=152.0)
    frugal = record(2, 61.0, met(energy=0.4), energy=112.0)
    cheaper = record(3, 62.0, met(energy=0.2, sigma=0.01), energy=96.0)
    for trials in ([fast, frugal, cheaper], [cheaper, frugal, fast]):
        assert search_choice.least_energy(trials, ROWS).number == 2
    assert search_choice.least_energy([cheaper], ROWS) is None


def test_only_the_rows_out_of_reach_are_left_unconstrained():
    specification = corners.load(ROOT / corners.LIMITS)
    assert specification.row("energy").out_of_reach
    assert search_space.constrained_rows(specification) == ROWS


def test_the_pareto_front_drops_dominated_trials():
    fast = record(1, 60.0, energy=120.0, delay=300.0)
    frugal = record(2, 60.0, energy=90.0, delay=450.0)
    beaten = record(3, 60.0, energy=125.0, delay=460.0)
    assert [entry.number for entry in search_choice.pareto([beaten, fast, frugal])] == [2, 1]
    assert [entry.number for entry in search_choice.pareto([frugal, fast, beaten])] == [2, 1]


def test_violations_are_fractions_of_the_limits_and_unmeasured_ones_miss():
    bars = search_space.limits(corners.load(ROOT / corners.LIMITS))
    values = search_space.violations({"energy": 80.8, "decision_time": 396.0, "sigma": 8.01, "mean": 1.99}, bars)
    assert values["energy"] == pytest.approx(0.01)
    assert values["decision_time"] == pytest.approx(-0.01)
    assert values["sigma"] == pytest.approx(0.00125)
    assert values["mean"] == pytest.approx(-0.005)
    assert values["row6"] == search_space.UNMEASURED


@pytest.mark.parametrize("name, limit", [("sigma", 8.0), ("mean", 2.0), ("row6", 5.0), ("stretch", 8.5), ("reset", 1.0),
                                         ("input", 0.5), ("decision_time", 400.0), ("kickback", 30.0),
                                         ("area", 80.0), ("energy", 80.0)])
def test_each_bound_is_missed_just_past_it_and_met_just_inside(name, limit):
    bars = search_space.limits(corners.load(ROOT / corners.LIMITS))
    assert search_space.violations({name: limit * 1.01}, bars)[name] == pytest.approx(0.01)
    assert search_space.violations({name: limit * 0.99}, bars)[name] == pytest.approx(-0.01)


def test_a_garbled_out_of_reach_list_fails_the_specification(tmp_path):
    text = (ROOT / corners.LIMITS).read_text().replace(
        'out_of_reach = ["doc/attempts/energy.rst", "doc/search.rst", "doc/attempts/search_energy.rst"]',
        'out_of_reach = "doc/attempts/energy.rst"')
    assert "out_of_reach = \"doc" in text
    (tmp_path / "limits.toml").write_text(text)
    with pytest.raises(corners.SpecificationError, match="out_of_reach records"):
        corners.load(tmp_path / "limits.toml")


def fitted(sigma=7.0, row6=-1.0, stretch=8.0):
    return {1.0: {"sigma_mv": sigma, "c_mv": -1.0, "row6_pct": -1.0},
            0.7: {"sigma_mv": stretch, "c_mv": 0.5, "row6_pct": row6}}


def fitted_outcome(*levels):
    return search_trial.Outcome(70.0, dict(READ), {corner: {"levels": entry}
                                                   for corner, entry in zip(search_trial.MONTE_CARLO_CORNERS, levels)})


def test_the_sigma_and_row6_figures_take_the_worst_corner_in_either_order():
    for pair in (((6.9, -2.0), (7.1, -4.0)), ((7.1, -4.0), (6.9, -2.0))):
        worst = search_trial.figures(fitted_outcome(fitted(*pair[0]), fitted(*pair[1]), fitted(6.0, -1.0)))
        assert worst["sigma"] == 7.1
        assert worst["row6"] == 4.0
        assert worst["mean"] == 1.0


@pytest.mark.parametrize("order", [(8.4, 8.51, 8.2), (8.51, 8.2, 8.4), (8.2, 8.4, 8.51)])
def test_the_stretch_figure_takes_the_worst_corner_and_misses_just_past_its_bound(order):
    bars = search_space.limits(corners.load(ROOT / corners.LIMITS))
    worst = search_trial.figures(fitted_outcome(*[fitted(stretch=value) for value in order]))
    assert worst["stretch"] == 8.51
    assert search_space.violations(worst, bars)["stretch"] == pytest.approx(8.51 / 8.5 - 1)
    entry = search_choice.Record(1, dict(PARAMETERS), 70.0, worst, search_space.violations(worst, bars), None,
                                 READ, 7.5)
    assert not entry.filtered
    assert "stretch" in entry.missed()


def test_a_trial_just_inside_the_stretch_bound_at_every_corner_passes_it():
    bars = search_space.limits(corners.load(ROOT / corners.LIMITS))
    worst = search_trial.figures(fitted_outcome(*[fitted(stretch=value) for value in (8.49, 8.3, 8.45)]))
    assert worst["stretch"] == 8.49
    assert search_space.violations(worst, bars)["stretch"] < 0


def test_a_fit_without_the_stretch_level_fails_and_leaves_the_filter_missed():
    levels = fitted()
    del levels[0.7]
    with pytest.raises(search_space.SearchError, match="ss_hot has no model sigma at Vpc = 0.7 VDD"):
        search_trial.stretch_sigma({"ss_cold": fitted(), "ss_hot": levels, "ff_hot": fitted()})
    with pytest.raises(search_space.SearchError, match="no Monte Carlo corner"):
        search_trial.stretch_sigma({})
    bars = search_space.limits(corners.load(ROOT / corners.LIMITS))
    worst = search_trial.figures(fitted_outcome(fitted(), levels, fitted()))
    assert "stretch" not in worst
    values = search_space.violations(worst, bars)
    assert values["stretch"] == search_space.UNMEASURED
    entry = search_choice.Record(1, dict(PARAMETERS), 70.0, worst, values, None, READ, 7.5)
    assert not entry.filtered


def test_a_study_started_before_the_stretch_filter_is_read_without_it():
    bars = search_space.limits(corners.load(ROOT / corners.LIMITS))
    worst = {"sigma": 7.0, "mean": 1.0, "row6": 2.0, "reset": 0.2, "input": 0.01}
    values = search_space.violations(worst, bars)
    earlier = search_choice.Record(1, dict(PARAMETERS), 70.0, worst, values, None, READ, 7.5,
                                   search_space.study_filters(None))
    today = search_choice.Record(1, dict(PARAMETERS), 70.0, worst, values, None, READ, 7.5,
                                 search_space.study_filters(list(search_space.FILTERS)))
    assert earlier.filtered
    assert not today.filtered


@pytest.mark.parametrize("recorded, message", [("stretch", "as its filters"), (["sigma", "width"], "'width'"),
                                               ([1, 2], "as its filters")])
def test_a_garbled_filter_record_fails(recorded, message):
    with pytest.raises(search_space.SearchError, match=message):
        search_space.study_filters(recorded)


def test_the_read_figures_take_the_worst_cycle_and_fail_a_wrong_decision(tmp_path):
    values = {f"cycle_{name}_{k}": [0.05 if k in (1, 2, 5) else -0.05] for k in range(1, 6)
              for name in ("input", "latch")}
    values.update(tdec_ps=[390.0, 401.0, 395.0], energy_fj=[60.0, 81.0, 79.0], kick_mv=[12.0, 11.0, 11.5])
    figures = search_trial.read_figures(values, [], tmp_path / "run.log", 0.05)
    assert (figures["tdec_ps"], figures["energy_fj"], figures["kick_mv"]) == (401.0, 81.0, 12.0)
    first = dict(values, tdec_ps=[410.6, 395.3, 396.5], energy_fj=[81.0, 79.0, 60.0], kick_mv=[11.0, 11.5, 12.0])
    figures = search_trial.read_figures(first, [], tmp_path / "run.log", 0.05)
    assert (figures["tdec_ps"], figures["energy_fj"], figures["kick_mv"]) == (410.6, 81.0, 12.0)
    stale = search_trial.read_figures(values, ["read: FAIL: the latch at a CLK rise still holds"], tmp_path, 0.05)
    assert "tdec_ps" not in stale
    with pytest.raises(search_trial.Infeasible, match="wrong way"):
        search_trial.read_figures(values, ["read: FAIL: a decision went the wrong way"], tmp_path, 0.05)
    values["tdec_ps"] = [390.0, 401.0]
    with pytest.raises(search_trial.Infeasible, match="2 values of tdec_ps, not 3"):
        search_trial.read_figures(values, [], tmp_path / "run.log", 0.05)
    del values["tdec_ps"], values["energy_fj"], values["kick_mv"]
    values.update(energy_vdd_fj=[0.0, 20.0, 21.0], energy_clk_fj=[10.0, 10.0, 10.0], energy_en_fj=[0.5, 0.5, 0.5],
                  energy_bl_fj=[0.0, 70.0, 68.0])
    slow = search_trial.read_figures(values, [], tmp_path / "run.log", 0.05)
    assert "tdec_ps" not in slow and "kick_mv" not in slow
    assert slow["energy_fj"] == pytest.approx(100.5)
    del values["energy_bl_fj"]
    with pytest.raises(search_trial.Infeasible, match="0 values of energy_bl_fj"):
        search_trial.read_figures(values, [], tmp_path / "run.log", 0.05)


def test_a_written_sizing_file_reads_back_with_its_record(tmp_path):
    chosen = search_space.candidate(PARAMETERS)
    text = search_space.sizing_text(chosen, "test", {"study": "s", "seed": 3, "trial": 7, "area_um2": 73.014,
                                               "read": {"ss_hot": {"tdec_ps": 487.5, "energy_fj": 139.2}}})
    path = tmp_path / "ltsa.toml"
    path.write_text(text)
    back = sizing.load(path)
    assert back.search["trial"] == 7 and back.search["read"]["ss_hot"]["tdec_ps"] == 487.5
    for name in sizing.DEVICES:
        assert back[name] == START[name].__class__(name, START[name].model, START[name].w, START[name].l,
                                                   START[name].fingers)
    assert back.clock_low_ns == START.clock_low_ns


@pytest.mark.parametrize("case", ["least", "greatest", "narrow_many", "wide_few"])
def test_the_range_cases_are_corners_of_the_search_range(case):
    table = tomllib.loads((CASES / f"sizing_range_{case}.toml").read_text())
    for span in search_space.RANGE:
        for device in span.devices:
            entry = table[device]
            finger = entry["w"] / entry["fingers"]
            assert entry["fingers"] in (min(span.fingers), max(span.fingers))
            assert any(math.isclose(finger, end) for end in span.finger_um)
            assert any(math.isclose(entry["l"], end) for end in span.length_um)


def fake_study(tmp_path, outcomes, delay=350.0, stretch=None):
    storage = f"sqlite:///{tmp_path / 'study.db'}"
    study = search.open_study("test", storage, 1, create=True)
    study.set_user_attr("seed", 1)
    if stretch:
        study.set_user_attr("filters", list(search_space.FILTERS))
    bars = search_space.limits(corners.load(ROOT / corners.LIMITS))
    for index, (area, reason, energy) in enumerate(outcomes):
        trial = study.ask()
        search_space.suggest(trial)
        worst = {"energy": energy, "decision_time": delay, "kickback": 10.0, "reset": 0.2, "input": 0.01,
                 "sigma": 6.5, "mean": 1.0, "row6": 3.0, "area": area}
        if stretch:
            worst["stretch"], worst["decision_time"] = stretch[index]
        values = search_space.violations(worst, bars)
        for name, value in search.constraints(values, reason, ROWS).items():
            trial.set_constraint(name, value)
        trial.set_user_attr("worst", worst)
        trial.set_user_attr("violations", values)
        trial.set_user_attr("reason", reason)
        trial.set_user_attr("read", READ)
        trial.set_user_attr("area_um2", area)
        study.tell(trial, area)
    return storage


def size(tmp_path, storage, *extra):
    target = tmp_path / "ltsa.toml"
    if not target.exists():
        target.write_text((ROOT / "sizing" / "ltsa.toml").read_text())
    arguments = ["size", "--study", "test", "--seed", "1", "--trials", "0", "--storage", storage,
                 "--sizing", str(target), "--limits", str(ROOT / corners.LIMITS), *extra]
    return cli.main(arguments), target


def test_a_study_with_no_trial_through_the_filters_writes_nothing(tmp_path, capsys):
    storage = fake_study(tmp_path, [(60.0, "drc: li.5", 70.0), (50.0, "lvs: nets differ", 70.0)])
    before = (ROOT / "sizing" / "ltsa.toml").read_text()
    status, target = size(tmp_path, storage)
    assert status == 1
    assert target.read_text() == before
    assert "no trial of 2 passes every filter" in capsys.readouterr().out


def test_the_least_area_passing_trial_is_written_whatever_its_energy(tmp_path, capsys):
    storage = fake_study(tmp_path, [(70.0, None, 75.0), (60.0, None, 150.0), (50.0, "drc: li.5", 70.0)])
    status, target = size(tmp_path, storage)
    assert status == 0
    assert "has not been through the offset row" in capsys.readouterr().out
    assert "It has not been through the offset row" in target.read_text()
    written = sizing.load(target)
    assert written.search["trial"] == 1
    assert written.search["study"] == "test" and written.search["seed"] == 1
    assert written.search["area_um2"] == 60.0
    assert written.search["misses"] == ["energy"]
    assert "marks out of reach" in target.read_text()


def test_a_fallback_choice_says_so(tmp_path, capsys):
    storage = fake_study(tmp_path, [(70.0, None, 75.0), (79.5, None, 75.0)], delay=420.0)
    status, target = size(tmp_path, storage)
    assert status == 0
    assert sizing.load(target).search["trial"] == 0
    assert "misses the fewest rows" in capsys.readouterr().out
    assert "misses the fewest rows" in target.read_text()


def test_a_garbled_study_fails_clearly(tmp_path, capsys):
    garbage = tmp_path / "study.db"
    garbage.write_bytes(b"this is not a database\n" * 40)
    status, _ = size(tmp_path, f"sqlite:///{garbage}")
    assert status == 1
    assert "size: FAIL: cannot open the study" in capsys.readouterr().err


def test_a_study_trial_without_records_fails_clearly(tmp_path, capsys):
    storage = f"sqlite:///{tmp_path / 'study.db'}"
    study = search.open_study("test", storage, 1, create=True)
    trial = study.ask()
    search_space.suggest(trial)
    study.tell(trial, 50.0)
    status, _ = size(tmp_path, storage)
    assert status == 1
    assert "lacks the records" in capsys.readouterr().err


def test_a_study_trial_with_a_garbled_figure_fails_clearly(tmp_path, capsys):
    storage = fake_study(tmp_path, [(60.0, None, 75.0)])
    study = search.open_study("test", storage, 1, create=True)
    trial = study.ask()
    search_space.suggest(trial)
    trial.set_user_attr("worst", {"energy": "lots", "area": 50.0})
    trial.set_user_attr("reason", None)
    trial.set_user_attr("read", READ)
    trial.set_user_attr("area_um2", 50.0)
    study.tell(trial, 50.0)
    status, _ = size(tmp_path, storage)
    assert status == 1
    assert "holds 'lots' as its energy figure" in capsys.readouterr().err


def test_a_missing_study_fails_clearly(tmp_path, capsys):
    status, _ = size(tmp_path, f"sqlite:///{tmp_path / 'empty.db'}")
    assert status == 1
    assert "holds no study named 'test'" in capsys.readouterr().err


def test_a_garbled_sizing_file_fails_the_search(tmp_path, capsys):
    target = tmp_path / "ltsa.toml"
    target.write_text((CASES / "sizing_garbled.toml").read_text())
    status, _ = size(tmp_path, f"sqlite:///{tmp_path / 'study.db'}", "--trials", "1")
    assert status == 1
    assert "size: FAIL:" in capsys.readouterr().err


@pytest.mark.filterwarnings("ignore:Fixed parameter .* is out of range")
def test_an_undrawable_candidate_is_infeasible_and_the_study_goes_on(tmp_path):
    specification = corners.load(ROOT / corners.LIMITS)
    finder = search.Search("test", 1, ROOT, tmp_path / "runs", specification, 1)
    storage = f"sqlite:///{tmp_path / 'study.db'}"
    study = search.open_study("test", storage, 1, create=True)
    for name, width in (("N1N2_finger_um", 0.3), ("P3P4_finger_um", 0.41)):
        study.enqueue_trial(dict(PARAMETERS, **{name: width}))
    study = search.run(finder, storage, 2, 1)
    found, failed = search.records(study, search_space.limits(specification))
    assert not failed
    assert [entry.number for entry in found] == [0, 1]
    for entry in found:
        assert entry.reason.startswith("sizing:") and "below 0.42 um" in entry.reason
        assert not entry.feasible
        assert entry.area_um2 is None
    assert all(trial.state == optuna.trial.TrialState.COMPLETE for trial in study.trials)
    assert search_choice.choose(found, ROWS) is None


def test_the_sampler_minimizes_area_and_leaves_an_out_of_reach_row_unconstrained(tmp_path):
    specification = corners.load(ROOT / corners.LIMITS)
    study = search.open_study("test", f"sqlite:///{tmp_path / 'study.db'}", 1, create=True)
    outcome = search_trial.Outcome(70.0, {corner: dict(READ[corner], energy_fj=150.0) for corner in READ},
                             {name: {"levels": {1.0: {"sigma_mv": 7.9, "c_mv": 1.0, "row6_pct": 1.0},
                                                0.7: {"sigma_mv": 9.0, "c_mv": 1.0, "row6_pct": 2.0}}}
                              for name in search_trial.MONTE_CARLO_CORNERS})
    trial = study.ask()
    search_space.suggest(trial)
    finder = search.Search("test", 1, ROOT, tmp_path, specification, 1)
    assert finder.store(trial, outcome) == pytest.approx(70.0)
    study.tell(trial, 70.0)
    stored = study.trials[0]
    assert "energy" not in stored.constraints
    assert set(stored.constraints) == set(search_space.FILTERS + ROWS)
    assert stored.constraints["sigma"] == pytest.approx(7.9 / 8.0 - 1)


def test_a_study_resumed_under_other_rows_fails(tmp_path):
    specification = corners.load(ROOT / corners.LIMITS)
    storage = f"sqlite:///{tmp_path / 'study.db'}"
    study = search.open_study("test", storage, 1, create=True)
    study.set_user_attr("seed", 1)
    study.set_user_attr("rows", ["energy", "decision_time", "kickback", "area"])
    finder = search.Search("test", 1, ROOT, tmp_path, specification, 1)
    with pytest.raises(search_space.SearchError, match="constraining the rows"):
        search.run(finder, storage, 1, 1)


def test_a_study_resumed_under_other_filters_fails(tmp_path):
    specification = corners.load(ROOT / corners.LIMITS)
    storage = f"sqlite:///{tmp_path / 'study.db'}"
    study = search.open_study("test", storage, 1, create=True)
    study.set_user_attr("seed", 1)
    study.set_user_attr("rows", list(search_space.constrained_rows(specification)))
    finder = search.Search("test", 1, ROOT, tmp_path, specification, 1)
    with pytest.raises(search_space.SearchError, match="started under the filters sigma, mean, row6, reset"):
        search.run(finder, storage, 1, 1)


def test_a_candidate_that_fails_the_own_layout_checks_is_infeasible(tmp_path):
    from layouts import input_row

    clean = input_row(tmp_path / "row.gds")
    balanced = CASES / "symmetry_outp_larger_by_0.19.spice"
    search_trial.own_checks(clean, balanced)
    with pytest.raises(search_trial.Infeasible, match="check-symmetry: outp - outn = \\+0.210 fF"):
        search_trial.own_checks(clean, CASES / "symmetry_outp_larger_by_0.21.spice")
    with pytest.raises(search_trial.Infeasible, match="check-layout: no dummy gate"):
        search_trial.own_checks(input_row(tmp_path / "bare.gds", left=None), balanced)
    with pytest.raises(search_trial.Infeasible, match="check-layout: .*no such file"):
        search_trial.own_checks(tmp_path / "missing.gds", balanced)


def confirmation(passed, row=24.0, bound=27.0, probability=0.05):
    corners_of = list(corners.load(ROOT / corners.LIMITS).corners)
    return {"offset_row_mv": {name: row for name in corners_of},
            "confirm": {name: {"mean_mv": 0.5, "sigma_mv": 8.0, "bound_mv": bound, "probability": probability}
                        for name in corners_of},
            "passed": passed, "verdict": "pass" if passed else f"tt: offset row {row:.2f} mV, over 30 mV"}


def test_the_confirming_loop_takes_the_next_trial_in_the_same_order(tmp_path, monkeypatch):
    storage = fake_study(tmp_path, [(70.0, None, 75.0), (60.0, None, 150.0), (65.0, None, 90.0)])
    study = search.open_study("test", storage, 1, create=True)
    found, _ = search.records(study, search_space.limits(corners.load(ROOT / corners.LIMITS)))
    tried = []

    def judged(record, *_):
        tried.append(record.number)
        return confirmation(record.number != 1, row=31.2 if record.number == 1 else 26.0)

    monkeypatch.setattr(search_choice, "confirm_candidate", judged)
    chosen = search_choice.confirmed_choice(study, found, ROWS, tmp_path, ROOT, None, 1, 7, 5)
    assert chosen.number == 2 and tried == [1, 2]
    assert search_choice.rejected(study) == {1}
    again = search_choice.confirmed_choice(study, found, ROWS, tmp_path, ROOT, None, 1, 7, 5)
    assert again.number == 2 and tried == [1, 2]


def test_the_confirming_loop_stops_at_its_count(tmp_path, monkeypatch):
    storage = fake_study(tmp_path, [(70.0, None, 75.0), (60.0, None, 150.0)])
    study = search.open_study("test", storage, 1, create=True)
    found, _ = search.records(study, search_space.limits(corners.load(ROOT / corners.LIMITS)))
    monkeypatch.setattr(search_choice, "confirm_candidate", lambda *_: confirmation(False))
    assert search_choice.confirmed_choice(study, found, ROWS, tmp_path, ROOT, None, 1, 7, 1) is None
    assert search_choice.rejected(study) == {1}


def test_a_rejected_trial_is_passed_over_and_the_report_lists_both_figures(tmp_path):
    storage = fake_study(tmp_path, [(70.0, None, 75.0), (60.0, None, 150.0)])
    study = search.open_study("test", storage, 1, create=True)
    study.set_user_attr("confirmations", {"1": confirmation(False, row=31.2)})
    status, target = size(tmp_path, storage, "--report", str(tmp_path / "search.rst"))
    assert status == 0
    assert sizing.load(target).search["trial"] == 0
    assert "Leaving aside 1 trial that failed the offset row" in target.read_text()
    text = (tmp_path / "search.rst").read_text()
    assert "left aside trials 1" in text
    assert "Candidates tried in a scratch copy" in text
    assert "31.20" in text and "27.00" in text and "over 30 mV" in text


def test_a_scratch_copy_that_cannot_be_built_stops_the_choice_and_rejects_nothing(tmp_path, monkeypatch):
    storage = fake_study(tmp_path, [(70.0, None, 75.0)])
    study = search.open_study("test", storage, 1, create=True)
    specification = corners.load(ROOT / corners.LIMITS)
    found, _ = search.records(study, search_space.limits(specification))
    monkeypatch.setattr(search_choice, "command", lambda *_: (2, "SIGNOFF ERROR: --only takes project, lock"))
    with pytest.raises(search_space.SearchError, match="could not be built in a scratch copy"):
        search_choice.confirmed_choice(study, found, ROWS, tmp_path, tmp_path, specification, 1, 7, 3)
    assert search_choice.confirmations(study) == {}


def scratch_judge(tmp_path, monkeypatch, stretch_mv):
    """A scratch copy whose offset bench writes the offset row at 24 mV and the stretch row at stretch_mv
    at every corner, and whose confirming run draws a sigma near 6 mV."""
    import numpy

    from citsam import confirm

    def run(arguments, folder, stage, log):
        if arguments[0] == "signoff":
            out = Path(folder) / arguments[arguments.index("--out") + 1] / "spec"
            out.mkdir(parents=True, exist_ok=True)
            level = arguments[arguments.index("--at") + 1]
            lines = ["row,where,value,unit,netlist"]
            for name in corners.load(ROOT / corners.LIMITS).corners:
                if level == "pc=1.0":
                    lines += [f'offset,"{name} pc=1.0, 3sigma of 30 samples",{value},mV,layout' for value in (-24, 22)]
                else:
                    lines += [f'offset_pc07,"{name} pc=0.7, 3sigma of 20 samples",{value},mV,layout'
                              for value in (-20, stretch_mv[name])] if name in stretch_mv else []
            out.joinpath("values.csv").write_text("\n".join(lines) + "\n")
        return 0, ""

    draw = numpy.random.default_rng(3)
    monkeypatch.setattr(search_choice, "command", run)
    monkeypatch.setattr(search_choice.netlist, "read", lambda *_: None)
    monkeypatch.setattr(confirm, "simulate", lambda cell, specification, names, *_: (
        {name: list(draw.normal(0.3, 6.0, 400)) for name in names}, 1.0))
    return corners.load(ROOT / corners.LIMITS)


@pytest.mark.parametrize("worst_corner", ["tt", "ff_hot"])
def test_a_candidate_just_past_the_stretch_row_in_its_scratch_copy_is_rejected(tmp_path, monkeypatch, worst_corner):
    specification = corners.load(ROOT / corners.LIMITS)
    stretch = {name: 29.0 for name in specification.corners}
    stretch[worst_corner] = 30.01
    specification = scratch_judge(tmp_path, monkeypatch, stretch)
    entry = search_choice.confirm_candidate(record(1, 70.0), tmp_path, tmp_path, specification, 1, 7)
    assert entry["stretch_row_mv"][worst_corner] == 30.01
    assert not entry["passed"]
    assert entry["verdict"] == f"{worst_corner}: stretch row 30.01 mV, over 30 mV"


def test_a_candidate_just_inside_the_stretch_row_stands_and_an_earlier_study_skips_it(tmp_path, monkeypatch):
    specification = corners.load(ROOT / corners.LIMITS)
    specification = scratch_judge(tmp_path, monkeypatch, {name: 29.99 for name in specification.corners})
    entry = search_choice.confirm_candidate(record(1, 70.0), tmp_path, tmp_path, specification, 1, 7)
    assert entry["passed"] and entry["stretch_row_mv"]["tt"] == 29.99
    earlier = search_choice.Record(1, dict(PARAMETERS), 70.0, {}, met(), None, READ, 7.5,
                                   search_space.EARLIER_FILTERS)
    entry = search_choice.confirm_candidate(earlier, tmp_path, tmp_path, specification, 1, 7)
    assert entry["passed"] and "stretch_row_mv" not in entry


def test_a_stretch_run_with_no_figures_stops_the_choice(tmp_path, monkeypatch):
    specification = scratch_judge(tmp_path, monkeypatch, {})
    with pytest.raises(search_space.SearchError, match="could not be judged in a scratch copy: .*stretch_row"):
        search_choice.confirm_candidate(record(1, 70.0), tmp_path, tmp_path, specification, 1, 7)


def test_the_stretch_front_keeps_the_trials_that_no_other_beats_in_either_order():
    def entry(number, stretch, delay):
        worst = {"stretch": stretch, "decision_time": delay, "energy": 150.0}
        return search_choice.Record(number, dict(PARAMETERS), 70.0, worst, met(), None, READ, 7.5)

    slow, fast, beaten = entry(1, 7.9, 450.0), entry(2, 9.5, 396.0), entry(3, 9.6, 460.0)
    for trials in ([slow, fast, beaten], [beaten, fast, slow]):
        front = search_choice.pareto(trials, "stretch", "decision_time")
        assert [record.number for record in front] == [1, 2]


def test_the_report_of_a_stretch_study_gives_its_filter_and_front(tmp_path):
    storage = fake_study(tmp_path, [(70.0, None, 150.0), (72.0, None, 150.0), (74.0, None, 150.0)],
                         stretch=[(8.9, 396.0), (8.2, 447.0), (9.0, 450.0)])
    status, _ = size(tmp_path, storage, "--report", str(tmp_path / "search.rst"))
    text = (tmp_path / "search.rst").read_text()
    assert "8.5 mV of model sigma at Vpc = 0.7 VDD" in text
    front = text.split("Stretch against decision time")[1].split("Pareto front")[0]
    assert "447.0" in front and "396.0" in front and "450.0" not in front
    assert status == 0


def test_the_report_of_an_earlier_study_has_no_stretch_filter(tmp_path):
    storage = fake_study(tmp_path, [(70.0, None, 75.0)])
    assert size(tmp_path, storage, "--report", str(tmp_path / "search.rst"))[0] == 0
    text = (tmp_path / "search.rst").read_text()
    assert "Vpc = 0.7 VDD" not in text and "Stretch against decision time" not in text


# the trial's configuration

def project_root(tmp_path, configuration):
    """A project root that holds only a sign-off configuration from the cases and the locked limits."""
    root = tmp_path / "project"
    (root / "signoff").mkdir(parents=True)
    shutil.copyfile(CASES / configuration, root / "signoff" / "ltsa.toml")
    shutil.copyfile(ROOT / "signoff" / "ltsa.limits.toml", root / "signoff" / "ltsa.limits.toml")
    return root


@pytest.mark.parametrize("configuration, expected", [
    ("signoff_rc.toml", "rc"),
    ("signoff_no_cell.toml", "c"),
    ("signoff_library_rc.toml", "rc"),
    ("signoff_other_cell_rc.toml", "c"),
])
def test_the_trial_extracts_with_the_parasitics_of_the_sign_off(tmp_path, configuration, expected):
    root = project_root(tmp_path, configuration)
    assert search_trial.parasitics(root) == expected
    folder = search_trial.prepare(tmp_path / "trial", root, (CASES / "sizing_starting.toml").read_text())
    written = tomllib.loads((folder / "signoff" / "ltsa.toml").read_text())
    assert written["cell"] == [{"name": "ltsa", "parasitics": expected}]
    assert written["library"]["cells"] == ["ltsa"]
    assert [bench["name"] for bench in written["bench"]] == ["read"]


def test_the_trial_configuration_is_valid_for_signoff(tmp_path):
    assert shutil.which("signoff"), "signoff is not on the path"
    folder = search_trial.prepare(tmp_path / "trial", project_root(tmp_path, "signoff_rc.toml"),
                            (CASES / "sizing_starting.toml").read_text())
    result = subprocess.run(["signoff", "validate", "signoff/ltsa.toml"], cwd=folder, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "valid" in result.stdout


@pytest.mark.parametrize("configuration, message", [
    ("signoff_garbled.toml", "cannot read the sign-off configuration"),
    ("signoff_parasitics_lc.toml", "parasitics of ltsa is 'lc' where \"c\" or \"rc\" belongs"),
    ("signoff_two_parasitics.toml", "two \\[\\[cell\\]\\] entries of ltsa set parasitics"),
])
def test_an_unusable_sign_off_configuration_fails_the_trial_setup(tmp_path, configuration, message):
    root = project_root(tmp_path, configuration)
    with pytest.raises(search_space.SearchError, match=message):
        search_trial.prepare(tmp_path / "trial", root, (CASES / "sizing_starting.toml").read_text())
    assert not (tmp_path / "trial").exists()
    outcome = search_trial.evaluate((CASES / "sizing_starting.toml").read_text(), tmp_path / "trial", root,
                              corners.load(ROOT / corners.LIMITS))
    assert outcome.reason.startswith("configuration: ")
    assert str(root / "signoff" / "ltsa.toml") in outcome.reason


def test_a_missing_sign_off_configuration_fails_the_trial_setup(tmp_path):
    root = project_root(tmp_path, "signoff_rc.toml")
    (root / "signoff" / "ltsa.toml").unlink()
    with pytest.raises(search_space.SearchError, match="ltsa.toml: cannot read the sign-off configuration"):
        search_trial.prepare(tmp_path / "trial", root, (CASES / "sizing_starting.toml").read_text())


def test_a_garbled_sign_off_configuration_stops_the_search_before_a_trial(tmp_path):
    specification = corners.load(ROOT / corners.LIMITS)
    root = project_root(tmp_path, "signoff_garbled.toml")
    finder = search.Search("test", 1, root, tmp_path / "runs", specification, 1)
    storage = f"sqlite:///{tmp_path / 'study.db'}"
    with pytest.raises(search_space.SearchError, match="cannot read the sign-off configuration"):
        search.run(finder, storage, 1, 1)
    assert not search.open_study("test", storage, 1, create=True).trials


SPECIFICATION = corners.load(ROOT / corners.LIMITS)


def test_the_margin_bound_fails_a_fresh_draw_with_the_stated_probability():
    from citsam import confirm, model

    bound = search_space.margin_sigma_mv(SPECIFICATION)
    assert 7.4 < bound < 7.7
    assert confirm.failure_probability(2e-3, bound * 1e-3, 30, 0.030) == pytest.approx(0.05, abs=1e-6)
    share = model.row_failure_probability(2e-3, bound * 1e-3, 30, 0.030, draws=2000, seed=1)
    assert abs(share - search_space.CONFIRM_PROBABILITY) <= 0.02
    assert confirm.failure_probability(2e-3, bound * 0.99e-3, 30, 0.030) < 0.05
    assert confirm.failure_probability(2e-3, bound * 1.01e-3, 30, 0.030) > 0.05


def test_a_study_with_margins_holds_decision_time_at_380_ps_and_the_derived_sigma():
    plain = search_space.limits(SPECIFICATION)
    held = search_space.limits(SPECIFICATION, margins=True)
    assert plain.decision_ps == 400 and plain.sigma_mv == 8.0
    assert held.decision_ps == pytest.approx(380.0)
    assert held.sigma_mv == pytest.approx(search_space.margin_sigma_mv(SPECIFICATION))


def margin_record(number, area, delay, sigma):
    bars = search_space.limits(SPECIFICATION, margins=True)
    worst = {"energy": 75.0, "decision_time": delay, "kickback": 10.0, "reset": 0.2, "input": 0.01,
             "sigma": sigma, "mean": 1.0, "row6": 3.0, "stretch": 8.0, "area": area}
    return search_choice.Record(number, dict(PARAMETERS), area, worst, search_space.violations(worst, bars), None,
                                READ, 7.5)


@pytest.mark.parametrize("order", [1, -1])
def test_trials_either_side_of_380_ps_are_told_apart_in_either_order(order):
    inside, outside = margin_record(1, 70.0, 379.9, 7.0), margin_record(2, 60.0, 380.1, 7.0)
    rows = search_space.constrained_rows(SPECIFICATION)
    assert search_choice.choose([inside, outside][::order], rows).number == 1
    assert "decision_time" in outside.missed() and "decision_time" not in inside.missed()


@pytest.mark.parametrize("order", [1, -1])
def test_trials_either_side_of_the_derived_sigma_bound_are_told_apart_in_either_order(order):
    bound = search_space.margin_sigma_mv(SPECIFICATION)
    inside, outside = margin_record(1, 70.0, 350.0, bound - 0.01), margin_record(2, 60.0, 350.0, bound + 0.01)
    rows = search_space.constrained_rows(SPECIFICATION)
    assert search_choice.choose([inside, outside][::order], rows).number == 1
    assert not outside.filtered and inside.filtered


def test_a_simulated_trial_whose_record_lacks_a_corner_fails(tmp_path, capsys):
    storage = fake_study(tmp_path, [(60.0, None, 75.0)])
    study = search.open_study("test", storage, 1, create=True)
    trial = study.ask()
    search_space.suggest(trial)
    trial.set_user_attr("worst", {"energy": 75.0, "area": 50.0})
    trial.set_user_attr("reason", None)
    trial.set_user_attr("read", {corner: READ[corner] for corner in search_trial.READ_CORNERS[1:]})
    trial.set_user_attr("area_um2", 50.0)
    study.tell(trial, 50.0)
    status, _ = size(tmp_path, storage)
    assert status == 1
    assert f"holds no read figures at {search_trial.READ_CORNERS[0]}" in capsys.readouterr().err


def test_a_garbled_margin_record_fails():
    with pytest.raises(search_space.SearchError, match="records 'yes' as its margins"):
        search_space.study_margins("yes")
    assert search_space.study_margins(None) is False
