* Phase interpolator, 16 tangent-law cells

.subckt pi i_p i_n q_p q_n sgn_i sgn_q th15 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 outp outn nb_pi vdd vss

* loads
Rlp vdd outp {300*res_scale} $ 0.3 V switched swing for the converter
Rln vdd outn {300*res_scale}
Csp outp vss {40f*cap_scale} $ shaping, output pole near 8 GHz rounds the sum of I and Q
Csn outn vss {40f*cap_scale}

* sign bits swap the inputs of each pair
Nsgnibn sgn_ib sgn_i vss vss nmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ complement, switches with the pin so no cell is left without a path
Nsgnibp sgn_ib sgn_i vdd vdd pmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ complement, switches with the pin so no cell is left without a path
Nsgnqbn sgn_qb sgn_q vss vss nmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ complement, switches with the pin so no cell is left without a path
Nsgnqbp sgn_qb sgn_q vdd vdd pmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ complement, switches with the pin so no cell is left without a path
Ntgi_psn gi_p sgn_ib i_p vss nmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ helps the p device at the top of the input swing
Ntgi_psp gi_p sgn_i i_p vdd pmos_lvt l=20n nfin=12 asej={12*27n*34n} adej={12*27n*34n} psej={2*(12*27n+34n)} pdej={2*(12*27n+34n)} $ carries the input near 0.5 V, its pole with the pair gate lies far above 8 GHz
Ntgi_pxn gi_p sgn_i i_n vss nmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ helps the p device at the top of the input swing
Ntgi_pxp gi_p sgn_ib i_n vdd pmos_lvt l=20n nfin=12 asej={12*27n*34n} adej={12*27n*34n} psej={2*(12*27n+34n)} pdej={2*(12*27n+34n)} $ carries the input near 0.5 V, its pole with the pair gate lies far above 8 GHz
Ntgi_nsn gi_n sgn_ib i_n vss nmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ helps the p device at the top of the input swing
Ntgi_nsp gi_n sgn_i i_n vdd pmos_lvt l=20n nfin=12 asej={12*27n*34n} adej={12*27n*34n} psej={2*(12*27n+34n)} pdej={2*(12*27n+34n)} $ carries the input near 0.5 V, its pole with the pair gate lies far above 8 GHz
Ntgi_nxn gi_n sgn_i i_p vss nmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ helps the p device at the top of the input swing
Ntgi_nxp gi_n sgn_ib i_p vdd pmos_lvt l=20n nfin=12 asej={12*27n*34n} adej={12*27n*34n} psej={2*(12*27n+34n)} pdej={2*(12*27n+34n)} $ carries the input near 0.5 V, its pole with the pair gate lies far above 8 GHz
Ntgq_psn gq_p sgn_qb q_p vss nmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ helps the p device at the top of the input swing
Ntgq_psp gq_p sgn_q q_p vdd pmos_lvt l=20n nfin=12 asej={12*27n*34n} adej={12*27n*34n} psej={2*(12*27n+34n)} pdej={2*(12*27n+34n)} $ carries the input near 0.5 V, its pole with the pair gate lies far above 8 GHz
Ntgq_pxn gq_p sgn_q q_n vss nmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ helps the p device at the top of the input swing
Ntgq_pxp gq_p sgn_qb q_n vdd pmos_lvt l=20n nfin=12 asej={12*27n*34n} adej={12*27n*34n} psej={2*(12*27n+34n)} pdej={2*(12*27n+34n)} $ carries the input near 0.5 V, its pole with the pair gate lies far above 8 GHz
Ntgq_nsn gq_n sgn_qb q_n vss nmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ helps the p device at the top of the input swing
Ntgq_nsp gq_n sgn_q q_n vdd pmos_lvt l=20n nfin=12 asej={12*27n*34n} adej={12*27n*34n} psej={2*(12*27n+34n)} pdej={2*(12*27n+34n)} $ carries the input near 0.5 V, its pole with the pair gate lies far above 8 GHz
Ntgq_nxn gq_n sgn_q q_p vss nmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ helps the p device at the top of the input swing
Ntgq_nxp gq_n sgn_qb q_p vdd pmos_lvt l=20n nfin=12 asej={12*27n*34n} adej={12*27n*34n} psej={2*(12*27n+34n)} pdej={2*(12*27n+34n)} $ carries the input near 0.5 V, its pole with the pair gate lies far above 8 GHz

