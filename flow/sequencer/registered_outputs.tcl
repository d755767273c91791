# outputs that are not driven by a flip-flop of their own through buffers only

# The register that drives a port through buffers alone, or {} and why not
proc output_register {port register_pins} {
    set term [[sta::find_pin [get_property $port full_name]] term]
    set net [expr {$term eq "NULL" ? "" : [$term net]}]
    for {set step 0} {$step < 100} {incr step} {
        if {$net eq "" || $net eq "NULL"} {
            return [list {} "no net"]
        }
        set drivers [get_pins -quiet -of_objects $net -filter "direction == output"]
        if {[llength $drivers] != 1} {
            return [list {} "[llength $drivers] cell outputs on net [get_full_name $net]"]
        }
        set pin [lindex $drivers 0]
        set instance [get_cells -of_objects $pin]
        if {[dict exists $register_pins [get_full_name $pin]]} {
            return [list [get_full_name $instance] ""]
        }
        set cell [get_lib_cells -of_objects $instance]
        if {![get_property $cell is_buffer]} {
            return [list {} "driven by [get_full_name $instance] ([get_name $cell])"]
        }
        set inputs [get_pins -of_objects $instance -filter "direction == input"]
        set net [get_nets -quiet -of_objects [lindex $inputs 0]]
    }
    return [list {} "more than 100 buffers"]
}

# Prints each port that fails and returns their count. A register that drives two ports is no
# port's own, so both count.
proc unregistered_outputs {} {
    set register_pins [dict create]
    foreach pin [all_registers -edge_triggered -output_pins] {
        dict set register_pins [get_full_name $pin] 1
    }

    set owners [dict create]
    set reasons [dict create]
    set ports [all_outputs]
    foreach port $ports {
        set name [get_property $port full_name]
        lassign [output_register $port $register_pins] register reason
        if {$register eq ""} {
            dict set reasons $name $reason
        } else {
            dict lappend owners $register $name
        }
    }
    dict for {register names} $owners {
        if {[llength $names] > 1} {
            foreach name $names {
                dict set reasons $name "register $register also drives [join [lsearch -all -inline -not $names $name] {, }]"
            }
        }
    }

    dict for {name reason} $reasons {
        puts "unregistered output $name: $reason"
    }
    puts "[llength $ports] outputs traced"
    return [dict size $reasons]
}
