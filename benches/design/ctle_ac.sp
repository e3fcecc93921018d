* CTLE ac response and operating point

.include ../../spice/rx_term.sp
.include ../../spice/ctle.sp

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

* differential source behind the channel impedance and AC caps
Vinp srcp 0 dc 0 ac 0.5
Vinn srcn 0 dc 0 ac -0.5
Rsrc_p srcp acp 50
Rsrc_n srcn acn 50
Cac_p acp padp 10n
Cac_n acn padn 10n

* termination and CTLE
Xterm padp padn inp inn vcm_in vdd_term 0 rx_term
Cw_inp inp 0 {8f*cap_scale*wire_scale}
Cw_inn inn 0 {8f*cap_scale*wire_scale}
Xctle inp inn outp outn vcm_in nb_ctle cal vdd_c 0 ctle

* four slicer inputs and the wire on each line
Cslicer_p outp 0 {4*1.5f}
Cslicer_n outn 0 {4*1.5f}
Cw_outp outp 0 {12f*cap_scale*wire_scale}
Cw_outn outn 0 {12f*cap_scale*wire_scale}

.control
op
let out_cm = (v(outp) + v(outn))/2
let vcm_in = v(vcm_in)
let tail_vds = v(xctle.sp)
let gate_vgs = v(xctle.gp) - v(xctle.sp)
let ctle_ma = -i(vmeas_ctle)*1000
let term_ma = (v(sup) - v(vdd_term))/0.1*1000
print out_cm vcm_in tail_vds gate_vgs ctle_ma term_ma

* series switch pole from its on-resistance and the gate plus pad-to-CTLE wire
let switch_ohm = 1/(@n.xctle.nser_pp[gds] + @n.xctle.nser_pn[gds])
let gate_ff = @n.xctle.npair_p[cggi]*1e15
let wire_ff = @cw_inp[capacitance]*1e15
let switch_rc_ghz = 1e-9/(2*pi*switch_ohm*(gate_ff + wire_ff)*1e-15)
let pair_gm_ms = @n.xctle.npair_p[gm]*1000
let pair_gm_id = @n.xctle.npair_p[gm]/@n.xctle.npair_p[ids]
print switch_ohm gate_ff switch_rc_ghz pair_gm_ms pair_gm_id

ac dec 50 1meg 200g
let h = db(v(outp,outn)/v(inp,inn))
let g = db(v(xctle.gp)/v(inp))
meas ac gain_dc_db find h at=1e6
meas ac gain_8g_db find h at=8e9
meas ac gain_peak_db max h
meas ac f_peak_hz max_at h
let peaking_db = gain_peak_db - gain_dc_db
let boost_8g_db = gain_8g_db - gain_dc_db
print peaking_db boost_8g_db
meas ac gate_dc find g at=1e6
let g3 = gate_dc - 3
meas ac switch_pole_hz when g=g3
wrdata ctle_ac.txt h
.endc
.end
