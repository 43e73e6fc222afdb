# npath: two switch rows with the output trunks between them, x's pairs above
# facing capacitor x and y's pairs below facing capacitor y; sourced by core.tcl

# driver sizes come from the schematic, so the drawing follows a resize
proc driver_sizes {file} {
    set sizes {}
    set inside 0
    foreach line [split [read [open $file]] "\n"] {
        if {[regexp {^\.subckt npath_driver} $line]} {set inside 1}
        if {$inside && [regexp {^\.ends} $line]} {break}
        if {$inside && [regexp {^x\S+ .* npath_inv wn=(\S+) wp=(\S+) nf=(\S+)} $line -> wn wp nf]} {
            lappend sizes [list $wn $wp $nf]
        }
    }
    return $sizes
}

# a row is drawn in its own coordinates, y rising from the switch centres
# away from the trunks, so the lower row is the upper one mirrored; its
# right half is its left half mirrored about mirror_x
proc ly {y} {
    global row_y row_dir
    return [expr {$row_dir * ($row_y + $y)}]
}

proc lx {x} {
    global mirror_x
    if {$mirror_x eq ""} {return $x}
    return [expr {2.0 * $mirror_x - $x}]
}

proc lrect {layer x1 y1 x2 y2} {
    rect $layer [lx $x1] [ly $y1] [lx $x2] [ly $y2]
}

proc lpin {name layer x1 y1 x2 y2 {index ""}} {
    pin $name $layer [lx $x1] [ly $y1] [lx $x2] [ly $y2] $index
}

proc ldrop {x1 y1 x2 y2} {
    drop [lx $x1] [ly $y1] [lx $x2] [ly $y2]
}

proc lvia {layer x1 y1 x2 y2 {n 4}} {
    foreach block [cut_blocks $layer $x1 $y1 $x2 $y2 $n] {
        lrect $layer {*}$block
    }
}

# the stripes of parity `upper` join the bar over the half away from the
# trunks; returns the stripes' span in row coordinates
proc ldevice {type nf wf xc yc upper {split 0}} {
    global row_dir pitch
    if {$row_dir < 0} {set upper [expr {1 - $upper}]}
    device $type $nf $wf [lx $xc] [ly $yc] $upper $split
    return [list [expr {$xc - $nf * $pitch / 2.0}] [expr {$xc + $nf * $pitch / 2.0}]]
}

