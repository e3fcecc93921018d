* demux_chain: four demuxes on ck_d, its complement, ck_e and its complement, divider release chain
.include ../../spice/demux.sp
.include ../../spice/release_latch.sp

* data delay after each rising clock and release of div_rst
.param ddel=32p
.param trel=1000p

.subckt bench_inv a y vdd vss n=2
Nn y a vss vss nmos_lvt l=20n nfin={n} asej={n*27n*34n} adej={n*27n*34n} psej={2*(n*27n+34n)} pdej={2*(n*27n+34n)}
Np y a vdd vdd pmos_lvt l=20n nfin={n} asej={n*27n*34n} adej={n*27n*34n} psej={2*(n*27n+34n)} pdej={2*(n*27n+34n)}
.ends bench_inv

* supplies
Vbench vbs 0 {vdd}
Rbench vbs vdd_bench 0.1
Vdut vds 0 {vdd}
Rdut vds vdd_dut 0.5
Cdut vdd_dut 0 {4p*cap_scale}

* clock and slicer output of D0
Vck_d0 ck_d0_src 0 pulse({vdd} 0 100.0p 12p 12p 50.5p 125p)
Rckd0 ck_d0_src ckd0_g {1k*res_scale}
Xickd01 ckd0_g ckd0_1 vdd_bench 0 bench_inv n=2
Xickd02 ckd0_1 ckd0_2 vdd_bench 0 bench_inv n=4
Xickd03 ckd0_2 ck_d0 vdd_bench 0 bench_inv n=16
Cckd0w ck_d0 0 {5f*cap_scale*wire_scale}
Vdd0 d_d0_src 0 pwl(
+ 0 {vdd} {475.0p+ddel} {vdd} {487.0p+ddel} 0 {600.0p+ddel} 0
+ {612.0p+ddel} {vdd} {725.0p+ddel} {vdd} {737.0p+ddel} 0 {975.0p+ddel} 0
+ {987.0p+ddel} {vdd} {1100.0p+ddel} {vdd} {1112.0p+ddel} 0 {1225.0p+ddel} 0
+ {1237.0p+ddel} {vdd} {1350.0p+ddel} {vdd} {1362.0p+ddel} 0 {1475.0p+ddel} 0
+ {1487.0p+ddel} {vdd} {1600.0p+ddel} {vdd} {1612.0p+ddel} 0 {1725.0p+ddel} 0
+ {1737.0p+ddel} {vdd} {1975.0p+ddel} {vdd} {1987.0p+ddel} 0 {2475.0p+ddel} 0
+ {2487.0p+ddel} {vdd} {2600.0p+ddel} {vdd} {2612.0p+ddel} 0 {3100.0p+ddel} 0
+ {3112.0p+ddel} {vdd} {3225.0p+ddel} {vdd} {3237.0p+ddel} 0 {3350.0p+ddel} 0
+ {3362.0p+ddel} {vdd} {3475.0p+ddel} {vdd} {3487.0p+ddel} 0 {3600.0p+ddel} 0
+ {3612.0p+ddel} {vdd} {3850.0p+ddel} {vdd} {3862.0p+ddel} 0 {4225.0p+ddel} 0
+ {4237.0p+ddel} {vdd} {4475.0p+ddel} {vdd} {4487.0p+ddel} 0 {4725.0p+ddel} 0
+ {4737.0p+ddel} {vdd} {4850.0p+ddel} {vdd} {4862.0p+ddel} 0 {4975.0p+ddel} 0
+ {4987.0p+ddel} {vdd} {5100.0p+ddel} {vdd} {5112.0p+ddel} 0 {5225.0p+ddel} 0
+ {5237.0p+ddel} {vdd} {5350.0p+ddel} {vdd} {5362.0p+ddel} 0 {5475.0p+ddel} 0
+ {5487.0p+ddel} {vdd} {5600.0p+ddel} {vdd} {5612.0p+ddel} 0 {5725.0p+ddel} 0
+ {5737.0p+ddel} {vdd}
+ )
Rdd0 d_d0_src dd0_g {1k*res_scale}
Xidd01 dd0_g dd0_1 vdd_bench 0 bench_inv n=2
Xidd02 dd0_1 dd0_2 vdd_bench 0 bench_inv n=4
Xidd03 dd0_2 d_d0 vdd_bench 0 bench_inv n=6
Cdd0w d_d0 0 {3f*cap_scale*wire_scale}

