* CTLE calibration switches, gates tied to vcm_in

.include ../../spice/rx_term.sp
.include ../../spice/ctle.sp

.param calon=0

* supplies
Vsup vdd 0 {vdd}

* bias line stand-in
Ibias vdd nb_ctle {20u/res_scale}
Nbias nb_ctle nb_ctle 0 0 nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Cw_nb nb_ctle 0 {5f*cap_scale*wire_scale}

* cal through its register output impedance
Vcal cal_src 0 {vdd*calon}
Rcal cal_src cal 1k

* 40 mV differential held on the pads by a DC-coupled source at the common mode
Vinp srcp 0 {vdd*6/7 + 0.02}
Vinn srcn 0 {vdd*6/7 - 0.02}
Rsrc_p srcp padp 50
Rsrc_n srcn padn 50

* termination and CTLE with its loads
Xterm padp padn inp inn vcm_in vdd 0 rx_term
Cw_inp inp 0 {8f*cap_scale*wire_scale}
Cw_inn inn 0 {8f*cap_scale*wire_scale}
Xctle inp inn outp outn vcm_in nb_ctle cal vdd 0 ctle
Cslicer_p outp 0 {4*1.5f}
Cslicer_n outn 0 {4*1.5f}
Cw_outp outp 0 {12f*cap_scale*wire_scale}
Cw_outn outn 0 {12f*cap_scale*wire_scale}

.control
op
let run_in_mv = v(inp,inn)*1000
let run_out_mv = v(outp,outn)*1000
let run_gate_mv = v(xctle.gp,xctle.gn)*1000
print run_in_mv run_out_mv run_gate_mv
alterparam calon=1
reset
op
let cal_in_mv = v(inp,inn)*1000
let cal_out_mv = v(outp,outn)*1000
let cal_gate_p_mv = (v(xctle.gp) - v(vcm_in))*1000
let cal_gate_n_mv = (v(xctle.gn) - v(vcm_in))*1000
let cal_out_cm = (v(outp) + v(outn))/2
print cal_in_mv cal_out_mv cal_gate_p_mv cal_gate_n_mv cal_out_cm
.endc
.end
