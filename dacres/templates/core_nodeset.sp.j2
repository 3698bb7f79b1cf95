* VB and VC, nets of dac10_core's top level, are set from the sizer's tt predictions as offsets
* from VDD; no net inside the array, a unit cell or a switch pair is set.
.nodeset v(xdut.vb)=-{{ vb_below_vdd }} v(iref)=-{{ vc_below_vdd }}
