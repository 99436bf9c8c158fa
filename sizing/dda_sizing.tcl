#!/usr/bin/env tclsh
# Sizing of the DDA from the kit's device tables, with its small-signal model at every corner

package require Tcl 8.6
source [file join [file dirname [file dirname [file normalize [info script]]]] check config.tcl]

namespace eval sizing {
    variable here [file dirname [file normalize [info script]]]
    variable corners [config::corner_names]
    variable max_length 10.0
    variable load_pf 10.0
    source [file join $here goals.tcl]
    variable ugf_goal $::goals::ugf_mhz
    variable pm_goal $::goals::pm_deg
    variable gain_margin_goal 10.0
    variable supply_goal $::goals::supply_ua
    variable sigma_goal $::goals::offset_sigma_mv
    variable mean_goal $::goals::offset_mean_mv
    variable tables {}
    variable pi [expr {acos(-1)}]
    variable supply 3.3
    variable gds_density 1e-6
    variable cap_density 1e-6
    variable corner_temperature [concat {*}[lmap corner [config::corners] {list [dict get $corner name] [dict get $corner temp]}]]

    # every quad device keeps this share of its balance current over the input span
    variable conduction_goal 0.1
    variable input_span 0.2

    # Design choices; the defaults are the chosen design. A size or current
    # left empty is derived: the quad from the gm goal, the tail from delta,
    # a follower's source from its current, the mirror from its area and
    # overdrive, the degeneration from its voltage, and Rz from its list.
    # An empty gate_bypass leaves nc1 without its capacitor.
    variable defaults {
        quad pmos
        shifter two
        bypass a
        bias mirror
        load cascode
        degeneration 0.2
        degeneration_l 30.5
        quad_cascode diode
        compensation indirect
        vcm 0.9
        ibias 10e-6
        quad_size {w 48 l 3}
        gm_margin 1.0
        quad_area 80
        quad_l 2.5
        delta 0.175
        tail 100e-6
        follower_a {w 200 l 4}
        follower_a_source {w 4 l 10}
        follower_a_current ""
        follower_c {w 17 l 10}
        follower_c_source {w 4 l 10}
        follower_c_current ""
        bypass_a {w 29.5 l 29.5}
        bypass_c {w 30 l 30}
        mirror {w 139.2 l 3.5}
        mirror_area 480
        mirror_vov 0.2
        stage2_current 150e-6
        stage2 {w 10 l 0.5}
        mirror_cascode {w 40 l 1}
        quad_cascode_size {w 40 l 0.5}
        gate_bypass {w 18 l 18}
        cascode_diodes {10 20}
        cc {w 22.5 l 22.5}
        rz 36
        rz_list {15 20 25 30 35}
        rz_width 2
        bias_l 2
        constgm_r 20e3
        constgm_scale 1.0
    }
}

# tables

proc sizing::load_tables {path} {
    variable tables
    variable corners
    if {![file readable $path]} {
        error "device tables: cannot read $path"
    }
    set interp [interp create -safe]
    if {[catch {$interp invokehidden source $path} message]} {
        interp delete $interp
        error "device tables: $path does not parse: $message"
    }
    if {[catch {$interp eval {set device_summary}} summary]} {
        interp delete $interp
        error "device tables: $path sets no device_summary"
    }
    interp delete $interp
    set keys {kprime vt0 vt_vsb gm_id vov_square gds_id gds_vds vt_shift_l cgg_per_um2 cgs_per_um2 cgd_per_um cdb_per_um
        csb_per_um follower avt abeta dw_mm dl_mm}
    foreach corner $corners {
        foreach device {nmos pmos} {
            foreach key $keys {
                if {[catch {dict get $summary $corner $device $key} value]} {
                    error "device tables: $corner $device has no $key"
                }
                if {[llength [join $value]] == 0} {
                    error "device tables: $corner $device $key is empty"
                }
                if {$key ni {vt_vsb gm_id vov_square gds_id gds_vds vt_shift_l follower} && [llength $value] != 1} {
                    error "device tables: $corner $device $key holds more than one number"
                }
                foreach number [join $value] {
                    if {![string is double -strict $number]} {
                        error "device tables: $corner $device $key holds '$number'"
                    }
                }
            }
        }
        foreach {device key} {rppd rsheet rppd r_contacts cmim c_per_um2} {
            if {[catch {dict get $summary $corner $device $key} value]
                || ![string is double -strict $value]} {
                error "device tables: $corner $device has no usable $key"
            }
        }
    }
    set tables $summary
}

proc sizing::table {corner device key} {
    variable tables
    dict get $tables $corner $device $key
}

