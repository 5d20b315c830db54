# Alotone model bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas spectrum.tcl]
source [file join $root meas twotone.tcl]
fconfigure stdout -buffering line

namespace eval bench {
    variable root $::root
    variable dir
    variable header
    variable netlist

    # fit carriers, and the carrier where the model is compared with the transistors
    variable fit_carriers {1.8e9 2.2e9}
    variable carrier 2.0e9

    # -3 dBm per output tone into 50 ohm, peak volts
    variable tone_v 0.2238721

    # The compress deck's drive sweep without its +8 dBm overdrive, which
    # only the overdrive rows of the compress bench read
    variable sweep_only {
        "tran 10p 1200n 0 10p" "tran 10p 1050n 0 10p"
        "* overdrive at +8 dBm available, then back to small signal" "quit"
    }

    # The sparam deck's S21 over the band into a table, without its 4 GHz sweep
    variable band_sweep {
        "sp lin 3 1.99g 2.01g" "sp lin 21 1.8g 2.2g"
        "let s21_db = db(s_2_1[1])" "set wr_singlescale wr_vecnames"
        "let s11_db = db(s_1_1[1])" "wrdata s21.table s_2_1"
        "echo \"s21_db = $&s21_db\"" "quit"
    }

    # runs still going in ngspice_all, and how each ended
    variable running 0
    variable ended
}

proc bench::say {message} {
    puts "model: $message"
}

proc bench::need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: run this bench through signoff"
    }
    return $::env($name)
}

proc bench::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc bench::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Copy a bench deck so that it simulates the configured netlist
# ngspice keeps the first definition of a subcircuit, so the header and the
# netlist go right after the title line, and the deck's own include of the
# core is dropped. edits is a list of line pairs: each old line must occur
# exactly once.
proc bench::deck {name folder edits} {
    variable root
    variable header
    variable netlist
    set lines [split [read_file [file join $root benches $name.sp]] \n]
    set out [list [lindex $lines 0] ".include $header" ".include $netlist"]
    set core 0
    foreach line [lrange $lines 1 end] {
        if {$line eq ".include ../cells/alotone_core.sp"} {
            incr core
            continue
        }
        if {[regexp {^\.include\s+\.\./(\S+)$} $line -> path]} {
            set line ".include [file join $root $path]"
        } elseif {[regexp {^\.include\s+(\S+)$} $line -> path]} {
            set line ".include [file join $root benches $path]"
        }
        lappend out $line
    }
    if {$core != 1} {
        error "benches/$name.sp includes ../cells/alotone_core.sp $core times, not once"
    }

    # Name inner nets as the flat extraction does (xcore.xbra.e1 is xcore.xbra_e1),
    # as signoff does for its own decks.
    if {[flat $netlist]} {
        set out [lmap line $out {regsub -all {\m(xcore\.x\w+)\.(\w+)} $line {\1_\2}}]
    }
    foreach {old new} $edits {
        set at [lsearch -all -exact $out $old]
        if {[llength $at] != 1} {
            error "benches/$name.sp has the line \"$old\" [llength $at] times, not once"
        }
        lset out [lindex $at 0] $new
    }
    file mkdir $folder
    set path [file join $folder $name.sp]
    write_file $path [join $out \n]
    return $path
}

# A netlist that defines alotone_core alone, with no subcircuits below it
proc bench::flat {netlist} {
    set cells [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)} [read_file $netlist]]
    set names [lmap {line name} $cells {string tolower $name}]
    if {"alotone_core" ni $names} {
        error "$netlist does not define alotone_core"
    }
    return [expr {[llength $names] == 1}]
}

# Run decks at once, each in its own folder with one ngspice thread;
# returns their logs in the order given. Every run is waited for before
# a failure of any of them is reported.
proc bench::ngspice_all {decks} {
    variable running
    variable ended
    set here [pwd]
    set runs {}
    set ended [dict create]
    foreach deck $decks {
        set deck [file normalize $deck]
        set folder [file dirname $deck]
        set log [file rootname $deck].log
        say "running ngspice on [file tail $folder]/[file tail $deck]"
        cd $folder
        set channel [open |[list ngspice -b [file tail $deck] 2>@1] r]
        cd $here
        set copy [open $log w]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list bench::end_run $channel $copy]
        lappend runs $channel $deck $log
        incr running
    }
    while {$running > 0} {
        vwait bench::running
    }
    set logs {}
    foreach {channel deck log} $runs {
        lassign [dict get $ended $channel] code message
        if {$code} {
            error "ngspice failed on $deck (see $log): $message"
        }
        lappend logs [check_log $log]
    }
    return $logs
}

