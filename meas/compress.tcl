# Output 1 dB compression from the compress sweep

source [file join [file dirname [file normalize [info script]]] spectrum.tcl]

# Columns of the table. The bench writes the branch and cascode currents
# after the base columns; the fit and the plots read the base columns alone.
set compress_base_columns {pin_dbm pout_dbm vce_in_min_v vce_in_peak_v vcb_cas_peak_v vbcas_v icc_ma}
set compress_current_columns {icol_ma icas_unit_peak_ma ia_ma ia_unit_peak_ma ib_ma icore_ma}

proc read_table {path} {
    set columns $::compress_base_columns
    set full [concat $columns $::compress_current_columns]
    set where "table $path"
    if {![file exists $path]} {
        error "$where: missing"
    }
    set fh [open $path r]
    set lines [split [read $fh] \n]
    close $fh
    set rows {}
    set header {}
    set lineno 0
    set number_re {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach line $lines {
        incr lineno
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {$header eq ""} {
            if {$words eq $full} {
                set columns $full
            } elseif {$words ne $columns} {
                error "$where: line $lineno: header is \"$line\", want \"$columns\"\
                    or \"$full\""
            }
            set header $words
            continue
        }
        if {[llength $words] != [llength $columns]} {
            error "$where: line $lineno: garbled row \"$line\""
        }
        foreach w $words {
            if {![regexp $number_re $w] || abs(double($w)) > 1e300} {
                error "$where: line $lineno: garbled row \"$line\""
            }
        }
        if {[llength $rows] > 0 && [lindex $words 0] <= [lindex $rows end 0]} {
            error "$where: line $lineno: pin_dbm does not rise"
        }
        lappend rows [lmap w $words {expr {double($w)}}]
    }
    if {$header eq ""} {
        error "$where: empty"
    }
    if {[llength $rows] < 4} {
        error "$where: [llength $rows] rows, at least 4 are needed"
    }
    return $rows
}

# Small-signal gain: the mean gain of the two lowest rows, which must agree
proc small_signal_gain {rows} {
    set gains [lmap r $rows {expr {[lindex $r 1] - [lindex $r 0]}}]
    lassign $gains g0 g1
    if {abs($g0 - $g1) > 0.2} {
        error [format "gain of the two lowest rows differs by %.3f dB:\
            the sweep does not start in the small-signal region" \
            [expr {$g1 - $g0}]]
    }
    return [expr {($g0 + $g1) / 2.0}]
}

# Every column interpolated at the 1 dB point, where the gain first reaches
# the small-signal gain less 1 dB
proc one_db_point {rows} {
    set gains [lmap r $rows {expr {[lindex $r 1] - [lindex $r 0]}}]
    set gss [small_signal_gain $rows]
    set target [expr {$gss - 1.0}]
    for {set i 1} {$i < [llength $rows]} {incr i} {
        if {[lindex $gains $i] <= $target} {
            break
        }
    }
    if {$i == [llength $rows]} {
        error [format "the sweep never reaches 1 dB of compression\
            (small-signal gain %.3f dB, last gain %.3f dB at pin %.2f dBm)" \
            $gss [lindex $gains end] [lindex $rows end 0]]
    }
    set ga [lindex $gains [expr {$i - 1}]]
    set gb [lindex $gains $i]
    set t [expr {($ga - $target) / ($ga - $gb)}]
    set ra [lindex $rows [expr {$i - 1}]]
    set rb [lindex $rows $i]
    return [lmap a $ra b $rb {expr {$a + $t * ($b - $a)}}]
}

proc main {argv} {
    set rows [read_table [spectrum::input_path $argv compress.table]]
    lassign [one_db_point $rows] pin pout vce_min vce_peak vcb_peak vbcas icc \
        icol icas_peak ia ia_peak ib icore
    puts [format "op1db_dbm = %.4f" $pout]
    puts [format "ip1db_dbm = %.4f" $pin]
    puts [format "vce_in_peak_v = %.4f" $vce_peak]
    puts [format "vcb_cas_peak_v = %.4f" $vcb_peak]
    puts [format "vce_in_min_v = %.4f" $vce_min]
    puts [format "vbcas_v = %.4f" $vbcas]
    puts [format "vbcas_sag_v = %.4f" [expr {[lindex $rows 0 5] - $vbcas}]]
    puts [format "icc_1db_ma = %.4f" $icc]

    # current figures, where the table has them
    if {[llength [lindex $rows 0]] == 7} {
        return
    }
    puts [format "icol_1db_ma = %.4f" $icol]
    puts [format "icas_unit_peak_ma = %.4f" $icas_peak]
    puts [format "ia_1db_ma = %.4f" $ia]
    puts [format "ia_unit_peak_ma = %.4f" $ia_peak]
    puts [format "ib_1db_ma = %.4f" $ib]
    puts [format "icore_1db_ma = %.4f" $icore]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {main $argv} msg]} {
        puts stderr "compress: $msg"
        exit 1
    }
}
