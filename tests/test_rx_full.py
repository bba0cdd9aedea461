import math

import numpy as np
import pytest

from lumen import MeasureError
from lumen.raw import read_raw

TWO_DEVICES = """two devices
.subckt cell c e
xq1 c b e 0 npn13G2
.ends
xa ca ea cell
xb cb 0 cell
"""


# NGSPICE CASE

def test_ngspice_raw_names(ngspice_vce_case):
    vectors = read_raw(ngspice_vce_case / "rx_full.raw")
    assert len(vectors["time"]) == 414
    for node in ("vcc", "out", "xtop.c2", "xtop.e2", "xtop.xlow.mid", "xtop.xlow.e1"):
        assert node in vectors
    assert vectors["vcc"] == pytest.approx(1.8)
    assert vectors["vcc_avg"][0] == pytest.approx(1.8)  # a meas scalar, padded with zeros


def test_ngspice_case(post, ngspice_vce_case):
    # Values printed by the meas lines of the case deck over 100 to 400 ps: the least VCE from the
    # run at 1.8 V, the largest from the run at 1.9 V. The kick before 100 ps takes xtop.xq3 to
    # 1.4186 V, which the window must exclude. The device on net out is the case's only "quad" device.
    result = post("rx_full", "--dir", ngspice_vce_case, "--quad", "out")
    assert result.code == 0, result.err
    assert result.figures["vce_max_v"] == pytest.approx(1.384002, abs=2e-6)
    assert result.figures["vce_min_v"] == pytest.approx(0.2560240, abs=2e-6)
    assert result.figures["quad_vce_min_v"] == pytest.approx(0.2560240, abs=2e-6)
    assert "# vce_max_v at xtop.xq3" in result.out
    assert "# vce_min_v at xtop.xlow.xq2" in result.out
    assert "# quad_vce_min_v at xtop.xlow.xq2" in result.out
    figures = result.figures
    assert figures["compression_db"] == pytest.approx(figures["cg_small_db"] - figures["cg_db"], abs=2e-6)


# LARGEST AND LEAST VCE

RF_VS, RF_VS_SMALL, F_IF = 35.57e-3, 6.325e-3, 1e9


def if_record(path, write_wrdata, amplitude):
    """A differential IF tone of AMPLITUDE over 1 to 2 ns, on an uneven grid, with a common-mode offset."""
    time = np.sort(np.concatenate([np.linspace(0, 2.5e-9, 9001), [1.00001e-9, 1.99999e-9]]))
    tone = amplitude / 2 * np.sin(2 * np.pi * F_IF * time + 0.3)
    write_wrdata(path, "time", time, [("v(outp)", 0.9 + tone), ("v(outn)", 0.9 - tone)])


def expected_cg(amplitude, rf_vs):
    return 10 * math.log10((amplitude ** 2 / 200) / (rf_vs ** 2 / 400))


def synthetic_case(folder, write_wrdata, write_raw, high_device, edge, large=0.4, small=0.1):
    """xa.xq1 and xb.xq1, one with the largest and the other with the least VCE in the window.

    The extreme sits on the first or last time point inside 1 to 2 ns, and larger ones outside.
    IF tones of LARGE at -25 dBm and SMALL at -40 dBm.
    """
    (folder / "run.sp").write_text(TWO_DEVICES)
    write_wrdata(folder / "rx_full_par.dat", "time", [0.0, 1e-9],
                 [("t_start", [1e-9, 1e-9]), ("t_stop", [2e-9, 2e-9]), ("rf_vs", [RF_VS] * 2),
                  ("rf_vs_small", [RF_VS_SMALL] * 2), ("f_if", [F_IF] * 2)])
    if_record(folder / "rx_full_if.dat", write_wrdata, large)
    if_record(folder / "rx_full_small.dat", write_wrdata, small)
    time = np.array([0.0, 0.5, 1.0, 1.3, 1.6, 2.0, 2.5]) * 1e-9
    edge_index = 2 if edge == "first" else 5
    high = np.array([1.9, 1.9, 1.0, 1.0, 1.0, 1.0, 1.9])
    low = np.array([0.1, 0.1, 0.8, 0.8, 0.8, 0.8, 0.1])
    high[edge_index] = 1.45
    low[edge_index] = 0.35
    ca, cb = (high, low) if high_device == "xa" else (low, high)
    for name in ("rx_full.raw", "rx_full_hv.raw"):
        write_raw(folder / name, {"time": time, "v(ca)": ca + 0.2, "v(ea)": np.full(7, 0.2),
                                  "v(cb)": cb, "v(xa.b)": np.full(7, 0.9), "v(xb.b)": np.full(7, 0.8)})


