# plate_amp layout notes

layout/plate_amp.py draws the plate amplifier of ip/plate_amp.sp with klayout.db and writes build/layout/plate_amp.gds (`make layout`). The cell is 301 um by 233 um. The OTA with its bias, common-mode control, correction transconductor, clamps and output chopper sits in the middle, and the capacitor array of each side sits beside it: the array of XP (Cin from INP, Cf from ON) on the left and the array of XN (Cin from INN, Cf from OP) on the right. doc/plots/plate_amp_layout.png is drawn from the GDS by layout/plot.py.

![plate_amp layout](../plots/plate_amp_layout.png)

## Placement and routing

The transistors stand in two rows on either side of one routing channel. The NMOS row hangs below the channel and the PMOS row stands above it, and every device has its gate contacted on the channel side. Each net has its own metal 2 track in the channel. NMOS terminals rise to their tracks on metal 1, and PMOS terminals come down on metal 3, so the two rows never meet on one layer. Wide devices are single fingers up to 104 um tall, which keeps the extracted device count close to the schematic's.

The input nodes run at the PMOS edge of the channel, each between two grounded shield tracks (SHIELD1 to SHIELD3), while OP, ON, OUTP and OUTN run at the NMOS edge. Apart from the gates of the input pair, no NMOS terminal reaches the input tracks. XP and XN enter the channel on metal 2 straight from the bottom plates of their arrays.

The NMOS row sits in a p-tap guard ring and the main PMOS well in an n-tap ring, both tied to their rails. The side of each ring that faces the channel carries local interconnect only, so that the terminal straps cross it on metal 1. Tap columns join each ring across its row between device groups, which keeps every diffusion within 15 um of a tap. The pseudo-resistor pairs (wells on PRP and PRN) and the INIT clamps (wells on VCM) have their own small wells at the ends of the PMOS row, next to the array that they serve.

| Group | Arrangement | Extracted devices |
|---|---|---|
| Input pair xm1, xm2 (200/0.25) | one row, 100 um fingers, A B B A, tail halves on either side | 4 |
| Folding sources xmfp, xmfn (170/1) | one row, 85 um fingers, A B B A | 4 |
| Correction transconductor xmc1t, xmc1b, xmc2t, xmc2b (20/0.5) | one row, 10 um fingers, A B C D D C B A | 8 |
| Tail xmtail (208/1) | two 104 um fingers beside the pair | 2 |
| Output cascodes, trim sources, CMFB sense devices | one single finger each, placed in mirrored pairs about the pair | 1 each |

## Capacitor arrays

Each array is 19 by 19 units of the 3 um x 3 um MIM capacitor (sky130_fd_pr__cap_mim_m3_1, w=3 l=3) at a 4.6 um pitch. The outer ring of 72 units is dummy, with both plates on the input net (INP or INN). Inside it, 283 units are Cin, 5 are Cf and one is a spare whose plates are both on the input node. Cf takes the centre unit and the four units at (3, 0), (13, 0), (3, 16) and (13, 16) of the 17 x 17 active array, so its centroid is the array centre exactly. The spare sits at (9, 9), next to the centre, which moves the centroid of Cin by 1/283 of a pitch in each direction.

The bottom plates of the active units are the input node, on metal 3 columns joined by one bar across the middle. The top plates of the Cin units are joined on metal 4 along the rows and reach the dummy ring, which carries the input port. Each Cf unit leaves on metal 5 along its column towards the nearer edge. Under that metal 5 the top-plate pads of the input units and metal 4 links in the gaps between them screen the input node, so the wiring of Cf adds almost nothing in parallel with Cf.

The extraction counts metal 4 over a bottom plate as capacitance between the plates, as if the top plate did not screen it, which adds about 1.3 fF to every unit. This cannot be avoided, but it holds the ratio if every unit carries the same metal over it. Every top-plate pad therefore covers its whole bottom plate, and each Cf unit carries the same short metal 4 stubs as an input unit.

## Extraction

The figures below come from `signoff extract signoff/plate_amp.toml plate_amp` on commit 909a4ae, the cell with the mirrored common-mode control, and the schematic stand-in described under Results.

| Quantity | Extracted | Schematic |
|---|---|---|
| MOSFETs | 62 | 53 |
| MIM capacitors | 722 (576 active, 146 dummies shorted) | 4 instances, 576 units |
| res_high_po | 8 | 8 |
| Parasitic capacitors | 511, 2.89 pF in total | 10 wire loads, 0.16 pF in total |
| XP, XN total parasitic, including the coupling to INP and INN | 496 fF, 500 fF | 10 fF each |
| OP, ON total parasitic | 103 fF, 101 fF | 20 fF each |
| INP to XP, INN to XN | 378 fF (1.34 fF a unit) | |
| ON to XP, OP to XN | 6.48 fF, 6.55 fF (1.30 fF a unit) | |
| OP to XP, ON to XN | 0.12 fF, 0.14 fF | |

The extracted block is slower to simulate than the schematic, because every unit is a device of its own: the gain deck below takes 3.7 CPU-seconds on the extracted cell against 2.5 on the schematic at ss_hot.

## Results

