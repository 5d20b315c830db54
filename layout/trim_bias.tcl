# Gain trim block

# Longest straight rppd segment in the trim rows. The 25 um switch capacitor
# sets the row height, so longer segments would only make the rows taller.
set trim_segment 26.2

# draw an rppd as equal straight segments in series
proc trim_res {w l x ytop net1 net2} {
    set n [expr {int(ceil($l / $::trim_segment - 1e-6))}]
    set seg [format %.3f [expr {double($l) / $n}]]
    return [resrow rppd $w $seg $n $x $ytop $net1 $net2]
}

# width that trim_res takes
proc trim_reswidth {w l} {
    set n [expr {int(ceil($l / $::trim_segment - 1e-6))}]
    set hw [expr {0.5 * $w + 0.74}]
    set pitch [expr {2.0 * $hw + 0.5}]
    return [expr {2.0 * $hw + ($n - 1) * $pitch + ($n % 2 == 1 ? 2.2 : 0.8)}]
}

# Shunt regulator of one base net with its switched reference. The switch
# base resistor rsw takes the width of one rswslot long, so that drivers with
# different rsw keep the rest of their pins in step. Returns the next free x.
proc trim_driver {x ytop name net drive ctrl {rsw 116} {rswslot 0}} {
    set y [expr {$ytop - 3.8}]

    # switch base delay
    set start $x
    set x [trim_res 0.5 $rsw $x $ytop $ctrl ${name}_sw]
    set x [expr {max($x, $start + [trim_reswidth 0.5 $rswslot]) + 13.6}]
    cap 25 $x [expr {$ytop - 12.0}] ${name}_sw VSS -4 4
    set x [expr {$x + 13.1 + 1.0 + 3.0}]

    # reference tap and its switch
    npn npn13G2 $x $y ${name}_low ${name}_sw FOOT
    set x [expr {$x + 5.0}]
    set x [trim_res 0.5 126 $x $ytop ${name}_low ${name}_ref]
    set x [trim_res 0.5 25 $x $ytop VB ${name}_ref]

    # error amplifier
    set x [expr {$x + 3.0}]
    npn npn13G2 $x $y $drive ${name}_ref ${name}_tail
    set x [expr {$x + 7.2}]
    npn npn13G2 $x $y VCC $net ${name}_tail
    set x [expr {$x + 5.0}]
    set x [trim_res 0.5 55 $x $ytop ${name}_tail SHUNT]
    set x [trim_res 0.5 103 $x $ytop $net $drive]

    # compensation
    set x [expr {$x + 6.1}]
    cap 10 $x [expr {$ytop - 6.0}] $drive $net -1.8 1.8
    return [expr {$x + 5.6 + 1.0}]
}

# Bit inverter: TRIM through rbi to the base, rpu from VCC to the collector
proc trim_inverter {x ytop trim trimb trimi} {
    set x [trim_res 0.5 194 $x $ytop $trim $trimi]
    set x [expr {$x + 3.0}]
    npn npn13G2 $x [expr {$ytop - 3.8}] $trimb $trimi FOOT
    set x [expr {$x + 5.0}]
    return [trim_res 0.5 97 $x $ytop VCC $trimb]
}

# Feed resistor and shunt device of a k-unit group. The feed takes a slot
# feedslot wide and the device one of nxslot units, so that rows of
# different groups keep their pins aligned.
proc trim_shunt {x ytop k net drive feedslot nxslot} {
    set w [dict get {1 0.5 2 1 4 2 8 4} $k]
    set l [dict get {1 26.2 2 30.3 4 33 8 34.4} $k]
    trim_res $w $l $x $ytop VCC $net
    set x [expr {$x + $feedslot + 3.0}]
    set cell [expr {$k == 1 ? "npn13G2" : "npn13G2_nx$k"}]
    npn $cell $x [expr {$ytop - 3.8}] $net $drive SHUNT $k
    return [expr {$x + 1.85 * ($nxslot - 1) + 5.05}]
}

# width of a feed slot
proc trim_feedwidth {k} {
    if {$k == 1} {
        return 4.18
    }
    return [expr {2.0 * [dict get {2 1 4 2 8 4} $k] + 4.26}]
}

