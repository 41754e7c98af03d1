norspin self-test, healthy and with the stimulus line held low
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
* hall voltage on both plates, volts
.param hall=0
vhalla ha 0 {hall}
vhallb hb 0 {hall}

* healthy test from 200 us; from 378 us the bench holds stim low and tests again at 390 us
vtest test_i 0 pwl(0 0 200u 0 200.002u {vdd} 376u {vdd} 376.002u 0 390u 0 390.002u {vdd})
rtest test_i test 1k
vholdforce hold_force_a 0 0
vstimallow stim_allow_a 0 pwl(0 {vdd} 378u {vdd} 378.002u 0)

.save v(outp) v(outn) v(pass) v(strobe) v(stim) v(test)

.control
set num_threads=1
* the bridges would force trtol to 1 for every device, which triples the run time
set xtrtol=7
tran 20n 566u 0 100n
let vout = v(outp) - v(outn)
let pass = v(pass)
let strobe = v(strobe)
let stim = v(stim)
let test = v(test)
linearize vout pass strobe stim test
set wr_singlescale
set wr_vecnames
wrdata selftest.dat vout pass strobe stim test
.endc
.end
