norspin input-referred noise, switches held in s1, an estimate from .noise
.include ip/bias.sp
.include ip/phase_driver.sp
.include ip/spin_matrix.sp
.include ip/plate_amp.sp
.include ip/summer.sp
.include ip/ripple_loop.sp
.include ip/comparator.sp
.include ip/norspin.sp
.include bench/hall_plate.sp

vvdd vdd 0 {vdd}
ven en 0 {vdd}
iref vdd iref 10u

* phases frozen in s1, sampling, loop held
vclk clk 0 0
vs1 s1 0 {vdd}
vs2 s2 0 0
vs3 s3 0 0
vs4 s4 0 0
vc1 c1 0 {vdd}
vc2 c2 0 0
vsela sela 0 {vdd}
vselb selb 0 0
vinit init 0 0
vhold hold 0 {vdd}
vstim stim 0 0
vpol pol 0 0
vstrobe strobe 0 0
vth thp thn 75m
vthcm thn 0 {vdd/2-37.5m}

* one field on both plates, so the noise is referred to the channel gain
vhall h 0 dc 0 ac 1
xplatea pa1 pa2 pa3 pa4 h 0 hall_plate
xplateb pb1 pb2 pb3 pb4 h 0 hall_plate

* circuit temperature, read back for the summer's resistor noise
btemperature temperature 0 v=temper

xdut vdd 0 en iref pa1 pa2 pa3 pa4 pb1 pb2 pb3 pb4 clk s1 s2 s3 s4 c1 c2 sela selb thp thn outp outn
+ ready init hold stim pol strobe cmp norspin
coutp outp 0 2p

* The amplifier inputs are coupled by capacitors only, and the DC solution alone cannot place them:
* gmin and source stepping failed at tt and ff_cold, and the transient fallback left the inputs at
* 0.70 V or the baseband gain at 1e-10. INIT holds them at VCM before every run, so each gets
* 1 GOhm to VCM here, noiseless, and gmin stepping then finds them at VCM. At 200 kHz that is
* thousands of times the impedance of the input capacitors.
rdcxpa xdut.xampa.xp xdut.vcm 1e9 noisy=0
rdcxna xdut.xampa.xn xdut.vcm 1e9 noisy=0
rdcxpb xdut.xampb.xp xdut.vcm 1e9 noisy=0
rdcxnb xdut.xampb.xn xdut.vcm 1e9 noisy=0
coutn outn 0 2p

* without a start on the summing nodes the operating point at tt settled with the summer dead
* (a baseband gain of 2e-10) once the ripple loop had its common-mode capacitors
.nodeset v(xdut.xsum.sump)={vdd/2} v(xdut.xsum.sumn)={vdd/2}

.control
set num_threads=1

* summer resistors from their own operating point
* the kit gives res_xhigh_po a body whose value depends on node voltages, which ngspice leaves
* noiseless, so their 4kTR is added here from each resistor's value, read as voltage over current.
op
let kelvin = v(temperature) + 273.15
let rap = (v(xdut.ap) - v(xdut.xsum.sump)) / @r.xdut.xsum.xrap.rend1[i]
let rbp = (v(xdut.bp) - v(xdut.xsum.sump)) / @r.xdut.xsum.xrbp.rend1[i]
let ran = (v(xdut.an) - v(xdut.xsum.sumn)) / @r.xdut.xsum.xran.rend1[i]
let rbn = (v(xdut.bn) - v(xdut.xsum.sumn)) / @r.xdut.xsum.xrbn.rend1[i]
let rfp = (v(xdut.xsum.fbn) - v(xdut.xsum.sump)) / @r.xdut.xsum.xrfp.rend1[i]
let rfn = (v(xdut.xsum.fbp) - v(xdut.xsum.sumn)) / @r.xdut.xsum.xrfn.rend1[i]
let resistor_v2 = 4 * 1.380649e-23 * kelvin * (rfp * rfp * (1 / rap + 1 / rbp) + rfp + rfn * rfn * (1 / ran + 1 / rbn) + rfn)
print rap rbp ran rbn rfp rfn

* the chopper moves the signal band to 200 khz, so the density there is the estimate. the summer
* works after the output chopper, at baseband, so its resistors are referred through the 1 khz gain.
noise v(outp,outn) vhall lin 2 1k 200k
let baseband_gain = noise1.onoise_spectrum[0] / noise1.inoise_spectrum[0]
let vn_simulated_nv = noise1.inoise_spectrum[1] * 1e9
let vn_summer_resistors_nv = sqrt(op1.resistor_v2) / baseband_gain * 1e9
let vn_nv = sqrt(vn_simulated_nv * vn_simulated_nv + vn_summer_resistors_nv * vn_summer_resistors_nv)
print baseband_gain vn_simulated_nv vn_summer_resistors_nv vn_nv
.endc
.end
