# Synthetic trim settling records
#
# Usage: tclsh tests/cases/make_settle.tcl FOLDER
# Rows are as wrdata writes them after linearize, with wr_singlescale and
# wr_vecnames set: a "time out trim3" header, then one row a sample.

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tests/cases/make_settle.tcl FOLDER"
    exit 1
}
set dir [lindex $argv 0]
# A 2.0 GHz carrier whose amplitude envelope is given by a command prefix,
# sampled every 31.25 ps from 0 to 450 ns with a 4 GHz harmonic and a DC
# offset, and trim3 rising at 50 ns and falling at 250 ns (1 ns edges).
proc settle_record {path envelope {step 31.25e-12} {edges {50e-9 250e-9}} {columns {time out trim3}}} {
    set pi [expr {acos(-1)}]
    set count [expr {round(450e-9 / $step)}]
    set fh [open $path w]
    puts $fh [join $columns " "]
    for {set index 0} {$index <= $count} {incr index} {
        set t [expr {$index * $step}]
        set a [{*}$envelope $t]
        set out [expr {$a * sin(2 * $pi * 2e9 * $t + 0.3) + 0.05 * $a * sin(4 * $pi * 2e9 * $t) + 0.01}]
        set level 0.0
        foreach edge $edges way {1 -1} {
            set ramp [expr {min(1.0, max(0.0, ($t - $edge) / 1e-9 + 0.5))}]
            set level [expr {$level + $way * 1.8 * $ramp}]
        }
        set row [list [format %.10e $t] [format %.10e $out] [format %.6e $level]]
        puts $fh [join [lrange $row 0 [expr {[llength $columns] - 1}]] " "]
    }
    close $fh
}

# amplitude falls 0.4 dB at the first edge and returns at the second, each
# change an exponential of its own time constant
set settle_high 0.1
set settle_low [expr {0.1 * pow(10, -0.4 / 20)}]
proc settle_exponential {tau_up tau_down t} {
    set high $::settle_high
    set low $::settle_low
    if {$t < 50e-9} {
        return $high
    } elseif {$t < 250e-9} {
        return [expr {$low + ($high - $low) * exp(-($t - 50e-9) / $tau_up)}]
    }
    set start [expr {$low + ($high - $low) * exp(-200e-9 / $tau_up)}]
    return [expr {$high + ($start - $high) * exp(-($t - 250e-9) / $tau_down)}]
}
settle_record $dir/settle_up10_down20.data {settle_exponential 10e-9 20e-9}
settle_record $dir/settle_up20_down10.data {settle_exponential 20e-9 10e-9}
# the second change still moving at the end of the record
settle_record $dir/settle_slow.data {settle_exponential 10e-9 100e-9}

# instant changes with a 6 ns bump 0.5 dB over the higher level at the first
# edge and a 6 ns dip 0.8 dB under the lower level at the second
proc settle_glitch {t} {
    set high $::settle_high
    set low $::settle_low
    if {$t < 50e-9 || $t >= 256e-9} {
        return $high
    } elseif {$t < 56e-9} {
        return [expr {$high * pow(10, 0.5 / 20)}]
    } elseif {$t < 250e-9} {
        return $low
    }
    return [expr {$low * pow(10, -0.8 / 20)}]
}
settle_record $dir/settle_glitch.data settle_glitch

# malformed records
settle_record $dir/settle_no_trim3.data {settle_exponential 10e-9 20e-9} 31.25e-12 {50e-9 250e-9} {time out}
settle_record $dir/settle_one_edge.data {settle_exponential 10e-9 20e-9} 31.25e-12 {50e-9 1}
settle_record $dir/settle_odd_step.data {settle_exponential 10e-9 20e-9} 30e-12
set fh [open $dir/settle_up10_down20.data r]
set lines [split [read $fh] \n]
close $fh
set fh [open $dir/settle_garbled.data w]
puts $fh [join [lreplace $lines 5000 5000 "1.5625e-07 0.0x12 1.8"] \n]
close $fh
