#!/usr/bin/env tclsh
# Mismatch bench with a base-current draw
#
# The kit draws emitter area alone, so its mismatch runs can't see beta mismatch.
# This run adds a seeded draw of 13% / sqrt(n) of each unit's and the replica's
# base current, through a current source at each base, to the mismatch bench.
# Usage: tclsh scripts/mismatch_beta.tcl ?CORNER ...?

set root [file normalize [file dirname [file dirname [info script]]]]
set samples 30
set jobs 4
if {[info exists ::env(SAMPLES)] && $::env(SAMPLES) ne ""} {set samples $::env(SAMPLES)}
if {[info exists ::env(JOBS)] && $::env(JOBS) ne ""} {set jobs $::env(JOBS)}
set corners $argv
if {[llength $corners] == 0} {set corners {tt slow}}

# Write the bench: the mismatch deck with a draw at every base
set source [open [file join $root benches mismatch.sp]]
set text [read $source]
close $source
set lines {}
foreach line [split $text \n] {
    if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> path]} {
        set line ".include [file normalize [file join $root benches $path]]"
    }
    lappend lines $line
}
set draws [list "" "* Base-current draws, 13% / sqrt(12) a unit, 13% / sqrt(24) for the replica"]
for {set unit 0} {$unit < 10} {incr unit} {
    set base [expr {$unit == 0 ? "base0" : "xdut.b$unit"}]
    lappend draws ".param draw$unit = agauss(0, 0.0375, 1)"
    lappend draws "bdraw$unit $base 0 i = {draw$unit} * (v(xdut.t$unit) - v($base)) / 68k"
}
lappend draws ".param drawr = agauss(0, 0.0265, 1)"
lappend draws "bdrawr xdut.br 0 i = {drawr} * (v(xdut.tr) - v(xdut.br)) / 34k"
set folder [file join $root build mismatch_beta]
file mkdir $folder
set deck [file join $folder mismatch_beta.sp]
set channel [open $deck w]
puts $channel [join [concat [list "[lindex $lines 0] with base-current draws"] $draws [lrange $lines 1 end]] \n]
close $channel

source [file join $root scripts runpool.tcl]

# Queue one run a sample and corner
set jobsList {}
set commands {}
foreach corner $corners {
    for {set seed 1} {$seed <= $samples} {incr seed} {
        lappend jobsList [list $corner $seed]
        lappend commands [list env MISMATCH=$seed tclsh [file join $root scripts blocksim.tcl] $deck $corner]
    }
}

proc report {index status} {
    lassign [lindex $::jobsList $index] corner seed
    puts "mismatch_beta: $corner sample $seed $status"
}

proc statistics {values} {
    set count [llength $values]
    set sum 0.0
    foreach value $values {set sum [expr {$sum + $value}]}
    set mean [expr {$sum / $count}]
    set square 0.0
    foreach value $values {set square [expr {$square + ($value - $mean) ** 2}]}
    set sigma [expr {$count > 1 ? sqrt($square / ($count - 1)) : 0.0}]
    return [list $count $mean $sigma]
}

# Run every sample
puts "mismatch_beta: $samples samples at [join $corners {, }], $jobs at once"
set failed 0
set results [dict create]
foreach job $jobsList outcome [runpool::run $jobs $commands report] {
    lassign $job corner seed
    lassign $outcome status output
    if {$status ne "ok"} {
        incr failed
        puts $output
        continue
    }
    foreach line [split $output \n] {
        if {[regexp {^(unit_sigma_pct|mean_vs_sense_pct|mean_vs_sense_low_pct) = (\S+)$} $line -> name value]} {
            dict lappend results $corner,$name $value
        }
    }
}

# Summarise each corner
set summary [open [file join $root build mismatch_beta.txt] w]
foreach corner $corners {
    foreach name {unit_sigma_pct mean_vs_sense_pct mean_vs_sense_low_pct} {
        if {![dict exists $results $corner,$name]} {
            puts "mismatch_beta: no $name at $corner"
            incr failed
            continue
        }
        lassign [statistics [dict get $results $corner,$name]] count mean sigma
        set line [format "%s %s: %d samples, mean %.3f, sigma %.3f, mean - 3 sigma %.3f, mean + 3 sigma %.3f" \
            $corner $name $count $mean $sigma [expr {$mean - 3 * $sigma}] [expr {$mean + 3 * $sigma}]]
        puts $line
        puts $summary $line
    }
}
close $summary
if {$failed > 0} {
    puts "mismatch_beta: $failed runs failed"
    exit 1
}
