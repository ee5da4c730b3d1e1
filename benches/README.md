# Benches

The benches are ngspice decks that signoff runs over corners, temperatures and mismatch samples. signoff supplies
the models, the temperature, the seed, `{vdd}` and the cells' netlists, and a deck has none of its own.

## 1. mirror1234

The bench measures the current ratios of the 1:2:3:4 nfet mirror nmirror1234. It drives 1 nA into the diode MA and
holds every output at the diode's VDS, then at 0.5 V and at 4.5 V. The deck is `benches/mirror1234.sp`, and
signoff runs it as bench `mirror1234` of `signoff/arrays.toml`.

### 1.1 Parts

The deck holds the following parts.

| part | nodes | what it does |
|---|---|---|
| `Xdut` | g, o2, o3, o4, vss | the array compiler's subcircuit nmirror1234 |
| `Vsup` | vdd | puts `{vdd}` on vdd |
| `Iin` | vdd into g | 1 nA into the diode |
| `Eo2`, `Eo3`, `Eo4` | o2f, o3f, o4f | hold o2, o3 and o4 at v(g), so every unit has the diode's VDS, and at gain 0 hold o2f, o3f and o4f at 0 V |
| `Vo2`, `Vo3`, `Vo4` | o2f to o2, o3f to o3, o4f to o4 | 0 V in series with each output, whose currents are I_MB, I_MC and I_MD, and later -0.5 V and -4.5 V, which put the outputs at 0.5 V and 4.5 V |
| `Vss` | vss | holds vss at 0 V, and I_MA = i(Vss) - I_MB - I_MC - I_MD |

The cell holds four devices and its dummies, as the following table gives.

| device | units | drain |
|---|---|---|
| MA | 1 | g, as a diode |
| MB | 2 | o2 |
| MC | 3 | o3 |
| MD | 4 | o4 |
| dummies | 18 | vss, as every terminal is |

A unit is one `sky130_fd_pr__nfet_g5v0d10v5` with W = 2.5 um and L = 20 um, written one line a unit with
`mult=1 m=1`.

### 1.2 Inputs

signoff supplies the following inputs.

| input | value |
|---|---|
| corner | tt, ss, ff |
| temperature | as the run sets it |
| `{vdd}` | 3.3 V |
| mismatch seed | as the run sets it |
| `[spice] options` | `gmin=1e-15 abstol=1e-16` |

The deck runs one `op` for the figures at matched VDS, three more for `m_vt_mv` and two for the figures at 0.5 V and
4.5 V, on one ngspice thread.

### 1.3 Figures

The deck prints each figure as a line "name = number", which signoff reads. The following table gives each figure
and the row of `signoff/arrays.toml` that judges it.

| figure | definition | unit | row |
|---|---|---|---|
| `ratio_err_pct` | max over k = 2, 3, 4 of \|I_k / (k I_MA) - 1\| x 100 (MB, MC, MD) | % | `ratio_err`, at most 0.5 |
| `ratio_b` | I_MB / (2 I_MA) | 1 | none |
| `ratio_c` | I_MC / (3 I_MA) | 1 | none |
| `ratio_d` | I_MD / (4 I_MA) | 1 | `ratio_d_mismatch`, sigma/mean of 40 samples, at most 0.0288 |
| `vg_v` | v(g) | V | none |
| `m_vt_mv` | m VT = ID / gm of a unit at fixed VDS, at 1 nA | mV | none |
| `ratio_vds_low_pct` | I_k / (k I_MA) - 1 of the largest magnitude over MB, MC, MD, with its sign, x 100, outputs at 0.5 V | % | none |
| `ratio_vds_high_pct` | the same with the outputs at 4.5 V | % | none |
| `ratio_vds_pct` | the larger magnitude of the two | % | `ratio_vds`, at most 11.9 |

The diode's dVGS / d ln I over Iin = 0.95 to 1.05 nA gives ID / (gm + gds). The deck takes gds / ID apart, from
MD's current with o4 moved up by 5 % of v(g). Then m_vt_mv = 1000 / ((gm + gds) / ID - gds / ID).

For the last two operating points the deck sets Iin back to 1 nA, drops Eo2 to Eo4 to gain 0 and sets Vo2 to Vo4,
so that every output sits at 0.5 V and then at 4.5 V while the diode keeps its own VDS. Each side keeps its sign,
so a current that rises with VDS reads negative at 0.5 V and positive at 4.5 V. If either operating point fails,
ngspice goes on without its vectors, and `ratio_vds_pct` is not printed.

On a schematic all units are identical at equal VDS, so `ratio_err_pct` is ngspice's numeric residue, under
1e-5 % (run 3). The row judges the extracted layout. Away from the diode's VDS the units' output conductance
shows, and so does any leak between g and an output, which `ratio_vds_pct` reads (section 1.7).

### 1.4 Alive guard

The deck prints figures only if v(g) is within 0.2 to 2.5 V and I_MA is within 1 % of 1 nA at matched VDS. The
guard covers the figures at 0.5 V and 4.5 V too. A live mirror has v(g) of 0.510 to 0.741 V over tt, ss, ff and
-20 to 80 C (run 3). Outside the guard the deck prints a line without " = ", the rows have no value, and so they
fail.

### 1.5 Pelgrom prediction

The bar of `ratio_d_mismatch` comes from Pelgrom's prediction at tt, 27 C and 1 nA a unit, in the following steps.

1. The kit's mismatch terms of `sky130_fd_pr__nfet_g5v0d10v5` are in the models of the sky130 kit, section
   `tt_mm`, which signoff loads for a sample. There is one, on the threshold:
   `delvto += sw_mm_vth0 x mismatch_factor x MC_MM_SWITCH x AGAUSS(0, 1, 1) / sqrt(l x w x mult)`,
   with sw_mm_vth0 = 8.2 mV, mismatch_factor = 1, and l and w in um. The tox term beside it is commented out. No
   term acts on mobility, k1 or any other parameter. The kit's models apply mismatch per instance, and ngspice's
   `m` does not divide it.
