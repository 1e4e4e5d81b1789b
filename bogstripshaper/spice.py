"""Runs ngspice decks of the channel, under sign-off or on their own."""

import os
import re
import subprocess
from pathlib import Path

from .kit import CORNERS, header
from .measure import MeasureError, nodeset

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("csa", "shaper", "outstage", "blh", "injector", "bias")
IDLE_LOAD = ROOT / "build" / "bench" / "outstage_x63.spice"
CHANNEL = ROOT / "circuit" / "channel.spice"
# ngspice tries source stepping last; where it fails, the analysis goes on from wherever stepping left off
STEPPING_FAILED = re.compile(r"source stepping failed", re.IGNORECASE)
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


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
# the diffusion geometry of a MOS, which adds up over its fingers; everything else must be equal to merge
DIFFUSION = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd", "nrd": "nrs", "nrs": "nrd"}


def number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise SimulationError(f"{text} is no number")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def merge_parallel(text):
    """Netlist text in which the devices of a subcircuit that lie in parallel are one device with m and mult.

    An extraction gives every finger of a drawn device as its own instance, and each instance of a kit
    device expands the kit's whole subcircuit with its model bins, so the drawn shaper costs ngspice ten
    times the devices of its schematic. Fingers with the same model, nets (drain and source either way
    round, their diffusions swapped with them), width, length and other parameters are one device m
    times as wide: the merged device takes m, and mult for the kit's mismatch, which it scales by
    1/sqrt(w l mult) as for m fingers drawn apart, and the mean of the fingers' diffusion areas and
    perimeters, so their sums are kept. Wiring, parasitic capacitors and devices that already carry m
    or mult are left as they are. The merged device keeps the name of its first finger.
    """
    lines = re.sub(r"\n\+", " ", text).splitlines()
    out = []
    groups = None
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            groups = {}
            out.append(line)
            continue
        if head.startswith(".ends") and groups is not None:
            for name, nets, model, params, count in groups.values():
                if model is None:
                    out.append(name)
                    continue
                params = dict(params, **{key: f"{value / count:.9g}" for key, value in params.items()
                                        if key in DIFFUSION})
                if count > 1:
                    out.append(f"* {name}: {count} parallel devices of the netlist")
                    params.update(m=str(count), mult=str(count))
                out.append(" ".join([name, *nets, model] + [f"{key}={value}" for key, value in params.items()]))
            groups = None
            out.append(line)
            continue
        if groups is None or not head.startswith("x") or "$" in line:
            out.append(line)
            continue
        plain = [word for word in words[1:] if "=" not in word]
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        model = plain[-1] if plain else ""
        if not model.lower().startswith("sky130_fd_pr__") or "m" in params or "mult" in params:
            groups[("alone", len(groups))] = (line, None, None, None, 1)
            continue
        nets = plain[:-1]
        try:
            for key in DIFFUSION:
                if key in params:
                    params[key] = number(params[key])
        except SimulationError as error:
            raise SimulationError(f"{words[0]}: {error}") from None
        # a MOS is compared with its drain and source in name order; a finger the other way round
        # has its diffusions swapped when it is added to the first
        turned = "fet" in model.lower() and len(nets) == 4 and nets[2].lower() < nets[0].lower()
        upright = {SWAPPED.get(key, key): value for key, value in params.items()} if turned else params
        order = [nets[2], nets[1], nets[0], nets[3]] if turned else nets
        same = tuple(sorted((key, value) for key, value in upright.items() if key not in DIFFUSION))
        key = (model.lower(), tuple(net.lower() for net in order), same)
        if key in groups:
            name, first_nets, first_model, total, count = groups[key]
            first_turned = "fet" in model.lower() and first_nets != order
            added = {SWAPPED.get(item, item): value for item, value in upright.items()} if first_turned else upright
            for item in DIFFUSION:
                if item in total:
                    total[item] += added.get(item, 0.0)
            groups[key] = (name, first_nets, first_model, total, count + 1)
        else:
            groups[key] = (words[0], nets, model, params, 1)
    return "\n".join(out) + "\n"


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

    @property
    def cells(self):
        """The cells as the decks include them: the netlist with its parallel devices merged (merge_parallel)."""
        text = merge_parallel(self.netlist.read_text())
        path = self.directory / "cells_merged.spice"
        if not path.exists() or path.read_text() != text:
            temporary = path.with_name(f".cells_merged.{os.getpid()}")
            temporary.write_text(text)
            os.replace(temporary, path)
        return path

    def deck(self, title, body, netlist=None, channel=None):
        """A deck of the channel; netlist and channel replace the cells and the top level for a probed run."""
        return "\n".join([
            title,
            f".include {self.header}",
            f".include {netlist or self.cells}",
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

    def operating_point(self, name, title, lines, start="", prints=()):
        """(.nodeset of every node voltage, log) of one .op of the circuit lines, from start where given.

        A later deck of the same circuit that starts from this nodeset converges without stepping. Fails
        where ngspice's stepping failed, because its last iterate is no operating point.
        """
        control = [start, ".control", "set num_threads=1", "op", *prints, "print all > solution.txt", ".endc"]
        folder, log = self.run(name, title, "\n".join([*lines, *control]), outputs=("solution.txt",))
        if STEPPING_FAILED.search(log):
            raise SimulationError(f"ngspice found no operating point in {folder}: source stepping failed")
        try:
            return nodeset(folder / "solution.txt"), log
        except MeasureError as error:
            raise SimulationError(str(error)) from None
