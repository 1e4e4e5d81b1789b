"""Sizing of the shaper: pole placement, gm-C network and devices."""

import math

import numpy as np
from scipy import optimize, signal

from bogstripshaper.gmid import load

# chain
# bq2 peaks ahead of out by the output stage's delay (about 14 ns at tt) and the test path (about 5 ns), less
# the 2 ns by which the block simulation with the csa peaks later than this chain model
PEAK = 150e-9
# the csa settles with one dominant pole of about 21 ns at 50 pF
TAU_CSA = 21e-9
ORDER = 5
TAU_0 = 80e-9
Q_START = 0.8
# second pair damped by a small ota, so most of its capacitance sits on bq2
Q_SECOND = 0.6
DAMPING_SECOND = 0.6
CF = 400e-15
CPZ = 5 * CF
C_S = 1e-12
CSA_GAIN = 1 / CF
TARGET_BQ2 = 15.5e-3 / 7
SWING_LIMIT = 80e-3
# first pair's q above the placement: tau_0 is not trimmed, and at slow_cold (res and cap high) the
# placed q left 22 % of the peak at twice the peaking time
Q1_RAISE = 1.05
# simulated over ideal gain, taken at tt with the csa block and the output stage; the csa reaches 2.3 mV/fC
# at 50 pF and the output stage about 6.6, and the value centers the trimmed gain at out between the corners
GAIN_TRIM = 1.054
CHARGE_MAX = 40

# kit corner factors of res_high_po and cap_mim_m3_1 with temperature, from a 100-square resistor
# and a 20 um square capacitor simulated at each corner
CORNER_RC = {"tt": (1.0, 1.0), "slow_cold": (1.0785, 1.1255), "fast_hot": (0.9031, 0.8816)}
VREP = {"tt": 0.871, "slow_cold": 0.567, "fast_hot": 1.172}

# biquads
GM_UNIT = 0.5e-3
# second biquad at a higher gm and capacitance for less kT/C noise at bq2
GM_SECOND = 1.5
# shared tails carry the pair's common current through the two halves of the degeneration resistor
SHARED_TAIL = True
# the input ota's nfet mirror is long and degenerated because its flicker noise dominated the shaper;
# gm/id 10 and a 150 mV drop put its diode so high that the pfet pair left saturation at the top code
# at ss, 1.62 V, 70 C with res and cap high
MIRROR_INPUT_L = 2.0
GM_ID_MIRROR_INPUT = 14
MIRROR_DROP = 0.10
# stage 1 and replica mirrors, same reason
MIRROR_AMP_DROP = 0.2
GM_ID_PAIR = 20
GM_ID_TAIL = 22
GM_ID_PTAIL = 16
GM_ID_LOAD = 12
# pfet mirrors of the nfet otas; gm/id 10 left the pairs 50 mV in saturation at slow_cold and moved the gain
GM_ID_MIRROR = 12
GM_ID_INPUT = 16
# g r/2 below 1 keeps the shared tails' drop small enough for the pairs at vcm = 0.55 vdd at slow_cold;
# at 0.75 the gm of the top trim codes ran into 2/r, so the trim lost its reach at ss, 70 C, res and
# cap high (192 ns at test_out at code 15)
DEGENERATION = 0.5
# the input ota at the units' degeneration: at 1.0 its gm rose more slowly with the trimmed current than
# the feedback ota's, and biquad 1's dc gain fell about 5 % at slow_cold
DEGENERATION_INPUT = 0.5
IBQ = 10e-6
IBN = 10e-6
DIVIDER = 0.5
# the unit pair reaches gm/id near 17 in simulation, not the table's 20 (source 0.24 V above the body, tail
# mirror at a lower drain voltage), so the current is raised by 1/0.855
GM_REALIZED = 0.855
BOOTSTRAP = 0.7
DRAIN_CAP = 0.1e-12
LOAD_BQ2 = 0.3e-12
# the mirror diode sits about 0.4 V below the ota output, which leaves the output 3% short of current
# and shifts bq2 by -33 mV at tt; the output side of each nfet ota's mirror is drawn wider by that amount
MIRROR_SKEW = 1.03
DIVIDER_TOTAL = 40e3

