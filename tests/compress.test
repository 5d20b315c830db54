# Tests of meas/compress.tcl

source [file join [file dirname [file normalize [info script]]] common.tcl]

# The soft limiter of make_cases.tcl: Pout = G Pin / (1 + G Pin / Psat),
# G = 19 dB, Psat = 10 dBm. By hand, the gain is 1 dB down where
# 1 + x = 10^0.1 with x = G Pin / Psat, so Pout = Psat x / (1 + x):
set x [expr {pow(10, 0.1) - 1}]
set op1db [expr {10 + 10 * log10($x / (1 + $x))}]
set ip1db [expr {$op1db - 18.0}]
# 3.1318 dBm and -14.8682 dBm. The voltage columns are linear in pin.
set u [expr {$ip1db + 40}]

test compress-1.1 {soft limiter: P1dB within 0.05 dB of the hand value} -body {
    set r [run_meas compress.tcl [file join $cases compress_softlimit.table]]
    list [near [figure $r op1db_dbm] $op1db 0.05] [near [figure $r ip1db_dbm] $ip1db 0.05]
} -result {ok ok}

test compress-1.2 {soft limiter: voltages interpolated at the 1 dB point} -body {
    set r [run_meas compress.tcl [file join $cases compress_softlimit.table]]
    list [near [figure $r vce_in_min_v] [expr {0.6 - 0.005 * $u}] 2e-3] \
         [near [figure $r vce_in_peak_v] [expr {0.8 + 0.01 * $u}] 2e-3] \
         [near [figure $r vcb_cas_peak_v] [expr {1.0 + 0.02 * $u}] 2e-3] \
         [near [figure $r vbcas_v] [expr {1.45 - 0.001 * $u}] 2e-3]
} -result {ok ok ok ok}

test compress-1.3 {soft limiter: cascode base sag from the lowest row to the 1 dB point} -body {
    set r [run_meas compress.tcl [file join $cases compress_softlimit.table]]
    near [figure $r vbcas_sag_v] [expr {0.001 * $u}] 2e-4
} -result ok

test compress-1.4 {soft limiter: supply current interpolated at the 1 dB point} -body {
    set r [run_meas compress.tcl [file join $cases compress_softlimit.table]]
    near [figure $r icc_1db_ma] [expr {20.0 + 0.1 * $u}] 2e-3
} -result ok

test compress-1.5 {soft limiter: branch and cascode currents interpolated at the 1 dB point} -body {
    set r [run_meas compress.tcl [file join $cases compress_softlimit.table]]
    list [near [figure $r icol_1db_ma] [expr {15.0 + 0.3 * $u}] 5e-3] \
         [near [figure $r icas_unit_peak_ma] [expr {0.8 + 0.06 * $u}] 2e-3] \
         [near [figure $r ia_1db_ma] [expr {14.0 + 0.25 * $u}] 2e-3] \
         [near [figure $r ia_unit_peak_ma] [expr {0.9 + 0.05 * $u}] 2e-3] \
         [near [figure $r ib_1db_ma] [expr {1.0 + 0.02 * $u}] 2e-3] \
         [near [figure $r icore_1db_ma] [expr {2.0 + 0.004 * $u}] 2e-3]
} -result {ok ok ok ok ok ok}

test compress-2.1 {a sweep that never compresses by 1 dB fails} -body {
    failure [run_meas compress.tcl [file join $cases compress_never.table]]
} -match glob -result {failed: compress: the sweep never reaches 1 dB*}

test compress-2.2 {a garbled table fails} -body {
    failure [run_meas compress.tcl [file join $cases compress_garbled.table]]
} -match glob -result {failed: compress: *line 21: garbled row*}

test compress-2.3 {fewer than 4 rows fails} -body {
    failure [run_meas compress.tcl [file join $cases compress_short.table]]
} -match glob -result {failed: compress: *3 rows, at least 4 are needed}

test compress-2.4 {a missing table fails} -body {
    failure [run_meas compress.tcl [file join $cases no_such.table]]
} -match glob -result {failed: compress: *missing}

test compress-2.5 {a table without the header fails} -body {
    failure [run_meas compress.tcl [file join $cases twotone_lower_worse.spectrum]]
} -match glob -result {failed: compress: *header is*}

test compress-2.6 {a table without the supply current column fails} -body {
    failure [run_meas compress.tcl [file join $cases compress_no_icc.table]]
} -match glob -result {failed: compress: *header is*want*icc_ma*}

test compress-2.7 {a table of the base columns alone gives no current figures} -body {
    set r [run_meas compress.tcl [file join $cases compress_base.table]]
    list [near [figure $r op1db_dbm] $op1db 0.05] [catch {figure $r icas_unit_peak_ma}]
} -result {ok 1}

test compress-3.1 {reads compress.table in SIGNOFF_DIR} -setup {
    set dir [scratch_dir]
    file copy [file join $cases compress_softlimit.table] [file join $dir compress.table]
} -body {
    set r [run_meas compress.tcl -signoff_dir $dir]
    near [figure $r op1db_dbm] $op1db 0.05
} -cleanup {
    file delete -force $dir
} -result ok

remove_cases
cleanupTests
