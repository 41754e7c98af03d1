# ripple_loop design notes

Each plate amplifier has its own bus and its own four pairs of 1.41 pF MIM sampling capacitors, with pairs 2 and 4 crossed at the bus. In the second half of every clock (P1SkB low) the tops of pair k of both amplifiers are switched onto the integrator inputs, which the autozero holds at the integrator's own level, while the bottoms follow the amplifier outputs through the bus. A pair therefore already holds its amplifier's level when it samples again and draws almost no charge. The integrator is a folded-cascode amplifier with lvt input pair, two-pair CMFB and output compensation (1 pF at first, 2.9 pF now). In P2 the served amplifier's hold gate goes low: its four pairs are switched onto the inputs, its pair of hold capacitors (12 pF at first, 17 pF now) becomes the integrator's feedback, and its bus is released so that the transfer sees only the sampled charge. The integrator common mode is taken from the IB node, about 0.87 V at every corner, so that lone lvt pfets switch the hold plates, the capacitor tops and the autozero path.

The block has 115 MOSFETs, of which 27 are in the integrator amplifier, and each integrator input has a 14 pF common-mode capacitor (hold_common_mode.md). The first cut had 93, and the block before the common-mode capacitors 101.

## Switch timing

| Edge | Order | Why |
|---|---|---|
| hold gate falls, start of a serve | bus nfet opens near 1.3 V, then transfer and hold pfets close near 0.45 V | the bus floats before the tops reach the integrator |
| hold gate rises, end of a serve | transfer and hold pfets open near 0.45 V, then the bus nfet closes near 1.3 V | the bus step at reconnection reaches only isolated tops |
| both hold gates high | autozero input switches close | the integrator never autozeroes into a hold pair |

Each order follows from the thresholds of the devices on one monotonic gate edge, so no delay sets it. The bus switch is a lone lvt nfet (about 2 kOhm at VCM at ss_cold). Its charge on release drops out of the transfer because each bus line carries one capacitor on each integrator input.

The loop-break links rlink_p and rlink_n sit between the integrator amplifier's outputs and the switch network. They carry the whole feedback and common-mode sense current, and the stability bench opens them.

## Failures met, causes and fixes

The first switch survey (a DC deck at ss_cold) showed that standard transmission gates reach about 1 Mohm at mid-rail with a 1.62 V supply, and that a standard pfet needs 1.4 V of gate drive for 10 uA at L = 2 um. All switches near the common mode were moved to lvt devices, and every analog pfet in the amplifier is lvt.

The first short bench run at tt moved the correction by only 7 ppm per serve period. Both bus lines stayed at the same voltage because the select and bus-release gates had been written with gate and source swapped. The pin order was corrected to drain, gate, source, bulk, and the next run removed 61% per serve period.

The open-loop amplifier deck first gave 49 dB. The folding pfets ran in triode with 0.25 V across them against a 0.29 V saturation voltage, which also forced the nfet sinks into triode and left the CMFB pairs unbalanced. Wider and longer folding sources, more headroom from the pfet cascode bias resistor, lvt nfet cascodes and 4 um long sinks brought the gain to 70 to 72 dB. At ss_hot the pfet cascode kept only 0.26 V across it, and a smaller cascode bias resistor and wider cascodes restored about 70 dB at every corner.

The first stability deck at tt gave 10 degrees on the CMFB loop in transfer and 33 and 37 degrees on the autozero loops. Each folding source was split into a fixed 7.5 uA part and a small 2.5 uA part trimmed by the CMFB, a 1 pF MIM capacitor was added at each output, and the autozero switches were widened to 1 um.

A mismatch run with 0.47 pF sampling capacitors left 100 uV of ripple at the amplifier output. Both capacitors were raised threefold, which brought two mismatch samples to 29 and 39 uV on amplifier A.

Amplifier B started from a correction of 1 to 4 mV after INIT, because the last transfer before the INIT release went into its capacitors. INIT now blocks transfers as well as shorting the capacitors, through a NOR of HOLD and INIT.

