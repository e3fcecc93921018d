* dcdb delay per code, edges, duty cycle and supply current at 8 GHz

.include ../../spice/dcdb.sp
.include ../../spice/slicer.sp
.include ../../spice/demux.sp

.param half={vdd/2} per=125p
.param w0=625p wf={w0+per/2}

* supplies
Vbench vbench 0 {vdd}
Vsup0 vs0 0 {vdd}
Vsup1 vs1 0 {vdd}
Vsup2 vs2 0 {vdd}
Vsup3 vs3 0 {vdd}
Rsup0 vs0 vdd0 0.5
Rsup1 vs1 vdd1 0.5
Rsup2 vs2 vdd2 0.5
Rsup3 vs3 vdd3 0.5
Cdec0 vdd0 0 2p
Cdec1 vdd1 0 2p
Cdec2 vdd2 0 2p
Cdec3 vdd3 0 2p
Rbench vbench vdda 0.5
Cbench vdda 0 2p

* complementary clocks through inverter chains
Vckp srcp 0 pulse(0 {vdd} 0 20p 20p 42.5p 125p)
Vckn srcn 0 pulse({vdd} 0 0 20p 20p 42.5p 125p)
Rckp srcp gp0 1k
Rckn srcn gn0 1k
.subckt bench_inv a y vdd vss nf=1
Nn y a vss vss nmos_lvt l=20n nfin={nf} asej={nf*27n*34n} adej={nf*27n*34n} psej={2*(nf*27n+34n)} pdej={2*(nf*27n+34n)}
Np y a vdd vdd pmos_lvt l=20n nfin={nf} asej={nf*27n*34n} adej={nf*27n*34n} psej={2*(nf*27n+34n)} pdej={2*(nf*27n+34n)}
.ends bench_inv
Xip1 gp0 gp1 vdda 0 bench_inv nf=1
Xip2 gp1 gp2 vdda 0 bench_inv nf=3
Xip3 gp2 gp3 vdda 0 bench_inv nf=8
Xip4 gp3 inp vdda 0 bench_inv nf=20
Xin1 gn0 gn1 vdda 0 bench_inv nf=1
Xin2 gn1 gn2 vdda 0 bench_inv nf=3
Xin3 gn2 gn3 vdda 0 bench_inv nf=8
Xin4 gn3 inn vdda 0 bench_inv nf=20
Cwip inp 0 {10f*cap_scale*wire_scale}
Cwin inn 0 {10f*cap_scale*wire_scale}

* park from a logic register, released at the start
Vpark park_src 0 pwl(0 {vdd} 10p {vdd} 30p 0)
Rpark park_src park 1k

* legs on 3, 2, 1, 0 for codes 0 to 3
Vhi hi 0 {vdd}
Vlo lo 0 0
Rc0a hi c0a 1k
Rc0b hi c0b 1k
Rc0c hi c0c 1k
Rc1a lo c1a 1k
Rc1b hi c1b 1k
Rc1c hi c1c 1k
Rc2a lo c2a 1k
Rc2b lo c2b 1k
Rc2c hi c2c 1k
Rc3a lo c3a 1k
Rc3b lo c3b 1k
Rc3c lo c3c 1k

* bias stand-ins
.subckt nbias nb vdd
Ib vdd nb {20u/res_scale}
Nd nb nb 0 0 nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Cw nb 0 {5f*cap_scale*wire_scale}
.ends nbias
Xb0 nb0 vdda nbias
Xb1 nb1 vdda nbias
Xb2 nb2 vdda nbias
Xb3 nb3 vdda nbias

* buffers under test
X0 inp inn c0a c0b c0c op0 on0 park nb0 vdd0 0 dcdb
X1 inp inn c1a c1b c1c op1 on1 park nb1 vdd1 0 dcdb
X2 inp inn c2a c2b c2c op2 on2 park nb2 vdd2 0 dcdb
X3 inp inn c3a c3b c3c op3 on3 park nb3 vdd3 0 dcdb

