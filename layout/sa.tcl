# StrongARM sense amplifier layout

# Work in um about the symmetry axis x = 0, with y growing from the bottom vss rail
set out_dir build/layout
file mkdir $out_dir
puts "sa: drawing devices"

# Define paint procedures
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc hline {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vline {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc via {level x y} {
    set lower [lindex {m1 m2 m3 m4} [expr {$level - 1}]]
    set upper [lindex {m2 m3 m4 m5} [expr {$level - 1}]]
    rect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Grow a lone Metal2 via landing to the minimum area
proc m2_pad {x y} {
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}

proc stack {from to x y} {
    for {set level $from} {$level <= $to} {incr level} {
        via $level $x $y
        if {$level < $to} {
            rect m[expr {$level + 1}] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
}

proc poly_contact {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

proc tap_rail {kind x1 x2 y} {
    if {$kind eq "vss"} {
        set implant psd
        set cut psc
    } else {
        set implant nsd
        set cut nsc
    }
    rect $implant [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
    rect $cut $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    hline m1 $x1 $x2 $y 0.4
}

proc port_label {name layer x y index} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Draw one device of each size in its own cell
proc make_device {name type params} {
    load $name -silent
    box values 0 0 0 0
    set base {doports 0 viasrc 0 viadrn 0 viagate 0}
    sg13g2::sg13_lv_${type}_draw [dict merge [sg13g2::sg13_lv_${type}_defaults] $base $params]
}

# Contact the pair and latch over a third of their width and the tail over half
# The short contact columns cut the Metal1 that faces across each gate. The pair and latch
# gates are contacted on one side only, so that no gate bar faces the next row.
make_device sa_pair_up   nmos {w 2 l 0.5 nf 2 topc 1 botc 0 diffcov 34}
make_device sa_pair_down nmos {w 2 l 0.5 nf 2 topc 0 botc 1 diffcov 34}
make_device sa_tail    nmos {w 2 l 0.13 nf 2 topc 1 botc 1 diffcov 50}
make_device sa_latchn  nmos {w 2 l 0.52 nf 2 topc 0 botc 1 diffcov 34}
make_device sa_latchp  pmos {w 1 l 0.26 nf 1 topc 1 botc 1}
make_device sa_reset   pmos {w 0.5 l 0.13 nf 1 topc 1 botc 1}
make_device sa_reset_x pmos {w 0.5 l 0.13 nf 1 topc 1 botc 0}
make_device sa_invp    pmos {w 0.3 l 0.13 nf 1 topc 0 botc 0}
make_device sa_invn    nmos {w 0.15 l 0.13 nf 1 topc 0 botc 0}
make_device sa_hold    pmos {w 0.15 l 0.13 nf 1 topc 0 botc 1}
# Set the trim unit widths, node a wide and node b at the minimum
set unit_width(a) 0.40
set unit_width(b) 0.15

load sa_cap -silent
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 2.6 l 2.6 doports 0}]

load sa_tree -silent
select top cell

proc place {cell x y {orient ""}} {
    box values [um $x] [um $y] [um $x] [um $y]
    if {$orient eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
}

# Set the floorplan
set half_width 9.55
set rail_end 9.0
set x_node 1.345
set x_out 5.0
set x_sae 6.5
set bus_nets {tc3 tc3b tc2 tc2b tc1 tc1b tc0 tc0b trim trimb vdd}
proc bus_x {net} {
    global bus_nets
    return [expr {3.7 + 0.51 * [lsearch $bus_nets $net]}]
}
proc channel_y {net} {
    global bus_nets
    return [expr {4.6 + 0.55 * [lsearch $bus_nets $net]}]
}

set y_vss0 0.0
set y_inv_n 1.0
set y_inv_p 2.6
set y_vdd0 3.6
set y_vdd1 10.3

# Trim groups from the bottom: name, node, units, left gate, right gate
# Both groups of a bit have their gate rows crossed by the same kind of x connection, a diffusion
# bar or a Metal2 bridge, so that x1 and x2 see each code line alike.
set groups {
    {ta a 1 vdd trimb}
    {0a a 1 tc0b tc0}
    {1a a 2 tc1b tc1}
    {0b b 1 tc0 tc0b}
    {1b b 2 tc1 tc1b}
    {2a a 4 tc2b tc2}
    {3a a 8 tc3b tc3}
    {2b b 4 tc2 tc2b}
    {3b b 8 tc3 tc3b}
    {tb b 1 trimb vdd}
}

# Space the trim groups
set gate_x 0.255
set top_gate_x 0.285
set group_space 0.8
set bar_inner 0.4
set bar_outer 0.56
set gap_bar_inner 0.48
set gap_bar_outer 0.64
set top_bar_inner 0.51
set x_bridge 0.71
proc unit_extra {kind} {
    global unit_width
    return [expr {max($unit_width($kind) - 0.26, 0.0) / 2.0}]
}
set y_first_unit [expr {12.4 + [unit_extra a]}]

# Place the inverters for the code bits and trim
puts "sa: inverters"
set inverters {{tc3 tc3b} {tc2 tc2b} {tc1 tc1b} {tc0 tc0b} {trim trimb}}
set x_inv -2.4
foreach pair $inverters {
    lassign $pair in_net out_net
    set x $x_inv
    place sa_invn $x $y_inv_n
    place sa_invp $x $y_inv_p
    vline poly $x $y_inv_n $y_inv_p 0.13
    rect poly [expr {$x - 0.065}] 1.65 [expr {$x + 0.5}] 1.95
    poly_contact [expr {$x + 0.35}] 1.8
    via 1 [expr {$x + 0.35}] 1.8
    rect m1 [expr {$x - 0.4}] [expr {$y_inv_n - 0.15}] [expr {$x - 0.17}] [expr {$y_inv_p + 0.15}]
    via 1 [expr {$x - 0.285}] 1.8
    rect m1 [expr {$x + 0.17}] $y_vss0 [expr {$x + 0.4}] [expr {$y_inv_n + 0.08}]
    rect m1 [expr {$x + 0.14}] [expr {$y_inv_p - 0.08}] [expr {$x + 0.37}] $y_vdd0
    vline m2 [expr {$x + 0.35}] 1.65 [expr {[channel_y $in_net] + 0.15}] 0.3
    via 2 [expr {$x + 0.35}] [channel_y $in_net]
    vline m2 [expr {$x - 0.285}] 1.65 [expr {[channel_y $out_net] + 0.15}] 0.3
    via 2 [expr {$x - 0.285}] [channel_y $out_net]
    set x_inv [expr {$x_inv + 1.2}]
}
rect nwell -$half_width 1.9 $half_width 4.1
tap_rail vss -$half_width $half_width $y_vss0
tap_rail vdd -$rail_end $rail_end $y_vdd0

# Draw each trim group as one strip across the axis
# A strip is x1 diffusion, switch, unit node, switch, x2 diffusion, as wide as all units of the
# group, whose units share the node. Only the half-step nodes carry a contact. Each x diffusion
# region joins two strips and jogs out past the gate contacts of the upper one. A region is never
# shared by more devices, because Magic's shares of a region's junction add up to the region only
# for two devices.
puts "sa: trim units"
set contact_rows {}
set y_previous_top ""
set first_of_region 1
set bridge_ends {}
set y_next_low 0.0
foreach group $groups {
    lassign $group name kind count left_net right_net
    set width [expr {$count * $unit_width($kind)}]
    if {$y_previous_top eq ""} {
        set y_low [expr {$y_first_unit - $width / 2.0}]
    } elseif {$name eq "tb"} {
        set y_low [expr {$y_previous_top + $group_space + 0.15}]
    } else {
        set y_low [expr {max($y_previous_top + $group_space, $y_next_low)}]
    }
    set y_high [expr {$y_low + $width}]
    set y_mid [expr {($y_low + $y_high) / 2.0}]
    set unit_y($name) $y_mid
    if {$name eq "tb"} {
        rect pdiff -$top_bar_inner $y_low $top_bar_inner $y_high
    } else {
        rect pdiff -$bar_inner $y_low $bar_inner $y_high
    }

    # Run the x diffusions along the strip and, for the upper strip of a region, down to the lower
    if {$name eq "tb"} {
        set y_x_contact [expr {$y_high + 0.4}]
        foreach side {-1 1} {
            rect pdiff [expr {$side * $top_bar_inner}] [expr {$y_previous_top - 0.2}] \
                [expr {$side * ($top_bar_inner + 0.16)}] [expr {$y_x_contact + 0.15}]
        }
    } else {
        foreach side {-1 1} {
            rect pdiff [expr {$side * $bar_inner}] $y_low [expr {$side * $bar_outer}] $y_high
            if {!$first_of_region} {
                rect pdiff [expr {$side * $gap_bar_inner}] [expr {$y_previous_top - 0.2}] \
                    [expr {$side * $gap_bar_outer}] [expr {$y_low + 0.2}]
            }
        }
    }

    # Contact the region at the end where its bridge leaves
    # A contact above a narrow group keeps the distance to the group's own gate row that it has
    # above a wide one, and the next group moves up to make room. The contact diffusion reaches
    # down to the gap bar where the two would otherwise leave a notch.
    if {$name ne "ta" && $name ne "tb"} {
        if {$first_of_region} {
            set y_contact [expr {$y_low + 0.2}]
            set y_pad_low $y_low
        } else {
            set y_contact [expr {max($y_high + 0.1, $y_low + 0.59)}]
            set y_next_low [expr {$y_contact + 0.7}]
            set y_pad_low [expr {$y_high - 0.2}]
            if {$y_pad_low - ($y_low + 0.2) < 0.21} {
                set y_pad_low $y_low
            }
        }
        foreach side {-1 1} {
            set x [expr {$side * $x_bridge}]
            rect pdiff [expr {$side * $bar_outer}] [expr {min($y_contact - 0.15, $y_pad_low)}] \
                [expr {$x + $side * 0.15}] [expr {$y_contact + 0.15}]
            rect pdiffc [expr {$x - 0.08}] [expr {$y_contact - 0.08}] \
                [expr {$x + 0.08}] [expr {$y_contact + 0.08}]
            via 1 $x $y_contact
        }
        lappend bridge_ends $y_contact
    }
    set y_previous_top $y_high
    set first_of_region [expr {!$first_of_region}]

    # Contact the gates below the group
    # The last group's gates sit 0.03 um further out for the contact on its narrow node.
    set x_gate [expr {$name eq "tb" ? $top_gate_x : $gate_x}]
    set y_gate [expr {$y_low - ($name eq "tb" ? 0.4 : 0.24)}]
    foreach side {-1 1} net [list $left_net $right_net] {
        set x [expr {$side * $x_gate}]
        poly_contact $x $y_gate
        vline poly $x $y_gate [expr {$y_high + 0.18}] 0.13
        lappend contact_rows [list $side $net $y_gate [expr {$x_gate - 0.13}]]
    }

    # Run the bars on below the first group, so that its gate rows cross them as the last
    # group's rows do
    if {$name eq "ta"} {
        foreach side {-1 1} {
            rect pdiff [expr {$side * $gap_bar_inner}] [expr {$y_gate - 0.25}] \
                [expr {$side * $gap_bar_outer}] $y_high
        }
    }
}
set y_top_unit $unit_y(tb)

# Join the regions with Metal2 bridges across the gate rows of the narrow groups
foreach {y_from y_to} $bridge_ends {
    foreach side {-1 1} {
        vline m2 [expr {$side * $x_bridge}] $y_from $y_to 0.2
    }
}

# Contact the half-step unit nodes
# The narrow node of the last unit is widened at its contact, 0.07 um clear of its gates.
rect pdiffc -0.08 [expr {$unit_y(ta) - 0.08}] 0.08 [expr {$unit_y(ta) + 0.08}]
rect pdiff -0.15 [expr {$unit_y(tb) - 0.15}] 0.15 [expr {$unit_y(tb) + 0.15}]
rect pdiffc -0.08 [expr {$unit_y(tb) - 0.08}] 0.08 [expr {$unit_y(tb) + 0.08}]

# Take the top region to the trunks above the last unit
set x_contact [expr {$top_bar_inner + 0.15}]
foreach side {-1 1} {
    set x [expr {$side * $x_contact}]
    rect pdiff [expr {$x - 0.15}] [expr {$y_x_contact - 0.15}] \
        [expr {$x + 0.15}] [expr {$y_x_contact + 0.15}]
    rect pdiffc [expr {$x - 0.08}] [expr {$y_x_contact - 0.08}] \
        [expr {$x + 0.08}] [expr {$y_x_contact + 0.08}]
    via 1 $x $y_x_contact
    hline m2 $x [expr {$side * $x_node}] $y_x_contact 0.3
    via 2 [expr {$side * $x_node}] $y_x_contact
}

# Hold the half-step nodes at vdd while trim is low
set y_hold_low [expr {$y_first_unit - 1.1 - [unit_extra a]}]
set y_hold_high [expr {$y_top_unit + 1.1 + [unit_extra b]}]
set y_vdd2 [expr {$y_hold_high + 1.0}]
place sa_hold 0 [expr {$y_hold_low - 0.135}]
place sa_hold 0 [expr {$y_hold_high + 0.135}] v
lappend contact_rows [list -1 trim [expr {$y_hold_low - 0.37}] -0.13]
lappend contact_rows [list -1 trim [expr {$y_hold_high + 0.37}] -0.13]
foreach y_hold [list $y_hold_low $y_hold_high] y_unit [list $unit_y(ta) $unit_y(tb)] \
        y_rail [list $y_vdd1 $y_vdd2] direction {1 -1} {
    set y_via [expr {$y_hold + 0.1 * $direction}]
    via 1 -0.255 $y_via
    hline m2 -0.405 0.1 $y_via 0.3
    vline m2 0 $y_via $y_unit 0.2
    via 1 0 $y_unit
    rect m1 0.125 [expr {$y_hold - 0.08}] 0.8 [expr {$y_hold + 0.08}]
    vline m1 0.7 $y_hold $y_rail 0.2
}

# Route gate rows to the side buses
foreach row $contact_rows {
    lassign $row side net y x_inner
    set x_bus [expr {$side * [bus_x $net]}]
    hline m1 [expr {$x_bus + 0.15 * $side}] [expr {$side * $x_inner}] $y 0.2
    via 1 $x_bus $y
    set key $side,$net
    if {![info exists bus_top($key)] || $bus_top($key) < $y} {
        set bus_top($key) $y
    }
}

# Join each bus pair through its channel line
# Both buses of a net run to the same height, also where one side has no gate row, so that x1
# and x2 see the same length of every control line.
foreach net [lrange $bus_nets 0 end-1] {
    set y_line [channel_y $net]
    set x [bus_x $net]
    set y_bus_top [expr {max([info exists bus_top(-1,$net)] ? $bus_top(-1,$net) : 0, \
        [info exists bus_top(1,$net)] ? $bus_top(1,$net) : 0)}]
    hline m3 [expr {-$x - 0.15}] [expr {$x + 0.15}] $y_line 0.3
    foreach side {-1 1} {
        vline m2 [expr {$side * $x}] [expr {$y_line - 0.15}] [expr {$y_bus_top + 0.15}] 0.2
        via 2 [expr {$side * $x}] $y_line
    }
}

# Tie the vdd rails together on both sides
foreach side {-1 1} {
    set x [expr {$side * [bus_x vdd]}]
    vline m2 $x [expr {$y_vdd0 - 0.15}] [expr {$y_vdd2 + 0.15}] 0.3
    foreach y [list $y_vdd0 $y_vdd1 $y_vdd2] {
        via 1 $x $y
    }
}
tap_rail vdd -$rail_end $rail_end $y_vdd1
tap_rail vdd -$rail_end $rail_end $y_vdd2

# Place the reset and latch PMOS
puts "sa: latch"
set y_lp [expr {$y_vdd2 + 1.5}]
set y_sae [expr {$y_lp + 0.7}]
set y_nwell_top [expr {$y_lp + 1.2}]
rect nwell -$half_width [expr {$y_vdd1 - 0.4}] $half_width $y_nwell_top
set y_vss1 [expr {$y_lp + 2.0}]
set y_ln [expr {$y_vss1 + 2.0}]
foreach side {-1 1} {
    set s $side
    place sa_reset_x [expr {$s * 1.6}] [expr {$y_lp + 0.095}]
    place sa_reset [expr {$s * 2.9}] $y_lp
    place sa_latchp [expr {$s * 4.3}] $y_lp
    # Grow the unused gate contacts to the metal1 minimum area
    rect m1 [expr {$s * 2.9 - 0.13}] [expr {$y_lp - 0.85}] [expr {$s * 2.9 + 0.13}] [expr {$y_lp - 0.39}]
    rect m1 [expr {$s * 4.3 - 0.13}] [expr {$y_lp - 1.05}] [expr {$s * 4.3 + 0.13}] [expr {$y_lp - 0.64}]

    # Tie the x reset source to the rail on Metal1, clear of the x node via
    vline m1 [expr {$s * 1.855}] $y_vdd2 $y_lp 0.2
    foreach x_vdd {2.645 4.62} {
        via 1 [expr {$s * $x_vdd}] $y_lp
        vline m2 [expr {$s * $x_vdd}] $y_vdd2 $y_lp 0.3
        via 1 [expr {$s * $x_vdd}] $y_vdd2
    }
    # Join the reset drain to the trunk
    via 1 [expr {$s * $x_node}] $y_lp
    via 2 [expr {$s * $x_node}] $y_lp
    m2_pad [expr {$s * $x_node}] $y_lp
    # Join the output drains
    via 1 [expr {$s * 3.155}] $y_lp
    via 1 [expr {$s * 3.98}] $y_lp
    hline m2 [expr {$s * 3.155}] [expr {$s * 3.98}] $y_lp 0.3
    via 2 [expr {$s * 3.55}] $y_lp
    # Tie the reset gates to sae
    foreach x_gate {1.6 2.9} {
        vline m1 [expr {$s * $x_gate}] [expr {$y_lp + 0.39}] [expr {$y_sae + 0.15}] 0.3
        via 1 [expr {$s * $x_gate}] $y_sae
    }
    # Place the latch NMOS
    # The generator centres the outline, not the diffusion, when one gate contact is left out
    place sa_latchn [expr {$s * 2.4}] [expr {$y_ln - 0.095}]
    foreach x_source {3.3 1.5} {
        vline m1 [expr {$s * $x_source}] [expr {$y_ln - 0.25}] [expr {$y_ln - 0.65}] 0.26
        via 1 [expr {$s * $x_source}] [expr {$y_ln - 0.5}]
    }
    hline m2 [expr {$s * 3.45}] [expr {$s * $x_node}] [expr {$y_ln - 0.5}] 0.3
    via 2 [expr {$s * $x_node}] [expr {$y_ln - 0.5}]
    vline m1 [expr {$s * 2.4}] [expr {$y_ln + 0.25}] [expr {$y_ln + 0.65}] 0.26
    via 1 [expr {$s * 2.4}] [expr {$y_ln + 0.5}]
    hline m2 [expr {$s * 2.25}] [expr {$s * 3.7}] [expr {$y_ln + 0.5}] 0.3
    via 2 [expr {$s * 3.55}] [expr {$y_ln + 0.5}]
    # Cross the latch gates to the opposite output on metal4
    # Take the gate via outside the source column, which is too close on the bar itself.
    set y_bar [expr {$y_ln - 1.22}]
    hline m1 [expr {$s * 3.95}] [expr {$s * 1.72}] $y_bar 0.2
    via 1 [expr {$s * 3.8}] $y_bar
    vline m1 [expr {$s * 4.3}] [expr {$y_lp + 0.64}] [expr {$y_lp + 1.15}] 0.3
    via 1 [expr {$s * 4.3}] [expr {$y_lp + 1.0}]
    vline m2 [expr {$s * 4.3}] [expr {$y_lp + 0.85}] [expr {$y_bar + 0.15}] 0.3
    hline m2 [expr {$s * 4.45}] [expr {$s * 3.65}] $y_bar 0.3
    set y_cross [expr {$side < 0 ? $y_vss1 - 0.4 : $y_vss1 + 0.2}]
    stack 2 3 [expr {$s * 4.3}] $y_cross
    hline m4 [expr {$s * 4.45}] [expr {-$s * 3.7}] $y_cross 0.3
    via 3 [expr {-$s * 3.55}] $y_cross
}
hline m2 -3.05 3.05 $y_sae 0.3
via 2 0 $y_sae
tap_rail vss -$half_width $half_width $y_vss1

# Place the input pair
# Two rows of two-finger units, ABBA below and BAAB above, give one common centroid
# for inp and inn in both directions, so gradients across the block cancel.
# The upper row is drawn as the mirror of the lower one about the gate lines, with the tail
# line outermost, so x1 and x2 and also inp and inn see the same neighbours over both rows.
# The outer drains join on Metal2 and the inner ones on Metal3, and the tail line runs on the
# far side of the row, because every line beside a drain adds to the load that the trim units
# must switch.
puts "sa: input pair"
set y_row1 [expr {$y_ln + 3.1}]
set y_row2 [expr {$y_row1 + 4.12}]
set y_gate_mid [expr {($y_row1 + $y_row2) / 2.0}]
set y_inp_line [expr {$y_gate_mid - 0.275}]
set y_inn_line [expr {$y_gate_mid + 0.275}]
set units {-2.64 -0.88 0.88 2.64}
set rows [list [list $y_row1 {A B B A} 1] [list $y_row2 {B A A B} -1]]
foreach row $rows {
    lassign $row y_row order facing
    set y_outer [expr {$y_row + 0.55 * $facing}]
    set y_inner [expr {$y_row - 0.15 * $facing}]
    set y_tail_line [expr {$y_row - 0.85 * $facing}]
    foreach x_unit $units side $order {
        if {$facing > 0} {
            place sa_pair_up $x_unit [expr {$y_row + 0.095}]
        } else {
            place sa_pair_down $x_unit [expr {$y_row - 0.095}]
        }
        set sign [expr {$x_unit < 0 ? -1 : 1}]
        set y_bar [expr {$y_row + 1.22 * $facing}]
        hline m1 [expr {$x_unit - 0.67}] [expr {$x_unit + 0.67}] $y_bar 0.2
        set x_tap [expr {$x_unit - 0.3 * $sign * $facing}]
        set y_line [expr {$side eq "A" ? $y_inp_line : $y_inn_line}]
        vline m1 $x_tap $y_bar $y_line 0.2
        via 1 $x_tap $y_line
        if {abs($x_unit) > 2.0} {
            vline m1 $x_unit [expr {$y_row + 0.25 * $facing}] [expr {$y_outer + 0.15 * $facing}] 0.26
            via 1 $x_unit $y_outer
        } else {
            via 1 $x_unit $y_inner
        }
    }
    foreach x_tail {-3.52 -1.76 0 1.76 3.52} {
        vline m1 $x_tail [expr {$y_row - 0.25 * $facing}] [expr {$y_tail_line - 0.15 * $facing}] 0.26
        via 1 $x_tail $y_tail_line
    }
    hline m2 -4.1 4.1 $y_tail_line 0.3

    # Join the drains to the trunks, x1 on the left and x2 on the right
    set outer_side [expr {[lindex $order 0] eq "A" ? -1 : 1}]
    hline m2 -2.74 2.74 $y_outer 0.2
    via 2 [expr {$outer_side * $x_node}] $y_outer
    foreach x_unit {-0.88 0.88} {
        via 2 $x_unit $y_inner
        rect m2 [expr {$x_unit - 0.15}] [expr {$y_inner - 0.3 * $facing}] \
            [expr {$x_unit + 0.15}] [expr {$y_inner + 0.2 * $facing}]
    }
    hline m3 [expr {$outer_side * 0.88}] [expr {-$outer_side * $x_node}] $y_inner 0.2
}
hline m2 -3.09 3.09 $y_inp_line 0.3
hline m2 -3.09 3.09 $y_inn_line 0.3
via 2 -2.9 $y_inp_line
via 2 2.9 $y_inn_line

# Place the tail
set y_tail [expr {$y_row2 + 3.08}]
set y_vss2 [expr {$y_tail + 1.8}]
place sa_tail 0 $y_tail
via 1 -0.51 [expr {$y_tail - 0.5}]
via 1 0.51 [expr {$y_tail - 0.5}]
hline m2 -4.1 4.1 [expr {$y_tail - 0.5}] 0.3
foreach side {-1 1} {
    vline m2 [expr {$side * 3.95}] [expr {$y_row1 - 1.0}] [expr {$y_tail - 0.35}] 0.3
}
set y_bar [expr {$y_tail - 1.22}]
hline m1 -0.385 0.385 $y_bar 0.2
hline m1 -0.385 0.385 [expr {$y_tail + 1.22}] 0.2
via 1 0 $y_bar
via 2 0 $y_bar
rect m2 -0.15 [expr {$y_bar - 0.35}] 0.15 [expr {$y_bar + 0.15}]
via 1 0 [expr {$y_tail + 0.5}]
vline m2 0 [expr {$y_tail + 0.5}] $y_vss2 0.3
via 1 0 $y_vss2
tap_rail vss -$half_width $half_width $y_vss2

# Tie the vss rails together on both sides
foreach side {-1 1} {
    set x [expr {$side * 9.4}]
    vline m2 $x [expr {$y_vss0 - 0.15}] [expr {$y_vss2 + 0.15}] 0.3
    foreach y [list $y_vss0 $y_vss1 $y_vss2] {
        via 1 $x $y
    }
}

# Place the kickback capacitors with the inputs on the top plates
puts "sa: capacitors"
set y_cap [expr {$y_vss2 + 3.0}]
set y_top [expr {$y_cap + 3.85}]
place sa_cap -2.9 $y_cap
place sa_cap 2.9 $y_cap
rect m5 -1.1 [expr {$y_cap - 0.5}] 1.1 [expr {$y_cap + 0.5}]
stack 3 4 0 $y_cap
foreach side {-1 1} {
    set x [expr {$side * 2.9}]
    rect m6 [expr {$x - 0.82}] $y_cap [expr {$x + 0.82}] $y_top
    rect via5 [expr {$x - 0.31}] [expr {$y_cap + 2.89}] [expr {$x + 0.31}] [expr {$y_cap + 3.51}]
    stack 3 4 $x [expr {$y_cap + 3.2}]
}

# Run the x node trunks on Metal3 from the units to the upper pair row
foreach side {-1 1} {
    vline m3 [expr {$side * $x_node}] [expr {$y_x_contact - 0.15}] [expr {$y_row2 + 0.25}] 0.2
}

# Shield the trunks from each other between the trim array and the pair
# A vdd line and a vss line on the axis take the Metal3 coupling between the trunks. sae crosses
# the axis between the two lines.
vline m3 0 [expr {$y_x_contact - 0.15}] [expr {$y_sae - 0.45}] 0.2
stack 1 2 0 $y_vdd2
vline m3 0 [expr {$y_sae + 0.45}] [expr {$y_row1 - 0.5}] 0.2
stack 1 2 0 $y_vss1

# Take sae to the reset gates round the outside on Metal4
# An sae line on the axis would run beside both x node trunks and load them.
set y_sae_top [expr {$y_vss2 + 0.6}]
vline m3 0 $y_bar $y_top 0.3
stack 2 3 0 $y_sae
via 3 0 $y_sae_top
foreach y [list $y_sae $y_sae_top] {
    hline m4 [expr {-$x_sae - 0.1}] [expr {$x_sae + 0.1}] $y 0.2
}
foreach side {-1 1} {
    vline m4 [expr {$side * $x_sae}] [expr {$y_sae - 0.1}] [expr {$y_sae_top + 0.1}] 0.2
}

# Take so and sob out beside the latch and up clear of the inputs
foreach side {-1 1} {
    vline m3 [expr {$side * 3.55}] $y_lp [expr {$y_ln + 0.65}] 0.3
    hline m3 [expr {$side * 3.55}] [expr {$side * ($x_out + 0.15)}] [expr {$y_ln + 0.5}] 0.3
    vline m3 [expr {$side * $x_out}] [expr {$y_ln + 0.35}] $y_top 0.3
}

# Start both input trunks at the lower input line so that they match
vline m3 -2.9 [expr {$y_inp_line - 0.15}] $y_top 0.3
vline m3 2.9 [expr {$y_inp_line - 0.15}] $y_top 0.3

# Label the ports
set y_pin [expr {$y_top - 0.15}]
port_label inp m3 -2.9 $y_pin 1
port_label inn m3 2.9 $y_pin 2
port_label sae m3 0 $y_pin 3
port_label trim m3 [expr {0.275 - [bus_x trim]}] [channel_y trim] 4
port_label tc3 m3 [expr {0.275 - [bus_x tc3]}] [channel_y tc3] 5
port_label tc2 m3 [expr {0.275 - [bus_x tc2]}] [channel_y tc2] 6
port_label tc1 m3 [expr {0.275 - [bus_x tc1]}] [channel_y tc1] 7
port_label tc0 m3 [expr {0.275 - [bus_x tc0]}] [channel_y tc0] 8
port_label so m3 $x_out $y_pin 9
port_label sob m3 [expr {-$x_out}] $y_pin 10
port_label vdd m1 -6.0 [expr {$y_vdd2 + 0.15}] 11
port_label vss m1 -6.0 [expr {$y_vss0 - 0.15}] 12

# Flatten and write the cell
puts "sa: writing $out_dir/sa.mag"
select top cell
flatten sa
load sa
select top cell
puts "sa: size [box width] x [box height] um"
save $out_dir/sa
quit -noprompt
