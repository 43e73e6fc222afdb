# npath: the switch row with each phase's last driver stages beside its pair,
# the two reversed capacitors above and below it; sourced by core.tcl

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


# one inverter: n below, p above, gates joined by a met1 frame with its
# spine on the left; returns the device span
proc inverter {xs wn wp nf} {
    global p_bottom vss_rail vdd_rail pitch
    set wnf [finger $wn $nf]
    set wpf [finger $wp $nf]
    set x0 [expr {$xs + 1.5}]
    set xc [expr {$x0 + $nf * $pitch / 2.0}]
    set yn [expr {-3.5 + $wnf / 2.0}]
    set yp [expr {$p_bottom + $wpf / 2.0}]
    set ntop [expr {-3.5 + $wnf}]
    set ptop [expr {$p_bottom + $wpf}]
    lassign [device sky130_fd_pr__nfet_01v8 $nf $wnf $xc $yn 1] x0 xn
    device sky130_fd_pr__pfet_01v8 $nf $wpf $xc $yp 0

    # gate frame
    gate_bar $xs $xn -3.5 -1 0.16
    rect m1 $xs [expr {$ntop + 0.16}] $xn [expr {$p_bottom - 0.205}]
    gate_bar $xs $xn $ptop 1 0.205
    rect m1 $xs -4.6 [expr {$xs + 0.6}] [expr {$ptop + 1.1}]

    # drains joined on met3, sources down to vss and up to vdd
    rect m3 [expr {$x0 - 0.3}] [expr {$yn + 0.2}] [expr {$xn + 0.3}] [expr {$yp - 0.2}]
    rect m3 [expr {$x0 - 0.3}] [lindex $vss_rail 0] [expr {$xn + 0.3}] [expr {$yn - 0.2}]
    drop [expr {$x0 - 0.2}] [expr {[lindex $vss_rail 0] + 0.1}] [expr {$xn + 0.2}] [expr {[lindex $vss_rail 1] - 0.1}]
    rect m3 [expr {$x0 - 0.3}] [expr {$yp + 0.2}] [expr {$xn + 0.3}] [lindex $vdd_rail 1]
    drop [expr {$x0 - 0.2}] [expr {[lindex $vdd_rail 0] + 0.1}] [expr {$xn + 0.2}] [expr {[lindex $vdd_rail 1] - 0.1}]

    # n well with its tap under the vdd rail
    rect nwell [expr {$xs - 1.0}] [expr {$p_bottom - 0.5}] [expr {$xn + 2.5}] [expr {[lindex $vdd_rail 1] + 0.4}]
    set ty [expr {([lindex $vdd_rail 0] + [lindex $vdd_rail 1]) / 2.0}]
    rect nsd [expr {$xs - 0.5}] [expr {$ty - 0.3}] [expr {$xn + 0.5}] [expr {$ty + 0.3}]
    rect li [expr {$xs - 0.4}] [expr {$ty - 0.17}] [expr {$xn + 0.4}] [expr {$ty + 0.17}]
    rect nsc [expr {$xs - 0.3}] [expr {$ty - 0.085}] [expr {$xn + 0.3}] [expr {$ty + 0.085}]
    rect viali [expr {$xs - 0.3}] [expr {$ty - 0.085}] [expr {$xn + 0.3}] [expr {$ty + 0.085}]
    return [list $x0 $xn $yn $yp]
}

# last stages of one phase; returns the right edge of its output on met3
proc driver {xs phase index} {
    global sizes
    set x $xs
    set previous {}
    foreach s $sizes {
        lassign $s wn wp nf
        lassign [inverter $x $wn $wp $nf] x0 xn
        if {$previous ne ""} {
            # previous output to this gate spine
            rect m3 $previous -1.0 [expr {$x + 0.6}] 1.0
            drop [expr {$x + 0.05}] -0.6 [expr {$x + 0.55}] 0.6
        } else {
            pin $phase m1 $x -1.0 [expr {$x + 0.6}] 1.0 $index
        }
        set previous [expr {$xn + 0.3}]
        set x [expr {$xn + 3.0}]
    }
    return $previous
}

# dummy switch fingers with every terminal on vss
proc dummy {xs} {
    global pitch vss_rail
    set nf 8
    set xc [expr {$xs + $nf * $pitch / 2.0 + 0.145}]
    place [gencell sky130_fd_pr__nfet_01v8_lvt w 7 l 0.15 nf $nf guard 0] $xc 0
    rect m1 $xs [lindex $vss_rail 0] [expr {$xs + $nf * $pitch + 0.29}] 4.6
    return [expr {$xs + $nf * $pitch + 0.29}]
}

