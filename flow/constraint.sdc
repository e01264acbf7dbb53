# ---------------------------------------------------------------------------
# constraint.sdc  timing constraints of trim_seq
# ---------------------------------------------------------------------------

current_design trim_seq

# Clock
# tick is high for 1.1 ms of a 10 ms period. The clock keeps that duty on
# a 1 us period, far shorter than the ring's, so a slack still means margin.
# begun takes the falling edge and enabled the rising one.
set clk_period 1000
set clk_high   110

create_clock -name tick -period $clk_period -waveform [list 0 $clk_high] [get_ports tick]
set_clock_uncertainty -setup 0.2  [get_clocks tick]
set_clock_uncertainty -hold  0.05 [get_clocks tick]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks tick]
}

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Drive and load
set inputs [get_ports {por_b ptat[*] ctat[*]}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports tick]
set_load 0.020 [get_ports load]
set_load 0.005 [get_ports ready]

# Ports
# The word is static and por_b is released within stage 1, so each gets a
# fifth of the period against the rising edge of tick.
set port_delay [expr {$clk_period * 0.2}]

set_input_delay  -clock tick -max $port_delay $inputs
set_input_delay  -clock tick -min 0           $inputs
set_output_delay -clock tick -max $port_delay [get_ports {load ready}]
set_output_delay -clock tick -min 0           [get_ports {load ready}]
