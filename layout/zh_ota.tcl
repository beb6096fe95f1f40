# zh_ota layout: device rows from the kit's generators, channel tracks on Metal3, spines on Metal4
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/zh_ota.tcl

units microns
snap internal
file mkdir build/layout
cd build/layout
file delete -force zh_ota.gds

set pitch 0.6
set wire 0.3
set gap_mos 0.5
set gap_cap 2.0

# Device cells

set made {}

proc device_cell {type params} {
    global made terminals bounds
    set name [string map {. p} "zh_ota_[lindex [split $type _] end]_w[dict get $params w]_l[dict get $params l]"]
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

# Rows: each terminal is {net direction layer x y}; G and R1 leave upwards, the rest downwards

set rows {}
set row_top 0.0
set row_right 0.0

proc place_row {kind gap devices} {
    global rows row_top row_right bounds terminals pitch up_count
    lassign [track_counts $devices] up down
    set y [expr {round(100 * ($row_top + 1.5 + ($up_count - 1) * $pitch + 1.0 + 2.5 + ($down - 1) * $pitch)) / 100.0}]
    set up_count $up
    set x 0.0
    set height 0.0
    set pins {}
    set rail {}
    load zh_ota
    foreach entry $devices {
        lassign $entry instance cell nets
        lassign $bounds($cell) left bottom right top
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
        set height [expr {max($height, $top - $bottom)}]
    }
    set width [expr {$x - $gap}]

    # Bulk rail along the bottom of the guard rings, taken out at the left end
    if {$rail ne {}} {
        lassign $rail net px py
        rect metal1 -1.6 [expr {$py - 0.08}] $width [expr {$py + 0.08}]
        rect metal1 -1.6 [expr {$py - 0.2}] -1.0 [expr {$py + 0.2}]
        lappend pins [list $net down metal1 -1.3 $py]
    }
    if {$kind eq "p"} {
        rect nwell -0.2 $y [expr {$width + 0.2}] [expr {$y + $height}]
    }

    lappend rows [list $y [expr {$y + $height}] $pins]
    set row_top [expr {$y + $height}]
    set row_right [expr {max($row_right, $width)}]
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

# Tracks and spines follow this order, so that a quiet net lies between the two halves of each differential pair
set net_order {P2B P2 P1B P1 VSS GLP XP VDD XN VCP OUTP VCN OUTN GLN IB FP TAIL FN VCM ZP CMC ZN VBP INP SP INN SN SAP SBP SAN SBN}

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

proc section {pins direction first_y step} {
    global tracks pitch
    set y $first_y
    foreach net [nets_of $pins $direction] {
        set xs {}
        foreach pin $pins {
            if {[lindex $pin 0] eq $net && [lindex $pin 1] eq $direction} {
                stub $pin $y
                lappend xs [lindex $pin 3]
            }
        }
        lappend tracks [list $net $y [tcl::mathfunc::min {*}$xs]]
        set y [expr {$y + $step * $pitch}]
    }
}

proc wire_rows {} {
    global rows tracks pitch wire row_right
    foreach row $rows {
        lassign $row bottom top pins
        section $pins down [expr {$bottom - 2.5}] -1
        section $pins up [expr {$top + 1.5}] 1
    }

    # Tracks run right to their net's spine
    set nets {}
    foreach track $tracks {
        if {[lsearch $nets [lindex $track 0]] < 0} { lappend nets [lindex $track 0] }
    }
    set nets [lsort -command by_order $nets]
    set spine_left [expr {ceil($row_right) + 3.0}]
    set half [expr {$wire / 2.0}]
    foreach net $nets {
        set sx [expr {$spine_left + [lsearch $nets $net] * $pitch}]
        set ys {}
        foreach track $tracks {
            lassign $track name y x
            if {$name ne $net} { continue }
            rect metal3 [expr {$x - 0.3}] [expr {$y - $half}] [expr {$sx + 0.3}] [expr {$y + $half}]
            square via3 $sx $y $wire
            lappend ys $y
        }
        set low [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
        set high [expr {max([tcl::mathfunc::max {*}$ys] + 0.3, $low + 1.0)}]
        rect metal4 [expr {$sx - $half}] $low [expr {$sx + $half}] $high
        set spine($net) [list $sx $high]
    }
    return [array get spine]
}

# Devices; D, G, S are each device's drain, gate and source nets

proc mos_entry {instance cell d g s} { return [list $instance $cell [list D $d G $g S $s B [bulk $cell]]] }
proc bulk {cell} { return [expr {[string match *pmos* $cell] ? "VDD" : "VSS"}] }

load zh_ota -silent

# NMOS row: IB mirrors symmetric about the tail, then the CMFB switches
set n_mirror [nmos 2 2]
set n_load [nmos 4.6 2]
set n_tail [nmos 3.6 2]
set n_switch [nmos 0.5 0.13]
place_row n $gap_mos [list \
    [mos_entry DML1 $n_mirror VSS VSS VSS] \
    [mos_entry XMLOADP $n_load OUTP GLP VSS] \
    [mos_entry XMSINKP $n_mirror SP IB VSS] \
    [mos_entry XMTAIL $n_tail TAIL IB VSS] \
    [mos_entry XMBIAS $n_mirror IB IB VSS] \
    [mos_entry XMSINKN $n_mirror SN IB VSS] \
    [mos_entry XMLOADN $n_load OUTN GLN VSS] \
    [mos_entry DML2 $n_mirror VSS VSS VSS] \
    [mos_entry XMSAP $n_switch OUTP P2 SAP] \
    [mos_entry XMRAP $n_switch VCM P1 SAP] \
    [mos_entry XMSBP $n_switch CMC P2 SBP] \
    [mos_entry XMRBP $n_switch IB P1 SBP] \
    [mos_entry XMRBN $n_switch IB P1 SBN] \
    [mos_entry XMSBN $n_switch CMC P2 SBN] \
    [mos_entry XMRAN $n_switch VCM P1 SAN] \
    [mos_entry XMSAN $n_switch OUTN P2 SAN]]

# NMOS row: input pair in halves (ABBA), cascodes and the CMFB and cascode bias devices
set n_input [nmos 5 1]
set n_cascode [nmos 4 1]
place_row n $gap_mos [list \
    [mos_entry DMI1 $n_input VSS VSS VSS] \
    [mos_entry XM1A $n_input FP INP TAIL] \
    [mos_entry XM2A $n_input FN INN TAIL] \
    [mos_entry XM2B $n_input FN INN TAIL] \
    [mos_entry XM1B $n_input FP INP TAIL] \
    [mos_entry DMI2 $n_input VSS VSS VSS] \
    [mos_entry DMC1 $n_cascode VSS VSS VSS] \
    [mos_entry XMNCASP $n_cascode XP VCN SP] \
    [mos_entry XMNCASN $n_cascode XN VCN SN] \
    [mos_entry DMC2 $n_cascode VSS VSS VSS] \
    [mos_entry XMCM [nmos 1 2] VBP CMC VSS] \
    [mos_entry XMBCP [nmos 1 5] VCP IB VSS] \
    [mos_entry XMNCN [nmos 0.5 20] VCN VCN VSS]]

# PMOS row: CMFB switches, cascodes, output stage and folding sources, the last two in halves (ABBA)
set p_switch [pmos 1 0.13]
set p_cascode [pmos 4 1]
set p_out [pmos 3 0.5]
set p_bias [pmos 0.5 5]
set p_top [pmos 6 2]
place_row p $gap_mos [list \
    [mos_entry XMSAPB $p_switch SAP P2B OUTP] \
    [mos_entry XMRAPB $p_switch SAP P1B VCM] \
    [mos_entry XMRANB $p_switch SAN P1B VCM] \
    [mos_entry XMSANB $p_switch SAN P2B OUTN] \
    [mos_entry DPC1 $p_cascode VDD VDD VDD] \
    [mos_entry XMPCASP $p_cascode XP VCP FP] \
    [mos_entry XMPCASN $p_cascode XN VCP FN] \
    [mos_entry DPC2 $p_cascode VDD VDD VDD] \
    [mos_entry DPO1 $p_out VDD VDD VDD] \
    [mos_entry XMOUTPA $p_out OUTP XP VDD] \
    [mos_entry XMOUTNA $p_out OUTN XN VDD] \
    [mos_entry XMOUTNB $p_out OUTN XN VDD] \
    [mos_entry XMOUTPB $p_out OUTP XP VDD] \
    [mos_entry DPO2 $p_out VDD VDD VDD] \
    [mos_entry XMPCP $p_bias VCP VCP VDD] \
    [mos_entry XMPCN $p_bias VCN VCP VDD] \
    [mos_entry DPT1 $p_top VDD VDD VDD] \
    [mos_entry XMTOPPA $p_top FP VBP VDD] \
    [mos_entry XMTOPNA $p_top FN VBP VDD] \
    [mos_entry XMTOPNB $p_top FN VBP VDD] \
    [mos_entry XMTOPPB $p_top FP VBP VDD] \
    [mos_entry DPT2 $p_top VDD VDD VDD] \
    [mos_entry XMDCM [pmos 3 2] VBP VBP VDD]]

# CMFB capacitors; a capacitor's top plate is C1
place_row n $gap_cap [list \
    [list XCNP [cmim 12.9 12.9] {C1 OUTP C2 CMC}] \
    [list XCNN [cmim 12.9 12.9] {C1 OUTN C2 CMC}] \
    [list XCGND [cmim 25.8 25.8] {C1 CMC C2 VSS}] \
    [list XCSP [cmim 8.2 8.2] {C1 SAP C2 SBP}] \
    [list XCSN [cmim 8.2 8.2] {C1 SAN C2 SBN}]]

# Miller capacitors and nulling resistors, the latter near the spines to keep XP and XN short
set r_null [rppd 0.5 34]
place_row n $gap_cap [list \
    [list XCCP [cmim 44.7 44.7] {C1 ZP C2 OUTP}] \
    [list XCCN [cmim 44.7 44.7] {C1 ZN C2 OUTN}] \
    [list XRZP $r_null {R1 XP R2 ZP B VSS}] \
    [list XRZN $r_null {R1 XN R2 ZN B VSS}]]

# Sink gate couplings and holds in a row of their own on top, so that the rows below keep their
# width and the CMFB tracks stay short
set r_hold [rhigh 0.5 17]
place_row n $gap_cap [list \
    [list XCABP [cmim 25.8 25.8] {C1 XP C2 GLP}] \
    [list XRABP $r_hold {R1 GLP R2 IB B VSS}] \
    [list XRABN $r_hold {R1 GLN R2 IB B VSS}] \
    [list XCABN [cmim 25.8 25.8] {C1 XN C2 GLN}]]

load zh_ota
array set spine [wire_rows]

# Ports on the spines
foreach net {INP INN OUTP OUTN VCM IB P1 P1B P2 P2B VDD VSS} {
    lassign $spine($net) x y
    box values [expr {$x - 0.15}] [expr {$y - 0.6}] [expr {$x + 0.15}] [expr {$y - 0.3}]
    label $net c metal4
    port make
}

select top cell
puts "zh_ota size [box values]"
gds write zh_ota.gds
exec klayout -b -r ../../layout/extblock.py -rd gds=zh_ota.gds
quit -noprompt
