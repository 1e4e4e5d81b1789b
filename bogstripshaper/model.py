"""Error-and-noise model of the channel, fitted to small-signal block runs at one corner and sample."""

import argparse
import csv
import copy
import math
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.linalg import expm
from scipy.optimize import nnls
from scipy.signal import tf2ss

from . import channel
from .bench import TARGET_NS, TEST_PATH_NS, figure, note, trim_search
from .measure import ELECTRON, MeasureError, inl_pct, peak, read_table
from .spice import CELLS, ROOT, Context, SimulationError
from .trim import CODES, search

# time and frequency scale of the polynomials, to keep their coefficients near one
TIME_SCALE = 100e-9
EXTRACTED = ROOT / "build" / "extracted" / "shaper.spice"
CDET = 50e-12
CDET_SMALL = 2e-12
CHARGE_FC = 10.0

NODES = {
    "csa": "xdut.csa",
    "st1": "xdut.xshaper.st1",
    "tap": "xdut.xshaper.tap",
    "rtap": "xdut.xshaper.rtap",
    "b1": "xdut.xshaper.b1",
    "bq2": "xdut.bq2",
    "out": "out",
}
BIAS_PINS = ("vcm", "csa_ibn", "csa_ibp", "shp_ibn", "shp_ibq", "os_ibn", "td_ibn", "blh_ibn", "inj_ibp")

# fit bands: the csa's tail needs the low end, and the csa has a doublet near 3 MHz
CSA_BAND = (3e3, 50e6)
SHAPER_BAND = (10e3, 50e6)
OUTPUT_BAND = (10e3, 50e6)
CHAIN_BAND = (100e3, 50e6)
ROLL_OFF = 3e6
NOISE_BAND = (10e3, 50e6)
# candidate numerator and denominator orders of the fitted sections
CSA_ORDERS = ((4, 6), (3, 5), (1, 3))
STAGE1_ORDERS = ((2, 3), (3, 4), (2, 4))
DIVIDER_ORDERS = ((0, 1), (1, 2), (2, 3), (2, 4), (3, 4), (4, 6))
# each biquad with the doublet of its integrator's leak
BIQUAD_ORDERS = ((2, 4), (2, 3), (3, 4), (3, 5), (4, 6))
OUTPUT_ORDERS = ((1, 3), (1, 2), (2, 4))
AC_START, AC_STOP, AC_POINTS = 1e3, 300e6, 20
NOISE_START, NOISE_STOP = 100.0, 1e9

SEEDS = (11, 12, 13)
BIAS_SEEDS = (21, 22, 23, 24)
REPLAY_CHANNELS = 64
REPLAY_SEED = 2026

ENC_CDET_PF = tuple(range(10, 151, 10))
INL_CHARGES = (2.0, 5.0, 20.0, 30.0, 40.0)
TABLE_SUPPLIES = (1.62, 1.8, 1.98)
TABLE_TEMPERATURES = (-20.0, 27.0, 70.0)
RECORD_WORKERS = 2


# transfer functions

def polynomial(roots):
    return np.poly(np.asarray(roots, dtype=complex)).real if len(roots) else np.array([1.0])


def rational_fit(frequency, source, response, numerator, denominator, band, iterations=10):
    """Coefficients (highest power first, in s times TIME_SCALE) of N/D with D(0) = 1 that carry
    source into response over the band: linear least squares on N x - D y, reweighted by the last
    pass's D (Sanathanan and Koerner), so that the relative error counts as emphasis_weight gives."""
    frequency = np.asarray(frequency, dtype=float)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < numerator + denominator + 3:
        raise MeasureError(f"too few points between {band[0]:.3g} and {band[1]:.3g} Hz for a fit")
    s = 2j * math.pi * frequency[inside] * TIME_SCALE
    x = np.asarray(source)[inside]
    y = np.asarray(response)[inside]
    emphasis = emphasis_weight(frequency[inside])
    columns = [x * s ** power for power in range(numerator + 1)]
    columns += [-y * s ** power for power in range(1, denominator + 1)]
    matrix = np.array(columns).T
    previous = np.ones(len(s))
    for _ in range(iterations):
        weight = emphasis / (np.maximum(np.abs(y), 1e-30) * previous)
        weighted = matrix * weight[:, None]
        target = y * weight
        stacked = np.vstack([weighted.real, weighted.imag])
        solution, *_ = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)
        num = solution[:numerator + 1][::-1]
        den = np.concatenate([solution[numerator + 1:][::-1], [1.0]])
        previous = np.maximum(np.abs(np.polyval(den, s)), 1e-12)
    roots = np.roots(den)
    if np.any(roots.real >= 0):
        # a pole in the right half plane is mirrored into the left one, and the numerator refitted to
        # the stable denominator, as vector fitting does
        roots = np.where(roots.real >= 0, -roots.real + 1j * roots.imag, roots)
        den = np.poly(roots).real
        den = den / den[-1]
        weight = emphasis / np.maximum(np.abs(y), 1e-30)
        base = (x / np.polyval(den, s) * weight)[:, None] * np.array([s ** power for power in range(numerator + 1)]).T
        target = y * weight
        solution, *_ = np.linalg.lstsq(np.vstack([base.real, base.imag]), np.concatenate([target.real, target.imag]), rcond=None)
        num = solution[::-1]
    return num, den


