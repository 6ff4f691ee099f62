# ------------------------------------------------------------------------------
# omniarc.tcl  Loads every step of the characteriser
# ------------------------------------------------------------------------------

namespace eval omniarc {
    variable library_dir [file dirname [file normalize [info script]]]
    variable top_dir     [file dirname [file dirname $library_dir]]

    # A printed figure is a plain decimal. Tcl also reads nan, inf and
    # hexadecimal as doubles, so string is double does not serve.
    variable decimal_re {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
}

# A file is written beside its place and renamed into it, so that a reader
# never sees half of it.
proc omniarc::write_file {path text} {
    file mkdir [file dirname $path]
    set temporary $path.[pid]
    set handle [open $temporary w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $temporary $path
}

foreach step {
    spice ccc switch boolean arcs corner factor axes deck ngspice jobs measure confirm
    liberty_read liberty_write lef spef build compare mapping histogram gridreport chain paths vmin
    precision
} {
    set path [file join $omniarc::library_dir $step.tcl]
    if {[file exists $path]} {
        source $path
    }
}
unset step path

package provide omniarc 0.1
