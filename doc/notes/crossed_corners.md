# Crossed corners

The locked corners pair slow devices with slow passives and fast with fast. `make crossed` runs the short benches once, outside CI, at the crossings that the specification's ranges also allow: slow and cold with fast passives, fast and hot at the low supply with either passives, fast and hot at the high supply, and the skewed sf and fs processes at the temperature ends. The corners are defined in bench/crossed.toml. The figures below come from `signoff sim bench/crossed.toml BENCH -j 2` on main, at commit 4e416de for the phase driver, stimulus and comparator, 90d6ae9 for the noise estimate and 2090d7e for stability and the bias block, with the plate amplifiers extracted and their units merged.

| Corner | Process | Supply (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| ss_cold_fast_rc | ss | 1.62 | -40 | low |
| ff_hot_low | ff | 1.62 | 80 | high |
| ff_hot_low_fast_rc | ff | 1.62 | 80 | low |
| ff_hot | ff | 1.98 | 80 | low |
| sf_cold | sf | 1.62 | -40 | typical |
| fs_hot | fs | 1.62 | 80 | typical |

## What failed, and the fix

The ripple-loop integrator's autozero loop with no pair sampling had 36.7 degrees of phase margin at sf_cold and 41.6 degrees at ss_cold_fast_rc, below the 45 degrees that every loop must keep. Its dominant pole is set by the 1 pF capacitor on each integrator output, and with slow nfets and fast passives the pole moved too close to the second one. The capacitors are now 2 pF (ip/ripple_loop.sp). More capacitance costs margin in the transfer loop, where the 12 pF hold pair is the feedback: with 3 pF the transfer loop fell to 43.0 degrees at sf_cold, and 1.5 pF left the autozero loop at 43.8 degrees. With 2 pF the worst integrator loop keeps 45.7 degrees at sf_cold and 53.8 degrees at ss_cold_fast_rc, and the locked corners improve (74.6 degrees at tt, 68.0 at ss_cold). The sf_cold case stays as the closest figure in this record.

## Figures

| Corner | P2 pulses per spin period, shortest (us) | Bias stretch (ns) | Stimulus error (%) | Comparator wrong decisions | READY after EN (us) |
|---|---|---|---|---|---|
| ss_cold_fast_rc | 1, 1.221 | 33.9 | 0.98 | 0 | 2.13 |
| ff_hot_low | 1, 1.221 | 54.3 | 2.45 | 0 | 2.29 |
| ff_hot_low_fast_rc | 1, 1.221 | 33.2 | 2.45 | 0 | 2.12 |
| ff_hot | 1, 1.221 | 29.0 | 3.90 | 0 | 2.22 |
| sf_cold | 1, 1.221 | 39.2 | 3.94 | 0 | 2.12 |
| fs_hot | 1, 1.221 | 47.1 | 0.48 | 0 | 2.29 |

| Corner | Plate amplifier loop gain | Phase margin, plate amplifier / common mode (deg) | Summer / common mode (deg) | Integrator (deg) | Noise estimate (nV/rtHz) |
|---|---|---|---|---|---|
| ss_cold_fast_rc | 38.9 | 96.0 / 59.7 | 76.1 / 68.5 | 53.8 | 4.80 |
| ff_hot_low | 25.1 | 95.7 / 49.7 | 81.4 / 73.4 | 78.9 | 7.25 |
| ff_hot_low_fast_rc | 23.9 | 94.2 / 49.9 | 74.9 / 67.3 | 75.5 | 7.19 |
| ff_hot | 30.5 | 93.5 / 46.5 | 75.1 / 66.8 | 75.3 | 7.00 |
| sf_cold | 39.4 | 96.1 / 54.9 | 79.8 / 72.3 | 45.7 | 4.80 |
| fs_hot | 23.5 | 95.5 / 55.4 | 78.7 / 70.1 | 77.4 | 7.25 |

The comparator's trip points stay within 5 mV of the 75 mV threshold in both polarities at every crossing. The bias block's stimulus source and sink stay within 6% of 0.488 uA, and VCM sits at half the supply.

## After the common-mode control was mirrored

The plate amplifier's common-mode control was rebuilt (plate_amp.md, Design failures), and the stability bench was run again at the six crossings with the extracted cell (`signoff sim bench/crossed.toml stability -j 2`, commit 909a4ae, run /work/runs/n3_crossed_stab). The other benches of the table above do not contain the plate amplifier, except the noise estimate, which was not run again.

| Corner | Plate amplifier loop gain | Phase margin, plate amplifier / common mode (deg) | Summer / common mode (deg) | Integrator (deg) |
|---|---|---|---|---|
| ss_cold_fast_rc | 40.0 | 96.1 / 61.3 | 76.1 / 68.5 | 53.7 |
| ff_hot_low | 28.8 | 95.4 / 57.4 | 81.4 / 73.4 | 78.9 |
| ff_hot_low_fast_rc | 27.5 | 93.9 / 56.1 | 74.9 / 67.3 | 75.5 |
| ff_hot | 31.7 | 93.5 / 52.6 | 75.1 / 66.8 | 75.3 |
| sf_cold | 40.4 | 96.5 / 59.9 | 79.8 / 72.3 | 45.7 |
| fs_hot | 27.7 | 94.8 / 58.8 | 78.7 / 70.1 | 77.4 |

The loop gain at fast and hot with the low supply rose from 23.5 to 25.1 to 27.5 to 28.8, still below the 30 of the gain budget, and the common-mode margin at ff_hot rose from 46.5 to 52.6 degrees.

## A current-timed bias stretch, tried and reverted

The bias drive stretch was once timed by a copy of the reference current into a MIM capacitor instead of the RC (channel.md). The phase driver bench at the six crossings with that circuit (`signoff sim bench/crossed.toml phase_driver -j 3`, run /work/runs/b4_pd_crossed, commit 36587ed) gave one P2 pulse per spin period at every crossing, the shortest 1.21 us, and stretches of 29.5 ns at ss_cold_fast_rc, 31.8 ns at ff_hot_low, 25.1 ns at ff_hot_low_fast_rc, 31.0 ns at ff_hot, 34.5 ns at sf_cold and 26.0 ns at fs_hot. The circuit was reverted because of the ripple it left at ff_cold (channel.md), so the RC's figures of the table above stand for the shipped block.

## Integrator margin after the 17 pF hold capacitors

The stability bench at the six crossings was run again after the hold capacitors went from 12 to 17 pF and the nfets to 0.18 um (`signoff sim bench/crossed.toml stability -j 3`, run /work/runs/m4_crossed_stability, commit 36587ed, whose current-timed stretch was later reverted). The transfer loop, whose feedback is the hold pair, had 44.6 degrees at sf_cold, below the 45 that every loop keeps, and 52.5 degrees at ss_cold_fast_rc. Every other margin held, the plate amplifier's loop gain was 27.5 at ff_hot_low_fast_rc and 28.8 at ff_hot_low as before, the comparator made no wrong decision and the noise estimate stayed within 4.7 to 7.2 nV/rtHz (runs /work/runs/m4_crossed_BENCH). The integrator's output capacitors trade the two loops: 1.8 pF gave 45.6 degrees in transfer and 47.3 in autozero with no pair sampling at sf_cold, and 1.6 pF 46.8 and 45.0 (runs /work/runs/c_30.0 and c_28.3). They are now 1.7 pF: 46.2 degrees in transfer and 46.1 in autozero at sf_cold, 54.3 and 51.7 at ss_cold_fast_rc, and at least 65.9 degrees at the four locked corners (runs /work/runs/c3_CORNER, `signoff sim ... stability --corner CORNER --samples 0`, commit 49eaf38; the phase driver does not enter these loops).

## Open points

The plate amplifier's loop gain falls to 27.5 to 28.8 at fast and hot with the low supply, below the 30 that the gain budget assumes, which lowers the channel gain by about 0.5% there. It is not a failure of a row, and it is a budget of the plan, not a limit of the specification. Three attempts are on record. The first plate amplifier gave 23.5 to 25.1. The mirrored common-mode control gave 27.5 to 28.8 (table above). Scratch variants of the block at ff, 1.62 V, 80 C with high passives then lengthened in turn the common-mode mirror (32/2), the output sinks (22/4), the PMOS cascodes (54/3) and the trim sources (120/3); the DC open-loop gain at zero output rose from 1770 to 1774, 1780, 1815 and 1796, at most 2.5% (scratch runs var_a to var_e, plate_amp gain and open-loop decks). The loss at 80 C and 1.62 V comes from the input pair's weak-inversion gm and the folding node, and another 10% needs a gain-boosted cascode, which was not built. The whole channel, the self-test and the start-up bench were not run at these corners, because each run costs 12 to 17 CPU-minutes.

## After the common-mode capacitors, the delayed sense drives and the plate bias changes

The stability, hold_cm, spin_edge and phase_driver benches were run once at the six crossings on commit ab6f7a6 (`signoff sim bench/crossed.toml BENCH -j 2`, runs /work/runs/m_crossed_BENCH). The integrator amplifier of that commit, with its doubled input pair, longer folding devices and 2.9 pF output capacitors (hold_common_mode.md), failed at two crossings: its idle autozero loop kept only 40.9 degrees at sf_cold and 43.9 degrees at ss_cold_fast_rc, against at least 57.7 degrees at the locked corners.

The output capacitors were the remedy. With 3.5 pF the idle autozero loop kept 44.8 and 48.0 degrees at sf_cold and ss_cold_fast_rc (run /work/runs/m_c35), with the pfet cascodes at 24/2 instead of 36/3 43.9 and 47.8 degrees (m_l2a), and with both 47.4 and 51.4 degrees (m_l2b). With 4.5 pF it keeps 49.8 and 53.2 degrees, and the transfer loop 62.9 and 67.7 degrees (m_c45). The block now has 4.5 pF. At the locked corners this gives an integrator margin of 67.1 degrees at ss_cold to 75.1 degrees at ss_hot, and a common-mode return of 34.0 to 36.8 us (run /work/runs/m_c45_short). The price is a slower transfer: the closed-loop floor of the channel at tt rises from 7.4 to 12.0 uV, 48.6 dB below the loop-open level (run /work/runs/m_c45_ch_tt).

The other figures at the crossings are those of commit ab6f7a6, with 2.9 pF.

| Corner | Common-mode return (us) | OTA kick at the spin edge (mV) | Sense wait after the bias drive (ns) | P2 per spin period, shortest (us) | Bias stretch (ns) |
|---|---|---|---|---|---|
| ss_cold_fast_rc | 37.4 | 0.22 | 17.0 | 1, 1.188 | 34.6 |
| ff_hot_low | 34.6 | 2.87 | 22.9 | 1, 1.159 | 58.6 |
| ff_hot_low_fast_rc | 34.1 | 0.07 | 13.5 | 1, 1.191 | 36.0 |
| ff_hot | 34.1 | 0.14 | 14.2 | 1, 1.195 | 31.3 |
| sf_cold | 42.3 | 0.37 | 22.8 | 1, 1.175 | 41.5 |
| fs_hot | 34.4 | 0.89 | 16.0 | 1, 1.175 | 48.8 |

The plate amplifier's loop gain at the fast and hot crossings with the low supply stays at 27.5 and 28.8, as before, and its margins at 93.5 to 96.5 degrees (differential) and 52.6 to 61.3 degrees (common mode). The summer keeps at least 66.8 degrees. The common-mode return is slowest at sf_cold, 42.3 us with 2.9 pF, below the 50 us row of the locked corners; it was not rerun with 4.5 pF there. The stimulus, noise, comparator and bias benches were not rerun at the crossings in this round.