def fit_section(frequency, source, response, orders, band):
    """The stable fit of smallest error among the candidate (numerator, denominator) orders: N, D and
    its largest relative error over the band in %."""
    best = None
    for order in orders:
        num, den = rational_fit(frequency, source, response, *order, band)
        if np.any(np.roots(den).real >= 0):
            continue
        error = fit_error_pct(num, den, frequency, source, response, band)
        if best is None or error < best[2]:
            best = (num, den, error)
    if best is None:
        raise MeasureError(f"no stable fit of orders {orders} over {band[0]:.3g} to {band[1]:.3g} Hz")
    return best


def evaluate(num, den, frequency):
    s = 2j * math.pi * np.asarray(frequency, dtype=float) * TIME_SCALE
    return np.polyval(num, s) / np.polyval(den, s)


def emphasis_weight(frequency):
    """Weight of the relative error against frequency: full up to ROLL_OFF, then falling as 1/f^2, since
    the pulse carries little above it but a fit must not run wild there."""
    return 1 / (1 + (np.asarray(frequency) / ROLL_OFF) ** 2)


def fit_error_pct(num, den, frequency, source, response, band):
    """Largest relative error over the band in %, weighted as the fit is."""
    inside = (frequency >= band[0]) & (frequency <= band[1])
    model = evaluate(num, den, frequency[inside]) * np.asarray(source)[inside]
    measured = np.asarray(response)[inside]
    return float(np.max(np.abs(model - measured) / np.abs(measured) * emphasis_weight(frequency[inside])) * 100)


def split(num, den, poles, zeros=0):
    """The slowest real poles and zeros of N/D as time constants (s), and the rest as a section
    normalized to one at DC. Fails where one of them is not real or the section is unstable."""
    pole_roots = sorted(np.roots(den), key=abs)
    zero_roots = sorted(np.roots(num), key=abs) if len(num) > 1 else []
    if np.any(np.array(pole_roots).real >= 0):
        raise MeasureError(f"the fit gave unstable poles {np.array(pole_roots)}")
    slow = []
    for root in pole_roots[:poles] + zero_roots[:zeros]:
        if abs(root.imag) > 1e-6 * abs(root) or root.real >= 0:
            raise MeasureError(f"the fit gave {root} where a real left-half-plane root belongs")
        slow.append(float(-TIME_SCALE / root.real))
    rest_num = polynomial(zero_roots[zeros:]) if len(zero_roots) > zeros else np.array([1.0])
    rest_den = polynomial(pole_roots[poles:]) if len(pole_roots) > poles else np.array([1.0])
    section = (rest_num / rest_num[-1], rest_den / rest_den[-1])
    dc = float((num[-1] / den[-1]).real)
    return dc, slow[:poles], slow[poles:], section


def stretched(section, factor):
    """A section whose frequencies are multiplied by factor."""
    num, den = section
    return (num / factor ** np.arange(len(num) - 1, -1, -1), den / factor ** np.arange(len(den) - 1, -1, -1))


def pole_pair(section):
    """Frequency (Hz) and Q of the slowest complex pole pair of a section."""
    roots = [root for root in np.roots(section[1]) if root.imag > 1e-9 * abs(root)]
    if not roots:
        raise MeasureError("the section has no complex pole pair")
    root = min(roots, key=abs) / TIME_SCALE
    return abs(root) / (2 * math.pi), abs(root) / (-2 * root.real)


