# Alotone core layout

set out [file normalize [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]]
set kit $env(PDK_ROOT)/ihp-sg13g2

# read the fixed npn cells
gds readonly true
gds read $kit/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
gds read $out/npn_helpers.gds
load alotone_core
box 0 0 0 0

# drawing helpers
proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc grown {layer g x1 y1 x2 y2} {
    rect $layer [expr {$x1 - $g}] [expr {$y1 - $g}] [expr {$x2 + $g}] [expr {$y2 + $g}]
}

# Metals 1 to 7 are Metal1 to Metal5, TopMetal1 and TopMetal2. TopMetal1 must
# enclose TopVia1 by 0.42 um, so it is grown more than the thin metals.
proc stack {from to x1 y1 x2 y2} {
    for {set m $from} {$m <= $to} {incr m} {
        grown m$m [expr {$m == 6 ? 0.45 : 0.06}] $x1 $y1 $x2 $y2
    }
    for {set m $from} {$m < $to} {incr m} {
        rect via$m $x1 $y1 $x2 $y2
    }
}

proc place {cell x y} {
    getcell $cell child 0 0 parent $x $y
}

# Substrate tie bar: p+ Activ with contacts under Metal1
proc ptap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect m1 $x1 $y1 $x2 $y2
}

# pins and channel trunks
set pins {}
proc pin {net x y {width 0.5}} {
    lappend ::pins $net $x $y $width
}

# Bring a Metal1 node up to a Metal3 pin.
proc pin1 {net x y} {
    stack 1 3 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    pin $net $x $y
}

proc pin2 {net x y} {
    stack 2 3 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    pin $net $x $y
}

# npn pins: collector above, base to the left, emitter to the right
proc npn {cell x y c b e {nx 1}} {
    place $cell $x $y
    rect m1 [expr {$x - 0.35}] [expr {$y + 1.0}] [expr {$x + 0.35}] [expr {$y + 2.7}]
    pin1 $c $x [expr {$y + 2.35}]
    rect m1 [expr {$x - 2.45}] [expr {$y - 1.6}] [expr {$x - 0.5}] [expr {$y - 1.02}]
    pin1 $b [expr {$x - 2.1}] [expr {$y - 1.25}]
    set xe [expr {$x + 1.85 * ($nx - 1)}]
    rect m2 $xe [expr {$y - 0.35}] [expr {$xe + 2.45}] [expr {$y + 0.35}]
    pin2 $e [expr {$xe + 2.1}] $y
}

# resistor geometry: strip offset, half width and half height of the cell
proc resgeom {type w l} {
    if {$type eq "rsil"} {
        return [list [expr {$l * 0.5 + 0.2}] [expr {$w * 0.5 + 0.86}] [expr {$l * 0.5 + 1.21}]]
    }
    return [list [expr {$l * 0.5 + 0.24}] [expr {$w * 0.5 + 0.74}] [expr {$l * 0.5 + 1.17}]]
}

proc rescell {type w l} {
    set key $type/$w/$l
    if {![info exists ::rescells($key)]} {
        if {$type eq "rsil"} {
            set ::rescells($key) [magic::gencell_makecell sg13g2::rsil w $w l $l bar 0 \
                res_diff_spacing 0.6 end_spacing 0.6]
        } else {
            set ::rescells($key) [magic::gencell_makecell sg13g2::rppd w $w l $l bar 0]
        }
    }
    return $::rescells($key)
}

# Pin of the top terminal, above the cell.
proc restop {net x y type w l} {
    lassign [resgeom $type $w $l] d hw hh
    rect m2 [expr {$x - 0.35}] [expr {$y + $d - 0.1}] [expr {$x + 0.35}] [expr {$y + $hh + 1.2}]
    pin2 $net $x [expr {$y + $hh + 0.85}]
}

# Pin of the bottom terminal, carried up beside the cell on Metal3.
proc resbottom {net x y type w l} {
    lassign [resgeom $type $w $l] d hw hh
    set xp [expr {$x + $hw + 0.9}]
    rect m2 $x [expr {$y - $d - 0.12}] [expr {$xp + 0.35}] [expr {$y - $d + 0.12}]
    set from 2
    # a grounded resistor also ties its guard ring, and so the substrate, to VSS
    if {$net eq "VSS"} {
        rect m1 [expr {$x + $hw - 0.25}] [expr {$y - $d - 0.35}] $xp [expr {$y - $d + 0.35}]
        set from 1
    }
    stack $from 3 [expr {$xp - 0.35}] [expr {$y - $d - 0.35}] [expr {$xp + 0.35}] [expr {$y - $d + 0.35}]
    pin $net $xp [expr {$y - $d}]
}

# Straight resistor segments in series, tops at ytop. Returns the next free x.
proc resrow {type w l n x ytop net1 net2} {
    lassign [resgeom $type $w $l] d hw hh
    set cell [rescell $type $w $l]
    set y [expr {$ytop - $hh}]
    set pitch [expr {2 * $hw + 0.5}]
    set xs [expr {$x + $hw}]
    for {set i 0} {$i < $n} {incr i} {
        place $cell [expr {$xs + $i * $pitch}] $y
        lappend ::guards [expr {$xs + $i * $pitch}] [expr {$y - $hh}]
    }
    # join neighbours bottom to bottom, then top to top
    for {set i 0} {$i < $n - 1} {incr i} {
        set ya [expr {$i % 2 == 0 ? $y - $d : $y + $d}]
        rect m2 [expr {$xs + $i * $pitch}] [expr {$ya - 0.12}] \
            [expr {$xs + ($i + 1) * $pitch}] [expr {$ya + 0.12}]
    }
    restop $net1 $xs $y $type $w $l
    set xl [expr {$xs + ($n - 1) * $pitch}]
    if {$n % 2 == 1} {
        resbottom $net2 $xl $y $type $w $l
        return [expr {$xl + $hw + 2.2}]
    }
    restop $net2 $xl $y $type $w $l
    return [expr {$xl + $hw + 0.8}]
}

# MIM capacitor of side w centred at x y. The pins hang below the bottom plate
# at offsets a (bottom plate) and b (top plate) from the centre.
proc cap {w x y {top ""} {bottom ""} {a -4} {b 4}} {
    set key cap/$w
    if {![info exists ::rescells($key)]} {
        set ::rescells($key) [magic::gencell_makecell sg13g2::cap_cmim w $w l $w]
    }
    place $::rescells($key) $x $y
    set hp [expr {$w * 0.5 + 0.6}]
    set yb [expr {$y - $hp}]
    if {$bottom ne ""} {
        set xa [expr {$x + $a}]
        rect m5 [expr {$xa - 0.5}] [expr {$yb - 2.2}] [expr {$xa + 0.5}] [expr {$yb + 0.1}]
        stack 3 5 [expr {$xa - 0.35}] [expr {$yb - 2.0}] [expr {$xa + 0.35}] [expr {$yb - 1.3}]
        pin $bottom $xa [expr {$yb - 1.65}]
    }
    if {$top ne ""} {
        set xb [expr {$x + $b}]
        rect m6 [expr {$xb - 1.1}] [expr {$yb - 5.4}] [expr {$xb + 1.1}] [expr {$yb + 2.0}]
        stack 3 5 [expr {$xb - 0.35}] [expr {$yb - 4.9}] [expr {$xb + 0.35}] [expr {$yb - 4.2}]
        stack 5 6 [expr {$xb - 0.8}] [expr {$yb - 5.35}] [expr {$xb + 0.8}] [expr {$yb - 3.75}]
        pin $top $xb [expr {$yb - 4.55}]
    }
}