# Copy a run's output into its log; at its end, its exit status comes
# with close
proc bench::end_run {channel copy} {
    variable running
    variable ended
    puts -nonewline $copy [read $channel]
    if {![eof $channel]} {
        return
    }
    close $copy
    fconfigure $channel -blocking 1
    set code [catch {close $channel} message]
    dict set ended $channel [list $code $message]
    incr running -1
}

# The text of an ngspice log, which must hold no error and no second
# definition of a cell
proc bench::check_log {log} {
    set text [read_file $log]
    foreach line [split $text \n] {
        if {[string match -nocase "*redefinition*" $line]} {
            error "$log: \"$line\": a cell was defined twice, so the run may not\
                simulate the configured netlist"
        }
        if {[regexp {^\s*Error} $line]} {
            error "$log: \"$line\""
        }
    }
    return $text
}

# Run one deck in its folder; returns its log
proc bench::ngspice {deck} {
    return [lindex [ngspice_all [list $deck]] 0]
}

# The number printed as "name = number" in a log, exactly once
proc bench::printed {text name where} {
    set found [regexp -all -inline -line "^$name = (\\S+)\$" $text]
    if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
        error "$where: no single figure $name"
    }
    return [lindex $found 1]
}

# Run a measurement script on a file; returns its figures as a dict
proc bench::measure {script path} {
    variable root
    if {[catch {exec tclsh [file join $root meas $script] $path 2>@1} text]} {
        error "meas/$script on $path: $text"
    }
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]
                || ![string is double -strict $value]} {
            error "meas/$script on $path: unparsed line \"$line\""
        }
        dict set figures $name $value
    }
    return $figures
}

# Whether the core in a netlist has the trim inputs TRIM0 to TRIM3
proc bench::trimmed {netlist} {
    set text [regsub -all {\n\+} [read_file $netlist] " "]
    if {![regexp -line -nocase {^\.subckt\s+alotone_core\s+(.*)$} $text -> ports]} {
        error "$netlist does not define alotone_core"
    }
    set ports [string toupper [regexp -all -inline {\S+} $ports]]
    set found [llength [lmap bit {0 1 2 3} {if {"TRIM$bit" ni $ports} continue; set bit}]]
    if {$found != 0 && $found != 4} {
        error "$netlist: alotone_core has $found of the ports TRIM0 to TRIM3"
    }
    return [expr {$found == 4}]
}

# Transistor runs at this corner, all at once
proc bench::transistors {} {
    variable root
    variable dir
    variable netlist
    variable fit_carriers
    variable carrier
    variable sweep_only
    variable band_sweep
    set runs [dict create]
    set decks [list [deck compress [file join $dir compress] $sweep_only]]
    dict set runs compress [file join $dir compress compress.table]
    lappend decks [deck sparam [file join $dir sparam] $band_sweep]
    dict set runs gain [file join $dir sparam s21.table]
    foreach fc [concat $fit_carriers [list $carrier]] {
        set ghz [format %.1f [expr {$fc / 1e9}]]
        set folder [file join $dir twotone_$ghz]
        lappend decks [deck twotone $folder [list ".param fc=2.0g" ".param fc=${ghz}g"]]
        dict set runs twotone_$ghz [file join $folder twotone.spectrum]
    }

    # every trim code in one run, where the core has the trim
    if {[trimmed $netlist]} {
        if {![file exists [file join $root benches trim_codes.sp]]} {
            error "alotone_core has the ports TRIM0 to TRIM3, but benches/trim_codes.sp is missing"
        }
        set deck [deck trim_codes [file join $dir trim_codes] {}]
        lappend decks $deck
        dict set runs trim [file rootname $deck].log
    } else {
        say "alotone_core has no ports TRIM0 to TRIM3, so no trim run"
        dict set runs trim none
    }

    lappend decks [deck disable [file join $dir disable] {}] [deck startup [file join $dir startup] {}]
    set logs [ngspice_all $decks]
    dict set runs ioff_ua [printed [lindex $logs end-1] ivcc_ua "disable run"]
    dict set runs tstart_ns [printed [lindex $logs end] settle_ns "startup run"]
    return $runs
}

# Fit the coefficients into the run folder
proc bench::fit {runs} {
    variable root
    variable dir
    variable fit_carriers
    lassign $fit_carriers f1 f2
    set log [file join $dir fit.log]
    say "fitting, log in fit.log"
    set code [catch {exec tclsh [file join $root model fit.tcl] \
        -corner $::env(SIGNOFF_CORNER) \
        -f1 $f1 -twotone1 [dict get $runs twotone_[format %.1f [expr {$f1 / 1e9}]]] \
        -f2 $f2 -twotone2 [dict get $runs twotone_[format %.1f [expr {$f2 / 1e9}]]] \
        -gain [dict get $runs gain] -compress [dict get $runs compress] -trim [dict get $runs trim] \
        -ioff_ua [dict get $runs ioff_ua] -tstart_ns [dict get $runs tstart_ns] \
        -out $dir >& $log} message]
    if {$code} {
        error "the fit failed (see $log): [string trim [read_file $log]]"
    }
    return [file join $dir coeffs.svh]
}

