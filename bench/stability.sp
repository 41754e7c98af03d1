norspin loop gains of the plate amplifier, summer and ripple-loop integrator
.include ip/plate_amp.sp
.include ip/summer.sp
.include ip/ripple_loop.sp
.include ip/comparator.sp

* plate amplifier supply, bias and vcm
vplate_vdd plate_vdd 0 {vdd}
vsupply plate_vdd vddamp 0
ibias plate_vdd plate_ib 10u
vcmsource vcmsource 0 {vdd/2}
rvcm vcmsource plate_vcm 1k

* plate amplifier sense pair source
vinp inpsource 0 0.25
vinn innsource 0 0.25
rinp inpsource inp 1k
rinn innsource inn 1k

* plate amplifier hold nodes at rest
vh1t h1t 0 {vdd/2}
vh1b h1b 0 {vdd/2}
vh2t h2t 0 {vdd/2}
vh2b h2b 0 {vdd/2}

* plate amplifier phases held in c1
vinit initsource 0 0
vch1 ch1source 0 {vdd}
vch1b ch1bsource 0 0
vch2 ch2source 0 0
vch2b ch2bsource 0 {vdd}
vdb dbsource 0 0
vdbb dbbsource 0 {vdd}
rinit initsource init 1k
rch1 ch1source ch1 1k
rch1b ch1bsource ch1b 1k
rch2 ch2source ch2 1k
rch2b ch2bsource ch2b 1k
rdb dbsource db 1k
rdbb dbbsource dbb 1k

* plate amplifier output load, the summer inputs
rloadp plate_outp vcmsource 1meg
rloadn plate_outn vcmsource 1meg
cloadp plate_outp 0 2p
cloadn plate_outn 0 2p

xamp inp inn plate_outp plate_outn h1t h1b h2t h2b plate_vcm plate_ib init ch1 ch1b ch2 ch2b db dbb vddamp 0 plate_amp

* plate amplifier probe currents
* the loops close inside the block, so each is measured as a two-port between internal nodes.
* the differential loop uses the ota inputs and outputs, the common-mode loop the outputs and
* the folding nodes. both drives start at zero and are switched on one at a time.
iprobexp 0 xamp.xp dc 0 ac 0
iprobexn xamp.xn 0 dc 0 ac 0
iprobeop 0 xamp.op dc 0 ac 0
iprobeon xamp.on 0 dc 0 ac 0
iprobecp 0 xamp.op dc 0 ac 0
iprobecn 0 xamp.on dc 0 ac 0
iprobefp 0 xamp.fp dc 0 ac 0
iprobefn 0 xamp.fn dc 0 ac 0

* summer supplies, bias and inputs at rest
vsummer_vdd summer_vdd 0 {vdd}
vsummer_cm summer_vcms 0 {vdd/2}
rsummer_cm summer_vcms summer_vcm 1k
isummer_bias summer_vdd summer_ib 10u
vsummer_ap ap0 0 {vdd/2} ac 0
vsummer_an an0 0 {vdd/2} ac 0
vbn bn0 0 {vdd/2}
rap ap0 ap 100
ran an0 an 100
rbp bn0 bp 100
rbn bn0 bn 100

x1 ap an bp bn outp outn summer_vcm summer_ib summer_vdd 0 summer

* summer loads, with the comparator held in reset
cl1 outp 0 2p
cl2 outn 0 2p
vthp thp0 0 {vdd/2+0.0375}
vthn thn0 0 {vdd/2-0.0375}
rthp thp0 thp 1k
rthn thn0 thn 1k
rpol 0 pol 1k
rstb 0 stb 1k
xc outp outn thp thn pol stb cmp summer_vdd 0 comparator
.nodeset v(cmp)=0 v(xc.qb)={vdd}

