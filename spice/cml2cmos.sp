* CML to CMOS converter with park

.subckt cml2cmos inp inn outp outn park vdd vss

* park complement
Npkn parkb park vss vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ static control
Npkp parkb park vdd vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ static control

* first pair, DC coupled to the interpolator
R1p vdd x_n {1000*res_scale} $ 0.2 V swing, keeps the pair out of triode at 0.55 V input common mode
R1n vdd x_p {1000*res_scale}
N1p x_n inp t1 vss nmos_slvt l=20n nfin=128 asej={128*27n*34n} adej={128*27n*34n} psej={2*(128*27n+34n)} pdej={2*(128*27n+34n)} $ 3.8 mV offset sigma, 6.8 fF on each interpolator output with the Miller part
N1n x_p inn t1 vss nmos_slvt l=20n nfin=128 asej={128*27n*34n} adej={128*27n*34n} psej={2*(128*27n+34n)} pdej={2*(128*27n+34n)} $ 3.8 mV offset sigma, 6.8 fF on each interpolator output with the Miller part
Rt1 t1 u1 {1750*res_scale} $ tail near 200 uA, follows 1/res_scale as the loads do
Nsw1 u1 parkb vss vss nmos_lvt l=20n nfin=16 asej={16*27n*34n} adej={16*27n*34n} psej={2*(16*27n+34n)} pdej={2*(16*27n+34n)} $ park switch, 70 mV drop

* second pair sharpens the edges
R2p vdd w_n {1250*res_scale} $ 0.25 V swing into the coupling capacitors
R2n vdd w_p {1250*res_scale}
N2p w_n x_p t2 vss nmos_lvt l=20n nfin=48 asej={48*27n*34n} adej={48*27n*34n} psej={2*(48*27n+34n)} pdej={2*(48*27n+34n)} $ lvt puts the tail low enough for the larger swing
N2n w_p x_n t2 vss nmos_lvt l=20n nfin=48 asej={48*27n*34n} adej={48*27n*34n} psej={2*(48*27n+34n)} pdej={2*(48*27n+34n)} $ lvt puts the tail low enough for the larger swing
Rt2 t2 u2 {1500*res_scale} $ tail near 200 uA
Nsw2 u2 parkb vss vss nmos_lvt l=20n nfin=16 asej={16*27n*34n} adej={16*27n*34n} psej={2*(16*27n+34n)} pdej={2*(16*27n+34n)} $ park switch, 70 mV drop

* AC coupling drops the offset of both pairs
Ccp w_p y_p {8f*cap_scale} $ large against the inverter gate, settles within 700 ps of park release
Ccn w_n y_n {8f*cap_scale}

* self-biased inverters, each at its own trip point
Rfp z_n y_p {25k*res_scale} $ bias from its own output, ripple kept under the input swing
Rfn z_p y_n {25k*res_scale}
Nan_p z_n y_p s_p vss nmos_lvt l=20n nfin=24 asej={24*27n*34n} adej={24*27n*34n} psej={2*(24*27n+34n)} pdej={2*(24*27n+34n)} $ its pull strength sets most of the remaining edge spread
Nap_p z_n y_p h_p vdd pmos_lvt l=20n nfin=36 asej={36*27n*34n} adej={36*27n*34n} psej={2*(36*27n+34n)} pdej={2*(36*27n+34n)} $ trip point near vdd/2
Nan_n z_p y_n s_n vss nmos_lvt l=20n nfin=24 asej={24*27n*34n} adej={24*27n*34n} psej={2*(24*27n+34n)} pdej={2*(24*27n+34n)} $ its pull strength sets most of the remaining edge spread
Nap_n z_p y_n h_n vdd pmos_lvt l=20n nfin=36 asej={36*27n*34n} adej={36*27n*34n} psej={2*(36*27n+34n)} pdej={2*(36*27n+34n)} $ trip point near vdd/2

