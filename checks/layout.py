# --------------------------------------------------------------------------------------------------
# layout.py: centroid, ends, ring and counts on built arrays
# --------------------------------------------------------------------------------------------------

import re
import sys
from fractions import Fraction
from pathlib import Path

import klayout.db as db

# -- Layers ----------------------------------------------------------------------------------------

NWELL      = (64, 20)
DIFF       = (65, 20)
TAP        = (65, 44)
POLY       = (66, 20)
LICON      = (66, 44)
LI1        = (67, 20)
LI1_LABEL  = (67, 5)
MCON       = (67, 44)
MET1       = (68, 20)
MET1_LABEL = (68, 5)
VIA1       = (68, 44)
MET2       = (69, 20)
NSDM       = (93, 44)
PSDM       = (94, 20)

CHECKS = ("centroid", "ends", "ring", "counts")

# The tiler's clearance from the body ring's hole to the units and trunks, in nm. It keeps nsd.1 (0.38 um) and
# hvntm's 0.185 um inside the ring with room, so a ring drawn nearer than this is a ring moved.
RING_CLEARANCE = 600

PIN_LAYERS = {"met1": MET1, "met2": MET2}


class LayoutError(Exception):
    pass


# -- Reading the GDS -------------------------------------------------------------------------------

class Unit:
    def __init__(self, device, box, gates):
        self.device = device
        self.box    = box
        self.gates  = gates


class Array:
    def __init__(self, name, gds):
        self.name   = name
        self.layout = db.Layout()
        try:
            self.layout.read(str(gds))
        except RuntimeError as error:
            raise LayoutError(f"unreadable GDS {gds}: {error}") from None

        tops = self.layout.top_cells()
        if len(tops) != 1 or tops[0].name != name:
            raise LayoutError(f"{gds}: top cell {[c.name for c in tops]}, expected only {name}")
        self.top = tops[0]

        self.units = []
        gates_of = {}
        for instance in self.top.each_inst():
            cell = instance.cell
            prefix = f"{name}__"
            if not cell.name.startswith(prefix) or len(cell.name) == len(prefix):
                raise LayoutError(f"unknown cell {cell.name} in {name}")
            if instance.is_regular_array() or instance.is_complex():
                raise LayoutError(f"instance of {cell.name} is arrayed or not on the grid")
            if cell.name not in gates_of:
                gates_of[cell.name] = self.region_of(cell, POLY) & self.region_of(cell, DIFF)
            if gates_of[cell.name].is_empty():
                raise LayoutError(f"cell {cell.name} draws no gate")
            gates = gates_of[cell.name].transformed(instance.trans)
            self.units.append(Unit(cell.name[len(prefix):], instance.bbox(), gates))
        if not self.units:
            raise LayoutError(f"{name} places no units")
        if all(u.device == "dummy" for u in self.units):
            raise LayoutError(f"{name} places dummies only")

    def layer(self, pair):
        return self.layout.find_layer(*pair)

    def region_of(self, cell, pair):
        index = self.layer(pair)
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).merged()

    def layer_region(self, pair):
        return self.region_of(self.top, pair)

    def labels(self, pair):
        index = self.layer(pair)
        if index is None:
            return []
        found = []
        for shape in self.top.shapes(index).each():
            if shape.is_text():
                found.append((shape.text_string, shape.text_pos))
        return found

    def um(self, value):
        return Fraction(value) * Fraction(str(self.layout.dbu))


# -- Reading the SPICE -----------------------------------------------------------------------------

INSTANCE = re.compile(r"^X(?P<device>\S+?)_(?P<unit>\d+)(?:_(?P<gate>\d+))?$", re.IGNORECASE)
PARAMETER = re.compile(r"^(\w+)=(\S+)$")