* summer injection at the output links
* each loop is broken between the output node and the feedback and sense networks (the links
* rlinkp and rlinkn, opened below), with a series voltage source and a shunt current source
* for the two runs of the middlebrook method.
vzp x1.fbp outp dc 0 ac 0
vzn x1.fbn outn dc 0 ac 0
izp 0 x1.fbp dc 0 ac 0
izn 0 x1.fbn dc 0 ac 0

* integrator capacitor sides and switch sizes as in ip/ripple_loop.sp
.param cs_side=26.57 ch_side=77.46
.param dm=1 cm=0 im=0 icm=0

* switch network around the integrator amplifier, one hold pair served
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

* integrator supplies
vripple_vdd ripple_vdd 0 {vdd}
vripple_cm ripple_vcms 0 {vdd/2}
rripple_cm ripple_vcms ripple_vcm 1k
von on_level 0 0
voff off_level 0 {vdd}

* integrator in transfer (p2 with sa), hold a closed, autozero open, all pairs on the inputs, bus released
ibt ripple_vdd ibt 10u
xampt gtp gtn otp otn stp stn ibt ripple_vdd 0 ripple_loop_ota
xnett xtp xtn otp otn ripple_vcm on_level off_level off_level off_level
+ on_level off_level off_level on_level off_level off_level ripple_vdd 0 integrator_network
vtp gtp xtp dc 0 ac {dm/2}
vtn gtn xtn dc 0 ac {-dm/2}
itp 0 xtp dc 0 ac {im/2}
itn 0 xtn dc 0 ac {-im/2}
vctp stp otp dc 0 ac {cm}
vctn stn otn dc 0 ac {cm}
ictp 0 otp dc 0 ac {icm}
ictn 0 otn dc 0 ac {icm}

* integrator in autozero while pair 1 samples
iba ripple_vdd iba 10u
xampa gap gan oap oan sap san iba ripple_vdd 0 ripple_loop_ota
xneta xap xan oap oan ripple_vcm off_level off_level on_level on_level
+ off_level on_level off_level off_level on_level off_level ripple_vdd 0 integrator_network
vap gap xap dc 0 ac {dm/2}
van gan xan dc 0 ac {-dm/2}
iap 0 xap dc 0 ac {im/2}
ian 0 xan dc 0 ac {-im/2}
vcap sap oap dc 0 ac {cm}
vcan san oan dc 0 ac {cm}
icap 0 oap dc 0 ac {icm}
ican 0 oan dc 0 ac {icm}

* integrator in autozero with no pair sampling, the lightest input load
ibi ripple_vdd ibi 10u
xampi gip gin oip oin oip oin ibi ripple_vdd 0 ripple_loop_ota
xneti xip xin oip oin ripple_vcm off_level off_level on_level on_level
+ off_level off_level off_level off_level on_level off_level ripple_vdd 0 integrator_network
vip gip xip dc 0 ac {dm/2}
vin gin xin dc 0 ac {-dm/2}
iip 0 xip dc 0 ac {im/2}
iin 0 xin dc 0 ac {-im/2}

.control
set num_threads=1

* sources that power each block
* each block runs with the other two switched off, so a new nonzero source joins its block's list.
* with all three powered the merged operating point does not converge and falls back to a
* transient op, which leaves the floating nodes of the plate amplifier and the integrator at other
* voltages than the block decks find.
set plate_sources = ( vplate_vdd ibias vcmsource vinp vinn vh1t vh1b vh2t vh2b vch1 vch2b vdbb )
set summer_sources = ( vsummer_vdd vsummer_cm isummer_bias vsummer_ap vsummer_an vbn vthp vthn )
set ripple_sources = ( vripple_vdd vripple_cm voff ibt iba ibi )
let supply = @vplate_vdd[dc]
set supplyplot = $curplot

* plate amplifier alone
foreach element $summer_sources $ripple_sources
  alter $element dc = 0
end

