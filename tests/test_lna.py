import math

import numpy as np
import pytest
import skrf

from lumen.rf import BOLTZMANN, mu

GHZ = 1e9


def lna_files(folder, write_wrdata, s11_db=None, s11=None, s12=0.01, s21=10.0, s22=0.2,
              frequency=None, noise=None):
    frequency = np.arange(1, 200.5, 0.5) * GHZ if frequency is None else frequency
    if s11 is None:
        s11 = np.full(frequency.size, 10 ** (-20 / 20), dtype=complex)
        for f_ghz, level in (s11_db or {}).items():
            s11[np.isclose(frequency, f_ghz * GHZ)] = 10 ** (level / 20) * np.exp(1j * 0.3)
    ones = np.ones(frequency.size, dtype=complex)
    write_wrdata(folder / "lna_sp.dat", "frequency", frequency,
                 [("S_1_1", s11), ("S_2_1", s21 * ones), ("S_1_2", s12 * ones), ("S_2_2", s22 * ones)])
    if noise is None:
        noise = {82: math.sqrt(2 * 4 * BOLTZMANN * 290 * 50)}
    write_wrdata(folder / "lna_noise.dat", "frequency", np.array(list(noise)) * GHZ,
                 [("inoise_spectrum", np.array(list(noise.values())))])


# T-NETWORK FROM NGSPICE

def test_resistor_tee_by_hand(post, ngspice_case):
    # Ra = Rb = 25, Rs = 100 ohm: Zin = 25 + 100 || 75 = 67.857 ohm, S11 = 0.15152.
    # V2 / Vs = 0.24242, so S21 = 0.48485. mu = 0.97704 / (0.18366 + 0.23508) = 2.3333.
    result = post("lna", "--dir", ngspice_case("lna"), "--temp", 16.85)
    assert result.code == 0, result.err
    assert result.figures["s11_max_db"] == pytest.approx(20 * math.log10(0.151515), abs=1e-3)
    assert result.figures["s11_wide_max_db"] == pytest.approx(-16.391, abs=1e-3)
    assert result.figures["s21_db"] == pytest.approx(20 * math.log10(0.484848), abs=1e-3)
    assert result.figures["mu_min"] == pytest.approx(2.3333, abs=1e-3)
    assert result.figures["nf_db"] == pytest.approx(3.0103, abs=1e-3)  # matched divider at 290 K


# WORST S11 OVER THE BAND

@pytest.mark.parametrize("levels, band_worst, wide_worst", [
    ({78: -11, 88: -15, 77.5: -3, 88.5: -4}, -11, -3),
    ({78: -15, 88: -11, 77.5: -4, 88.5: -3}, -11, -3),
    ({75: -9, 92: -14, 74.5: -2, 92.5: -2, 80: -12}, -12, -9),
    ({75: -14, 92: -9, 74.5: -2, 92.5: -2, 80: -12}, -12, -9),
])
def test_s11_worst_in_band(tmp_path, write_wrdata, post, levels, band_worst, wide_worst):
    lna_files(tmp_path, write_wrdata, s11_db=levels)
    result = post("lna", "--dir", tmp_path, "--temp", 16.85)
    assert result.code == 0, result.err
    assert result.figures["s11_max_db"] == pytest.approx(band_worst, abs=1e-6)
    assert result.figures["s11_wide_max_db"] == pytest.approx(wide_worst, abs=1e-6)


def test_band_without_points_fails(tmp_path, write_wrdata, post):
    frequency = np.concatenate([np.arange(1, 70), np.arange(95, 201)]) * GHZ
    lna_files(tmp_path, write_wrdata, frequency=frequency)
    result = post("lna", "--dir", tmp_path, "--temp", 27)
    assert result.code != 0
    assert "lna_sp.dat" in result.err and "78" in result.err
    assert result.out == ""


# MU

def test_mu_by_hand():
    # Unilateral: mu = 1 / |S22|, where the load-side mu' would be 1 / |S11| = 2.
    assert mu(0.5, 0.0, 3.0, 0.2) == pytest.approx(5.0)
    # Bilateral: delta = -0.2, mu = 0.91 / (0.06 + 0.2), where mu' would be 2.
    assert mu(0.3, 0.1, 2.0, 0.0) == pytest.approx(3.5)
    assert mu(0.0, 0.5, 2.0, 0.0) == pytest.approx(1.0)


