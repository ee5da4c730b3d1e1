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
ss, -20 °C it drove vref up to vdd. The transient from a 0 V supply is judged by the startup row (section 7).

## 4. Results on the schematic

`signoff run signoff/vref.toml` (signoff 1.6c) ran the six benches on the schematic netlist and ended `SIGNOFF
OPEN`, in the CI run on a clean clone of the commit "The reference's dynamic benches psrr and startup, the
settling study, both circuit faults and the crossings". The cell had no layout then, so each row was judged
through its schematic item. The rows gave these figures, and the vref layout datasheet, section 6, gives them
after extraction:

| row | limit | worst on the schematic | where | least | status |
|---|---|---|---|---|---|
| iq | at most 20 nA | 15.46 nA | ff, 80 °C, 5 V | 0.0666 nA | met on the schematic |
| tc | at most 200 ppm/°C | 115.9 ppm/°C | ff, 3.3 V | 63.5 ppm/°C | met on the schematic |
| line | at most 0.5 %/V | 0.293 %/V | ss, 80 °C | 0.245 %/V | met on the schematic |
| psrr | at most -40 dB | -43.66 dB | ss, -20 °C, 5 V | -61.36 dB | met on the schematic |
| startup | at most 1 % | 0.146 % | ss, -20 °C, 100 fF | 0.000001 % | met on the schematic |
| mismatch | sigma/mean at most 0.015 | 0.0106 | tt, -20 °C, 3.3 V | 0.0094 | met on the schematic |
| tc_100 (stretch) | at most 100 ppm/°C | 115.9 ppm/°C | ff, 3.3 V | 63.5 ppm/°C | missed on the schematic |
| area (stretch) | under 50 000 um² | none | | | no layout then |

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

## 6. Supply rejection

The psrr bench (`benches/psrr.sp`) puts an AC source of 1 V on the supply and reads the output in dB. The row is
held at 10 Hz, and 1 kHz and 1 MHz are printed for this datasheet. `signoff sim signoff/vref.toml psrr
--schematic` on the working tree of the same commit gave the following figures, unloaded:

| corner | temperature (°C) | 10 Hz, 3.3 V (dB) | 10 Hz, 5 V (dB) | 1 kHz, 3.3 V (dB) | 1 kHz, 5 V (dB) | 1 MHz, 3.3 V (dB) | 1 MHz, 5 V (dB) |
|---|---|---|---|---|---|---|---|
| tt | -20 | -51.5 | -46.4 | -26.4 | -26.8 | -26.8 | -27.5 |
| tt | 27 | -60.6 | -46.8 | -36.8 | -37.4 | -27.1 | -27.9 |
| tt | 80 | -61.2 | -46.3 | -45.4 | -43.8 | -27.8 | -28.7 |
| ss | -20 | -44.7 | -43.7 | -26.6 | -27.1 | -26.5 | -27.3 |
| ss | 27 | -59.3 | -46.2 | -32.4 | -33.2 | -26.8 | -27.6 |
| ss | 80 | -60.9 | -45.7 | -41.5 | -41.3 | -27.3 | -28.1 |
| ff | -20 | -57.5 | -47.7 | -28.9 | -29.6 | -27.1 | -27.8 |
| ff | 27 | -61.2 | -47.4 | -40.6 | -40.9 | -27.5 | -28.2 |
| ff | 80 | -61.4 | -46.7 | -49.4 | -45.5 | -28.7 | -29.6 |

Warm, the figure at 10 Hz is the DC slope of VREF against the supply. Two one-off ngspice decks on the same
netlist, not kept, show it. A DC sweep at tt, 27 °C gave a slope of 0.87 mV/V at 3.3 V, rising to 4.6 mV/V at 5 V
and 7.8 mV/V at 5.5 V, the upturn that also sets the line row near its top end, where M8's substrate current grows
(vref hand analysis, section 7.4). Cold, the loop is slow enough that the figure already climbs at 10 Hz. An AC
sweep at ss, -20 °C and 3.3 V read -60.6 dB at 0.01 Hz and -44.7 dB at 10 Hz, which makes that corner the worst at
both supplies. Above a few hundred hertz the figure flattens near -27 dB.

