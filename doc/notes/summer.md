# Summer design notes

## Design

The summer is a fully differential two-stage Miller amplifier with 22 MOSFETs. The first stage is an lvt nfet pair (W = 200 um, L = 5 um, 12.5 uA each) with lvt pfet current-source loads (W = 28 um, L = 11 um). The loads take their reference from a small replica of the input pair (lvt, W = 32 um, L = 2 um) on its own 10 uA tail, so that they follow the input tail when the summing nodes fall too low for it. The second stage has lvt pfet common-source devices (W = 80 um, L = 1 um) and 100 uA nfet sinks. Compensation is 1.62 pF (MIM, 28.3 um square) in series with a 2 kohm res_high_po from each first-stage output to its output.

Each summing node has two 1.0 Mohm input resistors (res_xhigh_po, w = 1.41 um, l = 677 um) and a 6.012 Mohm feedback resistor of the same width (l = 4070 um) with 0.150 pF (MIM, 8.5 um square) across it. Rf is 0.2% above six times Rin so that the gain at tt, with the finite loop gain, is 6.000. The capacitor across Rf sets the closed-loop pole. The input pair's gate capacitance is near 4.6 pF, more than the capacitor can cancel, so the feedback factor falls from 1/13 to about 1/35 above 60 kHz.

The output common mode is sensed by two 2 Mohm resistors with 0.2 pF across each. An lvt pair compares the sensed level with VCM, and a mirror returns about 5 uA of the 25 uA input-stage tail, while the other 20 uA is fixed. All bias comes from the 10 uA at IB through a diode of 1.25 uA/sq.

Two metal links (res_generic_m1) join each output to its feedback and sense networks. They carry no design function and exist so that the stability bench can break both loops at the outputs.

## Results

| Figure | tt | ss_cold | ff_cold | ss_hot |
|---|---|---|---|---|
| gain A | 6.0002 | 5.9999 | 5.9998 | 6.0001 |
| gain B (to full scale) | 5.9993 | 5.9987 | 5.9994 | 5.9976 |
| settling to 0.2% (us) | 4.67 | 6.63 | 3.03 | 6.52 |
| closed-loop pole (kHz) | 201 | 148 | 282 | 149 |
| supply current (uA, IB not included) | 255 | 253 | 256 | 254 |
| output common-mode error (mV) | +2.6 | -0.6 | +1.7 | +2.9 |
| output at full scale about VCM (V) | +0.453 / -0.447 | +0.449 / -0.451 | +0.452 / -0.448 | +0.453 / -0.447 |
| differential phase margin (deg) | 79.3 | 82.3 | 76.7 | 81.4 |
| differential unity-gain frequency (MHz) | 0.70 | 0.73 | 0.78 | 0.63 |
| common-mode phase margin (deg) | 70.8 | 74.4 | 67.1 | 73.8 |
| common-mode unity-gain frequency (MHz) | 2.05 | 1.94 | 2.65 | 1.61 |
| differential loop gain at 1 kHz | 534 | 518 | 528 | 518 |
| recovery after the square-wave overload (us) | 5.18 | 7.26 | 3.30 | 7.14 |
| recovery after the channel's overload (us) | 4.36 | 6.04 | 2.86 | 5.96 |
| lowest common mode of one input pair, gain within 2% (V) | 0 | 0.08 | 0 | 0 |

Gain, settling, current, common mode, swing and recovery come from bench/blocks/summer_tb.sp (steps of 75 mV on A at 10 us and on B at 30 us, 2 pF per output and the comparator in reset as load). Phase margins and the closed-loop pole come from bench/blocks/summer_stab.sp, which opens the links and uses Middlebrook's voltage and current injection with the same loads. No false operating point of res_xhigh_po was seen: the highest node voltage at the operating point stayed below VDD at every corner.

The same bench drives two more summers for 60 us and then applies 25 mV on A and -10 mV on B (90 mV out). One gets a 200 kHz square wave of +-0.35 V on A. The other gets the overload of the channel failure described below, with A between 26 and 120 mV, B at +-130 mV and B's common mode at 0.15 V for the last 10 us. The recovery time is the last time the output leaves 2 mV around its settled value after 60 us. It is the linear settling from a saturated output, so it is longest at the slow corners. The same cases and an asymmetric square wave from 0 to +0.33 V were run with the mismatch headers (seed 7, eight instances per corner) and all recovered within 7.3 us with the expected output.

