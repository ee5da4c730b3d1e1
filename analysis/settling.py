# --------------------------------------------------------------------------------------------------
# settling.py: each slow node's settling after the supply ramp
# --------------------------------------------------------------------------------------------------

import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from spicelib import RawRead

from analysis import capacitance
from analysis.schematic import batch
from analysis.sweep import SweepError, library, workers

ROOT    = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist" / "vref.spice"
REPORT  = ROOT / "analysis" / "report.md"

# The startup row's stimulus at its slowest corner
CORNER   = "ss"
TEMP     = -20
SUPPLY   = 3.3
RAMP     = 1e-3     # s
STOP     = 40e-3    # s
STEP     = 20e-6    # s
MAX_STEP = 50e-6    # s
LOADS    = (0.0, 1e-13)
BUDGET   = 19e-3    # s after the ramp

# Fractions of a node's swing that end the slew and the settling
SLEWED  = 0.1
SETTLED = 0.01

NODES   = ("vp", "vc", "a", "x", "g2", "g4", "g6", "vref", "n3")
INJECT  = "@m.x1.xms3.msky130_fd_pr__pfet_g5v0d10v5[id]"
IBIAS   = "@m.x1.xm10.msky130_fd_pr__nfet_g5v0d10v5[id]"

# Where the arrays' extracted capacitance goes: none, or with its supply share on vss or on vdd
CASES = {
    "schematic": None,
    "arrays, supply share on vss": "vss",
    "arrays, supply share on vdd": "vdd",
}


class SettlingError(Exception):
    pass


# -- Extracted capacitance -------------------------------------------------------------------------

# One capacitor a pair of nets an array, each coupling written once; wiring to the supplies and
# substrate on `side`, the n-well of a node to the substrate
def capacitors(stored, side):
    lines = []
    for array in sorted(stored):
        nets_of = stored[array].items()
        for net, row in sorted((name, row) for name, row in nets_of if isinstance(row, dict) and name != "pins"):
            pieces = [(side, row["ground"]), ("vss", row["well"])]
            for other, value in sorted(row["coupling"].items()):
                if other == capacitance.INNER:
                    pieces.append((side, value))
                elif net < other:
                    pieces.append((other, value))
            for other, femto in pieces:
                if femto > 0:
                    lines.append(f"cx{len(lines)} {net} {other} {femto:.4f}f")
    return lines


# The arrays' capacitors go inside the cell, where its nets are
def with_capacitors(netlist_text, lines):
    ends = [match.start() for match in re.finditer(r"(?im)^\.ends\b", netlist_text)]
    if len(ends) != 1:
        raise SettlingError(f"the netlist holds {len(ends)} .ends lines, not one")
    at = ends[0]
    return netlist_text[:at] + "\n".join(["* arrays' extracted capacitance", *lines, ""]) + netlist_text[at:]


# -- Deck ------------------------------------------------------------------------------------------

def deck(netlist, load, corner=CORNER, supply=SUPPLY):
    saves = " ".join([f"x1.{node}" if node != "vref" else "vref" for node in NODES] + [INJECT])
    return "\n".join([
        f"* settling {corner}, {TEMP} C, cload {load:g}: each node after a {RAMP * 1e3:g} ms supply ramp",
        f".lib {library()} {corner}",
        ".option gmin=1e-15 abstol=1e-16",
        f".include {netlist}",
        "X1    vdd 0 vref vref",
        f"Vsup  vdd 0 dc {supply:g} pwl(0 0 {RAMP:g} {supply:g})",
        f"Cload vref 0 {load:g}",
        ".control",
        "set num_threads=1",
        f"option temp={TEMP}",
        "",
        "* Held supply",
        "op",
        f"let ibias_a = abs({IBIAS})",
        "print ibias_a",
        "write op.raw",
        "",
        "* Ramp and hold",
        f"save {saves}",
        f"tran {STEP:g} {STOP:g} 0 {MAX_STEP:g}",
        "write tran.raw",
        ".endc",
        ".end",
        "",
    ])


def trace(raw, node):
    name = f"v({node})" if node == "vref" else f"v(x1.{node})"
    try:
        return np.asarray(raw.get_wave(name), float)
    except (IndexError, KeyError, ValueError) as error:
        raise SettlingError(f"no trace {name}") from error


