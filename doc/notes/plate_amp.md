# plate_amp design notes

## Design

The plate amplifier is a fully differential folded-cascode OTA with capacitive feedback. Each input node takes Cin from the sense pair and Cf from the opposite output, with back-to-back PMOS pseudo-resistors across Cf. Cin is 283 units and Cf is 5 units of one 3 um x 3 um MIM capacitor (19.8 fF at nominal), so Cin/Cf is 56.6 and the ratio holds over the MIM corners. This centres the time-averaged chopped gain at 50 at tt, with the 6.8% deadband, the finite loop gain and the settling into the load included.

The lvt input pair runs at about 125 uA per device in weak inversion and is cascoded, because its own drain resistance would otherwise set the folding node resistance. The folding sources are regular-Vth PMOS whose gate also biases the lvt output cascodes, so the difference of the two gate voltages gives the folding sources 0.36 V to 0.48 V of drain room over the corners. The NMOS output cascodes take VCM as their gate bias. The common-mode feedback uses four lvt sense devices, two on each output, and each output drives one device into each folding node, so the differential currents cancel. The correction transconductor is four lvt devices with 4 kOhm source resistors on one 36 uA tail, wired so that a positive vc pulls current from the folding node of OUTP and moves the OTA output negative.

INIT holds both input nodes at VCM through PMOS clamps whose well sits on VCM, driven by the block's own inverter, and clamps both OTA outputs to VCM through NMOS switches. The output chopper and the deadband short are lvt NMOS switches. VCM is half the supply and the gate drive is the full supply, so the complements CH1B, CH2B and DBB are not used.

| Quantity | Value |
|---|---|
| MOSFETs | 45 |
| Input pair | nfet_01v8_lvt 200/0.25, 125 uA each, gm 2.9 mS at tt |
| Folding sources | pfet_01v8 240/1, about 158 uA each |
| Output branches | 10 uA, pfet_01v8_lvt 36/2 and nfet_01v8_lvt 20/0.5 cascodes |
| Correction tail, CMFB tail | 36 uA, 20 uA |
| Supply current at tt | 0.339 mA from VDD, plus the 10 uA into IB |

## Results

The block bench (bench/blocks/plate_amp_tb.sp) and the loop-gain deck (bench/blocks/plate_amp_stab.sp) were run at four corners. The deadband figures come from the same deck with DB high and CH1 low, where the outputs are unloaded.

| Figure | tt | ss_cold | ff_cold | ss_hot |
|---|---|---|---|---|
| Time-averaged chopped gain | 49.93 | 50.24 | 50.18 | 49.60 |
| Supply current (mA) | 0.339 | 0.330 | 0.336 | 0.339 |
| Time constant in the deadband (ns) | 10.4 | 11.0 | 8.1 | 11.4 |
| Time constant into the 2 pF load (ns) | 58 | 52 | 49 | 67 |
| Loop gain with 1 MOhm loads | 36.7 | 42.2 | 43.6 | 31.1 |
| Differential phase margin (deg) | 94.4 | 97.3 | 93.9 | 95.5 |
| Differential unity-gain frequency (MHz) | 2.84 | 3.27 | 3.38 | 2.45 |
| Common-mode phase margin (deg) | 68.5 | 73.1 | 69.7 | 69.7 |
| Common-mode unity-gain frequency (MHz) | 2.52 | 2.89 | 2.80 | 2.24 |
| Differential phase margin in the deadband (deg) | 101.0 | 102.6 | 98.9 | 104.3 |
| Common-mode phase margin in the deadband (deg) | 75.7 | 77.8 | 77.4 | 75.9 |
| Input-referred correction for vc = +0.2 V (mV) | -6.9 | -6.1 | -6.5 | -7.1 |

