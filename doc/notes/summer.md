# Summer design notes

## Design

The summer is a fully differential two-stage Miller amplifier with 20 MOSFETs. The first stage is a standard nfet pair (W = 100 um, L = 4 um, 12.5 uA each) with lvt pfet current-source loads (W = 28 um, L = 11 um). The second stage has lvt pfet common-source devices (W = 80 um, L = 1 um) and 100 uA nfet sinks. Compensation is 1.62 pF (MIM, 28.3 um square) in series with a 2 kohm res_high_po from each first-stage output to its output.

Each summing node has two 1.0 Mohm input resistors (res_xhigh_po, w = 1.41 um, l = 677 um) and a 6.009 Mohm feedback resistor of the same width (l = 4068 um) with 0.150 pF (MIM, 8.5 um square) across it. Rf is 0.15% above six times Rin so that the gain at tt, with the finite loop gain, is 6.000. The input pair's gate capacitance is near 2 pF, so the capacitor across Rf sets the closed-loop pole and also keeps the feedback factor close to flat.

The output common mode is sensed by two 2 Mohm resistors with 0.2 pF across each. An lvt pair compares the sensed level with VCM, and a mirror returns about 6 uA of the 25 uA input-stage tail, while the other 20 uA is fixed. All bias comes from the 10 uA at IB through a diode of 1.25 uA/sq.

Two metal links (res_generic_m1) join each output to its feedback and sense networks. They carry no design function and exist so that the stability bench can break both loops at the outputs.

## Results

| Figure | tt | ss_cold | ff_cold | ss_hot |
|---|---|---|---|---|
| gain A | 6.0002 | 6.0005 | 6.0003 | 5.9997 |
| gain B (to full scale) | 5.9995 | 5.9997 | 6.0000 | 5.9978 |
| settling to 0.2% (us) | 5.56 | 7.34 | 4.05 | 7.37 |
| closed-loop pole (kHz) | 179 | 136 | 246 | 135 |
| supply current (uA, IB not included) | 257 | 255 | 259 | 255 |
| output common-mode error (mV) | -4.6 | -13.6 | -11.9 | -3.0 |
| output at full scale about VCM (V) | +0.445 / -0.455 | +0.436 / -0.464 | +0.438 / -0.462 | +0.447 / -0.453 |
| differential phase margin (deg) | 85.9 | 87.3 | 84.7 | 86.9 |
| differential unity-gain frequency (MHz) | 1.46 | 1.59 | 1.74 | 1.25 |
| common-mode phase margin (deg) | 74.2 | 78.8 | 72.2 | 76.6 |
| common-mode unity-gain frequency (MHz) | 2.49 | 2.14 | 3.20 | 1.90 |
| differential loop gain at 1 kHz | 708 | 727 | 751 | 641 |

Gain, settling, current, common mode and swing come from bench/blocks/summer_tb.sp (steps of 75 mV on A at 10 us and on B at 30 us, 2 pF per output and the comparator in reset as load). Phase margins and the closed-loop pole come from bench/blocks/summer_stab.sp, which opens the links and uses Middlebrook's voltage and current injection with the same loads. No false operating point of res_xhigh_po was seen: the highest node voltage at the operating point stayed below VDD at every corner.

The input-referred offset estimated from the mismatch constants is 0.32 mV (sigma), of which 0.24 mV comes from the pair and 0.21 mV from the loads. Six instances in one run of the tt mismatch header (seed 11) gave offsets between 0.00 and 0.37 mV (0.17 mV rms) and path gain mismatch between -0.19% and +0.13%. Their output common mode spread from -19 mV to +9 mV.

## Design failures

**Common-mode loop at 24 deg.** The first stability run (a development deck at tt) gave 82 deg for the differential loop but 24 deg for the common-mode loop at 9.3 MHz. The common-mode amplifier then controlled half of the input-stage tail, so its transconductance was about three times that of the differential loop and its crossover reached the poles of the mirror and the output stage. The controlled share was cut to about a quarter, which raised the margin to 55 deg. The compensation capacitors were then doubled to 1.62 pF, which gave 74 deg and 86 deg at tt.

**Output common mode 26 to 29 mV low.** The first operating points at tt and ss_cold put the outputs well below VCM. The fixed part of the tail delivers less than its ratio because it runs at a low drain voltage, and the small common-mode transconductance turns that shortfall into a level error. One side of the common-mode pair also drained to VDD while the other had a diode. A matching diode was added on that side and the controlled mirror ratio was set to the measured shortfall, which left errors between -3 and -14 mV over the corners.

**Offset above its budget with an lvt pair.** The first version used an lvt pair (W = 100 um, L = 4 um) and shorter loads. Its estimated offset was 0.48 mV against 0.35 mV. A larger pair is not possible, because its gate capacitance together with the 100 kHz pole limit already sets the size of the capacitor across Rf. The pair became a standard nfet of the same size and the loads grew to W = 28 um, L = 11 um. The price is headroom, since at ss_cold the tail sits at 0.138 V against a saturation voltage of 0.080 V.

**Supply current that changed between runs.** summer_tb at tt and ff_cold first reported 314 uA and 367 uA. The comparator used as load shared the summer's supply, and its output latch came out of the operating point balanced at mid-rail, so it drew crossover current. The bench now feeds the comparator from its own source and sets its latch with a nodeset.
