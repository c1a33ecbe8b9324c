# Shared placement and wiring for the analog cells drawn from the sky130 device generators

namespace eval layout {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Geometry of the generated devices (guard 1, topc 1, botc 0)
# The abutment box edges are the centre lines of the tap ring, so devices placed at the box pitch
# share their ring bars. The diffusion starts 0.475 um above the box bottom and the gate contact
# sits above it, so sources and drains can leave downwards on metal1 and gates upwards.
# Gate risers and dummy plates start 0.3 um above the diffusion, which is inside the gate pad
# of both the nfet (0.16 to 0.39 um) and the pfet (0.205 to 0.435 um).
namespace eval layout {
    variable diffusion_offset 0.475
    variable contact_offset 0.145
    variable gate_reach 0.3
}

# Cell set-up and output

proc layout::start {name} {
    variable root
    variable build [file join $root build layout]
    file mkdir $build
    file delete [file join $build $name.mag] [file join $build $name.gds]
    cd $build
    snap internal
    cellname create $name
    load $name
}

proc layout::finish {name} {
    select top cell
    save $name
    writeall force
    gds write $name.gds
}

# Painting in microns

proc layout::um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc layout::rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc layout::square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc layout::hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc layout::vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Vias with their metal pads
# Pads are square and carry the one-side extra enclosure on every side, so a via may sit
# at any end of any wire.

proc layout::mcon {x y} {
    square metal1 $x $y 0.29
    square mcon $x $y 0.17
}

proc layout::via1 {x y} {
    square metal1 $x $y 0.32
    square metal2 $x $y 0.32
    square via1 $x $y 0.26
}

proc layout::via2 {x y} {
    square metal2 $x $y 0.37
    square metal3 $x $y 0.37
    square via2 $x $y 0.28
}

proc layout::via3 {x y} {
    square metal3 $x $y 0.38
    square metal4 $x $y 0.38
    square via3 $x $y 0.32
}

# Stacked metal2 to metal4 landing; the metal3 pad is sized for the metal3 minimum area.
proc layout::via23 {x y} {
    square metal3 $x $y 0.5
    via2 $x $y
    via3 $x $y
}

proc layout::pin {name layer x y {port 1}} {
    box [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
    if {$port} {
        port make
    }
}

# Device sizes from the schematic

proc layout::read_schematic {path} {
    variable root
    variable sizes [dict create]
    set handle [open [file join $root $path]]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle
    foreach line [split $text "\n"] {
        if {![regexp -nocase {^\s*(x\S+)\s+(.*)$} $line -> instance rest]} {
            continue
        }
        set model ""
        set parameters [dict create]
        foreach word $rest {
            if {[regexp {^sky130_fd_pr__(\S+)$} $word -> name]} {
                set model $name
            } elseif {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set parameters [string tolower $key] $value
            }
        }
        if {$model ne ""} {
            dict set sizes [string toupper $instance] [list $model \
                [dict get $parameters w] [dict get $parameters l]]
        }
    }
}

# Row entry {name model w l} for a device drawn at the size of a schematic instance;
# dummies take the size of the unit they flank.
proc layout::unit {name instance} {
    variable sizes
    return [list $name {*}[dict get $sizes $instance]]
}

proc layout::size {instance} {
    variable sizes
    return [dict get $sizes $instance]
}

# Devices

# Places one generated device with its abutment box at (x, y) and returns its geometry.
proc layout::device {name model w l x y} {
    variable diffusion_offset
    variable contact_offset
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 \
        guard 1 full_metal 1 topc 1 botc 0
    lassign [instance list abutment $name] left bottom right top
    foreach side {left bottom right top} {
        set $side [expr {[set $side] / 200.0}]
    }
    set strip_bottom [expr {$bottom + $diffusion_offset}]
    set offset [expr {$l / 2.0 + $contact_offset}]
    set center [expr {($left + $right) / 2.0}]
    return [dict create name $name model $model w $w l $l \
        left $left right $right bottom $bottom top $top x $center \
        source [expr {$center - $offset}] drain [expr {$center + $offset}] \
        strip_bottom $strip_bottom strip_top [expr {$strip_bottom + $w}] \
        strip_y [expr {$strip_bottom + $w / 2.0}]]
}

# Abutment pitch of a single-finger device with its ring
proc layout::pitch {model w l} {
    return [expr {$l + 1.43}]
}

# Places a row of abutted devices from its left end; specs are {name model w l} lists.
proc layout::row {x y specs} {
    set devices {}
    foreach spec $specs {
        lassign $spec name model w l
        set device [device $name $model $w $l $x $y]
        if {abs([dict get $device right] - $x - [pitch $model $w $l]) > 0.001} {
            error "$name: generator pitch differs from layout::pitch"
        }
        lappend devices $device
        set x [dict get $device right]
    }
    return $devices
}

proc layout::find {devices name} {
    foreach device $devices {
        if {[dict get $device name] eq $name} {
            return $device
        }
    }
    error "no device $name"
}

# Rails and ties

# Rail in metal1 over the bottom ring bars of a row, with an mcon on every device.
proc layout::rail {devices {extend_left 0} {extend_right 0}} {
    set first [lindex $devices 0]
    set last [lindex $devices end]
    set y [dict get $first bottom]
    hwire metal1 $y [expr {[dict get $first left] - $extend_left}] \
        [expr {[dict get $last right] + $extend_right}] 0.29
    foreach device $devices {
        mcon [dict get $device x] [dict get $device bottom]
    }
    return $y
}

# Source or drain strip taken straight down to the row rail.
proc layout::tie {device side} {
    set x [dict get $device $side]
    rect metal1 [expr {$x - 0.115}] [dict get $device bottom] \
        [expr {$x + 0.115}] [expr {[dict get $device strip_bottom] + 0.1}]
}

# Dummy: gate, source and drain merged into one metal1 plate on the rail.
proc layout::dummy {device} {
    variable gate_reach
    rect metal1 [expr {[dict get $device source] - 0.115}] [dict get $device bottom] \
        [expr {[dict get $device drain] + 0.115}] \
        [expr {[dict get $device strip_top] + $gate_reach}]
}

# Signal wiring

# Source or drain strip to a metal3 track: via1 on the strip, metal2 riser, via2 on the track.
proc layout::terminal {device side track_y} {
    set x [dict get $device $side]
    set y [dict get $device strip_y]
    via1 $x $y
    vwire metal2 $x $y $track_y 0.2
    via2 $x $track_y
    return $x
}

# Gate contact to a metal2 track: metal1 riser from the gate pad, via1 on the track.
proc layout::gate {device track_y} {
    variable gate_reach
    set x [dict get $device x]
    vwire metal1 $x [expr {[dict get $device strip_top] + $gate_reach}] $track_y 0.23
    via1 $x $track_y
    return $x
}

# Track spanning every landing in xs, with room for the via pads at its ends.
proc layout::track {layer y xs width} {
    set xs [lsort -real $xs]
    hwire $layer $y [expr {[lindex $xs 0] - 0.25}] [expr {[lindex $xs end] + 0.25}] $width
}

# Metal4 strap between rows; landings is a list of {y kind} with kind m3 or m2.
proc layout::strap {x landings} {
    set ys {}
    foreach landing $landings {
        lassign $landing y kind
        if {$kind eq "m2"} {
            via23 $x $y
        } else {
            via3 $x $y
        }
        lappend ys $y
    }
    set ys [lsort -real $ys]
    vwire metal4 $x [expr {[lindex $ys 0] - 0.19}] [expr {[lindex $ys end] + 0.19}] 0.44
}

# MIM capacitor

# Places a sky130_fd_pr__cap_mim_m3_1 with its bottom plate's lower left corner at (x, y).
# The generator draws the plate w/2 + 0.93 um either side of the centre in x and
# l/2 + 0.2 um in y, the capm layer from w/2 + 0.73 um left of the centre, the top plate's
# metal4 from w/2 + 0.53 um left of the centre to w/2 - 0.93 um right of it, and the bottom
# plate's own metal4 strip at the right edge.
proc layout::mim {name w l x y} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    set center_x [expr {$x + $w / 2.0 + 0.93}]
    set center_y [expr {$y + $l / 2.0 + 0.2}]
    return [dict create name $name x $center_x y $center_y \
        left $x right [expr {$center_x + $w / 2.0 + 0.93}] \
        bottom $y top [expr {$center_y + $l / 2.0 + 0.2}] \
        capm_left [expr {$center_x - $w / 2.0 - 0.73}] \
        top_left [expr {$center_x - $w / 2.0 - 0.53}] \
        top_right [expr {$center_x + $w / 2.0 - 0.93}] \
        top_bottom [expr {$center_y - $l / 2.0 + 0.2}] \
        top_top [expr {$center_y + $l / 2.0 - 0.2}]]
}

# Devices with trimmed contacts

# Gate pad centre beyond the diffusion edge, by device type, and the contact coverage of the
# source and drain strips in percent. One contact in the middle of each strip is plenty at the
# currents of these cells and keeps the strip short.
namespace eval layout {
    variable gate_pad {nfet 0.275 pfet 0.32}
    variable coverage 20
}

# Places a device whose source, drain and gate contacts carry no metal, so that strips and
# gate pads are bare local interconnect. Flip may hold x (mirrored left to right) and y (gate
# pads at the bottom). The returned strips and gates run left to right, each strip with its
# role.
proc layout::lean {name model w l x y {nf 1} {flip {}}} {
    variable diffusion_offset
    variable contact_offset
    variable gate_pad
    variable coverage
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf \
        guard 1 full_metal 1 topc 1 botc 0 diffcov $coverage viasrc 0 viadrn 0 viagate 0
    select cell $name
    if {"x" in $flip} {
        sideways
    }
    if {"y" in $flip} {
        upsidedown
    }
    select clear
    lassign [instance list abutment $name] left bottom right top
    foreach side {left bottom right top} {
        set $side [expr {[set $side] / 200.0}]
    }
    set center [expr {($left + $right) / 2.0}]
    set pitch [expr {$l + 2 * $contact_offset}]
    set strips {}
    set roles {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$center + ($k - $nf / 2.0) * $pitch}]
        set index [expr {"x" in $flip ? $nf - $k : $k}]
        lappend roles [expr {$index % 2 ? "D" : "S"}]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {$center + ($k - ($nf - 1) / 2.0) * $pitch}]
    }
    set pad [dict get $gate_pad [string range $model 0 3]]
    if {"y" in $flip} {
        set edge [expr {$top - $diffusion_offset}]
        set contact_y [expr {$edge - $w / 2.0}]
        set gate_y [expr {$edge - $w - $pad}]
        set gate_bar $bottom
    } else {
        set edge [expr {$bottom + $diffusion_offset}]
        set contact_y [expr {$edge + $w / 2.0}]
        set gate_y [expr {$edge + $w + $pad}]
        set gate_bar $top
    }
    return [dict create name $name model $model w $w l $l nf $nf \
        left $left right $right bottom $bottom top $top x $center \
        strips $strips roles $roles gates $gates \
        contact_y $contact_y gate_y $gate_y gate_bar $gate_bar]
}

