import pytest

from bogstripshaper.spice import SimulationError, fingers, probe_names, stand_ins

# an extraction of stage 1's output devices: the load in two fingers, one of them drawn the other way round
DRAWN = """.subckt shaper vdd vss csa vrep vgf vcm ibn ibq bq2
X7 st1 pbn vdd vdd sky130_fd_pr__pfet_01v8 ad=1.3 pd=9.3 as=1.3 ps=9.3 w=9.055 l=1
X8 vdd pbn st1 vdd sky130_fd_pr__pfet_01v8
+ ad=1.3 pd=9.3 as=1.3 ps=9.3 w=9.055 l=1
X9 st1 sx vss vss sky130_fd_pr__nfet_01v8 ad=2.5 pd=17.9 as=2.5 ps=17.9 w=8.67 l=0.5
X10 sx pbn vdd vdd sky130_fd_pr__pfet_01v8 ad=1.3 pd=9.3 as=1.3 ps=9.3 w=9.055 l=1
X11 st1 tap vss sky130_fd_pr__res_high_po w=1 l=60.31
.ends
.subckt csa vdd vss in csa vrep vgf ibn ibp
XM1 drain1 in vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 m=600 $ input
.ends
"""
CHANNEL = "xcsa vdd vss in csa vrep vgf csa_ibn csa_ibp csa\nxshaper vdd vss csa vrep vgf vcm shp_ibn shp_ibq bq2 shaper\n"


def test_fingers_match_nets_either_way_round():
    assert fingers(DRAWN, "shaper", ("st1", "pbn", "vdd")) == ["X7", "X8"]
    assert fingers(DRAWN, "shaper", ("vdd", "pbn", "st1")) == ["X7", "X8"]
    assert fingers(DRAWN, "shaper", ("st1", "sx", "vss")) == ["X9"]
    assert fingers(DRAWN, "shaper", ("st1", "tap", "vss")) == []


def test_stand_ins_from_the_schematic_nets():
    assert stand_ins(DRAWN, "shaper", "XMS6") == ["X7", "X8"]
    assert stand_ins(DRAWN, "shaper", "XMS5") == ["X9"]
    assert stand_ins(DRAWN, "csa", "XM1") == ["XM1"]
    # the schematic has no such device, and the first stage's input pair has no finger here
    with pytest.raises(SimulationError):
        stand_ins(DRAWN, "shaper", "XMS9")
    with pytest.raises(SimulationError):
        stand_ins(DRAWN, "shaper", "XMS1")
    # a resistor cannot be found by a gate
    with pytest.raises(SimulationError):
        stand_ins(DRAWN, "shaper", "XRDT")


def test_probes_name_the_first_finger():
    deck = "save @m.xdut.xshaper.xms6.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcsa.xm1.msky130_fd_pr__pfet_01v8[vds]\n"
    renamed = probe_names(deck, DRAWN, CHANNEL)
    assert "@m.xdut.xshaper.x7.msky130_fd_pr__pfet_01v8[vds]" in renamed
    assert "@m.xdut.xcsa.xm1.msky130_fd_pr__pfet_01v8[vds]" in renamed
    with pytest.raises(SimulationError):
        probe_names("save @m.xdut.xother.xm1.m[vds]\n", DRAWN, CHANNEL)
