# --------------------------------------------------------------------------------------------------
# sizing.py: device types and unit counts of the reference
# --------------------------------------------------------------------------------------------------

import itertools
import math
from dataclasses import dataclass

import numpy as np

from analysis.kit import GATE_CAPACITANCE, has_bin
from analysis.model import Cascode, Design, Group, Solver, bisect, box_tc
from analysis.placement import PlacementError
from analysis.sweep import BIAS_STACK_PROBES, CASCODE_PROBES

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
MIRROR_SCALES = (1, 2, 3, 4)
HEADROOM_VT   = 4.0
CASCODE_UNITS = tuple(("pfet_g5v0d10v5", float(w), float(l)) for w, l in CASCODE_PROBES)
CASCODE_BIAS_OPTIONS = tuple((("pfet_g5v0d10v5", float(w), float(l)), stack) for (w, l), stack in BIAS_STACK_PROBES)


def worst(figures):
    if not figures:
        raise ValueError("no figures to judge")
    bad = [key for key, value in figures.items() if value is None or not math.isfinite(value)]
    if bad:
        raise ValueError(f"no figure at {', '.join(map(str, bad))}")
    return max(figures, key=lambda key: figures[key])


def unit_key(unit, stack=1):
    device, w, l = unit
    return f"{device}:{w:g}:{l:g}" + (f"*{stack}" if stack > 1 else "")


# -- Bias loop -------------------------------------------------------------------------------------

@dataclass
class LoopChoice:
    loop:   Group
    bias:   Group
    iq_hot: float
    cold:   float
    spread: float


def loop_candidates(kits, mirror, placer):
    found = []
    for ratio, unit, stack in itertools.product(LOOP_RATIOS, BIAS_UNITS, BIAS_STACKS):
        loop = Group(*LOOP_UNIT, {"M8": ratio, "M10": 1})
        bias = Group(*unit, {"M9": 1}, stack)
        if not has_bin(bias.device, bias.w, bias.l):
            continue
        placed = Group(*LOOP_UNIT, {"M8": ratio, "M10": 1, "MCS": 1})
        if not (placer.places("vref_loop", placed) and placer.places("vref_bias", bias)):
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


# rows whose pairs and M1 place, best score first
def placed_rows(score, rows, top_unit, pair_unit, placer, keep):
    found = []
    for k in np.argsort(score, kind="stable"):
        row = rows[k]
        top = Group(*top_unit, {"M1": row[0]})
        pairs = Group(*pair_unit, dict(zip(PAIR_NAMES, row[1:])))
        if placer.places("vref_top", top) and placer.places("vref_pairs", pairs):
            found.append(int(k))
            if len(found) == keep:
                break
    return found


# equal pairs first
def coarse_search(kits, loops, mirror, placer):
    found = []
    for number, loop_choice in enumerate(loops):
        currents = loop_currents(kits, loop_choice, mirror)
        for top_unit, pair_unit in itertools.product(TOP_UNITS, PAIR_UNITS):
            rows = coarse_rows()
            score, table = evaluate(kits, loop_choice, mirror, top_unit, pair_unit, rows, currents)
            for best in placed_rows(score, rows, top_unit, pair_unit, placer, 1):
                corners = {corner: float(table[j, best]) for j, corner in enumerate(CORNERS)}
                found.append((loop_choice, Candidate(top_unit, pair_unit, rows[best], float(score[best]), corners)))
    found.sort(key=lambda entry: entry[1].model_tc)
    return found


def fine_search(kits, entries, mirror, placer, keep=3):
    found = []
    for loop_choice, start in entries:
        currents = loop_currents(kits, loop_choice, mirror)
        rows = fine_rows(start.row)
        score, table = evaluate(kits, loop_choice, mirror, start.top_unit, start.pair_unit, rows, currents)
        for k in placed_rows(score, rows, start.top_unit, start.pair_unit, placer, keep):
            corners = {corner: float(table[j, k]) for j, corner in enumerate(CORNERS)}
            found.append((loop_choice, Candidate(start.top_unit, start.pair_unit, rows[k], float(score[k]), corners)))
    found.sort(key=lambda entry: entry[1].model_tc)
    return found


# -- Mirrors and cascodes --------------------------------------------------------------------------

# output mirror devices: the nfet each feeds, and the node under its cascode
OUTPUTS = {"M12": ("M10", "a"), "M13": ("M1", "vref"), "M14": ("M2", "g2"), "M15": ("M4", "g4"),
           "M16": ("M6", "g6")}


def mirror_group(unit, scale):
    return Group(*unit, {name: scale for name in MIRROR_NAMES})


def mirror_gate_tau(kit, unit, current, scale):
    slope = local_slope(kit, unit_key(unit), current / scale)
    capacitance = GATE_CAPACITANCE * 1e-12 * unit[1] * unit[2] * scale * len(MIRROR_NAMES)
    return capacitance * slope / current


# diode slope, dVGS/d(ln I)
def local_slope(kit, key, current, vsb=0.0):
    step = 0.01
    return (kit.diode(key, current * math.exp(step), vsb) - kit.diode(key, current, vsb)) / step


