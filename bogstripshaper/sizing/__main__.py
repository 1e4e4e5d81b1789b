import argparse
import sys

from . import BLOCKS, table


def main(argv=None):
    parser = argparse.ArgumentParser(description="print each block's device sizes with the reason")
    parser.add_argument("blocks", nargs="*", help=f"any of {' '.join(BLOCKS)} (default: all)")
    args = parser.parse_args(argv)
    unknown = [block for block in args.blocks if block not in BLOCKS]
    if unknown:
        parser.error(f"unknown block {' '.join(unknown)}")
    for block in args.blocks or BLOCKS:
        print(table(block))
        print()
    return 0


if __name__ == "__main__":
    sys.exit(main())
