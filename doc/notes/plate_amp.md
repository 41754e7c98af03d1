# plate_amp design notes

## Design

The plate amplifier is a fully differential folded-cascode OTA with capacitive feedback. Each input node takes Cin from the sense pair and Cf from the opposite output, with back-to-back PMOS pseudo-resistors across Cf. Cin is 283 units and Cf is 5 units of one 3 um x 3 um MIM capacitor (19.8 fF at nominal), so Cin/Cf is 56.6 and the ratio holds over the MIM corners. This centres the time-averaged chopped gain at 50 at tt, with the 6.8% deadband, the finite loop gain and the settling into the load included.

The lvt input pair runs at about 125 uA per device in weak inversion and is cascoded, because its own drain resistance would otherwise set the folding node resistance. Each folding node is fed by a fixed regular-Vth PMOS source of 101 uA and an 18 uA share of the common-mode mirror, whose gate also biases the lvt output cascodes, so the difference of the two gate voltages gives the folding sources 0.36 V to 0.48 V of drain room over the corners. A second, controlled lvt PMOS source of about 47 uA per node belongs to the common-mode control. The NMOS output cascodes take VCM as their gate bias.

The common-mode control has two paths. The fast path is a degenerated lvt comparison on a 20 uA tail. Two sense devices on each output return their current to the supply, and a reference device with VCM on its gate feeds a PMOS diode that is mirrored, twice over, into both folding nodes. Only this one mirrored current reaches the amplifier, so a mismatch between sense devices moves the common mode alone and cannot act on the differential output. Every branch carries a res_high_po source resistor sized for the same drop of about 90 mV, which keeps the sensed level within 6 mV of the true common mode for 150 mV of differential output. The slow path integrates on the node TRIM, which drives the gates of the controlled sources and carries a 4 pF lvt MOS capacitor. One eighth of each output's sense current, mirrored at half strength, pulls TRIM up, and one fifteenth of the reference current pulls it down. Both shares are taken at the same current density, so TRIM settles with the outputs at VCM whatever the tail carries, and their sub-microampere currents keep the trim far slower than the fast path. The controlled sources can fall from 95 uA to zero, far more than the imbalance between the folding sources and the sinks that mismatch or the corners produce. The trim devices come last in the netlist, so the mismatch draws of the other devices stay as they were.

The correction transconductor is four lvt devices with 4 kOhm source resistors on one 36 uA tail, wired so that a positive vc pulls current from the folding node of OUTP and moves the OTA output negative.

INIT holds both input nodes at VCM through PMOS clamps whose well sits on VCM, driven by the block's own inverter, and shorts the two OTA outputs to each other through an NMOS switch. The output chopper and the deadband short are lvt NMOS switches. VCM is half the supply and the gate drive is the full supply, so the complements CH1B, CH2B and DBB are not used.

| Quantity | Value |
|---|---|
| MOSFETs | 53 |
| Input pair | nfet_01v8_lvt 200/0.25, 125 uA each, gm 2.9 mS at tt |
| Folding sources | pfet_01v8 153/1 at 101 uA, pfet_01v8 16/1 mirror at 18 uA and pfet_01v8_lvt 80/2 at about 47 uA, each side |
| Output branches | 10 uA, pfet_01v8_lvt 36/2 and nfet_01v8_lvt 20/0.5 cascodes |
| Correction tail, CMFB tail | 36 uA, 20 uA |
| Trim integrator | shares of about 0.35 uA, 4 pF |
| Supply current at tt | 0.339 mA from VDD, plus the 10 uA into IB |

## Results

The block bench (bench/blocks/plate_amp_tb.sp) and the loop-gain deck (bench/blocks/plate_amp_stab.sp) were run at four corners with the netlist that has the mirrored common-mode control (scratch copies in /work/runs/blk that differ from the committed decks only in the header path). The deadband figures come from the same deck with DB high and CH1 low, where the outputs are unloaded. The output common mode is the operating point during INIT. The DC open-loop gain comes from a scratch deck that drives the input pair's gates directly and sweeps the output from -0.3 V to +0.3 V differential.

