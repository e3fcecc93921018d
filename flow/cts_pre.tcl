# Before the clock tree

# Cloning the inverter behind the rclk divider deletes the pin on which rclk is
# defined, and the tree builder then stops on a segmentation fault, so the flow's
# cloning of clock inverters is left out.
rename repair_clock_inverters {}
proc repair_clock_inverters {args} {
    puts "clock inverters are not cloned"
}
