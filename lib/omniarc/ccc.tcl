# ------------------------------------------------------------------------------
# ccc.tcl  Channel-connected components in evaluation order
# ------------------------------------------------------------------------------

namespace eval omniarc::ccc {}

proc omniarc::ccc::components {cell} {
    set rails   {VDD VSS}
    set ports   [dict get $cell ports]
    set devices [dict get $cell devices]

    # devices on each channel net
    set on_net {}
    foreach device $devices {
        foreach key {drain source} {
            set net [dict get $device $key]
            if {$net ni $rails} {
                dict lappend on_net $net $device
            }
        }
    }

    # components by search over shared channel nets
    set seen  {}
    set found {}
    foreach first $devices {
        if {[dict exists $seen [dict get $first name]]} continue
        dict set seen [dict get $first name] 1
        set queue   [list $first]
        set members {}
        set nets    {}
        set gates   {}
        while {[llength $queue] > 0} {
            set queue [lassign $queue device]
            lappend members $device
            lappend gates [dict get $device gate]
            foreach key {drain source} {
                set net [dict get $device $key]
                if {$net in $rails || $net in $nets} continue
                lappend nets $net
                foreach other [dict get $on_net $net] {
                    if {![dict exists $seen [dict get $other name]]} {
                        dict set seen [dict get $other name] 1
                        lappend queue $other
                    }
                }
            }
        }

        # inputs and outputs
        set names  [lmap device $devices {
            if {$device ni $members} continue
            dict get $device name
        }]
        set inputs [lsort -unique [lmap net $gates {
            if {$net in $nets} continue
            set net
        }]]
        set outputs {}
        foreach net $nets {
            set driven [expr {$net in $ports}]
            foreach device $devices {
                if {[dict get $device gate] eq $net && $device ni $members} {
                    set driven 1
                }
            }
            if {$driven} {
                lappend outputs $net
            }
        }
        lappend found [dict create devices $names nets $nets \
                           inputs $inputs outputs $outputs]
    }

    # order, each component after those that drive its gates
    set ordered {}
    set done    {}
    while {[llength $found] > 0} {
        set index 0
        foreach component $found {
            set ready 1
            foreach other $found {
                if {$other eq $component} continue
                foreach net [dict get $component inputs] {
                    if {$net in [dict get $other nets]} {
                        set ready 0
                    }
                }
            }
            if {$ready} break
            incr index
        }
        if {$index == [llength $found]} {
            set nets [lsort -unique [concat {*}[lmap c $found {dict get $c outputs}]]]
            error "OMNIARC-111 [dict get $cell name] line [dict get $cell line]:\
                   loop between components through [join $nets {, }],\
                   sequential cells are not supported"
        }
        lappend ordered [lindex $found $index]
        set found [lreplace $found $index $index]
    }
    return $ordered
}
