#!/usr/bin/env python3
"""Sequencer logic bench: the self-checking testbench and the reset test, both in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COMPILE_SECONDS = 120
# the bench runs in well under a second, so this only catches a hung simulator
RUN_SECONDS = 300

TESTS = (
    ("sequencer_tb", ("benches/sequencer_tb.sv", "benches/sequencer_model.sv", "rtl/sequencer.sv"), "failures"),
    ("sequencer_reset_tb", ("benches/sequencer_reset_tb.sv", "rtl/sequencer.sv"), "unknown_outputs"),
)
SHOWN = re.compile(r"^(mismatch |unknown at |note: |case .*: \d+ mismatches)")


class LogicError(Exception):
    pass


def read_figure(text, name):
    """The value of the one line 'name = N' that the simulation printed."""
    values = []
    for line in text.splitlines():
        key, equals, value = line.partition("=")
        if not equals or key.strip() != name:
            continue
        value = value.strip()
        if not re.fullmatch(r"\d+", value):
            raise LogicError(f"{name}: unreadable value {value!r}")
        values.append(int(value))
    if len(values) != 1:
        raise LogicError(f"{name}: printed {len(values)} times, expected once")
    return values[0]


def run(command, seconds, log):
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{command[0]} passed its {seconds} s limit") from None
    except OSError as error:
        raise LogicError(f"{command[0]} did not start: {error}") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        sys.stderr.write(done.stdout + done.stderr)
        raise LogicError(f"{command[0]} exited with {done.returncode}, see {log}")
    return done.stdout


def simulate(top, sources, figure, folder):
    image = folder / f"{top}.vvp"
    run(["iverilog", "-g2012", "-o", str(image), "-s", top, *sources], COMPILE_SECONDS, folder / f"{top}.compile.log")
    output = run(["vvp", "-n", str(image)], RUN_SECONDS, folder / f"{top}.log")
    for line in output.splitlines():
        if SHOWN.match(line):
            print(f"# {top}: {line}", file=sys.stderr)
    return read_figure(output, figure)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sequencer")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        figures = [(figure, simulate(top, sources, figure, folder)) for top, sources, figure in TESTS]
    except LogicError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