# one inverter: n nearer the trunks, p beyond it, gates joined by a met1
# frame with its spine on the left; returns the device span
proc inverter {xs wn wp nf} {
    global bottom p_bottom vss_rail vdd_rail pitch
    set wnf [finger $wn $nf]
    set wpf [finger $wp $nf]
    set x0 [expr {$xs + 1.5}]
    set xc [expr {$x0 + $nf * $pitch / 2.0}]
    set yn [expr {$bottom + $wnf / 2.0}]
    set yp [expr {$p_bottom + $wpf / 2.0}]
    set ntop [expr {$bottom + $wnf}]
    set ptop [expr {$p_bottom + $wpf}]
    lassign [ldevice sky130_fd_pr__nfet_01v8 $nf $wnf $xc $yn 1 1] x0 xn
    ldevice sky130_fd_pr__pfet_01v8 $nf $wpf $xc $yp 0 1

    # gate frame
    lrect m1 $xs [expr {$bottom - 1.1}] $xn [expr {$bottom - 0.16}]
    lrect m1 $xs [expr {$ntop + 0.16}] $xn [expr {$p_bottom - 0.205}]
    lrect m1 $xs [expr {$ptop + 0.205}] $xn [expr {$ptop + 1.1}]
    lrect m1 $xs [expr {$bottom - 1.1}] [expr {$xs + 0.6}] [expr {$ptop + 1.1}]

    # drains joined on met3, sources to vss and vdd
    lrect m3 [expr {$x0 - 0.3}] [expr {$yn + 0.2}] [expr {$xn + 0.3}] [expr {$yp - 0.2}]
    lrect m3 [expr {$x0 - 0.3}] [lindex $vss_rail 0] [expr {$xn + 0.3}] [expr {$yn - 0.2}]
    ldrop [expr {$x0 - 0.2}] [expr {[lindex $vss_rail 0] + 0.1}] [expr {$xn + 0.2}] [expr {[lindex $vss_rail 1] - 0.1}]
    lrect m3 [expr {$x0 - 0.3}] [expr {$yp + 0.2}] [expr {$xn + 0.3}] [lindex $vdd_rail 1]
    ldrop [expr {$x0 - 0.2}] [expr {[lindex $vdd_rail 0] + 0.1}] [expr {$xn + 0.2}] [expr {[lindex $vdd_rail 1] - 0.1}]

    # n well with its tap under the vdd rail
    lrect nwell [expr {$xs - 1.0}] [expr {$p_bottom - 0.5}] [expr {$xn + 2.5}] [expr {[lindex $vdd_rail 1] + 0.4}]
    set ty [expr {([lindex $vdd_rail 0] + [lindex $vdd_rail 1]) / 2.0}]
    lrect nsd [expr {$xs - 0.5}] [expr {$ty - 0.3}] [expr {$xn + 0.5}] [expr {$ty + 0.3}]
    lrect li [expr {$xs - 0.4}] [expr {$ty - 0.17}] [expr {$xn + 0.4}] [expr {$ty + 0.17}]
    lrect nsc [expr {$xs - 0.3}] [expr {$ty - 0.085}] [expr {$xn + 0.3}] [expr {$ty + 0.085}]
    lrect viali [expr {$xs - 0.3}] [expr {$ty - 0.085}] [expr {$xn + 0.3}] [expr {$ty + 0.085}]
    return [list $x0 $xn $yn $yp]
}

# last stages of one phase; returns the right edge of its output on met3
# and the top that a strap from it may reach
proc driver {xs phase index} {
    global sizes
    set x $xs
    set previous {}
    foreach s $sizes {
        lassign $s wn wp nf
        lassign [inverter $x $wn $wp $nf] x0 xn yn yp
        if {$previous ne ""} {
            # previous output to this gate spine; each strap stays 0.5 um below
            # the vdd bar of the stage it leaves, which is wide metal
            lrect m3 $previous -1.0 [expr {$x + 0.6}] [expr {min(1.0, $previous_top)}]
            ldrop [expr {$x + 0.05}] -0.6 [expr {$x + 0.55}] 0.6
        } else {
            lpin $phase m1 $x -1.0 [expr {$x + 0.6}] 1.0 $index
        }
        set previous [expr {$xn + 0.3}]
        set previous_top [expr {$yp - 0.3}]
        set x [expr {$xn + 3.0}]
    }
    return [list $previous [expr {min(1.0, $previous_top)}]]
}

# dummy switch fingers with every terminal on vss
proc dummy {xs} {
    global pitch vss_rail switch_finger
    set nf 8
    set xc [expr {$xs + $nf * $pitch / 2.0 + 0.145}]
    place [gencell sky130_fd_pr__nfet_01v8_lvt w $switch_finger l 0.15 nf $nf guard 0] [lx $xc] [ly 0]
    lrect m1 $xs [lindex $vss_rail 0] [expr {$xs + $nf * $pitch + 0.29}] [expr {$switch_finger / 2.0 + 1.1}]
    return [expr {$xs + $nf * $pitch + 0.29}]
}

