plate_amp loop gain
.include /tmp/hdr/tt.spice
.include ../../ip/plate_amp.sp

* supply, bias and VCM
vdd vdd 0 {vdd}
vsupply vdd vddamp 0
ibias vdd ib 10u
vcmsource vcmsource 0 {vdd/2}
rvcm vcmsource vcm 1k

* sense pair source
vinp inpsource 0 0.25
vinn innsource 0 0.25
rinp inpsource inp 1k
rinn innsource inn 1k

* hold nodes at rest
vh1t h1t 0 {vdd/2}
vh1b h1b 0 {vdd/2}
vh2t h2t 0 {vdd/2}
vh2b h2b 0 {vdd/2}

* phases held in C1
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

* summer inputs and output load
rloadp outp vcmsource 1meg
rloadn outn vcmsource 1meg
cloadp outp 0 2p
cloadn outn 0 2p

xamp inp inn outp outn h1t h1b h2t h2b vcm ib init ch1 ch1b ch2 ch2b db dbb vddamp 0 plate_amp
* the input nodes float once INIT has let them go; start them where INIT leaves them
.nodeset v(xamp.xp)={vdd/2} v(xamp.xn)={vdd/2}

* probe currents
* the loops close inside the block, so each is measured as a two-port between internal nodes.
* the differential loop uses the OTA inputs and outputs, the common-mode loop the outputs and
* the folding nodes. Both drives start at zero and are switched on one at a time.
iprobexp 0 xamp.xp dc 0 ac 0
iprobexn xamp.xn 0 dc 0 ac 0
iprobeop 0 xamp.op dc 0 ac 0
iprobeon xamp.on 0 dc 0 ac 0
iprobecp 0 xamp.op dc 0 ac 0
iprobecn 0 xamp.on dc 0 ac 0
iprobefp 0 xamp.fp dc 0 ac 0
iprobefn 0 xamp.fn dc 0 ac 0

.control
set num_threads=1
let supply = @vdd[dc]
set supplyplot = $curplot

* drives in C1, then in the deadband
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

* return ratios
* in the differential loop the feedback capacitors couple both ways, so only the difference of
* the transfer admittances is the amplifier. In the common-mode loop both directions are active.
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

  * unity crossing, interpolated on log scales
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
        echo "loop_gain_plate_amp = $&low"
        echo "pm_plate_amp_deg = $&pm"
        echo "ugf_plate_amp_hz = $&ugf"
      else
        echo "loop_gain_plate_amp_cm = $&low"
        echo "pm_plate_amp_cm_deg = $&pm"
        echo "ugf_plate_amp_cm_hz = $&ugf"
      end
    else
      if mode eq 0
        echo "pm_plate_amp_deadband_deg = $&pm"
        echo "ugf_plate_amp_deadband_hz = $&ugf"
      else
        echo "pm_plate_amp_cm_deadband_deg = $&pm"
        echo "ugf_plate_amp_cm_deadband_hz = $&ugf"
      end
    end
    let mode = mode + 1
  end
  let index = index + 1
end
.endc

.end
