# --------------------------------------------------------------------------------------------------
# test_vref_schematic.py: the reference's netlist, its sizes and its benches
# --------------------------------------------------------------------------------------------------

import re
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from test_mirror_bench import figure, run_deck

ROOT    = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "netlist" / "vref.spice"
SIZING  = ROOT / "analysis" / "sizing.toml"
KIT     = ("nfet_g5v0d10v5", "pfet_g5v0d10v5", "nfet_05v0_nvt")

sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "xschem"))

import vref_sch  # noqa: E402
from analysis import schematic  # noqa: E402

# Drain, gate, source and body of each device as the circuit has them; a stack's ends
CIRCUIT = {
    "M8":   ("vp",    "a",     "x",     "vss"),
    "M10":  ("a",     "a",     "vss",   "vss"),
    "MCS":  ("vc",    "a",     "vss",   "vss"),
    "M9":   ("x",     "x",     "vss",   "vss"),
    "M1":   ("n3",    "n3",    "vref",  "vref"),
    "M2":   ("g2",    "g2",    "n3",    "vss"),
    "M3":   ("n3",    "g2",    "n5",    "vss"),
    "M4":   ("g4",    "g4",    "n5",    "vss"),
    "M5":   ("n5",    "g4",    "n7",    "vss"),
    "M6":   ("g6",    "g6",    "n7",    "vss"),
    "M7":   ("n7",    "g6",    "vss",   "vss"),
    "M11":  ("p11",   "vp",    "vdd",   "vdd"),
    "M12":  ("p12",   "vp",    "vdd",   "vdd"),
    "M13":  ("p13",   "vp",    "vdd",   "vdd"),
    "M14":  ("p14",   "vp",    "vdd",   "vdd"),
    "M15":  ("p15",   "vp",    "vdd",   "vdd"),
    "M16":  ("p16",   "vp",    "vdd",   "vdd"),
    "MC11": ("vp",    "vc",    "p11",   "vdd"),
    "MC12": ("a",     "vc",    "p12",   "vdd"),
    "MC13": ("vref",  "vc",    "p13",   "vdd"),
    "MC14": ("g2",    "vc",    "p14",   "vdd"),
    "MC15": ("g4",    "vc",    "p15",   "vdd"),
    "MC16": ("g6",    "vc",    "p16",   "vdd"),
    "MCB":  ("vc",    "vc",    "vdd",   "vdd"),
    "MS1":  ("sense", "vp",    "vdd",   "vdd"),
    "MS3":  ("a",     "sense", "vdd",   "vdd"),
    "MS2":  ("sense", "vss",   "vss",   "vss"),
    "MS4":  ("vss",   "sense", "vss",   "vss"),
}


# -- Netlist ---------------------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def devices(text):
    found = {}
    for line in logical_lines(text):
        if not line[:1].upper() == "X":
            continue
        pattern = r"(\w+)=('[^']*'|\S+)"
        params = dict(re.findall(pattern, line))
        words = re.sub(pattern, " ", line).split()
        nodes = words[1:]
        assert len(nodes) == 5, line
        assert words[0] not in found, f"{words[0]} twice"
        found[words[0]] = {"nodes": tuple(nodes[:4]), "model": nodes[4], "params": params}
    return found


@pytest.fixture(scope="module")
def netlist():
    assert NETLIST.is_file(), f"{NETLIST}: no netlist (make netlist)"
    return NETLIST.read_text()


@pytest.fixture(scope="module")
def sizing():
    return tomllib.loads(SIZING.read_text())


def test_header(netlist):
    subckts = [line for line in logical_lines(netlist) if line.lower().startswith(".subckt")]
    assert subckts == [".subckt vref vdd vss vref"]
    assert sum(line.strip().lower() == ".ends" for line in netlist.splitlines()) == 1


