# Comparator design notes

## Design

The comparator is a StrongARM latch with two input pairs on one clocked tail, followed by a NOR set-reset latch, with 33 MOSFETs and six MIM capacitors. INP and the polarity-switched threshold TA drive the DP side, and INN and TB drive the DN side. With POL low TA is THN and TB is THP, so CMP is high when V(INP) - V(INN) exceeds V(THP) - V(THN). With POL high the threshold pair is exchanged. Lvt pfet switches pass the threshold with POL low and lvt nfet switches with POL high, so POL needs no inverter. Each switched threshold node has 0.98 pF of MIM capacitance.

The input devices are lvt nfets (W = 8 um, L = 0.5 um) for the 0.81 V common mode at 1.62 V. STROBE is buffered by two inverters, so the tail and the four reset pfets switch on one sharp edge. The integration nodes DP and DN carry 0.2 pF each and the latch nodes LP and LN 0.5 pF each, so a decision takes a few nanoseconds. The latch nodes drive two inverters whose outputs set and reset the NOR latch. Both inverter outputs are low while STROBE is low, which is the hold state, so CMP keeps the last decision between strobes. No path draws current except during an evaluation edge.

| Port | Function |
|---|---|
| INP, INN | summer outputs, 0.36 V to 1.26 V at 1.62 V |
| THP, THN | threshold, 75 mV differential about VCM |
| POL | logic level, high exchanges THP and THN |
| STROBE | logic level, decides on the rising edge, resets while low |
| CMP | full-swing decision, held until the next strobe |

## Results

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| wrong decisions or lost holds, of 16 checks | 0 | 0 | 0 | 0 |
| trip point minus threshold, POL low (mV) | -1 | -2 | -2 | -1 |
| trip point plus threshold, POL high (mV) | +3 | +3 | +4 | +2 |
| supply current in reset (nA) | 2.3 | 3.7 | 0.6 | 0.8 |
| supply current after a decision (nA) | 19 | 24 | 0.07 | 4.9 |

The figures come from bench/blocks/comparator_tb.sp at commit e11ffae. It applies 10 mV above and below the threshold, and 0.9 V of either sign, in both POL states with a 200 kHz strobe, and checks CMP at the end of each strobe and again just before the next. Two ramps of 1 mV per strobe through the threshold then give the trip points, to within 1 mV. The bench runs with the whole-channel benches' integration settings: trapezoidal steps, trtol 7, the default charge tolerance and a 100 ns step limit. The same bench with chgtol=1e-18, trtol=1 and a 20 ns step limit gives the same trip points at ss_cold and ff_cold, so the coarse settings cost no accuracy here. The trip points put the effective threshold within a few millivolts of 75 mV in both polarities, and the systematic offset is below 4 mV.

Eight instances in one run of the tt mismatch header (seed 7) tripped at 0, 1, 5, 6, 7, 8 and -3 mV from the threshold, and one did not trip within +19.5 mV. The sigma of the input-referred offset is therefore about 7 mV. The input pairs account for 5.5 mV of it and the small latch pfets for most of the rest. That is well inside the self-test margin of at least 75 mV.

## Design failures

**Decisions reversed near the threshold.** In the first comparator_tb run at tt, all four cases 10 mV from the threshold came out inverted, while the 0.9 V cases were right. The switched threshold nodes then had only the gate capacitance of the threshold pair behind the switch and the 1 kohm source, and the drain swing of that pair kicked them through its gate-drain capacitance during the evaluation. A 0.98 pF MIM capacitor was added on each node.

**Decisions that followed the previous one, and a lost hold.** The second run at tt still decided wrongly near the threshold, and CMP changed state in reset after the input swung from +0.9 V to -0.9 V at the STROBE falling edge. A NAND latch was then fed straight from the latch nodes. Its transistors kicked those nodes according to the decision it held, just as they regenerated. STROBE also reached the tail and the reset pfets with the slow edge of its 1 kohm source, so the tail was still on while the reset pulled the latch up. Inverters now isolate the latch nodes from a NOR latch, and two inverters buffer STROBE. The POL inverter was removed at the same time by using complementary switch pairs.

**Latch stalled at mid-rail in simulation.** The third run at tt still had errors near the threshold. The waveforms showed both latch nodes near 0.9 V for tens of nanoseconds after the edge, alternating in sign. An operating point in that state gave a latch loop gain of about 200, so the state is unstable, and the stall is numerical. Trapezoidal integration with long steps rings about an unstable point instead of leaving it, and the step control accepted the long steps because the charge error of a few femtofarads stayed below the default charge tolerance. The bench then set chgtol=1e-18 and trtol=1, after which every decision was right at tt, ss_cold and ff_cold. Whether the two failures above were partly caused by the same effect was not checked by rerunning the earlier versions with these options.

**Wrong decisions under trapezoidal steps.** The tolerances above made the self-test bench too slow, so it ran with gear integration instead, which cost 1.9 times the CPU time of trapezoidal steps on a 40 us slice of the self-test bench at tt (95 s against 51 s, commit 82cf5d5). With trapezoidal steps, trtol 7 and the default charge tolerance, the bench gave 7 wrong decisions of 16, one of them with 0.9 V of input (bench/blocks/comparator_tb.sp, tt). The steps after the strobe edge doubled to 0.2 ns while the latch nodes were still within 10 mV of each other, and the difference changed sign from step to step. Extra time points forced by a chain of delayed digital copies of STROBE cured tt but still left 6 errors at ff_cold. The latch nodes then got capacitance. With 30 fF on LP and LN, ff_cold still had 4 errors. With 0.2 pF on DP, DN, LP and LN every decision was right at tt, ss_cold and ff_cold, but the ss_hot trip point with POL high was 8 mV off the reference run. With 0.2 pF on DP and DN and 0.5 pF on LP and LN, every corner decides correctly under trapezoidal steps and agrees with the reference run, as the table above shows. The capacitors draw about 2 pJ per decision, and the comparator is only strobed in self-test.
