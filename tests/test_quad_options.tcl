# Options of the quad and the ring that must be refused, and the edge
# cases that must still draw; run under Magic with the kit's magicrc

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root matched matched.tcl]
set failures 0
set cell 0

proc expect {outcome what args} {
    global failures cell
    matched::begin scratch[incr cell]
    if {[lindex $args 0] eq "ring"} {
        set status [catch {matched::guard_ring {*}[lrange $args 1 end]} message]
    } else {
        set status [catch {matched::quad {*}$args} message]
    }
    set ok [expr {($outcome eq "draws") == ($status == 0)}]
    puts [format "%-4s %s: %s" [expr {$ok ? "pass" : "FAIL"}] $outcome $what]
    if {!$ok} {
        puts "     $message"
        incr failures
    }
}

expect draws   "L of 10 um, the models' limit"   -w 2 -l 10
expect refused "L of 10.01 um"                    -w 2 -l 10.01
expect draws   "NMOS at its minimum L of 0.45 um" -w 2 -l 0.45
expect refused "NMOS at L = 0.44 um"              -w 2 -l 0.44
expect draws   "PMOS at its minimum L of 0.4 um"  -kind pmos -w 2 -l 0.4
expect refused "PMOS at L = 0.39 um"              -kind pmos -w 2 -l 0.39
expect refused "L off the 10 nm grid"             -w 2 -l 2.005
expect refused "a series unit with two fingers"   -w 2 -l 2 -ns 2 -nf 2
expect refused "no fingers"                       -w 2 -l 2 -nf 0
expect refused "kind nokit"                       -kind nokit
expect refused "one row"                          -pattern {ABCD}
expect refused "rows of unequal length"           -pattern {ABC DCBA}
expect refused "a device missing from a row"      -pattern {ABCD DCBB}
expect refused "a garbled width"                  -w ten

expect draws   "ring 0.4 um wide"                 ring psub 0 0 1 1 -width 0.4
expect refused "ring 0.395 um wide"               ring psub 0 0 1 1 -width 0.395
expect refused "ring kind nokit"                  ring nokit 0 0 1 1

if {$failures} {
    puts "$failures option tests failed"
    exit 1
}
puts "option tests passed"
exit 0
