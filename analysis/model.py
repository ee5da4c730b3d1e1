# --------------------------------------------------------------------------------------------------
# model.py: the reference's DC solution on the swept devices
# --------------------------------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from analysis.fit import fit_sweep, thermal_voltage
from analysis.sweep import TEMPERATURES, VDS

TEMPERATURE_GRID = np.arange(-20.0, 80.0 + 1e-9, 2.0)
LOG_CURRENT_LOW  = math.log(1e-16)
LOG_CURRENT_HIGH = math.log(1e-5)
LOG_CURRENT_STEP = 0.025
ITERATIONS       = 44


class ModelError(Exception):
    pass


def lagrange_weights(points, targets):
    points = np.asarray(points, float)
    weights = np.ones((len(targets), len(points)))
    for j, pj in enumerate(points):
        for k, pk in enumerate(points):
            if k != j:
                weights[:, j] *= (targets - pk) / (pj - pk)
    return weights


# -- Device tables ---------------------------------------------------------------------------------

@dataclass
class Table:
    key:     str
    vsb:     np.ndarray
    values:  np.ndarray
    vds:     np.ndarray
    shifts:  np.ndarray


FLOOR = 3e-14


def measured_vgs(rows, currents, name):
    vgs, ids = rows[:, 0], rows[:, 1]
    floor = int(np.argmin(ids))
    keep = (np.arange(len(vgs)) > floor) & (ids > FLOOR)
    vgs, ids = vgs[keep], ids[keep]
    if len(vgs) < 20 or np.any(np.diff(ids) <= 0):
        raise ModelError(f"{name}: the swept current does not rise steadily above {FLOOR:g} A")
    # Extend below the leakage floor along the lowest decade's slope, since the swept curve is cut off there.
    logs = np.log(ids)
    low = logs < logs[0] + math.log(10)
    slope = np.polyfit(logs[low], vgs[low], 1)[0]
    result = np.interp(np.log(currents), logs, vgs)
    below = np.log(currents) < logs[0]
    return np.where(below, vgs[0] + slope * (np.log(currents) - logs[0]), result)


def build_tables(sweep, temps=TEMPERATURE_GRID):
    curves = fit_sweep(sweep)
    grid = np.exp(np.arange(LOG_CURRENT_LOW, LOG_CURRENT_HIGH + 1e-9, LOG_CURRENT_STEP))
    weights = lagrange_weights(TEMPERATURES, temps)
    groups = {}
    for (probe, temp), rows in sweep.curves.items():
        groups.setdefault(probe.key, {}).setdefault((probe.vsb, probe.vds), {})[temp] = rows

    def on_grid(by_temp, function, name):
        missing = [temp for temp in TEMPERATURES if temp not in by_temp]
        if missing:
            raise ModelError(f"{name}: no sweep at {missing} C")
        return weights @ np.array([function(by_temp[temp], temp) for temp in TEMPERATURES])

    tables = {}
    for key, entries in groups.items():
        saturated = sorted(vsb for vsb, vds in entries if vds == VDS)
        if 0.0 not in saturated:
            raise ModelError(f"{key}: no sweep at VSB 0 and VDS {VDS} V")
        values = np.array([on_grid(entries[(vsb, VDS)], lambda rows, temp: measured_vgs(rows, grid, key), key)
                           for vsb in saturated])

        # VGS shift with VDS
        others = sorted(vds for vsb, vds in entries if vsb == 0.0 and vds != VDS)
        reference = entries[(0.0, VDS)]
        shifts = []
        for vds in others:
            def shift(rows, temp, vds=vds):
                factor = -np.expm1(-vds / thermal_voltage(temp))
                return measured_vgs(rows, grid, key) - measured_vgs(reference[temp], grid / factor, key)
            shifts.append(on_grid(entries[(0.0, vds)], shift, key))
        place = sum(1 for vds in others if vds < VDS)
        shifts.insert(place, np.zeros_like(values[0]))
        others.insert(place, VDS)
        tables[key] = Table(key, np.array(saturated), values, np.array(others), np.array(shifts))

    # diode stacks, VSG against current
    stacks = {}
    for (key, temp), rows in sweep.diodes.items():
        stacks.setdefault(key, {})[temp] = rows
    for key, by_temp in stacks.items():
        values = on_grid(by_temp, lambda rows, temp: measured_vgs(rows, grid, key), key)
        tables[key] = Table(key, np.array([0.0]), values[None], np.array([VDS]), np.zeros_like(values)[None])
    return tables, curves


