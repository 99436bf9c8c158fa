#!/usr/bin/env tclsh
# Sizing of the DDA from the kit's device tables, with its small-signal model at every corner

package require Tcl 8.6
source [file join [file dirname [file dirname [file normalize [info script]]]] check config.tcl]

namespace eval sizing {
    variable here [file dirname [file normalize [info script]]]
    variable corners [config::corner_names]
    variable max_length 10.0
    variable load_pf 10.0
    variable ugf_goal 22.0
    variable pm_goal 58.0
    variable gain_margin_goal 10.0
    variable supply_goal 400.0
    variable sigma_goal 1.6
    variable mean_goal 1.0
    variable tables {}
    variable pi [expr {acos(-1)}]
    variable supply 3.3
    variable gds_density 1e-6
    variable corner_temperature [concat {*}[lmap corner [config::corners] {list [dict get $corner name] [dict get $corner temp]}]]

    # design choices; the defaults are the chosen design
    variable defaults {
        quad pmos
        bias mirror
        load cascode
        degeneration 0.2
        quad_cascode 1
        compensation indirect
        vcm 1.1
        ibias 10e-6
        gm_margin 1.1
        delta 0.0
        quad_area 80
        quad_l 2.5
        follower_current 2e-6
        follower {w 20 l 1}
        mirror_area 480
        mirror_vov 0.2
        stage2_current 130e-6
        stage2 {w 10 l 0.5}
        mirror_cascode {w 40 l 1}
        cascode_diodes {10 20}
        cc {w 24 l 24}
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
        csb_per_um follower avt abeta}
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

# current per square for an overdrive, and the inverse
proc sizing::square_current {corner device vov} {
    set points [table $corner $device vov_square]
    set flipped [lmap point $points {list [lindex $point 1] [expr {log([lindex $point 0])}]}]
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
        set gds [expr {$current * [output_conductance $corner $device $l $vds $vdsat]}]
    }

    # the channel's drain charge lags the gate (40/60 partition), so the drain
    # current loses phase near the device's own transit frequency
    set cm [expr {$vov > 0.05 ? 0.4 * [table $corner $device cgs_per_um2] * $w * $l : 0.0}]
    dict create gm $gm gds $gds gmb [expr {$gm * $eta}] cm $cm \
        vgs [expr {$vt + $vov}] vov $vov vdsat $vdsat vds $vds \
        cgs [expr {[table $corner $device cgs_per_um2] * $w * $l}] \
        cgd [expr {[table $corner $device cgd_per_um] * $w}] \
        cgb [expr {max(0, [table $corner $device cgg_per_um2] - [table $corner $device cgs_per_um2] - [table $corner $device cgd_per_um] / 2.0) * $w * $l}] \
        cdb [expr {[table $corner $device cdb_per_um] * $w}] \
        csb [expr {[table $corner $device csb_per_um] * $w}] \
        current $current w $w l $l
}

# strong inversion gives Vov/n with n = 1 + dVt/dVsb; it never falls below about 4 UT
proc sizing::saturation_voltage {corner device vov eta} {
    variable corner_temperature
    set thermal [expr {8.617333e-5 * ([dict get $corner_temperature $corner] + 273.15)}]
    expr {max($vov / (1 + $eta), 4 * $thermal)}
}

