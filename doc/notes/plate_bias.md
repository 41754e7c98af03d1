# Plate bias notes

The plate current is a 1:5 copy of a PMOS reference diode of ten 8.6/1 um units, each fed 10 uA by its own 20/8 um NMOS copy of the reference diode. Each plate source is 50 unit fingers with a unit-finger cascode, so every device of the rail runs at the unit's 10 uA per 8.6 um. The block bias outputs (one unit each, 10 uA) and the stimulus sources (2/5.12 um, 1/1024 of the plate current) hang on the same vbp and vbpc rails and keep their ratios. The ten units add 90 uA to the supply.

In each spinning matrix the plate current enters through a transmission gate per terminal. The 48/0.18 um NMOS half is driven by BKk from the phase driver and carries the current at the cold corners, where the plate top is below 0.3 V. The 60/0.15 um PMOS half carries it where the plate top is high (80 C, high-resistance plates). Its gate is BKk inverted inside the matrix by an inverter with a strong pull-up (4/0.15 um) and a weak pull-down (1.2/0.18 um). The inverter trips high, so the PMOS opens early in the falling edge of BKk, before the NMOS half. Its well is tied to IPLATE, the highest node of the matrix, so the PMOS has no body effect.

| Device | Size (um) | Reason |
|---|---|---|
| xdiode1 to xdiode10 | 8.6/1 each | reference diode, ten units so that its mismatch averages |
| xdiodec1 to xdiodec10 | 8.6/0.5 each | unit cascodes, same density as the outputs |
| xsinkp1 to xsinkp10 | 20/8 each | one NMOS copy per diode unit |
| xbiasinn1 to 4 | 48/0.18 | gate NMOS half, cold corners |
| xbiasinp1 to 4 | 60/0.15 | gate PMOS half, 0.12 V drop at ss_hot with 1.3 kOhm arms |
| xbkinvp1 to 4, xbkinvn1 to 4 | 4/0.15, 1.2/0.18 | PMOS gate drive, trips high |

## Testbench

bench/blocks/plate_bias_tb.sp runs the bias block, the phase driver and both matrices with both plate models for 22 us, with the sense nodes loaded by 5.1 pF each. It prints the plate current averaged over one spin period (the plate farther from 0.5 mA as plate_ma), the block bias and stimulus currents against the plate current, the bias block's supply current, the least voltage across each plate source device, and the drop across the active bias-in gate. At the spin edge from s1 to s2 it prints the time after the edge at which the channel current of the outgoing gate falls below 25 uA (open_ns), and at which the incoming gate passes 25 uA (close_ns). The terminal currents also carry gate charge, which moves a 5% crossing by about 1 ns, so the channel currents of the switch devices are probed by name. This works on the schematic matrix only.

The deck is run through `signoff sim` with a scratch configuration that lists the bench and a plate_ma row with eight samples at tt, which gives fixed seeds 1 to 8. The configuration is not part of the project. The plate model takes its arm resistance at 27 C as the parameter plate_arm (default 1000 Ohm, arm 1-2 is 4 Ohm higher), which `--at plate_arm=1300` sets in the channel bench as well.

## Results

Block bench at nominal, runs /work/runs/h3_final_CORNER and h3_final_ss_hot_1300:

| Corner | Plate (mA) | Block output (uA) | Stimulus source, sink (x 1/1024) | Bias supply (mA) | Across mirror, cascode (V) | Gate drop (V) |
|---|---|---|---|---|---|---|
| tt | 0.4988 | 9.97 | 1.032, 1.002 | 1.219 | 0.233, 1.029 | 0.017 |
| ss_hot | 0.4982 | 9.94 | 1.026, 0.989 | 1.207 | 0.249, 0.544 | 0.111 |
| ss_cold | 0.4936 | 9.83 | 1.073, 0.976 | 1.198 | 0.199, 1.127 | 0.012 |
| ff_cold | 0.4989 | 10.00 | 1.057, 1.016 | 1.234 | 0.205, 1.489 | 0.007 |
| ss_hot, 1.3 kOhm arms | 0.4979 | 9.94 | 1.027, 0.990 | 1.206 | 0.241, 0.332 | 0.119 |

