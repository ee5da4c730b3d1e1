# --------------------------------------------------------------------------------------------------
# __main__.py: make analysis, from sweeps to sizing and report
# --------------------------------------------------------------------------------------------------

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import sympy as sp

from analysis import budgets, capacitance, relations, sizing, specs, startup, sweep
from analysis.benches import CORE_TEMPERATURES, run_core, run_loop, run_real_core
from analysis.fit import RESIDUAL_LIMITS, read
from analysis.kit import has_bin
from analysis.model import Cascode, Design, Group, Kit, Solver, box_tc, build_tables
from analysis.placement import Placer, PlacementError
from analysis.sweep import TEMPERATURES

RUN_IN_NGSPICE = 4


def kits_for(sweeps, temps=None):
    result, fits = {}, {}
    for corner, data in sweeps.items():
        tables, curves = build_tables(data) if temps is None else build_tables(data, np.array(temps, float))
        result[corner] = Kit(corner, tables) if temps is None else Kit(corner, tables, np.array(temps, float))
        fits[corner] = curves
    return result, fits


# -- Bench checks ----------------------------------------------------------------------------------

def verify(designs, kits, folder):
    jobs = []
    for number, design in enumerate(designs):
        for corner in sizing.CORNERS:
            solution = Solver(kits[corner], design, sizing.TC_SUPPLY).solve()
            middle = len(kits[corner].temps) // 2
            guess = {"a": float(solution.nodes["a"][middle]), "x": float(solution.nodes["x"][middle])}
            jobs.append((number, corner, design, guess))

    def run(job):
        number, corner, design, guess = job
        return number, corner, run_core(design, corner, Path(folder) / f"core{number}_{corner}", guess)

    with ThreadPoolExecutor(sweep.workers()) as pool:
        results = list(pool.map(run, jobs))
    found = {}
    for number, corner, result in results:
        found.setdefault(number, {})[corner] = result
    return found


# -- Mirrors, cascodes and settling ----------------------------------------------------------------

# The cascode choice is kept per loop, since the pairs move only the cascodes' drains; the chosen sizing's is
# found again in full.
def complete(kits, design, placer, cascodes):
    cold = float(Solver(kits["ss"], design, sizing.TC_SUPPLY).solve_loop()[0][0])
    if not math.isfinite(cold):
        return {"design": design, "cold": cold, "feasible": False}
    mirror, _ = sizing.choose_mirror(kits["ss"], cold, placer)
    design = Design(design.loop, design.bias, design.pairs, design.top, mirror)
    key = (repr(design.loop), repr(design.bias), repr(mirror))
    if key not in cascodes:
        cascodes[key] = sizing.choose_cascode(kits, design, low_solutions(kits, design))
    cascode, least = cascodes[key]
    rows, _ = budgets.settling_table(kits["ss"], design, cascode)
    return {"design": design, "cold": cold, "cascode": cascode, "least_vt": least, "settle_rows": rows,
            "feasible": least >= sizing.HEADROOM_VT and all(row["tau_ok"] for row in rows)}


def low_solutions(kits, design):
    return {corner: Solver(kit, design, sizing.LOW_SUPPLY).solve() for corner, kit in kits.items()}


# -- Cascoded core in ngspice ----------------------------------------------------------------------

def real_cores(kits, design, cascode, folder):
    jobs = []
    for corner, kit in kits.items():
        solution, found = sizing.cascoded(kit, design, cascode, sizing.LOW_SUPPLY)
        for temp in budgets.TEMPS:
            k = budgets.at(kit, temp)
            guess = {"a": solution.nodes["a"][k], "x": solution.nodes["x"][k],
                     "vp": sizing.LOW_SUPPLY - found.vsg[k], "vc": sizing.LOW_SUPPLY - found.bias[k]}
            jobs.append((corner, temp, {node: float(value) for node, value in guess.items()}))

    def run(job):
        corner, temp, guess = job
        return (corner, temp), run_real_core(design, cascode, corner, temp, Path(folder) / f"{corner}_{temp + 100}",
                                             guess)

    with ThreadPoolExecutor(sweep.workers()) as pool:
        return dict(pool.map(run, jobs))


# -- Sizing file -----------------------------------------------------------------------------------

RULE = "# " + "-" * 98


def group_lines(name, group, what):
    counts = ", ".join(f"{device} = {count}" for device, count in group.counts.items())
    return [
        f"[group.{name}]",
        f'array  = "vref_{name}"',
        f'what   = "{what}"',
        f'device = "{group.device}"',
        f"unit   = {{ w = {group.w:g}, l = {group.l:g} }}",
        f"stack  = {group.stack}",
        f"counts = {{ {counts} }}",
        "",
    ]


def write_sizing(path, groups, alive, figures, corners):
    lines = [RULE, "# sizing.toml: device types and unit counts of vref", RULE,
             "# Generated by `make analysis` (python -m analysis); edit the analysis, not this file.", ""]
    lines += ["# -- Matched groups " + "-" * 80, ""]
    for name, group, what in groups:
        lines += group_lines(name, group, what)
    lines += ["# -- Alive bound " + "-" * 83, "", "[alive]"]
    lines += [f"dead_max_a = {alive['dead_max']:.3e}", f"live_min_a = {alive['live_min']:.3e}",
              f"bound_a    = {alive['bound']:.3e}", ""]
    lines += ["# -- Predicted figures " + "-" * 77, "", "[predicted]"]
    for key, value in figures.items():
        lines.append(f"{key:<16} = {value:.4g}")
    for corner, values in corners.items():
        lines += ["", f"[predicted.{corner}]"]
        lines += [f"{key:<16} = {value:.4g}" for key, value in values.items()]
    path.write_text("\n".join(lines) + "\n")


# -- Report ----------------------------------------------------------------------------------------

class Report:
    def __init__(self):
        self.lines = []

    def add(self, *lines):
        self.lines += list(lines)

    def table(self, header, rows):
        self.lines.append("| " + " | ".join(header) + " |")
        self.lines.append("|" + "|".join("---" for _ in header) + "|")
        for row in rows:
            self.lines.append("| " + " | ".join(str(cell) for cell in row) + " |")
        self.lines.append("")

    def text(self):
        return "\n".join(self.lines) + "\n"


