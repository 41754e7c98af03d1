# Spin edge

## Sense drive timing

At a spin edge the outgoing sense pair opens first, with its spin phase. The incoming bias pair closes 20 ns later with the next spin phase, while the outgoing bias pair stays on for the bias stretch (28 to 55 ns). The incoming sense pair closes last. Its drive SKk is the NOR of the phase complement and a delayed copy of the outgoing bias drive BK(k-1), taken through 100 kOhm (res_high_po, 0.35/108) into 0.2 pF (MIM, 10 um square). The copy lags BK(k-1) by 14 to 28 ns at the sense drive's threshold, so a sense pair closes only after the outgoing bias-out switch (48/0.18) has turned off and its terminal, and the terminal that the outgoing bias-in switch held, have returned to their bridge levels.

The first version of this NOR took BK(k-1) itself. BK(k-1) crosses the NOR threshold while its gate is still near 0.8 V and the bias-out switch is still strongly on, so the incoming sense switch met a terminal near VSS (or near the plate top). At ff, 1.98 V, 80 C a sense node fell by up to 305 mV and the OTA inputs saw 190 mV differential.

The terminals need about 7 ns after BK(k-1) crosses mid-rail. This is the wait at which the kick at the OTA inputs falls to 1 mV at ff, 1.98 V, 80 C, the corner with the fastest RC and the slowest plate (1.37 kOhm arms at 80 C). The wait is 14.2 ns there, so the margin is 7 ns, and it grows at every other corner.

| Corner | Bias drive falls after the edge (ns) | Sense wait after the bias drive (ns) | Sense drive rises after the edge (ns) |
|---|---|---|---|
| tt | 39.0 to 39.2 | 18.4 | 57.7 |
| ss_hot | 53.0 to 54.1 | 23.1 | 77.2 |
| ss_cold | 52.6 to 53.2 | 27.9 | 81.1 |
| ff_cold | 27.8 to 27.9 | 14.5 | 42.4 |
| ff, 1.98 V, 80 C | 30.7 to 30.8 | 14.2 | 45.1 |

All edges are taken at mid-rail and measured from the fall of the outgoing sense drive (runs /work/runs/h2_se_after_CORNER). The latest close, 81 ns at ss_cold, leaves 69 ns before the chopper phase starts, seven of the plate amplifier's deadband time constants (9.8 ns at ss_cold, plate_amp.md). The bias drives and their stretch are unchanged.

## Bench

bench/spin_edge.sp runs the whole channel at zero field with the loop closed and no self-test, from EN to 30.3 us, and writes every time point from 15 us. INIT is released at 18.75 or 21.25 us, depending on when READY rises. bench/post/spin_edge.py takes every spin edge from 1.25 us after INIT is released, four or five edges, and prints these figures.

| Figure | Meaning |
|---|---|
| sense_dip_mv | largest excursion of SENP or SENN of either plate from its mean over 25 to 5 ns before the edge, up to 160 ns after it |
| ota_kick_mv | the same for XP - XN of either plate amplifier |
| sense_wait_ns | shortest time from the outgoing bias drive's fall to the incoming sense drive's rise |
| sense_close_ns | latest rise of the incoming sense drive after the edge |

A run costs 53 to 76 CPU-s at the four corners on a machine shared with other runs. The planned limit is an ota_kick_mv below 20 mV at every corner.

## Results

Before is the phase driver of commit 3e9ce3d, after is the delayed copy. The scratch columns are plain ngspice decks in /work/runs/h2_x/orig_CORNER and final_CORNER, built from the signoff deck of run h2_se0_ff80 with every other cell as committed at 3e9ce3d and with the .spiceinit that signoff writes. The sign-off column is `signoff sim signoff/norspin.toml spin_edge --corner C --samples 0` on the working tree, whose spin matrix (transmission-gate bias-in switches) and bias block were being changed at the same time (runs /work/runs/h2_se0_tt and h2_se0_ff80 before, /work/runs/h2_se_after_CORNER after).