# Route pins on Metal3 to Metal4 trunks stacked upwards from base, band by
# band. A net in shared may take a track of 0.5 um nets whose spans lie 5 um
# from its own. A net in risers runs its trunk left to its Metal5 riser, a net
# in left to that x. Returns the trunk of every net and the channel's top.
proc channel {pins bands shared base widths risers left} {
    foreach {net x y w} $pins {
        if {![info exists lo($net)] || $x < $lo($net)} {set lo($net) $x}
        if {![info exists hi($net)] || $x > $hi($net)} {set hi($net) $x}
    }
    dict for {net riser} $risers {
        if {[info exists lo($net)]} {
            set lo($net) [expr {min($lo($net), [lindex $riser 0] - 0.5 * [lindex $riser 1] + 0.25)}]
        }
    }
    dict for {net x} $left {
        set lo($net) [expr {$x + 0.25}]
    }

    # give every net a track, band by band from the bottom
    set trunks {}
    set ytrack $base
    set wlast -1
    foreach band $bands {
        set tracks {}
        foreach net $band {
            if {![info exists lo($net)]} {
                continue
            }
            set w [expr {[dict exists $widths $net] ? [dict get $widths $net] : 0.5}]
            set width($net) $w
            if {$net in $shared} {
                set found -1
                for {set i 0} {$i < [llength $tracks]} {incr i} {
                    set free 1
                    foreach other [lindex $tracks $i 1] {
                        if {$width($other) != 0.5 || ($lo($net) - 5.0 < $hi($other) && $lo($other) < $hi($net) + 5.0)} {
                            set free 0
                        }
                    }
                    if {$free} {
                        set found $i
                        break
                    }
                }
                if {$found >= 0} {
                    lset tracks $found 1 [concat [lindex $tracks $found 1] $net]
                    dict set trunks $net [lindex $tracks $found 0]
                    continue
                }
            }
            if {$wlast < 0} {
                set ytrack [expr {$ytrack + 0.5 * $w}]
            } else {
                set ytrack [expr {$ytrack + 0.5 * $wlast + 0.9 + 0.5 * $w}]
            }
            set wlast $w
            lappend tracks [list $ytrack [list $net]]
            dict set trunks $net $ytrack
        }
    }

    # check that no drop crosses another net's drop or pad
    set drops {}
    foreach {net x y w} $pins {
        if {![dict exists $trunks $net]} {
            error "channel: no track for $net"
        }
        set ty [dict get $trunks $net]
        set hx [expr {max(0.41, 0.5 * $w + 0.06)}]
        lappend drops [list $net [expr {$x - $hx}] [expr {min($y, $ty) - 0.41}] \
            [expr {$x + $hx}] [expr {max($y, $ty) + 0.41}]]
    }
    set count [llength $drops]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $drops $i] na ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $drops $j] nb bx1 by1 bx2 by2
            if {$na ne $nb && $ax1 < $bx2 + 0.21 && $bx1 < $ax2 + 0.21 && $ay1 < $by2 + 0.21 && $by1 < $ay2 + 0.21} {
                error "channel: drops of $na and $nb cross near x [format %.2f $ax1]"
            }
        }
    }

    # drop every pin to its trunk and draw the trunks
    foreach {net x y w} $pins {
        set ty [dict get $trunks $net]
        set hx [expr {max(0.35, 0.5 * $w)}]
        set hy [expr {max(0.35, 0.5 * $width($net) - 0.06)}]
        rect m3 [expr {$x - 0.5 * $w}] [expr {min($y, $ty)}] [expr {$x + 0.5 * $w}] [expr {max($y, $ty)}]
        stack 3 4 [expr {$x - $hx}] [expr {$ty - $hy}] [expr {$x + $hx}] [expr {$ty + $hy}]
    }
    dict for {net ty} $trunks {
        set hw [expr {0.5 * $width($net)}]
        rect m4 [expr {$lo($net) - 0.25}] [expr {$ty - $hw}] [expr {$hi($net) + 0.25}] [expr {$ty + $hw}]
    }
    return [list $trunks [expr {$ytrack + 0.5 * max($wlast, 0)}]]
}

source layout/trim_bias.tcl

# floorplan coordinates
set cellA npn13G2
set rowtop 30.0
set chan 33.0
set capbase 80.0
set xa0 75.0
set pitchA 12.0
set ya0 126.0
set ya1 142.0
set xb0 290.0
set pitchB 8.0
set xm [expr {$xb0 + 7.5 * $pitchB}]
set cascode_units 28
set pitchC 7.2
set xc0 70.0
set xcl [expr {$xc0 + ($cascode_units - 1) * $pitchC}]
set yc [expr {$ya1 + 16.0}]
set xvb 63.5
set xref [expr {$xa0 + 6 * $pitchA}]
set gpx1 232.0
set gpx2 282.0

# place the device row of the cascode bias and both bias cells
set yq 20.0
set footx {}
for {set k 0} {$k < 4} {incr k} {
    lappend footx [expr {8.0 + 7.2 * $k}]
}
set shuntx [list [expr {[lindex $footx end] + 7.2}] [expr {[lindex $footx end] + 14.4}]]

# draw the foot switch and the shunt units
foreach x [concat $footx $shuntx] {
    place npn13G2 $x $yq
    rect m1 [expr {$x - 1.6}] [expr {$yq + 1.0}] [expr {$x + 1.6}] [expr {$yq + 3.5}]
}
foreach x $footx {
    stack 1 2 [expr {$x - 1.0}] [expr {$yq + 1.6}] [expr {$x + 1.0}] [expr {$yq + 3.4}]
    rect m2 [expr {$x - 0.7}] [expr {$yq - 11.5}] [expr {$x + 0.7}] [expr {$yq + 0.5}]
    stack 2 7 [expr {$x - 1.5}] [expr {$yq - 12.0}] [expr {$x + 1.5}] [expr {$yq - 9.5}]
}
foreach x $shuntx {
    rect m1 [expr {$x - 1.6}] [expr {$yq + 3.5}] [expr {$x + 1.6}] [expr {$yq + 6.0}]
    stack 1 5 [expr {$x - 1.5}] [expr {$yq + 4.1}] [expr {$x + 1.5}] [expr {$yq + 5.9}]
    rect m2 [expr {$x - 0.7}] [expr {$yq - 0.5}] [expr {$x + 0.7}] [expr {$yq + 1.6}]
}

# join the shunt emitters to the foot collectors on Metal2
rect m2 [expr {[lindex $footx 0] - 1.2}] [expr {$yq + 1.5}] [expr {[lindex $shuntx end] + 0.7}] [expr {$yq + 3.5}]
pin2 FOOT [expr {[lindex $footx 0] + 3.6}] [expr {$yq + 2.5}]

