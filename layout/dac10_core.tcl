namespace eval core {
    variable track_space 0.3    ;# between metal3 drain tracks of the channel
    variable channel_gap 0.5    ;# p-tap ring to the first track, last track to the switch row
    variable rail_w      0.6    ;# metal1 rail under the switch row that ties the switch wells to VDD
    variable ref_gap     0.86   ;# p-tap ring to the reference cells' n-well
    variable well_gap    2.0    ;# VDD n-well to the shift device's n-well on VB (NW.b1 is 1.8)
    variable shift_strip 35     ;# most fingers between two taps of the shift device (LU.a)
    variable shift_rows  6
    variable tap_space   0.6    ;# strip to tap, so that the strips' pSD does not close over a tap's ends
    variable row_gap     0.8    ;# poly to poly between the shift device's rows
    variable stripe_w    2.0    ;# metal5 VDD stripes
    variable trunk_w     3.0    ;# metal5 VDD trunks on both sides
    variable trunk_gap   2.0    ;# guard ring or spines to a trunk
    variable pin_len     1.0
}

# SWITCH PAIR GEOMETRY
# Places in dac10_switch as layout/dac10_switch.tcl draws it with the given
# fingers of wf, from its lower left: the first source and drain columns, the
# first gate, the common source band, the drain lines and the gate straps.
proc core::switch_lines {wf l fingers} {
    set n_y0 [expr {$hv::well_over + 0.2}]
    set n_y1 [expr {$n_y0 + $wf}]
    set p_y0 [expr {$n_y1 + 1.2}]
    set p_y1 [expr {$p_y0 + $wf}]
    set tap [expr {$hv::well_over + $hv::contact / 2 + $hv::cont_diff}]
    set column0 [expr {$tap + $hv::contact / 2 + $hv::cont_diff + $hv::diff_space + $hv::cont_diff + $hv::contact / 2}]
    set pitch [expr {$hv::contact + 2 * $hv::cont_gate + $l}]
    set gate [expr {$column0 + $hv::contact / 2 + $hv::cont_gate + $l / 2}]
    set last [expr {$column0 + $fingers * $pitch}]
    set width [expr {$last + $hv::contact / 2 + $hv::cont_diff + $hv::well_over}]
    set mid_p [expr {($p_y0 + $p_y1) / 2}]
    set mid_n [expr {($n_y0 + $n_y1) / 2}]
    return [dict create width $width height [expr {$p_y1 + $hv::well_over + 0.2}] \
        tap $tap source $column0 gate $gate drain [expr {$column0 + $pitch}] \
        s [list [expr {$n_y1 + 0.3}] [expr {$p_y0 - 0.3}]] \
        outp [list [expr {$mid_p - 0.3}] [expr {$mid_p + 0.3}]] \
        outn [list [expr {$mid_n - 0.3}] [expr {$mid_n + 0.3}]] \
        sp [list [expr {$p_y1 + $hv::pc_gap - $hv::m1_over}] [expr {$p_y1 + $hv::pc_gap + $hv::contact + $hv::m1_over}]] \
        sn [list [expr {$n_y0 - $hv::pc_gap - $hv::contact - $hv::m1_over}] [expr {$n_y0 - $hv::pc_gap + $hv::m1_over}]] \
        tap_y [list [expr {$n_y0 + $hv::cont_diff - $hv::m1_over}] [expr {$p_y1 - $hv::cont_diff + $hv::m1_over}]]]
}

# A square pad of metal on each listed layer and the vias between them at
# (cx, cy). The first layer gets no pad where a line already lies there.
proc core::stack {cx cy layers {half 0.2} {first_pad 1}} {
    set vias {metal1 via1 metal2 via2 metal3 via3 metal4 via4 metal5}
    foreach layer [lrange $layers [expr {$first_pad ? 0 : 1}] end] {
        hv::rect $layer [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]
    }
    for {set index 0} {$index < [llength $layers] - 1} {incr index} {
        set via [lindex $vias [expr {[lsearch $vias [lindex $layers $index]] + 1}]]
        csa::via $via $cx $cy
    }
}