* plate amplifier drives in c1, then in the deadband
alter @iprobexp[acmag] = 1
alter @iprobexn[acmag] = 1
ac dec 40 1k 10g
set xc1 = $curplot
alter @iprobexp[acmag] = 0
alter @iprobexn[acmag] = 0
alter @iprobeop[acmag] = 1
alter @iprobeon[acmag] = 1
ac dec 40 1k 10g
set oc1 = $curplot
alter @iprobeop[acmag] = 0
alter @iprobeon[acmag] = 0
alter @iprobecp[acmag] = 0.5
alter @iprobecn[acmag] = 0.5
ac dec 40 1k 10g
set cc1 = $curplot
alter @iprobecp[acmag] = 0
alter @iprobecn[acmag] = 0
alter @iprobefp[acmag] = 0.5
alter @iprobefn[acmag] = 0.5
ac dec 40 1k 10g
set fc1 = $curplot
alter @iprobefp[acmag] = 0
alter @iprobefn[acmag] = 0

alter @vch1[dc] = 0
alter @vdb[dc] = {$supplyplot}.supply
alter @vdbb[dc] = 0
alter @iprobexp[acmag] = 1
alter @iprobexn[acmag] = 1
ac dec 40 1k 10g
set xdb = $curplot
alter @iprobexp[acmag] = 0
alter @iprobexn[acmag] = 0
alter @iprobeop[acmag] = 1
alter @iprobeon[acmag] = 1
ac dec 40 1k 10g
set odb = $curplot
alter @iprobeop[acmag] = 0
alter @iprobeon[acmag] = 0
alter @iprobecp[acmag] = 0.5
alter @iprobecn[acmag] = 0.5
ac dec 40 1k 10g
set cdb = $curplot
alter @iprobecp[acmag] = 0
alter @iprobecn[acmag] = 0
alter @iprobefp[acmag] = 0.5
alter @iprobefn[acmag] = 0.5
ac dec 40 1k 10g
set fdb = $curplot

