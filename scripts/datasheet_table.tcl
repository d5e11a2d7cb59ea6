#!/usr/bin/env tclsh
# Datasheet electrical table

package require csv

set root [file normalize [file join [file dirname [info script]] ..]]
set run [file normalize [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $root build signoff sikbias]}]]
set datasheet [lindex $argv 1]
if {$datasheet ni {"" -}} {
    set datasheet [file normalize $datasheet]
}
set configs [lrange $argv 2 end]
if {[llength $configs] == 0} {
    set configs [list [file join $root signoff sikbias.limits.toml] [file join $root signoff sikbias.toml]]
}

proc fail {message} {
    puts stderr "datasheet_table: $message"
    exit 1
}

proc slurp {path} {
    if {![file readable $path]} {
        fail "missing $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Read the rows in the order the configuration lists them
set order {}
foreach config $configs {
    set text [slurp $config]
    set starts [regexp -all -inline -indices -line {^\[\[[a-z]+\]\]$} $text]
    lappend starts [list [string length $text] [string length $text]]
    for {set i 0} {$i < [llength $starts] - 1} {incr i} {
        set from [lindex $starts $i 0]
        if {[string range $text $from [expr {$from + 7}]] ne {[[spec]]}} {
            continue
        }
        set body [string range $text $from [expr {[lindex $starts [expr {$i + 1}] 0] - 1}]]
        set row {}
        foreach key {name about figure unit} {
            if {[regexp -line "^$key = \"(\[^\"\]*)\"" $body -> value]} {
                dict set row $key $value
            }
        }
        foreach key {min max} {
            if {[regexp -line "^$key = (\\S+)" $body -> value]} {
                dict set row $key $value
            }
        }
        dict set row stretch [regexp -line {^stretch = true} $body]
        if {![dict exists $row name] || ![dict exists $row figure]} {
            fail "a row in $config has no name or figure"
        }
        dict set rows [dict get $row name] $row
        lappend order [dict get $row name]
    }
}

# Read every value the run judged
set values {}
set lines [split [string trim [slurp [file join $run spec values.csv]]] \n]
if {[csv::split [lindex $lines 0]] ne {row where value unit netlist}} {
    fail "values.csv does not begin with row,where,value,unit,netlist"
}
foreach line [lrange $lines 1 end] {
    lassign [csv::split $line] name where value unit netlist
    if {![string is double -strict $value]} {
        fail "values.csv gives '$value' for $name at $where"
    }
    dict lappend values $name [list $where $value $netlist]
}

proc number {value} {
    set magnitude [expr {abs($value)}]
    if {$value == round($value) && $magnitude < 1e6} {
        return [format %d [expr {round($value)}]]
    }
    set digits [expr {max(0, 2 - int(floor(log10($magnitude))))}]
    return [format "%.${digits}f" $value]
}

proc limit {row} {
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    if {$unit eq " %"} {
        set unit %
    }
    set least [expr {[dict exists $row min] ? [dict get $row min] : ""}]
    set most [expr {[dict exists $row max] ? [dict get $row max] : ""}]
    if {$least ne "" && $most ne "" && $least == -$most} {
        return "within $most$unit"
    } elseif {$least ne "" && $most ne ""} {
        return "$least to $most$unit"
    } elseif {$least ne ""} {
        return "at least $least$unit"
    } elseif {$most ne ""} {
        return "at most $most$unit"
    }
    return "none"
}

proc source {netlists figure} {
    if {[string match model.* $figure]} {
        return "model"
    }
    set kinds [lsort -unique $netlists]
    if {$kinds eq {layout}} {
        return "extracted"
    }
    if {$kinds eq {schematic}} {
        return "schematic"
    }
    return [join $kinds " and "]
}

# Write the table
set table [list "| Row | Parameter | Min | Typ | Max | Unit | Limit | Source | Bench |" "|---|---|---|---|---|---|---|---|---|"]
set missing {}
foreach name $order {
    set row [dict get $rows $name]
    if {![dict exists $values $name]} {
        lappend missing $name
        continue
    }
    set entries [dict get $values $name]
    set sorted [lsort -real -index 1 $entries]
    lassign [lindex $sorted 0] lowWhere lowValue
    lassign [lindex $sorted end] highWhere highValue

    # Give a lone value in the typical column, with its conditions unless it is tt alone
    if {[llength $entries] == 1} {
        set low ""
        set high ""
        set typ [number $lowValue]
        if {$lowWhere ne "tt"} {
            append typ " ($lowWhere)"
        }
    } else {
        set low "[number $lowValue] ($lowWhere)"
        set high "[number $highValue] ($highWhere)"
        set typical [lsort -real -unique [lmap entry $entries {
            if {![regexp {^tt\M} [lindex $entry 0]]} continue
            lindex $entry 1
        }]]
        set typ ""
        if {[llength $typical] > 0} {
            set typ [number [lindex $typical 0]]
            if {[number [lindex $typical end]] ne $typ} {
                append typ " to [number [lindex $typical end]]"
            }
        }
    }
    set parameter [dict get $row about]
    if {[dict get $row stretch] && [limit $row] ne "none"} {
        append parameter " (stretch, gates nothing)"
    }
    set bench [lindex [split [dict get $row figure] .] 0]
    set netlists [lmap entry $entries {lindex $entry 2}]
    set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
    lappend table "| `$name` | $parameter | $low | $typ | $high | $unit | [limit $row] | [source $netlists [dict get $row figure]] | $bench |"
}
if {[llength $missing] > 0} {
    fail "no values in the run for [join $missing {, }]"
}

# Print the table, or put it between the markers of the datasheet
if {$datasheet in {"" -}} {
    puts [join $table \n]
    exit 0
}
set begin "<!-- electrical table: begin -->"
set end "<!-- electrical table: end -->"
set text [slurp $datasheet]
set from [string first $begin $text]
set to [string first $end $text]
if {$from < 0 || $to < $from} {
    fail "$datasheet has no pair of table markers"
}
set text "[string range $text 0 [expr {$from + [string length $begin] - 1}]]\n[join $table \n]\n[string range $text $to end]"
set channel [open $datasheet w]
puts -nonewline $channel $text
close $channel
puts "datasheet_table: [expr {[llength $table] - 2}] rows from $run written into $datasheet"
