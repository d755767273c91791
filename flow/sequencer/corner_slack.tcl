# worst setup and hold slack of the routed sequencer at one Liberty corner, without and with the derate

foreach name {CORNER_LIB RESULTS} {
    if {![info exists ::env($name)]} {
        puts stderr "corner_slack.tcl: $name is not set"
        exit 1
    }
}

read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef

# one line for the slack and its path, then the path in full
proc worst {check delay suffix} {
    set ends [find_timing_paths -path_delay $delay -group_path_count 1 -sort_by_slack]
    if {[llength $ends] == 0} {
        puts stderr "corner_slack.tcl: no $check path found"
        exit 1
    }
    set end [lindex $ends 0]
    set from [get_full_name [get_property $end startpoint]]
    set to [get_full_name [get_property $end endpoint]]
    puts "corner_${check}_slack$suffix = [format %.4f [sta::worst_slack -$delay]]"
    puts "corner_${check}_path$suffix = $from -> $to"
    report_checks -path_delay $delay -group_path_count 1 -digits 3
}

# the constraints carry the derate, so the plain figures take it off first
set_timing_derate -early 1.0
set_timing_derate -late 1.0
worst setup max _plain
worst hold min _plain

set_timing_derate -early 0.95
set_timing_derate -late 1.05
worst setup max ""
worst hold min ""
exit 0
