* bias lines, consumer currents, power-down and start-up

.include ../../spice/bias.sp

.param tpd=10n

* supplies, the bias block on its own source
Vdd vdd_s 0 {vdd}
Rdd vdd_s vdd 0.1
Vddb vddb_s 0 {vdd}
Rddb vddb_s vddb 0.1
Vss vss 0 0

* reference current from outside
Iref vdd ibias {20u/res_scale}

* pd released at tpd (10 ns, the start-up figure counts from it), 20 ps edge through 1 kOhm
Vpd pd_s vss pwl(0 {vdd} {tpd} {vdd} {tpd+20p} 0)
Rpd pd_s pd 1k

Xbias ibias pd nb_ctle nb_ref nb_pi nb_dl nb_trim vddb vss bias

* line wire loads
Cwctle nb_ctle vss {5f*cap_scale*wire_scale}
Cwref nb_ref vss {5f*cap_scale*wire_scale}
Cwpi nb_pi vss {5f*cap_scale*wire_scale}
Cwdl nb_dl vss {5f*cap_scale*wire_scale}
Cwtrim nb_trim vss {5f*cap_scale*wire_scale}

* consumer tails, drains held through 1 Ohm
Vdctle dctle_s vss 0.25
Rdctle dctle_s dctle 1
Nctle dctle nb_ctle vss vss nmos_lvt l=20n nfin=250 asej={250*27n*34n} adej={250*27n*34n} psej={2*(250*27n+34n)} pdej={2*(250*27n+34n)}
Vdref dref_s vss 0.25
Rdref dref_s dref 1
Nref dref nb_ref vss vss nmos_lvt l=20n nfin=100 asej={100*27n*34n} adej={100*27n*34n} psej={2*(100*27n+34n)} pdej={2*(100*27n+34n)}
Vdpi dpi_s vss 0.2
Rdpi dpi_s dpi 1
Npi1 dpi nb_pi vss vss nmos_lvt l=20n nfin=100 asej={100*27n*34n} adej={100*27n*34n} psej={2*(100*27n+34n)} pdej={2*(100*27n+34n)}
Npi2 dpi nb_pi vss vss nmos_lvt l=20n nfin=100 asej={100*27n*34n} adej={100*27n*34n} psej={2*(100*27n+34n)} pdej={2*(100*27n+34n)}
Vddl ddl_s vss 0.3
Rddl ddl_s ddl 1
Ndl1 ddl nb_dl vss vss nmos_lvt l=20n nfin=30 asej={30*27n*34n} adej={30*27n*34n} psej={2*(30*27n+34n)} pdej={2*(30*27n+34n)}
Ndl2 ddl nb_dl vss vss nmos_lvt l=20n nfin=30 asej={30*27n*34n} adej={30*27n*34n} psej={2*(30*27n+34n)} pdej={2*(30*27n+34n)}
Vdtrim dtrim_s vss 0.15
Rdtrim dtrim_s dtrim 1
Ntrim dtrim nb_trim vss vss nmos_lvt l=20n nfin=40 asej={40*27n*34n} adej={40*27n*34n} psej={2*(40*27n+34n)} pdej={2*(40*27n+34n)}

* ideal line of the conventions with the same ctle tail, for the line error
Iideal vdd nb_ideal {20u/res_scale}
Nideal nb_ideal nb_ideal vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
.nodeset v(nb_ideal)=0.4
Vdideal dideal_s vss 0.25
Rdideal dideal_s dideal 1
Nctle_ideal dideal nb_ideal vss vss nmos_lvt l=20n nfin=250 asej={250*27n*34n} adej={250*27n*34n} psej={2*(250*27n+34n)} pdej={2*(250*27n+34n)}

* a shunt on every node lets the operating point start with the lines off
.option rshunt=1e12

.tran 5p 70n 0 20p

.control
run

* off state
meas tran off_v_ctle find v(nb_ctle) at=9n
meas tran off_v_trim find v(nb_trim) at=9n
meas tran off_i_ctle find i(vdctle) at=9n
meas tran off_i_block find i(vddb) at=9n
meas tran off_v_ibias find v(ibias) at=9n

* final state
meas tran v_nb_ctle find v(nb_ctle) at=69n
meas tran v_nb_ref find v(nb_ref) at=69n
meas tran v_nb_pi find v(nb_pi) at=69n
meas tran v_nb_dl find v(nb_dl) at=69n
meas tran v_nb_trim find v(nb_trim) at=69n
meas tran v_ibias find v(ibias) at=69n
meas tran i_ctle find i(vdctle) at=69n
meas tran i_ref find i(vdref) at=69n
meas tran i_pi find i(vdpi) at=69n
meas tran i_dl find i(vddl) at=69n
meas tran i_trim find i(vdtrim) at=69n
meas tran i_block find i(vddb) at=69n
meas tran i_ideal find i(vdideal) at=69n
let line_error_pct = (i_ctle/i_ideal - 1)*100
print line_error_pct

* start-up, last time each consumer is outside 1 % of its final current
let e_ctle = abs(i(vdctle)/i_ctle - 1)
let e_ref = abs(i(vdref)/i_ref - 1)
let e_pi = abs(i(vdpi)/i_pi - 1)
let e_dl = abs(i(vddl)/i_dl - 1)
let e_trim = abs(i(vdtrim)/i_trim - 1)
meas tran ts_ctle when e_ctle=0.01 cross=last
meas tran ts_ref when e_ref=0.01 cross=last
meas tran ts_pi when e_pi=0.01 cross=last
meas tran ts_dl when e_dl=0.01 cross=last
meas tran ts_trim when e_trim=0.01 cross=last
let worst = ts_ctle
foreach name ts_ref ts_pi ts_dl ts_trim
  if $name > worst
    let worst = $name
  end
end
let startup_ns = (worst - 10n)*1e9
print startup_ns
.endc

.end
