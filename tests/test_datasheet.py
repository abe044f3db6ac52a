import csv
import hashlib
import json
import re
import types
from pathlib import Path

import pytest

from citsam import cli, corners, datasheet, datasheet_writer

ROOT = Path(__file__).resolve().parents[1]
SPEC = corners.load(ROOT / "signoff" / "ltsa.limits.toml")
NAMES = list(SPEC.row("decision_time").corners)
FIT = """Sensitivity fit
===============

This report was written by ``citsam fit --report doc/fit.rst`` at commit 1234567. Do not edit it. Run the command again.

======= ========= ===== ====== ====== ===== ===== ==============
Corner  Vpc (VDD) a     b      c (mV) cc_n  cc_p  rms error (mV)
======= ========= ===== ====== ====== ===== ===== ==============
tt      0.7       0.699 0.431  -0.73  0.702 0.677 1.08
tt      1         0.981 -0.001 -1.06  0.995 0.011 0.82
ss_hot  1         0.937 -0.003 -0.99  0.995 0.009 0.77
======= ========= ===== ====== ====== ===== ===== ==============
"""


def confirm_text(names=NAMES, figure="26.11"):
    rows = "\n".join(f"{name:<7} 400     -0.94     7.90       8.39             {figure}       0.0621      25.49"
                     for name in names)
    rule = "======= ======= ========= ========== ================ =========== =========== ==============="
    return ("Confirming Monte Carlo\n======================\n\nThis report was written by ``citsam confirm --report "
            "doc/confirm.rst`` at commit 7654321. Do not edit it. Run the command again.\n\n" + rule +
            "\nCorner  Samples Mean (mV) Sigma (mV) Upper sigma (mV) Figure (mV) Probability Offset row (mV)\n" +
            rule + "\n" + rows + "\n" + rule + "\n")


CLOCK_LOW = """Least CLK-low time
==================

This report was written by ``citsam clock-low --report doc/clock_low.rst`` at commit 2468ace. Do not edit it. Run the command again.

The least CLK-low time of the block is 850 ps, at ss_cold. The sign-off runs the read bench with 9000 ps.
"""


def value_lines():
    """Two values of every row at every corner it names, and three of each read row as the read bench's three
    measured cycles, the first corner's the worst of each row."""
    lines = []
    base = {"offset": -20.0, "decision_time": 300.0, "energy": 150.0, "kickback": 20.0, "area": 79.0,
            "sigma_model": -2.0, "sigma_ratio": -1.5, "offset_pc07": -28.0, "leakage": 2.0}
    for row in SPEC.rows.values():
        if row.name == "area":
            lines.append(("area", "the bounding box of ltsa", base["area"]))
            continue
        for index, name in enumerate(row.corners):
            step = 0.9 ** index
            where = f"{name} cbl=50f cload=20f dvin=0.05 pc=1.0" if row.name in ("decision_time", "energy") \
                else f"{name} pc=1.0"
            scales = (0.98, 1, 0.99) if row.name in ("decision_time", "energy", "kickback") else (1, 0.99)
            for scale in scales:
                lines.append((row.name, where, base[row.name] * step * scale))
    return lines