`tests/test_vref_dynamic.py` checks the AC figure against a second simulation: a 10 mV, 10 Hz ripple on the
supply in a transient at tt, 27 °C and 3.3 V, whose output amplitude over the ripple's is fitted over two periods.
Both gave -60.61 dB, and the test holds them within 1 dB, which catches a factor of 2 (6 dB) and a swapped sense
(+60.6 dB).

## 7. Start-up and settling

The startup bench (`benches/startup.sp`) ramps the supply from 0 V to 3.3 V in 1 ms and holds it. Its figure is
the largest error of vref from 20 ms to 40 ms against the DC operating point at the held supply, in % of that
value. The operating point is a separate `op` on the source's DC value, and the transient starts from the ramp's
0 V with no `.ic` or `.nodeset`. The row is held unloaded and at 100 fF. At every corner and temperature the
start-up brought the reference up, and the run of section 4 gave these errors in %:

| corner | -20 °C, 0 fF | -20 °C, 100 fF | 27 °C, 0 fF | 27 °C, 100 fF | 80 °C, 0 fF | 80 °C, 100 fF |
|---|---|---|---|---|---|---|
| tt | 0.004 | 0.005 | < 0.001 | < 0.001 | < 0.001 | < 0.001 |
| ss | 0.131 | 0.146 | < 0.001 | < 0.001 | < 0.001 | < 0.001 |
| ff | < 0.001 | < 0.001 | < 0.001 | < 0.001 | < 0.001 | < 0.001 |

The schematic's netlist holds the devices' own capacitance and none of the arrays' wiring. `make settling`
(`analysis/settling.py`) therefore runs the same ramp at ss, -20 °C with the arrays' extracted capacitance added
inside the cell (vref hand analysis, section 7.2), coupling between nets where the extraction puts it and each
node's n-well to the substrate. The extraction lumps the wiring to vdd, vss and the substrate together, so that
share goes once to vss and once to vdd, and the worse of the two counts. For every high-impedance node the study
times three things from the ramp's end: the slew, until the node is within 10 % of the swing the analysis gives
it (dV, from dead to live), the settling, until it stays within 1 % of dV, and the final time constant, taken
from the tail of its own swing between 10 % and 1 %. Each cell gives the later of the two loads. `make settling`
on the working tree of the commit that folded the stacks and gave every pin a met2 stub gave this table, with the
arrays extracted as that commit draws them, and `tests/test_settling.py` makes it again in every CI run:

| node | analysis: dV (V) | analysis: slew + 4.6 tau (ms) | pull named | tail tau (ms) | settled, schematic (ms) | settled, arrays, supply share on vss (ms) | settled, arrays, supply share on vdd (ms) | within 19 ms |
|---|---|---|---|---|---|---|---|---|
| vp | 0.767 | 90.89 | 361 pA | 7.04 | 8.31 | 10.62 | 10.64 | yes |
| vc | 0.891 | 63.88 | 64.5 pA | 5.95 | 10.36 | 13.32 | 13.34 | yes |
| a | 0.527 | 64.87 | 123 pA | 6.36 | 11.51 | 14.57 | 14.59 | yes |
| x | 0.026 | 2.16 | yes | 6.10 | 22.51 | 28.67 | 28.69 | no |
| g2 | 0.615 | 44.06 | 31.1 pA | 6.95 | 9.56 | 12.72 | 12.74 | yes |
| g4 | 0.588 | 56.84 | 59.3 pA | 6.95 | 10.36 | 13.42 | 13.44 | yes |
| g6 | 0.561 | 55.97 | 60.1 pA | 6.95 | 10.96 | 13.97 | 13.99 | yes |
| vref | 0.890 | 30.34 | 15.7 pA | 7.34 | 7.71 | 10.72 | 10.74 | yes |
| n3 | 0.060 | 5.50 | yes | 6.80 | 10.26 | 7.77 | 7.82 | yes |

The start-up lets go within 0.32 ms of the ramp's end, as the next table gives. Its last column is the startup
row's figure under each case.