class Subcircuit:
    def __init__(self, name, spice):
        try:
            text = Path(spice).read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise LayoutError(f"unreadable SPICE {spice}: {error}") from None

        self.devices = {}
        self.bulks   = set()
        self.models  = set()
        self.ports   = []
        self.nets    = set()
        inside = False
        ended  = False
        for number, line in enumerate(text.splitlines(), 1):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                if inside or ended or len(words) < 2 or words[1] != name:
                    raise LayoutError(f"{spice}:{number}: expected one .subckt {name}")
                inside = True
                self.ports = words[2:]
            elif keyword == ".ends":
                if not inside:
                    raise LayoutError(f"{spice}:{number}: .ends without .subckt")
                inside, ended = False, True
            elif inside and keyword.startswith("x"):
                self.instance(spice, number, words)
            else:
                raise LayoutError(f"{spice}:{number}: unparsed line: {line.strip()}")
        if not ended:
            raise LayoutError(f"{spice}: no complete .subckt {name}")
        if not self.devices:
            raise LayoutError(f"{spice}: .subckt {name} holds no devices")

    def instance(self, spice, number, words):
        match = INSTANCE.match(words[0])
        if not match or len(words) < 6:
            raise LayoutError(f"{spice}:{number}: unparsed instance: {' '.join(words)}")
        nodes, model, factor = words[1:5], None, 1
        for word in words[5:]:
            parameter = PARAMETER.match(word)
            if parameter is None:
                if model is not None:
                    raise LayoutError(f"{spice}:{number}: unparsed word {word}")
                model = word
            elif parameter.group(1).lower() in ("m", "mult"):
                try:
                    factor *= int(parameter.group(2))
                except ValueError:
                    raise LayoutError(f"{spice}:{number}: {word} is no whole count") from None
        if model is None:
            raise LayoutError(f"{spice}:{number}: no model")
        device = match.group("device")
        self.devices[device] = self.devices.get(device, 0) + factor
        self.bulks.add(nodes[3])
        self.nets.update(nodes)
        self.models.add(model)


# -- Reading the LEF -------------------------------------------------------------------------------

# Pins of one macro as {net: [(layer, box in database units)]}; only the PIN blocks are read
def read_pins(lef, name, dbu):
    try:
        text = Path(lef).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LayoutError(f"unreadable LEF {lef}: {error}") from None

    pins, macro, pin, layer = {}, None, None, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.replace(";", " ").split()
        if not words:
            continue
        keyword = words[0].upper()
        if pin is None:
            if keyword == "MACRO" and len(words) == 2:
                macro = words[1]
            elif keyword == "PIN" and len(words) == 2:
                pin, layer = words[1], None
                if pin in pins:
                    raise LayoutError(f"{lef}:{number}: pin {pin} named twice")
                pins[pin] = []
            continue
        if keyword in ("DIRECTION", "USE", "PORT", "SHAPE"):
            continue
        if keyword == "LAYER" and len(words) == 2:
            if words[1] not in PIN_LAYERS:
                raise LayoutError(f"{lef}:{number}: pin {pin} on layer {words[1]}: expected met1 or met2")
            layer = words[1]
        elif keyword == "RECT" and len(words) == 5 and layer is not None:
            try:
                x0, y0, x1, y1 = (round(float(word) / dbu) for word in words[1:])
            except ValueError:
                raise LayoutError(f"{lef}:{number}: unparsed RECT: {line.strip()}") from None
            if x1 <= x0 or y1 <= y0:
                raise LayoutError(f"{lef}:{number}: empty RECT of pin {pin}")
            pins[pin].append((layer, db.Box(x0, y0, x1, y1)))
        elif keyword == "END" and len(words) == 1:
            layer = None
        elif keyword == "END" and words[1:] == [pin]:
            if not pins[pin]:
                raise LayoutError(f"{lef}:{number}: pin {pin} has no RECT")
            pin = None
        else:
            raise LayoutError(f"{lef}:{number}: unparsed line in pin {pin}: {line.strip()}")
    if pin is not None:
        raise LayoutError(f"{lef}: pin {pin} has no END")
    if macro != name:
        raise LayoutError(f"{lef}: macro {macro}, expected {name}")
    if not pins:
        raise LayoutError(f"{lef}: macro {name} names no pins")
    return pins


# -- Slot grid -------------------------------------------------------------------------------------

def pitch(starts, axis):
    steps = {b - a for a, b in zip(starts, starts[1:])}
    if len(steps) != 1:
        raise LayoutError(f"units in {axis} are not on one pitch: steps {sorted(steps)}")
    return steps.pop()


def grid(array):
    xs = sorted({u.box.left for u in array.units})
    ys = sorted({u.box.bottom for u in array.units})
    if len(xs) < 2 or len(ys) < 2:
        raise LayoutError(f"{len(ys)} row(s) x {len(xs)} column(s): no pitch in both axes")
    slots = {}
    for unit in array.units:
        key = (ys.index(unit.box.bottom), xs.index(unit.box.left))
        if key in slots:
            raise LayoutError(f"two units in row {key[0]}, column {key[1]}")
        slots[key] = unit
    return xs, ys, slots


