* four slicers on one CTLE-like source and one clock

.include ../../spice/slicer.sp

.param vcm=0.5 rsrc=150

* bench clock driver stage
.subckt ckinv a y vdd vss nn=2 np=3
Nn y a vss vss nmos_lvt l=20n nfin={nn} asej={nn*27n*34n} adej={nn*27n*34n} psej={2*(nn*27n+34n)} pdej={2*(nn*27n+34n)}
Np y a vdd vdd pmos_lvt l=20n nfin={np} asej={np*27n*34n} adej={np*27n*34n} psej={2*(np*27n+34n)} pdej={2*(np*27n+34n)}
.ends ckinv

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vlo lo 0 0
Vhi hi 0 {vdd}

* shared clock through three stages, 8 GHz
Vclk ck0 0 pulse({vdd} 0 20p 10p 10p 52.5p 125p)
Rck ck0 cka 1k
Xck1 cka ckb vdd vss ckinv nn=2 np=3
Xck2 ckb ckc vdd vss ckinv nn=8 np=10
Xck3 ckc clk vdd vss ckinv nn=24 np=30
Cck clk vss {10f*cap_scale*wire_scale}

* CTLE-like source with a slow differential ramp
Vdiff diff 0 pwl(0 -20m 1n 20m)
Ep srcp 0 vol='vcm + 0.5*v(diff)'
En srcn 0 vol='vcm - 0.5*v(diff)'
Rp srcp inp {rsrc}
Rn srcn inn {rsrc}
Cinp inp vss {12f*cap_scale*wire_scale}
Cinn inn vss {12f*cap_scale*wire_scale}

* bias line
Ibias vdd nb {20u/res_scale}
Nbias nb nb vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Cnb nb vss {5f*cap_scale*wire_scale}

* trim pins at codes 0, +31, -31 and +5
Rlo lo tlo 1k
Rhi hi thi 1k
X0 inp inn clk q0 qb0 tlo tlo tlo tlo tlo tlo nb vss vdd vss slicer
X1 inp inn clk q1 qb1 tlo thi thi thi thi thi nb vss vdd vss slicer
X2 inp inn clk q2 qb2 thi thi thi thi thi thi nb vss vdd vss slicer
X3 inp inn clk q3 qb3 tlo tlo tlo thi tlo thi nb vss vdd vss slicer
Cq0 q0 vss {4f*cap_scale*wire_scale}
Cq1 q1 vss {4f*cap_scale*wire_scale}
Cq2 q2 vss {4f*cap_scale*wire_scale}
Cq3 q3 vss {4f*cap_scale*wire_scale}
Cqb0 qb0 vss {0.15f*cap_scale*wire_scale}
Cqb1 qb1 vss {0.15f*cap_scale*wire_scale}
Cqb2 qb2 vss {0.15f*cap_scale*wire_scale}
Cqb3 qb3 vss {0.15f*cap_scale*wire_scale}

.control
tran 0.5p 1n
meas tran q0_end find v(q0) at=0.99n
meas tran q1_end find v(q1) at=0.99n
meas tran q2_end find v(q2) at=0.99n
meas tran q3_end find v(q3) at=0.99n
meas tran idd avg i(vdd) from=0.5n to=1n
.endc

.end