# stage 1 and replica
CSA_DENSITY = 1.5e-3 / 2000
STAGE1_PAIR = 20e-6
STAGE1_OUT = 50e-6
REPLICA_PAIR = 10e-6
REPLICA_OUT = 50e-6
STAGE1_CROSSOVER = 30e6
REPLICA_CROSSOVER = 8e6
REPLICA_FILTER = 10e-12

# res_high_po model values at tt
RSH = 325.0
RHEAD = 345.8312
MIM_DENSITY = 2.0e-15

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def gaussian_poles(order=ORDER):
    """Left-half-plane roots of the Taylor series of exp(s^2/2), the near-Gaussian set."""
    poly = np.zeros(2 * order + 1)
    for k in range(order + 1):
        poly[2 * k] = (-1) ** k / (2 ** k * math.factorial(k))
    roots = np.roots(poly[::-1])
    return np.array([root for root in roots if root.real < 0])


def impulse(poles, time):
    den = np.real(np.poly(poles))
    _, response = signal.impulse(([den[-1]], den), T=time)
    return response


def figures(time, response):
    index = int(np.argmax(response))
    peak = response[index]
    above = np.nonzero(response >= peak / 2)[0]
    late = np.searchsorted(time, 2 * time[index])
    return {
        "tp": time[index],
        "peak": peak,
        "at_2tp": response[late] / peak,
        "rise_half": time[index] - time[above[0]],
        "fall_half": time[above[-1]] - time[index],
        "undershoot": -min(response.min(), 0) / peak,
    }


def fixed_taus():
    """Real poles outside the biquads: the csa's rise, stage 1's closed loop and the divider tap."""
    pfet = load("pfet", "tt")
    g = GM_UNIT * (1 + DEGENERATION_INPUT)
    gate = BOOTSTRAP * g / (2 * math.pi * pfet.at(L=0.5, gm_id=GM_ID_INPUT)["ft"])
    tap = DIVIDER_TOTAL * DIVIDER * (1 - DIVIDER) * (gate + 20e-15)
    return (TAU_CSA, 1 / (2 * math.pi * STAGE1_CROSSOVER), tap)


def chain_poles(tau_0, w1, q1, w2, q2, taus=None):
    poles = [-1 / tau for tau in (taus or fixed_taus())] + [-1 / tau_0]
    for w, q in ((w1, q1), (w2, q2)):
        poles += list(np.roots([1, w / q, w * w]))
    return np.array(poles)


def time_axis():
    return np.linspace(0, 1.2e-6, 12001)


def place():
    """Biquad frequencies that make the chain, with its fixed poles, match the scaled Gaussian set."""
    time = time_axis()
    taus = fixed_taus()
    unit = gaussian_poles()
    tp_unit = figures(np.linspace(0, 10, 20001), impulse(unit, np.linspace(0, 10, 20001)))["tp"]
    target = impulse(unit * tp_unit / PEAK, time)
    target = target / target.max()
    q2 = Q_SECOND

    def error(x):
        response = impulse(chain_poles(TAU_0, math.exp(x[0]), math.exp(x[1]), math.exp(x[2]), q2, taus), time)
        return float(np.mean((response / response.max() - target) ** 2))

    start = np.log([20e6, Q_START, 80e6])
    result = optimize.minimize(error, start, method="Nelder-Mead", options={"xatol": 1e-5, "fatol": 1e-14, "maxiter": 3000})
    w1, q1, w2 = np.exp(result.x)

    # exact peaking time by a common scale of both pairs
    def late(k):
        return figures(time, impulse(chain_poles(TAU_0, w1 * k, q1, w2 * k, q2, taus), time))["tp"] - PEAK

    scale = optimize.brentq(late, 0.8, 1.25, xtol=1e-6)
    w1, w2 = w1 * scale, w2 * scale
    shape = figures(time, impulse(chain_poles(TAU_0, w1, q1, w2, q2, taus), time))
    reference = figures(time, target)
    return {"w1": w1, "w2": w2, "q1": q1, "q2": q2, "tau_0": TAU_0, "taus": taus, "fit_rms": math.sqrt(result.fun),
            "shape": shape, "reference": reference}


