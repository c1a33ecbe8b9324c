# aon_vco bias mirror, drawn into build/layout/bias_mirror.mag from circuit/bias_mirror.spice

source [file join [file dirname [info script]] common.tcl]

# Placement rules
# Leg names are matched first, then sizes pick the switch and logic kinds and names the other
# groups. Series units on one inner node form a chain, which is placed whole. Each row puts
# its first gate line in the middle, with the diode at the centre and the other chains of
# that line alternately either side, and its other lines further out in the same way.
namespace eval mirror {
    variable leg_pattern {^S?(RA|RB|SA|SB|BS)(\d|$)}
    variable name_groups {
        n input     {^(IN|REF|LOW)}
        n converter {^(CONV|SPLIT|CAS)}
        n sink      {^(SINK|DIODE)}
        n start     {^(START|KICK)}
        n pairs     {^P}
        p reference {^REF}
        p mirror    {^PM}
        p start     {^CAP}
    }
    variable group_rank {input reference sink converter pairs mirror legs start switch logic other}

    # NMOS rows from the bottom up, with every PMOS device in one row on top. Legs join the
    # row whose own units share their line.
    variable nmos_rows {
        sink      {sink}
        converter {converter pairs}
        input     {input start switch logic other}
    }
    variable max_row_width 90.0

    # Track pitches and clearances (um)
    variable sd_first 0.35
    variable sd_pitch 0.75
    variable sd_width 0.4
    variable gate_pitch 0.55
    variable gate_width 0.37
    variable gate_clearance 0.8
    variable track_space 0.4
    variable row_clearance 0.8
    variable gap 0.5
    variable column_pitch 1.0
    variable dummy_count 0
    variable bus_width 0.6
}

# Netlist

proc mirror::read_netlist {path} {
    variable ports {}
    variable devices [dict create]
    variable order {}
    set handle [open [file join $layout::root $path]]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle
    foreach line [split $text "\n"] {
        set line [lindex [split $line "\$"] 0]
        if {[regexp -nocase {^\s*\.subckt\s+\S+\s+(.*)$} $line -> names]} {
            set ports $names
            continue
        }
        if {![regexp -nocase {^\s*x(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\S+)(.*)$} \
                $line -> name drain gate source bulk model rest]} {
            continue
        }
        set parameters [dict create]
        foreach word $rest {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set parameters [string tolower $key] $value
            }
        }
        set name [string toupper $name]
        dict set devices $name [dict create name $name drain $drain gate $gate source $source \
            model $model w [dict get $parameters w] l [dict get $parameters l] \
            polarity [expr {[string match pfet* $model] ? "p" : "n"}]]
        lappend order $name
    }
    if {[llength $order] == 0} {
        error "no devices in $path"
    }
}

proc mirror::rail_net {polarity} {
    return [expr {$polarity eq "p" ? "VDD" : "VSS"}]
}

proc mirror::supply {net} {
    return [expr {$net in {VDD VSS}}]
}

proc mirror::group {device} {
    variable leg_pattern
    variable name_groups
    if {[regexp $leg_pattern [dict get $device name]]} {
        return legs
    }
    if {[dict get $device l] < 0.2} {
        return switch
    }
    if {[dict get $device w] < 1} {
        return logic
    }
    foreach {polarity group pattern} $name_groups {
        if {$polarity eq [dict get $device polarity] && [regexp $pattern [dict get $device name]]} {
            return $group
        }
    }
    return other
}

proc mirror::rank {group} {
    variable group_rank
    return [lsearch $group_rank $group]
}

# Chains
# A net that is no port and joins exactly two source or drain terminals of the same polarity
# is an inner node of a series stack.

proc mirror::terminals {} {
    variable devices
    variable order
    set terminals [dict create]
    foreach name $order {
        foreach role {drain source gate} {
            dict lappend terminals [dict get $devices $name $role] [list $name $role]
        }
    }
    return $terminals
}

