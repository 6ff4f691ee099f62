# ------------------------------------------------------------------------------
# paths.tcl  Short timed paths and a seven-stage path
# ------------------------------------------------------------------------------

namespace eval omniarc::paths {
    variable inverter sg13g2_inv_1
    variable settings {
        input_slew short_bound seven_stage_bound short_fanout short_load short_paths seven_stage_taps
        seven_stage_load seven_stage
    }

    # The specification admits a wider bound of at most twice its own.
    variable widest 0.20

    # A brace counts only outside quoted strings and comments.
    variable token_re {"(?:[^"\\]|\\.)*"|/\*(?:[^*]|\*+[^*/])*\*+/|[{}]}
}

# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

# Inputs and outputs of each kit cell, from its netlist.
proc omniarc::paths::kit_pins {cells} {
    set netlists [omniarc::spice::read_file [omniarc::corner::kit_file spice] $cells]
    set pins [dict create]
    foreach name $cells {
        set info [omniarc::cell::analyse [dict get $netlists $name]]
        dict set pins $name [dict create inputs [dict get $info inputs] outputs [dict get $info outputs]]
    }
    return $pins
}

proc omniarc::paths::check_stage {path stage pins} {
    lassign $stage cell pin held
    set inputs [dict get $pins $cell inputs]
    if {$pin ni $inputs} {
        error "OMNIARC-1203 $path: $pin is no input of $cell"
    }
    if {[llength [dict get $pins $cell outputs]] != 1} {
        error "OMNIARC-1203 $path: $cell has more than one output"
    }
    if {2 * [dict size $held] != [llength $held]} {
        error "OMNIARC-1203 $path: $cell $pin holds an input twice"
    }
    dict for {side value} $held {
        if {$side ni $inputs || $side eq $pin || $value ni {0 1}} {
            error "OMNIARC-1203 $path: $cell $pin holds $side at '$value', which is no other input\
                   of the cell at 0 or 1"
        }
    }
    foreach input $inputs {
        if {$input ne $pin && ![dict exists $held $input]} {
            error "OMNIARC-1203 $path: $cell $pin leaves input $input unheld"
        }
    }
}

# Each path is a dict of its stages, the taps on each net between stages,
# the fanout inverters at its end (none where the last stage drives port
# out), the load of each output port in pF and the port it is timed to.
proc omniarc::paths::config {{path ""}} {
    variable inverter
    variable settings
    if {$path eq ""} {
        set path [file join $omniarc::top_dir config paths.tcl]
    }
    if {![file isfile $path]} {
        error "OMNIARC-1201 paths configuration missing: $path"
    }
    # The reader's own names start with omniarc_, so that no setting of the
    # file can overwrite them.
    if {[catch {apply {{omniarc_path omniarc_names} {
        source $omniarc_path
        set omniarc_values [dict create]
        foreach omniarc_name $omniarc_names {
            if {![info exists $omniarc_name]} {
                error "no $omniarc_name"
            }
            dict set omniarc_values $omniarc_name [set $omniarc_name]
        }
        return $omniarc_values
    }} $path $settings} values]} {
        error "OMNIARC-1202 $path: $values"
    }

    # numbers
    foreach name {input_slew short_load seven_stage_load short_bound seven_stage_bound} {
        set value [dict get $values $name]
        if {![regexp $omniarc::decimal_re $value] || !($value > 0.0)} {
            error "OMNIARC-1202 $path: $name '$value' is no positive number"
        }
    }
    foreach name {short_bound seven_stage_bound} {
        set value [dict get $values $name]
        if {!($value <= $omniarc::paths::widest)} {
            error "OMNIARC-1202 $path: $name $value is wider than $omniarc::paths::widest"
        }
    }
    foreach name {short_fanout seven_stage_taps} {
        set value [dict get $values $name]
        if {![regexp {^[1-9][0-9]*$} $value]} {
            error "OMNIARC-1202 $path: $name '$value' is no positive whole number"
        }
    }

    # stages, each a plain list of cell, path pin and held values
    set stages {}
    foreach name {short_paths seven_stage} {
        if {[catch {llength [dict get $values $name]} count] || $count == 0} {
            error "OMNIARC-1202 $path: $name is no list of stages"
        }
        set listed {}
        foreach stage [dict get $values $name] {
            if {[catch {llength $stage} count] || $count != 3
                    || [catch {dict size [lindex $stage 2]}]} {
                error "OMNIARC-1203 $path: '$stage' in $name is no cell, path pin and held inputs"
            }
            lappend listed [list [lindex $stage 0] [lindex $stage 1] [list {*}[lindex $stage 2]]]
        }
        dict set values $name $listed
        lappend stages {*}$listed
    }
    set cells [lsort -unique [concat $inverter [lmap stage $stages {lindex $stage 0}]]]
    if {[catch {kit_pins $cells} pins]} {
        regsub {^OMNIARC-\d+ } $pins {} pins
        error "OMNIARC-1203 $path: $pins"
    }
    foreach stage $stages {
        check_stage $path $stage $pins
    }

    # paths
    set driver [list $inverter [lindex [dict get $pins $inverter inputs] 0] {}]
    set paths  [dict create]
    foreach stage [dict get $values short_paths] {
        lassign $stage cell pin
        if {[dict exists $paths ${cell}_$pin]} {
            error "OMNIARC-1204 $path: the short path of $cell $pin is given twice"
        }
        dict set paths ${cell}_$pin [dict create stages [list $driver $stage] taps 0 \
            ends [dict get $values short_fanout] load [dict get $values short_load] output o0 \
            bound [dict get $values short_bound]]
    }
    dict set paths seven_stage [dict create stages [dict get $values seven_stage] \
        taps [dict get $values seven_stage_taps] ends 0 load [dict get $values seven_stage_load] \
        output out bound [dict get $values seven_stage_bound]]
    return [dict create input_slew [dict get $values input_slew] pins $pins paths $paths]
}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

