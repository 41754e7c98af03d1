norspin start-up, a 10 us supply ramp with enable high, then enable alone
.include ip/bias.sp
.include ip/phase_driver.sp
.include ip/spin_matrix.sp
.include ip/plate_amp.sp
.include ip/summer.sp
.include ip/ripple_loop.sp
.include ip/comparator.sp
.include ip/norspin.sp
.include bench/channel_env.inc

* supply ramped from zero with enable tied high; enable off at 60 us and on again at 80 us
* the supply only ever rises, because icarus can not follow ngspice back in time after a rejected step
vvdd vdd 0 pwl(0 0 10u {vdd})
ven en_i 0 pwl(0 0 10u {vdd} 60u {vdd} 60.002u 0 80u 0 80.002u {vdd})
ren en_i en 1k
* full-scale field on both plates, so the loop must remove a release with field
vhalla ha 0 1.5m
vhallb hb 0 1.5m
vtest test 0 0
vholdforce hold_force_a 0 0
vstimallow stim_allow_a 0 {vdd}

.save v(vdd) v(ready) v(init) v(xdut.vcm) v(xdut.ap) v(xdut.an) v(xdut.bp) v(xdut.bn) v(outp) v(outn)
+ v(xdut.xampa.xp) v(xdut.xampa.xn) v(xdut.xampb.xp) v(xdut.xampb.xn)
+ i(vpa1) i(vpa2) i(vpa3) i(vpa4) i(vpb1) i(vpb2) i(vpb3) i(vpb4)

.control
set num_threads=1
* the bridges would force trtol to 1 for every device, which triples the run time
set xtrtol=7
tran 20n 155u 0 100n
let supply = v(vdd)
let ready = v(ready)
let init = v(init)
let vcm = v(xdut.vcm)
let cm_a = (v(xdut.ap) + v(xdut.an)) / 2
let cm_b = (v(xdut.bp) + v(xdut.bn)) / 2
let cm_out = (v(outp) + v(outn)) / 2
let in_a = (v(xdut.xampa.xp) + v(xdut.xampa.xn)) / 2
let in_b = (v(xdut.xampb.xp) + v(xdut.xampb.xn)) / 2
let ipa = (abs(i(vpa1)) + abs(i(vpa2)) + abs(i(vpa3)) + abs(i(vpa4))) / 2
let ipb = (abs(i(vpb1)) + abs(i(vpb2)) + abs(i(vpb3)) + abs(i(vpb4))) / 2
let va = v(xdut.ap) - v(xdut.an)
let vb = v(xdut.bp) - v(xdut.bn)
linearize supply ready init vcm cm_a cm_b cm_out in_a in_b ipa ipb va vb
set wr_singlescale
set wr_vecnames
wrdata startup.dat supply ready init vcm cm_a cm_b cm_out in_a in_b ipa ipb va vb
.endc
.end
