# ------------------------------------------------------------------------------
# compare.tcl  Discovered functions and arcs against the shipped library
# ------------------------------------------------------------------------------

namespace eval omniarc::compare {
    variable cells {
        sg13g2_a21oi_1  sg13g2_nand3b_1  sg13g2_buf_8   sg13g2_inv_1
        sg13g2_nand2_1  sg13g2_xnor2_1   sg13g2_mux2_1  sg13g2_ebufn_2
    }
    variable group_keys {pin related_pin timing_type timing_sense when sdf_cond}
}

# ------------------------------------------------------------------------------
# Discovery and the shipped side
# ------------------------------------------------------------------------------

# Both sides take one form, with inputs, outputs, functions {OUT {function
# three_state}} and a flat list of timing groups that carry their pin.
proc omniarc::compare::discover {cells} {
    variable group_keys
    set netlists [omniarc::spice::read_file [omniarc::corner::kit_file spice] $cells]
    set result {}
    foreach name $cells {
        set info [omniarc::cell::analyse [dict get $netlists $name]]
        set functions {}
        dict for {output entry} [dict get $info functions] {
            dict set functions $output [dict filter $entry key function three_state]
        }
        set groups [lmap group [omniarc::arcs::find $info] {
            dict filter $group key {*}$group_keys
        }]
        dict set result $name [dict create \
            inputs    [dict get $info inputs] \
            outputs   [dict get $info outputs] \
            functions $functions \
            groups    $groups]
    }
    return $result
}

proc omniarc::compare::shipped_cell {entry} {
    set inputs    {}
    set outputs   {}
    set functions {}
    set groups    {}
    dict for {pin values} [dict get $entry pins] {
        switch -- [dict get $values direction] {
            input  { lappend inputs $pin }
            output {
                lappend outputs $pin
                dict set functions $pin [dict filter $values key function three_state]
            }
        }
        foreach group [dict get $values timing] {
            lappend groups [dict merge [dict create pin $pin] $group]
        }
    }
    return [dict create inputs $inputs outputs $outputs functions $functions groups $groups]
}

# ------------------------------------------------------------------------------
# Expressions as vector sets
# ------------------------------------------------------------------------------

