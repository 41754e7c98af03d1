ripple_loop block bench: removal per serve period, residual floor, hold droop
.include /tmp/hdr/tt.spice
.include ../../ip/ripple_loop.sp

* holdtest=1 raises HOLD from 90 us to 250 us instead of running 16 serve periods
.param holdtest=0
.param vos_a=1m vos_b=-0.5m vhall_a=1.5m vhall_b=0
.param gain_ota=51 gain_hall=50 gain_corr={1/40}
.csparam holdtest=holdtest
.csparam vos_a=vos_a
.csparam vos_b=vos_b
.csparam gain_ota=gain_ota
.csparam gain_corr=gain_corr
.option reltol=1e-4 gmin=1e-15

* supplies and bias
vdd vdd 0 {vdd}
vcmsrc vcms 0 {vdd/2}
rcm vcms vcm 1k
ib vdd ib 10u

* phases, 50% points as the phase driver places them
vp2 p2_i 0 pulse(0 {vdd} 30n 2n 2n 1217n 10u)
vp2b p2b_i 0 pulse({vdd} 0 30n 2n 2n 1217n 10u)
vp1 p1_i 0 pulse(0 {vdd} 1251n 2n 2n 1247n 2.5u)
vp1b p1b_i 0 pulse({vdd} 0 1251n 2n 2n 1247n 2.5u)
vq1 q1_i 0 pulse(0 {vdd} 1251n 2n 2n 1247n 10u)
vq1b q1b_i 0 pulse({vdd} 0 1251n 2n 2n 1247n 10u)
vq2 q2_i 0 pulse(0 {vdd} 3751n 2n 2n 1247n 10u)
vq2b q2b_i 0 pulse({vdd} 0 3751n 2n 2n 1247n 10u)
vq3 q3_i 0 pulse(0 {vdd} 6251n 2n 2n 1247n 10u)
vq3b q3b_i 0 pulse({vdd} 0 6251n 2n 2n 1247n 10u)
vq4 q4_i 0 pulse(0 {vdd} 8751n 2n 2n 1247n 10u)
vq4b q4b_i 0 pulse({vdd} 0 8751n 2n 2n 1247n 10u)
vsa sa_i 0 pulse(0 {vdd} 1269n 2n 2n 9978n 20u)
vsab sab_i 0 pulse({vdd} 0 1269n 2n 2n 9978n 20u)
vsb sb_i 0 pulse(0 {vdd} 11269n 2n 2n 9978n 20u)
vsbb sbb_i 0 pulse({vdd} 0 11269n 2n 2n 9978n 20u)
vc1 c1_i 0 pulse(0 {vdd} 179n 2n 2n 2328n 5u)
vc2 c2_i 0 pulse(0 {vdd} 2679n 2n 2n 2328n 5u)
rp2 p2_i p2 1k
rp2b p2b_i p2b 1k
rp1 p1_i p1 1k
rp1b p1b_i p1b 1k
rq1 q1_i p1s1 1k
rq1b q1b_i p1s1b 1k
rq2 q2_i p1s2 1k
rq2b q2b_i p1s2b 1k
rq3 q3_i p1s3 1k
rq3b q3b_i p1s3b 1k
rq4 q4_i p1s4 1k
rq4b q4b_i p1s4b 1k
rsa sa_i sa 1k
rsab sab_i sab 1k
rsb sb_i sb 1k
rsbb sbb_i sbb 1k
rc1 c1_i c1 1k
rc2 c2_i c2 1k

* sequencer controls, INIT released at the falling clock edge after eight clocks
vinit init_i 0 pwl(0 {vdd} 21.249u {vdd} 21.251u 0)
vhold hold_i 0 pwl(0 0 89.999u 0 90.001u {holdtest*vdd} 249.999u {holdtest*vdd} 250.001u 0)
rinit init_i init 1k
rhold hold_i hold 1k

* correction voltages
bvca vca 0 v=v(ha1t)-v(ha1b)-v(ha2t)+v(ha2b)
bvcb vcb 0 v=v(hb1t)-v(hb1b)-v(hb2t)+v(hb2b)

