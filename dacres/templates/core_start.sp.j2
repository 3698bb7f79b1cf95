* START
* Node 0 is VDD, so ngspice's first guess, every node at 0 V, puts the core at VDD. With the
* outputs at VDD no current flows in the array, whose nodes sit at VDD, and Newton solves it at
* once; the bias starts with VC held (see IREF). The sweep's first {{ ramp_points }} points bring the
* outputs down to V_OUT. A first guess at V_OUT fails Newton on the stacks of series devices. VB
* and VC, nets of dac10_core's top level, are set from the sizer's tt predictions as offsets from
* VDD; no net inside the array, a unit cell or a switch pair is set.
.nodeset v(xdut.vb)=-{{ vb_below_vdd }} v(iref)=-{{ vc_below_vdd }}
