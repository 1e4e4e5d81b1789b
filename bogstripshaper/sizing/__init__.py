"""Device sizing of the analog blocks from the gm/ID tables, one module a block."""

import importlib

BLOCKS = ("csa", "shaper", "outstage", "blh", "injector", "bias")


def rows(block):
    module = importlib.import_module(f"{__name__}.{block}")
    return module.rows()


def table(block):
    lines = [f"{block}", f"{'device':<12}{'type':<16}{'w um':>9}{'l um':>8}{'m':>4}  reason"]
    for row in rows(block):
        lines.append(
            f"{row['device']:<12}{row['type']:<16}{row['w']:>9.3f}{row['l']:>8.3f}{row.get('m', 1):>4}  {row['reason']}"
        )
    return "\n".join(lines)
