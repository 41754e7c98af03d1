bias, phase driver and one spinning matrix with a plate
.include /tmp/hdr/tt.spice
.include ../../ip/bias.sp
.include ../../ip/phase_driver.sp
.include ../../ip/spin_matrix.sp
.include ../hall_plate.sp
.include ../phases.sp
vvdd vdd 0 {vdd}
ven en_i 0 pwl(0 0 2n {vdd})
ren en_i en 1k
iref vdd iref 10u
xph clk s1 s2 s3 s4 c1 c2 sela selb 0 phases
xbias vdd 0 en iref ipa ipb stsrca stsnka stsrcb stsnkb vcm ready iba ibb ibs ibr bias
rbia iba 0 60k
rbib ibb 0 60k
rbis ibs 0 60k
rbir ibr 0 60k
rplb ipb 0 1k
xpd clk s1 s2 s3 s4 c1 c2 sela selb sk1 sk2 sk3 sk4 bk1 bk2 bk3 bk4 ch1 ch1b ch2 ch2b db dbb p1 p1b p2 p2b p1s1 p1s2 p1s3 p1s4 p1s1b p1s2b p1s3b p1s4b sa sab sb sbb vdd 0 phase_driver
vstim stim 0 pwl(0 0 20u 0 20.01u {vdd})
vpol pol 0 pwl(0 0 30u 0 30.01u {vdd})
vh h 0 0
xpl t1 t2 t3 t4 h 0 hall_plate
vm1 q1 t1 0
vm2 q2 t2 0
vm3 q3 t3 0
vm4 q4 t4 0
xsm q1 q2 q3 q4 ipa senp senn stsrca stsnka stim pol sk1 sk2 sk3 sk4 bk1 bk2 bk3 bk4 vdd 0 spin_matrix
xsnkb stsnkb 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
cinp senp x 5.5p
cinn senn x 5.5p
vx x 0 0.9
.control
set num_threads=1
tran 20n 40u
let ip = (abs(i(vm1))+abs(i(vm2))+abs(i(vm3))+abs(i(vm4)))/2
meas tran ipmin min ip from=10u to=20u
meas tran ipavg avg ip from=10u to=20u
let vs = v(senp)-v(senn)
meas tran vs1 avg vs from=10.5u to=12.4u
meas tran vs2 avg vs from=13u to=14.9u
meas tran vs1s avg vs from=20.5u to=22.4u
meas tran vs2s avg vs from=23u to=24.9u
meas tran vs1p avg vs from=30.5u to=32.4u
meas tran vcmsen avg v(senp) from=10.5u to=12.4u
meas tran vtop max v(ipa) from=10u to=20u
meas tran vterm max v(q1) from=10u to=20u
let vdsmain = v(vdd) - v(xbias.ypa)
let vdscasc = v(xbias.ypa) - v(ipa)
meas tran vdsmainmin min vdsmain from=10u to=20u
meas tran vdscascmin min vdscasc from=10u to=20u
.endc
.end
