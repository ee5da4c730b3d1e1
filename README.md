# spotmatch

## 1. Overview

spotmatch is an array compiler for the matched structures of nanowatt analog design on SKY130: ratioed
mirrors, long-channel stacks, common-centroid pairs with dummies and guard rings. From one array spec in TOML it
writes a SPICE subcircuit, a GDS layout, a LEF abstract and a placement report. Its first proof is a MOSFET-only subthreshold voltage reference with
start-up, ported from the first circuit of "Nano-Watt Voltage References for High Supply Voltages" to the 5 V
devices. The reference is sized by the hand analysis but not drawn yet, and `signoff/pending` lists what is open.

Only the last line `SIGNOFF PASS NAME` of `signoff run` is signed off. `SIGNOFF OPEN` means that every failing
item is on `signoff/pending`, and the work is not signed off. `make` and `make test` fail on `SIGNOFF FAIL` and
`SIGNOFF ERROR`.

## 2. Arrays

One array is built and signed off so far. Its unit is a 5 V nfet of W/L = 2.5/20 um.

| array | device | unit W/L (um) | devices and units | dummies | guard |
|---|---|---|---|---|---|
| nmirror1234 | nfet_g5v0d10v5 | 2.5 / 20 | MA 1, MB 2, MC 3, MD 4 | ring, depth 1 | p-tap ring on vss |

### 2.1 nmirror1234 ports

The subcircuit's ports are in sorted order, as every array's are.

| port | direction | what |
|---|---|---|
| g | input | gate of every unit, and drain of the diode MA |
| o2 | output | drain of MB, twice the diode's current |
| o3 | output | drain of MC, three times the diode's current |
| o4 | output | drain of MD, four times the diode's current |
| vss | ground | sources, body, dummies and the guard ring |

### 2.2 nmirror1234 placement

The placement below has 7 rows and 4 columns of 20.880 x 6.300 um slots, top row first. Letters A to D are MA to
MD, and a dot is a dummy.

    ....
    .DC.
    .BD.
    .AC.
    .DB.
    .CD.
    ....

The centroid offsets in pitches (x, y) are MA (-0.5, 0), MB (0, 0), MC (0.167, 0) and MD (0, 0). MA is one unit
beside the centre of an even block, so it sits exactly half a pitch off. That is the limit, and it passes.
`build/arrays/nmirror1234.report.md` holds the same grid and offsets, in um too, with the counts and the area.

### 2.3 Layout checks

`make check-layout` reads every array in `build/arrays` from its GDS and, for the counts, its SPICE. It never
reads the compiler's own data. The checks are these:

| check | passes when |
|---|---|
| centroid | each device's centroid, from its units' gate areas (poly AND diffusion), lies within half a pitch of the centre of all gates, in x and in y |
| ends | the units fill a full grid, and every row and column begins and ends with a dummy |
| ring | the tap layer alone holds one ring with one hole around every unit, in the implant of the ring's type, and the ring reaches a label of the body net through licon, li1, mcon and met1 and no label of another net |
| counts | each device's gates in the GDS equal its lines times `m` in the subcircuit |

A missing or garbled GDS or SPICE, an empty array, a cell not named `NAME__DEVICE` or an arrayed instance fails
every check of that array. The run below is `make views && make check-layout` on the commit "tiler_off_centroid
builds: the mirrored slot is cloned before the swap; ruled sections in arrays.toml".

| check | nmirror1234 |
|---|---|
| centroid | PASS, worst MA at -10.440 um (-0.5000 pitch) in x and 0 in y |
| ends | PASS, 7 rows by 4 columns |
| ring | PASS, closed ptap ring around 28 units, tied to vss |
| counts | PASS, MA 1, MB 2, MC 3, MD 4, dummy 18 |

The offsets agree with a hand calculation from the slot grid. MA sits in column 1 of columns 0 to 3, so it lies
(1 - 1.5) x 20.880 = -10.440 um off, and MC in columns 2, 2 and 1 lies (5/3 - 1.5) x 20.880 = +3.480 um off.
`tests/test_layout_checks.py` holds the check's figures and the report's to these values within 0.5 nm.

## 3. Sign-off figures