# Transistors of the kit only: no source, resistor, capacitor or behavioural part
def test_transistors_only(netlist):
    for line in logical_lines(netlist):
        head = line.strip()[:1].upper()
        assert head in ("", "*", ".", "X"), line
    for name, device in devices(netlist).items():
        assert device["model"] in {f"sky130_fd_pr__{kit}" for kit in KIT}, name


# Every instance is a kit device, so no subcircuit of the project's own can carry m=
def test_no_own_subckt(netlist):
    assert all(device["model"].startswith("sky130_fd_pr__") for device in devices(netlist).values())


# -- Sizes -----------------------------------------------------------------------------------------

def expected_devices(sizing):
    out = {}
    for key, group in sizing["group"].items():
        for name, units in group["counts"].items():
            out[name] = (key, group, units)
    return out


def test_every_device_is_sized(netlist, sizing):
    wanted = expected_devices(sizing)
    drawn = {re.sub(r"_\d+_\d+$", "", name[1:]) for name in devices(netlist)}
    assert drawn == set(wanted)
    assert set(wanted) == set(CIRCUIT)


@pytest.mark.parametrize("name", sorted(CIRCUIT))
def test_device_as_sized(netlist, sizing, name):
    key, group, units = expected_devices(sizing)[name]
    found = devices(netlist)
    stack = group["stack"]
    drain, gate, source, body = CIRCUIT[name]

    if stack == 1:
        device = found[f"X{name}"]
        assert device["nodes"] == (drain, gate, source, body)
        chains = [[device]]
        assert int(device["params"]["mult"]) == units, key
    else:
        # One chain a unit, mult = 1 each; LVS merges parallel devices, never series ones
        chains = []
        for unit in range(units):
            chain = [found[f"X{name}_{unit}_{k}"] for k in range(stack)]
            assert chain[0]["nodes"][0] == drain and chain[-1]["nodes"][2] == source
            for upper, lower in zip(chain, chain[1:]):
                assert upper["nodes"][2] == lower["nodes"][0]
            chains.append(chain)
        names = [device for device in found if re.fullmatch(rf"X{name}_\d+_\d+", device)]
        assert len(names) == units * stack
        inner = {node for chain in chains for device in chain for node in device["nodes"][::2]} - {drain, source}
        assert len(inner) == units * (stack - 1)

    for chain in chains:
        for device in chain:
            assert device["model"] == f"sky130_fd_pr__{group['device']}"
            assert float(device["params"]["W"]) == group["unit"]["w"]
            assert float(device["params"]["L"]) == group["unit"]["l"]
            assert device["nodes"][1] == gate and device["nodes"][3] == body
            if stack > 1:
                assert int(device["params"]["mult"]) == 1


# A changed count changes the sheet
def test_sizes_differ_fails(tmp_path):
    changed = SIZING.read_text().replace("counts = { M8 = 3", "counts = { M8 = 4")
    assert changed != SIZING.read_text()
    (tmp_path / "sizing.toml").write_text(changed)
    assert vref_sch.sheet(tmp_path / "sizing.toml") != vref_sch.sheet(SIZING)


def test_schematic_is_generated():
    assert (ROOT / "xschem" / "vref.sch").read_text() == vref_sch.sheet(SIZING)


# -- Benches on the schematic ----------------------------------------------------------------------

def bench_run(tmp_path, bench, corner, vdd, temp):
    cell = "\n".join([
        f".lib {schematic.library()} {corner}",
        ".options gmin=1e-15 abstol=1e-16",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".include {NETLIST}",
        "",
    ])
    return run_deck(tmp_path, cell, ROOT / "benches" / f"{bench}.sp")


def printed_sweep(stdout, name):
    values = re.findall(rf"^\d+\s+\S+\s+(\S+)\s*$", stdout.split(name, 1)[1], re.M)
    assert values, stdout[-2000:]
    return np.array([float(value) for value in values])


