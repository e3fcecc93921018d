* Stand-ins: reference to dcdb over the phase codes

.include ../standins/refbuf.sp
.include ../standins/pi.sp
.include ../standins/cml2cmos.sp
.include ../standins/dcdb.sp
.include ../standins/bias.sp

* supply
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.1
Vss vss 0 0
Cdd vdd vss 100p

* bias
Iref vdd ibias {20u/res_scale}
Vpd pd_src vss 0
Rpd pd_src pd 1k
Xbias ibias pd nb_ctle nb_ref nb_pi nb_dl nb_trim vdd vss bias

* reference, four phases of 8 GHz with 20 ps edges from 50 Ohm
Vri_p s_ri_p vss pulse(0.325 0.575 0p 20p 20p 42.5p 125p)
Rri_p s_ri_p ri_p 50
Vrq_p s_rq_p vss pulse(0.325 0.575 31.25p 20p 20p 42.5p 125p)
Rrq_p s_rq_p rq_p 50
Vri_n s_ri_n vss pulse(0.325 0.575 62.5p 20p 20p 42.5p 125p)
Rri_n s_ri_n ri_n 50
Vrq_n s_rq_n vss pulse(0.325 0.575 93.75p 20p 20p 42.5p 125p)
Rrq_n s_rq_n rq_n 50
Xref ri_p ri_n rq_p rq_n oi_p oi_n oq_p oq_n nb_ref vdd vss refbuf

* park from a logic register, released at the start
Vpark park_src vss pwl(0 {vdd} 10p {vdd} 30p 0)
Rpark park_src park 1k

* control levels through 1 kOhm
Vhi hi_s vss {vdd}
Rhi hi_s hi 1k
Vlo lo_s vss 0
Rlo lo_s lo 1k

* code 0: quadrant 0, level 0, step 0
Xpi0 oi_p oi_n oq_p oq_n lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo p0p p0n nb_pi vdd vss pi
Xcc0 p0p p0n c0p c0n park vdd vss cml2cmos
Xdl0 c0p c0n hi hi hi k0p k0n park nb_dl vdd vss dcdb
Ckp0 k0p vss {18f*cap_scale}
Ckn0 k0n vss {18f*cap_scale}

* code 1: quadrant 0, level 0, step 1
Xpi1 oi_p oi_n oq_p oq_n lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo p1p p1n nb_pi vdd vss pi
Xcc1 p1p p1n c1p c1n park vdd vss cml2cmos
Xdl1 c1p c1n lo hi hi k1p k1n park nb_dl vdd vss dcdb
Ckp1 k1p vss {18f*cap_scale}
Ckn1 k1n vss {18f*cap_scale}

* code 2: quadrant 0, level 0, step 2
Xpi2 oi_p oi_n oq_p oq_n lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo p2p p2n nb_pi vdd vss pi
Xcc2 p2p p2n c2p c2n park vdd vss cml2cmos
Xdl2 c2p c2n lo lo hi k2p k2n park nb_dl vdd vss dcdb
Ckp2 k2p vss {18f*cap_scale}
Ckn2 k2n vss {18f*cap_scale}

* code 3: quadrant 0, level 0, step 3
Xpi3 oi_p oi_n oq_p oq_n lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo p3p p3n nb_pi vdd vss pi
Xcc3 p3p p3n c3p c3n park vdd vss cml2cmos
Xdl3 c3p c3n lo lo lo k3p k3n park nb_dl vdd vss dcdb
Ckp3 k3p vss {18f*cap_scale}
Ckn3 k3n vss {18f*cap_scale}

* code 4: quadrant 0, level 1, step 0
Xpi4 oi_p oi_n oq_p oq_n lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi p4p p4n nb_pi vdd vss pi
Xcc4 p4p p4n c4p c4n park vdd vss cml2cmos
Xdl4 c4p c4n hi hi hi k4p k4n park nb_dl vdd vss dcdb
Ckp4 k4p vss {18f*cap_scale}
Ckn4 k4n vss {18f*cap_scale}

