# README results table
#
# Usage: tclsh scripts/results_table.tcl RUN CORE_RUN SCHEMATIC_RUNS ?FILE ...?
# RUN and CORE_RUN are the folders of finished signoff runs of signoff/alotone.toml
# and signoff/alotone_core.toml. SCHEMATIC_RUNS holds what `signoff sim --schematic`
# printed for the benches sparam, twotone and compress at tt, one BENCH.txt each.
# The rows' table is written between the results markers of each FILE and the
# other tables between its figures markers, or all are printed.

package require json
source [file join [file dirname [info script]] simlog.tcl]
source [file join [file dirname [info script]] markers.tcl]

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Collect each row's figures by corner.
proc read_values {path} {
    set values [dict create]
    set lines [split [string trim [read_file $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header \"[lindex $lines 0]\""
    }
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path: unparsed line \"$line\""
        }
        lassign $fields row where value unit netlist
        dict lappend values $row [list $where $value $unit $netlist]
    }
    return $values
}

# Read the pending keys, so that a missed row shows as pending.
proc read_pending {path} {
    set keys {}
    foreach line [split [read_file $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        lappend keys [lindex [split $line] 0]
    }
    return $keys
}

# Read the [[spec]], [[bench]] and [[cell]] tables of a configuration.
# Only flat string keys are taken, which is all that the table needs.
proc read_config {path} {
    set tables {}
    set current {}
    foreach line [split [read_file $path] \n] {
        set line [string trim $line]
        if {[regexp {^\[\[(\w+)\]\]$} $line -> kind]} {
            if {$current ne ""} {
                lappend tables $current
            }
            set current [dict create kind $kind]
        } elseif {[regexp {^\[} $line]} {
            if {$current ne ""} {
                lappend tables $current
            }
            set current {}
        } elseif {$current ne "" && [regexp {^(\w+)\s*=\s*"([^"]*)"} $line -> key value]} {
            dict set current $key $value
        } elseif {$current eq "" && [regexp {^include\s*=\s*"([^"]*)"} $line -> included]} {
            set tables [concat $tables [read_config $included]]
        }
    }
    if {$current ne ""} {
        lappend tables $current
    }
    return $tables
}

# Name the netlist that a row simulated.
# signoff marks every row of kind models that is not on the schematic as
# "configured", so the configuration tells an extraction from a bench that
# includes the cells' schematics itself.
proc row_netlist {name marked tables} {
    # the reference deck instantiates the drawn core beside the schematic reference build
    if {$name eq "im3_vs_reference"} {
        return "extracted amplifier, schematic reference build"
    }
    if {$marked eq "schematic"} {
        return schematic
    }
    set figure ""
    foreach table $tables {
        if {[dict get $table kind] eq "spec" && [dict get $table name] eq $name} {
            set figure [dict get $table figure]
        }
    }
    set bench [lindex [split $figure .] 0]

    # the model bench fits the model on the configured core and compares the two
    if {$bench eq "model"} {
        if {$name eq "model_oip3"} {
            return "model against the extracted core"
        }
        return "model fitted on the extracted core"
    }
    set cell ""
    foreach table $tables {
        if {[dict get $table kind] eq "spec" && [dict get $table name] eq $name && [dict exists $table cell]} {
            set cell [dict get $table cell]
        }
    }
    foreach table $tables {
        if {$cell eq "" && [dict get $table kind] eq "bench" && [dict get $table name] eq $bench && [dict exists $table cell]} {
            set cell [dict get $table cell]
        }
    }
    foreach table $tables {
        if {[dict get $table kind] eq "cell" && [dict get $table name] eq $cell && [dict exists $table layout]} {
            return extracted
        }
    }
    return schematic
}

# A figure that a bench printed once in the logs of one run folder: the
# logs, and not the summary that signoff prints, which may be cut short
proc logged_figure {folder name} {
    set found {}
    foreach log {run.log post.log} {
        set path [file join $folder $log]
        if {[file exists $path]} {
            lappend found {*}[regexp -all -inline -line "^$name = (\\S+)\$" [read_file $path]]
        }
    }
    if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
        error "$folder: no single figure $name"
    }
    return [lindex $found 1]
}

proc results_table {folder tables pending} {
    set report [json::json2dict [read_file [file join $folder report.json]]]
    set values [read_values [file join $folder spec values.csv]]

    set table [list "| Row | Limit | At tt | Worst (corner) | Corners run | Status | Netlist |" \
        "|---|---|---|---|---|---|---|"]
    # stretch rows come as notes
    set items [dict get $report checks spec items]
    foreach note [dict get $report checks spec notes] {
        if {[regexp {^stretch row (\S+), (\S+?)(?: on the \S+)?: (.*)$} $note -> name verdict text]} {
            lappend items [dict create name $name status "stretch, $verdict" text $text]
        }
    }

    foreach item $items {
        set name [dict get $item name]
        set text [dict get $item text]
        set limit "-"
        regexp {\((at (?:least|most) [^)]*)\)} $text -> limit
        set at_tt "-"
        set worst "-"
        set corners {}
        set netlist "-"
        if {[dict exists $values $name]} {
            foreach entry [dict get $values $name] {
                lassign $entry where value unit marked
                if {$where eq "tt"} {
                    set at_tt "$value $unit"
                }
                if {![string match "*sample*" $where]} {
                    lappend corners $where
                }
            }
            set netlist [row_netlist $name $marked $tables]
            regexp {^(\S+ ?\S*) \(at} $text -> worst
            regexp {\) at ([^;]+)} $text -> where
            if {[info exists where]} {
                set worst "$worst ($where)"
                unset where
            }
            if {[llength [dict get $values $name]] > [llength $corners]} {
                lappend corners "[expr {[llength [dict get $values $name]] - [llength $corners]}] samples"
            }
        }
        set status [dict get $item status]
        if {$status eq "fail" && "alotone:spec:$name" in $pending} {
            set status "pending"
        } elseif {[string match "stretch, missed" $status] && "alotone:spec:$name" in $pending} {
            set status "stretch, missed, pending"
        } elseif {$status eq "pass"} {
            set status "met"
        }
        lappend table "| $name | $limit | $at_tt | $worst | [join $corners {, }] | $status | $netlist |"
    }
    return [list [dict get $report verdict] $table $values $report]
}

