* Phase sweep, refbuf with both interpolator paths and converters
* Written by python3 -m imphase.phase --deck; regenerate it there rather than editing.

.include ../../spice/refbuf.sp
.include ../../spice/pi.sp
.include ../../spice/cml2cmos.sp
.include ../../spice/dcdb.sp
.include ../parts/refclk.sp

* supplies, one a block for its current
Vref vdd_ref 0 {vdd}
Vpid vdd_pid 0 {vdd}
Vpie vdd_pie 0 {vdd}
Vccd vdd_ccd 0 {vdd}
Vcce vdd_cce 0 {vdd}
Vdl vdd_dl 0 {vdd}
Vbias vdd_bias 0 {vdd}

* reference, four phases of 8 GHz, Q lagging I
Xclk ri_p ri_n rq_p rq_n refclk
Cw_ri_p ri_p 0 {15f*cap_scale*wire_scale}
Cw_ri_n ri_n 0 {15f*cap_scale*wire_scale}
Cw_rq_p rq_p 0 {15f*cap_scale*wire_scale}
Cw_rq_n rq_n 0 {15f*cap_scale*wire_scale}

* bias lines, a diode each as the bias block has
Iref vdd_bias nb_ref {20u/res_scale}
Nbref nb_ref nb_ref 0 0 nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Cw_nb_ref nb_ref 0 {5f*cap_scale*wire_scale}
Ipi vdd_bias nb_pi {20u/res_scale}
Nbpi nb_pi nb_pi 0 0 nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Cw_nb_pi nb_pi 0 {5f*cap_scale*wire_scale}
Idl vdd_bias nb_dl {20u/res_scale}
Ndl nb_dl nb_dl 0 0 nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Cw_nb_dl nb_dl 0 {5f*cap_scale*wire_scale}

* park released at the start, after an operating point with the paths parked
Vpark spark 0 pulse({vdd} 0 0 20p 20p 1 2)
Rpark spark park 1k

* reference buffer
Xref ri_p ri_n rq_p rq_n oi_p oi_n oq_p oq_n nb_ref vdd_ref 0 refbuf
Cw_oi_p oi_p 0 {12f*cap_scale*wire_scale}
Cw_oi_n oi_n 0 {12f*cap_scale*wire_scale}
Cw_oq_p oq_p 0 {12f*cap_scale*wire_scale}
Cw_oq_n oq_n 0 {12f*cap_scale*wire_scale}

