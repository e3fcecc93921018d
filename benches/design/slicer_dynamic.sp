* slicer clock-to-q against input amplitude, and supply current

.include ../../spice/slicer.sp

* CTLE common mode, 0.47 V at ss to 0.53 V at ff
.param vcm={0.5 + (vdd - 0.7)*0.857} rsrc=160

.subckt ckinv a y vdd vss nn=2 np=3
Nn y a vss vss nmos_lvt l=20n nfin={nn} asej={nn*27n*34n} adej={nn*27n*34n} psej={2*(nn*27n+34n)} pdej={2*(nn*27n+34n)}
Np y a vdd vdd pmos_lvt l=20n nfin={np} asej={np*27n*34n} adej={np*27n*34n} psej={2*(np*27n+34n)} pdej={2*(np*27n+34n)}
.ends ckinv

* supplies, the slicers' own metered apart from the bench drivers
Vdd vddck 0 {vdd}
Vss vss 0 0
Vlo lo 0 0
Rlo lo tlo 1k

* clock, rising at the slicers near 40 ps and every 125 ps after
Vclk ck0 0 pulse({vdd} 0 20p 10p 10p 52.5p 125p)

* data toggling every period, changing while the clock is low
Vdata data 0 pulse(-1 1 130p 5p 5p 120p 250p)

* bias line
Ibias vddck nb {20u/res_scale}
Nbias nb nb vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Cnb nb vss {5f*cap_scale*wire_scale}

* slicer 0, 1 mV differential
Vsup0 vdd0 vddck 0
Ep0 srcp0 0 vol='vcm + 0.5m*v(data)'
En0 srcn0 0 vol='vcm - 0.5m*v(data)'
Rp0 srcp0 inp0 {rsrc}
Rn0 srcn0 inn0 {rsrc}
Cinp0 inp0 vss {12f*cap_scale*wire_scale}
Cinn0 inn0 vss {12f*cap_scale*wire_scale}
Rck0 ck0 cka0 1k
Xck1_0 cka0 ckb0 vddck vss ckinv nn=2 np=3
Xck2_0 ckb0 ckc0 vddck vss ckinv nn=6 np=8
Xck3_0 ckc0 clk0 vddck vss ckinv nn=24 np=30
Cck0 clk0 vss {10f*cap_scale*wire_scale}
X0 inp0 inn0 clk0 q0 qb0 tlo tlo tlo tlo tlo tlo nb vss vdd0 vss slicer
* one demux input and 3 fF of wire on q
Cq0 q0 vss {4f*cap_scale*wire_scale}
Cqb0 qb0 vss {0.15f*cap_scale*wire_scale}

* slicer 1, 10 mV differential
Vsup1 vdd1 vddck 0
Ep1 srcp1 0 vol='vcm + 5.0m*v(data)'
En1 srcn1 0 vol='vcm - 5.0m*v(data)'
Rp1 srcp1 inp1 {rsrc}
Rn1 srcn1 inn1 {rsrc}
Cinp1 inp1 vss {12f*cap_scale*wire_scale}
Cinn1 inn1 vss {12f*cap_scale*wire_scale}
Rck1 ck0 cka1 1k
Xck1_1 cka1 ckb1 vddck vss ckinv nn=2 np=3
Xck2_1 ckb1 ckc1 vddck vss ckinv nn=6 np=8
Xck3_1 ckc1 clk1 vddck vss ckinv nn=24 np=30
Cck1 clk1 vss {10f*cap_scale*wire_scale}
X1 inp1 inn1 clk1 q1 qb1 tlo tlo tlo tlo tlo tlo nb vss vdd1 vss slicer
* one demux input and 3 fF of wire on q
Cq1 q1 vss {4f*cap_scale*wire_scale}
Cqb1 qb1 vss {0.15f*cap_scale*wire_scale}

* slicer 2, 100 mV differential
Vsup2 vdd2 vddck 0
Ep2 srcp2 0 vol='vcm + 50.0m*v(data)'
En2 srcn2 0 vol='vcm - 50.0m*v(data)'
Rp2 srcp2 inp2 {rsrc}
Rn2 srcn2 inn2 {rsrc}
Cinp2 inp2 vss {12f*cap_scale*wire_scale}
Cinn2 inn2 vss {12f*cap_scale*wire_scale}
Rck2 ck0 cka2 1k
Xck1_2 cka2 ckb2 vddck vss ckinv nn=2 np=3
Xck2_2 ckb2 ckc2 vddck vss ckinv nn=6 np=8
Xck3_2 ckc2 clk2 vddck vss ckinv nn=24 np=30
Cck2 clk2 vss {10f*cap_scale*wire_scale}
X2 inp2 inn2 clk2 q2 qb2 tlo tlo tlo tlo tlo tlo nb vss vdd2 vss slicer
* one demux input and 3 fF of wire on q
Cq2 q2 vss {4f*cap_scale*wire_scale}
Cqb2 qb2 vss {0.15f*cap_scale*wire_scale}

