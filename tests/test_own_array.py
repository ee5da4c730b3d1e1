# --------------------------------------------------------------------------------------------------
# test_own_array.py: the unit-current bench written for a designer's array
# --------------------------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from test_mirror_bench import MissingFigure, figure, figures

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "own_array.py"
SPOTMATCH = ROOT / "target" / "release" / "spotmatch"
SPECS = ROOT / "tests" / "cases" / "specs"
CASES = ROOT / "tests" / "cases" / "own"
ARRAYS = ROOT / "signoff" / "arrays.toml"
BIAS_V = 1.5  # V, the deck's |VGS| = |VDS|
VDD = 3.3


# -- Building and writing --------------------------------------------------------------------------

def build(spec, tmp_path):
    assert SPOTMATCH.is_file(), f"{SPOTMATCH}: not built; cargo build --release --locked builds it"
    folder = tmp_path / spec.stem
    run = subprocess.run(
        [SPOTMATCH, "build", spec, "-o", folder], cwd=ROOT, capture_output=True, text=True, timeout=120
    )
    assert run.returncode == 0, run.stderr
    return folder


def write(spec, folder):
    return subprocess.run(
        [sys.executable, SCRIPT, spec, folder], cwd=ROOT, capture_output=True, text=True, timeout=60
    )


def written(spec, folder):
    run = write(spec, folder)
    assert run.returncode == 0, run.stderr
    assert run.stdout == "" and run.stderr == ""
    return folder / "unit_match.sp", folder / "signoff.toml"


def cell_name(spec):
    return tomllib.loads(spec.read_text())["name"]


# The .subckt line alone, ports sorted as spotmatch writes them
def stub(spec, tmp_path):
    data = tomllib.loads(spec.read_text())
    ports = {data["bulk"]} | {net for terminals in data["nets"].values() for net in terminals.values()}
    if "outer" in data:
        ports.add(data["outer"])
    folder = tmp_path / spec.stem
    folder.mkdir()
    (folder / f"{data['name']}.spice").write_text(f".subckt {data['name']} {' '.join(sorted(ports))}\n.ends\n")
    return folder


# -- Deck runs -------------------------------------------------------------------------------------

# PDK_ROOT unset fails by KeyError, never a skip
def kit_lines(corner="tt", temp=27):
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert library.is_file(), f"{library}: no such library"
    options = tomllib.loads(ARRAYS.read_text())["spice"]["options"]
    return [f".lib {library} {corner}", f".options {options}", f".temp {temp}"]


def ngspice(folder, text):
    folder.mkdir(exist_ok=True)
    (folder / "bench.sp").write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder))  # no user .spiceinit
    return subprocess.run(
        ["ngspice", "-b", "bench.sp"], cwd=folder, env=env, capture_output=True, text=True, timeout=300
    )


# The written deck as signoff runs it: title, kit, temperature, cell, then {vdd} set
def run_deck(deck, cell, tmp_path):
    title, *rest = deck.read_text().splitlines()
    lines = [title, *kit_lines(), f".include {cell}", *rest]
    return ngspice(tmp_path / "run", "\n".join(lines).replace("{vdd}", f"{VDD:g}") + "\n")


# The built netlist with one device's units widened by scale
def widened(netlist, scales, tmp_path):
    lines = []
    for line in netlist.read_text().splitlines():
        device = re.match(r"X(\w+?)_\d+(?:_\d+)?\s", line)
        if device and device.group(1) in scales:
            scale = scales[device.group(1)]
            line = re.sub(r"\bw=([\d.]+)", lambda m: f"w={float(m.group(1)) * scale:.6g}", line)
        lines.append(line)
    path = tmp_path / f"widened_{netlist.name}"
    path.write_text("\n".join(lines) + "\n")
    return path