def stage1_peak(tau_0, w1, q1, w2, q2, taus):
    """Peak and peaking time at bq2 per volt of stage-1 step, all biquad dc gains one."""
    time = time_axis()
    den = np.real(np.poly(chain_poles(tau_0, w1, q1, w2, q2, taus)))
    num = [tau_0 * den[-1], 0]
    _, response = signal.step((num, den), T=time)
    index = int(np.argmax(response))
    return time[index], response[index]


def corner_gain(poles=None, degeneration_input=DEGENERATION_INPUT):
    """Gain at the kit corners after the trim restores the peaking time, relative to tt.

    The trim scales every biquad gm by k. The input ota's gm follows 1/R in part through its
    degeneration x, which moves the first biquad's dc gain by y(dK + dR), y = (1-x)/(1+x).
    """
    poles = poles or place()
    w1, w2, q1, q2 = poles["w1"], poles["w2"], poles["q1"], poles["q2"]
    taus = poles["taus"]
    tp0, peak0 = stage1_peak(TAU_0, w1, q1, w2, q2, taus)
    y = (1 - degeneration_input) / (1 + degeneration_input)
    result = {}
    for corner, (fr, fc) in CORNER_RC.items():
        tau = TAU_0 * fr * fc

        def miss(k):
            return stage1_peak(tau, w1 * k, q1, w2 * k, q2, taus)[0] - tp0

        k = optimize.brentq(miss, 0.4, 2.5) if corner != "tt" else 1.0
        peak = stage1_peak(tau, w1 * k, q1, w2 * k, q2, taus)[1]
        plain = peak / peak0 / fc
        gm_scale = k * fc
        compensated = plain * math.exp(y * (math.log(gm_scale) + math.log(fr)))
        result[corner] = {"gm_scale": gm_scale, "gain_plain": plain, "gain": compensated,
                          "exponent_r": math.log(plain * fc) / math.log(fr * fc) if corner != "tt" else None}
    return result


def network(poles=None):
    """gm and capacitors of the two biquads, and their dc gains from the swing limit."""
    poles = poles or place()
    w1, w2 = poles["w1"], poles["w2"]
    second = GM_SECOND * GM_UNIT
    gm = {"b": 0.5 * GM_UNIT, "c": GM_UNIT, "d": GM_UNIT, "h": second, "g": second}
    # first biquad: equal capacitors, q set by the half-size feedback ota
    c1 = c2 = math.sqrt(gm["b"] * gm["c"]) / w1
    gm["d"] = math.sqrt(gm["b"] * gm["c"]) / (poles["q1"] * Q1_RAISE)
    # second biquad: damping by a double ota and the capacitor ratio
    ratio = (poles["q2"] * DAMPING_SECOND) ** 2
    c4 = math.sqrt(gm["h"] * gm["g"] / ratio) / w2
    c3 = ratio * c4
    gm["f"] = DAMPING_SECOND * second
    caps = {"c1": c1, "c2": c2, "c3": c3, "c4": c4}
    swings = simulate(gm | {"a": gm["b"], "e": gm["h"]}, caps)
    # gains: the first biquad fills the swing limit at bq1, the second makes up the rest
    g1 = SWING_LIMIT / (swings["b1"] * CHARGE_MAX)
    g2 = TARGET_BQ2 / (swings["b2"] * g1)
    gm["a"] = g1 * gm["b"] * GAIN_TRIM
    gm["e"] = g2 * gm["h"]
    swings = simulate(gm, caps)
    mim = {name: value - parasitic(name, gm) for name, value in caps.items()}
    return {"gm": gm, "caps": caps, "mim": mim, "g1": g1, "g2": g2, "swings": swings}


def gate_cap(gm, degeneration=DEGENERATION, corner="tt"):
    table = load("nfet", corner)
    g = gm * (1 + degeneration) / GM_REALIZED
    return BOOTSTRAP * g / (2 * math.pi * table.at(L=1.0, gm_id=GM_ID_PAIR)["ft"])


