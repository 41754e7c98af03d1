.subckt ripple_loop AP AN BP BN HA1T HA1B HA2T HA2B HB1T HB1B HB2T HB2B VCM IB INIT HOLD P2 P1S1B P1S2B P1S3B P1S4B SA SB VDD VSS

* Standard nfets are 0.18 um long, widths raised by 1.2 to keep W/L: the kit's 0.15 um nfet
* model fails Newton at -40 C on the fast corner (doc/notes/run_time.md, spin_matrix.sp).

* mim sides in um, cs over ch sets the removal per serve period
.param cs_side=26.57 ch_side=92.06 ccm_side=83.54

* bus of each amplifier, released while that amplifier transfers
* the bus floats in its own transfer, so the served amplifier does not carry the sampling capacitors
* while it settles after the deadband, and the charge of these switches drops out because each bus
* line has one capacitor on each integrator input. the lone nfet turns on only near the top of the
* hold gate's rising edge, after the transfer and hold pfets have opened, so the bus step at
* reconnection never reaches the integrator.
xbus_ap AP hold_a_gate bus_ap VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2 kohm at vcm, ss_cold
xbus_an AN hold_a_gate bus_an VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as above
xbus_bp BP hold_b_gate bus_bp VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as above
xbus_bn BN hold_b_gate bus_bn VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as above

* sampling capacitors of each amplifier, bottom plate on its bus, pairs 2 and 4 crossed
xcs_a1n top_a1n bus_ap sky130_fd_pr__cap_mim_m3_1 w={cs_side} l={cs_side} ; 1.41 pF
xcs_a1p top_a1p bus_an sky130_fd_pr__cap_mim_m3_1 w={cs_side} l={cs_side} ; 1.41 pF
xcs_a2n top_a2n bus_an sky130_fd_pr__cap_mim_m3_1 w={cs_side} l={cs_side} ; 1.41 pF
xcs_a2p top_a2p bus_ap sky130_fd_pr__cap_mim_m3_1 w={cs_side} l={cs_side} ; 1.41 pF
xcs_a3n top_a3n bus_ap sky130_fd_pr__cap_mim_m3_1 w={cs_side} l={cs_side} ; 1.41 pF
xcs_a3p top_a3p bus_an sky130_fd_pr__cap_mim_m3_1 w={cs_side} l={cs_side} ; 1.41 pF
xcs_a4n top_a4n bus_an sky130_fd_pr__cap_mim_m3_1 w={cs_side} l={cs_side} ; 1.41 pF
xcs_a4p top_a4p bus_ap sky130_fd_pr__cap_mim_m3_1 w={cs_side} l={cs_side} ; 1.41 pF
xcs_b1n top_b1n bus_bp sky130_fd_pr__cap_mim_m3_1 w={cs_side} l={cs_side} ; 1.41 pF
xcs_b1p top_b1p bus_bn sky130_fd_pr__cap_mim_m3_1 w={cs_side} l={cs_side} ; 1.41 pF
xcs_b2n top_b2n bus_bn sky130_fd_pr__cap_mim_m3_1 w={cs_side} l={cs_side} ; 1.41 pF
xcs_b2p top_b2p bus_bp sky130_fd_pr__cap_mim_m3_1 w={cs_side} l={cs_side} ; 1.41 pF
xcs_b3n top_b3n bus_bp sky130_fd_pr__cap_mim_m3_1 w={cs_side} l={cs_side} ; 1.41 pF
xcs_b3p top_b3p bus_bn sky130_fd_pr__cap_mim_m3_1 w={cs_side} l={cs_side} ; 1.41 pF
xcs_b4n top_b4n bus_bn sky130_fd_pr__cap_mim_m3_1 w={cs_side} l={cs_side} ; 1.41 pF
xcs_b4p top_b4p bus_bp sky130_fd_pr__cap_mim_m3_1 w={cs_side} l={cs_side} ; 1.41 pF

