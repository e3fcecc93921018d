* slicer trip point against trim code, by bisection

.include ../../spice/slicer.sp

.param pre=-25m

* floating nodes of the off trim branches upset the operating point
.option rshunt=1e12

* supply
Vdd vdd 0 {vdd}
* start every run with q low
Vpre pre 0 pwl(0 {pre} 235p {pre} 240p 0)
Vss vss 0 0
Vhi hi 0 {vdd}
Vlo lo 0 0

* clock source
Vclk ck0 0 pulse({vdd} 0 20p 10p 10p 52.5p 125p)

* slicer 0 at trim code 0
Rck0 ck0 cka0 1k
Nck1_0n ckb0 cka0 vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Nck1_0p ckb0 cka0 vdd vdd pmos_lvt l=20n nfin=3 asej={3*27n*34n} adej={3*27n*34n} psej={2*(3*27n+34n)} pdej={2*(3*27n+34n)}
Nck2_0n ckc0 ckb0 vss vss nmos_lvt l=20n nfin=5 asej={5*27n*34n} adej={5*27n*34n} psej={2*(5*27n+34n)} pdej={2*(5*27n+34n)}
Nck2_0p ckc0 ckb0 vdd vdd pmos_lvt l=20n nfin=7 asej={7*27n*34n} adej={7*27n*34n} psej={2*(7*27n+34n)} pdej={2*(7*27n+34n)}
Nck3_0n clk0 ckc0 vss vss nmos_lvt l=20n nfin=12 asej={12*27n*34n} adej={12*27n*34n} psej={2*(12*27n+34n)} pdej={2*(12*27n+34n)}
Nck3_0p clk0 ckc0 vdd vdd pmos_lvt l=20n nfin=16 asej={16*27n*34n} adej={16*27n*34n} psej={2*(16*27n+34n)} pdej={2*(16*27n+34n)}
Cck0 clk0 vss {10f*cap_scale*wire_scale}
Vp0 srcp0 hp0 dc 0.5
Epre0p hp0 0 pre 0 0.5
Vn0 srcn0 hn0 dc 0.5
Epre0n hn0 0 pre 0 -0.5
Rp0 srcp0 inp0 150
Rn0 srcn0 inn0 150
Cinp0 inp0 vss {12f*cap_scale*wire_scale}
Cinn0 inn0 vss {12f*cap_scale*wire_scale}
Ibias0 vdd nb0 {20u/res_scale}
Nbias0 nb0 nb0 vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Cnb0 nb0 vss {5f*cap_scale*wire_scale}
Rt0_5 lo t0_5 1k
Rt0_4 lo t0_4 1k
Rt0_3 lo t0_3 1k
Rt0_2 lo t0_2 1k
Rt0_1 lo t0_1 1k
Rt0_0 lo t0_0 1k
X0 inp0 inn0 clk0 q0 qb0 t0_5 t0_4 t0_3 t0_2 t0_1 t0_0 nb0 vdd vss slicer
Cq0 q0 vss {4f*cap_scale*wire_scale}
Cqb0 qb0 vss {0.5f*cap_scale*wire_scale}

* slicer 1 at trim code 1
Rck1 ck0 cka1 1k
Nck1_1n ckb1 cka1 vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Nck1_1p ckb1 cka1 vdd vdd pmos_lvt l=20n nfin=3 asej={3*27n*34n} adej={3*27n*34n} psej={2*(3*27n+34n)} pdej={2*(3*27n+34n)}
Nck2_1n ckc1 ckb1 vss vss nmos_lvt l=20n nfin=5 asej={5*27n*34n} adej={5*27n*34n} psej={2*(5*27n+34n)} pdej={2*(5*27n+34n)}
Nck2_1p ckc1 ckb1 vdd vdd pmos_lvt l=20n nfin=7 asej={7*27n*34n} adej={7*27n*34n} psej={2*(7*27n+34n)} pdej={2*(7*27n+34n)}
Nck3_1n clk1 ckc1 vss vss nmos_lvt l=20n nfin=12 asej={12*27n*34n} adej={12*27n*34n} psej={2*(12*27n+34n)} pdej={2*(12*27n+34n)}
Nck3_1p clk1 ckc1 vdd vdd pmos_lvt l=20n nfin=16 asej={16*27n*34n} adej={16*27n*34n} psej={2*(16*27n+34n)} pdej={2*(16*27n+34n)}
Cck1 clk1 vss {10f*cap_scale*wire_scale}
Vp1 srcp1 hp1 dc 0.5
Epre1p hp1 0 pre 0 0.5
Vn1 srcn1 hn1 dc 0.5
Epre1n hn1 0 pre 0 -0.5
Rp1 srcp1 inp1 150
Rn1 srcn1 inn1 150
Cinp1 inp1 vss {12f*cap_scale*wire_scale}
Cinn1 inn1 vss {12f*cap_scale*wire_scale}
Ibias1 vdd nb1 {20u/res_scale}
Nbias1 nb1 nb1 vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Cnb1 nb1 vss {5f*cap_scale*wire_scale}
Rt1_5 lo t1_5 1k
Rt1_4 lo t1_4 1k
Rt1_3 lo t1_3 1k
Rt1_2 lo t1_2 1k
Rt1_1 lo t1_1 1k
Rt1_0 hi t1_0 1k
X1 inp1 inn1 clk1 q1 qb1 t1_5 t1_4 t1_3 t1_2 t1_1 t1_0 nb1 vdd vss slicer
Cq1 q1 vss {4f*cap_scale*wire_scale}
Cqb1 qb1 vss {0.5f*cap_scale*wire_scale}

