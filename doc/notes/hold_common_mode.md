# Hold pair common mode

The loop acts only on the difference of each amplifier's two hold capacitors. Their common mode, the mean of (H1T - H1B) and (H2T - H2B), must be held by a path of its own, because the correction transconductor reads each plate and turns any common ramp into a ramping correction wherever its devices are mismatched.

## Restoring path

In a transfer the integrator inputs carry the served pair's bottom plates and the tops of sampling capacitors whose bus floats, so the inputs' common charge is conserved, and the output common-mode control cannot move the pair's common mode. Each integrator input therefore has a capacitor Ccm, first 17 pF as large as a hold capacitor and now 14 pF (Integrator speed and gain with Ccm, below), that joins the input in every transfer and is refreshed between transfers from the output that the autozero ties to that input. A serve then leaves Ch/(Ch + Ccm) of the pair's common mode, half in the ideal case, and the common mode settles at the output common-mode level, whatever charge the switches add.

| Device | Size | Role |
|---|---|---|
| xccm_p, xccm_n | 14 pF MIM to VSS | common-mode charge of in_p and in_n |
| xcm_p_in, xcm_n_in | lvt pfet 8/0.35 on transfer_gate | join Ccm to the input while either pair transfers |
| xcm_p_mid, xcm_p_out (and _n) | lvt pfet 1/0.35 pairs on zero_late and P2 | refresh Ccm from out_n (out_p) between transfers |
| xgt, xgl | two inverters after zero_gate | transfer_gate and zero_late |

The refresh pair opens on P2 before any hold gate falls, and closes on zero_late one inverter after the input switch has opened, so Ccm never joins an input to an output. The refresh takes about 1 us at ss_cold against the 8.7 us between transfers.

The common-mode charge that Ccm delivers flows through both hold switches of each capacitor and must be matched at the outputs by the integrator's common-mode control, now loaded by Ch in series with Ccm. Two further changes keep that charge settled within the 1.2 us transfer. The CMFB-trimmed share of each folding source is 7.5 uA, three times its diode (xm4c, xm5c at 12/1), with the fixed share reduced to 2.5 uA (xm4, xm5 at 12/2), so the folding current is unchanged and the common-mode loop gain is three times higher. The hold switches are 2 um wide (30 kOhm at ss_cold).

## Bench

bench/hold_cm.sp runs the ripple loop with the bias block, the phase driver and the bench phases for 150 us. The amplifier outputs rest at VCM behind 20 kOhm and 2 pF, and every hold plate carries 20 fF of wiring and one correction-transconductor nfet (20/0.5 lvt, degenerated, 36 uA tail per amplifier). Both capacitors of each pair start 100 mV above their bottom plates, with no difference. bench/post/hold_cm.py reads the common mode just before each serve, fits the change per serve as a straight line in the level (the slope gives the fraction r left per serve, the intercept the charge each serve adds at zero common mode) and prints the time constant 20 us / ln(1/r). The fit starts at the second serve of each amplifier, because the first follows the operating point rather than a settled clock.

| Figure | Meaning |
|---|---|
| hold_cm_tau_us | time constant of the common-mode return, the worse amplifier |
| hold_cm_pump_a_uv, hold_cm_pump_b_uv | common-mode change per serve at zero common mode |
| hold_cm_settled_a_mv, hold_cm_settled_b_mv | level at which the common mode settles |
| hold_diff_change_uv | largest change of the correction from before the first serve, the worse amplifier |

A run costs about 45 CPU-seconds at every corner. Without mismatch the correction moves by less than 1 uV, so hold_diff_change_uv needs as_printed if a row ever sets a maximum on it.

## Results

All runs are schematic, without mismatch. The runs after the change used the working tree of the time, which held other uncommitted edits to ip/bias.sp and ip/phase_driver.sp (a unit-wise bias diode and the delayed sense drives). Neither touches P2, the hold gates or the loop's bias current. The runs before the change at corners other than tt are copies of the after runs' decks with today's ripple_loop in place of the new one.

| Corner | Before: tau (us) | After: tau (us) | After: correction change (uV) | Pump before / after, A (uV per serve) | Settled after (mV) |
|---|---|---|---|---|---|
| tt | 2413 | 31.5 | 0.093 | 109 / 163 | 0.35 |
| ss_hot | 2777 | 33.8 | 0.019 | 68 / 150 | 0.34 |
| ss_cold | 2659 | 34.1 | 0.21 | 147 / 53 | 0.12 |
| ff_cold | 2146 | 29.8 | 0.097 | 119 / 169 | 0.35 |
| ff, 1.98 V, 80 C | 2156 | 30.5 | 0.0015 | 163 / 283 | 0.59 |

