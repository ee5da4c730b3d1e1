# --------------------------------------------------------------------------------------------------
# test_array_signoff.py: stacked, folded and dummy-free arrays through signoff
# --------------------------------------------------------------------------------------------------

import json
import re
import shutil
import subprocess
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
SPOTMATCH = ROOT / "target" / "release" / "spotmatch"
BUILT     = ROOT / "build" / "arrays"
FOLDS     = ROOT / "tests" / "cases" / "specs" / "folds"


# signoff's report of `checks` on `cells` (name, layout, schematic, lef; paths from the project's root), each
# check's items by cell
def partial_signoff(name, cells, checks):
    folder = ROOT / "build" / name
    lines = ['kind = "analog"', 'kit = "sky130"', f'name = "{name}"']
    for cell, layout, schematic, lef in cells:
        lines += ["", "[[cell]]", f'name = "{cell}"', f'layout = "{layout}"', f'schematic = "{schematic}"',
                  f'lef = "{lef}"']
    config = folder / "signoff.toml"
    config.write_text("\n".join(lines) + "\n")
    run = subprocess.run(["signoff", "run", str(config.relative_to(ROOT)), "--only", ",".join(checks)], cwd=ROOT,
                         capture_output=True, text=True, timeout=900)
    assert run.stdout.rstrip().splitlines()[-1].startswith(f"SIGNOFF PARTIAL {name}"), run.stdout + run.stderr
    report = json.loads((ROOT / "build" / "signoff" / name / "report.json").read_text())
    found = {}
    for check in checks:
        for item in report["checks"][check]["items"]:
            found.setdefault(check, {}).setdefault(item["name"].split("/")[0], []).append(item)
    return found


def fresh(folder):
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


# -- Active devices alone --------------------------------------------------------------------------

# A top level draws no dummies, so each array must match a schematic that holds none
def test_every_built_array_matches_its_active_devices_alone():
    specs = sorted(path.stem for path in (ROOT / "arrays").glob("*.toml"))
    assert len(specs) >= 15, specs
    folder = fresh(ROOT / "build" / "active_lvs")
    active, cells = {}, []
    for name in specs:
        spice = (BUILT / f"{name}.spice").read_text()
        kept = [line for line in spice.splitlines() if not line.startswith("Xdummy_")]
        assert len(kept) < len(spice.splitlines()), f"{name}: no dummy lines"
        active[name] = sum(1 for line in kept if line.startswith("X"))
        (folder / f"{name}.spice").write_text("\n".join(kept) + "\n")
        cells.append((name, f"build/arrays/{name}.gds", f"build/active_lvs/{name}.spice",
                      f"build/arrays/{name}.lef"))

    items = partial_signoff("active_lvs", cells, ["lvs"])["lvs"]
    assert set(items) == set(specs)
    for name, found in items.items():
        for item in found:
            assert item["status"] == "pass", f"{item['name']}: {item['text']}"
        matched = [re.match(r"(\d+) devices and \d+ ports match", item["text"]) for item in found]
        counts = [int(match.group(1)) for match in matched if match]
        assert counts == [active[name]], f"{name}: {[item['text'] for item in found]}, {active[name]} lines"


# -- Folded and stacked corner cases ---------------------------------------------------------------

# Short gates put the dummies' inner contacts beside the gate contact, and folds put strips and joins
# beside each other: each case is one such neighbourhood on one device
def test_every_stacked_corner_case_is_clean_in_drc_lvs_and_lef():
    specs = sorted(FOLDS.glob("*.toml"))
    assert len(specs) == 6, specs
    folder = fresh(ROOT / "build" / "fold_signoff")
    run = subprocess.run([str(SPOTMATCH), "build", *map(str, specs), "-o", str(folder)], capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    cells = [(spec.stem, *(f"build/fold_signoff/{spec.stem}.{suffix}" for suffix in ("gds", "spice", "lef")))
             for spec in specs]

    found = partial_signoff("fold_signoff", cells, ["drc", "lvs", "lef"])
    for check, items in found.items():
        assert set(items) == {spec.stem for spec in specs}, check
        failed = [f"{item['name']}: {item['text']}" for cell in items.values() for item in cell
                  if item["status"] != "pass"]
        assert not failed, (check, failed)
