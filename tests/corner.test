# ------------------------------------------------------------------------------
# corner.test  Corner names and slew factor
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc brief {name} {
    set corner [omniarc::corner::parse $name]
    list [dict get $corner process] [format %.2f [dict get $corner vdd]] [dict get $corner temp]
}

# ------------------------------------------------------------------------------
# Names
# ------------------------------------------------------------------------------

test corner-1.1 {typical corner: supply and temperature} -body {
    brief tt_1p20V_25C
} -result {tt 1.20 25}

test corner-1.2 {fast corner: negative temperature} -body {
    brief ff_1p32V_m40C
} -result {ff 1.32 -40}

test corner-1.3 {slow corner: hundredths below ten} -body {
    brief ss_1p08V_125C
} -result {ss 1.08 125}

test corner-1.4 {parse keeps the name} -body {
    dict get [omniarc::corner::parse ss_1p08V_125C] name
} -result ss_1p08V_125C

test corner-1.5 {name gives back every parsed name} -body {
    lmap name {tt_1p20V_25C ff_1p32V_m40C ss_1p08V_125C tt_1p50V_25C tt_0p45V_m40C tt_0p27V_75C} {
        set corner [omniarc::corner::parse $name]
        expr {[omniarc::corner::name [dict get $corner process] [dict get $corner vdd] \
                   [dict get $corner temp]] eq $name}
    }
} -result {1 1 1 1 1 1}

test corner-1.6 {name from numbers} -body {
    list [omniarc::corner::name tt 0.45 -40] [omniarc::corner::name ss 1.08 125]
} -result {tt_0p45V_m40C ss_1p08V_125C}

test corner-1.7 {garbled name fails} -body {
    omniarc::corner::parse tt_1p2V_25C
} -returnCodes error -match glob -result {OMNIARC-401 corner tt_1p2V_25C:*}

test corner-1.8 {name without temperature unit fails} -body {
    omniarc::corner::parse tt_1p20V_25
} -returnCodes error -match glob -result {OMNIARC-401 *}

test corner-1.9 {name of a wrong kit fails} -body {
    omniarc::corner::parse nokit_1p20V_25C
} -returnCodes error -match glob -result {OMNIARC-401 corner nokit_1p20V_25C:*}

test corner-1.10 {zero supply fails} -body {
    omniarc::corner::parse tt_0p00V_25C
} -returnCodes error -match glob -result {OMNIARC-402 *}

test corner-1.11 {empty name fails} -body {
    omniarc::corner::parse ""
} -returnCodes error -match glob -result {OMNIARC-401 *}

# Tcl reads 08 as a bad octal number, so the digits are read as decimal on
# both sides of zero.
test corner-1.12 {a leading zero reads as decimal below and above zero} -body {
    list [dict get [omniarc::corner::parse tt_1p20V_08C] temp] \
        [dict get [omniarc::corner::parse tt_1p20V_m08C] temp]
} -result {8 -8}

# ------------------------------------------------------------------------------
# Slew factor
# ------------------------------------------------------------------------------

test corner-2.1 {slew factor is 1 at every kit corner} -body {
    lmap name {tt_1p20V_25C tt_1p50V_25C ss_1p08V_125C ff_1p32V_m40C} {
        omniarc::corner::slew_factor [omniarc::corner::parse $name]
    }
} -result {1.0 1.0 1.0 1.0}

test corner-2.2 {slew factor refused at a corner off the recorded grid} -body {
    omniarc::corner::slew_factor [omniarc::corner::parse tt_0p47V_m40C]
} -returnCodes error -match glob -result {OMNIARC-407 corner tt_0p47V_m40C:*}

test corner-2.3 {slew factor refused one step off a kit corner} -body {
    omniarc::corner::slew_factor [omniarc::corner::parse tt_1p20V_24C]
} -returnCodes error -match glob -result {OMNIARC-407 *}

test corner-2.4 {kit corner list} -body {
    lmap name {tt_1p20V_25C ss_1p08V_125C tt_1p20V_m40C nokit_1p20V_25C} {
        omniarc::corner::is_kit_corner $name
    }
} -result {1 1 0 0}

# ------------------------------------------------------------------------------
# Defined corners
# ------------------------------------------------------------------------------

set defined {tt_1p20V_25C tt_1p50V_25C ss_1p08V_125C ff_1p32V_m40C tt_1p20V_m40C tt_1p20V_125C}

# grid corners in the order of their rows
set handle [open [file join $top_dir config grid.tcl]]
set grid_rows [regexp -all -inline -line {^    (tt_\d+p\d+V_m?\d+C) } [read $handle]]
close $handle
set grid_names {}
foreach {line name} $grid_rows {
    if {$name ni $defined} {
        lappend grid_names $name
    }
}

