# ------------------------------------------------------------------------------
# ngspice.test  Model files, cache keys and printed lines
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set models_dir [file join $kit_root libs.tech ngspice models]
set spiceinit  [file join $kit_root libs.tech ngspice .spiceinit]
set scratch    [file join /tmp omniarc_ngspice_test_[pid]]
file delete -force $scratch
file mkdir $scratch

proc write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc append_line {path line} {
    set handle [open $path a]
    puts $handle $line
    close $handle
}

proc included {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    lmap {-> name} [regexp -all -inline -line -nocase {^\s*\.include\s+(\S+)} $text] {set name}
}

# ------------------------------------------------------------------------------
# Model files
# ------------------------------------------------------------------------------

test ngspice-1.1 {model files start at cornerMOSlv.lib and hold the low-voltage models} -body {
    set tails [lmap path [omniarc::ngspice::model_files $models_dir] {file tail $path}]
    list [lindex $tails 0] [expr {"sg13g2_moslv_mod.lib" in $tails}]
} -result {cornerMOSlv.lib 1}

test ngspice-1.2 {model files hold every file that sg13g2_moslv_mod.lib includes} -body {
    set tails    [lmap path [omniarc::ngspice::model_files $models_dir] {file tail $path}]
    set expected [included [file join $models_dir sg13g2_moslv_mod.lib]]
    list [expr {[llength $expected] > 0}] [lsort -unique [lmap name $expected {expr {$name in $tails}}]]
} -result {1 1}

test ngspice-1.3 {model files are listed once with full paths} -body {
    set paths [omniarc::ngspice::model_files $models_dir]
    list [expr {[llength $paths] == [llength [lsort -unique $paths]]}] \
        [lsort -unique [lmap path $paths {expr {[file dirname $path] eq $models_dir}}]]
} -result {1 1}

test ngspice-1.4 {libraries that include each other are read once each} -body {
    lmap path [omniarc::ngspice::model_files $cases_dir sim_models_loop_a.lib] {file tail $path}
} -result {sim_models_loop_a.lib sim_models_loop_b.lib sim_models_leaf.lib}

test ngspice-1.5 {an included model file that is missing fails} -body {
    omniarc::ngspice::model_files $cases_dir sim_models_missing.lib
} -returnCodes error -match glob -result {OMNIARC-503 model file missing: *sim_absent.lib}

test ngspice-1.6 {a missing top model file fails} -body {
    omniarc::ngspice::model_files $scratch
} -returnCodes error -match glob -result {OMNIARC-503 model file missing: *cornerMOSlv.lib}

# ------------------------------------------------------------------------------
# OSDI binaries
# ------------------------------------------------------------------------------

test ngspice-2.1 {the kit .spiceinit loads four OSDI binaries} -body {
    set files [omniarc::ngspice::osdi_files $spiceinit]
    list [lmap path $files {file tail $path}] [lmap path $files {file isfile $path}] \
        [lsort -unique [lmap path $files {file dirname $path}]]
} -result [list {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi} {1 1 1 1} \
               [list [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]]]

test ngspice-2.2 {a .spiceinit whose only OSDI line is a comment fails} -body {
    omniarc::ngspice::osdi_files [file join $cases_dir sim_no_osdi.spiceinit]
} -returnCodes error -match glob -result {OMNIARC-504 *sim_no_osdi.spiceinit loads no OSDI model}