* slicer 2 at trim code -1
Rck2 ck0 cka2 1k
Nck1_2n ckb2 cka2 vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Nck1_2p ckb2 cka2 vdd vdd pmos_lvt l=20n nfin=3 asej={3*27n*34n} adej={3*27n*34n} psej={2*(3*27n+34n)} pdej={2*(3*27n+34n)}
Nck2_2n ckc2 ckb2 vss vss nmos_lvt l=20n nfin=5 asej={5*27n*34n} adej={5*27n*34n} psej={2*(5*27n+34n)} pdej={2*(5*27n+34n)}
Nck2_2p ckc2 ckb2 vdd vdd pmos_lvt l=20n nfin=7 asej={7*27n*34n} adej={7*27n*34n} psej={2*(7*27n+34n)} pdej={2*(7*27n+34n)}
Nck3_2n clk2 ckc2 vss vss nmos_lvt l=20n nfin=12 asej={12*27n*34n} adej={12*27n*34n} psej={2*(12*27n+34n)} pdej={2*(12*27n+34n)}
Nck3_2p clk2 ckc2 vdd vdd pmos_lvt l=20n nfin=16 asej={16*27n*34n} adej={16*27n*34n} psej={2*(16*27n+34n)} pdej={2*(16*27n+34n)}
Cck2 clk2 vss {10f*cap_scale*wire_scale}
Vp2 srcp2 hp2 dc 0.5
Epre2p hp2 0 pre 0 0.5
Vn2 srcn2 hn2 dc 0.5
Epre2n hn2 0 pre 0 -0.5
Rp2 srcp2 inp2 150
Rn2 srcn2 inn2 150
Cinp2 inp2 vss {12f*cap_scale*wire_scale}
Cinn2 inn2 vss {12f*cap_scale*wire_scale}
Ibias2 vdd nb2 {20u/res_scale}
Nbias2 nb2 nb2 vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Cnb2 nb2 vss {5f*cap_scale*wire_scale}
Rt2_5 hi t2_5 1k
Rt2_4 lo t2_4 1k
Rt2_3 lo t2_3 1k
Rt2_2 lo t2_2 1k
Rt2_1 lo t2_1 1k
Rt2_0 hi t2_0 1k
X2 inp2 inn2 clk2 q2 qb2 t2_5 t2_4 t2_3 t2_2 t2_1 t2_0 nb2 vdd vss slicer
Cq2 q2 vss {4f*cap_scale*wire_scale}
Cqb2 qb2 vss {0.5f*cap_scale*wire_scale}

* slicer 3 at trim code 16
Rck3 ck0 cka3 1k
Nck1_3n ckb3 cka3 vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Nck1_3p ckb3 cka3 vdd vdd pmos_lvt l=20n nfin=3 asej={3*27n*34n} adej={3*27n*34n} psej={2*(3*27n+34n)} pdej={2*(3*27n+34n)}
Nck2_3n ckc3 ckb3 vss vss nmos_lvt l=20n nfin=5 asej={5*27n*34n} adej={5*27n*34n} psej={2*(5*27n+34n)} pdej={2*(5*27n+34n)}
Nck2_3p ckc3 ckb3 vdd vdd pmos_lvt l=20n nfin=7 asej={7*27n*34n} adej={7*27n*34n} psej={2*(7*27n+34n)} pdej={2*(7*27n+34n)}
Nck3_3n clk3 ckc3 vss vss nmos_lvt l=20n nfin=12 asej={12*27n*34n} adej={12*27n*34n} psej={2*(12*27n+34n)} pdej={2*(12*27n+34n)}
Nck3_3p clk3 ckc3 vdd vdd pmos_lvt l=20n nfin=16 asej={16*27n*34n} adej={16*27n*34n} psej={2*(16*27n+34n)} pdej={2*(16*27n+34n)}
Cck3 clk3 vss {10f*cap_scale*wire_scale}
Vp3 srcp3 hp3 dc 0.5
Epre3p hp3 0 pre 0 0.5
Vn3 srcn3 hn3 dc 0.5
Epre3n hn3 0 pre 0 -0.5
Rp3 srcp3 inp3 150
Rn3 srcn3 inn3 150
Cinp3 inp3 vss {12f*cap_scale*wire_scale}
Cinn3 inn3 vss {12f*cap_scale*wire_scale}
Ibias3 vdd nb3 {20u/res_scale}
Nbias3 nb3 nb3 vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Cnb3 nb3 vss {5f*cap_scale*wire_scale}
Rt3_5 lo t3_5 1k
Rt3_4 hi t3_4 1k
Rt3_3 lo t3_3 1k
Rt3_2 lo t3_2 1k
Rt3_1 lo t3_1 1k
Rt3_0 lo t3_0 1k
X3 inp3 inn3 clk3 q3 qb3 t3_5 t3_4 t3_3 t3_2 t3_1 t3_0 nb3 vdd vss slicer
Cq3 q3 vss {4f*cap_scale*wire_scale}
Cqb3 qb3 vss {0.5f*cap_scale*wire_scale}

