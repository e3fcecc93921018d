* slicer trip point against trim code, by bisection

.include ../../spice/slicer.sp

* CTLE common mode, 0.47 V at ss to 0.53 V at ff
.param vcm={0.5 + (vdd - 0.7)*0.857} rsrc=160 pre=-300m

.subckt ckinv a y vdd vss nn=2 np=3
Nn y a vss vss nmos_lvt l=20n nfin={nn} asej={nn*27n*34n} adej={nn*27n*34n} psej={2*(nn*27n+34n)} pdej={2*(nn*27n+34n)}
Np y a vdd vdd pmos_lvt l=20n nfin={np} asej={np*27n*34n} adej={np*27n*34n} psej={2*(np*27n+34n)} pdej={2*(np*27n+34n)}
.ends ckinv

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vhi hi 0 {vdd}
Vlo lo 0 0
Rlo lo tlo 1k
Rhi hi thi 1k

* clock, rising at the slicers near 40, 165 and 290 ps
Vclk ck0 0 pulse({vdd} 0 20p 10p 10p 52.5p 125p)

* start every run with q low, then hold the test input from 240 ps
Vpre pre 0 pwl(0 {pre} 235p {pre} 240p 0)

* bias line
Ibias vdd nb {20u/res_scale}
Nbias nb nb vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Cnb nb vss {5f*cap_scale*wire_scale}

* slicer 0 at trim code +0
Rck0 ck0 cka0 1k
Xck1_0 cka0 ckb0 vdd vss ckinv nn=2 np=3
Xck2_0 ckb0 ckc0 vdd vss ckinv nn=6 np=8
Xck3_0 ckc0 clk0 vdd vss ckinv nn=16 np=20
Cck0 clk0 vss {10f*cap_scale*wire_scale}
Vp0 srcp0 hp0 dc 0
Epre0p hp0 0 vol='vcm + 0.5*v(pre)'
Vn0 srcn0 hn0 dc 0
Epre0n hn0 0 vol='vcm - 0.5*v(pre)'
Rp0 srcp0 inp0 {rsrc}
Rn0 srcn0 inn0 {rsrc}
Cinp0 inp0 vss {12f*cap_scale*wire_scale}
Cinn0 inn0 vss {12f*cap_scale*wire_scale}
X0 inp0 inn0 clk0 q0 qb0 tlo tlo tlo tlo tlo tlo nb vss vdd vss slicer
Cq0 q0 vss {4f*cap_scale*wire_scale}
Cqb0 qb0 vss {0.15f*cap_scale*wire_scale}

* slicer 1 at trim code +1
Rck1 ck0 cka1 1k
Xck1_1 cka1 ckb1 vdd vss ckinv nn=2 np=3
Xck2_1 ckb1 ckc1 vdd vss ckinv nn=6 np=8
Xck3_1 ckc1 clk1 vdd vss ckinv nn=16 np=20
Cck1 clk1 vss {10f*cap_scale*wire_scale}
Vp1 srcp1 hp1 dc 0
Epre1p hp1 0 vol='vcm + 0.5*v(pre)'
Vn1 srcn1 hn1 dc 0
Epre1n hn1 0 vol='vcm - 0.5*v(pre)'
Rp1 srcp1 inp1 {rsrc}
Rn1 srcn1 inn1 {rsrc}
Cinp1 inp1 vss {12f*cap_scale*wire_scale}
Cinn1 inn1 vss {12f*cap_scale*wire_scale}
X1 inp1 inn1 clk1 q1 qb1 tlo tlo tlo tlo tlo thi nb vss vdd vss slicer
Cq1 q1 vss {4f*cap_scale*wire_scale}
Cqb1 qb1 vss {0.15f*cap_scale*wire_scale}

* slicer 2 at trim code -1
Rck2 ck0 cka2 1k
Xck1_2 cka2 ckb2 vdd vss ckinv nn=2 np=3
Xck2_2 ckb2 ckc2 vdd vss ckinv nn=6 np=8
Xck3_2 ckc2 clk2 vdd vss ckinv nn=16 np=20
Cck2 clk2 vss {10f*cap_scale*wire_scale}
Vp2 srcp2 hp2 dc 0
Epre2p hp2 0 vol='vcm + 0.5*v(pre)'
Vn2 srcn2 hn2 dc 0
Epre2n hn2 0 vol='vcm - 0.5*v(pre)'
Rp2 srcp2 inp2 {rsrc}
Rn2 srcn2 inn2 {rsrc}
Cinp2 inp2 vss {12f*cap_scale*wire_scale}
Cinn2 inn2 vss {12f*cap_scale*wire_scale}
X2 inp2 inn2 clk2 q2 qb2 thi tlo tlo tlo tlo thi nb vss vdd vss slicer
Cq2 q2 vss {4f*cap_scale*wire_scale}
Cqb2 qb2 vss {0.15f*cap_scale*wire_scale}

