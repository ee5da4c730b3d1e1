# spotmatch

## 1. Overview

spotmatch is an array compiler for the matched structures of nanowatt analog design on SKY130: ratioed
mirrors, long-channel stacks, common-centroid pairs with dummies and guard rings. From one array spec in TOML it
writes a SPICE subcircuit, a GDS layout, a LEF abstract and a placement report. Its first proof is a MOSFET-only subthreshold voltage reference with
start-up, ported from the first circuit of "Nano-Watt Voltage References for High Supply Voltages" to the 5 V
devices. The reference is sized by the hand analysis, its ten arrays are built and signed off, and its schematic
with cascodes and start-up meets the DC rows of its specification at every corner (section 5). The block is laid
out from those arrays, clean in DRC and LVS with sizes, and after extraction it meets every binding row but supply
rejection, which misses at cold temperatures, at ss up to 10 °C and at tt at -20 and -10 °C (section 6).
`signoff/pending` lists what is open.

Only the last line `SIGNOFF PASS NAME` of `signoff run` is signed off. `SIGNOFF OPEN` means that every failing
item is on `signoff/pending`, and the work is not signed off. `make` and `make test` fail on `SIGNOFF FAIL` and
`SIGNOFF ERROR`.

## 2. Arrays

Fifteen arrays are built and signed off. Five cover the three devices, a stack, a cross-quad pair, both dummy
depths and all three guards, and the table below gives each one. The other ten are the reference's, typed out
of its sizing (section 2.6).

| array | device | unit W/L (um) | devices and units | stack | dummies | guard |
|---|---|---|---|---|---|---|
| nmirror1234 | nfet_g5v0d10v5 | 2.5 / 20 | MA 1, MB 2, MC 3, MD 4 | 1 | ring, depth 1 | p-tap ring on vss |
| pmirror1234 | pfet_g5v0d10v5 | 2.5 / 20 | MA 1, MB 2, MC 3, MD 4 | 1 | ring, depth 1 | n-tap ring on vdd, one n-well under the whole array |
| native_quad | nfet_05v0_nvt | 2.5 / 4 | MA 2, MB 2, a cross-quad | 1 | ring, depth 1 | p-tap ring on vss |
| nstack12 | nfet_g5v0d10v5 | 2.5 / 20 | MA 1, MB 2 | 2 | ring, depth 1 | p-tap ring on vss |
| native_pair_double | nfet_05v0_nvt | 2.5 / 20 | MA 2, MB 2 | 1 | ring2, depth 2 | p-tap ring on vss inside an n-tap ring on vdd |

### 2.1 The array spec

An array is written as one TOML file, and the table below gives every key it takes. Every key is required but
`fold`, which defaults to 1, and `outer`, which the double guard requires and every other guard refuses.

| key | type | values | default | meaning |
|---|---|---|---|---|
| `name` | string | `[A-Za-z_][A-Za-z0-9_]*` | required | the cell's name in the subcircuit, the GDS and the LEF, and the prefix of its unit cells `NAME__DEVICE` |
| `device` | string | `nfet_g5v0d10v5`, `pfet_g5v0d10v5`, `nfet_05v0_nvt` | required | the kit's transistor that every unit is |
| `unit` | table | `{ w = W, l = L }` in um | required | width and length of one gate, on the 0.005 um grid and inside the device's model range |
| `devices` | array of strings | names as for `name`, not `dummy` | required | the matched devices in order, lettered A, B, C in the placement report |
| `counts` | string | positive integers joined by `:`, one a device | required | units of each device, 4096 at most in all |
| `stack` | integer | 1 to 64 | required | gates in series in each unit |
| `fold` | integer | a divisor of `stack` | 1 | strips each unit is drawn in, side by side, `stack / fold` gates each |
| `dummy` | string | `ring`, `ring2` | required | the dummy ring around the block, one or two slots deep |
| `guard` | string | `ptap`, `ntap`, `double` | required | a p-tap ring (nfets), an n-tap ring in the pfet's n-well, or a p-tap ring inside an n-tap ring (nfets) |
| `bulk` | string | a net name | required | the body net: the body, every dummy and the inner ring |
| `outer` | string | a net name | none | the outer n-tap ring's net, with `guard = "double"` only |
| `nets` | table | one key a device | required | the terminals of each device |
| `nets.DEVICE` | table | `{ d = NET, g = NET, s = NET }` | required | drain, gate and source nets of every unit of that device |

The model ranges are these. The 5 V nfet and pfet take W from 0.42 to 1010 um and L from 0.5 to 20.2 um, and
the native nfet W from 0.42 to 101 um and L from 0.9 to 24.95 um. The tiler draws a unit only if the gates of
each strip span 1.76 um or more, stack / fold times L plus 0.5 um between neighbouring gates. Net names follow the pattern of `name`, no two
may differ only in case, and with a stack above 1 no net may take the form `DEVICE_UNIT_K` of the inner nets.
Every net named becomes a port, in sorted order. A table may be written inline, as below, or under a header
such as `[unit]` or `[nets.MA]`.

