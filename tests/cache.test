# ------------------------------------------------------------------------------
# cache.test  Cached sessions, progress lines and the hold on the build folder
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $cases_dir liberty_sample.tcl]

set corner    [omniarc::corner::parse tt_1p20V_25C]
set scratch   [file join /tmp omniarc_cache_test_[pid]]
set real_path $env(PATH)
file delete -force $scratch

# One inverter point: one slew, one load.
set prepared [omniarc::build::prepare_cells $corner {sg13g2_inv_1} $scratch]
set inverter [dict get $prepared sg13g2_inv_1]
set one_axes [dict create Y [dict create slews {0.2} loads {0.01}]]
set one_deck [omniarc::deck::table_deck sg13g2_inv_1 $inverter $corner $one_axes {A.Y.v0 1e-9}]

proc one_job {id} {
    omniarc::build::job $id [file join $::scratch runs $id] $::one_deck \
        [dict get $::inverter netlist] tt_1p20V_25C
}

proc entry_of {cache job} {
    omniarc::ngspice::cache_path $cache [omniarc::ngspice::cache_key [dict get $job deck] \
        [dict get $job inputs] [dict get $job spiceinit]]
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# ------------------------------------------------------------------------------
# Failed sessions
# ------------------------------------------------------------------------------

# The stand-in ngspice prints the real version line, so its sessions have
# the cache keys of the real one, which a cached failure would poison.
test cache-1.1 {a session that printed an error and exited 0 is not cached} -setup {
    set omniarc::ngspice::version ""
    set env(PATH) [file join $cases_dir ngspice_error]:$real_path
} -body {
    set cache  [file join $scratch cache_error]
    set job    [one_job error]
    set result [dict get [omniarc::jobs::run [list $job] $cache 1] error]
    set error_entry [entry_of $cache $job]
    list [dict get $result status] [dict get $result cached] [dict get $result lines] \
        [file exists $error_entry]
} -cleanup {
    set env(PATH) $real_path
    set omniarc::ngspice::version ""
} -result {ok 0 {{Error: unknown subckt: x1 a y vdd vss sg13g2_inv_1}} 0}

test cache-1.2 {the real ngspice then simulates the same key, and its session is cached} -body {
    set cache  [file join $scratch cache_error]
    set first  [dict get [omniarc::jobs::run [list [one_job error]] $cache 1] error]
    set second [dict get [omniarc::jobs::run [list [one_job error]] $cache 1] error]
    lassign [omniarc::ngspice::points [dict get $first lines]] points orphans
    list [dict get $first cached] [dict keys $points] $orphans [dict get $second cached] \
        [expr {[dict get $second lines] eq [dict get $first lines]}] [file exists $error_entry]
} -result {0 A.Y.v0.s0.l0 {} 1 1 1}

# ------------------------------------------------------------------------------
# Digests
# ------------------------------------------------------------------------------

# A digit of the delay is altered in the entry; the digest refuses it, and the
# new session gives back the lines of the first.
test cache-2.1 {an altered entry is named on stderr and simulated again} -body {
    set cache [file join $scratch cache_digest]
    set first [dict get [omniarc::jobs::run [list [one_job digest]] $cache 1] digest]
    set entry [entry_of $cache [one_job digest]]
    set text  [read_text $entry]
    regexp {omniarc point \S+ \S+ \S+ \S+ \S+ \S+ \S+ (\d)} $text -> digit
    regsub {(omniarc point \S+ \S+ \S+ \S+ \S+ \S+ \S+ )\d} $text \\1[expr {($digit + 1) % 10}] altered
    write_text $entry $altered
    set again [dict get [omniarc::jobs::run [list [one_job digest]] $cache 1] digest]
    list [expr {$altered ne $text}] [dict get $first cached] [dict get $again cached] \
        [expr {[dict get $again lines] eq [dict get $first lines]}] [expr {[read_text $entry] eq $text}]
} -match glob -result {1 0 0 1 1} -errorOutput "*omniarc-scan: OMNIARC-507 digest: cache entry\
    [file join $scratch cache_digest]/*.out does not match its digest; simulated again\n*"

test cache-2.2 {an entry without its digest is simulated again, then cached} -body {
    set cache [file join $scratch cache_digest]
    set entry [entry_of $cache [one_job digest]]
    file delete [file rootname $entry].sha256
    set again [dict get [omniarc::jobs::run [list [one_job digest]] $cache 1] digest]
    set third [dict get [omniarc::jobs::run [list [one_job digest]] $cache 1] digest]
    list [dict get $again cached] [dict get $third cached] [file exists [file rootname $entry].sha256]
} -result {0 1 1}

# ------------------------------------------------------------------------------
# Progress
# ------------------------------------------------------------------------------

test cache-3.1 {a progress line holds the columns of a session} -body {
    omniarc::jobs::progress_line {corner tt_1p20V_25C cell sg13g2_inv_1 unit A.Y.v0 points 80} \
        12 48 {cached 0 seconds 3.21}
} -result {omniarc-scan: tt_1p20V_25C  sg13g2_inv_1     A.Y.v0         12/48 sessions   80 points    3.2 s}

test cache-3.2 {a cached session is marked so, in the column of the seconds} -body {
    omniarc::jobs::progress_line {corner tt_1p20V_25C cell sg13g2_inv_1 unit A.Y.v0 points 80} \
        3 48 {cached 1 seconds 0.0}
} -result {omniarc-scan: tt_1p20V_25C  sg13g2_inv_1     A.Y.v0          3/48 sessions   80 points   cached}

test cache-3.3 {a job without progress gets the cell and unit of its id} -body {
    lmap id {sg13g2_nand2_1/confirm sg13g2_nand2_1/tables/B.Y.v1 sg13g2_ebufn_2/zcap loose} {
        omniarc::jobs::progress [dict create id $id]
    }
} -result {{corner {} cell sg13g2_nand2_1 unit confirm points {}}\
           {corner {} cell sg13g2_nand2_1 unit B.Y.v1 points {}}\
           {corner {} cell sg13g2_ebufn_2 unit zcap points {}}\
           {corner {} cell loose unit {} points {}}}

test cache-3.4 {a line of a job without progress leaves the unknown columns blank} -body {
    omniarc::jobs::progress_line [omniarc::jobs::progress {id sg13g2_ebufn_2/zcap}] 1 9 {cached 0 seconds 0.46}
} -result {omniarc-scan:               sg13g2_ebufn_2   zcap           1/9 sessions                0.5 s}

test cache-3.5 {a built job counts the points that its deck begins} -body {
    set axes [dict create Y [dict create slews {0.05 0.2 0.8} loads {0.005 0.05}]]
    set deck [omniarc::deck::table_deck sg13g2_inv_1 $inverter $corner $axes {A.Y.v0 1e-9}]
    set job  [omniarc::build::job sg13g2_inv_1/tables/A.Y.v0 [file join $scratch runs six] $deck \
                  [dict get $inverter netlist] tt_1p20V_25C]
    dict get $job progress
} -result {corner tt_1p20V_25C cell sg13g2_inv_1 unit A.Y.v0 points 6}

test cache-3.6 {a session prints its progress line as it ends} -body {
    set cache [file join $scratch cache_progress]
    set job   [one_job sg13g2_inv_1/tables/A.Y.v0]
    dict get [omniarc::jobs::run [list $job] $cache 1] sg13g2_inv_1/tables/A.Y.v0 status
} -match glob -result ok -errorOutput {omniarc-scan: tt_1p20V_25C  sg13g2_inv_1     A.Y.v0         1/1\
    sessions    1 points *.* s
}

test cache-3.7 {a session that the cache serves prints its line marked cached} -body {
    set cache [file join $scratch cache_progress]
    set job   [one_job sg13g2_inv_1/tables/A.Y.v0]
    dict get [omniarc::jobs::run [list $job] $cache 1] sg13g2_inv_1/tables/A.Y.v0 cached
} -result 1 -errorOutput {omniarc-scan: tt_1p20V_25C  sg13g2_inv_1     A.Y.v0         1/1\
    sessions    1 points   cached
}

# ------------------------------------------------------------------------------
# Hold on the build folder
# ------------------------------------------------------------------------------

# A pid of a process that has ended, which no process holds any more.
proc ended_pid {} {
    exec sh -c {echo $$}
}

test cache-4.1 {hold creates the lock with the pid and release deletes it} -body {
    set folder [file join $scratch hold_fresh]
    set lock [omniarc::jobs::hold $folder]
    set held [string trim [read_text $lock]]
    omniarc::jobs::release $lock
    list [file tail $lock] [expr {$held == [pid]}] [file exists $lock]
} -result {lock 1 0}

test cache-4.2 {a folder held by a running process is refused, naming the folder and pid} -body {
    set folder [file join $scratch hold_running]
    file mkdir $folder
    write_text [file join $folder lock] [pid]\n
    omniarc::jobs::hold $folder
} -returnCodes error -result "OMNIARC-508 build folder $scratch/hold_running is held by process [pid],\
    which still runs (lock $scratch/hold_running/lock)"

test cache-4.3 {a lock of a process that no longer runs is taken over} -body {
    set folder [file join $scratch hold_ended]
    file mkdir $folder
    write_text [file join $folder lock] [ended_pid]\n
    set lock [omniarc::jobs::hold $folder]
    set held [string trim [read_text $lock]]
    omniarc::jobs::release $lock
    expr {$held == [pid]}
} -result 1

test cache-4.4 {release leaves a lock that another process holds} -body {
    set folder [file join $scratch hold_other]
    file mkdir $folder
    write_text [file join $folder lock] 1\n
    omniarc::jobs::release [file join $folder lock]
    file exists [file join $folder lock]
} -result 1

test cache-4.5 {a library on a held build folder is refused before anything is written} -body {
    set folder [file join $scratch build_held]
    file mkdir $folder
    write_text [file join $folder lock] [pid]\n
    catch {omniarc::build::library tt_1p20V_25C {sg13g2_inv_1} $folder 1 test} message
    list [lindex $message 0] [glob -nocomplain -tails -directory $folder *] \
        [string trim [read_text [file join $folder lock]]]
} -result [list OMNIARC-508 lock [pid]]

test cache-4.6 {a library takes over a stale lock and releases it when it fails} -body {
    set folder [file join $scratch build_stale]
    file mkdir $folder
    write_text [file join $folder lock] [ended_pid]\n
    set code [catch {omniarc::build::library tt_1p20V_25C {sg13g2_absent_1} $folder 1 test} message]
    list $code [string match OMNIARC-* $message] [file exists [file join $folder lock]]
} -result {1 1 0}

# ------------------------------------------------------------------------------
# Written in place by rename
# ------------------------------------------------------------------------------

test cache-5.1 {a library is written whole and leaves no temporary file} -body {
    set folder [file join $scratch written]
    set path   [file join $folder sample.lib]
    omniarc::liberty_write::write $sample_library $path
    write_text $path "old text\n"
    omniarc::liberty_write::write $sample_library $path
    list [glob -nocomplain -tails -directory $folder *] \
        [expr {[read_text $path] eq [omniarc::liberty_write::text $sample_library]}]
} -result {sample.lib 1}

file delete -force $scratch
cleanupTests
