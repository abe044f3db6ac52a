from pathlib import Path

import optuna
import pytest

from citsam import corners, search, search_choice, search_report, search_space, search_trial, sizing

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
START = sizing.load(ROOT / "sizing" / "clsa.toml")
PARAMETERS = search_space.parameters_of(START)
SPECIFICATION = corners.load(ROOT / "signoff" / "clsa.limits.toml")
ROWS = search_space.constrained_rows(SPECIFICATION)
BARS = search_space.limits(SPECIFICATION)
READ = {corner: {"tdec_ps": 350.0, "energy_fj": 75.0, "kick_mv": 10.0, "reset_gap_mv": 0.2, "input_error_mv": 0.01}
        for corner in search_trial.READ_CORNERS}
MET = {"energy": 75.0, "decision_time": 350.0, "kickback": 20.0, "area": 70.0, "sigma": 7.0, "mean": 1.0,
       "row6": 2.0, "stretch": 8.0, "reset": 0.2, "input": 0.01}


def record(number, **changes):
    worst = dict(MET, **changes)
    return search_choice.Record(number, dict(PARAMETERS), worst["area"], worst, search_space.violations(worst, BARS),
                                None, READ, 4.0)


def numbers(records):
    return [entry.number for entry in search_choice.order(records, ROWS, "clsa")]


def test_every_row_of_the_variant_constrains_its_search():
    assert ROWS == ("energy", "decision_time", "kickback", "area")


def test_the_variant_range_covers_the_cells_of_the_planning_table():
    spans = {span.name: span for span in search_space.CLSA_RANGE}
    cells = [{"N1N2": (2, 1.0, 0.15), "P1P2": (1, 1.0, 0.35), "P3P4": (2, 1.0, 0.35), "N3N4": (4, 1.55, 0.15),
              "N5": (2, 2.0, 0.15), "N6": (2, 2.0, 0.15)},
             {"N1N2": (2, 2.0, 0.15), "P1P2": (2, 1.0, 0.35), "P3P4": (1, 1.0, 0.35), "N3N4": (4, 1.55, 0.15),
              "N5": (4, 2.0, 0.15), "N6": (4, 2.0, 0.15)}]
    for cell in cells:
        for name, (fingers, finger, length) in cell.items():
            span = spans[name]
            assert fingers in span.fingers
            assert span.finger_um[0] <= finger <= span.finger_um[1]
            assert span.length_um[0] <= length <= span.length_um[1]


def test_a_variant_sizing_goes_through_the_parameters_and_back(tmp_path):
    chosen = search_space.candidate(PARAMETERS)
    assert search_space.cell_of(PARAMETERS) == "clsa"
    path = tmp_path / "clsa.toml"
    path.write_text(search_space.sizing_text(chosen, "test"))
    again = sizing.load(path)
    assert again.cell == "clsa"
    for name, device in START.devices.items():
        assert (again[name].w, again[name].l, again[name].fingers) == pytest.approx(
            (device.w, device.l, device.fingers))
    assert again.clock_low_ns == START.clock_low_ns


def test_parameters_of_no_cell_fail():
    with pytest.raises(search_space.SearchError, match="no cell"):
        search_space.candidate({"N1N2_finger_um": 1.0})


def test_the_least_area_wins_in_either_order():
    small, large = record(1, area=60.0), record(2, area=70.0)
    assert numbers([small, large])[0] == 1
    assert numbers([large, small])[0] == 1


def test_a_trial_that_misses_energy_alone_comes_before_one_that_misses_more():
    frugal_miss = record(1, area=75.0, energy=120.0)
    kick_miss = record(2, area=50.0, energy=120.0, kickback=31.0)
    for trials in ([frugal_miss, kick_miss], [kick_miss, frugal_miss]):
        assert numbers(trials) == [1, 2]


