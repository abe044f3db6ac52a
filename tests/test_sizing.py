import re
import subprocess
import sys
from pathlib import Path

import pytest

from citsam.sizing import DEVICES, SizingError, load

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "sizing" / "ltsa.toml"
CASES = Path(__file__).resolve().parent / "cases"

REFUSED = [
    ("sizing_pmos_l_0.34.toml",
     "P1 l = 0.34 um is shorter than 0.35 um, the least length allowed for pfet_01v8_lvt"),
    ("sizing_p3_finger_w_0.415.toml",
     "P3 finger width 0.415 um is below 0.42 um, where the kit has no pfet_01v8_lvt model"),
    ("sizing_n2_no_l.toml", "N2 lacks the key 'l'"),
    ("sizing_p2_model_pfet_01v8.toml", "P2 model is 'pfet_01v8', and must be 'pfet_01v8_lvt'"),
    ("sizing_n1_model_pfet_01v8_lvt.toml", "N1 model is 'pfet_01v8_lvt', and must be 'nfet_01v8_lvt'"),
    ("sizing_n1_l_0.202.toml", "N1 l = 0.202 um is not on the 5 nm grid"),
    ("sizing_n3_w_true.toml", "N3 w must be a number, not True"),
    ("sizing_p4_l_string.toml", "P4 l must be a number, not '0.35'"),
    ("sizing_unknown_section_n5.toml", "unknown section 'N5'"),
    ("sizing_n1_unknown_key_mult.toml", "N1 has an unknown key 'mult'"),
    ("sizing_empty.toml", "section [N1] is missing"),
]


def variant(tmp_path, case, old, new):
    text = (CASES / case).read_text()
    assert text.count(old) == 1
    path = tmp_path / case.replace(old.split()[-1], new.split()[-1])
    path.write_text(text.replace(old, new))
    return path


def tcl_array(path):
    array = {}
    for line in path.read_text().splitlines():
        if line.startswith("set sizing("):
            _, key, value = line.split(maxsplit=2)
            array[key.removeprefix("sizing(").removesuffix(")")] = value
    return array


def test_committed_sizing_is_accepted():
    sizing = load(SIZING)
    assert tuple(sizing.devices) == DEVICES
    assert sizing.clock_low_ns > 0


@pytest.mark.parametrize("case, message", REFUSED, ids=[case for case, _ in REFUSED])
def test_refused(case, message):
    with pytest.raises(SizingError, match=re.escape(f"{CASES / case}: {message}")):
        load(CASES / case)


def test_pmos_length_at_limit_is_accepted(tmp_path):
    path = variant(tmp_path, "sizing_pmos_l_0.34.toml", "l = 0.34\n", "l = 0.35\n")
    assert load(path)["P1"].l == 0.35


def test_finger_width_at_limit_is_accepted(tmp_path):
    path = variant(tmp_path, "sizing_p3_finger_w_0.415.toml", "w = 0.415\n", "w = 0.42\n")
    assert load(path)["P3"].finger_width == 0.42


def test_garbled_file_is_refused():
    path = CASES / "sizing_garbled.toml"
    with pytest.raises(SizingError, match=rf"{re.escape(str(path))}: cannot parse the sizing file .*line 24"):
        load(path)