* slicer and demux on every clock, with the wire
.subckt ckload ck vdd rst_src
Cwire ck 0 {10f*cap_scale*wire_scale}
Rsp datp sp 150
Rsn datn sn 150
Csp sp 0 {12f*cap_scale*wire_scale}
Csn sn 0 {12f*cap_scale*wire_scale}
Rt5 0 t5 1k
Rt4 0 t4 1k
Rt3 0 t3 1k
Rt2 0 t2 1k
Rt1 0 t1 1k
Rt0 0 t0 1k
Ibt vdd nbt {20u/res_scale}
Nbt nbt nbt 0 0 nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Cnbt nbt 0 {5f*cap_scale*wire_scale}
Xslicer sp sn ck q qb t5 t4 t3 t2 t1 t0 nbt 0 vdd 0 slicer
Cq q 0 {3f*cap_scale*wire_scale}
Cqb qb 0 {0.5f*cap_scale*wire_scale}
Rrst rst_src rst 1k
Xdemux q ck rst rstn q3 q2 q1 q0 ck2g vdd 0 demux
Cq3 q3 0 {5f*cap_scale*wire_scale}
Cq2 q2 0 {5f*cap_scale*wire_scale}
Cq1 q1 0 {5f*cap_scale*wire_scale}
Cq0 q0 0 {5f*cap_scale*wire_scale}
Cck2g ck2g 0 {5f*cap_scale*wire_scale}
.ends ckload
* demux dividers held at the operating point and released once the clocks run
Vrst rst_src 0 pwl(0 {vdd} 200p {vdd} 220p 0)
Vdatp datp 0 0.51
Vdatn datn 0 0.49
Xlp0 op0 vdda rst_src ckload
Xln0 on0 vdda rst_src ckload
Xlp1 op1 vdda rst_src ckload
Xln1 on1 vdda rst_src ckload
Xlp2 op2 vdda rst_src ckload
Xln2 on2 vdda rst_src ckload
Xlp3 op3 vdda rst_src ckload
Xln3 on3 vdda rst_src ckload

.option rshunt=1e12
.tran 0.2p 0.9n

* parked outputs at the operating point
.meas tran park_p0 find v(op0) at=0
.meas tran park_n0 find v(on0) at=0
.meas tran park_p3 find v(op3) at=0
.meas tran park_n3 find v(on3) at=0

* delays, input crossing to output crossing
.meas tran dpr0 trig v(inp) val=half rise=1 td=w0 targ v(op0) val=half rise=1 td=w0
.meas tran dpr1 trig v(inp) val=half rise=1 td=w0 targ v(op1) val=half rise=1 td=w0
.meas tran dpr2 trig v(inp) val=half rise=1 td=w0 targ v(op2) val=half rise=1 td=w0
.meas tran dpr3 trig v(inp) val=half rise=1 td=w0 targ v(op3) val=half rise=1 td=w0
.meas tran dpf0 trig v(inp) val=half fall=1 td=wf targ v(op0) val=half fall=1 td=wf
.meas tran dpf1 trig v(inp) val=half fall=1 td=wf targ v(op1) val=half fall=1 td=wf
.meas tran dpf2 trig v(inp) val=half fall=1 td=wf targ v(op2) val=half fall=1 td=wf
.meas tran dpf3 trig v(inp) val=half fall=1 td=wf targ v(op3) val=half fall=1 td=wf
.meas tran dnr0 trig v(inn) val=half rise=1 td=wf targ v(on0) val=half rise=1 td=wf
.meas tran dnr1 trig v(inn) val=half rise=1 td=wf targ v(on1) val=half rise=1 td=wf
.meas tran dnr2 trig v(inn) val=half rise=1 td=wf targ v(on2) val=half rise=1 td=wf
.meas tran dnr3 trig v(inn) val=half rise=1 td=wf targ v(on3) val=half rise=1 td=wf
.meas tran dnf0 trig v(inn) val=half fall=1 td=w0 targ v(on0) val=half fall=1 td=w0
.meas tran dnf1 trig v(inn) val=half fall=1 td=w0 targ v(on1) val=half fall=1 td=w0
.meas tran dnf2 trig v(inn) val=half fall=1 td=w0 targ v(on2) val=half fall=1 td=w0
.meas tran dnf3 trig v(inn) val=half fall=1 td=w0 targ v(on3) val=half fall=1 td=w0