The common-mode range in the last row was found with a slow ramp of B's common mode from VCM to 0 V while A carried a 10 mV square wave. Below about 0.3 V at ss_cold and 0.2 V at ss_hot the replica starves a little earlier than the input tail, so the output common mode rises (by 0.15 V at ss_cold with B at 0.2 V) while the differential gain holds.

The input-referred offset estimated from the mismatch constants is 0.31 mV (sigma), of which 0.24 mV comes from the pair and 0.20 mV from the loads. The replica pair only shifts the common mode. Six instances in one run of the tt mismatch header (seed 11, in the hsa compatibility mode used by the signoff runs) gave offsets between -0.12 and +0.35 mV (0.19 mV rms) and path gain mismatch between -0.17% and +0.21%. Their output common mode spread from -15 mV to +7 mV.

## Design failures

**Common-mode loop at 24 deg.** The first stability run (a development deck at tt) gave 82 deg for the differential loop but 24 deg for the common-mode loop at 9.3 MHz. The common-mode amplifier then controlled half of the input-stage tail, so its transconductance was about three times that of the differential loop and its crossover reached the poles of the mirror and the output stage. The controlled share was cut to about a quarter, which raised the margin to 55 deg. The compensation capacitors were then doubled to 1.62 pF, which gave 74 deg and 86 deg at tt.

**Output common mode 26 to 29 mV low.** The first operating points at tt and ss_cold put the outputs well below VCM. The fixed part of the tail delivers less than its ratio because it runs at a low drain voltage, and the small common-mode transconductance turns that shortfall into a level error. One side of the common-mode pair also drained to VDD while the other had a diode. A matching diode was added on that side and the controlled mirror ratio was set to the measured shortfall, which left errors between -3 and -14 mV over the corners.

**Offset above its budget with an lvt pair.** The first version used an lvt pair (W = 100 um, L = 4 um) and shorter loads. Its estimated offset was 0.48 mV against 0.35 mV. A larger pair is not possible, because its gate capacitance together with the 100 kHz pole limit already sets the size of the capacitor across Rf. The pair became a standard nfet of the same size and the loads grew to W = 28 um, L = 11 um. The price is headroom, since at ss_cold the tail sits at 0.138 V against a saturation voltage of 0.080 V.

**Supply current that changed between runs.** summer_tb at tt and ff_cold first reported 314 uA and 367 uA. The comparator used as load shared the summer's supply, and its output latch came out of the operating point balanced at mid-rail, so it drew crossover current. The bench now feeds the comparator from its own source and sets its latch with a nodeset.

**Output dead after the loop-open overload.** In the channel mismatch run at tt, seed 7 (build/signoff/norspin.sim.channel/spec/channel/tt_sample_7), the summer output stayed within 0.1 mV of zero from 61 us on, while both plate amplifier outputs carried normal differential signals. Before 60 us the loop-open ripple on A had driven the summer far into overload, so overload was the first suspect. A summer-only bench with a 200 kHz square wave of +-0.35 V on A for 60 us, or one from 0 to +0.33 V, did not reproduce it, and the output recovered in 2 to 8 us at tt, ss_cold and ff_cold with the mismatch header (seed 7). A rerun of the channel deck with the summer's nodes saved showed the real cause. At 60.18 us, the first chopper phase after HOLD was released, the output common mode of plate amplifier B fell from 0.78 V to 0.15 V and stayed there. Its share pulled the summing nodes down to 0.57 V, the input tail went into triode and the pair let go. The fixed loads then pulled X1 and X2 to VDD, the output pfets turned off and the 100 uA sinks held both outputs at VSS. The common-mode amplifier was at its limit, but it acts through the same starved tail. On the bench, B's common mode at 0.15 V killed the output for as long as it lasted, and a ramp of it showed the collapse at 0.50 V at tt and already at 0.67 V at ss_cold, only 0.14 V below VCM. The input pair became lvt with 2.5 times the area, which keeps the offset, and the load reference now runs through a replica of the pair, so the loads follow a starved tail instead of pulling the outputs down. The controlled share of the tail went to a 1:1 mirror to recentre the output common mode, and Rf was lengthened to 4070 um for the lower loop gain (534 against 708 at tt). The larger gate capacitance is no longer cancelled by the capacitor across Rf, which halves the loop's unity-gain frequency, but the margins stay above 67 deg and the closed-loop pole above 148 kHz. The channel deck at tt, seed 7, was rerun to 100 us with the new summer. Plate amplifier B still fell to 0.15 V at 60.18 us, and the summer output kept following six times the sum of the two inputs.