With the previous bias block and matrix the same bench gave 0.4992 mA at tt, 1.129 mA of bias supply and the same block and stimulus ratios (1.032 and 1.001 at tt). With 1.3 kOhm arms at ss_hot it gave 0.4187 mA, with 0.70 V across the bias-in switch and 0.03 V across the cascode (runs /work/runs/h3_base_CORNER, h3_base_ss_hot_1300).

Over the eight tt samples (seeds 1 to 8) the plate current is:

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| Plate A, one unit (mA) | 0.4923 | 0.5013 | 0.4877 | 0.5053 | 0.5152 | 0.4845 | 0.5114 | 0.5046 |
| Plate A, ten units (mA) | 0.5010 | 0.5032 | 0.4996 | 0.4958 | 0.4954 | 0.5023 | 0.5005 | 0.5046 |
| Plate B, ten units (mA) | 0.5006 | 0.5019 | 0.4993 | 0.4970 | 0.4971 | 0.5044 | 0.4972 | 0.5025 |

The spread falls from 2.2% (sigma) to 0.6%, and the farthest sample is 0.9% from 0.5 mA (runs /work/runs/h3_base_mc and h3_final_mc). By calculation from the kit's mismatch constants, the single 8.6/1 um unit has about 2 mV of threshold sigma, about 2% of its current at 0.2 V overdrive, and the NMOS reference diode and the plate source each leave about 0.3%. The block bias outputs are single units and keep their own spread of 9.7 to 10.3 uA.

The channel bench at tt nominal gave plate_ma = 0.4988 mA, idd_ma = 2.178 mA, gain 600.2 and offset_uv = 0.042 (run /work/runs/h3_channel_tt). With plate_arm = 1300 at ss_hot it gave plate_ma = 0.4978 mA, gain 599.0 and offset_uv = 0.054 (run /work/runs/h3_channel_ss_hot_1300). Both runs included the phase driver and ripple loop as they stood in the working tree, with changes of other tasks in progress.

## Plate resistance range

The block bench was run with plate_arm swept at nominal (runs /work/runs/h3_range_ss_hot, h3_range_ss_cold and h3_range_ss_cold2). The arm resistance is given at 27 C; the plate model adds 0.7 %/C.

| Corner | Within 3% of 0.5 mA up to | At least 0.2 V across the cascode up to | Limit |
|---|---|---|---|
| ss_hot | 1.9 kOhm (0.4883 mA; 2.0 kOhm gives 0.4791 mA) | 1.55 kOhm | the plate top near 1.3 V leaves the source too little |
| ss_cold | 4.6 kOhm (0.4915 mA), the highest tried | 4.2 kOhm | not reached; the plate top is at 1.2 V there |

No lower limit comes from the source: 500 Ohm arms at ss_cold gave 0.4939 mA. At ss_cold the mirror device keeps 0.17 to 0.20 V at every plate resistance, which its cascode bias sets. Between 2 and 4 kOhm at ss_cold neither half of the gate has much overdrive, and the gate drops up to 0.35 V, which the cascode still absorbs.

## Bias-in timing

Both matrices were run with one copy of the phase driver, the working-tree version with RC-delayed sense drives, so that only the matrix differs (runs /work/runs/h3_o4_CORNER for the NMOS-only matrix, h3_n48b_CORNER for the transmission gates). Times are after the s2 edge.