def simulate(folder, load, side, swings, netlist=NETLIST, stored=None, corner=CORNER, supply=SUPPLY):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SettlingError(f"{netlist}: no such netlist (make netlist)")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    text = netlist.read_text()
    if side is not None:
        text = with_capacitors(text, capacitors(stored if stored is not None else capacitance.load(), side))
    (folder / "vref.spice").write_text(text)
    path = folder / "settling.sp"
    path.write_text(deck(folder / "vref.spice", load, corner, supply))
    for raw in ("op.raw", "tran.raw"):
        (folder / raw).unlink(missing_ok=True)
    run = batch(path, SettlingError)
    found = re.search(r"^ibias_a\s+=\s+(\S+)\s*$", run.stdout, re.M)
    if not found:
        raise SettlingError(f"{path}: ngspice printed no ibias_a")
    for raw in ("op.raw", "tran.raw"):
        if not (folder / raw).is_file():
            raise SettlingError(f"{folder / raw} was not written")
    held = RawRead(str(folder / "op.raw"), dialect="ngspice", verbose=False)
    ramp = RawRead(str(folder / "tran.raw"), dialect="ngspice", verbose=False)
    time = np.abs(np.asarray(ramp.get_wave("time"), float))
    try:
        inject = np.abs(np.asarray(ramp.get_wave(f"i({INJECT})"), float))
    except (IndexError, KeyError, ValueError) as error:
        raise SettlingError("no trace of MS3's current") from error
    ibias = float(found.group(1))
    lock = lock_time(time, inject, ibias)
    result = {node: measure(time, trace(ramp, node), float(trace(held, node)[0]), lock, swings[node])
              for node in NODES}
    result["row"] = row_error(time, trace(ramp, "vref"), float(trace(held, "vref")[0]))
    return result


# -- Measures --------------------------------------------------------------------------------------

# Last time at which `above` holds, interpolated to the sample after it; None if it never holds after the ramp
def last_time(time, above):
    after = np.flatnonzero(above & (time >= RAMP))
    if not len(after):
        return None
    last = after[-1]
    if last + 1 >= len(time):
        return math.inf
    return float(time[last + 1])


# The start-up lets go when its injection last exceeds the loop's own current
def lock_time(time, inject, ibias):
    if len(time) != len(inject) or len(time) < 2:
        raise SettlingError("the injection trace and the time axis differ or are empty")
    if not (ibias > 0 and math.isfinite(ibias)):
        raise SettlingError(f"I_BIAS of {ibias} A is no current")
    found = last_time(time, inject > ibias)
    return RAMP if found is None else found


# Slew and settling against the node's whole swing from dead to live (the analysis's dV), and the final
# time constant from the tail of its own swing after the ramp, each timed from the ramp's end
def measure(time, wave, final, lock, dv):
    if len(time) != len(wave) or len(time) < 2 or not np.all(np.isfinite(wave)):
        raise SettlingError("a node's trace and the time axis differ, are empty or hold no number")
    if not (dv > 0 and math.isfinite(dv)):
        raise SettlingError(f"a swing of {dv} V is no swing")
    error = np.abs(wave - final)
    swing = float(np.max(error[time >= RAMP]))
    row = {"lock": lock - RAMP, "swing": swing, "slew": 0.0, "tau": 0.0, "settle": 0.0}
    for key, fraction in (("slew", SLEWED), ("settle", SETTLED)):
        found = last_time(time, error > fraction * dv)
        row[key] = 0.0 if found is None else found - RAMP
    if swing > 0.0:
        slewed = last_time(time, error > SLEWED * swing)
        settled = last_time(time, error > SETTLED * swing)
        row["tau"] = (settled - slewed) / math.log(SLEWED / SETTLED)
    return row


# The startup row's figure: the largest error of vref from 20 ms on, in % of its held value
def row_error(time, wave, final):
    if len(time) != len(wave) or not np.any(time >= 20e-3) or not final > 0:
        raise SettlingError("no vref trace from 20 ms on, or no held vref")
    return float(np.max(np.abs(wave[time >= 20e-3] - final))) / final * 100


def within(row):
    return row["settle"] <= BUDGET


# -- Analysis's table ------------------------------------------------------------------------------