# join the bases of each group on Metal1
rect m1 [expr {[lindex $footx 0] - 2.45}] [expr {$yq - 1.6}] [expr {[lindex $footx end] + 0.975}] [expr {$yq - 1.02}]
pin1 ENS [expr {[lindex $footx 0] - 2.1}] [expr {$yq - 1.25}]
rect m1 [expr {[lindex $shuntx 0] - 2.45}] [expr {$yq - 1.6}] [expr {[lindex $shuntx end] + 0.975}] [expr {$yq - 1.02}]
pin1 DRIVE [expr {[lindex $shuntx 0] - 2.1}] [expr {$yq - 1.25}]

# return the foot switch to the ground point on its own TopMetal2 strap
# The strap joins VSS only at the ground point, so the regulator current never
# shares the channel trunk with the bias cells.
set xfoot [expr {$gpx1 + 4.0}]
rect m7 [expr {[lindex $footx 0] - 2.0}] 5.0 [expr {$xfoot + 4.0}] 11.0
rect m7 [expr {$xfoot - 4.0}] 5.0 [expr {$xfoot + 4.0}] [expr {$ya0 - 6.0}]

# place the feed resistor with wide heads
# Each head is carried off the cell on its full Metal2 width, because the feed
# carries the whole regulator current.
set xfeed [expr {[lindex $shuntx end] + 6.5}]
lassign [resgeom rppd 4 7.15] d hw hh
set yhead [expr {24.725 + 2.89}]
set yfeed [expr {$yhead - $d}]
place [rescell rppd 4 7.15] $xfeed $yfeed
lappend guards $xfeed [expr {$yfeed - $hh}]
rect m2 [expr {$xfeed - 1.93}] [expr {$yhead - 0.185}] [expr {$xfeed + 1.93}] [expr {$yhead + 2.885}]
stack 2 3 [expr {$xfeed - 1.2}] [expr {$yhead + 1.335}] [expr {$xfeed + 1.2}] [expr {$yhead + 2.835}]
pin VCC $xfeed [expr {$yhead + 2.085}] 2.0
set yfoothead [expr {$yfeed - $d}]
rect m2 [expr {$xfeed - 1.93}] [expr {$yfoothead - 2.885}] [expr {$xfeed + 1.93}] [expr {$yfoothead + 0.185}]
stack 2 5 [expr {$xfeed - 1.2}] [expr {$yfoothead - 1.31}] [expr {$xfeed + 1.2}] [expr {$yfoothead + 0.13}]
# the VB head lies below the VB bus, so a Metal5 strap joins it
rect m5 [expr {$xfeed - 1.26}] [expr {$yfoothead - 1.37}] [expr {$xfeed + 1.26}] [expr {$yq + 2.0}]

# place the Miller capacitor on the VB bus
set xmiller [expr {$xfeed + $hw + 0.3 + 8.1}]
cap 15 $xmiller 21.0 DRIVE "" -4 -4
set x [expr {$xmiller + 8.1 + 1.0}]

# place the loop resistors, the error amplifier and its dividers
set x [resrow rppd 0.5 14.75 4 $x $rowtop VB DRIVE]
set x [resrow rppd 1 15.92 3 $x $rowtop VB SENSE]
set x [resrow rppd 1 20 7 $x $rowtop SENSE FOOT]
set x [resrow rppd 0.5 18 1 $x $rowtop TAIL FOOT]
set x [expr {$x + 3.0}]
npn $cellA $x [expr {$rowtop - 3.8}] VCC SENSE TAIL
set x [expr {$x + 7.2}]
npn $cellA $x [expr {$rowtop - 3.8}] DRIVE REF TAIL
set x [expr {$x + 5.0}]
set x [resrow rppd 1 13 11 $x $rowtop REF FOOT]
set x [resrow rppd 1 17.6 5 $x $rowtop VCC REF]

# place the enable inverter
set x [resrow rppd 0.5 20 3 $x $rowtop EN ENS]
set x [expr {$x + 3.0}]
npn $cellA $x [expr {$rowtop - 3.8}] ENB ENI VSS
set x [expr {$x + 5.0}]
set x [resrow rppd 0.5 20 9 $x $rowtop EN ENI]
set x [resrow rppd 0.5 19 2 $x $rowtop VCC ENB]

set x [expr {$x + 4.5}]
npn $cellA $x [expr {$rowtop - 3.8}] IREFA IREFA RC_A
set x [expr {$x + 5.0}]
set x [resrow rppd 2 3.8 1 $x $rowtop IREFA CZ_A]
set x [expr {$x + 3.0}]
npn npn13G2_nx4 $x [expr {$rowtop - 3.8}] VCCH IREFA BL_A 4
set x [expr {$x + 10.6}]
set x [resrow rppd 0.5 20 7 $x $rowtop BL_A VSS]
set x [resrow rppd 1 3.6 1 $x $rowtop BL_A BR_A]
set x [resrow rsil 2 1.6 1 $x $rowtop BL_A BA]
set x [expr {$x + 3.0}]
npn $cellA $x [expr {$rowtop - 3.8}] IREFA ENBC_A VSS
set x [expr {$x + 5.0}]
set x [resrow rppd 0.5 20 2 $x $rowtop ENB ENBC_A]

set x [expr {$x + 3.0}]
npn $cellA $x [expr {$rowtop - 3.8}] IREFB IREFB RC_B
set x [expr {$x + 5.0}]
set x [resrow rppd 2 6 1 $x $rowtop IREFB CZ_B]
set x [resrow rppd 1 6 1 $x $rowtop IREFB HB]
set x [expr {$x + 3.0}]
npn npn13G2_nx3 $x [expr {$rowtop - 3.8}] VCCH HB BL_B 3
set x [expr {$x + 8.8}]
set x [resrow rppd 0.5 19.45 20 $x $rowtop BL_B VSS]
set x [expr {$x + 3.0}]
npn $cellA $x [expr {$rowtop - 3.8}] BL_B BR_B ES
set x [expr {$x + 5.0}]
set x [resrow rsil 2 21.5 1 $x $rowtop ES VSS]
set x [resrow rppd 1 11.4 1 $x $rowtop BL_B BR_B]
set x [resrow rsil 2 1.6 1 $x $rowtop BL_B BB]
set x [expr {$x + 3.0}]
npn $cellA $x [expr {$rowtop - 3.8}] IREFB ENBC_B VSS
set x [expr {$x + 5.0}]
set x [resrow rppd 0.5 20 2 $x $rowtop ENB ENBC_B]

# place the helpers' supply filter resistor with a wide VCC head
# The current-density check bounds this resistor's current by the core's
# supply current, so its VCC head leaves the cell on its full Metal2 width
# and drops to the trunk 2 um wide, as the regulator feed does.
lassign [resgeom rppd 4 1.6] d hw hh
set xh [expr {$x + $hw}]
set yh [expr {$rowtop - $hh}]
place [rescell rppd 4 1.6] $xh $yh
lappend guards $xh [expr {$yh - $hh}]
rect m2 [expr {$xh - 1.93}] [expr {$yh + $d - 0.185}] [expr {$xh + 1.93}] [expr {$rowtop + 1.2}]
stack 2 3 [expr {$xh - 1.5}] [expr {$rowtop + 0.1}] [expr {$xh + 1.5}] [expr {$rowtop + 1.1}]
pin VCC $xh [expr {$rowtop + 0.6}] 2.0
resbottom VCCH $xh $yh rppd 4 1.6
set x [expr {$xh + $hw + 2.2}]
set xrowend $x