# Shunt return xrsh with wide heads for the whole shunt current. Its SHUNT
# head is carried to the right of the body, so both pins can drop downwards.
proc trim_return {x ytop} {
    set w 4
    set l 7.5
    lassign [resgeom rppd $w $l] d hw hh
    set xs [expr {$x + $hw}]
    set y [expr {$ytop - $hh}]
    place [rescell rppd $w $l] $xs $y
    lappend ::guards $xs [expr {$y - $hh}]
    set xq [expr {$xs + $hw + 1.6}]
    rect m2 [expr {$xs - 1.93}] [expr {$y + $d - 0.185}] [expr {$xs + 1.93}] [expr {$ytop + 0.2}]
    rect m2 [expr {$xs - 1.93}] [expr {$ytop - 1.2}] [expr {$xq + 1.0}] [expr {$ytop + 0.2}]
    stack 2 3 [expr {$xq - 0.94}] [expr {$ytop - 1.14}] [expr {$xq + 0.94}] [expr {$ytop + 0.14}]
    pin SHUNT $xq [expr {$ytop - 0.5}] 2.0
    rect m2 [expr {$xs - 1.93}] [expr {$y - $hh - 2.0}] [expr {$xs + 1.93}] [expr {$y - $d + 0.185}]
    stack 2 3 [expr {$xs - 0.94}] [expr {$y - $hh - 1.94}] [expr {$xs + 0.94}] [expr {$y - $hh - 0.66}]
    pin FOOT $xs [expr {$y - $hh - 1.3}] 2.0
    return [expr {$xq + 3.5}]
}

# ring a row with ptap and tie its resistor guard rings to the bottom bar
proc trim_ring {x1 ybot x2 ytop guards} {
    ptap $x1 $ybot $x2 [expr {$ybot + 0.8}]
    ptap $x1 [expr {$ytop - 0.8}] $x2 $ytop
    ptap $x1 $ybot [expr {$x1 + 0.8}] $ytop
    ptap [expr {$x2 - 0.8}] $ybot $x2 $ytop
    foreach {x y} $guards {
        rect m1 [expr {$x - 0.3}] [expr {$ybot + 0.6}] [expr {$x + 0.3}] [expr {$y + 0.2}]
    }
}

# Draw the three device rows. Row 1 holds bit 3 and the shunt return, rows 2
# and 3 hold bits 1 and 2 in step, with bit 0's COL-side driver in row 2 and
# its VCC-side driver in row 3. Every slot starts at the same x in rows 2 and
# 3, so a pin of a shared net in one row faces a pin of the same net in the
# other. Returns the pins and guard rings of each row and the rows' end.
proc trim_rows {x ytop1 ytop2 ytop3 rsw} {
    set result {}
    set rswslot [tcl::mathfunc::max {*}[dict values $rsw]]

    # row 1
    set ::pins {}
    set ::guards {}
    set x1 [trim_return $x $ytop1]
    set x1 [trim_inverter $x1 $ytop1 TRIM3 TRIMB3 TRIMI3]
    set x1 [trim_driver $x1 $ytop1 m8 VBM8 DRM8 TRIM3 [dict get $rsw COL]]
    set x1 [trim_shunt $x1 $ytop1 8 VBM8 DRM8 [trim_feedwidth 8] 8]
    set x1 [trim_driver $x1 $ytop1 d8 VBD8 DRD8 TRIMB3 [dict get $rsw VCC]]
    set x1 [trim_shunt $x1 $ytop1 8 VBD8 DRD8 [trim_feedwidth 8] 8]
    dict set result pins1 $::pins
    dict set result guards1 $::guards

    # rows 2 and 3 in step
    set pins(2) {}
    set pins(3) {}
    set guards(2) {}
    set guards(3) {}
    set ytop(2) $ytop2
    set ytop(3) $ytop3
    set slots {
        inverter {TRIM1 TRIMB1 TRIMI1} {TRIM2 TRIMB2 TRIMI2}
        driver {m2 VBM2 DRM2 TRIM1 COL} {m4 VBM4 DRM4 TRIM2 COL}
        shunt {2 VBM2 DRM2} {4 VBM4 DRM4}
        driver {d2 VBD2 DRD2 TRIMB1 VCC} {d4 VBD4 DRD4 TRIMB2 VCC}
        shunt {2 VBD2 DRD2} {4 VBD4 DRD4}
        inverter {TRIM0 TRIMB0 TRIMI0} {}
        driver {m1 VBM1 DRM1 TRIM0 COL} {d1 VBD1 DRD1 TRIMB0 VCC}
        shunt {1 VBM1 DRM1} {1 VBD1 DRD1}
    }
    foreach {kind a b} $slots {
        set next $x
        foreach args [list $a $b] row {2 3} {
            if {$args eq ""} {
                continue
            }
            set ::pins {}
            set ::guards {}
            switch $kind {
                inverter {
                    set end [trim_inverter $x $ytop($row) {*}$args]
                }
                driver {
                    lassign $args name net drive ctrl side
                    set end [trim_driver $x $ytop($row) $name $net $drive $ctrl [dict get $rsw $side] $rswslot]
                }
                shunt {
                    set slot [expr {[lindex $args 0] == 1 ? 1 : 4}]
                    set end [trim_shunt $x $ytop($row) {*}$args [trim_feedwidth $slot] $slot]
                }
            }
            lappend pins($row) {*}$::pins
            lappend guards($row) {*}$::guards
            set next [expr {max($next, $end)}]
        }
        set x $next
    }
    foreach row {2 3} {
        dict set result pins$row $pins($row)
        dict set result guards$row $guards($row)
    }
    dict set result xend [expr {max($x1, $x)}]
    return $result
}

