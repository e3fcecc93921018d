* demux_single: one demux, PRBS7 data retimed 30 ps after each rising clock edge
.include ../../spice/demux.sp

* data delay after the rising clock and reset release
.param ddel=32p
.param trel=1050p

.subckt bench_inv a y vdd vss n=2
Nn y a vss vss nmos_lvt l=20n nfin={n} asej={n*27n*34n} adej={n*27n*34n} psej={2*(n*27n+34n)} pdej={2*(n*27n+34n)}
Np y a vdd vdd pmos_lvt l=20n nfin={n} asej={n*27n*34n} adej={n*27n*34n} psej={2*(n*27n+34n)} pdej={2*(n*27n+34n)}
.ends bench_inv

* supplies, the demux on its own for its current
Vbench vbs 0 {vdd}
Rbench vbs vdd_bench 0.1
Vdut vds 0 {vdd}
Rdut vds vdd_dut 1
Cdut vdd_dut 0 {2p*cap_scale}

* clock, 8 GHz, through 1 kOhm and three inverters
Vck ck_src 0 pulse({vdd} 0 100.0p 12p 12p 50.5p 125p)
Rck ck_src ck_g {1k*res_scale}
Xick1 ck_g ck_1 vdd_bench 0 bench_inv n=2
Xick2 ck_1 ck_2 vdd_bench 0 bench_inv n=4
Xick3 ck_2 clk vdd_bench 0 bench_inv n=6
Cckw clk 0 {5f*cap_scale*wire_scale}

* slicer output stand-in, through the same kind of chain
Vdsrc d_src 0 pwl(
+ 0 {vdd} {850.0p+ddel} {vdd} {862.0p+ddel} 0 {975.0p+ddel} 0
+ {987.0p+ddel} {vdd} {1600.0p+ddel} {vdd} {1612.0p+ddel} 0 {1850.0p+ddel} 0
+ {1862.0p+ddel} {vdd} {2350.0p+ddel} {vdd} {2362.0p+ddel} 0 {2475.0p+ddel} 0
+ {2487.0p+ddel} {vdd} {2600.0p+ddel} {vdd} {2612.0p+ddel} 0 {2725.0p+ddel} 0
+ {2737.0p+ddel} {vdd} {3100.0p+ddel} {vdd} {3112.0p+ddel} 0 {3600.0p+ddel} 0
+ {3612.0p+ddel} {vdd} {3850.0p+ddel} {vdd} {3862.0p+ddel} 0 {3975.0p+ddel} 0
+ {3987.0p+ddel} {vdd} {4350.0p+ddel} {vdd} {4362.0p+ddel} 0 {4475.0p+ddel} 0
+ {4487.0p+ddel} {vdd} {4600.0p+ddel} {vdd} {4612.0p+ddel} 0 {4850.0p+ddel} 0
+ {4862.0p+ddel} {vdd} {5100.0p+ddel} {vdd} {5112.0p+ddel} 0 {5475.0p+ddel} 0
+ {5487.0p+ddel} {vdd} {5600.0p+ddel} {vdd} {5612.0p+ddel} 0 {5725.0p+ddel} 0
+ {5737.0p+ddel} {vdd} {5850.0p+ddel} {vdd} {5862.0p+ddel} 0 {5975.0p+ddel} 0
+ {5987.0p+ddel} {vdd} {6225.0p+ddel} {vdd} {6237.0p+ddel} 0 {6850.0p+ddel} 0
+ {6862.0p+ddel} {vdd} {6975.0p+ddel} {vdd} {6987.0p+ddel} 0
+ )
Rd d_src d_g {1k*res_scale}
Xid1 d_g d_1 vdd_bench 0 bench_inv n=2
Xid2 d_1 d_2 vdd_bench 0 bench_inv n=4
Xid3 d_2 d vdd_bench 0 bench_inv n=6
Cdw d 0 {3f*cap_scale*wire_scale}

* reset from a register, through 1 kOhm
Vrst rst_src 0 pwl(0 {vdd} {trel} {vdd} {trel+20p} 0)
Rrst rst_src rst {1k*res_scale}
Crst rst 0 {1f*cap_scale*wire_scale}

Xdut d clk rst rst_next q3 q2 q1 q0 ck2g vdd_dut 0 demux

* logic loads, 5 fF of wire and 0.5 fF of input
Cq3 q3 0 {5.5f*cap_scale*wire_scale}
Cq2 q2 0 {5.5f*cap_scale*wire_scale}
Cq1 q1 0 {5.5f*cap_scale*wire_scale}
Cq0 q0 0 {5.5f*cap_scale*wire_scale}
Cck2g ck2g 0 {5.5f*cap_scale*wire_scale}
Crn rst_next 0 {3f*cap_scale*wire_scale}

* start from zero, since the flip-flops give the operating point no unique answer at the fast corner
.tran 3p 6.5n uic

* clock edges at the pin
.meas tran clk_rise trig v(clk) val={0.2*vdd} rise=10 targ v(clk) val={0.8*vdd} rise=10
.meas tran clk_fall trig v(clk) val={0.8*vdd} fall=10 targ v(clk) val={0.2*vdd} fall=10

* supply current of the demux over four words after release
.meas tran idd avg i(vdut) from=4n to=6n

.control
set wr_singlescale
set wr_vecnames
run
wrdata demux_single.txt v(clk) v(d) v(ck2g) v(q0) v(q1) v(q2) v(q3) v(rst_next) v(xdut.c4) v(xdut.c4b) v(xdut.c2)
.endc
.end
