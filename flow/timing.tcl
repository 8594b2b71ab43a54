#----------------------------------------------------------------------
# timing.tcl  routed timing at one Liberty corner
#----------------------------------------------------------------------

#------------------------------------------------------------------ design
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

#------------------------------------------------------------------ derates
foreach kind {-cell_delay -net_delay} {
    set_timing_derate -late  1.05 $kind
    set_timing_derate -early 0.95 $kind
}

#------------------------------------------------------------------ parasitics
read_spef $::env(TIMING_SPEF)

#------------------------------------------------------------------ reports
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -violators

#------------------------------------------------------------------ routes
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} {
        continue
    }
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
        continue
    }
    if {[$net getWire] eq "NULL"} {
        puts "unrouted net [$net getName]"
        incr unrouted
    }
}
set antenna_nets [check_antennas -verbose]

#------------------------------------------------------------------ figures
puts "figure setup_slack = [format %.4f [sta::worst_slack -max]]"
puts "figure hold_slack = [format %.4f [sta::worst_slack -min]]"
puts "figure endpoints = [sta::endpoint_count]"
puts "figure unrouted = $unrouted"
puts "figure antenna = $antenna_nets"
