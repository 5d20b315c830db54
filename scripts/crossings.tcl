# Crossing corners of the shortest benches

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source scripts/simlog.tcl
fconfigure stdout -buffering line

set folder build/crossings
set config $folder/alotone.crossings.toml
set output doc/crossings.md
set benches {bias_z bias_loop sparam stability function disable startup twotone}
set layout build/layout/alotone_core.gds

# Three ngspice runs at a time at most, because the machine is shared.
set jobs 3

# name, settings of the [[corner]] and its description
set crossings {
    ff_hot_low_supply {process = "ff"
hbt = "bcs"
res = "bcs"
cap = "bcs"
temp = 85
vdd = 1.71
params = {vbias = 3.0}}
    {ff, HBT, resistors and capacitors bcs, 85 °C, 1.71 V, bias rail 3.0 V}

    hbt_slow_passives_fast {process = "tt"
hbt = "wcs"
res = "bcs"
cap = "bcs"
temp = 27
vdd = 1.8
params = {vbias = 3.3}}
    {tt, HBT wcs, resistors and capacitors bcs, 27 °C, 1.8 V, bias rail 3.3 V}

    hbt_fast_passives_slow {process = "tt"
hbt = "bcs"
res = "wcs"
cap = "wcs"
temp = 27
vdd = 1.8
params = {vbias = 3.3}}
    {tt, HBT bcs, resistors and capacitors wcs, 27 °C, 1.8 V, bias rail 3.3 V}
}

# Causes of the misses, found by hand after a run
# Each entry is a heading and a paragraph. Review them whenever the table changes.
set causes {
    {bias_z at hbt_fast_passives_slow}
    {Bias line A reads 39.1 Ω at 20 MHz against at most 30 Ω. Fast HBTs alone at 27 °C
    (typical passives) give 34.1 Ω, and slow passives alone give 30.5 Ω, so both halves
    of the crossing add to it. The fast HBTs' higher beta lowers branch A's base current,
    so the helper runs at 22.8 µA instead of 34.4 µA at tt and its output resistance rises
    by half, while the loop gain at 20 MHz falls from 22.6 to 20.3 (bias_loop on the
    extraction, in scratch runs of commit 55e814d). ff_cold
    escapes at 27.8 Ω because its loop gain is 30 when cold. A shorter helper pull-down
    (xrpd of bias_a from 140 µm to 90 µm) gave only 32.0 Ω here and raised the helper
    current at ss_hot from 83 µA to 89 µA, above the 85 µA helper limit, so the cell is
    left unchanged and the row stays missed at this crossing. A fixed sink on the line, as in
    bias B, would add to the ss_hot current as well, so the mend needs a sink that falls as
    beta falls. IM3 at this crossing is −54.8 dBc in the twotone run above, so the higher
    line impedance does not move the linearity.}
}

proc run_text {args} {
    return [string trim [exec {*}$args]]
}

# Read the status column of a run's table, which marks stretch rows
proc table_status {file} {
    set statuses {}
    if {![file exists $file]} {
        return $statuses
    }
    set channel [open $file r]
    foreach line [lrange [split [read $channel] \n] 2 end] {
        set cells [split $line |]
        if {[llength $cells] > 2} {
            lappend statuses [string trim [lindex $cells end-1]]
        }
    }
    close $channel
    return $statuses
}

# Check the layout
# Rows on alotone_core simulate the extraction of this GDS, so a stale one would hide a change.
if {[catch {exec make -q layout}]} {
    puts "crossings: $layout is missing or older than its sources, run make layout first"
    exit 1
}

# Write the scratch configuration
# signoff reads included paths from the project's root.
file mkdir $folder
set channel [open $config w]
puts $channel "# Crossing corners, written by scripts/crossings.tcl\n"
puts $channel "include = \"signoff/alotone.toml\""
set names {}
foreach {name settings description} $crossings {
    puts $channel "\n\[\[corner\]\]\nname = \"$name\"\n$settings"
    lappend names $name
}
close $channel
puts "crossings: wrote $config"

# Validate it
if {[catch {exec signoff validate $config 2>@1} message]} {
    puts "crossings: $config is not valid\n$message"
    exit 1
}
puts "crossings: $config is valid"

# Record the commit
set commit [run_text git rev-parse --short HEAD]
if {[run_text git status --porcelain -- cells benches meas signoff layout] ne ""} {
    append commit " with uncommitted changes"
}

# Run each bench at each crossing, a few runs at a time
# Each run is its own signoff sim call, so that signoff judges every crossing on its own.
set pattern {^row (\S+), (met|missed)(?: on the (\S+))?: (\S+)(?: (\S+))? \((at least|at most) (\S+)\) at (\S+)}
set queue {}
foreach bench $benches {
    foreach name $names {
        lappend queue [list $bench $name]
    }
}
set running 0
set finished 0
set status [dict create]

proc start_next {} {
    global queue running config folder
    while {$running < $::jobs && [llength $queue] > 0} {
        lassign [lindex $queue 0] bench name
        set queue [lrange $queue 1 end]
        set log $folder/$bench.$name.log
        set command [list signoff sim $config $bench --corner $name --samples 0 -j 1 \
            --out $folder/runs/$bench.$name]
        puts "crossings: started $bench at $name"
        set pipe [open |[concat $command [list 2>@1]] r]
        set file [open $log w]
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list finish $pipe $file $bench $name]
        incr running
    }
}

