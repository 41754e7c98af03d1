.subckt norspin VDD VSS EN IREF PA1 PA2 PA3 PA4 PB1 PB2 PB3 PB4 CLK S1 S2 S3 S4 C1 C2 SELA SELB THP THN OUTP OUTN READY INIT HOLD STIM POL STROBE CMP

xbias VDD VSS EN IREF iplatea iplateb stimsrca stimsnka stimsrcb stimsnkb vcm READY iba ibb ibs ibr bias

xdrive CLK S1 S2 S3 S4 C1 C2 SELA SELB sk1 sk2 sk3 sk4 bk1 bk2 bk3 bk4 ch1 ch1b ch2 ch2b db dbb
+ p1 p1b p2 p2b p1s1 p1s2 p1s3 p1s4 p1s1b p1s2b p1s3b p1s4b sa sab sb sbb VDD VSS phase_driver

* plate a
xspina PA1 PA2 PA3 PA4 iplatea senpa senna stimsrca stimsnka STIM POL sk1 sk2 sk3 sk4 bk1 bk2 bk3 bk4 VDD VSS spin_matrix
xampa senpa senna ap an ha1t ha1b ha2t ha2b vcm iba INIT ch1 ch1b ch2 ch2b db dbb VDD VSS plate_amp

* plate b
xspinb PB1 PB2 PB3 PB4 iplateb senpb sennb stimsrcb stimsnkb STIM POL sk1 sk2 sk3 sk4 bk1 bk2 bk3 bk4 VDD VSS spin_matrix
xampb senpb sennb bp bn hb1t hb1b hb2t hb2b vcm ibb INIT ch1 ch1b ch2 ch2b db dbb VDD VSS plate_amp

xsum ap an bp bn OUTP OUTN vcm ibs VDD VSS summer

xloop ap an bp bn ha1t ha1b ha2t ha2b hb1t hb1b hb2t hb2b vcm ibr INIT HOLD p2 p1s1b p1s2b p1s3b p1s4b sa sb
+ VDD VSS ripple_loop

xcmp OUTP OUTN THP THN POL STROBE CMP VDD VSS comparator

* wire loads between blocks
cwiresenpa senpa VSS 30f
cwiresenna senna VSS 30f
cwiresenpb senpb VSS 30f
cwiresennb sennb VSS 30f
cwireap ap VSS 50f
cwirean an VSS 50f
cwirebp bp VSS 50f
cwirebn bn VSS 50f
cwireha1t ha1t VSS 20f
cwireha1b ha1b VSS 20f
cwireha2t ha2t VSS 20f
cwireha2b ha2b VSS 20f
cwirehb1t hb1t VSS 20f
cwirehb1b hb1b VSS 20f
cwirehb2t hb2t VSS 20f
cwirehb2b hb2b VSS 20f
cwireoutp OUTP VSS 30f
cwireoutn OUTN VSS 30f
cwirevcm vcm VSS 200f
cwireplatea iplatea VSS 100f
cwireplateb iplateb VSS 100f
.ends norspin