test ngspice-2.3 {a missing .spiceinit fails} -body {
    omniarc::ngspice::osdi_files [file join $scratch absent .spiceinit]
} -returnCodes error -match glob -result {couldn't open *}

# ------------------------------------------------------------------------------
# Cache key
# ------------------------------------------------------------------------------

# Each test hashes its own copies, so that no test reads a hash that another
# test left in the process's table of hashes.
proc key_files {name} {
    set folder [file join $::scratch $name]
    set init   [file join $folder init .spiceinit]
    file mkdir [file dirname $init]
    file copy -force $::spiceinit $init
    set netlist [write_file [file join $folder net sg13g2_inv_1.sp] \
                     ".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n"]
    return [list $init $netlist]
}

set deck_text "* deck\n.end\n"

test ngspice-3.1 {equal inputs give equal keys} -body {
    lassign [key_files equal] init netlist
    set first  [omniarc::ngspice::cache_key $deck_text [list $netlist] $init]
    set second [omniarc::ngspice::cache_key $deck_text [list $netlist] $init]
    list [expr {$first eq $second}] [regexp {^[0-9a-f]{64}$} $first]
} -result {1 1}

test ngspice-3.2 {a changed deck text misses the cache} -body {
    lassign [key_files deck] init netlist
    set first  [omniarc::ngspice::cache_key $deck_text [list $netlist] $init]
    set second [omniarc::ngspice::cache_key "$deck_text* one more line\n" [list $netlist] $init]
    expr {$first ne $second}
} -result 1

test ngspice-3.3 {a changed .spiceinit misses the cache} -body {
    lassign [key_files spiceinit] init netlist
    set first [omniarc::ngspice::cache_key $deck_text [list $netlist] $init]
    append_line $init "* one more comment line"
    set second [omniarc::ngspice::cache_key $deck_text [list $netlist] $init]
    expr {$first ne $second}
} -result 1

test ngspice-3.4 {a changed input file misses the cache} -body {
    lassign [key_files input] init netlist
    set first [omniarc::ngspice::cache_key $deck_text [list $netlist] $init]
    append_line $netlist "* one more comment line"
    set second [omniarc::ngspice::cache_key $deck_text [list $netlist] $init]
    expr {$first ne $second}
} -result 1

test ngspice-3.5 {a .spiceinit of other content under a new path misses the cache} -body {
    lassign [key_files plain] init netlist
    lassign [key_files commented] other_init
    append_line $other_init "* one more comment line"
    set first  [omniarc::ngspice::cache_key $deck_text [list $netlist] $init]
    set second [omniarc::ngspice::cache_key $deck_text [list $netlist] $other_init]
    expr {$first ne $second}
} -result 1

test ngspice-3.6 {an added input file misses the cache} -body {
    lassign [key_files added] init netlist
    set extra  [write_file [file join $scratch added extra.lib] "* extra\n"]
    set first  [omniarc::ngspice::cache_key $deck_text [list $netlist] $init]
    set second [omniarc::ngspice::cache_key $deck_text [list $netlist $extra] $init]
    expr {$first ne $second}
} -result 1

test ngspice-3.6a {the same deck and inputs in another folder give the same key, other content another} -body {
    lassign [key_files here] init netlist
    lassign [key_files there] other_init other_netlist
    set first  [omniarc::ngspice::cache_key ".include $netlist\n$deck_text" [list $netlist] $init]
    set second [omniarc::ngspice::cache_key ".include $other_netlist\n$deck_text" [list $other_netlist] $other_init]
    append_line $other_netlist "* one more comment line"
    set third  [omniarc::ngspice::cache_key ".include $other_netlist\n$deck_text" [list $other_netlist] $other_init]
    list [expr {$first eq $second}] [expr {$first ne $third}]
} -result {1 1}

test ngspice-3.7 {a missing input file fails} -body {
    lassign [key_files missing] init
    omniarc::ngspice::cache_key $deck_text [list [file join $scratch missing absent.sp]] $init
} -returnCodes error -match glob -result {OMNIARC-501 file to hash is missing: *absent.sp}

test ngspice-3.8 {version line names ngspice} -body {
    string match ngspice-* [omniarc::ngspice::version]
} -result 1

# ------------------------------------------------------------------------------
# Cache
# ------------------------------------------------------------------------------

set lines [list \
    {omniarc begin A.Y.v0.s0.l0} \
    {omniarc point A.Y.v0.s0.l0 0 1 1E-09 1.2 5.6E-08 1.2 4.1E-11 4.4E-11 2.3E-11 3.0E-11 -4.5E-15 4.5E-15} \
    {omniarc end A.Y.v0.s0.l0}]

test ngspice-4.1 {cache_put then cache_get returns the lines} -body {
    set cache [file join $scratch cache]
    omniarc::ngspice::cache_put $cache abcdef0123 $lines
    list [omniarc::ngspice::cache_get $cache abcdef0123] \
        [file isfile [file join $cache ab abcdef0123.out]]
} -result [list [list 1 $lines] 1]

test ngspice-4.2 {a key that was never put misses} -body {
    omniarc::ngspice::cache_get [file join $scratch cache] 0123456789
} -result {}

test ngspice-4.3 {a second put under the same key replaces the lines} -body {
    set cache [file join $scratch cache]
    omniarc::ngspice::cache_put $cache ffee01 $lines
    omniarc::ngspice::cache_put $cache ffee01 [lrange $lines 0 0]
    omniarc::ngspice::cache_get $cache ffee01
} -result [list 1 [list {omniarc begin A.Y.v0.s0.l0}]]

test ngspice-4.4 {the digest beside an entry is its SHA-256 in the form of sha256sum} -body {
    set cache [file join $scratch cache]
    omniarc::ngspice::cache_put $cache 4d1234 $lines
    set handle [open [omniarc::ngspice::digest_path $cache 4d1234]]
    set digest [read $handle]
    close $handle
    list [file tail [omniarc::ngspice::digest_path $cache 4d1234]] \
        [expr {$digest eq "[omniarc::ngspice::file_hashes \
                   [list [omniarc::ngspice::cache_path $cache 4d1234]]]  4d1234.out\n"}] \
        [exec sh -c "cd [file join $cache 4d] && sha256sum -c 4d1234.sha256"]
} -result {4d1234.sha256 1 {4d1234.out: OK}}

test ngspice-4.5 {an altered entry is refused and named with its job id} -body {
    set cache [file join $scratch cache]
    omniarc::ngspice::cache_put $cache a1b2c3 $lines
    write_file [omniarc::ngspice::cache_path $cache a1b2c3] \
        [string map {4.1E-11 4.2E-11} [join $lines \n]]\n
    omniarc::ngspice::cache_get $cache a1b2c3 sg13g2_inv_1/tables/A.Y.v0
} -result {} -errorOutput "omniarc-scan: OMNIARC-507 sg13g2_inv_1/tables/A.Y.v0:\
    cache entry [file join $scratch cache a1 a1b2c3.out] does not match its digest; simulated again\n"

test ngspice-4.6 {an entry without its digest misses} -body {
    set cache [file join $scratch cache]
    omniarc::ngspice::cache_put $cache d0d0d0 $lines
    file delete [omniarc::ngspice::digest_path $cache d0d0d0]
    omniarc::ngspice::cache_get $cache d0d0d0
} -result {}

# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

test ngspice-5.1 {prepare writes the deck beside a copy of the kit .spiceinit} -body {
    set run  [file join $scratch run]
    set deck [omniarc::ngspice::prepare $run $deck_text $spiceinit]
    set handle [open $deck]
    set text [read $handle]
    close $handle
    set copied [omniarc::ngspice::file_hashes [list [file join $run .spiceinit]]]
    list [file tail $deck] [expr {$text eq $deck_text}] \
        [expr {$copied eq [omniarc::ngspice::file_hashes [list $spiceinit]]}]
} -result {deck.sp 1 1}

test ngspice-5.2 {sessions run with the kit name and one thread} -body {
    omniarc::ngspice::environment
} -result {PDK ihp-sg13g2 OMP_NUM_THREADS 1}

# ------------------------------------------------------------------------------
# Printed lines
# ------------------------------------------------------------------------------

# Output of a session of two points, the second with a failed measure, in the
# form that ngspice 45 prints.
set output [join {
    {Note: No compatibility mode selected!}
    {}
    {Circuit: * omniarc tables sg13g2_inv_1 at tt_1p20v_25c}
    {omniarc begin A.Y.v0.s0.l0}
    {Doing analysis at TEMP = 25.000000 and TNOM = 27.000000}
    {No. of Data Rows : 251}
    {level_start         =  1.200000e+00}
    {omniarc point A.Y.v0.s0.l0 0 1 1E-09 1.2 5.6E-08 1.2 4.1E-11 4.4E-11 2.3E-11 3.0E-11 -4.5E-15 4.5E-15}
    {omniarc end A.Y.v0.s0.l0}
    {omniarc begin A.Y.v0.s1.l0}
    {No. of Data Rows : 108}
    {Error: measure  delay_first  trig(TRIG) : out of interval}
    { meas tran delay_first  trig v(A) val=0.6 rise=1 targ v(Y) val=0.6 fall=1 failed!   }
    {Error: &delay_first: no such variable.}
    {omniarc point A.Y.v0.s1.l0 0 1 1E-09 1.2 5.6E-08 1.2 4.4E-11 2.3E-11 3.0E-11 -4.5E-15 4.5E-15}
    {omniarc end A.Y.v0.s1.l0}
    {Note: Simulation executed from .control section }
} \n]

test ngspice-6.1 {relevant keeps omniarc lines and failure lines only} -body {
    omniarc::ngspice::relevant $output
} -result {{omniarc begin A.Y.v0.s0.l0}\
           {omniarc point A.Y.v0.s0.l0 0 1 1E-09 1.2 5.6E-08 1.2 4.1E-11 4.4E-11 2.3E-11 3.0E-11 -4.5E-15 4.5E-15}\
           {omniarc end A.Y.v0.s0.l0} {omniarc begin A.Y.v0.s1.l0}\
           {Error: measure  delay_first  trig(TRIG) : out of interval}\
           { meas tran delay_first  trig v(A) val=0.6 rise=1 targ v(Y) val=0.6 fall=1 failed!}\
           {Error: &delay_first: no such variable.}\
           {omniarc point A.Y.v0.s1.l0 0 1 1E-09 1.2 5.6E-08 1.2 4.4E-11 2.3E-11 3.0E-11 -4.5E-15 4.5E-15}\
           {omniarc end A.Y.v0.s1.l0}}

test ngspice-6.2 {relevant keeps singular matrix and time step lines} -body {
    omniarc::ngspice::relevant [join {
        {Warning: singular matrix:  check node y}
        {doAnalyses: TRAN:  Timestep too small}
        {No. of Data Rows : 3}
    } \n]
} -result {{Warning: singular matrix:  check node y} {doAnalyses: TRAN:  Timestep too small}}

test ngspice-6.3 {points splits the blocks and keeps each result} -body {
    lassign [omniarc::ngspice::points [omniarc::ngspice::relevant $output]] points orphans
    set first [dict get $points A.Y.v0.s0.l0]
    list [dict keys $points] [llength [dict get $first values]] [dict get $first failures] \
        [dict get $first ended] [lindex [dict get $first values] end] $orphans
} -result {{A.Y.v0.s0.l0 A.Y.v0.s1.l0} 12 {} 1 4.5E-15 {}}

test ngspice-6.4 {a failure line belongs to the point whose block holds it} -body {
    lassign [omniarc::ngspice::points [omniarc::ngspice::relevant $output]] points
    set second [dict get $points A.Y.v0.s1.l0]
    list [llength [dict get $second failures]] [lindex [dict get $second failures] 0] \
        [llength [dict get $second values]] [dict get $second ended]
} -result {3 {Error: measure  delay_first  trig(TRIG) : out of interval} 11 1}

test ngspice-6.5 {a block that did not end is marked so} -body {
    lassign [omniarc::ngspice::points {{omniarc begin k1} {omniarc point k1 1 2}}] points
    dict get $points k1 ended
} -result 0

test ngspice-6.6 {an end without its begin fails} -body {
    omniarc::ngspice::points {{omniarc begin k1} {omniarc end k1} {omniarc end k2}}
} -returnCodes error -result {OMNIARC-505 end of point k2 without its begin}

test ngspice-6.7 {an end of another block than the open one fails} -body {
    omniarc::ngspice::points {{omniarc begin k1} {omniarc end k2}}
} -returnCodes error -result {OMNIARC-505 end of point k2 without its begin}

test ngspice-6.8 {a result outside its block fails} -body {
    omniarc::ngspice::points {{omniarc begin k1} {omniarc end k1} {omniarc point k1 1 2}}
} -returnCodes error -result {OMNIARC-506 result of point k1 outside its block}

test ngspice-6.9 {lines outside every block are returned as orphans} -body {
    omniarc::ngspice::points {
        {Error: cornerMOSlv.lib: no such file}
        {omniarc begin k1} {omniarc end k1}
        {Error: no such vector v(y)}
    }
} -result {{k1 {values {} failures {} ended 1}}\
           {{Error: cornerMOSlv.lib: no such file} {Error: no such vector v(y)}}}

test ngspice-6.10 {a point keeps its time steps and reruns} -body {
    lassign [omniarc::ngspice::points {
        {omniarc begin k1} {omniarc point k1 1 2} {omniarc steps k1 612 1} {omniarc end k1}
    }] points
    list [dict get $points k1 steps] [dict get $points k1 reruns] [dict get $points k1 failures]
} -result {612 1 {}}

test ngspice-6.11 {time steps outside their block fail} -body {
    omniarc::ngspice::points {{omniarc begin k1} {omniarc end k1} {omniarc steps k1 612 0}}
} -returnCodes error -result {OMNIARC-510 time steps of point k1 outside its block}

test ngspice-6.12 {time steps that are not numbers fail} -body {
    omniarc::ngspice::points {{omniarc begin k1} {omniarc steps k1 612 nan} {omniarc end k1}}
} -returnCodes error -result {OMNIARC-510 point k1: time steps '612' and reruns 'nan' are not numbers}

# ------------------------------------------------------------------------------
# Complete sessions
# ------------------------------------------------------------------------------

test ngspice-7.1 {a session whose every point parsed is complete} -body {
    omniarc::ngspice::complete $lines
} -result 1

test ngspice-7.2 {a session with a failure line in a block is not complete} -body {
    omniarc::ngspice::complete [omniarc::ngspice::relevant $output]
} -result 0

test ngspice-7.3 {an error line outside every block is not complete} -body {
    omniarc::ngspice::complete [concat [list {Error: unknown subckt: x1}] $lines]
} -result 0

test ngspice-7.4 {an error line alone is not complete} -body {
    omniarc::ngspice::complete {{Error: unknown subckt: x1}}
} -result 0

test ngspice-7.5 {a block without its result or without its end is not complete} -body {
    list [omniarc::ngspice::complete {{omniarc begin k1} {omniarc end k1}}] \
        [omniarc::ngspice::complete {{omniarc begin k1} {omniarc point k1 1 2}}]
} -result {0 0}

test ngspice-7.6 {a result that is not all numbers is not complete} -body {
    lmap value {nan 1.2.3 x1 0x10} {
        omniarc::ngspice::complete [list {omniarc begin k1} "omniarc point k1 1 $value" {omniarc end k1}]
    }
} -result {0 0 0 0}

test ngspice-7.7 {numbers as ngspice prints them are complete} -body {
    omniarc::ngspice::complete {{omniarc begin k1} {omniarc point k1 0 -4.5E-15 +1.2e+00 .5 7.} {omniarc end k1}}
} -result 1

test ngspice-7.8 {lines that do not parse are not complete} -body {
    omniarc::ngspice::complete {{omniarc begin k1} {omniarc point k1 1} {omniarc end k2}}
} -result 0

file delete -force $scratch
cleanupTests
