# ------------------------------------------------------------------------------
# switch.tcl  Switch-level evaluation and output functions
# ------------------------------------------------------------------------------

namespace eval omniarc::switch {}
namespace eval omniarc::cell {}

# ------------------------------------------------------------------------------
# Switch-level evaluation
# ------------------------------------------------------------------------------

# Values are 0, 1, X and Z. A net is 1 when a path of devices that surely
# conduct reaches VDD and no path of devices that surely or possibly
# conduct reaches VSS, and 0 for the converse. It is Z when no such path
# reaches either rail, and X in every other case: a fight between the
# rails, or a rail reached only through a device whose gate is X or Z.
# The rule never guesses a driven value, so an X gate can only widen X.
proc omniarc::switch::evaluate {cell vector {components {}}} {
    if {[llength $components] == 0} {
        set components [omniarc::ccc::components $cell]
    }
    set values [dict create VDD 1 VSS 0]
    foreach port [dict get [omniarc::cell::ports $cell] inputs] {
        if {![dict exists $vector $port] || [dict get $vector $port] ni {0 1}} {
            error "OMNIARC-125 [dict get $cell name] line [dict get $cell line]:\
                   vector '$vector' gives input $port no value 0 or 1"
        }
        dict set values $port [dict get $vector $port]
    }
    set devices {}
    foreach device [dict get $cell devices] {
        dict set devices [dict get $device name] $device
    }

    # components in order
    foreach component $components {
        set members [lmap name [dict get $component devices] {dict get $devices $name}]
        set nets    [dict get $component nets]
        set gates   [lmap device $members {dict get $device gate}]
        set passes  1
        foreach net $gates {
            if {$net in $nets} {
                set passes [expr {[llength $nets] + 2}]
            }
        }

        # A component that drives its own gates is solved again until its
        # nets stop changing, starting from X on every net.
        foreach net $nets {
            dict set values $net X
        }
        for {set pass 0} {$pass < $passes} {incr pass} {
            set solved [solve $members $nets $values]
            set stable [expr {[dict merge $values $solved] eq $values}]
            set values [dict merge $values $solved]
            if {$stable} break
        }
    }
    return $values
}

proc omniarc::switch::solve {members nets values} {
    # conduction of each device
    set edges {}
    foreach device $members {
        set gate [dict get $device gate]
        set level [expr {[dict exists $values $gate] ? [dict get $values $gate] : "X"}]
        set on [expr {[dict get $device model] eq "sg13_lv_pmos" ? 0 : 1}]
        if {$level ni {0 1}} {
            set conduction X
        } else {
            set conduction [expr {$level == $on}]
        }
        lappend edges [list [dict get $device drain] [dict get $device source] $conduction]
    }

    # paths to the rails
    set sure_high     [reach VDD {1}   $edges]
    set possible_high [reach VDD {1 X} $edges]
    set sure_low      [reach VSS {1}   $edges]
    set possible_low  [reach VSS {1 X} $edges]

    set result {}
    foreach net $nets {
        set high [expr {$net in $possible_high}]
        set low  [expr {$net in $possible_low}]
        if {!$high && !$low} {
            dict set result $net Z
        } elseif {$net in $sure_high && !$low} {
            dict set result $net 1
        } elseif {$net in $sure_low && !$high} {
            dict set result $net 0
        } else {
            dict set result $net X
        }
    }
    return $result
}

# The search stops at the other rail, so that no path runs through a rail.
proc omniarc::switch::reach {rail allowed edges} {
    set reached [list $rail]
    set queue   [list $rail]
    while {[llength $queue] > 0} {
        set queue [lassign $queue net]
        if {$net in {VDD VSS} && $net ne $rail} continue
        foreach edge $edges {
            lassign $edge a b conduction
            if {$conduction ni $allowed} continue
            foreach {from to} [list $a $b $b $a] {
                if {$from eq $net && $to ni $reached} {
                    lappend reached $to
                    lappend queue $to
                }
            }
        }
    }
    return $reached
}

# ------------------------------------------------------------------------------
# Cell analysis
# ------------------------------------------------------------------------------

proc omniarc::cell::ports {cell} {
    set channel {}
    set gates   {}
    foreach device [dict get $cell devices] {
        lappend channel [dict get $device drain] [dict get $device source]
        lappend gates   [dict get $device gate]
    }
    set inputs  {}
    set outputs {}
    foreach port [dict get $cell ports] {
        if {$port in {VDD VSS}} continue
        if {$port in $channel} {
            lappend outputs $port
        } elseif {$port in $gates} {
            lappend inputs $port
        }
    }
    return [dict create inputs $inputs outputs $outputs]
}

proc omniarc::cell::analyse {cell} {
    set name  [dict get $cell name]
    set where "$name line [dict get $cell line]"
    foreach rail {VDD VSS} {
        if {$rail ni [dict get $cell ports]} {
            error "OMNIARC-123 $where: no port $rail"
        }
    }
    set inputs  [dict get [ports $cell] inputs]
    set outputs [dict get [ports $cell] outputs]
    if {[llength $outputs] == 0} {
        error "OMNIARC-124 $where: no output port"
    }

    # truth tables, first input most significant
    set components [omniarc::ccc::components $cell]
    set count [llength $inputs]
    set tables {}
    for {set index 0} {$index < (1 << $count)} {incr index} {
        set vector [vector $inputs $index]
        set values [omniarc::switch::evaluate $cell $vector $components]
        foreach output $outputs {
            set value [dict get $values $output]
            if {$value eq "X" && $count == 0} {
                error "OMNIARC-121 $where: output $output is X with no inputs"
            }
            if {$value eq "X"} {
                error "OMNIARC-121 $where: output $output is X at\
                       [join [lmap {k v} $vector {string cat $k = $v}]]"
            }
            dict lappend tables $output $value
        }
    }

    # functions, Z vectors as don't-cares
    set functions {}
    foreach output $outputs {
        set table [dict get $tables $output]
        set ones  [lsearch -all -exact $table 1]
        set zs    [lsearch -all -exact $table Z]
        if {[llength $zs] == [llength $table]} {
            error "OMNIARC-122 $where: output $output is Z in every vector"
        }
        set function [omniarc::boolean::liberty \
                          [omniarc::boolean::minimise $ones $zs $inputs] $inputs]
        set three_state ""
        if {[llength $zs] > 0} {
            set three_state [omniarc::boolean::liberty \
                                 [omniarc::boolean::minimise $zs {} $inputs] $inputs]
        }
        dict set functions $output [dict create function $function \
                                        three_state $three_state table $table]
    }
    return [dict create name $name line [dict get $cell line] inputs $inputs \
                outputs $outputs power {VDD VSS} functions $functions]
}

proc omniarc::cell::vector {inputs index} {
    set count  [llength $inputs]
    set vector {}
    foreach input $inputs {
        incr count -1
        dict set vector $input [expr {($index >> $count) & 1}]
    }
    return $vector
}
