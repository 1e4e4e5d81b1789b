"""Plain decks of the channel, each run at the code that its own trim search chooses at its corner and sample."""

import argparse
import re
import sys
from pathlib import Path

from . import channel, events, startup
from .bench import note, trim_search
from .measure import MeasureError
from .spice import CHANNEL, IDLE_LOAD, ROOT, Context, SimulationError, probe_names

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.MULTILINE)
# included by the context's own deck
SUPPLIED = {CHANNEL.resolve(), IDLE_LOAD.resolve()}


def search_code(context, cdet="50p"):
    with channel.Timeline(context, "search", cdet=cdet) as timeline:
        code, test_ns, _ = trim_search(timeline)
    note(f"code {code} chosen, {test_ns:.2f} ns at test_out")
    return code


def deck_body(path, code):
    """The deck's lines below its title, with its own includes made absolute and the trim code set."""
    lines = path.read_text().splitlines()
    if not lines or lines[0].startswith("."):
        raise SimulationError(f"{path} has no title line")
    body = [f".param trim={code}"]
    for line in lines[1:]:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".include":
            target = (ROOT / words[1]).resolve()
            if target in SUPPLIED:
                continue
            if not target.exists():
                raise SimulationError(f"{path} includes {words[1]}, which is missing")
            line = f".include {target}"
        elif head == ".param" and any(word.startswith("trim=") for word in words[1:]):
            raise SimulationError(f"{path} sets its own trim code")
        elif head == ".end":
            continue
        body.append(line)
    return lines[0], "\n".join(body)


def printed_figures(log):
    figures = []
    for name, value in FIGURE.findall(log):
        try:
            figures.append((name, float(value)))
        except ValueError:
            raise MeasureError(f"the deck printed {name} = {value}, which is no number") from None
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="a plain deck of the channel at its trimmed code")
    parser.add_argument("deck", type=Path)
    parser.add_argument("--post", choices=("sim", "injector", "startup"))
    parser.add_argument("--output", action="append", default=[], help="a file that the deck must write")
    parser.add_argument("--corner", default="tt", help="corner when run outside sign-off")
    args = parser.parse_args(argv)
    context = Context(args.corner)
    name = args.deck.stem
    try:
        code = search_code(context)
        title, body = deck_body(ROOT / args.deck, code)
        body = probe_names(body, context.cells.read_text())
        folder, log = context.run(name, title, body, outputs=tuple(args.output))
        if args.post in ("sim", "injector"):
            events.POSTS[args.post](folder, context.vdd, context.netlist)
        elif args.post == "startup":
            startup.report(folder)
        else:
            figures = printed_figures(log)
            if not figures:
                raise MeasureError(f"{args.deck} printed no figure")
            for figure, value in figures:
                print(f"{figure} = {value:.6g}")
        print(f"code = {code}")
    except (MeasureError, SimulationError, OSError) as error:
        print(f"# {name} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
