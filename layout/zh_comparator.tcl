# zh_comparator layout: StrongARM and NOR latch in four rows, mirrored about x = 0
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/zh_comparator.tcl

units microns
snap internal
set top zh_comparator
source layout/rows.tcl
file mkdir build/layout
cd build/layout
file delete -force zh_comparator.gds

set gap_mos 0.5

# Tracks of a left net and its mirror image share a slot unless both cross the axis, where both are
# drawn over one span centred on it. The order puts Q and QB, or STROBE and VSS tracks, on both sides
# of outl and outr and of xl and xr, so that each net of a pair has the same neighbours. With STROBE
# beside INP alone, INP had 1.5 fF more coupling to it than INN and the kick at the strobe edge
# decided +-1 mV inputs wrongly, so the dummies' gates (VSS_shield) lie between.
set net_order {
    STROBE VSS_shield INP INN tail VDD x4n x3n x1n x2n VSS_dummies
    xl Q outl outr QB xr DP DN STROBE_reset VSS
}
set pack_tracks 1

# Spines: a left net and its mirror image take opposite sides, any other net both. The long spines
# lie 1.2 um apart with the short ones between. The xl and xr spines lie at the outer input halves,
# so that below the input row the xr track is as long as the xl track.
foreach {left right offset} {
    outl outr 1.2  x1n x2n 1.8  Q QB 2.4  DP DN 3.0  INP INP 3.6  INN INN 4.2  xl xr 4.8
    STROBE STROBE 7.2  STROBE_reset STROBE_reset 7.2  VSS VSS 8.4  VSS_dummies VSS_dummies 8.4
    VSS_shield VSS_shield 8.4  VDD VDD 9.6  x4n x3n 10.2
} {
    lappend spine_x($left) [expr {-$offset}]
    lappend spine_x($right) $offset
}
set spine_x(tail) 0.0

# Mirror pairs: the right device takes the mirrored nets and swaps drain and source, so that each of its
# terminals lies opposite the same terminal of the left device

set mirror {outl outr outr outl xl xr xr xl DP DN DN DP Q QB QB Q x1n x2n x2n x1n x4n x3n x3n x4n}

proc mirrored {net} {
    if {[dict exists $::mirror $net]} { return [dict get $::mirror $net] }
    return $net
}

proc pair {left right cell d g s} {
    return [list [mos_entry $left $cell $d $g $s] [mos_entry $right $cell [mirrored $s] [mirrored $g] [mirrored $d]]]
}

# Left devices from the outer edge inwards, then their mirror images from the axis outwards
proc symmetric {pairs} {
    set lefts {}
    set rights {}
    foreach entries $pairs {
        lappend lefts [lindex $entries 0]
        set rights [linsert $rights 0 [lindex $entries 1]]
    }
    return [concat $lefts $rights]
}

load zh_comparator -silent

# Tail halves and the input pair in halves (ABBA) between dummies. The generator centres the
# channel, so on the 5 nm grid a width moves in 10 nm steps: M2B is 1.01 um, and M2 (2.01 um)
# is 0.5% wider than M1 where the schematic has 0.25%.
set n_tail [nmos 2 0.13]
set n_input [nmos 1 0.26]
place_row n $gap_mos [list \
    [mos_entry MTA $n_tail VSS STROBE tail] \
    [mos_entry DM1 $n_input VSS_dummies VSS_shield VSS_dummies] \
    [mos_entry M1A $n_input xl INP tail] \
    [mos_entry M2A $n_input xr INN tail] \
    [mos_entry M2B [nmos 1.01 0.26] tail INN xr] \
    [mos_entry M1B $n_input tail INP xl] \
    [mos_entry DM2 $n_input VSS_dummies VSS_shield VSS_dummies] \
    [mos_entry MTB $n_tail tail STROBE VSS]] 0.0

# Latch NMOS: NOR pull-downs outside, the cross-coupled pair at the axis
set n_nor [nmos 0.74 0.13]
place_row n $gap_mos [symmetric [list \
    [pair x4N0 x3N0 $n_nor QB DP VSS] \
    [pair x4N1 x3N1 $n_nor QB Q VSS] \
    [pair x1N0 x2N0 $n_nor DP outl VSS] \
    [pair x1N1 x2N1 $n_nor DP outl VSS] \
    [pair M3 M4 [nmos 1 0.13] outl outr xl]]] 0.0

# Reset devices and the cross-coupled PMOS pair
set p_reset [pmos 1 0.13]
place_row p $gap_mos [symmetric [list \
    [pair M9 M10 $p_reset xl STROBE_reset VDD] \
    [pair M7 M8 $p_reset outl STROBE VDD] \
    [pair M5 M6 [pmos 2 0.13] outl outr VDD]]] 0.0

# NOR pull-ups, each series pair side by side
set p_nor [pmos 1.12 0.13]
place_row p $gap_mos [symmetric [list \
    [pair x4P0 x3P0 $p_nor x4n DP VDD] \
    [pair x4P1 x3P1 $p_nor QB Q x4n] \
    [pair x1P0 x2P0 $p_nor x1n outl VDD] \
    [pair x1P1 x2P1 $p_nor DP outl x1n]]] 0.0

load zh_comparator
array set spine [wire_rows]

# The reset gates' STROBE track lies above the top of the STROBE spines, which are extended to it
set reach [lindex $spine(STROBE_reset) 1]
foreach x $spine_x(STROBE) {
    rect metal4 [expr {$x - $wire / 2}] [lindex $spine(STROBE) 1] [expr {$x + $wire / 2}] $reach
}

# Ports on the spines
label_ports [array get spine] {INP INN STROBE DP DN Q QB VDD VSS}

select top cell
puts "zh_comparator size [box values]"
gds write zh_comparator.gds
quit -noprompt