2. One 2.5/20 unit has sigma(VTH) = 8.2 mV / sqrt(2.5 x 20 x 1) = 8.2 / 7.071 = 1.160 mV.
3. Each instance draws its own AGAUSS. MD (4 units in parallel, equal currents) follows the mean of 4, so
   1.160 / sqrt(4) = 0.580 mV. MA has 1.160 mV.
4. sigma(mean VTH of MD - VTH of MA) = sqrt(0.580^2 + 1.160^2) = 1.160 x sqrt(1.25) = 1.297 mV.
5. In subthreshold, d ln(I_MD / I_MA) = -(mean dVTH of MD - dVTH of MA) / (m VT), with m VT = ID / gm at fixed
   VDS. The outputs' VDS follows v(g), so the diode's gds drops out.
6. m VT = 56.20 mV at tt, 27 C, 1 nA and VDS = 0.630 V (`m_vt_mv`, run 3). With VT = kT/q = 25.86 mV at
   300.15 K, m = 2.173. The effective m of about 1.84 near 27 C from a 100x current step at VDS = 2 V (the device
   table of the project's plan) is not the local slope at 1 nA and VDS = 0.630 V.
7. The kit has no current-factor term for this device.
8. The prediction is sigma/mean(ratio_d) = 1.297 mV / 56.20 mV = 0.02307.
9. The row's bar is 1.25 x 0.02307 = 0.02884, which is 0.0288 to 3 significant figures.

### 1.6 Runs

Every run below used the schematic netlist `build/arrays/nmirror1234.spice` (`--schematic`). At the time of runs 1,
2 and 4 that file was a stand-in of 10 units and 18 dummies in the form that the array compiler writes. Run 3 was
repeated on 2026-12-24 on the netlist that spotmatch writes, from the commit that added this sentence, and gave the
same nine rows to the digits in its table. The runs used ngspice 45 with one thread a simulation and `-j 3`, from
the project's root.

1. `signoff sim signoff/arrays.toml mirror1234 --schematic -j 3` met both rows on the schematic. `ratio_err` gave
   9 values of 1.45e-07 to 3.29e-06 %. `ratio_d_mismatch` was 0.02584 (40 samples, tt, 27 C).
2. `signoff sim signoff/arrays.toml mirror1234 --corner tt --schematic --samples 40 -j 3` gave `ratio_d`
   sigma/mean 0.02584, 1.12 x the prediction and under the bar 0.0288. Over the same 40 samples `vg_v` has sigma
   1.33 mV against MA's 1.160 mV, so these seeds draw MA 15 % wide. `m_vt_mv` ran from 56.197 to 56.209 mV.
3. `signoff sim signoff/arrays.toml mirror1234 --schematic --corner tt,ss,ff --at temp=-20,27,80 --samples 0 -j 3`
   gave the following figures.

   | corner | temp (C) | ratio_err_pct (%) | vg_v (V) | m_vt_mv (mV) |
   |---|---|---|---|---|
   | tt | -20 | 2.45e-06 | 0.720 | 48.87 |
   | tt | 27 | 1.45e-07 | 0.630 | 56.20 |
   | tt | 80 | 1.54e-06 | 0.532 | 61.64 |
   | ss | -20 | 2.20e-06 | 0.741 | 48.92 |
   | ss | 27 | 2.67e-06 | 0.651 | 56.21 |
   | ss | 80 | 3.29e-06 | 0.554 | 61.72 |
   | ff | -20 | 2.90e-07 | 0.699 | 48.87 |
   | ff | 27 | 1.73e-06 | 0.608 | 56.16 |
   | ff | 80 | 2.34e-06 | 0.510 | 61.56 |

4. `signoff sim signoff/arrays.toml mirror1234 --corner tt --schematic --samples 300 -j 3` gave `ratio_d`
   sigma/mean 0.02321, 1.006 x the prediction.

### 1.7 Ratios at other drain voltages

The bar of `ratio_vds` comes from the units' output conductance, in the following steps.

1. A unit's current moves with its drain by d ln ID / dVDS = gds / ID. The deck reads it near v(g) as
   `gds_per_id`, from MD's current with o4 raised by 5 % of v(g).
2. To first order a unit held at V carries ID x (1 + gds / ID x (V - v(g))), and its ratio error is
   gds / ID x (V - v(g)).
3. Over tt, ss, ff and -20 to 80 C, gds / ID runs from 0.01821 /V (ss, -20 C) to 0.02380 /V (ff, 80 C).
4. The largest prediction is at ff, 80 C. There v(g) = 0.510 V, so the outputs at 4.5 V sit 3.990 V above the
   diode's VDS, and 0.02380 /V x 3.990 V = 0.09496, an error of 9.496 %. At 0.5 V the largest is -0.44 %, at ss,
   -20 C.
5. The row's bar is 1.25 x 9.496 % = 11.87 %, which is 11.9 % to 3 significant figures.

The kit's gds / ID is not constant over the drain's range. A one-off DC sweep of o4 at tt, 27 C gave 0.0198 /V at
v(g), about 0.0100 /V at 2 V and 0.031 /V at 4.5 V, so the first-order prediction lies 1.1 to 1.7 times over the
figures at 4.5 V. At 0.5 V the figures lie up to 1.2 times over the prediction, all of them under 0.6 %.

`signoff run signoff/arrays.toml --only spec -j 2 -v` with signoff 1.6c, on the extracted layout, met the row at
all nine points and gave the figures of the following table. Its prediction column takes `gds_per_id` at the same
point, printed by a copy of the deck on the same netlists.

| corner | temp (C) | vg_v (V) | ratio_vds_low_pct (%) | ratio_vds_high_pct (%) | prediction at 4.5 V (%) |
|---|---|---|---|---|---|
| tt | -20 | 0.720 | -0.497 | 6.144 | 7.06 |
| tt | 27 | 0.630 | -0.294 | 5.722 | 7.46 |
| tt | 80 | 0.532 | -0.078 | 5.443 | 8.87 |
| ss | -20 | 0.741 | -0.536 | 6.102 | 6.85 |
| ss | 27 | 0.651 | -0.335 | 5.679 | 7.15 |
| ss | 80 | 0.554 | -0.126 | 5.392 | 8.37 |
| ff | -20 | 0.699 | -0.456 | 6.188 | 7.26 |
| ff | 27 | 0.608 | -0.251 | 5.767 | 7.80 |
| ff | 80 | 0.510 | -0.026 | 5.497 | 9.50 |

`ratio_vds_pct` is the 4.5 V figure at every point, at most 6.188 % at ff, -20 C, 52 % of the bar.

`tests/test_mirror_bench.py` gives the stand-in's outputs a programmed gds / ID, and the deck reads the hand
values at both voltages. On the schematic netlist at tt, 27 C the deck gives -0.2939 % and 5.722 %, under 1e-4 %
from one unit of the kit's device whose gate sits on a 1 nA diode and whose drain is at 0.5 V and 4.5 V. A 1 Mohm
leak from g to o2 on the stand-in reads -30.9 % at 0.5 V and 920 % at 4.5 V, and fails the row, where
`ratio_err_pct` reads 6e-12 %.

## 2. pmirror1234

The bench measures the current ratios of the 1:2:3:4 pfet mirror pmirror1234, as the first bench does for the
nfet mirror. It draws 1 nA out of the diode MA and holds every output at the diode's VSD, then at VSD 0.5 V and
4.5 V. The deck is `benches/pmirror1234.sp`, and signoff runs it as bench `pmirror1234` of `signoff/arrays.toml`
with the inputs of section 1.2.

### 2.1 Parts

The deck holds the following parts.

| part | nodes | what it does |
|---|---|---|
| `Xdut` | g, o2, o3, o4, vdd | the array compiler's subcircuit pmirror1234 |
| `Vsup` | vdd | puts `{vdd}` on vdd, and carries every unit's current |
| `Iin` | g to node 0 | 1 nA out of the diode |
| `Eo2`, `Eo3`, `Eo4` | o2f, o3f, o4f | hold o2f, o3f and o4f at v(g), and at gain 0 at 0 V |
| `Vo2`, `Vo3`, `Vo4` | o2 to o2f, o3 to o3f, o4 to o4f | 0 V in series with each output, whose currents are I_MB, I_MC and I_MD, and later v(vdd) - 0.5 V and v(vdd) - 4.5 V, which put the outputs at VSD 0.5 V and 4.5 V |

I_MA is read as -i(Vsup) less the three outputs, so an operating point whose currents do not balance fails the
guard. The units are `sky130_fd_pr__pfet_g5v0d10v5` of W = 2.5 um and L = 20 um, one line a unit, with 18
dummies whose every terminal is on vdd.

### 2.2 Figures

The figures are those of section 1.3, with `vsg_v` = v(vdd) - v(g) in place of `vg_v`. `ratio_err_pct` is judged
by row `pmirror_ratio_err` (at most 0.5 %) and `ratio_d` by `pmirror_ratio_d_mismatch` (sigma/mean of 40
samples, at most 0.0456). For gds / ID the deck lowers MD's drain by 5 % of VSG through Vo4, which raises MD's VSD
by that much. The guard passes when VSG lies within 0.2 to 2.5 V and I_MA within 1 % of 1 nA.

The figures at other drain voltages are `ratio_vsd_low_pct`, `ratio_vsd_high_pct` and `ratio_vsd_pct`, defined as
those of section 1.3 with VSD 0.5 V and 4.5 V in place of VDS. Row `pmirror_ratio_vsd` holds `ratio_vsd_pct` at
most 46.8 %. At VSD 4.5 V the outputs sit at 3.3 - 4.5 = -1.2 V, below node 0. The cell has no DC path to node 0,
so each unit sees only its VSD, and the simulation needs no higher supply.

`tests/test_pmirror_bench.py` runs the deck on a stand-in of a resistor and controlled sources. The resistor's
I / V slope gives m VT equal to VSG, and a resistor from vdd to o4 adds an output conductance. The deck's
`m_vt_mv` agrees with the hand calculation within 0.1 %, and a VSD step of the wrong sense would read about 15 %
low. Controlled sources from vdd to each output give the stand-in a programmed gds / ID, as in the nfet bench.

### 2.3 Pelgrom prediction

The bar of `pmirror_ratio_d_mismatch` follows the steps of section 1.5 with the pfet's numbers.

1. The kit's only mismatch term of `sky130_fd_pr__pfet_g5v0d10v5` is on the threshold, with sw_mm_vth0 = 12 mV.
   Its model file calls the value estimated. The tox term beside it is commented out.
2. One 2.5/20 unit has sigma(VTH) = 12 mV / sqrt(50) = 1.697 mV.
3. MD's four units average to 0.849 mV, and sigma(mean VTH of MD - VTH of MA) = 1.697 x sqrt(1.25) = 1.897 mV.
4. m VT = 51.97 mV at tt, 27 C, 1 nA and VSG = 0.895 V (`m_vt_mv`), so m = 2.010 at VT = 25.86 mV.
5. The prediction is 1.897 mV / 51.97 mV = 0.03651, and the bar is 1.25 x 0.03651 = 0.0456.

### 2.4 Runs

The runs below used ngspice 45 with one thread a simulation and `-j 2`, from the project's root, on the commit
"Pfet mirror bench: ratio and mismatch rows against the pfet's own Pelgrom prediction; the arrays' pending rows
closed".

1. `signoff sim signoff/arrays.toml pmirror1234 --schematic --corner tt,ss,ff --at temp=-20,27,80 --samples 0 -j 2`
   gave the following figures.

   | corner | temp (C) | ratio_err_pct (%) | vsg_v (V) | m_vt_mv (mV) |
   |---|---|---|---|---|
   | tt | -20 | 5.05e-04 | 0.988 | 44.36 |
   | tt | 27 | 4.55e-04 | 0.895 | 51.97 |
   | tt | 80 | 5.52e-04 | 0.789 | 60.05 |
   | ss | -20 | 5.55e-04 | 1.027 | 44.56 |
   | ss | 27 | 5.31e-04 | 0.934 | 51.80 |
   | ss | 80 | 6.19e-04 | 0.829 | 60.09 |
   | ff | -20 | 4.77e-04 | 0.949 | 44.88 |
   | ff | 27 | 4.49e-04 | 0.855 | 51.71 |
   | ff | 80 | 5.24e-04 | 0.749 | 60.01 |

   The ratio error of identical units is again ngspice's residue, a hundred times the nfet's but under 1e-3 %.
2. `signoff sim signoff/arrays.toml pmirror1234 --corner tt --schematic --samples 300 -j 2` gave `ratio_d`
   sigma/mean 0.0390, 1.07 x the prediction. Over the same samples `vsg_v` has sigma 1.78 mV against MA's
   1.697 mV.
3. `signoff run signoff/arrays.toml -v` on the extracted layout gave 0.0445 from its 40 samples, 1.22 x the
   prediction. The same deck with seeds 41 to 440, run once with ngspice outside signoff, gave 0.0372 (1.02 x).

### 2.5 Ratios at other drain voltages

The bar of `pmirror_ratio_vsd` follows the steps of section 1.7 with the pfet's numbers.

1. Over tt, ss, ff and -20 to 80 C, the deck's `gds_per_id` runs from 0.0804 /V (ss, 80 C) to 0.1054 /V (ff,
   -20 C), 5.5 to 5.7 times the nfet's at -20 C and 3.4 to 3.8 times at 80 C.
