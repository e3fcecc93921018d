* cml2cmos from an interpolator-like source into a dcdb

.include ../../spice/cml2cmos.sp
.include ../../spice/dcdb.sp

.param half={vdd/2} per=125p
.param w0=1500p wf={w0+per/2}

* supplies, the converter and the delay buffer on their own sources
Vcc vcc 0 {vdd}
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* park high through the operating point, released at the start
Vpark spark 0 pwl(0 {vdd} 20p 0)
Rpark spark park 1k

* interpolator-like output: 300 Ohm loads, 40 fF of shaping and 20 fF of pair drains,
* common mode 0.15 V below vdd, 8.3 mV/ps differential at the crossing at tt as at codes 96 and 224
Vsp sp 0 sin({vdd-0.15} 0.125 8g 40p 0 0)
Vsn sn 0 sin({vdd-0.15} -0.125 8g 40p 0 0)
Rsp sp ip {300*res_scale}
Rsn sn in {300*res_scale}
Csp ip 0 {60f*cap_scale}
Csn in 0 {60f*cap_scale}
Cwip ip 0 {2f*cap_scale*wire_scale}
Cwin in 0 {2f*cap_scale*wire_scale}

* converter under test
X1 ip in cp cn park vcc 0 cml2cmos
Cwcp cp 0 {0.15f*cap_scale*wire_scale}
Cwcn cn 0 {0.15f*cap_scale*wire_scale}

* delay buffer with every leg on, its bias line and its clock pins
Ib vbench nb_dl {20u/res_scale}
Nbd nb_dl nb_dl 0 0 nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Cwnb nb_dl 0 {5f*cap_scale*wire_scale}
Vdl sdl 0 {vdd}
Rdl sdl dl 1k
X2 cp cn dl dl dl kp kn park nb_dl vdd 0 dcdb
.subckt ckload ck
Cslicer ck 0 {1.5f*cap_scale}
Cdemux ck 0 {2f*cap_scale}
Cwire ck 0 {10f*cap_scale*wire_scale}
.ends ckload
Xlp kp ckload
Xln kn ckload

.tran 0.5p 2000p 0 0.5p
.options method=gear

* parked state at the operating point
.meas tran park_outp find v(cp) at=0
.meas tran park_outn find v(cn) at=0
.meas tran park_ckp find v(kp) at=0
.meas tran park_ckn find v(kn) at=0
.meas tran park_i find i(Vcc) at=0
.meas tran park_ua param='-park_i*1e6'

* differential probe, measurement only
Eprobe dif 0 ip in 1

* input at the crossing
.meas tran in_t100 trig v(dif) val=-0.05 rise=2 td=w0 targ v(dif) val=0.05 rise=2 td=w0
.meas tran in_slope_mv_ps param='0.1/in_t100*1e-9'
.meas tran in_cm avg par('(v(ip)+v(in))/2') from=w0 to={w0+4*per}
.meas tran in_rise when v(dif)=0 rise=2 td=w0
.meas tran in_fall when v(dif)=0 fall=2 td=w0

* crossings of each output after w0, two of each kind
.meas tran cp_r2 when v(cp)=half rise=2 td=w0
.meas tran cp_r3 when v(cp)=half rise=3 td=w0
.meas tran cp_f2 when v(cp)=half fall=2 td=w0
.meas tran cp_f3 when v(cp)=half fall=3 td=w0
.meas tran cn_r2 when v(cn)=half rise=2 td=w0
.meas tran cn_r3 when v(cn)=half rise=3 td=w0
.meas tran cn_f2 when v(cn)=half fall=2 td=w0
.meas tran cn_f3 when v(cn)=half fall=3 td=w0
.meas tran kp_r2 when v(kp)=half rise=2 td=w0
.meas tran kp_r3 when v(kp)=half rise=3 td=w0
.meas tran kp_f2 when v(kp)=half fall=2 td=w0
.meas tran kp_f3 when v(kp)=half fall=3 td=w0
.meas tran kn_r2 when v(kn)=half rise=2 td=w0
.meas tran kn_f2 when v(kn)=half fall=2 td=w0
.meas tran kn_f3 when v(kn)=half fall=3 td=w0

* delays from the input crossing, in the period that follows it
.meas tran delay_outp param='cp_r2 > in_rise ? cp_r2-in_rise : cp_r3-in_rise'
.meas tran delay_outn param='cn_r2 > in_fall ? cn_r2-in_fall : cn_r3-in_fall'
.meas tran delay_ckp param='kp_r2 > in_rise ? kp_r2-in_rise : kp_r3-in_rise'

* high time less half a period
.meas tran duty_outp param='(cp_f2 > cp_r2 ? cp_f2-cp_r2 : cp_f3-cp_r2)-per/2'
.meas tran duty_outn param='(cn_f2 > cn_r2 ? cn_f2-cn_r2 : cn_f3-cn_r2)-per/2'
.meas tran duty_ckp param='(kp_f2 > kp_r2 ? kp_f2-kp_r2 : kp_f3-kp_r2)-per/2'
.meas tran duty_ckn param='(kn_f2 > kn_r2 ? kn_f2-kn_r2 : kn_f3-kn_r2)-per/2'

* converter edges, 20 to 80 percent
.meas tran outp_rise trig v(cp) val={0.2*vdd} rise=2 td=w0 targ v(cp) val={0.8*vdd} rise=2 td=w0
.meas tran outp_fall trig v(cp) val={0.8*vdd} fall=2 td=w0 targ v(cp) val={0.2*vdd} fall=2 td=w0

* rails reached
.meas tran outp_min min v(cp) from=w0 to={w0+2*per}
.meas tran outp_max max v(cp) from=w0 to={w0+2*per}

* supply currents over four periods, and both paths' converters and delay buffers
.meas tran idd avg i(Vcc) from=w0 to={w0+4*per}
.meas tran idd_ua param='-idd*1e6'
.meas tran idd_dcdb avg i(Vdd) from=w0 to={w0+4*per}
.meas tran idd_dcdb_ua param='-idd_dcdb*1e6'
.meas tran power_two_paths_mw param='2*vdd*(idd_ua+idd_dcdb_ua)*1e-3'

.end
