.subckt phase_driver CLK S1 S2 S3 S4 C1 C2 SELA SELB SK1 SK2 SK3 SK4 BK1 BK2 BK3 BK4 CH1 CH1B CH2 CH2B DB DBB P1 P1B P2 P2B P1S1 P1S2 P1S3 P1S4 P1S1B P1S2B P1S3B P1S4B SA SAB SB SBB VDD VSS

* Standard nfets are 0.18 um long, widths raised by 1.2 to keep W/L: the kit's 0.15 um nfet
* model fails Newton at -40 C on the fast corner (doc/notes/run_time.md, spin_matrix.sp).

* input inverters: 1 um pfet and 0.6 um nfet, they see the 1 kohm bench source
* output inverters: 4 um pfet and 2.4 um nfet, each drives up to 0.4 pf of switch gates

* spin phases
xs1p s1b S1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input inverter
xs1n s1b S1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.18 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ input inverter
xs2p s2b S2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input inverter
xs2n s2b S2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.18 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ input inverter
xs3p s3b S3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input inverter
xs3n s3b S3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.18 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ input inverter
xs4p s4b S4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input inverter
xs4n s4b S4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.18 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ input inverter

* sense drives
* Each sense pair waits for an rc copy of the outgoing bias drive, not for the drive itself. The
* drive crosses the nor threshold while the 48 um bias-out switch is still on, and a sense pair
* closed then met its terminal near vss (or near the plate top) and kicked the amplifier inputs by
* up to 190 mv at ff and 80 c. The copy adds 14 ns at ff and 80 c, where the terminals need 7 ns.
xrd1 BK1 bk1d VSS sky130_fd_pr__res_high_po w=0.35 l=108 $ 100 kohm, as in the bias stretch
xrd2 BK2 bk2d VSS sky130_fd_pr__res_high_po w=0.35 l=108 $ 100 kohm, as in the bias stretch
xrd3 BK3 bk3d VSS sky130_fd_pr__res_high_po w=0.35 l=108 $ 100 kohm, as in the bias stretch
xrd4 BK4 bk4d VSS sky130_fd_pr__res_high_po w=0.35 l=108 $ 100 kohm, as in the bias stretch
xcd1 bk1d VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pf, a 22 ns time constant with the nor gates
xcd2 bk2d VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pf, a 22 ns time constant with the nor gates
xcd3 bk3d VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pf, a 22 ns time constant with the nor gates
xcd4 bk4d VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pf, a 22 ns time constant with the nor gates

* nor of the phase complement and the delayed bias drive
xsk1pa sk1m s1b VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series pair, twice the width
xsk1pb SK1 bk4d sk1m VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series pair, twice the width
xsk1na SK1 s1b VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ drives 4 sense gates
xsk1nb SK1 bk4d VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ drives 4 sense gates
xsk2pa sk2m s2b VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series pair, twice the width
xsk2pb SK2 bk1d sk2m VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series pair, twice the width
xsk2na SK2 s2b VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ drives 4 sense gates
xsk2nb SK2 bk1d VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ drives 4 sense gates
xsk3pa sk3m s3b VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series pair, twice the width
xsk3pb SK3 bk2d sk3m VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series pair, twice the width
xsk3na SK3 s3b VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ drives 4 sense gates
xsk3nb SK3 bk2d VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ drives 4 sense gates
xsk4pa sk4m s4b VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series pair, twice the width
xsk4pb SK4 bk3d sk4m VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series pair, twice the width
xsk4na SK4 s4b VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ drives 4 sense gates
xsk4nb SK4 bk3d VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ drives 4 sense gates

* bias drives, each spin phase stretched at its end
* 100 kohm and 0.5 pf: the delayed copy crosses mid-rail about 35 ns late
xr1 s1b d1 VSS sky130_fd_pr__res_high_po w=0.35 l=108 $ 100 kohm
xr2 s2b d2 VSS sky130_fd_pr__res_high_po w=0.35 l=108 $ 100 kohm
xr3 s3b d3 VSS sky130_fd_pr__res_high_po w=0.35 l=108 $ 100 kohm
xr4 s4b d4 VSS sky130_fd_pr__res_high_po w=0.35 l=108 $ 100 kohm
xc1 d1 VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pf
xc2 d2 VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pf
xc3 d3 VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pf
xc4 d4 VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pf
* nand of the phase complement and its delayed copy
xbk1pa BK1 s1b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives 0.4 pf of bias gates
xbk1pb BK1 d1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives 0.4 pf of bias gates
xbk1na BK1 s1b bk1m VSS sky130_fd_pr__nfet_01v8 w=4.8 l=0.18 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ drives 0.4 pf of bias gates
xbk1nb bk1m d1 VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=0.18 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ drives 0.4 pf of bias gates
xbk2pa BK2 s2b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives 0.4 pf of bias gates
xbk2pb BK2 d2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives 0.4 pf of bias gates
xbk2na BK2 s2b bk2m VSS sky130_fd_pr__nfet_01v8 w=4.8 l=0.18 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ drives 0.4 pf of bias gates
xbk2nb bk2m d2 VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=0.18 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ drives 0.4 pf of bias gates
xbk3pa BK3 s3b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives 0.4 pf of bias gates
xbk3pb BK3 d3 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives 0.4 pf of bias gates
xbk3na BK3 s3b bk3m VSS sky130_fd_pr__nfet_01v8 w=4.8 l=0.18 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ drives 0.4 pf of bias gates
xbk3nb bk3m d3 VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=0.18 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ drives 0.4 pf of bias gates
xbk4pa BK4 s4b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives 0.4 pf of bias gates
xbk4pb BK4 d4 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives 0.4 pf of bias gates
xbk4na BK4 s4b bk4m VSS sky130_fd_pr__nfet_01v8 w=4.8 l=0.18 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ drives 0.4 pf of bias gates
xbk4nb bk4m d4 VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=0.18 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ drives 0.4 pf of bias gates