The spec below uses every key. It is `tests/cases/specs/pair3.toml`, which `make test` builds and signs off
(section 7), and a test holds this text to that file.

```toml
# --------------------------------------------------------------------------------------------------
# pair3.toml: native pair of folded three-gate stacks, double guard
# --------------------------------------------------------------------------------------------------

name = "pair3"
device = "nfet_05v0_nvt"
unit = { w = 1.0, l = 8.0 }
devices = ["MA", "MB"]
counts = "2:2"
stack = 3
fold = 3
dummy = "ring"
guard = "double"
bulk = "vss"
outer = "vdd"

[nets]
MA = { d = "da", g = "ga", s = "tail" }
MB = { d = "db", g = "gb", s = "tail" }
```

A refused spec names its file, the line and the reason. A missing key is named at the line of the table it
belongs in, the end of the top-level table for a top-level key, and every missing key of the spec is named at
once. A unit too short for the tiler is refused at the line of `unit`, or of `fold` where the fold shortened its
strips. A fold of 0 or one that does not divide the stack is refused at its line, and a spec whose centroids no
block shape holds within half a pitch at the line of `counts`.

### 2.2 Drawing

Each unit is one diffusion strip with its gates across it, a body tap above it and met1 stubs up to a met2 track
per net. A net's track runs only in the rows where a unit reaches it, from its trunk to the last slot that does,
since an idle track adds capacitance to the net. The bulk net, which every dummy reaches, runs every row. A stack
unit of K gates keeps K gates on one strip, with bare diffusion between them, so that a 40 um channel needs no
model past the 20.2 um bins. The subcircuit writes each unit as a chain of K lines joined by the inner nets
`DEVICE_UNIT_K`, which are no ports.

A fold F draws each stack unit as F strips of K / F gates, one above the other, joined at alternate ends by met1.
The lowest strip's left end is the source, whose stub climbs in a lane left of the strips, and the highest
strip's free end is the drain. The chain keeps its order and its inner nets, so the subcircuit's unit lines are
the same for every fold. The placer sizes its block for the folded slot, so a fold may change the slot grid and
with it the number of dummies. A unit's centroid is its strips' mean, and the placement report, the LEF and
`spotmatch place` give the folded outline.

A dummy has every terminal of every gate on the bulk net. A stacked dummy's inner diffusions are contacted and
strapped to the bulk with its source and drain, and the subcircuit writes each of its gates with all four
terminals on the bulk. signoff's LVS drops such shorted dummies on both sides, so an array's LVS, and a top
level's that draws no dummies, compares the active devices alone.

Each port leaves the array on a met2 stub at its track row, from its met1 trunk to the outline's left edge. The
stub lies on the track of the trunk's middle row, the lower of two, and the outer net's stub leaves from the
outer ring's lower left corner, below every track. The LEF names the trunk and the stub as the pin, and the
placement report gives each stub's height above the outline's lower edge.

The devices differ in their implants. The 5 V nfet's channel lies under nsdm and hvntm, and its body tap under
psdm. The native nfet adds lvtn over the channel, which is how Magic tells nfet_05v0_nvt from nfet_g5v0d10v5. The
pfet's channel lies under psdm, its body tap is an n-tap, and one n-well holds every unit and the n-tap ring with
0.33 um to spare. No array draws deep n-well. The thick-oxide marker covers everything, with 0.3 um past the
outermost ring or well, and that box is the array's outline and the LEF's size. The placement report gives the
distance from the n-well to the outline, so that a top level can keep 2.0 um between any two n-wells.

A double guard adds an n-tap ring 0.8 um outside the body's p-tap ring, on an n-well ring of its own. The gap is
the 0.76 um that the rules ask from a 5 V n-tap to a p-tap. The outer ring's left side and its stub are the
`outer` net's pin, and no unit reaches that net.

### 2.3 Ports

The subcircuit's ports are in sorted order, as every array's are. The mirrors' ports are these:

| port | nmirror1234 | pmirror1234 |
|---|---|---|
| g | gate of every unit, and drain of the diode MA | the same |
| o2 | drain of MB, twice the diode's current | the same, sourced from vdd |
| o3 | drain of MC, three times the diode's current | the same, sourced from vdd |
| o4 | drain of MD, four times the diode's current | the same, sourced from vdd |
| vss or vdd | vss: sources, body, dummies and the p-tap ring | vdd: sources, n-well, dummies and the n-tap ring |

The pairs have drains da and db, gates ga and gb, a common source tail and the body vss. native_pair_double adds
vdd, the outer ring. nstack12 has ports g, out and vss.

### 2.4 Placement

