norspin plate stimulus at the amplifier inputs, both polarities, and a hall reference
.include ip/bias.sp
.include ip/phase_driver.sp
.include ip/spin_matrix.sp
.include bench/hall_plate.sp
.include bench/phases.sp

vvdd vdd 0 {vdd}
ven en_i 0 pwl(0 0 2n {vdd})
ren en_i en 1k
iref vdd iref 10u
xphases clk s1 s2 s3 s4 c1 c2 sela selb 0 phases

* bias, its block outputs into diode-like loads
xbias vdd 0 en iref iplatea iplateb stimsrca stimsnka stimsrcb stimsnkb vcm ready iba ibb ibs ibr bias
vloada iba 0 0.6
vloadb ibb 0 0.6
vloads ibs 0 0.6
vloadr ibr 0 0.6

xdrive clk s1 s2 s3 s4 c1 c2 sela selb sk1 sk2 sk3 sk4 bk1 bk2 bk3 bk4 ch1 ch1b ch2 ch2b db dbb
+ p1 p1b p2 p2b p1s1 p1s2 p1s3 p1s4 p1s1b p1s2b p1s3b p1s4b sa sab sb sbb vdd 0 phase_driver

* stimulus off to 20 us, polarity low to 40 us, high to 60 us, then off with 1 mV of hall voltage
vstim stim_i 0 pwl(0 0 20u 0 20.002u {vdd} 60u {vdd} 60.002u 0)
vpol pol_i 0 pwl(0 0 40u 0 40.002u {vdd} 60u {vdd} 60.002u 0)
rstim stim_i stim 1k
rpol pol_i pol 1k
vhalla ha 0 pwl(0 0 60u 0 60.01u 1m)
vhallb hb 0 pwl(0 0 60u 0 60.01u 1m)

* plates and matrices
xplatea pa1 pa2 pa3 pa4 ha 0 hall_plate
xplateb pb1 pb2 pb3 pb4 hb 0 hall_plate
xspina pa1 pa2 pa3 pa4 iplatea senpa senna stimsrca stimsnka stim pol sk1 sk2 sk3 sk4 bk1 bk2 bk3 bk4 vdd 0 spin_matrix
xspinb pb1 pb2 pb3 pb4 iplateb senpb sennb stimsrcb stimsnkb stim pol sk1 sk2 sk3 sk4 bk1 bk2 bk3 bk4 vdd 0 spin_matrix

* amplifier inputs, 5.1 pF each into a held input node
cinpa senpa vin 5.1p
cinna senna vin 5.1p
cinpb senpb vin 5.1p
cinnb sennb vin 5.1p
vin vin 0 {vdd/2}

.save v(senpa) v(senna) v(senpb) v(sennb) v(c1) v(c2) v(stim) v(pol)

.control
set num_threads=1
tran 10n 80u 0 20n
let va = v(senpa) - v(senna)
let vb = v(senpb) - v(sennb)
let c1 = v(c1)
let c2 = v(c2)
let stim = v(stim)
let pol = v(pol)
linearize va vb c1 c2 stim pol
set wr_singlescale
set wr_vecnames
wrdata stimulus.dat va vb c1 c2 stim pol
.endc
.end