# ring the device row with ptap
ptap 1.2 3.4 [expr {$xrowend + 2.0}] 4.2
ptap 1.2 31.8 [expr {$xrowend + 2.0}] 32.6
ptap 1.2 3.4 2.0 32.6
ptap [expr {$xrowend + 1.2}] 3.4 [expr {$xrowend + 2.0}] 32.6

# tie every resistor guard ring to the bottom bar
foreach {x y} $guards {
    rect m1 [expr {$x - 0.3}] 4.0 [expr {$x + 0.3}] [expr {$y + 0.2}]
}

# place the input, trap and bias capacitors above the channel
set ycap [expr {$capbase + 15.6}]
cap 24.5 14.45 [expr {$capbase + 12.85}] "" TRAP
cap 30 45.9 $ycap "" TRAP
foreach dx {-50.6 -17.6 17.6 50.6} {
    cap 30 [expr {$xref + $dx}] $ycap "" BA
}
foreach dx {-56.6 -23.6 23.6 56.6} {
    cap 30 [expr {$xm + $dx}] $ycap "" BB
}
set x [expr {$xm + 56.6 + 15.6 + 4.0}]
foreach {w top} {11.2 BR_A 28 CZ_A 28 CZ_A 28 CZ_A 0 gap 28.3 CZ_B 6.7 BR_B 0 gap 36 VCCH} {
    # keep bias A's capacitors apart from bias B's, and the helpers' filter
    # capacitor apart from both
    if {$top eq "gap"} {
        set x [expr {$x + 10.0}]
        continue
    }
    set h [expr {$w * 0.5 + 0.6}]
    set b [expr {$w > 10 ? 4 : 1.8}]
    cap $w [expr {$x + $h}] [expr {$capbase + $h}] $top VSS [expr {-$b}] $b
    set x [expr {$x + 2 * $h + 3.0}]
}

# join the input plates
rect m6 14.45 [expr {$capbase + 8}] [expr {$xm + 56.6}] [expr {$capbase + 18}]

# draw branch A with bias A's reference pair in its centre column
set ballast [rescell rsil 2 5.3]
set emitters {}
set xaend [expr {$xa0 + 12 * $pitchA + 8.0}]
foreach y [list $ya0 $ya1] {
    for {set col 0} {$col < 13} {incr col} {
        set x [expr {$xa0 + $col * $pitchA}]
        place npn13G2 $x $y
        place $ballast [expr {$x + 6}] $y

        # link emitter to ballast and ballast foot to the ground bus
        rect m2 $x [expr {$y - 0.7}] [expr {$x + 6.9}] [expr {$y + 0.7}]
        rect m2 [expr {$x + 5.1}] [expr {$y - 0.7}] [expr {$x + 6.9}] [expr {$y + 2.95}]
        rect m2 [expr {$x + 4.2}] [expr {$y - 9.2}] [expr {$x + 7.8}] [expr {$y - 2.75}]
        stack 2 4 [expr {$x + 4.3}] [expr {$y - 9.1}] [expr {$x + 7.7}] [expr {$y - 6.0}]

        # tie the ballast guard ring to its grounded foot
        rect m1 [expr {$x + 4.24}] [expr {$y - 3.76}] [expr {$x + 7.76}] [expr {$y - 3.5}]
        rect via1 [expr {$x + 4.7}] [expr {$y - 3.74}] [expr {$x + 7.3}] [expr {$y - 3.52}]

        if {$col == 6} {
            rect m1 [expr {$x - 1.05}] [expr {$y + 1.0}] [expr {$x - 0.35}] [expr {$y + 2.7}]
            pin1 RC_A [expr {$x - 0.7}] [expr {$y + 2.35}]
            rect m1 [expr {$x + 0.35}] [expr {$y - 2.7}] [expr {$x + 1.05}] [expr {$y - 1.0}]
            pin1 BR_A [expr {$x + 0.7}] [expr {$y - 2.35}]
        } else {
            rect m1 [expr {$x - 0.925}] [expr {$y + 1.0}] [expr {$x + 0.925}] [expr {$y + 4.5}]
            rect m1 [expr {$x - 0.35}] [expr {$y - 4.4}] [expr {$x + 0.35}] [expr {$y - 1.0}]
            lappend emitters $x $y
        }
    }

    # draw the row's collector, base and ground buses
    rect m1 [expr {$xa0 - 4.2}] [expr {$y + 4.4}] [expr {$xaend + 2.0}] [expr {$y + 6.4}]
    rect via1 [expr {$xa0 - 4.2}] [expr {$y + 4.4}] [expr {$xaend + 2.0}] [expr {$y + 6.4}]
    rect m1 [expr {$xa0 - 5.45}] [expr {$y - 4.9}] $xaend [expr {$y - 4.3}]
    pin1 BA [expr {$xa0 - 5.0}] [expr {$y - 4.6}]
    stack 4 7 [expr {$xa0 + 3.5}] [expr {$y - 9.8}] [expr {$gpx1 + 36}] [expr {$y - 5.8}]
}

# join both rows to the cascode in every column gap
# Each lane carries the units on either side, so no bus carries a whole row.
for {set col -1} {$col < 13} {incr col} {
    set lx [expr {$xa0 + $col * $pitchA + 8.0}]
    rect m3 $lx [expr {$ya0 + 4.4}] [expr {$lx + 2.0}] $yc
    rect via2 [expr {$lx + 0.1}] [expr {$ya0 + 4.5}] [expr {$lx + 1.9}] [expr {$ya0 + 6.3}]
    rect via2 [expr {$lx + 0.1}] [expr {$ya1 + 4.5}] [expr {$lx + 1.9}] [expr {$ya1 + 6.3}]
    rect via3 $lx [expr {$ya1 + 4.4}] [expr {$lx + 2.0}] $yc
}

# ring branch A with ptap and tie the bottom bar to every ballast foot
ptap [expr {$xa0 - 7.0}] [expr {$ya0 - 12.4}] [expr {$xaend + 3.8}] [expr {$ya0 - 11.6}]
ptap [expr {$xa0 - 7.0}] [expr {$ya0 - 12.4}] [expr {$xa0 - 6.2}] [expr {$yc - 7.8}]
ptap [expr {$xaend + 3.0}] [expr {$ya0 - 12.4}] [expr {$xaend + 3.8}] [expr {$ya1 + 3.6}]
for {set col 0} {$col < 13} {incr col} {
    set x [expr {$xa0 + $col * $pitchA}]
    rect m2 [expr {$x + 4.6}] [expr {$ya0 - 12.4}] [expr {$x + 7.4}] [expr {$ya0 - 9.0}]
    rect via1 [expr {$x + 4.8}] [expr {$ya0 - 12.3}] [expr {$x + 7.2}] [expr {$ya0 - 11.7}]
}

