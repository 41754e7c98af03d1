.subckt plate_amp INP INN OUTP OUTN H1T H1B H2T H2B VCM IB INIT CH1 CH1B CH2 CH2B DB DBB VDD VSS

* input capacitors
* Cin and Cf are 3 um x 3 um units, so their ratio holds over the MIM edge corners. m= copies
* share one mismatch draw, and mult= scales that draw to the area of the whole array.
xcinp INP XP sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=282 mult=282
xcinn INN XN sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=282 mult=282

* feedback capacitors
xcfp ON XP sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=5 mult=5
xcfn OP XN sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=5 mult=5

* pseudo-resistors across cf
xpra XP XP PRP PRP sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, low leakage
xprb ON ON PRP PRP sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, low leakage
xprc XN XN PRN PRN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, low leakage
xprd OP OP PRN PRN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, low leakage

* bias
xmib IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA reference diode
xmb1 VBP2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA into pmos bias branch
xrb VBP1 VBP2 VSS sky130_fd_pr__res_high_po w=0.35 l=27 $ 30 kohm, sets the folding source drop
xmbpc VBP1 VBP2 FB VDD sky130_fd_pr__pfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ replica of output cascode
xmbp FB VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ folding source density at 10 uA

* input pair and tail
xmtail TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 200 uA, low vdsat
xm1 FN XP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=0.3 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ weak inversion, gm near 2.2 mS
xm2 FP XN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=0.3 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ weak inversion, gm near 2.2 mS

* folding sources
xmfp FP VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=1 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ 134 uA at vdsat near 0.12 V
xmfn FN VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=1 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ 134 uA at vdsat near 0.12 V

* output branches
xmpcp OP VBP2 FP VDD sky130_fd_pr__pfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 10 uA, matches bias replica
xmpcn ON VBP2 FN VDD sky130_fd_pr__pfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 10 uA, matches bias replica
xmncp OP VCM SP VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide, keeps sink drain above 0.2 V
xmncn ON VCM SN VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide, keeps sink drain above 0.2 V
xmsp SP CMG VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA, long for output resistance
xmsn SN CMG VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA, long for output resistance

* common-mode feedback
xmct CMS VBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 20 uA tail
xmcsp VSS OP CMS VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion for headroom
xmcsn VSS ON CMS VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion for headroom
xmcr CMG VCM CMS VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sum of both sense widths
xmcd CMG CMG VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as the sinks

* correction transconductor
xmc1t FP H1T CA1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion, low gate level
xmc1b FN H1B CB1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion, low gate level
xrc1 CA1 CB1 VSS sky130_fd_pr__res_high_po w=0.35 l=21.5 $ 24 kohm degeneration
xmt1a CA1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ 12 uA
xmt1b CB1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ 12 uA
xmc2t FN H2T CA2 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion, low gate level
xmc2b FP H2B CB2 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion, low gate level
xrc2 CA2 CB2 VSS sky130_fd_pr__res_high_po w=0.35 l=21.5 $ 24 kohm degeneration
xmt2a CA2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ 12 uA
xmt2b CB2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ 12 uA

* init clamps
xmip XP INIT VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, little charge on release
xmin XN INIT VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, little charge on release
xmop OP INIT VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, little charge on release
xmon ON INIT VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, little charge on release

* output chopper
xmh1p OP CH1 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ under 3 kohm at ss_cold
xmh1n ON CH1 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ under 3 kohm at ss_cold
xmh2p OP CH2 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ under 3 kohm at ss_cold
xmh2n ON CH2 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ under 3 kohm at ss_cold
xmdb OUTP DB OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ only equalizes the load

* wire loads
cwxp XP VSS 10f
cwxn XN VSS 10f
cwop OP VSS 20f
cwon ON VSS 20f
cwfp FP VSS 10f
cwfn FN VSS 10f
cwoutp OUTP VSS 20f
cwoutn OUTN VSS 20f
cwinp INP VSS 20f
cwinn INN VSS 20f

.ends plate_amp
