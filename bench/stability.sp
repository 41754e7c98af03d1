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
* the input nodes float once INIT has let them go, and at -40 C the solver can otherwise settle them
* at a leakage balance far from the level INIT leaves, with the outputs at the upper rail
.nodeset v(xamp.xp)={vdd/2} v(xamp.xn)={vdd/2}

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

* integrator supplies, bias and amplifier outputs at rest
vripple_vdd ripple_vdd 0 {vdd}
vripple_cm ripple_vcms 0 {vdd/2}
rripple_cm ripple_vcms ripple_vcm 1k
iripple_bias ripple_vdd ripple_ib 10u
vripple_ap rap0 0 {vdd/2}
rripple_ap rap0 rap 20k
rripple_an rap0 ran 20k
rripple_bp rap0 rbp 20k
rripple_bn rap0 rbn 20k

* integrator phases, first in transfer of a
vripple_p2 rp2 0 {vdd}
vripple_q1 rq1 0 {vdd}
vripple_q2 rq2 0 {vdd}
vripple_q3 rq3 0 {vdd}
vripple_q4 rq4 0 {vdd}
vripple_sa rsa 0 {vdd}
vripple_sb rsb 0 0
vripple_init rinit 0 0
vripple_hold rhold 0 0

* hold plates as the plate amplifiers' correction gates see them
crha1t rha1t 0 30f
crha1b rha1b 0 30f
crha2t rha2t 0 30f
crha2b rha2b 0 30f
crhb1t rhb1t 0 30f
crhb1b rhb1b 0 30f
crhb2t rhb2t 0 30f
crhb2b rhb2b 0 30f

xloop rap ran rbp rbn rha1t rha1b rha2t rha2b rhb1t rhb1b rhb2t rhb2b ripple_vcm ripple_ib rinit rhold
+ rp2 rq1 rq2 rq3 rq4 rsa rsb ripple_vdd 0 ripple_loop

* 1 Tohm paths that only give the floating nodes an operating point
* in transfer the inputs see capacitors only, and the idle pairs, buses and tops float.
rdc_fb_n xloop.out_p xloop.in_n 1e12
rdc_fb_p xloop.out_n xloop.in_p 1e12
rdc_ha1 rha1t rha1b 1e12
rdc_ha2 rha2t rha2b 1e12
rdc_hb1 rhb1t rhb1b 1e12
rdc_hb2 rhb2t rhb2b 1e12
rdc_ha1b rha1b xloop.in_n 1e12
rdc_ha2b rha2b xloop.in_p 1e12
rdc_hb1b rhb1b xloop.in_n 1e12
rdc_hb2b rhb2b xloop.in_p 1e12
rdc_bap xloop.bus_ap rap 1e12
rdc_ban xloop.bus_an ran 1e12
rdc_bbp xloop.bus_bp rbp 1e12
rdc_bbn xloop.bus_bn rbn 1e12
rdc_a1n xloop.top_a1n xloop.in_n 1e12
rdc_a1p xloop.top_a1p xloop.in_p 1e12
rdc_a2n xloop.top_a2n xloop.in_n 1e12
rdc_a2p xloop.top_a2p xloop.in_p 1e12
rdc_a3n xloop.top_a3n xloop.in_n 1e12
rdc_a3p xloop.top_a3p xloop.in_p 1e12
rdc_a4n xloop.top_a4n xloop.in_n 1e12
rdc_a4p xloop.top_a4p xloop.in_p 1e12
rdc_b1n xloop.top_b1n xloop.in_n 1e12
rdc_b1p xloop.top_b1p xloop.in_p 1e12
rdc_b2n xloop.top_b2n xloop.in_n 1e12
rdc_b2p xloop.top_b2p xloop.in_p 1e12
rdc_b3n xloop.top_b3n xloop.in_n 1e12
rdc_b3p xloop.top_b3p xloop.in_p 1e12
rdc_b4n xloop.top_b4n xloop.in_n 1e12
rdc_b4p xloop.top_b4p xloop.in_p 1e12

* integrator injection at the output links
vwp xloop.out_p xloop.drive_p dc 0 ac 0
vwn xloop.out_n xloop.drive_n dc 0 ac 0
iwp 0 xloop.out_p dc 0 ac 0
iwn 0 xloop.out_n dc 0 ac 0