def parasitic(node, gm):
    """Estimated gate and drain capacitance on each integrating node."""
    gates = {"c1": ("d", "c"), "c2": ("b", "e"), "c3": ("f", "g"), "c4": ("h",)}[node]
    outputs = {"c1": 3, "c2": 1, "c3": 3, "c4": 1}[node]
    extra = LOAD_BQ2 if node == "c4" else 0.0
    return sum(gate_cap(gm[name]) for name in gates) + outputs * DRAIN_CAP + extra


def simulate(gm, caps, tau_0=TAU_0, c_s=C_S, divider=DIVIDER):
    """Ideal gm-C chain for 1 fC; node peaks in volts."""
    a = np.zeros((6, 6))
    b = np.zeros(6)
    a[0, 0] = -1 / TAU_CSA
    b[0] = CSA_GAIN * 1e-15 / TAU_CSA
    a[1, 1] = -1 / tau_0
    a[1] += -(CPZ / c_s) * a[0]
    b[1] = -(CPZ / c_s) * b[0]
    a[2, 1] = -gm["a"] * divider / caps["c1"]
    a[2, 2] = -gm["d"] / caps["c1"]
    a[2, 3] = -gm["b"] / caps["c1"]
    a[3, 2] = gm["c"] / caps["c2"]
    a[4, 3] = gm["e"] / caps["c3"]
    a[4, 4] = -gm["f"] / caps["c3"]
    a[4, 5] = -gm["h"] / caps["c3"]
    a[5, 4] = gm["g"] / caps["c4"]
    time = time_axis()
    _, _, states = signal.lsim((a, b.reshape(6, 1), np.eye(6), np.zeros((6, 1))), np.ones_like(time), time)
    names = ("csa", "v1", "n1", "b1", "n3", "b2")
    peaks = {name: float(np.max(np.abs(states[:, k]))) for k, name in enumerate(names)}
    peaks["input"] = peaks["v1"] * divider
    index = int(np.argmax(states[:, 5]))
    peaks["tp"] = time[index]
    peaks["b2"] = states[index, 5]
    return peaks


def res_length(ohms, width):
    weff = width - 0.001 - 0.0672 * max(0.69 - width, 0)
    body = ohms - RHEAD / (weff + 0.1558)
    return snap(body * weff / RSH - 0.247)


def mim_side(farads):
    return snap(math.sqrt(farads / MIM_DENSITY))


def fet(device, kind, width, length, reason, fingers=1):
    return {"device": device, "type": f"{kind}_01v8", "w": snap(width), "l": length, "m": 1, "nf": fingers, "reason": reason}


def fingers_for(width, limit=10.0):
    count = max(1, math.ceil(width / limit))
    return count


