# vref crossings

## 1. Crossings

The reference's rows are signed off at tt, ss and ff at 3.3 V and 27 °C, with supply and temperature moved one at a
time. The crossings move process, supply and temperature together, to the ends that the ranges allow. Each runs the
three shortest benches of the reference, iq, line and startup, once and outside CI. `signoff/crossings.toml` holds
them as twelve corners of the configuration `vref-crossings`, with these conditions:

| process | temperature (°C) | supply (V) |
|---|---|---|
| ss | -20 | 2.5 and 5.5 |
| ff | 80 | 2.5 and 5.5 |
| sf | -20 and 80 | 2.5 and 5.5 |
| fs | -20 and 80 | 2.5 and 5.5 |

The rows keep the specification's limits. Iq is at most 20 nA, line regulation at most 0.5 %/V and the start-up
error at most 1 %. Each is held at the crossing's own supply and temperature, and startup both unloaded and at
100 fF. The line bench sweeps the supply from 2.5 to 5.5 V at every crossing, so its figure is the same at both
supplies of one process and temperature. The configuration also carries tt at 3.3 V and 27 °C, which signoff needs
for an analog block and no row uses.

## 2. Run

The run used the commit "The reference's dynamic benches psrr and startup, the settling study, both circuit faults
and the crossings", on the schematic netlist build/netlist/vref.spice, on 2026-12-25. The command was

    signoff run -j 2 signoff/crossings.toml

which is `make crossings` held to two simulations at a time. signoff 1.6c ran 48 simulations in 29 s. It ended
`SIGNOFF OPEN`, with iq missed on the schematic and every extracted item open for want of a layout, each on
`signoff/pending`.

## 3. Results

The reference stayed alive at every crossing. Every run passed its alive guard and printed its figure. The table
gives the output at the iq bench's operating point, the three figures, and the rows that each crossing misses.
Startup errors under 0.001 % are given as such.

| process | temp (°C) | vdd (V) | vref (V) | iq (nA) | line (%/V) | startup, 0 F (%) | startup, 100 fF (%) | status |
|---|---|---|---|---|---|---|---|---|
| ss | -20 | 2.5 | 0.8894 | 0.0601 | 0.277 | 0.140 | 0.155 | met |
| ss | -20 | 5.5 | 0.8968 | 0.0725 | 0.277 | 0.071 | 0.079 | met |
| ff | 80 | 2.5 | 0.8821 | 14.4 | 0.271 | < 0.001 | < 0.001 | met |
| ff | 80 | 5.5 | 0.8893 | 16.3 | 0.271 | < 0.001 | < 0.001 | met |
| sf | -20 | 2.5 | 1.0422 | 0.823 | 0.186 | < 0.001 | < 0.001 | met |
| sf | -20 | 5.5 | 1.0480 | 0.957 | 0.186 | < 0.001 | < 0.001 | met |
| sf | 80 | 2.5 | 1.0257 | 20.9 | 0.210 | < 0.001 | < 0.001 | iq missed |
| sf | 80 | 5.5 | 1.0322 | 23.3 | 0.210 | < 0.001 | < 0.001 | iq missed |
| fs | -20 | 2.5 | 0.7359 | 0.0262 | 0.391 | 0.816 | 0.917 | met |
| fs | -20 | 5.5 | 0.7445 | 0.0327 | 0.391 | 0.480 | 0.548 | met |
| fs | 80 | 2.5 | 0.7463 | 3.16 | 0.392 | < 0.001 | < 0.001 | met |
| fs | 80 | 5.5 | 0.7551 | 3.67 | 0.392 | < 0.001 | < 0.001 | met |

Each row's status against its limit is this:

| row | limit | worst | where | status |
|---|---|---|---|---|
| iq | at most 20 nA | 23.30 nA | sf, 80 °C, 5.5 V | missed on the schematic at 2 of 12 crossings |
| line | at most 0.5 %/V | 0.392 %/V | fs, 80 °C | met on the schematic |
| startup | at most 1 % | 0.917 % | fs, -20 °C, 2.5 V, 100 fF | met on the schematic |

The output moves with the skew of process. It is 0.736 to 0.755 V at fs and 1.026 to 1.048 V at sf, against 0.882
to 0.897 V at ss and ff.

## 4. Worst crossings

The iq row is worst at sf, 80 °C and 5.5 V, where the block draws 23.30 nA, 3.30 nA over its limit. It misses at
2.5 V too, with 20.94 nA. `signoff sim signoff/crossings.toml iq --corner sf_hot_5v5 --at vdd=5.0`, on the working
tree of the commit of section 2 before its startup deck was committed, gave 22.25 nA at the row's own 5 V. The
kit's sf corner runs the 5 V nfet faster than its ff corner does at 80 °C. A one-off ngspice deck, not kept, ran
the schematic at 80 °C and 5 V at ff and sf beside a lone 2.5/20 diode fed 1 nA. The diode needed 0.486 V of VGS
at sf and 0.510 V at ff, and the block's I_BIAS was 3.15 nA against 2.19 nA.

The line row is worst at fs, 80 °C, with 0.392 %/V against 0.5 %/V.

The startup row is worst at fs, -20 °C and 2.5 V, with 0.917 % at 100 fF and 0.816 % unloaded, against 1 %. There
the block draws 26.2 pA, the least of all, and the output comes down from above, still settling at 20 ms.

## 5. Start-up with the arrays' capacitance

The schematic carries none of the arrays' wiring. The settling study of the vref schematic datasheet (section 7)
adds their extracted capacitance, and `python -m analysis.settling build/settling_fs fs 2.5` ran it at the worst
startup crossing, fs, -20 °C and 2.5 V, on the working tree of the commit "Settling study at a crossing: the
startup row misses at fs, -20 C, 2.5 V with the arrays' capacitance". The swings that time each node stay those
that the analysis gives at ss. The startup row's figure under each case was this:

| case | 0 fF (%) | 100 fF (%) |
|---|---|---|
| schematic | 0.814 | 0.917 |
| arrays, supply share on vss | 1.490 | 1.636 |
| arrays, supply share on vdd | 1.512 | 1.666 |

With the arrays' capacitance the row misses, by up to 0.67 points. The start-up then lets go 2.1 to 2.3 ms after
the ramp, and the nodes come within 1 % of their swings 12.7 to 29.9 ms after it, x not at all by 40 ms. The row
is held at tt, ss and ff, where it is met, so the miss is a crossing's. It stands on `signoff/pending`
(`spotmatch:vref:crossing_fs`) beside the iq miss at sf, 80 °C, since both come from the block's current spread
over the crossings, about 900 to 1.

## 6. Open items

- iq at sf, 80 °C misses its limit at both supplies (`vref-crossings:spec:iq/schematic`).
- startup at fs, -20 °C, 2.5 V misses once the arrays' capacitance is added (`spotmatch:vref:crossing_fs`).
- At fs, -20 °C and 2.5 V the block draws 26.2 pA, 4 % over the 25.25 pA with which the benches' alive guard tells
  a live block from a dead one. The guard's bound lies between the 59.5 pA that a live block draws at ss, -20 °C
  and 2.5 V and the 10.7 pA of a dead one, both taken at tt, ss and ff, and no skewed corner was part of it
  (`spotmatch:vref:alive_skewed`).
- Every row stands on the schematic alone. The block now has a layout, but `signoff/crossings.toml` still runs
  the schematic, so no crossing has an extracted figure yet.