* top-plate sampling onto the autozeroed inputs, both amplifiers in every clock
* tops sit at the integrator common mode, near 0.87 V at every corner, where a lone lvt pfet conducts.
xsmp_a1n top_a1n P1S1B in_n VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; small charge, about 150 ns into cs at ss_cold
xsmp_a1p top_a1p P1S1B in_p VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as above
xsmp_a2n top_a2n P1S2B in_n VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as above
xsmp_a2p top_a2p P1S2B in_p VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as above
xsmp_a3n top_a3n P1S3B in_n VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as above
xsmp_a3p top_a3p P1S3B in_p VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as above
xsmp_a4n top_a4n P1S4B in_n VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as above
xsmp_a4p top_a4p P1S4B in_p VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as above
xsmp_b1n top_b1n P1S1B in_n VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as above
xsmp_b1p top_b1p P1S1B in_p VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as above
xsmp_b2n top_b2n P1S2B in_n VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as above
xsmp_b2p top_b2p P1S2B in_p VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as above
xsmp_b3n top_b3n P1S3B in_n VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as above
xsmp_b3p top_b3p P1S3B in_p VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as above
xsmp_b4n top_b4n P1S4B in_n VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as above
xsmp_b4p top_b4p P1S4B in_p VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as above

* transfer of the served amplifier's four pairs
xtrf_a1n top_a1n hold_a_gate in_n VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as sampling switch
xtrf_a1p top_a1p hold_a_gate in_p VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as above
xtrf_a2n top_a2n hold_a_gate in_n VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as above
xtrf_a2p top_a2p hold_a_gate in_p VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as above
xtrf_a3n top_a3n hold_a_gate in_n VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as above
xtrf_a3p top_a3p hold_a_gate in_p VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as above
xtrf_a4n top_a4n hold_a_gate in_n VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as above
xtrf_a4p top_a4p hold_a_gate in_p VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as above
xtrf_b1n top_b1n hold_b_gate in_n VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as above
xtrf_b1p top_b1p hold_b_gate in_p VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as above
xtrf_b2n top_b2n hold_b_gate in_n VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as above
xtrf_b2p top_b2p hold_b_gate in_p VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as above
xtrf_b3n top_b3n hold_b_gate in_n VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as above
xtrf_b3p top_b3p hold_b_gate in_p VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as above
xtrf_b4n top_b4n hold_b_gate in_n VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as above
xtrf_b4p top_b4p hold_b_gate in_p VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as above

* integrator amplifier
xamp in_p in_n drive_p drive_n out_p out_n IB VDD VSS ripple_loop_ota

* loop-break links
* each link carries the whole feedback and common-mode sense current of its output.
rlink_p drive_p out_p sky130_fd_pr__res_generic_m1 w=1 l=1 ; one square of metal, opened by the stability bench
rlink_n drive_n out_n sky130_fd_pr__res_generic_m1 w=1 l=1 ; one square of metal, opened by the stability bench

* autozero, opens with P2 and closes only after both hold pairs are released
xaz_n_in in_n zero_gate mid_n VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 30 kohm pair against the 1 pf output load
xaz_n_out mid_n P2 out_p VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as above
xaz_p_in in_p zero_gate mid_p VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as above
xaz_p_out mid_p P2 out_n VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as above

* common-mode charge of the integrator inputs
* in a transfer the inputs carry only the served pair's bottom plates and tops whose bus floats,
* so the common charge that the switches leave there is kept, and the pair's sum mode returned with
* 2.4 ms. each input takes a capacitor in every transfer that was refreshed from the output the
* autozero ties it to, so a serve keeps ch/(ch+ccm) of the sum mode and leaves the difference alone.
xccm_p ccm_p VSS sky130_fd_pr__cap_mim_m3_1 w={ccm_side} l={ccm_side} ; 14 pF, 0.55 of the sum mode left per serve, tau below 37 us at every corner
xccm_n ccm_n VSS sky130_fd_pr__cap_mim_m3_1 w={ccm_side} l={ccm_side} ; as above
xcm_p_in ccm_p transfer_gate in_p VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 8 kohm at ss_cold, small beside the two hold switches in series
xcm_n_in ccm_n transfer_gate in_n VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as above
xcm_p_mid ccm_p zero_late cm_mid_p VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pair as the autozero, about 1 us at ss_cold against 8.7 us of refresh
xcm_p_out cm_mid_p P2 out_n VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as above
xcm_n_mid ccm_n zero_late cm_mid_n VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as above
xcm_n_out cm_mid_n P2 out_p VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as above

