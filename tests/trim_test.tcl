# Trim procedure tests

source [file join [file dirname $here] scripts trim_lib.tcl]

# Picking a code
check "rising sweep picks code 19" {
    trim::pickCode [trim::senseByCode [trim::parseResults [readCase sweep_rising.log]]] 100e-6
} 19
check "falling sweep picks code 19" {
    trim::pickCode [trim::senseByCode [trim::parseResults [readCase sweep_falling.log]]] 100e-6
} 19
check "nearest below the target" {trim::pickCode {90e-6 99e-6 102e-6} 100e-6} 1
check "nearest above the target" {trim::pickCode {102e-6 99e-6 90e-6} 100e-6} 1
check "half the target is not the target" {trim::pickCode {50e-6 100e-6 200e-6} 100e-6} 1
check "tie goes to the lower code" {trim::pickCode {0.5 1.5} 1.0} 0
checkError "empty sweep fails" {trim::pickCode {} 100e-6} "*no sense currents*"
checkError "text among currents fails" {trim::pickCode {1e-4 abc} 100e-6} "*not a number*"

# Reading ngspice output
checkError "missing code fails" {trim::senseByCode [trim::parseResults [readCase sweep_missing.log]]} "*isense_12*"
checkError "nan fails" {trim::parseResults [readCase sweep_garbled.log]} "*isense_3*"
checkError "malformed number fails" {trim::parseResults [readCase sweep_malformed.log]} "*isense_20*"
checkError "empty output fails" {trim::senseByCode [trim::parseResults ""]} "*isense_0*"
check "measure lines alone are not results" {dict size [trim::parseResults "isense_0 = 1e-4 from= 0"]} 0

# Step and verification
check "largest step rising" {trim::largestStep {1.0 2.0 4.0 5.0} 1.0} 2.0
check "largest step falling" {trim::largestStep {5.0 4.0 2.0 1.0} 1.0} 2.0
check "verification within tolerance" {expr {[trim::verify 100e-6 100.3e-6 100e-6 0.005] < 0.004}} 1
checkError "verification high fails" {trim::verify 100e-6 101e-6 100e-6 0.005} "*verification*"
checkError "verification low fails" {trim::verify 101e-6 100e-6 100e-6 0.005} "*verification*"

# Decks
check "header takes the trim conditions" {
    trim::header ".lib models.lib mos_ss\n.temp -40\n.param vdd=3.0\n.param vcc=1.2" 27 3.3
} ".lib models.lib mos_ss\n.param vcc=1.2\n.temp 27\n.param vdd=3.3"
checkError "header without models fails" {trim::header ".temp 27" 27 3.3} "*no model library*"
check "code 16 drives only the top bit" {
    regexp -all {rtrim\d vdd} [trim::staticSources 16]
} 1
check "code 16 top bit" {regexp {rtrim4 vdd trim4} [trim::staticSources 16]} 1
check "code 1 bottom bit" {regexp {rtrim0 vdd trim0} [trim::staticSources 1]} 1
checkError "code 32 fails" {trim::staticSources 32} "*outside*"

# Reading decks
check "reading fixture holds each trim pin on its own source" {
    regexp -all {vtrim\d trim_drive(\d) 0 \S+\nrtrim\d trim_drive\1 trim\1 1k} [trim::readingFixture "" 16 0]
} 5
check "reading fixture holds the supplies at DC" {
    regexp {vdd vdd 0 \{vdd\}\nvcc vcc 0 \{vcc\}\nvmode mode_drive 0 \{vdd\}} [trim::readingFixture "" 16 0]
} 1
check "code 16 drives only the top pin high" {
    set text [trim::readingFixture "" 16 0]
    list [regexp -all -line {^vtrim\d trim_drive\d 0 \{vdd\}$} $text] [regexp -line {^vtrim4 trim_drive4 0 \{vdd\}$} $text]
} {1 1}
check "code 1 drives only the bottom pin high" {
    set text [trim::readingFixture "" 1 0]
    list [regexp -all -line {^vtrim\d trim_drive\d 0 \{vdd\}$} $text] [regexp -line {^vtrim0 trim_drive0 0 \{vdd\}$} $text]
} {1 1}
check "in run 1 the high pins ramp with VDD and the low pins stay at zero" {
    set text [trim::readingFixture "" 5 1]
    list [regexp -all -line {^v(dd|mode|trim\d) \S+ 0 pwl\(0 0 2e-06 0 1.2e-05 \{vdd\}\)$} $text] \
        [regexp -all -line {^vtrim\d trim_drive\d 0 0$} $text] [regexp -line {^vcc vcc 0 pwl\(0 0 5e-07 \{vcc\}\)$} $text]
} {4 3 1}
checkError "reading code 32 fails" {trim::readingFixture "" 32 0} "*'32' is outside 0 to 31*"
checkError "reading code -1 fails" {trim::readingLines -1} "*'-1' is outside*"
checkError "reading a code that is not a number fails" {trim::readingLines x} "*'x' is outside*"
check "each reading echoes the sense current of its op" {
    trim::readingLines 7
} {{let current = i(vsense)} {echo "result isense_7 = $&current"}}
check "the ramp reads the sense current and units over its last microsecond" {
    set text [join [trim::rampLines 14e-6] \n]
    list [regexp -all {from=1.3e-05 to=1.4e-05} $text] [regexp {let unit = collector/10} $text]
} {2 1}