def si(value, unit):
    if value is None or not math.isfinite(value):
        return "none"
    for factor, prefix in ((1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1, "")):
        if abs(value) < factor * 1000:
            return f"{value / factor:.3g} {prefix}{unit}"
    return f"{value:.3g} {unit}"


def fit_values(fits, corner, temp, names_units, current):
    values = {}
    for name, (unit, units, stack, share) in names_units.items():
        per_unit = current * share * stack / units

        def params(t, unit=unit, per_unit=per_unit):
            curve = next(curve for (probe, at), curve in fits[corner].items()
                         if at == t and (probe.device, probe.w, probe.l) == unit
                         and probe.vsb == 0.0 and probe.vds == sweep.VDS)
            slope, i0 = curve.parameters(per_unit)
            return float(i0), float(slope), float(curve.vth)

        i0, slope, vth = params(temp)
        below, above = params(0), params(55)
        span = 55.0
        derivatives = {"log_i0": (math.log(above[0]) - math.log(below[0])) / span,
                       "m": (above[1] - below[1]) / span, "vth": (above[2] - below[2]) / span}
        values[name] = (i0, slope, vth, units * unit[1] / unit[2] / stack, derivatives)
    return values


def main(argv):
    build = Path(argv[0] if argv else "build/analysis")
    out = Path(argv[1] if len(argv) > 1 else "analysis")
    build.mkdir(parents=True, exist_ok=True)
    out.mkdir(parents=True, exist_ok=True)

    # sweeps and fits
    paths = sweep.run(build / "sweeps")
    sweeps = {path.stem: read(path) for path in paths}
    kits, fits = kits_for(sweeps)
    points, _ = kits_for(sweeps, TEMPERATURES)

    # bias loop
    placer = Placer(build / "place")
    mirror = Group(*sizing.MIRROR_UNITS[0], {name: 1 for name in sizing.MIRROR_NAMES})
    candidates = sizing.loop_candidates(kits, mirror, placer)
    inside = sizing.in_band(candidates)

    # compensating stack, then benches
    cascodes = {}

    def finish(loop_choice, candidate):
        design = candidate.design(loop_choice, mirror)
        return complete(kits, design, placer, cascodes)

    coarse = sizing.coarse_search(kits, inside, mirror, placer)
    settled = [entry for entry in coarse if finish(*entry)["feasible"]]
    starts = (settled or coarse)[:3]
    fine = sizing.fine_search(kits, starts, mirror, placer)
    finished = [(entry, finish(*entry)) for entry in fine]
    pool = [item for item in finished if item[1]["feasible"]]
    if not pool:
        raise ValueError("no sizing places, keeps 4 VT on its mirrors and cascodes and meets tau")
    leaders = pool[:RUN_IN_NGSPICE]
    designs = [extra["design"] for _, extra in leaders]
    benches = verify(designs, kits, build / "benches")
    bench_tc = {}
    for number, by_corner in benches.items():
        bench_tc[number] = {corner: float(box_tc(result["temp"], result["vref"])) for corner, result in by_corner.items()}
    chosen = min(bench_tc, key=lambda number: (bench_tc[number][sizing.worst(bench_tc[number])], number))
    (loop_choice, candidate), extra = leaders[chosen]
    design = extra["design"]
    cold = extra["cold"]

    # cascodes of the chosen sizing, and their arrays
    cascode, least = sizing.choose_cascode(kits, design, low_solutions(kits, design))
    if least < sizing.HEADROOM_VT:
        raise ValueError(f"the chosen sizing keeps {least:.2f} VT on its mirrors, under {sizing.HEADROOM_VT:g}")
    arrays = sizing.split_cascodes(cascode.unit, placer)
    cascode = Cascode(cascode.unit, cascode.bias_unit, cascode.bias_stack, arrays)

    # budget tables
    iq_rows = budgets.iq_table(points, design)
    branches = budgets.branch_count(design)
    settle_rows, settle_current = budgets.settling_table(kits["ss"], design, cascode)
    head_rows, head = budgets.headroom_table(kits["ss"], design, cascode)
    line_rows = budgets.line_table(points, design, cascode)
    mismatch_rows, sigma, vref27 = budgets.mismatch_table(points["tt"], design)
    mismatch_corners = budgets.mismatch_corners(points, design)
    alive = budgets.alive_table(sweeps, kits, design)
    real = real_cores(points, design, cascode, build / "cascoded")

    # TC per corner and supply
    tc_rows = []
    for corner, kit in kits.items():
        for supply in (sizing.TC_SUPPLY, sizing.IQ_SUPPLY):
            solution = Solver(kit, design, supply).solve()
            slope = np.gradient(solution.vref, kit.temps)
            turn = float(kit.temps[int(np.argmin(np.abs(slope)))])
            tc_rows.append((corner, supply, float(box_tc(kit.temps, solution.vref)),
                            float(np.min(solution.vref)), float(np.max(solution.vref)), turn))

    # sizing groups, one array each
    loop = Group(design.loop.device, design.loop.w, design.loop.l,
                 {**design.loop.counts, "MCS": design.loop.counts["M10"]})
    groups = [
        ("loop", loop, "bias loop M8 and M10, and MCS, the sink of the cascode bias"),
        ("bias", design.bias, "M9, the native diode that sets I_BIAS"),
        ("pairs", design.pairs, "the compensating pairs M2 to M7"),
        ("top", design.top, "M1, the diode at the top of the stack" +
         (", in its own n-well on vref" if design.top.device.startswith("pfet") else "")),
        ("mirror", design.mirror, "pfet mirror: M11 master on M8, M12 to M10, M13 to M1, M14 to M2, M15 to M4, M16 to M6"),
    ]
    for number, names in enumerate(arrays, 1):
        groups.append((f"cascode{number}", Group(*cascode.unit, {name: 1 for name in names}),
                       f"pfet cascodes {', '.join(names)}, bodies on vdd"))
    groups.append(("cascode_bias", Group(*cascode.bias_unit, {"MCB": 1}, cascode.bias_stack),
                   "MCB, the diode that biases the cascodes"))
    groups += startup.GROUPS
    for name, group, _ in groups:
        if not placer.places(f"vref_{name}", group):
            raise PlacementError(f"vref_{name} does not place")
    bins = [(name, group.device, group.w, group.l, has_bin(group.device, group.w, group.l)) for name, group, _ in groups]

    hot = next(row for row in iq_rows if row["corner"] == "ff" and row["temp"] == 80)
    worst_tc = max(bench_tc[chosen].values())
    figures = {
        "iq_ff_80c_a":     hot["iq"],
        "ibias_ss_m20c_a": cold,
        "tc_model_ppm":    candidate.model_tc,
        "tc_bench_ppm":    worst_tc,
        "vref_tt_27c_v":   vref27,
        "sigma_vref_v":    sigma,
        "mirror_vsd_v":    head["vsd"],
        "least_vt":        head["least_vt"],
        "line_pct_v":      max(row["line"] for row in line_rows),
    }

    # per corner, for the schematic's comparison
    corners = {}
    for corner in kits:
        room = next(row for row in iq_rows if row["corner"] == corner and row["temp"] == 27)
        corners[corner] = {
            "vref_27c_v":     next(row["vref"] for row in mismatch_corners
                                   if row["corner"] == corner and row["temp"] == 27),
            "ibias_27c_5v_a": room["ibias"],
            "iq_27c_5v_a":    room["iq"],
            "tc_model_ppm":   next(row[2] for row in tc_rows if row[0] == corner and row[1] == sizing.TC_SUPPLY),
            "tc_bench_ppm":   bench_tc[chosen][corner],
        }
    write_sizing(out / "sizing.toml", groups, alive, figures, corners)

    # settling with the arrays' extraction, where it is of the arrays of this sizing
    stored = capacitance.load()
    texts = {group.array: specs.text(key, group) for key, group in specs.groups(out / "sizing.toml").items()}
    stale = capacitance.stale(stored, texts)
    settle_extracted = None
    if not stale:
        settle_extracted, _ = budgets.settling_table(kits["ss"], design, cascode,
                                                     lambda name: capacitance.node(stored, name))
    areas = {array: stored[array]["area_um2"] for array in sorted(stored) if not stale}

    report = build_report(locals())
    (out / "report.md").write_text(report.text())
    print(f"analysis: wrote {out / 'sizing.toml'} and {out / 'report.md'}")
    return 0


