# ------------------------------------------------------------------------------
# ngspice.tcl  Run folders, cache keys and printed lines
# ------------------------------------------------------------------------------

namespace eval omniarc::ngspice {
    variable version ""
}

# ------------------------------------------------------------------------------
# Hashes
# ------------------------------------------------------------------------------

# Files are hashed afresh for every key, because a netlist or .spiceinit may
# be rewritten at the same path within one process.
proc omniarc::ngspice::file_hashes {paths} {
    foreach path $paths {
        if {![file isfile $path]} {
            error "OMNIARC-501 file to hash is missing: $path"
        }
    }
    set hashes {}
    foreach line [split [string trim [exec sha256sum {*}$paths]] \n] {
        lappend hashes [lindex $line 0]
    }
    return $hashes
}

proc omniarc::ngspice::text_hash {text} {
    return [lindex [exec sha256sum << $text] 0]
}

proc omniarc::ngspice::version {} {
    variable version
    if {$version eq ""} {
        set output [exec ngspice -v 2>@1]
        if {![regexp {ngspice-\S+[^\n]*} $output version]} {
            error "OMNIARC-502 ngspice printed no version line"
        }
    }
    return $version
}

# Model files a corner section reads, found by following .lib and .include
# lines from cornerMOSlv.lib, so that an edited parameter file misses the cache.
proc omniarc::ngspice::model_files {models_dir {name cornerMOSlv.lib}} {
    set pending [list $name]
    set seen    {}
    while {[llength $pending] > 0} {
        set pending [lassign $pending current]
        set path [file join $models_dir $current]
        if {$path in $seen} {
            continue
        }
        if {![file isfile $path]} {
            error "OMNIARC-503 model file missing: $path"
        }
        lappend seen $path
        set handle [open $path]
        set text [read $handle]
        close $handle
        foreach {-> included} [regexp -all -inline -line -nocase \
                {^\s*\.(?:include|inc|lib)\s+['\"]?([^\s'\"]+\.lib)} $text] {
            lappend pending $included
        }
    }
    return $seen
}

proc omniarc::ngspice::osdi_files {spiceinit} {
    set handle [open $spiceinit]
    set text [read $handle]
    close $handle
    set files {}
    foreach {-> path} [regexp -all -inline -line {^\s*osdi\s+'([^']+)'} $text] {
        set path [string map [list \$PDK_ROOT $::env(PDK_ROOT) \$PDK ihp-sg13g2] $path]
        lappend files $path
    }
    if {[llength $files] == 0} {
        error "OMNIARC-504 $spiceinit loads no OSDI model"
    }
    return $files
}

# The key covers the deck and everything that it reads, so a changed model,
# netlist, .spiceinit, OSDI binary or simulator misses the cache. Each input's
# path in the deck text is taken by its file name, whose content the key
# holds, so that a copy of the project in another folder, such as a fault's
# build, finds the entries of the same decks.
proc omniarc::ngspice::cache_key {deck_text inputs spiceinit} {
    set names {}
    foreach path $inputs {
        lappend names $path [file tail $path]
    }
    set parts [list [text_hash [string map $names $deck_text]] [version]]
    set paths [concat $inputs [list $spiceinit] [osdi_files $spiceinit]]
    foreach path $paths hash [file_hashes $paths] {
        lappend parts [file tail $path] $hash
    }
    return [text_hash [join $parts \n]]
}

# ------------------------------------------------------------------------------
# Cache
# ------------------------------------------------------------------------------

proc omniarc::ngspice::cache_path {cache_dir key} {
    return [file join $cache_dir [string range $key 0 1] $key.out]
}

proc omniarc::ngspice::digest_path {cache_dir key} {
    return [file join $cache_dir [string range $key 0 1] $key.sha256]
}

# An entry is used only when its digest file holds the SHA-256 of its
# content. An entry without a digest, left by an interrupted put, is a miss;
# one whose digest differs was altered, and is named on stderr for the job id.
proc omniarc::ngspice::cache_get {cache_dir key {id ""}} {
    set path   [cache_path $cache_dir $key]
    set digest [digest_path $cache_dir $key]
    if {![file isfile $path] || ![file isfile $digest]} {
        return {}
    }
    set handle [open $digest]
    set stored [string range [read $handle] 0 63]
    close $handle
    if {$stored ne [lindex [file_hashes [list $path]] 0]} {
        puts stderr "omniarc-scan: OMNIARC-507 $id: cache entry $path does not match\
                     its digest; simulated again"
        return {}
    }
    set handle [open $path]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    return [list 1 $lines]
}

# Only the printed result lines and error lines are kept, never waveforms.
# The digest is written after the entry, in the form that sha256sum -c reads.
proc omniarc::ngspice::cache_put {cache_dir key lines} {
    set path [cache_path $cache_dir $key]
    omniarc::write_file $path [join $lines \n]\n
    set hash [lindex [file_hashes [list $path]] 0]
    omniarc::write_file [digest_path $cache_dir $key] "$hash  [file tail $path]\n"
}

# A session is cached only when every point parsed: no orphan or failure
# line, and every block has its end and a result of numbers only. A session
# that printed an error and exited 0 is therefore simulated again next time.
proc omniarc::ngspice::complete {lines} {
    if {[catch {points $lines} parsed]} {
        return 0
    }
    lassign $parsed points orphans
    if {[llength $orphans] > 0 || [dict size $points] == 0} {
        return 0
    }
    dict for {key point} $points {
        if {![dict get $point ended] || [llength [dict get $point failures]] > 0
                || [llength [dict get $point values]] == 0} {
            return 0
        }
        foreach value [dict get $point values] {
            if {![regexp $omniarc::decimal_re $value]} {
                return 0
            }
        }
    }
    return 1
}

# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

proc omniarc::ngspice::prepare {run_dir deck_text spiceinit} {
    file mkdir $run_dir
    file copy -force $spiceinit [file join $run_dir .spiceinit]
    set deck [file join $run_dir deck.sp]
    set handle [open $deck w]
    puts -nonewline $handle $deck_text
    close $handle
    return $deck
}

proc omniarc::ngspice::environment {} {
    return [list PDK ihp-sg13g2 OMP_NUM_THREADS 1]
}

# ------------------------------------------------------------------------------
# Printed lines
# ------------------------------------------------------------------------------

# Keep the omniarc lines and every line that reports a failure. A failed
# measure prints "failed" and leaves its value out of the echo, so both are
# kept for the parser to refuse.
proc omniarc::ngspice::relevant {output} {
    set kept {}
    foreach line [split $output \n] {
        if {[string match "omniarc *" $line]
                || [regexp -nocase {error|failed|abort|singular|timestep too small} $line]} {
            lappend kept [string trimright $line]
        }
    }
    return $kept
}

# Split the kept lines into points. A point holds its result line, its time
# steps and reruns where the deck prints them, and every failure line printed
# between its begin and end lines.
proc omniarc::ngspice::points {lines} {
    set points  [dict create]
    set current ""
    set orphans {}
    foreach line $lines {
        if {[regexp {^omniarc begin (\S+)$} $line -> key]} {
            set current $key
            dict set points $key [dict create values {} failures {} ended 0]
            continue
        }
        if {[regexp {^omniarc end (\S+)$} $line -> key]} {
            if {$key ne $current} {
                error "OMNIARC-505 end of point $key without its begin"
            }
            dict set points $key ended 1
            set current ""
            continue
        }
        if {[regexp {^omniarc steps (\S+) (\S+) (\S+)$} $line -> key steps reruns]} {
            if {$key ne $current} {
                error "OMNIARC-510 time steps of point $key outside its block"
            }
            if {![regexp $omniarc::decimal_re $steps] || ![regexp $omniarc::decimal_re $reruns]} {
                error "OMNIARC-510 point $key: time steps '$steps' and reruns '$reruns' are not numbers"
            }
            dict set points $key steps  $steps
            dict set points $key reruns $reruns
            continue
        }
        if {[regexp {^omniarc point (\S+) (.*)$} $line -> key rest]} {
            if {$key ne $current} {
                error "OMNIARC-506 result of point $key outside its block"
            }
            dict set points $key values [regexp -all -inline {\S+} $rest]
            continue
        }
        if {$current eq ""} {
            lappend orphans $line
        } else {
            dict with points $current {lappend failures $line}
        }
    }
    return [list $points $orphans]
}
