"""Idle baseline and the held voltage's room, from the baseline deck's runs at both end codes."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from .measure import MeasureError, read_table
from .spice import ROOT, Context, SimulationError
from .trimmed import deck_body

DECK = ROOT / "benches" / "baseline.sp"
CONTROL = re.compile(r"^\.control\b.*?^\.endc\b[^\n]*", re.MULTILINE | re.DOTALL | re.IGNORECASE)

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


def report(folders):
    """Prints the figures of the runs at both end codes: {code: folder of its run}."""
    for code in CODES:
        _, data = read_table(Path(folders[code]) / "baseline.txt", 5, stop=SECOND[1])
        figures = idle_figures(*data.T)
        print(f"# code {code}: " + ", ".join(f"{name} {value:.4g}" for name, value in figures.items()))
        for name in ("baseline_mv", "hold_margin_mv"):
            print(f"{name} = {figures[name]:.5g}")


def circuit(body):
    """The deck's lines without its .control section."""
    return CONTROL.sub("", body)


def operating_point(context, code, body, start=""):
    """A .nodeset of the operating point at one code, from ngspice's own stepping or from start; None
    where it found none."""
    try:
        found, _ = context.operating_point(f"op_code{code}", f"operating point at code {code}", [circuit(body)],
                                           start=start)
    except SimulationError as error:
        print(f"# operating point at code {code}: {error}", file=sys.stderr)
        return None
    return found


def run(context):
    """Both end codes, each from its own operating point; a code whose operating point ngspice's stepping
    misses starts it from the other code's."""
    bodies = {code: deck_body(DECK, code) for code in CODES}
    starts = {code: operating_point(context, code, bodies[code][1]) for code in CODES}
    for code in CODES:
        if starts[code] is None:
            found = [starts[other] for other in CODES if starts[other] is not None]
            if not found:
                raise MeasureError("no operating point at either end code")
            starts[code] = operating_point(context, code, bodies[code][1], start=found[0])
            if starts[code] is None:
                raise MeasureError(f"no operating point at code {code}, from the other code's either")
    folders = {}
    for code in CODES:
        title, body = bodies[code]
        text = CONTROL.sub(lambda match: starts[code] + "\n" + match.group(0), body, count=1)
        folders[code], _ = context.run(f"baseline_code{code}", title, text, outputs=("baseline.txt",))
    return folders


def main(argv=None):
    parser = argparse.ArgumentParser(description="idle baseline at both end codes")
    parser.add_argument("--corner", default="tt", help="corner when run outside sign-off")
    args = parser.parse_args(argv)
    context = Context(args.corner)
    try:
        report(run(context))
    except (MeasureError, SimulationError, OSError) as error:
        print(f"# baseline failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
