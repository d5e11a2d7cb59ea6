# Datasheet tables from a sign-off run

package require csv

namespace eval datasheet {
    variable powerCorners {tt slow fast}

    # Rows that gave no value in the run and stand in the pending list, set by acceptUnmeasured
    variable unmeasured {}

    # Rows of the README's key-parameter table, with their short names
    variable keyRows {
        trim_27c "Unit current at 27 C after trim, high mode"
        trim_27c_low "Unit current at 27 C after trim, low mode"
        trim_temperature "Unit current after trim at -40 and 85 C, error against 1.00 mA x T / 300 K"
        unit_sigma "Unit-to-unit sigma, mean of 30 mismatch samples"
        mode_match "Low mode against high mode"
        baseline_z "Base-line impedance, DC to 5 MHz"
        servo_pm "Servo phase margin"
        settle_mode "Settling after a mode change"
        supply_current "VDD current, high mode, tt"
    }

    # Corner tables of the datasheet: label, bench, figure and unit
    variable baseLineFigures {
        "BL, largest from DC to 5 MHz" zbl z_max_ohm ohm
        "BL at 5 MHz" zbl z_5mhz_ohm ohm
        "BASE0, least from DC to 5 MHz" zbl z_base_min_kohm kOhm
        "BASE0, largest from DC to 5 MHz" zbl z_base_max_kohm kOhm
    }
    # Stretch rows with a condition outside the sign-off corners where they miss, and what the verdict says of it
    variable stretchNotes {
        baseline_z_stretch "`baseline_z_stretch` is read at code 16 alone, and it fails at the slow process moved to 85 C and 3.0 V at the code that the trim picks there (the datasheet's \"Base line and base node\")."
    }
    variable rfFigures {
        "RFIN conductance, high mode" rf g_high_ms mS
        "RFIN capacitance, high mode" rf c_high_pf pF
        "RFIN conductance, low mode" rf g_low_ms mS
        "RFIN capacitance, low mode" rf c_low_pf pF
        "Transducer gain, high mode" rf gain_high_db dB
        "Transducer gain, low mode" rf gain_low_db dB
        "Lowest RFIN conductance from 0.1 to 10 GHz, high mode" rf g_least_high_ms mS
        "The same, low mode" rf g_least_low_ms mS
    }
}