# Spread over mean and span, then the sweep's own ends or extremes
@pytest.mark.parametrize(
    "bench, name, points, span, scale, ends",
    [
        ("tc", "tc_ppm", 51, 100.0, 1e6, {"vref_min_v": np.min, "vref_max_v": np.max}),
        ("line", "line_pct_v", 61, 3.0, 100.0, {"vref_low_v": lambda s: s[0], "vref_high_v": lambda s: s[-1]}),
    ],
    ids=["tc", "line"],
)
def test_figure_from_the_printed_sweep(tmp_path, bench, name, points, span, scale, ends):
    run = bench_run(tmp_path, bench, "tt", 3.3, 27)
    sweep = printed_sweep(run.stdout, "vref_sweep")
    assert len(sweep) == points
    spread = (sweep.max() - sweep.min()) / (sweep.mean() * span) * scale
    assert figure(run, name) == pytest.approx(spread, rel=1e-3)
    for end_name, pick in ends.items():
        assert figure(run, end_name) == pytest.approx(pick(sweep), rel=1e-5)


# The iq deck's share from MS1 and MS3 against MS2's stack alone, a second run of the same current
def test_startup_share_against_the_stack_alone(tmp_path):
    run = bench_run(tmp_path, "iq", "tt", 5.0, 27)
    alone = schematic.simulate("tt", tmp_path / "alone", schematic.leak_unit())
    assert figure(run, "iq_na") == pytest.approx(alone["iq_a"] * 1e9, rel=1e-3)
    assert figure(run, "startup_pct") == pytest.approx(alone["share_stack_pct"], rel=0.05)
    assert figure(run, "startup_pct") < 1.0


# -- Analysis against the schematic ----------------------------------------------------------------

def doc_table():
    text = (ROOT / "doc" / "vref_schematic.md").read_text()
    start = text.index("| quantity | corner |")
    return text[start:text.index("\n\n", start) + 1]


def test_doc_table_is_the_run(tmp_path):
    expected = schematic.predicted()
    leak = schematic.leak_unit()
    simulated = {corner: schematic.simulate(corner, tmp_path / corner, leak) for corner in schematic.CORNERS}
    assert doc_table() == schematic.table(expected, simulated)


def test_table_flags_past_bounds():
    want = {"vref_27c_v": 1.0, "ibias_27c_5v_a": 1e-10, "iq_27c_5v_a": 7e-10, "tc_model_ppm": 100.0,
            "tc_bench_ppm": 100.0}
    expected = {corner: want for corner in schematic.CORNERS}

    def got(scale, tc):
        return {"vref_v": 1.0 * scale, "ibias_a": 1e-10, "iq_a": 7e-10 / scale, "tc_ppm": tc}

    # VREF 5.1 % high and Iq 4.9 % low; TC 31 ppm/C over, then 29 under
    rows = schematic.rows(expected, {corner: got(1.051, 131.0) for corner in schematic.CORNERS})
    flags = {(name, past) for name, corner, _, _, _, past in rows if corner == "tt"}
    assert ("VREF, 27 °C, 3.3 V", True) in flags
    assert ("Iq, 27 °C, 5 V", False) in flags
    assert ("TC, 3.3 V, numerical", True) in flags
    rows = schematic.rows(expected, {corner: got(0.949, 71.0) for corner in schematic.CORNERS})
    flags = {(name, past) for name, corner, _, _, _, past in rows if corner == "ff"}
    assert ("VREF, 27 °C, 3.3 V", True) in flags
    assert ("Iq, 27 °C, 5 V", True) in flags
    assert ("TC, 3.3 V, numerical", False) in flags


def test_missing_figure_fails(tmp_path):
    with pytest.raises(schematic.SchematicError):
        schematic.parse("vref_v = 0.9\ntc_ppm = 60\n")
    (tmp_path / "sizing.toml").write_text("[predicted]\niq_ff_80c_a = 1e-8\n\n[predicted.tt]\nvref_27c_v = 0.9\n")
    with pytest.raises(schematic.SchematicError):
        schematic.predicted(tmp_path / "sizing.toml")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(schematic.SchematicError):
        schematic.simulate("tt", tmp_path, (0.42, 20, 6), tmp_path / "none.spice")