The placements below come from the placement reports, top row first. Letters are devices in spec order, and a
dot is a dummy. The mirrors share one grid of 7 rows and 4 columns, 20.880 x 6.300 um a slot.

    mirrors        native_quad    nstack12    native_pair_double
    ....           ....           ...         .....
    .DC.           .BA.           .B.         .....
    .BD.           .AB.           .A.         ..B..
    .AC.           ....           .B.         ..A..
    .DB.                          ...         ..A..
    .CD.                                      ..B..
    ....                                      .....
                                              .....

In the mirrors MA is one unit beside the centre of an even block, so it sits exactly half a pitch off in x. That
is the limit, and it passes. Every other device of the five arrays sits on the centre. The placer picks the
block's shape by the larger side of its outline, so a pair of 20 um units stands in a column and a pair of 4 um
units forms the cross-quad. `build/arrays/NAME.report.md` gives each grid with its offsets in um, its counts and
its area.

### 2.5 Layout checks

`make check-layout` reads every array in `build/arrays` from its GDS, its SPICE for the counts and its LEF for
the pins. It never reads the compiler's own data. The checks are these:

| check | passes when |
|---|---|
| centroid | each device's centroid, from its units' gate areas (poly AND diffusion), lies within half a pitch of the centre of all gates, in x and in y |
| ends | the units fill a full grid, and every row and column begins and ends with a dummy |
| ring | each tap ring is closed on the tap layer alone with one hole, and lies wholly in one implant. The innermost holds every unit 0.6 um or more from its hole, the tiler's clearance, on every side. It is the body's kind (p-tap for nfets, n-tap for the pfet), and its own shapes reach the LEF pin of the body net, and no pin or label of another net, through licon, li1, mcon, met1, via1 and met2 |
| counts | each device's gates in the GDS equal its lines times `m` in the subcircuit |

The ring check expects a second ring exactly when one port of the subcircuit reaches no unit. That ring must be
an n-tap ring in an n-well around the first, and tied to that port's pin alone. Every n-tap ring must lie in
n-well. A label on the ring proves no tie, since a ring whose strap to the trunk is cut keeps its label and is
then tied through the substrate alone.

A missing or garbled LEF fails the ring check. A missing or garbled GDS or SPICE, an empty array, a cell not named `NAME__DEVICE` or an arrayed instance fails
every check of that array. `make views && make check-layout` in the CI run of the commit "README: make and make
test first, targets in a table; review rows E1 to E9; listed misses closed" passed all 60 checks of the fifteen
arrays. The first five gave these figures:

| array | centroid, worst | ends | ring | counts |
|---|---|---|---|---|
| nmirror1234 | MA at -10.440 um (-0.5 pitch) in x | 7 x 4 | p-tap around 28 units, vss | MA 1, MB 2, MC 3, MD 4, dummy 18 |
| pmirror1234 | MA at -10.440 um (-0.5 pitch) in x | 7 x 4 | n-tap around 28 units, vdd | MA 1, MB 2, MC 3, MD 4, dummy 18 |
| native_quad | 0 | 4 x 4 | p-tap around 16 units, vss | MA 2, MB 2, dummy 12 |
| nstack12 | 0 | 5 x 3 | p-tap around 15 units, vss | MA 2, MB 4, dummy 24 gates |
| native_pair_double | 0 | 8 x 5 | p-tap around 40 units, vss, inside n-tap on vdd | MA 2, MB 2, dummy 36 |

The mirrors' offsets agree with a hand calculation from the slot grid. MA sits in column 1 of columns 0 to 3, so
it lies (1 - 1.5) x 20.880 = -10.440 um off, and MC in columns 2, 2 and 1 lies (5/3 - 1.5) x 20.880 = +3.480 um
off. `tests/test_layout_checks.py` holds the check's figures and the report's to these values within 0.5 nm.

### 2.6 The reference's arrays

`make specs` types one spec per group of `analysis/sizing.toml` into `arrays/vref_GROUP.toml`, with the
reference's net names on the terminals. Each spec says that it is generated, and a test holds every committed
spec to the generator's text. `layout/vref_map.toml` maps every device of the sizing to its array and device, with
its units (count times stack). A test holds the map to the sizing and to the specs both ways.

| array | device | unit W/L (um) | devices and units | guard |
|---|---|---|---|---|
| vref_loop | nfet_g5v0d10v5 | 2.5 / 20 | M8 3, M10 1, MCS 1 | p-tap ring on vss |
| vref_bias | nfet_05v0_nvt | 1 / 20, stack 2 in 2 strips | M9 1 | p-tap ring on vss |
| vref_pairs | nfet_g5v0d10v5 | 2.5 / 20 | M2 1, M3 2, M4 1, M5 3, M6 1, M7 3 | p-tap ring on vss |
| vref_top | pfet_g5v0d10v5 | 2.5 / 20 | M1 1 | n-tap ring on vref, M1's own n-well |
| vref_mirror | pfet_g5v0d10v5 | 2.5 / 8 | M11 to M16, 2 each | n-tap ring on vdd |
| vref_cascode1 | pfet_g5v0d10v5 | 2.5 / 4 | MC11, MC12, MC13, 1 each | n-tap ring on vdd |
| vref_cascode2 | pfet_g5v0d10v5 | 2.5 / 4 | MC14, MC15, MC16, 1 each | n-tap ring on vdd |
| vref_cascode_bias | pfet_g5v0d10v5 | 0.42 / 20, stack 10 in 10 strips | MCB 1 | n-tap ring on vdd |
| vref_startup | pfet_g5v0d10v5 | 0.42 / 8 | MS1 1, MS3 1 | n-tap ring on vdd |
| vref_leak | nfet_05v0_nvt | 0.42 / 20, stack 6 in 6 strips | MS2 1, MS4 1 | p-tap ring on vss |

