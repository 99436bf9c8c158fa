# Tables, length limits, corner choice and model figures of sizing/dda_sizing.tcl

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

refuses quad_l_10.005_refused {^quad: L of 10\.005 um .*\m10(\.0*)? um\M} {sizing::size {quad_l 10.005}}
refuses mirror_area_100000_refused {^mirror: .*\m10(\.0*)? um\M} {sizing::size {mirror_area 100000}}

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

# output conductance: the table is read at Vds - Vdsat, so a drain 0.1 V higher
# with a Vdsat 0.1 V higher reads the same, and a higher drain alone reads less
set base [sizing::output_conductance tt nmos 1.0 0.3 0.2]
set moved [sizing::output_conductance tt nmos 1.0 0.4 0.3]
set higher [sizing::output_conductance tt nmos 1.0 0.5 0.2]
report output_conductance_shift [near $moved $base 1e-9] "gds/Id $moved at 0.4/0.3 V, $base at 0.3/0.2 V"
report output_conductance_falls [expr {$higher < $base}] "gds/Id $higher at 0.5 V, $base at 0.3 V"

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

# offset Monte Carlo
lassign [sizing::design {}] sizes merged rows offset
set op [sizing::operating_point $sizes $merged tt]
set first [sizing::offset_monte_carlo $op $sizes $merged 200 7]
set second [sizing::offset_monte_carlo $op $sizes $merged 200 7]
report offset_same_seed [expr {$first eq $second}] "$first against $second"

lassign [sizing::design {mirror_area 120}] small_sizes small_merged small_rows small_offset
set load [dict get $offset load]
set small_load [dict get $small_offset load]
report offset_load_grows_with_small_mirror [expr {$small_load > $load}] \
    "load sigma $small_load mV at 120 um2, $load mV at the default area"

exit [expr {$failures > 0}]