* hold capacitors, integration capacitors of the served amplifier in P2
xch_a1 HA1B HA1T sky130_fd_pr__cap_mim_m3_1 w={ch_side} l={ch_side} ; 17 pF, removes about 80% of the ripple per serve
xch_a2 HA2B HA2T sky130_fd_pr__cap_mim_m3_1 w={ch_side} l={ch_side} ; as above
xch_b1 HB1B HB1T sky130_fd_pr__cap_mim_m3_1 w={ch_side} l={ch_side} ; as above
xch_b2 HB2B HB2T sky130_fd_pr__cap_mim_m3_1 w={ch_side} l={ch_side} ; as above

* hold switches
xhold_a1t HA1T hold_a_gate out_p VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 30 kohm at the lowest swing, ss_cold, two in series with each pair's sum-mode charge
xhold_a1b HA1B hold_a_gate in_n VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as above
xhold_a2t HA2T hold_a_gate out_n VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as above
xhold_a2b HA2B hold_a_gate in_p VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as above
xhold_b1t HB1T hold_b_gate out_p VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as above
xhold_b1b HB1B hold_b_gate in_n VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as above
xhold_b2t HB2T hold_b_gate out_n VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as above
xhold_b2b HB2B hold_b_gate in_p VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as above

* init shorts
xinit_a1 HA1T init_inv HA1B VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 20 us is long, keep it small
xinit_a2 HA2T init_inv HA2B VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as above
xinit_b1 HB1T init_inv HB1B VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as above
xinit_b2 HB2T init_inv HB2B VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as above

* init common mode
* the pairs float from power-up, and leakage had lifted them to 1.7 V, which starved the correction
* transconductor and held the amplifier's output common mode at 1.34 V until the first serve
xinit_cm_a1 HA1B init_inv VCM VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as the shorts
xinit_cm_a2 HA2B init_inv VCM VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as the shorts
xinit_cm_b1 HB1B init_inv VCM VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as the shorts
xinit_cm_b2 HB2B init_inv VCM VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as the shorts

* init inverter
xinit_inv_p init_inv INIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; logic
xinit_inv_n init_inv INIT VSS VSS sky130_fd_pr__nfet_01v8 w=0.505 l=0.18 ad=0.146 as=0.146 pd=1.59 ps=1.59 ; logic

* transfer enable, low while HOLD or INIT
* init also blocks transfers, since the short alone drains a transfer only slowly.
xen_p1 enable_mid HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; two in series
xen_p2 enable INIT enable_mid VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; two in series
xen_n1 enable HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.505 l=0.18 ad=0.146 as=0.146 pd=1.59 ps=1.59 ; logic
xen_n2 enable INIT VSS VSS sky130_fd_pr__nfet_01v8 w=0.505 l=0.18 ad=0.146 as=0.146 pd=1.59 ps=1.59 ; logic

* hold gate A, low for P2 and SA and enable
xga_p1 hold_a_gate P2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; logic
xga_p2 hold_a_gate SA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; logic
xga_p3 hold_a_gate enable VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; logic
xga_n1 hold_a_gate P2 ga_1 VSS sky130_fd_pr__nfet_01v8 w=1.01 l=0.18 ad=0.293 as=0.293 pd=2.6 ps=2.6 ; three in series
xga_n2 ga_1 SA ga_2 VSS sky130_fd_pr__nfet_01v8 w=1.01 l=0.18 ad=0.293 as=0.293 pd=2.6 ps=2.6 ; three in series
xga_n3 ga_2 enable VSS VSS sky130_fd_pr__nfet_01v8 w=1.01 l=0.18 ad=0.293 as=0.293 pd=2.6 ps=2.6 ; three in series