**Shared sampling pairs.** The first cut had one set of four pairs, selected onto the served amplifier. Each sample then pulled the served amplifier towards the other amplifier's level, and the path gains differed by 2.8% at tt. The cause and the study on copies of the cells are in gain_mismatch.md. The block now has a set of pairs and a bus for each amplifier, and the select switches are gone.

**Bus step into the transfer.** On copies of the cells the own pairs' transfer switches were driven by the hold gate, one gate delay after P2 falls, while the bus switches on P2 and P2B had already reconnected the bus. The step of the bus from its floating level back to the amplifier output then reached the integrator through tops that were still connected. The bus switch of each amplifier is now driven by that amplifier's hold gate, so the order above holds by threshold. The bus of the amplifier not being served stays connected in P2, which the transfer does not need.

**Transfer pulse.** P2 pulsed for about 10 ns at the start of every S2 clock and made a short, mistimed transfer. It is removed in the phase driver, whose P2 is now gated by a transfer window latch (gain_mismatch.md).

## Held correction

The held correction was reported to drift while the other amplifier is served: at tt amplifier A's ripple in B's serve windows grew from 354 to 945 uV between 130 and 290 us and went on growing to 1 ms. Leakage of the off hold switches is some femtoamperes at 27 C and 0.25 pA at 80 C, far too small for that, so the charge paths were examined first.

bench/blocks/ripple_loop_hold.sp drives the block with the real phase driver from the bench phases, at ss_cold, with behavioural stand-ins for the two amplifiers (gain 51, correction 1/40 of the hold voltage, 20 kOhm and 2 pF at each output) and 30 fF on each hold plate for the transconductor gates. With holda=1 amplifier A is not served after 60 us, so its pair floats through every later transfer of B. The correction is read as (HA1T - HA1B) - (HA2T - HA2B).

The changes below were run as copies of the channel deck with the hold plates saved (build/drift), with the channel schedule before the bench moved to zero field, so plate A was enabled with full-scale field and its held correction is about 33 mV. The held drift is the change of the correction from 1.5 us after its transfer starts to the start of the next one, averaged over 150 to 290 us. The ripple is the 200 kHz amplitude of the amplifier output in B's windows, 270 to 280 us. All runs use the own pairs and the new phase driver.

| Attempt | Change | Run | Held drift A / B (uV per 20 us) | Ripple A in B's windows (uV) |
|---|---|---|---|---|
| 1 | own pairs, bus on the hold gate | hold bench, ss_cold, holda=0, reltol 1e-4, gmin 1e-15 | 0.0 / 0.0 | stand-ins |
| 2 | as 1, default tolerances | hold bench, ss_cold, holda=0 | -0.02 / 0.01 | stand-ins |
| 3 | as 1, A held through B's transfers | hold bench, ss_cold, holda=1 | 0.00 to 0.04 / - | stand-ins |
| 4 | as 1, in the channel | tt1, tt | -1.03 / -0.44 | 48.9 |
| 5 | bottom plates of a held pair tied by an nfet on the hold gate | tt2, tt | -1.11 / -0.44 | 38.8 |
| 6 | as 5 | sc2, ss_cold | +1.37 / -1.70 | 184 |
| 7 | as 1, HOLD forced high from 150 us | sc4, ss_cold, gmin 1e-15 | +0.3 to +0.5 / -1.8 | grows by 110 per 10 us |

The block holds its correction to well under a microvolt on its own, and to 1 to 2 uV per 20 us in the channel, where the hold plates also carry the transconductor gates. A held pair's common mode moves by 0.3 to 0.6 mV between serves, because it is held only by wiring capacitance, but the differential stays. Tying the bottom plates (attempt 5) made no difference that mattered and was taken out again.

What still grows is not the held correction. With HOLD forced high (attempt 7) both corrections stayed within 2 uV for 140 us, while the ripple of both amplifiers grew at the same 11 uV/us, whether the hold plates carried the simulator's default junction gmin or 1e-15. The plate amplifiers' own output offset is therefore moving, at the same rate in A and B and independently of their stored corrections. In normal operation the loop tracks it: every serve moves the correction by the same amount (+14 uV at tt, +67 to +75 uV at ss_cold, in both amplifiers), and the ripple settles at the lag of that tracking, about half the drift of 20 us in the served amplifier's own window and the whole drift in the other's. At ss_cold that lag (about 190 uV) is most of the ripple. The source lies in plate_amp and was not found here.

