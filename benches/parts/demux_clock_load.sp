* Demux clock pin load, the stages that clk drives

* The demux clock pin drives the divider's clock buffer and the clock inverter
* of the second synchroniser flip-flop. Both are here with the gates that their
* outputs drive, so their Miller charge on the pin follows the real edges. The
* pass devices sit with source and drain at the rail they pass most often.
.subckt demux_clock_load clk vdd vss

* divider clock buffer, Xckb of the demux
Nbuf_n ckb clk vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ as inv n=2 of the demux
Nbuf_p ckb clk vdd vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ as inv n=2 of the demux

* what ckb drives: the synchroniser buffer Xckt and the clock inverters of Xdiv0 and Xdiv1
Nckt_n ckt ckb vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ Xckt
Nckt_p ckt ckb vdd vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ Xckt
Ndiv0_n cnd0 ckb vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ Ncnn of Xdiv0
Ndiv0_p cnd0 ckb vdd vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ Ncnp of Xdiv0
Ndiv1_n cnd1 ckb vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ Ncnn of Xdiv1
Ndiv1_p cnd1 ckb vdd vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ Ncnp of Xdiv1

* clock inverter of the synchroniser flip-flop Xsync2
Ncn_n cn clk vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ Ncnn of the dff
Ncn_p cn clk vdd vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ Ncnp of the dff

* what cn drives inside that flip-flop
Ncp_n cp cn vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ Ncpn of the dff
Ncp_p cp cn vdd vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ Ncpp of the dff
Nmt vss cn vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ Nmtn, master pass device
Nst vdd cn vdd vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ Nstp, slave pass device
Nmk vdd cn vdd vdd pmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ Nmk2p, keeper clock switch
Nsk vss cn vss vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ Nsk2n, keeper clock switch

* inner wire loads
Cw_ckb ckb vss {0.15f*cap_scale*wire_scale}
Cw_ckt ckt vss {0.15f*cap_scale*wire_scale}
Cw_cnd0 cnd0 vss {0.15f*cap_scale*wire_scale}
Cw_cnd1 cnd1 vss {0.15f*cap_scale*wire_scale}
Cw_cn cn vss {0.15f*cap_scale*wire_scale}
Cw_cp cp vss {0.15f*cap_scale*wire_scale}
.ends demux_clock_load
