* slicer clock-to-q against input amplitude, supply current and kickback

.include ../../spice/slicer.sp

.param vcm=0.5

* floating nodes of the off trim branches upset the operating point
.option rshunt=1e12

* supplies, the slicers' own metered apart from the bench drivers
Vdd vddck 0 {vdd}
Vss vss 0 0
Vhi hi 0 {vdd}
Vlo lo 0 0

* clock source, rising at the slicers about 40 ps after each 125 ps start
Vclk ck0 0 pulse({vdd} 0 20p 10p 10p 52.5p 125p)

* data toggling every period, changing while the clock is low
Vdata data 0 pulse(-1 1 130p 5p 5p 120p 250p)

Vsup0 vdd0 vddck 0
Ep0 srcp0 0 vol='vcm + 0.5m*v(data)'
En0 srcn0 0 vol='vcm - 0.5m*v(data)'
* slicer 0 at trim code 0
Rck0 ck0 cka0 1k
Cck_in0 cka0 vss 0.2f
Nck1_0n ckb0 cka0 vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Nck1_0p ckb0 cka0 vddck vddck pmos_lvt l=20n nfin=3 asej={3*27n*34n} adej={3*27n*34n} psej={2*(3*27n+34n)} pdej={2*(3*27n+34n)}
Nck2_0n ckc0 ckb0 vss vss nmos_lvt l=20n nfin=7 asej={7*27n*34n} adej={7*27n*34n} psej={2*(7*27n+34n)} pdej={2*(7*27n+34n)}
Nck2_0p ckc0 ckb0 vddck vddck pmos_lvt l=20n nfin=9 asej={9*27n*34n} adej={9*27n*34n} psej={2*(9*27n+34n)} pdej={2*(9*27n+34n)}
Nck3_0n clk0 ckc0 vss vss nmos_lvt l=20n nfin=20 asej={20*27n*34n} adej={20*27n*34n} psej={2*(20*27n+34n)} pdej={2*(20*27n+34n)}
Nck3_0p clk0 ckc0 vddck vddck pmos_lvt l=20n nfin=26 asej={26*27n*34n} adej={26*27n*34n} psej={2*(26*27n+34n)} pdej={2*(26*27n+34n)}
Cck0 clk0 vss {10f*cap_scale*wire_scale}
Rp0 srcp0 inp0 150
Rn0 srcn0 inn0 150
Cinp0 inp0 vss {12f*cap_scale*wire_scale}
Cinn0 inn0 vss {12f*cap_scale*wire_scale}
Ibias0 vddck nb0 {20u/res_scale}
Nbias0 nb0 nb0 vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Cnb0 nb0 vss {5f*cap_scale*wire_scale}
Rt0_5 lo t0_5 1k
Rt0_4 lo t0_4 1k
Rt0_3 lo t0_3 1k
Rt0_2 lo t0_2 1k
Rt0_1 lo t0_1 1k
Rt0_0 lo t0_0 1k
X0 inp0 inn0 clk0 q0 qb0 t0_5 t0_4 t0_3 t0_2 t0_1 t0_0 nb0 vdd0 vss slicer
Cq0 q0 vss {4f*cap_scale*wire_scale}
Cqb0 qb0 vss {0.5f*cap_scale*wire_scale}

Vsup1 vdd1 vddck 0
Ep1 srcp1 0 vol='vcm + 5.0m*v(data)'
En1 srcn1 0 vol='vcm - 5.0m*v(data)'
* slicer 1 at trim code 0
Rck1 ck0 cka1 1k
Cck_in1 cka1 vss 0.2f
Nck1_1n ckb1 cka1 vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Nck1_1p ckb1 cka1 vddck vddck pmos_lvt l=20n nfin=3 asej={3*27n*34n} adej={3*27n*34n} psej={2*(3*27n+34n)} pdej={2*(3*27n+34n)}
Nck2_1n ckc1 ckb1 vss vss nmos_lvt l=20n nfin=7 asej={7*27n*34n} adej={7*27n*34n} psej={2*(7*27n+34n)} pdej={2*(7*27n+34n)}
Nck2_1p ckc1 ckb1 vddck vddck pmos_lvt l=20n nfin=9 asej={9*27n*34n} adej={9*27n*34n} psej={2*(9*27n+34n)} pdej={2*(9*27n+34n)}
Nck3_1n clk1 ckc1 vss vss nmos_lvt l=20n nfin=20 asej={20*27n*34n} adej={20*27n*34n} psej={2*(20*27n+34n)} pdej={2*(20*27n+34n)}
Nck3_1p clk1 ckc1 vddck vddck pmos_lvt l=20n nfin=26 asej={26*27n*34n} adej={26*27n*34n} psej={2*(26*27n+34n)} pdej={2*(26*27n+34n)}
Cck1 clk1 vss {10f*cap_scale*wire_scale}
Rp1 srcp1 inp1 150
Rn1 srcn1 inn1 150
Cinp1 inp1 vss {12f*cap_scale*wire_scale}
Cinn1 inn1 vss {12f*cap_scale*wire_scale}
Ibias1 vddck nb1 {20u/res_scale}
Nbias1 nb1 nb1 vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Cnb1 nb1 vss {5f*cap_scale*wire_scale}
Rt1_5 lo t1_5 1k
Rt1_4 lo t1_4 1k
Rt1_3 lo t1_3 1k
Rt1_2 lo t1_2 1k
Rt1_1 lo t1_1 1k
Rt1_0 lo t1_0 1k
X1 inp1 inn1 clk1 q1 qb1 t1_5 t1_4 t1_3 t1_2 t1_1 t1_0 nb1 vdd1 vss slicer
Cq1 q1 vss {4f*cap_scale*wire_scale}
Cqb1 qb1 vss {0.5f*cap_scale*wire_scale}