# gds/Id at a drain voltage, read from the table at its own current density: the
# knee moves with the saturation voltage, so the drain voltage is shifted by the difference
proc sizing::output_conductance {corner device l vds vdsat} {
    variable gds_density
    set vt_points [table $corner $device vt_vsb]
    set eta [expr {([interpolate $vt_points 0.25] - [interpolate $vt_points 0]) / 0.25}]
    set table_vdsat [saturation_voltage $corner $device [overdrive $corner $device $gds_density] $eta]
    set shifted [expr {$vds - $vdsat + $table_vdsat}]
    set rows {}
    foreach entry [table $corner $device gds_vds] {
        lassign $entry length drain ratio
        dict lappend rows $length [list $drain $ratio]
    }
    set lengths [lsort -real [dict keys $rows]]
    set points [lmap length $lengths {
        list $length [interpolate [lsort -real -index 0 [dict get $rows $length]] $shifted]
    }]
    interpolate $points $l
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

# sizes from the choices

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
    if {[dict get $c compensation] eq "indirect" && [dict get $c load] ne "cascode"} {
        error "indirect compensation needs the cascoded load"
    }
    set quad [dict get $c quad]
    set mirror [other $quad]
    set l_bias [dict get $c bias_l]
    check_length bias $l_bias

    # bias currents at tt
    set ibias [dict get $c ibias]
    set cc_value [expr {[table tt cmim c_per_um2] * [dict get $c cc w] * [dict get $c cc l]}]

    # quad from gm = beta * Vb at the corner with the least beta * Vb
    set follower_w [dict get $c follower w]
    set follower_l [dict get $c follower l]
    set follower_square [expr {[dict get $c follower_current] / ($follower_w / $follower_l)}]
    set gm_goal [expr {2 * $pi * $ugf_goal * 1e6 * $cc_value * [dict get $c gm_margin]}]
    set worst ""
    foreach corner $corners {
        set vb [interpolate [table $corner $quad follower] $follower_square 1 1]
        set gain [interpolate [table $corner $quad follower] $follower_square 2 1]
        set beta_per_square [expr {[table $corner $quad kprime] * $vb * $gain}]
        if {$worst eq "" || $beta_per_square < $least} {
            set least $beta_per_square
            set worst $corner
            set worst_vb $vb
        }
    }
    set ratio [expr {$gm_goal / $least}]
    set quad_l [dict get $c quad_l]
    set quad_w [expr {round($ratio * $quad_l * 10) / 10.0}]
    set area [dict get $c quad_area]
    if {$quad_w * $quad_l < $area} {
        set quad_l [expr {round(sqrt($area / $ratio) * 10) / 10.0}]
        set quad_w [expr {round($ratio * $quad_l * 10) / 10.0}]
    }
    check_length quad $quad_l
    set beta [expr {[table $worst $quad kprime] * $quad_w / $quad_l}]
    set delta [dict get $c delta]
    set tail_current [expr {$beta * (pow($worst_vb + $delta, 2) + $delta * $delta)}]

    # every current source is a whole number of bias units
    set unit_current $ibias
    set unit_w 4.0
    set tail_units [expr {max(1, round($tail_current / $unit_current))}]
    set tail_current [expr {$tail_units * $unit_current}]
    set follower_units [expr {[dict get $c follower_current] / $unit_current}]
    set stage2_units [expr {max(1, round([dict get $c stage2_current] / $unit_current))}]

    # mirror area and overdrive at tt
    set mirror_beta [expr {2 * $tail_current / pow([dict get $c mirror_vov], 2)}]
    set mirror_ratio [expr {$mirror_beta / [table tt $mirror kprime]}]
    set mirror_l [expr {round(sqrt([dict get $c mirror_area] / $mirror_ratio) * 10) / 10.0}]
    check_length mirror $mirror_l
    set mirror_w [expr {round($mirror_ratio * $mirror_l * 10) / 10.0}]

    # degeneration on rppd 4 um wide
    set degeneration_r [expr {[dict get $c degeneration] / $tail_current}]
    set rppd_w 4.0
    set rppd_l [expr {max(0.5, round(($degeneration_r - [table tt rppd r_contacts]) / [table tt rppd rsheet] * $rppd_w * 10) / 10.0)}]

    set sizes [dict create \
        topology [list quad $quad shifter $quad load [load_name $c] \
            quad_cascode [dict get $c quad_cascode] \
            compensation [dict get $c compensation] bias [dict get $c bias]] \
        vcm [dict get $c vcm] ibias $ibias \
        bias_diode [list device $mirror w 10 l 4] \
        bias_mirror [list device $mirror w 10 l 4] \
        bias_pdiode [list device $quad w $unit_w l $l_bias] \
        cascode_source [list device $quad w $unit_w l $l_bias] \
        cascode_diode1 [list device $mirror w [lindex [dict get $c cascode_diodes] 0] l 1] \
        cascode_diode2 [list device $mirror w [lindex [dict get $c cascode_diodes] 1] l 1] \
        tail [list device $quad w [expr {$unit_w * $tail_units}] l $l_bias] \
        quad [list device $quad w $quad_w l $quad_l] \
        follower [list device $quad w $follower_w l $follower_l] \
        follower_source [list device $quad w [expr {round($unit_w * $follower_units * 100) / 100.0}] l $l_bias] \
        quad_cascode [list device $quad w 40 l 0.5] \
        mirror [list device $mirror w $mirror_w l $mirror_l] \
        mirror_cascode [list device $mirror {*}[dict get $c mirror_cascode]] \
        degeneration [list device rppd w $rppd_w l $rppd_l] \
        stage2 [list device $mirror {*}[dict get $c stage2]] \
        stage2_load [list device $quad w [expr {$unit_w * $stage2_units}] l $l_bias] \
        cc [list device cmim {*}[dict get $c cc]] \
        rz [list device rppd w [dict get $c rz_width] l [lindex [dict get $c rz_list] 0]]]
    dict set c gm_corner $worst
    return [list $sizes $c]
}

