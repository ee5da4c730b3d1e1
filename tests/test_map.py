# --------------------------------------------------------------------------------------------------
# test_map.py: the reference's specs and device map against sizing and netlist
# --------------------------------------------------------------------------------------------------

import re
import shutil
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis import route, specs  # noqa: E402
from analysis.specs import SizingError  # noqa: E402

ARRAYS  = ROOT / "arrays"
CONFIG  = ROOT / "signoff" / "arrays.toml"
NETLIST = ROOT / "build" / "netlist" / "vref.spice"


@pytest.fixture
def copies(tmp_path):
    shutil.copytree(ARRAYS, tmp_path / "arrays")
    shutil.copy(specs.MAP, tmp_path / "vref_map.toml")
    shutil.copy(specs.SIZING, tmp_path / "sizing.toml")
    return tmp_path


def errors(folder):
    return specs.map_errors(folder / "vref_map.toml", folder / "sizing.toml", folder / "arrays")


def edit(path, old, new, count=1):
    text = path.read_text()
    assert text.count(old) >= 1, old
    path.write_text(text.replace(old, new, count))


# -- Specs -----------------------------------------------------------------------------------------

def test_every_committed_spec_is_the_generators_text():
    for key, group in specs.groups().items():
        assert (ARRAYS / f"{group.array}.toml").read_text() == specs.text(key, group), group.array


def test_no_spec_of_vref_stands_outside_the_sizing():
    named = {f"{group.array}.toml" for group in specs.groups().values()}
    assert {path.name for path in ARRAYS.glob("vref_*.toml")} == named


def test_every_array_is_a_cell_of_the_sign_off_with_its_nets_as_ports():
    cells = {cell["name"]: cell for cell in tomllib.loads(CONFIG.read_text())["cell"]}
    for path in sorted(ARRAYS.glob("*.toml")):
        spec = tomllib.loads(path.read_text())
        nets = {spec["bulk"], *(net for terminals in spec["nets"].values() for net in terminals.values())}
        if "outer" in spec:
            nets.add(spec["outer"])
        cell = cells[spec["name"]]
        assert cell["ports"].split() == sorted(nets), spec["name"]
        assert cell["layout"] == f"build/arrays/{spec['name']}.gds" and cell["lef"] == f"build/arrays/{spec['name']}.lef"


def test_m1_is_a_pfet_alone_in_its_well_on_vref():
    spec = tomllib.loads((ARRAYS / "vref_top.toml").read_text())
    assert (spec["device"], spec["guard"], spec["bulk"], spec["devices"]) == ("pfet_g5v0d10v5", "ntap", "vref", ["M1"])
    assert spec["nets"]["M1"]["s"] == "vref"


def test_a_sizing_without_groups_fails(tmp_path):
    (tmp_path / "sizing.toml").write_text("[alive]\nbound_a = 1e-11\n")
    with pytest.raises(SizingError, match="no \\[group\\] tables"):
        specs.groups(tmp_path / "sizing.toml")


def test_a_group_missing_its_unit_fails(copies):
    edit(copies / "sizing.toml", 'unit   = { w = 1, l = 20 }\n', "")
    with pytest.raises(SizingError, match="group bias"):
        specs.groups(copies / "sizing.toml")


# -- Map -------------------------------------------------------------------------------------------

def test_the_committed_map_holds():
    assert specs.map_errors() == []


def test_a_spec_whose_count_differs_from_the_sizing_fails(copies):
    edit(copies / "arrays" / "vref_loop.toml", 'counts  = "3:1:1"', 'counts  = "4:1:1"')
    assert errors(copies) == ["M8: 3 units in the map, 4 in vref_loop.toml"]


def test_a_stack_that_differs_from_the_sizing_fails(copies):
    edit(copies / "arrays" / "vref_cascode_bias.toml", "stack   = 10", "stack   = 8")
    assert errors(copies) == ["MCB: 10 units in the map, 8 in vref_cascode_bias.toml"]


def test_a_missing_device_fails(copies):
    path = copies / "vref_map.toml"
    path.write_text(re.sub(r'^.*schematic = "M9",.*\n', "", path.read_text(), flags=re.M))
    assert errors(copies) == ["M9 is not mapped", "vref_bias: device M9 of the spec is not mapped"]


def test_a_device_mapped_twice_fails(copies):
    path = copies / "vref_map.toml"
    row = re.search(r'^.*schematic = "M8",.*\n', path.read_text(), re.M).group(0)
    edit(path, row, row + row)
    assert errors(copies) == ["M8 is mapped twice"]


