# spotmatch

An array compiler for the matched structures of nanowatt analog design on SKY130: ratioed mirrors, long-channel
stacks, common-centroid pairs with dummies, guard rings. From one array spec (TOML) it writes a SPICE subcircuit
and a GDS layout. Its first proof is a MOSFET-only subthreshold voltage reference with start-up, ported from the
first circuit of "Nano-Watt Voltage References for High Supply Voltages" to the 5 V devices; that reference is
not built yet (signoff/pending lists what is open).

## Set-up and use

Two commands, from the repository's root, on a machine with the tools below:

    make         # every view (build/arrays/*.spice, *.gds), then `signoff run signoff/arrays.toml`
    make test    # Rust tests, Python tests, every view, the sign-off, and the open list (signoff/pending)

`.ci/run` installs what is missing (a Python venv from `requirements.txt` under build/, a CARGO_HOME of its own,
Debian packages for make and patch) and calls `make test`. It passes with an empty HOME.

One array: `target/release/spotmatch build arrays/NAME.toml -o build/arrays`. A spec that is refused names its
file, line and reason, and nothing is written.

## Tools the project needs

| tool | for |
|---|---|
| `signoff` (on the machine; `signoff help`) | the project's sign-off: DRC (KLayout and Magic decks), LVS (Magic and Netgen), extraction, every specification row after extraction, planted faults |
| Rust 1.95.0 (`rust-toolchain.toml`), crates gds21, toml, serde | the array compiler |
| ngspice 45, Magic, Netgen, KLayout | run by signoff; ngspice also by the bench tests |
| SKY130 in `$PDK_ROOT/sky130A` | models (`libs.tech/combined/sky130.lib.spice`) and rule decks |
| Python 3.11, pytest (`requirements.txt`) | the bench tests |

Only the last line `SIGNOFF PASS NAME` of `signoff run` is signed off. `SIGNOFF OPEN` means every failing item is
on `signoff/pending`: the work is not signed off. `make` and `make test` fail on `SIGNOFF FAIL` and `SIGNOFF ERROR`.

## Layout of the repository

| path | what |
|---|---|
| `src/` | spotmatch: `spec.rs` (reads and refuses specs), `place.rs` (common centroid, dummy ring), `kit.rs` (layers and rules, each named), `draw.rs` (units, straps, trunks, ring), `netlist.rs` (one line a unit), `gds.rs`, `main.rs` |
| `arrays/` | array specs |
| `benches/` | ngspice decks; `benches/README.md` gives each bench's parts, figures and runs |
| `signoff/` | `arrays.toml`; `vref.limits.toml` (locked copy of the reference's specification); `pending` (what is open) |
| `tests/` | Rust and Python tests |
| `docs/review.md` | the design review's findings R1..R13 and the test or run that holds each |

## Arrays

| array | device | unit W/L (um) | devices and units | dummies | guard |
|---|---|---|---|---|---|
| nmirror1234 | nfet_g5v0d10v5 | 2.5 / 20 | MA 1 (diode, g), MB 2 (o2), MC 3 (o3), MD 4 (o4) | ring, depth 1 | p-tap ring on vss |

Figures of `signoff run signoff/arrays.toml` are in "Sign-off figures" below, with the run that made them.

## Sign-off figures

Run: `make views && signoff run signoff/arrays.toml -v`, signoff 1.6c, on 2026-12-24, from the commit that adds
this section. Verdict: `SIGNOFF PASS arrays`. Every spec row is judged on the extracted netlist (Magic, capacitance
only).

| item | figure | limit | conditions |
|---|---|---|---|
| nmirror1234 drc | 0 violations | 0 | KLayout deck and Magic's full rules |
| nmirror1234 lvs | 28 devices, 5 ports match | match | sizes compared; 18 dummies on vss |
| nmirror1234 area | 4176.1 um² | none | layout bounding box (signoff's figure) |
| nmirror1234 wiring | 364.6 fF | none | extracted capacitance of the wiring |
| ratio_err | 5.65e-06 % worst (ss, 27 °C) | at most 0.5 % | 1 nA into MA, outputs at v(g); tt, ss, ff; -20, 27, 80 °C; 9 values 1.77e-06..5.65e-06 % |
| ratio_d_mismatch | 0.0213 | at most 0.0288 (1.25 x Pelgrom's 0.02307) | sigma/mean of I_MD / (4 I_MA), 40 fixed-seed samples, tt, 27 °C |

Not run in that sign-off, each with its reason:
- antenna rules: signoff runs none ("note: antenna rules are not run");
- density rules: signoff runs them only on a cell marked as a finished tile (`density = true`); an array is none;
- lef: spotmatch writes no LEF yet (`spotmatch:arrays:lef` on signoff/pending);
- faults: none is planted yet (`spotmatch:faults:*` on signoff/pending).

The ratio error of identical units at equal VDS is ngspice's numeric residue: the models carry no layout-dependent
term that the extracted netlist feeds. The row stands for an array whose units differ.

Placement of nmirror1234 (top row first; `.` a dummy): 7 rows x 4 columns of 20.880 x 6.300 um slots.

    ....
    .DC.
    .BD.
    .AC.
    .DB.
    .CD.
    ....

Centroid offsets in pitches (x, y): MA (-0.5, 0), MB (0, 0), MC (0.167, 0), MD (0, 0). MA, one unit beside the
centre of an even block, sits exactly half a pitch off: the limit, which passes.
