# comparator16_latch layout, run by Magic from build/layout
source comparator16_latch_params.tcl

units internal
snap internal
set grid [magic::i2u 1]
proc um {value} { expr {int(round($value / $::grid))} }

# Routing rules
set pitch [um 0.56]
set stub_hw [um 0.115]
set track_hw [um 0.13]
set drop_hw [um 0.165]
set via1_hw [um 0.13]
set via2_hw [um 0.14]
set via_ext [um 0.05]
set via3_ext [um 0.025]
set m1_space [um 0.14]
set cross_offset [um 0.7]
set rail_hw [um 0.3]
set ring_hw [um 0.145]
set mcon_hw [um 0.085]
set ptap_to_nwell [um 0.13]
set ntap_space 0.40

# Devices as {name kind size drain gate source}. Each pair lists the A side
# device (left of the axis) first, then its mirror image on the B side, and
# whether the A side device is flipped (drain on the right, towards the axis).
set p_center {MTAIL pfet tail tail clkb vdd}
set p_pairs {
    {{MINP pfet input pa inp tail}       {MINN pfet input pb inn tail}       0}
    {{MCPN pfet cross_p xn xp pa}        {MCPP pfet cross_p xp xn pb}        0}
    {{MBPA pfet buffer_p xpb xp vdd}   {MBPB pfet buffer_p xnb xn vdd}   0}
    {{MNPA1 pfet nand_p outp xpb vdd}     {MNPB1 pfet nand_p outn xnb vdd}     0}
    {{MNPA2 pfet nand_p outp outn vdd}    {MNPB2 pfet nand_p outn outp vdd}    1}
}
set p_end {MIP pfet inverter_p clkb latch vdd}

set n_pairs {
    {{MRPA nfet reset pa clkb vss}       {MRPB nfet reset pb clkb vss}       0}
    {{MRXN nfet reset xn clkb vss}       {MRXP nfet reset xp clkb vss}       0}
    {{MCNN nfet cross_n xn xp vss}       {MCNP nfet cross_n xp xn vss}       0}
    {{MBNA nfet buffer_n xpb xp vss}   {MBNB nfet buffer_n xnb xn vss}   0}
    {{MNNA1 nfet nand_n nanda xpb vss}    {MNNB1 nfet nand_n nandb xnb vss}    0}
    {{MNNA2 nfet nand_n outp outn nanda}  {MNNB2 nfet nand_n outn outp nandb}  0}
}
set n_end {MIN nfet inverter_n clkb latch vss}

# Each net and its mirror image
set mirror {pa pb xn xp xpb xnb outp outn nanda nandb inp inn}
foreach {a b} $mirror { set twin($a) $b; set twin($b) $a }

# Painting
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc via1 {x y} {
    set h $::via1_hw
    set e $::via_ext
    rect via1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect m1 [expr {$x - $h}] [expr {$y - $h - $e}] [expr {$x + $h}] [expr {$y + $h + $e}]
    rect m2 [expr {$x - $h - $e}] [expr {$y - $h}] [expr {$x + $h + $e}] [expr {$y + $h}]
}

proc via2 {x y} {
    set h $::via2_hw
    set e $::via_ext
    set s $::via3_ext
    rect via2 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect m2 [expr {$x - $h - $e}] [expr {$y - $h}] [expr {$x + $h + $e}] [expr {$y + $h}]
    rect m3 [expr {$x - $h - $s}] [expr {$y - $h - $s - $e}] \
        [expr {$x + $h + $s}] [expr {$y + $h + $s + $e}]
}

proc track {x1 x2 y} {
    set a [expr {min($x1, $x2) - $::via1_hw - $::via_ext}]
    set b [expr {max($x1, $x2) + $::via1_hw + $::via_ext}]
    rect m2 $a [expr {$y - $::track_hw}] $b [expr {$y + $::track_hw}]
}

proc drop {x y1 y2} {
    rect m3 [expr {$x - $::drop_hw}] $y1 [expr {$x + $::drop_hw}] $y2
}