* data path, level + 0
Vsgn_i_d ssgn_i_d 0 pwl(0p {0*vdd} 9000p {0*vdd} 9010p {1*vdd} 25000p {1*vdd} 25010p {0*vdd})
Rsgn_i_d ssgn_i_d sgn_i_d 1k
Vsgn_q_d ssgn_q_d 0 pwl(0p {0*vdd} 17000p {0*vdd} 17010p {1*vdd})
Rsgn_q_d ssgn_q_d sgn_q_d 1k
Vth0_d sth0_d 0 pwl(0p {0*vdd} 1500p {0*vdd} 1510p {1*vdd} 17000p {1*vdd} 17010p {0*vdd} 17500p {0*vdd} 17510p {1*vdd})
Rth0_d sth0_d th0_d 1k
Vth1_d sth1_d 0 pwl(0p {0*vdd} 2000p {0*vdd} 2010p {1*vdd} 16500p {1*vdd} 16510p {0*vdd} 18000p {0*vdd} 18010p {1*vdd} 32500p {1*vdd} 32510p {0*vdd})
Rth1_d sth1_d th1_d 1k
Vth2_d sth2_d 0 pwl(0p {0*vdd} 2500p {0*vdd} 2510p {1*vdd} 16000p {1*vdd} 16010p {0*vdd} 18500p {0*vdd} 18510p {1*vdd} 32000p {1*vdd} 32010p {0*vdd})
Rth2_d sth2_d th2_d 1k
Vth3_d sth3_d 0 pwl(0p {0*vdd} 3000p {0*vdd} 3010p {1*vdd} 15500p {1*vdd} 15510p {0*vdd} 19000p {0*vdd} 19010p {1*vdd} 31500p {1*vdd} 31510p {0*vdd})
Rth3_d sth3_d th3_d 1k
Vth4_d sth4_d 0 pwl(0p {0*vdd} 3500p {0*vdd} 3510p {1*vdd} 15000p {1*vdd} 15010p {0*vdd} 19500p {0*vdd} 19510p {1*vdd} 31000p {1*vdd} 31010p {0*vdd})
Rth4_d sth4_d th4_d 1k
Vth5_d sth5_d 0 pwl(0p {0*vdd} 4000p {0*vdd} 4010p {1*vdd} 14500p {1*vdd} 14510p {0*vdd} 20000p {0*vdd} 20010p {1*vdd} 30500p {1*vdd} 30510p {0*vdd})
Rth5_d sth5_d th5_d 1k
Vth6_d sth6_d 0 pwl(0p {0*vdd} 4500p {0*vdd} 4510p {1*vdd} 14000p {1*vdd} 14010p {0*vdd} 20500p {0*vdd} 20510p {1*vdd} 30000p {1*vdd} 30010p {0*vdd})
Rth6_d sth6_d th6_d 1k
Vth7_d sth7_d 0 pwl(0p {0*vdd} 5000p {0*vdd} 5010p {1*vdd} 13500p {1*vdd} 13510p {0*vdd} 21000p {0*vdd} 21010p {1*vdd} 29500p {1*vdd} 29510p {0*vdd})
Rth7_d sth7_d th7_d 1k
Vth8_d sth8_d 0 pwl(0p {0*vdd} 5500p {0*vdd} 5510p {1*vdd} 13000p {1*vdd} 13010p {0*vdd} 21500p {0*vdd} 21510p {1*vdd} 29000p {1*vdd} 29010p {0*vdd})
Rth8_d sth8_d th8_d 1k
Vth9_d sth9_d 0 pwl(0p {0*vdd} 6000p {0*vdd} 6010p {1*vdd} 12500p {1*vdd} 12510p {0*vdd} 22000p {0*vdd} 22010p {1*vdd} 28500p {1*vdd} 28510p {0*vdd})
Rth9_d sth9_d th9_d 1k
Vth10_d sth10_d 0 pwl(0p {0*vdd} 6500p {0*vdd} 6510p {1*vdd} 12000p {1*vdd} 12010p {0*vdd} 22500p {0*vdd} 22510p {1*vdd} 28000p {1*vdd} 28010p {0*vdd})
Rth10_d sth10_d th10_d 1k
Vth11_d sth11_d 0 pwl(0p {0*vdd} 7000p {0*vdd} 7010p {1*vdd} 11500p {1*vdd} 11510p {0*vdd} 23000p {0*vdd} 23010p {1*vdd} 27500p {1*vdd} 27510p {0*vdd})
Rth11_d sth11_d th11_d 1k
Vth12_d sth12_d 0 pwl(0p {0*vdd} 7500p {0*vdd} 7510p {1*vdd} 11000p {1*vdd} 11010p {0*vdd} 23500p {0*vdd} 23510p {1*vdd} 27000p {1*vdd} 27010p {0*vdd})
Rth12_d sth12_d th12_d 1k
Vth13_d sth13_d 0 pwl(0p {0*vdd} 8000p {0*vdd} 8010p {1*vdd} 10500p {1*vdd} 10510p {0*vdd} 24000p {0*vdd} 24010p {1*vdd} 26500p {1*vdd} 26510p {0*vdd})
Rth13_d sth13_d th13_d 1k
Vth14_d sth14_d 0 pwl(0p {0*vdd} 8500p {0*vdd} 8510p {1*vdd} 10000p {1*vdd} 10010p {0*vdd} 24500p {0*vdd} 24510p {1*vdd} 26000p {1*vdd} 26010p {0*vdd})
Rth14_d sth14_d th14_d 1k
Vth15_d sth15_d 0 pwl(0p {0*vdd} 9000p {0*vdd} 9010p {1*vdd} 9500p {1*vdd} 9510p {0*vdd} 25000p {0*vdd} 25010p {1*vdd} 25500p {1*vdd} 25510p {0*vdd})
Rth15_d sth15_d th15_d 1k
Xpid oi_p oi_n oq_p oq_n sgn_i_d sgn_q_d th15_d th14_d th13_d th12_d th11_d th10_d th9_d th8_d th7_d th6_d th5_d th4_d th3_d th2_d th1_d th0_d pid_p pid_n nb_pi vdd_pid 0 pi
Cw_pid_p pid_p 0 {2f*cap_scale*wire_scale}
Cw_pid_n pid_n 0 {2f*cap_scale*wire_scale}
Xccd pid_p pid_n cmd_p cmd_n park vdd_ccd 0 cml2cmos
Cw_cmd_p cmd_p 0 {0.15f*cap_scale*wire_scale}
Cw_cmd_n cmd_n 0 {0.15f*cap_scale*wire_scale}
Vdld sdld 0 {vdd}
Rdld sdld dld 1k
Xdld cmd_p cmd_n dld dld dld ckd_p ckd_n park nb_dl vdd_dl 0 dcdb
Cw_ckd_p ckd_p 0 {10f*cap_scale*wire_scale}
Cw_ckd_n ckd_n 0 {10f*cap_scale*wire_scale}

