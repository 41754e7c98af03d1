norspin channel, closed-loop plate steps at gain 600
.include ip/bias.sp
.include ip/phase_driver.sp
.include ip/spin_matrix.sp
.include ip/plate_amp.sp
.include ip/summer.sp
.include ip/ripple_loop.sp
.include ip/comparator.sp
.include ip/norspin.sp
.include bench/hall_plate.sp
.include bench/phases.sp
.include bench/sequencer.inc

vvdd vdd 0 {vdd}
ven en_i 0 pwl(0 0 2n {vdd})
ren en_i en 1k
iref vdd iref 10u
xphases clk s1 s2 s3 s4 c1 c2 sela selb 0 phases
vth thp_i thn_i 75m
vthcm thn_i 0 {vdd/2-37.5m}
rthp thp_i thp 1k
rthn thn_i thn 1k

* plate a enabled with full-scale field, then the steps
vhalla ha 0 pwl(0 1.5m 100u 1.5m 100.01u 0 300u 0 300.01u 1.5m 340u 1.5m 340.01u -1.5m)
vhallb hb 0 pwl(0 0 320u 0 320.01u 1.5m 340u 1.5m 340.01u -1.5m)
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

* loop held open until 60 us, no self-test
vtest test 0 0
vholdforce hold_force_a 0 pwl(0 {vdd} 60u {vdd} 60.002u 0)
vstimallow stim_allow_a 0 {vdd}

xdut vdd 0 en iref pa1 pa2 pa3 pa4 pb1 pb2 pb3 pb4 clk s1 s2 s3 s4 c1 c2 sela selb thp thn outp outn
+ ready init hold stim pol strobe cmp norspin
coutp outp 0 2p
coutn outn 0 2p

.save v(outp) v(outn) v(xdut.ap) v(xdut.an) v(xdut.bp) v(xdut.bn) v(ha) v(hb) i(vvdd)
+ i(vpa1) i(vpa2) i(vpa3) i(vpa4) i(vpb1) i(vpb2) i(vpb3) i(vpb4)

.control
set num_threads=1
tran 20n 360u
let vout = v(outp) - v(outn)
let va = v(xdut.ap) - v(xdut.an)
let vb = v(xdut.bp) - v(xdut.bn)
let idd = -i(vvdd)
let ipa = (abs(i(vpa1)) + abs(i(vpa2)) + abs(i(vpa3)) + abs(i(vpa4))) / 2
let ipb = (abs(i(vpb1)) + abs(i(vpb2)) + abs(i(vpb3)) + abs(i(vpb4))) / 2
let hall_a = v(ha)
let hall_b = v(hb)
linearize vout va vb idd ipa ipb hall_a hall_b
set wr_singlescale
set wr_vecnames
wrdata channel.dat vout va vb idd ipa ipb hall_a hall_b
.endc
.end
