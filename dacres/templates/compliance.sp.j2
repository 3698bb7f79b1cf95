{% extends "full_scale_bench.sp.j2" %}
{% block title %}compliance vout_max in V, the highest V(OUTP) at which the full-scale current stays within {{ loss_pct }}% of its value at V_OUT{% endblock %}
{% block bench %}
.csparam top = {vdd}
{% endblock %}
{% block control %}
* The sweep starts at V_OUT, so its first point is the reference current. A 20 mV step moved
* vout_max by less than 0.2 mV from a 2 mV step at tt.
dc voutp {{ v_out }} $&top {{ compliance_step }}
let ratio = i(vsense) / i(vsense)[0]
meas dc crossing when ratio = {{ 1 - loss }} fall = 1
let vout_max = crossing
print vout_max
{% endblock %}
