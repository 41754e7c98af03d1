ripple_loop stability: integrator amplifier loops in transfer and autozero
.include /tmp/hdr/tt.spice
.include ../../ip/ripple_loop.sp

* capacitor sides and switch sizes as in ip/ripple_loop.sp
.param cs_side=26.57 ch_side=77.46
.param dm=1 cm=0 im=0 icm=0

* switch network around the amplifier, one hold pair served
.subckt integrator_network inp inn outp outn drive gate_hold gate_hold_off gate_zero gate_zero_out
+ gate_transfer gate_sample gate_sample_off gate_bus gate_bus_inv gate_init vdd vss

* served and idle hold pairs
xh1t ha1t gate_hold outp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as in the block
xh1b ha1b gate_hold inn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as in the block
xh2t ha2t gate_hold outn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as in the block
xh2b ha2b gate_hold inp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as in the block
xg1t hb1t gate_hold_off outp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as in the block
xg1b hb1b gate_hold_off inn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as in the block
xg2t hb2t gate_hold_off outn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as in the block
xg2b hb2b gate_hold_off inp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as in the block
xch_a1 ha1b ha1t sky130_fd_pr__cap_mim_m3_1 w={ch_side} l={ch_side} ; as in the block
xch_a2 ha2b ha2t sky130_fd_pr__cap_mim_m3_1 w={ch_side} l={ch_side} ; as in the block
xch_b1 hb1b hb1t sky130_fd_pr__cap_mim_m3_1 w={ch_side} l={ch_side} ; as in the block
xch_b2 hb2b hb2t sky130_fd_pr__cap_mim_m3_1 w={ch_side} l={ch_side} ; as in the block
xi1 ha1t gate_init ha1b vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as in the block
xi2 ha2t gate_init ha2b vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as in the block
xi3 hb1t gate_init hb1b vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as in the block
xi4 hb2t gate_init hb2b vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as in the block

* autozero
xz1 inn gate_zero mid_n vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as in the block
xz2 mid_n gate_zero_out outp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as in the block
xz3 inp gate_zero mid_p vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as in the block
xz4 mid_p gate_zero_out outn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as in the block

* sampling pairs, pair 1 may be sampling, all four may be transferring
xcs_a1 top_a1 bus_p sky130_fd_pr__cap_mim_m3_1 w={cs_side} l={cs_side} ; as in the block
xcs_b1 top_b1 bus_n sky130_fd_pr__cap_mim_m3_1 w={cs_side} l={cs_side} ; as in the block
xcs_a2 top_a2 bus_n sky130_fd_pr__cap_mim_m3_1 w={cs_side} l={cs_side} ; as in the block
xcs_b2 top_b2 bus_p sky130_fd_pr__cap_mim_m3_1 w={cs_side} l={cs_side} ; as in the block
xcs_a3 top_a3 bus_p sky130_fd_pr__cap_mim_m3_1 w={cs_side} l={cs_side} ; as in the block
xcs_b3 top_b3 bus_n sky130_fd_pr__cap_mim_m3_1 w={cs_side} l={cs_side} ; as in the block
xcs_a4 top_a4 bus_n sky130_fd_pr__cap_mim_m3_1 w={cs_side} l={cs_side} ; as in the block
xcs_b4 top_b4 bus_p sky130_fd_pr__cap_mim_m3_1 w={cs_side} l={cs_side} ; as in the block
xs_a1 top_a1 gate_sample inn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as in the block
xs_b1 top_b1 gate_sample inp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as in the block
xs_a2 top_a2 gate_sample_off inn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as in the block
xs_b2 top_b2 gate_sample_off inp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as in the block
xs_a3 top_a3 gate_sample_off inn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as in the block
xs_b3 top_b3 gate_sample_off inp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as in the block
xs_a4 top_a4 gate_sample_off inn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as in the block
xs_b4 top_b4 gate_sample_off inp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as in the block
xt_a1 top_a1 gate_transfer inn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as in the block
xt_b1 top_b1 gate_transfer inp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as in the block
xt_a2 top_a2 gate_transfer inn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as in the block
xt_b2 top_b2 gate_transfer inp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as in the block
xt_a3 top_a3 gate_transfer inn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as in the block
xt_b3 top_b3 gate_transfer inp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as in the block
xt_a4 top_a4 gate_transfer inn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as in the block
xt_b4 top_b4 gate_transfer inp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as in the block

