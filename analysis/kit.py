# --------------------------------------------------------------------------------------------------
# kit.py: model bins and mismatch coefficients read from the kit
# --------------------------------------------------------------------------------------------------

import re

from analysis.sweep import SweepError, library

# kit mismatch parameter names
MISMATCH_PARAMETER = {
    "nfet_g5v0d10v5": "sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5",
    "pfet_g5v0d10v5": "sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5",
    "nfet_05v0_nvt":  "sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat",
}

# 5 V gate oxide capacitance
GATE_CAPACITANCE = 3.9 * 8.854e-12 / 11.6e-9


def model_folder():
    return library().parent / "continuous"


# Pelgrom coefficient, V um
def mismatch_coefficient(device):
    name = MISMATCH_PARAMETER[device]
    text = (model_folder() / "models_global.spice").read_text()
    found = re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+)", text)
    if not found:
        raise SweepError(f"{name}: not in the kit's models_global.spice")
    return float(found.group(1))


# bin edges in um
def bins(device):
    text = (model_folder() / "models_fet.spice").read_text()
    start = text.find(f".subckt  sky130_fd_pr__{device} ")
    if start < 0:
        start = text.find(f".subckt sky130_fd_pr__{device} ")
    if start < 0:
        raise SweepError(f"{device}: no subcircuit in the kit's models_fet.spice")
    end = text.find(".ends", start)
    body = text[start:end]
    instance = re.search(rf"^M\S+\s+d\s+g\s+s\s+b\s+(\S+)", body, re.MULTILINE)
    if not instance:
        raise SweepError(f"{device}: no model line in its subcircuit")
    model = instance.group(1)
    found = []
    for block in re.finditer(rf"^\.model\s+{re.escape(model)}\.\d+\s+\w+\s*\n((?:\+.*\n)+)", body, re.MULTILINE):
        values = {}
        for key in ("lmin", "lmax", "wmin", "wmax"):
            hit = re.search(rf"\b{key}\s*=\s*([-+0-9.eE]+)", block.group(1))
            if not hit:
                raise SweepError(f"{device}: bin of {model} without {key}")
            values[key] = float(hit.group(1)) * 1e6
        found.append((values["lmin"], values["lmax"], values["wmin"], values["wmax"]))
    if not found:
        raise SweepError(f"{device}: no bins of {model}")
    return found


def has_bin(device, w, l):
    tolerance = 1e-6
    return any(lmin - tolerance <= l <= lmax + tolerance and wmin - tolerance <= w <= wmax + tolerance
               for lmin, lmax, wmin, wmax in bins(device))
