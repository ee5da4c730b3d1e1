# --------------------------------------------------------------------------------------------------
# benches.py: ngspice runs of the loop and the core against the model
# --------------------------------------------------------------------------------------------------

import math

import numpy as np

from analysis.model import Group
from analysis.placement import NETS, terminals
from analysis.sweep import SweepError, header, run_deck

LOOP_TEMPERATURES = (-20, 27, 80)
CORE_TEMPERATURES = tuple(range(-20, 81, 2))


# -- Netlist lines ---------------------------------------------------------------------------------

# netlist lines per unit
def units(group, name, drain, gate, source, body):
    lines = []
    for unit in range(group.counts[name]):
        nodes = [drain] + [f"{name}_{unit}_{k}" for k in range(1, group.stack)] + [source]
        for k in range(group.stack):
            lines.append(f"x{name}_{unit}_{k} {nodes[k]} {gate} {nodes[k + 1]} {body} "
                         f"sky130_fd_pr__{group.device} w={group.w:g} l={group.l:g}")
    return lines


# vss as node 0
def grounded(nodes):
    return ["0" if node == "vss" else node for node in nodes]


# M1 and the pairs, every body on vss but a pfet M1's
def stack_lines(top, pairs):
    body = "vref" if top.device.startswith("pfet") else "0"
    lines = units(top, "M1", *grounded(terminals(top.device, "M1")), body)
    for name in ("M2", "M3", "M4", "M5", "M6", "M7"):
        lines += units(pairs, name, *grounded(NETS[name]), "0")
    return lines


# -- The loop alone --------------------------------------------------------------------------------

