* bench phase generator, 400 kHz, every phase behind 1 kohm with 2 ns edges
* edges are placed at their 50% points: spin phases 30 ns after the clock rise and 20 ns apart,
* chopper phases 150 ns after their spin edge until 20 ns before the next, select at the falling clock edge in s1
.subckt phases clk s1 s2 s3 s4 c1 c2 sela selb vss
vclk clk_i vss pulse(0 {vdd} 0 2n 2n 1248n 2500n)
vs1 s1_i vss pulse(0 {vdd} 29n 2n 2n 2478n 10000n)
vs2 s2_i vss pulse(0 {vdd} 2529n 2n 2n 2478n 10000n)
vs3 s3_i vss pulse(0 {vdd} 5029n 2n 2n 2478n 10000n)
vs4 s4_i vss pulse(0 {vdd} 7529n 2n 2n 2478n 10000n)
vc1 c1_i vss pulse(0 {vdd} 179n 2n 2n 2328n 5000n)
vc2 c2_i vss pulse(0 {vdd} 2679n 2n 2n 2328n 5000n)
vsela sela_i vss pulse(0 {vdd} 1269n 2n 2n 9978n 20000n)
vselb selb_i vss pulse(0 {vdd} 11269n 2n 2n 9978n 20000n)

rclk clk_i clk 1k
rs1 s1_i s1 1k
rs2 s2_i s2 1k
rs3 s3_i s3 1k
rs4 s4_i s4 1k
rc1 c1_i c1 1k
rc2 c2_i c2 1k
rsela sela_i sela 1k
rselb selb_i selb 1k
.ends phases
