# --------------------------------------------------------------------------------------------------
# budgets.py: current, settling, headroom, mismatch and alive bound
# --------------------------------------------------------------------------------------------------

import math

import numpy as np

from analysis import startup
from analysis.kit import GATE_CAPACITANCE, mismatch_coefficient
from analysis.model import Solver
from analysis.sizing import (CASCODE_NAMES, IQ_LIMIT, IQ_SUPPLY, LOAD, LOW_SUPPLY, OUTPUTS,
                             SETTLE_LIMIT, TAU_LIMIT, TC_SUPPLY, HIGH_SUPPLY, branches, cascoded, local_slope,
                             unit_key)

TEMPS = (-20, 27, 80)


def at(kit, temp):
    return int(np.argmin(np.abs(kit.temps - temp)))


# -- Current ---------------------------------------------------------------------------------------

# supply current over I_BIAS: M11, the five outputs, and MCS beside M10
def branch_count(design):
    mirror, loop = design.mirror.counts, design.loop.counts
    outputs = sum(mirror[device] for device in OUTPUTS) / mirror["M11"]
    return 1 + outputs + loop.get("MCS", loop["M10"]) / loop["M10"]


def iq_table(kits, design):
    rows = []
    count = branch_count(design)
    for corner, kit in kits.items():
        bias = Solver(kit, design, IQ_SUPPLY).solve_loop()[0]
        for temp in TEMPS:
            current = float(bias[at(kit, temp)])
            rows.append({"corner": corner, "temp": temp, "ibias": current, "iq": count * current,
                         "margin": IQ_LIMIT - count * current})
    return rows


# -- Settling --------------------------------------------------------------------------------------

# settling at coldest temperature
def settling_table(kit, design, cascode, extracted=None):
    solver = Solver(kit, design, TC_SUPPLY)
    solution = solver.solve()
    k = 0
    current = np.full(len(kit.temps), float(solution.ibias[k]))
    cox = GATE_CAPACITANCE * 1e-12
    loop, bias, pairs, top, mirror = design.loop, design.bias, design.pairs, design.top, design.mirror
    bias_key = unit_key(cascode.bias_unit, cascode.bias_stack)

    nodes = []

    # wiring, well and coupling from the arrays' extraction where given, else gates and load alone
    # vp and vc start at vdd and fall by their swing; every other node rises from vss
    def add(name, gate, swing, slope, what, load=0.0, falls=False):
        i = float(current[k])
        found = extracted(name) if extracted else {"wiring": 0.0, "well": 0.0, "coupling": 0.0}
        capacitance = gate + load + found["wiring"] + found["well"] + found["coupling"]
        tau = capacitance * slope / i
        slew = capacitance * swing / i
        room = SETTLE_LIMIT - 4.6 * tau
        nodes.append({"node": name, "what": what, "gate": gate, "load": load, "wiring": found["wiring"],
                      "well": found["well"], "coupling": found["coupling"],
                      "neighbours": found.get("neighbours", {}), "c": capacitance, "i": i,
                      "dv": swing, "falls": falls, "n": slope, "slew": slew, "tau": tau, "total": slew + 4.6 * tau,
                      "needed": capacitance * swing / room if room > 0 else float("inf"),
                      "left": TAU_LIMIT * i / slope - capacitance})

    mirror_units = sum(mirror.counts.values())
    per_unit = mirror.per_unit("M11", current)
    add("vp", cox * (mirror.w * mirror.l * mirror_units + startup.gate_on_vp()),
        float(kit.diode(mirror.key, per_unit)[k]), float(local_slope(kit, mirror.key, per_unit)[k]),
        f"gates of M11 to M16 ({mirror_units} units) and of the sensor MS1", falls=True)
    found = branches(kit, design, cascode, TC_SUPPLY, solution)
    cascode_units = len(CASCODE_NAMES)
    area = cascode.unit[1] * cascode.unit[2] * cascode_units + cascode.bias_unit[1] * cascode.bias_unit[2] * cascode.bias_stack
    add("vc", cox * area, float(found.bias[k]), float(local_slope(kit, bias_key, current)[k]),
        f"gates of MC11 to MC16 and MCB ({cascode_units} and {cascode.bias_stack} units)", falls=True)
    units_a = loop.counts["M8"] + loop.counts["M10"] + loop.counts.get("MCS", loop.counts["M10"])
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
        add("vref", 0.0, float(solution.vref[k]), slope, "the 100 fF load and M1's n-well; M1's gate is on n3",
            load=LOAD)
        add("n3", cox * top.gate_area("M1"), float(solution.nodes["n3"][k]), slope, "gate of M1")
    else:
        add("vref", cox * top.gate_area("M1"), float(solution.vref[k]), slope, "the 100 fF load and M1's gate",
            load=LOAD)
    for row in nodes:
        row["tau_ok"] = row["tau"] <= TAU_LIMIT
        row["total_ok"] = row["total"] <= SETTLE_LIMIT
    return nodes, float(current[k])