# -- Centroid --------------------------------------------------------------------------------------

def moments(points):
    area, mx, my = Fraction(0), Fraction(0), Fraction(0)
    for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
        cross = Fraction(x0 * y1 - x1 * y0)
        area += cross / 2
        mx   += (x0 + x1) * cross / 6
        my   += (y0 + y1) * cross / 6
    sign = 1 if area >= 0 else -1
    return sign * area, sign * mx, sign * my


def gate_moments(region):
    area, mx, my = Fraction(0), Fraction(0), Fraction(0)
    for polygon in region.each():
        hull = [(p.x, p.y) for p in polygon.each_point_hull()]
        a, x, y = moments(hull)
        area, mx, my = area + a, mx + x, my + y
        for hole in range(polygon.holes()):
            a, x, y = moments([(p.x, p.y) for p in polygon.each_point_hole(hole)])
            area, mx, my = area - a, mx - x, my - y
    return area, mx, my


def centroid_offsets(array):
    every = db.Region()
    for unit in array.units:
        every += unit.gates
    box = every.bbox()
    centre_x = Fraction(box.left + box.right, 2)
    centre_y = Fraction(box.bottom + box.top, 2)

    sums = {}
    for unit in array.units:
        if unit.device == "dummy":
            continue
        a, x, y = gate_moments(unit.gates)
        total = sums.setdefault(unit.device, [Fraction(0)] * 3)
        total[0], total[1], total[2] = total[0] + a, total[1] + x, total[2] + y
    return {device: (mx / area - centre_x, my / area - centre_y) for device, (area, mx, my) in sums.items()}


def check_centroid(array):
    xs, ys, _ = grid(array)
    pitch_x, pitch_y = pitch(xs, "x"), pitch(ys, "y")

    # Worst first, by the larger of its two offsets in pitches
    offsets = []
    for device, (dx, dy) in centroid_offsets(array).items():
        worst = max(abs(dx) / pitch_x, abs(dy) / pitch_y)
        offsets.append((worst, device, dx, dy))
    offsets.sort(key=lambda item: (-item[0], item[1]))

    def said(device, dx, dy):
        return (f"{device} x {float(array.um(dx)):+.3f} um ({float(dx / pitch_x):+.4f} pitch), "
                f"y {float(array.um(dy)):+.3f} um ({float(dy / pitch_y):+.4f} pitch)")

    off = [said(d, dx, dy) for w, d, dx, dy in offsets if w > Fraction(1, 2)]
    if off:
        return False, "off centroid: " + "; ".join(off)
    _, device, dx, dy = offsets[0]
    return True, "worst " + said(device, dx, dy)


# -- Dummy ends ------------------------------------------------------------------------------------

def check_ends(array):
    xs, ys, slots = grid(array)
    rows, columns = len(ys), len(xs)
    empty = [(r, c) for r in range(rows) for c in range(columns) if (r, c) not in slots]
    if empty:
        return False, f"empty slot(s) in the grid at (row, column) {empty}"

    active = []
    for r in range(rows):
        for c in (0, columns - 1):
            if slots[(r, c)].device != "dummy":
                active.append(f"row {r} ends in {slots[(r, c)].device}")
    for c in range(columns):
        for r in (0, rows - 1):
            if slots[(r, c)].device != "dummy":
                active.append(f"column {c} ends in {slots[(r, c)].device}")
    if active:
        return False, "; ".join(sorted(set(active)))
    return True, f"{rows} rows x {columns} columns, every end a dummy"


# -- Guard ring ------------------------------------------------------------------------------------

def reached(array, start):
    tap, licon, li1 = array.layer_region(TAP), array.layer_region(LICON), array.layer_region(LI1)
    mcon, met1 = array.layer_region(MCON), array.layer_region(MET1)
    via1, met2 = array.layer_region(VIA1), array.layer_region(MET2)
    seen = {key: db.Region() for key in ("licon", "li1", "mcon", "met1", "via1", "met2")}
    seen["tap"] = start
    while True:
        grown = {
            "tap":   seen["tap"] + tap.interacting(seen["licon"]),
            "licon": licon.overlapping(seen["tap"] + seen["li1"]),
            "li1":   li1.overlapping(seen["licon"] + seen["mcon"]),
            "mcon":  mcon.overlapping(seen["li1"] + seen["met1"]),
            "met1":  met1.overlapping(seen["mcon"] + seen["via1"]),
            "via1":  via1.overlapping(seen["met1"] + seen["met2"]),
            "met2":  met2.overlapping(seen["via1"]),
        }
        grown = {key: region.merged() for key, region in grown.items()}
        if all(grown[key].count() == seen[key].count() for key in seen):
            return grown
        seen = grown