* plate amplifier return ratios
* in the differential loop the feedback capacitors couple both ways, so only the difference of
* the transfer admittances is the amplifier. in the common-mode loop both directions are active.
let index = 0
while index lt 2
  if index eq 0
    let zxx = {$xc1}.v(xamp.xp) - {$xc1}.v(xamp.xn)
    let zox = {$xc1}.v(xamp.op) - {$xc1}.v(xamp.on)
    let zxo = {$oc1}.v(xamp.xp) - {$oc1}.v(xamp.xn)
    let zoo = {$oc1}.v(xamp.op) - {$oc1}.v(xamp.on)
    let zcc = ({$cc1}.v(xamp.op) + {$cc1}.v(xamp.on))/2
    let zfc = ({$cc1}.v(xamp.fp) + {$cc1}.v(xamp.fn))/2
    let zcf = ({$fc1}.v(xamp.op) + {$fc1}.v(xamp.on))/2
    let zff = ({$fc1}.v(xamp.fp) + {$fc1}.v(xamp.fn))/2
  else
    let zxx = {$xdb}.v(xamp.xp) - {$xdb}.v(xamp.xn)
    let zox = {$xdb}.v(xamp.op) - {$xdb}.v(xamp.on)
    let zxo = {$odb}.v(xamp.xp) - {$odb}.v(xamp.xn)
    let zoo = {$odb}.v(xamp.op) - {$odb}.v(xamp.on)
    let zcc = ({$cdb}.v(xamp.op) + {$cdb}.v(xamp.on))/2
    let zfc = ({$cdb}.v(xamp.fp) + {$cdb}.v(xamp.fn))/2
    let zcf = ({$fdb}.v(xamp.op) + {$fdb}.v(xamp.on))/2
    let zff = ({$fdb}.v(xamp.fp) + {$fdb}.v(xamp.fn))/2
  end
  let det = zxx*zoo - zxo*zox
  let y11 = zoo/det
  let y12 = -zxo/det
  let y21 = -zox/det
  let y22 = zxx/det
  let tdiff = -(y21 - y12)*y12/(y11*y22 - y12*y12)
  let det = zcc*zff - zcf*zfc
  let y11 = zff/det
  let y12 = -zcf/det
  let y21 = -zfc/det
  let y22 = zcc/det
  let tcm = -y12*y21/(y11*y22)

  * plate amplifier unity crossing, interpolated on log scales
  let freq = real(frequency)
  let count = length(freq)
  let mode = 0
  while mode lt 2
    if mode eq 0
      let gain = mag(tdiff)
      let phase = cph(tdiff)*180/pi
    else
      let gain = mag(tcm)
      let phase = cph(tcm)*180/pi
    end
    let ugf = 0
    let pm = 0
    let k = 1
    while k lt count
      if gain[k-1] ge 1 and gain[k] lt 1
        let a = ln(gain[k-1])/(ln(gain[k-1]) - ln(gain[k]))
        let ugf = freq[k-1]*exp(a*ln(freq[k]/freq[k-1]))
        let pm = 180 + phase[k-1] + a*(phase[k] - phase[k-1])
        let k = count
      end
      let k = k + 1
    end
    let low = gain[0]
    if index eq 0
      if mode eq 0
        echo "loop_gain_plate_amp_c1 = $&low"
        echo "pm_plate_amp_c1_deg = $&pm"
        echo "ugf_plate_amp_c1_hz = $&ugf"
        let pm_plate_c1 = pm
      else
        echo "loop_gain_plate_amp_cm_c1 = $&low"
        echo "pm_plate_amp_cm_c1_deg = $&pm"
        echo "ugf_plate_amp_cm_c1_hz = $&ugf"
        let pm_plate_cm_c1 = pm
      end
    else
      if mode eq 0
        echo "loop_gain_plate_amp_deadband = $&low"
        echo "pm_plate_amp_deadband_deg = $&pm"
        echo "ugf_plate_amp_deadband_hz = $&ugf"
        let pm_plate_deadband = pm
      else
        echo "loop_gain_plate_amp_cm_deadband = $&low"
        echo "pm_plate_amp_cm_deadband_deg = $&pm"
        echo "ugf_plate_amp_cm_deadband_hz = $&ugf"
        let pm_plate_cm_deadband = pm
      end
    end
    let mode = mode + 1
  end
  let index = index + 1
end

* plate amplifier worst switch state
let pm_plate_worst = pm_plate_c1
if pm_plate_deadband lt pm_plate_worst
  let pm_plate_worst = pm_plate_deadband
end
let pm_plate_cm_worst = pm_plate_cm_c1
if pm_plate_cm_deadband lt pm_plate_cm_worst
  let pm_plate_cm_worst = pm_plate_cm_deadband
end
echo "pm_plate_amp_deg = $&pm_plate_worst"
echo "pm_plate_amp_cm_deg = $&pm_plate_cm_worst"

* summer alone, links opened
reset
foreach element $plate_sources $ripple_sources
  alter $element dc = 0
end
alter @r.x1.rlinkp[resistance] = 1e12
alter @r.x1.rlinkn[resistance] = 1e12

* summer loops
* mode -1 drives the two sides in opposition, mode 1 together
foreach mode -1 1
alter vzp ac = 1
alter vzn ac = $mode
alter izp ac = 0
alter izn ac = 0
ac dec 40 1k 1g
let va = v(outp) + $mode*v(outn)
let vb = v(x1.fbp) + $mode*v(x1.fbn)
let tv = -va/vb
set pv = $curplot

