# ------------------------------------------------------------------------------
# liberty_read.tcl  Header, loads and arc attributes of a Liberty file
# ------------------------------------------------------------------------------

namespace eval omniarc::liberty_read {
    # One token is a comment, a quoted string, a continuation, a
    # punctuation mark or a bare word. Comments and continuations are
    # dropped after tokenising.
    variable token_re {/\*(?:[^*]|\*+[^*/])*\*+/|"(?:[^"\\]|\\.)*"|\\[ \t]*\r?\n|[{}();:,]|[^\s{}();:,"\\]+|\S}

    # Table contents, leakage and pin capacitances of a shipped library are
    # never kept. These attributes are parsed and dropped.
    variable dropped {
        values value cell_leakage_power capacitance rise_capacitance
        fall_capacitance rise_capacitance_range fall_capacitance_range
    }

    variable units {
        time_unit capacitive_load_unit voltage_unit current_unit
        leakage_power_unit pulling_resistance_unit
    }
    variable thresholds {
        input_threshold_pct_rise      input_threshold_pct_fall
        output_threshold_pct_rise     output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
    }
    variable base_template TIMING_DELAY_7x7ds1
}

# ------------------------------------------------------------------------------
# Parser
# ------------------------------------------------------------------------------

# A parsed item is one of
#   {a KEY VALUE}            simple attribute
#   {c KEY ARGS}             complex attribute
#   {g TYPE ARGS ITEMS}      group
# keep names dropped attributes that one caller reads from the project's own
# libraries.
proc omniarc::liberty_read::parse {path {keep {}}} {
    variable token_re
    variable dropped
    if {![file readable $path]} {
        error "OMNIARC-300 [file tail $path]: file not found or not readable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # tokenise
    set tokens [regexp -all -inline -- $token_re $text]
    set tokens [lsearch -all -inline -not -regexp $tokens {^(/\*|\\)}]

    set state [dict create path $path text $text tokens $tokens \
                   dropped [lmap name $dropped {expr {$name in $keep ? [continue] : $name}}]]
    set position 0
    set count [llength $tokens]
    set items [ParseItems $state position 0]
    if {$position < $count} {
        Fail $state $position 302 "closing brace without an open group"
    }
    return $items
}

proc omniarc::liberty_read::ParseItems {state positionVar depth} {
    set dropped [dict get $state dropped]
    upvar 1 $positionVar position
    set tokens [dict get $state tokens]
    set count  [llength $tokens]
    set items  {}

    while {$position < $count} {
        set name [lindex $tokens $position]
        if {$name eq "\}"} {
            if {$depth > 0} {
                incr position
            }
            return $items
        }
        if {![regexp {^[A-Za-z_][A-Za-z0-9_.\-]*$} $name]} {
            Fail $state $position 301 "unparsed statement at '$name'"
        }
        set start $position
        incr position
        set mark [lindex $tokens $position]

        # simple attribute
        if {$mark eq ":"} {
            set value [lindex $tokens [incr position]]
            if {[lindex $tokens [incr position]] ne ";"
                    || [string length $value] == 1 && $value in {\" ; ( ) , : \{ \}}} {
                Fail $state $start 301 "unparsed attribute '$name'"
            }
            incr position
            if {$name ni $dropped} {
                lappend items [list a $name [Unquote $value]]
            }
            continue
        }
        if {$mark ne "("} {
            Fail $state $start 301 "unparsed statement at '$name'"
        }

        # arguments
        incr position
        set args {}
        set expect_value 1
        while {1} {
            set token [lindex $tokens $position]
            if {$position >= $count || $token in {; \{ \} (}} {
                Fail $state $start 301 "unclosed argument list of '$name'"
            }
            incr position
            if {$token eq ")"} {
                break
            }
            if {$token eq ","} {
                set expect_value 1
                continue
            }
            if {!$expect_value} {
                Fail $state [expr {$position - 1}] 301 "missing comma in arguments of '$name'"
            }
            lappend args [Unquote $token]
            set expect_value 0
        }

        # complex attribute or group
        set token [lindex $tokens $position]
        if {$token eq ";"} {
            incr position
            if {$name ni $dropped} {
                lappend items [list c $name $args]
            }
        } elseif {$token eq "\{"} {
            incr position
            set body [ParseItems $state position [expr {$depth + 1}]]
            if {[lindex $tokens [expr {$position - 1}]] ne "\}" || $position > $count} {
                Fail $state $start 302 "group '$name' is not closed"
            }
            lappend items [list g $name $args $body]
        } else {
            Fail $state $start 301 "unparsed statement at '$name'"
        }
    }
    if {$depth > 0} {
        # The caller names the unclosed group, so step past the end.
        set position [expr {$count + 1}]
    }
    return $items
}

proc omniarc::liberty_read::Unquote {token} {
    if {[string index $token 0] eq "\""} {
        set token [string range $token 1 end-1]
        regsub -all {\\\r?\n} $token {} token
    }
    return $token
}

# The line of a token is found only on failure, by tokenising again
# with offsets.
proc omniarc::liberty_read::Fail {state position number message} {
    variable token_re
    set text  [dict get $state text]
    set index 0
    set line  [expr {[regexp -all {\n} $text] + 1}]
    foreach pair [regexp -all -inline -indices -- $token_re $text] {
        lassign $pair first last
        if {[regexp {^(/\*|\\)} [string range $text $first [expr {$first + 1}]]]} {
            continue
        }
        if {$index == $position} {
            set line [expr {[regexp -all {\n} [string range $text 0 $first]] + 1}]
            break
        }
        incr index
    }
    error "OMNIARC-$number [file tail [dict get $state path]] line $line: $message"
}

# ------------------------------------------------------------------------------
# Tree access
# ------------------------------------------------------------------------------

proc omniarc::liberty_read::library {path {keep {}}} {
    foreach item [parse $path $keep] {
        if {[lindex $item 0] eq "g" && [lindex $item 1] eq "library"} {
            return $item
        }
    }
    error "OMNIARC-303 [file tail $path]: no library group"
}

# A missing header item is reported at the library group's line.
proc omniarc::liberty_read::Missing {path number what} {
    set line 1
    set channel [open $path r]
    while {[gets $channel text] >= 0} {
        if {[regexp {^\s*library\s*\(} $text]} {
            break
        }
        incr line
    }
    close $channel
    error "OMNIARC-$number [file tail $path] line $line: library has no $what"
}

proc omniarc::liberty_read::groups {group type} {
    set found {}
    foreach item [lindex $group 3] {
        if {[lindex $item 0] eq "g" && [lindex $item 1] eq $type} {
            lappend found $item
        }
    }
    return $found
}

proc omniarc::liberty_read::attributes {group} {
    set values {}
    foreach item [lindex $group 3] {
        if {[lindex $item 0] in {a c}} {
            dict set values [lindex $item 1] [lindex $item 2]
        }
    }
    return $values
}

proc omniarc::liberty_read::numbers {text {what "index"}} {
    set list {}
    foreach word [split $text ", "] {
        if {$word eq ""} {
            continue
        }
        if {![string is double -strict $word]} {
            error "OMNIARC-304 $what: '$word' is not a number"
        }
        lappend list [expr {double($word)}]
    }
    return $list
}

# ------------------------------------------------------------------------------
# Public readers
# ------------------------------------------------------------------------------

proc omniarc::liberty_read::header {path} {
    variable units
    variable thresholds
    variable base_template
    set group [library $path]
    set top   [attributes $group]

    # units
    set unit_values {}
    foreach key $units {
        if {![dict exists $top $key]} {
            Missing $path 305 $key
        }
        dict set unit_values $key [dict get $top $key]
    }

    # thresholds and derate
    set threshold_values {}
    foreach key [concat $thresholds slew_derate_from_library] {
        if {![dict exists $top $key] || ![string is double -strict [dict get $top $key]]} {
            Missing $path 306 "numeric $key"
        }
        dict set threshold_values $key [expr {double([dict get $top $key])}]
    }
    set derate [dict get $threshold_values slew_derate_from_library]
    dict unset threshold_values slew_derate_from_library

    # nominal values
    set nominal {}
    foreach key {nom_process nom_voltage nom_temperature} {
        dict set nominal $key [expr {[dict exists $top $key] ? [dict get $top $key] : ""}]
    }

    # templates
    set templates {}
    foreach kind {lu_table_template power_lut_template} {
        foreach template [groups $group $kind] {
            set entry [dict create kind $kind]
            dict for {key value} [attributes $template] {
                switch -glob -- $key {
                    variable_* { dict set entry $key $value }
                    index_*    {
                        set what "[file tail $path] [lindex $template 2 0] $key"
                        dict set entry $key [numbers [lindex $value 0] $what]
                    }
                }
            }
            dict set templates [lindex $template 2 0] $entry
        }
    }
    if {![dict exists $templates $base_template]} {
        Missing $path 307 "template $base_template"
    }

    return [dict create \
        units                    $unit_values \
        thresholds               $threshold_values \
        slew_derate_from_library $derate \
        delay_model              [expr {[dict exists $top delay_model] ? [dict get $top delay_model] : ""}] \
        nominal                  $nominal \
        templates                $templates]
}

proc omniarc::liberty_read::max_capacitance {path} {
    set result {}
    foreach cell [groups [library $path] cell] {
        set name [lindex $cell 2 0]
        dict set result $name {}
        foreach pin [groups $cell pin] {
            set values [attributes $pin]
            if {[dict exists $values max_capacitance]} {
                dict set result $name [lindex $pin 2 0] [dict get $values max_capacitance]
            }
        }
    }
    return $result
}

proc omniarc::liberty_read::cells {path} {
    set result {}
    foreach cell [groups [library $path] cell] {
        set pins {}
        foreach pin [groups $cell pin] {
            set values [attributes $pin]
            set entry {}
            foreach key {direction function three_state} {
                dict set entry $key [expr {[dict exists $values $key] ? [dict get $values $key] : ""}]
            }
            set timing {}
            foreach group [groups $pin timing] {
                set values [attributes $group]
                set arc {}
                foreach key {related_pin timing_type timing_sense when sdf_cond} {
                    dict set arc $key [expr {[dict exists $values $key] ? [dict get $values $key] : ""}]
                }
                lappend timing $arc
            }
            dict set entry timing $timing
            dict set pins [lindex $pin 2 0] $entry
        }
        dict set result [lindex $cell 2 0] [dict create pins $pins]
    }
    return $result
}