* slicer 3 at trim code +2
Rck3 ck0 cka3 1k
Xck1_3 cka3 ckb3 vdd vss ckinv nn=2 np=3
Xck2_3 ckb3 ckc3 vdd vss ckinv nn=6 np=8
Xck3_3 ckc3 clk3 vdd vss ckinv nn=16 np=20
Cck3 clk3 vss {10f*cap_scale*wire_scale}
Vp3 srcp3 hp3 dc 0
Epre3p hp3 0 vol='vcm + 0.5*v(pre)'
Vn3 srcn3 hn3 dc 0
Epre3n hn3 0 vol='vcm - 0.5*v(pre)'
Rp3 srcp3 inp3 {rsrc}
Rn3 srcn3 inn3 {rsrc}
Cinp3 inp3 vss {12f*cap_scale*wire_scale}
Cinn3 inn3 vss {12f*cap_scale*wire_scale}
X3 inp3 inn3 clk3 q3 qb3 tlo tlo tlo tlo thi tlo nb vss vdd vss slicer
Cq3 q3 vss {4f*cap_scale*wire_scale}
Cqb3 qb3 vss {0.15f*cap_scale*wire_scale}

* slicer 4 at trim code -2
Rck4 ck0 cka4 1k
Xck1_4 cka4 ckb4 vdd vss ckinv nn=2 np=3
Xck2_4 ckb4 ckc4 vdd vss ckinv nn=6 np=8
Xck3_4 ckc4 clk4 vdd vss ckinv nn=16 np=20
Cck4 clk4 vss {10f*cap_scale*wire_scale}
Vp4 srcp4 hp4 dc 0
Epre4p hp4 0 vol='vcm + 0.5*v(pre)'
Vn4 srcn4 hn4 dc 0
Epre4n hn4 0 vol='vcm - 0.5*v(pre)'
Rp4 srcp4 inp4 {rsrc}
Rn4 srcn4 inn4 {rsrc}
Cinp4 inp4 vss {12f*cap_scale*wire_scale}
Cinn4 inn4 vss {12f*cap_scale*wire_scale}
X4 inp4 inn4 clk4 q4 qb4 thi tlo tlo tlo thi tlo nb vss vdd vss slicer
Cq4 q4 vss {4f*cap_scale*wire_scale}
Cqb4 qb4 vss {0.15f*cap_scale*wire_scale}

* slicer 5 at trim code +4
Rck5 ck0 cka5 1k
Xck1_5 cka5 ckb5 vdd vss ckinv nn=2 np=3
Xck2_5 ckb5 ckc5 vdd vss ckinv nn=6 np=8
Xck3_5 ckc5 clk5 vdd vss ckinv nn=16 np=20
Cck5 clk5 vss {10f*cap_scale*wire_scale}
Vp5 srcp5 hp5 dc 0
Epre5p hp5 0 vol='vcm + 0.5*v(pre)'
Vn5 srcn5 hn5 dc 0
Epre5n hn5 0 vol='vcm - 0.5*v(pre)'
Rp5 srcp5 inp5 {rsrc}
Rn5 srcn5 inn5 {rsrc}
Cinp5 inp5 vss {12f*cap_scale*wire_scale}
Cinn5 inn5 vss {12f*cap_scale*wire_scale}
X5 inp5 inn5 clk5 q5 qb5 tlo tlo tlo thi tlo tlo nb vss vdd vss slicer
Cq5 q5 vss {4f*cap_scale*wire_scale}
Cqb5 qb5 vss {0.15f*cap_scale*wire_scale}

* slicer 6 at trim code -4
Rck6 ck0 cka6 1k
Xck1_6 cka6 ckb6 vdd vss ckinv nn=2 np=3
Xck2_6 ckb6 ckc6 vdd vss ckinv nn=6 np=8
Xck3_6 ckc6 clk6 vdd vss ckinv nn=16 np=20
Cck6 clk6 vss {10f*cap_scale*wire_scale}
Vp6 srcp6 hp6 dc 0
Epre6p hp6 0 vol='vcm + 0.5*v(pre)'
Vn6 srcn6 hn6 dc 0
Epre6n hn6 0 vol='vcm - 0.5*v(pre)'
Rp6 srcp6 inp6 {rsrc}
Rn6 srcn6 inn6 {rsrc}
Cinp6 inp6 vss {12f*cap_scale*wire_scale}
Cinn6 inn6 vss {12f*cap_scale*wire_scale}
X6 inp6 inn6 clk6 q6 qb6 thi tlo tlo thi tlo tlo nb vss vdd vss slicer
Cq6 q6 vss {4f*cap_scale*wire_scale}
Cqb6 qb6 vss {0.15f*cap_scale*wire_scale}

