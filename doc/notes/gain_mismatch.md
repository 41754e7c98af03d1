# Gain mismatch between the two paths

The channel bench at tt without mismatch gave gain_a = 309.1 and gain_b = 300.7, a mismatch of 2.78% against a limit of 0.6%, although both paths are the same circuit (build/signoff/norspin.sim.channel/spec/channel/tt). Plate B's output moved by 0.9 mV when only plate A's field stepped, and B's own step was 1.3% smaller than A's. The cause lies in the ripple loop, and two changes to that block bring the mismatch to 0.14%. The runs named here are copies of the sign-off deck in build/gain_study/. Runs r01 to r03 have the plate steps 180 us earlier (A at 120 us, B at 140 us, both negative at 160 us), and the other channel runs keep the bench schedule. All runs use the cells of the sign-off folder, so the plate amplifier in them is the version before its slow trim loop, and none was repeated with the trim loop.

Both changes were first tried on copies of the cells. They are now built into the blocks in a different form: each amplifier has its own pairs and bus, with the bus released by that amplifier's hold gate, and the transfer pulse is removed in the phase driver rather than filtered in the loop (see Built into the blocks).

## Shared sampling pairs

The four sampling pairs serve both amplifiers. After A's transfer the bus floats, so every pair is left holding A's mean output. When B is served next, each sampling phase P1S_k charges its pair from A's level to B's, and that charge of 1.41 pF times the difference is drawn through B's output. B's closed-loop output resistance is about 1/(gm beta), near 20 kOhm, so four such charges in one serve move B's mean by about 0.8 mV for 71 mV of difference. A suffers the mirror error during its own serve. The bench windows (290-300, 310-320 and 330-340 us) all fall in B's serve, so B's error shows up as A's field reaching B, and A's error is never measured. In the summed output the effect is a 50 kHz square wave of 1.3% of the difference between the two fields.

The runs that showed it are these. In the sign-off run, B's output in the 310-320 window differs from the 290-300 window mainly in the microsecond around each of the four sampling starts of B's serve (311.25, 313.75, 316.25 and 318.75 us). Those stretches hold 0.99 mV of the 0.94 mV mean shift, and the rest of the window, which carries 0.4 mV of chopper ripple of either sign, adds -0.05 mV. With HOLD forced high from 105 us (r02, tt), both held corrections stayed constant to within 2 uV, and B still moved by 1.03 mV, with a mismatch of 2.6%. The loop's correction is therefore not the path. VCM stayed constant to within 5 uV across the windows (r01, tt), and the summer's ratio of output to the sum of its inputs was the same in both windows.

The fix gives each amplifier its own four pairs on its own bus. Both sets sample in every clock, so a set already holds its amplifier's present level when that amplifier is served, and each set transfers with its own hold pair. The select switches go away. With this change alone B moved by less than 1 uV when A stepped (r03, tt), and the full bench gave gain_a = 305.02 and gain_b = 303.97, a mismatch of 0.35% (r04, tt). The shortened deck r03 read 1.15%, because at 120 us the loop is still removing the large correction left by the release with field, and the chopper ripple of A then differs between windows. Figures of this kind need the full schedule.

## Transfer pulse at the start of every S2 clock

The phase driver makes P2 from the clock and S1, and S1 overlaps the next clock by 10 ns. P2 therefore goes high for 9.5 ns at the start of every S2 clock, and the hold gate of the served amplifier follows it (r06, tt, saved down to 1 ns). Each pulse is a short, mistimed transfer. It moved A's correction by 1.26 mV at 62.5 us in r06 and by 0.15 to 0.74 mV once per serve in r03. The served amplifier's ripple then changes state in the middle of its own serve, and the window means pick this up through the summer's lag. In r04 the summer output was 23 mV apart at the start and end of the 330-340 window, which with the 0.8 us pole accounts for 1.8 mV of the 1.9 mV difference left between the two steps. With the filter below, that difference is 7 mV in the 310-320 window and 6 mV in the 330-340 window, so it cancels between the steps (r07, tt).

