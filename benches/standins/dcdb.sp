* Delay buffer stand-in
* Bench part only. The input is turned into a linear ramp of 12 ps from rail
* to rail, and the ramp is compared against a level that moves with the
* number of legs off (3 - sum of dl), so each leg off delays both edges by
* 0.49 ps exactly. A matched line ahead of it brings the delay at code 0 to
* 20 ps. Outputs are complementary with 10 ps edges, and both sit at vss while
* park is high.
.subckt dcdb inp inn dl2 dl1 dl0 outp outn park nb_dl vdd vss
* input gates
Cip inp vss 5f
Cin inn vss 5f
Cpark park vss 1f

* fixed delay
Ein t0 vss inp inn 1
Tfix t0 vss t1 vss z0=50 td=8.52p
Rend t1 vss 50

* edge direction, +1 rising
Bdir dir vss v = tanh(v(t1,vss)/(0.05*v(vdd,vss)))

* ramp of 2 units in 12 ps, clamped near +-1
Bramp vss r i = 1f*(2/12p)*tanh((v(dir,vss) - v(r,vss))/0.05)
Cramp r vss 1f

* legs off, each pin clamped to 0 or 1 within 5 % of its rail
Boff x vss v = 3 - min(1, max(0, 10*v(dl2,vss)/v(vdd,vss) - 4.5)) - min(1, max(0, 10*v(dl1,vss)/v(vdd,vss) - 4.5))
+ - min(1, max(0, 10*v(dl0,vss)/v(vdd,vss) - 4.5))

* compare at 0.49 ps of ramp per leg off
Bcmp a vss v = 0.5*(1 + tanh((v(r,vss) - v(dir,vss)*v(x,vss)*0.49*(2/12))/0.1))

* edges
Ra a b 1k
Cb b vss 3f
Eb b2 vss b vss 1
Rb b2 c 1k
Cc c vss 3f

* outputs, both low while parked
Bgo go vss v = 0.5*(1 - tanh((v(park,vss) - 0.5*v(vdd,vss))/0.02))
Eop op vss vol = 'v(vdd,vss)*v(c,vss)*v(go,vss)'
Eon on vss vol = 'v(vdd,vss)*(1 - v(c,vss))*v(go,vss)'
Rop op outp 50
Ron on outn 50

* supply current while biased
Bsup vdd vss i = v(nb_dl,vss) > 0.1 ? 750u : 0
Rnb nb_dl vss 1g
.ends dcdb
