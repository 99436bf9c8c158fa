# Compares the transistor-level figures of the DDA with those of its model
# usage: tclsh sizing/check/compare.tcl MODEL TRANSISTOR

# Limits: relative for UGF and gm, in degrees for the phase margin, in dB for
# the gain margin, which the model's choice of Rz keeps at 10 dB or more.
# The offset sigma of 200 samples has a standard error near 5%, and the mean
# is compared with the model's systematic offset at tt.
set ugf_limit 0.20
set pm_limit 5.0
set gain_margin_limit 3.0
set sigma_limit 0.20
set mean_limit 0.5
set gm_limit 0.15
set gm_corners {tt ss_hot}
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] check config.tcl]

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

# Returns a dict corner -> figure -> value, with the offset line, names and
# values, under the key offset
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
        if {$corner eq "offset_sigma_mv"} {
            if {[llength $line] % 2 != 0} {
                problem "$path:$number is not a list of names and values: $line"
                continue
            }
            dict set table offset $line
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
if {[catch {config::corner_names} corners]} {
    problem $corners
    finish
}
set model [read_table $model_path]
set transistor [read_table $transistor_path]

# Both tables hold every corner of the specification
set compared {}
foreach corner $corners {
    set present 1
    foreach table [list $model $transistor] path [list $model_path $transistor_path] {
        if {![dict exists $table $corner]} {
            problem "$path has no corner $corner"
            set present 0
        }
    }
    if {$present} {lappend compared $corner}
}

# Loop figures at every corner
foreach corner $compared {
    relative $corner ugf_mhz $ugf_limit
    absolute $corner pm_deg $pm_limit deg
}

foreach corner $gm_corners {
    relative $corner gm_us $gm_limit
}

foreach corner $compared {
    absolute $corner gain_margin_db $gain_margin_limit dB
}

# Offset at tt: the model's Monte Carlo sigma and systematic offset against the
# transistor Monte Carlo
proc offset_figure {table path name} {
    if {![dict exists $table offset]} {
        problem "$path has no offset_sigma_mv line"
        return ""
    }
    set line [dict get $table offset]
    if {$name eq "offset_sigma_mv"} {
        set value [lindex $line 1]
    } elseif {[dict exists [lrange $line 2 end] $name]} {
        set value [dict get [lrange $line 2 end] $name]
    } else {
        problem "$path has no $name in its offset line"
        return ""
    }
    if {![string is double -strict $value]} {
        problem "$path has $name = $value in its offset line, not a number"
        return ""
    }
    return $value
}
set expected [offset_figure $model $model_path offset_sigma_mv]
set measured [offset_figure $transistor $transistor_path offset_sigma_mv]
if {$expected ne "" && $measured ne ""} {
    if {$expected <= 0} {
        problem "$model_path has offset_sigma_mv = $expected, not positive"
    } else {
        set off [expr {abs($measured - $expected) / $expected}]
        report [expr {$off <= $sigma_limit}] tt offset_sigma_mv $expected $measured \
            [format "%.1f%%" [expr {100 * $off}]] [format "%g%%" [expr {100 * $sigma_limit}]]
    }
}
set expected [figure $model $model_path tt vos_sys_mv]
set measured [offset_figure $transistor $transistor_path mean]
if {$expected ne "" && $measured ne ""} {
    set off [expr {abs($measured - $expected)}]
    report [expr {$off <= $mean_limit}] tt offset_mean_mv $expected $measured \
        [format "%.2f mV" $off] [format "%g mV" $mean_limit]
}

finish
