* StrongARM slicer with SR latch and offset trim

.subckt slicer inp inn clk q qb trim5 trim4 trim3 trim2 trim1 trim0 nb_trim vdd vss

* tail and input pair
Ntail tail clk vss vss nmos_slvt l=20n nfin=20 asej={20*27n*34n} adej={20*27n*34n} psej={2*(20*27n+34n)} pdej={2*(20*27n+34n)} $ sets the integration current, so clock-to-q
Npair_p xp inp tail vss nmos_slvt l=20n nfin=10 asej={10*27n*34n} adej={10*27n*34n} psej={2*(10*27n+34n)} pdej={2*(10*27n+34n)} $ gm against the trim unit, Cgd against kickback
Npair_n xn inn tail vss nmos_slvt l=20n nfin=10 asej={10*27n*34n} adej={10*27n*34n} psej={2*(10*27n+34n)} pdej={2*(10*27n+34n)} $ matches Npair_p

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
Npset_a q lp vdd vdd pmos_slvt l=20n nfin=6 asej={6*27n*34n} adej={6*27n*34n} psej={2*(6*27n+34n)} pdej={2*(6*27n+34n)} $ lifts the 4 fF of q
Npset_b q qb vdd vdd pmos_slvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ holds q
Nset_a sq lp vss vss nmos_slvt l=20n nfin=8 asej={8*27n*34n} adej={8*27n*34n} psej={2*(8*27n+34n)} pdej={2*(8*27n+34n)} $ lp device at the bottom
Nset_b q qb sq vss nmos_slvt l=20n nfin=8 asej={8*27n*34n} adej={8*27n*34n} psej={2*(8*27n+34n)} pdej={2*(8*27n+34n)} $ feedback on top
Npreset_a qb ln vdd vdd pmos_slvt l=20n nfin=6 asej={6*27n*34n} adej={6*27n*34n} psej={2*(6*27n+34n)} pdej={2*(6*27n+34n)} $ same load on ln as on lp
Npreset_b qb q vdd vdd pmos_slvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ holds qb
Nreset_a sqb ln vss vss nmos_slvt l=20n nfin=8 asej={8*27n*34n} adej={8*27n*34n} psej={2*(8*27n+34n)} pdej={2*(8*27n+34n)} $ ln device at the bottom
Nreset_b qb q sqb vss nmos_slvt l=20n nfin=6 asej={6*27n*34n} adej={6*27n*34n} psej={2*(6*27n+34n)} pdej={2*(6*27n+34n)} $ feedback on top, qb carries 0.5 fF only

* sign complement
Npsign trim5b trim5 vdd vdd pmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ minimum, static
Nsign trim5b trim5 vss vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ minimum, static

* trim reference, 1/12 of the nb_trim unit
Ntref tref_p nb_trim vss vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ 10 uA from the bias line
Nptref_d tref_p tref_p vdd vdd pmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ divides by 4
Nptref_m ntrim tref_p vdd vdd pmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ 2.5 uA
Ntref_d ntrim ntrim vss vss nmos_lvt l=20n nfin=3 asej={3*27n*34n} adej={3*27n*34n} psej={2*(3*27n+34n)} pdej={2*(3*27n+34n)} $ 0.83 uA a fin
* hold ntrim still against the kick of the trim branches at each clock edge
Ctrim ntrim vss {100f*cap_scale}

* steer the trim gate line to one bank, the other bank's gates to vss
Nsel_p ntrim trim5 ntrim_p vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ static pass gate
Npsel_p ntrim trim5b ntrim_p vdd pmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ static pass gate
Noff_p ntrim_p trim5b vss vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ turns the idle bank off
Ctrim_p ntrim_p vss {50f*cap_scale}
Nsel_n ntrim trim5b ntrim_n vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ static pass gate
Npsel_n ntrim trim5 ntrim_n vdd pmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ static pass gate
Noff_n ntrim_n trim5 vss vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ turns the idle bank off
Ctrim_n ntrim_n vss {50f*cap_scale}

