# Channel integration notes

These notes cover the bias block, the spinning matrix, the phase driver, the benches and the failures met when the blocks were first joined. Each entry names the run that showed it.

## Bias, matrix and phase driver

The bias block mirrors the 10 uA reference into cascoded PMOS rails. The reference diode and its NMOS copies that feed the PMOS rails are 20/8 um. A PMOS unit of 8.6/1 um carries 10 uA, each plate source is 50 fingers of the unit's width, and every analog block receives one unit into its own NMOS diode. The PMOS diode was one unit at first and is now ten, each with its own NMOS copy, because the single unit's mismatch moved both plate currents together (plate_bias.md). VCM is a 2 x 20 kOhm res_high_po divider with 5 pF, so it must only carry gate loads. READY rises when a 10 uA copy has charged 5 pF against a 5 uA sink, about 2.3 us after EN (bench/blocks/bias_tb.sp at tt, ss_cold, ss_hot and ff_cold).

The plate current, averaged over a spin period of bench/blocks/front_end_tb.sp, is within 1.3% of 0.5 mA at every corner:

| Corner | Plate current before (mA) | After (mA) | Stimulus source (uA) | Stimulus sink (uA) |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 0.466 | 0.499 | 0.503 | 0.488 |
| ss_hot, 1.62 V, 80 C | 0.469 | 0.498 | 0.499 | 0.482 |
| ss_cold, 1.62 V, -40 C | 0.452 | 0.494 | 0.516 | 0.470 |
| ff_cold, 1.98 V, -40 C | 0.461 | 0.499 | 0.516 | 0.495 |

The before column is commit ccff5fe and the others are commit 82cf5d5. The channel bench at tt read plate_ma = 0.4987 mA, gain 610.5 and an offset of 0.81 uV on the extracted amplifiers (commit 5944ae2). The source and sink currents come from bench/blocks/bias_tb.sp. At ss_hot the plate terminals reach 0.70 V and the source output 0.77 V, and the plate source still keeps at least 0.26 V across its mirror device and 0.58 V across its cascode (bench/blocks/front_end_tb.sp, ss_hot).

The matrix switches were all NMOS at first, because every plate terminal stays below 0.8 V with 1 kOhm plates. The bias-in switches are now transmission gates, because with 1.3 kOhm arms at ss_hot the NMOS alone lost its overdrive (plate_bias.md). The bias pairs are driven by the spin phases stretched at their end by an RC of 100 kOhm and 0.5 pF. bench/blocks/phase_driver_tb.sp measured a stretch of 38 ns at tt, 53 ns at ss_cold and 26 ns at ff_cold. That is outside the planned 30 to 40 ns at both cold corners, but it still covers the 20 ns gap and ends well inside the 150 ns deadband, which is what the plate current needs. The lowest plate current over a spin period was 0.44 mA at tt and 0.43 mA at ss_cold (bench/blocks/front_end_tb.sp), so the plate never collapses in a gap. With the nfets at 0.18 um the phase driver bench gives 40.0 ns at tt, 55.3 ns at ss_hot and ss_cold and 28.2 ns at ff_cold (runs /work/runs/m2_pd_CORNER, commit b049f4a). One attempt to bring it into the planned band has been made. Each phase's timing node was a 0.36 pF MIM capacitor discharged from VDD by a copy of a 10 uA output of the bias block, and an inverter after it tripped near mid-rail, so that the stretch was C * VDD / 2 / I and gate delay: the MIM capacitance is 11.5% high where the supply is 1.62 V and 11% low where it is 1.98 V, and the two nearly cancel. The phase driver bench gave 32.8 ns at tt, 32.5 ns at ss_hot, 37.3 ns at ss_cold and 32.4 ns at ff_cold (runs /work/runs/b3_pd_CORNER, commit 36587ed), but the channel at ff_cold then kept 35 to 65 uV of 200 kHz ripple at each amplifier in every window from 150 us on, against 3 to 10 uV with the RC, and its gain fell from 600.6 to 594.7 (runs /work/runs/m5_ch_ff_cold and m6_ch_ff_cold_rc17, the latter the RC with everything else the same). The residue followed the connection to the bias block, not the stretch: fed from an ideal 10 uA source, with the bias block's output into a fixed load, the same phase driver gave 8.1 uV and a gain of 599.8 (run m7_d1); 1 pF on the mirror gate did not help (m7_d2, 70.5 uV), nor did a shorter stretch of the same circuit (m7_d3, 71.0 uV). That output shares its gate rails with the plate sources and the amplifiers' bias, and its drain swung by 17 mV at the spin edges against 14 mV on the cascode rail (scratch run /work/runs/s3). The RC was kept, and the attempt is reverted (commit de02efd). A second attempt, run as a scratch copy of commit 49eaf38 and not adopted yet, fed the four sinks' gates from the mirror diode through about 4 MOhm (res_high_po, 0.35/4300) and 2 pF (MIM, 32 um square), a low-pass of about 8 us, so that the spin-rate movement of the bias output no longer reaches the sinks. At ff_cold the stretch was 32.3 to 32.6 ns (phase driver bench, run /work/runs/m11_filt_pd), and the channel gave a gain of 599.3, a gain mismatch of 0.005% and 5.2 and 5.4 uV in the worst closed-loop ripple window, 58 dB (run /work/runs/m11_filt_ff_cold). The other corners, the 1 ms record at ff, 1.98 V, 80 C and a clean-clone run have not been run with it, so the block keeps the RC for now.