2. The largest prediction is at ff, -20 C. There VSG = 0.9485 V, so the outputs at VSD 4.5 V sit 3.5515 V beyond
   the diode's VSD, and 0.10542 /V x 3.5515 V = 0.3744, an error of 37.44 %. At VSD 0.5 V the largest is -5.49 %,
   at ss, -20 C.
3. The row's bar is 1.25 x 37.44 % = 46.80 %, which is 46.8 % to 3 significant figures.

The kit's pfet keeps gds nearly constant over the drain's range, so ID rises almost linearly with VSD. A one-off DC
sweep of o4 at tt, 27 C gave dI / dVSD of 0.092 to 0.098 times the diode's current a volt from VSG to 4.5 V, and the
first-order prediction lies within 1 % of the figures at every point.

The run of section 1.7 met the row at all nine points and gave the figures of the following table, with the
prediction column taken as there.

| corner | temp (C) | vsg_v (V) | ratio_vsd_low_pct (%) | ratio_vsd_high_pct (%) | prediction at 4.5 V (%) |
|---|---|---|---|---|---|
| tt | -20 | 0.988 | -5.150 | 37.10 | 36.80 |
| tt | 27 | 0.895 | -3.653 | 33.32 | 33.09 |
| tt | 80 | 0.789 | -2.358 | 30.12 | 30.00 |
| ss | -20 | 1.027 | -5.533 | 36.48 | 36.17 |
| ss | 27 | 0.934 | -3.997 | 32.79 | 32.55 |
| ss | 80 | 0.829 | -2.669 | 29.66 | 29.50 |
| ff | -20 | 0.949 | -4.763 | 37.73 | 37.44 |
| ff | 27 | 0.855 | -3.304 | 33.86 | 33.65 |
| ff | 80 | 0.749 | -2.043 | 30.58 | 30.49 |