# -- Headroom --------------------------------------------------------------------------------------

# headroom at 2.5 V, the mirrors and cascodes as drawn
def headroom_table(kit, design, cascode):
    solution, found = cascoded(kit, design, cascode, LOW_SUPPLY)
    k = 0
    vt = float(kit.vt[k])
    rows = []

    def add(branch, mirror):
        vsd = float(found.mirror[mirror][k])
        cascode_vsd = float(found.cascode["MC" + mirror[1:]][k])
        rows.append({"branch": branch, "mirror": mirror, "vsd": vsd, "vsd_vt": vsd / vt,
                     "cascode": cascode_vsd, "cascode_vt": cascode_vsd / vt})

    x = float(solution.nodes["x"][k])
    vsg11 = float(found.vsg[k])
    add("M11, MC11, M8, M9", "M11")
    for device, (_, node) in OUTPUTS.items():
        add(f"{device}, MC{device[1:]}, {node}", device)
    least = min(min(row["vsd_vt"], row["cascode_vt"]) for row in rows)
    return rows, {"vsd": min(row["vsd"] for row in rows), "vt": vt, "vsg11": vsg11, "least_vt": least,
                  "cascode_bias": float(found.bias[k]), "mcs_vds": LOW_SUPPLY - float(found.bias[k]),
                  "vds8": LOW_SUPPLY - vsg11 - x, "ibias": float(solution.ibias[k])}


# -- Line ------------------------------------------------------------------------------------------

def line_table(kits, design, cascode):
    rows = []
    for corner, kit in kits.items():
        low = cascoded(kit, design, cascode, LOW_SUPPLY)[0].vref
        high = cascoded(kit, design, cascode, HIGH_SUPPLY)[0].vref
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
    slope = float(local_slope(kit, mirror_key, design.mirror.per_unit("M11", current))[k])
    outputs = {"M12": "M10", "M13": "M1", "M14": "M2", "M15": "M4", "M16": "M6"}
    for device, branch in outputs.items():
        gains = {branch: math.exp(-step / slope)}
        shifted = Solver(kit, design, TC_SUPPLY, gains=gains).solve().vref[k]
        result[device] = float((shifted - base) / step)
    gains = {branch: math.exp(step / slope) for branch in outputs.values()}
    shifted = Solver(kit, design, TC_SUPPLY, gains=gains).solve().vref[k]
    result["M11"] = float((shifted - base) / step)
    return result, float(base)


def mismatch_table(kit, design, temp=27):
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
            device, area = design.mirror.device, design.mirror.gate_area(name)
        sigma = mismatch_coefficient(device) / math.sqrt(area)
        rows.append({"device": name, "type": device, "area": area, "sigma_vth": sigma, "slope": slope,
                     "part": abs(slope) * sigma})
    total = math.sqrt(sum(row["part"] ** 2 for row in rows))
    return rows, total, vref


# sigma/mean at every corner and temperature
def mismatch_corners(kits, design):
    rows = []
    for corner, kit in kits.items():
        for temp in TEMPS:
            _, total, vref = mismatch_table(kit, design, temp)
            rows.append({"corner": corner, "temp": temp, "sigma": total, "vref": vref, "ratio": total / vref})
    return rows


# -- Alive bound -----------------------------------------------------------------------------------

def alive_table(sweeps, kits, design):
    count = branch_count(design) if design else 0
    dead = {}
    for corner, sweep in sweeps.items():
        if not sweep.dead:
            raise ValueError(f"{corner}: the sweep holds no dead-branch rows")
        dead[corner] = max(count * value[1] for value in sweep.dead.values())
    live = {}
    for corner, kit in kits.items():
        bias = Solver(kit, design, LOW_SUPPLY).solve_loop()[0]
        live[corner] = float(count * np.min(bias))
    dead_max = max(dead.values())
    live_min = min(live.values())
    bound = math.sqrt(dead_max * live_min)
    return {"dead": dead, "live": live, "dead_max": dead_max, "live_min": live_min, "bound": bound}
