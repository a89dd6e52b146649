# ----------------------------------------------------------------------------
# fretta_sar.sdc : constraints of the Fretta SAR logic
# ----------------------------------------------------------------------------

set period_ns   1000.0
set input_max   2.0
set input_min   0.1
set output_max  2.0
set output_min  0.0
set driver      sky130_fd_sc_hd__buf_4
set load_pf     0.010

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

create_clock -name clk -period $period_ns [get_ports clk]

# The comparator clocks and the CMFB phases are clk ANDed with a register
# that changes while clk is low. Each output port carries a combinational
# generated clock, so these paths are timed as clocks and never as data.
create_generated_clock -name clk1  -source [get_ports clk] -combinational [get_ports clk1]
create_generated_clock -name clk2  -source [get_ports clk] -combinational [get_ports clk2]
create_generated_clock -name cmfb1 -source [get_ports clk] -combinational [get_ports cmfb1]
create_generated_clock -name cmfb2 -source [get_ports clk] -combinational -invert [get_ports cmfb2]

set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell $driver [all_inputs]
set_load $load_pf [all_outputs]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

# Each comparator decides after the rising edge of its own clock, and its
# result is taken on the falling edge of clk.
set_input_delay -clock clk1 -max $input_max [get_ports comp1]
set_input_delay -clock clk1 -min $input_min [get_ports comp1]
set_input_delay -clock clk2 -max $input_max [get_ports comp2]
set_input_delay -clock clk2 -min $input_min [get_ports comp2]

set data_outputs [get_ports {track amp rst sample clear ctrl1[*] ctrl2[*] dout[*] valid}]
set_output_delay -clock clk -max $output_max $data_outputs
set_output_delay -clock clk -min $output_min $data_outputs

# ----------------------------------------------------------------------------
# Clock gates
# ----------------------------------------------------------------------------

# OpenSTA infers no gating check on a gate that drives only a port, so each
# gate gets data checks of its own. An enable must settle before clk rises
# and must hold until clk has fallen at the gate. The multicycles move the
# zero-cycle data checks onto the next rising edge and the launching edge.
# They name the enable pin with -through, because OpenSTA takes -to such a
# pin as well but warns (STA-1551) that it is no endpoint.
proc gate_of {net} {
    while {1} {
        set drivers [get_pins -quiet -of_objects [get_nets $net] -filter "direction==output"]
        if {[llength $drivers] != 1} {
            error "net $net has [llength $drivers] drivers"
        }
        set cell [get_cells -of_objects $drivers]
        set inputs [get_pins -of_objects $cell -filter "direction==input"]
        if {[llength $inputs] > 1} {
            return $cell
        }
        set net [get_full_name [get_nets -of_objects $inputs]]
    }
}

foreach port {clk1 clk2 cmfb1} {
    set gate [gate_of $port]
    set clock_pin {}
    set enables {}
    foreach pin [get_pins -of_objects $gate -filter "direction==input"] {
        if {[llength [get_property $pin clocks]]} {
            lappend clock_pin $pin
        } else {
            lappend enables $pin
        }
    }
    if {[llength $clock_pin] != 1 || [llength $enables] == 0} {
        error "no single clock pin and enable on the gate of $port"
    }
    foreach pin $enables {
        set_data_check -rise_from $clock_pin -to $pin -setup 0
        set_data_check -fall_from $clock_pin -to $pin -hold 0
        set_multicycle_path -setup 1 -through $pin
        set_multicycle_path -hold -1 -through $pin
    }
}

# rst_n is asynchronous to clk, so it is held to a delay bound that no clock
# edge moves, and it has no hold or removal check.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
