# Common-centroid quad: devices with a common source, two rows with
# dummies at both ends, in its own guard ring

# The options and the returned dict are described in the README. Nets of
# device X are gX and dX.
proc matched::quad {args} {
    variable track
    variable pitch
    set options [dict merge {-kind nmos -w 10 -l 2 -nf 1 -ns 1 \
        -pattern {ABCD DCBA} -dummies 1 -dummy_net "" -source s \
        -bulk vss -x 0 -y 0} $args]
    dict for {key value} $options {set [string range $key 1 end] $value}

    set shape [unit_shape $kind $w $l $nf $ns]

    # Pattern: two rows of equal length, each device twice, same letters
    if {[llength $pattern] != 2} {
        error "matched::quad: the pattern needs two rows, not '$pattern'"
    }
    set top [split [lindex $pattern 0] ""]
    set bottom [split [lindex $pattern 1] ""]
    if {[llength $top] != [llength $bottom] || [llength $top] < 2} {
        error "matched::quad: rows '$pattern' differ in length or are too short"
    }
    set devices [lsort -unique $top]
    if {$devices ne [lsort -unique $bottom] || [llength $devices] != [llength $top]} {
        error "matched::quad: each row must hold each device once ('$pattern')"
    }
    foreach device $devices {
        if {![string match {[A-Z]} $device]} {
            error "matched::quad: device names are capital letters, not '$device'"
        }
    }

    set ring_kind [expr {$kind eq "nmos" ? "psub" : "nwell"}]
    set ring_net [expr {$kind eq "nmos" ? $bulk : $source}]
    if {$dummy_net eq ""} {set dummy_net $ring_net}

    # Rows with their dummies
    set rows {}
    foreach row [list $top $bottom] {
        if {$dummies} {
            set row [list dummy {*}$row dummy]
        }
        lappend rows $row
    }
    set columns [llength [lindex $rows 0]]

    # Unit pitch along the row: 1.2 um of clear space between diffusions,
    # rounded to 10 nm so that every unit centre is on the grid
    set half_width [dict get $shape half_width]
    set unit_pitch [format %.2f [expr {ceil((2 * $half_width + 1.2) * 100) / 100.0}]]
    set half_height [dict get $shape half_height]

    # Nets of each channel. The top row's gates face down and its
    # diffusion contacts up; the bottom row is the mirror image.
    set sd_nets [list $source]
    foreach device $devices {lappend sd_nets d$device}
    set gate_nets {}
    foreach device $devices {lappend gate_nets g$device}
    if {$dummies} {
        if {$dummy_net ni $sd_nets} {lappend sd_nets $dummy_net}
        lappend gate_nets $dummy_net
    }
    set n_sd [llength $sd_nets]
    set n_gate [llength $gate_nets]

    # Vertical layout, from the bottom: ring, bottom channel, bottom row,
    # middle channel (bottom row's gates, then top row's), top row, top channel
    set clear 0.6
    set y_channel_bottom $clear
    set y_row_bottom [snap [+ $y_channel_bottom [* $n_sd $pitch] $clear $half_height]]
    set y_channel_middle [snap [+ $y_row_bottom $half_height $clear]]
    set y_row_top [snap [+ $y_channel_middle [* 2 $n_gate $pitch] $clear $half_height]]
    set y_channel_top [snap [+ $y_row_top $half_height $clear]]
    set height [snap [+ $y_channel_top [* $n_sd $pitch] $clear]]
    set width [snap [+ [* $columns $unit_pitch] [* 2 $clear]]]

    # The ring's outer edge is placed at x y
    set ring_space 0.7
    set ring_width 0.6
    set offset [+ $ring_space $ring_width]
    if {$ring_kind eq "nwell"} {set offset [+ $offset 0.62]}
    set x0 [snap [+ $x $offset]]
    set y0 [snap [+ $y $offset]]

    # Track centres: net -> list of y
    set tracks [dict create]
    for {set i 0} {$i < $n_sd} {incr i} {
        set net [lindex $sd_nets $i]
        set yb [+ $y0 $y_channel_bottom [expr {($i + 0.5) * $pitch}]]
        set yt [+ $y0 $y_channel_top [expr {($n_sd - $i - 0.5) * $pitch}]]
        dict lappend tracks $net [snap $yb] [snap $yt]
    }
    for {set i 0} {$i < $n_gate} {incr i} {
        set net [lindex $gate_nets $i]
        set yb [+ $y0 $y_channel_middle [expr {($i + 0.5) * $pitch}]]
        set yt [+ $y0 $y_channel_middle [expr {($n_gate + $i + 0.5) * $pitch}]]
        dict set gate_track bottom $net [snap $yb]
        dict set gate_track top $net [snap $yt]
        dict lappend tracks $net [snap $yb] [snap $yt]
    }

    # Units and their stubs on Metal2
    set units [dict create]
    set x_first [+ $x0 $clear [/ $unit_pitch 2.0]]
    foreach row $rows side {top bottom} {
        if {$side eq "top"} {
            set y_unit [+ $y0 $y_row_top]
            set gate_side -1
            set sd_index 1
        } else {
            set y_unit [+ $y0 $y_row_bottom]
            set gate_side 1
            set sd_index 0
        }
        set y_unit [snap $y_unit]
        for {set column 0} {$column < $columns} {incr column} {
            set device [lindex $row $column]
            set x_unit [snap [+ $x_first [* $column $unit_pitch]]]
            set gate_via [place_unit $shape $x_unit $y_unit $gate_side]
            set y_centre [snap [- $y_unit [* $gate_side [dict get $shape channel_shift]]]]
            dict lappend units $device [list $x_unit $y_centre]

            if {$device eq "dummy"} {
                set drain_net $dummy_net
                set source_net $dummy_net
                set gate_net $dummy_net
            } else {
                set drain_net d$device
                set source_net $source
                set gate_net g$device
            }
            foreach {terminal net} [list drains $drain_net sources $source_net] {
                set y_track [lindex [dict get $tracks $net] $sd_index]
                foreach dx [dict get $shape $terminal] {
                    set xs [snap [+ $x_unit $dx]]
                    wire m2 0.3 $xs $y_unit $xs $y_track
                    via 2 $xs $y_track
                }
            }
            set y_gate [lindex $gate_via 1]
            set y_track [dict get $gate_track $side $gate_net]
            wire m2 0.3 $x_unit $y_gate $x_unit $y_track
            via 2 $x_unit $y_track
        }
    }

    # Tracks on Metal3 across the array
    set x_left [snap [+ $x0 0.2]]
    set x_right [snap [+ $x0 $width -0.2]]
    dict for {net ys} $tracks {
        foreach y_track $ys {
            wire m3 $track $x_left $y_track $x_right $y_track
        }
    }

    # Ring
    set ring [guard_ring $ring_kind $x0 $y0 [+ $x0 $width] [+ $y0 $height] \
                  -space $ring_space -width $ring_width -net $ring_net]

    # The ring's net reaches the ring at its left side on every track
    set x_ring [snap [/ [+ [lindex [dict get $ring outer] 0] [lindex [dict get $ring inner] 0]] 2.0]]
    if {[dict exists $tracks $ring_net]} {
        foreach y_track [dict get $tracks $ring_net] {
            wire m3 $track $x_ring $y_track $x_left $y_track
            via_stack 1 3 $x_ring $y_track
        }
    }

    # Straps on Metal4 join the tracks of each net, one column of the
    # array each, starting from the left
    set strap 0
    dict for {net ys} $tracks {
        if {[llength $ys] < 2} continue
        set xs [snap [+ $x_left 0.8 [* $strap 1.0]]]
        if {$xs > $x_right - 0.5} {
            error "matched::quad: no room for a strap of $net; the array is too narrow"
        }
        set ys [lsort -real $ys]
        wire m4 $track $xs [lindex $ys 0] $xs [lindex $ys end]
        foreach y_track $ys {
            via 3 $xs $y_track
        }
        incr strap
    }

    # Ports on the top track of each net; the ring labels its own
    set ports [dict create $ring_net [dict get $ring port]]
    dict for {net ys} $tracks {
        if {$net eq $ring_net} continue
        set y_port [lindex [lsort -real $ys] end]
        set x_port [snap [- $x_right 0.3]]
        port_label $net m3 $x_port $y_port
        dict set ports $net [list m3 $x_port $y_port]
    }

    return [dict create bbox [dict get $ring bbox] ring $ring ports $ports \
                units $units unit_pitch $unit_pitch shape $shape]
}