# Second simulation: one unit at w x scale over one at w, both at the deck's bias
def unit_ratio(spec, scale, tmp_path):
    data = tomllib.loads(spec.read_text())
    device, w, l, stack = data["device"], data["unit"]["w"], data["unit"]["l"], data["stack"]
    if device.startswith("pfet"):
        drain, source = VDD - BIAS_V, VDD
    else:
        drain, source = BIAS_V, 0.0
    lines = ["* one unit at two widths", *kit_lines()]
    for name, width in (("unit", w), ("wide", w * scale)):
        for gate in range(stack):
            top = f"{name}_d" if gate == 0 else f"{name}_{gate}"
            bottom = "s" if gate == stack - 1 else f"{name}_{gate + 1}"
            lines.append(
                f"X{name}{gate} {top} g {bottom} s sky130_fd_pr__{device} w={width:.6g} l={l:g} mult=1 m=1"
            )
        lines.append(f"V{name} {name}_d 0 {drain:g}")
    lines += [f"Vg g 0 {drain:g}", f"Vs s 0 {source:g}"]
    lines += [".control", "set num_threads=1", "op", "let ratio = i(Vwide) / i(Vunit)", "print ratio", ".endc", ".end"]
    run = ngspice(tmp_path / "unit", "\n".join(lines) + "\n")
    return figure(run, "ratio")


def row_max(config, name):
    rows = [row for row in tomllib.loads(config.read_text())["spec"] if row["name"] == name]
    assert len(rows) == 1, f"{len(rows)} rows named {name} in {config}"
    return rows[0]["max"]


# -- Built arrays ----------------------------------------------------------------------------------

BUILT = {
    "m1234":        ["ma", "mb", "mc", "md"],
    "pfet_mirror":  ["mp1", "mp2"],
    "native_pair":  ["mn1", "mn2"],
    "st2":          ["ma", "mb"],
}


@pytest.mark.parametrize("stem", BUILT)
def test_built_array_reads_zero(tmp_path, stem):
    spec = SPECS / f"{stem}.toml"
    folder = build(spec, tmp_path)
    deck, _ = written(spec, folder)
    netlist = folder / f"{cell_name(spec)}.spice"
    run = run_deck(deck, netlist, tmp_path)
    assert run.returncode == 0, run.stderr
    assert figure(run, "unit_match_pct") < 1e-3
    for device in BUILT[stem]:
        assert figure(run, f"unit_error_pct_{device}") < 1e-3

    # Reference unit of the netlist's model and size
    def unit(path, prefix):
        return next(line.split()[5:] for line in path.read_text().splitlines() if line.startswith(prefix))

    assert unit(deck, "Xreference_0") == unit(netlist, "X")


def test_deck_expects_kit_and_cell(tmp_path):
    folder = build(SPECS / "m1234.toml", tmp_path)
    deck, _ = written(SPECS / "m1234.toml", folder)
    text = deck.read_text()
    assert text.startswith("* unit_match.sp: ")
    assert not re.search(r"^\s*\.(include|inc|lib|subckt|temp|options?)\b", text, re.M | re.I)
    assert re.search(r"^Xdut port_g port_o2 port_o3 port_o4 port_vss m1234$", text, re.M)
    assert "Written by benches/own_array.py" in text and "do not edit" in text


# MA and MC share drain and gate, so one op counts their 3 units; MB is a diode on g
def test_shared_drain_is_one_group(tmp_path):
    spec = CASES / "shared_group.toml"
    folder = build(spec, tmp_path)
    deck, _ = written(spec, folder)
    assert deck.read_text().count("\nop\n") == 2
    run = run_deck(deck, folder / "shared_group.spice", tmp_path)
    assert figure(run, "unit_error_pct_ma") < 1e-3
    assert figure(run, "unit_error_pct_mb") < 1e-3
    with pytest.raises(MissingFigure):
        figure(run, "unit_error_pct_mc")


# MB is a diode on MA's drain. Under MB's bias MA's gate is off while its drain is on, but under MA's
# both conduct alike, so the two are one group in either order.
@pytest.mark.parametrize("stem", ["diode_second", "diode_first"])
def test_groups_do_not_hang_on_the_spec_order(tmp_path, stem):
    spec = CASES / f"{stem}.toml"
    folder = build(spec, tmp_path)
    deck, _ = written(spec, folder)
    assert deck.read_text().count("\nop\n") == 1
    run = run_deck(deck, folder / f"{stem}.spice", tmp_path)
    assert figure(run, "unit_error_pct_ma") < 1e-3
    with pytest.raises(MissingFigure):
        figure(run, "unit_error_pct_mb")


# -- Against a second simulation -------------------------------------------------------------------

