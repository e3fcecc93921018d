* StrongARM slicer with SR latch, output buffers and offset trim

.subckt slicer inp inn clk q qb trim5 trim4 trim3 trim2 trim1 trim0 nb_trim park vdd vss

* tail and input pair
Ntail tail clk vss vss nmos_slvt l=20n nfin=20 asej={20*27n*34n} adej={20*27n*34n} psej={2*(20*27n+34n)} pdej={2*(20*27n+34n)} $ sets the integration current, so clock-to-q
Npair_p xp inp tail vss nmos_slvt l=20n nfin=10 asej={10*27n*34n} adej={10*27n*34n} psej={2*(10*27n+34n)} pdej={2*(10*27n+34n)} $ gm against noise, Cgd against kickback
Npair_n xn inn tail vss nmos_slvt l=20n nfin=10 asej={10*27n*34n} adej={10*27n*34n} psej={2*(10*27n+34n)} pdej={2*(10*27n+34n)} $ matches Npair_p

* trim pair, gates on the trim voltages
Natail atail clk vss vss nmos_slvt l=20n nfin=16 asej={16*27n*34n} adej={16*27n*34n} psej={2*(16*27n+34n)} pdej={2*(16*27n+34n)} $ same current density as Ntail
Naux_p xp vta atail vss nmos_slvt l=20n nfin=8 asej={8*27n*34n} adej={8*27n*34n} psej={2*(8*27n+34n)} pdej={2*(8*27n+34n)} $ gm ratio to the input pair sets the step
Naux_n xn vtb atail vss nmos_slvt l=20n nfin=8 asej={8*27n*34n} adej={8*27n*34n} psej={2*(8*27n+34n)} pdej={2*(8*27n+34n)} $ matches Naux_p

* regeneration
Ncross_p lp ln xp vss nmos_slvt l=20n nfin=10 asej={10*27n*34n} adej={10*27n*34n} psej={2*(10*27n+34n)} pdej={2*(10*27n+34n)} $ regeneration gain, 10 fins to hold its share of the offset before trim
Ncross_n ln lp xn vss nmos_slvt l=20n nfin=10 asej={10*27n*34n} adej={10*27n*34n} psej={2*(10*27n+34n)} pdej={2*(10*27n+34n)} $ matches Ncross_p
Npcross_p lp ln vdd vdd pmos_slvt l=20n nfin=6 asej={6*27n*34n} adej={6*27n*34n} psej={2*(6*27n+34n)} pdej={2*(6*27n+34n)} $ pulls the losing side back to vdd
Npcross_n ln lp vdd vdd pmos_slvt l=20n nfin=6 asej={6*27n*34n} adej={6*27n*34n} psej={2*(6*27n+34n)} pdej={2*(6*27n+34n)} $ matches Npcross_p

* precharge while the clock is low
Nppre_lp lp clk vdd vdd pmos_lvt l=20n nfin=6 asej={6*27n*34n} adej={6*27n*34n} psej={2*(6*27n+34n)} pdej={2*(6*27n+34n)} $ restores lp in half a period at ss with doubled wire loads
Nppre_ln ln clk vdd vdd pmos_lvt l=20n nfin=6 asej={6*27n*34n} adej={6*27n*34n} psej={2*(6*27n+34n)} pdej={2*(6*27n+34n)} $ matches Nppre_lp
Nppre_xp xp clk vdd vdd pmos_lvt l=20n nfin=3 asej={3*27n*34n} adej={3*27n*34n} psej={2*(3*27n+34n)} pdej={2*(3*27n+34n)} $ restores xp in half a period at ss with doubled wire loads
Nppre_xn xn clk vdd vdd pmos_lvt l=20n nfin=3 asej={3*27n*34n} adej={3*27n*34n} psej={2*(3*27n+34n)} pdej={2*(3*27n+34n)} $ matches Nppre_xp

