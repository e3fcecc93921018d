* Bias stand-in
* Bench part only. Each line is the 2-fin nmos_lvt diode of the conventions fed
* by an ideal 20 uA/res_scale, so it sits at the corner's real line voltage.
* pd high removes the current and pulls each line to vss through 1 kOhm.
* ibias is sunk by a diode of its own.
.subckt bias ibias pd nb_ctle nb_ref nb_pi nb_dl nb_trim vdd vss
Nref ibias ibias vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Xctle nb_ctle pd vdd vss bias_standin_line
Xref nb_ref pd vdd vss bias_standin_line
Xpi nb_pi pd vdd vss bias_standin_line
Xdl nb_dl pd vdd vss bias_standin_line
Xtrim nb_trim pd vdd vss bias_standin_line
.ends bias

.subckt bias_standin_line line pd vdd vss
Bsrc vdd line i = {20u/res_scale}*max(0, min(1, 1 - v(pd,vss)/v(vdd,vss)))
Boff line vss i = v(line,vss)*max(0, min(1, v(pd,vss)/v(vdd,vss)))*1m
Ndio line line vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
.ends bias_standin_line
