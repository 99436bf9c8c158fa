# Drawing helpers shared by the matched primitives (Magic, units of um)

namespace eval matched {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    # Metal and via sizes used for every route
    variable via_cut   0.26
    variable via_pad   0.42
    variable track     0.42
    variable space     0.32
    variable pitch     [expr {0.42 + 0.32}]
}

# Snap a length in um to the 5 nm grid
proc matched::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc matched::setbox {llx lly urx ury} {
    set llx [snap $llx]
    set lly [snap $lly]
    set urx [snap $urx]
    set ury [snap $ury]
    box values ${llx}um ${lly}um ${urx}um ${ury}um
}

proc matched::rect {layer llx lly urx ury} {
    setbox [min $llx $urx] [min $lly $ury] [max $llx $urx] [max $lly $ury]
    paint $layer
}

# A horizontal or vertical wire of the given width between two points
proc matched::wire {layer width x1 y1 x2 y2} {
    set half [/ $width 2.0]
    if {$x1 == $x2} {
        rect $layer [- $x1 $half] [min $y1 $y2] [+ $x1 $half] [max $y1 $y2]
    } elseif {$y1 == $y2} {
        rect $layer [min $x1 $x2] [- $y1 $half] [max $x1 $x2] [+ $y1 $half]
    } else {
        error "matched::wire: ($x1 $y1) to ($x2 $y2) is neither horizontal nor vertical"
    }
}

# One via between metal level and level + 1, with its pads, centred on x y
proc matched::via {level x y} {
    variable via_cut
    variable via_pad
    set layers {m1 m2 m3 m4 m5}
    set cuts {v1 v2 v3 v4}
    if {$level < 1 || $level > 4} {
        error "matched::via: no via above metal $level"
    }
    set hp [/ $via_pad 2.0]
    set hc [/ $via_cut 2.0]
    rect [lindex $layers [- $level 1]] [- $x $hp] [- $y $hp] [+ $x $hp] [+ $y $hp]
    rect [lindex $layers $level] [- $x $hp] [- $y $hp] [+ $x $hp] [+ $y $hp]
    rect [lindex $cuts [- $level 1]] [- $x $hc] [- $y $hc] [+ $x $hc] [+ $y $hc]
}

# Vias from metal level 'from' up to metal level 'to'
proc matched::via_stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

# A port label on metal in the current cell
proc matched::port_label {name layer x y} {
    variable port_count
    if {![info exists port_count]} {set port_count 0}
    setbox $x $y $x $y
    label $name c $layer
    select area label
    port make [incr port_count]
    select clear
}

# The bounding box of the current edit cell in um
proc matched::cell_bbox {} {
    select top cell
    set box [box values]
    select clear
    set result {}
    foreach value $box {
        lappend result [snap $value]
    }
    return $result
}