def make_run(folder, lines=None, figures=None, inputs=None):
    lines = value_lines() if lines is None else lines
    (folder / "spec").mkdir(parents=True)
    with open(folder / "spec" / "values.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(("row", "where", "value", "unit", "netlist"))
        for row, where, value in lines:
            writer.writerow((row, where, repr(value) if isinstance(value, float) else value, "", "layout"))
    if figures is None:
        values = datasheet.read_values(folder)
        figures = {f"spec.{row.name}": datasheet.worst_value(row, values[row.name]).value.value
                   for row in SPEC.rows.values()}
    bench = ROOT / "benches" / "read.sp"
    if inputs is None:
        inputs = {"benches/read.sp": hashlib.sha256(bench.read_bytes()).hexdigest()}
    (folder / "report.json").write_text(json.dumps({"figures": figures, "inputs": inputs}))
    tdec = [value for row, where, value in lines if row == "decision_time" and where.startswith("tt ")]
    read = folder / "spec" / "read" / "tt_cbl_50f_cload_20f_dvin_0.05_pc_1.0"
    read.mkdir(parents=True)
    read_log = "".join(f"tdec_ps = {value!r}\n" for value in tdec)
    (read / "run.log").write_text(read_log)
    return folder


def arguments(tmp_path, run, **changes):
    (tmp_path / "fit.rst").write_text(FIT)
    (tmp_path / "confirm.rst").write_text(confirm_text())
    (tmp_path / "clock_low.rst").write_text(CLOCK_LOW)
    model = re.sub(r"TDEC_PS = [0-9.]+", "TDEC_PS = 300.0", (ROOT / "verilog" / "ltsa.v").read_text())
    model = re.sub(r"TLOW_MIN_PS = [0-9.]+", "TLOW_MIN_PS = 850.0", model)
    (tmp_path / "ltsa.v").write_text(model)
    values = dict(run=run, out=tmp_path / "sheet" / "datasheet.rst", fit=tmp_path / "fit.rst",
                  confirm=tmp_path / "confirm.rst", clock_low=tmp_path / "clock_low.rst",
                  limits=ROOT / "signoff" / "ltsa.limits.toml",
                  sizing=ROOT / "sizing" / "ltsa.toml", pending=ROOT / "signoff" / "pending",
                  bench=ROOT / "benches" / "read.sp", model=tmp_path / "ltsa.v")
    values.update(changes)
    return types.SimpleNamespace(**values)


@pytest.fixture
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def test_a_whole_datasheet_from_a_run(tmp_path, at_root):
    run = make_run(tmp_path / "run")
    worst = datasheet.generate(arguments(tmp_path, run))
    text = (tmp_path / "sheet" / "datasheet.rst").read_text()
    assert text.startswith("Latch-type sense amplifier ltsa\n")
    assert "This datasheet was generated by ``citsam" in text
    assert "The worst decision time, 300.0 ps at tt," in text
    assert re.search(r"\nLeast CLK low, measured +850 ps at ss_cold\n", text)
    assert re.search(r"\nCLK low in the sign-off's read bench +9 ns\n", text)
    assert re.search(r"\nLoad on each output +20 fF, equal on outp and outn\. Any difference", text)
    assert "decision with 50 mV beyond the trip point. The block decides later for a smaller input" in text
    assert "by ``citsam clock-low --report doc/clock_low.rst`` at commit 2468ace" in text
    assert (tmp_path / "sheet" / "datasheet.png").stat().st_size > 0
    by_name = {entry.row.name: entry for entry in worst}
    assert by_name["energy"].value.value == 150.0 and not by_name["energy"].met
    assert datasheet_writer.status_text(by_name["energy"]) == "open, out of reach"
    for row in SPEC.rows:
        assert f"\n{row} " in text
    for key in ("ltsa:spec:energy", "citsam:ses"):
        assert f"``{key}``" in text


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_of_a_maximum_in_either_order(order):
    values = [datasheet.Value("decision_time", "ss_hot", 381.1), datasheet.Value("decision_time", "tt", 278.4)]
    worst = datasheet.worst_value(SPEC.row("decision_time"), values[::order])
    assert (worst.value.corner, worst.met) == ("ss_hot", True)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_of_a_range_in_either_order(order):
    values = [datasheet.Value("offset", "ff_cold", -26.4), datasheet.Value("offset", "tt", 25.5)]
    worst = datasheet.worst_value(SPEC.row("offset"), values[::order])
    assert worst.value.value == -26.4


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_of_a_minimum_in_either_order(order):
    row = corners.Row("speed", "x.y", 10.0, None, None, ("tt", "ss"))
    values = [datasheet.Value("speed", "tt", 12.0), datasheet.Value("speed", "ss", 10.5)]
    worst = datasheet.worst_value(row, values[::order])
    assert (worst.value.corner, worst.met) == ("ss", True)
    worst = datasheet.worst_value(row, [datasheet.Value("speed", "ss", 9.99), *values][::order])
    assert (worst.value.value, worst.met) == (9.99, False)


def test_a_value_just_past_its_limit_is_missed():
    row = SPEC.row("decision_time")
    assert not datasheet.worst_value(row, [datasheet.Value("decision_time", "ss_hot", 400.001)]).met
    assert datasheet.worst_value(row, [datasheet.Value("decision_time", "ss_hot", 400.0)]).met


def test_a_missing_report_fails(tmp_path, at_root):
    run = make_run(tmp_path / "run")
    (run / "report.json").unlink()
    with pytest.raises(datasheet.DatasheetError, match="no report"):
        datasheet.generate(arguments(tmp_path, run))


def test_a_row_missing_from_the_report_fails(tmp_path, at_root):
    run = make_run(tmp_path / "run")
    report = json.loads((run / "report.json").read_text())
    del report["figures"]["spec.kickback"]
    (run / "report.json").write_text(json.dumps(report))
    with pytest.raises(datasheet.DatasheetError, match="no figure spec.kickback"):
        datasheet.generate(arguments(tmp_path, run))


def test_a_row_missing_from_the_spec_table_fails(tmp_path, at_root):
    run = make_run(tmp_path / "run")
    lines = [line for line in (run / "spec" / "values.csv").read_text().splitlines()
             if not line.startswith("leakage,")]
    (run / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="no value of row leakage"):
        datasheet.generate(arguments(tmp_path, run))


def test_an_unparsed_value_fails(tmp_path, at_root):
    lines = value_lines()
    lines[3] = (lines[3][0], lines[3][1], "n/a")
    run = make_run(tmp_path / "run", lines, figures={})
    with pytest.raises(datasheet.DatasheetError, match="cannot read the value 'n/a'"):
        datasheet.generate(arguments(tmp_path, run))


def test_a_report_figure_unlike_the_spec_table_fails(tmp_path, at_root):
    run = make_run(tmp_path / "run")
    report = json.loads((run / "report.json").read_text())
    report["figures"]["spec.energy"] = 0.0
    (run / "report.json").write_text(json.dumps(report))
    with pytest.raises(datasheet.DatasheetError, match="is not the figure 0 of report.json"):
        datasheet.generate(arguments(tmp_path, run))


@pytest.mark.parametrize("name, what", [("fit", "no fit report"), ("confirm", "no confirming report")])
def test_a_missing_report_of_the_fit_or_the_confirming_run_fails(tmp_path, at_root, name, what):
    run = make_run(tmp_path / "run")
    with pytest.raises(datasheet.DatasheetError, match=what):
        datasheet.generate(arguments(tmp_path, run, **{name: tmp_path / "missing.rst"}))


def test_a_confirming_report_without_a_corner_fails(tmp_path, at_root):
    run = make_run(tmp_path / "run")
    args = arguments(tmp_path, run)
    args.confirm.write_text(confirm_text(NAMES[:-1]))
    with pytest.raises(datasheet.DatasheetError, match=f"no row at {NAMES[-1]}"):
        datasheet.generate(args)


def test_a_garbled_confirming_figure_fails(tmp_path, at_root):
    run = make_run(tmp_path / "run")
    args = arguments(tmp_path, run)
    args.confirm.write_text(confirm_text(figure="26.1x"))
    with pytest.raises(datasheet.DatasheetError, match="cannot read Figure"):
        datasheet.generate(args)


def test_a_fit_report_without_tt_fails(tmp_path):
    path = tmp_path / "fit.rst"
    path.write_text(FIT.replace("\ntt ", "\nff "))
    with pytest.raises(datasheet.DatasheetError, match="no row at tt"):
        datasheet.fit_rows(path)


def test_a_fit_report_that_names_no_command_fails(tmp_path):
    path = tmp_path / "fit.rst"
    path.write_text(FIT.replace("This report was written by", "Written by"))
    with pytest.raises(datasheet.DatasheetError, match="does not name the command"):
        datasheet.fit_rows(path)


def test_a_stale_run_fails(tmp_path, at_root):
    run = make_run(tmp_path / "run", inputs={"benches/read.sp": "0" * 64})
    with pytest.raises(datasheet.DatasheetError, match="not a run of these files: benches/read.sp"):
        datasheet.generate(arguments(tmp_path, run))


def test_a_decision_time_unlike_the_bench_log_fails(tmp_path, at_root):
    run = make_run(tmp_path / "run")
    log = next((run / "spec" / "read").glob("tt_*")) / "run.log"
    log.write_text("tdec_ps = 294.0\ntdec_ps = 299.0\ntdec_ps = 297.0\n")
    with pytest.raises(datasheet.DatasheetError, match="is not the read bench's 299 ps"):
        datasheet.generate(arguments(tmp_path, run))


def test_a_bench_log_of_two_measured_cycles_fails(tmp_path, at_root):
    run = make_run(tmp_path / "run")
    log = next((run / "spec" / "read").glob("tt_*")) / "run.log"
    log.write_text("tdec_ps = 300.0\ntdec_ps = 297.0\n")
    with pytest.raises(datasheet.DatasheetError, match="printed no 3 decision times"):
        datasheet.generate(arguments(tmp_path, run))


def test_a_model_whose_decision_time_is_not_the_worst_fails(tmp_path, at_root):
    run = make_run(tmp_path / "run")
    args = arguments(tmp_path, run)
    args.model.write_text(args.model.read_text().replace("TDEC_PS = 300.0", "TDEC_PS = 381.1"))
    with pytest.raises(datasheet.DatasheetError, match="TDEC_PS is 381.1 where the worst decision time is 300.0"):
        datasheet.generate(args)


def test_an_open_item_without_a_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open items\nltsa:spec:energy   168.6 fJ\ncitsam:ses\n")
    with pytest.raises(datasheet.DatasheetError, match="'citsam:ses' gives no reason"):
        datasheet.pending_rows(path)


def test_the_command_prints_the_failure(tmp_path, at_root, capsys):
    assert cli.main(["datasheet", str(tmp_path / "no_run"), "--out", str(tmp_path / "sheet.rst")]) == 1
    assert "datasheet: FAIL:" in capsys.readouterr().out
    assert not (tmp_path / "sheet.rst").exists()


def test_a_clock_low_report_without_its_figure_fails(tmp_path, at_root):
    run = make_run(tmp_path / "run")
    values = arguments(tmp_path, run)
    (tmp_path / "clock_low.rst").write_text(CLOCK_LOW.replace("The least CLK-low time of the block is", "It is"))
    with pytest.raises(datasheet.DatasheetError, match="gives no least CLK-low time of the block"):
        datasheet.generate(values)


def test_a_model_whose_least_clock_low_time_differs_fails(tmp_path, at_root):
    run = make_run(tmp_path / "run")
    values = arguments(tmp_path, run)
    model = (tmp_path / "ltsa.v").read_text().replace("TLOW_MIN_PS = 850.0", "TLOW_MIN_PS = 800.0")
    (tmp_path / "ltsa.v").write_text(model)
    with pytest.raises(datasheet.DatasheetError, match="TLOW_MIN_PS is 800 where the least CLK-low time is 850 ps"):
        datasheet.generate(values)