proc datasheet::slurp {path} {
    if {![file readable $path]} {
        error "missing $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Split a TOML file into its [[kind]] tables
proc datasheet::tables {text kind} {
    set starts [regexp -all -inline -indices -line {^\[\[[a-z]+\]\]$} $text]
    lappend starts [list [string length $text] [string length $text]]
    set bodies {}
    for {set i 0} {$i < [llength $starts] - 1} {incr i} {
        set from [lindex $starts $i 0]
        set header [string range $text $from [lindex $starts $i 1]]
        if {$header ne "\[\[$kind\]\]"} {
            continue
        }
        lappend bodies [string range $text $from [expr {[lindex $starts [expr {$i + 1}] 0] - 1}]]
    }
    return $bodies
}

# Rows in the order the configurations list them; the first file holds the specification's
proc datasheet::readRows {configs} {
    set rows [dict create]
    set order {}
    set origin 0
    foreach config $configs {
        foreach body [datasheet::tables [datasheet::slurp $config] spec] {
            set row [dict create origin $origin]
            foreach key {name about figure unit} {
                if {[regexp -line "^$key = \"(\[^\"\]*)\"" $body -> value]} {
                    dict set row $key $value
                }
            }
            foreach key {min max} {
                if {[regexp -line "^$key = (\\S+)" $body -> value]} {
                    if {![string is double -strict $value]} {
                        error "row [dict get $row name] in $config has $key '$value'"
                    }
                    dict set row $key $value
                }
            }
            dict set row stretch [regexp -line {^stretch = true} $body]
            if {![dict exists $row name] || ![dict exists $row figure]} {
                error "a row in $config has no name or figure"
            }
            dict set rows [dict get $row name] $row
            lappend order [dict get $row name]
        }
        incr origin
    }
    return [list $rows $order]
}

# Supply, collector supply and temperature of each corner
proc datasheet::readCorners {configs} {
    set corners [dict create]
    foreach config $configs {
        foreach body [datasheet::tables [datasheet::slurp $config] corner] {
            if {![regexp -line {^name = "([^"]+)"} $body -> name]
                    || ![regexp -line {^vdd = (\S+)} $body -> vdd]
                    || ![regexp -line {^temp = (\S+)} $body -> temp]
                    || ![regexp -line {^params = \{.*\mvcc = ([0-9.eE+-]+)} $body -> vcc]} {
                error "a corner in $config lacks its name, vdd, temp or vcc"
            }
            dict set corners $name [dict create vdd $vdd temp $temp vcc $vcc]
        }
    }
    return $corners
}

# Every value the run judged, by row
proc datasheet::readValues {run} {
    set values [dict create]
    set lines [split [string trim [datasheet::slurp [file join $run spec values.csv]]] \n]
    if {[csv::split [lindex $lines 0]] ne {row where value unit netlist}} {
        error "values.csv does not begin with row,where,value,unit,netlist"
    }
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        lassign $fields name where value unit netlist
        if {[llength $fields] != 5 || ![datasheet::isNumber $value]} {
            error "values.csv gives '$value' for $name at $where"
        }
        dict lappend values $name [list $where $value $netlist]
    }
    return $values
}

# Log of one bench run: run.log for a deck, command.log for a command bench
proc datasheet::benchLog {run bench corner} {
    set folder [file join $run spec $bench $corner]
    set logs [lmap name {run.log command.log} {
        expr {[file exists [file join $folder $name]] ? [file join $folder $name] : [continue]}
    }]
    if {[llength $logs] != 1} {
        error "missing [file join $folder run.log] (or command.log)"
    }
    return [lindex $logs 0]
}

# Every value of a figure that a bench printed as NAME = VALUE at one corner
proc datasheet::benchValues {run bench corner name} {
    set log [datasheet::benchLog $run $bench $corner]
    set found [regexp -all -inline -line "^$name = (\\S+)\$" [datasheet::slurp $log]]
    if {[llength $found] == 0} {
        error "$log has no $name"
    }
    set values {}
    foreach {line value} $found {
        if {![datasheet::isNumber $value]} {
            error "$log gives '$value' for $name"
        }
        lappend values $value
    }
    return $values
}

# The same for a figure printed exactly once
proc datasheet::benchFigure {run bench corner name} {
    set values [datasheet::benchValues $run $bench $corner $name]
    if {[llength $values] != 1} {
        error "[datasheet::benchLog $run $bench $corner] holds [llength $values] values of $name, not one"
    }
    return [lindex $values 0]
}

# Figures of a bench at each corner, each cell the range of what the bench printed
proc datasheet::cornerTable {run figures} {
    variable powerCorners
    set table [list "| Figure | [join $powerCorners { | }] |" "|---|[string repeat ---| [llength $powerCorners]]"]
    foreach {label bench name unit} $figures {
        set cells [list $label]
        foreach corner $powerCorners {
            set values [lsort -real [datasheet::benchValues $run $bench $corner $name]]
            set least [datasheet::figure [lindex $values 0]]
            set most [datasheet::figure [lindex $values end]]
            lappend cells [expr {$least eq $most ? "$least $unit" : "$least to $most $unit"}]
        }
        lappend table "| [join $cells { | }] |"
    }
    return $table
}

proc datasheet::number {value} {
    set magnitude [expr {abs($value)}]
    if {$value == round($value) && $magnitude < 1e6} {
        return [format %d [expr {round($value)}]]
    }
    set digits [expr {max(0, 2 - int(floor(log10($magnitude))))}]
    return [format "%.${digits}f" $value]
}

proc datasheet::signed {value} {
    set text [datasheet::number $value]
    if {$value > 0} {
        return "+$text"
    }
    return $text
}

# Errors in percent carry their sign
proc datasheet::shown {row value} {
    if {[dict exists $row unit] && [dict get $row unit] eq "%"} {
        return [datasheet::signed $value]
    }
    return [datasheet::number $value]
}

# Three significant digits, kept when they end in zeros
proc datasheet::figure {value} {
    if {$value == 0} {
        return 0
    }
    set digits [expr {max(0, 2 - int(floor(log10(abs($value)))))}]
    return [format "%.${digits}f" $value]
}

proc datasheet::isNumber {value} {
    return [expr {[string is double -strict $value] && ![string match -nocase *nan* $value]
        && ![string match -nocase *inf* $value]}]
}

proc datasheet::unitText {row} {
    set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
    return [expr {$unit in {"" %} ? $unit : " $unit"}]
}

proc datasheet::limit {row} {
    set unit [datasheet::unitText $row]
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

proc datasheet::source {netlists figure} {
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

# Distance of a value inside its nearest limit, negative when it misses
proc datasheet::margin {row value} {
    set margins {}
    if {[dict exists $row min]} {
        lappend margins [expr {$value - [dict get $row min]}]
    }
    if {[dict exists $row max]} {
        lappend margins [expr {[dict get $row max] - $value}]
    }
    if {[llength $margins] == 0} {
        return ""
    }
    return [tcl::mathfunc::min {*}$margins]
}

# A row with no value in the run may stand in the tables only where the pending list holds it,
# as NAME:spec:ROW; it is then shown as not measured, and any other missing row is an error
proc datasheet::acceptUnmeasured {order values pendingFile} {
    variable unmeasured
    set unmeasured {}
    set keys {}
    if {[file exists $pendingFile]} {
        foreach line [split [datasheet::slurp $pendingFile] \n] {
            if {[regexp {^\S+:spec:(\S+)} $line -> row]} {lappend keys $row}
        }
    }
    set missing {}
    foreach name $order {
        if {[dict exists $values $name]} continue
        if {$name in $keys} {
            lappend unmeasured $name
        } else {
            lappend missing $name
        }
    }
    if {[llength $missing] > 0} {
        error "no values in the run for [join $missing {, }]"
    }
    return $unmeasured
}

proc datasheet::entries {values name} {
    if {![dict exists $values $name]} {
        error "no values in the run for $name"
    }
    return [dict get $values $name]
}

# The entry nearest its limit, or the least one for a row without limits
proc datasheet::worst {row entries} {
    set best ""
    foreach entry $entries {
        set margin [datasheet::margin $row [lindex $entry 1]]
        if {$margin eq ""} {
            return [lindex [lsort -real -index 1 $entries] 0]
        }
        if {$best eq "" || $margin < $bestMargin} {
            set best $entry
            set bestMargin $margin
        }
    }
    return $best
}

proc datasheet::met {row entries} {
    set margin [datasheet::margin $row [lindex [datasheet::worst $row $entries] 1]]
    return [expr {$margin eq "" || $margin >= 0}]
}

proc datasheet::typical {entries} {
    set typical [lsort -real -unique [lmap entry $entries {
        if {![regexp {^tt\M} [lindex $entry 0]]} continue
        lindex $entry 1
    }]]
    if {[llength $typical] == 0} {
        return ""
    }
    set text [datasheet::number [lindex $typical 0]]
    if {[datasheet::number [lindex $typical end]] ne $text} {
        append text " to [datasheet::number [lindex $typical end]]"
    }
    return $text
}

# Datasheet's electrical table: least, typical and greatest value of every row
proc datasheet::electricalTable {rows order values} {
    set table [list "| Row | Parameter | Min | Typ | Max | Unit | Limit | Source | Bench |" "|---|---|---|---|---|---|---|---|---|"]
    set missing {}
    foreach name $order {
        set row [dict get $rows $name]
        if {$name in $datasheet::unmeasured} {
            set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
            set bench [lindex [split [dict get $row figure] .] 0]
            lappend table "| `$name` | [dict get $row about] | | not measured in every run, see `signoff/pending` | | $unit | [datasheet::limit $row] | | $bench |"
            continue
        }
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
            set typ [datasheet::number $lowValue]
            if {$lowWhere ne "tt"} {
                append typ " ($lowWhere)"
            }
        } else {
            set low "[datasheet::number $lowValue] ($lowWhere)"
            set high "[datasheet::number $highValue] ($highWhere)"
            set typ [datasheet::typical $entries]
        }
        set parameter [dict get $row about]
        if {[dict get $row stretch] && [datasheet::limit $row] ne "none"} {
            append parameter " (stretch, gates nothing)"
        }
        set bench [lindex [split [dict get $row figure] .] 0]
        set netlists [lmap entry $entries {lindex $entry 2}]
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        lappend table "| `$name` | $parameter | $low | $typ | $high | $unit | [datasheet::limit $row] | [datasheet::source $netlists [dict get $row figure]] | $bench |"
    }
    if {[llength $missing] > 0} {
        error "no values in the run for [join $missing {, }]"
    }
    return $table
}

# README's results: the worst value of each row, where it lies and its margin
proc datasheet::resultsTable {rows names values} {
    set table [list "| Row | Parameter | Limit | Worst | Where | Margin | Bench |" "|---|---|---|---|---|---|---|"]
    foreach name $names {
        set row [dict get $rows $name]
        if {$name in $datasheet::unmeasured} {
            set bench [lindex [split [dict get $row figure] .] 0]
            lappend table "| `$name` | [dict get $row about] | [datasheet::limit $row] | not measured in every run | | | $bench |"
            continue
        }
        set entries [datasheet::entries $values $name]
        lassign [datasheet::worst $row $entries] where value
        set unit [datasheet::unitText $row]
        set margin [datasheet::margin $row $value]
        set parameter [dict get $row about]
        if {[dict get $row stretch]} {
            append parameter " (stretch)"
        }
        if {$margin eq ""} {
            set sorted [lsort -real -index 1 $entries]
            set worst "[datasheet::shown $row [lindex $sorted 0 1]] to [datasheet::shown $row [lindex $sorted end 1]]$unit"
            set marginText ""
        } elseif {$margin < 0} {
            set worst "[datasheet::shown $row $value]$unit"
            set marginText "missed by [datasheet::number [expr {-$margin}]]$unit"
        } else {
            set worst "[datasheet::shown $row $value]$unit"
            set marginText "[datasheet::number $margin]$unit"
        }
        set bench [lindex [split [dict get $row figure] .] 0]
        lappend table "| `$name` | $parameter | [datasheet::limit $row] | $worst | $where | $marginText | $bench |"
    }
    return $table
}

# One paragraph: how many rows are met, each open row with its worst figure, and the stretch rows
proc datasheet::verdict {rows order values commit {notes {}}} {
    if {[llength $notes] % 2 != 0} {
        error "the stretch notes are no list of rows and sentences"
    }
    foreach {name note} $notes {
        if {![dict exists $rows $name] || ![dict get $rows $name stretch]} {
            error "the stretch note on $name names no stretch row of the configuration"
        }
    }
    set gating 0
    set met 0
    set open {}
    set stretchOpen {}
    set stretchCount 0
    set stretchCorners {}
    foreach name $order {
        set row [dict get $rows $name]
        if {[datasheet::limit $row] eq "none"} {
            continue
        }
        if {$name in $datasheet::unmeasured} {
            incr gating
            lappend open "`$name` not measured in every run"
            continue
        }
        set entries [datasheet::entries $values $name]
        set ok [datasheet::met $row $entries]
        lassign [datasheet::worst $row $entries] where value
        set figure "`$name` at [datasheet::shown $row $value][datasheet::unitText $row] ($where, limit [datasheet::limit $row])"
        if {[dict get $row stretch]} {
            incr stretchCount
            if {!$ok} {lappend stretchOpen $figure}
            foreach entry $entries {
                set corner [lindex $entry 0 0]
                if {$corner ni $stretchCorners} {lappend stretchCorners $corner}
            }
            continue
        }
        incr gating
        if {$ok} {
            incr met
        } else {
            lappend open $figure
        }
    }
    set text "In the sign-off run on commit $commit, $met of the $gating rows that gate the sign-off are met"
    if {[llength $open] == 0} {
        append text ", and none is open."
    } else {
        append text ". Open: [join $open {; }]."
    }
    if {[llength $stretchOpen] == 0} {
        if {$stretchCount == 1} {
            append text " The stretch row, which gates nothing, is met at [datasheet::series $stretchCorners]."
        } else {
            append text " The $stretchCount stretch rows, which gate nothing, are met at [datasheet::series $stretchCorners]."
        }
    } else {
        append text " Stretch rows missed: [join $stretchOpen {; }]."
    }
    foreach {name note} $notes {
        append text " $note"
    }
    return [list $text]
}

# Words joined as "a, b and c"
proc datasheet::series {words} {
    if {[llength $words] < 2} {
        return [join $words]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

# README's key parameters: the corners, then chosen rows as least, typical and greatest
proc datasheet::keyTable {rows values corners keyRows} {
    if {[llength $keyRows] % 2 != 0} {
        error "the key parameters are no list of rows and labels"
    }
    set table [list "| Parameter | Min | Typ | Max | Unit |" "|---|---|---|---|---|"]
    foreach {key label unit} {vdd "Supply VDD" V vcc "Collector supply VCC, through the choke" V temp "Temperature" C} {
        set numbers [lsort -real [lmap corner [dict keys $corners] {dict get $corners $corner $key}]]
        set typical [dict get $corners tt $key]
        set least [lindex $numbers 0]
        set most [lindex $numbers end]
        if {$least == $most} {
            lappend table "| $label | | $typical | | $unit |"
        } else {
            lappend table "| $label | $least | $typical | $most | $unit |"
        }
    }
    foreach {name label} $keyRows {
        if {![dict exists $rows $name]} {
            error "the key parameter $name is no row of the configuration"
        }
        set entries [datasheet::entries $values $name]
        set sorted [lsort -real -index 1 $entries]
        set unit [expr {[dict exists [dict get $rows $name] unit] ? [dict get $rows $name unit] : ""}]
        if {[llength $entries] == 1} {
            lappend table "| $label | | [datasheet::number [lindex $sorted 0 1]] | | $unit |"
        } else {
            lappend table "| $label | [datasheet::number [lindex $sorted 0 1]] | [datasheet::typical $entries] | [datasheet::number [lindex $sorted end 1]] | $unit |"
        }
    }
    return $table
}

# DC power of the macro from VDD and of the stage from VCC, in each mode at each corner
proc datasheet::power {run corners} {
    variable powerCorners
    set result [dict create]
    foreach corner $powerCorners {
        if {![dict exists $corners $corner]} {
            error "the corner table has no $corner"
        }
        set vdd [dict get $corners $corner vdd]
        set vcc [dict get $corners $corner vcc]
        set figures [dict create]
        foreach name {idd_high_ma idd_low_ma icc_high_ma icc_low_ma} {
            set value [datasheet::benchFigure $run macro $corner $name]
            if {$value <= 0} {
                error "macro.$name at $corner is $value, not a current drawn"
            }
            dict set figures $name $value
        }
        set entry [dict create vdd $vdd vcc $vcc]
        foreach mode {high low} {
            set macro [expr {[dict get $figures idd_${mode}_ma] * $vdd}]
            set stage [expr {[dict get $figures icc_${mode}_ma] * $vcc}]
            dict set entry idd_$mode [dict get $figures idd_${mode}_ma]
            dict set entry icc_$mode [dict get $figures icc_${mode}_ma]
            dict set entry macro_$mode $macro
            dict set entry stage_$mode $stage
            dict set entry total_$mode [expr {$macro + $stage}]
        }
        dict set entry saved [expr {100 * (1 - [dict get $entry total_low] / [dict get $entry total_high])}]
        dict set entry stage_saved [expr {100 * (1 - [dict get $entry stage_low] / [dict get $entry stage_high])}]
        dict set entry macro_share_low [expr {100 * [dict get $entry macro_low] / [dict get $entry total_low]}]
        dict set result $corner $entry
    }
    return $result
}

proc datasheet::powerTable {power} {
    set table [list "| Corner | VDD, VCC | Macro, high mode | Macro, low mode | Stage, high mode | Stage, low mode | Total, high and low mode | Saved by the mode switch | Stage alone saves | Macro share, low mode |" \
        "|---|---|---|---|---|---|---|---|---|---|"]
    dict for {corner entry} $power {
        set cells [list $corner "[dict get $entry vdd] V, [dict get $entry vcc] V"]
        foreach {kind current} {macro idd stage icc} {
            foreach mode {high low} {
                lappend cells "[datasheet::figure [dict get $entry ${kind}_$mode]] mW ([datasheet::figure [dict get $entry ${current}_$mode]] mA)"
            }
        }
        lappend cells "[datasheet::figure [dict get $entry total_high]] and [datasheet::figure [dict get $entry total_low]] mW"
        foreach key {saved stage_saved macro_share_low} {
            lappend cells "[format %.1f [dict get $entry $key]]%"
        }
        lappend table "| [join $cells { | }] |"
    }
    return $table
}

# The report that make yield writes, checked for its figures and set in a code block
proc datasheet::yieldBlock {path} {
    set text [string trim [datasheet::slurp $path]]
    foreach pattern {{^Trimmed yield on the model, \d+ parts$} {^run: .+ on commit [0-9a-f]+} {^yield = [0-9.]+% }} {
        if {![regexp -line $pattern $text]} {
            error "$path is no report of make yield (no line like '$pattern')"
        }
    }
    return [list "```" {*}[split $text \n] "```"]
}

# Put lines between a pair of markers, which must each be there exactly once
proc datasheet::replace {text marker lines} {
    set begin "<!-- $marker: begin -->"
    set end "<!-- $marker: end -->"
    set from [string first $begin $text]
    set to [string first $end $text]
    if {$from < 0 || $to < $from || [string first $begin $text [expr {$from + 1}]] >= 0
            || [string first $end $text [expr {$to + 1}]] >= 0} {
        error "no single pair of markers '$marker'"
    }
    return "[string range $text 0 [expr {$from + [string length $begin] - 1}]]\n[join $lines \n]\n[string range $text $to end]"
}
