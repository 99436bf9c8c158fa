# Writes xschem/dda/dda.sch, the DDA of the sizing study from kit devices.
# usage: tclsh xschem/dda/draw.tcl OUTPUT
#
# The table below is the drawing: each device with its place on the sheet
# and the nets on its pins, every pin wired to a net label. Sizes are not
# here: every W and L is a tcleval() of xschem/dda/sizes.tcl, so the
# schematic reads sizing/dda_sizes.tcl when xschem netlists it, as the
# layout does. The topology drawn is the chosen one of the sizing study
# (quad pmos, two shifters, follower a bypassed, quad cascodes on nc1 with
# its capacitor, cascoded degenerated NMOS mirror, indirect compensation,
# mirrored bias).

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh xschem/dda/draw.tcl OUTPUT"
    exit 1
}
set output [lindex $argv 0]

# Ports in the order of the subcircuit: name, kind, place
set ports {
    vdd   iopin -520 -200
    vss   iopin -520 -160
    vpp   ipin  -520 -100
    vpn   ipin  -520  -60
    vnp   ipin  -520  -20
    vnn   ipin  -520   20
    out   opin  -520   80
    ibias ipin  -520  140
}

# Groups: heading and its place
set headings {
    {Bias: ibias into an NMOS diode, the PMOS line vbp, the cascode lines vbnc and nc1 with CNC on nc1} 0 -300
    {Transconductor 1 (vpp, vpn): tail, follower sources, followers a and c with the bypass of a, quad} 0 200
    {Transconductor 2 (vnp, vnn), drawn as transconductor 1} 1800 200
    {Quad cascodes on nc1, cascoded NMOS mirror with rppd degeneration} 0 1200
    {Second stage, its load, and Cc with Rz from out to the mirror cascode source y1} 1800 1200
    {Drains sum into x0 = b1 + c1 + a2 + d2 and y0 = a1 + d1 + b2 + c2} 0 1250
}

# MOS: name role polarity x y {drain gate source bulk}
# rppd and cmim: name role kind x y {plus minus}
set devices {
    MB    bias_diode      nmos    0 -150 {ibias ibias vss vss}
    MB2   bias_mirror     nmos  300 -150 {vbp ibias vss vss}
    MBP   bias_pdiode     pmos  600 -150 {vbp vbp vdd vdd}
    MBC   cascode_source  pmos  900 -150 {vbnc vbp vdd vdd}
    MBC1  cascode_diode1  nmos 1200 -150 {vbnc vbnc nc1 vss}
    MBC2  cascode_diode2  nmos 1500 -150 {nc1 nc1 vss vss}
}

# One transconductor: inputs, quad drains a b c d, and where it is drawn
proc transconductor {index vp vn da db dc dd x0 y0} {
    global devices
    set s s$index
    set row1 [expr {$y0 + 350}]
    set row2 [expr {$y0 + 650}]
    set row3 [expr {$y0 + 900}]
    lappend devices MT$index tail pmos $x0 $row1 [list $s vbp vdd vdd]
    set x [expr {$x0 + 300}]
    foreach side {p n} input [list $vp $vn] {
        set fa fa$side$index
        set fc fc$side$index
        lappend devices MFAS$side$index follower_a_source pmos $x $row1 [list $fa vbp vdd vdd]
        lappend devices MFA$side$index follower_a pmos $x $row2 [list vss $input $fa $fa]
        lappend devices CBA$side$index bypass_a cmim [expr {$x + 150}] $row2 [list $input $fa]
        incr x 400
        lappend devices MFCS$side$index follower_c_source pmos $x $row1 [list $fc vbp vdd vdd]
        lappend devices MFC$side$index follower_c pmos $x $row2 [list vss $input $fc $fc]
        incr x 300
    }
    set x $x0
    foreach device {QA QB QC QD} drain [list $da $db $dc $dd] gate [list fap$index fan$index fcp$index fcn$index] {
        lappend devices M$device$index quad pmos $x $row3 [list $drain $gate $s $s]
        incr x 300
    }
}
transconductor 1 vpp vpn y0 x0 x0 y0 0 200
transconductor 2 vnp vnn x0 y0 y0 x0 1800 200