def test_without_a_trial_short_of_energy_alone_the_least_kickback_wins_in_either_order():
    quiet = record(1, area=78.0, kickback=60.0, decision_time=700.0, energy=150.0)
    loud = record(2, area=55.0, kickback=90.0, decision_time=450.0, energy=120.0)
    for trials in ([quiet, loud], [loud, quiet]):
        assert numbers(trials) == [1, 2]
        assert search_choice.choose(trials, ROWS, cell="clsa").number == 1


def test_the_least_kickback_needs_the_area_row():
    quiet_large = record(1, area=80.5, kickback=40.0, energy=150.0)
    loud = record(2, area=79.0, kickback=90.0, energy=150.0)
    for trials in ([quiet_large, loud], [loud, quiet_large]):
        assert numbers(trials) == [2, 1]


def test_the_ltsa_keeps_its_own_order():
    quiet = record(1, area=78.0, kickback=60.0, decision_time=700.0, energy=150.0)
    loud = record(2, area=55.0, kickback=90.0, decision_time=450.0, energy=120.0)
    assert [entry.number for entry in search_choice.order([quiet, loud], ROWS)] == [2, 1]


@pytest.mark.parametrize(("name", "limit"), [("energy", 80.0), ("decision_time", 400.0), ("kickback", 30.0),
                                             ("area", 80.0)])
def test_a_trial_just_past_a_row_at_one_corner_misses_it(name, limit):
    read = {corner: dict(figures) for corner, figures in READ.items()}
    key = {"energy": "energy_fj", "decision_time": "tdec_ps", "kickback": "kick_mv"}.get(name)
    outcome = search_trial.Outcome(area_um2=70.0, read=read)
    if key:
        read["ff_hot"][key] = limit * 1.001
    else:
        outcome.area_um2 = limit * 1.001
    worst = search_trial.figures(outcome)
    missed = search_space.violations(worst, BARS)
    assert missed[name] > 0
    assert all(missed[other] <= 0 for other in ROWS if other != name)


def test_a_trial_just_inside_every_row_meets_them():
    read = {corner: {"tdec_ps": 399.9, "energy_fj": 79.9, "kick_mv": -29.9, "reset_gap_mv": 0.2,
                     "input_error_mv": 0.01} for corner in search_trial.READ_CORNERS}
    worst = search_trial.figures(search_trial.Outcome(area_um2=79.99, read=read))
    assert all(search_space.violations(worst, BARS)[row] <= 0 for row in ROWS)


def stored_study(tmp_path, attributes):
    study = optuna.create_study(study_name="clsa-test", storage=f"sqlite:///{tmp_path / 'study.db'}")
    study.set_user_attr("cell", "clsa")
    trial = optuna.trial.create_trial(
        params=search_space.parameters_of(START),
        distributions={name: optuna.distributions.FloatDistribution(0.0, 100.0) for name in PARAMETERS},
        value=70.0, user_attrs=attributes)
    study.add_trial(trial)
    return study


def attributes(**changes):
    values = {"worst": dict(MET), "reason": None, "read": dict(READ), "area_um2": 70.0}
    values.update(changes)
    return values


def test_a_complete_record_reads_as_a_variant_trial(tmp_path):
    study = stored_study(tmp_path, attributes())
    found, failed = search.records(study, BARS)
    assert not failed and found[0].cell == "clsa" and found[0].filtered


def test_a_record_with_a_corner_missing_fails(tmp_path):
    read = {corner: figures for corner, figures in READ.items() if corner != "ss_hot"}
    study = stored_study(tmp_path, attributes(read=read))
    with pytest.raises(search_space.SearchError, match="ss_hot"):
        search.records(study, BARS)


@pytest.mark.parametrize("value", ["fast", float("nan"), None, True])
def test_a_record_with_a_garbled_figure_fails(tmp_path, value):
    study = stored_study(tmp_path, attributes(worst=dict(MET, kickback=value)))
    with pytest.raises(search_space.SearchError, match="kickback"):
        search.records(study, BARS)