proc mirror::inner_nets {} {
    variable devices
    variable ports
    set inner [dict create]
    dict for {net list} [terminals] {
        if {$net in $ports || [llength $list] != 2} {
            continue
        }
        lassign $list first second
        lassign $first one one_role
        lassign $second two two_role
        if {$one eq $two || "gate" in [list $one_role $two_role]} {
            continue
        }
        if {[dict get $devices $one polarity] ne [dict get $devices $two polarity]} {
            continue
        }
        dict set inner $net [list $one $two]
    }
    return $inner
}

# Returns chains as lists of {name left_net right_net}, ordered from the end away from the
# supply towards it.
proc mirror::chains {} {
    variable devices
    variable order
    set inner [inner_nets]
    set links [dict create]
    dict for {net pair} $inner {
        lassign $pair one two
        dict lappend links $one [list $two $net]
        dict lappend links $two [list $one $net]
    }
    set done [dict create]
    set chains {}
    foreach name $order {
        if {[dict exists $done $name]} {
            continue
        }
        set neighbours [expr {[dict exists $links $name] ? [dict get $links $name] : {}}]
        if {[llength $neighbours] > 1} {
            continue
        }
        set chain {}
        set previous ""
        set from ""
        set current $name
        while {$current ne ""} {
            dict set done $current 1
            set device [dict get $devices $current]
            set next ""
            set through ""
            foreach link [expr {[dict exists $links $current] ? [dict get $links $current] : {}}] {
                lassign $link other net
                if {$other ne $previous} {
                    set next $other
                    set through $net
                }
            }
            set nets [list [dict get $device drain] [dict get $device source]]
            if {$from ne ""} {
                set left $from
                set right [lindex $nets [expr {[lindex $nets 0] eq $from}]]
            } elseif {$through ne ""} {
                set right $through
                set left [lindex $nets [expr {[lindex $nets 0] eq $through}]]
            } else {
                lassign $nets left right
            }
            lappend chain [list $current $left $right]
            set previous $current
            set from $through
            set current $next
        }
        if {[supply [lindex $chain 0 1]] && ![supply [lindex $chain end 2]]} {
            set chain [flip $chain]
        }
        lappend chains $chain
    }
    if {[dict size $done] != [llength $order]} {
        error "series units in a loop"
    }
    return $chains
}

proc mirror::flip {chain} {
    set flipped {}
    foreach unit [lreverse $chain] {
        lassign $unit name left right
        lappend flipped [list $name $right $left]
    }
    return $flipped
}

# Chain properties: polarity, group, diode, first netlist position and gate line, which is
# the most common gate among its unit-sized devices
proc mirror::describe {chain} {
    variable devices
    variable order
    set votes [dict create]
    set lines [dict create]
    set small_lines [dict create]
    set diode 0
    set first [llength $order]
    foreach unit [lreverse $chain] {
        set device [dict get $devices [lindex $unit 0]]
        dict incr votes [group $device]
        if {[dict get $device w] >= 1} {
            dict incr lines [dict get $device gate]
        } else {
            dict incr small_lines [dict get $device gate]
        }
        if {[dict get $device gate] in [lrange $unit 1 2]} {
            set diode 1
        }
        set first [expr {min($first, [lsearch $order [lindex $unit 0]])}]
    }
    set group [best $votes {switch logic}]
    set line [best [expr {[dict size $lines] ? $lines : $small_lines}] {}]
    return [dict create units $chain group $group line $line diode $diode first $first \
        unit_line [expr {[dict size $lines] > 0}] \
        polarity [dict get $devices [lindex $chain 0 0] polarity]]
}

# Source and drain nets of a chain
proc mirror::nets {chain} {
    return [concat {*}[lmap unit [dict get $chain units] {lrange $unit 1 2}]]
}

# Most frequent key. A tie goes to the first one met unless that one is weak.
proc mirror::best {counts weak} {
    set best ""
    dict for {key count} $counts {
        if {$best eq "" || $count > [dict get $counts $best] ||
            ($count == [dict get $counts $best] && $best in $weak && $key ni $weak)} {
            set best $key
        }
    }
    return $best
}