lappend devices \
    MPC1 quad_cascode   pmos    0 1400 {x nc1 x0 x0} \
    MPC2 quad_cascode   pmos  300 1400 {y nc1 y0 y0} \
    MMC1 mirror_cascode nmos    0 1650 {x vbnc x1 vss} \
    MMC2 mirror_cascode nmos  300 1650 {y vbnc y1 vss} \
    MMM1 mirror         nmos    0 1900 {x1 x xs vss} \
    MMM2 mirror         nmos  300 1900 {y1 x ys vss} \
    RD1  degeneration   rppd   20 2150 {xs vss} \
    RD2  degeneration   rppd  320 2150 {ys vss} \
    MML  stage2_load    pmos 1800 1400 {out vbp vdd vdd} \
    MM2  stage2         nmos 1800 1650 {out y vss vss} \
    CC   cc             cmim 2100 1400 {out cz} \
    RZ   rz             rppd 2100 1650 {cz y1}

# CNC is drawn with the bias but listed last. cap_cmim draws its own
# mismatch, and a device earlier in the netlist would shift the mismatch
# draws of every device after it and so change signoff's samples.
lappend devices CNC gate_bypass cmim 1800 -150 {nc1 vss}

# Pin places of the kit symbols, unrotated: MOS drain gate source bulk, and
# plus and minus of rppd and cap_cmim
set pin_places {
    nmos {{20 -30} {-20 0} {20 30} {20 0}}
    pmos {{20 30} {-20 0} {20 -30} {20 0}}
    rppd {{0 -30} {0 30}}
    cmim {{0 -30} {0 30}}
}
# A label's wire leaves each pin this way: dx dy, and the label's rotation and flip
set leads {
    nmos {{0 -40 3 0} {-40 0 0 0} {0 40 1 0} {40 0 0 1}}
    pmos {{0 40 1 0} {-40 0 0 0} {0 -40 3 0} {40 0 0 1}}
    rppd {{0 -40 3 0} {0 40 1 0}}
    cmim {{0 -40 3 0} {0 40 1 0}}
}
set symbols {
    nmos sg13g2_pr/sg13_hv_nmos.sym
    pmos sg13g2_pr/sg13_hv_pmos.sym
    rppd sg13g2_pr/rppd.sym
    cmim sg13g2_pr/cap_cmim.sym
}

# Every pin: net, pin point, the end of its lead, and whether its lead runs
# up or down (drain and source of a MOS, both ends of rppd and cap_cmim)
set pins {}
set instances {}
foreach {name role kind x y nets} $devices {
    set attributes [list "name=$name"]
    switch $kind {
        nmos - pmos {
            lappend attributes \
                "l=\"tcleval(\[dda_l $role\])\"" \
                "w=\"tcleval(\[dda_w $role\])\"" \
                ng=1 m=1 model=sg13_hv_$kind spiceprefix=X
        }
        rppd {
            lappend attributes \
                "w=\"tcleval(\[dda_w $role\])\"" \
                "l=\"tcleval(\[dda_l $role\])\"" \
                model=rppd body=vss spiceprefix=X b=0 m=1
        }
        cmim {
            lappend attributes model=cap_cmim \
                "w=\"tcleval(\[dda_w $role\])\"" \
                "l=\"tcleval(\[dda_l $role\])\"" \
                m=1 spiceprefix=X
        }
    }
    lappend instances "C {[dict get $symbols $kind]} $x $y 0 0 {[join $attributes "\n"]\n}"
    lappend instances "T {$role} [expr {$x + 60}] [expr {$y - 20}] 0 0 0.25 0.25 {}"
    foreach net $nets place [dict get $pin_places $kind] lead [dict get $leads $kind] {
        lassign $place px py
        lassign $lead dx dy rotation flip
        set ax [expr {$x + $px}]
        set ay [expr {$y + $py}]
        lappend pins [dict create net $net ax $ax ay $ay bx [expr {$ax + $dx}] by [expr {$ay + $dy}] \
            rotation $rotation flip $flip vertical [expr {$dx == 0 ? ($dy > 0 ? "down" : "up") : ""}]]
    }
}