The hold gates now also wait for a copy of P2 delayed by 100 kOhm and 0.5 pF, so a pulse of 10 ns cannot open a hold pair, while the end of a transfer is unchanged. At ff_cold, where this delay is shortest, the copy reached only 0.40 V during the pulse, the hold gate stayed above 1.78 V and the correction did not move (r09, ff_cold, 66 us). The start of each transfer moves about 35 ns later at tt. The filter alone does not remove the mismatch (r08, tt, 2.96%), but it lowers the ripple floor.

## Results

| Run | Ripple loop | gain_a | gain_b | gain | Mismatch (%) | Offset (uV) | Closed ripple A / B (uV) |
|---|---|---|---|---|---|---|---|
| sign-off, tt | as drawn | 309.13 | 300.65 | 609.76 | 2.78 | 3.63 | 227 / 67 |
| r04, tt | own pairs | 305.02 | 303.97 | 608.97 | 0.35 | 3.54 | 212 / 122 |
| r08, tt | P2 filter | 309.36 | 300.35 | 609.68 | 2.96 | 1.79 | 36 / 0.9 |
| r07, tt | own pairs and P2 filter | 304.56 | 305.00 | 609.54 | 0.14 | 1.86 | 45 / 29 |
| r10, ss_hot | own pairs and P2 filter | 304.24 | 304.72 | 608.90 | 0.16 | 0.69 | 51 / 22 |
| r11, ss_cold | own pairs and P2 filter | 305.24 | 305.87 | 611.10 | 0.21 | 1.23 | 318 / 249 |
| r12, ss_cold | P2 filter | 309.46 | 301.78 | 611.22 | 2.51 | 1.00 | 266 / 210 |

All figures come from bench/post/channel.py on the run folders. The closed ripple figures are without mismatch and only show the trend, since the ripple rows are judged on mismatch samples.

The block grows from 93 to 109 MOSFETs, including its amplifier, and gains 11.3 pF of sampling capacitance and a 0.5 pF capacitor. The ports stay as they are, and SAB and SBB are no longer used inside the block. In transfer the integrator sees one set of four pairs, as before. In autozero it now sees one sampling pair of each set, and a copy of bench/blocks/ripple_loop_stab.sp with two pairs sampling gave 92.8 degrees at tt and 87.5 degrees at ss_cold (s01 and s02), against 84.1 and 74.4 degrees with one pair in the earlier runs under build/stability.

## Built into the blocks

In ip/ripple_loop.sp each amplifier has its own four pairs and its own bus. The pairs of both amplifiers sample in every clock, and the served amplifier's hold gate switches its pairs onto the integrator and releases its bus, so the bus reconnects only after the transfer and hold switches have opened (ripple_loop.md). In ip/phase_driver.sp P2 is the clock and S1 inside a transfer window, a latch set by the sampling of clock 4 and cleared by the sampling of clock 1, so it cannot pulse at the start of S2. The phase driver bench counts exactly one P2 pulse in every spin period at all four corners, the shortest 1.22 us. No filter delays P2 any more.

| Run | gain_a | gain_b | Mismatch (%) | Offset (uV) |
|---|---|---|---|---|
| channel, tt, no mismatch, commit 865df91 (build/signoff/ch_tt) | 303.73 | 304.75 | 0.34 | 1.02 |

The channel bench now enables both plates at zero field, so these figures are not comparable row for row with the runs above, which enabled plate A with full-scale field. A copy of the channel deck with that earlier schedule and the built blocks gave gain_a = 304.11, gain_b = 304.53 and 0.14% (build/drift/tt1, tt).

## Attempts

