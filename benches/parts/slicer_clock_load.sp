* Slicer clock pin load, the StrongARM core that clk drives

* The slicer clock pin drives the tail, the trim-pair tail and the four
* precharge devices. They are here with the core nodes that they drive and
* that move during evaluation, so their Miller charge on the pin follows the
* real edges. The SR latch, output buffers and trim DAC are left out, because
* the pin never sees them. The trim-pair gates sit on the slicer's own divider,
* which is where the DAC leaves them at trim code 0.
.subckt slicer_clock_load inp inn clk vdd vss

* tail and input pair
Ntail tail clk vss vss nmos_slvt l=20n nfin=20 asej={20*27n*34n} adej={20*27n*34n} psej={2*(20*27n+34n)} pdej={2*(20*27n+34n)} $ as Ntail of the slicer
Npair_p xp inp tail vss nmos_slvt l=20n nfin=10 asej={10*27n*34n} adej={10*27n*34n} psej={2*(10*27n+34n)} pdej={2*(10*27n+34n)} $ as Npair_p, sets how fast xp falls
Npair_n xn inn tail vss nmos_slvt l=20n nfin=10 asej={10*27n*34n} adej={10*27n*34n} psej={2*(10*27n+34n)} pdej={2*(10*27n+34n)} $ as Npair_n

* trim pair
Natail atail clk vss vss nmos_slvt l=20n nfin=12 asej={12*27n*34n} adej={12*27n*34n} psej={2*(12*27n+34n)} pdej={2*(12*27n+34n)} $ as Natail of the slicer
Naux_p xp vta atail vss nmos_slvt l=20n nfin=6 asej={6*27n*34n} adej={6*27n*34n} psej={2*(6*27n+34n)} pdej={2*(6*27n+34n)} $ as Naux_p, adds to the current into xp
Naux_n xn vtb atail vss nmos_slvt l=20n nfin=6 asej={6*27n*34n} adej={6*27n*34n} psej={2*(6*27n+34n)} pdej={2*(6*27n+34n)} $ as Naux_n

* regeneration
Ncross_p lp ln xp vss nmos_slvt l=20n nfin=8 asej={8*27n*34n} adej={8*27n*34n} psej={2*(8*27n+34n)} pdej={2*(8*27n+34n)} $ as Ncross_p, moves lp under Nppre_lp
Ncross_n ln lp xn vss nmos_slvt l=20n nfin=8 asej={8*27n*34n} adej={8*27n*34n} psej={2*(8*27n+34n)} pdej={2*(8*27n+34n)} $ as Ncross_n
Npcross_p lp ln vdd vdd pmos_slvt l=20n nfin=6 asej={6*27n*34n} adej={6*27n*34n} psej={2*(6*27n+34n)} pdej={2*(6*27n+34n)} $ as Npcross_p
Npcross_n ln lp vdd vdd pmos_slvt l=20n nfin=6 asej={6*27n*34n} adej={6*27n*34n} psej={2*(6*27n+34n)} pdej={2*(6*27n+34n)} $ as Npcross_n

* precharge
Nppre_lp lp clk vdd vdd pmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ as Nppre_lp of the slicer
Nppre_ln ln clk vdd vdd pmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ as Nppre_ln of the slicer
Nppre_xp xp clk vdd vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ as Nppre_xp of the slicer
Nppre_xn xn clk vdd vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ as Nppre_xn of the slicer

* trim voltages, the slicer's divider
Rtop vdd vc {40k*res_scale}
Rbot vc vss {100k*res_scale}
Rta vc vta {12.5k*res_scale}
Rtb vc vtb {12.5k*res_scale}
Cta vta vss {40f*cap_scale}
Ctb vtb vss {40f*cap_scale}
Cvc vc vss {40f*cap_scale}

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
.ends slicer_clock_load
