set root [pwd]
set out [file join $root build layout]
file mkdir $out
cd $out
# Cells left from an earlier run would be loaded and drawn over
file delete {*}[glob -nocomplain *.mag *.ext]
units internal
snap internal
drc off
crashbackups stop

# UNITS AND PAINT
# Coordinates are in um. Magic's internal grid here is 5 nm.
proc i {um} { expr {int(round($um * 200.0))} }

proc rect {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] \
        [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
    paint $layer
}

proc grid {um} { expr {round($um * 200.0) / 200.0} }

# Centred on the grid, so that a cut keeps its full size
proc square {layer x y size} {
    set h [expr {[i $size] / 2}]
    box values [expr {[i $x] - $h}] [expr {[i $y] - $h}] [expr {[i $x] + $h}] [expr {[i $y] + $h}]
    paint $layer
}

proc mcon {x y} { square li $x $y 0.25; square m1 $x $y 0.32; square viali $x $y 0.17 }
proc via1 {x y} { square m1 $x $y 0.32; square m2 $x $y 0.32; square via1 $x $y 0.26 }
proc via2 {x y} { square m2 $x $y 0.38; square m3 $x $y 0.38; square via2 $x $y 0.28 }
proc via3 {x y} { square m3 $x $y 0.5; square m4 $x $y 0.5; square via3 $x $y 0.32 }

# Vias between a terminal's layer and a column's layer, all at one point
proc stack {from to x y} {
    set order {li m1 m2 m3 m4}
    set cuts {mcon via1 via2 via3}
    set a [lsearch $order $from]
    set b [lsearch $order $to]
    for {set k [expr {min($a, $b)}]} {$k < max($a, $b)} {incr k} {
        [lindex $cuts $k] $x $y
    }
}

proc bbox_um {} {
    select top cell
    lmap value [box values] { expr {$value / 200.0} }
}

# DEVICE BLOCKS
# A block is one generated device in a cell of its own, with its guard ring, its
# source and drain straps below the ring and one column place per net on its left.
# Each block records terminals {net x y layer} at those column places.
set guard_x 0.425
set guard_y 0.345
set trials 0

proc trial {model params} {
    set name trial[incr ::trials]
    load $name
    box values 0 0 0 0
    sky130::${model}_draw $params
    return [bbox_um]
}

proc unique {items} {
    set kept {}
    foreach item $items { if {$item ne "" && $item ni $kept} { lappend kept $item } }
    return $kept
}

proc column_x {edge k {pitch 0.7}} { expr {-($edge + 0.6 + $pitch * $k)} }