alter vzp ac = 0
alter vzn ac = 0
alter izp ac = 1
alter izn ac = $mode
ac dec 40 1k 1g
let ia = -(i(vzp) + $mode*i(vzn))
let ti = -ia/(ia + 2)
let tv = {$pv}.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loopmag = mag(loop)
let loopphase = 180/pi*cph(loop)
meas ac ugf when loopmag=1 fall=1
meas ac phase_at_ugf find loopphase at=ugf
meas ac loop_dc find loopmag at=1k
let pm = 180 + phase_at_ugf
let ugf_mhz = ugf/1e6
if $mode = -1
echo "pm_summer_deg = $&pm"
echo "ugf_summer_mhz = $&ugf_mhz"
echo "loop_dc_summer = $&loop_dc"
else
echo "pm_summer_cm_deg = $&pm"
echo "ugf_summer_cm_mhz = $&ugf_mhz"
echo "loop_dc_summer_cm = $&loop_dc"
end
end

* summer closed-loop response from path a, links in circuit through the 0 V sources
alter vzp ac = 0
alter vzn ac = 0
alter izp ac = 0
alter izn ac = 0
alter vsummer_ap ac = 0.5
alter vsummer_an ac = -0.5
ac dec 40 1k 100meg
let closed = mag(v(outp) - v(outn))
meas ac gain_lf find closed at=1k
meas ac gain_peak max closed
let edge = gain_lf/sqrt(2)
meas ac f3 when closed=$&edge fall=1
let f3_khz = f3/1e3
echo "closed_loop_gain_1khz = $&gain_lf"
echo "closed_loop_peak = $&gain_peak"
echo "closed_loop_f3_khz = $&f3_khz"

* integrator alone
* reset rereads the netlist and drops every alter, so the other blocks are switched off after each one.
reset
foreach element $plate_sources $summer_sources
  alter $element dc = 0
end

* integrator operating point
op
let cm_out_transfer = (v(otp)+v(otn))/2
let cm_out_autozero = (v(oap)+v(oan))/2
print cm_out_transfer cm_out_autozero

* integrator differential loops, voltage then current injection at the amplifier inputs
alterparam dm=1
alterparam im=0
alterparam cm=0
alterparam icm=0
reset
foreach element $plate_sources $summer_sources
  alter $element dc = 0
end
ac dec 20 10 1g
set ripple_dm = $curplot
alterparam dm=0
alterparam im=1
reset
foreach element $plate_sources $summer_sources
  alter $element dc = 0
end
ac dec 20 10 1g
set ripple_im = $curplot
* integrator common-mode loops, broken between the outputs and the cmfb sense gates
alterparam im=0
alterparam cm=1
reset
foreach element $plate_sources $summer_sources
  alter $element dc = 0
end
ac dec 20 10 1g
set ripple_cm = $curplot
alterparam cm=0
alterparam icm=1
reset
foreach element $plate_sources $summer_sources
  alter $element dc = 0
end
ac dec 20 10 1g
set ripple_icm = $curplot

* integrator double injection, t = (tv ti - 1)/(tv + ti + 2)
setplot $ripple_icm
let tv_t = -({$ripple_dm}.v(xtp)-{$ripple_dm}.v(xtn))/({$ripple_dm}.v(gtp)-{$ripple_dm}.v(gtn))
let tv_a = -({$ripple_dm}.v(xap)-{$ripple_dm}.v(xan))/({$ripple_dm}.v(gap)-{$ripple_dm}.v(gan))
let if_t = -({$ripple_im}.i(vtp)-{$ripple_im}.i(vtn))
let if_a = -({$ripple_im}.i(vap)-{$ripple_im}.i(van))
let ti_t = (1-if_t)/if_t
let ti_a = (1-if_a)/if_a
let t_dm_transfer = (tv_t*ti_t-1)/(tv_t+ti_t+2)
let t_dm_autozero = (tv_a*ti_a-1)/(tv_a+ti_a+2)
let tv_i = -({$ripple_dm}.v(xip)-{$ripple_dm}.v(xin))/({$ripple_dm}.v(gip)-{$ripple_dm}.v(gin))
let if_i = -({$ripple_im}.i(vip)-{$ripple_im}.i(vin))
let ti_i = (1-if_i)/if_i
let t_dm_idle = (tv_i*ti_i-1)/(tv_i+ti_i+2)
let tv_ct = -({$ripple_cm}.v(otp)+{$ripple_cm}.v(otn))/({$ripple_cm}.v(stp)+{$ripple_cm}.v(stn))
let tv_ca = -({$ripple_cm}.v(oap)+{$ripple_cm}.v(oan))/({$ripple_cm}.v(sap)+{$ripple_cm}.v(san))
let if_ct = -(i(vctp)+i(vctn))
let if_ca = -(i(vcap)+i(vcan))
let ti_ct = (2-if_ct)/if_ct
let ti_ca = (2-if_ca)/if_ca
let t_cm_transfer = (tv_ct*ti_ct-1)/(tv_ct+ti_ct+2)
let t_cm_autozero = (tv_ca*ti_ca-1)/(tv_ca+ti_ca+2)

