# ------------------------------------------------------------------------------
# settled_enable_bottom.test  Enable arc of sg13g2_ebufn_2 at the bottom, -40 C
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

# At the grid's bottom at -40 C, which config/grid.tcl records, an enable
# entry of sg13g2_ebufn_2 is defined only up to the slew at which the
# floating Z holds its rail within 1 % for one and a half ramps, and the
# library's enable axes end there. signoff times the enable arc from an
# operating point in which Z floats, so the inner nodes of the off driver
# have not settled at the edge. These tests hold the built library instead
# to runs of tests/cases/settled_enable_bottom.sp, which solves the settled
# state with each Z held by a source and starts the transient from .ic on
# every node of the cell at that state. The rise and fall points lie at the
# last slew of the enable range, and the charge point at the first slew and
# load.

set cell_name     sg13g2_ebufn_2
set grid          [omniarc::vmin::read_config [file join $top_dir config grid.tcl]]
set vdd           [expr {[dict get $grid bottoms -40] / 1000.0}]
set corner        [omniarc::corner::name tt $vdd -40]
set library_path  [file join $top_dir build lib $corner omniarc_sg13g2_$corner.lib]
set spiceinit     [file join $kit_root libs.tech ngspice .spiceinit]
set ngspice       ngspice
set scratch       [file join /tmp omniarc_settled_bottom_[pid]]
set divisions     200
set results       [dict create]
file delete -force $scratch

# slew in ns and load in pF
set rise_point    {6103.62 0.0055}
set fall_point    {6103.62 0.6}
set charge_point  {2979.72 0.002}

# nodes of the four cells of the deck
set node_names {}
foreach instance {rise fall high low} {
    lappend node_names z_$instance
    foreach net {net1 net2 net3 net4} {
        lappend node_names x$instance.$net
    }
}

# ------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------

# Tcl takes nan, inf and hexadecimal as doubles, and none is a printed figure.
proc numbers {what values} {
    foreach value $values {
        if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
            error "$what: '$value' is not a number"
        }
    }
}

proc agrees {what measured reference fraction} {
    numbers $what [list $measured $reference $fraction]
    if {$reference == 0.0} {
        error "$what: reference is zero"
    }
    set off [expr {($measured - $reference) / abs($reference)}]
    if {abs($off) > $fraction} {
        return [format "%s: %.6g against %.6g (%+.2f %%), allowed %.3g %%" \
                    $what $measured $reference [expr {100.0 * $off}] [expr {100.0 * $fraction}]]
    }
    return ok
}

# level within 1 % of VDD
proc settled {what level target vdd} {
    numbers $what [list $level $target $vdd]
    if {$vdd <= 0.0} {
        error "$what: supply $vdd V is not positive"
    }
    if {abs($level - $target) > 0.01 * $vdd} {
        return [format "%s: %.6g V against %.6g V, allowed %.3g V" \
                    $what $level $target [expr {0.01 * $vdd}]]
    }
    return ok
}

# Four times the greater delay plus transition of the two edges, a negative
# delay counting as zero.
proc span_window {high_delay high_transition low_delay low_transition} {
    numbers "window" [list $high_delay $high_transition $low_delay $low_transition]
    set high [expr {max($high_delay, 0.0) + $high_transition}]
    set low  [expr {max($low_delay, 0.0) + $low_transition}]
    return [expr {4.0 * max($high, $low)}]
}

# entry on the axes, else between them
proc entry_at {table slew load} {
    lassign $table index_1 index_2 values
    numbers "entry" [list $slew $load]
    foreach row $values {
        numbers "entry" $row
    }
    set i [lsearch -real $index_1 $slew]
    set j [lsearch -real $index_2 $load]
    if {$i >= 0 && $j >= 0} {
        return [lindex $values $i $j]
    }
    return [omniarc::axes::bilinear $index_1 $index_2 $values $slew $load]
}

# ------------------------------------------------------------------------------
# Library
# ------------------------------------------------------------------------------