# Sizes are the schematic's: total width, length and fingers. Nets are D G S B,
# and the deep n-well's tie for an nfet in an isolated p-well.
proc mos_block {cell model width l nf d g s b {deep ""}} {
    set w [expr {$width / double($nf)}]
    set base [dict merge [sky130::${model}_defaults] [list w $w l $l nf $nf m 1 topc 1 botc 0 min_allc 0 \
        guard 1 full_metal 1 set_x_to_guard $::guard_x set_y_to_guard $::guard_y]]
    lassign [trial $model [dict replace $base guard 0 dev_sub_type ""]] x1 y1 x2 y2
    lassign [trial $model [dict replace $base guard 0 dev_sub_type "" botc 1]] - sy1 - sy2
    set half [expr {($sy2 - $sy1) / 2.0}]
    set yc [grid [expr {$y2 - $half}]]
    set ypad [grid [expr {$y2 - 0.165}]]
    set corex [expr {$x2 - $x1}]
    set pitch [grid [expr {($corex + ($nf - 1) * 0.29) / $nf - 0.29}]]
    set xr [grid [expr {$corex / 2.0 + $::guard_x}]]
    set yr [grid [expr {($y2 - $y1) / 2.0 + $::guard_y}]]

    load $cell
    box values 0 0 0 0
    sky130::${model}_draw $base

    # ISOLATED P-WELL
    set edge [expr {$xr + 0.085}]
    set bottom [expr {$yr + 0.085}]
    if {$deep ne ""} {
        set xd [expr {$xr + 0.085 + 0.5 + 1.03}]
        set yd [expr {$yr + 0.085 + 0.5 + 1.03}]
        box values [i -$xd] [i -$yd] [i $xd] [i $yd]
        sky130::deep_nwell_draw
        set xw [expr {$xd + 0.03}]
        set yw [expr {$yd + 0.03}]
        set edge [expr {$xd + 0.4}]
        set bottom [expr {$yd + 0.4}]
    }

    set straps [unique [list $d $s]]
    set columns [unique [list $d $s $g $b $deep]]
    if {$b in [list $d $s]} { set columns [unique [list $d $s $g $deep]] }
    foreach net $columns { set column($net) [column_x $edge [lsearch $columns $net]] }
    foreach net $straps { set strap($net) [expr {-($bottom + 0.45 + 0.6 * [lsearch $straps $net])}] }

    # SOURCE AND DRAIN STRIPES
    set low [expr {$yc - $w / 2.0 + 0.05}]
    for {set j 0} {$j <= $nf} {incr j} {
        set net [expr {$j % 2 ? $s : $d}]
        set x [grid [expr {($j - $nf / 2.0) * $pitch}]]
        rect m1 [expr {$x - 0.115}] [expr {$strap($net) - 0.16}] [expr {$x + 0.115}] $low
        via1 $x $strap($net)
        set reach($net) $x
        if {$net eq $b} { mcon $x -$yr }  ;# body tie where the stripe crosses the ring
    }
    foreach net $straps {
        rect m2 [expr {$column($net) - 0.19}] [expr {$strap($net) - 0.17}] \
            [expr {$reach($net) + 0.16}] [expr {$strap($net) + 0.17}]
        lappend terminals [list $net $column($net) $strap($net) m2]
    }

    # GATE BAR
    rect m1 [expr {$column($g) - 0.16}] [expr {$ypad - 0.115}] \
        [expr {($nf - 1) / 2.0 * $pitch}] [expr {$ypad + 0.115}]
    lappend terminals [list $g $column($g) $ypad m1]

    # WELL TIES
    if {$b ni [list $d $s]} {
        rect li [expr {$column($b) - 0.125}] [expr {-$yr - 0.085}] -$xr [expr {-$yr + 0.085}]
        lappend terminals [list $b $column($b) -$yr li]
    }
    if {$deep ne ""} {
        rect li [expr {$column($deep) - 0.125}] [expr {-$yw - 0.085}] -$xw [expr {-$yw + 0.085}]
        lappend terminals [list $deep $column($deep) -$yw li]
    }

    set left [expr {[column_x $edge [expr {[llength $columns] - 1}]] - 0.35}]
    set floor [expr {-$bottom - 0.45 - 0.6 * ([llength $straps] - 1) - 0.45}]
    set ::bbox($cell) [list $left $floor [expr {$edge + 0.3}] [expr {$bottom + 0.3}]]
    set ::terminals($cell) $terminals
}

