* Stand-ins: termination and CTLE response, cal, and the bias stand-in's power-down

.include ../standins/rx_term.sp
.include ../standins/ctle.sp
.include ../standins/bias.sp

* supply
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.1
Vss vss 0 0

* bias, powered down from 1 ns
Iref vdd ibias {20u/res_scale}
Vpd pd_src vss pwl(0 0 1n 0 1.02n {vdd})
Rpd pd_src pd 1k
Xbias ibias pd nb_ctle nb_ref nb_pi nb_dl nb_trim vdd vss bias
Cnb1 nb_ctle vss 5f
Cnb2 nb_ref vss 5f

* source, 50 Ohm each side at 0.45 V, a 2 GHz tone for the transient
Vsp sp vcm_tx dc 0 ac 0.5 sin(0 0.1 2g)
Vsn sn vcm_tx dc 0 ac -0.5 sin(0 -0.1 2g)
Vtx vcm_tx vss 0.45
Rsp sp padp 50
Rsn sn padn 50

* cal high from 1.5 ns
Vcal cal_s vss pwl(0 0 1.5n 0 1.52n {vdd})
Rcal cal_s cal 1k

Xterm padp padn inp inn vcm_in vdd vss rx_term
Xctle inp inn outp outn vcm_in nb_ctle cal vdd vss ctle
Cop outp vss 10f
Con outn vss 10f
Bdo dout vss v = v(outp,outn)
Bdi din vss v = v(inp,inn)

.control
ac dec 100 10meg 50g
let gain = abs(v(dout)/v(din))
meas ac g_dc find gain at=100meg
meas ac g_8g find gain at=8g
meas ac g_peak max gain
meas ac f_peak when gain=g_peak
meas ac f_fall when gain=g_dc*0.707 fall=1
let zin = abs(v(din)/1)
meas ac din_100m find zin at=100meg
meas ac din_8g find zin at=8g
tran 1p 2n
meas tran nb_on find v(nb_ctle) at=0.9n
meas tran nb_off find v(nb_ref) at=1.4n
meas tran vcm_op avg v(outp) from=0.5n to=1.5n
meas tran dout_pp pp v(dout) from=0.5n to=1.5n
meas tran dout_pp_cal pp v(dout) from=1.6n to=2n
.endc

.end
