# --------------------------------------------------------------------------------------------------
# test_fold_signoff.py: folded and stacked corner cases through signoff's DRC and LVS
# --------------------------------------------------------------------------------------------------

import json
import shutil
import subprocess
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
SPOTMATCH = ROOT / "target" / "release" / "spotmatch"
CASES     = ROOT / "tests" / "cases" / "specs" / "folds"
FOLDER    = ROOT / "build" / "fold_signoff"


# Short gates put the dummies' inner contacts beside the gate contact, and folds put strips and joins
# beside each other: each case is one such neighbourhood on one device
def test_every_stacked_corner_case_is_clean_in_drc_lvs_and_lef():
    specs = sorted(CASES.glob("*.toml"))
    assert len(specs) == 6, specs
    shutil.rmtree(FOLDER, ignore_errors=True)
    run = subprocess.run([str(SPOTMATCH), "build", *map(str, specs), "-o", str(FOLDER)], capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    lines = ['kind = "analog"', 'kit = "sky130"', 'name = "fold_signoff"']
    for spec in specs:
        name = spec.stem
        lines += ["", "[[cell]]", f'name = "{name}"'] + [
            f'{view} = "build/fold_signoff/{name}.{suffix}"'
            for view, suffix in (("layout", "gds"), ("schematic", "spice"), ("lef", "lef"))]
    config = FOLDER / "signoff.toml"
    config.write_text("\n".join(lines) + "\n")

    run = subprocess.run(["signoff", "run", str(config.relative_to(ROOT)), "--only", "drc,lvs,lef"], cwd=ROOT,
                         capture_output=True, text=True, timeout=900)
    assert run.stdout.rstrip().splitlines()[-1].startswith("SIGNOFF PARTIAL fold_signoff"), run.stdout + run.stderr
    report = json.loads((ROOT / "build" / "signoff" / "fold_signoff" / "report.json").read_text())
    for check in ("drc", "lvs", "lef"):
        items = report["checks"][check]["items"]
        cells = {item["name"].split("/")[0] for item in items}
        assert cells == {spec.stem for spec in specs}, (check, cells)
        failed = [f"{item['name']}: {item['text']}" for item in items if item["status"] != "pass"]
        assert not failed, (check, failed)
