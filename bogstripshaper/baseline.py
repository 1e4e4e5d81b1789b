"""Idle baseline and the held voltage's room, from the baseline deck's runs at both end codes."""

import argparse
import sys
from pathlib import Path

import numpy as np

from .measure import MeasureError, read_table
from .spice import ROOT, Context, SimulationError
from .trimmed import deck_body

DECK = ROOT / "benches" / "baseline.sp"

CODES = (0, 15)
FIRST = (2.0e-6, 2.5e-6)
SECOND = (2.5e-6, 3.0e-6)
# the holder slews at 5 mV/us, so a node still moving at a tenth of that has not settled
DRIFT_LIMIT = 0.5e3


def window_mean(time, value, span):
    inside = (time >= span[0]) & (time <= span[1])
    if inside.sum() < 2:
        raise MeasureError(f"no samples between {span[0]:.3g} and {span[1]:.3g} s")
    return float(np.mean(value[inside]))


def drift(time, value):
    """Slope between the means of the last two windows, in V/s."""
    step = window_mean(time, value, SECOND) - window_mean(time, value, FIRST)
    return step / (SECOND[0] - FIRST[0])


def idle_figures(time, out, hold, low, high):
    """Baseline and hold margins of one settled run; fails where out or the held node still moves."""
    for name, value in (("out", out), ("the held node", hold)):
        slope = drift(time, value)
        if abs(slope) > DRIFT_LIMIT:
            raise MeasureError(f"{name} still moves by {slope * 1e-3:.2f} mV/us, so the baseline has not settled")
    hold_level = window_mean(time, hold, SECOND)
    low_margin = (hold_level - window_mean(time, low, SECOND)) * 1e3
    high_margin = (window_mean(time, high, SECOND) - hold_level) * 1e3
    return {
        "baseline_mv": window_mean(time, out, SECOND) * 1e3,
        "hold_v": hold_level,
        "hold_low_margin_mv": low_margin,
        "hold_high_margin_mv": high_margin,
        "hold_margin_mv": min(low_margin, high_margin),
    }


def report(folder):
    for code in CODES:
        _, data = read_table(Path(folder) / f"baseline_code{code}.txt", 5, stop=SECOND[1])
        figures = idle_figures(*data.T)
        print(f"# code {code}: " + ", ".join(f"{name} {value:.4g}" for name, value in figures.items()))
        for name in ("baseline_mv", "hold_margin_mv"):
            print(f"{name} = {figures[name]:.5g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="idle baseline at both end codes")
    parser.add_argument("--corner", default="tt", help="corner when run outside sign-off")
    args = parser.parse_args(argv)
    context = Context(args.corner)
    try:
        # the deck sets the second end code itself
        title, body = deck_body(DECK, CODES[0])
        folder, _ = context.run("baseline", title, body, outputs=tuple(f"baseline_code{code}.txt" for code in CODES))
        report(folder)
    except (MeasureError, SimulationError, OSError) as error:
        print(f"# baseline failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
