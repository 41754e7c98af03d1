norspin spin edges after init, sense nodes and ota inputs of both plate amplifiers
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

* zero field, so each sense node holds the same level in every phase
vhalla ha 0 0
vhallb hb 0 0

* loop closed, no self-test
vtest test 0 0
vholdforce hold_force_a 0 0
vstimallow stim_allow_a 0 {vdd}

.save v(init) v(xdut.senpa) v(xdut.senna) v(xdut.senpb) v(xdut.sennb)
.save v(xdut.xampa.xp)
.save v(xdut.xampa.xn)
.save v(xdut.xampb.xp)
.save v(xdut.xampb.xn)
.save v(xdut.sk1) v(xdut.sk2) v(xdut.sk3) v(xdut.sk4) v(xdut.bk1) v(xdut.bk2) v(xdut.bk3) v(xdut.bk4)

.control
set num_threads=1
* the bridges would force trtol to 1 for every device, which triples the run time
set xtrtol=7
* init falls at 18.75 or 21.25 us; every time point after 15 us is written, to keep the edges
tran 20n 30.3u 15u 100n
let init = v(init)
let senpa = v(xdut.senpa)
let senna = v(xdut.senna)
let senpb = v(xdut.senpb)
let sennb = v(xdut.sennb)
let ota_a = v(xdut.xampa.xp) - v(xdut.xampa.xn)
let ota_b = v(xdut.xampb.xp) - v(xdut.xampb.xn)
let sk1 = v(xdut.sk1)
let sk2 = v(xdut.sk2)
let sk3 = v(xdut.sk3)
let sk4 = v(xdut.sk4)
let bk1 = v(xdut.bk1)
let bk2 = v(xdut.bk2)
let bk3 = v(xdut.bk3)
let bk4 = v(xdut.bk4)
set wr_singlescale
set wr_vecnames
wrdata spin_edge.dat init senpa senna senpb sennb ota_a ota_b sk1 sk2 sk3 sk4 bk1 bk2 bk3 bk4
.endc
.end
