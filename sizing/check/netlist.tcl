# Writes the DDA of a sizes file as an ngspice subcircuit of kit devices
# usage: tclsh sizing/check/netlist.tcl SIZES OUTPUT [TRANSCONDUCTOR]
# TRANSCONDUCTOR, if given, gets transconductor 1 and the bias alone, each
# quad drain on its own pin.

proc fail {message} {
    puts stderr "netlist: $message"
    exit 1
}

if {[llength $argv] ni {2 3}} {
    fail "usage: tclsh sizing/check/netlist.tcl SIZES OUTPUT \[TRANSCONDUCTOR\]"
}
lassign $argv sizes_path output_path transconductor_path

# Read the sizes in a safe interpreter, since the file is Tcl
if {[catch {open $sizes_path} channel]} {
    fail "cannot read $sizes_path"
}
set text [read $channel]
close $channel
set reader [interp create -safe]
if {[catch {$reader eval $text} message]} {
    fail "$sizes_path does not evaluate: $message"
}
if {![$reader eval {info exists dda_sizes}]} {
    fail "$sizes_path sets no dda_sizes"
}
set sizes [$reader eval {set dda_sizes}]
interp delete $reader
if {[catch {dict size $sizes}]} {
    fail "dda_sizes in $sizes_path is not a dictionary"
}

# Topology: the quad's polarity, one or two level shifters an input, which
# shifters are bypassed by a capacitor from their input (none, follower a
# alone, or both), and the gate of the quad cascodes: the bias line, or the
# lower diode of the mirror's cascode bias, which leaves the quad drains lower
set fixed [dict create load cascode_degenerated compensation indirect bias mirror]
if {![dict exists $sizes topology]} {
    fail "missing key topology"
}
set given [dict get $sizes topology]
if {[catch {dict size $given}]} {
    fail "topology {$given} is not a dictionary"
}
foreach {key allowed} {quad {pmos nmos} shifter {one two} bypass {0 a 1} quad_cascode {bias diode}} {
    if {![dict exists $given $key] || [dict get $given $key] ni $allowed} {
        fail "topology {$given} needs $key, one of: $allowed"
    }
}
dict for {key value} $fixed {
    if {![dict exists $given $key] || [dict get $given $key] ne $value} {
        fail "topology {$given} is not one that this netlist draws ($key must be $value)"
    }
}
if {[dict size $given] != [dict size $fixed] + 4} {
    fail "topology {$given} has keys that this netlist does not draw"
}
set quad_type [dict get $given quad]
set shifters [dict get $given shifter]
set bypass [dict get $given bypass]
set quad_cascode [dict get $given quad_cascode]
if {$bypass eq "a" && $shifters ne "two"} {
    fail "topology {$given} bypasses follower a, which only two shifters have"
}
set other_type [expr {$quad_type eq "pmos" ? "nmos" : "pmos"}]

# Roles and the kit device each must be. Q is the quad's polarity, M the other.
set roles [dict create \
    bias_diode nmos  bias_mirror nmos  bias_pdiode pmos \
    cascode_source $quad_type  cascode_diode1 $other_type  cascode_diode2 $other_type \
    tail $quad_type  quad $quad_type \
    follower_c $quad_type  follower_c_source $quad_type \
    quad_cascode $quad_type  mirror $other_type  mirror_cascode $other_type \
    degeneration rppd  stage2 $other_type  stage2_load $quad_type \
    cc cmim  rz rppd]
if {$shifters eq "two"} {
    dict set roles follower_a $quad_type
    dict set roles follower_a_source $quad_type
}
if {$bypass eq "1"} {
    dict set roles bypass_c cmim
}
if {$bypass ne "0" && $shifters eq "two"} {
    dict set roles bypass_a cmim
}
# The capacitor on nc1 is drawn when the sizes give it
if {[dict exists $sizes gate_bypass]} {
    dict set roles gate_bypass cmim
}
set known_devices {nmos pmos rppd cmim}