Runs: /work/runs/h1_before_tt (signoff), /work/runs/h1_before_CORNER (copies, ngspice), /work/runs/h1_after_CORNER and /work/runs/h1_after_ff80 (`signoff sim signoff/norspin.toml hold_cm --corner C --samples 0`, with `--at temp=80` for the last). The wider hold switches add charge at every serve, so the pump rises, but the common mode now settles within 0.6 mV of zero and returns with 30 to 34 us.

The stability bench after the change (`signoff sim signoff/norspin.toml stability --corner C --samples 0`, runs /work/runs/h1_stab_CORNER) gives pm_integrator_deg of 88.1 at tt, 88.6 at ss_hot, 80.0 at ss_cold and 87.6 at ff_cold, the worst being the idle autozero loop at ss_cold. At tt the transfer loop's unity crossing falls from 1.67 MHz to 0.53 MHz, because Ccm lowers the differential feedback factor, and its common-mode crossing stays at 0.68 MHz against 1.11 MHz before (scratch deck /work/runs/h1_stab_orig with today's block).

## Attempts

| Attempt | Change | Run | tau (us) |
|---|---|---|---|
| 0 | today's circuit | h1_before_tt, tt | 2413 |
| 1 | Ccm 17 pF, input switch 2/0.35 | h1_ccm17_tt, tt | 46.4 |
| 2 | as 1, CMFB-trimmed share three times its diode | h1_cmx3_tt, tt | 36.5 |
| 3 | as 2, input switch 8/0.35 | h1_w8_ss_cold, h1_w8_ss_hot | 41.1, 39.1 |
| 4 | as 3, Ccm 25.5 pF | h1_var_ccm25, ss_cold (scratch copy) | 35.9 |
| 5 | as 3, hold switches 2/0.35 | h1_var_hold2, ss_cold (scratch copy) | 34.0 |
| 6 | as 5, in the block | h1_after_CORNER | 29.8 to 34.1 |

Attempt 1 left 0.65 of the common mode per serve instead of 0.5. Its common-mode loop in transfer crossed unity at 0.23 MHz with Ch and Ccm in series on each output, and the output common mode was still 20 mV from its level when the transfer ended (probe deck /work/runs/h1_probe). Attempt 2 raised that crossing to 1.1 MHz. What remained was the series resistance of the two hold switches: at ss_cold the bottom plates ended 10 mV from the inputs (/work/runs/h1_probe_sc). Attempt 4 gave less than attempt 5 for 17 pF more of MIM on each input, so the hold switches were widened instead.

## Channel at tt

The channel bench was run at tt on an export of the last commit with only the new ripple_loop in place, because the working tree then held an unfinished spin_matrix edit that the simulator could not read (`signoff sim signoff/norspin.toml channel --corner tt --samples 0`, run /work/runs/h1_channel_tt2, 7.8 CPU-minutes).

| Figure | Value |
|---|---|
| gain | 599.82 |
| gain_mismatch_pct | 0.249 |
| offset_uv | 0.023 |
| ripple_a_db / ripple_b_db | 43.9 / 43.8 |
| ripple_a_closed_uv / ripple_b_closed_uv | 20.5 / 20.8 |
| hold_a_cm_step_uv / hold_b_cm_step_uv | 0.052 / 0.051 |

The loop removes about 77% of the ripple in each of the first serves (3.22 mV, 0.73 mV, 0.16 mV, 48 uV), but the ripple then stops at 15 to 21 uV in every 10 us window from 130 us on, against 1.7 to 4.4 uV recorded for the circuit before this change. The common mode of both pairs moves by 0.05 uV per serve in 250-300 us.

## Open points

The closed-loop floor of about 20 uV at tt is a regression of this change and is not yet explained. Which of the three changes sets it (Ccm with its refresh kick in the sampling half of the clock that follows every transfer, the CMFB split, or the wider hold switches) was not found, and one channel run at tt with each change alone would tell. The mismatch samples, the 1 ms records, the channel at the other corners and the held drift with the wider hold switches were not run.

## Integrator speed and gain with Ccm