@dataclass
class Model:
    """The channel from input charge to out, with its noise referred to the input."""

    cf: float                 # csa feedback capacitance
    gain_loop: float          # csa open-loop gain that sets the charge deficit
    tau_f: float              # csa feedback time constant (Rf Cf)
    rise: tuple               # csa loop's own poles and zeros
    pz_ratio: float           # 5 Cf over C_s, with the stage's sign
    tau_z: float              # zero of the pole-zero network
    tau_0: float              # R_s C_s
    stage1: tuple             # stage 1 bandwidth
    divider: float
    divider_poles: tuple
    first: tuple              # biquad 1, its pole pair set by the gm of its OTAs over their capacitors
    second: tuple             # biquad 2
    output_gain: float
    output_poles: tuple       # output stage bandwidth, half of whose bias follows the trim
    cdet: float = CDET
    baseline: float = float("nan")
    white: float = 0.0        # series white, V^2/Hz
    flicker: float = 0.0      # series 1/f, V^2 at 1 Hz
    parallel: float = 0.0     # parallel, A^2/Hz
    c_in: float = 0.0         # input capacitance beside the detector

    def charge_gain(self, cdet=None):
        """Volts at the csa output per coulomb: 1/Cf less the loop's charge deficit into the detector."""
        cdet = self.cdet if cdet is None else cdet
        return 1 / (self.cf * (1 + (cdet + self.cf) / (self.gain_loop * self.cf)))

    def sections(self, cdet=None):
        """out over input current as a cascade of (numerator, denominator) in s times TIME_SCALE."""
        t = TIME_SCALE
        gain = self.charge_gain(cdet) * self.tau_f
        return [
            (np.array([gain]), np.array([self.tau_f / t, 1.0])),
            self.rise,
            (self.pz_ratio * self.tau_0 / self.tau_z * np.array([self.tau_z / t, 1.0]), np.array([self.tau_0 / t, 1.0])),
            self.stage1,
            (np.array([self.divider]), np.array([1.0])),
            self.divider_poles,
            self.first,
            self.second,
            (np.array([self.output_gain]), np.array([1.0])),
            self.output_poles,
        ]

    def response(self, frequency, cdet=None):
        value = np.ones(len(frequency), dtype=complex)
        for num, den in self.sections(cdet):
            value = value * evaluate(num, den, frequency)
        return value

    def pulse(self, charge, cdet=None, stop=2e-6, step=0.5e-9):
        times = np.arange(0, stop + step / 2, step)
        return times, charge * impulse(self.sections(cdet), times / TIME_SCALE) / TIME_SCALE

    def peak(self, charge, cdet=None):
        """(peaking time, amplitude) of the pulse at out for a charge arriving at zero; out must rise."""
        times, values = self.pulse(charge, cdet)
        if values.max() < -values.min():
            raise MeasureError("the model's pulse falls, where out rises for electrons")
        return peak(times, values, 0, times[-1])

    def trimmed(self, factor, output_factor=None):
        """The model with the biquads' rates and the output bandwidth scaled by the trim."""
        output_factor = factor if output_factor is None else output_factor
        return replace(self, first=stretched(self.first, factor), second=stretched(self.second, factor),
                       output_poles=stretched(self.output_poles, output_factor))

    def shaping(self, cdet=None):
        """Noise integrals of the peak-normalized response: parallel (s), series white (1/s), series 1/f."""
        frequency = np.logspace(0, 10, 4001)
        _, amplitude = self.peak(1.0, cdet)
        weight = np.abs(self.response(frequency, cdet) / amplitude) ** 2
        omega = 2 * math.pi * frequency
        return (float(np.trapezoid(weight, frequency)),
                float(np.trapezoid(weight * omega ** 2, frequency)),
                float(np.trapezoid(weight * omega ** 2 / frequency, frequency)))

    def enc(self, cdet=None):
        """Equivalent noise charge in electrons from the three input noise terms."""
        cdet = self.cdet if cdet is None else cdet
        parallel, white, flicker = self.shaping(cdet)
        capacitance = cdet + self.c_in
        square = self.parallel * parallel + capacitance ** 2 * (self.white * white + self.flicker * flicker)
        return math.sqrt(square) / ELECTRON


def cascade(sections):
    """State-space matrices of sections in series, the first driven by the input."""
    a = np.zeros((0, 0))
    b = np.zeros((0, 1))
    c = np.zeros((1, 0))
    d = np.ones((1, 1))
    for num, den in sections:
        if len(num) > len(den):
            raise MeasureError("a section has more zeros than poles")
        if len(den) == 1:
            a_section, b_section = np.zeros((0, 0)), np.zeros((0, 1))
            c_section, d_section = np.zeros((1, 0)), np.array([[num[-1] / den[-1]]])
        else:
            a_section, b_section, c_section, d_section = tf2ss(num, den)
        size, extra = len(a), len(a_section)
        a = np.block([[a, np.zeros((size, extra))], [b_section @ c, a_section]])
        b = np.vstack([b, b_section @ d])
        c = np.hstack([d_section @ c, c_section])
        d = d_section @ d
    return a, b, c, d


def impulse(sections, times):
    """Impulse response of sections in series on an even time grid, by the exact state transition
    over each step; the cascade must be strictly proper."""
    a, b, c, d = cascade(sections)
    if abs(d[0, 0]) > 0:
        raise MeasureError("the transfer function must be strictly proper")
    step = times[1] - times[0]
    transition = expm(a * step)
    state = b[:, 0].copy()
    values = np.empty(len(times))
    for index in range(len(times)):
        values[index] = float(c[0] @ state)
        state = transition @ state
    if not np.all(np.isfinite(values)):
        raise MeasureError("the pulse of the model is not finite")
    return values