# Enable tables of Z as {index_1 index_2 values} in ns and pF, and the
# fall_capacitance of TE_B in pF.
proc library_figures {path} {
    if {![file isfile $path]} {
        error "library missing: $path; run make libs first"
    }
    set library [omniarc::liberty_read::library $path {values fall_capacitance}]
    set cells {}
    foreach cell [omniarc::liberty_read::groups $library cell] {
        if {[lindex $cell 2 0] eq $::cell_name} {
            lappend cells $cell
        }
    }
    if {[llength $cells] != 1} {
        error "[file tail $path]: [llength $cells] cells $::cell_name, 1 expected"
    }
    set figures [dict create]
    foreach pin [omniarc::liberty_read::groups [lindex $cells 0] pin] {
        set attributes [omniarc::liberty_read::attributes $pin]
        switch -- [lindex $pin 2 0] {
            TE_B {
                if {[dict exists $attributes fall_capacitance]} {
                    set value [dict get $attributes fall_capacitance]
                    numbers "TE_B fall_capacitance" [list $value]
                    dict set figures fall_capacitance $value
                }
            }
            Z {
                foreach timing [omniarc::liberty_read::groups $pin timing] {
                    set timing_attributes [omniarc::liberty_read::attributes $timing]
                    if {![dict exists $timing_attributes timing_type]
                            || [dict get $timing_attributes timing_type] ne "three_state_enable"} {
                        continue
                    }
                    foreach kind {cell_rise cell_fall rise_transition fall_transition} {
                        set tables [omniarc::liberty_read::groups $timing $kind]
                        if {[llength $tables] != 1} {
                            error "[file tail $path]: [llength $tables] tables $kind in the enable group"
                        }
                        dict set figures $kind [table_of [lindex $tables 0] $kind]
                    }
                }
            }
        }
    }
    foreach key {fall_capacitance cell_rise cell_fall rise_transition fall_transition} {
        if {![dict exists $figures $key]} {
            error "[file tail $path]: no $key of $::cell_name"
        }
    }
    return $figures
}