## Hold budget

The figure is the held drift, times the output ripple per volt of correction (k, from the first serve after HOLD is released), divided by the removal fraction f of that corner, which is the smallest of the first three serves.

| Corner | Run | Held drift (uV per 20 us) | k | f | Hold figure (uV) | Limit (uV) |
|---|---|---|---|---|---|---|
| tt | tt1 | 1.03 | 2.96 | 1.08 | 2.8 | 10 |
| ss_cold | sc4 | 1.89 | 2.71 | 1.02 | 5.0 | 10 |

The loop removed 102% to 112% of the ripple in each serve at tt and ss_cold in the channel, more than the 40% to 90% that the plan allows and the 60% that the block bench with its stand-ins gives. The amplifier's correction gain in the channel is higher than the stand-in's 51/40. With the mirrored common-mode control of the plate amplifier the served amplifier's 200 kHz ripple still changed sign at every serve, at -0.13 times its level before (113%, channel at tt, commit 909a4ae, run /work/runs/n3_channel_tt8). The removal follows the ratio of the four sampling capacitors to the hold capacitors, which are the integration capacitors in transfer, so the hold capacitors were enlarged. With 20.6 pF the ratio was +0.34 at tt (66%), and the start-up bench then left 11.7 mV of ripple 40 us after INIT against 1.3 mV (scratch runs n5_ch20). With 17 pF, the value now in the block, the ratio is +0.20 at tt, +0.28 at ss_cold and +0.20 at ss_hot, a removal of 72% to 80%, and the ripple left 40 us after INIT is 4.0 mV at tt (channel and start-up benches, runs /work/runs/n6_ch_CORNER and /work/runs/n6_startup). The ratios are the complex 200 kHz amplitudes of the served amplifier's output in the 10 us windows before and after each of its first three serves after HOLD is released. Without mismatch the worst closed-loop window went from 3.6 uV in the clean-clone run of commit 6c3e386 to 1.7 uV at tt, but rose from 5.5 to 9.4 uV at ss_cold and from 7.7 to 16.3 uV at ss_hot, where the slower loop leaves a larger lag behind the amplifiers' offset drift at 80 C. At ff_cold the ratio of the first serves is +0.22 to +0.26 (74% to 78%), and the worst window is 49.5 and 55.6 uV, against 6.9 and 6.0 uV in the clean-clone run of commit 6c3e386 (run /work/runs/n6_ch_ff_cold). There the served amplifier's ripple falls only slowly from about 100 uV at 150 us, the loop following an amplifier offset that still moves. The plate amplifier's gain bench, run on to 300 us at ff_cold with the hold nodes fixed, shows the mean OTA output moving by -2 uV/us at the default tolerance with the new cell and by under 0.5 uV/us with the earlier one, and by no more than its clock-to-clock scatter of 0.3 mV over 270 us at reltol 1e-5 (scratch decks long_new, long_old and long_new_rt). This is the loss of charge on the floating input nodes that the simulator's tolerance sets, described in plate_amp.md, and not a drift of the circuit. The ripple rows read 38.8 and 37.8 dB there without mismatch. Once the standard nfets were 0.18 um long, so that Newton no longer failed at most edges at -40 C (run_time.md), the same channel at ff_cold gave 8.7 and 7.8 uV in the worst window and 53.6 and 54.6 dB (`signoff sim signoff/norspin.toml channel --corner ff_cold --samples 0`, commit b049f4a, run /work/runs/m1_ch_ff_cold). The slow movement at ff_cold therefore came with the failed Newton attempts and their sub-picosecond steps. A current-timed bias stretch fed from the bias block brought a floor of 35 to 65 uV back at ff_cold, which followed its connection to the shared bias rails, and was reverted (channel.md).

## 1 ms record