* input pairs
Nip outn gi_p ci vss nmos_slvt l=20n nfin=80 asej={80*27n*34n} adej={80*27n*34n} psej={2*(80*27n+34n)} pdej={2*(80*27n+34n)} $ switches fully at 1 mA yet keeps the code-dependent gate load on refbuf small
Nin outp gi_n ci vss nmos_slvt l=20n nfin=80 asej={80*27n*34n} adej={80*27n*34n} psej={2*(80*27n+34n)} pdej={2*(80*27n+34n)} $ matches Nip
Nqp outn gq_p cq vss nmos_slvt l=20n nfin=80 asej={80*27n*34n} adej={80*27n*34n} psej={2*(80*27n+34n)} pdej={2*(80*27n+34n)} $ matches Nip
Nqn outp gq_n cq vss nmos_slvt l=20n nfin=80 asej={80*27n*34n} adej={80*27n*34n} psej={2*(80*27n+34n)} pdej={2*(80*27n+34n)} $ matches Nip

* cell 0, 9 fins
Nthb0n thb0 th0 vss vss nmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ complement, switches with the pin so no cell is left without a path
Nthb0p thb0 th0 vdd vdd pmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ complement, switches with the pin so no cell is left without a path
Ncell0 c0 nb_pi vss vss nmos_lvt l=20n nfin=9 asej={9*27n*34n} adej={9*27n*34n} psej={2*(9*27n+34n)} pdej={2*(9*27n+34n)} $ tangent-law weight at 10 uA a fin
Nq0 c0 th0 cq vss nmos_lvt l=20n nfin=18 asej={18*27n*34n} adej={18*27n*34n} psej={2*(18*27n+34n)} pdej={2*(18*27n+34n)} $ steers to Q with a small drop
Ni0 c0 thb0 ci vss nmos_lvt l=20n nfin=18 asej={18*27n*34n} adej={18*27n*34n} psej={2*(18*27n+34n)} pdej={2*(18*27n+34n)} $ steers to I with a small drop

* cell 1, 8 fins
Nthb1n thb1 th1 vss vss nmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ complement, switches with the pin so no cell is left without a path
Nthb1p thb1 th1 vdd vdd pmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ complement, switches with the pin so no cell is left without a path
Ncell1 c1 nb_pi vss vss nmos_lvt l=20n nfin=8 asej={8*27n*34n} adej={8*27n*34n} psej={2*(8*27n+34n)} pdej={2*(8*27n+34n)} $ tangent-law weight at 10 uA a fin
Nq1 c1 th1 cq vss nmos_lvt l=20n nfin=16 asej={16*27n*34n} adej={16*27n*34n} psej={2*(16*27n+34n)} pdej={2*(16*27n+34n)} $ steers to Q with a small drop
Ni1 c1 thb1 ci vss nmos_lvt l=20n nfin=16 asej={16*27n*34n} adej={16*27n*34n} psej={2*(16*27n+34n)} pdej={2*(16*27n+34n)} $ steers to I with a small drop

* cell 2, 7 fins
Nthb2n thb2 th2 vss vss nmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ complement, switches with the pin so no cell is left without a path
Nthb2p thb2 th2 vdd vdd pmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ complement, switches with the pin so no cell is left without a path
Ncell2 c2 nb_pi vss vss nmos_lvt l=20n nfin=7 asej={7*27n*34n} adej={7*27n*34n} psej={2*(7*27n+34n)} pdej={2*(7*27n+34n)} $ tangent-law weight at 10 uA a fin
Nq2 c2 th2 cq vss nmos_lvt l=20n nfin=14 asej={14*27n*34n} adej={14*27n*34n} psej={2*(14*27n+34n)} pdej={2*(14*27n+34n)} $ steers to Q with a small drop
Ni2 c2 thb2 ci vss nmos_lvt l=20n nfin=14 asej={14*27n*34n} adej={14*27n*34n} psej={2*(14*27n+34n)} pdej={2*(14*27n+34n)} $ steers to I with a small drop

