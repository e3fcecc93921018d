* Stand-ins: PRBS7 through termination, CTLE, two slicers and two demuxes

.include ../standins/rx_term.sp
.include ../standins/ctle.sp
.include ../standins/slicer.sp
.include ../standins/demux.sp
.include ../standins/bias.sp

.param tck=41.5p trst=3.03n

* supply
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.1
Vss vss 0 0
Cdd vdd vss 100p

* bias, powered up at 0.5 ns
Iref vdd ibias {20u/res_scale}
Vpd pd_src vss pwl(0 {vdd} 0.5n {vdd} 0.52n 0)
Rpd pd_src pd 1k
Xbias ibias pd nb_ctle nb_ref nb_pi nb_dl nb_trim vdd vss bias

* transmitter, PRBS7 at 16 Gb/s, 15 ps edges, 50 Ohm each side about 0.45 V
Vtp tp_s vcm_tx pwl(0p 0.225 15p -0.225 62.5p -0.225 77.5p -0.225 125p -0.225 140p -0.225 187.5p -0.225 202.5p -0.225 250p -0.225 265p -0.225 312.5p -0.225 327.5p -0.225 375p -0.225 390p 0.225 437.5p 0.225 452.5p -0.225 500p -0.225 515p -0.225 562.5p -0.225 577.5p -0.225 625p -0.225 640p -0.225 687.5p -0.225 702.5p -0.225 750p -0.225 765p 0.225 812.5p 0.225 827.5p 0.225 875p 0.225 890p -0.225 937.5p -0.225 952.5p -0.225 1000p -0.225 1015p -0.225 1062.5p -0.225 1077.5p -0.225 1125p -0.225 1140p 0.225 1187.5p 0.225 1202.5p -0.225 1250p -0.225 1265p 0.225 1312.5p 0.225 1327.5p -0.225 1375p -0.225 1390p -0.225 1437.5p -0.225 1452.5p -0.225 1500p -0.225 1515p 0.225 1562.5p 0.225 1577.5p 0.225 1625p 0.225 1640p 0.225 1687.5p 0.225 1702.5p 0.225 1750p 0.225 1765p -0.225 1812.5p -0.225 1827.5p -0.225 1875p -0.225 1890p 0.225 1937.5p 0.225 1952.5p -0.225 2000p -0.225 2015p -0.225 2062.5p -0.225 2077.5p -0.225 2125p -0.225 2140p 0.225 2187.5p 0.225 2202.5p -0.225 2250p -0.225 2265p 0.225 2312.5p 0.225 2327.5p 0.225 2375p 0.225 2390p -0.225 2437.5p -0.225 2452.5p -0.225 2500p -0.225 2515p 0.225 2562.5p 0.225 2577.5p 0.225 2625p 0.225 2640p 0.225 2687.5p 0.225 2702.5p -0.225 2750p -0.225 2765p 0.225 2812.5p 0.225 2827.5p -0.225 2875p -0.225 2890p 0.225 2937.5p 0.225 2952.5p -0.225 3000p -0.225 3015p -0.225 3062.5p -0.225 3077.5p 0.225 3125p 0.225 3140p 0.225 3187.5p 0.225 3202.5p 0.225 3250p 0.225 3265p 0.225 3312.5p 0.225 3327.5p 0.225 3375p 0.225 3390p -0.225 3437.5p -0.225 3452.5p 0.225 3500p 0.225 3515p -0.225 3562.5p -0.225 3577.5p -0.225 3625p -0.225 3640p -0.225 3687.5p -0.225 3702.5p -0.225 3750p -0.225 3765p 0.225 3812.5p 0.225 3827.5p 0.225 3875p 0.225 3890p 0.225 3937.5p 0.225 3952.5p -0.225 4000p -0.225 4015p -0.225 4062.5p -0.225 4077.5p -0.225 4125p -0.225 4140p 0.225 4187.5p 0.225 4202.5p -0.225 4250p -0.225 4265p -0.225 4312.5p -0.225 4327.5p 0.225 4375p 0.225 4390p -0.225 4437.5p -0.225 4452.5p -0.225 4500p -0.225 4515p 0.225 4562.5p 0.225 4577.5p 0.225 4625p 0.225 4640p -0.225 4687.5p -0.225 4702.5p 0.225 4750p 0.225 4765p 0.225 4812.5p 0.225 4827.5p -0.225 4875p -0.225 4890p 0.225 4937.5p 0.225 4952.5p -0.225 5000p -0.225 5015p 0.225 5062.5p 0.225 5077.5p 0.225 5125p 0.225 5140p -0.225 5187.5p -0.225 5202.5p 0.225 5250p 0.225 5265p 0.225 5312.5p 0.225 5327.5p 0.225 5375p 0.225 5390p 0.225 5437.5p 0.225 5452.5p -0.225 5500p -0.225 5515p 0.225 5562.5p 0.225 5577.5p 0.225 5625p 0.225 5640p -0.225 5687.5p -0.225 5702.5p -0.225 5750p -0.225 5765p -0.225 5812.5p -0.225 5827.5p 0.225 5875p 0.225 5890p 0.225 5937.5p 0.225 5952.5p -0.225 6000p -0.225 6015p 0.225 6062.5p 0.225 6077.5p -0.225 6125p -0.225 6140p -0.225 6187.5p -0.225 6202.5p 0.225 6250p 0.225 6265p -0.225 6312.5p -0.225 6327.5p 0.225 6375p 0.225 6390p 0.225 6437.5p 0.225 6452.5p 0.225 6500p 0.225 6515p -0.225 6562.5p -0.225 6577.5p 0.225 6625p 0.225 6640p 0.225 6687.5p 0.225 6702.5p 0.225 6750p 0.225 6765p -0.225 6812.5p -0.225 6827.5p -0.225 6875p -0.225 6890p 0.225 6937.5p 0.225 6952.5p 0.225 7000p 0.225 7015p -0.225 7062.5p -0.225 7077.5p -0.225 7125p -0.225 7140p 0.225 7187.5p 0.225 7202.5p -0.225 7250p -0.225 7265p 0.225 7312.5p 0.225 7327.5p -0.225 7375p -0.225 7390p 0.225 7437.5p 0.225 7452.5p -0.225 7500p -0.225 7515p 0.225 7562.5p 0.225 7577.5p 0.225 7625p 0.225 7640p 0.225 7687.5p 0.225 7702.5p 0.225 7750p 0.225 7765p 0.225 7812.5p 0.225 7827.5p 0.225 7875p 0.225 7890p 0.225 7937.5p 0.225) r=0
Vtn tn_s vcm_tx pwl(0p -0.225 15p 0.225 62.5p 0.225 77.5p 0.225 125p 0.225 140p 0.225 187.5p 0.225 202.5p 0.225 250p 0.225 265p 0.225 312.5p 0.225 327.5p 0.225 375p 0.225 390p -0.225 437.5p -0.225 452.5p 0.225 500p 0.225 515p 0.225 562.5p 0.225 577.5p 0.225 625p 0.225 640p 0.225 687.5p 0.225 702.5p 0.225 750p 0.225 765p -0.225 812.5p -0.225 827.5p -0.225 875p -0.225 890p 0.225 937.5p 0.225 952.5p 0.225 1000p 0.225 1015p 0.225 1062.5p 0.225 1077.5p 0.225 1125p 0.225 1140p -0.225 1187.5p -0.225 1202.5p 0.225 1250p 0.225 1265p -0.225 1312.5p -0.225 1327.5p 0.225 1375p 0.225 1390p 0.225 1437.5p 0.225 1452.5p 0.225 1500p 0.225 1515p -0.225 1562.5p -0.225 1577.5p -0.225 1625p -0.225 1640p -0.225 1687.5p -0.225 1702.5p -0.225 1750p -0.225 1765p 0.225 1812.5p 0.225 1827.5p 0.225 1875p 0.225 1890p -0.225 1937.5p -0.225 1952.5p 0.225 2000p 0.225 2015p 0.225 2062.5p 0.225 2077.5p 0.225 2125p 0.225 2140p -0.225 2187.5p -0.225 2202.5p 0.225 2250p 0.225 2265p -0.225 2312.5p -0.225 2327.5p -0.225 2375p -0.225 2390p 0.225 2437.5p 0.225 2452.5p 0.225 2500p 0.225 2515p -0.225 2562.5p -0.225 2577.5p -0.225 2625p -0.225 2640p -0.225 2687.5p -0.225 2702.5p 0.225 2750p 0.225 2765p -0.225 2812.5p -0.225 2827.5p 0.225 2875p 0.225 2890p -0.225 2937.5p -0.225 2952.5p 0.225 3000p 0.225 3015p 0.225 3062.5p 0.225 3077.5p -0.225 3125p -0.225 3140p -0.225 3187.5p -0.225 3202.5p -0.225 3250p -0.225 3265p -0.225 3312.5p -0.225 3327.5p -0.225 3375p -0.225 3390p 0.225 3437.5p 0.225 3452.5p -0.225 3500p -0.225 3515p 0.225 3562.5p 0.225 3577.5p 0.225 3625p 0.225 3640p 0.225 3687.5p 0.225 3702.5p 0.225 3750p 0.225 3765p -0.225 3812.5p -0.225 3827.5p -0.225 3875p -0.225 3890p -0.225 3937.5p -0.225 3952.5p 0.225 4000p 0.225 4015p 0.225 4062.5p 0.225 4077.5p 0.225 4125p 0.225 4140p -0.225 4187.5p -0.225 4202.5p 0.225 4250p 0.225 4265p 0.225 4312.5p 0.225 4327.5p -0.225 4375p -0.225 4390p 0.225 4437.5p 0.225 4452.5p 0.225 4500p 0.225 4515p -0.225 4562.5p -0.225 4577.5p -0.225 4625p -0.225 4640p 0.225 4687.5p 0.225 4702.5p -0.225 4750p -0.225 4765p -0.225 4812.5p -0.225 4827.5p 0.225 4875p 0.225 4890p -0.225 4937.5p -0.225 4952.5p 0.225 5000p 0.225 5015p -0.225 5062.5p -0.225 5077.5p -0.225 5125p -0.225 5140p 0.225 5187.5p 0.225 5202.5p -0.225 5250p -0.225 5265p -0.225 5312.5p -0.225 5327.5p -0.225 5375p -0.225 5390p -0.225 5437.5p -0.225 5452.5p 0.225 5500p 0.225 5515p -0.225 5562.5p -0.225 5577.5p -0.225 5625p -0.225 5640p 0.225 5687.5p 0.225 5702.5p 0.225 5750p 0.225 5765p 0.225 5812.5p 0.225 5827.5p -0.225 5875p -0.225 5890p -0.225 5937.5p -0.225 5952.5p 0.225 6000p 0.225 6015p -0.225 6062.5p -0.225 6077.5p 0.225 6125p 0.225 6140p 0.225 6187.5p 0.225 6202.5p -0.225 6250p -0.225 6265p 0.225 6312.5p 0.225 6327.5p -0.225 6375p -0.225 6390p -0.225 6437.5p -0.225 6452.5p -0.225 6500p -0.225 6515p 0.225 6562.5p 0.225 6577.5p -0.225 6625p -0.225 6640p -0.225 6687.5p -0.225 6702.5p -0.225 6750p -0.225 6765p 0.225 6812.5p 0.225 6827.5p 0.225 6875p 0.225 6890p -0.225 6937.5p -0.225 6952.5p -0.225 7000p -0.225 7015p 0.225 7062.5p 0.225 7077.5p 0.225 7125p 0.225 7140p -0.225 7187.5p -0.225 7202.5p 0.225 7250p 0.225 7265p -0.225 7312.5p -0.225 7327.5p 0.225 7375p 0.225 7390p -0.225 7437.5p -0.225 7452.5p 0.225 7500p 0.225 7515p -0.225 7562.5p -0.225 7577.5p -0.225 7625p -0.225 7640p -0.225 7687.5p -0.225 7702.5p -0.225 7750p -0.225 7765p -0.225 7812.5p -0.225 7827.5p -0.225 7875p -0.225 7890p -0.225 7937.5p -0.225) r=0
Vtx vcm_tx vss 0.45
Rtp tp_s padp 50
Rtn tn_s padn 50

