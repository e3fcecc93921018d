* Slicer clock pin load, the StrongARM core that clk drives

* The slicer clock pin drives the tail, the trim-pair tail and the four
* precharge devices. They are here with the core nodes that they drive and
* that move during evaluation, so their Miller charge on the pin follows the
* real edges. The SR latch, output buffers and trim switches are left out,
* because the pin never sees them. The trim-pair gates sit on vc as the DAC
* leaves them at trim code 0, with every bank dumped into vc.
.subckt slicer_clock_load inp inn clk vdd vss

* tail and input pair
Ntail tail clk vss vss nmos_slvt l=20n nfin=20 asej={20*27n*34n} adej={20*27n*34n} psej={2*(20*27n+34n)} pdej={2*(20*27n+34n)} $ as Ntail of the slicer
Npair_p xp inp tail vss nmos_slvt l=20n nfin=10 asej={10*27n*34n} adej={10*27n*34n} psej={2*(10*27n+34n)} pdej={2*(10*27n+34n)} $ as Npair_p, sets how fast xp falls
Npair_n xn inn tail vss nmos_slvt l=20n nfin=10 asej={10*27n*34n} adej={10*27n*34n} psej={2*(10*27n+34n)} pdej={2*(10*27n+34n)} $ as Npair_n

* trim pair
Natail atail clk vss vss nmos_slvt l=20n nfin=16 asej={16*27n*34n} adej={16*27n*34n} psej={2*(16*27n+34n)} pdej={2*(16*27n+34n)} $ as Natail of the slicer
Naux_p xp vta atail vss nmos_slvt l=20n nfin=8 asej={8*27n*34n} adej={8*27n*34n} psej={2*(8*27n+34n)} pdej={2*(8*27n+34n)} $ as Naux_p, adds to the current into xp
Naux_n xn vtb atail vss nmos_slvt l=20n nfin=8 asej={8*27n*34n} adej={8*27n*34n} psej={2*(8*27n+34n)} pdej={2*(8*27n+34n)} $ as Naux_n

* regeneration
Ncross_p lp ln xp vss nmos_slvt l=20n nfin=10 asej={10*27n*34n} adej={10*27n*34n} psej={2*(10*27n+34n)} pdej={2*(10*27n+34n)} $ as Ncross_p, moves lp under Nppre_lp
Ncross_n ln lp xn vss nmos_slvt l=20n nfin=10 asej={10*27n*34n} adej={10*27n*34n} psej={2*(10*27n+34n)} pdej={2*(10*27n+34n)} $ as Ncross_n
Npcross_p lp ln vdd vdd pmos_slvt l=20n nfin=6 asej={6*27n*34n} adej={6*27n*34n} psej={2*(6*27n+34n)} pdej={2*(6*27n+34n)} $ as Npcross_p
Npcross_n ln lp vdd vdd pmos_slvt l=20n nfin=6 asej={6*27n*34n} adej={6*27n*34n} psej={2*(6*27n+34n)} pdej={2*(6*27n+34n)} $ as Npcross_n

* precharge
Nppre_lp lp clk vdd vdd pmos_lvt l=20n nfin=6 asej={6*27n*34n} adej={6*27n*34n} psej={2*(6*27n+34n)} pdej={2*(6*27n+34n)} $ as Nppre_lp of the slicer
Nppre_ln ln clk vdd vdd pmos_lvt l=20n nfin=6 asej={6*27n*34n} adej={6*27n*34n} psej={2*(6*27n+34n)} pdej={2*(6*27n+34n)} $ as Nppre_ln of the slicer
Nppre_xp xp clk vdd vdd pmos_lvt l=20n nfin=3 asej={3*27n*34n} adej={3*27n*34n} psej={2*(3*27n+34n)} pdej={2*(3*27n+34n)} $ as Nppre_xp of the slicer
Nppre_xn xn clk vdd vdd pmos_lvt l=20n nfin=3 asej={3*27n*34n} adej={3*27n*34n} psej={2*(3*27n+34n)} pdej={2*(3*27n+34n)} $ as Nppre_xn of the slicer