* clock and slicer output of D1
Vck_d1 ck_d1_src 0 pulse({vdd} 0 162.5p 12p 12p 50.5p 125p)
Rckd1 ck_d1_src ckd1_g {1k*res_scale}
Xickd11 ckd1_g ckd1_1 vdd_bench 0 bench_inv n=2
Xickd12 ckd1_1 ckd1_2 vdd_bench 0 bench_inv n=4
Xickd13 ckd1_2 ck_d1 vdd_bench 0 bench_inv n=16
Cckd1w ck_d1 0 {5f*cap_scale*wire_scale}
Vdd1 d_d1_src 0 pwl(
+ 0 0 {287.5p+ddel} 0 {299.5p+ddel} {vdd} {537.5p+ddel} {vdd}
+ {549.5p+ddel} 0 {787.5p+ddel} 0 {799.5p+ddel} {vdd} {912.5p+ddel} {vdd}
+ {924.5p+ddel} 0 {1162.5p+ddel} 0 {1174.5p+ddel} {vdd} {1287.5p+ddel} {vdd}
+ {1299.5p+ddel} 0 {1412.5p+ddel} 0 {1424.5p+ddel} {vdd} {1662.5p+ddel} {vdd}
+ {1674.5p+ddel} 0 {1787.5p+ddel} 0 {1799.5p+ddel} {vdd} {1912.5p+ddel} {vdd}
+ {1924.5p+ddel} 0 {2037.5p+ddel} 0 {2049.5p+ddel} {vdd} {2412.5p+ddel} {vdd}
+ {2424.5p+ddel} 0 {2537.5p+ddel} 0 {2549.5p+ddel} {vdd} {2662.5p+ddel} {vdd}
+ {2674.5p+ddel} 0 {2912.5p+ddel} 0 {2924.5p+ddel} {vdd} {3287.5p+ddel} {vdd}
+ {3299.5p+ddel} 0 {3662.5p+ddel} 0 {3674.5p+ddel} {vdd} {3787.5p+ddel} {vdd}
+ {3799.5p+ddel} 0 {3912.5p+ddel} 0 {3924.5p+ddel} {vdd} {4162.5p+ddel} {vdd}
+ {4174.5p+ddel} 0 {4287.5p+ddel} 0 {4299.5p+ddel} {vdd} {4412.5p+ddel} {vdd}
+ {4424.5p+ddel} 0 {4537.5p+ddel} 0 {4549.5p+ddel} {vdd} {4662.5p+ddel} {vdd}
+ {4674.5p+ddel} 0 {4912.5p+ddel} 0 {4924.5p+ddel} {vdd} {5037.5p+ddel} {vdd}
+ {5049.5p+ddel} 0 {5537.5p+ddel} 0 {5549.5p+ddel} {vdd} {5662.5p+ddel} {vdd}
+ {5674.5p+ddel} 0
+ )
Rdd1 d_d1_src dd1_g {1k*res_scale}
Xidd11 dd1_g dd1_1 vdd_bench 0 bench_inv n=2
Xidd12 dd1_1 dd1_2 vdd_bench 0 bench_inv n=4
Xidd13 dd1_2 d_d1 vdd_bench 0 bench_inv n=6
Cdd1w d_d1 0 {3f*cap_scale*wire_scale}