| Figure | tt | ss_cold | ff_cold | ss_hot |
|---|---|---|---|---|
| Time-averaged chopped gain | 49.90 | 50.14 | 50.14 | 49.56 |
| Supply current (mA) | 0.339 | 0.329 | 0.335 | 0.338 |
| Time constant in the deadband (ns) | 8.8 | 9.8 | 6.7 | 10.8 |
| Time constant into the 2 pF load (ns) | 55 | 52 | 46 | 65 |
| Open-loop gain, DC, over +-0.3 V of output | 2256 to 2259 | 2516 to 2547 | 2755 to 2757 | 1846 to 1861 |
| Loop gain with 1 MOhm loads | 37.0 | 41.8 | 44.2 | 31.0 |
| Differential phase margin (deg) | 94.6 | 97.9 | 94.2 | 95.6 |
| Differential unity-gain frequency (MHz) | 2.97 | 3.41 | 3.55 | 2.54 |
| Common-mode phase margin (deg) | 57.9 | 62.5 | 58.5 | 58.6 |
| Common-mode unity-gain frequency (MHz) | 2.88 | 2.55 | 3.47 | 2.29 |
| Differential phase margin in the deadband (deg) | 84.1 | 77.7 | 74.0 | 93.4 |
| Common-mode phase margin in the deadband (deg) | 53.2 | 67.0 | 49.7 | 60.6 |
| Input-referred correction for vc = +0.2 V (mV) | 6.9 | 6.1 | 6.5 | 7.1 |
| Output common mode against VCM (mV) | -7.4 | -8.6 | -0.6 | -10.8 |

Over four tt mismatch samples the chopped gain of the plate_amp gain bench is 49.90 to 49.98 on the extracted cell and 49.87 to 50.10 on the schematic, against 47.69 to 51.57 and 49.63 to 51.30 with the earlier common-mode control (`signoff sim signoff/plate_amp.toml gain --corner tt --samples 4`, runs /work/runs/pa_mm2 and /work/runs/pa_mm). The open-loop gain of the same samples stays between 2193 and 2343 over the output range, where it spread from 867 to 27573 before.

The differential phase margin exceeds 90 degrees, because the 1 kOhm source resistance in series with Cin and the chopper switch resistance in series with the load both add phase lead near crossover. The slow trim path adds phase lag to the common-mode loop near its crossover, which lowered the loaded common-mode margin from about 69 degrees to between 51.5 and 59.8 degrees. A DC sweep of the correction transconductor, with every hold node kept between 0.6 V and 1.2 V, gave a small-signal gm_c/gm_in of 0.033 to 0.040 over the four corners and at least 9.7 mV input-referred at |vc| = 0.5 V. That sweep was made before the trim was added and was not repeated. The transconductor and its tail are unchanged, and the bench gives the same correction at +0.2 V as before at all four corners. The block bench takes about 5 CPU seconds for its 70 us run.

## Design failures

**Gain set by the sense devices' mismatch.** Over mismatch samples the plate amplifier's closed-loop chopped gain spread from 47.7 to 51.6 (extracted) with no loop acting, and the channel's path gains rose by up to 8%. A scratch deck that drives the input pair's gates and sweeps the output showed why. Its DC open-loop gain was 2183 without mismatch and flat, but 867 to 27573 over four tt samples, and it changed with the output level. Each folding node took one sense device from each output, so a threshold difference between the two devices on one output left a differential transconductance of the order of 4% of their 92 uS. That is more than the 1.6 uS of output conductance, so it raised or cancelled the output resistance sample by sample. The sense devices now return their current to the supply, and only the reference current reaches the folding nodes, through a diode mirrored equally into both. The open-loop gain of the same samples stays within 2193 to 2343 and the chopped gain within 49.90 to 49.98 (Results).

**Common mode pulled down by the differential swing.** The weak-inversion sense devices added exponentially, so the sensed level rose with the differential output and the loop lowered the common mode by 44 mV for 150 mV of output swing. After a release with full-scale field the common mode therefore alternated by up to 30 mV from clock to clock and sat 14 mV below its INIT level, and startup_enable and startup_ramp read 40 us and 50 us (clean-clone run of commit 6c3e386). Source resistors of about 90 mV drop in every branch make the sensed level linear. The shift is now 6 mV for 150 mV of swing, and the start-up bench gives 2.5 us after EN and 12.5 us after the ramp at tt (`signoff sim signoff/norspin.toml startup --corner tt`, run /work/runs/n1_startup).