* cell 3, 6 fins
Nthb3n thb3 th3 vss vss nmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ complement, switches with the pin so no cell is left without a path
Nthb3p thb3 th3 vdd vdd pmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ complement, switches with the pin so no cell is left without a path
Ncell3 c3 nb_pi vss vss nmos_lvt l=20n nfin=6 asej={6*27n*34n} adej={6*27n*34n} psej={2*(6*27n+34n)} pdej={2*(6*27n+34n)} $ tangent-law weight at 10 uA a fin
Nq3 c3 th3 cq vss nmos_lvt l=20n nfin=12 asej={12*27n*34n} adej={12*27n*34n} psej={2*(12*27n+34n)} pdej={2*(12*27n+34n)} $ steers to Q with a small drop
Ni3 c3 thb3 ci vss nmos_lvt l=20n nfin=12 asej={12*27n*34n} adej={12*27n*34n} psej={2*(12*27n+34n)} pdej={2*(12*27n+34n)} $ steers to I with a small drop

* cell 4, 6 fins
Nthb4n thb4 th4 vss vss nmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ complement, switches with the pin so no cell is left without a path
Nthb4p thb4 th4 vdd vdd pmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ complement, switches with the pin so no cell is left without a path
Ncell4 c4 nb_pi vss vss nmos_lvt l=20n nfin=6 asej={6*27n*34n} adej={6*27n*34n} psej={2*(6*27n+34n)} pdej={2*(6*27n+34n)} $ tangent-law weight at 10 uA a fin
Nq4 c4 th4 cq vss nmos_lvt l=20n nfin=12 asej={12*27n*34n} adej={12*27n*34n} psej={2*(12*27n+34n)} pdej={2*(12*27n+34n)} $ steers to Q with a small drop
Ni4 c4 thb4 ci vss nmos_lvt l=20n nfin=12 asej={12*27n*34n} adej={12*27n*34n} psej={2*(12*27n+34n)} pdej={2*(12*27n+34n)} $ steers to I with a small drop

* cell 5, 6 fins
Nthb5n thb5 th5 vss vss nmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ complement, switches with the pin so no cell is left without a path
Nthb5p thb5 th5 vdd vdd pmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ complement, switches with the pin so no cell is left without a path
Ncell5 c5 nb_pi vss vss nmos_lvt l=20n nfin=6 asej={6*27n*34n} adej={6*27n*34n} psej={2*(6*27n+34n)} pdej={2*(6*27n+34n)} $ tangent-law weight at 10 uA a fin
Nq5 c5 th5 cq vss nmos_lvt l=20n nfin=12 asej={12*27n*34n} adej={12*27n*34n} psej={2*(12*27n+34n)} pdej={2*(12*27n+34n)} $ steers to Q with a small drop
Ni5 c5 thb5 ci vss nmos_lvt l=20n nfin=12 asej={12*27n*34n} adej={12*27n*34n} psej={2*(12*27n+34n)} pdej={2*(12*27n+34n)} $ steers to I with a small drop

* cell 6, 5 fins
Nthb6n thb6 th6 vss vss nmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ complement, switches with the pin so no cell is left without a path
Nthb6p thb6 th6 vdd vdd pmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ complement, switches with the pin so no cell is left without a path
Ncell6 c6 nb_pi vss vss nmos_lvt l=20n nfin=5 asej={5*27n*34n} adej={5*27n*34n} psej={2*(5*27n+34n)} pdej={2*(5*27n+34n)} $ tangent-law weight at 10 uA a fin
Nq6 c6 th6 cq vss nmos_lvt l=20n nfin=10 asej={10*27n*34n} adej={10*27n*34n} psej={2*(10*27n+34n)} pdej={2*(10*27n+34n)} $ steers to Q with a small drop
Ni6 c6 thb6 ci vss nmos_lvt l=20n nfin=10 asej={10*27n*34n} adej={10*27n*34n} psej={2*(10*27n+34n)} pdej={2*(10*27n+34n)} $ steers to I with a small drop

