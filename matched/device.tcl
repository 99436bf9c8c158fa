# One MOS unit from the kit's generator, and where its terminals are

# Distance from a gate edge to the centre of the next diffusion contact, and
# from the diffusion edge to the centre of the poly contact, as the kit's
# generator draws them (sg13g2 ruleset).
namespace eval matched {
    variable gate_to_contact 0.19
    variable gate_contact_offset 0.125

    # The generator centres the device's bounding box, so a gate contact on
    # one side moves the channel this far away from it
    variable channel_shift 0.095
}

# Geometry of a unit before it is placed. kind is nmos or pmos. nf fingers in
# parallel, or ns devices in series; a series unit is one multi-finger device
# whose inner contacts are left open, so nf must be 1 when ns > 1.
proc matched::unit_shape {kind w l nf ns} {
    variable gate_to_contact
    variable gate_contact_offset
    variable channel_shift

    if {$kind ni {nmos pmos}} {
        error "matched: device kind must be nmos or pmos, not '$kind'"
    }
    foreach {name value} [list w $w l $l] {
        if {![string is double -strict $value] || $value <= 0} {
            error "matched: $name must be a positive length in um, not '$value'"
        }
        if {abs($value * 100 - round($value * 100)) > 1e-6} {
            error "matched: $name = $value um is not a multiple of 0.01 um"
        }
    }
    # Smallest W and L from the kit's own generator
    set kit [sg13g2::sg13_hv_${kind}_defaults]
    set lmin [dict get $kit lmin]
    set wmin [dict get $kit wmin]
    if {$l < $lmin - 1e-9} {
        error "matched: l = $l um is under the kit's minimum of $lmin um"
    }
    if {$w < $wmin - 1e-9} {
        error "matched: w = $w um is under the kit's minimum of $wmin um"
    }

    # Under these widths the kit's contact metal breaks M1.d, and the open
    # inner contacts of a series unit break M2.d
    set wroute [expr {$ns > 1 ? 0.78 : 0.44}]
    if {$w < $wroute - 1e-9} {
        error "matched: w = $w um is under the $wroute um that the unit's contacts need"
    }
    if {$l > 10.0 + 1e-9} {
        error "matched: l = $l um is over 10 um, where the models stop; use series units"
    }
    if {![string is integer -strict $nf] || $nf < 1} {
        error "matched: nf must be a whole number of fingers, not '$nf'"
    }
    if {![string is integer -strict $ns] || $ns < 1} {
        error "matched: ns must be a whole number of devices in series, not '$ns'"
    }
    if {$ns > 1 && $nf > 1} {
        error "matched: a series unit (ns = $ns) must have one finger, not $nf"
    }

    set fingers [expr {$ns > 1 ? $ns : $nf}]
    set contact_pitch [snap [+ $l [* 2 $gate_to_contact]]]
    set drains {}
    set sources {}
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [snap [* [- $k [/ $fingers 2.0]] $contact_pitch]]
        if {$ns > 1} {
            if {$k == 0} {lappend drains $x}
            if {$k == $fingers} {lappend sources $x}
        } elseif {$k % 2 == 0} {
            lappend drains $x
        } else {
            lappend sources $x
        }
    }

    # Diffusion reaches 0.15 um past the outer contact centres
    set half_width [snap [+ [* [/ $fingers 2.0] $contact_pitch] 0.15]]
    return [dict create kind $kind w $w l $l nf $nf ns $ns fingers $fingers \
                contact_pitch $contact_pitch drains $drains sources $sources \
                half_width $half_width channel_shift $channel_shift \
                gate_offset [snap [+ [/ $w 2.0] $gate_contact_offset]] \
                half_height [snap [+ [/ $w 2.0] 0.6]]]
}

# Place a unit with its centre at x y. gate_side is 1 for gate contacts on
# top and -1 for the bottom. The kit's via on the gate contact breaks M2.b
# beside the drain's Metal2, so the gate gets its own via, set outward.
# Returns the centre of that via.
proc matched::place_unit {shape x y gate_side} {
    set kind [dict get $shape kind]
    set generator sg13g2::sg13_hv_$kind
    set parameters [dict merge [${generator}_defaults] [dict create \
        w [dict get $shape w] l [dict get $shape l] m 1 \
        nf [dict get $shape fingers] guard 0 conn_gates 1 viagate 0 \
        topc [expr {$gate_side > 0}] botc [expr {$gate_side < 0}]]]
    set cell [magic::gencell_makecell $generator {*}$parameters]
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    select clear
    set y_via [snap [+ $y [* $gate_side [+ [dict get $shape gate_offset] 0.2]]]]
    via 1 $x $y_via
    return [list [snap $x] $y_via]
}