* trim voltages at code 0
Rtop vdd vc {6k*res_scale}
Rta vc vta {23k*res_scale}
Rtb vc vtb {23k*res_scale}
Cta vta vss {30f*cap_scale}
Ctb vtb vss {30f*cap_scale}
Cvc vc vss {40f*cap_scale}

* trim unit enabled, every bank switched to the dump
Venb enb vss 0
Vdump0 trim0b vdd 0
Vdump1 trim1b vdd 0
Vdump2 trim2b vdd 0
Vdump3 trim3b vdd 0
Vdump4 trim4b vdd 0
Npsw rtop enb vdd vdd pmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ as Npsw, enabled
Rref_a rtop ng {94k*res_scale}
Nrep ng ng sr vss nmos_lvt l=20n nfin=32 asej={32*27n*34n} adej={32*27n*34n} psej={2*(32*27n+34n)} pdej={2*(32*27n+34n)} $ as Nrep, sets the bank gates
Rref_b sr vss {62.5k*res_scale}
Ndac0 d0 ng s0 vss nmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ as Ndac0
Rdac0 s0 vss {500k*res_scale}
Ndump0 vc trim0b d0 vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ as Ndump0
Ndac1 d1 ng s1 vss nmos_lvt l=20n nfin=8 asej={8*27n*34n} adej={8*27n*34n} psej={2*(8*27n+34n)} pdej={2*(8*27n+34n)} $ as Ndac1
Rdac1 s1 vss {250k*res_scale}
Ndump1 vc trim1b d1 vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ as Ndump1
Ndac2 d2 ng s2 vss nmos_lvt l=20n nfin=16 asej={16*27n*34n} adej={16*27n*34n} psej={2*(16*27n+34n)} pdej={2*(16*27n+34n)} $ as Ndac2
Rdac2 s2 vss {125k*res_scale}
Ndump2 vc trim2b d2 vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ as Ndump2
Ndac3 d3 ng s3 vss nmos_lvt l=20n nfin=32 asej={32*27n*34n} adej={32*27n*34n} psej={2*(32*27n+34n)} pdej={2*(32*27n+34n)} $ as Ndac3
Rdac3 s3 vss {62.5k*res_scale}
Ndump3 vc trim3b d3 vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ as Ndump3
Ndac4 d4 ng s4 vss nmos_lvt l=20n nfin=64 asej={64*27n*34n} adej={64*27n*34n} psej={2*(64*27n+34n)} pdej={2*(64*27n+34n)} $ as Ndac4
Rdac4 s4 vss {31.25k*res_scale}
Ndump4 vc trim4b d4 vss nmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ as Ndump4

* inner wire loads
Cw_tail tail vss {0.15f*cap_scale*wire_scale}
Cw_atail atail vss {0.15f*cap_scale*wire_scale}
Cw_xp xp vss {0.15f*cap_scale*wire_scale}
Cw_xn xn vss {0.15f*cap_scale*wire_scale}
Cw_lp lp vss {0.15f*cap_scale*wire_scale}
Cw_ln ln vss {0.15f*cap_scale*wire_scale}
Cw_vc vc vss {0.15f*cap_scale*wire_scale}
Cw_vta vta vss {0.15f*cap_scale*wire_scale}
Cw_vtb vtb vss {0.15f*cap_scale*wire_scale}
Cw_rtop rtop vss {0.15f*cap_scale*wire_scale}
Cw_ng ng vss {0.15f*cap_scale*wire_scale}
Cw_sr sr vss {0.15f*cap_scale*wire_scale}
Cw_s0 s0 vss {0.15f*cap_scale*wire_scale}
Cw_s1 s1 vss {0.15f*cap_scale*wire_scale}
Cw_s2 s2 vss {0.15f*cap_scale*wire_scale}
Cw_s3 s3 vss {0.15f*cap_scale*wire_scale}
Cw_s4 s4 vss {0.15f*cap_scale*wire_scale}
Cw_d0 d0 vss {0.15f*cap_scale*wire_scale}
Cw_d1 d1 vss {0.15f*cap_scale*wire_scale}
Cw_d2 d2 vss {0.15f*cap_scale*wire_scale}
Cw_d3 d3 vss {0.15f*cap_scale*wire_scale}
Cw_d4 d4 vss {0.15f*cap_scale*wire_scale}
.ends slicer_clock_load
