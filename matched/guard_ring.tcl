# Closed guard rings: p+ in the substrate, or n+ in an n-well

# kind is psub or nwell, around the box llx lly urx ury. Options:
#   -net      the port label ("" for none)
#   -space    box to the ring's inner diffusion edge, um
#   -width    diffusion width, at least 0.4 um
#   -fill     an n-well ring fills its well across the box (1) or not (0)
# Returns its kind, net, inner and outer diffusion edges, bbox and port.
proc matched::guard_ring {kind llx lly urx ury args} {
    set options [options matched::guard_ring {
        {-net "" net?}
        {-space 0.7 distance}
        {-width 0.6 length}
        {-fill 1 flag}
    } $args]
    dict with options {}
    foreach value [list $llx $lly $urx $ury] {
        if {![string is double -strict $value]} {
            error "matched::guard_ring: the box must be four numbers, not '$llx $lly $urx $ury'"
        }
    }

    switch -- $kind {
        psub  {set diff hvpsd; set contact hvpsc}
        nwell {set diff hvnsd; set contact hvnsc}
        default {error "matched::guard_ring: kind must be psub or nwell, not '$kind'"}
    }
    if {$width < 0.4} {
        error "matched::guard_ring: width $width is under 0.4 um"
    }
    if {$urx <= $llx || $ury <= $lly} {
        error "matched::guard_ring: empty box $llx $lly $urx $ury"
    }

    # Inner and outer edges of the ring diffusion
    set ix0 [snap [- $llx $space]]
    set iy0 [snap [- $lly $space]]
    set ix1 [snap [+ $urx $space]]
    set iy1 [snap [+ $ury $space]]
    set ox0 [snap [- $ix0 $width]]
    set oy0 [snap [- $iy0 $width]]
    set ox1 [snap [+ $ix1 $width]]
    set oy1 [snap [+ $iy1 $width]]

    # Contacts sit 0.12 um inside the diffusion on both sides
    set inset 0.12
    foreach {layer grow} [list $diff 0 m1 0 $contact [- $inset]] {
        set a0 [- $ox0 $grow]
        set b0 [- $oy0 $grow]
        set a1 [+ $ox1 $grow]
        set b1 [+ $oy1 $grow]
        set c0 [+ $ix0 $grow]
        set d0 [+ $iy0 $grow]
        set c1 [- $ix1 $grow]
        set d1 [- $iy1 $grow]
        rect $layer $a0 $b0 $a1 $d0
        rect $layer $a0 $d1 $a1 $b1
        rect $layer $a0 $b0 $c0 $b1
        rect $layer $c1 $b0 $a1 $b1
    }

    # The well overlaps the n+ ring by 0.62 um on both sides
    set bbox [list $ox0 $oy0 $ox1 $oy1]
    if {$kind eq "nwell"} {
        set overlap 0.62
        set wx0 [- $ox0 $overlap]
        set wy0 [- $oy0 $overlap]
        set wx1 [+ $ox1 $overlap]
        set wy1 [+ $oy1 $overlap]
        if {$fill} {
            rect nwell $wx0 $wy0 $wx1 $wy1
        } else {
            rect nwell $wx0 $wy0 $wx1 [+ $iy0 $overlap]
            rect nwell $wx0 [- $iy1 $overlap] $wx1 $wy1
            rect nwell $wx0 $wy0 [+ $ix0 $overlap] $wy1
            rect nwell [- $ix1 $overlap] $wy0 $wx1 $wy1
        }
        set bbox [list [snap $wx0] [snap $wy0] [snap $wx1] [snap $wy1]]
    }

    set port_x [snap [/ [+ $ox0 $ox1] 2.0]]
    set port_y [snap [/ [+ $oy0 $iy0] 2.0]]
    if {$net ne ""} {
        port_label $net m1 $port_x $port_y
    }
    return [dict create kind $kind net $net \
                inner [list $ix0 $iy0 $ix1 $iy1] \
                outer [list $ox0 $oy0 $ox1 $oy1] \
                bbox $bbox port [list m1 $port_x $port_y]]
}
