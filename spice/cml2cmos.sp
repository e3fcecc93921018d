* CML to CMOS converter, self-biased inverters

.subckt cml2cmos inp inn outp outn vdd vss

* p side, AC coupled and biased at the replica's trip point
Ccp inp ap {8f*cap_scale} $ large against the gain-stage gate
Rbp ap vm {20k*res_scale} $ high-pass corner near 1 GHz, settles in a few clock periods
Ninpn bn ap vss vss nmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ fast against the latch, so the delay barely follows the input amplitude
Ninpp bn ap vdd vdd pmos_lvt l=20n nfin=6 asej={6*27n*34n} adej={6*27n*34n} psej={2*(6*27n+34n)} pdej={2*(6*27n+34n)} $ fast against the latch, so the delay barely follows the input amplitude
Ndrpn outp bn vss vss nmos_lvt l=20n nfin=3 asej={3*27n*34n} adej={3*27n*34n} psej={2*(3*27n+34n)} pdej={2*(3*27n+34n)} $ p wider for equal edges into the dcdb input
Ndrpp outp bn vdd vdd pmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ p wider for equal edges into the dcdb input

* n side, AC coupled and biased at the replica's trip point
Ccn inn an {8f*cap_scale} $ large against the gain-stage gate
Rbn an vm {20k*res_scale} $ high-pass corner near 1 GHz, settles in a few clock periods
Ninnn bp an vss vss nmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ fast against the latch, so the delay barely follows the input amplitude
Ninnp bp an vdd vdd pmos_lvt l=20n nfin=6 asej={6*27n*34n} adej={6*27n*34n} psej={2*(6*27n+34n)} pdej={2*(6*27n+34n)} $ fast against the latch, so the delay barely follows the input amplitude
Ndrnn outn bp vss vss nmos_lvt l=20n nfin=3 asej={3*27n*34n} adej={3*27n*34n} psej={2*(3*27n+34n)} pdej={2*(3*27n+34n)} $ p wider for equal edges into the dcdb input
Ndrnp outn bp vdd vdd pmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ p wider for equal edges into the dcdb input

* replica sets the trip point without the output's ripple on the input
Nrepn vm vm vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ same p to n ratio as the gain stage
Nrepp vm vm vdd vdd pmos_lvt l=20n nfin=3 asej={3*27n*34n} adej={3*27n*34n} psej={2*(3*27n+34n)} pdej={2*(3*27n+34n)} $ same p to n ratio as the gain stage
Cvm vm vss {20f*cap_scale} $ quiet bias

* cross-coupled pair keeps the two sides complementary
Nxpnn bp bn vss vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ weak against the gain stage, aligns the edges
Nxpnp bp bn vdd vdd pmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ weak against the gain stage, aligns the edges
Nxnpn bn bp vss vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ weak against the gain stage, aligns the edges
Nxnpp bn bp vdd vdd pmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ weak against the gain stage, aligns the edges

* inner wire loads
Cw_ap ap vss {0.15f*cap_scale*wire_scale}
Cw_an an vss {0.15f*cap_scale*wire_scale}
Cw_bp bp vss {0.15f*cap_scale*wire_scale}
Cw_bn bn vss {0.15f*cap_scale*wire_scale}
Cw_vm vm vss {0.15f*cap_scale*wire_scale}

.ends cml2cmos