.control
set num_threads=1

* sources that power each block
* each block runs with the other two switched off, so a new nonzero source joins its block's list.
* with all three powered the merged operating point does not converge and falls back to a
* transient op, which leaves the floating nodes of the plate amplifier and the integrator at other
* voltages than the block decks find.
set plate_sources = ( vplate_vdd ibias vcmsource vinp vinn vh1t vh1b vh2t vh2b vch1 vch2b vdbb )
set summer_sources = ( vsummer_vdd vsummer_cm isummer_bias vsummer_ap vsummer_an vbn vthp vthn )
set ripple_sources = ( vripple_vdd vripple_cm iripple_bias vripple_ap vripple_p2 vripple_q1 vripple_q2 vripple_q3 vripple_q4 vripple_sa )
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

* integrator alone, links opened
* reset rereads the netlist and drops every alter, so the other blocks are switched off after each one.
reset
foreach element $plate_sources $summer_sources
  alter $element dc = 0
end
alter @r.xloop.rlink_p[resistance] = 1e12
alter @r.xloop.rlink_n[resistance] = 1e12
set worst = 1000

* integrator in transfer of a, in autozero while pair 1 samples, in autozero with no pair sampling
foreach state 1 2 3
if $state = 1
  set dm_pm = pm_integrator_transfer_deg
  set dm_ugf = ugf_integrator_transfer_mhz
  set dm_gain = loop_gain_integrator_transfer
  set cm_pm = pm_integrator_cm_transfer_deg
  set cm_ugf = ugf_integrator_cm_transfer_mhz
  set cm_gain = loop_gain_integrator_cm_transfer
end
if $state = 2
  alter @vripple_p2[dc] = 0
  alter @vripple_q1[dc] = 0
  set dm_pm = pm_autozero_deg
  set dm_ugf = ugf_autozero_mhz
  set dm_gain = loop_gain_autozero
  set cm_pm = pm_autozero_cm_deg
  set cm_ugf = ugf_autozero_cm_mhz
  set cm_gain = loop_gain_autozero_cm
end
if $state = 3
  alter @vripple_q1[dc] = {$supplyplot}.supply
  set dm_pm = pm_autozero_idle_deg
  set dm_ugf = ugf_autozero_idle_mhz
  set dm_gain = loop_gain_autozero_idle
  set cm_pm = pm_autozero_idle_cm_deg
  set cm_ugf = ugf_autozero_idle_cm_mhz
  set cm_gain = loop_gain_autozero_idle_cm
end

* integrator loops, mode -1 drives the two sides in opposition, mode 1 together
foreach mode -1 1
alter vwp ac = 1
alter vwn ac = $mode
alter iwp ac = 0
alter iwn ac = 0
ac dec 20 10 1g
let va = v(xloop.drive_p) + $mode*v(xloop.drive_n)
let vb = v(xloop.out_p) + $mode*v(xloop.out_n)
let tv = -va/vb
set pv = $curplot

alter vwp ac = 0
alter vwn ac = 0
alter iwp ac = 1
alter iwn ac = $mode
ac dec 20 10 1g
let ia = -(i(vwp) + $mode*i(vwn))
let ti = -ia/(ia + 2)
let tv = {$pv}.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loopmag = mag(loop)
let loopphase = 180/pi*cph(loop)
meas ac ugf when loopmag=1 fall=1
meas ac phase_at_ugf find loopphase at=ugf
meas ac loop_dc find loopmag at=10
let pm = 180 + phase_at_ugf
let ugf_mhz = ugf/1e6
if $mode = -1
  echo "$dm_pm = $&pm"
  echo "$dm_ugf = $&ugf_mhz"
  echo "$dm_gain = $&loop_dc"
else
  echo "$cm_pm = $&pm"
  echo "$cm_ugf = $&ugf_mhz"
  echo "$cm_gain = $&loop_dc"
end
let prior = $worst
if pm lt prior
  set worst = "$&pm"
end
end
end

* integrator worst loop and switch state
echo "pm_integrator_deg = $worst"
.endc

.end