* trim banks, identical on both sides so that X sees the same load whatever the sign
Nbit0_p xp trim0 s0p vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ keeps the branch on as X falls
Ndac0_p s0p ntrim_p foot vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ weight 1
Nbit1_p xp trim1 s1p vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ keeps the branch on as X falls
Ndac1_p s1p ntrim_p foot vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ weight 2
Nbit2_p xp trim2 s2p vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ keeps the branch on as X falls
Ndac2_p s2p ntrim_p foot vss nmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ weight 4
Nbit3_p xp trim3 s3p vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ keeps the branch on as X falls
Ndac3_p s3p ntrim_p foot vss nmos_lvt l=20n nfin=8 asej={8*27n*34n} adej={8*27n*34n} psej={2*(8*27n+34n)} pdej={2*(8*27n+34n)} $ weight 8
Nbit4_p xp trim4 s4p vss nmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ keeps the branch on as X falls
Ndac4_p s4p ntrim_p foot vss nmos_lvt l=20n nfin=16 asej={16*27n*34n} adej={16*27n*34n} psej={2*(16*27n+34n)} pdej={2*(16*27n+34n)} $ weight 16
Nbit0_n xn trim0 s0n vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ keeps the branch on as X falls
Ndac0_n s0n ntrim_n foot vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ weight 1
Nbit1_n xn trim1 s1n vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ keeps the branch on as X falls
Ndac1_n s1n ntrim_n foot vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ weight 2
Nbit2_n xn trim2 s2n vss nmos_lvt l=20n nfin=1 asej={1*27n*34n} adej={1*27n*34n} psej={2*(1*27n+34n)} pdej={2*(1*27n+34n)} $ keeps the branch on as X falls
Ndac2_n s2n ntrim_n foot vss nmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ weight 4
Nbit3_n xn trim3 s3n vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ keeps the branch on as X falls
Ndac3_n s3n ntrim_n foot vss nmos_lvt l=20n nfin=8 asej={8*27n*34n} adej={8*27n*34n} psej={2*(8*27n+34n)} pdej={2*(8*27n+34n)} $ weight 8
Nbit4_n xn trim4 s4n vss nmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ keeps the branch on as X falls
Ndac4_n s4n ntrim_n foot vss nmos_lvt l=20n nfin=16 asej={16*27n*34n} adej={16*27n*34n} psej={2*(16*27n+34n)} pdej={2*(16*27n+34n)} $ weight 16
Nfoot foot clk vss vss nmos_lvt l=20n nfin=8 asej={8*27n*34n} adej={8*27n*34n} psej={2*(8*27n+34n)} pdej={2*(8*27n+34n)} $ gates the trim current with the clock

* inner wire loads
Cw_tail tail vss {0.15f*cap_scale*wire_scale}
Cw_xp xp vss {0.15f*cap_scale*wire_scale}
Cw_xn xn vss {0.15f*cap_scale*wire_scale}
Cw_lp lp vss {0.15f*cap_scale*wire_scale}
Cw_ln ln vss {0.15f*cap_scale*wire_scale}
Cw_sq sq vss {0.15f*cap_scale*wire_scale}
Cw_sqb sqb vss {0.15f*cap_scale*wire_scale}
Cw_trim5b trim5b vss {0.15f*cap_scale*wire_scale}
Cw_foot foot vss {0.15f*cap_scale*wire_scale}
Cw_tref_p tref_p vss {0.15f*cap_scale*wire_scale}
Cw_ntrim ntrim vss {0.15f*cap_scale*wire_scale}
Cw_ntrim_p ntrim_p vss {0.15f*cap_scale*wire_scale}
Cw_ntrim_n ntrim_n vss {0.15f*cap_scale*wire_scale}
Cw_s0p s0p vss {0.15f*cap_scale*wire_scale}
Cw_s1p s1p vss {0.15f*cap_scale*wire_scale}
Cw_s2p s2p vss {0.15f*cap_scale*wire_scale}
Cw_s3p s3p vss {0.15f*cap_scale*wire_scale}
Cw_s4p s4p vss {0.15f*cap_scale*wire_scale}
Cw_s0n s0n vss {0.15f*cap_scale*wire_scale}
Cw_s1n s1n vss {0.15f*cap_scale*wire_scale}
Cw_s2n s2n vss {0.15f*cap_scale*wire_scale}
Cw_s3n s3n vss {0.15f*cap_scale*wire_scale}
Cw_s4n s4n vss {0.15f*cap_scale*wire_scale}

.ends slicer
