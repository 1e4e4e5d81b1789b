"""gm/ID tables of nfet_01v8 and pfet_01v8, swept in ngspice, and their lookup."""

import argparse
import csv
import math
import subprocess
import tempfile
from pathlib import Path

import numpy as np

from .kit import CORNERS, header

LENGTHS = (0.15, 0.25, 0.5, 1.0, 2.0, 4.0)
WIDTH = 5.0
VDS = 0.9
STEP = 0.005
TABLE_DIR = Path("build/gmid")
COLUMNS = ("length", "vgs", "id_w", "gm_id", "gm_gds", "vdsat", "ft")
PARAMS = ("id", "gm", "gds", "vdsat", "cgg")


def deck(device, corner):
    sign = 1 if device == "nfet" else -1
    lines = [f"gm/id sweep of {device}_01v8 at {corner}", header(corner).rstrip()]
    lines.append("vg g 0 0")
    for index, length in enumerate(LENGTHS):
        lines.append(f"vd{index} d{index} 0 {sign * VDS}")
        lines.append(
            f"xm{index} d{index} g 0 0 sky130_fd_pr__{device}_01v8 w={WIDTH} l={length} "
            f"ad={WIDTH * 0.29:.3f} as={WIDTH * 0.29:.3f} pd={2 * (WIDTH + 0.29):.2f} ps={2 * (WIDTH + 0.29):.2f}"
        )
    vectors = []
    for index in range(len(LENGTHS)):
        for name in PARAMS:
            vectors.append(f"@m.xm{index}.msky130_fd_pr__{device}_01v8[{name}]")
    lines += [
        ".control",
        "set num_threads=1",
        "save " + " ".join(vectors),
        f"dc vg 0 {sign * 1.8} {sign * STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata sweep.txt " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse_sweep(text, device):
    """Rows of the wrdata file as table rows; fails on a short or garbled file."""
    lines = [line.split() for line in text.strip().splitlines()]
    if len(lines) < 3:
        raise ValueError("sweep output is empty")
    names, body = lines[0], lines[1:]
    expected = 1 + len(LENGTHS) * len(PARAMS)
    if len(names) != expected:
        raise ValueError(f"sweep output has {len(names)} columns, expected {expected}")
    rows = []
    for fields in body:
        if len(fields) != expected:
            raise ValueError("sweep output has a short line")
        values = [float(value) for value in fields]
        vgs = abs(values[0])
        for index, length in enumerate(LENGTHS):
            base = 1 + index * len(PARAMS)
            current, gm, gds, vdsat, cgg = (abs(v) for v in values[base:base + len(PARAMS)])
            if current <= 0 or gm <= 0 or gds <= 0:
                continue
            rows.append({
                "length": length,
                "vgs": vgs,
                "id_w": current / WIDTH,
                "gm_id": gm / current,
                "gm_gds": gm / gds,
                "vdsat": vdsat,
                "ft": gm / (2 * math.pi * cgg) if cgg > 0 else 0.0,
            })
    expected_points = int(round(1.8 / STEP)) + 1
    if len(body) != expected_points:
        raise ValueError(f"sweep output has {len(body)} points, expected {expected_points}")
    return rows


def sweep(device, corner, out_dir=TABLE_DIR):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=out_dir) as work:
        deck_path = Path(work) / "sweep.sp"
        deck_path.write_text(deck(device, corner))
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work, capture_output=True, text=True)
        output = Path(work) / "sweep.txt"
        if result.returncode != 0 or not output.exists():
            raise RuntimeError(f"ngspice failed on the {device} sweep at {corner}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        rows = parse_sweep(output.read_text(), device)
    path = out_dir / f"{device}_{corner}.csv"
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    return path


class Table:
    def __init__(self, rows, device, corner):
        if not rows:
            raise ValueError(f"empty gm/id table for {device} at {corner}")
        self.device = device
        self.corner = corner
        self.rows = rows
        self.lengths = sorted({row["length"] for row in rows})

    @classmethod
    def load(cls, device, corner, table_dir=TABLE_DIR):
        path = Path(table_dir) / f"{device}_{corner}.csv"
        with path.open() as handle:
            reader = csv.DictReader(handle)
            if tuple(reader.fieldnames or ()) != COLUMNS:
                raise ValueError(f"{path} has columns {reader.fieldnames}")
            rows = [{key: float(value) for key, value in row.items()} for row in reader]
        return cls(rows, device, corner)

    def curve(self, length):
        if length not in self.lengths:
            raise KeyError(f"length {length} um is not swept; swept: {self.lengths}")
        rows = [row for row in self.rows if row["length"] == length]
        return {key: np.array([row[key] for row in rows]) for key in COLUMNS}

    def at(self, L, gm_id):
        """Operating point of a device of length L at the given gm/ID (strong-inversion side)."""
        curve = self.curve(L)
        # gm/id falls with vgs above threshold: interpolate on the falling branch
        peak = int(np.argmax(curve["gm_id"]))
        falling = {key: values[peak:] for key, values in curve.items()}
        if not falling["gm_id"][-1] <= gm_id <= falling["gm_id"][0]:
            raise ValueError(
                f"gm/id {gm_id} is outside {falling['gm_id'][-1]:.1f}..{falling['gm_id'][0]:.1f} "
                f"for {self.device} L={L} at {self.corner}"
            )
        order = np.argsort(falling["gm_id"])
        point = {key: float(np.interp(gm_id, falling["gm_id"][order], values[order])) for key, values in falling.items()}
        point["gm_id"] = gm_id
        return point


def load(device, corner, table_dir=TABLE_DIR):
    return Table.load(device, corner, table_dir)


def main(argv=None):
    parser = argparse.ArgumentParser(description="sweep nfet_01v8 and pfet_01v8 into gm/id tables")
    parser.add_argument("--out", default=str(TABLE_DIR))
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    args = parser.parse_args(argv)
    for corner in args.corner or list(CORNERS):
        for device in ("nfet", "pfet"):
            print(sweep(device, corner, args.out))


if __name__ == "__main__":
    main()
