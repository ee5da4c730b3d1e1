# --------------------------------------------------------------------------------------------------
# schematic.py: the hand analysis against the drawn schematic
# --------------------------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from analysis.report import si
from analysis.sizing import IQ_SUPPLY, TC_SUPPLY
from analysis.sweep import SweepError, library

ROOT    = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist" / "vref.spice"
SIZING  = ROOT / "analysis" / "sizing.toml"
CORNERS = ("tt", "ss", "ff")

# Differences past these are explained in the document
LIMIT_PCT = 5.0
LIMIT_TC  = 30.0

# Probed devices
STARTUP = ("XMS1", "XMS3")
PFET    = "msky130_fd_pr__pfet_g5v0d10v5"
NFET    = "msky130_fd_pr__nfet_g5v0d10v5"

FIGURE  = re.compile(r"^\s*([a-z_]\w*)\s+=\s+([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FIGURES = ("vref_v", "tc_ppm", "ibias_a", "iq_a", "share_pfets_pct", "share_stack_pct")


class SchematicError(Exception):
    pass


# -- Deck ------------------------------------------------------------------------------------------

def probe(device, model):
    return f"@m.x1.{device.lower()}.{model}[id]"


# MS2's stack alone, drain at 5 V and the rest at 0 V, a second run of the start-up's share
def leak_stack(leak):
    w, l, stack = leak
    nodes = ["dleak"] + [f"sleak{k}" for k in range(1, stack)] + ["0"]
    return [f"xleak{k} {nodes[k]} 0 {nodes[k + 1]} 0 sky130_fd_pr__nfet_05v0_nvt w={w:g} l={l:g}" for k in range(stack)]


def deck(corner, leak, netlist=NETLIST):
    pfets = " + ".join(f"abs({probe(name, PFET)})" for name in STARTUP)
    return "\n".join([
        f"* schematic {corner}: vref's operating points and temperature sweep",
        f".lib {library()} {corner}",
        ".option gmin=1e-15 abstol=1e-16",
        f".include {netlist}",
        "X1   vdd 0 vref vref",
        f"Vsup vdd 0 {TC_SUPPLY}",
        *leak_stack(leak),
        f"Vleak dleak 0 {IQ_SUPPLY}",
        ".control",
        "set num_threads=1",
        "",
        "* VREF at 27 C",
        "option temp=27",
        "op",
        "let vref_v = v(vref)",
        "print vref_v",
        "",
        "* I_BIAS and Iq at 27 C, 5 V",
        f"alter vsup {IQ_SUPPLY}",
        "op",
        f"let ibias_a = abs({probe('XM10', NFET)})",
        "let iq_a = -i(vsup)",
        "print ibias_a",
        "print iq_a",
        "",
        "* Start-up share by its pfets and by the stack alone",
        f"let share_pfets_pct = ({pfets}) / iq_a * 100",
        "let share_stack_pct = -i(vleak) / iq_a * 100",
        "print share_pfets_pct",
        "print share_stack_pct",
        "",
        "* Box TC at 3.3 V",
        f"alter vsup {TC_SUPPLY}",
        "dc temp -20 80 2",
        "let vref_sweep = v(vref)",
        "let tc_ppm = (vecmax(vref_sweep) - vecmin(vref_sweep)) / (mean(vref_sweep) * 100) * 1e6",
        "print tc_ppm",
        ".endc",
        ".end",
        "",
    ])


# -- Run and read ----------------------------------------------------------------------------------

def parse(text):
    found = {m.group(1): float(m.group(2)) for m in map(FIGURE.match, text.splitlines()) if m}
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise SchematicError(f"ngspice printed no {', '.join(missing)}")
    return found


def simulate(corner, folder, leak, netlist=NETLIST):
    if not Path(netlist).is_file():
        raise SchematicError(f"{netlist}: no such netlist (make netlist)")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{corner}.sp"
    path.write_text(deck(corner, leak, Path(netlist).resolve()))
    return parse(batch(path, SchematicError).stdout)


# One ngspice run in the deck's folder, its log beside it; `error` is raised on any failure
def batch(path, error):
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        run = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, env=env, capture_output=True,
                             text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as failure:
        raise error(f"{path}: ngspice did not finish ({failure})") from failure
    path.with_suffix(".log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise error(f"{path}: ngspice exited with {run.returncode}")
    return run


# -- Table -----------------------------------------------------------------------------------------

def leak_unit(sizing=SIZING):
    group = tomllib.loads(Path(sizing).read_text())["group"]["leak"]
    return group["unit"]["w"], group["unit"]["l"], group["stack"]


def predicted(sizing=SIZING):
    table = tomllib.loads(Path(sizing).read_text()).get("predicted", {})
    missing = [corner for corner in CORNERS if corner not in table]
    if missing:
        raise SchematicError(f"{sizing}: no [predicted.{missing[0]}] (make analysis)")
    return {corner: table[corner] for corner in CORNERS}


# Rows of quantity, corner, predicted, simulated, difference, and whether the difference needs its reason
def rows(expected, simulated):
    out = []
    for corner in CORNERS:
        want, got = expected[corner], simulated[corner]
        for name, key, figure, show in (
            ("VREF, 27 °C, 3.3 V",   "vref_27c_v",     "vref_v",  lambda v: f"{v:.4f} V"),
            ("I_BIAS, 27 °C, 5 V",   "ibias_27c_5v_a", "ibias_a", lambda v: si(v, "A")),
            ("Iq, 27 °C, 5 V",       "iq_27c_5v_a",    "iq_a",    lambda v: si(v, "A")),
        ):
            difference = (got[figure] / want[key] - 1) * 100
            out.append((name, corner, show(want[key]), show(got[figure]), f"{difference:+.1f} %",
                        abs(difference) > LIMIT_PCT))
        for name, key in (("TC, 3.3 V, numerical", "tc_model_ppm"), ("TC, 3.3 V, ideal mirrors", "tc_bench_ppm")):
            difference = got["tc_ppm"] - want[key]
            out.append((name, corner, f"{want[key]:.0f} ppm/°C", f"{got['tc_ppm']:.0f} ppm/°C",
                        f"{difference:+.0f} ppm/°C", abs(difference) > LIMIT_TC))
    return out


def table(expected, simulated):
    lines = ["| quantity | corner | analysis | schematic | difference | past the bound |",
             "|---|---|---|---|---|---|"]
    lines += [f"| {name} | {corner} | {want} | {got} | {difference} | {'yes' if past else 'no'} |"
              for name, corner, want, got, difference, past in rows(expected, simulated)]
    return "\n".join(lines) + "\n"


def share_table(simulated):
    lines = ["| corner | MS1 and MS3 in the block | MS2's stack alone |", "|---|---|---|"]
    lines += [f"| {corner} | {simulated[corner]['share_pfets_pct']:.3f} % | {simulated[corner]['share_stack_pct']:.3f} % |"
              for corner in CORNERS]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 1:
        print("usage: python -m analysis.schematic FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[0])
    try:
        expected = predicted()
        leak = leak_unit()
        simulated = {corner: simulate(corner, folder / corner, leak) for corner in CORNERS}
    except (SchematicError, SweepError, OSError) as error:
        print(f"schematic: {error}", file=sys.stderr)
        return 1
    out = folder / "table.md"
    out.write_text(table(expected, simulated) + "\n" + share_table(simulated))
    print(out.read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
