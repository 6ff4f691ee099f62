# ------------------------------------------------------------------------------
# paths.test  Timed paths: configuration, netlists, judged copy and a deck
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set scratch [file join /tmp omniarc_paths_test_[pid]]
file delete -force $scratch
file mkdir $scratch

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# config/paths.tcl with one piece of text replaced
proc config_with {from to} {
    set text [read_text [file join $::top_dir config paths.tcl]]
    if {[string first $from $text] < 0} {
        error "config/paths.tcl holds no '$from'"
    }
    return [write_text paths_config.tcl [string map [list $from $to] $text]]
}

proc config_code {from to} {
    catch {omniarc::paths::config [config_with $from $to]} message
    return [lindex $message 0]
}

# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

test paths-1.1 {the configuration gives ten short paths and the seven-stage path} -body {
    set paths [dict get [omniarc::paths::config] paths]
    list [dict size $paths] [lindex [dict keys $paths] end] \
         [llength [dict get $paths seven_stage stages]] [dict get $paths seven_stage taps] \
         [dict get $paths seven_stage load] [dict get $paths seven_stage output]
} -result {11 seven_stage 7 3 0.02 out}

test paths-1.2 {a short path runs from an inverter into the cell under test} -body {
    set config [omniarc::paths::config]
    set path [dict get $config paths sg13g2_nand3b_1_C]
    list [dict get $config input_slew] [dict get $path stages] [dict get $path taps] \
         [dict get $path ends] [dict get $path load] [dict get $path output]
} -result {0.1 {{sg13g2_inv_1 A {}} {sg13g2_nand3b_1 C {A_N 0 B 1}}} 0 4 0.005 o0}

test paths-1.3 {an unknown cell, an unknown pin or a path pin that is held fails} -body {
    list [config_code "{sg13g2_buf_8    A         {}}" "{sg13g2_buf_9    A         {}}"] \
         [config_code "{sg13g2_nand2_1  B         {A 1}}" "{sg13g2_nand2_1  D         {A 1}}"] \
         [config_code "{sg13g2_nand2_1  B         {A 1}}" "{sg13g2_nand2_1  B         {D 1}}"] \
         [config_code "{sg13g2_nand2_1  B         {A 1}}" "{sg13g2_nand2_1  B         {B 1}}"]
} -result {OMNIARC-1203 OMNIARC-1203 OMNIARC-1203 OMNIARC-1203}

test paths-1.4 {a held value past 0 or 1, an input left unheld or held twice fails} -body {
    list [config_code "{sg13g2_nand2_1  B         {A 1}}" "{sg13g2_nand2_1  B         {A 2}}"] \
         [config_code "{sg13g2_nand2_1  B         {A 1}}" "{sg13g2_nand2_1  B         {A -1}}"] \
         [config_code "{sg13g2_nand2_1  B         {A 1}}" "{sg13g2_nand2_1  B         {}}"] \
         [config_code "{A_N 0 B 1}" "{A_N 0}"] \
         [config_code "{sg13g2_nand2_1  B         {A 1}}" "{sg13g2_nand2_1  B         {A 1 A 0}}"]
} -result {OMNIARC-1203 OMNIARC-1203 OMNIARC-1203 OMNIARC-1203 OMNIARC-1203}

test paths-1.5 {a missing or empty list, or a stage without its three words, fails} -body {
    list [config_code "set short_paths \{" "set short_routes \{"] \
         [config_code "set seven_stage \{" "set seven_stages \{"] \
         [config_code "set seven_stage \{" "set seven_stage {}\nlist \{"] \
         [config_code "{sg13g2_buf_8    A         {}}" "{sg13g2_buf_8    A}"] \
         [config_code "set short_paths \{" "set short_paths \{\{"]
} -result {OMNIARC-1202 OMNIARC-1202 OMNIARC-1202 OMNIARC-1203 OMNIARC-1202}

