"""make trim: the trim search at the three corners, one process a corner, printed as a table."""

import sys
from concurrent.futures import ProcessPoolExecutor

from .bench import trim_result
from .kit import CORNERS
from .measure import MeasureError
from .spice import Context, SimulationError

COLUMNS = (
    ("corner", "{}"), ("code", "{:.0f}"), ("mid code at test_out ns", "{:.1f}"), ("chosen at test_out ns", "{:.1f}"),
    ("at out ns", "{:.1f}"), ("step %", "{:.1f}"), ("test path ns", "{:.1f}"), ("bare-input shift ns", "{:.1f}"),
    ("gain mV/fC", "{:.2f}"),
)
KEYS = (None, "code", "mid_code_test_ns", "test_ns", "peaking_ns", "step_pct", "test_path_ns", "bare_shift_ns", "gain_mv_fc")


def one(corner):
    return corner, trim_result(Context(corner, directory=None))


def main():
    with ProcessPoolExecutor(max_workers=len(CORNERS)) as pool:
        try:
            results = dict(pool.map(one, CORNERS))
        except (MeasureError, SimulationError) as error:
            print(f"trim failed: {error}", file=sys.stderr)
            return 1
    print("| " + " | ".join(name for name, _ in COLUMNS) + " |")
    print("|" + "---|" * len(COLUMNS))
    for corner in CORNERS:
        cells = [corner]
        for (name, form), key in zip(COLUMNS[1:], KEYS[1:]):
            value = results[corner].get(key)
            cells.append(form.format(value) if value is not None else "not measured")
        print("| " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
