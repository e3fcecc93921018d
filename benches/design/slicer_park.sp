* slicer park reset, parked supply current and hold while running

.include ../../spice/slicer.sp

* CTLE common mode, 0.47 V at ss to 0.53 V at ff
.param vcm={0.5 + (vdd - 0.7)*0.857}

* supplies, each slicer metered on its own
Vdd vddck 0 {vdd}
Vss vss 0 0
Vsup0 vdd0 vddck 0
Vsup1 vdd1 vddck 0
Vsup2 vdd2 vddck 0
Vlo lo 0 0
Rlo lo tlo 1k

* three clock pulses, then the clock rests low from 400 ps
Vclk ck 0 pulse(0 {vdd} 50p 10p 10p 52.5p 125p 3)
Rck ck clk 1k
Cck clk vss {10f*cap_scale*wire_scale}

* inp 10 mV above inn, so every decision sets the latch
Vinp inp 0 {vcm + 5m}
Vinn inn 0 {vcm - 5m}

* bias line on, as when the logic parks the lane with pd low
Ibias vddck nb {20u/res_scale}
Nbias nb nb vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Cnb nb vss {5f*cap_scale*wire_scale}

* park rises at 600 ps from a register output
Vpark spark 0 pwl(0 0 600p 0 620p {vdd})
Rpark spark park 1k

* slicer 0 runs, then parks
X0 inp inn clk q0 qb0 tlo tlo tlo tlo tlo tlo nb park vdd0 vss slicer
Cq0 q0 vss {4f*cap_scale*wire_scale}
Cqb0 qb0 vss {0.15f*cap_scale*wire_scale}

* slicer 1 runs and never parks, so it must hold its decision
X1 inp inn clk q1 qb1 tlo tlo tlo tlo tlo tlo nb lo vdd1 vss slicer
Cq1 q1 vss {4f*cap_scale*wire_scale}
Cqb1 qb1 vss {0.15f*cap_scale*wire_scale}

* slicer 2 idle: parked, clock and bias line at vss, as with pd high
Vhold hold 0 {vdd}
X2 inp inn lo q2 qb2 tlo tlo tlo tlo tlo tlo lo hold vdd2 vss slicer
Cq2 q2 vss {4f*cap_scale*wire_scale}
Cqb2 qb2 vss {0.15f*cap_scale*wire_scale}

.control
tran 1p 2n
let half = 0.5*v(vddck)[0]
meas tran q_set find v(q0) at=550p
meas tran q_parked find v(q0) at=1900p
meas tran qb_parked find v(qb0) at=1900p
meas tran t_reset when v(q0)=$&half fall=last
meas tran q_held find v(q1) at=1900p
meas tran idd_parked avg i(vsup0) from=1.5n to=2n
meas tran idd_running avg i(vsup1) from=1.5n to=2n
meas tran q_idle find v(q2) at=1900p
meas tran qb_idle find v(qb2) at=1900p
meas tran idd_idle avg i(vsup2) from=1.5n to=2n
let reset_ps = 1e12*(t_reset - 610p)
let parked_ua = -1e6*idd_parked
let running_ua = -1e6*idd_running
let idle_ua = -1e6*idd_idle
print reset_ps parked_ua running_ua idle_ua
.endc

.end