`ratio_vsd_pct` is the 4.5 V figure at every point, at most 37.73 % at ff, -20 C, 81 % of the bar. It is 5.5 to
6.1 times the nfet's `ratio_vds_pct` at the same point.

On the schematic netlist at tt, 27 C the deck gives -3.652 % and 33.32 %, within 0.001 % of one unit of the kit's
device with its gate on a 1 nA diode and its drain 0.5 V and 4.5 V below vdd. A 1 Mohm leak from g to o2 on the
stand-in reads -66.6 % at VSD 0.5 V and 599 % at 4.5 V, and fails the row, where `ratio_err_pct` reads 3e-12 %.

## 3. iq

The bench measures the quiescent current of the nanowatt voltage reference vref and the start-up's share of it.
It runs one `op` at the conditions of row `iq`. The deck is `benches/iq.sp`, and signoff runs it as bench `iq` of
`signoff/vref.toml`, which includes the specification `signoff/vref.limits.toml`.

### 3.1 Parts

The deck holds the following parts, as do the decks of sections 4 to 8, where psrr and startup give Vsup an AC
value or a ramp beside its DC one.

| part | nodes | what it does |
|---|---|---|
| `Xdut` | vdd, 0, vref | the cell vref, whose ports are vdd, vss and vref |
| `Vsup` | vdd | puts `{vdd}` on vdd, and -i(Vsup) is the supply current Iq |
| `Cload` | vref to 0 | `{cload}`, which the deck's `.param cload=0` sets to 0 |

The cell is the netlist that signoff extracts from the block's layout `build/gds/vref.gds`, and a test or a run
without a layout gives it the schematic netlist `build/netlist/vref.spice`. The output drives only gates, at most
100 fF and no DC current, so the DC decks leave `cload` at 0. No deck sets `.ic` or `.nodeset`, and the start-up
alone brings the operating point to the live state.

The deck measures the share of two start-up devices of the cell, which the following table gives.

| device | drain | gate | source and body | what it does |
|---|---|---|---|---|
| MS1 | sense | vp | vdd | senses the loop on vp, and once locked carries the sense branch down through MS2 |
| MS3 | a | sense | vdd | injects into a while sense is low, and once locked carries what it still injects |

Each is one `sky130_fd_pr__pfet_g5v0d10v5` of W = 0.42 um and L = 8 um. MS2 is a stack of six
`sky130_fd_pr__nfet_05v0_nvt` of W = 0.42 um and L = 20 um, with its gates on vss.

signoff renumbers the devices of an extracted netlist and keeps the schematic's net names, so the deck does not
probe MS1 and MS3 by name. It holds a replica of each, the same device with the schematic's instance parameters,
whose gate and drain E sources set to the block's own nets (`xdut.vp`, `xdut.sense` and `xdut.a`). Each replica
is fed from a supply of its own at `{vdd}`, `Vrep1` and `Vrep3`, so that Vsup carries none of its current. A cell
without one of those nets leaves an E source's input open, and ngspice stops on a singular matrix with no figure.

