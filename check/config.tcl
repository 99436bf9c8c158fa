# Corners and library cells, read from the signoff configuration
# usage: tclsh check/config.tcl corners|cells|matched [FILE]

namespace eval config {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable limits [file join $root signoff dda.limits.toml]
    variable library [file join $root signoff library.toml]
    variable processes {tt ss ff sf fs}
    variable sections {typ wcs bcs}
}

# The part of TOML that our signoff files use: tables, arrays of tables, bare
# keys, strings without escapes, numbers, booleans, arrays and inline tables.
# Anything else is an error that names the line, never a skipped value.
proc config::read_toml {path} {
    if {[catch {open $path} channel]} {
        error "$path: cannot read"
    }
    set text [read $channel]
    close $channel

    set result [dict create]
    set arrays [dict create]
    set target {}
    set position 0
    set length [string length $text]
    while {1} {
        set position [skip $text $position 1]
        if {$position >= $length} break
        if {[string range $text $position $position+1] eq "\[\["} {
            set end [string first "\]\]" $text $position]
            set name [string trim [string range $text $position+2 $end-1]]
            if {$end < 0 || ![regexp {^[A-Za-z0-9_-]+$} $name]} {
                error "[where $path $text $position]: not an array of tables"
            }
            if {[dict exists $result $name] && ![dict exists $arrays $name]} {
                error "[where $path $text $position]: $name is already a table"
            }
            dict lappend result $name [dict create]
            dict set arrays $name 1
            set target [list $name [expr {[llength [dict get $result $name]] - 1}]]
            set position [end_of_line $path $text [expr {$end + 2}]]
        } elseif {[string index $text $position] eq "\["} {
            set end [string first "\]" $text $position]
            set name [string trim [string range $text $position+1 $end-1]]
            if {$end < 0 || ![regexp {^[A-Za-z0-9_-]+$} $name]} {
                error "[where $path $text $position]: not a table header"
            }
            if {[dict exists $result $name]} {
                error "[where $path $text $position]: table $name is defined twice"
            }
            dict set result $name [dict create]
            set target [list $name]
            set position [end_of_line $path $text [expr {$end + 1}]]
        } else {
            lassign [pair $path $text $position] key value position
            set position [end_of_line $path $text $position]
            set result [assign $path $text $result $target $key $value]
        }
    }
    return $result
}

# Next position after blanks, comments and (when lines is set) line ends
proc config::skip {text position lines} {
    set length [string length $text]
    while {$position < $length} {
        set character [string index $text $position]
        if {$character eq "#"} {
            set end [string first "\n" $text $position]
            set position [expr {$end < 0 ? $length : $end}]
        } elseif {$character in {" " "\t" "\r"} || ($lines && $character eq "\n")} {
            incr position
        } else {
            break
        }
    }
    return $position
}

proc config::where {path text position} {
    set line [expr {[regexp -all "\n" [string range $text 0 $position-1]] + 1}]
    return "$path:$line"
}

proc config::end_of_line {path text position} {
    set position [skip $text $position 0]
    if {$position < [string length $text] && [string index $text $position] ne "\n"} {
        error "[where $path $text $position]: unexpected text after the value"
    }
    return $position
}

# key = value; returns key, value and the position after the value
proc config::pair {path text position} {
    if {![regexp -start $position -indices {\A[A-Za-z0-9_-]+} $text range]
        || [lindex $range 0] != $position} {
        error "[where $path $text $position]: not a key"
    }
    set key [string range $text {*}$range]
    set position [skip $text [expr {[lindex $range 1] + 1}] 0]
    if {[string index $text $position] ne "="} {
        error "[where $path $text $position]: no '=' after $key"
    }
    lassign [value $path $text [skip $text [expr {$position + 1}] 0]] value position
    return [list $key $value $position]
}

proc config::value {path text position} {
    set character [string index $text $position]
    if {$character eq "\""} {
        set end [string first "\"" $text $position+1]
        set newline [string first "\n" $text $position]
        if {$end < 0 || ($newline >= 0 && $newline < $end)} {
            error "[where $path $text $position]: string without its closing quote"
        }
        set string [string range $text $position+1 $end-1]
        if {[string first "\\" $string] >= 0} {
            error "[where $path $text $position]: escapes in strings are not read"
        }
        return [list $string [expr {$end + 1}]]
    }
    if {$character eq "\["} {
        set items {}
        set position [skip $text [expr {$position + 1}] 1]
        while {[string index $text $position] ne "\]"} {
            lassign [value $path $text $position] item position
            lappend items $item
            set position [skip $text $position 1]
            if {[string index $text $position] eq ","} {
                set position [skip $text [expr {$position + 1}] 1]
            } elseif {[string index $text $position] ne "\]"} {
                error "[where $path $text $position]: array without ',' or '\]'"
            }
        }
        return [list $items [expr {$position + 1}]]
    }
    if {$character eq "\{"} {
        set table [dict create]
        set position [skip $text [expr {$position + 1}] 0]
        while {[string index $text $position] ne "\}"} {
            lassign [pair $path $text $position] key item position
            if {[dict exists $table $key]} {
                error "[where $path $text $position]: $key is given twice"
            }
            dict set table $key $item
            set position [skip $text $position 0]
            if {[string index $text $position] eq ","} {
                set position [skip $text [expr {$position + 1}] 0]
            } elseif {[string index $text $position] ne "\}"} {
                error "[where $path $text $position]: inline table without ',' or '\}'"
            }
        }
        return [list $table [expr {$position + 1}]]
    }
    if {[regexp -start $position -indices {\A(true|false)\M} $text range]} {
        return [list [string range $text {*}$range] [expr {[lindex $range 1] + 1}]]
    }
    if {[regexp -start $position -indices {\A[-+]?[0-9][0-9_]*(\.[0-9_]+)?([eE][-+]?[0-9]+)?} $text range]} {
        set number [string map {_ ""} [string range $text {*}$range]]
        return [list $number [expr {[lindex $range 1] + 1}]]
    }
    error "[where $path $text $position]: not a value"
}