# block runs

def phasors(path, names, stop):
    _, data = read_table(path, 1 + 2 * len(names), stop=stop)
    found = {name: data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index, name in enumerate(names)}
    return data[:, 0], found


PRINTED = re.compile(r"^v\(([\w.]+)\)\s*=\s*(\S+)\s*$", re.MULTILINE)


def printed_voltages(log, names):
    found = {}
    for name, value in PRINTED.findall(log):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            raise MeasureError(f"v({name}) was printed as {value}") from None
        if not math.isfinite(found[name.lower()]):
            raise MeasureError(f"v({name}) was printed as {value}")
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise MeasureError(f"the operating point printed no {', '.join(missing)}")
    return found


def channel_lines(context, code, cdet):
    lines = channel.bench(context, code, cdet, test_en=0, noise_input=True)
    # the holder slews at 100 nA during a pulse, so its held node is an ac ground here
    lines.append("cfreeze xdut.xholder.hold 0 1")
    return lines


def operating_point(context, code, cdet="50p", name="model_op"):
    """The channel's operating point: the baseline, the bias block's pin levels and a nodeset for later runs.

    Every later small-signal deck starts from this nodeset, because source stepping from nothing costs
    about 30 s of CPU on the extracted shaper for each analysis."""
    pins = " ".join(f"v(xdut.{pin})" for pin in BIAS_PINS)
    start, log = context.operating_point(name, f"operating point at {context.corner}",
                                         channel_lines(context, code, cdet), prints=[f"print v(out) {pins}"])
    voltages = printed_voltages(log, ["out"] + [f"xdut.{pin}" for pin in BIAS_PINS])
    return {"baseline": voltages["out"], "bias": {pin: voltages[f"xdut.{pin}"] for pin in BIAS_PINS},
            "nodeset": start}


def trim_lines(context, code):
    return [f"alter vtrim{bit} dc = {((code >> bit) & 1) * context.vdd:g}" for bit in range(4)]


def small_signal(context, code, start, name, cdet="50p", noise=True, neighbour=None):
    """Node phasors at one code and, with noise, the small-detector csa response and the input noise;
    with neighbour, the node phasors at that code as well."""
    names = tuple(NODES)
    vectors = " ".join(f"v({NODES[node]})" for node in names)
    sweep = f"ac dec {AC_POINTS} {AC_START:g} {AC_STOP:g}"
    control = [start["nodeset"], ".control", "set num_threads=1", "set wr_singlescale",
               "set wr_vecnames"]
    outputs = ["ac.txt"]
    # the noise runs first, so that its spectrum is the plot noise1
    if noise:
        control += [f"noise v(out) iq dec {AC_POINTS} {NOISE_START:g} {NOISE_STOP:g} 1", "setplot noise1",
                    "wrdata noise.txt inoise_spectrum onoise_spectrum"]
        outputs.append("noise.txt")
    control += [sweep, f"wrdata ac.txt {vectors}"]
    if noise:
        control += [f"alter cdet = {CDET_SMALL:g}", sweep, "wrdata ac_small.txt v(xdut.csa)", f"alter cdet = {cdet}"]
        outputs.append("ac_small.txt")
    if neighbour is not None:
        control += trim_lines(context, neighbour) + [sweep, f"wrdata ac_next.txt {vectors}"]
        outputs.append("ac_next.txt")
    control.append(".endc")
    folder, _ = context.run(name, f"small signal at {context.corner}",
                            "\n".join(channel_lines(context, code, cdet) + control), outputs=tuple(outputs))
    result = {"baseline": start["baseline"]}
    result["frequency"], result["nodes"] = phasors(folder / "ac.txt", names, AC_STOP)
    if noise:
        frequency, small = phasors(folder / "ac_small.txt", ("csa",), AC_STOP)
        if not np.array_equal(frequency, result["frequency"]):
            raise MeasureError("the two ac runs have different frequencies")
        result["csa_small"] = small["csa"]
        _, result["noise"] = read_table(folder / "noise.txt", 3, stop=NOISE_STOP)
    if neighbour is not None:
        frequency, nodes = phasors(folder / "ac_next.txt", names, AC_STOP)
        result["next"] = {"frequency": frequency, "nodes": nodes, "baseline": start["baseline"]}
    return result


