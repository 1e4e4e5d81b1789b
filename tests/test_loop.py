import numpy as np
import pytest

from bogstripshaper.loop import break_gate, loop_gain, loop_gain_from_probe, phase_margin
from bogstripshaper.measure import MeasureError


def two_pole(frequency, dc, first, second):
    s = 2j * np.pi * frequency
    return dc / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_single_pole_margin_is_90():
    frequency = np.logspace(0, 9, 901)
    gain = 1000 / (1 + 1j * frequency / 1e3)
    margin, crossing = phase_margin(frequency, gain)
    assert margin == pytest.approx(90.06, abs=0.1)
    assert crossing == pytest.approx(1e6, rel=0.01)


def test_two_pole_margin():
    frequency = np.logspace(0, 9, 2001)
    gain = two_pole(frequency, 1e4, 1e2, 1e6)
    margin, crossing = phase_margin(frequency, gain)
    # unity crossing where |T| = 1: f = 786 kHz, phase -90 - atan(0.786)
    assert crossing == pytest.approx(786e3, rel=0.01)
    assert margin == pytest.approx(51.8, abs=0.3)


def test_margin_falls_as_second_pole_nears():
    frequency = np.logspace(0, 9, 2001)
    near = phase_margin(frequency, two_pole(frequency, 1e4, 1e2, 2e5))[0]
    far = phase_margin(frequency, two_pole(frequency, 1e4, 1e2, 2e7))[0]
    assert near < 30 < 80 < far


def test_loop_without_crossing_fails():
    frequency = np.logspace(0, 6, 61)
    with pytest.raises(MeasureError):
        phase_margin(frequency, np.full(61, 0.5 + 0j))
    with pytest.raises(MeasureError):
        phase_margin(frequency, np.full(61, 5 + 0j))


def test_loop_gain_combines_both_injections():
    # amplifier K into a divider: tv = (K + a)/b and tm = (K + b)/a give T = K/(a + b)
    k, a, b = 166.7, 0.1, 0.1867
    assert loop_gain((k + a) / b, (k + b) / a).real == pytest.approx(k / (a + b), rel=1e-9)
    # the two ratios in the other order give the same loop gain
    assert loop_gain((k + b) / a, (k + a) / b).real == pytest.approx(k / (a + b), rel=1e-9)


def test_break_gate():
    netlist = ".subckt amp a b out\nxm1 out a 0 0 nfet w=1 l=1\nxm2 out b 0 0 nfet w=1 l=1\n.ends amp\n"
    patched = break_gate(netlist, "amp", "xm2")
    assert "xm2 out loop_gate 0 0 nfet w=1 l=1" in patched
    assert "vloop loop_gate b dc 0 ac {loop_v}" in patched
    assert "xm1 out a 0 0" in patched
    with pytest.raises(MeasureError):
        break_gate(netlist, "amp", "xm9")
    with pytest.raises(MeasureError):
        break_gate(netlist, "other", "xm1")


def test_probe_form_equals_ratio_form():
    k, a, b = 166.7, 0.1, 0.1867
    tv, tm = (k + a) / b, (k + b) / a
    forward = 1 / (1 + tv)
    current = tm / (1 + tm)
    assert loop_gain_from_probe(forward, current).real == pytest.approx(k / (a + b), rel=1e-9)
    # a gate that takes no current at all gives the voltage ratio alone
    assert loop_gain_from_probe(forward, 1.0).real == pytest.approx(tv, rel=1e-9)


def test_wrong_sign_loop_fails():
    frequency = np.logspace(0, 9, 2001)
    right = two_pole(frequency, 1e4, 1e2, 1e6)
    assert phase_margin(frequency, right)[0] == pytest.approx(51.8, abs=0.3)
    # the same loop with its sign inverted would read 231.8 degrees of margin
    with pytest.raises(MeasureError):
        phase_margin(frequency, -right)
    # an integrating loop crosses near -135 degrees and passes; inverted it crosses near +45 and fails
    integrating = 1e4 / (1j * frequency / 1.0) / (1 + 1j * frequency / 1e6)
    phase_margin(frequency, integrating)
    with pytest.raises(MeasureError):
        phase_margin(frequency, -integrating)


def test_sign_is_judged_at_the_crossing():
    # a slow outer loop of the other sign dominates below 1 kHz; the inner loop crosses at 10 MHz
    frequency = np.logspace(1, 9, 1601)
    inner = two_pole(frequency, 1e4, 1e3, 3e7)
    outer = -two_pole(frequency, 3e4, 30.0, 1e3)
    margin, crossing = phase_margin(frequency, inner + outer)
    assert crossing == pytest.approx(phase_margin(frequency, inner)[1], rel=0.02)
    assert margin == pytest.approx(phase_margin(frequency, inner)[0], abs=1)


def test_inner_loop_held_down_by_an_outer_one():
    # gain below unity at low frequencies, above it from about 100 kHz, crossing down near 10 MHz
    frequency = np.logspace(1, 10, 1801)
    s = 2j * np.pi * frequency
    gain = 100 * (s / (2 * np.pi * 1e4)) / ((1 + s / (2 * np.pi * 1e4)) * (1 + s / (2 * np.pi * 1e5))
                                             * (1 + s / (2 * np.pi * 1e8)))
    margin, crossing = phase_margin(frequency, gain)
    assert crossing == pytest.approx(1e7, rel=0.05)
    assert margin == pytest.approx(90 - np.degrees(np.arctan(0.1)), abs=1)
    with pytest.raises(MeasureError):
        phase_margin(frequency, -gain)


def test_break_gate_takes_every_finger():
    netlist = (".subckt core a b out vdd\nx1 out a vdd vdd pfet w=1 l=1\nx2 vdd a out vdd pfet w=1 l=1\n"
               "x3 out b vdd vdd pfet w=1 l=1\n.ends core\n")
    patched = break_gate(netlist, "core", ["x1", "x2"])
    assert "x1 out loop_gate vdd vdd pfet" in patched
    assert "x2 vdd loop_gate out vdd pfet" in patched
    assert "x3 out b vdd vdd" in patched
    assert patched.count("vloop loop_gate a") == 1
    with pytest.raises(MeasureError):
        break_gate(netlist, "core", ["x1", "x3"])
    with pytest.raises(MeasureError):
        break_gate(netlist, "core", ["x1", "x9"])
