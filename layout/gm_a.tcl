# =============================================================================
# gm_a.tcl : Magic layout of transconductor A
# =============================================================================

# ---------------------------------------------------------------- sizes (um)
# Each pair device is drawn as two fingers of half its width (ABBA), the
# replica as four fingers and each PMOS tail and its reference as two.
set pair_n_w     4.0
set pair_n_l     4.0
set pair_p_w     8.0
set pair_p_l     4.0
set replica_w   16.0
set replica_l    4.0
set tail_p_w     8.0
set tail_p_l     4.0
set bias_l       4.0
# M1 M2 M3 and M10 M11 M12
set bias_w(0)   {1.0 1.2 1.2}
set bias_w(1)   {1.0 1.0 1.0}

# ---------------------------------------------------------------- rules (um)
set sd_min      0.29   ;# contacted source or drain strip
set gap_diff    0.30   ;# between islands of one row
set contact     0.17
set contact_end 0.06   ;# diffusion past a contact, along the strip
set pc_gap      0.25   ;# poly contact to diffusion, 0.235 on PMOS
set pc_width    0.50
set poly_end    0.50   ;# poly beyond diffusion on either side
set strap       0.23
set via1        0.26
set via2        0.28
set m3_width    0.40
set track_width 0.30
set track_pitch 0.70
set channel_gap 0.30   ;# poly end to the nearest track edge
set ring        0.29
set well_margin 0.25   ;# nwell past its tap ring
set edge_gap    0.60   ;# tap ring to the first diffusion

# Rows that face each other across a channel share a gate pitch, so that
# their straps to the tracks between them never cross: the two pairs, and
# the PMOS tail row with the replica.
set pitch(pair)   [expr {max($pair_n_l, $pair_p_l) + $sd_min}]
set pitch(mirror) [expr {max($tail_p_l, $replica_l) + $sd_min}]
set pitch(bias)   [expr {$bias_l + $sd_min}]
set strip(pair)   [expr {$pitch(pair) - min($pair_n_l, $pair_p_l)}]
set strip(mirror) [expr {$pitch(mirror) - min($tail_p_l, $replica_l)}]
set strip(bias)   $sd_min