# filter switch: plate bar on the half away from the trunks with its strap
# to the capacitor, output bar on the near half with its met3 strap into the
# trunks; returns the bar's edges
proc filter_switch {x0 name plate} {
    global pitch switch_nf switch_finger edge band_edge
    set half [expr {$switch_finger / 2.0}]
    set xc [expr {$x0 + $switch_nf * $pitch / 2.0}]
    lassign [ldevice sky130_fd_pr__nfet_01v8_lvt $switch_nf $switch_finger $xc 0 0 1] x0 xn
    set left [expr {$x0 - 0.3}]
    set right [expr {$xn + 0.3}]

    # plate bar, met3 to met4
    lvia via3 [expr {$left + 0.2}] 0.4 [expr {$right - 0.2}] [expr {$half - 0.3}] 2
    lpin s$name m4 $left 0.2 $right $half
    lpin d$name m3 $left -$half $right -0.2

    # output strap
    lrect m3 $left -$half $right $band_edge
    lrect rm3 $left [expr {-$half - 1.3}] $right $band_edge

    # plate strap. Plate a's runs on met3 straight off the bar into the
    # plate's met3, with met4 on via3 beside it in the plate, and plate b's
    # bar runs on met3, met4 and met5 up to a short met5 strap at the plate.
    if {$plate eq "a"} {
        set strap [expr {$half + 1.0}]
        lrect m4 $left 0.2 $right $half
        lrect m3 $left $half $right [expr {$edge - 5.0}]
        lrect rm3 $left $half $right $strap
        lrect m4 $left [expr {$strap + 0.3}] $right [expr {$edge - 1.1}]
        lvia via3 [expr {$left + 0.2}] [expr {$strap + 0.38}] [expr {$right - 0.2}] [expr {$edge - 1.16}]
    } else {
        set strap [expr {$edge - 1.2}]
        lrect m3 $left $half $right [expr {$edge - 5.9}]
        lvia via3 [expr {$left + 0.2}] [expr {$half - 0.18}] [expr {$right - 0.2}] [expr {$edge - 5.96}] 2
        lrect m4 $left 0.2 $right [expr {$strap - 0.12}]
        lvia via4 [expr {$left + 0.2}] 0.32 [expr {$right - 0.2}] [expr {$strap - 0.12}] 2
        lrect m5 $left 0.2 $right [expr {$edge + 0.5}]
        lrect rm5 $left $strap $right [expr {$edge - 0.2}]
    }
    return [list $left $right]
}

# one row: dummy, a driver beside its pair, then the same mirrored, so the
# two pairs meet in the middle; returns the first pair's bars, the row's
# left end and its middle
proc switch_row {groups} {
    global plates vss_rail vdd_rail switch_finger mirror_x
    set half [expr {$switch_finger / 2.0}]
    set row_left 0.0
    set mirror_x ""
    set start [expr {[dummy $row_left] + 4.0}]
    foreach group $groups {
        lassign $group phase first second
        lassign [driver $start ph$phase [expr {4 + $phase}]] drive drive_top
        set x0 [expr {$drive + 3.7}]
        set bar1 [filter_switch $x0 $phase$first [dict get $plates $phase$first]]
        set x0 [expr {[lindex $bar1 1] + 2.26}]
        set bar2 [filter_switch $x0 $phase$second [dict get $plates $phase$second]]

        # gate bars on met1 and met2 across the pair, joined by a spine
        set spine [expr {[lindex $bar1 0] - 1.2}]
        set end [expr {[lindex $bar2 1] - 0.155}]
        foreach {y1 y2} [list [expr {$half + 0.16}] [expr {$half + 1.1}] [expr {-$half - 1.1}] [expr {-$half - 0.16}]] {
            lrect m1 $spine $y1 $end $y2
            lrect m2 $spine $y1 $end $y2
            lrect via1 $spine [expr {$y1 + 0.06}] $end [expr {$y2 - 0.06}]
        }
        lrect m1 $spine [expr {-$half - 1.1}] [expr {$spine + 0.6}] [expr {$half + 1.1}]
        lrect m3 $drive -1.0 [expr {$spine + 0.6}] $drive_top
        ldrop [expr {$spine + 0.05}] -0.6 [expr {$spine + 0.55}] 0.6
        lpin g$phase m1 $spine [expr {-$half - 1.1}] [expr {$spine + 0.6}] [expr {$half + 1.1}]
        if {$mirror_x eq ""} {
            set bars [list $bar1 $bar2]
            set middle [expr {[lindex $bar2 1] + 7.0}]
            set mirror_x $middle
        }
    }
    dummy $row_left
    set mirror_x ""
    set row_right [expr {2.0 * $middle - $row_left}]

    # vss rail with its substrate tap, and the vdd rail
    lassign $vss_rail v1 v2
    set ty [expr {($v1 + $v2) / 2.0}]
    lrect psd [expr {$row_left - 0.5}] [expr {$ty - 0.3}] [expr {$row_right + 0.5}] [expr {$ty + 0.3}]
    lrect li [expr {$row_left - 0.4}] [expr {$ty - 0.17}] [expr {$row_right + 0.4}] [expr {$ty + 0.17}]
    lrect psc [expr {$row_left - 0.3}] [expr {$ty - 0.085}] [expr {$row_right + 0.3}] [expr {$ty + 0.085}]
    lrect viali [expr {$row_left - 0.3}] [expr {$ty - 0.085}] [expr {$row_right + 0.3}] [expr {$ty + 0.085}]
    lrect m1 [expr {$row_left - 0.6}] $v1 [expr {$row_right + 0.6}] $v2
    lassign $vdd_rail v1 v2
    lrect m1 [expr {$row_left - 4.0}] $v1 [expr {$row_right + 0.6}] $v2
    return [list $bars $row_left $middle]
}

