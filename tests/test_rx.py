import math

import numpy as np
import pytest


F_IF = 1e9
RF_VS = 0.01


def uneven_time(stop, seed=7):
    steps = np.random.default_rng(seed).uniform(0.1e-12, 0.5e-12, size=int(stop / 0.1e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def rx_files(folder, write_wrdata, amplitude=0.05, t_start=0.5e-9, t_stop=1.5e-9, record=1.6e-9,
             supply_ma=20.0, vcc=1.8):
    time = uneven_time(record)
    window = (time >= t_start - 10e-12) & (time <= t_stop + 10e-12)
    tone = np.where(window, amplitude, 2 * amplitude) / 2 * np.sin(2 * np.pi * F_IF * time + 0.4)
    common = 0.9 + 0.1 * np.sin(2 * np.pi * 82e9 * time) + 0.05 * np.sin(2 * np.pi * 81e9 * time)
    residue = 0.02 * np.sin(2 * np.pi * 82e9 * time)
    outp = common + tone + residue
    outn = common - tone

    drawn = supply_ma * 1e-3 * (1 + 0.25 * np.sin(2 * np.pi * F_IF * time))
    drawn[~window] = 1.0  # start-up and tail surges outside the window

    write_wrdata(folder / "rx_tran.dat", "time", time,
                 [("v(outp)", outp), ("v(outn)", outn), ("i(vdd)", -drawn)])
    write_wrdata(folder / "rx_par.dat", "rf_vs", [RF_VS],
                 [("rf_vs", [RF_VS]), ("f_if", [F_IF]), ("t_start", [t_start]), ("t_stop", [t_stop]),
                  ("vcc", [vcc])])


def expected_cg(amplitude):
    return 10 * math.log10((amplitude ** 2 / 200) / (RF_VS ** 2 / 400))


# NGSPICE TONE

def test_ngspice_tone(post, ngspice_case):
    # 50 mV differential at 1 GHz from rf_vs = 10 mV, and 1.8 V across 90 ohm.
    result = post("rx", "--dir", ngspice_case("rx"))
    assert result.code == 0, result.err
    assert result.figures["cg_db"] == pytest.approx(10 * math.log10(50), abs=0.01)
    assert result.figures["power_mw"] == pytest.approx(36.0, abs=1e-6)


# CONVERSION GAIN AND POWER

@pytest.mark.parametrize("amplitude", [0.05, 0.002])
def test_tone_with_rf_residue(tmp_path, write_wrdata, post, amplitude):
    rx_files(tmp_path, write_wrdata, amplitude=amplitude)
    result = post("rx", "--dir", tmp_path)
    assert result.code == 0, result.err
    assert result.figures["cg_db"] == pytest.approx(expected_cg(amplitude), abs=0.01)
    assert result.figures["power_mw"] == pytest.approx(36.0, abs=0.01)


def test_power_scales_with_vcc(tmp_path, write_wrdata, post):
    rx_files(tmp_path, write_wrdata, supply_ma=30.0, vcc=1.62)
    result = post("rx", "--dir", tmp_path)
    assert result.code == 0, result.err
    assert result.figures["power_mw"] == pytest.approx(48.6, abs=0.01)


def test_window_of_partial_cycles_fails(tmp_path, write_wrdata, post):
    rx_files(tmp_path, write_wrdata, t_stop=1.45e-9)
    result = post("rx", "--dir", tmp_path)
    assert result.code != 0
    assert "rx_tran.dat" in result.err and "whole" in result.err
    assert result.out == ""


def test_window_beyond_record_fails(tmp_path, write_wrdata, post):
    rx_files(tmp_path, write_wrdata, t_stop=2.5e-9)
    result = post("rx", "--dir", tmp_path)
    assert result.code != 0
    assert "rx_tran.dat" in result.err and "outside the record" in result.err


# BAD INPUT

def test_missing_parameter_fails(tmp_path, write_wrdata, post):
    rx_files(tmp_path, write_wrdata)
    text = (tmp_path / "rx_par.dat").read_text().replace("f_if", "f_lo")
    (tmp_path / "rx_par.dat").write_text(text)
    result = post("rx", "--dir", tmp_path)
    assert result.code != 0
    assert "rx_par.dat" in result.err and "f_if" in result.err


def test_garbled_transient_fails(tmp_path, write_wrdata, post):
    rx_files(tmp_path, write_wrdata)
    lines = (tmp_path / "rx_tran.dat").read_text().splitlines()
    lines[500] = lines[500][:30]
    (tmp_path / "rx_tran.dat").write_text("\n".join(lines) + "\n")
    result = post("rx", "--dir", tmp_path)
    assert result.code != 0
    assert "rx_tran.dat" in result.err and "line 501" in result.err
    assert result.out == ""


def test_empty_transient_fails(tmp_path, write_wrdata, post):
    rx_files(tmp_path, write_wrdata)
    (tmp_path / "rx_tran.dat").write_text("")
    result = post("rx", "--dir", tmp_path)
    assert result.code != 0
    assert "rx_tran.dat" in result.err and "empty" in result.err
