# Model comparison library

source [file join [file dirname [info script]] trim_lib.tcl]

namespace eval model {
    variable codes 32

    # R_X as drawn (rppd 8 um x 3.42 um)
    variable rx 120.0

    # Macro sweep timing: start-up, then one code a step
    variable startTime 8e-6
    variable stepTime 2e-6
    variable window 0.4e-6
}

# Read a table that ngspice's wrdata wrote with vector names and one scale
proc model::readTable {path} {
    if {![file readable $path]} {error "model: no table $path"}
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names [lindex $lines 0]
    if {[llength $names] < 2} {error "model: table $path has no header"}
    set table [dict create]
    foreach name $names {dict set table $name {}}
    set row 0
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != [llength $names]} {
            error "model: row $row of $path has [llength $line] values, not [llength $names]"
        }
        foreach name $names value $line {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                error "model: row $row of $path holds '$value'"
            }
            dict lappend table $name $value
        }
    }
    if {$row == 0} {error "model: table $path has no rows"}
    return $table
}

proc model::column {table name} {
    if {![dict exists $table $name]} {error "model: table has no column $name"}
    return [dict get $table $name]
}

# Value of y at x by linear interpolation over a rising x
proc model::at {xs ys x} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {error "model: cannot interpolate over $count points"}
    for {set index 1} {$index < $count} {incr index} {
        if {[lindex $xs $index] <= [lindex $xs $index-1]} {error "model: scale does not rise at point $index"}
    }
    for {set index 1} {$index < $count} {incr index} {
        set x0 [lindex $xs $index-1]
        set x1 [lindex $xs $index]
        if {$x >= $x0 - 1e-12 && $x <= $x1 + 1e-12} {
            set y0 [lindex $ys $index-1]
            return [expr {$y0 + ([lindex $ys $index] - $y0) * double($x - $x0) / ($x1 - $x0)}]
        }
    }
    error "model: $x lies outside [lindex $xs 0] to [lindex $xs end]"
}

# First x where y crosses a level, by linear interpolation
proc model::crossing {xs ys level} {
    for {set index 1} {$index < [llength $xs]} {incr index} {
        set y0 [expr {[lindex $ys $index-1] - $level}]
        set y1 [expr {[lindex $ys $index] - $level}]
        if {$y0 == 0} {return [lindex $xs $index-1]}
        if {($y0 < 0) != ($y1 < 0)} {
            set x0 [lindex $xs $index-1]
            return [expr {$x0 + ([lindex $xs $index] - $x0) * double($y0) / ($y0 - $y1)}]
        }
    }
    error "model: the curve never crosses $level"
}

# Residual of the reference from pure PTAT, 1 + a1 d + a2 d^2 with d in kelvin from the corner
proc model::temperatureFit {temps currents temp} {
    set base [expr {abs([model::at $temps $currents $temp])}]
    set kelvin [expr {$temp + 273.15}]
    set points {}
    foreach end {-40 27 85} {
        if {abs($end - $temp) < 1} {continue}
        set ratio [expr {abs([model::at $temps $currents $end]) / $base * $kelvin / ($end + 273.15)}]
        lappend points [expr {$end - $temp}] [expr {$ratio - 1}]
    }
    if {[llength $points] != 4} {error "model: the corner at $temp C leaves no two temperatures to fit"}
    lassign $points d1 r1 d2 r2
    set a2 [expr {($r1 / $d1 - $r2 / $d2) / ($d1 - $d2)}]
    set a1 [expr {$r1 / $d1 - $a2 * $d1}]
    return [list $a1 $a2]
}

# Relative change of the reference per volt of supply, across the swept range
proc model::supplySlope {supplies currents vdd} {
    set low [expr {abs([lindex $currents 0])}]
    set high [expr {abs([lindex $currents end])}]
    set span [expr {[lindex $supplies end] - [lindex $supplies 0]}]
    if {$span <= 0} {error "model: the supply sweep has no span"}
    return [expr {($high - $low) / $span / abs([model::at $supplies $currents $vdd])}]
}

# Mean of the units that are on, point by point
proc model::unitMean {table units} {
    set columns {}
    for {set unit 0} {$unit < $units} {incr unit} {
        lappend columns [model::column $table u$unit]
    }
    set means {}
    foreach row [lindex $columns 0] {lappend means 0.0}
    foreach column $columns {
        set summed {}
        foreach mean $means value $column {lappend summed [expr {$mean + $value / $units}]}
        set means $summed
    }
    return $means
}

# Value of one curve where another first crosses a level, both on the same sweep points
proc model::whereCrosses {curve level other} {
    set indices {}
    for {set index 0} {$index < [llength $curve]} {incr index} {lappend indices $index}
    set point [model::crossing $indices $curve $level]
    return [model::at $indices $other $point]
}

# Unit current over the replica's share where the replica carries a given current
proc model::unitRatio {replica mean current} {
    return [expr {[model::whereCrosses $replica $current $mean] / ($current / 2.0)}]
}

# Slope of the unit ratio against the replica's current, from the ends of the trim range
proc model::ratioSlope {ratios middle} {
    set reference [dict get $ratios $middle]
    set slopes {}
    dict for {current ratio} $ratios {
        if {$current == $middle} {continue}
        lappend slopes [expr {($ratio / $reference - 1) / ($current / $middle - 1)}]
    }
    if {[llength $slopes] == 0} {error "model: no ratio apart from the middle one"}
    return [expr {[tcl::mathop::+ {*}$slopes] / [llength $slopes]}]
}