# MATCHED FINGER ARRAYS
# Several devices as the fingers of one generated device, in one guard ring.
# Stripes lists the nets of the nf + 1 source and drain stripes from the left, and
# gates the gate net of each finger. A finger whose gate is a stripe net is a dummy,
# and its gate is tied to its outer stripe. Every other gate net gets a metal2 bar
# above the ring, reached by a metal1 stub from each of its fingers.
proc array_block {cell model w l stripes gates b} {
    set nf [llength $gates]
    set base [dict merge [sky130::${model}_defaults] [list w $w l $l nf $nf m 1 topc 1 botc 0 min_allc 0 \
        guard 1 full_metal 1 set_x_to_guard $::guard_x set_y_to_guard $::guard_y]]
    lassign [trial $model [dict replace $base guard 0 dev_sub_type ""]] x1 y1 x2 y2
    lassign [trial $model [dict replace $base guard 0 dev_sub_type "" botc 1]] - sy1 - sy2
    set half [expr {($sy2 - $sy1) / 2.0}]
    set yc [grid [expr {$y2 - $half}]]
    set ypad [grid [expr {$y2 - 0.165}]]
    set corex [expr {$x2 - $x1}]
    set pitch [grid [expr {($corex + ($nf - 1) * 0.29) / $nf - 0.29}]]
    set xr [grid [expr {$corex / 2.0 + $::guard_x}]]
    set yr [grid [expr {($y2 - $y1) / 2.0 + $::guard_y}]]

    load $cell
    box values 0 0 0 0
    sky130::${model}_draw $base

    set edge [expr {$xr + 0.085}]
    set bottom [expr {$yr + 0.085}]
    set straps [unique $stripes]
    set bars {}
    foreach net $gates { if {$net ni $straps} { lappend bars $net } }
    set bars [unique $bars]
    set columns [unique [concat $straps $bars]]
    foreach net $columns { set column($net) [column_x $edge [lsearch $columns $net]] }
    foreach net $straps { set strap($net) [expr {-($bottom + 0.45 + 0.6 * [lsearch $straps $net])}] }
    foreach net $bars { set bar($net) [grid [expr {$yr + 0.6 + 0.6 * [lsearch $bars $net]}]] }

    # SOURCE AND DRAIN STRIPES
    set low [expr {$yc - $w / 2.0 + 0.05}]
    for {set j 0} {$j <= $nf} {incr j} {
        set net [lindex $stripes $j]
        set x [grid [expr {($j - $nf / 2.0) * $pitch}]]
        set stripe($j) $x
        rect m1 [expr {$x - 0.115}] [expr {$strap($net) - 0.16}] [expr {$x + 0.115}] $low
        via1 $x $strap($net)
        set reach($net) $x
        if {$net eq $b} { mcon $x -$yr }
    }
    foreach net $straps {
        rect m2 [expr {$column($net) - 0.19}] [expr {$strap($net) - 0.17}] \
            [expr {$reach($net) + 0.16}] [expr {$strap($net) + 0.17}]
        lappend terminals [list $net $column($net) $strap($net) m2]
    }

    # GATES
    for {set k 0} {$k < $nf} {incr k} {
        set net [lindex $gates $k]
        set x [grid [expr {($k + 0.5 - $nf / 2.0) * $pitch}]]
        if {$net in $bars} {
            rect m1 [expr {$x - 0.13}] [expr {$ypad - 0.115}] [expr {$x + 0.13}] $bar($net)
            via1 $x $bar($net)
            set far($net) $x
        } else {
            set outer [expr {$k < $nf / 2 ? $k : $k + 1}]
            if {[lindex $stripes $outer] ne $net} { error "$cell: dummy finger $k has no outer stripe on $net" }
            set xs $stripe($outer)
            rect m1 [expr {$xs - 0.115}] $yc [expr {$xs + 0.115}] [expr {$ypad + 0.115}]
            rect m1 [expr {min($xs, $x) - 0.115}] [expr {$ypad - 0.115}] [expr {max($xs, $x) + 0.115}] [expr {$ypad + 0.115}]
        }
    }
    foreach net $bars {
        rect m2 [expr {$column($net) - 0.19}] [expr {$bar($net) - 0.17}] \
            [expr {$far($net) + 0.16}] [expr {$bar($net) + 0.17}]
        lappend terminals [list $net $column($net) $bar($net) m2]
    }

    set top [expr {max($bottom, [lindex [lsort -real [lmap net $bars { set bar($net) }]] end] + 0.17)}]
    set left [expr {[column_x $edge [expr {[llength $columns] - 1}]] - 0.35}]
    set floor [expr {-$bottom - 0.45 - 0.6 * ([llength $straps] - 1) - 0.45}]
    set ::bbox($cell) [list $left $floor [expr {$edge + 0.3}] [expr {$top + 0.3}]]
    set ::terminals($cell) $terminals
}