# piecewise-linear interpolation, clamped at the ends; log x where asked
proc sizing::interpolate {points x {column 1} {logx 0} {xcolumn 0}} {
    set xs {}
    set ys {}
    foreach point $points {
        lappend xs [lindex $point $xcolumn]
        lappend ys [lindex $point $column]
    }
    if {$logx} {
        set x [expr {log($x)}]
        set xs [lmap value $xs {expr {log($value)}}]
    }
    if {$x <= [lindex $xs 0]} { return [lindex $ys 0] }
    if {$x >= [lindex $xs end]} { return [lindex $ys end] }
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set x1 [lindex $xs $i]
        if {$x <= $x1} {
            set x0 [lindex $xs [expr {$i - 1}]]
            set y0 [lindex $ys [expr {$i - 1}]]
            set y1 [lindex $ys $i]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
}

# Current per square for an overdrive, and the inverse. Below the table the current
# falls on with the weak-inversion slope of its first two rows, so a device that is off
# never reads the table's least current. Above it the square law with K' carries on.
proc sizing::square_current {corner device vov} {
    set points [table $corner $device vov_square]
    set flipped [lmap point $points {list [lindex $point 1] [expr {log([lindex $point 0])}]}]
    lassign [lindex $flipped 0] v0 i0
    lassign [lindex $flipped 1] v1 i1
    lassign [lindex $points end] top_current top_vov
    if {$vov < $v0} {
        return [expr {exp($i0 + ($vov - $v0) * ($i1 - $i0) / ($v1 - $v0))}]
    }
    if {$vov > $top_vov} {
        return [expr {$top_current + [table $corner $device kprime] / 2 * ($vov * $vov - $top_vov * $top_vov)}]
    }
    return [expr {exp([interpolate $flipped $vov])}]
}

proc sizing::overdrive {corner device per_square} {
    interpolate [table $corner $device vov_square] $per_square 1 1
}

proc sizing::check_length {name l} {
    variable max_length
    if {![string is double -strict $l] || $l <= 0} {
        error "$name: length '$l' is no positive number"
    }
    if {$l > $max_length} {
        error "$name: L of $l um is above the models' $max_length um; draw it as a series stack"
    }
}

proc sizing::check_width {name w} {
    if {![string is double -strict $w] || $w < 0.15} {
        error "$name: width '$w' is below the kit's 0.15 um or no number"
    }
}

# Intrinsic capacitances of the channel as shares of Cgs in saturation, by the
# long-channel charge-sheet model with the drain charge partitioned 40/60 (Ward
# and Dutton). alpha = 1 - Vds/Vdsat is 0 in saturation and 1 at Vds = 0. The
# shares are Cgs, Cgd, the drain transcapacitance Cdg - Cgd, and Cdd - Cgd
# between drain and source.
proc sizing::channel_charges {alpha} {
    set a [expr {min(max(double($alpha), 0.0), 1.0)}]
    set total 1.5
    set gate_drain [expr {($a * $a + 2 * $a) / (1 + $a) ** 2}]
    set drain [expr {2 * (2 + 4 * $a + 6 * $a ** 2 + 3 * $a ** 3) / (15 * (1 + $a) ** 2)}]
    set slope [expr {2 * (8 * $a + 9 * $a ** 2 + 3 * $a ** 3) / (15 * (1 + $a) ** 3)}]
    list [expr {(1 + 2 * $a) / (1 + $a) ** 2}] $gate_drain \
        [expr {$total * ($drain + (1 - $a) * $slope) - $gate_drain}] \
        [expr {$total * $slope - $gate_drain}]
}

# small-signal parameters of one MOS at its operating point
proc sizing::mos {corner device w l current {vsb 0} {vds ""}} {
    check_length $device $l
    check_width $device $w
    set per_square [expr {$current / (double($w) / $l)}]
    set gm [expr {$current * [interpolate [table $corner $device gm_id] $per_square 2 1 1]}]
    set vt_points [table $corner $device vt_vsb]
    # the tables' threshold is at one length; shorter and longer devices shift it
    set vt [expr {[interpolate $vt_points $vsb] + [interpolate [table $corner $device vt_shift_l] $l]}]
    set eta [expr {([interpolate $vt_points [expr {$vsb + 0.25}]] - [interpolate $vt_points [expr {max($vsb - 0.25, 0)}]]) / (0.25 + min($vsb, 0.25))}]
    set vov [overdrive $corner $device $per_square]
    set vdsat [saturation_voltage $corner $device $vov $eta]
    if {$vds eq ""} {
        set gds [expr {$current * [interpolate [table $corner $device gds_id] $l]}]
    } else {
        set gds [expr {$current * [output_conductance $corner $device $l $vds $per_square]}]
    }

    # Intrinsic capacitances from the charge-sheet model, scaled to the table's
    # Cgs in saturation. In the square law's triode region alpha is r = gds/(gm
    # + gds), but a saturated device also has gds from its short channel and
    # no Cgd to go with it, so alpha is taken as r^2/(r + 0.07). That matches
    # the Cgd of the kit's model at the knee within about 30% (the mirror at
    # the hot corners, alpha near 0.1) and keeps saturated cascodes under 0.01.
    lassign [gate_share $corner $device $per_square] cgs_scale cgb_scale
    set cgs_saturated [expr {$cgs_scale * [table $corner $device cgs_per_um2] * $w * $l}]
    set ratio [expr {$gds / ($gm + $gds)}]
    lassign [channel_charges [expr {$ratio * $ratio / ($ratio + 0.07)}]] cgs_share cgd_share cm_share cds_share
    set cgs [expr {$cgs_share * $cgs_saturated}]
    set cgd [expr {$cgd_share * $cgs_saturated}]
    set cm [expr {$cm_share * $cgs_saturated}]
    dict create gm $gm gds $gds gmb [expr {$gm * $eta}] cm $cm cmb [expr {$eta * ($cm + $cgd)}] \
        cds [expr {$cds_share * $cgs_saturated}] \
        vgs [expr {$vt + $vov}] vov $vov vdsat $vdsat vds $vds \
        cgs $cgs \
        cgd [expr {$cgd + [table $corner $device cgd_per_um] * $w}] \
        cgb [expr {$cgb_scale * max(0, [table $corner $device cgg_per_um2] - [table $corner $device cgs_per_um2] - [table $corner $device cgd_per_um] / 2.0) * $w * $l}] \
        cdb [expr {[table $corner $device cdb_per_um] * $w}] \
        csb [expr {[table $corner $device csb_per_um] * $w + $eta * ($cgs + $cgd)}] \
        current $current w $w l $l
}

# The tables' gate capacitances are taken at 1 uA per square, near strong inversion.
# A device in weak inversion (follower a) has far less Cgs and more Cgb, so both are
# scaled by the charge-based long-channel model in saturation: with q the normalized
# inversion charge at the source, Cgs/(Cox W L) = q (2q + 3) / 3 (q + 1)^2 and Cgb goes
# with 1 - Cgs/(Cox W L). q comes from gm/Id, which is 1/(n UT (q + 1)).
proc sizing::gate_share {corner device per_square} {
    variable cap_density
    set points [table $corner $device gm_id]
    set top [lindex $points 0 2]
    set shares {}
    foreach density [list $per_square $cap_density] {
        set q [expr {max($top / [interpolate $points $density 2 1 1] - 1, 0.0)}]
        lappend shares [expr {$q * (2 * $q + 3) / (3 * ($q + 1) ** 2)}]
    }
    lassign $shares here table
    list [expr {$here / $table}] [expr {(1 - $here) / (1 - $table)}]
}

# strong inversion gives Vov/n with n = 1 + dVt/dVsb; it never falls below about 4 UT
proc sizing::saturation_voltage {corner device vov eta} {
    variable corner_temperature
    set thermal [expr {8.617333e-5 * ([dict get $corner_temperature $corner] + 273.15)}]
    expr {max($vov / (1 + $eta), 4 * $thermal)}
}

# gds/Id at a drain voltage. The table holds one current density, so gds/gm is
# read from it at the drain voltage scaled by the ratio of gm/Id, the device's
# over the table's: the knee then moves with the overdrive, and a device at a
# higher density has less gds/Id in saturation, as in the kit's model. Between
# the table's lengths log gds/Id is interpolated against log L.
proc sizing::output_conductance {corner device l vds per_square} {
    variable gds_density
    set points [table $corner $device gm_id]
    set scale [expr {[interpolate $points $per_square 2 1 1] / [interpolate $points $gds_density 2 1 1]}]
    set rows {}
    foreach entry [table $corner $device gds_vds] {
        lassign $entry length drain ratio
        dict lappend rows $length [list $drain $ratio]
    }
    set lengths [lsort -real [dict keys $rows]]
    set points [lmap length $lengths {
        list $length [expr {log([interpolate [lsort -real -index 0 [dict get $rows $length]] [expr {$vds * $scale}]])}]
    }]
    expr {exp([interpolate $points $l 1 1]) * $scale}
}

proc sizing::resistance {corner w l} {
    expr {[table $corner rppd rsheet] * $l / $w + [table $corner rppd r_contacts]}
}

proc sizing::load_name {choices} {
    set name [dict get $choices load]
    if {[dict get $choices degeneration] != 0} { append name _degenerated }
    return $name
}

proc sizing::other {device} {
    expr {$device eq "pmos" ? "nmos" : "pmos"}
}

# Vgs and gain of one level-shifting follower, read from the follower table at its
# current per square; the table belongs to 2 um devices, so Vgs moves with the Vt shift
# of L. Up to a decade below the table Vgs goes on with the log slope of its first two
# rows, as in weak inversion.
proc sizing::follower_vgs {corner device name w l current} {
    check_length $name $l
    check_width $name $w
    set points [table $corner $device follower]
    set per_square [expr {$current / (double($w) / $l)}]
    lassign [lindex $points 0] least vgs0 gain0
    lassign [lindex $points 1] next vgs1
    set most [lindex $points end 0]
    if {$per_square < $least / 10 || $per_square > $most} {
        error [format "%s: %.3g A per square is outside the follower table (%.3g to %.3g) and its decade below" \
            $name $per_square $least $most]
    }
    if {$per_square < $least} {
        set vgs [expr {$vgs0 + log($per_square / $least) * ($vgs1 - $vgs0) / log($next / $least)}]
        set gain $gain0
    } else {
        set vgs [interpolate $points $per_square 1 1]
        set gain [interpolate $points $per_square 2 1]
    }
    list [expr {$vgs + [interpolate [table $corner $device vt_shift_l] $l]}] $gain
}

# Vb between the gates of a and c at one corner, with both followers' Vgs and gains;
# with one shifter a and b take their inputs directly
proc sizing::level_shift {corner device shifter follower_a current_a follower_c current_c} {
    lassign [follower_vgs $corner $device follower_c [dict get $follower_c w] [dict get $follower_c l] $current_c] vgs_c gain_c
    set vgs_a 0.0
    set gain_a 1.0
    if {$shifter eq "two"} {
        lassign [follower_vgs $corner $device follower_a [dict get $follower_a w] [dict get $follower_a l] $current_a] vgs_a gain_a
    }
    dict create vb [expr {$vgs_c - $vgs_a}] vgs_a $vgs_a vgs_c $vgs_c gain_a $gain_a gain_c $gain_c
}

# square law of the quad

# delta, the overdrive of c and d at balance, for a tail of beta * [delta^2 + (delta + Vb)^2];
# below beta * Vb^2 c and d are off, and delta is how far they sit below threshold
proc sizing::balance_delta {beta vb tail} {
    set ratio [expr {double($tail) / $beta}]
    if {$ratio >= $vb * $vb} {
        return [expr {(-$vb + sqrt(2 * $ratio - $vb * $vb)) / 2}]
    }
    expr {sqrt($ratio) - $vb}
}

proc sizing::square_law {beta overdrive} {
    expr {$overdrive > 0 ? $beta / 2 * $overdrive * $overdrive : 0.0}
}

proc sizing::table_law {corner device squares overdrive} {
    expr {$squares * [square_current $corner $device $overdrive]}
}

# currents of the quad's devices for their gate overdrives: the common source moves
# all overdrives by one amount until the devices carry the tail
proc sizing::quad_currents {law overdrives tail} {
    set low [expr {-[tcl::mathfunc::max {*}$overdrives] - 1.0}]
    set high [expr {-[tcl::mathfunc::min {*}$overdrives] + 1.0}]
    set sum 0.0
    foreach overdrive $overdrives { set sum [expr {$sum + [{*}$law [expr {$overdrive + $high}]]}] }
    if {$sum < $tail} { error "quad: the devices cannot carry a tail of $tail A" }
    for {set i 0} {$i < 50} {incr i} {
        set shift [expr {($low + $high) / 2}]
        set sum 0.0
        foreach overdrive $overdrives { set sum [expr {$sum + [{*}$law [expr {$overdrive + $shift}]]}] }
        if {$sum > $tail} { set high $shift } else { set low $shift }
    }
    lmap overdrive $overdrives { {*}$law [expr {$overdrive + ($low + $high) / 2}] }
}

# the least current of a, b, c and d over a differential input of +-span, each as a
# share of its own balance current; a and c take +v/2, b and d -v/2
proc sizing::least_shares {law overdrives tail span {steps 20}} {
    set balance [quad_currents $law $overdrives $tail]
    set least [lrepeat 4 1e9]
    for {set i -$steps} {$i <= $steps} {incr i} {
        set half [expr {$span * $i / (2.0 * $steps)}]
        set driven [lmap overdrive $overdrives sign {1 -1 1 -1} { expr {$overdrive + $sign * $half} }]
        set currents [quad_currents $law $driven $tail]
        set least [lmap share $least current $currents base $balance {
            expr {min($share, $base > 0 ? $current / $base : 0.0)}
        }]
    }
    return $least
}

# the device of the least share; ties go to the first of a, b, c, d
proc sizing::least_device {shares} {
    set index 0
    foreach share $shares k {0 1 2 3} {
        if {$share < [lindex $shares $index]} { set index $k }
    }
    list [lindex {a b c d} $index] [lindex $shares $index]
}

# the bias diode of the quad's polarity is the unit that every current source copies
proc sizing::unit_role {device} {
    expr {$device eq "pmos" ? "bias_pdiode" : "bias_diode"}
}

# sizes from the choices

# A W and L given as a choice, as {w W l L}; MOS sizes also within the kit's limits
proc sizing::given_size {name value {mos 1}} {
    if {[catch {dict size $value}] || ![dict exists $value w] || ![dict exists $value l] || [dict size $value] != 2} {
        error "$name: '$value' is not {w W l L}"
    }
    foreach field {w l} {
        set side [dict get $value $field]
        if {![string is double -strict $side] || $side <= 0} {
            error "$name: $field '$side' is no positive number"
        }
    }
    if {$mos} {
        check_length $name [dict get $value l]
        check_width $name [dict get $value w]
    }
    return $value
}

# Current of a source mirrored from the bias unit, by W/L against the unit's
# W/L. The shift of Vt with L is ignored for the current, so a source longer
# than the unit reads a little high (4/10 gives 2 uA here, 1.88 uA in the
# transistor run at tt).
proc sizing::source_current {unit_current unit_w unit_l w l} {
    expr {$unit_current * (double($w) / $l) / (double($unit_w) / $unit_l)}
}

proc sizing::size {choices} {
    variable defaults
    variable corners
    variable pi
    variable ugf_goal
    set c [dict merge $defaults $choices]
    foreach key [dict keys $choices] {
        if {![dict exists $defaults $key]} {
            error "unknown choice '$key'"
        }
    }
    foreach {key allowed} {quad {pmos nmos} shifter {one two} bypass {0 a 1} bias {mirror constgm}
        load {cascode simple} compensation {indirect miller} quad_cascode {bias diode none}} {
        if {[dict get $c $key] ni $allowed} {
            error "$key '[dict get $c $key]' is none of: $allowed"
        }
    }
    if {[dict get $c compensation] eq "indirect" && [dict get $c load] ne "cascode"} {
        error "indirect compensation needs the cascoded load"
    }
    set quad [dict get $c quad]
    set mirror [other $quad]
    set shifter [dict get $c shifter]
    set bypass [dict get $c bypass]
    if {$bypass eq "a" && $shifter ne "two"} {
        error "bypass a needs follower a, which only two shifters have"
    }
    set delta [dict get $c delta]
    if {![string is double -strict $delta] || $delta < 0} {
        error "delta '$delta' is no number of 0 V or more"
    }
    set tail_choice [dict get $c tail]
    if {$tail_choice ne "" && (![string is double -strict $tail_choice] || $tail_choice <= 0)} {
        error "tail '$tail_choice' is no positive current"
    }
    set degeneration [dict get $c degeneration]
    if {![string is double -strict $degeneration] || $degeneration < 0} {
        error "degeneration '$degeneration' is no voltage of 0 V or more"
    }
    set degeneration_l [dict get $c degeneration_l]
    if {$degeneration_l ne ""} {
        if {$degeneration == 0} {
            error "degeneration_l '$degeneration_l' is given, but degeneration 0 leaves no resistor"
        }
        if {![string is double -strict $degeneration_l] || $degeneration_l <= 0} {
            error "degeneration_l '$degeneration_l' is no positive length"
        }
    }
    set rz_choice [dict get $c rz]
    if {$rz_choice ne "" && (![string is double -strict $rz_choice] || $rz_choice <= 0)} {
        error "rz '$rz_choice' is no positive length"
    }
    set l_bias [dict get $c bias_l]
    check_length bias $l_bias
    set bypasses {}
    if {$bypass ne "0" && $shifter eq "two"} { lappend bypasses bypass_a }
    if {$bypass eq "1"} { lappend bypasses bypass_c }
    foreach name $bypasses {
        given_size $name [dict get $c $name] 0
    }
    set followers [expr {$shifter eq "two" ? {follower_a follower_c} : {follower_c}}]
    foreach name $followers {
        given_size $name [dict get $c $name]
    }

    # every current source copies the bias unit of the quad's polarity
    set ibias [dict get $c ibias]
    set unit_current $ibias
    set unit_w 4.0

    # follower sources: a size, or a current on a source of the unit's L
    foreach name $followers {
        set source [dict get $c ${name}_source]
        set current [dict get $c ${name}_current]
        if {($source eq "") == ($current eq "")} {
            error "$name: give its source's size or its current, one of the two"
        }
        if {$source eq ""} {
            if {![string is double -strict $current] || $current <= 0} {
                error "${name}_current '$current' is no positive current"
            }
            set w [expr {round($unit_w * $current / $unit_current * 100) / 100.0}]
            set source [list w $w l $l_bias]
        }
        set ${name}_source [given_size ${name}_source $source]
        set ${name}_current [source_current $unit_current $unit_w $l_bias [dict get $source w] [dict get $source l]]
    }
    if {$shifter ne "two"} {
        set follower_a_current 0.0
    }

    # quad from gm = beta * Vb at the corner with the least K' * Vb; a follower
    # gain below 1 (an NMOS in the substrate) takes its share, the lesser gain of the two
    set cc_value [expr {[table tt cmim c_per_um2] * [dict get $c cc w] * [dict get $c cc l]}]
    set gm_goal [expr {2 * $pi * $ugf_goal * 1e6 * $cc_value * [dict get $c gm_margin]}]
    set worst ""
    set shifts {}
    foreach corner $corners {
        set shift [level_shift $corner $quad $shifter [dict get $c follower_a] $follower_a_current \
            [dict get $c follower_c] $follower_c_current]
        dict set shifts $corner $shift
        set vb [dict get $shift vb]
        if {$vb <= 0} {
            error [format "follower_c shifts %.3f V less than follower_a at %s, so c and d are the more driven pair" \
                [expr {-$vb}] $corner]
        }
        set gm_per_square [expr {[table $corner $quad kprime] * $vb * min([dict get $shift gain_a], [dict get $shift gain_c])}]
        if {$worst eq "" || $gm_per_square < $least} {
            set least $gm_per_square
            set worst $corner
        }
    }
    if {[dict get $c quad_size] ne ""} {
        given_size quad_size [dict get $c quad_size]
        set quad_w [dict get $c quad_size w]
        set quad_l [dict get $c quad_size l]
    } else {
        set ratio [expr {$gm_goal / $least}]
        set quad_l [dict get $c quad_l]
        set quad_w [expr {round($ratio * $quad_l * 10) / 10.0}]
        set area [dict get $c quad_area]
        if {$quad_w * $quad_l < $area} {
            set quad_l [expr {round(sqrt($area / $ratio) * 10) / 10.0}]
            set quad_w [expr {round($ratio * $quad_l * 10) / 10.0}]
        }
        check_length quad $quad_l
        check_width quad $quad_w
    }

    # tail: delta is the least overdrive of c and d at balance over the corners,
    # so the tail is the greatest beta * [delta^2 + (delta + Vb)^2]
    set tail_current 0.0
    foreach corner $corners {
        set beta [expr {[table $corner $quad kprime] * $quad_w / $quad_l}]
        set vb [dict get $shifts $corner vb]
        set tail_current [expr {max($tail_current, $beta * ($delta * $delta + ($delta + $vb) ** 2))}]
    }

    # the tail and the second stage are whole units, the tail rounded up to keep delta
    if {$tail_choice eq ""} {
        set tail_units [expr {max(1, int(ceil($tail_current / $unit_current - 1e-6)))}]
    } else {
        set tail_units [expr {max(1, round($tail_choice / $unit_current))}]
    }
    set tail_current [expr {$tail_units * $unit_current}]
    set stage2_units [expr {max(1, round([dict get $c stage2_current] / $unit_current))}]

    # mirror area and overdrive at tt
    if {[dict get $c mirror] ne ""} {
        given_size mirror [dict get $c mirror]
        set mirror_w [dict get $c mirror w]
        set mirror_l [dict get $c mirror l]
    } else {
        set mirror_beta [expr {2 * $tail_current / pow([dict get $c mirror_vov], 2)}]
        set mirror_ratio [expr {$mirror_beta / [table tt $mirror kprime]}]
        set mirror_l [expr {round(sqrt([dict get $c mirror_area] / $mirror_ratio) * 10) / 10.0}]
        check_length mirror $mirror_l
        set mirror_w [expr {round($mirror_ratio * $mirror_l * 10) / 10.0}]
    }

    # degeneration on rppd 4 um wide
    set rppd_w 4.0
    if {$degeneration_l ne ""} {
        set rppd_l $degeneration_l
    } else {
        set degeneration_r [expr {$degeneration / $tail_current}]
        set rppd_l [expr {max(0.5, round(($degeneration_r - [table tt rppd r_contacts]) / [table tt rppd rsheet] * $rppd_w * 10) / 10.0)}]
    }

    # the unit diode has the quad's polarity, the other diode is 10/4
    set unit_diode [list w $unit_w l $l_bias]
    set other_diode {w 10 l 4}
    if {$quad eq "pmos"} {
        set nmos_diode $other_diode
        set pmos_diode $unit_diode
    } else {
        set nmos_diode $unit_diode
        set pmos_diode $other_diode
    }

    foreach name {stage2 mirror_cascode quad_cascode_size} {
        given_size $name [dict get $c $name]
    }
    given_size cc [dict get $c cc] 0
    set gate_bypass [dict get $c gate_bypass]
    if {$gate_bypass ne ""} {
        given_size gate_bypass $gate_bypass 0
    }
    set cascode_diodes [dict get $c cascode_diodes]
    if {[llength $cascode_diodes] != 2} {
        error "cascode_diodes '$cascode_diodes' is not two widths"
    }
    foreach w $cascode_diodes {
        check_width cascode_diodes $w
    }

    set sizes [dict create \
        topology [list quad $quad shifter $shifter bypass $bypass quad_cascode [dict get $c quad_cascode] \
            load [load_name $c] compensation [dict get $c compensation] bias [dict get $c bias]] \
        vcm [dict get $c vcm] ibias $ibias \
        bias_diode [list device nmos {*}$nmos_diode] \
        bias_mirror [list device nmos {*}$nmos_diode] \
        bias_pdiode [list device pmos {*}$pmos_diode] \
        cascode_source [list device $quad w $unit_w l $l_bias] \
        cascode_diode1 [list device $mirror w [lindex $cascode_diodes 0] l 1] \
        cascode_diode2 [list device $mirror w [lindex $cascode_diodes 1] l 1] \
        tail [list device $quad w [expr {$unit_w * $tail_units}] l $l_bias] \
        quad [list device $quad w $quad_w l $quad_l]]
    foreach name $followers {
        dict set sizes $name [list device $quad {*}[dict get $c $name]]
        dict set sizes ${name}_source [list device $quad {*}[set ${name}_source]]
    }
    foreach name $bypasses {
        dict set sizes $name [list device cmim {*}[dict get $c $name]]
    }
    dict set sizes quad_cascode [list device $quad {*}[dict get $c quad_cascode_size]]
    if {$gate_bypass ne ""} {
        dict set sizes gate_bypass [list device cmim {*}$gate_bypass]
    }
    dict set sizes mirror [list device $mirror w $mirror_w l $mirror_l]
    dict set sizes mirror_cascode [list device $mirror {*}[dict get $c mirror_cascode]]
    dict set sizes degeneration [list device rppd w $rppd_w l $rppd_l]
    dict set sizes stage2 [list device $mirror {*}[dict get $c stage2]]
    dict set sizes stage2_load [list device $quad w [expr {$unit_w * $stage2_units}] l $l_bias]
    dict set sizes cc [list device cmim {*}[dict get $c cc]]
    set rz_l [expr {$rz_choice ne "" ? $rz_choice : [lindex [dict get $c rz_list] 0]}]
    dict set sizes rz [list device rppd w [dict get $c rz_width] l $rz_l]
    dict set c gm_corner $worst
    return [list $sizes $c]
}

# operating point at one corner

proc sizing::operating_point {sizes choices corner} {
    variable supply
    set quad_device [dict get $sizes quad device]
    set mirror_device [other $quad_device]
    set shifter [dict get $sizes topology shifter]
    set ibias [dict get $sizes ibias]

    # bias units: the diode pair is equal, so the unit carries ibias
    set unit $ibias
    if {[dict get $choices bias] eq "constgm"} {
        # beta-multiplier with K = 4 on an rppd resistor, scaled to ibias at tt
        set r_tt [dict get $choices constgm_r]
        set r [expr {$r_tt * [table $corner rppd rsheet] / [table tt rppd rsheet]}]
        set k_ratio [expr {[table $corner $mirror_device kprime] / [table tt $mirror_device kprime]}]
        # constgm_scale below 1 stands for a larger resistor, which lowers every current by that factor
        set unit [expr {[dict get $choices constgm_scale] * $ibias / ($k_ratio * pow($r / $r_tt, 2))}]
    }
    set unit_w [dict get $sizes [unit_role $quad_device] w]
    set unit_l [dict get $sizes [unit_role $quad_device] l]
    set current(follower_a_source) 0.0
    set sources {tail follower_c_source stage2_load cascode_source}
    if {$shifter eq "two"} { lappend sources follower_a_source }
    foreach name $sources {
        set current($name) [source_current $unit $unit_w $unit_l [dict get $sizes $name w] [dict get $sizes $name l]]
    }

    # followers
    set follower_a [expr {$shifter eq "two" ? [dict get $sizes follower_a] : {}}]
    set shift [level_shift $corner $quad_device $shifter $follower_a $current(follower_a_source) \
        [dict get $sizes follower_c] $current(follower_c_source)]
    set vb [dict get $shift vb]

    # quad: bisection on the overdrive of a and b
    set qw [dict get $sizes quad w]
    set ql [dict get $sizes quad l]
    set squares [expr {double($qw) / $ql}]
    set low -0.3
    set high 2.0
    for {set i 0} {$i < 60} {incr i} {
        set vov [expr {($low + $high) / 2}]
        set total [expr {2 * $squares * ([square_current $corner $quad_device $vov]
            + [square_current $corner $quad_device [expr {$vov - $vb}]])}]
        if {$total > $current(tail)} { set high $vov } else { set low $vov }
    }
    set ia [expr {$squares * [square_current $corner $quad_device $vov]}]
    set ic [expr {$current(tail) / 2 - $ia}]
    set ic [expr {max($ic, 1e-12)}]

    # node voltages: mirror-side nodes from the mirror's rail, quad-side nodes from the quad's rail
    set it $current(tail)
    set i2 $current(stage2_load)
    set unit_c $current(cascode_source)
    set input [expr {$quad_device eq "pmos" ? [dict get $sizes vcm] : $supply - [dict get $sizes vcm]}]
    set degeneration_r [resistance $corner [dict get $sizes degeneration w] [dict get $sizes degeneration l]]
    if {[dict get $choices degeneration] == 0} { set degeneration_r 0 }
    set vd [expr {$it * $degeneration_r}]
    set nmos_diode [dict get [mos $corner nmos [dict get $sizes bias_diode w] [dict get $sizes bias_diode l] $unit] vgs]
    set pmos_diode [dict get [mos $corner pmos [dict get $sizes bias_pdiode w] [dict get $sizes bias_pdiode l] $unit] vgs]
    set nc1 [dict get [mos $corner $mirror_device [dict get $sizes cascode_diode2 w] [dict get $sizes cascode_diode2 l] $unit_c] vgs]

    # quad cascode gate, from the mirror's rail: the bias diode of the other
    # polarity, or nc1 on the lower cascode diode
    set quad_cascode [dict get $choices quad_cascode]
    set cascode_gate [expr {$quad_device eq "pmos" ? $nmos_diode : $pmos_diode}]
    if {$quad_cascode eq "diode"} { set cascode_gate $nc1 }
    set vbnc [expr {$nc1 + [dict get [mos $corner $mirror_device [dict get $sizes cascode_diode1 w] [dict get $sizes cascode_diode1 l] $unit_c $nc1] vgs]}]
    set vx [expr {[dict get [mos $corner $mirror_device [dict get $sizes mirror w] [dict get $sizes mirror l] $it $vd] vgs] + $vd}]
    set vy [dict get [mos $corner $mirror_device [dict get $sizes stage2 w] [dict get $sizes stage2 l] $i2] vgs]
    set v1 $vx
    if {[dict get $choices load] eq "cascode"} {
        set v1 [expr {$vbnc - 0.9}]
        for {set i 0} {$i < 4} {incr i} {
            set v1 [expr {$vbnc - [dict get [mos $corner $mirror_device [dict get $sizes mirror_cascode w] [dict get $sizes mirror_cascode l] $it $v1] vgs]}]
        }
    }

    # the quad's source sits a follower a and a quad Vgs from the input; an NMOS
    # quad and its cascodes stand in the substrate, so their Vsb is their source voltage
    set body 0.0
    set passes [expr {$quad_device eq "pmos" ? 1 : 3}]
    for {set pass 0} {$pass < $passes} {incr pass} {
        set a [mos $corner $quad_device $qw $ql $ia $body]
        set vs [expr {$supply - $input - [dict get $shift vgs_a] - [dict get $a vgs]}]
        if {$quad_device eq "nmos"} { set body [expr {max($vs, 0.0)}] }
    }
    set v0 [expr {$supply - $vx}]
    set cascode_body 0.0
    if {$quad_cascode ne "none"} {
        for {set pass 0} {$pass < $passes} {incr pass} {
            set v0 [expr {$supply - $cascode_gate - [dict get [mos $corner $quad_device [dict get $sizes quad_cascode w] [dict get $sizes quad_cascode l] $it $cascode_body] vgs]}]
            if {$quad_device eq "nmos"} { set cascode_body [expr {max($v0, 0.0)}] }
        }
    }

    # devices at their drain voltages
    set a [mos $corner $quad_device $qw $ql $ia $body [expr {$v0 - $vs}]]
    set c [mos $corner $quad_device $qw $ql $ic $body [expr {$v0 - $vs}]]
    set gm1 [expr {[dict get $a gm] * [dict get $shift gain_a] - [dict get $c gm] * [dict get $shift gain_c]}]
    set tail [mos $corner $quad_device [dict get $sizes tail w] [dict get $sizes tail l] $it 0 $vs]

    # followers: drains on the mirror's rail, sources fed from the quad's rail
    set followers [expr {$shifter eq "two" ? {a c} : {c}}]
    set margins [dict create quad_a $a quad_c $c tail $tail]
    foreach side $followers {
        set vgs [dict get $shift vgs_$side]
        set vsb [expr {$quad_device eq "pmos" ? 0.0 : max($supply - $input - $vgs, 0.0)}]
        set follower($side) [mos $corner $quad_device [dict get $sizes follower_$side w] [dict get $sizes follower_$side l] \
            $current(follower_${side}_source) $vsb [expr {$input + $vgs}]]
        set source($side) [mos $corner $quad_device [dict get $sizes follower_${side}_source w] [dict get $sizes follower_${side}_source l] \
            $current(follower_${side}_source) 0 [expr {$supply - $input - $vgs}]]
        dict set margins follower_$side $follower($side)
        dict set margins follower_${side}_source $source($side)
    }
    foreach side {x y} drain [list $vx $vy] {
        set low [expr {[dict get $choices load] eq "cascode" ? $v1 : $drain}]
        set m_$side [mos $corner $mirror_device [dict get $sizes mirror w] [dict get $sizes mirror l] $it $vd [expr {$low - $vd}]]
        set mc_$side [mos $corner $mirror_device [dict get $sizes mirror_cascode w] [dict get $sizes mirror_cascode l] $it $v1 [expr {$drain - $v1}]]
        set pc_$side [mos $corner $quad_device [dict get $sizes quad_cascode w] [dict get $sizes quad_cascode l] $it $cascode_body [expr {$supply - $drain - $v0}]]
    }
    set m2 [mos $corner $mirror_device [dict get $sizes stage2 w] [dict get $sizes stage2 l] $i2 0 $input]
    set load2 [mos $corner $quad_device [dict get $sizes stage2_load w] [dict get $sizes stage2_load l] $i2 0 [expr {$supply - $input}]]

    # bias devices
    set bias [dict create \
        bias_diode [mos $corner nmos [dict get $sizes bias_diode w] [dict get $sizes bias_diode l] $unit 0 $nmos_diode] \
        bias_mirror [mos $corner nmos [dict get $sizes bias_mirror w] [dict get $sizes bias_mirror l] $unit 0 [expr {$supply - $pmos_diode}]] \
        bias_pdiode [mos $corner pmos [dict get $sizes bias_pdiode w] [dict get $sizes bias_pdiode l] $unit 0 $pmos_diode] \
        cascode_source [mos $corner $quad_device [dict get $sizes cascode_source w] [dict get $sizes cascode_source l] $unit_c 0 [expr {$supply - $vbnc}]] \
        cascode_diode1 [mos $corner $mirror_device [dict get $sizes cascode_diode1 w] [dict get $sizes cascode_diode1 l] $unit_c $nc1 [expr {$vbnc - $nc1}]] \
        cascode_diode2 [mos $corner $mirror_device [dict get $sizes cascode_diode2 w] [dict get $sizes cascode_diode2 l] $unit_c 0 $nc1]]

    # saturation margin, Vds - Vdsat, of the devices in the signal path
    dict set margins mirror_x $m_x
    dict set margins mirror_y $m_y
    dict set margins stage2 $m2
    dict set margins stage2_load $load2
    if {[dict get $choices load] eq "cascode"} {
        dict set margins mirror_cascode_x $mc_x
        dict set margins mirror_cascode_y $mc_y
    }
    if {$quad_cascode ne "none"} {
        dict set margins quad_cascode_x $pc_x
        dict set margins quad_cascode_y $pc_y
    }
    lassign [least_saturation $margins] least least_device

    set idd [expr {2 * $ibias + $current(cascode_source) + 2 * $it + $i2
        + 4 * ($current(follower_a_source) + $current(follower_c_source))}]
    if {[dict get $choices bias] eq "constgm"} {
        set idd [expr {$idd - $ibias + 2 * $unit}]
    }

    set op [dict create vb $vb shift $shift a $a c $c ia $ia ic $ic gm1 $gm1 it $it \
        rd $degeneration_r mirror $m_x mirror_y $m_y mirror_cascode $mc_x mirror_cascode_y $mc_y \
        quad_cascode $pc_x quad_cascode_y $pc_y stage2 $m2 bias $bias \
        tail $tail load2 $load2 vx $vx vy $vy idd $idd \
        margin $least margin_device $least_device \
        cc [expr {[table $corner cmim c_per_um2] * [dict get $sizes cc w] * [dict get $sizes cc l]}] \
        rz [resistance $corner [dict get $sizes rz w] [dict get $sizes rz l]] \
        ic_over_ia [expr {$ic / $ia}] vov_a $vov \
        x0_v [expr {$quad_device eq "pmos" ? $supply - $v0 : $v0}]]
    if {[dict exists $sizes gate_bypass]} {
        dict set op gate_bypass [expr {[table $corner cmim c_per_um2] * [dict get $sizes gate_bypass w] * [dict get $sizes gate_bypass l]}]
    }
    foreach side $followers {
        dict set op follower_$side $follower($side)
        dict set op source_$side $source($side)
        if {[dict exists $sizes bypass_$side]} {
            dict set op bypass_$side [expr {[table $corner cmim c_per_um2] * [dict get $sizes bypass_$side w] * [dict get $sizes bypass_$side l]}]
        }
    }
    return $op
}

# the least Vds - Vdsat of a dict of devices, and its device; ties go to the first listed
proc sizing::least_saturation {devices} {
    set least ""
    dict for {name device} $devices {
        set margin [expr {[dict get $device vds] - [dict get $device vdsat]}]
        if {$least eq "" || $margin < $least} {
            set least $margin
            set least_device $name
        }
    }
    if {$least eq ""} { error "saturation margin: no devices" }
    list $least $least_device
}

# nodal model: complex admittance matrix, solved by Gauss elimination

proc sizing::stamp {name a b g c} {
    upvar 1 $name matrix
    foreach {node sign} [list $a 1 $b -1] {
        if {$node eq "gnd"} continue
        foreach {other osign} [list $a 1 $b -1] {
            if {$other eq "gnd"} continue
            dict set matrix $node $other [lmap part [dict_or_zero $matrix $node $other] add [list $g $c] {
                expr {$part + $sign * $osign * $add}
            }]
        }
    }
}

# transconductance: current (gm - s cm) * (vp - vm) leaves node d and enters node s
proc sizing::stamp_vccs {name d s p m gm {cm 0}} {
    upvar 1 $name matrix
    foreach {node sign} [list $d 1 $s -1] {
        if {$node eq "gnd"} continue
        foreach {control csign} [list $p 1 $m -1] {
            if {$control eq "gnd"} continue
            dict set matrix $node $control [lmap part [dict_or_zero $matrix $node $control] add [list [expr {$sign * $csign * $gm}] [expr {-$sign * $csign * $cm}]] {
                expr {$part + $add}
            }]
        }
    }
}

proc sizing::dict_or_zero {matrix row column} {
    if {[dict exists $matrix $row $column]} {
        return [dict get $matrix $row $column]
    }
    return {0.0 0.0}
}

proc sizing::stamp_mos {name parameters d g s b} {
    upvar 1 $name matrix
    stamp_vccs matrix $d $s $g $s [dict get $parameters gm] [dict get $parameters cm]
    if {$b ne $s} {
        stamp_vccs matrix $d $s $b $s [dict get $parameters gmb] [dict get $parameters cmb]
    }
    stamp matrix $d $s [dict get $parameters gds] [dict get $parameters cds]
    stamp matrix $g $s 0 [dict get $parameters cgs]
    stamp matrix $g $d 0 [dict get $parameters cgd]
    stamp matrix $d $b 0 [dict get $parameters cdb]
    stamp matrix $g $b 0 [dict get $parameters cgb]
    if {$b ne $s} {
        stamp matrix $s $b 0 [dict get $parameters csb]
    }
}

# the DDA with its inputs as given: a number drives the input, "out" ties it to the
# output, and "inject" puts a source of 1 V between the output and the input
proc sizing::network {op sizes choices inputs} {
    variable load_pf
    set matrix {}
    set alias {}
    if {[dict get $choices quad_cascode] eq "none"} {
        dict set alias x0 x
        dict set alias y0 y
    }
    if {[dict get $choices load] ne "cascode"} {
        dict set alias x1 x
        dict set alias y1 y
    }
    if {[dict get $choices degeneration] == 0} {
        dict set alias xs gnd
        dict set alias ys gnd
    }

    # the constant-gm reference is not modelled, so its lines stay at AC ground
    set biased [expr {[dict get $choices bias] eq "mirror"}]
    if {!$biased} {
        foreach node {vbp vbnc nc1 ib} { dict set alias $node gnd }
    }
    set sources {}
    foreach input {vpp vpn vnp vnn} {
        set value [dict get $inputs $input]
        if {$value eq "out"} {
            dict set alias $input out
        } elseif {$value eq "inject"} {
            lappend sources [list $input out 1.0]
        } else {
            dict set alias $input in_$input
        }
    }
    foreach node {s1 s2 x0 y0 x y x1 y1 xs ys out cz vbp vbnc nc1 ib vpp vpn vnp vnn} {
        set at($node) [expr {[dict exists $alias $node] ? [dict get $alias $node] : $node}]
    }

    # tails, followers and current sources hang on the quad's source line, and the
    # quad cascodes' gates on the other diode
    set quad_pmos [expr {[dict get $sizes quad device] eq "pmos"}]
    set source_line [expr {$quad_pmos ? $at(vbp) : $at(ib)}]
    set gate_line [expr {$quad_pmos ? $at(ib) : $at(vbp)}]
    if {[dict get $choices quad_cascode] eq "diode"} { set gate_line $at(nc1) }
    set two [expr {[dict get $sizes topology shifter] eq "two"}]

    # transconductors: a and b see their inputs through follower a (or directly),
    # c and d through follower c
    set followers {}
    foreach {index vp vn s da db dc dd} [list \
        1 $at(vpp) $at(vpn) $at(s1) $at(y0) $at(x0) $at(x0) $at(y0) \
        2 $at(vnp) $at(vnn) $at(s2) $at(x0) $at(y0) $at(y0) $at(x0)] {
        set gates {}
        foreach input [list $vp $vn] side {p n} {
            set shifted {}
            foreach kind {a c} {
                if {$kind eq "a" && !$two} {
                    lappend shifted $input
                    continue
                }
                set node f$kind$side$index
                lappend followers $node
                stamp_mos matrix [dict get $op follower_$kind] gnd $input $node [expr {$quad_pmos ? $node : "gnd"}]
                stamp_mos matrix [dict get $op source_$kind] $node $source_line gnd gnd
                if {[dict exists $op bypass_$kind]} {
                    stamp matrix $node $input 0 [dict get $op bypass_$kind]
                }
                lappend shifted $node
            }
            dict set gates $side $shifted
        }
        lassign [dict get $gates p] ga gc
        lassign [dict get $gates n] gb gd
        set bulk [expr {$quad_pmos ? $s : "gnd"}]
        stamp_mos matrix [dict get $op a] $da $ga $s $bulk
        stamp_mos matrix [dict get $op a] $db $gb $s $bulk
        stamp_mos matrix [dict get $op c] $dc $gc $s $bulk
        stamp_mos matrix [dict get $op c] $dd $gd $s $bulk
        stamp_mos matrix [dict get $op tail] $s $source_line gnd gnd
    }

    # load, one parameter set a side
    if {[dict get $choices quad_cascode] ne "none"} {
        set bulk_x [expr {$quad_pmos ? $at(x0) : "gnd"}]
        set bulk_y [expr {$quad_pmos ? $at(y0) : "gnd"}]
        stamp_mos matrix [dict get $op quad_cascode] $at(x) $gate_line $at(x0) $bulk_x
        stamp_mos matrix [dict get $op quad_cascode_y] $at(y) $gate_line $at(y0) $bulk_y
    }
    if {[dict get $choices load] eq "cascode"} {
        stamp_mos matrix [dict get $op mirror_cascode] $at(x) $at(vbnc) $at(x1) gnd
        stamp_mos matrix [dict get $op mirror_cascode_y] $at(y) $at(vbnc) $at(y1) gnd
    }
    stamp_mos matrix [dict get $op mirror] $at(x1) $at(x) $at(xs) gnd
    stamp_mos matrix [dict get $op mirror_y] $at(y1) $at(x) $at(ys) gnd
    if {[dict get $choices degeneration] != 0} {
        stamp matrix $at(xs) gnd [expr {1.0 / [dict get $op rd]}] 0
        stamp matrix $at(ys) gnd [expr {1.0 / [dict get $op rd]}] 0
    }

    # second stage and compensation
    stamp_mos matrix [dict get $op stage2] $at(out) $at(y) gnd gnd
    stamp_mos matrix [dict get $op load2] $at(out) $source_line gnd gnd
    stamp matrix $at(out) gnd 0 [expr {$load_pf * 1e-12}]
    stamp matrix $at(out) $at(cz) 0 [dict get $op cc]
    set target [expr {[dict get $choices compensation] eq "indirect" ? $at(y1) : $at(y)}]
    stamp matrix $at(cz) $target [expr {1.0 / [dict get $op rz]}] 0

    # bias lines: ibias comes from an ideal source, so its node has no other path
    if {$biased} {
        set bias [dict get $op bias]
        stamp_mos matrix [dict get $bias bias_diode] $at(ib) $at(ib) gnd gnd
        stamp_mos matrix [dict get $bias bias_mirror] $at(vbp) $at(ib) gnd gnd
        stamp_mos matrix [dict get $bias bias_pdiode] $at(vbp) $at(vbp) gnd gnd
        stamp_mos matrix [dict get $bias cascode_source] $at(vbnc) $source_line gnd gnd
        stamp_mos matrix [dict get $bias cascode_diode1] $at(vbnc) $at(vbnc) $at(nc1) gnd
        stamp_mos matrix [dict get $bias cascode_diode2] $at(nc1) $at(nc1) gnd gnd
    }
    if {[dict exists $op gate_bypass]} {
        stamp matrix $at(nc1) gnd 0 [dict get $op gate_bypass]
    }

    # unknowns are the nodes left after the aliases; driven inputs move to the right side
    set unknowns {}
    foreach node [concat $followers [lmap node {s1 s2 x0 y0 x y x1 y1 xs ys out cz vbp vbnc nc1 ib} {set at($node)}]] {
        if {$node ne "gnd" && $node ni $unknowns} { lappend unknowns $node }
    }
    foreach source $sources {
        lappend unknowns [lindex $source 0]
    }
    set drives {}
    foreach input {vpp vpn vnp vnn} {
        set value [dict get $inputs $input]
        if {$value ni {out inject}} { dict set drives in_$input $value }
    }
    return [list $matrix $unknowns $drives $sources {}]
}

# The same network with the injected voltage at 0 V and 1 A driven into out,
# for the current half of the double injection
proc sizing::current_injection {network} {
    lassign $network matrix unknowns drives sources
    set sources [lmap source $sources {lreplace $source 2 2 0.0}]
    list $matrix $unknowns $drives $sources {out 1.0}
}

# Node voltages of the network at one frequency, by modified nodal analysis,
# then the current of each voltage source from its plus node into the source
proc sizing::solve {network frequency} {
    variable pi
    lassign $network matrix unknowns drives sources injections
    set omega [expr {2 * $pi * $frequency}]
    set nodes [llength $unknowns]
    set n [expr {$nodes + [llength $sources]}]
    set rows {}
    foreach row $unknowns {
        set line {}
        foreach column $unknowns {
            lassign [dict_or_zero $matrix $row $column] g c
            lappend line $g [expr {$omega * $c}]
        }
        foreach source $sources {
            lassign $source plus minus
            lappend line [expr {$row eq $plus ? 1.0 : ($row eq $minus ? -1.0 : 0.0)}] 0.0
        }
        set re 0.0
        set im 0.0
        dict for {input value} $drives {
            lassign [dict_or_zero $matrix $row $input] g c
            set re [expr {$re - $g * $value}]
            set im [expr {$im - $omega * $c * $value}]
        }
        if {[dict exists $injections $row]} {
            set re [expr {$re + [dict get $injections $row]}]
        }
        lappend line $re $im
        lappend rows $line
    }
    foreach source $sources {
        lassign $source plus minus value
        set line {}
        foreach column $unknowns {
            lappend line [expr {$column eq $plus ? 1.0 : ($column eq $minus ? -1.0 : 0.0)}] 0.0
        }
        foreach other $sources { lappend line 0.0 0.0 }
        lappend line $value 0.0
        lappend rows $line
    }

    # elimination with partial pivoting
    for {set k 0} {$k < $n} {incr k} {
        set best $k
        set size -1
        for {set i $k} {$i < $n} {incr i} {
            set row [lindex $rows $i]
            set magnitude [expr {hypot([lindex $row [expr {2 * $k}]], [lindex $row [expr {2 * $k + 1}]])}]
            if {$magnitude > $size} { set size $magnitude; set best $i }
        }
        if {$size == 0} { error "model: singular network at node [lindex $unknowns $k]" }
        if {$best != $k} {
            set swap [lindex $rows $k]
            lset rows $k [lindex $rows $best]
            lset rows $best $swap
        }
        set pivot [lindex $rows $k]
        set pr [lindex $pivot [expr {2 * $k}]]
        set pi_ [lindex $pivot [expr {2 * $k + 1}]]
        set denominator [expr {$pr * $pr + $pi_ * $pi_}]
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set row [lindex $rows $i]
            set ar [lindex $row [expr {2 * $k}]]
            set ai [lindex $row [expr {2 * $k + 1}]]
            if {$ar == 0 && $ai == 0} continue
            set fr [expr {($ar * $pr + $ai * $pi_) / $denominator}]
            set fi [expr {($ai * $pr - $ar * $pi_) / $denominator}]
            for {set j [expr {2 * $k}]} {$j < 2 * $n + 2} {incr j 2} {
                set br [lindex $pivot $j]
                set bi [lindex $pivot [expr {$j + 1}]]
                lset row $j [expr {[lindex $row $j] - ($fr * $br - $fi * $bi)}]
                lset row [expr {$j + 1}] [expr {[lindex $row [expr {$j + 1}]] - ($fr * $bi + $fi * $br)}]
            }
            lset rows $i $row
        }
    }

    # back substitution
    set solution [lrepeat $n {0.0 0.0}]
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} {
        set row [lindex $rows $k]
        set re [lindex $row [expr {2 * $n}]]
        set im [lindex $row [expr {2 * $n + 1}]]
        for {set j [expr {$k + 1}]} {$j < $n} {incr j} {
            lassign [lindex $solution $j] xr xi
            set ar [lindex $row [expr {2 * $j}]]
            set ai [lindex $row [expr {2 * $j + 1}]]
            set re [expr {$re - ($ar * $xr - $ai * $xi)}]
            set im [expr {$im - ($ar * $xi + $ai * $xr)}]
        }
        set pr [lindex $row [expr {2 * $k}]]
        set pi_ [lindex $row [expr {2 * $k + 1}]]
        set denominator [expr {$pr * $pr + $pi_ * $pi_}]
        lset solution $k [list [expr {($re * $pr + $im * $pi_) / $denominator}] [expr {($im * $pr - $re * $pi_) / $denominator}]]
    }
    return $solution
}

