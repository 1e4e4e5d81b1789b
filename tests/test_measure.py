import math

import numpy as np
import pytest

from bogstripshaper import measure
from bogstripshaper.measure import MeasureError

TAU = 42.5e-9
ARRIVAL = 300e-9


def crrc4(time, amplitude=0.1, arrival=ARRIVAL, tau=TAU, level=0.35, polarity=1):
    x = np.clip((time - arrival) / tau, 0, None)
    shape = x ** 4 * np.exp(4 - x) / 4 ** 4
    return level + polarity * amplitude * shape


def record(step=0.5e-9, stop=1.8e-6):
    return np.arange(0, stop + step / 2, step)


def test_crrc4_peak_and_peaking_time():
    time = record()
    found = measure.pulse(time, crrc4(time), ARRIVAL)
    assert found["amplitude"] == pytest.approx(0.1, rel=1e-4)
    assert found["peaking"] == pytest.approx(4 * TAU, abs=0.2e-9)
    assert found["baseline"] == pytest.approx(0.35, abs=1e-9)


def test_peaking_time_counts_from_arrival_not_from_zero():
    time = record()
    late = measure.pulse(time, crrc4(time, arrival=500e-9), 500e-9)
    assert late["peaking"] == pytest.approx(4 * TAU, abs=0.2e-9)


def test_negative_pulse_needs_its_polarity():
    time = record()
    value = crrc4(time, polarity=-1)
    found = measure.pulse(time, value, ARRIVAL, polarity=-1)
    assert found["amplitude"] == pytest.approx(0.1, rel=1e-4)
    with pytest.raises(MeasureError):
        measure.pulse(time, value, ARRIVAL)


def test_crrc4_shape():
    time = record()
    found = measure.shape(time, crrc4(time), ARRIVAL)
    # analytic: x^4 e^(4-x) / 4^4 at x = 8 is 16 e^-4
    assert found["tail_pct"] == pytest.approx(100 * 16 * math.exp(-4), abs=0.05)
    assert found["fall_half"] > found["rise_half"]
    assert found["rise_half"] == pytest.approx(1.90 * TAU, rel=0.02)
    assert found["fall_half"] == pytest.approx(2.85 * TAU, rel=0.02)


def test_pulse_without_peak_in_window_fails():
    time = record()
    with pytest.raises(MeasureError):
        measure.pulse(time, crrc4(time, arrival=1.5e-6), ARRIVAL, window=200e-9)


def test_flat_record_fails():
    time = record()
    with pytest.raises(MeasureError):
        measure.pulse(time, np.full_like(time, 0.35), ARRIVAL)


def test_inl_of_a_straight_line_is_zero_and_finds_a_bend():
    charges = [2, 5, 10, 20, 30, 40]
    straight = [0.015 * q + 0.001 for q in charges]
    assert measure.inl_pct(charges, straight) == pytest.approx(0, abs=1e-9)
    bent = list(straight)
    bent[-1] *= 0.96
    assert 1.0 < measure.inl_pct(charges, bent) < 4.0
    # the same bend read in the other order gives the same answer
    assert measure.inl_pct(charges[::-1], bent[::-1]) == pytest.approx(measure.inl_pct(charges, bent))


def test_inl_known_value():
    charges = [0, 10, 20]
    amplitudes = [0.0, 0.15, 0.30 + 0.003]
    # best line through (0,0), (10,0.15), (20,0.303): residuals +0.0005, -0.001, +0.0005
    assert measure.inl_pct(charges, amplitudes) == pytest.approx(0.001 / 0.303 * 100, rel=1e-6)


def test_white_noise_enc():
    frequency = np.linspace(1e3, 100e6, 20001)
    density = np.full_like(frequency, 10e-9)
    rms = 10e-9 * math.sqrt(100e6 - 1e3)
    assert measure.integrated_noise(frequency, density) == pytest.approx(rms, rel=1e-9)
    gain = 15e-3 / 1e-15
    assert measure.enc_electrons(frequency, density, gain) == pytest.approx(rms / (gain * measure.ELECTRON), rel=1e-9)
    # doubling the density doubles the ENC, doubling the gain halves it
    assert measure.enc_electrons(frequency, 2 * density, gain) == pytest.approx(
        2 * measure.enc_electrons(frequency, density, gain))
    assert measure.enc_electrons(frequency, density, 2 * gain) == pytest.approx(
        measure.enc_electrons(frequency, density, gain) / 2)


def test_noise_record_must_increase_and_be_finite():
    with pytest.raises(MeasureError):
        measure.integrated_noise([1e3, 1e3, 2e3], [1e-9, 1e-9, 1e-9])
    with pytest.raises(MeasureError):
        measure.integrated_noise([1e3, 2e3], [1e-9, float("nan")])
    with pytest.raises(MeasureError):
        measure.enc_electrons([1e3, 2e3], [1e-9, 1e-9], 0)


def test_worst_in_both_orders():
    assert measure.worst([1.0, -3.0, 2.0]) == -3.0
    assert measure.worst([2.0, -3.0, 1.0]) == -3.0
    assert measure.worst([-3.0, 2.0]) == -3.0
    assert measure.worst([4.0, -3.0]) == 4.0
    with pytest.raises(MeasureError):
        measure.worst([])


def write(path, text):
    path.write_text(text)
    return path


def test_read_table(tmp_path):
    path = write(tmp_path / "ok.txt", "time v(out)\n0 0.35\n1e-9 0.36\n2e-9 0.37\n")
    header, data = measure.read_table(path, 2, stop=2e-9)
    assert header == ["time", "v(out)"]
    assert data.shape == (3, 2)


def test_read_table_rejects_truncated_and_garbled(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(write(tmp_path / "short.txt", "time v(out)\n0 0.35\n1e-9 0.36\n"), 2, stop=2e-9)
    with pytest.raises(MeasureError):
        measure.read_table(write(tmp_path / "cut.txt", "time v(out)\n0 0.35\n1e-9 0.36\n2e-9\n"), 2)
    with pytest.raises(MeasureError):
        measure.read_table(write(tmp_path / "text.txt", "time v(out)\n0 0.35\n1e-9 abc\n2e-9 0.3\n"), 2)
    with pytest.raises(MeasureError):
        measure.read_table(write(tmp_path / "nan.txt", "time v(out)\n0 0.35\n1e-9 nan\n2e-9 0.3\n"), 2)
    with pytest.raises(MeasureError):
        measure.read_table(write(tmp_path / "back.txt", "time v(out)\n0 0.35\n2e-9 0.36\n1e-9 0.3\n"), 2)
    with pytest.raises(MeasureError):
        measure.read_table(write(tmp_path / "empty.txt", ""), 2)
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "missing.txt", 2)


def test_drifting_baseline_is_taken_out():
    time = record()
    ramp = -2e4 * (time - ARRIVAL)
    value = crrc4(time) + ramp
    found = measure.pulse(time, value, ARRIVAL, drift=True)
    assert found["amplitude"] == pytest.approx(0.1, rel=2e-3)
    assert found["peaking"] == pytest.approx(4 * TAU, abs=0.3e-9)
    # a flat baseline under the same ramp reads a lower, earlier peak
    flat = measure.pulse(time, value, ARRIVAL)
    assert flat["amplitude"] < 0.098
    assert flat["peaking"] < 4 * TAU - 1e-9