def test_missing_file_is_refused(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(SizingError, match=re.escape(f"{path}: cannot read the sizing file")):
        load(path)


# A number in TOML may be inf, and an infinite width or time must be refused like any other
# bad number rather than escape as an OverflowError or reach the benches.
@pytest.mark.parametrize("case, name", [
    ("sizing_n4_w_inf.toml", "N4 w"),
    ("sizing_clock_low_ns_inf.toml", "clock low_ns"),
])
def test_infinite_number_is_refused(case, name):
    with pytest.raises(SizingError, match=f"{name} must be a finite number, not inf"):
        load(CASES / case)


def citsam(*arguments):
    return subprocess.run([sys.executable, "-m", "citsam", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def test_cli_writes_tcl(tmp_path):
    tcl = tmp_path / "ltsa" / "sizing.tcl"
    run = citsam("sizing", SIZING, "--tcl", tcl)
    assert run.returncode == 0, run.stderr
    assert run.stderr == ""

    sizing = load(SIZING)
    array = tcl_array(tcl)
    keys = {f"{name}.{key}" for name in DEVICES for key in ("model", "w", "l", "fingers")}
    assert set(array) == keys | {"clock.low_ns"}
    for name, device in sizing.devices.items():
        assert array[f"{name}.model"] == device.model
        assert float(array[f"{name}.w"]) == device.w
        assert float(array[f"{name}.l"]) == device.l
        assert int(array[f"{name}.fingers"]) == device.fingers
    assert float(array["clock.low_ns"]) == sizing.clock_low_ns


def test_cli_refuses_bad_file(tmp_path):
    tcl = tmp_path / "sizing.tcl"
    case = CASES / "sizing_pmos_l_0.34.toml"
    run = citsam("sizing", case, "--tcl", tcl)
    assert run.returncode != 0
    assert run.stdout == ""
    assert run.stderr.startswith(f"citsam: {case}: P1 l = 0.34 um is shorter than 0.35 um")
    assert not tcl.exists()


CLSA = ROOT / "sizing" / "clsa.toml"


def clsa_variant(tmp_path, old, new):
    text = CLSA.read_text()
    assert text.count(old) == 1
    path = tmp_path / "clsa.toml"
    path.write_text(text.replace(old, new))
    return path


def test_the_variant_sizing_is_read_as_its_cell():
    sizing = load(CLSA)
    assert sizing.cell == "clsa"
    assert tuple(sizing.devices) == ("N1", "N2", "P1", "P2", "P3", "P4", "N3", "N4", "N5", "N6")
    assert sizing.clock_low_ns == 4
    # the input pair at the offset bound of 8.0 mV from the kit's constant of 5.456 mV um
    area = sizing["N3"].w * sizing["N3"].l
    assert 5.456 * (2 / area) ** 0.5 == pytest.approx(8.0, abs=0.01)
    assert load(SIZING).cell == "ltsa"


@pytest.mark.parametrize("old, new, message", [
    ("[N4]\nmodel = \"nfet_01v8_lvt\"\nw = 6.2\nl = 0.15\nfingers = 4",
     "[N4]\nmodel = \"nfet_01v8_lvt\"\nw = 3.1\nl = 0.15\nfingers = 2", "N3 and N4 need equal finger counts"),
    ("[N2]\nmodel = \"nfet_01v8_lvt\"\nw = 4\nl = 0.15\nfingers = 2",
     "[N2]\nmodel = \"nfet_01v8_lvt\"\nw = 4\nl = 0.15\nfingers = 4", "N1 and N2 need equal finger counts"),
    ("[N6]\nmodel = \"nfet_01v8_lvt\"\nw = 8\nl = 0.15\nfingers = 4",
     "[N6]\nmodel = \"nfet_01v8_lvt\"\nw = 6\nl = 0.15\nfingers = 3", "N6 needs an even finger count"),
])
def test_the_variant_refuses_what_its_generator_cannot_draw(tmp_path, old, new, message):
    with pytest.raises(SizingError, match=message):
        load(clsa_variant(tmp_path, old, new))


def test_a_variant_file_without_a_device_names_the_cell_it_was_read_as(tmp_path):
    text = CLSA.read_text()
    start = text.index("[N6]")
    (tmp_path / "clsa.toml").write_text(text[:start] + text[text.index("[clock]"):])
    # a variant file that lacks a device matches no cell, and is read as an LTSA
    with pytest.raises(SizingError, match="unknown section 'N5' for the cell ltsa"):
        load(tmp_path / "clsa.toml")
