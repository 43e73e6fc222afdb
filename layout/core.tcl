# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# draws the core from the kit's device generators: each block's file under layout/ writes $OUT/BLOCK.gds

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists env(OUT)]} {set out $env(OUT)} else {set out $root/build/layout}
file mkdir $out

# finger pitch of the generators' l = 0.15 devices, and the unit pitch of a 30 um mim array
set pitch 0.48
set unit_dx 33.06
set unit_dy 31.6

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2 {index ""}} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    if {$index ne ""} {
        port make $index
    }
}

# generator cells, one for each set of parameters
set made [dict create]
proc gencell {device args} {
    global made
    set key [list $device {*}$args]
    if {![dict exists $made $key]} {
        dict set made $key [magic::gencell_makecell sky130::$device {*}$args]
    }
    return [dict get $made $key]
}

proc place {cell x y} {
    global top
    load $top
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0 parent ${x}um ${y}um
}

# finger width on the 5 nm grid
proc finger {total nf} {
    return [expr {round($total / double($nf) / 0.005) * 0.005}]
}

# one multi-finger device centred at (xc, yc), with its source and drain
# stripes taken up to two met3 bars: the stripes of parity `upper` join
# the bar over the upper half, the others the bar over the lower half. A
# split device keeps each stripe's via1 and met2 under its own bar only,
# which cuts the drain's coupling to the sources beside it. The generator's
# met1 stays full height, because the li under it is too resistive to carry
# the finger current along the stripe.
proc device {type nf wf xc yc upper {split 0}} {
    global pitch
    set cell [gencell $type w $wf l 0.15 nf $nf guard 0]
    place $cell $xc $yc
    set x0 [expr {$xc - $nf * $pitch / 2.0}]
    set top [expr {$yc + $wf / 2.0}]
    set bottom [expr {$yc - $wf / 2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        set y1 $bottom
        set y2 $top
        if {$split} {
            if {$k % 2 == $upper} {set y1 [expr {$yc + 0.2}]} else {set y2 [expr {$yc - 0.2}]}
        }
        rect m1 [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] $y2
        rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.1}] [expr {$x + 0.13}] [expr {$y2 - 0.1}]
        rect m2 [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] $y2
        if {$k % 2 == $upper} {
            rect via2 [expr {$x - 0.14}] [expr {$yc + 0.25}] [expr {$x + 0.14}] [expr {$top - 0.05}]
        } else {
            rect via2 [expr {$x - 0.14}] [expr {$bottom + 0.05}] [expr {$x + 0.14}] [expr {$yc - 0.25}]
        }
    }
    set xn [expr {$x0 + $nf * $pitch}]
    rect m3 [expr {$x0 - 0.3}] [expr {$yc + 0.2}] [expr {$xn + 0.3}] $top
    rect m3 [expr {$x0 - 0.3}] $bottom [expr {$xn + 0.3}] [expr {$yc - 0.2}]
    return [list $x0 $xn]
}

# gate bar over a row of gate contacts, on the side `side` (1 above, -1 below)
proc gate_bar {x1 x2 edge side offset} {
    rect m1 $x1 [expr {$edge + $side * $offset}] $x2 [expr {$edge + $side * 1.1}]
}

# m3 to m1 stack on a connector
proc drop {x1 y1 x2 y2} {
    rect m3 $x1 $y1 $x2 $y2
    rect via2 $x1 $y1 $x2 $y2
    rect m2 $x1 $y1 $x2 $y2
    rect via1 $x1 $y1 $x2 $y2
}

# a via area drawn as blocks of at most n by n cuts. Magic's extresist joins
# each via area at one node, so a wide sheet over one large via reads as if
# it were fed at its centre. The blocks sit a little wider apart than the
# cut spacing, because a GDS read merges cuts at that spacing into one area.
set cut_rules {via3 {0.32 0.4 0.12} via4 {1.18 1.6 0.47}}

proc cut_spans {x1 x2 rule n} {
    lassign $rule size pitch gap
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    set block [expr {$size + ($n - 1) * $pitch}]
    set count 0
    set used 0.0
    while 1 {
        set next [expr {$count + 1}]
        set full [expr {$next / $n}]
        set rest [expr {$next % $n}]
        set width [expr {$full * $block + ($full - 1) * $gap}]
        if {$rest} {set width [expr {$width + ($full ? $gap : 0.0) + $size + ($rest - 1) * $pitch}]}
        if {$width > $x2 - $x1 + 1e-6} break
        set count $next
        set used $width
    }
    if {$count < 1} {error "no cut fits in [expr {$x2 - $x1}] um"}
    set x [expr {$x1 + round(($x2 - $x1 - $used) / 0.01) * 0.005}]
    set spans {}
    for {set i 0} {$i < $count} {incr i $n} {
        set k [expr {min($n, $count - $i)}]
        set right [expr {$x + $size + ($k - 1) * $pitch}]
        lappend spans [list $x $right]
        set x [expr {$right + $gap}]
    }
    return $spans
}

proc cut_blocks {layer x1 y1 x2 y2 {n 4}} {
    global cut_rules
    set rule [dict get $cut_rules $layer]
    set result {}
    foreach xs [cut_spans $x1 $x2 $rule $n] {
        foreach ys [cut_spans $y1 $y2 $rule $n] {
            lappend result [list [lindex $xs 0] [lindex $ys 0] [lindex $xs 1] [lindex $ys 1]]
        }
    }
    return $result
}

proc via_array {layer x1 y1 x2 y2 {n 4}} {
    foreach block [cut_blocks $layer $x1 $y1 $x2 $y2 $n] {
        rect $layer {*}$block
    }
}

foreach block {npath quad_gen} {
    if {[catch {source $root/layout/$block.tcl} err]} {
        puts stderr "core.tcl: $block: $err"
        exit 1
    }
}
quit -noprompt