# operating point at one corner

proc sizing::operating_point {sizes choices corner} {
    set quad_device [dict get $sizes quad device]
    set mirror_device [other $quad_device]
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
    set unit_w [dict get $sizes bias_pdiode w]
    foreach name {tail follower_source stage2_load cascode_source} {
        set current($name) [expr {$unit * [dict get $sizes $name w] / double($unit_w)}]
    }

    # followers
    set fw [dict get $sizes follower w]
    set fl [dict get $sizes follower l]
    set follower_square [expr {$current(follower_source) / (double($fw) / $fl)}]
    set vb [interpolate [table $corner $quad_device follower] $follower_square 1 1]
    set gain [interpolate [table $corner $quad_device follower] $follower_square 2 1]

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
    set body [expr {$quad_device eq "pmos" ? 0 : 1.0}]
    set a [mos $corner $quad_device $qw $ql $ia $body]

    # node voltages: mirror-side nodes from the mirror's rail, quad-side nodes from the quad's rail
    variable supply
    set it $current(tail)
    set i2 $current(stage2_load)
    set unit_c $current(cascode_source)
    set input [expr {$quad_device eq "pmos" ? [dict get $sizes vcm] : $supply - [dict get $sizes vcm]}]
    set degeneration_r [resistance $corner [dict get $sizes degeneration w] [dict get $sizes degeneration l]]
    if {[dict get $choices degeneration] == 0} { set degeneration_r 0 }
    set vd [expr {$it * $degeneration_r}]
    set ib [dict get [mos $corner $mirror_device [dict get $sizes bias_diode w] [dict get $sizes bias_diode l] $unit] vgs]
    set vbp [dict get [mos $corner $quad_device [dict get $sizes bias_pdiode w] [dict get $sizes bias_pdiode l] $unit] vgs]
    set nc1 [dict get [mos $corner $mirror_device [dict get $sizes cascode_diode2 w] [dict get $sizes cascode_diode2 l] $unit_c] vgs]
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
    set vs [expr {$supply - $input - [dict get $a vgs]}]
    set v0 [expr {$supply - $vx}]
    if {[dict get $choices quad_cascode]} {
        set v0 [expr {$supply - $ib - [dict get [mos $corner $quad_device [dict get $sizes quad_cascode w] [dict get $sizes quad_cascode l] $it] vgs]}]
    }

    # devices at their drain voltages
    set a [mos $corner $quad_device $qw $ql $ia $body [expr {$v0 - $vs}]]
    set c [mos $corner $quad_device $qw $ql $ic $body [expr {$v0 - $vs}]]
    set gm1 [expr {[dict get $a gm] - [dict get $c gm] * $gain}]
    set tail [mos $corner $quad_device [dict get $sizes tail w] [dict get $sizes tail l] $it 0 $vs]
    set follower [mos $corner $quad_device $fw $fl $current(follower_source) 0 [expr {$input + $vb}]]
    set source [mos $corner $quad_device [dict get $sizes follower_source w] [dict get $sizes follower_source l] $current(follower_source) 0 [expr {$supply - $input - $vb}]]
    foreach side {x y} drain [list $vx $vy] {
        set low [expr {[dict get $choices load] eq "cascode" ? $v1 : $drain}]
        set m_$side [mos $corner $mirror_device [dict get $sizes mirror w] [dict get $sizes mirror l] $it $vd [expr {$low - $vd}]]
        set mc_$side [mos $corner $mirror_device [dict get $sizes mirror_cascode w] [dict get $sizes mirror_cascode l] $it $v1 [expr {$drain - $v1}]]
        set pc_$side [mos $corner $quad_device [dict get $sizes quad_cascode w] [dict get $sizes quad_cascode l] $it 0 [expr {$supply - $drain - $v0}]]
    }
    set m2 [mos $corner $mirror_device [dict get $sizes stage2 w] [dict get $sizes stage2 l] $i2 0 $input]
    set load2 [mos $corner $quad_device [dict get $sizes stage2_load w] [dict get $sizes stage2_load l] $i2 0 [expr {$supply - $input}]]

    # bias devices
    set bias [dict create \
        bias_diode [mos $corner $mirror_device [dict get $sizes bias_diode w] [dict get $sizes bias_diode l] $unit 0 $ib] \
        bias_mirror [mos $corner $mirror_device [dict get $sizes bias_mirror w] [dict get $sizes bias_mirror l] $unit 0 [expr {$supply - $vbp}]] \
        bias_pdiode [mos $corner $quad_device [dict get $sizes bias_pdiode w] [dict get $sizes bias_pdiode l] $unit 0 $vbp] \
        cascode_source [mos $corner $quad_device [dict get $sizes cascode_source w] [dict get $sizes cascode_source l] $unit_c 0 [expr {$supply - $vbnc}]] \
        cascode_diode1 [mos $corner $mirror_device [dict get $sizes cascode_diode1 w] [dict get $sizes cascode_diode1 l] $unit_c $nc1 [expr {$vbnc - $nc1}]] \
        cascode_diode2 [mos $corner $mirror_device [dict get $sizes cascode_diode2 w] [dict get $sizes cascode_diode2 l] $unit_c 0 $nc1]]

    # saturation margin, Vds - Vdsat, of the devices in the signal path
    set margins [dict create quad_a $a tail $tail follower $follower follower_source $source \
        mirror_x $m_x mirror_y $m_y stage2 $m2 stage2_load $load2]
    if {[dict get $choices load] eq "cascode"} {
        dict set margins mirror_cascode_x $mc_x
        dict set margins mirror_cascode_y $mc_y
    }
    if {[dict get $choices quad_cascode]} {
        dict set margins quad_cascode_x $pc_x
        dict set margins quad_cascode_y $pc_y
    }
    lassign [least_saturation $margins] least least_device

    set idd [expr {2 * $ibias + $current(cascode_source) + 2 * $it + 4 * $current(follower_source) + $i2}]
    if {[dict get $choices bias] eq "constgm"} {
        set idd [expr {$idd - $ibias + 2 * $unit}]
    }

    dict create vb $vb gain $gain follower $follower a $a c $c gm1 $gm1 it $it \
        rd $degeneration_r mirror $m_x mirror_y $m_y mirror_cascode $mc_x mirror_cascode_y $mc_y \
        quad_cascode $pc_x quad_cascode_y $pc_y stage2 $m2 bias $bias \
        tail $tail load2 $load2 source $source vx $vx vy $vy idd $idd \
        margin $least margin_device $least_device \
        cc [expr {[table $corner cmim c_per_um2] * [dict get $sizes cc w] * [dict get $sizes cc l]}] \
        rz [resistance $corner [dict get $sizes rz w] [dict get $sizes rz l]] \
        ic_over_ia [expr {$ic / $ia}] vov_a $vov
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
        stamp_vccs matrix $d $s $b $s [dict get $parameters gmb]
    }
    stamp matrix $d $s [dict get $parameters gds] 0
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
    if {![dict get $choices quad_cascode]} {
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
    set all {fpp fpn fnp fnn s1 s2 x0 y0 x y x1 y1 xs ys out cz vbp vbnc nc1 ib vpp vpn vnp vnn}
    set name [lmap node $all {
        expr {[dict exists $alias $node] ? [dict get $alias $node] : $node}
    }]
    lassign $name {*}$all

    # transconductors
    set a [dict get $op a]
    set c [dict get $op c]
    set quad_bulk_pmos [expr {[dict get $sizes quad device] eq "pmos"}]
    foreach {s da db dc dd ga gb gc gd} [list \
        $s1 $y0 $x0 $x0 $y0 $vpp $vpn $fpp $fpn \
        $s2 $x0 $y0 $y0 $x0 $vnp $vnn $fnp $fnn] {
        set bulk [expr {$quad_bulk_pmos ? $s : "gnd"}]
        stamp_mos matrix $a $da $ga $s $bulk
        stamp_mos matrix $a $db $gb $s $bulk
        stamp_mos matrix $c $dc $gc $s $bulk
        stamp_mos matrix $c $dd $gd $s $bulk
        stamp_mos matrix [dict get $op tail] $s $vbp gnd gnd
    }
    foreach {f gate} [list $fpp $vpp $fpn $vpn $fnp $vnp $fnn $vnn] {
        set bulk [expr {$quad_bulk_pmos ? $f : "gnd"}]
        stamp_mos matrix [dict get $op follower] gnd $gate $f $bulk
        stamp_mos matrix [dict get $op source] $f $vbp gnd gnd
    }

    # load, one parameter set a side
    if {[dict get $choices quad_cascode]} {
        stamp_mos matrix [dict get $op quad_cascode] $x $ib $x0 $x0
        stamp_mos matrix [dict get $op quad_cascode_y] $y $ib $y0 $y0
    }
    if {[dict get $choices load] eq "cascode"} {
        stamp_mos matrix [dict get $op mirror_cascode] $x $vbnc $x1 gnd
        stamp_mos matrix [dict get $op mirror_cascode_y] $y $vbnc $y1 gnd
    }
    stamp_mos matrix [dict get $op mirror] $x1 $x $xs gnd
    stamp_mos matrix [dict get $op mirror_y] $y1 $x $ys gnd
    if {[dict get $choices degeneration] != 0} {
        stamp matrix $xs gnd [expr {1.0 / [dict get $op rd]}] 0
        stamp matrix $ys gnd [expr {1.0 / [dict get $op rd]}] 0
    }

    # second stage and compensation
    stamp_mos matrix [dict get $op stage2] $out $y gnd gnd
    stamp_mos matrix [dict get $op load2] $out $vbp gnd gnd
    stamp matrix $out gnd 0 [expr {$load_pf * 1e-12}]
    stamp matrix $out $cz 0 [dict get $op cc]
    set target [expr {[dict get $choices compensation] eq "indirect" ? $y1 : $y}]
    stamp matrix $cz $target [expr {1.0 / [dict get $op rz]}] 0

    # bias lines: ibias comes from an ideal source, so its node has no other path
    if {$biased} {
        set bias [dict get $op bias]
        stamp_mos matrix [dict get $bias bias_diode] $ib $ib gnd gnd
        stamp_mos matrix [dict get $bias bias_mirror] $vbp $ib gnd gnd
        stamp_mos matrix [dict get $bias bias_pdiode] $vbp $vbp gnd gnd
        stamp_mos matrix [dict get $bias cascode_source] $vbnc $vbp gnd gnd
        stamp_mos matrix [dict get $bias cascode_diode1] $vbnc $vbnc $nc1 gnd
        stamp_mos matrix [dict get $bias cascode_diode2] $nc1 $nc1 gnd gnd
    }

    # unknowns are the nodes left after the aliases; driven inputs move to the right side
    set unknowns {}
    foreach node [list $fpp $fpn $fnp $fnn $s1 $s2 $x0 $y0 $x $y $x1 $y1 $xs $ys $out $cz $vbp $vbnc $nc1 $ib] {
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
    return [list $matrix $unknowns $drives $sources]
}

# node voltages of the network at one frequency, by modified nodal analysis
proc sizing::solve {network frequency {node out}} {
    variable pi
    lassign $network matrix unknowns drives sources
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
    return [lindex $solution [lsearch -exact $unknowns $node]]
}

# loop gain of the follower with 1 V injected between out and vnp: T = -v(out) / v(vnp)
proc sizing::loop_gain {network frequency} {
    lassign [solve $network $frequency out] or oi
    lassign [solve $network $frequency vnp] nr ni
    set denominator [expr {$nr * $nr + $ni * $ni}]
    list [expr {-($or * $nr + $oi * $ni) / $denominator}] [expr {-($oi * $nr - $or * $ni) / $denominator}]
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
        lassign [solve [network $op $sizes $choices $inputs] 1.0] re im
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

proc sizing::mismatch {corner device w l} {
    set area [expr {$w * $l}]
    list [expr {[table $corner $device avt] / sqrt($area)}] [expr {[table $corner $device abeta] / sqrt($area)}]
}

proc sizing::offset_monte_carlo {op sizes choices {samples 200} {seed 11}} {
    expr {srand($seed)}
    set quad [dict get $sizes quad device]
    set mirror [other $quad]
    lassign [mismatch tt $quad [dict get $sizes quad w] [dict get $sizes quad l]] svt sbeta
    lassign [mismatch tt $quad [dict get $sizes follower w] [dict get $sizes follower l]] fvt fbeta
    lassign [mismatch tt $quad [dict get $sizes follower_source w] [dict get $sizes follower_source l]] svt_source sbeta_source
    lassign [mismatch tt $mirror [dict get $sizes mirror w] [dict get $sizes mirror l]] mvt mbeta
    set rw [dict get $sizes degeneration w]
    set rl [dict get $sizes degeneration l]
    # rppd sheet mismatch of the kit's model: 1.5% over the square root of the area in um2
    set rsigma [expr {0.015 / sqrt($rw * $rl)}]

    set gm1 [dict get $op gm1]
    set ga [dict get $op a gm]
    set gc [dict get $op c gm]
    set ia [dict get $op a current]
    set ic [dict get $op c current]
    set gf [dict get $op follower gm]
    set gs [dict get $op source gm]
    set is [dict get $op source current]
    set gm_m [dict get $op mirror gm]
    set it [dict get $op it]
    set rd [dict get $op rd]

    set t_values {}
    set m_values {}
    for {set sample 0} {$sample < $samples} {incr sample} {
        # quad a b c d with the follower shifts on c and d
        set shift {}
        foreach k {0 1} {
            set follower_shift [expr {$fvt * [gauss] + ($is * ($sbeta_source * [gauss]) + $gs * $svt_source * [gauss]) / $gf}]
            lappend shift $follower_shift
        }
        set g [list $ga $ga $gc $gc]
        set i [list $ia $ia $ic $ic]
        set vt [list [expr {$svt * [gauss]}] [expr {$svt * [gauss]}] \
            [expr {$svt * [gauss] + [lindex $shift 0]}] [expr {$svt * [gauss] + [lindex $shift 1]}]]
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
    dict create transconductor $sigma_t load $sigma_m \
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
    lassign [choose_rz $sizes $merged] sizes rows
    set op [operating_point $sizes $merged tt]
    set offset [offset_monte_carlo $op $sizes $merged]
    list $sizes $merged $rows $offset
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

proc sizing::write_sizes {path sizes} {
    set channel [open $path w]
    puts $channel "# Generated by sizing/dda_sizing.tcl (make sizing) from sizing/device_summary.tcl; do not edit."
    puts $channel "set dda_sizes \{"
    dict for {key value} $sizes {
        puts $channel "    $key [list $value]"
    }
    puts $channel "\}"
    close $channel
}

proc sizing::write_figures {path rows offset} {
    set channel [open $path w]
    puts $channel "# Generated by sizing/dda_sizing.tcl (make sizing); do not edit."
    puts $channel [figure_table $rows]
    puts $channel [format "offset_sigma_mv %.3f transconductor %.3f load %.3f samples 200" \
        [dict get $offset total] [dict get $offset transconductor] [dict get $offset load]]
    close $channel
}

# the study: each choice alone against the chosen design, then together
variable sizing::study {
    {chosen {}}
    {"constant-gm bias, tt currents" {bias constgm}}
    {"constant-gm, currents x0.6, gm x1.3" {bias constgm constgm_scale 0.6 gm_margin 1.3}}
    {"constant-gm, currents x0.5, gm x1.5" {bias constgm constgm_scale 0.5 gm_margin 1.5}}
    {"NMOS quad, PMOS mirror" {quad nmos vcm 2.3}}
    {"simple mirror" {load simple compensation miller degeneration 0 quad_cascode 0}}
    {"no degeneration" {degeneration 0}}
    {"degeneration 0.3 V" {degeneration 0.3}}
    {"no quad cascode" {quad_cascode 0}}
    {"direct Miller" {compensation miller}}
    {"quad L 5 um (300 um2)" {quad_l 5 quad_area 300}}
    {"mirror 400 um2" {mirror_area 400}}
    {"mirror 600 um2" {mirror_area 600}}
    {"follower at 3 uA" {follower_current 3e-6}}
    {"follower at 5 uA" {follower_current 5e-6}}
    {"gm margin 1.0" {gm_margin 1.0}}
    {"gm margin 1.2" {gm_margin 1.2}}
    {"second stage at 120 uA" {stage2_current 120e-6}}
    {"second stage at 140 uA" {stage2_current 140e-6}}
    {"Cc 22 x 22 um" {cc {w 22 l 22}}}
    {"Cc 26 x 26 um" {cc {w 26 l 26}}}
    {"followers 3 uA, mirror 400 um2, gm 1.0, stage 140 uA" {follower_current 3e-6 mirror_area 400 gm_margin 1.0 stage2_current 140e-6}}
    {"earlier chosen design" {degeneration 0.3 quad_area 300 quad_l 5 follower_current 5e-6 mirror_area 480 gm_margin 1.0 stage2_current 140e-6 stage2 {w 20 l 0.5} cc {w 25 l 25} rz_list {5 10 15 20 25 30}}}
}

proc sizing::run_study {} {
    variable study
    puts [format "%-52s %6s %6s %5s %6s %5s %6s %6s %6s %6s %5s" choice gain ugf spread pm gmarg idd sig_t sigma sys sat]
    foreach entry $study {
        lassign $entry name choices
        if {[catch {design $choices} result]} {
            puts [format "%-52s refused: %s" $name $result]
            continue
        }
        lassign $result sizes merged rows offset
        puts [summary_line $name $rows $offset]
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
    lassign [design $choices] sizes merged rows offset
    write_sizes [file join $out dda_sizes.tcl] $sizes
    write_figures [file join $out dda_figures.txt] $rows $offset
    puts [figure_table $rows]
    puts "worst corner [worst_corner $rows]"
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