* slicer 7 at trim code +8
Rck7 ck0 cka7 1k
Xck1_7 cka7 ckb7 vdd vss ckinv nn=2 np=3
Xck2_7 ckb7 ckc7 vdd vss ckinv nn=6 np=8
Xck3_7 ckc7 clk7 vdd vss ckinv nn=16 np=20
Cck7 clk7 vss {10f*cap_scale*wire_scale}
Vp7 srcp7 hp7 dc 0
Epre7p hp7 0 vol='vcm + 0.5*v(pre)'
Vn7 srcn7 hn7 dc 0
Epre7n hn7 0 vol='vcm - 0.5*v(pre)'
Rp7 srcp7 inp7 {rsrc}
Rn7 srcn7 inn7 {rsrc}
Cinp7 inp7 vss {12f*cap_scale*wire_scale}
Cinn7 inn7 vss {12f*cap_scale*wire_scale}
X7 inp7 inn7 clk7 q7 qb7 tlo tlo thi tlo tlo tlo nb vss vdd vss slicer
Cq7 q7 vss {4f*cap_scale*wire_scale}
Cqb7 qb7 vss {0.15f*cap_scale*wire_scale}

* slicer 8 at trim code -8
Rck8 ck0 cka8 1k
Xck1_8 cka8 ckb8 vdd vss ckinv nn=2 np=3
Xck2_8 ckb8 ckc8 vdd vss ckinv nn=6 np=8
Xck3_8 ckc8 clk8 vdd vss ckinv nn=16 np=20
Cck8 clk8 vss {10f*cap_scale*wire_scale}
Vp8 srcp8 hp8 dc 0
Epre8p hp8 0 vol='vcm + 0.5*v(pre)'
Vn8 srcn8 hn8 dc 0
Epre8n hn8 0 vol='vcm - 0.5*v(pre)'
Rp8 srcp8 inp8 {rsrc}
Rn8 srcn8 inn8 {rsrc}
Cinp8 inp8 vss {12f*cap_scale*wire_scale}
Cinn8 inn8 vss {12f*cap_scale*wire_scale}
X8 inp8 inn8 clk8 q8 qb8 thi tlo thi tlo tlo tlo nb vss vdd vss slicer
Cq8 q8 vss {4f*cap_scale*wire_scale}
Cqb8 qb8 vss {0.15f*cap_scale*wire_scale}

* slicer 9 at trim code +16
Rck9 ck0 cka9 1k
Xck1_9 cka9 ckb9 vdd vss ckinv nn=2 np=3
Xck2_9 ckb9 ckc9 vdd vss ckinv nn=6 np=8
Xck3_9 ckc9 clk9 vdd vss ckinv nn=16 np=20
Cck9 clk9 vss {10f*cap_scale*wire_scale}
Vp9 srcp9 hp9 dc 0
Epre9p hp9 0 vol='vcm + 0.5*v(pre)'
Vn9 srcn9 hn9 dc 0
Epre9n hn9 0 vol='vcm - 0.5*v(pre)'
Rp9 srcp9 inp9 {rsrc}
Rn9 srcn9 inn9 {rsrc}
Cinp9 inp9 vss {12f*cap_scale*wire_scale}
Cinn9 inn9 vss {12f*cap_scale*wire_scale}
X9 inp9 inn9 clk9 q9 qb9 tlo thi tlo tlo tlo tlo nb vss vdd vss slicer
Cq9 q9 vss {4f*cap_scale*wire_scale}
Cqb9 qb9 vss {0.15f*cap_scale*wire_scale}

* slicer 10 at trim code -16
Rck10 ck0 cka10 1k
Xck1_10 cka10 ckb10 vdd vss ckinv nn=2 np=3
Xck2_10 ckb10 ckc10 vdd vss ckinv nn=6 np=8
Xck3_10 ckc10 clk10 vdd vss ckinv nn=16 np=20
Cck10 clk10 vss {10f*cap_scale*wire_scale}
Vp10 srcp10 hp10 dc 0
Epre10p hp10 0 vol='vcm + 0.5*v(pre)'
Vn10 srcn10 hn10 dc 0
Epre10n hn10 0 vol='vcm - 0.5*v(pre)'
Rp10 srcp10 inp10 {rsrc}
Rn10 srcn10 inn10 {rsrc}
Cinp10 inp10 vss {12f*cap_scale*wire_scale}
Cinn10 inn10 vss {12f*cap_scale*wire_scale}
X10 inp10 inn10 clk10 q10 qb10 thi thi tlo tlo tlo tlo nb vss vdd vss slicer
Cq10 q10 vss {4f*cap_scale*wire_scale}
Cqb10 qb10 vss {0.15f*cap_scale*wire_scale}

