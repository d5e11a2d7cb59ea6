#!/usr/bin/env tclsh
# Script tests

set here [file dirname [file normalize [info script]]]
set ::cases [file join $here cases]
set ::passed 0
set ::failed 0

# Run one check and report it
proc check {name script expected} {
    set status [catch {uplevel #0 $script} result]
    if {$status == 0 && $result eq $expected} {
        incr ::passed
        puts "pass: $name"
    } else {
        incr ::failed
        puts "FAIL: $name (got '$result', expected '$expected')"
    }
}

# Check that a script raises an error matching a pattern
proc checkError {name script pattern} {
    set status [catch {uplevel #0 $script} result]
    if {$status == 1 && [string match $pattern $result]} {
        incr ::passed
        puts "pass: $name"
    } else {
        incr ::failed
        puts "FAIL: $name (status $status, '$result', expected an error like '$pattern')"
    }
}

proc readCase {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

foreach file [lsort [glob -directory $here *_test.tcl]] {
    puts "running [file tail $file]"
    source $file
}

puts "$::passed passed, $::failed failed"
exit [expr {$::failed > 0}]