Vsup2 vdd2 vddck 0
Ep2 srcp2 0 vol='vcm + 50.0m*v(data)'
En2 srcn2 0 vol='vcm - 50.0m*v(data)'
* slicer 2 at trim code 0
Rck2 ck0 cka2 1k
Cck_in2 cka2 vss 0.2f
Nck1_2n ckb2 cka2 vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Nck1_2p ckb2 cka2 vddck vddck pmos_lvt l=20n nfin=3 asej={3*27n*34n} adej={3*27n*34n} psej={2*(3*27n+34n)} pdej={2*(3*27n+34n)}
Nck2_2n ckc2 ckb2 vss vss nmos_lvt l=20n nfin=7 asej={7*27n*34n} adej={7*27n*34n} psej={2*(7*27n+34n)} pdej={2*(7*27n+34n)}
Nck2_2p ckc2 ckb2 vddck vddck pmos_lvt l=20n nfin=9 asej={9*27n*34n} adej={9*27n*34n} psej={2*(9*27n+34n)} pdej={2*(9*27n+34n)}
Nck3_2n clk2 ckc2 vss vss nmos_lvt l=20n nfin=20 asej={20*27n*34n} adej={20*27n*34n} psej={2*(20*27n+34n)} pdej={2*(20*27n+34n)}
Nck3_2p clk2 ckc2 vddck vddck pmos_lvt l=20n nfin=26 asej={26*27n*34n} adej={26*27n*34n} psej={2*(26*27n+34n)} pdej={2*(26*27n+34n)}
Cck2 clk2 vss {10f*cap_scale*wire_scale}
Rp2 srcp2 inp2 150
Rn2 srcn2 inn2 150
Cinp2 inp2 vss {12f*cap_scale*wire_scale}
Cinn2 inn2 vss {12f*cap_scale*wire_scale}
Ibias2 vddck nb2 {20u/res_scale}
Nbias2 nb2 nb2 vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Cnb2 nb2 vss {5f*cap_scale*wire_scale}
Rt2_5 lo t2_5 1k
Rt2_4 lo t2_4 1k
Rt2_3 lo t2_3 1k
Rt2_2 lo t2_2 1k
Rt2_1 lo t2_1 1k
Rt2_0 lo t2_0 1k
X2 inp2 inn2 clk2 q2 qb2 t2_5 t2_4 t2_3 t2_2 t2_1 t2_0 nb2 vdd2 vss slicer
Cq2 q2 vss {4f*cap_scale*wire_scale}
Cqb2 qb2 vss {0.5f*cap_scale*wire_scale}