# Compile the model's driver with the fitted coefficients into folder
proc bench::compile {fc coeffs folder} {
    variable root
    file mkdir $folder
    set binary [file join $folder twotone_tb.vvp]
    if {[catch {exec iverilog -g2012 -o $binary -I [file dirname $coeffs] -P twotone_tb.FC_HZ=$fc \
            [file join $root model alotone.sv] [file join $root model tb twotone_tb.sv] 2>@1} text]} {
        error "iverilog: $text"
    }
    return $binary
}

# Run the model on tones of envelope amplitude ain; returns the spectrum path
proc bench::model_run {binary tones ain name} {
    set folder [file dirname $binary]
    set samples [file join $folder $name.samples]
    set spectrum [file join $folder $name.spectrum]
    say "running the model: $tones tone(s) of [format %.6g $ain] V, $name"
    if {[catch {exec vvp -n $binary +tones=$tones +ain=$ain +out=$samples 2>@1} text]} {
        error "vvp: $text"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {error|fatal|warning} $line]} {
            error "vvp: \"$line\""
        }
    }
    spectrum::from_samples $samples $spectrum
    return $spectrum
}

# Model two-tone at the carrier's bin, corrected once to -3 dBm per output tone
proc bench::model_twotone {binary guess {centre 200}} {
    variable tone_v
    set spectrum [model_run $binary 2 $guess twotone_first]
    set spec [spectrum::read $spectrum]
    set lo [spectrum::amplitude $spec out [expr {$centre - 1}]]
    set hi [spectrum::amplitude $spec out [expr {$centre + 1}]]
    if {!($lo > 0 && $hi > 0)} {
        error "model two-tone: no output tones"
    }
    set ain [expr {$guess * $tone_v / sqrt($lo * $hi)}]
    return [model_run $binary 2 $ain twotone]
}

proc bench::main {} {
    variable root
    variable dir
    variable header
    variable netlist
    variable carrier
    set dir [need_env SIGNOFF_DIR]
    set header [need_env SIGNOFF_HEADER]
    set netlist [need_env SIGNOFF_NETLIST]
    need_env SIGNOFF_CORNER

    # transistors and fit
    set runs [transistors]
    set coeffs [fit $runs]

    # transistors at the carrier
    set transistor [measure twotone.tcl [dict get $runs twotone_2.0]]
    set spec [spectrum::read [dict get $runs twotone_2.0]]
    set x1 [expr {[spectrum::amplitude $spec emf 199] / 2.0}]

    # Take the transistors' small-signal gain at the carrier from the two-tone run, with the
    # fitted cubic divided out, so that it is independent of the AC sweep that the model's
    # gain comes from.
    source [file join $root model fit.tcl]
    set fitted [fit::read_coeffs $coeffs]
    set c3 [fit::interpolate_c3 [dict get $fitted F1_HZ] \
        [list [dict get $fitted C3_1_RE] [dict get $fitted C3_1_IM]] [dict get $fitted F2_HZ] \
        [list [dict get $fitted C3_2_RE] [dict get $fitted C3_2_IM]] $carrier]
    set g [fit::carrier_gain [fit::twotone [dict get $runs twotone_2.0] $carrier] $c3]
    set transistor_gain [expr {20.0 * log10([fit::cabs $g])}]

    # model at the carrier
    set binary [compile $carrier $coeffs [file join $dir model]]
    set gain [dict get [measure gain.tcl [model_run $binary 1 1e-3 gain]] gain_db]
    set model [measure twotone.tcl [model_twotone $binary $x1]]

    # figures
    set error [expr {abs([dict get $model oip3_dbm] - [dict get $transistor oip3_dbm])}]
    set gain_error [expr {abs($gain - $transistor_gain)}]
    puts [format "transistor_gain_db = %.4f" $transistor_gain]
    puts [format "transistor_im3_dbc = %.4f" [dict get $transistor im3_dbc]]
    puts [format "transistor_oip3_dbm = %.4f" [dict get $transistor oip3_dbm]]
    puts [format "gain_db = %.4f" $gain]
    puts [format "gain_error_db = %.4f" $gain_error]
    puts [format "im3_dbc = %.4f" [dict get $model im3_dbc]]
    puts [format "oip3_dbm = %.4f" [dict get $model oip3_dbm]]
    puts [format "oip3_error_db = %.4f" $error]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {bench::main} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