# Evaluate a script with painting and placing switched off, to measure a
# channel before the rows beside it are drawn.
proc trim_dry {script} {
    rename rect trim_rect
    rename place trim_place
    proc rect args {}
    proc place args {}
    set status [catch {uplevel 1 $script} result]
    rename rect {}
    rename place {}
    rename trim_rect rect
    rename trim_place place
    return -code $status $result
}

# ring pins, one on row 1's bottom bar and one on row 3's
proc trim_ringpins {xdev ytop1 ytop3} {
    return [list VSS [expr {$xdev + 0.4}] [expr {$ytop1 - 31.0}] 0.5 \
                 VSS [expr {$xdev + 0.4}] [expr {$ytop3 - 31.0}] 0.5]
}

# The block of cells/trim_bias.sp with its lower-left corner at x0 y0.
# Returns every net that leaves at the bottom edge as net -> {x width layer},
# x being the centre of its stub (for VSS the centre of its TopMetal2 strip,
# whose length is given as width). rsw gives the switch base resistor's
# length of the COL-side and of the VCC-side drivers. The block's corners are
# left in trim_extent as x1 y1 x2 y2.
proc trim_block {x0 y0 {rsw {COL 116 VCC 116}}} {
    set savedpins $::pins
    set savedguards [expr {[info exists ::guards] ? $::guards : {}}]

    # risers in the left corridor
    set risers {}
    set x [expr {$x0 + 4.0}]
    foreach {net w} {VCC 3.0 FOOT 2.0 VB 1.0 VBM1 1.0 VBD1 1.0 VBM2 1.0 VBD2 1.0
                     VBM4 1.0 VBD4 1.0 VBM8 1.0 VBD8 1.0 SHUNT 1.0 VSS 1.0} {
        set x [expr {$x + 0.5 * $w}]
        dict set risers $net [list $x $w]
        set x [expr {$x + 0.5 * $w + 2.2}]
    }
    set xdev [expr {$x + 1.0}]
    set widths {VCC 2.0 FOOT 2.0 SHUNT 1.0}

    # decoupling plates in two rows on a VSS plane
    # Each group's columns are adjacent and joined on TopMetal1, and every
    # group comes up to one Metal3 pin above the plates.
    set pitch 24.4
    set yc1 [expr {$y0 + 18.5}]
    set yc2 [expr {$yc1 + $pitch}]
    set captop [expr {$yc2 + 11.6}]
    set columns {VBM1 1 VBD1 1 VBM2 2 VBD2 2 VBM4 2 VBM4 2 VBD4 2 VBD4 2
                 VBM8 2 VBM8 2 VBM8 2 VBM8 2 VBD8 2 VBD8 2 VBD8 2 VBD8 2}
    set ::pins {}
    set xc [expr {$xdev + 11.6}]
    set previous ""
    foreach {net rows} $columns {
        cap 22 $xc $yc2
        if {$rows == 2} {
            cap 22 $xc $yc1
            rect m6 [expr {$xc - 3.0}] $yc1 [expr {$xc + 3.0}] $yc2
        }
        rect m5 [expr {$xc - 3.0}] [expr {$y0 + 0.5}] [expr {$xc + 3.0}] $yc2
        stack 5 7 [expr {$xc - 2.5}] [expr {$y0 + 1.0}] [expr {$xc + 2.5}] [expr {$y0 + 4.5}]
        if {$net eq $previous} {
            rect m6 [expr {$xc - $pitch}] [expr {$yc2 - 3.0}] $xc [expr {$yc2 + 3.0}]
            if {$rows == 2} {
                rect m6 [expr {$xc - $pitch}] [expr {$yc1 - 3.0}] $xc [expr {$yc1 + 3.0}]
            }
        } else {
            set xp [expr {$xc + 6.0}]
            rect m6 [expr {$xp - 1.1}] [expr {$yc2 + 8.0}] [expr {$xp + 1.1}] [expr {$captop + 3.3}]
            stack 5 6 [expr {$xp - 0.8}] [expr {$captop + 1.6}] [expr {$xp + 0.8}] [expr {$captop + 3.2}]
            stack 3 5 [expr {$xp - 0.35}] [expr {$captop + 2.05}] [expr {$xp + 0.35}] [expr {$captop + 2.75}]
            pin $net $xp [expr {$captop + 2.4}]
        }
        set previous $net
        set xc [expr {$xc + $pitch}]
    }
    set xcapend [expr {$xc - $pitch + 11.6}]
    set cappins $::pins

    # VSS strip along the bottom edge
    set xvss [expr {max($xcapend, $x0 + 222.0)}]
    rect m7 $x0 $y0 $xvss [expr {$y0 + 6.0}]
    # The VSS riser's foot is widened to the right, because TopVia2 needs more
    # than the riser's width.
    lassign [dict get $risers VSS] xr wr
    stack 5 7 [expr {$xr - 0.5 * $wr}] [expr {$y0 + 1.0}] [expr {$xr + 0.5 * $wr + 2.5}] [expr {$y0 + 4.5}]

    # channel bands, lowest first
    set bandsA {
        {VBM1 VBD1 VBM2 VBD2 VBM4 VBD4}
        {VBM8 VBD8 VB VCC FOOT SHUNT VSS}
        {TRIM3 TRIMB3 TRIMI3 DRM8 DRD8 m8_tail m8_ref m8_low m8_sw d8_tail d8_ref d8_low d8_sw}
    }
    set bandsB {
        {VBM1 VBM2 VBD2 TRIM0 TRIM1 TRIMI0 TRIMB1 TRIMI1 DRM1 DRM2 DRD2
         m1_tail m1_ref m1_low m1_sw m2_tail m2_ref m2_low m2_sw d2_tail d2_ref d2_low d2_sw}
        {VB VCC FOOT SHUNT VSS TRIMB0}
        {VBD1 VBM4 VBD4 TRIM2 TRIMB2 TRIMI2 DRD1 DRM4 DRD4
         d1_tail d1_ref d1_low d1_sw m4_tail m4_ref m4_low m4_sw d4_tail d4_ref d4_low d4_sw}
    }
    set shared {}
    foreach name {m1 d1 m2 d2 m4 d4 m8 d8} {
        lappend shared ${name}_tail ${name}_ref ${name}_low ${name}_sw
    }
    lappend shared DRM1 DRD1 DRM2 DRD2 DRM4 DRD4 DRM8 DRD8 TRIMI0 TRIMI1 TRIMI2 TRIMI3 \
        TRIMB1 TRIMB2 TRIMB3
    set leftA [list TRIM3 $x0]
    set leftB [list TRIM0 $x0 TRIM1 $x0 TRIM2 $x0]
    set xrow [expr {$xdev + 1.5}]

    # measure both channels from the pins' spans
    set baseA [expr {$captop + 4.5}]
    set ytop1 [expr {$baseA + 200.0}]
    set ytop2 [expr {$ytop1 + 33.2}]
    set baseB [expr {$ytop2 + 2.6 + 1.0}]
    set ytop3 [expr {$baseB + 200.0}]
    trim_dry {
        set rows [trim_rows $xrow $ytop1 $ytop2 $ytop3 $rsw]
        set ringpins [trim_ringpins $xdev $ytop1 $ytop3]
        set heightA [expr {[lindex [channel [concat $cappins [dict get $rows pins1] [lrange $ringpins 0 3]] \
            $bandsA $shared $baseA $widths $risers $leftA] 1] - $baseA}]
        set heightB [expr {[lindex [channel [concat [dict get $rows pins2] [dict get $rows pins3] [lrange $ringpins 4 7]] \
            $bandsB $shared $baseB $widths $risers $leftB] 1] - $baseB}]
    }
    set ytop1 [expr {$baseA + $heightA + 1.0 + 31.4}]
    set ytop2 [expr {$ytop1 + 33.2}]
    set baseB [expr {$ytop2 + 2.6 + 1.0}]
    set ytop3 [expr {$baseB + $heightB + 1.0 + 31.4}]

    # draw the rows, their rings and both channels
    set rows [trim_rows $xrow $ytop1 $ytop2 $ytop3 $rsw]
    set xend [expr {[dict get $rows xend] + 1.0}]
    set ringpins [trim_ringpins $xdev $ytop1 $ytop3]
    trim_ring $xdev [expr {$ytop1 - 31.4}] $xend [expr {$ytop2 + 2.6}] [dict get $rows guards1]
    ptap $xdev [expr {$ytop1 + 1.8}] $xend [expr {$ytop1 + 2.6}]
    foreach {x y} [dict get $rows guards2] {
        rect m1 [expr {$x - 0.3}] [expr {$ytop1 + 2.4}] [expr {$x + 0.3}] [expr {$y + 0.2}]
    }
    trim_ring $xdev [expr {$ytop3 - 31.4}] $xend [expr {$ytop3 + 2.6}] [dict get $rows guards3]
    foreach {net x y w} $ringpins {
        stack 1 3 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    }
    lassign [channel [concat $cappins [dict get $rows pins1] [lrange $ringpins 0 3]] \
        $bandsA $shared $baseA $widths $risers $leftA] trunksA
    lassign [channel [concat [dict get $rows pins2] [dict get $rows pins3] [lrange $ringpins 4 7]] \
        $bandsB $shared $baseB $widths $risers $leftB] trunksB

    # run every riser from the bottom edge to its highest trunk
    set stubs {}
    dict for {net riser} $risers {
        lassign $riser xr wr
        set ys {}
        foreach trunks [list $trunksA $trunksB] {
            if {[dict exists $trunks $net]} {
                set ty [dict get $trunks $net]
                set hw [expr {0.5 * [expr {[dict exists $widths $net] ? [dict get $widths $net] : 0.5}]}]
                stack 4 5 [expr {$xr - 0.5 * $wr + 0.06}] [expr {$ty - $hw + 0.06}] \
                    [expr {$xr + 0.5 * $wr - 0.06}] [expr {$ty + $hw - 0.06}]
                lappend ys [expr {$ty - $hw}] [expr {$ty + $hw}]
            }
        }
        switch $net {
            SHUNT {set ylow [tcl::mathfunc::min {*}$ys]}
            VSS {set ylow [expr {$y0 + 0.5}]}
            default {
                set ylow $y0
                dict set stubs $net [list $xr $wr m5]
            }
        }
        rect m5 [expr {$xr - 0.5 * $wr}] $ylow [expr {$xr + 0.5 * $wr}] [tcl::mathfunc::max {*}$ys]
    }
    dict set stubs VSS [list [expr {0.5 * ($x0 + $xvss)}] [expr {$xvss - $x0}] m7]

    # label the trim inputs at the left ends of their trunks
    foreach {net trunks} [list TRIM0 $trunksB TRIM1 $trunksB TRIM2 $trunksB TRIM3 $trunksA] {
        set ty [dict get $trunks $net]
        box $x0 [expr {$ty - 0.25}] [expr {$x0 + 1.0}] [expr {$ty + 0.25}]
        label $net c m4
    }

    set ::trim_extent [list $x0 $y0 $xend [expr {$ytop3 + 2.6}]]
    set ::pins $savedpins
    set ::guards $savedguards
    return $stubs
}
