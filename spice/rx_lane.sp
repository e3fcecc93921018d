* imphase receiver lane

.subckt rx_lane padp padn ri_p ri_n rq_p rq_n ibias pd park cal div_rst
+ sgn_i_d sgn_q_d th_d15 th_d14 th_d13 th_d12 th_d11 th_d10 th_d9 th_d8 th_d7 th_d6 th_d5 th_d4 th_d3 th_d2 th_d1 th_d0 dl_d2 dl_d1 dl_d0
+ sgn_i_e sgn_q_e th_e15 th_e14 th_e13 th_e12 th_e11 th_e10 th_e9 th_e8 th_e7 th_e6 th_e5 th_e4 th_e3 th_e2 th_e1 th_e0 dl_e2 dl_e1 dl_e0
+ trim_d0_5 trim_d0_4 trim_d0_3 trim_d0_2 trim_d0_1 trim_d0_0
+ trim_d1_5 trim_d1_4 trim_d1_3 trim_d1_2 trim_d1_1 trim_d1_0
+ trim_e0_5 trim_e0_4 trim_e0_3 trim_e0_2 trim_e0_1 trim_e0_0
+ trim_e1_5 trim_e1_4 trim_e1_3 trim_e1_2 trim_e1_1 trim_e1_0
+ dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 eq7 eq6 eq5 eq4 eq3 eq2 eq1 eq0 ck2g_d ck2g_e vdd vss

* termination and equaliser
Xterm padp padn inp inn vcm_in vdd vss rx_term
Xctle inp inn dp dn vcm_in nb_ctle cal vdd vss ctle

* slicers, D0 and E0 on the true clocks, D1 and E1 on the complements
Xsd0 dp dn ck_dp qd0 qbd0 trim_d0_5 trim_d0_4 trim_d0_3 trim_d0_2 trim_d0_1 trim_d0_0 nb_trim park vdd vss slicer
Xsd1 dp dn ck_dn qd1 qbd1 trim_d1_5 trim_d1_4 trim_d1_3 trim_d1_2 trim_d1_1 trim_d1_0 nb_trim park vdd vss slicer
Xse0 dp dn ck_ep qe0 qbe0 trim_e0_5 trim_e0_4 trim_e0_3 trim_e0_2 trim_e0_1 trim_e0_0 nb_trim park vdd vss slicer
Xse1 dp dn ck_en qe1 qbe1 trim_e1_5 trim_e1_4 trim_e1_3 trim_e1_2 trim_e1_1 trim_e1_0 nb_trim park vdd vss slicer

* demuxes in the reset release chain D0, D1, E0, E1
Xmd0 qd0 ck_dp div_rst rst_d1 dq3 dq2 dq1 dq0 ck2g_d vdd vss demux
Xmd1 qd1 ck_dn rst_d1 rst_d1e dq7 dq6 dq5 dq4 ck2g_d1 vdd vss demux
* The release crosses to the edge clock half a data period after D1
* launches it, so it reaches E0 far from the edges on which E0's latch closes.
Xrl rst_d1e ck_dn rst_e0 vdd vss release_latch
Xme0 qe0 ck_ep rst_e0 rst_e1 eq3 eq2 eq1 eq0 ck2g_e vdd vss demux
Xme1 qe1 ck_en rst_e1 rst_end eq7 eq6 eq5 eq4 ck2g_e1 vdd vss demux

* shared reference buffer
Xref ri_p ri_n rq_p rq_n oi_p oi_n oq_p oq_n nb_ref vdd vss refbuf

* data phase path
Xpid oi_p oi_n oq_p oq_n sgn_i_d sgn_q_d th_d15 th_d14 th_d13 th_d12 th_d11 th_d10 th_d9 th_d8 th_d7 th_d6 th_d5 th_d4 th_d3 th_d2 th_d1 th_d0 pid_p pid_n nb_pi vdd vss pi
Xccd pid_p pid_n cmd_p cmd_n park vdd vss cml2cmos
Xdld cmd_p cmd_n dl_d2 dl_d1 dl_d0 ck_dp ck_dn park nb_dl vdd vss dcdb

* edge phase path
Xpie oi_p oi_n oq_p oq_n sgn_i_e sgn_q_e th_e15 th_e14 th_e13 th_e12 th_e11 th_e10 th_e9 th_e8 th_e7 th_e6 th_e5 th_e4 th_e3 th_e2 th_e1 th_e0 pie_p pie_n nb_pi vdd vss pi
Xcce pie_p pie_n cme_p cme_n park vdd vss cml2cmos
Xdle cme_p cme_n dl_e2 dl_e1 dl_e0 ck_ep ck_en park nb_dl vdd vss dcdb

* bias
Xbias ibias pd nb_ctle nb_ref nb_pi nb_dl nb_trim vdd vss bias

* pad to CTLE input, 8 fF
Cw_inp inp vss {8f*cap_scale*wire_scale}
Cw_inn inn vss {8f*cap_scale*wire_scale}

* CTLE output to four slicers, 12 fF
Cw_dp dp vss {12f*cap_scale*wire_scale}
Cw_dn dn vss {12f*cap_scale*wire_scale}

