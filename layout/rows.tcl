# Device rows, channel tracks on Metal3 and spines on Metal4, shared by zh_ota and zh_comparator.
# The sourcing script sets top (the cell being drawn) and net_order, and may set spine_x.

set pitch 0.6
set wire 0.3

# Device cells

set made {}

proc device_cell {type params} {
    global made terminals bounds top
    set name [string map {. p} "${top}_[lindex [split $type _] end]_w[dict get $params w]_l[dict get $params l]"]
    if {[dict exists $made $name]} { return $name }
    load $name -silent
    box values 0 0 0 0
    set values [dict merge [sg13g2::${type}_defaults] $params]
    sg13g2::${type}_draw $values
    property library sg13g2
    property gencell $type
    property parameters $values
    select top cell
    set bounds($name) [box values]
    set index [port first]
    while {$index >= 0} {
        set label [port $index name]
        findlabel $label
        lassign [box values] x y
        set terminals($name,$label) [list $x $y]
        set index [port $index next]
        if {$index < 0} { break }
    }
    select clear
    dict set made $name 1
    return $name
}

# With the gate contact on top only, the generator leaves the implant edges 0.22 um from the gate at the
# bottom (pSD.i, pSD.j) and the gate pad 0.1 um from short source and drain strips (M2.b), so both are moved out
set mos_options {nf 1 m 1 guard 1 topc 1 botc 0 set_y_to_guard 0.32 gate_to_polycont 0.35}
proc nmos {w l} { return [device_cell sg13_lv_nmos [list w $w l $l {*}$::mos_options]] }
proc pmos {w l} { return [device_cell sg13_lv_pmos [list w $w l $l {*}$::mos_options]] }
proc rppd {w l} { return [device_cell rppd [list w $w l $l bar 0 guard 1]] }
proc rhigh {w l} { return [device_cell rhigh [list w $w l $l bar 0 guard 1]] }

# The generator stops at 30 um, which the Miller capacitors exceed, so its limits are raised
proc cmim {w l} { return [device_cell cap_cmim [list w $w l $l wmax 50 lmax 50]] }

# Painting

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Rows: each terminal is {net direction layer x y}; G and R1 leave upwards, the rest downwards.
# A row starts at x = 0, or is centred on the given x.

set rows {}
set row_top 0.0
set row_right 0.0

proc place_row {kind gap devices {center ""}} {
    global rows row_top row_right bounds terminals pitch up_count top
    lassign [track_counts $devices] up down
    set y [expr {round(100 * ($row_top + 1.5 + ($up_count - 1) * $pitch + 1.0 + 2.5 + ($down - 1) * $pitch)) / 100.0}]
    set up_count $up
    set x 0.0
    if {$center ne ""} {
        set length [expr {-$gap}]
        foreach entry $devices {
            lassign $bounds([lindex $entry 1]) left bottom right
            set length [expr {$length + $right - $left + $gap}]
        }
        set x [expr {$center - $length / 2.0}]
    }
    set start $x
    set height 0.0
    set pins {}
    set rail {}
    load $top
    foreach entry $devices {
        lassign $entry instance cell nets
        lassign $bounds($cell) left bottom right top_edge
        set origin_x [expr {$x - $left}]
        set origin_y [expr {$y - $bottom}]
        box values 0 0 0 0
        getcell $cell child 0 0 parent $origin_x $origin_y
        identify $instance
        select clear
        foreach {terminal net} $nets {
            lassign $terminals($cell,$terminal) tx ty
            set px [expr {$origin_x + $tx}]
            set py [expr {$origin_y + $ty}]
            switch $terminal {
                G - R1 { lappend pins [list $net up metal2 $px $py] }
                C1 { lappend pins [list $net down metal6 $px $py] }
                C2 { lappend pins [list $net down metal5 $px $py] }
                B { lappend rail $net $px $py }
                default { lappend pins [list $net down metal2 $px $py] }
            }
        }
        set x [expr {$x + $right - $left + $gap}]
        set height [expr {max($height, $top_edge - $bottom)}]
    }
    set end [expr {$x - $gap}]

    # Bulk rail along the bottom of the guard rings, taken out at the left end
    if {$rail ne {}} {
        lassign $rail net px py
        rect metal1 [expr {$start - 1.6}] [expr {$py - 0.08}] $end [expr {$py + 0.08}]
        rect metal1 [expr {$start - 1.6}] [expr {$py - 0.2}] [expr {$start - 1.0}] [expr {$py + 0.2}]
        lappend pins [list $net down metal1 [expr {$start - 1.3}] $py]
    }
    if {$kind eq "p"} {
        rect nwell [expr {$start - 0.2}] $y [expr {$end + 0.2}] [expr {$y + $height}]
    }

    lappend rows [list $y [expr {$y + $height}] $pins]
    set row_top [expr {$y + $height}]
    set row_right [expr {max($row_right, $end)}]
}

