# ------------------------------------------------------------------------------
# three_state_sta.test  Enabled sg13g2_ebufn_2 stage in OpenSTA and ngspice
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

# The A to Z tables of sg13g2_ebufn_2 are simulated with Z's own capacitance
# inside the cell and the index load as an external capacitor, as signoff
# arcs applies its index. OpenSTA adds the capacitance written on Z, which is
# measured with the driver off, to the load of the net that Z drives. These
# tests show that addition in report_dcalc, time one stage against ngspice
# with the library as written, and again with Z's capacitance set to zero,
# which stands for the tables read at the external load alone.

set cell_name      sg13g2_ebufn_2
set corner         [omniarc::corner::parse tt_1p20V_25C]
set vdd            [dict get $corner vdd]
set library_path   [file join $top_dir build lib tt_1p20V_25C omniarc_sg13g2_tt_1p20V_25C.lib]
set sta_script     [file join $cases_dir three_state_sta.tcl]
set sta_netlist    [file join $cases_dir three_state_sta.v]
set scratch        [file join /tmp omniarc_three_state_sta_[pid]]
file delete -force $scratch

# slew in ns and loads in pF
set slew           0.1
set loads          {small 0.005 large 0.020}

# agreement bounds
set bound_fraction 0.05
set bound_floor    0.002
set load_tolerance 1e-4

set z_attributes   {capacitance rise_capacitance fall_capacitance
                    rise_capacitance_range fall_capacitance_range}
set results        [dict create]

# ------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------

proc numbers {what values} {
    foreach value $values {
        if {![regexp $omniarc::decimal_re $value]} {
            error "$what: '$value' is not a number"
        }
    }
}

# delay agreement in ns
proc agrees {measured reference} {
    numbers "comparison" [list $measured $reference]
    if {$reference <= 0.0} {
        error "comparison: reference $reference ns is not positive"
    }
    set bound [expr {max($::bound_fraction * $reference, $::bound_floor)}]
    return [expr {abs($measured - $reference) <= $bound}]
}

# figure line of one edge
proc stage_line {label edge load measured reference} {
    puts [format "    %s %s at %.0f fF: OpenSTA %.2f ps, ngspice %.2f ps, %+.2f ps (%+.1f %%)" \
              $label $edge [expr {$load * 1e3}] [expr {$measured * 1e3}] \
              [expr {$reference * 1e3}] [expr {($measured - $reference) * 1e3}] \
              [expr {100.0 * ($measured - $reference) / $reference}]]
}

# ------------------------------------------------------------------------------
# OpenSTA report
# ------------------------------------------------------------------------------

# report_dcalc figures by instance and edge
proc dcalc_figures {output instances} {
    set figures [dict create]
    foreach instance $instances {
        set pattern "\nomniarc dcalc begin $instance\n(.*?)\nomniarc dcalc end $instance\n"
        if {![regexp $pattern "\n$output\n" -> block]} {
            error "report_dcalc: no report of $instance"
        }
        set edge ""
        set arcs [dict create]
        foreach line [split $block \n] {
            set line [string trim $line]
            if {[regexp {^A ([\^v]) -> Z ([\^v])$} $line -> from to]} {
                set edge [expr {$to eq "^" ? "rise" : "fall"}]
                if {[dict exists $arcs $edge]} {
                    error "report_dcalc: $instance $edge reported twice"
                }
                dict set arcs $edge [dict create loads {} delay {} slew {}]
            } elseif {[regexp {total_output_net_capacitance\s*=\s*(\S*)} $line -> value]} {
                if {$edge eq ""} {
                    error "report_dcalc: $instance load outside an arc"
                }
                dict with arcs $edge {lappend loads $value}
            } elseif {[regexp {^(Delay|Slew)\s*=\s*(\S*)$} $line -> kind value]} {
                if {$edge eq ""} {
                    error "report_dcalc: $instance [string tolower $kind] outside an arc"
                }
                dict set arcs $edge [string tolower $kind] $value
            }
        }
        foreach edge {rise fall} {
            if {![dict exists $arcs $edge]} {
                error "report_dcalc: $instance has no $edge arc"
            }
            set arc   [dict get $arcs $edge]
            set found [dict get $arc loads]
            if {[llength $found] != 2} {
                error "report_dcalc: $instance $edge gives [llength $found] loads, 2 expected"
            }
            numbers "report_dcalc $instance $edge" \
                [concat $found [list [dict get $arc delay] [dict get $arc slew]]]
            if {[lindex $found 0] != [lindex $found 1]} {
                error "report_dcalc: $instance $edge looks up loads $found"
            }
            dict set figures $instance $edge [dict create load [lindex $found 0] \
                delay [dict get $arc delay] slew [dict get $arc slew]]
        }
    }
    return $figures
}