| case | cload (fF) | start-up lets go (ms after the ramp) | last node settled | at (ms) | vref's error from 20 ms on (%) |
|---|---|---|---|---|---|
| schematic | 0 | 0.21 | x | 22.51 | 0.131 |
| schematic | 100 | 0.21 | x | 22.51 | 0.146 |
| arrays, supply share on vss | 0 | 0.27 | x | 28.67 | 0.296 |
| arrays, supply share on vss | 100 | 0.27 | x | 28.67 | 0.324 |
| arrays, supply share on vdd | 0 | 0.32 | x | 28.67 | 0.297 |
| arrays, supply share on vdd | 100 | 0.29 | x | 28.69 | 0.324 |

With the arrays' capacitance the startup row reads 0.32 % at 100 fF against 0.146 % on the schematic, with a
margin of three to one. Every node but x is within 1 % of its swing by 14.6 ms after the ramp, inside the 19 ms
that the row leaves. The start-up's pull is what does it. The analysis's column, on I_BIAS alone, gives 30 to
91 ms for the seven slow nodes.

Node x misses. After the ramp the start-up takes it up to 0.11 to 0.12 V from its final value with the arrays'
capacitance (the largest of |v(x) - final| after the ramp, read from the same run's waveforms), and it returns
within 1 % of its 26 mV swing only 28.7 ms after the ramp. Its band is the strictest of all, since 0.26 mV on x is about 1.4 % of
I_BIAS at n = 19 mV. It stays on `signoff/pending` (`spotmatch:vref:settling:x`).

The tails settle with time constants of 6.0 to 7.3 ms, close together as one slow mode of the loop would make
them, where the analysis gives each node 0.4 to 3.7 ms on its own capacitance and current. The nodes settle in
time regardless, since the start-up leaves them close. The slow mode stays on `signoff/pending`
(`spotmatch:vref:settling:tail`), since the top level's route adds to it.

## 8. Planted faults

Two circuit faults are patches in `tests/cases/faults/`, listed in `signoff/vref.toml` with `build = "make views"`.
signoff plants each in a copy of the project and judges one row on its schematic item. `signoff run
signoff/vref.toml --only faults -j 2` ran both and caught both, as the table gives:

| fault | what it changes | row | caught by |
|---|---|---|---|
| ibias_widened | M9 four times wider: four chains in the sizing, the array spec, the map and the schematic | iq | 63.6 nA at ff, 80 °C, 5 V, and 3 of the 9 points over 20 nA |
| startup_removed | MS1 to MS4 removed from the sizing, the map, the array specs and the schematic | startup | 96.4 % at ss, 80 °C, 100 fF, and all 18 points over 1 % |

The widened M9 fails only at 80 °C. At 27 °C the iq row still reads 15.0 nA at ff, so the fault is caught by the
hot corner alone. Without the start-up every transient stays dead after the ramp. The operating points still land
live, since no bench sets `.ic` or `.nodeset`, which is why the transient and not a DC row judges the start-up.

## 9. Crossings

The iq, line and startup benches ran once outside CI at the crossings of process, supply and temperature (`make
crossings`, vref crossings, section 3). The reference stayed alive at all twelve. Line and startup were met on the
schematic, worst 0.392 %/V at fs, 80 °C and 0.917 % at fs, -20 °C, 2.5 V, 100 fF. Iq missed at sf, 80 °C, with
20.9 nA at 2.5 V and 23.3 nA at 5.5 V. The settling study of section 7, run at fs, -20 °C and 2.5 V, puts the
startup row at 1.67 % once the arrays' capacitance is added (vref crossings, section 5).

## 10. Open items

The items below stay on `signoff/pending`:
- the psrr row after extraction at cold temperatures, ss up to 10 °C and tt at -20 and -10 °C, worst -26.08 dB
  at ss, -20 °C, 3.3 V against -40 dB, which the schematic meets (vref layout datasheet, section 6);
- the stretch row tc_100, missed at ff by 15.9 ppm/°C;
- the settling of node x and the loop's slow mode (section 7);
- iq at sf, 80 °C, startup at fs, -20 °C with the arrays' capacitance, and the alive bound's margin at fs,
  -20 °C (section 9).
