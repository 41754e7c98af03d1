plate_amp block bench
.include /tmp/hdr/tt.spice
.include ../../ip/plate_amp.sp

* supply, bias and VCM
vdd vdd 0 {vdd}
vsupply vdd vddamp 0
ibias vdd ib 10u
vcmsource vcmsource 0 {vdd/2}
rvcm vcmsource vcm 1k

* phases
* clock n starts at n*2.5 us. C1 covers clocks 0 and 2 of each spin period and C2 clocks 1 and 3,
* each from 180 ns after the clock edge to 10 ns after the next one. P1 is the second half of a clock.
vch1 ch1source 0 pulse(0 {vdd} 180n 2n 2n 2328n 5000n)
vch1b ch1bsource 0 pulse({vdd} 0 180n 2n 2n 2328n 5000n)
vch2 ch2source 0 pulse(0 {vdd} 2680n 2n 2n 2328n 5000n)
vch2b ch2bsource 0 pulse({vdd} 0 2680n 2n 2n 2328n 5000n)
vdb dbsource 0 pulse({vdd} 0 180n 2n 2n 2328n 2500n)
vdbb dbbsource 0 pulse(0 {vdd} 180n 2n 2n 2328n 2500n)
vp1 p1 0 pulse(0 {vdd} 1250n 2n 2n 1248n 2500n)
vinit initsource 0 pwl(0 {vdd} 8750n {vdd} 8752n 0)
rch1 ch1source ch1 1k
rch1b ch1bsource ch1b 1k
rch2 ch2source ch2 1k
rch2b ch2bsource ch2b 1k
rdb dbsource db 1k
rdbb dbbsource dbb 1k
rinit initsource init 1k

* sense pair
* the Hall signal is +-1.5 mV, positive in clocks 0 and 2 with edges 30 ns after each clock
* edge. The plate offset of 0.5 mV and a common mode of 0.25 V sit at DC.
vinp inpsource 0 pulse(0.2495 0.251 29n 2n 2n 2498n 5000n)
vinn innsource 0 pulse(0.2505 0.249 29n 2n 2n 2498n 5000n)
rinp inpsource inp 1k
rinn innsource inn 1k

* hold nodes
* H1 steps by +0.2 V at 40 us, which is a positive vc.
vh1t h1t 0 pwl(0 {vdd/2} 40u {vdd/2} 40.002u {vdd/2+0.1})
vh1b h1b 0 pwl(0 {vdd/2} 40u {vdd/2} 40.002u {vdd/2-0.1})
vh2t h2t 0 {vdd/2}
vh2b h2b 0 {vdd/2}

* summer inputs, output load and ripple loop sampling
rloadp outp vcmsource 1meg
rloadn outn vcmsource 1meg
cloadp outp 0 2p
cloadn outn 0 2p
ssamplep outp samplep p1 0 sampling
ssamplen outn samplen p1 0 sampling
csamplep samplep vcmsource 0.2p
csamplen samplen vcmsource 0.2p
.model sampling sw vt={vdd/2} vh=0.1 ron=200 roff=1e12

xamp inp inn outp outn h1t h1b h2t h2b vcm ib init ch1 ch1b ch2 ch2b db dbb vddamp 0 plate_amp

.control
set num_threads=1
save v(outp) v(outn) v(xamp.op) v(xamp.on) i(vsupply)
tran 1n 70u 0 10n
let output = v(outp) - v(outn)
let amplifier = v(xamp.op) - v(xamp.on)

* time-averaged chopped gain over four chopper periods
meas tran outavg avg output from=20u to=40u
let gain = outavg/1.5m
echo "gain_plate_amp = $&gain"

* supply current of the block over two spin periods
meas tran supplyavg avg i(vsupply) from=20u to=40u
let idd = supplyavg*1e3
echo "idd_plate_amp_ma = $&idd"

* settling inside the deadband
* clock 10 starts at 25 us and its input edge is at 25.03 us. The amplifier output steps from the
* negative to the positive level, and the 63% to 86% interval of a single pole is one time constant.
meas tran start find amplifier at=25.025u
meas tran final find amplifier at=25.175u
let level63 = start + 0.632*(final - start)
let level86 = start + 0.865*(final - start)
meas tran t63 when amplifier=level63 rise=1 td=25.03u
meas tran t86 when amplifier=level86 rise=1 td=25.03u
let tau = (t86 - t63)*1e9
echo "tau_plate_amp_ns = $&tau"

* settling after the chopper closes into the load
meas tran loadstart find output at=25.183u
meas tran loadfinal find output at=26.2u
let load63 = loadstart + 0.632*(loadfinal - loadstart)
let load86 = loadstart + 0.865*(loadfinal - loadstart)
meas tran l63 when output=load63 rise=1 td=25.183u
meas tran l86 when output=load86 rise=1 td=25.183u
let taul = (l86 - l63)*1e9
echo "tau_plate_amp_load_ns = $&taul"

* settled amplifier gain from clocks 10 (positive) and 11 (negative)
meas tran settledpos avg amplifier from=26.25u to=27.5u
meas tran settledneg avg amplifier from=28.75u to=30u
let settled = (settledpos - settledneg)/3m
echo "gain_plate_amp_settled = $&settled"

* correction gain
* the amplifier's own output offset is its average over whole spin periods. It is referred to
* its input through the noise gain, which adds the input node capacitance to the signal gain.
meas tran offsetbefore avg amplifier from=20u to=40u
meas tran offsetafter avg amplifier from=50u to=70u
let shift = offsetafter - offsetbefore
let cin = @c.xamp.xcinp.c1[capacitance]
let cgate = @m.xamp.xm1.msky130_fd_pr__nfet_01v8_lvt[cgg]
let noisegain = settled*(1 + 5/283 + (cgate + 10f)/cin)
let correction = -shift/noisegain
let ratio = correction/0.2
let shiftmv = shift*1e3
let correctionmv = correction*1e3
echo "offset_shift_plate_amp_mv = $&shiftmv"
echo "correction_plate_amp_mv = $&correctionmv"
echo "gmc_over_gmin_plate_amp = $&ratio"
.endc

.end