proc finish {pipe file bench name} {
    global running finished status
    puts -nonewline $file [read $pipe]
    if {![eof $pipe]} {
        return
    }
    close $file
    fconfigure $pipe -blocking 1
    set code [expr {[catch {close $pipe}] ? 1 : 0}]
    dict set status "$bench $name" $code
    puts "crossings: finished $bench at $name, exit $code"
    incr running -1
    incr finished
    start_next
}

start_next
while {$finished < [llength $benches] * [llength $names]} {
    vwait finished
}

# Collect the rows
set results {}
set netlists {}
foreach bench $benches {
    foreach name $names {
        set log $folder/$bench.$name.log
        set channel [open $log r]
        set lines [split [read $channel] \n]
        close $channel
        set rows 0
        set summary ""
        set statuses [table_status $folder/runs/$bench.$name/spec/table.md]
        foreach line $lines {
            if {[regexp $pattern $line -> row met netlist value unit sense limit corner]} {
                if {$rows < [llength $statuses]} {
                    set met [lindex $statuses $rows]
                }
                lappend results [list $bench $name $row [string trim "$value $unit"] "$sense $limit" $met]
                puts "crossings: $bench at $name, $row $met, $value $unit ($sense $limit)"
                incr rows
            } elseif {[regexp {^row (\S+), (.*)$} $line -> row text]} {
                lappend results [list $bench $name $row $text "" "not judged"]
                puts "crossings: $bench at $name, $line"
                incr rows
            } elseif {[string match "Not a sign-off.*" $line]} {
                set summary $line
            }
        }

        # A non-zero exit with no row judged is a run that failed.
        if {$rows == 0} {
            set text [expr {[dict get $status "$bench $name"] ? "run failed, see $log" : "no row judged"}]
            lappend results [list $bench $name "" $text "" "failed"]
            puts "crossings: $bench at $name, $text"
        }
        dict lappend netlists $bench [netlist_of $bench $folder/runs/$bench.$name $summary $layout]
    }
    set used [lsort -unique [dict get $netlists $bench]]
    dict set netlists $bench [join $used "; "]
    puts "crossings: $bench netlist: [dict get $netlists $bench]"
}
set example [list signoff sim $config [lindex $benches 0] --corner [lindex $names 0] \
    --samples 0 -j 1 --out $folder/runs/[lindex $benches 0].[lindex $names 0]]

# Write the document
set channel [open $output w]
puts $channel "# Crossing corners"
puts $channel ""
puts $channel "This file is generated by scripts/crossings.tcl (`make crossings`) from commit $commit.\
    Do not edit it by hand."
puts $channel ""
puts $channel "The corners of signoff/alotone.toml move process, supply and temperature together.\
    The crossings below pull them apart: fast transistors hot at the lowest supply, and\
    transistors against passives at the typical supply and temperature. Slow and cold is\
    already the corner ss_cold. The shortest bench of each block is run once at every crossing\
    with `signoff sim` on a scratch configuration ($config) that includes\
    signoff/alotone.toml and adds the crossings as corners. The mismatch samples are left out.\
    These runs are not part of CI."
puts $channel ""
puts $channel "Note that `--corner` replaces each row's own list of corners, so rows set at tt alone\
    (function_tt, oip3_stretch) are judged at every crossing too. A stretch row that misses is\
    marked so and gates nothing."
puts $channel ""
puts $channel "| Crossing | Settings |"
puts $channel "|---|---|"
foreach {name settings description} $crossings {
    puts $channel "| $name | $description |"
}
puts $channel ""
puts $channel "## Netlists"
puts $channel ""
puts $channel "Rows on alotone_core are simulated on the extraction of $layout, so you must run\
    `make layout` before the crossings. The rows of bias_z have no cell and stay on the\
    schematics of the bias cells that its deck includes."
puts $channel ""
puts $channel "| Bench | Netlist |"
puts $channel "|---|---|"
foreach bench $benches {
    puts $channel "| $bench | [dict get $netlists $bench] |"
}
puts $channel ""
puts $channel "## Results"
puts $channel ""
puts $channel "Each bench ran at each crossing as its own command, at most $jobs at a time, for example:"
puts $channel ""
puts $channel "    $example"
puts $channel ""
puts $channel "| Bench | Crossing | Row | Figure | Limit | Met |"
puts $channel "|---|---|---|---|---|---|"
foreach result $results {
    lassign $result bench name row figure limit met
    puts $channel "| $bench | $name | $row | $figure | $limit | $met |"
}

# list what was missed or failed
set misses {}
foreach result $results {
    if {![string match "met*" [lindex $result 5]]} {
        lappend misses $result
    }
}
puts $channel ""
puts $channel "## Misses"
puts $channel ""
if {[llength $misses] == 0} {
    puts $channel "Every row was met at every crossing."
} else {
    puts $channel "These rows were missed, or their benches failed, at a crossing.\
        A stretch row that misses gates nothing but is listed as well."
    puts $channel ""
    puts $channel "| Bench | Crossing | Row | Figure | Limit | Result |"
    puts $channel "|---|---|---|---|---|---|"
    foreach result $misses {
        lassign $result bench name row figure limit met
        puts $channel "| $bench | $name | $row | $figure | $limit | $met |"
    }
    foreach {heading text} $causes {
        puts $channel ""
        puts $channel "### $heading"
        puts $channel ""
        puts $channel [regsub -all {\s+} $text { }]
    }
}
close $channel
puts "crossings: wrote $output"
puts "crossings: [llength $results] results, [llength $misses] missed or failed"