# filter switch with its straps; plate 1 runs the strap up to x, -1 down to
# y. The output takes the bar nearer its own trunk (outp below the row, outn
# above), so no output strap crosses the other trunk.
proc filter_switch {x0 name plate side out} {
    global pitch trunk_p trunk_n x_edge y_edge
    set nf 128
    set xc [expr {$x0 + $nf * $pitch / 2.0}]
    if {$out eq "p"} {set s 1} else {set s -1}
    lassign [device sky130_fd_pr__nfet_01v8_lvt $nf 7 $xc 0 [expr {$s == 1 ? 0 : 1}]] x0 xn
    set left [expr {$x0 - 0.3}]
    set right [expr {$xn + 0.3}]

    # plate bar up to met5
    rect via3 [expr {$left + 0.2}] [expr {$s * 0.4}] [expr {$right - 0.2}] [expr {$s * 3.2}]
    rect m4 $left [expr {$s * 0.2}] $right [expr {$s * 3.5}]
    rect via4 [expr {$left + 0.2}] [expr {$s * 0.5}] [expr {$right - 0.2}] [expr {$s * 3.1}]
    pin s$name m4 $left [expr {$s * 0.2}] $right [expr {$s * 3.5}]
    pin d$name m3 $left [expr {-$s * 3.5}] $right [expr {-$s * 0.2}]

    # output strap on met3 into its trunk's met4
    if {$s == 1} {set stop [lindex $trunk_p 1]} else {set stop [lindex $trunk_n 0]}
    rect m3 $left [expr {-$s * 3.5}] $right [expr {$stop - $s * 4.0}]
    rect via3 [expr {$left + 0.2}] [expr {$stop - $s * 0.2}] [expr {$right - 0.2}] [expr {$stop - $s * 3.8}]
    rect rm3 $left [expr {-$s * 4.8}] $right [expr {$stop + $s * 0.2}]

    # plate strap on met5, from just past the plate bar's vias
    if {$s == $side} {
        set from [expr {$s * 0.2}]
        set marker [expr {$s * 3.3}]
    } else {
        set from [expr {$s * 3.5}]
        set marker [expr {$s * 0.3}]
    }
    if {$side == 1} {set edge $x_edge} else {set edge $y_edge}
    if {$plate eq "a"} {
        rect m5 $left $from $right [expr {$edge - $side * 2.0}]
        rect rm5 $left $marker $right [expr {$edge - $side * 5.2}]
        rect via4 [expr {$left + 0.2}] [expr {$edge - $side * 4.8}] [expr {$right - 0.2}] [expr {$edge - $side * 2.3}]
        rect m4 $left [expr {$edge - $side * 5.0}] $right [expr {$edge - $side * 2.0}]
        rect via3 [expr {$left + 0.2}] [expr {$edge - $side * 4.8}] [expr {$right - 0.2}] [expr {$edge - $side * 2.2}]
    } else {
        rect m5 $left $from $right [expr {$edge + $side * 0.5}]
        rect rm5 $left $marker $right [expr {$edge - $side * 0.2}]
    }
    return [list $x0 $xn]
}

# one capacitor: two arrays of opposite orientation stacked away from the
# row (dir 1 up, -1 down), the near one with plate b on top; its near edge
# is at edge and its plate a reaches down to reach on met3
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

    # plate a on met3 toward the row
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

# rails and row levels
set vss_rail {-6.3 -5.5}
set trunk_p {-29 -9}
set trunk_n {9 29}
set x_edge 37.0
set y_edge -37.0

set sizes [driver_sizes $root/design/npath.spice]
set wn_max 0
set wp_max 0
foreach s $sizes {
    lassign $s wn wp nf
    set wn_max [expr {max($wn_max, [finger $wn $nf])}]
    set wp_max [expr {max($wp_max, [finger $wp $nf])}]
}
set p_bottom [expr {-3.5 + $wn_max + 1.4}]
set vdd_rail [list [expr {$p_bottom + $wp_max + 1.6}] [expr {$p_bottom + $wp_max + 2.4}]]

set top npath
cellname create npath
load npath