def ota_rows(name, gm, degeneration, corner="tt", kind="n"):
    """Rows of one degenerated pair; kind n: nfet pair with pfet mirror, p: the reverse."""
    pair_kind, load_kind = ("nfet", "pfet") if kind == "n" else ("pfet", "nfet")
    pair = load(pair_kind, corner)
    mirror = load(load_kind, corner)
    gm_id = GM_ID_PAIR if kind == "n" else GM_ID_INPUT
    length = 1.0 if kind == "n" else 0.5
    g = gm * (1 + degeneration)
    current = g / (gm_id * GM_REALIZED)
    width = current / pair.at(L=length, gm_id=gm_id)["id_w"]
    tail_table = load("pfet" if kind == "p" else "nfet", corner)
    tail_gm_id = GM_ID_TAIL if kind == "n" else GM_ID_PTAIL
    tail_width = current / tail_table.at(L=1.0, gm_id=tail_gm_id)["id_w"]
    if kind == "n":
        mirror_length, mirror_gm_id = 1.0, GM_ID_MIRROR
    else:
        mirror_length, mirror_gm_id = MIRROR_INPUT_L, GM_ID_MIRROR_INPUT
    load_width = current / mirror.at(L=mirror_length, gm_id=mirror_gm_id)["id_w"]
    ohms = 2 * degeneration / g
    shared = SHARED_TAIL and kind == "n"
    rows = []
    for side in (1, 2):
        rows.append(fet(f"M{name}{side}", pair_kind, width, length,
                        f"gm/id {gm_id}, {current * 1e6:.0f} uA, g {g * 1e3:.2f} mS", fingers_for(width)))
    for side in (3, 4):
        rows.append(fet(f"M{name}{side}", "pfet" if kind == "p" else "nfet", tail_width, 1.0,
                        f"{'half of the shared' if shared else 'split'} tail gm/id {tail_gm_id}, {current * 1e6:.0f} uA",
                        fingers_for(tail_width)))
    for side in (5, 6):
        skew = MIRROR_SKEW if side == 6 and kind == "n" else 1.0
        rows.append(fet(f"M{name}{side}", load_kind, load_width * skew, mirror_length,
                        f"mirror gm/id {mirror_gm_id}, {current * 1e6:.0f} uA" + (", output skewed" if skew != 1 else ""),
                        fingers_for(load_width)))
    if shared:
        # below a few hundred ohms the head of a 1 um strip leaves too short a body
        strip = 1.0 if res_length(ohms / 2, 1.0) >= 1.0 else 2.0
        for side in (1, 2):
            rows.append({"device": f"R{name}{side}", "type": "res_high_po", "w": strip, "l": res_length(ohms / 2, strip),
                         "m": 1, "ohms": ohms / 2,
                         "reason": f"{ohms / 2:.0f} ohm, half of g r/2 = {degeneration}, gm {gm * 1e3:.3f} mS"})
    else:
        rows.append({"device": f"R{name}", "type": "res_high_po", "w": 1.0, "l": res_length(ohms, 1.0), "m": 1,
                     "reason": f"{ohms:.0f} ohm, g r/2 = {degeneration}, gm {gm * 1e3:.3f} mS", "ohms": ohms})
    if kind == "p":
        drop = MIRROR_DROP / current
        for side in (5, 6):
            rows.append({"device": f"R{name}{side}", "type": "res_high_po", "w": 1.0, "l": res_length(drop, 1.0), "m": 1,
                         "ohms": drop, "reason": f"mirror degeneration, {MIRROR_DROP * 1e3:.0f} mV"})
    for row in rows:
        row["current"] = current
    return rows


def amplifier_rows(name, pair_current, out_current, crossover, beta, load_cap, corner="tt"):
    """Pseudo-differential pfet pair on vdd at the csa's density, nfet mirror, nfet second stage."""
    nfet = load("nfet", corner)
    width = pair_current / CSA_DENSITY
    pair = load("pfet", corner).curve(0.25)
    density = pair["id_w"]
    gm_id = float(np.interp(CSA_DENSITY, density, pair["gm_id"]))
    g1 = gm_id * pair_current
    compensation = beta * g1 / (2 * math.pi * crossover)
    mirror_width = pair_current / nfet.at(L=1.0, gm_id=GM_ID_LOAD)["id_w"]
    out_gm_id = 12
    out_width = out_current / nfet.at(L=0.5, gm_id=out_gm_id)["id_w"]
    g5 = out_gm_id * out_current
    rows = [
        fet(f"M{name}1", "pfet", width, 0.25, f"csa input density, {pair_current * 1e6:.0f} uA", fingers_for(width)),
        fet(f"M{name}2", "pfet", width, 0.25, f"csa input density, {pair_current * 1e6:.0f} uA", fingers_for(width)),
        fet(f"M{name}3", "nfet", mirror_width, 1.0, f"mirror gm/id {GM_ID_LOAD}", fingers_for(mirror_width)),
        fet(f"M{name}4", "nfet", mirror_width, 1.0, f"mirror gm/id {GM_ID_LOAD}", fingers_for(mirror_width)),
        fet(f"M{name}5", "nfet", out_width, 0.5,
            f"gm/id {out_gm_id}, {out_current * 1e6:.0f} uA, pole {g5 / (2 * math.pi * load_cap) / 1e6:.0f} MHz",
            fingers_for(out_width)),
        {"device": f"C{name}C", "type": "cap_mim_m3_1", "w": mim_side(compensation), "l": mim_side(compensation), "m": 1,
         "reason": f"miller, crossover {crossover / 1e6:.0f} MHz at beta {beta:.2f}"},
        {"device": f"R{name}Z", "type": "res_high_po", "w": 1.0, "l": res_length(1.2 / g5, 1.0), "m": 1,
         "reason": "zero nulling, 1.2/gm5", "ohms": 1.2 / g5},
    ]
    drop = MIRROR_AMP_DROP / pair_current
    for side in (3, 4):
        rows.append({"device": f"R{name}{side}", "type": "res_high_po", "w": 1.0, "l": res_length(drop, 1.0), "m": 1,
                     "ohms": drop, "reason": f"mirror degeneration, {MIRROR_AMP_DROP * 1e3:.0f} mV"})
    return rows


