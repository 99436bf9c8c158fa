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

if {[catch {sizing::size {quad_l 10.005 quad_area 3000}} result]} {
    report quad_l_10.005_large_area_refused_by_error [regexp {\m10(\.0*)? um\M} $result] $result
} else {
    set l [dict get [lindex $result 0] quad l]
    report quad_l_10.005_large_area_returned_l_$l [expr {$l <= 10.0}] "quad L of $l um is above 10 um"
}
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
    garbled [variant garbled [with $good $follower tt_hot pmos follower]] \
    no_corner [variant no_corner [dict remove $good ss_hot]] \
    not_tcl [variant not_tcl $good " \{"] \
    empty [variant empty [with $good {} tt pmos kprime]]]

foreach {name pattern} {
    no_key    {ss_cold pmos has no cgd_per_um}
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
