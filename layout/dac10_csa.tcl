namespace eval csa {
    variable track_y0    1.74   ;# centre of drain track 0, 0.3 above the metal3 VDD line
    variable track_pitch 0.41   ;# metal3 width 0.2 and space 0.21
    variable tracks      8      ;# track 0 holds the stacks' via pads, tracks 1 to 7 the cell sources
    variable bus_space   0.3    ;# between metal4 lines, past the wide-line space M4.e
    variable bus_ma_um   0.5    ;# most drain current per um of metal4 bus width
    variable strap_w     1.6    ;# metal4 VDD straps
    variable strap_every 4      ;# slots between VDD straps
    variable spine_w     0.5    ;# metal2 VB and VC spines over the n-tap ring
    variable via_in      0.2    ;# centre of a bridge's via1 inside the used cell next to it
    variable drawn       {}     ;# the drawn array's size, buses, straps and ring, for the core
}

# Lines of a row of height wf + 2 well_over, as dac10_unit draws them.
proc csa::lines {wf} {
    set y0 $hv::well_over
    set y1 [expr {$y0 + $wf}]
    set col_y0 [expr {$y0 + $hv::cont_diff - $hv::m1_over}]
    set col_y1 [expr {$y1 - $hv::cont_diff + $hv::m1_over}]
    set vdd_y0 [expr {$col_y0 + 0.1}]
    set vdd_y1 [expr {$vdd_y0 + 0.6}]
    set m_y1 [expr {$col_y1 - 0.1}]
    set m_y0 [expr {$m_y1 - 0.4}]
    return [dict create \
        vb [list [expr {$y0 - $hv::pc_gap - $hv::contact - $hv::m1_over}] [expr {$y0 - $hv::pc_gap + $hv::m1_over}]] \
        vc [list [expr {$y1 + $hv::pc_gap - $hv::m1_over}] [expr {$y1 + $hv::pc_gap + $hv::contact + $hv::m1_over}]] \
        vdd [list $vdd_y0 $vdd_y1] \
        d [list [expr {$vdd_y1 + 0.3}] [expr {$m_y0 - 0.3}]] \
        columns [list $col_y0 $col_y1] \
        height [expr {$y1 + $hv::well_over}]]
}

# Strip of the unit cell's devices from the tap on the left: the tap column, then
# the source gates and the cascode. Returns the strip's dict and the tap's centre.
proc csa::strip {lengths sides wf} {
    set tap_x0 $hv::well_over
    set tap_x1 [expr {$tap_x0 + $hv::contact + 2 * $hv::cont_diff}]
    set strip [hv::strip [expr {$tap_x1 + $hv::diff_space}] $hv::well_over $wf $lengths $sides]
    set tap [hv::ntap $tap_x0 $hv::well_over [expr {$hv::well_over + $wf}]]
    return [list $strip $tap]
}

# CELLS

# A stack of n source devices in series under one cascode, padded with n-well
# and lines to a whole number of slots. Only VDD, VB, VC and D leave it.
proc dac10_stack {n source_l cascode_l wf slots pitch} {
    set lines [csa::lines $wf]
    lassign [csa::strip [concat [lrepeat $n $source_l] [list $cascode_l]] \
        [concat [lrepeat $n bottom] [list top]] $wf] strip tap
    set columns [dict get $strip columns]
    set natural [expr {[dict get $strip x1] + $hv::well_over}]
    set width [expr {$slots * $pitch}]
    if {$natural > $width + 1e-6} {
        error "a stack of $n is $natural um wide, more than its $slots slots of $pitch um"
    }
    set height [dict get $lines height]
    hv::rect nwell 0 0 $width $height
    hv::gate_strap $strip bottom 0 $width
    hv::gate_strap $strip top 0 $width

    lassign [dict get $lines vdd] vdd_y0 vdd_y1
    hv::rect metal2 0 $vdd_y0 $width $vdd_y1
    hv::via1 $tap $vdd_y0 $vdd_y1
    hv::via1 [lindex $columns 0] $vdd_y0 $vdd_y1

    lassign [dict get $lines d] d_y0 d_y1
    set dx [lindex $columns end]
    hv::rect metal2 [expr {$dx - 0.2}] $d_y0 [expr {$dx + 0.2}] $d_y1
    hv::via1 $dx $d_y0 $d_y1

    hv::pin VDD metal2 0 $vdd_y0 $width $vdd_y1 1 inout power
    lassign [dict get $lines vb] y0 y1
    hv::pin VB metal1 0 $y0 $width $y1 2 input signal
    lassign [dict get $lines vc] y0 y1
    hv::pin VC metal1 0 $y0 $width $y1 3 input signal
    hv::pin D metal2 [expr {$dx - 0.2}] $d_y0 [expr {$dx + 0.2}] $d_y1 4 inout signal
    return $dx
}