* slicer 11 at trim code +31
Rck11 ck0 cka11 1k
Xck1_11 cka11 ckb11 vdd vss ckinv nn=2 np=3
Xck2_11 ckb11 ckc11 vdd vss ckinv nn=6 np=8
Xck3_11 ckc11 clk11 vdd vss ckinv nn=16 np=20
Cck11 clk11 vss {10f*cap_scale*wire_scale}
Vp11 srcp11 hp11 dc 0
Epre11p hp11 0 vol='vcm + 0.5*v(pre)'
Vn11 srcn11 hn11 dc 0
Epre11n hn11 0 vol='vcm - 0.5*v(pre)'
Rp11 srcp11 inp11 {rsrc}
Rn11 srcn11 inn11 {rsrc}
Cinp11 inp11 vss {12f*cap_scale*wire_scale}
Cinn11 inn11 vss {12f*cap_scale*wire_scale}
X11 inp11 inn11 clk11 q11 qb11 tlo thi thi thi thi thi nb vss vdd vss slicer
Cq11 q11 vss {4f*cap_scale*wire_scale}
Cqb11 qb11 vss {0.15f*cap_scale*wire_scale}

* slicer 12 at trim code -31
Rck12 ck0 cka12 1k
Xck1_12 cka12 ckb12 vdd vss ckinv nn=2 np=3
Xck2_12 ckb12 ckc12 vdd vss ckinv nn=6 np=8
Xck3_12 ckc12 clk12 vdd vss ckinv nn=16 np=20
Cck12 clk12 vss {10f*cap_scale*wire_scale}
Vp12 srcp12 hp12 dc 0
Epre12p hp12 0 vol='vcm + 0.5*v(pre)'
Vn12 srcn12 hn12 dc 0
Epre12n hn12 0 vol='vcm - 0.5*v(pre)'
Rp12 srcp12 inp12 {rsrc}
Rn12 srcn12 inn12 {rsrc}
Cinp12 inp12 vss {12f*cap_scale*wire_scale}
Cinn12 inn12 vss {12f*cap_scale*wire_scale}
X12 inp12 inn12 clk12 q12 qb12 thi thi thi thi thi thi nb vss vdd vss slicer
Cq12 q12 vss {4f*cap_scale*wire_scale}
Cqb12 qb12 vss {0.15f*cap_scale*wire_scale}

* 1 GOhm on every node, as the other slicer decks need for an operating point at ff
.option rshunt=1e9

