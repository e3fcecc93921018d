* Release latch from the data clock to the edge clock

.subckt release_latch d ck q vdd vss

* clock complement
Ncnn cn ck vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ light load on ck_dn
Ncnp cn ck vdd vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ pairs with Ncnn

* storage node, open while ck is high
* The n pass device takes ck itself, so the release, a falling d, passes as
* soon as ck rises.
Nmtn d ck m vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ overpowers the keeper
Nmtp d cn m vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ passes a high level
Nmin mb m vss vss nmos_lvt l=20n nfin=3 asej={3*27n*34n} adej={3*27n*34n} psej={2*(3*27n+34n)} pdej={2*(3*27n+34n)} $ drives the keeper and the 6-fin output stage
Nmip mb m vdd vdd pmos_lvt l=20n nfin=3 asej={3*27n*34n} adej={3*27n*34n} psej={2*(3*27n+34n)} pdej={2*(3*27n+34n)} $ pairs with Nmin
Nmk1n m mb xmn vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ weak keeper
Nmk2n xmn cn vss vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ keeper clock switch
Nmk1p m mb xmp vdd pmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ weak keeper
Nmk2p xmp ck vdd vdd pmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ keeper clock switch

* output, in phase with m
Nqn q mb vss vss nmos_lvt l=20n nfin=6 asej={6*27n*34n} adej={6*27n*34n} psej={2*(6*27n+34n)} pdej={2*(6*27n+34n)} $ drives the 3 fF chain net and a latch input within the window at ss
Nqp q mb vdd vdd pmos_lvt l=20n nfin=6 asej={6*27n*34n} adej={6*27n*34n} psej={2*(6*27n+34n)} pdej={2*(6*27n+34n)} $ pairs with Nqn

* inner wire loads
Ccn cn vss {0.15f*cap_scale*wire_scale}
Cm m vss {0.15f*cap_scale*wire_scale}
Cmb mb vss {0.15f*cap_scale*wire_scale}
Cxmn xmn vss {0.15f*cap_scale*wire_scale}
Cxmp xmp vss {0.15f*cap_scale*wire_scale}
.ends release_latch