def ring_kind(array, ring):
    for kind, implant in (("ptap", PSDM), ("ntap", NSDM)):
        if (ring - array.layer_region(implant)).is_empty():
            return kind
    raise LayoutError("a tap ring is not wholly under one implant")


def ring_ties(array, ring, pins):
    net_of = reached(array, ring)
    labels = set()
    for layer, key in ((LI1_LABEL, "li1"), (MET1_LABEL, "met1")):
        for text, position in array.labels(layer):
            spot = db.Region(db.Box(position.x - 1, position.y - 1, position.x + 1, position.y + 1))
            if not spot.interacting(net_of[key]).is_empty():
                labels.add(text)
    tied = {net for net, shapes in pins.items()
            if any(not net_of[layer].interacting(db.Region(box)).is_empty() for layer, box in shapes)}
    return tied, labels


# Gaps from the hole's sides to the units and the trunks inside it, left, bottom, right and top
def hole_gaps(array, hole, pins):
    content = db.Region()
    for unit in array.units:
        content.insert(unit.box)
    for shapes in pins.values():
        for _, box in shapes:
            if (db.Region(box) - hole).is_empty():
                content.insert(box)
    outer, inner = hole.bbox(), content.bbox()
    gaps = (inner.left - outer.left, inner.bottom - outer.bottom, outer.right - inner.right, outer.top - inner.top)
    near = content - hole.sized(-RING_CLEARANCE)
    return gaps, near.is_empty()


def check_ring(array, subcircuit, pins):
    if len(subcircuit.bulks) != 1:
        return False, f"bulk nets {sorted(subcircuit.bulks)}: expected one"
    net = next(iter(subcircuit.bulks))
    if all("nfet" in m for m in subcircuit.models):
        body = "ptap"
    elif all("pfet" in m for m in subcircuit.models):
        body = "ntap"
    else:
        return False, f"models {sorted(subcircuit.models)}: no one ring type"

    # A port that no unit reaches is the outer ring's net
    spare = [port for port in subcircuit.ports if port not in subcircuit.nets]
    if len(spare) > 1:
        return False, f"ports {spare} reach no unit: at most one, the outer ring's net"

    # Closed rings, innermost first, each in the next one's hole
    rings = sorted((p for p in array.layer_region(TAP).each() if p.holes() > 0),
                   key=lambda p: p.area())
    if not rings:
        return False, "no tap region with a hole: no closed ring"
    if len(rings) != 1 + len(spare):
        asked = f"2, as port {spare[0]} reaches no unit" if spare else "1, as every port reaches a unit"
        return False, f"{len(rings)} closed tap rings: expected {asked}"
    holes = []
    for ring in rings:
        if ring.holes() != 1:
            return False, f"a tap ring has {ring.holes()} holes: expected one"
        holes.append(db.Region(db.Polygon([p for p in ring.each_point_hole(0)])))
    outside = [u.device for u in array.units if not (db.Region(u.box) - holes[0]).is_empty()]
    if outside:
        return False, f"{len(outside)} unit(s) not in the ring's hole ({', '.join(sorted(set(outside)))})"
    regions = [db.Region(ring) for ring in rings]
    if len(rings) == 2:
        hull = db.Region(db.Polygon([p for p in rings[0].each_point_hull()]))
        if not (hull - holes[1]).is_empty():
            return False, "the inner ring does not lie in the outer ring's hole"

    # Kinds: the body's ring inside, an n-tap ring in its n-well outside
    kinds = [ring_kind(array, region) for region in regions]
    if kinds[0] != body:
        return False, f"the inner ring is a {kinds[0]} ring: the body takes {body}"
    if len(rings) == 2:
        if kinds != ["ptap", "ntap"]:
            return False, f"rings {kinds[0]} inside {kinds[1]}: a double guard is a ptap ring inside an ntap ring"
    for kind, region in zip(kinds, regions):
        if kind == "ntap" and not (region - array.layer_region(NWELL)).is_empty():
            return False, "an ntap ring lies partly outside the n-well"

    # Hole: the tiler's clearance on every side
    gaps, clear = hole_gaps(array, holes[0], pins)
    for side, gap in zip(("left", "bottom", "right", "top"), gaps):
        if gap < RING_CLEARANCE:
            return False, (f"the ring's hole is {float(array.um(gap)):.3f} um from the units on the {side}: "
                           f"the tiler keeps {float(array.um(RING_CLEARANCE)):.3f} um")
    if not clear:
        return False, f"a part of the ring comes within {float(array.um(RING_CLEARANCE)):.3f} um of the units"

    # Tied: the inner ring by its metal to the bulk net's pin alone, the outer ring to another port's pin alone
    if net not in pins:
        raise LayoutError(f"the LEF names no pin {net}, the ring's net")
    tied, labels = ring_ties(array, regions[0], pins)
    if tied - {net}:
        return False, f"the ring reaches pins {sorted(tied - {net})} of other nets"
    if labels - {net}:
        return False, f"the ring reaches labels {sorted(labels - {net})} of other nets"
    if net not in tied:
        return False, f"the ring reaches no pin {net}: not strapped to its net's trunk"
    detail = f"closed {kinds[0]} ring, one hole holding {len(array.units)} units, tied to pin {net}"
    if len(rings) == 1:
        return True, detail
    tied, labels = ring_ties(array, regions[1], pins)
    if len(tied) != 1:
        return False, f"the outer ring reaches pins {sorted(tied)}: expected one net"
    outer = next(iter(tied))
    if outer == net:
        return False, f"the outer ring is tied to {net}, the inner ring's net"
    if outer != spare[0]:
        return False, f"the outer ring is tied to {outer}, not to {spare[0]}, the port that no unit reaches"
    if labels - {outer}:
        return False, f"the outer ring reaches labels {sorted(labels - {outer})} of other nets"
    return True, f"{detail}; closed ntap ring around it in an n-well, tied to pin {outer}"


