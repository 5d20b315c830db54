# Tests of model/fit.tcl

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root model fit.tcl]

# The cubics of make_cases.tcl: G and c3 at 1.8 and 2.2 GHz as magnitude
# and degrees. The compress table follows knee 0.7 V, saturation 1.6 V,
# I0 20.5 mA and K2 0.55 A/V^2. The S21 table and the trim log follow
# band_gain and trim_lines there.
set known {
    g_18 {8.3 140.0} c3_18 {1.2 -115.0}
    g_22 {7.9 70.0}  c3_22 {2.6 -70.0}
}
proc band_gain {hz} {
    set u [expr {($hz - 1.8e9) / 0.4e9}]
    list [expr {18.4 + 0.3 * sin(acos(-1.0) * $u) - 0.6 * $u}] [expr {-160.0 - 175.0 * $u}]
}
proc known {name} {
    lassign [dict get $::known $name] magnitude degrees
    set a [expr {$degrees * acos(-1.0) / 180.0}]
    list [expr {$magnitude * cos($a)}] [expr {$magnitude * sin($a)}]
}

# Difference of two phasors in dB and degrees, within the given bounds
proc phasor_near {got want tol_db tol_deg} {
    set db [expr {20.0 * log10([fit::cabs $got] / [fit::cabs $want])}]
    set deg [fit::carg_deg [fit::cdiv $got $want]]
    if {abs($db) <= $tol_db && abs($deg) <= $tol_deg} {
        return ok
    }
    return [format "off by %.4f dB and %.3f deg" $db $deg]
}

# Relative difference in magnitude (%) and degrees, within the given bounds
proc c3_near {got want tol_percent tol_deg} {
    set percent [expr {100.0 * ([fit::cabs $got] / [fit::cabs $want] - 1.0)}]
    set deg [fit::carg_deg [fit::cdiv $got $want]]
    if {abs($percent) <= $tol_percent && abs($deg) <= $tol_deg} {
        return ok
    }
    return [format "off by %.3f %% and %.3f deg" $percent $deg]
}

# Run the fit script on files of the cases folder. Extra options replace
# the defaults. Returns the run_script dict with "svh" added, the path of
# the coefficient file.
proc run_fit {args} {
    set out [file join $::cases out[incr ::fit_runs]]
    set options [dict create \
        -corner tt -f1 1.8e9 -twotone1 fit_cubic_1.8.spectrum \
        -f2 2.2e9 -twotone2 fit_cubic_2.2.spectrum -gain fit_s21.table \
        -compress fit_compress.table -trim trim_codes.log \
        -ioff_ua 30 -tstart_ns 20 -out $out]
    foreach {option value} $args {
        dict set options $option $value
    }
    foreach option {-twotone1 -twotone2 -gain -compress -trim} {
        if {[dict exists $options $option] && [dict get $options $option] ni {"" none}} {
            dict set options $option [file join $::cases [dict get $options $option]]
        }
    }
    set result [run_script model/fit.tcl {*}[dict filter $options value ?*]]
    dict set result svh [file join $out coeffs.svh]
    return $result
}
set fit_runs 0

# coefficient pairs as phasors
proc pair {coeffs re im} {
    list [dict get $coeffs $re] [dict get $coeffs $im]
}

# ---- the cubic at two frequencies -----------------------------------------
set cubic [run_fit]
set coeffs {}

test fit-1.1 {the cubic fits, writes coeffs.svh and prints no "name = number" line} -body {
    if {[dict get $cubic status] != 0} {
        error "exit [dict get $cubic status]: [dict get $cubic output]"
    }
    set coeffs [fit::read_coeffs [dict get $cubic svh]]
    list [dict size $coeffs] [regexp { = } [dict get $cubic output]] \
         [regexp -line {^fit: keeping the (lower|upper) side} [dict get $cubic output]]
} -result {14 0 1}

# rows of G_TABLE as {hz db deg}
proc table_rows {coeffs} {
    set rows {}
    foreach {hz db deg} [dict get $coeffs G_TABLE] {
        lappend rows [list $hz $db $deg]
    }
    return $rows
}

test fit-1.2 {G_TABLE holds every point of the S21 table within 1e-6 dB and deg, unwrapped through -180 deg} -body {
    set errors {}
    foreach row [table_rows $coeffs] {
        lassign $row hz db deg
        lassign [band_gain $hz] want_db want_deg
        if {abs($db - $want_db) > 1e-6 || abs($deg - $want_deg) > 1e-6} {
            lappend errors "$hz: $db dB at $deg deg"
        }
    }
    list [llength [table_rows $coeffs]] $errors
} -result {21 {}}