`make capacitance` extracts the ten arrays with `signoff extract` (Magic, capacitance only) and writes each
net's capacitance to the supplies, to its n-well and to every other net into `analysis/capacitance.toml`, with
each array's outline, area and pin stubs. The file is generated and committed, and a test holds it to a fresh extraction.
The hand analysis reads it into its settling table (section 4).

## 3. Sign-off figures

The figures below come from `signoff run signoff/arrays.toml` with signoff 1.6c on 2026-12-25, in the CI run on
a clean clone of the commit "Top-level compiler: fold = F draws stack units in F strips, stacked dummies strapped
to the bulk, every pin carried to the outline on met2; the analysis folds each stack and estimates the route per
settling node on the map's floorplan; report writer in analysis/report.py; review rows P1 to P4 and F1 to F5".
Its verdict was `SIGNOFF PASS arrays`, and the mirror rows read as in the run before the folds. Every
specification row was judged on the netlist extracted by Magic, capacitance only. The cells gave these figures:

| array | drc | lvs | lef size (um) | area (um²) | wiring (fF) |
|---|---|---|---|---|---|
| nmirror1234 | clean | 28 devices, 5 ports | 89.385 x 46.72 | 4176.1 | 156.7 |
| pmirror1234 | clean | 28 devices, 5 ports | 90.045 x 47.38 | 4266.3 | 627.9 |
| native_quad | clean | 16 devices, 6 ports | 25.985 x 29.82 | 774.9 | 38.1 |
| nstack12 | clean | 30 devices, 3 ports | 128.805 x 29.12 | 3750.8 | 86.3 |
| native_pair_double | clean | 40 devices, 7 ports | 113.945 x 60.1 | 6848.1 | 223.8 |
| vref_loop | clean | 24 devices, 5 ports | 68.505 x 53.02 | 3632.1 | 103.9 |
| vref_bias | clean | 18 devices, 2 ports | 68.055 x 18.22 | 1240.0 | 16.4 |
| vref_pairs | clean | 32 devices, 7 ports | 90.585 x 61.02 | 5527.5 | 229.6 |
| vref_top | clean | 9 devices, 2 ports | 67.365 x 17.68 | 1191.0 | 139.7 |
| vref_mirror | clean | 30 devices, 8 ports | 52.725 x 50.08 | 2640.5 | 424.4 |
| vref_cascode1 | clean | 16 devices, 8 ports | 27.845 x 34.48 | 960.1 | 141.5 |
| vref_cascode2 | clean | 16 devices, 8 ports | 27.845 x 34.48 | 960.1 | 141.0 |
| vref_cascode_bias | clean | 90 devices, 2 ports | 68.715 x 47.08 | 3235.1 | 379.6 |
| vref_startup | clean | 12 devices, 4 ports | 32.565 x 18.16 | 591.4 | 85.3 |
| vref_leak | clean | 72 devices, 2 ports | 68.055 x 39.9 | 2715.4 | 35.2 |

DRC ran the KLayout deck and Magic's full rules. LVS compared device kinds and sizes, so a native unit that Magic
read as a 5 V nfet would fail. nstack12's 30 devices are 15 units of two gates each, and vref_cascode_bias's 90
are nine units of ten. vref_leak's 72 are twelve units of six. signoff counts every unit, dummies included, and
drops the shorted dummies before it matches, so each array also matches a schematic of its active devices
alone. Every LEF covered all its metal under a pin or an obstruction, and every pin reached the outline on its
met2 stub. The wiring column is signoff's sum over every net, supplies and wells included: most of
vref_cascode_bias's 380 fF is its vdd well. Folding took vref_cascode_bias from 620.865 x 11.44 um and 935 fF,
vref_leak from 374.205 x 13.5 um and vref_bias from 128.205 x 12.52 um to the outlines above.

The mirror benches gave the rows below.