* bus, released in transfer, otherwise on the served amplifier (1 kohm stand-in)
xbp_n sample_p gate_bus bus_p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as in the block
xbp_p sample_p gate_bus_inv bus_p vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as in the block
xbn_n sample_n gate_bus bus_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as in the block
xbn_p sample_n gate_bus_inv bus_n vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as in the block
rsp sample_p drive 1k
rsn sample_n drive 1k

* 1 Tohm paths that only give the floating nodes an operating point
rdc_fb_n outp inn 1e12
rdc_fb_p outn inp 1e12
rdc_bp bus_p drive 1e12
rdc_bn bus_n drive 1e12
rdc_h1 ha1t ha1b 1e12
rdc_h2 ha2t ha2b 1e12
rdc_h3 hb1t outp 1e12
rdc_h4 hb1b inn 1e12
rdc_h5 hb2t outn 1e12
rdc_h6 hb2b inp 1e12
rdc_ta1 top_a1 inn 1e12
rdc_tb1 top_b1 inp 1e12
rdc_ta2 top_a2 inn 1e12
rdc_tb2 top_b2 inp 1e12
rdc_ta3 top_a3 inn 1e12
rdc_tb3 top_b3 inp 1e12
rdc_ta4 top_a4 inn 1e12
rdc_tb4 top_b4 inp 1e12

* wire loads as in the block
cw_sample_p sample_p vss 10f
cw_sample_n sample_n vss 10f
cw_bus_p bus_p vss 80f
cw_bus_n bus_n vss 80f
cw_top_a1 top_a1 vss 3f
cw_top_b1 top_b1 vss 3f
cw_top_a2 top_a2 vss 3f
cw_top_b2 top_b2 vss 3f
cw_top_a3 top_a3 vss 3f
cw_top_b3 top_b3 vss 3f
cw_top_a4 top_a4 vss 3f
cw_top_b4 top_b4 vss 3f
cw_in_p inp vss 15f
cw_in_n inn vss 15f
cw_out_p outp vss 10f
cw_out_n outn vss 10f
cw_ha1t ha1t vss 150f
cw_ha2t ha2t vss 150f
cw_hb1t hb1t vss 150f
cw_hb2t hb2t vss 150f
cw_ha1b ha1b vss 10f
cw_ha2b ha2b vss 10f
cw_hb1b hb1b vss 10f
cw_hb2b hb2b vss 10f
.ends integrator_network

* supplies
vdd vdd 0 {vdd}
vcmsrc vcms 0 {vdd/2}
rcm vcms vcm 1k
von on_level 0 0
voff off_level 0 {vdd}

* transfer (P2 with SA): hold A closed, autozero open, all pairs on the inputs, bus released
ibt vdd ibt 10u
xampt gtp gtn otp otn stp stn ibt vdd 0 ripple_loop_ota
xnett xtp xtn otp otn vcm on_level off_level off_level off_level
+ on_level off_level off_level on_level off_level off_level vdd 0 integrator_network
vtp gtp xtp dc 0 ac {dm/2}
vtn gtn xtn dc 0 ac {-dm/2}
itp 0 xtp dc 0 ac {im/2}
itn 0 xtn dc 0 ac {-im/2}
vctp stp otp dc 0 ac {cm}
vctn stn otn dc 0 ac {cm}
ictp 0 otp dc 0 ac {icm}
ictn 0 otn dc 0 ac {icm}

* autozero while pair 1 samples
iba vdd iba 10u
xampa gap gan oap oan sap san iba vdd 0 ripple_loop_ota
xneta xap xan oap oan vcm off_level off_level on_level on_level
+ off_level on_level off_level off_level on_level off_level vdd 0 integrator_network
vap gap xap dc 0 ac {dm/2}
van gan xan dc 0 ac {-dm/2}
iap 0 xap dc 0 ac {im/2}
ian 0 xan dc 0 ac {-im/2}
vcap sap oap dc 0 ac {cm}
vcan san oan dc 0 ac {cm}
icap 0 oap dc 0 ac {icm}
ican 0 oan dc 0 ac {icm}

* autozero with no pair sampling, the lightest input load
ibi vdd ibi 10u
xampi gip gin oip oin oip oin ibi vdd 0 ripple_loop_ota
xneti xip xin oip oin vcm off_level off_level on_level on_level
+ off_level off_level off_level off_level on_level off_level vdd 0 integrator_network
vip gip xip dc 0 ac {dm/2}
vin gin xin dc 0 ac {-dm/2}
iip 0 xip dc 0 ac {im/2}
iin 0 xin dc 0 ac {-im/2}

