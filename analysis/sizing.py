# --------------------------------------------------------------------------------------------------
# sizing.py: device types and unit counts of the reference
# --------------------------------------------------------------------------------------------------

import itertools
import math
from dataclasses import dataclass

import numpy as np

from analysis.kit import GATE_CAPACITANCE, has_bin
from analysis.model import Design, Group, Solver, bisect, box_tc

CORNERS       = ("tt", "ss", "ff")
BRANCHES      = 7
IQ_LIMIT      = 20e-9
IQ_BAND       = (10e-9, 16e-9)
TAU_LIMIT     = 3.8e-3
SETTLE_LIMIT  = 19e-3
LOAD          = 100e-15
TC_SUPPLY     = 3.3
IQ_SUPPLY     = 5.0
LOW_SUPPLY    = 2.5
HIGH_SUPPLY   = 5.5

LOOP_UNIT     = ("nfet_g5v0d10v5", 2.5, 20.0)
BIAS_UNITS    = (("nfet_05v0_nvt", 2.5, 20.0), ("nfet_05v0_nvt", 1.0, 20.0))
PAIR_UNITS    = (("nfet_05v0_nvt", 2.5, 20.0), ("nfet_g5v0d10v5", 2.5, 20.0))
TOP_UNITS     = (("nfet_g5v0d10v5", 2.5, 20.0), ("pfet_g5v0d10v5", 2.5, 20.0))
MIRROR_UNITS  = (("pfet_g5v0d10v5", 2.5, 20.0), ("pfet_g5v0d10v5", 2.5, 8.0))
LOOP_RATIOS   = (2, 3, 4)
BIAS_STACKS   = tuple(range(1, 25))
MIRROR_NAMES  = ("M11", "M12", "M13", "M14", "M15", "M16")
CASCODE_NAMES = ("MC11", "MC12", "MC13", "MC14", "MC15", "MC16")
CASCODE_BIAS_OPTIONS = tuple([(("pfet_g5v0d10v5", 2.5, 8.0), stack) for stack in (2, 4, 6, 8, 12)]
                             + [(("pfet_g5v0d10v5", 0.42, 20.0), stack) for stack in (1, 2, 3, 4)])


def worst(figures):
    if not figures:
        raise ValueError("no figures to judge")
    bad = [key for key, value in figures.items() if value is None or not math.isfinite(value)]
    if bad:
        raise ValueError(f"no figure at {', '.join(map(str, bad))}")
    return max(figures, key=lambda key: figures[key])


def unit_key(unit):
    device, w, l = unit
    return f"{device}:{w:g}:{l:g}"


# -- Bias loop -------------------------------------------------------------------------------------

@dataclass
class LoopChoice:
    loop:   Group
    bias:   Group
    iq_hot: float
    cold:   float
    spread: float


def loop_candidates(kits, mirror):
    found = []
    for ratio, unit, stack in itertools.product(LOOP_RATIOS, BIAS_UNITS, BIAS_STACKS):
        loop = Group(*LOOP_UNIT, {"M8": ratio, "M10": 1})
        bias = Group(*unit, {"M9": 1}, stack)
        if not has_bin(bias.device, bias.w, bias.l):
            continue
        design = Design(loop, bias, None, None, mirror)
        hot, _ = Solver(kits["ff"], design, IQ_SUPPLY).solve_loop()
        cold, _ = Solver(kits["ss"], design, LOW_SUPPLY).solve_loop()
        hot, cold = float(hot[-1]), float(cold[0])
        if not (math.isfinite(hot) and math.isfinite(cold)):
            continue
        found.append(LoopChoice(loop, bias, BRANCHES * hot, cold, hot / cold))
    return found


def in_band(candidates):
    inside = [c for c in candidates if IQ_BAND[0] <= c.iq_hot <= IQ_BAND[1]]
    if not inside:
        raise ValueError("no loop puts Iq inside its band")
    return inside


# -- Compensating stack ----------------------------------------------------------------------------

PAIR_NAMES = ("M2", "M3", "M4", "M5", "M6", "M7")


# worst-corner box TC
def evaluate(kits, loop_choice, mirror, top_unit, pair_unit, rows, currents):
    rows = np.asarray(rows, float)
    top = Group(*top_unit, {"M1": rows[:, 0:1]})
    pairs = Group(*pair_unit, {name: rows[:, k + 1:k + 2] for k, name in enumerate(PAIR_NAMES)})
    design = Design(loop_choice.loop, loop_choice.bias, pairs, top, mirror)
    figures = {}
    for corner in CORNERS:
        solution = Solver(kits[corner], design, TC_SUPPLY).solve(currents[corner])
        figures[corner] = box_tc(kits[corner].temps, solution.vref)
    table = np.array([figures[corner] for corner in CORNERS])
    table = np.where(np.isfinite(table), table, np.inf)
    return table.max(0), table


