# worst setup and hold slack of the routed sequencer at one Liberty corner

foreach name {CORNER_LIB RESULTS} {
    if {![info exists ::env($name)]} {
        puts stderr "corner_slack.tcl: $name is not set"
        exit 1
    }
}

read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $::env(RESULTS)/6_final.spef

puts "corner_setup_slack = [format %.4f [sta::worst_slack -max]]"
puts "corner_hold_slack = [format %.4f [sta::worst_slack -min]]"
exit 0
