.subckt spin_matrix P1 P2 P3 P4 IPLATE SENP SENN STIMSRC STIMSNK STIM POL SK1 SK2 SK3 SK4 BK1 BK2 BK3 BK4 VDD VSS

* Standard-threshold nfets are 0.18 um long, not the minimum 0.15 um, with their widths raised by
* the same 1.2 so that W/L stays. At tt the on-resistance moves by under 5%; at ss_hot it rises by
* up to 10%, and by 70% where the gate has little overdrive (the bias-in switches below). The
* kit's 0.15 um nfet model makes Newton fail three or four times at most logic edges at -40 C on
* the fast corner, which tripled the channel's simulation time there (doc/notes/run_time.md).

* bias in, plate terminals sit at 0.1 to 0.8 V so nfets pass the top too
* 72/0.18: 48 ohm at tt, and 300 ohm at ss_hot with 0.75 V on the source, where the gate has
* little overdrive (60/0.15 had 42 and 180 ohm); the plate source keeps its headroom
xbiasin1 IPLATE BK1 P1 VSS sky130_fd_pr__nfet_01v8 w=72 l=0.18 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ 48 ohm at tt, 300 ohm at ss_hot
xbiasin2 IPLATE BK2 P2 VSS sky130_fd_pr__nfet_01v8 w=72 l=0.18 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ 48 ohm at tt, 300 ohm at ss_hot
xbiasin3 IPLATE BK3 P3 VSS sky130_fd_pr__nfet_01v8 w=72 l=0.18 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ 48 ohm at tt, 300 ohm at ss_hot
xbiasin4 IPLATE BK4 P4 VSS sky130_fd_pr__nfet_01v8 w=72 l=0.18 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ 48 ohm at tt, 300 ohm at ss_hot

* bias out to vss
* 48/0.18: 18 ohm at tt and 28 ohm at ss_hot with full gate drive, 9 mV at 0.5 mA at tt
xbiasout1 P3 BK1 VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.18 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 18 ohm at tt, 9 mV at 0.5 mA
xbiasout2 P4 BK2 VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.18 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 18 ohm at tt, 9 mV at 0.5 mA
xbiasout3 P1 BK3 VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.18 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 18 ohm at tt, 9 mV at 0.5 mA
xbiasout4 P2 BK4 VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.18 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 18 ohm at tt, 9 mV at 0.5 mA

* sense pair, swapped in s2 and s4
* 12/0.18: 111 ohm at tt and 200 ohm at ss_hot with 0.4 V on the source (10/0.15 had 107 and 182)
xsensep1 SENP SK1 P2 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.18 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 111 ohm at tt
xsensep2 SENP SK2 P1 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.18 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 111 ohm at tt
xsensep3 SENP SK3 P4 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.18 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 111 ohm at tt
xsensep4 SENP SK4 P3 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.18 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 111 ohm at tt
xsensen1 SENN SK1 P4 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.18 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 111 ohm at tt
xsensen2 SENN SK2 P3 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.18 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 111 ohm at tt
xsensen3 SENN SK3 P2 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.18 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 111 ohm at tt
xsensen4 SENN SK4 P1 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.18 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 111 ohm at tt

* stimulus enable
* 1.2/0.18 everywhere below: half a microamp flows
xstimsrc STIMSRC STIM srcon VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ half a microamp
xstimsnk STIMSNK STIM snkon VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ half a microamp

* polarity swap
xpolinvp polb POL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic inverter
xpolinvn polb POL VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.18 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ logic inverter
xpolsx srcon polb stimx VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ half a microamp
xpolsy snkon polb stimy VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ half a microamp
xpolcx snkon POL stimx VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ half a microamp
xpolcy srcon POL stimy VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ half a microamp

* stimulus steering onto the plate terminals of the active sense pair
* In spin phase k a positive hall voltage raises terminal k+1 against k-1, so stimx goes to k+1.
* The sense switches carry no stimulus current this way.
xsteerx1 stimx SK1 P2 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ half a microamp
xsteery1 stimy SK1 P4 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ half a microamp
xsteerx2 stimx SK2 P3 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ half a microamp
xsteery2 stimy SK2 P1 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ half a microamp
xsteerx3 stimx SK3 P4 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ half a microamp
xsteery3 stimy SK3 P2 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ half a microamp
xsteerx4 stimx SK4 P1 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ half a microamp
xsteery4 stimy SK4 P3 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ half a microamp

* wire loads
cwire1 P1 VSS 20f
cwire2 P2 VSS 20f
cwire3 P3 VSS 20f
cwire4 P4 VSS 20f
cwireplate IPLATE VSS 30f
cwiresenp SENP VSS 15f
cwiresenn SENN VSS 15f
.ends spin_matrix