# The unit cell's devices with every terminal on VDD: the gates are off, and
# both devices are shorted dummies. Its gate straps stop short of its sides, so
# that a row's VB and VC pass over it on metal2.
proc dac10_dummy {source_l cascode_l wf} {
    set lines [csa::lines $wf]
    lassign [csa::strip [list $source_l $cascode_l] {bottom top} $wf] strip tap
    set columns [dict get $strip columns]
    set width [expr {[dict get $strip x1] + $hv::well_over}]
    hv::rect nwell 0 0 $width [dict get $lines height]
    set inset 0.3
    lassign [hv::gate_strap $strip bottom $inset [expr {$width - $inset}]] vb_y0 vb_y1
    lassign [hv::gate_strap $strip top $inset [expr {$width - $inset}]] vc_y0 vc_y1

    lassign [dict get $lines vdd] vdd_y0 vdd_y1
    hv::rect metal2 0 $vdd_y0 $width $vdd_y1
    hv::via1 $tap $vdd_y0 $vdd_y1
    foreach cx $columns {hv::via1 $cx $vdd_y0 $vdd_y1}

    # GATES TO VDD: the source gate through the VDD column, the cascode's through the drain column
    lassign [dict get $lines columns] col_y0 col_y1
    set half [expr {$hv::contact / 2 + $hv::m1_over}]
    set cx [lindex $columns 0]
    hv::rect metal1 [expr {$cx - $half}] $vb_y1 [expr {$cx + $half}] $col_y0
    set cx [lindex $columns end]
    hv::rect metal1 [expr {$cx - $half}] $col_y1 [expr {$cx + $half}] $vc_y0

    hv::pin VDD metal2 0 $vdd_y0 $width $vdd_y1 1 inout power
    return [lindex $columns end]
}

# ARRAY