* reference into the lane, 15 fF
Cw_ri_p ri_p vss {15f*cap_scale*wire_scale}
Cw_ri_n ri_n vss {15f*cap_scale*wire_scale}
Cw_rq_p rq_p vss {15f*cap_scale*wire_scale}
Cw_rq_n rq_n vss {15f*cap_scale*wire_scale}

* refbuf to two interpolators, 6 fF each
Cw_oi_p oi_p vss {12f*cap_scale*wire_scale}
Cw_oi_n oi_n vss {12f*cap_scale*wire_scale}
Cw_oq_p oq_p vss {12f*cap_scale*wire_scale}
Cw_oq_n oq_n vss {12f*cap_scale*wire_scale}

* interpolator to converter, 2 fF
Cw_pid_p pid_p vss {2f*cap_scale*wire_scale}
Cw_pid_n pid_n vss {2f*cap_scale*wire_scale}
Cw_pie_p pie_p vss {2f*cap_scale*wire_scale}
Cw_pie_n pie_n vss {2f*cap_scale*wire_scale}

* delay buffer to two slicers and two demuxes, 10 fF
Cw_ck_dp ck_dp vss {10f*cap_scale*wire_scale}
Cw_ck_dn ck_dn vss {10f*cap_scale*wire_scale}
Cw_ck_ep ck_ep vss {10f*cap_scale*wire_scale}
Cw_ck_en ck_en vss {10f*cap_scale*wire_scale}

* slicer to its demux, 3 fF
Cw_qd0 qd0 vss {3f*cap_scale*wire_scale}
Cw_qd1 qd1 vss {3f*cap_scale*wire_scale}
Cw_qe0 qe0 vss {3f*cap_scale*wire_scale}
Cw_qe1 qe1 vss {3f*cap_scale*wire_scale}

* release chain, demux to demux, 3 fF
Cw_rst_d1 rst_d1 vss {3f*cap_scale*wire_scale}
Cw_rst_d1e rst_d1e vss {3f*cap_scale*wire_scale}
Cw_rst_e0 rst_e0 vss {3f*cap_scale*wire_scale}
Cw_rst_e1 rst_e1 vss {3f*cap_scale*wire_scale}

* demux outputs to the logic, 5 fF
Cw_dq0 dq0 vss {5f*cap_scale*wire_scale}
Cw_dq1 dq1 vss {5f*cap_scale*wire_scale}
Cw_dq2 dq2 vss {5f*cap_scale*wire_scale}
Cw_dq3 dq3 vss {5f*cap_scale*wire_scale}
Cw_dq4 dq4 vss {5f*cap_scale*wire_scale}
Cw_dq5 dq5 vss {5f*cap_scale*wire_scale}
Cw_dq6 dq6 vss {5f*cap_scale*wire_scale}
Cw_dq7 dq7 vss {5f*cap_scale*wire_scale}
Cw_eq0 eq0 vss {5f*cap_scale*wire_scale}
Cw_eq1 eq1 vss {5f*cap_scale*wire_scale}
Cw_eq2 eq2 vss {5f*cap_scale*wire_scale}
Cw_eq3 eq3 vss {5f*cap_scale*wire_scale}
Cw_eq4 eq4 vss {5f*cap_scale*wire_scale}
Cw_eq5 eq5 vss {5f*cap_scale*wire_scale}
Cw_eq6 eq6 vss {5f*cap_scale*wire_scale}
Cw_eq7 eq7 vss {5f*cap_scale*wire_scale}
Cw_ck2g_d ck2g_d vss {5f*cap_scale*wire_scale}
Cw_ck2g_e ck2g_e vss {5f*cap_scale*wire_scale}

* bias lines, 5 fF
Cw_nb_ctle nb_ctle vss {5f*cap_scale*wire_scale}
Cw_nb_ref nb_ref vss {5f*cap_scale*wire_scale}
Cw_nb_pi nb_pi vss {5f*cap_scale*wire_scale}
Cw_nb_dl nb_dl vss {5f*cap_scale*wire_scale}
Cw_nb_trim nb_trim vss {5f*cap_scale*wire_scale}

* local nets between neighbouring blocks, 0.15 fF
Cw_vcm_in vcm_in vss {0.15f*cap_scale*wire_scale}
Cw_cmd_p cmd_p vss {0.15f*cap_scale*wire_scale}
Cw_cmd_n cmd_n vss {0.15f*cap_scale*wire_scale}
Cw_cme_p cme_p vss {0.15f*cap_scale*wire_scale}
Cw_cme_n cme_n vss {0.15f*cap_scale*wire_scale}
Cw_qbd0 qbd0 vss {0.15f*cap_scale*wire_scale}
Cw_qbd1 qbd1 vss {0.15f*cap_scale*wire_scale}
Cw_qbe0 qbe0 vss {0.15f*cap_scale*wire_scale}
Cw_qbe1 qbe1 vss {0.15f*cap_scale*wire_scale}
Cw_rst_end rst_end vss {0.15f*cap_scale*wire_scale}
Cw_ck2g_d1 ck2g_d1 vss {0.15f*cap_scale*wire_scale}
Cw_ck2g_e1 ck2g_e1 vss {0.15f*cap_scale*wire_scale}

.ends rx_lane