# draw the ground point and the ground riser from the channel
rect m7 [expr {$xa0 + 3.44}] [expr {$ya0 - 9.86}] [expr {$gpx1 + 38}] [expr {$ya1 - 5.74}]
rect m7 $gpx1 [expr {$ya1 - 14.0}] $gpx2 [expr {$ya1 - 5.74}]
stack 3 7 [expr {$gpx1 + 16}] [expr {$ya0 - 9.8}] [expr {$gpx1 + 20}] [expr {$ya0 - 5.8}]
pin VSS [expr {$gpx1 + 18}] [expr {$ya0 - 7.8}] 2.0

# place RB with its top on the emitter net and its bottom on the ground point
# RB is drawn 10.5 um wide, so that each head has enough contacts for branch B's
# current at the 1 dB point of ff_cold. Its stacks keep their 6.5 um width.
set rbw 10.5
set rbl 5.14
set rbd [expr {$rbl / 2 + 0.2}]
set rbh [expr {$rbl / 2 + 1.21}]
set rbm [expr {$rbw / 2 - 0.135}]
set rbs 3.25
set xrb [expr {$gpx1 + 26.0}]
set yrb [expr {$ya1 - 2.115 - $rbd}]
place [rescell rsil $rbw $rbl] $xrb $yrb
rect m2 [expr {$xrb - $rbm}] [expr {$yrb + $rbd - 0.085}] [expr {$xrb + $rbm}] [expr {$ya1 + 3.0}]
stack 2 6 [expr {$xrb - $rbs}] [expr {$ya1 - 2.1}] [expr {$xrb + $rbs}] [expr {$ya1 + 3.0}]
rect m2 [expr {$xrb - $rbm}] [expr {$yrb - $rbh - 6.905}] [expr {$xrb + $rbm}] [expr {$yrb - $rbd + 0.085}]
stack 2 7 [expr {$xrb - $rbs}] [expr {$yrb - $rbh - 6.905}] [expr {$xrb + $rbs}] [expr {$yrb - $rbh - 0.405}]
rect m1 [expr {$xrb - $rbw / 2 - 0.76}] [expr {$yrb - $rbh + 0.1}] [expr {$xrb + $rbw / 2 + 0.76}] [expr {$yrb - $rbh + 0.36}]
rect via1 [expr {$xrb - $rbw / 2 + 0.585}] [expr {$yrb - $rbh + 0.12}] [expr {$xrb + $rbw / 2 - 0.585}] [expr {$yrb - $rbh + 0.34}]

# draw branch B with bias B's reference pair in its centre
set xbend [expr {$xb0 + 15 * $pitchB + 4.0}]
for {set k 0} {$k < 16} {incr k} {
    set x [expr {$xb0 + $k * $pitchB}]
    set y $ya1
    place npn13G2 $x $y
    if {$k == 7 || $k == 8} {
        rect m1 [expr {$x - 0.35}] [expr {$y + 1.0}] [expr {$x + 0.35}] [expr {$y + 2.7}]
        stack 1 4 [expr {$x - 0.35}] [expr {$y + 2.0}] [expr {$x + 0.35}] [expr {$y + 2.7}]
        rect m1 [expr {$x - 0.35}] [expr {$y - 2.7}] [expr {$x + 0.35}] [expr {$y - 1.0}]
    } else {
        rect m1 [expr {$x - 0.35}] [expr {$y + 1.0}] [expr {$x + 0.35}] [expr {$y + 4.5}]
        rect m1 [expr {$x - 0.35}] [expr {$y - 4.4}] [expr {$x + 0.35}] [expr {$y - 1.0}]
        rect m2 [expr {$x - 3.0}] [expr {$y - 0.7}] [expr {$x + 3.0}] [expr {$y + 0.7}]
        stack 2 6 [expr {$x - 2.8}] [expr {$y - 0.6}] [expr {$x + 2.8}] [expr {$y + 0.6}]
    }
}

# join branch B's collectors to the last lane on Metal1 to Metal4
# Branch B's current rises to about 5.7 mA at the 1 dB point, so the join is
# sized for 8 mA.
rect m1 $xaend [expr {$ya1 + 4.4}] $xbend [expr {$ya1 + 6.4}]
stack 1 4 [expr {$xaend + 0.06}] [expr {$ya1 + 4.46}] [expr {$xbend - 0.06}] [expr {$ya1 + 6.34}]
rect m1 [expr {$xb0 - 4.0}] [expr {$ya1 - 4.9}] [expr {$xbend + 2.4}] [expr {$ya1 - 4.3}]
pin1 BB [expr {$xbend + 2.0}] [expr {$ya1 - 4.6}]
rect m6 [expr {$xrb - 9.5}] [expr {$ya1 - 3.0}] [expr {$xbend - 1.0}] [expr {$ya1 + 5.0}]

# join reference pair B (collectors on Metal4, bases on Metal1) and ground its ballast
set x7 [expr {$xm - 4.0}]
set x8 [expr {$xm + 4.0}]
rect m4 [expr {$xm - 6.35}] [expr {$ya1 + 2.0}] [expr {$x8 + 0.35}] [expr {$ya1 + 2.7}]
stack 3 4 [expr {$xm - 6.35}] [expr {$ya1 + 2.0}] [expr {$xm - 5.65}] [expr {$ya1 + 2.7}]
pin RC_B [expr {$xm - 6.0}] [expr {$ya1 + 2.35}]
rect m1 [expr {$x7 - 0.35}] [expr {$ya1 - 2.7}] [expr {$xm + 6.35}] [expr {$ya1 - 2.0}]
pin1 BR_B [expr {$xm + 6.0}] [expr {$ya1 - 2.35}]
set yrr [expr {$ya1 - 9.0}]
place [rescell rsil 0.929 3.37] $xm $yrr
rect m2 $x7 [expr {$ya1 - 0.7}] $x8 [expr {$ya1 + 0.7}]
rect m2 [expr {$xm - 1.0}] [expr {$yrr + 1.8}] [expr {$xm + 1.0}] [expr {$ya1 + 0.7}]
rect via2 [expr {$xm - 1.0}] [expr {$yrr + 1.8}] [expr {$xm + 1.0}] [expr {$ya1 - 0.3}]
rect m2 [expr {$xm - 1.3}] [expr {$yrr - 12.0}] [expr {$xm + 1.3}] [expr {$yrr - 1.8}]
stack 2 7 [expr {$xm - 4.5}] [expr {$yrr - 12.0}] [expr {$xm + 4.5}] [expr {$yrr - 4.5}]
rect m7 [expr {$gpx2 - 4.5}] [expr {$ya1 - 28.0}] [expr {$xm + 4.5}] [expr {$ya1 - 13.5}]
rect m1 [expr {$xm - 1.225}] [expr {$yrr - 2.795}] [expr {$xm + 1.225}] [expr {$yrr - 2.535}]
rect via1 [expr {$xm - 0.8}] [expr {$yrr - 2.775}] [expr {$xm + 0.8}] [expr {$yrr - 2.555}]