# The array from the placement that dacres views writes. Every slot is a unit
# cell, a dummy or part of a stack strip, all of one height and sharing the unit
# cell's lines: VB along the bottom and VC along the top on metal1, VDD across on
# metal2. Drains leave each row on metal3 tracks and run down to the bottom edge
# on metal4 buses.
proc dac10_csa {rows columns pitch_x pitch_y placement source_l cascode_l wf currents} {
    set lines [csa::lines $wf]
    if {abs([dict get $lines height] - $pitch_y) > 1e-6} {
        error "the placement's row pitch $pitch_y um is not the cell height [dict get $lines height] um"
    }
    if {[llength $placement] != $rows} {
        error "the placement has [llength $placement] rows, not $rows"
    }
    set width [expr {$columns * $pitch_x}]
    set height [expr {$rows * $pitch_y}]
    # SUBCELLS
    # The dummy's strip is the unit cell's, so its drain column is the unit cell's too.
    set unit_d [csa::make dac10_dummy [list dac10_dummy $source_l $cascode_l $wf]]
    set stacks {}
    foreach items $placement {
        foreach item $items {
            lassign $item kind source slots devices
            if {$kind eq "stack" && ![dict exists $stacks $devices]} {
                dict set stacks $devices [csa::make dac10_stack$devices \
                    [list dac10_stack $devices $source_l $cascode_l $wf $slots $pitch_x]]
            }
        }
    }
    load dac10_csa -silent

    # CELLS
    set rowdata {}
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $pitch_y}]
        set column 0
        set items {}
        foreach item [lindex $placement $row] {
            lassign $item kind source slots devices
            set x [expr {$column * $pitch_x}]
            set x1 [expr {$x + $slots * $pitch_x}]
            switch -- $kind {
                cell {
                    csa::place dac10_unit $x $y
                    lappend items [list cell $source $x $x1 [expr {$x + $unit_d}]]
                }
                dummy {
                    csa::place dac10_dummy $x $y
                    lappend items [list dummy -1 $x $x1 {}]
                }
                stack {
                    csa::place dac10_stack$devices $x $y
                    lappend items [list stack $source $x $x1 [expr {$x + [dict get $stacks $devices]}]]
                }
                default {
                    error "row $row: unknown item kind $kind"
                }
            }
            incr column $slots
        }
        if {$column != $columns} {
            error "row $row of the placement fills $column slots, not $columns"
        }
        lappend rowdata $items
    }
    set ring [csa::ring_sizes]
    dict with ring {}

    # VB AND VC ACROSS EVERY ROW
    for {set row 0} {$row < $rows} {incr row} {
        csa::bridges [lindex $rowdata $row] [expr {$row * $pitch_y}] $lines $width $spine_x1
    }
    hv::rect metal2 [expr {-$spine_x1}] 0 [expr {-$spine_x0}] $height
    hv::rect metal2 [expr {$width + $spine_x0}] 0 [expr {$width + $spine_x1}] $height

    # DRAINS
    set buses [csa::buses $rowdata $currents $width]
    set bus_top {}
    for {set row 0} {$row < $rows} {incr row} {
        csa::tracks_of_row [lindex $rowdata $row] $row [expr {$row * $pitch_y}] $lines $buses bus_top
    }
    set bus_bottom [expr {-$ptap_x1}]
    foreach source [lsort -integer [dict keys $buses]] {
        lassign [dict get $buses $source] x0 x1
        hv::rect metal4 $x0 $bus_bottom $x1 [dict get $bus_top $source]
        hv::pin "D\[$source\]" metal4 $x0 $bus_bottom $x1 [expr {$bus_bottom + 1.0}] [expr {10 + $source}] inout signal
    }

    # VDD MESH
    set straps [csa::straps $buses $width $columns $pitch_x]
    lassign [dict get $lines vdd] vdd_y0 vdd_y1
    for {set row 0} {$row < $rows} {incr row} {
        set cy [expr {$row * $pitch_y + ($vdd_y0 + $vdd_y1) / 2}]
        hv::rect metal3 0 [expr {$row * $pitch_y + $vdd_y0}] $width [expr {$row * $pitch_y + $vdd_y1}]
        for {set column 0} {$column < $columns} {incr column} {
            csa::via via2 [expr {$column * $pitch_x + 0.3}] $cy
        }
        foreach strap $straps {
            csa::vias via3 {*}$strap $cy
        }
    }
    # Each strap ties the n-tap ring to VDD where it crosses it.
    set ring_y [expr {($ntap_x0 + $ntap_x1) / 2}]
    foreach strap $straps {
        lassign $strap x0 x1
        hv::rect metal4 $x0 [expr {-$ntap_x1}] $x1 [expr {$height + $ntap_x1}]
        foreach cy [list [expr {-$ring_y}] [expr {$height + $ring_y}]] {
            hv::rect metal2 $x0 [expr {$cy - 0.2}] $x1 [expr {$cy + 0.2}]
            hv::rect metal3 $x0 [expr {$cy - 0.2}] $x1 [expr {$cy + 0.2}]
            foreach layer {via1 via2 via3} {csa::vias $layer $x0 $x1 $cy}
        }
    }

    # GUARD RING
    hv::rect nwell [expr {-$well_x}] [expr {-$well_x}] [expr {$width + $well_x}] [expr {$height + $well_x}]
    csa::ring hvnsd hvnsc $ntap_x0 $ntap_x1 $width $height
    set vss [csa::ring hvpsd hvpsc $ptap_x0 $ptap_x1 $width $height]

    # PORTS
    lassign [lindex $straps 0] x0 x1
    hv::pin VDD metal4 $x0 0 $x1 $height 1 inout power
    hv::pin VB metal2 [expr {-$spine_x1}] 0 [expr {-$spine_x0}] $height 2 input signal
    hv::pin VC metal2 [expr {$width + $spine_x0}] 0 [expr {$width + $spine_x1}] $height 3 input signal
    hv::pin VSS metal1 {*}$vss 4 inout ground
    set widths {}
    foreach source [lsort -integer [dict keys $buses]] {
        lassign [dict get $buses $source] x0 x1
        lappend widths [format %.2f [expr {$x1 - $x0}]]
    }
    set csa::drawn [dict create width $width height $height buses $buses straps $straps ring $ring unit_d $unit_d wf $wf]
    puts "layout: dac10_csa drain buses of sources [lsort -integer [dict keys $buses]], $widths um wide"
    puts "layout: dac10_csa has [llength $straps] VDD straps of $csa::strap_w um on metal4"
}

