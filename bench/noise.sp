norspin input-referred noise, switches held in s1, an estimate from .noise
.include ip/bias.sp
.include ip/phase_driver.sp
.include ip/spin_matrix.sp
.include ip/plate_amp.sp
.include ip/summer.sp
.include ip/ripple_loop.sp
.include ip/comparator.sp
.include ip/norspin.sp
.include bench/hall_plate.sp

vvdd vdd 0 {vdd}
ven en 0 {vdd}
iref vdd iref 10u

* phases frozen in s1, sampling, loop held
vclk clk 0 0
vs1 s1 0 {vdd}
vs2 s2 0 0
vs3 s3 0 0
vs4 s4 0 0
vc1 c1 0 {vdd}
vc2 c2 0 0
vsela sela 0 {vdd}
vselb selb 0 0
vinit init 0 0
vhold hold 0 {vdd}
vstim stim 0 0
vpol pol 0 0
vstrobe strobe 0 0
vth thp thn 75m
vthcm thn 0 {vdd/2-37.5m}

* one field on both plates, so the noise is referred to the channel gain
vhall h 0 dc 0 ac 1
xplatea pa1 pa2 pa3 pa4 h 0 hall_plate
xplateb pb1 pb2 pb3 pb4 h 0 hall_plate

xdut vdd 0 en iref pa1 pa2 pa3 pa4 pb1 pb2 pb3 pb4 clk s1 s2 s3 s4 c1 c2 sela selb thp thn outp outn
+ ready init hold stim pol strobe cmp norspin
coutp outp 0 2p
coutn outn 0 2p

.control
set num_threads=1
* the chopper moves the signal band to 200 khz, so the density there is the estimate
noise v(outp,outn) vhall lin 1 200k 200k
let vn_nv = inoise_spectrum * 1e9
print vn_nv
.endc
.end
