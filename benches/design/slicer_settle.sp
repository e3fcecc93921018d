* slicer trim settling after a code change and after pd falls

.include ../../spice/slicer.sp
.include ../../spice/bias.sp

* CTLE common mode, 0.47 V at ss to 0.53 V at ff
.param vcm={0.5 + (vdd - 0.7)*0.857}

* code change at tcode, pd falls at tpd, divider release 13 ns later
.param tcode=4n tpd=4n trelease=17n

Vdd vdd 0 {vdd}
Vss vss 0 0
Vlo lo 0 0
Vhi hi 0 {vdd}
Vinp inp 0 {vcm}
Vinn inn 0 {vcm}

* clock inverter, as in the delay buffer's output stage
.subckt ckinv a y vdd vss nn=2 np=3
Nn y a vss vss nmos_lvt l=20n nfin={nn} asej={nn*27n*34n} adej={nn*27n*34n} psej={2*(nn*27n+34n)} pdej={2*(nn*27n+34n)}
Np y a vdd vdd pmos_lvt l=20n nfin={np} asej={np*27n*34n} adej={np*27n*34n} psej={2*(np*27n+34n)} pdej={2*(np*27n+34n)}
.ends ckinv

* 8 GHz clock of the calibrating slicers, running from the start
Vclk ck 0 pulse({vdd} 0 20p 10p 10p 52.5p 125p)
Rck ck cka 1k
Xck1 cka ckb vdd vss ckinv nn=2 np=3
Xck2 ckb ckc vdd vss ckinv nn=5 np=6
Xck3 ckc clk vdd vss ckinv nn=20 np=25
Cck clk vss {10f*cap_scale*wire_scale}

* clock of the resumed slicers, low until the dividers are released
Vclkr ckr 0 pulse({vdd} 0 {trelease} 10p 10p 52.5p 125p)
Rckr ckr ckra 1k
Xckr1 ckra ckrb vdd vss ckinv nn=2 np=3
Xckr2 ckrb ckrc vdd vss ckinv nn=5 np=6
Xckr3 ckrc clkr vdd vss ckinv nn=20 np=25
Cckr clkr vss {10f*cap_scale*wire_scale}

* bias line of the calibrating slicers, on from the start as in the slicer bench
Ibias vdd nb {20u/res_scale}
Nbias nb nb vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Cnb nb vss {5f*cap_scale*wire_scale}

* trim pins from register outputs, stepping at tcode
.subckt trim_bit pin params: before=0 after=0
Vbit src 0 pwl(0 {before*vdd} {tcode} {before*vdd} {tcode+20p} {after*vdd})
Rbit src pin 1k
.ends trim_bit

* code 0 to +16, the first magnitude step of calibration
Xa5 a5 trim_bit before=0 after=0
Xa4 a4 trim_bit before=0 after=1
X0 inp inn clk q0 qb0 a5 a4 lo lo lo lo nb lo vdd vss slicer

* code 0 to -16
Xb5 b5 trim_bit before=0 after=1
Xb4 b4 trim_bit before=0 after=1
X1 inp inn clk q1 qb1 b5 b4 lo lo lo lo nb lo vdd vss slicer

* code +16 to +8, the largest bank off and the next on
Xc4 c4 trim_bit before=1 after=0
Xc3 c3 trim_bit before=0 after=1
X2 inp inn clk q2 qb2 lo c4 c3 lo lo lo nb lo vdd vss slicer

* code -16 to -24
Xd3 d3 trim_bit before=0 after=1
X3 inp inn clk q3 qb3 hi hi d3 lo lo lo nb lo vdd vss slicer

* code +30 to +31, the last step of a search that ends at full scale
Xe0 e0 trim_bit before=0 after=1
X4 inp inn clk q4 qb4 lo hi hi hi hi e0 nb lo vdd vss slicer

* bias block and the four slicers of a lane, resumed at stored codes +31, -31, +16 and +1
Vpd pds 0 pwl(0 {vdd} {tpd} {vdd} {tpd+20p} 0)
Rpd pds pd 1k
Vpark parks 0 pwl(0 {vdd} {tpd+10n} {vdd} {tpd+10n+20p} 0)
Rpark parks park 1k
Iref vdd ibias {20u/res_scale}
Xbias ibias pd nb_ctle nb_ref nb_pi nb_dl nb_trim vdd vss bias
Cw_nb_trim nb_trim vss {5f*cap_scale*wire_scale}
X5 inp inn clkr q5 qb5 lo hi hi hi hi hi nb_trim park vdd vss slicer
X6 inp inn clkr q6 qb6 hi hi hi hi hi hi nb_trim park vdd vss slicer
X7 inp inn clkr q7 qb7 lo hi lo lo lo lo nb_trim park vdd vss slicer
X8 inp inn clkr q8 qb8 lo lo lo lo lo hi nb_trim park vdd vss slicer

* a shunt on every node lets the operating point start with the bias off
.option rshunt=1e9

.control
tran 1p 44n 0 2p
let d0 = v(x0.vtb) - v(x0.vta)
let d1 = v(x1.vtb) - v(x1.vta)
let d2 = v(x2.vtb) - v(x2.vta)
let d3 = v(x3.vtb) - v(x3.vta)
let d4 = v(x4.vtb) - v(x4.vta)
let d5 = v(x5.vtb) - v(x5.vta)
let d6 = v(x6.vtb) - v(x6.vta)
let d7 = v(x7.vtb) - v(x7.vta)
let d8 = v(x8.vtb) - v(x8.vta)

* step at the trim gates from code +31
meas tran full avg d5 from=34n to=44n
let step_mv = 1e3*full/31
print step_mv

* settling to a quarter step, each clock period averaged against the last 10 ns
* Slicers 0 to 4 change code at 4 ns, slicers 5 to 8 see pd fall at 4 ns.
foreach k 0 1 2 3 4 5 6 7 8
  meas tran final avg d$k from=34n to=44n
  let tol = 0.25*full/31
  let last = 4n
  let t0 = 4n
  while t0 < 34n
    let t1 = t0 + 125p
    meas tran period avg d$k from=$&t0 to=$&t1
    if abs(period - final) > tol
      let last = t1
    end
    let t0 = t1
  end
  let settle_ns_$k = 1e9*(last - 4n)
  let final_mv_$k = 1e3*final
  print final_mv_$k settle_ns_$k
end
.endc

.end
