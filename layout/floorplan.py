# --------------------------------------------------------------------------------------------------
# floorplan.py: the reference's arrays placed about one routing channel
# --------------------------------------------------------------------------------------------------

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from analysis import route

ROOT  = Path(__file__).resolve().parents[1]
MAP   = ROOT / "layout" / "vref_map.toml"
PORTS = ("vdd", "vss", "vref")

GRID_NM = 5

# -- Spacings --------------------------------------------------------------------------------------

WELL_SPACE_NM = 2000   # nwell.8 of Magic's full deck, any two HV n-wells
HVI_SPACE_NM  = 700    # hvi.2a; two abutted p-tap arrays also fail psdm.1

# -- Channel ---------------------------------------------------------------------------------------

TRACK_WIDTH_NM = round(route.TRACK_WIDTH_UM * 1000)
VIA2_NM        = 200       # via2.1a
VIA2_M2_NM     = 40        # via2.4
VIA2_M2_DIR_NM = 85        # via2.5, on the stub's two ends
MET2_SPACE_NM  = 140       # m2.2
MET3_AREA_NM2  = 240_000   # m3.6

# met2 pad under each via2, half its width and height
PAD_X_NM = VIA2_NM // 2 + VIA2_M2_DIR_NM
PAD_Y_NM = VIA2_NM // 2 + VIA2_M2_NM

# the right column climbs in grid steps until no two stubs of unlike nets meet
SHIFT_STEPS = 200


class FloorplanError(Exception):
    pass


# -- Arrays ----------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Array:
    name: str
    width: int           # nm
    height: int
    well: int | None     # n-well's distance to the outline, nm; None without a well
    pins: dict           # net: (stub centre y, stub height) in nm from the outline's lower edge


def nm(text):
    return round(float(text) * 1000)


def text_of(path, name, what):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise FloorplanError(f"array {name}: no {what}: {error}") from error


def read_report(path, name):
    text = text_of(path, name, "placement report")
    outline = re.search(r"^\| outline \| (\d+\.\d+) um x (\d+\.\d+) um \|$", text, re.M)
    well = re.search(r"^\| n-well to outline \| (.+) \|$", text, re.M)
    if not outline or not well:
        raise FloorplanError(f"array {name}: {path} gives no outline or no n-well row")
    if well[1] == "no n-well":
        distance = None
    else:
        found = re.fullmatch(r"(\d+\.\d+) um on every side", well[1])
        if not found:
            raise FloorplanError(f"array {name}: {path}: n-well row '{well[1]}' is not read")
        distance = nm(found[1])
    return (nm(outline[1]), nm(outline[2])), distance


