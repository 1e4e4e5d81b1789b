"""Start-up time: from the start of the supply ramp until out stays within a band of its final value."""

from pathlib import Path

import numpy as np

from .measure import MeasureError, read_table

BAND = 0.012
FINAL_WINDOW = 50e-6
# a channel that settles anywhere but on the baseline has not started up
BASELINE_LOW = 0.338
BASELINE_HIGH = 0.362


def settle_time(time, out, band=BAND, final_window=FINAL_WINDOW):
    """Last time that out lies outside final +- band; the final value is the mean of the last window."""
    if time[-1] - time[0] < 4 * final_window:
        raise MeasureError("the record is too short to find a final value")
    tail = time >= time[-1] - final_window
    final = float(np.mean(out[tail]))
    before = (time >= time[-1] - 2 * final_window) & ~tail
    if abs(float(np.mean(out[before])) - final) > band / 4:
        raise MeasureError("out still moves over the last two windows, so it has not settled")
    if not BASELINE_LOW <= final <= BASELINE_HIGH:
        raise MeasureError(f"out settles at {final * 1e3:.1f} mV, outside the baseline's {BASELINE_LOW * 1e3:.0f} to "
                           f"{BASELINE_HIGH * 1e3:.0f} mV")
    outside = np.nonzero(np.abs(out - final) > band)[0]
    if len(outside) == 0:
        return float(time[0]), final
    return float(time[outside[-1] + 1]), final


def report(folder):
    _, data = read_table(Path(folder) / "startup.txt", 3)
    settle, final = settle_time(data[:, 0], data[:, 1])
    print(f"settle_us = {settle * 1e6:.4g}")
    print(f"final_mv = {final * 1e3:.4g}")
