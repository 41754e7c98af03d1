norspin channel held at zero field for 1 ms, ripple of each plate amplifier over time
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

* both plates at zero field throughout
vhalla ha 0 0
vhallb hb 0 0

* loop held open until 60 us, no self-test
vtest test 0 0
vholdforce hold_force_a 0 pwl(0 {vdd} 60u {vdd} 60.002u 0)
vstimallow stim_allow_a 0 {vdd}

.save v(outp) v(outn) v(xdut.ap) v(xdut.an) v(xdut.bp) v(xdut.bn)
+ v(xdut.ha1t) v(xdut.ha1b) v(xdut.ha2t) v(xdut.ha2b) v(xdut.hb1t) v(xdut.hb1b) v(xdut.hb2t) v(xdut.hb2b)

.control
set num_threads=1
* the bridges would force trtol to 1 for every device, which triples the run time
set xtrtol=7
tran 20n 1m 0 100n
let vout = v(outp) - v(outn)
let va = v(xdut.ap) - v(xdut.an)
let vb = v(xdut.bp) - v(xdut.bn)
let hold_a = v(xdut.ha1t) - v(xdut.ha1b) - v(xdut.ha2t) + v(xdut.ha2b)
let hold_b = v(xdut.hb1t) - v(xdut.hb1b) - v(xdut.hb2t) + v(xdut.hb2b)
let hold_a_cm = (v(xdut.ha1t) - v(xdut.ha1b) + v(xdut.ha2t) - v(xdut.ha2b)) / 2
let hold_b_cm = (v(xdut.hb1t) - v(xdut.hb1b) + v(xdut.hb2t) - v(xdut.hb2b)) / 2
linearize vout va vb hold_a hold_b hold_a_cm hold_b_cm
set wr_singlescale
set wr_vecnames
wrdata drift.dat vout va vb hold_a hold_b hold_a_cm hold_b_cm
.endc
.end
