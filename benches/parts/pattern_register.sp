* Bench pattern and release registers

* The flip-flop is the demux's static master-slave flip-flop with its slave
* opened by ck itself rather than by the buffered phase. On a demux clock pin
* its output then changes 19 ps (ff) to 75 ps (ss, doubled wire loads) after
* the rising edge, near the slicer's own clock-to-q at each corner. The master
* closes one inverter after ck rises, which every input of these registers
* meets, since each changes a clock-to-output delay after the same edge.
.subckt bench_dff d ck q qb vdd vss params: nq=3
Ncnn cn ck vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ same pin load as a demux flip-flop
Ncnp cn ck vdd vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ pairs with Ncnn
Ncpn cp cn vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Ncpp cp cn vdd vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}

* master, open while ck is low
Nmtn d cn m vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Nmtp d cp m vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Nmin mb m vss vss nmos_lvt l=20n nfin=3 asej={3*27n*34n} adej={3*27n*34n} psej={2*(3*27n+34n)} pdej={2*(3*27n+34n)} $ drives the slave and its output stage
Nmip mb m vdd vdd pmos_lvt l=20n nfin=3 asej={3*27n*34n} adej={3*27n*34n} psej={2*(3*27n+34n)} pdej={2*(3*27n+34n)}
Nmk1n m mb xmn vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ weak keeper
Nmk2n xmn cp vss vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)}
Nmk1p m mb xmp vdd pmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ weak keeper
Nmk2p xmp cn vdd vdd pmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)}

* slave, open while ck is high, its n pass device and keeper switch on ck itself
Nstn mb ck s vss nmos_lvt l=20n nfin=3 asej={3*27n*34n} adej={3*27n*34n} psej={2*(3*27n+34n)} pdej={2*(3*27n+34n)}
Nstp mb cn s vdd pmos_lvt l=20n nfin=3 asej={3*27n*34n} adej={3*27n*34n} psej={2*(3*27n+34n)} pdej={2*(3*27n+34n)}
Nqn q s vss vss nmos_lvt l=20n nfin={nq} asej={nq*27n*34n} adej={nq*27n*34n} psej={2*(nq*27n+34n)} pdej={2*(nq*27n+34n)} $ nq set per use
Nqp q s vdd vdd pmos_lvt l=20n nfin={nq} asej={nq*27n*34n} adej={nq*27n*34n} psej={2*(nq*27n+34n)} pdej={2*(nq*27n+34n)}
Nsk1n s q xsn vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ weak keeper
Nsk2n xsn cn vss vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)}
Nsk1p s q xsp vdd pmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ weak keeper
Nsk2p xsp ck vdd vdd pmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)}
Nqbn qb q vss vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ complement for the feedback gates
Nqbp qb q vdd vdd pmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)}

Ccn cn vss {0.15f*cap_scale*wire_scale}
Ccp cp vss {0.15f*cap_scale*wire_scale}
Cm m vss {0.15f*cap_scale*wire_scale}
Cmb mb vss {0.15f*cap_scale*wire_scale}
Cs s vss {0.15f*cap_scale*wire_scale}
.ends bench_dff

* y = not (a1 a2 or b1 b2)
.subckt bench_aoi22 a1 a2 b1 b2 y vdd vss
Nna1 y a1 xa vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Nna2 xa a2 vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Nnb1 y b1 xb vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Nnb2 xb b2 vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Npa1 xp a1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Npa2 xp a2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Npb1 y b1 xp vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Npb2 y b2 xp vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
.ends bench_aoi22

.subckt bench_nand2 a b y vdd vss
Nna y a x vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Nnb x b vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Npa y a vdd vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Npb y b vdd vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
.ends bench_nand2

.subckt bench_nand3 a b c y vdd vss
Nna y a x1 vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Nnb x1 b x2 vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Nnc x2 c vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Npa y a vdd vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Npb y b vdd vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Npc y c vdd vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
.ends bench_nand3

* 4-bit pattern register, x^4 + x^3 + 1
* s1 takes s3 xor s4, or a 1 when s1, s2 and s3 are all 0, so the register
* leaves the all-zero state that an operating point may give it and then
* runs the 15-bit sequence. The demux input is s4.
.subckt pattern_register ck q vdd vss
Xs1 f ck s1 s1b vdd vss bench_dff nq=1
Xs2 s1 ck s2 s2b vdd vss bench_dff nq=1
Xs3 s2 ck s3 s3b vdd vss bench_dff nq=1
Xs4 s3 ck q s4b vdd vss bench_dff nq=3
Xxnor s3 s4b s3b q xn vdd vss bench_aoi22
Xany s1b s2b s3b any vdd vss bench_nand3
Xf xn any f vdd vss bench_nand2
Cs1 s1 vss {0.15f*cap_scale*wire_scale}
Cs2 s2 vss {0.15f*cap_scale*wire_scale}
Cs3 s3 vss {0.15f*cap_scale*wire_scale}
Cf f vss {0.15f*cap_scale*wire_scale}
.ends pattern_register

* latch open while ck is high, output in phase with d
* As in the release latch, the n pass device takes ck itself, so a falling d
* that waits at the input passes as soon as ck rises. The output follows the
* rising ck by 18 ps (ff) to 47 ps (ss, doubled wire loads).
.subckt bench_latch d ck q vdd vss
Ncnn cn ck vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Ncnp cn ck vdd vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Nmtn d ck m vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Nmtp d cn m vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Nmin mb m vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Nmip mb m vdd vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Nmk1n m mb xmn vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ weak keeper
Nmk2n xmn cn vss vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)}
Nmk1p m mb xmp vdd pmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ weak keeper
Nmk2p xmp ck vdd vdd pmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)}
Nqn q mb vss vss nmos_lvt l=20n nfin=3 asej={3*27n*34n} adej={3*27n*34n} psej={2*(3*27n+34n)} pdej={2*(3*27n+34n)} $ drives 1 kOhm to div_rst
Nqp q mb vdd vdd pmos_lvt l=20n nfin=3 asej={3*27n*34n} adej={3*27n*34n} psej={2*(3*27n+34n)} pdej={2*(3*27n+34n)}
Ccn cn vss {0.15f*cap_scale*wire_scale}
Cm m vss {0.15f*cap_scale*wire_scale}
Cmb mb vss {0.15f*cap_scale*wire_scale}
.ends bench_latch

* div_rst register on the data clock
* Two flip-flops on ck_dn take the release from a bench source at any phase,
* and the latch passes it on the next rising ck_dp, so div_rst falls 18 ps
* (ff) to 47 ps (ss, doubled wire loads) after a rising ck_dp, while the
* latch of D0 is closed.
.subckt release_register rel ckn ck q vdd vss
Xr1 rel ckn r1 r1b vdd vss bench_dff nq=1
Xr2 r1 ckn r2 r2b vdd vss bench_dff nq=1
Xl r2 ck q vdd vss bench_latch
Cr1 r1 vss {0.15f*cap_scale*wire_scale}
Cr2 r2 vss {0.15f*cap_scale*wire_scale}
.ends release_register