proc sizing::node_voltage {network solution node} {
    set index [lsearch -exact [lindex $network 1] $node]
    if {$index < 0} { error "model: no node $node" }
    lindex $solution $index
}

# complex arithmetic on {re im} pairs
proc sizing::complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc sizing::complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $denominator}] [expr {($ai * $br - $ar * $bi) / $denominator}]
}

# Loop gain of the follower by double injection at the break between vnp and
# out, as the bench takes it: Tv = -v(out) / v(vnp) with 1 V in series, Ti =
# (1 - ix) / ix with 1 A into out, of which ix flows on into vnp, and T =
# (Tv Ti - 1) / (Tv + Ti + 2). Tv alone reads a floor near -31 dB above
# 300 MHz, the share of the injected voltage that the input capacitance of vnp
# draws through the load, and that floor hid the gain margin.
proc sizing::loop_gain {network frequency} {
    set solution [solve $network $frequency]
    set voltage [complex_divide [node_voltage $network $solution out] [node_voltage $network $solution vnp]]
    set voltage [list [expr {-[lindex $voltage 0]}] [expr {-[lindex $voltage 1]}]]

    set current_network [current_injection $network]
    set solution [solve $current_network $frequency]
    lassign [lindex $solution [llength [lindex $network 1]]] branch_re branch_im
    set share [list [expr {-$branch_re}] [expr {-$branch_im}]]
    set current [complex_divide [list [expr {1 - [lindex $share 0]}] [expr {-[lindex $share 1]}]] $share]

    lassign [complex_multiply $voltage $current] pr pi_
    lassign $voltage vr vi
    lassign $current cr ci
    complex_divide [list [expr {$pr - 1}] $pi_] [list [expr {$vr + $cr + 2}] [expr {$vi + $ci}]]
}