@pytest.mark.parametrize("low_at", ["first", "last"])
def test_least_mu(tmp_path, write_wrdata, post, low_at):
    frequency = np.concatenate([[0.5 * GHZ], np.arange(1, 201) * GHZ, [200.5 * GHZ]])
    s22 = np.full(frequency.size, 0.2, dtype=complex)
    s22[0] = s22[-1] = 1.6  # outside 1 to 200 GHz, must be ignored
    s22[1 if low_at == "first" else -2] = 1.25
    s11 = np.full(frequency.size, 0.5, dtype=complex)
    ones = np.ones(frequency.size, dtype=complex)
    write_wrdata(tmp_path / "lna_sp.dat", "frequency", frequency,
                 [("S_1_1", s11), ("S_2_1", 3 * ones), ("S_1_2", 0 * ones), ("S_2_2", s22)])
    write_wrdata(tmp_path / "lna_noise.dat", "frequency", np.array([82 * GHZ]), [("inoise_spectrum", [2e-9])])
    result = post("lna", "--dir", tmp_path, "--temp", 27)
    assert result.code == 0, result.err
    assert result.figures["mu_min"] == pytest.approx(1 / 1.25, abs=1e-6)
    assert result.figures["mu_min_ghz"] == pytest.approx(1.0 if low_at == "first" else 200.0, abs=1e-9)


# NOISE FIGURE

def test_nf_uses_simulation_temperature(tmp_path, write_wrdata, post):
    # A noise density of twice the source's own at 300.15 K gives F = 1 + 300.15 / 290.
    temp_k = 300.15
    v_n = math.sqrt(2 * 4 * BOLTZMANN * temp_k * 50)
    lna_files(tmp_path, write_wrdata, noise={81: 10 * v_n, 82: v_n, 83: 10 * v_n})
    result = post("lna", "--dir", tmp_path, "--temp", 27)
    assert result.code == 0, result.err
    assert result.figures["nf_db"] == pytest.approx(10 * math.log10(1 + temp_k / 290), abs=1e-6)
    assert result.figures["s21_db"] == pytest.approx(20.0, abs=1e-6)


def test_noise_without_82ghz_fails(tmp_path, write_wrdata, post):
    lna_files(tmp_path, write_wrdata, noise={81: 1e-9, 83: 1e-9})
    result = post("lna", "--dir", tmp_path, "--temp", 27)
    assert result.code != 0
    assert "lna_noise.dat" in result.err and "82 GHz" in result.err


# BAD INPUT

def test_missing_noise_file_fails(tmp_path, write_wrdata, post):
    lna_files(tmp_path, write_wrdata)
    (tmp_path / "lna_noise.dat").unlink()
    result = post("lna", "--dir", tmp_path, "--temp", 27)
    assert result.code != 0
    assert "lna_noise.dat" in result.err and "not found" in result.err
    assert result.out == ""


def test_missing_column_fails(tmp_path, write_wrdata, post):
    lna_files(tmp_path, write_wrdata)
    text = (tmp_path / "lna_sp.dat").read_text().replace("S_2_2", "S_3_3")
    (tmp_path / "lna_sp.dat").write_text(text)
    result = post("lna", "--dir", tmp_path, "--temp", 27)
    assert result.code != 0
    assert "lna_sp.dat" in result.err and "s_2_2" in result.err


def test_nan_in_sparameters_fails(tmp_path, write_wrdata, post):
    lna_files(tmp_path, write_wrdata)
    lines = (tmp_path / "lna_sp.dat").read_text().splitlines()
    fields = lines[160].split()
    fields[1] = "nan"
    lines[160] = " ".join(fields)
    (tmp_path / "lna_sp.dat").write_text("\n".join(lines) + "\n")
    result = post("lna", "--dir", tmp_path, "--temp", 27)
    assert result.code != 0
    assert "lna_sp.dat" in result.err and "NaN" in result.err
    assert result.out == ""


def test_mu_agrees_with_rollet_test_of_scikit_rf():
    # mu > 1 exactly when K > 1 and |delta| < 1, with K taken from scikit-rf.
    rng = np.random.default_rng(11)
    count = 400
    s = rng.uniform(0, 1.3, (count, 2, 2)) * np.exp(2j * np.pi * rng.uniform(size=(count, 2, 2)))
    network = skrf.Network(frequency=skrf.Frequency(1, count, count, unit="GHz"), s=s)
    delta = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    rollet = (network.stability > 1) & (np.abs(delta) < 1)
    values = mu(s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1])
    clear = np.abs(values - 1) > 1e-9
    assert np.count_nonzero(rollet) > 20
    assert np.array_equal((values > 1)[clear], rollet[clear])