def test_units_in_the_map_unlike_the_sizing_fail(copies):
    edit(copies / "vref_map.toml", 'device = "M8",   units =  3', 'device = "M8",   units =  2')
    assert errors(copies) == ["M8: 2 units in vref_loop in the map, 3 in vref_loop in the sizing",
                              "M8: 2 units in the map, 3 in vref_loop.toml"]


def test_a_device_in_the_wrong_array_fails(copies):
    edit(copies / "vref_map.toml", 'array = "vref_loop",          device = "M10"', 'array = "vref_pairs",         device = "M10"')
    found = errors(copies)
    assert "M10: 1 units in vref_pairs in the map, 1 in vref_loop in the sizing" in found
    assert "vref_loop: device M10 of the spec is not mapped" in found


def test_a_spec_device_that_the_sizing_lacks_fails(copies):
    edit(copies / "arrays" / "vref_top.toml", 'devices = ["M1"]\ncounts  = "1"', 'devices = ["M1", "MX"]\ncounts  = "1:1"')
    assert errors(copies) == ["vref_top: device MX of the spec is not mapped"]


def test_a_missing_spec_fails(copies):
    (copies / "arrays" / "vref_bias.toml").unlink()
    assert errors(copies) == [f"vref_bias: no spec {copies / 'arrays' / 'vref_bias.toml'}"]


def test_a_garbled_map_fails(copies):
    (copies / "vref_map.toml").write_text("devices = [ { schematic = \"M8\" ")
    with pytest.raises(SizingError):
        errors(copies)


def test_a_map_row_missing_a_key_fails(copies):
    edit(copies / "vref_map.toml", 'device = "M8",   ', "")
    with pytest.raises(SizingError, match="device"):
        errors(copies)


# -- Netlist ---------------------------------------------------------------------------------------

class NetlistError(Exception):
    pass


# A stacked unit is a chain of instances NAME_UNIT_LINK, one unit each
INSTANCE = re.compile(r"X([A-Za-z][A-Za-z0-9]*)(?:_\d+_\d+)?")
UNITS    = re.compile(r"(?<=\s)m=(\d+)(?=\s|$)")


# units of each device of a flat xschem netlist, the sum of m over its instances
def netlist_units(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: {error}; `make netlist` writes it") from error

    # continuation lines joined to their instance
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: continuation '{line[:40]}' follows no line")
            lines[-1] += " " + line[1:]
        elif line.strip():
            lines.append(line)

    units, seen = {}, set()
    for line in lines:
        if line.startswith(("*", ".")):
            continue
        instance = line.split()[0]
        name = INSTANCE.fullmatch(instance)
        counts = UNITS.findall(line)
        if not name or len(counts) != 1:
            raise NetlistError(f"{path}: line of {instance} is no instance with one m=")
        if instance in seen:
            raise NetlistError(f"{path}: instance {instance} stands twice")
        seen.add(instance)
        units[name[1]] = units.get(name[1], 0) + int(counts[0])
    if not units:
        raise NetlistError(f"{path}: no instances")
    return units


def netlist_errors(units, map_path=specs.MAP, specs_folder=ARRAYS):
    rows = specs.read_toml(map_path).get("devices")
    if not isinstance(rows, list):
        raise NetlistError(f"{map_path}: no devices list")
    errors, mapped = [], {}
    for row in rows:
        try:
            name, array, device = row["schematic"], row["array"], row["device"]
        except (KeyError, TypeError) as error:
            raise NetlistError(f"{map_path}: row {row!r}: {error!r}") from error
        if name in mapped:
            errors.append(f"{name} is mapped twice")
            continue
        mapped[name] = (array, device)
    errors += [f"{name} of the netlist is not mapped" for name in units if name not in mapped]

    # units against the spec's count times its stack
    for name, (array, device) in mapped.items():
        if name not in units:
            errors.append(f"{name} of the map is not in the netlist")
            continue
        spec = specs.spec_units(Path(specs_folder) / f"{array}.toml")
        if device not in spec:
            errors.append(f"{name}: {array} has no device {device}")
        elif spec[device] != units[name]:
            errors.append(f"{name}: {units[name]} units in the netlist, {spec[device]} in {array}.toml")

    # every device of every array the rows or the floorplan name
    floorplan = route.read_floorplan(map_path)
    for array in sorted({array for array, _ in mapped.values()} | set(floorplan.left + floorplan.right)):
        for device in specs.spec_units(Path(specs_folder) / f"{array}.toml"):
            if (array, device) not in mapped.values():
                errors.append(f"{array}: device {device} of the spec is not mapped")
    return errors


@pytest.fixture
def netlist(copies):
    shutil.copy(NETLIST, copies / "vref.spice")
    return copies / "vref.spice"


def netlist_copy_errors(copies):
    return netlist_errors(netlist_units(copies / "vref.spice"), copies / "vref_map.toml", copies / "arrays")


# one instance's line, its continuations joined, with old replaced by new
def edit_instance(path, instance, old, new):
    text = path.read_text()
    found = re.search(rf"^{instance} .*\n(?:\+.*\n)*", text, re.M)
    assert found and old in found[0], (instance, old)
    line = found[0].replace("\n+", " ").replace(old, new)
    path.write_text(text[:found.start()] + line + text[found.end():])


# Fails, never skips, while build/netlist/vref.spice is missing
def test_every_device_of_the_netlist_is_mapped_once_with_its_units():
    assert netlist_errors(netlist_units(NETLIST)) == []


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="vref.spice"):
        netlist_units(tmp_path / "vref.spice")