# A channel holds the upward tracks of the row below it and, above those, the downward tracks of the row above
set up_count 0

proc track_counts {devices} {
    set up {}
    set down {}
    foreach entry $devices {
        foreach {terminal net} [lindex $entry 2] {
            if {$terminal in {G R1}} { lappend up $net } else { lappend down $net }
        }
    }
    return [list [llength [lsort -unique $up]] [llength [lsort -unique $down]]]
}

# Wiring

set tracks {}

proc by_order {first second} {
    return [expr {[lsearch $::net_order $first] - [lsearch $::net_order $second]}]
}

proc nets_of {pins direction} {
    set nets {}
    foreach pin $pins {
        if {[lindex $pin 1] eq $direction && [lsearch $nets [lindex $pin 0]] < 0} { lappend nets [lindex $pin 0] }
    }
    return [lsort -command by_order $nets]
}

proc stub {pin track_y} {
    global wire
    lassign $pin net direction layer x y
    set end [expr {$direction eq "up" ? $track_y + 0.15 : $track_y - 0.15}]
    switch $layer {
        metal1 {
            square via1 $x $y $wire
            rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $end
            square via2 $x $track_y $wire
        }
        metal2 {
            rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $end
            square via2 $x $track_y $wire
        }
        metal5 {
            rect metal5 [expr {$x - 0.5}] $y [expr {$x + 0.5}] [expr {$track_y - 0.5}]
            square via4 $x $track_y 0.4
            square via3 $x $track_y 0.4
            square metal4 $x $track_y 0.6
        }
        metal6 {
            rect metal6 [expr {$x - 1.0}] $y [expr {$x + 1.0}] [expr {$track_y - 0.7}]
            square via5 $x $track_y 0.62
            square metal5 $x $track_y 1.0
            square via4 $x $track_y 0.4
            square via3 $x $track_y 0.4
            square metal4 $x $track_y 0.6
        }
    }
}

# With pack_tracks set, a track shares its slot with tracks at least 1 um away, which needs spine_x for
# every net. A net and its image in the mirror dict (about x = 0) take one slot together where they do
# not overlap; where they do, both tracks are drawn over the same span, centred on x = 0, so that each
# passes the same neighbours.
set pack_tracks 0
set mirror {}