# Pins joined by a wire, as pairs of indices into pins: a pin whose lead runs
# down to the next pin below it in the same column whose lead runs up (a
# stack), and lead ends of vertical leads side by side in one row (a rail).
# Only neighbours are joined, so that no wire passes over another pin.
set joins {}
proc neighbours {key_field order_field} {
    global pins
    set groups [dict create]
    set index 0
    foreach pin $pins {
        dict lappend groups [dict get $pin $key_field] [list [dict get $pin $order_field] $index]
        incr index
    }
    set pairs {}
    dict for {key members} $groups {
        set sorted [lsort -real -index 0 $members]
        for {set i 0} {$i < [llength $sorted] - 1} {incr i} {
            lappend pairs [list [lindex $sorted $i 1] [lindex $sorted [expr {$i + 1}] 1]]
        }
    }
    return $pairs
}
foreach pair [neighbours ax ay] {
    lassign $pair upper lower
    set p [lindex $pins $upper]
    set q [lindex $pins $lower]
    if {[dict get $p net] eq [dict get $q net] && [dict get $p vertical] eq "down" && [dict get $q vertical] eq "up"} {
        lappend joins [list $upper $lower]
    }
}
foreach pair [neighbours by bx] {
    lassign $pair left right
    set p [lindex $pins $left]
    set q [lindex $pins $right]
    if {[dict get $p net] eq [dict get $q net] && [dict get $p vertical] ne "" && [dict get $q vertical] ne ""
            && [dict get $p vertical] eq [dict get $q vertical]} {
        lappend joins [list $left $right]
    }
}

# One label for each group of joined pins
set group {}
for {set i 0} {$i < [llength $pins]} {incr i} {
    lappend group $i
}
proc root {i} {
    global group
    while {[lindex $group $i] != $i} {
        set i [lindex $group $i]
    }
    return $i
}
foreach join $joins {
    lassign $join a b
    set ra [root $a]
    set rb [root $b]
    if {$ra != $rb} {
        lset group [expr {max($ra, $rb)}] [expr {min($ra, $rb)}]
    }
}

set lines {}
lappend lines "* Generated by xschem/dda/draw.tcl; do not edit."
lappend lines "v {xschem version=3.4.7 file_version=1.2}"
foreach record {G K V S E} {
    lappend lines "$record {}"
}

set label 0
proc label {x y rotation flip net} {
    global lines label
    incr label
    lappend lines "C {devices/lab_pin.sym} $x $y $rotation $flip {name=l$label sig_type=std_logic lab=$net}"
}

foreach {text x y} $headings {
    lappend lines "T {$text} $x $y 0 0 0.5 0.5 {}"
}

set number 0
foreach {name kind x y} $ports {
    incr number
    lappend lines "C {devices/$kind.sym} $x $y 0 0 {name=p$number lab=$name}"
}

lappend lines {*}$instances
set index 0
foreach pin $pins {
    dict with pin {
        lappend lines "N $ax $ay $bx $by {lab=$net}"
        if {[root $index] == $index} {
            label $bx $by $rotation $flip $net
        }
    }
    incr index
}
foreach join $joins {
    lassign $join a b
    set p [lindex $pins $a]
    set q [lindex $pins $b]
    lappend lines "N [dict get $p bx] [dict get $p by] [dict get $q bx] [dict get $q by] {lab=[dict get $p net]}"
}

set channel [open $output w]
puts $channel [join $lines "\n"]
close $channel
