# ------------------------------------------------------------------------------
# step.test  Step control of the table decks against a fine step
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set work_dir [file join /tmp omniarc-step-[pid]]
file mkdir $work_dir

# ------------------------------------------------------------------------------
# Project measurement
# ------------------------------------------------------------------------------

# sg13g2_nand3b_1 B to Y at slew 0.3294 ns and 1 fF, where a 27 ps step once
# read the rise transition 6 % high.
proc project_point {work_dir} {
    set corner  [omniarc::corner::parse tt_1p20V_25C]
    set netlist [omniarc::spice::read_file $::kit_spice sg13g2_nand3b_1]
    set cell    [dict get $netlist sg13g2_nand3b_1]
    set path    [file join $work_dir sg13g2_nand3b_1.sp]
    set handle  [open $path w]
    puts -nonewline $handle [omniarc::spice::write_subckt $cell]
    close $handle

    set info [omniarc::cell::analyse $cell]
    dict set info ports [dict get $cell ports]
    set record [list B Y {A_N 0 C 1} negative_unate]
    set prepared [dict create info $info netlist $path vectors [list $record]]
    set axes [dict create Y [dict create slews {0.3294} loads {0.001}]]
    set deck [omniarc::deck::table_deck sg13g2_nand3b_1 $prepared $corner $axes \
                  [dict create B.Y.v0 1e-9]]
    set job [omniarc::build::job step [file join $work_dir project] $deck $path]
    set results [omniarc::jobs::run [list $job] [file join $work_dir cache] 1]
    set points [omniarc::build::session_points [dict get $results step] step]
    return [omniarc::measure::edges [omniarc::measure::point B.Y.v0.s0.l0 $points] negative_unate]
}

# ------------------------------------------------------------------------------
# Reference at a 0.2 ps step
# ------------------------------------------------------------------------------

proc reference_point {work_dir} {
    set run_dir [file join $work_dir reference]
    set deck [string map [list NETLIST [file join $work_dir sg13g2_nand3b_1.sp]] {* fine-step reference of sg13g2_nand3b_1 B to Y
.lib     cornerMOSlv.lib mos_tt
.include NETLIST
.temp    25
vvdd  VDD  0    1.2
vvss  VSS  0    0
van   A_N  0    0
vc    C    0    1.2
vb    B    0    pwl(0 0 1.098n 0 1.647n 1.2 5n 1.2 5.549n 0 10n 0)
xdut  Y A_N B C VDD VSS  sg13g2_nand3b_1
cl    Y    0    1f
.control
set num_threads=1
tran 0.2p 10n 0 0.2p
meas tran delay_fall trig v(B) val=0.6 rise=1 targ v(Y) val=0.6 fall=1
meas tran delay_rise trig v(B) val=0.6 fall=1 targ v(Y) val=0.6 rise=1
meas tran slew_fall  trig v(Y) val=0.96 fall=1 targ v(Y) val=0.24 fall=1
meas tran slew_rise  trig v(Y) val=0.24 rise=1 targ v(Y) val=0.96 rise=1
echo omniarc reference $&delay_rise $&delay_fall $&slew_rise $&slew_fall
.endc
.end
}]
    omniarc::ngspice::prepare $run_dir $deck [omniarc::corner::kit_file spiceinit]
    set output [exec env -C $run_dir PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.sp 2>@1]
    if {![regexp {omniarc reference (\S+) (\S+) (\S+) (\S+)\s*\n} $output -> delay_rise delay_fall slew_rise slew_fall]} {
        error "reference run printed no result"
    }
    return [dict create \
        rise [dict create delay $delay_rise transition $slew_rise] \
        fall [dict create delay $delay_fall transition $slew_fall]]
}

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

set project   [project_point $work_dir]
set reference [reference_point $work_dir]

foreach edge {rise fall} {
    foreach kind {delay transition} {
        test step-$edge-$kind "$edge $kind within 1 % of a 0.2 ps step" -body {
            set ours   [dict get $project $edge $kind]
            set theirs [dict get $reference $edge $kind]
            puts [format "    %s %s: deck %.4g ps, fine step %.4g ps" $edge $kind \
                      [expr {$ours * 1e12}] [expr {$theirs * 1e12}]]
            expr {abs($ours - $theirs) <= 0.01 * abs($theirs)}
        } -result 1
    }
}

file delete -force $work_dir
cleanupTests