test paths-1.6 {a slew or load at zero, a fanout at zero or a word for a number fails} -body {
    list [config_code "set input_slew 0.1" "set input_slew 0"] \
         [config_code "set short_load   0.005" "set short_load   5fF"] \
         [config_code "set seven_stage_load 0.02" "set seven_stage_load 0.0"] \
         [config_code "set short_fanout 4" "set short_fanout 0"] \
         [config_code "set seven_stage_taps 3" "set seven_stage_taps 1.5"] \
         [dict get [omniarc::paths::config [config_with "set short_fanout 4" "set short_fanout 1"]] \
              paths sg13g2_inv_1_A ends]
} -result {OMNIARC-1202 OMNIARC-1202 OMNIARC-1202 OMNIARC-1202 OMNIARC-1202 1}

test paths-1.7 {a short path given twice or a missing configuration fails} -body {
    list [config_code "    {sg13g2_buf_8    A         {}}\n" \
              "    {sg13g2_buf_8    A         {}}\n    {sg13g2_buf_8    A         {}}\n"] \
         [catch {omniarc::paths::config [file join $scratch absent.tcl]} message] [lindex $message 0]
} -result {OMNIARC-1204 1 OMNIARC-1201}

test paths-1.8 {the seven-stage path holds 10 %, the short paths 15 %, and a bound just past 20 % or at zero fails} -body {
    set paths [dict get [omniarc::paths::config] paths]
    list [dict get $paths seven_stage bound] [dict get $paths sg13g2_nand3b_1_C bound] \
         [config_code "set short_bound       0.15" "set short_bound       0.2000001"] \
         [config_code "set seven_stage_bound 0.10" "set seven_stage_bound 0"] \
         [dict get [omniarc::paths::config [config_with "set short_bound       0.15" \
                                               "set short_bound       0.20"]] paths sg13g2_inv_1_A bound]
} -result {0.10 0.15 OMNIARC-1202 OMNIARC-1202 0.20}

test paths-1.9 {a short path 14.9 % off passes its bound of 15 % and one 15.1 % off fails it, on either side} -body {
    lmap delay {1.149 1.151} {
        lmap {edge verdict} [omniarc::chain::judge [dict create rise [dict create delay $delay] \
                                                         fall [dict create delay [expr {2.0 - $delay}]]] \
                                 [dict create rise [dict create delay 1.0] fall [dict create delay 1.0]] \
                                 [dict get [omniarc::paths::config] paths sg13g2_inv_1_A bound]] {
            dict get $verdict pass
        }
    }
} -result {{1 1} {0 0}}

# A path through a group that config/omitted.tcl leaves out is not judged.
set omitted_rows {
    {tt_1p50V_25C sg13g2_a21oi_1 B1 Y combinational !A1&A2 {off}}
    {tt_1p50V_25C sg13g2_nand2_1 A Y combinational "" {off}}
}

test paths-1.10 {a path selects a left-out group by a when that its held values make true, or by none} -body {
    set paths [dict get [omniarc::paths::config] paths]
    list [omniarc::paths::left_out [dict get $paths sg13g2_a21oi_1_B1] tt_1p50V_25C $omitted_rows] \
         [omniarc::paths::left_out [dict get $paths seven_stage] tt_1p50V_25C $omitted_rows] \
         [omniarc::paths::left_out [dict get $paths sg13g2_a21oi_1_B1] tt_1p20V_25C $omitted_rows] \
         [omniarc::paths::left_out [dict get $paths sg13g2_nand2_1_A] tt_1p50V_25C $omitted_rows] \
         [omniarc::paths::left_out [dict get $paths sg13g2_nand2_1_B] tt_1p50V_25C $omitted_rows]
} -result {dropped:tt_1p50V_25C:sg13g2_a21oi_1:B1-Y@!A1&A2~combinational dropped:tt_1p50V_25C:sg13g2_nand2_1:A-Y@~combinational {} dropped:tt_1p50V_25C:sg13g2_nand2_1:A-Y@~combinational {}}

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

set config [omniarc::paths::config]

proc netlist {name} {
    set text [omniarc::paths::verilog $name [dict get $::config paths $name] [dict get $::config pins]]
    return [list $text [omniarc::chain::instances [write_text $name.v $text]]]
}

