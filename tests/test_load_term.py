import importlib.util
import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from citsam import pelgrom

SCRIPT = Path(__file__).resolve().parents[1] / "doc" / "studies" / "load_term.py"
spec = importlib.util.spec_from_file_location("load_term", SCRIPT)
load_term = importlib.util.module_from_spec(spec)
spec.loader.exec_module(load_term)

CONSTANTS = pelgrom.constants()


def trial(number, width, length, b, a=0.67, fingers=2, levels=True):
    params = {"P1P2_fingers": fingers, "P1P2_finger_um": width / fingers, "P1P2_l_um": length,
              "N1N2_fingers": 4, "N1N2_finger_um": 1.53, "N1N2_l_um": 0.15}
    fitted = {"0.7": {"a": a, "b": b, "sigma_mv": 9.0}} if levels else {}
    return SimpleNamespace(number=number, params=params,
                           user_attrs={"montecarlo": {"ff_hot": fitted}, "worst": {"decision_time": 400.0}})


def test_the_block_of_trial_2_gives_the_load_term_of_the_hand_calculation():
    # 0.684 times 10.89 mV um times sqrt(2 / 1.33 um2)
    row = load_term.terms([trial(0, 3.8, 0.35, 0.684)], "ff_hot", CONSTANTS)[0]
    assert row[4] == pytest.approx(9.13, abs=0.01)
    assert row[5] == pytest.approx(0.67 * 8.05, abs=0.01)


def test_a_known_law_is_recovered():
    sizes = [(3.0, 0.35), (4.0, 0.45), (5.0, 0.40), (3.5, 0.60), (6.0, 0.50)]
    # b chosen so that the term is 2 mV times W^0.2 times L^-1.4
    trials = [trial(index, width, length,
                    2.0 * width ** 0.2 * length ** -1.4
                    / (CONSTANTS[pelgrom.PMOS] * 1e3 * math.sqrt(2 / (width * length))))
              for index, (width, length) in enumerate(sizes)]
    width, length = load_term.law(load_term.terms(trials, "ff_hot", CONSTANTS))
    assert width == pytest.approx(0.2, abs=1e-9)
    assert length == pytest.approx(-1.4, abs=1e-9)


def test_a_trial_without_a_fit_at_the_level_is_left_out():
    rows = load_term.terms([trial(0, 3.8, 0.35, 0.7), trial(1, 3.8, 0.4, 0.6, levels=False)], "ff_hot", CONSTANTS)
    assert [row[0] for row in rows] == [0]


def test_too_few_trials_fail():
    rows = load_term.terms([trial(index, 3.0 + index, 0.35 + 0.05 * index, 0.7) for index in range(3)], "ff_hot",
                           CONSTANTS)
    with pytest.raises(load_term.TermError, match="3 trials"):
        load_term.law(rows)


def test_a_study_that_never_varies_the_length_fails():
    rows = load_term.terms([trial(index, 3.0 + index, 0.35, 0.7) for index in range(5)], "ff_hot", CONSTANTS)
    with pytest.raises(load_term.TermError, match="do not vary"):
        load_term.law(rows)


def test_a_trial_missing_a_size_or_holding_a_garbled_figure_fails():
    missing = trial(3, 3.8, 0.35, 0.7)
    del missing.params["P1P2_l_um"]
    with pytest.raises(load_term.TermError, match="trial 3 lacks"):
        load_term.terms([missing], "ff_hot", CONSTANTS)
    garbled = trial(4, 3.8, 0.35, float("nan"))
    with pytest.raises(load_term.TermError, match="trial 4 holds"):
        load_term.terms([garbled], "ff_hot", CONSTANTS)