* slicer 4 at trim code 31
Rck4 ck0 cka4 1k
Nck1_4n ckb4 cka4 vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Nck1_4p ckb4 cka4 vdd vdd pmos_lvt l=20n nfin=3 asej={3*27n*34n} adej={3*27n*34n} psej={2*(3*27n+34n)} pdej={2*(3*27n+34n)}
Nck2_4n ckc4 ckb4 vss vss nmos_lvt l=20n nfin=5 asej={5*27n*34n} adej={5*27n*34n} psej={2*(5*27n+34n)} pdej={2*(5*27n+34n)}
Nck2_4p ckc4 ckb4 vdd vdd pmos_lvt l=20n nfin=7 asej={7*27n*34n} adej={7*27n*34n} psej={2*(7*27n+34n)} pdej={2*(7*27n+34n)}
Nck3_4n clk4 ckc4 vss vss nmos_lvt l=20n nfin=12 asej={12*27n*34n} adej={12*27n*34n} psej={2*(12*27n+34n)} pdej={2*(12*27n+34n)}
Nck3_4p clk4 ckc4 vdd vdd pmos_lvt l=20n nfin=16 asej={16*27n*34n} adej={16*27n*34n} psej={2*(16*27n+34n)} pdej={2*(16*27n+34n)}
Cck4 clk4 vss {10f*cap_scale*wire_scale}
Vp4 srcp4 hp4 dc 0.5
Epre4p hp4 0 pre 0 0.5
Vn4 srcn4 hn4 dc 0.5
Epre4n hn4 0 pre 0 -0.5
Rp4 srcp4 inp4 150
Rn4 srcn4 inn4 150
Cinp4 inp4 vss {12f*cap_scale*wire_scale}
Cinn4 inn4 vss {12f*cap_scale*wire_scale}
Ibias4 vdd nb4 {20u/res_scale}
Nbias4 nb4 nb4 vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Cnb4 nb4 vss {5f*cap_scale*wire_scale}
Rt4_5 lo t4_5 1k
Rt4_4 hi t4_4 1k
Rt4_3 hi t4_3 1k
Rt4_2 hi t4_2 1k
Rt4_1 hi t4_1 1k
Rt4_0 hi t4_0 1k
X4 inp4 inn4 clk4 q4 qb4 t4_5 t4_4 t4_3 t4_2 t4_1 t4_0 nb4 vdd vss slicer
Cq4 q4 vss {4f*cap_scale*wire_scale}
Cqb4 qb4 vss {0.5f*cap_scale*wire_scale}