# one capacitor: two arrays of opposite orientation stacked away from the
# rows (dir 1 up, -1 down), the near one with plate b on top; its near edge
# is at edge and its plate a reaches toward the rows on met3
proc capacitor {edge dir reach a b} {
    global nx ny unit_dx unit_dy mid
    set cell [gencell sky130_fd_pr__cap_mim_m3_1 w 30 l 30 nx $nx ny $ny]
    set width [expr {$nx * $unit_dx - 1.2}]
    set height [expr {$ny * $unit_dy - 1.2}]
    set left [expr {$mid - $width / 2.0}]
    set right [expr {$mid + $width / 2.0}]
    set c0 [expr {$edge + $dir * $height}]
    set c1 [expr {$c0 + $dir * 12.0}]
    set far [expr {$c1 + $dir * $height}]
    foreach {y1 y2} [list $edge $c0 $c1 $far] {
        set yc [expr {($y1 + $y2) / 2.0}]
        place $cell $mid $yc
        rect m3 $left $y1 $right $y2
        rect m5 $left $y1 $right $y2
        for {set i 0} {$i < $nx} {incr i} {
            for {set j 0} {$j < $ny} {incr j} {
                set ux [expr {$mid + ($i - ($nx - 1) / 2.0) * $unit_dx - 0.73}]
                set uy [expr {$yc + ($j - ($ny - 1) / 2.0) * $unit_dy}]
                rect via4 [expr {$ux - 14.0}] [expr {$uy - 14.0}] [expr {$ux + 14.0}] [expr {$uy + 14.0}]
            }
        }
    }

    # plate a on met3 toward the rows
    rect m3 $left [expr {$edge - $dir * $reach}] $right $edge

    # crossings: a on the left, b on the right
    set split [expr {$mid - 1.0}]
    rect m3 $left $c0 $split [expr {$c1 - $dir * 1.5}]
    rect m5 $left $c1 $split [expr {$c0 + $dir * 2.0}]
    set split [expr {$mid + 1.0}]
    rect m3 $split $c1 $right [expr {$c0 + $dir * 1.5}]
    rect m5 $split $c0 $right [expr {$c1 - $dir * 2.0}]
    foreach {x1 x2} [list [expr {$left + 2.0}] [expr {$mid - 3.0}] [expr {$mid + 3.0}] [expr {$right - 2.0}]] {
        set y1 [expr {$c0 + $dir * 3.0}]
        set y2 [expr {$c1 - $dir * 3.0}]
        rect via3 $x1 $y1 $x2 $y2
        rect m4 [expr {$x1 - 0.1}] [expr {min($y1, $y2) - 0.1}] [expr {$x2 + 0.1}] [expr {max($y1, $y2) + 0.1}]
        rect via4 $x1 $y1 $x2 $y2
    }
    pin $a m5 $left $c1 [expr {$left + 20}] $far
    pin $b m5 $left $edge [expr {$left + 20}] $c0

    # dummy units at the sides and the far end, each shorted on met4
    set column [gencell sky130_fd_pr__cap_mim_m3_1 w 30 l 30 nx 1 ny $ny]
    set half [expr {($unit_dx - 1.2) / 2.0}]
    foreach {y1 y2} [list $edge $c0 $c1 $far] {
        set yc [expr {($y1 + $y2) / 2.0}]
        foreach xc [list [expr {$left - 1.2 - $half}] [expr {$right + 1.2 + $half}]] {
            place $column $xc $yc
            rect m4 [expr {$xc - $half}] $y1 [expr {$xc + $half}] $y2
        }
    }
    set row [gencell sky130_fd_pr__cap_mim_m3_1 w 30 l 30 nx [expr {$nx + 2}] ny 1]
    set yc [expr {$far + $dir * ($unit_dy / 2.0 + 0.6)}]
    set xh [expr {$width / 2.0 + $unit_dx}]
    place $row $mid $yc
    rect m4 [expr {$mid - $xh}] [expr {$yc - $unit_dy / 2.0 + 0.6}] [expr {$mid + $xh}] [expr {$yc + $unit_dy / 2.0 - 0.6}]
}

