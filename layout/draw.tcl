# Drawing procedures shared by the cells' scripts (layout/odelia_*.tcl), which `make layout` runs
# as magic -dnull -noconsole -rcfile .../ihp-sg13g2.magicrc layout/CELL.tcl. Lengths are in um,
# snapped to Magic's 5 nm grid. Terminal offsets inside a device are where the kit's generator
# puts them for the sizes asked there.

set out build/layout
file mkdir $out

# painting
proc snap {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

# a via of cut layer via1, via2 or via3 with its metals 0.05 um around
proc via {cut x y {w 0.2} {h 0.2}} {
    set below [dict get {via1 m1 via2 m2 via3 m3} $cut]
    set above [dict get {via1 m2 via2 m3 via3 m4} $cut]
    set x1 [expr {$x - $w / 2.0}]
    set y1 [expr {$y - $h / 2.0}]
    set x2 [expr {$x + $w / 2.0}]
    set y2 [expr {$y + $h / 2.0}]
    rect $below [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect $above [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect $cut $x1 $y1 $x2 $y2
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# kit devices
proc device {kind args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$kind scratch {*}$args
    set def [instance list celldef scratch]
    select cell scratch
    delete
    return $def
}

proc place {def x y {orient 0}} {
    getcell $def $orient child 0 0 parent [snap $x] [snap $y]
}

proc start {cell} {
    load $cell -silent
    select top cell
    erase *
    box values 0 0 0 0
}

proc finish {cell} {
    global out
    select top cell
    gds write $out/$cell.gds
}