# Each held input of stage N is port uN_PIN.
proc omniarc::paths::held {path} {
    set ports {}
    set pins  {}
    set index 0
    foreach stage [dict get $path stages] {
        incr index
        dict for {side value} [lindex $stage 2] {
            lappend ports u${index}_$side $value
            lappend pins u$index/$side
        }
    }
    return [dict create ports $ports pins $pins]
}

proc omniarc::paths::port_loads {path} {
    if {[dict get $path ends] == 0} {
        return [list out [dict get $path load]]
    }
    set loads {}
    for {set end 0} {$end < [dict get $path ends]} {incr end} {
        lappend loads o$end [dict get $path load]
    }
    return $loads
}

# Stages are u1, u2 and on, from port in. The taps on the net after stage N
# are tN_0, tN_1 and on, and the fanout inverters f0, f1 and on drive the
# output ports o0, o1 and on.
proc omniarc::paths::verilog {name path pins} {
    variable inverter
    lassign [dict get $pins $inverter inputs]  inverter_in
    lassign [dict get $pins $inverter outputs] inverter_out
    set stages [dict get $path stages]
    set count  [llength $stages]
    set ends   [dict get $path ends]

    # stages and taps
    set wires {}
    set lines {}
    set index 0
    foreach stage $stages {
        lassign $stage cell pin held
        incr index
        set from [expr {$index == 1 ? "in" : "n[expr {$index - 1}]"}]
        set to   [expr {$index == $count && $ends == 0 ? "out" : "n$index"}]
        set connections {}
        foreach input [dict get $pins $cell inputs] {
            set net [expr {$input eq $pin ? $from : "u${index}_$input"}]
            lappend connections ".$input\($net\)"
        }
        lappend connections ".[lindex [dict get $pins $cell outputs] 0]\($to\)"
        lappend lines [format "    %-16s %-6s (%s);" $cell u$index [join $connections ", "]]
        if {$to eq "out"} {
            continue
        }
        set nets [list $to]
        if {$index < $count} {
            for {set tap 0} {$tap < [dict get $path taps]} {incr tap} {
                lappend nets t${index}_${tap}_y
                lappend lines [format "    %-16s %-6s (.%s(%s), .%s(%s));" $inverter t${index}_$tap \
                                   $inverter_in $to $inverter_out t${index}_${tap}_y]
            }
        }
        lappend wires "    wire [join $nets {, }];"
    }

    # fanout
    for {set end 0} {$end < $ends} {incr end} {
        lappend lines [format "    %-16s %-6s (.%s(%s), .%s(%s));" $inverter f$end $inverter_in n$count \
                           $inverter_out o$end]
    }

    # ports
    set ports [list "    input  wire in"]
    foreach {port value} [dict get [held $path] ports] {
        lappend ports "    input  wire $port"
    }
    foreach {port load} [port_loads $path] {
        lappend ports "    output wire $port"
    }
    return [string cat "// path_$name, written by omniarc-scan paths from config/paths.tcl\n" \
                "module path_$name (\n[join $ports ,\n]\n);\n\n" \
                [join $wires \n] "\n\n" [join $lines \n] "\n\nendmodule\n"]
}

