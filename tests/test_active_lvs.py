# --------------------------------------------------------------------------------------------------
# test_active_lvs.py: each built array against its active devices alone
# --------------------------------------------------------------------------------------------------

import json
import re
import shutil
import subprocess
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
BUILT  = ROOT / "build" / "arrays"
FOLDER = ROOT / "build" / "active_lvs"


# A top level draws no dummies, so each array must match a schematic that holds none
def test_every_built_array_matches_its_active_devices_alone():
    specs = sorted(path.stem for path in (ROOT / "arrays").glob("*.toml"))
    assert len(specs) >= 15, specs
    shutil.rmtree(FOLDER, ignore_errors=True)
    FOLDER.mkdir(parents=True)
    lines = ['kind = "analog"', 'kit = "sky130"', 'name = "active_lvs"']
    active = {}
    for name in specs:
        spice = (BUILT / f"{name}.spice").read_text()
        kept = [line for line in spice.splitlines() if not line.startswith("Xdummy_")]
        assert len(kept) < len(spice.splitlines()), f"{name}: no dummy lines"
        active[name] = sum(1 for line in kept if line.startswith("X"))
        (FOLDER / f"{name}.spice").write_text("\n".join(kept) + "\n")
        lines += ["", "[[cell]]", f'name = "{name}"', f'layout = "build/arrays/{name}.gds"',
                  f'schematic = "build/active_lvs/{name}.spice"', f'lef = "build/arrays/{name}.lef"']
    config = FOLDER / "signoff.toml"
    config.write_text("\n".join(lines) + "\n")

    run = subprocess.run(["signoff", "run", str(config.relative_to(ROOT)), "--only", "lvs"], cwd=ROOT,
                         capture_output=True, text=True, timeout=600)
    assert run.stdout.rstrip().splitlines()[-1].startswith("SIGNOFF PARTIAL active_lvs"), run.stdout + run.stderr
    report = json.loads((ROOT / "build" / "signoff" / "active_lvs" / "report.json").read_text())
    items = {item["name"]: item for item in report["checks"]["lvs"]["items"] if "/" not in item["name"]}
    assert set(items) == set(specs)
    for name, item in items.items():
        assert item["status"] == "pass", f"{name}: {item['text']}"
        devices = re.match(r"(\d+) devices and \d+ ports match", item["text"])
        assert devices and int(devices.group(1)) == active[name], f"{name}: {item['text']}, {active[name]} lines"
