comparator block bench: decisions 10 mV about the threshold in both polarities, trip points
.include ../../ip/comparator.sp

* supplies and threshold
vdd vdd 0 {vdd}
vthp thp0 0 {vdd/2+0.0375}
vthn thn0 0 {vdd/2-0.0375}
rthp thp0 thp 1k
rthn thn0 thn 1k

* differential input, one value per strobe period, then two slow ramps
* through the threshold (1 mV per strobe) for the trip points
vdiff d 0 pwl(0 0.085 4.99u 0.085 5u 0.065 9.99u 0.065 10u 0.9 14.99u 0.9
+ 15u -0.9 19.99u -0.9 20u -0.065 24.99u -0.065 25u -0.085 29.99u -0.085
+ 30u 0.9 34.99u 0.9 35u -0.9 39.99u -0.9 40u 0.0695 95u 0.0805
+ 95.01u -0.9 99.99u -0.9 100u -0.0805 155u -0.0695)
binp inp0 0 v={vdd/2} + v(d)/2
binn inn0 0 v={vdd/2} - v(d)/2

* summer outputs, 2 pF each behind 1 kohm
rinp inp0 inp 1k
rinn inn0 inn 1k
cinp inp 0 2p
cinn inn 0 2p

* controls behind 1 kohm, polarity high from 20 us to 40 us and after 95 us
vpol pol0 0 pwl(0 0 19.99u 0 20u {vdd} 39.99u {vdd} 40u 0 94.99u 0 95u {vdd})
vstb stb0 0 pulse(0 {vdd} 2.5u 2n 2n 2.498u 5u)
rpol pol0 pol 1k
rstb stb0 stb 1k

xc inp inn thp thn pol stb cmp vdd 0 comparator

* the whole-channel benches' integration settings: trapezoidal, default tolerances, 100 ns step limit
.option method=trap trtol=7
ccmp cmp 0 10f

.control
set num_threads=1
tran 2n 155u 0 100n
meas tran vsup avg v(vdd) from=0 to=155u
let half = vsup/2
let th = v(thp) - v(thn)

* decisions at the end of each strobe and held halfway into the next reset
compose expected values 1 0 1 0 1 0 1 0
let errors = 0
let k = 0
while k lt 8
let tdec = 5u*k + 4.9u
let thold = 5u*k + 7.4u
meas tran cdec find v(cmp) at=$&tdec
meas tran chold find v(cmp) at=$&thold
let decided = cdec gt half
let held = chold gt half
let want = expected[k]
let errors = errors + abs(decided - want) + abs(held - want)
echo "strobe $&k decided $&decided held $&held expected $&want"
let k = k + 1
end
echo "comparator_errors = $&errors"

* trip points from the ramps
meas tran th_bench avg th from=40u to=155u
meas tran t0 when v(cmp)=$&half rise=1 from=40u to=95u
meas tran t1 when v(cmp)=$&half rise=1 from=100u to=155u
meas tran trip0 find v(d) at=$&t0
meas tran trip1 find v(d) at=$&t1
let offset_pol0_mv = (trip0 - th_bench)*1e3
let offset_pol1_mv = (trip1 + th_bench)*1e3
echo "offset_pol0_mv = $&offset_pol0_mv"
echo "offset_pol1_mv = $&offset_pol1_mv"

* supply current in reset and after a decision
meas tran ireset avg i(vdd) from=151u to=152.4u
meas tran idecided avg i(vdd) from=148.5u to=149.9u
let ireset_na = -ireset*1e9
let idecided_na = -idecided*1e9
echo "idd_reset_na = $&ireset_na"
echo "idd_decided_na = $&idecided_na"
.endc
.end