**Trim faster than the fast loop.** The first version of the mirrored control took the trim's shares at the same 8 um width as the sense units. Its trim integrated about 3 uA against 4 pF, and the common mode oscillated between 0.7 V and 1.6 V from the first microseconds in the gain bench at tt (scratch run v_r1). The shares are now 1 um devices at the same density, with about 0.5 uA each, and the trim is slower again. With a pull-up taken from VBP instead of from the sense side, the outputs settled 80 mV to 100 mV below VCM, because the tail sits near the edge of saturation and its current no longer matched the pull-up (scratch runs v1 and v3_A). Taking both shares from the same comparison removed that.

**Second operating point in the AC benches.** The input nodes have no DC path but the pseudo-resistors once INIT has let them go. At ff_cold the operating point of the loop-gain deck could settle them at 0.58 V with the outputs at 1.67 V, the reference side off and TRIM at the supply. pm_plate_amp_cm then read 0 degrees (`signoff sim signoff/norspin.toml stability --corner ff_cold`, run /work/runs/n1_stab_ff_cold). In operation INIT leaves the input nodes at VCM and Cin and Cf hold them there, and in that state the input pair draws 130 uA against 101 uA of fixed folding current, so the outputs are pulled back down. The stability and loop-gain decks now start the input nodes at VCM with a nodeset, and the ff_cold margin reads 54.6 degrees (run /work/runs/n2_stab_ff_cold). The noise deck, which holds the whole channel, has none, because there a nodeset did not hold. ngspice's gmin and source stepping fail at tt and ff_cold, and its transient fallback settles the input nodes at about 0.71 V, with or without the nodeset (clean-clone run of commit 7c4a00a, and scratch copies of the deck at tt with the nodeset removed and with the operating point printed). The noise estimate there, 6.05 nV/rtHz at tt, agrees with the 6.0 of the earlier cell, but its operating point is not the one INIT leaves. In the clean-clone run of commit de02efd the fallback at tt settled a state with a baseband gain of 1e-10, and the stretch row read 1.6e13 nV/rtHz. The noise deck now gives each input node 1 GOhm to VCM, noiseless, a path that the pseudo-resistors lack at DC. With 1 TOhm the fallback still settled the inputs at 0.70 V, and a nodeset beside it changed nothing; with 1 GOhm gmin stepping converges at tt, ss_hot and ss_cold with the inputs at VCM, and the estimate is 5.95, 7.16 and 4.84 nV/rtHz (runs /work/runs/m9_noise_CORNER). At ff_cold the fallback is still needed and leaves the inputs at 0.66 V against VCM at 0.99 V, with 4.86 nV/rtHz; 100 MOhm left them at 0.67 V (scratch copies of the deck in /work/runs/s3).

The first operating point (scratch op deck, tt and ss_cold) put the input nodes at 0.64 V and 0.60 V instead of VCM, the tail in triode and the outputs at 1.2 V and 1.5 V. The NMOS input clamps tied the input nodes to VSS through their drain junctions, and the simulator's junction conductance against pseudo-resistors of about 2e12 Ohm set the DC level. The input clamps are now PMOS with their well on VCM, so no junction of an input node sees a rail, and INIT gets its own inverter.

The first common-mode feedback used a PMOS lvt pair, which at ss_cold (scratch op deck) left its tail with 40 mV because the pair needed 0.77 V of gate drive from a 0.81 V common mode. It was replaced by NMOS lvt sense devices that draw directly from the folding nodes, which also removed the mirror pole of the earlier scheme.

The loop-gain deck at tt first gave a loop gain of 7, against a target of 30. The lvt folding sources sat at the edge of saturation, the 0.5 um PMOS cascodes had a gm ro of 22, and the input pair's own drain resistance loaded the folding nodes, so the output resistance was about 0.25 MOhm. Regular-Vth folding sources with more drain room and 2 um cascodes raised the loop gain to 23 at tt and 20.6 at ss_hot. Cascoding the input pair raised it to 34 and 29.5, and 125 uA per input device to 37 and 31.