### 3.2 Inputs

signoff supplies the following inputs.

| input | value |
|---|---|
| corner | tt, ss, ff |
| temperature | -20, 27 and 80 C |
| `{vdd}` | 5 V |
| mismatch seed | none |
| `[spice] options` | `gmin=1e-15 abstol=1e-16` |

Branch currents are 5 pA to 2 nA, and ngspice's defaults (gmin 1e-12 S, abstol 1 pA) are not small beside them.
The deck runs one `op` on one ngspice thread.

### 3.3 Figures

The deck prints each figure as a line "name = number", which signoff reads. The following table gives each figure
and the row of `signoff/vref.limits.toml` that judges it.

| figure | definition | unit | row |
|---|---|---|---|
| `iq_na` | -i(Vsup), the supply current Iq | nA | `iq`, at most 20 |
| `vref_v` | v(vref) | V | none |
| `startup_pct` | (\|i(Vrep1)\| + \|i(Vrep3)\|) / Iq x 100 | % | none |

`startup_pct` is the start-up's share of Iq once locked. No row judges it, and the hand analysis counts it under
1 % of Iq (vref hand analysis, section 7.1). A replica's supply current is its device's whole draw from vdd, the
drain junction's included, where a probe of `id` reads the channel alone. On the schematic at tt, 27 C and 3.3 V
the two agree within 0.04 %. On the extracted netlist at ss, -20 C, where MS3's channel carries almost nothing,
the junction adds 1.6 % of the share.

`tests/test_vref_benches.py` runs the four decks with ngspice on a behavioural stand-in of the cell,
`tests/cases/vref/vref_standin.sp`. It holds a B source that sets VREF from temperature and supply, a current
source for Iq, and MS1 and MS3 wired as in the block, whose gate voltages B sources set so that each carries a
set current. On it the iq deck gives the known Iq and share. The share adds both pfets, whichever carries more,
and a stand-in without them stops ngspice with no figure. The same file runs the deck on the schematic netlist at
tt, 27 C and 3.3 V with the old probes by name beside the replicas, and holds each replica to its device.

`tests/test_vref_schematic.py` also runs the deck on the schematic netlist at tt, 27 C and 5 V, and compares
`startup_pct` with a second ngspice run, in which the share is the current of a copy of MS2's stack alone, drain
at 5 V, over Iq. The deck gives 0.406 % and the second run 0.408 %, and the test holds the share under 1 %.

### 3.4 Alive guard

The deck prints figures only if v(vref) is within 0.4 to 2.5 V and Iq is above 25.25 pA. The current bound is the
hand analysis's, the geometric mean of the most current that a dead block draws, 10.7 pA, and the least that a
live one draws, 59.5 pA (vref hand analysis, section 7.6). `analysis/sizing.toml` holds it as `bound_a` in
`[alive]`, and `tests/test_vref_benches.py` holds every deck's bound to it within 0.1 %.

A dead reference prints no figure, only the line "iq: no figure, the reference is not alive", so the row has no
value and fails. The decks of sections 4 to 8 guard alike, each with its own name at the head of that line.

On the stand-in, the tests put VREF and Iq at 0.9 and 1.1 times each bound on every deck, and figures come from the
live side only. A garbled cell prints no figure on any deck, whether a port is missing, the cell is absent, or
`vdd` is not set.

### 3.5 Runs

The figures of sections 3.5, 4.4, 5.4, 6.4, 7.4 and 8.4 come from `signoff run signoff/vref.toml` with signoff
1.6c, on the schematic netlist, in the CI run on a clean clone of the commit "The reference's dynamic benches psrr
and startup, the settling study, both circuit faults and the crossings". The cell has no layout yet, so each row
was judged on the schematic alone, through its item ROW/schematic. Each row's extracted item fails and stands on
`signoff/pending`. The six decks took 96 s in all on 2 cores. The DC decks' figures equal those of the CI run on
the commit "The reference's schematic with cascodes and a loop-sensing start-up, its DC benches iq, tc, line and
mc, and the analysis set beside it", where the four took 78 s.

Row `iq` was met at all nine points. The following table gives the least and most of each figure.

| figure | least | at | most | at |
|---|---|---|---|---|
| `iq_na` (nA) | 0.0666 | ss, -20 C | 15.46 | ff, 80 C |
| `startup_pct` (%) | 0.284 | ss, -20 C | 0.668 | ff, 80 C |

The worst point leaves 4.54 nA under the row, where the hand analysis predicted 15.4 nA (vref hand analysis,
section 7.1). The least Iq is 2.6 times the alive bound.

## 4. tc

The bench measures the box temperature coefficient of vref over -20 to 80 C. It holds the parts of section 3.1
and sweeps the temperature with `dc temp -20 80 2`, which gives 51 points. The deck is `benches/tc.sp`, and
signoff runs it as bench `tc` of `signoff/vref.toml`.

### 4.1 Inputs

signoff supplies the inputs of section 3.2, except those of the following table.

| input | value |
|---|---|
| temperature | 27 C from the corner, which the sweep replaces |
| `{vdd}` | 3.3 and 5 V |

### 4.2 Figures

The deck first prints the sweep `vref_sweep`, v(vref) at each temperature, as ngspice's indexed table. The
following table gives the figures that it prints after it, each as "name = number", and the rows that judge them.

| figure | definition | unit | row |
|---|---|---|---|
| `tc_ppm` | (max - min) / (mean x 100 C) x 1e6 of the sweep | ppm/C | `tc`, at most 200, and the stretch row `tc_100`, at most 100 |
| `vref_min_v` | the least v(vref) of the sweep | V | none |
| `vref_max_v` | the most v(vref) of the sweep | V | none |

The box method takes the least and most wherever they fall, so a turn inside the range counts whole.

