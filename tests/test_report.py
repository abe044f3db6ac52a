from types import SimpleNamespace

from citsam import report


def fits(*pairs):
    return {level: SimpleNamespace(a=a, b=b) for level, (a, b) in zip((1.0, 0.9, 0.8, 0.7), pairs)}


def run_of(corners):
    return SimpleNamespace(results={corner: (None, table) for corner, table in corners.items()})


def test_b_growing_at_every_step_is_reported_as_steady():
    lines = report.growth_lines(run_of({"tt": fits((1, 0.0), (1, 0.01), (1, 0.1), (1, 0.4))}))
    assert lines == ["b grows at every step as Vpc falls at tt."]


def test_b_falling_at_one_step_is_named():
    lines = report.growth_lines(run_of({
        "tt": fits((1, 0.0), (1, 0.01), (1, 0.1), (1, 0.4)),
        "ff_cold": fits((1, -0.004), (1, -0.005), (1, 0.04), (1, 0.34)),
    }))
    assert lines == ["b grows at every step as Vpc falls at tt. b does not grow at ff_cold from 1 to 0.9 VDD "
                     "(b -0.004 then -0.005)."]


def checks(differences):
    table = fits((0.98, 0.0), (0.97, 0.01), (0.9, 0.09), (0.65, 0.43))
    return {"fits": table, "slopes": dict(zip(table, differences))}


def test_the_worst_agreement_is_taken_in_either_order():
    first = report.slope_lines(checks([(0.98, 0.0), (0.97, 0.0), (0.9, 0.09), (0.65 * 1.08, 0.43 * 0.95)]))[0]
    second = report.slope_lines(checks([(0.98 * 1.08, 0.0), (0.97, 0.0), (0.9, 0.09 * 0.95), (0.65, 0.43)]))[0]
    assert "agree within 8.0 % at every level" in first and "agree within 8.0 % at every level" in second
    assert "(0.8, 0.7 VDD), b agrees within 5.0 % with the same sign" in first
    assert "b agrees within 5.0 % with the same sign" in second


def test_a_difference_of_the_other_sign_is_named():
    line = report.slope_lines(checks([(0.98, 0.0), (0.97, 0.0), (0.9, -0.09), (0.65, 0.43)]))[0]
    assert "a sign that differs at some level" in line
