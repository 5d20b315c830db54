# Tests of layout/density.py

source [file join [file dirname [file normalize [info script]]] common.tcl]

set python $::env(PYTHON_EXE)
set scratch [scratch_dir]

# Write the small layout of tests/cases/density_gds.py with ARGS
proc case_gds {name args} {
    set path [file join $::scratch $name.gds]
    exec $::python [file join $::root tests cases density_gds.py] $path {*}$args
    return $path
}

proc currents_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Run the check; returns its exit status and output
proc density {gds currents} {
    set code [catch {exec $::python [file join $::root layout density.py] --gds $gds \
        --currents $currents 2>@1} output]
    return [list [expr {$code ? 1 : 0}] $output]
}

proc net_ratio {output net kind} {
    if {![regexp -line "^net $net: wire ratio (\\S+), cut ratio (\\S+)$" $output -> wire cut]} {
        error "no ratios for $net in:\n$output"
    }
    return [expr {$kind eq "wire" ? $wire : $cut}]
}

# 1.5 mA through a 1 um Metal2 strap (limit 2 mA) and 4 Via1 cuts (limit 1.6 mA)
set good [currents_file good.txt "icol_ma = 1.5\nia_ma = 1.0\nib_ma = 0.5\nicore_ma = 0.2\n"]
set full [case_gds full --strap 1.0 --cuts 4]
set half [case_gds half --strap 0.5 --cuts 4]

test density-1.1 {strap of known width: ratio within 1 %} -body {
    lassign [density $full $good] status output
    list $status [near [net_ratio $output COL wire] 0.75 0.0075]
} -result {0 ok}

test density-1.2 {cut cluster of known count: ratio within 1 %} -body {
    lassign [density $full $good] status output
    list $status [near [net_ratio $output COL cut] 0.9375 0.009375]
} -result {0 ok}

test density-1.3 {the strap at half width gives twice the ratio} -body {
    lassign [density $full $good] status wide
    lassign [density $half $good] status narrow
    near [expr {[net_ratio $narrow COL wire] / [net_ratio $wide COL wire]}] 2.0 0.02
} -result ok

test density-1.4 {a strap over its limit counts as a violation} -body {
    lassign [density $full $good] status wide
    lassign [density $half $good] status narrow
    regexp -line {^violations = (\d+)$} $wide -> before
    regexp -line {^violations = (\d+)$} $narrow -> after
    expr {$after - $before}
} -result 1

test density-2.1 {a missing GDS fails} -body {
    lassign [density [file join $scratch none.gds] $good] status output
    list $status [string match "*missing*" $output]
} -result {1 1}

test density-2.2 {a missing net fails} -body {
    lassign [density [case_gds novb --drop VB] $good] status output
    list $status [string match "*no net labelled VB*" $output]
} -result {1 1}

test density-2.3 {a garbled currents file fails} -body {
    set garbled [currents_file garbled.txt "icol_ma = 1.5\nia_ma = one\nib_ma = 0.5\nicore_ma = 0.2\n"]
    lassign [density $full $garbled] status output
    list $status [string match "*garbled*" $output]
} -result {1 1}

test density-2.4 {a currents file without an entry fails} -body {
    set short [currents_file short.txt "icol_ma = 1.5\nia_ma = 1.0\nib_ma = 0.5\n"]
    lassign [density $full $short] status output
    list $status [string match "*lacks icore_ma*" $output]
} -result {1 1}

test density-2.5 {an unknown line in the currents file fails} -body {
    set extra [currents_file extra.txt "icol_ma = 1.5\nia_ma = 1.0\nib_ma = 0.5\nicore_ma = 0.2\nvcc 1.8\n"]
    lassign [density $full $extra] status output
    list $status [string match "*unparsed line*" $output]
} -result {1 1}

# a shunt regulator's foot: 0.2 mA (icore_ma) from the shunt's emitter to the
# foot switch through a Metal2 strap (2 mA/um)
set foot [case_gds foot --foot 0.5]
set foot_wide [case_gds foot_wide --foot 1.0]

test density-3.1 {the foot of a VB shunt unit is followed: strap ratio within 1 %} -body {
    lassign [density $foot $good] status output
    list $status [near [net_ratio $output "VB foot" wire] 0.2 0.002]
} -result {0 ok}

test density-3.2 {the foot strap at twice the width gives half the ratio} -body {
    lassign [density $foot $good] status narrow
    lassign [density $foot_wide $good] status wide
    near [expr {[net_ratio $narrow "VB foot" wire] / [net_ratio $wide "VB foot" wire]}] 2.0 0.02
} -result ok

test density-3.3 {the foot switch returns the supply current into VSS} -body {
    lassign [density $full $good] status plain
    lassign [density $foot $good] status with_foot
    list [regexp -line {^VSS\s+solved\s+1\.500\s} $plain] [regexp -line {^VSS\s+solved\s+1\.700\s} $with_foot]
} -result {1 1}

file delete -force $scratch
cleanupTests