# Each node's swing, slew and 4.6 tau on I_BIAS alone, and the start-up current named, from section 7.2
# of the report
def analysis_rows(report=REPORT):
    try:
        text = Path(report).read_text()
    except OSError as error:
        raise SettlingError(f"{report}: {error.strerror or error}") from error
    section = re.search(r"^### 7\.2 Settling$(.*?)^### ", text, re.M | re.S)
    if not section:
        raise SettlingError(f"{report}: no section 7.2 Settling")
    found = {}
    for line in section.group(1).splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 16 or cells[0] not in NODES:
            continue
        try:
            found[cells[0]] = {"dv": float(cells[9]), "total": float(cells[13]), "pull": cells[14]}
        except ValueError as error:
            raise SettlingError(f"{report}: unparsed row '{line.strip()}'") from error
    missing = [node for node in NODES if node not in found]
    if missing:
        raise SettlingError(f"{report}: section 7.2 has no row for {', '.join(missing)}")
    return found


# -- Table -----------------------------------------------------------------------------------------

def ms(seconds):
    return "never" if math.isinf(seconds) else f"{seconds * 1e3:.2f}"


# The later of the two loads, for each case
def latest(runs, case, node, key):
    return max(runs[(case, load)][node][key] for load in LOADS)


def table(analysis, runs):
    head = " | ".join(f"settled, {case} (ms)" for case in CASES)
    lines = [f"| node | analysis: dV (V) | analysis: slew + 4.6 tau (ms) | pull named | tail tau (ms) | {head} "
             "| within 19 ms |",
             "|---|---|---|---|---|" + "---|" * len(CASES) + "---|"]
    for node in NODES:
        settled = [latest(runs, case, node, "settle") for case in CASES]
        tau = max(latest(runs, case, node, "tau") for case in CASES)
        cells = " | ".join(ms(value) for value in settled)
        lines.append(f"| {node} | {analysis[node]['dv']:.3f} | {analysis[node]['total']:.2f} "
                     f"| {analysis[node]['pull']} | {ms(tau)} | {cells} "
                     f"| {'yes' if max(settled) <= BUDGET else 'no'} |")
    return "\n".join(lines) + "\n"


def lock_table(runs):
    lines = ["| case | cload (fF) | start-up lets go (ms after the ramp) | last node settled | at (ms) "
             "| vref's error from 20 ms on (%) |",
             "|---|---|---|---|---|---|"]
    for (case, load), measured in runs.items():
        node = max(NODES, key=lambda name: measured[name]["settle"])
        lines.append(f"| {case} | {load * 1e15:g} | {ms(measured[node]['lock'])} | {node} "
                     f"| {ms(measured[node]['settle'])} | {measured['row']:.3f} |")
    return "\n".join(lines) + "\n"


def run(folder, report=REPORT, netlist=NETLIST, corner=CORNER, supply=SUPPLY):
    analysis = analysis_rows(report)
    swings = {node: row["dv"] for node, row in analysis.items()}
    stored = capacitance.load()
    jobs = [(number, side, load) for number, side in enumerate(CASES.values()) for load in LOADS]

    def one(job):
        number, side, load = job
        return simulate(Path(folder) / f"case{number}_{load * 1e15:g}fF", load, side, swings, netlist, stored,
                        corner, supply)

    with ThreadPoolExecutor(workers()) as pool:
        measured = list(pool.map(one, jobs))
    cases = list(CASES)
    return analysis, {(cases[number], load): result for (number, _, load), result in zip(jobs, measured)}


# A crossing's corner and supply may follow the folder; the analysis's swings stay those of ss
def main(argv):
    if len(argv) not in (1, 3):
        print("usage: python -m analysis.settling FOLDER [CORNER SUPPLY]", file=sys.stderr)
        return 2
    folder = Path(argv[0])
    try:
        corner, supply = (argv[1], float(argv[2])) if len(argv) == 3 else (CORNER, SUPPLY)
        analysis, runs = run(folder, corner=corner, supply=supply)
    except (SettlingError, SweepError, capacitance.ExtractionError, OSError, ValueError) as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1
    out = folder / "table.md"
    out.write_text(table(analysis, runs) + "\n" + lock_table(runs))
    print(out.read_text(), end="")
    late = [node for node in NODES if any(not within(result[node]) for result in runs.values())]
    if late:
        print(f"settling: past 19 ms after the ramp: {', '.join(late)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