* steps and their mean
.meas tran spr1 param='dpr1-dpr0'
.meas tran spr2 param='dpr2-dpr1'
.meas tran spr3 param='dpr3-dpr2'
.meas tran spf1 param='dpf1-dpf0'
.meas tran spf2 param='dpf2-dpf1'
.meas tran spf3 param='dpf3-dpf2'
.meas tran snr1 param='dnr1-dnr0'
.meas tran snr2 param='dnr2-dnr1'
.meas tran snr3 param='dnr3-dnr2'
.meas tran snf1 param='dnf1-dnf0'
.meas tran snf2 param='dnf2-dnf1'
.meas tran snf3 param='dnf3-dnf2'
.meas tran step_mean param='(dpr3-dpr0+dpf3-dpf0+dnr3-dnr0+dnf3-dnf0)/12'

* input and output edges, 20 to 80 percent
.meas tran in_rise trig v(inp) val={0.2*vdd} rise=1 td=w0 targ v(inp) val={0.8*vdd} rise=1 td=w0
.meas tran in_fall trig v(inp) val={0.8*vdd} fall=1 td=wf targ v(inp) val={0.2*vdd} fall=1 td=wf
.meas tran out_rise0 trig v(op0) val={0.2*vdd} rise=1 td=w0 targ v(op0) val={0.8*vdd} rise=1 td=w0
.meas tran out_fall0 trig v(op0) val={0.8*vdd} fall=1 td=wf targ v(op0) val={0.2*vdd} fall=1 td=wf
.meas tran out_rise3 trig v(op3) val={0.2*vdd} rise=1 td=w0 targ v(op3) val={0.8*vdd} rise=1 td=w0
.meas tran out_fall3 trig v(op3) val={0.8*vdd} fall=1 td=wf targ v(op3) val={0.2*vdd} fall=1 td=wf

* duty cycle, high time less half a period, and skew of the pair
.meas tran in_duty trig v(inp) val=half rise=1 td=w0 targ v(inp) val=half fall=1 td=w0
.meas tran high0 trig v(op0) val=half rise=1 td=w0 targ v(op0) val=half fall=1 td={w0+per/2}
.meas tran high3 trig v(op3) val=half rise=1 td=w0 targ v(op3) val=half fall=1 td={w0+per/2}
.meas tran highn0 trig v(on0) val=half rise=1 td=wf targ v(on0) val=half fall=1 td={wf+per/2}
.meas tran highn3 trig v(on3) val=half rise=1 td=wf targ v(on3) val=half fall=1 td={wf+per/2}
.meas tran duty_in param='in_duty-per/2'
.meas tran duty_p0 param='high0-per/2'
.meas tran duty_p3 param='high3-per/2'
.meas tran duty_n0 param='highn0-per/2'
.meas tran duty_n3 param='highn3-per/2'
.meas tran skew0 trig v(op0) val=half rise=1 td=w0 targ v(on0) val=half fall=1 td=w0
.meas tran skew3 trig v(op3) val=half rise=1 td=w0 targ v(on3) val=half fall=1 td=w0

* spacing of the two rising edges, less half a period
.meas tran in_space trig v(inp) val=half rise=1 td=w0 targ v(inn) val=half rise=1 td=w0
.meas tran out_space0 trig v(op0) val=half rise=1 td=w0 targ v(on0) val=half rise=1 td={w0+per/2}
.meas tran out_space3 trig v(op3) val=half rise=1 td=w0 targ v(on3) val=half rise=1 td={w0+per/2}
.meas tran space_in param='in_space-per/2'
.meas tran space0 param='out_space0-per/2'
.meas tran space3 param='out_space3-per/2'

* supply current over two periods
.meas tran idd0 avg i(Vsup0) from=625p to=875p
.meas tran idd3 avg i(Vsup3) from=625p to=875p

.end