* integrator unity crossing and phase margin of each loop
foreach loop t_dm_transfer t_cm_transfer t_dm_autozero t_cm_autozero t_dm_idle
  let mag = db($loop)
  let phase = 180/pi*cph($loop)
  meas ac ugf_$loop when mag=0 fall=1
  meas ac ph_$loop find phase when mag=0 fall=1
  meas ac dc_$loop find mag at=10
end
let pm_integrator_transfer_deg = 180 + ph_t_dm_transfer
let pm_integrator_cm_transfer_deg = 180 + ph_t_cm_transfer
let pm_autozero_deg = 180 + ph_t_dm_autozero
let pm_autozero_cm_deg = 180 + ph_t_cm_autozero
let pm_autozero_idle_deg = 180 + ph_t_dm_idle
let ugf_integrator_transfer_mhz = 1e-6*ugf_t_dm_transfer
let ugf_integrator_cm_transfer_mhz = 1e-6*ugf_t_cm_transfer
let ugf_autozero_mhz = 1e-6*ugf_t_dm_autozero
let ugf_autozero_cm_mhz = 1e-6*ugf_t_cm_autozero
let ugf_autozero_idle_mhz = 1e-6*ugf_t_dm_idle
echo "pm_integrator_transfer_deg = $&pm_integrator_transfer_deg"
echo "ugf_integrator_transfer_mhz = $&ugf_integrator_transfer_mhz"
echo "pm_integrator_cm_transfer_deg = $&pm_integrator_cm_transfer_deg"
echo "ugf_integrator_cm_transfer_mhz = $&ugf_integrator_cm_transfer_mhz"
echo "pm_autozero_deg = $&pm_autozero_deg"
echo "ugf_autozero_mhz = $&ugf_autozero_mhz"
echo "pm_autozero_cm_deg = $&pm_autozero_cm_deg"
echo "ugf_autozero_cm_mhz = $&ugf_autozero_cm_mhz"
echo "pm_autozero_idle_deg = $&pm_autozero_idle_deg"
echo "ugf_autozero_idle_mhz = $&ugf_autozero_idle_mhz"
echo "loop_gain_integrator_transfer_db = $&dc_t_dm_transfer"

* integrator worst switch state
let pm_integrator_worst = pm_integrator_transfer_deg
if pm_autozero_deg lt pm_integrator_worst
  let pm_integrator_worst = pm_autozero_deg
end
if pm_autozero_idle_deg lt pm_integrator_worst
  let pm_integrator_worst = pm_autozero_idle_deg
end
let pm_integrator_cm_worst = pm_integrator_cm_transfer_deg
if pm_autozero_cm_deg lt pm_integrator_cm_worst
  let pm_integrator_cm_worst = pm_autozero_cm_deg
end
echo "pm_integrator_deg = $&pm_integrator_worst"
echo "pm_integrator_cm_deg = $&pm_integrator_cm_worst"
.endc

.end
