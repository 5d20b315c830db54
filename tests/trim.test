# Tests of the trim factors: the fit on a deck's log, and the model bench's use of the trim deck

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root model fit.tcl]
source [file join $::root model bench.tcl]

# S21 at 2.0 GHz of the attenuator in make_cases.tcl at one code, as {re im}
proc attenuator {code} {
    set w [expr {2.0 * acos(-1.0) * 2.0e9}]
    set load [fit::cdiv {50.0 0.0} [list 1.0 [expr {$w * 50.0 * 0.5e-12}]]]
    set resistance [expr {100.0 / (1.0 - $code / 28.0) - 100.0 + 1e-3}]
    fit::cdiv [fit::cscale $load 2.0] [fit::cadd [list [expr {50.0 + $resistance}] 0.0] $load]
}

# Write a netlist of alotone_core with the given ports
proc core_netlist {path ports} {
    set fh [open $path w]
    puts $fh "* extracted core"
    puts $fh ".subckt alotone_core [lrange $ports 0 5]"
    puts $fh "+ [lrange $ports 6 end]"
    puts $fh "r1 IN VSS 1k"
    puts $fh ".ends"
    close $fh
    return $path
}

set dir [scratch_dir]

test trim-1.1 {the fit reads the log of a trim deck run in ngspice, every code within 1e-4 dB and 1e-3 deg} -body {
    run_ngspice $dir trim_codes.cir
    set factors [fit::trim_table [file join $dir trim_codes.log]]
    set reference [attenuator 0]
    set errors {}
    set code 0
    foreach factor $factors {
        set want [fit::cdiv [attenuator $code] $reference]
        lassign $factor db deg
        if {abs($db - 20.0 * log10([fit::cabs $want])) > 1e-4 || abs($deg - [fit::carg_deg $want]) > 1e-3} {
            lappend errors "code $code: $db dB at $deg deg"
        }
        incr code
    }
    list [llength $factors] $errors
} -result {16 {}}

test trim-1.2 {the attenuator's factors are those of the steered units, so the check of 1.1 has teeth} -body {
    set factors [fit::trim_table [file join $dir trim_codes.log]]
    list [expr {abs([lindex $factors 15 0] - 20.0 * log10(13.0 / 28.0)) < 0.5}] \
         [expr {abs(2.0 * [lindex $factors 15 0] - 20.0 * log10(13.0 / 28.0)) > 1.0}]
} -result {1 1}

test trim-2.1 {a core with TRIM0 to TRIM3 has the trim, on a continued .subckt line too} -body {
    bench::trimmed [core_netlist [file join $dir trimmed.spice] \
        {IN COL TRAP VCC VSS IREFA IREFB EN TRIM0 TRIM1 TRIM2 TRIM3}]
} -result 1

test trim-2.2 {a core without them has none} -body {
    bench::trimmed [core_netlist [file join $dir plain.spice] {IN COL TRAP VCC VSS IREFA IREFB EN}]
} -result 0

test trim-2.3 {a core with some of them fails} -body {
    bench::trimmed [core_netlist [file join $dir partial.spice] {IN COL TRAP VCC VSS IREFA IREFB EN TRIM0 TRIM1}]
} -returnCodes error -match glob -result {*alotone_core has 2 of the ports TRIM0 to TRIM3}

test trim-2.4 {a netlist without the core fails} -body {
    set path [file join $dir other.spice]
    set fh [open $path w]
    puts $fh ".subckt other A B\n.ends"
    close $fh
    bench::trimmed $path
} -returnCodes error -match glob -result {*does not define alotone_core}

test trim-3.1 {the trim deck is copied to simulate the configured netlist, its own core left out} -setup {
    set saved $bench::root
    set project [file join $dir project]
    file mkdir [file join $project benches]
    set fh [open [file join $project benches trim_codes.sp] w]
    puts $fh "Alotone S21 at every trim code\n.include ../cells/alotone_core.sp\n.include harness.sp\n.end"
    close $fh
    set bench::root $project
    set bench::header [file join $dir header.spice]
    set bench::netlist [core_netlist [file join $dir flat.spice] \
        {IN COL TRAP VCC VSS IREFA IREFB EN TRIM0 TRIM1 TRIM2 TRIM3}]
} -body {
    set deck [bench::deck trim_codes [file join $dir run] {}]
    set fh [open $deck]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 2] \
         [lindex $lines 3] [llength $lines]
} -cleanup {
    set bench::root $saved
    unset bench::header bench::netlist
} -result [list "Alotone S21 at every trim code" ".include [file join $dir header.spice]" \
              ".include [file join $dir flat.spice]" \
              ".include [file join $dir project benches harness.sp]" 5]

file delete -force $dir
remove_cases
cleanupTests