test fit-1.2a {gain_at interpolates between rows in dB and phase, and refuses a frequency outside} -body {
    set rows [table_rows $coeffs]
    set g [fit::gain_at $rows 1.83e9]
    lassign [band_gain 1.82e9] db1 deg1
    lassign [band_gain 1.84e9] db2 deg2
    set a [expr {(($deg1 + $deg2) / 2.0) * acos(-1.0) / 180.0}]
    set magnitude [expr {pow(10.0, ($db1 + $db2) / 40.0)}]
    list [phasor_near $g [list [expr {$magnitude * cos($a)}] [expr {$magnitude * sin($a)}]] 1e-6 1e-6] \
         [catch {fit::gain_at $rows 2.3e9}]
} -result {ok 1}

test fit-1.3 {c3 recovered within 1 % and 1 deg at 1.8 and 2.2 GHz} -body {
    list [c3_near [pair $coeffs C3_1_RE C3_1_IM] [known c3_18] 1.0 1.0] \
         [c3_near [pair $coeffs C3_2_RE C3_2_IM] [known c3_22] 1.0 1.0]
} -result {ok ok}

test fit-1.4 {the checks of 1.2a and 1.3 refuse a factor of 2, a sign and a conjugated phase} -body {
    set g [known g_18]
    set c3 [pair $coeffs C3_1_RE C3_1_IM]
    set wrong {}
    foreach want [list [fit::cscale [known g_18] 2.0] [fit::cscale [known g_18] -1.0] \
                      [fit::cconj [known g_18]]] {
        lappend wrong [expr {[phasor_near $g $want 0.01 0.1] eq "ok" ? "passed" : "refused"}]
    }
    foreach want [list [fit::cscale [known c3_18] 2.0] [fit::cscale [known c3_18] -1.0] \
                      [fit::cconj [known c3_18]]] {
        lappend wrong [expr {[c3_near $c3 $want 1.0 1.0] eq "ok" ? "passed" : "refused"}]
    }
    set wrong
} -result {refused refused refused refused refused refused}

test fit-1.5 {the off current and the start-up time are taken from the options} -body {
    list [near [dict get $coeffs IOFF_A] 30e-6 1e-15] [near [dict get $coeffs TSTART_S] 20e-9 1e-20] \
         [dict get $coeffs F1_HZ] [dict get $coeffs F2_HZ]
} -result {ok ok 1800000000.0 2200000000.0}

test fit-1.5a {TRIM_TABLE holds each code against code 0, 20 log10(1 - n/28) dB and 0.5 n deg through 180 deg} -body {
    set errors {}
    set code 0
    foreach {db deg} [dict get $coeffs TRIM_TABLE] {
        if {abs($db - 20.0 * log10(1.0 - $code / 28.0)) > 1e-5 || abs($deg - 0.5 * $code) > 1e-5} {
            lappend errors "code $code: $db dB at $deg deg"
        }
        incr code
    }
    list $code $errors
} -result {16 {}}

test fit-1.5b {the checks of 1.5a refuse a doubled step and a sign} -body {
    set code 9
    set db [lindex [dict get $coeffs TRIM_TABLE] [expr {2 * $code}]]
    set deg [lindex [dict get $coeffs TRIM_TABLE] [expr {2 * $code + 1}]]
    list [expr {abs(2.0 * $db - 20.0 * log10(1.0 - $code / 28.0)) > 1e-5}] \
         [expr {abs(-$deg - 0.5 * $code) > 1e-5}] [expr {abs(-$db - 20.0 * log10(1.0 - $code / 28.0)) > 1e-5}]
} -result {1 1 1}

test fit-1.5c {a core without the trim gives every code the gain of code 0} -body {
    set r [run_fit -trim none]
    if {[dict get $r status] != 0} {
        error "exit [dict get $r status]: [dict get $r output]"
    }
    set c [fit::read_coeffs [dict get $r svh]]
    list [lsort -unique [dict get $c TRIM_TABLE]] [llength [dict get $c TRIM_TABLE]] \
         [regexp -line {^fit: the core has no trim} [dict get $r output]]
} -result {0.0 32 1}

