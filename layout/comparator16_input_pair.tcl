# Stage-1 PMOS input pair: ABBA over BAAB in one n-well, inside an n-tap ring.

source comparator16_input_pair_params.tcl

drc off
cellname create $cell
load $cell

# The array is point-symmetric about the origin with A and B exchanged, and
# mirror-symmetric about y = 0 for everything on the tail net. Each column holds
# one A and one B whose sources meet the tail bus at the same point, so the tail
# wiring drops the same voltage on both sides whatever the sizes.

proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc area {layer x0 y0 x1 y1} {
    set left [on_grid [expr {min($x0, $x1)}]]
    set right [on_grid [expr {max($x0, $x1)}]]
    set bottom [on_grid [expr {min($y0, $y1)}]]
    set top [on_grid [expr {max($y0, $y1)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc pin {name index layer x0 y0 x1 y1} {
    area $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}

# Wiring rules and spacings (um)
set via1_margin 0.06
set metal_over_contact 0.03
set via2_margin 0.05
set strap_w 0.32
set column_gap 0.6
set tail_w 0.8
set bus_w 0.5
set bus_gap 0.3
set row_gap 0.4
set gate_gap 0.3
set ring_gap 0.8
set ring_tap 0.6
set ring_li 0.33
set ring_m1 0.5
set ring_clear 0.5
set well_over 0.4
set connector_clear 0.2
set connector_w 0.6
set connector_gap 0.4

# Unit device, gate contact on the outer side only
set unit [magic::gencell_makecell sky130::sky130_fd_pr__pfet_g5v0d10v5 \
    w $unit_w l $length nf $unit_nf m 1 guard 0 topc 1 botc 0]

set contact [dict get $sky130::ruleset contact_size]
set surround [dict get $sky130::ruleset diff_surround]

# Probe the generated unit, in its own coordinates
load $unit
units microns
box values -1000um -1000um 1000um 1000um
select area mvpdiffc
lassign [select bbox] cx0 cy0 cx1 cy1
select clear
box values -1000um -1000um 1000um 1000um
select area polycont
lassign [select bbox] px0 py0 px1 py1
select clear
load $cell
units microns

set finger_step [expr {($cx1 - $cx0 - $contact) / $unit_nf}]
set strips {}
for {set j 0} {$j <= $unit_nf} {incr j} {
    lappend strips [expr {$cx0 + $contact / 2.0 + $j * $finger_step}]
}
set center_x [expr {($cx0 + $cx1) / 2.0}]
set diff_half [expr {($cx1 - $cx0) / 2.0 + $surround}]
set inner_edge [expr {$cy0 - $surround}]
set pad_bottom [expr {$py0 - $metal_over_contact}]
set pad_top [expr {$py1 + $metal_over_contact}]

# Column pitch on a 10 nm grid keeps every column centre on the 5 nm grid
set pitch [expr {ceil((2.0 * $diff_half + $column_gap) / 0.01 - 1e-6) * 0.01}]

# Channel buses between the rows, y of bottom and top
set tail_bus [list [expr {-$tail_w / 2.0}] [expr {$tail_w / 2.0}]]
set y [expr {$tail_w / 2.0 + $bus_gap}]
set upper_far [list $y [expr {$y + $bus_w}]]
set y [expr {$y + $bus_w + $bus_gap}]
set upper_near [list $y [expr {$y + $bus_w}]]
set lower_far [list [expr {-[lindex $upper_far 1]}] [expr {-[lindex $upper_far 0]}]]
set lower_near [list [expr {-[lindex $upper_near 1]}] [expr {-[lindex $upper_near 0]}]]

# Row origins: the channel-side diffusion edge sits row_gap from the near bus
set row_origin [on_grid [expr {[lindex $upper_near 1] + $row_gap - $inner_edge}]]

# Gate buses outside the rows
set y [expr {$row_origin + $pad_top + $gate_gap}]
set gate_near_top [list $y [expr {$y + $bus_w}]]
set y [expr {$y + $bus_w + $bus_gap}]
set gate_far_top [list $y [expr {$y + $bus_w}]]
set gate_near_bottom [list [expr {-[lindex $gate_near_top 1]}] [expr {-[lindex $gate_near_top 0]}]]
set gate_far_bottom [list [expr {-[lindex $gate_far_top 1]}] [expr {-[lindex $gate_far_top 0]}]]

# Ring centre lines
set ring_y [expr {[lindex $gate_far_top 1] + $ring_clear + $ring_tap / 2.0}]
set column0_x [expr {-2.5 * $pitch}]
set ring_x [expr {$column0_x - $diff_half - $ring_gap - $ring_tap / 2.0}]
set ring_x [on_grid $ring_x]
set ring_y [on_grid $ring_y]

# Side connectors on metal3, outside the well
set well_x [expr {-$ring_x + $ring_tap / 2.0 + $well_over}]
set well_y [expr {$ring_y + $ring_tap / 2.0 + $well_over}]
set drain_connector [list [expr {-$well_x - $connector_clear - $connector_w}] [expr {-$well_x - $connector_clear}]]
set gate_connector [list [expr {[lindex $drain_connector 0] - $connector_gap - $connector_w}] \
    [expr {[lindex $drain_connector 0] - $connector_gap}]]
set edge_x [lindex $gate_connector 0]

# Placement: top row D A B B A D, bottom row D B A A B D
set top_row {D A B B A D}
set bottom_row {D B A A B D}
set bus_of(top,A,drain) upper_near
set bus_of(top,B,drain) upper_far
set bus_of(bottom,B,drain) lower_near
set bus_of(bottom,A,drain) lower_far
set bus_of(top,A,gate) gate_near_top
set bus_of(top,B,gate) gate_far_top
set bus_of(bottom,B,gate) gate_near_bottom
set bus_of(bottom,A,gate) gate_far_bottom

foreach bus {upper_near upper_far lower_near lower_far gate_near_top gate_far_top \
        gate_near_bottom gate_far_bottom tail_bus} {
    set vias($bus) {}
}

foreach row {top bottom} {
    if {$row == "top"} {
        set flip_y 1
        set devices $top_row
    } else {
        set flip_y -1
        set devices $bottom_row
    }
    set origin_y [expr {$flip_y * $row_origin}]

    for {set column 0} {$column < 6} {incr column} {
        set kind [lindex $devices $column]
        set flip_x [expr {$column < 3 ? 1 : -1}]
        set origin_x [on_grid [expr {($column - 2.5) * $pitch - $flip_x * $center_x}]]
        set orientation [dict get {1,1 0 -1,1 h 1,-1 v -1,-1 180} "$flip_x,$flip_y"]
        box values 0 0 0 0
        getcell $unit $orientation child 0 0 parent ${origin_x}um ${origin_y}um
        set middle [expr {$origin_x + $flip_x * $center_x}]
        set pad_in [expr {$origin_y + $flip_y * $pad_bottom}]
        set pad_out [expr {$origin_y + $flip_y * $pad_top}]
        set strip_end [expr {$origin_y + $flip_y * $cy0}]

        if {$kind == "D"} {
            # Dummy: strips, gate and ring tied together on metal1
            set first [expr {$origin_x + $flip_x * ([lindex $strips 0] - $contact / 2.0 - $metal_over_contact)}]
            set last [expr {$origin_x + $flip_x * ([lindex $strips end] + $contact / 2.0 + $metal_over_contact)}]
            area metal1 $first [expr {$origin_y + $flip_y * $cy1}] $last $pad_out
            area metal1 [expr {$middle - $strap_w / 2.0}] $pad_in \
                [expr {$middle + $strap_w / 2.0}] [expr {$flip_y * $ring_y}]
            continue
        }

        # Gate bar across the finger pads, strap out to its bus
        area metal1 [expr {$origin_x + $flip_x * $px0}] $pad_in \
            [expr {$origin_x + $flip_x * $px1}] $pad_out
        set bus $bus_of($row,$kind,gate)
        set far_edge [expr {$flip_y > 0 ? [lindex [set $bus] 1] : [lindex [set $bus] 0]}]
        area metal1 [expr {$middle - $strap_w / 2.0}] $pad_in [expr {$middle + $strap_w / 2.0}] $far_edge
        lappend vias($bus) $middle

        # Sources run through the channel to the tail bus, drains stop at their own bus
        for {set j 0} {$j <= $unit_nf} {incr j} {
            set x [expr {$origin_x + $flip_x * [lindex $strips $j]}]
            if {$j % 2 == 0} {
                area metal1 [expr {$x - $strap_w / 2.0}] $strip_end [expr {$x + $strap_w / 2.0}] 0
                lappend vias(tail_bus) $x
            } else {
                set bus $bus_of($row,$kind,drain)
                set far_edge [expr {$flip_y > 0 ? [lindex [set $bus] 0] : [lindex [set $bus] 1]}]
                area metal1 [expr {$x - $strap_w / 2.0}] $strip_end [expr {$x + $strap_w / 2.0}] $far_edge
                lappend vias($bus) $x
            }
        }
    }
}

# Buses on metal2 with their via1 cuts
set connector(upper_near) $drain_connector
set connector(lower_far) $drain_connector
set connector(gate_near_top) $gate_connector
set connector(gate_far_bottom) $gate_connector
foreach bus {upper_far lower_near} {
    set connector($bus) [list [expr {-[lindex $drain_connector 1]}] [expr {-[lindex $drain_connector 0]}]]
}
foreach bus {gate_far_top gate_near_bottom} {
    set connector($bus) [list [expr {-[lindex $gate_connector 1]}] [expr {-[lindex $gate_connector 0]}]]
}

foreach bus [array names vias] {
    lassign [set $bus] y0 y1
    set xs [lsort -real [lsort -unique $vias($bus)]]
    foreach x $xs {
        area via1 [expr {$x - $strap_w / 2.0 + $metal_over_contact}] [expr {$y0 + $via1_margin}] \
            [expr {$x + $strap_w / 2.0 - $metal_over_contact}] [expr {$y1 - $via1_margin}]
    }
    if {$bus == "tail_bus"} {
        area metal2 $edge_x $y0 [expr {-$edge_x}] $y1
        continue
    }
    lassign $connector($bus) c0 c1
    set reach [expr {$strap_w / 2.0 + 0.1}]
    set left [expr {min($c0, [lindex $xs 0] - $reach)}]
    set right [expr {max($c1, [lindex $xs end] + $reach)}]
    area metal2 $left $y0 $right $y1
    area via2 [expr {$c0 + $via2_margin}] [expr {$y0 + $via2_margin}] \
        [expr {$c1 - $via2_margin}] [expr {$y1 - $via2_margin}]
}

# Connectors join the two buses of each net
proc connector_span {a b} {
    upvar $a first $b second
    return [list [expr {min([lindex $first 0], [lindex $second 0])}] \
        [expr {max([lindex $first 1], [lindex $second 1])}]]
}
lassign [connector_span upper_near lower_far] dp_y0 dp_y1
lassign [connector_span upper_far lower_near] dn_y0 dn_y1
lassign [connector_span gate_near_top gate_far_bottom] inp_y0 inp_y1
lassign [connector_span gate_far_top gate_near_bottom] inn_y0 inn_y1

lassign $connector(upper_near) x0 x1
area metal3 $x0 $dp_y0 $x1 $dp_y1
lassign $connector(upper_far) x0 x1
area metal3 $x0 $dn_y0 $x1 $dn_y1
lassign $connector(gate_near_top) x0 x1
area metal3 $x0 $inp_y0 $x1 $inp_y1
lassign $connector(gate_far_top) x0 x1
area metal3 $x0 $inn_y0 $x1 $inn_y1

# N-tap ring
set half_tap [expr {$ring_tap / 2.0}]
set half_li [expr {$ring_li / 2.0}]
set half_m1 [expr {$ring_m1 / 2.0}]
set half_contact [expr {$contact / 2.0}]
foreach {layer half} [list mvnsd $half_tap li $half_li metal1 $half_m1] {
    area $layer [expr {$ring_x - $half}] [expr {$ring_y + $half}] [expr {-$ring_x + $half}] [expr {$ring_y - $half}]
    area $layer [expr {$ring_x - $half}] [expr {-$ring_y + $half}] [expr {-$ring_x + $half}] [expr {-$ring_y - $half}]
    area $layer [expr {$ring_x - $half}] [expr {-$ring_y - $half}] [expr {$ring_x + $half}] [expr {$ring_y + $half}]
    area $layer [expr {-$ring_x - $half}] [expr {-$ring_y - $half}] [expr {-$ring_x + $half}] [expr {$ring_y + $half}]
}
# Ring contacts stop short of the corners
foreach layer {mvnsc mcon} {
    foreach side {1 -1} {
        area $layer [expr {$ring_x + $ring_tap}] [expr {$side * $ring_y - $half_contact}] \
            [expr {-$ring_x - $ring_tap}] [expr {$side * $ring_y + $half_contact}]
        area $layer [expr {$side * $ring_x - $half_contact}] [expr {-$ring_y + $ring_tap}] \
            [expr {$side * $ring_x + $half_contact}] [expr {$ring_y - $ring_tap}]
    }
}

# One well under the array and the ring
area nwell [expr {-$well_x}] [expr {-$well_y}] $well_x $well_y

# Ports, in the order of the schematic
lassign $connector(gate_near_top) x0 x1
pin inp 1 metal3 $x0 $inp_y0 $x1 $inp_y1
lassign $connector(gate_far_top) x0 x1
pin inn 2 metal3 $x0 $inn_y0 $x1 $inn_y1
lassign $connector(upper_near) x0 x1
pin dp 3 metal3 $x0 $dp_y0 $x1 $dp_y1
lassign $connector(upper_far) x0 x1
pin dn 4 metal3 $x0 $dn_y0 $x1 $dn_y1
pin tail 5 metal2 $edge_x [lindex $tail_bus 0] [expr {$edge_x + 0.5}] [lindex $tail_bus 1]
pin body 6 metal1 [expr {-$half_m1}] [expr {$ring_y - $half_m1}] $half_m1 [expr {$ring_y + $half_m1}]

select top cell
puts "$cell: [box width] x [box height] um"
gds write $cell
quit -noprompt
