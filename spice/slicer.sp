* StrongARM slicer with SR latch, output buffers and offset trim

.subckt slicer inp inn clk q qb trim5 trim4 trim3 trim2 trim1 trim0 nb_trim park vdd vss

* tail and input pair
Ntail tail clk vss vss nmos_slvt l=20n nfin=20 asej={20*27n*34n} adej={20*27n*34n} psej={2*(20*27n+34n)} pdej={2*(20*27n+34n)} $ sets the integration current, so clock-to-q
Npair_p xp inp tail vss nmos_slvt l=20n nfin=10 asej={10*27n*34n} adej={10*27n*34n} psej={2*(10*27n+34n)} pdej={2*(10*27n+34n)} $ gm against noise, Cgd against kickback
Npair_n xn inn tail vss nmos_slvt l=20n nfin=10 asej={10*27n*34n} adej={10*27n*34n} psej={2*(10*27n+34n)} pdej={2*(10*27n+34n)} $ matches Npair_p

* trim pair, gates on the trim voltages
Natail atail clk vss vss nmos_slvt l=20n nfin=12 asej={12*27n*34n} adej={12*27n*34n} psej={2*(12*27n+34n)} pdej={2*(12*27n+34n)} $ same current density as Ntail
Naux_p xp vta atail vss nmos_slvt l=20n nfin=6 asej={6*27n*34n} adej={6*27n*34n} psej={2*(6*27n+34n)} pdej={2*(6*27n+34n)} $ gm ratio to the input pair sets the step
Naux_n xn vtb atail vss nmos_slvt l=20n nfin=6 asej={6*27n*34n} adej={6*27n*34n} psej={2*(6*27n+34n)} pdej={2*(6*27n+34n)} $ matches Naux_p

* regeneration
Ncross_p lp ln xp vss nmos_slvt l=20n nfin=8 asej={8*27n*34n} adej={8*27n*34n} psej={2*(8*27n+34n)} pdej={2*(8*27n+34n)} $ regeneration gain
Ncross_n ln lp xn vss nmos_slvt l=20n nfin=8 asej={8*27n*34n} adej={8*27n*34n} psej={2*(8*27n+34n)} pdej={2*(8*27n+34n)} $ matches Ncross_p
Npcross_p lp ln vdd vdd pmos_slvt l=20n nfin=6 asej={6*27n*34n} adej={6*27n*34n} psej={2*(6*27n+34n)} pdej={2*(6*27n+34n)} $ pulls the losing side back to vdd
Npcross_n ln lp vdd vdd pmos_slvt l=20n nfin=6 asej={6*27n*34n} adej={6*27n*34n} psej={2*(6*27n+34n)} pdej={2*(6*27n+34n)} $ matches Npcross_p

* precharge while the clock is low
Nppre_lp lp clk vdd vdd pmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ restores lp in half a period at ss
Nppre_ln ln clk vdd vdd pmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ matches Nppre_lp
Nppre_xp xp clk vdd vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ X only needs resetting
Nppre_xn xn clk vdd vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ matches Nppre_xp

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

* trim unit, nb_trim divided by 10 twice into ntrim, mirrored once more into ptrim
Ntref tref_p nb_trim vss vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ 10 uA from the bias line
Nptref_d tref_p tref_p vdd vdd pmos_lvt l=20n nfin=160 asej={160*27n*34n} adej={160*27n*34n} psej={2*(160*27n+34n)} pdej={2*(160*27n+34n)} $ 10 uA, wide because a threshold shift moves a weak-inversion current exponentially
Nptref_m ntrim tref_p vdd vdd pmos_lvt l=20n nfin=16 asej={16*27n*34n} adej={16*27n*34n} psej={2*(16*27n+34n)} pdej={2*(16*27n+34n)} $ 1 uA, a tenth of Nptref_d
Ntrim_d ntrim ntrim vss vss nmos_lvt l=20n nfin=160 asej={160*27n*34n} adej={160*27n*34n} psej={2*(160*27n+34n)} pdej={2*(160*27n+34n)} $ 1 uA, 16 fins for each 0.1 uA unit as in the banks
Ntrim_m ptrim ntrim vss vss nmos_lvt l=20n nfin=16 asej={16*27n*34n} adej={16*27n*34n} psej={2*(16*27n+34n)} pdej={2*(16*27n+34n)} $ 0.1 uA, one unit
Nptrim_d ptrim ptrim vdd vdd pmos_lvt l=20n nfin=16 asej={16*27n*34n} adej={16*27n*34n} psej={2*(16*27n+34n)} pdej={2*(16*27n+34n)} $ 0.1 uA, one unit

* trim voltages about vc, 0.71 vdd to sit near the CTLE common mode
Rtop vdd vc {40k*res_scale}
Rbot vc vss {100k*res_scale}
Rta vc vta {12.5k*res_scale}
Rtb vc vtb {12.5k*res_scale}
* hold the trim voltages against the kick of the trim pair at each clock edge
Cta vta vss {40f*cap_scale}
Ctb vtb vss {40f*cap_scale}
Cvc vc vss {40f*cap_scale}

