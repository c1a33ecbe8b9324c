# aon_vco delay cell, drawn into build/layout/delay_cell.mag

source [file join [file dirname [info script]] common.tcl]

layout::start delay_cell
layout::read_schematic circuit/delay_cell.spice

proc spec {name instance {nf 1} {flip {}}} {
    return [list $name {*}[layout::size $instance] $nf $flip]
}

# Width of a row of lean devices with their rings
proc row_width {specs} {
    set width 0
    foreach spec $specs {
        lassign $spec name model w l nf
        set width [expr {$width + $nf * ($l + 0.29) + 1.14}]
    }
    return $width
}

# Contact and via pads on source and drain strips are kept narrow across the strip, so they
# stay clear of the gates on either side.
proc contact {x y} {
    layout::rect metal1 [expr {$x - 0.115}] [expr {$y - 0.185}] [expr {$x + 0.115}] [expr {$y + 0.185}]
    layout::rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc via {x y} {
    foreach layer {metal1 metal2} {
        layout::rect $layer [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    layout::square via1 $x $y 0.26
}

# Via from a gate bar or strip at (x, y) up to metal2
proc riser_foot {x y} {
    contact $x $y
    via $x $y
}

# Two strips joined on metal1 at height y; returns the x of the bar between them
proc bridge {from to y} {
    foreach x [list $from $to] {
        contact $x $y
    }
    layout::hwire metal1 $y $from $to 0.14
    return [expr {($from + $to) / 2.0}]
}

# Minimum-width wire through every x in xs, ends included
proc link {layer y xs} {
    set xs [lsort -real $xs]
    layout::hwire $layer $y [expr {[lindex $xs 0] - 0.07}] [expr {[lindex $xs end] + 0.07}] 0.14
}

# Rows, bottom to top
# The tail and pair rows are flipped so that their gates face down and their drains face the
# PMOS block. TAIL and INP run between the NMOS rows, the OUTN link between the pair and the
# PMOS block, and the MIM sits under the tail row.

# Tail sink and cascode
# ns1 nc1 | nc2 ns2, mirrored about the centre: MID sits at the two inner ring bars and the
# cascode drains meet on the centre bar.
set tail_specs [list \
    [spec dt1 XNS1 1 y] \
    [spec ns1 XNS1 1 y] \
    [spec nc1 XNC1 1 y] \
    [spec nc2 XNC2 1 {x y}] \
    [spec ns2 XNS2 1 {x y}] \
    [spec dt2 XNS1 1 y]]

# Input pair, ABBA with dummies
# Mirrored so that each pair of sources and the two inner drains meet across a ring bar.
set pair_specs [list \
    [spec dn1 XNIP1 1 y] \
    [spec nip1 XNIP1 1 {x y}] \
    [spec nin1 XNIN1 1 y] \
    [spec nin2 XNIN2 1 {x y}] \
    [spec nip2 XNIP2 1 y] \
    [spec dn2 XNIP1 1 y]]

# PMOS block
# Two rows sharing the middle ring bar, the upper one flipped so that all gates face the
# middle. The cross-coupled units are two-finger devices sharing their drain (aa drains OUTP,
# bb drains OUTN) and sit in the middle columns; the diodes are single units at the ends.
# Rows read d p aa bb n d and d n bb aa p d, so every group has its centroid at the block
# centre.
set lower_specs [list \
    [spec dp1 XPXP1] \
    [spec pd1 XPDP1] \
    [spec aa1 XPXP1 2] \
    [spec bb1 XPXN1 2] \
    [spec nd1 XPDN1 1 x] \
    [spec dp2 XPXP1]]
set upper_specs [list \
    [spec dp3 XPXP1 1 y] \
    [spec nd2 XPDN2 1 y] \
    [spec bb2 XPXN3 2 y] \
    [spec aa2 XPXP3 2 y] \
    [spec pd2 XPDP2 1 {x y}] \
    [spec dp4 XPXP1 1 y]]

# Placement
# The channel between the pair and the PMOS block is as narrow as the p-well of the one and
# the n-well of the other allow.
set pair_width [row_width $pair_specs]
set tail_y 0
set tail [layout::lean_row [expr {($pair_width - [row_width $tail_specs]) / 2.0}] $tail_y $tail_specs]
set pair_y [expr {[dict get [lindex $tail 0] top] + 1.24}]
set pair [layout::lean_row 0 $pair_y $pair_specs]
set pair_top [dict get [lindex $pair 0] top]
set pmos_x [expr {($pair_width - [row_width $lower_specs]) / 2.0}]
set pmos_y [expr {$pair_top + 0.55}]
set lower [layout::lean_row $pmos_x $pmos_y $lower_specs]
set upper [layout::lean_row $pmos_x [dict get [lindex $lower 0] top] $upper_specs]

# Preset above the upper row, its drain straight above the pd2 drain
# It is kept 0.5 um off the row because rings of unequal width must not overlap; the two
# n-wells merge across the gap and a local interconnect strap joins the rings.
lassign [layout::size XPPRE] model w l
set pd2_drain [layout::strip [lindex $upper 4] D]
set upper_top [dict get [lindex $upper 0] top]
set preset [layout::lean ppre $model $w $l \
    [expr {$pd2_drain - [layout::pitch $model $w $l] / 2.0 - $l / 2.0 - $layout::contact_offset}] \
    [expr {$upper_top + 0.5}]]
layout::vwire locali [dict get $preset left] $upper_top [dict get $preset bottom] 0.17

set devices [concat $tail $pair $lower $upper [list $preset]]
foreach device $devices {
    set [dict get $device name] $device
}

# Local ties
# Dummies and every VDD or VSS source go to the ring on local interconnect, so neither
# carries metal.
foreach device $devices {
    set name [dict get $device name]
    if {[string match d* $name]} {
        layout::lean_dummy $device
        continue
    }
    if {[string match {[ns]s*} $name] || [string match p* [dict get $device model]]} {
        foreach x [dict get $device strips] role [dict get $device roles] {
            if {$role eq "S"} {
                layout::strap_to_ring $device $x
            }
        }
    }
}
foreach name {pd1 pd2 nd1 nd2} {
    layout::diode_tie [set $name]
}
foreach name {aa1 aa2 bb1 bb2} {
    layout::gate_bar [set $name]
}

# Tail row wiring
set contact_tail [dict get $nc1 contact_y]
set gate_tail [dict get $nc1 gate_y]
set center [dict get $nc1 right]

# MID: sink drain to cascode source on each inner bar, the two sides joined on metal2
set mid_y [expr {$gate_tail + 0.34}]
foreach sink [list $ns1 $ns2] cascode [list $nc1 $nc2] {
    set bar [bridge [layout::strip $sink D] [layout::strip $cascode S] $contact_tail]
    layout::vwire metal1 $bar $contact_tail $mid_y 0.14
    layout::via1 $bar $mid_y
    lappend mid_xs $bar
}
layout::hwire metal2 $mid_y {*}$mid_xs 0.14

# Cascode drains meet on the centre bar
bridge [layout::strip $nc1 D] [layout::strip $nc2 D] $contact_tail

# NC bridges the two cascode gates; NG joins the sinks on metal2
foreach device [list $nc1 $nc2 $ns1 $ns2] {
    contact [dict get $device gates] $gate_tail
}
layout::hwire metal1 $gate_tail [dict get $nc1 gates] [dict get $nc2 gates] 0.23
foreach device [list $ns1 $ns2] {
    layout::via1 [dict get $device gates] $gate_tail
}
layout::hwire metal2 [expr {$gate_tail - 0.15}] [dict get $ns1 gates] [dict get $ns2 gates] 0.14

# Pair row wiring
set contact_pair [dict get $nin1 contact_y]
set gate_pair [dict get $nin1 gate_y]
set tail_link_y [expr {[dict get $nc1 top] + 0.34}]
set inp_y [expr {$pair_y - 0.3}]

# TAIL: source pairs on their bars, down to a metal1 link that meets the cascode drains
foreach left [list $nip1 $nin2] right [list $nin1 $nip2] {
    set bar [bridge [layout::strip $left S] [layout::strip $right S] $contact_pair]
    layout::vwire metal1 $bar $tail_link_y $contact_pair 0.14
    lappend tail_xs $bar
}
link metal1 $tail_link_y $tail_xs
layout::vwire metal1 $center $contact_tail $tail_link_y 0.14

# INN bridges the inner gates; INP joins the outer ones on metal2 below the pads
foreach device [list $nip1 $nin1 $nin2 $nip2] {
    contact [dict get $device gates] $gate_pair
}
layout::hwire metal1 $gate_pair [dict get $nin1 gates] [dict get $nin2 gates] 0.14
foreach device [list $nip1 $nip2] {
    set x [dict get $device gates]
    layout::vwire metal1 $x $inp_y $gate_pair 0.14
    layout::via1 $x $inp_y
}
layout::hwire metal2 $inp_y [dict get $nip1 gates] [dict get $nip2 gates] 0.14

# PMOS block wiring
# Each output is a left and a right cluster. On the left, OUTP joins the pd1 diode, the aa1
# drain and the bb2 gates, and OUTN joins the nd2 diode, the bb2 drain and the aa1 gates. The
# right is the mirror image. Each cluster has a riser 1 um to one side of its two-finger drain,
# OUTP on metal1 towards the block centre and OUTN on metal2 away from it. Both OUTP risers
# start from the lower metal1 drain link, which the OUTP trunk from the pair also reaches, and
# both OUTN risers start from the OUTN link under the block. Risers of the two outputs are kept
# 2 um apart and on different layers because Magic couples parallel wires on one layer over
# several microns.
set contact_lower [dict get $aa1 contact_y]
set contact_upper [dict get $aa2 contact_y]
set gate_lower [dict get $aa1 gate_y]
set gate_upper [dict get $aa2 gate_y]
set outn_y [expr {$pair_top + 0.25}]

set column_left [layout::strip $aa1 D]
set column_right [layout::strip $bb1 D]
set riser [dict create \
    OUTN_L [expr {$column_left - 1.0}] OUTP_L [expr {$column_left + 1.0}] \
    OUTP_R [expr {$column_right - 1.0}] OUTN_R [expr {$column_right + 1.0}]]

foreach device [list $aa1 $bb1 $aa2 $bb2 $pd1 $nd1 $pd2 $nd2] {
    contact [layout::strip $device D] [dict get $device contact_y]
}

# Drain links at the contact height
# The lower OUTP link runs on metal1 under the left OUTN riser; the others are on metal2, which
# sits further above the gates that they cross.
link metal1 $contact_lower [list [layout::strip $pd1 D] [layout::strip $aa1 D] \
    [dict get $riser OUTP_L] [dict get $riser OUTP_R]]
set drains [dict create \
    OUTN_L [list $contact_upper [layout::strip $bb2 D] [layout::strip $nd2 D]] \
    OUTP_R [list $contact_upper [layout::strip $aa2 D] [layout::strip $pd2 D]] \
    OUTN_R [list $contact_lower [layout::strip $bb1 D] [layout::strip $nd1 D]]]
dict for {key drain} $drains {
    set xs [lassign $drain y]
    foreach x $xs {
        via $x $y
    }
    link metal2 $y [list {*}$xs [dict get $riser $key]]
}

# Gate bars, widened on local interconnect to the risers
# The metal1 OUTP risers land on the contact pad without a via.
foreach {key device} [list OUTP_L $bb2 OUTN_L $aa1 OUTP_R $bb1 OUTN_R $aa2] {
    set x [dict get $riser $key]
    set y [dict get $device gate_y]
    layout::hwire locali $y [dict get $device x] [expr {$x + ($x > [dict get $device x] ? 0.085 : -0.085)}] 0.17
    if {[string match OUTP* $key]} {
        contact $x $y
    } else {
        riser_foot $x $y
    }
}

# Risers; the outer pair drains join OUTN on its link
foreach device [list $nip1 $nip2] {
    set x [layout::strip $device D]
    riser_foot $x $contact_pair
    layout::vwire metal2 $x $contact_pair [expr {$outn_y + 0.07}] 0.14
    lappend outn_xs $x
}
layout::vwire metal1 [dict get $riser OUTP_L] $contact_lower $gate_upper 0.14
layout::vwire metal2 [dict get $riser OUTN_L] $outn_y $contact_upper 0.14
layout::vwire metal1 [dict get $riser OUTP_R] $contact_lower $contact_upper 0.14
via [dict get $riser OUTP_R] $contact_upper
layout::vwire metal2 [dict get $riser OUTN_R] $outn_y $gate_upper 0.14

# OUTP trunk on metal3, on the centre bar from the inner pair drains up to the lower drain
# link, a layer above the OUTN link that it crosses
set from [layout::strip $nin1 D]
set to [layout::strip $nin2 D]
foreach x [list $from $to] {
    contact $x $contact_pair
}
layout::hwire metal1 $contact_pair $from $to 0.14
via $center $contact_pair
layout::via2 $center $contact_pair
layout::vwire metal3 $center $contact_pair $contact_lower 0.3
layout::via2 $center $contact_lower
via $center $contact_lower

# OUTN link on metal2 between the pair and the PMOS block
link metal2 $outn_y [concat $outn_xs [dict get $riser OUTN_L] [dict get $riser OUTN_R]]

# Preset drain down to pd2, and its gate
set x [layout::strip $preset D]
contact $x [dict get $preset contact_y]
layout::vwire metal1 $x $contact_upper [dict get $preset contact_y] 0.14
set preset_gate [dict get $preset gates]
riser_foot $preset_gate [dict get $preset gate_y]

# Tail capacitor below the tail row, its top plate under the cascode drains
lassign [layout::size XCT] model w l
set cap [layout::mim ct $w $l [expr {$center - $w / 2.0 - 0.93}] [expr {$tail_y - 0.6 - $l - 0.4}]]
layout::via1 $center $contact_tail
layout::via23 $center $contact_tail
layout::vwire metal4 $center [dict get $cap y] $contact_tail 0.44

# VSS between the NMOS rows, at the left end
set vss_x [dict get $dt1 left]
contact $vss_x [dict get $dt1 top]
contact $vss_x $pair_y
layout::vwire metal1 $vss_x [dict get $dt1 top] $pair_y 0.23

# VDD from the capacitor's bottom plate up the right edge to the PMOS ring corner
set vdd_x [dict get $dp2 right]
set cap_y [dict get $cap y]
set plate_x [expr {[dict get $cap top_right] + 0.6}]
layout::via2 $plate_x $cap_y
layout::hwire metal2 $cap_y $plate_x $vdd_x 0.2
layout::vwire metal2 $vdd_x $cap_y $pmos_y 0.2
riser_foot $vdd_x $pmos_y

# Ports
layout::pin VSS metal1 $vss_x [expr {($pair_y + [dict get $dt1 top]) / 2.0}]
layout::pin VDD metal2 $vdd_x [expr {$pmos_y - 0.5}]
layout::pin INP metal2 [dict get $nip1 gates] $inp_y
layout::pin INN metal1 $center $gate_pair
layout::pin NG metal2 [dict get $ns1 gates] $gate_tail
layout::pin NC metal1 $center $gate_tail
layout::pin PRE metal2 $preset_gate [dict get $preset gate_y]
layout::pin OUTP metal3 $center [expr {$contact_lower - 0.5}]
layout::pin OUTN metal2 $center $outn_y

layout::finish delay_cell
quit -noprompt
