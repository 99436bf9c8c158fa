# Cases of tests/listed_misses.tcl

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set failures 0

proc run {arguments} {
    global here
    set status [catch {exec tclsh [file join $here listed_misses.tcl] {*}$arguments 2>@1} output]
    list $status $output
}

proc expect {name want arguments} {
    global failures
    lassign [run $arguments] status output
    set got [expr {$status == 0 ? "pass" : "fail"}]
    if {$got eq $want} {
        puts "pass $name"
    } else {
        puts "FAIL $name: expected $want, got $got: $output"
        incr failures
    }
}

set output [file join $cases misses_output.txt]
expect "every failure listed" pass [list $output [file join $cases misses_both.txt]]
expect "one failure not listed" fail [list $output [file join $cases misses_one.txt]]
expect "a listed miss that passes" fail [list $output [file join $cases misses_extra.txt]]
expect "a miss without a reason" fail [list $output [file join $cases misses_no_reason.txt]]
expect "missing output" fail [list [file join $cases misses_nothing.txt] [file join $cases misses_both.txt]]
expect "missing report the check needs" fail [list $output [file join $cases misses_both.txt] [file join $cases misses_nothing.txt]]

exit [expr {$failures > 0}]
