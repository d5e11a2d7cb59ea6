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
check "bottom bit toggles every step" {
    regexp {vtrim0 trim_drive0 0 pulse\(0 \{vdd\} 9.5e-06 10n 10n 1.49e-06 3e-06\)} [trim::sweepSources]
} 1
check "top bit rises after sixteen steps" {
    regexp {vtrim4 trim_drive4 0 pulse\(0 \{vdd\} 3.2e-05 10n 10n 2.399e-05 4.8e-05\)} [trim::sweepSources]
} 1
check "sweep measures code 31 at its end" {
    regexp {meas tran isense_31 avg i\(vsense\) from=5.568e-05 to=5.598e-05} [trim::sweepControl]
} 1
