# Model coefficient files from a sign-off run
#
# Usage: tclsh scripts/model_coeffs.tcl RUN_FOLDER OUTPUT_FOLDER

proc say {message} {
    puts "model-coeffs: $message"
}

proc main {argv} {
    if {[llength $argv] != 2} {
        error "usage: tclsh scripts/model_coeffs.tcl RUN_FOLDER OUTPUT_FOLDER"
    }
    lassign $argv run output
    set stamp build/signoff/check.commit
    if {![file exists $stamp]} {
        error "$stamp is missing: make check records the commit that it ran"
    }
    set channel [open $stamp r]
    set commit [string trim [read $channel]]
    close $channel

    # every corner's rows of the model bench must have a value
    set values [file join $run spec values.csv]
    if {![file exists $values]} {
        error "$values is missing"
    }
    set channel [open $values r]
    set measured {}
    foreach line [lrange [split [read $channel] \n] 1 end] {
        lassign [split $line ,] row where value
        if {$row eq "model_gain" && [string is double -strict $value]} {
            lappend measured $where
        }
    }
    close $channel

    set folders [glob -nocomplain -type d -directory [file join $run spec model] *]
    if {[llength $folders] == 0} {
        error "no run of the model bench in $run"
    }
    file mkdir $output
    foreach folder [lsort $folders] {
        set corner [file tail $folder]
        set source [file join $folder coeffs.svh]
        if {$corner ni $measured} {
            error "the model bench gave no figure at $corner in $run"
        }
        if {![file exists $source]} {
            error "$source is missing"
        }
        set channel [open $source r]
        set text [read $channel]
        close $channel

        # keep the fit's own lines and name the run above them
        set target [file join $output $corner.svh]
        set channel [open $target w]
        puts $channel "// Copied by scripts/model_coeffs.tcl (make model-coeffs) from the signoff run of commit $commit."
        puts -nonewline $channel $text
        close $channel
        say "wrote $target"
    }
}

if {[catch {main $argv} message]} {
    puts stderr "model-coeffs: $message"
    exit 1
}