proc config::assign {path text result target key value} {
    if {$target eq ""} {
        if {[dict exists $result $key]} {
            error "$path: $key is given twice"
        }
        return [dict set result $key $value]
    }
    set name [lindex $target 0]
    if {[llength $target] == 1} {
        if {[dict exists $result $name $key]} {
            error "$path: $key is given twice in \[$name\]"
        }
        return [dict set result $name $key $value]
    }
    set list [dict get $result $name]
    set table [lindex $list [lindex $target 1]]
    if {[dict exists $table $key]} {
        error "$path: $key is given twice in an entry of \[\[$name\]\]"
    }
    dict set table $key $value
    lset list [lindex $target 1] $table
    return [dict set result $name $list]
}

# Corners of the limits file, each a dict of name, process, temp, vdd and the
# res, cap and hbt sections (typ where the corner names none)
proc config::corners {{path ""}} {
    variable limits
    variable processes
    variable sections
    if {$path eq ""} {set path $limits}
    set toml [read_toml $path]
    if {![dict exists $toml corner] || [llength [dict get $toml corner]] == 0} {
        error "$path: no corners"
    }
    set corners {}
    set names {}
    foreach entry [dict get $toml corner] {
        foreach key {name process temp vdd} {
            if {![dict exists $entry $key]} {
                error "$path: a corner without $key"
            }
        }
        set name [dict get $entry name]
        if {$name in $names} {
            error "$path: corner $name is given twice"
        }
        lappend names $name
        if {[dict get $entry process] ni $processes} {
            error "$path: corner $name has process [dict get $entry process]"
        }
        foreach key {temp vdd} {
            if {![string is double -strict [dict get $entry $key]]} {
                error "$path: corner $name has $key [dict get $entry $key], not a number"
            }
        }
        set corner [dict create name $name process [dict get $entry process] \
            temp [dict get $entry temp] vdd [dict get $entry vdd]]
        foreach key {res cap hbt} {
            set section typ
            if {[dict exists $entry $key]} {
                set section [dict get $entry $key]
            }
            if {$section ni $sections} {
                error "$path: corner $name has $key $section"
            }
            dict set corner $key $section
        }
        lappend corners $corner
    }
    return $corners
}

proc config::corner_names {{path ""}} {
    set names {}
    foreach corner [corners $path] {
        lappend names [dict get $corner name]
    }
    return $names
}

# Cells of the library, in the order of the file
proc config::cells {{path ""}} {
    variable library
    if {$path eq ""} {set path $library}
    set toml [read_toml $path]
    if {![dict exists $toml library cells] || [llength [dict get $toml library cells]] == 0} {
        error "$path: no library cells"
    }
    set cells [dict get $toml library cells]
    foreach cell $cells {
        if {![regexp {^[a-z][a-z0-9_]*$} $cell]} {
            error "$path: '$cell' is not a cell name"
        }
    }
    if {[llength [lsort -unique $cells]] != [llength $cells]} {
        error "$path: a cell is listed twice"
    }
    return $cells
}

# Cells that hold matched devices: every library cell but the ring demos
proc config::matched {{path ""}} {
    set cells {}
    foreach cell [cells $path] {
        if {![string match ring_* $cell]} {
            lappend cells $cell
        }
    }
    return $cells
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv what path
    if {[llength $argv] < 1 || [llength $argv] > 2 || $what ni {corners cells matched}} {
        puts stderr "usage: tclsh check/config.tcl corners|cells|matched \[FILE\]"
        exit 2
    }
    if {[catch {config::$what $path} answer]} {
        puts stderr "config: $answer"
        exit 1
    }
    if {$what eq "corners"} {
        foreach corner $answer {
            dict with corner {puts "$name $process $temp $res $cap"}
        }
    } else {
        puts [join $answer " "]
    }
}
