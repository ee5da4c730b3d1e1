# --------------------------------------------------------------------------------------------------
# budgets.py: current, settling, headroom, mismatch and alive bound
# --------------------------------------------------------------------------------------------------

import math

import numpy as np

from analysis.kit import GATE_CAPACITANCE, mismatch_coefficient
from analysis.model import Solver
from analysis.sizing import (BRANCHES, CASCODE_NAMES, IQ_LIMIT, IQ_SUPPLY, LOAD, LOW_SUPPLY, MIRROR_NAMES,
                             SETTLE_LIMIT, TAU_LIMIT, TC_SUPPLY, HIGH_SUPPLY, local_slope, mirror_drop, unit_key)

TEMPS = (-20, 27, 80)


def at(kit, temp):
    return int(np.argmin(np.abs(kit.temps - temp)))


# -- Current ---------------------------------------------------------------------------------------

def currents(kits, design, supply):
    return {corner: Solver(kit, design, supply).solve_loop()[0] for corner, kit in kits.items()}


def iq_table(kits, design):
    rows = []
    for corner, kit in kits.items():
        bias = Solver(kit, design, IQ_SUPPLY).solve_loop()[0]
        for temp in TEMPS:
            current = float(bias[at(kit, temp)])
            rows.append({"corner": corner, "temp": temp, "ibias": current, "iq": BRANCHES * current,
                         "margin": IQ_LIMIT - BRANCHES * current})
    return rows


# -- Settling --------------------------------------------------------------------------------------

# settling at coldest temperature
def settling_table(kit, design, mirror_unit, cascode_unit, bias_unit, bias_stack):
    solver = Solver(kit, design, TC_SUPPLY)
    solution = solver.solve()
    k = 0
    current = np.full(len(kit.temps), float(solution.ibias[k]))
    cox = GATE_CAPACITANCE * 1e-12
    loop, bias, pairs, top = design.loop, design.bias, design.pairs, design.top
    mirror_key = unit_key(mirror_unit)
    bias_key = unit_key(bias_unit)

    nodes = []

    def add(name, capacitance, swing, slope, what):
        i = float(current[k])
        tau = capacitance * slope / i
        slew = capacitance * swing / i
        room = SETTLE_LIMIT - 4.6 * tau
        nodes.append({"node": name, "what": what, "c": capacitance, "i": i, "dv": swing, "n": slope,
                      "slew": slew, "tau": tau, "total": slew + 4.6 * tau,
                      "needed": capacitance * swing / room if room > 0 else float("inf")})

    mirror_units = len(MIRROR_NAMES)
    add("vp", cox * mirror_unit[1] * mirror_unit[2] * mirror_units,
        float(kit.diode(mirror_key, current)[k]), float(local_slope(kit, mirror_key, current)[k]),
        f"gates of M11 to M16 ({mirror_units} units)")
    _, bias_drop = mirror_drop(kit, cascode_unit, bias_unit, bias_stack, current)
    area = cascode_unit[1] * cascode_unit[2] * len(CASCODE_NAMES) + bias_unit[1] * bias_unit[2] * bias_stack
    add("vc", cox * area, float(bias_drop[k]), float(local_slope(kit, bias_key, current * bias_stack)[k]),
        f"gates of MC11 to MC16 and MCB ({len(CASCODE_NAMES)} and {bias_stack} units)")
    units_a = loop.counts["M8"] + loop.counts["M10"] + 1
    add("a", cox * loop.w * loop.l * units_a, float(solution.nodes["a"][k]),
        float(local_slope(kit, loop.key, loop.per_unit("M10", current))[k]),
        f"gates of M8, M10 and MCS ({units_a} units)")
    add("x", cox * bias.gate_area("M9"), float(solution.nodes["x"][k]),
        float(local_slope(kit, bias.key, bias.per_unit("M9", current))[k]),
        f"gates of M9 ({bias.counts['M9'] * bias.stack} units)")
    for diode, lower, node, source in (("M2", "M3", "g2", "n3"), ("M4", "M5", "g4", "n5"), ("M6", "M7", "g6", "n7")):
        units = pairs.counts[diode] + pairs.counts[lower]
        swing = float(solution.nodes[node][k])
        slope = float(local_slope(kit, pairs.key, pairs.per_unit(diode, current), float(solution.nodes[source][k]))[k])
        add(node, cox * pairs.w * pairs.l * units, swing, slope, f"gates of {diode} and {lower} ({units} units)")
    slope = float(local_slope(kit, top.key, top.per_unit("M1", current))[k])
    if top.device.startswith("pfet"):
        add("vref", LOAD, float(solution.vref[k]), slope, "the 100 fF load; M1's gate is on n3")
        add("n3", cox * top.gate_area("M1"), float(solution.nodes["n3"][k]), slope, "gate of M1")
    else:
        add("vref", LOAD + cox * top.gate_area("M1"), float(solution.vref[k]), slope, "the 100 fF load and M1's gate")
    for row in nodes:
        row["tau_ok"] = row["tau"] <= TAU_LIMIT
        row["total_ok"] = row["total"] <= SETTLE_LIMIT
    return nodes, float(current[k])


# -- Headroom --------------------------------------------------------------------------------------

