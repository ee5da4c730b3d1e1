# --------------------------------------------------------------------------------------------------
# capacitance.py: per-net capacitance of the extracted arrays
# --------------------------------------------------------------------------------------------------

import hashlib
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT      = Path(__file__).resolve().parents[1]
STORED    = ROOT / "analysis" / "capacitance.toml"
SUPPLIES  = ("vdd", "vss")
SUBSTRATE = ("untied_substrate", "0")
INNER     = "inner"
RULE      = "# " + "-" * 98

# the placement report's pin table
PIN_HEADER = "| pin | y (um) | x from (um) | x to (um) |"
PIN_RULE   = "|---|---:|---:|---:|"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ExtractionError(Exception):
    pass


# -- Extracted netlist -----------------------------------------------------------------------------

@dataclass
class Extracted:
    cell: str
    ports: list
    capacitors: list = field(default_factory=list)
    devices: int = 0


def read(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ExtractionError(f"{path}: {error.strerror or error}") from error
    found = None
    ended = False
    for number, line in enumerate(lines, 1):
        words = line.split()
        where = f"{path}:{number}"
        if not words or words[0].startswith("*"):
            continue
        if ended:
            raise ExtractionError(f"{where}: a line after .ends")
        head = words[0].lower()
        if head == ".subckt":
            if found is not None or len(words) < 3:
                raise ExtractionError(f"{where}: a second or empty .subckt")
            found = Extracted(words[1], words[2:])
        elif found is None:
            raise ExtractionError(f"{where}: '{words[0]}' before .subckt")
        elif head == ".ends":
            ended = True
        elif head.startswith("x"):
            found.devices += 1
        elif head.startswith("c") and len(words) == 4 and re.fullmatch(NUMBER, words[3]):
            found.capacitors.append((words[1], words[2], float(words[3])))
        elif head.startswith("r") and len(words) == 4 and set(words[1:3]) == set(SUBSTRATE):
            continue
        else:
            raise ExtractionError(f"{where}: unparsed line '{line.strip()}'")
    if found is None:
        raise ExtractionError(f"{path}: no .subckt")
    if not ended:
        raise ExtractionError(f"{path}: no .ends")
    if not found.devices:
        raise ExtractionError(f"{path}: no device")
    return found


# -- Nets of one array -----------------------------------------------------------------------------

# fF a net: to the supplies and substrate, to the n-well it lies in, and to each other net
def nets(extracted, well_net=None):
    table = {}
    for port in extracted.ports:
        if port not in SUPPLIES:
            table[port] = {"ground": 0.0, "well": 0.0, "coupling": {}}
    for a, b, farads in extracted.capacitors:
        femto = farads * 1e15
        for net, other in ((a, b), (b, a)):
            if net not in table or net == other:
                continue
            row = table[net]
            if other in SUPPLIES or other in SUBSTRATE:
                key = "well" if net == well_net and other in SUBSTRATE else "ground"
                row[key] += femto
            else:
                other = other if other in extracted.ports else INNER
                row["coupling"][other] = row["coupling"].get(other, 0.0) + femto
    return table


def spec_hash(text):
    return hashlib.sha256(text.encode()).hexdigest()[:16]


# -- Stored table ----------------------------------------------------------------------------------

def figure(value):
    return f"{value:.3f}"


def report_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ExtractionError(f"{path}: {error.strerror or error}") from error


# outline and area of one array from its placement report
def outline(path):
    text = report_text(path)
    size = re.search(rf"^\| outline \| ({NUMBER}) um x ({NUMBER}) um \|$", text, re.M)
    area = re.search(rf"^\| area \| ({NUMBER}) um² \|$", text, re.M)
    if not size or not area:
        raise ExtractionError(f"{path}: no outline or area row")
    return float(size.group(1)), float(size.group(2)), float(area.group(1))


# y of each pin's stub above the outline's lower edge, from the report's pin table
def pins(path):
    _, heading, section = report_text(path).partition("\n## 4. Pins\n")
    if not heading:
        raise ExtractionError(f"{path}: no pin section")
    rows = [line for line in section.split("\n## ")[0].splitlines() if line.startswith("|")]
    if rows[:2] != [PIN_HEADER, PIN_RULE]:
        raise ExtractionError(f"{path}: the pin section has no pin table")
    stubs = {}
    for line in rows[2:]:
        match = re.fullmatch(rf"\| (\w+) \| ({NUMBER}) \| ({NUMBER}) \| ({NUMBER}) \|", line)
        if not match:
            raise ExtractionError(f"{path}: pin row not read: {line}")
        stubs[match.group(1)] = float(match.group(2))
    if not stubs:
        raise ExtractionError(f"{path}: the pin table has no rows")
    return stubs


def write(folder, specs_folder, reports_folder, target):
    folder, specs_folder = Path(folder), Path(specs_folder)
    lines = [RULE, "# capacitance.toml: extracted per-net capacitance of the vref arrays", RULE,
             "# Generated by `make capacitance` (python -m analysis.capacitance) from signoff's extraction of",
             "# build/arrays, and each array's outline and pin stubs (y in um) from its report; edit the arrays, not",
             "# this file. Capacitance in fF.", ""]
    specs = sorted(specs_folder.glob("vref_*.toml"))
    if not specs:
        raise ExtractionError(f"{specs_folder}: no vref_*.toml specs")
    for spec_path in specs:
        text = spec_path.read_text()
        spec = tomllib.loads(text)
        name = spec["name"]
        well_net = spec["bulk"] if spec["device"].startswith("pfet") else None
        extracted = read(folder / f"{name}.spice")
        if extracted.cell != name:
            raise ExtractionError(f"{folder / (name + '.spice')}: holds {extracted.cell}, not {name}")
        report = Path(reports_folder) / f"{name}.report.md"
        width, height, area = outline(report)
        stubs = ", ".join(f"{net} = {y:.3f}" for net, y in sorted(pins(report).items()))
        lines += [f"[{name}]", f'spec     = "{spec_hash(text)}"', f"outline  = [{width:.3f}, {height:.3f}]",
                  f"area_um2 = {area:.1f}", f"pins     = {{ {stubs} }}", ""]
        for net, row in sorted(nets(extracted, well_net).items()):
            coupling = ", ".join(f"{other} = {figure(value)}" for other, value in sorted(row["coupling"].items()))
            lines += [f"[{name}.{net}]",
                      f"ground   = {figure(row['ground'])}",
                      f"well     = {figure(row['well'])}",
                      f"coupling = {{ {coupling} }}", ""]
    Path(target).write_text("\n".join(lines))
    return target


def load(path=STORED):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ExtractionError(f"{path}: {error}") from error


# -- Settling nodes --------------------------------------------------------------------------------

# F on `node` summed over every array that has it as a port; the largest neighbour named
def node(stored, name):
    total = {"wiring": 0.0, "well": 0.0, "coupling": 0.0, "neighbours": {}, "arrays": []}
    for array, nets_of in stored.items():
        row = nets_of.get(name)
        if not isinstance(row, dict):
            continue
        total["arrays"].append(array)
        total["wiring"] += row["ground"] * 1e-15
        total["well"] += row["well"] * 1e-15
        for other, value in row["coupling"].items():
            total["coupling"] += value * 1e-15
            total["neighbours"][other] = total["neighbours"].get(other, 0.0) + value * 1e-15
    if not total["arrays"]:
        raise ExtractionError(f"node {name} is in no extracted array")
    return total


def stale(stored, spec_texts):
    found = {array: table.get("spec") for array, table in stored.items()}
    wanted = {array: spec_hash(text) for array, text in spec_texts.items()}
    return sorted(array for array in set(found) | set(wanted) if found.get(array) != wanted.get(array))


if __name__ == "__main__":
    print(f"capacitance: wrote {write(*sys.argv[1:5])}")