# CAPACITOR ARRAYS
# Equal cap_mim_m3_1 units in a grid, merged for LVS. The bottom plates share one
# metal3 sheet with a tab on the right, and the top plates are joined by metal4
# straps to a bus along the lower edge. Both terminals end at that edge in metal4,
# which faces the channel once the block is turned over.
proc mim_block {cell top bottom area count cols} {
    set rows [expr {$count / $cols}]
    set u [expr {round(sqrt($area / double($count)) * 100) / 100.0}]
    set unit mim_[string map {. p} $u]
    if {![info exists ::bbox($unit)]} {
        load $unit
        box values 0 0 0 0
        sky130::sky130_fd_pr__cap_mim_m3_1_draw \
            [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $u l $u]]
        set ::bbox($unit) [bbox_um]
    }
    lassign $::bbox($unit) ux1 uy1 ux2 uy2
    set cx [expr {$ux1 + 0.2 + $u / 2.0}]
    set px [expr {$ux2 - $ux1 + 1.0}]
    set py [expr {$uy2 - $uy1 + 1.6}]
    set right [expr {($cols - 1) * $px + $ux2}]
    set high [expr {($rows - 1) * $py + $uy2}]

    load $cell
    for {set c 0} {$c < $cols} {incr c} {
        for {set r 0} {$r < $rows} {incr r} {
            box values [i [expr {$c * $px}]] [i [expr {$r * $py}]] [i [expr {$c * $px}]] [i [expr {$r * $py}]]
            getcell $unit child 0 0
        }
    }
    rect m3 $ux1 $uy1 [expr {$right + 2.0}] $high

    set half [expr {min(2.0, $u / 2.0 - 0.2)}]
    set bus [expr {$uy1 - 0.6}]
    set last [expr {($cols - 1) * $px + $cx + $half}]
    for {set c 0} {$c < $cols} {incr c} {
        set x [expr {$c * $px + $cx}]
        rect m4 [expr {$x - $half}] $bus [expr {$x + $half}] [expr {($rows - 1) * $py}]
    }
    rect m4 [expr {$cx - $half}] [expr {$bus - 1.0}] $last $bus

    set edge [expr {$bus - 1.5}]
    set xbus [expr {$last - 0.5}]
    rect m4 [expr {$xbus - 0.5}] $edge [expr {$xbus + 0.5}] $bus
    set xtab [expr {$right + 1.2}]
    via3 $xtab 0
    rect m4 [expr {$xtab - 0.5}] $edge [expr {$xtab + 0.5}] 0.2

    set ::terminals($cell) [list [list $top $xbus $edge m4] [list $bottom $xtab $edge m4]]
    set ::bbox($cell) [list [expr {$ux1 - 0.5}] $edge [expr {$right + 2.5}] [expr {$high + 0.5}]]
}

# RESISTORS
# res_high_po_0p35 in an even number of equal segments joined in series by metal1,
# so both ends come out at the bottom like a transistor's source and drain. The
# columns are wider apart, since the block sits in the capacitor row.
proc res_block {cell length segments a b body} {
    set base [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
        [list l [expr {$length / double($segments)}] nx $segments guard 1 full_metal 1]]
    set ring [trial sky130_fd_pr__res_high_po_0p35 $base]
    set pitch 0.83  ;# body width and the generator's res_spacing
    set head [expr {$length / double($segments) / 2.0 + 1.0}]
    set xr [expr {[lindex $ring 2] - 0.265}]
    set yr [expr {[lindex $ring 3] - 0.265}]

    load $cell
    box values 0 0 0 0
    sky130::sky130_fd_pr__res_high_po_0p35_draw $base

    set edge [expr {$xr + 0.085}]
    set bottom [expr {$yr + 0.085}]
    set columns [unique [list $a $b $body]]
    foreach net $columns { set column($net) [column_x $edge [lsearch $columns $net] 1.4] }
    set strap($a) [expr {-($bottom + 0.45)}]
    set strap($b) [expr {-($bottom + 1.05)}]

    for {set k 0} {$k < $segments} {incr k} {
        set x($k) [expr {($k - ($segments - 1) / 2.0) * $pitch}]
    }
    for {set k 0} {$k < $segments - 1} {incr k} {
        set y [expr {$k % 2 ? -$head : $head}]
        rect m1 [expr {$x($k) - 0.125}] [expr {$y - 0.115}] [expr {$x([expr {$k + 1}]) + 0.125}] [expr {$y + 0.115}]
    }
    foreach {net k} [list $a 0 $b [expr {$segments - 1}]] {
        rect m1 [expr {$x($k) - 0.125}] [expr {$strap($net) - 0.16}] [expr {$x($k) + 0.125}] -$head
        via1 $x($k) $strap($net)
        rect m2 [expr {$column($net) - 0.19}] [expr {$strap($net) - 0.17}] [expr {$x($k) + 0.16}] [expr {$strap($net) + 0.17}]
        lappend terminals [list $net $column($net) $strap($net) m2]
    }
    rect li [expr {$column($body) - 0.125}] [expr {-$yr - 0.085}] -$xr [expr {-$yr + 0.085}]
    lappend terminals [list $body $column($body) -$yr li]

    set left [expr {[column_x $edge [expr {[llength $columns] - 1}] 1.4] - 0.6}]
    set ::bbox($cell) [list $left [expr {$strap($b) - 0.6}] [expr {$edge + 0.3}] [expr {$bottom + 0.3}]]
    set ::terminals($cell) $terminals
}

