# ----------------------------------------------------------------------------
# report.tcl : slack, routing and power of the routed logic
# ----------------------------------------------------------------------------

# One Liberty corner is loaded a session, because a generated clock's latency
# mixes the corners when several are loaded together.
set corner   $::env(FRETTA_CORNER)
set results  $::env(FRETTA_RESULTS)

read_liberty $::env(FRETTA_LIBERTY)
read_db $results/6_final.odb

# run.py fails on any warning printed between these markers
set ::clock_tree_built 1
puts "sdc: begin"
read_sdc $::env(FRETTA_SDC)
puts "sdc: end"
read_spef $results/6_final.spef

proc figure {name value} {
    puts [format "%s = %.4f" $name $value]
}

# ----------------------------------------------------------------------------
# Constraint coverage
# ----------------------------------------------------------------------------

foreach clock {clk clk1 clk2 cmfb1 cmfb2} {
    if {[llength [get_clocks -quiet $clock]] != 1} {
        error "clock $clock is not defined"
    }
}
check_setup -verbose

# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

if {$corner ne "typical"} {
    set setup [worst_slack -max]
    set hold  [worst_slack -min]
    if {abs($setup) > 1e6 || abs($hold) > 1e6} {
        error "no constrained path at the $corner corner"
    }
    report_checks -path_delay max -group_path_count 3 -format end
    report_checks -path_delay min -group_path_count 3 -format end
    report_checks -path_delay max -fields {slew cap} -digits 3
    report_checks -path_delay min -fields {slew cap} -digits 3
    figure ${corner}_setup_slack_ns $setup
    figure ${corner}_hold_slack_ns  $hold
}

# ----------------------------------------------------------------------------
# Power, typical corner
# ----------------------------------------------------------------------------

if {$corner eq "typical"} {
    set_power_activity -input_ports {comp1 comp2} -activity $::env(FRETTA_ACTIVITY)
    set_power_activity -input_ports rst_n -activity 0
    report_power
    set total [lindex [sta::design_power [sta::cmd_scene]] 3]
    figure power_uw [expr {$total * 1e6}]
    figure antenna_nets [check_antennas]
}