* clock and slicer output of E0
Vck_e0 ck_e0_src 0 pulse({vdd} 0 131.25p 12p 12p 50.5p 125p)
Rcke0 ck_e0_src cke0_g {1k*res_scale}
Xicke01 cke0_g cke0_1 vdd_bench 0 bench_inv n=2
Xicke02 cke0_1 cke0_2 vdd_bench 0 bench_inv n=4
Xicke03 cke0_2 ck_e0 vdd_bench 0 bench_inv n=16
Ccke0w ck_e0 0 {5f*cap_scale*wire_scale}
Vde0 d_e0_src 0 pwl(
+ 0 {vdd} {506.25p+ddel} {vdd} {518.25p+ddel} 0 {631.25p+ddel} 0
+ {643.25p+ddel} {vdd} {756.25p+ddel} {vdd} {768.25p+ddel} 0 {1006.25p+ddel} 0
+ {1018.25p+ddel} {vdd} {1131.25p+ddel} {vdd} {1143.25p+ddel} 0 {1256.25p+ddel} 0
+ {1268.25p+ddel} {vdd} {1381.25p+ddel} {vdd} {1393.25p+ddel} 0 {1506.25p+ddel} 0
+ {1518.25p+ddel} {vdd} {1631.25p+ddel} {vdd} {1643.25p+ddel} 0 {1756.25p+ddel} 0
+ {1768.25p+ddel} {vdd} {2006.25p+ddel} {vdd} {2018.25p+ddel} 0 {2506.25p+ddel} 0
+ {2518.25p+ddel} {vdd} {2631.25p+ddel} {vdd} {2643.25p+ddel} 0 {3131.25p+ddel} 0
+ {3143.25p+ddel} {vdd} {3256.25p+ddel} {vdd} {3268.25p+ddel} 0 {3381.25p+ddel} 0
+ {3393.25p+ddel} {vdd} {3506.25p+ddel} {vdd} {3518.25p+ddel} 0 {3631.25p+ddel} 0
+ {3643.25p+ddel} {vdd} {3881.25p+ddel} {vdd} {3893.25p+ddel} 0 {4256.25p+ddel} 0
+ {4268.25p+ddel} {vdd} {4506.25p+ddel} {vdd} {4518.25p+ddel} 0 {4756.25p+ddel} 0
+ {4768.25p+ddel} {vdd} {4881.25p+ddel} {vdd} {4893.25p+ddel} 0 {5006.25p+ddel} 0
+ {5018.25p+ddel} {vdd} {5131.25p+ddel} {vdd} {5143.25p+ddel} 0 {5256.25p+ddel} 0
+ {5268.25p+ddel} {vdd} {5381.25p+ddel} {vdd} {5393.25p+ddel} 0 {5506.25p+ddel} 0
+ {5518.25p+ddel} {vdd} {5631.25p+ddel} {vdd} {5643.25p+ddel} 0 {5756.25p+ddel} 0
+ {5768.25p+ddel} {vdd}
+ )
Rde0 d_e0_src de0_g {1k*res_scale}
Xide01 de0_g de0_1 vdd_bench 0 bench_inv n=2
Xide02 de0_1 de0_2 vdd_bench 0 bench_inv n=4
Xide03 de0_2 d_e0 vdd_bench 0 bench_inv n=6
Cde0w d_e0 0 {3f*cap_scale*wire_scale}

* clock and slicer output of E1
Vck_e1 ck_e1_src 0 pulse({vdd} 0 193.75p 12p 12p 50.5p 125p)
Rcke1 ck_e1_src cke1_g {1k*res_scale}
Xicke11 cke1_g cke1_1 vdd_bench 0 bench_inv n=2
Xicke12 cke1_1 cke1_2 vdd_bench 0 bench_inv n=4
Xicke13 cke1_2 ck_e1 vdd_bench 0 bench_inv n=16
Ccke1w ck_e1 0 {5f*cap_scale*wire_scale}
Vde1 d_e1_src 0 pwl(
+ 0 0 {318.75p+ddel} 0 {330.75p+ddel} {vdd} {568.75p+ddel} {vdd}
+ {580.75p+ddel} 0 {818.75p+ddel} 0 {830.75p+ddel} {vdd} {943.75p+ddel} {vdd}
+ {955.75p+ddel} 0 {1193.75p+ddel} 0 {1205.75p+ddel} {vdd} {1318.75p+ddel} {vdd}
+ {1330.75p+ddel} 0 {1443.75p+ddel} 0 {1455.75p+ddel} {vdd} {1693.75p+ddel} {vdd}
+ {1705.75p+ddel} 0 {1818.75p+ddel} 0 {1830.75p+ddel} {vdd} {1943.75p+ddel} {vdd}
+ {1955.75p+ddel} 0 {2068.75p+ddel} 0 {2080.75p+ddel} {vdd} {2443.75p+ddel} {vdd}
+ {2455.75p+ddel} 0 {2568.75p+ddel} 0 {2580.75p+ddel} {vdd} {2693.75p+ddel} {vdd}
+ {2705.75p+ddel} 0 {2943.75p+ddel} 0 {2955.75p+ddel} {vdd} {3318.75p+ddel} {vdd}
+ {3330.75p+ddel} 0 {3693.75p+ddel} 0 {3705.75p+ddel} {vdd} {3818.75p+ddel} {vdd}
+ {3830.75p+ddel} 0 {3943.75p+ddel} 0 {3955.75p+ddel} {vdd} {4193.75p+ddel} {vdd}
+ {4205.75p+ddel} 0 {4318.75p+ddel} 0 {4330.75p+ddel} {vdd} {4443.75p+ddel} {vdd}
+ {4455.75p+ddel} 0 {4568.75p+ddel} 0 {4580.75p+ddel} {vdd} {4693.75p+ddel} {vdd}
+ {4705.75p+ddel} 0 {4943.75p+ddel} 0 {4955.75p+ddel} {vdd} {5068.75p+ddel} {vdd}
+ {5080.75p+ddel} 0 {5568.75p+ddel} 0 {5580.75p+ddel} {vdd} {5693.75p+ddel} {vdd}
+ {5705.75p+ddel} 0
+ )
Rde1 d_e1_src de1_g {1k*res_scale}
Xide11 de1_g de1_1 vdd_bench 0 bench_inv n=2
Xide12 de1_1 de1_2 vdd_bench 0 bench_inv n=4
Xide13 de1_2 d_e1 vdd_bench 0 bench_inv n=6
Cde1w d_e1 0 {3f*cap_scale*wire_scale}

