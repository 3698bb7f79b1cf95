* IREF: the reference current, and at the start's first points a conductance that holds VC at
* its tt value below VDD (see START). From point {{ iref_full_point }} on only the current flows.
biref iref vss i = {{ iref_ua }}u * pwl(v(state,vss), {{ iref_share }}) + {{ hold_s }} * (1 - pwl(v(state,vss), {{ iref_share }})) * (v(iref,vss) + {{ vc_below_vdd }} - {vdd})