# PLACEMENT
# A block above the channel keeps its orientation and its columns run down in
# metal1. Blocks below are turned upside down, so their straps face the channel.
# Columns from the lower row run up in metal3, and those from the capacitor row
# below it in metal4, over the lower row.
set pins {}

proc place {cell x y side {flip 0} {nets {}}} {
    load excitation_core
    lassign $::bbox($cell) bx1 by1 bx2 by2
    set sx [expr {$flip ? -1 : 1}]
    set sy [expr {$side eq "top" ? 1 : -1}]
    set ox [expr {$flip ? $x + $bx2 : $x - $bx1}]
    set oy [expr {$side eq "top" ? $y - $by1 : $y + $by1}]
    set orient [dict get {1,1 {} -1,1 h 1,-1 v -1,-1 180} $sx,$sy]
    box values [i $ox] [i $oy] [i $ox] [i $oy]
    getcell $cell {*}$orient child 0 0
    foreach terminal $::terminals($cell) {
        lassign $terminal net tx ty layer
        if {[dict exists $nets $net]} { set net [dict get $nets $net] }
        lappend ::pins [list $net [expr {$ox + $sx * $tx}] [expr {$oy + $sy * $ty}] $layer $side]
    }
    return [expr {$x + $bx2 - $bx1}]
}

# Blocks side by side from x, rightwards or (step -1) leftwards
set gap 0.6

proc row {blocks x y side {step 1} {flip 0} {nets {}}} {
    foreach cell $blocks {
        lassign $::bbox($cell) bx1 - bx2
        set width [expr {$bx2 - $bx1}]
        if {$step < 0} { set x [expr {$x - $width}] }
        place $cell $x $y $side $flip $nets
        set x [expr {$step < 0 ? $x - $::gap : $x + $width + $::gap}]
    }
    return $x
}

proc depth {blocks} {
    set most 0
    foreach cell $blocks {
        lassign $::bbox($cell) - by1 - by2
        set most [expr {max($most, $by2 - $by1)}]
    }
    return $most
}

# CHANNEL
# Every net has one metal2 track. Nets that share a track must not overlap.
proc channel {top slots} {
    set y $top
    foreach slot $slots {
        set width [lindex $slot 0]
        set y [expr {$y - 0.3 - $width / 2.0}]
        foreach net [lrange $slot 1 end] { set ::track($net) [list $y $width] }
        set y [expr {$y - $width / 2.0}]
    }
    return [expr {$y - 0.3}]
}