* chopper phases
xch1bp CH1B C1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the chopper gates
xch1bn CH1B C1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ drives the chopper gates
xch1p CH1 CH1B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the chopper gates
xch1n CH1 CH1B VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ drives the chopper gates
xch2bp CH2B C2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the chopper gates
xch2bn CH2B C2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ drives the chopper gates
xch2p CH2 CH2B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the chopper gates
xch2n CH2 CH2B VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ drives the chopper gates

* deadband, nor of both chopper phases
* series pfets 8 um to match the parallel nfets
xdbpa dbm CH1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series pair, twice the width
xdbpb DB CH2 dbm VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series pair, twice the width
xdbna DB CH1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ nor
xdbnb DB CH2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ nor
xdbbp DBB DB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the short gates
xdbbn DBB DB VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ drives the short gates

* clock
xclkbp clkb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input inverter
xclkbn clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.18 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ input inverter
xclkp clkd clkb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives three gates
xclkn clkd clkb VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ drives three gates

* transfer window, set by the sampling of clock 4 and cleared by the sampling of clock 1
* s1 still overlaps the rising clock edge that starts s2, so clock and s1 alone pulse there for
* about 10 ns. the window is already closed by then, since it needs no timing margin of its own.
xwsp window P1S4B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ latch
xwfp window window_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ latch
xwsn window P1S4B wsm VSS sky130_fd_pr__nfet_01v8 w=1.01 l=0.18 ad=0.293 as=0.293 pd=2.6 ps=2.6 $ latch, two in series
xwfn wsm window_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.01 l=0.18 ad=0.293 as=0.293 pd=2.6 ps=2.6 $ latch, two in series
xwrp window_b P1S1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ latch
xwbp window_b window VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ latch
xwrn window_b P1S1B wrm VSS sky130_fd_pr__nfet_01v8 w=1.01 l=0.18 ad=0.293 as=0.293 pd=2.6 ps=2.6 $ latch, two in series
xwbn wrm window VSS VSS sky130_fd_pr__nfet_01v8 w=1.01 l=0.18 ad=0.293 as=0.293 pd=2.6 ps=2.6 $ latch, two in series

* transfer phase, clock high in s1 inside the window
xp2bpa P2B clkd VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand
xp2bpb P2B SK1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand
xp2bpc P2B window VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand
xp2bna P2B clkd p2m VSS sky130_fd_pr__nfet_01v8 w=3.6 l=0.18 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ nand, three in series
xp2bnb p2m SK1 p2n VSS sky130_fd_pr__nfet_01v8 w=3.6 l=0.18 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ nand, three in series
xp2bnc p2n window VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=0.18 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ nand, three in series
xp2p P2 P2B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the transfer gates
xp2n P2 P2B VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ drives the transfer gates

* sampling phase, clock low; it waits for p2 to fall, so the two never overlap
xp1pa p1m clkd VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair, four times the width
xp1pb P1 P2 p1m VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair, four times the width
xp1na P1 clkd VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ nor
xp1nb P1 P2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ nor
xp1bp P1B P1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the transfer gates
xp1bn P1B P1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ drives the transfer gates

* sample into pair k, p1 in clock k
xq1pa P1S1B P1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand
xq1pb P1S1B SK1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand
xq1na P1S1B P1 q1m VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ nand
xq1nb q1m SK1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ nand
xq1p P1S1 P1S1B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the sampling gates
xq1n P1S1 P1S1B VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ drives the sampling gates
xq2pa P1S2B P1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand
xq2pb P1S2B SK2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand
xq2na P1S2B P1 q2m VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ nand
xq2nb q2m SK2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ nand
xq2p P1S2 P1S2B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the sampling gates
xq2n P1S2 P1S2B VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ drives the sampling gates
xq3pa P1S3B P1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand
xq3pb P1S3B SK3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand
xq3na P1S3B P1 q3m VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ nand
xq3nb q3m SK3 VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ nand
xq3p P1S3 P1S3B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the sampling gates
xq3n P1S3 P1S3B VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ drives the sampling gates
xq4pa P1S4B P1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand
xq4pb P1S4B SK4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand
xq4na P1S4B P1 q4m VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ nand
xq4nb q4m SK4 VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ nand
xq4p P1S4 P1S4B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the sampling gates
xq4n P1S4 P1S4B VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ drives the sampling gates

* loop select
xsabp SAB SELA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input inverter
xsabn SAB SELA VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ input inverter
xsap SA SAB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the select gates
xsan SA SAB VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ drives the select gates
xsbbp SBB SELB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input inverter
xsbbn SBB SELB VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ input inverter
xsbp SB SBB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the select gates
xsbn SB SBB VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ drives the select gates

* wire loads
cwirebk1 BK1 VSS 60f
cwirebk2 BK2 VSS 60f
cwirebk3 BK3 VSS 60f
cwirebk4 BK4 VSS 60f
cwiresk1 SK1 VSS 40f
cwiresk2 SK2 VSS 40f
cwiresk3 SK3 VSS 40f
cwiresk4 SK4 VSS 40f
cwirech1 CH1 VSS 40f
cwirech1b CH1B VSS 40f
cwirech2 CH2 VSS 40f
cwirech2b CH2B VSS 40f
cwiredb DB VSS 30f
cwiredbb DBB VSS 30f
.ends phase_driver
