import math

import numpy as np
import pytest

from lumen.rf import BOLTZMANN

F_IF = 1e9
RF_VS = 0.01
KT0R = 4 * BOLTZMANN * 290 * 50


def rx_nf_files(folder, write_wrdata, gain_db=20.0, s22=0.5, conversion=5.0, f_mix=11.0, split=0.5, residue=0.0):
    """An LNA with F = 2, a mixer with DSB factor F_MIX, onoise_a^2 and onoise_b^2 in the ratio SPLIT : 2 - SPLIT."""
    v_n = math.sqrt(2 * KT0R)
    write_wrdata(folder / "rx_nf_lna.dat", "frequency", [81e9, 82e9, 83e9],
                 [("inoise_spectrum", [3 * v_n, v_n, 3 * v_n])])

    frequency = np.array([80e9, 82e9, 84e9])
    s21 = np.array([1.0, 10 ** (gain_db / 20) * math.sqrt(abs(1 - s22 ** 2)), 1.0]) * np.exp(1j * 2.0)
    write_wrdata(folder / "rx_nf_gain.dat", "frequency", frequency,
                 [("S_1_1", 0.1 * np.ones(3, dtype=complex)), ("S_2_1", s21),
                  ("S_1_2", 0.01 * np.ones(3, dtype=complex)), ("S_2_2", s22 * np.exp(1j * np.ones(3)))])

    added = (f_mix - 1) * 2 * conversion ** 2 * KT0R
    write_wrdata(folder / "rx_nf_mix.dat", "frequency", [0.5e9, 1e9, 2e9],
                 [("onoise_a", [1e-6, math.sqrt(split * added), 1e-6]),
                  ("onoise_b", [1e-6, math.sqrt((2 - split) * added), 1e-6])])

    # the LO-only run has its own time points and the slow differential step that both runs share
    time = np.linspace(0, 1.5e-9, 6001)
    lo_time = np.linspace(0, 1.5e-9, 4801)
    tone = conversion * RF_VS / 2 * np.sin(2 * np.pi * F_IF * time)
    step, lo_step = (residue * np.exp(-t / 5e-9) for t in (time, lo_time))
    write_wrdata(folder / "rx_nf_tran.dat", "time", time,
                 [("v(outp)", 1.0 + tone + step), ("v(outn)", 1.0 - tone), ("i(vdd)", np.full(time.size, -0.01))])
    write_wrdata(folder / "rx_nf_tran_lo.dat", "time", lo_time, [("v(outp)", 1.0 + lo_step), ("v(outn)", np.ones(lo_time.size))])
    write_wrdata(folder / "rx_nf_par.dat", "rf_vs", [RF_VS],
                 [("rf_vs", [RF_VS]), ("f_if", [F_IF]), ("t_start", [0.5e-9]), ("t_stop", [1.5e-9]),
                  ("vcc", [1.8])])


@pytest.mark.parametrize("split", [0.5, 1.5])
def test_friis_estimate(tmp_path, write_wrdata, post, split):
    # F_lna = 2 at 290 K, G_a = 100, F_mix = 11, so F = 2 + 10 / 100 = 2.1.
    rx_nf_files(tmp_path, write_wrdata, split=split)
    result = post("rx_nf", "--dir", tmp_path, "--temp", 16.85)
    assert result.code == 0, result.err
    assert result.figures["nf_lna_db"] == pytest.approx(10 * math.log10(2), abs=1e-5)
    assert result.figures["ga_lna_db"] == pytest.approx(20.0, abs=1e-5)
    assert result.figures["cg_mix_db"] == pytest.approx(10 * math.log10(2 * 25), abs=1e-3)
    assert result.figures["nf_mix_dsb_db"] == pytest.approx(10 * math.log10(11), abs=1e-3)
    assert result.figures["nf_dsb_db"] == pytest.approx(10 * math.log10(2.1), abs=1e-4)


def test_mixer_noise_without_if_point_fails(tmp_path, write_wrdata, post):
    rx_nf_files(tmp_path, write_wrdata)
    write_wrdata(tmp_path / "rx_nf_mix.dat", "frequency", [0.5e9, 2e9],
                 [("onoise_a", [1e-8, 1e-8]), ("onoise_b", [1e-8, 1e-8])])
    result = post("rx_nf", "--dir", tmp_path, "--temp", 27)
    assert result.code != 0
    assert "rx_nf_mix.dat" in result.err and "1 GHz" in result.err


def test_output_reflection_above_one_fails(tmp_path, write_wrdata, post):
    rx_nf_files(tmp_path, write_wrdata, s22=1.2)
    result = post("rx_nf", "--dir", tmp_path, "--temp", 27)
    assert result.code != 0
    assert "S22" in result.err


def test_lo_step_is_subtracted(tmp_path, write_wrdata, post):
    # A 20 mV differential step decaying over 5 ns leaks a few per cent of this IF tone into its bin.
    rx_nf_files(tmp_path, write_wrdata, residue=0.02)
    result = post("rx_nf", "--dir", tmp_path, "--temp", 16.85)
    assert result.code == 0, result.err
    assert result.figures["cg_mix_db"] == pytest.approx(10 * math.log10(2 * 25), abs=1e-3)


@pytest.mark.parametrize("name", ["rx_nf_mix.dat", "rx_nf_tran_lo.dat"])
def test_missing_file_fails(tmp_path, write_wrdata, post, name):
    rx_nf_files(tmp_path, write_wrdata)
    (tmp_path / name).unlink()
    result = post("rx_nf", "--dir", tmp_path, "--temp", 27)
    assert result.code != 0
    assert name in result.err and "not found" in result.err
    assert result.out == ""
