* 1:4 demultiplexer with divider and reset chain
.subckt demux d clk rst rst_next q3 q2 q1 q0 ck2g vdd vss

* inverter of n fins
.subckt inv a y vdd vss n=2
Nn y a vss vss nmos_lvt l=20n nfin={n} asej={n*27n*34n} adej={n*27n*34n} psej={2*(n*27n+34n)} pdej={2*(n*27n+34n)} ; n set per use
Np y a vdd vdd pmos_lvt l=20n nfin={n} asej={n*27n*34n} adej={n*27n*34n} psej={2*(n*27n+34n)} pdej={2*(n*27n+34n)} ; equal fins, p and n fins are near equal in strength
.ends inv

* two-input nor
.subckt nor2 a b y vdd vss
Nna y a vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} ; drives one flip-flop input
Nnb y b vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} ; drives one flip-flop input
Npa x a vdd vdd pmos_lvt l=20n nfin=3 asej={3*27n*34n} adej={3*27n*34n} psej={2*(3*27n+34n)} pdej={2*(3*27n+34n)} ; series pair
Npb y b x vdd pmos_lvt l=20n nfin=3 asej={3*27n*34n} adej={3*27n*34n} psej={2*(3*27n+34n)} pdej={2*(3*27n+34n)} ; series pair
Cx x vss {0.15f*cap_scale*wire_scale}
.ends nor2

* y = not (r or a1 a2 or b1 b2)
.subckt aoi221 r a1 a2 b1 b2 y vdd vss
Nnr y r vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} ; single device, matches the series pairs
Nna1 y a1 xa vss nmos_lvt l=20n nfin=3 asej={3*27n*34n} adej={3*27n*34n} psej={2*(3*27n+34n)} pdej={2*(3*27n+34n)} ; series pair
Nna2 xa a2 vss vss nmos_lvt l=20n nfin=3 asej={3*27n*34n} adej={3*27n*34n} psej={2*(3*27n+34n)} pdej={2*(3*27n+34n)} ; series pair
Nnb1 y b1 xb vss nmos_lvt l=20n nfin=3 asej={3*27n*34n} adej={3*27n*34n} psej={2*(3*27n+34n)} pdej={2*(3*27n+34n)} ; series pair
Nnb2 xb b2 vss vss nmos_lvt l=20n nfin=3 asej={3*27n*34n} adej={3*27n*34n} psej={2*(3*27n+34n)} pdej={2*(3*27n+34n)} ; series pair
Npr y1 r vdd vdd pmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} ; stack of three
Npa1 y2 a1 y1 vdd pmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} ; stack of three
Npa2 y2 a2 y1 vdd pmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} ; stack of three
Npb1 y b1 y2 vdd pmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} ; stack of three
Npb2 y b2 y2 vdd pmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} ; stack of three
Cxa xa vss {0.15f*cap_scale*wire_scale}
Cxb xb vss {0.15f*cap_scale*wire_scale}
Cy1 y1 vss {0.15f*cap_scale*wire_scale}
Cy2 y2 vss {0.15f*cap_scale*wire_scale}
.ends aoi221

* level-sensitive latch, open while ck is low, the master of dff with a buffered output
.subckt latch d ck q vdd vss
Ncnn cn ck vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} ; same pin load as a dff clock input
Ncnp cn ck vdd vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} ; pairs with Ncnn
Ncpn cp cn vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} ; same load as cn
Ncpp cp cn vdd vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} ; pairs with Ncpn
Nmtn d cn m vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} ; overpowers the keeper
Nmtp d cp m vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} ; passes a high level
Nmin mb m vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} ; drives the keeper and the output stage
Nmip mb m vdd vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} ; pairs with Nmin
Nmk1n m mb xmn vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} ; weak keeper
Nmk2n xmn cp vss vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} ; keeper clock switch
Nmk1p m mb xmp vdd pmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} ; weak keeper
Nmk2p xmp cn vdd vdd pmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} ; keeper clock switch
Xo1 mb o1 vdd vss inv n=1 ; delay, keeps the output off the opening edge
Xo2 o1 o2 vdd vss inv n=1 ; delay
Xo3 o2 q vdd vss inv n=2 ; drives one flip-flop input
Ccn cn vss {0.15f*cap_scale*wire_scale}
Ccp cp vss {0.15f*cap_scale*wire_scale}
Cm m vss {0.15f*cap_scale*wire_scale}
Cmb mb vss {0.15f*cap_scale*wire_scale}
Cxmn xmn vss {0.15f*cap_scale*wire_scale}
Cxmp xmp vss {0.15f*cap_scale*wire_scale}
Co1 o1 vss {0.15f*cap_scale*wire_scale}
Co2 o2 vss {0.15f*cap_scale*wire_scale}
.ends latch

* static master-slave flip-flop, rising edge
.subckt dff d ck q qb vdd vss nq=3
* local clock phases
Ncnn cn ck vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} ; drives two gates and two keepers
Ncnp cn ck vdd vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} ; pairs with Ncnn
Ncpn cp cn vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} ; same load as cn
Ncpp cp cn vdd vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} ; pairs with Ncpn

* master, open while ck is low
Nmtn d cn m vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} ; overpowers the keeper
Nmtp d cp m vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} ; passes a high level
Nmin mb m vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} ; drives the slave gate and keeper
Nmip mb m vdd vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} ; pairs with Nmin
Nmk1n m mb xmn vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} ; weak keeper
Nmk2n xmn cp vss vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} ; keeper clock switch
Nmk1p m mb xmp vdd pmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} ; weak keeper
Nmk2p xmp cn vdd vdd pmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} ; keeper clock switch