# the row: dummy, then each phase's driver beside its switch pair, dummy
set plates {1 {a b 1} 2 {a b -1} 3 {b a 1} 4 {b a -1}}
set row_left 0.0
set x [dummy $row_left]
set index 5
foreach phase {1 2 3 4} {
    set xs [expr {$x + 4.0}]
    set drive [driver $xs ph$phase $index]
    incr index
    lassign [dict get $plates $phase] plate_p plate_n side
    set x0 [expr {$drive + 3.7}]
    lassign [filter_switch $x0 ${phase}p $plate_p $side p] p0 pn
    set x0 [expr {$pn + 2.56}]
    lassign [filter_switch $x0 ${phase}n $plate_n $side n] n0 nn

    # gate bars on met1 and met2 across the pair, joined by a spine
    set spine [expr {$p0 - 1.5}]
    foreach {y1 y2} {3.66 4.6 -4.6 -3.66} {
        rect m1 $spine $y1 [expr {$nn + 0.145}] $y2
        rect m2 $spine $y1 [expr {$nn + 0.145}] $y2
        rect via1 $spine [expr {$y1 + 0.06}] [expr {$nn + 0.145}] [expr {$y2 - 0.06}]
    }
    rect m1 $spine -4.6 [expr {$spine + 0.6}] 4.6
    rect m3 $drive -1.0 [expr {$spine + 0.6}] 1.0
    drop [expr {$spine + 0.05}] -0.6 [expr {$spine + 0.55}] 0.6
    pin g$phase m1 $spine -4.6 [expr {$spine + 0.6}] 4.6
    set x $nn
}
set row_right [dummy [expr {$x + 4.0}]]

# vss rail with its substrate tap along the whole row
lassign $vss_rail v1 v2
set ty [expr {($v1 + $v2) / 2.0}]
rect psd [expr {$row_left - 0.5}] [expr {$ty - 0.3}] [expr {$row_right + 0.5}] [expr {$ty + 0.3}]
rect li [expr {$row_left - 0.4}] [expr {$ty - 0.17}] [expr {$row_right + 0.4}] [expr {$ty + 0.17}]
rect psc [expr {$row_left - 0.3}] [expr {$ty - 0.085}] [expr {$row_right + 0.3}] [expr {$ty + 0.085}]
rect viali [expr {$row_left - 0.3}] [expr {$ty - 0.085}] [expr {$row_right + 0.3}] [expr {$ty + 0.085}]
rect m1 [expr {$row_left - 0.6}] $v1 [expr {$row_right + 0.6}] $v2
pin vss m1 [expr {$row_left - 0.6}] $v1 [expr {$row_left + 2.0}] $v2 2
lassign $vdd_rail v1 v2
rect m1 [expr {$row_left - 0.6}] $v1 [expr {$row_right + 0.6}] $v2
pin vdd m1 [expr {$row_left - 0.6}] $v1 [expr {$row_left + 2.0}] $v2 1

# output trunks
rect m4 $row_left [lindex $trunk_p 0] $row_right [lindex $trunk_p 1]
rect m4 $row_left [lindex $trunk_n 0] $row_right [lindex $trunk_n 1]
pin outp m4 $row_left [lindex $trunk_p 0] [expr {$row_left + 10}] [lindex $trunk_p 1] 3
pin outn m4 $row_left [lindex $trunk_n 0] [expr {$row_left + 10}] [lindex $trunk_n 1] 4

# capacitors x above the row and y below
set nx 28
set ny 4
set mid [expr {($row_left + $row_right) / 2.0}]
capacitor $x_edge 1 5.5 xa xb
capacitor $y_edge -1 5.5 ya yb

# the dummy columns joined top to bottom on met4 and taken to the vss rail
set width [expr {$nx * $unit_dx - 1.2}]
set half [expr {($unit_dx - 1.2) / 2.0}]
set reach [expr {2 * $ny * $unit_dy + 12.0 + $unit_dy + 1.2}]
lassign $vss_rail v1 v2
foreach xc [list [expr {$mid - $width / 2.0 - 1.2 - $half}] [expr {$mid + $width / 2.0 + 1.2 + $half}]] {
    rect m4 [expr {$xc - $half}] [expr {$y_edge - $reach}] [expr {$xc + $half}] [expr {$x_edge + $reach}]
    rect m1 [expr {$xc - $half}] $v1 [expr {$xc + $half}] $v2
    drop [expr {$xc - $half + 0.2}] [expr {$v1 + 0.1}] [expr {$xc + $half - 0.2}] [expr {$v2 - 0.1}]
    rect via3 [expr {$xc - $half + 0.2}] [expr {$v1 + 0.1}] [expr {$xc + $half - 0.2}] [expr {$v2 - 0.1}]
}
rect m1 [expr {$mid - $width / 2.0 - 1.2 - $half}] $v1 [expr {$mid + $width / 2.0 + 1.2 + $half}] $v2

load npath
select top cell
box values 0 0 0 0
cd $out
save npath
gds write npath
