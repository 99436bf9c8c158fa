# Tables, length limits, corner choice, quad conduction and model figures of sizing/dda_sizing.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing dda_sizing.tcl]
set summary [file join $root sizing device_summary.tcl]
set cases [file join $root tests cases]
set failures 0

proc report {name ok {why ""}} {
    global failures
    if {$ok} {
        puts "pass $name"
    } else {
        puts "FAIL $name: [regsub -all {\s+} [string trim $why] " "]"
        incr failures
    }
}

# A listed miss: a case that fails and stays in. It is printed, and it fails
# the test only once it passes, so the listing must then go.
proc miss {name ok why reason} {
    global failures
    if {$ok} {
        puts "FAIL $name: passes, but it is listed as a miss ($reason)"
        incr failures
    } else {
        puts "miss $name: [regsub -all {\s+} [string trim $why] " "] (listed: $reason)"
    }
}

# Runs a body that must raise an error holding the pattern (a regexp)
proc refuses {name pattern body} {
    if {![catch {uplevel 1 $body} message]} {
        set shown [string range [string trim $message] 0 59]
        report $name 0 "no error, returned '$shown'[expr {[string length $message] > 60 ? " ..." : ""}]"
    } elseif {![regexp -- $pattern $message]} {
        report $name 0 "error without /$pattern/: $message"
    } else {
        report $name 1
    }
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc good_tables {} {
    global summary
    sizing::load_tables $summary
}

# committed tables
if {[catch {good_tables} message]} {
    report tables_committed_load 0 "$message (no later case can run)"
    exit 1
}
report tables_committed_load 1

# L limits
set ok [expr {![catch {sizing::check_length quad 10.0} message]}]
report length_10_accepted $ok $message
refuses length_10.005_refused {\m10(\.0*)? um\M} {sizing::check_length quad 10.005}
foreach l {0 -1 abc} {
    refuses length_${l}_refused {positive number} [list sizing::check_length quad $l]
}

refuses quad_l_10.005_refused {^quad: L of 10\.005 um .*\m10(\.0*)? um\M} {sizing::size {quad_size {} quad_l 10.005}}
refuses quad_size_l_10.005_refused {^quad_size: L of 10\.005 um} {sizing::size {quad_size {w 40 l 10.005}}}
refuses mirror_area_100000_refused {^mirror: .*\m10(\.0*)? um\M} {sizing::size {mirror {} mirror_area 100000}}
refuses mirror_l_10.005_refused {^mirror: L of 10\.005 um} {sizing::size {mirror {w 139.2 l 10.005}}}
refuses follower_a_l_10.005_refused {^follower_a: L of 10\.005 um} {sizing::size {follower_a {w 100 l 10.005}}}
refuses follower_c_l_10.005_refused {^follower_c: L of 10\.005 um} {sizing::size {follower_c {w 10 l 10.005}}}
refuses follower_a_source_l_10.005_refused {^follower_a_source: L of 10\.005 um} {sizing::size {follower_a_source {w 4 l 10.005}}}
set ok [expr {![catch {sizing::size {follower_c {w 10 l 10.0} follower_c_source {w 4 l 10.0}}} message]}]
report follower_c_l_10_accepted $ok $message

# topology and transconductor choices that must be refused
foreach {name choices pattern} {
    shifter_three   {shifter three}          {^shifter 'three' is none of: one two$}
    bypass_2        {bypass 2}               {^bypass '2' is none of: 0 a 1$}
    bypass_c        {bypass c}               {^bypass 'c' is none of: 0 a 1$}
    bypass_a_one_shifter {shifter one}       {^bypass a needs follower a, which only two shifters have$}
    quad_cascode_1  {quad_cascode 1}         {^quad_cascode '1' is none of: bias diode none$}
    quad_cascode_nc1 {quad_cascode nc1}      {^quad_cascode 'nc1' is none of: bias diode none$}
    quad_xmos       {quad xmos}              {^quad 'xmos' is none of: pmos nmos$}
    delta_negative  {delta -0.01}            {^delta '-0.01'}
    delta_garbled   {delta 0,2}              {^delta '0,2'}
    tail_garbled    {tail 1,7e-4}            {^tail '1,7e-4'}
    tail_zero       {tail 0}                 {^tail '0'}
    bypass_garbled  {bypass_a {w 30 l x}}    {^bypass_a: l 'x'}
    bypass_c_garbled {bypass 1 bypass_c {w 30 l x}} {^bypass_c: l 'x'}
    quad_size_garbled {quad_size {w 40 l x}} {^quad_size: l 'x'}
    quad_size_no_l  {quad_size {w 40}}       {^quad_size: 'w 40' is not \{w W l L\}$}
    quad_size_extra {quad_size {w 40 l 2.5 m 2}} {^quad_size: .* is not \{w W l L\}$}
    mirror_garbled  {mirror {w 139,2 l 3.5}} {^mirror: w '139,2'}
    source_garbled  {follower_c_source {w 4 l 1O}} {^follower_c_source: l '1O'}
    source_and_current {follower_a_current 2e-6} {^follower_a: give its source's size or its current, one of the two$}
    source_nor_current {follower_c_source {}} {^follower_c: give its source's size or its current, one of the two$}
    current_garbled {follower_a_source {} follower_a_current 2u} {^follower_a_current '2u'}
    degeneration_l_garbled {degeneration_l 43,4} {^degeneration_l '43,4'}
    degeneration_l_without {degeneration 0}  {^degeneration_l '[0-9.]+' is given, but degeneration 0 leaves no resistor$}
    degeneration_garbled {degeneration -0.1 degeneration_l {}} {^degeneration '-0.1'}
    rz_garbled      {rz 3O}                  {^rz '3O'}
    rz_zero         {rz 0}                   {^rz '0'}
    gate_bypass_garbled {gate_bypass {w 18 l x}} {^gate_bypass: l 'x'}
    gate_bypass_no_l {gate_bypass {w 18}}    {^gate_bypass: 'w 18' is not \{w W l L\}$}
    gate_bypass_zero {gate_bypass {w 0 l 18}} {^gate_bypass: w '0'}
    cascode_diodes_one {cascode_diodes {10}} {^cascode_diodes '10' is not two widths$}
    follower_below_table {follower_a_source {w 0.198 l 10} follower_a {w 100 l 1}}  {^follower_a: 9.9e-10 A per square is outside}
    source_too_narrow {follower_a_source {} follower_a_current 9.9e-8} {^follower_a_source: width '0.04' is below the kit's 0.15 um}
    follower_above_table {follower_c_source {} follower_c_current 3.03e-6 follower_c {w 1 l 1}}   {^follower_c: 3.03e-06 A per square is outside}
    followers_swapped {follower_a {w 10 l 4} follower_c {w 100 l 1}}      {^follower_c shifts .* less than follower_a}
} {
    refuses choice_${name}_refused $pattern [list sizing::size $choices]
}
# one shifter has no follower a, so its sizes are not read
set ok [expr {![catch {sizing::size {shifter one bypass 1 follower_a {w 100 l 10.005} follower_a_source {} follower_a_current 0}} message]}]
report one_shifter_ignores_follower_a $ok $message

# missing and broken tables
set missing /tmp/dda_sizing_test_missing_[pid].tcl
file delete $missing
refuses tables_missing_file {cannot read} [list sizing::load_tables $missing]

# broken tables are derived from the committed ones at run time
set scratch /tmp/dda_sizing_test.[pid]
file delete -force $scratch
file mkdir $scratch
set good $sizing::tables
proc variant {name tables {tail ""}} {
    global scratch
    set path [file join $scratch tables_$name.tcl]
    set channel [open $path w]
    puts $channel "set device_summary [list $tables]$tail"
    close $channel
    return $path
}
proc without {tables args} {
    dict unset tables {*}$args
    return $tables
}
proc with {tables value args} {
    dict set tables {*}$args $value
    return $tables
}
set follower [dict get $good tt_hot pmos follower]
lset follower 0 0 1,2e-08
set paths [dict create \
    no_key [variant no_key [without $good ss_cold pmos cgd_per_um]] \
    no_gds_vds [variant no_gds_vds [without $good tt nmos gds_vds]] \
    no_vt_shift [variant no_vt_shift [without $good ff_hot pmos vt_shift_l]] \
    garbled [variant garbled [with $good $follower tt_hot pmos follower]] \
    no_corner [variant no_corner [dict remove $good ss_hot]] \
    not_tcl [variant not_tcl $good " \{"] \
    empty [variant empty [with $good {} tt pmos kprime]]]

foreach {name pattern} {
    no_key    {ss_cold pmos has no cgd_per_um}
    no_gds_vds {tt nmos has no gds_vds}
    no_vt_shift {ff_hot pmos has no vt_shift_l}
    garbled   {tt_hot pmos follower holds '1,2e-08'}
    no_corner {ss_hot}
    not_tcl   {does not parse}
    empty     {tt pmos kprime}
} {
    set path [dict get $paths $name]
    refuses tables_$name $pattern [list sizing::load_tables $path]

    set out [file join $scratch $name]
    file mkdir $out
    set status [catch {exec tclsh [file join $root sizing dda_sizing.tcl] -summary $path -out $out 2>@1} output]
    regsub {\n?child process exited abnormally$} $output "" output
    set written [file exists [file join $out dda_sizes.tcl]]
    if {$status == 0} {
        report tables_${name}_command 0 "exit status 0: $output"
    } elseif {$written} {
        report tables_${name}_command 0 "dda_sizes.tcl was written"
    } else {
        report tables_${name}_command [regexp -- $pattern $output] \
            "refused, but the message lacks /$pattern/: $output"
    }
}
file delete -force $scratch

# committed tables again after the broken ones
good_tables

# worst corner, both dict orders
# ugf: b has 20/22 = 0.91 against a's phase margin 56/58 = 0.97
# pm: a has 50/58 = 0.86 against b's ugf 23/22 = 1.05
foreach {decides a b worst} {
    ugf {ugf_mhz 30 pm_deg 56} {ugf_mhz 20 pm_deg 70} b
    pm  {ugf_mhz 25 pm_deg 50} {ugf_mhz 23 pm_deg 65} a
} {
    foreach order {{a b} {b a}} {
        set rows {}
        foreach corner $order { dict set rows $corner [set $corner] }
        set picked [sizing::worst_corner $rows]
        report worst_corner_${decides}_[join $order _] [expr {$picked eq $worst}] \
            "picked $picked, expected $worst"
    }
}

# Rz pick: enough gain margin at every corner comes before the UGF and phase margin
# margin; rows of one corner, margins min(ugf/22, pm/58)
set steady {tt {ugf_mhz 24 pm_deg 60 gain_margin_db 10.5}}
set steadier {tt {ugf_mhz 26 pm_deg 64 gain_margin_db 12}}
set ringing {tt {ugf_mhz 30 pm_deg 70 gain_margin_db 9.9}}
foreach {name candidates expected} [list \
    guard_first  [list 20 $ringing 30 $steady] 30 \
    guard_second [list 30 $steady 20 $ringing] 30 \
    margin_first  [list 20 $steadier 30 $steady] 20 \
    margin_second [list 30 $steady 20 $steadier] 20 \
    none_stable [list 20 $ringing 30 [dict create tt {ugf_mhz 20 pm_deg 50 gain_margin_db 9}]] 20 \
] {
    set picked [sizing::pick_rz $candidates]
    report pick_rz_$name [expr {$picked == $expected}] "picked $picked, expected $expected"
}
refuses pick_rz_no_candidates {no candidates} {sizing::pick_rz {}}
refuses pick_rz_no_gain_margin {gain_margin_db} {sizing::pick_rz {20 {tt {ugf_mhz 30 pm_deg 70}}}}

# least saturation margin, both orders
foreach {name devices expected} {
    cascode_first {cascode {vds 0.30 vdsat 0.20} quad {vds 0.40 vdsat 0.32}} quad
    quad_first    {quad {vds 0.40 vdsat 0.32} cascode {vds 0.30 vdsat 0.20}} quad
} {
    lassign [sizing::least_saturation $devices] margin device
    report least_saturation_$name [expr {$device eq $expected && [near $margin 0.08 1e-9]}] \
        "picked $device at $margin V, expected $expected at 0.08 V"
}
refuses least_saturation_empty {no devices} {sizing::least_saturation {}}

# saturation voltage: Vov/(1 + eta), never below 4 kT/q (103.5 mV at 27 C, 80.4 mV at -40 C)
foreach {name arguments expected} {
    strong  {tt nmos 0.30 0.2} 0.25
    weak    {tt nmos 0.05 0.2} 0.10346
    cold    {tt_cold nmos 0.05 0.2} 0.08037
} {
    set value [sizing::saturation_voltage {*}$arguments]
    report saturation_voltage_$name [near $value $expected 1e-3] "got $value, expected $expected"
}

# output conductance: gds/gm is read from the table (1 uA per square) at Vds
# times the ratio of gm/Id, the device's over the table's, and log gds/Id is
# interpolated against log L; the cases are worked out from the table rows
proc gds_row {corner device l vds} {
    foreach entry [dict get $sizing::tables $corner $device gds_vds] {
        lassign $entry length drain ratio
        if {$length == $l && abs($drain - $vds) < 1e-9} { return $ratio }
    }
    error "no gds_vds row at L $l, Vds $vds"
}
proc gm_id_row {corner device density} {
    lindex [lsearch -inline -exact -real -index 1 [dict get $sizing::tables $corner $device gm_id] $density] 2
}
set row [gds_row tt nmos 2 0.5]
set value [sizing::output_conductance tt nmos 2 0.5 1e-6]
report output_conductance_table_row [near $value $row 1e-9] "gds/Id $value at the table's density, the row is $row"
set scale [expr {[gm_id_row tt nmos 1e-5] / [gm_id_row tt nmos 1e-6]}]
set value [sizing::output_conductance tt nmos 2 [expr {0.5 / $scale}] 1e-5]
report output_conductance_density [near $value [expr {$row * $scale}] 1e-9] \
    "gds/Id $value at 10 uA per square, expected [expr {$row * $scale}] (gm/Id ratio $scale)"
report output_conductance_density_less [expr {$scale < 0.6}] "gm/Id ratio $scale of 10 uA and 1 uA per square"
set longer [gds_row tt nmos 4 0.5]
set value [sizing::output_conductance tt nmos [expr {2 * sqrt(2)}] 0.5 1e-6]
report output_conductance_log_length [near $value [expr {sqrt($row * $longer)}] 1e-9] \
    "gds/Id $value at L 2.83 um, expected [expr {sqrt($row * $longer)}] between $row and $longer"
set base [sizing::output_conductance tt nmos 1.0 0.3 1e-6]
set higher [sizing::output_conductance tt nmos 1.0 0.5 1e-6]
report output_conductance_falls [expr {$higher < $base}] "gds/Id $higher at 0.5 V, $base at 0.3 V"

# channel charges: saturation, Vds = 0 and a clamp below 0, against the
# charge-sheet model's hand values (Cgs, Cgd, Cdg - Cgd, Cdd - Cgd over Cgs in saturation)
foreach {name alpha expected} {
    saturated 0    {1 0 0.4 0}
    zero_vds  1    {0.75 0.75 0 -0.25}
    clamped   -0.5 {1 0 0.4 0}
} {
    set shares [sizing::channel_charges $alpha]
    set ok [expr {[llength $shares] == 4}]
    foreach share $shares value $expected {
        if {$share eq "" || abs($share - $value) > 1e-12} { set ok 0 }
    }
    report channel_charges_$name $ok "shares $shares, expected $expected"
}
# a device in the triode region gets its Cgd and loses drain transcapacitance
set saturated [sizing::mos tt nmos 139.2 3.5 100e-6 0 0.6]
set knee [sizing::mos tt nmos 139.2 3.5 100e-6 0 0.12]
report mos_knee_cgd [expr {[dict get $knee cgd] > 3 * [dict get $saturated cgd] && [dict get $knee cm] < [dict get $saturated cm]}] \
    "Cgd [dict get $knee cgd] and [dict get $saturated cgd], cm [dict get $knee cm] and [dict get $saturated cm] at 0.12 V and 0.6 V"

# body effect: gmb = gm * dVt/dVsb, worked out here from the tt nmos table at Vsb 1 V
set vt_points [dict get $sizing::tables tt nmos vt_vsb]
set eta [expr {([sizing::interpolate $vt_points 1.25] - [sizing::interpolate $vt_points 0.75]) / 0.5}]
set device [sizing::mos tt nmos 20 2 10e-6 1.0]
set ratio [expr {[dict get $device gmb] / [dict get $device gm]}]
report mos_gmb_over_gm [near $ratio $eta 1e-9] "gmb/gm $ratio, dVt/dVsb from the table $eta"
report mos_gmb_over_gm_range [expr {$eta > 0.05 && $eta < 0.6}] "dVt/dVsb $eta is outside 0.05 to 0.6"

# threshold against length: at the same current per square, a device 0.5 um long
# differs in Vgs from one 2 um long by the difference of the table's shifts
set shifts [dict get $sizing::tables tt pmos vt_shift_l]
set expected [expr {[lindex [lsearch -inline -real -index 0 $shifts 0.5] 1] - [lindex [lsearch -inline -real -index 0 $shifts 2] 1]}]
set short [dict get [sizing::mos tt pmos 10 0.5 20e-6] vgs]
set long [dict get [sizing::mos tt pmos 10 2 5e-6] vgs]
report mos_vgs_length_shift [expr {abs(($short - $long) - $expected) < 1e-9 && abs($expected) > 0.01}] \
    "Vgs at 0.5 um less Vgs at 2 um is [expr {$short - $long}] V, the table's shifts give $expected V"

# unknown choice
refuses unknown_choice {nonsense} {sizing::size {nonsense 1}}

# interpolation
foreach {name arguments expected} {
    interpolate_middle       {{{1 10} {3 30}} 2}                          20
    interpolate_below        {{{1 10} {3 30}} 0}                          10
    interpolate_above        {{{1 10} {3 30}} 5}                          30
    interpolate_log_x        {{{1 0} {100 2}} 10 1 1}                     1
    interpolate_log_x_column {{{9 1 0 5} {9 100 2 5}} 10 2 1 1}           1
} {
    set value [sizing::interpolate {*}$arguments]
    report $name [near $value $expected 1e-12] "got $value, expected $expected"
}

# gm of one pmos against its own table row
set reader [interp create -safe]
$reader invokehidden source $summary
set points [$reader eval {dict get $device_summary tt pmos gm_id}]
interp delete $reader
set row [lsearch -inline -exact -real -index 1 $points 1e-6]
if {$row eq ""} {
    report mos_tt_pmos_gm 0 "tt pmos gm_id has no row at 1e-6 A per square"
} else {
    set expected [expr {10e-6 * [lindex $row 2]}]
    set gm [dict get [sizing::mos tt pmos 20 2 10e-6] gm]
    report mos_tt_pmos_gm [near $gm $expected 1e-3] "gm $gm, table gives $expected"
}

# follower Vgs: the table row at 1e-7 A per square, moved by the table's Vt shift of L
set points [dict get $sizing::tables tt pmos follower]
set row [lsearch -inline -exact -real -index 0 $points 1e-7]
set shift_1um [lindex [lsearch -inline -real -index 0 [dict get $sizing::tables tt pmos vt_shift_l] 1] 1]
lassign [sizing::follower_vgs tt pmos follower_a 20 2 1e-6] vgs_2um gain_2um
lassign [sizing::follower_vgs tt pmos follower_a 10 1 1e-6] vgs_1um
report follower_vgs_table_row [expr {abs($vgs_2um - [lindex $row 1]) < 1e-9 && abs($gain_2um - [lindex $row 2]) < 1e-9}] \
    "Vgs $vgs_2um and gain $gain_2um, the table row is $row"
report follower_vgs_length_shift [expr {abs($vgs_1um - $vgs_2um - $shift_1um) < 1e-9 && abs($shift_1um) > 0.01}] \
    "Vgs at 1 um less Vgs at 2 um is [expr {$vgs_1um - $vgs_2um}] V, the table's shift $shift_1um V"
# a decade below the table: Vgs falls on with the slope of the first two rows
set first [lindex $points 0]
set second [lindex $points 1]
lassign [sizing::follower_vgs tt pmos follower_a 20 2 1.01e-8] vgs_low
set expected [expr {[lindex $first 1] + log(1.01e-9 / [lindex $first 0]) * ([lindex $second 1] - [lindex $first 1]) / log([lindex $second 0] / [lindex $first 0])}]
report follower_vgs_below_table [expr {abs($vgs_low - $expected) < 1e-9 && $vgs_low < [lindex $first 1]}] \
    "Vgs $vgs_low V at 1.01 nA per square, expected $expected V"
lassign [sizing::follower_vgs tt pmos follower_c 1 1 3e-6] vgs_top
report follower_vgs_top_row [expr {abs($vgs_top - [lindex $points end 1] - [sizing::interpolate [dict get $sizing::tables tt pmos vt_shift_l] 1]) < 1e-9}] \
    "Vgs $vgs_top V at the table's last row"
set shift [sizing::level_shift tt pmos two {w 20 l 2} 1e-6 {w 10 l 1} 1e-6]
report level_shift_two [expr {abs([dict get $shift vb] - ($vgs_1um - $vgs_2um)) < 1e-12}] "Vb [dict get $shift vb]"
set shift [sizing::level_shift tt pmos one {} 0 {w 10 l 1} 1e-6]
report level_shift_one [expr {abs([dict get $shift vb] - $vgs_1um) < 1e-12 && [dict get $shift gain_a] == 1}] "Vb [dict get $shift vb]"

# delta for a tail: beta * [delta^2 + (delta + Vb)^2], and below beta * Vb^2 c and d are off
foreach {name tail expected} {
    conducting  0.29e-3   0.2
    at_zero     0.09e-3   0.0
    off         0.0625e-3 -0.05
} {
    set delta [sizing::balance_delta 1e-3 0.3 $tail]
    report balance_delta_$name [expr {abs($delta - $expected) < 1e-9}] "delta $delta V, expected $expected V"
}

# square-law currents: at balance a carries beta/2 (delta + Vb)^2, and the sum is the tail
set currents [sizing::quad_currents {sizing::square_law 1e-3} {0.5 0.5 0.2 0.2} 0.29e-3]
report quad_currents_balance [expr {abs([lindex $currents 0] - 0.125e-3) < 1e-12 && abs([lindex $currents 2] - 0.02e-3) < 1e-12}] \
    "currents $currents"
set currents [sizing::quad_currents {sizing::square_law 1e-3} {0.55 0.45 0.25 0.15} 0.29e-3]
report quad_currents_sum [expr {abs([tcl::mathop::+ {*}$currents] - 0.29e-3) < 1e-12}] "currents $currents"
refuses quad_currents_too_much {cannot carry} {sizing::quad_currents {sizing::table_law tt pmos 1e-9} {0 0 0 0} 1}

# least share over +-0.2 V, worked out by hand: at v = 0.2 V the source moves by
# s = (-0.7 + sqrt(0.45)) / 2, and c keeps ((0.2 + s - 0.1) / 0.2)^2 = 0.18237
set shares [sizing::least_shares {sizing::square_law 1e-3} {0.5 0.5 0.2 0.2} 0.29e-3 0.2]
set expected [expr {((0.2 + (-0.7 + sqrt(0.45)) / 2 - 0.1) / 0.2) ** 2}]
report least_shares_hand [expr {abs([lindex $shares 2] - $expected) < 1e-9 && abs([lindex $shares 3] - $expected) < 1e-9}] \
    "shares $shares, c and d expected $expected"
# c and d apart, both orders
foreach {name overdrives expected} {
    d_lower {0.5 0.5 0.25 0.2} d
    c_lower {0.5 0.5 0.2 0.25} c
} {
    set tail [expr {1e-3 / 2 * (0.25 + 0.25 + 0.0625 + 0.04)}]
    lassign [sizing::least_device [sizing::least_shares {sizing::square_law 1e-3} $overdrives $tail 0.2]] device
    report least_shares_$name [expr {$device eq $expected}] "picked $device, expected $expected"
}
# c and d off: no share at all
set shares [sizing::least_shares {sizing::square_law 1e-3} {0.25 0.25 -0.05 -0.05} 0.0625e-3 0.2]
report least_shares_off [expr {[lindex $shares 2] == 0 && [lindex $shares 3] == 0}] "shares $shares"

# least device, unequal values in both orders
foreach {name shares expected} {
    a_b  {0.4 0.5 1 1}   a
    b_a  {0.5 0.4 1 1}   b
    c_d  {1 1 0.2 0.3}   c
    d_c  {1 1 0.3 0.2}   d
    tie  {1 1 0.2 0.2}   c
} {
    lassign [sizing::least_device $shares] device share
    report least_device_$name [expr {$device eq $expected}] "picked $device, expected $expected"
}

# corners under 10%: just under and at the limit, in both orders
foreach {name rows expected} {
    under_first {ss_cold {least_share 0.0999 least_device c} tt {least_share 0.1 least_device c}} ss_cold
    under_last  {tt {least_share 0.1 least_device c} ss_cold {least_share 0.0999 least_device d}} ss_cold
    none        {tt {least_share 0.1 least_device c} ss_cold {least_share 0.3 least_device d}} {}
} {
    set misses [sizing::conduction_misses $rows]
    report conduction_misses_$name [expr {$misses eq $expected}] "misses '$misses', expected '$expected'"
}
set line [sizing::conduction_line {tt {least_share 0.1 least_device c} ss_cold {least_share 0.0999 least_device d}}]
report conduction_line_names_corner [string match "under 10% *ss_cold (d 10.0%)*" $line] $line
report conduction_line_leaves_tt [expr {![string match "*tt*" $line]}] $line

# transistor caps: the tables' own density reads the tables, weak inversion has no
# Cgs and more Cgb, strong inversion more Cgs
lassign [sizing::gate_share tt pmos $sizing::cap_density] cgs_scale cgb_scale
report gate_share_table [expr {abs($cgs_scale - 1) < 1e-12 && abs($cgb_scale - 1) < 1e-12}] "$cgs_scale $cgb_scale"
lassign [sizing::gate_share tt pmos 1e-9] weak_cgs weak_cgb
lassign [sizing::gate_share tt pmos 3e-5] strong_cgs strong_cgb
report gate_share_weak [expr {$weak_cgs < 0.05 && $weak_cgb > 1.5}] "Cgs x $weak_cgs, Cgb x $weak_cgb at 1 nA per square"
report gate_share_strong [expr {$strong_cgs > 1 && $strong_cgb < 1}] "Cgs x $strong_cgs, Cgb x $strong_cgb at 30 uA per square"

# current per square past both ends of the table
set first [lindex [dict get $sizing::tables tt pmos vov_square] 0]
set last [lindex [dict get $sizing::tables tt pmos vov_square] end]
set below [sizing::square_current tt pmos [expr {[lindex $first 1] - 0.1}]]
set above [sizing::square_current tt pmos [expr {[lindex $last 1] + 0.1}]]
report square_current_below [expr {$below > 0 && $below < 0.1 * [lindex $first 0]}] "$below A below the table's [lindex $first 0] A"
report square_current_above [expr {$above > [lindex $last 0]}] "$above A above the table's [lindex $last 0] A"

# sizes files the netlist writer takes, for each quad and shifter choice
set scratch /tmp/dda_sizing_test_sizes.[pid]
file delete -force $scratch
file mkdir $scratch
foreach {name choices devices} {
    pmos_two_bypass_a {quad_cascode diode}                49
    pmos_two_bypass {bypass 1}                            53
    pmos_two        {bypass 0}                            45
    pmos_one_bypass {shifter one bypass 1}                41
    pmos_one        {shifter one bypass 0}                37
    pmos_cascode_bias {quad_cascode bias}                 49
    pmos_no_gate_bypass {gate_bypass {}}                  48
    nmos_two_bypass_a {quad nmos vcm 2.3}                 49
    nmos_one        {quad nmos vcm 2.3 shifter one bypass 0} 37
} {
    if {[catch {sizing::size $choices} result]} {
        report sizes_${name}_netlist 0 "sizing refused: $result"
        continue
    }
    set path [file join $scratch $name.tcl]
    sizing::write_sizes $path [lindex $result 0]
    set netlist [file join $scratch $name.spice]
    set status [catch {exec tclsh [file join $root sizing check netlist.tcl] $path $netlist 2>@1} output]
    set count -1
    if {$status == 0} {
        set channel [open $netlist]
        set count [llength [regexp -all -inline -line {^X} [read $channel]]]
        close $channel
    }
    report sizes_${name}_netlist [expr {$status == 0 && $count == $devices}] "status $status, $count devices for $devices: $output"
}

# bypass a: a capacitor on follower a's node only, none on c's
set netlist [file join $scratch pmos_two_bypass_a.spice]
set text ""
if {[file exists $netlist]} {
    set channel [open $netlist]
    set text [read $channel]
    close $channel
}
set bypass_lines [regexp -all -inline -line {^XCB\S+ \S+ \S+} $text]
set to_a [llength [lsearch -all -regexp $bypass_lines { fa[pn][12]$}]]
report netlist_bypass_a_only [expr {[llength $bypass_lines] == 4 && $to_a == 4}] "bypass capacitors: $bypass_lines"

# quad cascode gates: on nc1 with the diode, on ibias with the bias line
foreach {name gate} {pmos_two_bypass_a nc1 pmos_cascode_bias ibias} {
    set netlist [file join $scratch $name.spice]
    set line ""
    if {[file exists $netlist]} {
        set channel [open $netlist]
        set line [lsearch -inline -regexp [split [read $channel] \n] {^XPC1 }]
        close $channel
    }
    report netlist_quad_cascode_gate_$name [expr {[lindex $line 2] eq $gate}] "XPC1 line '$line', gate should be $gate"
}

# gate bypass: a cap_cmim from nc1 to vss, or none when its choice is empty
foreach {name expected} {pmos_two_bypass_a {{XCNC nc1 vss cap_cmim w=18u l=18u}} pmos_no_gate_bypass {}} {
    set netlist [file join $scratch $name.spice]
    set lines {}
    if {[file exists $netlist]} {
        set channel [open $netlist]
        set lines [lsearch -all -inline -regexp [split [read $channel] \n] {^X\S+ nc1 \S+ cap_cmim }]
        close $channel
    }
    report netlist_gate_bypass_$name [expr {$lines eq $expected}] \
        "capacitors on nc1: '$lines', expected '$expected'"
}
file delete -force $scratch

# explicit sizes are written as given, and the sources' currents follow their W/L
# against the 4/2 unit at 10 uA
set explicit {quad_size {w 33.3 l 3.1} tail 80e-6 mirror {w 120 l 4} degeneration_l 40
    follower_a_source {w 3 l 9} follower_c_source {w 5 l 8} cascode_diodes {12 22} rz 28
    follower_a {w 90 l 2} follower_c {w 12 l 6} bypass_a {w 25 l 25} gate_bypass {w 14 l 16}}
lassign [sizing::size $explicit] sizes merged
set wrong {}
foreach {role expected} {
    quad {device pmos w 33.3 l 3.1}
    tail {device pmos w 32.0 l 2}
    mirror {device nmos w 120 l 4}
    degeneration {device rppd w 4.0 l 40}
    follower_a_source {device pmos w 3 l 9}
    follower_c_source {device pmos w 5 l 8}
    follower_a {device pmos w 90 l 2}
    follower_c {device pmos w 12 l 6}
    bypass_a {device cmim w 25 l 25}
    gate_bypass {device cmim w 14 l 16}
    cascode_diode1 {device nmos w 12 l 1}
    cascode_diode2 {device nmos w 22 l 1}
    rz {device rppd w 2 l 28}
} {
    set given [dict get $sizes $role]
    foreach {key value} $expected {
        if {![dict exists $given $key] || [dict get $given $key] != $value} { lappend wrong "$role $given" }
    }
}
report explicit_sizes_used [expr {![llength $wrong]}] "not as given: $wrong"
set op [sizing::operating_point $sizes $merged tt]
set current_a [dict get $op source_a current]
set current_c [dict get $op source_c current]
report explicit_source_currents [expr {[near $current_a [expr {10e-6 * (3 / 9.0) / 2}] 1e-9] && [near $current_c [expr {10e-6 * (5 / 8.0) / 2}] 1e-9]}] \
    "source currents $current_a A and $current_c A, expected 1.667 uA and 3.125 uA"
report explicit_tail_current [near [dict get $op it] 80e-6 1e-9] "tail [dict get $op it] A"

# the written file holds the same numbers, and the netlist writer takes it
set scratch /tmp/dda_sizing_test_explicit.[pid]
file delete -force $scratch
file mkdir $scratch
set path [file join $scratch explicit.tcl]
sizing::write_sizes $path $sizes
set reader [interp create -safe]
$reader invokehidden source $path
set written [$reader eval {set dda_sizes}]
interp delete $reader
set wrong {}
dict for {role entry} $sizes {
    if {$role eq "topology"} {
        if {[dict get $written $role] ne $entry} { lappend wrong $role }
        continue
    }
    if {![dict exists $entry device]} { continue }
    foreach key {w l} {
        if {[dict get $written $role $key] != [dict get $entry $key]} { lappend wrong "$role $key" }
    }
}
report explicit_sizes_written [expr {![llength $wrong]}] "differ in the file: $wrong"
set status [catch {exec tclsh [file join $root sizing check netlist.tcl] $path [file join $scratch explicit.spice] 2>@1} output]
report explicit_sizes_netlist [expr {$status == 0}] $output
file delete -force $scratch

# quad cascode on the lower cascode diode: x0 sits that diode's Vgs plus the
# cascode's Vsg above vss, lower than with the gate on ibias, at every corner
set wrong {}
lassign [sizing::size {quad_cascode diode}] diode_sizes diode_merged
lassign [sizing::size {quad_cascode bias}] bias_sizes bias_merged
foreach corner $sizing::corners {
    set diode [sizing::operating_point $diode_sizes $diode_merged $corner]
    set bias [sizing::operating_point $bias_sizes $bias_merged $corner]
    set nc1 [dict get $diode bias cascode_diode2 vds]
    set expected [expr {$nc1 + [dict get $diode quad_cascode vgs]}]
    if {abs([dict get $diode x0_v] - $expected) > 1e-9 || [dict get $diode x0_v] >= [dict get $bias x0_v] - 0.05} {
        lappend wrong [format "%s x0 %.3f V (nc1 %.3f V), %.3f V on ibias" $corner [dict get $diode x0_v] $nc1 [dict get $bias x0_v]]
    }
}
report quad_cascode_diode_lowers_x0 [expr {![llength $wrong]}] [join $wrong {; }]

# the gate bypass is a capacitor from nc1 to ground of the corner's cap_cmim
# per um2, and nothing else of the network changes
lassign [sizing::size {}] bypassed_sizes bypassed_merged
lassign [sizing::size {gate_bypass {}}] bare_sizes bare_merged
report gate_bypass_sized [expr {[dict get $bypassed_sizes gate_bypass] eq {device cmim w 18 l 18}
    && ![dict exists $bare_sizes gate_bypass]}] "gate_bypass [dict get $bypassed_sizes gate_bypass], without it [dict exists $bare_sizes gate_bypass]"
set inputs {vpp 0 vpn 0 vnp inject vnn 0}
set wrong {}
foreach corner {ss_cold ff_hot} {
    set bypassed_op [sizing::operating_point $bypassed_sizes $bypassed_merged $corner]
    set bare_op [sizing::operating_point $bare_sizes $bare_merged $corner]
    set bypassed [lindex [sizing::network $bypassed_op $bypassed_sizes $bypassed_merged $inputs] 0]
    set bare [lindex [sizing::network $bare_op $bare_sizes $bare_merged $inputs] 0]
    set expected [expr {[dict get $sizing::tables $corner cmim c_per_um2] * 18 * 18}]
    set entries {}
    foreach matrix [list $bypassed $bare] {
        dict for {row columns} $matrix {
            dict for {column entry} $columns { dict set entries "$row $column" 1 }
        }
    }
    foreach key [dict keys $entries] {
        lassign $key row column
        lassign [sizing::dict_or_zero $bypassed $row $column] g c
        lassign [sizing::dict_or_zero $bare $row $column] bare_g bare_c
        set added [expr {$row eq "nc1" && $column eq "nc1" ? $expected : 0.0}]
        if {$g != $bare_g || abs($c - $bare_c - $added) > 1e-6 * $expected} {
            lappend wrong [format "%s %s: %g F against %g F" $corner $key $c $bare_c]
        }
    }
    if {!($expected > 0.3e-12 && $expected < 0.8e-12)} {
        lappend wrong [format "%s: %g F for 18 x 18 um" $corner $expected]
    }
}
report gate_bypass_stamped [expr {![llength $wrong]}] [join $wrong {; }]

# it keeps the coupling of the cascodes' gates off nc1 and vbnc, which costs
# phase margin at ff_hot
set bypassed [dict get [sizing::loop_figures [sizing::operating_point $bypassed_sizes $bypassed_merged ff_hot] $bypassed_sizes $bypassed_merged] pm_deg]
set bare [dict get [sizing::loop_figures [sizing::operating_point $bare_sizes $bare_merged ff_hot] $bare_sizes $bare_merged] pm_deg]
report gate_bypass_phase_margin [expr {$bypassed > $bare + 1}] \
    [format "phase margin %.1f degrees with the gate bypass, %.1f without, at ff_hot" $bypassed $bare]

# the network holds a node for every follower
foreach {name choices nodes} {
    two {}          {fap1 fcp1 fan1 fcn1 fap2 fcp2 fan2 fcn2}
    one {shifter one bypass 1} {fcp1 fcn1 fcp2 fcn2}
} {
    lassign [sizing::size $choices] sizes merged
    set op [sizing::operating_point $sizes $merged tt]
    set unknowns [lindex [sizing::network $op $sizes $merged {vpp 0 vpn 0 vnp inject vnn 0}] 1]
    set followers [lsearch -all -inline -regexp $unknowns {^f[ac][pn][12]$}]
    report network_followers_$name [expr {[lsort $followers] eq [lsort $nodes]}] "follower nodes $followers"
}

# the chosen design
lassign [sizing::design {}] sizes merged rows offset conduction

# conduction printout: a row for every corner, delta solving the tail at each
# corner and gm = beta * Vb there
set table [split [sizing::conduction_table $conduction] \n]
report conduction_table_rows [expr {[llength $table] == [llength $sizing::corners] + 1}] "[llength $table] lines"
set squares [expr {[dict get $sizes quad w] / double([dict get $sizes quad l])}]
set wrong {}
dict for {corner row} $conduction {
    set beta [expr {[dict get $sizing::tables $corner pmos kprime] * $squares}]
    set delta [dict get $row delta]
    set vb [dict get $row vb]
    set tail [expr {$beta * ($delta ** 2 + ($delta + $vb) ** 2)}]
    if {abs($tail / [dict get $row tail] - 1) > 1e-9 || abs([dict get $row gm] / ($beta * $vb) - 1) > 1e-12} {
        lappend wrong $corner
    }
}
report conduction_rows_square_law [expr {![llength $wrong]}] "rows off at $wrong"

# a tail from a delta of 0.15 V leaves c under 10% at ff_cold, and the printout says so
lassign [sizing::size {tail {} delta 0.15}] low_sizes low_merged
set low [sizing::conduction $low_sizes $low_merged]
set line [sizing::conduction_line $low]
report conduction_under_reported [expr {"ff_cold" in [sizing::conduction_misses $low] && [string match "*ff_cold (c *" $line]}] $line

# offset Monte Carlo
set op [sizing::operating_point $sizes $merged tt]
set first [sizing::offset_monte_carlo $op $sizes $merged 200 7]
set second [sizing::offset_monte_carlo $op $sizes $merged 200 7]
report offset_same_seed [expr {$first eq $second}] "$first against $second"

# the followers' share: with a follower gm a million times higher, the sources'
# current errors vanish and the transconductor's sigma falls
set stiff $op
foreach side {a c} {
    dict set stiff follower_$side gm [expr {1e6 * [dict get $op follower_$side gm]}]
}
set stiff_offset [sizing::offset_monte_carlo $stiff $sizes $merged 200 7]
miss offset_follower_sources_count [expr {[dict get $stiff_offset transconductor] < 0.9 * [dict get $first transconductor]}] \
    "sigma [dict get $stiff_offset transconductor] mV with stiff followers, [dict get $first transconductor] mV" \
    "written for sources of 0.8/2 um; with the chosen 4/10 um sources and the quad dominating, stiff followers take less than 10% off"

# the same with the follower sources of 0.8/2 um that the case above was written for
lassign [sizing::size {follower_a_source {w 0.8 l 2} follower_c_source {w 0.8 l 2}}] small_source_sizes small_source_merged
set small_op [sizing::operating_point $small_source_sizes $small_source_merged tt]
set small_first [sizing::offset_monte_carlo $small_op $small_source_sizes $small_source_merged 200 7]
set small_stiff $small_op
foreach side {a c} {
    dict set small_stiff follower_$side gm [expr {1e6 * [dict get $small_op follower_$side gm]}]
}
set small_stiff_offset [sizing::offset_monte_carlo $small_stiff $small_source_sizes $small_source_merged 200 7]
report offset_small_follower_sources_count [expr {[dict get $small_stiff_offset transconductor] < 0.9 * [dict get $small_first transconductor]}] \
    "sigma [dict get $small_stiff_offset transconductor] mV with stiff followers, [dict get $small_first transconductor] mV, sources 0.8/2 um"

# c and d carry weight: without their gm the transconductor's sigma changes
set no_c $op
dict set no_c c gm 0.0
dict set no_c c current 0.0
dict set no_c gm1 [expr {[dict get $op a gm] * [dict get $op shift gain_a]}]
set no_c_offset [sizing::offset_monte_carlo $no_c $sizes $merged 200 7]
report offset_c_weight [expr {abs([dict get $no_c_offset transconductor] - [dict get $first transconductor]) > 0.05 * [dict get $first transconductor]}] \
    "sigma [dict get $no_c_offset transconductor] mV without c and d, [dict get $first transconductor] mV"

lassign [sizing::design {mirror {} mirror_area 120}] small_sizes small_merged small_rows small_offset
set load [dict get $offset load]
set small_load [dict get $small_offset load]
report offset_load_grows_with_small_mirror [expr {$small_load > $load}] \
    "load sigma $small_load mV at 120 um2, $load mV at the default area"

# mismatch: Vt over the root of the area, the current factor with the kit's
# 3 nm of W and of L besides Abeta, worked out by hand for a 40/2.5 PMOS
lassign [sizing::mismatch tt pmos 40 2.5] sigma_vt sigma_beta
set expected_beta [expr {sqrt(0.004 ** 2 / 100 + (0.003 / 40) ** 2 + (0.003 / 2.5) ** 2)}]
report mismatch_pmos_40_2.5 [expr {[near $sigma_vt 0.00045 1e-9] && [near $sigma_beta $expected_beta 1e-9]}] \
    "sigma Vt $sigma_vt V, beta $sigma_beta, expected 0.00045 V and $expected_beta"
foreach {w l expected} {4 43.4 0.0012056 2 30 0.0021538} {
    set value [sizing::resistor_mismatch $w $l]
    report resistor_mismatch_${w}_$l [near $value $expected 1e-4] "sigma $value for rppd $w/$l, expected $expected"
}

# Loop gain by double injection on a network of known answer: out driven by
# gm from vnp into Go, vnp loaded by Cin. Broken between out and vnp, the loop
# gain is gm / (Go + j w Cin); the series injection alone reads Cin's share
# of the injected voltage on top.
set matrix {}
sizing::stamp matrix out gnd 1e-4 0
sizing::stamp matrix vnp gnd 0 1e-12
sizing::stamp_vccs matrix out gnd vnp gnd 1e-3
set known [list $matrix {out vnp} {} {{vnp out 1.0}} {}]
set frequency 3e7
set omega [expr {2 * acos(-1) * $frequency}]
lassign [sizing::complex_divide {1e-3 0} [list 1e-4 [expr {$omega * 1e-12}]]] expected_re expected_im
lassign [sizing::loop_gain $known $frequency] re im
report loop_gain_double_injection [expr {hypot($re - $expected_re, $im - $expected_im) < 1e-9 * hypot($expected_re, $expected_im)}] \
    "T = $re + j $im, expected $expected_re + j $expected_im"
set solution [sizing::solve $known $frequency]
lassign [sizing::complex_divide [sizing::node_voltage $known $solution out] [sizing::node_voltage $known $solution vnp]] series_re series_im
report loop_gain_series_differs [expr {hypot($series_re + $expected_re, $series_im + $expected_im) > 0.01 * hypot($expected_re, $expected_im)}] \
    "the series injection alone reads [expr {-$series_re}] + j [expr {-$series_im}], as much as the double injection"
refuses node_voltage_missing {no node nowhere} {sizing::node_voltage $known $solution nowhere}

# the study marks sizings that the netlist writer refuses, with its reason
lassign [sizing::size {}] chosen_sizes
set refusal [sizing::netlist_refusal $chosen_sizes]
report netlist_refusal_chosen [expr {$refusal eq ""}] "refused: $refusal"
foreach {name choices pattern} {
    no_quad_cascode {quad_cascode none}                        {needs quad_cascode, one of: bias diode}
    no_degeneration {degeneration 0 degeneration_l {}}         {load must be cascode_degenerated}
    miller          {compensation miller}                      {compensation must be indirect}
} {
    lassign [sizing::size $choices] refused_sizes
    set refusal [sizing::netlist_refusal $refused_sizes]
    report netlist_refusal_$name [regexp -- $pattern $refusal] "refusal '$refusal' lacks /$pattern/"
}

exit [expr {$failures > 0}]
