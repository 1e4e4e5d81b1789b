"""Stability bench: phase margin of every feedback loop of the channel, by Tian's double injection."""

import math
import os
import sys

import numpy as np

from . import channel
from .loop import break_gate, loop_gain, phase_margin
from .measure import MeasureError, read_table
from .spice import SimulationError

# loop name, subcircuit, device whose gate is broken, instance path of that subcircuit, test mode
LOOPS = (
    ("csa", "csa", "XM1", "xdut.xcsa", 0),
)
START = 10.0
STOP = 10e9


def ac_runs(context, loop, subckt, device, path, test_en, cdet):
    netlist = break_gate(context.netlist.read_text(), subckt, device)
    patched = context.directory / f"cells_{loop}.spice"
    patched.write_text(netlist)
    lines = channel.bench(context, channel.MID_CODE, cdet, test_en=test_en)
    forward = f"{path}.loop_gate"
    body = "\n".join(lines + [
        ".param loop_v=1 loop_i=0",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac dec 20 {START} {STOP}",
        f"let forward = v({forward})",
        # the probe holds forward minus return at the injected volt
        "let tv = (1-forward)/forward",
        "alterparam loop_v=0",
        "alterparam loop_i=1",
        "reset",
        f"ac dec 20 {START} {STOP}",
        f"let tm = i(v.{path}.vloop)/(1-i(v.{path}.vloop))",
        "let tv1 = ac1.tv",
        "wrdata loop.txt real(tv1) imag(tv1) real(tm) imag(tm)",
        ".endc",
    ])
    # the patched cells replace the plain ones in this run
    original = context.netlist
    context.netlist = patched
    try:
        folder, _ = context.run(f"loop_{loop}", f"loop gain of {loop} at {context.corner}", body, outputs=("loop.txt",))
    finally:
        context.netlist = original
    _, data = read_table(folder / "loop.txt", 5, stop=STOP)
    frequency = data[:, 0]
    tv = data[:, 1] + 1j * data[:, 2]
    tm = data[:, 3] + 1j * data[:, 4]
    return frequency, loop_gain(tv, tm)


def main():
    from .spice import Context

    context = Context(sys.argv[1] if len(sys.argv) > 1 else "tt")
    cdet = os.environ.get("SIGNOFF_CDET", "50p")
    margins = {}
    try:
        for loop, subckt, device, path, test_en in LOOPS:
            frequency, gain = ac_runs(context, loop, subckt, device, path, test_en, cdet)
            margin, crossing = phase_margin(frequency, gain)
            margins[loop] = margin
            print(f"# {loop}: {margin:.1f} deg at {crossing / 1e6:.3g} MHz, dc loop gain {abs(gain[0]):.3g}",
                  file=sys.stderr)
            print(f"pm_{loop}_deg = {margin:.4g}")
    except (MeasureError, SimulationError) as error:
        print(f"# stability failed: {error}", file=sys.stderr)
        return 1
    print(f"worst_pm_deg = {min(margins.values()):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