* NAND SR latch
* The lp and ln devices sit at the bottom of each stack so that their gate load
* does not depend on the held state, which would give the trip point hysteresis.
Npset_a qi lp vdd vdd pmos_slvt l=20n nfin=3 asej={3*27n*34n} adej={3*27n*34n} psej={2*(3*27n+34n)} pdej={2*(3*27n+34n)} $ drives one buffer and one NAND
Npset_b qi qbi qhold vdd pmos_slvt l=20n nfin=3 asej={3*27n*34n} adej={3*27n*34n} psej={2*(3*27n+34n)} pdej={2*(3*27n+34n)} $ holds qi
Nset_a sq lp vss vss nmos_slvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ lp device at the bottom
Nset_b qi qbi sq vss nmos_slvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ feedback on top
Npreset_a qbi ln vdd vdd pmos_slvt l=20n nfin=3 asej={3*27n*34n} adej={3*27n*34n} psej={2*(3*27n+34n)} pdej={2*(3*27n+34n)} $ same load on ln as on lp
Npreset_b qbi qi vdd vdd pmos_slvt l=20n nfin=3 asej={3*27n*34n} adej={3*27n*34n} psej={2*(3*27n+34n)} pdej={2*(3*27n+34n)} $ holds qbi
Nreset_a sqb ln vss vss nmos_slvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ ln device at the bottom
Nreset_b qbi qi sqb vss nmos_slvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ feedback on top

* park reset, asserted while clk is low
* Park cuts the qi holder from vdd rather than overpowering it, because a plain
* pull-down on qi needed 3 fins to flip a set latch at ff.
Nphold qhold park vdd vdd pmos_slvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ wider than Npset_b, so the holder keeps most of its drive
Npark qi park vss vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ smallest load on qi, nothing pulls against it in park

* output buffers, so the latch sees no pin load
Nbuf_q q qbi vss vss nmos_slvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ drives the demux input and 3 fF of wire
Npbuf_q q qbi vdd vdd pmos_slvt l=20n nfin=5 asej={5*27n*34n} adej={5*27n*34n} psej={2*(5*27n+34n)} pdej={2*(5*27n+34n)} $ rises as fast as Nbuf_q falls
Nbuf_qb qb qi vss vss nmos_slvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ qb carries 0.15 fF only
Npbuf_qb qb qi vdd vdd pmos_slvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ pairs with Nbuf_qb

* trim code complements
Npinv5 trim5b trim5 vdd vdd pmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ minimum, static
Ninv5 trim5b trim5 vss vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ minimum, static
Npinv4 trim4b trim4 vdd vdd pmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ minimum, static
Ninv4 trim4b trim4 vss vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ minimum, static
Npinv3 trim3b trim3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ minimum, static
Ninv3 trim3b trim3 vss vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ minimum, static
Npinv2 trim2b trim2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ minimum, static
Ninv2 trim2b trim2 vss vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ minimum, static
Npinv1 trim1b trim1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ minimum, static
Ninv1 trim1b trim1 vss vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ minimum, static
Npinv0 trim0b trim0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ minimum, static
Ninv0 trim0b trim0 vss vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ minimum, static

* trim enable, off while pd holds nb_trim at vss
Ren vdd enb {200k*res_scale}
Nen enb nb_trim vss vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ sinks up to 10 uA against the pull-up's 3.5 uA
Npsw rtop enb vdd vdd pmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ on-resistance small against Rref_a's 94 kOhm
Noff ng enb vss vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ holds the bank gates at vss while off

* full-scale reference
* The replica runs at the bank's current density on the weight-8 resistor, so
* ng less a bank device's Vgs is each bank resistor's drop, and the full-scale
* current is a resistor ratio's share of vdd less one Vgs.
Rref_a rtop ng {94k*res_scale}
Nrep ng ng sr vss nmos_lvt l=20n nfin=32 asej={32*27n*34n} adej={32*27n*34n} psej={2*(32*27n+34n)} pdej={2*(32*27n+34n)} $ same fins a unit as the bank, so the same Vgs, and 32 fins to keep its mismatch small
Rref_b sr vss {62.5k*res_scale}

* trim voltages about vc, which carries the whole full-scale current at every code
Rtop vdd vc {6k*res_scale}
Rta vc vta {23k*res_scale}
Rtb vc vtb {23k*res_scale}
* hold the trim voltages against the kick of the trim pair at each clock edge
Cta vta vss {30f*cap_scale}
Ctb vtb vss {30f*cap_scale}
Cvc vc vss {40f*cap_scale}