# SIZE and the met2 rectangle of each pin that starts on the outline's left edge
def read_lef(path, name):
    text = text_of(path, name, "LEF")
    size = re.search(r"^\s*SIZE (\d+\.\d+) BY (\d+\.\d+) ;", text, re.M)
    if not size:
        raise FloorplanError(f"array {name}: {path} has no SIZE")
    pins = {}
    for block in re.finditer(r"^\s*PIN (\S+)\s*\n(.*?)^\s*END \1\s*$", text, re.M | re.S):
        net, body = block[1], block[2]
        layers = re.split(r"^\s*LAYER ", body, flags=re.M)[1:]
        stubs = []
        for layer in layers:
            head, _, rest = layer.partition("\n")
            if head.split()[0] != "met2":
                continue
            for rect in re.finditer(r"RECT (\S+) (\S+) (\S+) (\S+) ;", rest):
                x0, y0, x1, y1 = (nm(value) for value in rect.groups())
                if x0 == 0:
                    stubs.append((y0, y1))
        if len(stubs) != 1:
            raise FloorplanError(f"array {name}: pin {net} has {len(stubs)} met2 stubs on the left edge, not one")
        y0, y1 = stubs[0]
        pins[net] = ((y0 + y1) // 2, y1 - y0)
    if not pins:
        raise FloorplanError(f"array {name}: {path} has no pins")
    return (nm(size[1]), nm(size[2])), pins


def read_array(folder, name):
    folder = Path(folder)
    outline, well = read_report(folder / f"{name}.report.md", name)
    size, pins = read_lef(folder / f"{name}.lef", name)
    if size != outline:
        raise FloorplanError(f"array {name}: LEF size {size} nm differs from the report's outline {outline} nm")
    return Array(name, size[0], size[1], well, pins)


# -- Map -------------------------------------------------------------------------------------------

# the floorplan and the arrays that the device rows name
def read_map(path=MAP):
    path = Path(path)
    try:
        plan = route.read_floorplan(path)
    except route.RouteError as error:
        raise FloorplanError(str(error)) from error
    try:
        rows = tomllib.loads(path.read_text()).get("devices")
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise FloorplanError(f"{path}: {error}") from error
    if not isinstance(rows, list) or not all(isinstance(row, dict) and isinstance(row.get("array"), str)
                                             for row in rows):
        raise FloorplanError(f"{path}: devices is not a list of rows with an array")
    mapped = {row["array"] for row in rows}
    placed = set(plan.left + plan.right)
    if mapped - placed:
        name = sorted(mapped - placed)[0]
        raise FloorplanError(f"{path}: array {name} of the device rows has no place in the floorplan")
    if placed - mapped:
        name = sorted(placed - mapped)[0]
        raise FloorplanError(f"{path}: array {name} of the floorplan maps no device")
    return plan


# -- Placement -------------------------------------------------------------------------------------

def up(value):
    return GRID_NM * math.ceil(value / GRID_NM)


# Gap between the outlines of two arrays one above the other
def gap(lower, upper):
    if lower.well is not None and upper.well is not None:
        return up(max(HVI_SPACE_NM, WELL_SPACE_NM - lower.well - upper.well))
    return HVI_SPACE_NM


def stack(arrays):
    y, placed = 0, []
    for index, array in enumerate(arrays):
        if index:
            y += gap(arrays[index - 1], array)
        placed.append(y)
        y += array.height
    return placed, y


@dataclass(frozen=True)
class Placed:
    array: Array
    x: int               # lower left corner of the outline as placed
    y: int
    mirrored: bool


@dataclass(frozen=True)
class Stub:
    net: str
    array: str
    column: str
    y: int               # centre
    height: int
    x0: int
    x1: int
    track: int           # track's centre x


@dataclass(frozen=True)
class Plan:
    placed: tuple
    tracks: dict         # net: (centre x, y0, y1)
    stubs: tuple
    channel: tuple       # x0, x1
    size: tuple          # block width and height
    shift: int           # the right column's climb


def meets(left, right):
    if left.net == right.net:
        return False
    apart_x = (right.track - PAD_X_NM) - (left.track + PAD_X_NM)
    apart_y = abs(left.y - right.y) - max(PAD_Y_NM, left.height // 2) - max(PAD_Y_NM, right.height // 2)
    return apart_x < MET2_SPACE_NM and apart_y < MET2_SPACE_NM


def place(plan, arrays):
    for name in plan.left + plan.right:
        if name not in arrays:
            raise FloorplanError(f"array {name} of the floorplan was not read")
    left = [arrays[name] for name in plan.left]
    right = [arrays[name] for name in plan.right]
    centres, width = route.track_centres(plan)
    channel_width = up(round(width * 1000))
    left_width = max((array.width for array in left), default=0)
    x0 = left_width
    x1 = x0 + channel_width
    tracks_x = {net: x0 + round(centre * 1000) for net, centre in centres.items()}

    # nets of the pins against the tracks
    joined = {}
    for array in left + right:
        for net in array.pins:
            joined.setdefault(net, []).append(array.name)
    unrouted = route.track_errors(joined, plan.tracks)
    if unrouted:
        raise FloorplanError(unrouted[0])
    for port in PORTS:
        if port not in tracks_x:
            raise FloorplanError(f"port {port} has no track to be labelled on")

    left_y, left_height = stack(left)
    right_y, right_height = stack(right)

    def stubs(shift):
        found = []
        for array, y in zip(left, left_y):
            for net, (centre, height) in array.pins.items():
                if net in tracks_x:
                    found.append(Stub(net, array.name, "left", y + centre, height, x0, tracks_x[net] + PAD_X_NM,
                                      tracks_x[net]))
        for array, y in zip(right, right_y):
            for net, (centre, height) in array.pins.items():
                if net in tracks_x:
                    found.append(Stub(net, array.name, "right", y + shift + centre, height,
                                      tracks_x[net] - PAD_X_NM, x1, tracks_x[net]))
        return found

    def clashes(found):
        return [(one, other) for one in found if one.column == "left"
                for other in found if other.column == "right" and meets(one, other)]

    # least climb of the right column that parts every stub
    for step in range(SHIFT_STEPS + 1):
        found = stubs(step * GRID_NM)
        if not clashes(found):
            shift = step * GRID_NM
            break
    else:
        one, other = clashes(stubs(0))[0]
        raise FloorplanError(f"stub {one.net} of {one.array} meets stub {other.net} of {other.array} at every "
                             f"climb of the right column up to {SHIFT_STEPS * GRID_NM} nm")

    # tracks from the lowest via to the highest, at least m3.6's area
    tracks = {}
    least = up(MET3_AREA_NM2 / TRACK_WIDTH_NM)
    for net, x in tracks_x.items():
        levels = [stub.y for stub in found if stub.net == net]
        y0 = min(levels) - VIA2_NM // 2 - (TRACK_WIDTH_NM - VIA2_NM) // 2
        y1 = max(levels) + VIA2_NM // 2 + (TRACK_WIDTH_NM - VIA2_NM) // 2
        if y1 - y0 < least:
            y0 = GRID_NM * ((y0 + y1 - least) // (2 * GRID_NM))
            y1 = y0 + least
        tracks[net] = (x, y0, y1)

    placed = tuple([Placed(array, x0 - array.width, y, array.name in plan.mirrored) for array, y in zip(left, left_y)]
                   + [Placed(array, x1, y + shift, array.name in plan.mirrored) for array, y in zip(right, right_y)])
    right_width = max((array.width for array in right), default=0)
    size = (x1 + right_width, max(left_height, right_height + shift))
    return Plan(placed, tracks, tuple(found), (x0, x1), size, shift)


def plan_from(map_path, folder):
    plan = read_map(map_path)
    arrays = {name: read_array(folder, name) for name in plan.left + plan.right}
    return place(plan, arrays)
