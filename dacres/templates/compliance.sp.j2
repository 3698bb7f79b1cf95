{% extends "full_scale_bench.sp.j2" %}
{% block title %}compliance vout_max in V, the highest V(OUTP) at which the full-scale current stays within {{ loss_pct }}% of its value at V_OUT{% endblock %}
{% block outp %}pwl(v(state,vss), {{ outp }}) + {{ compliance_step }} * max(v(state,vss) - {{ start }}, 0){% endblock %}
{% block bench %}
.csparam top = {vdd}
{% endblock %}
{% block control %}
* After the start OUTP rises from V_OUT in {{ compliance_step }} V steps, so point {{ start }} is the reference
* current. A 20 mV step moved vout_max by less than 0.2 mV from a 2 mV step at tt.
let stop = {{ start }} + floor(($&top - {{ v_out }}) / {{ compliance_step }} + 1e-6)
dc vstate 0 $&stop 1
let ratio = i(vsense) / i(vsense)[{{ start }}]
meas dc crossing when ratio = {{ 1 - loss }} fall = 1 from = {{ start }}
let vout_max = {{ v_out }} + (crossing - {{ start }}) * {{ compliance_step }}
print vout_max
{% endblock %}
