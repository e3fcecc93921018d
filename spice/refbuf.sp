* Reference buffer, CML for I and Q

.subckt refbuf ri_p ri_n rq_p rq_n oi_p oi_n oq_p oq_n nb_ref vdd vss

* I buffer
Ninip di_n ri_p ti vss nmos_slvt l=20n nfin=40 asej={40*27n*34n} adej={40*27n*34n} psej={2*(40*27n+34n)} pdej={2*(40*27n+34n)} $ slvt keeps the tail near 0.15 V at the 0.45 V input common mode
Ninin di_p ri_n ti vss nmos_slvt l=20n nfin=40 asej={40*27n*34n} adej={40*27n*34n} psej={2*(40*27n+34n)} pdej={2*(40*27n+34n)} $ slvt keeps the tail near 0.15 V at the 0.45 V input common mode
Ntaili ti nb_ref vss vss nmos_lvt l=20n nfin=55 asej={55*27n*34n} adej={55*27n*34n} psej={2*(55*27n+34n)} pdej={2*(55*27n+34n)} $ 0.5 mA at the tail's low vds against 10 uA a fin at the diode
Rlip vdd di_p {750*res_scale} $ 0.37 V switched swing fully switches the interpolator pairs
Rlin vdd di_n {750*res_scale}
Cdip di_p vss {10f*cap_scale} $ first pole near 18 GHz
Cdin di_n vss {10f*cap_scale}
Rfip di_p oi_p {300*res_scale} $ second pole near 9 GHz with the gates and wire of two interpolators
Rfin di_n oi_n {300*res_scale}
Csip oi_p vss {1f*cap_scale} $ small, the interpolator load sets the second pole
Csin oi_n vss {1f*cap_scale}
Cw_ti ti vss {0.15f*cap_scale*wire_scale}
Cw_di_p di_p vss {0.15f*cap_scale*wire_scale}
Cw_di_n di_n vss {0.15f*cap_scale*wire_scale}

* Q buffer
Ninqp dq_n rq_p tq vss nmos_slvt l=20n nfin=40 asej={40*27n*34n} adej={40*27n*34n} psej={2*(40*27n+34n)} pdej={2*(40*27n+34n)} $ slvt keeps the tail near 0.15 V at the 0.45 V input common mode
Ninqn dq_p rq_n tq vss nmos_slvt l=20n nfin=40 asej={40*27n*34n} adej={40*27n*34n} psej={2*(40*27n+34n)} pdej={2*(40*27n+34n)} $ slvt keeps the tail near 0.15 V at the 0.45 V input common mode
Ntailq tq nb_ref vss vss nmos_lvt l=20n nfin=55 asej={55*27n*34n} adej={55*27n*34n} psej={2*(55*27n+34n)} pdej={2*(55*27n+34n)} $ 0.5 mA at the tail's low vds against 10 uA a fin at the diode
Rlqp vdd dq_p {750*res_scale} $ 0.37 V switched swing fully switches the interpolator pairs
Rlqn vdd dq_n {750*res_scale}
Cdqp dq_p vss {10f*cap_scale} $ first pole near 18 GHz
Cdqn dq_n vss {10f*cap_scale}
Rfqp dq_p oq_p {300*res_scale} $ second pole near 9 GHz with the gates and wire of two interpolators
Rfqn dq_n oq_n {300*res_scale}
Csqp oq_p vss {1f*cap_scale} $ small, the interpolator load sets the second pole
Csqn oq_n vss {1f*cap_scale}
Cw_tq tq vss {0.15f*cap_scale*wire_scale}
Cw_dq_p dq_p vss {0.15f*cap_scale*wire_scale}
Cw_dq_n dq_n vss {0.15f*cap_scale*wire_scale}

.ends refbuf
