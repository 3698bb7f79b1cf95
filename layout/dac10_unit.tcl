# VB runs along the bottom and VC along the top on metal1, VDD across on
# metal2, so that unit cells placed side by side share all three lines.
proc dac10_unit {source_w source_l source_fingers cascode_w cascode_l cascode_fingers} {
    set wf [expr {$cascode_w / $cascode_fingers}]
    if {abs($source_w / $source_fingers - $wf) > 1e-6} {
        error "source fingers ([expr {$source_w / $source_fingers}] um) and cascode fingers ($wf um) must be equally wide"
    }
    if {$source_fingers % 2 == 0} {
        error "the strip needs an odd source finger count, so that the cascode starts on node M, not $source_fingers"
    }
    set margin $hv::well_over
    set tap_x0 $margin
    set tap_x1 [expr {$tap_x0 + $hv::contact + 2 * $hv::cont_diff}]
    set strip_x0 [expr {$tap_x1 + $hv::diff_space}]
    set y0 $margin

    # DEVICES
    # Columns from the left: VDD and M in turn under the source fingers, then
    # D and M in turn under the cascode fingers.
    set lengths [lrepeat $source_fingers $source_l]
    set sides [lrepeat $source_fingers bottom]
    for {set finger 0} {$finger < $cascode_fingers} {incr finger} {
        lappend lengths $cascode_l
        lappend sides top
    }
    set strip [hv::strip $strip_x0 $y0 $wf $lengths $sides]
    set columns [dict get $strip columns]
    set width [expr {[dict get $strip x1] + $margin}]
    set y1 [expr {$y0 + $wf}]

    set tap [hv::ntap $tap_x0 $y0 $y1]

    # WELL
    hv::rect nwell 0 [expr {$y0 - $margin}] $width [expr {$y1 + $margin}]

    # GATE LINES
    lassign [hv::gate_strap $strip bottom 0 $width] vb_y0 vb_y1
    lassign [hv::gate_strap $strip top 0 $width] vc_y0 vc_y1

    set vdd_columns {}
    set m_columns {}
    set d_columns {}
    for {set index 0} {$index < [llength $columns]} {incr index} {
        set cx [lindex $columns $index]
        if {$index % 2} {
            lappend m_columns $cx
        } elseif {$index < $source_fingers} {
            lappend vdd_columns $cx
        } else {
            lappend d_columns $cx
        }
    }

    # VDD: tap and source columns on one metal2 line
    set col_y0 [dict get $strip col_y0]
    set col_y1 [dict get $strip col_y1]
    set vdd_y0 [expr {$col_y0 + 0.1}]
    set vdd_y1 [expr {$vdd_y0 + 0.6}]
    hv::rect metal2 0 $vdd_y0 $width $vdd_y1
    hv::via1 $tap $vdd_y0 $vdd_y1
    foreach cx $vdd_columns {hv::via1 $cx $vdd_y0 $vdd_y1}

    # NODE M
    set m_y1 [expr {$col_y1 - 0.1}]
    set m_y0 [expr {$m_y1 - 0.4}]
    hv::rect metal2 [expr {[lindex $m_columns 0] - 0.2}] $m_y0 [expr {[lindex $m_columns end] + 0.2}] $m_y1
    foreach cx $m_columns {hv::via1 $cx $m_y0 $m_y1}

    # OUTPUT D: drain columns on metal2 between the VDD and M lines
    set d_y0 [expr {$vdd_y1 + 0.3}]
    set d_y1 [expr {$m_y0 - 0.3}]
    if {$d_y1 - $d_y0 < 0.4} {
        error "a finger of $wf um leaves no room for the output line"
    }
    hv::rect metal2 [expr {[lindex $d_columns 0] - 0.2}] $d_y0 [expr {[lindex $d_columns end] + 0.2}] $d_y1
    foreach cx $d_columns {hv::via1 $cx $d_y0 $d_y1}

    # PORTS
    hv::pin VDD metal2 0 $vdd_y0 $width $vdd_y1 1 inout power
    hv::pin VB metal1 0 $vb_y0 $width $vb_y1 2 input signal
    hv::pin VC metal1 0 $vc_y0 $width $vc_y1 3 input signal
    set dx [lindex $d_columns 0]
    hv::pin D metal2 [expr {$dx - 0.2}] $d_y0 [expr {$dx + 0.2}] $d_y1 4 inout signal
}
