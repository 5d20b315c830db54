# Alotone model, second version: drive sweep and fit
#
# Usage: tclsh scripts/model_v2.tcl ?-runs FOLDER? CORNER ?CORNER ...?
# FOLDER holds earlier runs of the model bench, one folder a corner (for
# example build/signoff/alotone/spec/model after make check). Without it the
# model bench runs at each corner through signoff sim.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model bench.tcl]
source [file join $root model fit_v2.tcl]
fconfigure stdout -buffering line
cd $root

set config signoff/alotone.toml
set out build/model_v2
set coefficients model/coeffs_v2

# output levels per tone of the fit's two-tone runs at 2.0 GHz (dBm)
set levels {-23 -13 -3 -1 2.5 4}

# two-tone runs at once, one ngspice thread each
set batch 3

proc say {message} {
    puts "model-v2: $message"
}

# The model bench's folder of one corner, run afresh unless runs is given
proc fit_folder {corner runs} {
    global config out
    if {$runs ne ""} {
        set folder [file join $runs $corner]
    } else {
        set run [file join $out $corner fit]
        file delete -force $run
        say "signoff sim $config model --corner $corner --samples 0 -j 1 --out $run"
        set status [catch {exec signoff sim $config model --corner $corner --samples 0 -j 1 --out $run 2>@1} output]
        puts $output
        if {$status} {
            error "the model bench failed at $corner"
        }
        set folder [file join $run spec model $corner]
    }
    foreach file {coeffs.svh header.spice cells.spice twotone_2.0/twotone.spectrum} {
        if {![file exists [file join $folder $file]]} {
            error "$folder/$file is missing"
        }
    }
    if {![file exists [file join $folder .. .. .. spice .spiceinit]]} {
        error "$folder is not inside a signoff run: its spice/.spiceinit is missing"
    }
    return [file normalize $folder]
}

# Transistor two-tones at 2.0 GHz over the levels; the model bench's own
# run stands for -3 dBm. Returns the spectra in the order of the levels.
proc sweep {corner fit} {
    global out levels batch
    set ::env(SPICE_USERINIT_DIR) [file normalize [file join $fit .. .. .. spice]]
    set bench::header [file join $fit header.spice]
    set bench::netlist [file join $fit cells.spice]
    set spectra {}
    set decks {}
    foreach level $levels {
        if {$level == -3} {
            lappend spectra [file join $fit twotone_2.0 twotone.spectrum]
            continue
        }
        set target [expr {$bench::tone_v * pow(10, ($level + 3) / 20.0)}]
        set guess [expr {0.056 * pow(10, ($level + 3) / 20.0)}]
        set folder [file join $out $corner level_$level]
        file delete -force $folder
        lappend decks [bench::deck twotone $folder [list \
            "set tt_ain = 0.056" "set tt_ain = [format %.6g $guess]" \
            "let tt_new = \$tt_ain * 0.2238721/sqrt(tt_lo*tt_hi)" \
            "let tt_new = \$tt_ain * [format %.7g $target]/sqrt(tt_lo*tt_hi)"]]
        lappend spectra [file join $folder twotone.spectrum]
    }
    for {set first 0} {$first < [llength $decks]} {incr first $batch} {
        bench::ngspice_all [lrange $decks $first [expr {$first + $batch - 1}]]
    }
    return $spectra
}

# Both versions of the model at the input of each transistor run
proc compare {corner first second spectra} {
    global out
    set results {}
    foreach version {1 2} coeffs [list $first $second] {
        set folder [file join $out $corner model_v$version]
        file mkdir $folder
        file copy -force $coeffs [file join $folder coeffs.svh]
        set binary [bench::compile 2.0e9 [file join $folder coeffs.svh] $folder]
        set index 0
        foreach spectrum $spectra {
            set spec [spectrum::read $spectrum]
            set x [expr {[spectrum::amplitude $spec emf 199] / 2.0}]
            set model [twotone_products [spectrum::read [bench::model_run $binary 2 $x level_[incr index]]] 200]
            dict set results $version $spectrum $model
        }
    }
    set rows {}
    foreach spectrum $spectra {
        set spec [spectrum::read $spectrum]
        set transistor [twotone_products $spec 200]
        set row [list [spectrum::dbm [expr {[spectrum::amplitude $spec emf 199] / 2.0}]] \
            [dict get $transistor pout_tone_dbm] \
            [dict get $transistor im3_lower_dbc] [dict get $transistor im3_upper_dbc]]
        foreach version {1 2} {
            set model [dict get $results $version $spectrum]
            lappend row [dict get $model im3_lower_dbc] [dict get $model im3_upper_dbc]
        }
        lappend rows $row
    }
    return $rows
}

