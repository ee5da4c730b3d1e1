# --------------------------------------------------------------------------------------------------
# route.py: capacitance the routing channel adds to each node
# --------------------------------------------------------------------------------------------------

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from analysis import capacitance

ROOT    = Path(__file__).resolve().parents[1]
MAP     = ROOT / "layout" / "vref_map.toml"
KEYS    = ("left", "right", "mirrored", "tracks", "wide")
COLUMNS = ("left", "right")

# the supplies and substrate as one net, as the block's table writes them
SUPPLY = "supplies"

# The n-well rule's 2.0 um is the largest spacing any two arrays need, so every length is an upper bound
GAP_UM = 2.0

# -- Channel geometry ------------------------------------------------------------------------------

# met3.1 allows 0.3 um, but a via2 wants 0.065 um of met3 on every side (m3.4)
TRACK_WIDTH_UM = 0.33
TRACK_SPACE_UM = 0.3
WIDE_SPACE_UM  = 2 * TRACK_SPACE_UM + TRACK_WIDTH_UM

# -- Per-length capacitance ------------------------------------------------------------------------

# fF/um, from Magic's extraction of 100 um test wires on SKY130
MET2_PITCH_FF_UM = 0.232
MET3_PITCH_FF_UM = 0.219
MET3_ALONE_FF_UM = 0.086
MET3_SIDE_FF_UM  = (MET3_PITCH_FF_UM - MET3_ALONE_FF_UM) / 2

# Offset of Magic's met3 sidewall rule; only its scaling with space is used, not its value
MET3_SIDEWALL_OFFSET_UM = 0.40


class RouteError(Exception):
    pass


# -- Floorplan -------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Floorplan:
    left: tuple
    right: tuple
    tracks: tuple
    wide: frozenset
    mirrored: frozenset = frozenset()


def read_floorplan(path=MAP):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise RouteError(f"{path}: {error}") from error
    if "floorplan" not in table:
        raise RouteError(f"{path}: no [floorplan] table")
    plan = table["floorplan"]
    if not isinstance(plan, dict):
        raise RouteError(f"{path}: floorplan is not a table")

    # keys
    for key in plan:
        if key not in KEYS:
            raise RouteError(f"{path}: unknown key '{key}' in [floorplan]")
    for key in KEYS:
        if key not in plan:
            raise RouteError(f"{path}: no key '{key}' in [floorplan]")
        names = plan[key]
        if not isinstance(names, list) or not all(isinstance(name, str) and name for name in names):
            raise RouteError(f"{path}: key '{key}' is not a list of names")

    # arrays, tracks and wide nets
    placed = set()
    for array in plan["left"] + plan["right"]:
        if array in placed:
            raise RouteError(f"{path}: array {array} stands twice in the columns")
        placed.add(array)
    tracked = set()
    for net in plan["tracks"]:
        if net in tracked:
            raise RouteError(f"{path}: track {net} is named twice")
        tracked.add(net)
    for net in plan["wide"]:
        if net not in plan["tracks"]:
            raise RouteError(f"{path}: wide net {net} has no track")

    # Pins leave an array on its left edge, so the left column alone is mirrored to face the channel
    for array in plan["mirrored"]:
        if array not in plan["left"]:
            raise RouteError(f"{path}: mirrored array {array} is not in the left column, whose pins face the channel")
    for array in plan["left"]:
        if array not in plan["mirrored"]:
            raise RouteError(f"{path}: array {array} of the left column is not mirrored, so its pins face away")

    return Floorplan(tuple(plan["left"]), tuple(plan["right"]), tuple(plan["tracks"]), frozenset(plan["wide"]),
                     frozenset(plan["mirrored"]))


# -- Estimate --------------------------------------------------------------------------------------

@dataclass(frozen=True)
class NodeLoad:
    channel_um: float
    stub_um: float
    ground_ff: float
    coupling_ff: float
    total_ff: float
    neighbour: str
    neighbours: dict


@dataclass(frozen=True)
class Route:
    channel_width_um: float
    nodes: dict
    # the two columns and the channel, width and height, gaps counted
    block_um: tuple = (0.0, 0.0)


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def checked_array(array, entry):
    if not isinstance(entry, dict) or set(entry) != {"outline", "pins"}:
        raise RouteError(f"array {array}: wants exactly an outline and pins")
    outline, pins = entry["outline"], entry["pins"]
    sizes = outline if isinstance(outline, (tuple, list)) else ()
    if len(sizes) != 2 or not all(number(size) and size > 0 for size in sizes):
        raise RouteError(f"array {array}: outline is not a positive width and height")
    if not isinstance(pins, dict):
        raise RouteError(f"array {array}: pins is not a table of nets")
    for net, y in pins.items():
        if not number(y) or not 0 <= y <= outline[1]:
            raise RouteError(f"array {array}: pin {net} is not a y within the outline")
    return outline[1], pins


# x of each track's centre from the channel's left edge, and the channel's width; a full space keeps the outer
# tracks clear of the outlines
def track_centres(floorplan):
    def space(net):
        return WIDE_SPACE_UM if net in floorplan.wide else TRACK_SPACE_UM

    centres = {}
    edge = 0.0
    previous = None
    for net in floorplan.tracks:
        gap = space(net) if previous is None else max(space(net), space(previous))
        centres[net] = edge + gap + TRACK_WIDTH_UM / 2
        edge = centres[net] + TRACK_WIDTH_UM / 2
        previous = net
    width = edge + (space(previous) if previous is not None else 0.0)
    return centres, width


