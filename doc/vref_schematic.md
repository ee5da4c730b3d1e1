# vref schematic datasheet

## 1. Circuit

The reference is the first circuit of "Nano-Watt Voltage References for High Supply Voltages" (Section II-A),
ported to the 5 V devices of SKY130. A self-biased loop of M8, M9 and M10 sets I_BIAS, and a pfet mirror copies it
into the compensating stack M1 to M7, whose top diode M1 puts VREF on its source. Every mirror device has a pfet
cascode biased from vc, a low-voltage branch of its own (the diode stack MCB over the sink MCS). The start-up MS1
to MS4 is made of transistors too, and the block holds no other element.

`xschem/vref.sch` is typed out of `analysis/sizing.toml` by `make schematic` (`xschem/vref_sch.py`), and `make
netlist` writes `build/netlist/vref.spice` from it with xschem. Each device is its group's unit with `mult` equal
to its units. A stacked device is drawn as the arrays lay it out, one series chain of `mult` = 1 devices a unit,
since LVS merges parallel devices and never series ones. The groups are these:

| group | device | unit W/L (um) | stack | devices and units |
|---|---|---|---|---|
| loop | nfet_g5v0d10v5 | 2.5 / 20 | 1 | M8 3, M10 1, MCS 1 |
| bias | nfet_05v0_nvt | 1 / 20 | 2 | M9 1 |
| pairs | nfet_g5v0d10v5 | 2.5 / 20 | 1 | M2 1, M3 2, M4 1, M5 3, M6 1, M7 3 |
| top | pfet_g5v0d10v5, own n-well on vref | 2.5 / 20 | 1 | M1 1 |
| mirror | pfet_g5v0d10v5 | 2.5 / 8 | 1 | M11 to M16, 2 each |
| cascode1, cascode2 | pfet_g5v0d10v5 | 2.5 / 4 | 1 | MC11 to MC16, 1 each |
| cascode bias | pfet_g5v0d10v5 | 0.42 / 20 | 10 | MCB 1 |
| startup | pfet_g5v0d10v5 | 0.42 / 8 | 1 | MS1 1, MS3 1 |
| leak | nfet_05v0_nvt | 0.42 / 20 | 6 | MS2 1, MS4 1 |

## 2. Ports

The symbol `xschem/vref.sym` has three pins, and the netlist's header is `.subckt vref vdd vss vref`.

| port | direction | what |
|---|---|---|
| vdd | inout | supply, 2.5 to 5.5 V, and the n-well of every pfet but M1 |
| vss | inout | ground and the body of every nfet |
| vref | out | the reference, about 0.9 V, for gates only (at most 100 fF, no DC current) |

## 3. Start-up

The start-up senses the loop's own current. MS1 copies the current of vp into the node sense, against MS2, a
native stack held at VGS = 0. While the loop is dead, vp sits at vdd, MS1 is off, MS2 holds sense low and MS3
injects into a, which turns on M8, M10 and MCS. Once the loop runs, MS1 can carry far more than MS2 leaks, sense
rises to within millivolts of vdd and MS3 turns off. The zero-current state is therefore no DC solution at any
corner, and no bench sets `.ic` or `.nodeset`. MS4 is a native gate on sense, a capacitance to vss that keeps
sense low while the supply ramps.

Once locked, the start-up carries MS2's leakage through MS1 and nothing through MS3. The iq bench prints that share
of the supply current as `startup_pct`. At 5 V it ranged from 0.284 % (ss, -20 °C) to 0.668 % (ff, 80 °C) over the
nine points of the iq row, under the 1 % the design allows. MS2 is a native like M9, so its leakage follows I_BIAS
over the corners.

Two other start-ups were tried in ngspice and dropped. A sensor on vc lagged behind vc on the supply ramp. A sensor
on vp that drove an inverter and nfet injectors needed more capacitance than the floorplan holds, and unloaded at
ss, -20 °C it drove vref up to vdd. The transient from a 0 V supply is judged by the startup row, whose bench is
not written yet.

## 4. Results on the schematic

`signoff run signoff/vref.toml` (signoff 1.6c) ran the four DC benches on the schematic netlist and ended
`SIGNOFF OPEN`, in the CI run on a clean clone of the commit "The reference's schematic with cascodes and a
loop-sensing start-up, its DC benches iq, tc, line and mc, and the analysis set beside it" on 2026-12-24. The cell has no layout yet, so each row was judged through its schematic item, and its extracted
item stays on `signoff/pending`. The rows gave these figures:

| row | limit | worst on the schematic | where | least | status |
|---|---|---|---|---|---|
| iq | at most 20 nA | 15.46 nA | ff, 80 °C, 5 V | 0.0666 nA | met on the schematic |
| tc | at most 200 ppm/°C | 115.9 ppm/°C | ff, 3.3 V | 63.5 ppm/°C | met on the schematic |
| line | at most 0.5 %/V | 0.293 %/V | ss, 80 °C | 0.245 %/V | met on the schematic |
| mismatch | sigma/mean at most 0.015 | 0.0106 | tt, -20 °C, 3.3 V | 0.0094 | met on the schematic |
| tc_100 (stretch) | at most 100 ppm/°C | 115.9 ppm/°C | ff, 3.3 V | 63.5 ppm/°C | missed on the schematic |
| psrr | at most -40 dB | none | | | no bench |
| startup | at most 1 % | none | | | no bench |
| area (stretch) | under 50 000 um² | none | | | no layout |

