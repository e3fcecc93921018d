* slicer trim settling after pd falls, on the bias block's nb_trim

.include ../../spice/slicer.sp
.include ../../spice/bias.sp

* CTLE common mode, 0.47 V at ss to 0.53 V at ff
.param vcm={0.5 + (vdd - 0.7)*0.857}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vlo lo 0 0
Vhi hi 0 {vdd}
Vin in 0 {vcm}

* pd falls at 1 ns through a register output; clocks low and park high throughout
Vpd pds 0 pwl(0 {vdd} 1n {vdd} 1.02n 0)
Rpd pds pd 1k
Iref vdd ibias {20u/res_scale}
Xbias ibias pd nb_ctle nb_ref nb_pi nb_dl nb_trim vdd vss bias
Cw_nb_trim nb_trim vss {5f*cap_scale*wire_scale}

* the four slicers of a lane at codes +31, -31, +16 and +1
X0 in in lo q0 qb0 lo hi hi hi hi hi nb_trim hi vdd vss slicer
X1 in in lo q1 qb1 hi hi hi hi hi hi nb_trim hi vdd vss slicer
X2 in in lo q2 qb2 lo hi lo lo lo lo nb_trim hi vdd vss slicer
X3 in in lo q3 qb3 lo lo lo lo lo hi nb_trim hi vdd vss slicer

* a shunt on every node lets the operating point start with the bias off
.option rshunt=1e9

.control
tran 10p 25n 0 20p
let d0 = v(x0.vtb) - v(x0.vta)
let d1 = v(x1.vtb) - v(x1.vta)
let d2 = v(x2.vtb) - v(x2.vta)
let d3 = v(x3.vtb) - v(x3.vta)

* step at the trim gates from code +31 at the end of the run
meas tran full find d0 at=25n
let step_mv = 1e3*full/31
print step_mv

* settling to a quarter step of the final value, scanned in 20 ps steps
foreach k 0 1 2 3
  meas tran final find d$k at=25n
  let tol = 0.25*abs(full)/31
  let last = 1n
  let t0 = 1n
  while t0 < 25n
    meas tran here find d$k at=$&t0
    if abs(here - final) > tol
      let last = t0
    end
    let t0 = t0 + 20p
  end
  let settle_ns_$k = 1e9*(last - 1n)
  let final_mv_$k = 1e3*final
  print final_mv_$k settle_ns_$k
end
.endc

.end
