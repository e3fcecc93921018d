* CTLE stand-in
* Bench part only. Linear: gain 1.5 at DC, zero at 2.2 GHz and a double pole at
* 8.5 GHz, which peaks 6 dB over DC at 7.9 GHz. Output common mode 0.5 V.
.subckt ctle inp inn outp outn vcm_in nb_ctle cal vdd vss
* input gates
Cgp inp vss 20f
Cgn inn vss 20f

* input, shorted while cal is high
Bin x vss v = v(cal,vss) > 0.5*v(vdd,vss) ? 0 : v(inp,inn)

* zero at 2.2 GHz, pole at 8.5 GHz, 0.2588 at DC
Rza x y 1k
Cza x y 72.34f
Rzb y vss 349.2

* second pole at 8.5 GHz
Ep1 p1 vss y vss 1
Rp1 p1 z 1k
Cp1 z vss 18.72f

* outputs, 1.5 / 0.2588 = 5.796
Eop op vss vol = '0.5 + 2.898*v(z,vss)'
Eon on vss vol = '0.5 - 2.898*v(z,vss)'
Rop op outp 50
Ron on outn 50

* tail current while biased
Bsup vdd vss i = v(nb_ctle,vss) > 0.1 ? 2.5m : 0
Rnb nb_ctle vss 1g
Rvc vcm_in vss 1g
.ends ctle
