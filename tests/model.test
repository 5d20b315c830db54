# Tests of the envelope model and its testbenches

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Compile the Verilog SOURCES with iverilog -g2012 and the extra FLAGS into
# dir/NAME.vvp, then run vvp with PLUSARGS. Returns a dict: status (exit code
# of the step that stopped) and output.
proc run_verilog {dir name flags sources plusargs} {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not in PATH"
        }
    }
    set image [file join $dir $name.vvp]
    puts "     iverilog $name in $dir"
    set steps [list [list iverilog -g2012 {*}$flags -o $image {*}$sources] \
                    [list vvp -n $image {*}$plusargs]]
    set output ""
    foreach step $steps {
        set code [catch {exec -ignorestderr {*}$step 2>@1} out opts]
        regsub {\n?child process exited abnormally$} $out {} out
        append output $out \n
        if {$code} {
            set ec [dict get $opts -errorcode]
            set status [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
            return [dict create status $status output $output]
        }
    }
    return [dict create status 0 output $output]
}

# Run model/tb/alotone_tb.sv on the model file MODEL.
proc run_bench {dir model} {
    run_verilog $dir alotone_tb [list -I [file join $::root tests cases]] \
        [list $model [file join $::root model tb alotone_tb.sv]] {}
}

# Run model/tb/twotone_tb.sv with the coefficient text COEFFS at FC_HZ.
proc run_twotone {dir coeffs fc args} {
    set fh [open [file join $dir coeffs.svh] w]
    puts -nonewline $fh $coeffs
    close $fh
    run_verilog $dir twotone_tb [list -I $dir -P twotone_tb.FC_HZ=$fc] \
        [list [file join $::root model alotone.sv] [file join $::root model tb twotone_tb.sv]] $args
}

proc read_text {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

set test_coeffs [read_text [file join $::root tests cases model_coeffs.svh]]

test model-1.1 {alotone_tb passes on the model} -setup {
    set dir [scratch_dir]
} -body {
    set r [run_bench $dir [file join $::root model alotone.sv]]
    set last [lindex [split [string trim [dict get $r output]] \n] end]
    if {[dict get $r status] != 0 || ![regexp {^alotone_tb: (\d+) checks passed$} $last -> count]} {
        error "exit [dict get $r status]: [dict get $r output]"
    }
    expr {$count >= 30 ? "ok" : "only $count checks"}
} -cleanup {
    file delete -force $dir
} -result ok

test model-1.2 {alotone_tb fails on the planted c3 sign bug} -setup {
    set dir [scratch_dir]
    file mkdir [file join $dir model]
    file copy [file join $::root model alotone.sv] [file join $dir model]
    exec patch -d $dir -p1 -i [file join $::root tests cases model_sign_bug.patch]
} -body {
    set r [run_bench $dir [file join $dir model alotone.sv]]
    list [dict get $r status] [regexp {check IM3 phase at \S+ MHz failed} [dict get $r output]]
} -cleanup {
    file delete -force $dir
} -result {1 1}

test model-2.1 {twotone_tb writes 2048 samples at t_k = k 100 ns/2048} -setup {
    set dir [scratch_dir]
} -body {
    set samples [file join $dir samples.txt]
    set r [run_twotone $dir $test_coeffs 2.0e9 +ain=0.0267 +tones=2 +out=$samples]
    if {[dict get $r status] != 0} {
        error "exit [dict get $r status]: [dict get $r output]"
    }
    set lines [split [string trim [read_text $samples]] \n]
    set errors {}
    if {[lindex $lines 0] ne "time out emf"} {
        lappend errors "header [lindex $lines 0]"
    }
    set k 0
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 3 || ![string is double -strict [lindex $line 0]]
                || abs([lindex $line 0] - $k * 100e-9 / 2048) > 1e-12 * 100e-9} {
            lappend errors "row $k: $line"
            break
        }
        incr k
    }
    list $k $errors
} -cleanup {
    file delete -force $dir
} -result {2048 {}}

test model-2.2 {twotone_tb without +out fails} -setup {
    set dir [scratch_dir]
} -body {
    set r [run_twotone $dir $test_coeffs 2.0e9 +ain=0.0267 +tones=2]
    list [dict get $r status] [string match {*+out=PATH is missing*} [dict get $r output]]
} -cleanup {
    file delete -force $dir
} -result {1 1}

# coefficients that the model must refuse at time zero
foreach {n fc from to pattern} {
    1 2.3e9 {} {} {*FC_HZ = 2.3e+09 Hz is outside the fitted band*}
    2 1.7e9 {} {} {*FC_HZ = 1.7e+09 Hz is outside the fitted band*}
    3 2.0e9 {.C3_2_IM(1.9)} {.C3_2_IM(0.0/0.0)} {*a coefficient is NaN*}
    4 2.0e9 {.A_SAT_V(1.6)} {.A_SAT_V(0.7)} {*A_SAT_V = 0.7 V is not above A_KNEE_V*}
    5 2.0e9 {.TSTART_S(2e-08)} {.TSTART_S(0)} {*TSTART_S = 0 s is not positive*}
} {
    test model-3.$n "the model stops at time zero: [string trim $pattern *]" -setup {
        set dir [scratch_dir]
    } -body {
        if {$from ne "" && [string first $from $test_coeffs] < 0} {
            error "$from is not in model_coeffs.svh"
        }
        set coeffs [string map [list $from $to] $test_coeffs]
        set r [run_twotone $dir $coeffs $fc +ain=0.01 +tones=1 +out=[file join $dir samples.txt]]
        list [dict get $r status] [string match $pattern [dict get $r output]] \
            [string match {*Time: 0 *} [dict get $r output]]
    } -cleanup {
        file delete -force $dir
    } -result {1 1 1}
}

remove_cases
cleanupTests