# A unit widened by scale carries r = I(w x scale) / I(w) of one kit unit, from its own ngspice run.
# The deck must read (r - 1) x 100 %: a count of units left out reads 100 % more at 2x, a wrong
# sense over 200 %.
@pytest.mark.parametrize(
    "stem, device, scale",
    [("m1234", "MB", 2.0), ("m1234", "MD", 1.5), ("pfet_mirror", "MP2", 2.0), ("st2", "MB", 1.5),
     ("native_pair", "MN1", 2.0)],
)
def test_widened_unit_against_one_unit(tmp_path, stem, device, scale):
    spec = SPECS / f"{stem}.toml"
    folder = build(spec, tmp_path)
    deck, _ = written(spec, folder)
    cell = widened(folder / f"{cell_name(spec)}.spice", {device: scale}, tmp_path)
    run = run_deck(deck, cell, tmp_path)

    excess = (unit_ratio(spec, scale, tmp_path) - 1) * 100
    assert excess > 10
    assert figure(run, f"unit_error_pct_{device.lower()}") == pytest.approx(excess, rel=0.01)
    assert figure(run, "unit_match_pct") == pytest.approx(excess, rel=0.01)
    for other in BUILT[stem]:
        if other != device.lower():
            assert figure(run, f"unit_error_pct_{other}") < 1e-3


# The group's 1 + 2 units carry 1 + 2 r units' current, so it reads (1 + 2 r) / 3 - 1
def test_widened_unit_in_a_group(tmp_path):
    spec = CASES / "shared_group.toml"
    folder = build(spec, tmp_path)
    deck, _ = written(spec, folder)
    run = run_deck(deck, widened(folder / "shared_group.spice", {"MC": 2.0}, tmp_path), tmp_path)
    ratio = unit_ratio(spec, 2.0, tmp_path)
    assert figure(run, "unit_error_pct_ma") == pytest.approx(((1 + 2 * ratio) / 3 - 1) * 100, rel=0.01)
    assert figure(run, "unit_error_pct_mb") < 1e-3


# -- Worst device and the row's limit --------------------------------------------------------------

@pytest.mark.parametrize(
    "scales, worst, other",
    [({"MA": 1.02, "MD": 1.01}, "ma", "md"), ({"MA": 1.01, "MD": 1.02}, "md", "ma")],
    ids=["first_worse", "last_worse"],
)
def test_worst_is_picked(tmp_path, scales, worst, other):
    spec = SPECS / "m1234.toml"
    folder = build(spec, tmp_path)
    deck, _ = written(spec, folder)
    run = run_deck(deck, widened(folder / "m1234.spice", scales, tmp_path), tmp_path)
    high, low = figure(run, f"unit_error_pct_{worst}"), figure(run, f"unit_error_pct_{other}")
    assert high == pytest.approx((unit_ratio(spec, 1.02, tmp_path) - 1) * 100, rel=0.01)
    assert low == pytest.approx((unit_ratio(spec, 1.01, tmp_path) - 1) * 100, rel=0.01)
    assert figure(run, "unit_match_pct") == pytest.approx(high, rel=1e-5)


# A 2.5 um unit's current grows 1.08 times as fast as its width, so MB's units 0.56 % and 0.37 %
# wide read about 0.6 % and 0.4 %, either side of the row's 0.5 %
@pytest.mark.parametrize(
    "scale, near, flagged", [(1.0056, 0.6, True), (1.0037, 0.4, False)], ids=["past", "inside"]
)
def test_row_limit(tmp_path, scale, near, flagged):
    spec = SPECS / "m1234.toml"
    folder = build(spec, tmp_path)
    deck, config = written(spec, folder)
    limit = row_max(config, "unit_match")
    run = run_deck(deck, widened(folder / "m1234.spice", {"MB": scale}, tmp_path), tmp_path)
    worst = figure(run, "unit_match_pct")
    assert worst == pytest.approx((unit_ratio(spec, scale, tmp_path) - 1) * 100, rel=0.01)
    assert worst == pytest.approx(near, abs=0.02)
    assert (worst > limit) == flagged


# -- Failed operating points -----------------------------------------------------------------------

def test_wrong_port_count_gives_no_figure(tmp_path):
    spec = SPECS / "m1234.toml"
    folder = build(spec, tmp_path)
    deck, _ = written(spec, folder)
    text = (folder / "m1234.spice").read_text().replace(".subckt m1234 g o2 o3 o4 vss", ".subckt m1234 g o2 o3 vss")
    cell = tmp_path / "four_ports.spice"
    cell.write_text(text)
    run = run_deck(deck, cell, tmp_path)
    assert run.returncode != 0, run.stdout
    assert figures(run.stdout) == {}, figures(run.stdout)