proc positive {value} {
    expr {[string is double -strict $value] && $value > 0 && $value < inf}
}

foreach key {vcm ibias} {
    if {![dict exists $sizes $key]} {
        fail "missing key $key"
    }
    if {![positive [dict get $sizes $key]]} {
        fail "$key is [list [dict get $sizes $key]], not a positive number"
    }
}
dict for {key value} $sizes {
    if {$key ni {topology vcm ibias} && ![dict exists $roles $key]} {
        fail "unknown key $key"
    }
}

# The models of the HV devices stop at L = 10 um
set max_mos_l 10.0
dict for {role device} $roles {
    if {![dict exists $sizes $role]} {
        fail "missing key $role"
    }
    set entry [dict get $sizes $role]
    if {[catch {dict size $entry}]} {
        fail "$role is [list $entry], not a dictionary"
    }
    foreach field {device w l} {
        if {![dict exists $entry $field]} {
            fail "$role has no $field"
        }
    }
    if {[dict size $entry] != 3} {
        fail "$role has fields other than device, w and l: $entry"
    }
    set given_device [dict get $entry device]
    if {$given_device ni $known_devices} {
        fail "$role is an unknown device $given_device"
    }
    if {$given_device ne $device} {
        fail "$role is a $given_device, the topology needs a $device"
    }
    foreach field {w l} {
        if {![positive [dict get $entry $field]]} {
            fail "$role $field is [list [dict get $entry $field]], not a positive number"
        }
    }
    if {$device in {nmos pmos} && [dict get $entry l] > $max_mos_l} {
        fail "$role l = [dict get $entry l] um is above $max_mos_l um, where the models stop"
    }
}

# Sizes are in um
proc length {value} {
    set text [format %.6g $value]
    if {[string match *e* $text]} {
        return [format %.6e [expr {$value * 1e-6}]]
    }
    return ${text}u
}

proc size {role} {
    global sizes
    set entry [dict get $sizes $role]
    set w [length [dict get $entry w]]
    set l [length [dict get $entry l]]
    return "w=$w l=$l"
}

set model {nmos sg13_hv_nmos pmos sg13_hv_pmos}
proc mos {name drain gate source bulk role} {
    global lines model roles
    lappend lines "$name $drain $gate $source $bulk [dict get $model [dict get $roles $role]] [size $role]"
}
proc rppd {name plus minus role} {
    global lines
    lappend lines "$name $plus $minus vss rppd [size $role]"
}
proc cmim {name plus minus role} {
    global lines
    lappend lines "$name $plus $minus cap_cmim [size $role]"
}

# Rails and bias lines seen from the quad: a PMOS quad hangs from vdd with
# its sources on vbp, an NMOS quad stands on vss with its sources on ibias
if {$quad_type eq "pmos"} {
    set top vdd
    set bottom vss
    set source_bias vbp
    set cascode_gate [expr {$quad_cascode eq "bias" ? "ibias" : "nc1"}]
    set mirror_bias vbnc
} else {
    set top vss
    set bottom vdd
    set source_bias ibias
    set cascode_gate [expr {$quad_cascode eq "bias" ? "vbp" : "nc1"}]
    set mirror_bias vbpc
}
# Bulk of the quad-polarity devices that sit in their own wells: a PMOS in
# its n-well tied to its source, an NMOS in the substrate
proc own_bulk {source} {
    global quad_type
    expr {$quad_type eq "pmos" ? $source : "vss"}
}

# Bias: ibias into an NMOS diode, a PMOS diode vbp, and the cascode line of
# the mirror, a quad-polarity source into two diodes of the other polarity
proc bias {} {
    global lines top bottom source_bias mirror_bias quad_type
    lappend lines "* bias"
    mos XMB ibias ibias vss vss bias_diode
    mos XMB2 vbp ibias vss vss bias_mirror
    mos XMBP vbp vbp vdd vdd bias_pdiode
    mos XMBC $mirror_bias $source_bias $top $top cascode_source
    mos XMBC1 $mirror_bias $mirror_bias nc1 $bottom cascode_diode1
    mos XMBC2 nc1 nc1 $bottom $bottom cascode_diode2
}

