# Yield library

source [file join [file dirname [info script]] trim_lib.tcl]

namespace eval yield {
    variable parts 1000
    variable seed 20261
    variable target 1000.0
    variable window27 4.0
    variable windowTemperature 10.0
    variable temperatures {-40 85}
}

proc yield::readText {path} {
    if {![file readable $path]} {error "yield: cannot read $path"}
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Figures of one mismatch sample: its model parameters and each unit against the replica
proc yield::readSample {run} {
    set parameters [dict create]
    foreach line [split [yield::readText [file join $run model_params.txt]] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {continue}
        dict set parameters [lindex $line 0] [lindex $line 1]
    }
    set record [dict create]
    foreach {name key} {reference iref_ua_16 sense sense_ratio feed feed_ratio offset servo_offset_mv} {
        if {![dict exists $parameters $key]} {error "yield: $run has no $key"}
        set value [dict get $parameters $key]
        if {![string is double -strict $value]} {error "yield: $key of $run is '$value'"}
        dict set record $name $value
    }
    set figures [dict create]
    foreach line [split [yield::readText [file join $run command.log]] \n] {
        if {[regexp {^unit_ratio_(\d) = (\S+)$} $line -> unit value]} {
            if {![string is double -strict $value]} {error "yield: unit_ratio_$unit of $run is '$value'"}
            dict set figures $unit $value
        }
    }
    set ratios {}
    for {set unit 0} {$unit < 10} {incr unit} {
        if {![dict exists $figures $unit]} {error "yield: $run printed no unit_ratio_$unit"}
        lappend ratios [dict get $figures $unit]
    }
    dict set record ratios $ratios
    return $record
}

proc yield::mean {values} {
    if {[llength $values] == 0} {error "yield: no values"}
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc yield::sigma {values} {
    if {[llength $values] < 2} {error "yield: a sigma needs two values or more"}
    set mean [yield::mean $values]
    set sum 0.0
    foreach value $values {set sum [expr {$sum + ($value - $mean) ** 2}]}
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

# Sigma of each block's deviation over the samples
proc yield::sigmas {records} {
    if {[llength $records] < 2} {error "yield: [llength $records] mismatch samples, two or more are needed"}
    set result [dict create]

    # The trim sees the reference through the sense copy, so the two are drawn as one, and the feed copy against it
    set senses {}
    set copies {}
    foreach record $records {
        lappend senses [expr {[dict get $record reference] * [dict get $record sense]}]
        lappend copies [expr {double([dict get $record feed]) / [dict get $record sense]}]
    }
    dict set result reference [expr {[yield::sigma $senses] / abs([yield::mean $senses])}]
    dict set result copy [expr {[yield::sigma $copies] / abs([yield::mean $copies])}]
    set offsets {}
    foreach record $records {lappend offsets [dict get $record offset]}
    dict set result offset_mv [yield::sigma $offsets]

    # Units about their own sample's mean, the replica from that mean less the units' share of it
    set units {}
    set means {}
    foreach record $records {
        set ratios [dict get $record ratios]
        set mean [yield::mean $ratios]
        lappend means [expr {1.0 / $mean - 1}]
        foreach ratio $ratios {lappend units [expr {$ratio / $mean - 1}]}
    }
    set unit [yield::sigma $units]
    dict set result unit $unit
    dict set result replica [expr {sqrt(max(0.0, [yield::sigma $means] ** 2 - $unit ** 2 / 10))}]
    return $result
}

# Normal draw by the Box-Muller method on Tcl's seeded generator
proc yield::normal {} {
    set first [expr {max(rand(), 1e-300)}]
    return [expr {sqrt(-2 * log($first)) * cos(2 * acos(-1) * rand())}]
}

# Parts with the deviations that the model takes, one list a part
proc yield::drawParts {sigmas count seed} {
    expr {srand($seed)}
    set parts {}
    for {set part 1} {$part <= $count} {incr part} {
        set values [list $part]
        lappend values [expr {[dict get $sigmas reference] * [yield::normal]}] 0.0 \
            [expr {[dict get $sigmas copy] * [yield::normal]}]
        foreach name {replica offset_mv} {
            lappend values [expr {[dict get $sigmas $name] * [yield::normal]}]
        }
        for {set unit 0} {$unit < 10} {incr unit} {
            lappend values [expr {[dict get $sigmas unit] * [yield::normal]}]
        }
        lappend parts $values
    }
    return $parts
}

proc yield::writeParts {path parts} {
    set channel [open $path w]
    foreach part $parts {
        puts $channel [join [lmap value $part {format %.9g $value}] " "]
    }
    close $channel
}

# Curves of every part from the model's lines
proc yield::parseCurves {text count} {
    set curves [dict create]
    foreach line [split $text \n] {
        if {![string match "part *" $line]} {continue}
        set part [lindex $line 1]
        if {[lindex $line 2] eq "isense"} {
            set key isense
            set values [lrange $line 3 end]
        } else {
            set key [lrange $line 2 4]
            set values [lrange $line 5 end]
        }
        if {[llength $values] != 32} {error "yield: model line for part $part has [llength $values] codes"}
        foreach value $values {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                error "yield: model line for part $part holds '$value'"
            }
        }
        dict set curves $part $key $values
    }
    if {[dict size $curves] != $count} {error "yield: the model gave [dict size $curves] parts, not $count"}
    return $curves
}

# Reading of one part's sense current, in amperes, as the tester sees it
proc yield::reading {currents code} {
    return [expr {[lindex $currents $code] * 1e-6}]
}

# Trim one part and judge it at 27 C and at both ends of the range
proc yield::judge {curve} {
    variable target
    variable window27
    variable windowTemperature
    variable temperatures
    set result [dict create pass 0 trimmed 0]
    if {[catch {trim::search [list yield::reading [dict get $curve isense]] $trim::senseTarget} search]} {
        dict set result reason $search
        return $result
    }
    set code [dict get $search code]
    dict set result trimmed 1
    dict set result code $code
    dict set result readings [dict get $search readings]
    set pass 1
    foreach mode {high low} {
        set mean [lindex [dict get $curve [list unit $mode 27]] $code]
        set error [expr {100 * ($mean / $target - 1)}]
        dict set result error_27_$mode $error
        if {abs($error) > $window27} {set pass 0}
        foreach temp $temperatures {
            set mean [lindex [dict get $curve [list unit $mode $temp]] $code]
            set error [expr {100 * ($mean / ($target * ($temp + 273.15) / 300.15) - 1)}]
            dict set result error_${temp}_$mode $error
            if {abs($error) > $windowTemperature} {set pass 0}
        }
    }
    dict set result pass $pass
    return $result
}

proc yield::judgeAll {curves} {
    set results {}
    dict for {part curve} $curves {
        lappend results [yield::judge $curve]
    }
    return $results
}

# Summary of a yield run
proc yield::report {results sigmas samples nominal run} {
    variable window27
    variable windowTemperature
    set count [llength $results]
    set passed 0
    set rejected 0
    set errors [dict create]
    set mostReadings 0
    foreach result $results {
        incr passed [dict get $result pass]
        if {![dict get $result trimmed]} {
            incr rejected
            continue
        }
        set mostReadings [expr {max($mostReadings, [dict get $result readings])}]
        foreach key [dict keys $result error_*] {dict lappend errors $key [dict get $result $key]}
    }
    set lines [list "Trimmed yield on the model, [llength $results] parts" \
        "run: $run" \
        "parameters: $nominal" \
        "sigmas from $samples mismatch samples of the block characterisation:"]
    dict for {name value} $sigmas {
        lappend lines [format "  %-10s %.4g%s" $name [expr {$name eq "offset_mv" ? $value : 100 * $value}] \
            [expr {$name eq "offset_mv" ? " mV" : "%"}]]
    }
    lappend lines [format "parts rejected by the trim: %d" $rejected] \
        [format "most readings a part: %d" $mostReadings] \
        "error of the trimmed mean, mean and three sigma:"
    foreach key [lsort -dictionary [dict keys $errors]] {
        set values [dict get $errors $key]
        set mean [yield::mean $values]
        set sigma [yield::sigma $values]
        lappend lines [format "  %-16s %+.2f%% to %+.2f%% (worst part %+.2f%%)" [string range $key 6 end] \
            [expr {$mean - 3 * $sigma}] [expr {$mean + 3 * $sigma}] \
            [expr {abs([tcl::mathfunc::min {*}$values]) > abs([tcl::mathfunc::max {*}$values]) ? \
                [tcl::mathfunc::min {*}$values] : [tcl::mathfunc::max {*}$values]}]]
    }
    lappend lines [format "yield = %.1f%% (%d of %d within %g%% at 27 C and %g%% at -40 and 85 C, both modes)" \
        [expr {100.0 * $passed / $count}] $passed $count $window27 $windowTemperature]
    return [join $lines \n]
}