# A B source out of its range at one device's bias fails that op alone; ngspice goes on, and the
# worst is not printed, though the other devices' figures are
@pytest.mark.parametrize("net, device", [("o2", "mb"), ("o4", "md")], ids=["MB", "MD_last"])
def test_failed_op_gives_no_figure(tmp_path, net, device):
    spec = SPECS / "m1234.toml"
    folder = build(spec, tmp_path)
    deck, _ = written(spec, folder)
    fail = f"Bfail {net} vss I = 1e-12 * sqrt(abs(v({net}) - {BIAS_V:g}) - 0.01)\n.ends"
    cell = tmp_path / "fails.spice"
    cell.write_text((folder / "m1234.spice").read_text().replace(".ends", fail))
    run = run_deck(deck, cell, tmp_path)
    assert "simulation(s) aborted" in run.stdout + run.stderr
    for other in {"ma", "mb", "mc", "md"} - {device}:
        assert figure(run, f"unit_error_pct_{other}") < 1e-3
    for name in (f"unit_error_pct_{device}", "unit_match_pct"):
        with pytest.raises(MissingFigure):
            figure(run, name)


def test_parser_missing_is_not_zero():
    stdout = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    run = subprocess.CompletedProcess([], 0, stdout=stdout, stderr="")
    with pytest.raises(MissingFigure):
        figure(run, "unit_match_pct")
    assert figures("unit_match_pct = 3.415600e-10\n") == {"unit_match_pct": 3.4156e-10}


# -- Configuration ---------------------------------------------------------------------------------

def test_configuration(tmp_path):
    spec = SPECS / "st2.toml"
    folder = build(spec, tmp_path)
    _, config_path = written(spec, folder)
    text = config_path.read_text()
    assert text.startswith("# " + "-" * 98 + "\n# signoff.toml: ")
    assert "Written by benches/own_array.py" in text and "do not edit" in text
    config = tomllib.loads(text)
    arrays = tomllib.loads(ARRAYS.read_text())

    assert (config["kind"], config["kit"], config["name"]) == ("analog", "sky130", "array-st2")
    assert config["corner"] == arrays["corner"]
    assert config["spice"] == arrays["spice"]
    prefix = folder.as_posix()
    assert config["cell"] == [{
        "name": "st2", "layout": f"{prefix}/st2.gds", "schematic": f"{prefix}/st2.spice",
        "lef": f"{prefix}/st2.lef", "ports": "g out vss",
    }]
    assert config["bench"] == [{"name": "unit_match", "deck": f"{prefix}/unit_match.sp"}]

    [row] = config["spec"]
    [mirror] = [row for row in arrays["spec"] if row["name"] == "ratio_err"]
    assert row["max"] == mirror["max"]
    assert {key: row[key] for key in ("name", "figure", "unit", "cell", "at")} == {
        "name": "unit_match", "figure": "unit_match.unit_match_pct", "unit": "%", "cell": "st2",
        "at": {"temp": [-20, 27, 80]},
    }
    assert "ratio_err" in row["about"]


