bias block alone
.include ../../ip/bias.sp
vvdd vdd 0 {vdd}
ven en_i 0 pwl(0 0 1u 0 1.002u {vdd})
ren en_i en 1k
iref vdd iref 10u
* plate loads, 1 kohm at 27 C through a switch-like 20 ohm
rpa ipa 0 1.02k
rpb ipb 0 1.02k
vsrca stsrca 0 0.3
vsrcb stsrcb 0 0.3
vsnka stsnka 0 0.14
vsnkb stsnkb 0 0.14
vba iba 0 0.6
vbb ibb 0 0.6
vbs ibs 0 0.6
vbr ibr 0 0.6
x1 vdd 0 en iref ipa ipb stsrca stsnka stsrcb stsnkb vcm ready iba ibb ibs ibr bias
.control
set num_threads=1
tran 10n 10u
meas tran ipa avg i(vvdd) from=8u to=10u
print -i(vba) -i(vsrca) i(vsnka) v(ipa)/1.02k v(vcm) 
meas tran tready when v(ready)=0.9 rise=1
meas tran vpa find v(ipa) at=9u
meas tran isrca find i(vsrca) at=9u
meas tran isnka find i(vsnka) at=9u
meas tran iba find i(vba) at=9u
meas tran vcm find v(vcm) at=9u
meas tran idd avg i(vvdd) from=8u to=10u
.endc
.end
