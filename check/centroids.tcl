# Centroid of each MOS device in a flat Magic .ext, grouped by gate net
#
# usage: tclsh check/centroids.tcl CELL_flat.ext
# Prints one line a gate net: gate, units, summed area in um2, centroid x
# and y in um. Any line that cannot be read ends the run with status 1.

proc fail {message} {
    puts stderr "centroids: $message"
    exit 1
}

proc number {value what line} {
    if {![string is double -strict $value]} {
        fail "$what '$value' is not a number in: $line"
    }
    return $value
}

if {[llength $argv] != 1} {fail "usage: tclsh check/centroids.tcl FILE.ext"}
set path [lindex $argv 0]
if {![file readable $path]} {fail "cannot read $path"}
set handle [open $path]
set lines [split [read $handle] "\n"]
close $handle

# One length unit of the file, in um
set unit ""
foreach line $lines {
    if {[lindex $line 0] eq "scale"} {
        if {[llength $line] != 4} {fail "bad scale line: $line"}
        set unit [expr {[number [lindex $line 3] scale $line] / 100.0}]
    }
}
if {$unit eq ""} {fail "$path has no scale line"}

# A device line: class, model, the lower left and upper right corners of
# its first channel tile, parameters, substrate, then the gate first
set sums [dict create]
foreach line $lines {
    if {[string match "device *" $line] == 0} continue
    if {[catch {llength $line} count] || $count < 11} {
        fail "unreadable device line: $line"
    }
    set class [lindex $line 1]
    if {$class ni {msubckt mosfet fet}} continue
    set llx [number [lindex $line 3] x $line]
    set lly [number [lindex $line 4] y $line]
    set length ""
    set width ""
    set rest [lrange $line 7 end]
    while {[llength $rest] && [string match "*=*" [lindex $rest 0]]} {
        lassign [split [lindex $rest 0] =] key value
        if {$key eq "l"} {set length [number $value l $line]}
        if {$key eq "w"} {set width [number $value w $line]}
        set rest [lrange $rest 1 end]
    }
    if {$length eq "" || $width eq ""} {fail "device without l or w: $line"}
    if {$length <= 0 || $width <= 0} {fail "device of no size: $line"}
    if {[llength $rest] < 2} {fail "device without a gate: $line"}
    set gate [lindex $rest 1]

    # The channel is one rectangle, so its centre follows from l and w
    set x [expr {($llx + $length / 2.0) * $unit}]
    set y [expr {($lly + $width / 2.0) * $unit}]
    set area [expr {$length * $width * $unit * $unit}]
    if {![dict exists $sums $gate]} {dict set sums $gate {0 0.0 0.0 0.0}}
    lassign [dict get $sums $gate] units total sx sy
    dict set sums $gate [list [incr units] [expr {$total + $area}] \
                             [expr {$sx + $area * $x}] [expr {$sy + $area * $y}]]
}
if {[dict size $sums] == 0} {fail "$path holds no MOS device"}

foreach gate [lsort [dict keys $sums]] {
    lassign [dict get $sums $gate] units total sx sy
    puts [format "%s %d %.4f %.4f %.4f" $gate $units $total \
              [expr {$sx / $total}] [expr {$sy / $total}]]
}