# The header's enable range of the cell as count, total and last slew in
# ns, and the max_transition of TE_B. Comments are not parsed, so the range
# is read from the text.
proc enable_range {path} {
    if {![file isfile $path]} {
        error "library missing: $path; run make libs first"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set pattern [format {Enable range of %s TE_B to Z: (\S+) of (\S+) slews, to (\S+) ns} $::cell_name]
    if {![regexp $pattern $text -> count total last]} {
        error "[file tail $path]: no enable range of $::cell_name"
    }
    numbers "enable range" [list $count $total $last]
    set library [omniarc::liberty_read::library $path]
    foreach cell [omniarc::liberty_read::groups $library cell] {
        if {[lindex $cell 2 0] ne $::cell_name} {
            continue
        }
        foreach pin [omniarc::liberty_read::groups $cell pin] {
            set attributes [omniarc::liberty_read::attributes $pin]
            if {[lindex $pin 2 0] eq "TE_B" && [dict exists $attributes max_transition]} {
                set max_transition [dict get $attributes max_transition]
                numbers "TE_B max_transition" [list $max_transition]
                return [dict create count $count total $total last $last max_transition $max_transition]
            }
        }
    }
    error "[file tail $path]: no max_transition on TE_B of $::cell_name"
}

proc table_of {group what} {
    set attributes [omniarc::liberty_read::attributes $group]
    foreach key {index_1 index_2 values} {
        if {![dict exists $attributes $key]} {
            error "$what: no $key"
        }
    }
    set index_1 [split [string map {" " ""} [lindex [dict get $attributes index_1] 0]] ,]
    set index_2 [split [string map {" " ""} [lindex [dict get $attributes index_2] 0]] ,]
    numbers "$what index_1" $index_1
    numbers "$what index_2" $index_2
    set values {}
    foreach row [dict get $attributes values] {
        set row [split [string map {" " ""} $row] ,]
        numbers "$what values" $row
        lappend values $row
    }
    omniarc::axes::check_table $index_1 $index_2 $values $what
    return [list $index_1 $index_2 $values]
}

# ------------------------------------------------------------------------------
# Sessions
# ------------------------------------------------------------------------------

# each session run once
proc session {id deck} {
    global results scratch spiceinit ngspice
    if {[dict exists $results $id]} {
        return [dict get $results $id]
    }
    if {[auto_execok $ngspice] eq ""} {
        error "session $id: $ngspice not found"
    }
    set folder [file join $scratch $id]

    # deck beside the kit's .spiceinit
    file mkdir $folder
    file copy -force $spiceinit [file join $folder .spiceinit]
    set handle [open [file join $folder deck.sp] w]
    puts -nonewline $handle $deck
    close $handle

    # batch run
    set started [clock milliseconds]
    set code [catch {exec env -C $folder PDK=ihp-sg13g2 OMP_NUM_THREADS=1 \
                         $ngspice -b deck.sp 2>@1} output]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    # omniarc lines and failure reports
    set status ok
    if {$code != 0} {
        set status "ngspice failed: [lindex [split [string trim $output] \n] end]"
    }
    set kept {}
    foreach line [split $output \n] {
        if {[string match "omniarc *" $line]
                || [regexp -nocase {error|failed|abort|singular|timestep too small} $line]} {
            lappend kept [string trimright $line]
        }
    }
    dict set results $id [dict create status $status lines $kept seconds $seconds]
    return [dict get $results $id]
}

proc kept_lines {result what} {
    if {[dict get $result status] ne "ok"} {
        error "$what: [dict get $result status]"
    }
    return [dict get $result lines]
}

# Levels of the named nodes from "omniarc node NAME LEVEL" lines. Any other
# kept line is an ngspice error and fails the stage.
proc node_levels {result names} {
    set levels [dict create]
    foreach line [kept_lines $result "settled state"] {
        if {![regexp {^omniarc node (\S+) (\S+)$} $line -> name level]} {
            error "settled state printed: $line"
        }
        if {$name ni $names || [dict exists $levels $name]} {
            error "settled state: node $name unexpected or repeated"
        }
        numbers "settled state $name" [list $level]
        dict set levels $name $level
    }
    foreach name $names {
        if {![dict exists $levels $name]} {
            error "settled state: no level of $name"
        }
    }
    return $levels
}

proc initial_lines {levels} {
    set lines {}
    dict for {name level} $levels {
        lappend lines ".ic v($name)=$level"
    }
    return [join $lines \n]
}

# Figures of the transient stage by name. Each line comes once with all its
# values, and any other kept line fails the stage.
proc edge_figures {result} {
    set layout {
        rise   {rise_delay rise_transition rise_start rise_end}
        fall   {fall_delay fall_transition fall_start fall_end}
        charge {high_ramp low_ramp high_window low_window window high_end low_end
                high_before low_before high_after low_after}
        edges  {high_delay high_transition low_delay low_transition}
        final  {final_rise final_fall final_high final_low}
    }
    set figures [dict create]
    set seen {}
    foreach line [kept_lines $result "transients"] {
        if {![regexp {^omniarc (\S+) (.*)$} $line -> tag rest] || ![dict exists $layout $tag]
                || $tag in $seen} {
            error "transients printed: $line"
        }
        lappend seen $tag
        set names  [dict get $layout $tag]
        set values [regexp -all -inline {\S+} $rest]
        if {[llength $values] != [llength $names]} {
            error "transients: line $tag holds [llength $values] values, [llength $names] expected"
        }
        numbers "transients $tag" $values
        foreach name $names value $values {
            dict set figures $name $value
        }
    }
    foreach tag [dict keys $layout] {
        if {$tag ni $seen} {
            error "transients: no line $tag"
        }
    }
    return $figures
}

proc case_text {name} {
    set handle [open [file join $::cases_dir $name]]
    set text [read $handle]
    close $handle
    return $text
}

# Length of an edge's run in s: ten ramps, or the ramp and four times the
# library's delay plus transition where that is longer. At the bottom Z of
# the enable fall at the largest load crosses its 50 % point some twenty
# ramps after TE_B does.
proc run_stop {point delay_kind transition_kind} {
    lassign $point slew load
    set figures    [library_figures $::library_path]
    set delay      [entry_at [dict get $figures $delay_kind] $slew $load]
    set transition [entry_at [dict get $figures $transition_kind] $slew $load]
    set ramp       [expr {$slew / 0.6}]
    return [expr {max(10.0 * $ramp, $ramp + 4.0 * (max($delay, 0.0) + $transition)) * 1e-9}]
}

proc deck_text {stage divisions hold initial} {
    lassign $::rise_point   rise_slew   rise_load
    lassign $::fall_point   fall_slew   fall_load
    lassign $::charge_point charge_slew charge_load
    return [omniarc::deck::fill [case_text settled_enable_bottom.sp] [dict create \
        NETLIST     $::kit_spice \
        VDD_VALUE   [omniarc::deck::number $::vdd] \
        HALF        [omniarc::deck::number [expr {0.5 * $::vdd}]] \
        LOW         [omniarc::deck::number [expr {0.2 * $::vdd}]] \
        HIGH        [omniarc::deck::number [expr {0.8 * $::vdd}]] \
        STAGE       $stage \
        DIVISIONS   $divisions \
        HOLD        $hold \
        INITIAL     $initial \
        RISE_RAMP   [omniarc::deck::number [expr {$rise_slew * 1e-9 / 0.6}]] \
        RISE_LOAD   [omniarc::deck::number [expr {$rise_load * 1e-12}]] \
        RISE_STOP   [omniarc::deck::number [run_stop $::rise_point cell_rise rise_transition]] \
        FALL_RAMP   [omniarc::deck::number [expr {$fall_slew * 1e-9 / 0.6}]] \
        FALL_LOAD   [omniarc::deck::number [expr {$fall_load * 1e-12}]] \
        FALL_STOP   [omniarc::deck::number [run_stop $::fall_point cell_fall fall_transition]] \
        CHARGE_RAMP [omniarc::deck::number [expr {$charge_slew * 1e-9 / 0.6}]] \
        CHARGE_LOAD [omniarc::deck::number [expr {$charge_load * 1e-12}]]]]
}

# settled state, with the holds in
proc settled_state {} {
    node_levels [session state [deck_text 0 $::divisions "" ""]] $::node_names
}

# A ramp divided into this many steps bounds the time step.
proc edge_run {divisions} {
    set initial [initial_lines [settled_state]]
    edge_figures [session edges_$divisions [deck_text 1 $divisions "*" $initial]]
}

# TE_B fall capacitance in pF: the mean over A of the charge that its source
# takes in, which ngspice counts positive on a falling edge, over the swing.
proc pin_capacitance {figures span vdd} {
    set charge [expr {([dict get $figures high_$span] + [dict get $figures low_$span]) / 2.0}]
    return [expr {$charge / $vdd * 1e12}]
}

# The same over the ramp and the window, less the static current of the
# state before the edge up to the input's 50 % point and of the state after
# it over the rest, as the project defines pin capacitance.
proc dynamic_capacitance {figures ramp vdd} {
    set half   [expr {$ramp / 2.0}]
    set finish [expr {$ramp + [dict get $figures window]}]
    set charges {}
    foreach side {high low} {
        lappend charges [expr {[dict get $figures ${side}_window]
                               - [dict get $figures ${side}_before] * $half
                               - [dict get $figures ${side}_after] * ($finish - $half)}]
    }
    return [expr {([lindex $charges 0] + [lindex $charges 1]) / 2.0 / $vdd * 1e12}]
}

# ------------------------------------------------------------------------------
# Judging procs on made-up numbers
# ------------------------------------------------------------------------------

test settled_enable_bottom-1.1 {comparison at 1 %: just inside passes and just past fails, above and below} -body {
    list [agrees d 1.0099 1.0 0.01] [agrees d 1.0101 1.0 0.01] \
         [agrees d 0.9901 1.0 0.01] [agrees d 0.9899 1.0 0.01]
} -result {ok {d: 1.0101 against 1 (+1.01 %), allowed 1 %} ok {d: 0.9899 against 1 (-1.01 %), allowed 1 %}}

test settled_enable_bottom-1.2 {comparison at 2 % of a negative reference; a zero or garbled figure fails} -body {
    list [agrees c -1.0199 -1.0 0.02] [agrees c -1.0201 -1.0 0.02] \
         [catch {agrees c 1.0 0.0 0.01} message] $message \
         [catch {agrees c 1.0 1.0pF 0.01} message] $message \
         [catch {agrees c nan 1.0 0.01} message] $message
} -result {ok {c: -1.0201 against -1 (-2.01 %), allowed 2 %} 1 {c: reference is zero}\
           1 {c: '1.0pF' is not a number} 1 {c: 'nan' is not a number}}

test settled_enable_bottom-1.3 {settling at 1 % of VDD: just inside passes and just past fails, above and below} -body {
    list [settled z 0.2179 0.22 0.22] [settled z 0.2177 0.22 0.22] \
         [settled z 0.0021 0.0 0.22] [settled z 0.0023 0.0 0.22]
} -result {ok {z: 0.2177 V against 0.22 V, allowed 0.0022 V} ok {z: 0.0023 V against 0 V, allowed 0.0022 V}}

test settled_enable_bottom-1.4 {settling: a garbled level or a supply that is not positive fails} -body {
    list [catch {settled z {$&rise_end} 0.22 0.22} message] $message \
         [catch {settled z 0.1 0.1 0.0} message] $message
} -result {1 {z: '$&rise_end' is not a number} 1 {z: supply 0.0 V is not positive}}

test settled_enable_bottom-1.5 {window: the greater span wins in both orders, a negative delay counts as zero} -body {
    list [span_window 1.0 2.0 1.5 2.0] [span_window 1.5 2.0 1.0 2.0] \
         [span_window -3.0 2.0 0.5 1.0] [catch {span_window 1.0 2.0 1.0 2e} message] $message
} -result {14.0 14.0 8.0 1 {window: '2e' is not a number}}

test settled_enable_bottom-1.6 {an entry on the axes is read, between them interpolated, off them or garbled fails} -body {
    set table {{1.0 2.0 4.0} {0.1 0.3} {{10 20} {30 40} {50 60}}}
    list [entry_at $table 2.0 0.3] [entry_at $table 3.0 0.2] \
         [catch {entry_at $table 4.5 0.1} message] $message \
         [catch {entry_at {{1.0 2.0} {0.1 0.3} {{10 20} {30 4O}}} 1.0 0.1} message] $message
} -result {40 45.0 1 {OMNIARC-221 index_1 4.5 lies outside 1.0 to 4.0} 1 {entry: '4O' is not a number}}

# made-up library of the cell
set made_up_library {
/*
  Enable range of sg13g2_ebufn_2 TE_B to Z: 2 of 19 slews, to 2 ns
*/
library (made_up) {
  cell (sg13g2_ebufn_2) {
    pin (TE_B) {
      max_transition : 2;
      fall_capacitance : 0.007;
    }
    pin (Z) {
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (T) { index_1 ("1, 2"); index_2 ("0.1, 0.2"); values ("9, 9", "9, 9"); }
      }
      timing () {
        related_pin : "TE_B";
        timing_type : three_state_enable;
        cell_rise (T) { index_1 ("1, 2"); index_2 ("0.1, 0.2"); values ("1, 2", "3, 4"); }
        cell_fall (T) { index_1 ("1, 2"); index_2 ("0.1, 0.2"); values ("5, 6", "7, 8"); }
        rise_transition (T) { index_1 ("1, 2"); index_2 ("0.1, 0.2"); values ("2, 3", "4, 5"); }
        fall_transition (T) { index_1 ("1, 2"); index_2 ("0.1, 0.2"); values ("6, 7", "8, 9"); }
      }
    }
  }
}
}