def bias_rows(corner="tt"):
    nfet = load("nfet", corner)
    pfet = load("pfet", corner)
    tail_density = nfet.at(L=1.0, gm_id=GM_ID_TAIL)["id_w"]
    pload = pfet.at(L=1.0, gm_id=GM_ID_LOAD)["id_w"]
    ndiode = nfet.at(L=2.0, gm_id=12)["id_w"]
    ptail = pfet.at(L=1.0, gm_id=GM_ID_PTAIL)["id_w"]
    return [
        fet("MBQ", "nfet", IBQ / tail_density, 1.0, "ibq diode, tail density", fingers_for(IBQ / tail_density)),
        fet("MBQN", "nfet", IBQ / tail_density, 1.0, "ibq copy to the pfet tail diode", fingers_for(IBQ / tail_density)),
        fet("MBQP", "pfet", IBQ / ptail, 1.0, f"pfet tail diode, gm/id {GM_ID_PTAIL}", fingers_for(IBQ / ptail)),
        fet("MBN", "nfet", IBN / ndiode, 2.0, "ibn diode, gm/id 12", fingers_for(IBN / ndiode)),
        fet("MBNN", "nfet", IBN / ndiode, 2.0, "ibn copy to the pfet load diode", fingers_for(IBN / ndiode)),
        fet("MBNP", "pfet", IBN / pload, 1.0, "pfet load diode, gm/id 12", fingers_for(IBN / pload)),
    ]


def design():
    poles = place()
    net = network(poles)
    return poles, net


def rows():
    poles, net = design()
    gm = net["gm"]
    out = []
    # stage 1 and replica
    beta = C_S / (C_S + CPZ + 0.1e-12)
    load_cap = C_S * CPZ / (C_S + CPZ) + 0.3e-12
    out += amplifier_rows("S", STAGE1_PAIR, STAGE1_OUT, STAGE1_CROSSOVER, beta, load_cap)
    out += amplifier_rows("R", REPLICA_PAIR, REPLICA_OUT, REPLICA_CROSSOVER, 1.0, 0.3e-12)
    pfet = load("pfet", "tt")
    pload = pfet.at(L=1.0, gm_id=GM_ID_LOAD)["id_w"]
    for name, current in (("S6", STAGE1_OUT), ("R6", REPLICA_OUT)):
        out.append(fet(f"M{name}", "pfet", current / pload, 1.0, f"load {current * 1e6:.0f} uA, gm/id {GM_ID_LOAD}",
                       fingers_for(current / pload)))
    r_s = TAU_0 / C_S
    out.append({"device": "RS", "type": "res_high_po", "w": 1.0, "l": res_length(r_s, 1.0), "m": 1,
                "reason": f"{r_s / 1e3:.0f} kohm, tau_0 {TAU_0 * 1e9:.0f} ns", "ohms": r_s})
    out.append({"device": "CS", "type": "cap_mim_m3_1", "w": mim_side(C_S), "l": mim_side(C_S), "m": 1,
                "reason": "5 mV/fC at stage 1"})
    for index in range(1, 6):
        out.append({"device": f"CPZ{index}", "type": "cap_mim_m3_1", "w": 13.99, "l": 13.99, "m": 1,
                    "reason": "copy of the csa's cf"})
        out.append({"device": f"MPZ{index}", "type": "nfet_01v8", "w": 0.42, "l": 8, "m": 1, "nf": 1,
                    "reason": "copy of the csa's mf"})
    top = DIVIDER_TOTAL * (1 - DIVIDER)
    bottom = DIVIDER_TOTAL * DIVIDER
    for name in ("DT", "RT"):
        out.append({"device": f"R{name}", "type": "res_high_po", "w": 1.0, "l": res_length(top, 1.0), "m": 1,
                    "reason": f"divider top {top / 1e3:.0f} kohm", "ohms": top})
    for name in ("DB", "RB"):
        out.append({"device": f"R{name}", "type": "res_high_po", "w": 1.0, "l": res_length(bottom, 1.0), "m": 1,
                    "reason": f"divider bottom {bottom / 1e3:.0f} kohm", "ohms": bottom})
    out.append({"device": "CRF", "type": "cap_mim_m3_1", "w": mim_side(REPLICA_FILTER), "l": mim_side(REPLICA_FILTER),
                "m": 1, "reason": "replica tap noise filter"})
    # biquads
    out += ota_rows("A", gm["a"], DEGENERATION_INPUT, kind="p")
    for name in ("B", "C", "D", "E", "H", "F", "G"):
        out += ota_rows(name, gm[name.lower()], DEGENERATION)
    for name, value in net["mim"].items():
        out.append({"device": name.upper(), "type": "cap_mim_m3_1", "w": mim_side(value), "l": mim_side(value), "m": 1,
                    "reason": f"{net['caps'][name] * 1e12:.2f} pF with the gates and drains"})
    out += bias_rows()
    return out


