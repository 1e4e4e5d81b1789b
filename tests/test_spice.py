import pytest

from bogstripshaper.spice import SimulationError, fingers, merge_parallel, probe_names, stand_ins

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


def device_lines(text):
    return {line.split()[0]: line for line in text.splitlines() if line[:1] in "xX"}


def test_merge_parallel_joins_fingers_either_way_round():
    merged = device_lines(merge_parallel(DRAWN))
    assert set(merged) == {"X7", "X9", "X10", "X11", "XM1"}
    assert merged["X7"].split()[:6] == ["X7", "st1", "pbn", "vdd", "vdd", "sky130_fd_pr__pfet_01v8"]
    assert "m=2" in merged["X7"].split() and "mult=2" in merged["X7"].split()
    assert "m=" not in merged["X9"] and "mult" not in merged["X9"]
    # a device that carries m already, with its comment, is left as it was
    assert merged["XM1"] == "XM1 drain1 in vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 m=600 $ input"


def test_merge_parallel_keeps_the_sums_of_the_diffusions():
    netlist = """.subckt cell a b vss
X1 a b vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=3 ps=8 w=2 l=1
X2 vss b a vss sky130_fd_pr__nfet_01v8 ad=5 pd=12 as=1 ps=4 w=2 l=1
X3 a b vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=3 ps=8 w=2 l=0.5
.ends
"""
    merged = device_lines(merge_parallel(netlist))
    assert set(merged) == {"X1", "X3"}
    params = dict(word.split("=") for word in merged["X1"].split() if "=" in word)
    # X2's drain is X1's source, so its ad adds to X1's as
    assert float(params["ad"]) * 2 == pytest.approx(1 + 1)
    assert float(params["as"]) * 2 == pytest.approx(3 + 5)
    assert float(params["pd"]) * 2 == pytest.approx(4 + 4)
    assert float(params["ps"]) * 2 == pytest.approx(8 + 12)


def test_merge_parallel_reads_suffixes_and_fails_on_garbage():
    netlist = ".subckt cell a vss\nX1 a a a vss sky130_fd_pr__pfet_01v8 ad=1k pd=2 as=1 ps=2 w=1 l=1\n.ends\n"
    assert "ad=1000" in merge_parallel(netlist)
    with pytest.raises(SimulationError):
        merge_parallel(netlist.replace("ad=1k", "ad=one"))
