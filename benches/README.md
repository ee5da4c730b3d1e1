# Benches

ngspice decks that signoff runs over corners, temperatures and mismatch samples. signoff supplies the models,
temperature, seed, `{vdd}` and the cells' netlists; a deck has none of its own.

## mirror1234: current ratios of the 1:2:3:4 nfet mirror

Deck: `benches/mirror1234.sp`. Configuration: `signoff/arrays.toml`, bench `mirror1234`.

### Parts
- `Xdut g o2 o3 o4 vss nmirror1234`: the array compiler's subcircuit. MA (1 unit, diode on g), MB (2 units on o2),
  MC (3 units on o3), MD (4 units on o4), dummies on vss. A unit: `sky130_fd_pr__nfet_g5v0d10v5`, W = 2.5 um,
  L = 20 um, one line a unit, `mult=1 m=1`.
- `Iin`: 1 nA from `vdd` ({vdd}) into g.
- `Eo2`, `Eo3`, `Eo4`: hold o2, o3, o4 at v(g), so every unit has the diode's VDS.
- `Vo2`, `Vo3`, `Vo4`: 0 V in series with each output; their currents are I_MB, I_MC, I_MD.
- `Vss`: holds vss at 0 V; I_MA = i(Vss) - I_MB - I_MC - I_MD.

### Inputs
- From signoff: corner (tt, ss, ff), temperature, `{vdd}` (3.3 V), mismatch seed, `[spice] options`
  (`gmin=1e-15 abstol=1e-16`).
- Analyses: one `op` for the figures; three more `op` after them, for `mvt_mv`. One ngspice thread.

### Outputs ("name = number", read by signoff)
| figure | definition | unit | row |
|---|---|---|---|
| `ratio_err_pct` | max over k = 2, 3, 4 of \|I_k / (k I_MA) - 1\| x 100 (MB, MC, MD) | % | `ratio_err`: at most 0.5 |
| `ratio_b` | I_MB / (2 I_MA) | 1 | none |
| `ratio_c` | I_MC / (3 I_MA) | 1 | none |
| `ratio_d` | I_MD / (4 I_MA) | 1 | `ratio_d_mismatch`: sigma/mean of 40 samples, at most 0.0288 |
| `vg_v` | v(g) | V | none |
| `mvt_mv` | m VT = ID / gm of a unit at fixed VDS, at 1 nA | mV | none |

`mvt_mv`: the diode's dVGS / d ln I over Iin = 0.95..1.05 nA gives ID / (gm + gds); gds / ID comes from MD's current
with o4 moved up by 5 % of v(g); mvt_mv = 1000 / ((gm + gds) / ID - gds / ID).

### Invariants
- Alive: figures are printed only if v(g) is within 0.2..2.5 V and I_MA is within 1 % of 1 nA. Otherwise the deck
  prints a line without " = " and the rows have no value, so they fail.
- Live v(g): 0.510..0.741 V over tt, ss, ff and -20..80 C (run 3 below).
- On a schematic, all units are identical at equal VDS: `ratio_err_pct` is ngspice's numeric residue, under
  1e-5 % (run 3). The row judges the extracted layout.

### Pelgrom prediction for `ratio_d_mismatch` (tt, 27 C, 1 nA a unit)
1. The kit's mismatch terms of `sky130_fd_pr__nfet_g5v0d10v5` (the models of the sky130 kit, section `tt_mm`, which
   signoff loads for a sample): one, on the threshold,
   `delvto += sw_mm_vth0 x mismatch_factor x MC_MM_SWITCH x AGAUSS(0, 1, 1) / sqrt(l x w x mult)`,
   sw_mm_vth0 = 8.2 mV, mismatch_factor = 1, l and w in um. The tox term beside it is commented out. No term on
   mobility, k1 or any other parameter. `m` does not enter it (Design review of the plan, R13).
2. One 2.5/20 unit: sigma(VTH) = 8.2 mV / sqrt(2.5 x 20 x 1) = 8.2 / 7.071 = 1.160 mV.
3. Each instance draws its own AGAUSS. MD (4 units in parallel, equal currents) follows the mean of 4:
   1.160 / sqrt(4) = 0.580 mV. MA: 1.160 mV.
4. sigma(mean VTH of MD - VTH of MA) = sqrt(0.580^2 + 1.160^2) = 1.160 x sqrt(1.25) = 1.297 mV.
5. In subthreshold, d ln(I_MD / I_MA) = -(mean dVTH of MD - dVTH of MA) / (m VT), with m VT = ID / gm at fixed VDS
   (the outputs' VDS follows v(g), so the diode's gds drops out).
6. m VT = 56.20 mV at tt, 27 C, 1 nA, VDS = 0.630 V (`mvt_mv`, run 3); VT = kT/q = 25.86 mV at 300.15 K; m = 2.173.
   spotmatch: architecture, section 3 gives an effective m of about 1.84 near 27 C, from a 100x current step at
   VDS = 2 V; that m is not the local slope at 1 nA, VDS = 0.630 V.
7. Current-factor term: none in the kit for this device.
8. Prediction: sigma/mean(ratio_d) = 1.297 mV / 56.20 mV = 0.02307.
9. Row bar: 1.25 x 0.02307 = 0.02884; to 3 significant figures 0.0288.

### Runs
All on the schematic (`build/arrays/nmirror1234.spice`, a stand-in of 10 units and 18 dummies in the form
that the array compiler writes, until it writes its own), ngspice 45,
one thread a simulation, `-j 3`, from the project's root.

1. `signoff sim signoff/arrays.toml mirror1234 --schematic -j 3`: both rows met on the schematic.
   `ratio_err`: 9 values, 1.45e-07..3.29e-06 %. `ratio_d_mismatch`: 0.02584 (40 samples, tt, 27 C).
2. `signoff sim signoff/arrays.toml mirror1234 --corner tt --schematic --samples 40 -j 3`: `ratio_d` sigma/mean
   0.02584, 1.12 x the prediction, under the bar 0.0288. Over the same 40 samples, `vg_v` has sigma 1.33 mV against
   MA's 1.160 mV: these seeds draw MA 15 % wide. `mvt_mv` 56.197..56.209 mV.
3. `signoff sim signoff/arrays.toml mirror1234 --schematic --corner tt,ss,ff --at temp=-20,27,80 --samples 0 -j 3`:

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

4. `signoff sim signoff/arrays.toml mirror1234 --corner tt --schematic --samples 300 -j 3`: `ratio_d` sigma/mean
   0.02321, 1.006 x the prediction.