proc route {} {
    load excitation_core
    foreach pin $::pins {
        lassign $pin net x y layer side
        if {![info exists ::track($net)]} { error "net $net has no track" }
        set yt [lindex $::track($net) 0]
        set column [dict get {top m1 bottom m3 capacitors m4} $side]
        set half [dict get {m1 0.13 m3 0.15 m4 0.3} $column]
        stack $layer $column $x $y
        set low [expr {min($y, $yt)}]
        set high [expr {max($y, $yt)}]
        if {$column eq "m3"} { set low [expr {$low - 0.45}] }
        rect $column [expr {$x - $half}] $low [expr {$x + $half}] $high
        stack $column m2 $x $yt
        lappend span($net) $x
        set pad [dict get {m1 0.16 m3 0.19 m4 0.3} $column]
        lappend columns($column) [list $net [expr {$x - $pad}] [expr {$x + $pad}] [expr {$low - $pad}] [expr {$high + $pad}]]
        if {$column eq "m4"} {
            lappend columns(m3) [list $net [expr {$x - 0.25}] [expr {$x + 0.25}] [expr {$yt - 0.25}] [expr {$yt + 0.25}]]
        }
    }

    # Columns of different nets on one layer must keep their spacing
    foreach layer [array names columns] {
        set space [dict get {m1 0.14 m3 0.3 m4 0.3} $layer]
        set sorted [lsort -real -index 1 $columns($layer)]
        set n [llength $sorted]
        for {set a 0} {$a < $n} {incr a} {
            lassign [lindex $sorted $a] net1 x1 x2 y1 y2
            for {set b [expr {$a + 1}]} {$b < $n} {incr b} {
                lassign [lindex $sorted $b] net2 u1 u2 v1 v2
                if {$u1 >= $x2 + $space} { break }
                if {$net1 ne $net2 && $v1 < $y2 + $space && $y1 < $v2 + $space} {
                    lappend clashes "$layer $net1 and $net2 at x = [format %.2f $x1]"
                }
            }
        }
    }
    if {[info exists clashes]} { error "columns clash: [join $clashes {; }]" }
    foreach net [array names span] {
        lassign $::track($net) yt width
        set xs [lsort -real $span($net)]
        set h [expr {max($width, 0.38) / 2.0}]
        set ::extent($net) [list [expr {[lindex $xs 0] - 0.8}] [expr {[lindex $xs end] + 0.2}]]
        rect m2 [lindex $::extent($net) 0] [expr {$yt - $h}] [lindex $::extent($net) 1] [expr {$yt + $h}]
    }
    foreach a [array names span] {
        foreach b [array names span] {
            if {$a < $b && [lindex $::track($a) 0] == [lindex $::track($b) 0]
                && [lindex $::extent($a) 0] < [lindex $::extent($b) 1] + 0.3
                && [lindex $::extent($b) 0] < [lindex $::extent($a) 1] + 0.3} {
                error "tracks of $a and $b overlap"
            }
        }
    }
}

proc port {net} {
    load excitation_core
    set x [expr {[lindex $::extent($net) 0] + 0.25}]
    set y [lindex $::track($net) 0]
    box values [i $x] [i $y] [i $x] [i $y]
    label $net c metal2
}

