.subckt bias VDD VSS EN IREF IPLATEA IPLATEB STIMSRCA STIMSNKA STIMSRCB STIMSNKB VCM READY IBA IBB IBS IBR

* Standard nfets are 0.18 um long, widths raised by 1.2 to keep W/L: the kit's 0.15 um nfet
* model fails Newton at -40 C on the fast corner (doc/notes/run_time.md, spin_matrix.sp).

* enable
xenbp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic inverter
xenbn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.18 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ logic inverter

* reference, 10 uA in
* The copies' drains sit at the pmos rails, 0.33 V at ss_cold against the diode's 0.8 V,
* so all of them are long to keep that difference from moving their current
xref IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA diode, long against drain voltage
xrefoff IREF enb VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ pulls the reference off
* one copy for each unit of the pmos diode, and one for the cascode bias
xsinkp1 vbp IREF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of the reference
xsinkp2 vbp IREF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of the reference
xsinkp3 vbp IREF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of the reference
xsinkp4 vbp IREF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of the reference
xsinkp5 vbp IREF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of the reference
xsinkp6 vbp IREF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of the reference
xsinkp7 vbp IREF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of the reference
xsinkp8 vbp IREF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of the reference
xsinkp9 vbp IREF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of the reference
xsinkp10 vbp IREF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of the reference
xsinkc vbpc IREF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of the reference

* pmos rails, unit 8.6/1 carries 10 uA at 0.2 V overdrive
* The diode is ten units drawn one by one, because a single unit's mismatch moved both plate
* currents together by 1.7% (sigma) over the tt samples. Each unit has its own nmos copy.
xdiode1 x0 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=8.6 l=1 ad=2.49 as=2.49 pd=17.78 ps=17.78 $ pmos unit, 10 uA
xdiode2 x0 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=8.6 l=1 ad=2.49 as=2.49 pd=17.78 ps=17.78 $ pmos unit, 10 uA
xdiode3 x0 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=8.6 l=1 ad=2.49 as=2.49 pd=17.78 ps=17.78 $ pmos unit, 10 uA
xdiode4 x0 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=8.6 l=1 ad=2.49 as=2.49 pd=17.78 ps=17.78 $ pmos unit, 10 uA
xdiode5 x0 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=8.6 l=1 ad=2.49 as=2.49 pd=17.78 ps=17.78 $ pmos unit, 10 uA
xdiode6 x0 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=8.6 l=1 ad=2.49 as=2.49 pd=17.78 ps=17.78 $ pmos unit, 10 uA
xdiode7 x0 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=8.6 l=1 ad=2.49 as=2.49 pd=17.78 ps=17.78 $ pmos unit, 10 uA
xdiode8 x0 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=8.6 l=1 ad=2.49 as=2.49 pd=17.78 ps=17.78 $ pmos unit, 10 uA
xdiode9 x0 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=8.6 l=1 ad=2.49 as=2.49 pd=17.78 ps=17.78 $ pmos unit, 10 uA
xdiode10 x0 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=8.6 l=1 ad=2.49 as=2.49 pd=17.78 ps=17.78 $ pmos unit, 10 uA
xdiodec1 vbp vbpc x0 VDD sky130_fd_pr__pfet_01v8 w=8.6 l=0.5 ad=2.49 as=2.49 pd=17.78 ps=17.78 $ unit cascode
xdiodec2 vbp vbpc x0 VDD sky130_fd_pr__pfet_01v8 w=8.6 l=0.5 ad=2.49 as=2.49 pd=17.78 ps=17.78 $ unit cascode
xdiodec3 vbp vbpc x0 VDD sky130_fd_pr__pfet_01v8 w=8.6 l=0.5 ad=2.49 as=2.49 pd=17.78 ps=17.78 $ unit cascode
xdiodec4 vbp vbpc x0 VDD sky130_fd_pr__pfet_01v8 w=8.6 l=0.5 ad=2.49 as=2.49 pd=17.78 ps=17.78 $ unit cascode
xdiodec5 vbp vbpc x0 VDD sky130_fd_pr__pfet_01v8 w=8.6 l=0.5 ad=2.49 as=2.49 pd=17.78 ps=17.78 $ unit cascode
xdiodec6 vbp vbpc x0 VDD sky130_fd_pr__pfet_01v8 w=8.6 l=0.5 ad=2.49 as=2.49 pd=17.78 ps=17.78 $ unit cascode
xdiodec7 vbp vbpc x0 VDD sky130_fd_pr__pfet_01v8 w=8.6 l=0.5 ad=2.49 as=2.49 pd=17.78 ps=17.78 $ unit cascode
xdiodec8 vbp vbpc x0 VDD sky130_fd_pr__pfet_01v8 w=8.6 l=0.5 ad=2.49 as=2.49 pd=17.78 ps=17.78 $ unit cascode
xdiodec9 vbp vbpc x0 VDD sky130_fd_pr__pfet_01v8 w=8.6 l=0.5 ad=2.49 as=2.49 pd=17.78 ps=17.78 $ unit cascode
xdiodec10 vbp vbpc x0 VDD sky130_fd_pr__pfet_01v8 w=8.6 l=0.5 ad=2.49 as=2.49 pd=17.78 ps=17.78 $ unit cascode
* one fifth of a unit, so the cascode leaves 0.3 V across the mirror
xcasc vbpc vbpc VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=1 ad=0.49 as=0.49 pd=3.98 ps=3.98 $ one fifth of a unit
xvbpoff vbp EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the rail off
xvbpcoff vbpc EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the rail off

