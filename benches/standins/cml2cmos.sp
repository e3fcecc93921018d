* CML to CMOS stand-in
* Bench part only. A comparator on inp - inn, then two 3 ps poles, so the
* outputs swing rail to rail with 10 ps edges (10 to 90 %). outn is the
* complement of outp. With park high outp sits at vss and outn at vdd.
.subckt cml2cmos inp inn outp outn park vdd vss
* input gates
Cip inp vss 5f
Cin inn vss 5f

* decide
Bcmp a vss v = 0.25*v(vdd,vss)*(1 + tanh(v(inp,inn)/0.01))*(1 - tanh((v(park,vss) - 0.5*v(vdd,vss))/0.02))

* edges
Ra a b 1k
Cb b vss 3f
Eb b2 vss b vss 1
Rb b2 c 1k
Cc c vss 3f

* outputs
Eop op vss c vss 1
Eon on vss vol = 'v(vdd,vss) - v(c,vss)'
Rop op outp 50
Ron on outn 50

* average supply current
Isup vdd vss 250u
.ends cml2cmos