# A path below the project's root, named from the root
proc relative {path} {
    global root
    set parts [file split [file normalize $path]]
    set base [file split $root]
    if {[lrange $parts 0 [llength $base]-1] eq $base} {
        return [file join {*}[lrange $parts [llength $base] end]]
    }
    return $path
}

# The commit, and whether the files that a run depends on differ from it.
# The coefficient files that this script writes are left out.
proc commit {} {
    set commit [string trim [exec git rev-parse --short HEAD]]
    if {[string trim [exec git status --porcelain --untracked-files=no -- cells benches layout meas model signoff \
            :!model/coeffs_v2]] ne ""} {
        append commit " with uncommitted changes"
    }
    return $commit
}

proc main {argv} {
    global out coefficients levels
    set runs ""
    if {[lindex $argv 0] eq "-runs"} {
        set runs [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] == 0} {
        error "usage: tclsh scripts/model_v2.tcl ?-runs FOLDER? CORNER ?CORNER ...?"
    }
    set command [concat tclsh scripts/model_v2.tcl [expr {$runs eq "" ? "" : "-runs $runs"}] $argv]
    foreach corner $argv {
        say "corner $corner"
        set fit [fit_folder $corner $runs]
        set spectra [sweep $corner $fit]

        # fit, with the run named in the file
        set folder [file join $out $corner]
        set run "`$command` on commit [commit]: transistor two-tones at 2.0 GHz at\
            [join $levels {, }] dBm a tone out on the netlist of [relative [file join $fit cells.spice]],\
            and the first version's coefficients of that run"
        set target [file join $coefficients $corner.svh]
        set arguments [list -corner $corner -coeffs [file join $fit coeffs.svh] -run $run -out $target]
        foreach spectrum $spectra {
            lappend arguments -twotone $spectrum
        }
        say "fitting, log in [file join $folder fit.log]"
        if {[catch {exec tclsh model/fit_v2.tcl {*}$arguments > [file join $folder fit.log] 2>@1} message]} {
            error "the fit failed at $corner (see [file join $folder fit.log]): $message"
        }
        puts [bench::read_file [file join $folder fit.log]]

        # both versions against the transistors
        set rows [compare $corner [file join $fit coeffs.svh] $target $spectra]
        set channel [open [file join $folder compare.dat] w]
        puts $channel "# Generated by scripts/model_v2.tcl from $run"
        puts $channel "pin_dbm pout_dbm lower_transistor_dbc upper_transistor_dbc\
            lower_v1_dbc upper_v1_dbc lower_v2_dbc upper_v2_dbc"
        foreach row $rows {
            puts $channel [join [lmap value $row {format %.4f $value}] " "]
            say [format "%.2f dBm out: lower %.2f dBc (first %+.2f, second %+.2f), upper %.2f dBc (first %+.2f, second %+.2f)" \
                [lindex $row 1] [lindex $row 2] [expr {[lindex $row 4] - [lindex $row 2]}] \
                [expr {[lindex $row 6] - [lindex $row 2]}] [lindex $row 3] \
                [expr {[lindex $row 5] - [lindex $row 3]}] [expr {[lindex $row 7] - [lindex $row 3]}]]
        }
        close $channel
        say "wrote $target and [file join $folder compare.dat]"
    }
}

if {[catch {main $argv} message]} {
    puts stderr "model-v2: $message"
    exit 1
}
