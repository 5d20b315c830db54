# Tests of meas/twotone.tcl

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Ideal cubic y = a1 x + a3 x^3 with two input tones of amplitude A each
# (the constants of tests/cases/make_cases.tcl). Output tone amplitude
# |a1 A + 9/4 a3 A^3|, product amplitude |3/4 a3 A^3|.
proc cubic_answer {a1 a3 A} {
    set fund [expr {abs($a1 * $A + 2.25 * $a3 * pow($A, 3))}]
    set prod [expr {abs(0.75 * $a3 * pow($A, 3))}]
    set im3 [expr {20 * log10($prod / $fund)}]
    set pout [dbm $fund]
    return [list $im3 [expr {$pout - $im3 / 2}] $pout]
}

test twotone-1.1 {ideal cubic: IM3 and OIP3 within 0.1 dB of the analytic answer} -body {
    lassign [cubic_answer 10.0 -150.0 0.0226] im3 oip3 pout
    set r [run_meas twotone.tcl [file join $cases twotone_cubic_synth.spectrum]]
    list [near [figure $r im3_dbc] $im3 0.1] [near [figure $r oip3_dbm] $oip3 0.1] \
         [near [figure $r pout_tone_dbm] $pout 0.01]
} -result {ok ok ok}

test twotone-2.1 {lower product worse: reported against the 1.99 GHz tone} -body {
    set r [run_meas twotone.tcl [file join $cases twotone_lower_worse.spectrum]]
    list [near [figure $r im3_dbc] -45.0 0.001] [near [figure $r oip3_dbm] 19.55 0.001] \
         [near [figure $r pout_tone_dbm] -3.05 0.001]
} -result {ok ok ok}

test twotone-2.2 {upper product worse: reported against the 2.01 GHz tone} -body {
    set r [run_meas twotone.tcl [file join $cases twotone_upper_worse.spectrum]]
    list [near [figure $r im3_dbc] -45.0 0.001] [near [figure $r oip3_dbm] 19.6 0.001] \
         [near [figure $r pout_tone_dbm] -3.1 0.001]
} -result {ok ok ok}

test twotone-2.4 {both products printed in either order} -body {
    set lower [run_meas twotone.tcl [file join $cases twotone_lower_worse.spectrum]]
    set upper [run_meas twotone.tcl [file join $cases twotone_upper_worse.spectrum]]
    list [near [figure $lower im3_lower_dbc] -45.0 0.001] [near [figure $lower im3_upper_dbc] -52.0 0.001] \
         [near [figure $upper im3_lower_dbc] -52.0 0.001] [near [figure $upper im3_upper_dbc] -45.0 0.001]
} -result {ok ok ok ok}

test twotone-2.3 {another carrier and level: bins and target follow the arguments} -body {
    source [file join $::root meas twotone.tcl]
    set f [twotone_figures [file join $cases twotone_1g8_lower_worse.spectrum] 180 0.0]
    list [near [dict get $f im3_dbc] -45.05 0.001] [near [dict get $f oip3_dbm] 22.575 0.001] \
         [near [dict get $f pout_tone_dbm] -0.05 0.001]
} -result {ok ok ok}

test twotone-2.4 {another carrier: a tone off the target level fails and names its frequency} -body {
    source [file join $::root meas twotone.tcl]
    catch {twotone_figures [file join $cases twotone_1g8_lower_worse.spectrum] 180 -3.0} msg
    set msg
} -match glob -result {output tone at 1.79 GHz is 0.050 dBm*}

test twotone-3.1 {a tone 0.25 dB under -3 dBm breaks the level rule} -body {
    failure [run_meas twotone.tcl [file join $cases twotone_low_tone.spectrum]]
} -match glob -result {failed: twotone: output tone at 1.99 GHz is -3.250 dBm*}

foreach {n file pattern} {
    1 no_such.spectrum   {*missing}
    2 empty.spectrum     {*empty}
    3 garbled.spectrum   {*not a number*}
    4 npot.spectrum      {*not a power of two}
    5 padded.spectrum    {*zero-padded*}
    6 short256.spectrum  {*not 2048}
    7 gain_known.spectrum {*1.99 GHz is -390.000 dBm*}
} {
    test twotone-4.$n "$file fails" -body {
        failure [run_meas twotone.tcl [file join $cases $file]]
    } -match glob -result "failed: twotone: $pattern"
}

test twotone-5.1 {reads twotone.spectrum in SIGNOFF_DIR} -setup {
    set dir [scratch_dir]
    file copy [file join $cases twotone_upper_worse.spectrum] [file join $dir twotone.spectrum]
} -body {
    set r [run_meas twotone.tcl -signoff_dir $dir]
    near [figure $r im3_dbc] -45.0 0.001
} -cleanup {
    file delete -force $dir
} -result ok

test twotone-5.2 {an empty SIGNOFF_DIR fails} -setup {
    set dir [scratch_dir]
} -body {
    failure [run_meas twotone.tcl -signoff_dir $dir]
} -cleanup {
    file delete -force $dir
} -match glob -result {failed: *twotone.spectrum: missing}

test twotone-5.3 {neither SIGNOFF_DIR nor a file fails} -body {
    failure [run_meas twotone.tcl]
} -match glob -result {failed: twotone: SIGNOFF_DIR is not set*}

remove_cases
cleanupTests
