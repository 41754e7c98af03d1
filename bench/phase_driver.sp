norspin phase driver alone, transfer and bias drives
.include ip/phase_driver.sp
.include bench/phases.sp

vvdd vdd 0 {vdd}
xphases clk s1 s2 s3 s4 c1 c2 sela selb 0 phases
xdut clk s1 s2 s3 s4 c1 c2 sela selb sk1 sk2 sk3 sk4 bk1 bk2 bk3 bk4 ch1 ch1b ch2 ch2b db dbb
+ p1 p1b p2 p2b p1s1 p1s2 p1s3 p1s4 p1s1b p1s2b p1s3b p1s4b sa sab sb sbb vdd 0 phase_driver

* gate loads of the channel, both spinning matrices and plate amplifiers and the ripple loop
* (the sense and bias loads grew by 1.44 when the matrices' nfets went from 0.15 to 0.18 um long
* at the same W/L)
csk1 sk1 0 108f
csk2 sk2 0 108f
csk3 sk3 0 108f
csk4 sk4 0 108f
cbk1 bk1 0 533f
cbk2 bk2 0 533f
cbk3 bk3 0 533f
cbk4 bk4 0 533f
cch1 ch1 0 130f
cch2 ch2 0 130f
cdb db 0 15f
cp2 p2 0 15f
cp1s1b p1s1b 0 6f
cp1s2b p1s2b 0 6f
cp1s3b p1s3b 0 6f
cp1s4b p1s4b 0 6f
csa sa 0 5f
csb sb 0 5f

.save v(p2) v(sk1) v(sk2) v(sk3) v(sk4) v(bk1) v(bk2) v(bk3) v(bk4)

.control
set num_threads=1
* the step limit resolves a pulse of a few nanoseconds
tran 0.5n 52u 0 0.5n
let p2 = v(p2)
let sk1 = v(sk1)
let sk2 = v(sk2)
let sk3 = v(sk3)
let sk4 = v(sk4)
let bk1 = v(bk1)
let bk2 = v(bk2)
let bk3 = v(bk3)
let bk4 = v(bk4)
set wr_singlescale
set wr_vecnames
wrdata phase_driver.dat p2 sk1 sk2 sk3 sk4 bk1 bk2 bk3 bk4
.endc
.end
