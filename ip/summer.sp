.subckt summer AP AN BP BN OUTP OUTN VCM IB VDD VSS

* bias from the 10 uA input
* 1.25 uA/sq, long L for mirror accuracy
xmb IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* load reference through a replica of the input pair
* The replica starves together with the input tail when the summing nodes
* fall, so the loads follow it and the outputs stay up instead of dropping
* to VSS. In normal operation it passes the full 10 uA.
* 10 uA replica tail, same density as the input tail
xmr RTAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* same density as the input pair, short for low gate capacitance
xmrp LREF SUMP RTAIL VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmrn LREF SUMN RTAIL VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
* same density as the loads
xmlr LREF LREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=22.4 l=11 ad=6.496 as=6.496 pd=45.38 ps=45.38

* input stage
* The pair is lvt for common-mode range and large for offset. A standard
* nfet pair lost its tail when one plate amplifier's output common mode
* fell 0.14 V below VCM at ss_cold.
* fixed 20 uA of the 25 uA tail
xm0 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
* 1000 um2 for offset, weak inversion, gate capacitance near 4.6 pF
xm1 X1 SUMP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=5 ad=58 as=58 pd=400.58 ps=400.58
xm2 X2 SUMN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=5 ad=58 as=58 pd=400.58 ps=400.58
* 12.5 uA loads, long and in strong inversion for offset
xm3 X1 LREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=28 l=11 ad=8.12 as=8.12 pd=56.58 ps=56.58
xm4 X2 LREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=28 l=11 ad=8.12 as=8.12 pd=56.58 ps=56.58

* output stage
* 100 uA, low overdrive for the swing to VDD - 0.36 V
xm5 OUTP X1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xm6 OUTN X2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
* 100 uA sinks, ratio 10 to the bias diode
xm7 OUTP IB VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=2 ad=46.4 as=46.4 pd=320.58 ps=320.58
xm8 OUTN IB VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=2 ad=46.4 as=46.4 pd=320.58 ps=320.58

* miller compensation
xrzp X1 ZP VSS sky130_fd_pr__res_high_po w=1 l=5
xrzn X2 ZN VSS sky130_fd_pr__res_high_po w=1 l=5
xccp ZP OUTP sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
xccn ZN OUTN sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3

* loop-break links
* Each link carries the whole feedback and sense current of its output.
* The stability bench opens them to inject its test signals.
rlinkp OUTP FBP sky130_fd_pr__res_generic_m1 w=1 l=1
rlinkn OUTN FBN sky130_fd_pr__res_generic_m1 w=1 l=1

* output common-mode sense
xrcp FBP VS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=271
xrcn FBN VS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=271
xcsp FBP VS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsn FBN VS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* common-mode amplifier into the input tail
* The controlled part of the tail is kept near a quarter of it, because its
* transconductance sets the common-mode loop bandwidth.
* 10 uA
xm11 CTAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* lvt for the 0.81 V common mode
xm9 CE VS CTAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm10 CD VCM CTAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* small diodes and 1:1 mirror, keep their poles high
xm16 CE CE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm12 CD CD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm13 CN CD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 5 uA diode
xm14 CN CN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ratio 1, centres the amplifier at the tail's real shortfall
xm15 TAIL CN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input and feedback resistors
* Every resistor has its r1 end on a summing node, so that the body voltage
* coefficient of the kit model is the same for Rin and Rf. Rf is trimmed
* 0.2% long to make up for the finite loop gain at tt.
xrap AP SUMP VSS sky130_fd_pr__res_xhigh_po w=1.41 l=677
xrbp BP SUMP VSS sky130_fd_pr__res_xhigh_po w=1.41 l=677
xran AN SUMN VSS sky130_fd_pr__res_xhigh_po w=1.41 l=677
xrbn BN SUMN VSS sky130_fd_pr__res_xhigh_po w=1.41 l=677
xrfp FBN SUMP VSS sky130_fd_pr__res_xhigh_po w=1.41 l=4070
xrfn FBP SUMN VSS sky130_fd_pr__res_xhigh_po w=1.41 l=4070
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