proc stub {x y1 y2} {
    rect m1 [expr {$x - $::stub_hw}] $y1 [expr {$x + $::stub_hw}] $y2
}

# Device cells
#
# Magic writes each generated cell to the current folder, and the stripes,
# gate pads and guard ring are read back from that file, so that the routing
# follows whatever the generator drew for the present sizes.
proc read_geometry {def} {
    set f [open $def.mag]
    set text [read $f]
    close $f
    if {![regexp {magscale 1 2} $text] || $::grid != 0.005} {
        error "$def.mag: unexpected database scale"
    }
    set layer ""
    set shapes [dict create]
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [list $x1 $y1 $x2 $y2]
        }
        if {[regexp {^string FIXED_BBOX (.*)$} $line -> box]} {
            dict set shapes fixed $box
        }
    }
    set metal {}
    foreach layer {metal1 viali} {
        if {[dict exists $shapes $layer]} { lappend metal {*}[dict get $shapes $layer] }
    }
    set stripes {}
    foreach layer {mvpdiffc mvndiffc} {
        if {![dict exists $shapes $layer]} continue
        foreach c [dict get $shapes $layer] {
            lappend stripes [cover $metal $c]
        }
    }
    set pads {}
    foreach c [dict get $shapes polycont] {
        lappend pads [cover $metal $c]
    }
    set well {}
    foreach layer {nwell pwell} {
        if {[dict exists $shapes $layer]} { set well [lindex [dict get $shapes $layer] 0] }
    }
    return [dict create fixed [dict get $shapes fixed] \
        stripes [lsort -integer -index 0 $stripes] pads $pads well $well]
}

# Bounding box of the metal shapes that touch contact c
proc cover {metal c} {
    lassign $c cx1 cy1 cx2 cy2
    set box $c
    foreach m $metal {
        lassign $m x1 y1 x2 y2
        if {$x2 < $cx1 || $x1 > $cx2 || $y2 < $cy1 || $y1 > $cy2} continue
        lassign $box bx1 by1 bx2 by2
        set box [list [expr {min($bx1, $x1)}] [expr {min($by1, $y1)}] \
            [expr {max($bx2, $x2)}] [expr {max($by2, $y2)}]]
    }
    return $box
}

proc device_cell {kind size left right} {
    set key $kind/$size/$left/$right
    if {[info exists ::cells($key)]} { return $::cells($key) }
    set w [set ::${size}_w]
    set nf [set ::${size}_nf]
    # Gates are contacted on the side facing the routing channel only, which
    # leaves the far side free for the source stripes to reach the rail.
    if {$kind eq "pfet"} {
        set options {topc 0 botc 1}
    } else {
        # Neighbouring NMOS tiles share one p-tap edge, and the tip implants
        # on either side of it must stay 0.7 um apart (hvntm.2), which the
        # generator's 0.38 um from diffusion to tap leaves 0.02 um short.
        set options [list topc 1 botc 0 diff_tap_space $::ntap_space]
    }
    set def [magic::gencell_makecell sky130::sky130_fd_pr__${kind}_g5v0d10v5 \
        w $w l $::length nf $nf {*}$options glc $left grc $right]
    writeall force $def
    set ::cells($key) [list $def [read_geometry $def]]
    return $::cells($key)
}

# Placement
#
# A row is a list of {device flip} from left to right. Tiles share their guard
# ring edges. Where two rings overlap, only the taller tile keeps its side
# contacts (the left one on a tie), because contact strips of unequal length
# would give misaligned cuts.
proc tile_metrics {device} {
    lassign $device name kind size
    set geometry [lindex [device_cell $kind $size 1 1] 1]
    lassign [dict get $geometry fixed] x1 y1 x2 y2
    set top $y1
    foreach pad [dict get $geometry pads] { set top [expr {max($top, [lindex $pad 3])}] }
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {$top - $y1}]]
}