proc span {pins direction net} {
    global spine_x pack_tracks
    set xs {}
    foreach pin $pins {
        if {[lindex $pin 0] eq $net && [lindex $pin 1] eq $direction} { lappend xs [lindex $pin 3] }
    }
    if {$pack_tracks} { lappend xs {*}$spine_x($net) }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

proc free_slot {slots wanted} {
    set slot 0
    foreach spans $slots {
        set free 1
        foreach span $spans {
            lassign $span left right
            foreach one $wanted {
                lassign $one from to
                if {$from - $right < 1.0 && $left - $to < 1.0} { set free 0 }
            }
        }
        if {$free} { return $slot }
        incr slot
    }
    return $slot
}

proc section {pins direction first_y step} {
    global tracks pitch pack_tracks mirror
    set nets [nets_of $pins $direction]
    set y $first_y
    set slots {}
    set placed {}
    foreach net $nets {
        if {$net in $placed} { continue }
        set group [list $net]
        set reach {}
        if {$pack_tracks} {
            set wanted [list [span $pins $direction $net]]
            if {[dict exists $mirror $net] && [dict get $mirror $net] in $nets} {
                set image [dict get $mirror $net]
                lassign [lindex $wanted 0] from to
                lassign [span $pins $direction $image] left right
                if {$from - $right >= 1.0 || $left - $to >= 1.0} {
                    lappend group $image
                    lappend wanted [list $left $right]
                } else {
                    set half [tcl::mathfunc::max [expr {abs($from)}] [expr {abs($to)}] [expr {abs($left)}] [expr {abs($right)}]]
                    set reach [list [expr {-$half}] $half]
                    set wanted [list $reach]
                }
            }
            set slot [free_slot $slots $wanted]
            if {$slot == [llength $slots]} { lappend slots {} }
            lset slots $slot [concat [lindex $slots $slot] $wanted]
            set y [expr {$first_y + $step * $slot * $pitch}]
        }
        foreach member $group {
            set xs {}
            foreach pin $pins {
                if {[lindex $pin 0] eq $member && [lindex $pin 1] eq $direction} {
                    stub $pin $y
                    lappend xs [lindex $pin 3]
                }
            }
            lappend tracks [list $member $y [tcl::mathfunc::min {*}$xs {*}$reach] [tcl::mathfunc::max {*}$xs {*}$reach]]
            lappend placed $member
        }
        if {!$pack_tracks} { set y [expr {$y + $step * $pitch}] }
    }
}

# Each net's tracks join on its spines. A net without an entry in spine_x gets one spine right of
# the rows, in net_order; a track reaches from its outermost pins to its outermost spines.
array set spine_x {}

proc wire_rows {} {
    global rows tracks pitch wire row_right spine_x
    foreach row $rows {
        lassign $row bottom top pins
        section $pins down [expr {$bottom - 2.5}] -1
        section $pins up [expr {$top + 1.5}] 1
    }

    set nets {}
    foreach track $tracks {
        if {[lsearch $nets [lindex $track 0]] < 0} { lappend nets [lindex $track 0] }
    }
    set nets [lsort -command by_order $nets]
    set spine_left [expr {ceil($row_right) + 3.0}]
    set half [expr {$wire / 2.0}]
    foreach net $nets {
        if {[info exists spine_x($net)]} {
            set columns $spine_x($net)
        } else {
            set columns [list [expr {$spine_left + [lsearch $nets $net] * $pitch}]]
        }
        set ys {}
        foreach track $tracks {
            lassign $track name y low_x high_x
            if {$name ne $net} { continue }
            set from [tcl::mathfunc::min $low_x {*}$columns]
            set to [tcl::mathfunc::max $high_x {*}$columns]
            rect metal3 [expr {$from - 0.3}] [expr {$y - $half}] [expr {$to + 0.3}] [expr {$y + $half}]
            foreach sx $columns { square via3 $sx $y $wire }
            lappend ys $y
        }
        set low [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
        set high [expr {max([tcl::mathfunc::max {*}$ys] + 0.3, $low + 1.0)}]
        foreach sx $columns { rect metal4 [expr {$sx - $half}] $low [expr {$sx + $half}] $high }
        set spine($net) [list [lindex $columns 0] $high]
    }
    return [array get spine]
}

# Devices; D, G, S are each device's drain, gate and source nets

proc mos_entry {instance cell d g s} { return [list $instance $cell [list D $d G $g S $s B [bulk $cell]]] }
proc bulk {cell} { return [expr {[string match *pmos* $cell] ? "VDD" : "VSS"}] }

# Port labels near the top of each listed net's spine
proc label_ports {spines nets} {
    array set spine $spines
    foreach net $nets {
        lassign $spine($net) x y
        box values [expr {$x - 0.15}] [expr {$y - 0.6}] [expr {$x + 0.15}] [expr {$y - 0.3}]
        label $net c metal4
        port make
    }
}
