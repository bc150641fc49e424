"""Tests of the worst-die loop check's own reading: figures, the furthest sample, the listing, the alters."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import worst_die  # noqa: E402
from worst_die import DieError, altered, asks, furthest, read_figure, read_names, read_values  # noqa: E402

LISTING = """\
   550 : n.xsrc.xpdiode1_1.nsg13_lv_pmos xsrc.pdiode1_1 xsrc.pbias vdda vdda xsrc.xpdiode1_1:sg13g2_lv_pmos_psp \
w=    2.010049309012134e-06     l=    9.999415886809781e-07     nf=    1.0e+00     ngcon=2 \
delvto=    3.351179501944529e-03     factuo=    9.999925219072322e-01
   552 : n.xsrc.xref_1.nsg13_lv_nmos xsrc.ref xsrc.ibias xsrc.ref_1 0 xsrc.xref_1:sg13g2_lv_nmos_psp \
w= 1e-06 l= 1e-05 delvto= -0.002 factuo= 1.01
   553 : n.xsw.xce_n.nsg13_lv_nmos ce 0 0 0 xsw.xce_n:sg13g2_lv_nmos_psp w= 1e-06 l= 1e-06 delvto= 0.5 factuo= 1
"""


def test_figure_read():
    assert read_figure("x\n q_up_cal_pc = 7.9401e-01\n") == pytest.approx(0.79401)


def test_figure_missing_or_garbled_fails():
    with pytest.raises(DieError):
        read_figure("q_dn_cal_pc = 0.79\n")
    with pytest.raises(DieError):
        read_figure("q_up_cal_pc = nan-ish\n")
    with pytest.raises(DieError):
        read_figure("q_up_cal_pc = 0.79\nq_up_cal_pc = 0.80\n")


def test_furthest_either_side_and_either_order():
    # 0.70 lies 0.10 below nominal, 0.85 lies 0.05 above: the one below is further
    assert furthest({"a": 0.70, "b": 0.85}, 0.80) == "a"
    assert furthest({"b": 0.85, "a": 0.70}, 0.80) == "a"
    # and above when above is further
    assert furthest({"a": 0.78, "b": 0.90}, 0.80) == "b"
    assert furthest({"b": 0.90, "a": 0.78}, 0.80) == "b"


def test_furthest_of_nothing_fails():
    with pytest.raises(DieError):
        furthest({}, 0.8)


PRINTED = """\
@n.xsrc.xpdiode1_1.nsg13_lv_pmos[w] = 2.0100493090e-06
@n.xsrc.xpdiode1_1.nsg13_lv_pmos[l] = 9.9994158868e-07
@n.xsrc.xpdiode1_1.nsg13_lv_pmos[delvto] = 3.3511795019e-03
@n.xsrc.xpdiode1_1.nsg13_lv_pmos[factuo] = 9.9999252190e-01
@n.xsrc.xref_1.nsg13_lv_nmos[w] = 1.0000000000e-06
@n.xsrc.xref_1.nsg13_lv_nmos[l] = 1.0000000000e-05
@n.xsrc.xref_1.nsg13_lv_nmos[delvto] = -2.0000000000e-03
@n.xsrc.xref_1.nsg13_lv_nmos[factuo] = 1.0100000000e+00
"""
NAMES = ["n.xsrc.xpdiode1_1.nsg13_lv_pmos", "n.xsrc.xref_1.nsg13_lv_nmos"]


def test_names_under_prefix_only():
    assert read_names(LISTING, "xsrc") == NAMES


def test_names_of_nothing_fails():
    with pytest.raises(DieError):
        read_names(LISTING, "xnone")


def test_asks_every_parameter_of_every_device():
    lines = asks(NAMES)
    assert len(lines) == 8
    assert "print @n.xsrc.xref_1.nsg13_lv_nmos[delvto]" in lines


def test_values_read():
    devices = read_values(PRINTED, NAMES)
    one = devices["n.xsrc.xpdiode1_1.nsg13_lv_pmos"]
    assert one["w"] == pytest.approx(2.010049309e-6)
    assert one["l"] == pytest.approx(0.99994158868e-6)
    assert one["delvto"] == pytest.approx(3.3511795e-3)
    assert one["factuo"] == pytest.approx(0.99999252)
    assert devices["n.xsrc.xref_1.nsg13_lv_nmos"]["delvto"] == pytest.approx(-0.002)


def test_values_missing_garbled_or_twice_fail():
    with pytest.raises(DieError):
        read_values(PRINTED.replace("@n.xsrc.xref_1.nsg13_lv_nmos[delvto] = -2.0000000000e-03\n", ""), NAMES)
    with pytest.raises(DieError):
        read_values(PRINTED.replace("= 1.0100000000e+00", "= x1.01"), NAMES)
    with pytest.raises(DieError):
        read_values(PRINTED + "@n.xsrc.xref_1.nsg13_lv_nmos[w] = 2.0e-06\n", NAMES)


def test_alters_moved_to_the_loop_path():
    devices = read_values(PRINTED, NAMES)
    deck = "* loop\nv1 a 0 1\n.control\ntran 1u 1m\n.endc\n.end\n"
    out = altered(deck, devices, "xsrc", "xpot.xcore.xsrc")
    lines = out.splitlines()
    start = lines.index(".control")
    alters = lines[start + 1:start + 9]
    assert all(line.startswith("alter @n.xpot.xcore.xsrc.") for line in alters)
    assert "alter @n.xpot.xcore.xsrc.xref_1.nsg13_lv_nmos[delvto]=-0.002" in alters
    assert lines[start + 9] == "tran 1u 1m"


def test_alters_need_one_control_section():
    devices = read_values(PRINTED, NAMES)
    with pytest.raises(DieError):
        altered("v1 a 0 1\n.end\n", devices, "xsrc", "xpot.xcore.xsrc")
    with pytest.raises(DieError):
        altered(".control\n.endc\n.control\n.endc\n", devices, "xsrc", "xpot.xcore.xsrc")
    with pytest.raises(DieError):
        altered(".control\n.endc\n", devices, "xsw", "xpot.xcore.xsw")


def test_module_names_its_paths():
    assert worst_die.LOOP_PREFIX.endswith(worst_die.GAIN_PREFIX)
