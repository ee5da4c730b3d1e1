# --------------------------------------------------------------------------------------------------
# own_array.py: unit-current bench and sign-off configuration of an array
# --------------------------------------------------------------------------------------------------

import json
import math
import re
import sys
import tomllib
from pathlib import Path

# -- Constants -------------------------------------------------------------------------------------

BIAS_V        = 1.5                        # V, |VGS| = |VDS| of every unit under test
ROW_MAX_PCT   = 0.5                        # %, the bar of the mirrors' ratio_err row
SPICE_OPTIONS = "gmin=1e-15 abstol=1e-16"  # as the arrays' sign-off
DECK_NAME     = "unit_match.sp"
CONFIG_NAME   = "signoff.toml"
RULE          = "-" * 98

# Polarity of each device the compiler draws
POLARITY = {
    "nfet_g5v0d10v5": "n",
    "nfet_05v0_nvt":  "n",
    "pfet_g5v0d10v5": "p",
}

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")


class Refused(Exception):
    def __init__(self, file, reason):
        super().__init__(f"{file}: {reason}")


# -- Spec ------------------------------------------------------------------------------------------

def need(table, key, kind, file, where=""):
    if key not in table:
        raise Refused(file, f"missing key '{key}'{where}")
    value = table[key]
    # A TOML boolean is a Python int, and no key takes one
    if isinstance(value, bool) or not isinstance(value, kind):
        raise Refused(file, f"'{key}'{where} is not {kind_name(kind)}")
    return value


def kind_name(kind):
    names = {str: "a string", int: "an integer", dict: "a table", list: "an array", (int, float): "a number"}
    return names[kind]


def identifier(value, what, file):
    if not isinstance(value, str) or not IDENTIFIER.match(value):
        raise Refused(file, f"{what} {value!r} is not [A-Za-z_][A-Za-z0-9_]*")
    return value


