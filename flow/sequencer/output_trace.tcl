# outputs of the routed sequencer traced back to their flip-flops

foreach name {CORNER_LIB RESULTS} {
    if {![info exists ::env($name)]} {
        puts stderr "output_trace.tcl: $name is not set"
        exit 1
    }
}

read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb
source [file join [file dirname [info script]] registered_outputs.tcl]
puts "unregistered_outputs = [unregistered_outputs]"
exit 0