# Ordering

# First item in the middle, the rest alternately right and left of it.
proc mirror::centre_out {items} {
    set result [lrange $items 0 0]
    set right 1
    foreach item [lrange $items 1 end] {
        if {$right} {
            lappend result $item
        } else {
            set result [linsert $result 0 $item]
        }
        set right [expr {!$right}]
    }
    return $result
}

proc mirror::compare_chains {a b} {
    foreach key {diode rank first} sign {-1 1 1} {
        set difference [expr {$sign * ([dict get $a $key] - [dict get $b $key])}]
        if {$difference != 0} {
            return [expr {$difference > 0 ? 1 : -1}]
        }
    }
    return 0
}

# Chains of one row in placement order: lines centre-out by rank, and within a line the
# diode first, then the row's own units, then legs and the rest.
proc mirror::arrange {chains} {
    set lines [dict create]
    foreach chain $chains {
        dict set chain rank [rank [dict get $chain group]]
        dict lappend lines [dict get $chain line] $chain
    }
    set keyed {}
    dict for {line members} $lines {
        set members [lsort -command mirror::compare_chains $members]
        set rank [lindex [lsort -integer [lmap member $members {dict get $member rank}]] 0]
        set first [lindex [lsort -integer [lmap member $members {dict get $member first}]] 0]
        lappend keyed [list $rank $first [centre_out $members]]
    }
    set arranged {}
    foreach entry [centre_out [lsort -index 0 -integer [lsort -index 1 -integer $keyed]]] {
        lappend arranged {*}[lindex $entry 2]
    }
    return $arranged
}

# Row entries

# Devices with equal rings abut and share their ring bars.
proc mirror::ring {device} {
    return [list [dict get $device polarity] [dict get $device w]]
}

proc mirror::width {units} {
    variable devices
    variable gap
    set width 0.0
    set previous ""
    foreach unit $units {
        set device [dict get $devices [lindex $unit 0]]
        if {$previous ne "" && $previous ne [ring $device]} {
            set width [expr {$width + $gap}]
        }
        set width [expr {$width + [layout::pitch [dict get $device model] \
            [dict get $device w] [dict get $device l]]}]
        set previous [ring $device]
    }
    return $width
}

# Units of a row left to right: chains left of the middle keep their supply end inwards,
# chains right of it are flipped to match, and a dummy closes each end.
proc mirror::row_units {chains} {
    set total [width [concat {*}[lmap chain $chains {dict get $chain units}]]]
    set units {}
    foreach chain $chains {
        set chain_units [dict get $chain units]
        set start [width $units]
        set middle [expr {$start + [width $chain_units] / 2.0}]
        if {$middle > $total / 2.0 + 0.01} {
            set chain_units [flip $chain_units]
        }
        lappend units {*}$chain_units
    }
    set first [lindex $units 0 0]
    set last [lindex $units end 0]
    return [concat [list [list $first dummy dummy]] $units [list [list $last dummy dummy]]]
}

# Splits an arranged row into parts no wider than the limit, at chain boundaries.
proc mirror::split_row {chains} {
    variable max_row_width
    set total [width [concat {*}[lmap chain $chains {dict get $chain units}]]]
    set parts [expr {int(ceil($total / $max_row_width))}]
    if {$parts <= 1} {
        return [list $chains]
    }
    set target [expr {$total / $parts}]
    set rows {}
    set current {}
    set used 0.0
    foreach chain $chains {
        set chain_width [width [dict get $chain units]]
        if {$current ne {} && $used + $chain_width / 2.0 > $target && [llength $rows] < $parts - 1} {
            lappend rows $current
            set current {}
            set used 0.0
        }
        lappend current $chain
        set used [expr {$used + $chain_width}]
    }
    lappend rows $current
    return $rows
}

# Drawing helpers