proc place_row {row x0 align yref} {
    set count [llength $row]
    set sizes {}
    foreach item $row { lappend sizes [tile_metrics [lindex $item 0]] }
    set x $x0
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $row $k] device flip
        lassign $device name kind size drain gate source
        set height [lindex $sizes $k 1]
        set left [expr {$k == 0 || $height > [lindex $sizes [expr {$k - 1}] 1]}]
        set right [expr {$k == $count - 1 || $height >= [lindex $sizes [expr {$k + 1}] 1]}]
        if {$flip} { lassign [list $right $left] left right }
        lassign [device_cell $kind $size $left $right] def geometry
        lassign [dict get $geometry fixed] fx1 fy1 fx2 fy2
        if {$flip} {
            set ox [expr {$x + $fx2}]
        } else {
            set ox [expr {$x - $fx1}]
        }
        if {$align eq "top"} {
            set oy [expr {$yref - $fy2}]
        } else {
            set oy [expr {$yref - $fy1}]
        }
        box values 0 0 0 0
        if {$flip} {
            getcell $def h child 0 0 parent $ox $oy
        } else {
            getcell $def child 0 0 parent $ox $oy
        }
        identify $name
        record $name $kind $geometry $ox $oy $flip $drain $gate $source
        set x [expr {$x + $fx2 - $fx1}]
    }
}

proc mirror_box {b ox oy flip} {
    lassign $b x1 y1 x2 y2
    if {$flip} {
        return [list [expr {$ox - $x2}] [expr {$oy + $y1}] [expr {$ox - $x1}] [expr {$oy + $y2}]]
    }
    return [list [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]]
}

# Stripes alternate drain and source from the generator's left edge.
proc record {name kind geometry ox oy flip drain gate source} {
    set stripes {}
    set k 0
    foreach s [dict get $geometry stripes] {
        set net [expr {$k % 2 == 0 ? $drain : $source}]
        lappend stripes [list {*}[mirror_box $s $ox $oy $flip] $net]
        incr k
    }
    set bar {}
    foreach p [dict get $geometry pads] {
        set p [mirror_box $p $ox $oy $flip]
        if {$bar eq ""} {
            set bar $p
        } else {
            set bar [list [expr {min([lindex $bar 0], [lindex $p 0])}] \
                [expr {min([lindex $bar 1], [lindex $p 1])}] \
                [expr {max([lindex $bar 2], [lindex $p 2])}] \
                [expr {max([lindex $bar 3], [lindex $p 3])}]]
        }
    }
    set ::device($name) [dict create kind $kind gate $gate bar $bar stripes $stripes \
        fixed [mirror_box [dict get $geometry fixed] $ox $oy $flip] \
        well [mirror_box [dict get $geometry well] $ox $oy $flip]]
}

proc bar_x {name} {
    lassign [dict get $::device($name) bar] x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2}]
}

# Build both rows about the axis x = 0
proc row_items {center pairs end} {
    set left {}
    set right {}
    foreach pair $pairs {
        lassign $pair a b flip
        set left [linsert $left 0 [list $a $flip]]
        lappend right [list $b [expr {1 - $flip}]]
    }
    set middle {}
    if {$center ne ""} { set middle [list [list $center 0]] }
    set items [concat $left $middle $right]
    if {$end ne ""} { set items [linsert $items 0 [list $end 1]] }
    return $items
}

proc half_width {center pairs} {
    set width 0
    if {$center ne ""} { set width [expr {[lindex [tile_metrics $center] 0] / 2}] }
    foreach pair $pairs { incr width [lindex [tile_metrics [lindex $pair 1]] 0] }
    return $width
}

# A top cell left in the folder by an earlier run would be loaded, not drawn
if {[file exists $cell.mag]} { file delete $cell.mag }
load $cell
box values 0 0 0 0

set p_row [row_items $p_center $p_pairs $p_end]
set n_row [row_items "" $n_pairs $n_end]
set p_left [expr {-[half_width $p_center $p_pairs] - [lindex [tile_metrics $p_end] 0]}]
set n_left [expr {-[half_width "" $n_pairs] - [lindex [tile_metrics $n_end] 0]}]

# PMOS row hangs from the vdd rail at y = 0
place_row $p_row $p_left top 0

set p_names {}
foreach item $p_row { lappend p_names [lindex $item 0 0] }
set n_names {}
foreach item $n_row { lappend n_names [lindex $item 0 0] }

