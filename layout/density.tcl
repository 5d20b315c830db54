# Current-density bench of the drawn core

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model bench.tcl]
source [file join $root meas compress.tcl]
fconfigure stdout -buffering line

proc bench::say {message} {
    puts "density: $message"
}

# The layout that the configuration names for alotone_core
proc layout_path {config cell} {
    set text [bench::read_file $config]
    set blocks [regexp -all -inline {\[\[cell\]\][^\[]*} $text]
    foreach block $blocks {
        if {[regexp -line {^name\s*=\s*"([^"]+)"} $block -> name] && $name eq $cell
                && [regexp -line {^layout\s*=\s*"([^"]+)"} $block -> pattern]} {
            return [file normalize [string map [list "{cell}" $cell] $pattern]]
        }
    }
    error "$config names no layout for $cell"
}

# Currents at the 1 dB point from the compress table
proc currents {table path} {
    set rows [read_table $table]
    if {[llength [lindex $rows 0]] != [llength [concat $::compress_base_columns $::compress_current_columns]]} {
        error "$table has no current columns"
    }
    set point [one_db_point $rows]
    set names [concat $::compress_base_columns $::compress_current_columns]
    set text "# currents at the 1 dB point, corner $::env(SIGNOFF_CORNER)\n"
    foreach name $::compress_current_columns {
        set value [lindex $point [lsearch -exact $names $name]]
        append text [format "%s = %.6g\n" $name $value]
    }
    bench::write_file $path $text
    bench::say [format "1 dB point at %.2f dBm available" [lindex $point 0]]
    return $text
}

proc main {} {
    set config signoff/alotone.toml
    set gds [layout_path $config alotone_core]
    set python [bench::need_env PYTHON_EXE]
    set bench::dir [bench::need_env SIGNOFF_DIR]
    set bench::header [bench::need_env SIGNOFF_HEADER]
    set bench::netlist [bench::need_env SIGNOFF_NETLIST]
    bench::need_env SIGNOFF_CORNER
    if {![file exists $gds]} {
        error "$gds is missing: run make layout"
    }

    # simulate the compress sweep on the configured netlist
    set folder [file join $bench::dir compress]
    bench::ngspice [bench::deck compress $folder $bench::sweep_only]

    # write the currents at the 1 dB point
    set path [file join $bench::dir currents.txt]
    puts -nonewline [currents [file join $folder compress.table] $path]

    # judge the layout
    bench::say "checking $gds"
    set code [catch {exec $python [file join $::root layout density.py] --gds $gds \
        --currents $path 2>@1} output]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(violations|worst_ratio) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        } else {
            puts $line
        }
    }
    if {$code || [dict size $figures] != 2} {
        error "layout/density.py failed on $gds"
    }
    foreach name {violations worst_ratio} {
        if {![string is double -strict [dict get $figures $name]]} {
            error "layout/density.py printed $name = [dict get $figures $name]"
        }
        puts "$name = [dict get $figures $name]"
    }
}

if {[catch {main} message]} {
    puts stderr "density: $message"
    exit 1
}