# last axis is temperature
class Kit:
    def __init__(self, corner, tables, temps=TEMPERATURE_GRID):
        self.corner = corner
        self.tables = tables
        self.temps  = temps
        self.vt     = thermal_voltage(temps)
        self.index  = np.arange(len(temps))
        self.diodes = {}

    def table(self, key):
        if key not in self.tables:
            raise ModelError(f"{self.corner}: no sweep of {key}")
        return self.tables[key]

    # values[plane, temperature, log current]
    def lookup(self, values, axis, point, current):
        current = np.asarray(current, float)
        shape = np.broadcast(current, np.asarray(point), self.index).shape
        position = (np.log(np.clip(current, 1e-30, None)) - LOG_CURRENT_LOW) / LOG_CURRENT_STEP
        missing = np.broadcast_to(~np.isfinite(position), shape)
        position = np.clip(np.nan_to_num(position), 0, values.shape[2] - 1.000001)
        column = np.broadcast_to(np.floor(position).astype(int), shape)
        fraction = np.broadcast_to(position - np.floor(position), shape)
        row = np.broadcast_to(self.index, shape)

        def at(plane):
            v = values[plane, row, column]
            return v + (values[plane, row, column + 1] - v) * fraction

        if len(axis) == 1:
            return np.where(missing, np.nan, at(np.zeros(shape, int)))
        point = np.broadcast_to(np.asarray(point, float), shape)
        missing = missing | ~np.isfinite(point)
        point = np.nan_to_num(point)
        plane = np.clip(np.searchsorted(axis, point) - 1, 0, len(axis) - 2)
        share = (point - axis[plane]) / (axis[plane + 1] - axis[plane])
        low = at(plane)
        return np.where(missing, np.nan, low + (at(plane + 1) - low) * share)

    # VSG for a pfet
    def vgs(self, key, current, vsb=0.0, vds=None):
        table = self.table(key)
        current = np.asarray(current, float)
        if vds is None:
            return self.lookup(table.values, table.vsb, vsb, current)
        vds = np.maximum(vds, 1e-6)
        result = self.lookup(table.values, table.vsb, vsb, current / -np.expm1(-vds / self.vt))
        if len(table.vds) > 1:
            # Look the shift up at the device's own current, since it was tabled against that current.
            clamped = np.clip(vds, table.vds[0], table.vds[-1])
            result = result + self.lookup(table.shifts, table.vds, clamped, current)
        return result

    def solve_diode(self, key, current, vsb, offset):
        low = np.full(np.broadcast(current, np.asarray(vsb), self.index).shape, 1e-5)
        high = low * 0 + 3.0
        for _ in range(ITERATIONS):
            middle = (low + high) / 2
            above = self.vgs(key, current, vsb, middle) + offset > middle
            low = np.where(above, middle, low)
            high = np.where(above, high, middle)
        return (low + high) / 2

    def diode_table(self, key):
        if key not in self.diodes:
            table = self.table(key)
            grid = np.exp(np.arange(table.values.shape[2]) * LOG_CURRENT_STEP + LOG_CURRENT_LOW)[:, None]
            planes = [self.solve_diode(key, grid, vsb, 0.0).T for vsb in table.vsb]
            self.diodes[key] = np.array(planes)
        return self.diodes[key]

    def diode(self, key, current, vsb=0.0, offset=0.0):
        if np.isscalar(offset) and offset == 0.0:
            return self.lookup(self.diode_table(key), self.table(key).vsb, vsb, current)
        return self.solve_diode(key, current, vsb, offset)


# -- Design ----------------------------------------------------------------------------------------

@dataclass
class Group:
    device: str
    w:      float
    l:      float
    counts: dict
    stack:  int = 1
    fold:   int = 1

    @property
    def key(self):
        return f"{self.device}:{self.w:g}:{self.l:g}"

    def per_unit(self, name, current):
        return current * self.stack / self.counts[name]

    def gate_area(self, name):
        return self.w * self.l * self.stack * self.counts[name]


@dataclass
class Design:
    loop:    Group
    bias:    Group
    pairs:   Group
    top:     Group
    mirror:  Group


# one unit a cascode; MCB is a diode of bias_stack units in series
@dataclass
class Cascode:
    unit:       tuple
    bias_unit:  tuple
    bias_stack: int
    arrays:     tuple = ()


