#!/usr/bin/env tclsh
# Whole macro at the crossings

set root [file normalize [file dirname [file dirname [info script]]]]
cd $root
set jobs 4
if {[info exists ::env(JOBS)] && $::env(JOBS) ne ""} {set jobs $::env(JOBS)}
set config signoff/crossings/sikbias_crossings.toml
set out build/crossings
set benches {loop macro zbl startup toggle}

# Crossings by temperature, each at both supply ends
# The temperature is set with --at as well, because some rows move their corner to the other end.
set groups {
    cold -40 {ss_wcs_cold ss_bcs_cold ff_wcs_cold}
    hot   85 {ff_bcs_hot ss_bcs_hot ff_wcs_hot}
}
set crossings {ss_wcs_cold ff_bcs_hot ss_bcs_cold ss_bcs_hot ff_wcs_cold ff_wcs_hot}

proc fail {message} {
    puts stderr "crossings: $message"
    exit 1
}

proc slurp {path} {
    if {[catch {open $path} channel]} {fail "can't read $path"}
    set text [read $channel]
    close $channel
    return $text
}

# Run each group
file mkdir $out
set unmeasured {}
set stopped {}
foreach {group temp corners} $groups {
    puts "crossings: $benches at [join $corners {, }], $temp C, 3.0 and 3.6 V"
    set command [list signoff sim -j $jobs $config {*}$benches --corner [join $corners ,] \
        --at temp=$temp --at vdd=3.0,3.6 --samples 0 --out $out/$group]
    # signoff sim exits 1 when a row misses, which rows that hold at tt alone always do
    # here; any other failure, and any run that gave no value, stops the crossings run
    if {[catch {exec {*}$command >$out/$group.log 2>@1} message options]} {
        set code [dict get $options -errorcode]
        set log [slurp $out/$group.log]
        if {[lindex $code 0] ne "CHILDSTATUS" || [lindex $code 2] != 1
                || ![regexp -line {^row \S+, missed } $log]} {
            fail "signoff sim failed for the $group crossings, see $out/$group.log ($message)"
        }
        # A run that stopped leaves its rows unmeasured there: the run goes on to write the
        # table of what was measured, lists the stopped runs under it and then fails
        foreach line [regexp -all -inline -line {^row \S+, not measured.*$} $log] {
            lappend unmeasured "$group: $line"
        }
    }
    foreach run_log [lsort [glob -nocomplain $out/$group/spec/*/*/run.log $out/$group/spec/*/*/command.log]] {
        if {[regexp -nocase -line {^.*timestep too small.*$} [slurp $run_log] line]} {
            lappend stopped [list $run_log [string trim $line]]
        }
    }
    if {![file exists $out/$group/spec/values.csv]} {fail "no values from the $group crossings"}
}

# Read the rows' limits and corners
set limits [dict create]
foreach file {signoff/sikbias.limits.toml signoff/sikbias.toml} {
    foreach block [lrange [split [string map {{[[spec]]} \x01} [slurp $file]] \x01] 1 end] {
        set block [lindex [split [string map {{[[} \x02} $block] \x02] 0]
        if {![regexp -line {^name = "([^"]+)"} $block -> name]} {fail "a row of $file has no name"}
        set row [dict create min "" max "" corners ""]
        foreach key {min max} {
            if {[regexp -line "^$key = (\\S+)" $block -> value]} {dict set row $key $value}
        }
        if {[regexp -line {^corners = \[(.*)\]} $block -> list]} {
            dict set row corners [string map {\" "" , " "} $list]
        }
        dict set limits $name $row
    }
}

# Collect every value by row and crossing
set values [dict create]
set units [dict create]
set order {}
foreach {group temp corners} $groups {
    set lines [split [string trim [slurp $out/$group/spec/values.csv]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {fail "unexpected header in $out/$group/spec/values.csv"}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {fail "can't parse '$line'"}
        lassign $fields name where value unit
        set crossing [lindex $where 0]
        if {$crossing ni $crossings} {fail "unknown crossing in '$line'"}
        if {![string is double -strict $value]} {fail "no number in '$line'"}
        if {![dict exists $limits $name]} {fail "row $name is in no configuration"}
        if {$name ni $order} {lappend order $name}
        dict lappend values $name $crossing $value
        dict set units $name $unit
    }
}

# Tabulate least and greatest, and judge each crossing
set header "| Row | Limit |"
set rule "|---|---|"
foreach crossing $crossings {
    append header " $crossing |"
    append rule "---|"
}
set table [list $header $rule]
set misses 0
foreach name $order {
    set row [dict get $limits $name]
    set low [dict get $row min]
    set high [dict get $row max]
    set limit [string trim "[expr {$low ne "" ? "min $low" : ""}] [expr {$high ne "" ? "max $high" : ""}]"]
    set tt [expr {[dict get $row corners] eq "tt"}]
    set line "| $name | $limit [dict get $units $name][expr {$tt ? ", tt alone" : ""}] |"
    foreach crossing $crossings {
        set found {}
        foreach {where value} [dict get $values $name] {
            if {$where eq $crossing} {lappend found $value}
        }
        if {$found eq ""} {
            append line " |"
            continue
        }
        set least [tcl::mathfunc::min {*}$found]
        set greatest [tcl::mathfunc::max {*}$found]
        set cell [format %.4g $least]
        if {$greatest != $least} {append cell " to [format %.4g $greatest]"}
        set missed [expr {($low ne "" && $least < $low) || ($high ne "" && $greatest > $high)}]
        if {$missed && !$tt} {
            append cell " (missed)"
            incr misses
        }
        append line " $cell |"
    }
    lappend table $line
}

# Add the figures that the benches print and no row judges: the loop's crossover,
# and the delay from MODE's edge to half the final current of the units that switch
foreach {bench figure label unit} {
    loop crossover_mhz "loop crossover" MHz
    macro mode_delay_us "mode delay, both edges" us
} {
    set line "| $label, no row | $unit |"
    foreach crossing $crossings {
        set found {}
        foreach {group temp corners} $groups {
            # A plain deck leaves run.log, a command bench (loop) command.log
            foreach log [glob -nocomplain $out/$group/spec/$bench/${crossing}_*/run.log \
                    $out/$group/spec/$bench/${crossing}_*/command.log] {
                if {[lsearch -index 0 $stopped $log] >= 0} continue
                foreach {match value} [regexp -all -inline -line "^$figure = (\\S+)" [slurp $log]] {
                    if {![string is double -strict $value]} {fail "no number for $figure in $log"}
                    lappend found $value
                }
            }
        }
        if {$found eq ""} {fail "no $figure at $crossing"}
        append line " [format %.3g [tcl::mathfunc::min {*}$found]] to [format %.3g [tcl::mathfunc::max {*}$found]] |"
    }
    lappend table $line
}

# Report
set report [join $table \n]
set channel [open $out/crossings.md w]
puts $channel $report
close $channel
puts $report
puts "crossings: $misses missed figures outside the rows held at tt alone; table in $out/crossings.md"
if {[llength $stopped] || [llength $unmeasured]} {
    set lines [list "" "Runs that stopped before their end, whose figures are not in the table:" ""]
    foreach entry $stopped {
        lassign $entry run_log line
        lappend lines "- [file tail [file dirname [file dirname $run_log]]] [file tail [file dirname $run_log]]: $line"
    }
    set channel [open $out/crossings.md a]
    puts $channel [join $lines \n]
    close $channel
    puts [join $lines \n]
    fail "[llength $stopped] runs stopped and [llength $unmeasured] rows were not measured in every run"
}