# Via1 on a source or drain strip. The metal1 pad is narrow across the strip, so the two
# strips of a 0.15 um device keep their spacing; the extra enclosure goes along the strip.
# Metal2 on the strips is 0.28 um wide throughout, the via2 minimum, so pads and risers
# line up without notches.
proc mirror::strip_via {x y} {
    layout::rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    layout::rect metal2 [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$y + 0.16}]
    layout::square via1 $x $y 0.26
}

proc mirror::riser_via {x y} {
    layout::rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    layout::square metal3 $x $y 0.37
    layout::square via2 $x $y 0.28
}

proc mirror::landing {device side track_y} {
    set x [dict get $device $side]
    set y [dict get $device strip_y]
    strip_via $x $y
    layout::vwire metal2 $x $y $track_y 0.28
    riser_via $x $track_y
}

# Metal2 link between facing strips of neighbouring devices, bent where the strips differ in height.
proc mirror::link {left right} {
    set x1 [dict get $left drain]
    set x2 [dict get $right source]
    set y1 [dict get $left strip_y]
    set y2 [dict get $right strip_y]
    set y [expr {min($y1, $y2)}]
    strip_via $x1 $y1
    strip_via $x2 $y2
    layout::hwire metal2 $y [expr {$x1 - 0.14}] [expr {$x2 + 0.14}] 0.28
    layout::vwire metal2 $x1 $y $y1 0.28
    layout::vwire metal2 $x2 $y $y2 0.28
}

# Extent of a track over the landings in xs, with room for the via pads at its ends and at
# least 1 um long for the metal3 minimum area.
proc mirror::span {xs} {
    set xs [lsort -real $xs]
    set left [expr {[lindex $xs 0] - 0.25}]
    set right [expr {[lindex $xs end] + 0.25}]
    set short [expr {1.0 - ($right - $left)}]
    if {$short > 0} {
        set left [expr {$left - $short / 2.0}]
        set right [expr {$right + $short / 2.0}]
    }
    return [list $left $right]
}

proc mirror::compare_spans {spans a b} {
    return [expr {[lindex [dict get $spans $a] 0] < [lindex [dict get $spans $b] 0] ? -1 : 1}]
}

# Abutment box, centre and strips of a device whose box starts at x
proc mirror::footprint {device x} {
    set l [dict get $device l]
    set pitch [layout::pitch [dict get $device model] [dict get $device w] $l]
    set centre [expr {$x + $pitch / 2.0}]
    set offset [expr {$l / 2.0 + $layout::contact_offset}]
    return [dict create left $x right [expr {$x + $pitch}] x $centre \
        source [expr {$centre - $offset}] drain [expr {$centre + $offset}]]
}

# Schematic
layout::start bias_mirror
mirror::read_netlist circuit/bias_mirror.spice

# Rows
set chains [lmap chain [mirror::chains] {mirror::describe $chain}]
set row_chains [dict create]
foreach {row groups} $mirror::nmos_rows {
    dict set row_chains $row {}
}
dict set row_chains pmos {}
set legs {}
foreach chain $chains {
    if {[dict get $chain polarity] eq "p"} {
        dict lappend row_chains pmos $chain
        continue
    }
    if {[dict get $chain group] eq "legs"} {
        lappend legs $chain
        continue
    }
    set home [lindex $mirror::nmos_rows end-1]
    foreach {row groups} $mirror::nmos_rows {
        if {[dict get $chain group] in $groups} {
            set home $row
            break
        }
    }
    dict lappend row_chains $home $chain
}

# Legs
# A leg goes to the row whose own units share its line, or else beside a leg it shares a net with.
set strays {}
foreach chain $legs {
    set home ""
    foreach {row groups} [expr {[dict get $chain unit_line] ? $mirror::nmos_rows : {}}] {
        set lines [lmap member [dict get $row_chains $row] {dict get $member line}]
        if {[dict get $chain line] in $lines} {
            set home $row
            break
        }
    }
    if {$home eq ""} {
        lappend strays $chain
    } else {
        dict lappend row_chains $home $chain
    }
}
foreach chain $strays {
    set home [lindex $mirror::nmos_rows 0]
    set signals [lmap net [mirror::nets $chain] {expr {[mirror::supply $net] ? [continue] : $net}}]
    dict for {row members} $row_chains {
        foreach member $members {
            if {[dict get $member group] ne "legs"} {
                continue
            }
            foreach net $signals {
                if {$net in [mirror::nets $member]} {
                    set home $row
                }
            }
        }
    }
    dict lappend row_chains $home $chain
}