# Draws a cell by running body in it, and saves it beside the others.
proc csa::make {cell body} {
    load $cell -silent
    set result [uplevel 1 $body]
    set root [pwd]
    cd $root/build/mag
    save $cell.mag
    cd $root
    return $result
}

proc csa::place {cell x y} {
    getcell $cell child 0 0 parent [hv::f $x] [hv::f $y]
}

# Distances of the guard ring's bands outside the dummy cells, on every side.
# The sizer's area estimate reads the same sizes from devices.tcl.
proc csa::ring_sizes {} {
    variable spine_w
    set ntap_x0 $hv::ring_gap
    set ntap_x1 [expr {$ntap_x0 + $hv::ring_w}]
    set well_x [expr {$ntap_x1 + $hv::ring_well}]
    set ptap_x0 [expr {$well_x + $hv::ring_well}]
    set ptap_x1 [expr {$ptap_x0 + $hv::ring_w}]
    # The spines lie over the n-tap ring's metal1, 0.21 um clear of the cells' metal2.
    set spine_x0 0.21
    set spine_x1 [expr {$spine_x0 + $spine_w}]
    return [dict create ntap_x0 $ntap_x0 ntap_x1 $ntap_x1 well_x $well_x ptap_x0 $ptap_x0 ptap_x1 $ptap_x1 \
        spine_x0 $spine_x0 spine_x1 $spine_x1]
}

