* Ideal channel, two lossless 50 Ohm lines of 200 ps

.subckt channel inp inn outp outn
Tp inp 0 outp 0 z0=50 td=200p rel=10
Tn inn 0 outn 0 z0=50 td=200p rel=10
.ends channel
