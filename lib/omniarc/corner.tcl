# ------------------------------------------------------------------------------
# corner.tcl  Corner names, kit files and slew factor
# ------------------------------------------------------------------------------

namespace eval omniarc::corner {
    variable processes {tt ss ff}

    # Corners whose shipped tables the kit provides, with the shipped file.
    variable kit_corners {
        tt_1p20V_25C   sg13g2_stdcell_typ_1p20V_25C.lib
        tt_1p50V_25C   sg13g2_stdcell_typ_1p50V_25C.lib
        ss_1p08V_125C  sg13g2_stdcell_slow_1p08V_125C.lib
        ff_1p32V_m40C  sg13g2_stdcell_fast_1p32V_m40C.lib
    }

    # Corners besides the kit's that the sign-off locks in
    # signoff/omniarc.limits.toml. They lie on the grid, whose slew factors
    # config/grid.tcl records.
    variable locked_corners {tt_1p20V_m40C tt_1p20V_125C}
    variable grid_path      [file join $omniarc::top_dir config grid.tcl]
    variable grid           ""
}

# ------------------------------------------------------------------------------
# Names
# ------------------------------------------------------------------------------

proc omniarc::corner::parse {name} {
    variable processes
    if {![regexp {^(tt|ss|ff)_(\d)p(\d\d)V_(m?)(\d+)C$} $name -> process units hundredths minus degrees]} {
        error "OMNIARC-401 corner $name: not of the form tt_1p20V_25C"
    }
    set vdd  [expr {$units + [scan $hundredths %d] / 100.0}]
    set temp [scan $degrees %d]
    if {$minus eq "m"} {
        set temp [expr {-$temp}]
    }
    if {$vdd <= 0.0} {
        error "OMNIARC-402 corner $name: supply must be positive"
    }
    return [dict create name $name process $process vdd $vdd temp $temp]
}

# The corners that a library may be built for: the kit's, the locked ones
# and those of the recorded grid.
proc omniarc::corner::defined {} {
    variable kit_corners
    variable locked_corners
    set names [concat [dict keys $kit_corners] $locked_corners]
    foreach name [grid_corners] {
        if {$name ni $names} {
            lappend names $name
        }
    }
    return $names
}

# The recorded grid is read once. Without config/grid.tcl there are no grid
# corners, and a corner off the kit has no slew factor.
proc omniarc::corner::recorded_grid {} {
    variable grid_path
    variable grid
    if {$grid eq "" && [file isfile $grid_path]} {
        set grid [omniarc::vmin::read_config $grid_path]
    }
    return $grid
}

proc omniarc::corner::grid_corners {} {
    set recorded [recorded_grid]
    if {$recorded eq ""} {
        return {}
    }
    return [dict keys [dict get $recorded factors]]
}

# The parsed corner of a defined name. parse alone also reads grid names.
proc omniarc::corner::lookup {name} {
    set corner [parse $name]
    if {$name ni [defined]} {
        variable kit_corners
        variable locked_corners
        error "OMNIARC-408 corner $name: not a defined corner; the defined corners are\
               [join [concat [dict keys $kit_corners] $locked_corners] {, }] and the\
               [llength [grid_corners]] grid corners of config/grid.tcl"
    }
    return $corner
}

proc omniarc::corner::name {process vdd temp} {
    set millivolts [expr {round($vdd * 100.0)}]
    set volts      [expr {$millivolts / 100}]
    set fraction   [format %02d [expr {$millivolts % 100}]]
    set degrees    [expr {$temp < 0 ? "m[expr {-$temp}]" : $temp}]
    return "${process}_${volts}p${fraction}V_${degrees}C"
}

# ------------------------------------------------------------------------------
# Kit files
# ------------------------------------------------------------------------------

proc omniarc::corner::kit_root {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "OMNIARC-403 PDK_ROOT is not set"
    }
    set root [file join $::env(PDK_ROOT) ihp-sg13g2]
    if {![file isdirectory $root]} {
        error "OMNIARC-404 kit ihp-sg13g2 not found below $::env(PDK_ROOT)"
    }
    return $root
}

proc omniarc::corner::kit_file {what} {
    set root [kit_root]
    set cells [file join $root libs.ref sg13g2_stdcell]
    switch -- $what {
        spice     {set path [file join $cells spice sg13g2_stdcell.spice]}
        lef       {set path [file join $cells lef sg13g2_stdcell.lef]}
        typical   {set path [file join $cells lib sg13g2_stdcell_typ_1p20V_25C.lib]}
        models    {set path [file join $root libs.tech ngspice models]}
        spiceinit {set path [file join $root libs.tech ngspice .spiceinit]}
        default   {error "OMNIARC-405 unknown kit file $what"}
    }
    if {![file exists $path]} {
        error "OMNIARC-406 kit file missing: $path"
    }
    return $path
}

proc omniarc::corner::is_kit_corner {name} {
    variable kit_corners
    return [dict exists $kit_corners $name]
}

# ------------------------------------------------------------------------------
# Slew factor
# ------------------------------------------------------------------------------

# The factor is 1 at the kit's corners. Every other corner takes the factor
# that `omniarc-scan vmin` measured over the full cell list and recorded,
# so that a library of fewer cells gets the axes of the release. A factor
# measured on other axes or decks is refused.
proc omniarc::corner::slew_factor {corner} {
    variable grid_path
    set name [dict get $corner name]
    if {[is_kit_corner $name]} {
        return 1.0
    }
    set recorded [recorded_grid]
    if {$recorded eq "" || ![dict exists $recorded factors $name]} {
        error "OMNIARC-407 corner $name: not a kit corner and no slew factor recorded in $grid_path;\
               run omniarc-scan vmin"
    }
    set present [omniarc::vmin::axes_digest]
    if {[dict get $recorded digest] ne $present} {
        error "OMNIARC-418 $grid_path was measured on other axes or decks (digest\
               [dict get $recorded digest], present $present); run omniarc-scan vmin again"
    }
    return [dict get $recorded factors $name k]
}

# The header line of a library's slew factor.
proc omniarc::corner::factor_line {corner} {
    set name [dict get $corner name]
    if {[is_kit_corner $name]} {
        return "Slew factor: 1 (a kit corner, held to the kit's own tables)"
    }
    set k        [slew_factor $corner]
    set recorded [recorded_grid]
    return "[omniarc::factor::header_line $k [dict get $recorded factors $name slowest] \
                 [dict get $recorded reference] $omniarc::factor::reference_corner];\
            first slew scaled by [format %.4g [dict get $recorded factors $name above]], the factor\
            of the supply above; recorded in config/grid.tcl"
}