# A closed band of tap diffusion from d0 to d1 outside the box (0, 0, width,
# height), with a contact line and metal1 along it. Returns the metal1 of its
# right side.
proc csa::ring {layer contact d0 d1 width height} {
    set bands [list \
        [list [expr {-$d1}] [expr {-$d1}] [expr {$width + $d1}] [expr {-$d0}]] \
        [list [expr {-$d1}] [expr {$height + $d0}] [expr {$width + $d1}] [expr {$height + $d1}]] \
        [list [expr {-$d1}] [expr {-$d1}] [expr {-$d0}] [expr {$height + $d1}]] \
        [list [expr {$width + $d0}] [expr {-$d1}] [expr {$width + $d1}] [expr {$height + $d1}]]]
    set inset [expr {($d1 - $d0 - $hv::contact) / 2}]
    foreach band $bands {
        lassign $band x0 y0 x1 y1
        hv::rect $layer $x0 $y0 $x1 $y1
        hv::rect $contact [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
        set metal [list [expr {$x0 + $inset - $hv::m1_over}] [expr {$y0 + $inset - $hv::m1_over}] \
            [expr {$x1 - $inset + $hv::m1_over}] [expr {$y1 - $inset + $hv::m1_over}]]
        hv::rect metal1 {*}$metal
    }
    return $metal
}

# Metal2 over the dummies of one row: VB from the left spine to the first used
# item, VC from the last used item to the right spine, both over every run of
# dummies between used items, each landing by via1 on the used item's strap.
proc csa::bridges {items y lines width spine_x1} {
    variable via_in
    set used {}
    foreach item $items {
        if {[lindex $item 0] ne "dummy"} {lappend used $item}
    }
    if {$used eq {}} return
    set first [lindex $used 0 2]
    set last [lindex $used end 3]
    csa::bridge vb $lines $y [expr {-$spine_x1}] [expr {$first + $via_in}] {} [expr {$first + $via_in}]
    csa::bridge vc $lines $y [expr {$last - $via_in}] [expr {$width + $spine_x1}] [expr {$last - $via_in}] {}
    for {set index 1} {$index < [llength $used]} {incr index} {
        set left [lindex $used [expr {$index - 1}] 3]
        set right [lindex $used $index 2]
        if {$right - $left > 1e-6} {
            foreach line {vb vc} {
                csa::bridge $line $lines $y [expr {$left - $via_in}] [expr {$right + $via_in}] \
                    [expr {$left - $via_in}] [expr {$right + $via_in}]
            }
        }
    }
}

proc csa::bridge {line lines y x0 x1 via_a via_b} {
    lassign [dict get $lines $line] y0 y1
    set y0 [expr {$y + $y0}]
    set y1 [expr {$y + $y1}]
    set half [expr {$hv::via / 2 + 0.05}]
    hv::rect metal2 [expr {min($x0, $x1) - ($via_a ne {} ? $half : 0)}] $y0 \
        [expr {max($x0, $x1) + ($via_b ne {} ? $half : 0)}] $y1
    foreach cx [list $via_a $via_b] {
        if {$cx ne {}} {hv::via1 $cx $y0 $y1}
    }
}

# Each source's metal4 bus, as {source {x0 x1}}: a stack's bus right over its
# drain column, the cell sources' buses side by side from the array's centre,
# each as wide as its full-scale current needs.
proc csa::buses {rowdata currents width} {
    variable bus_space
    variable bus_ma_um
    set buses {}
    set taken {}
    foreach items $rowdata {
        foreach item $items {
            lassign $item kind source x0 x1 dx
            if {$kind eq "stack"} {
                set x [expr {$dx - 0.1}]
                while {![csa::free $taken $x [expr {$x + 0.2}]]} {
                    set x [expr {$x + 0.2 + $bus_space}]
                }
                dict set buses $source [list $x [expr {$x + 0.2}]]
                lappend taken [list $x [expr {$x + 0.2}]]
            }
        }
    }
    set cell_sources {}
    foreach items $rowdata {
        foreach item $items {
            if {[lindex $item 0] eq "cell" && [lsearch $cell_sources [lindex $item 1]] < 0} {
                lappend cell_sources [lindex $item 1]
            }
        }
    }
    set widths {}
    set total 0.0
    foreach source $cell_sources {
        set bus_w [expr {max(0.2, ceil([dict get $currents $source] / 1000.0 / $bus_ma_um / 0.01) * 0.01)}]
        dict set widths $source $bus_w
        set total [expr {$total + $bus_w + $bus_space}]
    }
    set x [expr {$width / 2 - $total / 2}]
    foreach source [lsort -integer $cell_sources] {
        set bus_w [dict get $widths $source]
        while {![csa::free $taken $x [expr {$x + $bus_w}]]} {
            set x [expr {$x + 0.05}]
        }
        dict set buses $source [list $x [expr {$x + $bus_w}]]
        lappend taken [list $x [expr {$x + $bus_w}]]
        set x [expr {$x + $bus_w + $bus_space}]
    }
    return $buses
}

proc csa::free {taken x0 x1} {
    variable bus_space
    foreach span $taken {
        lassign $span a b
        if {$x0 < $b + $bus_space - 1e-6 && $x1 > $a - $bus_space + 1e-6} {return 0}
    }
    return 1
}

# Metal3 drain tracks of one row. Each cell source of the row has a track of its
# own from its leftmost drain or bus to its rightmost; a stack's drain steps
# straight up to its bus through a pad on track 0.
proc csa::tracks_of_row {items row y lines buses top_name} {
    variable track_y0
    variable track_pitch
    variable tracks
    upvar $top_name bus_top
    lassign [dict get $lines d] d_y0 d_y1
    set drains {}
    foreach item $items {
        lassign $item kind source x0 x1 dx
        if {$kind ne "dummy"} {dict lappend drains $source [list $kind $dx]}
    }
    set track 1
    foreach source [lsort -integer [dict keys $drains]] {
        lassign [dict get $buses $source] bx0 bx1
        set bx [expr {($bx0 + $bx1) / 2}]
        set kind [lindex [dict get $drains $source] 0 0]
        if {$kind eq "stack"} {
            set ty [expr {$y + $track_y0}]
            set dx [lindex [dict get $drains $source] 0 1]
            csa::track [list $dx $bx] $ty
            csa::via via2 $dx $ty
            csa::via via3 $bx $ty
        } else {
            if {$track >= $tracks} {
                error "row $row has more than [expr {$tracks - 1}] cell sources"
            }
            set ty [expr {$y + $track_y0 + $track * $track_pitch}]
            if {$ty + 0.1 > $y + $d_y1 - 0.005} {
                error "track $track at $ty um lies above the unit cell's drain line"
            }
            set xs [list $bx]
            foreach drain [dict get $drains $source] {
                set dx [lindex $drain 1]
                lappend xs $dx
                csa::via via2 $dx $ty
            }
            csa::track [concat $xs [list $bx0 $bx1]] $ty
            csa::vias via3 $bx0 $bx1 $ty
            incr track
        }
        if {![dict exists $bus_top $source] || [dict get $bus_top $source] < $ty + 0.2} {
            dict set bus_top $source [expr {$ty + 0.2}]
        }
    }
}

# A metal3 track at height ty over the points xs, at least 0.8 um long (M3.d).
proc csa::track {xs ty} {
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
    set short [expr {max(0.0, 0.8 - ($x1 - $x0)) / 2}]
    hv::rect metal3 [expr {$x0 - $short}] [expr {$ty - 0.1}] [expr {$x1 + $short}] [expr {$ty + 0.1}]
}

# VDD straps every strap_every slots, moved clear of the buses.
proc csa::straps {buses width columns pitch_x} {
    variable strap_w
    variable strap_every
    variable bus_space
    set taken {}
    foreach span [dict values $buses] {lappend taken $span}
    set straps {}
    for {set column [expr {$strap_every / 2}]} {$column < $columns} {incr column $strap_every} {
        set x [expr {$column * $pitch_x - $strap_w / 2}]
        set tries 0
        while {![csa::free $taken $x [expr {$x + $strap_w}]]} {
            set x [expr {$x + 0.05}]
            if {[incr tries] > 400} {error "no room for a VDD strap near slot $column"}
        }
        if {$x < 0 || $x + $strap_w > $width} continue
        lappend straps [list $x [expr {$x + $strap_w}]]
        lappend taken [list $x [expr {$x + $strap_w}]]
    }
    return $straps
}

proc csa::via {layer cx cy} {
    set half [expr {$hv::via / 2}]
    hv::rect $layer [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]
}

# A row of vias across a line from x0 to x1, 0.42 um apart.
proc csa::vias {layer x0 x1 cy} {
    set count [expr {max(1, int(($x1 - $x0 - 0.1) / 0.42))}]
    set start [expr {($x0 + $x1) / 2 - ($count - 1) * 0.21}]
    for {set index 0} {$index < $count} {incr index} {
        csa::via $layer [expr {$start + $index * 0.42}] $cy
    }
}
