* slicer sampling instant, a differential step swept across the clock edge

.include ../../spice/slicer.sp

* CTLE common mode, 0.47 V at ss to 0.53 V at ff
.param vcm={0.5 + (vdd - 0.7)*0.857}

* supplies, the slicers' own metered apart from the bench drivers
Vdd vddck 0 {vdd}
Vss vss 0 0
Vhi hi 0 {vdd}
Vlo lo 0 0

* clock source, rising at the slicers about 40 ps after each 125 ps start
Vclk ck0 0 pulse({vdd} 0 20p 10p 10p 52.5p 125p)

* step from -A to +A at a delay that grows by 0.5 ps a period, back to -A while the clock is low
* (the source line is written by imphase.slicer_timing.step_pwl)
Vstep step 0 pwl(0 -1 277.50p -1 282.50p 1 370.00p 1 375.00p -1 403.00p -1 408.00p 1 495.00p 1 500.00p -1 528.50p -1 533.50p 1 620.00p 1 625.00p -1 654.00p -1 659.00p 1 745.00p 1 750.00p -1 779.50p -1 784.50p 1 870.00p 1 875.00p -1 905.00p -1 910.00p 1 995.00p 1 1000.00p -1 1030.50p -1 1035.50p 1 1120.00p 1 1125.00p -1 1156.00p -1 1161.00p 1 1245.00p 1 1250.00p -1 1281.50p -1 1286.50p 1 1370.00p 1 1375.00p -1 1407.00p -1 1412.00p 1 1495.00p 1 1500.00p -1 1532.50p -1 1537.50p 1 1620.00p 1 1625.00p -1 1658.00p -1 1663.00p 1 1745.00p 1 1750.00p -1 1783.50p -1 1788.50p 1 1870.00p 1 1875.00p -1 1909.00p -1 1914.00p 1 1995.00p 1 2000.00p -1 2034.50p -1 2039.50p 1 2120.00p 1 2125.00p -1 2160.00p -1 2165.00p 1 2245.00p 1 2250.00p -1 2285.50p -1 2290.50p 1 2370.00p 1 2375.00p -1 2411.00p -1 2416.00p 1 2495.00p 1 2500.00p -1 2536.50p -1 2541.50p 1 2620.00p 1 2625.00p -1 2662.00p -1 2667.00p 1 2745.00p 1 2750.00p -1 2787.50p -1 2792.50p 1 2870.00p 1 2875.00p -1 2913.00p -1 2918.00p 1 2995.00p 1 3000.00p -1 3038.50p -1 3043.50p 1 3120.00p 1 3125.00p -1 3164.00p -1 3169.00p 1 3245.00p 1 3250.00p -1 3289.50p -1 3294.50p 1 3370.00p 1 3375.00p -1 3415.00p -1 3420.00p 1 3495.00p 1 3500.00p -1 3540.50p -1 3545.50p 1 3620.00p 1 3625.00p -1 3666.00p -1 3671.00p 1 3745.00p 1 3750.00p -1 3791.50p -1 3796.50p 1 3870.00p 1 3875.00p -1 3917.00p -1 3922.00p 1 3995.00p 1 4000.00p -1 4042.50p -1 4047.50p 1 4120.00p 1 4125.00p -1 4168.00p -1 4173.00p 1 4245.00p 1 4250.00p -1 4293.50p -1 4298.50p 1 4370.00p 1 4375.00p -1 4419.00p -1 4424.00p 1 4495.00p 1 4500.00p -1 4544.50p -1 4549.50p 1 4620.00p 1 4625.00p -1 4670.00p -1 4675.00p 1 4745.00p 1 4750.00p -1 4795.50p -1 4800.50p 1 4870.00p 1 4875.00p -1 4921.00p -1 4926.00p 1 4995.00p 1 5000.00p -1 5046.50p -1 5051.50p 1 5120.00p 1 5125.00p -1 5172.00p -1 5177.00p 1 5245.00p 1 5250.00p -1 5297.50p -1 5302.50p 1 5370.00p 1 5375.00p -1 5423.00p -1 5428.00p 1 5495.00p 1 5500.00p -1 5548.50p -1 5553.50p 1 5620.00p 1 5625.00p -1 5674.00p -1 5679.00p 1 5745.00p 1 5750.00p -1 5799.50p -1 5804.50p 1 5870.00p 1 5875.00p -1 5925.00p -1 5930.00p 1 5995.00p 1 6000.00p -1 6050.50p -1 6055.50p 1 6120.00p 1 6125.00p -1 6176.00p -1 6181.00p 1 6245.00p 1 6250.00p -1 6301.50p -1 6306.50p 1 6370.00p 1 6375.00p -1 6427.00p -1 6432.00p 1 6495.00p 1 6500.00p -1 6552.50p -1 6557.50p 1 6620.00p 1 6625.00p -1 6678.00p -1 6683.00p 1 6745.00p 1 6750.00p -1 6803.50p -1 6808.50p 1 6870.00p 1 6875.00p -1 6929.00p -1 6934.00p 1 6995.00p 1 7000.00p -1 7054.50p -1 7059.50p 1 7120.00p 1 7125.00p -1 7180.00p -1 7185.00p 1 7245.00p 1 7250.00p -1 7305.50p -1 7310.50p 1 7370.00p 1 7375.00p -1 7431.00p -1 7436.00p 1 7495.00p 1 7500.00p -1 7556.50p -1 7561.50p 1 7620.00p 1 7625.00p -1 7682.00p -1 7687.00p 1 7745.00p 1 7750.00p -1 7807.50p -1 7812.50p 1 7870.00p 1 7875.00p -1 7933.00p -1 7938.00p 1 7995.00p 1 8000.00p -1 8058.50p -1 8063.50p 1 8120.00p 1 8125.00p -1 8184.00p -1 8189.00p 1 8245.00p 1 8250.00p -1 8309.50p -1 8314.50p 1 8370.00p 1 8375.00p -1 8435.00p -1 8440.00p 1 8495.00p 1 8500.00p -1 8560.50p -1 8565.50p 1 8620.00p 1 8625.00p -1 8686.00p -1 8691.00p 1 8745.00p 1 8750.00p -1 8811.50p -1 8816.50p 1 8870.00p 1 8875.00p -1 8937.00p -1 8942.00p 1 8995.00p 1 9000.00p -1 9062.50p -1 9067.50p 1 9120.00p 1 9125.00p -1 9188.00p -1 9193.00p 1 9245.00p 1 9250.00p -1 9313.50p -1 9318.50p 1 9370.00p 1 9375.00p -1 9439.00p -1 9444.00p 1 9495.00p 1 9500.00p -1 9564.50p -1 9569.50p 1 9620.00p 1 9625.00p -1 9690.00p -1 9695.00p 1 9745.00p 1 9750.00p -1 9815.50p -1 9820.50p 1 9870.00p 1 9875.00p -1 9941.00p -1 9946.00p 1 9995.00p 1 10000.00p -1 10066.50p -1 10071.50p 1 10120.00p 1 10125.00p -1 10192.00p -1 10197.00p 1 10245.00p 1 10250.00p -1 10317.50p -1 10322.50p 1 10370.00p 1 10375.00p -1)
Ep srcp 0 vol='vcm + 10.0m*v(step)'
En srcn 0 vol='vcm - 10.0m*v(step)'
Vsup0 vdd0 vddck 0

