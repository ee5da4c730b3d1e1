# --------------------------------------------------------------------------------------------------
# sweep.py: ngspice sweeps of single devices through spicelib
# --------------------------------------------------------------------------------------------------

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from spicelib import RawRead
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

CORNERS      = ("tt", "ss", "ff")
TEMPERATURES = (-20, 0, 27, 55, 80)
VGS_START    = -0.5
VGS_STOP     = 1.6
VGS_STEP     = 0.005
VDS          = 0.5
LOW_VDS      = (0.002, 0.004, 0.007, 0.01, 0.02, 0.035, 0.05, 0.075, 0.1, 0.15, 0.25)
HIGH_VDS     = (1.0, 2.0, 3.5, 5.5)
DEAD_SUPPLY  = 5.5
STACK_SUPPLY = 2.0
STACK_DECADES = (-13.0, -6.0, 0.02)

# cascode and cascode bias candidates
CASCODE_PROBES    = ((2.5, 8), (2.5, 4), (5, 4))
BIAS_STACK_PROBES = tuple(((0.42, 20), stack) for stack in (2, 4, 6, 8, 10, 12, 16)) + \
                    tuple(((2.5, 8), stack) for stack in (6, 8, 10, 12, 16))

# Run ngspice in its own mode, since spicelib's default compatibility mode breaks the kit's .lib lines.
NGspiceSimulator.set_compatibility_mode("")


class SweepError(Exception):
    pass


def library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SweepError("PDK_ROOT is not set")
    path = Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not path.is_file():
        raise SweepError(f"{path}: no such library")
    return path


# -- Probes ----------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Probe:
    device: str
    w:      float
    l:      float
    vsb:    float
    vds:    float = VDS

    @property
    def key(self):
        return f"{self.device}:{self.w:g}:{self.l:g}"

    @property
    def name(self):
        return f"{self.key}:{self.vsb:g}:{self.vds:g}"

    @property
    def polarity(self):
        return -1 if self.device.startswith("pfet") else 1


def probes():
    table = []
    for vsb in (0.0, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.65, 0.8):
        table.append(Probe("nfet_g5v0d10v5", 2.5, 20, vsb))
    for vsb in (0.0, 0.025, 0.05, 0.075, 0.1, 0.15, 0.2, 0.3, 0.4):
        table.append(Probe("nfet_05v0_nvt", 2.5, 20, vsb))
        table.append(Probe("nfet_05v0_nvt", 1.0, 20, vsb))
    table.append(Probe("nfet_05v0_nvt", 0.42, 20, 0.0))
    for vsb in (0.0, 0.1, 0.2, 0.4):
        table.append(Probe("pfet_g5v0d10v5", 2.5, 20, vsb))
    table.append(Probe("pfet_g5v0d10v5", 0.42, 20, 0.0))

    # cascode units, with the body at vdd
    for w, l in CASCODE_PROBES:
        for vsb in (0.0, 0.05, 0.1, 0.15, 0.2, 0.4):
            table.append(Probe("pfet_g5v0d10v5", w, l, vsb))

    # low VDS probes
    for vds in LOW_VDS:
        table.append(Probe("nfet_g5v0d10v5", 2.5, 20, 0.0, vds))
        table.append(Probe("nfet_05v0_nvt", 2.5, 20, 0.0, vds))
        table.append(Probe("nfet_05v0_nvt", 1.0, 20, 0.0, vds))
        table.append(Probe("pfet_g5v0d10v5", 2.5, 20, 0.0, vds))
        table.append(Probe("pfet_g5v0d10v5", 2.5, 8, 0.0, vds))

    # high VDS probes
    for vds in HIGH_VDS:
        table.append(Probe("nfet_g5v0d10v5", 2.5, 20, 0.0, vds))
        table.append(Probe("pfet_g5v0d10v5", 2.5, 20, 0.0, vds))
        for w, l in CASCODE_PROBES:
            table.append(Probe("pfet_g5v0d10v5", w, l, 0.0, vds))
    return table


def parse_name(name):
    try:
        device, w, l, vsb, vds = name.split(":")
        return Probe(device, float(w), float(l), float(vsb), float(vds))
    except ValueError:
        raise SweepError(f"bad probe name {name!r}") from None


def stack_key(w, l, stack):
    return f"pfet_g5v0d10v5:{w:g}:{l:g}*{stack}"


# -- Deck ------------------------------------------------------------------------------------------

def header(title, corner):
    return [f"* {title}", f".lib {library()} {corner}", ".option gmin=1e-15 abstol=1e-16 reltol=1e-5"]


