# Lane logic constraints, in ps and fF

current_design rx_logic

# control clock
create_clock -name clk_ctl -period 1000 [get_ports clk_ctl]

# Demux clocks. E0's divider leaves reset 406.25 ps after D0's (3.25 periods of
# the 8 GHz clock), so ck2g_e is ck2g_d shifted by that much at every corner.
create_clock -name ck2g_d -period 500 [get_ports ck2g_d]
create_clock -name ck2g_e -period 500 -waveform {406.25 656.25} [get_ports ck2g_e]

# The spacing error of the two phase paths (4 ps at 3 sigma) and the two
# dividers' own delays move ck2g_e against ck2g_d, and so the 94 ps transfer.
set_clock_uncertainty 10 -from [get_clocks ck2g_e] -to [get_clocks ck2g_d]

# rclk, ck2g_d divided by two at the toggle flip-flop of the deserialiser. A
# clock defined on the flip-flop's own output stopped the tree builder, so it is
# defined on the inverter behind it: the first cell other than a buffer on the
# way back from the clock pin of an rclk register.
proc driver_of {pin} {
    return [get_pins -of_objects [get_nets -of_objects $pin] -filter "direction == output"]
}
set rclk_source [driver_of [get_pins {deser.word_next$*/CLK}]]
while {[string match BUF* [get_property [get_cells -of_objects $rclk_source] ref_name]]} {
    set rclk_source [driver_of [get_pins -of_objects [get_cells -of_objects $rclk_source] -filter "direction == input"]]
}
create_generated_clock -name rclk -source [get_ports ck2g_d] -divide_by 2 $rclk_source

# 5 % derate on every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Edges and loads at the ports. The demux outputs and ck2g rise in 10 to 27 ps
# (20 to 80 %, ff to ss). The tree builder stops on a segmentation fault when a
# clock port has a transition (or a driving cell) while derates are set, so the
# clock ports get theirs only where the routed logic is timed.
set_input_transition 25 [all_inputs -no_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_input_transition 25 [get_ports {clk_ctl ck2g_d ck2g_e}]
}
set_load 5 [all_outputs]

# Demux words. dq and eq settle 31 to 77 ps after their own ck2g rises (demux
# bench, ff to ss). At ss eq0..eq3 change 16.4 ps before ck2g_d rises, so eq is
# timed against ck2g_e, on which the logic captures it. E1's divider runs
# 187.5 ps behind E0's, so eq4..eq7 change 208 to 229 ps after ck2g_e (launch
# run of the model's parameters, ff to ss).
set_input_delay -clock ck2g_d -min 30 [get_ports {dq[*]}]
set_input_delay -clock ck2g_d -max 80 [get_ports {dq[*]}]
set_input_delay -clock ck2g_e -min 30 [get_ports {eq[0] eq[1] eq[2] eq[3]}]
set_input_delay -clock ck2g_e -max 80 [get_ports {eq[0] eq[1] eq[2] eq[3]}]
set_input_delay -clock ck2g_e -min 150 [get_ports {eq[4] eq[5] eq[6] eq[7]}]
set_input_delay -clock ck2g_e -max 300 [get_ports {eq[4] eq[5] eq[6] eq[7]}]

# Pair register to word register. The pair loads only on the ck2g_d edge where
# rclk falls, so the hold check is half an rclk period away from the rising
# edge that reads it, not on the ck2g_d edge that coincides with it.
set_multicycle_path -hold 1 -start -from [get_clocks ck2g_d] -to [get_clocks rclk]

# register bus and status, half a clk_ctl period on either side
set bus_inputs [get_ports {reg_addr[*] reg_wr reg_wdata[*]}]
set_input_delay -clock clk_ctl -min 0 $bus_inputs
set_input_delay -clock clk_ctl -max 500 $bus_inputs
set status_outputs [get_ports {reg_rdata[*] locked cal_fail idle}]
set_output_delay -clock clk_ctl -min 0 $status_outputs
set_output_delay -clock clk_ctl -max 500 $status_outputs

# Power, divider and trim controls of the lane, settled within half a clk_ctl
# period.
set lane_controls [get_ports {pd park div_rst cal trim_d0[*] trim_d1[*] trim_e0[*] trim_e1[*]}]
set_output_delay -clock clk_ctl -min 0 $lane_controls
set_output_delay -clock clk_ctl -max 500 $lane_controls

# Phase pins, settled within half an rclk period of the ck2g_d edge on which
# rclk rises, because the loop's delay of 4 to 5 rclk cycles leaves no more.
set phase_pins [get_ports {sgn_i_d sgn_q_d th_d[*] dl_d[*] sgn_i_e sgn_q_e th_e[*] dl_e[*]}]
set_output_delay -clock rclk -min 0 $phase_pins
set_output_delay -clock rclk -max 500 $phase_pins

# The word leaves with rclk as its clock, so where the routed logic is timed
# it counts from the rclk pin, half a period on either side. A second clock on
# the rclk net stops the tree builder, so the flow itself times the word
# against rclk.
set word_clock rclk
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    create_generated_clock -name rclk_pin -source $rclk_source -divide_by 1 [get_ports rclk]
    set word_clock rclk_pin
}
set_output_delay -clock $word_clock -min 0 [get_ports {word[*]}]
set_output_delay -clock $word_clock -max 500 [get_ports {word[*]}]

# Asynchronous inputs, each into a two-flop synchroniser (rst_n into the
# reset synchroniser's clear).
set_false_path -from [get_ports {rst_n lane_en idle_req}]

# Crossings between clk_ctl and the recovered clocks pass two-flop
# synchronisers, Gray counts or fields held still while a toggle crosses. The
# hold check is dropped and the delay bounded to one period of the capturing
# clock, so a Gray count stays a Gray count at the far side. The two
# recovered-domain resets are released only while those clocks are stopped.
foreach {from to period} {clk_ctl rclk 1000 rclk clk_ctl 1000 clk_ctl ck2g_d 500 clk_ctl ck2g_e 500} {
    set_max_delay -ignore_clock_latency $period -from [get_clocks $from] -to [get_clocks $to]
    set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
}