`make drift` runs bench/drift.sp, the channel at zero field on both plates with no steps, to 1 ms at tt, ss_cold and ff at 1.98 V and 80 C (bench/records.toml, outside CI), and bench/post/drift.py prints the 200 kHz amplitude of each amplifier's output in every 10 us window of 250-300, 500-550 and 950-1000 us, with the largest change of each held correction between its serves from 250 us on. The figures below are from the run of commit 3506894 (build/signoff/records.sim.drift), schematic, without mismatch.

| Corner | Worst window A, 250 / 500 / 950 us (uV) | Worst window B, 250 / 500 / 950 us (uV) | Growth A / B | Held drift A / B (uV per 20 us) |
|---|---|---|---|---|
| tt | 20.8 / 296 / 189 | 20.9 / 301 / 191 | 9.1 / 9.1 | 2.5 / 2.7 |
| ss_cold | 201 / 207 / 205 | 201 / 205 / 206 | 1.02 / 1.02 | -1.6 / -1.6 |

At ss_cold nothing grows, but the windowed ripple sits near 200 uV in the windows between a serve and the next one, the lag of the loop behind the amplifiers' own drift. At tt the ripple is 10 to 21 uV up to 500 us, with both corrections stepping by +10 uV per serve. Near 505 us both amplifiers at once began to drift the other way, each serve then moved the correction by -48 uV, and the ripple rose to 120 to 300 uV. Another change followed near 975 us. Both held corrections moved by at most 2.7 uV between serves over the whole run, so the growth is not a drift of the held correction. It is the loop following a plate amplifier offset whose rate of change itself changes, in both amplifiers alike.

### After the common-mode control and the hold capacitors changed

`make drift` was run again on commit 7c4a00a, with the mirrored common-mode control and 17 pF hold capacitors (`signoff sim bench/records.toml drift -j 3`, run /work/runs/n9_drift).

| Corner | Worst window A, 250 / 500 / 950 us (uV) | Worst window B, 250 / 500 / 950 us (uV) | Growth A / B | Held drift A / B (uV per 20 us) |
|---|---|---|---|---|
| tt | 0.35 / 1.36 / 0.37 | 0.35 / 0.63 / 0.42 | 1.07 / 1.19 | 0.002 / 0.002 |
| ss_cold | 0.87 / 0.46 / 0.48 | 0.82 / 0.15 / 0.15 | 0.55 / 0.19 | 0.022 / 0.013 |
| ff, 1.98 V, 80 C | 506 / 512 / 535 | 505 / 490 / 537 | 1.06 / 1.06 | -1.07 / -1.07 |

At tt every window stays below 1.4 uV to 1 ms, and at ss_cold below 0.9 uV, falling over the run. At ff, 1.98 V and 80 C the windows do not grow, and the held corrections move by about 1 uV between serves, but every window holds 280 to 540 uV. The served amplifier's window alternates between about 280 and 505 uV, and the channel output's mean moves from 0.40 mV to 0.52 mV over the run, so the amplifiers' output offset keeps moving and the loop follows it one serve behind. At ss_hot, also at 80 C but at 1.62 V, the channel's worst window is 16 uV. The source at ff and 80 C was not found, and the floor stands in signoff/pending.

`make drift` was run twice more this session. The first run has the 0.18 um nfets, the integrator's 1.7 pF and the current-timed bias stretch that was later reverted (commit 49eaf38, run /work/runs/m5_drift). The second has the final circuits with the RC stretch (commit de02efd, run /work/runs/m10_drift, `signoff sim bench/records.toml drift --samples 0 -j 3`).

| Corner | Circuit | Worst window A, 250 / 500 / 950 us (uV) | Worst window B, 250 / 500 / 950 us (uV) | Growth A / B | Held drift A / B (uV per 20 us) |
|---|---|---|---|---|---|
| tt | current-timed stretch | 0.80 / 3.26 / 0.76 | 1.87 / 1.14 / 0.91 | 0.94 / 0.49 | -0.005 / 0.001 |
| ss_cold | current-timed stretch | 0.90 / 0.19 / 1.51 | 0.85 / 0.16 / 1.76 | 1.67 / 2.08 | 0.12 / 0.12 |
| ff, 1.98 V, 80 C | current-timed stretch | 0.85 / 9.06 / 1.72 | 2.22 / 23.0 / 2.85 | 2.01 / 1.29 | -0.056 / 0.022 |
| tt | RC stretch, final | 4.22 / 2.17 / 0.31 | 3.81 / 2.53 / 0.47 | 0.07 / 0.12 | 0.009 / 0.009 |
| ss_cold | RC stretch, final | 0.15 / 2.84 / 0.86 | 0.21 / 0.22 / 0.23 | 5.85 / 1.09 | -0.005 / -0.020 |
| ff, 1.98 V, 80 C | RC stretch, final | 0.40 / 187 / 224 | 0.39 / 97 / 431 | 557 / 1109 | -0.071 / 0.015 |

