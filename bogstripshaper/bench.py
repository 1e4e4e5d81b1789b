"""Command benches of the channel: trim, gain, inl and noise, each after its own trim search."""

import argparse
import math
import os
import re
import sys

from . import channel
from .measure import MeasureError, enc_electrons, inl_pct, read_table
from .spice import Context, SimulationError, instances
from .trim import search

TARGET_NS = 170.0
# test_out peaks later than out for the same charge, by 4.4, 7.4 and 6.4 ns at tt, slow_cold and
# fast_hot on the extracted shaper (trim bench); the constant centres out between them
TEST_PATH_NS = 5.9
INL_CHARGES = (2, 5, 10, 20, 30, 40)
# differential inputs of the biquads' OTAs: input, damping and feedback, integrators
OTA_INPUTS = (
    ("xdut.xshaper.tap", "xdut.xshaper.rtap"),
    ("xdut.xshaper.n1", "xdut.vcm"),
    ("xdut.xshaper.b1", "xdut.vcm"),
    ("xdut.xshaper.n3", "xdut.vcm"),
    ("xdut.bq2", "xdut.vcm"),
)


def figure(bench, name, value):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{bench}.{name} has no value")
    print(f"{name} = {value:.6g}")


def note(text):
    print(f"# {text}", file=sys.stderr)


def trim_search(timeline):
    def measure(code):
        found = timeline.test_pulse(code)
        note(f"code {code}: {found['peaking'] * 1e9:.2f} ns at test_out")
        return found["peaking"] * 1e9

    code, peaking, order = search(measure, TARGET_NS + TEST_PATH_NS)
    return code, peaking, dict(order)


def trim_result(context, bare=True):
    """Trim search at one corner, then the peaking time at out for external charge at the chosen code."""
    with channel.Timeline(context, "trim", charges=[10.0]) as timeline:
        code, test_ns, measured = trim_search(timeline)
        out = timeline.external(code, with_shape=True)[0]
    peaking = out["peaking"] * 1e9
    result = {
        "peaking_ns": peaking,
        "code": code,
        "test_ns": test_ns,
        "test_path_ns": test_ns - peaking,
        "tail_pct": out["tail_pct"],
        "rise_half_ns": out["rise_half"] * 1e9,
        "fall_half_ns": out["fall_half"] * 1e9,
        "gain_mv_fc": out["amplitude"] * 1e3 / 10.0,
    }
    neighbours = [measured[c] for c in (code - 1, code + 1) if c in measured]
    if neighbours:
        result["step_pct"] = max(abs(n - test_ns) for n in neighbours) / test_ns * 100
    if channel.MID_CODE in measured:
        result["mid_code_test_ns"] = measured[channel.MID_CODE]
    if bare:
        with channel.Timeline(context, "trim_bare", charges=[10.0], cdet="2p") as timeline:
            bare_code, _, _ = trim_search(timeline)
            found = timeline.external(code)[0]
        result["bare_shift_ns"] = peaking - found["peaking"] * 1e9
        result["bare_code"] = bare_code
    return result


def run_trim(context):
    result = trim_result(context, bare=context.seed is None)
    for name in ("peaking_ns", "code", "test_path_ns", "step_pct", "mid_code_test_ns", "tail_pct",
                 "rise_half_ns", "fall_half_ns", "gain_mv_fc", "bare_shift_ns", "bare_code"):
        if name in result:
            figure("trim", name, result[name])


def run_gain(context):
    with channel.Timeline(context, "gain", charges=[10.0]) as timeline:
        code, _, _ = trim_search(timeline)
        out = timeline.external(code)[0]
    figure("gain", "gain_mv_fc", out["amplitude"] * 1e3 / 10.0)
    figure("gain", "code", code)
    figure("gain", "baseline_mv", out["baseline"] * 1e3)


def largest_swing(time, records, pairs, arrival, window=1e-6):
    """Largest excursion of any pair's difference from its value just before the charge arrives."""
    before = (time >= arrival - 100e-9) & (time < arrival)
    during = (time >= arrival) & (time <= arrival + window)
    if before.sum() < 2 or during.sum() < 2:
        raise MeasureError("no samples around the 40 fC charge")
    largest = 0.0
    for plus, minus in pairs:
        difference = records[plus] - records[minus]
        rest = difference[before].mean()
        largest = max(largest, float(abs(difference[during] - rest).max()))
    return largest


def run_inl(context):
    probes = tuple(sorted({node for pair in OTA_INPUTS for node in pair}))
    with channel.Timeline(context, "inl", charges=[float(q) for q in INL_CHARGES]) as timeline:
        code, _, _ = trim_search(timeline)
        found = timeline.external(code, probes=probes)
    amplitudes = [item["amplitude"] for item in found]
    figure("inl", "inl_pct", inl_pct(INL_CHARGES, amplitudes))
    last = found[-1]
    figure("inl", "ota_input_40fc_mv", largest_swing(last["time"], last["probes"], OTA_INPUTS,
                                                     channel.arrival(channel.event_start(len(INL_CHARGES) - 1))) * 1e3)
    figure("inl", "gain_40fc_mv_fc", amplitudes[-1] * 1e3 / 40)
    figure("inl", "code", code)