# The value of a row at tt
proc tt_value {values row} {
    if {[dict exists $values $row]} {
        foreach entry [dict get $values $row] {
            lassign $entry where value
            if {$where eq "tt"} {
                return $value
            }
        }
    }
    error "no value of row $row at tt"
}

# Wall and CPU time of make check, as GNU time wrote them
proc check_time {folder} {
    set path [file join $folder check.time]
    set last [lindex [split [string trim [read_file $path]] \n] end]
    if {![regexp {^([0-9.]+) ([0-9.]+) ([0-9.]+)$} $last -> wall user system]} {
        error "$path: unparsed line \"$last\""
    }
    return [list $wall [expr {$user + $system}]]
}

proc key_figures {folder values core_figures check_folder} {
    set power [tt_value $values quiescent_power]
    set oip3 [tt_value $values oip3_stretch]
    set merit [expr {$oip3 - 10.0 * log10($power)}]
    set lower [logged_figure [file join $folder spec twotone tt] im3_lower_dbc]
    set upper [logged_figure [file join $folder spec twotone tt] im3_upper_dbc]
    lassign [check_time $check_folder] wall cpu
    set rows [list "| Figure | Value |" "|---|---|" \
        "| Quiescent power | [format %.2f $power] mW |" \
        "| OIP3 | [format %+.2f $oip3] dBm |" \
        "| OIP3 over quiescent power | [format %.1f $merit] dB |" \
        "| IM3, lower product (1.97 GHz) | [format %.2f $lower] dBc |" \
        "| IM3, upper product (2.03 GHz) | [format %.2f $upper] dBc |" \
        "| Core area | [format %.0f [dict get $core_figures alotone_core.area_um2]] um2 |" \
        "| Core wiring capacitance | [format %.0f [dict get $core_figures alotone_core.wiring_fF]] fF |" \
        "| make check, wall time | [format %.1f [expr {$wall / 60.0}]] min |" \
        "| make check, CPU time | [format %.1f [expr {$cpu / 60.0}]] CPU-minutes |"]
    return $rows
}

# Gain at every trim code and the code that the search picks, at each corner,
# from the trim bench's own log
proc trim_table {folder corners} {
    set header "| Code |"
    set rule "|---|"
    foreach corner $corners {
        set path [file join $folder spec trim $corner command.log]
        if {![file exists $path]} {
            error "$path is missing"
        }
        set text [read_file $path]
        foreach name {code gain_error_signed_db target_db} {
            if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
                error "$path: no figure $name"
            }
            set trim($corner,$name) $value
        }
        for {set code 0} {$code < 16} {incr code} {
            if {![regexp -line "^s21_code${code}_db = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
                error "$path: no S21 at code $code"
            }
            set trim($corner,$code) $value
        }
        append header " $corner |"
        append rule "---|"
    }
    set lines [list $header $rule]
    for {set code 0} {$code < 16} {incr code} {
        set line "| $code |"
        foreach corner $corners {
            set mark [expr {$code == int($trim($corner,code)) ? " (picked)" : ""}]
            append line " [format %.2f $trim($corner,$code)] dB$mark |"
        }
        lappend lines $line
    }
    set line "| Error from the [format %.1f $trim([lindex $corners 0],target_db)] dB target |"
    foreach corner $corners {
        append line " [format %+.2f $trim($corner,gain_error_signed_db)] dB |"
    }
    lappend lines $line
    return [join $lines \n]
}

