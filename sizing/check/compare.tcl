# Compares the transistor-level figures of the DDA with those of its model
# usage: tclsh sizing/check/compare.tcl MODEL TRANSISTOR

# Limits: relative for UGF and gm, in degrees for the phase margin
set ugf_limit 0.20
set pm_limit 5.0
set gm_limit 0.15
set gm_corners {tt ss_hot}
set corners {tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot}

set failures 0

proc report {ok corner figure model transistor off limit} {
    global failures
    if {!$ok} {incr failures}
    puts [format "%-4s %-8s %-8s model %-10s transistor %-10s off %-9s limit %s" \
        [expr {$ok ? "pass" : "FAIL"}] $corner $figure $model $transistor $off $limit]
}

proc problem {message} {
    global failures
    incr failures
    puts "FAIL $message"
}

proc finish {} {
    global failures
    if {$failures} {
        puts "sizing check: $failures failed"
        exit 1
    }
    puts "sizing check: pass"
    exit 0
}

# Returns a dict corner -> figure -> value, with the worst corner under the key
# worst. The model's offset line is not compared.
proc read_table {path} {
    global corners
    if {[catch {open $path} channel]} {
        problem "cannot read $path"
        finish
    }
    set lines [split [read $channel] "\n"]
    close $channel

    set table [dict create]
    set header {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[catch {llength $line}]} {
            problem "$path:$number is not a table line: $line"
            continue
        }
        if {$header eq ""} {
            if {[lindex $line 0] ne "corner"} {
                problem "$path:$number is not a header starting with corner: $line"
                return {}
            }
            set header [lrange $line 1 end]
            continue
        }
        set corner [lindex $line 0]
        if {$corner eq "worst"} {
            if {[llength $line] != 2} {
                problem "$path:$number names no single worst corner: $line"
                continue
            }
            dict set table worst [lindex $line 1]
            continue
        }
        if {$corner eq "offset_sigma_mv"} {
            if {[llength $line] % 2 != 0} {
                problem "$path:$number is not a list of names and values: $line"
            }
            continue
        }
        if {$corner ni $corners} {
            problem "$path:$number has an unknown corner $corner"
            continue
        }
        if {[llength $line] != [llength $header] + 1} {
            problem "$path:$number has [expr {[llength $line] - 1}] figures for [llength $header] columns"
            continue
        }
        if {[dict exists $table $corner]} {
            problem "$path:$number repeats corner $corner"
            continue
        }
        foreach name $header value [lrange $line 1 end] {
            dict set table $corner $name $value
        }
    }
    if {$header eq ""} {
        problem "$path has no header line"
    }
    return $table
}

# Returns the figure, or an empty string after reporting why there is none
proc figure {table path corner name} {
    if {![dict exists $table $corner $name]} {
        problem "$path has no $name at $corner"
        return ""
    }
    set value [dict get $table $corner $name]
    if {![string is double -strict $value] || $value != $value || abs($value) == inf} {
        problem "$path has $name = $value at $corner, not a number"
        return ""
    }
    return $value
}

proc relative {corner name limit} {
    global model model_path transistor transistor_path
    set expected [figure $model $model_path $corner $name]
    set measured [figure $transistor $transistor_path $corner $name]
    if {$expected eq "" || $measured eq ""} return
    if {$expected <= 0} {
        problem "$model_path has $name = $expected at $corner, not positive"
        return
    }
    set off [expr {abs($measured - $expected) / $expected}]
    report [expr {$off <= $limit}] $corner $name $expected $measured \
        [format "%.1f%%" [expr {100 * $off}]] [format "%g%%" [expr {100 * $limit}]]
}

proc absolute {corner name limit unit} {
    global model model_path transistor transistor_path
    set expected [figure $model $model_path $corner $name]
    set measured [figure $transistor $transistor_path $corner $name]
    if {$expected eq "" || $measured eq ""} return
    set off [expr {abs($measured - $expected)}]
    report [expr {$off <= $limit}] $corner $name $expected $measured \
        [format "%.2f %s" $off $unit] [format "%g %s" $limit $unit]
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh sizing/check/compare.tcl MODEL TRANSISTOR"
    exit 2
}
lassign $argv model_path transistor_path
set model [read_table $model_path]
set transistor [read_table $transistor_path]

# Loop figures at tt and at the model's worst corner
set loop_corners {tt}
if {![dict exists $model worst]} {
    problem "$model_path names no worst corner"
} elseif {[dict get $model worst] ne "tt"} {
    lappend loop_corners [dict get $model worst]
}
foreach corner $loop_corners {
    relative $corner ugf_mhz $ugf_limit
    absolute $corner pm_deg $pm_limit deg
}

foreach corner $gm_corners {
    relative $corner gm_us $gm_limit
}

finish
