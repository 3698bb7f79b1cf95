# sizes in um
namespace eval hv {
    variable sd_end     0.34   ;# outer source/drain: Cnt.c 0.07 + contact 0.16 + Cnt.f 0.11
    variable sd_inner   0.38   ;# source/drain between gates: 0.11 + 0.16 + 0.11
    variable contact    0.16
    variable cont_diff  0.07   ;# diffusion around a contact (Cnt.c)
    variable cont_gate  0.11   ;# contact to gate (Cnt.f)
    variable m1_over    0.05   ;# metal1 past a contact (M1.c1)
    variable gate_ext   0.18   ;# poly past diffusion (Gat.c)
    variable pc_gap     0.22   ;# diffusion edge to poly contact, keeps the gate strap 0.18 off the columns
    variable poly_over  0.07   ;# poly around a poly contact
    variable well_over  0.62   ;# n-well around thick-oxide diffusion (NW.c1, NW.e1)
    variable diff_space 0.21   ;# Act.b
    variable ring_gap   0.3    ;# the array's dummy cells to its n-tap ring's diffusion
    variable ring_w     0.5    ;# the array's n-tap and p-tap rings
    variable ring_well  0.62   ;# n-well past the n-tap ring, and n-well to the p-tap ring (NW.f1)
    variable tgo_over   0.27   ;# thick gate oxide that Magic writes past hv diffusion (TGO.a)
    variable via        0.20
    variable grid       0.005  ;# drawing grid
}

proc hv::f {value} {
    return [format %.3fum $value]
}

proc hv::rect {layer x1 y1 x2 y2} {
    box [f $x1] [f $y1] [f $x2] [f $y2]
    paint $layer
}

proc hv::pin {name layer x1 y1 x2 y2 index class use} {
    box [f $x1] [f $y1] [f $x2] [f $y2]
    label $name c $layer
    port make $index
    port class $class
    port use $use
}

# Strip of diffusion with vertical gates of the given lengths, its lower left
# corner at (x0, y0) and width wf. Gate contacts go on the side named by each
# entry of sides (top or bottom). Returns a dict with the centre x of every
# source/drain column (columns), the centre x of every gate (gates), the
# strip's right edge (x1) and the metal1 extent of the columns (col_y0, col_y1).
proc hv::strip {x0 y0 wf lengths sides} {
    variable sd_end
    variable sd_inner
    variable contact
    variable cont_diff
    variable cont_gate
    variable m1_over
    variable gate_ext
    variable pc_gap
    variable poly_over
    variable grid

    set y1 [expr {$y0 + $wf}]
    set count [llength $lengths]
    set x1 [expr {$x0 + 2 * $sd_end + ($count - 1) * $sd_inner}]
    foreach length $lengths {set x1 [expr {$x1 + $length}]}
    rect hvpdiff $x0 $y0 $x1 $y1

    # SOURCE AND DRAIN COLUMNS
    set columns {}
    set x [expr {$x0 + $cont_diff}]
    set gates {}
    for {set index 0} {$index <= $count} {incr index} {
        set cx [expr {$x + $contact / 2.0}]
        lappend columns $cx
        rect hvpdc [expr {$cx - $contact / 2}] [expr {$y0 + $cont_diff}] \
            [expr {$cx + $contact / 2}] [expr {$y1 - $cont_diff}]
        rect metal1 [expr {$cx - $contact / 2 - $m1_over}] [expr {$y0 + $cont_diff - $m1_over}] \
            [expr {$cx + $contact / 2 + $m1_over}] [expr {$y1 - $cont_diff + $m1_over}]
        if {$index == $count} break
        set gx [expr {$x + $contact + $cont_gate}]
        set length [lindex $lengths $index]
        lappend gates [expr {$gx + $length / 2.0}]
        set x [expr {$gx + $length + $cont_gate}]
    }

    # GATES
    set pc_half [expr {$contact / 2.0}]
    foreach gc $gates length $lengths side $sides {
        set half [expr {$length / 2.0}]
        set pad [expr {max($half, $pc_half + $poly_over)}]
        if {$side eq "top"} {
            set pc_y0 [expr {$y1 + $pc_gap}]
            rect poly [expr {$gc - $half}] [expr {$y0 - $gate_ext}] [expr {$gc + $half}] $pc_y0
            rect poly [expr {$gc - $pad}] $pc_y0 [expr {$gc + $pad}] [expr {$pc_y0 + $contact + $poly_over}]
        } else {
            set pc_y0 [expr {$y0 - $pc_gap - $contact}]
            rect poly [expr {$gc - $half}] [expr {$pc_y0 + $contact}] [expr {$gc + $half}] [expr {$y1 + $gate_ext}]
            rect poly [expr {$gc - $pad}] [expr {$pc_y0 - $poly_over}] [expr {$gc + $pad}] [expr {$pc_y0 + $contact}]
        }
        rect hvpfet [expr {$gc - $half}] $y0 [expr {$gc + $half}] $y1
        # A gate of odd length in grid steps has its centre off the grid; the contact
        # goes on the grid, or Magic may round it below the cut size and drop it.
        set pc_x0 [expr {round(($gc - $pc_half) / $grid) * $grid}]
        rect pc $pc_x0 $pc_y0 [expr {$pc_x0 + $contact}] [expr {$pc_y0 + $contact}]
    }

    return [dict create columns $columns gates $gates x1 $x1 \
        col_y0 [expr {$y0 + $cont_diff - $m1_over}] col_y1 [expr {$y1 - $cont_diff + $m1_over}] \
        strap_top [list [expr {$y1 + $pc_gap - $m1_over}] [expr {$y1 + $pc_gap + $contact + $m1_over}]] \
        strap_bottom [list [expr {$y0 - $pc_gap - $contact - $m1_over}] [expr {$y0 - $pc_gap + $m1_over}]]]
}

# Metal1 strap over the gate contacts of the listed gates, from xa to xb.
proc hv::gate_strap {geometry side xa xb} {
    lassign [dict get $geometry strap_$side] ya yb
    rect metal1 $xa $ya $xb $yb
    return [list $ya $yb]
}

# Via1 on a metal1 column at centre x, between ya and yb on metal2.
proc hv::via1 {cx ya yb} {
    variable via
    set cy [expr {($ya + $yb) / 2.0}]
    rect via1 [expr {$cx - $via / 2}] [expr {$cy - $via / 2}] [expr {$cx + $via / 2}] [expr {$cy + $via / 2}]
}

# N-tap column inside the n-well: hvnsd with a contact column and metal1.
proc hv::ntap {x0 y0 y1} {
    variable contact
    variable cont_diff
    variable m1_over
    set x1 [expr {$x0 + $contact + 2 * $cont_diff}]
    rect hvnsd $x0 $y0 $x1 $y1
    set cx [expr {($x0 + $x1) / 2.0}]
    rect hvnsc [expr {$cx - $contact / 2}] [expr {$y0 + $cont_diff}] [expr {$cx + $contact / 2}] [expr {$y1 - $cont_diff}]
    rect metal1 [expr {$cx - $contact / 2 - $m1_over}] [expr {$y0 + $cont_diff - $m1_over}] \
        [expr {$cx + $contact / 2 + $m1_over}] [expr {$y1 - $cont_diff + $m1_over}]
    return $cx
}
