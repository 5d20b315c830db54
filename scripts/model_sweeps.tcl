# Alotone model sweeps
#
# Usage: tclsh scripts/model_sweeps.tcl ?MODEL_RUN?
# MODEL_RUN is the tt folder of an earlier run of the model bench, for example
# build/signoff/alotone/spec/model/tt after make check. Without it the model
# is fitted afresh through signoff sim.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model bench.tcl]
source [file join $root scripts simlog.tcl]
source [file join $root scripts markers.tcl]
fconfigure stdout -buffering line
cd $root

set config signoff/alotone.toml
set out build/model_sweep
set record doc/model_sweeps.md

# output levels per tone of the transistor runs at 2.0 GHz (dBm): those of
# the second version's fit, and checks between them
set fit_levels {-23 -13 -3 -1 2.5 4}
set check_levels {-18 -10.5 -8 -5.5 1}
set transistor_levels [lsort -real [concat $fit_levels $check_levels]]

# second version's coefficients at tt
set second_coeffs model/coeffs_v2/tt.svh

# transistor runs at once, one ngspice thread each
set batch 3

# carriers of the model's frequency sweep (GHz)
set carriers {1.80 1.85 1.90 1.95 2.00 2.05 2.10 2.15 2.20}

proc say {message} {
    puts "model-sweeps: $message"
}

# Fit the model at tt through signoff
proc fit_run {} {
    global config out
    set run [file join $out fit]
    say "signoff sim $config model --corner tt --samples 0 --out $run"
    set status [catch {exec signoff sim $config model --corner tt --samples 0 --out $run 2>@1} output]
    puts $output
    set figures {}
    set summary ""
    foreach line [split $output \n] {
        if {[regexp {^model tt: (.*)$} $line -> pairs]} {
            set figures [figure_pairs $pairs model]
        } elseif {[string match "Not a sign-off.*" $line]} {
            set summary $line
        }
    }
    if {[dict size $figures] == 0} {
        error "the model bench printed no figures (exit $status)"
    }
    set folder [file join $run spec model tt]
    foreach file {coeffs.svh header.spice cells.spice compress/compress.table} {
        if {![file exists [file join $folder $file]]} {
            error "$folder/$file is missing"
        }
    }
    set netlist [netlist_of model $run $summary build/layout/alotone_core.gds]
    return [list $folder $figures $netlist]
}