* cell 7, 5 fins
Nthb7n thb7 th7 vss vss nmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ complement, switches with the pin so no cell is left without a path
Nthb7p thb7 th7 vdd vdd pmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ complement, switches with the pin so no cell is left without a path
Ncell7 c7 nb_pi vss vss nmos_lvt l=20n nfin=5 asej={5*27n*34n} adej={5*27n*34n} psej={2*(5*27n+34n)} pdej={2*(5*27n+34n)} $ tangent-law weight at 10 uA a fin
Nq7 c7 th7 cq vss nmos_lvt l=20n nfin=10 asej={10*27n*34n} adej={10*27n*34n} psej={2*(10*27n+34n)} pdej={2*(10*27n+34n)} $ steers to Q with a small drop
Ni7 c7 thb7 ci vss nmos_lvt l=20n nfin=10 asej={10*27n*34n} adej={10*27n*34n} psej={2*(10*27n+34n)} pdej={2*(10*27n+34n)} $ steers to I with a small drop

* cell 8, 5 fins
Nthb8n thb8 th8 vss vss nmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ complement, switches with the pin so no cell is left without a path
Nthb8p thb8 th8 vdd vdd pmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ complement, switches with the pin so no cell is left without a path
Ncell8 c8 nb_pi vss vss nmos_lvt l=20n nfin=5 asej={5*27n*34n} adej={5*27n*34n} psej={2*(5*27n+34n)} pdej={2*(5*27n+34n)} $ tangent-law weight at 10 uA a fin
Nq8 c8 th8 cq vss nmos_lvt l=20n nfin=10 asej={10*27n*34n} adej={10*27n*34n} psej={2*(10*27n+34n)} pdej={2*(10*27n+34n)} $ steers to Q with a small drop
Ni8 c8 thb8 ci vss nmos_lvt l=20n nfin=10 asej={10*27n*34n} adej={10*27n*34n} psej={2*(10*27n+34n)} pdej={2*(10*27n+34n)} $ steers to I with a small drop

* cell 9, 5 fins
Nthb9n thb9 th9 vss vss nmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ complement, switches with the pin so no cell is left without a path
Nthb9p thb9 th9 vdd vdd pmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ complement, switches with the pin so no cell is left without a path
Ncell9 c9 nb_pi vss vss nmos_lvt l=20n nfin=5 asej={5*27n*34n} adej={5*27n*34n} psej={2*(5*27n+34n)} pdej={2*(5*27n+34n)} $ tangent-law weight at 10 uA a fin
Nq9 c9 th9 cq vss nmos_lvt l=20n nfin=10 asej={10*27n*34n} adej={10*27n*34n} psej={2*(10*27n+34n)} pdej={2*(10*27n+34n)} $ steers to Q with a small drop
Ni9 c9 thb9 ci vss nmos_lvt l=20n nfin=10 asej={10*27n*34n} adej={10*27n*34n} psej={2*(10*27n+34n)} pdej={2*(10*27n+34n)} $ steers to I with a small drop

* cell 10, 6 fins
Nthb10n thb10 th10 vss vss nmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ complement, switches with the pin so no cell is left without a path
Nthb10p thb10 th10 vdd vdd pmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ complement, switches with the pin so no cell is left without a path
Ncell10 c10 nb_pi vss vss nmos_lvt l=20n nfin=6 asej={6*27n*34n} adej={6*27n*34n} psej={2*(6*27n+34n)} pdej={2*(6*27n+34n)} $ tangent-law weight at 10 uA a fin
Nq10 c10 th10 cq vss nmos_lvt l=20n nfin=12 asej={12*27n*34n} adej={12*27n*34n} psej={2*(12*27n+34n)} pdej={2*(12*27n+34n)} $ steers to Q with a small drop
Ni10 c10 thb10 ci vss nmos_lvt l=20n nfin=12 asej={12*27n*34n} adej={12*27n*34n} psej={2*(12*27n+34n)} pdej={2*(12*27n+34n)} $ steers to I with a small drop