proc extent {names key index op} {
    set values {}
    foreach name $names { lappend values [lindex [dict get $::device($name) $key] $index] }
    return [tcl::mathfunc::$op {*}$values]
}

# Channel plan
#
# The nets cross the axis in the channel between the rows, on metal 2 levels
# counted from the PMOS row down. The level of a net may differ on the A side
# (x < 0) and the B side.
#
# The cross-coupled nets must swap levels at the axis, and no crossing can be
# its own mirror image. So xn and xp cross twice. In the first crossing xn
# jogs on metal 2 and xp bridges it on metal 3; the second is the first turned
# by 180 degrees about the middle of the band, with the nets exchanged. Each
# net then carries one jog and one bridge in the same surroundings. Shields on
# vdd and vss close the band off from the strobe above and the outputs below.
# This matters because the latch as sized moves its threshold by about
# 0.13 mV per aF of unbalanced load on xn, xp, pa or pb, and by 0.3 mV per aF
# of unbalanced coupling from clkb.
#
# The outputs hold still while the latch decides, so only the sum of their
# loads on each inner node counts. They run straight across the full width
# on two levels of their own, without crossing.
set plan {
    clkb {1 1}
    xpb  {2 {}}
    xnb  {{} 2}
    xn   {{4 8} {5 7}}
    xp   {{5 7} {4 8}}
    outp {11 11}
    outn {12 12}
}
set crossings {{xn xp 4 5 1} {xp xn 8 7 -1}}
set shields {{2 vdd} {10 vss}}
set levels 12

proc levels_at {net x} {
    return [lindex [dict get $::plan $net] [expr {$x < 0 ? 0 : 1}]]
}

set ch_top [expr {[extent $p_names bar 1 min] - $m1_space - $via1_hw - $via_ext}]
for {set k 1} {$k <= $levels} {incr k} {
    set level($k) [expr {$ch_top - ($k - 1) * $pitch}]
}

# NMOS row: its gate pads clear the jogs of the straight gate lines below the
# lowest level, and its taps clear the n-well
set jog [expr {$level($levels) - $pitch / 2}]
set p_well_bottom [extent $p_names well 1 min]
set n_bottom {}
foreach item $n_row {
    lassign [tile_metrics [lindex $item 0]] width height pad_top
    lappend n_bottom [expr {$jog - $stub_hw - $m1_space - $pad_top}]
    lappend n_bottom [expr {$p_well_bottom - $ptap_to_nwell - $ring_hw - $height}]
}
set n_bottom [tcl::mathfunc::min {*}$n_bottom]
place_row $n_row $n_left bottom $n_bottom

# One n-well over the whole PMOS row
rect nwell [extent $p_names well 0 min] $p_well_bottom \
    [extent $p_names well 2 max] [extent $p_names well 3 max]

# Gate bars join the fingers
foreach name [concat $p_names $n_names] {
    rect m1 {*}[dict get $device($name) bar]
}

# Supply rails
#
# The rails lie on the shared top and bottom edges of the guard rings, with
# one mcon strip along each, and source stripes on a supply run straight in.
proc stripes_of {names} {
    set result {}
    foreach name $names { lappend result {*}[dict get $::device($name) stripes] }
    return $result
}

set x_min [expr {min([extent $p_names fixed 0 min], [extent $n_names fixed 0 min]) - $ring_hw}]
set x_max [expr {max([extent $p_names fixed 2 max], [extent $n_names fixed 2 max]) + $ring_hw}]

set p_top {}
foreach s [stripes_of $p_names] {
    lassign $s x1 y1 x2 y2 net
    if {$net eq "vdd"} {
        rect m1 $x1 $y2 $x2 0
    } else {
        lappend p_top $y2
    }
}
set p_top [tcl::mathfunc::min {*}$p_top]
set vdd_rail [list $x_min [expr {max(-$rail_hw, $p_top + $m1_space)}] $x_max $rail_hw]
rect m1 {*}$vdd_rail
rect mcon [extent $p_names fixed 0 min] -$mcon_hw [extent $p_names fixed 2 max] $mcon_hw

