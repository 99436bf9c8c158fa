# Option parsing shared by the library's procs

# Reads "-key value" pairs against a table of {key default kind} rows and
# returns a dict without the dashes. Kinds:
#   length    a positive number of um
#   distance  a number of um, zero or more
#   real      any number (coordinates)
#   count     a whole number, 1 or more
#   flag      0 or 1
#   net       a net name (letters, digits, _ [ ] . and $, not starting with a digit)
#   net?      a net name or ""
#   text      anything (checked by the proc itself)
#   {a b ..}  one of the words listed
proc matched::options {caller table arguments} {
    set result [dict create]
    set kinds [dict create]
    foreach row $table {
        lassign $row key default kind
        dict set result [string range $key 1 end] $default
        dict set kinds $key $kind
    }

    if {[llength $arguments] % 2} {
        error "$caller: options come in pairs, '[lindex $arguments end]' has no value"
    }
    foreach {key value} $arguments {
        if {![dict exists $kinds $key]} {
            error "$caller: unknown option '$key' (known: [join [dict keys $kinds] {, }])"
        }
        set kind [dict get $kinds $key]
        set problem ""
        switch -- $kind {
            length {
                if {![string is double -strict $value] || $value <= 0} {
                    set problem "a positive length in um"
                }
            }
            distance {
                if {![string is double -strict $value] || $value < 0} {
                    set problem "a length in um, zero or more"
                }
            }
            real {
                if {![string is double -strict $value]} {set problem "a number"}
            }
            count {
                if {![string is integer -strict $value] || $value < 1} {
                    set problem "a whole number, 1 or more"
                }
            }
            flag {
                if {$value ni {0 1}} {set problem "0 or 1"}
            }
            net - net? {
                if {$value eq "" && $kind eq "net?"} {
                } elseif {![regexp {^[A-Za-z_$][A-Za-z0-9_$.\[\]]*$} $value]} {
                    set problem "a net name"
                }
            }
            text {}
            default {
                if {$value ni $kind} {set problem "one of [join $kind {, }]"}
            }
        }
        if {$problem ne ""} {
            error "$caller: $key must be $problem, not '$value'"
        }
        dict set result [string range $key 1 end] $value
    }
    return $result
}