* cell 11, 6 fins
Nthb11n thb11 th11 vss vss nmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ complement, switches with the pin so no cell is left without a path
Nthb11p thb11 th11 vdd vdd pmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ complement, switches with the pin so no cell is left without a path
Ncell11 c11 nb_pi vss vss nmos_lvt l=20n nfin=6 asej={6*27n*34n} adej={6*27n*34n} psej={2*(6*27n+34n)} pdej={2*(6*27n+34n)} $ tangent-law weight at 10 uA a fin
Nq11 c11 th11 cq vss nmos_lvt l=20n nfin=12 asej={12*27n*34n} adej={12*27n*34n} psej={2*(12*27n+34n)} pdej={2*(12*27n+34n)} $ steers to Q with a small drop
Ni11 c11 thb11 ci vss nmos_lvt l=20n nfin=12 asej={12*27n*34n} adej={12*27n*34n} psej={2*(12*27n+34n)} pdej={2*(12*27n+34n)} $ steers to I with a small drop

* cell 12, 6 fins
Nthb12n thb12 th12 vss vss nmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ complement, switches with the pin so no cell is left without a path
Nthb12p thb12 th12 vdd vdd pmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ complement, switches with the pin so no cell is left without a path
Ncell12 c12 nb_pi vss vss nmos_lvt l=20n nfin=6 asej={6*27n*34n} adej={6*27n*34n} psej={2*(6*27n+34n)} pdej={2*(6*27n+34n)} $ tangent-law weight at 10 uA a fin
Nq12 c12 th12 cq vss nmos_lvt l=20n nfin=12 asej={12*27n*34n} adej={12*27n*34n} psej={2*(12*27n+34n)} pdej={2*(12*27n+34n)} $ steers to Q with a small drop
Ni12 c12 thb12 ci vss nmos_lvt l=20n nfin=12 asej={12*27n*34n} adej={12*27n*34n} psej={2*(12*27n+34n)} pdej={2*(12*27n+34n)} $ steers to I with a small drop

* cell 13, 7 fins
Nthb13n thb13 th13 vss vss nmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ complement, switches with the pin so no cell is left without a path
Nthb13p thb13 th13 vdd vdd pmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ complement, switches with the pin so no cell is left without a path
Ncell13 c13 nb_pi vss vss nmos_lvt l=20n nfin=7 asej={7*27n*34n} adej={7*27n*34n} psej={2*(7*27n+34n)} pdej={2*(7*27n+34n)} $ tangent-law weight at 10 uA a fin
Nq13 c13 th13 cq vss nmos_lvt l=20n nfin=14 asej={14*27n*34n} adej={14*27n*34n} psej={2*(14*27n+34n)} pdej={2*(14*27n+34n)} $ steers to Q with a small drop
Ni13 c13 thb13 ci vss nmos_lvt l=20n nfin=14 asej={14*27n*34n} adej={14*27n*34n} psej={2*(14*27n+34n)} pdej={2*(14*27n+34n)} $ steers to I with a small drop

* cell 14, 8 fins
Nthb14n thb14 th14 vss vss nmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ complement, switches with the pin so no cell is left without a path
Nthb14p thb14 th14 vdd vdd pmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ complement, switches with the pin so no cell is left without a path
Ncell14 c14 nb_pi vss vss nmos_lvt l=20n nfin=8 asej={8*27n*34n} adej={8*27n*34n} psej={2*(8*27n+34n)} pdej={2*(8*27n+34n)} $ tangent-law weight at 10 uA a fin
Nq14 c14 th14 cq vss nmos_lvt l=20n nfin=16 asej={16*27n*34n} adej={16*27n*34n} psej={2*(16*27n+34n)} pdej={2*(16*27n+34n)} $ steers to Q with a small drop
Ni14 c14 thb14 ci vss nmos_lvt l=20n nfin=16 asej={16*27n*34n} adej={16*27n*34n} psej={2*(16*27n+34n)} pdej={2*(16*27n+34n)} $ steers to I with a small drop

