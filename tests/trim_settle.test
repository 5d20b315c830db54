# Tests of meas/trim_settle.tcl

source [file join [file dirname [file normalize [info script]]] common.tcl]

# write the settling records beside the other cases
puts "     writing the settling records into $cases"
exec tclsh [file join $root tests cases make_settle.tcl] $cases

# Time for an exponential change of 0.4 dB to come within 0.1 dB of its
# final amplitude: from above after the first edge, from below after the
# second.
proc settle_answer {tau way} {
    if {$way eq "up"} {
        set ratio [expr {(pow(10, 0.02) - 1) / (pow(10, 0.005) - 1)}]
    } else {
        set ratio [expr {(1 - pow(10, -0.02)) / (1 - pow(10, -0.005))}]
    }
    return [expr {$tau * log($ratio)}]
}

proc settle_case {name} {
    run_meas trim_settle.tcl [file join $::cases settle_$name.data]
}

test trim_settle-1.1 {each change settles as its time constant gives, within 0.5 ns} -body {
    set r [settle_case up10_down20]
    list [near [figure $r settle_up_ns] [settle_answer 10 up] 0.5] \
        [near [figure $r settle_down_ns] [settle_answer 20 down] 0.5] \
        [near [figure $r settle_ns] [settle_answer 20 down] 0.5]
} -result {ok ok ok}

test trim_settle-1.2 {the slower edge is reported in either order} -body {
    set r [settle_case up20_down10]
    list [near [figure $r settle_up_ns] [settle_answer 20 up] 0.5] \
        [near [figure $r settle_down_ns] [settle_answer 10 down] 0.5] \
        [near [figure $r settle_ns] [settle_answer 20 up] 0.5]
} -result {ok ok ok}

test trim_settle-1.3 {the step of each change, with its sign} -body {
    set r [settle_case up10_down20]
    list [near [figure $r step_up_db] -0.4 0.005] [near [figure $r step_down_db] 0.4 0.005] \
        [near [figure $r glitch_db] 0.0 0.005]
} -result {ok ok ok}

test trim_settle-2.1 {a bump over the span and a dip under it, each by its own size} -body {
    set r [settle_case glitch]
    list [near [figure $r glitch_above_db] 0.5 0.01] [near [figure $r glitch_below_db] 0.8 0.01] \
        [near [figure $r glitch_db] 0.8 0.01] [near [figure $r settle_ns] 6.0 1.0]
} -result {ok ok ok ok}

test trim_settle-3.1 {a change still moving at the end of the record fails} -body {
    failure [settle_case slow]
} -match glob -result {failed: trim_settle: *still moving*}

test trim_settle-3.2 {a missing record fails} -body {
    failure [settle_case no_such]
} -match glob -result {failed: trim_settle: *missing}

test trim_settle-3.3 {a garbled row fails} -body {
    failure [settle_case garbled]
} -match glob -result {failed: trim_settle: *not a number*}

test trim_settle-3.4 {a record without trim3 fails} -body {
    failure [settle_case no_trim3]
} -match glob -result {failed: trim_settle: *no column "trim3"*}

test trim_settle-3.5 {a record with one edge fails} -body {
    failure [settle_case one_edge]
} -match glob -result {failed: trim_settle: *one rising and one falling*}

test trim_settle-3.6 {a step that does not divide the carrier period fails} -body {
    failure [settle_case odd_step]
} -match glob -result {failed: trim_settle: *does not divide*}

test trim_settle-3.7 {an empty record fails} -setup {
    set dir [scratch_dir]
    close [open [file join $dir trim_settle.data] w]
} -body {
    failure [run_meas trim_settle.tcl -signoff_dir $dir]
} -cleanup {
    file delete -force $dir
} -result {failed: trim_settle: record /*/trim_settle.data: empty} -match glob

test trim_settle-4.1 {reads trim_settle.data in SIGNOFF_DIR} -setup {
    set dir [scratch_dir]
    file copy [file join $cases settle_up10_down20.data] [file join $dir trim_settle.data]
} -body {
    near [figure [run_meas trim_settle.tcl -signoff_dir $dir] settle_ns] [settle_answer 20 down] 0.5
} -cleanup {
    file delete -force $dir
} -result ok

remove_cases
cleanupTests
