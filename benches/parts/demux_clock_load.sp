* Demux clock pin load, the stages that clk drives

* The demux clock pin drives the divider's clock buffer and the clock inverter
* of the reset latch. Both are here with the gates that their outputs drive, so their Miller charge on the pin follows the real edges. The
* pass devices sit with source and drain at the rail they pass most often.
.subckt demux_clock_load clk vdd vss

* divider clock buffer, Xckb of the demux
Nbuf_n ckb clk vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ as inv n=2 of the demux
Nbuf_p ckb clk vdd vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ as inv n=2 of the demux

* what ckb drives: the clock inverters of Xcap, Xdiv0 and Xdiv1
Ncap_n cncap ckb vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ Ncnn of Xcap
Ncap_p cncap ckb vdd vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ Ncnp of Xcap
Ndiv0_n cnd0 ckb vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ Ncnn of Xdiv0
Ndiv0_p cnd0 ckb vdd vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ Ncnp of Xdiv0
Ndiv1_n cnd1 ckb vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ Ncnn of Xdiv1
Ndiv1_p cnd1 ckb vdd vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ Ncnp of Xdiv1

* clock inverter of the reset latch Xlat
Ncn_n cn clk vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ Ncnn of the latch
Ncn_p cn clk vdd vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ Ncnp of the latch

* what cn drives inside that latch
Ncp_n cp cn vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ Ncpn of the latch
Ncp_p cp cn vdd vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ Ncpp of the latch
Nmt vss cn vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ Nmtn, pass device
Nmk vdd cn vdd vdd pmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ Nmk2p, keeper clock switch

* inner wire loads
Cw_ckb ckb vss {0.15f*cap_scale*wire_scale}
Cw_cncap cncap vss {0.15f*cap_scale*wire_scale}
Cw_cnd0 cnd0 vss {0.15f*cap_scale*wire_scale}
Cw_cnd1 cnd1 vss {0.15f*cap_scale*wire_scale}
Cw_cn cn vss {0.15f*cap_scale*wire_scale}
Cw_cp cp vss {0.15f*cap_scale*wire_scale}
.ends demux_clock_load