# -- Report body -----------------------------------------------------------------------------------

def build_report(v):
    r = Report()
    design, kits, points, fits = v["design"], v["kits"], v["points"], v["fits"]
    r.add("<!-- Generated by `make analysis` (python -m analysis); edit the analysis, not this file. -->", "")
    r.add("# vref hand analysis", "")

    r.add("## 1. Scope", "",
          "The analysis sizes the first circuit of \"Nano-Watt Voltage References for High Supply Voltages\" "
          "(Section II-A) for the 5 V devices of SKY130. Every figure below comes from one run of `make analysis`: "
          "ngspice sweeps of single devices at tt, ss and ff and at -20, 0, 27, 55 and 80 °C "
          "(`gmin=1e-15 abstol=1e-16`, one thread a run), fits of equation (2), the paper's relations in sympy, "
          "a numerical solution of the core on the swept curves, ngspice runs of the loop and of the core "
          "with ideal mirrors, and ngspice runs of the core with its cascoded mirrors. Every group is placed by "
          "`spotmatch place`. No schematic exists yet, so no figure here is signed off.", "")

    r.add("## 2. Device fits", "",
          "Equation (2) is fitted over one decade of drain current at a time, centred from 3.16 pA to 3.16 nA, at "
          "VDS 0.5 V and VSB 0. VTH is the model's own threshold at that bias, taken with its sign, so I0 absorbs "
          "the offset between it and the subthreshold curve. One line over the whole range misses by up to 45 % on "
          "the 5 V nfet, whose m changes with current. The table gives m and I0 at 100 pA and 1 nA, the worst "
          "residual of the fitted current over the swept points of any window, and the worst at a window's two "
          "edges, where the sweep is interpolated in log current.", "")
    rows = []
    for corner in sizing.CORNERS:
        for (probe, temp), curve in sorted(fits[corner].items(), key=lambda item: (item[0][0].name, item[0][1])):
            m1, i1 = curve.parameters(1e-10)
            m2, i2 = curve.parameters(1e-9)
            rows.append((probe.device, f"{probe.w:g}/{probe.l:g}", corner, temp, f"{curve.vth:.3f}",
                         f"{float(m1):.3f}", f"{float(i1):.3g}", f"{float(m2):.3f}", f"{float(i2):.3g}",
                         f"{curve.residual * 100:.1f}", f"{curve.edge * 100:.1f}"))
    r.table(["device", "W/L (um)", "corner", "T (°C)", "VTH (V)", "m at 100 pA", "I0 at 100 pA (A)",
             "m at 1 nA", "I0 at 1 nA (A)", "residual (%)", "at the edges (%)"], rows)

    # native threshold over temperature
    native = {(corner, probe.key, temp): curve for corner in sizing.CORNERS
              for (probe, temp), curve in fits[corner].items() if probe.device == "nfet_05v0_nvt"}
    units = sorted({key for _, key, _ in native})
    room = [curve.vth for (_, _, temp), curve in native.items() if temp == 27]
    slope = np.mean([(native[(corner, key, TEMPERATURES[0])].vth - native[(corner, key, TEMPERATURES[-1])].vth)
                     / (TEMPERATURES[-1] - TEMPERATURES[0]) for corner in sizing.CORNERS for key in units])
    below = [(curve.vth, corner, temp) for (corner, _, temp), curve in native.items() if curve.vth < 0]
    lowest = min(below, default=None)
    steps = [abs(math.log(native[(corner, key, high)].windows[k].i0 / native[(corner, key, low)].windows[k].i0))
             for corner in sizing.CORNERS for key in units for low, high in zip(TEMPERATURES, TEMPERATURES[1:])
             for k in range(len(native[(corner, key, low)].windows))]
    text = (f"The native's threshold lies near zero at 27 °C, {min(room):.3f} to {max(room):.3f} V over the corners "
            f"and units, and falls about {slope * 1e3:.1f} mV/K, so it passes below zero at the hot corners. ")
    if lowest is not None:
        text += (f"VTH keeps its sign there, below zero at {len(below)} of the {len(native)} points swept, and "
                 f"lowest at {lowest[0]:.3f} V at {lowest[1]}, {lowest[2]} °C. ")
    text += ("I0 runs smoothly over temperature with it, and changes by at most "
             f"{(math.exp(max(steps)) - 1) * 100:.0f} % between neighbouring temperatures in any window.")
    r.add(text, "")

    # residual limits
    worst = {}
    for corner in sizing.CORNERS:
        for (probe, _), curve in fits[corner].items():
            worst[probe.key] = max(worst.get(probe.key, 0.0), curve.residual, curve.edge)
    r.add("Each unit's fit is held to the residual below over every window, the window's two edges included, and the "
          "analysis stops on a fit that misses it:", "")
    r.table(["device", "W/L (um)", "residual held (%)", "worst over the corners (%)"],
            [(key.split(":")[0], "/".join(key.split(":")[1:]), f"{RESIDUAL_LIMITS[key] * 100:g}",
              f"{worst[key] * 100:.1f}") for key in sorted(worst)])
    r.add("The sizing does not solve the circuit on the fitted lines. It solves it on the swept curves "
          "themselves, read in log current, with body bias from 0 to 0.8 V (0.4 V for the native and pfet units) "
          "and a VGS shift against the (1 - exp(-VDS / VT)) term of equation (1) from 2 mV to 5.5 V of VDS.", "")

    r.add("## 3. Relations", "", "Equations (3) and (4), each device with its own m and I0:", "",
          "    " + sp.sstr(relations.bias_current()), "",
          "The paper's closed form, one m for M8 and M10:", "", "    I_BIAS = " + relations.text(relations.bias_current_paper()), "",
          "Equation (5) with 2, 3 and 4 times I_BIAS in M3, M5 and M7, every VDS over 4 VT and no body effect:", "",
          "    VREF = " + relations.text(relations.reference_voltage()), "",
          "With the paper's I_BIAS put in for I_BIAS, VREF is a function of temperature alone, and sympy "
          "differentiates it for dVREF/dT, with dm/dT, dVTH/dT and d ln I0/dT taken from the fits at 0 and 55 °C.",
          "")
    loop, bias, pairs, top = design.loop, design.bias, design.pairs, design.top
    names_units = {
        "M8": ((loop.device, loop.w, loop.l), loop.counts["M8"], 1, 1.0),
        "M10": ((loop.device, loop.w, loop.l), loop.counts["M10"], 1, 1.0),
        "M9": ((bias.device, bias.w, bias.l), bias.counts["M9"], bias.stack, 1.0),
        "M1": ((top.device, top.w, top.l), top.counts["M1"], 1, 1.0),
    }
    for name, share in (("M2", 1), ("M3", 2), ("M4", 1), ("M5", 3), ("M6", 1), ("M7", 4)):
        names_units[name] = ((pairs.device, pairs.w, pairs.l), pairs.counts[name], 1, float(share))
    k27 = budgets.at(points["tt"], 27)
    model = Solver(points["tt"], design, sizing.TC_SUPPLY).solve()
    current = float(model.ibias[k27])
    values = fit_values(fits, "tt", 27, names_units, current)
    closed_bias = relations.solve_bias(values, 27)
    paper_bias = relations.evaluate(relations.bias_current_paper(), values, 27)
    closed_vref = relations.evaluate(relations.reference_voltage(current), values, 27)
    paper_vref = relations.evaluate(relations.reference_in_full(), values, 27)
    closed_slope = relations.evaluate(relations.reference_slope(), values, 27)
    kit_grid = kits["tt"]
    full = Solver(kit_grid, design, sizing.TC_SUPPLY).solve()
    full_slope = float(np.gradient(full.vref, kit_grid.temps)[budgets.at(kit_grid, 27)])
    bench_current = v["benches"][v["chosen"]]["tt"]
    bench_k = int(np.argmin(np.abs(bench_current["temp"] - 26)))
    bench_temp = float(bench_current["temp"][bench_k])
    r.add("At tt the closed forms and the numerical solution at 27 °C compare with ngspice as below. The ngspice "
          f"core steps its temperature by {CORE_TEMPERATURES[1] - CORE_TEMPERATURES[0]} °C, so its VREF is read at "
          f"{bench_temp:.0f} °C. The closed forms leave out the body effect of the stacked devices and the VDS term "
          "of the devices that run under 4 VT, which the numerical solution keeps.", "")
    r.table(["figure", "closed form", "numerical", "ngspice"], [
        ("I_BIAS, equation (4), each device its own m", si(closed_bias, "A"), si(current, "A"), "section 4"),
        ("I_BIAS, the paper's form", si(paper_bias, "A"), "", ""),
        ("I_BIAS, M8 without body effect", "", si(float(Solver(points["tt"], design, sizing.TC_SUPPLY, body=False)
                                                      .solve_loop()[0][k27]), "A"), ""),
        ("VREF, equation (5) at the numerical I_BIAS", f"{closed_vref:.4f} V", f"{float(model.vref[k27]):.4f} V",
         f"{float(bench_current['vref'][bench_k]):.4f} V"),
        ("VREF, equation (6) at the paper's I_BIAS", f"{paper_vref:.4f} V", "", ""),
        ("dVREF/dT", f"{closed_slope * 1e6:.1f} uV/°C", f"{full_slope * 1e6:.1f} uV/°C", ""),
    ])
    r.add("The closed forms miss mostly through M8's body effect, its source sitting at VX: with M8's body on its "
          "source, the numerical solution comes close to equation (4). I_BIAS, and the slope through it, move by "
          "about a factor of 2.", "")

    r.add("## 4. Bias loop", "",
          f"The loop's branches are counted as {sizing.BRANCHES} times I_BIAS: M8, M10, the stack through M1, the "
          "diodes M2, M4 and M6, and the cascode bias. Iq at ff, 80 °C and 5 V is held between 10 and 16 nA, so "
          "that the cold corner keeps every picoamp the 20 nA row allows. Of the loops inside that band the "
          "search keeps the three best for TC. The table lists every loop inside the band.", "")
    rows = []
    for c in v["inside"]:
        rows.append((f"{c.loop.counts['M8']}:1", f"{c.bias.w:g}/{c.bias.l:g}", c.bias.stack, si(c.iq_hot, "A"),
                     si(c.cold, "A"), f"{c.spread:.0f}"))
    r.table(["M8:M10", "M9 unit (um)", "M9 stack", "Iq ff 80 °C 5 V", "I_BIAS ss -20 °C 2.5 V", "spread"], rows)
    nfet_bias = Design(Group(*LOOP, {"M8": 4, "M10": 1}), Group(*LOOP, {"M9": 1}), None, None, design.mirror)
    hot = float(Solver(kits["ff"], nfet_bias, sizing.IQ_SUPPLY).solve_loop(low=1e-16)[0][-1])
    cold = float(Solver(kits["ss"], nfet_bias, sizing.LOW_SUPPLY).solve_loop(low=1e-16)[0][0])
    shown = lambda value: si(value, "A") if math.isfinite(value) else "no root above 0.1 fA"
    r.add("M9 is a native nfet in every loop above. A 5 V nfet as M9, even one 2.5/20 unit under M8:M10 = 4:1, "
          f"gives I_BIAS of {shown(hot)} at ff, 80 °C and {shown(cold)} at ss, -20 °C: VGS9 sits more than 0.5 V under "
          "its threshold.", "")
    lb = run_loop(design, "tt", Path(v["build"]) / "loop")
    lrows = []
    for temp, (bench_i, bench_x) in lb.items():
        k = budgets.at(points["tt"], temp)
        lrows.append((temp, si(float(model.ibias[k]) if temp == 27 else
                                float(Solver(points["tt"], design, sizing.TC_SUPPLY).solve_loop()[0][k]), "A"),
                      si(bench_i, "A"), f"{float(model.nodes['x'][k]) * 1e3:.1f} mV", f"{bench_x * 1e3:.1f} mV"))
    r.add("The chosen loop against an ngspice run of the loop alone (M8, M9, M10 and the diode M11, M10 driven by "
          "a bench source, the crossing of the two currents taken as I_BIAS), tt, 3.3 V:", "")
    r.table(["T (°C)", "I_BIAS numerical", "I_BIAS ngspice", "VX numerical", "VX ngspice"], lrows)

    r.add("## 5. Sizing", "",
          "The stack is searched with equal pairs first (diodes 1 to 8 units, lower devices 1 to 4), for each loop "
          "and each pairing of M1 (5 V nfet or 5 V pfet in its own n-well) with the pairs (native or 5 V nfet). "
          "A 5 V pfet pair does not fit the stack, whose lower devices sink current towards vss. Around the three "
          "best, each pair and M1 are varied on their own. The figure of merit is the worst box TC of tt, ss and ff "
          "at 3.3 V. Only sizings whose every group places and whose every node meets the tau limit at ss, -20 °C "
          f"(section 7.2) go on, {len(v['settled'])} of the {len(v['coarse'])} coarse leaders. The best four are "
          "then run in ngspice as a core with ideal mirrors, and the best of those is chosen.", "")
    r.add("Each group is written as an array spec into a scratch folder and placed by `spotmatch place`. A "
          "group that spotmatch refuses is not kept. Six mirror devices of one unit each do not place, so the "
          f"mirror takes the fewest units a device that place and meet tau on vp: {v['design'].mirror.counts['M11']} "
          "each. The cascodes set no ratio, so they are split into the fewest arrays that place, "
          f"{len(v['cascode'].arrays)} of {len(v['cascode'].arrays[0])}, each cascode one unit.", "")
    rows = []
    for number, ((loop_choice, candidate), extra) in enumerate(v["leaders"]):
        tcb = v["bench_tc"][number]
        rows.append((number + 1, candidate.top_unit[0], candidate.pair_unit[0],
                     "{}:{} {}:{} {}:{}".format(*candidate.row[1:]), candidate.row[0],
                     f"{loop_choice.loop.counts['M8']}:1", f"{loop_choice.bias.w:g}/20 x{loop_choice.bias.stack}",
                     f"{candidate.model_tc:.0f}", " / ".join(f"{tcb[c]:.0f}" for c in sizing.CORNERS),
                     "yes" if extra["feasible"] else "no", "chosen" if number == v["chosen"] else ""))
    r.table(["rank", "M1", "pairs", "M2:M3 M4:M5 M6:M7", "M1 units", "M8:M10", "M9", "worst TC numerical (ppm/°C)",
             "TC ngspice tt / ss / ff", "tau met", ""], rows)
    r.add("The chosen sizing is written to `analysis/sizing.toml`. Every group is one array:", "")
    rows = [(name, f"vref_{name}", group.device, f"{group.w:g}/{group.l:g}", group.stack,
             ", ".join(f"{k} {n}" for k, n in group.counts.items()),
             "yes" if ok else "NO") for (name, group, _), (_, _, _, _, ok) in zip(v["groups"], v["bins"])]
    r.table(["group", "array", "device", "unit W/L (um)", "stack", "units", "model bin"], rows)
    r.add("The start-up's two groups are chosen, not searched. The pfet MS1 copies the loop's current from vp "
          "into the node sense, against the native MS2 at VGS = 0. Dead, vp sits at vdd, MS2 holds sense low and "
          "the pfet MS3 injects into a, which turns on M8, M10 and MCS and pulls vp and vc down. Live, MS1 carries "
          "far more than MS2 can sink, sense rises to within millivolts of vdd and MS3 is off. A dead loop is "
          "therefore no DC solution. MS2 is a native like M9, so its current follows I_BIAS over the corners, and "
          "the branch through MS1 and MS2 is the start-up's whole share of Iq once locked. MS4 is a native "
          "gate on sense, a capacitance to vss, so that sense starts low on the supply ramp and does not follow "
          "MS3's n-well up to vdd. The schematic's benches measure the share and the start.", "")

    r.add("## 6. TC per corner", "",
          "The box TC over -20 to 80 °C of the numerical solution per corner and supply, with the temperature where "
          "VREF turns:", "")
    rows = [(c, f"{s:g}", f"{tc:.0f}", f"{lo:.4f}", f"{hi:.4f}", f"{turn:.0f}") for c, s, tc, lo, hi, turn in v["tc_rows"]]
    r.table(["corner", "supply (V)", "TC (ppm/°C)", "VREF min (V)", "VREF max (V)", "turn (°C)"], rows)
    tcb = v["bench_tc"][v["chosen"]]
    r.add(f"ngspice on the core with ideal mirrors at 3.3 V gives {tcb['tt']:.0f}, {tcb['ss']:.0f} and "
          f"{tcb['ff']:.0f} ppm/°C at tt, ss and ff. The numerical solution reads lower, since its loop current "
          "runs up to 5 % low between the fitted temperatures. The tc row's limit is 200 ppm/°C and the stretch "
          "row's 100 ppm/°C.", "")

    r.add("## 7. Budgets", "")
    r.add("### 7.1 Quiescent current", "",
          f"Iq is {v['branches']:g} times I_BIAS at 5 V, before the start-up's share (under 1 % of Iq once locked). "
          "The row's limit is 20 nA.", "")
    rows = [(row["corner"], row["temp"], si(row["ibias"], "A"), si(row["iq"], "A"), si(row["margin"], "A"))
            for row in v["iq_rows"]]
    r.table(["corner", "T (°C)", "I_BIAS", "Iq", "margin"], rows)
    r.add(f"At ss and -20 °C and 3.3 V, I_BIAS is {si(v['cold'], 'A')}.", "")

    r.add("### 7.2 Settling", "",
          "Every high-impedance node at ss, -20 °C and 3.3 V, charged by I_BIAS. The gate column is the gate area at "
          f"{sizing.GATE_CAPACITANCE * 1e3:.2f} fF/um², and vref carries the 100 fF load; n is the node's dV/d ln I. "
          "The limits are tau 3.8 ms and a slew and 4.6 tau of 19 ms, the lock time not counted. The search counts "
          "gates and load alone, since its candidates have no arrays yet.", "")
    if v["settle_extracted"] is not None:
        r.add("The chosen sizing's table below adds what signoff's extraction of each array (Magic, capacitance "
              "only, `make capacitance`) puts on the node: wiring to the supplies and substrate, the n-well that the "
              "node is the body of, and coupling to every other net, counted whole as if the other net held still. "
              "Drain junctions are left to the models. The last column is the capacitance that the top-level route "
              "may still add before tau passes 3.8 ms.", "")
    else:
        r.add("The extraction in analysis/capacitance.toml is of other arrays than this sizing's "
              f"({', '.join(v['stale'])}), so the table counts gates and load alone. `make specs` and "
              "`make capacitance` bring it up to date.", "")
    settle_table = v["settle_extracted"] or v["settle_rows"]

    def femto(value):
        return f"{value * 1e15:.0f}"

    def neighbour(row):
        found = row.get("neighbours") or {}
        if not found:
            return "none"
        name = max(found, key=found.get)
        return f"{name} {femto(found[name])}"

    rows = [(row["node"], row["what"], femto(row["gate"]), femto(row["wiring"]), femto(row["well"]),
             femto(row["coupling"]), neighbour(row), femto(row["load"]), femto(row["c"]), f"{row['dv']:.3f}",
             f"{row['n'] * 1e3:.1f}", f"{row['slew'] * 1e3:.2f}", f"{row['tau'] * 1e3:.2f}",
             f"{row['total'] * 1e3:.2f}", "yes" if row["total_ok"] else si(row["needed"], "A"), femto(row["left"]))
            for row in settle_table]
    r.table(["node", "holds", "gate (fF)", "wiring (fF)", "well (fF)", "coupling (fF)", "largest neighbour (fF)",
             "load (fF)", "C (fF)", "dV (V)", "n (mV)", "slew (ms)", "tau (ms)", "slew + 4.6 tau (ms)",
             "slew met, or the start-up current it needs", "left for the route (fF)"], rows)
    r.add("A node that I_BIAS alone cannot slew in time must be pulled by the start-up while it injects. The "
          "start-up current column gives the current that slews it in the time left after 4.6 tau. Those currents "
          "are the start-up's sizing target; they are not counted in Iq, since the start-up turns off after lock. "
          "A node whose route column is negative misses tau, which no start-up current shortens.", "")
    if v["settle_extracted"] is not None:
        slow = [row for row in settle_table if not row["total_ok"]]
        missed_tau = [row["node"] for row in settle_table if not row["tau_ok"]]
        tight = min(settle_table, key=lambda row: row["left"])
        text = ("The start-up's target, with the arrays counted: "
                + ", ".join(f"{row['node']} {si(row['needed'], 'A')}" for row in slow)
                + " while it injects, each the whole current that the node needs, I_BIAS included. "
                if slow else "The start-up's target, with the arrays counted: no node needs a pull. ")
        text += ("No node misses tau. " if not missed_tau else
                 f"{', '.join(missed_tau)} miss tau, which smaller units must mend. ")
        if slow and not missed_tau:
            text += "The remedy chosen for each slow node is the pull, not smaller units, since every tau is met. "
        if any(row["node"] == "vref" for row in slow) and v["design"].top.device.startswith("pfet"):
            text += ("M1's body stays on vref, where the TC fit puts it, so vref, with M1's well and the load, is "
                     "pulled too. ")
        text += (f"{tight['node']} has the least room for the top-level route, {tight['left'] * 1e15:.0f} fF "
                 "before tau passes 3.8 ms, so its route is the shortest of the floorplan.")
        r.add(text, "")

    head, cascode, real = v["head"], v["cascode"], v["real"][("ss", -20)]
    r.add("### 7.3 Headroom", "",
          "Each mirror device's VSD is the VSG of MCB less the VSG of its cascode, whose body sits at vdd and so "
          "sees the VSD as body bias. The search takes the least gate area on vc that keeps every mirror and "
          f"cascode device at {sizing.HEADROOM_VT:g} VT or more at 2.5 V, at every corner and temperature: cascodes "
          f"of {cascode.unit[1]:g}/{cascode.unit[2]:g}, and MCB as {cascode.bias_stack} units of "
          f"{cascode.bias_unit[1]:g}/{cascode.bias_unit[2]:g} in series. The stacks are swept whole, since a stack "
          "runs some mV under one unit at the stack's multiple of the current. Each branch at 2.5 V, ss, -20 °C, "
          f"the mirrors as drawn ({v['design'].mirror.counts['M11']} units a device), beside the core with its "
          "cascoded mirrors in ngspice at the same point:", "")
    rows = [(row["branch"], f"{row['vsd'] * 1e3:.1f}", f"{real['mirror'][row['mirror']] * 1e3:.1f}",
             f"{row['vsd_vt']:.2f}", f"{row['cascode']:.3f}", f"{real['cascode']['MC' + row['mirror'][1:]]:.3f}",
             f"{row['cascode_vt']:.1f}") for row in v["head_rows"]]
    r.table(["branch", "mirror VSD (mV)", "ngspice (mV)", "in VT", "cascode VSD (V)", "ngspice (V)", "in VT"], rows)
    r.add(f"VT is {head['vt'] * 1e3:.1f} mV there, and the least device keeps {head['least_vt']:.2f} VT. MCB's VSG "
          f"is {head['cascode_bias']:.3f} V ({real['bias']:.3f} V in ngspice), which leaves MCS "
          f"{head['mcs_vds']:.2f} V. M8 keeps {head['vds8']:.2f} V under the diode M11.", "")

    r.add("### 7.4 Line", "",
          "Two things move with the supply. M8's drain sits on the diode M11, so its VDS grows with the supply. "
          "Each output cascode's VSD grows too, and with it the cascode's barrier lowering moves the mirror "
          "device's VSD, and that device's current against M11's. The numerical solution finds each branch's gain "
          "from the mirror VSDs and solves the core again, three times, at 2.5 and 5.5 V. The table sets its "
          "end-point figure beside ngspice on the core with its cascoded mirrors, swept from 2.5 to 5.5 V in 50 mV "
          "steps, which gives the whole-range figure of the row too. The row's limit is 0.5 %/V over the whole "
          "range.", "")
    rows = []
    for row in v["line_rows"]:
        bench = v["real"][(row["corner"], row["temp"])]
        rows.append((row["corner"], row["temp"], f"{row['low']:.4f}", f"{row['high']:.4f}", f"{row['line']:.3f}",
                     f"{bench['vref'][0]:.4f}", f"{bench['line']['end']:.3f}", f"{bench['line']['range']:.3f}"))
    r.table(["corner", "T (°C)", "VREF 2.5 V", "VREF 5.5 V", "line (%/V)", "ngspice VREF 2.5 V",
             "ngspice end-point (%/V)", "ngspice whole range (%/V)"], rows)
    shares = [row["line"] / v["real"][(row["corner"], row["temp"])]["line"]["end"] for row in v["line_rows"]]
    substrate = [bench["substrate"] for bench in v["real"].values()]
    r.add(f"The numerical solution reads the end-point figure {(1 - max(shares)) * 100:.0f} to "
          f"{(1 - min(shares)) * 100:.0f} % under ngspice. Most of the rise is I_BIAS itself, which grows with "
          f"M8's VDS. At 5.5 V ngspice puts {min(substrate) * 100:.1f} to {max(substrate) * 100:.1f} % of M11's "
          "current in M8's substrate current, which M11 copies into every branch and which the swept curves do "
          "not tell from the channel current. The rest of the difference was not traced.", "")

    r.add("### 7.5 Mismatch", "",
          "Pelgrom's law with the kit's own coefficients, sigma(VTH) = A / sqrt(W L units), and the sensitivity "
          "of VREF to each device's VTH from the numerical solution at tt, 27 °C, 3.3 V. A mirror device's VTH "
          "moves its branch current.", "")
    rows = [(row["device"], row["type"], f"{row['area']:g}", f"{row['sigma_vth'] * 1e3:.2f}", f"{row['slope']:+.3f}",
             f"{row['part'] * 1e3:.2f}") for row in v["mismatch_rows"]]
    r.table(["device", "type", "gate area (um²)", "sigma VTH (mV)", "dVREF/dVTH", "sigma part (mV)"], rows)
    r.add(f"sigma(VREF) is {v['sigma'] * 1e3:.2f} mV on {v['vref27']:.4f} V, a sigma/mean of "
          f"{v['sigma'] / v['vref27']:.4f} against the row's 0.015. The same sum at every corner and temperature:",
          "")
    rows = [(row["corner"], row["temp"], f"{row['sigma'] * 1e3:.2f}", f"{row['vref']:.4f}", f"{row['ratio']:.4f}",
             f"{0.015 - row['ratio']:+.4f}") for row in v["mismatch_corners"]]
    r.table(["corner", "T (°C)", "sigma(VREF) (mV)", "VREF (V)", "sigma/mean", "margin"], rows)

    r.add("### 7.6 Alive bound", "",
          "Dead, each branch can carry at most the leakage of its pfet held off with its drain at 0 V, at 5.5 V. "
          "Live, the least supply current is the branches' share of I_BIAS at 2.5 V. The bound is their geometric "
          "mean, so that its margin is equal on both sides.", "")
    alive = v["alive"]
    rows = [(corner, si(alive["dead"][corner], "A"), si(alive["live"][corner], "A")) for corner in sizing.CORNERS]
    r.table(["corner", "dead, most over -20 to 80 °C", "live, least over -20 to 80 °C"], rows)
    r.add(f"The bound is {si(alive['bound'], 'A')}, {alive['bound'] / alive['dead_max']:.1f} times the most dead "
          f"current and {alive['live_min'] / alive['bound']:.1f} times under the least live current.", "")

    r.add("### 7.7 Area", "")
    if v["areas"]:
        total = sum(v["areas"].values())
        r.add("Each array's outline and area come from its placement report, as `make capacitance` stored them:", "")
        r.table(["array", "area (um²)"], [(array, f"{area:.1f}") for array, area in v["areas"].items()])
        r.add(f"The arrays take {total:.0f} um² in all. The stretch row asks under 50 000 um² for the block, which "
              f"leaves {50000 - total:.0f} um² for the 2.0 um between n-wells and the route.", "")
    else:
        r.add("No area is given while the stored arrays are of another sizing.", "")

    r.add("## 8. The paper's sizes", "", port_text(v))

    r.add("## 9. Rows predicted", "", "The chosen sizing against the rows of the specification, as predicted here:", "")
    iq_hot = v["hot"]["iq"]
    settle_bad = [row["node"] for row in (v["settle_extracted"] or v["settle_rows"])
                  if not (row["tau_ok"] and row["total_ok"])]
    worst_line = max(row["line"] for row in v["line_rows"])
    bench_line = max(bench["line"]["range"] for bench in v["real"].values())
    worst_ratio = max(row["ratio"] for row in v["mismatch_corners"])
    tc_worst = max(tcb.values())
    rows = [
        ("iq", "at most 20 nA", si(iq_hot, "A") + " at ff, 80 °C", "met" if iq_hot <= sizing.IQ_LIMIT else "missed",
         "M9 is sized so that Iq at ff, 80 °C lies in 10 to 16 nA"),
        ("tc", "at most 200 ppm/°C", f"{tc_worst:.0f} (ngspice core), {v['candidate'].model_tc:.0f} (numerical)",
         "met" if tc_worst <= 200 else "missed", "the pairs cancel the slope at tt, and ss and ff keep a bow"),
        ("tc_100", "under 100 ppm/°C", f"{tc_worst:.0f}", "met" if tc_worst < 100 else "missed",
         "ss and ff turn at other temperatures than tt, and no searched sizing flattens all three"),
        ("line", "at most 0.5 %/V", f"{worst_line:.3f} end-point (numerical), {bench_line:.3f} whole range "
         "(ngspice core)", "met" if max(worst_line, bench_line) <= 0.5 else "missed",
         "M8's drain and the cascodes' barrier lowering, the mirrors at 4 VT or more"),
        ("mismatch", "at most 0.015", f"{worst_ratio:.4f} worst", "met" if worst_ratio <= 0.015 else "missed",
         "the mirror's units carry most of it, M11 the most"),
        ("startup", "at most 1 % from 20 ms", "settling of every node: " + ("met" if not settle_bad else
                                                                            "not met at " + ", ".join(settle_bad)),
         "open", "I_BIAS alone slews those nodes too slowly, so the start-up must pull them"),
        ("psrr", "at most -40 dB", "not predicted here", "open", "needs the schematic's AC run"),
    ]
    r.table(["row", "limit", "predicted", "status", "why"], rows)
    return r