# ---------------------------------------------------------------- drawing
proc grid {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# One diffusion island of fingers: nets are the strips left to right and
# gates the fingers between them, and x is the centre of the first strip, so
# that gates fall on the same pitch whatever their length. Returns each
# terminal as {net x bottom top}, where bottom and top bound its metal1.
proc island {x y pitch width length device nets gates pad_side} {
    global contact contact_end pc_gap pc_width poly_end
    set strip [expr {$pitch - $length}]
    set count [llength $gates]
    set diffusion [expr {$device in {nfet nfetlvt} ? "ndiff" : "pdiff"}]
    set contact_type [expr {$device in {nfet nfetlvt} ? "ndiffc" : "pdiffc"}]
    set top [expr {$y + $width}]
    set terminals {}

    rect $diffusion [expr {$x - $strip / 2.0}] $y [expr {$x + $count * $pitch + $strip / 2.0}] $top

    # gates and their poly contacts
    for {set i 0} {$i < $count} {incr i} {
        set x1 [expr {$x + $strip / 2.0 + $i * $pitch}]
        set x2 [expr {$x1 + $length}]
        set centre [expr {($x1 + $x2) / 2.0}]
        set pad [expr {min($pc_width, $length - 0.5)}]
        rect poly $x1 [expr {$y - $poly_end}] $x2 [expr {$top + $poly_end}]
        rect $device $x1 $y $x2 $top
        if {[lindex $pad_side $i] eq "top"} {
            set c1 [expr {$top + $pc_gap}]
            set c2 [expr {$c1 + $contact}]
        } else {
            set c2 [expr {$y - $pc_gap}]
            set c1 [expr {$c2 - $contact}]
        }
        rect li [expr {$centre - $pad / 2.0 - 0.08}] $c1 [expr {$centre + $pad / 2.0 + 0.08}] $c2
        centred polycont $centre [expr {($c1 + $c2) / 2.0}] $pad $contact
        centred viali $centre [expr {($c1 + $c2) / 2.0}] $pad $contact
        rect m1 [expr {$centre - $pad / 2.0 - 0.06}] [expr {$c1 - 0.03}] \
            [expr {$centre + $pad / 2.0 + 0.06}] [expr {$c2 + 0.03}]
        lappend terminals [list [lindex $gates $i] $centre [expr {$c1 - 0.03}] [expr {$c2 + 0.03}]]
    }

    # source and drain strips
    for {set i 0} {$i <= $count} {incr i} {
        set centre [expr {$x + $i * $pitch}]
        set c1 [expr {$y + $contact_end}]
        set c2 [expr {$top - $contact_end}]
        centred li $centre [expr {($c1 + $c2) / 2.0}] $contact [expr {$c2 - $c1 + 0.16}]
        rect $contact_type [expr {$centre - $contact / 2.0}] $c1 [expr {$centre + $contact / 2.0}] $c2
        rect viali [expr {$centre - $contact / 2.0}] $c1 [expr {$centre + $contact / 2.0}] $c2
        rect m1 [expr {$centre - 0.115}] [expr {$c1 - 0.06}] [expr {$centre + 0.115}] [expr {$c2 + 0.06}]
        lappend terminals [list [lindex $nets $i] $centre [expr {$c1 - 0.06}] [expr {$c2 + 0.06}]]
    }
    return $terminals
}

# A row of islands, each {x pitch width length device nets gates}. Terminals
# whose net is in up or down (net -> {y layer}) are strapped there on metal1.
proc row {y islands up down} {
    global track_x
    foreach item $islands {
        lassign $item x pitch width length device nets gates
        set sides {}
        foreach gate $gates {
            lappend sides [expr {[dict exists $up $gate] ? "top" : "bottom"}]
        }
        foreach terminal [island $x $y $pitch $width $length $device $nets $gates $sides] {
            lassign $terminal net centre bottom top
            if {[dict exists $up $net]} {
                lassign [dict get $up $net] level layer
                connect $net $centre $top $level $layer
            } elseif {[dict exists $down $net]} {
                lassign [dict get $down $net] level layer
                connect $net $centre $bottom $level $layer
            } else {
                error "no route for $net"
            }
        }
    }
}

# metal1 strap from a terminal to a metal2 track (one via) or a metal1 rail
proc connect {net x from level layer} {
    global strap track_x via1
    # metal1 runs 0.03 past the via, for its 0.085 end overlap
    set past [expr {$level > $from ? $via1 / 2.0 + 0.03 : -$via1 / 2.0 - 0.03}]
    rect m1 [expr {$x - $strap / 2.0}] $from [expr {$x + $strap / 2.0}] [expr {$level + $past}]
    if {$layer eq "m2"} {
        lappend track_x([grid $level],$net) $x
    }
}

# finger row of one slice, centred on x: four fingers between end dummies
# whose gate and strips are all on the rail
proc fingers_width {group} {
    global pitch strip gap_diff
    return [expr {6 * $pitch($group) + 3 * $strip($group) + 2 * $gap_diff}]
}

proc fingers {x group width length device nets gates rail} {
    global pitch strip gap_diff
    set left [expr {$x - [fingers_width $group] / 2.0 + $strip($group) / 2.0}]
    set centre [expr {$left + $pitch($group) + $strip($group) + $gap_diff}]
    set right [expr {$centre + 4 * $pitch($group) + $strip($group) + $gap_diff}]
    return [list \
        [list $left $pitch($group) $width $length $device [list $rail $rail] [list $rail]] \
        [list $centre $pitch($group) $width $length $device $nets $gates] \
        [list $right $pitch($group) $width $length $device [list $rail $rail] [list $rail]]]
}

# tracks of a channel, bottom to top, from the first centre
proc tracks {first nets} {
    global track_pitch
    set found {}
    foreach net $nets {
        dict set found $net [list $first m2]
        set first [expr {$first + $track_pitch}]
    }
    return $found
}

# ---------------------------------------------------------------- floorplan
set row_w(n1) [expr {$pair_n_w / 2.0}]
set row_w(p1) [expr {$pair_p_w / 2.0}]
set row_w(p3) [expr {$tail_p_w / 2.0}]
set row_w(p2) [expr {$replica_w / 4.0}]
set row_w(n2) [tcl::mathfunc::max {*}$bias_w(0) {*}$bias_w(1)]

set bias_step [expr {$pitch(bias) + $strip(bias) + 0.6}]
set column_width [expr {max([fingers_width pair], [fingers_width mirror], \
    3 * $bias_step - 0.6)}]
set column_gap 1.0
set column_x(0) [expr {$well_margin + $ring + $edge_gap}]
set column_x(1) [expr {$column_x(0) + $column_width + $column_gap}]
set cell_width [expr {$column_x(1) + $column_width + $edge_gap + $ring + $well_margin}]

# vertical stack: rows and the channels between them
set reach [expr {$poly_end + $channel_gap + $track_width / 2.0}]
set y_n2 [expr {$ring + $edge_gap}]
set t1   [expr {$y_n2 + $row_w(n2) + $reach}]
set y_n1 [expr {$t1 + 3 * $track_pitch + $reach}]
set t2   [expr {$y_n1 + $row_w(n1) + $reach}]
set p_ring_top [expr {$t2 + 0.5}]
set well_bottom [expr {$p_ring_top + $ring + 0.35}]
set n_ring_bottom [expr {$well_bottom + $well_margin}]
set y_p1 [expr {max($t2 + 3 * $track_pitch, $n_ring_bottom + $ring + 0.3 - $track_width / 2.0) + $reach}]
set t3   [expr {$y_p1 + $row_w(p1) + $reach}]
set y_p3 [expr {$t3 + $track_pitch + $reach}]
set t4   [expr {$y_p3 + $row_w(p3) + $reach}]
set y_p2 [expr {$t4 + 2 * $track_pitch + $reach}]
set n_ring_top [expr {$y_p2 + $row_w(p2) + $poly_end + $edge_gap}]
set well_top [expr {$n_ring_top + $ring + $well_margin}]

# ---------------------------------------------------------------- cell
# a gm_a.mag on Magic's search path would be loaded: start from nothing
load gm_a
units internal
snap internal
box values -100000 -100000 100000 100000
erase *
erase labels

set via2_at     {}
set left_ring   [expr {$ring / 2.0}]
set right_ring  [expr {$cell_width - $ring / 2.0}]
set n_left      [expr {$well_margin + $ring / 2.0}]
set n_right     [expr {$cell_width - $well_margin - $ring / 2.0}]

# ---------------------------------------------------------------- slices
foreach slice {0 1} {
    set x $column_x($slice)
    set middle [expr {$x + $column_width / 2.0}]
    lassign $bias_w($slice) w_ref w_tail w_feed
    set ibn ibn$slice
    set tn tn$slice
    set tp tp$slice
    set rp rp$slice
    set q q$slice

    # channel tracks
    set c1 [tracks $t1 [list $ibn $rp $tn vss]]
    set c2 [tracks $t2 {zm zp p n}]
    set c3 [tracks $t3 [list $tp vdda]]
    set c4 [tracks $t4 [list $q $rp p]]
    set bottom_rail [dict create vss [list [expr {$ring / 2.0}] m1]]
    set top_rail [dict create vdda [list [expr {$n_ring_top + $ring / 2.0}] m1]]

    # NMOS bias: feed M3, reference M1 and its tail M2 beside it
    set first [expr {$x + $strip(bias) / 2.0}]
    row $y_n2 [list \
        [list $first $pitch(bias) $w_feed $bias_l nfet [list $rp vss] [list $ibn]] \
        [list [expr {$first + $bias_step}] $pitch(bias) $w_ref $bias_l nfet [list $ibn vss] [list $ibn]] \
        [list [expr {$first + 2 * $bias_step}] $pitch(bias) $w_tail $bias_l nfet [list vss $tn] [list $ibn]]] \
        [dict remove $c1 vss] $bottom_rail

    # NMOS pair, ABBA
    row $y_n1 [fingers $middle pair $row_w(n1) $pair_n_l nfetlvt \
        [list zm $tn zp $tn zm] {p n n p} vss] $c2 $c1

    # PMOS pair, ABBA, aligned finger for finger with the NMOS pair
    row $y_p1 [fingers $middle pair $row_w(p1) $pair_p_l pfetlvt \
        [list zm $tp zp $tp zm] {p n n p} vdda] $c3 $c2

    # PMOS tail M5 interdigitated with its reference M4
    row $y_p3 [fingers $middle mirror $row_w(p3) $tail_p_l pfet \
        [list $q vdda $tp vdda $q] [list $rp $rp $rp $rp] vdda] $c4 $c3

    # replica of the PMOS pair on top of the reference
    row $y_p2 [fingers $middle mirror $row_w(p2) $replica_l pfetlvt \
        [list $rp $q $rp $q $rp] {p p p p} vdda] $top_rail $c4

    # metal3 risers: rp from the bias row to the mirror, p to the replica
    foreach {net from to offset} [list $rp [expr {$t1 + $track_pitch}] [expr {$t4 + $track_pitch}] 0.6 \
                                       p [expr {$t2 + 2 * $track_pitch}] [expr {$t4 + 2 * $track_pitch}] 1.6] {
        set riser [expr {$x + $offset}]
        rect m3 [expr {$riser - $m3_width / 2.0}] [expr {$from - $m3_width / 2.0}] \
            [expr {$riser + $m3_width / 2.0}] [expr {$to + $m3_width / 2.0}]
        foreach level [list $from $to] {
            lappend via2_at [list [grid $riser] [grid $level]]
            lappend track_x([grid $level],$net) $riser
        }
    }
}

# ---------------------------------------------------------------- taps
proc tap_ring {x1 y1 x2 y2 diffusion contact metal_sides} {
    global ring
    foreach {a b c d side} [list \
            $x1 $y1 $x2 [expr {$y1 + $ring}] bottom \
            $x1 [expr {$y2 - $ring}] $x2 $y2 top \
            $x1 $y1 [expr {$x1 + $ring}] $y2 left \
            [expr {$x2 - $ring}] $y1 $x2 $y2 right] {
        rect li $a $b $c $d
        rect $diffusion $a $b $c $d
        set inset 0.5
        if {$side in {bottom top}} {
            set cx1 [expr {$a + $inset}]; set cx2 [expr {$c - $inset}]
            set cy1 [expr {$b + 0.06}];   set cy2 [expr {$d - 0.06}]
        } else {
            set cx1 [expr {$a + 0.06}];   set cx2 [expr {$c - 0.06}]
            set cy1 [expr {$b + $inset}]; set cy2 [expr {$d - $inset}]
        }
        rect $contact $cx1 $cy1 $cx2 $cy2
        if {$side in $metal_sides} {
            rect viali $cx1 $cy1 $cx2 $cy2
            rect m1 $a $b $c $d
        }
    }
}

# substrate ring around the NMOS rows; its top side is crossed by straps
tap_ring 0 0 $cell_width [expr {$p_ring_top + $ring}] psubdiff psubdiffcont {bottom left right}

# nwell and its tap ring
rect nwell 0 $well_bottom $cell_width $well_top
tap_ring $well_margin $n_ring_bottom [expr {$cell_width - $well_margin}] \
    [expr {$n_ring_top + $ring}] nsubdiff nsubdiffcont {top left right}

# rails reach the side rings through the vss and vdda tracks
foreach x [list $left_ring $right_ring] {
    lappend track_x([grid [expr {$t1 + 3 * $track_pitch}]],vss) $x
}
foreach x [list $n_left $n_right] {
    lappend track_x([grid [expr {$t3 + $track_pitch}]],vdda) $x
}

# ---------------------------------------------------------------- tracks
foreach key [array names track_x] {
    lassign [split $key ,] level net
    set level [expr {$level / 200.0}]
    set xs [lsort -real $track_x($key)]
    set x1 [expr {[lindex $xs 0] - 0.2}]
    set x2 [expr {[lindex $xs end] + 0.2}]
    rect m2 $x1 [expr {$level - $track_width / 2.0}] $x2 [expr {$level + $track_width / 2.0}]
    set track_span($net) [list $x1 $x2 $level]
}
# every track point but a riser's is a via from metal1, with a metal1 pad
# 0.03 past the via, which the straps are too narrow to give
foreach key [array names track_x] {
    lassign [split $key ,] level net
    foreach x $track_x($key) {
        if {[list [grid $x] $level] ni $via2_at} {
            centred m1 $x [expr {$level / 200.0}] [expr {$via1 + 0.06}] [expr {$via1 + 0.06}]
            centred via1 $x [expr {$level / 200.0}] $via1 $via1
        }
    }
}
foreach point $via2_at {
    lassign $point x level
    centred via2 [expr {$x / 200.0}] [expr {$level / 200.0}] $via2 $via2
}

# ---------------------------------------------------------------- ports
proc port_label {name layer x y index} {
    box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $name c $layer
    port make $index
}

set index 1
foreach net {p n zp zm ibn0 ibn1} {
    lassign $track_span($net) x1 x2 level
    port_label $net m2 [expr {$x1 + 0.3}] $level $index
    incr index
}
port_label vdda m1 [expr {$cell_width / 2.0}] [expr {$n_ring_top + $ring / 2.0}] $index
incr index
port_label vss m1 [expr {$cell_width / 2.0}] [expr {$ring / 2.0}] $index

# ---------------------------------------------------------------- output
select top cell
drc catchup
puts "gm_a: [format %.2f $cell_width] x [format %.2f $well_top] um, [drc list count total] Magic DRC errors"
foreach {why boxes} [drc listall why] {
    puts "  $why: [llength $boxes], first at [lindex $boxes 0]"
}
file mkdir build/gds build/layout
gds write build/gds/gm_a.gds
# after the GDS, because a save to a path renames the cell to that path
save build/layout/gm_a
quit -noprompt