The differential phase margin exceeds 90 degrees, because the 1 kOhm source resistance in series with Cin and the chopper switch resistance in series with the load both add phase lead near crossover. A DC sweep of the correction transconductor, with every hold node kept between 0.6 V and 1.2 V, gave a small-signal gm_c/gm_in of 0.033 to 0.040 over the four corners and at least 9.7 mV input-referred at |vc| = 0.5 V. The block bench takes about 5 CPU seconds for its 70 us run.

## Design failures

The first operating point (scratch op deck, tt and ss_cold) put the input nodes at 0.64 V and 0.60 V instead of VCM, the tail in triode and the outputs at 1.2 V and 1.5 V. The NMOS input clamps tied the input nodes to VSS through their drain junctions, and the simulator's junction conductance against pseudo-resistors of about 2e12 Ohm set the DC level. The input clamps are now PMOS with their well on VCM, so no junction of an input node sees a rail, and INIT gets its own inverter.

The first common-mode feedback used a PMOS lvt pair, which at ss_cold (scratch op deck) left its tail with 40 mV because the pair needed 0.77 V of gate drive from a 0.81 V common mode. It was replaced by NMOS lvt sense devices that draw directly from the folding nodes, which also removed the mirror pole of the earlier scheme.

The loop-gain deck at tt first gave a loop gain of 7, against a target of 30. The lvt folding sources sat at the edge of saturation, the 0.5 um PMOS cascodes had a gm ro of 22, and the input pair's own drain resistance loaded the folding nodes, so the output resistance was about 0.25 MOhm. Regular-Vth folding sources with more drain room and 2 um cascodes raised the loop gain to 23 at tt and 20.6 at ss_hot. Cascoding the input pair raised it to 34 and 29.5, and 125 uA per input device to 37 and 31.

Before the input cascode, the two-port figure of the loop-gain deck (23.3 at tt) differed by 5% from a full Middlebrook break at the input gates in a scratch copy of the block (22.2), and voltage injection alone read 26.9. The folding nodes then had enough voltage gain that the input devices' gate-drain capacitance loaded the input node, which the two-port reduction treats differently from a break at the gate. After the input cascode the two methods agreed to within 0.2% at tt (34.42 against 34.36).

With the first correction sizing (24 uA tail, 9 kOhm degeneration) the block bench at tt gave gm_c/gm_in = 0.019, and by calculation the tail current alone limited the range to 7 mV at ff_cold, where gm_in is largest. The tail was raised to 36 uA and the degeneration lowered. A DC sweep with the hold common mode at 0.6 V (ss_cold) then left the tail node at 0.03 V and the range at 6.9 mV. That case puts single hold nodes down to 0.35 V, below their range, so the sweep now keeps every node between 0.6 V and 1.2 V. Lowering the degeneration from 6.5 kOhm to 4 kOhm raised the one-sided range at ss_cold from 8.2 mV to 9.8 mV.

The first sizing that met the loop gain left the output common mode 64 mV and 78 mV above VCM at tt and ff_cold (scratch op deck), with the sense devices near the top of their range. The PMOS bias diode was widened to trim the folding current, which gives -12 mV to +36 mV over the four corners. An earlier sink at 16/2 carried 14 uA instead of 10 uA against the 8/1 reference diode, because its threshold differs with length, and was resized to 11/2.

## Open points

The sense devices work in weak inversion, so a large differential output pulls the output common mode down. With 0.4 V of differential output in the block bench at tt (after the vc step) it fell by 165 mV. At full-scale signal with the offset removed it is estimated at about 20 mV.

When INIT releases during a clock with Hall signal, that signal times the gain stays as an offset until the ripple loop removes it. The block bench releases INIT in a negative clock and shows 82 mV of OTA offset. Its gain figure averages whole chopper periods and is not affected.

The loop-gain deck reaches the input nodes, outputs and folding nodes of the block by their internal names (xamp.xp, xamp.op, xamp.fp and their pairs), so a netlist that renames them needs the deck adapted. The offset of the OTA under mismatch was not simulated. A hand estimate from the kit's mismatch constants gives about 1.1 mV sigma, mostly from the input pair.