CONTRIBUTOR = re.compile(r"^onoise_total[._](\S+)\s*=\s*(\S+)$", re.MULTILINE)
MECHANISMS = ("1overf", ".id", ".rs", ".rd", ".rg", ".igs", ".igd", ".igb", ".rbdb", ".rbpb", ".rbpd", ".rbps",
              ".rbsb", "_thermal")
DEVICE = re.compile(r"^[mr]\.xdut\.(x\w+)\.(x\w+)\.")
# noise groups of the schematic blocks: the first rule that takes a device's block and name wins
GROUPS = (
    ("input", "xcsa", r"xm1"),
    ("sink", "xcsa", r"xm2|xrs2"),
    ("csa_load", "xcsa", r".*"),
    ("output", "xoutput", r".*"),
    ("holder", "xholder", r".*"),
    ("bias", "xbias", r".*"),
    ("injector", "xinjector", r".*"),
)
# the drawn shaper's extraction renames its devices, so they are grouped by the nets of their channels
STAGE1_NETS = {"sum", "sd", "sx", "st1", "sz", "sm3", "sm4", "rep", "rd", "rx", "rz", "rm3", "rm4", "tap", "rtap"}
BIAS_NETS = {"ibq", "ibn", "pbq", "pbn", "vdd", "vss"}
GROUP_NAMES = ("input", "sink", "csa_load", "stage1", "biquads", "output", "holder", "bias", "injector", "other")


def channel_nets(netlist_text, subckt="shaper"):
    """{device: nets of its channel or body} of one subcircuit: drain and source of a MOS, both ends of a resistor."""
    try:
        devices = instances(netlist_text, subckt)
    except SimulationError as error:
        raise MeasureError(str(error)) from None
    nets = {}
    for name, nodes, model in devices:
        if "fet" in model.lower():
            nets[name.lower()] = {nodes[0].lower(), nodes[2].lower()}
        elif "res" in model.lower():
            nets[name.lower()] = {nodes[0].lower(), nodes[1].lower()}
    return nets


def noise_group(contributor, shaper=None):
    """The block group of one ngspice noise contributor, such as m.xdut.xcsa.xm1.msky130_fd_pr__pfet_01v8.

    shaper maps the shaper's devices to their channel nets (channel_nets)."""
    match = DEVICE.match(contributor.lower())
    if not match:
        return "other"
    block, device = match.groups()
    if block == "xshaper":
        if shaper is None or device not in shaper:
            raise MeasureError(f"no nets for the shaper's device {device}")
        nets = shaper[device]
        if nets & STAGE1_NETS:
            return "stage1"
        return "bias" if nets <= BIAS_NETS else "biquads"
    for group, owner, pattern in GROUPS:
        if block == owner and re.fullmatch(pattern, device):
            return group
    return "other"


def grouped_enc(contributors, enc, shaper=None):
    """ENC of each group, in quadrature shares of the total: {group: electrons}."""
    total = sum(value ** 2 for value in contributors.values())
    if total <= 0:
        raise MeasureError("the noise run listed no contributor")
    squares = dict.fromkeys(GROUP_NAMES, 0.0)
    for name, value in contributors.items():
        squares[noise_group(name, shaper)] += value ** 2
    return {group: enc * math.sqrt(square / total) for group, square in squares.items()}


def run_noise(context):
    cdet = os.environ.get("SIGNOFF_CDET", "50p")
    with channel.Timeline(context, "noise", charges=[10.0], cdet=cdet) as timeline:
        code, _, _ = trim_search(timeline)
        out = timeline.external(code)[0]
    lines = channel.bench(context, code, cdet, test_en=0, noise_input=True)
    body = "\n".join(lines + [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "noise v(out) iq dec 20 100 1g 1",
        "setplot noise1",
        "wrdata noise.txt onoise_spectrum",
        "setplot noise2",
        "print all",
        ".endc",
    ])
    folder, log = context.run("noise_spectrum", f"noise at {context.corner}", body, outputs=("noise.txt",))
    _, data = read_table(folder / "noise.txt", 2, stop=1e9)
    gain = out["amplitude"] / 10e-15
    enc = enc_electrons(data[:, 0], data[:, 1], gain)
    figure("noise", "enc_e", enc)
    figure("noise", "code", code)
    contributors = {name: float(value) for name, value in CONTRIBUTOR.findall(log)
                    if not name.endswith(MECHANISMS)}
    shaper = channel_nets(context.cells.read_text())
    for group, electrons in grouped_enc(contributors, enc, shaper).items():
        figure("noise", f"enc_{group}_e", electrons)
    total = sum(value ** 2 for value in contributors.values())
    for name, value in sorted(contributors.items(), key=lambda item: -item[1])[:8]:
        note(f"contributor {name}: {enc * value / math.sqrt(total):.0f} e")


BENCHES = {"trim": run_trim, "gain": run_gain, "inl": run_inl, "noise": run_noise}


def main(argv=None):
    parser = argparse.ArgumentParser(description="run one command bench of the channel")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--corner", default="tt", help="corner when run outside sign-off")
    args = parser.parse_args(argv)
    context = Context(args.corner)
    try:
        BENCHES[args.bench](context)
    except (MeasureError, SimulationError) as error:
        print(f"# {args.bench} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
