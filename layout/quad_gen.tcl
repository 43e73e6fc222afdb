# quad_gen: the two clock inputs, the divider and the dac register with their
# buffers and drivers to the left, the eight folded runs to the right; sourced
# by core.tcl

# squares of a via with both metals around it
proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via1 {x y} {
    square m1 $x $y 0.38
    square m2 $x $y 0.38
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square m2 $x $y 0.4
    square m3 $x $y 0.52
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square m3 $x $y 0.52
    square m4 $x $y 0.52
    square via3 $x $y 0.32
}

# m1 up to m3 at a point
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# vertical and horizontal wires as wide as the via pads on m3 and m4
proc vwire {layer x y1 y2} {
    if {$layer in {m3 m4}} {set h 0.26} else {set h 0.15}
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc hwire {layer y x1 x2} {
    if {$layer in {m3 m4}} {set h 0.26} else {set h 0.15}
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

# long tracks at the metal's minimum width, 0.3 um
proc thin {layer y x1 x2} {
    rect $layer $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# one device without guard ring, its diffusion centred at (xc, yc); returns
# the centres of its source and drain stripes, each widened on met1
proc transistor {type w l nf xc yc} {
    set cell [gencell $type w [expr {$w / double($nf)}] l $l nf $nf guard 0]
    place $cell $xc $yc
    set wf [expr {$w / double($nf)}]
    if {$nf == 1} {
        set d [expr {$l / 2.0 + 0.145}]
        set stripes [list [expr {$xc - $d}] [expr {$xc + $d}]]
    } else {
        # gate contacts beside the finger below l = 0.3, on it above
        set pitch [expr {$l < 0.3 ? $l + 0.33 : $l + 0.29}]
        set stripes {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend stripes [expr {$xc + ($k - $nf / 2.0) * $pitch}]
        }
    }
    foreach x $stripes {
        rect m1 [expr {$x - 0.145}] [expr {$yc - $wf / 2.0}] [expr {$x + 0.145}] [expr {$yc + $wf / 2.0}]
    }

    # single gate contacts are under met1's minimum area
    if {$nf == 1} {
        if {[string match *pfet* $type]} {set off 0.205} else {set off 0.16}
        set h [expr {max(0.145, $l / 2.0 - 0.02)}]
        foreach side {1 -1} {
            set edge [expr {$yc + $side * ($wf / 2.0 + $off)}]
            rect m1 [expr {$xc - $h}] $edge [expr {$xc + $h}] [expr {$edge + $side * 0.4}]
        }
    }
    return $stripes
}

# stripe k taken to met2 over its whole height, as a stub out to xe
proc stub {stripes k yc wf xe} {
    set x [lindex $stripes $k]
    set y1 [expr {$yc - $wf / 2.0}]
    set y2 [expr {$yc + $wf / 2.0}]
    rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
    rect m2 [expr {min($x - 0.145, $xe)}] $y1 [expr {max($x + 0.145, $xe)}] $y2
}

# stripes of one parity joined on met2 over the upper (half 1) or lower
# (half 0) half of the device, the bar running from x1 to x2
proc bar {stripes parity half yc wf x1 x2} {
    if {$half} {
        set v1 [expr {$yc + 0.3}]
        set v2 [expr {$yc + $wf / 2.0 - 0.1}]
        set b1 [expr {$yc + 0.2}]
        set b2 [expr {$yc + $wf / 2.0}]
    } else {
        set v1 [expr {$yc - $wf / 2.0 + 0.1}]
        set v2 [expr {$yc - 0.3}]
        set b1 [expr {$yc - $wf / 2.0}]
        set b2 [expr {$yc - 0.2}]
    }
    set k 0
    foreach x $stripes {
        if {$k % 2 == $parity} {
            rect via1 [expr {$x - 0.13}] $v1 [expr {$x + 0.13}] $v2
        }
        incr k
    }
    rect m2 $x1 $b1 $x2 $b2
    return [list $b1 $b2]
}

# gate bars over the contacts above (side 1) or below (side -1) the device
# of finger width wf centred at yc, from x1 to x2; n and p contacts sit at
# different distances from the diffusion
proc gate_line {type yc wf side x1 x2} {
    if {[string match *pfet* $type]} {set off 0.205} else {set off 0.16}
    set edge [expr {$yc + $side * $wf / 2.0}]
    rect m1 $x1 [expr {$edge + $side * $off}] $x2 [expr {$edge + $side * ($off + 0.4)}]
    return [expr {$edge + $side * ($off + 0.2)}]
}

# rails with their taps, vss (ptap) or vdd (ntap in the n well drawn by the caller)
proc rail {net x1 x2 y1 y2} {
    set ty [expr {($y1 + $y2) / 2.0}]
    if {$net eq "vss"} {set sd psd; set sc psc} else {set sd nsd; set sc nsc}
    rect $sd [expr {$x1 + 0.1}] [expr {$ty - 0.3}] [expr {$x2 - 0.1}] [expr {$ty + 0.3}]
    rect li [expr {$x1 + 0.2}] [expr {$ty - 0.17}] [expr {$x2 - 0.2}] [expr {$ty + 0.17}]
    rect $sc [expr {$x1 + 0.3}] [expr {$ty - 0.085}] [expr {$x2 - 0.3}] [expr {$ty + 0.085}]
    rect viali [expr {$x1 + 0.3}] [expr {$ty - 0.085}] [expr {$x2 - 0.3}] [expr {$ty + 0.085}]
    rect m1 $x1 $y1 $x2 $y2
    rect m2 $x1 $y1 $x2 $y2
    rect via1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# logic rows: n devices hang from the channel, p devices stand on it; each
# terminal is a met3 column at its own x, joined to its net's met4 track
proc logic_row {x1 x2 y0 nmax pmax {xs ""}} {
    global row
    if {$xs eq ""} {set xs $x2}
    set ntop [expr {$y0 + 1.8 + $nmax}]
    set pbot [expr {$ntop + 2.6}]
    set vdd [expr {$pbot + $pmax + 1.0}]
    set row [dict create x1 $x1 x2 $x2 vss [list $y0 [expr {$y0 + 0.8}]] ntop $ntop pbot $pbot \
        vdd [list $vdd [expr {$vdd + 0.8}]] columns {}]
    rail vss $x1 $xs $y0 [expr {$y0 + 0.8}]
    rail vdd $x1 $xs $vdd [expr {$vdd + 0.8}]
    foreach y [list $y0 $vdd] {
        rect m1 $xs $y $x2 [expr {$y + 0.8}]
        rect m2 $xs $y $x2 [expr {$y + 0.8}]
    }
    rect nwell [expr {$x1 - 0.2}] [expr {$pbot - 0.9}] [expr {$x2 + 0.2}] [expr {$vdd + 1.1}]
}

proc terminal {net x y} {
    global row
    dict lappend row columns [list $net $x $y]
}

# n and p device of one column, single fingers, with their stubs; returns
# the stub heights for the landings
proc pair_devices {xc wn wp l reach} {
    global row
    set ntop [dict get $row ntop]
    set pbot [dict get $row pbot]
    set yn [expr {$ntop - $wn / 2.0}]
    set yp [expr {$pbot + $wp / 2.0}]
    set sn [transistor sky130_fd_pr__nfet_01v8 $wn $l 1 $xc $yn]
    set sp [transistor sky130_fd_pr__pfet_01v8 $wp $l 1 $xc $yp]
    stub $sn 0 $yn $wn [expr {$xc - $reach}]
    stub $sn 1 $yn $wn [expr {$xc + $reach}]
    stub $sp 0 $yp $wp [expr {$xc - $reach}]
    stub $sp 1 $yp $wp [expr {$xc + $reach}]
    return [list $yn $yp]
}

# m3 column joining the n and p stubs at x
proc stub_column {net x yn yp} {
    global row
    set y1 [expr {max($yn, [dict get $row ntop] - 0.3)}]
    set y2 [expr {min($yp, [dict get $row pbot] + 0.3)}]
    via2 $x $y1
    via2 $x $y2
    vwire m3 $x $y1 $y2
    terminal $net $x $y1
}

proc inverter_column {xc wn wp in out {l 0.15} {side 1}} {
    global row
    set ntop [dict get $row ntop]
    set pbot [dict get $row pbot]
    lassign [pair_devices $xc $wn $wp $l 1.2] yn yp

    # sources to the rails, drains on m3 on the other side; side -1 mirrors
    set xs [expr {$xc - $side * 1.05}]
    lassign [dict get $row vss] v1 v2
    rect m2 [expr {$xs - 0.15}] $v1 [expr {$xs + 0.15}] $yn
    lassign [dict get $row vdd] v1 v2
    rect m2 [expr {$xs - 0.15}] $yp [expr {$xs + 0.15}] $v2

    # gate through the channel
    rect m1 [expr {$xc - 0.145}] [expr {$ntop + 0.16}] [expr {$xc + 0.145}] [expr {$pbot - 0.205}]
    set ym [expr {$ntop + 1.3}]
    stack $xc $ym
    terminal $in $xc $ym
    stub_column $out [expr {$xc + $side * 0.95}] $yn $yp
}

# transmission gate: n gate to the left of the channel, p gate to the right
proc gate_column {xc wn wp d x ngate pgate} {
    global row
    set ntop [dict get $row ntop]
    set pbot [dict get $row pbot]
    lassign [pair_devices $xc $wn $wp 0.15 1.8] yn yp
    rect m1 [expr {$xc - 0.75}] [expr {$ntop + 0.16}] [expr {$xc + 0.145}] [expr {$ntop + 0.56}]
    stack [expr {$xc - 0.55}] [expr {$ntop + 0.75}]
    terminal $ngate [expr {$xc - 0.55}] [expr {$ntop + 0.75}]
    rect m1 [expr {$xc - 0.145}] [expr {$pbot - 0.56}] [expr {$xc + 0.75}] [expr {$pbot - 0.205}]
    stack [expr {$xc + 0.55}] [expr {$pbot - 0.75}]
    terminal $pgate [expr {$xc + 0.55}] [expr {$pbot - 0.75}]
    stub_column $d [expr {$xc - 1.5}] $yn $yp
    stub_column $x [expr {$xc + 1.5}] $yn $yp
}

# each net's columns up or down to its track at y, and the track across them
proc track_net {net y columns} {
    set xs {}
    foreach t $columns {
        lassign $t name x yt
        if {$name ne $net} continue
        vwire m3 $x [expr {min($y, $yt) - 0.26}] [expr {max($y, $yt) + 0.26}]
        via3 $x $y
        lappend xs $x
    }
    if {[llength $xs] > 1} {
        hwire m4 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.26}] [expr {[tcl::mathfunc::max {*}$xs] + 0.26}]
    }
    return [list $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

proc tracks {levels} {
    global row
    foreach {net y} $levels {
        dict set row track $net [track_net $net $y [dict get $row columns]]
    }
}

# inverter of nf fingers in the space of one column, its sources on m2
# sheets down and up to the rails; side -1 mirrors it as in inverter_column
proc finger_inverter {xc wn wp nf in out {side 1}} {
    global row
    set ntop [dict get $row ntop]
    set pbot [dict get $row pbot]
    set n sky130_fd_pr__nfet_01v8
    set p sky130_fd_pr__pfet_01v8
    set fn [expr {$wn / double($nf)}]
    set fp [expr {$wp / double($nf)}]
    set yn [expr {$ntop - $fn / 2.0}]
    set yp [expr {$pbot + $fp / 2.0}]
    set sn [transistor $n $wn 0.15 $nf $xc $yn]
    set sp [transistor $p $wp 0.15 $nf $xc $yp]
    set x1 [expr {[lindex $sn 0] - 0.145}]
    set x2 [expr {[lindex $sn end] + 0.145}]

    # sources to the rails, drains to the output column
    bar $sn 0 0 $yn $fn $x1 $x2
    bar $sn 1 1 $yn $fn $x1 $x2
    bar $sp 1 0 $yp $fp $x1 $x2
    bar $sp 0 1 $yp $fp $x1 $x2
    lassign [dict get $row vss] v1 v2
    rect m2 $x1 $v1 $x2 [expr {$yn - 0.2}]
    lassign [dict get $row vdd] v1 v2
    rect m2 $x1 [expr {$yp + 0.2}] $x2 $v2
    set xo [expr {$xc + $side * 0.6}]
    set y1 [expr {$ntop - 0.65}]
    set y2 [expr {$pbot + 0.65}]
    via2 $xo $y1
    via2 $xo $y2
    vwire m3 $xo $y1 $y2
    terminal $out $xo $y1

    # gate frames, joined through the channel and on the input's side,
    # because the fingers take their gate contacts on alternate sides
    if {$side > 0} {
        set xf [expr {$x1 - 0.65}]
        set xe $x2
    } else {
        set xf [expr {$x2 + 0.65}]
        set xe $x1
    }
    set bottom [gate_line $n $yn $fn -1 $xf $xe]
    gate_line $n $yn $fn 1 $xf $xe
    gate_line $p $yp $fp -1 $xf $xe
    set top [gate_line $p $yp $fp 1 $xf $xe]
    rect m1 $xf [expr {$bottom - 0.2}] [expr {$xf + $side * 0.3}] [expr {$top + 0.2}]
    set xi [expr {$xc - $side * 0.6}]
    rect m1 [expr {$xi - 0.145}] [expr {$ntop + 0.16}] [expr {$xi + 0.145}] [expr {$pbot - 0.205}]
    set ym [expr {$ntop + 1.3}]
    stack $xi $ym
    terminal $in $xi $ym
}

# one latch of a logic row from x: its pass gates, each {input node ngate
# pgate}, the keepers and the output inverters, with its held nodes on
# tracks as long as the latch; returns the latch's right end
proc latch_columns {x name gates q qb wn wp} {
    global row
    set xc [expr {$x + 2.0}]
    foreach gate $gates {
        lassign $gate d node ngate pgate
        gate_column $xc $wn $wp $d $node$name $ngate $pgate
        set xc [expr {$xc + 4.0}]
    }
    set xc [expr {$xc - 0.6}]
    inverter_column $xc 0.42 0.42 x$name xb$name 0.3
    inverter_column [expr {$xc + 3.0}] 0.42 0.42 xb$name x$name 0.3
    inverter_column [expr {$xc + 6.0}] 2 4 xb$name $q
    inverter_column [expr {$xc + 9.0}] 2 4 x$name $qb
    set y0 [lindex [dict get $row vss] 0]
    foreach dy {3.4 12.4} {
        thin m4 [expr {$y0 + $dy}] [expr {$x + 3.5}] [expr {$xc + 9.0}]
    }
    return [expr {$xc + 11.0}]
}

# spare gate input in a driver slot's bus field, a nand input's devices at
# the nand's heights, its output left open
proc spare_load {xs sy} {
    set yg [expr {$sy + 6.2}]
    set yp [expr {$sy + 16.3}]
    set sn [transistor sky130_fd_pr__nfet_01v8 7.8 0.15 1 $xs $yg]
    set sp [transistor sky130_fd_pr__pfet_01v8 7.4 0.15 1 $xs $yp]
    stub $sn 0 $yg 7.8 [expr {$xs - 1.2}]
    stub $sn 1 $yg 7.8 [expr {$xs + 1.2}]
    stub $sp 0 $yp 7.4 [expr {$xs - 1.2}]
    stub $sp 1 $yp 7.4 [expr {$xs + 1.2}]
    rect m2 [expr {$xs - 1.2}] [expr {$sy + 0.5}] [expr {$xs - 0.9}] $yg
    rect m2 [expr {$xs - 1.2}] $yp [expr {$xs - 0.9}] [expr {$sy + 25.5}]
    rect m2 [expr {$xs + 0.9}] $yg [expr {$xs + 1.2}] $yp
    rect m1 [expr {$xs - 0.145}] [expr {$sy + 10.26}] [expr {$xs + 0.145}] [expr {$sy + 12.395}]
    stack $xs [expr {$sy + 11.5}]
    via3 $xs [expr {$sy + 11.5}]
    rect nwell [expr {$xs - 1.6}] [expr {$sy + 11.8}] [expr {$xs + 1.6}] [expr {$sy + 26.0}]
}

# a logic row's rails down onto the power straps
proc strap_vias {} {
    global row strap_vss strap_vdd
    foreach {v x} [list vss $strap_vss vdd $strap_vdd] {
        lassign [dict get $row $v] y1 y2
        rect via2 [expr {$x - 0.14}] [expr {$y1 + 0.1}] [expr {$x + 0.14}] [expr {$y2 - 0.1}]
    }
}

# one phase driver in a slot 26 um high, origin at its lower left
proc phase_driver {sx sy {tied 0}} {
    set n sky130_fd_pr__nfet_01v8
    set p sky130_fd_pr__pfet_01v8

    # nand: b at the bottom of the n stack, a above it; p pair in parallel.
    # The n pair sits 0.2 um above the light stage's row, so that its lower
    # gate contacts clear the vss rail.
    set yn [expr {$sy + 6.0}]
    set yg [expr {$sy + 6.2}]
    set yp [expr {$sy + 16.3}]
    set xb [expr {$sx + 2.0}]
    set xa [expr {$sx + 5.0}]
    set sb [transistor $n 7.8 0.15 1 $xb $yg]
    set sa [transistor $n 7.8 0.15 1 $xa $yg]
    stub $sb 0 $yg 7.8 [expr {$sx + 0.8}]
    rect m2 [expr {$sx + 0.8}] [expr {$sy + 0.5}] [expr {$sx + 1.1}] $yg
    stub $sb 1 $yg 7.8 [expr {$xa - 0.3}]
    stub $sa 0 $yg 7.8 [expr {$xb + 0.3}]
    stub $sa 1 $yg 7.8 [expr {$sx + 6.4}]
    set qb [transistor $p 7.4 0.15 1 $xb $yp]
    set qa [transistor $p 7.4 0.15 1 $xa $yp]
    set stripes [concat $qb [lreverse $qa]]
    bar $stripes 0 1 $yp 7.4 [expr {$sx + 1.5}] [expr {$sx + 5.5}]
    bar $stripes 1 0 $yp 7.4 [expr {$sx + 1.5}] [expr {$sx + 6.4}]
    rect m2 [expr {$sx + 1.5}] [expr {$yp + 0.2}] [expr {$sx + 5.5}] [expr {$sy + 25.5}]

    # gates a and b through the channel; a tied b goes up to the p pair's vdd bar
    foreach x [list $xb $xa] y {11.5 10.6} {
        rect m1 [expr {$x - 0.145}] [expr {$sy + 10.26}] [expr {$x + 0.145}] [expr {$sy + 12.395}]
        stack $x [expr {$sy + $y}]
        if {$tied && $x == $xb} {
            vwire m3 $x [expr {$sy + $y}] [expr {$sy + 18.0}]
            via2 $x [expr {$sy + 18.0}]
        } else {
            via3 $x [expr {$sy + $y}]
        }
    }

    # nand output on its own m3 column, to the light stage's gates
    set xo [expr {$sx + 6.2}]
    via2 $xo [expr {$yg + 1.5}]
    via2 $xo [expr {$yp - 1.5}]
    vwire m3 $xo [expr {$yg + 1.5}] [expr {$yp - 1.5}]
    stack $xo [expr {$sy + 10.6}]
    rect m1 [expr {$xo - 0.2}] [expr {$sy + 9.16}] [expr {$xo + 0.2}] [expr {$sy + 12.0}]
    pull_up_resistor $sx $sy

    # light stage: pull-up, pull-down and the starving device below it
    set yq [expr {$sy + 15.6}]
    set up [transistor $p 48 0.15 8 [expr {$sx + 11.0}] $yq]
    set dn [transistor $n 32 0.15 5 [expr {$sx + 10.0}] $yn]
    set st [transistor $n 102 0.15 17 [expr {$sx + 17.4}] $yn]
    set u1 [expr {[lindex $up 0] - 0.145}]
    set u2 [expr {[lindex $up end] + 0.145}]
    bar $up 0 1 $yq 6 $u1 $u2
    bar $up 1 0 $yq 6 $u1 $u2
    rect m2 $u1 [expr {$yq + 0.2}] $u2 [expr {$sy + 25.5}]
    set d1 [expr {[lindex $dn 0] - 0.145}]
    set d2 [expr {[lindex $dn end] + 0.145}]
    bar $dn 1 1 $yn 6.4 $d1 $d2
    bar $dn 0 0 $yn 6.4 $d1 [expr {$sx + 12.1}]
    set s1 [expr {[lindex $st 0] - 0.145}]
    set s2 [expr {[lindex $st end] + 0.145}]
    bar $st 1 1 $yn 6 [expr {$sx + 11.7}] $s2
    bar $st 0 0 $yn 6 $s1 $s2
    rect m2 $s1 [expr {$sy + 0.5}] $s2 [expr {$yn - 0.2}]

    # ns between the light stage and the starving device
    set xj [expr {$sx + 11.9}]
    via2 $xj [expr {$yn - 1.5}]
    via2 $xj [expr {$yn + 1.5}]
    vwire m3 $xj [expr {$yn - 1.5}] [expr {$yn + 1.5}]

    # gate frames: pull-down from the nand output, starving device from
    # vfall, pull-up from the poly resistor
    gate_line $n $yn 6.4 1 [expr {$xo - 0.2}] $d2
    gate_line $n $yn 6.4 -1 [expr {$d1 - 0.65}] $d2
    rect m1 [expr {$d1 - 0.65}] [expr {$sy + 2.24}] [expr {$d1 - 0.35}] [expr {$sy + 9.76}]
    gate_line $n $yn 6 1 [expr {$s1 - 0.6}] $s2
    gate_line $n $yn 6 -1 [expr {$s1 - 0.6}] $s2
    rect m1 [expr {$s1 - 0.6}] [expr {$sy + 2.44}] [expr {$s1 - 0.3}] [expr {$sy + 9.56}]
    set xv [expr {$sx + 15.0}]
    rect m1 [expr {$xv - 0.2}] [expr {$sy + 9.16}] [expr {$xv + 0.2}] [expr {$sy + 12.8}]
    stack $xv [expr {$sy + 12.6}]
    via3 $xv [expr {$sy + 12.6}]
    gate_line $p $yq 6 1 [expr {$u1 - 0.65}] $u2
    gate_line $p $yq 6 -1 [expr {$u1 - 0.65}] $u2
    rect m1 [expr {$u1 - 0.65}] [expr {$sy + 11.995}] [expr {$u1 - 0.35}] [expr {$sy + 19.24}]

    # output: both drains on m3 up to the run's first segment
    rect m3 [expr {$sx + 9.2}] [expr {$sy + 6.4}] [expr {$sx + 10.8}] [expr {$sy + 20.5}]
    rect m3 [expr {$sx + 9.2}] [expr {$sy + 17.5}] [expr {$sx + 27.0}] [expr {$sy + 20.5}]
    rect via2 [expr {$sx + 9.3}] [expr {$sy + 6.5}] [expr {$sx + 10.7}] [expr {$sy + 8.8}]
    rect via2 [expr {$sx + 9.3}] [expr {$sy + 12.7}] [expr {$sx + 10.7}] [expr {$sy + 15.3}]

    # rails, n well over the p devices
    rail vss [expr {$sx - 19.0}] [expr {$sx + 23.0}] [expr {$sy + 0.5}] [expr {$sy + 1.5}]
    rail vdd [expr {$sx - 19.0}] [expr {$sx + 23.0}] [expr {$sy + 24.5}] [expr {$sy + 25.5}]
    rect nwell [expr {$sx + 0.3}] [expr {$sy + 11.8}] [expr {$sx + 13.9}] [expr {$sy + 26.0}]
    rect nwell [expr {$sx - 19.2}] [expr {$sy + 24.0}] [expr {$sx + 23.2}] [expr {$sy + 26.0}]
}

# pull-up gate resistor, n0 at its lower end and gp at its upper end
proc pull_up_resistor {sx sy} {
    set xr [expr {$sx + 7.4}]
    set yr [expr {$sy + 15.6}]
    place [gencell sky130_fd_pr__res_generic_po w 1 l 4 guard 0] $xr $yr
    rect m1 [expr {$sx + 6.0}] [expr {$yr - 4.13}] [expr {$xr + 0.45}] [expr {$yr - 3.63}]
    rect m1 [expr {$xr - 0.45}] [expr {$sy + 18.805}] [expr {$sx + 9.0}] [expr {$sy + 19.205}]
}

# one folded run of four metal-3 segments with three equal bends; the
# near end on the left of the top segment, the far end below it
proc phase_run {x0 sy} {
    set ys {17.5 13.5 9.5 5.5}
    foreach y $ys {
        rect m3 $x0 [expr {$sy + $y}] [expr {$x0 + 375.0}] [expr {$sy + $y + 3.0}]
        rect rm3 $x0 [expr {$sy + $y}] [expr {$x0 + 375.0}] [expr {$sy + $y + 3.0}]
    }
    set xr [expr {$x0 + 375.0}]
    rect m3 $xr [expr {$sy + 13.5}] [expr {$xr + 3.0}] [expr {$sy + 20.5}]
    rect m3 [expr {$x0 - 3.0}] [expr {$sy + 9.5}] $x0 [expr {$sy + 16.5}]
    rect m3 $xr [expr {$sy + 5.5}] [expr {$xr + 3.0}] [expr {$sy + 12.5}]
    rect m3 [expr {$x0 - 3.0}] [expr {$sy + 5.5}] $x0 [expr {$sy + 8.5}]
}

# res_high_po of n segments of length l in series, centred at (xc, yc);
# the links alternate from the top (or the bottom with flip); returns the
# pad centres of the first and the last segment's free ends
proc resistor {n l xc yc {flip 0}} {
    place [gencell sky130_fd_pr__res_high_po_0p69 w 0.69 l $l nx $n guard 0] $xc $yc
    set top [expr {$yc + $l / 2.0 + 1.0}]
    set bottom [expr {$yc - $l / 2.0 - 1.0}]
    for {set k 0} {$k < $n - 1} {incr k} {
        set x1 [expr {$xc + ($k - ($n - 1) / 2.0) * 1.17 - 0.295}]
        set x2 [expr {$x1 + 1.76}]
        if {($k + $flip) % 2 == 0} {
            rect m1 $x1 [expr {$top + 0.3}] $x2 [expr {$top + 1.05}]
        } else {
            rect m1 $x1 [expr {$bottom - 1.05}] $x2 [expr {$bottom - 0.3}]
        }
    }
    set first [list [expr {$xc - ($n - 1) / 2.0 * 1.17}] [expr {$flip ? $top : $bottom}]]
    set last_top [expr {($n + $flip) % 2 == 1}]
    set last [list [expr {$xc + ($n - 1) / 2.0 * 1.17}] [expr {$last_top ? $top : $bottom}]]
    return [list $first $last]
}

# mim capacitor of w x w um centred at (xc, yc); returns its top plate on
# met4 and its bottom plate on met3, each as x1 y1 x2 y2; the bottom plate's
# met4 contact strip runs along the right edge
proc mim {w xc yc} {
    place [gencell sky130_fd_pr__cap_mim_m3_1 w $w l $w] $xc $yc
    set h [expr {$w / 2.0}]
    set top [list [expr {$xc - $h - 0.535}] [expr {$yc - $h + 0.195}] [expr {$xc + $h - 0.925}] [expr {$yc + $h - 0.195}]]
    set bottom [list [expr {$xc - $h - 0.93}] [expr {$yc - $h - 0.2}] [expr {$xc + $h + 0.93}] [expr {$yc + $h + 0.2}]]
    return [list $top $bottom]
}

# m1 up to m4 at a point
proc tower {x y} {
    stack $x $y
    via3 $x $y
}

set eb_stub 15.0
set xd 150.0
set slot 26.0
set rail_end [expr {$xd - 15.5}]
set strap_vss [expr {$xd - 18.5}]
set strap_vdd [expr {$xd - 16.5}]

# the dac band lies this far above the phase band, and its clk_fs input this
# far left of the clk_lo2 input, clear of the select row
set band 110.0
set fs_shift -18.0

# clock input cell, placed for clk_lo2 and for clk_fs
set top quad_gen_clock
cellname create quad_gen_clock
load quad_gen_clock

# clock chain row: replica, the two sense inverters and their equal chains;
# the a chain runs to the left as the mirror of the b chain
logic_row 100.0 $rail_end 80.0 4.0 12.0 130.0
set x 102.0
foreach {wn wp nf in net side} {1.8 3.6 1 ck ckb -1 12 36 4 ga ckb -1 2.5 5 1 fa ga -1 4 8 1 sa fa -1
    1.5 3 1 vm vm 1 4 8 1 sb fb 1 2.5 5 1 fb gb 1 12 36 4 gb ck 1 1.8 3.6 1 ckb ck 1} {
    if {$nf > 1} {
        finger_inverter $x $wn $wp $nf $in $net $side
    } else {
        inverter_column $x $wn $wp $in $net 0.15 $side
    }
    set x [expr {$x + 3.0}]
}
tracks {sa 81.2 vm 82.1 sb 83.0 fa 91.0 fb 91.0 ga 91.9 gb 91.9 ck 95.0 ckb 98.6}
set chain_row $row

# ck's columns run on under the ckb track, as ckb's pass under the ck
# track, so that both clocks carry the same column length
set y [lindex [dict get $row track ckb] 0]
foreach t [dict get $row columns] {
    lassign $t net x yt
    if {$net eq "ck"} {vwire m3 $x $yt [expr {$y + 0.26}]}
}

# input pairs: dummy, n1a, n1b, n2a, n2b, dummy, each of two 5 um fingers,
# with the tail mirror below and the load resistors above in the same order
set lvt sky130_fd_pr__nfet_01v8_lvt
set nmos sky130_fd_pr__nfet_01v8
rail vss 48.0 75.0 65.0 66.0
rect m1 44.0 102.6 75.0 103.4
rect m2 44.0 102.6 75.0 103.4
rect via1 44.1 102.7 74.9 103.3
set yp 79.5
foreach xc {50.0 54.0 58.0 62.0 66.0 70.0} {
    set stripes [transistor $lvt 10 0.15 2 $xc $yp]
    gate_line $lvt $yp 5 1 [expr {$xc - 1.13}] [expr {$xc + 0.625}]
    gate_line $lvt $yp 5 -1 [expr {$xc - 1.13}] $xc
    rect m1 [expr {$xc - 1.13}] [expr {$yp - 3.06}] [expr {$xc - 0.83}] [expr {$yp + 4.5}]
    bar $stripes 1 1 $yp 5 [expr {$xc - 0.625}] [expr {$xc + 0.625}]
}
foreach xc {54.0 58.0} {
    bar [list [expr {$xc - 0.48}] $xc [expr {$xc + 0.48}]] 0 0 $yp 5 53.375 58.625
}
foreach xc {62.0 66.0} {
    bar [list [expr {$xc - 0.48}] $xc [expr {$xc + 0.48}]] 0 0 $yp 5 61.375 66.625
}

# dummies: gate on the source stripe, every stripe on the vss column
foreach xc {50.0 70.0} {
    bar [list [expr {$xc - 0.48}] $xc [expr {$xc + 0.48}]] 0 0 $yp 5 [expr {$xc - 0.625}] [expr {$xc + 0.625}]
    rect m1 [expr {$xc - 0.85}] [expr {$yp - 1.0}] [expr {$xc - 0.6}] [expr {$yp + 1.0}]
    via2 $xc [expr {$yp - 1.3}]
    via2 $xc [expr {$yp + 1.3}]
    via2 $xc 65.5
}

# tail mirror: nt1 under the first pair, the diode, nt2 under the second
# with twice the fingers
set yt 70.5
foreach xc {56.0 64.0} nf {2 4} {
    set stripes [transistor $nmos [expr {5 * $nf}] 0.5 $nf $xc $yt]
    set h [expr {0.395 * $nf + 0.145}]
    bar $stripes 1 1 $yt 5 [expr {$xc - $h}] [expr {$xc + $h}]
    bar $stripes 0 0 $yt 5 [expr {$xc - $h}] [expr {$xc + $h}]
    rect m2 [expr {$xc - $h}] 65.0 [expr {$xc + $h}] [expr {$yt - 0.2}]
    via2 $xc [expr {$yt + 1.5}]
    via2 $xc [expr {$yp - 1.3}]
    vwire m3 $xc [expr {$yt + 1.5}] [expr {$yp - 1.3}]
}
set stripes [transistor $nmos 2 0.5 1 60.0 72.0]
stub $stripes 0 72.0 2 58.9
rect m2 58.9 65.0 59.2 72.0
rect m1 55.2 73.16 65.6 73.56
rect m1 60.25 72.9 60.54 73.3

# substrate taps beside the pairs
foreach y {75.4} {
    rect psd 49.0 [expr {$y - 0.3}] 71.0 [expr {$y + 0.3}]
    rect li 49.1 [expr {$y - 0.17}] 70.9 [expr {$y + 0.17}]
    rect psc 49.2 [expr {$y - 0.085}] 70.8 [expr {$y + 0.085}]
    rect viali 49.2 [expr {$y - 0.085}] 70.8 [expr {$y + 0.085}]
    rect m1 49.0 [expr {$y - 0.2}] 71.0 [expr {$y + 0.2}]
    stack 50.0 $y
    stack 70.0 $y
}

# pair terminals: drains up to the loads, gates to their tracks
foreach xc {54.0 58.0 62.0 66.0} {
    via2 $xc [expr {$yp + 1.3}]
    vwire m3 $xc [expr {$yp + 1.3}] 87.26
    stack $xc 87.0
    stack [expr {$xc - 0.98}] 83.7
}
foreach xc {50.0 70.0} {
    vwire m3 $xc 65.24 87.26
    stack $xc 87.0
}
foreach {net y x1 x2} {inp 84.6 53.02 53.02 inn 85.5 57.02 57.02 da 86.4 54.0 61.02
    db 87.3 58.0 65.02 ea 88.2 62.0 62.0 eb 90.0 66.0 66.0} {
    foreach x [list $x1 $x2] {
        vwire m3 $x 83.44 [expr {$y + 0.26}]
        via3 $x $y
    }
}
hwire m4 86.4 53.74 61.28
hwire m4 87.3 57.74 65.28

# loads, dummy resistors at the ends tied across to vss
foreach xc {50.0 54.0 58.0 62.0 66.0 70.0} l {8.2 8.2 8.2 5.15 5.15 5.15} {
    set yc [expr {86.0 + $l / 2.0 + 2.05}]
    resistor 1 $l $xc $yc
    set ytop [expr {$yc + $l / 2.0 - 0.055}]
    if {$xc == 50.0 || $xc == 70.0} {
        set side [expr {$xc == 50.0 ? 1 : -1}]
        rect m1 $xc 86.0 [expr {$xc + $side * 1.0}] 88.0
        rect m1 $xc [expr {$ytop + 0.2}] [expr {$xc + $side * 1.0}] [expr {$ytop + 2.0}]
        rect m1 [expr {$xc + $side * 0.6}] 86.0 [expr {$xc + $side * 1.0}] [expr {$ytop + 2.0}]
    } else {
        rect m1 [expr {$xc - 0.295}] $ytop [expr {$xc + 0.295}] 103.4
    }
}

# bias of the first pair, its ac coupling and the reference side
lassign [mim 19 13.0 91.0] sh_top sh_bottom
lassign [mim 19 13.0 64.0] shn_top shn_bottom
lassign [mim 16 11.0 36.0] vb_top vb_bottom
lassign [mim 7 33.0 98.0] in_top in_bottom
lassign [mim 7 33.0 70.0] ref_top ref_bottom
lassign [resistor 1 6 42.0 88.6] rinp_low rinp_high
lassign [resistor 1 6 42.0 72.2] rinn_low rinn_high

# inp: plate of xcsh from below, xcin's bottom plate, rinp
rect m4 11.7 [lindex $sh_top 1] 12.3 79.2
hwire m4 79.2 11.7 46.26
via3 46.0 79.2
vwire m3 46.0 79.2 84.86
hwire m4 84.6 33.74 53.28
via3 46.0 84.6
tower 42.0 84.6
rect m3 33.7 84.34 34.3 [lindex $in_bottom 1]
via3 34.0 84.6

# inn: plates of xcshn and xcref from above, rinn, up to its track
rect m4 11.7 [lindex $shn_top 3] 12.3 76.2
rect m4 31.7 [lindex $ref_top 3] 32.3 76.2
hwire m4 76.2 11.7 47.46
tower 42.0 76.2
via3 47.2 76.2
vwire m3 47.2 76.2 85.76
via3 47.2 85.5
hwire m4 85.5 46.94 57.28

# clk_lo2 on xcin's top plate
rect m4 30.5 [lindex $in_top 3] 32.5 103.8
pin clk_lo2 m4 30.5 102.0 32.5 103.8 3

# vb: rinp, rinn, rtop, rbot and xcvb
lassign $rinp_high x y
rect m1 39.6 [expr {$y - 0.3}] [expr {$x + 0.295}] [expr {$y + 0.3}]
stack 39.9 $y
lassign $rinn_low x y
rect m1 39.6 [expr {$y - 0.3}] [expr {$x + 0.295}] [expr {$y + 0.3}]
stack 39.9 $y
vwire m3 39.9 51.14 [expr {[lindex $rinp_high 1] + 0.26}]
lassign [resistor 2 25 44.0 36.0 1] rtop_vb rtop_vdd
lassign [resistor 3 25 30.0 36.0] rbot_vss rbot_vb
foreach point [list $rtop_vb $rbot_vb] {
    lassign $point x y
    rect m1 [expr {$x - 0.295}] $y [expr {$x + 0.295}] 51.6
}
rect m1 [lindex $rbot_vb 0] 51.2 [lindex $rtop_vb 0] 51.6
stack 39.9 51.4
via3 39.9 51.4
rect m4 9.7 [lindex $vb_top 3] 10.3 51.66
hwire m4 51.4 9.7 40.16

# tail bias resistor to nb, vdd feed of the pairs' loads and the bias
lassign [resistor 2 27 56.0 38.0 1] rbias_vdd rbias_nb
lassign $rbias_nb x y
rect m1 [expr {$x - 0.295}] 53.1 58.4 53.5
rect m1 [expr {$x - 0.295}] $y [expr {$x + 0.295}] 53.5
stack 58.2 53.3
vwire m3 58.2 53.04 74.16
rect m1 58.0 73.16 58.4 74.2
stack 58.2 73.9
lassign $rbias_vdd x y
rect m1 44.3 53.1 [expr {$x + 0.295}] 53.5
rect m1 [expr {$x - 0.295}] $y [expr {$x + 0.295}] 53.5
stack 44.585 53.3
lassign $rtop_vdd x y
stack $x $y
rect m3 44.285 $y 44.885 106.0
rect via2 44.445 102.7 44.725 103.3

# sense capacitors and their bias resistors, into the chain row's tracks
lassign [mim 7 82.0 99.0] sa_top sa_bottom
lassign [mim 7 82.0 87.0] sb_top sb_bottom
vwire m3 75.5 87.94 99.26
via3 75.5 88.2
via3 75.5 99.0
hwire m4 88.2 61.74 75.76
hwire m4 99.0 75.24 [expr {[lindex $sa_top 0] + 0.5}]
hwire m4 90.0 65.74 [expr {[lindex $sb_top 0] + 0.5}]
lassign [resistor 2 20 90.5 92.0] rsa_sa rsa_vm
lassign [resistor 2 20 94.5 92.0] rsb_sb rsb_vm
tower [lindex $rsa_sa 0] 81.2
foreach point [list $rsa_vm $rsb_sb $rsb_vm] net {vm sb vm} {
    set x [lindex $point 0]
    stack $x 81.3
    set y [lindex [dict get $chain_row track $net] 0]
    vwire m3 $x 81.04 [expr {$y + 0.26}]
    via3 $x $y
}
foreach net {sa sb vm} x [list 88.3 92.8 [lindex $rsa_vm 0]] {
    lassign [dict get $chain_row track $net] y x1 x2
    hwire m4 $y [expr {$x - 0.26}] $x1
}

# eb runs on past its drain, so that both sides of the clock input carry
# the same wiring
hwire m4 90.0 [expr {66.26 - $eb_stub}] 66.26
hwire m4 99.0 85.4 88.56
via3 88.3 99.0
vwire m3 88.3 80.94 99.26
via3 88.3 81.2
set y [lindex [dict get $chain_row track sb] 0]
hwire m4 87.0 85.4 93.06
via3 92.8 87.0
vwire m3 92.8 [expr {$y - 0.26}] 87.26
via3 92.8 $y

# vdd feed onto the met4 rail, which the top cell draws
rect via3 44.425 104.75 44.745 105.75

# vss: the bottom plates of the caps and the resistor ends, down the left edge and beside the bias
rect m3 2.0 [lindex $vb_bottom 1] 6.0 [lindex $sh_bottom 1]
rect m3 2.0 -2.0 6.0 [lindex $vb_bottom 1]
rect via3 2.3 -1.75 5.7 -0.75
rect m3 33.7 -2.0 34.3 [lindex $ref_bottom 1]
rect via3 33.84 -1.75 34.16 -0.75
lassign $rbot_vss x y
stack $x $y
rect m3 [expr {$x - 0.3}] -2.0 [expr {$x + 0.3}] $y
rect via3 [expr {$x - 0.16}] -1.75 [expr {$x + 0.16}] -0.75
rect m3 48.7 -2.0 49.3 66.0
rect via2 48.86 65.1 49.14 65.9
rect m1 48.0 65.0 49.4 66.0
rect via3 48.84 -1.75 49.16 -0.75

set top quad_gen
cellname create quad_gen
load quad_gen
place quad_gen_clock 0.0 0.0
place quad_gen_clock $fs_shift $band

# drivers, runs and their input buses; the buses are spread 3 um apart and
# every tap starts at the leftmost one, so the four buffered phases of the
# divider see the same wiring
set buses {vfall -13.0 ibuf -10.0 qbuf -7.0 ibbuf -4.0 qbbuf -1.0}
set tap_start [expr {$xd - 10.0}]
set inputs {1 {ibuf qbuf} 2 {qbbuf ibuf} 3 {ibbuf qbbuf} 4 {qbuf ibbuf}}
set taps [dict create]

# phases 3 and 4 change places, so each buffered bus spans at most two slots
set slots {1 3 2 2 4 1 3 0}
foreach phase {1 2 3 4} {
    set sy [expr {[dict get $slots $phase] * $slot}]
    phase_driver $xd $sy
    phase_run [expr {$xd + 27.0}] $sy
    lassign [dict get $inputs $phase] a b
    foreach net [list $a $b vfall] x [list 5.0 2.0 15.0] y {10.6 11.5 12.6} {
        set xbus [expr {$xd + [dict get $buses $net]}]
        thin m4 [expr {$sy + $y}] [expr {min($xbus, $tap_start)}] [expr {$xd + $x}]
        via3 $xbus [expr {$sy + $y}]
        via3 [expr {$xd + $x}] [expr {$sy + $y}]
        dict lappend taps $net [expr {$sy + $y}]
    }
    pin ph$phase m3 [expr {$xd + 24.5}] [expr {$sy + 5.5}] [expr {$xd + 27.0}] [expr {$sy + 8.5}] [expr {4 + $phase}]
}

# dac drivers: each in the slot of the phase whose a input its bus copies,
# with its b input tied high, and a spare gate input where that phase's bus
# meets its b input, on a tap as long as the b tap
set copies {ibuf eabuf qbuf ebbuf ibbuf eabbuf qbbuf ebbbuf}
set lines {eabuf {a 15} eabbuf {ab 16} ebbuf {b 17} ebbbuf {bb 18}}
set dac_taps [dict create]
foreach phase {1 2 3 4} {
    set sy [expr {$band + [dict get $slots $phase] * $slot}]
    phase_driver $xd $sy 1
    phase_run [expr {$xd + 27.0}] $sy
    spare_load [expr {$xd - 11.5}] $sy
    lassign [dict get $inputs $phase] a b
    foreach source [list $a vfall] x {5.0 15.0} y {10.6 12.6} {
        set xbus [expr {$xd + [dict get $buses $source]}]
        thin m4 [expr {$sy + $y}] [expr {min($xbus, $tap_start)}] [expr {$xd + $x}]
        via3 $xbus [expr {$sy + $y}]
        via3 [expr {$xd + $x}] [expr {$sy + $y}]
    }
    dict lappend dac_taps [dict get $copies $a] [expr {$sy + 10.6}]
    thin m4 [expr {$sy + 11.5}] [expr {$xd - 11.5}] [expr {$xd + 0.5}]
    via3 [expr {$xd + [dict get $buses $b]}] [expr {$sy + 11.5}]
    dict lappend dac_taps [dict get $copies $b] [expr {$sy + 11.5}]
    lassign [dict get $lines [dict get $copies $a]] line index
    pin dac_$line m3 [expr {$xd + 24.5}] [expr {$sy + 5.5}] [expr {$xd + 27.0}] [expr {$sy + 8.5}] $index
}

# power straps of the drivers, each rail taken up on met3
foreach x [list $strap_vss $strap_vdd] {
    rect m3 [expr {$x - 0.3}] -2.0 [expr {$x + 0.3}] [expr {$band + 106.0}]
}
foreach k {0 1 2 3 4 5 6 7} {
    set sy [expr {$k * $slot + ($k > 3 ? $band - 4 * $slot : 0.0)}]
    rect via2 [expr {$strap_vss - 0.14}] [expr {$sy + 0.6}] [expr {$strap_vss + 0.14}] [expr {$sy + 1.4}]
    rect via2 [expr {$strap_vdd - 0.14}] [expr {$sy + 24.6}] [expr {$strap_vdd + 0.14}] [expr {$sy + 25.4}]
}

# latch row: master and slave, then the polarity buffers; the divider's
# outputs run as equally long tracks 1.8 um apart, the buffered ones below
# the row. The row's vdd rail must lie on the drivers' vdd rail at 76.5 to
# 77.5 um, so a taller n side moves its vss rail down.
logic_row 76.0 $rail_end 61.4 3.6 6.0 130.0
set x 77.0
foreach {d db clk clkb q qb l} {ib i ckb ck q qb m q qb ck ckb i ib s} {
    set x [latch_columns $x $l [list [list $d x $clk $clkb] [list $db xb $clk $clkb]] $q $qb 2 3]
}
foreach {source buffered} {ib ibuf i ibbuf qb qbuf q qbbuf} {
    inverter_column [expr {$x + 1.2}] 3.6 6 $source $buffered
    set x [expr {$x + 3.0}]
}
tracks {ck 63.0 xm 64.8 xs 64.8 i 66.6 q 68.4 ib 70.2 qb 72.0 xbm 73.8 xbs 73.8 ckb 75.6
    ibuf 55.4 qbuf 57.2 ibbuf 59.0 qbbuf 60.8}
set span1 77.5
set span2 [expr {$x + 0.5}]
foreach net {i ib q qb} {
    thin m4 [lindex [dict get $row track $net] 0] $span1 $span2
}
set bus_end [expr {$xd + [dict get $buses qbbuf]}]
foreach net {ibuf ibbuf qbuf qbbuf} {
    set y [lindex [dict get $row track $net] 0]
    thin m4 $y [expr {$span2 - 12.0}] $bus_end
    via3 [expr {$xd + [dict get $buses $net]}] $y
    dict lappend taps $net $y
}
set latch_row $row
strap_vias

# select row of the dac register, on the latch row's rails one band up: the
# two selects end where the divider's latches end and start further left for
# their second pass gates; buffers, tracks and feeds as in the latch row
set y0 [expr {$band + 61.4}]
logic_row 60.0 $rail_end $y0 3.6 6.0 130.0
set x 61.0
foreach {code q qb} {a ea eab b eb ebb} {
    set gates [list [list fall_$code x ck ckb] [list fall_${code}b xb ck ckb] \
        [list rise_$code x ckb ck] [list rise_${code}b xb ckb ck]]
    set x [latch_columns $x _e$code $gates $q $qb 2 3]
}
foreach {source buffered} {eab eabuf ea eabbuf ebb ebbuf eb ebbbuf} {
    inverter_column [expr {$x + 1.2}] 3.6 6 $source $buffered
    set x [expr {$x + 3.0}]
}
set levels {}
foreach {net dy} {ck 1.6 x_ea 3.4 x_eb 3.4 ea 5.2 eb 7.0 eab 8.8 ebb 10.6 xb_ea 12.4 xb_eb 12.4 ckb 14.2
    eabuf -6.0 ebbuf -4.2 eabbuf -2.4 ebbbuf -0.6} {
    lappend levels $net [expr {$y0 + $dy}]
}
tracks $levels
if {$x + 0.5 != $span2} {error "select row ends at [expr {$x + 0.5}], not $span2"}
foreach net {ea eab eb ebb} {
    thin m4 [lindex [dict get $row track $net] 0] $span1 $span2
}
foreach net {eabuf eabbuf ebbuf ebbbuf} phase {ibuf ibbuf qbuf qbbuf} {
    set y [lindex [dict get $row track $net] 0]
    thin m4 $y [expr {$span2 - 12.0}] $bus_end
    via3 [expr {$xd + [dict get $buses $phase]}] $y
    dict lappend dac_taps $net $y
}
set select_row $row
strap_vias

# buses from their feed to their taps, the shorter ones run on downwards
# to the length of the longest; the dac's buses take the phases' length
set length 0
foreach net {ibuf ibbuf qbuf qbbuf} {
    set ys [dict get $taps $net]
    set length [expr {max($length, [tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys])}]
}
foreach net {ibuf ibbuf qbuf qbbuf} {
    set dac [dict get $copies $net]
    foreach ys [list [dict get $taps $net] [dict get $dac_taps $dac]] {
        if {[tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys] > $length + 1e-6} {error "$dac spans more than $length um"}
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.26}]
        set x [expr {$xd + [dict get $buses $net]}]
        rect m3 [expr {$x - 0.15}] [expr {$y2 - 0.52 - $length}] [expr {$x + 0.15}] $y2
    }
}
set x [expr {$xd + [dict get $buses vfall]}]
rect m3 [expr {$x - 0.15}] 1.8 [expr {$x + 0.15}] [expr {$band + 4 * $slot - 2.0}]

# dac register: the masters in a row on slot 0's rails, the slaves in a
# row on slot 1's rails, the latches of each code bit side by side, and the
# delay chains at the right end, first stages with the masters and second
# stages with the slaves. The rows start close to the clk_fs input's bias
# resistor, so that the chains fit between the latches and the clock columns.
logic_row 41.0 $rail_end [expr {$band + 9.4}] 3.6 6.0 130.0
set x 43.0
foreach {name code clk clkb} {mfa a ckr ckbr mra a ckbr ckr mfb b ckr ckbr mrb b ckbr ckr} {
    set gates [list [list code_$code x $clk $clkb] [list code_${code}b xb $clk $clkb]]
    set x [latch_columns $x _$name $gates $name ${name}b 1 1.5]
}

# the two chains mirrored about the gap between them
set chain_left [expr {$x + 1.0}]
set chain_right [expr {$x + 4.0}]
inverter_column $chain_left 3 6 ck ckd 0.15 -1
inverter_column $chain_right 3 6 ckb ckbd

# ckbr takes the lower track and ckr the upper one here, the other way round
# in the slave row, so that neither gets the longer gate columns
set levels {}
foreach {net dy} {ckbr 1.6 x_mra 3.4 x_mfa 3.4 x_mrb 3.4 x_mfb 3.4 code_a 5.2 code_ab 7.0 code_b 8.8
    code_bb 10.6 xb_mra 12.4 xb_mfa 12.4 xb_mrb 12.4 xb_mfb 12.4 ckr 14.2 ck 5.2 ckb 7.0} {
    lappend levels $net [expr {$band + 9.4 + $dy}]
}
tracks $levels
foreach net {code_a code_ab code_b code_bb} index {11 12 13 14} {
    lassign [dict get $row track $net] y x1 x2
    thin m4 $y 41.0 $x1
    pin $net m4 41.0 [expr {$y - 0.15}] 41.6 [expr {$y + 0.15}] $index
}
set master_row $row
strap_vias

logic_row 41.0 $rail_end [expr {$band + 35.4}] 3.6 6.0 130.0
set x 43.0
foreach {name master clk clkb output} {sfa mfa ckbr ckr fall_a sra mra ckr ckbr rise_a
    sfb mfb ckbr ckr fall_b srb mrb ckr ckbr rise_b} {
    set gates [list [list $master x $clk $clkb] [list ${master}b xb $clk $clkb]]
    set x [latch_columns $x _$name $gates $output ${output}b 1 1.5]
}
inverter_column $chain_left 3 6 ckd ckr
inverter_column $chain_right 3 6 ckbd ckbr 0.15 -1
set levels {}
foreach {net dy} {ckr 1.6 x_sra 3.4 x_sfa 3.4 x_srb 3.4 x_sfb 3.4 xb_sra 12.4 xb_sfa 12.4 xb_srb 12.4
    xb_sfb 12.4 ckbr 14.2} {
    lappend levels $net [expr {$band + 35.4 + $dy}]
}
tracks $levels
set slave_row $row
strap_vias

# first stages up to the second, jogging on a free level of the master row
set columns [concat [dict get $master_row columns] [dict get $slave_row columns]]
foreach net {ckd ckbd} {
    track_net $net [expr {$band + 18.2}] $columns
}

# second stages down to the masters' tracks, both columns up to the slaves'
# upper track, so ckr's runs on past its output as a dummy
set y2 [expr {[lindex [dict get $slave_row track ckbr] 0] + 0.26}]
foreach net {ckr ckbr} x [list [expr {$chain_left + 0.95}] [expr {$chain_right - 0.95}]] {
    lassign [dict get $master_row track $net] y x1 x2
    thin m4 $y $x2 $x
    via3 $x $y
    vwire m3 $x [expr {$y - 0.26}] $y2
}

# masters to slaves between the rows, slaves to the selects below the
# select row, left of the buffered tracks
set columns [concat [dict get $master_row columns] [dict get $slave_row columns]]
foreach name {mra mfa mrb mfb} {
    track_net $name [expr {$band + 28.0}] $columns
    track_net ${name}b [expr {$band + 31.0}] $columns
}
set columns [concat [dict get $slave_row columns] [dict get $select_row columns]]
foreach {net dy} {fall_a 55.4 rise_a 55.4 fall_b 55.4 fall_ab 57.2 rise_ab 57.2 fall_bb 57.2
    rise_b 51.4 rise_bb 53.2} {
    track_net $net [expr {$band + $dy}] $columns
}

# clock pair from the chain row down to the divider and up to the dac
# register, right of the rows, with the vss strap between them. Every
# track of the pair runs on to the ckb column.
set row $chain_row
strap_vias
foreach net {ck ckb} x [list [expr {$xd - 19.5}] [expr {$xd - 17.5}]] {
    set upper [lindex [dict get $chain_row track $net] 0]
    set lower [lindex [dict get $latch_row track $net] 0]
    set dac [lindex [dict get $select_row track $net] 0]
    thin m4 $upper 102.0 [expr {$xd - 17.5}]
    foreach y [list $lower $dac] {
        thin m4 $y $span1 [expr {$xd - 17.5}]
        via3 $x $y
    }
    via3 $x $upper
    rect m3 [expr {$x - 0.15}] $lower [expr {$x + 0.15}] $dac

    # ck's column runs on through the select row to the top of the band as
    # a dummy, since ckb's lies between both straps and ck's beside the vss
    # strap alone, and ckb has the longer gate columns in the other rows
    if {$net eq "ck"} {
        rect m3 [expr {$x - 0.15}] $dac [expr {$x + 0.15}] [expr {$band + 104.0}]
    }

    # feed of the first stage in the master row
    lassign [dict get $master_row track $net] y x1 x2
    thin m4 $y $x2 [expr {$xd - 17.5}]
    via3 $x $y
}

# clk_fs input: its chain rails carried on to the straps, its clock pair out
# as ports on feeds like those of the clk_lo2 input
foreach v {vss vdd} x [list $strap_vss $strap_vdd] {
    lassign [dict get $chain_row $v] y1 y2
    set y1 [expr {$y1 + $band}]
    set y2 [expr {$y2 + $band}]
    rect m1 [expr {$rail_end + $fs_shift}] $y1 $rail_end $y2
    rect m2 [expr {$rail_end + $fs_shift}] $y1 $rail_end $y2
    rect via2 [expr {$x - 0.14}] [expr {$y1 + 0.1}] [expr {$x + 0.14}] [expr {$y2 - 0.1}]
}
foreach net {ck ckb} port {ckf ckfb} index {9 10} {
    set y [expr {[lindex [dict get $chain_row track $net] 0] + $band}]
    set x2 [expr {$xd - 17.5 + $fs_shift}]
    thin m4 $y [expr {102.0 + $fs_shift}] $x2
    pin $port m4 [expr {$x2 - 1.0}] [expr {$y - 0.15}] $x2 [expr {$y + 0.15}] $index
}
# fall bias: rvt from vdd, rvb to vss, both to vfall at their upper ends
lassign [mim 20 95.0 15.0] vf_top vf_bottom
lassign [resistor 3 25 112.0 37.6] rvt_vdd rvt_vfall
lassign [resistor 5 24.4 120.0 37.6] rvb_vss rvb_vfall
foreach point [list $rvt_vfall $rvb_vfall] {
    lassign $point x y
    rect m1 [expr {$x - 0.295}] $y [expr {$x + 0.295}] 53.6
}
rect m1 [lindex $rvt_vfall 0] 53.1 [lindex $rvb_vfall 0] 53.6
tower 117.7 53.35
rect m4 99.7 [lindex $vf_top 3] 100.3 53.61
hwire m4 53.35 99.7 [expr {$xd + [dict get $buses vfall] + 0.26}]
via3 [expr {$xd + [dict get $buses vfall]}] 53.35
lassign $rvt_vdd x y
tower $x $y
hwire m4 $y [expr {$x - 0.26}] [expr {$strap_vdd + 0.26}]
via3 $strap_vdd $y
lassign $rvb_vss x y
stack $x $y
rect m3 [expr {$x - 0.3}] -2.0 [expr {$x + 0.3}] $y
rect via3 [expr {$x - 0.16}] -1.75 [expr {$x + 0.16}] -0.75
rect m3 88.0 -2.0 102.0 [lindex $vf_bottom 1]
rect via3 88.3 -1.75 101.7 -0.75

# power: vss below, vdd above, both on met4 across each band and joined by
# the straps
foreach base [list 0.0 $band] x1 [list 0.0 [expr {$fs_shift + 2.0}]] {
    rect m4 $x1 [expr {$base - 2.0}] $rail_end [expr {$base - 0.5}]
    rect m4 $x1 [expr {$base + 104.5}] $rail_end [expr {$base + 106.0}]
    foreach x [list $strap_vss $strap_vdd] y {-1.25 105.25} {
        set y [expr {$base + $y}]
        rect via3 [expr {$x - 0.16}] [expr {$y - 0.5}] [expr {$x + 0.16}] [expr {$y + 0.5}]
    }
}
pin vdd m4 0.0 104.5 4.0 106.0 1
pin vss m4 0.0 -2.0 4.0 -0.5 2

# clock pins on the input cells' top plates
foreach net {clk_lo2 clk_fs} dx [list 0.0 $fs_shift] dy [list 0.0 $band] index {3 4} {
    set x1 [expr {30.5 + $dx}]
    set x2 [expr {32.5 + $dx}]
    rect m4 $x1 [expr {102.0 + $dy}] $x2 [expr {103.8 + $dy}]
    pin $net m4 $x1 [expr {102.0 + $dy}] $x2 [expr {103.8 + $dy}] $index
}

load quad_gen
select top cell
box values 0 0 0 0
cd $out
save quad_gen
gds write quad_gen
