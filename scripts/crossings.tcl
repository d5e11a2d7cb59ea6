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

source [file join $root scripts runpool.tcl]

# Queue every run
set jobsList {}
set commands {}
foreach {crossing corner temp vdd} $crossings {
    foreach {block bench} $benches {
        lappend jobsList [list $crossing $block $bench]
        lappend commands [list tclsh [file join $root scripts blocksim.tcl] \
            [file join $root benches blocks $bench.sp] $corner $temp $vdd]
    }
}
set total [llength $commands]

proc report {index status} {
    lassign [lindex $::jobsList $index] crossing block bench
    puts "crossings: $crossing $bench $status"
}

# Run them, a few at once
puts "crossings: $total runs, $jobs at once"
set failed 0
set results [dict create]
foreach job $jobsList outcome [runpool::run $jobs $commands report] {
    lassign $job crossing block bench
    lassign $outcome status output
    if {$status ne "ok"} {incr failed}
    dict set results $crossing $block [list $bench $status $output]
}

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
