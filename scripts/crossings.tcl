#!/usr/bin/env tclsh
# Block benches at the crossings

set root [file normalize [file dirname [file dirname [info script]]]]
set jobs 4
if {[info exists ::env(JOBS)] && $::env(JOBS) ne ""} {set jobs $::env(JOBS)}

# Shortest bench of each block
set benches {
    ptat_core    ptat_startup
    ptat_trim    ptat_codes
    bias_mirror  mirror_ratio
    servo_amp    servo_amp
    follower     follower_impedance
    servo_loop   servo_loop
    replica_load replica_buffer
    unit_switch  switch_unit
    array_core   array_mismatch
}

# Crossings of process, passives, temperature and supply
set crossings {
    slow_cold_high  slow   -40 3.6
    fast_hot_low    fast    85 3.0
    ss_bcs_cold     ss_bcs -40 3.0
    ss_bcs_hot      ss_bcs  85 3.0
    ff_wcs_cold     ff_wcs -40 3.6
    ff_wcs_hot      ff_wcs  85 3.6
}

# Queue every run
set queue {}
foreach {crossing corner temp vdd} $crossings {
    foreach {block bench} $benches {
        lappend queue [list $crossing $block $bench $corner $temp $vdd]
    }
}
set total [llength $queue]
set running 0
set failed 0
set results [dict create]

proc finish {channel job} {
    global running failed results
    append ::runOutput($channel) [read $channel]
    if {![eof $channel]} {return}
    fconfigure $channel -blocking 1
    set status ok
    if {[catch {close $channel} message]} {
        set status failed
        incr failed
    }
    lassign $job crossing block bench
    dict set results $crossing $block [list $bench $status $::runOutput($channel)]
    puts "crossings: $crossing $bench $status"
    unset ::runOutput($channel)
    incr running -1
    startNext
}

proc startNext {} {
    global queue running jobs root
    while {$running < $jobs && [llength $queue] > 0} {
        set job [lindex $queue 0]
        set queue [lrange $queue 1 end]
        lassign $job crossing block bench corner temp vdd
        set deck [file join $root benches blocks $bench.sp]
        set channel [open "|tclsh [list [file join $root scripts blocksim.tcl]] [list $deck] $corner $temp $vdd 2>@1" r]
        fconfigure $channel -blocking 0
        set ::runOutput($channel) ""
        fileevent $channel readable [list finish $channel $job]
        incr running
    }
    if {$running == 0 && [llength $queue] == 0} {set ::done 1}
}

# Run them, a few at once
puts "crossings: $total runs, $jobs at once"
startNext
vwait ::done

# Write the summary, one line a figure
set summary [file join $root build crossings.txt]
set channel [open $summary w]
foreach {crossing corner temp vdd} $crossings {
    puts $channel "## $crossing ($corner, $temp C, $vdd V)"
    foreach {block bench} $benches {
        lassign [dict get $results $crossing $block] bench status output
        puts $channel "$block $bench: $status"
        foreach line [split $output \n] {
            if {[regexp {^\s*[A-Za-z_][A-Za-z0-9_]*\s*=\s*\S+} $line]} {
                puts $channel "    [string trim $line]"
            } elseif {$status ne "ok" && [string match blocksim:* $line]} {
                puts $channel "    $line"
            }
        }
    }
}
close $channel
puts "crossings: $failed of $total runs failed, summary in $summary"
if {$failed > 0} {exit 1}
