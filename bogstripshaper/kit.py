"""Model headers for plain ngspice runs outside sign-off, one per corner."""

import os
from pathlib import Path

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27, "res": "nom", "rescap": "res_typical__cap_typical", "cap": "nom"},
    "slow_cold": {"process": "ss", "vdd": 1.62, "temp": -20, "res": "high", "rescap": "res_high__cap_high", "cap": "high"},
    "fast_hot": {"process": "ff", "vdd": 1.98, "temp": 70, "res": "low", "rescap": "res_low__cap_low", "cap": "low"},
}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    combined = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not combined.is_dir():
        raise RuntimeError(f"no sky130A combined models under {root}")
    return combined


def header(corner, mismatch=False):
    """Model lines for a deck at one corner, the same files that sign-off includes."""
    if corner not in CORNERS:
        raise KeyError(f"unknown corner {corner}")
    spec = CORNERS[corner]
    combined = pdk_root()
    lines = [
        f".param MC_MM_SWITCH={int(mismatch)} MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
    ]
    files = [
        f"continuous/parameters_fet_{spec['process']}.spice",
        f"continuous/parameters_res_{spec['res']}.spice",
        f"continuous/parameters_cap_{spec['cap']}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{spec['process']}.spice",
        f"corners/{spec['process']}/specialized_cells.spice",
        f"rescap/{spec['rescap']}.spice",
        f"rescap/{spec['rescap']}__lin.spice",
    ]
    lines += [f".include {combined / name}" for name in files]
    lines += [f".temp {spec['temp']}", f".param vdd={spec['vdd']}"]
    return "\n".join(lines) + "\n"
