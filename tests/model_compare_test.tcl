# Model comparison tests

source [file join [file dirname $here] scripts model_lib.tcl]

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * max(1.0, abs($expected))}
}

# Tables from wrdata
set ::table [model::readTable [file join $::cases model_table_good.txt]]
check "table columns in order" {dict keys $::table} {v-sweep replica base u0 u1}
check "table reads every row" {llength [model::column $::table u1]} 3
checkError "nan in a table fails" {model::readTable [file join $::cases model_table_nan.txt]} "*row 2*nan*"
checkError "short row fails" {model::readTable [file join $::cases model_table_short_row.txt]} "*row 2*1 values*"
checkError "missing table fails" {model::readTable [file join $::cases no_such_table.txt]} "*no table*"
checkError "missing column fails" {model::column $::table u7} "*no column u7*"

# Interpolation and crossings
check "value between points" {near [model::at {0 1 2} {10 20 40} 1.5] 30} 1
checkError "value outside the sweep fails" {model::at {0 1 2} {10 20 40} 2.5} "*outside*"
checkError "falling scale fails" {model::at {0 2 1} {10 20 40} 1.5} "*does not rise*"
check "rising curve crosses" {near [model::crossing {0 1 2} {0 10 20} 15] 1.5} 1
check "falling curve crosses" {near [model::crossing {0 1 2} {20 10 0} 15] 0.5} 1
checkError "curve that never crosses fails" {model::crossing {0 1 2} {0 10 20} 25} "*never crosses*"
check "base line where the replica carries 2.5 mA" {
    near [model::whereCrosses [model::column $::table replica] 2.5e-3 [model::column $::table v-sweep]] 0.815
} 1

# Units against the replica
check "mean of two units" {model::unitMean $::table 2} {0.001 0.002 0.003}
check "mean of one unit" {near [lindex [model::unitMean $::table 1] 2] 2.7e-3} 1
check "unit ratio against half the replica" {
    near [model::unitRatio [model::column $::table replica] [model::unitMean $::table 2] 1.5e-3] 2.0
} 1
check "ratio slope from both ends" {near [model::ratioSlope {1.0 1.00 0.5 0.99 2.0 1.02} 1.0] 0.02} 1
check "ratio slope in the other order" {near [model::ratioSlope {2.0 1.02 1.0 1.00 0.5 0.99} 1.0] 0.02} 1
checkError "ratio slope needs two currents" {model::ratioSlope {1.0 1.0} 1.0} "*no ratio*"

# Reference against temperature and supply
proc ptatCurve {temp a1 a2} {
    set temps {}
    set currents {}
    for {set t -40} {$t <= 85} {incr t} {
        set d [expr {$t - $temp}]
        lappend temps $t
        lappend currents [expr {-1e-5 * ($t + 273.15) / ($temp + 273.15) * (1 + $a1 * $d + $a2 * $d * $d)}]
    }
    return [list $temps $currents]
}
check "residual fitted at 27 C" {
    lassign [ptatCurve 27 -3e-5 -4e-7] temps currents
    lassign [model::temperatureFit $temps $currents 27] a1 a2
    expr {[near $a1 -3e-5 1e-6] && [near $a2 -4e-7 1e-6]}
} 1
check "residual fitted at -40 C" {
    lassign [ptatCurve -40 2e-5 -3e-7] temps currents
    lassign [model::temperatureFit $temps $currents -40] a1 a2
    expr {[near $a1 2e-5 1e-6] && [near $a2 -3e-7 1e-6]}
} 1
check "pure PTAT leaves no residual" {
    lassign [ptatCurve 85 0 0] temps currents
    lassign [model::temperatureFit $temps $currents 85] a1 a2
    expr {abs($a1) < 1e-12 && abs($a2) < 1e-12}
} 1
checkError "no temperatures to fit fails" {model::temperatureFit {-40 27} {1 1} 30} "*outside*"
check "supply slope" {near [model::supplySlope {3.0 3.3 3.6} {0.99e-5 1e-5 1.01e-5} 3.3] [expr {0.02 / 0.6}]} 1

# Model output
proc modelLines {skip} {
    set lines {}
    foreach mode {high low} {
        for {set code 0} {$code < 32} {incr code} {
            if {"$mode $code" eq $skip} {continue}
            lappend lines "model $mode $code [lrepeat 10 1000.0] 100.0"
        }
    }
    return [join $lines \n]
}
check "model lines read" {lindex [dict get [model::parseModel [modelLines none]] low 31] 9} 1000.0
checkError "missing model line fails" {model::parseModel [modelLines "low 7"]} "*low mode line for code 7*"
checkError "nan in a model line fails" {
    model::parseModel [string map {"model high 3 1000.0" "model high 3 nan"} [modelLines none]]
} "*'nan'*"
checkError "short model line fails" {model::parseModel "model high 0 1 2 3"} "*5 fields*"

# Agreement picks the worst unit, in both orders
proc transistorLines {errors} {
    set results {}
    foreach mode {high low} units {10 2} {
        set lines {}
        for {set code 0} {$code < 32} {incr code} {
            for {set unit 0} {$unit < $units} {incr unit} {
                set current 1e-3
                if {[dict exists $errors "$mode $code $unit"]} {
                    set current [expr {1e-3 / (1 + [dict get $errors "$mode $code $unit"] / 100.0)}]
                }
                lappend lines "result unit_${code}_$unit = $current"
            }
        }
        dict set results $mode [trim::parseResults [join $lines \n]]
    }
    return $results
}
set ::flat [model::parseModel [modelLines none]]
check "worst error in low mode" {
    set result [model::agreement [transistorLines {{high 4 3} 1.0 {low 20 1} -3.0}] $::flat]
    list [near [dict get $result agreement_pct] 3.0 1e-6] [dict get $result worst_code] [dict get $result worst_unit]
} {1 20 1}
check "worst error in high mode" {
    set result [model::agreement [transistorLines {{high 4 3} -3.0 {low 20 1} 1.0}] $::flat]
    list [near [dict get $result agreement_pct] 3.0 1e-6] [dict get $result worst_code] [dict get $result worst_unit]
} {1 4 3}
check "low mode ignores units that are off" {
    set result [model::agreement [transistorLines {{low 5 7} 9.0}] $::flat]
    expr {[dict get $result agreement_pct] < 1e-9}
} 1
checkError "missing transistor figure fails" {
    set partial [transistorLines {}]
    dict set partial low [dict remove [dict get $partial low] unit_31_1]
    model::agreement $partial $::flat
} "*unit_31_1*"

# Macro sweep deck
check "high mode deck measures ten units" {regexp -all {meas tran unit_0_\d } [model::sweepDeck high {vdd}]} 10
check "low mode deck measures two units" {regexp -all {meas tran unit_0_\d } [model::sweepDeck low 0]} 2
check "code 31 is measured at the end of its step" {
    regexp {meas tran unit_31_0 avg i\(vc0\) from=7.158e-05 to=7.198e-05} [model::sweepDeck high {vdd}]
} 1
check "bottom bit toggles every step" {
    regexp {vtrim0 trim_drive0 0 pulse\(0 \{vdd\} 1e-05 10n 10n 1.99e-06 4e-06\)} [model::codeSources]
} 1
check "top bit rises after sixteen steps" {
    regexp {vtrim4 trim_drive4 0 pulse\(0 \{vdd\} 4e-05 10n 10n 3.199e-05 6.4e-05\)} [model::codeSources]
} 1
