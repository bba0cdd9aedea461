import pytest

from conftest import CASES
from lumen import MeasureError
from lumen.netlist import Device, find_devices


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_stored_case_hierarchy():
    devices = find_devices(CASES / "rx_full" / "run.sp")
    assert devices == [
        Device("xtop.xq3", "xtop.c2", "xtop.e2"),
        Device("xtop.xlow.xq1", "xtop.xlow.mid", "xtop.xlow.e1"),
        Device("xtop.xlow.xq2", "out", "xtop.xlow.mid"),
    ]


def test_syntax_of_decks(tmp_path):
    write(tmp_path / "run.sp", """x0 c b e 0 npn13G2
.lib cornerHBT.lib hbt_typ
.INCLUDE "cells/top.spice"
.global vbias
X1 VCC IN OUT Amp
+ gain = 2 $ end-of-line comment
xk in vbias 0 rppd w=1u l=2u ; a kit cell, not entered
.control
x9 n1 n2 n3 n4 npn13G2
.endc
.end
x8 n1 n2 n3 n4 npn13G2
""")
    write(tmp_path / "cells" / "top.spice", """.include leaf/hbt.spice
.subckt amp vcc in out gain=1
xq1 out in
* a comment between a line and its continuation
+ emit gnd npn13G2 Nx=4
xq2 vcc vbias
+ out 0
+ npn13g2 nx = {gain}
re emit 0 10
xcore vcc emit inner
.ends amp
""")
    write(tmp_path / "cells" / "leaf" / "hbt.spice", """.subckt INNER vcc e
XQ9 vcc vcc E GND NPN13G2
.ends
""")
    assert find_devices(tmp_path / "run.sp") == [
        Device("x1.xq1", "out", "x1.emit"),
        Device("x1.xq2", "vcc", "out"),
        Device("x1.xcore.xq9", "vcc", "x1.emit"),
    ]


def test_ground_and_internal_nodes(tmp_path):
    write(tmp_path / "run.sp", """ground names
.subckt pair c gnd
xq1 c b mid gnd npn13G2
xq2 mid b 0 gnd npn13G2
.ends
x1 n1 0 pair
x2 n2 somewhere pair
""")
    assert find_devices(tmp_path / "run.sp") == [
        Device("x1.xq1", "n1", "x1.mid"),
        Device("x1.xq2", "x1.mid", "0"),
        Device("x2.xq1", "n2", "x2.mid"),
        Device("x2.xq2", "x2.mid", "0"),
    ]


def test_missing_include_fails(tmp_path):
    write(tmp_path / "run.sp", "title\n.include cells.spice\n")
    with pytest.raises(MeasureError, match="cells.spice: file not found"):
        find_devices(tmp_path / "run.sp")


def test_port_count_mismatch_fails(tmp_path):
    write(tmp_path / "run.sp", "title\n.subckt two a b\nxq1 a b 0 0 npn13G2\n.ends\nx1 n1 two\n")
    with pytest.raises(MeasureError, match="x1: two has 2 ports"):
        find_devices(tmp_path / "run.sp")


def test_open_subckt_fails(tmp_path):
    write(tmp_path / "run.sp", "title\n.subckt two a b\nxq1 a b 0 0 npn13G2\n")
    with pytest.raises(MeasureError, match="no .ends"):
        find_devices(tmp_path / "run.sp")