# ------------------------------------------------------------------------------
# Library
# ------------------------------------------------------------------------------

proc built_library {} {
    if {![file isfile $::library_path]} {
        error "library missing: $::library_path; run make libs first"
    }
    return $::library_path
}

# pin attributes with capacitances kept
proc pin_attributes {path cell_name pin_name} {
    set library [omniarc::liberty_read::library $path $::z_attributes]
    set pins {}
    foreach cell [omniarc::liberty_read::groups $library cell] {
        if {[lindex $cell 2 0] ne $cell_name} {
            continue
        }
        foreach pin [omniarc::liberty_read::groups $cell pin] {
            if {[lindex $pin 2 0] eq $pin_name} {
                lappend pins $pin
            }
        }
    }
    if {[llength $pins] != 1} {
        error "[file tail $path]: [llength $pins] pins $pin_name of $cell_name, 1 expected"
    }
    return [omniarc::liberty_read::attributes [lindex $pins 0]]
}

proc range_maximum {path cell_name pin_name attribute} {
    set attributes [pin_attributes $path $cell_name $pin_name]
    if {![dict exists $attributes $attribute]} {
        error "[file tail $path]: $cell_name $pin_name has no $attribute"
    }
    set range [omniarc::liberty_read::numbers [join [dict get $attributes $attribute] ,] \
                   "$cell_name $pin_name $attribute"]
    if {[llength $range] != 2} {
        error "$cell_name $pin_name $attribute holds [llength $range] values, 2 expected"
    }
    return [tcl::mathfunc::max {*}$range]
}

# library text with one pin's capacitances zeroed
proc zeroed_text {text cell_name pin_name} {
    set depth      0
    set cell_depth 0
    set pin_depth  0
    set found      {}
    set lines      {}
    foreach line [split $text \n] {
        if {$cell_depth == 0 && [regexp "^\\s*cell\\s*\\(\\s*\"?$cell_name\"?\\s*\\)" $line]} {
            set cell_depth [expr {$depth + 1}]
        } elseif {$cell_depth > 0 && $pin_depth == 0 && $depth == $cell_depth
                  && [regexp "^\\s*pin\\s*\\(\\s*\"?$pin_name\"?\\s*\\)" $line]} {
            set pin_depth [expr {$depth + 1}]
        } elseif {$pin_depth > 0 && $depth == $pin_depth} {
            if {[regexp {^(\s*)(capacitance|rise_capacitance|fall_capacitance)\s*:[^;]*;\s*$} \
                     $line -> indent name]} {
                set line "$indent$name : 0;"
                lappend found $name
            } elseif {[regexp {^(\s*)(rise_capacitance_range|fall_capacitance_range)\s*\([^)]*\)\s*;\s*$} \
                           $line -> indent name]} {
                set line "$indent$name (0, 0);"
                lappend found $name
            }
        }
        lappend lines $line
        incr depth [expr {[regexp -all {\{} $line] - [regexp -all {\}} $line]}]
        if {$pin_depth > 0 && $depth < $pin_depth} {
            set pin_depth -1
        }
        if {$cell_depth > 0 && $depth < $cell_depth} {
            set cell_depth -1
        }
    }
    if {[lsort $found] ne [lsort $::z_attributes]} {
        set listed [expr {[llength $found] > 0 ? [join [lsort $found] {, }] : "none"}]
        error "$cell_name $pin_name: capacitance attributes found: $listed"
    }
    return [join $lines \n]
}

