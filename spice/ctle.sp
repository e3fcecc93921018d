* Source-degenerated CTLE with calibration switches

.subckt ctle inp inn outp outn vcm_in nb_ctle cal vdd vss

* cal complement
Ncalb_p calb cal vdd vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ drives four switch gates
Ncalb_n calb cal vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ drives four switch gates

* series switches, on while cal is low
Nser_pn inp calb gp vss nmos_slvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ nearly off at a 0.6 V common mode, keeps a path if vcm_in sags
Nser_pp inp cal gp vdd pmos_slvt l=20n nfin=96 asej={96*27n*34n} adej={96*27n*34n} psej={2*(96*27n+34n)} pdej={2*(96*27n+34n)} $ carries the on-conductance at 0.6 V, keeps the gate pole above 50 GHz at ss
Nser_nn inn calb gn vss nmos_slvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ matches Nser_pn
Nser_np inn cal gn vdd pmos_slvt l=20n nfin=96 asej={96*27n*34n} adej={96*27n*34n} psej={2*(96*27n+34n)} pdej={2*(96*27n+34n)} $ matches Nser_pp

* gate ties to vcm_in, on while cal is high
Ntie_pn gp cal vcm_in vss nmos_slvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ holds a static level, small to spare the gate node
Ntie_pp gp calb vcm_in vdd pmos_slvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ holds a static level
Ntie_nn gn cal vcm_in vss nmos_slvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ matches Ntie_pn
Ntie_np gn calb vcm_in vdd pmos_slvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ matches Ntie_pp

* input pair
Npair_p outn gp sp vss nmos_slvt l=20n nfin=300 asej={300*27n*34n} adej={300*27n*34n} psej={2*(300*27n+34n)} pdej={2*(300*27n+34n)} $ about 4 uA a fin for a high gm/Id, whose gate adds only a few fF
Npair_n outp gn sn vss nmos_slvt l=20n nfin=300 asej={300*27n*34n} adej={300*27n*34n} psej={2*(300*27n+34n)} pdej={2*(300*27n+34n)} $ matches Npair_p

* degeneration
Rdeg sp sn {200*res_scale} $ gm Rs near 3.7, dc gain near 0 dB under 6 dB of boost at 8 GHz
Cdeg sp sn {400f*cap_scale} $ zero near 2 GHz, so the boost peaks near 12 GHz against the output pole

* split tails
Ntail_p sp nb_ctle vss vss nmos_lvt l=20n nfin=128 asej={128*27n*34n} adej={128*27n*34n} psej={2*(128*27n+34n)} pdej={2*(128*27n+34n)} $ 1.25 mA, 3 fins over 125 for the 0.33 V of tail headroom
Ntail_n sn nb_ctle vss vss nmos_lvt l=20n nfin=128 asej={128*27n*34n} adej={128*27n*34n} psej={2*(128*27n+34n)} pdej={2*(128*27n+34n)} $ matches Ntail_p

* loads
Rload_p vdd outn {160*res_scale} $ 0.2 V drop at 1.25 mA puts the output common mode at 0.5 V
Rload_n vdd outp {160*res_scale} $ matches Rload_p

* inner wires
Cw_calb calb vss {0.15f*cap_scale*wire_scale}
Cw_gp gp vss {0.15f*cap_scale*wire_scale}
Cw_gn gn vss {0.15f*cap_scale*wire_scale}
Cw_sp sp vss {0.15f*cap_scale*wire_scale}
Cw_sn sn vss {0.15f*cap_scale*wire_scale}
.ends ctle