* bisect each slicer's input differential on the decision of the third clock edge
.control
let lo0 = -0.28
let hi0 = 0.28
let lo1 = -0.28
let hi1 = 0.28
let lo2 = -0.28
let hi2 = 0.28
let lo3 = -0.28
let hi3 = 0.28
let lo4 = -0.28
let hi4 = 0.28
let lo5 = -0.28
let hi5 = 0.28
let lo6 = -0.28
let hi6 = 0.28
let lo7 = -0.28
let hi7 = 0.28
let lo8 = -0.28
let hi8 = 0.28
let lo9 = -0.28
let hi9 = 0.28
let lo10 = -0.28
let hi10 = 0.28
let lo11 = -0.28
let hi11 = 0.28
let lo12 = -0.28
let hi12 = 0.28
repeat 13
  let half = (lo0 + hi0)/4
  let mhalf = -half
  alter vp0 dc = $&half
  alter vn0 dc = $&mhalf
  let half = (lo1 + hi1)/4
  let mhalf = -half
  alter vp1 dc = $&half
  alter vn1 dc = $&mhalf
  let half = (lo2 + hi2)/4
  let mhalf = -half
  alter vp2 dc = $&half
  alter vn2 dc = $&mhalf
  let half = (lo3 + hi3)/4
  let mhalf = -half
  alter vp3 dc = $&half
  alter vn3 dc = $&mhalf
  let half = (lo4 + hi4)/4
  let mhalf = -half
  alter vp4 dc = $&half
  alter vn4 dc = $&mhalf
  let half = (lo5 + hi5)/4
  let mhalf = -half
  alter vp5 dc = $&half
  alter vn5 dc = $&mhalf
  let half = (lo6 + hi6)/4
  let mhalf = -half
  alter vp6 dc = $&half
  alter vn6 dc = $&mhalf
  let half = (lo7 + hi7)/4
  let mhalf = -half
  alter vp7 dc = $&half
  alter vn7 dc = $&mhalf
  let half = (lo8 + hi8)/4
  let mhalf = -half
  alter vp8 dc = $&half
  alter vn8 dc = $&mhalf
  let half = (lo9 + hi9)/4
  let mhalf = -half
  alter vp9 dc = $&half
  alter vn9 dc = $&mhalf
  let half = (lo10 + hi10)/4
  let mhalf = -half
  alter vp10 dc = $&half
  alter vn10 dc = $&mhalf
  let half = (lo11 + hi11)/4
  let mhalf = -half
  alter vp11 dc = $&half
  alter vn11 dc = $&mhalf
  let half = (lo12 + hi12)/4
  let mhalf = -half
  alter vp12 dc = $&half
  alter vn12 dc = $&mhalf
  tran 0.5p 0.41n
  meas tran qend0 find v(q0) at=0.40n
  if qend0 > 0.35
    let hi0 = (lo0 + hi0)/2
  else
    let lo0 = (lo0 + hi0)/2
  end
  meas tran qend1 find v(q1) at=0.40n
  if qend1 > 0.35
    let hi1 = (lo1 + hi1)/2
  else
    let lo1 = (lo1 + hi1)/2
  end
  meas tran qend2 find v(q2) at=0.40n
  if qend2 > 0.35
    let hi2 = (lo2 + hi2)/2
  else
    let lo2 = (lo2 + hi2)/2
  end
  meas tran qend3 find v(q3) at=0.40n
  if qend3 > 0.35
    let hi3 = (lo3 + hi3)/2
  else
    let lo3 = (lo3 + hi3)/2
  end
  meas tran qend4 find v(q4) at=0.40n
  if qend4 > 0.35
    let hi4 = (lo4 + hi4)/2
  else
    let lo4 = (lo4 + hi4)/2
  end
  meas tran qend5 find v(q5) at=0.40n
  if qend5 > 0.35
    let hi5 = (lo5 + hi5)/2
  else
    let lo5 = (lo5 + hi5)/2
  end
  meas tran qend6 find v(q6) at=0.40n
  if qend6 > 0.35
    let hi6 = (lo6 + hi6)/2
  else
    let lo6 = (lo6 + hi6)/2
  end
  meas tran qend7 find v(q7) at=0.40n
  if qend7 > 0.35
    let hi7 = (lo7 + hi7)/2
  else
    let lo7 = (lo7 + hi7)/2
  end
  meas tran qend8 find v(q8) at=0.40n
  if qend8 > 0.35
    let hi8 = (lo8 + hi8)/2
  else
    let lo8 = (lo8 + hi8)/2
  end
  meas tran qend9 find v(q9) at=0.40n
  if qend9 > 0.35
    let hi9 = (lo9 + hi9)/2
  else
    let lo9 = (lo9 + hi9)/2
  end
  meas tran qend10 find v(q10) at=0.40n
  if qend10 > 0.35
    let hi10 = (lo10 + hi10)/2
  else
    let lo10 = (lo10 + hi10)/2
  end
  meas tran qend11 find v(q11) at=0.40n
  if qend11 > 0.35
    let hi11 = (lo11 + hi11)/2
  else
    let lo11 = (lo11 + hi11)/2
  end
  meas tran qend12 find v(q12) at=0.40n
  if qend12 > 0.35
    let hi12 = (lo12 + hi12)/2
  else
    let lo12 = (lo12 + hi12)/2
  end
  destroy all
end
let trip_p0 = 500*(lo0 + hi0)
print trip_p0
let trip_p1 = 500*(lo1 + hi1)
print trip_p1
let trip_m1 = 500*(lo2 + hi2)
print trip_m1
let trip_p2 = 500*(lo3 + hi3)
print trip_p2
let trip_m2 = 500*(lo4 + hi4)
print trip_m2
let trip_p4 = 500*(lo5 + hi5)
print trip_p4
let trip_m4 = 500*(lo6 + hi6)
print trip_m4
let trip_p8 = 500*(lo7 + hi7)
print trip_p8
let trip_m8 = 500*(lo8 + hi8)
print trip_m8
let trip_p16 = 500*(lo9 + hi9)
print trip_p16
let trip_m16 = 500*(lo10 + hi10)
print trip_m16
let trip_p31 = 500*(lo11 + hi11)
print trip_p31
let trip_m31 = 500*(lo12 + hi12)
print trip_m31
.endc

.end
