# ------------------------------------------------------------------------------
# mapping.tcl  Yosys mapping and equivalence of the counter-comparator
# ------------------------------------------------------------------------------

package require json

namespace eval omniarc::mapping {
    variable top        counter_cmp
    variable design     [file join $omniarc::top_dir designs counter_cmp.v]
    variable script     [file join $omniarc::top_dir synth map.tcl]
    variable time_limit 120
    variable runs       0

    # Yosys's own flip-flop cells, which stay unmapped in this release.
    # Latches and SR cells are not flip-flops and fail the check.
    variable flip_flop_re {^\$_(DFF|DFFE|SDFF|SDFFE|SDFFCE|DFFSR|DFFSRE|ALDFF|ALDFFE)_[NP01]+_$}
}

# ------------------------------------------------------------------------------
# Library cells
# ------------------------------------------------------------------------------

# Returns {cells NAMES three_state NAMES untimed {CELL ARCS}}. A
# three-state cell is listed in both, so that the judge can refuse it by
# name. untimed gives, for each cell that has them, the inputs that an
# output's function or three-state condition uses without a timing group
# from them, each as "INPUT to OUTPUT".
proc omniarc::mapping::library_cells {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "OMNIARC-951 [file tail $path]: library not found or not readable"
    }
    set group       [omniarc::liberty_read::library $path]
    set cells       {}
    set three_state {}
    set untimed     [dict create]
    foreach cell [omniarc::liberty_read::groups $group cell] {
        set name [lindex $cell 2 0]
        lappend cells $name
        set pins [omniarc::liberty_read::groups $cell pin]
        set inputs {}
        foreach pin $pins {
            set attributes [omniarc::liberty_read::attributes $pin]
            if {[dict exists $attributes direction] && [dict get $attributes direction] eq "input"} {
                lappend inputs [lindex $pin 2 0]
            }
        }
        foreach pin $pins {
            set attributes [omniarc::liberty_read::attributes $pin]
            if {[dict exists $attributes three_state] && $name ni $three_state} {
                lappend three_state $name
            }
            set related {}
            foreach timing [omniarc::liberty_read::groups $pin timing] {
                set timing_attributes [omniarc::liberty_read::attributes $timing]
                if {[dict exists $timing_attributes related_pin]} {
                    lappend related {*}[dict get $timing_attributes related_pin]
                }
            }
            set text {}
            foreach key {function three_state} {
                if {[dict exists $attributes $key]} {
                    lappend text [dict get $attributes $key]
                }
            }
            set used [omniarc::boolean::names [join $text] $inputs]
            foreach input $used {
                if {$input ni $related} {
                    dict lappend untimed $name "$input to [lindex $pin 2 0]"
                }
            }
        }
    }
    if {[llength $cells] == 0} {
        error "OMNIARC-952 [file tail $path]: library holds no cell"
    }
    return [dict create cells $cells three_state $three_state untimed $untimed]
}

# ------------------------------------------------------------------------------
# Yosys runs
# ------------------------------------------------------------------------------

# Each run gets a fresh short TMPDIR. ABC hangs under a long TMPDIR when
# TERM is unset or dumb, and Yosys caches the converted library in TMPDIR
# by path and by a one-second time stamp, so a library rewritten at the
# same path could otherwise be mapped from a stale copy.
proc omniarc::mapping::run {step library netlist log} {
    variable design
    variable script
    variable time_limit
    variable runs
    foreach tool {yosys timeout env} {
        if {[auto_execok $tool] eq ""} {
            error "OMNIARC-953 $tool not found"
        }
    }
    set temporary [file join /tmp omniarc-map-[pid]-[incr runs]]
    file delete -force $temporary
    file mkdir $temporary
    set command [list env TMPDIR=$temporary OMNIARC_STEP=$step OMNIARC_DESIGN=$design \
                     OMNIARC_LIBRARY=$library OMNIARC_NETLIST=$netlist \
                     timeout $time_limit yosys -c $script]
    set status 0
    if {[catch {exec {*}$command >& $log} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            file delete -force $temporary
            error "OMNIARC-953 yosys $step did not run: $message"
        }
        set status [lindex $code 2]
    }
    file delete -force $temporary

    # log
    set channel [open $log r]
    set text [read $channel]
    close $channel

    if {$status == 124} {
        error "OMNIARC-954 [file tail $library]: yosys $step timed out after $time_limit s"
    }
    if {$status != 0} {
        set reason "exit status $status"
        if {[regexp -line {^ERROR: (.*)$} $text -> first]} {
            set reason $first
        }
        error "OMNIARC-955 [file tail $library]: yosys $step failed: $reason (see $log)"
    }
    return $text
}