| row | limit | figure | conditions |
|---|---|---|---|
| ratio_err | at most 0.5 % | 5.75e-06 % worst (ss, 27 °C) | nmirror1234, 1 nA into MA, outputs at v(g), tt, ss and ff at -20, 27 and 80 °C |
| ratio_vds | at most 11.9 % | 6.188 % worst (ff, -20 °C) | nmirror1234, as ratio_err with the outputs at 0.5 V and then 4.5 V |
| ratio_d_mismatch | at most 0.0288 | 0.0262 | nmirror1234, sigma/mean of I_MD / (4 I_MA), 40 fixed-seed samples at tt, 27 °C |
| pmirror_ratio_err | at most 0.5 % | 6.0e-04 % worst (ff, -20 °C) | pmirror1234, as ratio_err with the outputs at the diode's VSD |
| pmirror_ratio_vsd | at most 46.8 % | 37.73 % worst (ff, -20 °C) | pmirror1234, as ratio_vds with VSD 0.5 V and then 4.5 V |
| pmirror_ratio_d_mismatch | at most 0.0456 | 0.0445 | pmirror1234, as ratio_d_mismatch |
| faults | each caught | 3 of 3 caught | tiler_off_centroid by `make check-layout` ("off centroid"), netlister_three_units and dummy_inner_floating by lvs |

Each mismatch limit is 1.25 times Pelgrom's prediction, 0.02307 for the nfet and 0.03651 for the pfet, which
`benches/README.md` derives. Forty samples give the sigma to about 11 % (one standard error). The pfet's figure
lies 22 % over its prediction, close to its limit. Seeds 41 to 440 of the same extracted decks, run once with
ngspice outside signoff, gave 0.0372 for the pfet and 0.0234 for the nfet, within 2 % of the predictions, so the
forty fixed seeds draw high for both mirrors. On the schematics, 300 samples gave 0.0232 for the nfet and 0.0390
for the pfet (`benches/README.md`, sections 1.6 and 2.4).

The ratio error of identical units at equal VDS is ngspice's numeric residue. The kit's models carry no
layout-dependent term that the extracted netlist could feed, so the row stands for an array whose units differ.
The rows at unequal drain voltages can fail: each limit is 1.25 times a first-order estimate from the units'
gds / ID at the worst corner (`benches/README.md`, sections 1.7 and 2.5), and a leak between g and an output
fails them. The pfet's ratio moves about six times as far as the nfet's over the same drain swing.
The thirteen arrays without a bench are judged by DRC, LVS and the layout checks only, and signoff notes them as
cells that no bench measured.

Some checks were not run in that sign-off, each for its reason:
- antenna rules, since signoff runs none ("note: antenna rules are not run");
- density rules, which signoff runs only on a cell marked as a finished tile (`density = true`), and an array is
  none.

## 4. Hand analysis

`make analysis` sizes the reference before its schematic is drawn. It sweeps single devices of the three types in
ngspice through spicelib (tt, ss and ff at -20, 0, 27, 55 and 80 °C), and the cascode bias's diode stacks whole,
fits equation (2) of "Nano-Watt Voltage References for High Supply Voltages" to them decade by decade, writes the
paper's relations in sympy, and solves the core numerically on the swept curves, with body effect and the low-VDS
term kept. A search over the device types of M1 and the pairs, the loop ratio M8:M10, M9's stack and every pair's
unit counts picks the sizing, and the four best are run again in ngspice as a core with ideal mirrors. Every group
is placed by `spotmatch place` as it is searched, and a group that does not place is not kept. The cascodes and
their bias are then sized for 4 VT on every mirror and cascode device at 2.5 V, and the core with its cascoded
mirrors is run in ngspice at every corner. The run writes `analysis/sizing.toml` (each group, its array, unit
and counts, the alive bound) and `analysis/report.md` (every fit, relation, table and budget). Both are generated
and committed; the analysis is edited, never these files.

The chosen sizing is summarised below. Each group is one spotmatch array, named in the second column.

| group | array | device | unit W/L (um) | devices and units |
|---|---|---|---|---|
| loop | vref_loop | nfet_g5v0d10v5 | 2.5 / 20 | M8 3, M10 1, MCS 1 |
| bias | vref_bias | nfet_05v0_nvt | 1 / 20, stack 2 in 2 strips | M9 1 |
| pairs | vref_pairs | nfet_g5v0d10v5 | 2.5 / 20 | M2 1, M3 2, M4 1, M5 3, M6 1, M7 3 |
| top | vref_top | pfet_g5v0d10v5, own n-well on vref | 2.5 / 20 | M1 1 |
| mirror | vref_mirror | pfet_g5v0d10v5 | 2.5 / 8 | M11 to M16, 2 each |
| cascode1 | vref_cascode1 | pfet_g5v0d10v5 | 2.5 / 4 | MC11, MC12, MC13, 1 each |
| cascode2 | vref_cascode2 | pfet_g5v0d10v5 | 2.5 / 4 | MC14, MC15, MC16, 1 each |
| cascode bias | vref_cascode_bias | pfet_g5v0d10v5 | 0.42 / 20, stack 10 in 10 strips | MCB 1 |
| startup | vref_startup | pfet_g5v0d10v5 | 0.42 / 8 | MS1 1, MS3 1 |
| leak | vref_leak | nfet_05v0_nvt | 0.42 / 20, stack 6 in 6 strips | MS2 1, MS4 1 |

