# Centroids of the demo quads read back from their layouts, and the
# centroid script on cases of our own

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set failures 0

proc report {ok what} {
    global failures
    puts [format "%-4s %s" [expr {$ok ? "pass" : "FAIL"}] $what]
    if {!$ok} {incr failures}
}

# Runs the centroid script; returns {status output}
proc centroids {path} {
    set status [catch {exec tclsh check/centroids.tcl $path 2>@1} output]
    return [list $status $output]
}

proc parse {output} {
    set result [dict create]
    foreach line [split $output "\n"] {
        lassign $line gate units area x y
        dict set result $gate [list $units $x $y]
    }
    return $result
}

# Largest distance of any device's centroid from x y, in um
proc deviation {table gates x y} {
    set worst 0.0
    foreach gate $gates {
        if {![dict exists $table $gate]} {return inf}
        lassign [dict get $table $gate] units cx cy
        set worst [expr {max($worst, abs($cx - $x), abs($cy - $y))}]
    }
    return $worst
}

# Tolerance: 1 nm, far below the 3.88 um pitch of a swapped unit
set tolerance 0.001

# Cases of our own
lassign [centroids tests/cases/centroids_two_devices.ext] status output
set table [parse $output]
report [expr {$status == 0 && [deviation $table {gA gB} 1.5 3.5] < $tolerance}] \
    "AB over BA case: both centroids at (1.5, 3.5) um"

# Top row swapped to BA over BA: A moves to x = 2.5 um, B to 0.5 um
lassign [centroids tests/cases/centroids_swapped.ext] status output
set table [parse $output]
report [expr {$status == 0 && [deviation $table gA 2.5 3.5] < $tolerance
              && [deviation $table gB 0.5 3.5] < $tolerance
              && [deviation $table {gA gB} 1.5 3.5] > $tolerance}] \
    "swapped case: A at (2.5, 3.5), B at (0.5, 3.5), caught by the comparison"

foreach {name why} {
    centroids_garbled.ext   "a coordinate that is no number"
    centroids_no_size.ext   "a device without l"
    centroids_no_scale.ext  "no scale line"
    centroids_no_device.ext "no MOS device"
    centroids_missing.ext   "a missing file"
} {
    lassign [centroids tests/cases/$name] status output
    report [expr {$status != 0}] "$name fails ($why)"
}

# Every cell of matched devices in the library list, extracted flat by Magic
# (make's build/extract)
source check/config.tcl
if {[catch {config::matched} cells]} {
    report 0 "library list: $cells"
    set cells {}
}
report [expr {"quad_nmos" in $cells}] "quad_nmos is in the library list"
foreach cell $cells {
    lassign [centroids build/extract/${cell}_flat.ext] status output
    if {$status != 0} {
        report 0 "$cell: centroid script: $output"
        continue
    }
    puts "$cell centroids (gate units area_um2 x_um y_um):"
    foreach line [split $output "\n"] {puts "    $line"}
    set tables($cell) [parse $output]
}

# quad_nmos worked out from the generator's rules, W = 10 um, L = 2 um:
#   ring offset     0.7 clearance + 0.6 diffusion = 1.3 um, so the array
#                   starts at x0 = y0 = 1.3 um
#   unit pitch      diffusion 2 * (2.38 / 2 + 0.15) = 2.68 um, plus 1.2 um
#                   of space, gives 3.88 um
#   left margin     seven straps (shield, dA, shield, dB, shield, s, shield)
#                   at 0.74 um: 0.6 + 7 * 0.74 - 0.32 + 1.34 + 1.2 - 1.94
#                   - 3.88 = 2.18 um
#   columns         x = 1.3 + 2.18 + 3.88 / 2 + 3.88 k = 5.42 + 3.88 k
#                   (k = 0 and 5 are the dummies)
#   top row         A B C D at k = 1 2 3 4: 9.30 13.18 17.06 20.94
#   bottom row      D C B A at k = 1 2 3 4
#   device A        x = (9.30 + 20.94) / 2 = 15.12, and B is the same
#                   with (13.18 + 17.06) / 2 = 15.12
#   rows            ten tracks in each outer channel (s, dA to dD and five
#                   shields) and eleven slots in the middle one (four gates,
#                   five shields, the foot of the bottom gates and its
#                   mirror) at a 0.74 um pitch, 0.6 um clearances, half
#                   height 10 / 2 + 0.6 = 5.6 um
#                   bottom row centre 1.3 + 0.6 + 10 * 0.74 + 0.6 + 5.6 = 15.5
#                   top row centre 15.5 + 5.6 + 0.6 + 11 * 0.74 + 0.6 + 5.6 = 36.04
#   channels        0.095 um away from the gate contact, so 15.405 and 36.135
#   device y        (15.405 + 36.135) / 2 = 25.77
if {[info exists tables(quad_nmos)]} {
    set worst [deviation $tables(quad_nmos) {gA gB gC gD} 15.12 25.77]
    report [expr {$worst < $tolerance}] \
        "quad_nmos: A to D at the worked centroid (15.12, 25.77) um, largest error $worst um"
    lassign [dict get $tables(quad_nmos) gA] units
    report [expr {$units == 2}] "quad_nmos: two units of A"
}

# In the other cells every device (gate net gX) has as many units as the
# others, and all share one centroid
foreach cell $cells {
    if {$cell eq "quad_nmos" || ![info exists tables($cell)]} continue
    set gates [lsort [dict keys [dict filter $tables($cell) key {g[A-Z]}]]]
    if {[llength $gates] < 2} {
        report 0 "$cell: [llength $gates] devices on gate nets gX, so nothing to compare"
        continue
    }
    set counts [lsort -unique [lmap gate $gates {lindex [dict get $tables($cell) $gate] 0}]]
    report [expr {[llength $counts] == 1}] "$cell: every device has [join $counts { or }] units"
    lassign [dict get $tables($cell) [lindex $gates 0]] units x y
    set worst [deviation $tables($cell) $gates $x $y]
    report [expr {$worst < $tolerance}] \
        "$cell: [join $gates {, }] share one centroid, largest spread $worst um"
}

if {$failures} {
    puts "$failures centroid tests failed"
    exit 1
}
puts "centroid tests passed"
