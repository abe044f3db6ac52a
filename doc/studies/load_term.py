#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from citsam import pelgrom  # noqa: E402

LEVEL = "0.7"


class TermError(ValueError):
    pass


def terms(trials, corner, constants):
    """For each trial with a fit at the corner and 0.7 VDD, its load pair's width and length, b, the load
    term b·sigma(Diff(Vtp)) and the input term a·sigma(Diff(Vtn)) in mV, the model sigma and tdec."""
    load_constant = constants[pelgrom.PMOS] * 1e3
    input_constant = constants[pelgrom.NMOS] * 1e3
    rows = []
    for trial in trials:
        # Optuna keeps the levels of each trial as JSON, whose keys are strings
        fitted = (trial.user_attrs.get("montecarlo") or {}).get(corner, {}).get(LEVEL)
        if not fitted:
            continue
        try:
            values = trial.params
            width = values["P1P2_fingers"] * values["P1P2_finger_um"]
            length = values["P1P2_l_um"]
            input_area = values["N1N2_fingers"] * values["N1N2_finger_um"] * values["N1N2_l_um"]
            load = fitted["b"] * load_constant * math.sqrt(2 / (width * length))
            pair = fitted["a"] * input_constant * math.sqrt(2 / input_area)
            row = (trial.number, width, length, fitted["b"], load, pair, fitted["sigma_mv"],
                   trial.user_attrs["worst"].get("decision_time", math.nan))
        except (KeyError, TypeError, ZeroDivisionError, ValueError) as error:
            raise TermError(f"trial {trial.number} lacks a size or a figure ({error})") from None
        if not all(math.isfinite(value) for value in row[1:7]):
            raise TermError(f"trial {trial.number} holds a figure that is not finite")
        rows.append(row)
    return rows


def law(rows):
    """The exponents of W and L in a least-squares fit of log |b·sigma(Diff(Vtp))| on log W and log L."""
    if len(rows) < 4:
        raise TermError(f"{len(rows)} trials have a fit at 0.7 VDD, too few to fit two exponents")
    design = np.array([[1.0, math.log(row[1]), math.log(row[2])] for row in rows])
    if np.linalg.matrix_rank(design) < 3:
        raise TermError("the trials do not vary both the width and the length of the load pair")
    term = np.array([math.log(abs(row[4])) for row in rows])
    coefficients, *_ = np.linalg.lstsq(design, term, rcond=None)
    return float(coefficients[1]), float(coefficients[2])


def main():
    import optuna

    parser = argparse.ArgumentParser(description="the load pair's term of the model sigma at 0.7 VDD against "
                                                 "the load pair's width and length, over the trials of a study")
    parser.add_argument("--study", default="ltsa-stretch")
    parser.add_argument("--storage", default="build/search/study.db")
    parser.add_argument("--corner", default="ff_hot")
    arguments = parser.parse_args()

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study = optuna.load_study(study_name=arguments.study, storage=f"sqlite:///{arguments.storage}")
    try:
        rows = terms(study.trials, arguments.corner, pelgrom.constants())
        width, length = law(rows)
    except TermError as error:
        sys.exit(f"load_term: FAIL: {error}")

    print("trial  W (um)  L (um)  b      b*sigma_p (mV)  a*sigma_n (mV)  sigma (mV)  tdec (ps)")
    for row in rows:
        print("%5d  %6.2f  %6.2f  %5.3f  %14.2f  %14.2f  %10.2f  %9.1f" % row)
    print(f"load_term: {len(rows)} trials, b*sigma_p ~ W^{width:.2f} L^{length:.2f} "
          f"at {arguments.corner} and 0.7 VDD")


if __name__ == "__main__":
    main()
