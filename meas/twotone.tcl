# Two-tone IM3 and OIP3

source [file join [file dirname [file normalize [info script]]] spectrum.tcl]

# Return a dict of im3_dbc, oip3_dbm, pout_tone_dbm and both products' IM3
# (im3_lower_dbc, im3_upper_dbc) for one spectrum.
# centre is the carrier's bin on the 10 MHz grid. Sweeps that set no level
# use this directly.
proc twotone_products {spec {centre 200}} {
    set p_lo_im3 [spectrum::tone_dbm $spec out [expr {$centre - 3}]]
    set p_lo     [spectrum::tone_dbm $spec out [expr {$centre - 1}]]
    set p_hi     [spectrum::tone_dbm $spec out [expr {$centre + 1}]]
    set p_hi_im3 [spectrum::tone_dbm $spec out [expr {$centre + 3}]]
    set im3_lo [expr {$p_lo_im3 - $p_lo}]
    set im3_hi [expr {$p_hi_im3 - $p_hi}]
    if {$im3_lo >= $im3_hi} {
        set im3 $im3_lo
        set ptone $p_lo
    } else {
        set im3 $im3_hi
        set ptone $p_hi
    }
    return [dict create im3_dbc $im3 oip3_dbm [expr {$ptone - $im3 / 2.0}] \
        pout_tone_dbm [expr {min($p_lo, $p_hi)}] \
        im3_lower_dbc $im3_lo im3_upper_dbc $im3_hi]
}

# The same, after checking that both output tones are within 0.2 dB of
# target_dbm, the level that the bench's correction set
proc twotone_figures {path {centre 200} {target_dbm -3.0}} {
    set window_db 0.2
    set spec [spectrum::read $path]
    foreach offset {-1 1} {
        set p [spectrum::tone_dbm $spec out [expr {$centre + $offset}]]
        if {abs($p - $target_dbm) > $window_db} {
            error [format "output tone at %.2f GHz is %.3f dBm, not within %.1f dB\
                of %.1f dBm: the level correction did not hold" \
                [expr {($centre + $offset) * 0.01}] $p $window_db $target_dbm]
        }
    }
    return [twotone_products $spec $centre]
}

proc main {argv} {
    set figures [twotone_figures [spectrum::input_path $argv twotone.spectrum]]
    foreach name {im3_dbc oip3_dbm pout_tone_dbm im3_lower_dbc im3_upper_dbc} {
        puts [format "%s = %.4f" $name [dict get $figures $name]]
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {main $argv} msg]} {
        puts stderr "twotone: $msg"
        exit 1
    }
}