Six single-unit mirror devices do not place, so the mirror has two units a device (6 x 5 slots). The cascodes set
no ratio and are split into two arrays of three. The start-up's two groups are chosen, not searched. Each
stacked group is then folded to the least outline area within 3:1 that `spotmatch place` gives, or the squarest
where none is (vref_bias, 3.74:1 in two strips).

The predictions below come from `make analysis` on the commit "Analysis: every group placed by spotmatch, the
mirror doubled, cascodes and their bias sized for 4 VT". Section 5 sets them beside the schematic.

| figure | predicted | row's limit |
|---|---|---|
| Iq at ff, 80 °C, 5 V | 15.4 nA | at most 20 nA |
| I_BIAS at ss, -20 °C, 3.3 V | 8.61 pA | none |
| TC, core with ideal mirrors in ngspice, tt / ss / ff | 63 / 94 / 116 ppm/°C | at most 200 (stretch 100) |
| sigma/mean of VREF (Pelgrom), worst over corners and -20, 27, 80 °C | 0.0088 at tt, -20 °C | at most 0.015 |
| least mirror VSD at 2.5 V, ss, -20 °C, numerical and ngspice core | 90.6 and 91.2 mV (4.15 VT) | none; the design keeps 4 VT |
| line, numerical end-point and ngspice core whole range, worst | 0.201 and 0.292 %/V | at most 0.5 %/V |
| alive bound on the supply current | 25.2 pA, 2.4 times over dead and under live | between the two |

The settling, route and area figures below come from `make analysis` on the commit that drew the block, with
every array and the block extracted as that commit draws them. The settling table counts the
arrays' extracted capacitance as well as the gates. Every node meets the tau limit of 3.8 ms, vp with the least
room (11 fF left for its route). Seven nodes cannot slew within the startup row's 19 ms on I_BIAS alone at ss,
-20 °C, vref among them with M1's 127 fF well. The start-up has to pull them, and section 7.2 of the report
gives the current each needs. The same section estimates the route on the floorplan of `layout/vref_map.toml`,
12.8 fF on vp against its 11.4 fF of room and 4.6 to 14.8 fF on the other eight nodes, and sets the drawn
block's route beside it: 11.0 fF on vp, inside its room by 0.3 fF, and 6.0 to 14.2 fF elsewhere. The arrays take
22 693 um² of the area row's 50 000 um² (section 7.7 of the report). The numerical line reads 26 to 40 % under the
ngspice core, for the reason in section 7.4 of the report. The paper's own sizes (its Table I) miss on SKY130:
with a 5 V nfet as M9 the bias current is femtoamps, and with a native M9 it is microamps.

## 5. The reference's schematic

`xschem/vref.sch` holds the reference as transistors of the three devices: the bias loop M8, M9 and M10, the
stack M1 to M7, the mirror M11 to M16 with its cascodes MC11 to MC16 and their bias MCB and MCS, and the start-up
MS1 to MS4. `make schematic` types the sheet out of `analysis/sizing.toml`, each device with `mult` equal to its
units and each stacked unit as a chain of its own, and a test holds the sheet to the script. `make netlist` writes
`build/netlist/vref.spice` with xschem, whose subcircuit is `vref vdd vss vref`. `doc/vref_schematic.md` is the
schematic's datasheet: its circuit, ports, start-up, results and the analysis set beside it.

The start-up senses the loop. While no current flows MS3 injects into the loop, and once the loop runs the sensor
MS1 turns it off, so every bench's operating point is the live one without `.ic` or `.nodeset`. Once locked it
takes under 0.7 % of Iq at every corner.

The benches iq, tc, line, mc, psrr and startup (`benches/README.md`) judge the rows at tt, ss and ff. In the CI
run of section 3, before the block was drawn, `signoff run signoff/vref.toml` ran them on the schematic and gave
these figures. Section 6 gives them after extraction.

| row | limit | worst on the schematic | where |
|---|---|---|---|
| iq | at most 20 nA | 15.46 nA | ff, 80 °C, 5 V |
| tc | at most 200 ppm/°C | 115.9 ppm/°C | ff, 3.3 V |
| line | at most 0.5 %/V | 0.293 %/V | ss, 80 °C |
| psrr | at most -40 dB | -43.66 dB | ss, -20 °C, 5 V |
| startup | at most 1 % | 0.146 % | ss, -20 °C, 100 fF |
| mismatch | sigma/mean at most 0.015 | 0.0106 | tt, -20 °C |
| tc_100 (stretch) | at most 100 ppm/°C | 115.9 ppm/°C, missed | ff, 3.3 V |

`make settling` runs the startup ramp at ss, -20 °C with the arrays' extracted capacitance and times each slow
node, and `make crossings` runs iq, line and startup once at the crossings of process, supply and temperature
(`signoff/crossings.toml`, outside CI). The settling study is in the schematic's datasheet, section 7, and the
crossings in `doc/vref_crossings.md`. Node x settles late, and iq misses at sf, 80 °C; both stay on
`signoff/pending`.