Before the input cascode, the two-port figure of the loop-gain deck (23.3 at tt) differed by 5% from a full Middlebrook break at the input gates in a scratch copy of the block (22.2), and voltage injection alone read 26.9. The folding nodes then had enough voltage gain that the input devices' gate-drain capacitance loaded the input node, which the two-port reduction treats differently from a break at the gate. After the input cascode the two methods agreed to within 0.2% at tt (34.42 against 34.36).

With the first correction sizing (24 uA tail, 9 kOhm degeneration) the block bench at tt gave gm_c/gm_in = 0.019, and by calculation the tail current alone limited the range to 7 mV at ff_cold, where gm_in is largest. The tail was raised to 36 uA and the degeneration lowered. A DC sweep with the hold common mode at 0.6 V (ss_cold) then left the tail node at 0.03 V and the range at 6.9 mV. That case puts single hold nodes down to 0.35 V, below their range, so the sweep now keeps every node between 0.6 V and 1.2 V. Lowering the degeneration from 6.5 kOhm to 4 kOhm raised the one-sided range at ss_cold from 8.2 mV to 9.8 mV.

The first sizing that met the loop gain left the output common mode 64 mV and 78 mV above VCM at tt and ff_cold (scratch op deck), with the sense devices near the top of their range. The PMOS bias diode was widened to trim the folding current, which gives -12 mV to +36 mV over the four corners. An earlier sink at 16/2 carried 14 uA instead of 10 uA against the 8/1 reference diode, because its threshold differs with length, and was resized to 11/2.

**One amplifier dead in the channel mismatch runs.** In the channel runs with mismatch (bench/channel.sp through the sign-off tool), amplifier A of tt_sample_1, ss_hot_sample_1 and ss_cold_sample_1 (seed 1) and amplifier B of tt_sample_2, ss_hot_sample_2 (seed 2) and tt_sample_3 (seed 3) never followed their plate, and the channel gain halved. Reruns of tt_sample_1 and tt_sample_2 with the inner nodes saved showed no lock-up of a feedback loop but a fast common-mode loop out of range. In the dead amplifier the sense devices carried the whole 20 uA tail (CMS at 0.94 V to 0.96 V against 0.35 V to 0.43 V in the live ones, reference device off), the folding sources sat in triode with the folding nodes up to 1.65 V, and the outputs stayed above 1.55 V from 3 us, during INIT, to the end. The folding current is set open loop by the 10 uA PMOS reference branch, and in both dead amplifiers its gate VBP was lower than in the live ones (0.6542 V and 0.6550 V against 0.6626 V and 0.6563 V, nominal 0.661 V). With a gm/I of 12 per volt in the folding sources, that alone gives them 20 uA to 25 uA more current, twice what the fast loop could take away. The amplifier then kept a gain of about 19 instead of 54 and the channel output carried a small fraction of its plate. The failure from an earlier netlist, with the output common mode falling to 0.12 V after the first transfer, is the same limit in the other direction. The correction tail came out of triode when the hold nodes rose and pulled more than the loop could give back. These failures only appear in the hsa compatibility mode that the sign-off runs use (`set ngbehavior=hsa` in .spiceinit). Without it the same seed gives other draws, and tt_sample_1 worked. The slow trim path described above fixes it. With the trim devices placed after all other devices, amplifier A of tt_sample_1 keeps its mismatch draws (VBP again 0.6542 V), and a 120 us copy of the run at tt now gives an output common mode of 0.90 V to 0.93 V and 70.4 mV mean on AP-AN with A's field of +1.5 mV. The spread of A's clock averages falls from 0.37 V before the ripple loop starts to 14 mV between 80 and 100 us and 7 mV after 100 us. In a copy of tt_sample_2, amplifier B with the new cell and its original draws (VBP 0.6550 V) sits at 0.92 V output common mode with TRIM at 1.14 V, and on the small correction voltages of this run its output moves at -2.2 times vc, as A does, against -0.7 in the failing run. There A kept the earlier cell, so that B's draws stayed the same, and B's plate has no field before 320 us, so its Hall response was not simulated.