# Sweep of every code
check "one op for each code" {regexp -all -line {^op$} [join [trim::sweepLines {0 15 31} 3.3] \n]} 3
check "an alter of each trim source for each code" {
    set text [join [trim::sweepLines {0 15 31} 3.3] \n]
    lmap bit {0 1 2 3 4} {regexp -all -line "^alter vtrim$bit dc = (0|3.3)\$" $text}
} {3 3 3 3 3}
check "sweep code 11 sets bits 0, 1 and 3" {
    set text [join [trim::sweepLines {11} 3.3] \n]
    lmap bit {0 1 2 3 4} {regexp -line "^alter vtrim$bit dc = 3.3\$" $text}
} {1 1 0 1 0}
check "each code echoes its reading after its op" {
    regexp {alter vtrim4 dc = 0\nop\nlet current = i\(vsense\)\necho "result isense_7 = \$&current"} \
        [join [trim::sweepLines {31 7} 3.3] \n]
} 1
checkError "sweeping code 32 fails" {trim::sweepLines {3 32} 3.3} "*'32' is outside 0 to 31*"
checkError "sweeping no codes fails" {trim::sweepLines {} 3.3} "*no codes*"

# Production search
proc listReader {currents code} {
    incr ::calls
    return [lindex $currents $code]
}

proc resultsReader {results code} {
    incr ::calls
    return [trim::require $results isense_$code]
}

# Rising transfer of 32 codes, lowered by drop from one code on
proc transfer {base step {dropFrom 32} {drop 0}} {
    set currents {}
    for {set code 0} {$code < 32} {incr code} {
        set current [expr {$base + $step * $code}]
        if {$code >= $dropFrom} {
            set current [expr {$current - $drop}]
        }
        lappend currents $current
    }
    return $currents
}

# Run the search over a transfer and report the code, its readings and the reader's calls
proc searchTransfer {currents target} {
    set ::calls 0
    set result [trim::search [list listReader $currents] $target]
    return [list [dict get $result code] [dict get $result readings] $::calls]
}

# The search reads 16 8 12 14 15 (86.3 88.3 94.3 97.3 98.8 ...), keeps 15, then 16 at 100.3 is nearer
check "code above is nearer" {searchTransfer [transfer 76.3 1.5] 100} {16 5 5}
# Same path at 89.2 ... 99.7, 101.2 for 15 and 16, so 15 is nearer
check "code below is nearer" {searchTransfer [transfer 77.2 1.5] 100} {15 5 5}
check "equal distances go to the lower code" {searchTransfer [transfer 76.75 1.5] 100} {15 5 5}
check "search reads from the top bit" {
    set ::calls 0
    set result [trim::search [list listReader [transfer 76.3 1.5]] 100]
    list [lmap pair [dict get $result read] {lindex $pair 0}] [dict get $result current]
} {{16 8 12 14 15} 100.3}
check "tt readings give the nearest code" {
    set results [trim::parseResults [readCase readings_tt.log]]
    set ::calls 0
    set result [trim::search [list resultsReader $results] 100e-6]
    list [dict get $result code] [trim::pickCode [trim::senseByCode $results] 100e-6] \
        [dict get $result readings] $::calls
} {16 16 5 5}

# Ends of the range
check "target reached at code 0 takes a sixth reading" {searchTransfer [transfer 99.8 1.5] 100} {0 6 6}
check "target reached at code 31" {searchTransfer [transfer 53.2 1.5] 100} {31 5 5}
check "code 31 reached from code 30" {searchTransfer [transfer 53.9 1.5] 100} {31 5 5}
checkError "target below code 0 fails" {searchTransfer [transfer 102 1.5] 100} "*code 0 reads*outside the window*"
checkError "target above code 31 fails" {searchTransfer [transfer 51 1.5] 100} "*code 31 reads*outside the window*"

# Steps that fall at the carry from 15 to 16
# Codes 16 and up lose 2.5: 15, 16, 17, 18 read 98.8, 97.8, 99.3, 100.8, and both the search and the sweep pick 17
check "small fall at the carry still gives the nearest code" {
    set currents [transfer 76.3 1.5 16 2.5]
    list [searchTransfer $currents 100] [trim::pickCode $currents 100]
} {{17 5 5} 17}
# Codes 16 and up lose 40: the upper half ends at 91.8, so the search ends at 31 though code 10 reads 100.3
checkError "large fall at the carry is rejected" {searchTransfer [transfer 85.3 1.5 16 40] 100} \
    "*code 31 reads*outside the window*"

# Bad readings
checkError "missing reading fails" {
    trim::search [list dict get [dict create 16 101 12 96] ] 100
} "*code 8 failed*"
checkError "empty reading fails" {searchTransfer [lreplace [transfer 76.3 1.5] 8 8 {}] 100} "*code 8 is empty*"
checkError "nan reading fails" {searchTransfer [lreplace [transfer 76.3 1.5] 12 12 NaN] 100} "*code 12 is not a number*"
checkError "infinite reading fails" {searchTransfer [lreplace [transfer 76.3 1.5] 14 14 Inf] 100} "*code 14 is not a number*"
checkError "text reading fails" {searchTransfer [lreplace [transfer 76.3 1.5] 16 16 abc] 100} "*code 16 is not a number*"
checkError "zero reading fails" {searchTransfer [lreplace [transfer 76.3 1.5] 15 15 0] 100} "*code 15 is not positive*"
checkError "reading left out of the ngspice output fails" {
    set results [trim::parseResults "result isense_16 = 1.01e-4\nresult isense_8 = 9.1e-5"]
    trim::search [list resultsReader $results] 100e-6
} "*code 12 failed*no result isense_12*"
