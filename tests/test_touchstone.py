import shutil
from pathlib import Path

import numpy as np
import pytest
import skrf

from lumen.touchstone import main

CASES = Path(__file__).parent / "cases" / "touchstone"
GHZ = 1e9


def run(capsys, *argv):
    code = main([str(arg) for arg in argv])
    return code, capsys.readouterr()


# KNOWN TWO-PORTS

def test_pad_between_ports(tmp_path, capsys):
    # 20 fF shunt between two 50 ohm ports: y = j w C 50, S11 = S22 = -y / (2 + y), S21 = S12 = 2 / (2 + y).
    # At 82 GHz y = 0.51522j, so S11 = -0.06223 - 0.24158j and |S21| = 0.96838.
    code, captured = run(capsys, CASES / "pad" / "spec" / "lna", tmp_path)
    assert code == 0, captured.err
    lna = skrf.Network(str(tmp_path / "lna_tt.s2p"))
    frequency = np.array([1, 82, 200]) * GHZ
    y = 1j * 2 * np.pi * frequency * 20e-15 * 50
    assert lna.f == pytest.approx(frequency)
    assert np.allclose(lna.z0, 50)
    assert lna.s[:, 0, 0] == pytest.approx(-y / (2 + y), abs=1e-9)
    assert lna.s[:, 1, 0] == pytest.approx(2 / (2 + y), abs=1e-9)
    assert lna.s[:, 0, 1] == pytest.approx(2 / (2 + y), abs=1e-9)
    assert lna.s[:, 1, 1] == pytest.approx(-y / (2 + y), abs=1e-9)
    assert abs(lna.s[1, 1, 0]) == pytest.approx(0.96838, abs=1e-5)


def test_comments_name_corner_and_netlist(tmp_path, capsys):
    code, captured = run(capsys, CASES / "pad" / "spec" / "lna", tmp_path)
    assert code == 0, captured.err
    comments = [line for line in (tmp_path / "lna_tt.s2p").read_text().splitlines() if line.startswith("!")]
    assert "extracted from its layout" in comments[0]
    assert "tt" in comments[0]
    assert any("20 fF pad" in line and "port 1" in line for line in comments)


def test_unilateral_keeps_port_order(tmp_path, write_wrdata, capsys):
    # S21 and S12 differ by 60 dB, so swapped columns or ports are caught.
    folder = tmp_path / "lna" / "slow_hot"
    folder.mkdir(parents=True)
    frequency = np.array([80, 82, 84]) * GHZ
    ones = np.ones(frequency.size)
    write_wrdata(folder / "lna_sp.dat", "frequency", frequency,
                 [("S_1_1", (0.1 + 0.2j) * ones), ("S_2_1", (5 - 8j) * ones),
                  ("S_1_2", (0.001 + 0.002j) * ones), ("S_2_2", (-0.3 + 0.1j) * ones)])
    code, captured = run(capsys, tmp_path / "lna", tmp_path / "out")
    assert code == 0, captured.err
    lna = skrf.Network(str(tmp_path / "out" / "lna_slow_hot.s2p"))
    assert lna.s[0] == pytest.approx(np.array([[0.1 + 0.2j, 0.001 + 0.002j], [5 - 8j, -0.3 + 0.1j]]))


def test_every_corner_folder_is_written(tmp_path, capsys):
    lna = tmp_path / "lna"
    for corner in ("fast_cold", "tt"):
        shutil.copytree(CASES / "pad" / "spec" / "lna" / "tt", lna / corner)
    code, captured = run(capsys, lna, tmp_path / "out")
    assert code == 0, captured.err
    assert sorted(path.name for path in (tmp_path / "out").iterdir()) == ["lna_fast_cold.s2p", "lna_tt.s2p"]


# BAD INPUT

def test_corner_without_data_fails(tmp_path, capsys):
    lna = tmp_path / "lna"
    shutil.copytree(CASES / "pad" / "spec" / "lna" / "tt", lna / "tt")
    (lna / "slow_cold").mkdir()
    code, captured = run(capsys, lna, tmp_path / "out")
    assert code == 1
    assert "slow_cold/lna_sp.dat: file not found" in captured.err
    assert not (tmp_path / "out" / "lna_tt.s2p").exists()


def test_garbled_data_fails(tmp_path, capsys):
    code, captured = run(capsys, CASES / "garbled" / "spec" / "lna", tmp_path)
    assert code == 1
    assert "not numeric" in captured.err
    assert list(tmp_path.iterdir()) == []


def test_real_columns_fail(tmp_path, write_wrdata, capsys):
    folder = tmp_path / "lna" / "tt"
    folder.mkdir(parents=True)
    frequency = np.array([80, 82]) * GHZ
    write_wrdata(folder / "lna_sp.dat", "frequency", frequency,
                 [(name, np.ones(2)) for name in ("S_1_1", "S_2_1", "S_1_2", "S_2_2")])
    code, captured = run(capsys, tmp_path / "lna", tmp_path / "out")
    assert code == 1
    assert "must be complex" in captured.err


def test_empty_or_missing_run_fails(tmp_path, capsys):
    (tmp_path / "lna").mkdir()
    code, captured = run(capsys, tmp_path / "lna", tmp_path / "out")
    assert code == 1
    assert "no corner folders" in captured.err
    code, captured = run(capsys, tmp_path / "absent", tmp_path / "out")
    assert code == 1
    assert "folder not found" in captured.err