* receiver
Vcal cal_s vss 0
Rcal cal_s cal 1k
Xterm padp padn inp inn vcm_in vdd vss rx_term
Xctle inp inn outp outn vcm_in nb_ctle cal vdd vss ctle

* clocks at 8 GHz, 10 ps edges, 50 Ohm
Vck ck_s vss pulse(0 {vdd} {tck} 10p 10p 52.5p 125p)
Vckb ckb_s vss pulse({vdd} 0 {tck} 10p 10p 52.5p 125p)
Rck ck_s ck 50
Rckb ckb_s ckb 50

* slicers, trims at 0 through 1 kOhm
Vtr tr_s vss 0
Rtr tr_s tr 1k
Xd0 outp outn ck q0 qb0 tr tr tr tr tr tr nb_trim vss vdd vss slicer
Xd1 outp outn ckb q1 qb1 tr tr tr tr tr tr nb_trim vss vdd vss slicer
Cq0 q0 vss {3f*cap_scale*wire_scale}
Cq1 q1 vss {3f*cap_scale*wire_scale}

* demuxes, D1 takes its reset from D0
Vrst rst_s vss pwl(0 {vdd} {trst} {vdd} {trst+10p} 0)
Rrst rst_s rst 1k
Xm0 q0 ck rst rn0 a3 a2 a1 a0 ck2g0 vdd vss demux
Xm1 q1 ckb rn0 rn1 b3 b2 b1 b0 ck2g1 vdd vss demux
Ca3 a3 vss {5f*cap_scale*wire_scale}
Ca2 a2 vss {5f*cap_scale*wire_scale}
Ca1 a1 vss {5f*cap_scale*wire_scale}
Ca0 a0 vss {5f*cap_scale*wire_scale}
Cck2g0 ck2g0 vss {5f*cap_scale*wire_scale}
Cb3 b3 vss {5f*cap_scale*wire_scale}
Cb2 b2 vss {5f*cap_scale*wire_scale}
Cb1 b1 vss {5f*cap_scale*wire_scale}
Cb0 b0 vss {5f*cap_scale*wire_scale}
Cck2g1 ck2g1 vss {5f*cap_scale*wire_scale}