proc sizing::loop_figures {op sizes choices} {
    variable pi
    set network [network $op $sizes $choices {vpp 0 vpn 0 vnp inject vnn 0}]
    lassign [loop_gain $network 1e3] re im
    set dc_gain [expr {20 * log10(hypot($re, $im))}]

    # first 0 dB crossing: scan 10 points a decade, then bisect
    set previous 1e3
    set found 0
    for {set step 1} {$step <= 60} {incr step} {
        set frequency [expr {1e3 * pow(10, $step / 10.0)}]
        lassign [loop_gain $network $frequency] re im
        if {hypot($re, $im) < 1} { set found 1; break }
        set previous $frequency
    }
    if {!$found} { error "model: the loop gain never falls below 0 dB" }
    set low $previous
    set high $frequency
    for {set i 0} {$i < 30} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        lassign [loop_gain $network $middle] re im
        if {hypot($re, $im) < 1} { set high $middle } else { set low $middle }
    }
    lassign [loop_gain $network $high] re im
    set phase [expr {atan2($im, $re) * 180 / $pi}]
    set figures [dict create dc_gain_db $dc_gain ugf_mhz [expr {$high / 1e6}] \
        pm_deg [expr {180 + $phase - ($phase > 0 ? 360 : 0)}]]
    dict merge $figures [gain_margin $network]
}

