# OUT=run-folder magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/path_resistance.tcl
# resistance extraction of filter path 1 (outp, switch 1p, capacitor x,
# switch 1n, outn); TECH may name a technology file to load in place of the kit's

set root [file dirname [file dirname [file normalize [info script]]]]
set out $env(OUT)
if {[info exists env(GDS)]} {set gds $env(GDS)} else {set gds $root/build/layout/npath.gds}
set nets {outp op12 d1p s1p xa xb s1n d1n on12 outn}

proc find {name} {
    box values 0 0 0 0
    findlabel $name
    set area [box values]
    if {$area eq "0 0 0 0"} {error "no label $name"}
    return $area
}

proc run {} {
    global out gds nets env
    if {[info exists env(TECH)] && $env(TECH) ne ""} {tech load $env(TECH)}
    crashbackups stop
    drc off
    gds readonly true
    gds read $gds
    load npath
    select top cell
    set unit [cif scale out]

    # flat copy, cut at the near edge of capacitor x
    flatten npath_path
    load npath_path
    select top cell
    lassign [box values] left bottom right top
    set edge [lindex [find xb] 1]
    box values [expr {$left * $unit}]um [expr {$edge * $unit}]um [expr {$right * $unit}]um [expr {$top * $unit}]um
    erase *
    erase labels

    # each plate strap ends at the cut on a marker stub, so that the plate
    # side ends on a resistor terminal like every strap. The span comes from
    # the drain pin, because the plate pin reads back from the GDS as a
    # narrow label.
    foreach {drain net layer marker} {d1p xa m3 rm3 d1n xb m5 rm5} {
        lassign [find $drain] x1 y1 x2 y2
        set x1 [expr {$x1 * $unit}]
        set x2 [expr {$x2 * $unit}]
        set y [expr {$edge * $unit}]
        box values ${x1}um ${y}um ${x2}um [expr {$y + 1.0}]um
        paint $layer
        box values ${x1}um ${y}um ${x2}um [expr {$y + 0.5}]um
        paint $marker
        box values ${x1}um [expr {$y - 0.1}]um ${x2}um ${y}um
        label $net c $layer
    }

    # extraction
    select top cell
    extract path $out
    extract no coupling
    extract all

    # Magic 8.3.629's extresist takes a kit resistor's body node for its
    # substrate and then fails on the missing terminal, so the body is
    # moved after an explicit "None" substrate
    set file $out/npath_path.ext
    set handle [open $file]
    set text [read $handle]
    close $handle
    regsub -all -line {^(device devres \S+ \S+ \S+ \S+ \S+ \S+ \S+ )("[^"]*" 0 0 )} $text {\1"None" \2} text
    set handle [open $file w]
    puts -nonewline $handle $text
    close $handle

    extresist tolerance 1
    extresist simplify off
    foreach net $nets {extresist include $net}
    extresist all
    if {![file size $out/npath_path.res.ext]} {error "no resistance network written"}
}

if {[catch run err]} {
    puts stderr "path_resistance.tcl: $err"
    exit 1
}
quit -noprompt
