# ----------------------------------------------------------------------
# test_area.py   Area estimate from schematic devices
# ----------------------------------------------------------------------

import pytest

from pentaband import area

LEF = """MACRO sky130_fd_sc_hd__inv_2
  SIZE 1.380 BY 2.720 ;
END sky130_fd_sc_hd__inv_2
MACRO sky130_fd_sc_hd__dfrtp_1
  SIZE 9.660 BY 2.720 ;
END sky130_fd_sc_hd__dfrtp_1
"""

CELL = """.subckt pb_test a b vdd vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 m=2  $ 4 um2 with diffusion
XC1 a vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1
XR1 a b vss sky130_fd_pr__res_high_po W=1 L=20
XR2 a b vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1
XI1 a vss vss vdd vdd y sky130_fd_sc_hd__inv_2
XF1 a b
+ vdd vss sky130_fd_sc_hd__dfrtp_1
CW1 a vss 3f
XSUB a b vdd vss pb_other
.ends pb_test
"""


def test_known_cell():
    sizes = area.cell_sizes(LEF)
    assert sizes["sky130_fd_sc_hd__inv_2"] == pytest.approx(3.7536)
    expected = (area.MOS_FACTOR * 2 * 2 * 1.0 + area.MIM_FACTOR * 100 + area.RES_FACTOR * (20 + 3.5)
                + area.CELL_FACTOR * (3.7536 + 9.66 * 2.72))
    assert area.estimate(CELL, sizes)["pb_test"] == pytest.approx(expected)


def test_each_kind_counts_once():
    sizes = area.cell_sizes(LEF)
    single = area.estimate(CELL, sizes)["pb_test"]
    doubled = area.estimate(CELL.replace("W=10 L=10 m=1", "W=10 L=10 m=2"), sizes)["pb_test"]
    assert doubled - single == pytest.approx(area.MIM_FACTOR * 100)


def test_unknown_device_fails():
    sizes = area.cell_sizes(LEF)
    with pytest.raises(area.AreaError, match="no area"):
        area.estimate(CELL.replace("sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nand9_9"), sizes)
    with pytest.raises(area.AreaError, match="no w"):
        area.estimate(CELL.replace("W=10 L=10", "L=10"), sizes)
    with pytest.raises(area.AreaError, match="unread"):
        area.estimate(CELL.replace("XR1 a b vss sky130_fd_pr__res_high_po W=1 L=20", "LR1 a b 1n"), sizes)


def test_empty_inputs_fail():
    with pytest.raises(area.AreaError):
        area.cell_sizes("")
    with pytest.raises(area.AreaError):
        area.estimate("* nothing\n", area.cell_sizes(LEF))