* slave, open while ck is high
Nstn mb cp s vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} ; overpowers the keeper
Nstp mb cn s vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} ; passes a high level
Nqn q s vss vss nmos_lvt l=20n nfin={nq} asej={nq*27n*34n} adej={nq*27n*34n} psej={2*(nq*27n+34n)} pdej={2*(nq*27n+34n)} ; 3 fins drive 5.5 fF at an output
Nqp q s vdd vdd pmos_lvt l=20n nfin={nq} asej={nq*27n*34n} adej={nq*27n*34n} psej={2*(nq*27n+34n)} pdej={2*(nq*27n+34n)} ; pairs with Nqn
Nsk1n s q xsn vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} ; weak keeper
Nsk2n xsn cn vss vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} ; keeper clock switch
Nsk1p s q xsp vdd pmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} ; weak keeper
Nsk2p xsp cp vdd vdd pmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} ; keeper clock switch
Nqbn qb q vss vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} ; complement for the divider only
Nqbp qb q vdd vdd pmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} ; pairs with Nqbn

* inner wire loads
Ccn cn vss {0.15f*cap_scale*wire_scale}
Ccp cp vss {0.15f*cap_scale*wire_scale}
Cm m vss {0.15f*cap_scale*wire_scale}
Cmb mb vss {0.15f*cap_scale*wire_scale}
Cs s vss {0.15f*cap_scale*wire_scale}
Cxmn xmn vss {0.15f*cap_scale*wire_scale}
Cxmp xmp vss {0.15f*cap_scale*wire_scale}
Cxsn xsn vss {0.15f*cap_scale*wire_scale}
Cxsp xsp vss {0.15f*cap_scale*wire_scale}
.ends dff

* clock buffer
Xckb clk ckb vdd vss inv n=2 ; light load on the shared 8 GHz clock net

* reset capture
* The latch closes on the rising clk, which is the edge on which the demux
* before launched rst, and opens on the falling clk, on which Xcap and the
* divider run. Xcap therefore takes rst one and a half periods after its
* launch for any hop delay clear of the latch's closing edges, and relaunches
* it as rst_next on the edge on which the next demux's latch closes. In D0 the latch and Xcap are the
* synchroniser of div_rst.
Xlat rst clk rl vdd vss latch
Xcap rl ckb rst_next rnb vdd vss dff nq=6 ; drives the 3 fF chain net, the next latch and the divider gates

* divide by 2 and 4 on falling clk
Xnext0 c4 rst_next n0 vdd vss nor2
Xdiv0 n0 ckb c4 c4b vdd vss dff
Xnext1 rst_next c4 c2 c4b c2b n1 vdd vss aoi221
Xdiv1 n1 ckb c2 c2b vdd vss dff

* ck2g driver, its complement clocks the falling-edge flops
Xck2gb c2 ck2gb vdd vss inv n=2 ; drives the 4-fin stage and two flip-flops
Xck2g ck2gb ck2g vdd vss inv n=4 ; 5.5 fF to the logic and four flip-flops

* first 1:2 at 4 GHz
Xfa d c4 sa sab vdd vss dff
Xfb d c4b sb0 sb0b vdd vss dff
Xfa2 sb0 c4 sb sbb vdd vss dff

* second 1:2 at 2 GHz, branch a
Xga sa ck2g q3 q3b vdd vss dff
Xha sa ck2gb ha hab vdd vss dff
Xha2 ha ck2g q2 q2b vdd vss dff

* second 1:2 at 2 GHz, branch b
Xgb sb ck2g q1 q1b vdd vss dff
Xhb sb ck2gb hb hbb vdd vss dff
Xhb2 hb ck2g q0 q0b vdd vss dff

* inner wire loads
Cckb ckb vss {0.15f*cap_scale*wire_scale}
Crl rl vss {0.15f*cap_scale*wire_scale}
Crnb rnb vss {0.15f*cap_scale*wire_scale}
Cn0 n0 vss {0.15f*cap_scale*wire_scale}
Cn1 n1 vss {0.15f*cap_scale*wire_scale}
Cc4 c4 vss {0.15f*cap_scale*wire_scale}
Cc4b c4b vss {0.15f*cap_scale*wire_scale}
Cc2 c2 vss {0.15f*cap_scale*wire_scale}
Cc2b c2b vss {0.15f*cap_scale*wire_scale}
Cck2gb ck2gb vss {0.15f*cap_scale*wire_scale}
Csa sa vss {0.15f*cap_scale*wire_scale}
Csab sab vss {0.15f*cap_scale*wire_scale}
Csb0 sb0 vss {0.15f*cap_scale*wire_scale}
Csb0b sb0b vss {0.15f*cap_scale*wire_scale}
Csb sb vss {0.15f*cap_scale*wire_scale}
Csbb sbb vss {0.15f*cap_scale*wire_scale}
Cha ha vss {0.15f*cap_scale*wire_scale}
Chab hab vss {0.15f*cap_scale*wire_scale}
Chb hb vss {0.15f*cap_scale*wire_scale}
Chbb hbb vss {0.15f*cap_scale*wire_scale}
Cq3b q3b vss {0.15f*cap_scale*wire_scale}
Cq2b q2b vss {0.15f*cap_scale*wire_scale}
Cq1b q1b vss {0.15f*cap_scale*wire_scale}
Cq0b q0b vss {0.15f*cap_scale*wire_scale}
.ends demux