# gain margin where the unwrapped phase first reaches -180 degrees (found by
# bisection between the scan points), and the
# highest loop gain above 1 MHz past the first crossing, which shows a loop gain
# that hovers near 0 dB
proc sizing::gain_margin {network} {
    variable pi
    set unwrapped ""
    set crossed 0
    set peak -1e9
    set margin 1e9
    for {set step 0} {$step <= 90} {incr step} {
        set frequency [expr {1e3 * pow(10, $step / 15.0)}]
        lassign [loop_gain $network $frequency] re im
        set magnitude [expr {20 * log10(hypot($re, $im))}]
        set phase [expr {atan2($im, $re) * 180 / $pi}]
        if {$unwrapped eq ""} {
            set unwrapped [expr {$phase - 180}]
        } else {
            set change [expr {$phase - $last}]
            set change [expr {$change - 360 * round($change / 360.0)}]
            set unwrapped [expr {$unwrapped + $change}]
        }
        set last $phase
        if {$crossed} {
            set peak [expr {max($peak, $magnitude)}]
        } elseif {$magnitude < 0} {
            set crossed 1
        }
        if {$unwrapped <= -360 && $margin == 1e9} {
            # bisect between the two scan points on the phase, unwrapped from the lower one
            set low $previous
            set high $frequency
            for {set i 0} {$i < 30} {incr i} {
                set middle [expr {sqrt($low * $high)}]
                lassign [loop_gain $network $middle] re im
                set change [expr {atan2($im, $re) * 180 / $pi - $previous_phase}]
                set change [expr {$change - 360 * round($change / 360.0)}]
                if {$previous_unwrapped + $change <= -360} { set high $middle } else { set low $middle }
            }
            lassign [loop_gain $network $high] re im
            set margin [expr {-20 * log10(hypot($re, $im))}]
        }
        set previous $frequency
        set previous_phase $phase
        set previous_unwrapped $unwrapped
    }
    dict create gain_margin_db $margin peak_db $peak
}