In self-test, each matrix steers its plate's stimulus source and sink onto the two plate terminals of the active sense pair, on the plate side of the sense switches. In spin phase k a positive Hall voltage raises terminal k+1 against terminal k-1, so with POL low the source goes to terminal k+1 and the sink to terminal k-1, and POL exchanges them. Eight 1/0.15 um switches driven by the sense drives do the steering. The sense switches carry no stimulus current, so the stimulus voltage is the mean of the source and sink currents times the plate's own 1 kOhm sense resistance. A difference between source and sink current leaves through the grounded bias terminal, which is symmetric to both sense terminals, and adds no differential voltage.

bench/stimulus.sp runs the bias, the phase driver and both matrices with both plate models and 5.1 pF on each sense node in place of the amplifiers. Its post script demodulates the sense voltage with the chopper sign over the conducting part of each clock and takes half the difference between POL low and POL high. It signs the result by the response of the same plates to 1 mV of Hall voltage, so a stimulus of the wrong sign reads negative.

| Corner | Stimulus at the amplifier input (mV) | Specified (mV) | Error |
|---|---|---|---|
| tt | 0.502 | 0.49 | 2.3% |
| ss_hot | 0.684 | 0.67 | 2.1% |
| ss_cold | 0.263 | 0.26 | 1.0% |
| ff_cold | 0.268 | 0.26 | 3.2% |

These are the stimulus bench at commit 82cf5d5, with both plates alike. The row plate_stimulus holds the error within 10% at every corner.

The self-test bench takes a Hall voltage on both plates as the parameter hall. At ss_cold, the corner with the smallest stimulus, the healthy test still passed and the open test still failed with +0.09 mV and with -0.09 mV (selftest bench with --at hall=9e-5 and hall=-9e-5, commit 890a165). The output just before each strobe was:

| Hall voltage | Healthy, POL low (mV) | Healthy, POL high (mV) | Open, POL low (mV) | Open, POL high (mV) |
|---|---|---|---|---|
| +0.09 mV | +214.2 | -106.3 | +54.5 | +53.4 |
| -0.09 mV | +106.0 | -214.5 | -53.9 | -54.5 |

The threshold is 75 mV, so the narrowest margins are 31 mV in the healthy test and 21 mV in the open test.

## Failures met

**Plate current 7% low.** The plate current was 0.466 mA at tt and 0.452 to 0.469 mA at the other corners (bench/blocks/front_end_tb.sp, commit ccff5fe). It was flat against the plate voltage from 0 V to 1 V, so the cascode and the switch drops were not the cause. Two errors added up. Each plate source was one 430 um wide device, and the kit bins and sets its threshold by finger width, so it carried 47 units' current instead of 50 at the unit's gate voltage. The 4/2 um NMOS copies that feed the PMOS rails also sat with their drains at the rail voltage, 0.33 V at ss_cold against 0.8 V on the reference diode, which cost 1% at tt and 4% at ss_cold. The plate sources are now drawn as 50 fingers of the unit's width with nf=50, and the reference and its copies are 20/8 um, which leaves 0.5% at ss_cold. The stimulus sink diode was given 20 fingers for the same reason. Figures are in the table above.

**Stimulus 22% to 33% high.** The stimulus entered at SENP and SENN, so its current also crossed the two sense switches. The self-test bench read 598 uV input-referred at tt, 843 uV at ss_hot, 345 uV at ss_cold and 316 uV at ff_cold (clean-clone run of commit 73cd411), and 597 uV at tt again at commit ccff5fe. It now enters at the plate terminals of the active sense pair, as described above, and comes out within 3.2% of the specified levels (stimulus bench, commit 82cf5d5).

