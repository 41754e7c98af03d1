.subckt summer AP AN BP BN OUTP OUTN VCM IB VDD VSS

* bias
xmb IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA diode, long for mirror accuracy

* load reference through a replica of the input pair
* The replica starves together with the input tail when the summing nodes fall, so the loads
* follow it and the outputs stay up instead of dropping to VSS.
xmr RTAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA, density of the input tail
xmrp LREF SUMP RTAIL VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ density of the input pair, short for low gate load
xmrn LREF SUMN RTAIL VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ density of the input pair, short for low gate load
xmlr LREF LREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=22.4 l=11 ad=6.496 as=6.496 pd=45.38 ps=45.38 $ density of the loads

* input stage
* A standard nfet pair lost its tail when one plate amplifier's output common mode fell 0.14 V
* below VCM at ss_cold, so the pair is lvt.
xm0 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ fixed 20 uA of the 25 uA tail
xm1 X1 SUMP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=5 ad=58 as=58 pd=400.58 ps=400.58 $ 1000 um2 for offset, weak inversion
xm2 X2 SUMN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=5 ad=58 as=58 pd=400.58 ps=400.58 $ 1000 um2 for offset, weak inversion
xm3 X1 LREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=28 l=11 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ 12.5 uA, long and strong inversion for offset
xm4 X2 LREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=28 l=11 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ 12.5 uA, long and strong inversion for offset

* output stage
xm5 OUTP X1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 100 uA, low overdrive for swing to VDD - 0.36 V
xm6 OUTN X2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 100 uA, low overdrive for swing to VDD - 0.36 V
xm7 OUTP IB VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=2 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ 100 uA, ten times the bias diode
xm8 OUTN IB VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=2 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ 100 uA, ten times the bias diode

* miller compensation
xrzp X1 ZP VSS sky130_fd_pr__res_high_po w=1 l=5 $ zero resistor, about 1.6 kohm
xrzn X2 ZN VSS sky130_fd_pr__res_high_po w=1 l=5 $ zero resistor, about 1.6 kohm
xccp ZP OUTP sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3 $ 1.6 pf, output pole margin
xccn ZN OUTN sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3 $ 1.6 pf, output pole margin

* loop-break links
* Each link carries the whole feedback and sense current of its output. The stability bench
* opens them to inject its test signals.
rlinkp OUTP FBP sky130_fd_pr__res_generic_m1 w=1 l=1 $ one square of metal
rlinkn OUTN FBN sky130_fd_pr__res_generic_m1 w=1 l=1 $ one square of metal

* output common-mode sense
xrcp FBP VS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=271 $ about 2 mohm, light load on the outputs
xrcn FBN VS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=271 $ about 2 mohm, light load on the outputs
xcsp FBP VS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pf, lead for the common-mode loop
xcsn FBN VS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pf, lead for the common-mode loop

* common-mode amplifier into the input tail
* The controlled part of the tail is kept near a quarter of it, because its transconductance
* sets the common-mode loop bandwidth.
xm11 CTAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA tail
xm9 CE VS CTAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt for the 0.81 V common mode
xm10 CD VCM CTAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt for the 0.81 V common mode
xm16 CE CE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small diode, keeps its pole high
xm12 CD CD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small diode, keeps its pole high
xm13 CN CD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 mirror of the diode
xm14 CN CN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA diode
xm15 TAIL CN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ ratio 1, the controlled 5 uA of the tail

* input and feedback resistors
* Every resistor has its r1 end on a summing node, so the body voltage coefficient of the kit
* model is the same for Rin and Rf.
xrap AP SUMP VSS sky130_fd_pr__res_xhigh_po w=1.41 l=677 $ about 1 mohm, wide for matching
xrbp BP SUMP VSS sky130_fd_pr__res_xhigh_po w=1.41 l=677 $ about 1 mohm, wide for matching
xran AN SUMN VSS sky130_fd_pr__res_xhigh_po w=1.41 l=677 $ about 1 mohm, wide for matching
xrbn BN SUMN VSS sky130_fd_pr__res_xhigh_po w=1.41 l=677 $ about 1 mohm, wide for matching
xrfp FBN SUMP VSS sky130_fd_pr__res_xhigh_po w=1.41 l=4002 $ 5.9 times rin, centres the channel gain at 600 at tt
xrfn FBP SUMN VSS sky130_fd_pr__res_xhigh_po w=1.41 l=4002 $ 5.9 times rin, centres the channel gain at 600 at tt
xcfp FBN SUMP sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 0.15 pf, cancels the summing node's input capacitance
xcfn FBP SUMN sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 0.15 pf, cancels the summing node's input capacitance

* wire loads
cw1 SUMP VSS 5f
cw2 SUMN VSS 5f
cw3 X1 VSS 5f
cw4 X2 VSS 5f
cw5 OUTP VSS 10f
cw6 OUTN VSS 10f
.ends summer
