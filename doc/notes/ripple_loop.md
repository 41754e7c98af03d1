# ripple_loop design notes

The block samples the served amplifier onto the tops of eight 1.41 pF MIM capacitors whose bottom plates sit on a selected bus, with pairs 2 and 4 crossed at the bus. The integrator is a folded-cascode amplifier with lvt input pair, two-pair CMFB and 1 pF output compensation. It is autozeroed outside P2, and in P2 the served pair of 12 pF hold capacitors becomes its feedback. The integrator common mode is taken from the IB node, about 0.87 V at every corner, so that lone lvt pfets switch the hold plates, the capacitor tops and the autozero path. Only the select and bus-release switches, which sit at the amplifier common mode, are transmission gates. The bus floats during P2, so the served amplifier never carries the sampling capacitors while it settles after the deadband.

## Failures met, causes and fixes

The first switch survey (a DC deck at ss_cold) showed that standard transmission gates reach about 1 Mohm at mid-rail with a 1.62 V supply, and that a standard pfet needs 1.4 V of gate drive for 10 uA at L = 2 um. All switches near the common mode were moved to lvt devices, and every analog pfet in the amplifier is lvt.

The first short bench run at tt moved the correction by only 7 ppm per serve period. Both bus lines stayed at the same voltage because the select and bus-release gates had been written with gate and source swapped. The pin order was corrected to drain, gate, source, bulk, and the next run removed 61% per serve period.

The open-loop amplifier deck first gave 49 dB. The folding pfets ran in triode with 0.25 V across them against a 0.29 V saturation voltage, which also forced the nfet sinks into triode and left the CMFB pairs unbalanced. Wider and longer folding sources, more headroom from the pfet cascode bias resistor, lvt nfet cascodes and 4 um long sinks brought the gain to 70 to 72 dB. In an intermediate version the CMFB sensed the outputs with standard nfets against an lvt reference for a level shift, and their 0.86 V gate drive left the pair tails at 0.14 V. The pairs are now all lvt and take the IB node as reference.

At ss_hot the pfet cascode kept only 0.26 V across it, and its output conductance cut the gain to 62 dB. A smaller cascode bias resistor and wider cascodes restored about 70 dB at every corner.

The first stability deck at tt gave 10 degrees on the CMFB loop in transfer, 33 degrees on the differential autozero loop and 37 degrees on the common-mode autozero loop. The large folding pfet gates put a 2.4 MHz pole on the CMFB node, and in autozero nothing loaded the outputs. Each folding source was split into a fixed 7.5 uA part and a small 2.5 uA part trimmed by the CMFB, a 1 pF MIM capacitor was added at each output, and the autozero switches were widened to 1 um. All margins are now between 56 and 110 degrees at the four corners, including autozero with no pair sampling.

A mismatch run (tt_mm) with 0.47 pF sampling capacitors left 100 uV of ripple at the amplifier output. The floor from switch charge is the mismatch charge referred to four sampling capacitors, so it does not depend on the hold capacitors once the removal fraction is fixed. Both capacitors were raised threefold, which brought two mismatch samples to 29 and 39 uV on amplifier A. That still misses the 20 uV budget.

Amplifier B started from a correction of 1 to 4 mV after INIT in the tt and ss_cold runs, while A started from zero. The last transfer before the INIT release went into B's capacitors, and the small INIT switch drains a transfer with a time constant of about 1 us, so part of it was still there when INIT fell. INIT now blocks transfers as well as shorting the capacitors, through a NOR of HOLD and INIT.

Two bench problems were met. The last B reading at 342 us fell on the end of the transient and the measure kept its previous value, so the run now ends at 344 us. A second seed option after the mismatch header was ignored and gave identical samples, so the second sample uses a copy of the header with its own seed.

## Results and open points

The removal per serve period is 0.60 to 0.61 at tt, ss_cold, ff_cold and ss_hot with the bench stand-ins (G = 51, g = 1/40). Without mismatch the floor after 16 serve periods is 10 uV at tt and ff_cold, 16 uV at ss_hot and 19 uV at ss_cold for 1 mV of offset. It scales with the offset because the amplifier's finite gain acts as a leak of the correction. HOLD kept the correction within 0.01 uV over 160 us at tt and moved the plates by a few uV.

The block has 89 MOSFETs, well above the share of about 50, mainly because each of eight capacitor tops needs a sampling and a transfer switch and the hold and autozero paths need break-before-make logic of their own. The bench checks corrections up to 40 mV only, and the full 0.32 V range at ss_cold would put a hold plate near 0.7 V, where the lone pfet switch gets slow. The 20 uV floor under mismatch needs either larger sampling capacitors or smaller switch charge. The loop-gain deck rebuilds the switch network around the amplifier subcircuit, so its sizes must follow the block by hand.