| Attempt | Change | gain_mismatch at tt without mismatch | Run |
|---|---|---|---|
| 1 | first cut, shared sampling pairs | 2.78% (2.87% in the clean-clone run) | sign-off of the channel bench at tt, commit 86891f7, and the clean-clone run of commit 73cd411 |
| 2 | own sampling pairs per amplifier, on a copy of the cells | 0.35% | r04 |
| 3 | own pairs and the late copy of P2, on a copy of the cells | 0.14% (0.16% ss_hot, 0.21% ss_cold) | r07, r10, r11 |
| 4 | own pairs and buses on the hold gates, P2 window latch in the phase driver, built into the blocks | 0.34% with the zero-field bench | channel, tt, commit 865df91 |
| 5 | as 4, with the extracted plate amplifiers, the summer centred at 600 and the sense drives waiting for the outgoing bias pair | 0.11%, but 7.0% and 1.7% over two samples | channel, tt, commit f354f6b with `--samples 2` |
| 6 | as 5, with the plate amplifier's common-mode sense mirrored into both folding nodes and degenerated | 0.11%, and 0.04% to 0.43% over the eight samples | channel, tt, commit 909a4ae with `--samples 8` |

The first cut reads 0.3% to 9.7% over the mismatch samples (clean-clone run of commit 73cd411).

## Over the mismatch samples

Without mismatch the paths agreed to 0.11% at tt after attempt 5, but over the first two tt mismatch samples they did not. With attempt 5 the mismatch was 7.0% and 1.7%, and the channel gain of the two samples was 645.0 and 621.7 against 599.7 without mismatch (`signoff sim signoff/norspin.toml channel --corner tt --samples 2`, commit f354f6b). The plate amplifier alone already spread. Its block bench with four tt mismatch samples, fixed hold nodes and no ripple loop gave a closed-loop chopped gain of 47.69 to 51.57 on the extracted cell, against 49.96 without mismatch (`signoff sim signoff/plate_amp.toml gain --corner tt --samples 4`, commit 6c3e386).

The cause was the plate amplifier's fast common-mode loop. Each folding node took one weak-inversion sense device from each output, so a threshold difference between the two devices on one output left a differential transconductance of a few microsiemens at the outputs, more than the output conductance itself. The DC open-loop gain of the four samples was 867 to 27573 where it is 2183 without mismatch, and it changed with the output level, so the gain of each path depended on its own mismatch draws and on where its offset put the outputs (plate_amp.md, Design failures). Attempt 6 returns the sense current to the supply and brings only the reference current to the folding nodes, through one diode mirrored into both, with source resistors that keep the sensed level linear.

| Sample | gain_a | gain_b | gain | gain_mismatch (%) | offset (uV) |
|---|---|---|---|---|---|
| none | 299.70 | 300.04 | 599.75 | 0.11 | 0.02 |
| 1 | 298.87 | 298.68 | 597.55 | 0.06 | 1.22 |
| 2 | 299.26 | 300.56 | 599.83 | 0.43 | 1.64 |
| 3 | 299.45 | 299.89 | 599.40 | 0.15 | 4.57 |
| 4 | 299.76 | 300.30 | 599.97 | 0.18 | 2.87 |
| 5 | 298.93 | 299.95 | 598.88 | 0.34 | 1.71 |
| 6 | 299.35 | 300.12 | 599.47 | 0.26 | 4.82 |
| 7 | 299.39 | 300.06 | 599.46 | 0.22 | 5.81 |
| 8 | 298.81 | 298.94 | 597.61 | 0.04 | 2.86 |

These come from `signoff sim signoff/norspin.toml channel --corner tt --samples 8` on the extracted amplifiers at commit 909a4ae (run /work/runs/n3_channel_tt8). The worst sample reads 0.43% against the limit of 0.6%, and the channel gain stays within 597.6 to 600.0. The plate amplifier's gain bench gives 49.90 to 49.98 over its four samples on the extracted cell. What is left is of the size that the capacitor arrays and the summer's input resistors allow: Cf is five units, and the two paths' input resistors are separate devices.