test fit-1.6 {the coefficient file starts with its title and source lines} -body {
    set fh [open [dict get $cubic svh]]
    set lines [split [read -nonewline $fh] \n]
    close $fh
    list [lindex $lines 0] [string match "// Generated by model/fit.tcl from *. Do not edit." [lindex $lines 1]] \
         [expr {[lindex $lines 2] eq "`define ALOTONE_COEFFS \\"}] \
         [regexp {[,\\]\s*$} [lindex $lines end]] [llength $lines]
} -result {{// Alotone model coefficients, corner tt} 1 1 0 11}

# ---- the worse side -------------------------------------------------------
# fit_upper_1.8: upper product 6 dB up; fit_upper_2.2: lower product 2 dB
# up. Summed over both frequencies the upper side is worse by 4 dB.
test fit-2.1 {the upper side is kept when its IM3 is worse over both frequencies} -body {
    set r [run_fit -twotone1 fit_upper_1.8.spectrum -twotone2 fit_upper_2.2.spectrum]
    if {[dict get $r status] != 0} {
        error "exit [dict get $r status]: [dict get $r output]"
    }
    set upper [fit::read_coeffs [dict get $r svh]]
    # the doubled product doubles c3 to within c3 |x|^2, about 0.3 %
    list [regexp -line {^fit: keeping the upper side} [dict get $r output]] \
         [c3_near [pair $upper C3_1_RE C3_1_IM] [fit::cscale [known c3_18] 2.0] 1.0 1.0] \
         [c3_near [pair $upper C3_2_RE C3_2_IM] [known c3_22] 1.0 1.0]
} -result {1 ok ok}

test fit-2.2 {each side of fit_upper_2.2 is solved on its own} -body {
    set t [fit::twotone [file join $cases fit_upper_2.2.spectrum] 2.2e9]
    list [c3_near [dict get $t c3_upper] [known c3_22] 1.0 1.0] \
         [c3_near [dict get $t c3_lower] [fit::cscale [known c3_22] [expr {pow(10, 0.1)}]] 1.0 1.0] \
         [near [expr {[dict get $t im3_lower] - [dict get $t im3_upper]}] 2.0 0.01]
} -result {ok ok ok}

# ---- compression and supply current ---------------------------------------
test fit-3.1 {knee and saturation recovered within 2 %} -body {
    list [near [dict get $coeffs A_KNEE_V] 0.7 [expr {0.02 * 0.7}]] \
         [near [dict get $coeffs A_SAT_V] 1.6 [expr {0.02 * 1.6}]]
} -result {ok ok}

test fit-3.2 {I0 and K2 recovered within 1 %} -body {
    list [near [dict get $coeffs I0_A] 0.0205 [expr {0.01 * 0.0205}]] \
         [near [dict get $coeffs K2_A_PER_V2] 0.55 [expr {0.01 * 0.55}]]
} -result {ok ok}

test fit-3.3 {the library call gives the same compression with the interpolated c3} -body {
    set c3 [fit::interpolate_c3 1.8e9 [known c3_18] 2.2e9 [known c3_22] 2.0e9]
    set c [fit::compress [file join $cases fit_compress.table] $c3]
    list [near [dict get $c knee] 0.7 1e-3] [near [dict get $c sat] 1.6 1e-3] \
         [near [dict get $c g0_db] 18.4 1e-3] [expr {[dict get $c ip1db_dbm] < 0}]
} -result {ok ok ok 1}

test fit-3.4 {the compression S(a) is linear up to the knee and below saturation above} -body {
    list [fit::compression 0.5 0.7 1.6] [near [fit::compression 0.7 0.7 1.6] 0.7 1e-15] \
         [expr {[fit::compression 10.0 0.7 1.6] < 1.6}] \
         [near [fit::compression 0.8 0.7 1.6] [expr {0.7 + 0.9 * tanh(0.1 / 0.9)}] 1e-15]
} -result {0.5 ok 1 ok}

# ---- failures -------------------------------------------------------------
foreach {n options pattern} {
    1 {-twotone1 no_such.spectrum}      {*no_such.spectrum: missing}
    2 {-twotone2 garbled.spectrum}      {*garbled.spectrum: line 502: not a number*}
    3 {-twotone1 fit_noemf.spectrum}    {*fit_noemf.spectrum: no vector "emf"*}
    4 {-compress fit_compress_old.table} {*fit_compress_old.table: line 1: header is*icc_ma*}
    5 {-compress fit_compress_never.table} {*never reaches 1 dB of compression*}
    6 {-ioff_ua {}}                     {*missing option -ioff_ua*}
    7 {-tstart_ns abc}                  {*option -tstart_ns: not a number: "abc"}
    8 {-f1 2.1e9}                       {*the compress table at 2 GHz is outside -f1 to -f2 (2.1 to 2.2 GHz)}
    9 {-f1 1.805e9}                     {*carrier 1.805 GHz is not on the 10 MHz bin grid}
    10 {-compress fit_compress_falling.table} {*the compression fit did not converge*}
    13 {-gain no_such.table}            {*no_such.table: missing}
    14 {-gain fit_s21_garbled.table}    {*fit_s21_garbled.table: line 8: not a number: "-7.3e+00x"}
    15 {-gain fit_s21_narrow.table}     {*covers 1.9 to 2.1 GHz, not the band 1.8 to 2.2 GHz}
    16 {-gain fit_s21_s11.table}        {*header "frequency s_1_1 s_1_1" is not "frequency s_2_1 s_2_1"}
    17 {-trim no_such.log}              {*no_such.log: missing}
    18 {-trim trim_missing.log}         {*trim_missing.log: s21_code11_deg is missing}
    19 {-trim trim_garbled.log}         {*trim_garbled.log: s21_code5_db: not a number: "nan"}
    20 {-trim trim_twice.log}           {*trim_twice.log: s21_code3_db is printed twice}
} {
    test fit-4.$n "the fit fails with a message: $options" -body {
        set r [run_fit {*}$options]
        list [failure $r] [file exists [dict get $r svh]]
    } -match glob -result [list "failed: fit: $pattern" 0]
}

test fit-4.11 {an option without its value fails} -body {
    set out [file join $cases out_novalue]
    failure [run_script model/fit.tcl -corner tt -out $out -f1]
} -match glob -result {failed: fit: option -f1 has no value}

test fit-4.12 {a failure is one line on stderr and nothing on stdout} -body {
    set code [catch {exec tclsh model/fit.tcl -corner tt -f1 1.8e9 \
        -twotone1 [file join $cases no_such.spectrum] \
        -f2 2.2e9 -twotone2 [file join $cases fit_cubic_2.2.spectrum] \
        -gain [file join $cases fit_s21.table] -compress [file join $cases fit_compress.table] \
        -trim [file join $cases trim_codes.log] -ioff_ua 30 -tstart_ns 20 \
        -out [file join $cases out_stderr] 2> [file join $cases stderr.txt]} stdout]
    set fh [open [file join $cases stderr.txt]]
    set stderr [read -nonewline $fh]
    close $fh
    regsub {\n?child process exited abnormally$} $stdout {} stdout
    list $code $stdout [llength [split $stderr \n]]
} -result {1 {} 1}

# ---- the coefficient file --------------------------------------------------
test fit-5.1 {read_coeffs reads every parameter} -body {
    set c [fit::read_coeffs [file join $cases coeffs_good.svh]]
    list [dict size $c] [lrange [dict get $c G_TABLE] 3 5] [dict get $c TSTART_S] [dict get $c F2_HZ] \
         [llength [dict get $c TRIM_TABLE]]
} -result {14 {2000000000.0 18.6 102.6} 1.85e-8 2200000000.0 32}

test fit-5.2 {a parameter missing fails} -body {
    fit::read_coeffs [file join $cases coeffs_missing.svh]
} -returnCodes error -match glob -result {*coeffs_missing.svh: parameter K2_A_PER_V2 is missing}

test fit-5.3 {a garbled value fails} -body {
    fit::read_coeffs [file join $cases coeffs_garbled.svh]
} -returnCodes error -match glob -result {*coeffs_garbled.svh: line 6: C3_2_IM: not a number: "-2.8x"}

test fit-5.3a {a trim table of the wrong size fails} -body {
    fit::read_coeffs [file join $cases coeffs_short_trim.svh]
} -returnCodes error -match glob -result {*coeffs_short_trim.svh: TRIM_TABLE holds 4 numbers, not dB and degrees of 16 codes}

test fit-5.3b {a gain table whose frequencies fall fails} -body {
    fit::read_coeffs [file join $cases coeffs_falling.svh]
} -returnCodes error -match glob -result {*coeffs_falling.svh: the frequencies of G_TABLE do not rise}

test fit-5.4 {a missing file fails} -body {
    fit::read_coeffs [file join $cases no_such.svh]
} -returnCodes error -match glob -result {*no_such.svh: missing}

test fit-5.5 {write_coeffs and read_coeffs round trip in %.10g} -body {
    set c [fit::read_coeffs [file join $cases coeffs_good.svh]]
    dict set c C3_2_IM [expr {acos(-1.0)}]
    set path [fit::write_coeffs [file join $cases round.svh] ss_hot tests/cases $c]
    set back [fit::read_coeffs $path]
    list [near [dict get $back C3_2_IM] [expr {acos(-1.0)}] 1e-9] [dict get $back I0_A] \
         [expr {[dict get $back G_TABLE] == [dict get $c G_TABLE]}]
} -result {ok 0.0205 1}

remove_cases
cleanupTests
