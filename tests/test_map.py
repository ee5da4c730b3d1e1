# --------------------------------------------------------------------------------------------------
# test_map.py: the reference's array specs and device map against the sizing
# --------------------------------------------------------------------------------------------------

import re
import shutil
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis import specs  # noqa: E402
from analysis.specs import SizingError  # noqa: E402

ARRAYS = ROOT / "arrays"
CONFIG = ROOT / "signoff" / "arrays.toml"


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