On the stand-in the deck gives the known figure of a slope rising and falling, so a swapped least and most would
show. It gives the box figure of a curve that turns at 40 C, as a cap and as a cup, where the least and most are
not both at the ends. `tests/test_vref_schematic.py` recomputes `tc_ppm` in Python from the printed sweep of the
schematic netlist at tt and 3.3 V, and holds the deck's figure to it within 0.1 %.

### 4.3 Alive guard

The guard of section 3.4 holds at every point of the sweep, on the least and most v(vref) and the least Iq. A
reference dead at one end of the range prints no figure. On the stand-in, a VREF under 0.4 V at -20 C and one over
2.5 V at 80 C each print none.

### 4.4 Runs

The run of section 3.5 gave the following `tc_ppm`, in ppm/C.

| corner | 3.3 V | 5 V |
|---|---|---|
| tt | 63.5 | 65.0 |
| ss | 95.7 | 99.1 |
| ff | 115.9 | 112.9 |

Row `tc` was met at all six points, the worst at ff and 3.3 V. The stretch row `tc_100` was missed at ff on both
supplies, and stands on `signoff/pending`. The hand analysis's ngspice run of the core with ideal mirrors gave 63,
94 and 116 ppm/C at 3.3 V (vref hand analysis, section 6).

## 5. line

The bench measures the line regulation of vref over a supply of 2.5 to 5.5 V. It holds the parts of section 3.1
and sweeps Vsup with `dc Vsup 2.5 5.5 0.05`, which gives 61 points. The deck is `benches/line.sp`, and signoff
runs it as bench `line` of `signoff/vref.toml`.

### 5.1 Inputs

signoff supplies the inputs of section 3.2, except those of the following table.

| input | value |
|---|---|
| temperature | -20, 27 and 80 C |
| `{vdd}` | 3.3 V from the corner, which the sweep replaces |

### 5.2 Figures

The deck first prints the sweep `vref_sweep`, v(vref) at each supply, as ngspice's indexed table. The following
table gives the figures that it prints after it, each as "name = number", and the row that judges them.

| figure | definition | unit | row |
|---|---|---|---|
| `line_pct_v` | (max - min) / (mean x 3 V) x 100 of the sweep | %/V | `line`, at most 0.5 |
| `vref_low_v` | v(vref) at 2.5 V | V | none |
| `vref_high_v` | v(vref) at 5.5 V | V | none |

`line_pct_v` is the spread over the whole range, not the slope between the end points, so a VREF that turns inside
the range counts whole.

On the stand-in the deck gives the known figure of a line of 2 mV/V, rising and falling.
`tests/test_vref_schematic.py` recomputes `line_pct_v` in Python from the printed sweep of the schematic netlist at
tt and 27 C. It holds the deck's figure to it within 0.1 %, and `vref_low_v` and `vref_high_v` to the sweep's first
and last points.

### 5.3 Alive guard

The guard of section 3.4 holds at every point of the sweep, as in section 4.3. On the stand-in, a VREF of 0.404 V
at 2.5 V still prints figures, and one of 0.354 V there prints none.

### 5.4 Runs

Row `line` was met at all nine points of the run of section 3.5, from 0.245 %/V at ff and -20 C to 0.293 %/V at ss
and 80 C. The hand analysis's ngspice run of the core with its cascoded mirrors gave 0.245 and 0.292 %/V at the
same two points (vref hand analysis, section 7.4).

## 6. mc

The bench gives VREF at the operating point for the mismatch row, one mismatch sample a run. It holds the parts of
section 3.1 and runs one `op`. The deck is `benches/mc.sp`, and signoff runs it as bench `mc` of
`signoff/vref.toml`.

### 6.1 Inputs

signoff supplies the inputs of section 3.2, except those of the following table.

| input | value |
|---|---|
| temperature | -20, 27 and 80 C |
| `{vdd}` | 3.3 V |
| mismatch seed | 40 fixed seeds at each corner and temperature |

### 6.2 Figures

The deck prints one figure, as "name = number". The following table gives it and the row that judges it.

| figure | definition | unit | row |
|---|---|---|---|
| `vref_v` | v(vref) | V | `mismatch`, sigma/mean of 40 samples, at most 0.015 |

On the stand-in the deck prints `vref_v` and nothing else.

### 6.3 Alive guard

The guard of section 3.4 holds on each sample. A dead sample prints no `vref_v`, and the row fails.

### 6.4 Runs

Row `mismatch` was met at all nine points of the run of section 3.5, 360 runs in all, from 0.0094 at ff and 80 C
to 0.0106 at tt and -20 C. The hand analysis's Pelgrom sum predicted 0.0081 to 0.0088 over the same points (vref
hand analysis, section 7.5). Forty samples give sigma to about 11 % at one standard error. At the two ends the run
reads 1.13 and 1.20 times the prediction at its own point, within two standard errors.

## 7. psrr

The bench measures the supply rejection of vref. It holds the parts of section 3.1, with an AC source of 1 V on
Vsup beside its DC value, runs one `op` for the guard and then `ac dec 10 1 10meg`. The deck is `benches/psrr.sp`,
and signoff runs it as bench `psrr` of `signoff/vref.toml`.

### 7.1 Inputs

signoff supplies the inputs of section 3.2, except those of the following table.

| input | value |
|---|---|
| temperature | -20, 27 and 80 C |
| `{vdd}` | 3.3 and 5 V |

### 7.2 Figures

The deck prints each figure as "name = number". The following table gives each figure and the row that judges it.

| figure | definition | unit | row |
|---|---|---|---|
| `psrr_10hz_db` | vdb(vref) at 10 Hz, the output per volt of supply | dB | `psrr`, at most -40 |
| `psrr_1khz_db` | vdb(vref) at 1 kHz | dB | none |
| `psrr_1mhz_db` | vdb(vref) at 1 MHz | dB | none |

The figure is a magnitude, so an output that moves against the supply reads as one that moves with it.

