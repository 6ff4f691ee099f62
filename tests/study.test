# ------------------------------------------------------------------------------
# study.test  Dense sessions, studied corners, axes file and a hand check
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set corner  [omniarc::corner::parse tt_1p20V_25C]
set scratch [file join /tmp omniarc_study_test_[pid]]
file delete -force $scratch
file mkdir $scratch

set cells    [omniarc::axes::config_cells]
set kinds    {combinational {slews {0.02 0.1 0.5} loads {0.01 0.2 1}} enable {slews {0.02 0.5} loads {0.01 1}}}
set prepared [omniarc::build::prepare_cells $corner {sg13g2_inv_1} $scratch]
set inverter [dict get $prepared sg13g2_inv_1]
set unit     [lindex [omniarc::deck::units $inverter] 0]

proc write_case {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc axes_file {digest kinds} {
    return "set digest $digest\nset kinds [list $kinds]\n"
}

# Fields of a data point: tries, settled, window, three levels, two delays,
# two transitions, two input charges, two supply charges, two load charges,
# two crossings and three times.
proc fake_lines {keys {garbled ""}} {
    set lines {}
    foreach key $keys {
        set values {0 1 1E-09 1.2 0.0 1.2 4.1E-11 4.4E-11 2.3E-11 3.0E-11 -4.8E-15 3.6E-15
                    -2.1E-15 -3.9E-14 0 3.4E-14 1.4E-10 1.2E-09 1.0E-10 1.1E-09 2.1E-09}
        if {$key eq $garbled} {
            set values [lreplace $values 6 6 x]
        }
        lappend lines "omniarc begin $key" "omniarc point $key [join $values]" "omniarc end $key"
    }
    return $lines
}

# ------------------------------------------------------------------------------
# Studied axes file
# ------------------------------------------------------------------------------

test study-1.1 {axes made with the present decks and cells are read} -body {
    set path [write_case good.tcl [axes_file [omniarc::axes::digest $cells] $kinds]]
    dict get [omniarc::axes::studied $path $cells] combinational loads
} -result {0.01 0.2 1}

test study-1.2 {axes made with another cell list are refused} -body {
    set path [write_case other.tcl [axes_file [omniarc::axes::digest [lrange $cells 1 end]] $kinds]]
    omniarc::axes::studied $path $cells
} -returnCodes error -match glob -result {OMNIARC-243 *run omniarc-scan axes again}

test study-1.3 {a missing axes file fails} -body {
    omniarc::axes::studied [file join $scratch none.tcl] $cells
} -returnCodes error -match glob -result {OMNIARC-241 studied axes missing: *}

test study-1.4 {a garbled axes file fails} -body {
    omniarc::axes::studied [write_case garbled.tcl "set digest \{\n"] $cells
} -returnCodes error -match glob -result {OMNIARC-242 *}

test study-1.5 {falling or missing points fail} -body {
    set digest [omniarc::axes::digest $cells]
    lmap broken [list [dict set kinds combinational slews {0.1 0.02}] \
                      [dict remove $kinds enable] \
                      [dict set kinds enable loads {0.01 nan}]] {
        catch {omniarc::axes::studied [write_case broken.tcl [axes_file $digest $broken]] $cells} message
        lindex $message 0
    }
} -result {OMNIARC-242 OMNIARC-242 OMNIARC-242}

test study-1.6 {a changed deck template changes the digest} -body {
    set before [omniarc::axes::digest $cells]
    set saved $omniarc::deck::template_dir
    set copy [file join $scratch templates]
    file copy -force $saved $copy
    set handle [open [file join $copy point.sp] a]
    puts $handle "* one more line"
    close $handle
    set omniarc::deck::template_dir $copy
    set after [omniarc::axes::digest $cells]
    set omniarc::deck::template_dir $saved
    expr {$before ne $after}
} -result 1

test study-1.7 {the written axes file reads back and names the studied corners} -body {
    set study [dict create corners {tt_1p20V_25C tt_0p40V_m40C tt_0p22V_m40C tt_0p22V_25C tt_0p22V_125C} \
        chosen [dict create \
            combinational [dict create slews {0.0186 0.0966} loads {0.00333 1}] \
            enable        [dict create slews {0.0186 2.5074} loads {0.00333 0.5 1}]]]
    set text [omniarc::axes::config_text $study $cells "omniarc-scan axes"]
    set read [omniarc::axes::studied [write_case written.tcl $text] $cells]
    set comment [join [lmap line [split $text \n] {
        expr {[string match "# *" $line] ? [string range $line 2 end] : [continue]}
    }]]
    list [dict get $read combinational slews] [dict get $read enable loads] \
        [string match "*The axes serve the studied corners tt_1p20V_25C, tt_0p40V_m40C, tt_0p22V_m40C,\
                       tt_0p22V_25C and tt_0p22V_125C, each at its own slew factor.*" $comment] \
        [tcl::mathfunc::max {*}[lmap line [split $text \n] {
            expr {[string match "# -*" $line] ? [continue] : [string length $line]}
        }]]
} -result {{0.0186 0.0966} {0.00333 0.5 1} 1 77}

# ------------------------------------------------------------------------------
# Chunks of a dense session
# ------------------------------------------------------------------------------

test study-2.1 {29 loads go in chunks of 8, 8, 8 and 5 and join back} -body {
    set loads [lmap index [lsearch -all [lrepeat 29 x] x] {expr {0.001 * ($index + 1)}}]
    set axes  [dict create Y [dict create slews {0.1 0.2} loads $loads]]
    set parts [omniarc::axes::chunks $axes $unit]
    set tables [lmap part $parts {
        set part_loads [dict get $part Y loads]
        dict create r [dict create rise [dict create delay [list $part_loads [lmap v $part_loads {expr {2 * $v}}]]]]
    }]
    set joined [omniarc::axes::join_columns $tables]
    list [lmap part $parts {llength [dict get $part Y loads]}] \
         [expr {[lindex [dict get $joined r rise delay] 0] eq $loads}]
} -result {{8 8 8 5} 1}

test study-2.2 {chunks that differ in slews are refused} -body {
    omniarc::axes::join_columns [list \
        [dict create r [dict create rise [dict create delay {{1} {2}}]]] \
        [dict create r [dict create rise [dict create delay {{3}}]]]]
} -returnCodes error -match glob -result {OMNIARC-244 *}

# ------------------------------------------------------------------------------
# Group tables from session results
# ------------------------------------------------------------------------------

set small_axes [dict create Y [dict create slews {0.1 0.2} loads {0.01 0.02} \
                                   enable_slews {0.1 0.2} enable_loads {0.01 0.02}]]
set keys       {A.Y.v0.s0.l0 A.Y.v0.s1.l0 A.Y.v0.s0.l1 A.Y.v0.s1.l1}
set sessions   [dict create sg13g2_inv_1 [list [list inv/c0 $unit $small_axes]]]

proc tables_from {lines} {
    set results [dict create inv/c0 [dict create status ok cached 0 seconds 0 lines $lines]]
    omniarc::axes::group_tables $::prepared $::sessions $results $::corner \
        [dict create sg13g2_inv_1 $::small_axes]
}

test study-3.1 {complete results give one combinational group of four tables} -body {
    set groups [tables_from [fake_lines $keys]]
    set group  [lindex [dict get $groups combinational] 0]
    list [llength [dict get $groups combinational]] [llength [dict get $groups enable]] \
         [dict get $group name] [dict get $group corner] [lsort [dict keys [dict get $group tables]]] \
         [dict get $group tables cell_fall]
} -result {1 0 {sg13g2_inv_1 A->Y combinational} tt_1p20V_25C {cell_fall cell_rise fall_transition rise_transition}\
           {{0.041 0.041} {0.041 0.041}}}

test study-3.2 {a garbled value fails the study} -body {
    tables_from [fake_lines $keys A.Y.v0.s1.l0]
} -returnCodes error -match glob -result {OMNIARC-705 point A.Y.v0.s1.l0: delay_first is not a number (x)}

test study-3.3 {a missing point fails the study} -body {
    tables_from [fake_lines [lrange $keys 0 2]]
} -returnCodes error -match glob -result {OMNIARC-701 point A.Y.v0.s1.l1: no result printed}

test study-3.4 {a missing session result fails the study} -body {
    omniarc::axes::group_tables $prepared $sessions [dict create] $corner \
        [dict create sg13g2_inv_1 $small_axes]
} -returnCodes error -result {OMNIARC-247 sg13g2_inv_1: no result of session inv/c0}

test study-3.5 {a session that ngspice failed fails the study} -body {
    omniarc::axes::group_tables $prepared $sessions \
        [dict create inv/c0 [dict create status {ngspice exited with an error: x} cached 0 lines {}]] \
        $corner [dict create sg13g2_inv_1 $small_axes]
} -returnCodes error -result {OMNIARC-802 inv/c0: ngspice exited with an error: x}

# ------------------------------------------------------------------------------
# One chosen interval by hand
# ------------------------------------------------------------------------------

# The four simulated corners of the chosen interval around the place where
# the first release's axes were 1.07 times the bound off, sg13g2_inv_1 A to Y
# cell_rise at 0.407 ns and 0.0038 pF, and the dense point inside them, all
# in one session that settles towards the DC levels, as the study's do.
proc hand_check {} {
    global scratch corner inverter cells top_dir kit_typlib
    set header  [omniarc::liberty_read::header $kit_typlib]
    set rated   [dict get [omniarc::liberty_read::max_capacitance $kit_typlib] sg13g2_inv_1 Y]
    set dense   [dict get [omniarc::axes::dense $header] combinational]
    set chosen  [dict get [omniarc::axes::studied [file join $top_dir config axes.tcl] $cells] combinational]
    set slew    [lindex [dict get $dense slews] [omniarc::axes::nearest [dict get $dense slews] 0.407]]
    set load    [lindex [dict get $dense loads] [omniarc::axes::nearest [dict get $dense loads] [expr {0.0038 / $rated}]]]
    set i [omniarc::axes::interval [dict get $chosen slews] $slew slews]
    set j [omniarc::axes::interval [dict get $chosen loads] $load loads]
    set slews [list [lindex [dict get $chosen slews] $i] $slew [lindex [dict get $chosen slews] [expr {$i + 1}]]]
    set loads [list [lindex [dict get $chosen loads] $j] $load [lindex [dict get $chosen loads] [expr {$j + 1}]]]
    set axes  [dict create Y [dict create slews $slews loads [lmap value $loads {expr {$value * $rated}}]]]

    # DC levels
    set levelled [omniarc::vmin::with_levels $corner [dict create sg13g2_inv_1 $inverter] \
                      [file join $scratch runs] [file join $scratch cache] 1]
    set cell [dict get $levelled sg13g2_inv_1]
    set unit [lindex [omniarc::deck::units $cell] 0]

    set deck [omniarc::deck::table_deck sg13g2_inv_1 $cell $corner $axes {A.Y.v0 1e-9}]
    set job  [omniarc::build::job hand [file join $scratch runs hand] $deck [dict get $cell netlist]]
    set result [dict get [omniarc::jobs::run [list $job] [file join $scratch cache] 1] hand]
    set points [omniarc::build::session_points $result hand]
    set tables [omniarc::measure::unit_tables $unit $points $corner $axes]
    set matrix [dict get $tables [dict get $unit record] rise delay]
    return [dict create slews $slews loads $loads matrix $matrix]
}

test study-4.1 {the study's error at one dense point equals a hand calculation from its four corners} -body {
    set found  [hand_check]
    lassign [dict get $found slews] s0 s s1
    lassign [dict get $found loads] l0 l l1
    set matrix [dict get $found matrix]
    set f00 [lindex $matrix 0 0]
    set f01 [lindex $matrix 0 2]
    set f10 [lindex $matrix 2 0]
    set f11 [lindex $matrix 2 2]
    set direct [lindex $matrix 1 1]

    # by hand
    set u [expr {($s - $s0) / ($s1 - $s0)}]
    set v [expr {($l - $l0) / ($l1 - $l0)}]
    set hand  [expr {(1 - $u) * (1 - $v) * $f00 + (1 - $u) * $v * $f01 + $u * (1 - $v) * $f10 + $u * $v * $f11}]
    set bound [expr {max(0.05 * abs($direct), 0.002)}]
    set by_hand [expr {abs($hand - $direct) / $bound}]

    # by the study
    set group [dict create name inv tables [dict create cell_rise $matrix]]
    set study [omniarc::axes::point_ratio [list $s0 $s $s1] [list $l0 $l $l1] \
                   [list $s0 $s1] [list $l0 $l1] $group cell_rise 1 1]
    puts [format "    corners %.5f %.5f %.5f %.5f ns, direct %.5f ns, interpolated %.5f ns, ratio by hand %.4f, by the study %.4f" \
              $f00 $f01 $f10 $f11 $direct $hand $by_hand $study]
    list [expr {abs($by_hand - $study) < 1e-9}] [expr {$study <= $omniarc::axes::target}]
} -result {1 1}

# ------------------------------------------------------------------------------
# Choice over several corners
# ------------------------------------------------------------------------------

# Five dense points on each axis, of which the start axes hold three, and
# groups at two corners. The low corner's tables are in microseconds, where
# the 2 ps floor plays no part.
set few [dict create slews {0.1 0.2 0.3 0.4 0.5} loads {0 0.25 0.5 0.75 1} \
             start_slews {0.1 0.3 0.5} start_loads {0 0.5 1}]
set high_corner tt_1p20V_25C
set low_corner  tt_0p22V_125C

proc grid {formula} {
    return [lmap s [dict get $::few slews] {lmap l [dict get $::few loads] {expr $formula}}]
}

# A group whose table is FORMULA of s and l on the KIND grid of GRID.
proc entry_on {grid kind corner cell related pin type table formula} {
    set matrix [lmap s [dict get $grid $kind slews] {
        lmap l [dict get $grid $kind loads] {expr $formula}
    }]
    return [dict create name "$cell $related->$pin $type" corner $corner cell $cell \
                group [dict create related_pin $related pin $pin timing_type $type when ""] \
                tables [dict create $table $matrix]]
}

proc entry {corner cell related pin type table formula} {
    return [dict create name "$cell $related->$pin $type" corner $corner cell $cell \
                group [dict create related_pin $related pin $pin timing_type $type when ""] \
                tables [dict create $table [grid $formula]]]
}

# A kink at dense slew 0.2, which the start slews 0.1 and 0.3 straddle, of
# the given ratio to the bound.
proc bend {size scale} {
    return "$scale * (1.0 + 0.5 * \$l + $size * max(0.0, 0.2 - \$s))"
}

proc steps_of {result} {
    lmap step [dict get $result steps] {
        list [dict get $step axis] [dict get $step value] [format %.3f [dict get $step worst]]
    }
}

test study-5.1 {a slew that only the second corner needs is added for every corner} -body {
    set high [entry $high_corner sg13g2_inv_1 A Y combinational cell_rise {0.02 + 0.3 * $s + 0.5 * $l}]
    set low  [entry $low_corner sg13g2_inv_1 A Y combinational cell_rise [bend 1.5 2000.0]]
    set alone [dict get [omniarc::axes::choose_all [dict create combinational $few] \
                             [dict create combinational [list $high]]] combinational]
    set both  [dict get [omniarc::axes::choose_all [dict create combinational $few] \
                             [dict create combinational [list $high $low]]] combinational]
    list [dict get $alone slews] [dict get $both slews] [dict get $both loads] [steps_of $both]
} -result {{0.1 0.3 0.5} {0.1 0.2 0.3 0.5} {0 0.5 1} {{slew 0.2 0.000}}}

# Bends inside the target at both corners, of unequal size in both orders:
# each corner keeps its own worst ratio, and the worst place names the
# corner of the larger.
test study-5.2 {each corner keeps its own worst ratio, in both orders} -body {
    lmap sizes {{0.4 0.7} {0.7 0.4}} {
        lassign $sizes high_size low_size
        set groups [list [entry $high_corner sg13g2_inv_1 A Y combinational cell_rise [bend $high_size 1.0]] \
                         [entry $low_corner sg13g2_inv_1 A Y combinational cell_rise [bend $low_size 2000.0]]]
        set result [dict get [omniarc::axes::choose_all [dict create combinational $few] \
                                  [dict create combinational $groups]] combinational]
        set corners [dict get $result corners]
        list [format %.3f [dict get $corners $high_corner worst]] [format %.3f [dict get $corners $low_corner worst]] \
             [dict get $result at group] \
             [lmap row [dict get $result groups] {list [dict get $row corner] [format %.3f [dict get $row worst]]}]
    }
} -result {{0.400 0.700 {sg13g2_inv_1 A->Y combinational at tt_0p22V_125C} {{tt_1p20V_25C 0.400} {tt_0p22V_125C 0.700}}}\
           {0.700 0.400 {sg13g2_inv_1 A->Y combinational at tt_1p20V_25C} {{tt_1p20V_25C 0.700} {tt_0p22V_125C 0.400}}}}

test study-5.3 {the worst group of a corner is the greater of two, in either order, and the first of equal} -body {
    set rows [list [dict create corner $high_corner name one worst 0.3] \
                   [dict create corner $high_corner name two worst 0.5] \
                   [dict create corner $low_corner name three worst 0.5] \
                   [dict create corner $low_corner name four worst 0.5]]
    lmap order [list $rows [lreverse $rows]] {
        set found [omniarc::axes::corner_worst $order]
        list [dict get $found $high_corner name] [dict get $found $low_corner name]
    }
} -result {{two three} {two four}}

# A saw that alternates at every one of 30 dense slews at the low corner
# alone needs more than the cap.
set saw_axis {}
set saw {}
for {set i 0} {$i < 30} {incr i} {
    lappend saw_axis [format %.1f [expr {0.1 * ($i + 1)}]]
    lappend saw [expr {$i % 2 ? 2200.0 : 2000.0}]
}

test study-5.4 {a group that needs more than the cap fails and names its corner} -body {
    set saw_grid [dict create slews $saw_axis loads {0 1} start_slews {0.1 1.5 3.0} start_loads {0 1}]
    set flat  [dict create name "sg13g2_ebufn_2 TE_B->Z three_state_enable" corner $high_corner \
                   tables [dict create cell_rise [lmap value $saw {list 0.1 0.1}]]]
    set sawed [dict create name "sg13g2_ebufn_2 TE_B->Z three_state_enable" corner $low_corner \
                   tables [dict create cell_rise [lmap value $saw {list $value $value}]]]
    omniarc::axes::choose_all [dict create enable $saw_grid] [dict create enable [list $flat $sawed]]
} -returnCodes error -match glob -result {OMNIARC-230 enable: the slew axis reached its cap of 20 points,\
    worst ratio * left in group sg13g2_ebufn_2 TE_B->Z three_state_enable at tt_0p22V_125C cell_rise at slew * load *}

test study-5.5 {a group without its corner fails} -body {
    omniarc::axes::choose_all [dict create combinational $few] \
        [dict create combinational [list [dict create name g tables [dict create cell_rise [grid 1.0]]]]]
} -returnCodes error -match glob -result {OMNIARC-224 group * is not a dict of name, corner and tables}

test study-5.6 {a template kind without groups at any corner fails} -body {
    omniarc::axes::choose_all [dict create combinational $few enable $few] \
        [dict create combinational [list [entry $high_corner sg13g2_inv_1 A Y combinational cell_rise 1.0]]]
} -returnCodes error -result {OMNIARC-224 enable: no group given}

# ------------------------------------------------------------------------------
# Studied corners
# ------------------------------------------------------------------------------

test study-6.1 {a grid with bottoms of its own at each temperature gives its corners, less tt_0p26V_m40C with axes of its own} -body {
    list [omniarc::axes::corners_of_grid [dict create bottoms {-40 260 25 310 75 370 125 480}]] \
         [omniarc::axes::corners_of_grid [dict create bottoms {-40 270 25 310 75 370 125 480}]]
} -result {{tt_1p20V_25C tt_0p40V_m40C tt_0p31V_25C tt_0p48V_125C}\
           {tt_1p20V_25C tt_0p40V_m40C tt_0p27V_m40C tt_0p31V_25C tt_0p48V_125C}}

test study-6.2 {a bottom at 400 mV names tt_0p40V_m40C once} -body {
    omniarc::axes::corners_of_grid [dict create bottoms {-40 400 25 400 125 400}]
} -result {tt_1p20V_25C tt_0p40V_m40C tt_0p40V_25C tt_0p40V_125C}

test study-6.3 {a grid without the bottom of a temperature fails} -body {
    list [catch {omniarc::axes::corners_of_grid [dict create bottoms {-40 220 125 220}]} message] $message \
         [catch {omniarc::axes::corners_of_grid [dict create bottom 220]} message] $message
} -result {1 {OMNIARC-248 the supply grid records no bottom at 25 C} 1 {OMNIARC-248 the supply grid records no bottom at -40 C}}

test study-6.4 {a bottom off the 10 mV steps or garbled fails} -body {
    lmap bottom {225 0.22 0220 -220 0 {} x} {
        catch {omniarc::axes::corners_of_grid [dict create bottoms [list -40 $bottom 25 220 125 220]]} message
        lindex $message 0
    }
} -result {OMNIARC-248 OMNIARC-248 OMNIARC-248 OMNIARC-248 OMNIARC-248 OMNIARC-248 OMNIARC-248}

test study-6.5 {without config/grid.tcl the studied corners fail} -body {
    set saved_path $omniarc::corner::grid_path
    set saved_grid $omniarc::corner::grid
    set omniarc::corner::grid_path [file join $scratch none grid.tcl]
    set omniarc::corner::grid ""
    catch {omniarc::axes::studied_corners} message
    set omniarc::corner::grid_path $saved_path
    set omniarc::corner::grid $saved_grid
    set message
} -match glob -result {OMNIARC-248 no supply grid recorded in */none/grid.tcl, so the study has no low corners; run omniarc-scan vmin}

test study-6.6 {corners of the kit pass the check} -body {
    omniarc::axes::check_corners {tt_1p20V_25C tt_1p50V_25C}
} -result {}

test study-6.7 {an empty, misordered or repeated corner list fails, and so does an undefined corner} -body {
    lmap corners {{} {tt_1p50V_25C tt_1p20V_25C} {tt_1p20V_25C tt_1p50V_25C tt_1p20V_25C} {tt_1p20V_25C tt_9p90V_25C}} {
        catch {omniarc::axes::check_corners $corners} message
        lindex $message 0
    }
} -result {OMNIARC-232 OMNIARC-232 OMNIARC-232 OMNIARC-408}

test study-6.8 {a corner with axes of its own is refused by the shared study and passes its own check} -body {
    list [catch {omniarc::axes::check_corners {tt_1p20V_25C tt_0p26V_m40C}} message] $message \
         [omniarc::axes::check_own tt_0p26V_m40C] \
         [catch {omniarc::axes::check_own tt_1p50V_25C} message] $message \
         [catch {omniarc::axes::check_own nokit} message] [lindex $message 0]
} -result {1 {OMNIARC-232 tt_0p26V_m40C has axes of its own; study it with --own tt_0p26V_m40C} {}\
           1 {OMNIARC-233 tt_1p50V_25C has no axes of its own; those are tt_0p26V_m40C} 1 OMNIARC-233}

# ------------------------------------------------------------------------------
# Axes of their own
# ------------------------------------------------------------------------------

test study-6.9 {an own corner takes its own file, every other corner the shared one} -body {
    lmap corner {tt_0p26V_m40C tt_1p20V_25C tt_0p27V_m40C} {
        file tail [omniarc::axes::config_path $corner]
    }
} -result {axes_tt_0p26V_m40C.tcl axes.tcl axes.tcl}

test study-6.10 {an own corner without its file fails and names the command} -body {
    set saved $omniarc::axes::own_corners
    set omniarc::axes::own_corners {tt_1p50V_25C}
    catch {omniarc::axes::corner_kinds tt_1p50V_25C} message
    set omniarc::axes::own_corners $saved
    set message
} -match glob -result {OMNIARC-241 studied axes missing: */config/axes_tt_1p50V_25C.tcl; run omniarc-scan axes --own tt_1p50V_25C}

test study-6.11 {the enable range cuts the dense slews and keeps the start points inside and the last} -body {
    set dense [dict create combinational $few enable $few]
    lmap count {2 3 5} {
        set cut [omniarc::axes::enable_in_range $dense $count]
        list [dict get $cut enable slews] [dict get $cut enable start_slews] \
             [expr {[dict get $cut combinational] eq $few}]
    }
} -result {{{0.1 0.2} {0.1 0.2} 1} {{0.1 0.2 0.3} {0.1 0.3} 1} {{0.1 0.2 0.3 0.4 0.5} {0.1 0.3 0.5} 1}}

test study-6.12 {an enable range of one slew, past the dense grid or garbled fails} -body {
    set dense [dict create combinational $few enable $few]
    lmap count {1 6 x {}} {
        catch {omniarc::axes::enable_in_range $dense $count} message
        set message
    }
} -result {{OMNIARC-234 an enable range of '1' dense slews, where 2 to 5 are needed}\
           {OMNIARC-234 an enable range of '6' dense slews, where 2 to 5 are needed}\
           {OMNIARC-234 an enable range of 'x' dense slews, where 2 to 5 are needed}\
           {OMNIARC-234 an enable range of '' dense slews, where 2 to 5 are needed}}

test study-6.13 {enable tables are cut to the range, combinational ones are not, and a short table fails} -body {
    set groups [dict create \
        combinational [list [entry tt_0p26V_m40C sg13g2_inv_1 A Y combinational cell_rise {$s + $l}]] \
        enable [list [entry tt_0p26V_m40C sg13g2_ebufn_2 TE_B Z three_state_enable cell_rise {$s + $l}]]]
    set cut [omniarc::axes::groups_in_range $groups 2]
    set short [dict create enable [list [dict create name e corner c tables {cell_rise {{1 2}}}]]]
    list [llength [dict get [lindex [dict get $cut enable] 0] tables cell_rise]] \
         [llength [dict get [lindex [dict get $cut combinational] 0] tables cell_rise]] \
         [catch {omniarc::axes::groups_in_range $short 2} message] $message
} -result {2 5 1 {OMNIARC-234 e at c cell_rise: 1 rows for an enable range of 2}}

test study-6.14 {an own study's file names its corner and reads back} -body {
    set study [dict create own tt_0p26V_m40C corners {tt_0p26V_m40C} \
        chosen [dict create \
            combinational [dict create slews {0.0186 2.5074} loads {0.00333 0.008 1}] \
            enable        [dict create slews {0.0186 0.0381} loads {0.00333 1}]]]
    set text [omniarc::axes::config_text $study $cells "omniarc-scan axes --own tt_0p26V_m40C"]
    set read [omniarc::axes::studied [write_case own.tcl $text] $cells]
    list [omniarc::axes::file_names $study] [lindex [split $text \n] 1] \
         [dict get $read combinational loads] [dict get $read enable slews] \
         [string match "*The axes serve tt_0p26V_m40C alone, at its slew factor.*" $text]
} -result {{config/axes_tt_0p26V_m40C.tcl reports/axes_tt_0p26V_m40C.md}\
           {# axes_tt_0p26V_m40C.tcl  Own slew and load axes of tt_0p26V_m40C}\
           {0.00333 0.008 1} {0.0186 0.0381} 1}

# ------------------------------------------------------------------------------
# Vectors that fail confirmation
# ------------------------------------------------------------------------------

set record  [lindex [dict get $inverter vectors] 0]
set failure [list sg13g2_inv_1 $record "OMNIARC-804 0.5 V at level_end, 1.2 V expected"]

test study-7.1 {a failed vector at a kit corner stops the study} -body {
    omniarc::axes::drop_unconfirmed tt_1p20V_25C $prepared [list $failure]
} -returnCodes error -match glob -result {OMNIARC-805 tt_1p20V_25C: confirmation failed: sg13g2_inv_1 A to Y *OMNIARC-804*}

test study-7.2 {a failed vector elsewhere drops its groups and is listed} -body {
    lassign [omniarc::axes::drop_unconfirmed $low_corner $prepared [list $failure]] kept dropped
    list [dict get $kept sg13g2_inv_1 groups] [dict get $kept sg13g2_inv_1 vectors] \
         [lindex $dropped 0 0] [string match "sg13g2_inv_1 A to Y * OMNIARC-804 *" [lindex $dropped 0 1]]
} -result {{} {} dropped:tt_0p22V_125C:sg13g2_inv_1:A-Y@ 1}

test study-7.3 {a failed session elsewhere drops the cell} -body {
    lassign [omniarc::axes::drop_unconfirmed $low_corner $prepared \
                 [list [list sg13g2_inv_1 "" "OMNIARC-802 ngspice exited with an error"]]] kept dropped
    list [dict keys $kept] $dropped
} -result {{} {{dropped:tt_0p22V_125C:sg13g2_inv_1 {sg13g2_inv_1: OMNIARC-802 ngspice exited with an error}}}}

test study-7.4 {without failures nothing is dropped, at a kit corner or elsewhere} -body {
    lmap corner [list tt_1p20V_25C $low_corner] {
        lassign [omniarc::axes::drop_unconfirmed $corner $prepared {}] kept dropped
        list [expr {$kept eq $prepared}] $dropped
    }
} -result {{1 {}} {1 {}}}

test study-7.5 {a cell whose vectors were dropped gives no group and needs no session} -body {
    set kept [lindex [omniarc::axes::drop_unconfirmed $low_corner $prepared [list $failure]] 0]
    omniarc::axes::group_tables $kept [dict create] [dict create] $corner [dict create sg13g2_inv_1 $small_axes]
} -result {combinational {} enable {}}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

proc made_study {dropped} {
    global few high_corner low_corner
    set groups [dict create \
        combinational [list \
            [entry $high_corner sg13g2_inv_1 A Y combinational cell_rise {0.02 + 0.3 * $s + 0.5 * $l}] \
            [entry $low_corner sg13g2_inv_1 A Y combinational cell_rise [bend 1.5 2000.0]]] \
        enable [list \
            [entry $high_corner sg13g2_ebufn_2 TE_B Z three_state_enable cell_rise [bend 0.5 1.0]] \
            [entry $low_corner sg13g2_ebufn_2 TE_B Z three_state_enable cell_rise [bend 0.6 3000.0]]]]
    set dense  [dict create combinational $few enable $few]
    set chosen [omniarc::axes::choose_all $dense $groups]
    set grid   [omniarc::axes::between_grid $chosen]
    set between_groups [dict create \
        combinational [list [entry_on $grid combinational $low_corner sg13g2_inv_1 A Y combinational \
                                 cell_rise {2000.0 * (1.0 + 0.5 * $l) + 2000.0 * 30.0 * $s * (0.5 - $s)}]] \
        enable [list [entry_on $grid enable $high_corner sg13g2_ebufn_2 TE_B Z three_state_enable \
                          cell_rise {0.5 + $s}]]]
    set between [omniarc::axes::between_worst $grid $chosen $between_groups]
    dict set between seconds 7.0
    return [dict create corners [list $high_corner $low_corner] dense $dense \
        rated [dict create sg13g2_inv_1 [dict create Y 0.01]] groups $groups \
        runs [dict create $high_corner [dict create factor 1.0 seconds 12.0 dropped {}] \
                          $low_corner  [dict create factor 2150.0 seconds 30.0 dropped $dropped]] \
        chosen $chosen between $between]
}

proc has {text lines} {
    lmap line $lines {expr {[lsearch -exact [split $text \n] $line] >= 0}}
}

test study-8.1 {the report gives each corner's worst ratios and its dropped vectors} -body {
    set dropped [list [list dropped:tt_0p22V_125C:sg13g2_nand2_1:A-Y@B=1 \
                           "sg13g2_nand2_1 A to Y (negative_unate) with B=1: OMNIARC-804 stuck"]]
    set text [omniarc::axes::report_text [made_study $dropped] {sg13g2_inv_1 sg13g2_ebufn_2} \
                  "omniarc-scan axes" abc1234]
    has $text [list \
        "| tt_0p22V_125C | 2150 | 30 | 1 |" \
        "| tt_1p20V_25C | enable | sg13g2_ebufn_2 TE_B->Z three_state_enable | 0.500 | cell_rise at slew 0.2 ns, load fraction 0 |" \
        "| tt_1p20V_25C | enable | 0.500 | sg13g2_ebufn_2 TE_B->Z three_state_enable | cell_rise at slew 0.2 ns, load fraction 0 |" \
        "| tt_0p22V_125C | enable | 0.600 | sg13g2_ebufn_2 TE_B->Z three_state_enable | cell_rise at slew 0.2 ns, load fraction 0 |" \
        "| combinational | 1 | slew | 0.2 | 0.000 |" \
        "| tt_0p22V_125C | combinational | sg13g2_inv_1 A->Y combinational | 0.000 | cell_rise at slew 0.1 ns, load fraction 0 |" \
        "| tt_0p22V_125C | dropped:tt_0p22V_125C:sg13g2_nand2_1:A-Y@B=1 | sg13g2_nand2_1 A to Y (negative_unate) with B=1: OMNIARC-804 stuck |" \
        "## 8 Watched places"]
} -result {1 1 1 1 1 1 1 1}

test study-8.2 {the report names its run, and says so when no vector was dropped} -body {
    set text [omniarc::axes::report_text [made_study {}] {sg13g2_inv_1 sg13g2_ebufn_2} "omniarc-scan axes" abc1234]
    list [string match "*written by `omniarc-scan axes` at commit abc1234.*on a dense grid at tt_1p20V_25C and tt_0p22V_125C*" $text] \
         [string match "*No vector failed confirmation at any studied corner*" $text]
} -result {1 1}

test study-8.4 {the report gives the worst ratio between the chosen points and each group beyond 0.8} -body {
    set text [omniarc::axes::report_text [made_study {}] {sg13g2_inv_1 sg13g2_ebufn_2} "omniarc-scan axes" abc1234]
    has $text [list "## 9 Between the chosen points" \
        "| combinational | 7 x 5 | 2.727 | sg13g2_inv_1 A->Y combinational at tt_0p22V_125C cell_rise at slew 0.4 ns, load fraction 0 |" \
        "| tt_0p22V_125C | combinational | sg13g2_inv_1 A->Y combinational | 2.727 | cell_rise at slew 0.4 ns, load fraction 0 |"]
} -result {1 1 1}

test study-8.5 {the report gives each round and the left-out groups between the chosen points} -body {
    set study [made_study {}]
    set rows  [lindex [dict get $study between combinational groups] 0]
    dict set study between combinational left_out \
        [list [dict set rows name "sg13g2_a21oi_1 B1->Y combinational when !A1&!A2"]]
    dict set study rounds [list \
        [omniarc::axes::round_row 1 $study [dict get $study between] \
             [omniarc::axes::places_beyond [dict get $study between]]] \
        [omniarc::axes::round_row 2 $study [dict get $study between] {}]]
    set text [omniarc::axes::report_text $study {sg13g2_inv_1 sg13g2_ebufn_2} "omniarc-scan axes" abc1234]
    has $text [list "## 10 Rounds" \
        "| 1 | combinational | 5 x 5 | 4 x 3 | 0.000 | 2.727 | 0.4 ns, 0 |" \
        "| 2 | enable | 5 x 5 | 3 x 3 | 0.600 | 0.000 | none |" \
        "| tt_0p22V_125C | combinational | sg13g2_a21oi_1 B1->Y combinational when !A1&!A2 | 2.727 | cell_rise at slew 0.4 ns, load fraction 0 |"]
} -result {1 1 1 1}

test study-8.3 {a watched place of an own study takes the nearest point of the between grid} -body {
    set chosen [dict create combinational [dict create slews {0.1 0.3 0.5} loads {0 1}] \
                            enable        [dict create slews {0.1 0.5} loads {0 1}]]
    set grid   [omniarc::axes::between_grid $chosen]
    set formula {2000.0 * (1.0 + 0.5 * $l + 30.0 * ($s - 0.3) * ($s - 0.3))}
    set between_groups [dict create combinational \
        [list [entry_on $grid combinational tt_0p26V_m40C sg13g2_inv_1 A Y combinational cell_rise $formula]] \
        enable {}]
    set groups [dict create combinational \
        [list [entry tt_0p26V_m40C sg13g2_inv_1 A Y combinational cell_rise $formula]] enable {}]
    set study [dict create own tt_0p26V_m40C corners {tt_0p26V_m40C} \
        runs [dict create tt_0p26V_m40C [dict create factor 1000.0]] \
        dense [dict create combinational $few] groups $groups \
        rated [dict create sg13g2_inv_1 [dict create Y 0.01]] chosen $chosen \
        between [omniarc::axes::between_worst $grid $chosen $between_groups]]
    list [dict get $grid combinational slews] [dict get $grid combinational loads] \
         [omniarc::axes::watched_line $study sg13g2_inv_1 A Y combinational "" cell_rise 210.0 0.0068 between] \
         [omniarc::axes::watched_line $study sg13g2_inv_1 A Y combinational "" cell_rise 210.0 0.0068]
} -result {{0.1 0.2 0.3 0.4 0.5} {0 0.5 1} {| sg13g2_inv_1 A->Y | cell_rise | 210 | 0.0068 | 200 | 0.005 | 3.871 |}\
           {| sg13g2_inv_1 A->Y | cell_rise | 210 | 0.0068 | 200 | 0.0075 | 3.582 |}}

test study-8.6 {a watched place of a left-out group is found among the left-out groups and marked} -body {
    set chosen [dict create combinational [dict create slews {0.1 0.3 0.5} loads {0 1}] \
                            enable        [dict create slews {0.1 0.5} loads {0 1}]]
    set grid    [omniarc::axes::between_grid $chosen]
    set formula {2000.0 * (1.0 + 0.5 * $l + 30.0 * ($s - 0.3) * ($s - 0.3))}
    set between [omniarc::axes::between_worst $grid $chosen [dict create combinational {} enable {}]]
    dict set between combinational omitted \
        [list [entry_on $grid combinational tt_0p26V_m40C sg13g2_inv_1 A Y combinational cell_rise $formula]]
    set study [dict create own tt_0p26V_m40C corners {tt_0p26V_m40C} \
        runs [dict create tt_0p26V_m40C [dict create factor 1000.0]] \
        dense [dict create combinational $few] groups {combinational {} enable {}} \
        rated [dict create sg13g2_inv_1 [dict create Y 0.01]] chosen $chosen between $between]
    list [omniarc::axes::watched_line $study sg13g2_inv_1 A Y combinational "" cell_rise 210.0 0.0068 between] \
         [catch {omniarc::axes::watched_line $study sg13g2_inv_1 A Y combinational "" cell_rise 210.0 0.0068} message] \
         [lindex $message 0]
} -result {{| sg13g2_inv_1 A->Y (left out) | cell_rise | 210 | 0.0068 | 200 | 0.005 | 3.871 |} 1 OMNIARC-245}

# ------------------------------------------------------------------------------
# Between the chosen points
# ------------------------------------------------------------------------------

test study-9.1 {the between grid adds the midpoint of every chosen interval of each kind} -body {
    set grid [omniarc::axes::between_grid [dict create \
        combinational [dict create slews {0.1 0.2 0.6} loads {0 1}] \
        enable        [dict create slews {0.1 0.3} loads {0 0.5 1}]]]
    list [dict get $grid combinational slews] [dict get $grid combinational loads] \
         [dict get $grid enable slews] [dict get $grid enable loads]
} -result {{0.1 0.15000000000000002 0.2 0.4 0.6} {0 0.5 1} {0.1 0.2 0.3} {0 0.25 0.5 0.75 1}}

# On the grid {0.1 0.2 0.3} x {0 0.5 1} the chosen points are the corners. A
# table that bends in the slew is 2000 * 30 * 0.01 = 600 above the line at
# the middle slew, where it reads 2600 at l = 0, so the ratio there is 600
# over 130, 4.615. A flat table leaves nothing.
test study-9.2 {between the chosen points: the worst group and place, in both orders, and a ratio by hand} -body {
    set chosen [dict create combinational [dict create slews {0.1 0.3} loads {0 1}] \
                            enable        [dict create slews {0.1 0.3} loads {0 1}]]
    set grid   [omniarc::axes::between_grid $chosen]
    set bent   [entry_on $grid combinational tt_0p26V_m40C sg13g2_inv_1 A Y combinational cell_rise \
                    {2000.0 * (1.0 + 0.5 * $l) + 2000.0 * 30.0 * ($s - 0.1) * (0.3 - $s)}]
    set flat   [entry_on $grid combinational tt_0p26V_m40C sg13g2_nand2_1 A Y combinational cell_fall \
                    {2000.0 * (1.0 + 0.5 * $l)}]
    lmap order [list [list $bent $flat] [list $flat $bent]] {
        set found [dict get [omniarc::axes::between_worst $grid $chosen \
                                 [dict create combinational $order enable {}]] combinational]
        list [format %.3f [dict get $found worst]] [dict get $found at group] [dict get $found at slew] \
             [dict get $found at load] [lmap row [dict get $found groups] {format %.3f [dict get $row worst]}] \
             [dict get [omniarc::axes::between_worst $grid $chosen [dict create combinational $order enable {}]] \
                  enable groups]
    }
} -result {{4.615 {sg13g2_inv_1 A->Y combinational at tt_0p26V_m40C} 0.2 0 {4.615 0.000} {}}\
           {4.615 {sg13g2_inv_1 A->Y combinational at tt_0p26V_m40C} 0.2 0 {0.000 4.615} {}}}

test study-9.3 {an enable range that ends inside the chosen enable slews fails the study} -body {
    rename omniarc::axes::simulate saved_simulate
    proc omniarc::axes::simulate {corner_name cells build_dir workers {grid ""} {tag study}} {
        return [dict create enable_count 2 groups {combinational {} enable {}} seconds 1.0]
    }
    set study [dict create corners {tt_0p26V_m40C} chosen [dict create \
        combinational [dict create slews {0.1 0.3} loads {0 1}] \
        enable        [dict create slews {0.1 0.3} loads {0 1}]]]
    set outcome [catch {omniarc::axes::between $study $cells $scratch 1} message]
    rename omniarc::axes::simulate {}
    rename saved_simulate omniarc::axes::simulate
    list $outcome $message
} -result {1 {OMNIARC-235 tt_0p26V_m40C: the enable range ends after 2 of the 3 slews between the chosen enable points}}

# ------------------------------------------------------------------------------
# Rounds and left-out groups
# ------------------------------------------------------------------------------

set round_grid [dict create \
    combinational [dict create start_slews {0.1 0.5} start_loads {0 1} slews {0.1 0.2 0.5} loads {0 0.5 1}] \
    enable        [dict create start_slews {0.1 0.5} start_loads {0 1} slews {0.1 0.5} loads {0 1}]]

test study-10.1 {a place joins its kind's dense axes in order, and a held point is not added again} -body {
    set grid [omniarc::axes::with_points $round_grid [list \
        [dict create kind combinational slew 0.3 load 0.25] \
        [dict create kind combinational slew 0.2000000000001 load 1.0]]]
    list [dict get $grid combinational slews] [dict get $grid combinational loads] \
         [dict get $grid combinational start_slews] [dict get $grid enable slews]
} -result {{0.1 0.2 0.3 0.5} {0 0.25 0.5 1} {0.1 0.5} {0.1 0.5}}

test study-10.2 {a place of another kind or with a garbled point fails} -body {
    list [catch {omniarc::axes::with_points $round_grid [list [dict create kind drive slew 0.3 load 0]]} message] \
         [lindex $message 0] \
         [catch {omniarc::axes::with_points $round_grid [list [dict create kind enable slew 0.3 load x]]} message] \
         [lindex $message 0]
} -result {1 OMNIARC-250 1 OMNIARC-250}

proc between_row {worst slew} {
    dict create corner tt_0p26V_m40C name "sg13g2_inv_1 A->Y combinational" worst $worst \
        at [dict create group g table cell_rise slew $slew load 0.5]
}

test study-10.3 {a group just past 0.8 between the points gives its place once, one at 0.8 none, in both orders} -body {
    set past [between_row 0.8000001 0.2]
    set at   [between_row 0.8 0.4]
    lmap rows [list [list $past $at $past] [list $at $past]] {
        omniarc::axes::places_beyond [dict create combinational [dict create groups $rows] \
                                          enable [dict create groups {}]]
    }
} -result {{{kind combinational slew 0.2 load 0.5}} {{kind combinational slew 0.2 load 0.5}}}

proc when_entry {cell related when} {
    dict create name "$cell $related->Y combinational" corner tt_0p26V_m40C cell $cell \
        group [dict create related_pin $related pin Y timing_type combinational when $when] tables {}
}

test study-10.4 {a row of config/omitted.tcl takes out its group alone, told apart by its when} -body {
    set groups [dict create combinational [list [when_entry sg13g2_inv_1 A ""] \
        [when_entry sg13g2_a21oi_1 B1 !A1&!A2] [when_entry sg13g2_a21oi_1 B1 ""]] enable {}]
    lassign [omniarc::axes::split_omitted $groups \
                 {{tt_0p26V_m40C sg13g2_a21oi_1 B1 Y combinational !A1&!A2 reason}}] kept omitted
    list [lmap entry [dict get $kept combinational] {dict get $entry group when}] \
         [lmap entry [dict get $omitted combinational] {dict get $entry group when}] \
         [dict get $kept enable] [dict get $omitted enable]
} -result {{{} {}} !A1&!A2 {} {}}

test study-10.5 {a row that matches no group of the study fails} -body {
    omniarc::axes::split_omitted [dict create combinational [list [when_entry sg13g2_inv_1 A ""]] enable {}] \
        {{tt_0p26V_m40C sg13g2_inv_1 A Y combinational !B reason}}
} -returnCodes error -match glob -result {OMNIARC-249 config/omitted.tcl: sg13g2_inv_1 has no combinational group from A to Y*}

test study-10.6 {the rows of config/omitted.tcl at the studied corners alone} -body {
    list [lmap row [omniarc::axes::omitted_rows {tt_1p20V_25C tt_1p50V_25C}] {lrange $row 0 5}] \
         [omniarc::axes::omitted_rows {tt_1p20V_25C}]
} -result {{{tt_1p50V_25C sg13g2_a21oi_1 B1 Y combinational !A1&A2}} {}}

# A stand-in for the sessions: every table is 2000 except at slew 0.3, where
# it is 3000. The first dense grid misses 0.3, so the first choice keeps the
# start slews 0.1 and 0.5, and the midpoint 0.3 reads 1000 over a bound of
# 150, 6.667. The second round's dense grid holds 0.3 and its choice takes
# 0.3 and 0.2, whose midpoints 0.25 and 0.4 read 500 over 100, 5.000. The
# rounding of 0.3 puts the ratio at 0.4 ahead, so the third round adds 0.4.
proc round_sessions {formula corner_name cells build_dir workers {grid ""} {tag study}} {
    if {$grid eq ""} {
        set grid $::round_grid
    }
    lappend ::round_log [list $tag [lmap value [dict get $grid combinational slews] {format %.6g $value}]]
    set groups [dict create \
        combinational [list [entry_on $grid combinational $corner_name sg13g2_inv_1 A Y combinational \
                                 cell_rise $formula]] \
        enable [list [entry_on $grid enable $corner_name sg13g2_ebufn_2 TE_B Z three_state_enable \
                          cell_rise {1000.0}]]]
    return [dict create corner $corner_name factor 1.0 dense $grid groups $groups rated {} dropped {} \
                seconds 1.0 enable_count [llength [dict get $grid enable slews]]]
}

test study-10.7 {a place beyond 0.8 between the points joins the next dense grid, and the rounds stop at three} -body {
    rename omniarc::axes::simulate saved_simulate
    lmap formula {{2000.0 * (abs($s - 0.3) < 1e-9 ? 1.5 : 1.0)} {2000.0}} {
        set ::round_log {}
        interp alias {} omniarc::axes::simulate {} round_sessions $formula
        set study [omniarc::axes::study_of {tt_1p20V_25C} $cells $scratch 1]
        interp alias {} omniarc::axes::simulate {}
        list [llength [dict get $study rounds]] [dict get $study runs tt_1p20V_25C seconds] \
             [lmap row [dict get $study rounds] {
                 list [format %.3f [dict get $row combinational between]] [lmap place [dict get $row added] {
                     format "%s %.6g %.6g" [dict get $place kind] [dict get $place slew] [dict get $place load]
                 }]
             }] $::round_log
    }
} -cleanup {
    catch {interp alias {} omniarc::axes::simulate {}}
    rename saved_simulate omniarc::axes::simulate
} -result {{3 3.0 {{6.667 {{combinational 0.3 0}}} {5.000 {{combinational 0.4 0}}} {5.000 {{combinational 0.35 0}}}}\
               {{study {0.1 0.2 0.5}} {between {0.1 0.3 0.5}} {study {0.1 0.2 0.3 0.5}}\
                {between {0.1 0.15 0.2 0.25 0.3 0.4 0.5}} {study {0.1 0.2 0.3 0.4 0.5}}\
                {between {0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5}}}}\
           {1 1.0 {{0.000 {}}} {{study {0.1 0.2 0.5}} {between {0.1 0.3 0.5}}}}}

# The same stand-in with a second group, sg13g2_nand2_1, bent at 0.3 too,
# which a row leaves out: it is judged apart and does not count as a miss.
proc left_out_sessions {corner_name cells build_dir workers {grid ""} {tag study}} {
    set simulated [round_sessions {2000.0} $corner_name $cells $build_dir $workers $grid $tag]
    set bent [entry_on $grid combinational $corner_name sg13g2_nand2_1 A Y combinational cell_rise \
                  {2000.0 * (abs($s - 0.3) < 1e-9 ? 1.5 : 1.0)}]
    dict set simulated groups combinational [concat [dict get $simulated groups combinational] [list $bent]]
    return $simulated
}

test study-10.8 {between the chosen points a left-out group is judged apart, and a kept one as before} -body {
    rename omniarc::axes::simulate saved_simulate
    rename left_out_sessions omniarc::axes::simulate
    set study [dict create corners {tt_1p20V_25C} chosen [dict create \
        combinational [dict create slews {0.1 0.5} loads {0 1}] \
        enable        [dict create slews {0.1 0.5} loads {0 1}]]]
    set found [omniarc::axes::between $study $cells $scratch 1 \
                   {{tt_1p20V_25C sg13g2_nand2_1 A Y combinational "" reason}}]
    list [format %.3f [dict get $found combinational worst]] \
         [lmap row [dict get $found combinational groups] {dict get $row name}] \
         [lmap row [dict get $found combinational left_out] {
             list [dict get $row name] [format %.3f [dict get $row worst]]
         }]
} -cleanup {
    rename omniarc::axes::simulate left_out_sessions
    rename saved_simulate omniarc::axes::simulate
} -result {0.000 {{sg13g2_inv_1 A->Y combinational}} {{{sg13g2_nand2_1 A->Y combinational} 6.667}}}

file delete -force $scratch
cleanupTests
