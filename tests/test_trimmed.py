import pytest

from bogstripshaper.bench import channel_nets, grouped_enc, noise_group
from bogstripshaper.measure import MeasureError
from bogstripshaper.spice import ROOT, SimulationError
from bogstripshaper.trimmed import deck_body, printed_figures


def test_deck_runs_at_the_given_code(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* a bench\n.param cdet=50p\n.include circuit/channel.spice\n.include benches/fixture.inc\n"
                    "cdet in 0 {cdet}\n.end\n")
    title, body = deck_body(deck, 11)
    assert title == "* a bench"
    lines = body.splitlines()
    assert lines[0] == ".param trim=11"
    assert f".include {ROOT / 'benches' / 'fixture.inc'}" in lines
    assert not any("channel.spice" in line for line in lines)
    assert ".end" not in lines


def test_deck_with_its_own_code_or_a_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* a bench\n.param trim=8 cdet=50p\n.end\n")
    with pytest.raises(SimulationError):
        deck_body(deck, 3)
    deck.write_text("* a bench\n.include benches/nothing_here.inc\n.end\n")
    with pytest.raises(SimulationError):
        deck_body(deck, 3)
    deck.write_text(".param cdet=50p\n.end\n")
    with pytest.raises(SimulationError):
        deck_body(deck, 3)


def test_printed_figures():
    log = "Circuit: x\npower_mw = 6.45\nsupply_avg =  3.58e-03 from=  1.00e-06 to=  3.00e-06\nmargin_mv = -12\n"
    assert printed_figures(log) == [("power_mw", 6.45), ("margin_mv", -12.0)]
    with pytest.raises(MeasureError):
        printed_figures("power_mw = nothing\n")


SHAPER = """.subckt shaper vdd vss csa vrep vgf vcm ibn ibq bq2
X0 sd sum vdd vdd sky130_fd_pr__pfet_01v8 w=26.665 l=0.25
X1 ad rtap as1 as1 sky130_fd_pr__pfet_01v8
+ w=188 l=0.5
X2 pbq ibq vss vss sky130_fd_pr__nfet_01v8 w=68.88 l=1
X3 sum st1 vss sky130_fd_pr__res_high_po w=1 l=244.74
X4 n1 vss sky130_fd_pr__cap_mim_m3_1 w=14.275 l=14.275
.ends
"""


def test_noise_groups():
    shaper = channel_nets(SHAPER)
    assert shaper["x1"] == {"ad", "as1"}
    assert "x4" not in shaper
    assert noise_group("m.xdut.xcsa.xm1.msky130_fd_pr__pfet_01v8") == "input"
    assert noise_group("r.xdut.xcsa.xrs2.rbody") == "sink"
    assert noise_group("m.xdut.xcsa.xm4.msky130_fd_pr__pfet_01v8") == "csa_load"
    assert noise_group("m.xdut.xshaper.x0.msky130_fd_pr__pfet_01v8", shaper) == "stage1"
    # biquad 1's input pair takes its gate from stage 1's tap, but its channel belongs to the biquad
    assert noise_group("m.xdut.xshaper.x1.msky130_fd_pr__pfet_01v8", shaper) == "biquads"
    assert noise_group("m.xdut.xshaper.x2.msky130_fd_pr__nfet_01v8", shaper) == "bias"
    assert noise_group("r.xdut.xshaper.x3.rbody", shaper) == "stage1"
    assert noise_group("m.xdut.xoutput.xm1.msky130_fd_pr__nfet_01v8") == "output"
    assert noise_group("m.xidle.xm1.msky130_fd_pr__nfet_01v8") == "other"
    assert noise_group("rcode0") == "other"
    with pytest.raises(MeasureError):
        noise_group("m.xdut.xshaper.x9.msky130_fd_pr__nfet_01v8", shaper)
    with pytest.raises(MeasureError):
        channel_nets(SHAPER.replace("shaper", "other"))


def test_grouped_enc_adds_in_quadrature():
    contributors = {"m.xdut.xcsa.xm1.m": 3.0, "r.xdut.xcsa.xrs2.rbody": 4.0}
    groups = grouped_enc(contributors, 1000.0)
    assert groups["input"] == pytest.approx(600.0)
    assert groups["sink"] == pytest.approx(800.0)
    assert groups["biquads"] == 0.0
    with pytest.raises(MeasureError):
        grouped_enc({}, 1000.0)