## 6. The reference's layout

`make top` places the ten arrays of `layout/vref_map.toml` in two columns about one vertical channel and routes
them, and writes `build/gds/vref.gds` (`layout/vref_top.py`, KLayout's Python module). The map gives each column's
order and which arrays are mirrored, and no coordinate. Every gap comes from the arrays' placement reports: 2.0 um
between any two HV n-wells, so 1.4 um between two pfet arrays, and 0.7 um elsewhere. Each net that joins two arrays
has one met3 track in the channel, 0.33 um wide on a 0.63 um pitch, and each array's met2 stubs reach their
tracks through a via2. The ports vdd, vss and vref are labelled on their tracks. The block is 172.2 x 202.6 um,
34 895 um², and `doc/vref_layout.md` is its datasheet, with the floorplan's picture (`make picture`).

`signoff run signoff/vref.toml` takes the block as the cell vref. Its drc passes KLayout's deck and Magic's full
rules, and its lvs matches 48 devices and 3 ports against `build/netlist/vref.spice` with sizes. Every row then
runs on the extracted netlist, and both circuit faults build, place, route and are caught there. The run ends
`SIGNOFF OPEN` on supply rejection, which misses at ss from -20 °C to 10 °C and at tt at -20 °C and -10 °C, and the
row stays on `signoff/pending`. In the CI run on a clean clone of the commit "The reference laid out whole"
(`doc/design_review.rst`, section 16) the rows gave these figures after extraction:

| row | limit | worst after extraction | where |
|---|---|---|---|
| iq | at most 20 nA | 15.46 nA | ff, 80 °C, 5 V |
| tc | at most 200 ppm/°C | 115.9 ppm/°C | ff, 3.3 V |
| line | at most 0.5 %/V | 0.293 %/V | ss, 80 °C |
| psrr | at most -40 dB | -26.08 dB, missed | ss, -20 °C, 3.3 V |
| startup | at most 1 % | 0.347 % | ss, -20 °C, 100 fF |
| mismatch | sigma/mean at most 0.015 | 0.0084 | tt, -20 °C |
| area (stretch) | at most 50 000 um² | 34 895 um² | the block |
| tc_100 (stretch) | at most 100 ppm/°C | 115.9 ppm/°C, missed | ff, 3.3 V |

The same netlist with its capacitors taken out reads -44.72 dB at ss, -20 °C, the schematic's figure, so the
wiring's capacitance on the loop's picoamp nodes sets the psrr miss (`doc/vref_layout.md`, section 6).
`make block-capacitance` stores the block's per-node capacitance in `analysis/block.toml`, from which the analysis
takes the drawn route (section 4).

## 7. Use

A fresh clone needs two commands, run from the repository's root:

    make         # every view, then the sign-off of the arrays and of the reference
    make test    # all that CI runs: views, layout checks, Rust and Python tests, sign-off, the open list

Both work with an empty HOME once `RUSTUP_HOME` names the machine's rustup folder. The first run creates the
venv `build/venv` from `requirements.txt` and lets cargo fetch the crates, and every Python step runs the venv's
interpreter. `.ci/run` installs the Debian packages for make and patch, gives cargo a `CARGO_HOME` of its own and
calls `make test`.

`make test` runs three sign-offs, and each verdict is the last line of its own `signoff run`. They come in this
order: `SIGNOFF PASS array-pair3` (the spec of section 2.1, by `make array`), then `SIGNOFF PASS arrays`, then
`SIGNOFF OPEN vref`. The open list `signoff/pending` is printed last, under the line `== signoff/pending: what
is open ==`, so the verdicts stand just above it. `grep '^SIGNOFF'` on the output gives all three.

The other targets are these:

| target | what it does |
|---|---|
| `make views` | every view (`build/arrays/*.spice`, `*.gds`, `*.lef`, `*.report.md`), the reference's netlist and its block `build/gds/vref.gds`, no sign-off (the faults' build) |
| `make top` | the block `build/gds/vref.gds` from the arrays and the map |
| `make picture` | the floorplan's picture `doc/vref_floorplan.png` from the block |
| `make check-layout` | the layout checks on `build/arrays` as it stands |
| `make analysis` | the hand analysis, into `analysis/sizing.toml` and `analysis/report.md` |
| `make specs` | the reference's array specs from `analysis/sizing.toml` |
| `make capacitance` | the reference's arrays extracted into `analysis/capacitance.toml` |
| `make block-capacitance` | the block extracted into `analysis/block.toml` |
| `make schematic` | the reference's xschem sheet from `analysis/sizing.toml` |
| `make netlist` | `build/netlist/vref.spice` from the sheet, with xschem |
| `make analysis-schematic` | the analysis's figures against the schematic, in `build/schematic` |
| `make settling` | each slow node after the supply ramp at ss, -20 °C, in `build/settling` |
| `make crossings` | iq, line and startup at the crossings, outside CI (`signoff/crossings.toml`) |
| `make array SPEC=FILE` | one's own array, built into `build/own/STEM`, checked and signed off (section 7.1) |

