# --------------------------------------------------------------------------------------------------
# placement.py: each group of the sizing placed by spotmatch
# --------------------------------------------------------------------------------------------------

import os
import re
import subprocess
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# drain, gate and source of every device; M1 as a pfet in its own n-well
NETS = {
    "M8":   ("vp",    "a",     "x"),
    "M10":  ("a",     "a",     "vss"),
    "MCS":  ("vc",    "a",     "vss"),
    "M9":   ("x",     "x",     "vss"),
    "M1":   ("n3",    "n3",    "vref"),
    "M2":   ("g2",    "g2",    "n3"),
    "M3":   ("n3",    "g2",    "n5"),
    "M4":   ("g4",    "g4",    "n5"),
    "M5":   ("n5",    "g4",    "n7"),
    "M6":   ("g6",    "g6",    "n7"),
    "M7":   ("n7",    "g6",    "vss"),
    "M11":  ("p11",   "vp",    "vdd"),
    "M12":  ("p12",   "vp",    "vdd"),
    "M13":  ("p13",   "vp",    "vdd"),
    "M14":  ("p14",   "vp",    "vdd"),
    "M15":  ("p15",   "vp",    "vdd"),
    "M16":  ("p16",   "vp",    "vdd"),
    "MC11": ("vp",    "vc",    "p11"),
    "MC12": ("a",     "vc",    "p12"),
    "MC13": ("vref",  "vc",    "p13"),
    "MC14": ("g2",    "vc",    "p14"),
    "MC15": ("g4",    "vc",    "p15"),
    "MC16": ("g6",    "vc",    "p16"),
    "MCB":  ("vc",    "vc",    "vdd"),
    "MS1":  ("sense", "vp",    "vdd"),
    "MS2":  ("sense", "vss",   "vss"),
    "MS3":  ("a",     "sense", "vdd"),
    "MS4":  ("vss",   "sense", "vss"),
}

# M1 as a 5 V nfet over vss
NFET_TOP = ("vref", "vref", "n3")


# longer side of a folded array's outline at most this many times its shorter
MOST_ASPECT = 3.0

OUTLINE = re.compile(r", outline (\d+\.\d+) x (\d+\.\d+) um$")


class PlacementError(Exception):
    pass


def binary():
    path = Path(os.environ.get("SPOTMATCH") or ROOT / "target" / "release" / "spotmatch")
    if not path.is_file() or not os.access(path, os.X_OK):
        raise PlacementError(f"{path}: no spotmatch to place with (make builds it)")
    return path


# -- Spec of one group -----------------------------------------------------------------------------

def terminals(device, name):
    if name == "M1" and not device.startswith("pfet"):
        return NFET_TOP
    return NETS[name]


def bulk(group):
    if group.device.startswith("pfet"):
        return "vref" if "M1" in group.counts else "vdd"
    return "vss"


def spec_text(name, group):
    devices = list(group.counts)
    counts = ":".join(str(int(group.counts[device])) for device in devices)
    guard = "ntap" if group.device.startswith("pfet") else "ptap"
    lines = [
        f'name    = "{name}"',
        f'device  = "{group.device}"',
        f"unit    = {{ w = {float(group.w)!r}, l = {float(group.l)!r} }}",
        "devices = [" + ", ".join(f'"{device}"' for device in devices) + "]",
        f'counts  = "{counts}"',
        f"stack   = {group.stack}",
        *([f"fold    = {group.fold}"] if group.fold > 1 else []),
        'dummy   = "ring"',
        f'guard   = "{guard}"',
        f'bulk    = "{bulk(group)}"',
        "[nets]",
    ]
    for device in devices:
        drain, gate, source = terminals(group.device, device)
        lines.append(f'{device} = {{ d = "{drain}", g = "{gate}", s = "{source}" }}')
    return "\n".join(lines) + "\n"


# -- Placing ---------------------------------------------------------------------------------------

class Placer:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.found = {}

    # True if spotmatch places the group, False if it refuses a centroid
    def places(self, name, group):
        text = spec_text(name, group)
        if text in self.found:
            return self.found[text]
        self.folder.mkdir(parents=True, exist_ok=True)
        path = self.folder / f"{name}_{len(self.found)}.toml"
        path.write_text(text)
        run = subprocess.run([str(binary()), "place", str(path)], capture_output=True, text=True)
        if run.returncode == 0 and run.stdout.startswith(f"{name}: "):
            result = True
        elif run.returncode == 1 and "no placement holds" in run.stderr:
            result = False
        else:
            raise PlacementError(f"{path}: spotmatch place exited with {run.returncode}: {run.stderr.strip()}")
        self.found[text] = result
        return result

    # (fold, width, height) of each fold that divides the stack and draws, outlines in um
    def outlines(self, name, group):
        found = []
        for fold in (f for f in range(1, group.stack + 1) if group.stack % f == 0):
            text = spec_text(name, replace(group, fold=fold))
            self.folder.mkdir(parents=True, exist_ok=True)
            path = self.folder / f"{name}_fold{fold}.toml"
            path.write_text(text)
            run = subprocess.run([str(binary()), "place", str(path)], capture_output=True, text=True)
            if run.returncode == 1 and "each strip's gates span" in run.stderr:
                continue
            first = run.stdout.splitlines()[0] if run.stdout else ""
            match = OUTLINE.search(first)
            if run.returncode != 0 or not first.startswith(f"{name}: ") or not match:
                raise PlacementError(f"{path}: spotmatch place exited with {run.returncode}: "
                                     f"{run.stderr.strip() or first!r}")
            found.append((fold, float(match[1]), float(match[2])))
        if not found:
            raise PlacementError(f"{name}: no fold of its stack of {group.stack} draws")
        return found


# Least outline area among the folds within MOST_ASPECT, fewer strips on a tie; where none is, the squarest
def choose_fold(outlines):
    if not outlines:
        raise PlacementError("no outline to choose a fold from")

    def aspect(item):
        _, width, height = item
        return max(width, height) / min(width, height)

    within = [item for item in outlines if aspect(item) <= MOST_ASPECT]
    if within:
        return min(within, key=lambda item: (item[1] * item[2], item[0]))
    return min(outlines, key=lambda item: (aspect(item), item[0]))
