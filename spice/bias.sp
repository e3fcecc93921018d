* Bias current mirrors

.subckt bias ibias pd nb_ctle nb_ref nb_pi nb_dl nb_trim vdd vss

* pd complement
Npdn pdb pd vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ static level, smallest device
Npdp pdb pd vdd vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ static level, smallest device

* reference and its copy into the p mirror
Nref_a ibias ibias sref vss nmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ stacked pair takes the reference at low output conductance
Nref_b sref ibias vss vss nmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ stacked with Nref_a
Ncopy_a pbias ibias scopy vss nmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ 1:1 with Nref_a
Ncopy_b scopy ibias vss vss nmos_lvt l=20n nfin=4 asej={4*27n*34n} adej={4*27n*34n} psej={2*(4*27n+34n)} pdej={2*(4*27n+34n)} $ 1:1 with Nref_b

* p mirror. The stacked slvt diode drops about vdd less the line voltage, so
* each source sees nearly the drain voltage of the diode it copies. There is no
* room for a cascode at 0.7 V, so the stacks keep the rest of the error small.
Npd_a pbias pbias spd vdd pmos_slvt l=20n nfin=8 asej={8*27n*34n} adej={8*27n*34n} psej={2*(8*27n+34n)} pdej={2*(8*27n+34n)} $ 8 fins a device puts Vsg near vdd - Vline
Npd_b spd pbias vdd vdd pmos_slvt l=20n nfin=8 asej={8*27n*34n} adej={8*27n*34n} psej={2*(8*27n+34n)} pdej={2*(8*27n+34n)} $ stacked with Npd_a to cut the pull of the drain on the current
Nsctle_a nb_ctle pbias ssctle vdd pmos_slvt l=20n nfin=8 asej={8*27n*34n} adej={8*27n*34n} psej={2*(8*27n+34n)} pdej={2*(8*27n+34n)} $ 1:1 with Npd_a
Nsctle_b ssctle pbias vdd vdd pmos_slvt l=20n nfin=8 asej={8*27n*34n} adej={8*27n*34n} psej={2*(8*27n+34n)} pdej={2*(8*27n+34n)} $ 1:1 with Npd_b
Nsref_a nb_ref pbias ssref vdd pmos_slvt l=20n nfin=8 asej={8*27n*34n} adej={8*27n*34n} psej={2*(8*27n+34n)} pdej={2*(8*27n+34n)} $ 1:1 with Npd_a
Nsref_b ssref pbias vdd vdd pmos_slvt l=20n nfin=8 asej={8*27n*34n} adej={8*27n*34n} psej={2*(8*27n+34n)} pdej={2*(8*27n+34n)} $ 1:1 with Npd_b
Nspi_a nb_pi pbias sspi vdd pmos_slvt l=20n nfin=8 asej={8*27n*34n} adej={8*27n*34n} psej={2*(8*27n+34n)} pdej={2*(8*27n+34n)} $ 1:1 with Npd_a
Nspi_b sspi pbias vdd vdd pmos_slvt l=20n nfin=8 asej={8*27n*34n} adej={8*27n*34n} psej={2*(8*27n+34n)} pdej={2*(8*27n+34n)} $ 1:1 with Npd_b
Nsdl_a nb_dl pbias ssdl vdd pmos_slvt l=20n nfin=8 asej={8*27n*34n} adej={8*27n*34n} psej={2*(8*27n+34n)} pdej={2*(8*27n+34n)} $ 1:1 with Npd_a
Nsdl_b ssdl pbias vdd vdd pmos_slvt l=20n nfin=8 asej={8*27n*34n} adej={8*27n*34n} psej={2*(8*27n+34n)} pdej={2*(8*27n+34n)} $ 1:1 with Npd_b
Nstrim_a nb_trim pbias sstrim vdd pmos_slvt l=20n nfin=8 asej={8*27n*34n} adej={8*27n*34n} psej={2*(8*27n+34n)} pdej={2*(8*27n+34n)} $ 1:1 with Npd_a
Nstrim_b sstrim pbias vdd vdd pmos_slvt l=20n nfin=8 asej={8*27n*34n} adej={8*27n*34n} psej={2*(8*27n+34n)} pdej={2*(8*27n+34n)} $ 1:1 with Npd_b

* decouple pbias to vdd so that a kick on one line does not reach the others
Cpb pbias vdd {50f*cap_scale}

* line diodes, 10 uA a fin
Ndctle nb_ctle nb_ctle vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ line convention
Ndref nb_ref nb_ref vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ line convention
Ndpi nb_pi nb_pi vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ line convention
Nddl nb_dl nb_dl vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ line convention
Ndtrim nb_trim nb_trim vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ line convention

* power-down switches
Noffref ibias pd vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ takes ibias below threshold, stops Ncopy
Noffpb pbias pdb vdd vdd pmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ holds the sources off
Noffctle nb_ctle pd vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ holds the line at vss
Noffref2 nb_ref pd vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ holds the line at vss
Noffpi nb_pi pd vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ holds the line at vss
Noffdl nb_dl pd vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ holds the line at vss
Nofftrim nb_trim pd vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)} $ holds the line at vss

* inner wire loads
Cwpb pbias vss {0.15f*cap_scale*wire_scale}
Cwpdb pdb vss {0.15f*cap_scale*wire_scale}
Cwsref sref vss {0.15f*cap_scale*wire_scale}
Cwscopy scopy vss {0.15f*cap_scale*wire_scale}
Cwspd spd vss {0.15f*cap_scale*wire_scale}
Cwssctle ssctle vss {0.15f*cap_scale*wire_scale}
Cwssref ssref vss {0.15f*cap_scale*wire_scale}
Cwsspi sspi vss {0.15f*cap_scale*wire_scale}
Cwssdl ssdl vss {0.15f*cap_scale*wire_scale}
Cwsstrim sstrim vss {0.15f*cap_scale*wire_scale}
.ends bias
