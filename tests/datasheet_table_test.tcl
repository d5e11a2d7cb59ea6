# Datasheet table tests

set ::tableScript [file join [file dirname $here] scripts datasheet_table.tcl]
set ::tableRows [file join $::cases datasheet_rows.toml]

proc table {run {datasheet -}} {
    exec tclsh $::tableScript [file join $::cases $run] $datasheet $::tableRows 2>@1
}

# Rows of a good run
check "row over the corners" {
    lindex [split [table datasheet_run_good] \n] 2
} {| `unit_error` | Unit current error | -9.09 (slow) | 0.0104 to 0.0168 | 10.9 (fast) | % | within 4% | schematic | macro |}
check "lone value of a stretch row" {
    lindex [split [table datasheet_run_good] \n] 3
} {| `impedance_stretch` | Base-line impedance (stretch, gates nothing) |  | 19.3 |  | ohm | at most 10 ohm | extracted | zbl |}

# Runs that can't be read
checkError "garbled value fails" {table datasheet_run_garbled} "*gives 'n/a' for unit_error*"
checkError "row without values fails" {table datasheet_run_missing_row} "*no values in the run for impedance_stretch*"
checkError "wrong header fails" {table datasheet_run_header} "*does not begin with*"
checkError "missing run fails" {table no_such_run} "*missing*values.csv*"

# Writing into a datasheet
check "table between the markers" {
    set copy [file join [file dirname $here] build tests datasheet_markers.md]
    file mkdir [file dirname $copy]
    file copy -force [file join $::cases datasheet_markers.md] $copy
    table datasheet_run_good $copy
    set channel [open $copy]
    set text [read $channel]
    close $channel
    list [string match "*| `unit_error` |*" $text] [string match "*old*" $text] [string match "*After the table.*" $text]
} {1 0 1}
checkError "datasheet without markers fails" {
    set copy [file join [file dirname $here] build tests datasheet_no_markers.md]
    file mkdir [file dirname $copy]
    file copy -force [file join $::cases datasheet_no_markers.md] $copy
    table datasheet_run_good $copy
} "*no pair of table markers*"
