# Measurement test set-up

package require tcltest 2
namespace import -force ::tcltest::*
tcltest::configure -verbose {pass skip error}
tcltest::configure {*}$argv
fconfigure stdout -buffering line

set ::root [file dirname [file dirname [file normalize [info script]]]]
source [file join $::root meas spectrum.tcl]
# the scripts run from the project's root, as signoff starts them
cd $::root

# Run tclsh meas/SCRIPT ARGS. With dir, SIGNOFF_DIR is set to it.
# Returns a dict: status (exit code), output (stdout and stderr),
# figures (dict of the "name = number" lines).
proc run_meas {script args} {
    run_script [file join meas $script] {*}$args
}

# Run tclsh PATH ARGS (PATH from the project's root) as run_meas does
proc run_script {path args} {
    set dir ""
    if {[lindex $args 0] eq "-signoff_dir"} {
        set dir [lindex $args 1]
        set args [lrange $args 2 end]
    }
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    if {$dir ne ""} {
        set ::env(SIGNOFF_DIR) $dir
    }
    set code [catch {exec -ignorestderr tclsh $path {*}$args 2>@1} out opts]
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    set status 0
    if {$code} {
        set ec [dict get $opts -errorcode]
        set status [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
        regsub {\n?child process exited abnormally$} $out {} out
    }
    set figures [dict create]
    foreach line [split $out \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [dict create status $status output $out figures $figures]
}

# The figure NAME from a run_meas result, or an error that shows the output.
proc figure {result name} {
    if {[dict get $result status] != 0 || ![dict exists $result figures $name]} {
        error "no figure $name (exit [dict get $result status]): [dict get $result output]"
    }
    return [dict get $result figures $name]
}

# A failed run: exit status non-zero and no figure printed. Returns the message.
proc failure {result} {
    if {[dict get $result status] == 0} {
        return "exit 0: [dict get $result output]"
    }
    if {[dict size [dict get $result figures]] != 0} {
        return "figures printed: [dict get $result output]"
    }
    return "failed: [dict get $result output]"
}

# |a - b| <= tol, else a message that names both
proc near {a b tol} {
    if {abs($a - $b) <= $tol} {
        return ok
    }
    return "$a is not within $tol of $b"
}

# A new folder under /tmp with a unique name
proc scratch_dir {} {
    return [exec mktemp -d /tmp/alotone-meas.XXXXXX]
}

# Run ngspice -b on tests/cases/DECK in dir (as signoff does: the deck's own
# folder, one thread, numdgt=10). Fails on a non-zero exit or an "Error" line.
# Returns the log.
proc run_ngspice {dir deck} {
    file copy -force [file join $::cases $deck] $dir
    set fh [open [file join $dir .spiceinit] w]
    puts $fh "set num_threads=1\nset numdgt=10"
    close $fh
    puts "     running ngspice -b $deck in $dir"
    set here [pwd]
    cd $dir
    set code [catch {exec -ignorestderr ngspice -b $deck 2>@1} log]
    cd $here
    set fh [open [file join $dir [file rootname $deck].log] w]
    puts $fh $log
    close $fh
    if {$code} {
        error "ngspice failed on $deck: $log"
    }
    foreach line [split $log \n] {
        if {[string match -nocase "*error*" $line]} {
            error "ngspice reported an error on $deck: $line"
        }
    }
    return $log
}

# Generate the synthetic inputs next to a copy of the decks
set ::cases [scratch_dir]
exec tclsh [file join $::root tests cases make_cases.tcl] $::cases
foreach deck [glob [file join $::root tests cases *.cir]] {
    file copy $deck $::cases
}
proc remove_cases {} {
    file delete -force $::cases
}

# dBm into 50 ohm of a peak amplitude
proc dbm {a} { expr {10 * log10($a * $a / 100.0 / 1e-3)} }