* inverter supply switches, off in park
Nfoot_p s_p parkb vss vss nmos_lvt l=20n nfin=24 asej={24*27n*34n} adej={24*27n*34n} psej={2*(24*27n+34n)} pdej={2*(24*27n+34n)} $ as wide as the inverter
Nhead_p h_p park vdd vdd pmos_lvt l=20n nfin=36 asej={36*27n*34n} adej={36*27n*34n} psej={2*(36*27n+34n)} pdej={2*(36*27n+34n)} $ as wide as the inverter
Nfoot_n s_n parkb vss vss nmos_lvt l=20n nfin=24 asej={24*27n*34n} adej={24*27n*34n} psej={2*(24*27n+34n)} pdej={2*(24*27n+34n)} $ as wide as the inverter
Nhead_n h_n park vdd vdd pmos_lvt l=20n nfin=36 asej={36*27n*34n} adej={36*27n*34n} psej={2*(36*27n+34n)} pdej={2*(36*27n+34n)} $ as wide as the inverter

* park clamps, outp low and outn high
Nclp z_n parkb vdd vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ nothing fights it in park
Ncln z_p park vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ nothing fights it in park

* cross-coupled pair keeps the two sides complementary
Nxpn z_p z_n vss vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ weak, a stronger pair adds its own mismatch
Nxpp z_p z_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ weak, a stronger pair adds its own mismatch
Nxnn z_n z_p vss vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ weak, a stronger pair adds its own mismatch
Nxnp z_n z_p vdd vdd pmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ weak, a stronger pair adds its own mismatch

* drivers into the delay buffer
Ndrv_pn outp z_n vss vss nmos_lvt l=20n nfin=10 asej={10*27n*34n} adej={10*27n*34n} psej={2*(10*27n+34n)} pdej={2*(10*27n+34n)} $ 4 ps edges into the dcdb input
Ndrv_pp outp z_n vdd vdd pmos_lvt l=20n nfin=16 asej={16*27n*34n} adej={16*27n*34n} psej={2*(16*27n+34n)} pdej={2*(16*27n+34n)} $ p to n ratio sets the duty at ss
Ndrv_nn outn z_p vss vss nmos_lvt l=20n nfin=10 asej={10*27n*34n} adej={10*27n*34n} psej={2*(10*27n+34n)} pdej={2*(10*27n+34n)} $ 4 ps edges into the dcdb input
Ndrv_np outn z_p vdd vdd pmos_lvt l=20n nfin=16 asej={16*27n*34n} adej={16*27n*34n} psej={2*(16*27n+34n)} pdej={2*(16*27n+34n)} $ p to n ratio sets the duty at ss

* inner wire loads
Cw_parkb parkb vss {0.15f*cap_scale*wire_scale}
Cw_x_p x_p vss {0.15f*cap_scale*wire_scale}
Cw_x_n x_n vss {0.15f*cap_scale*wire_scale}
Cw_t1 t1 vss {0.15f*cap_scale*wire_scale}
Cw_u1 u1 vss {0.15f*cap_scale*wire_scale}
Cw_w_p w_p vss {0.15f*cap_scale*wire_scale}
Cw_w_n w_n vss {0.15f*cap_scale*wire_scale}
Cw_t2 t2 vss {0.15f*cap_scale*wire_scale}
Cw_u2 u2 vss {0.15f*cap_scale*wire_scale}
Cw_y_p y_p vss {0.15f*cap_scale*wire_scale}
Cw_y_n y_n vss {0.15f*cap_scale*wire_scale}
Cw_z_p z_p vss {0.15f*cap_scale*wire_scale}
Cw_z_n z_n vss {0.15f*cap_scale*wire_scale}
Cw_s_p s_p vss {0.15f*cap_scale*wire_scale}
Cw_s_n s_n vss {0.15f*cap_scale*wire_scale}
Cw_h_p h_p vss {0.15f*cap_scale*wire_scale}
Cw_h_n h_n vss {0.15f*cap_scale*wire_scale}

.ends cml2cmos