def fit_model(run, cdet=CDET):
    """The model's parameters from one small-signal run of the channel."""
    frequency = run["frequency"]
    nodes = run["nodes"]
    unit = np.ones_like(frequency, dtype=complex)
    errors = {}

    num, den, errors["csa"] = fit_section(frequency, unit, nodes["csa"], CSA_ORDERS, CSA_BAND)
    resistance, (tau_f,), _, rise = split(num, den, 1)
    cf_large = tau_f / resistance

    if "csa_small" in run:
        num, den, _ = fit_section(frequency, unit, run["csa_small"], CSA_ORDERS, CSA_BAND)
        resistance_small, (tau_small,), _, _ = split(num, den, 1)
        cf_small = tau_small / resistance_small
        # cf_eff = cf + (cdet + cf) / a0 at both detector capacitances
        inverse_gain = (cf_large - cf_small) / (cdet - CDET_SMALL)
        if inverse_gain <= 0:
            raise MeasureError("the csa's charge gain does not fall with the detector capacitance")
        cf = (cf_small - CDET_SMALL * inverse_gain) / (1 + inverse_gain)
        gain_loop = 1 / inverse_gain
    else:
        cf, gain_loop = cf_large, math.inf

    num, den, errors["stage1"] = fit_section(frequency, nodes["csa"], nodes["st1"], STAGE1_ORDERS, SHAPER_BAND)
    dc, (tau_0,), (tau_z,), stage1 = split(num, den, 1, 1)
    pz_ratio = dc * tau_z / tau_0

    drive = nodes["tap"] - nodes["rtap"]
    num, den, errors["divider"] = fit_section(frequency, nodes["st1"], drive, DIVIDER_ORDERS, SHAPER_BAND)
    divider, _, _, divider_poles = split(num, den, 0)

    *first, errors["biquad1"] = fit_section(frequency, drive, nodes["b1"], BIQUAD_ORDERS, SHAPER_BAND)
    *second, errors["biquad2"] = fit_section(frequency, nodes["b1"], nodes["bq2"], BIQUAD_ORDERS, SHAPER_BAND)
    first, second = tuple(first), tuple(second)

    num, den, errors["output"] = fit_section(frequency, nodes["bq2"], nodes["out"], OUTPUT_ORDERS, OUTPUT_BAND)
    output_gain, _, _, output_poles = split(num, den, 0)

    model = Model(cf=cf, gain_loop=gain_loop, tau_f=tau_f, rise=rise, pz_ratio=pz_ratio, tau_z=tau_z, tau_0=tau_0,
                  stage1=stage1, divider=divider, divider_poles=divider_poles, first=first, second=second,
                  output_gain=output_gain, output_poles=output_poles, cdet=cdet, baseline=run["baseline"])
    inside = (frequency >= CHAIN_BAND[0]) & (frequency <= CHAIN_BAND[1])
    chain = np.abs(model.response(frequency[inside]) / nodes["out"][inside] - 1) * emphasis_weight(frequency[inside])
    errors["chain"] = float(chain.max() * 100)
    return model, errors


def noise_terms(frequency, density, capacitance):
    """Parallel (A^2/Hz), series white (V^2/Hz) and series 1/f (V^2) terms of an input-referred current
    noise density (A per root hertz) with this capacitance at the input, fitted over NOISE_BAND."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    inside = (frequency >= NOISE_BAND[0]) & (frequency <= NOISE_BAND[1])
    if inside.sum() < 5:
        raise MeasureError("too few noise points in the fit band")
    f = frequency[inside]
    square = density[inside] ** 2
    if np.any(square <= 0) or not np.all(np.isfinite(square)):
        raise MeasureError("the input noise density must be positive and finite")
    omega_c = (2 * math.pi * f * capacitance) ** 2
    basis = np.array([np.ones_like(f), omega_c, omega_c / f]).T
    solution, _ = nnls(basis / square[:, None], np.ones_like(f))
    parallel, white, flicker = (float(value) for value in solution)
    return parallel, white, flicker


# trim

def bias_currents(context, levels, header=None, name="bias"):
    """Current of the biquads' bias line (shp_ibq) at every code, from the bias block alone with each
    of its outputs held at the channel's operating point; one dc sweep steps the code."""
    lines = [f"vsupply vdd 0 {context.vdd}", "iiref vdd iref 10u", "riref vdd iref 20meg", "vcode code 0 0"]
    for bit in range(4):
        level = f"floor(v(code) / {1 << bit} + 0.01) - 2 * floor(v(code) / {2 << bit} + 0.01)"
        lines += [f"btrim{bit} trim{bit}_source 0 v = {context.vdd:g} * ({level})",
                  f"rtrim{bit} trim{bit}_source trim{bit} 1k"]
    lines += [f"vpin_{pin} {pin} 0 {levels[pin]:.6g}" for pin in BIAS_PINS if pin != "vcm"]
    lines.append("cvcm vcm 0 1p")
    lines.append(f"xbias vdd 0 iref trim0 trim1 trim2 trim3 {' '.join(BIAS_PINS)} bias")
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               f"dc vcode 0 {CODES - 1} 1", "wrdata current.txt i(vpin_shp_ibq)", ".endc"]
    deck_context = copy.copy(context)
    if header is not None:
        deck_context.header = header
    folder, _ = deck_context.run(name, f"bias block at {context.corner}", "\n".join(lines + control),
                                 outputs=("current.txt",))
    _, data = read_table(folder / "current.txt", 2, stop=CODES - 1)
    if len(data) != CODES or not np.allclose(data[:, 0], np.arange(CODES)):
        raise MeasureError(f"the bias sweep in {folder} does not hold every code once")
    currents = np.abs(data[:, 1])
    if np.any(np.diff(currents) <= 0):
        raise MeasureError("the bias current does not rise with the code")
    return currents


