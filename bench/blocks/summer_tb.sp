summer block bench: gain per path, settling, supply current, output common mode, overload recovery
.include /tmp/hdr/tt.spice
.include ../../ip/summer.sp
.include ../../ip/comparator.sp

.param step=0.075

* supplies and bias, the summer and its comparator load on their own sources
vdd vdd 0 {vdd}
vdds vdds 0 {vdd}
vddc vddc 0 {vdd}
vcmsrc vcms 0 {vdd/2}
rcm vcms vcm 1k
ib vdd ib 10u

* plate amplifier outputs, A steps at 10 us and B at 30 us
vap ap0 0 pwl(0 {vdd/2} 10u {vdd/2} 10.01u {vdd/2+step/2})
van an0 0 pwl(0 {vdd/2} 10u {vdd/2} 10.01u {vdd/2-step/2})
vbp bp0 0 pwl(0 {vdd/2} 30u {vdd/2} 30.01u {vdd/2+step/2})
vbn bn0 0 pwl(0 {vdd/2} 30u {vdd/2} 30.01u {vdd/2-step/2})
rap ap0 ap 100
ran an0 an 100
rbp bp0 bp 100
rbn bn0 bn 100

x1 ap an bp bn outp outn vcm ib vdds 0 summer

* overload recovery, two more summers on their own supplies
* Summer 2 gets a 200 kHz square wave of +-0.35 V on A for 60 us. Summer 3
* gets the overload seen in the channel at tt, seed 7, where the output
* common mode of plate amplifier B also fell to 0.15 V. Both then get small
* signals (A at +25 mV, B at -10 mV, 90 mV out) from 60 us.
vsq square 0 pulse(0 1 0 10n 10n 2.49u 5u)
bap2 ap2s 0 v = {vdd/2} + 0.5*(time < 60u ? 0.7*v(square) - 0.347 : 0.025)
ban2 an2s 0 v = {vdd/2} - 0.5*(time < 60u ? 0.7*v(square) - 0.347 : 0.025)
bbp2 bp2s 0 v = {vdd/2} + 0.5*(time < 60u ? 0 : -0.01)
bbn2 bn2s 0 v = {vdd/2} - 0.5*(time < 60u ? 0 : -0.01)
bap3 ap3s 0 v = {vdd/2} + 0.5*(time < 60u ? 0.026 + 0.094*v(square) : 0.025)
ban3 an3s 0 v = {vdd/2} - 0.5*(time < 60u ? 0.026 + 0.094*v(square) : 0.025)
bbp3 bp3s 0 v = (time > 50u && time < 60u ? 0.15 : {vdd/2}) + 0.5*(time < 60u ? 0.26*v(square) - 0.13 : -0.01)
bbn3 bn3s 0 v = (time > 50u && time < 60u ? 0.15 : {vdd/2}) - 0.5*(time < 60u ? 0.26*v(square) - 0.13 : -0.01)
rap2 ap2s ap2 100
ran2 an2s an2 100
rbp2 bp2s bp2 100
rbn2 bn2s bn2 100
rap3 ap3s ap3 100
ran3 an3s an3 100
rbp3 bp3s bp3 100
rbn3 bn3s bn3 100
ib2 vdd ib2 10u
ib3 vdd ib3 10u
vdds2 vdds2 0 {vdd}
vdds3 vdds3 0 {vdd}
x2 ap2 an2 bp2 bn2 outp2 outn2 vcm ib2 vdds2 0 summer
x3 ap3 an3 bp3 bn3 outp3 outn3 vcm ib3 vdds3 0 summer

* loads, with the comparator held in reset
cl1 outp 0 2p
cl2 outn 0 2p
vthp thp0 0 {vdd/2+0.0375}
vthn thn0 0 {vdd/2-0.0375}
rthp thp0 thp 1k
rthn thn0 thn 1k
rpol 0 pol 1k
rstb 0 stb 1k
xc outp outn thp thn pol stb cmp vddc 0 comparator
cl3 outp2 0 2p
cl4 outn2 0 2p
cl5 outp3 0 2p
cl6 outn3 0 2p
xc2 outp2 outn2 thp thn pol stb cmp2 vddc 0 comparator
xc3 outp3 outn3 thp thn pol stb cmp3 vddc 0 comparator
* The comparator's output latch is symmetric and has no reset, so the
* operating point is steered away from its balanced state.
.nodeset v(cmp)=0 v(xc.qb)={vdd} v(cmp2)=0 v(xc2.qb)={vdd} v(cmp3)=0 v(xc3.qb)={vdd}