**Stimulus twice the planned value.** With 2/0.15 um sense switches the stimulus delivered at 27 C was 0.96 mV, not 0.49 mV (bench/blocks/front_end_tb.sp, tt). The stimulus current also flows through the two sense switches, whose 480 Ohm each added as much as the plate. The sense switches are now 10/0.15 um, and the delivered stimulus is 0.58 mV at tt, 0.33 mV at ss_cold and 0.82 mV at ss_hot.

**Stimulus source 2.7 times too strong.** A 0.42/1 um PMOS meant as 1/20.48 of a unit gave 1.3 uA instead of 0.49 uA, because of the narrow-width effect (bench/blocks/bias_tb.sp, tt). It is now 2/5.12 um, which gives 0.49 uA at tt.

**INIT lifted VCM.** Clamping both plate amplifier outputs to VCM in INIT fed up to 40 uA into the 10 kOhm divider and raised VCM to 1.09 V. The input nodes were released at that level and stayed there (bench/startup.sp, tt). INIT now shorts the two OTA outputs to each other, which keeps the differential charge of Cf at zero without loading VCM, and the input common mode at release is 0.905 V.

**Hold pairs floating to 1.7 V.** The hold capacitors float from power-up, and leakage through the PMOS switches lifted their terminals to about 1.7 V. The correction transconductor then held the amplifier's output common mode at 1.34 V until the first serve, and start-up after a supply ramp took 45 us (bench/startup.sp, tt). INIT now also connects one terminal of each hold capacitor to VCM, and the ramp settles in 12.5 us.

**Sequencer counted extra clock edges.** With separate thresholds of VDD/2 - 0.1 V and VDD/2 + 0.1 V the analog-to-digital bridges pass an unknown value while CLK crosses the band. The flops take 0 to x and x to 1 as two rising edges, so INIT lasted 14 us instead of 20 us and the self-test strobed at the wrong times (bench/selftest.sp and bench/startup.sp, tt). The bridges now use one threshold at VDD/2.

**Icarus cannot follow a rejected time step.** A supply collapse with EN high made ngspice reject a step and move back in time, and the Icarus co-simulation stopped with a time-reversal error (bench/startup.sp, tt). The start-up bench now ramps the supply up from zero first and then toggles EN, so the supply only ever rises.

**Comparator decisions under coarse steps.** With trtol 7 and a 100 ns step limit, trapezoidal integration rang across the balanced point of the StrongARM latch, and the comparator's own bench gave 7 wrong decisions in 16 checks (bench/blocks/comparator_tb.sp rerun with those settings, tt). The self-test bench then used gear integration, which cost 1.9 times the CPU time of trapezoidal steps on a 40 us slice of that bench at tt. The comparator now has 0.2 pF on its integration nodes and 0.5 pF on its latch nodes, which keeps regeneration in reach of step control, and its bench decides correctly at all four corners under the whole-channel settings. The self-test bench has dropped gear. The details are in comparator.md.

**Run time.** The XSPICE bridges make ngspice set trtol to 1 for the whole circuit. A 50 us slice of the channel at tt took 195 CPU-s with 20 ns steps and 155 CPU-s with a 100 ns step limit. Setting xtrtol to 7 restores the normal truncation control and the slice took 63 CPU-s (build/dev/opt runs of the channel deck cut to 50 us, tt). The channel has about 420 MOSFETs against a budget of 250.

**One plate amplifier dead under mismatch.** In the first whole run with mismatch, an amplifier was stuck in eight of the fourteen samples, with its outputs pinned near 1.6 V from power-up (sign-off run of commit 86891f7, channel bench, for example tt samples 1 and 2). The folding current is set open loop, and its mismatch against the sinks exceeded what the fast common-mode loop can steer. A slow trim loop on part of the folding sources now takes up that imbalance, and no sample of the clean-clone run of commit 73cd411 shows a dead amplifier. The details are in plate_amp.md.

**Operating point out of range.** While EN is low the summer is unbiased, and the operating point search at ss_hot drove the voltage coefficient of a res_xhigh_po feedback resistor out of range. ngspice reported an error, so the self-test at ss_hot and one channel sample gave no value (sign-off run of commit 86891f7). The whole-channel benches now give the summing nodes a nodeset at VDD/2, and the clean-clone run of commit 73cd411 has no such error.

**Self-test run time.** The self-test at ff_cold ran past the tool's default limit of a run (sign-off run of commit 86891f7), and its bench was given 100 minutes. With gear integration it took 23.7 CPU-minutes at tt (commit ccff5fe) and about 40 at ff_cold (clean-clone run of commit 73cd411), against 10. Three attempts followed.