With the final circuits every window at tt and ss_cold stays below 4.3 uV to 1 ms. The growth ratios of 5.85 and 1.09 at ss_cold are ratios of windows below 3 uV, and no window there grows past 2.9 uV. At ff, 1.98 V and 80 C the ripple is 0.4 uV up to 300 us, like the other corners, and then rises to 187 and 97 uV by 500 us and 224 and 431 uV near 1 ms, against the 20 uV floor. The held corrections still move by less than 0.08 uV between serves there, so the loop is again following an amplifier output offset that moves, as in the run of commit 7c4a00a. With the current-timed stretch the same corner stayed below 23 uV in every window. At ff_cold the two stretches behave the other way round in the channel bench (channel.md), so the movement depends on the timing of the bias and sense drives at the fast corners and is not removed by either. Its source is not found, and drift_1ms stays in signoff/pending.

## Open points

The plate amplifiers' output offset drifts by 2 uV/us at tt and 11 uV/us at ss_cold, and its rate changes over the 1 ms run. Plate currents, the amplifiers' trim node and the summer output stay constant while it does (sc3, sc4, tt1). Its source in plate_amp was not looked for here. Until it is removed, the closed-loop ripple floor at ss_cold is about ten times the 20 uV budget, and a faster loop (a larger removal fraction) would not help, since the removal is already about 1 in the channel.

The block bench bench/blocks/ripple_loop_tb.sp, which gave a removal of 0.60 to 0.61 per serve with its stand-ins on the first cut, has not been rerun with the own pairs.

## The drift found in the front end

The drift of the plate amplifiers' output offset came from the phase driver, not from plate_amp (bench/blocks/plate_amp_drift.sp and doc/notes/plate_amp.md). The sense drives followed the spin phases at once, while the bias drives are stretched by 30 to 55 ns, so at every spin edge the incoming sense pair closed onto terminals that the outgoing bias pair still drove. The amplifier inputs saw up to 352 mV for 17 to 30 ns, the OTA went to its rails, and the floating input nodes lost charge at every edge, an error that also depended on the simulator's tolerances. Each sense drive is now the NOR of its spin phase's complement and the previous phase's bias drive, so it closes only once the outgoing bias pair has opened (ip/phase_driver.sp, 8 more MOSFETs).

| Run | Corner | Closed-loop ripple A / B, worst 10 us window of 250-300 us (uV) |
|---|---|---|
| channel, commit 2090d7e, sense drives at the spin edge | tt | 233.0 / 233.7 |
| channel, commit f354f6b, sense drives after the bias pair | tt | 3.6 / 3.6 |
| channel, commit 4e416de, sense drives at the spin edge | ss_cold | 6.6 / 6.6 |
| channel, commit f354f6b, sense drives after the bias pair | ss_cold | 5.5 / 5.5 |

All four runs are without mismatch, with the extracted amplifiers. The transfer now starts up to 20 ns later, and the shortest P2 is 1.20 us at tt (phase driver bench). The 1 ms record and the hold figures above were made before this change.

After the sense-drive fix the 1 ms record was run again (`signoff sim bench/records.toml drift`, schematic amplifiers as bench/records.toml gives them): tt at commit 6c3e386, and ff at 1.98 V and 80 C on its own afterwards with the same circuits (`--corner ff_hot`). ss_cold was run the same way (`--corner ss_cold`).

