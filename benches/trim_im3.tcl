# Alotone IM3 at the trimmed code

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches trim_search.tcl]

# The two-tone deck with its TRIM pins driven at code
# The deck's core instance must tie all four pins to ground, and they are
# moved onto trim_pins drivers at the code's levels.
proc trim::twotone_deck {code folder} {
    set lines [split [bench::read_file [file join $::root benches twotone.sp]] \n]
    set cores [lsearch -all -inline -regexp $lines {^xcore\s.*\salotone_core$}]
    if {[llength $cores] != 1} {
        error "benches/twotone.sp has [llength $cores] alotone_core instances, not one"
    }
    set old [lindex $cores 0]
    set nodes [lrange $old 1 end-1]
    if {[llength $nodes] != 12 || [lrange $nodes 8 11] ne {0 0 0 0}} {
        error "benches/twotone.sp: \"$old\" does not tie TRIM0 to TRIM3 low"
    }
    set new [join [list \
        ".include [file join $::root benches trim_pins.sp]" \
        "xtrim TRIM0 TRIM1 TRIM2 TRIM3 0 trim_pins code=$code" \
        [join [concat [lindex $old 0] [lrange $nodes 0 7] {TRIM0 TRIM1 TRIM2 TRIM3 alotone_core}]]] \n]
    return [bench::deck twotone $folder [list $old $new]]
}

proc trim::im3_main {argv} {
    set target [target $argv]
    setup

    # pick the code from every code's S21
    set figures [simulate]
    set found [search [gains $figures] $target]
    set code [dict get $found code]
    bench::say [format "code %d, %.4f dB from the target" $code [dict get $found gain_error_signed_db]]

    # two-tone run at that code
    set folder [file join $bench::dir twotone]
    ngspice [twotone_deck $code $folder]
    set result [bench::measure twotone.tcl [file join $folder twotone.spectrum]]

    # figures
    puts "code = $code"
    puts [format "gain_error_db = %.4f" [dict get $found gain_error_db]]
    foreach name {im3_dbc oip3_dbm pout_tone_dbm} {
        puts [format "%s = %.4f" $name [dict get $result $name]]
    }
}

if {[catch {trim::im3_main $argv} message]} {
    puts stderr "trim: $message"
    exit 1
}
