# --------------------------------------------------------------------------------------------------
# benches.py: ngspice runs of the loop and the core against the model
# --------------------------------------------------------------------------------------------------

import math

import numpy as np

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
    if top.device.startswith("pfet"):
        lines += units(top, "M1", "n3", "n3", "vref", "vref")
    else:
        lines += units(top, "M1", "vref", "vref", "n3", "0")
    lines += units(pairs, "M2", "g2", "g2", "n3", "0")
    lines += units(pairs, "M3", "n3", "g2", "n5", "0")
    lines += units(pairs, "M4", "g4", "g4", "n5", "0")
    lines += units(pairs, "M5", "n5", "g4", "n7", "0")
    lines += units(pairs, "M6", "g6", "g6", "n7", "0")
    lines += units(pairs, "M7", "n7", "g6", "0", "0")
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
