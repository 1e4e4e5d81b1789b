import numpy as np
import pytest

from bogstripshaper.measure import MeasureError
from bogstripshaper.startup import settle_time


def test_exponential_settling():
    time = np.linspace(0, 1e-3, 100001)
    out = 0.35 + 0.5 * np.exp(-time / 100e-6)
    settle, final = settle_time(time, out)
    # 0.5 exp(-t/tau) = 12 mV at t = tau ln(0.5/0.012)
    assert settle == pytest.approx(100e-6 * np.log(0.5 / 0.012), rel=0.01)
    assert final == pytest.approx(0.35, abs=1e-4)


def test_undershoot_from_below_counts_too():
    time = np.linspace(0, 1e-3, 100001)
    out = 0.35 - 0.5 * np.exp(-time / 50e-6)
    settle, _ = settle_time(time, out)
    assert settle == pytest.approx(50e-6 * np.log(0.5 / 0.012), rel=0.01)


def test_late_excursion_sets_the_time():
    time = np.linspace(0, 1e-3, 100001)
    out = np.full_like(time, 0.35)
    out[(time > 600e-6) & (time < 601e-6)] = 0.40
    assert settle_time(time, out)[0] == pytest.approx(601e-6, abs=1e-7)


def test_unsettled_record_fails():
    time = np.linspace(0, 1e-3, 10001)
    with pytest.raises(MeasureError):
        settle_time(time, 0.35 + 0.5 * np.exp(-time / 400e-6))
    with pytest.raises(MeasureError):
        settle_time(time[:100], np.full(100, 0.35))


def test_settling_off_the_baseline_fails():
    time = np.linspace(0, 1e-3, 10001)
    # settles cleanly, but 20 mV above the baseline's upper end
    with pytest.raises(MeasureError):
        settle_time(time, 0.382 + 0.5 * np.exp(-time / 50e-6))
    with pytest.raises(MeasureError):
        settle_time(time, np.full_like(time, 0.330))
    assert settle_time(time, np.full_like(time, 0.361))[1] == pytest.approx(0.361)
