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

# Each job is a dict {id run_dir deck inputs spiceinit}. The result of each
# id is a dict {lines cached status seconds}, where lines are the kept printed
# lines, status is ok or the reason that ngspice failed, and seconds is the
# wall time of the session.
proc omniarc::jobs::run {jobs cache_dir {workers 0}} {
    variable state
    if {$workers <= 0} {
        set workers [cores]
    }
    set state [dict create queue {} running 0 results {} done 0]

    # cache look-up
    foreach job $jobs {
        set key [omniarc::ngspice::cache_key [dict get $job deck] \
                     [dict get $job inputs] [dict get $job spiceinit]]
        dict set job key $key
        set hit [omniarc::ngspice::cache_get $cache_dir $key]
        if {[llength $hit] > 0} {
            dict set state results [dict get $job id] \
                [dict create lines [lindex $hit 1] cached 1 status ok seconds 0.0]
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
    if {$status eq "ok"} {
        omniarc::ngspice::cache_put $cache_dir [dict get $job key] $lines
    }
    set seconds [expr {([clock milliseconds] - [dict get $job started]) / 1000.0}]
    dict set state results [dict get $job id] \
        [dict create lines $lines cached 0 status $status seconds $seconds]
    dict incr state running -1
    dict incr state done
    start_next $cache_dir
}