set n_low {}
foreach s [stripes_of $n_names] {
    lassign $s x1 y1 x2 y2 net
    if {$net eq "vss"} {
        rect m1 $x1 $n_bottom $x2 $y1
    } else {
        lappend n_low $y1
    }
}
set n_low [tcl::mathfunc::max {*}$n_low]
set vss_rail [list $x_min [expr {$n_bottom - $rail_hw}] $x_max \
    [expr {min($n_bottom + $rail_hw, $n_low - $m1_space)}]]
rect m1 {*}$vss_rail
rect mcon [extent $n_names fixed 0 min] [expr {$n_bottom - $mcon_hw}] \
    [extent $n_names fixed 2 max] [expr {$n_bottom + $mcon_hw}]

# Row tracks
#
# Inside each row, the stripes of a net are joined by one metal 2 track.
# Tracks are packed onto levels left edge first, starting at the stripe ends
# next to the rail. A net and its mirror image are placed together, so that
# they always share a level.
proc row_nets {names supply} {
    set nets [dict create]
    foreach s [stripes_of $names] {
        lassign $s x1 y1 x2 y2 net
        if {$net ne $supply} { dict lappend nets $net [expr {($x1 + $x2) / 2}] }
    }
    return $nets
}

set p_nets [row_nets $p_names vdd]
set n_nets [row_nets $n_names vss]

# A net in both rows drops on metal 3 from the row where it has fewer stripes
set drops [dict create]
dict for {net xs} $p_nets {
    if {![dict exists $n_nets $net]} continue
    set n_xs [dict get $n_nets $net]
    set x [lindex [expr {[llength $n_xs] < [llength $xs] ? $n_xs : $xs}] 0]
    dict set drops $net $x
}

