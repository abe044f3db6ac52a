import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = "xschem/ltsa_sch.py"
PORT_ORDER = ["bl", "blb", "outp", "outn", "clk", "en", "vdd", "vss"]


def type_schematic(sizing, out):
    return subprocess.run([sys.executable, SCRIPT, str(sizing), str(out)],
                          cwd=ROOT, capture_output=True, text=True)


def test_committed_schematic_is_typed_from_the_sizing_file(tmp_path):
    out = tmp_path / "ltsa.sch"
    result = type_schematic("sizing/ltsa.toml", out)
    assert result.returncode == 0, result.stderr
    assert (ROOT / "xschem/ltsa.sch").read_text() == out.read_text(), (
        "xschem/ltsa.sch is stale: run python3 xschem/ltsa_sch.py sizing/ltsa.toml xschem/ltsa.sch")


def test_script_refuses_a_bad_sizing_file(tmp_path):
    text = (ROOT / "sizing/ltsa.toml").read_text()
    bad_text, count = re.subn(r"(\[P1\][^\[]*?\nl = )[0-9.]+", r"\g<1>0.3", text)
    assert count == 1
    bad, out = tmp_path / "bad.toml", tmp_path / "ltsa.sch"
    bad.write_text(bad_text)
    result = type_schematic(bad, out)
    assert result.returncode != 0
    assert "P1 l = 0.3 um is shorter than 0.35 um" in result.stderr
    assert "Traceback" not in result.stderr
    assert not out.exists()


def test_symbol_pins_are_in_the_port_order():
    pins = re.findall(r"^B 5 .*\{name=(\w+) ", (ROOT / "xschem/ltsa.sym").read_text(), re.M)
    assert pins == PORT_ORDER


def test_script_keeps_the_kit_symbol_template():
    kit = Path(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/xschem/sky130_fd_pr")
    assert kit.is_dir(), f"{kit} is missing: PDK_ROOT must name the folder that holds sky130A"
    sys.path.insert(0, str(ROOT / "xschem"))
    try:
        import ltsa_sch
    finally:
        sys.path.pop(0)
    own = {"name", "W", "L", "nf", "model"}  # what the script sets from the sizing file
    for model in ("nfet_01v8_lvt", "pfet_01v8_lvt"):
        text = (kit / f"{model}.sym").read_text().replace("\\\\", "\\")  # the file's own escape
        template = re.search(r'template="((?:[^"\\]|\\.)*)"', text).group(1)
        lines = template.replace('\\"', '"').splitlines()
        ours = ltsa_sch.TEMPLATE.splitlines()
        assert [x for x in lines if x.split("=")[0] not in own] == [x for x in ours if x.split("=")[0] not in own]


def test_the_variant_schematic_is_typed_from_its_sizing_file(tmp_path):
    out = tmp_path / "clsa.sch"
    result = subprocess.run([sys.executable, "xschem/clsa_sch.py", "sizing/clsa.toml", str(out)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert (ROOT / "xschem/clsa.sch").read_text() == out.read_text(), (
        "xschem/clsa.sch is stale: run python3 xschem/clsa_sch.py sizing/clsa.toml xschem/clsa.sch")


def test_the_variant_script_refuses_an_ltsa_sizing_file(tmp_path):
    out = tmp_path / "clsa.sch"
    result = subprocess.run([sys.executable, "xschem/clsa_sch.py", "sizing/ltsa.toml", str(out)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    assert not out.exists()


def test_the_variant_symbol_has_the_pins_of_the_ltsa():
    pins = re.findall(r"^B 5 .*\{name=(\w+) ", (ROOT / "xschem/clsa.sym").read_text(), re.M)
    assert pins == PORT_ORDER
