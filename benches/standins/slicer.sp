* Slicer stand-in
* Bench part only. The sign of inp - inn is taken at the rising clk edge
* (clk crossing vdd/2) and q crosses vdd/2 25 ps later, held until the next
* rising edge. Trims are ignored, and with park high q sits low and qb high.
* The bridges and the flop add about 2.5 ps to the 20 ps that the flop and ramp
* give at a 0.5 ps step, so the flop is set 2.55 ps short. The bridges
* quantize both crossings to the simulator's time points, so keep the step at
* 0.5 ps or less.
.subckt slicer inp inn clk q qb trim5 trim4 trim3 trim2 trim1 trim0 nb_trim park vdd vss
* input gates
Cip inp vss 2f
Cin inn vss 2f
Cck clk vss 2f
Cpark park vss 1f

* sample
Asgn [%vd(inp inn)] [dsgn] slicer_sign
Aclk [%vd(clk vss)] [dclk] slicer_clock
Apark [%vd(park vss)] [dpark] slicer_clock
Aff dsgn dclk NULL dpark dq dqb slicer_ff

* outputs, crossing 5 ps into a 10 ps ramp
Aout [dq dqb] [%vd(oq vss) %vd(oqb vss)] slicer_dac
Roq oq q 100
Roqb oqb qb 100

* average supply current
Bsup vdd vss i = v(nb_trim,vss) > 0.1 ? 100u : 0
Rnb nb_trim vss 1g

* A 2 mV dead band keeps a resting input from toggling the bridge at every
* time step, which collapses the step to its 1 fs delay.
.model slicer_sign adc_bridge (in_low=-1m in_high=1m rise_delay=1e-15 fall_delay=1e-15)
.model slicer_clock adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1e-15 fall_delay=1e-15)
.model slicer_ff d_dff (rise_delay=1e-15 fall_delay=1e-15 clk_delay=17.45p set_delay=1p reset_delay=1p ic=0)
.model slicer_dac dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p)
.ends slicer
