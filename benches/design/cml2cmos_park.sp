* cml2cmos parked, with the interpolator's DC output at zero, with its tails off and apart

.include ../../spice/cml2cmos.sp
.include ../../spice/dcdb.sp

* supplies, one for each converter
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vza vza 0 {vdd}
Vzb vzb 0 {vdd}
Vzc vzc 0 {vdd}
Vzd vzd 0 {vdd}

* park high from a register output
Vpark spark 0 {vdd}
Rpark spark park 1k

* bias line of the delay buffers, on and pulled low
Ib vbench nb_on {20u/res_scale}
Nbd nb_on nb_on 0 0 nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Rnboff nb_off 0 1k
Vdl sdl 0 {vdd}
Rdl sdl dl 1k

* interpolator outputs behind its 300 Ohm loads
* a: DC output exactly zero at the common mode, as at codes 96 to 99 and 224 to 227
Vai sai 0 {vdd-0.15}
Rap sai ap {300*res_scale}
Ran sai an {300*res_scale}
* b: tails off with pd high, both outputs at vdd
Rbp vdd bp {300*res_scale}
Rbn vdd bn {300*res_scale}
* c and d: 0.3 V apart, either way
Vcp scp 0 {vdd}
Vcn scn 0 {vdd-0.3}
Rcp scp cpi {300*res_scale}
Rcn scn cni {300*res_scale}
Rdp scn dpi {300*res_scale}
Rdn scp dni {300*res_scale}

* converters and their delay buffers
Xa ap an oap oan park vza 0 cml2cmos
Xb bp bn obp obn park vzb 0 cml2cmos
Xc cpi cni ocp ocn park vzc 0 cml2cmos
Xd dpi dni odp odn park vzd 0 cml2cmos
Xla oap oan dl dl dl kap kan park nb_on vdd 0 dcdb
Xlb obp obn dl dl dl kbp kbn park nb_off vdd 0 dcdb
Xlc ocp ocn dl dl dl kcp kcn park nb_on vdd 0 dcdb
Xld odp odn dl dl dl kdp kdn park nb_on vdd 0 dcdb

.control
op
let outp_a = v(oap)
let outn_a = v(oan)
let ckp_a = v(kap)
let ckn_a = v(kan)
let idd_a_ua = -i(vza)*1e6
let outp_b = v(obp)
let outn_b = v(obn)
let ckp_b = v(kbp)
let ckn_b = v(kbn)
let idd_b_ua = -i(vzb)*1e6
let outp_c = v(ocp)
let outn_c = v(ocn)
let idd_c_ua = -i(vzc)*1e6
let outp_d = v(odp)
let outn_d = v(odn)
let idd_d_ua = -i(vzd)*1e6
print outp_a outn_a ckp_a ckn_a idd_a_ua
print outp_b outn_b ckp_b ckn_b idd_b_ua
print outp_c outn_c idd_c_ua outp_d outn_d idd_d_ua
.endc

.end