* binary bank, each branch degenerated by its own resistor and steered to won or dumped into vc
* A branch's current is its resistor's drop of about 0.2 V over the resistor,
* so a threshold shift moves it by the shift over 0.2 V rather than
* exponentially, and the branches run near 0.1 uA a fin.
Ndac0 d0 ng s0 vss nmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ weight 1, 4 fins a unit
Rdac0 s0 vss {500k*res_scale}
Non0 won trim0 d0 vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ 0.4 uA, a small drop
Ndump0 vc trim0b d0 vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ matches Non0
Ndac1 d1 ng s1 vss nmos_lvt l=20n nfin=8 asej={8*27n*34n} adej={8*27n*34n} psej={2*(8*27n+34n)} pdej={2*(8*27n+34n)} $ weight 2, 4 fins a unit
Rdac1 s1 vss {250k*res_scale}
Non1 won trim1 d1 vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ 0.8 uA, a small drop
Ndump1 vc trim1b d1 vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ matches Non1
Ndac2 d2 ng s2 vss nmos_lvt l=20n nfin=16 asej={16*27n*34n} adej={16*27n*34n} psej={2*(16*27n+34n)} pdej={2*(16*27n+34n)} $ weight 4, 4 fins a unit
Rdac2 s2 vss {125k*res_scale}
Non2 won trim2 d2 vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ 1.6 uA, a small drop
Ndump2 vc trim2b d2 vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ matches Non2
Ndac3 d3 ng s3 vss nmos_lvt l=20n nfin=32 asej={32*27n*34n} adej={32*27n*34n} psej={2*(32*27n+34n)} pdej={2*(32*27n+34n)} $ weight 8, 4 fins a unit
Rdac3 s3 vss {62.5k*res_scale}
Non3 won trim3 d3 vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ 3.2 uA, a small drop
Ndump3 vc trim3b d3 vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ matches Non3
Ndac4 d4 ng s4 vss nmos_lvt l=20n nfin=64 asej={64*27n*34n} adej={64*27n*34n} psej={2*(64*27n+34n)} pdej={2*(64*27n+34n)} $ weight 16, 4 fins a unit
Rdac4 s4 vss {31.25k*res_scale}
Non4 won trim4 d4 vss nmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ 6.4 uA, a small drop
Ndump4 vc trim4b d4 vss nmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ matches Non4
* A positive code sinks from vta, so vtb sits above vta and inp needs more drive to win.
Nsign_a vta trim5b won vss nmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ carries up to 12 uA
Nsign_b vtb trim5 won vss nmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ matches Nsign_a

* inner wire loads
Cw_tail tail vss {0.15f*cap_scale*wire_scale}
Cw_atail atail vss {0.15f*cap_scale*wire_scale}
Cw_xp xp vss {0.15f*cap_scale*wire_scale}
Cw_xn xn vss {0.15f*cap_scale*wire_scale}
Cw_lp lp vss {0.15f*cap_scale*wire_scale}
Cw_ln ln vss {0.15f*cap_scale*wire_scale}
Cw_qi qi vss {0.15f*cap_scale*wire_scale}
Cw_qbi qbi vss {0.15f*cap_scale*wire_scale}
Cw_sq sq vss {0.15f*cap_scale*wire_scale}
Cw_sqb sqb vss {0.15f*cap_scale*wire_scale}
Cw_qhold qhold vss {0.15f*cap_scale*wire_scale}
Cw_trim5b trim5b vss {0.15f*cap_scale*wire_scale}
Cw_trim4b trim4b vss {0.15f*cap_scale*wire_scale}
Cw_trim3b trim3b vss {0.15f*cap_scale*wire_scale}
Cw_trim2b trim2b vss {0.15f*cap_scale*wire_scale}
Cw_trim1b trim1b vss {0.15f*cap_scale*wire_scale}
Cw_trim0b trim0b vss {0.15f*cap_scale*wire_scale}
Cw_vc vc vss {0.15f*cap_scale*wire_scale}
Cw_vta vta vss {0.15f*cap_scale*wire_scale}
Cw_vtb vtb vss {0.15f*cap_scale*wire_scale}

Cw_enb enb vss {0.15f*cap_scale*wire_scale}
Cw_rtop rtop vss {0.15f*cap_scale*wire_scale}
Cw_ng ng vss {0.15f*cap_scale*wire_scale}
Cw_sr sr vss {0.15f*cap_scale*wire_scale}
Cw_s0 s0 vss {0.15f*cap_scale*wire_scale}
Cw_s1 s1 vss {0.15f*cap_scale*wire_scale}
Cw_s2 s2 vss {0.15f*cap_scale*wire_scale}
Cw_s3 s3 vss {0.15f*cap_scale*wire_scale}
Cw_s4 s4 vss {0.15f*cap_scale*wire_scale}
Cw_won won vss {0.15f*cap_scale*wire_scale}
Cw_d0 d0 vss {0.15f*cap_scale*wire_scale}
Cw_d1 d1 vss {0.15f*cap_scale*wire_scale}
Cw_d2 d2 vss {0.15f*cap_scale*wire_scale}
Cw_d3 d3 vss {0.15f*cap_scale*wire_scale}
Cw_d4 d4 vss {0.15f*cap_scale*wire_scale}
.ends slicer