set rows {}
foreach row [concat [dict keys $mirror::nmos_rows] pmos] {
    if {[dict get $row_chains $row] eq {}} {
        continue
    }
    foreach part [mirror::split_row [mirror::arrange [dict get $row_chains $row]]] {
        set part [mirror::arrange $part]
        lappend rows [mirror::row_units $part]
        puts "bias_mirror row [llength $rows]: [lmap unit [lindex $rows end] {lindex $unit 0}]"
    }
}

# Row contents: ties, links and tracks
# Every side of a unit goes to its row's rail, to its neighbour through a link, or to a track.
set inner [mirror::inner_nets]
set plans {}
foreach units $rows {
    set sides {}
    for {set index 0} {$index < [llength $units]} {incr index} {
        lassign [lindex $units $index] name left right
        set rail [mirror::rail_net [dict get $mirror::devices $name polarity]]
        set unit_sides {}
        if {$left ne "dummy"} {
            foreach net [list $left $right] offset {-1 1} {
                set facing [lindex $units [expr {$index + $offset}] [expr {$offset < 0 ? 2 : 1}]]
                if {$net eq $rail} {
                    lappend unit_sides tie
                } elseif {[dict exists $inner $net] && $facing eq $net} {
                    lappend unit_sides link
                } else {
                    lappend unit_sides track
                }
            }
        }
        lappend sides $unit_sides
    }
    lappend plans [dict create units $units sides $sides]
}

# Landing positions
# Every x follows from the pitches alone, so the columns are chosen and the tracks packed
# before anything is drawn. Each placed device is checked against this arithmetic.
set row_numbers {}
for {set row 0} {$row < [llength $plans]} {incr row} {
    lappend row_numbers $row
}
set widths [lmap plan $plans {
    mirror::width [lmap unit [dict get $plan units] {list [lindex $unit 0]}]
}]
set widest [tcl::mathfunc::max {*}$widths]
set footprints {}
foreach plan $plans row_width $widths {
    set x [expr {round(($widest - $row_width) * 50.0) / 100.0}]
    set previous ""
    set row_prints {}
    foreach unit [dict get $plan units] {
        set device [dict get $mirror::devices [lindex $unit 0]]
        if {$previous ne "" && $previous ne [mirror::ring $device]} {
            set x [expr {$x + $mirror::gap}]
        }
        set previous [mirror::ring $device]
        set print [mirror::footprint $device $x]
        lappend row_prints $print
        set x [dict get $print right]
    }
    lappend footprints $row_prints
}
set left_edge [tcl::mathfunc::min {*}[lmap row_prints $footprints {dict get [lindex $row_prints 0] left}]]
set right_edge [tcl::mathfunc::max {*}[lmap row_prints $footprints {dict get [lindex $row_prints end] right}]]
set bus_x [dict create VSS [expr {$left_edge - 1.0}] VDD [expr {$right_edge + 1.0}]]

# Track requests, keyed by row, layer and net, with the x of every landing
set requests [dict create]
foreach plan $plans row_prints $footprints row $row_numbers {
    foreach unit [dict get $plan units] print $row_prints sides [dict get $plan sides] {
        lassign $unit name left right
        if {$left eq "dummy"} {
            continue
        }
        foreach side {source drain} net [list $left $right] how $sides {
            if {$how eq "track"} {
                dict lappend requests [list $row metal3 $net] [dict get $print $side]
            }
        }
        dict lappend requests [list $row metal2 [dict get $mirror::devices $name gate]] [dict get $print x]
    }
}

