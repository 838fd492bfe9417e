# ----------------------------------------------------------------------
# test_parallel.py   Tests of the parallel finger merge
# ----------------------------------------------------------------------

import pytest

from pentaband import parallel

NETLIST = """* pb_ring, extracted by Magic
.subckt pb_ring a b vdd vss
X0 tp0 vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.6 pd=4 as=0.3 ps=2 w=8 l=0.3
X1 vdd vbp tp0 vdd sky130_fd_pr__pfet_01v8 ad=0.9 pd=6 as=1.2 ps=8 w=8 l=0.3
X2 tp0 vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2 as=0.6 ps=4 w=8 l=0.3
X3 tp0 vbn vdd vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2 as=0.6 ps=4 w=8 l=0.3
X4 tp0 vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2 as=0.6 ps=4 w=4 l=0.3
X5 p1 c3p1 sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5
X6 sn vss vss sky130_fd_pr__res_high_po_0p35 l=7.1
Cw0 a b 1.2e-15
.ends pb_ring
"""


def lines(text):
    return [line for line in text.split("\n") if line.startswith("XP")]


def test_fingers_either_way_round_merge_with_mean_junctions():
    merged = lines(parallel.merged(NETLIST))
    assert len(merged) == 3
    words = merged[0].split()
    assert words[1:6] == ["tp0", "vbp", "vdd", "vdd", "sky130_fd_pr__pfet_01v8"]
    values = dict(word.split("=") for word in words[6:])
    # X1 is written source first, so its ad and pd count on the source side
    assert float(values["ad"]) == pytest.approx((0.6 + 1.2 + 0.3) / 3)
    assert float(values["as"]) == pytest.approx((0.3 + 0.9 + 0.6) / 3)
    assert float(values["pd"]) == pytest.approx((4 + 8 + 2) / 3)
    assert float(values["ps"]) == pytest.approx((2 + 6 + 4) / 3)
    assert values["m"] == values["mult"] == "3" and values["w"] == "8" and values["l"] == "0.3"


def test_other_gate_width_and_elements_stay_apart():
    text = parallel.merged(NETLIST)
    merged = lines(text)
    assert merged[1].split()[2] == "vbn" and merged[1].endswith("w=8 l=0.3 mult=1 m=1")
    assert merged[2].endswith("w=4 l=0.3 mult=1 m=1")
    for kept in ("X5 p1 c3p1 sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5", "X6 sn vss vss sky130_fd_pr__res_high_po_0p35 l=7.1",
                 "Cw0 a b 1.2e-15", ".ends pb_ring"):
        assert kept in text.split("\n")


@pytest.mark.parametrize("wrong", [
    NETLIST.replace("ad=0.6 pd=4 as=0.3", "ad=0.6 pd=4"),
    NETLIST.replace("ad=0.6 pd=4", "ad=0.6 nrd=1 pd=4"),
    NETLIST.replace("ad=0.6 pd=4", "ad 0.6 pd=4"),
    NETLIST.replace("X1 vdd", "+ nf=2\nX1 vdd"),
    "* empty\n.subckt pb_ring a b\n.ends\n",
])
def test_garbled_or_empty_netlist_fails(wrong):
    with pytest.raises(parallel.NetlistError):
        parallel.merged(wrong)