* cell 15, 9 fins
Nthb15n thb15 th15 vss vss nmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ complement, switches with the pin so no cell is left without a path
Nthb15p thb15 th15 vdd vdd pmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ complement, switches with the pin so no cell is left without a path
Ncell15 c15 nb_pi vss vss nmos_lvt l=20n nfin=9 asej={9*27n*34n} adej={9*27n*34n} psej={2*(9*27n+34n)} pdej={2*(9*27n+34n)} $ tangent-law weight at 10 uA a fin
Nq15 c15 th15 cq vss nmos_lvt l=20n nfin=18 asej={18*27n*34n} adej={18*27n*34n} psej={2*(18*27n+34n)} pdej={2*(18*27n+34n)} $ steers to Q with a small drop
Ni15 c15 thb15 ci vss nmos_lvt l=20n nfin=18 asej={18*27n*34n} adej={18*27n*34n} psej={2*(18*27n+34n)} pdej={2*(18*27n+34n)} $ steers to I with a small drop

* inner wire loads
Cw_gi_p gi_p vss {0.15f*cap_scale*wire_scale}
Cw_gi_n gi_n vss {0.15f*cap_scale*wire_scale}
Cw_gq_p gq_p vss {0.15f*cap_scale*wire_scale}
Cw_gq_n gq_n vss {0.15f*cap_scale*wire_scale}
Cw_ci ci vss {0.15f*cap_scale*wire_scale}
Cw_cq cq vss {0.15f*cap_scale*wire_scale}
Cw_sgn_ib sgn_ib vss {0.15f*cap_scale*wire_scale}
Cw_sgn_qb sgn_qb vss {0.15f*cap_scale*wire_scale}
Cw_c0 c0 vss {0.15f*cap_scale*wire_scale}
Cw_c1 c1 vss {0.15f*cap_scale*wire_scale}
Cw_c2 c2 vss {0.15f*cap_scale*wire_scale}
Cw_c3 c3 vss {0.15f*cap_scale*wire_scale}
Cw_c4 c4 vss {0.15f*cap_scale*wire_scale}
Cw_c5 c5 vss {0.15f*cap_scale*wire_scale}
Cw_c6 c6 vss {0.15f*cap_scale*wire_scale}
Cw_c7 c7 vss {0.15f*cap_scale*wire_scale}
Cw_c8 c8 vss {0.15f*cap_scale*wire_scale}
Cw_c9 c9 vss {0.15f*cap_scale*wire_scale}
Cw_c10 c10 vss {0.15f*cap_scale*wire_scale}
Cw_c11 c11 vss {0.15f*cap_scale*wire_scale}
Cw_c12 c12 vss {0.15f*cap_scale*wire_scale}
Cw_c13 c13 vss {0.15f*cap_scale*wire_scale}
Cw_c14 c14 vss {0.15f*cap_scale*wire_scale}
Cw_c15 c15 vss {0.15f*cap_scale*wire_scale}
Cw_thb0 thb0 vss {0.15f*cap_scale*wire_scale}
Cw_thb1 thb1 vss {0.15f*cap_scale*wire_scale}
Cw_thb2 thb2 vss {0.15f*cap_scale*wire_scale}
Cw_thb3 thb3 vss {0.15f*cap_scale*wire_scale}
Cw_thb4 thb4 vss {0.15f*cap_scale*wire_scale}
Cw_thb5 thb5 vss {0.15f*cap_scale*wire_scale}
Cw_thb6 thb6 vss {0.15f*cap_scale*wire_scale}
Cw_thb7 thb7 vss {0.15f*cap_scale*wire_scale}
Cw_thb8 thb8 vss {0.15f*cap_scale*wire_scale}
Cw_thb9 thb9 vss {0.15f*cap_scale*wire_scale}
Cw_thb10 thb10 vss {0.15f*cap_scale*wire_scale}
Cw_thb11 thb11 vss {0.15f*cap_scale*wire_scale}
Cw_thb12 thb12 vss {0.15f*cap_scale*wire_scale}
Cw_thb13 thb13 vss {0.15f*cap_scale*wire_scale}
Cw_thb14 thb14 vss {0.15f*cap_scale*wire_scale}
Cw_thb15 thb15 vss {0.15f*cap_scale*wire_scale}

.ends pi