.control
set num_threads=1
op

* The body of res_xhigh_po depends on node voltages, so an operating point
* far outside the rails is checked for before the transient.
let opmax = 0
foreach node outp outn vcm x1.sump x1.sumn x1.x1 x1.x2 x1.fbp x1.fbn x1.vs x1.tail x1.cn x1.cd x1.xrfp.t1 x1.xrfp.t2 x1.xrfn.t1 x1.xrfn.t2 x1.xrcp.t1 x1.xrcn.t2 x1.xrap.t2
let opmax = opmax + (abs(v($node)) - opmax)*(abs(v($node)) gt opmax)
end
print opmax

tran 5n 80u 0 20n
let vd = v(outp) - v(outn)
let vc = (v(outp) + v(outn))/2 - v(vcm)
meas tran v0 avg vd from=8u to=10u
meas tran va10 find vd at=20u
meas tran vaf avg vd from=29u to=30u
meas tran vb10 find vd at=40u
meas tran vbf avg vd from=49u to=50u
meas tran vamax max vd from=10u to=30u
meas tran vbmax max vd from=30u to=50u
meas tran idd avg i(vdds) from=5u to=10u
meas tran cm0 avg vc from=5u to=10u
meas tran cmfs avg vc from=45u to=50u
meas tran outp_fs avg v(outp) from=45u to=50u
meas tran outn_fs avg v(outn) from=45u to=50u

let sa = v(ap0) - v(an0)
let sb = v(bp0) - v(bn0)
meas tran sa0 avg sa from=8u to=10u
meas tran sa1 avg sa from=29u to=30u
meas tran sb0 avg sb from=29u to=30u
meas tran sb1 avg sb from=49u to=50u
let gain_a = (vaf - v0)/(sa1 - sa0)
let gain_b = (vbf - vaf)/(sb1 - sb0)
let settle_a_pct = 100*abs(vaf - va10)/(vaf - v0)
let settle_b_pct = 100*abs(vbf - vb10)/(vbf - vaf)
let over_a_pct = 100*(vamax - vaf)/(vaf - v0)
let over_b_pct = 100*(vbmax - vbf)/(vbf - vaf)
let idd_summer_ua = -idd*1e6
let offset_out_mv = v0*1e3
let vcm_out_err_mv = cm0*1e3
let vcm_out_err_fs_mv = cmfs*1e3
let band_a = v0 + 0.998*(vaf - v0)
let band_b = vaf + 0.998*(vbf - vaf)
meas tran ta when vd=$&band_a rise=last
meas tran tb when vd=$&band_b rise=last
let settle_a_us = (ta - 10u)*1e6
let settle_b_us = (tb - 30u)*1e6
print settle_a_us settle_b_us
print gain_a gain_b settle_a_pct settle_b_pct over_a_pct over_b_pct
print idd_summer_ua offset_out_mv vcm_out_err_mv vcm_out_err_fs_mv
meas tran vcm_bench avg v(vcm) from=45u to=50u
let swing_p_v = outp_fs - vcm_bench
let swing_n_v = outn_fs - vcm_bench
print swing_p_v swing_n_v

* recovery, the last time each output leaves 2 mV around its settled value
* The settled value is printed too, since an output stuck at zero would
* also count as settled. It should be near 90 mV.
let vo2 = v(outp2) - v(outn2)
meas tran settled2 avg vo2 from=76u to=80u
let away2 = abs(vo2 - settled2) gt 2m
meas tran tlast2 when away2=0.5 fall=last from=60u to=80u
let recovery_2_us = (tlast2 - 60u)*1e6
let settled_2_mv = settled2*1e3

let vo3 = v(outp3) - v(outn3)
meas tran settled3 avg vo3 from=76u to=80u
let away3 = abs(vo3 - settled3) gt 2m
meas tran tlast3 when away3=0.5 fall=last from=60u to=80u
let recovery_3_us = (tlast3 - 60u)*1e6
let settled_3_mv = settled3*1e3

print recovery_2_us settled_2_mv recovery_3_us settled_3_mv
.endc
.end