.control
tran 0.5p 0.9n
let v20 = 0.2*vddck[0]
let v50 = 0.5*vddck[0]
let v80 = 0.8*vddck[0]
meas tran edge20 when v(clk0)=$&v20 rise=4
meas tran edge80 when v(clk0)=$&v80 rise=4
let clk_edge_ps = 1e12*(edge80 - edge20)
print clk_edge_ps
meas tran tc when v(clk0)=$&v50 rise=4
meas tran tq when v(q0)=$&v50 cross=1 from=$&tc
meas tran tqb when v(qb0)=$&v50 cross=1 from=$&tc
let cq4 = 1e12*((tq + tqb + abs(tq - tqb))/2 - tc)
let first4 = 1e12*((tq + tqb - abs(tq - tqb))/2 - tc)
meas tran tc when v(clk0)=$&v50 rise=5
meas tran tq when v(q0)=$&v50 cross=1 from=$&tc
meas tran tqb when v(qb0)=$&v50 cross=1 from=$&tc
let cq5 = 1e12*((tq + tqb + abs(tq - tqb))/2 - tc)
let first5 = 1e12*((tq + tqb - abs(tq - tqb))/2 - tc)
let clk_to_q_1mv_ps = (cq4 + cq5 + abs(cq4 - cq5))/2
let first_out_1mv_ps = (first4 + first5 + abs(first4 - first5))/2
print clk_to_q_1mv_ps first_out_1mv_ps
meas tran isup0 avg i(vsup0) from=0.29n to=0.79n
let supply_1mv_ua = -1e6*isup0
print supply_1mv_ua
meas tran tc when v(clk1)=$&v50 rise=4
meas tran tq when v(q1)=$&v50 cross=1 from=$&tc
meas tran tqb when v(qb1)=$&v50 cross=1 from=$&tc
let cq4 = 1e12*((tq + tqb + abs(tq - tqb))/2 - tc)
let first4 = 1e12*((tq + tqb - abs(tq - tqb))/2 - tc)
meas tran tc when v(clk1)=$&v50 rise=5
meas tran tq when v(q1)=$&v50 cross=1 from=$&tc
meas tran tqb when v(qb1)=$&v50 cross=1 from=$&tc
let cq5 = 1e12*((tq + tqb + abs(tq - tqb))/2 - tc)
let first5 = 1e12*((tq + tqb - abs(tq - tqb))/2 - tc)
let clk_to_q_10mv_ps = (cq4 + cq5 + abs(cq4 - cq5))/2
let first_out_10mv_ps = (first4 + first5 + abs(first4 - first5))/2
print clk_to_q_10mv_ps first_out_10mv_ps
meas tran isup1 avg i(vsup1) from=0.29n to=0.79n
let supply_10mv_ua = -1e6*isup1
print supply_10mv_ua
meas tran tc when v(clk2)=$&v50 rise=4
meas tran tq when v(q2)=$&v50 cross=1 from=$&tc
meas tran tqb when v(qb2)=$&v50 cross=1 from=$&tc
let cq4 = 1e12*((tq + tqb + abs(tq - tqb))/2 - tc)
let first4 = 1e12*((tq + tqb - abs(tq - tqb))/2 - tc)
meas tran tc when v(clk2)=$&v50 rise=5
meas tran tq when v(q2)=$&v50 cross=1 from=$&tc
meas tran tqb when v(qb2)=$&v50 cross=1 from=$&tc
let cq5 = 1e12*((tq + tqb + abs(tq - tqb))/2 - tc)
let first5 = 1e12*((tq + tqb - abs(tq - tqb))/2 - tc)
let clk_to_q_100mv_ps = (cq4 + cq5 + abs(cq4 - cq5))/2
let first_out_100mv_ps = (first4 + first5 + abs(first4 - first5))/2
print clk_to_q_100mv_ps first_out_100mv_ps
meas tran isup2 avg i(vsup2) from=0.29n to=0.79n
let supply_100mv_ua = -1e6*isup2
print supply_100mv_ua
.endc

.end
