phase driver alone
.include /tmp/hdr/tt.spice
.include ../phases.sp
.include ../../ip/phase_driver.sp
vvdd vdd 0 {vdd}
xph clk s1 s2 s3 s4 c1 c2 sela selb 0 phases
xpd clk s1 s2 s3 s4 c1 c2 sela selb sk1 sk2 sk3 sk4 bk1 bk2 bk3 bk4 ch1 ch1b ch2 ch2b db dbb p1 p1b p2 p2b p1s1 p1s2 p1s3 p1s4 p1s1b p1s2b p1s3b p1s4b sa sab sb sbb vdd 0 phase_driver
* switch gate loads
cbk1 bk1 0 0.3p
cbk2 bk2 0 0.3p
cbk3 bk3 0 0.3p
cbk4 bk4 0 0.3p
.control
set num_threads=1
tran 20n 22u
meas tran s1fall when v(sk1)=0.9 fall=2
meas tran bk1fall when v(bk1)=0.9 fall=2
let stretch = (bk1fall - s1fall)*1e9
print stretch
meas tran p2rise when v(p2)=0.9 rise=1
meas tran p2fall when v(p2)=0.9 fall=1
meas tran p1rise when v(p1)=0.9 rise=1 from=1.1u
meas tran p1fall when v(p1)=0.9 fall=1 from=2u
meas tran c1fall when v(ch1)=0.9 fall=1
meas tran p1s1r when v(p1s1)=0.9 rise=1
meas tran p1s1f when v(p1s1)=0.9 fall=1
meas tran dbr when v(db)=0.9 rise=1 from=2u
meas tran dbf when v(db)=0.9 fall=1 from=2u
meas tran idd avg i(vvdd) from=10u to=20u
.endc
.end