# -- Solution --------------------------------------------------------------------------------------

@dataclass
class Solution:
    ibias: np.ndarray
    vref:  np.ndarray
    nodes: dict


def bisect(function, low, high, shape):
    low = np.full(shape, float(low))
    high = np.full(shape, float(high))
    ends = function(low), function(high)
    bad = ~((ends[0] > 0) & (ends[1] < 0))
    for _ in range(ITERATIONS):
        middle = (low + high) / 2
        above = function(middle) > 0
        low = np.where(above, middle, low)
        high = np.where(above, high, middle)
    return np.where(bad, np.nan, (low + high) / 2)


# mirrors ideal but for gains
class Solver:
    def __init__(self, kit, design, supply=3.3, offsets=None, gains=None, body=True):
        self.kit     = kit
        self.design  = design
        self.supply  = supply
        self.offsets = offsets or {}
        self.gains   = gains or {}
        self.body    = body

    def gain(self, name):
        return self.gains.get(name, 1.0)

    def vgs(self, group, name, current, vsb=0.0, vds=None):
        return self.kit.vgs(group.key, group.per_unit(name, current), vsb, vds) + self.offsets.get(name, 0.0)

    def diode(self, group, name, current, vsb=0.0):
        return self.kit.diode(group.key, group.per_unit(name, current), vsb, self.offsets.get(name, 0.0))

    # -- Bias loop

    def loop_node(self, current):
        return self.diode(self.design.bias, "M9", current)

    def drain8(self, current, node):
        # Take M8's VDS from the supply, since its drain sits on the diode of the pfet mirror.
        return self.supply - self.diode(self.design.mirror, "M11", current) - node

    def loop_mismatch(self, log_current):
        loop = self.design.loop
        current = np.exp(log_current)
        node = self.loop_node(current)
        vgs10 = self.diode(loop, "M10", self.gain("M10") * current)
        vgs8 = self.vgs(loop, "M8", current, node if self.body else 0.0, self.drain8(current, node))
        return vgs10 - vgs8 - node

    def solve_loop(self, low=1e-15, high=1e-6):
        shape = (len(self.kit.temps),)
        current = np.exp(bisect(self.loop_mismatch, math.log(low), math.log(high), shape))
        node = self.loop_node(current)
        vgs10 = self.diode(self.design.loop, "M10", self.gain("M10") * current)
        return current, {"x": node, "a": vgs10, "d8": node + self.drain8(current, node)}

    # -- Compensating stack

    # VDS of the lower device
    def solve_pair(self, diode, lower, diode_current, lower_current, source):
        pairs = self.design.pairs

        def mismatch(vds):
            gate = self.vgs(pairs, lower, lower_current, source, vds)
            upper = self.diode(pairs, diode, diode_current, source + vds)
            return gate - vds - upper

        shape = np.broadcast(lower_current, source).shape
        return bisect(mismatch, 1e-5, 1.5, shape)

    def solve(self, current=None):
        nodes = {}
        if current is None:
            current, loop_nodes = self.solve_loop()
            nodes.update(loop_nodes)
        i1, i2, i4, i6 = (self.gain(name) * current for name in ("M1", "M2", "M4", "M6"))
        n7 = self.solve_pair("M6", "M7", i6, i1 + i2 + i4 + i6, 0.0)
        n5 = n7 + self.solve_pair("M4", "M5", i4, i1 + i2 + i4, n7)
        n3 = n5 + self.solve_pair("M2", "M3", i2, i1 + i2, n5)
        top = self.design.top
        if top.device.startswith("pfet"):
            # own n-well, no body effect
            vgs1 = self.diode(top, "M1", i1)
        else:
            vgs1 = self.diode(top, "M1", i1, n3)
        vref = n3 + vgs1
        nodes.update({"n7": n7, "n5": n5, "n3": n3, "vgs1": vgs1})
        nodes["g6"] = n7 + self.diode(self.design.pairs, "M6", i6, n7)
        nodes["g4"] = n5 + self.diode(self.design.pairs, "M4", i4, n5)
        nodes["g2"] = n3 + self.diode(self.design.pairs, "M2", i2, n3)
        return Solution(current, vref, nodes)


# box TC in ppm/C
def box_tc(temps, vref):
    span = temps[-1] - temps[0]
    return (np.max(vref, -1) - np.min(vref, -1)) / (np.mean(vref, -1) * span) * 1e6