def seeded_header(context, seed):
    """A copy of the corner's header with mismatch on and its own seed."""
    text = Path(context.header).read_text()
    if "MC_MM_SWITCH" not in text:
        raise SimulationError(f"{context.header} has no mismatch switch")
    text = re.sub(r"MC_MM_SWITCH\s*=\s*\d", "MC_MM_SWITCH=1", text)
    text = re.sub(r"^\.option\s+seed\s*=\s*\S+\s*$", "", text, flags=re.MULTILINE | re.IGNORECASE)
    path = Path(context.directory) / f"header_seed{seed}.spice"
    path.write_text(text + f"\n.option seed={seed}\n")
    return path


def trim_exponent(model_at, model_next, current_at, current_next):
    """Exponent of the biquads' rates against the bias current, from two codes."""
    ratio = math.log(current_next / current_at)
    rates = [pole_pair(model_next.first)[0] / pole_pair(model_at.first)[0],
             pole_pair(model_next.second)[0] / pole_pair(model_at.second)[0]]
    exponent = float(np.mean([math.log(rate) for rate in rates]) / ratio)
    if not 0.1 < exponent < 1.2:
        raise MeasureError(f"the biquads' rates follow the bias current with exponent {exponent:.2f}")
    # the first-order coefficient of the output stage's poles is the sum of their time constants
    output = math.log(model_at.output_poles[1][-2] / model_next.output_poles[1][-2]) / ratio
    return exponent, output


def trim_curve(model, currents, code, exponent, output_exponent):
    """Peaking time (s) at out against code, the biquads' rates following the bias current."""
    times = []
    for current in currents:
        ratio = current / currents[code]
        scaled = model.trimmed(ratio ** exponent, ratio ** output_exponent)
        times.append(scaled.peak(1e-15)[0])
    return np.array(times)


def replay(curve, currents, offset, tau_spread, step_spread, channels=REPLAY_CHANNELS, seed=REPLAY_SEED):
    """Peaking times at out after the trim search on channels drawn around the model's trim curve.

    curve and currents give the peaking time against the bias current; offset is the test path's
    difference that the tester's target includes. Each channel scales its time constants by one draw
    and its current at each code by a draw of its own."""
    generator = np.random.default_rng(seed)
    log_current = np.log(currents)
    log_time = np.log(curve)
    order = np.argsort(log_current)
    results = []
    for _ in range(channels):
        scale = 1 + generator.normal(0, tau_spread)
        deviation = generator.normal(0, step_spread, len(currents))
        own = scale * np.exp(np.interp(log_current + np.log1p(deviation), log_current[order], log_time[order]))
        code, _, _ = search(lambda c: own[c] * 1e9 + offset, TARGET_NS + TEST_PATH_NS)
        results.append(own[code] * 1e9)
    return np.array(results)


def spreads(nominal, seeded):
    """Relative spread of a figure over seeded runs against its nominal value."""
    values = np.asarray(seeded, dtype=float) / nominal - 1
    if len(values) < 2:
        raise MeasureError("a spread needs two or more seeded runs")
    return float(np.sqrt(np.mean(values ** 2)))


def current_spreads(nominal, seeded):
    """Common and code-to-code relative spreads of the bias current over seeded runs."""
    deviations = np.array([np.asarray(run) / nominal - 1 for run in seeded])
    common = deviations.mean(axis=1)
    steps = deviations - common[:, None]
    return float(np.sqrt(np.mean(common ** 2))), float(np.sqrt(np.mean(steps ** 2)))


# the bench

