"""Pulse and noise measurements on ngspice output: peak, peaking time, pulse shape, INL, ENC."""

import math
import re

import numpy as np

ELECTRON = 1.602176634e-19


class MeasureError(ValueError):
    pass


def read_table(path, columns, stop=None, key_column=0):
    """Numeric columns of an ngspice wrdata file (with wr_singlescale and wr_vecnames).

    Fails on a missing file, a garbled or short line, a non-increasing first column, or,
    when stop is given, a record that ends before it (a truncated run).
    """
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data")
    header, body = lines[0], lines[1:]
    if len(header) != columns:
        raise MeasureError(f"{path} has {len(header)} columns, expected {columns}")
    try:
        data = np.array([[float(value) for value in line] for line in body if len(line) == columns])
    except ValueError as error:
        raise MeasureError(f"{path} has a garbled value: {error}") from error
    if len(data) != len(body):
        raise MeasureError(f"{path} has a short line")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} has a value that is not finite")
    key = data[:, key_column]
    if np.any(np.diff(key) <= 0):
        raise MeasureError(f"{path} is not increasing in its first column")
    if stop is not None and key[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{path} ends at {key[-1]:.4g}, before {stop:.4g}")
    return header, data


def baseline(time, value, before):
    """Mean of the record over the 50 ns before a time."""
    window = (time >= before - 50e-9) & (time < before)
    if window.sum() < 2:
        raise MeasureError(f"no baseline samples before {before:.4g} s")
    return float(np.mean(value[window]))


def peak(time, value, start, stop, polarity=1):
    """Largest excursion in [start, stop]: (time, value), refined by a parabola through three samples."""
    window = np.nonzero((time >= start) & (time <= stop))[0]
    if len(window) < 3:
        raise MeasureError(f"no samples between {start:.4g} and {stop:.4g} s")
    index = window[int(np.argmax(polarity * value[window]))]
    if index in (window[0], window[-1]):
        raise MeasureError("the largest value lies on the window's edge, so no peak was found")
    t0, t1, t2 = time[index - 1:index + 2]
    y0, y1, y2 = value[index - 1:index + 2]
    # parabola through the three samples around the largest one
    denominator = (t0 - t1) * (t0 - t2) * (t1 - t2)
    a = (t2 * (y1 - y0) + t1 * (y0 - y2) + t0 * (y2 - y1)) / denominator
    b = (t2 * t2 * (y0 - y1) + t1 * t1 * (y2 - y0) + t0 * t0 * (y1 - y2)) / denominator
    if a * polarity >= 0:
        return float(time[index]), float(value[index])
    vertex = -b / (2 * a)
    if not t0 <= vertex <= t2:
        return float(time[index]), float(value[index])
    c = y1 - a * t1 * t1 - b * t1
    return float(vertex), float(a * vertex * vertex + b * vertex + c)


def pulse(time, value, arrival, window=1e-6, polarity=1, drift=False):
    """Amplitude over the baseline and peaking time (from the charge's arrival) of one pulse.

    With drift, the baseline is a straight line fitted to the 200 ns before the arrival and carried
    under the pulse, so that a baseline still settling does not bias the peak.
    """
    if drift:
        before = (time >= arrival - 200e-9) & (time < arrival)
        if before.sum() < 5:
            raise MeasureError(f"no baseline samples before {arrival:.4g} s")
        slope, offset = np.polyfit(time[before] - arrival, value[before], 1)
        line = offset + slope * (time - arrival)
        when, top = peak(time, value - line, arrival, arrival + window, polarity)
        amplitude = polarity * top
        level = float(offset)
    else:
        level = baseline(time, value, arrival)
        when, top = peak(time, value, arrival, arrival + window, polarity)
        amplitude = polarity * (top - level)
    if amplitude <= 0:
        raise MeasureError(f"no pulse after {arrival:.4g} s")
    return {"amplitude": amplitude, "peaking": when - arrival, "baseline": level, "time": when}


def shape(time, value, arrival, window=1.5e-6, polarity=1):
    """Pulse width at half height before and after the peak, and the value at twice the peaking time (% of peak)."""
    found = pulse(time, value, arrival, window, polarity)
    signal = polarity * (value - found["baseline"])
    half = found["amplitude"] / 2
    rising = np.nonzero((time >= arrival) & (time <= found["time"]) & (signal < half))[0]
    falling = np.nonzero((time >= found["time"]) & (time <= arrival + window) & (signal < half))[0]
    if len(rising) == 0 or len(falling) == 0:
        raise MeasureError("the pulse does not cross half height on both sides within the window")

    def crossing(index_low, index_high):
        t0, t1 = time[index_low], time[index_high]
        y0, y1 = signal[index_low], signal[index_high]
        return t0 + (half - y0) * (t1 - t0) / (y1 - y0)

    before = crossing(rising[-1], rising[-1] + 1)
    after = crossing(falling[0] - 1, falling[0])
    late = arrival + 2 * found["peaking"]
    if late > time[-1]:
        raise MeasureError("the record ends before twice the peaking time")
    tail = float(np.interp(late, time, signal)) / found["amplitude"] * 100
    return {
        "rise_half": found["time"] - before,
        "fall_half": after - found["time"],
        "tail_pct": tail,
        **found,
    }


def best_line(charges, amplitudes):
    charges = np.asarray(charges, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if len(charges) < 3 or len(charges) != len(amplitudes):
        raise MeasureError("a straight-line fit needs three or more pairs")
    slope, offset = np.polyfit(charges, amplitudes, 1)
    return float(slope), float(offset)


def inl_pct(charges, amplitudes):
    """Largest deviation from the best straight line, in % of the largest charge's amplitude."""
    slope, offset = best_line(charges, amplitudes)
    charges = np.asarray(charges, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    deviation = amplitudes - (slope * charges + offset)
    full = amplitudes[int(np.argmax(charges))]
    if full <= 0:
        raise MeasureError("the largest charge gives no amplitude")
    return float(np.max(np.abs(deviation)) / full * 100)


def integrated_noise(frequency, density):
    """rms value of a noise density (per root hertz) over the record, by the trapezoid rule."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("a noise record needs increasing frequencies")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasureError("a noise density must be finite and not negative")
    return math.sqrt(float(np.trapezoid(density ** 2, frequency)))


def enc_electrons(frequency, density, gain_v_per_coulomb):
    """Equivalent noise charge in electrons: output rms noise over the peak per electron."""
    if gain_v_per_coulomb <= 0:
        raise MeasureError("the gain must be positive")
    return integrated_noise(frequency, density) / (gain_v_per_coulomb * ELECTRON)


def worst(values, key=abs):
    """The value whose key is largest; ties keep the first."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to pick a worst from")
    return max(values, key=key)


# a line of 'print all' at an operating point: a node and its voltage (branch currents hold a '#')
SOLUTION = re.compile(r"^\s*([\w.]+)\s*=\s*(\S+)\s*$", re.MULTILINE)


def nodeset(path):
    """A .nodeset line of every node voltage that 'print all' wrote at an operating point."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    values = []
    for name, value in SOLUTION.findall(text):
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"{name} was printed as {value} in {path}") from None
        if not math.isfinite(number):
            raise MeasureError(f"{name} was printed as {value} in {path}")
        values.append(f"v({name})={number:.9g}")
    if len(values) < 10:
        raise MeasureError(f"{path} holds no operating point")
    return ".nodeset " + " ".join(values)
