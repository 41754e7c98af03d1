plate bias through both spinning matrices, plate current and bias-in switch timing
.include ip/bias.sp
.include ip/phase_driver.sp
.include ip/spin_matrix.sp
.include bench/hall_plate.sp
.include bench/phases.sp

* the bias block has a supply of its own, so its current is read alone
vvdd vdd 0 {vdd}
vvddbias vddbias 0 {vdd}
ven en_i 0 pwl(0 0 2n {vdd})
ren en_i en 1k
iref vddbias iref 10u
xphases clk s1 s2 s3 s4 c1 c2 sela selb 0 phases

* bias, block outputs and stimulus rails into fixed levels
xbias vddbias 0 en iref iplatea iplateb stimsrca stimsnka stimsrcb stimsnkb vcm ready iba ibb ibs ibr bias
vloada iba 0 0.6
vloadb ibb 0 0.6
vloads ibs 0 0.6
vloadr ibr 0 0.6
vsrca stimsrca 0 0.3
vsrcb stimsrcb 0 0.3
vsnka stimsnka 0 0.14
vsnkb stimsnkb 0 0.14

xdrive clk s1 s2 s3 s4 c1 c2 sela selb sk1 sk2 sk3 sk4 bk1 bk2 bk3 bk4 ch1 ch1b ch2 ch2b db dbb
+ p1 p1b p2 p2b p1s1 p1s2 p1s3 p1s4 p1s1b p1s2b p1s3b p1s4b sa sab sb sbb vdd 0 phase_driver

* no stimulus, no field
vstim stim 0 0
vpol pol 0 0
vhall h 0 0

* plates with ammeters at their terminals, and the matrices
xplatea ta1 ta2 ta3 ta4 h 0 hall_plate
xplateb tb1 tb2 tb3 tb4 h 0 hall_plate
vpa1 pa1 ta1 0
vpa2 pa2 ta2 0
vpa3 pa3 ta3 0
vpa4 pa4 ta4 0
vpb1 pb1 tb1 0
vpb2 pb2 tb2 0
vpb3 pb3 tb3 0
vpb4 pb4 tb4 0
xspina pa1 pa2 pa3 pa4 iplatea senpa senna stimsrca stimsnka stim pol sk1 sk2 sk3 sk4 bk1 bk2 bk3 bk4 vdd 0 spin_matrix
xspinb pb1 pb2 pb3 pb4 iplateb senpb sennb stimsrcb stimsnkb stim pol sk1 sk2 sk3 sk4 bk1 bk2 bk3 bk4 vdd 0 spin_matrix

* amplifier inputs, 5.1 pF each into a held input node
cinpa senpa vin 5.1p
cinna senna vin 5.1p
cinpb senpb vin 5.1p
cinnb sennb vin 5.1p
vin vin 0 {vdd/2}

.save i(vpa1) i(vpa2) i(vpa3) i(vpa4) i(vpb1) i(vpb2) i(vpb3) i(vpb4) i(vvddbias)
.save i(vloada) i(vsrca) i(vsnka) v(bk1) v(sk2) v(iplatea) v(pa1) v(pa2) v(pa3) v(pa4)
.save v(xbias.ypa) v(vddbias)
.save @m.xspina.xbiasinn1.msky130_fd_pr__nfet_01v8[id] @m.xspina.xbiasinp1.msky130_fd_pr__pfet_01v8[id]
.save @m.xspina.xbiasinn2.msky130_fd_pr__nfet_01v8[id] @m.xspina.xbiasinp2.msky130_fd_pr__pfet_01v8[id]

.control
set num_threads=1
* a 5 ns step moved the switch crossings below by up to 0.9 ns
tran 1n 22u 0 1n

* plate current over one spin period, both plates
let ipa = (abs(i(vpa1)) + abs(i(vpa2)) + abs(i(vpa3)) + abs(i(vpa4))) / 2
let ipb = (abs(i(vpb1)) + abs(i(vpb2)) + abs(i(vpb3)) + abs(i(vpb4))) / 2
meas tran ipa_avg avg ipa from=10.029u to=20.029u
meas tran ipb_avg avg ipb from=10.029u to=20.029u
meas tran ipa_min min ipa from=10.029u to=20.029u
meas tran ipb_min min ipb from=10.029u to=20.029u
let plate_a_ma = ipa_avg * 1e3
let plate_b_ma = ipb_avg * 1e3
let plate_ma = plate_a_ma
if abs(plate_b_ma - 0.5) > abs(plate_a_ma - 0.5)
  let plate_ma = plate_b_ma
end
let plate_min_ma = min(ipa_min, ipb_min) * 1e3
echo "plate_a_ma = $&plate_a_ma"
echo "plate_b_ma = $&plate_b_ma"
echo "plate_ma = $&plate_ma"
echo "plate_min_ma = $&plate_min_ma"

* block outputs and stimulus rails against the plate current
meas tran iba_avg avg i(vloada) from=10.029u to=20.029u
meas tran isrc_avg avg i(vsrca) from=10.029u to=20.029u
meas tran isnk_avg avg i(vsnka) from=10.029u to=20.029u
meas tran idd_avg avg i(vvddbias) from=10.029u to=20.029u
let block_ua = iba_avg * 1e6
let stim_src_ratio = isrc_avg / ipa_avg * 1024
let stim_snk_ratio = -isnk_avg / ipa_avg * 1024
let idd_bias_ma = -idd_avg * 1e3
echo "block_ua = $&block_ua"
echo "stim_src_ratio = $&stim_src_ratio"
echo "stim_snk_ratio = $&stim_snk_ratio"
echo "idd_bias_ma = $&idd_bias_ma"

* source headroom and the plate top in the same period
let vds_main = v(vddbias) - v(xbias.ypa)
let vds_casc = v(xbias.ypa) - v(iplatea)
let vtop = max(max(v(pa1), v(pa2)), max(v(pa3), v(pa4)))
meas tran vds_main_min min vds_main from=10.029u to=20.029u
meas tran vds_casc_min min vds_casc from=10.029u to=20.029u
meas tran iplate_max max v(iplatea) from=12.6u to=14.9u
meas tran top_max max vtop from=12.6u to=14.9u
let switch_drop = iplate_max - top_max
echo "vds_main_min = $&vds_main_min"
echo "vds_casc_min = $&vds_casc_min"
echo "switch_drop = $&switch_drop"

* spin edge s1 to s2 at 12.529 us, from the channel currents of the bias-in switches: the
* terminal currents also carry the gate charge, which moves a 5% crossing by about a nanosecond
let in1 = abs(@m.xspina.xbiasinn1.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xspina.xbiasinp1.msky130_fd_pr__pfet_01v8[id])
let in2 = abs(@m.xspina.xbiasinn2.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xspina.xbiasinp2.msky130_fd_pr__pfet_01v8[id])
let half = v(vddbias)[0] / 2
meas tran bk1_fall when v(bk1)=$&half fall=1 from=12.5u
meas tran sk2_rise when v(sk2)=$&half rise=1 from=12.5u
meas tran open_at when in1=25u fall=1 from=12.5u
meas tran close_at when in2=25u rise=1 from=12.5u
let bk1_fall_ns = (bk1_fall - 12.529u) * 1e9
let sk2_rise_ns = (sk2_rise - 12.529u) * 1e9
let open_ns = (open_at - 12.529u) * 1e9
let close_ns = (close_at - 12.529u) * 1e9
echo "bk1_fall_ns = $&bk1_fall_ns"
echo "sk2_rise_ns = $&sk2_rise_ns"
echo "open_ns = $&open_ns"
echo "close_ns = $&close_ns"
.endc
.end
