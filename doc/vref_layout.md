# vref layout datasheet

## 1. Block

The block `vref` is the reference of the schematic datasheet laid out from its ten spotmatch arrays. No device,
tap or well is drawn at the top: each array's guard ring is its only substrate or well tie, and the top joins
every ring to its net. `make top` runs `layout/vref_top.py` (KLayout's Python module) on `build/arrays` and
`layout/vref_map.toml`, and writes `build/gds/vref.gds`. `make views` runs it after the arrays and the netlist.

The arrays stand in two columns, one each side of a vertical routing channel, as the picture shows. `make
picture` (`layout/vref_picture.py`) drew it from the GDS of the commit that added this datasheet: the left column
from the bottom is vref_mirror, vref_cascode1, vref_top, vref_cascode2 and vref_pairs, and the right column
vref_bias, vref_startup, vref_loop, vref_cascode_bias and vref_leak. The channel's met3 tracks are the thin
vertical lines between them.

![floorplan of vref](vref_floorplan.png)

The block is 172.2 um wide and 202.6 um tall, 34 895 um² in signoff's figure, under the stretch row's 50 000 um².
The arrays alone take 22 693 um². The picture's colours are the kit's layer properties, and text is left out.

## 2. Ports

The three ports are labelled on their met3 tracks in the top cell, on met3's label and pin layers.

| port | track | what |
|---|---|---|
| vdd | 12th of 18 | supply, and the n-well of every pfet array but vref_top |
| vss | 16th of 18 | ground, and the p-tap ring of every nfet array |
| vref | 9th of 18 | the reference, and vref_top's n-tap ring and well |

## 3. Floorplan

The map lists each column from the bottom up and which arrays are drawn mirrored in x. Every pin of an array
leaves on a met2 stub at its left edge, so the left column is mirrored to face the channel. No coordinate is
typed: `layout/floorplan.py` stacks each column from the arrays' own sizes, so a larger array moves every array
above it.

The gap between two arrays one above the other comes from their placement reports, not the LEF outline, which is
the thick-oxide marker:

| arrays | gap between outlines | rule |
|---|---|---|
| both with an n-well | 2.0 um less each well's distance to its outline, at least 0.7 um | nwell.8 of Magic's full deck, 2.0 um between any two HV n-wells |
| either without an n-well | 0.7 um | hvi.2a; two abutted p-tap arrays also fail psdm.1 |

Every pfet array keeps its well 0.3 um inside its outline, so two pfet arrays stand 1.4 um apart. No ring is
merged with another.

## 4. Channel

Each net that joins two arrays or more has one met3 track in the channel, in the map's order from left to right,
and vp, the node with the least room, keeps 0.93 um on each side, room for one more track. A track runs from its
lowest via to its highest. Each stub leaves its array on met2 at its own height and ends on its track's via2, and
no net runs over an array.

| item | value | why |
|---|---|---|
| track width | 0.33 um | met3.1 is 0.3 um, and m3.4 wants 0.065 um of met3 around a via2 |
| track space | 0.3 um (0.93 um each side of vp) | m3.2 |
| channel width | 12.9 um, 18 tracks | |
| met2 pad under each via2 | 0.37 x 0.28 um | via2.4 and via2.5 |
| least track length | 0.73 um | m3.6, 0.24 um² |

A stub from the left column crosses the tracks left of its own, and one from the right column the tracks right of
its own, so two stubs of unlike nets can meet only where a left stub's track stands right of a right stub's. The
planner then moves the whole right column up by the least 5 nm steps that part them, at most 1 um, and refuses a
floorplan that 1 um does not part. The reference's floorplan needs no climb.

## 5. Sign-off

`signoff run signoff/vref.toml` judges the block against `build/netlist/vref.spice`, the schematic's netlist. In
the CI run on a clean clone of the commit that added this datasheet, "The reference laid out whole", it gave
these results, and the same figures on the working tree before it:

| check | result |
|---|---|
| drc | no violation in KLayout's deck and in Magic's full rules |
| lvs | 48 devices and 3 ports match, with sizes, after parallel units merge and dummies drop |
| pex | the netlist that every bench below runs on, 1820 fF of wiring in all |
| area (stretch) | 34 895 um², met |

The 48 devices are the schematic's after merging. The extraction holds 319, the dummies of every array included,
each with all four terminals on its array's bulk net.

## 6. Rows after extraction

Every bench ran on the extracted netlist at tt, ss and ff at the conditions of its row, in the same run. The table
gives each row's worst point beside the schematic's, from the schematic datasheet, section 4.

| row | limit | worst after extraction | where | worst on the schematic |
|---|---|---|---|---|
| iq | at most 20 nA | 15.46 nA | ff, 80 °C, 5 V | 15.46 nA |
| tc | at most 200 ppm/°C | 115.9 ppm/°C | ff, 3.3 V | 115.9 ppm/°C |
| line | at most 0.5 %/V | 0.293 %/V | ss, 80 °C | 0.293 %/V |
| psrr | at most -40 dB | -26.08 dB, missed | ss, -20 °C, 3.3 V | -43.66 dB (ss, -20 °C, 5 V) |
| startup | at most 1 % | 0.347 % | ss, -20 °C, 100 fF | 0.146 % |
| mismatch | sigma/mean at most 0.015 | 0.0084 | tt, -20 °C | 0.0106 |
| tc_100 (stretch) | at most 100 ppm/°C | 115.9 ppm/°C, missed | ff, 3.3 V | 115.9 ppm/°C |

The start-up's share of Iq after lock, which no row judges, reads 0.287 to 0.668 % over the nine points of the iq
row. The mismatch row reads lower after extraction, where every unit is a device of its own; the cause was not
traced further.

Supply rejection is the row that extraction breaks. Four of its 18 points miss, all at -20 °C, and the table
below gives them.

| corner | 3.3 V (dB) | 5 V (dB) |
|---|---|---|
| tt | -32.85 | -33.48 |
| ss | -26.08 | -26.74 |

Between the sign-off's temperatures the row misses as well, at ss from -20 °C to 10 °C and at tt at -10 °C. It is
met at ss from 20 °C, at tt from 0 °C and at ff at every temperature. The figure improves by about 4 dB for every
10 °C at ss and tt. The sign-off samples -20, 27 and 80 °C alone, so the band comes from `signoff sim`, which ran
the psrr deck on the extracted block of a clean clone of the commit "Report: the drawn route's gaps named as the
reports give them" at tt, ss and ff, 3.3 and 5 V, and -10, 0, 10 and 20 °C. Its -20 °C points agree with the table
above to the digit.

At ss, -20 °C and 3.3 V the extracted netlist with every capacitor taken out gives -44.72 dB, the schematic's
figure, so the wiring's capacitance sets the miss, not a device or a connection. No one node carries it. Taking
out every capacitor on vp alone gives -33.45 dB, on a alone -30.91 dB, and on vc, vref or p11 alone under 1.5 dB
of change. The figure rises about 20 dB a decade from 1 Hz on (-44.97 dB at 1 Hz, -20.38 dB at 30 Hz), which is the
wiring's capacitance working into the loop's high-impedance nodes at picoamp currents. The loop's current and the
capacitance on vp and a are the next sizing's to set, and the row stays on `signoff/pending` with these figures.

## 7. Route capacitance

The analysis estimated the route on the floorplan before the block was drawn, and `make block-capacitance` takes
the route's own figure from signoff's extraction of the block: each node's capacitance in the block less the same
node's in its arrays alone (vref hand analysis, section 7.2). A neighbour that moves the other way during start-up
is counted with both swings, as the estimate counts it.

| node | estimate (fF) | drawn (fF) | room (fF) | room after the drawn route (fF) |
|---|---|---|---|---|
| vp | 12.8 | 11.0 | 11.4 | 0.3 |
| vc | 14.8 | 14.2 | 224.1 | 209.9 |
| a | 12.6 | 12.4 | 100.7 | 88.3 |
| x | 10.1 | 14.0 | 1555.4 | 1541.3 |
| n3 | 10.0 | 10.7 | 632.8 | 622.1 |

Every node keeps room, vp by 0.3 fF. The drawn route on vp came to 0.86 of the estimate, which kept 2.0 um
between all arrays where the reports give 1.4 and 0.7 um. On x it came to 1.39 of it: x rises 26 mV while vp
falls 0.77 V, so each femtofarad of x to vp counts about 30 times. The other four nodes keep over 230 fF each.

## 8. Planted faults on the layout

Both circuit faults of `signoff/vref.toml` build the block: `make views` in signoff's copy places and routes
whatever the patched map and arrays give. The run of section 5 caught both on the extracted netlist:

| fault | block as built | row | caught by |
|---|---|---|---|
| ibias_widened | 10 arrays, vref_bias with 4 units, 172.2 x 202.6 um | iq | 63.6 nA at ff, 80 °C, 5 V after extraction |
| startup_removed | 8 arrays, no vref_startup or vref_leak and no track for sense, 171.6 x 202.6 um | startup | 83.3 % at ss, 27 °C, 100 fF after extraction, 16 of the 18 points over 1 % |

Without its start-up the block still comes up at ff, 80 °C, on leakage alone, at both loads, and the other 16
points stay dead. The startup deck holds its currents to 100 fA rather than the sign-off's 0.1 fA, since a dead
block's femtoamps on picofarads of wiring otherwise stall ngspice at the ramp's corner. The live figures move by
at most 0.00003 % with it.

## 9. Open items

The items below stay on `signoff/pending`:
- the psrr row after extraction at cold temperatures, ss up to 10 °C and tt at -20 and -10 °C (section 6);
- the stretch row tc_100, missed at ff by 15.9 ppm/°C;
- no LEF of the block.

vp's route keeps only 0.3 fF of room, which any change of the mirror or the floorplan can undo, so the next
sizing takes the block's extraction again.