# ------------------------------------------------------------------------------
# Judged copy of the library
# ------------------------------------------------------------------------------

# The least slew of the library's timing templates, in ns.
proc omniarc::paths::first_slew {text} {
    set slews {}
    foreach {-> slew} [regexp -all -inline \
                           {lu_table_template\s*\(\s*\w+\s*\)\s*\{[^{}]*index_1\s*\(\s*"\s*([^",\s]+)} $text] {
        if {![regexp $omniarc::decimal_re $slew]} {
            error "OMNIARC-1212 library: first slew '$slew' of a timing template is not a number"
        }
        lappend slews $slew
    }
    if {[llength $slews] == 0} {
        error "OMNIARC-1212 library has no timing template with an index_1"
    }
    return [tcl::mathfunc::min {*}$slews]
}

proc omniarc::paths::input_slew {slew text} {
    return [expr {max($slew, [first_slew $text])}]
}

proc omniarc::paths::line_of {text index} {
    return [expr {[regexp -all \n [string range $text 0 $index]] + 1}]
}

# Every group of a Liberty text as omniarc writes it, one header a line:
# {type name depth start open close}, where start is the header's line.
proc omniarc::paths::groups {text} {
    variable token_re
    set opened {}
    set groups {}
    foreach match [regexp -all -indices -inline $token_re $text] {
        set at [lindex $match 0]
        set mark [string index $text $at]
        if {$mark eq "\{"} {
            lappend opened $at
        } elseif {$mark eq "\}"} {
            if {[llength $opened] == 0} {
                error "OMNIARC-1221 library line [line_of $text $at]: '\}' closes no group"
            }
            set open  [lindex $opened end]
            set start [expr {[string last \n $text $open] + 1}]
            if {![regexp {^\s*(\w+)\s*\(([^()]*)\)\s*\{$} [string range $text $start $open] \
                      -> type name]} {
                error "OMNIARC-1221 library line [line_of $text $open]: a group without a header"
            }
            lappend groups [list $type [string trim $name " \""] [expr {[llength $opened] - 1}] \
                                $start $open $at]
            set opened [lrange $opened 0 end-1]
        }
    }
    if {[llength $opened] > 0} {
        error "OMNIARC-1221 library line [line_of $text [lindex $opened end]]: '\{' is never closed"
    }
    return $groups
}

proc omniarc::paths::inside {groups type depth outer} {
    lassign $outer -> -> -> -> open close
    lmap group $groups {
        lassign $group kind -> level -> from to
        if {$kind ne $type || $level != $depth || $from < $open || $to > $close} continue
        set group
    }
}

# A simple attribute of the group itself, or "" where it has none.
proc omniarc::paths::attribute {text group name} {
    lassign $group type -> -> -> open close
    set found [regexp -all -inline -line "^\\s*$name\\s*:\\s*\"(\[^\"\]*)\"\\s*;" \
                   [string range $text $open $close]]
    if {[llength $found] > 2} {
        error "OMNIARC-1221 library line [line_of $text $open]: $type group with $name twice"
    }
    return [lindex $found 1]
}

# 1 where the held values make the when true, 0 where false, and "" where
# it names an input that is not held.
proc omniarc::paths::when_value {when held} {
    foreach name [omniarc::boolean::names $when] {
        if {![dict exists $held $name]} {
            return ""
        }
    }
    set vars  [dict keys $held]
    set table [omniarc::boolean::truth_table $when $vars]
    set term  0
    foreach var $vars {
        set term [expr {2 * $term + [dict get $held $var]}]
    }
    return [expr {[lindex $table $term] ? 1 : 0}]
}

# Of the timing groups of one output, each {related when}, the indices that
# case analysis rules out from the path pin: a group whose when the held
# values make false, and a group without a when where a group with a when
# holds.
proc omniarc::paths::ruled_out {timings pin held} {
    set out    {}
    set plain  {}
    set holds  0
    set index -1
    foreach timing $timings {
        lassign $timing related when
        incr index
        if {$related ne $pin} {
            continue
        }
        if {$when eq ""} {
            lappend plain $index
            continue
        }
        set value [when_value $when $held]
        if {$value eq "0"} {
            lappend out $index
        } elseif {$value eq "1"} {
            set holds 1
        }
    }
    if {$holds} {
        set out [concat $out $plain]
    }
    return [lsort -integer $out]
}

# The cells of a path that need a judged copy, as cell, path pin and held
# values. A cell timed from one pin under two sets of held values fails,
# because one copy cannot serve both.
proc omniarc::paths::selections {name path} {
    set selections [dict create]
    foreach stage [dict get $path stages] {
        lassign $stage cell pin held
        if {[dict size $held] == 0} {
            continue
        }
        if {[dict exists $selections $cell $pin]} {
            set before [dict get $selections $cell $pin]
            if {[lsort -stride 2 $before] ne [lsort -stride 2 $held]} {
                error "OMNIARC-1223 path $name: $cell is timed from $pin with\
                       [omniarc::deck::side_text $before] and with [omniarc::deck::side_text $held],\
                       which would need two different copies of the cell"
            }
        }
        dict set selections $cell $pin $held
    }
    return $selections
}

# The library text without the timing groups that case analysis rules out
# on the path. Returns the text and the removed groups, each
# {cell output related when}.
proc omniarc::paths::judged {text selections} {
    set groups [groups $text]
    set spans   {}
    set removed {}
    dict for {cell pins} $selections {
        set found [lsearch -all -inline -exact -index 1 \
                       [lsearch -all -inline -exact -index 0 $groups cell] $cell]
        set found [lsearch -all -inline -exact -index 2 $found 1]
        if {[llength $found] != 1} {
            error "OMNIARC-1222 library has [expr {[llength $found] ? "more than one" : "no"}] cell $cell"
        }
        foreach output [inside $groups pin 2 [lindex $found 0]] {
            set timing_groups [inside $groups timing 3 $output]
            set timings {}
            foreach group $timing_groups {
                lappend timings [list [attribute $text $group related_pin] [attribute $text $group when]]
            }
            dict for {pin held} $pins {
                if {[catch {ruled_out $timings $pin $held} out]} {
                    error "OMNIARC-1224 library cell $cell: $out"
                }
                foreach index $out {
                    set group [lindex $timing_groups $index]
                    lappend spans [list [lindex $group 3] [lindex $group 5]]
                    lappend removed [list $cell [lindex $output 1] {*}[lindex $timings $index]]
                }
            }
        }
    }

    # last span first, each with the end of its closing line
    foreach span [lsort -integer -decreasing -index 0 $spans] {
        lassign $span start close
        set end [string first \n $text $close]
        if {$end < 0} {
            set end [expr {[string length $text] - 1}]
        }
        set text [string replace $text $start $end]
    }
    return [list $text $removed]
}

# The dropped keys of the groups that config/omitted.tcl leaves out at the
# corner and that the path's held values would select: a group whose when
# they make true, or a group without a when. Such a path is not judged,
# because its miss already stands in signoff/pending under that key.
proc omniarc::paths::left_out {path corner_name rows} {
    set keys {}
    foreach stage [dict get $path stages] {
        lassign $stage cell pin held
        foreach row $rows {
            lassign $row corner row_cell related - - when
            if {$corner ne $corner_name || $row_cell ne $cell || $related ne $pin} {
                continue
            }
            if {$when eq "" || [when_value $when $held] eq "1"} {
                lappend keys [omniarc::build::arc_key $row]
            }
        }
    }
    return $keys
}

# ------------------------------------------------------------------------------
# OpenSTA
# ------------------------------------------------------------------------------

# A failed run, a warning or a report without the path fails the path.
proc omniarc::paths::run_sta {liberty netlist design held slew loads output report} {
    lassign [omniarc::chain::sta_script paths.tcl [dict create LIBERTY $liberty NETLIST $netlist \
        DESIGN $design SIDES [dict get $held ports] PINS [dict get $held pins] SLEW $slew \
        LOADS $loads OUTPUT $output]] code text
    omniarc::write_file $report $text
    if {$code} {
        error "OMNIARC-1231 OpenSTA failed: [string range $text 0 400]"
    }
    set found [omniarc::chain::complaints $text]
    if {[llength $found] > 0} {
        error "OMNIARC-1232 OpenSTA timing $design on [file tail $liberty]: [lindex $found 0]"
    }
    return [omniarc::chain::sta_paths $text $output]
}

# ------------------------------------------------------------------------------
# One corner
# ------------------------------------------------------------------------------

# names, when given, picks paths of the configuration by name.
proc omniarc::paths::run {corner_name build_dir {workers 0} {names {}}} {
    set corner    [omniarc::corner::lookup $corner_name]
    set config    [config]
    set build_dir [file normalize $build_dir]
    set liberty   [file join $build_dir lib $corner_name omniarc_sg13g2_$corner_name.lib]
    set out_dir   [file join $build_dir paths $corner_name]
    if {![file isfile $liberty]} {
        error "OMNIARC-1211 missing: $liberty"
    }
    set paths [dict get $config paths]
    if {[llength $names] > 0} {
        foreach name $names {
            if {![dict exists $paths $name]} {
                error "OMNIARC-1205 no path $name in config/paths.tcl"
            }
        }
        set paths [dict filter $paths script {name path} {expr {$name in $names}}]
    }
    file mkdir $out_dir
    set handle [open $liberty]
    set text [read $handle]
    close $handle
    set slew [input_slew [dict get $config input_slew] $text]

    # OpenSTA on the judged copy and on the library as written. A path that
    # the judged copy cannot time fails, and the others still run.
    set rows    [omniarc::build::omitted_arcs [file join $omniarc::top_dir config omitted.tcl]]
    set sta     [dict create]
    set merged  [dict create]
    set untimed [dict create]
    set removed [dict create]
    set skipped [dict create]
    dict for {name path} $paths {
        set keys [left_out $path $corner_name $rows]
        if {[llength $keys] > 0} {
            dict set skipped $name $keys
            continue
        }
        set netlist [file join $out_dir $name.v]
        omniarc::write_file $netlist [verilog $name $path [dict get $config pins]]
        lassign [judged $text [selections $name $path]] copy gone
        dict set removed $name $gone
        set copy_path [file join $out_dir $name.lib]
        omniarc::write_file $copy_path $copy
        foreach {kind library} [list judged $copy_path merged $liberty] {
            set code [catch {run_sta $library $netlist path_$name [held $path] $slew [port_loads $path] \
                                 [dict get $path output] [file join $out_dir sta_${name}_$kind.txt]} timed]
            if {$kind eq "merged"} {
                dict set merged $name [expr {$code ? "" : $timed}]
            } elseif {$code} {
                dict set untimed $name $timed
            } else {
                dict set sta $name $timed
            }
        }
    }

    # ngspice, one run a path
    set cells [omniarc::build::prepare_cells $corner [dict keys [dict get $config pins]] $build_dir]
    set jobs   {}
    set stages {}
    dict for {name timed} $sta {
        set path      [dict get $paths $name]
        set output    [dict get $path output]
        set instances [omniarc::chain::instances [file join $out_dir $name.v]]
        set window    [expr {4e-9 * max([dict get $timed rise delay], [dict get $timed fall delay])}]
        set loads     [port_loads $path]
        set deck_config [dict create design path_$name output $output input_slew $slew \
            output_load [dict get $loads $output] loads [dict remove $loads $output] \
            sides [dict get [held $path] ports]]
        lassign [omniarc::chain::deck $corner $cells $instances {} $deck_config $window] deck path_stages
        dict set stages $name $path_stages
        set job [omniarc::build::job paths/$corner_name/$name \
                     [file join $build_dir runs $corner_name paths $name] $deck \
                     [dict get $cells [lindex $instances 0 1] netlist] $corner_name]
        dict set job inputs [concat [dict get $job inputs] \
                                 [lmap cell [dict keys $cells] {dict get $cells $cell netlist}]]
        lappend jobs $job
    }
    set results [omniarc::jobs::run $jobs [file join $build_dir cache] $workers]

    # judgement
    set ramp     [expr {$slew * 1e-9 / 0.6}]
    set spice    [dict create]
    set verdicts [dict create]
    dict for {name timed} $sta {
        set id paths/$corner_name/$name
        if {[catch {omniarc::chain::spice_paths [omniarc::build::session_points [dict get $results $id] $id] \
                        [dict get $stages $name] $ramp} measured]} {
            dict set untimed $name $measured
            continue
        }
        dict set spice $name $measured
        dict set verdicts $name [omniarc::chain::judge $timed $measured [dict get $paths $name bound]]
    }
    return [dict create names [dict keys $paths] slew $slew sta $sta merged $merged spice $spice \
                verdicts $verdicts untimed $untimed removed $removed skipped $skipped \
                bounds [dict map {name path} $paths {dict get $path bound}]]
}