The sign-off run behind these results was `signoff run signoff/plate_amp.toml -D schematic=build/lvs/plate_amp.sp` on commit 1345b8b, where build/lvs/plate_amp.sp is ip/plate_amp.sp without its ten estimated wire-load capacitors (`grep -v '^cw'`). Those capacitors are ideal elements, which LVS refuses, so LVS against ip/plate_amp.sp itself fails until they are removed, and with it the fault check, which needs LVS to pass on the clean copy. The same run without the stand-in (`signoff run signoff/plate_amp.toml`, 60 CPU-seconds) fails exactly those two checks and passes DRC, extraction and the gain row. The gain row always compares with ip/plate_amp.sp as it stands; without the wire loads its schematic gain at ss_hot moves from 49.520 to 49.522.

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic full rules | clean |
| LVS | match, with the stand-in schematic |
| Gain row | met at every corner |
| Planted fault | caught by LVS |
| CPU time of the whole run | 75 s of user and system time, 31 s wall |

The gain row runs bench/blocks/plate_amp_gain.sp once on the extracted cell and once on ip/plate_amp.sp at each corner. The deck drives the amplifier as the block testbench does, releases INIT at 8.75 us and averages the chopped output over 15 to 25 us.

| Corner | Extracted gain | Schematic gain | Difference |
|---|---|---|---|
| tt (1.80 V, 27 C) | 49.961 | 49.886 | 0.151% |
| ss_hot (1.62 V, 80 C, res and cap high) | 49.556 | 49.520 | 0.072% |
| ff_cold (1.98 V, -40 C, res and cap low) | 50.244 | 50.133 | 0.222% |

The stability bench was run at tt through a copy of the channel configuration that gives plate_amp this layout (`signoff sim`, not committed). The injection nets XP, XN, OP, ON, FP and FN were found by name, and the margins were 94.9 degrees differential and 51.5 degrees common mode, against 94.4 and 51.5 on the schematic. The differential loop gain fell from 35.7 to 35.2. The same copy gave these margins of the extracted amplifier at the other corners:

| Corner | pm_plate_amp_deg | pm_plate_amp_cm_deg |
|---|---|---|
| tt | 94.9 | 51.5 |
| ss_hot | 95.9 | 52.6 |
| ss_cold | 98.2 | 59.6 |
| ff_cold | 94.7 | 52.7 |
 The block testbench, run by hand on the extracted netlist, gave a closed-loop time constant of 16.1 ns at ss_hot and 14.0 ns at ss_cold, against 11.5 ns and 11.1 ns on the schematic, because each output carries about 100 fF of wiring where the schematic estimated 20 fF.

One whole-channel run at tt was made with both amplifiers extracted, through the same copy of the channel configuration, next to a run on the schematic started at the same time on the same machine (`signoff sim ... channel --corner tt --samples 0`, commit 3a0a5df).

| Figure | Extracted amplifiers | Schematic |
|---|---|---|
| gain | 610.39 | 608.74 |
| gain_a, gain_b | 309.62, 300.78 | 308.73, 300.00 |
| offset_uv | 2.06 | 3.44 |
| idd_ma | 2.018 | 2.018 |
| CPU time of the run | 747 s | 565 s |

The extracted amplifiers make the channel run about a third slower. Most of it is the 722 capacitor units, each an instance of its own: on the gain deck at ss_hot the extracted cell took 4.4 CPU-seconds, 2.8 with the parallel units of each capacitor merged into one instance, and 1.9 with the wiring capacitors removed as well (hand-edited copies of the extracted netlist, same gain to five digits where only the units were merged).

The planted fault, tests/faults/layout_feedback_stub_short.patch, draws the metal 4 stubs of every Cf unit on to the stubs of its input neighbours. That shorts ON to INP and OP to INN, and LVS fails while DRC stays clean.

## Failures met, causes and fixes

The first full drawing failed DRC on nine rules. Contact cuts were placed by snapping both edges of each cut, so some came out 0.165 um wide and 0.185 um apart (ct.2, mcon.2). The metal 1 strap of each contact column was drawn from the channel end of the diffusion instead of the far end, which left thousands of contacts bare (m1.4, met1.4). Tall devices had taps only in the guard rings, up to 50 um away (LU.2, LU.3). The correction resistors stood 0.835 um apart in RPM (rpm.2). Cuts are now placed by their lower corner, straps run the whole diffusion, tap columns join the rings between device groups, and the resistors are 0.1 um further apart. The ring contacts then still used the licon pitch for mcon, and on the 38 um devices the mcon column ran past the local interconnect (ct.4); both were fixed in the second run, and the third was clean.

The first extraction gave 14.4 fF from ON to XP, where the five Cf units should see about as much per unit as the Cin units (1.3 fF). The metal 5 lines of Cf had been drawn across the whole array instead of from each unit to the edge, over bare bottom plate. Drawing them from the unit gave 9.2 fF, which would still have lowered the gain by about 2.5%. A sixth Cf unit, added at several places in turn with a matching stand-in schematic, showed about 1.2 fF for the unit itself and 0.07 fF to 0.1 fF for every row gap of bottom plate that its metal 5 line crossed. Sending each line to the nearer edge, giving each Cf unit the stubs of an input unit, widening the metal 4 under the lines and finally widening every pad to the whole bottom plate brought it to 7.4 fF. Routing the Cf lines along the rows instead gave 9.5 fF where the columns gave 7.9 fF, because the bottom-plate columns then lie across the line. Moving four of the Cf units to the first and last active rows, which shortens their lines to one gap, gave 6.48 fF, close to the Cin units per unit.

Widening the pads to the whole bottom plate left 0.3 um gaps between wide metal 4 plates (m4.5ab, met4.5b, met4.2), and shield bars wider than the pads left short necks that Magic flags (met4.5a). The stubs now stop 0.4 um apart and the shields are as wide as the pads.