proc span {nets drops net} {
    set xs [dict get $nets $net]
    if {[dict exists $drops $net]} { lappend xs [dict get $drops $net] }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

proc assign_levels {nets drops} {
    set groups {}
    dict for {net xs} $nets {
        set members [list $net]
        if {[info exists ::twin($net)] && [dict exists $nets $::twin($net)]} {
            if {$::twin($net) < $net} continue
            lappend members $::twin($net)
        }
        set spans [lmap m $members { span $nets $drops $m }]
        set start [tcl::mathfunc::min {*}[lmap s $spans { lindex $s 0 }]]
        lappend groups [list $start $members $spans]
    }
    set taken {}
    set result [dict create]
    foreach group [lsort -integer -index 0 $groups] {
        lassign $group start members spans
        set k 0
        while 1 {
            set free 1
            foreach s $spans {
                foreach t [lindex $taken $k] {
                    if {[lindex $s 0] < [lindex $t 1] + $::pitch &&
                        [lindex $t 0] < [lindex $s 1] + $::pitch} { set free 0 }
                }
            }
            if {$free} break
            incr k
        }
        while {[llength $taken] <= $k} { lappend taken {} }
        lset taken $k [concat [lindex $taken $k] $spans]
        foreach m $members { dict set result $m $k }
    }
    return $result
}

proc route_row {names nets drops y0 step} {
    set levels [assign_levels $nets $drops]
    set ys [dict create]
    dict for {net xs} $nets {
        set y [expr {$y0 + [dict get $levels $net] * $step}]
        dict set ys $net $y
        track {*}[span $nets $drops $net] $y
        if {[dict exists $drops $net]} { via2 [dict get $drops $net] $y }
        foreach s [stripes_of $names] {
            lassign $s x1 y1 x2 y2 stripe_net
            if {$stripe_net ne $net} continue
            if {$y - $::via1_hw - $::via_ext < $y1 || $y + $::via1_hw + $::via_ext > $y2} {
                error "row track of $net does not fit on its stripes; the devices are too narrow"
            }
            via1 [expr {($x1 + $x2) / 2}] $y
        }
    }
    return $ys
}

set p_levels [route_row $p_names $p_nets $drops [expr {$p_top - $via1_hw - $via_ext}] -$pitch]
set n_levels [route_row $n_names $n_nets $drops [expr {$n_low + $via1_hw + $via_ext}] $pitch]

dict for {net x} $drops {
    drop $x [dict get $p_levels $net] [dict get $n_levels $net]
}

# Shield extent
set strap_x [expr {$cross_offset + [um 1.2]}]
while {[llength [lmap x [dict values $drops] {
        if {abs(abs($x) - $strap_x) < [um 0.7]} { set x } else continue }]]} {
    incr strap_x [um 0.1]
}
set shield_hw [expr {$strap_x + [um 0.2]}]

# The metal 1 and metal 3 pieces of a shield stop short of the nearest
# stubs and drops that pass the crossing
set wall_m1 [um 1.0]
foreach name [concat $p_names $n_names] {
    set x [expr {abs([bar_x $name])}]
    if {$x > 0} { set wall_m1 [expr {min($wall_m1, $x - $stub_hw - $m1_space)}] }
}
set wall_m3 [um 1.0]
dict for {net x} $drops {
    set wall_m3 [expr {min($wall_m3, abs($x) - $drop_hw - [um 0.3])}]
}
if {$wall_m1 < $cross_offset || $wall_m3 < $cross_offset + $drop_hw} {
    error "no room for the shields over the crossing"
}

# Gates
#
# Where a PMOS and an NMOS gate share a net, one metal 1 line runs straight
# from pad to pad, with a short jog below the lowest level. Other gates reach
# their level with a stub.
set straight {
    {MCPN MCNN} {MCPP MCNP} {MBPA MBNA} {MBPB MBNB}
    {MNPA1 MNNA1} {MNPB1 MNNB1} {MNPA2 MNNA2} {MNPB2 MNNB2} {MIP MIN}
}
set terminals [dict create]
set joined {}
foreach pair $straight {
    lassign $pair p n
    lappend joined $p $n
    set xp [bar_x $p]
    set xn [bar_x $n]
    set p_bar [dict get $device($p) bar]
    set n_bar [dict get $device($n) bar]
    stub $xp [expr {([lindex $p_bar 1] + [lindex $p_bar 3]) / 2}] $jog
    rect m1 [expr {min($xp, $xn) - $stub_hw}] [expr {$jog - $stub_hw}] \
        [expr {max($xp, $xn) + $stub_hw}] [expr {$jog + $stub_hw}]
    stub $xn $jog [expr {([lindex $n_bar 1] + [lindex $n_bar 3]) / 2}]
    set net [dict get $device($p) gate]
    if {[dict exists $plan $net]} { dict lappend terminals $net [list via1 $xp] }
}

foreach name [concat $p_names $n_names] {
    if {$name in $joined} continue
    set net [dict get $device($name) gate]
    if {![dict exists $plan $net]} continue
    set x [bar_x $name]
    set levels_here [levels_at $net $x]
    if {[llength $levels_here] != 1} { error "gate of $name needs a straight line" }
    set y $level($levels_here)
    lassign [dict get $device($name) bar] x1 y1 x2 y2
    set end [expr {$via1_hw + $via_ext}]
    if {[dict get $device($name) kind] eq "pfet"} {
        stub $x [expr {($y1 + $y2) / 2}] [expr {$y - $end}]
    } else {
        stub $x [expr {$y + $end}] [expr {($y1 + $y2) / 2}]
    }
    dict lappend terminals $net [list via1 $x]
}

dict for {net x} $drops {
    if {[dict exists $plan $net]} { dict lappend terminals $net [list via2 $x] }
}

dict for {net list} $terminals {
    foreach t $list {
        lassign $t kind x
        foreach k [levels_at $net $x] { $kind $x $level($k) }
    }
}

proc side_xs {net side} {
    set xs {}
    foreach t [dict get $::terminals $net] {
        set x [lindex $t 1]
        if {abs($x) < $::shield_hw} {
            error "channel terminal of $net at x = $x is inside the crossing"
        }
        if {($side < 0) == ($x < 0)} { lappend xs $x }
    }
    return $xs
}

proc far_end {net side} {
    set xs [side_xs $net $side]
    return [expr {$side < 0 ? [tcl::mathfunc::min {*}$xs] : [tcl::mathfunc::max {*}$xs]}]
}

# A crossing from level y1 to level y2: net a runs at y1 on the -s side,
# jogs at the axis, and goes on at y2. Net b runs at y1 on the +s side and
# bridges over a on metal 3.
foreach c $crossings {
    lassign $c a b first second s
    set t [expr {-$s}]
    set e [expr {$s * $cross_offset}]
    set y1 $level($first)
    set y2 $level($second)
    set beyond [expr {$y2 < $y1 ? -$drop_hw : $drop_hw}]
    track [far_end $a $t] 0 $y1
    rect m2 -$track_hw $y1 $track_hw $y2
    track 0 [far_end $a $s] $y2
    track $e [far_end $b $s] $y1
    via2 $e $y1
    drop $e $y1 [expr {$y2 + $beyond}]
    rect m3 -$cross_offset [expr {$y2 - $drop_hw}] $cross_offset [expr {$y2 + $drop_hw}]
    via2 [expr {-$e}] $y2
    track [far_end $b $t] [expr {-$e}] $y2
}

# Nets on one level. The strobe runs the full width, so both halves carry
# the same length of it.
set crossing_nets [concat {*}[lmap c $crossings { lrange $c 0 1 }]]
dict for {net sides} $plan {
    if {$net in $crossing_nets} continue
    set xs [lmap t [dict get $terminals $net] { lindex $t 1 }]
    set k [lindex [concat {*}$sides] 0]
    if {$net eq "clkb"} {
        set reach [tcl::mathfunc::max {*}[lmap x $xs { expr {abs($x)} }]]
        track -$reach $reach $level($k)
    } else {
        track [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $level($k)
    }
}

# Shields over the crossings
#
# A shield is a metal 2 strip with short metal 1 and metal 3 pieces over the
# crossing, since the metal 3 bridges would otherwise reach over a metal 2
# strip alone. Each is tied by a pair of metal 3 straps to its rail, at the
# first place off the axis that is clear of the drops.
foreach shield $shields {
    lassign $shield k net
    set y $level($k)
    rect m2 -$shield_hw [expr {$y - $track_hw}] $shield_hw [expr {$y + $track_hw}]
    rect m1 -$wall_m1 [expr {$y - $stub_hw}] $wall_m1 [expr {$y + $stub_hw}]
    rect m3 -$wall_m3 [expr {$y - $drop_hw}] $wall_m3 [expr {$y + $drop_hw}]
    via1 0 $y
    via2 0 $y
    if {$net eq "vdd"} {
        set rail $vdd_rail
    } else {
        set rail $vss_rail
    }
    set y_rail [expr {([lindex $rail 1] + [lindex $rail 3]) / 2}]
    foreach x [list -$strap_x $strap_x] {
        via2 $x $y
        drop $x $y $y_rail
        via1 $x $y_rail
        via2 $x $y_rail
    }
}

# Rails run the full width of the cell, for the comparator to join them
select top cell
lassign [box values] cell_x1 cell_y1 cell_x2 cell_y2
lset vdd_rail 0 $cell_x1
lset vdd_rail 2 $cell_x2
lset vss_rail 0 $cell_x1
lset vss_rail 2 $cell_x2
rect m1 {*}$vdd_rail
rect m1 {*}$vss_rail

# Ports
proc port_label {name layer box index {use ""}} {
    box values {*}$box
    label $name center $layer
    port make $index
    if {$use ne ""} { port use $use }
}

proc around {x y h} {
    return [list [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
}

set middle $level(6)
port_label inp m1 [dict get $device(MINP) bar] 1
port_label inn m1 [dict get $device(MINN) bar] 2
port_label latch m1 [around [bar_x MIP] $middle $stub_hw] 3
port_label outp m3 [around [dict get $drops outp] $middle $drop_hw] 4
port_label outn m3 [around [dict get $drops outn] $middle $drop_hw] 5
port_label vdd m1 $vdd_rail 6 power
port_label vss m1 $vss_rail 7 ground

select top cell
gds write $cell
quit -noprompt
