# Real-number model tests

namespace eval model {
    variable root [file dirname $here]
    variable build [file join $root build model_test]
    variable bench [file join $build sikbias_model_tb.vvp]
}

# Compile the model and its testbench afresh
proc model::compile {} {
    variable root
    variable build
    variable bench
    file mkdir $build
    file delete -force $bench
    puts "model: compiling into [file join build model_test]"
    exec iverilog -g2012 -o $bench [file join $root model sikbias_model.sv] \
        [file join $root model sikbias_model_tb.sv] 2>@1
    return [file exists $bench]
}

# Run the testbench on one parameter file, giving its exit status and output
proc model::run {params} {
    variable bench
    puts "model: vvp +params=$params"
    set status [catch {exec vvp $bench +params=$params 2>@1} output options]
    set code 0
    if {$status != 0} {
        set errorCode [dict get $options -errorcode]
        if {[lindex $errorCode 0] ne "CHILDSTATUS"} {
            error "model: vvp could not be run: $output"
        }
        set code [lindex $errorCode 2]
    }
    return [list $code $output]
}

# Pass the testbench's own count when vvp exits cleanly
proc model::passes {name} {
    lassign [model::run [file join $::cases $name]] code output
    foreach line [split $output \n] {
        if {[string match FAIL:* $line]} {
            puts "  $line"
        }
    }
    set count [lsearch -inline -regexp [split $output \n] {^\d+ passed, \d+ failed$}]
    puts "  $count"
    if {$code != 0 || ![regexp {^\d+ passed, 0 failed$} $count]} {
        return "exit $code, '$count'"
    }
    return clean
}

# Raise the fatal message when vvp stops with a non-zero exit status
proc model::stops {name} {
    lassign [model::run [file join $::cases $name]] code output
    if {$code == 0} {
        return "vvp exited 0"
    }
    set message [lsearch -inline -glob [split $output \n] {FATAL:*}]
    puts "  $message"
    error "vvp exited $code: $message"
}

check "model and testbench compile" {model::compile} 1

# Known answers
check "testbench passes on the known parameters" {model::passes model_params_known.txt} clean
check "testbench passes with drift, offset and unit ratios" {model::passes model_params_known_offset.txt} clean

# Parameter files that must stop the run
checkError "garbled value stops the run" {model::stops model_params_garbled.txt} \
    "vvp exited *: *feed_ratio is not a number: '2O0'"
checkError "missing key stops the run" {model::stops model_params_missing_key.txt} \
    "vvp exited *: *missing key iref_a2"
checkError "unknown key stops the run" {model::stops model_params_unknown_key.txt} \
    "vvp exited *: *unknown key iref_a3"
checkError "repeated key stops the run" {model::stops model_params_repeated_key.txt} \
    "vvp exited *: *key r_x_ohm repeats line 51"
checkError "missing parameter file stops the run" {model::stops model_params_absent.txt} \
    "vvp exited *: *cannot open parameter file*model_params_absent.txt'"
