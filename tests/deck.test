# ------------------------------------------------------------------------------
# deck.test  Template filling, point blocks and whole decks
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set corner [omniarc::corner::parse tt_1p20V_25C]
set nand2  [dict create inputs {A B} outputs {Y} ports {Y A B VDD VSS}]

# Placeholders of a template, as the upper-case words of two letters or more.
# A placeholder may end an identifier such as vin_INPUT, so only a letter or
# digit before it rules it out.
proc placeholders {text} {
    set names {}
    foreach {-> name} [regexp -all -inline {(?:^|[^A-Za-z0-9])([A-Z]{2,}(?:_[A-Z]+)*)(?![A-Za-z0-9])} $text] {
        lappend names $name
    }
    lsort -unique $names
}

proc lines_with {text pattern} {
    lmap line [split $text \n] {
        if {![string match $pattern $line]} continue
        string trim $line
    }
}

# ------------------------------------------------------------------------------
# Filling
# ------------------------------------------------------------------------------

test deck-1.1 {longer names are mapped first, in either order of the values} -body {
    list [omniarc::deck::fill {LOAD LOADS FIRST_TO} {LOAD 1 LOADS 2 FIRST_TO 3}] \
        [omniarc::deck::fill {LOAD LOADS FIRST_TO} {LOADS 2 FIRST_TO 3 LOAD 1}]
} -result {{1 2 3} {1 2 3}}

test deck-1.2 {a name that is a prefix inside a word is replaced} -body {
    omniarc::deck::fill {alter @vin_INPUT[pwl] v(INPUT)} {INPUT A}
} -result {alter @vin_A[pwl] v(A)}

test deck-1.3 {a value that brings back a placeholder fails} -body {
    omniarc::deck::fill {echo KEY} {KEY LOAD LOAD 1e-15}
} -returnCodes error -match glob -result {OMNIARC-602 placeholder LOAD left after filling}

# The point template filled with every value but TRIES must not pass, since
# ngspice would then read the word TRIES as the loop limit.
test deck-1.4 {a placeholder of the template without a value fails} -body {
    set text   [omniarc::deck::template point.sp]
    set values [dict create]
    foreach name [placeholders $text] {
        if {$name ne "TRIES"} {
            dict set values $name 1
        }
    }
    omniarc::deck::fill $text $values
} -returnCodes error -match glob -result {OMNIARC-602 placeholder TRIES *}

test deck-1.5 {missing template fails} -body {
    omniarc::deck::template sim_absent.sp
} -returnCodes error -match glob -result {OMNIARC-601 template missing: *sim_absent.sp}

test deck-1.6 {banner of a fragment is dropped, tables.sp is kept whole} -body {
    list [lindex [split [omniarc::deck::template point.sp] \n] 0] \
        [lindex [split [omniarc::deck::template tables.sp] \n] 0]
} -result {{echo omniarc begin KEY} {* omniarc TITLE CELL at CORNER}}

test deck-1.7 {numbers are written with six digits} -body {
    list [omniarc::deck::number 1.0] [omniarc::deck::number 1e-15] \
        [omniarc::deck::number [expr {0.1 / 0.6}]]
} -result {1 1e-15 0.166667}

# ------------------------------------------------------------------------------
# One point
# ------------------------------------------------------------------------------

set block [omniarc::deck::point A.Y.v0.s1.l2 $corner A Y {B 1} negative_unate \
               0.3e-9 5e-15 0.02 7]

test deck-2.1 {point block has no placeholder left} -body {
    placeholders $block
} -result {}

test deck-2.2 {point block opens and closes with its key} -body {
    set lines [split [string trim $block] \n]
    list [lindex $lines 0] [lindex $lines end] \
        [llength [lines_with $block "echo omniarc point A.Y.v0.s1.l2 *"]]
} -result {{echo omniarc begin A.Y.v0.s1.l2} {echo omniarc end A.Y.v0.s1.l2} 1}

test deck-2.3 {input ramp rises and falls across the full swing in slew / 0.6} -body {
    concat [lines_with $block "*alter @vin_A*"] [lines_with $block "*let t2 *"] \
        [lines_with $block "*let t4 *"]
} -result {{alter @vin_A[pwl] = [ 0 0 $&t1 0 $&t2 1.2 $&t3 1.2 $&t4 0 ]}\
           {let t2    = t1 + 5e-10} {let t4    = t3 + 5e-10}}

test deck-2.4 {side input held by an alter line at its level} -body {
    set high [lines_with $block "*alter @vin_B*"]
    set low  [lines_with [omniarc::deck::point k $corner A Y {B 0} negative_unate \
                              0.3e-9 5e-15 0.02 7] "*alter @vin_B*"]
    list $high $low
} -result {{{alter @vin_B[pwl] = [ 0 1.2 1 1.2 ]}} {{alter @vin_B[pwl] = [ 0 0 1 0 ]}}}

test deck-2.5 {load altered on the output} -body {
    lines_with $block "alter cload*"
} -result {{alter cload_Y = 5e-15}}

test deck-2.6 {negative arc: output falls first, thresholds at 20 and 80 %} -body {
    concat [lines_with $block "meas tran delay_first *"] [lines_with $block "meas tran slew_first *"] \
        [lines_with $block "*let settled = (*"]
} -result {{meas tran delay_first  trig v(A) val=0.6 rise=1 targ v(Y) val=0.6 fall=1}\
           {meas tran slew_first   trig v(Y) val=0.96 fall=1 targ v(Y) val=0.24 fall=1}\
           {let settled = (abs(level_first - 0) lt 0.024) and (abs(level_end - 1.2) lt 0.024)}}