# ring branch B with ptap
# The bottom bar stops short of rr's guard ring and joins it on Metal1, which ties
# the ring to rr's grounded foot.
ptap [expr {$xb0 - 5.6}] [expr {$ya1 - 6.4}] [expr {$xm - 2.0}] [expr {$ya1 - 5.6}]
ptap [expr {$xm + 2.0}] [expr {$ya1 - 6.4}] [expr {$xbend + 4.0}] [expr {$ya1 - 5.6}]
rect m1 [expr {$xm - 2.0}] [expr {$ya1 - 6.4}] [expr {$xm + 2.0}] [expr {$ya1 - 5.6}]
ptap [expr {$xb0 - 5.6}] [expr {$ya1 - 6.4}] [expr {$xb0 - 4.8}] [expr {$ya1 + 3.6}]
ptap [expr {$xbend + 3.2}] [expr {$ya1 - 6.4}] [expr {$xbend + 4.0}] [expr {$yc - 7.8}]

# place the phase-trim capacitors on branch B's emitter net
set ycb0 [expr {$ya1 + 8.4 + 15.6}]
set cbrows {0 33 66}
set ycbtop [expr {$ycb0 + [lindex $cbrows end]}]
foreach dy $cbrows {
    foreach dx {-49.5 -16.5 16.5 49.5} {
        place [set ::rescells(cap/30)] [expr {$xm + $dx}] [expr {$ycb0 + $dy}]
    }
}
foreach dx {-49.5 -16.5 16.5 49.5} {
    rect m6 [expr {$xm + $dx - 3}] $ya1 [expr {$xm + $dx + 3}] $ycbtop
}
foreach dy $cbrows {
    rect m6 [expr {$xm - 49.5}] [expr {$ycb0 + $dy - 3}] [expr {$xm + 49.5}] [expr {$ycb0 + $dy + 3}]
}
rect m5 [expr {$gpx2 - 4.5}] [expr {$ycb0 - 10}] [expr {$xm - 49.5}] [expr {$ycbtop + 10}]
foreach dy $cbrows {
    rect m5 [expr {$xm - 49.5}] [expr {$ycb0 + $dy - 3}] [expr {$xm + 49.5}] [expr {$ycb0 + $dy + 3}]
}
foreach dx {-49.5 -16.5 16.5 49.5} {
    rect m5 [expr {$xm + $dx - 3}] $ycb0 [expr {$xm + $dx + 3}] $ycbtop
}
stack 5 7 [expr {$gpx2 - 4.5}] [expr {$ycb0 - 10}] [expr {$gpx2 - 0.5}] [expr {$ycb0 - 6}]
rect m7 [expr {$gpx2 - 4.5}] [expr {$ya1 - 14.0}] [expr {$gpx2 - 0.5}] [expr {$ycb0 - 6}]

# draw the cascode row
# Fixed units sit on VB and the COL-side trim units on VBM1 to VBM8, each group
# spread symmetrically about the row's centre. Every base drops on Metal1 to its
# own Metal2 track below the row.
set colnets {VB VBM8 VBM2 VB VBM8 VB VBM4 VB VBM8 VB VBM4 VBM8 VB VBM1
             VB VB VBM8 VBM4 VB VBM8 VB VBM4 VB VBM8 VB VBM2 VBM8 VB}
set track(VB) [expr {$yc - 3.0}]
set track(VBM1) [expr {$yc - 4.0}]
set track(VBM2) [expr {$yc - 5.0}]
set track(VBM4) [expr {$yc - 6.0}]
set track(VBM8) [expr {$yc - 7.0}]
for {set k 0} {$k < $cascode_units} {incr k} {
    set x [expr {$xc0 + $k * $pitchC}]
    set net [lindex $colnets $k]
    place npn13G2 $x $yc
    rect m1 [expr {$x - 0.925}] [expr {$yc + 1.0}] [expr {$x + 0.925}] [expr {$yc + 4.5}]
    rect m1 [expr {$x - 0.35}] [expr {$track($net) - 0.3}] [expr {$x + 0.35}] [expr {$yc - 1.0}]
    stack 1 2 [expr {$x - 0.3}] [expr {$track($net) - 0.24}] [expr {$x + 0.3}] [expr {$track($net) + 0.24}]
    rect via2 [expr {$x - 0.7}] [expr {$yc - 0.6}] [expr {$x + 0.7}] [expr {$yc + 0.6}]
    lappend unitx($net) $x
}

# join the emitters and the lanes on Metal3 to Metal5
stack 3 5 [expr {$xc0 - 1.5}] [expr {$yc - 1.25}] [expr {$xcl + 1.5}] [expr {$yc + 1.25}]

# carry the collectors up to the TopMetal2 COL bus
# Each unit has its own stack below TopMetal1, so that the VCC-side units' emitters
# can rise to the emitter bus through the gaps.
for {set k 0} {$k < $cascode_units} {incr k} {
    set x [expr {$xc0 + $k * $pitchC}]
    stack 1 7 [expr {$x - 2.0}] [expr {$yc + 4.4}] [expr {$x + 2.0}] [expr {$yc + 8.4}]
}
rect m6 [expr {$xc0 - 2.45}] [expr {$yc + 3.95}] [expr {$xcl + 2.45}] [expr {$yc + 8.85}]
rect m7 [expr {$xc0 - 2.06}] [expr {$yc + 4.34}] [expr {$xcl + 2.06}] [expr {$yc + 8.46}]

# draw the VCC-side trim units above the COL bus, one over each chosen gap
# Each unit's emitter drops straight onto a Metal3 to Metal5 riser from the
# emitter bus, and its collector joins a Metal1 to TopMetal2 VCC bus.
set yd [expr {$yc + 17.5}]
set gapnets {1 VBD8 2 VBD2 4 VBD8 6 VBD4 8 VBD8 10 VBD4 11 VBD8 13 VBD1
             15 VBD8 16 VBD4 18 VBD8 20 VBD4 22 VBD8 24 VBD2 25 VBD8}
set track(VBD1) [expr {$yd - 3.0}]
set track(VBD2) [expr {$yd - 4.0}]
set track(VBD4) [expr {$yd - 5.0}]
set track(VBD8) [expr {$yd - 6.0}]
set xd0 {}
foreach {gap net} $gapnets {
    set x [expr {$xc0 + ($gap + 0.5) * $pitchC}]
    if {$xd0 eq ""} {set xd0 $x}
    set xd1 $x
    place npn13G2 $x $yd
    rect m1 [expr {$x - 0.925}] [expr {$yd + 1.0}] [expr {$x + 0.925}] [expr {$yd + 4.5}]
    rect m1 [expr {$x - 0.35}] [expr {$track($net) - 0.3}] [expr {$x + 0.35}] [expr {$yd - 1.0}]
    stack 1 2 [expr {$x - 0.3}] [expr {$track($net) - 0.24}] [expr {$x + 0.3}] [expr {$track($net) + 0.24}]
    stack 2 5 [expr {$x - 0.7}] [expr {$yd - 0.6}] [expr {$x + 0.7}] [expr {$yd + 0.6}]
    stack 3 5 [expr {$x - 0.7}] [expr {$yc + 1.0}] [expr {$x + 0.7}] [expr {$yd}]
    lappend unitx($net) $x
}
stack 1 7 [expr {$xd0 - 2.0}] [expr {$yd + 4.4}] [expr {$xd1 + 2.0}] [expr {$yd + 8.4}]