**The first trim stalled.** The first trim sizing pulled TRIM down with 1/80 of the reference current. In the block bench at tt the outputs sat at 7 mV with TRIM still at 1.07 V, and in a scratch deck of 12 mismatch instances at tt (seed 1) 10 of 12 were stuck the same way. The pull-up of 0.21 uA was as large as the largest possible pull-down, so TRIM could not fall. The share device was widened from 0.42 x 1.05 um to 1.05 x 1 um and the reference side narrowed, so that by the operating points the largest pull-down is now 2.7 to 3.9 times the pull-up at the four corners. An intermediate sizing with a full-width reference side had a ratio of only 1.37 at ss_cold by the same estimate, because the narrow device and the wide reference device differ in threshold at -40 C.

**A pull-up of 1/8 um failed to run at ss_cold.** With a pfet_01v8 of 1 x 8 um as the pull-up, the block bench at ss_cold stopped with a fatal parameter check, because that size falls into a model bin (pshort_model.25, L from 8 um to 20 um, W from 1 um to 3 um) whose Pclm is negative at that corner. The pull-up is now 1 x 5.5 um, the bin of the bias block's 2 x 5.12 um device.

**Recovery from forced states.** A scratch deck at tt with mismatch (seed 1, 16 instances with an intermediate trim sizing beside 12 of the earlier cell, INIT released at 5 us) put every new instance at 0.86 V to 0.92 V of output common mode, while one of 12 instances of the earlier cell stayed at 0.15 V and others reached 1.03 V. With all hold nodes at 0.6 V, 1.2 V, 0 V or 1.7 V the common mode stayed normal. Outputs forced to VDD recovered within 6 us and TRIM forced to VDD within 10 us. TRIM forced to 0 V, or outputs and folding nodes forced to 0 V, needed about 40 us, because the pull-up then charges the fully inverted capacitor alone. A hold pair set to vc = 1.2 V, far outside the design range, drove the OTA output to -0.88 V differential at 0.51 V common mode without a lock. The final sizing was not run in that deck.

## Output offset drift at the spin edges

In whole-channel runs with the loop held, the OTA output offset of both amplifiers moved at the same rate and without mismatch, by about 2 uV/us at tt and 11 uV/us at ss_cold, while the held corrections stayed constant. bench/blocks/plate_amp_drift.sp looks for the cause. It drives one amplifier through the real bias block, phase driver and spin matrix from the bench phases, with a plate at zero field, hold nodes fixed at 0.87 V and INIT released at 21.25 us, and it averages the OTA output offset (OP - ON) over whole spin periods. Its parameter senselate replaces the phase driver's sense drives by bench pulses that close 80 ns after the spin edge, when the outgoing bias pair has opened. The runs named fe_ in the table below come from scratch copies that differ from the committed deck only in how the sense drives are wired, and in the pseudo-resistors where the table says so. Rates are the change of the offset between the spin periods at 40 us and at 280 us (140 us where the run stops at 150 us).

With a constant input the amplifier does not move. Driven from the block bench's ideal sources with 0.5 mV of DC input and equal hold nodes, OP - ON stayed at zero over 400 us at tt and ss_cold. A correction of 0.1 V on the hold nodes gave an offset of -248 mV that decayed at 1.4 uV/us, which is the pseudo-resistor time constant of about 0.18 s and nothing more.

Behind the front end the input sees a glitch at every spin edge. The phase driver closes the incoming sense pair at the spin edge, while the outgoing bias pair stays on for its 30 to 40 ns stretch, and the incoming sense terminals are the outgoing bias terminals. For 17 ns at tt and 30 ns at ss_cold the amplifier input therefore carries half the plate drop, up to +-186 mV differential at ss_cold and +-352 mV at tt, with the sign alternating from clock to clock like a Hall signal. The OTA slews to its rails, one output reaching 45 mV at tt and 0 V at ss_cold, and XP - XN leaves virtual ground by up to 176 mV at ss_cold and 331 mV at tt. All of it happens inside the deadband, before the chopper closes.

