# --------------------------------------------------------------------------------------------------
# fit.py: I0, m and VTH of equation (2) from sweeps
# --------------------------------------------------------------------------------------------------

import math
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from analysis.sweep import VDS, parse_name

K_Q          = 8.617333e-5
CURRENT_LOW  = 1e-12
CURRENT_HIGH = 1e-8
MIN_POINTS   = 8


class FitError(Exception):
    pass


def thermal_voltage(temp):
    return K_Q * (temp + 273.15)


# -- Reading a sweep -------------------------------------------------------------------------------

@dataclass
class Sweep:
    corner: str
    curves: dict
    dead:   dict
    diodes: dict = field(default_factory=dict)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such sweep")
    corner = path.stem
    curves = {}
    dead = {}
    diodes = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split(",")
        try:
            if fields[0] == "dead" and len(fields) == 4:
                dead[int(fields[1])] = (float(fields[2]), float(fields[3]))
                continue
            if fields[0] == "diode" and len(fields) == 5:
                values = (float(fields[3]), float(fields[4]))
                if not all(math.isfinite(value) for value in values):
                    raise ValueError
                diodes.setdefault((fields[1], int(fields[2])), []).append(values)
                continue
            if len(fields) != 5:
                raise ValueError
            probe = parse_name(fields[0])
            temp = int(fields[1])
            values = tuple(float(field) for field in fields[2:])
        except Exception:
            raise FitError(f"{path}:{number}: cannot parse {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise FitError(f"{path}:{number}: not a number in {line!r}")
        curves.setdefault((probe, temp), []).append(values)
    if not curves:
        raise FitError(f"{path}: no sweep rows")
    arrays = {key: np.array(rows) for key, rows in curves.items()}
    return Sweep(corner, arrays, dead, {key: np.array(rows) for key, rows in diodes.items()})


# -- Fitting one curve -----------------------------------------------------------------------------

@dataclass
class Fit:
    center:   float
    i0:       float
    m:        float
    vth:      float
    residual: float
    points:   int

    def current(self, vgs, k, temp, vds=None):
        vt = thermal_voltage(temp)
        current = k * self.i0 * np.exp((vgs - self.vth) / (self.m * vt))
        if vds is not None:
            current = current * (1 - np.exp(-vds / vt))
        return current


# Equation (2) is fitted over one decade at a time, centred on half-decade steps from 3.16 pA to 3.16 nA.
# One line over the whole range misses by up to 45 % on the 5 V nfet, whose m changes with the current.
EXPONENTS = (-11.5, -11.0, -10.5, -10.0, -9.5, -9.0, -8.5)
CENTERS   = tuple(10 ** exponent for exponent in EXPONENTS)


@dataclass
class Curve:
    temp:    float
    k:       float
    windows: list
    edge:    float = math.nan

    @property
    def residual(self):
        return max(window.residual for window in self.windows)

    @property
    def vth(self):
        return self.windows[0].vth

    def parameters(self, current):
        # interpolated between window centres
        position = np.clip(np.log10(current), EXPONENTS[0], EXPONENTS[-1])
        centers = np.array(EXPONENTS)
        m = np.interp(position, centers, [window.m for window in self.windows])
        log_i0 = np.interp(position, centers, [math.log(window.i0) for window in self.windows])
        return m, np.exp(log_i0)

    def vgs(self, current):
        m, i0 = self.parameters(current)
        return self.vth + m * thermal_voltage(self.temp) * np.log(current / (self.k * i0))

    def current(self, vgs):
        low, high = np.full_like(np.asarray(vgs, float), -40.0), np.full_like(np.asarray(vgs, float), -12.0)
        for _ in range(60):
            middle = (low + high) / 2
            above = self.vgs(np.exp(middle)) > vgs
            high = np.where(above, middle, high)
            low = np.where(above, low, middle)
        return np.exp((low + high) / 2)


def fit_window(vgs, ids, vth, k, temp, center, name):
    inside = (ids >= center / math.sqrt(10)) & (ids <= center * math.sqrt(10))
    count = int(inside.sum())
    if count < MIN_POINTS:
        raise FitError(f"{name} at {temp} C: {count} points in the decade around {center:.3g} A, {MIN_POINTS} needed")
    slope, intercept = np.polyfit(vgs[inside], np.log(ids[inside]), 1)
    if slope <= 0:
        raise FitError(f"{name} at {temp} C: current falls with VGS")
    m = 1 / (slope * thermal_voltage(temp))
    threshold = float(np.median(vth[inside]))
    i0 = math.exp(intercept + slope * threshold) / k
    predicted = k * i0 * np.exp((vgs[inside] - threshold) / (m * thermal_voltage(temp)))
    residual = float(np.max(np.abs(predicted / ids[inside] - 1)))
    return Fit(center, i0, m, threshold, residual, count)


def fit_curve(rows, k, temp, name="curve"):
    vgs, ids, vth = rows[:, 0], rows[:, 1], rows[:, 2]
    if len(vgs) < 2 or np.any(np.diff(vgs) <= 0):
        raise FitError(f"{name} at {temp} C: VGS does not rise along the sweep")

    # rising branch above leakage floor
    floor = int(np.argmin(ids))
    rising = np.arange(len(vgs)) > floor
    vgs, ids, vth = vgs[rising], ids[rising], vth[rising]
    inside = (ids >= CURRENT_LOW) & (ids <= CURRENT_HIGH)
    if int(inside.sum()) < MIN_POINTS:
        raise FitError(f"{name} at {temp} C: {int(inside.sum())} points between 1 pA and 10 nA, {MIN_POINTS} needed")
    windows = [fit_window(vgs, ids, vth, k, temp, center, name) for center in CENTERS]
    return Curve(temp, k, windows)


# -- Holding the fit -------------------------------------------------------------------------------

# Most that a unit's fitted current departs from the swept one over any window, its two edges included
RESIDUAL_LIMITS = {
    "nfet_05v0_nvt:0.42:20":  0.07,
    "nfet_05v0_nvt:1:20":     0.03,
    "nfet_05v0_nvt:2.5:20":   0.02,
    "nfet_g5v0d10v5:2.5:20":  0.07,
    "pfet_g5v0d10v5:0.42:20": 0.12,
    "pfet_g5v0d10v5:2.5:4":   0.02,
    "pfet_g5v0d10v5:2.5:8":   0.03,
    "pfet_g5v0d10v5:2.5:20":  0.05,
    "pfet_g5v0d10v5:5:4":     0.02,
}

# widest step of the sweep across an edge, in decades of current
EDGE_GAP = 0.25


def residual_limit(probe):
    if probe.key not in RESIDUAL_LIMITS:
        raise FitError(f"{probe.key}: no residual limit for its fit")
    return RESIDUAL_LIMITS[probe.key]


def edge_vgs(vgs, ids, edge, where):
    reached = np.flatnonzero(ids >= edge)
    if len(reached) == 0 or reached[0] == 0:
        raise FitError(f"{where}: no swept point on both sides of the edge {edge:.3g} A")
    above = int(reached[0])
    low, high = ids[above - 1], ids[above]
    if low <= 0:
        raise FitError(f"{where}: the swept current does not rise through the edge {edge:.3g} A")
    if math.log10(high / low) > EDGE_GAP:
        raise FitError(f"{where}: too few swept points about the edge {edge:.3g} A")
    share = math.log(edge / low) / math.log(high / low)
    return vgs[above - 1] + share * (vgs[above] - vgs[above - 1])


# Each edge's VGS is read off the sweep, interpolated in log current between the two swept points about it,
# and the fitted current there is set against the edge's. The worst error at an edge is returned.
def hold_edges(curve, rows, limit, name="curve"):
    if not (math.isfinite(limit) and limit > 0):
        raise FitError(f"{name} at {curve.temp:g} C: no residual limit to hold")
    if not curve.windows:
        raise FitError(f"{name} at {curve.temp:g} C: no fitted window to hold")
    rows = np.asarray(rows, float)
    if rows.ndim != 2 or rows.shape[1] < 2 or not np.all(np.isfinite(rows[:, :2])):
        raise FitError(f"{name} at {curve.temp:g} C: not a number in the sweep")
    vgs, ids = rows[:, 0], rows[:, 1]
    if len(vgs) < 2 or np.any(np.diff(vgs) <= 0):
        raise FitError(f"{name} at {curve.temp:g} C: VGS does not rise along the sweep")

    # rising branch above leakage floor
    floor = int(np.argmin(ids))
    vgs, ids = vgs[floor + 1:], ids[floor + 1:]

    worst = 0.0
    for window in curve.windows:
        where = f"{name} at {curve.temp:g} C, window around {window.center:.3g} A"
        if window.residual > limit:
            raise FitError(f"{where}: the fitted current misses the swept one by {window.residual * 100:.2f} % "
                           f"inside the window, past {limit * 100:g} %")
        for edge in (window.center / math.sqrt(10), window.center * math.sqrt(10)):
            at = edge_vgs(vgs, ids, edge, where)
            error = float(window.current(at, curve.k, curve.temp)) / edge - 1
            if abs(error) > limit:
                raise FitError(f"{where}: the fitted current misses the swept one by {error * 100:+.2f} % at "
                               f"the edge {edge:.3g} A, past {limit * 100:g} %")
            worst = max(worst, abs(error))
    return worst


# Fit only the curves at VSB 0 and VDS 0.5 V, since equation (2) stands for those and the sizing reads the others
# as swept.
def fit_sweep(sweep):
    fits = {}
    for (probe, temp), rows in sorted(sweep.curves.items(), key=lambda item: (item[0][0].name, item[0][1])):
        if probe.vsb != 0.0 or probe.vds != VDS:
            continue
        curve = fit_curve(rows, probe.w / probe.l, temp, probe.name)
        fits[(probe, temp)] = replace(curve, edge=hold_edges(curve, rows, residual_limit(probe), probe.name))
    return fits


def main(argv):
    if not argv:
        print("usage: python -m analysis.fit SWEEP.csv ...", file=sys.stderr)
        return 2
    for path in argv:
        sweep = read(path)
        for (probe, temp), curve in fit_sweep(sweep).items():
            cells = "  ".join(f"m {window.m:.3f} I0 {window.i0:.3e}" for window in curve.windows)
            print(f"{sweep.corner} {probe.name:32} {temp:4d}  VTH {curve.vth:.4f}  {cells}"
                  f"  residual {curve.residual * 100:5.2f} %  at edges {curve.edge * 100:5.2f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