def test_a_study_of_one_cell_cannot_be_resumed_for_the_other(tmp_path):
    storage = tmp_path / "study.db"
    study = search.open_study("shared", storage, 1, create=True)
    study.set_user_attr("seed", 1)
    study.set_user_attr("cell", "ltsa")
    finder = search.Search("shared", 1, ROOT, tmp_path, SPECIFICATION, 1, cell="clsa")
    with pytest.raises(search_space.SearchError, match="sizes the cell ltsa, not clsa"):
        search.run(finder, storage, 2, 1)


def test_the_variant_trial_reads_its_own_configuration(tmp_path):
    text = search_trial.configuration(ROOT, "clsa")
    assert 'include = "signoff/clsa.limits.toml"' in text
    assert 'deck = "benches/clsa_read.sp"' in text
    assert 'parasitics = "rc"' in text
    with pytest.raises(search_space.SearchError, match="nokit"):
        search_trial.configuration(ROOT, "nokit")


def test_a_variant_trial_folder_holds_the_variant_files(tmp_path):
    folder = search_trial.prepare(tmp_path / "trial", ROOT, (ROOT / "sizing" / "clsa.toml").read_text(), "clsa")
    assert (folder / "sizing" / "clsa.toml").exists()
    assert (folder / "xschem" / "clsa_sch.py").exists()
    assert (folder / "signoff" / "clsa.limits.toml").read_text() == (ROOT / "signoff" / "clsa.limits.toml").read_text()


def test_an_ltsa_sizing_given_to_a_variant_trial_is_infeasible(tmp_path):
    text = (CASES / "sizing_starting.toml").read_text()
    outcome = search_trial.evaluate(text, tmp_path / "trial", ROOT, SPECIFICATION, 1, "clsa")
    assert outcome.reason.startswith("sizing:")


def test_the_area_front_names_each_row_that_no_filtered_trial_meets():
    small = record(1, area=60.0, kickback=90.0)
    quiet = record(2, area=75.0, kickback=70.0)
    beaten = record(3, area=76.0, kickback=95.0)
    text = "\n".join(search_report.area_front_lines([beaten, quiet, small], ROWS, search_space.FILTERS))
    assert "meets kickback" in text and "decision_time" not in text.split("\n")[3]
    front = search_choice.pareto([beaten, quiet, small], "area", "kickback")
    assert [entry.number for entry in front] == [1, 2]


def test_no_area_front_when_every_row_is_met():
    assert search_report.area_front_lines([record(1)], ROWS, search_space.FILTERS) == []


def test_without_a_filtered_trial_the_fronts_take_every_trial_that_decided():
    small = record(1, area=60.0, kickback=90.0, sigma=19.0)
    narrow = record(2, area=75.0, kickback=95.0, sigma=13.0)
    undecided = search_choice.Record(3, dict(PARAMETERS), 50.0, {"area": 50.0, "energy": 90.0},
                                     search_space.violations({"area": 50.0, "energy": 90.0}, BARS), None, READ, 4.0)
    for trials in ([small, narrow, undecided], [undecided, narrow, small]):
        text = "\n".join(search_report.area_front_lines(trials, ROWS, search_space.FILTERS))
        assert "over the 2 trials that decided at every read corner and were fitted" in text
        assert "Front of area against sigma" in text and "Front of area against kickback" in text
        assert "Front of area against energy" not in text
    assert [entry.number for entry in search_choice.pareto([narrow, small], "area", "sigma")] == [1, 2]


def test_a_trial_that_never_decides_ranks_behind_one_that_misses_every_row_by_far():
    slow = search.constraints(search_space.violations({"area": 70.0, "reset": 0.2, "input": 0.01}, BARS), None, ROWS)
    far = search.constraints(search_space.violations(dict(MET, kickback=300.0, decision_time=2000.0, sigma=40.0,
                                                          energy=400.0), BARS), None, ROWS)
    assert sum(max(value, 0) for value in slow.values()) > sum(max(value, 0) for value in far.values())
