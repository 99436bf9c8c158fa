# Corners and library cells for Tcl scripts, from check/config.py, which reads
# the signoff configuration
# usage: tclsh check/config.tcl corners|cells|matched [FILE]

namespace eval config {
    variable reader [file join [file dirname [file normalize [info script]]] config.py]
}

# Runs the Python reader; its message is the error when it fails
proc config::ask {what path} {
    variable reader
    set command [list python3 $reader $what]
    if {$path ne ""} {lappend command $path}
    if {[catch {exec {*}$command 2>@1} output]} {
        regsub {\n?child process exited abnormally$} $output "" output
        error [string trim $output]
    }
    return $output
}

# Corners, each a dict of name, process, temp and the res and cap sections
proc config::corners {{path ""}} {
    set corners {}
    foreach line [split [ask corners $path] "\n"] {
        if {[llength $line] != 5} {
            error "config: not a corner line: $line"
        }
        lassign $line name process temp res cap
        lappend corners [dict create name $name process $process temp $temp res $res cap $cap]
    }
    return $corners
}

proc config::corner_names {{path ""}} {
    lmap corner [corners $path] {dict get $corner name}
}

# Cells of the library, in the order of the file
proc config::cells {{path ""}} {
    ask cells $path
}

# Every library cell but the ring demos holds matched devices
proc config::matched {{path ""}} {
    ask matched $path
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv what path
    if {[llength $argv] < 1 || [llength $argv] > 2 || $what ni {corners cells matched}} {
        puts stderr "usage: tclsh check/config.tcl corners|cells|matched \[FILE\]"
        exit 2
    }
    if {[catch {config::$what $path} answer]} {
        puts stderr $answer
        exit 1
    }
    if {$what eq "corners"} {
        foreach corner $answer {
            dict with corner {puts "$name $process $temp $res $cap"}
        }
    } else {
        puts $answer
    }
}