What moves afterwards is OP - ON, at the same rate in every later spin period. XP - XN and FP - FN averaged over spin periods, TRIM and the output common mode stay constant, and the well difference PRP - PRN moves by about 1 mV over 240 us. The offset left by the INIT release and the drift rate both depend on the simulator's tolerance. The charge that the four pseudo-resistor devices carry into XP and XN, integrated from their drain currents over whole spin periods, accounts for only -0.01 uV/us of the -1.94 uV/us seen at tt. With linear 1 TOhm resistors in place of the pseudo-resistors, a scratch copy that removes every junction and well from the input nodes except the INIT clamps, the drift was still -0.98 uV/us. The rest follows the simulator's tolerance. It fell more than tenfold from reltol 1e-4 to 1e-5 at tt, and at ss_cold from 0.52 uV/us over the same 40 to 140 us at the default tolerance to 0.0004 uV/us at reltol 1e-5. It is therefore charge that the simulator does not conserve on the floating input nodes while they swing through the glitch. That is also why the rate changes from corner to corner and from bench to bench, and why it can change sign over a long run. The charge that really flows, about 0.2 uV per 20 us at tt, is far inside the Hold budget. When the sense pair closes after the bias pair has opened, the glitch and the drift both go, and the INIT release leaves well under a microvolt.

| Run | Corner | Condition | Offset at 40 us (uV) | Offset at 280 us (uV) | Drift (uV/us) |
|---|---|---|---|---|---|
| fe_tt | tt | phase driver sense drives, default tolerances | -182.8 | -649.2 | -1.94 |
| fe_tt_r4 | tt | as fe_tt, reltol 1e-4 | 11.1 | -286.3 | -1.24 |
| fe_tt_r5 | tt | as fe_tt, reltol 1e-5, to 150 us | 8.5 | 16.8 at 140 us | +0.09 |
| fe_tt_lin | tt | linear 1 TOhm resistors for the pseudo-resistors | -176.9 | -411.5 | -0.98 |
| fe_tt_lin_r4 | tt | as fe_tt_lin, reltol 1e-4 | -2.3 | -154.2 | -0.63 |
| fe_tt_sk | tt | sense closes 80 ns after the spin edge | 0.17 | 0.96 | +0.003 |
| fe_sc | ss_cold | phase driver sense drives | -51.3 | 110.4 | +0.70 |
| fe_sc_r5 | ss_cold | as fe_sc, reltol 1e-5, to 150 us | 47.7 | 47.7 at 140 us | +0.0004 |
| fe_sc_sk | ss_cold | sense closes 80 ns after the spin edge | -0.11 | -0.19 | -0.0003 |
| plate_amp_drift.sp | ss_cold | senselate=0 | -215.9 | 17.5 | +0.97 |
| plate_amp_drift.sp | ss_cold | senselate=1 | -0.10 | -0.19 | -0.0004 |
| plate_amp_drift.sp | tt | senselate=0 | -25.7 | 23.7 | +0.21 |
| plate_amp_drift.sp | tt | senselate=1 | 0.19 | 1.41 | +0.005 |

The runs are on commit 9a25c7a with the schematic amplifier, and the scratch decks and their waveforms are in build/drift.

The same change was tried in copies of the channel deck at ss_cold and tt (schematic amplifiers, the blocks of commit 9a25c7a, HOLD forced high from the start so that no serve ever happens, 300 us, build/drift/ch). The table gives the 200 kHz component of each amplifier's output, demodulated and averaged over the spin period from the time shown, and the correction held on A's hold capacitors, (HA1T - HA1B) - (HA2T - HA2B), averaged the same way.