| Corner | Worst window A, 250 / 500 / 950 us (uV) | Worst window B, 250 / 500 / 950 us (uV) | Largest held-correction change between serves A / B (uV) |
|---|---|---|---|
| tt | 0.17 / 0.51 / 0.94 | 0.17 / 0.17 / 1.46 | 0.003 / 0.003 |
| ss_cold | 0.17 / 1.28 / 0.21 | 0.19 / 0.18 / 0.20 | 0.010 / 0.017 |
| ff, 1.98 V, 80 C | 7.5 / 71.4 / 48.4 | 7.4 / 50.7 / 67.8 | 0.012 / 0.012 |

The ratios of the last to the first epoch are 5.5 and 8.6, but from a floor of 0.17 uV, and the worst window of the whole record stays below 1.5 uV, against the 20 uV floor of the ripple budget and the 233 uV that the same bench read at 250 us before the fix.

At ff, 1.98 V and 80 C the ripple still grows: from 7.5 uV at 250 us to 50 to 71 uV at 500 us and 48 to 68 uV near 1 ms, above the 20 uV floor, while the held corrections move by only 0.012 uV between serves. As at tt before the fix, the amplifiers' own output offset moves and the loop follows it. At 80 C leakage into the floating input nodes XP and XN is the first thing to check. It was not looked at.

With the held corrections moving by 0.003 uV at tt and 0.012 uV at ff, 1.98 V and 80 C between serves, the Hold figure after the fix is below 0.1 uV at both, and at ss_cold (0.010 and 0.017 uV), against 10 uV. The other corners of the Hold table above were not rerun after the fix.

## 1 ms records after the common-mode capacitors and the delayed sense drives

`make drift` was run on the circuits of commit fdbb9b6 (`signoff sim bench/records.toml drift -j 3`, run /work/runs/m_fin_drift; schematic plate amplifiers, as bench/records.toml gives them). The record now also prints the common mode of each hold pair, the mean of its two capacitor voltages, averaged over each epoch, and its largest change between consecutive serves from 250 us to 1 ms.

| Corner | Worst window A, 250 / 500 / 950 us (uV) | Worst window B, 250 / 500 / 950 us (uV) | Common mode A / B at 250 and 950 us (mV) | Largest common-mode step A / B (uV) |
|---|---|---|---|---|
| tt | 0.08 / 0.17 / 0.17 | 0.08 / 0.13 / 0.19 | 0.661, 0.662 / 0.660, 0.661 | 1.88 / 1.03 |
| ss_cold | 0.09 / 0.24 / 0.09 | 0.10 / 0.07 / 0.09 | 0.319, 0.319 / 0.316, 0.317 | 0.35 / 0.25 |
| ff, 1.98 V, 80 C | 0.09 / 0.12 / 0.11 | 0.10 / 0.11 / 0.13 | 1.043, 1.046 / 1.042, 1.044 | 3.57 / 2.00 |

No window at any corner exceeds 0.25 uV, against the 20 uV floor, and no record shows an event: the ff, 1.98 V, 80 C record, which read 224 and 431 uV near 1 ms at commit de02efd, now reads 0.11 and 0.13 uV. The held corrections move by less than 0.01 uV between serves. The growth figures of 0.88 to 2.38 (the stretch rows of bench/records.toml, which gate nothing, miss 1.25 at tt) are ratios of windows below 0.2 uV, at the level of the simulator's own noise. The common mode of every pair has settled by 250 us and stays within 4 uV of its level to 1 ms.

A record of the same length on the ripple loop before the integrator amplifier was changed (Ccm of 17 pF, run /work/runs/m_pre_drift) gave windows below 0.73 uV and common-mode steps below 1.7 uV at the three corners.

With the integrator's output capacitors at 4.5 pF and the operating-point starts of commit d53cbd3, the record at ff, 1.98 V, 80 C was run again (`signoff sim bench/records.toml drift --corner ff_hot`, run /work/runs/m_final_drift_ffhot): the worst windows of A are 0.17, 0.09 and 0.09 uV at 250, 500 and 950 us, those of B 0.09, 0.34 and 0.11 uV, the common mode stays at 1.035 to 1.040 mV, and its largest step between serves is 3.6 uV (A) and 2.0 uV (B). tt and ss_cold were not rerun with 4.5 pF.
