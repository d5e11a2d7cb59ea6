#!/usr/bin/env tclsh
# Model characterisation and comparison

source [file join [file dirname [info script]] model_lib.tcl]

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "model: $name is not set"
    }
    return $::env($name)
}

proc readText {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc writeText {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Check one ngspice log for a failed run
proc checkLog {name} {
    set log [file join $::folder $name.log]
    set errors [file join $::folder $name.stderr.log]
    foreach file [list $log $errors] {
        if {![file readable $file]} {error "model: ngspice left no [file tail $file]"}
        if {[regexp -line {^.*(Error|error:|Fatal|[Tt]imestep too small|simulation\(s\) aborted).*$} [readText $file] line]} {
            error "model: ngspice reported on $name: $line"
        }
    }
    return [readText $log]
}

# Write one deck around a body and run it
proc simulate {name body {parameters {}}} {
    set lines [list "* sikbias model $name" $::header ".include $::netlist"]
    foreach {key value} $parameters {
        lappend lines [format ".param %s=%.9g" $key $value]
    }
    lappend lines $body
    writeText [file join $::folder $name.sp] [join $lines \n]
    puts "model: running $name"
    # Keep stderr apart, because ngspice's gmin notes can land inside a result line
    if {[catch {exec ngspice -b $name.sp > $name.log 2> $name.stderr.log} message]} {
        error "model: ngspice failed on $name: $message"
    }
    return [checkLog $name]
}

# Body of a block deck without its title line
proc body {deck} {
    set text [readText [file join $::root benches model $deck]]
    regsub {^[^\n]*\n} $text {} text
    return $text
}

proc main {} {
    set ::root [pwd]
    set ::folder [need SIGNOFF_DIR]
    set headerFile [need SIGNOFF_HEADER]
    set ::netlist [need SIGNOFF_NETLIST]
    set corner [need SIGNOFF_CORNER]
    set temp [need SIGNOFF_TEMP]
    set vdd [need SIGNOFF_VDD]
    set vcc 1.2
    if {[info exists ::env(SIGNOFF_VCC)] && $::env(SIGNOFF_VCC) ne ""} {set vcc $::env(SIGNOFF_VCC)}
    set rchoke 8.2
    if {[info exists ::env(SIGNOFF_RCHOKE)] && $::env(SIGNOFF_RCHOKE) ne ""} {set rchoke $::env(SIGNOFF_RCHOKE)}
    foreach file [list $headerFile $::netlist] {
        if {![file readable $file]} {error "model: cannot read $file"}
    }
    set ::header [readText $headerFile]
    cd $::folder

    # Reference, trim ladder and mirror at every code
    set kelvin [expr {$temp + 273.15}]
    set xGuess [expr {$vcc - 10 * 1e-3 * $kelvin / 300.15 * $rchoke}]
    simulate reference [body reference.sp] [list x_level $xGuess]
    set codes [model::readTable reference_codes.txt]
    set reference [model::column $codes iref]
    set sense [model::column $codes isense]
    set feed [model::column $codes ifeed]
    if {[llength $reference] != 32} {error "model: the reference sweep gave [llength $reference] codes, not 32"}
    set iref16 [lindex $reference 16]
    set ifeed16 [lindex $feed 16]
    set iamp16 [lindex [model::column $codes iamp] 16]
    set senseRatio [expr {[lindex $sense 16] / $iref16}]
    set feedRatio [expr {$ifeed16 / $iref16}]
    set temperature [model::readTable reference_temperature.txt]
    lassign [model::temperatureFit [model::column $temperature temp-sweep] \
        [model::column $temperature iref] $temp] a1 a2
    set supply [model::readTable reference_supply.txt]
    set supplySlope [model::supplySlope [model::column $supply v-sweep] [model::column $supply iref] $vdd]

    # Collector levels of each mode with the choke's DC drop
    set unitGuess [expr {$ifeed16 / 2}]
    set collHigh [expr {$vcc - 10 * $unitGuess * $rchoke}]
    set collLow [expr {$vcc - 2 * $unitGuess * $rchoke}]

    # Replica against the units in each mode, over the base line
    set arrays [dict create]
    foreach {mode level coll} [list high $vdd $collHigh low 0 $collLow] {
        simulate array_$mode [body array.sp] [list mode_level $level coll_level $coll x_level $coll]
        file rename -force array_sweep.txt array_$mode.txt
        dict set arrays $mode [model::readTable array_$mode.txt]
    }

    # Follower gate where the base line carries the replica at IFEED, high mode
    set high [dict get $arrays high]
    set replica [model::column $high replica]
    set baseLine [model::whereCrosses $replica $ifeed16 [model::column $high v-sweep]]
    set baseCurrent [model::whereCrosses $replica $ifeed16 [model::column $high base]]
    set ifol16 [lindex [model::column $codes ifol] 16]
    simulate follower [body follower.sp] [list ifol_bias $ifol16 base_current $baseCurrent]
    set follower [model::readTable follower_gate.txt]
    set gate [model::crossing [model::column $follower v-sweep] [model::column $follower vbl] $baseLine]

    # Servo op-amp offset at that output level
    simulate servo [body servo.sp] [list x_level $collHigh iamp_bias $iamp16]
    set servo [model::readTable servo_offset.txt]
    set offset [model::crossing [model::column $servo v-sweep] [model::column $servo vout] $gate]
    set offsetMv [expr {$offset * 1e3}]
    puts [format "model: base line %.4f V, gate %.4f V, op-amp offset %.4f mV" $baseLine $gate $offsetMv]

    # Unit ratios at the replica's current of codes 16, 0 and 31
    set replicaTarget [expr {$ifeed16 - $offset / $model::rx}]
    set ratios [dict create]
    foreach {mode units} {high 10 low 2} {
        set table [dict get $arrays $mode]
        set mean [model::unitMean $table $units]
        foreach code {16 0 31} {
            set current [expr {[lindex $feed $code] - $offset / $model::rx}]
            dict set ratios $mode $current [model::unitRatio [model::column $table replica] $mean $current]
        }
    }
    set ratioHigh [dict get $ratios high $replicaTarget]
    set ratioLow [dict get $ratios low $replicaTarget]
    set slope [model::ratioSlope [dict get $ratios high] $replicaTarget]

    # Write the model's parameters
    set parameters [list corner $corner char_temp_c $temp char_vdd $vdd]
    for {set code 0} {$code < 32} {incr code} {
        lappend parameters [format iref_ua_%02d $code] [expr {[lindex $reference $code] * 1e6}]
    }
    lappend parameters iref_a1 $a1 iref_a2 $a2 iref_vdd_per_v $supplySlope \
        sense_ratio $senseRatio feed_ratio $feedRatio \
        servo_offset_mv $offsetMv r_x_ohm $model::rx replica_units 2 \
        replica_char_ua [expr {$replicaTarget / 2 * 1e6}] \
        unit_ratio_high $ratioHigh unit_ratio_low $ratioLow unit_ratio_slope $slope
    model::writeParameters model_params.txt $parameters
    foreach {key value} [lrange $parameters 2 end] {
        if {![string match iref_ua_* $key] || $key eq "iref_ua_16"} {puts "$key = $value"}
    }

    # Each unit against the replica's share, for the spread of a mismatch sample
    set high [dict get $arrays high]
    for {set unit 0} {$unit < 10} {incr unit} {
        set current [model::whereCrosses [model::column $high replica] $replicaTarget [model::column $high u$unit]]
        puts "unit_ratio_$unit = [expr {$current / ($replicaTarget / 2)}]"
    }

    # A mismatch sample characterises the blocks alone, since the comparison is made on the nominal circuit
    if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
        puts "model: mismatch sample $::env(SIGNOFF_SEED), no macro sweep"
        return
    }

    # Whole macro on transistors, every code in one transient a mode
    set sweepHigh [model::sweepDeck high $vdd]
    set sweepLow [model::sweepDeck low 0]
    foreach {name text} [list sweep_high $sweepHigh sweep_low $sweepLow] {
        writeText $name.sp [join [list "* sikbias model $name" $::header ".include $::netlist" \
            ".include [file join $::root design sikbias.spice]" ".include [file join $::root benches loads.spice]" \
            ".include [file join $::root benches ammeters.spice]" $text] \n]
    }
    puts "model: running sweep_high and sweep_low"
    if {[catch {exec sh -c {ngspice -b sweep_high.sp > sweep_high.log 2> sweep_high.stderr.log & high=$!
            ngspice -b sweep_low.sp > sweep_low.log 2> sweep_low.stderr.log; low=$?; wait $high; exit $(( $? | low ))}} message]} {
        error "model: ngspice failed on the macro sweep: $message"
    }
    set transistors [dict create]
    foreach mode {high low} {
        dict set transistors $mode [trim::parseResults [checkLog sweep_$mode]]
    }

    # Same codes and modes on the model
    set model [model::runModel $::root model_params.txt $vdd $temp]

    # Compare per-unit current
    set worst [model::agreement $transistors $model]
    foreach {key value} $worst {puts "$key = $value"}
}

if {[catch main message]} {
    puts stderr $message
    exit 1
}