.tran 0.5p 12n 0 0.5p

.control
run
let half = mean(v(vdd))/2
meas tran v_nb_ctle find v(nb_ctle) at=0.4n
meas tran v_nb_ctle_on find v(nb_ctle) at=2n
meas tran t_nb_on when v(nb_ctle)=0.2 rise=1
meas tran v_vcm find v(vcm_in) at=2n
meas tran t_q0 when v(q0)=$&half cross=1 td=5n
let t_look = t_q0 - 100p
meas tran t_ck when v(ck)=$&half rise=1 td=$&t_look
let slicer_ps = (t_q0 - t_ck)*1e12
print slicer_ps
meas tran t_rst_d0 when v(rn0)=$&half fall=1
meas tran t_rst_d1 when v(rn1)=$&half fall=1
meas tran t_ck2g0 when v(ck2g0)=$&half rise=1
meas tran t_ck2g1 when v(ck2g1)=$&half rise=1
meas tran i_vdd avg i(vdd) from=4n to=12n
wrdata data.txt v(outp,outn) v(ck) v(ckb) v(q0) v(q1) v(ck2g0) v(a3) v(a2) v(a1) v(a0) v(ck2g1) v(b3) v(b2) v(b1) v(b0) v(rn0) v(rn1) v(padp,padn)
.endc

.end
