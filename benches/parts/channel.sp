* Package and route channel, two uncoupled 50 Ohm lines

* Each line is a ladder of 20 T sections of 2.5 ps, 50 ps in all, and a
* lossless 150 ps line behind it, so the pure delay stays out of the ladder.
* Loss at 8 GHz is 0.15 dB dc, 3.4 dB skin (sqrt f) and 2.6 dB dielectric (f).
* The values are per section and are not scaled, because the channel is off
* the die and does not move with its corners. They are printed by
* benches/parts/channel_fit.py, which fits the branches and sets the loss.

* series arm, k = 0.5 for the half arms at both ends
.subckt channel_series a b params: k=1
Rdc a n1 {k*0.0863}
Lext n1 s0 {k*125p}

* skin effect, parallel R-L fitted to sqrt(f) over 0.1 to 40 GHz
Rs1 s0 s1 {k*0.220}
Ls1 s0 s1 {k*699p}
Rs2 s1 s2 {k*0.153}
Ls2 s1 s2 {k*122p}
Rs3 s2 s3 {k*0.406}
Ls3 s2 s3 {k*80.7p}
Rs4 s3 s4 {k*0.748}
Ls4 s3 s4 {k*37.2p}
Rs5 s4 s5 {k*1.57}
Ls5 s4 s5 {k*19.6p}
Rs6 s5 s6 {k*2.68}
Ls6 s5 s6 {k*8.32p}
Rs7 s6 b {k*11.0}
Ls7 s6 b {k*8.56p}
.ends channel_series

* shunt arm
.subckt channel_shunt a
* 40 fF rather than the 50 fF of a 2.5 ps section, which centres the line on
* 50 Ohm at 8 GHz once the dielectric branches add their capacitance and the
* skin branches their inductance
Cext a 0 40f

* dielectric loss, series R-C fitted to a conductance rising as f
Rd1 a d1 95.7k
Cd1 d1 0 16.6f
Rd2 a d2 44.5k
Cd2 d2 0 8.95f
Rd3 a d3 9.00k
Cd3 d3 0 11.1f
Rd4 a d4 2.45k
Cd4 d4 0 10.1f
Rd5 a d5 586
Cd5 d5 0 10.6f
Rd6 a d6 110
Cd6 d6 0 14.1f
.ends channel_shunt

* one line
.subckt channel_line in out
Xa in n0 channel_series k=0.5
Xy0 n0 channel_shunt
Xz1 n0 n1 channel_series
Xy1 n1 channel_shunt
Xz2 n1 n2 channel_series
Xy2 n2 channel_shunt
Xz3 n2 n3 channel_series
Xy3 n3 channel_shunt
Xz4 n3 n4 channel_series
Xy4 n4 channel_shunt
Xz5 n4 n5 channel_series
Xy5 n5 channel_shunt
Xz6 n5 n6 channel_series
Xy6 n6 channel_shunt
Xz7 n6 n7 channel_series
Xy7 n7 channel_shunt
Xz8 n7 n8 channel_series
Xy8 n8 channel_shunt
Xz9 n8 n9 channel_series
Xy9 n9 channel_shunt
Xz10 n9 n10 channel_series
Xy10 n10 channel_shunt
Xz11 n10 n11 channel_series
Xy11 n11 channel_shunt
Xz12 n11 n12 channel_series
Xy12 n12 channel_shunt
Xz13 n12 n13 channel_series
Xy13 n13 channel_shunt
Xz14 n13 n14 channel_series
Xy14 n14 channel_shunt
Xz15 n14 n15 channel_series
Xy15 n15 channel_shunt
Xz16 n15 n16 channel_series
Xy16 n16 channel_shunt
Xz17 n16 n17 channel_series
Xy17 n17 channel_shunt
Xz18 n17 n18 channel_series
Xy18 n18 channel_shunt
Xz19 n18 n19 channel_series
Xy19 n19 channel_shunt
Xb n19 nd channel_series k=0.5

* pure delay, rel=10 thins the line's breakpoints, which shortens a PRBS
* transient by about a tenth and leaves the pulse check unchanged
Tdelay nd 0 out 0 z0=50 td=150p rel=10
.ends channel_line

.subckt channel inp inn outp outn
Xp inp outp channel_line
Xn inn outn channel_line
.ends channel
