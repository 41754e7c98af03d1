summer loop gain, differential and common mode
.include /tmp/hdr/tt.spice
.include ../../ip/summer.sp
.include ../../ip/comparator.sp

* supplies, bias and inputs at rest
vdd vdd 0 {vdd}
vcmsrc vcms 0 {vdd/2}
rcm vcms vcm 1k
ib vdd ib 10u
vap ap0 0 {vdd/2} ac 0
van an0 0 {vdd/2} ac 0
vbn bn0 0 {vdd/2}
rap ap0 ap 100
ran an0 an 100
rbp bn0 bp 100
rbn bn0 bn 100

x1 ap an bp bn outp outn vcm ib vdd 0 summer

* loads, with the comparator held in reset
cl1 outp 0 2p
cl2 outn 0 2p
vthp thp0 0 {vdd/2+0.0375}
vthn thn0 0 {vdd/2-0.0375}
rthp thp0 thp 1k
rthn thn0 thn 1k
rpol 0 pol 1k
rstb 0 stb 1k
xc outp outn thp thn pol stb cmp vdd 0 comparator
.nodeset v(cmp)=0 v(xc.qb)={vdd}

* injection at the output links
* Each loop is broken between the output node and the feedback and sense
* networks (the links rlinkp and rlinkn, opened below), with a series voltage
* source and a shunt current source for the two runs of the Middlebrook method.
vzp x1.fbp outp dc 0 ac 0
vzn x1.fbn outn dc 0 ac 0
izp 0 x1.fbp dc 0 ac 0
izn 0 x1.fbn dc 0 ac 0

.control
set num_threads=1
alter @r.x1.rlinkp[resistance] = 1e12
alter @r.x1.rlinkn[resistance] = 1e12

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

* closed-loop response from path A, links in circuit through the 0 V sources
alter vzp ac = 0
alter vzn ac = 0
alter izp ac = 0
alter izn ac = 0
alter vap ac = 0.5
alter van ac = -0.5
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
.endc
.end
