import json
from pathlib import Path

import pytest

from citsam import agreement, cli, search_space, sizing

ROOT = Path(__file__).resolve().parents[1]
PARAMETERS = search_space.parameters_of(sizing.load(ROOT / "tests" / "cases" / "sizing_starting.toml"))
RECORD = {"ss_hot": {"tdec_ps": 487.4656, "energy_fj": 139.2072}, "ff_hot": {"tdec_ps": 389.3, "energy_fj": 149.0101}}
WHERE = "cbl=50f cload=20f dvin=0.05 pc=1.0"


def sizing_file(folder, area=73.014, read=RECORD):
    path = folder / "ltsa.toml"
    record = {"study": "s", "seed": 1, "trial": 0, "area_um2": area, "read": read}
    path.write_text(search_space.sizing_text(search_space.candidate(PARAMETERS), "test", record))
    return path


def run_folder(folder, values=None, area=73.014, extra=""):
    run = folder / "run"
    (run / "spec").mkdir(parents=True)
    values = values or {("decision_time", "ss_hot"): (483.0, 487.4656), ("energy", "ss_hot"): (138.96, 139.2072),
                        ("decision_time", "ff_hot"): (386.38, 389.3), ("energy", "ff_hot"): (148.69, 149.0101)}
    lines = ["row,where,value,unit,netlist", "offset,tt pc=1.0,-22.7,mV,layout"]
    for (row, corner), pair in values.items():
        lines += [f"{row},{corner} {WHERE},{value},x,layout" for value in pair]
    (run / "spec" / "values.csv").write_text("\n".join(lines) + "\n" + extra)
    (run / "report.json").write_text(json.dumps({"figures": {"ltsa.area_um2": area}}))
    return run


def test_equal_figures_agree(tmp_path):
    lines = agreement.check(sizing_file(tmp_path), run_folder(tmp_path))
    assert any(line.startswith("energy at ff_hot") and "+0.000 %" in line for line in lines)


@pytest.mark.parametrize("factor", [1.0101, 0.9899])
def test_a_figure_just_past_one_percent_fails_in_either_sense(tmp_path, factor):
    read = {corner: dict(figures) for corner, figures in RECORD.items()}
    read["ss_hot"]["energy_fj"] = RECORD["ss_hot"]["energy_fj"] * factor
    with pytest.raises(agreement.AgreementError, match="energy at ss_hot"):
        agreement.check(sizing_file(tmp_path, read=read), run_folder(tmp_path))


def test_a_figure_just_inside_one_percent_agrees(tmp_path):
    read = {corner: dict(figures) for corner, figures in RECORD.items()}
    read["ff_hot"]["tdec_ps"] = RECORD["ff_hot"]["tdec_ps"] * 1.0099
    agreement.check(sizing_file(tmp_path, read=read), run_folder(tmp_path))


def test_the_worse_cycle_is_compared_in_either_order(tmp_path):
    values = {("decision_time", "ss_hot"): (487.4656, 400.0), ("energy", "ss_hot"): (100.0, 139.2072),
              ("decision_time", "ff_hot"): (389.3, 389.3), ("energy", "ff_hot"): (149.0101, 148.0)}
    agreement.check(sizing_file(tmp_path), run_folder(tmp_path, values))


def test_an_unequal_area_fails(tmp_path):
    with pytest.raises(agreement.AgreementError, match="area"):
        agreement.check(sizing_file(tmp_path, area=73.014), run_folder(tmp_path, area=73.05))


def test_a_corner_missing_from_the_run_fails(tmp_path):
    values = {("decision_time", "ss_hot"): (487.4656,), ("energy", "ss_hot"): (139.2072,)}
    with pytest.raises(agreement.AgreementError, match="no value at ff_hot"):
        agreement.check(sizing_file(tmp_path), run_folder(tmp_path, values))


def test_a_garbled_value_fails(tmp_path):
    with pytest.raises(agreement.AgreementError, match="cannot read the value"):
        agreement.check(sizing_file(tmp_path), run_folder(tmp_path, extra=f"energy,ss_hot {WHERE},fast,fJ,layout\n"))


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(agreement.AgreementError, match="run signoff first"):
        agreement.check(sizing_file(tmp_path), tmp_path / "nowhere")


def test_a_sizing_without_a_record_fails(tmp_path, capsys):
    status = cli.main(["check-search", str(ROOT / "tests" / "cases" / "sizing_pelgrom_only.toml"),
                       str(run_folder(tmp_path))])
    assert status == 1
    assert "no [search] record" in capsys.readouterr().out