# common-mode rejection of both ports, as the cmrr bench drives them
proc sizing::cmrr {op sizes choices} {
    set worst ""
    foreach inputs {{vpp 1 vpn 1 vnp out vnn 0} {vpp 0 vpn out vnp 1 vnn 1}} {
        set network [network $op $sizes $choices $inputs]
        lassign [node_voltage $network [solve $network 1.0] out] re im
        set value [expr {-20 * log10(max(hypot($re, $im), 1e-15))}]
        if {$worst eq "" || $value < $worst} { set worst $value }
    }
    return $worst
}

# systematic offset: the output side sees vy instead of vx
proc sizing::systematic_offset {op sizes choices} {
    set m [dict get $op mirror_y]
    set mc [dict get $op mirror_cascode_y]
    set gout [dict get $m gds]
    if {[dict get $choices load] eq "cascode"} {
        set gout [expr {$gout * [dict get $mc gds] / [dict get $mc gm]}]
    }
    if {[dict get $choices degeneration] != 0} {
        set gout [expr {$gout / (1 + [dict get $m gm] * [dict get $op rd])}]
    }
    set error_current [expr {([dict get $op vy] - [dict get $op vx]) * $gout}]
    expr {1e3 * $error_current / [dict get $op gm1]}
}

# Monte Carlo of one transconductor (followers and their sources included) and of the load

proc sizing::gauss {} {
    # Box-Muller on Tcl's own generator, seeded by the caller
    set u [expr {max(rand(), 1e-300)}]
    set v [expr {rand()}]
    expr {sqrt(-2 * log($u)) * cos(2 * acos(-1) * $v)}
}

