* Demux stand-in
* Bench part only. rst passes two flops on rising clk and leaves as rst_next.
* While it is high the divide-by-4 is held with ck2g low. Every rising clk
* edge shifts d into a four-bit register, and each rising ck2g edge loads it
* into q in the order of a tree of 1:2 stages: q0 oldest, q2, q1, q3 newest.
* Flop delays are 5 ps, so the shift (clk + 5 ps) settles before ck2g
* (clk + 10 ps) loads it. Analog edges are 10 ps ramps. At a 0.5 ps step
* rst_next crosses vdd/2 12.1 ps and ck2g 18.5 ps after the clk crossing, and
* q 6 ps after ck2g.
.subckt demux d clk rst rst_next q3 q2 q1 q0 ck2g vdd vss
* input gates
Cd d vss 2f
Cck clk vss 2f
Crs rst vss 1f

* inputs
Aind [%vd(d vss)] [dd] demux_adc
Ainc [%vd(clk vss)] [dclk] demux_adc
Ainr [%vd(rst vss)] [drst] demux_adc

* reset synchroniser, held from time 0
Ar1 drst dclk NULL NULL r1 NULL demux_sync
Ar2 r1 dclk NULL NULL rint NULL demux_sync

* divide by 4
Ac4 c4b dclk NULL rint c4 c4b demux_ff
Ack ckb c4 NULL rint ck ckb demux_ff

* shift register
As0 dd dclk NULL NULL s0 NULL demux_ff
As1 s0 dclk NULL NULL s1 NULL demux_ff
As2 s1 dclk NULL NULL s2 NULL demux_ff
As3 s2 dclk NULL NULL s3 NULL demux_ff

* load on ck2g, tree order
Aq0 s3 ck NULL NULL w0 NULL demux_ff
Aq1 s1 ck NULL NULL w1 NULL demux_ff
Aq2 s2 ck NULL NULL w2 NULL demux_ff
Aq3 s0 ck NULL NULL w3 NULL demux_ff

* outputs
Aout [w3 w2 w1 w0 ck rint] [%vd(o3 vss) %vd(o2 vss) %vd(o1 vss) %vd(o0 vss) %vd(ock vss) %vd(ors vss)] demux_dac
Ro3 o3 q3 100
Ro2 o2 q2 100
Ro1 o1 q1 100
Ro0 o0 q0 100
Rock ock ck2g 100
Rors ors rst_next 100

* average supply current
Isup vdd vss 300u

.model demux_adc adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1e-15 fall_delay=1e-15)
.model demux_sync d_dff (rise_delay=1e-15 fall_delay=1e-15 clk_delay=5p set_delay=5p reset_delay=5p ic=1)
.model demux_ff d_dff (rise_delay=1e-15 fall_delay=1e-15 clk_delay=5p set_delay=5p reset_delay=5p ic=0)
.model demux_dac dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p)
.ends demux