def read_spec(path):
    file = str(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise Refused(file, "no such file")
    except (OSError, UnicodeDecodeError) as error:
        raise Refused(file, f"cannot read: {error}")
    try:
        root = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise Refused(file, f"not TOML: {error}")

    # Cell and device
    name = identifier(need(root, "name", str, file), "cell name", file)
    device = need(root, "device", str, file)
    if device not in POLARITY:
        raise Refused(file, f"unknown device '{device}'; one of {', '.join(POLARITY)}")

    # Unit size
    unit = need(root, "unit", dict, file)
    w = need(unit, "w", (int, float), file, " in unit")
    l = need(unit, "l", (int, float), file, " in unit")
    if not all(math.isfinite(size) and size > 0 for size in (w, l)):
        raise Refused(file, f"unit w = {w} and l = {l} are not both positive numbers")

    # Devices and their units
    devices = need(root, "devices", list, file)
    if not devices:
        raise Refused(file, "devices is empty")
    for device_name in devices:
        identifier(device_name, "device name", file)
    if len({device_name.lower() for device_name in devices}) != len(devices):
        raise Refused(file, "devices names one device twice")
    fields = need(root, "counts", str, file).split(":")
    positive = all(re.fullmatch(r"[0-9]+", field) and int(field) > 0 for field in fields)
    if len(fields) != len(devices) or not positive:
        raise Refused(file, f"counts '{root['counts']}' is not one positive integer a device")
    counts = dict(zip(devices, map(int, fields)))
    stack = need(root, "stack", int, file)
    if stack < 1:
        raise Refused(file, f"stack = {stack}; at least 1")

    # Ring nets
    bulk = identifier(need(root, "bulk", str, file), "bulk net", file)
    outer = root.get("outer")
    if outer is not None:
        identifier(outer, "outer net", file)

    # Terminal nets
    table = need(root, "nets", dict, file)
    nets = {}
    for device_name in devices:
        entry = need(table, device_name, dict, file, " in [nets]")
        where = f" in [nets] {device_name}"
        nets[device_name] = {
            terminal: identifier(need(entry, terminal, str, file, where), f"{device_name}.{terminal}", file)
            for terminal in ("d", "g", "s")
        }
    extra = sorted(table.keys() - set(devices))
    if extra:
        raise Refused(file, f"[nets] entry '{extra[0]}' is not a declared device")

    # SPICE reads names alike but for case as one
    spec = {
        "name": name, "device": device, "w": w, "l": l, "devices": devices, "counts": counts,
        "stack": stack, "bulk": bulk, "outer": outer, "nets": nets,
    }
    by_case = {}
    for net in sorted(spec_ports(spec)):
        if net.lower() in by_case:
            raise Refused(file, f"nets {by_case[net.lower()]} and {net} differ only in case")
        by_case[net.lower()] = net
    return spec


def spec_ports(spec):
    ports = {spec["bulk"]} | {net for terminals in spec["nets"].values() for net in terminals.values()}
    if spec["outer"] is not None:
        ports.add(spec["outer"])
    return ports


# -- Netlist ---------------------------------------------------------------------------------------

# Port order of NAME's .subckt line, continuation lines joined
def read_ports(path, spec):
    file = str(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise Refused(file, "no such file")
    except (OSError, UnicodeDecodeError) as error:
        raise Refused(file, f"cannot read: {error}")

    cards = []
    for line in lines:
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    subckts = [card.split() for card in cards if card.split()[:1] and card.split()[0].lower() == ".subckt"]

    name = spec["name"]
    found = [words for words in subckts if len(words) > 1 and words[1] == name]
    if not subckts:
        raise Refused(file, "no .subckt line")
    if not found:
        others = ", ".join(words[1] if len(words) > 1 else "(none)" for words in subckts)
        raise Refused(file, f"the .subckt line names {others}, not the spec's cell {name}")
    if len(found) > 1:
        raise Refused(file, f"{len(found)} .subckt lines name {name}")

    ports = found[0][2:]
    expected = spec_ports(spec)
    if len(set(ports)) != len(ports) or set(ports) != expected:
        raise Refused(
            file,
            f".subckt {name} has ports '{' '.join(ports)}'; the spec's nets are '{' '.join(sorted(expected))}'",
        )
    return ports


# -- Bias ------------------------------------------------------------------------------------------

# Each port under k's bias: "on" 1.5 V from the sources, "outer" at {vdd}, else "rest"
def levels(spec, k):
    terminals = spec["nets"][k]
    level = {port: "rest" for port in spec_ports(spec)}
    level[terminals["g"]] = "on"
    level[terminals["d"]] = "on"
    if spec["outer"] is not None:
        level[spec["outer"]] = "outer"
    return level


# Devices measured together at k's drain; refuses a bias that cannot isolate them
def group(spec, k, file):
    terminals = spec["nets"][k]
    drain, gate, source = terminals["d"], terminals["g"], terminals["s"]
    bulk, outer = spec["bulk"], spec["outer"]

    # k's own terminals
    for terminal, net in (("drain", drain), ("gate", gate)):
        if net == bulk:
            raise Refused(file, f"{k}'s {terminal} {net} is the bulk net, which stays at the sources' level")
        if net == outer:
            raise Refused(file, f"{k}'s {terminal} {net} is the outer net, which the bench holds at {{vdd}}")
    if source == outer:
        raise Refused(file, f"{k}'s source {source} is the outer net, which the bench holds at {{vdd}}")
    if drain == source:
        raise Refused(file, f"{k}'s drain and source are both {drain}, so it has no VDS")
    if gate == source:
        raise Refused(file, f"{k}'s gate and source are both {gate}, so it has no VGS")

    # Other devices at k's drain
    level = levels(spec, k)
    members = [k]
    for j in spec["devices"]:
        other = spec["nets"][j]
        if j == k:
            continue
        if other["s"] == drain:
            raise Refused(
                file, f"{j}'s source is {k}'s drain {drain}, so {j}'s current reaches {drain} under {k}'s bias"
            )
        if other["d"] != drain:
            continue
        seen = (level[other["g"]], level[other["d"]], level[other["s"]])
        if seen == ("on", "on", "rest"):
            members.append(j)
        elif len(set(seen)) > 1:
            raise Refused(
                file,
                f"{j} shares {k}'s drain {drain} with gate {other['g']} and source {other['s']}, "
                f"so it sees another bias than {k}'s",
            )
    return members


# Groups in spec order, each set of devices once. Every device's bias is tried, so that the groups do not
# hang on the spec's order: a device whose own bias is refused is still measured in a group that counts it.
def groups(spec, file):
    found, refusals = [], {}
    for k in spec["devices"]:
        try:
            members = group(spec, k, file)
        except Refused as refusal:
            refusals[k] = refusal
            continue
        if set(members) not in [set(other) for other in found]:
            found.append(members)

    measured = {j for members in found for j in members}
    for k in spec["devices"]:
        if k not in measured:
            raise refusals[k]
    return found


# -- Deck ------------------------------------------------------------------------------------------

def ruled(title):
    rule = "*" + "-" * 99
    return [rule, f"* {title}", rule]


def columns(rows):
    widths = [max(len(row[i]) for row in rows) for i in range(len(rows[0]) - 1)]
    return [" ".join(cell.ljust(width) for cell, width in zip(row, widths)) + " " + row[-1] for row in rows]


def volts(value):
    return f"{value:g}"


# Shortest decimal that reads back, as spotmatch writes w and l: 2.5, 20, 0.42
def size(value):
    return str(int(value)) if float(value).is_integer() else repr(float(value))


# Source of each port under k's bias: reference node and offset from it
def port_sources(spec, k):
    sign = 1 if POLARITY[spec["device"]] == "n" else -1
    sources = {}
    for port, level in levels(spec, k).items():
        if level == "outer":
            sources[port] = ("supply", 0.0)
        elif sign > 0:
            sources[port] = ("0", BIAS_V if level == "on" else 0.0)
        else:
            sources[port] = ("supply", -BIAS_V if level == "on" else 0.0)
    return sources


def write_deck(spec, spec_file, ports, measured):
    model = f"sky130_fd_pr__{spec['device']} w={size(spec['w'])} l={size(spec['l'])} mult=1 m=1"
    sign = 1 if POLARITY[spec["device"]] == "n" else -1
    first = port_sources(spec, measured[0][0])

    lines = [
        f"* {DECK_NAME}: current per unit of {spec['name']} against one kit unit",
        "*" + "-" * 99,
        f"* Written by benches/own_array.py from {spec_file}; do not edit.",
        "",
    ]

    # Cell
    lines += ruled("Device under test")
    lines.append(f"Xdut {' '.join('port_' + port for port in ports)} {spec['name']}")
    lines.append("")

    # Supply and ports
    lines += ruled("Supply and ports")
    held = "every other port at 0 V" if sign > 0 else "every other port at {vdd}"
    lines.append(f"* Each op holds one device's gate and drain {volts(BIAS_V)} V from its source, {held}.")
    rows = [["Vsupply", "supply", "0", "{vdd}"]]
    rows += [[f"Vport_{port}", f"port_{port}", first[port][0], volts(first[port][1])] for port in ports]
    lines += columns(rows)
    lines.append("")

    # Reference unit
    lines += ruled("Reference unit")
    stack = spec["stack"]
    gates = "one gate" if stack == 1 else f"{stack} gates in series"
    lines.append(f"* One unit of the kit's model, {gates}, at the bias of the device under test.")
    rows = []
    for index in range(stack):
        top = "reference_d" if index == 0 else f"reference_{index}"
        bottom = "reference_s" if index == stack - 1 else f"reference_{index + 1}"
        rows.append([f"Xreference_{index}", top, "reference_g", bottom, "reference_b", model])
    lines += columns(rows)
    reference = "0" if sign > 0 else "supply"
    rows = [
        ["Vreference_d", "reference_d", reference, volts(sign * BIAS_V)],
        ["Vreference_g", "reference_g", reference, volts(sign * BIAS_V)],
        ["Vreference_s", "reference_s", reference, "0"],
        ["Vreference_b", "reference_b", reference, "0"],
    ]
    lines += columns(rows)
    lines.append("")

    # Control
    lines += ruled("Control")
    lines += [".control", "set num_threads=1", ""]
    previous = first
    for members in measured:
        k = members[0]
        drain = spec["nets"][k]["d"]
        units = sum(spec["counts"][j] for j in members)
        label = " and ".join(members)
        lines.append(f"* {label}: drain {drain}, {units} unit{'s' if units > 1 else ''}")
        sources = port_sources(spec, k)
        for port in ports:
            if sources[port] != previous[port]:
                lines.append(f"alter Vport_{port} dc = {volts(sources[port][1])}")
        previous = sources
        lines += [
            "op",
            f"let unit_error_pct_{k} = abs(i(Vport_{drain}) / ({units} * i(Vreference_d)) - 1) * 100",
            f"print unit_error_pct_{k}",
            f'set error_{k} = "$&unit_error_pct_{k}"',
            "",
        ]

    # Worst device
    lines += [
        "* Worst device",
        "* A failed op leaves its error unset. Each step below takes a new name, so the chain stops there",
        "* and unit_match_pct is never printed.",
    ]
    for index, members in enumerate(measured, 1):
        error = f"$error_{members[0]}"
        if index == 1:
            lines.append(f"let worst_1 = {error}")
        else:
            last = f"worst_{index - 1}"
            lines.append(f"let worst_{index} = ({last} + {error} + abs({last} - {error})) / 2")
    lines += [f"let unit_match_pct = worst_{len(measured)}", "print unit_match_pct", ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


# -- Configuration ---------------------------------------------------------------------------------

def toml_string(text):
    return json.dumps(text)


def section(title):
    return f"# -- {title} " + "-" * (100 - len(title) - 6)


def write_config(spec, spec_file, folder, ports):
    name = spec["name"]
    corners = []
    for corner in ("tt", "ss", "ff"):
        corners += ["[[corner]]", f'name = "{corner}"', f'process = "{corner}"', "vdd = 3.3", "temp = 27", ""]
    about = (
        f"current per unit of each device of {name} against one unit of the kit's model beside the cell, "
        f"every unit at |VGS| = |VDS| = {BIAS_V:g} V: largest |I_k / (n_k I_unit) - 1| over the devices, "
        f"n_k the units at k's drain. At most {ROW_MAX_PCT:g} %, the bar of the mirrors' ratio_err row."
    )
    lines = [
        "# " + RULE,
        f"# {CONFIG_NAME}: sign-off of array {name} and its unit-current bench",
        "# " + RULE,
        f"# Written by benches/own_array.py from {spec_file}; do not edit.",
        'kind = "analog"',
        'kit = "sky130"',
        f"name = {toml_string('array-' + name)}",
        "",
        section("Corners"),
        "",
        *corners,
        section("Simulator"),
        "",
        "[spice]",
        "# A pfet unit of 64 gates of W 0.42 um and L 20.2 um carries 1.6 nA at 1.5 V, and ngspice's defaults",
        "# (gmin 1e-12 S, abstol 1 pA) are not small beside it.",
        f"options = {toml_string(SPICE_OPTIONS)}",
        "",
        section("Cell"),
        "",
        "[[cell]]",
        f"name = {toml_string(name)}",
        f"layout = {toml_string(f'{folder}/{name}.gds')}",
        f"schematic = {toml_string(f'{folder}/{name}.spice')}",
        f"lef = {toml_string(f'{folder}/{name}.lef')}",
        f"ports = {toml_string(' '.join(ports))}",
        "",
        section("Bench"),
        "",
        "[[bench]]",
        'name = "unit_match"',
        f"deck = {toml_string(f'{folder}/{DECK_NAME}')}",
        "",
        section("Specification row"),
        "",
        "[[spec]]",
        'name = "unit_match"',
        'figure = "unit_match.unit_match_pct"',
        f"max = {ROW_MAX_PCT:g}",
        'unit = "%"',
        f"about = {toml_string(about)}",
        f"cell = {toml_string(name)}",
        "at = {temp = [-20, 27, 80]}",
    ]
    return "\n".join(lines) + "\n"


# -- Main ------------------------------------------------------------------------------------------

def main(arguments):
    if len(arguments) != 2:
        print("usage: own_array.py SPEC FOLDER", file=sys.stderr)
        return 1
    spec_path, folder_path = Path(arguments[0]), Path(arguments[1])
    try:
        spec = read_spec(spec_path)
        if not folder_path.exists():
            raise Refused(str(folder_path), "no such folder")
        if not folder_path.is_dir():
            raise Refused(str(folder_path), "not a folder")
        netlist = folder_path / f"{spec['name']}.spice"
        ports = read_ports(netlist, spec)
        measured = groups(spec, str(spec_path))
    except Refused as refusal:
        print(f"own_array: {refusal}", file=sys.stderr)
        return 1

    # Both texts before either file, so a refusal writes nothing
    folder = folder_path.as_posix()
    deck = write_deck(spec, spec_path.as_posix(), ports, measured)
    config = write_config(spec, spec_path.as_posix(), folder, ports)
    try:
        (folder_path / DECK_NAME).write_text(deck)
        (folder_path / CONFIG_NAME).write_text(config)
    except OSError as error:
        print(f"own_array: {error.filename}: cannot write: {error.strerror}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