| Corner | Before, scratch: dip / kick (mV) | After, scratch: dip / kick (mV) | After, sign-off: dip / kick (mV) |
|---|---|---|---|
| tt | 126.0 / 53.5 | 27.9 / 1.26 | 27.7 / 0.15 |
| ss_hot | 120.5 / 40.9 | 27.0 / 0.30 | 27.0 / 1.33 |
| ss_cold | 22.8 / 7.25 | 22.8 / 2.50 | 22.6 / 1.96 |
| ff_cold | 102.1 / 59.8 | 35.9 / 0.13 | 35.3 / 0.09 |
| ff, 1.98 V, 80 C | 304.7 / 189.6 | 33.2 / 0.15 | 32.9 / 0.13 |

The sign-off run before the change read 126.0 / 53.5 mV at tt and 304.7 / 189.6 mV at ff, 1.98 V, 80 C, the same as the scratch decks.

The sense dip left after the change is a common-mode step of 23 to 36 mV that appears 1 ns after the edge on all four sense nodes alike. It is the charge of the outgoing sense switches on the floating sense nodes, it was there before the change as well, and it goes when the incoming pair closes. The OTA inputs see it only as common mode. The kick of 1 to 2.5 mV that is left at the slow corners comes when the incoming pair closes and did not shrink in proportion to a longer wait (2.72, 2.50 and 1.42 mV at ss_cold with waits of 23.6, 27.8 and 37.5 ns).

## Attempts

Every attempt was run at ff, 1.98 V, 80 C. The runs 0.35/32 and 0.35/65 were signoff runs, and the others are scratch decks in /work/runs/h2_x.

| Delay resistor (res_high_po 0.35 wide), capacitor 10 um square | Sense wait (ns) | Kick (mV) | Run |
|---|---|---|---|
| 0.35/24 | 3.7 | 19.1 | r24c10_ff80 |
| 0.35/32 | 4.9 | 8.3 | /work/runs/h2_se1_r32c10_ff80 |
| 0.35/48 | 6.8 | 1.01 | r48c10_ff80 |
| 0.35/65 | 8.9 | 0.21 | /work/runs/h2_se1_r65c10_ff80 |
| 0.35/90 | 12.0 | 0.14 | r90c10_ff80 |
| 0.35/108, adopted | 14.2 | 0.15 | final_ff80 |

These two signoff runs already had the bias block that was being changed at the time, and the next two signoff runs failed because the spin matrix was half edited (h2_se1_r48c10_ff80, h2_se1_r90c10_ff80). The scratch decks were built for that reason. A first set of scratch decks at the other corners ran at 1.98 V, because signoff appends a second .param vdd at the end of its deck. They were deleted and rerun with the corner's supply.

0.35/90 was run at every corner (r90c10_CORNER): the kick was 1.32, 1.38, 2.72 and 0.12 mV at tt, ss_hot, ss_cold and ff_cold, with waits of 15.6 to 23.6 ns. 0.35/108 was adopted for a margin of 7 ns at ff, 1.98 V, 80 C, and it uses the resistor of the bias stretch.

## Dependence on the simulator

The old circuit's kick depends on how ngspice steps the edge, and the new one's does not. The same deck of the old circuit at ff, 1.98 V, 80 C gives 189.6 mV with the .spiceinit that signoff writes (ngbehavior=hsa among its settings), 82.4 mV without it (/work/runs/h2_x/same_b), and 189.4 mV with a 10 ns step limit in place of 100 ns (orig_ff80_step10). The new circuit gives 0.15, 0.17 and 0.15 mV in the same three cases (final_ff80, final_ff80_noinit and final_ff80_step10).

## Phase driver and channel

The phase driver bench (`signoff sim signoff/norspin.toml phase_driver --corner C --samples 0`, runs /work/runs/h2_pd_CORNER) gives one P2 pulse in every spin period at every corner.

