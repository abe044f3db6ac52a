import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = Path(__file__).resolve().parent / "fixtures"
CASES = Path(__file__).resolve().parent / "cases"


def bench_fit(tmp_path, options=(), **changes):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update({
        "SIGNOFF_HEADER": str(FIXTURES / "signoff_header_ss_hot_pc07.spice"),
        "SIGNOFF_NETLIST": str(CASES / "ltsa_fingers.spice"),
        "SIGNOFF_SEED": "1",
        "SIGNOFF_PC": "0.7",
        "SIGNOFF_DIR": str(tmp_path),
        "SIGNOFF_VDD": "1.2",
    })
    for key, value in changes.items():
        if value is None:
            environment.pop(key)
        else:
            environment[key] = value
    return subprocess.run([sys.executable, "-m", "citsam", "bench-fit", "--cache", str(tmp_path / "cache"), *options],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def test_bench_fit_outside_signoff_fails(tmp_path):
    result = bench_fit(tmp_path, SIGNOFF_HEADER=None, SIGNOFF_SEED=None)
    assert result.returncode == 1
    assert "SIGNOFF_HEADER, SIGNOFF_SEED not set" in result.stderr


def test_a_level_outside_the_fit_fails(tmp_path):
    result = bench_fit(tmp_path, SIGNOFF_PC="0.75")
    assert result.returncode == 1
    assert "Vpc = 0.75 VDD is not a level of the fit" in result.stderr


def test_a_garbled_seed_fails(tmp_path):
    result = bench_fit(tmp_path, SIGNOFF_SEED="one")
    assert result.returncode == 1
    assert "cannot read a SIGNOFF variable" in result.stderr


def test_a_netlist_without_n1_fails_the_bench(tmp_path):
    result = bench_fit(tmp_path, SIGNOFF_NETLIST=str(CASES / "ltsa_no_n1.spice"))
    assert result.returncode == 1
    assert "bench-fit: FAIL: ltsa: no device of N1" in result.stderr
    assert "=" not in result.stdout


def test_the_variant_bench_fits_a_term_for_every_pair(tmp_path):
    options = ("--cell", "clsa", "--training", "12", "--fresh", "8", "--copies", "4", "--workers", "2")
    result = bench_fit(tmp_path, options, SIGNOFF_NETLIST=str(CASES / "clsa_schematic.spice"), SIGNOFF_PC="1.0")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines()[1:])
    assert list(figures) == ["sigma_err_pct", "sigma_ratio_err_pct", "a", "b", "d", "c_mv", "cc_n", "cc_p", "cc_i",
                             "rms_error_mv", "sigma_mc_mv"]
    assert 0.9 < float(figures["a"]) < 1.9 and 0.6 < float(figures["d"]) < 1.2
    assert abs(float(figures["sigma_err_pct"])) < 10
