import numpy as np
import pytest

from bogstripshaper.baseline import idle_figures
from bogstripshaper.measure import MeasureError


def record(out_slope=0.0, hold_slope=0.0):
    time = np.arange(0, 3e-6, 2e-9)
    out = 0.350 + out_slope * time
    hold = 0.600 + hold_slope * time
    return time, out, hold, np.full_like(time, 0.10), np.full_like(time, 1.05)


def test_settled_run():
    figures = idle_figures(*record())
    assert figures["baseline_mv"] == pytest.approx(350.0)
    assert figures["hold_low_margin_mv"] == pytest.approx(500.0)
    assert figures["hold_high_margin_mv"] == pytest.approx(450.0)
    assert figures["hold_margin_mv"] == pytest.approx(450.0)


def test_nearer_end_sets_the_margin_in_both_orders():
    time, out, _, low, high = record()
    near_low = idle_figures(time, out, np.full_like(time, 0.25), low, high)
    near_high = idle_figures(time, out, np.full_like(time, 0.95), low, high)
    assert near_low["hold_margin_mv"] == pytest.approx(150.0)
    assert near_high["hold_margin_mv"] == pytest.approx(100.0)


def test_held_node_still_moving_fails():
    # the holder slewing at its full 5 mV/us
    with pytest.raises(MeasureError):
        idle_figures(*record(hold_slope=5e3))
    with pytest.raises(MeasureError):
        idle_figures(*record(out_slope=-2e3))
    idle_figures(*record(hold_slope=0.1e3))


def test_short_record_fails():
    time, out, hold, low, high = record()
    keep = time < 2.2e-6
    with pytest.raises(MeasureError):
        idle_figures(time[keep], out[keep], hold[keep], low[keep], high[keep])


def test_circuit_drops_the_control_section_only():
    from bogstripshaper.baseline import CONTROL, circuit

    body = "* deck\nr1 a 0 1k\n.control\ntran 2n 3u\nwrdata x.txt v(a)\n.endc\n.options method=gear\n"
    assert circuit(body) == "* deck\nr1 a 0 1k\n\n.options method=gear\n"
    assert CONTROL.sub(lambda match: ".nodeset v(a)=1\n" + match.group(0), body).index(".nodeset") < body.index(".control") + 1