# run each trim base track to its own riser beyond the row's right end
# The risers climb on Metal3 to the drivers above the decoupling.
set risers {}
set xr [expr {$xcl + 3.4}]
foreach net {VBM8 VBM4 VBM2 VBM1 VBD8 VBD4 VBD2 VBD1} {
    set xlo [expr {[tcl::mathfunc::min {*}$unitx($net)] - 0.36}]
    rect m2 $xlo [expr {$track($net) - 0.3}] [expr {$xr + 0.4}] [expr {$track($net) + 0.3}]
    stack 2 3 [expr {$xr - 0.3}] [expr {$track($net) - 0.24}] [expr {$xr + 0.3}] [expr {$track($net) + 0.24}]
    lappend risers $net $xr $track($net)
    set xr [expr {$xr + 1.1}]
}
# The VB track is 1.8 um wide, for the core's supply current by which the
# current-density check bounds the regulator feed (2.8 mA at ff_cold).
rect m2 [expr {$xvb - 1.6}] [expr {$track(VB) - 0.3}] [expr {[tcl::mathfunc::max {*}$unitx(VB)] + 0.36}] [expr {$track(VB) + 1.5}]
rect m2 [expr {$xvb - 1.6}] [expr {$yc - 3.7}] [expr {$xvb + 1.6}] [expr {$track(VB)}]

# ring the cascode with ptap and tie the shared bar to the ground point
ptap [expr {$xvb - 5.0}] [expr {$yc - 8.6}] [expr {$xbend + 4.0}] [expr {$yc - 7.8}]
ptap [expr {$xvb - 5.0}] [expr {$yc + 9.2}] [expr {$xcl + 4.8}] [expr {$yc + 10.0}]
ptap [expr {$xvb - 5.0}] [expr {$yc - 8.6}] [expr {$xvb - 4.2}] [expr {$yc + 10.0}]
ptap [expr {$xcl + 4.0}] [expr {$yc - 8.6}] [expr {$xcl + 4.8}] [expr {$yc + 10.0}]
stack 1 7 [expr {$gpx2 - 4.5}] [expr {$yc - 8.6}] [expr {$gpx2 - 0.5}] [expr {$yc - 5.6}]

# ring the VCC-side row with ptap on the cascode's top bar
ptap [expr {$xd0 - 5.0}] [expr {$yd + 9.2}] [expr {$xd1 + 5.0}] [expr {$yd + 10.0}]
ptap [expr {$xd0 - 5.0}] [expr {$yc + 9.2}] [expr {$xd0 - 4.2}] [expr {$yd + 10.0}]
ptap [expr {$xd1 + 4.2}] [expr {$yc + 9.2}] [expr {$xd1 + 5.0}] [expr {$yd + 10.0}]

# take the cascode base down to the regulator and up to the decoupling
rect m1 [expr {$xvb - 2.0}] [expr {$yc - 6.4}] [expr {$xvb + 2.0}] [expr {$yc - 3.5}]
stack 1 6 [expr {$xvb - 1.6}] [expr {$yc - 6.2}] [expr {$xvb + 1.6}] [expr {$yc - 3.7}]

# run VB from the regulator to the cascode base on a wide Metal5 bus and riser
set vbx [list [expr {[lindex $shuntx 0] - 1.5}] [expr {$xvb + 2.0}]]
foreach {net x y width} $pins {
    if {$net eq "VB" && $y < $rowtop + 2.0} {
        stack 3 5 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
        lappend vbx [expr {$x - 0.41}] [expr {$x + 0.41}]
    }
}
rect m5 [tcl::mathfunc::min {*}$vbx] [expr {$yq + 1.8}] [tcl::mathfunc::max {*}$vbx] [expr {$rowtop + 1.3}]
rect m5 [expr {$xvb - 1.0}] [expr {$rowtop - 5.7}] [expr {$xvb + 2.0}] [expr {$yc - 3.7}]

# place the VB decoupling above the VCC-side row
set ycd0 [expr {$yc + 46.5}]
set xcd0 [expr {$gpx2 - 23.6}]
set xcdl [expr {$xcd0 - 33 * 4}]
rect m6 [expr {$xvb - 2.0}] [expr {$yc - 5.7}] [expr {$xvb + 2.0}] [expr {$ycd0 + 33}]
foreach dy {0 33} {
    for {set k 1} {$k <= 4} {incr k} {
        place [set ::rescells(cap/30)] [expr {$xcd0 - 33 * $k}] [expr {$ycd0 + $dy}]
    }
    rect m6 [expr {$xvb - 2.0}] [expr {$ycd0 + $dy - 3}] [expr {$xcd0 - 33}] [expr {$ycd0 + $dy + 3}]
    rect m5 [expr {$xcdl - 3}] [expr {$ycd0 + $dy - 3}] [expr {$gpx2 - 1.0}] [expr {$ycd0 + $dy + 3}]
}
for {set k 1} {$k <= 4} {incr k} {
    set x [expr {$xcd0 - 33 * $k}]
    rect m6 [expr {$x - 3}] $ycd0 [expr {$x + 3}] [expr {$ycd0 + 33}]
    rect m5 [expr {$x - 3}] $ycd0 [expr {$x + 3}] [expr {$ycd0 + 33}]
}

# route every pin on Metal3 to its own Metal4 trunk in the channel
# Bias A's and bias B's loop nets lie in separate groups with VCC between them,
# because coupling from BR_A into bias B cost bias A 3 degrees of loop margin.
set nets {FOOT ENS ENI ENBC_A ENBC_B EN ENB BL_A IREFA CZ_A BR_A RC_A VCC VCCH
          HB ES BL_B IREFB CZ_B BR_B RC_B TRAP BA BB VSS}
set local {SENSE REF TAIL DRIVE}
foreach net [concat $nets $local] {
    set trunkwidth($net) 0.5
}
foreach net {VCC VSS} {
    set trunkwidth($net) 2.0
}
set trunkwidth(VCCH) 1.0

# drop every pin to its trunk
# The ports' trunks run on to the left edge.
set routed {}
foreach {net x y w} $pins {
    if {[info exists trunkwidth($net)]} {
        lappend routed $net $x $y $w
    }
}
set left {}
foreach net {EN IREFA IREFB VCC TRAP} {
    dict set left $net -0.25
}
lassign [channel $routed [list [concat $nets $local]] $local [expr {$chan - 0.25}] \
    {VCC 2.0 VSS 2.0 VCCH 1.0} {} $left] trunks
foreach net [concat $nets $local] {
    set trunk($net) [dict get $trunks $net]
}