The figures below come from `make views && signoff run signoff/arrays.toml -v` with signoff 1.6c on 2026-12-24,
on the commit "tiler_off_centroid builds: the mirrored slot is cloned before the swap; ruled sections in
arrays.toml". Its verdict was `SIGNOFF PASS arrays`. Every specification row was judged on the netlist extracted
by Magic, capacitance only.

| item | limit | figure | conditions |
|---|---|---|---|
| drc | 0 | 0 violations | KLayout deck and Magic's full rules |
| lvs | match | 28 devices and 5 ports match | sizes compared, 18 dummies on vss |
| lef | every metal under PIN or OBS | 5 pins, 89.385 x 46.72 um, no metal uncovered | LEF against the layout |
| area | none | 4176.1 um² | layout bounding box, signoff's figure |
| wiring | none | 364.6 fF | extracted capacitance of the wiring |
| ratio_err | at most 0.5 % | 5.75e-06 % worst (ss, 27 °C) | 1 nA into MA, outputs at v(g), tt, ss and ff at -20, 27 and 80 °C, nine values from 3.95e-07 to 5.75e-06 % |
| ratio_d_mismatch | at most 0.0288 | 0.0262 | sigma/mean of I_MD / (4 I_MA), 40 fixed-seed samples at tt, 27 °C |
| faults | each caught | 2 of 2 caught | tiler_off_centroid by `make check-layout` ("off centroid"), netlister_three_units by lvs |

The mismatch limit is 1.25 times Pelgrom's prediction of 0.02307, which `benches/README.md` derives. The figure
was 0.0213 before the layout was moved to the origin, with the same seeds. Forty samples give the sigma to about
11 % (one standard error), and both figures lie within two standard errors of the prediction. On the schematic,
40 samples gave 0.0258 and 300 samples gave 0.0232 (runs 2 and 4 in `benches/README.md`).

The ratio error of identical units at equal VDS is ngspice's numeric residue. The kit's models carry no
layout-dependent term that the extracted netlist could feed, so the row stands for an array whose units differ.

Some checks were not run in that sign-off, each for its reason:
- antenna rules, since signoff runs none ("note: antenna rules are not run");
- density rules, which signoff runs only on a cell marked as a finished tile (`density = true`), and an array is
  none.

## 4. Hand analysis

`make analysis` sizes the reference before its schematic is drawn. It sweeps single devices of the three types in
ngspice through spicelib (tt, ss and ff at -20, 0, 27, 55 and 80 °C), fits equation (2) of "Nano-Watt Voltage
References for High Supply Voltages" to them decade by decade, writes the paper's relations in sympy, and solves
the core numerically on the swept curves, with body effect and the low-VDS term kept. A search over the device
types of M1 and the pairs, the loop ratio M8:M10, M9's stack and every pair's unit counts picks the sizing, and
the four best are run again in ngspice as a core with ideal mirrors. The run writes `analysis/sizing.toml` (the
groups, their units and counts, the alive bound) and `analysis/report.md` (every fit, relation, table and budget).
Both are generated and committed; the analysis is edited, never these files.

The chosen sizing is summarised below. Each group will be one spotmatch array.

| group | device | unit W/L (um) | devices and units |
|---|---|---|---|
| loop | nfet_g5v0d10v5 | 2.5 / 20 | M8 3, M10 1, MCS 1 |
| bias | nfet_05v0_nvt | 1 / 20, stack 2 | M9 1 |
| pairs | nfet_g5v0d10v5 | 2.5 / 20 | M2 1, M3 2, M4 1, M5 3, M6 1, M7 3 |
| top | pfet_g5v0d10v5, own n-well on vref | 2.5 / 20 | M1 1 |
| mirror | pfet_g5v0d10v5 | 2.5 / 8 | M11 to M16, 1 each |
| cascode | pfet_g5v0d10v5 | 2.5 / 8 | MC11 to MC16, 1 each |
| cascode bias | pfet_g5v0d10v5 | 2.5 / 8, stack 6 | MCB 1 |

The predictions below come from `make analysis` on the commit "Analysis report: mismatch at every corner, a why
for each predicted row, equation (4) beside the port of Table I, the 5 V nfet as M9". None of them is signed off,
since no schematic exists yet.