@pytest.mark.parametrize("edge", ["first", "last"])
@pytest.mark.parametrize("high_device", ["xa", "xb"])
def test_vce_extremes(tmp_path, write_wrdata, write_raw, post, high_device, edge):
    synthetic_case(tmp_path, write_wrdata, write_raw, high_device, edge)
    result = post("rx_full", "--dir", tmp_path, "--quad", "ca")
    assert result.code == 0, result.err
    assert result.figures["vce_max_v"] == pytest.approx(1.45, abs=1e-12)
    assert result.figures["vce_min_v"] == pytest.approx(0.35, abs=1e-12)
    low_device = "xb" if high_device == "xa" else "xa"
    assert f"# vce_max_v at {high_device}.xq1" in result.out
    assert f"# vce_min_v at {low_device}.xq1" in result.out


@pytest.mark.parametrize("large, small", [(0.4, 0.1), (0.5, 0.05)])
def test_compression(tmp_path, write_wrdata, write_raw, post, large, small):
    # 0.1 V from 6.325 mV is 5.8 dB of gain at -40 dBm, 0.4 V from 35.57 mV is 3.0 dB at -25 dBm.
    synthetic_case(tmp_path, write_wrdata, write_raw, "xa", "first", large, small)
    result = post("rx_full", "--dir", tmp_path, "--quad", "ca")
    assert result.code == 0, result.err
    cg, cg_small = expected_cg(large, RF_VS), expected_cg(small, RF_VS_SMALL)
    assert result.figures["cg_db"] == pytest.approx(cg, abs=1e-3)
    assert result.figures["cg_small_db"] == pytest.approx(cg_small, abs=1e-3)
    assert result.figures["compression_db"] == pytest.approx(cg_small - cg, abs=1e-3)


def test_quad_is_the_collector_net(tmp_path, write_wrdata, write_raw, post):
    # xa.xq1 (collector ca) has the least VCE, but only xb.xq1 (collector cb) is named as the quad.
    synthetic_case(tmp_path, write_wrdata, write_raw, "xb", "first")
    for quad, device, vce in (("cb", "xb.xq1", 1.0), ("ca", "xa.xq1", 0.35)):
        result = post("rx_full", "--dir", tmp_path, "--quad", quad)
        assert result.code == 0, result.err
        assert result.figures["quad_vce_min_v"] == pytest.approx(vce, abs=1e-12)
        assert f"# quad_vce_min_v at {device}" in result.out


def test_shorted_dummy_is_left_out(tmp_path, write_wrdata, write_raw, post):
    # xd.xq1 has its collector and emitter on gnd, as a drawn dummy does; its VCE of 0 V is no figure.
    synthetic_case(tmp_path, write_wrdata, write_raw, "xa", "first")
    (tmp_path / "run.sp").write_text(TWO_DEVICES + "xd 0 0 cell\n")
    result = post("rx_full", "--dir", tmp_path, "--quad", "ca")
    assert result.code == 0, result.err
    assert result.figures["vce_min_v"] == pytest.approx(0.35, abs=1e-12)
    assert "2 npn13G2 instances checked" in result.out


def test_missing_quad_option_fails(tmp_path, write_wrdata, write_raw, post):
    synthetic_case(tmp_path, write_wrdata, write_raw, "xa", "first")
    result = post("rx_full", "--dir", tmp_path)
    assert result.code != 0 and "--quad" in result.err and result.out == ""


def test_quad_net_absent_fails(tmp_path, write_wrdata, write_raw, post):
    synthetic_case(tmp_path, write_wrdata, write_raw, "xa", "first")
    result = post("rx_full", "--dir", tmp_path, "--quad", "xrx.mixp,xrx.mixn")
    assert result.code != 0 and "xrx.mixp" in result.err and result.out == ""


@pytest.mark.parametrize("name", ["rx_full_if.dat", "rx_full_small.dat"])
def test_missing_if_record_fails(tmp_path, write_wrdata, write_raw, post, name):
    synthetic_case(tmp_path, write_wrdata, write_raw, "xa", "first")
    (tmp_path / name).unlink()
    result = post("rx_full", "--dir", tmp_path, "--quad", "ca")
    assert result.code != 0 and name in result.err and result.out == ""


def test_each_extreme_from_its_own_run(tmp_path, write_wrdata, write_raw, post):
    # The corner-supply run holds the larger VCE and the 1.98 V run the smaller one: neither counts.
    synthetic_case(tmp_path, write_wrdata, write_raw, "xa", "first")
    time = np.array([0.0, 1.0, 1.5, 2.0]) * 1e-9
    write_raw(tmp_path / "rx_full.raw", {"time": time, "v(ca)": [1.0, 1.7, 0.6, 1.0],
                                         "v(ea)": [0.0] * 4, "v(cb)": [1.0, 1.0, 1.0, 1.0]})
    write_raw(tmp_path / "rx_full_hv.raw", {"time": time, "v(ca)": [1.0, 1.2, 1.3, 1.0],
                                            "v(ea)": [0.0] * 4, "v(cb)": [1.0, 0.1, 1.0, 1.0]})
    result = post("rx_full", "--dir", tmp_path, "--quad", "ca")
    assert result.code == 0, result.err
    assert result.figures["vce_max_v"] == pytest.approx(1.3, abs=1e-12)
    assert result.figures["vce_min_v"] == pytest.approx(0.6, abs=1e-12)