proc made_up {name text} {
    file mkdir $::scratch
    set path [file join $::scratch $name.lib]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

test settled_enable_bottom-1.7 {a made-up library gives the enable entries and the TE_B fall_capacitance} -body {
    set figures [library_figures [made_up whole $made_up_library]]
    list [entry_at [dict get $figures cell_rise] 2 0.2] [entry_at [dict get $figures cell_fall] 1 0.1] \
         [entry_at [dict get $figures rise_transition] 1.5 0.15] \
         [entry_at [dict get $figures fall_transition] 2 0.1] [dict get $figures fall_capacitance]
} -result {4 5 3.5 8 0.007}

test settled_enable_bottom-1.8 {a missing library, enable group or capacitance, or a garbled entry fails} -body {
    set messages {}
    catch {library_figures [file join $scratch nokit.lib]} message
    lappend messages [string match {library missing: */nokit.lib; run make libs first} $message]
    foreach {name from to} {
        no_enable   three_state_enable combinational
        no_cap      {fall_capacitance : 0.007;} {}
        garbled     {"7, 8"} {"7, 8x"}
        short       {"3, 4"} {"3"}
    } {
        catch {library_figures [made_up $name [string map [list $from $to] $made_up_library]]} message
        lappend messages $message
    }
    set messages
} -result {1 {no_enable.lib: no cell_rise of sg13g2_ebufn_2} {no_cap.lib: no fall_capacitance of sg13g2_ebufn_2}\
           {cell_fall values: '8x' is not a number}\
           {OMNIARC-220 cell_rise: a row of 1 entries for 2 points of index_2}}

test settled_enable_bottom-1.9 {node lines give the levels; a missing, repeated or garbled node or an error fails} -body {
    set good {{omniarc node z_a 0} {omniarc node xa.net2 0.0463729}}
    set levels [node_levels [dict create status ok lines $good] {z_a xa.net2}]
    set messages [list $levels [initial_lines $levels]]
    foreach lines [list \
            [lrange $good 0 0] \
            [list {*}$good [lindex $good 0]] \
            {{omniarc node z_a 0} {omniarc node xa.net2 4.6E-O2}} \
            [list {*}$good {Error: no such vector xa.net5}]] {
        catch {node_levels [dict create status ok lines $lines] {z_a xa.net2}} message
        lappend messages $message
    }
    catch {node_levels [dict create status {ngspice failed: exit 1} lines $good] {z_a xa.net2}} message
    lappend messages $message
} -result {{z_a 0 xa.net2 0.0463729} {.ic v(z_a)=0
.ic v(xa.net2)=0.0463729} {settled state: no level of xa.net2}\
           {settled state: node z_a unexpected or repeated} {settled state xa.net2: '4.6E-O2' is not a number}\
           {settled state printed: Error: no such vector xa.net5} {settled state: ngspice failed: exit 1}}

set made_up_lines {
    {omniarc rise 2.69E-05 2.38E-05 0 0.2199}
    {omniarc fall 6.91E-04 8.39E-04 0.22 0.0002}
    {omniarc charge 1.23E-15 1.07E-15 1.31E-15 1.14E-15 9.38E-05 0.2199 0.0002 1E-13 2E-13 3E-13 4E-13}
    {omniarc edges 9.29E-06 3.80E-06 1.67E-05 6.75E-06}
    {omniarc final 0.2199 0.0002 0.2199 0.0002}
}

test settled_enable_bottom-1.10 {transient lines give the figures, and the capacitance their mean charge over VDD} -body {
    set figures [edge_figures [dict create status ok lines $made_up_lines]]
    list [dict get $figures rise_transition] [dict get $figures window] [dict get $figures final_low] \
         [format %.6f [pin_capacitance $figures window 0.22]] \
         [format %.6f [pin_capacitance $figures ramp 0.22]]
} -result {2.38E-05 9.38E-05 0.0002 0.005568 0.005227}

# ramp 10 us, window 93.8 us: high 1.31 fC - 0.1 pA x 5 us - 0.3 pA x 98.8 us
# = 1.27986 fC, low 1.14 fC - 0.2 pA x 5 us - 0.4 pA x 98.8 us = 1.09948 fC,
# mean 1.18967 fC over 0.22 V = 5.4076 fF. With before and after swapped,
# high 1.29862 fC and low 1.11824 fC give 5.4929 fF.
test settled_enable_bottom-1.12 {the static currents come off on their own sides of the input's 50 % point} -body {
    set figures [edge_figures [dict create status ok lines $made_up_lines]]
    set swapped [dict merge $figures [dict create high_before 3E-13 high_after 1E-13 \
                                          low_before 4E-13 low_after 2E-13]]
    list [format %.6f [dynamic_capacitance $figures 1e-5 0.22]] \
         [format %.6f [dynamic_capacitance $swapped 1e-5 0.22]]
} -result {0.005408 0.005493}

test settled_enable_bottom-1.11 {a garbled, short, repeated, missing or unknown transient line fails} -body {
    set messages {}
    foreach lines [list \
            [lreplace $made_up_lines 0 0 {omniarc rise $&rise_delay 2.38E-05 0 0.2199}] \
            [lreplace $made_up_lines 1 1 {omniarc fall 6.91E-04 8.39E-04 0.22}] \
            [list {*}$made_up_lines [lindex $made_up_lines 4]] \
            [lrange $made_up_lines 0 3] \
            [list {*}$made_up_lines {omniarc error: window of 1e-3 s runs past the transient}]] {
        catch {edge_figures [dict create status ok lines $lines]} message
        lappend messages $message
    }
    set messages
} -result {{transients rise: '$&rise_delay' is not a number} {transients: line fall holds 3 values, 4 expected}\
           {transients printed: omniarc final 0.2199 0.0002 0.2199 0.0002} {transients: no line final}\
           {transients printed: omniarc error: window of 1e-3 s runs past the transient}}

test settled_enable_bottom-1.13 {a session without ngspice fails} -body {
    set ngspice ngspice_missing
    catch {session missing "* nothing\n.end\n"} message
    set message
} -cleanup {
    set ngspice ngspice
} -result {session missing: ngspice_missing not found}

test settled_enable_bottom-1.14 {the header gives the enable range, and a missing line or max_transition fails} -body {
    set messages [list [enable_range [made_up range $made_up_library]]]
    foreach {name from to} {
        no_line      {Enable range} {Range}
        garbled_line {2 of 19}      {2 of l9}
        no_limit     {max_transition : 2;} {}
    } {
        catch {enable_range [made_up $name [string map [list $from $to] $made_up_library]]} message
        lappend messages $message
    }
    set messages
} -result {{count 2 total 19 last 2 max_transition 2} {no_line.lib: no enable range of sg13g2_ebufn_2}\
           {enable range: 'l9' is not a number} {no_limit.lib: no max_transition on TE_B of sg13g2_ebufn_2}}

# ------------------------------------------------------------------------------
# Library
# ------------------------------------------------------------------------------

test settled_enable_bottom-2.1 {the points lie on the enable axes, and the charge point is their first} -body {
    set figures [library_figures $library_path]
    lassign [dict get $figures cell_rise] index_1 index_2
    list [lsearch -real $index_1 [lindex $rise_point 0]] [lsearch -real $index_2 [lindex $rise_point 1]] \
         [lsearch -real $index_1 [lindex $fall_point 0]] [lsearch -real $index_2 [lindex $fall_point 1]] \
         [lsearch -real $index_1 [lindex $charge_point 0]] [lsearch -real $index_2 [lindex $charge_point 1]] \
         [expr {[lindex $fall_point 1] == [lindex $index_2 end]}]
} -result {2 1 2 7 0 0 1}

test settled_enable_bottom-2.2 {the enable axis ends at the range of the header and at max_transition of TE_B} -body {
    set range [enable_range $library_path]
    lassign [dict get [library_figures $library_path] cell_rise] index_1
    puts [format "    %s: enable range %s of %s slews, to %s ns; max_transition %s ns" $corner \
              [dict get $range count] [dict get $range total] [dict get $range last] \
              [dict get $range max_transition]]
    list [expr {[llength $index_1] == [dict get $range count]}] \
         [expr {[lindex $index_1 end] == [dict get $range max_transition]}] \
         [expr {abs([dict get $range last] / [lindex $index_1 end] - 1.0) < 5e-4}] \
         [expr {[lindex $rise_point 0] == [lindex $index_1 end]}] \
         [expr {[lindex $fall_point 0] == [lindex $index_1 end]}]
} -result {1 1 1 1 1}

# ------------------------------------------------------------------------------
# Settled runs
# ------------------------------------------------------------------------------

test settled_enable_bottom-3.1 {each Z starts at its held rail, the inner nodes at the operating point} -body {
    set levels  [settled_state]
    set figures [edge_run $divisions]
    puts "    settled state: [join [lmap {name level} $levels {string cat $name=$level}] {, }]"
    list [settled "Z rise at 0 s" [dict get $figures rise_start] 0.0 $vdd] \
         [settled "Z fall at 0 s" [dict get $figures fall_start] $vdd $vdd] \
         [expr {[dict get $levels z_rise] == 0.0}] [expr {[dict get $levels z_fall] == $vdd}]
} -result {ok ok 1 1}

test settled_enable_bottom-3.2 {halving the time step moves every figure by less than 0.5 %} -body {
    set coarse [edge_run $divisions]
    set fine   [edge_run [expr {2 * $divisions}]]
    set verdicts {}
    foreach name {rise_delay rise_transition fall_delay fall_transition
                  high_ramp low_ramp high_window low_window} {
        puts [format "    %-16s %.6g  %.6g" $name [dict get $coarse $name] [dict get $fine $name]]
        lappend verdicts [agrees $name [dict get $coarse $name] [dict get $fine $name] 0.005]
    }
    puts [format "    sessions %.1f s and %.1f s" [dict get $results edges_$divisions seconds] \
              [dict get $results edges_[expr {2 * $divisions}] seconds]]
    lsort -unique $verdicts
} -result ok

test settled_enable_bottom-3.3 {every Z lies within 1 % of VDD of its enabled DC level at the end of its window} -body {
    set figures [edge_run $divisions]
    list [settled "Z rise" [dict get $figures rise_end] [dict get $figures final_rise] $vdd] \
         [settled "Z fall" [dict get $figures fall_end] [dict get $figures final_fall] $vdd] \
         [settled "Z with A=1" [dict get $figures high_end] [dict get $figures final_high] $vdd] \
         [settled "Z with A=0" [dict get $figures low_end] [dict get $figures final_low] $vdd]
} -result {ok ok ok ok}

test settled_enable_bottom-3.4 {the deck's charge window is four times its greater delay plus transition} -body {
    set figures [edge_run $divisions]
    set window [span_window [dict get $figures high_delay] [dict get $figures high_transition] \
                    [dict get $figures low_delay] [dict get $figures low_transition]]
    agrees window [dict get $figures window] $window 1e-4
} -result ok

# ------------------------------------------------------------------------------
# Library against the settled runs
# ------------------------------------------------------------------------------

proc timing_check {kind point figure} {
    set table     [dict get [library_figures $::library_path] $kind]
    set library   [entry_at $table {*}$point]
    set reference [expr {[dict get [edge_run $::divisions] $figure] * 1e9}]
    puts [format "    %s at %s ns, %s pF: library %.6g ns, settled run %.6g ns" \
              $kind {*}$point $library $reference]
    agrees $kind $library $reference 0.01
}

test settled_enable_bottom-4.1 {cell_rise at slew 6103.62 ns and load 0.0055 pF within 1 % of the settled run} -body {
    timing_check cell_rise $rise_point rise_delay
} -result ok

test settled_enable_bottom-4.2 {rise_transition at slew 6103.62 ns and load 0.0055 pF within 1 % of the settled run} -body {
    timing_check rise_transition $rise_point rise_transition
} -result ok

test settled_enable_bottom-4.3 {cell_fall at slew 6103.62 ns and load 0.6 pF within 1 % of the settled run} -body {
    timing_check cell_fall $fall_point fall_delay
} -result ok

test settled_enable_bottom-4.4 {fall_transition at slew 6103.62 ns and load 0.6 pF within 1 % of the settled run} -body {
    timing_check fall_transition $fall_point fall_transition
} -result ok

# The window is this point's own four times delay plus transition. The first
# point of an enable table starts instead from the window of its vector's
# confirmation, and over that longer window the charge also counts the
# static gate current that TE_B draws once the driver is on.
test settled_enable_bottom-4.5 {TE_B fall_capacitance within 2 % of the charge over the ramp and the window, less the static current} -body {
    set figures [edge_run $divisions]
    set library [dict get [library_figures $library_path] fall_capacitance]
    set dynamic [dynamic_capacitance $figures [expr {[lindex $::charge_point 0] * 1e-9 / 0.6}] $vdd]
    puts [format "    library %.6g pF; charge over swing, ramp and window of %.4g ns: %.6g pF\
                  (A=1 %.6g, A=0 %.6g), ramp alone: %.6g pF, less the static current: %.6g pF" \
              $library [expr {[dict get $figures window] * 1e9}] [pin_capacitance $figures window $vdd] \
              [expr {[dict get $figures high_window] / $vdd * 1e12}] \
              [expr {[dict get $figures low_window] / $vdd * 1e12}] [pin_capacitance $figures ramp $vdd] \
              $dynamic]
    agrees fall_capacitance $library $dynamic 0.02
} -result ok

file delete -force $scratch
cleanupTests