# headroom at 2.5 V
def headroom_table(kit, design, mirror_unit, cascode_unit, bias_unit, bias_stack):
    solver = Solver(kit, design, LOW_SUPPLY)
    solution = solver.solve()
    k = 0
    vt = float(kit.vt[k])
    current = np.full(len(kit.temps), float(solution.ibias[k]))
    drop, bias_drop = mirror_drop(kit, cascode_unit, bias_unit, bias_stack, current)
    drop, bias_drop = float(drop[k]), float(bias_drop[k])
    vsg11 = float(kit.diode(unit_key(mirror_unit), current)[k])
    rows = []

    def add(branch, needed, parts):
        rows.append({"branch": branch, "needed": needed, "margin": LOW_SUPPLY - needed, "parts": parts})

    x = float(solution.nodes["x"][k])
    add("M11, MC11, M8, M9", vsg11 + 4 * vt + x, f"VSG11 {vsg11:.3f}, VDS8 4 VT, VX {x:.3f}")
    for branch, node in (("M12, MC12, M10", "a"), ("M13, MC13, M1 to M7", "vref"),
                         ("M14, MC14, M2", "g2"), ("M15, MC15, M4", "g4"), ("M16, MC16, M6", "g6")):
        value = float(solution.vref[k]) if node == "vref" else float(solution.nodes[node][k])
        add(branch, drop + 4 * vt + value, f"VSD {drop:.3f}, cascode 4 VT, {node} {value:.3f}")
    add("MCB, MCS", bias_drop + 4 * vt, f"VSG of MCB {bias_drop:.3f}, VDS of MCS 4 VT")
    return rows, {"vsd": drop, "vt": vt, "vsg11": vsg11, "cascode_bias": bias_drop}


# -- Line ------------------------------------------------------------------------------------------

def line_table(kits, design):
    rows = []
    for corner, kit in kits.items():
        low = Solver(kit, design, LOW_SUPPLY).solve().vref
        high = Solver(kit, design, HIGH_SUPPLY).solve().vref
        for temp in TEMPS:
            k = at(kit, temp)
            mean = (low[k] + high[k]) / 2
            rows.append({"corner": corner, "temp": temp, "low": float(low[k]), "high": float(high[k]),
                         "line": float(abs(high[k] - low[k]) / (mean * (HIGH_SUPPLY - LOW_SUPPLY)) * 100)})
    return rows


# -- Mismatch --------------------------------------------------------------------------------------

# dVREF/dVTH per device
def sensitivities(kit, design, temp=27, step=1e-3):
    k = at(kit, temp)
    base = Solver(kit, design, TC_SUPPLY).solve().vref[k]
    result = {}
    names = ["M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", "M9", "M10"]
    for name in names:
        shifted = Solver(kit, design, TC_SUPPLY, offsets={name: step}).solve().vref[k]
        result[name] = float((shifted - base) / step)

    # Model mirror devices as current gains, since the solver keeps the mirrors ideal. An output device's VTH
    # shift scales its own branch, and the master's scales every branch.
    mirror_key = design.mirror.key
    current = Solver(kit, design, TC_SUPPLY).solve_loop()[0]
    slope = float(local_slope(kit, mirror_key, current)[k])
    outputs = {"M12": "M10", "M13": "M1", "M14": "M2", "M15": "M4", "M16": "M6"}
    for device, branch in outputs.items():
        gains = {branch: math.exp(-step / slope)}
        shifted = Solver(kit, design, TC_SUPPLY, gains=gains).solve().vref[k]
        result[device] = float((shifted - base) / step)
    gains = {branch: math.exp(step / slope) for branch in outputs.values()}
    shifted = Solver(kit, design, TC_SUPPLY, gains=gains).solve().vref[k]
    result["M11"] = float((shifted - base) / step)
    return result, float(base)


def mismatch_table(kit, design, mirror_unit, temp=27):
    slopes, vref = sensitivities(kit, design, temp)
    groups = {"M1": design.top, "M8": design.loop, "M10": design.loop, "M9": design.bias}
    for name in ("M2", "M3", "M4", "M5", "M6", "M7"):
        groups[name] = design.pairs
    rows = []
    for name, slope in slopes.items():
        if name in groups:
            group = groups[name]
            device, area = group.device, group.gate_area(name)
        else:
            device, area = design.mirror.device, mirror_unit[1] * mirror_unit[2]
        sigma = mismatch_coefficient(device) / math.sqrt(area)
        rows.append({"device": name, "type": device, "area": area, "sigma_vth": sigma, "slope": slope,
                     "part": abs(slope) * sigma})
    total = math.sqrt(sum(row["part"] ** 2 for row in rows))
    return rows, total, vref


# sigma/mean at every corner and temperature
def mismatch_corners(kits, design, mirror_unit):
    rows = []
    for corner, kit in kits.items():
        for temp in TEMPS:
            _, total, vref = mismatch_table(kit, design, mirror_unit, temp)
            rows.append({"corner": corner, "temp": temp, "sigma": total, "vref": vref, "ratio": total / vref})
    return rows


# -- Alive bound -----------------------------------------------------------------------------------

def alive_table(sweeps, kits, design):
    dead = {}
    for corner, sweep in sweeps.items():
        if not sweep.dead:
            raise ValueError(f"{corner}: the sweep holds no dead-branch rows")
        dead[corner] = max(BRANCHES * value[1] for value in sweep.dead.values())
    live = {}
    for corner, kit in kits.items():
        bias = Solver(kit, design, LOW_SUPPLY).solve_loop()[0]
        live[corner] = float(BRANCHES * np.min(bias))
    dead_max = max(dead.values())
    live_min = min(live.values())
    bound = math.sqrt(dead_max * live_min)
    return {"dead": dead, "live": live, "dead_max": dead_max, "live_min": live_min, "bound": bound}