* hold gate B
xgb_p1 hold_b_gate P2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; logic
xgb_p2 hold_b_gate SB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; logic
xgb_p3 hold_b_gate enable VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; logic
xgb_n1 hold_b_gate P2 gb_1 VSS sky130_fd_pr__nfet_01v8 w=1.01 l=0.18 ad=0.293 as=0.293 pd=2.6 ps=2.6 ; three in series
xgb_n2 gb_1 SB gb_2 VSS sky130_fd_pr__nfet_01v8 w=1.01 l=0.18 ad=0.293 as=0.293 pd=2.6 ps=2.6 ; three in series
xgb_n3 gb_2 enable VSS VSS sky130_fd_pr__nfet_01v8 w=1.01 l=0.18 ad=0.293 as=0.293 pd=2.6 ps=2.6 ; three in series

* autozero gate, low once both hold gates are high
xgz_p1 zero_gate hold_a_gate VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; logic
xgz_p2 zero_gate hold_b_gate VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; logic
xgz_n1 zero_gate hold_a_gate gz_1 VSS sky130_fd_pr__nfet_01v8 w=1.01 l=0.18 ad=0.293 as=0.293 pd=2.6 ps=2.6 ; two in series
xgz_n2 gz_1 hold_b_gate VSS VSS sky130_fd_pr__nfet_01v8 w=1.01 l=0.18 ad=0.293 as=0.293 pd=2.6 ps=2.6 ; two in series

* transfer gate, low while either pair transfers, and its late complement for the refresh
* the refresh pair opens on P2 before a transfer starts and closes on zero_late only after the
* input switch has opened, one inverter after it, so ccm never joins an input to an output.
xgt_p transfer_gate zero_gate VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; logic
xgt_n transfer_gate zero_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.505 l=0.18 ad=0.146 as=0.146 pd=1.59 ps=1.59 ; logic
xgl_p zero_late transfer_gate VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; logic
xgl_n zero_late transfer_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.505 l=0.18 ad=0.146 as=0.146 pd=1.59 ps=1.59 ; logic

* wire loads
cw_bus_ap bus_ap VSS 80f
cw_bus_an bus_an VSS 80f
cw_bus_bp bus_bp VSS 80f
cw_bus_bn bus_bn VSS 80f
cw_top_a1n top_a1n VSS 3f
cw_top_a1p top_a1p VSS 3f
cw_top_a2n top_a2n VSS 3f
cw_top_a2p top_a2p VSS 3f
cw_top_a3n top_a3n VSS 3f
cw_top_a3p top_a3p VSS 3f
cw_top_a4n top_a4n VSS 3f
cw_top_a4p top_a4p VSS 3f
cw_top_b1n top_b1n VSS 3f
cw_top_b1p top_b1p VSS 3f
cw_top_b2n top_b2n VSS 3f
cw_top_b2p top_b2p VSS 3f
cw_top_b3n top_b3n VSS 3f
cw_top_b3p top_b3p VSS 3f
cw_top_b4n top_b4n VSS 3f
cw_top_b4p top_b4p VSS 3f
cw_in_p in_p VSS 15f
cw_in_n in_n VSS 15f
cw_out_p out_p VSS 10f
cw_out_n out_n VSS 10f
cw_ccm_p ccm_p VSS 10f
cw_ccm_n ccm_n VSS 10f
cw_ha1t HA1T VSS 150f
cw_ha2t HA2T VSS 150f
cw_hb1t HB1T VSS 150f
cw_hb2t HB2T VSS 150f
cw_ha1b HA1B VSS 10f
cw_ha2b HA2B VSS 10f
cw_hb1b HB1B VSS 10f
cw_hb2b HB2B VSS 10f

.ends ripple_loop

.subckt ripple_loop_ota inp inn outp outn sensep sensen ib vdd vss