| Attempt | Run | tt (CPU-min) | ss_cold (CPU-min) | ff_cold (CPU-min) |
|---|---|---|---|---|
| gear, 566 us, schematic amplifiers | commit ccff5fe | 23.7 | | about 40 |
| trapezoidal, comparator capacitors, schematic amplifiers | commit e11ffae | 16.3 | | over 33, stopped |
| test requested at 80 us, run of 446 us, extracted amplifiers | commit c4a020c | | 17.5, no strobe | |
| trapezoidal, 566 us, extracted amplifiers | commit 890a165 | 13.6 | 16.4 and 19.3 | 47.0 |

Dropping gear cut the run at tt by a third, but ff_cold still takes 47 CPU-minutes and tt 13.6, so the limit of 10 is not met. Every run that finished passed the healthy test and failed the open one, except the third. That attempt moved the healthy test to 80 us and would have ended the run at 446 us, but the sequencer holds any request in its settling state for 64 clocks after INIT, so the healthy test began only at 183 us and never strobed (selftest bench at ss_cold with +0.09 mV, commit c4a020c). The bench is back at 200 us, shortly after that state ends. The ss_cold figures are the two runs with +0.09 mV and -0.09 mV of Hall voltage.

The cold corners cost more per microsecond because Newton iterations rise at -40 C. A 12 us slice of the bench took 6.5 iterations per time point at tt, 6.6 at ff and 27 C, 9.1 at tt and -40 C and 13.5 at ff_cold (commit 82cf5d5), and neither reltol 5e-3, abstol 1e-10 nor vntol 1e-5 reduced the iteration count. Most time points sit within 100 ns of the bench phase edges, about 150 of them in each 2.5 us clock at tt. On the same ff_cold slice, the summer's eight res_xhigh_po resistors took 14% of the device load time (a copy with ideal resistors of the same values, used only to measure this).

**Start-up with full-scale field.** Once the start-up bench held +1.5 mV on both plates, so that the loop removes a release with field, its settling figures rose from 2.5 to 5 us after EN and 12.5 to 17.5 us after the supply ramp to 40 us and 50 us at tt, ss_hot and ss_cold (clean-clone run of commit 6c3e386). Two things keep the plate amplifiers' output common mode more than 10 mV from its final value. While INIT shorts the two outputs, the common mode sits 13 to 16 mV high, and after the release it alternates between clocks by up to 30 mV, falling to about 3 mV only when the loop has removed the release ripple, about 30 us after INIT. The first was within 10 mV in the first channel, so a change in this session moved it, most likely the bias currents that the plate amplifier now receives. Both came from the plate amplifier's common-mode sense, whose weak-inversion devices added exponentially, so that the sensed level followed the differential output (plate_amp.md, Design failures). With the degenerated and mirrored control the start-up bench gives 2.5 us after EN at all four corners, and 12.5 us at tt and ff_cold, 15 us at ss_hot and 17.5 us at ss_cold after the supply ramp (`signoff sim signoff/norspin.toml startup`, commit 909a4ae, runs /work/runs/n1_startup and /work/runs/n3_startup_CORNER).


## Operating point at EN low

In the clean-clone run of commit bbe9db9 the channel run at ff_cold, mismatch sample 1, was voided: during the dynamic gmin steps of the operating point at EN low, the voltage coefficient of a summer feedback resistor (res_xhigh_po) went out of range, and ngspice reported an error although the true gmin steps then found the point and the transient completed. The same deck reduced to its operating point gave the error with the 2.9 pF and the 4.5 pF integrator capacitors alike (scratch decks /work/runs/m_opdbg).

Two remedies were tried. `.options gminsteps=0`, which goes straight to source stepping, removed the error, but the tt channel then read a gain of 597.9 instead of 600.2 and a closed-loop ripple that settled near 57 uV and grew to 101 uV by 300 us, against 12 uV (run /work/runs/m_g0_tt against m_c45_ch_tt). A start of VDD/2 on the summer's feedback ends and outputs, beside the existing start on its summing nodes, also removes the error at that sample, and at tt it moves no node of the operating point by more than 26 uV (scratch decks /work/runs/m_opdbg2), so bench/channel_env.inc now has it.

The source-stepping run shows that the channel's state at 250-300 us still depends on the state it starts from at EN low, which INIT does not fully reset. Which node keeps that memory (the plate amplifier's common-mode trim node, whose currents are small, is the first suspect) was not run down. It stands in signoff/pending as start_state.
