.subckt plate_amp INP INN OUTP OUTN H1T H1B H2T H2B VCM IB INIT CH1 CH1B CH2 CH2B DB DBB VDD VSS

* input and feedback capacitors
* Both arrays use one 3 um x 3 um unit (19.8 fF), so their ratio holds over the MIM edge corners.
* Copies made with m= share one mismatch draw, and mult= scales that draw to the area of the array.
xcinp INP XP sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=283 mult=283 $ 5.6 pf, ratio 56.6 to cf centres the channel gain
xcinn INN XN sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=283 mult=283 $ 5.6 pf, ratio 56.6 to cf centres the channel gain
xcfp ON XP sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=5 mult=5 $ five units, so the ratio steps by 0.35% per cin unit
xcfn OP XN sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=5 mult=5 $ five units, so the ratio steps by 0.35% per cin unit

* pseudo-resistors across cf
xpra XP XP PRP PRP sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
xprb ON ON PRP PRP sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
xprc XN XN PRN PRN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
xprd OP OP PRN PRN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size

* bias
xmib IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA reference diode
xmb1 VBP IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA into the pmos branch
xmbpc VBP VBP FB VDD sky130_fd_pr__pfet_01v8_lvt w=36 l=2 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ replica of the output cascode
xmbp FB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=14.5 l=1 ad=4.205 as=4.205 pd=29.58 ps=29.58 $ folding source density at 10 uA

* input pair
* the pair is cascoded, because its own drain resistance would otherwise set the folding node
* resistance. the cascode gate sits one resistor drop above the tail, which fixes the pair's drain room.
xmtail TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=208 l=1 ad=60.32 as=60.32 pd=416.58 ps=416.58 $ 260 uA at low vdsat
xm1 DN XP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.25 ad=58 as=58 pd=400.58 ps=400.58 $ weak inversion for gm
xm2 DP XN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.25 ad=58 as=58 pd=400.58 ps=400.58 $ weak inversion for gm
xmkn FN VBC DN VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ small drain area on the folding node
xmkp FP VBC DP VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ small drain area on the folding node
xmkb VBC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5.3 l=1 ad=1.537 as=1.537 pd=11.18 ps=11.18 $ 4 uA for the cascode bias
xmkd VBC VBC KS VSS sky130_fd_pr__nfet_01v8_lvt w=1.7 l=0.3 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ cascode current density
xrk KS TAIL VSS sky130_fd_pr__res_high_po w=0.35 l=46 $ 45 kohm, pair drain room

* folding sources and output branches
xmfp FP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=153 l=1 ad=44.37 as=44.37 pd=306.58 ps=306.58 $ 101 uA, regular vth sets its drain room
xmfn FN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=153 l=1 ad=44.37 as=44.37 pd=306.58 ps=306.58 $ 101 uA, regular vth sets its drain room
xmpcp OP VBP FP VDD sky130_fd_pr__pfet_01v8_lvt w=36 l=2 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ long for output resistance
xmpcn ON VBP FN VDD sky130_fd_pr__pfet_01v8_lvt w=36 l=2 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ long for output resistance
* the nmos cascodes take VCM as gate bias, which leaves the sinks about 0.2 V at ss_cold
xmncp OP VCM SP VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide for low vgs
xmncn ON VCM SN VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide for low vgs
xmsp SP IB VSS VSS sky130_fd_pr__nfet_01v8 w=11 l=2 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ 10 uA, long for output resistance
xmsn SN IB VSS VSS sky130_fd_pr__nfet_01v8 w=11 l=2 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ 10 uA, long for output resistance

* common-mode feedback
* the sense devices return their current to the supply, and only the reference side acts on the
* amplifier, through one diode mirrored equally into both folding nodes, so a sense device's mismatch
* moves the common mode alone and never the differential output conductance. the equal drop in every
* branch keeps the sensed level linear over the output swing.
xmct CMS IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 20 uA tail
xmspa VDD OP SOP VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ low vgs for the tail's room
xmspb CMU OP SOP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one eighth for the trim
xmsna VDD ON SON VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ low vgs for the tail's room
xmsnb CMU ON SON VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one eighth for the trim
xrsop SOP CMS VSS sky130_fd_pr__res_high_po w=0.35 l=17.5 $ 90 mv drop, linear to 150 mv of swing
xrson SON CMS VSS sky130_fd_pr__res_high_po w=0.35 l=17.5 $ 90 mv drop, linear to 150 mv of swing
xmcr CMD VCM SR VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ the sense density at balance
xmcrs TRIM VCM SR VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one fifteenth for the trim
xrsr SR CMS VSS sky130_fd_pr__res_high_po w=0.35 l=9.35 $ 8/15 of the sense resistor, same drop
xmcd CMD CMD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8.6 uA diode at tt
xmcmp FP CMD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice the diode, 16 uA into fp
xmcmn FN CMD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice the diode, 16 uA into fn

* correction transconductor
xmc1t FP H1T CA VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion for low gate level
xmc1b FN H1B CB VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion for low gate level
xmc2t FN H2T CC VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion for low gate level
xmc2b FP H2B CD VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion for low gate level
xrca CA CS VSS sky130_fd_pr__res_high_po w=0.35 l=2.5 $ degeneration
xrcb CB CS VSS sky130_fd_pr__res_high_po w=0.35 l=2.5 $ degeneration
xrcc CC CS VSS sky130_fd_pr__res_high_po w=0.35 l=2.5 $ degeneration
xrcd CD CS VSS sky130_fd_pr__res_high_po w=0.35 l=2.5 $ degeneration
xmcs CS IB VSS VSS sky130_fd_pr__nfet_01v8 w=28.8 l=1 ad=8.352 as=8.352 pd=58.18 ps=58.18 $ 36 uA tail

* init clamps
* the input clamps are pmos with their well on VCM, so no junction of the input node sees a rail
xmiinv INITB INIT VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic inverter
xmiinvn INITB INIT VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.18 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ logic inverter, 0.18 um as in every block (phase_driver.sp)
xmip XP INITB VCM VCM sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, little charge on release
xmin XN INITB VCM VCM sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, little charge on release
* the outputs are shorted to each other, not clamped to vcm: clamped outputs fed 40 uA into the
* 10 kohm vcm divider and lifted it by 0.2 V, which then stayed on the input nodes after release
xmoo OP INIT ON VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small

* output chopper
xmh1p OP CH1 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ under 3 kohm at ss_cold
xmh1n ON CH1 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ under 3 kohm at ss_cold
xmh2p OP CH2 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ under 3 kohm at ss_cold
xmh2n ON CH2 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ under 3 kohm at ss_cold
xmdb OUTP DB OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ only equalizes the load

* common-mode trim
* the fast loop covers only part of the mismatch of the folding sources against the sinks. TRIM
* integrates one eighth of the sense current, mirrored, against one fifteenth of the reference
* current, and sets a controlled share of the folding current. both shares are taken at the same
* density, so the trim settles with the outputs at VCM whatever the tail carries, and its small
* currents keep it far slower than the fast loop.
xmtd CMU CMU VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two sense shares
xmtu TRIM CMU VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the diode, one share
xmtp FP TRIM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 35 uA at tt at low vdsat, long for output resistance
xmtn FN TRIM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 35 uA at tt at low vdsat, long for output resistance
xmtc VDD TRIM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=38 l=20 ad=11.02 as=11.02 pd=76.58 ps=76.58 $ 4 pF integrator, small while the trim is off

.ends plate_amp