# Sigma of Vt and of the current factor of one MOS. The kit also draws W and L
# with 3 nm each, whatever the size, which weighs as much as Abeta on a 2.5 um
# quad device and is taken into the current factor.
proc sizing::mismatch {corner device w l} {
    set area [expr {$w * $l}]
    set dw [expr {1e6 * [table $corner $device dw_mm]}]
    set dl [expr {1e6 * [table $corner $device dl_mm]}]
    list [expr {[table $corner $device avt] / sqrt($area)}] \
        [expr {sqrt([table $corner $device abeta] ** 2 / $area + ($dw / $w) ** 2 + ($dl / $l) ** 2)}]
}

# Relative sigma of one rppd resistor: the kit's 1.5% of sheet resistance over
# the square root of the area, and its 0.01 um of W and of L, each over the
# square root of the other side (all in um). This scaling of W and L gives the
# kit's own Monte Carlo of rppd 4/43.4 and 2/30 (0.120% and 0.214%) within 1%.
proc sizing::resistor_mismatch {w l} {
    expr {sqrt(0.015 ** 2 / ($w * $l) + (0.01 / $w) ** 2 / $l + (0.01 / $l) ** 2 / $w)}
}

# 2000 samples keep the model's own sampling error near 1.6%, well inside the
# 20% that the comparison with the transistor run allows
proc sizing::offset_monte_carlo {op sizes choices {samples 2000} {seed 11}} {
    expr {srand($seed)}
    set quad [dict get $sizes quad device]
    set mirror [other $quad]
    lassign [mismatch tt $quad [dict get $sizes quad w] [dict get $sizes quad l]] svt sbeta
    lassign [mismatch tt $mirror [dict get $sizes mirror w] [dict get $sizes mirror l]] mvt mbeta
    set rw [dict get $sizes degeneration w]
    set rl [dict get $sizes degeneration l]
    set rsigma [resistor_mismatch $rw $rl]

    # followers: Vt of the follower, and its source's current error through the follower's 1/gm
    set followers [expr {[dict get $sizes topology shifter] eq "two" ? {a c} : {c}}]
    foreach side $followers {
        lassign [mismatch tt $quad [dict get $sizes follower_$side w] [dict get $sizes follower_$side l]] fvt($side)
        lassign [mismatch tt $quad [dict get $sizes follower_${side}_source w] [dict get $sizes follower_${side}_source l]] \
            source_vt($side) source_beta($side)
        set follower_gm($side) [dict get $op follower_$side gm]
        set source_gm($side) [dict get $op source_$side gm]
        set source_current($side) [dict get $op source_$side current]
    }

    set gm1 [dict get $op gm1]
    set ga [dict get $op a gm]
    set gc [dict get $op c gm]
    set ia [dict get $op a current]
    set ic [dict get $op c current]
    set gm_m [dict get $op mirror gm]
    set it [dict get $op it]
    set rd [dict get $op rd]

    set t_values {}
    set m_values {}
    for {set sample 0} {$sample < $samples} {incr sample} {
        # quad a b c d, each with the shift of its own follower (a and b none with one shifter)
        set g [list $ga $ga $gc $gc]
        set i [list $ia $ia $ic $ic]
        set vt {}
        foreach side {a a c c} {
            set shift 0.0
            if {$side in $followers} {
                set source_error [expr {$source_current($side) * $source_beta($side) * [gauss] + $source_gm($side) * $source_vt($side) * [gauss]}]
                set shift [expr {$fvt($side) * [gauss] + $source_error / $follower_gm($side)}]
            }
            lappend vt [expr {$svt * [gauss] + $shift}]
        }
        set beta [lmap k {0 1 2 3} {expr {$sbeta * [gauss]}}]
        set sum_g [expr {2 * ($ga + $gc)}]
        set vs 0.0
        foreach gk $g ik $i vk $vt bk $beta {
            set vs [expr {$vs + ($gk * $vk - $ik * $bk) / $sum_g}]
        }
        set delta {}
        foreach gk $g ik $i vk $vt bk $beta {
            lappend delta [expr {$gk * ($vs - $vk) + $ik * $bk}]
        }
        lassign $delta da db dc dd
        lappend t_values [expr {1e3 * (($da + $dd) - ($db + $dc)) / $gm1}]

        # load: the output side against the diode side
        set dvt [expr {$mvt * ([gauss] - [gauss])}]
        set dbeta [expr {$mbeta * ([gauss] - [gauss])}]
        set dr [expr {$rsigma * ([gauss] - [gauss])}]
        if {[dict get $choices degeneration] == 0} { set dr 0.0 }
        set di [expr {($gm_m * (-$dvt - $it * $rd * $dr) + $it * $dbeta) / (1 + $gm_m * $rd)}]
        lappend m_values [expr {1e3 * $di / $gm1}]
    }
    set sigma_t [standard_deviation $t_values]
    set sigma_m [standard_deviation $m_values]
    dict create transconductor $sigma_t load $sigma_m samples $samples \
        total [expr {sqrt(2 * $sigma_t * $sigma_t + $sigma_m * $sigma_m)}]
}

proc sizing::standard_deviation {values} {
    set n [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / $n}]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $mean) ** 2}] }
    expr {sqrt($sum / ($n - 1))}
}

# the whole evaluation at every corner

proc sizing::evaluate {sizes choices} {
    variable corners
    set rows {}
    foreach corner $corners {
        set op [operating_point $sizes $choices $corner]
        set figures [loop_figures $op $sizes $choices]
        dict set figures gm_us [expr {1e6 * [dict get $op gm1]}]
        dict set figures cmrr_db [cmrr $op $sizes $choices]
        dict set figures idd_ua [expr {1e6 * [dict get $op idd]}]
        dict set figures vos_sys_mv [systematic_offset $op $sizes $choices]
        dict set figures saturation_mv [expr {1e3 * [dict get $op margin]}]
        dict set figures saturation_device [dict get $op margin_device]
        dict set rows $corner $figures
    }
    return $rows
}

# conduction of the quad at every corner: delta for the corner's tail, by the square
# law with beta = K' W/L, and the least share of each device over the input span,
# by the square law and by the current tables
proc sizing::conduction {sizes choices} {
    variable corners
    variable input_span
    set device [dict get $sizes quad device]
    set squares [expr {double([dict get $sizes quad w]) / [dict get $sizes quad l]}]
    set rows {}
    foreach corner $corners {
        set op [operating_point $sizes $choices $corner]
        set beta [expr {[table $corner $device kprime] * $squares}]
        set vb [dict get $op vb]
        set tail [dict get $op it]
        set delta [balance_delta $beta $vb $tail]
        set law [list square_law $beta]
        set overdrives [list [expr {$delta + $vb}] [expr {$delta + $vb}] $delta $delta]
        set balance [quad_currents $law $overdrives $tail]
        lassign [least_device [least_shares $law $overdrives $tail $input_span]] least_name least_share
        set vov [dict get $op vov_a]
        set table_overdrives [list $vov $vov [expr {$vov - $vb}] [expr {$vov - $vb}]]
        lassign [least_device [least_shares [list table_law $corner $device $squares] $table_overdrives $tail $input_span]] \
            table_name table_share
        dict set rows $corner [dict create vb $vb delta $delta tail $tail \
            cd_share [expr {([lindex $balance 2] + [lindex $balance 3]) / $tail}] \
            least_device $least_name least_share $least_share \
            table_device $table_name table_share $table_share gm [expr {$beta * $vb}]]
    }
    return $rows
}

proc sizing::conduction_table {rows} {
    set lines [list [format "%-8s %6s %7s %7s %8s %13s %13s %7s" corner vb_v delta_v tail_ua cd_share \
        least_share least_tables gm_us]]
    dict for {corner row} $rows {
        lappend lines [format "%-8s %6.3f %7.3f %7.1f %8.3f %9.3f (%s) %9.3f (%s) %7.1f" $corner \
            [dict get $row vb] [dict get $row delta] [expr {1e6 * [dict get $row tail]}] [dict get $row cd_share] \
            [dict get $row least_share] [dict get $row least_device] \
            [dict get $row table_share] [dict get $row table_device] [expr {1e6 * [dict get $row gm]}]]
    }
    join $lines \n
}

# corners where a quad device keeps less than the goal of its balance current, by the square law
proc sizing::conduction_misses {rows} {
    variable conduction_goal
    set misses {}
    dict for {corner row} $rows {
        if {[dict get $row least_share] < $conduction_goal} {
            lappend misses $corner
        }
    }
    return $misses
}

proc sizing::conduction_line {rows} {
    variable conduction_goal
    variable input_span
    set misses [conduction_misses $rows]
    set span [format "+-%g V" $input_span]
    set goal [format "%g%%" [expr {100 * $conduction_goal}]]
    if {![llength $misses]} {
        return "every quad device keeps $goal of its balance current or more over $span at every corner"
    }
    set parts [lmap corner $misses {
        format "%s (%s %.1f%%)" $corner [dict get $rows $corner least_device] [expr {100 * [dict get $rows $corner least_share]}]
    }]
    return "under $goal of the balance current over $span: [join $parts {, }]"
}

# the corner with the least margin on UGF or phase margin; ties go to the first listed
proc sizing::margin {figures} {
    variable ugf_goal
    variable pm_goal
    expr {min([dict get $figures ugf_mhz] / $ugf_goal, [dict get $figures pm_deg] / $pm_goal)}
}

proc sizing::worst_corner {rows} {
    set worst ""
    dict for {corner figures} $rows {
        set least [margin $figures]
        if {$worst eq "" || $least < $lowest} {
            set lowest $least
            set worst $corner
        }
    }
    return $worst
}

# Rz from a sweep over every corner: the value with the most margin on UGF and
# phase margin at its worst corner, among those with enough gain margin everywhere
proc sizing::choose_rz {sizes choices} {
    set candidates {}
    foreach length [dict get $choices rz_list] {
        dict set sizes rz l $length
        lappend candidates $length [evaluate $sizes $choices]
    }
    set best [pick_rz $candidates]
    dict set sizes rz l $best
    list $sizes [dict get $candidates $best]
}

