# comparator16_latch layout, run by Magic from build/layout
source comparator16_latch_params.tcl

units internal
snap internal
set grid [magic::i2u 1]
proc i {um} { expr {int(round($um / $::grid))} }

# Routing rules
set pitch [i 0.56]
set stub_hw [i 0.115]
set track_hw [i 0.13]
set drop_hw [i 0.165]
set via1_hw [i 0.13]
set via2_hw [i 0.14]
set via_ext [i 0.05]
set via3_ext [i 0.025]
set m1_space [i 0.14]
set cross_offset [i 0.6]
set rail_hw [i 0.3]
set ring_hw [i 0.145]
set mcon_hw [i 0.085]
set ptap_to_nwell [i 0.13]
set ntap_space 0.40

# Devices as {name kind size drain gate source}. Each pair lists the A side
# device (left of the axis) first, then its mirror image on the B side.
set p_center {MTAIL pfet tail tail clkb vdd}
set p_pairs {
    {{MINP pfet input pa inp tail}       {MINN pfet input pb inn tail}       0}
    {{MCPN pfet cross_p xn xp pa}        {MCPP pfet cross_p xp xn pb}        0}
    {{MBPA pfet inverter_p xpb xp vdd}   {MBPB pfet inverter_p xnb xn vdd}   0}
    {{MNPA1 pfet nor_p outp xpb vdd}     {MNPB1 pfet nor_p outn xnb vdd}     0}
    {{MNPA2 pfet nor_p outp outn vdd}    {MNPB2 pfet nor_p outn outp vdd}    1}
}
set p_end {MIP pfet inverter_p clkb latch vdd}

set n_pairs {
    {{MRPA nfet reset pa clkb vss}       {MRPB nfet reset pb clkb vss}       0}
    {{MCNN nfet cross_n xn xp vss}       {MCNP nfet cross_n xp xn vss}       0}
    {{MRXN nfet reset xn clkb vss}       {MRXP nfet reset xp clkb vss}       1}
    {{MBNA nfet inverter_n xpb xp vss}   {MBNB nfet inverter_n xnb xn vss}   0}
    {{MNNA1 nfet nor_n nanda xpb vss}    {MNNB1 nfet nor_n nandb xnb vss}    0}
    {{MNNA2 nfet nor_n outp outn nanda}  {MNNB2 nfet nor_n outn outp nandb}  0}
}
set n_end {MIN nfet inverter_n clkb latch vss}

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


# Channel levels, from the PMOS row down
set ch_top [expr {[extent $p_names bar 1 min] - $m1_space - $via1_hw - $via_ext}]
for {set k 1} {$k <= 5} {incr k} {
    set level($k) [expr {$ch_top - ($k - 1) * $pitch}]
}