# switch and driver shapes
set switch_nf 72
set switch_finger [finger 896 $switch_nf]
set sizes [driver_sizes $root/design/npath.spice]
set wn_max 0
set wp_max 0
foreach s $sizes {
    lassign $s wn wp nf
    set wn_max [expr {max($wn_max, [finger $wn $nf])}]
    set wp_max [expr {max($wp_max, [finger $wp $nf])}]
}

# levels in row coordinates: the vss rail and the trunks below the switches,
# the drivers' p devices, vdd rail and the capacitor above; the vdd rail
# clears the switches' gate bars too
set bottom [expr {-$switch_finger / 2.0}]
set vss_rail [list [expr {$bottom - 2.8}] [expr {$bottom - 2.0}]]
set band_edge [expr {$bottom - 3.5}]
set p_bottom [expr {$bottom + $wn_max + 1.4}]
set v1 [expr {max($p_bottom + $wp_max + 1.6, -$bottom + 1.6)}]
set vdd_rail [list $v1 [expr {$v1 + 0.8}]]
set edge [expr {[lindex $vdd_rail 1] + 6.0}]

# the trunk band is 50 um tall
set band 25.0
set row_y [expr {$band - $band_edge}]

set mirror_x ""
set top npath
cellname create npath
load npath

# x's pairs in the upper row and y's in the lower one, at the same places
set plates {1p a 1n b 3p b 3n a 2p a 2n b 4p b 4n a}
set row_dir 1
lassign [switch_row {{1 n p} {3 n p}}] bars row_left middle
set row_dir -1
switch_row {{2 n p} {4 n p}}

# rails: the two vdd rails joined on met2 past the left dummies, pins on the upper row
set link [expr {$row_left - 3.6}]
foreach row_dir {1 -1} {
    lassign $vdd_rail v1 v2
    lrect via1 [expr {$link + 0.1}] [expr {$v1 + 0.1}] [expr {$link + 0.9}] [expr {$v2 - 0.1}]
}
set row_dir 1
rect m2 $link [ly [lindex $vdd_rail 1]] [expr {$link + 1.0}] [expr {-[ly [lindex $vdd_rail 1]]}]
lassign $vdd_rail v1 v2
lpin vdd m1 [expr {$row_left - 0.6}] $v1 [expr {$row_left + 2.0}] $v2 1
lassign $vss_rail v1 v2
lpin vss m1 [expr {$row_left - 0.6}] $v1 [expr {$row_left + 2.0}] $v2 2