proc model::writeParameters {path parameters} {
    set lines [list "# sikbias model parameters, written by scripts/model.tcl"]
    foreach {key value} $parameters {
        if {[string is double -strict $value]} {
            lappend lines [format "%-18s %.9g" $key $value]
        } else {
            lappend lines [format "%-18s %s" $key $value]
        }
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Trim inputs stepping through every code, one code a step
proc model::codeSources {} {
    variable stepTime
    variable startTime
    set lines {}
    for {set bit 0} {$bit < 5} {incr bit} {
        set width [expr {(1 << $bit) * $stepTime}]
        set delay [expr {$startTime + $width}]
        lappend lines [format "vtrim%d trim_drive%d 0 pulse(0 {vdd} %.6g 10n 10n %.6g %.6g)" \
            $bit $bit $delay [expr {$width - 10e-9}] [expr {2 * $width}]]
        lappend lines "rtrim$bit trim_drive$bit trim$bit 1k"
    }
    return [join $lines \n]
}

# Window of one code's step, where its currents are averaged
proc model::codeWindow {code} {
    variable stepTime
    variable startTime
    variable window
    set to [expr {$startTime + ($code + 1) * $stepTime - 20e-9}]
    return [list [expr {$to - $window}] $to]
}

# Macro deck body for one mode, every code stepped in one transient
proc model::sweepDeck {mode modeLevel} {
    variable codes
    variable stepTime
    variable startTime
    set units [expr {$mode eq "high" ? 10 : 2}]
    set stop [expr {$startTime + $codes * $stepTime}]
    set lines [list \
        "vdd vdd 0 pwl(0 0 2u {vdd})" \
        "vcc vcc 0 pwl(0 0 0.5u {vcc})" \
        "vmode mode_drive 0 pwl(0 0 2u $modeLevel)" \
        "rmode mode_drive mode 1k" \
        [model::codeSources] \
        "vcr xr cr 0" \
        "xdut vdd 0 vcc rfin mode trim0 trim1 trim2 trim3 trim4 isense" \
        "+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 cr xr gate gate bl base0 coll sikbias_units" \
        ".options method=gear reltol=1e-4" \
        ".control"]
    set saved {i(vsense)}
    for {set unit 0} {$unit < $units} {incr unit} {lappend saved "i(vc$unit)"}
    lappend lines "save $saved" [format "tran 10n %.6g" $stop]
    for {set code 0} {$code < $codes} {incr code} {
        lassign [model::codeWindow $code] from to
        set range [format "from=%.6g to=%.6g" $from $to]
        for {set unit 0} {$unit < $units} {incr unit} {
            lappend lines "meas tran unit_${code}_$unit avg i(vc$unit) $range" \
                "echo \"result unit_${code}_$unit = \$&unit_${code}_$unit\""
        }
        lappend lines "meas tran isense_$code avg i(vsense) $range" \
            "echo \"result isense_$code = \$&isense_$code\""
    }
    lappend lines .endc .end
    return [join $lines \n]
}

# Run the model over every code in both modes and read its lines
proc model::runModel {root parameters vdd temp} {
    set sources [list [file join $root model sikbias_model.sv] [file join $root model sikbias_model_sweep.sv]]
    puts "model: compiling the model"
    if {[catch {exec iverilog -g2012 -o model_sweep.vvp {*}$sources 2>@1} message]} {
        error "model: iverilog failed: $message"
    }
    puts "model: running the model"
    if {[catch {exec vvp -n model_sweep.vvp +params=$parameters +vdd=$vdd +temp=$temp} output]} {
        error "model: vvp failed: $output"
    }
    return [model::parseModel $output]
}

# Per-unit currents from the model's lines: "model MODE CODE UNIT0 .. UNIT9 ISENSE", in uA
proc model::parseModel {text} {
    variable codes
    set results [dict create]
    foreach line [split $text \n] {
        if {![string match "model *" $line]} {continue}
        set fields [lrange $line 1 end]
        if {[llength $fields] != 13} {error "model: model line has [llength $fields] fields: $line"}
        lassign $fields mode code
        if {$mode ni {high low} || ![string is integer -strict $code] || $code < 0 || $code >= $codes} {
            error "model: model line names mode '$mode' and code '$code'"
        }
        foreach value [lrange $fields 2 end] {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                error "model: model line holds '$value': $line"
            }
        }
        dict set results $mode $code [lrange $fields 2 end]
    }
    foreach mode {high low} {
        for {set code 0} {$code < $codes} {incr code} {
            if {![dict exists $results $mode $code]} {error "model: the model printed no $mode mode line for code $code"}
        }
    }
    return $results
}

# Largest per-unit error of the model against the transistors, over every code, mode and unit that is on
proc model::agreement {transistors model} {
    variable codes
    set worst -1
    set byMode {}
    foreach mode {high low} units {10 2} {
        set modeWorst 0
        for {set code 0} {$code < $codes} {incr code} {
            set predicted [dict get $model $mode $code]
            for {set unit 0} {$unit < $units} {incr unit} {
                set measured [trim::require [dict get $transistors $mode] unit_${code}_$unit]
                if {$measured <= 0} {error "model: unit $unit at code $code, $mode mode, carries $measured A"}
                set error [expr {100 * ([lindex $predicted $unit] * 1e-6 / $measured - 1)}]
                if {abs($error) > abs($modeWorst)} {set modeWorst $error}
                if {abs($error) > $worst} {
                    set worst [expr {abs($error)}]
                    set worstAt [list worst_code $code worst_unit $unit worst_error_pct $error]
                    set worstMode $mode
                }
            }
        }
        lappend byMode agreement_${mode}_pct [expr {abs($modeWorst)}]
    }
    if {$worst < 0} {error "model: no unit to compare"}
    puts "model: worst unit in $worstMode mode"
    return [list agreement_pct $worst {*}$worstAt {*}$byMode]
}