# The zeroed copy is read back, so that a pin capacitance left in it fails
# here and not as a closer agreement.
proc zeroed_library {} {
    set path [file join $::scratch zeroed.lib]
    if {[file isfile $path]} {
        return $path
    }
    set handle [open [built_library]]
    set text [read $handle]
    close $handle
    omniarc::write_file $path [zeroed_text $text $::cell_name Z]
    set attributes [pin_attributes $path $::cell_name Z]
    foreach name $::z_attributes {
        foreach value [dict get $attributes $name] {
            if {$value != 0.0} {
                error "[file tail $path]: $::cell_name Z $name is $value, 0 expected"
            }
        }
    }
    return $path
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# OpenSTA runs, each once
proc sta_figures {kind} {
    global results
    if {[dict exists $results sta_$kind]} {
        return [dict get $results sta_$kind]
    }
    if {$kind eq "zeroed"} {
        set liberty [zeroed_library]
    } else {
        set liberty [built_library]
    }
    set saved [array get ::env OMNIARC_*]
    array set ::env [list OMNIARC_LIBERTY $liberty OMNIARC_NETLIST $::sta_netlist \
                         OMNIARC_SLEW $::slew OMNIARC_LOADS $::loads]
    try {
        set code [catch {exec sta -no_init -exit $::sta_script 2>@1} output]
    } finally {
        array unset ::env OMNIARC_*
        array set ::env $saved
    }
    if {$code} {
        error "OpenSTA failed: [string range $output 0 400]"
    }
    set complaints [omniarc::chain::complaints $output]
    if {[llength $complaints] > 0} {
        error "OpenSTA: [lindex $complaints 0]"
    }
    dict set results sta_$kind [dcalc_figures $output [dict keys $::loads]]
    return [dict get $results sta_$kind]
}

proc case_text {name} {
    set handle [open [file join $::cases_dir $name]]
    set text [read $handle]
    close $handle
    return $text
}

# Each edge has 3 ns, more than ten times the slower delay plus transition at
# 20 fF, so both edges at both loads fit one transient.
proc spice_delays {} {
    global results
    if {[dict exists $results spice]} {
        return [dict get $results spice]
    }
    set ramp  [expr {$::slew / 0.6 * 1e-9}]
    set rise  1e-9
    set fall  4e-9
    set deck [omniarc::deck::fill [case_text three_state_sta.sp] [dict create \
        NETLIST    $::kit_spice \
        TEMP       [omniarc::deck::number [dict get $::corner temp]] \
        VDD_VALUE  [omniarc::deck::number $::vdd] \
        RISE_START [omniarc::deck::number $rise] \
        RISE_END   [omniarc::deck::number [expr {$rise + $ramp}]] \
        FALL_START [omniarc::deck::number $fall] \
        FALL_END   [omniarc::deck::number [expr {$fall + $ramp}]] \
        SMALL_LOAD [omniarc::deck::number [expr {[dict get $::loads small] * 1e-12}]] \
        LARGE_LOAD [omniarc::deck::number [expr {[dict get $::loads large] * 1e-12}]] \
        HALF       [omniarc::deck::number [expr {0.5 * $::vdd}]] \
        STEP       1p \
        STOP       7n]]
    set job [omniarc::build::job stage [file join $::scratch stage] $deck $::kit_spice]
    set ran [omniarc::jobs::run [list $job] [file join $::scratch cache] 1]
    set values [printed [dict get $ran stage] stage 4]
    set delays [dict create]
    foreach value $values {instance edge} {small rise small fall large rise large fall} {
        dict set delays $instance $edge [expr {$value * 1e9}]
    }
    dict set results spice $delays
    return $delays
}

# values of the session's one line
proc printed {result tag count} {
    if {[dict get $result status] ne "ok"} {
        error "session $tag: [dict get $result status]"
    }
    set lines [dict get $result lines]
    if {[llength $lines] != 1 || ![regexp "^omniarc $tag (.*)\$" [lindex $lines 0] -> rest]} {
        error "session $tag printed: [join $lines { | }]"
    }
    set values [regexp -all -inline {\S+} $rest]
    if {[llength $values] != $count} {
        error "session $tag printed [llength $values] values, $count expected"
    }
    numbers "session $tag" $values
    return $values
}

# stage delays against ngspice
proc stage_verdict {kind instance} {
    set sta   [sta_figures $kind]
    set spice [spice_delays]
    set load  [dict get $::loads $instance]
    set verdict {}
    foreach edge {rise fall} {
        set measured  [dict get $sta $instance $edge delay]
        set reference [dict get $spice $instance $edge]
        lappend verdict [agrees $measured $reference]
        stage_line "Z $kind" $edge $load $measured $reference
    }
    return $verdict
}

# ------------------------------------------------------------------------------
# Judging on made-up numbers
# ------------------------------------------------------------------------------

test three_state_sta-1.1 {at 100 ps, just inside 5 % passes above and below} -body {
    list [agrees 0.10499 0.1] [agrees 0.09501 0.1]
} -result {1 1}

test three_state_sta-1.2 {at 100 ps, just past 5 % fails above and below} -body {
    list [agrees 0.10501 0.1] [agrees 0.09499 0.1]
} -result {0 0}

test three_state_sta-1.3 {at 20 ps the 2 ps floor holds: 1.9 ps off passes, 2.1 ps fails} -body {
    list [agrees 0.0219 0.02] [agrees 0.0221 0.02] [agrees 0.0181 0.02] [agrees 0.0179 0.02]
} -result {1 0 1 0}

test three_state_sta-1.4 {a garbled, missing or non-positive figure fails} -body {
    lmap arguments {{nan 0.1} {0.1 0.1ns} {{} 0.1} {0.1 {}} {0.1 0} {0.1 -0.1}} {
        catch {agrees {*}$arguments} message
        set message
    }
} -result {{comparison: 'nan' is not a number} {comparison: '0.1ns' is not a number}\
           {comparison: '' is not a number} {comparison: '' is not a number}\
           {comparison: reference 0 ns is not positive}\
           {comparison: reference -0.1 ns is not positive}}

test three_state_sta-1.5 {a session line short of a value or with a garbled value fails} -body {
    list [catch {printed {status ok lines {{omniarc stage 1e-10 1e-10 1e-10}}} stage 4} message] \
         $message \
         [catch {printed {status ok lines {{meas tran large_fall failed!}
                                           {omniarc stage 1e-10 1e-10 1e-10}}} stage 4} message] \
         $message
} -result {1 {session stage printed 3 values, 4 expected} 1 {session stage printed: meas tran large_fall failed! | omniarc stage 1e-10 1e-10 1e-10}}

# ------------------------------------------------------------------------------
# report_dcalc reading on made-up reports
# ------------------------------------------------------------------------------

# One edge of report_dcalc in OpenSTA's layout
proc dcalc_table {load} {
    return [string cat \
        "------- input_net_transition = 0.100000\n" \
        "|       total_output_net_capacitance = $load\n" \
        "|        0.024400     0.030000\n" \
        "v      --------------------\n" \
        "0.096600 | 0.160633     0.177077\n" \
        "0.174000 | 0.185657     0.202061\n"]
}

proc dcalc_edge {from to load delay slew {slew_load ""}} {
    if {$slew_load eq ""} {
        set slew_load $load
    }
    return [string cat "A $from -> Z $to\nP = 1.000000 V = 1.200000 T = 25.000000\n" \
        [dcalc_table $load] "Table value = $delay\nPVT scale factor = 1.000000\nDelay = $delay\n\n" \
        [dcalc_table $slew_load] "Table value = $slew\nPVT scale factor = 1.000000\nSlew = $slew\n" \
        "Driver waveform slew = $slew\n\n.............................................\n\n"]
}

proc dcalc_report {instance body} {
    return [string cat "omniarc dcalc begin $instance\nLibrary: x\nCell: sg13g2_ebufn_2\n" \
        "Arc sense: positive_unate\nArc type: combinational\n" $body \
        "omniarc dcalc end $instance\n"]
}

test three_state_sta-2.1 {report_dcalc gives the load, delay and slew of each edge} -body {
    dcalc_figures [dcalc_report large [string cat \
        [dcalc_edge ^ ^ 0.025719 0.165604 0.117510] [dcalc_edge v v 0.025171 0.148317 0.080190]]] \
        large
} -result {large {rise {load 0.025719 delay 0.165604 slew 0.117510} fall {load 0.025171 delay 0.148317 slew 0.080190}}}

test three_state_sta-2.2 {a report without its fall arc or its instance fails} -body {
    set report [dcalc_report large [dcalc_edge ^ ^ 0.025719 0.165604 0.117510]]
    list [catch {dcalc_figures $report large} message] $message \
         [catch {dcalc_figures $report small} message] $message
} -result {1 {report_dcalc: large has no fall arc} 1 {report_dcalc: no report of small}}

test three_state_sta-2.3 {a garbled or missing figure in the report fails} -body {
    lmap body [list \
        [string cat [dcalc_edge ^ ^ 0.025719 0.165604 0.117510] [dcalc_edge v v 0.025171 nan 0.080190]] \
        [string cat [dcalc_edge ^ ^ {} 0.165604 0.117510] [dcalc_edge v v 0.025171 0.148317 0.080190]] \
        [string cat [dcalc_edge ^ ^ 0.025719 0.165604 0.117510] [dcalc_edge v v 0.025171 0.148317 {}]]] {
        catch {dcalc_figures [dcalc_report large $body] large} message
        set message
    }
} -result {{report_dcalc large fall: 'nan' is not a number} {report_dcalc large rise: '' is not a number}\
           {report_dcalc large fall: '' is not a number}}

test three_state_sta-2.4 {a report in another layout, or tables at two loads, fails} -body {
    set text "omniarc dcalc begin large\nA ^ -> Z ^ : 0.165604 ns at 25.719 fF\nomniarc dcalc end large\n"
    set split [dcalc_report large [string cat [dcalc_edge ^ ^ 0.025719 0.165604 0.117510] \
                   [dcalc_edge v v 0.025171 0.148317 0.080190 0.025000]]]
    list [catch {dcalc_figures $text large} message] $message \
         [catch {dcalc_figures $split large} message] $message
} -result {1 {report_dcalc: large has no rise arc} 1 {report_dcalc: large fall looks up loads 0.025171 0.025000}}

# ------------------------------------------------------------------------------
# Zeroed copy on a made-up library
# ------------------------------------------------------------------------------

set small_library {library (x) {
  cell (sg13g2_ebufn_2) {
    pin (A) {
      capacitance : 0.0033;
    }
    pin (Z) {
      direction : output;
      capacitance : 0.005;
      rise_capacitance : 0.0051;
      fall_capacitance : 0.0050;
      rise_capacitance_range (0.0044, 0.0057);
      fall_capacitance_range (0.0048, 0.0052);
      timing () {
        related_pin : "A";
      }
    }
  }
  cell (sg13g2_inv_1) {
    pin (Y) {
      capacitance : 0.004;
    }
  }
}}

test three_state_sta-2.5 {the zeroed copy changes the five attributes of Z and nothing else} -body {
    set zeroed [zeroed_text $small_library sg13g2_ebufn_2 Z]
    list [regexp -all {: 0;|\(0, 0\);} $zeroed] [regexp -all {0\.0033;|0\.004;} $zeroed] \
         [llength [split $zeroed \n]] [llength [split $small_library \n]]
} -result {5 2 23 23}

test three_state_sta-2.6 {a copy that cannot find every attribute of the pin fails} -body {
    list [catch {zeroed_text $small_library sg13g2_ebufn_2 Y} message] $message \
         [catch {zeroed_text [string map {"      fall_capacitance : 0.0050;\n" ""} $small_library] \
                     sg13g2_ebufn_2 Z} message] $message
} -result {1 {sg13g2_ebufn_2 Y: capacitance attributes found: none} 1 {sg13g2_ebufn_2 Z: capacitance attributes found: capacitance, fall_capacitance_range, rise_capacitance, rise_capacitance_range}}

# ------------------------------------------------------------------------------
# OpenSTA load of the A to Z lookup
# ------------------------------------------------------------------------------

test three_state_sta-3.1 {A to Z rise looks up set_load 20 fF plus Z's rise_capacitance_range maximum} -body {
    set range_max [range_maximum [built_library] $cell_name Z rise_capacitance_range]
    set looked_up [dict get [sta_figures written] large rise load]
    set expected  [expr {[dict get $loads large] + $range_max}]
    puts [format "    A to Z rise lookup: %.4f fF, set_load %.4f fF + Z range maximum %.4f fF = %.4f fF" \
              [expr {$looked_up * 1e3}] [expr {[dict get $loads large] * 1e3}] \
              [expr {$range_max * 1e3}] [expr {$expected * 1e3}]]
    expr {abs($looked_up - $expected) <= $load_tolerance}
} -result 1

test three_state_sta-3.2 {with Z's capacitance at zero, both edges look up set_load 20 fF alone} -body {
    set figures [sta_figures zeroed]
    lmap edge {rise fall} {
        expr {abs([dict get $figures large $edge load] - [dict get $loads large]) <= $load_tolerance}
    }
} -result {1 1}

# ------------------------------------------------------------------------------
# Stage delay, library as written
# ------------------------------------------------------------------------------

# Z's capacitance counts twice here, once in the tables and once in the net,
# so OpenSTA times the stage slow and these tests fail today.
set number 1
foreach instance [dict keys $loads] {
    set load_text "[format %.0f [expr {[dict get $loads $instance] * 1e3}]] fF"
    test three_state_sta-4.$number "$load_text: OpenSTA with the library as written within 5 % or 2 ps of ngspice" -body {
        stage_verdict written $instance
    } -result {1 1}
    incr number
}

# ------------------------------------------------------------------------------
# Stage delay, Z capacitance zeroed
# ------------------------------------------------------------------------------

set number 1
foreach instance [dict keys $loads] {
    set load_text "[format %.0f [expr {[dict get $loads $instance] * 1e3}]] fF"
    test three_state_sta-5.$number "$load_text: OpenSTA with Z's capacitance zeroed within 5 % or 2 ps of ngspice" -body {
        stage_verdict zeroed $instance
    } -result {1 1}
    incr number
}

file delete -force $scratch
cleanupTests
