import pytest

from lumen import MeasureError
from lumen.data import increasing_scale, read_scalars, read_wrdata


def test_complex_pairs_and_real_columns(tmp_path):
    (tmp_path / "x.dat").write_text(
        " frequency  S_1_1  S_1_1  gain  S_2_1  S_2_1\n"
        " 1e9  0.5 -0.25  3.0  1.0  2.0\n"
        " 2e9  0.1  0.2   4.0 -1.0  0.0\n")
    data = read_wrdata(tmp_path / "x.dat")
    assert data.names() == ["s_1_1", "gain", "s_2_1"]
    assert data.column("S_1_1") == pytest.approx([0.5 - 0.25j, 0.1 + 0.2j])
    assert data.column("gain") == pytest.approx([3.0, 4.0])
    assert data.column("s_2_1")[0] == pytest.approx(1 + 2j)
    assert data.scale == pytest.approx([1e9, 2e9])


def test_scalars_from_new_plot_and_from_transient(ngspice_vce_case, ngspice_case):
    # A new plot makes rf_vs its own scale, so it appears twice. The transient plot repeats every scalar.
    assert read_scalars(ngspice_case("rx") / "rx_par.dat", ["rf_vs", "f_if", "t_stop"]) == {
        "rf_vs": 0.01, "f_if": 1e9, "t_stop": 1.5e-9}
    assert read_scalars(ngspice_vce_case / "rx_full_par.dat", ["t_start", "t_stop"]) == {
        "t_start": 100e-12, "t_stop": 400e-12}


def test_scalar_that_varies_fails(tmp_path):
    (tmp_path / "par.dat").write_text(" time  t_stop\n 0  1e-9\n 1e-12  2e-9\n")
    with pytest.raises(MeasureError, match="par.dat: 't_stop' is not constant"):
        read_scalars(tmp_path / "par.dat", ["t_stop"])


def test_column_repeated_apart_fails(tmp_path):
    (tmp_path / "x.dat").write_text(" time  v(a)  v(b)  v(a)\n 0  1  2  3\n")
    with pytest.raises(MeasureError, match="'v\\(a\\)' appears more than once"):
        read_wrdata(tmp_path / "x.dat")


def test_decreasing_scale_fails(tmp_path):
    (tmp_path / "x.dat").write_text(" time  v(a)\n 0  1\n 2e-12  1\n 1e-12  1\n")
    with pytest.raises(MeasureError, match="x.dat: 'time' is not an increasing scale"):
        increasing_scale(read_wrdata(tmp_path / "x.dat"))


def test_text_in_a_number_fails(tmp_path):
    (tmp_path / "x.dat").write_text(" time  v(a)\n 0  1\n 1e-12  1.0e-3x\n")
    with pytest.raises(MeasureError, match="x.dat: line 3 is not numeric"):
        read_wrdata(tmp_path / "x.dat")


def test_infinity_fails(tmp_path):
    (tmp_path / "x.dat").write_text(" time  v(a)\n 0  1\n 1e-12  inf\n")
    with pytest.raises(MeasureError, match="NaN or infinite"):
        read_wrdata(tmp_path / "x.dat")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="absent.dat: file not found"):
        read_wrdata(tmp_path / "absent.dat")