# -- Unit counts -----------------------------------------------------------------------------------

def check_counts(array, subcircuit):
    drawn = {}
    for unit in array.units:
        drawn[unit.device] = drawn.get(unit.device, 0) + unit.gates.count()
    if drawn == subcircuit.devices:
        said = ", ".join(f"{d} {n}" for d, n in sorted(drawn.items()))
        return True, f"gates equal subcircuit lines: {said}"
    wrong = []
    for device in sorted(set(drawn) | set(subcircuit.devices)):
        gds, spice = drawn.get(device, 0), subcircuit.devices.get(device, 0)
        if gds != spice:
            wrong.append(f"{device} {gds} in GDS, {spice} in SPICE")
    return False, "; ".join(wrong)


# -- Runner ----------------------------------------------------------------------------------------

def judge(folder, name):
    try:
        array = Array(name, folder / f"{name}.gds")
        subcircuit = Subcircuit(name, folder / f"{name}.spice")
    except LayoutError as error:
        return [(name, check, False, str(error)) for check in CHECKS]

    def pins():
        return read_pins(folder / f"{name}.lef", name, array.layout.dbu)

    results = []
    for check, run in (("centroid", lambda: check_centroid(array)),
                       ("ends",     lambda: check_ends(array)),
                       ("ring",     lambda: check_ring(array, subcircuit, pins())),
                       ("counts",   lambda: check_counts(array, subcircuit))):
        try:
            passed, detail = run()
        except LayoutError as error:
            passed, detail = False, str(error)
        results.append((name, check, passed, detail))
    return results


def main(arguments):
    if len(arguments) != 1:
        print("usage: python -m checks.layout FOLDER", file=sys.stderr)
        return 2
    folder = Path(arguments[0])
    if not folder.is_dir():
        print(f"check-layout: FAIL, no folder {folder}")
        return 1

    names = sorted({p.stem for p in folder.glob("*.gds")} | {p.stem for p in folder.glob("*.spice")}
                   | {p.stem for p in folder.glob("*.lef")})
    if not names:
        print(f"check-layout: FAIL, no arrays in {folder}")
        return 1

    results = []
    for name in names:
        results.extend(judge(folder, name))
    width = max(len(name) for name in names)
    for name, check, passed, detail in results:
        print(f"{name:<{width}}  {check:<8}  {'PASS' if passed else 'FAIL'}  {detail}")

    failed = sum(1 for r in results if not r[2])
    if failed:
        print(f"check-layout: FAIL, {failed} of {len(results)} checks")
        return 1
    print(f"check-layout: PASS, {len(names)} array{'' if len(names) == 1 else 's'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
