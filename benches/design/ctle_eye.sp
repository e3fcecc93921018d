* CTLE eye, PRBS7 through the channel

.include ../../spice/rx_term.sp
.include ../../spice/ctle.sp
.include ../../spice/slicer.sp
.include ../parts/channel.sp

* transmitter, 50 ohm a side, pad and AC caps
.include ctle_prbs7.inc

* supplies, one rail each so the CTLE current reads alone
Vsup sup 0 {vdd}
Rsup_term sup vdd_term 0.1
Rsup_ctle sup vdd_ctle 0.1
Vmeas_ctle vdd_ctle vdd_c 0

* bias line stand-in
Ibias sup nb_ctle {20u/res_scale}
Nbias nb_ctle nb_ctle 0 0 nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Cw_nb nb_ctle 0 {5f*cap_scale*wire_scale}

* cal held low through its register output impedance
Vcal cal_src 0 0
Rcal cal_src cal 1k

* channel
Xchan chp chn padp padn channel

* termination and CTLE
Xterm padp padn inp inn vcm_in vdd_term 0 rx_term
Cw_inp inp 0 {8f*cap_scale*wire_scale}
Cw_inn inn 0 {8f*cap_scale*wire_scale}
Xctle inp inn outp outn vcm_in nb_ctle cal vdd_c 0 ctle

* CTLE output wire to the four slicers
Cw_outp outp 0 {12f*cap_scale*wire_scale}
Cw_outn outn 0 {12f*cap_scale*wire_scale}

* slicer clocks at 8 GHz, data rising near the tt lock point, edge half a UI later
Vck_dp ckd_src_p 0 pulse(0 {vdd} 0.3p 10p 10p 52.5p 125p)
Vck_dn ckd_src_n 0 pulse(0 {vdd} 62.8p 10p 10p 52.5p 125p)
Vck_ep cke_src_p 0 pulse(0 {vdd} 31.55p 10p 10p 52.5p 125p)
Vck_en cke_src_n 0 pulse(0 {vdd} 94.05p 10p 10p 52.5p 125p)
Rck_dp ckd_src_p ck_dp 100
Rck_dn ckd_src_n ck_dn 100
Rck_ep cke_src_p ck_ep 100
Rck_en cke_src_n ck_en 100
Cw_ck_dp ck_dp 0 {10f*cap_scale*wire_scale}
Cw_ck_dn ck_dn 0 {10f*cap_scale*wire_scale}
Cw_ck_ep ck_ep 0 {10f*cap_scale*wire_scale}
Cw_ck_en ck_en 0 {10f*cap_scale*wire_scale}

* trim bias and codes held at zero
Itrim sup nb_trim {20u/res_scale}
Ntrim_bias nb_trim nb_trim 0 0 nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Cw_nb_trim nb_trim 0 {5f*cap_scale*wire_scale}
Vtrim trim_src 0 0
Rtrim trim_src trim 1k

* four slicers with their demux wire
Xsd0 outp outn ck_dp qd0 qbd0 trim trim trim trim trim trim nb_trim 0 sup 0 slicer
Xsd1 outp outn ck_dn qd1 qbd1 trim trim trim trim trim trim nb_trim 0 sup 0 slicer
Xse0 outp outn ck_ep qe0 qbe0 trim trim trim trim trim trim nb_trim 0 sup 0 slicer
Xse1 outp outn ck_en qe1 qbe1 trim trim trim trim trim trim nb_trim 0 sup 0 slicer
Cq_d0 qd0 0 {4f*cap_scale*wire_scale}
Cqb_d0 qbd0 0 {4f*cap_scale*wire_scale}
Cq_d1 qd1 0 {4f*cap_scale*wire_scale}
Cqb_d1 qbd1 0 {4f*cap_scale*wire_scale}
Cq_e0 qe0 0 {4f*cap_scale*wire_scale}
Cqb_e0 qbe0 0 {4f*cap_scale*wire_scale}
Cq_e1 qe1 0 {4f*cap_scale*wire_scale}
Cqb_e1 qbe1 0 {4f*cap_scale*wire_scale}

.control
tran 0.5p 16.2n
let vout = v(outp,outn)
let vpad = v(padp,padn)
let out_cm = (v(outp) + v(outn))/2
meas tran out_cm_avg avg out_cm from=1n to=16n
meas tran ctle_ma_avg avg i(vmeas_ctle) from=1n to=16n
wrdata ctle_eye.txt vout vpad
.endc
.end