# output trunks between the rows, each fed from its pin in the middle:
# outp on met4 over the p columns, which meet there, and outn on met5 over
# the n columns outside them. The outputs' met3 runs through each column
# under vias, so the turn from the trunk into the straps stays short.
set b1 -$band
set b2 $band
lassign $bars column_n12 column_p12
lassign $column_p12 p1 p2
lassign $column_n12 n1 n2
set p3 [expr {2.0 * $middle - $p2}]
set p4 [expr {2.0 * $middle - $p1}]
set n3 [expr {2.0 * $middle - $n2}]
set n4 [expr {2.0 * $middle - $n1}]
set column_p34 [list $p3 $p4]
set column_n34 [list $n3 $n4]
set pin_left [expr {$middle - 2.0}]
set pin_right [expr {$middle + 2.0}]
foreach column [list $column_p12 $column_p34 $column_n12 $column_n34] {
    lassign $column x1 x2
    rect m3 $x1 $b1 $x2 $b2
    via_array via3 [expr {$x1 + 0.2}] [expr {$b1 + 0.2}] [expr {$x2 - 0.2}] [expr {$b2 - 0.2}] 2
}
foreach column [list $column_n12 $column_n34] {
    lassign $column x1 x2
    rect m4 $x1 $b1 $x2 $b2
    via_array via4 [expr {$x1 + 0.2}] [expr {$b1 + 0.2}] [expr {$x2 - 0.2}] [expr {$b2 - 0.2}] 1
}
rect m4 $p1 $b1 $p4 $b2
rect rm4 $p2 $b1 $pin_left $b2
rect rm4 $pin_right $b1 $p3 $b2
rect m5 $n1 $b1 $n4 $b2
rect rm5 $n2 $b1 $pin_left $b2
rect rm5 $pin_right $b1 $n3 $b2
pin outp m4 $pin_left $b1 $pin_right $b2 3
pin outn m5 $pin_left $b1 $pin_right $b2 4
pin op12 m4 $p1 $b1 $p2 $b2
pin op34 m4 $p3 $b1 $p4 $b2
pin on12 m5 $n1 $b1 $n2 $b2
pin on34 m5 $n3 $b1 $n4 $b2

# capacitors x above the rows and y below, 7 rows of 16 units a half
set nx 16
set ny 7
set mid $middle
set x_edge [ly $edge]
capacitor $x_edge 1 5.5 xa xb
capacitor [expr {-$x_edge}] -1 5.5 ya yb

# the dummy columns joined top to bottom on met4 and taken to both vss rails
set width [expr {$nx * $unit_dx - 1.2}]
set half [expr {($unit_dx - 1.2) / 2.0}]
set reach [expr {2 * $ny * $unit_dy + 12.0 + $unit_dy + 1.2}]
set outer [expr {$width / 2.0 + 1.2 + 2 * $half}]
foreach xc [list [expr {$mid - $width / 2.0 - 1.2 - $half}] [expr {$mid + $width / 2.0 + 1.2 + $half}]] {
    rect m4 [expr {$xc - $half}] [expr {-$x_edge - $reach}] [expr {$xc + $half}] [expr {$x_edge + $reach}]
}
foreach row_dir {1 -1} {
    lassign $vss_rail v1 v2
    lrect m1 [expr {$mid - $outer}] $v1 [expr {$mid + $outer}] $v2
    foreach xc [list [expr {$mid - $width / 2.0 - 1.2 - $half}] [expr {$mid + $width / 2.0 + 1.2 + $half}]] {
        set x1 [expr {$xc - $half + 0.2}]
        set x2 [expr {$xc + $half - 0.2}]
        ldrop $x1 [expr {$v1 + 0.1}] $x2 [expr {$v2 - 0.1}]
        lrect via3 $x1 [expr {$v1 + 0.1}] $x2 [expr {$v2 - 0.1}]
    }
}

load npath
select top cell
box values 0 0 0 0
cd $out
save npath
gds write npath