# ------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------

# Counts the cell types of the top module of a JSON netlist. Every cell
# must be a library cell that is not three-state and is timed from every
# input that its function uses, or a flip-flop.
proc omniarc::mapping::judge {text library} {
    variable top
    variable flip_flop_re
    if {[catch {dict get [::json::json2dict $text] modules $top cells} cells]
            || [catch {dict size $cells}]} {
        error "OMNIARC-956 netlist: no module $top with cells"
    }
    set counts {}
    dict for {name cell} $cells {
        if {[catch {dict get $cell type}]} {
            error "OMNIARC-956 netlist: cell $name has no type"
        }
        set type [dict get $cell type]
        if {$type in [dict get $library three_state]} {
            error "OMNIARC-957 netlist: cell $name is the three-state cell $type"
        }
        if {$type ni [dict get $library cells] && ![regexp $flip_flop_re $type]} {
            error "OMNIARC-957 netlist: cell $name of type $type is neither a library cell nor a flip-flop"
        }

        # STA would time a path through such a cell from a constant.
        if {[dict exists $library untimed $type]} {
            error "OMNIARC-960 netlist: cell $name of type $type has no timing arc from\
                   [join [dict get $library untimed $type] {, }] in the library"
        }
        dict incr counts $type
    }
    if {[library_count $counts] == 0} {
        error "OMNIARC-958 netlist: no library cell in $top"
    }
    return $counts
}

proc omniarc::mapping::library_count {counts} {
    variable flip_flop_re
    set total 0
    dict for {type count} $counts {
        if {![regexp $flip_flop_re $type]} {
            incr total $count
        }
    }
    return $total
}

# Returns the number of proven equivalence points. Anything short of every
# point proven, including a log without the summary, is a failure.
proc omniarc::mapping::proof {text} {
    if {![regexp {Found (\d+) \$equiv cells in equiv:} $text -> found]
            || ![regexp {Of those cells (\d+) are proven and (\d+) are unproven\.} $text -> proven unproven]
            || ![regexp -line {^\s*Equivalence successfully proven!$} $text]} {
        error "OMNIARC-959 proof undecided: no complete equivalence summary in the log"
    }
    if {$found == 0 || $proven != $found || $unproven != 0} {
        error "OMNIARC-959 proof failed: $proven of $found points proven, $unproven unproven"
    }
    return $found
}

# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

# Maps, judges and proves on one library. The proof library defaults to
# the mapping library; a different one serves the tests of the proof.
proc omniarc::mapping::check {library work {proof_library ""}} {
    variable top
    set library [file normalize $library]
    if {$proof_library eq ""} {
        set proof_library $library
    }
    set proof_library [file normalize $proof_library]
    set cells [library_cells $library]
    if {$proof_library ne $library} {
        library_cells $proof_library
    }
    file mkdir $work
    set netlist [file join [file normalize $work] $top.json]
    file delete -force $netlist

    # mapping
    run map $library $netlist [file join $work map.log]
    if {![file isfile $netlist]} {
        error "OMNIARC-956 netlist: yosys map wrote no $top.json"
    }
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    set counts [judge $text $cells]

    # proof
    set log    [run prove $proof_library $netlist [file join $work prove.log]]
    set points [proof $log]

    return [dict create library $library netlist $netlist counts $counts points $points]
}

proc omniarc::mapping::report {result} {
    variable top
    set counts [dict get $result counts]
    set cells  [library_count $counts]
    set flops  [expr {[tcl::mathop::+ 0 {*}[dict values $counts]] - $cells}]
    set name   [file tail [dict get $result library]]
    set lines  [list "$name: $top maps to $cells library cells and $flops flip-flops"]
    foreach type [lsort [dict keys $counts]] {
        lappend lines [format "  %-20s %3d" $type [dict get $counts $type]]
    }
    lappend lines "$name: $top is proved equal to the RTL at all [dict get $result points] equivalence points"
    return $lines
}