* held input for kickback
Vsup3 vdd3 vddck 0
Vkp srcp3 0 {vcm+2.5m}
Vkn srcn3 0 {vcm-2.5m}
* slicer 3 at trim code 0
Rck3 ck0 cka3 1k
Cck_in3 cka3 vss 0.2f
Nck1_3n ckb3 cka3 vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Nck1_3p ckb3 cka3 vddck vddck pmos_lvt l=20n nfin=3 asej={3*27n*34n} adej={3*27n*34n} psej={2*(3*27n+34n)} pdej={2*(3*27n+34n)}
Nck2_3n ckc3 ckb3 vss vss nmos_lvt l=20n nfin=7 asej={7*27n*34n} adej={7*27n*34n} psej={2*(7*27n+34n)} pdej={2*(7*27n+34n)}
Nck2_3p ckc3 ckb3 vddck vddck pmos_lvt l=20n nfin=9 asej={9*27n*34n} adej={9*27n*34n} psej={2*(9*27n+34n)} pdej={2*(9*27n+34n)}
Nck3_3n clk3 ckc3 vss vss nmos_lvt l=20n nfin=20 asej={20*27n*34n} adej={20*27n*34n} psej={2*(20*27n+34n)} pdej={2*(20*27n+34n)}
Nck3_3p clk3 ckc3 vddck vddck pmos_lvt l=20n nfin=26 asej={26*27n*34n} adej={26*27n*34n} psej={2*(26*27n+34n)} pdej={2*(26*27n+34n)}
Cck3 clk3 vss {10f*cap_scale*wire_scale}
Rp3 srcp3 inp3 150
Rn3 srcn3 inn3 150
Cinp3 inp3 vss {12f*cap_scale*wire_scale}
Cinn3 inn3 vss {12f*cap_scale*wire_scale}
Ibias3 vddck nb3 {20u/res_scale}
Nbias3 nb3 nb3 vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Cnb3 nb3 vss {5f*cap_scale*wire_scale}
Rt3_5 lo t3_5 1k
Rt3_4 lo t3_4 1k
Rt3_3 lo t3_3 1k
Rt3_2 lo t3_2 1k
Rt3_1 lo t3_1 1k
Rt3_0 lo t3_0 1k
X3 inp3 inn3 clk3 q3 qb3 t3_5 t3_4 t3_3 t3_2 t3_1 t3_0 nb3 vdd3 vss slicer
Cq3 q3 vss {4f*cap_scale*wire_scale}
Cqb3 qb3 vss {0.5f*cap_scale*wire_scale}

Ekick kick3 0 vol='v(inp3) - v(inn3) - 5m'
.tran 0.5p 1.3n

.meas tran tcqa_1mv trig v(clk0) val={vdd/2} rise=7 targ v(q0) val={vdd/2} cross=1 td=760p
.meas tran tcqba_1mv trig v(clk0) val={vdd/2} rise=7 targ v(qb0) val={vdd/2} cross=1 td=760p
.meas tran tcqb_1mv trig v(clk0) val={vdd/2} rise=8 targ v(q0) val={vdd/2} cross=1 td=885p
.meas tran tcqbb_1mv trig v(clk0) val={vdd/2} rise=8 targ v(qb0) val={vdd/2} cross=1 td=885p
.meas tran isup_1mv avg i(Vsup0) from=0.54n to=1.04n
.meas tran tcqa_10mv trig v(clk1) val={vdd/2} rise=7 targ v(q1) val={vdd/2} cross=1 td=760p
.meas tran tcqba_10mv trig v(clk1) val={vdd/2} rise=7 targ v(qb1) val={vdd/2} cross=1 td=760p
.meas tran tcqb_10mv trig v(clk1) val={vdd/2} rise=8 targ v(q1) val={vdd/2} cross=1 td=885p
.meas tran tcqbb_10mv trig v(clk1) val={vdd/2} rise=8 targ v(qb1) val={vdd/2} cross=1 td=885p
.meas tran isup_10mv avg i(Vsup1) from=0.54n to=1.04n
.meas tran tcqa_100mv trig v(clk2) val={vdd/2} rise=7 targ v(q2) val={vdd/2} cross=1 td=760p
.meas tran tcqba_100mv trig v(clk2) val={vdd/2} rise=7 targ v(qb2) val={vdd/2} cross=1 td=760p
.meas tran tcqb_100mv trig v(clk2) val={vdd/2} rise=8 targ v(q2) val={vdd/2} cross=1 td=885p
.meas tran tcqbb_100mv trig v(clk2) val={vdd/2} rise=8 targ v(qb2) val={vdd/2} cross=1 td=885p
.meas tran isup_100mv avg i(Vsup2) from=0.54n to=1.04n
.meas tran isup_held avg i(Vsup3) from=0.54n to=1.04n
.meas tran kick_max max v(kick3) from=0.3n to=1.3n
.meas tran kick_min min v(kick3) from=0.3n to=1.3n
.meas tran kickcm_max max v(inp3) from=0.3n to=1.3n
.meas tran kickcm_min min v(inp3) from=0.3n to=1.3n
.meas tran clk_rise trig v(clk0) val={0.2*vdd} rise=7 targ v(clk0) val={0.8*vdd} rise=7
.meas tran clk_fall trig v(clk0) val={0.8*vdd} fall=7 targ v(clk0) val={0.2*vdd} fall=7

.end
