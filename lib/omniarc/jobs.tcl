# ------------------------------------------------------------------------------
# jobs.tcl  Worker pool of ngspice sessions
# ------------------------------------------------------------------------------

namespace eval omniarc::jobs {
    variable state   [dict create]
    variable running [dict create]
    variable output
    array set output {}
}

proc omniarc::jobs::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count]} {
        return 1
    }
    return $count
}

# ------------------------------------------------------------------------------
# Pool
# ------------------------------------------------------------------------------

# Each job is a dict {id run_dir deck inputs spiceinit}, with an optional
# progress {corner cell unit points} for its line on stderr. The result of
# each id is a dict {lines cached status seconds}, where lines are the kept
# printed lines, status is ok or the reason that ngspice failed, and seconds
# is the wall time of the session.
proc omniarc::jobs::run {jobs cache_dir {workers 0}} {
    variable state
    if {$workers <= 0} {
        set workers [cores]
    }
    set state [dict create queue {} running 0 results {} done 0 total [llength $jobs]]

    # cache look-up
    foreach job $jobs {
        set key [omniarc::ngspice::cache_key [dict get $job deck] \
                     [dict get $job inputs] [dict get $job spiceinit]]
        dict set job key $key
        set hit [omniarc::ngspice::cache_get $cache_dir $key [dict get $job id]]
        if {[llength $hit] > 0} {
            set result [dict create lines [lindex $hit 1] cached 1 status ok seconds 0.0]
            dict set state results [dict get $job id] $result
            dict incr state done
            puts stderr [progress_line [progress $job] [dict get $state done] \
                             [dict get $state total] $result]
        } else {
            dict lappend state queue $job
        }
    }

    # sessions side by side
    while {[dict get $state running] < $workers && [llength [dict get $state queue]] > 0} {
        start_next $cache_dir
    }
    while {[dict get $state running] > 0} {
        vwait omniarc::jobs::state
    }
    return [dict get $state results]
}

proc omniarc::jobs::start_next {cache_dir} {
    variable state
    set queue [dict get $state queue]
    if {[llength $queue] == 0} {
        return
    }
    set job [lindex $queue 0]
    dict set state queue [lrange $queue 1 end]

    set deck [omniarc::ngspice::prepare [dict get $job run_dir] [dict get $job deck] \
                  [dict get $job spiceinit]]
    set command [list env -C [dict get $job run_dir]]
    foreach {name value} [omniarc::ngspice::environment] {
        lappend command $name=$value
    }
    lappend command ngspice -b [file tail $deck]
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0 -buffering full

    # The job and its output are kept by channel, so that the handler script
    # stays short however much ngspice prints.
    variable running
    variable output
    dict set job started [clock milliseconds]
    dict set running $channel $job
    set output($channel) ""
    dict incr state running
    fileevent $channel readable [list omniarc::jobs::collect $channel $cache_dir]
}

proc omniarc::jobs::collect {channel cache_dir} {
    variable state
    variable running
    variable output
    append output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    set job [dict get $running $channel]
    dict unset running $channel
    dict set job output $output($channel)
    unset output($channel)

    # finished session
    fconfigure $channel -blocking 1
    set status ok
    if {[catch {close $channel} message]} {
        set status "ngspice exited with an error: [lindex [split $message \n] end]"
    }
    set log [file join [dict get $job run_dir] ngspice.log]
    set handle [open $log w]
    puts -nonewline $handle [dict get $job output]
    close $handle

    set lines [omniarc::ngspice::relevant [dict get $job output]]
    if {$status eq "ok" && [omniarc::ngspice::complete $lines]} {
        omniarc::ngspice::cache_put $cache_dir [dict get $job key] $lines
    }
    set seconds [expr {([clock milliseconds] - [dict get $job started]) / 1000.0}]
    set result [dict create lines $lines cached 0 status $status seconds $seconds]
    dict set state results [dict get $job id] $result
    dict incr state running -1
    dict incr state done
    puts stderr [progress_line [progress $job] [dict get $state done] [dict get $state total] $result]
    start_next $cache_dir
}

# ------------------------------------------------------------------------------
# Progress
# ------------------------------------------------------------------------------

# A job without progress gets what its id tells: ids look like CELL/confirm,
# CELL/tables/UNIT and CELL/zcap.
proc omniarc::jobs::progress {job} {
    if {[dict exists $job progress]} {
        return [dict get $job progress]
    }
    set parts [split [dict get $job id] /]
    set unit  [expr {[llength $parts] > 1 ? [lindex $parts end] : ""}]
    return [dict create corner "" cell [lindex $parts 0] unit $unit points ""]
}

# One line a session, in columns: corner, cell, unit, sessions done of all,
# points and seconds, or cached for a session that the cache served.
proc omniarc::jobs::progress_line {progress done total result} {
    set points [dict get $progress points]
    set width  [expr {2 * [string length $total] + 1}]
    set time   [expr {[dict get $result cached] ? "cached"
                      : [format "%.1f s" [dict get $result seconds]]}]
    return [format "omniarc-scan: %-12s  %-16s %-14s %*s sessions %11s %8s" \
                [dict get $progress corner] [dict get $progress cell] [dict get $progress unit] \
                $width $done/$total [expr {$points eq "" ? "" : "$points points"}] $time]
}

# ------------------------------------------------------------------------------
# Hold on the build folder
# ------------------------------------------------------------------------------

# The lock is created only when it does not exist, and holds the pid of the
# build. A lock whose process no longer runs is taken over.
proc omniarc::jobs::hold {folder} {
    file mkdir $folder
    set path [file join $folder lock]
    for {set try 0} {$try < 3} {incr try} {
        if {![catch {open $path {WRONLY CREAT EXCL}} handle]} {
            puts $handle [pid]
            close $handle
            return $path
        }
        set owner [lock_owner $path]
        if {$owner ne "" && [file isdirectory /proc/$owner]} {
            error "OMNIARC-508 build folder $folder is held by process $owner, which still\
                   runs (lock $path)"
        }
        file delete $path
    }
    error "OMNIARC-509 build folder $folder: lock $path not created: $handle"
}

# A lock is released only by the process that it names.
proc omniarc::jobs::release {path} {
    if {[lock_owner $path] eq [pid]} {
        file delete $path
    }
}

proc omniarc::jobs::lock_owner {path} {
    if {[catch {open $path} handle]} {
        return ""
    }
    set owner [string trim [read $handle]]
    close $handle
    return [expr {[regexp {^[0-9]+$} $owner] ? $owner : ""}]
}