test corner-3.1 {the defined corners are the kit corners, the two locked temperatures and the grid} -body {
    list [lrange [omniarc::corner::defined] 0 5] [lrange [omniarc::corner::defined] 6 end]
} -result [list $defined $grid_names]

test corner-3.2 {lookup returns the parsed corner of every defined name} -body {
    lmap name $defined {expr {[omniarc::corner::lookup $name] eq [omniarc::corner::parse $name]}}
} -result {1 1 1 1 1 1}

test corner-3.3 {lookup refuses undefined names and names the defined corners} -body {
    lmap name {tt_9p99V_25C tt_1p20V_26C ff_1p20V_25C tt_0p47V_m40C} {
        catch {omniarc::corner::lookup $name} message
        set message
    }
} -result [lmap name {tt_9p99V_25C tt_1p20V_26C ff_1p20V_25C tt_0p47V_m40C} {
    string cat "OMNIARC-408 corner $name: not a defined corner; the defined corners are " \
        [join $defined {, }] " and the [expr {[llength $grid_rows] / 2}] grid corners of config/grid.tcl"
}]

test corner-3.4 {lookup of a garbled name fails as garbled} -body {
    omniarc::corner::lookup tt_1p2V_25C
} -returnCodes error -match glob -result {OMNIARC-401 corner tt_1p2V_25C:*}

test corner-3.5 {the two locked temperatures take the slew factor that config/grid.tcl records} -body {
    set handle [open [file join $top_dir config grid.tcl]]
    set text [read $handle]
    close $handle
    lmap name {tt_1p20V_m40C tt_1p20V_125C} {
        regexp -line "^\\s+$name\\s+(\\S+)\\s" $text -> recorded
        expr {[omniarc::corner::slew_factor [omniarc::corner::lookup $name]] == $recorded}
    }
} -result {1 1}

# grid's bottom at -40 C
set grid          [omniarc::vmin::read_config [file join $top_dir config grid.tcl]]
set bottom_corner [omniarc::corner::name tt [expr {[dict get $grid bottoms -40] / 1000.0}] -40]

test corner-3.6 {without config/grid.tcl a corner off the kit is undefined and has no slew factor} -setup {
    set saved [list $omniarc::corner::grid_path $omniarc::corner::grid]
    set omniarc::corner::grid_path [file join /tmp omniarc_corner_nogrid_[pid] grid.tcl]
    set omniarc::corner::grid ""
} -body {
    list [expr {$bottom_corner in [omniarc::corner::defined]}] \
         [catch {omniarc::corner::slew_factor [omniarc::corner::parse tt_1p20V_125C]} message] \
         [lindex $message 0]
} -cleanup {
    lassign $saved omniarc::corner::grid_path omniarc::corner::grid
} -result {0 1 OMNIARC-407}

# ------------------------------------------------------------------------------
# Refused before anything is written
# ------------------------------------------------------------------------------

set scratch [file join /tmp omniarc_corner_test_[pid]]

proc written {build corner} {
    lmap folder [list [file join netlists $corner] [file join lib $corner] [file join runs $corner] lock] {
        file exists [file join $build $folder]
    }
}

test corner-4.1 {a library of an undefined corner is refused and writes nothing} -body {
    lmap name {tt_9p99V_25C tt_1p20V_26C ff_1p20V_25C} {
        set build [file join $scratch $name]
        catch {omniarc::build::library $name {sg13g2_inv_1} $build 1 test} message
        list [lindex $message 0] {*}[written $build $name] [file exists $build]
    }
} -cleanup {
    file delete -force $scratch
} -result {{OMNIARC-408 0 0 0 0 0} {OMNIARC-408 0 0 0 0 0} {OMNIARC-408 0 0 0 0 0}}

test corner-4.2 {a library off the kit without a recorded slew factor is refused and writes nothing} -setup {
    set saved [list $omniarc::corner::grid_path $omniarc::corner::grid]
    set omniarc::corner::grid_path [file join $scratch nogrid grid.tcl]
    set omniarc::corner::grid ""
} -body {
    set build [file join $scratch locked]
    catch {omniarc::build::library tt_1p20V_125C {sg13g2_inv_1} $build 1 test} message
    list [lindex $message 0] {*}[written $build tt_1p20V_125C] [file exists $build]
} -cleanup {
    lassign $saved omniarc::corner::grid_path omniarc::corner::grid
    file delete -force $scratch
} -result {OMNIARC-407 0 0 0 0 0}

cleanupTests
