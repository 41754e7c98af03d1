plate_amp closed-loop chopped gain
.include HEADER
.include NETLIST

* supply, bias and VCM
vdd vdd 0 {vdd}
ibias vdd ib 10u
vcmsource vcmsource 0 {vdd/2}
rvcm vcmsource vcm 1k

* phases as in the block bench, with INIT released at 8.75 us
vch1 ch1source 0 pulse(0 {vdd} 180n 2n 2n 2328n 5000n)
vch1b ch1bsource 0 pulse({vdd} 0 180n 2n 2n 2328n 5000n)
vch2 ch2source 0 pulse(0 {vdd} 2680n 2n 2n 2328n 5000n)
vch2b ch2bsource 0 pulse({vdd} 0 2680n 2n 2n 2328n 5000n)
vdb dbsource 0 pulse({vdd} 0 180n 2n 2n 2328n 2500n)
vdbb dbbsource 0 pulse(0 {vdd} 180n 2n 2n 2328n 2500n)
vinit initsource 0 pwl(0 {vdd} 8750n {vdd} 8752n 0)
rch1 ch1source ch1 1k
rch1b ch1bsource ch1b 1k
rch2 ch2source ch2 1k
rch2b ch2bsource ch2b 1k
rdb dbsource db 1k
rdbb dbbsource dbb 1k
rinit initsource init 1k

* sense pair, +-1.5 mV of Hall signal on 0.25 V with 0.5 mV of plate offset
vinp inpsource 0 pulse(0.2495 0.251 29n 2n 2n 2498n 5000n)
vinn innsource 0 pulse(0.2505 0.249 29n 2n 2n 2498n 5000n)
rinp inpsource inp 1k
rinn innsource inn 1k

* hold nodes at rest
vh1t h1t 0 {vdd/2}
vh1b h1b 0 {vdd/2}
vh2t h2t 0 {vdd/2}
vh2b h2b 0 {vdd/2}

* summer inputs
rloadp outp vcmsource 1meg
rloadn outn vcmsource 1meg
cloadp outp 0 2p
cloadn outn 0 2p

xamp inp inn outp outn h1t h1b h2t h2b vcm ib init ch1 ch1b ch2 ch2b db dbb vdd 0 plate_amp

.control
set num_threads=1
save v(outp) v(outn)
tran 1n 25u 0 10n
let output = v(outp) - v(outn)

* time-averaged chopped gain over two chopper periods
meas tran outavg avg output from=15u to=25u
let gain = outavg/1.5m
echo "gain = $&gain"
.endc

.end