| figure | predicted | row's limit |
|---|---|---|
| Iq at ff, 80 °C, 5 V | 15.3 nA | at most 20 nA |
| I_BIAS at ss, -20 °C, 3.3 V | 8.61 pA | none |
| TC, core with ideal mirrors in ngspice, tt / ss / ff | 63 / 94 / 116 ppm/°C | at most 200 (stretch 100) |
| sigma/mean of VREF (Pelgrom), worst over corners and -20, 27, 80 °C | 0.0117 at tt, -20 °C | at most 0.015 |
| line from M8's drain alone | 0.193 %/V worst | at most 0.5 %/V |
| alive bound on the supply current | 25.2 pA, 2.4 times over dead and under live | between the two |

Six nodes cannot slew within the startup row's 19 ms on I_BIAS alone at ss, -20 °C. The start-up has to pull
them, and section 7.2 of the report gives the current each needs. The paper's own sizes (its Table I) miss on
SKY130: with a 5 V nfet as M9 the bias current is femtoamps, and with a native M9 it is microamps.

## 5. Use

Two commands are run from the repository's root:

    make               # every view (build/arrays/*.spice, *.gds, *.lef, *.report.md), then the sign-off
    make test          # every view, the layout checks, Rust and Python tests, the sign-off, the open list
    make views         # every view, no sign-off (the faults' build)
    make check-layout  # the layout checks on build/arrays as it stands
    make analysis      # the hand analysis: analysis/sizing.toml and analysis/report.md

One array is built with `target/release/spotmatch build arrays/NAME.toml -o build/arrays`. Several specs may be
given at once. A spec that is refused names its file, line and reason, and then nothing is written for any of
them. Two specs whose cell names are equal, or equal but for case, are refused together. `spotmatch --help`
lists the commands.

`.ci/run` installs what is missing and calls `make test`: a Python venv from `requirements.txt` under `build/`, a
`CARGO_HOME` of its own, and the Debian packages for make and patch. It passes with an empty HOME.

## 6. Tools the project needs

The project runs on the tools below.

| tool | for |
|---|---|
| `signoff`, on the machine (`signoff help`) | the project's sign-off: DRC with the KLayout and Magic decks, LVS with Magic and Netgen, extraction, every specification row after extraction, planted faults |
| Rust 1.95.0 (`rust-toolchain.toml`) with the crates gds21, lef21, toml, serde and clap | the array compiler |
| ngspice 45, Magic, Netgen, KLayout | run by signoff, and ngspice by the bench tests too |
| SKY130 in `$PDK_ROOT/sky130A` | models (`libs.tech/combined/sky130.lib.spice`) and rule decks |
| Python 3.11 with pytest, klayout, numpy, sympy and spicelib (`requirements.txt`), in `build/venv` | the layout checks, the hand analysis and every Python test |

Every package named here is served by its registry, so nothing stands in for one.

## 7. Repository

The repository is laid out as follows.

| path | what |
|---|---|
| `src/` | spotmatch: `spec.rs` reads and refuses specs, `place.rs` places units about a common centroid inside a dummy ring, `kit.rs` holds layers and rules, `draw.rs` draws units, straps, trunks and the ring, `netlist.rs` writes one line a unit, `gds.rs` writes the layout, `lef.rs` the LEF abstract, `report.rs` the placement report, `main.rs` the command line |
| `checks/` | the layout checks (`python -m checks.layout FOLDER`) |
| `analysis/` | the hand analysis (`python -m analysis BUILD OUT`): `sweep.py`, `fit.py`, `model.py`, `relations.py`, `sizing.py`, `budgets.py`, `benches.py`, `kit.py`, and the generated `sizing.toml` and `report.md` |
| `arrays/` | array specs |
| `benches/` | ngspice decks, and `benches/README.md` with each bench's parts, figures and runs |
| `signoff/` | `arrays.toml`, `vref.limits.toml` (a locked copy of the reference's specification) and `pending` (what is open) |
| `tests/` | Rust and Python tests, with their inputs in `tests/cases/` and the fault patches in `tests/cases/faults/` |
| `doc/design_review.rst` | each review finding and the test or run that holds it |