def deck(corner, table):
    lines = header(f"sweep {corner}: ID against VGS of single devices", corner) + ["vg  vg 0 0"]
    saves = ["vg"]

    # swept devices
    for index, probe in enumerate(table):
        sign = probe.polarity
        lines += [
            f"vb{index}  b{index} 0 {-sign * probe.vsb:g}",
            f"eg{index}  g{index} 0 vg 0 {sign}",
            f"vd{index}  d{index} 0 {sign * probe.vds:g}",
            f"x{index} d{index} g{index} 0 b{index} sky130_fd_pr__{probe.device} w={probe.w:g} l={probe.l:g}",
        ]
        saves += [f"i(vd{index})", f"@m.x{index}.msky130_fd_pr__{probe.device}[vth]"]

    # dead branches, highest supply
    lines += [
        f"vdead_pn  dp 0 {DEAD_SUPPLY}",
        "xdead_p  dn dp dp dp sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=20",
        "xdead_n  dn 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=20",
        f"vdead_p  pp 0 {DEAD_SUPPLY}",
        "xdead_o  0 pp pp pp sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=20",
    ]
    saves += ["i(vdead_pn)", "i(vdead_p)"]

    lines += [".control", "set num_threads=1", "save " + " ".join(saves)]
    for temp in TEMPERATURES:
        lines += [
            f"option temp={temp}",
            f"dc vg {VGS_START} {VGS_STOP} {VGS_STEP}",
            f"write {raw_name(temp)}",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def raw_name(temp):
    return f"t{temp + 100}.raw"


# -- Bias stacks -----------------------------------------------------------------------------------

# Each stack is run as the diode it is, fed a current, since a stack of K units runs some mV under one unit at
# K times the current (6.3 mV for six 2.5/8 units at 8.6 pA, ss, -20 C), and swept by its gate its inner nodes
# stall ngspice at ff, 80 C.
def stack_deck(corner):
    lines = header(f"stacks {corner}: VSG of the cascode bias's diode stacks against their current", corner)
    lines += [f"vdd vdd 0 {STACK_SUPPLY}", "vl vl 0 -12"]
    saves = ["vl"]
    for index, ((w, l), stack) in enumerate(BIAS_STACK_PROBES):
        nodes = ["vdd"] + [f"s{index}_{k}" for k in range(1, stack)] + [f"dn{index}"]
        for k in range(stack):
            lines.append(f"x{index}_{k} {nodes[k + 1]} dn{index} {nodes[k]} vdd sky130_fd_pr__pfet_g5v0d10v5 "
                         f"w={w:g} l={l:g}")
        lines.append(f"b{index} dn{index} 0 i=pow(10, v(vl))")
        saves.append(f"v(dn{index})")
    lines += [".control", "set num_threads=1", "save " + " ".join(saves)]
    for temp in TEMPERATURES:
        lines += [f"option temp={temp}", "dc vl {:g} {:g} {:g}".format(*STACK_DECADES), f"write s{temp + 100}.raw"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def stack_rows(corner, folder):
    raws = run_deck(folder, "stacks", stack_deck(corner), [f"s{temp + 100}.raw" for temp in TEMPERATURES])
    rows = []
    for temp, raw in zip(TEMPERATURES, raws):
        current = 10 ** raw.get_wave("v(vl)")
        for index, ((w, l), stack) in enumerate(BIAS_STACK_PROBES):
            vsg = STACK_SUPPLY - raw.get_wave(f"v(dn{index})")
            rows += [f"diode,{stack_key(w, l, stack)},{temp},{v:.5f},{i:.6e}" for v, i in zip(vsg, current)]
    return rows


# -- Run and read ----------------------------------------------------------------------------------

def run_deck(folder, name, text, raws):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{name}.sp"
    netlist.write_text(text)
    for raw in raws:
        (folder / raw).unlink(missing_ok=True)
    code = NGspiceSimulator.run(netlist, cwd=folder, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    if code != 0:
        raise SweepError(f"{netlist}: ngspice exited with {code} (see {netlist.with_suffix('.log')})")
    result = []
    for raw in raws:
        path = folder / raw
        if not path.is_file():
            raise SweepError(f"{path} was not written")
        result.append(RawRead(str(path), dialect="ngspice", verbose=False))
    return result


def run_corner(corner, folder, table=None):
    table = table or probes()
    folder = Path(folder).resolve()
    raws = run_deck(folder, "sweep", deck(corner, table), [raw_name(temp) for temp in TEMPERATURES])

    rows = [f"# sweep {corner}: probe, temperature (C), VGS (V), ID (A), VTH (V); generated by analysis/sweep.py"]
    dead = []
    for temp, raw in zip(TEMPERATURES, raws):
        vgs = raw.get_wave("v(vg)")
        for index, probe in enumerate(table):
            sign = probe.polarity
            ids = raw.get_wave(f"i(vd{index})") * -sign
            # The model gives each threshold in the device's own polarity, a pfet's above zero. A native's
            # falls below zero at the hot corners and keeps its sign here, so that I0 takes no offset from it.
            vth = raw.get_wave(f"v(@m.x{index}.msky130_fd_pr__{probe.device}[vth])")
            for v, i, t in zip(vgs, ids, vth):
                rows.append(f"{probe.name},{temp},{v:.4f},{i:.6e},{t:.6f}")
        dead.append(f"dead,{temp},{-raw.get_wave('i(vdead_pn)')[0]:.6e},{-raw.get_wave('i(vdead_p)')[0]:.6e}")
    stacks = stack_rows(corner, folder.parent / f"{corner}_stacks")
    out = folder.parent / f"{corner}.csv"
    out.write_text("\n".join(rows + dead + stacks) + "\n")
    return out


def workers():
    return max(1, len(os.sched_getaffinity(0)))


def run(folder, corners=CORNERS):
    folder = Path(folder)
    with ThreadPoolExecutor(workers()) as pool:
        return list(pool.map(lambda corner: run_corner(corner, folder / corner), corners))


def main(argv):
    if len(argv) < 1:
        print("usage: python -m analysis.sweep FOLDER [CORNER ...]", file=sys.stderr)
        return 2
    for path in run(argv[0], tuple(argv[1:]) or CORNERS):
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