`tests/test_vref_dynamic.py` runs the deck on the stand-in of section 3.3, whose output moves by a set line of V/V
at every frequency. With 0.009 and 0.011 V/V all three figures equal 20 log10 of the line, -40.92 dB and
-39.17 dB, within 1e-4 dB. On the schematic netlist at tt, 27 C and 3.3 V the test runs a second simulation
(`tests/cases/vref/psrr_ripple.sp`), a 10 mV, 10 Hz ripple on the supply in a transient of 0.3 s. A least-squares
fit of offset, drift, sine and cosine over its last two periods gives the output's amplitude over the ripple's,
and the test holds the deck's figure to it within 1 dB. Both read -60.61 dB. A copy of the deck with an AC source
of 2 V read -54.59 dB, and one with output and supply swapped +60.61 dB, so either fails the test.

### 7.3 Alive guard

The guard of section 3.4 holds at the operating point, before the AC run.

### 7.4 Runs

Row `psrr` was met at all eighteen points of the run of section 3.5, from -61.36 dB at ff, 80 C and 3.3 V to
-43.66 dB at ss, -20 C and 5 V. The vref schematic datasheet, section 6, gives the figures at each point.

## 8. startup

The bench measures how closely vref has settled 20 ms after the supply comes up. Vsup carries `dc {vdd}` and
`pwl(0 0 1m {vdd})`: the `op` takes the DC value, the held supply, and gives the reference value and the guard's
figures, and the transient starts from the ramp's 0 V. The deck then runs `tran 20u 40m 0 50u`. It sets no `.ic`
or `.nodeset`, so only the start-up brings the loop up. The deck is `benches/startup.sp`, and signoff runs it as
bench `startup` of `signoff/vref.toml`.

### 8.1 Inputs

signoff supplies the inputs of section 3.2, except those of the following table.

| input | value |
|---|---|
| temperature | -20, 27 and 80 C |
| `{vdd}` | 3.3 V |
| `{cload}` | 0 and 1e-13 F |

### 8.2 Figures

The deck prints each figure as "name = number". The following table gives each figure and the row that judges it.

| figure | definition | unit | row |
|---|---|---|---|
| `settle_err_pct` | the largest of \|v(vref) - VREF_dc\| over 20 to 40 ms, over VREF_dc, x 100 | % | `startup`, at most 1 |
| `vref_dc_v` | VREF_dc, v(vref) at the operating point with the supply held | V | none |

The worst takes three values: the window's `max` and `min`, and v(vref) at 20 ms, found by interpolation, since the
window opens at the first step past 20 ms. The transient's values are read from its own plot, and VREF_dc from the
`op`'s plot as `op1.vref_dc`. A transient that stops short of 40 ms prints no figure.

`tests/test_vref_dynamic.py` runs the deck on a second stand-in, `tests/cases/vref/vref_startup_standin.sp`, whose
output after the ramp carries an error that the test programs in time. An error of 1.01 % held across 20 ms reads
1.01 and fails the row, one of 0.99 % reads 0.99 and passes, each high and low. A tail through 1.01 % at 20 ms,
decaying with 2 ms, reads 1.01. Bumps after 20 ms are seen whichever sense is the larger. A stand-in live at the
operating point and dead after the ramp reads 100 %, and one whose transient stops at 30 ms prints nothing.

### 8.3 Alive guard

The guard of section 3.4 holds at the operating point, before the transient. A reference that is live there and
does not come up in the transient prints a large figure, and the row fails on it.

### 8.4 Runs

Row `startup` was met at all eighteen points of the run of section 3.5, worst 0.146 % at ss, -20 C and 100 fF. At
27 and 80 C every corner read under 0.001 %. The vref schematic datasheet, section 7, gives each point and the
settling of every slow node with the arrays' extracted capacitance.

## 9. unit_match

The bench measures the current per unit of every device of a designer's own array against one unit of the kit's
model drawn beside the cell. Every unit sees |VGS| = |VDS| = 1.5 V, so identical units carry equal currents, and a
unit of another size or model reads its current's difference. `benches/own_array.py` writes the deck and its
sign-off configuration for any array that spotmatch builds, and signoff runs the deck as bench `unit_match` of that
configuration.

### 9.1 Writing the bench

A designer builds the array spec and writes the bench beside the built views, from the project's root, as follows.

    target/release/spotmatch build SPEC.toml -o build/own/STEM
    build/venv/bin/python benches/own_array.py SPEC.toml build/own/STEM
    signoff run build/own/STEM/signoff.toml

The script reads the spec and the port order of the `.subckt` line of NAME.spice in the folder, where NAME is the
spec's `name`. It writes two files into the folder, `unit_match.sp` and `signoff.toml`, each marked as written by
the script and not to be edited. The configuration holds the corners of section 9.4, the cell's GDS, netlist and
LEF with the ports in the `.subckt` line's order, the bench and one row. Its paths begin with the folder as given,
relative to the project's root.

The script refuses what it cannot serve with one line "own_array: FILE: reason" on stderr and exit status 1, and
then writes neither file. It refuses a spec that is missing, is not TOML or lacks a key, a folder that is
missing, and a NAME.spice that is missing, has no `.subckt` line of that name or has ports other than the spec's
nets. Section 9.3 gives the specs that the bias cannot serve.

### 9.2 Parts

The deck holds the following parts.

| part | nodes | what it does |
|---|---|---|
| `Xdut` | port_NET for each port | the array's subcircuit NAME, ports in its `.subckt` line's order |
| `Vsupply` | supply | puts `{vdd}` on supply |
| `Vport_NET` | port_NET from node 0 or from supply | one source a port, which carries the port's current and which `alter` moves between operating points |
| `Xreference_0` to `Xreference_N` | reference_d down to reference_s, gates on reference_g, bodies on reference_b | one unit, `stack` gates in series of the spec's `w` and `l`, written as the netlist writes its units |
| `Vreference_d`, `Vreference_g`, `Vreference_s`, `Vreference_b` | the reference unit's terminals | the bias of the unit under test, and I_unit = i(Vreference_d) |

Each source of an nfet array stands on node 0. Each source of a pfet array stands on supply with an offset of 0 or
-1.5 V, so the control section alters fixed numbers whatever `{vdd}` is. The deck's own nodes all begin with port_
or reference_, so no port can clash with them, and a port named gnd is not ngspice's ground.

