# --------------------------------------------------------------------------------------------------
# __main__.py: make analysis, from sweeps to sizing and report
# --------------------------------------------------------------------------------------------------

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from analysis import block, budgets, capacitance, route, sizing, specs, startup, sweep
from analysis.benches import run_core, run_real_core
from analysis.fit import read
from analysis.kit import has_bin
from analysis.model import Cascode, Design, Group, Kit, Solver, box_tc, build_tables
from analysis.placement import Placer, PlacementError, choose_fold
from analysis.report import build_report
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
        *([f"fold   = {group.fold}"] if group.stack > 1 else []),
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


# -- Main ------------------------------------------------------------------------------------------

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

    # each stacked group folded to its least outline within 3:1
    folds = {}
    for k, (name, group, what) in enumerate(groups):
        if group.stack > 1:
            folds[name] = placer.outlines(f"vref_{name}", group)
            fold, _, _ = choose_fold(folds[name])
            groups[k] = (name, replace(group, fold=fold), what)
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

    # the route's estimate on the planned channel, from the stored outlines and pin stubs
    planned = None
    if settle_extracted is not None:
        floorplan = route.read_floorplan()
        placed = {array: {"outline": tuple(table["outline"]), "pins": table["pins"]} for array, table in stored.items()}
        swings = {row["node"]: -row["dv"] if row["falls"] else row["dv"] for row in settle_extracted}
        planned = route.estimate(floorplan, placed, swings)

    # the route as the block's extraction gives it, where the block is of these arrays and this floorplan
    drawn = None
    if planned is not None:
        table = block.load()
        if not block.stale(table, stored):
            drawn = route.extracted(table, stored, swings)

    report = build_report(locals())
    (out / "report.md").write_text(report.text())
    print(f"analysis: wrote {out / 'sizing.toml'} and {out / 'report.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