# Verilog conditions of sdf_cond become Liberty expressions: each
# comparison with 1'b0 or 1'b1 becomes a literal, a bare 1'b0 or 1'b1 a
# constant, && and || become & and |.
proc omniarc::compare::verilog_liberty {text} {
    set name {([A-Za-z_][A-Za-z0-9_]*)}
    set liberty $text
    regsub -all "${name}\\s*==\\s*1'\[bB\]1" $liberty {\1}  liberty
    regsub -all "${name}\\s*==\\s*1'\[bB\]0" $liberty {!\1} liberty
    regsub -all "${name}\\s*!=\\s*1'\[bB\]0" $liberty {\1}  liberty
    regsub -all "${name}\\s*!=\\s*1'\[bB\]1" $liberty {!\1} liberty
    regsub -all "1'\[bB\](\[01\])" $liberty {\1} liberty
    set liberty [string map {&& & || | ~ !} $liberty]
    if {[regexp {[='"]} $liberty]} {
        error "OMNIARC-131 expression '$text': not a condition on 1'b0 and 1'b1"
    }
    return $liberty
}

# The truth table of an expression over vars, or "" for an empty one.
# A failure names the side, the cell, the pin and the attribute.
proc omniarc::compare::vector_set {text vars where {form liberty}} {
    if {[string trim $text] eq ""} {
        return ""
    }
    if {[catch {
        if {$form eq "verilog"} {
            set text [verilog_liberty $text]
        }
        omniarc::boolean::truth_table $text $vars
    } table]} {
        regsub {^OMNIARC-\d+ } $table {} table
        error "OMNIARC-902 $where: $table"
    }
    return $table
}

# ------------------------------------------------------------------------------
# One cell
# ------------------------------------------------------------------------------

proc omniarc::compare::describe {group} {
    set text "[dict get $group pin] from [dict get $group related_pin]\
              [dict get $group timing_type] [dict get $group timing_sense]"
    if {[dict get $group when] eq ""} {
        return "$text without when"
    }
    return "$text when \"[dict get $group when]\""
}

proc omniarc::compare::quoted {text} {
    return [expr {$text eq "" ? "none" : "\"$text\""}]
}

# Each group gains its when set and a finding when sdf_cond holds on other
# vectors than when. An empty when and an empty sdf_cond agree.
proc omniarc::compare::prepare {name side groups vars findingsVar} {
    upvar 1 $findingsVar findings
    set prepared {}
    foreach group $groups {
        set pin   [dict get $group pin]
        set where "$side $name pin $pin from [dict get $group related_pin]"
        set when  [vector_set [dict get $group when] $vars "$where when"]
        set sdf   [vector_set [dict get $group sdf_cond] $vars "$where sdf_cond" verilog]
        if {$when ne $sdf && $sdf eq ""} {
            lappend findings "$name [describe $group], $side, has no sdf_cond"
        } elseif {$when ne $sdf} {
            lappend findings "$name [describe $group], $side, has sdf_cond\
                              \"[dict get $group sdf_cond]\", which holds on other vectors than when"
        }
        lappend prepared [dict merge $group [dict create when_set $when]]
    }
    return $prepared
}

proc omniarc::compare::key {group {fields {pin related_pin timing_type timing_sense when_set}}} {
    return [lmap field $fields {dict get $group $field}]
}

proc omniarc::compare::cell {name discovered shipped} {
    set findings {}

    # pins and variables
    set vars [dict get $discovered inputs]
    foreach input [dict get $shipped inputs] {
        if {$input ni $vars} {
            lappend vars $input
        }
    }
    foreach direction {inputs outputs} {
        set kind [string trimright $direction s]
        foreach pin [dict get $discovered $direction] {
            if {$pin ni [dict get $shipped $direction]} {
                lappend findings "$name $kind $pin is discovered but not shipped"
            }
        }
        foreach pin [dict get $shipped $direction] {
            if {$pin ni [dict get $discovered $direction]} {
                lappend findings "$name $kind $pin is shipped but not discovered"
            }
        }
    }

    # functions and three_state
    set matched_functions 0
    foreach output [dict get $discovered outputs] {
        if {$output ni [dict get $shipped outputs]} continue
        set same 1
        foreach attribute {function three_state} {
            set ours   [dict get $discovered functions $output $attribute]
            set theirs [dict get $shipped functions $output $attribute]
            set ours_set   [vector_set $ours $vars "discovered $name pin $output $attribute"]
            set theirs_set [vector_set $theirs $vars "shipped $name pin $output $attribute"]
            if {$ours_set ne $theirs_set} {
                set same 0
                lappend findings "$name $output $attribute differs, discovered [quoted $ours]\
                                  and shipped [quoted $theirs]"
            }
        }
        incr matched_functions $same
    }

    # timing groups, one to one by key
    set ours   [prepare $name discovered [dict get $discovered groups] $vars findings]
    set theirs [prepare $name shipped    [dict get $shipped groups]    $vars findings]
    set matches {}
    set left    {}
    foreach group $ours {
        set index [lsearch -exact [lmap other $theirs {key $other}] [key $group]]
        if {$index < 0} {
            lappend left $group
            continue
        }
        lappend matches [list $group [lindex $theirs $index]]
        set theirs [lreplace $theirs $index $index]
    }

    # A pair that differs in sense alone is one finding, not two.
    set loose {pin related_pin timing_type when_set}
    foreach group $left {
        set index [lsearch -exact [lmap other $theirs {key $other $loose}] [key $group $loose]]
        if {$index < 0} {
            lappend findings "$name [describe $group] is discovered but not shipped"
            continue
        }
        set other [lindex $theirs $index]
        set theirs [lreplace $theirs $index $index]
        lappend findings "$name [describe $group] is shipped as\
                          [dict get $other timing_sense]"
    }
    foreach group $theirs {
        lappend findings "$name [describe $group] is shipped but not discovered"
    }

    return [dict create \
        outputs           [llength [dict get $discovered outputs]] \
        functions_matched $matched_functions \
        discovered        [llength [dict get $discovered groups]] \
        shipped           [llength [dict get $shipped groups]] \
        matched           [llength $matches] \
        matches           $matches \
        findings          $findings]
}

# ------------------------------------------------------------------------------
# Whole comparison
# ------------------------------------------------------------------------------

# Discovery runs to the end before the shipped file is even located, so
# that nothing read from the shipped library can reach what is discovered.
proc omniarc::compare::run {cells {library ""}} {
    set found [discover $cells]

    # shipped library, attributes only
    if {$library eq ""} {
        set library [omniarc::corner::kit_file typical]
    }
    set shipped [omniarc::liberty_read::cells $library]
    foreach name $cells {
        if {![dict exists $shipped $name]} {
            error "OMNIARC-901 [file tail $library]: cell $name not found"
        }
    }

    set results {}
    foreach name $cells {
        dict set results $name [cell $name [dict get $found $name] \
                                    [shipped_cell [dict get $shipped $name]]]
    }
    return [dict create library $library cells $results]
}

proc omniarc::compare::findings {result} {
    set all {}
    dict for {name entry} [dict get $result cells] {
        lappend all {*}[dict get $entry findings]
    }
    return $all
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

proc omniarc::compare::shown_path {path} {
    set path [file normalize $path]
    set roots [list $omniarc::top_dir]
    if {[info exists ::env(PDK_ROOT)]} {
        set roots [linsert $roots 0 $::env(PDK_ROOT)]
    }
    foreach root $roots {
        set root [file normalize $root]
        if {[string first $root/ $path] == 0} {
            return [string range $path [expr {[string length $root] + 1}] end]
        }
    }
    return $path
}

proc omniarc::compare::report {result command} {
    set cells    [dict get $result cells]
    set library  [shown_path [dict get $result library]]
    set findings [findings $result]
    set lines {}

    lappend lines "<!-- Generated by omniarc-scan compare; do not edit. -->" \
        "# Discovered functions and arcs against the shipped library" "" \
        "## 1 Scope" "" \
        "This report is written by `$command`. It compares the functions and timing\
         groups that discovery finds in the kit's netlists of the\
         [llength [dict keys $cells]] cells of section 2 with the shipped library\
         `$library`. Discovery runs to the end on the netlists alone\
         before the shipped file is opened, and only attributes are read from it." "" \
        "Each output's function and three_state are compared by truth table over the\
         cell's inputs. A timing group matches one shipped group with the same related\
         pin, pin, timing_type and timing_sense, and with a when that holds on the same\
         set of input vectors. A group without when matches only a group without when.\
         On both sides the sdf_cond of every group must hold on exactly the vectors of\
         its when. Delay, transition, capacitance and power tables are not compared here,\
         because `signoff` compares them." "" \
        "## 2 Cells" "" \
        "The table counts, for each cell, the discovered outputs, the outputs whose\
         function and three_state both match, the timing groups on each side, the\
         groups matched one to one and the findings." "" \
        "| cell | outputs | functions matched | groups discovered | groups shipped | groups matched | findings |" \
        "|---|---:|---:|---:|---:|---:|---:|"
    dict for {name entry} $cells {
        lappend lines [format "| %s | %d | %d | %d | %d | %d | %d |" $name \
            [dict get $entry outputs] [dict get $entry functions_matched] \
            [dict get $entry discovered] [dict get $entry shipped] \
            [dict get $entry matched] [llength [dict get $entry findings]]]
    }

    lappend lines "" "## 3 Findings" ""
    if {[llength $findings] == 0} {
        lappend lines "The comparison gives no findings."
    } else {
        lappend lines "Each line is one difference between the discovered and the shipped\
                       library. A finding states a fact about the two libraries and is not\
                       a failure of the command."  ""
        foreach finding $findings {
            lappend lines "- $finding."
        }
    }
    return [join $lines \n]\n
}
