set here [file dirname [file normalize [info script]]]
source $here/devices.tcl
source $here/dac10_unit.tcl
source $here/dac10_switch.tcl
source $here/dac10_csa.tcl
source $here/dac10_core.tcl

# Each cell goes to build/gds/CELL.gds and build/mag/CELL.mag.
proc write_cell {name body} {
    load $name -silent
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "layout: $name: $message"
        exit 1
    }
    select top cell
    puts "layout: $name is [box width] x [box height] um"
    # Magic names a cell after the path it is saved to, so write from inside each folder.
    set root [pwd]
    cd $root/build/gds
    gds write $name.gds
    cd $root/build/mag
    save $name.mag
    cd $root
}

foreach params {params placement} {
    if {[catch {source build/views/layout/$params.tcl} message]} {
        puts stderr "layout: $message (run dacres views first)"
        exit 1
    }
}
file mkdir build/mag build/gds

write_cell dac10_unit {
    dac10_unit $unit_source_w $unit_source_l $unit_source_fingers \
        $unit_cascode_w $unit_cascode_l $unit_cascode_fingers
}
write_cell dac10_switch {
    dac10_switch $switch_w $switch_l $switch_fingers
}
write_cell dac10_csa {
    dac10_csa $array_rows $array_columns $array_pitch_x $array_pitch_y $array_placement \
        $unit_source_l $unit_cascode_l $unit_source_w $array_currents
}
write_cell dac10_core {
    dac10_core $switch_w $switch_l $switch_fingers $switch_pairs $switch_body $bias_reference_cells \
        $shift_w $shift_l $shift_fingers $array_pitch_x $array_pitch_y
}
quit -noprompt