test deck-2.7 {positive arc: output rises first} -body {
    set positive [omniarc::deck::point k $corner A_N Y {B 1 C 1} positive_unate 1e-10 1e-15 0.02 7]
    concat [lines_with $positive "meas tran delay_first *"] [lines_with $positive "meas tran slew_second *"] \
        [lines_with $positive "*let settled = (*"]
} -result {{meas tran delay_first  trig v(A_N) val=0.6 rise=1 targ v(Y) val=0.6 rise=1}\
           {meas tran slew_second  trig v(Y) val=0.96 fall=1 targ v(Y) val=0.24 fall=1}\
           {let settled = (abs(level_first - 1.2) lt 0.024) and (abs(level_end - 0) lt 0.024)}}

test deck-2.8 {point without side inputs has no side alter line} -body {
    set alone [omniarc::deck::point k $corner A Y {} negative_unate 1e-10 1e-15 0.02 7]
    list [llength [lines_with $alone "*alter @vin_*"]] [lindex [split $alone \n] 1]
} -result {1 {}}

# ------------------------------------------------------------------------------
# Whole deck
# ------------------------------------------------------------------------------

set circuit [omniarc::deck::circuit tables sg13g2_nand2_1 $corner /tmp/sg13g2_nand2_1.sp \
                 $nand2 {Y 1e-15}]
set whole   [omniarc::deck::deck $circuit [list "let window = 1e-09" $block]]

test deck-3.1 {deck has no placeholder left, only the rails} -body {
    placeholders $whole
} -result {VDD VSS}

test deck-3.2 {deck reads the corner section, the written netlist and the temperature} -body {
    concat [lines_with $whole ".lib*"] [lines_with $whole ".include*"] [lines_with $whole ".temp*"] \
        [lines_with $whole "vvdd*"]
} -result {{.lib     cornerMOSlv.lib mos_tt} {.include /tmp/sg13g2_nand2_1.sp} {.temp    25}\
           {vvdd  VDD  0  1.2}}

test deck-3.3 {deck drives every input, loads every output and places the cell} -body {
    concat [lines_with $whole "vin_*"] [lines_with $whole "cload_*"] [lines_with $whole "xdut*"]
} -result {{vin_A      A      0  pwl(0 0 1 0)} {vin_B      B      0  pwl(0 0 1 0)}\
           {cload_Y    Y      0  1e-15} {xdut  Y A B VDD VSS  sg13g2_nand2_1}}

test deck-3.4 {points sit inside the control block after one thread is set and the vectors are made} -body {
    set lines [lmap line [split $whole \n] {string trim $line}]
    set control [lsearch -exact $lines .control]
    list [lindex $lines [expr {$control + 1}]] \
        [expr {[lsearch -exact $lines "let window = 1e-09"] > [lsearch -exact $lines "let close = 0"]}] \
        [expr {[lsearch -exact $lines "echo omniarc end A.Y.v0.s1.l2"] < [lsearch -exact $lines .endc]}]
} -result {{set num_threads=1} 1 1}

test deck-3.5 {circuit without a load for an output fails} -body {
    omniarc::deck::circuit tables sg13g2_nand2_1 $corner /tmp/n.sp $nand2 {}
} -returnCodes error -match glob -result {key "Y" not known in dictionary}

# ------------------------------------------------------------------------------
# Step control
# ------------------------------------------------------------------------------

proc step_line {vdd} {
    set corner [dict create name test vdd $vdd temp 25 process tt]
    set block [omniarc::deck::point k $corner A Y {} negative_unate 0.3e-9 5e-15 0.02 7]
    lindex [lines_with $block "*let tmax  = *"] 0
}

test deck-4.1 {at the kit's lowest supply the step is left to the truncation error} -body {
    step_line 1.08
} -result {let tmax  = (5e-10 + window) / 20}

test deck-4.2 {just below it the step is also held to the transition or the ramp} -body {
    step_line 1.07
} -result {let tmax  = min((5e-10 + window) / 20, max(edge / 20, 5e-10 / 200))}

test deck-4.3 {abstol is lowered only below the kit's lowest supply} -body {
    list [omniarc::deck::integration [dict create vdd 1.08]] \
         [omniarc::deck::integration [dict create vdd 1.07]]
} -result {{chgtol=1e-20 trtol=1 reltol=1e-4} {chgtol=1e-20 trtol=1 reltol=1e-4 abstol=1e-15}}

test deck-4.4 {a step cap takes the place of the second bound at every supply} -body {
    set omniarc::deck::step_cap 2e-12
    try {
        list [step_line 1.2] [step_line 0.3]
    } finally {
        set omniarc::deck::step_cap ""
    }
} -result {{let tmax  = min((5e-10 + window) / 20, 2e-12)} {let tmax  = min((5e-10 + window) / 20, 2e-12)}}

test deck-4.5 {a point runs again only when its own step is less than two thirds of the one it ran with} -body {
    lines_with $block "*if (tmax le 1.5 *"
} -result {{if (tmax le 1.5 * (5e-10 + window) / 20) or (refined gt 0)}}

# ------------------------------------------------------------------------------
# Enable tail
# ------------------------------------------------------------------------------

proc enable_block {tail} {
    omniarc::deck::enable_point k $::corner TE_B 0 Z {A 1} {A 0} 0.3e-9 5e-15 0.02 7 {} $tail
}

test deck-5.1 {an enable point at the first load runs the disabling edge} -body {
    list [llength [lines_with [enable_block 1] "*if 1"]] [llength [lines_with [enable_block 1] "*if 0"]]
} -result {5 0}

test deck-5.2 {an enable point at another load stops after the enable window} -body {
    list [llength [lines_with [enable_block 0] "*if 1"]] [llength [lines_with [enable_block 0] "*if 0"]]
} -result {0 5}

cleanupTests
