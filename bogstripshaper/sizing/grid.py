"""Manufacturing grid of the drawn sizes."""

GRID = 0.005


def snap(value, grid=GRID):
    return round(round(value / grid) * grid, 3)