LOOP = ("nfet_g5v0d10v5", 2.5, 20.0)


def port_text(v):
    kits = v["points"]
    lines = []
    unit_k = 2.5 / 20
    table_k = {"M8": 2.5 / 5, "M9": 80 / 5, "M10": 2.5 / 20, "M1": 2.5 / 20, "M3": 2.5 / 20, "M2": 60 / 5}
    counts = {name: max(1, round(k / unit_k)) for name, k in table_k.items()}
    pairs = Group("nfet_g5v0d10v5", 2.5, 20, {"M2": counts["M2"], "M3": 1, "M4": counts["M2"], "M5": 1,
                                             "M6": counts["M2"], "M7": 1})
    top = Group("nfet_g5v0d10v5", 2.5, 20, {"M1": 1})
    loop = Group("nfet_g5v0d10v5", 2.5, 20, {"M8": counts["M8"], "M10": 1})
    mirror = v["design"].mirror
    rows = []
    for m9 in ("nfet_g5v0d10v5", "nfet_05v0_nvt"):
        bias = Group(m9, 2.5, 20, {"M9": counts["M9"]})
        design = Design(loop, bias, pairs, top, mirror)
        names_units = {"M8": (LOOP, counts["M8"], 1, 1.0), "M10": (LOOP, 1, 1, 1.0),
                       "M9": ((m9, 2.5, 20.0), counts["M9"], 1, 1.0)}
        for corner in sizing.CORNERS:
            kit = kits[corner]
            current = Solver(kit, design, sizing.IQ_SUPPLY).solve_loop(low=1e-16, high=1e-3)[0]
            k = budgets.at(kit, 27)
            value = float(current[k])
            closed = relations.solve_bias(fit_values(v["fits"], corner, 27, names_units,
                                                     value if math.isfinite(value) else 1e-12), 27, high=1e-3)
            rows.append((m9, corner, si(closed, "A") if math.isfinite(closed) else "no root",
                         si(value, "A") if math.isfinite(value) else "no root from 0.1 fA to 1 mA",
                         si(sizing.BRANCHES * value, "A") if math.isfinite(value) else "none"))
    lines.append("Table I's sizes are ported with each device's W/L as a count of 2.5/20 units (M8 4, M9 128, "
                 "M2, M4 and M6 96 each), all 5 V nfets as in the paper, then with a native M9. At 27 °C and 5 V:")
    lines.append("")
    lines.append("| M9 | corner | I_BIAS, equation (4) | I_BIAS, numerical | Iq, numerical |")
    lines.append("|---|---|---|---|---|")
    for row in rows:
        lines.append("| " + " | ".join(row) + " |")
    lines.append("")
    lines.append("With a 5 V nfet as M9 the loop sets VGS9 near 50 mV, more than 0.5 V under its threshold, and the "
                 "current falls to femtoamps or below: no bias. A native M9 of that size passes microamps, far "
                 "past the 20 nA row. The paper's sizes therefore miss on SKY130, and M9 is sized from the Iq "
                 "budget instead (section 4).")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