def test_signoff_validates(tmp_path):
    assert shutil.which("signoff"), "signoff is not on PATH"
    spec = SPECS / "pfet_mirror.toml"
    folder = build(spec, tmp_path)
    _, config = written(spec, folder)
    run = subprocess.run(["signoff", "validate", config], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "valid" in run.stdout


# Folder relative to the root as given, ports in the .subckt's order
def test_paths_as_given(tmp_path):
    spec = SPECS / "native_pair.toml"
    folder = build(spec, tmp_path)
    relative = Path(os.path.relpath(folder, ROOT))
    _, config = written(spec, relative)
    data = tomllib.loads((ROOT / config).read_text())
    assert data["cell"][0]["schematic"] == f"{relative.as_posix()}/native_pair.spice"
    assert data["cell"][0]["ports"] == "inn inp outn outp tail vss"


# -- Refusals --------------------------------------------------------------------------------------

def assert_refused(run, file, *said):
    assert run.returncode == 1, run.stdout + run.stderr
    assert run.stdout == ""
    assert run.stderr.startswith(f"own_array: {file}: "), run.stderr
    assert run.stderr.count("\n") == 1, run.stderr
    for words in said:
        assert words in run.stderr, run.stderr


def assert_nothing_written(folder):
    assert not (folder / "unit_match.sp").exists()
    assert not (folder / "signoff.toml").exists()


@pytest.mark.parametrize(
    "case, said",
    [
        ("drain_on_bulk", ("MB's drain vss is the bulk net",)),
        ("gate_on_bulk", ("MB's gate vss is the bulk net",)),
        ("drain_on_outer", ("MB's drain vdd is the outer net",)),
        ("gate_on_outer", ("MB's gate vdd is the outer net",)),
        ("source_on_outer", ("MB's source vdd is the outer net",)),
        ("drain_is_source", ("MB's drain and source are both o",)),
        ("gate_is_source", ("MB's gate and source are both x",)),
        ("source_on_drain", ("MB's source is MA's drain a",)),
        ("shared_drain", ("MB shares MA's drain out", "gate gb", "source vss")),
    ],
)
def test_bias_refusal(tmp_path, case, said):
    spec = CASES / f"{case}.toml"
    folder = stub(spec, tmp_path)
    run = write(spec, folder)
    assert_refused(run, spec, *said)
    assert_nothing_written(folder)


def test_missing_spec(tmp_path):
    spec = tmp_path / "absent.toml"
    run = write(spec, tmp_path)
    assert_refused(run, spec, "no such file")
    assert_nothing_written(tmp_path)


@pytest.mark.parametrize("case, said", [("garbled", "not TOML"), ("no_nets", "missing key 'nets'")])
def test_garbled_spec(tmp_path, case, said):
    spec = CASES / f"{case}.toml"
    run = write(spec, tmp_path)
    assert_refused(run, spec, said)
    assert_nothing_written(tmp_path)


def test_missing_folder(tmp_path):
    folder = tmp_path / "absent"
    run = write(SPECS / "st2.toml", folder)
    assert_refused(run, folder, "no such folder")
    assert not folder.exists()


def test_folder_is_a_file(tmp_path):
    folder = tmp_path / "st2"
    folder.write_text("")
    run = write(SPECS / "st2.toml", folder)
    assert_refused(run, folder, "not a folder")


def test_missing_netlist(tmp_path):
    folder = build(SPECS / "st2.toml", tmp_path)
    (folder / "st2.spice").unlink()
    run = write(SPECS / "st2.toml", folder)
    assert_refused(run, folder / "st2.spice", "no such file")
    assert_nothing_written(folder)


@pytest.mark.parametrize(
    "subckt, said",
    [
        (".subckt m1234_twin g o2 o3 o4 vss", "names m1234_twin, not the spec's cell m1234"),
        ("* .subckt m1234 g o2 o3 o4 vss", "no .subckt line"),
        (".subckt m1234 g o2 o3 vss", "has ports 'g o2 o3 vss'; the spec's nets are 'g o2 o3 o4 vss'"),
        (".subckt m1234 g o2 o3 o4 o5 vss", "has ports 'g o2 o3 o4 o5 vss'"),
        (".subckt m1234 g o2 o3 o4 vss vss", "has ports 'g o2 o3 o4 vss vss'"),
    ],
    ids=["another_cell", "no_subckt", "port_missing", "port_extra", "port_twice"],
)
def test_netlist_refusal(tmp_path, subckt, said):
    spec = SPECS / "m1234.toml"
    folder = build(spec, tmp_path)
    netlist = folder / "m1234.spice"
    netlist.write_text(netlist.read_text().replace(".subckt m1234 g o2 o3 o4 vss", subckt))
    run = write(spec, folder)
    assert_refused(run, netlist, said)
    assert_nothing_written(folder)


# Ports in another order are the cell's own, and Xdut follows them
def test_port_order_from_netlist(tmp_path):
    spec = SPECS / "m1234.toml"
    folder = build(spec, tmp_path)
    netlist = folder / "m1234.spice"
    netlist.write_text(netlist.read_text().replace(".subckt m1234 g o2 o3 o4 vss", ".subckt m1234 vss o4\n+ o3 o2 g"))
    deck, config = written(spec, folder)
    assert "\nXdut port_vss port_o4 port_o3 port_o2 port_g m1234\n" in deck.read_text()
    assert tomllib.loads(config.read_text())["cell"][0]["ports"] == "vss o4 o3 o2 g"