* code 32: quadrant 0, level 8, step 0
Xpi32 oi_p oi_n oq_p oq_n lo lo
+ lo lo lo lo lo lo lo lo hi hi hi hi hi hi hi hi p32p p32n nb_pi vdd vss pi
Xcc32 p32p p32n c32p c32n park vdd vss cml2cmos
Xdl32 c32p c32n hi hi hi k32p k32n park nb_dl vdd vss dcdb
Ckp32 k32p vss {18f*cap_scale}
Ckn32 k32n vss {18f*cap_scale}

* code 60: quadrant 0, level 15, step 0
Xpi60 oi_p oi_n oq_p oq_n lo lo
+ lo hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi p60p p60n nb_pi vdd vss pi
Xcc60 p60p p60n c60p c60n park vdd vss cml2cmos
Xdl60 c60p c60n hi hi hi k60p k60n park nb_dl vdd vss dcdb
Ckp60 k60p vss {18f*cap_scale}
Ckn60 k60n vss {18f*cap_scale}

* code 64: quadrant 1, level 0, step 0
Xpi64 oi_p oi_n oq_p oq_n hi lo
+ hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi p64p p64n nb_pi vdd vss pi
Xcc64 p64p p64n c64p c64n park vdd vss cml2cmos
Xdl64 c64p c64n hi hi hi k64p k64n park nb_dl vdd vss dcdb
Ckp64 k64p vss {18f*cap_scale}
Ckn64 k64n vss {18f*cap_scale}

* code 128: quadrant 2, level 0, step 0
Xpi128 oi_p oi_n oq_p oq_n hi hi
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo p128p p128n nb_pi vdd vss pi
Xcc128 p128p p128n c128p c128n park vdd vss cml2cmos
Xdl128 c128p c128n hi hi hi k128p k128n park nb_dl vdd vss dcdb
Ckp128 k128p vss {18f*cap_scale}
Ckn128 k128n vss {18f*cap_scale}

* code 192: quadrant 3, level 0, step 0
Xpi192 oi_p oi_n oq_p oq_n lo hi
+ hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi p192p p192n nb_pi vdd vss pi
Xcc192 p192p p192n c192p c192n park vdd vss cml2cmos
Xdl192 c192p c192n hi hi hi k192p k192n park nb_dl vdd vss dcdb
Ckp192 k192p vss {18f*cap_scale}
Ckn192 k192n vss {18f*cap_scale}

* code 252: quadrant 3, level 15, step 0
Xpi252 oi_p oi_n oq_p oq_n lo hi
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi p252p p252n nb_pi vdd vss pi
Xcc252 p252p p252n c252p c252n park vdd vss cml2cmos
Xdl252 c252p c252n hi hi hi k252p k252n park nb_dl vdd vss dcdb
Ckp252 k252p vss {18f*cap_scale}
Ckn252 k252n vss {18f*cap_scale}

* code 255: quadrant 3, level 15, step 3
Xpi255 oi_p oi_n oq_p oq_n lo hi
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi p255p p255n nb_pi vdd vss pi
Xcc255 p255p p255n c255p c255n park vdd vss cml2cmos
Xdl255 c255p c255n lo lo lo k255p k255n park nb_dl vdd vss dcdb
Ckp255 k255p vss {18f*cap_scale}
Ckn255 k255n vss {18f*cap_scale}

* differential probes
Bri dri vss v = v(ri_p,ri_n)
Bp0 dp0 vss v = v(p0p,p0n)
Bp1 dp1 vss v = v(p1p,p1n)
Bp2 dp2 vss v = v(p2p,p2n)
Bp3 dp3 vss v = v(p3p,p3n)
Bp4 dp4 vss v = v(p4p,p4n)
Bp32 dp32 vss v = v(p32p,p32n)
Bp60 dp60 vss v = v(p60p,p60n)
Bp64 dp64 vss v = v(p64p,p64n)
Bp128 dp128 vss v = v(p128p,p128n)
Bp192 dp192 vss v = v(p192p,p192n)
Bp252 dp252 vss v = v(p252p,p252n)
Bp255 dp255 vss v = v(p255p,p255n)