The floor of about 20 uV at tt is set by Ccm, and it falls with a faster integrator amplifier rather than with DC gain alone. The amplifier's input pair now runs at 10 uA a side, its output resistance is raised with longer folding devices and regulated nfet cascodes, and Ccm is 14 pF. The channel at tt then gives a closed-loop floor of 7.0 uV, against 20.5 uV before and 3.6 uV before Ccm, so the target of about 5 uV is not yet met.

### Finite-gain leak

The leak that Ccm brings was first thought to be Ccm times Vout/A, the input difference that the finite DC gain A leaves in a transfer. That term is present but small. The open-loop amplifier deck gave 69.2 to 71.5 dB at the five corners for the circuit of the last commit, and longer devices that raised it by 4.7 dB at tt left the channel floor at 20.1 and 20.0 uV.

A scratch copy of the hold_cm bench starts each hold pair with a 30 mV difference and no common mode, with the amplifier outputs at rest, and reads the change of each correction per serve. Both corrections of the same sign give the sum of the leak and of the coupling from the other amplifier's serve, and opposite signs their difference. The decks are in /work/runs/h4_leak (L0_tt, L2_tt, L1_tt, L3_tt, L5_tt and L7_tt in the order of the table, S0_tt and S1_tt for the same sign).

| Circuit | Leak, opposite signs (uV per serve) | Leak, same sign (uV per serve) |
|---|---|---|
| last commit, Ccm 17 pF | 82.8 | 91.9 |
| last commit, Ccm removed | 3.8 | - |
| gain +12.7 dB, Ccm 17 pF | 72.4 | - |
| as above, Ccm 14 pF | 42.4 | - |
| as above, input pair at 10 uA a side | 4.5 | - |
| the block now | 2.5 | 5.3 |

Most of the leak was incomplete settling. Ccm lowers the transfer loop's feedback factor, so its crossing fell to about 0.5 MHz and 1.2 us left a few percent of the initial input step, which Ccm then took from the served pair. Doubling the input pair's transconductance moved the crossing to 1.08 MHz at tt and 1.12 MHz at ss_cold.

### Amplifier changes

| Device | Before | Now | Reason |
|---|---|---|---|
| xm1, xm2 | 12/2, 5 uA | 24/2, 10 uA | transfer settling |
| xm3 | 16/2, 10 uA | 32/2, 20 uA | tail for the pair |
| xm4, xm5 | 12/2, 2.5 uA | 72/4, 7.5 uA | fixed folding share, lower output conductance |
| xm4c, xm5c, xmc7 | 12/1, 4/1 | 72/3, 24/3 | same 3:1 trimmed share, lower output conductance |
| xm6, xm7 | 24/2 | 36/3 | cascode gain |
| xm8, xm9 | 8/1 on IB | 16/2, regulated | lower-side output resistance |
| xma, xmr (new) | - | 4/1 lvt nfet, 5/2 lvt pfet, 1.2 uA | regulation amplifier of each nfet cascode |
| xm10, xm11 | 13/4 | 26/8 | sink output conductance |
| xcc_p, xcc_n | 1.7 pF | 2.9 pF | idle autozero phase margin |
| xccm_p, xccm_n | 17 pF | 14 pF | smaller leak, tau below 37 us |

The pfet cascodes are not regulated. An lvt pfet needs 0.64 V of gate drive at 0.5 uA at ss_cold, so its amplifier would put the folding nodes within 0.06 V of the outputs. At ss_cold and ss_hot every device in the amplifier keeps at least 0.22 V above its saturation voltage. The loop draws about 12 uA more (idd_ma 2.192 against 2.180 at tt).

| Corner | DC gain before / now (dB) | pm_integrator_deg | Transfer crossing (MHz) | hold_cm_tau_us |
|---|---|---|---|---|
| tt | 71.5 / 82.6 | 64.1 | 1.08 | 34.8 |
| ss_hot | 69.2 / 78.0 | 65.8 | 0.86 | 36.4 |
| ss_cold | 70.4 / 79.9 | 57.7 | 1.12 | 36.6 |
| ff_cold | 71.4 / 82.9 | 62.4 | 1.46 | 33.9 |
| ff, 1.98 V, 80 C | 70.7 / 82.2 | - | - | 34.1 |