# A net that joins two arrays needs a track, and a track that joins fewer has no net to carry
def track_errors(joined, tracks):
    errors = [f"net {net} joins {', '.join(names)} but has no track" for net, names in sorted(joined.items())
              if len(names) > 1 and net not in tracks]
    errors += [f"track {net} joins fewer than two arrays" for net in tracks if len(joined.get(net, ())) < 2]
    return errors


def scaling(space):
    return (TRACK_SPACE_UM + MET3_SIDEWALL_OFFSET_UM) / (space + MET3_SIDEWALL_OFFSET_UM)


def estimate(floorplan, arrays, swings):
    for array in arrays:
        if array not in floorplan.left + floorplan.right:
            raise RouteError(f"array {array} stands in no column")
    for node, swing in swings.items():
        if not number(swing) or swing == 0:
            raise RouteError(f"swing of {node} is not a signed non-zero voltage")
    centres, width = track_centres(floorplan)

    # absolute y of every pin
    reached = {}
    widths, heights = [], []
    for column in COLUMNS:
        offset, widest = 0.0, 0.0
        for array in getattr(floorplan, column):
            if array not in arrays:
                raise RouteError(f"array {array} of the floorplan has no outline or pins")
            height, pins = checked_array(array, arrays[array])
            for net, y in pins.items():
                reached.setdefault(net, []).append((array, column, offset + y))
            offset += height + GAP_UM
            widest = max(widest, arrays[array]["outline"][0])
        widths.append(widest)
        heights.append(max(0.0, offset - GAP_UM))

    # nets joining arrays against the tracks
    unrouted = track_errors({net: [array for array, _, _ in pins] for net, pins in reached.items()},
                            floorplan.tracks)
    if unrouted:
        raise RouteError(unrouted[0])

    runs = {}
    for net, centre in centres.items():
        levels = [y for _, _, y in reached[net]]
        stub = sum(centre if column == "left" else width - centre for _, column, _ in reached[net])
        runs[net] = (min(levels), max(levels), stub)

    # Nets without a swing (supplies, cascode sources, sense) are still during start-up and couple once
    nodes = {}
    for index, node in enumerate(floorplan.tracks):
        if node not in swings:
            continue
        bottom, top, stub = runs[node]
        neighbours = {}
        for side in (index - 1, index + 1):
            if not 0 <= side < len(floorplan.tracks):
                continue
            other = floorplan.tracks[side]
            space = abs(centres[other] - centres[node]) - TRACK_WIDTH_UM
            overlap = max(0.0, min(top, runs[other][1]) - max(bottom, runs[other][0]))
            per_length = MET3_SIDE_FF_UM * scaling(space)
            factor = 1.0
            if other in swings and (swings[other] > 0) != (swings[node] > 0):
                factor += abs(swings[other]) / abs(swings[node])
            neighbours[other] = per_length * overlap * factor
        length = top - bottom
        ground = MET3_ALONE_FF_UM * length + MET2_PITCH_FF_UM * stub
        coupling = sum(neighbours.values())
        largest = max(neighbours, key=neighbours.get) if coupling > 0 else None
        nodes[node] = NodeLoad(length, stub, ground, coupling, ground + coupling, largest, neighbours)
    return Route(width, nodes, (widths[0] + width + widths[1], max(heights)))


# -- Extracted route -------------------------------------------------------------------------------

@dataclass(frozen=True)
class RouteFigure:
    still_ff: float
    total_ff: float
    neighbour: str
    neighbours: dict


# fF from a node to each other net, summed over every array that has the node as a port
def arrays_table(stored, node):
    try:
        total = capacitance.node(stored, node)
    except capacitance.ExtractionError as error:
        raise RouteError(str(error)) from error
    table = {other: value * 1e15 for other, value in total["neighbours"].items()}
    table[SUPPLY] = (total["wiring"] + total["well"]) * 1e15
    return table


# What the block's extraction puts on each node beyond its arrays alone. still counts every coupling once,
# as the settling table does; total counts a neighbour that moves the other way with both swings, as the
# estimate does.
def extracted(block_table, stored, swings):
    for node, swing in swings.items():
        if not number(swing) or swing == 0:
            raise RouteError(f"swing of {node} is not a signed non-zero voltage")
    nodes = {}
    for node, swing in swings.items():
        row = block_table.get(node)
        if not isinstance(row, dict) or not isinstance(row.get("to"), dict):
            raise RouteError(f"node {node} is not in the block's table")
        arrays = arrays_table(stored, node)
        added = {other: row["to"].get(other, 0.0) - arrays.get(other, 0.0) for other in set(row["to"]) | set(arrays)}
        neighbours = {}
        for other, value in added.items():
            factor = 1.0
            if other in swings and (swings[other] > 0) != (swing > 0):
                factor += abs(swings[other]) / abs(swing)
            neighbours[other] = value * factor
        coupled = {other: value for other, value in neighbours.items() if other != SUPPLY and value > 0}
        largest = max(sorted(coupled), key=coupled.get) if coupled else None
        nodes[node] = RouteFigure(sum(added.values()), sum(neighbours.values()), largest, neighbours)
    return nodes
