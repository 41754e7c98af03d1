.subckt summer AP AN BP BN OUTP OUTN VCM IB VDD VSS

* bias from the 10 uA input
xmb IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* long L for mirror accuracy, 1.25 uA/sq
xmr LREF IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 10 uA into the load reference
xmlr LREF LREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=22.4 l=11 ad=6.496 as=6.496 pd=45.38 ps=45.38
* same density as the loads

* input stage
xm0 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
* fixed 20 uA of the tail
xm1 X1 SUMP TAIL VSS sky130_fd_pr__nfet_01v8 w=100 l=4 ad=29 as=29 pd=200.58 ps=200.58
* large area for offset, weak inversion
xm2 X2 SUMN TAIL VSS sky130_fd_pr__nfet_01v8 w=100 l=4 ad=29 as=29 pd=200.58 ps=200.58
* matched to xm1
xm3 X1 LREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=28 l=11 ad=8.12 as=8.12 pd=56.58 ps=56.58
* 12.5 uA load, long L for offset and gain
xm4 X2 LREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=28 l=11 ad=8.12 as=8.12 pd=56.58 ps=56.58
* matched to xm3

* output stage
xm5 OUTP X1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
* 100 uA, low overdrive for swing
xm6 OUTN X2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
* matched to xm5
xm7 OUTP IB VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=2 ad=46.4 as=46.4 pd=320.58 ps=320.58
* 100 uA sink, ratio 10
xm8 OUTN IB VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=2 ad=46.4 as=46.4 pd=320.58 ps=320.58
* matched to xm7

* miller compensation
xrzp X1 ZP VSS sky130_fd_pr__res_high_po w=1 l=5
xrzn X2 ZN VSS sky130_fd_pr__res_high_po w=1 l=5
xccp ZP OUTP sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xccn ZN OUTN sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* output common-mode control
* The metal links below carry the whole feedback and sense current of each
* output. The stability bench opens them to inject its test signals.
rlinkp OUTP FBP sky130_fd_pr__res_generic_m1 w=1 l=1
rlinkn OUTN FBN sky130_fd_pr__res_generic_m1 w=1 l=1
xrcp FBP VS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=271
xrcn FBN VS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=271
xcsp FBP VS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsn FBN VS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xm11 CTAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 10 uA
xm9 CE VS CTAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* lvt for the 0.81 V common mode
xm10 CD VCM CTAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* matched to xm9
xm16 CE CE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matched to xm12
xm12 CD CD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* small, keeps the pole high
xm13 CN CD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1:1 mirror
xm14 CN CN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 5 uA diode
xm15 TAIL CN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* controlled 5 uA of the tail

* input and feedback resistors
* Every resistor has its r1 end on a summing node, so that the body voltage
* coefficient of the kit model is the same for Rin and Rf.
xrap AP SUMP VSS sky130_fd_pr__res_xhigh_po w=1.41 l=677
xrbp BP SUMP VSS sky130_fd_pr__res_xhigh_po w=1.41 l=677
xran AN SUMN VSS sky130_fd_pr__res_xhigh_po w=1.41 l=677
xrbn BN SUMN VSS sky130_fd_pr__res_xhigh_po w=1.41 l=677
xrfp FBN SUMP VSS sky130_fd_pr__res_xhigh_po w=1.41 l=4062
xrfn FBP SUMN VSS sky130_fd_pr__res_xhigh_po w=1.41 l=4062
xcfp FBN SUMP sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcfn FBP SUMN sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* wire loads
cw1 SUMP VSS 5f
cw2 SUMN VSS 5f
cw3 X1 VSS 5f
cw4 X2 VSS 5f
cw5 OUTP VSS 10f
cw6 OUTN VSS 10f
.ends summer