def comparison():
    """Tail at twice the peaking time of the real-pole shapes, both peaking at PEAK."""
    time = time_axis()
    equal = figures(time, impulse(np.full(ORDER, -ORDER / PEAK * 1.0 + 0j) * (ORDER - 1) / ORDER, time))
    plan_tau = optimize.brentq(
        lambda tau: figures(time, impulse(np.array([-1 / 150e-9] + [-1 / tau] * 4, dtype=complex), time))["tp"] - PEAK,
        10e-9, 60e-9)
    plan = figures(time, impulse(np.array([-1 / 150e-9] + [-1 / plan_tau] * 4, dtype=complex), time))
    return {"cr_rc4": equal["at_2tp"], "plan": plan["at_2tp"], "plan_tau": plan_tau}


def report():
    poles, net = design()
    shape = poles["shape"]
    other = comparison()
    lines = [
        f"tau_0 {poles['tau_0'] * 1e9:.1f} ns, pair 1 {poles['w1'] / 1e6:.2f} Mrad/s q {poles['q1']:.3f}, "
        f"pair 2 {poles['w2'] / 1e6:.2f} Mrad/s q {poles['q2']:.3f}, fixed " + " ".join(f"{tau * 1e9:.1f}" for tau in poles["taus"])
        + f" ns, fit rms {poles['fit_rms']:.4f}",
        "reference " + ", ".join(f"{k} {v:.3g}" for k, v in poles["reference"].items()),
        f"tp {shape['tp'] * 1e9:.1f} ns, at 2 tp {shape['at_2tp'] * 100:.1f} %, half widths {shape['rise_half'] * 1e9:.1f} "
        f"/ {shape['fall_half'] * 1e9:.1f} ns, undershoot {shape['undershoot'] * 100:.2f} %",
        f"at 2 tp: cr-rc4 {other['cr_rc4'] * 100:.1f} %, tau_0 150 ns with four {other['plan_tau'] * 1e9:.1f} ns poles "
        f"{other['plan'] * 100:.1f} %",
        f"gains g1 {net['g1']:.3f} g2 {net['g2']:.3f}, gm " + " ".join(f"{k} {v * 1e3:.3f}" for k, v in net["gm"].items()),
        "caps " + " ".join(f"{k} {v * 1e12:.2f} pF" for k, v in net["caps"].items()),
        "mim " + " ".join(f"{k} {v * 1e12:.2f} pF" for k, v in net["mim"].items()),
        "peaks at 40 fC " + " ".join(f"{k} {v * 40e3:.1f} mV" for k, v in net["swings"].items() if k != "tp"),
    ]
    for degeneration in (DEGENERATION, DEGENERATION_INPUT):
        gains = corner_gain(poles, degeneration)
        lines.append(f"input ota g r/2 = {degeneration}: " + ", ".join(
            f"{c} gm x{v['gm_scale']:.3f} gain {v['gain'] * 100 - 100:+.1f} %" for c, v in gains.items()))
    return "\n".join(lines)


if __name__ == "__main__":
    print(report())