* slicer 0 at trim code 0
Rck0 ck0 cka0 1k
Cck_in0 cka0 vss 0.2f
Nck1_0n ckb0 cka0 vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Nck1_0p ckb0 cka0 vddck vddck pmos_lvt l=20n nfin=3 asej={3*27n*34n} adej={3*27n*34n} psej={2*(3*27n+34n)} pdej={2*(3*27n+34n)}
Nck2_0n ckc0 ckb0 vss vss nmos_lvt l=20n nfin=7 asej={7*27n*34n} adej={7*27n*34n} psej={2*(7*27n+34n)} pdej={2*(7*27n+34n)}
Nck2_0p ckc0 ckb0 vddck vddck pmos_lvt l=20n nfin=9 asej={9*27n*34n} adej={9*27n*34n} psej={2*(9*27n+34n)} pdej={2*(9*27n+34n)}
Nck3_0n clk0 ckc0 vss vss nmos_lvt l=20n nfin=20 asej={20*27n*34n} adej={20*27n*34n} psej={2*(20*27n+34n)} pdej={2*(20*27n+34n)}
Nck3_0p clk0 ckc0 vddck vddck pmos_lvt l=20n nfin=26 asej={26*27n*34n} adej={26*27n*34n} psej={2*(26*27n+34n)} pdej={2*(26*27n+34n)}
Cck0 clk0 vss {10f*cap_scale*wire_scale}
Rp0 srcp inp0 160
Rn0 srcn inn0 160
Cinp0 inp0 vss {12f*cap_scale*wire_scale}
Cinn0 inn0 vss {12f*cap_scale*wire_scale}
Ibias0 vddck nb0 {20u/res_scale}
Nbias0 nb0 nb0 vss vss nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}
Cnb0 nb0 vss {5f*cap_scale*wire_scale}
Rt0_5 lo t0_5 1k
Rt0_4 lo t0_4 1k
Rt0_3 lo t0_3 1k
Rt0_2 lo t0_2 1k
Rt0_1 lo t0_1 1k
Rt0_0 lo t0_0 1k
X0 inp0 inn0 clk0 q0 qb0 t0_5 t0_4 t0_3 t0_2 t0_1 t0_0 nb0 vss vdd0 vss slicer
Cq0 q0 vss {4f*cap_scale*wire_scale}
Cqb0 qb0 vss {0.15f*cap_scale*wire_scale}

Epin pindiff 0 vol='v(inp0) - v(inn0)'

.control
tran 0.5p 10560p
let last = -1
let k = 0
repeat 81
  let tread = 3.9000e-10 + k*125p
  meas tran qk find v(q0) at=$&tread
  if qk > 0.35
    let last = k
  end
  let k = k + 1
end
let kedge = last + 3
meas tran tclk when v(clk0)=0.35 rise=$&kedge
let tflip = 2.8000e-10 + last*125p + (last + 0.5)*0.5p
let kpin = last + 1
meas tran tpin when v(pindiff)=0 rise=$&kpin
let sample_delay_src_ps = 1e12*(tflip - tclk)
let sample_delay_pin_ps = 1e12*(tpin - tclk) + 0.5*0.5
print last
print sample_delay_src_ps
print sample_delay_pin_ps
.endc

.end