| Copy | Corner | A at 30 / 290 us (uV) | B at 30 / 290 us (uV) | Growth A, B (uV/us) | Held correction of A, change 30 to 290 us (uV) |
|---|---|---|---|---|---|
| phase driver sense drives | ss_cold | -227.8 / 678.3 | -226.2 / 676.8 | 3.49, 3.47 | -14.2 |
| sense closes 80 ns after the spin edge | ss_cold | 0.12 / 3.12 | -0.15 / 2.71 | 0.012, 0.011 | below 0.01 |
| phase driver sense drives | tt | -132.5 / -631.7 | -131.8 / -629.9 | -1.92, -1.92 | -0.6 |
| sense closes 80 ns after the spin edge | tt | -0.08 / 0.05 | -0.41 / -0.28 | 0.0005, 0.0005 | below 0.01 |

Two further copies ran the channel deck itself at ss_cold, with the loop closed from 60 us as the sign-off bench does and the first-cut ripple loop of that commit, and the channel's post script gave these figures, from one run each without mismatch.

| Copy | ripple_a_open_mv | ripple_a_closed_uv | ripple_b_closed_uv | gain | offset_uv |
|---|---|---|---|---|---|
| phase driver sense drives | 0.238 | 14.73 | 14.69 | 612.86 | 0.76 |
| sense closes 80 ns after the spin edge | 0.00044 | 0.31 | 0.32 | 612.47 | 0.0003 |

Without the glitch and without mismatch the loop-open level is almost zero, so ripple_a_db and ripple_b_db lose their meaning there (3.0 dB and -11.3 dB), and the loop-open level in the first copy is the offset that the spin edges after the release leave.

In the held copy with the phase driver's sense drives, A's hold pair also carries spikes of up to 1 mV at the spin edges, through the gates of the correction transconductor on the swinging folding nodes, and with the late sense close they stay within 0.1 uV. The 11 uV/us of the earlier channel runs came from the extracted amplifiers and the ripple loop with a set of sampling pairs for each amplifier, and it differs from the 3.5 uV/us here as the bench figures differ from each other.

The cause is therefore outside the plate amplifier. The phase driver drives the sense switches of the spin matrix from the spin phases directly but stretches the bias drives past them, so the incoming sense pair closes while the outgoing bias pair still carries the plate current. Closing each sense pair only once the outgoing bias pair has opened, inside the deadband, removes the glitch. With a close at 80 ns after the spin edge the amplifier still has about 100 ns, nine time constants in the deadband, to settle before the chopper closes. The plate amplifier was not changed, since neither its pseudo-resistors nor its wells, clamps, chopper or trim carry the drift.

## Open points

The drift at the spin edges needs a change of the sense drives in the phase driver, which was not made here. Until it is made, the windowed ripple of the channel carries the simulator's charge error as a drift of the amplifier offset. The drift bench and the channel copies were run on the schematic amplifier only, at tt and ss_cold, and the closed-loop channel copies only at ss_cold. All of them ran in ngspice directly, without the hsa compatibility mode of the sign-off runs, so the drift rates of the sign-off tool may differ while the glitch stays the same.

The sense devices work in weak inversion, so a large differential output pulls the output common mode down. With 0.4 V of differential output in the block bench at tt (after the vc step) it fell by 165 mV. At full-scale signal with the offset removed it is estimated at about 20 mV.

When INIT releases during a clock with Hall signal, that signal times the gain stays as an offset until the ripple loop removes it. The block bench releases INIT in a negative clock and shows 82 mV of OTA offset. Its gain figure averages whole chopper periods and is not affected.

The loop gain with 1 MOhm loads is 29.4 at ss_hot, against a target of 30 (31.1 before the trim). The sense devices now carry more of the tail out of the folding nodes, and the controlled sources add drain conductance there. Longer controlled sources might recover it, which was not simulated. The common-mode margins between 51.5 and 59.8 degrees meet the 45 degree target but are lower than before.

Amplifier B of tt_sample_2 was not run with its field (from 320 us) or with the new cell in both amplifiers, and the mismatch scratch deck did not include the final sizing. The copies of the channel runs are in build/plate_amp_fix.

The loop-gain deck reaches the input nodes, outputs and folding nodes of the block by their internal names (xamp.xp, xamp.op, xamp.fp and their pairs), so a netlist that renames them needs the deck adapted. The offset of the OTA under mismatch was not simulated. A hand estimate from the kit's mismatch constants gives about 1.1 mV sigma, mostly from the input pair.