# Take the fit and its figures from an earlier run of the model bench
proc earlier_fit {folder} {
    set log [file join $folder command.log]
    foreach file {command.log coeffs.svh header.spice cells.spice compress/compress.table} {
        if {![file exists [file join $folder $file]]} {
            error "$folder/$file is missing"
        }
    }
    set channel [open $log r]
    set figures {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    close $channel
    if {![dict exists $figures oip3_error_db]} {
        error "$log holds no oip3_error_db: the run did not finish"
    }
    set netlist [file join $folder cells.spice]
    if {[bench::flat $netlist]} {
        set netlist "alotone_core extracted from build/layout/alotone_core.gds (the netlist of $folder)"
    } else {
        set netlist "the schematic of alotone_core (the netlist of $folder)"
    }
    say "fit and figures from $folder"
    return [list $folder $figures $netlist]
}

# Two-tone figures and input level per tone of one spectrum
proc measured {path centre} {
    set spec [spectrum::read $path]
    set figures [twotone_products $spec $centre]
    set x [expr {[spectrum::amplitude $spec emf [expr {$centre - 1}]] / 2.0}]
    dict set figures x_v $x
    dict set figures pin_dbm [spectrum::dbm $x]
    return $figures
}

# Transistor two-tone runs at 2.0 GHz over output level
proc transistor_drive {fit} {
    global out transistor_levels batch
    # ngspice loads the kit's compiled models from the run's own start-up file
    set init [file normalize [file join $fit .. .. .. spice]]
    if {![file exists [file join $init .spiceinit]]} {
        error "$init/.spiceinit is missing: the fit folder is not inside a signoff run"
    }
    set ::env(SPICE_USERINIT_DIR) $init
    set bench::header [file normalize [file join $fit header.spice]]
    set bench::netlist [file normalize [file join $fit cells.spice]]
    # every level but the fit run's own at once
    set spectra {}
    set decks {}
    foreach level $transistor_levels {
        if {$level == -3} {
            lappend spectra [file join $fit twotone_2.0 twotone.spectrum]
        } else {
            set target [expr {$bench::tone_v * pow(10, ($level + 3) / 20.0)}]
            set guess [expr {0.056 * pow(10, ($level + 3) / 20.0)}]
            set folder [file join $out transistor level_$level]
            lappend decks [bench::deck twotone $folder [list \
                "set tt_ain = 0.056" "set tt_ain = [format %.6g $guess]" \
                "let tt_new = \$tt_ain * 0.2238721/sqrt(tt_lo*tt_hi)" \
                "let tt_new = \$tt_ain * [format %.7g $target]/sqrt(tt_lo*tt_hi)"]]
            lappend spectra [file join $folder twotone.spectrum]
        }
    }
    for {set first 0} {$first < [llength $decks]} {incr first $batch} {
        bench::ngspice_all [lrange $decks $first [expr {$first + $batch - 1}]]
    }
    return [lmap spectrum $spectra {measured $spectrum 200}]
}

# The model at the transistors' input levels
proc model_drive {binary transistors} {
    set results {}
    set index 0
    foreach run $transistors {
        set spectrum [bench::model_run $binary 2 [dict get $run x_v] at_[incr index]]
        lappend results [measured $spectrum 200]
    }
    return $results
}

# The second version at the transistors' input levels
proc second_drive {transistors} {
    global out second_coeffs
    if {![file exists $second_coeffs]} {
        error "$second_coeffs is missing: make model-v2 writes it"
    }
    set folder [file join $out model_v2_2.0]
    file mkdir $folder
    file copy -force $second_coeffs [file join $folder coeffs.svh]
    set binary [bench::compile 2.0e9 [file join $folder coeffs.svh] $folder]
    set results {}
    set index 0
    foreach run $transistors {
        set spectrum [bench::model_run $binary 2 [dict get $run x_v] at_[incr index]]
        lappend results [measured $spectrum 200]
    }
    return $results
}

# The contiguous levels around the specification's drive (index centre)
# where every difference of a row is within limit, as the first and last
# index, or an empty list
proc window {rows centre limit} {
    set inside [lmap row $rows {
        expr {[tcl::mathfunc::max {*}[lmap value $row {expr {abs($value)}}]] <= $limit}
    }]
    if {![lindex $inside $centre]} {
        return {}
    }
    set first $centre
    while {$first > 0 && [lindex $inside [expr {$first - 1}]]} {
        incr first -1
    }
    set last $centre
    while {$last < [llength $rows] - 1 && [lindex $inside [expr {$last + 1}]]} {
        incr last
    }
    return [list $first $last]
}

# Sentences on the window of one version: both sides, each side, and the
# levels where a side is more than 1 dB off
proc window_text {name transistors rows centre} {
    set levels [lmap run $transistors {format %.1f [dict get $run pout_tone_dbm]}]
    set last_index [expr {[llength $rows] - 1}]
    set spans {}
    foreach columns {{0 1} 0 1} {
        set span [window [lmap row $rows {lmap column $columns {lindex $row $column}}] $centre 1.0]
        if {$span eq ""} {
            lappend spans "at no level around the specification's drive"
        } elseif {$span eq [list 0 $last_index]} {
            lappend spans "over the whole sweep ([lindex $levels 0] to [lindex $levels end] dBm)"
        } else {
            lappend spans "from [lindex $levels [lindex $span 0]] to [lindex $levels [lindex $span 1]] dBm"
        }
    }
    if {[lsort -unique $spans] eq [list [lindex $spans 0]]} {
        set text "Over output power per tone, the $name's IM3 is within 1 dB of the transistors'\
            on both sides [lindex $spans 0]."
    } else {
        set text "Over output power per tone, the $name's IM3 is within 1 dB of the transistors' on both\
            sides [lindex $spans 0], on the lower side [lindex $spans 1] and on the upper side [lindex $spans 2]."
    }
    set misses {}
    foreach row $rows level $levels {
        set sides {}
        foreach side {lower upper} value $row {
            if {abs($value) > 1.0} {
                lappend sides [format "%s %+.2f dB" $side $value]
            }
        }
        if {[llength $sides] > 0} {
            lappend misses "$level dBm ([join $sides {, }])"
        }
    }
    if {[llength $misses] > 0} {
        append text " It is more than 1 dB off at [join $misses {; }]."
    }
    return $text
}

# The model over input level, 20 dB below the specification's drive to the 1 dB point
proc model_sweep {binary start_dbm stop_dbm} {
    set results {}
    for {set pin [expr {round($start_dbm)}]} {$pin <= $stop_dbm} {incr pin} {
        set x [spectrum::volts $pin]
        lappend results [measured [bench::model_run $binary 2 $x sweep_$pin] 200]
    }
    return $results
}

# Gain and OIP3 of the model over carrier
proc model_carriers {coeffs guess} {
    global out carriers
    set results {}
    foreach ghz $carriers {
        set centre [expr {round($ghz * 100)}]
        set binary [bench::compile [expr {$ghz * 1e9}] $coeffs [file join $out model_$ghz]]
        set spec [spectrum::read [bench::model_run $binary 1 1e-3 gain]]
        set gain [spectrum::gain_db $spec $centre]
        set figures [twotone_figures [bench::model_twotone $binary $guess $centre] $centre]
        dict set figures gain_db $gain
        lappend results $ghz $figures
    }
    return $results
}

# Transistor gain and OIP3 at the three carriers of the fit run
proc transistor_carriers {fit} {
    set results {}
    foreach ghz {1.8 2.0 2.2} {
        set centre [expr {round($ghz * 100)}]
        set path [file join $fit twotone_$ghz twotone.spectrum]
        set figures [twotone_figures $path $centre]
        dict set figures gain_db [spectrum::gain_db [spectrum::read $path] [expr {$centre - 1}]]
        lappend results $ghz $figures
    }
    return $results
}

proc write_data {path header rows} {
    set channel [open $path w]
    puts $channel "# Generated by scripts/model_sweeps.tcl"
    puts $channel $header
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.4f $value}] " "]
    }
    close $channel
}