def test_missing_high_supply_run_fails(tmp_path, write_wrdata, write_raw, post):
    synthetic_case(tmp_path, write_wrdata, write_raw, "xa", "first")
    (tmp_path / "rx_full_hv.raw").unlink()
    result = post("rx_full", "--dir", tmp_path, "--quad", "ca")
    assert result.code != 0
    assert "rx_full_hv.raw" in result.err
    assert result.out == ""


# BAD INPUT

def test_high_supply_run_cut_short_fails(tmp_path, write_wrdata, write_raw, post):
    # The 1.98 V transient stops at 1.5 ns, inside the 1 to 2 ns window.
    synthetic_case(tmp_path, write_wrdata, write_raw, "xa", "first")
    time = np.array([0.0, 1.0, 1.5]) * 1e-9
    write_raw(tmp_path / "rx_full_hv.raw", {"time": time, "v(ca)": [1.0, 1.2, 1.3], "v(ea)": [0.0] * 3,
                                            "v(cb)": [1.0] * 3})
    result = post("rx_full", "--dir", tmp_path, "--quad", "ca")
    assert result.code != 0
    assert "rx_full_hv.raw" in result.err and "outside the record" in result.err
    assert result.out == ""


def test_node_missing_from_raw_fails(tmp_path, write_wrdata, write_raw, post):
    synthetic_case(tmp_path, write_wrdata, write_raw, "xa", "first")
    (tmp_path / "run.sp").write_text(TWO_DEVICES.replace("xb cb 0 cell", "xb cz 0 cell"))
    result = post("rx_full", "--dir", tmp_path, "--quad", "ca")
    assert result.code != 0
    assert "rx_full.raw" in result.err and "'cz'" in result.err and "xb.xq1" in result.err
    assert result.out == ""


def test_truncated_raw_fails(tmp_path, write_wrdata, write_raw, post):
    synthetic_case(tmp_path, write_wrdata, write_raw, "xa", "first")
    blob = (tmp_path / "rx_full.raw").read_bytes()
    (tmp_path / "rx_full.raw").write_bytes(blob[:-12])
    result = post("rx_full", "--dir", tmp_path, "--quad", "ca")
    assert result.code != 0
    assert "rx_full.raw" in result.err and "truncated" in result.err


def test_text_in_place_of_raw_fails(tmp_path, write_wrdata, write_raw, post):
    synthetic_case(tmp_path, write_wrdata, write_raw, "xa", "first")
    (tmp_path / "rx_full.raw").write_text("Title: ascii\nValues:\n0 0.0\n")
    result = post("rx_full", "--dir", tmp_path, "--quad", "ca")
    assert result.code != 0
    assert "rx_full.raw" in result.err and "Binary" in result.err


def test_nan_in_raw_fails(tmp_path, write_wrdata, write_raw, post):
    synthetic_case(tmp_path, write_wrdata, write_raw, "xa", "first")
    time = np.array([0.0, 1.0, 2.0]) * 1e-9
    write_raw(tmp_path / "rx_full.raw", {"time": time, "v(ca)": [1.0, np.nan, 1.0], "v(ea)": [0.0] * 3,
                                         "v(cb)": [1.0] * 3})
    result = post("rx_full", "--dir", tmp_path, "--quad", "ca")
    assert result.code != 0
    assert "rx_full.raw" in result.err and "NaN" in result.err


def test_missing_deck_fails(tmp_path, write_wrdata, write_raw, post):
    synthetic_case(tmp_path, write_wrdata, write_raw, "xa", "first")
    (tmp_path / "run.sp").unlink()
    result = post("rx_full", "--dir", tmp_path, "--quad", "ca")
    assert result.code != 0
    assert "run.sp" in result.err and "not found" in result.err


def test_deck_without_hbt_fails(tmp_path, write_wrdata, write_raw, post):
    synthetic_case(tmp_path, write_wrdata, write_raw, "xa", "first")
    (tmp_path / "run.sp").write_text("no devices\nr1 a 0 1k\n")
    result = post("rx_full", "--dir", tmp_path, "--quad", "ca")
    assert result.code != 0
    assert "no npn13G2 instance" in result.err


def test_raw_reader_rejects_wrong_count(tmp_path, write_raw):
    write_raw(tmp_path / "x.raw", {"time": [0.0, 1.0], "v(a)": [1.0, 2.0]}, points=3)
    with pytest.raises(MeasureError, match="truncated"):
        read_raw(tmp_path / "x.raw")
