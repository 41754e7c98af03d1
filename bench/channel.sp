norspin channel, closed-loop plate steps at gain 600
.include ip/bias.sp
.include ip/phase_driver.sp
.include ip/spin_matrix.sp
.include ip/plate_amp.sp
.include ip/summer.sp
.include ip/ripple_loop.sp
.include ip/comparator.sp
.include ip/norspin.sp
.include bench/channel_env.inc

vvdd vdd 0 {vdd}
ven en_i 0 pwl(0 0 2n {vdd})
ren en_i en 1k

* both plates enabled at zero field, so each loop-open level is its own amplifier's offset term
vhalla ha 0 pwl(0 0 300u 0 300.01u 1.5m 340u 1.5m 340.01u -1.5m)
vhallb hb 0 pwl(0 0 320u 0 320.01u 1.5m 340u 1.5m 340.01u -1.5m)

* loop held open until 60 us, no self-test
vtest test 0 0
vholdforce hold_force_a 0 pwl(0 {vdd} 60u {vdd} 60.002u 0)
vstimallow stim_allow_a 0 {vdd}


.save v(outp) v(outn) v(xdut.ap) v(xdut.an) v(xdut.bp) v(xdut.bn) v(ha) v(hb) i(vvdd)
+ i(vpa1) i(vpa2) i(vpa3) i(vpa4) i(vpb1) i(vpb2) i(vpb3) i(vpb4)
.save v(xdut.ha1t) v(xdut.ha1b) v(xdut.ha2t) v(xdut.ha2b) v(xdut.hb1t) v(xdut.hb1b) v(xdut.hb2t) v(xdut.hb2b)

.control
set num_threads=1
* the bridges would force trtol to 1 for every device, which triples the run time
set xtrtol=7
tran 20n 360u 0 100n
let vout = v(outp) - v(outn)
let va = v(xdut.ap) - v(xdut.an)
let vb = v(xdut.bp) - v(xdut.bn)
let idd = -i(vvdd)
let ipa = (abs(i(vpa1)) + abs(i(vpa2)) + abs(i(vpa3)) + abs(i(vpa4))) / 2
let ipb = (abs(i(vpb1)) + abs(i(vpb2)) + abs(i(vpb3)) + abs(i(vpb4))) / 2
let hall_a = v(ha)
let hall_b = v(hb)
let hold_a_cm = (v(xdut.ha1t) - v(xdut.ha1b) + v(xdut.ha2t) - v(xdut.ha2b)) / 2
let hold_b_cm = (v(xdut.hb1t) - v(xdut.hb1b) + v(xdut.hb2t) - v(xdut.hb2b)) / 2
linearize vout va vb idd ipa ipb hall_a hall_b hold_a_cm hold_b_cm
set wr_singlescale
set wr_vecnames
wrdata channel.dat vout va vb idd ipa ipb hall_a hall_b hold_a_cm hold_b_cm
.endc
.end
