ripple_loop hold bench: drift of a held correction while the other amplifier is served
.include /tmp/hdr/ss_cold.spice
.include ../../ip/phase_driver.sp
.include ../../ip/ripple_loop.sp
.include ../phases.sp

* holda=1 stops serving A after 60 us, so A is held through every later transfer of B
.param holda=0
.param vos_a=1m vos_b=-0.5m vhall_a=0 vhall_b=0
.param gain_ota=51 gain_hall=50 gain_corr={1/40}
.csparam holda=holda
.option reltol=1e-4 gmin=1e-15

* supplies and bias
vdd vdd 0 {vdd}
vcmsrc vcms 0 {vdd/2}
rcm vcms vcm 1k
ib vdd ib 10u

* bench phases and the real phase driver
xph clk s1 s2 s3 s4 c1 c2 sela_bench selb 0 phases
bsela sela 0 v=v(sela_bench)*(1-{holda}*u(time-60u))
xpd clk s1 s2 s3 s4 c1 c2 sela selb sk1 sk2 sk3 sk4 bk1 bk2 bk3 bk4 ch1 ch1b ch2 ch2b db dbb
+ p1 p1b p2 p2b p1s1 p1s2 p1s3 p1s4 p1s1b p1s2b p1s3b p1s4b sa sab sb sbb vdd 0 phase_driver
cbk1 bk1 0 0.37p
cbk2 bk2 0 0.37p
cbk3 bk3 0 0.37p
cbk4 bk4 0 0.37p
cch1 ch1 0 0.14p
cch2 ch2 0 0.14p

* sequencer controls, INIT released at the falling clock edge after eight clocks
vinit init_i 0 pwl(0 {vdd} 21.249u {vdd} 21.251u 0)
rinit init_i init 1k
rhold 0 hold 1k

* correction voltages
bvca vca 0 v=v(ha1t)-v(ha1b)-v(ha2t)+v(ha2b)
bvcb vcb 0 v=v(hb1t)-v(hb1b)-v(hb2t)+v(hb2b)

* amplifier stand-ins, chopped offset with the correction applied, shorted in the deadband
bchop chop 0 v=(v(ch1)-v(ch2))/{vdd}
baout aout 0 v=v(chop)*{gain_ota}*({vos_a}-{gain_corr}*v(vca))+abs(v(chop))*{gain_hall}*{vhall_a}
bbout bout 0 v=v(chop)*{gain_ota}*({vos_b}-{gain_corr}*v(vcb))+abs(v(chop))*{gain_hall}*{vhall_b}
bap ap_i 0 v=v(vcm)+0.5*v(aout)
ban an_i 0 v=v(vcm)-0.5*v(aout)
bbp bp_i 0 v=v(vcm)+0.5*v(bout)
bbn bn_i 0 v=v(vcm)-0.5*v(bout)
rap ap_i ap 20k
ran an_i an 20k
rbp bp_i bp 20k
rbn bn_i bn 20k
cap ap 0 2p
can an 0 2p
cbp bp 0 2p
cbn bn 0 2p

* hold plate loads, the correction transconductor gates
chla1t ha1t 0 30f
chla1b ha1b 0 30f
chla2t ha2t 0 30f
chla2b ha2b 0 30f
chlb1t hb1t 0 30f
chlb1b hb1b 0 30f
chlb2t hb2t 0 30f
chlb2b hb2b 0 30f

xdut ap an bp bn ha1t ha1b ha2t ha2b hb1t hb1b hb2t hb2b vcm ib init hold
+ p2 p1s1b p1s2b p1s3b p1s4b sa sb vdd 0 ripple_loop

.control
set num_threads=1
save vca vcb ha1t ha1b ha2t ha2b hb1t hb1b hb2t hb2b p2 sa sb xdut.hold_a_gate xdut.hold_b_gate
+ xdut.in_p xdut.in_n xdut.out_p xdut.out_n
tran 2n 200u
* A's serve ends near 11.3 us + 20 us k, B's 10 us later
echo period vca_after_a_uv vca_before_a_uv drift_a_uv vcb_after_b_uv vcb_before_b_uv drift_b_uv cm_a1_mv
let k = 2
while k < 10
  let ta0 = 10u + 20u*k + 2u
  let ta1 = 30u + 20u*k + 0.02u
  let tb0 = ta0 + 10u
  let tb1 = ta1 + 10u
  meas tran a0 find v(vca) at=$&ta0
  meas tran a1 find v(vca) at=$&ta1
  meas tran b0 find v(vcb) at=$&tb0
  meas tran b1 find v(vcb) at=$&tb1
  meas tran t0 find v(ha1t) at=$&ta0
  meas tran t1 find v(ha1t) at=$&ta1
  let da = 1e6*(a1-a0)
  let db_ = 1e6*(b1-b0)
  let a0u = 1e6*a0
  let a1u = 1e6*a1
  let b0u = 1e6*b0
  let b1u = 1e6*b1
  let cm = 1e3*(t1-t0)
  echo $&k $&a0u $&a1u $&da $&b0u $&b1u $&db_ $&cm
  let k = k + 1
end
wrdata ../../build/hold/hold.dat vca vcb ha1t ha1b ha2t ha2b xdut.in_n xdut.in_p xdut.out_p xdut.out_n p2 xdut.hold_a_gate xdut.hold_b_gate
.endc
.end