# A block of vias on one layer filling the box, in rows 0.5 um apart so that
# large arrays keep the wider space of V*.b1 in that direction.
proc core::via_block {layer x0 y0 x1 y1} {
    set rows [expr {max(1, int(($y1 - $y0 - 0.1) / 0.5))}]
    set start [expr {($y0 + $y1) / 2 - ($rows - 1) * 0.25}]
    for {set row 0} {$row < $rows} {incr row} {
        csa::vias $layer $x0 $x1 [expr {$start + $row * 0.5}]
    }
}

# SHIFT DEVICE
# The level shift from VB down to IREF in rows of strips, every strip between
# two n-taps in an n-well of its own on VB. Source columns go to VB on a low
# metal2 line, drain columns and the gates to IREF on a high one and on the
# gate strap. Returns the rows' lines for the spines.
proc core::shift {x0 y0 w l fingers} {
    variable shift_strip
    variable shift_rows
    variable row_gap
    set wf 5.0
    if {abs($w / $fingers - $wf) > 1e-6} {
        error "the shift device's fingers are [expr {$w / $fingers}] um wide; the layout draws fingers of $wf um"
    }
    # Rows alike where the fingers allow, so that the strips line up from row to row
    set per_row [expr {int(ceil(double($fingers) / $shift_strip / $shift_rows))}]
    set counts {}
    for {set row 0} {$row < $shift_rows} {incr row} {
        set in_row [expr {$fingers / $shift_rows + ($row < $fingers % $shift_rows ? 1 : 0)}]
        for {set index 0} {$index < $per_row} {incr index} {
            lappend counts [expr {$in_row / $per_row + ($index < $in_row % $per_row ? 1 : 0)}]
        }
    }
    set pitch [expr {$wf + $row_gap + $hv::gate_ext + $hv::pc_gap + $hv::contact + $hv::poly_over}]
    set rows {}
    set right 0.0
    for {set row 0} {$row < $shift_rows} {incr row} {
        set y [expr {$y0 + $hv::well_over + $row * $pitch}]
        set x [expr {$x0 + $hv::well_over}]
        set taps [list [hv::ntap $x $y [expr {$y + $wf}]]]
        set sources {}
        set drains {}
        set strap_x0 {}
        for {set index 0} {$index < $per_row} {incr index} {
            set count [lindex $counts [expr {$row * $per_row + $index}]]
            set x [expr {$x + $hv::contact + 2 * $hv::cont_diff + $core::tap_space}]
            set strip [hv::strip $x $y $wf [lrepeat $count $l] [lrepeat $count top]]
            set columns [dict get $strip columns]
            for {set column 0} {$column < [llength $columns]} {incr column} {
                if {$column % 2} {lappend drains [lindex $columns $column]} else {lappend sources [lindex $columns $column]}
            }
            if {$strap_x0 eq {}} {
                set strap_x0 [expr {[lindex [dict get $strip gates] 0] - 0.2}]
            }
            set x [expr {[dict get $strip x1] + $core::tap_space}]
            lappend taps [hv::ntap $x $y [expr {$y + $wf}]]
        }
        set right [expr {max($right, $x + $hv::contact + 2 * $hv::cont_diff)}]
        set col_y0 [dict get $strip col_y0]
        set col_y1 [dict get $strip col_y1]
        set vb [list [expr {$col_y0 + 0.1}] [expr {$col_y0 + 0.7}]]
        set iref [list [expr {$col_y1 - 0.7}] [expr {$col_y1 - 0.1}]]
        foreach cx [concat $taps $sources] {hv::via1 $cx {*}$vb}
        foreach cx $drains {hv::via1 $cx {*}$iref}
        lappend rows [dict create vb $vb iref $iref strap [dict get $strip strap_top] \
            first_drain [tcl::mathfunc::min {*}$drains] last_tap [lindex $taps end] strap_x0 $strap_x0]
    }
    set x1 [expr {$right + $hv::well_over}]
    set y1 [expr {$y0 + 2 * $hv::well_over + ($shift_rows - 1) * $pitch + $wf}]
    hv::rect nwell $x0 $y0 $x1 $y1
    return [dict create rows $rows x1 $x1 y1 $y1]
}

