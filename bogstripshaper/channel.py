"""The channel in its bench: a trim search on test pulses, then external charges at the chosen code.

The search runs as one transient of SEARCH_SLOTS slots, each with a test pulse (code 6 through the
injector, read at test_out), and the code changes between slots. This is how a tester trims a
channel: it sets a code, waits, fires a pulse, reads the peaking time and moves on. The external
charges then run from a settled start at the chosen code.
"""

from .measure import MeasureError, pulse, read_table, shape
from .session import Session
from .spice import ROOT

SLOT = 2.0e-6
# a new code settles for this long before its test pulse
LEAD = 1.45e-6
INJECT_WIDTH = 0.5e-6
SEARCH_SLOTS = 6
STEP = 2e-9
CHARGE_WIDTH = 2e-9
EDGE = 1e-9
DRIVE = "1k"
CODE_10FC = 6
MID_CODE = 8
TRIM_BITS = 4


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def level(name, node, value):
    return [f"v{name} {node}_source 0 {value}", f"r{name} {node}_source {node} {DRIVE}"]


def edges(name, node, changes, vdd, initial=0):
    """A digital input through 1 kOhm with 1 ns edges: changes is a list of (time, 0 or 1)."""
    points = [(0.0, initial)]
    state = initial
    for time, value in sorted(changes):
        if value != state:
            points += [(time, state), (time + EDGE, value)]
            state = value
    pwl = " ".join(f"{time:.6g} {value * vdd:.4g}" for time, value in points)
    return [f"v{name} {node}_source 0 pwl({pwl})", f"r{name} {node}_source {node} {DRIVE}"]


def charge(events):
    """Electrons arriving on the strip: 2 ns current pulses out of the input node, one per (start, fC)."""
    points = [(0.0, 0.0)]
    for start, femtocoulomb in sorted(events):
        current = femtocoulomb * 1e-15 / (CHARGE_WIDTH - 0.5e-9)
        points += [(start, 0.0), (start + 0.5e-9, current), (start + CHARGE_WIDTH - 0.5e-9, current),
                   (start + CHARGE_WIDTH, 0.0)]
    pwl = " ".join(f"{time:.9g} {value:.6g}" for time, value in points)
    return f"iq in 0 pwl({pwl})"


def arrival(start):
    """The charge's arrival: the centroid of its current pulse."""
    return start + CHARGE_WIDTH / 2


def bench(context, trim, cdet="50p", events=(), code=CODE_10FC, inject=(), test_en=0, rst_n=1, noise_input=False):
    lines = [f".param trim={trim} cdet={cdet}", f".include {ROOT / 'benches' / 'fixture.inc'}", "cdet in 0 {cdet}"]
    lines.append(charge(events) if events else f"iq in 0 dc 0 ac {int(noise_input)}")
    for index, bit in enumerate(bits(code, 5)):
        lines += level(f"code{index}", f"code{index}", bit * context.vdd)
    lines += edges("inject", "inject", [change for pair in inject for change in ((pair[0], 1), (pair[1], 0))],
                   context.vdd)
    lines += level("test_en", "test_en", test_en * context.vdd)
    lines += level("rst_n", "rst_n", rst_n * context.vdd)
    return lines


def slot_start(index):
    return index * SLOT


def event_start(index):
    """When a slot's test pulse rises or its external charge starts."""
    return slot_start(index) + LEAD


class Timeline:
    """One transient of test pulses in which the code changes between slots, then a settled run of external charges."""

    NODES = ("out", "test_out", "xdut.xinjector.bot", "inject")

    def __init__(self, context, name, charges=(), cdet="50p", trim=MID_CODE):
        self.context = context
        self.name = name
        self.cdet = cdet
        self.charges = list(charges)
        self.trim = trim
        self.slot = 0
        self.slots = SEARCH_SLOTS
        injections = [(event_start(index), event_start(index) + INJECT_WIDTH) for index in range(SEARCH_SLOTS)]
        lines = bench(context, trim, cdet, inject=injections, test_en=1)
        lines += [".options method=gear", f".save {' '.join(f'v({node})' for node in self.NODES)}"]
        self.session = Session(context, name, f"{name} at {context.corner}", "\n".join(lines))
        self.started = False

    def set_trim(self, code):
        if code == self.trim:
            return
        for index, bit in enumerate(bits(code, TRIM_BITS)):
            self.session.command(f"alter vtrim{index} dc = {bit * self.context.vdd}")
        self.trim = code

    def run_to(self, time):
        self.session.command(f"stop when time = {time:.9g}")
        if not self.started:
            self.session.command(f"tran {STEP} {self.slots * SLOT:.9g} 0 {STEP}")
            self.started = True
        else:
            self.session.command("resume")

    def record(self):
        path = self.session.folder / "wave.txt"
        path.unlink(missing_ok=True)
        vectors = " ".join(f"v({node})" for node in self.NODES)
        self.session.command("set wr_singlescale")
        self.session.command("set wr_vecnames")
        self.session.command(f"wrdata {path.name} {vectors}")
        _, data = read_table(path, 1 + len(self.NODES))
        return data

    def test_pulse(self, code):
        """Peaking time and amplitude at test_out of the next search slot's test pulse, at this code."""
        if self.slot >= SEARCH_SLOTS:
            raise MeasureError("no search slot left")
        self.set_trim(code)
        index = self.slot
        self.run_to(slot_start(index + 1))
        self.slot += 1
        data = self.record()
        time = data[:, 0]
        found = pulse(time, data[:, 2], event_start(index) + EDGE / 2, window=INJECT_WIDTH - 50e-9, drift=True)
        plate = data[:, 3]
        rise = event_start(index)
        before = plate[(time > rise - 50e-9) & (time < rise)]
        after = plate[(time > rise + 300e-9) & (time < rise + INJECT_WIDTH - 20e-9)]
        if len(before) == 0 or len(after) == 0:
            raise MeasureError("no samples around the injection step")
        found["step"] = float(before.mean() - after.mean())
        found["code"] = code
        return found

    def external(self, code, with_shape=False, probes=()):
        """Every external charge of the run at one code, each at out, in normal mode (test_en low) from a settled start.

        probes: inner nodes also recorded; their records come back under "probes" in the last result,
        beside the record of out.
        """
        slots = len(self.charges)
        stop = slots * SLOT
        events = [(event_start(index), femtocoulomb) for index, femtocoulomb in enumerate(self.charges)]
        lines = bench(self.context, code, self.cdet, events=events, test_en=0)
        vectors = " ".join(f"v({node})" for node in ("out",) + tuple(probes))
        body = "\n".join(lines + [
            ".options method=gear",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            f"save {vectors}",
            f"tran {STEP} {stop:.9g} 0 {STEP}",
            f"wrdata wave.txt {vectors}",
            ".endc",
        ])
        folder, _ = self.context.run(f"{self.name}_external", f"{self.name} external charge at {self.context.corner}",
                                     body, outputs=("wave.txt",))
        _, data = read_table(folder / "wave.txt", 2 + len(probes), stop=stop)
        results = []
        for index, femtocoulomb in enumerate(self.charges):
            start = arrival(event_start(index))
            if with_shape:
                found = shape(data[:, 0], data[:, 1], start, SLOT - LEAD + 0.3e-6)
            else:
                found = pulse(data[:, 0], data[:, 1], start, 0.6e-6)
            found["charge_fc"] = femtocoulomb
            results.append(found)
        results[-1]["probes"] = {node: data[:, 2 + index] for index, node in enumerate(probes)}
        results[-1]["time"] = data[:, 0]
        results[-1]["out"] = data[:, 1]
        return results

    def close(self):
        self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
