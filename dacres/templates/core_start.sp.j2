* START
* From zero, Newton fails on the long stacks, and gmin stepping takes about 100 iterations
* for each device in a stack, 3000 in all. The bias lines and the switch sources come from
* the sizer's tt predictions, and each stack node from a subthreshold stack, in which
* exp(-(VDD - V)/(n UT)) falls linearly from VDD to the node above the cascode.
.nodeset v(xdut.vb)={vdd - {{ vb_below_vdd }}} v(iref)={vdd - {{ vc_below_vdd }}}
{% for voltage in switch_source_v %}
.nodeset v(xdut.d{{ loop.index0 }})={{ voltage }}
{% endfor %}
{% for node, drop in stack_nodes %}
.nodeset v(xdut.xcsa.{{ node }})={vdd - {{ drop }}}
{% endfor %}
.options reltol=1e-6 abstol=1e-14 vntol=1e-9
