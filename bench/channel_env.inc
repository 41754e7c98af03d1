* whole-channel surroundings: reference, phases, threshold, plates, sequencer, output load
.include hall_plate.sp
.include phases.sp
.include sequencer.inc

iref vdd iref 10u
xphases clk s1 s2 s3 s4 c1 c2 sela selb 0 phases
vth thp_i thn_i 75m
vthcm thn_i 0 {vdd/2-37.5m}
rthp thp_i thp 1k
rthn thn_i thn 1k

* plates, with ammeters at their terminals
xplatea ta1 ta2 ta3 ta4 ha 0 hall_plate
xplateb tb1 tb2 tb3 tb4 hb 0 hall_plate
vpa1 pa1 ta1 0
vpa2 pa2 ta2 0
vpa3 pa3 ta3 0
vpa4 pa4 ta4 0
vpb1 pb1 tb1 0
vpb2 pb2 tb2 0
vpb3 pb3 tb3 0
vpb4 pb4 tb4 0

xdut vdd 0 en iref pa1 pa2 pa3 pa4 pb1 pb2 pb3 pb4 clk s1 s2 s3 s4 c1 c2 sela selb thp thn outp outn
+ ready init hold stim pol strobe cmp norspin
coutp outp 0 2p
coutn outn 0 2p

* the summer is unbiased while EN is low, and without a start on its summing nodes and feedback
* ends the operating point search drives the res_xhigh_po voltage coefficient out of range (the
* feedback ends at ff_cold, mismatch sample 1)
.nodeset v(xdut.xsum.sump)={vdd/2} v(xdut.xsum.sumn)={vdd/2}
.nodeset v(xdut.xsum.fbp)={vdd/2} v(xdut.xsum.fbn)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}
