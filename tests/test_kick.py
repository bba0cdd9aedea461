import math

import numpy as np
import pytest

T_KICK, T_LAST, T_STOP = 100e-12, 2.5e-9, 4e-9


def ring(time, tau, frequency=80e9, amplitude=0.1):
    """A ring-down starting at T_KICK; tau = inf rings on."""
    after = np.clip(time - T_KICK, 0, None)
    envelope = amplitude * np.exp(-after / tau)
    return np.where(time >= T_KICK, envelope * np.sin(2 * np.pi * frequency * after + 0.5 * math.pi), 0.0)


def kick_files(folder, write_wrdata, taus, t_last=T_LAST):
    time = np.linspace(0, T_STOP, 80001)
    lna = 1.2 + ring(time, taus["lna"])
    half = ring(time, taus["if"], frequency=20e9, amplitude=0.02) / 2
    vcc = 1.79 + ring(time, taus["vcc"], frequency=1.5e9, amplitude=0.01)
    write_wrdata(folder / "kick.dat", "time", time,
                 [("v(xrx.lnaout)", lna), ("v(ifp)", 0.8 + half), ("v(ifn)", 0.8 - half), ("v(vcc)", vcc)])
    write_wrdata(folder / "kick_par.dat", "index", [0.0],
                 [("t_kick", [T_KICK]), ("t_last", [t_last]), ("t_stop", [T_STOP])])


def decay_db(tau):
    return -20 * math.log10(math.e) * (T_LAST - T_KICK) / tau


@pytest.mark.parametrize("worst", ["lna", "if", "vcc"])
def test_worst_signal(tmp_path, write_wrdata, post, worst):
    # Each signal decays with its own time constant; the slowest sets ring_db. Peak-to-peak of a
    # sampled ring-down depends on its phase, by up to 1.5 dB at 1.5 GHz in a 1.5 ns window.
    taus = {name: 0.1e-9 for name in ("lna", "if", "vcc")}
    taus[worst] = 0.6e-9
    kick_files(tmp_path, write_wrdata, taus)
    result = post("kick", "--dir", tmp_path)
    assert result.code == 0, result.err
    assert result.figures[f"ring_{worst}_db"] == pytest.approx(decay_db(0.6e-9), abs=1.5)
    assert result.figures["ring_db"] == result.figures[f"ring_{worst}_db"]
    for name in set(taus) - {worst}:
        assert result.figures[f"ring_{name}_db"] < decay_db(0.6e-9) - 100


def test_sustained_ringing_is_near_zero(tmp_path, write_wrdata, post):
    kick_files(tmp_path, write_wrdata, {"lna": 0.1e-9, "if": 0.1e-9, "vcc": math.inf})
    result = post("kick", "--dir", tmp_path)
    assert result.code == 0, result.err
    assert result.figures["ring_vcc_db"] == pytest.approx(0.0, abs=0.1)
    assert result.figures["ring_db"] == result.figures["ring_vcc_db"]


# BAD INPUT

def test_missing_record_fails(tmp_path, write_wrdata, post):
    kick_files(tmp_path, write_wrdata, {"lna": 0.1e-9, "if": 0.1e-9, "vcc": 0.1e-9})
    (tmp_path / "kick.dat").unlink()
    result = post("kick", "--dir", tmp_path)
    assert result.code != 0 and "kick.dat" in result.err and result.out == ""


def test_last_window_outside_fails(tmp_path, write_wrdata, post):
    kick_files(tmp_path, write_wrdata, {"lna": 0.1e-9, "if": 0.1e-9, "vcc": 0.1e-9}, t_last=4.5e-9)
    result = post("kick", "--dir", tmp_path)
    assert result.code != 0 and "last window" in result.err and result.out == ""


def test_kick_that_moves_nothing_fails(tmp_path, write_wrdata, post):
    kick_files(tmp_path, write_wrdata, {"lna": 0.1e-9, "if": 0.1e-9, "vcc": 0.1e-9})
    text = (tmp_path / "kick.dat").read_text().splitlines()
    # every lna sample replaced by a constant
    rows = [text[0]] + [" ".join([line.split()[0], "1.2"] + line.split()[2:]) for line in text[1:]]
    (tmp_path / "kick.dat").write_text("\n".join(rows) + "\n")
    result = post("kick", "--dir", tmp_path)
    assert result.code != 0 and "moved nothing" in result.err and result.out == ""