proc load_inverters {instances} {
    llength [lsearch -all -regexp [lmap instance $instances {
        expr {[lindex $instance 1] eq "sg13g2_inv_1" ? [lindex $instance 0] : ""}
    }] {^[tf]}]
}

test paths-2.1 {a short path: the cell under test, its held port and four loaded fanouts} -body {
    lassign [netlist sg13g2_nand2_1_B] text instances
    list [regexp -line {^module path_sg13g2_nand2_1_B \($} $text] \
         [regexp -line {^    input  wire u2_A,$} $text] \
         [regexp -line {^    output wire o3$} $text] \
         [lrange [lindex $instances 0] 1 2] [lrange [lindex $instances 1] 1 2] \
         [lindex $instances end] [load_inverters $instances]
} -result {1 1 1 {sg13g2_inv_1 {A in Y n1}} {sg13g2_nand2_1 {A u2_A B n1 Y n2}} {f3 sg13g2_inv_1 {A n2 Y o3}} 4}

test paths-2.2 {the seven-stage path: its stages, three taps a net and port out} -body {
    lassign [netlist seven_stage] text instances
    set stages [lsearch -all -inline -regexp -index 0 $instances {^u}]
    list [lmap stage $stages {lindex $stage 1}] [lindex $stages 4 2] [lindex $stages end 2] \
         [regexp -line {^    sg13g2_inv_1 +t6_2 +\(\.A\(n6\), \.Y\(t6_2_y\)\);$} $text] \
         [regexp -all -line {^    output wire} $text] [load_inverters $instances]
} -result {{sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nand3b_1 sg13g2_xnor2_1 sg13g2_a21oi_1 sg13g2_mux2_1 sg13g2_buf_8} {A1 u5_A1 A2 u5_A2 B1 n4 Y n5} {A n6 X out} 1 1 18}

test paths-2.3 {each held input is its own port, and its pin is disabled in OpenSTA} -body {
    set held [omniarc::paths::held [dict get $config paths seven_stage]]
    list [dict get $held ports] [dict get $held pins]
} -result {{u2_B 1 u3_A_N 0 u3_B 1 u4_A 1 u5_A1 0 u5_A2 0 u6_A0 1 u6_A1 0} {u2/B u3/A_N u3/B u4/A u5/A1 u5/A2 u6/A0 u6/A1}}

test paths-2.4 {the loads of the output ports} -body {
    list [omniarc::paths::port_loads [dict get $config paths sg13g2_xnor2_1_B]] \
         [omniarc::paths::port_loads [dict get $config paths seven_stage]]
} -result {{o0 0.005 o1 0.005 o2 0.005 o3 0.005} {out 0.02}}

# ------------------------------------------------------------------------------
# Input slew
# ------------------------------------------------------------------------------

proc templates {args} {
    set text ""
    set count 0
    foreach first $args {
        append text "  lu_table_template (TIMING_DELAY_[incr count]) {\n" \
                    "    variable_1 : input_net_transition;\n" \
                    "    index_1 (\"$first, 4.5\");\n  }\n"
    }
    return $text
}

proc built_library {corner} {
    set path [file join $::top_dir build lib $corner omniarc_sg13g2_$corner.lib]
    if {![file isfile $path]} {
        error "missing: $path; run omniarc-scan lib --corner $corner first"
    }
    return [read_text $path]
}

test paths-3.1 {the ramp takes the library's first slew where that is longer} -body {
    list [omniarc::paths::input_slew 0.1 [built_library tt_1p20V_25C]] \
         [omniarc::paths::input_slew 0.1 [built_library tt_0p26V_m40C]]
} -result {0.1 2979.72}

test paths-3.2 {the least first slew of the templates, in either order, just past 0.1 ns} -body {
    list [omniarc::paths::first_slew [templates 0.2 0.15]] \
         [omniarc::paths::first_slew [templates 0.15 0.2]] \
         [omniarc::paths::input_slew 0.1 [templates 0.1001]] \
         [omniarc::paths::input_slew 0.1 [templates 0.0999]]
} -result {0.15 0.15 0.1001 0.1}

test paths-3.3 {a library without a timing template or with a garbled slew fails} -body {
    list [catch {omniarc::paths::first_slew "library (x) {\n}\n"} message] [lindex $message 0] \
         [catch {omniarc::paths::first_slew [templates 0.1x]} message] [lindex $message 0]
} -result {1 OMNIARC-1212 1 OMNIARC-1212}

# ------------------------------------------------------------------------------
# Judged copy
# ------------------------------------------------------------------------------

set forward  [read_text [file join $cases_dir paths_xnor2.lib]]
set reversed [read_text [file join $cases_dir paths_xnor2_reversed.lib]]

# Timing groups of sg13g2_xnor2_1 Y in the copy, each {related when}, read
# back by the project's Liberty reader.
proc kept {text held} {
    lassign [omniarc::paths::judged $text [dict create sg13g2_xnor2_1 [dict create B $held]]] copy
    set cells [omniarc::liberty_read::cells [write_text kept.lib $copy]]
    lmap arc [dict get $cells sg13g2_xnor2_1 pins Y timing] {
        list [dict get $arc related_pin] [dict get $arc when]
    }
}

test paths-4.1 {A held at 1 keeps when "A" of the groups from B, in either order} -body {
    list [kept $forward {A 1}] [kept $reversed {A 1}]
} -result {{{A !B} {A {}} {B A}} {{B A} {A !B} {A {}}}}

test paths-4.2 {A held at 0 keeps when "!A" of the groups from B, in either order} -body {
    list [kept $forward {A 0}] [kept $reversed {A 0}]
} -result {{{A !B} {A {}} {B !A}} {{B !A} {A !B} {A {}}}}

test paths-4.3 {with A not held every group stays and the copy equals the library} -body {
    lassign [omniarc::paths::judged $forward [dict create sg13g2_xnor2_1 [dict create B {}]]] copy removed
    list [kept $forward {}] [expr {$copy eq $forward}] $removed
} -result {{{A !B} {A {}} {B A} {B !A} {B {}}} 1 {}}

test paths-4.4 {only the removed groups leave, and other cells and the power groups stay} -body {
    lassign [omniarc::paths::judged $forward [dict create sg13g2_xnor2_1 [dict create B {A 1}]]] copy removed
    set groups [omniarc::paths::groups $forward]
    set gone 0
    foreach group $groups {
        lassign $group type -> depth start -> close
        if {$type eq "timing" && $depth == 3
                && [regexp {related_pin : "B";\n        (when : "!A";\n        )?timing_sense : (negative|non)_unate} \
                        [string range $forward $start $close]]} {
            incr gone [expr {$close - $start + 2}]
        }
    }
    list $removed [expr {[string length $forward] - [string length $copy] == $gone}] \
         [regexp {internal_power \(\) \{\n        related_pin : "B";\n        when : "!A";} $copy] \
         [string equal [string range $forward 0 [string first "cell (sg13g2_xnor2_1)" $forward]] \
                       [string range $copy 0 [string first "cell (sg13g2_xnor2_1)" $copy]]]
} -result {{{sg13g2_xnor2_1 Y B !A} {sg13g2_xnor2_1 Y B {}}} 1 1 1}

test paths-4.5 {a when naming an input not held is kept, and the plain group stays where no when holds} -body {
    list [omniarc::paths::ruled_out {{B1 !A1&A2} {B1 A1&!A2} {B1 {}}} B1 {A2 1}] \
         [omniarc::paths::ruled_out {{B1 !A1&A2} {B1 A1&!A2} {B1 {}}} B1 {A1 0 A2 1}] \
         [omniarc::paths::ruled_out {{B {}} {B A}} B {A 0}] \
         [omniarc::paths::ruled_out {{B A} {B {}}} B {A 0}] \
         [omniarc::paths::ruled_out {{A !B} {B {}} {B A}} B {A 1}]
} -result {{} {1 2} 1 0 1}

test paths-4.6 {a library that lacks the cell, or is garbled, fails} -body {
    set selection [dict create sg13g2_xnor2_1 [dict create B {A 1}]]
    set results {}
    foreach {text held} [list \
            $forward [dict create sg13g2_nand2_1 [dict create B {A 1}]] \
            [string range $forward 0 end-2] $selection \
            "$forward\}\n" $selection \
            [string map {"timing () \{" "timing () \{ \{"} $forward] $selection \
            [string map {"when : \"A\";" "when : \"A&\";"} $forward] $selection] {
        catch {omniarc::paths::judged $text $held} message
        lappend results [lindex $message 0]
    }
    set results
} -result {OMNIARC-1222 OMNIARC-1221 OMNIARC-1221 OMNIARC-1221 OMNIARC-1224}

test paths-4.7 {a cell timed from one pin under two sets of held values fails} -body {
    set path [dict create stages {{sg13g2_xnor2_1 B {A 1}} {sg13g2_xnor2_1 B {A 0}}}]
    set same [dict create stages {{sg13g2_xnor2_1 B {A 1}} {sg13g2_xnor2_1 A {B 0}} {sg13g2_xnor2_1 B {A 1}}}]
    list [catch {omniarc::paths::selections twice $path} message] $message \
         [omniarc::paths::selections same $same]
} -result {1 {OMNIARC-1223 path twice: sg13g2_xnor2_1 is timed from B with A=1 and with A=0, which would need two different copies of the cell} {sg13g2_xnor2_1 {B {A 1} A {B 0}}}}

test paths-4.8 {the judged copy of the seven-stage path keeps one group from each held pin} -body {
    set text [built_library tt_1p20V_25C]
    lassign [omniarc::paths::judged $text \
                 [omniarc::paths::selections seven_stage [dict get $config paths seven_stage]]] copy
    set cells [omniarc::liberty_read::cells [write_text seven_stage.lib $copy]]
    set kept {}
    foreach {cell output pin} {sg13g2_xnor2_1 Y B sg13g2_a21oi_1 Y B1 sg13g2_mux2_1 X S sg13g2_nand3b_1 Y C} {
        lappend kept [lmap arc [dict get $cells $cell pins $output timing] {
            if {[dict get $arc related_pin] ne $pin} continue
            dict get $arc when
        }]
    }
    set kept
} -result {A !A1&!A2 A0&!A1 {{}}}

# ------------------------------------------------------------------------------
# ngspice against a deck written apart
# ------------------------------------------------------------------------------

# The bench's falling edge comes one window after its rising edge, and the
# inner node of the nand2 stack has not settled by then. From the operating
# point the falling delay of this path read 1.7 ps longer at tt_1p20V_25C.
# The deck below therefore repeats the bench's two ramps with its window.
set hand_deck {* sg13g2_nand2_1 B with A at 1, written apart from the bench
.lib     cornerMOSlv.lib mos_tt
.include KIT_SPICE
.temp    25
.option  chgtol=1e-20 trtol=1 reltol=1e-4

vvdd  vdd  0  1.2
vin   in   0  pwl(0 0 T1 0 T2 1.2 T3 1.2 T4 0)
va    a    0  1.2
xu1   n1   in  vdd  0  sg13g2_inv_1
xu2   n2   a   n1   vdd  0  sg13g2_nand2_1
xf0   o0   n2  vdd  0  sg13g2_inv_1
xf1   o1   n2  vdd  0  sg13g2_inv_1
xf2   o2   n2  vdd  0  sg13g2_inv_1
xf3   o3   n2  vdd  0  sg13g2_inv_1
c0    o0   0   5f
c1    o1   0   5f
c2    o2   0   5f
c3    o3   0   5f

.control
tran 0.2p STOP 0 0.2p
meas tran rise trig v(in) val=0.6 rise=1 targ v(o0) val=0.6 fall=1
meas tran fall trig v(in) val=0.6 fall=1 targ v(o0) val=0.6 rise=1 td=T3
echo omniarc hand $&rise $&fall
.endc
.end
}

test paths-5.1 {the bench's delays of sg13g2_nand2_1 B at tt_1p20V_25C lie within 1 ps of the deck} -body {
    set corner tt_1p20V_25C
    set name   sg13g2_nand2_1_B
    file mkdir [file join $scratch lib $corner]
    file copy [file join $top_dir build lib $corner omniarc_sg13g2_$corner.lib] \
        [file join $scratch lib $corner]
    set result [omniarc::paths::run $corner $scratch 1 [list $name]]

    # the bench's window from its session
    set log [read_text [file join $scratch runs $corner paths $name ngspice.log]]
    regexp -line {^omniarc point chain \S+ \S+ (\S+)} $log -> window
    set ramp [expr {0.1e-9 / 0.6}]
    set t1   [expr {2.0 * $ramp}]
    set t3   [expr {$t1 + $ramp + $window}]

    # the deck written apart
    set folder [file join $scratch hand]
    file mkdir $folder
    file copy -force [file join $kit_root libs.tech ngspice .spiceinit] [file join $folder .spiceinit]
    set handle [open [file join $folder deck.sp] w]
    puts -nonewline $handle [string map [list KIT_SPICE $kit_spice T1 $t1 T2 [expr {$t1 + $ramp}] \
        T3 $t3 T4 [expr {$t3 + $ramp}] STOP [expr {$t3 + $ramp + $window}]] $hand_deck]
    close $handle
    set output [exec env -C $folder PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.sp 2>@1]
    if {![regexp -line {^omniarc hand (\S+) (\S+)\s*$} $output -> rise fall]} {
        error "the deck printed no delays: [string range $output end-400 end]"
    }

    set lines {}
    foreach edge {rise fall} hand [list $rise $fall] {
        set bench [expr {[dict get $result spice $name $edge delay] * 1e-9}]
        lappend lines [format "%s %.2f ps %.2f ps" $edge [expr {$bench * 1e12}] [expr {$hand * 1e12}]] \
                      [expr {abs($bench - $hand) <= 1e-12}]
    }
    puts "paths-5.1 bench and deck: [lindex $lines 0], [lindex $lines 2]"
    lmap {line pass} $lines {set pass}
} -result {1 1}

test paths-5.2 {a corner without a library or a path not in the configuration fails} -body {
    list [catch {omniarc::paths::run tt_1p50V_25C $scratch 1} message] [lindex $message 0] \
         [catch {omniarc::paths::run tt_1p20V_25C $scratch 1 {sg13g2_nand2_1_C}} message] \
         [lindex $message 0]
} -result {1 OMNIARC-1211 1 OMNIARC-1205}

test paths-5.3 {a path that OpenSTA does not find fails and names its port} -body {
    set path [dict get $config paths sg13g2_nand2_1_B]
    set netlist [write_text blocked.v [omniarc::paths::verilog sg13g2_nand2_1_B $path [dict get $config pins]]]
    omniarc::paths::run_sta [file join $top_dir build lib tt_1p20V_25C omniarc_sg13g2_tt_1p20V_25C.lib] \
        $netlist path_sg13g2_nand2_1_B [dict create ports {u2_A 0} pins u2/A] 0.1 \
        [omniarc::paths::port_loads $path] o0 [file join $scratch blocked.txt]
} -returnCodes error -result {OMNIARC-1117 OpenSTA finds no path from in to o0 for the rise input edge}

# ------------------------------------------------------------------------------
# The command
# ------------------------------------------------------------------------------

# `make paths` has run the sessions, so the command reads them from the cache.
test paths-6.1 {the command judges every path at tt_1p20V_25C against its own bound and exits 0} -body {
    set output [exec [info nameofexecutable] [file join $top_dir bin omniarc-scan] paths \
                    --corner tt_1p20V_25C -j 1 2>@1]
    set verdicts {}
    foreach line [split $output \n] {
        if {[regexp {^omniarc-scan: tt_1p20V_25C (\S+)\s+input (rise|fall): .* (within|outside) (\d+) %$} \
                 $line -> name edge verdict bound]} {
            dict lappend verdicts $verdict/$bound $name
        }
    }
    list [llength [dict get $verdicts within/15]] [llength [dict get $verdicts within/10]] [dict size $verdicts]
} -result {20 2 2}

file delete -force $scratch
cleanupTests
