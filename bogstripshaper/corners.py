"""make corners: the shortest benches once at every crossing of the specification's ranges, as one table."""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from .spice import ROOT

CONFIG = Path("corners/crossings.toml")
LOCKED = ("tt", "slow_cold", "fast_hot")
BENCHES = ("trim", "noise", "sim", "headroom")
SUMMARY = re.compile(r"^(\w+) (\S+)(?: cdet=(\S+))?: (.*)$")
PAIR = re.compile(r"(\w+)=(-?[0-9.eE+-]+)")
COLUMNS = (
    ("code", "trim", "code", "{:.0f}"),
    ("peaking time, ns", "trim", "peaking_ns", "{:.1f}"),
    ("step at the code, %", "trim", "step_pct", "{:.1f}"),
    ("gain, mV/fC", "trim", "gain_mv_fc", "{:.2f}"),
    ("ENC at 50 pF, e", "noise", "enc_e", "{:.0f}"),
    ("worst event error, %", "sim", "event_error_pct", "{:.2f}"),
    ("headroom, mV", "headroom", "min_margin_mv", "{:.0f}"),
)


def crossings(config):
    corners = tomllib.loads(config.read_text())["corner"]
    return [corner for corner in corners if corner["name"] not in LOCKED]


def parse(output):
    """{(bench, corner): {figure: value}} from the summary lines of signoff sim; a failed run maps to its reason."""
    results = {}
    for line in output.splitlines():
        match = SUMMARY.match(line)
        if not match or match.group(1) not in BENCHES:
            continue
        bench, corner, cdet, rest = match.groups()
        if bench == "noise" and cdet not in (None, "50p"):
            continue
        pairs = dict((name, float(value)) for name, value in PAIR.findall(rest))
        key = (bench, corner)
        if not pairs:
            results[key] = rest.strip()
        elif not isinstance(results.get(key), str):
            results[key] = pairs
    return results


def passives(corner):
    return corner.get("res", "typical") if corner.get("res") == corner.get("cap") else f"{corner.get('res')}/{corner.get('cap')}"


def table(points, results):
    heads = ["point", "process", "vdd, V", "temp, C", "res and cap"] + [column[0] for column in COLUMNS]
    lines = ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    misses = []
    for corner in points:
        name = corner["name"]
        cells = [name, corner["process"], f"{corner['vdd']:.2f}", f"{corner['temp']}", passives(corner)]
        for _, bench, figure, form in COLUMNS:
            found = results.get((bench, name))
            if isinstance(found, dict) and figure in found:
                cells.append(form.format(found[figure]))
            else:
                cells.append("failed")
                misses.append(f"{name} {bench}: {found if isinstance(found, str) else 'no ' + figure}")
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n", misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="the shortest benches at every crossing of the ranges")
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--out", type=Path, default=Path("build/corners"))
    parser.add_argument("--schematic", action="store_true", help="the shaper's schematic in place of its extraction")
    args = parser.parse_args(argv)
    points = crossings(ROOT / CONFIG)
    command = ["signoff", "sim", str(CONFIG), *BENCHES, "--corner", ",".join(corner["name"] for corner in points),
               "--samples", "0", "-j", str(args.jobs), "--out", str(args.out)] + (["--schematic"] if args.schematic else [])
    print(" ".join(command), file=sys.stderr)
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    (out / "sim.log").write_text(run.stdout + run.stderr)
    text, misses = table(points, parse(run.stdout))
    (out / "table.md").write_text(text)
    print(text)
    for miss in misses:
        print(f"failed: {miss}")
    return 0 if run.returncode == 0 and not misses else 1


if __name__ == "__main__":
    sys.exit(main())