* bias from the 10 uA input
* the input node also sets the output common mode, 0.22 V above the nfet reference.
xrbias_nc ib bias_n vss sky130_fd_pr__res_high_po w=0.35 l=21.97 ; 22 kohm, 0.22 V of cascode headroom
xmb1 bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 10 uA, reference of the nfet mirrors
xmb2 bias_pc bias_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 5 uA for the pfet cascode bias
xrbias_p bias_pd bias_pc vss sky130_fd_pr__res_high_po w=0.35 l=82 ; 78 kohm, 0.34 V across the folding sources
xmb3 bias_pd bias_pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; density of the pfet cascodes

* input pair and tail
* ccm lowers the transfer loop's feedback factor, and any input difference left when a transfer ends
* takes ccm times that difference from the served pair, a leak the loop balances with ripple. the
* pair runs at 10 uA a side so that the transfer settles within its 1.2 us.
xm1 fold_n inp tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; weak inversion at 10 uA, lvt for headroom
xm2 fold_p inn tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; as above
xm3 tail bias_n vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 20 uA, twice the reference

* folded cascode
xm4 fold_n bias_pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=4 ad=20.88 as=20.88 pd=144.58 ps=144.58 ; fixed 7.5 uA, long for output resistance
xm5 fold_p bias_pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=4 ad=20.88 as=20.88 pd=144.58 ps=144.58 ; as above
xm4c fold_n cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=3 ad=20.88 as=20.88 pd=144.58 ps=144.58 ; 7.5 uA trimmed by the cmfb, three times its diode for common-mode speed in transfer, 3 um for output resistance
xm5c fold_p cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=3 ad=20.88 as=20.88 pd=144.58 ps=144.58 ; as above
xm6 outn bias_pc fold_n vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=3 ad=10.44 as=10.44 pd=72.58 ps=72.58 ; 6 uA cascode, 3 um for gain, longer costs idle autozero phase
xm7 outp bias_pc fold_p vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=3 ad=10.44 as=10.44 pd=72.58 ps=72.58 ; as above
xm8 outn reg_n sink_n vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 6 uA regulated cascode
xm9 outp reg_p sink_p vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; as above
xm10 sink_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=26 l=8 ad=7.54 as=7.54 pd=52.58 ps=52.58 ; 6 uA, long for output resistance
xm11 sink_p bias_n vss vss sky130_fd_pr__nfet_01v8 w=26 l=8 ad=7.54 as=7.54 pd=52.58 ps=52.58 ; as above

* cascode regulation
* the pfet cascodes cannot be regulated the same way, because an lvt pfet needs 0.64 V of gate
* drive at ss_cold and the folding nodes would then sit on the outputs.
xma_n reg_n sink_n vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1.2 uA, holds the sink 0.48 to 0.54 V up
xma_p reg_p sink_p vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as above
xmr_n reg_n bias_pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 1.2 uA load, a fifth of the bias diode
xmr_p reg_p bias_pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; as above

* common-mode feedback, two pairs so that a differential swing leaves the sensed mean alone
xmc1 vdd sensep cm_tail_p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long for a wide linear range
xmc2 cmfb ib cm_tail_p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as above
xmc3 vdd sensen cm_tail_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as above
xmc4 cmfb ib cm_tail_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as above
xmc5 cm_tail_p bias_n vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 2.5 uA
xmc6 cm_tail_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 2.5 uA
xmc7 cmfb cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; 2.5 uA diode, a third of xm4c

* output compensation, sets the dominant pole of both loops
xcc_p outp vss sky130_fd_pr__cap_mim_m3_1 w=47.5 l=47.5 ; 4.5 pF, idle autozero 49.8 degrees at the crossed sf_cold corner
xcc_n outn vss sky130_fd_pr__cap_mim_m3_1 w=47.5 l=47.5 ; as above

* wire loads
cw_fold_n fold_n vss 5f
cw_fold_p fold_p vss 5f
.ends ripple_loop_ota