# One transconductor on inputs VP and VN; its quad drains are DA DB DC DD.
# a and b see their inputs through follower a (or directly with one
# shifter), c and d through follower c, which shifts by Vb more.
proc transconductor {index vp vn da db dc dd} {
    global lines top bottom source_bias shifters bypass
    lappend lines "* transconductor $index"
    set s s$index
    mos XMT$index $s $source_bias $top $top tail
    set gates {}
    foreach input [list $vp $vn] side {p n} {
        set fc fc$side$index
        mos XFC$side$index $bottom $input $fc [own_bulk $fc] follower_c
        mos XFCS$side$index $fc $source_bias $top $top follower_c_source
        if {$bypass eq "1"} {
            cmim XCBC$side$index $input $fc bypass_c
        }
        if {$shifters eq "two"} {
            set fa fa$side$index
            mos XFA$side$index $bottom $input $fa [own_bulk $fa] follower_a
            mos XFAS$side$index $fa $source_bias $top $top follower_a_source
            if {$bypass ne "0"} {
                cmim XCBA$side$index $input $fa bypass_a
            }
        } else {
            set fa $input
        }
        dict set gates $side [list $fa $fc]
    }
    lassign [dict get $gates p] ga gc
    lassign [dict get $gates n] gb gd
    mos XQA$index $da $ga $s [own_bulk $s] quad
    mos XQB$index $db $gb $s [own_bulk $s] quad
    mos XQC$index $dc $gc $s [own_bulk $s] quad
    mos XQD$index $dd $gd $s [own_bulk $s] quad
}

set lines {}
lappend lines "* Generated by sizing/check/netlist.tcl from [file tail $sizes_path]; do not edit."
lappend lines ".subckt dda vdd vss vpp vpn vnp vnn out ibias"
bias
# Drains sum into x0 = b1 + c1 + a2 + d2 and y0 = a1 + d1 + b2 + c2
transconductor 1 vpp vpn y0 x0 x0 y0
transconductor 2 vnp vnn x0 y0 y0 x0

lappend lines "* cascodes and degenerated mirror"
mos XPC1 x $cascode_gate x0 [own_bulk x0] quad_cascode
mos XPC2 y $cascode_gate y0 [own_bulk y0] quad_cascode
if {[dict exists $roles gate_bypass]} {
    cmim XCNC nc1 $bottom gate_bypass
}
mos XMC1 x $mirror_bias x1 $bottom mirror_cascode
mos XMM1 x1 x xs $bottom mirror
rppd XRD1 xs $bottom degeneration
mos XMC2 y $mirror_bias y1 $bottom mirror_cascode
mos XMM2 y1 x ys $bottom mirror
rppd XRD2 ys $bottom degeneration

lappend lines "* second stage and compensation"
mos XM2 out y $bottom $bottom stage2
mos XML out $source_bias $top $top stage2_load
cmim XCC out cz cc
rppd XRZ cz y1 rz
lappend lines ".ends dda"

# Transconductor 1 with its bias, each quad drain on its own pin, for the
# benches of conduction and range
set dda_lines $lines
set lines {}
lappend lines "* Generated by sizing/check/netlist.tcl from [file tail $sizes_path]; do not edit."
lappend lines ".subckt transconductor vdd vss vpp vpn qa qb qc qd ibias"
bias
transconductor 1 vpp vpn qa qb qc qd
lappend lines ".ends transconductor"
set transconductor_lines $lines

foreach {path text} [list $output_path $dda_lines $transconductor_path $transconductor_lines] {
    if {$path eq ""} continue
    if {[catch {
        set channel [open $path w]
        puts $channel [join $text "\n"]
        close $channel
    } message]} {
        fail "cannot write $path: $message"
    }
}
