.subckt spin_matrix P1 P2 P3 P4 IPLATE SENP SENN STIMSRC STIMSNK STIM POL SK1 SK2 SK3 SK4 BK1 BK2 BK3 BK4 VDD VSS

* Standard-threshold nfets are 0.18 um long, not the minimum 0.15 um, with their widths raised by
* the same 1.2 so that W/L stays. At tt the on-resistance moves by under 5%; at ss_hot it rises by
* up to 10%, and by 70% where the gate has little overdrive (the bias-in switches below). The
* kit's 0.15 um nfet model makes Newton fail three or four times at most logic edges at -40 C on
* the fast corner, which tripled the channel's simulation time there (doc/notes/run_time.md).

* bias in, transmission gates
* The nfets alone lost their overdrive at ss_hot with 1.3 kohm arms, where the plate top sits
* near 0.9 V, and left the plate source 0.18 V. The pfets take over there. Their well is tied to
* IPLATE, which is never below a plate terminal, so they have no body effect.
* 48/0.18 nfet: carries the cold corners, where the plate top is below 0.3 V. It is narrower than
* the 72 um nfet it replaces, so BKk is lighter and the gate opens 0.4 to 0.8 ns earlier.
* 60/0.15 pfet: the gate drops 0.12 V at ss_hot with 1.3 kohm arms
xbiasinn1 IPLATE BK1 P1 VSS sky130_fd_pr__nfet_01v8 w=48 l=0.18 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ cold corners
xbiasinn2 IPLATE BK2 P2 VSS sky130_fd_pr__nfet_01v8 w=48 l=0.18 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ cold corners
xbiasinn3 IPLATE BK3 P3 VSS sky130_fd_pr__nfet_01v8 w=48 l=0.18 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ cold corners
xbiasinn4 IPLATE BK4 P4 VSS sky130_fd_pr__nfet_01v8 w=48 l=0.18 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ cold corners
xbiasinp1 P1 bkb1 IPLATE IPLATE sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 0.12 V at ss_hot, 1.3 kohm
xbiasinp2 P2 bkb2 IPLATE IPLATE sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 0.12 V at ss_hot, 1.3 kohm
xbiasinp3 P3 bkb3 IPLATE IPLATE sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 0.12 V at ss_hot, 1.3 kohm
xbiasinp4 P4 bkb4 IPLATE IPLATE sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 0.12 V at ss_hot, 1.3 kohm

* pfet gate drives
* The inverters trip high, so each pfet opens early in the falling edge of BKk and never after
* its nfet. Their weak pull-down closes the pfet late, after the nfet has already closed.
xbkinvp1 bkb1 BK1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong pull-up, trips high
xbkinvn1 bkb1 BK1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ weak pull-down
xbkinvp2 bkb2 BK2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong pull-up, trips high
xbkinvn2 bkb2 BK2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ weak pull-down
xbkinvp3 bkb3 BK3 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong pull-up, trips high
xbkinvn3 bkb3 BK3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ weak pull-down
xbkinvp4 bkb4 BK4 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong pull-up, trips high
xbkinvn4 bkb4 BK4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ weak pull-down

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
cwellplate IPLATE VSS 100f $ n-well of the bias-in pfets, about 300 um2
cwiresenp SENP VSS 15f
cwiresenn SENN VSS 15f
.ends spin_matrix