### 9.3 Bias

The deck runs one `op` for each device in spec order, with the ports of device k as the following table gives.

| net | nfet_g5v0d10v5, nfet_05v0_nvt | pfet_g5v0d10v5 |
|---|---|---|
| k's gate and drain | 1.5 V | `{vdd}` - 1.5 V |
| k's source, the bulk and every other port | 0 V | `{vdd}` |
| outer, the n-tap ring of a double guard | `{vdd}` | none, as the pfet takes only an n-tap guard |

The reference unit keeps the same bias throughout. The figure of k is |I_k / (n_k I_unit) - 1| x 100, where I_k is
the current of k's drain port and n_k the units that carry it.

Another device j whose drain is k's drain carries current into the same port. If its gate and source sit as k's
under k's bias, the deck counts it with k in one op, sums their units and prints one figure, named after k, and j
has no op of its own. Every device's bias is tried, and each set of devices is measured once, in spec order. A
device whose own bias the table below refuses is still measured in a group that counts it, so a diode on the
drain of a device with its own gate is counted with that device whichever comes first
(`tests/cases/own/diode_first.toml` and `diode_second.toml`). A refusal stands when no group counts the device.

The script refuses a spec whose bias cannot isolate a device, with a message that names the devices and nets. The
following table gives the cases.

| case | reason |
|---|---|
| k's drain or gate on the bulk net | the bulk stays at the sources' level |
| k's drain, gate or source on the outer net | outer stays at `{vdd}` |
| k's drain on its source | k has no VDS |
| k's gate on its source | k has no VGS |
| another device's source on k's drain | that device's current reaches k's drain port |
| another device's drain on k's drain, at a bias other than k's and other than zero | that device's current reaches k's drain port, as a native device's does at VGS 0 |

Gate currents are negligible beside the units' and need no rule.

### 9.4 Inputs

signoff supplies the following inputs.

| input | value |
|---|---|
| corner | tt, ss, ff |
| temperature | -20, 27 and 80 C |
| `{vdd}` | 3.3 V |
| mismatch seed | none |
| `[spice] options` | `gmin=1e-15 abstol=1e-16`, as in `signoff/arrays.toml` |

A unit of 64 pfet gates of W 0.42 um and L 20.2 um carries 1.6 nA at 1.5 V, and ngspice's defaults (gmin 1e-12 S,
abstol 1 pA) are not small beside it. The deck runs one `op` for each device or group, on one ngspice thread.

### 9.5 Figures

The deck prints each figure as a line "name = number", which signoff reads, with the name in lower case as ngspice
prints it. The following table gives each figure and the row of the written `signoff.toml` that judges it.

| figure | definition | unit | row |
|---|---|---|---|
| `unit_error_pct_K` | \|I_K / (n_K I_unit) - 1\| x 100 of device or group K | % | none |
| `unit_match_pct` | the largest `unit_error_pct_K` over the devices | % | `unit_match`, at most 0.5 |

The row's bar is the 0.5 % of the mirrors' row `ratio_err` in `signoff/arrays.toml`. After each op the deck keeps
the device's error in a variable. A failed op leaves its error unset, and the chain of steps that takes the worst
stops there, so `unit_match_pct` is not printed and the row fails.

### 9.6 Tests

`tests/test_own_array.py` builds the arrays m1234, pfet_mirror, native_pair and st2 of `tests/cases/specs` with
spotmatch and runs each written deck with ngspice at tt, 27 C. Identical units read 3.4e-10 %, 4.3e-10 %, 1.0e-11 %
and 0 %, all under the test's 1e-3 %.

For the second simulation the test widens one device's units in a copy of the built netlist. A separate ngspice
run of one unit at the spec's W and one at the wider W, at the same bias, gives their current ratio r, and the deck
must read (r - 1) x 100 within 1 % of it. The following table gives both.

| array | device | W scale | deck (%) | second simulation (%) |
|---|---|---|---|---|
| m1234 | MB | 2 | 113.388 | 113.388 |
| m1234 | MD | 1.5 | 55.9717 | 55.9717 |
| pfet_mirror | MP2 | 2 | 98.6276 | 98.6276 |
| st2 | MB | 1.5 | 54.5222 | 54.5222 |
| native_pair | MN1 | 2 | 102.444 | 102.444 |
| m1234 | MB | 1.0056 | 0.6031 | 0.6031 |
| m1234 | MB | 1.0037 | 0.3985 | 0.3985 |

The two agree within 4e-5 %, the six digits that ngspice prints. At a scale of 2 a deck that left out the units'
count would read about 100 % more, and one of the wrong sense over 200 %. The last two rows lie either side of the
row's bar, which the test reads from the written `signoff.toml`, and give both verdicts. In
`tests/cases/own/shared_group.toml` MA (1 unit) and MC (2 units) share drain and gate, and with MC widened 2 times
the group reads (1 + 2 r) / 3 - 1 = 75.592 %.

The worst is picked with the device off most first (MA widened 2 %, MD 1 %) and last (the reverse). A cell with a
port too few stops ngspice and prints no figure. A B source that fails one device's op leaves that device's figure
and `unit_match_pct` unprinted, with that device in the middle and at the end. Each refusal of section 9.3 has a
spec in `tests/cases/own`, and `signoff validate` accepts a written configuration.

### 9.7 Runs

`signoff run build/own/st2/signoff.toml -j 2` with signoff 1.6c, on st2 built from `tests/cases/specs/st2.toml`,
ended "SIGNOFF PASS array-st2" in 4.1 to 5.5 s over three runs. It judged the row on the extracted layout and met
it at all nine points, from 6.53e-07 % at ff, -20 C to 1.42e-05 % at ss, 80 C. The extracted units carry drain and
source areas that the reference unit lacks, and their junction leakage gives the figure at 80 C. With the extracted
areas on the reference unit a copy of the deck at ss, 80 C read 6.2e-10 %. pfet_mirror and native_pair, built and
run alike, met the row at every point, at most 9.07e-07 % and 2.78e-07 %.
