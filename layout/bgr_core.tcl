# Bandgap core layout

set output build/layout/bgr_core.gds

# Resistor array: one letter a strip, left to right. 1 to 4 are units of R1 to R4, D a dummy.
# The right half mirrors the left with R1 and R2 exchanged, so R1, R2, R3 and R4 share one centroid
# to within 0.03 of a strip pitch.
set resistor_pattern {D 1 1 2 4 2 1 2 2 4 1 2 1 2 4 1 2 1 1 4 2 2 1 2 4 1 1 3 3 2 2 4 1 2 1 1 4 2 2 1 2 4 1 2 1 2 4 1 1 2 1 4 1 2 2 D}

# Resistor chains: first net, tap after that many units, tap net, last net
set resistor_chains {
    1 {V1 14 V3 VSS}
    2 {V2 14 V4 VSS}
    3 {V2 0 {} E2}
    4 {VREF 0 {} VSS}
}

# pnp array, top row first: 1 is Q1, 2 a unit of Q2, D a dummy
set pnp_pattern {
    {D D D D D}
    {D 2 2 2 D}
    {D 2 1 2 D}
    {D 2 2 2 D}
    {D D D D D}
}

# Native pair rows, top row first: A gates on V4 (drain DA), B gates on V3 (drain DB)
set pair_pattern {
    {D A B B A A B B A D}
    {D B A A B B A A B D}
}

# Geometry in um
set strip_pitch 3.33
set strip_count [llength $resistor_pattern]
set pad_y 126.0
set top_track_y 129.5
set bottom_track_y -129.5
set track_pitch 1.0
set top_tracks {R1 0 R2 1 R4 2 V3 3 V4 4 V1 5 V2 6 E2 7 VREF 8 VSS 9}
set bottom_tracks {R1 0 R2 1 R4 2 R3 3 VSS 4}

set pnp_origin {-139.2 84.0}
set pnp_pitch 7.1
set pnp_size 6.7

set cap_x -121.85
set cap_rows {-96 -64 -32 0 32 64}
set cap_landing_y 81.5

set pair_x 135.0
set pair_pitch 6.0
set pair_row_y {50.965 -50.965}
set pair_buses {{DA 60.965 DB 50.965 CS 40.965} {DA -40.965 DB -50.965 CS -60.965}}
set pair_gate_tracks {{V4 103.5 V3 104.5} {V4 -103.5 V3 -104.5}}

set left_verticals {VREF -96 V2 -98 E2 -100 V1 -102}
set right_verticals {V3 96 V4 98 DA 100 DB 102 CS 104}

set ring_inner {-142.0 -136.0 167.0 141.0}
set ring_width 1.5
set top_edge 142.5

# Give a distance in um to Magic
proc um {value} {
    return [format "%.3fum" $value]
}

# Draw rectangles and wires
proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Draw vias with their metal pads
proc via1 {x y} {
    square m1 $x $y 0.5
    square m2 $x $y 0.5
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square m2 $x $y 0.7
    square m3 $x $y 0.7
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square m3 $x $y 0.8
    square m4 $x $y 0.8
    square via3 $x $y 0.32
}

# Place a kit device with its bounding box centred on x y
proc place {device name x y args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set scale [cif scale out]
    lassign [box values] x1 y1 x2 y2
    set width [expr {($x2 - $x1) * $scale}]
    set height [expr {($y2 - $y1) * $scale}]
    move to [um [expr {$x - $width / 2.0}]] [um [expr {$y - $height / 2.0}]]
    select clear
}

# Label a port on metal
proc pin {name layer x y} {
    box [um [expr {$x - 0.25}]] [um [expr {$y - 0.25}]] [um [expr {$x + 0.25}]] [um [expr {$y + 0.25}]]
    label $name FreeSans 0.5um 0 0 0 c $layer
    port make
}