The gain rises by 8.8 to 11.6 dB. The worst margin is always the idle autozero loop. The DC gain comes from the open-loop deck /work/runs/h4_ota/ota.sp (outputs fed back to the inputs through 10 TOhm as in the autozero, 1 kF to the drive). The margins come from `signoff sim signoff/norspin.toml stability --corner C --samples 0` (runs /work/runs/h4_stab_final_tt, h4_stab_ss_cold, h4_stab_v9a_ss_hot, h4_stab_v9a_ff_cold), and tau from the hold_cm bench (runs /work/runs/h4_hcm_CORNER, h4_hcm_ff80, and h4_hcm_final_ss_cold). Runs named v9a hold the present circuit before the junction areas of xm8 to xm11 were corrected, which moved the margin at ss_cold by 0.02 degrees.

### Channel at tt

The channel was run on exports of the last commit with the block copied in (`signoff sim signoff/norspin.toml channel --corner tt --samples 0`).

| Figure | Last commit (h1_channel_tt2) | Now (h4_channel_2) |
|---|---|---|
| gain | 599.82 | 600.06 |
| gain_mismatch_pct | 0.249 | 0.211 |
| offset_uv | 0.023 | 0.0009 |
| ripple_a_closed_uv / ripple_b_closed_uv | 20.5 / 20.8 | 6.98 / 6.99 |
| ripple_a_db / ripple_b_db | 43.9 / 43.8 | 53.3 / 53.3 |
| hold_a_cm_step_uv / hold_b_cm_step_uv | 0.052 / 0.051 | 1.89 / 1.04 |

The first three serves of each amplifier after HOLD is released remove 78% to 82% of its ripple. The common mode of the pairs settles at 0.66 mV instead of 0.49 mV and is still converging at 250-300 us, which is where the larger common-mode step comes from.

### Attempts

| Attempt | Change from the block now | Run | ripple_a / ripple_b closed (uV) |
|---|---|---|---|
| 1 | last commit with longer devices only, +4.7 dB, Ccm 17 pF | h4_channel_1 | 20.07 / 19.96 |
| 2 | the block now | h4_channel_2 | 6.98 / 6.99 |
| 3 | Ccm removed | h4_channel_3 | 3.06 / 3.03 (hold_cm_step 476 uV) |
| 4 | xcc 1.7 pF | h4_channel_4 | 5.94 / 5.93 |
| 5 | pair at 15 uA a side (36/2), xcc 4.35 pF | h4_channel_5 | 6.51 / 6.51 |
| 6 | refresh switches 4/0.35 | h4_channel_6 | 7.22 / 7.23 |
| 7 | Ccm 12.5 pF | h4_channel_7 | 6.68 / 6.69 (hold_a_cm_step 2.87 uV) |

Attempt 4 leaves 46.5 degrees on the idle autozero loop at ss_cold (run /work/runs/h4_stab_final_cc17_ss_cold), too little margin, and was not kept. On the way to the present sizes, a 24/4 pair with 48/4 cascodes gave 43.0 degrees at ss_cold with 1.7 pF (h4_stab6b_ss_cold) and 51.9 degrees with 2.9 pF (h4_stab7_ss_cold), and the 24/2 pair and 36/3 cascodes brought it to 57.7. Attempt 5 gave 51.0 degrees at ss_cold (h4_stab_v10a_ss_cold) for 0.5 uV, and was not kept. An earlier step with Ccm still 17 pF and the gain alone raised gave a tau of 30.3 us at tt (h4_hcm_v4_tt), and 14 pF with that amplifier 36.4 us at ss_cold (h4_hcm_v5_ss_cold).

### Open points

About 4 uV of the floor still comes with Ccm. It falls only weakly with Ccm, with the transfer crossing and with the compensation capacitor, and not with a faster refresh, and the leak bench at rest (2.5 to 5.3 uV per serve for 30 mV) does not explain it, so the remaining term needs the channel's own signals. The mismatch samples, the channel at the other corners, the ripple rows, the 1 ms records and the noise bench were not run with this amplifier. The plan's 0.12 mA for the loop should be checked against the added 12 uA.

## The channel with every change of this round

The runs below hold the circuits of commit fdbb9b6: this ripple loop, the delayed sense drives (spin_edge.md) and the ten-unit plate bias with transmission-gate bias-in switches (plate_bias.md). They were made from an export of that state with `signoff sim signoff/norspin.toml BENCH --corner C`, with the plate amplifiers extracted.

The hold_cm bench at the four corners (run /work/runs/m_fin_short) gives a time constant of 34.8 us at tt, 36.4 us at ss_hot, 36.6 us at ss_cold and 33.9 us at ff_cold, and the correction moves by at most 0.65 uV while the common mode returns from 100 mV.

