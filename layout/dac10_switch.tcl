# The OUTP device sits above the OUTN device, in an n-well of their own tied
# to B along the left side. Source columns run through both strips.
proc dac10_switch {w l fingers} {
    set wf [expr {$w / $fingers}]
    set margin $hv::well_over
    set tap_x0 $margin
    set tap_x1 [expr {$tap_x0 + $hv::contact + 2 * $hv::cont_diff}]
    set strip_x0 [expr {$tap_x1 + $hv::diff_space}]
    set lengths [lrepeat $fingers $l]
    set gap 1.2

    # DEVICES
    set n_y0 [expr {$margin + 0.2}]
    set n_y1 [expr {$n_y0 + $wf}]
    set p_y0 [expr {$n_y1 + $gap}]
    set p_y1 [expr {$p_y0 + $wf}]
    set lower [hv::strip $strip_x0 $n_y0 $wf $lengths [lrepeat $fingers bottom]]
    set upper [hv::strip $strip_x0 $p_y0 $wf $lengths [lrepeat $fingers top]]
    set columns [dict get $upper columns]
    set width [expr {[dict get $upper x1] + $margin}]
    set top [expr {$p_y1 + $margin + 0.2}]

    # WELL AND BODY TAP
    hv::rect nwell 0 0 $width $top
    set tap [hv::ntap $tap_x0 $n_y0 $p_y1]

    # GATE LINES
    set xa [expr {[lindex [dict get $upper gates] 0] - 0.2}]
    set xb [expr {[lindex [dict get $upper gates] end] + 0.2}]
    lassign [hv::gate_strap $upper top $xa $xb] sp_y0 sp_y1
    lassign [hv::gate_strap $lower bottom $xa $xb] sn_y0 sn_y1

    # COMMON SOURCE: even columns joined across the gap
    set s_y0 [expr {$n_y1 + 0.3}]
    set s_y1 [expr {$p_y0 - 0.3}]
    set half [expr {$hv::contact / 2 + $hv::m1_over}]
    set sources {}
    for {set index 0} {$index < [llength $columns]} {incr index 2} {
        set cx [lindex $columns $index]
        lappend sources $cx
        hv::rect metal1 [expr {$cx - $half}] [dict get $lower col_y1] [expr {$cx + $half}] [dict get $upper col_y0]
        hv::via1 $cx $s_y0 $s_y1
    }
    set s_x0 [expr {[lindex $sources 0] - 0.2}]
    set s_x1 [expr {[lindex $sources end] + 0.2}]
    hv::rect metal2 $s_x0 $s_y0 $s_x1 $s_y1

    # DRAINS: odd columns of each strip on a metal2 line over it
    set drains {}
    for {set index 1} {$index < [llength $columns]} {incr index 2} {
        lappend drains [lindex $columns $index]
    }
    set cx0 [lindex $drains 0]
    set cx1 [lindex $drains end]
    set outputs {}
    foreach strip [list $upper $lower] {
        set col_y0 [dict get $strip col_y0]
        set col_y1 [dict get $strip col_y1]
        set y0 [expr {($col_y0 + $col_y1) / 2.0 - 0.3}]
        set y1 [expr {$y0 + 0.6}]
        hv::rect metal2 [expr {$cx0 - 0.2}] $y0 [expr {$cx1 + 0.2}] $y1
        foreach cx $drains {hv::via1 $cx $y0 $y1}
        lappend outputs [list $y0 $y1]
    }

    # PORTS
    lassign [lindex $outputs 0] outp_y0 outp_y1
    lassign [lindex $outputs 1] outn_y0 outn_y1
    hv::pin S metal2 $s_x0 $s_y0 $s_x1 $s_y1 1 inout signal
    hv::pin SP metal1 $xa $sp_y0 $xb $sp_y1 2 input signal
    hv::pin SN metal1 $xa $sn_y0 $xb $sn_y1 3 input signal
    hv::pin OUTP metal2 [expr {$cx0 - 0.2}] $outp_y0 [expr {$cx1 + 0.2}] $outp_y1 4 inout signal
    hv::pin OUTN metal2 [expr {$cx0 - 0.2}] $outn_y0 [expr {$cx1 + 0.2}] $outn_y1 5 inout signal
    set half_tap [expr {$hv::contact / 2 + $hv::m1_over}]
    hv::pin B metal1 [expr {$tap - $half_tap}] [expr {$n_y0 + 0.5}] [expr {$tap + $half_tap}] [expr {$p_y1 - 0.5}] 6 inout signal
}