def build(context, code):
    """Model at one code with its trim curve and fit errors, from the block runs of its corner and sample."""
    start = operating_point(context, code)
    neighbour = code + 1 if code + 1 < CODES else code - 1
    run = small_signal(context, code, start, "model_ac", neighbour=neighbour)
    model, errors = fit_model(run)
    # the input capacitance is not separated here: at the detector's own capacitance it cancels
    terms = noise_terms(run["noise"][:, 0], run["noise"][:, 1], CDET)
    model = replace(model, parallel=terms[0], white=terms[1], flicker=terms[2])

    next_model, _ = fit_model(run["next"])
    currents = bias_currents(context, start["bias"])
    exponent, output_exponent = trim_exponent(model, next_model, currents[code], currents[neighbour])
    curve = trim_curve(model, currents, code, exponent, output_exponent)
    return {"model": model, "errors": errors, "start": start, "run": run, "currents": currents, "curve": curve,
            "exponent": exponent, "output_exponent": output_exponent, "neighbour": neighbour}


def spread_runs(context, code, built):
    """Time-constant spread from seeded channel runs and bias current spreads from seeded bias runs.

    The seeded channel runs carry the mismatch of the channel's own bias block, so the common part of
    the current spread is already in the time-constant spread, and the replay draws only the step part."""
    nominal = built["model"].peak(1e-15)[0]
    times = []
    for seed in SEEDS:
        seeded = copy.copy(context)
        seeded.header = seeded_header(context, seed)
        run = small_signal(seeded, code, built["start"], f"model_ac_seed{seed}", noise=False)
        times.append(fit_model(run)[0].peak(1e-15)[0])
    tau_spread = spreads(nominal, times)
    seeded_currents = [bias_currents(context, built["start"]["bias"], seeded_header(context, seed), f"bias_seed{seed}")
                       for seed in BIAS_SEEDS]
    common, step = current_spreads(built["currents"], seeded_currents)
    return tau_spread, common, step


def run_bench(context):
    with channel.Timeline(context, "model", charges=[CHARGE_FC]) as timeline:
        code, test_ns, measured = trim_search(timeline)
        out = timeline.external(code)[0]

    # the prediction reads only the small-signal block runs, never the transient above
    built = build(context, code)
    model = built["model"]
    when, predicted = model.peak(CHARGE_FC * 1e-15)

    measured_peak = out["amplitude"]
    figure("model", "peak_error_pct", (predicted - measured_peak) / measured_peak * 100)
    figure("model", "model_peak_mv", predicted * 1e3)
    figure("model", "transistor_peak_mv", measured_peak * 1e3)
    figure("model", "model_peaking_ns", when * 1e9)
    figure("model", "transistor_peaking_ns", out["peaking"] * 1e9)
    figure("model", "code", code)
    figure("model", "gain_mv_fc", predicted * 1e3 / CHARGE_FC)
    figure("model", "enc_e", model.enc())
    figure("model", "baseline_mv", model.baseline * 1e3)
    figure("model", "tau_0_ns", model.tau_0 * 1e9)
    figure("model", "cf_ff", model.cf * 1e15)
    figure("model", "charge_deficit_pct", (1 - model.charge_gain() * model.cf) * 100)
    figure("model", "trim_exponent", built["exponent"])
    for name, error in built["errors"].items():
        figure("model", f"fit_{name}_pct", error)
    for index, section in enumerate((model.first, model.second), start=1):
        frequency, q = pole_pair(section)
        figure("model", f"biquad{index}_f0_mhz", frequency / 1e6)
        figure("model", f"biquad{index}_q", q)

    offset = test_ns - built["curve"][code] * 1e9
    tau_spread, common, step = spread_runs(context, code, built)
    trimmed = replay(built["curve"], built["currents"], offset, tau_spread, step)
    figure("model", "tau_spread_pct", tau_spread * 100)
    figure("model", "current_common_spread_pct", common * 100)
    figure("model", "current_step_spread_pct", step * 100)
    figure("model", "replay_spread_ns", float(np.std(trimmed)))
    figure("model", "replay_range_ns", float(trimmed.max() - trimmed.min()))
    note("trim curve at out, ns: " + " ".join(f"{value * 1e9:.1f}" for value in built["curve"]))
    note("search at test_out, ns: " + " ".join(f"{c}:{value:.1f}" for c, value in sorted(measured.items())))


# records outside ci