| Corner | Shortest P2 (us) | Bias stretch (ns) |
|---|---|---|
| tt | 1.182 | 40.1 |
| ss_hot | 1.161 | 55.5 |
| ss_cold | 1.156 | 55.3 |
| ff_cold | 1.198 | 28.3 |

P2 starts with SK1, so it is shorter by the added delay (1.20 us at tt before, ripple_loop.md). The stretch is within 0.2 ns of its earlier 40.0, 55.3, 55.3 and 28.2 ns and is still outside the planned 30 to 40 ns at ss_hot, ss_cold and ff_cold, and 0.1 ns over it at tt.

The channel bench at ff_cold on the working tree (`signoff sim signoff/norspin.toml channel --corner ff_cold --samples 0 --out /work/runs/h2_channel_ff_cold`, 673 CPU-s) reads these figures. The same deck with every other cell as committed at 3e9ce3d was run as a scratch deck with both phase drivers, at the default tolerances (/work/runs/h2_x/channel_orig_ff_cold and channel_final_ff_cold) and with reltol=1e-5 (channel_orig_ff_cold_rt and channel_final_ff_cold_rt, 1500 and 1620 CPU-s).

| Figure | Working tree, new drives | 3e9ce3d, old drives | 3e9ce3d, new drives | 3e9ce3d, old drives, reltol=1e-5 | 3e9ce3d, new drives, reltol=1e-5 |
|---|---|---|---|---|---|
| gain | 601.18 | 600.60 | 595.89 | 601.14 | 601.35 |
| gain_mismatch_pct | 0.136 | 0.024 | 0.021 | 0.042 | 0.042 |
| offset_uv | 0.039 | 0.002 | 0.039 | 0.023 | 0.024 |
| ripple_a_db / ripple_b_db | 46.90 / 46.92 | 54.29 / 47.73 | 35.65 / 35.49 | 58.50 / 58.40 | 58.12 / 57.98 |
| closed-loop ripple A / B, worst 10 us window (uV) | 18.9 / 18.9 | 8.1 / 17.2 | 71.0 / 72.3 | 5.0 / 5.1 | 5.2 / 5.3 |
| loop-open ripple A / B (mV) | 4.18 / 4.18 | 4.19 / 4.19 | 4.30 / 4.30 | 4.21 / 4.21 | 4.21 / 4.21 |

At the default tolerances the gain of 595.9 and the ripple of 71 uV came with the new drives on the committed cells, and at reltol=1e-5 both drives give the same gain and ripple. A short copy of the spin edge deck at ff_cold, with plate A stepped to 1.5 mV at 24 us (/work/runs/h2_x/g_*), shows how. At the default tolerances the plate amplifier's output settles at one of two levels in the same clock, 85.19 mV or 84.70 mV, and the level does not follow the sense timing. The old drives and a 0.35/150 delay resistor give 85.19 mV, while 0.35/24 and 0.35/108 give 84.70 mV. With reltol=1e-5 the old and the new drives both give 85.208 mV (g_orig_ff_cold_rt, g_final_ff_cold_rt). The spread at the default tolerances is the simulator's charge error on the floating OTA inputs (plate_amp.md), not the sense timing.

## Open points

The 1 ms record at ff, 1.98 V, 80 C (drift_1ms) was not rerun, so whether the growth there came from these edges is still to be shown. The channel was run only at ff_cold, and no mismatch sample was run. The spin_edge bench has no row in the limits yet.

## With every change of this round

With the ripple loop and plate bias changes of commit fdbb9b6 also in, the spin edge bench at the four corners (run /work/runs/m_fin_short) gives sense_dip_mv / ota_kick_mv of 27.9 / 0.74 at tt, 27.0 / 0.23 at ss_hot, 22.8 / 1.70 at ss_cold and 35.4 / 0.13 at ff_cold, with sense waits of 14.4 to 27.7 ns.
