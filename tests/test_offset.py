import numpy as np
import pytest


def offset_file(folder, write_wrdata, settled_mv, names=("v(xmix.ifp)", "v(xmix.ifn)")):
    """p - n starts at 150 mV and settles at SETTLED_MV before mid-record, on an uneven time grid."""
    time = np.sort(np.concatenate([np.linspace(0, 10e-9, 201),
                                   np.random.default_rng(3).uniform(0, 10e-9, 60)]))
    settled = settled_mv * 1e-3
    difference = settled + (0.150 - settled) * np.exp(-time / 0.3e-9)
    difference += 2e-3 * np.sin(2 * np.pi * 1e9 * time)  # whole cycles over the last 5 ns
    columns = [(names[0], 1.2 + difference / 2), (names[1], 1.2 - difference / 2)]
    columns += [(name, np.zeros(time.size)) for name in names[2:]]
    return write_wrdata(folder / "offset.dat", "time", time, columns)


@pytest.mark.parametrize("settled_mv, ok", [(12.5, 1.0), (-12.5, 1.0), (19.9, 1.0), (-20.5, 0.0), (25.0, 0.0)])
def test_offset_in_last_half(tmp_path, write_wrdata, post, settled_mv, ok):
    offset_file(tmp_path, write_wrdata, settled_mv)
    result = post("offset", "--dir", tmp_path)
    assert result.code == 0, result.err
    assert result.figures["offset_mv"] == pytest.approx(settled_mv, abs=0.02)
    assert result.figures["offset_ok"] == ok


def test_three_columns_fail(tmp_path, write_wrdata, post):
    offset_file(tmp_path, write_wrdata, 5.0, names=("v(p)", "v(n)", "v(extra)"))
    result = post("offset", "--dir", tmp_path)
    assert result.code != 0
    assert "offset.dat" in result.err and "exactly 2" in result.err
    assert result.out == ""


def test_header_only_fails(tmp_path, post):
    (tmp_path / "offset.dat").write_text(" time  v(p)  v(n)\n")
    result = post("offset", "--dir", tmp_path)
    assert result.code != 0
    assert "offset.dat" in result.err and "no data rows" in result.err


def test_headerless_file_fails(tmp_path, post):
    (tmp_path / "offset.dat").write_text(" 0.0 1.0 1.0\n 1e-9 1.0 1.0\n")
    result = post("offset", "--dir", tmp_path)
    assert result.code != 0
    assert "offset.dat" in result.err and "header" in result.err