* push-pull binary banks, sourcing into one trim node and sinking from the other
* The bit switches are rvt because lvt switches, off at code 0, leaked enough at
* 125 C to shift codes +0 and -0 apart by 0.9 mV.
Npdac0 p0 ptrim vdd vdd pmos_lvt l=20n nfin=16 asej={16*27n*34n} adej={16*27n*34n} psej={2*(16*27n+34n)} pdej={2*(16*27n+34n)} $ weight 1, 16 fins a unit
Npbit0 psum trim0b p0 vdd pmos_rvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ rvt, leaks little at 125 C
Nndac0 n0 ntrim vss vss nmos_lvt l=20n nfin=16 asej={16*27n*34n} adej={16*27n*34n} psej={2*(16*27n+34n)} pdej={2*(16*27n+34n)} $ weight 1, 16 fins a unit
Nnbit0 nsum trim0 n0 vss nmos_rvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ rvt, leaks little at 125 C
Npdac1 p1 ptrim vdd vdd pmos_lvt l=20n nfin=32 asej={32*27n*34n} adej={32*27n*34n} psej={2*(32*27n+34n)} pdej={2*(32*27n+34n)} $ weight 2, 16 fins a unit
Npbit1 psum trim1b p1 vdd pmos_rvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ rvt, leaks little at 125 C
Nndac1 n1 ntrim vss vss nmos_lvt l=20n nfin=32 asej={32*27n*34n} adej={32*27n*34n} psej={2*(32*27n+34n)} pdej={2*(32*27n+34n)} $ weight 2, 16 fins a unit
Nnbit1 nsum trim1 n1 vss nmos_rvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ rvt, leaks little at 125 C
Npdac2 p2 ptrim vdd vdd pmos_lvt l=20n nfin=64 asej={64*27n*34n} adej={64*27n*34n} psej={2*(64*27n+34n)} pdej={2*(64*27n+34n)} $ weight 4, 16 fins a unit
Npbit2 psum trim2b p2 vdd pmos_rvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ rvt, leaks little at 125 C
Nndac2 n2 ntrim vss vss nmos_lvt l=20n nfin=64 asej={64*27n*34n} adej={64*27n*34n} psej={2*(64*27n+34n)} pdej={2*(64*27n+34n)} $ weight 4, 16 fins a unit
Nnbit2 nsum trim2 n2 vss nmos_rvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ rvt, leaks little at 125 C
Npdac3 p3 ptrim vdd vdd pmos_lvt l=20n nfin=128 asej={128*27n*34n} adej={128*27n*34n} psej={2*(128*27n+34n)} pdej={2*(128*27n+34n)} $ weight 8, 16 fins a unit
Npbit3 psum trim3b p3 vdd pmos_rvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ rvt, leaks little at 125 C
Nndac3 n3 ntrim vss vss nmos_lvt l=20n nfin=128 asej={128*27n*34n} adej={128*27n*34n} psej={2*(128*27n+34n)} pdej={2*(128*27n+34n)} $ weight 8, 16 fins a unit
Nnbit3 nsum trim3 n3 vss nmos_rvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ rvt, leaks little at 125 C
Npdac4 p4 ptrim vdd vdd pmos_lvt l=20n nfin=256 asej={256*27n*34n} adej={256*27n*34n} psej={2*(256*27n+34n)} pdej={2*(256*27n+34n)} $ weight 16, 16 fins a unit
Npbit4 psum trim4b p4 vdd pmos_rvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ rvt, leaks little at 125 C
Nndac4 n4 ntrim vss vss nmos_lvt l=20n nfin=256 asej={256*27n*34n} adej={256*27n*34n} psej={2*(256*27n+34n)} pdej={2*(256*27n+34n)} $ weight 16, 16 fins a unit
Nnbit4 nsum trim4 n4 vss nmos_rvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ rvt, leaks little at 125 C
* A positive code raises vtb above vta, so inp needs more drive to win.
Npsign_b vtb trim5 psum vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ sign switch
Npsign_a vta trim5b psum vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ sign switch
Nsign_a vta trim5b nsum vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ sign switch
Nsign_b vtb trim5 nsum vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ sign switch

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
Cw_tref_p tref_p vss {0.15f*cap_scale*wire_scale}
Cw_ntrim ntrim vss {0.15f*cap_scale*wire_scale}
Cw_ptrim ptrim vss {0.15f*cap_scale*wire_scale}
Cw_vc vc vss {0.15f*cap_scale*wire_scale}
Cw_vta vta vss {0.15f*cap_scale*wire_scale}
Cw_vtb vtb vss {0.15f*cap_scale*wire_scale}
Cw_psum psum vss {0.15f*cap_scale*wire_scale}
Cw_nsum nsum vss {0.15f*cap_scale*wire_scale}
Cw_p0 p0 vss {0.15f*cap_scale*wire_scale}
Cw_p1 p1 vss {0.15f*cap_scale*wire_scale}
Cw_p2 p2 vss {0.15f*cap_scale*wire_scale}
Cw_p3 p3 vss {0.15f*cap_scale*wire_scale}
Cw_p4 p4 vss {0.15f*cap_scale*wire_scale}
Cw_n0 n0 vss {0.15f*cap_scale*wire_scale}
Cw_n1 n1 vss {0.15f*cap_scale*wire_scale}
Cw_n2 n2 vss {0.15f*cap_scale*wire_scale}
Cw_n3 n3 vss {0.15f*cap_scale*wire_scale}
Cw_n4 n4 vss {0.15f*cap_scale*wire_scale}

.ends slicer
