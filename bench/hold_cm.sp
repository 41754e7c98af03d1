norspin hold common mode, return of both hold pairs from 100 mV common
.include ip/bias.sp
.include ip/phase_driver.sp
.include ip/ripple_loop.sp
.include bench/phases.sp

vvdd vdd 0 {vdd}
iref vdd iref 10u
ven en_i 0 pwl(0 0 2n {vdd})
ren en_i en 1k

* bias block, with the plates and the other blocks' bias inputs as loads
xbias vdd 0 en iref iplatea iplateb stimsrca stimsnka stimsrcb stimsnkb vcm ready iba ibb ibs ibr bias
rplatea iplatea 0 1k
rplateb iplateb 0 1k
riba iba 0 20k
ribb ibb 0 20k
ribs ibs 0 20k
cwirevcm vcm 0 200f

* bench phases and the phase driver, drives loaded as in the channel
xphases clk s1 s2 s3 s4 c1 c2 sela selb 0 phases
xdrive clk s1 s2 s3 s4 c1 c2 sela selb sk1 sk2 sk3 sk4 bk1 bk2 bk3 bk4 ch1 ch1b ch2 ch2b db dbb
+ p1 p1b p2 p2b p1s1 p1s2 p1s3 p1s4 p1s1b p1s2b p1s3b p1s4b sa sab sb sbb vdd 0 phase_driver
cbk1 bk1 0 0.37p
cbk2 bk2 0 0.37p
cbk3 bk3 0 0.37p
cbk4 bk4 0 0.37p
cch1 ch1 0 0.14p
cch2 ch2 0 0.14p

* sequencer controls, loop running from the start
rinit 0 init 1k
rhold 0 hold 1k

* amplifier outputs at rest, behind the plate amplifier's output impedance
rap vcm ap 20k
ran vcm an 20k
rbp vcm bp 20k
rbn vcm bn 20k
cap ap 0 2p
can an 0 2p
cbp bp 0 2p
cbn bn 0 2p

xdut ap an bp bn ha1t ha1b ha2t ha2b hb1t hb1b hb2t hb2b vcm ibr init hold
+ p2 p1s1b p1s2b p1s3b p1s4b sa sb vdd 0 ripple_loop

* hold plate loads, the wiring and the correction transconductor of each plate amplifier
* the drains sit on the supply instead of the folding nodes, which only moves the small gate-drain overlap.
cwireha1t ha1t 0 20f
cwireha1b ha1b 0 20f
cwireha2t ha2t 0 20f
cwireha2b ha2b 0 20f
cwirehb1t hb1t 0 20f
cwirehb1b hb1b 0 20f
cwirehb2t hb2t 0 20f
cwirehb2b hb2b 0 20f
xma1t vdd ha1t ca1t 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xma1b vdd ha1b ca1b 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xma2t vdd ha2t ca2t 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xma2b vdd ha2b ca2b 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xra1t ca1t csa 0 sky130_fd_pr__res_high_po w=0.35 l=2.5
xra1b ca1b csa 0 sky130_fd_pr__res_high_po w=0.35 l=2.5
xra2t ca2t csa 0 sky130_fd_pr__res_high_po w=0.35 l=2.5
xra2b ca2b csa 0 sky130_fd_pr__res_high_po w=0.35 l=2.5
itaila csa 0 36u
xmb1t vdd hb1t cb1t 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmb1b vdd hb1b cb1b 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmb2t vdd hb2t cb2t 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmb2b vdd hb2b cb2b 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrb1t cb1t csb 0 sky130_fd_pr__res_high_po w=0.35 l=2.5
xrb1b cb1b csb 0 sky130_fd_pr__res_high_po w=0.35 l=2.5
xrb2t cb2t csb 0 sky130_fd_pr__res_high_po w=0.35 l=2.5
xrb2b cb2b csb 0 sky130_fd_pr__res_high_po w=0.35 l=2.5
itailb csb 0 36u

* both pairs of each amplifier start 100 mV off in common, with no difference
* the pairs float in the operating point, since P2 is low at zero time.
.ic v(ha1t)={vdd/2+0.1} v(ha1b)={vdd/2} v(ha2t)={vdd/2+0.1} v(ha2b)={vdd/2}
.ic v(hb1t)={vdd/2+0.1} v(hb1b)={vdd/2} v(hb2t)={vdd/2+0.1} v(hb2b)={vdd/2}

.save v(ha1t) v(ha1b) v(ha2t) v(ha2b) v(hb1t) v(hb1b) v(hb2t) v(hb2b)

.control
set num_threads=1
tran 10n 150u 0 100n
let hold_a_cm = (v(ha1t) - v(ha1b) + v(ha2t) - v(ha2b)) / 2
let hold_b_cm = (v(hb1t) - v(hb1b) + v(hb2t) - v(hb2b)) / 2
let hold_a_diff = v(ha1t) - v(ha1b) - v(ha2t) + v(ha2b)
let hold_b_diff = v(hb1t) - v(hb1b) - v(hb2t) + v(hb2b)
linearize hold_a_cm hold_b_cm hold_a_diff hold_b_diff
set wr_singlescale
set wr_vecnames
wrdata hold_cm.dat hold_a_cm hold_b_cm hold_a_diff hold_b_diff
.endc
.end