.tran 0.5p 2n 0 0.5p

.control
run
let half = mean(v(vdd))/2
let lo10 = mean(v(vdd))*0.1
let hi90 = mean(v(vdd))*0.9
meas tran t_ref when v(dri)=0 rise=1 td=1.5n
meas tran ib_vdd avg i(vdd) from=1.5n to=1.625n
meas tran t_pi0 when v(dp0)=0 rise=1 td=1.5n
meas tran t_cc0 when v(c0p)=$&half rise=1 td=1.5n
meas tran t_dl0 when v(k0p)=$&half rise=1 td=1.5n
meas tran t_dn0 when v(k0n)=$&half fall=1 td=1.5n
meas tran tr_dl0 trig v(k0p) val=$&lo10 rise=1 td=1.5n targ v(k0p) val=$&hi90 rise=1 td=1.5n
meas tran hi_dl0 avg v(k0p) from=1.5n to=1.625n
meas tran t_pi1 when v(dp1)=0 rise=1 td=1.5n
meas tran t_cc1 when v(c1p)=$&half rise=1 td=1.5n
meas tran t_dl1 when v(k1p)=$&half rise=1 td=1.5n
meas tran t_dn1 when v(k1n)=$&half fall=1 td=1.5n
meas tran tr_dl1 trig v(k1p) val=$&lo10 rise=1 td=1.5n targ v(k1p) val=$&hi90 rise=1 td=1.5n
meas tran hi_dl1 avg v(k1p) from=1.5n to=1.625n
meas tran t_pi2 when v(dp2)=0 rise=1 td=1.5n
meas tran t_cc2 when v(c2p)=$&half rise=1 td=1.5n
meas tran t_dl2 when v(k2p)=$&half rise=1 td=1.5n
meas tran t_dn2 when v(k2n)=$&half fall=1 td=1.5n
meas tran tr_dl2 trig v(k2p) val=$&lo10 rise=1 td=1.5n targ v(k2p) val=$&hi90 rise=1 td=1.5n
meas tran hi_dl2 avg v(k2p) from=1.5n to=1.625n
meas tran t_pi3 when v(dp3)=0 rise=1 td=1.5n
meas tran t_cc3 when v(c3p)=$&half rise=1 td=1.5n
meas tran t_dl3 when v(k3p)=$&half rise=1 td=1.5n
meas tran t_dn3 when v(k3n)=$&half fall=1 td=1.5n
meas tran tr_dl3 trig v(k3p) val=$&lo10 rise=1 td=1.5n targ v(k3p) val=$&hi90 rise=1 td=1.5n
meas tran hi_dl3 avg v(k3p) from=1.5n to=1.625n
meas tran t_pi4 when v(dp4)=0 rise=1 td=1.5n
meas tran t_cc4 when v(c4p)=$&half rise=1 td=1.5n
meas tran t_dl4 when v(k4p)=$&half rise=1 td=1.5n
meas tran t_dn4 when v(k4n)=$&half fall=1 td=1.5n
meas tran tr_dl4 trig v(k4p) val=$&lo10 rise=1 td=1.5n targ v(k4p) val=$&hi90 rise=1 td=1.5n
meas tran hi_dl4 avg v(k4p) from=1.5n to=1.625n
meas tran t_pi32 when v(dp32)=0 rise=1 td=1.5n
meas tran t_cc32 when v(c32p)=$&half rise=1 td=1.5n
meas tran t_dl32 when v(k32p)=$&half rise=1 td=1.5n
meas tran t_dn32 when v(k32n)=$&half fall=1 td=1.5n
meas tran tr_dl32 trig v(k32p) val=$&lo10 rise=1 td=1.5n targ v(k32p) val=$&hi90 rise=1 td=1.5n
meas tran hi_dl32 avg v(k32p) from=1.5n to=1.625n
meas tran t_pi60 when v(dp60)=0 rise=1 td=1.5n
meas tran t_cc60 when v(c60p)=$&half rise=1 td=1.5n
meas tran t_dl60 when v(k60p)=$&half rise=1 td=1.5n
meas tran t_dn60 when v(k60n)=$&half fall=1 td=1.5n
meas tran tr_dl60 trig v(k60p) val=$&lo10 rise=1 td=1.5n targ v(k60p) val=$&hi90 rise=1 td=1.5n
meas tran hi_dl60 avg v(k60p) from=1.5n to=1.625n
meas tran t_pi64 when v(dp64)=0 rise=1 td=1.5n
meas tran t_cc64 when v(c64p)=$&half rise=1 td=1.5n
meas tran t_dl64 when v(k64p)=$&half rise=1 td=1.5n
meas tran t_dn64 when v(k64n)=$&half fall=1 td=1.5n
meas tran tr_dl64 trig v(k64p) val=$&lo10 rise=1 td=1.5n targ v(k64p) val=$&hi90 rise=1 td=1.5n
meas tran hi_dl64 avg v(k64p) from=1.5n to=1.625n
meas tran t_pi128 when v(dp128)=0 rise=1 td=1.5n
meas tran t_cc128 when v(c128p)=$&half rise=1 td=1.5n
meas tran t_dl128 when v(k128p)=$&half rise=1 td=1.5n
meas tran t_dn128 when v(k128n)=$&half fall=1 td=1.5n
meas tran tr_dl128 trig v(k128p) val=$&lo10 rise=1 td=1.5n targ v(k128p) val=$&hi90 rise=1 td=1.5n
meas tran hi_dl128 avg v(k128p) from=1.5n to=1.625n
meas tran t_pi192 when v(dp192)=0 rise=1 td=1.5n
meas tran t_cc192 when v(c192p)=$&half rise=1 td=1.5n
meas tran t_dl192 when v(k192p)=$&half rise=1 td=1.5n
meas tran t_dn192 when v(k192n)=$&half fall=1 td=1.5n
meas tran tr_dl192 trig v(k192p) val=$&lo10 rise=1 td=1.5n targ v(k192p) val=$&hi90 rise=1 td=1.5n
meas tran hi_dl192 avg v(k192p) from=1.5n to=1.625n
meas tran t_pi252 when v(dp252)=0 rise=1 td=1.5n
meas tran t_cc252 when v(c252p)=$&half rise=1 td=1.5n
meas tran t_dl252 when v(k252p)=$&half rise=1 td=1.5n
meas tran t_dn252 when v(k252n)=$&half fall=1 td=1.5n
meas tran tr_dl252 trig v(k252p) val=$&lo10 rise=1 td=1.5n targ v(k252p) val=$&hi90 rise=1 td=1.5n
meas tran hi_dl252 avg v(k252p) from=1.5n to=1.625n
meas tran t_pi255 when v(dp255)=0 rise=1 td=1.5n
meas tran t_cc255 when v(c255p)=$&half rise=1 td=1.5n
meas tran t_dl255 when v(k255p)=$&half rise=1 td=1.5n
meas tran t_dn255 when v(k255n)=$&half fall=1 td=1.5n
meas tran tr_dl255 trig v(k255p) val=$&lo10 rise=1 td=1.5n targ v(k255p) val=$&hi90 rise=1 td=1.5n
meas tran hi_dl255 avg v(k255p) from=1.5n to=1.625n
meas tran v_nbpi find v(nb_pi) at=1.9n
wrdata clock.txt v(dri) v(dp0) v(k0p) v(dp32) v(k32p) v(dp64) v(k64p)
.endc

.end