* div_rst from a register, through 1 kOhm
Vrst rst_src 0 pwl(0 {vdd} {trel} {vdd} {trel+20p} 0)
Rrst rst_src div_rst {1k*res_scale}
Crst div_rst 0 {1f*cap_scale*wire_scale}

* release chain D0, D1, E0, E1
Xd0 d_d0 ck_d0 div_rst rst_d1 q3_d0 q2_d0 q1_d0 q0_d0 ck2g_d0 vdd_dut 0 demux
Xd1 d_d1 ck_d1 rst_d1 rst_d1e q3_d1 q2_d1 q1_d1 q0_d1 ck2g_d1 vdd_dut 0 demux
Xrl rst_d1e ck_d1 rst_e0 vdd_dut 0 release_latch
Xe0 d_e0 ck_e0 rst_e0 rst_e1 q3_e0 q2_e0 q1_e0 q0_e0 ck2g_e0 vdd_dut 0 demux
Xe1 d_e1 ck_e1 rst_e1 rst_done q3_e1 q2_e1 q1_e1 q0_e1 ck2g_e1 vdd_dut 0 demux
Crd1 rst_d1 0 {3f*cap_scale*wire_scale}
Crd1e rst_d1e 0 {3f*cap_scale*wire_scale}
Cre0 rst_e0 0 {3f*cap_scale*wire_scale}
Cre1 rst_e1 0 {3f*cap_scale*wire_scale}
Crdone rst_done 0 {3f*cap_scale*wire_scale}

* logic loads, 5 fF of wire and 0.5 fF of input
Cq0_d0 q0_d0 0 {5.5f*cap_scale*wire_scale}
Cq1_d0 q1_d0 0 {5.5f*cap_scale*wire_scale}
Cq2_d0 q2_d0 0 {5.5f*cap_scale*wire_scale}
Cq3_d0 q3_d0 0 {5.5f*cap_scale*wire_scale}
Cck2g_d0 ck2g_d0 0 {5.5f*cap_scale*wire_scale}
Cq0_d1 q0_d1 0 {5.5f*cap_scale*wire_scale}
Cq1_d1 q1_d1 0 {5.5f*cap_scale*wire_scale}
Cq2_d1 q2_d1 0 {5.5f*cap_scale*wire_scale}
Cq3_d1 q3_d1 0 {5.5f*cap_scale*wire_scale}
Cck2g_d1 ck2g_d1 0 {5.5f*cap_scale*wire_scale}
Cq0_e0 q0_e0 0 {5.5f*cap_scale*wire_scale}
Cq1_e0 q1_e0 0 {5.5f*cap_scale*wire_scale}
Cq2_e0 q2_e0 0 {5.5f*cap_scale*wire_scale}
Cq3_e0 q3_e0 0 {5.5f*cap_scale*wire_scale}
Cck2g_e0 ck2g_e0 0 {5.5f*cap_scale*wire_scale}
Cq0_e1 q0_e1 0 {5.5f*cap_scale*wire_scale}
Cq1_e1 q1_e1 0 {5.5f*cap_scale*wire_scale}
Cq2_e1 q2_e1 0 {5.5f*cap_scale*wire_scale}
Cq3_e1 q3_e1 0 {5.5f*cap_scale*wire_scale}
Cck2g_e1 ck2g_e1 0 {5.5f*cap_scale*wire_scale}

* start from zero, since the flip-flops give the operating point no unique answer at the fast corner
* stop once E0's word of the seventh ck2g_d0 rise of the latest release can be read
.tran 3p 5.1n uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata demux_chain.txt v(ck2g_d0) v(ck2g_d1) v(ck2g_e0) v(ck2g_e1) v(ck_d0) v(d_d0) v(q0_d0) v(q1_d0) v(q2_d0) v(q3_d0) v(ck_d1) v(d_d1) v(q0_d1) v(q1_d1) v(q2_d1) v(q3_d1) v(ck_e0) v(d_e0) v(q0_e0) v(q1_e0) v(q2_e0) v(q3_e0) v(ck_e1) v(d_e1) v(q0_e1) v(q1_e1) v(q2_e1) v(q3_e1)
.endc
.end
