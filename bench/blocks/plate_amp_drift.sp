plate_amp output offset drift behind the front end
.include /tmp/hdr/ss_cold.spice
.include ../../ip/bias.sp
.include ../../ip/phase_driver.sp
.include ../../ip/spin_matrix.sp
.include ../../ip/plate_amp.sp
.include ../hall_plate.sp
.include ../phases.sp

* senselate=1 drives the sense switches from the bench instead, closing 80 ns after the spin edge,
* when the outgoing bias pair has opened
.param senselate=0 vhold=0.87

* supply, reference, phases and bias
vvdd vdd 0 {vdd}
ven en_i 0 pwl(0 0 2n {vdd})
ren en_i en 1k
iref vdd iref 10u
xphases clk s1 s2 s3 s4 c1 c2 sela selb 0 phases
xbias vdd 0 en iref iplatea iplateb stimsrca stimsnka stimsrcb stimsnkb vcm ready iba ibb ibs ibr bias
rbiasb ibb 0 60k
rbiass ibs 0 60k
rbiasr ibr 0 60k
rplateb iplateb 0 1k
xsinkb stimsnkb 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive clk s1 s2 s3 s4 c1 c2 sela selb skd1 skd2 skd3 skd4 bk1 bk2 bk3 bk4 ch1 ch1b ch2 ch2b db dbb
+ p1 p1b p2 p2b p1s1 p1s2 p1s3 p1s4 p1s1b p1s2b p1s3b p1s4b sa sab sb sbb vdd 0 phase_driver

* sense drives, with the sense gate load on the phase driver outputs
vlate1 skl1 0 pulse(0 {vdd} 109n 2n 2n 2398n 10000n)
vlate2 skl2 0 pulse(0 {vdd} 2609n 2n 2n 2398n 10000n)
vlate3 skl3 0 pulse(0 {vdd} 5109n 2n 2n 2398n 10000n)
vlate4 skl4 0 pulse(0 {vdd} 7609n 2n 2n 2398n 10000n)
bsense1 sk1 0 v = {senselate} > 0.5 ? v(skl1) : v(skd1)
bsense2 sk2 0 v = {senselate} > 0.5 ? v(skl2) : v(skd2)
bsense3 sk3 0 v = {senselate} > 0.5 ? v(skl3) : v(skd3)
bsense4 sk4 0 v = {senselate} > 0.5 ? v(skl4) : v(skd4)
csense1 skd1 0 0.1p
csense2 skd2 0 0.1p
csense3 skd3 0 0.1p
csense4 skd4 0 0.1p

* plate at zero field
vstim stim 0 0
vpol pol 0 0
vhall hall 0 0
xplate t1 t2 t3 t4 hall 0 hall_plate
xspin t1 t2 t3 t4 iplatea senp senn stimsrca stimsnka stim pol sk1 sk2 sk3 sk4 bk1 bk2 bk3 bk4 vdd 0 spin_matrix
cwiresenp senp 0 30f
cwiresenn senn 0 30f

* init released in the second half of a clock, hold nodes fixed at the integrator level
vinit initsource 0 pwl(0 {vdd} 21.25u {vdd} 21.252u 0)
rinit initsource init 1k
vh1t h1t 0 {vhold}
vh1b h1b 0 {vhold}
vh2t h2t 0 {vhold}
vh2b h2b 0 {vhold}

xamp senp senn ap an h1t h1b h2t h2b vcm iba init ch1 ch1b ch2 ch2b db dbb vdd 0 plate_amp

* summer inputs and wiring
cwireap ap 0 50f
cwirean an 0 50f
rloadp ap vcm 1meg
rloadn an vcm 1meg
cloadp ap 0 1p
cloadn an 0 1p

.control
set num_threads=1
save v(senp) v(senn) v(xamp.xp) v(xamp.xn) v(xamp.prp) v(xamp.prn) v(xamp.fp) v(xamp.fn) v(xamp.op) v(xamp.on) v(xamp.trim) v(ap) v(an)
tran 1n 300u 0 10n
let amplifier = v(xamp.op) - v(xamp.on)
let input = v(senp) - v(senn)
let nodes = v(xamp.xp) - v(xamp.xn)
let wells = v(xamp.prp) - v(xamp.prn)

* OTA offset over whole spin periods, 20 us after release and at the end
meas tran early avg amplifier from=40u to=50u
meas tran late avg amplifier from=280u to=290u
let earlyuv = early*1e6
let lateuv = late*1e6
let rate = (lateuv - earlyuv)/240
echo "offset_early_plate_amp_uv = $&earlyuv"
echo "offset_late_plate_amp_uv = $&lateuv"
echo "drift_plate_amp_uv_per_us = $&rate"

* the front end's spin edges as the amplifier sees them
meas tran inputhigh max input from=280u to=290u
meas tran inputlow min input from=280u to=290u
meas tran nodeshigh max nodes from=280u to=290u
meas tran nodeslow min nodes from=280u to=290u
meas tran wellsearly avg wells from=40u to=50u
meas tran wellslate avg wells from=280u to=290u
let glitchhigh = inputhigh*1e3
let glitchlow = inputlow*1e3
let excursionhigh = nodeshigh*1e3
let excursionlow = nodeslow*1e3
let wellsshift = (wellslate - wellsearly)*1e3
echo "input_glitch_mv = $&glitchhigh $&glitchlow"
echo "input_node_excursion_mv = $&excursionhigh $&excursionlow"
echo "well_difference_shift_mv = $&wellsshift"
.endc

.end
