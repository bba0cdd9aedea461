import os
import re
import subprocess
import sys
from pathlib import Path


ROOT = Path(__file__).parent.parent
FIGURE = re.compile(r"^[a-z0-9_]+ = -?\d+\.\d+$")


def run_module(bench, **environment):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(environment)
    return subprocess.run([sys.executable, "-m", "lumen.post", bench], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def test_run_folder_from_environment(ngspice_case):
    result = run_module("lna", SIGNOFF_DIR=str(ngspice_case("lna")), SIGNOFF_TEMP="16.85", SIGNOFF_VDD="1.8",
                        SIGNOFF_CORNER="tt")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [
        "s11_max_db", "s11_wide_max_db", "mu_min", "mu_min_ghz", "s21_db", "nf_db"]
    assert all(FIGURE.match(line) for line in lines), lines


def test_missing_run_folder_variable_fails():
    result = run_module("rx")
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert result.stdout == ""


def test_missing_temperature_fails(post, ngspice_case):
    result = post("lna", "--dir", ngspice_case("lna"))
    assert result.code != 0
    assert "SIGNOFF_TEMP" in result.err


def test_garbled_temperature_fails(post, monkeypatch, ngspice_case):
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    result = post("lna", "--dir", ngspice_case("lna"))
    assert result.code != 0
    assert "'hot' is not a number" in result.err


def test_missing_run_folder_fails(post, tmp_path):
    result = post("offset", "--dir", tmp_path / "absent")
    assert result.code != 0
    assert "absent: run folder not found" in result.err


def test_unknown_bench_fails(ngspice_case):
    result = run_module("nokit", SIGNOFF_DIR=str(ngspice_case("lna")))
    assert result.returncode != 0
    assert "invalid choice" in result.stderr


def test_infinite_figure_fails(tmp_path, write_wrdata, post):
    from test_lna import lna_files
    lna_files(tmp_path, write_wrdata, s21=0.0)
    result = post("lna", "--dir", tmp_path, "--temp", 27)
    assert result.code != 0
    assert "s21_db is -inf" in result.err
    assert result.out == ""
