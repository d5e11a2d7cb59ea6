# Yield tests

source [file join [file dirname $here] scripts yield_lib.tcl]

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Statistics
check "mean" {yield::mean {1 2 3 4}} 2.5
check "sample sigma" {within [yield::sigma {1 2 3 4}] 1.2909944 1e-6} 1
checkError "sigma of one value fails" {yield::sigma {1}} "*two values*"

# Samples
check "sample reads its blocks" {
    set record [yield::readSample [file join $::cases yield_sample_good]]
    list [dict get $record reference] [dict get $record offset] [lindex [dict get $record ratios] 9]
} {10.1 0.4 1.09}
checkError "sample without a unit fails" {yield::readSample [file join $::cases yield_sample_short]} "*unit_ratio_7*"
checkError "missing sample fails" {yield::readSample [file join $::cases no_such_sample]} "*cannot read*"

# Sigmas of the blocks
proc record {reference sense feed offset ratio} {
    dict create reference $reference sense $sense feed $feed offset $offset ratios [lrepeat 10 $ratio]
}
check "replica spread from the sample means" {
    set sigmas [yield::sigmas [list [record 10 10 200 0 1.01] [record 10 10 200 0 0.99]]]
    list [within [dict get $sigmas replica] 0.0141435 1e-6] [dict get $sigmas unit] [dict get $sigmas reference]
} {1 0.0 0.0}
check "reference seen through the sense copy" {
    set sigmas [yield::sigmas [list [record 10 10 200 0 1] [record 11 10 200 0 1]]]
    list [within [dict get $sigmas reference] [expr {sqrt(50) / 105}] 1e-9] [dict get $sigmas copy]
} {1 0.0}
check "feed copy against sense" {
    set sigmas [yield::sigmas [list [record 10 10 198 1 1] [record 10 10 202 -1 1]]]
    list [within [dict get $sigmas copy] [expr {sqrt(8) / 200}] 1e-9] [within [dict get $sigmas offset_mv] [expr {sqrt(2)}] 1e-9]
} {1 1}
checkError "one sample fails" {yield::sigmas [list [record 10 10 200 0 1]]} "*two or more*"

# Drawn parts
set ::sigmas [dict create reference 0.03 copy 0.002 replica 0.007 offset_mv 0.6 unit 0.007]
check "same seed, same parts" {expr {[yield::drawParts $::sigmas 5 7] eq [yield::drawParts $::sigmas 5 7]}} 1
check "other seed, other parts" {expr {[yield::drawParts $::sigmas 5 7] ne [yield::drawParts $::sigmas 5 8]}} 1
check "part has sixteen fields and no sense draw" {
    set part [lindex [yield::drawParts $::sigmas 1 7] 0]
    list [llength $part] [lindex $part 2]
} {16 0.0}
check "normal draws have unit sigma" {
    expr {srand(3)}
    set draws {}
    for {set index 0} {$index < 4000} {incr index} {lappend draws [yield::normal]}
    list [expr {abs([yield::mean $draws]) < 0.05}] [within [yield::sigma $draws] 1.0 0.05]
} {1 1}

# Curves from the model
proc curveLines {part isense units} {
    set lines [list "part $part isense [join $isense { }]"]
    foreach mode {high low} {
        foreach temp {-40 27 85} {
            lappend lines "part $part unit $mode $temp [join [dict get $units "$mode $temp"] { }]"
        }
    }
    return [join $lines \n]
}
proc flatUnits {value} {
    set units [dict create]
    foreach mode {high low} {
        foreach temp {-40 27 85} {
            dict set units "$mode $temp" [lrepeat 32 [expr {$value * ($temp + 273.15) / 300.15}]]
        }
    }
    return $units
}
set ::rising {}
for {set code 0} {$code < 32} {incr code} {lappend ::rising [expr {75.0 + 1.5625 * $code}]}
check "curves read" {
    dict get [yield::parseCurves [curveLines 1 $::rising [flatUnits 1000]] 1] 1 {unit low 85}
} [lrepeat 32 [expr {1000 * 358.15 / 300.15}]]
checkError "short curve fails" {yield::parseCurves "part 1 isense 1 2 3" 1} "*3 codes*"
checkError "nan in a curve fails" {
    yield::parseCurves [string map {"isense 75.0" "isense nan"} [curveLines 1 $::rising [flatUnits 1000]]] 1
} "*'nan'*"
checkError "missing part fails" {yield::parseCurves [curveLines 1 $::rising [flatUnits 1000]] 2} "*1 parts, not 2*"

# Judging a part
proc judged {isense units} {
    yield::judge [dict get [yield::parseCurves [curveLines 1 $isense $units] 1] 1]
}
check "part on target passes at code 16" {
    set result [judged $::rising [flatUnits 1000]]
    list [dict get $result pass] [dict get $result code] [dict get $result readings]
} {1 16 5}
check "part 3% high at 27 C passes" {
    set units [flatUnits 1000]
    dict set units {high 27} [lreplace [dict get $units {high 27}] 16 16 1030.0]
    dict get [judged $::rising $units] pass
} 1
check "part 5% high at 27 C fails" {
    set units [flatUnits 1000]
    dict set units {low 27} [lreplace [dict get $units {low 27}] 16 16 1050.0]
    dict get [judged $::rising $units] pass
} 0
check "part 11% low at 85 C fails" {
    set units [flatUnits 1000]
    dict set units {high 85} [lreplace [dict get $units {high 85}] 16 16 [expr {1000 * 358.15 / 300.15 * 0.89}]]
    dict get [judged $::rising $units] pass
} 0
check "part 9% low at -40 C passes" {
    set units [flatUnits 1000]
    dict set units {low -40} [lreplace [dict get $units {low -40}] 16 16 [expr {1000 * 233.15 / 300.15 * 0.91}]]
    dict get [judged $::rising $units] pass
} 1
check "part outside the trim range is rejected" {
    set result [judged [lrepeat 32 50.0] [flatUnits 1000]]
    list [dict get $result pass] [dict get $result trimmed]
} {0 0}