# Columns
# A net on more than one track gets a metal4 column over all of them, in the free slot
# nearest the middle of its landings. Supply tracks run out to their bus instead.
set net_keys [dict create]
dict for {key xs} $requests {
    dict lappend net_keys [lindex $key 2] $key
}
set reach [dict create]
set slots [dict create]
set columns {}
set last_slot [expr {int(($right_edge - $left_edge) / $mirror::column_pitch) - 1}]
dict for {net keys} $net_keys {
    if {[mirror::supply $net]} {
        foreach key $keys {
            dict set reach $key [dict get $bus_x $net]
        }
        continue
    }
    if {[llength $keys] < 2} {
        continue
    }
    set xs [concat {*}[lmap key $keys {dict get $requests $key}]]
    set centre [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set slot [expr {max(1, min(round(($centre - $left_edge) / $mirror::column_pitch), $last_slot))}]
    for {set step 0} {1} {incr step} {
        set candidate [expr {$slot + ($step % 2 ? ($step + 1) / 2 : -$step / 2)}]
        if {$candidate > 0 && ![dict exists $slots $candidate]} {
            break
        }
    }
    dict set slots $candidate $net
    set x [expr {$left_edge + $candidate * $mirror::column_pitch}]
    foreach key $keys {
        dict set reach $key $x
    }
    lappend columns $x $keys
}

# Track levels
# Tracks that do not overlap share a level, first fit from the left.
set spans [dict create]
dict for {key xs} $requests {
    if {[dict exists $reach $key]} {
        lappend xs [dict get $reach $key]
    }
    dict set spans $key [mirror::span $xs]
}
set levels [dict create]
set level_count [dict create]
foreach row $row_numbers {
    foreach layer {metal3 metal2} {
        set keys [lmap key [dict keys $spans] {
            expr {[lindex $key 0] == $row && [lindex $key 1] eq $layer ? $key : [continue]}
        }]
        set ends {}
        foreach key [lsort -command [list mirror::compare_spans $spans] $keys] {
            lassign [dict get $spans $key] start end
            set level 0
            while {$level < [llength $ends] && [lindex $ends $level] + $mirror::track_space > $start} {
                incr level
            }
            if {$level == [llength $ends]} {
                lappend ends $end
            } else {
                lset ends $level $end
            }
            dict set levels $key $level
        }
        dict set level_count $row $layer [llength $ends]
    }
}

# Placement, rows from the bottom up
# Rings of unequal height sit a gap apart and do not share bars.
set y 0.0
set track_y [dict create]
set rails {}
foreach plan $plans row_prints $footprints row $row_numbers {
    set geometry {}
    foreach unit [dict get $plan units] print $row_prints {
        lassign $unit name left
        set device [dict get $mirror::devices $name]
        if {$left eq "dummy"} {
            set instance dummy[incr mirror::dummy_count]
        } else {
            set instance [string tolower $name]
        }
        set placed [layout::device $instance [dict get $device model] \
            [dict get $device w] [dict get $device l] [dict get $print left] $y]
        foreach key {left right x source drain} {
            if {abs([dict get $placed $key] - [dict get $print $key]) > 0.001} {
                error "$instance: generator geometry differs from the pitch arithmetic"
            }
        }
        lappend geometry $placed
    }

    set top [tcl::mathfunc::max {*}[lmap item $geometry {dict get $item top}]]
    set sd_levels [dict get $level_count $row metal3]
    set gate_start [expr {max($y + $mirror::sd_first + ($sd_levels - 1) * $mirror::sd_pitch \
        + $mirror::gate_clearance, $top + 0.5)}]
    dict for {key level} $levels {
        if {[lindex $key 0] == $row} {
            if {[lindex $key 1] eq "metal3"} {
                dict set track_y $key [expr {$y + $mirror::sd_first + $level * $mirror::sd_pitch}]
            } else {
                dict set track_y $key [expr {$gate_start + $level * $mirror::gate_pitch}]
            }
        }
    }

    # Terminals
    for {set index 0} {$index < [llength $geometry]} {incr index} {
        lassign [lindex [dict get $plan units] $index] name left right
        set device [lindex $geometry $index]
        set sides [lindex [dict get $plan sides] $index]
        if {$left eq "dummy"} {
            layout::dummy $device
            continue
        }
        foreach side {source drain} net [list $left $right] how $sides {
            switch $how {
                tie {
                    layout::tie $device $side
                }
                link {
                    if {$side eq "drain"} {
                        mirror::link $device [lindex $geometry [expr {$index + 1}]]
                    }
                }
                track {
                    mirror::landing $device $side [dict get $track_y [list $row metal3 $net]]
                }
            }
        }
        layout::gate $device [dict get $track_y [list $row metal2 [dict get $mirror::devices $name gate]]]
    }

    set polarity [dict get $mirror::devices [lindex [dict get $plan units] 0 0] polarity]
    lappend rails [list [mirror::rail_net $polarity] $geometry]
    set gate_levels [dict get $level_count $row metal2]
    set y [expr {$gate_start + ($gate_levels - 1) * $mirror::gate_pitch + $mirror::row_clearance}]
}

# Tracks
dict for {key level_y} $track_y {
    set layer [lindex $key 1]
    set width [expr {$layer eq "metal2" ? $mirror::gate_width : $mirror::sd_width}]
    layout::hwire $layer $level_y {*}[dict get $spans $key] $width
}

# Columns
foreach {x keys} $columns {
    layout::strap $x [lmap key $keys {
        list [dict get $track_y $key] [expr {[lindex $key 1] eq "metal2" ? "m2" : "m3"}]
    }]
}

# Supply buses
# VSS runs up the left side and VDD up the right, both on metal1. NMOS rails reach out to the
# left only and PMOS rails to the right only, so no rail crosses the other bus.
set bus_y [dict create VSS {} VDD {}]
foreach entry $rails {
    lassign $entry net geometry
    set row_left [dict get [lindex $geometry 0] left]
    set row_right [dict get [lindex $geometry end] right]
    if {$net eq "VSS"} {
        set rail_y [layout::rail $geometry [expr {$row_left - [dict get $bus_x VSS] + 0.3}] 0]
    } else {
        set rail_y [layout::rail $geometry 0 [expr {[dict get $bus_x VDD] - $row_right + 0.3}]]
    }
    dict lappend bus_y $net $rail_y
}
dict for {key level_y} $track_y {
    lassign $key row layer net
    if {[mirror::supply $net]} {
        set x [dict get $bus_x $net]
        if {$layer eq "metal3"} {
            layout::via2 $x $level_y
        }
        layout::via1 $x $level_y
        dict lappend bus_y $net $level_y
    }
}
dict for {net ys} $bus_y {
    if {$ys ne {}} {
        set ys [lsort -real $ys]
        layout::vwire metal1 [dict get $bus_x $net] [expr {[lindex $ys 0] - 0.3}] \
            [expr {[lindex $ys end] + 0.3}] $mirror::bus_width
    }
}

# Ports
# Supplies are labelled on their buses, every other port at the first landing of its lowest
# track, metal3 before metal2.
foreach net $mirror::ports {
    if {[mirror::supply $net]} {
        layout::pin $net metal1 [dict get $bus_x $net] [lindex [lsort -real [dict get $bus_y $net]] 0]
        continue
    }
    set found ""
    foreach layer {metal3 metal2} {
        foreach row $row_numbers {
            if {$found eq "" && [dict exists $requests [list $row $layer $net]]} {
                set found [list $row $layer $net]
            }
        }
    }
    if {$found eq ""} {
        error "port $net has no terminal"
    }
    set x [lindex [lsort -real [dict get $requests $found]] 0]
    layout::pin $net [lindex $found 1] $x [dict get $track_y $found]
}

layout::finish bias_mirror
quit -noprompt