* slicer 5 at trim code -31
Rck5 ck0 cka5 1k
Nck1_5n ckb5 cka5 vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Nck1_5p ckb5 cka5 vdd vdd pmos_lvt l=20n nfin=3 asej={3*27n*34n} adej={3*27n*34n} psej={2*(3*27n+34n)} pdej={2*(3*27n+34n)}
Nck2_5n ckc5 ckb5 vss vss nmos_lvt l=20n nfin=5 asej={5*27n*34n} adej={5*27n*34n} psej={2*(5*27n+34n)} pdej={2*(5*27n+34n)}
Nck2_5p ckc5 ckb5 vdd vdd pmos_lvt l=20n nfin=7 asej={7*27n*34n} adej={7*27n*34n} psej={2*(7*27n+34n)} pdej={2*(7*27n+34n)}
Nck3_5n clk5 ckc5 vss vss nmos_lvt l=20n nfin=12 asej={12*27n*34n} adej={12*27n*34n} psej={2*(12*27n+34n)} pdej={2*(12*27n+34n)}
Nck3_5p clk5 ckc5 vdd vdd pmos_lvt l=20n nfin=16 asej={16*27n*34n} adej={16*27n*34n} psej={2*(16*27n+34n)} pdej={2*(16*27n+34n)}
Cck5 clk5 vss {10f*cap_scale*wire_scale}
Vp5 srcp5 hp5 dc 0.5
Epre5p hp5 0 pre 0 0.5
Vn5 srcn5 hn5 dc 0.5
Epre5n hn5 0 pre 0 -0.5
Rp5 srcp5 inp5 150
Rn5 srcn5 inn5 150
Cinp5 inp5 vss {12f*cap_scale*wire_scale}
Cinn5 inn5 vss {12f*cap_scale*wire_scale}
Ibias5 vdd nb5 {20u/res_scale}
Nbias5 nb5 nb5 vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Cnb5 nb5 vss {5f*cap_scale*wire_scale}
Rt5_5 hi t5_5 1k
Rt5_4 hi t5_4 1k
Rt5_3 hi t5_3 1k
Rt5_2 hi t5_2 1k
Rt5_1 hi t5_1 1k
Rt5_0 hi t5_0 1k
X5 inp5 inn5 clk5 q5 qb5 t5_5 t5_4 t5_3 t5_2 t5_1 t5_0 nb5 vdd vss slicer
Cq5 q5 vss {4f*cap_scale*wire_scale}
Cqb5 qb5 vss {0.5f*cap_scale*wire_scale}

* bisect each slicer's input differential on the decision of the third clock edge
.control
let lo0 = -0.09
let hi0 = 0.09
let lo1 = -0.09
let hi1 = 0.09
let lo2 = -0.09
let hi2 = 0.09
let lo3 = -0.09
let hi3 = 0.09
let lo4 = -0.09
let hi4 = 0.09
let lo5 = -0.09
let hi5 = 0.09
repeat 11
  let mid0 = (lo0 + hi0)/2
  let vp = 0.5 + mid0/2
  let vn = 0.5 - mid0/2
  alter vp0 dc = $&vp
  alter vn0 dc = $&vn
  let mid1 = (lo1 + hi1)/2
  let vp = 0.5 + mid1/2
  let vn = 0.5 - mid1/2
  alter vp1 dc = $&vp
  alter vn1 dc = $&vn
  let mid2 = (lo2 + hi2)/2
  let vp = 0.5 + mid2/2
  let vn = 0.5 - mid2/2
  alter vp2 dc = $&vp
  alter vn2 dc = $&vn
  let mid3 = (lo3 + hi3)/2
  let vp = 0.5 + mid3/2
  let vn = 0.5 - mid3/2
  alter vp3 dc = $&vp
  alter vn3 dc = $&vn
  let mid4 = (lo4 + hi4)/2
  let vp = 0.5 + mid4/2
  let vn = 0.5 - mid4/2
  alter vp4 dc = $&vp
  alter vn4 dc = $&vn
  let mid5 = (lo5 + hi5)/2
  let vp = 0.5 + mid5/2
  let vn = 0.5 - mid5/2
  alter vp5 dc = $&vp
  alter vn5 dc = $&vn
  tran 0.5p 0.41n
  meas tran qend0 find v(q0) at=0.40n
  if qend0 > 0.35
    let hi0 = mid0
  else
    let lo0 = mid0
  end
  meas tran qend1 find v(q1) at=0.40n
  if qend1 > 0.35
    let hi1 = mid1
  else
    let lo1 = mid1
  end
  meas tran qend2 find v(q2) at=0.40n
  if qend2 > 0.35
    let hi2 = mid2
  else
    let lo2 = mid2
  end
  meas tran qend3 find v(q3) at=0.40n
  if qend3 > 0.35
    let hi3 = mid3
  else
    let lo3 = mid3
  end
  meas tran qend4 find v(q4) at=0.40n
  if qend4 > 0.35
    let hi4 = mid4
  else
    let lo4 = mid4
  end
  meas tran qend5 find v(q5) at=0.40n
  if qend5 > 0.35
    let hi5 = mid5
  else
    let lo5 = mid5
  end
  destroy all
end
let trip_p0 = 500*(lo0 + hi0)
print trip_p0
let trip_p1 = 500*(lo1 + hi1)
print trip_p1
let trip_m1 = 500*(lo2 + hi2)
print trip_m1
let trip_p16 = 500*(lo3 + hi3)
print trip_p16
let trip_p31 = 500*(lo4 + hi4)
print trip_p31
let trip_m31 = 500*(lo5 + hi5)
print trip_m31
.endc

.end