| Corner | BK1 mid-rail (ns) | Gate opens, before, after (ns) | Incoming gate closes, before, after (ns) | SK2 mid-rail, before, after (ns) |
|---|---|---|---|---|
| tt | 21.22, 20.82 | 21.47, 20.94 | 2.05, 2.01 | 36.52, 36.17 |
| ss_hot | 36.14, 35.59 | 35.63, 35.09 | 2.51, 2.47 | 55.40, 54.90 |
| ss_cold | 36.26, 35.51 | 36.27, 35.46 | 2.40, 2.35 | 59.30, 58.61 |
| ff_cold | 9.56, 9.26 | 10.45, 10.03 | 1.57, 1.57 | 21.70, 21.45 |
| ss_hot, 1.3 kOhm | 36.01, 35.47 | 34.96, 34.45 | 2.52, 2.59 | 55.32, 54.79 |

The gates open 0.4 to 0.8 ns earlier than the NMOS switches did, because BKk drives 19 um less gate width in each matrix and falls sooner. The sense drives follow BKk and close 0.3 to 0.7 ns earlier, so the gap between the opening bias gate and the closing sense pair stays within 0.2 ns of its previous 11 to 23 ns. The incoming gate closes within 0.07 ns of the previous time.

## Attempts

| Change | Figure | Runs | Outcome |
|---|---|---|---|
| Reference diode of ten units, ten NMOS copies | plate current over the tt samples 0.4960 to 0.5049 mA, against 0.4845 to 0.5152 mA | h3_base_mc, h3_n10_mc | adopted |
| PMOS-only bias-in, 60/0.15, well at VDD | 0.4979 mA with 1.3 kOhm arms at ss_hot, but IPLATE at 1.16 V and 0.26 V across the cascode at ss_cold | h3_p60_CORNER | rejected, body effect holds the PMOS in saturation near 1.2 V |
| PMOS-only, well at IPLATE | IPLATE at 0.95 to 1.10 V at every corner, 0.32 V across the cascode at ss_cold | h3_pfet_well_CORNER | rejected, the transmission gate leaves 1.13 V there |
| Transmission gate, PMOS well at VDD | 0.082 V across the gate at ss_hot with 1 kOhm arms (0.085 V with the NMOS alone); 0.28 V across the cascode with 1.3 kOhm arms | h3_tg_CORNER | rejected, body effect |
| Transmission gate, PMOS well at IPLATE, NMOS 72/0.18 | 0.4979 mA and 0.33 V across the cascode with 1.3 kOhm arms at ss_hot; opened 0.1 to 0.3 ns later than the NMOS switch at tt, ss_hot and ss_cold | h3_tg_well_CORNER, h3_n4_CORNER | replaced; the heavier BKk load delayed the opening |
| PMOS 30/0.15 and 100/0.15 in the gate | drop of 0.20 V and 0.079 V with 1.3 kOhm arms at ss_hot, against 0.12 V for 60/0.15 | h3_tgw30_1300, h3_tgw100_1300 | 60/0.15 kept |
| NMOS 36/0.18 and 48/0.18 in the gate | both open earlier than the old switch at every corner; 36/0.18 drops 0.14 V at ss_hot with 1 kOhm arms | h3_n36b_CORNER, h3_n48b_CORNER | 48/0.18 adopted |

The first timing comparison used a 5 ns step and showed the transmission gate opening 0.9 ns late at ff_cold. With a 1 ns step the same circuits differed by 0.1 ns (runs h3_o4_ff_cold, h3_n4_ff_cold), so the bench now runs with a 1 ns step.

## Not run

The channel over the eight tt samples, the channel at ss_cold and ff_cold, the stimulus, self-test and spin-edge benches were not run with these changes. The charge that the PMOS gates inject at the spin edge was not measured apart from the rest of the matrix.

## Channel over the mismatch samples

The channel bench at tt over the eight mismatch samples, with every change of this round in (commit fdbb9b6, run /work/runs/m_fin_tt8, `signoff sim signoff/norspin.toml channel --corner tt --samples 8`), gives a plate current of 0.4926 to 0.5047 mA, the plate farther from 0.5 mA in each sample, and 0.4988 mA without mismatch. The supply current is 2.19 mA at tt.
