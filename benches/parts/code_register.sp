* Phase code register of the logic, on the kit's standard cells

* The cells are the kit's own (DFFASRHQNx1, INVx2, BUFx2, BUFx4, rvt devices),
* which imphase/codestep.py reads from the kit's netlist at each run. The
* decode register has an asynchronous reset, so each bit is the kit's flip-flop
* with set and reset, and a registered output port maps onto that flip-flop
* and an inverter that drives the port.

* one register bit and its pin driver, set or reset to its first level
.subckt code_bit d clk setn resetn pin vdd vss
Xff clk d qn resetn setn vdd vss DFFASRHQNx1_ASAP7_75t_R
Xdrv qn vdd vss pin INVx2_ASAP7_75t_R
Cw_qn qn vss {0.15f*cap_scale*wire_scale}
.ends code_bit

* A bit that holds its level in a run is left as its pin driver alone, whose
* input sits where the flip-flop's QN would. tie is vss for a high pin.
.subckt code_hold tie pin vdd vss
Xdrv tie vdd vss pin INVx2_ASAP7_75t_R
.ends code_hold

* rclk from ck2g_d
* In the lane rclk rises one toggle flip-flop clock-to-output after every second
* rising edge of ck2g_d and then passes the clock tree. Here the first buffer
* stands for the toggle flip-flop and the next two for the tree, and every
* rising edge of ck2g_d clocks the register, so that a code can change every
* 500 ps at the phase of the clock where rclk's edge sits.
.subckt code_clock ck2g rclk vdd vss
Xtoggle ck2g vdd vss r1 BUFx2_ASAP7_75t_R
Xroot r1 vdd vss r2 BUFx4_ASAP7_75t_R
Xleaf r2 vdd vss rclk BUFx4_ASAP7_75t_R
Cw_r1 r1 vss {0.15f*cap_scale*wire_scale}
Cw_r2 r2 vss {5f*cap_scale*wire_scale}
.ends code_clock