* block bias, one unit each
xiba yba vbp VDD VDD sky130_fd_pr__pfet_01v8 w=8.6 l=1 ad=2.49 as=2.49 pd=17.78 ps=17.78 $ one unit
xibac IBA vbpc yba VDD sky130_fd_pr__pfet_01v8 w=8.6 l=0.5 ad=2.49 as=2.49 pd=17.78 ps=17.78 $ unit cascode
xibb ybb vbp VDD VDD sky130_fd_pr__pfet_01v8 w=8.6 l=1 ad=2.49 as=2.49 pd=17.78 ps=17.78 $ one unit
xibbc IBB vbpc ybb VDD sky130_fd_pr__pfet_01v8 w=8.6 l=0.5 ad=2.49 as=2.49 pd=17.78 ps=17.78 $ unit cascode
xibs ybs vbp VDD VDD sky130_fd_pr__pfet_01v8 w=8.6 l=1 ad=2.49 as=2.49 pd=17.78 ps=17.78 $ one unit
xibsc IBS vbpc ybs VDD sky130_fd_pr__pfet_01v8 w=8.6 l=0.5 ad=2.49 as=2.49 pd=17.78 ps=17.78 $ unit cascode
xibr ybr vbp VDD VDD sky130_fd_pr__pfet_01v8 w=8.6 l=1 ad=2.49 as=2.49 pd=17.78 ps=17.78 $ one unit
xibrc IBR vbpc ybr VDD sky130_fd_pr__pfet_01v8 w=8.6 l=0.5 ad=2.49 as=2.49 pd=17.78 ps=17.78 $ unit cascode

* plate sources, 50 units for 0.5 mA
* One 430 um finger carried 47 units' current, since the kit bins on finger width,
* so each source is drawn as 50 fingers of the unit's width
xplatea ypa vbp VDD VDD sky130_fd_pr__pfet_01v8 w=430 l=1 nf=50 ad=124.7 as=124.7 pd=860.58 ps=860.58 $ 50 unit fingers
xplateac IPLATEA vbpc ypa VDD sky130_fd_pr__pfet_01v8 w=430 l=0.5 nf=50 ad=124.7 as=124.7 pd=860.58 ps=860.58 $ 50 unit cascode fingers
xplateb ypb vbp VDD VDD sky130_fd_pr__pfet_01v8 w=430 l=1 nf=50 ad=124.7 as=124.7 pd=860.58 ps=860.58 $ 50 unit fingers
xplatebc IPLATEB vbpc ypb VDD sky130_fd_pr__pfet_01v8 w=430 l=0.5 nf=50 ad=124.7 as=124.7 pd=860.58 ps=860.58 $ 50 unit cascode fingers

* stimulus sources, 1/1024 of the plate current
* 2/5.12 rather than a narrow unit, whose width effect doubles the current
xstimsrca STIMSRCA vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=5.12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1/1024 of the plate current
xstimsrcb STIMSRCB vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=5.12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1/1024 of the plate current

* stimulus sinks, weak inversion so they hold 0.14 V
* 200/4 diode at 10 uA sits near threshold; each sink is 1/20.48 of it
xstimref vbns vbp VDD VDD sky130_fd_pr__pfet_01v8 w=8.6 l=1 ad=2.49 as=2.49 pd=17.78 ps=17.78 $ one unit
xstimdiode vbns vbns VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=4 nf=20 ad=58 as=58 pd=400.58 ps=400.58 $ near threshold at 10 uA, fingers as wide as a sink
xstimsnka STIMSNKA vbns VSS VSS sky130_fd_pr__nfet_01v8 w=9.76 l=4 ad=2.83 as=2.83 pd=20.1 ps=20.1 $ 1/20.48 of the diode
xstimsnkb STIMSNKB vbns VSS VSS sky130_fd_pr__nfet_01v8 w=9.76 l=4 ad=2.83 as=2.83 pd=20.1 ps=20.1 $ 1/20.48 of the diode
xvbnsoff vbns enb VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ pulls the sinks off

* common mode, vdd/2 from 2 x 20 kohm with 5 pf to hold it
xrtop VDD VCM VSS sky130_fd_pr__res_high_po w=1 l=60 $ 20 kohm
xrbot VCM vcmb VSS sky130_fd_pr__res_high_po w=1 l=60 $ 20 kohm
xvcmon vcmb EN VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=0.18 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ few ohm against 20 kohm
xcvcm VCM VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pf

* ready, 10 uA against 5 uA into 5 pf: about 1 us after the rails are up
xrdysrc rdyc vbp VDD VDD sky130_fd_pr__pfet_01v8 w=8.6 l=1 ad=2.49 as=2.49 pd=17.78 ps=17.78 $ one unit
xrdysnk rdyc IREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half a reference
xrdyoff rdyc enb VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ resets the delay
xcrdy rdyc VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pf, about 1 us
xrdy1p rdyb rdyc VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic inverter
xrdy1n rdyb rdyc VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.18 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ logic inverter
xrdy2p READY rdyb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic inverter
xrdy2n READY rdyb VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.18 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ logic inverter

* wire loads
cwireplatea IPLATEA VSS 50f
cwireplateb IPLATEB VSS 50f
cwirevcm VCM VSS 100f
cwirevbp vbp VSS 50f
cwirevbpc vbpc VSS 50f
.ends bias
