"""Device sizes of the test injector."""

from ..gmid import load
from .grid import snap

STRING_CURRENT = 50e-6
LSB = 4.03e-3
SEGMENTS = 32
# res_high_po at w = 5.73: head and body per um of length, from a tt operating point
HEAD_OHM = 58.7
BODY_OHM_PER_UM = 56.7
LENGTH_OFFSET = 0.247
# the string source's gate is filtered well below the pulse band: the sink in the bias block and the
# diode otherwise reach the input through the string and c_inj (114 e at tt)
GATE_FILTER_OHM = 0.5e6
GATE_FILTER_CAP = 10e-12



def rows():
    pfet = load("pfet", "tt")
    source = pfet.at(L=1.0, gm_id=8)
    segment = LSB / STRING_CURRENT
    # two strips in parallel keep the head resistance below the segment value
    strip = 2 * segment
    length = snap((strip - HEAD_OHM) / BODY_OHM_PER_UM - LENGTH_OFFSET)
    diode_width = snap(10e-6 / source["id_w"])
    return [
        {"device": "MD", "type": "pfet_01v8", "w": diode_width, "l": 1.0, "m": 1, "reason": "gm/id 8 at 10 ua"},
        {"device": "MS", "type": "pfet_01v8", "w": diode_width, "l": 1.0, "m": 5, "reason": "50 ua string current"},
        {"device": "RF", "type": "res_high_po", "w": 0.35, "l": 500.805, "m": 1,
         "reason": f"{GATE_FILTER_OHM / 1e6:.1f} mohm gate filter, {1 / (6.283 * GATE_FILTER_OHM * GATE_FILTER_CAP) / 1e3:.0f} khz"},
        {"device": "CF", "type": "cap_mim_m3_1", "w": 70.56, "l": 70.56, "m": 1, "reason": "10 pf gate filter to vdd"},
        {"device": "RS1..RS32", "type": "res_high_po", "w": 5.73, "l": length, "m": 2, "reason": f"{segment:.1f} ohm segment, lsb {LSB * 1e3:.2f} mv"},
        {"device": "MT*N", "type": "nfet_01v8", "w": 4.0, "l": 0.15, "m": 1, "reason": "tree switch, carries the low taps"},
        {"device": "MT*P", "type": "pfet_01v8", "w": 0.42, "l": 0.15, "m": 1, "reason": "tree switch, minimum"},
        {"device": "MSRN, MSSN", "type": "nfet_01v8", "w": 8.0, "l": 0.15, "m": 1, "reason": "step switch"},
        {"device": "MSRP, MSSP", "type": "pfet_01v8", "w": 2.0, "l": 0.15, "m": 1, "reason": "step switch"},
        {"device": "CINJ", "type": "cap_mim_m3_1", "w": 13.99, "l": 13.99, "m": 1, "reason": "same unit as cf"},
    ]