### 7.1 One's own array

A designer's array is written as in section 2.1, placed, then built and signed off:

    target/release/spotmatch place my_pair.toml    # outline, slot grid and centroids, nothing written
    make array SPEC=my_pair.toml                   # build, layout checks and sign-off into build/own/my_pair

`spotmatch place` prints the outline, the grid and the centroids as the placement report gives them, and refuses
what build refuses, spec and placement alike. Trying each fold of a stack with it shows the outline each gives. `make array` builds the spec into `build/own/STEM`, where STEM is the spec's
file name without `.toml`, and runs the layout checks of section 2.5 on that folder. `benches/own_array.py` then
writes a bench and a sign-off configuration into the same folder, and `signoff run` judges the array by DRC,
LVS, its LEF, its extraction and one row. The row `unit_match` holds each device's current per unit within 0.5 %
of one unit drawn from the kit's model at the same bias (`benches/README.md`, section 9). The target fails unless
the last line is `SIGNOFF PASS array-NAME`, where NAME is the spec's `name`. The verdict and every item stand in
`build/own/STEM/signoff.txt`, and signoff's logs in `build/signoff/array-NAME`.

`make` empties `build/arrays`, `build/netlist` and the block's GDS only, which hold what it builds from the
repository's specs and sheet, so `build/own` survives it. `make clean` removes all of `build`.

`target/release/spotmatch build SPEC.toml... -o FOLDER` writes the four views of each spec into FOLDER. A spec
that is refused names its file, line and reason, and then nothing is written for any of them. Two specs whose
cell names are equal, or equal but for case, are refused together. `spotmatch --help` lists the commands.

## 8. Tools the project needs

The project runs on the tools below.

| tool | for |
|---|---|
| `signoff`, on the machine (`signoff help`) | the project's sign-off: DRC with the KLayout and Magic decks, LVS with Magic and Netgen, extraction, every specification row after extraction, planted faults |
| Rust 1.95.0 (`rust-toolchain.toml`) with the crates gds21, lef21, toml, serde and clap | the array compiler |
| ngspice 45, Magic, Netgen, KLayout | run by signoff, and ngspice by the bench tests too |
| xschem 3.4.7 | the reference's netlist from its sheet |
| SKY130 in `$PDK_ROOT/sky130A` | models (`libs.tech/combined/sky130.lib.spice`) and rule decks |
| Python 3.11 with pytest, klayout, numpy, sympy and spicelib (`requirements.txt`), in `build/venv` | the layout checks, the hand analysis and every Python test |

Every package named here is served by its registry, so nothing stands in for one.

## 9. Repository

The repository is laid out as follows.

| path | what |
|---|---|
| `src/` | spotmatch: `spec.rs` reads and refuses specs, `place.rs` places units about a common centroid inside a dummy ring, `kit.rs` holds layers and rules, `draw.rs` draws units, straps, trunks, rings and wells, `netlist.rs` writes one line a unit, `gds.rs` writes the layout, `lef.rs` the LEF abstract, `report.rs` the placement report, `main.rs` the command line |
| `checks/` | the layout checks (`python -m checks.layout FOLDER`) |
| `analysis/` | the hand analysis (`python -m analysis BUILD OUT`): `sweep.py`, `fit.py`, `model.py`, `relations.py`, `sizing.py`, `budgets.py`, `benches.py`, `kit.py`, `placement.py`, `specs.py` (the array specs and the map's check), `capacitance.py` (the extraction's reader), `route.py` (the route's estimate and its extracted figure), `block.py` (the block's per-node capacitance), `startup.py` (the start-up's groups), `schematic.py` (the analysis against the schematic), and the generated `sizing.toml`, `capacitance.toml`, `block.toml` and `report.md` |
| `arrays/` | array specs, the reference's `vref_*.toml` generated |
| `layout/` | `vref_map.toml`, every device of the reference in its array and the floorplan; `floorplan.py`, which places the arrays and plans the channel; `vref_top.py`, which draws the block; `vref_picture.py`, which draws its picture |
| `xschem/` | `vref.sch` (generated by `vref_sch.py`), `vref.sym` and `xschemrc`, which finds the kit's symbols under `$PDK_ROOT` |
| `benches/` | ngspice decks, and `benches/README.md` with each bench's parts, figures and runs |
| `signoff/` | `arrays.toml`, `vref.toml`, `vref.limits.toml` (a locked copy of the reference's specification) and `pending` (what is open) |
| `tests/` | Rust and Python tests, with their inputs in `tests/cases/` and the fault patches in `tests/cases/faults/` |
| `doc/` | the datasheets of the schematic and the block (`vref_schematic.md`, `vref_layout.md` with `vref_floorplan.png`) and the crossings (`vref_crossings.md`) |
| `doc/design_review.rst` | each review finding and the test or run that holds it |
