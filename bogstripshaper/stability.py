"""Stability bench: phase margin of every feedback loop of the channel, by Tian's double injection."""

import os
import re
import sys

import numpy as np

from . import channel
from .loop import break_gate, loop_gain_from_probe, phase_margin
from .measure import MeasureError, read_table
from .spice import CHANNEL, Context, SimulationError, stand_ins, subcircuit
from .trimmed import search_code

# loop name, subcircuit, device whose gate is broken (its fingers in the drawn shaper), instance in the channel,
# test_en
LOOPS = (
    ("csa", "csa", "XM1", "xcsa", 0),
    ("csa_replica", "csa", "XR1", "xcsa", 0),
    ("shift_servo", "csa", "XE2", "xcsa", 0),
    ("stage1", "shaper", "XMS1", "xshaper", 0),
    ("replica", "shaper", "XMR1", "xshaper", 0),
    ("output", "outstage", "XM2", "xoutput", 0),
    ("driver", "outstage", "XM2", "xdriver", 1),
    ("holder", "blh", "XPa1", "xholder", 0),
    ("reference", "blh", "XNv2", "xholder", 0),
    ("test_reference", "blh", "XNt2", "xholder", 1),
)
# the idle driver's loop is open at its divider, so its gain must stay below unity everywhere
OPEN_LOOPS = (
    ("driver_off", "outstage", "XM2", "xdriver", 0),
)
START = 10.0
STOP = 10e9


def probed(cells, top, subckt, device, instance):
    """Cells and channel with the loop of one instance broken; other instances of the same block stay whole."""
    fingers = stand_ins(cells, subckt, device)
    copy = subcircuit(cells, subckt)
    renamed = re.sub(rf"^\.subckt\s+{subckt}\b", f".subckt {subckt}_probe", copy, count=1, flags=re.IGNORECASE | re.MULTILINE)
    renamed = re.sub(r"^\.ends\b.*$", f".ends {subckt}_probe", renamed, count=1, flags=re.IGNORECASE | re.MULTILINE)
    cells = cells + "\n" + break_gate(renamed, f"{subckt}_probe", fingers)
    lines = top.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0] == instance:
            if words[-1] != subckt:
                raise MeasureError(f"{instance} is not an instance of {subckt}")
            words[-1] = f"{subckt}_probe"
            lines[index] = " ".join(words)
            return cells, "\n".join(lines) + "\n"
    raise MeasureError(f"no instance {instance} in the channel")


def operating_point(context, test_en, cdet, code):
    """A .nodeset of the channel's operating point with test_en at this level: the probes are zero at DC,
    so every loop broken at that level starts from it, where gmin stepping from nothing takes thousands of
    iterations for each analysis."""
    start, _ = context.operating_point(f"op_test_en{test_en}", f"operating point at {context.corner}",
                                       channel.bench(context, code, cdet, test_en=test_en))
    return start


def ac_runs(context, loop, subckt, device, instance, test_en, cdet, code, start):
    cells, top = probed(context.cells.read_text(), CHANNEL.read_text(),
                        subckt, device, instance)
    cells_path = context.directory / f"cells_{loop}.spice"
    top_path = context.directory / f"channel_{loop}.spice"
    cells_path.write_text(cells)
    top_path.write_text(top)
    lines = channel.bench(context, code, cdet, test_en=test_en)
    forward = f"xdut.{instance}.loop_gate"
    probe = f"v.xdut.{instance}.vloop"
    # the second sweep swaps the injected voltage for the injected current; alter changes only their ac
    # magnitudes, so the circuit is not loaded again
    body = "\n".join(lines + [
        ".param loop_v=1 loop_i=0",
        start,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac dec 20 {START} {STOP}",
        f"let forward = v({forward})",
        f"alter @{probe}[acmag] = 0",
        f"alter @i.xdut.{instance}.iloop[acmag] = 1",
        f"ac dec 20 {START} {STOP}",
        f"let back = i({probe})",
        "let forward1 = ac1.forward",
        "wrdata loop.txt real(forward1) imag(forward1) real(back) imag(back)",
        ".endc",
    ])
    folder, _ = context.run(f"loop_{loop}", f"loop gain of {loop} at {context.corner}", body, outputs=("loop.txt",),
                            netlist=cells_path, channel=top_path)
    _, data = read_table(folder / "loop.txt", 5, stop=STOP)
    return data[:, 0], loop_gain_from_probe(data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    context = Context(argv[0] if argv else "tt")
    cdet = os.environ.get("SIGNOFF_CDET", "50p")
    margins = {}
    try:
        code = search_code(context, cdet)
        print(f"code = {code}")
        starts = {test_en: operating_point(context, test_en, cdet, code) for test_en in (0, 1)}
        for loop, subckt, device, instance, test_en in LOOPS:
            frequency, gain = ac_runs(context, loop, subckt, device, instance, test_en, cdet, code, starts[test_en])
            margin, crossing = phase_margin(frequency, gain)
            margins[loop] = margin
            print(f"# {loop}: {margin:.1f} deg at {crossing / 1e6:.3g} MHz, loop gain {abs(gain[0]):.3g} at {frequency[0]:.3g} Hz")
            print(f"pm_{loop}_deg = {margin:.4g}")
        for loop, subckt, device, instance, test_en in OPEN_LOOPS:
            frequency, gain = ac_runs(context, loop, subckt, device, instance, test_en, cdet, code, starts[test_en])
            peak = float(np.max(np.abs(gain)))
            print(f"{loop}_max_gain_db = {20 * np.log10(peak):.4g}")
            if peak >= 1:
                raise MeasureError(f"{loop} reaches a loop gain of {peak:.3g}, so it is a closed loop")
    except (MeasureError, SimulationError) as error:
        print(f"stability failed: {error}", file=sys.stderr)
        return 1
    print(f"worst_pm_deg = {min(margins.values()):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