# Draw the core; stop Magic with an error status on any failure, so that make fails too
file delete -force $output
if {[catch {
    cellname rename (UNNAMED) bgr_core
    load bgr_core

    # ---- Resistor array ----

    place sky130_fd_pr__res_high_po_2p85 resistors 0 0 l 250 nx $strip_count
    set strip_x {}
    for {set i 0} {$i < $strip_count} {incr i} {
        lappend strip_x [expr {($i - ($strip_count - 1) / 2.0) * $strip_pitch}]
    }

    # Assign every strip end a net and a track: units alternate their entry end along each chain
    set pins {}
    foreach {group chain} $resistor_chains {
        lassign $chain first tap tap_net last
        set positions [lsearch -all -exact $resistor_pattern $group]
        set count [llength $positions]
        set unit 0
        foreach position $positions {
            incr unit
            set before [expr {$unit == 1 ? $first : ($unit - 1 == $tap ? $tap_net : "r${group}_[expr {$unit - 1}]")}]
            set after [expr {$unit == $count ? $last : ($unit == $tap ? $tap_net : "r${group}_$unit")}]
            if {$unit % 2} {
                lappend pins $position top $before $position bottom $after
            } else {
                lappend pins $position bottom $before $position top $after
            }
        }
        puts "bgr_core: R$group has $count units"
    }
    foreach position [lsearch -all -exact $resistor_pattern D] {
        lappend pins $position top VSS $position bottom VSS
    }

    # Draw each end's stub and via, and collect the span of each net on its track
    array set span {}
    foreach {position side net} $pins {
        set x [lindex $strip_x $position]
        set group [lindex $resistor_pattern $position]
        if {$side eq "top"} {
            set tracks $top_tracks
            set base $top_track_y
            set step $track_pitch
            set pad [expr {$pad_y + 0.5}]
        } else {
            set tracks $bottom_tracks
            set base $bottom_track_y
            set step [expr {-$track_pitch}]
            set pad [expr {-$pad_y - 0.5}]
        }
        set key [expr {[dict exists $tracks $net] ? $net : "R$group"}]
        set y [expr {$base + $step * [dict get $tracks $key]}]
        vwire m1 $x $pad $y 0.5
        via1 $x $y
        lappend span($side,$net) $x
    }

    # Join each net along its track; nets that leave the array run on to their channel
    array set channel [concat $left_verticals $right_verticals]
    set ring_left [expr {[lindex $ring_inner 0] - $ring_width / 2.0}]
    set ring_right [expr {[lindex $ring_inner 2] + $ring_width / 2.0}]
    foreach key [array names span] {
        lassign [split $key ,] side net
        set tracks [expr {$side eq "top" ? $top_tracks : $bottom_tracks}]
        set base [expr {$side eq "top" ? $top_track_y : $bottom_track_y}]
        set step [expr {$side eq "top" ? $track_pitch : -$track_pitch}]
        set xs [lsort -real $span($key)]
        set x1 [lindex $xs 0]
        set x2 [lindex $xs end]
        if {$net eq "VSS"} {
            set x1 $ring_left
            set x2 $ring_right
            set y [expr {$base + $step * [dict get $tracks VSS]}]
            via1 $x1 $y
            via1 $x2 $y
        } elseif {[info exists channel($net)]} {
            set y [expr {$base + $step * [dict get $tracks $net]}]
            if {$channel($net) < $x1} { set x1 $channel($net) } else { set x2 $channel($net) }
            via2 $channel($net) $y
        } else {
            set group [string index $net 1]
            set y [expr {$base + $step * [dict get $tracks R$group]}]
        }
        hwire m2 $y $x1 $x2 0.5
    }

    # Tie the array's guard ring to the VSS tracks on both sides
    set ring_x [expr {[lindex $strip_x end] + 1.425 + 0.565}]
    set vss_top [expr {$top_track_y + $track_pitch * [dict get $top_tracks VSS]}]
    set vss_bottom [expr {$bottom_track_y - $track_pitch * [dict get $bottom_tracks VSS]}]
    foreach x [list [expr {-$ring_x}] $ring_x] {
        rect mcon [expr {$x - 0.085}] -127.0 [expr {$x + 0.085}] 127.0
        vwire m1 $x $vss_bottom $vss_top 0.5
        via1 $x $vss_top
        via1 $x $vss_bottom
    }

    # ---- pnp array ----

    lassign $pnp_origin pnp_x0 pnp_y0
    set rows [llength $pnp_pattern]
    array set pnp_centre {}
    for {set row 0} {$row < $rows} {incr row} {
        set kinds [lindex $pnp_pattern [expr {$rows - 1 - $row}]]
        for {set column 0} {$column < [llength $kinds]} {incr column} {
            set kind [lindex $kinds $column]
            set x0 [expr {$pnp_x0 + $column * $pnp_pitch}]
            set y0 [expr {$pnp_y0 + $row * $pnp_pitch}]
            set x1 [expr {$x0 + $pnp_size}]
            set y1 [expr {$y0 + $pnp_size}]
            place sky130_fd_pr__pnp_05v5_W3p40L3p40 q_${column}_$row \
                [expr {$x0 + $pnp_size / 2.0}] [expr {$y0 + $pnp_size / 2.0}] nx 1 ny 1

            # Short a dummy whole; join a unit's base ring to its collector ring and the next cell's
            set reach 0.25
            if {$kind eq "D"} {
                rect li [expr {$x0 - $reach}] [expr {$y0 - $reach}] [expr {$x1 + $reach}] [expr {$y1 + $reach}]
            } else {
                rect li [expr {$x0 - $reach}] [expr {$y0 - $reach}] [expr {$x1 + $reach}] [expr {$y0 + 1.305}]
                rect li [expr {$x0 - $reach}] [expr {$y1 - 1.305}] [expr {$x1 + $reach}] [expr {$y1 + $reach}]
                rect li [expr {$x0 - $reach}] [expr {$y0 - $reach}] [expr {$x0 + 1.305}] [expr {$y1 + $reach}]
                rect li [expr {$x1 - 1.305}] [expr {$y0 - $reach}] [expr {$x1 + $reach}] [expr {$y1 + $reach}]
                set pnp_centre($kind,$column,$row) [list [expr {$x0 + $pnp_size / 2.0}] [expr {$y0 + $pnp_size / 2.0}]]
            }
        }
    }
    # Tie the collector rings to the outer ring
    set pnp_span [expr {($rows - 1) * $pnp_pitch + $pnp_size}]
    rect li [expr {$ring_left - 0.3}] [expr {$pnp_y0 + 1.0}] [expr {$pnp_x0 + 0.5}] [expr {$pnp_y0 + $pnp_span - 1.0}]

    # Join the Q2 emitters by a met2 ring through their centres
    set q2 [array names pnp_centre 2,*]
    puts "bgr_core: Q2 has [llength $q2] units"
    foreach key $q2 {
        lassign $pnp_centre($key) x y
        square via1 $x $y 0.6
    }
    set q1_key [lindex [array names pnp_centre 1,*] 0]
    lassign $pnp_centre($q1_key) q1_x q1_y
    set inner_left [expr {$q1_x - $pnp_pitch}]
    set inner_right [expr {$q1_x + $pnp_pitch}]
    set inner_bottom [expr {$q1_y - $pnp_pitch}]
    set inner_top [expr {$q1_y + $pnp_pitch}]
    hwire m2 $inner_bottom $inner_left $inner_right 1.0
    hwire m2 $inner_top $inner_left $inner_right 1.0
    vwire m2 $inner_left $inner_bottom $inner_top 1.0
    vwire m2 $inner_right $inner_bottom $inner_top 1.0

    # Bring E2 out under the dummies, and V1 from Q1 over the ring on met3
    hwire m2 $inner_bottom $inner_right $channel(E2) 0.5
    via2 $channel(E2) $inner_bottom
    vwire m3 $channel(E2) $inner_bottom [expr {$top_track_y + $track_pitch * [dict get $top_tracks E2]}] 0.6
    square via1 $q1_x $q1_y 0.6
    square m2 $q1_x $q1_y 1.2
    square via2 $q1_x $q1_y 0.6
    square m3 $q1_x $q1_y 1.2
    hwire m3 $q1_y $q1_x $channel(V1) 0.6
    vwire m3 $channel(V1) $q1_y $top_edge 0.6

    # ---- VREF filter ----

    set index 0
    foreach y $cap_rows {
        incr index
        place sky130_fd_pr__cap_mim_m3_1 c$index $cap_x $y w 30 l 30
    }

    # Merge the bottom plates on met3 and tie them to the guard ring
    set plate_half 15.93
    set plate_top 15.2
    foreach lower [lrange $cap_rows 0 end-1] upper [lrange $cap_rows 1 end] {
        rect m3 [expr {$cap_x - $plate_half}] [expr {$lower + $plate_top}] \
            [expr {$cap_x + $plate_half}] [expr {$upper - $plate_top}]
    }
    foreach y [list [lindex $cap_rows 0] [lindex $cap_rows end]] {
        rect m3 [expr {$ring_left - 0.5}] [expr {$y - 1.0}] [expr {$cap_x - $plate_half + 0.5}] [expr {$y + 1.0}]
        via2 $ring_left $y
        via1 $ring_left $y
    }

    # Join the top plates on met4 and land them on the VREF channel
    set strap_x [expr {$cap_x - 0.73}]
    rect m4 [expr {$strap_x - 1.5}] [lindex $cap_rows 0] [expr {$strap_x + 1.5}] [expr {$cap_landing_y + 0.5}]
    hwire m4 $cap_landing_y $strap_x $channel(VREF) 1.0
    via3 $channel(VREF) $cap_landing_y
    vwire m3 $channel(VREF) $cap_landing_y $top_edge 0.6

    # ---- Native input pair ----

    set row_index 0
    foreach kinds $pair_pattern row_y $pair_row_y buses $pair_buses gates $pair_gate_tracks {
        set sign [expr {$row_y > 0 ? 1 : -1}]
        set gate_pad [expr {$row_y + $sign * 50.275}]
        set column 0
        array unset last_x
        foreach kind $kinds {
            set x [expr {$pair_x + ($column - ([llength $kinds] - 1) / 2.0) * $pair_pitch}]
            place sky130_fd_pr__nfet_05v0_nvt m_${column}_$row_index $x $row_y w 100 l 4 nf 1

            # Short a dummy whole; take an active gate out to its track and tap its source and drain
            if {$kind eq "D"} {
                rect li [expr {$x - 2.9}] [expr {$row_y - 51.05}] [expr {$x + 2.9}] [expr {$row_y + 51.05}]
            } else {
                set gate_net [expr {$kind eq "A" ? "V4" : "V3"}]
                set drain_net [expr {$kind eq "A" ? "DA" : "DB"}]
                set gate_y [dict get $gates $gate_net]
                vwire m1 $x [expr {$gate_pad - $sign * 0.1}] $gate_y 0.5
                via1 $x $gate_y
                set last_x($gate_net) $x
                foreach net [list CS $drain_net] strip [list [expr {$x - 2.145}] [expr {$x + 2.145}]] {
                    set y [dict get $buses $net]
                    rect m1 [expr {$strip - 0.2}] [expr {$y - 0.3}] [expr {$strip + 0.2}] [expr {$y + 0.3}]
                    square via1 $strip $y 0.26
                    set last_x($net) $strip
                }
            }
            incr column
        }

        # Run the row's gate tracks and buses to the channel
        foreach {net y} [concat $gates $buses] {
            hwire m2 $y $channel($net) $last_x($net) 0.5
            via2 $channel($net) $y
        }
        incr row_index
    }

    # Run the channel verticals, ports to the top edge
    foreach net {V3 V4} {
        set ys [list [dict get [lindex $pair_gate_tracks 0] $net] [dict get [lindex $pair_gate_tracks 1] $net] \
            [expr {$top_track_y + $track_pitch * [dict get $top_tracks $net]}]]
        vwire m3 $channel($net) [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.6
    }
    foreach net {DA DB CS} {
        set ys [list [dict get [lindex $pair_buses 0] $net] [dict get [lindex $pair_buses 1] $net]]
        vwire m3 $channel($net) [tcl::mathfunc::min {*}$ys] $top_edge 0.6
    }
    vwire m3 $channel(V2) [expr {$top_track_y + $track_pitch * [dict get $top_tracks V2]}] $top_edge 0.6

    # Merge the guard rings of neighbouring columns. Shared rings would put the native implant of
    # neighbours 0.68 um apart, under its 0.7 um spacing, so the columns stand apart and the gap is filled.
    set columns [llength [lindex $pair_pattern 0]]
    set pair_top [expr {[lindex $pair_row_y 0] + 51.11}]
    set pair_bottom [expr {[lindex $pair_row_y end] - 51.11}]
    for {set column 1} {$column < $columns} {incr column} {
        set x [expr {$pair_x + ($column - 0.5 - ($columns - 1) / 2.0) * $pair_pitch}]
        set gap [expr {$pair_pitch / 2.0 - 2.9}]
        rect mvpsd [expr {$x - $gap - 0.05}] $pair_bottom [expr {$x + $gap + 0.05}] $pair_top
        rect li [expr {$x - $gap - 0.1}] [expr {$pair_bottom + 0.06}] [expr {$x + $gap + 0.1}] [expr {$pair_top - 0.06}]
    }

    # Tie the pair's guard rings to the outer ring
    set pair_right [expr {$pair_x + ($columns - 1) / 2.0 * $pair_pitch + 2.9}]
    foreach y $pair_row_y {
        rect li [expr {$pair_right - 0.3}] [expr {$y - 1.0}] [expr {$ring_right + 0.3}] [expr {$y + 1.0}]
    }

    # ---- Guard ring ----

    lassign $ring_inner left bottom right top
    set half [expr {$ring_width / 2.0}]
    set centre [list [expr {$left - $half}] [expr {$bottom - $half}] [expr {$right + $half}] [expr {$top + $half}]]
    lassign $centre cl cb cr ct
    foreach {layer width offset} {psd 1.5 0 psc 0.3 0.35 li 1.3 0 mcon 0.17 -0.35 m1 1.2 0} {
        hwire $layer [expr {$cb - $offset}] $cl $cr $width
        hwire $layer [expr {$ct + $offset}] $cl $cr $width
        vwire $layer [expr {$cl - $offset}] $cb $ct $width
        vwire $layer [expr {$cr + $offset}] $cb $ct $width
    }

    # ---- Ports ----

    pin V1 m3 $channel(V1) [expr {$top_edge - 0.3}]
    pin V2 m3 $channel(V2) [expr {$top_edge - 0.3}]
    pin VREF m3 $channel(VREF) [expr {$top_edge - 0.3}]
    pin DA m3 $channel(DA) [expr {$top_edge - 0.3}]
    pin DB m3 $channel(DB) [expr {$top_edge - 0.3}]
    pin CS m3 $channel(CS) [expr {$top_edge - 0.3}]
    pin VSS m1 [expr {$cl + 5.0}] $ct

    # Write the GDS
    select top cell
    set scale [cif scale out]
    lassign [box values] x1 y1 x2 y2
    puts [format "bgr_core: %.1f x %.1f um" [expr {($x2 - $x1) * $scale}] [expr {($y2 - $y1) * $scale}]]
    file mkdir [file dirname $output]
    gds write $output
    puts "bgr_core: wrote $output"
} problem]} {
    puts "bgr_core: $problem"
    exit 1
}
quit -noprompt
