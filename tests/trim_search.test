# Tests of the trim search's figures (benches/trim_search.tcl)

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root benches trim_search.tcl]

# Ideal trim of 28 units from 18.6 dB: code n gives 20 log10(1 - n/28) less
proc ideal_gains {top} {
    set gains {}
    for {set code 0} {$code < 16} {incr code} {
        lappend gains [expr {$top + 20 * log10(1 - $code / 28.0)}]
    }
    return $gains
}

test trim_search-1.1 {ideal trim: range, steps over the codes that 3.5 dB needs, and the pick} -body {
    set found [trim::search [ideal_gains 18.6] 16.6]
    # 3.5 dB is first reached at code 10 (3.87 dB), so the steps run from
    # code 0 to 10: 0.3159 dB first, 0.4576 dB last
    list [near [dict get $found range_db] [expr {-20 * log10(13 / 28.0)}] 1e-9] \
        [dict get $found step_codes] \
        [near [dict get $found step_min_db] [expr {-20 * log10(27 / 28.0)}] 1e-9] \
        [near [dict get $found step_max_db] [expr {20 * log10(19 / 18.0)}] 1e-9] \
        [dict get $found code] \
        [near [dict get $found gain_error_signed_db] [expr {18.6 + 20 * log10(22 / 28.0) - 16.6}] 1e-9]
} -result {ok 10 ok ok 6 ok}

test trim_search-1.2 {the error is absolute, and signed under its own name} -body {
    # code 6 gives 16.507 dB
    set above [trim::search [ideal_gains 18.6] 16.45]
    set below [trim::search [ideal_gains 18.6] 16.55]
    list [dict get $above code] [near [dict get $above gain_error_signed_db] 0.0553 1e-4] \
        [dict get $below code] [near [dict get $below gain_error_signed_db] -0.0447 1e-4] \
        [near [dict get $below gain_error_db] 0.0447 1e-4]
} -result {6 ok 6 ok ok}

test trim_search-2.1 {a rise from code 3 to 4 reads as a step of zero or less} -body {
    set gains [ideal_gains 18.6]
    lset gains 4 [expr {[lindex $gains 3] + 0.2}]
    set found [trim::search $gains 16.6]
    near [dict get $found step_min_db] -0.2 1e-9
} -result ok

test trim_search-2.2 {the smallest and largest step are found wherever they lie} -body {
    set first [ideal_gains 18.6]
    lset first 1 [expr {[lindex $first 0] - 0.1}]
    set last [ideal_gains 18.6]
    lset last 10 [expr {[lindex $last 9] - 0.1}]
    set found [trim::search $last 16.6]
    list [near [dict get [trim::search $first 16.6] step_min_db] 0.1 1e-9] \
        [dict get $found step_codes] [near [dict get $found step_min_db] 0.1 1e-9]
} -result {ok 11 ok}

test trim_search-2.3 {a range short of 3.5 dB judges the steps over every code} -body {
    set gains {}
    for {set code 0} {$code < 16} {incr code} {
        lappend gains [expr {18.0 - 0.2 * $code}]
    }
    set found [trim::search $gains 16.6]
    list [dict get $found step_codes] [near [dict get $found range_db] 3.0 1e-9] \
        [near [dict get $found step_min_db] 0.2 1e-9] [dict get $found code]
} -result {15 ok ok 7}

test trim_search-3.1 {a missing figure in the ngspice log fails} -body {
    bench::printed "s21_code0_db = 18.6\n" s21_code1_db "trim_codes run"
} -returnCodes error -result {trim_codes run: no single figure s21_code1_db}

test trim_search-3.2 {an aborted transient fails the run though no line starts with Error} -setup {
    rename bench::ngspice saved_ngspice
    proc bench::ngspice {deck} {
        return "doAnalyses: TRAN:  Timestep too small; time = 1.1e-08\n\ntran simulation(s) aborted\ntwotone: first run\n"
    }
} -body {
    trim::ngspice twotone.sp
} -cleanup {
    rename bench::ngspice {}
    rename saved_ngspice bench::ngspice
} -returnCodes error -result {twotone.sp: "doAnalyses: TRAN:  Timestep too small; time = 1.1e-08"}

test trim_search-3.3 {the bench refuses a target that is not a number} -body {
    failure [run_script benches/trim_search.tcl 16.6dB]
} -match glob -result {failed: trim: usage: *}

test trim_search-3.4 {the bench fails outside signoff} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set result [failure [run_script benches/trim_search.tcl 16.6]]
    array set ::env $saved
    set result
} -match glob -result {failed: trim: SIGNOFF_DIR is not set*}

remove_cases
cleanupTests