* edge path, level + 16
Vsgn_i_e ssgn_i_e 0 pwl(0p {1*vdd} 17000p {1*vdd} 17010p {0*vdd})
Rsgn_i_e ssgn_i_e sgn_i_e 1k
Vsgn_q_e ssgn_q_e 0 pwl(0p {0*vdd} 9000p {0*vdd} 9010p {1*vdd} 25000p {1*vdd} 25010p {0*vdd})
Rsgn_q_e ssgn_q_e sgn_q_e 1k
Vth0_e sth0_e 0 pwl(0p {1*vdd} 9000p {1*vdd} 9010p {0*vdd} 9500p {0*vdd} 9510p {1*vdd} 25000p {1*vdd} 25010p {0*vdd} 25500p {0*vdd} 25510p {1*vdd})
Rth0_e sth0_e th0_e 1k
Vth1_e sth1_e 0 pwl(0p {1*vdd} 8500p {1*vdd} 8510p {0*vdd} 10000p {0*vdd} 10010p {1*vdd} 24500p {1*vdd} 24510p {0*vdd} 26000p {0*vdd} 26010p {1*vdd})
Rth1_e sth1_e th1_e 1k
Vth2_e sth2_e 0 pwl(0p {1*vdd} 8000p {1*vdd} 8010p {0*vdd} 10500p {0*vdd} 10510p {1*vdd} 24000p {1*vdd} 24010p {0*vdd} 26500p {0*vdd} 26510p {1*vdd})
Rth2_e sth2_e th2_e 1k
Vth3_e sth3_e 0 pwl(0p {1*vdd} 7500p {1*vdd} 7510p {0*vdd} 11000p {0*vdd} 11010p {1*vdd} 23500p {1*vdd} 23510p {0*vdd} 27000p {0*vdd} 27010p {1*vdd})
Rth3_e sth3_e th3_e 1k
Vth4_e sth4_e 0 pwl(0p {1*vdd} 7000p {1*vdd} 7010p {0*vdd} 11500p {0*vdd} 11510p {1*vdd} 23000p {1*vdd} 23010p {0*vdd} 27500p {0*vdd} 27510p {1*vdd})
Rth4_e sth4_e th4_e 1k
Vth5_e sth5_e 0 pwl(0p {1*vdd} 6500p {1*vdd} 6510p {0*vdd} 12000p {0*vdd} 12010p {1*vdd} 22500p {1*vdd} 22510p {0*vdd} 28000p {0*vdd} 28010p {1*vdd})
Rth5_e sth5_e th5_e 1k
Vth6_e sth6_e 0 pwl(0p {1*vdd} 6000p {1*vdd} 6010p {0*vdd} 12500p {0*vdd} 12510p {1*vdd} 22000p {1*vdd} 22010p {0*vdd} 28500p {0*vdd} 28510p {1*vdd})
Rth6_e sth6_e th6_e 1k
Vth7_e sth7_e 0 pwl(0p {1*vdd} 5500p {1*vdd} 5510p {0*vdd} 13000p {0*vdd} 13010p {1*vdd} 21500p {1*vdd} 21510p {0*vdd} 29000p {0*vdd} 29010p {1*vdd})
Rth7_e sth7_e th7_e 1k
Vth8_e sth8_e 0 pwl(0p {1*vdd} 5000p {1*vdd} 5010p {0*vdd} 13500p {0*vdd} 13510p {1*vdd} 21000p {1*vdd} 21010p {0*vdd} 29500p {0*vdd} 29510p {1*vdd})
Rth8_e sth8_e th8_e 1k
Vth9_e sth9_e 0 pwl(0p {1*vdd} 4500p {1*vdd} 4510p {0*vdd} 14000p {0*vdd} 14010p {1*vdd} 20500p {1*vdd} 20510p {0*vdd} 30000p {0*vdd} 30010p {1*vdd})
Rth9_e sth9_e th9_e 1k
Vth10_e sth10_e 0 pwl(0p {1*vdd} 4000p {1*vdd} 4010p {0*vdd} 14500p {0*vdd} 14510p {1*vdd} 20000p {1*vdd} 20010p {0*vdd} 30500p {0*vdd} 30510p {1*vdd})
Rth10_e sth10_e th10_e 1k
Vth11_e sth11_e 0 pwl(0p {1*vdd} 3500p {1*vdd} 3510p {0*vdd} 15000p {0*vdd} 15010p {1*vdd} 19500p {1*vdd} 19510p {0*vdd} 31000p {0*vdd} 31010p {1*vdd})
Rth11_e sth11_e th11_e 1k
Vth12_e sth12_e 0 pwl(0p {1*vdd} 3000p {1*vdd} 3010p {0*vdd} 15500p {0*vdd} 15510p {1*vdd} 19000p {1*vdd} 19010p {0*vdd} 31500p {0*vdd} 31510p {1*vdd})
Rth12_e sth12_e th12_e 1k
Vth13_e sth13_e 0 pwl(0p {1*vdd} 2500p {1*vdd} 2510p {0*vdd} 16000p {0*vdd} 16010p {1*vdd} 18500p {1*vdd} 18510p {0*vdd} 32000p {0*vdd} 32010p {1*vdd})
Rth13_e sth13_e th13_e 1k
Vth14_e sth14_e 0 pwl(0p {1*vdd} 2000p {1*vdd} 2010p {0*vdd} 16500p {0*vdd} 16510p {1*vdd} 18000p {1*vdd} 18010p {0*vdd} 32500p {0*vdd} 32510p {1*vdd})
Rth14_e sth14_e th14_e 1k
Vth15_e sth15_e 0 pwl(0p {1*vdd} 1500p {1*vdd} 1510p {0*vdd} 17000p {0*vdd} 17010p {1*vdd} 17500p {1*vdd} 17510p {0*vdd})
Rth15_e sth15_e th15_e 1k
Xpie oi_p oi_n oq_p oq_n sgn_i_e sgn_q_e th15_e th14_e th13_e th12_e th11_e th10_e th9_e th8_e th7_e th6_e th5_e th4_e th3_e th2_e th1_e th0_e pie_p pie_n nb_pi vdd_pie 0 pi
Cw_pie_p pie_p 0 {2f*cap_scale*wire_scale}
Cw_pie_n pie_n 0 {2f*cap_scale*wire_scale}
Xcce pie_p pie_n cme_p cme_n park vdd_cce 0 cml2cmos
Cw_cme_p cme_p 0 {0.15f*cap_scale*wire_scale}
Cw_cme_n cme_n 0 {0.15f*cap_scale*wire_scale}
Vdle sdle 0 {vdd}
Rdle sdle dle 1k
Xdle cme_p cme_n dle dle dle cke_p cke_n park nb_dl vdd_dl 0 dcdb
Cw_cke_p cke_p 0 {10f*cap_scale*wire_scale}
Cw_cke_n cke_n 0 {10f*cap_scale*wire_scale}

.options method=gear
.control
save v(ri_p) v(ri_n) v(oi_p) v(oi_n) v(oq_p) v(oq_n) v(pid_p) v(pid_n) v(cmd_p) v(cmd_n) v(cme_p) v(cme_n) i(vref) i(vpid) i(vpie) i(vccd) i(vcce)
tran 0.5p 33000p 0 1p
wrdata phase_sweep.txt v(ri_p) v(ri_n) v(cmd_p) v(cmd_n) v(cme_p) v(cme_n) i(vref) i(vpid) i(vpie) i(vccd) i(vcce) v(oi_p) v(oi_n) v(oq_p) v(oq_n) v(pid_p) v(pid_n)
print vdd
.endc
.end