The channel at tt over the eight mismatch samples (`--samples 8`, run /work/runs/m_fin_tt8):

| Run | ripple_a_db / ripple_b_db | Closed-loop ripple A / B (uV) | gain_mismatch_pct | offset_uv | plate_ma |
|---|---|---|---|---|---|
| nominal | 52.8 / 52.7 | 7.4 / 7.4 | 0.198 | 0.03 | 0.4988 |
| sample 1 | 44.3 / 53.3 | 125.8 / 171.5 | 0.273 | 4.12 | |
| sample 2 | 53.4 / 53.5 | 181.1 / 96.8 | 0.248 | 3.09 | |
| sample 3 | 50.2 / 42.8 | 122.7 / 73.9 | 0.226 | 15.28 | |
| sample 4 | 53.3 / 53.4 | 101.0 / 40.0 | 0.541 | 2.42 | |
| sample 5 | 53.2 / 44.8 | 420.8 / 60.7 | 0.355 | 9.47 | |
| sample 6 | 51.7 / 53.5 | 389.3 / 224.8 | 0.163 | 1.24 | |
| sample 7 | 54.0 / 53.8 | 301.5 / 268.4 | 0.000 | 11.21 | |
| sample 8 | 51.3 / 54.3 | 58.5 / 71.0 | 0.051 | 2.30 | |

The plate current of the samples stays within 0.4926 to 0.5047 mA, and the common mode of either hold pair moves by 1.88 uV (A) and 1.02 uV (B) per serve in the nominal run. Every ripple sample is at least 42.8 dB below its loop-open level, where the run of the earlier block (Ccm of 17 pF and the old amplifier, run /work/runs/m_var_v1_tt8) read 28.9 dB at amplifier B of sample 8 and the block before the common-mode capacitors read 25.2 dB there.

The mismatch draws follow the device list, so the samples of this run are not the same draws as those of the earlier runs. Two figures moved closer to their limits than in the clean-clone run of commit de02efd: the largest gain mismatch is 0.54% (sample 4) against 0.43%, and the largest residual offset is 15.3 uV (sample 3) against 5.9 uV. Both still meet their rows (0.6% and 40 uV). Which change moved them was not run down.

## Output capacitors for the crossed corners

At the crossed corners sf_cold and ss_cold_fast_rc the amplifier above kept only 40.9 and 43.9 degrees on its idle autozero loop, so its output capacitors are now 4.5 pF instead of 2.9 pF (crossed_corners.md). The channel at tt nominal then gives a closed-loop floor of 12.0 / 12.0 uV instead of 7.4 uV, ripple 48.6 dB, gain 600.21, gain mismatch 0.20% and common-mode steps of 1.95 and 1.09 uV per serve (run /work/runs/m_c45_ch_tt), and the hold_cm bench gives 35.0, 36.7, 36.8 and 34.0 us at tt, ss_hot, ss_cold and ff_cold (run /work/runs/m_c45_short). The eight-sample run and the 1 ms records above were made with 2.9 pF.

## Channel at ff, 1.98 V, 80 C with two samples

`make ff-hot` (`signoff sim signoff/norspin.toml channel --corner ff_cold --at temp=80 --samples 2`) on the circuits of commit fdbb9b6, with 2.9 pF output capacitors (run /work/runs/m_fin_ffhot):

| Run | gain | gain_mismatch_pct | offset_uv | ripple_a_db / ripple_b_db | Closed-loop ripple A / B (uV) | Common-mode step A / B (uV per serve) |
|---|---|---|---|---|---|---|
| nominal | 593.6 | 0.12 | 0.05 | 52.2 / 52.4 | 10.9 / 10.6 | 3.77 / 2.10 |
| sample 1 | 593.2 | 0.16 | 3.99 | 42.7 / 53.9 | 125.1 / 156.3 | 3.88 / 2.06 |
| sample 2 | 594.7 | 0.18 | 3.27 | 53.2 / 54.8 | 175.5 / 81.0 | 3.92 / 2.06 |

In the review of the previous landing, sample 2 of this corner read 19.6 dB at amplifier B and 32.5 dB at A, with 1.1 to 1.3 mV left. The same run with the Ccm of 17 pF and the old amplifier (run /work/runs/m_pre_ffhot) gave 43.5 to 48.3 dB and common-mode steps of 0.9 to 1.9 uV per serve.