* amplifier stand-ins, chopped offset with the correction applied, shorted in the deadband
bchop chop 0 v=(v(c1)-v(c2))/{vdd}
baout aout 0 v=v(chop)*{gain_ota}*({vos_a}-{gain_corr}*v(vca))+abs(v(chop))*{gain_hall}*{vhall_a}
bbout bout 0 v=v(chop)*{gain_ota}*({vos_b}-{gain_corr}*v(vcb))+abs(v(chop))*{gain_hall}*{vhall_b}
bap ap_i 0 v=v(vcm)+0.5*v(aout)
ban an_i 0 v=v(vcm)-0.5*v(aout)
bbp bp_i 0 v=v(vcm)+0.5*v(bout)
bbn bn_i 0 v=v(vcm)-0.5*v(bout)
rap ap_i ap 1k
ran an_i an 1k
rbp bp_i bp 1k
rbn bn_i bn 1k
cap ap 0 0.5p
can an 0 0.5p
cbp bp 0 0.5p
cbn bn 0 0.5p

xdut ap an bp bn ha1t ha1b ha2t ha2b hb1t hb1b hb2t hb2b vcm ib init hold
+ p2 p1s1b p1s2b p1s3b p1s4b sa sb vdd 0 ripple_loop

.control
set num_threads=1
save vca vcb ha1t ha1b ha2t ha2b hb1t hb1b hb2t hb2b vdd#branch

if holdtest = 0

  tran 5n 344u
  meas tran idd avg vdd#branch from=100u to=120u
  let idd_ua = -1e6*idd
  print idd_ua

* A transfers at 30 us + 20 us k after INIT, B 10 us later
  meas tran vca_0 find v(vca) at=29u
  meas tran vcb_0 find v(vcb) at=39u
  let res_a = vector(17)
  let res_b = vector(17)
  let res_a[0] = vos_a - gain_corr*vca_0
  let res_b[0] = vos_b - gain_corr*vcb_0
  let k = 1
  while k < 17
    let ta = 30u + (k-1)*20u + 2u
    let tb = ta + 10u
    meas tran vca_k find v(vca) at=$&ta
    meas tran vcb_k find v(vcb) at=$&tb
    let res_a[k] = vos_a - gain_corr*vca_k
    let res_b[k] = vos_b - gain_corr*vcb_k
    let k = k + 1
  end

  echo serve   residual_a_uv   ripple_a_uv   residual_b_uv   ripple_b_uv
  foreach k 0 1 2 4 8 16
    let ra = 1e6*res_a[$k]
    let rb = 1e6*res_b[$k]
    let pa = gain_ota*abs(ra)
    let pb = gain_ota*abs(rb)
    echo $k $&ra $&pa $&rb $&pb
  end

  let removal_a_first = 1 - res_a[1]/res_a[0]
  let removal_b_first = 1 - res_b[1]/res_b[0]
  let removal_a = 1 - (res_a[4]/res_a[0])^(1/4)
  let removal_b = 1 - (res_b[4]/res_b[0])^(1/4)
  let floor_a_uv = 1e6*gain_ota*abs(res_a[16])
  let floor_b_uv = 1e6*gain_ota*abs(res_b[16])
  print removal_a_first removal_b_first removal_a removal_b floor_a_uv floor_b_uv

else

  tran 5n 252u
  meas tran vca_start find v(vca) at=89.9u
  meas tran vca_end find v(vca) at=249.9u
  meas tran vcb_start find v(vcb) at=89.9u
  meas tran vcb_end find v(vcb) at=249.9u
  meas tran ha1t_start find v(ha1t) at=89.9u
  meas tran ha1t_end find v(ha1t) at=249.9u
  meas tran ha1b_start find v(ha1b) at=89.9u
  meas tran ha1b_end find v(ha1b) at=249.9u
  meas tran hb2t_start find v(hb2t) at=89.9u
  meas tran hb2t_end find v(hb2t) at=249.9u
  let droop_vca_uv = 1e6*(vca_end - vca_start)
  let droop_vcb_uv = 1e6*(vcb_end - vcb_start)
  let drift_ha1t_mv = 1e3*(ha1t_end - ha1t_start)
  let drift_ha1b_mv = 1e3*(ha1b_end - ha1b_start)
  let drift_hb2t_mv = 1e3*(hb2t_end - hb2t_start)
  print vca_start vca_end vcb_start vcb_end droop_vca_uv droop_vcb_uv drift_ha1t_mv drift_ha1b_mv drift_hb2t_mv

end
.endc
.end