The TC was 63.5, 95.7 and 115.9 ppm/°C at tt, ss and ff at 3.3 V, and 65.0, 99.1 and 112.9 ppm/°C at 5 V. The
mismatch row's sigma/mean lay between 0.0094 and 0.0106 over the nine corners and temperatures.

## 5. Analysis against the schematic

`make analysis-schematic` (`analysis/schematic.py`) runs the schematic netlist in ngspice at tt, ss and ff and
sets each figure beside the one `analysis/sizing.toml` predicts. VREF is taken at 27 °C and 3.3 V, I_BIAS (M10's
drain current) and Iq at 27 °C and 5 V, and the box TC over -20 to 80 °C at 3.3 V. The numerical TC is the
analysis's own solution, and the ideal-mirror TC is the analysis's ngspice run of the core with ideal mirrors.
A difference over 5 %, or over 30 ppm/°C for the TC, is marked in the last column. The table below comes from
`make analysis-schematic` on 2026-12-24, and `test_doc_table_is_the_run` made it again in the same CI run:

| quantity | corner | analysis | schematic | difference | past the bound |
|---|---|---|---|---|---|
| VREF, 27 °C, 3.3 V | tt | 0.8948 V | 0.8964 V | +0.2 % | no |
| I_BIAS, 27 °C, 5 V | tt | 236 pA | 250 pA | +5.7 % | yes |
| Iq, 27 °C, 5 V | tt | 1.65 nA | 1.76 nA | +6.6 % | yes |
| TC, 3.3 V, numerical | tt | 55 ppm/°C | 64 ppm/°C | +9 ppm/°C | no |
| TC, 3.3 V, ideal mirrors | tt | 63 ppm/°C | 64 ppm/°C | +0 ppm/°C | no |
| VREF, 27 °C, 3.3 V | ss | 0.8963 V | 0.8976 V | +0.1 % | no |
| I_BIAS, 27 °C, 5 V | ss | 115 pA | 121 pA | +5.2 % | yes |
| Iq, 27 °C, 5 V | ss | 805 pA | 853 pA | +6.0 % | yes |
| TC, 3.3 V, numerical | ss | 82 ppm/°C | 96 ppm/°C | +14 ppm/°C | no |
| TC, 3.3 V, ideal mirrors | ss | 94 ppm/°C | 96 ppm/°C | +2 ppm/°C | no |
| VREF, 27 °C, 3.3 V | ff | 0.8911 V | 0.8926 V | +0.2 % | no |
| I_BIAS, 27 °C, 5 V | ff | 467 pA | 490 pA | +5.1 % | yes |
| Iq, 27 °C, 5 V | ff | 3.27 nA | 3.47 nA | +6.1 % | yes |
| TC, 3.3 V, numerical | ff | 84 ppm/°C | 116 ppm/°C | +32 ppm/°C | yes |
| TC, 3.3 V, ideal mirrors | ff | 116 ppm/°C | 116 ppm/°C | -0 ppm/°C | no |

I_BIAS runs 5 to 6 % over the analysis at 5 V. At tt, 27 °C and 3.3 V the schematic's M10 carries 233 pA, the
same as the analysis's ngspice run of the loop alone and 3 % over its numerical 226 pA (vref hand analysis,
section 4). From 3.3 to 5 V the schematic's I_BIAS rises 7.2 % and the numerical one 4.4 %. That is the analysis's
line model reading low, for the reason its section 7.4 gives (M8's VDS and its substrate current at high supply).

Iq runs about 1 % further over than I_BIAS, since it is 7.06 times M10's current and not 7 times. At tt, 27 °C and
5 V the branch of MCS carries 262 pA against 248 pA in the mirror's branches, and the start-up takes 0.41 %. The
rest, about 7 pA, leaves vdd by no pfet's drain, and its path was not traced.

The ff TC lies 32 ppm/°C over the numerical solution and on the ideal-mirror core. The drawn mirrors, cascodes and
start-up therefore add nothing to it, and the difference is the numerical solution's, whose loop current runs up
to 5 % low between its fitted temperatures (vref hand analysis, section 6).

The mismatch row reads 0.0094 to 0.0106 against the Pelgrom sum's 0.0081 to 0.0088 (vref hand analysis, section
7.5), 10 to 20 % over. Forty samples give the sigma to about 11 % at one standard error, and the sum leaves out the
cascodes, MCB, MCS and the start-up. Which of these carries the difference was not traced.

The start-up's share is checked by a second run. MS2's stack alone, its drain at 5 V and the rest at 0 V, leaks
the current that MS1 carries in the block, since sense sits within millivolts of vdd. `make analysis-schematic`
gave these shares at 27 °C and 5 V:

| corner | MS1 and MS3 in the block | MS2's stack alone |
|---|---|---|
| tt | 0.406 % | 0.408 % |
| ss | 0.312 % | 0.315 % |
| ff | 0.514 % | 0.515 % |

## 6. Open items

The items below stay on `signoff/pending`:
- the psrr and startup rows, whose benches are not written yet, and the faults ibias_widened and startup_removed;
- every row on the extracted netlist, since the top level is not drawn (`spotmatch:vref:layout`);
- the stretch row tc_100, missed at ff by 15.9 ppm/°C;
- the start-up's share after extraction, since the iq bench finds MS1 and MS3 by their schematic names
  (`spotmatch:vref:share_extracted`);
- the settling of the seven slow nodes, which the startup bench has to show.