# fewest units that place, then the longest unit that meets tau
def choose_mirror(cold_kit, cold_current, placer):
    current = np.full(len(cold_kit.temps), cold_current)
    placed = []
    for scale in MIRROR_SCALES:
        for unit in MIRROR_UNITS:
            group = mirror_group(unit, scale)
            if not placer.places("vref_mirror", group):
                continue
            tau = float(mirror_gate_tau(cold_kit, unit, current, scale)[0])
            if tau <= TAU_LIMIT:
                return group, tau
            placed.append((group, tau))
    if not placed:
        raise PlacementError(f"no mirror of {MIRROR_SCALES[-1]} units a device or fewer places")
    return min(placed, key=lambda entry: entry[1])


def cascode_area(cascode):
    unit, bias = cascode.unit, cascode.bias_unit
    return len(CASCODE_NAMES) * unit[1] * unit[2] + bias[1] * bias[2] * cascode.bias_stack


@dataclass
class Branches:
    bias:    np.ndarray
    vsg:     np.ndarray
    mirror:  dict
    cascode: dict
    gains:   dict


# VSD of every mirror device and cascode, and each output's current over M11's
def branches(kit, design, cascode, supply, solution, gains=None):
    gains = gains or {}
    mirror = design.mirror
    master = mirror.counts["M11"]
    current = np.asarray(solution.ibias, float)
    shape = np.shape(current)
    cascode_key = unit_key(cascode.unit)
    bias = kit.diode(unit_key(cascode.bias_unit, cascode.bias_stack), current * gains.get("M10", 1.0))

    # M11's gate sits on MC11's drain
    def held(vsd):
        vsg = kit.vgs(mirror.key, current / master, 0.0, vsd)
        return bias - vsd - kit.vgs(cascode_key, current, vsd, vsg - vsd)

    vsd11 = bisect(held, 1e-4, 0.6, shape)
    vsg11 = kit.vgs(mirror.key, current / master, 0.0, vsd11)
    found = Branches(bias, vsg11, {"M11": vsd11}, {"MC11": vsg11 - vsd11}, {})
    for device, (branch, node) in OUTPUTS.items():
        level = supply - (solution.vref if node == "vref" else solution.nodes[node])
        flowing = current * gains.get(branch, 1.0)

        def output(vsd, flowing=flowing, level=level):
            return bias - vsd - kit.vgs(cascode_key, flowing, vsd, level - vsd)

        vsd = bisect(output, 1e-4, 0.6, shape)

        # current at M11's VSG and the output's own VSD
        def same_gate(log_ratio, vsd=vsd):
            return vsg11 - kit.vgs(mirror.key, current / master * np.exp(log_ratio), 0.0, vsd)

        ratio = mirror.counts[device] / master * np.exp(bisect(same_gate, -1.0, 1.0, shape))
        found.mirror[device] = vsd
        found.cascode["MC" + device[1:]] = level - vsd
        found.gains[branch] = ratio
    return found


# the core with its cascoded mirrors, each branch's gain found again from the last solution
def cascoded(kit, design, cascode, supply, rounds=3):
    gains = {}
    for _ in range(rounds):
        solution = Solver(kit, design, supply, gains=gains).solve()
        gains = branches(kit, design, cascode, supply, solution, gains).gains
    solution = Solver(kit, design, supply, gains=gains).solve()
    return solution, branches(kit, design, cascode, supply, solution, gains)


# least VSD over VT of any mirror or cascode device; nan where a branch has no solution
def least_vt(found, kit):
    ratios = [np.asarray(vsd) / kit.vt for vsd in (*found.mirror.values(), *found.cascode.values())]
    ratios = np.array(ratios)
    return float(np.min(ratios)) if np.all(np.isfinite(ratios)) else float("nan")


# least gate area on vc that keeps every device at 4 VT at the lowest supply
def choose_cascode(kits, design, solutions, least=HEADROOM_VT):
    options = [Cascode(unit, bias_unit, stack) for unit in CASCODE_UNITS for bias_unit, stack in CASCODE_BIAS_OPTIONS]
    options.sort(key=cascode_area)
    best = None
    # the cold, slow corner first, since it fails most options
    order = sorted(solutions, key=lambda corner: corner != "ss")
    for cascode in options:
        worst = math.inf
        for corner in order:
            value = least_vt(branches(kits[corner], design, cascode, LOW_SUPPLY, solutions[corner]), kits[corner])
            # no solution, nan, counts as the worst
            worst = value if not value >= worst else worst
            if not worst >= least:
                break
        if worst >= least:
            return cascode, worst
        if math.isfinite(worst) and (best is None or worst > best[1]):
            best = (cascode, worst)
    if best is None:
        raise ValueError("no cascode bias gives the mirrors a solution at the lowest supply")
    return best


# fewest cascode arrays that place, names in order
def split_cascodes(unit, placer):
    names = list(CASCODE_NAMES)
    for parts in (1, 2, 3, 6):
        size = len(names) // parts
        arrays = tuple(tuple(names[k:k + size]) for k in range(0, len(names), size))
        groups = [Group(*unit, {name: 1 for name in array}) for array in arrays]
        if all(placer.places(f"vref_cascode{k + 1}", group) for k, group in enumerate(groups)):
            return arrays
    raise PlacementError("no split of the cascodes places")
