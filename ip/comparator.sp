.subckt comparator INP INN THP THN POL STROBE CMP VDD VSS

* threshold polarity switches
* Threshold nodes sit near VCM. A pfet pair passes them with POL low and an
* nfet pair with POL high, so no inverter is needed for POL.
* lvt pfets, small for low charge injection
xsap THN POL TA VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbp THP POL TB VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvt nfets, small for low charge injection
xsan THP POL TA VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbn THN POL TB VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The switched threshold nodes need their own capacitance. Without it the
* drain swing of the threshold pair kicks them through its gate-drain
* capacitance hard enough to reverse decisions near the threshold.
xcta VSS TA sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xctb VSS TB sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* clock buffer
* STROBE arrives behind 1 kohm with slow edges. Two inverters give the tail
* and the reset devices one sharp edge, so the tail is off before the reset
* pulls the latch up and the held decision is not disturbed.
* minimum logic size
xk1p CKB STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk1n CKB STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* drives the tail and four reset gates
xk2p CK CKB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xk2n CK CKB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* strongarm input stage
* clock tail, wide for a fast start of the evaluation
xmt TAIL CK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pairs, lvt for the 0.81 V common mode, area for about 5 mV of offset
xm1 DP INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2 DN INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3 DP TA TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4 DN TB TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* regenerative latch
* cross-coupled nfets, short for speed
xm5 LN LP DP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6 LP LN DN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cross-coupled pfets, lvt to regenerate at 1.62 V
xm7 LN LP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm8 LP LN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset while strobe is low, minimum lvt size
xr1 LN CK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2 LP CK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr3 DP CK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr4 DN CK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch node capacitance
* The latch nodes alone hold a few femtocoulombs, below the simulator's charge tolerance, so its
* step control let trapezoidal steps of 0.1 to 0.2 ns ring across the balanced point and
* decide at random. These capacitors slow regeneration to a few nanoseconds and bring it in reach of
* step control.
xcdp VSS DP sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, within step control
xcdn VSS DN sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, within step control
xclp VSS LP sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, within step control
xcln VSS LN sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, within step control

* latch output inverters
* They load both latch nodes alike whatever the held decision is. Fed
* straight from the latch nodes, the output latch kicked them while they
* regenerated and the last decision biased the next one.
* minimum logic size
xip SET LN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin SET LN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xjp RST LP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xjn RST LP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* nor sr latch
* SET and RST are both low in reset, which is the hold state, so the last
* decision stays on CMP until the next strobe.
* minimum logic size, series pfets doubled
xq1p QS RST VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq2p CMP QB QS VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq1n CMP RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xq2n CMP QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb1p BS SET VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2p QB CMP BS VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1n QB SET VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb2n QB CMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire loads
cw1 DP VSS 2f
cw2 DN VSS 2f
cw3 LP VSS 2f
cw4 LN VSS 2f
cw5 TA VSS 2f
cw6 TB VSS 2f
cw7 CMP VSS 2f
.ends comparator