# carry FOOT and VCC up the core's left edge to the trim drivers
# The drivers' feeds and foot currents take these paths rather than the
# channel trunks, which are sized for the bias cells.
set yfoot [expr {$yq + 2.5}]
stack 2 5 [expr {[lindex $footx 0] - 1.1}] [expr {$yfoot - 0.9}] [expr {[lindex $footx 0] + 1.1}] [expr {$yfoot + 0.9}]
rect m5 -12.0 [expr {$yfoot - 0.9}] [expr {[lindex $footx 0] + 1.1}] [expr {$yfoot + 0.9}]
set vcctrunk $trunk(VCC)
rect m4 -8.0 [expr {$vcctrunk - 1.0}] 0.0 [expr {$vcctrunk + 1.0}]
rect m4 -8.0 [expr {$vcctrunk - 2.0}] -2.0 [expr {$vcctrunk + 2.0}]
stack 4 7 -7.5 [expr {$vcctrunk - 1.9}] -2.5 [expr {$vcctrunk + 1.9}]
rect m7 -8.0 $vcctrunk -2.0 [expr {$yd + 8.4}]
rect m7 -8.0 [expr {$yd + 4.4}] [expr {$xd0 - 2.0}] [expr {$yd + 8.4}]

# draw the trim drivers above the decoupling
set ytrim 268.0
set trimpins [trim_block 60.0 $ytrim {COL 116 VCC 19.3}]

# join each driver net to its path from below on a Metal4 jog
# Base nets arrive on their Metal3 risers, VB on its TopMetal1 riser and FOOT
# on its Metal5 riser. Each jog has its own row under the drivers.
proc trimpin {net} {
    if {![dict exists $::trimpins $net]} {
        error "trim_block returned no pin for $net"
    }
    return [dict get $::trimpins $net]
}
proc jog {net xfrom from yj} {
    lassign [trimpin $net] xp width layer
    set hw [expr {max(0.5, 0.5 * $width)}]
    rect m5 [expr {$xp - 0.5 * $width}] [expr {$yj - 0.35}] [expr {$xp + 0.5 * $width}] $::ytrim
    stack 4 5 [expr {$xp - $hw + 0.06}] [expr {$yj - 0.25}] [expr {$xp + $hw - 0.06}] [expr {$yj + 0.25}]
    rect m4 [expr {min($xfrom, $xp) - 0.3}] [expr {$yj - 0.25}] [expr {max($xfrom, $xp) + 0.3}] [expr {$yj + 0.25}]
    if {$from < 4} {
        stack $from 4 [expr {$xfrom - 0.3}] [expr {$yj - 0.25}] [expr {$xfrom + 0.3}] [expr {$yj + 0.25}]
    } else {
        stack 4 $from [expr {$xfrom - 0.3}] [expr {$yj - 0.25}] [expr {$xfrom + 0.3}] [expr {$yj + 0.25}]
    }
}
# VB takes the lowest row, so that its TopMetal1 riser ends below the VCC feed.
set yj 254.5
rect m6 [expr {$xvb - 2.0}] [expr {$ycd0 + 33}] [expr {$xvb + 2.0}] [expr {$yj + 1.2}]
jog VB $xvb 4 $yj
stack 4 6 [expr {$xvb - 1.5}] [expr {$yj - 0.6}] [expr {$xvb + 1.5}] [expr {$yj + 0.6}]
set yj [expr {$yj + 1.6}]
foreach {net xr ytrack} $risers {
    rect m3 [expr {$xr - 0.3}] $ytrack [expr {$xr + 0.3}] $yj
    jog $net $xr 3 $yj
    set yj [expr {$yj + 0.9}]
}
# The FOOT jog is 2 um wide, because the drivers' whole foot current crosses it.
set yj [expr {$yj + 1.2}]
rect m5 -12.0 $yfoot -10.0 [expr {$yj + 1.0}]
jog FOOT -11.0 5 $yj
rect m4 -12.0 [expr {$yj - 1.0}] [expr {[lindex [trimpin FOOT] 0] + 1.0}] [expr {$yj + 1.0}]
stack 4 5 -11.94 [expr {$yj - 0.94}] -10.06 [expr {$yj + 0.94}]
stack 4 5 [expr {[lindex [trimpin FOOT] 0] - 0.94}] [expr {$yj - 0.94}] [expr {[lindex [trimpin FOOT] 0] + 0.94}] [expr {$yj + 0.94}]

# feed the drivers' VCC on TopMetal2 and join VSS to the ground spine
lassign [trimpin VCC] xp width layer
set yv 258.0
rect m7 -8.0 [expr {$yd + 8.4}] -2.0 [expr {$yv + 4.0}]
rect m7 -8.0 $yv [expr {$xp + 0.5 * $width}] [expr {$yv + 4.0}]
rect m5 [expr {$xp - 0.5 * $width}] $yv [expr {$xp + 0.5 * $width}] $ytrim
stack 5 7 [expr {$xp - 0.5 * $width + 0.06}] [expr {$yv + 0.3}] [expr {$xp + 0.5 * $width - 0.06}] [expr {$yv + 3.7}]
rect m7 [expr {$gpx2 - 4.5}] [expr {$ycb0 - 6}] [expr {$gpx2 - 0.5}] [expr {$ytrim + 1.0}]

# label the ports
proc pinlabel {name layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
}
foreach net {EN IREFA IREFB TRAP} {
    set hw [expr {0.5 * $trunkwidth($net)}]
    pinlabel $net m4 0 [expr {$trunk($net) - $hw}] 1.0 [expr {$trunk($net) + $hw}]
}

# VCC is taken on its TopMetal2 riser, so that the VCC-side trim units'
# collector current never crosses the 2 um Metal4 trunk of the bias cells.
pinlabel VCC m7 -8.0 [expr {$vcctrunk - 1.0}] -2.0 [expr {$vcctrunk + 1.0}]
pinlabel IN m6 [expr {$xref - 10}] [expr {$capbase + 8}] [expr {$xref + 10}] [expr {$capbase + 18}]
pinlabel COL m7 [expr {$xc0 + 85}] [expr {$yc + 4.4}] [expr {$xc0 + 105}] [expr {$yc + 8.4}]
pinlabel VSS m7 $gpx1 [expr {$ya0 - 9.8}] [expr {$gpx1 + 10}] [expr {$ya0}]
port makeall

# label the branch A emitters that the benches probe
# The labels are placed after port makeall, so they stay internal net names.
set unit 0
foreach {x y} $emitters {
    box [expr {$x + 2}] [expr {$y - 0.35}] [expr {$x + 3}] [expr {$y + 0.35}]
    label xbra_e[incr unit] c m2
}

# label the high-current nets that the current-density check follows
pinlabel E m1 [expr {$xa0 + 10}] [expr {$ya1 + 5.0}] [expr {$xa0 + 11}] [expr {$ya1 + 5.8}]
pinlabel VB m1 [expr {$xvb - 0.5}] [expr {$yc - 5.0}] [expr {$xvb + 0.5}] [expr {$yc - 4.0}]
pinlabel xbrb_eb m6 [expr {$xm - 1.0}] [expr {$ya1 + 3.0}] [expr {$xm + 1.0}] [expr {$ya1 + 4.0}]

# write the GDS
# Magic renames the top cell after a path in gds write, so it writes from the folder.
select top cell
cd $out
gds write alotone_core.gds
quit -noprompt