# NMOS row: its gate pads clear the lowest level, and its taps clear the n-well
set p_well_bottom [extent $p_names well 1 min]
set n_bottom {}
foreach item $n_row {
    lassign [tile_metrics [lindex $item 0]] width height pad_top
    lappend n_bottom [expr {$level(5) - $m1_space - $via1_hw - $via_ext - $pad_top}]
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
# next to the rail.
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

proc assign_levels {nets drops} {
    set spans {}
    dict for {net xs} $nets {
        if {[dict exists $drops $net]} { lappend xs [dict get $drops $net] }
        lappend spans [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set ends {}
    set levels [dict create]
    foreach span [lsort -integer -index 1 $spans] {
        lassign $span net x1 x2
        set k 0
        while {$k < [llength $ends] && [lindex $ends $k] + $::pitch > $x1} { incr k }
        if {$k == [llength $ends]} { lappend ends $x2 } else { lset ends $k $x2 }
        dict set levels $net $k
    }
    return $levels
}

proc route_row {names nets drops y0 step} {
    set levels [assign_levels $nets $drops]
    set ys [dict create]
    dict for {net xs} $nets {
        set y [expr {$y0 + [dict get $levels $net] * $step}]
        dict set ys $net $y
        set span $xs
        if {[dict exists $drops $net]} {
            set x [dict get $drops $net]
            lappend span $x
            via2 $x $y
        }
        track [tcl::mathfunc::min {*}$span] [tcl::mathfunc::max {*}$span] $y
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

# Channel
#
# The cross-coupled nets swap levels at the axis so that both halves see the
# same wiring. Net a jogs on metal 2 at x = 0 and net b crosses it on metal 3,
# the only place where the two halves differ.
set crossings {{xn xp 1 2} {outp outn 4 5}}
set channel_level [dict create clkb 3 xpb 1 xnb 1]
foreach c $crossings {
    lassign $c a b upper lower
    dict set channel_level $a [list $upper $lower]
    dict set channel_level $b [list $lower $upper]
}

proc level_at {net x} {
    set levels [dict get $::channel_level $net]
    if {[llength $levels] == 1} { return $::level($levels) }
    return $::level([lindex $levels [expr {$x < 0 ? 0 : 1}]])
}

# Gates of the buffers, the NAND latch and the strobe inverter run straight
# from the PMOS to the NMOS pad, with a short jog below the lowest level.
set straight {
    {MBPA MBNA} {MBPB MBNB} {MNPA1 MNNA1} {MNPB1 MNNB1}
    {MNPA2 MNNA2} {MNPB2 MNNB2} {MIP MIN}
}
set jog [expr {$level(5) - $pitch / 2}]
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
    if {[dict exists $channel_level $net]} { dict lappend terminals $net [list via1 $xp] }
}

foreach name [concat $p_names $n_names] {
    if {$name in $joined} continue
    set net [dict get $device($name) gate]
    if {![dict exists $channel_level $net]} continue
    set x [bar_x $name]
    set y [level_at $net $x]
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
    if {[dict exists $channel_level $net]} { dict lappend terminals $net [list via2 $x] }
}

dict for {net list} $terminals {
    foreach t $list {
        lassign $t kind x
        $kind $x [level_at $net $x]
    }
}

proc side_xs {net side} {
    set xs {}
    foreach t [dict get $::terminals $net] {
        set x [lindex $t 1]
        if {abs($x) < $::cross_offset + $::pitch} {
            error "channel terminal of $net at x = $x is too close to the axis"
        }
        if {($side < 0) == ($x < 0)} { lappend xs $x }
    }
    return $xs
}

foreach c $crossings {
    lassign $c a b upper lower
    set e $cross_offset
    track [tcl::mathfunc::min {*}[side_xs $a -1]] 0 $level($upper)
    rect m2 -$track_hw $level($lower) $track_hw $level($upper)
    track 0 [tcl::mathfunc::max {*}[side_xs $a 1]] $level($lower)
    track $e [tcl::mathfunc::max {*}[side_xs $b 1]] $level($upper)
    via2 $e $level($upper)
    drop $e [expr {$level($lower) - $drop_hw}] $level($upper)
    rect m3 -$e [expr {$level($lower) - $drop_hw}] $e [expr {$level($lower) + $drop_hw}]
    via2 -$e $level($lower)
    track [tcl::mathfunc::min {*}[side_xs $b -1]] -$e $level($lower)
}

# Nets on one level. The strobe runs the full width, so both halves carry
# the same length of it.
dict for {net levels} $channel_level {
    if {[llength $levels] != 1} continue
    set xs {}
    foreach t [dict get $terminals $net] { lappend xs [lindex $t 1] }
    if {$net eq "clkb"} {
        set reach [tcl::mathfunc::max {*}[lmap x $xs { expr {abs($x)} }]]
        track -$reach $reach $level($levels)
    } else {
        track [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $level($levels)
    }
}

# Ports
proc port_label {name layer box index} {
    box values {*}$box
    label $name center $layer
    port make $index
}

proc around {x y h} {
    return [list [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
}

port_label inp m1 [dict get $device(MINP) bar] 1
port_label inn m1 [dict get $device(MINN) bar] 2
port_label latch m1 [around [bar_x MIP] $level(3) $stub_hw] 3
port_label outp m3 [around [dict get $drops outp] $level(3) $drop_hw] 4
port_label outn m3 [around [dict get $drops outn] $level(3) $drop_hw] 5
port_label vdd m1 $vdd_rail 6
port_label vss m1 $vss_rail 7
port use power
port class inout

select top cell
gds write $cell
quit -noprompt
