* START
* Node 0 is VDD, so ngspice's first guess, every node at 0 V, puts the core at VDD. With the
* outputs at VDD no current flows in the array, whose nodes sit at VDD, and Newton solves it at
* once; the bias starts with VC held (see IREF). The sweep's first {{ ramp_points }} points bring the
* outputs down to V_OUT. A first guess at V_OUT fails Newton on the stacks of series devices.
{% include "core_nodeset.sp.j2" %}