# candidates: Rz length, then its rows; ties go to the first listed
proc sizing::pick_rz {candidates} {
    variable gain_margin_goal
    set best ""
    foreach {length rows} $candidates {
        set least [margin [dict get $rows [worst_corner $rows]]]
        set stable [expr {[tcl::mathfunc::min {*}[lmap {corner figures} $rows {dict get $figures gain_margin_db}]] >= $gain_margin_goal}]
        if {$best eq "" || $stable > $best_stable || ($stable == $best_stable && $least > $best_margin)} {
            set best $length
            set best_stable $stable
            set best_margin $least
        }
    }
    if {$best eq ""} { error "Rz: no candidates" }
    return $best
}

proc sizing::design {choices} {
    lassign [size $choices] sizes merged
    if {[dict get $merged rz] eq ""} {
        lassign [choose_rz $sizes $merged] sizes rows
    } else {
        set rows [evaluate $sizes $merged]
    }
    set op [operating_point $sizes $merged tt]
    set offset [offset_monte_carlo $op $sizes $merged]
    list $sizes $merged $rows $offset [conduction $sizes $merged]
}

# reports

proc sizing::figure_table {rows} {
    set lines [list [format "%-8s %8s %11s %8s %7s %14s %8s %7s %10s" corner gm_us dc_gain_db ugf_mhz pm_deg gain_margin_db cmrr_db idd_ua vos_sys_mv]]
    dict for {corner figures} $rows {
        lappend lines [format "%-8s %8.1f %11.1f %8.2f %7.1f %14.1f %8.1f %7.1f %10.3f" $corner \
            [dict get $figures gm_us] [dict get $figures dc_gain_db] [dict get $figures ugf_mhz] \
            [dict get $figures pm_deg] [dict get $figures gain_margin_db] [dict get $figures cmrr_db] [dict get $figures idd_ua] \
            [dict get $figures vos_sys_mv]]
    }
    join $lines \n
}

proc sizing::summary_line {name rows offset} {
    set ugf [tcl::mathfunc::min {*}[lmap {corner figures} $rows {dict get $figures ugf_mhz}]]
    set ugf_max [tcl::mathfunc::max {*}[lmap {corner figures} $rows {dict get $figures ugf_mhz}]]
    set pm [tcl::mathfunc::min {*}[lmap {corner figures} $rows {dict get $figures pm_deg}]]
    set gain [tcl::mathfunc::min {*}[lmap {corner figures} $rows {dict get $figures dc_gain_db}]]
    set idd [tcl::mathfunc::max {*}[lmap {corner figures} $rows {dict get $figures idd_ua}]]
    set sys [tcl::mathfunc::max {*}[lmap {corner figures} $rows {expr {abs([dict get $figures vos_sys_mv])}}]]
    set gain_margin [tcl::mathfunc::min {*}[lmap {corner figures} $rows {dict get $figures gain_margin_db}]]
    set saturation [tcl::mathfunc::min {*}[lmap {corner figures} $rows {dict get $figures saturation_mv}]]
    # no phase crossing of -180 degrees up to 1 GHz leaves no gain margin to print
    set gain_margin [expr {$gain_margin >= 1e9 ? "none" : [format %.1f $gain_margin]}]
    format "%-52s %6.1f %6.2f %5.2f %6.1f %5s %6.1f %6.2f %6.2f %6.3f %5.0f" $name $gain $ugf \
        [expr {$ugf_max / $ugf}] $pm $gain_margin $idd [dict get $offset transconductor] [dict get $offset total] $sys $saturation
}

# the least saturation margin over the corners, with its device and corner
proc sizing::saturation_line {rows} {
    set least ""
    dict for {corner figures} $rows {
        if {$least eq "" || [dict get $figures saturation_mv] < $least} {
            set least [dict get $figures saturation_mv]
            set where "[dict get $figures saturation_device] at $corner"
        }
    }
    format "least saturation margin (Vds - Vdsat) %.0f mV, %s" $least $where
}

# W and L without trailing zeros, so a given 40 is written as 40 and not 40.0
proc sizing::tidy {entry} {
    foreach field {w l} {
        if {[dict exists $entry $field]} {
            dict set entry $field [format %.6g [dict get $entry $field]]
        }
    }
    return $entry
}

proc sizing::write_sizes {path sizes} {
    set channel [open $path w]
    puts $channel "# Generated by sizing/dda_sizing.tcl (make sizing) from sizing/device_summary.tcl; do not edit."
    puts $channel "set dda_sizes \{"
    dict for {key value} $sizes {
        if {[dict exists $value device]} { set value [tidy $value] }
        puts $channel "    $key [list $value]"
    }
    puts $channel "\}"
    close $channel
}

proc sizing::write_figures {path rows offset} {
    set channel [open $path w]
    puts $channel "# Generated by sizing/dda_sizing.tcl (make sizing); do not edit."
    puts $channel [figure_table $rows]
    puts $channel [format "offset_sigma_mv %.3f transconductor %.3f load %.3f samples %d" \
        [dict get $offset total] [dict get $offset transconductor] [dict get $offset load] [dict get $offset samples]]
    close $channel
}

# Whether the netlist writer draws a sizing: an empty string, or its reason
# for refusing. Rows of the study that it refuses are the model's alone.
proc sizing::netlist_refusal {sizes} {
    variable here
    close [file tempfile path dda_sizes.tcl]
    set netlist $path.spice
    write_sizes $path $sizes
    set status [catch {exec tclsh [file join $here check netlist.tcl] $path $netlist 2>@1} output]
    file delete $path $netlist
    if {!$status} { return "" }
    regsub {\n?child process exited abnormally$} $output "" output
    regsub {^netlist: } [string trim $output] "" output
    return $output
}

# the study: each choice alone against the chosen design
variable sizing::study {
    {chosen {}}
    {"one shifter, follower c bypassed" {shifter one bypass 1}}
    {"one shifter, no bypass" {shifter one bypass 0}}
    {"no bypass capacitors" {bypass 0}}
    {"both followers bypassed (30 x 30 um)" {bypass 1}}
    {"bypass a 20 x 20 um" {bypass_a {w 20 l 20}}}
    {"bypass a 40 x 40 um" {bypass_a {w 40 l 40}}}
    {"quad cascode gates on ibias" {quad_cascode bias}}
    {"gates on ibias, no gate bypass, Rz 2/33" {quad_cascode bias gate_bypass {} rz 33}}
    {"no gate bypass" {gate_bypass {}}}
    {"no gate bypass, Rz 2/33" {gate_bypass {} rz 33}}
    {"gate bypass 12 x 12 um" {gate_bypass {w 12 l 12}}}
    {"gate bypass 25 x 25 um" {gate_bypass {w 25 l 25}}}
    {"no quad cascode" {quad_cascode none}}
    {"quad from the gm goal" {quad_size {}}}
    {"quad from the gm goal, gm x1.1" {quad_size {} gm_margin 1.1}}
    {"quad from the gm goal, L 5 um (300 um2)" {quad_size {} quad_l 5 quad_area 300}}
    {"tail from delta 0.175 V" {tail {}}}
    {"tail 90 uA" {tail 90e-6}}
    {"tail 110 uA" {tail 110e-6}}
    {"follower a source 2/10 (1 uA)" {follower_a_source {w 2 l 10}}}
    {"follower a source 8/10 (4 uA)" {follower_a_source {w 8 l 10}}}
    {"follower c source 8/10 (4 uA)" {follower_c_source {w 8 l 10}}}
    {"follower a 100/1" {follower_a {w 100 l 1}}}
    {"follower c 20/6" {follower_c {w 20 l 6}}}
    {"NMOS quad, PMOS mirror, vcm 2.3 V" {quad nmos vcm 2.3}}
    {"constant-gm bias, tt currents" {bias constgm}}
    {"simple mirror, plain Miller" {load simple compensation miller degeneration 0 degeneration_l {} quad_cascode none}}
    {"no degeneration" {degeneration 0 degeneration_l {}}}
    {"degeneration 0.3 V" {degeneration 0.3 degeneration_l {}}}
    {"direct Miller" {compensation miller}}
    {"mirror from 480 um2 at 0.2 V" {mirror {}}}
    {"mirror 400 um2" {mirror {} mirror_area 400}}
    {"mirror 600 um2" {mirror {} mirror_area 600}}
    {"second stage at 120 uA" {stage2_current 120e-6}}
    {"second stage at 140 uA" {stage2_current 140e-6}}
    {"Cc 22 x 22 um" {cc {w 22 l 22}}}
    {"Cc 26 x 26 um" {cc {w 26 l 26}}}
    {"Rz 2/25" {rz 25}}
    {"Rz 2/33" {rz 33}}
    {"Rz 2/40" {rz 40}}
    {"Rz picked from its list" {rz {}}}
}

proc sizing::run_study {} {
    variable study
    puts [format "%-52s %6s %6s %5s %6s %5s %6s %6s %6s %6s %5s %6s" choice gain ugf spread pm gmarg idd sig_t sigma sys sat share]
    foreach entry $study {
        lassign $entry name choices
        if {[catch {design $choices} result]} {
            puts [format "%-52s refused: %s" $name $result]
            continue
        }
        lassign $result sizes merged rows offset conduction
        set share [tcl::mathfunc::min {*}[lmap {corner row} $conduction {dict get $row least_share}]]
        set line [format "%s %6.3f" [summary_line $name $rows $offset] $share]
        set refusal [netlist_refusal $sizes]
        if {$refusal ne ""} {
            append line "  model only, netlist.tcl refuses it: $refusal"
        }
        puts $line
    }
}

proc sizing::main {arguments} {
    variable here
    set summary [file join $here device_summary.tcl]
    set out $here
    set study 0
    set choices {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -summary { set arguments [lassign $arguments summary] }
            -out { set arguments [lassign $arguments out] }
            -study { set study 1 }
            -choice {
                set arguments [lassign $arguments key value]
                dict set choices $key $value
            }
            default { error "unknown option '$option'" }
        }
    }
    load_tables $summary
    if {$study} {
        run_study
        return
    }
    lassign [design $choices] sizes merged rows offset conduction
    write_sizes [file join $out dda_sizes.tcl] $sizes
    write_figures [file join $out dda_figures.txt] $rows $offset
    puts [figure_table $rows]
    puts "worst corner [worst_corner $rows]"
    puts ""
    puts [conduction_table $conduction]
    puts [conduction_line $conduction]
    puts ""
    puts [saturation_line $rows]
    puts [format "offset sigma %.2f mV (one transconductor %.2f mV, load %.2f mV)" \
        [dict get $offset total] [dict get $offset transconductor] [dict get $offset load]]
}

if {[info script] eq $::argv0} {
    if {[catch {sizing::main $::argv} message]} {
        puts stderr "dda_sizing: $message"
        exit 1
    }
}
