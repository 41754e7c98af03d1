* bench model of one spinning-current hall plate
* h carries the hall voltage at the nominal 0.5 mA bias (volts); the hall emf follows the real bias current
* plate_arm is the arm resistance at 27 C, global so that a bench run can set it
.param plate_arm=1000
.subckt hall_plate t1 t2 t3 t4 h vss

* terminal current sense
vsense1 t1 e1 0
vsense2 t2 e2 0
vsense3 t3 e3 0
vsense4 t4 e4 0

* hall emf, r_h/4 times the difference of the neighbouring terminal currents
bhall1 e1 n1 v = v(h) / 0.5m / 4 * (i(vsense4) - i(vsense2))
bhall2 e2 n2 v = v(h) / 0.5m / 4 * (i(vsense1) - i(vsense3))
bhall3 e3 n3 v = v(h) / 0.5m / 4 * (i(vsense2) - i(vsense4))
bhall4 e4 n4 v = v(h) / 0.5m / 4 * (i(vsense3) - i(vsense1))

* bridge arms, 0.7 %/C
* arm 1-2 is 4 ohm high, which gives 0.5 mV of offset at 0.5 mA
rarm12 n1 n2 {plate_arm + 4} tc1=0.007
rarm23 n2 n3 {plate_arm} tc1=0.007
rarm34 n3 n4 {plate_arm} tc1=0.007
rarm41 n4 n1 {plate_arm} tc1=0.007

* well junction
cwell1 t1 vss 0.5p
cwell2 t2 vss 0.5p
cwell3 t3 vss 0.5p
cwell4 t4 vss 0.5p
.ends hall_plate
