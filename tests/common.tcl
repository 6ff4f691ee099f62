# ------------------------------------------------------------------------------
# common.tcl  Shared set-up for the tcltest files
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set test_dir  [file dirname [file normalize [info script]]]
set top_dir   [file dirname $test_dir]
set cases_dir [file join $test_dir cases]
source [file join $top_dir lib omniarc omniarc.tcl]

set kit_root   [file join $::env(PDK_ROOT) ihp-sg13g2]
set kit_spice  [file join $kit_root libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set kit_lef    [file join $kit_root libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]
set kit_typlib [file join $kit_root libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]

# Every test reports itself, so that a skipped one is seen in the log.
configure -verbose {pass skip error}
