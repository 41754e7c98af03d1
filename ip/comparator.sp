.subckt comparator INP INN THP THN POL STROBE CMP VDD VSS

* Standard nfets are 0.18 um long, widths raised by 1.2 to keep W/L: the kit's 0.15 um nfet
* model fails Newton at -40 C on the fast corner (doc/notes/run_time.md, spin_matrix.sp).

* threshold polarity switches
* Threshold nodes sit near VCM. A pfet pair passes them with POL low and an
* nfet pair with POL high, so no inverter is needed for POL.
xsap THN POL TA VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt pfet passes the threshold with POL low, small for low charge
xsbp THP POL TB VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt pfet passes the threshold with POL low, small for low charge
xsan THP POL TA VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt nfet passes the threshold with POL high, small for low charge
xsbn THN POL TB VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt nfet passes the threshold with POL high, small for low charge
* The switched threshold nodes need their own capacitance. Without it the
* drain swing of the threshold pair kicks them through its gate-drain
* capacitance hard enough to reverse decisions near the threshold.
xcta VSS TA sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, holds the switched threshold against the pair kick
xctb VSS TB sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, holds the switched threshold against the pair kick

* clock buffer
* STROBE arrives behind 1 kohm with slow edges. Two inverters give the tail
* and the reset devices one sharp edge, so the tail is off before the reset
* pulls the latch up and the held decision is not disturbed.
xk1p CKB STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic size
xk1n CKB STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.18 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ smallest logic size at 0.18 um
xk2p CK CKB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the tail and four reset gates
xk2n CK CKB VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=0.18 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ drives the tail and four reset gates

* strongarm input stage
xmt TAIL CK VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=0.18 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ wide for a fast start of the evaluation
xm1 DP INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt for the 0.81 V common mode, area for about 5 mV of offset
xm2 DN INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt for the 0.81 V common mode, area for about 5 mV of offset
xm3 DP TA TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt for the 0.81 V common mode, area for about 5 mV of offset
xm4 DN TB TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt for the 0.81 V common mode, area for about 5 mV of offset

* regenerative latch
xm5 LN LP DP VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ short for speed
xm6 LP LN DN VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ short for speed
xm7 LN LP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt to regenerate at 1.62 V
xm8 LP LN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt to regenerate at 1.62 V

* reset while strobe is low
xr1 LN CK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum lvt size
xr2 LP CK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum lvt size
xr3 DP CK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum lvt size
xr4 DN CK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum lvt size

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
xip SET LN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic size
xin SET LN VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.18 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ smallest logic size at 0.18 um
xjp RST LP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic size
xjn RST LP VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.18 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ smallest logic size at 0.18 um

* nor sr latch
* SET and RST are both low in reset, which is the hold state, so the last
* decision stays on CMP until the next strobe.
xq1p QS RST VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pfet, twice minimum
xq2p CMP QB QS VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pfet, twice minimum
xq1n CMP RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.18 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ smallest logic size at 0.18 um
xq2n CMP QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.18 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ smallest logic size at 0.18 um
xb1p BS SET VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pfet, twice minimum
xb2p QB CMP BS VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pfet, twice minimum
xb1n QB SET VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.18 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ smallest logic size at 0.18 um
xb2n QB CMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.18 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ smallest logic size at 0.18 um

* wire loads
cw1 DP VSS 2f
cw2 DN VSS 2f
cw3 LP VSS 2f
cw4 LN VSS 2f
cw5 TA VSS 2f
cw6 TB VSS 2f
cw7 CMP VSS 2f
.ends comparator