# CORE
# The source array at the origin, its drains brought down through a channel of
# metal3 tracks to the switch row below it, and the bias above it: the
# reference cells on the array's VDD, then the shift device. VB is joined to
# the reference drains at one point only, so that no current flows in the gate
# line that the array and the reference cells share.
proc dac10_core {switch_w switch_l switch_fingers switch_pairs body reference_cells shift_w shift_l shift_fingers pitch_x pitch_y} {
    if {$body ne "vdd"} {
        error "the core's layout draws the switch bodies on VDD, not on $body"
    }
    if {$csa::drawn eq {}} {
        error "dac10_csa must be drawn before the core"
    }
    set k [llength $switch_pairs]
    dict with csa::drawn {}
    dict with ring {}
    set sw [core::switch_lines [expr {$switch_w / $switch_fingers}] $switch_l $switch_fingers]
    set sw_width [dict get $sw width]
    set sw_height [dict get $sw height]
    load dac10_core -silent
    csa::place dac10_csa 0 0

    # CHANNEL
    # One metal3 track for each source, from the top down in the order of the
    # buses across the array, so that the switch row keeps that order too.
    set order [lsort -real -index 1 [lmap source [dict keys $buses] {
        lassign [dict get $buses $source] x0 x1
        list $source [expr {($x0 + $x1) / 2}]
    }]]
    set order [lmap item $order {lindex $item 0}]
    set y [expr {-$ptap_x1 - $core::channel_gap}]
    set tracks {}
    foreach source $order {
        lassign [dict get $buses $source] x0 x1
        set track_w [expr {max(0.2, $x1 - $x0)}]
        dict set tracks $source [list [expr {$y - $track_w}] $y]
        set y [expr {$y - $track_w - $core::track_space}]
    }
    set row_top [expr {$y + $core::track_space - $core::channel_gap}]
    set row_y [expr {$row_top - $sw_height}]

    # SWITCH ROW
    set count [tcl::mathop::+ {*}$switch_pairs]
    set row_x0 [expr {round(($width - $count * $sw_width) / 2 / $hv::grid) * $hv::grid}]
    set x $row_x0
    set groups {}
    foreach source $order {
        set cells {}
        for {set pair 0} {$pair < [lindex $switch_pairs $source]} {incr pair} {
            csa::place dac10_switch $x $row_y
            lappend cells $x
            set x [expr {$x + $sw_width}]
        }
        dict set groups $source $cells
    }
    set row_x1 $x
    set hs [expr {$hv::via / 2 + 0.05}]
    lassign [dict get $sw sp] sp_y0 sp_y1
    lassign [dict get $sw sn] sn_y0 sn_y1
    lassign [dict get $sw s] s_y0 s_y1
    set rail_y1 [expr {$row_y - 0.5}]
    set rail_y0 [expr {$rail_y1 - $core::rail_w}]
    set bottom [expr {$rail_y0 - 1.5}]
    set pins {}
    foreach source $order {
        set cells [dict get $groups $source]
        set first [lindex $cells 0]
        set last [lindex $cells end]

        # Drains: the bus down to its track, a metal2 drop from the track to each pair
        lassign [dict get $buses $source] bx0 bx1
        lassign [dict get $tracks $source] ty0 ty1
        set ty [expr {($ty0 + $ty1) / 2}]
        hv::rect metal4 $bx0 [expr {$ty0 - 0.1}] $bx1 [expr {-$ptap_x1}]
        core::via_block via3 $bx0 $ty0 $bx1 $ty1
        set xs [list [expr {$bx0 - 0.15}] [expr {$bx1 + 0.15}]]
        foreach cell $cells {
            set cx [expr {$cell + [dict get $sw source]}]
            hv::rect metal2 [expr {$cx - 0.2}] [expr {$row_y + $s_y0}] [expr {$cx + 0.2}] [expr {$ty + $hs}]
            csa::via via2 $cx $ty
            lappend xs [expr {$cx - $hs}] [expr {$cx + $hs}]
        }
        hv::rect metal3 [tcl::mathfunc::min {*}$xs] $ty0 [tcl::mathfunc::max {*}$xs] $ty1

        # Gates: the straps of a source's pairs joined, each brought down on metal4
        set strap_x1 [expr {$last + $sw_width - 0.13}]
        hv::rect metal1 [expr {$first + [dict get $sw gate] - 0.2}] [expr {$row_y + $sp_y0}] $strap_x1 [expr {$row_y + $sp_y1}]
        hv::rect metal1 [expr {$first + [dict get $sw gate] - 0.2}] [expr {$row_y + $sn_y0}] $strap_x1 [expr {$row_y + $sn_y1}]
        set sp_x [expr {$first + $sw_width - 0.28}]
        set sn_x [expr {$sp_x - 0.6}]
        set cy [expr {$row_y + ($sp_y0 + $sp_y1) / 2}]
        core::stack $sp_x $cy {metal1 metal2 metal3 metal4} 0.2 0
        hv::rect metal4 [expr {$sp_x - 0.1}] $bottom [expr {$sp_x + 0.1}] $cy
        set cy [expr {$row_y + ($sn_y0 + $sn_y1) / 2}]
        core::stack $sn_x $cy {metal1 metal2 metal3 metal4} 0.2 0
        hv::rect metal4 [expr {$sn_x - 0.1}] $bottom [expr {$sn_x + 0.1}] $cy
        lappend pins [list "SP\[$source\]" [expr {4 + $k - 1 - $source}] $sp_x]
        lappend pins [list "SN\[$source\]" [expr {4 + 2 * $k - 1 - $source}] $sn_x]

        # Wells: the first pair's tap down to the rail; the rest share its n-well
        set tx [expr {$first + [dict get $sw tap]}]
        lassign [dict get $sw tap_y] tap_y0 tap_y1
        hv::rect metal1 [expr {$tx - 0.13}] $rail_y0 [expr {$tx + 0.13}] [expr {$row_y + $tap_y0 + 0.5}]
    }

    # Outputs on metal3 across the row
    set out_x0 [expr {$row_x0 - 1.0}]
    set out_x1 [expr {$row_x1 + 1.0}]
    foreach line {outp outn} {
        lassign [dict get $sw $line] y0 y1
        set cy [expr {$row_y + ($y0 + $y1) / 2}]
        hv::rect metal3 $out_x0 [expr {$cy - 0.5}] $out_x1 [expr {$cy + 0.5}]
        foreach source $order {
            foreach cell [dict get $groups $source] {
                csa::via via2 [expr {$cell + [dict get $sw drain]}] $cy
            }
        }
        set $line [list [expr {$cy - 0.5}] [expr {$cy + 0.5}]]
    }

    # BIAS: REFERENCE CELLS
    set lines [csa::lines $wf]
    set ref_rows [expr {int(ceil(double($reference_cells) / round($width / $pitch_x)))}]
    set ref_columns [expr {int(ceil(double($reference_cells) / $ref_rows))}]
    set ref_y0 [expr {$height + $ptap_x1 + $core::ref_gap}]
    set ref_width [expr {$ref_columns * $pitch_x}]
    lassign [dict get $lines vb] vb_y0 vb_y1
    lassign [dict get $lines vc] vc_y0 vc_y1
    lassign [dict get $lines vdd] vdd_y0 vdd_y1
    set gate_x0 [expr {-$spine_x1}]
    set gate_x1 [expr {-$spine_x0}]
    set d_spine [list [expr {$gate_x0 - 1.3}] [expr {$gate_x0 - 0.5}]]
    set iref_x0 [expr {$ref_width + $spine_x0}]
    set iref_x1 [expr {$ref_width + $spine_x1}]
    set d_track [list 1.95 2.35]
    set placed 0
    for {set row 0} {$row < $ref_rows} {incr row} {
        set y [expr {$ref_y0 + $row * $pitch_y}]
        set in_row [expr {min($ref_columns, $reference_cells - $placed)}]
        for {set column 0} {$column < $in_row} {incr column} {
            csa::place dac10_unit [expr {$column * $pitch_x}] $y
            csa::via via2 [expr {$column * $pitch_x + $unit_d}] [expr {$y + 2.15}]
            csa::via via2 [expr {$column * $pitch_x + 0.3}] [expr {$y + ($vdd_y0 + $vdd_y1) / 2}]
        }
        incr placed $in_row
        set ref_x1 [expr {$in_row * $pitch_x}]
        csa::bridge vb $lines $y $gate_x0 $csa::via_in {} $csa::via_in
        csa::bridge vc $lines $y [expr {$ref_x1 - $csa::via_in}] $iref_x1 [expr {$ref_x1 - $csa::via_in}] {}
        hv::rect metal3 [lindex $d_spine 0] [expr {$y + 1.95}] [expr {$ref_x1 - $pitch_x + $unit_d + 0.15}] [expr {$y + 2.35}]
        hv::rect metal3 0 [expr {$y + $vdd_y0}] $ref_x1 [expr {$y + $vdd_y1}]
    }
    set ref_y1 [expr {$ref_y0 + $ref_rows * $pitch_y}]
    set ref_straps {}
    for {set column 2} {$column < $ref_columns} {incr column 4} {
        set x [expr {$column * $pitch_x - $csa::strap_w / 2}]
        lappend ref_straps [list $x [expr {$x + $csa::strap_w}]]
        hv::rect metal4 $x $ref_y0 [expr {$x + $csa::strap_w}] $ref_y1
        for {set row 0} {$row < $ref_rows} {incr row} {
            csa::vias via3 $x [expr {$x + $csa::strap_w}] [expr {$ref_y0 + $row * $pitch_y + ($vdd_y0 + $vdd_y1) / 2}]
        }
    }

    # Gate line VB from the array's spine up past the reference rows, joined to
    # the reference drains at its top end only
    set join_y [expr {$ref_y1 - $pitch_y + 3.4}]
    hv::rect metal2 $gate_x0 $height $gate_x1 [expr {$join_y + 0.2}]
    hv::rect metal2 [lindex $d_spine 0] [expr {$join_y - 0.2}] $gate_x1 [expr {$join_y + 0.2}]
    csa::via via2 [expr {[lindex $d_spine 0] + 0.4}] $join_y
    box [hv::f $gate_x0] [hv::f [expr {$height + 0.5}]] [hv::f $gate_x1] [hv::f [expr {$height + 1.5}]]
    label VB c metal2

    # Cascode gate line: the array's spine over to the reference rows' spine
    set jog_y [expr {$height + $ptap_x1 + 0.2}]
    hv::rect metal2 [expr {$width + $spine_x0}] $height [expr {$width + $spine_x1}] [expr {$jog_y + 0.4}]
    hv::rect metal2 $iref_x0 $jog_y [expr {$width + $spine_x1}] [expr {$jog_y + 0.4}]

    # BIAS: SHIFT DEVICE
    set shift_y0 [expr {$ref_y1 + $core::well_gap}]
    set shift [core::shift 0 $shift_y0 $shift_w $shift_l $shift_fingers]
    set ms_spine_x0 [expr {max($iref_x0, [dict get $shift x1] + 0.3)}]
    set ms_spine_x1 [expr {$ms_spine_x0 + 0.5}]
    foreach row [dict get $shift rows] {
        lassign [dict get $row vb] y0 y1
        hv::rect metal2 [lindex $d_spine 0] $y0 [expr {[dict get $row last_tap] + 0.2}] $y1
        csa::via via2 [expr {[lindex $d_spine 0] + 0.4}] [expr {($y0 + $y1) / 2}]
        lassign [dict get $row iref] y0 y1
        hv::rect metal2 [expr {[dict get $row first_drain] - 0.2}] $y0 $ms_spine_x1 $y1
        lassign [dict get $row strap] y0 y1
        hv::rect metal1 [dict get $row strap_x0] $y0 [expr {$ms_spine_x1}] $y1
        hv::via1 [expr {($ms_spine_x0 + $ms_spine_x1) / 2}] $y0 $y1
    }
    set shift_y1 [dict get $shift y1]
    set last_vb [lindex [dict get [lindex [dict get $shift rows] end] vb] 1]
    hv::rect metal3 [lindex $d_spine 0] [expr {$ref_y0 + 1.95}] [lindex $d_spine 1] $last_vb
    hv::rect metal2 $iref_x0 $jog_y $iref_x1 [expr {$shift_y0 - 0.6}]
    hv::rect metal2 $iref_x0 [expr {$shift_y0 - 1.0}] $ms_spine_x1 [expr {$shift_y0 - 0.6}]
    hv::rect metal2 $ms_spine_x0 [expr {$shift_y0 - 1.0}] $ms_spine_x1 $shift_y1

    # VDD GRID
    # Metal5 stripes over every row of the array and of the reference cells,
    # each landing on every metal4 strap under it, between two trunks.
    set trunk_l1 [expr {-$ptap_x1 - $core::trunk_gap}]
    set trunk_l0 [expr {$trunk_l1 - $core::trunk_w}]
    set trunk_r0 [expr {max($width + $ptap_x1, $ms_spine_x1) + $core::trunk_gap}]
    set trunk_r1 [expr {$trunk_r0 + $core::trunk_w}]
    set stripes {}
    for {set row 0} {$row < $height / $pitch_y - 0.5} {incr row} {
        lappend stripes [list [expr {$row * $pitch_y + $pitch_y / 2}] $straps]
    }
    for {set row 0} {$row < $ref_rows} {incr row} {
        lappend stripes [list [expr {$ref_y0 + $row * $pitch_y + $pitch_y / 2}] $ref_straps]
    }
    foreach stripe $stripes {
        lassign $stripe cy under
        set y0 [expr {$cy - $core::stripe_w / 2}]
        set y1 [expr {$cy + $core::stripe_w / 2}]
        hv::rect metal5 $trunk_l0 $y0 $trunk_r1 $y1
        foreach strap $under {
            lassign $strap x0 x1
            core::via_block via4 $x0 [expr {$y0 + 0.1}] $x1 [expr {$y1 - 0.1}]
        }
    }
    hv::rect metal5 $trunk_l0 $bottom $trunk_l1 $ref_y1
    hv::rect metal5 $trunk_r0 $bottom $trunk_r1 $ref_y1

    # The switch wells' rail, tied to the left trunk
    set rail_x [expr {($trunk_l0 + $trunk_l1) / 2}]
    hv::rect metal1 [expr {$rail_x - 0.3}] $rail_y0 [expr {$row_x1}] $rail_y1
    core::stack $rail_x [expr {($rail_y0 + $rail_y1) / 2}] {metal1 metal2 metal3 metal4 metal5} 0.3

    # PORTS
    hv::pin VDD metal5 $trunk_l0 $bottom $trunk_l1 [expr {$bottom + $core::pin_len}] 1 inout power
    set vss_x0 [expr {$width + $ptap_x0 + ($ptap_x1 - $ptap_x0 - $hv::contact) / 2 - $hv::m1_over}]
    set vss_x1 [expr {$width + $ptap_x1 - ($ptap_x1 - $ptap_x0 - $hv::contact) / 2 + $hv::m1_over}]
    hv::rect metal1 $vss_x0 0 $vss_x1 $height
    hv::pin VSS metal1 $vss_x0 0 $vss_x1 $core::pin_len 2 inout ground
    hv::pin IREF metal2 $ms_spine_x0 [expr {$shift_y1 - $core::pin_len}] $ms_spine_x1 $shift_y1 3 input signal
    foreach pin $pins {
        lassign $pin name index cx
        hv::pin $name metal4 [expr {$cx - 0.1}] $bottom [expr {$cx + 0.1}] [expr {$bottom + $core::pin_len}] $index input signal
    }
    lassign $outp y0 y1
    hv::pin OUTP metal3 $out_x0 $y0 [expr {$out_x0 + $core::pin_len}] $y1 [expr {4 + 2 * $k}] inout signal
    lassign $outn y0 y1
    hv::pin OUTN metal3 [expr {$out_x1 - $core::pin_len}] $y0 $out_x1 $y1 [expr {5 + 2 * $k}] inout signal
    puts "layout: dac10_core switch row of $count pairs in the order of sources $order"
    puts "layout: dac10_core reference cells in $ref_rows rows of $ref_columns, shift device in $core::shift_rows rows"
}
