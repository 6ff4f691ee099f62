# ------------------------------------------------------------------------------
# lef.tcl  Cell areas from the kit LEF
# ------------------------------------------------------------------------------

namespace eval omniarc::lef {}

proc omniarc::lef::areas {path {cells {}}} {
    set file [file tail $path]
    if {![file readable $path]} {
        error "OMNIARC-330 $file: file not found or not readable"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    # MACRO blocks
    # Property definitions and the SITE block also hold MACRO and SIZE
    # words, so both are passed over up to their END line.
    set areas  {}
    set macro  ""
    set skip   ""
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {$skip ne ""} {
            if {[lindex $words 0] eq "END" && [lindex $words 1] eq $skip} {
                set skip ""
            }
            continue
        }
        switch -- [lindex $words 0] {
            PROPERTYDEFINITIONS {
                set skip PROPERTYDEFINITIONS
            }
            SITE {
                if {$macro eq ""} {
                    set skip [lindex $words 1]
                }
            }
            MACRO {
                set macro [lindex $words 1]
                set start $number
            }
            SIZE {
                if {$macro eq ""} {
                    continue
                }
                lassign $words - width by height semicolon
                if {$by ne "BY" || ![string is double -strict $width]
                        || ![string is double -strict $height] || $width <= 0 || $height <= 0} {
                    error "OMNIARC-331 $file line $number: unparsed SIZE of $macro"
                }
                # Round to 1e-6 um2, the resolution of a product of two
                # LEF coordinates, so that 1.44 by 3.78 reads 5.4432.
                dict set areas $macro [expr {round($width * $height * 1e6) / 1e6}]
            }
            END {
                if {$macro ne "" && [lindex $words 1] eq $macro} {
                    if {![dict exists $areas $macro]} {
                        error "OMNIARC-332 $file line $start: MACRO $macro has no SIZE"
                    }
                    set macro ""
                }
            }
        }
    }
    if {$macro ne ""} {
        error "OMNIARC-333 $file line $start: MACRO $macro is not closed"
    }

    # requested cells
    if {[llength $cells] == 0} {
        return $areas
    }
    set result {}
    foreach cell $cells {
        if {![dict exists $areas $cell]} {
            error "OMNIARC-334 $file: cell $cell not found"
        }
        dict set result $cell [dict get $areas $cell]
    }
    return $result
}
