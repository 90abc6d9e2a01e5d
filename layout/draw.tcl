# Rows, tap rings, track channels and lanes for layout/core.tcl

# Magic internal units per um
set grid 200.0

# m2 tracks and m3 lanes, um
set track_pitch 0.6
set track_width 0.32
set channel_margin 0.5
set lane_pitch 0.8
set lane_width 0.4
set wide_lane_width 1.2

# units, tap rings and islands
set unit_gap 0.5
set ring_width 0.5
set ring_margin 0.6
set ring_gap 0.55
set island_gap(n) 1.0
set island_gap(p) 2.0
set island_gap(dn) 2.4

# n-well ring of the deep n-well, and its reach past the deep n-well
set deep_ring 2.4
set deep_overhang 0.5

# kit resistor segments
set resistor_pitch 0.83
set resistor_head 2.08

set devices {}
set resistors {}
set capacitors {}
set rows {}
set wide_lanes {}
set ports {}

proc u {value} {
    return [expr {round($value * $::grid)}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [u [expr {min($x0, $x1)}]] [u [expr {min($y0, $y1)}]] \
        [u [expr {max($x0, $x1)}]] [u [expr {max($y0, $y1)}]]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.16}] [expr {$x + 0.2}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# device table

# The last column, Vt, is lvt by default, or svt for the kit's plain 01v8
# device.
proc nfet {name w l nf d g s b {vt lvt}} {
    transistor nfet $name $w $l $nf $d $g $s $b $vt
}

proc pfet {name w l nf d g s b {vt lvt}} {
    transistor pfet $name $w $l $nf $d $g $s $b $vt
}

proc transistor {type name w l nf d g s b vt} {
    if {$vt ni {lvt svt}} {
        error "$name: Vt must be lvt or svt, not $vt"
    }
    set ::device($name) [dict create type $type vt $vt w $w l $l nf $nf d $d g $g s $s b $b]
    lappend ::devices $name
}

# A resistor is drawn as equal straight segments, laid horizontally and
# joined in series by m1 at alternate ends.
proc resistor {name l segments a b} {
    set piece [expr {double($l) / $segments}]
    if {abs($piece * $::grid - round($piece * $::grid)) > 1e-6} {
        error "$name: segment length $piece um is off the 5 nm grid"
    }
    set ::device($name) [dict create type res l $piece nx $segments a $a b $b]
    lappend ::resistors $name
}

# A capacitor is drawn as equal units in parallel.
proc capacitor {name w l units top bottom} {
    set side [expr {sqrt(double($w) * $l / $units)}]
    if {abs($side * $::grid - round($side * $::grid)) > 1e-6} {
        error "$name: a unit of $side um is off the 5 nm grid"
    }
    set side [expr {round($side * $::grid) / $::grid}]
    set ::device($name) [dict create type cap side $side units $units top $top bottom $bottom]
    lappend ::capacitors $name
}

# floorplan

# Kind is n (substrate), dn (isolated p-wells in one deep n-well), p (n-wells)
# or cap. Each island is a body net and a list of units. A unit is a device
# name, and -NAME is a dummy shaped like NAME.
proc row {name kind islands} {
    lappend ::rows [dict create name $name kind $kind islands $islands]
}

proc is_dummy {token} {
    return [string match -* $token]
}

proc shape {token} {
    return [string trimleft $token -]
}

# unit sizes

proc unit_fingers {name} {
    set nf [dict get $::device($name) nf]
    set count $::occurrences($name)
    if {$nf % $count} {
        error "$name: nf $nf does not split into $count equal units"
    }
    return [expr {$nf / $count}]
}

proc unit_size {token} {
    set name [shape $token]
    set spec $::device($name)
    switch [dict get $spec type] {
        res {
            set nx [dict get $spec nx]
            return [list [expr {[dict get $spec l] + 2 * $::resistor_head}] \
                [expr {($nx - 1) * $::resistor_pitch + 0.35}]]
        }
        cap {
            set side [dict get $spec side]
            return [list [expr {$side + 1.86}] [expr {$side + 0.4}]]
        }
        default {
            set l [dict get $spec l]
            set nf [expr {[is_dummy $token] ? 1 : [unit_fingers $name]}]
            set finger [expr {double([dict get $spec w]) / [dict get $spec nf]}]
            set pad [expr {[dict get $spec type] eq "pfet" ? 0.435 : 0.39}]
            return [list [expr {$nf * ($l + 0.29) + 0.29}] [expr {$finger + $pad}]]
        }
    }
}

# connection points: {net x layer y} in the channel below (bottom) or above (top)

proc unit_points {token x y side body} {
    set name [shape $token]
    set spec $::device($name)
    set points {}
    switch [dict get $spec type] {
        res {
            lassign [unit_size $token] length height
            set left [expr {$x + $::resistor_head / 2}]
            set right [expr {$x + $length - $::resistor_head / 2}]
            if {$side eq "bottom"} {
                lappend points [list [dict get $spec a] $left m1 [expr {$y + 0.05}]]
            } else {
                set end [expr {[dict get $spec nx] % 2 ? $right : $left}]
                lappend points [list [dict get $spec b] $end m1 [expr {$y + $height - 0.05}]]
            }
        }
        cap {
            if {$side eq "bottom"} {
                set plate [dict get $spec side]
                lappend points [list [dict get $spec bottom] [expr {$x + $plate + 1.6}] m3 [expr {$y - 2.0}]]
                lappend points [list [dict get $spec top] [expr {$x + 0.4 + $plate / 2}] m3 [expr {$y - 2.0}]]
            }
        }
        default {
            lassign [unit_size $token] width height
            set l [dict get $spec l]
            set nf [expr {[is_dummy $token] ? 1 : [unit_fingers $name]}]
            if {$side eq "bottom"} {
                for {set i 0} {$i <= $nf} {incr i} {
                    if {[is_dummy $token]} {
                        set net $body
                    } else {
                        set net [dict get $spec [expr {$i % 2 ? "d" : "s"}]]
                    }
                    lappend points [list $net [expr {$x + 0.145 + $i * ($l + 0.29)}] m1 $y]
                }
            } elseif {![is_dummy $token]} {
                lappend points [list [dict get $spec g] [expr {$x + $width / 2}] m1 [expr {$y + $height}]]
            }
        }
    }
    return $points
}

# placement and unit wiring inside the ring

proc place_unit {token x y} {
    set name [shape $token]
    set spec $::device($name)
    set type [dict get $spec type]
    incr ::instance_count
    set instance "U$::instance_count"
    switch $type {
        res {
            set nx [dict get $spec nx]
            box values [u $x] [u $y] [u $x] [u $y]
            magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $instance \
                l [dict get $spec l] nx $nx snake 0 guard 0
            select cell $instance
            clockwise 90
            select cell $instance
            lassign [unit_size $token] length height
            lassign [box values] x0 y0 x1 y1
            if {$x0 != [u $x] || $y0 != [u $y] || abs($x1 - [u [expr {$x + $length}]]) > 2 || abs($y1 - [u [expr {$y + $height}]]) > 2} {
                error "$instance ($name) landed at [box values]"
            }
            select clear
            for {set k 0} {$k < $nx - 1} {incr k} {
                set low [expr {$y + 0.05 + $k * $::resistor_pitch}]
                set high [expr {$low + $::resistor_pitch + 0.25}]
                if {$k % 2 == 0} {
                    rect m1 [expr {$x + $length - 0.53}] $low [expr {$x + $length - 0.03}] $high
                } else {
                    rect m1 [expr {$x + 0.03}] $low [expr {$x + 0.53}] $high
                }
            }
        }
        cap {
            set side [dict get $spec side]
            box values [u $x] [u $y] [u $x] [u $y]
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $instance w $side l $side
            set middle [expr {$x + 0.4 + $side / 2}]
            rect m4 [expr {$middle - 0.5}] [expr {$y - 2.0}] [expr {$middle + 0.5}] [expr {$y + 1.0}]
            via3 $middle [expr {$y - 2.0}]

            # The bottom plate leaves through the generator's m4 strip, since
            # m3 drawn out of the plate would sit within 1.34 um of the cap.
            set strip [expr {$x + $side + 1.6}]
            rect m4 [expr {$strip - 0.24}] [expr {$y - 2.0}] [expr {$strip + 0.24}] [expr {$y + 1.0}]
            via3 $strip [expr {$y - 2.0}]
        }
        default {
            set l [dict get $spec l]
            set dummy [is_dummy $token]
            set nf [expr {$dummy ? 1 : [unit_fingers $name]}]
            set finger [expr {double([dict get $spec w]) / [dict get $spec nf]}]
            set lift [expr {$type eq "pfet" ? 0.31 : 0.13}]
            set skirt [expr {$type eq "pfet" ? 0.18 : 0.0}]
            box values [u [expr {$x - $skirt}]] [u [expr {$y - $lift}]] \
                [u [expr {$x - $skirt}]] [u [expr {$y - $lift}]]
            set suffix [dict get {lvt _lvt svt ""} [dict get $spec vt]]
            magic::gencell sky130::sky130_fd_pr__${type}_01v8$suffix $instance \
                w $finger l $l nf $nf guard 0 topc 1 botc 0 full_metal 1
            select cell $instance
            set placed [box values]
            select clear
            if {[lindex $placed 0] != [u [expr {$x - $skirt}]] || [lindex $placed 1] != [u [expr {$y - $lift}]]} {
                error "$instance ($name) landed at $placed"
            }
            set width [expr {$nf * ($l + 0.29) + 0.29}]
            set top [expr {$y + $finger}]
            if {$type eq "pfet"} {
                lassign {0.205 0.435} low high
            } else {
                lassign {0.16 0.39} low high
            }
            if {$dummy} {
                rect m1 [expr {$x + 0.03}] [expr {$top + $low}] [expr {$x + $width - 0.03}] [expr {$top + $high}]
                for {set i 0} {$i <= $nf} {incr i} {
                    set stripe [expr {$x + 0.145 + $i * ($l + 0.29)}]
                    rect m1 [expr {$stripe - 0.115}] [expr {$top - 0.1}] [expr {$stripe + 0.115}] [expr {$top + $low + 0.05}]
                }
            } else {
                rect m1 [expr {$x + 0.31}] [expr {$top + $low}] [expr {$x + $width - 0.31}] [expr {$top + $high}]
            }
        }
    }
}

# tap ring of one island: psd in a p-well, nsd in an n-well

proc tap_ring {type x0 y0 x1 y1} {
    set tap [expr {$type eq "p" ? "nsd" : "psd"}]
    set contact [expr {$type eq "p" ? "nsc" : "psc"}]
    set t $::ring_width
    rect $tap $x0 $y0 $x1 [expr {$y0 + $t}]
    rect $tap $x0 [expr {$y1 - $t}] $x1 $y1
    rect $tap $x0 $y0 [expr {$x0 + $t}] $y1
    rect $tap [expr {$x1 - $t}] $y0 $x1 $y1
    set c0 [expr {($t - 0.17) / 2}]
    set c1 [expr {$c0 + 0.17}]
    rect $contact [expr {$x0 + 0.2}] [expr {$y0 + $c0}] [expr {$x1 - 0.2}] [expr {$y0 + $c1}]
    rect $contact [expr {$x0 + 0.2}] [expr {$y1 - $c1}] [expr {$x1 - 0.2}] [expr {$y1 - $c0}]
    rect $contact [expr {$x0 + $c0}] [expr {$y0 + 0.2}] [expr {$x0 + $c1}] [expr {$y1 - 0.2}]
    rect $contact [expr {$x1 - $c1}] [expr {$y0 + 0.2}] [expr {$x1 - $c0}] [expr {$y1 - 0.2}]
    set l0 [expr {$c0 - 0.08}]
    set l1 [expr {$c1 + 0.08}]
    rect li [expr {$x0 + 0.12}] [expr {$y0 + $l0}] [expr {$x1 - 0.12}] [expr {$y0 + $l1}]
    rect li [expr {$x0 + 0.12}] [expr {$y1 - $l1}] [expr {$x1 - 0.12}] [expr {$y1 - $l0}]
    rect li [expr {$x0 + $l0}] [expr {$y0 + 0.12}] [expr {$x0 + $l1}] [expr {$y1 - 0.12}]
    rect li [expr {$x1 - $l1}] [expr {$y0 + 0.12}] [expr {$x1 - $l0}] [expr {$y1 - 0.12}]
    foreach edge [list $x0 [expr {$x1 - $t}]] {
        rect mcon [expr {$edge + $c0}] [expr {$y0 + 0.5}] [expr {$edge + $c1}] [expr {$y1 - 0.5}]
        rect m1 [expr {$edge + $c0 - 0.03}] [expr {$y0 + 0.44}] [expr {$edge + $c1 + 0.03}] [expr {$y1 - 0.44}]
    }
}

# row geometry

proc island_width {kind units} {
    set x [expr {2 * ($::ring_width + $::ring_margin) - [unit_gap $kind]}]
    foreach token $units {
        set x [expr {$x + [lindex [unit_size $token] 0] + [unit_gap $kind]}]
    }
    return $x
}

proc row_width {spec} {
    set kind [dict get $spec kind]
    set x [expr {$kind eq "dn" ? 2 * ($::deep_ring + 0.4) : 0.0}]
    foreach {body units} [dict get $spec islands] {
        set x [expr {$x + [island_width $kind $units] + [island_gap $kind]}]
    }
    return [expr {$x - [island_gap $kind]}]
}

proc add_point {channel point} {
    lappend ::points($channel) $point
    set net [lindex $point 0]
    if {$net ni $::channel_nets($channel)} {
        lappend ::channel_nets($channel) $net
    }
}

proc build {} {
    set ::instance_count 0
    array set ::occurrences {}
    foreach name [concat $::devices $::resistors $::capacitors] {
        set ::occurrences($name) 0
    }
    foreach spec $::rows {
        foreach {body units} [dict get $spec islands] {
            foreach token $units {
                if {![info exists ::device([shape $token])]} {
                    error "row [dict get $spec name]: no device [shape $token]"
                }
                if {![is_dummy $token]} {
                    incr ::occurrences($token)
                }
            }
        }
    }
    foreach name [concat $::devices $::resistors $::capacitors] {
        if {$::occurrences($name) == 0} {
            error "$name is in no row"
        }
    }

    set ::layout_width 0.0
    foreach spec $::rows {
        if {[dict get $spec kind] ne "cap"} {
            set ::layout_width [expr {max($::layout_width, [row_width $spec])}]
        }
    }
    set ::lane_centre [expr {$::layout_width / 2}]

    # nets of each channel, in order, before any geometry
    set ::channels {}
    set placed {}
    foreach spec $::rows {
        set name [dict get $spec name]
        set kind [dict get $spec kind]
        foreach side {bottom top} {
            set ::points($name.$side) {}
            set ::channel_nets($name.$side) {}
            lappend ::channels $name.$side
        }
        set height 0.0
        foreach {body units} [dict get $spec islands] {
            add_point $name.bottom [list $body 0 m1 0]
            foreach token $units {
                set type [dict get $::device([shape $token]) type]
                if {![is_dummy $token] && $type in {nfet pfet} && [dict get $::device($token) b] ne $body} {
                    error "$token has its body on [dict get $::device($token) b] but sits in the $body island of $name"
                }
                foreach side {bottom top} {
                    foreach point [unit_points $token 0 0 $side $body] {
                        add_point $name.$side $point
                    }
                }
                set height [expr {max($height, [lindex [unit_size $token] 1])}]
            }
        }
        if {$kind eq "dn"} {
            add_point $name.bottom [list VDD 0 m1 0]
        }
        set ::points($name.bottom) {}
        set ::points($name.top) {}
        dict set spec height $height
        lappend placed $spec
    }
    set ::rows $placed

    # vertical placement
    set y 0.0
    set previous_kind none
    set previous_well 0.0
    set placed {}
    foreach spec $::rows {
        set name [dict get $spec name]
        set kind [dict get $spec kind]
        set bottom_tracks [llength $::channel_nets($name.bottom)]
        set top_tracks [llength $::channel_nets($name.top)]
        dict set spec base $y
        set ::channel_y($name.bottom) [expr {$y + $::channel_margin}]
        set y [expr {$y + 2 * $::channel_margin + $bottom_tracks * $::track_pitch}]
        set outer [expr {$kind eq "dn" ? $::deep_ring + 0.4 : ($kind eq "p" ? 0.4 : 0.2)}]
        if {$kind eq "cap"} {
            set outer 3.0
        }
        set y [expr {$y + $outer}]

        # A deep n-well keeps 4.5 um from any n-well outside it (the row below's).
        if {$kind eq "dn" && $previous_kind eq "p"} {
            set y [expr {max($y, $previous_well + 4.6 + [deep_offset])}]
        } elseif {$kind eq "p" && $previous_kind eq "dn"} {
            set y [expr {max($y, $previous_well + 4.6 + 0.18)}]
        }
        dict set spec ring_y0 $y
        set y [expr {$y + $::ring_width + $::ring_gap}]
        dict set spec unit_y $y
        set y [expr {$y + [dict get $spec height] + $::ring_gap + $::ring_width}]
        dict set spec ring_y1 $y
        set previous_kind $kind
        set previous_well [expr {$y + ($kind eq "dn" ? [deep_offset] : 0.18)}]
        set y [expr {$y + $outer}]
        set ::channel_y($name.top) [expr {$y + $::channel_margin}]
        set y [expr {$y + 2 * $::channel_margin + $top_tracks * $::track_pitch}]
        dict set spec top $y
        lappend placed $spec
    }
    set ::rows $placed
    set ::layout_top $y
    foreach spec $::rows {
        puts [format "row %-14s %6.1f um wide, %5.1f um from %6.1f um" [dict get $spec name] \
            [row_width $spec] [expr {[dict get $spec top] - [dict get $spec base]}] [dict get $spec base]]
    }

    # units, rings and wells
    foreach spec $::rows {
        draw_row $spec
    }

    # lanes: every net seen in two channels, and every port
    set lanes {}
    foreach channel $::channels {
        foreach net $::channel_nets($channel) {
            lappend ::net_channels($net) $channel
        }
    }
    foreach net [lsort [array names ::net_channels]] {
        if {[llength $::net_channels($net)] > 1 || $net in $::ports} {
            set sum 0.0
            set count 0
            foreach channel $::net_channels($net) {
                foreach point $::points($channel) {
                    if {[lindex $point 0] eq $net} {
                        set sum [expr {$sum + [lindex $point 1]}]
                        incr count
                    }
                }
            }
            lappend lanes [list $net [expr {$sum / $count}]]
        } elseif {[llength $::points($::net_channels($net))] > 0} {
            set users 0
            foreach point $::points($::net_channels($net)) {
                if {[lindex $point 0] eq $net} {
                    incr users
                }
            }
            if {$users < 2} {
                error "net $net has a single connection"
            }
        }
    }
    foreach port $::ports {
        if {![info exists ::net_channels($port)]} {
            error "port $port is on no device"
        }
    }
    set lanes [lsort -real -index 1 $lanes]
    set band 0.0
    foreach lane $lanes {
        set band [expr {$band + [lane_width [lindex $lane 0]] + $::lane_pitch - $::lane_width}]
    }
    set x [expr {$::lane_centre - $band / 2}]
    foreach lane $lanes {
        set net [lindex $lane 0]
        set width [lane_width $net]
        set ::lane_x($net) [expr {$x + $width / 2}]
        set x [expr {$x + $width + $::lane_pitch - $::lane_width}]
    }
    set ::lane_band [list [expr {$::lane_centre - $band / 2}] [expr {$::lane_centre + $band / 2}]]

    # tracks, stubs, vias and lanes
    foreach channel $::channels {
        draw_channel $channel
    }
    foreach net [lsort [array names ::lane_x]] {
        draw_lane $net
    }

    # pins at the foot of the lanes, in port order
    foreach net $::ports {
        set x $::lane_x($net)
        set half [expr {[lane_width $net] / 2}]
        box values [u [expr {$x - $half}]] [u [expr {-$::pin_drop}]] [u [expr {$x + $half}]] [u [expr {1.0 - $::pin_drop}]]
        label $net c m3
        port make
    }
}

# distance from a tap ring to the edge of the deep n-well around it
proc deep_offset {} {
    return [expr {0.4 + $::deep_ring - $::deep_overhang}]
}

# Capacitor plates abut, so that one m3 shape holds every bottom plate.
proc unit_gap {kind} {
    return [expr {$kind eq "cap" ? 0.0 : $::unit_gap}]
}

proc island_gap {kind} {
    return $::island_gap([expr {$kind eq "cap" ? "n" : $kind}])
}

proc lane_width {net} {
    return [expr {$net in $::wide_lanes ? $::wide_lane_width : $::lane_width}]
}

proc draw_row {spec} {
    set name [dict get $spec name]
    set kind [dict get $spec kind]
    set ring_y0 [dict get $spec ring_y0]
    set ring_y1 [dict get $spec ring_y1]
    set unit_y [dict get $spec unit_y]
    set x [expr {$kind eq "dn" ? $::deep_ring + 0.4 : 0.0}]
    set first_x $x
    set islands [dict get $spec islands]
    foreach {body units} $islands {
        # The last capacitor island goes to the right edge, clear of the lanes.
        if {$kind eq "cap" && $body eq [lindex $islands end-1] && $units eq [lindex $islands end]} {
            set x [expr {$::layout_width - [island_width $kind $units]}]
        }
        set ring_x0 $x
        set x [expr {$x + $::ring_width + $::ring_margin}]
        foreach token $units {
            place_unit $token $x $unit_y
            foreach side {bottom top} {
                foreach point [unit_points $token $x $unit_y $side $body] {
                    lappend ::points($name.$side) $point
                }
            }
            set x [expr {$x + [lindex [unit_size $token] 0] + [unit_gap $kind]}]
        }
        set x [expr {$x - [unit_gap $kind] + $::ring_margin + $::ring_width}]
        if {$kind ne "cap"} {
            tap_ring $kind $ring_x0 $ring_y0 $x $ring_y1
            if {$kind eq "p"} {
                rect nwell [expr {$ring_x0 - 0.18}] [expr {$ring_y0 - 0.18}] [expr {$x + 0.18}] [expr {$ring_y1 + 0.18}]
            }
            lappend ::points($name.bottom) [list $body [expr {$ring_x0 + 0.25}] m1 [expr {$ring_y0 + 0.5}]]
        }
        set last_x $x
        set x [expr {$x + [island_gap $kind]}]
    }

    # one deep n-well under every island, its n-well ring tied to VDD
    if {$kind eq "dn"} {
        set inner_x0 [expr {$first_x - 0.4}]
        set inner_x1 [expr {$last_x + 0.4}]
        set inner_y0 [expr {$ring_y0 - 0.4}]
        set inner_y1 [expr {$ring_y1 + 0.4}]
        set outer_x0 [expr {$inner_x0 - $::deep_ring}]
        set outer_x1 [expr {$inner_x1 + $::deep_ring}]
        set outer_y0 [expr {$inner_y0 - $::deep_ring}]
        set outer_y1 [expr {$inner_y1 + $::deep_ring}]
        set o $::deep_overhang
        rect dnwell [expr {$outer_x0 + $o}] [expr {$outer_y0 + $o}] [expr {$outer_x1 - $o}] [expr {$outer_y1 - $o}]
        rect nwell $outer_x0 $outer_y0 $outer_x1 $inner_y0
        rect nwell $outer_x0 $inner_y1 $outer_x1 $outer_y1
        rect nwell $outer_x0 $outer_y0 $inner_x0 $outer_y1
        rect nwell $inner_x1 $outer_y0 $outer_x1 $outer_y1
        set x $first_x
        for {set i 0} {$i < [llength $islands] / 2 - 1} {incr i} {
            foreach token [lindex $islands [expr {2 * $i + 1}]] {
                set x [expr {$x + [lindex [unit_size $token] 0] + $::unit_gap}]
            }
            set x [expr {$x - $::unit_gap + 2 * ($::ring_margin + $::ring_width)}]
            rect nwell [expr {$x + 0.4}] $inner_y0 [expr {$x + $::island_gap(dn) - 0.4}] $inner_y1
            set x [expr {$x + $::island_gap(dn)}]
        }
        set tap_y [expr {$outer_y0 + ($::deep_ring - 0.5) / 2}]
        rect nsd [expr {$outer_x0 + 0.6}] $tap_y [expr {$outer_x1 - 0.6}] [expr {$tap_y + 0.5}]
        rect nsc [expr {$outer_x0 + 0.8}] [expr {$tap_y + 0.165}] [expr {$outer_x1 - 0.8}] [expr {$tap_y + 0.335}]
        rect li [expr {$outer_x0 + 0.72}] [expr {$tap_y + 0.085}] [expr {$outer_x1 - 0.72}] [expr {$tap_y + 0.415}]
        rect mcon [expr {$outer_x0 + 0.8}] [expr {$tap_y + 0.165}] [expr {$outer_x0 + 1.5}] [expr {$tap_y + 0.335}]
        rect m1 [expr {$outer_x0 + 0.77}] [expr {$tap_y + 0.1}] [expr {$outer_x0 + 1.53}] [expr {$tap_y + 0.4}]
        lappend ::points($name.bottom) [list VDD [expr {$outer_x0 + 1.15}] m1 [expr {$tap_y + 0.4}]]
    }
}

proc draw_channel {channel} {
    set nets $::channel_nets($channel)
    set side [lindex [split $channel .] end]
    set count [llength $nets]
    foreach net $nets {
        set reach($net) {}
    }
    foreach point $::points($channel) {
        lassign $point net x layer from
        lappend reach($net) $x
    }
    set index 0
    foreach net $nets {
        # gate tracks stack upwards from the ring, source and drain tracks downwards
        if {$side eq "top"} {
            set y [expr {$::channel_y($channel) + ($index + 0.5) * $::track_pitch}]
        } else {
            set y [expr {$::channel_y($channel) + ($count - $index - 0.5) * $::track_pitch}]
        }
        set ::track_y($channel,$net) $y
        incr index
        set xs $reach($net)
        if {[info exists ::lane_x($net)]} {
            lappend xs $::lane_x($net)
        }
        if {[llength $xs] < 1} {
            continue
        }
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        rect m2 $x0 [expr {$y - $::track_width / 2}] $x1 [expr {$y + $::track_width / 2}]
    }
    foreach point $::points($channel) {
        lassign $point net x layer from
        set y $::track_y($channel,$net)
        if {$layer eq "m1"} {
            set end [expr {$side eq "top" ? $y + 0.13 : $y - 0.13}]
            rect m1 [expr {$x - 0.115}] $from [expr {$x + 0.115}] $end
            via1 $x $y
        } else {
            if {$x > [lindex $::lane_band 0] - 2.0 && $x < [lindex $::lane_band 1] + 2.0} {
                error "$channel: the m3 stub of $net at x = $x runs into the lane band $::lane_band"
            }
            rect m3 [expr {$x - 0.3}] $from [expr {$x + 0.3}] [expr {$y - 0.2}]
            via2 $x $y
        }
    }
}

proc draw_lane {net} {
    set x $::lane_x($net)
    set ys {}
    foreach channel $::net_channels($net) {
        set y $::track_y($channel,$net)
        lappend ys $y
        via2 $x $y
    }
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    if {$net in $::ports} {
        set y0 [expr {-$::pin_drop}]
    }
    set half [expr {[lane_width $net] / 2}]
    rect m3 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}
