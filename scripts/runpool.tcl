# Runs of the block runner, a few at once

namespace eval runpool {
    variable queue {}
    variable running 0
    variable results {}
    variable limit 1
    variable report {}
    variable output
    array set output {}
    variable done 0
}

# Run each command of the list with at most JOBS at once
# Returns a list of {status output} in the order of the commands, status ok or failed.
# REPORT, if given, is called with the index and status of each run as it ends.
proc runpool::run {jobs commands {reportCommand {}}} {
    variable queue
    variable running 0
    variable results {}
    variable limit $jobs
    variable report $reportCommand
    set queue {}
    set index 0
    foreach command $commands {
        lappend queue [list $index $command]
        lappend results {}
        incr index
    }
    if {[llength $queue] == 0} {return {}}
    runpool::startNext
    vwait ::runpool::done
    return $results
}

proc runpool::startNext {} {
    variable queue
    variable running
    variable limit
    variable output
    variable done
    while {$running < $limit && [llength $queue] > 0} {
        lassign [lindex $queue 0] index command
        set queue [lrange $queue 1 end]
        set channel [open "|[list {*}$command] 2>@1" r]
        fconfigure $channel -blocking 0
        set output($channel) ""
        fileevent $channel readable [list runpool::collect $channel $index]
        incr running
    }
    if {$running == 0 && [llength $queue] == 0} {set done 1}
}

proc runpool::collect {channel index} {
    variable running
    variable results
    variable report
    variable output
    append output($channel) [read $channel]
    if {![eof $channel]} {return}
    fconfigure $channel -blocking 1
    set status ok
    if {[catch {close $channel}]} {set status failed}
    lset results $index [list $status $output($channel)]
    unset output($channel)
    if {$report ne ""} {{*}$report $index $status}
    incr running -1
    runpool::startNext
}