.control
set num_threads=1
op
let cm_out_transfer = (v(otp)+v(otn))/2
let cm_out_autozero = (v(oap)+v(oan))/2
print cm_out_transfer cm_out_autozero

* differential loops, voltage then current injection at the amplifier inputs
alterparam dm=1
alterparam im=0
alterparam cm=0
alterparam icm=0
reset
ac dec 20 10 1g
alterparam dm=0
alterparam im=1
reset
ac dec 20 10 1g
* common-mode loops, broken between the outputs and the cmfb sense gates
alterparam im=0
alterparam cm=1
reset
ac dec 20 10 1g
alterparam cm=0
alterparam icm=1
reset
ac dec 20 10 1g

* double injection, t = (tv ti - 1)/(tv + ti + 2)
setplot ac4
let tv_t = -(ac1.v(xtp)-ac1.v(xtn))/(ac1.v(gtp)-ac1.v(gtn))
let tv_a = -(ac1.v(xap)-ac1.v(xan))/(ac1.v(gap)-ac1.v(gan))
let if_t = -(ac2.i(vtp)-ac2.i(vtn))
let if_a = -(ac2.i(vap)-ac2.i(van))
let ti_t = (1-if_t)/if_t
let ti_a = (1-if_a)/if_a
let t_dm_transfer = (tv_t*ti_t-1)/(tv_t+ti_t+2)
let t_dm_autozero = (tv_a*ti_a-1)/(tv_a+ti_a+2)
let tv_i = -(ac1.v(xip)-ac1.v(xin))/(ac1.v(gip)-ac1.v(gin))
let if_i = -(ac2.i(vip)-ac2.i(vin))
let ti_i = (1-if_i)/if_i
let t_dm_idle = (tv_i*ti_i-1)/(tv_i+ti_i+2)
let tv_ct = -(ac3.v(otp)+ac3.v(otn))/(ac3.v(stp)+ac3.v(stn))
let tv_ca = -(ac3.v(oap)+ac3.v(oan))/(ac3.v(sap)+ac3.v(san))
let if_ct = -(i(vctp)+i(vctn))
let if_ca = -(i(vcap)+i(vcan))
let ti_ct = (2-if_ct)/if_ct
let ti_ca = (2-if_ca)/if_ca
let t_cm_transfer = (tv_ct*ti_ct-1)/(tv_ct+ti_ct+2)
let t_cm_autozero = (tv_ca*ti_ca-1)/(tv_ca+ti_ca+2)

* unity crossing and phase margin of each loop
foreach loop t_dm_transfer t_cm_transfer t_dm_autozero t_cm_autozero t_dm_idle
  let mag = db($loop)
  let phase = 180/pi*cph($loop)
  meas ac ugf_$loop when mag=0 fall=1
  meas ac ph_$loop find phase when mag=0 fall=1
  meas ac dc_$loop find mag at=10
end
let pm_integrator_deg = 180 + ph_t_dm_transfer
let pm_integrator_cm_deg = 180 + ph_t_cm_transfer
let pm_autozero_deg = 180 + ph_t_dm_autozero
let pm_autozero_cm_deg = 180 + ph_t_cm_autozero
let pm_autozero_idle_deg = 180 + ph_t_dm_idle
let ugf_integrator_mhz = 1e-6*ugf_t_dm_transfer
let ugf_integrator_cm_mhz = 1e-6*ugf_t_cm_transfer
let ugf_autozero_mhz = 1e-6*ugf_t_dm_autozero
let ugf_autozero_cm_mhz = 1e-6*ugf_t_cm_autozero
let ugf_autozero_idle_mhz = 1e-6*ugf_t_dm_idle
echo "pm_integrator_deg = $&pm_integrator_deg"
echo "ugf_integrator_mhz = $&ugf_integrator_mhz"
echo "pm_integrator_cm_deg = $&pm_integrator_cm_deg"
echo "ugf_integrator_cm_mhz = $&ugf_integrator_cm_mhz"
echo "pm_autozero_deg = $&pm_autozero_deg"
echo "ugf_autozero_mhz = $&ugf_autozero_mhz"
echo "pm_autozero_cm_deg = $&pm_autozero_cm_deg"
echo "ugf_autozero_cm_mhz = $&ugf_autozero_cm_mhz"
echo "pm_autozero_idle_deg = $&pm_autozero_idle_deg"
echo "ugf_autozero_idle_mhz = $&ugf_autozero_idle_mhz"
echo "loop_gain_integrator_db = $&dc_t_dm_transfer"
.endc
.end
