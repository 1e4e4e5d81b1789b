"""Runs ngspice decks of the channel, under sign-off or on their own."""

import os
import re
import subprocess
from pathlib import Path

from .kit import CORNERS, header

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("csa", "shaper", "outstage", "blh", "injector", "bias")
IDLE_LOAD = ROOT / "build" / "bench" / "outstage_x63.spice"
CHANNEL = ROOT / "circuit" / "channel.spice"
FAILURE = re.compile(r"^(error|.*\berror\b|.*fatal|.*singular matrix|.*timestep too small)", re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def subcircuit(text, name):
    """The text of one subcircuit, from its .subckt line to its .ends line."""
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*\n?", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise SimulationError(f"no subcircuit {name} in the netlist")
    return match.group(0)


def instances(text, subckt):
    """[(name, nodes, model)] of the X devices of one subcircuit, continuation lines joined."""
    body = re.sub(r"\n\+", " ", subcircuit(text, subckt))
    found = []
    for line in body.splitlines()[1:]:
        words = line.split(" $")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        found.append((words[0], plain[:-1], plain[-1]))
    return found


def fingers(text, subckt, nets):
    """Names of the MOS devices of one subcircuit with these drain, gate and source nets, drain and
    source either way round: every finger of one schematic device in an extraction."""
    drain, gate, source = (net.lower() for net in nets)
    return [
        name for name, nodes, model in instances(text, subckt)
        if "fet" in model.lower() and len(nodes) >= 3 and nodes[1].lower() == gate
        and {nodes[0].lower(), nodes[2].lower()} == {drain, source}
    ]


def stand_ins(text, subckt, device, cell=None):
    """The devices of a netlist that stand for one schematic device: the device itself where the
    netlist has it, else every finger with its nets in the schematic circuit/CELL.spice."""
    same = [name for name, _, _ in instances(text, subckt) if name.lower() == device.lower()]
    if same:
        return same
    cell = cell or subckt
    schematic = {name.lower(): (nodes, model) for name, nodes, model in instances((ROOT / "circuit" / f"{cell}.spice").read_text(), cell)}
    if device.lower() not in schematic:
        raise SimulationError(f"no device {device} in the schematic of {cell}")
    nodes, model = schematic[device.lower()]
    if "fet" not in model.lower():
        raise SimulationError(f"{device} of {cell} is no MOS, so its extraction cannot be found by its nets")
    found = fingers(text, subckt, nodes[:3])
    if not found:
        raise SimulationError(f"no device of {subckt} has the nets {' '.join(nodes[:3])} of {device}")
    return found


def probe_names(body, netlist_text, channel_text=None):
    """Deck text whose device probes (@m.xdut.INSTANCE.DEVICE.) name, for a drawn cell, the first
    finger that stands for the schematic device. Fingers share their drain, gate and source nets."""
    cells = {}
    for line in (channel_text or CHANNEL.read_text()).splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and len(words) > 1:
            cells[words[0].lower()] = words[-1]

    def rename(match):
        instance, device = match.group(1).lower(), match.group(2)
        if instance not in cells:
            raise SimulationError(f"the deck probes {instance}, which is no instance of the channel")
        cell = cells[instance]
        return f"@m.xdut.{instance}.{stand_ins(netlist_text, cell, device)[0].lower()}."

    return re.sub(r"@m\.xdut\.(\w+)\.(\w+)\.", rename, body, flags=re.IGNORECASE)


class Context:
    """Where a bench runs, the models and cells it includes, and its corner."""

    def __init__(self, corner=None, directory=None):
        if os.environ.get("SIGNOFF_HEADER"):
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.directory = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.seed = os.environ.get("SIGNOFF_SEED") or None
        else:
            self.corner = corner or "tt"
            self.directory = Path(directory or ROOT / "build" / "run" / self.corner).resolve()
            self.directory.mkdir(parents=True, exist_ok=True)
            self.header = self.directory / "header.spice"
            self.header.write_text(header(self.corner))
            self.netlist = self.directory / "cells.spice"
            self.netlist.write_text("".join((ROOT / "circuit" / f"{cell}.spice").read_text() + "\n" for cell in CELLS))
            self.vdd = CORNERS[self.corner]["vdd"]
            self.temp = CORNERS[self.corner]["temp"]
            self.seed = None
        self.directory.mkdir(parents=True, exist_ok=True)
        if not IDLE_LOAD.exists():
            raise SimulationError(f"{IDLE_LOAD} is missing; make builds it")

    def deck(self, title, body, netlist=None, channel=None):
        """A deck of the channel; netlist and channel replace the cells and the top level for a probed run."""
        return "\n".join([
            title,
            f".include {self.header}",
            f".include {netlist or self.netlist}",
            f".include {channel or CHANNEL}",
            f".include {IDLE_LOAD}",
            body.rstrip(),
            ".end",
            "",
        ])

    def run(self, name, title, body, outputs=(), netlist=None, channel=None):
        """Runs one deck in its own folder; fails on an ngspice error or a missing output file."""
        folder = self.directory / name
        folder.mkdir(parents=True, exist_ok=True)
        for output in outputs:
            (folder / output).unlink(missing_ok=True)
        (folder / "deck.sp").write_text(self.deck(title, body, netlist, channel))
        environment = dict(os.environ, ROOT=str(ROOT))
        result = subprocess.run(
            ["ngspice", "-b", str(folder / "deck.sp")], cwd=folder, capture_output=True, text=True, env=environment
        )
        log = result.stdout + result.stderr
        (folder / "deck.log").write_text(log)
        failure = FAILURE.search(log)
        if result.returncode != 0 or failure:
            line = failure.group(0) if failure else f"exit {result.returncode}"
            raise SimulationError(f"ngspice failed in {folder}: {line}")
        for output in outputs:
            if not (folder / output).exists():
                raise SimulationError(f"ngspice wrote no {output} in {folder}")
        return folder, log
