# Product symbol tests

# Netlist a schematic that places the symbol, with a label on every pin
proc netlistPlacement {} {
    set root [file dirname $::here]
    set folder [file join $root build symbol_test]
    file delete -force $folder
    file mkdir $folder
    if {![info exists ::env(PDK_ROOT)]} {error "PDK_ROOT is not set"}
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
    set design [file join $root design]

    # xschem exits non-zero after a good netlist in batch mode, so the netlist itself is the proof
    catch {exec xschem --rcfile $rc -n -s -q -x --tcl "append XSCHEM_LIBRARY_PATH :$design" \
        -o $folder -N place.spice [file join $::cases sikbias_place.sch] > [file join $folder xschem.log] 2>@1}
    set netlist [file join $folder place.spice]
    if {![file exists $netlist]} {error "xschem wrote no netlist of the placed symbol"}
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    return $text
}

puts "netlisting the sikbias symbol"
if {[catch netlistPlacement ::placed]} {
    puts "symbol: $::placed"
    set ::placed ""
}
check "symbol pins in the order of the subcircuit" {
    regexp -line {^xbias VDD VSS VCC COLL RFIN MODE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ISENSE sikbias$} $::placed
} 1
check "symbol includes the top-level netlist" {
    regexp -line "^\\.include .*/design/sikbias\\.spice\$" $::placed
} 1