def loop_deck(design, corner, supply, temps=LOOP_TEMPERATURES):
    loop, bias, mirror = design.loop, design.bias, design.mirror
    lines = header(f"loop {corner}: M8, M9, M10 and the diode M11, M10 driven by a bench source", corner)
    lines += [f"vdd vdd 0 {supply}", "va a 0 0.5", "vm8 d8p d8 0"]
    lines += units(mirror, "M11", "d8p", "d8p", "vdd", "vdd")
    lines += units(loop, "M8", "d8", "a", "x", "0")
    lines += units(loop, "M10", "a", "a", "0", "0")
    lines += units(bias, "M9", "x", "x", "0", "0")
    lines += [".control", "set num_threads=1", "save v(a) v(x) i(va) i(vm8)"]
    for temp in temps:
        lines += [f"option temp={temp}", "dc va 0.2 1.0 0.0005", f"write loop{temp + 100}.raw"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# M8 and M10 crossing
def loop_crossing(va, i10, i8, vx):
    ratio = np.log(np.clip(i8, 1e-30, None) / np.clip(i10, 1e-30, None))
    live = (i10 > 1e-13) & (i8 > 1e-13)
    for k in range(len(va) - 1):
        if live[k] and live[k + 1] and ratio[k] > 0 >= ratio[k + 1]:
            share = ratio[k] / (ratio[k] - ratio[k + 1])
            current = math.exp(math.log(i10[k]) + share * (math.log(i10[k + 1]) - math.log(i10[k])))
            return current, vx[k] + share * (vx[k + 1] - vx[k])
    raise SweepError("the loop has no live crossing in the sweep")


def run_loop(design, corner, folder, supply=3.3, temps=LOOP_TEMPERATURES):
    raws = [f"loop{temp + 100}.raw" for temp in temps]
    result = {}
    for temp, raw in zip(temps, run_deck(folder, "loop", loop_deck(design, corner, supply, temps), raws)):
        va = raw.get_wave("v(a)")
        i10 = -raw.get_wave("i(va)")
        i8 = raw.get_wave("i(vm8)")
        result[temp] = loop_crossing(va, i10, i8, raw.get_wave("v(x)"))
    return result


# -- The core with ideal mirrors -------------------------------------------------------------------

def core_deck(design, corner, supply, guess):
    loop, bias, mirror, pairs, top = design.loop, design.bias, design.mirror, design.pairs, design.top
    lines = header(f"core {corner}: bias loop and compensating stack, mirrors as ideal current sources", corner)
    lines += [f"vdd vdd 0 {supply}", "vm8 d8p d8 0"]
    lines += units(mirror, "M11", "d8p", "d8p", "vdd", "vdd")
    lines += units(loop, "M8", "d8", "a", "x", "0")
    lines += units(loop, "M10", "a", "a", "0", "0")
    lines += units(bias, "M9", "x", "x", "0", "0")
    # Clamp the ideal mirrors at zero current, since a negative one gives the operating point a false state.
    for name, node in (("M10", "a"), ("M1", "vref"), ("M2", "g2"), ("M4", "g4"), ("M6", "g6")):
        lines.append(f"b{name} vdd {node} i=max(i(vm8), 0)")
    lines += stack_lines(top, pairs)
    # Point the bench at the live state, since ideal mirrors and no start-up leave zero current a solution too.
    lines.append(f".nodeset v(a)={guess['a']:.4f} v(x)={guess['x']:.4f}")
    lines += [".control", "set num_threads=1", "save v(vref) i(vm8) v(x)",
              f"dc temp {CORE_TEMPERATURES[0]} {CORE_TEMPERATURES[-1]} {CORE_TEMPERATURES[1] - CORE_TEMPERATURES[0]}",
              "write core_out.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def run_core(design, corner, folder, guess, supply=3.3):
    (raw,) = run_deck(folder, "core", core_deck(design, corner, supply, guess), ["core_out.raw"])
    result = {
        "temp":  raw.get_wave("temp-sweep"),
        "vref":  raw.get_wave("v(vref)"),
        "ibias": raw.get_wave("i(vm8)"),
    }
    check_live(result["ibias"], f"core {corner}")
    return result


def check_live(currents, name):
    currents = np.asarray(currents, float)
    if len(currents) < 2 or not np.all(np.isfinite(currents)):
        raise SweepError(f"{name}: no loop current over the temperature sweep")
    if np.any(currents <= 0):
        raise SweepError(f"{name}: the loop current is not positive in the temperature sweep")
    # Fail a jump of over 1.65 times between 2 °C points, since the run has then left the live state.
    steps = np.abs(np.diff(np.log(currents)))
    if np.any(steps > 0.5):
        raise SweepError(f"{name}: the operating point left the live state in the temperature sweep")


# -- The core with its cascoded mirrors ------------------------------------------------------------

MIRRORS = ("M11", "M12", "M13", "M14", "M15", "M16")
SUPPLY_SWEEP = (2.5, 5.5, 0.05)


def real_core_deck(design, cascode, corner, temp, guess):
    loop, bias, mirror, pairs, top = design.loop, design.bias, design.mirror, design.pairs, design.top
    lines = header(f"core {corner}, {temp} C: bias loop, compensating stack, cascoded mirrors", corner)
    lines += [f".temp {temp}", f"vdd vdd 0 {SUPPLY_SWEEP[0]}"]

    # mirrors and cascodes
    for name in MIRRORS:
        lines += units(mirror, name, *NETS[name], "vdd")
        lines += units(Group(*cascode.unit, {"MC" + name[1:]: 1}), "MC" + name[1:], *NETS["MC" + name[1:]], "vdd")
    lines += units(Group(*cascode.bias_unit, {"MCB": 1}, cascode.bias_stack), "MCB", *NETS["MCB"], "vdd")
    lines += units(Group(loop.device, loop.w, loop.l, {"MCS": loop.counts["M10"]}), "MCS", *grounded(NETS["MCS"]),
                   "0")

    # loop
    for group, name in ((loop, "M8"), (loop, "M10"), (bias, "M9")):
        lines += units(group, name, *grounded(NETS[name]), "0")

    # compensating stack
    lines += stack_lines(top, pairs)

    # Point the bench at the live state, since without a start-up zero current is a solution too.
    lines.append(".nodeset " + " ".join(f"v({node})={value:.4f}" for node, value in guess.items()))
    saves = ["v(vdd)", "v(vref)", "i(vdd)", "v(vp)", "v(vc)"] + [f"v(p{name[1:]})" for name in MIRRORS]
    saves += [f"v({node})" for node in ("a", "g2", "g4", "g6")]
    saves += [probe for probes in substrate_probes(design) for probe in probes]
    lines += [".control", "set num_threads=1", "save " + " ".join(saves),
              "dc vdd {:g} {:g} {:g}".format(*SUPPLY_SWEEP), "write real_out.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def run_real_core(design, cascode, corner, temp, folder, guess):
    (raw,) = run_deck(folder, "real", real_core_deck(design, cascode, corner, temp, guess), ["real_out.raw"])
    supply = np.asarray(raw.get_wave("v(vdd)"), float)
    vref = np.asarray(raw.get_wave("v(vref)"), float)
    current = -np.asarray(raw.get_wave("i(vdd)"), float)
    check_live(current, f"core {corner}, {temp} C, cascoded")
    wave = {node: np.asarray(raw.get_wave(f"v({node})"), float) for node in ("vp", "vc", "a", "g2", "g4", "g6")}
    wave["vref"] = vref
    mirror, cascode_vsd = {}, {}
    for name in MIRRORS:
        drain = np.asarray(raw.get_wave(f"v(p{name[1:]})"), float)
        mirror[name] = float(supply[0] - drain[0])
        cascode_vsd["MC" + name[1:]] = float(drain[0] - wave[NETS["MC" + name[1:]][0]][0])
    substrate, master = (sum(np.abs(np.asarray(raw.get_wave(f"i({probe})"), float)) for probe in probes)
                         for probes in substrate_probes(design))
    return {"supply": supply, "vref": vref, "current": current, "mirror": mirror, "cascode": cascode_vsd,
            "bias": float(supply[0] - wave["vc"][0]), "line": line_figures(supply, vref),
            "substrate": float(substrate[-1] / master[-1])}


# M8's substrate currents and M11's drain currents
def substrate_probes(design):
    loop, mirror = design.loop, design.mirror
    nfet, pfet = f"sky130_fd_pr__{loop.device}", f"sky130_fd_pr__{mirror.device}"
    return ([f"@m.xm8_{unit}_0.m{nfet}[isub]" for unit in range(loop.counts["M8"])],
            [f"@m.xm11_{unit}_0.m{pfet}[id]" for unit in range(mirror.counts["M11"])])


# end-point and whole-range line, %/V
def line_figures(supply, vref):
    supply, vref = np.asarray(supply, float), np.asarray(vref, float)
    if len(supply) < 2 or not np.all(np.isfinite(vref)):
        raise SweepError("no VREF over the supply sweep")
    span = supply[-1] - supply[0]
    mean = float(np.mean(vref))
    return {"end": float(abs(vref[-1] - vref[0]) / (mean * span) * 100),
            "range": float((np.max(vref) - np.min(vref)) / (mean * span) * 100)}