def coarse_rows():
    rows = []
    for a, b in itertools.product(range(1, 9), range(1, 5)):
        rows.append((1, a, b, a, b, a, b))
    return rows


def fine_rows(best):
    _, a2, b3, a4, b5, a6, b7 = best
    rows = set()
    around = lambda value: [v for v in (value - 1, value, value + 1) if v >= 1]
    for m1 in (1, 2):
        for combo in itertools.product(around(a2), around(b3), around(a4), around(b5), around(a6), around(b7)):
            rows.add((m1,) + combo)
    return sorted(rows)


@dataclass
class Candidate:
    top_unit:  tuple
    pair_unit: tuple
    row:       tuple
    model_tc:  float
    corners:   dict

    def design(self, loop_choice, mirror):
        top = Group(*self.top_unit, {"M1": self.row[0]})
        pairs = Group(*self.pair_unit, dict(zip(PAIR_NAMES, self.row[1:])))
        return Design(loop_choice.loop, loop_choice.bias, pairs, top, mirror)


def loop_currents(kits, loop_choice, mirror):
    design = Design(loop_choice.loop, loop_choice.bias, None, None, mirror)
    return {corner: Solver(kits[corner], design, TC_SUPPLY).solve_loop()[0] for corner in CORNERS}


# equal pairs first
def coarse_search(kits, loops, mirror):
    found = []
    for number, loop_choice in enumerate(loops):
        currents = loop_currents(kits, loop_choice, mirror)
        for top_unit, pair_unit in itertools.product(TOP_UNITS, PAIR_UNITS):
            rows = coarse_rows()
            score, table = evaluate(kits, loop_choice, mirror, top_unit, pair_unit, rows, currents)
            best = int(np.argmin(score))
            corners = {corner: float(table[j, best]) for j, corner in enumerate(CORNERS)}
            found.append((loop_choice, Candidate(top_unit, pair_unit, rows[best], float(score[best]), corners)))
    found.sort(key=lambda entry: entry[1].model_tc)
    return found


def fine_search(kits, entries, mirror, keep=3):
    found = []
    for loop_choice, start in entries:
        currents = loop_currents(kits, loop_choice, mirror)
        rows = fine_rows(start.row)
        score, table = evaluate(kits, loop_choice, mirror, start.top_unit, start.pair_unit, rows, currents)
        for k in np.argsort(score)[:keep]:
            corners = {corner: float(table[j, k]) for j, corner in enumerate(CORNERS)}
            found.append((loop_choice, Candidate(start.top_unit, start.pair_unit, rows[k], float(score[k]), corners)))
    found.sort(key=lambda entry: entry[1].model_tc)
    return found


# -- Mirrors and cascodes --------------------------------------------------------------------------

def mirror_gate_tau(kit, unit, current, count=len(MIRROR_NAMES)):
    slope = local_slope(kit, unit_key(unit), current)
    capacitance = GATE_CAPACITANCE * 1e-12 * unit[1] * unit[2] * count
    return capacitance * slope / current


# diode slope, dVGS/d(ln I)
def local_slope(kit, key, current, vsb=0.0):
    step = 0.01
    return (kit.diode(key, current * math.exp(step), vsb) - kit.diode(key, current, vsb)) / step


def choose_mirror(cold_kit, cold_current):
    for unit in MIRROR_UNITS:
        tau = float(mirror_gate_tau(cold_kit, unit, np.full(len(cold_kit.temps), cold_current))[0])
        if tau <= TAU_LIMIT:
            return unit, tau
    unit = MIRROR_UNITS[-1]
    return unit, float(mirror_gate_tau(cold_kit, unit, np.full(len(cold_kit.temps), cold_current))[0])


# mirror VSD under cascodes
def mirror_drop(kit, cascode_unit, bias_unit, stack, current):
    cascode_key, bias_key = unit_key(cascode_unit), unit_key(bias_unit)
    bias = kit.diode(bias_key, current * stack)

    # Use the mirror's VSD as the cascode's VSB, since the cascode's body sits at vdd.
    def mismatch(vsd):
        return bias - vsd - kit.vgs(cascode_key, current, vsd)

    return bisect(mismatch, 1e-4, 0.6, np.shape(current)), bias


def choose_cascode_bias(kits, currents, cascode_unit, least=3.0):
    options = sorted(CASCODE_BIAS_OPTIONS, key=lambda option: option[0][1] * option[0][2] * option[1])
    for unit, stack in options:
        if all(np.all(mirror_drop(kit, cascode_unit, unit, stack, currents[corner])[0] >= least * kit.vt)
               for corner, kit in kits.items()):
            return unit, stack
    return options[-1]
