# Benches

The benches are ngspice decks that signoff runs over corners, temperatures and mismatch samples. signoff supplies
the models, the temperature, the seed, `{vdd}` and the cells' netlists, and a deck has none of its own.

## 1. mirror1234

The bench measures the current ratios of the 1:2:3:4 nfet mirror nmirror1234. It drives 1 nA into the diode MA and
holds every output at the diode's VDS. The deck is `benches/mirror1234.sp`, and signoff runs it as bench
`mirror1234` of `signoff/arrays.toml`.

### 1.1 Parts

The deck holds the following parts.

| part | nodes | what it does |
|---|---|---|
| `Xdut` | g, o2, o3, o4, vss | the array compiler's subcircuit nmirror1234 |
| `Vsup` | vdd | puts `{vdd}` on vdd |
| `Iin` | vdd into g | 1 nA into the diode |
| `Eo2`, `Eo3`, `Eo4` | o2f, o3f, o4f | hold o2, o3 and o4 at v(g), so every unit has the diode's VDS |
| `Vo2`, `Vo3`, `Vo4` | o2f to o2, o3f to o3, o4f to o4 | 0 V in series with each output, whose currents are I_MB, I_MC and I_MD |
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

The deck runs one `op` for the figures and three more after them for `mvt_mv`, on one ngspice thread.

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
| `mvt_mv` | m VT = ID / gm of a unit at fixed VDS, at 1 nA | mV | none |

The diode's dVGS / d ln I over Iin = 0.95 to 1.05 nA gives ID / (gm + gds). The deck takes gds / ID apart, from
MD's current with o4 moved up by 5 % of v(g). Then mvt_mv = 1000 / ((gm + gds) / ID - gds / ID).

On a schematic all units are identical at equal VDS, so `ratio_err_pct` is ngspice's numeric residue, under
1e-5 % (run 3). The row judges the extracted layout.

### 1.4 Alive guard

The deck prints figures only if v(g) is within 0.2 to 2.5 V and I_MA is within 1 % of 1 nA. A live mirror has
v(g) of 0.510 to 0.741 V over tt, ss, ff and -20 to 80 C (run 3). Outside the guard the deck prints a line without
" = ", the rows have no value, and so they fail.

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
6. m VT = 56.20 mV at tt, 27 C, 1 nA and VDS = 0.630 V (`mvt_mv`, run 3). With VT = kT/q = 25.86 mV at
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
   1.33 mV against MA's 1.160 mV, so these seeds draw MA 15 % wide. `mvt_mv` ran from 56.197 to 56.209 mV.
3. `signoff sim signoff/arrays.toml mirror1234 --schematic --corner tt,ss,ff --at temp=-20,27,80 --samples 0 -j 3`
   gave the following figures.

   | corner | temp (C) | ratio_err_pct (%) | vg_v (V) | mvt_mv (mV) |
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

## 2. pmirror1234

The bench measures the current ratios of the 1:2:3:4 pfet mirror pmirror1234, as the first bench does for the
nfet mirror. It draws 1 nA out of the diode MA and holds every output at the diode's VSD. The deck is
`benches/pmirror1234.sp`, and signoff runs it as bench `pmirror1234` of `signoff/arrays.toml` with the inputs of
section 1.2.

### 2.1 Parts

The deck holds the following parts.

| part | nodes | what it does |
|---|---|---|
| `Xdut` | g, o2, o3, o4, vdd | the array compiler's subcircuit pmirror1234 |
| `Vsup` | vdd | puts `{vdd}` on vdd, and carries every unit's current |
| `Iin` | g to node 0 | 1 nA out of the diode |
| `Eo2`, `Eo3`, `Eo4` | o2f, o3f, o4f | hold o2f, o3f and o4f at v(g) |
| `Vo2`, `Vo3`, `Vo4` | o2 to o2f, o3 to o3f, o4 to o4f | 0 V in series with each output, whose currents are I_MB, I_MC and I_MD |

I_MA is read as -i(Vsup) less the three outputs, so an operating point whose currents do not balance fails the
guard. The units are `sky130_fd_pr__pfet_g5v0d10v5` of W = 2.5 um and L = 20 um, one line a unit, with 18
dummies whose every terminal is on vdd.

### 2.2 Figures

The figures are those of section 1.3, with `vsg_v` = v(vdd) - v(g) in place of `vg_v`. `ratio_err_pct` is judged
by row `pmirror_ratio_err` (at most 0.5 %) and `ratio_d` by `pmirror_ratio_d_mismatch` (sigma/mean of 40
samples, at most 0.0456). For gds / ID the deck lowers MD's drain by 5 % of VSG through Vo4, which raises MD's VSD
by that much. The guard passes when VSG lies within 0.2 to 2.5 V and I_MA within 1 % of 1 nA.

`tests/test_pmirror_bench.py` runs the deck on a stand-in of a resistor and controlled sources. The resistor's
I / V slope gives m VT equal to VSG, and a resistor from vdd to o4 adds an output conductance. The deck's
`mvt_mv` agrees with the hand calculation within 0.1 %, and a VSD step of the wrong sense would read about 15 %
low.

### 2.3 Pelgrom prediction

The bar of `pmirror_ratio_d_mismatch` follows the steps of section 1.5 with the pfet's numbers.

1. The kit's only mismatch term of `sky130_fd_pr__pfet_g5v0d10v5` is on the threshold, with sw_mm_vth0 = 12 mV.
   Its model file calls the value estimated. The tox term beside it is commented out.
2. One 2.5/20 unit has sigma(VTH) = 12 mV / sqrt(50) = 1.697 mV.
3. MD's four units average to 0.849 mV, and sigma(mean VTH of MD - VTH of MA) = 1.697 x sqrt(1.25) = 1.897 mV.
4. m VT = 51.97 mV at tt, 27 C, 1 nA and VSG = 0.895 V (`mvt_mv`), so m = 2.010 at VT = 25.86 mV.
5. The prediction is 1.897 mV / 51.97 mV = 0.03651, and the bar is 1.25 x 0.03651 = 0.0456.

### 2.4 Runs

The runs below used ngspice 45 with one thread a simulation and `-j 2`, from the project's root, on the commit
"Pfet mirror bench: ratio and mismatch rows against the pfet's own Pelgrom prediction; the arrays' pending rows
closed".

1. `signoff sim signoff/arrays.toml pmirror1234 --schematic --corner tt,ss,ff --at temp=-20,27,80 --samples 0 -j 2`
   gave the following figures.

   | corner | temp (C) | ratio_err_pct (%) | vsg_v (V) | mvt_mv (mV) |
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
