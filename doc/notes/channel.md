# Channel integration notes

These notes cover the bias block, the spinning matrix, the phase driver, the benches and the failures met when the blocks were first joined. Each entry names the run that showed it.

## Bias, matrix and phase driver

The bias block mirrors the 10 uA reference into cascoded PMOS rails. A unit of 8.6/1 um carries 10 uA, the plate sources are 50 units and every analog block receives one unit into its own NMOS diode. VCM is a 2 x 20 kOhm res_high_po divider with 5 pF, so it must only carry gate loads. READY rises when a 10 uA copy has charged 5 pF against a 5 uA sink, about 2 us after the rails are up (bench/blocks/bias_tb.sp at tt, ss_cold, ss_hot and ff_cold).

All 16 matrix switches are NMOS, because every plate terminal stays below 0.8 V. The bias pairs are driven by the spin phases stretched at their end by an RC of 100 kOhm and 0.5 pF. bench/blocks/phase_driver_tb.sp measured a stretch of 38 ns at tt, 53 ns at ss_cold and 26 ns at ff_cold. That is outside the planned 30 to 40 ns at both cold corners, but it still covers the 20 ns gap and ends well inside the 150 ns deadband, which is what the plate current needs. The lowest plate current over a spin period was 0.44 mA at tt and 0.43 mA at ss_cold (bench/blocks/front_end_tb.sp), so the plate never collapses in a gap.

## Failures met

**Stimulus twice the planned value.** With 2/0.15 um sense switches the stimulus delivered at 27 C was 0.96 mV, not 0.49 mV (bench/blocks/front_end_tb.sp, tt). The stimulus current also flows through the two sense switches, whose 480 Ohm each added as much as the plate. The sense switches are now 10/0.15 um, and the delivered stimulus is 0.58 mV at tt, 0.33 mV at ss_cold and 0.82 mV at ss_hot.

**Stimulus source 2.7 times too strong.** A 0.42/1 um PMOS meant as 1/20.48 of a unit gave 1.3 uA instead of 0.49 uA, because of the narrow-width effect (bench/blocks/bias_tb.sp, tt). It is now 2/5.12 um, which gives 0.49 uA at tt.

**INIT lifted VCM.** Clamping both plate amplifier outputs to VCM in INIT fed up to 40 uA into the 10 kOhm divider and raised VCM to 1.09 V. The input nodes were released at that level and stayed there (bench/startup.sp, tt). INIT now shorts the two OTA outputs to each other, which keeps the differential charge of Cf at zero without loading VCM, and the input common mode at release is 0.905 V.

**Hold pairs floating to 1.7 V.** The hold capacitors float from power-up, and leakage through the PMOS switches lifted their terminals to about 1.7 V. The correction transconductor then held the amplifier's output common mode at 1.34 V until the first serve, and start-up after a supply ramp took 45 us (bench/startup.sp, tt). INIT now also connects one terminal of each hold capacitor to VCM, and the ramp settles in 12.5 us.

**Sequencer counted extra clock edges.** With separate thresholds of VDD/2 - 0.1 V and VDD/2 + 0.1 V the analog-to-digital bridges pass an unknown value while CLK crosses the band. The flops take 0 to x and x to 1 as two rising edges, so INIT lasted 14 us instead of 20 us and the self-test strobed at the wrong times (bench/selftest.sp and bench/startup.sp, tt). The bridges now use one threshold at VDD/2.

**Icarus cannot follow a rejected time step.** A supply collapse with EN high made ngspice reject a step and move back in time, and the Icarus co-simulation stopped with a time-reversal error (bench/startup.sp, tt). The start-up bench now ramps the supply up from zero first and then toggles EN, so the supply only ever rises.

**Comparator decisions under coarse steps.** With trtol 7 and a 100 ns step limit, trapezoidal integration rings across the balanced point of the StrongARM latch, and the comparator's own bench gave 7 wrong decisions in 8 (bench/blocks/comparator_tb.sp rerun with those settings, tt). Gear integration gave none, at 33% more CPU time on a channel slice than trapezoidal. The self-test bench uses gear; the channel bench, which never strobes, keeps trapezoidal.

**Run time.** The XSPICE bridges make ngspice set trtol to 1 for the whole circuit. A 50 us slice of the channel at tt took 195 CPU-s with 20 ns steps and 155 CPU-s with a 100 ns step limit. Setting xtrtol to 7 restores the normal truncation control and the slice took 63 CPU-s (build/dev/opt runs of the channel deck cut to 50 us, tt). The channel has about 420 MOSFETs against a budget of 250.

**One plate amplifier dead under mismatch.** In the first whole run with mismatch, an amplifier was stuck in eight of the fourteen samples, with its outputs pinned near 1.6 V from power-up (sign-off run of commit 86891f7, channel bench, for example tt samples 1 and 2). The folding current is set open loop, and its mismatch against the sinks exceeded what the fast common-mode loop can steer. A slow trim loop on part of the folding sources now takes up that imbalance, and no sample of the clean-clone run of commit 73cd411 shows a dead amplifier. The details are in plate_amp.md.

**Operating point out of range.** While EN is low the summer is unbiased, and the operating point search at ss_hot drove the voltage coefficient of a res_xhigh_po feedback resistor out of range. ngspice reported an error, so the self-test at ss_hot and one channel sample gave no value (sign-off run of commit 86891f7). The whole-channel benches now give the summing nodes a nodeset at VDD/2, and the clean-clone run of commit 73cd411 has no such error.

**Self-test run time.** The self-test at ff_cold ran past the tool's default limit of a run (sign-off run of commit 86891f7). Its bench now allows 100 minutes. It took about 40 minutes in the clean-clone run of commit 73cd411.