def write_csv(path, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def drawn_context(corner, directory):
    """A context outside sign-off whose shaper is the extraction of the drawn core, where one exists."""
    context = Context(corner, directory=directory)
    if EXTRACTED.exists():
        cells = [(ROOT / "circuit" / f"{cell}.spice").read_text() for cell in CELLS if cell != "shaper"]
        context.netlist.write_text("\n".join(cells + [EXTRACTED.read_text()]) + "\n")
        note(f"shaper from {EXTRACTED}")
    else:
        note(f"no {EXTRACTED}, so the shaper is its schematic")
    return context


def records(corner, folder):
    context = drawn_context(corner, ROOT / "build" / "model" / "runs" / corner)
    with channel.Timeline(context, "records", charges=list(INL_CHARGES)) as timeline:
        code, _, _ = trim_search(timeline)
        built = build(context, code)
        found = timeline.external(code)
    model = built["model"]

    # second detector capacitance separates the input capacitance from the series noise
    large = small_signal(context, code, built["start"], "model_ac_100p", cdet="100p")
    model = with_input_capacitance(model, built["run"], large)
    write_csv(folder / f"enc_{corner}.csv", ("cdet_pf", "enc_e"),
              [(cdet, f"{model.enc(cdet * 1e-12):.1f}") for cdet in ENC_CDET_PF])

    amplitudes = np.array([item["amplitude"] for item in found])
    charges = np.array(INL_CHARGES)
    gain = model.peak(1e-15)[1]
    # the deviation from the model's own gain, smooth in the charge, read at 1 fC steps
    relative = amplitudes / (gain * charges) - 1
    coefficients = np.polyfit(charges, relative, 2)
    steps = np.arange(2.0, 40.5, 1.0)
    peaks = gain * steps * (1 + np.polyval(coefficients, steps))
    write_csv(folder / f"inl_{corner}.csv", ("charge_fc", "peak_mv", "deviation_pct_of_40fc"),
              inl_rows(steps, peaks))
    figure("model", "inl_pct", inl_pct(steps, peaks))
    figure("model", "inl_transistors_pct", inl_pct(charges, amplitudes))
    return code, model, built


def inl_rows(charges, peaks):
    slope, offset = np.polyfit(charges, peaks, 1)
    full = peaks[int(np.argmax(charges))]
    return [(f"{q:.0f}", f"{p * 1e3:.3f}", f"{(p - slope * q - offset) / full * 100:.4f}") for q, p in zip(charges, peaks)]


def with_input_capacitance(model, run, large):
    """Input capacitance and noise terms from the input noise at two detector capacitances."""
    frequency = run["noise"][:, 0]
    high = (frequency > 5e6) & (frequency < 50e6)
    if high.sum() < 3:
        raise MeasureError("too few noise points above 5 MHz")
    # series noise dominates up there, so the density rises with the total input capacitance
    ratio = float(np.median(large["noise"][high, 1] / run["noise"][high, 1]))
    extra = 50e-12
    if not 1 < ratio < 2:
        raise MeasureError(f"the input noise rose by {ratio:.3f} from 50 to 100 pF")
    c_in = (CDET + extra - ratio * CDET) / (ratio - 1)
    terms = noise_terms(frequency, run["noise"][:, 1], CDET + c_in)
    return replace(model, c_in=c_in, parallel=terms[0], white=terms[1], flicker=terms[2])


def trim_point(corner, vdd, temp):
    """Peaking time at out against code at one supply and temperature, with the corner's models."""
    context = drawn_context(corner, ROOT / "build" / "model" / "runs" / f"{corner}_{vdd:g}v_{temp:g}c")
    context.vdd = vdd
    text = Path(context.header).read_text()
    text = re.sub(r"^\.temp\s+\S+", f".temp {temp:g}", text, flags=re.MULTILINE)
    text = re.sub(r"^\.param vdd=\S+", f".param vdd={vdd:g}", text, flags=re.MULTILINE)
    Path(context.header).write_text(text)
    code = CODES // 2
    start = operating_point(context, code)
    run = small_signal(context, code, start, "model_ac", noise=False, neighbour=code + 1)
    model, _ = fit_model(run)
    next_model, _ = fit_model(run["next"])
    currents = bias_currents(context, start["bias"])
    exponent, output_exponent = trim_exponent(model, next_model, currents[code], currents[code + 1])
    curve = trim_curve(model, currents, code, exponent, output_exponent)
    return [(f"{vdd:g}", f"{temp:g}", c, f"{value * 1e9:.2f}") for c, value in enumerate(curve)]


def write_records(corner, folder, workers=RECORD_WORKERS):
    """The records of one corner, the trim table's points beside the rest."""
    points = [(vdd, temp) for vdd in TABLE_SUPPLIES for temp in TABLE_TEMPERATURES]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        main_job = pool.submit(records, corner, folder)
        jobs = [pool.submit(trim_point, corner, vdd, temp) for vdd, temp in points]
        rows = [row for job in jobs for row in job.result()]
        main_job.result()
    write_csv(folder / f"trim_{corner}.csv", ("vdd_v", "temp_c", "code", "peaking_ns"), rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the channel's error-and-noise model")
    parser.add_argument("action", choices=("bench", "records"))
    parser.add_argument("--corner", default="tt", help="corner when run outside sign-off")
    parser.add_argument("--folder", default=str(ROOT / "build" / "model"))
    args = parser.parse_args(argv)
    try:
        if args.action == "bench":
            run_bench(Context(args.corner))
        else:
            write_records(args.corner, Path(args.folder))
    except (MeasureError, SimulationError) as error:
        print(f"# model failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
