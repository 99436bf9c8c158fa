# Passes a check's output when every FAIL line in it is a listed miss
# usage: tclsh tests/listed_misses.tcl OUTPUT MISSES [NEEDED ...]

proc fail {message} {
    puts "FAIL $message"
    exit 1
}

lassign $argv output_path misses_path
set needed [lrange $argv 2 end]
foreach path [list $output_path $misses_path {*}$needed] {
    if {$path eq "" || ![file readable $path]} {
        fail "cannot read '$path'"
    }
}

# misses: a key of two words, then the reason
set misses {}
set channel [open $misses_path]
foreach line [split [read $channel] \n] {
    if {[string trim $line] eq "" || [string match #* $line]} continue
    if {[llength $line] < 3} {
        fail "listed miss without a reason: $line"
    }
    dict set misses "[lindex $line 0] [lindex $line 1]" [lrange $line 2 end]
}
close $channel

set channel [open $output_path]
set lines [split [read $channel] \n]
close $channel

set seen {}
set unlisted 0
foreach line $lines {
    if {![string match "FAIL *" $line]} continue
    set key "[lindex $line 1] [string trimright [lindex $line 2] :]"
    if {[dict exists $misses $key]} {
        dict set seen $key 1
        puts "listed miss: $line"
    } else {
        puts "not listed: $line"
        incr unlisted
    }
}
foreach key [dict keys $misses] {
    if {![dict exists $seen $key]} {
        puts "listed miss that no longer fails, drop it: $key"
        incr unlisted
    }
}
if {$unlisted} {
    exit 1
}
puts "pass: every failure is a listed miss ([dict size $seen])"