# XM8 is the first instance with mult=3 m=3, on its continuation line
def test_an_instance_line_without_m_fails(netlist):
    edit_instance(netlist, "XM8", " mult=3 m=3", " mult=3")
    with pytest.raises(NetlistError, match="XM8"):
        netlist_units(netlist)


def test_an_instance_line_with_two_m_fails(netlist):
    edit_instance(netlist, "XM8", " m=3", " m=3 m=3")
    with pytest.raises(NetlistError, match="XM8"):
        netlist_units(netlist)


def test_a_line_of_another_element_fails(netlist):
    edit(netlist, ".ends", "R1 vp vss 1k m=1\n.ends")
    with pytest.raises(NetlistError, match="R1"):
        netlist_units(netlist)


def test_an_instance_named_twice_fails(netlist):
    edit_instance(netlist, "XM10", " m=1", " m=1\nXM10 a a vss vss sky130_fd_pr__nfet_g5v0d10v5 m=1")
    with pytest.raises(NetlistError, match="XM10"):
        netlist_units(netlist)


# M9 is one chain of two links and MCB one of ten, one unit each
def test_a_chain_counts_each_link():
    units = netlist_units(NETLIST)
    assert (units["M9"], units["MCB"], units["M8"]) == (2, 10, 3)


def test_a_device_missing_from_the_map_fails(netlist, copies):
    path = copies / "vref_map.toml"
    path.write_text(re.sub(r'^.*schematic = "M9",.*\n', "", path.read_text(), flags=re.M))
    assert netlist_copy_errors(copies) == ["M9 of the netlist is not mapped",
                                           "vref_bias: device M9 of the spec is not mapped"]


def test_a_device_mapped_twice_fails_against_the_netlist(netlist, copies):
    path = copies / "vref_map.toml"
    row = re.search(r'^.*schematic = "M8",.*\n', path.read_text(), re.M).group(0)
    edit(path, row, row + row)
    assert netlist_copy_errors(copies) == ["M8 is mapped twice"]


def test_a_chain_missing_a_link_fails(netlist, copies):
    edit_instance(netlist, "XM9_0_1", "XM9_0_1 ", "* XM9_0_1 ")
    assert netlist_copy_errors(copies) == ["M9: 1 units in the netlist, 2 in vref_bias.toml"]


def test_units_in_the_netlist_unlike_the_spec_fail(netlist, copies):
    edit_instance(netlist, "XM8", " m=3", " m=2")
    assert netlist_copy_errors(copies) == ["M8: 2 units in the netlist, 3 in vref_loop.toml"]


def test_a_mapped_device_missing_from_the_netlist_fails(netlist, copies):
    edit_instance(netlist, "XMCS", "XMCS ", "* XMCS ")
    assert netlist_copy_errors(copies) == ["MCS of the map is not in the netlist"]


def test_a_spec_device_that_no_row_maps_fails(netlist, copies):
    edit(copies / "arrays" / "vref_top.toml", 'devices = ["M1"]\ncounts  = "1"',
         'devices = ["M1", "MX"]\ncounts  = "1:1"')
    assert netlist_copy_errors(copies) == ["vref_top: device MX of the spec is not mapped"]


def test_a_row_that_names_a_device_its_array_lacks_fails(netlist, copies):
    edit(copies / "vref_map.toml", 'array = "vref_top",           device = "M1"',
         'array = "vref_top",           device = "MX"')
    assert netlist_copy_errors(copies) == ["M1: vref_top has no device MX",
                                           "vref_top: device M1 of the spec is not mapped"]
