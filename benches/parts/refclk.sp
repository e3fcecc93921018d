* Four-phase 8 GHz reference

* Every pin is a trapezoid behind 50 Ohm, 0.45 V common mode and 0.25 V peak
* to peak open circuit, so each pair is 0.5 Vppd. Edges are 33.3 ps from 0 to
* 100 %, which is 20 ps from 20 to 80 %, and the high time is 62.5 ps between
* the 50 % points. Q lags I by 31.25 ps. ri_p crosses 50 % rising at
* tdel + 16.7 ps. The sources are bench parts and are not scaled.
.subckt refclk ri_p ri_n rq_p rq_n params: tdel=0
.param vlo=0.325 vhi=0.575 ramp={20p/0.6} flat={62.5p-20p/0.6}

Vi_p si_p 0 pulse({vlo} {vhi} {tdel} {ramp} {ramp} {flat} 125p)
Vi_n si_n 0 pulse({vhi} {vlo} {tdel} {ramp} {ramp} {flat} 125p)
Vq_p sq_p 0 pulse({vlo} {vhi} {tdel+31.25p} {ramp} {ramp} {flat} 125p)
Vq_n sq_n 0 pulse({vhi} {vlo} {tdel+31.25p} {ramp} {ramp} {flat} 125p)

Ri_p si_p ri_p 50
Ri_n si_n ri_n 50
Rq_p sq_p rq_p 50
Rq_n sq_n rq_n 50
.ends refclk