# A failed step must end the batch run, which would otherwise wait for input.
if {[catch {

    # OFA CELLS
    # One set of cells serves both OFAs. Their nets are the OFA schematic's and are
    # renamed where the blocks are placed. Each input device is split in two halves
    # for the common centroid, and each block keeps the schematic's finger width.
    mos_block ota_mib sky130_fd_pr__pfet_01v8 2 20 1 IB IB VDD VDD  ;# MIB0, MIB1
    mos_block ota_tail sky130_fd_pr__pfet_01v8 2 20 1 tail IB VDD VDD  ;# MTAIL
    # MIN1 (A) and MIN2 (B) as dummy A A A A B B B B B B B B A A A A dummy, one finger
    # each, with the dummies on the array's own stripes
    array_block input_pair sky130_fd_pr__pfet_01v8_lvt 5 8 \
        {tail tail n1 tail n1 tail n2 tail n2 tail n2 tail n2 tail n1 tail n1 tail tail} \
        {tail VREF VREF VREF VREF FB FB FB FB FB FB FB FB VREF VREF VREF VREF tail} tail
    mos_block ota_m6 sky130_fd_pr__pfet_01v8 4 8 1 m m VDD VDD
    mos_block ota_m7 sky130_fd_pr__pfet_01v8 4 8 1 g m VDD VDD
    mos_block ota_ld2 sky130_fd_pr__nfet_01v8 96 6 12 n2 n2 VSS VSS  ;# MLD2
    mos_block ota_ld1 sky130_fd_pr__nfet_01v8 96 6 12 n1 n2 VSS VSS  ;# MLD1
    mos_block ota_m5 sky130_fd_pr__nfet_01v8 20 6 4 m n1 VSS VSS
    mos_block ota_m8 sky130_fd_pr__nfet_01v8 20 6 4 g n2 VSS VSS
    mos_block pass_p sky130_fd_pr__pfet_01v8 100 0.5 10 D g S S  ;# MPASS of ofa_pfet
    mos_block pass_n sky130_fd_pr__nfet_01v8 6 1 2 D g S S VDD  ;# MPASS of ofa_nfet
    res_block ota_rz 350 10 D z VSS  ;# RZ1 to RZ4
    mim_block ota_cm1 z n1 [expr {4 * 70.71 * 70.71}] 16 4  ;# CM1A to CM1D, bottom plate on n1
    mim_block ota_cm2 g D [expr {38.73 * 38.73}] 4 2  ;# CM2

    # SWITCH CELLS
    mos_block switch sky130_fd_pr__nfet_01v8 0.55 0.15 1 D G S VSS  ;# chopper, K2, K4
    mos_block k1 sky130_fd_pr__pfet_01v8 49 0.25 7 BP K1_N VDD VDD
    mos_block k3 sky130_fd_pr__nfet_01v8 7 0.15 1 BN K3 VSS VSS

    # FLOORPLAN
    # The two OFAs are mirror images about x = 0. The bias devices and tails of both
    # meet at the axis, and so do their compensation arrays.
    set ofa_p {IB IB_OFAP VREF VREFH FB FBP S BP D R1 tail p.tail n1 p.n1 n2 p.n2 m p.m g p.g z p.z}
    set ofa_n {IB IB_OFAN VREF VREFL FB FBN S N D R2 tail n.tail n1 n.n1 n2 n.n2 m n.m g n.g z n.z}
    set upper {ota_mib ota_tail ota_mib input_pair ota_m7 ota_m6}
    set lower {ota_ld1 ota_ld2 ota_m5 ota_m8}
    set arrays {ota_cm1 ota_cm2 ota_rz}
    set half 0.8  ;# keeps the n-wells of the two centre blocks 1.27 um apart

    load excitation_core
    row [concat $upper pass_p] -$half 0 top -1 0 $ofa_p
    set x [row $upper $half 0 top 1 1 $ofa_n]
    row k1 $x 0 top

    # Nets of the capacitor row take the upper tracks, which no metal3 column from
    # the lower row crosses on its way to a track of another net.
    set bottom [channel 0 {
        {0.34 p.z n.z} {0.34 p.n1 n.n1} {0.34 p.g n.g} {0.34 R1} {0.34 R2} {1.0 VSS}
        {1.0 VDD} {1.0 BP} {0.34 p.n2 n.n2} {0.34 p.m n.m} {0.34 p.tail n.tail}
        {0.34 IB_OFAP} {0.34 IB_OFAN} {0.34 VREFH} {0.34 VREFL} {0.34 FBP} {0.34 FBN}
        {0.34 N} {0.34 BN} {0.34 E1} {0.34 E2} {0.34 K1_N} {0.34 K2} {0.34 K3} {0.34 K4}
        {0.34 CHA_E1} {0.34 CHA_E2} {0.34 CHB_E1} {0.34 CHB_E2} {0.34 BYP}
    }]

    row $lower -$half $bottom bottom -1 0 $ofa_p
    set x [row $lower $half $bottom bottom 1 1 $ofa_n]
    set x [row pass_n $x $bottom bottom 1 0 $ofa_n]
    foreach nets {
        {D N G CHA_E1 S E1} {D E2 G CHA_E2 S BN} {D N G CHB_E2 S E2} {D E1 G CHB_E1 S BN}
        {D N G BYP S BN} {D E1 G K2 S VSS} {D E2 G K4 S VSS}
    } {
        set x [row switch $x $bottom bottom 1 0 $nets]
    }
    row k3 $x $bottom bottom

    set capacitors [expr {$bottom - [depth [concat $lower pass_n switch k3]] - 2.0}]
    row $arrays -$half $capacitors capacitors -1 0 $ofa_p
    row $arrays $half $capacitors capacitors 1 1 $ofa_n

    # WIRING AND PORTS
    route
    foreach net {VDD VSS IB_OFAP IB_OFAN VREFH VREFL FBP FBN BP BN R1 R2 E1 E2
                 K1_N K2 K3 K4 CHA_E1 CHA_E2 CHB_E1 CHB_E2 BYP} {
        port $net
    }

    # OUTPUT
    for {set k 1} {$k <= $trials} {incr k} { cellname delete trial$k }
    foreach cell [cellname list allcells] {
        if {$cell ne "(UNNAMED)"} { load $cell; save $cell }
    }
    load excitation_core
    select top cell
    expand
    gds write excitation_core.gds

} problem]} {
    puts "LAYOUT FAILED: $problem"
} else {
    puts "LAYOUT DONE"
}
quit -noprompt
