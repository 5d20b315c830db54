# Reading what signoff sim prints

# Split "name=value, name=value" into a dict. An unparsed pair is an error.
proc figure_pairs {pairs where} {
    set figures [dict create]
    foreach pair [split $pairs ,] {
        if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name number]} {
            error "$where: unparsed figure \"$pair\""
        }
        dict set figures $name $number
    }
    return $figures
}

# Name the netlist that a bench's rows were simulated on.
# run is the folder given to signoff sim with --out, summary its "Not a sign-off." line.
# The configured netlist of a bench without a cell is whatever its deck includes.
proc netlist_of {bench run summary layout} {
    if {[regexp {^Not a sign-off\. Schematic of (\S+);} $summary -> cell]} {
        return "schematic of $cell"
    }
    if {![regexp {^Not a sign-off\. Configured netlists;} $summary]} {
        return "not named by signoff"
    }
    set extracted [glob -nocomplain -directory $run/netlists *.spice]
    if {[llength $extracted] > 0} {
        set names {}
        foreach file $extracted {
            set channel [open $file r]
            set title [gets $channel]
            close $channel
            set cell [file rootname [file tail $file]]
            if {[string match "*extracted by Magic*" $title]} {
                lappend names "$cell extracted from $layout"
            } else {
                lappend names "schematic of $cell"
            }
        }
        return [join $names ", "]
    }
    set channel [open benches/$bench.sp r]
    set deck [read $channel]
    close $channel
    set cells [regexp -all -inline -line {^\.include\s+\.\./cells/(\S+)\.sp} $deck]
    set names {}
    foreach {line cell} $cells {
        lappend names $cell
    }
    return "schematics of [join $names {, }] (the deck's own includes)"
}