proc main {argv} {
    if {[llength $argv] < 3} {
        error "usage: tclsh scripts/results_table.tcl RUN CORE_RUN SCHEMATIC_RUNS ?FILE ...?"
    }
    lassign $argv folder core_folder schematic_folder
    set files [lrange $argv 3 end]
    set pending [read_pending signoff/pending]

    # rows of the amplifier
    set tables [read_config signoff/alotone.toml]
    lassign [results_table $folder $tables $pending] verdict table values report

    # drawn core: checks and figures
    set core [json::json2dict [read_file [file join $core_folder report.json]]]
    set core_verdict [dict get $core verdict]
    set figures [dict get $core figures]
    foreach key {alotone_core.area_um2 alotone_core.wiring_fF} {
        if {![dict exists $figures $key]} {
            error "$core_folder: no figure $key"
        }
    }
    set core_table [list "| Check | Result |" "|---|---|"]
    foreach check {drc lvs pex spec} {
        if {![dict exists $core checks $check status]} {
            error "$core_folder: no check $check"
        }
        lappend core_table "| $check | [dict get $core checks $check status] |"
    }
    lappend core_table "| area | [format %.0f [dict get $figures alotone_core.area_um2]] um2 |"
    lappend core_table "| wiring capacitance | [format %.0f [dict get $figures alotone_core.wiring_fF]] fF |"

    # schematic against extraction at tt
    set pairs {
        s21 sparam s21_db "S21 at 2.0 GHz" dB
        im3 twotone im3_dbc "IM3" dBc
        oip3_stretch twotone oip3_dbm "OIP3" dBm
        op1db compress op1db_dbm "Output P1dB" dBm
    }
    set side [list "| Figure at tt | Schematic | Extracted |" "|---|---|---|"]
    foreach {row bench figure label unit} $pairs {
        set schematic [logged_figure [file join $schematic_folder $bench spec $bench tt] $figure]
        set extracted [tt_value $values $row]
        lappend side "| $label | [format %.2f $schematic] $unit | [format %.2f $extracted] $unit |"
    }

    # key figures at tt: power, OIP3 over power, both IM3 products, core, CPU
    set key [key_figures $folder $values $figures [file dirname $folder]]

    # name the commit that make check ran, not the one checked out now
    set commit [string trim [read_file [file join [file dirname $folder] check.commit]]]
    set block [join [list \
        "Figures from `signoff run signoff/alotone.toml` on commit $commit, verdict SIGNOFF $verdict\
            (generated by scripts/results_table.tcl from $folder)." \
        "" [join $table \n]] \n]
    set more [join [list \
        "The drawn core in `signoff run signoff/alotone_core.toml` on the same commit, verdict SIGNOFF $core_verdict:" \
        "" [join $core_table \n] "" \
        "The same figures at tt on the schematic (`signoff sim signoff/alotone.toml BENCH --corner tt --schematic`)\
            and on the extracted core (the run above):" \
        "" [join $side \n] "" \
        "Key figures at tt from the same runs, and the cost of the whole \`make check\`:" \
        "" [join $key \n]] \n]

    # The rows go between the results markers and the other tables between the
    # figures markers, so that a file can say something of a row directly
    # under the rows' table.
    if {[llength $files] == 0} {
        puts $block
        puts ""
        puts $more
        return
    }
    foreach file $files {
        replace_marked $file results $block
        replace_marked $file figures $more
        puts "results: tables written into $file"
    }

    # trim codes at every corner, for the datasheet
    set trim [join [list \
        "S21 at 2.0 GHz at every trim code from the trim bench of the same run (extracted core,\
            generated by scripts/results_table.tcl):" "" \
        [trim_table $folder {tt ss_cold ss_hot ff_cold}]] \n]
    foreach file $files {
        if {[string first "<!-- trim begin -->" [read_file $file]] >= 0} {
            replace_marked $file trim $trim
            puts "results: trim table written into $file"
        }
    }
}

if {[catch {main $argv} message]} {
    puts stderr "results_table: $message"
    exit 1
}
