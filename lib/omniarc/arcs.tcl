# ------------------------------------------------------------------------------
# arcs.tcl  Timing groups found from the truth tables
# ------------------------------------------------------------------------------

namespace eval omniarc::arcs {}

# ------------------------------------------------------------------------------
# Sensitising vectors
# ------------------------------------------------------------------------------

# Each side state of the other inputs, in vector order, with the output at
# both values of the input. A data vector drives the output to two different
# values; an enable vector moves it between driven and Z, and its sense is
# positive_unate when the output is driven with the input at 1.
proc omniarc::arcs::scan {info input output} {
    set inputs [dict get $info inputs]
    set table  [dict get $info functions $output table]
    set others [lsearch -all -inline -exact -not $inputs $input]
    set bit    [expr {1 << ([llength $inputs] - 1 - [lsearch -exact $inputs $input])}]
    set found  {}
    for {set index 0} {$index < (1 << [llength $others])} {incr index} {
        set side [omniarc::cell::vector $others $index]
        set term 0
        foreach name $inputs {
            set term [expr {$term * 2 + ($name eq $input ? 0 : [dict get $side $name])}]
        }
        set low  [lindex $table $term]
        set high [lindex $table [expr {$term | $bit}]]
        if {"$low$high" in {01 10}} {
            set sense [expr {$high ? "positive_unate" : "negative_unate"}]
            lappend found [dict create side $side sense $sense kind data driven {}]
        } elseif {"$low$high" in {0Z 1Z Z0 Z1}} {
            set driven [string map {Z ""} $low$high]
            set sense [expr {$high eq "Z" ? "negative_unate" : "positive_unate"}]
            lappend found [dict create side $side sense $sense kind enable driven $driven]
        }
    }
    return $found
}

proc omniarc::arcs::sensitising {info input output} {
    return [lmap found [scan $info $input $output] {
        dict remove $found driven
    }]
}

# ------------------------------------------------------------------------------
# Timing groups
# ------------------------------------------------------------------------------

proc omniarc::arcs::find {info} {
    set groups {}
    foreach output [dict get $info outputs] {
        foreach input [dict get $info inputs] {
            set data   {}
            set enable {}
            foreach found [scan $info $input $output] {
                lappend [dict get $found kind] $found
            }
            lappend groups {*}[combinational $info $input $output $data]
            lappend groups {*}[three_state $info $input $output $enable]
        }
    }
    return $groups
}

proc omniarc::arcs::group {input output type sense when sdf_cond default vectors} {
    return [dict create pin $output related_pin $input timing_type $type \
                timing_sense $sense when $when sdf_cond $sdf_cond \
                default $default vectors $vectors]
}

proc omniarc::arcs::combinational {info input output found} {
    if {[llength $found] == 0} {
        return {}
    }
    set vectors [lmap f $found {
        dict create side [dict get $f side] sense [dict get $f sense] edges {rise fall}
    }]
    set senses [lsort -unique [lmap f $found {dict get $f sense}]]
    set others [dict keys [dict get [lindex $found 0] side]]

    # one sense
    if {[llength $senses] == 1} {
        if {[llength $vectors] == 1} {
            return [list [group $input $output combinational $senses "" "" 0 $vectors]]
        }
        set groups {}
        foreach vector $vectors {
            lassign [condition [list [dict get $vector side]] $others] when sdf_cond
            lappend groups [group $input $output combinational $senses \
                                $when $sdf_cond 0 [list $vector]]
        }
        lappend groups [group $input $output combinational $senses "" "" 1 $vectors]
        return $groups
    }

    # both senses, in the order of their first vector
    set groups {}
    set order {}
    foreach f $found {
        if {[dict get $f sense] ni $order} {
            lappend order [dict get $f sense]
        }
    }
    foreach sense $order {
        set chosen [lmap vector $vectors {
            if {[dict get $vector sense] ne $sense} continue
            set vector
        }]
        lassign [condition [lmap v $chosen {dict get $v side}] $others] when sdf_cond
        lappend groups [group $input $output combinational $sense \
                            $when $sdf_cond 0 $chosen]
    }
    lappend groups [group $input $output combinational non_unate "" "" 1 $vectors]
    return $groups
}

# Liberty's three_state_disable has cell_rise for 0 to Z and cell_fall for
# 1 to Z, so its edges come from the opposite data values to the enable's.
proc omniarc::arcs::three_state {info input output found} {
    if {[llength $found] == 0} {
        return {}
    }
    set senses [lsort -unique [lmap f $found {dict get $f sense}]]
    if {[llength $senses] > 1} {
        error "OMNIARC-141 [dict get $info name] line [dict get $info line]:\
               enable $input of $output has no single polarity"
    }
    set disable [expr {$senses eq "positive_unate" ? "negative_unate" : "positive_unate"}]
    set enabling  {}
    set disabling {}
    foreach f $found {
        set side [dict get $f side]
        set high [expr {[dict get $f driven] == 1}]
        lappend enabling  [dict create side $side sense $senses \
                               edges [expr {$high ? "rise" : "fall"}]]
        lappend disabling [dict create side $side sense $disable \
                               edges [expr {$high ? "fall" : "rise"}]]
    }
    return [list \
                [group $input $output three_state_enable  $senses  "" "" 0 $enabling] \
                [group $input $output three_state_disable $disable "" "" 0 $disabling]]
}

# when and sdf_cond of a set of side states, both from one minimised cover
proc omniarc::arcs::condition {sides others} {
    set terms [lmap side $sides {
        set term 0
        foreach name $others {
            set term [expr {$term * 2 + [dict get $side $name]}]
        }
        set term
    }]
    set cubes [omniarc::boolean::minimise $terms {} $others]
    return [list [omniarc::boolean::sop $cubes $others] \
                [omniarc::boolean::verilog $cubes $others]]
}