proc main {argv} {
    global out record
    if {[llength $argv] > 1} {
        error "usage: tclsh scripts/model_sweeps.tcl ?MODEL_RUN?"
    }
    file delete -force $out
    file mkdir $out

    # fit at tt
    if {[llength $argv] == 1} {
        lassign [earlier_fit [lindex $argv 0]] fit fitted netlist
    } else {
        lassign [fit_run] fit fitted netlist
    }
    set coeffs [file join $fit coeffs.svh]

    # the 1 dB point of the compress run
    if {[catch {exec tclsh meas/compress.tcl [file join $fit compress compress.table]} text]} {
        error "meas/compress.tcl: $text"
    }
    regexp -line {^ip1db_dbm = (\S+)$} $text -> ip1db

    # sweeps
    say "transistor two-tone runs at 2.0 GHz"
    set transistors [transistor_drive $fit]
    set binary [bench::compile 2.0e9 $coeffs [file join $out model_2.0]]
    set models [model_drive $binary $transistors]
    set centre [lsearch -exact -real $::transistor_levels -3]
    set spec_pin [dict get [lindex $transistors $centre] pin_dbm]
    say "second version over drive"
    set seconds [second_drive $transistors]
    say "model over input level"
    set sweep [model_sweep $binary [expr {$spec_pin - 20}] $ip1db]
    say "model over carrier"
    set model_f [model_carriers $coeffs [dict get [lindex $transistors $centre] x_v]]
    set transistor_f [transistor_carriers $fit]

    # data for the datasheet's plots
    set rows {}
    foreach run $transistors model $models {
        lappend rows [list [dict get $run pin_dbm] [dict get $run pout_tone_dbm] \
            [dict get $run im3_dbc] [dict get $run oip3_dbm] \
            [dict get $model pout_tone_dbm] [dict get $model im3_dbc] [dict get $model oip3_dbm]]
    }
    write_data $out/drive_compare.dat "pin_dbm pout_transistor_dbm im3_transistor_dbc oip3_transistor_dbm\
        pout_model_dbm im3_model_dbc oip3_model_dbm" $rows
    write_data $out/drive_compare_v2.dat "pin_dbm pout_transistor_dbm lower_transistor_dbc upper_transistor_dbc\
        lower_v2_dbc upper_v2_dbc lower_v1_dbc upper_v1_dbc" \
        [lmap run $transistors second $seconds model $models {list [dict get $run pin_dbm] \
            [dict get $run pout_tone_dbm] [dict get $run im3_lower_dbc] [dict get $run im3_upper_dbc] \
            [dict get $second im3_lower_dbc] [dict get $second im3_upper_dbc] \
            [dict get $model im3_lower_dbc] [dict get $model im3_upper_dbc]}]
    write_data $out/drive_model.dat "pin_dbm pout_dbm im3_dbc oip3_dbm" \
        [lmap run $sweep {list [dict get $run pin_dbm] [dict get $run pout_tone_dbm] \
            [dict get $run im3_dbc] [dict get $run oip3_dbm]}]
    write_data $out/carrier_model.dat "carrier_ghz gain_db oip3_dbm" \
        [lmap {ghz run} $model_f {list $ghz [dict get $run gain_db] [dict get $run oip3_dbm]}]
    write_data $out/carrier_transistor.dat "carrier_ghz gain_db oip3_dbm" \
        [lmap {ghz run} $transistor_f {list $ghz [dict get $run gain_db] [dict get $run oip3_dbm]}]

    # record
    set commit [string trim [exec git rev-parse --short HEAD]]
    if {[string trim [exec git status --porcelain --untracked-files=no -- cells benches layout meas model signoff]] ne ""} {
        append commit " with uncommitted changes"
    }
    set text "# Model sweeps\n\n"
    append text "Generated by scripts/model_sweeps.tcl (`make model-sweeps`) on commit $commit.\
        The model was fitted at tt by the model bench on $netlist, and every transistor run below\
        simulates the same netlist.\n\n"
    append text "At the specification's drive the model bench printed:\n\n| Figure | Value |\n|---|---|\n"
    dict for {name value} $fitted {
        append text "| $name | $value |\n"
    }

    # comparison over drive, shared with the datasheet
    set compare "| Input (dBm) | Output, transistors (dBm) | IM3, transistors (dBc) | OIP3, transistors (dBm)\
        | IM3, model (dBc) | OIP3, model (dBm) | Model - transistors (dB) |\n|---|---|---|---|---|---|---|\n"
    set inside {}
    set outside {}
    foreach run $transistors model $models {
        set delta [expr {[dict get $model oip3_dbm] - [dict get $run oip3_dbm]}]
        append compare [format "| %.2f | %.2f | %.2f | %.2f | %.2f | %.2f | %+.2f |\n" \
            [dict get $run pin_dbm] [dict get $run pout_tone_dbm] [dict get $run im3_dbc] \
            [dict get $run oip3_dbm] [dict get $model im3_dbc] [dict get $model oip3_dbm] $delta]
        if {abs($delta) <= 1.5} {
            lappend inside [format %.1f [dict get $run pin_dbm]]
        } else {
            lappend outside [format %.1f [dict get $run pin_dbm]]
        }
    }
    append compare "\nThe model's OIP3 is within 1.5 dB of the transistors' at the input levels\
        [join $inside {, }] dBm per tone."
    if {[llength $outside] > 0} {
        append compare " It is more than 1.5 dB apart at [join $outside {, }] dBm per tone."
    }
    append text "\n## OIP3 against drive at 2.0 GHz\n\n"
    append text "The model is run at the input level of each transistor run, so both columns see the same drive.\
        Levels are per tone.\n\n$compare"

    # second version, each side
    set channel [open $::second_coeffs r]
    gets $channel
    set provenance [string trim [regsub {^//\s*} [gets $channel] ""]]
    close $channel
    if {![regexp {two-tones at 2.0 GHz at (.*?) dBm a tone out} $provenance -> named]
            || [lsort -real [split [string map {" " ""} $named] ,]] ne [lsort -real $::fit_levels]} {
        error "$::second_coeffs was not fitted at the levels $::fit_levels dBm"
    }
    append text "\n\n## Second version: IM3 of each side against drive at 2.0 GHz\n\n"
    append text "The second version's coefficients are those of $::second_coeffs. Its first lines read:\
        \"$provenance\" The second version is run at the input level of each transistor run above.\
        Levels marked fit are the levels of its fit, and the others are checks between them that the fit\
        did not see. Each product is in dBc against the output tone on its own side, and the differences\
        are model minus transistors.\n\n"
    append text "| Output, transistors (dBm) | Level | Lower, transistors (dBc) | Lower, second (dB) | Lower, first (dB)\
        | Upper, transistors (dBc) | Upper, second (dB) | Upper, first (dB) |\n|---|---|---|---|---|---|---|---|\n"
    set second_rows {}
    set first_rows {}
    foreach run $transistors second $seconds model $models level $::transistor_levels {
        set kind [expr {$level in $::fit_levels ? "fit" : "check"}]
        set lower2 [expr {[dict get $second im3_lower_dbc] - [dict get $run im3_lower_dbc]}]
        set upper2 [expr {[dict get $second im3_upper_dbc] - [dict get $run im3_upper_dbc]}]
        set lower1 [expr {[dict get $model im3_lower_dbc] - [dict get $run im3_lower_dbc]}]
        set upper1 [expr {[dict get $model im3_upper_dbc] - [dict get $run im3_upper_dbc]}]
        lappend second_rows [list $lower2 $upper2]
        lappend first_rows [list $lower1 $upper1]
        append text [format "| %.2f | %s | %.2f | %+.2f | %+.2f | %.2f | %+.2f | %+.2f |\n" \
            [dict get $run pout_tone_dbm] $kind [dict get $run im3_lower_dbc] $lower2 $lower1 \
            [dict get $run im3_upper_dbc] $upper2 $upper1]
    }
    set second_window [window_text "second version" $transistors $second_rows $centre]
    set first_window [window_text "first version" $transistors $first_rows $centre]
    append text "\n$second_window $first_window\
        These windows hold at the levels of the table, which is all that the sweep shows.\n"

    append text "\n\n## The model over drive at 2.0 GHz\n\n"
    append text "From 20 dB below the specification's drive to the transistors' input 1 dB point\
        ([format %.2f $ip1db] dBm, one tone).\n\n"
    append text "| Input (dBm) | Output (dBm) | IM3 (dBc) | OIP3 (dBm) |\n|---|---|---|---|\n"
    foreach run $sweep {
        append text [format "| %.0f | %.2f | %.2f | %.2f |\n" [dict get $run pin_dbm] \
            [dict get $run pout_tone_dbm] [dict get $run im3_dbc] [dict get $run oip3_dbm]]
    }
    append text "\n## Gain and OIP3 over carrier\n\n"
    append text "OIP3 at -3 dBm per output tone. The model is fitted at 1.8 and 2.2 GHz, so the\
        transistor figures there are the fit's residual, and at 2.0 GHz a prediction.\n\n"
    append text "| Carrier (GHz) | Gain, model (dB) | OIP3, model (dBm) | Gain, transistors (dB) | OIP3, transistors (dBm) |\n|---|---|---|---|---|\n"
    foreach {ghz run} $model_f {
        set key [format %.1f $ghz]
        if {abs($ghz * 10 - round($ghz * 10)) < 1e-9 && [dict exists $transistor_f $key]} {
            set t [dict get $transistor_f $key]
            set columns [format "%.2f | %.2f" [dict get $t gain_db] [dict get $t oip3_dbm]]
        } else {
            set columns "- | -"
        }
        append text [format "| %.2f | %.2f | %.2f | %s |\n" $ghz [dict get $run gain_db] \
            [dict get $run oip3_dbm] $columns]
    }
    set channel [open $record w]
    puts -nonewline $channel $text
    close $channel
    say "written $record and the data in $out"

    # the datasheet's part
    set block "From $record, on commit $commit. The model was fitted at tt on $netlist.\
        Levels are per tone at 2.0 GHz.\n\n$compare\n\nFor the second version, from the same\
        record: $second_window $first_window\n"
    set sheet doc/datasheet.md
    replace_marked $sheet model [string trimright $block \n]
    say "written the model part of $sheet"
}

if {[catch {main $argv} message]} {
    puts stderr "model-sweeps: $message"
    exit 1
}