# Row of lean devices from its left end; specs are {name model w l nf flip} lists.
proc layout::lean_row {x y specs} {
    set devices {}
    foreach spec $specs {
        lassign $spec name model w l nf flip
        set device [lean $name $model $w $l $x $y $nf $flip]
        lappend devices $device
        set x [dict get $device right]
    }
    return $devices
}

# Strip x of a lean device by role: the index-th source or drain from the left.
proc layout::strip {device role {index 0}} {
    set found {}
    foreach x [dict get $device strips] kind [dict get $device roles] {
        if {$kind eq $role} {
            lappend found $x
        }
    }
    return [lindex $found $index]
}

# Local interconnect from a strip at the contact height to the nearer side of the ring.
proc layout::strap_to_ring {device x} {
    set y [dict get $device contact_y]
    set left [dict get $device left]
    set right [dict get $device right]
    set edge [expr {$x - $left < $right - $x ? $left : $right}]
    hwire locali $y $x $edge 0.17
}

# Local interconnect joining every gate pad, from the first pad's outer edge to the last's.
proc layout::gate_bar {device} {
    set gates [dict get $device gates]
    set half [expr {[dict get $device l] / 2.0}]
    hwire locali [dict get $device gate_y] [expr {[lindex $gates 0] - $half}] \
        [expr {[lindex $gates end] + $half}] 0.17
}

# Gate pad to the drain strip beside it, for a diode-connected unit.
proc layout::diode_tie {device} {
    set drain [strip $device D]
    set gate [dict get $device gates]
    set y [dict get $device gate_y]
    set reach [expr {$y > [dict get $device contact_y] ? 0.085 : -0.085}]
    vwire locali $drain [dict get $device contact_y] [expr {$y + $reach}] 0.17
    hwire locali $y $gate [expr {$drain + ($drain > $gate ? 0.085 : -0.085)}] 0.17
}

# Dummy: every strip and the gate pad tied into the ring.
proc layout::lean_dummy {device} {
    foreach x [dict get $device strips] {
        strap_to_ring $device $x
    }
    gate_bar $device
    foreach x [dict get $device gates] {
        vwire locali $x [dict get $device gate_y] [dict get $device gate_bar] 0.17
    }
}
